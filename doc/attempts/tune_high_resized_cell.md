# tune_high, attempt 3: the resized cell, drawn

**Changed:** the resized cell (Cc 7 um square, auxiliary inverter 22 / 2.2 um, main inverter 7 / 4 um) was drawn, and the cell and the trim unit were scaled 1.6 times to recover the speed that the drawn wiring costs. This is the macro as it stands.

**Figure:** tune_high reads 2.079 GHz at typical and 2.078 GHz at fast_cold, both over 2.06 GHz, and 1.826 GHz at slow_hot (tune bench, CI run of 64412c3). At slow_hot the search stops at code 0, where the slow process reaches only 1.78 GHz at 27 C and 1.2 V.

**Run:** the tune bench on the whole circuit with the extracted core, CI run of 64412c3.

**Why it fell short:** at the slow process the trim range ends about 11 % short of 2.0 GHz, so the part is never centred before VCTRL moves it. The miss is the trim range's against the corner spread (the records of trimmed_error), not the tuning range's, which meets the row wherever the search can centre the part.
