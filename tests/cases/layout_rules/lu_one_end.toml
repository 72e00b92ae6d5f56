# 2 x 40 um N+ strip outside NWell, tie butted at its left end only
Activ = [[-2, 0, 40, 2]]
pSD = [[-2.5, -0.5, 0, 2.5]]
Metal1 = [[-1.5, 0.5, 39.5, 1.5]]

[expect]
exit = 1
lu_b_nplus_um2 = 80.0
lu_b_ties = 1
lu_b_uncovered_um2 = 40.0
lu_b_errors = 1
