# Metal1 and Metal3 0.5 um beside a line of exactly 10 um over a 20 um run,
# and beside a 12 um line over a run of exactly 10 um
Activ = [[-6, -6, -2, -4]]
pSD = [[-4, -6.5, -1.5, -3.5]]
Metal1 = [[0, 0, 30, 10], [5, 10.5, 25, 10.7], [0, 20, 30, 32], [5, 32.5, 15, 32.7]]
Metal3 = [[0, 0, 30, 10], [5, 10.5, 25, 10.7], [0, 20, 30, 32], [5, 32.5, 15, 32.7]]

[expect]
exit = 0
m1_wide10_space_errors = 0
mx_wide10_space_errors = 0
m1_wide_space_errors = 0
mx_wide_space_errors = 0
