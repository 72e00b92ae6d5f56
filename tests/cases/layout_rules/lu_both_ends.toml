# same strip with a tie at each end, so its middle is exactly 20 um from both
Activ = [[-2, 0, 42, 2]]
pSD = [[-2.5, -0.5, 0, 2.5], [40, -0.5, 42.5, 2.5]]
Metal1 = [[-1.5, 0.5, 41.5, 1.5]]

[expect]
exit = 0
lu_b_nplus_um2 = 80.0
lu_b_ties = 2
lu_b_uncovered_um2 = 0.0
lu_b_errors = 0
