# Two N+ squares off the corner of a tie. The far corner of the small one is
# 19.94 um from the tie, the near corner of the other 20.08 um, although it
# lies 14.2 um off along each axis, so a square growth would cover both.
Activ = [[-1, -1, 0, 0], [13.9, 13.9, 14.1, 14.1], [14.2, 14.2, 14.7, 14.7]]
pSD = [[-1.5, -1.5, 0, 0]]
Metal1 = [[14.3, 14.3, 14.6, 14.6]]

[expect]
exit = 1
lu_b_nplus_um2 = 0.29
lu_b_ties = 1
lu_b_uncovered_um2 = 0.25
lu_b_errors = 1
