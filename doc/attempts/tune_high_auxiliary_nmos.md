# tune_high, attempt 2: auxiliary NMOS 2.4 um

**Changed:** the auxiliary NMOS of the resized cell was widened from 2.2 to 2.4 um, which makes the auxiliary edge stronger at the high end of VREP.

**Figure:** f(1.1 V) / f(0.9 V) was 1.251 at typical, but linearity was 13.3 % at fast_cold, against 10 %.

**Run:** the core alone on the schematic (core_f deck, VREP swept) at the sign-off corners, while the cell of commit c12665c was designed; the variant was not kept.

**Why it fell short:** the gain above 0.9 V bends the tuning curve, and the linearity row at the fast corner fails first. The auxiliary NMOS stays at 2.2 um.
