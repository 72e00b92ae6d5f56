# Metal2 pair 0.23 um apart beside a 0.5 um line over a 2 um run
Activ = [[-6, -6, -2, -4]]
pSD = [[-4, -6.5, -1.5, -3.5]]
Metal1 = [[-5.5, -5.5, -2.5, -4.5]]
Metal2 = [[0, 0, 10, 0.5], [4, 0.73, 6, 0.93]]

[expect]
exit = 1
mx_wide_space_errors = 1
mx_wide_space_least_um = 0.23
