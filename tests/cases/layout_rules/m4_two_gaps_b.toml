# the same with the two gaps swapped, listed in the other order
Activ = [[-6, -6, -2, -4]]
pSD = [[-4, -6.5, -1.5, -3.5]]
Metal1 = [[-5.5, -5.5, -2.5, -4.5]]
Metal4 = [[2, -0.43, 8, -0.23], [2, 0.72, 8, 0.92], [0, 0, 10, 0.5]]

[expect]
exit = 1
mx_wide_space_errors = 2
mx_wide_space_least_um = 0.22
