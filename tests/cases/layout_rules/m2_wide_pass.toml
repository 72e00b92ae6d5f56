# Metal2 0.25 um beside a 0.5 um line over a 2 um run and 0.23 um beside it
# over a run of only 0.9 um, and 0.22 um beside a line of exactly 0.39 um
Activ = [[-6, -6, -2, -4]]
pSD = [[-4, -6.5, -1.5, -3.5]]
Metal1 = [[-5.5, -5.5, -2.5, -4.5]]
Metal2 = [[0, 0, 10, 0.5], [1, 0.75, 3, 0.95], [6, -0.43, 6.9, -0.23], [0, 10, 10, 10.39], [2, 10.61, 5, 10.81]]

[expect]
exit = 0
mx_wide_space_errors = 0
mx_wide_space_least_um = 0.25
