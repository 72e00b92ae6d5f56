# TopMetal2 5 um beside a 6 um line over a 60 um run, and 4 um beside it over
# a run of exactly 50 um
Activ = [[-6, -6, -2, -4]]
pSD = [[-4, -6.5, -1.5, -3.5]]
Metal1 = [[-5.5, -5.5, -2.5, -4.5]]
TopMetal2 = [[0, 0, 80, 6], [10, 11, 70, 13], [10, -6, 60, -4]]

[expect]
exit = 0
tm2_wide_space_errors = 0
tm2_wide_space_least_um = 5.0
