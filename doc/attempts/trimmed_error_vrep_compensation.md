# trimmed_error, attempt 3: VREP as the compensating term

**Changed:** the whole VCTRL range was spent on cancelling the process spread: VREP at 0.6 V at fast_cold and 1.1 V at slow_cold, the most that the buffer gives, in place of 0.9 V at both.

**Figure:** S = 2.745 / 1.614 GHz = 1.70 at code 16 on the schematic core. On the drawn core as it stands, S is 2.07 at VREP 0.9 V against a bank reach f(0) / f(31) of 1.44 (fast_cold) to 1.60 (slow_hot), and trimmed_error reads 22.5 % at slow_cold, 15.4 % at slow_hot, 5.7 % at fast_cold and 0.98 % at typical (trim bench, CI run of 64412c3).

**Run:** the core_f deck (benches/core_f.sp) on the schematic core at the sign-off corners' model lines, driven by a script outside the tree while the cell of commit c12665c was designed; the drawn core's figures come from the CI run of 64412c3.

**Why it fell short:** even with no tuning range left for the loop, S is above the bound of about 1.63 that a linear 5-bit bank under the 2 % step can cover. The process term of the devices (1.57) exceeds the bound with the supply held ideal (attempt 1), and the auxiliary path's swing, up to 1.1 V on VREP, keeps the main inverter's supply near VDD. Equal misses at slow_cold and fast_cold would need the ring about 7 % faster, which the power row does not leave room for.
