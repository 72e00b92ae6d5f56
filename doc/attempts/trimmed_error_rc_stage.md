# trimmed_error, attempt 2: RC stage

**Changed:** an rppd resistor, 2 um wide, was placed between a main inverter of twice the width and the main node, so that the node charges through R to the rail and the next stage switches near VDD / 2, which should weaken the devices' share of the delay.

**Figure:** the spread S = f(fast_cold) / f(slow_cold) at code 16 and VREP 0.9 V was 1.88 at 1 um length, 1.84 at 3 um and 1.82 at 4.5 um (2.626 against 1.445 GHz). From 6 um on the ring stopped at slow_cold.

**Run:** the core_f deck (benches/core_f.sp) on the schematic core with the variant cell, at the sign-off corners' model lines, driven by a script outside the tree while the cell of commit c12665c was designed. The variant cell was not kept.

**Why it fell short:** S stays above the bound of about 1.63 that the bank's reach under the 2 % step allows. A longer resistor, which would cut S further, lets the auxiliary path through Cc drive the node harder than the main one, and the ring stops at slow_cold.
