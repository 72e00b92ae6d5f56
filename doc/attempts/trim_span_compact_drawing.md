# trim_span, attempt 2: the compact drawing

**Changed:** the core was redrawn compact, with each unit's bias resistors folded under its own bottom capacitor, the end dummies on VSS, TOP leaving on TopMetal2 and bits 0 and 1 on the diagonal (commit 9707879, merged by the netlist merge of commit 5e8f959).

**Figure:** core_trim read the span at 18.18 % at fast_cold (18.07 before), 20.79 % at typical, 22.44 % at slow_cold and 23.08 % at slow_hot, with the largest step at 1.80 % at slow_cold. The figure of merit (f(0) / f(31) at fast_cold - 1) / (largest step at slow_cold, in %) is 0.246 on both drawings (0.4444 / 1.804 against 0.4411 / 1.790), where 0.25 is needed for 20 % under a 2 % step.

**Run:** `signoff sim signoff/core.toml core_trim --corner C --samples 0` at the four sign-off corners on commit 5e8f959 (2026-12-26).

**Why it fell short:** each ring node still carries 41 to 43 fF of wiring, and the bits' inner nodes about 1.4 fF (na) and 3.0 fF (nb) a unit. Measured on the core alone (design bench node_cap), the bank's swing over 31 units falls from 69.8 fF at slow_cold to 55.3 fF at fast_cold, a ratio of 0.79 where the MIM corner alone gives 0.82, while the node at code 0 rises from 163.8 to 165.0 fF: gates +3.7 fF and Cc's share +3.7 fF as the auxiliary node's swing falls from 1.01 to 0.98 of the main node's.
