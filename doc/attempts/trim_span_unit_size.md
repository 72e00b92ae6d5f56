# trim_span, attempt 1: unit size on the old drawing

**Changed:** the trim unit was drawn at 1.45, 1.83 and 1.88 um square on the old drawing of the core (doc/failures.md, drawn core).

**Figure:** at 1.88 um, core_trim read the span at 18.07 % at fast_cold with the largest step at 1.79 % at slow_cold (CI run of 7ad19ef). The smaller units gave smaller spans at every corner.

**Run:** core_trim in CI and on copies while the old drawing was sized.

**Why it fell short:** the span at fast_cold and the step at slow_cold both scale with the unit, and their ratio, not the unit, decides. A unit large enough for 20 % at fast_cold takes the step at slow_cold past 2 %.
