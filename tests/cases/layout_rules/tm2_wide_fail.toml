# TopMetal2 line 4 um beside a 6 um line over a 60 um run
Activ = [[-6, -6, -2, -4]]
pSD = [[-4, -6.5, -1.5, -3.5]]
Metal1 = [[-5.5, -5.5, -2.5, -4.5]]
TopMetal2 = [[0, 0, 80, 6], [10, 10, 70, 12]]

[expect]
exit = 1
tm2_wide_space_errors = 1
tm2_wide_space_least_um = 4.0
