# p+ inside NWell is no substrate tie, and neither N+ inside NWell nor Activ
# under nSD.block is checked
Activ = [[-2, 0, 10, 2], [100, 0, 140, 2], [200, 0, 240, 2]]
pSD = [[-2.5, -0.5, 0, 2.5]]
"nSD.block" = [[199, -1, 241, 3]]
NWell = [[-3, -1, 0, 3], [99, -1, 141, 3]]
Metal1 = [[-1.5, 0.5, 9.5, 1.5]]

[expect]
exit = 1
lu_b_nplus_um2 = 20.0
lu_b_ties = 0
lu_b_uncovered_um2 = 20.0
lu_b_errors = 1
