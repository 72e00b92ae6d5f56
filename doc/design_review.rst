Design review
=============

The plan was read by reviewers who had no part in it, working cases through it by hand (no simulation). A second reading added cases R1 to R5, the review of the revised plan after the first cut added R6 to R12, a review of the built macro at commit f5ed08e, by reading and by runs of its own, added R13 to R31, a review of the merged-extraction CI at commit ab77341 added R32 to R37, and a reading of the documents added R38. The table keeps each finding that held, what we did about it, and the bench or run in this project that covers it. Benches named here are entries of ``signoff/addro.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Trim range cannot reach 2.0 GHz at slow_hot and fast_cold: a linear bank under a 2 % step reaches at most f(0)/f(31) = 1.62, and the first draft's corner spread needed 1.66.
     - high
     - Spread S = f(fast_cold)/f(slow_hot) at a fixed code budgeted below 1.6, drift over supply and temperature held to about 8 % each way. S and the drift are reported in the README from the trim and tune runs.
     - ``trim`` at all four corners (trimmed_error, pretrim_error)
   * - 2
     - Follower sink falls below the ring's returned current in the cold, so the follower cuts off and VREP rises.
     - high
     - Sink mirrored from a reference that rises in the cold, sized at 1.3 times the worst return at fast_cold.
     - ``tune`` at -40 C, ``stab``
   * - 3
     - Linearity fails at the light codes because x = Cc/C0 moves with the code.
     - high
     - x centred near 1.15 at the typical code, inside 0.9 to 1.9 over the codes in use. A Miller segment switched with each bank bit stays the fallback.
     - ``lin`` at every corner, at the searched code
   * - 4
     - Unit step y leaves its 1.613 to 2 % window at the corners.
     - high
     - y centred at 1.8 % with MIM dominant in C(code 0).
     - ``trim`` (trim_step, trim_span and the mismatch rows)
   * - 5
     - Tuning targets left no room for the search's leftover error.
     - medium
     - Targets carry 1.6 % of leftover error and are checked at the heaviest code.
     - ``tune`` on all three processes
   * - 6
     - Stability bench ran the follower at the wrong current (stopped core).
     - medium
     - pm_deg is the lower of the stopped-core loop gain and the running-ring step response.
     - ``stab`` at VCTRL 0.6 and 1.1 V
   * - 7
     - VREP floats above VDD in standby.
     - medium
     - G and VREP pulled to VSS while ENH is low.
     - ``top`` prints VREP in standby, bounded by a project goal
   * - 8
     - Series-MIM LSB left a node with no DC path, so the operating point is singular.
     - medium
     - Switch placed between the two MIMs, and both inner nodes biased through resistors (R1).
     - every ``trim`` run's operating point
   * - 9
     - CI time on two cores.
     - medium
     - One tune run per process sweeps supply and temperature itself. Bench CPU times are in the README.
     - CI time, recorded in the README
   * - 10
     - Phase-noise budget used the average Kvco.
     - medium
     - Budget with Kvco at 0.9 V.
     - ``model`` bench, which takes df/dVREP at the operating point from the model (rows phase_noise and its stretch)
   * - 11
     - Planted MSB fault changed nothing.
     - medium
     - The fault draws the MSB at half its weight.
     - tests/faults/msb_half.patch on the layout script. model_agreement read 6.8 % at typical on a patched copy. Since the benches run on the project's merged extraction, which signoff simulates only where it matches the schematic, CI catches the fault by LVS.
   * - R1
     - Trim unit inner nodes held only by junction leakage, so the same code gives a capacitance that depends on stored charge.
     - high
     - Both inner nodes biased through rhigh resistors, to VSS when the bit is on and to VDD/2 when off. The charge bench starts every inner node at VSS and again at VDD and compares f at code 16.
     - ``charge`` (goal ``charge.charge_err_pct``)
   * - R2
     - The search can count while VREP is still settling, or after TEST_FORCE falls, and latch a wrong code.
     - high
     - The wait starts when EN and TEST_FORCE are both high and is sized from the measured EN-to-VREP settling (256 ns at slow_cold, en_settle design bench) at 24 REFCLK periods; TEST_FORCE falling before TRIM_DONE aborts the search.
     - ``search_tb`` (TEST_FORCE raised before EN, TEST_FORCE falling mid-search, EN pulsed low while counting)
   * - R3
     - No row showed that bias and buffer start when EN rises with the supplies up, and a zero-current operating point could pass the ratio.
     - high
     - startup cycles EN with the supplies up and reports the ratio farthest from 1, against an operating point put in its live state by .nodeset and checked against the 20 uA design current. The whole-circuit run counts only after VREP settles and checks VREP in the count window.
     - ``startup`` (bias_startup, goals ``startup.design_ratio_gm`` and ``_th``), ``top`` (goal ``top.vrep_err_mv``)
   * - R4
     - A PTAT offset large enough to help drives VREP to VDD when hot.
     - medium
     - No offset in the first cut. The tune bench reports VREP headroom to VDD, bounded by a project goal.
     - ``tune`` (goal ``tune.vrep_headroom_mv``)
   * - R5
     - Duty bench at a fixed code tests slow_hot too slow.
     - medium
     - Duty is measured at the code that the search picks at each corner, one code for the three VCTRL values.
     - ``duty``
   * - R6
     - The cell is not the Cc(1 - K) load that the plan described. f rises with Cc at every auxiliary size tried, supply pushing stays near 2 (%/%), and S at code 16 is 2.04 against a bank reach of at most 1.62.
     - high
     - The cell's comment and the README now describe the measured mechanism (the auxiliary edge pushes the main node along through Cc, by a charge that grows with VREP). Three attempts to cut S (regulated main supply, RC stage, VREP as compensation) reached 1.655 at best, so trimmed_error at slow_cold and fast_cold and tune_low at the fast process stay pending with that record (``doc/failures.md``).
     - ``core_f`` design bench and its crossings; ``trim`` at every corner
   * - R7
     - The clock buffer's duty loop is a feedback amplifier with no stability row.
     - medium
     - Project row duty_loop_stability: the lower of the loop-gain margin and the margin read from the loop's settling, at least 60 degrees. The error amplifier's MIM went from 5 to 12 um square to meet it at fast_cold.
     - ``duty_loop`` at every corner
   * - R8
     - The S bound of 1.70 did not give the 2 % trimmed error; it must be 1.63.
     - high
     - The bound is 1.63 at code 16. It is not met (R6), and S is reported for every attempt.
     - ``trim`` at every corner, ``core_f`` at the crossings
   * - R9
     - A reach of 1.60 at every corner and a step under 2 % cannot both hold.
     - high
     - The unit is sized for a largest step just under 2 % at slow_cold. On the drawn core (unit 1.88 um square) core_trim reads 1.84 % there and a span of 18.1 % at fast_cold, since the ring nodes' fixed wiring takes a larger share of the node at the fast corner. trim_span at fast_cold stays pending with that record.
     - ``trim`` (trim_step, trim_span and the mismatch rows)
   * - R10
     - The tuning-ratio targets missed the slow process's drift and the search's leftover error.
     - high
     - Targets of 0.82 and 1.22 around 0.9 V. The resized cell (Cc 7 um square, auxiliary inverter 22 / 2.2 um) read 0.81 and 1.20 on the core alone, and the same cell drawn and scaled 1.6 times meets both tune rows at the typical and fast processes. The tune bench now prints the ring's net return into VREP (63 uA at most, fast_cold), and the sink was cut from 0.35 to 0.16 mA to hold the power row.
     - ``tune`` on three processes, ``top`` (power)
   * - R11
     - On the extracted core the charge bench's .ic lines would name nodes that no longer exist, and the bench would pass untested.
     - medium
     - The rig names the inner nodes as the flat extraction does (xbank1_na0) once the netlist holds the drawn core. The bench reads every inner node at the first time step and fails unless each sits at its .ic level.
     - ``charge``, ``tests/test_charge.py``, ``tests/test_decks.py``
   * - R12
     - The own LU.b script, as first described, measured the nearest distance and would pass a 2 by 40 um N+ strip tied at one end.
     - medium
     - The script measures coverage: N+ outside NWell less the ties grown by 20 um must be empty. The 40 um strip is one of its cases.
     - ``make rules`` in CI, ``tests/test_layout_rules.py``
   * - R13
     - No schematic block carries estimated wire loads, so power, duty and the divider's margin are flattered and P3 carries no stub.
     - high
     - A WIRE LOADS group of plain capacitors in clkbuf, div8, vbuf, ota, bias, lshift and vmux, one for each net that leaves the block or runs far, at 0.22 fF/um (the drawn P3 line, 43.6 fF over 196 um) on lengths from an assumed floorplan given in the README. The P3 stub (40 um, 8.8 fF) sits on the clock buffer's input. Each group goes when its block is drawn. The searched-code power then misses its project row (power_searched, pending).
     - every bench on the whole circuit
   * - R14
     - vrep_standby cannot fail on a missing VREP clamp, because VREP holds about 0.85 V then.
     - medium
     - Project row vrep_clamp: VREP 25 ns after EN falls at most 0.2 V at every corner.
     - ``top`` (vrep_clamp)
   * - R15
     - The power row is read at code 16, not at the searched code, and leaves out the search logic.
     - medium
     - Project row power_searched from the duty bench at typical and VCTRL 0.9 V at the code that the search picks on transistors. The flow bench reads the routed logic's idle power in OpenSTA (DIV8 at 250 MHz, REFCLK at 50 MHz, every other input still), and the goal power_searched_with_logic_mw adds the two against 4.5 mW. With the buffer's currents budgeted again and the logic's clocks gated while idle, they read 3.839 mW and 3.880 mW in the CI run of 36ae8d6, both met.
     - ``duty``, ``flow``, goal power_searched_with_logic_mw
   * - R16
     - VDD and VDDH only ever move together, so the level shifters' worst cases are never simulated.
     - medium
     - Crossings slow_cold_crossed (ss, -40 C, VDD 1.14 V, VDDH 3.6 V) and fast_hot_crossed (ff, 125 C, 1.26 V, 3.0 V) in benches/design.toml, run by every bench of ``make crossings``.
     - ``make crossings``, README's crossings table
   * - R17
     - The phase-noise row passes by a small margin on an estimate whose largest part no run checks.
     - high
     - The model bench checks the flicker path of the largest flicker device on transistors (a periodic current epsilon alpha(t) at plus and minus epsilon against epsilon mean(Gamma alpha) / (2 pi q_max)) and Gamma_dc with a DC current, and fails beyond 10 %: -1.9 % and +6.6 % at typical on commit bffc50a. The Gamma_dc check found the ISF read before VREP had given back its excursion, and the estimate now corrects each injection for it. pn-check drives the estimate's envelope with seeded noise, fails beyond 2 dB or when the jitter does not scale with k, and read 1.28 dB. The row passes by 0.25 dB against the checks' error of about 0.8 dB, so the 2 dB margin is not met and stands pending as phase_noise_margin; a longer main PMOS reached -88.3 dBc/Hz but left the ring too slow.
     - ``model`` at typical, ``make pn-check``, tests/test_phase_noise.py
   * - R18
     - The noise ranking in the documents comes from no printed or recorded output.
     - medium
     - The estimate splits the total among the devices, the model bench prints the largest contributors, and ``make records`` writes one row per device to doc/records/pn_devices.csv. The datasheet's ranking cites that output.
     - ``model`` at typical (the ranking printed on commit bffc50a), tests/test_phase_noise.py
   * - R19
     - The core-alone decks feed VREP through 20 ohm called the follower's 1 / gm.
     - low
     - The design bench vrep_zout reads the buffer's output admittance at typical with the core's 0.3 mA drawn: 159 ohm at 2 GHz, a loop inductance of 1.31 uH and 5.2 pF, and 181 ohm, 1.21 uH and 5.21 pF once the buffer's currents were budgeted again. The decks use that network, and a VREP step is made through a stiff source. The old deck held VREP about 6 mV low from the core's own current, so core_trim now reads f 0.3 to 0.7 % higher at typical (run of 2026-12-26).
     - ``core_trim``, ``model``
   * - R20
     - The search testbench set the RTL's parameters itself.
     - high
     - search_tb instantiates addro_search with its defaults and checks them against the model's constants (WAIT, WINDOW, TARGET). Copies with another default fail it.
     - ``search_tb``, tests/test_search_tb.py with the cases window_31, target_150 and wait_2
   * - R21
     - The first synchroniser flop of the count gate fed logic.
     - high
     - The count and its flag are cleared on the synchronised rise, so every first flop feeds only its second. The bench checks in the source that every first flop of a synchroniser is read only by the second, and every other crossing was looked at the same way.
     - ``search_tb``, tests/test_search_tb.py with the case first_flop_clear
   * - R22
     - A dead DIV8 passed as a trimmed part on code 0.
     - high
     - No time-out into DONE. A dead ring leaves TRIM_DONE low, the dead-ring sequence expects that, and the datasheet says that such a part fails at step 3 of the tester steps.
     - ``search_tb``, the planted fault return_timeout
   * - R23
     - The trim time was neither bounded nor stated from every sequence.
     - medium
     - Every sequence fails past the tester's 6 us, and the stated trim time (5.02 us) is the longest over all sequences.
     - ``search_tb``, tests/test_search_tb.py with the case gap_wait
   * - R24
     - The README said that the trim bench found the model's code.
     - medium
     - The model bench also prints the transistors' f at the model's searched code, and the README gives the code that each search found.
     - ``model``
   * - R25
     - The datasheet described a mechanism that measurement refuted.
     - medium
     - The datasheet describes the feed-forward from the auxiliary inverter through Cc. The stale lines in doc/failures.md, the README and the model's docstring were corrected.
     - reading
   * - R26
     - P3 is not drawn like P1 and P2.
     - medium
     - The three banks are stacked left of the Miller cells in the order 2, 3, 1 from the top, and every TOP leaves at its bank's right end on TopMetal2 into its ring line left of the cells. Each ring line then runs 34 to 36 um from its bank to the two rows that it joins, and no ring line crosses a bias line. P1, P2 and P3 carry 43.3, 43.0 and 40.6 fF of wiring, the lowest now on P3 because P1 and P2 also reach the dummy loads.
     - ``core_trim``, the wiring per ring node in the README (extraction of the drawn core)
   * - R27
     - The core uses a fifth of its box.
     - medium
     - Each unit's bias resistors are drawn as six 10 um rhigh segments in series (two for ra, four for rb) folded under its own bottom capacitor, so every unit keeps the same wiring and the bits stay binary. A field joined by one line per bit and side was not drawn: its line would add about as much wiring to bit 0's inner node (one unit) as to bit 4's (sixteen), so the small bits would weigh less than their share. That field was not drawn or simulated. The core covers 16,640 um² against 38,243.
     - ``drc`` and ``lvs`` in signoff/core.toml, core.area_um2 in the README
   * - R28
     - The common-centroid claim is false for bits 0 and 1, and a slot has no dummy.
     - low
     - Bit 1 takes one diagonal of the centre four slots and bit 0 with a dummy the other, so every bit's centroid is within half a column of the centre. The dummy is a full unit whose plates are all tied to TOP, and both end columns are alike, with every plate on VSS. The two rows' top plates are 0.24 um apart so that the diagonal slots can hold different nets.
     - layout/core.tcl and doc/core_layout.png
   * - R29
     - The three stages are not drawn alike.
     - low
     - The three stages are drawn by one loop with the ring lines left of the cells, so every OUT and IN leaves to the left and OUT runs only to its drains and the Miller capacitor. The ring lines' order (P3, P1, P2) leaves each TOP exit clear of the other lines. Stage 3 still has no dummy-load inverters, since P3's load is the clock buffer outside the core.
     - the wiring per ring node in the README
   * - R30
     - The trim span at the fast corner is missed without a mechanism.
     - high
     - The design bench node_cap measures a ring node's capacitance on the core alone from a test capacitance at plus and minus 10 fF, and each load's share from its charge over an edge. From slow_cold to fast_cold the bank's swing over 31 units falls to 0.79 of itself where the MIM corner alone gives 0.82, while the node at code 0 rises by 1.2 fF (gates +3.7 fF, Cc's share +3.7 fF as the auxiliary node's swing falls, the off bank -6.9 fF). About two thirds of the fall of the reach is the MIM corner and one third process. The compact drawing, a larger unit, a smaller auxiliary PMOS and shorter bias resistors were tried (doc/attempts/trim_span_*.md); none meets 20 % at fast_cold under a 2 % step at slow_cold, and trim_span and core_trim_span stand pending with the best figures.
     - ``core_trim`` at every corner, the design benches node_cap and core_trim_crossing
   * - R31
     - The extraction was simulated device by device.
     - high
     - ``make layout`` merges the parallel devices of signoff's extraction into m copies (layout/merge.py), with each node's junction area and perimeter summed, and parallel MIM units into one plate of the same area and perimeter. Both configurations name it with ``extracted``. ``make extraction-check`` runs core_trim on both extractions at typical and slow_cold and bounds the difference of f per code at 0.05 %.
     - ``make extraction-check``, tests/test_merge.py, CI time in the README
   * - R32
     - The planted faults held no circuit fault that moves a figure of the model: msb_half patches only the layout, so LVS stops it first.
     - high
     - A second circuit fault, msb_eight, puts each bank's MSB at 8 units in the bank's generator, its netlist and the layout alike. LVS passes, and model_agreement misses (10.9 % at typical on a patched copy, and caught in the CI run of 7ad19ef). msb_half stays as a layout fault. The README names each fault's kind.
     - the fault msb_eight on ``model`` (model_agreement), the README's fault table
   * - R33
     - The binding power row read met at code 16, where the trimmed part never runs.
     - high
     - The locked power row reads the duty bench at VCTRL 0.9 V and the searched code, and the project's goal adds the logic's idle power. The project's power_searched row duplicated it and went. Both are met in the CI run of 36ae8d6 (3.839 and 3.880 mW).
     - ``duty`` (power), the goal power_searched_with_logic_mw, ``flow``
   * - R34
     - Merged fingers share one draw of the kit's width and length offsets, so the mismatch rows run on more mismatch than the layout has.
     - medium
     - The README's claim was corrected. ``make mismatch-check`` runs trim_step_mismatch and duty_mismatch on signoff's own extraction, finger by finger, and the README gives both runs' figures side by side.
     - ``make mismatch-check``, the README's mismatch figures
   * - R35
     - The phase-noise and model decks read f before VREP had settled through its source (L / R about 8 ns).
     - medium
     - Every core-alone reading settles by a criterion on f: the model's VREP sweep and core_trim's codes by looks until f moves less than 2e-4 twice in a row, and the phase-noise runs inject only after the reference run has settled by the same test (measure.settle_time). The estimate prints its settling time and its f0 beside core_trim's f at the same code and VREP. The unused Kvco helper of the estimate, which read f between 3 and 9 ns, went.
     - ``model`` at typical, ``core_trim``, tests/test_measure.py
   * - R36
     - The out_of_reach records were given as text, while signoff reads each entry as a record file.
     - medium
     - The lock names six files under doc/attempts/, one attempt each, written from doc/failures.md. The pending reasons of trimmed_error and tune_high no longer begin with 'tool:'.
     - ``trim`` and ``tune`` (trimmed_error and tune_high judged as out of reach)
   * - R37
     - The core-alone decks lacked the P3 stub that the whole circuit carries.
     - low
     - The 8.8 fF stub of the clock buffer's input is on P3 in addro/core_alone.py, which the model fit, core_trim and the phase-noise estimate share, and in the core_f design deck.
     - ``model_agreement``, ``core_trim``
   * - R38
     - The Results tables did not define the trim span. Read from code 16, "each way" misses where they pass.
     - low
     - Both Results tables define it; the datasheet names where the reach down from code 16 is under 20 %.
     - the Results tables
