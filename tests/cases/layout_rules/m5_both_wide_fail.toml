# two 0.5 um Metal5 lines 0.23 um apart over a 5 um run
Activ = [[-6, -6, -2, -4]]
pSD = [[-4, -6.5, -1.5, -3.5]]
Metal1 = [[-5.5, -5.5, -2.5, -4.5]]
Metal5 = [[0, 0, 5, 0.5], [0, 0.73, 5, 1.23]]

[expect]
exit = 1
mx_wide_space_errors = 1
mx_wide_space_least_um = 0.23
