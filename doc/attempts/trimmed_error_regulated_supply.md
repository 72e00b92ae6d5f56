# trimmed_error, attempt 1: regulated main supply

**Changed:** the main inverter of each Miller cell was fed from an ideal source in place of VDD, which removes the supply term of the corner spread. A second form fed it from an lv NMOS follower head (40 um) whose gate sat at a fixed 1.8 to 2.0 V.

**Figure:** at a 1.1 V main supply, f at code 16 and VREP 0.9 V was 2.317 GHz at fast_cold and 1.400 GHz at slow_hot, a spread S = 1.655, and the ring did not start at slow_cold. At 1.0 V only typical (1.44 GHz) and fast_cold ran, and at 0.9 V no corner did. The follower head kept the supply term, 1.84 to 2.16 GHz from VDD 1.14 to 1.26 V at typical, because at 1.14 V the head leaves saturation.

**Run:** the core_f deck (benches/core_f.sp) on the schematic core, code 16, VREP 0.9 V, with the model lines of the sign-off corners, driven by a script outside the tree while the cell of commit c12665c was designed. The variant cells were not kept.

**Why it fell short:** a linear 5-bit bank under the 2 % step reaches f(0) / f(31) of at most 1.62, so S must stay under about 1.63 for a 2 % trimmed error at every corner. The devices' process term alone (ff against ss at 1.2 V and -40 C) is 1.57, so even an ideal supply leaves S at 1.655, and the lower supply that would help costs the start at slow_cold.
