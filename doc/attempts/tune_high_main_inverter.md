# tune_high, attempt 1: main inverter 6.5 / 3.7 um

**Changed:** the main inverter of the resized cell (Cc 7 um square, auxiliary inverter 22 / 2.2 um) was narrowed from 7 / 4 um to 6.5 / 3.7 um, so that the auxiliary path through Cc takes a larger share of the node and the range above VCTRL 0.9 V widens.

**Figure:** f(1.1 V) / f(0.9 V) rose to 1.222 at typical, on the 1.22 that tune_high needs after the drift over supply and temperature, but linearity rose to 11.3 % at fast_cold, against 10 %, and the largest trim step at slow_cold to 2.01 %, against 2 %.

**Run:** the core alone on the schematic (core_f deck, VREP swept) at the sign-off corners, while the cell of commit c12665c was designed; the variant was not kept.

**Why it fell short:** the wider range came with the two other binding rows broken. The step row at slow_cold also fixes how far the centre can move, so the main inverter stays at 7 / 4 um.
