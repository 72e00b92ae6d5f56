# Metal4 lines 0.23 um above and 0.22 um below a 0.5 um line
Activ = [[-6, -6, -2, -4]]
pSD = [[-4, -6.5, -1.5, -3.5]]
Metal1 = [[-5.5, -5.5, -2.5, -4.5]]
Metal4 = [[0, 0, 10, 0.5], [2, 0.73, 8, 0.93], [2, -0.42, 8, -0.22]]

[expect]
exit = 1
mx_wide_space_errors = 2
mx_wide_space_least_um = 0.22
