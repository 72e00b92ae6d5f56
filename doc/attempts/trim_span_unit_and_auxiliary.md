# trim_span, attempt 3: a larger unit, with and without a smaller auxiliary PMOS

**Changed:** on scratch copies of the compact drawing, the unit was drawn at 2.04 um, and at 2.00 um with the auxiliary PMOS cut from 35.2 to 17.6 um, in both the cells and layout/core.tcl.

**Figure:** unit 2.04 um: span 20.01 % at fast_cold and largest step 2.007 % at slow_cold. Unit 2.00 um with the smaller auxiliary PMOS: span 20.17 % at fast_cold and step 2.014 % at slow_cold, every other corner met, but the core alone's linearity at fast_cold rose to 10.06 % and f(0.6) / f(0.9) at typical to 0.832. Bias resistors of half length reached 20.05 % and 1.990 % but missed the span at slow_bcs (19.12 %), and quarter length missed at slow_bcs (8.04 %) and slow_hot (19.97 %).

**Run:** core_trim and core_f through benches/design.toml on scratch copies of commit 9707879 (branch of the design bench node_cap, 2026-12-26). These runs used that commit's netlist merge, which put each resistor chain's body capacitance on the inner nodes and read f 4.3 % low, so their figures sit about 0.7 points of span and 0.06 points of step below the compact drawing's own; the comparison between them holds.

**Why it fell short:** every change moves the span at fast_cold and the step at slow_cold together. The only set that met both at six corners was a 1.94 um unit with half the wiring on the inner nodes na and nb, made by editing the extracted netlist, not by drawing, and it passed by 0.37 points of span and 0.014 points of step. The steps at codes 1 to 2 and 3 to 4 also run 2 % above the step at code 0, because the bits' weights are not exactly binary on the drawing.
