# Metal1 and Metal5 at 0.5 um beside a 10.01 um line over a 20 um run
Activ = [[-6, -6, -2, -4]]
pSD = [[-4, -6.5, -1.5, -3.5]]
Metal1 = [[0, 0, 30, 10.01], [5, 10.51, 25, 10.71]]
Metal5 = [[0, 0, 30, 10.01], [5, 10.51, 25, 10.71]]

[expect]
exit = 1
m1_wide10_space_errors = 1
m1_wide10_space_least_um = 0.5
mx_wide10_space_errors = 1
mx_wide10_space_least_um = 0.5
m1_wide_space_errors = 0
mx_wide_space_errors = 0
