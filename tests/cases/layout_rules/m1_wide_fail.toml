# Metal1 line 0.2 um wide, 0.21 um beside a 0.4 um line over a 1.5 um run
Activ = [[-6, -6, -2, -4]]
pSD = [[-4, -6.5, -1.5, -3.5]]
Metal1 = [[0, 0, 10, 0.4], [2, 0.61, 3.5, 0.81]]

[expect]
exit = 1
m1_wide_space_errors = 1
m1_wide_space_least_um = 0.21
