# Metal1 at 0.22 um beside a 0.4 um line over a 3 um run and at 0.21 um over
# a run of 0.9 um, and at 0.2 um beside a line of exactly 0.3 um, which is
# not wide
Activ = [[-6, -6, -2, -4]]
pSD = [[-4, -6.5, -1.5, -3.5]]
Metal1 = [[0, 0, 10, 0.4], [2, 0.62, 5, 0.82], [6, -0.41, 6.9, -0.21], [0, 10, 10, 10.3], [2, 10.5, 5, 10.7]]

[expect]
exit = 0
m1_wide_space_errors = 0
m1_wide_space_least_um = 0.22
