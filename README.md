# Addro

Addro is a trimmed 2.0 GHz ring VCO on IHP SG13G2 for the clock PLL of an accelerator. Three Miller cells form the ring. In each cell a main inverter on VDD and an auxiliary inverter on the VREP rail share one input, and a MIM capacitor Cc joins their outputs. Both inverters switch the same way, so the auxiliary edge pushes the main node along through Cc by a charge that grows with its swing, VREP. A higher VREP therefore gives a higher frequency, and so does a larger Cc. VREP follows VCTRL through an hv buffer. A 5-bit binary MIM bank on each main node sets the centre frequency, and a search against a 50 MHz REFCLK picks its code.

```
 VCTRL  --+
          +--[vmux]-- VIN --[ota]-- G --[follower]--+-- VREP --> auxiliary inverters
 VFORCE --+    ^         ^                          |
 TEST_FORCE -[lshift]    +---------- VREP ----------+
 EN ---------[lshift]-- ENH --> [bias] --> ota, follower sink

 TRIM[4:0] --> [core: 3 x (miller_cell + trim_bank), trim_bias] <-- VREP     (drawn, layout/core.tcl)
                        | P3 (P1 and P2 carry equal dummy loads)
                    [clkbuf, duty loop] --> CLK (30 fF)
                        | CLKI
                    [div8: 3 x TSPC /2] --> DIV8 --> [search logic] <-- REFCLK
```

The core is drawn, and every bench runs on its extraction. The other blocks have no layout yet and are simulated from their schematics.

## Results

Every figure in this section comes from the CI run of commit 36ae8d6 on a clean clone (`.ci/run` with an empty HOME, spec/values.csv of `signoff run signoff/addro.toml` and `signoff run signoff/core.toml`). The core's figures come from its merged extraction in every bench, and the other blocks are simulated from their schematics with estimated wire loads, since they have no layout yet. addro and core both ended SIGNOFF OPEN, and everything that missed is on the pending list.

Each cell is the worst value at that corner over the bench's points (VCTRL for duty and buffer_stability, the two ramps for bias_startup). The tune rows run once a process, since the bench sweeps supply and temperature itself.

| Row | Limit | typical | slow_hot | slow_cold | fast_cold | mismatch (10 samples) |
|---|---|---|---|---|---|---|
| trimmed_error | at most 2 % | 0.411 | 14.83 | 21.76 | 6.754 |  |
| pretrim_error | reported | -8.327 | -33.08 | -39.08 | 27.02 |  |
| trim_monotonic | at least 1 | 1.000 | 1.000 | 1.000 | 1.000 |  |
| trim_step | at most 2 % | 1.570 | 1.668 | 1.855 | 1.385 |  |
| trim_span, (f(0) - f(31)) / (f(0) + f(31)) | at least 20 % | 20.78 | 23.03 | 22.43 | 18.20 |  |
| trim_monotonic_mismatch | at least 1 |  |  |  |  | 1.000 |
| trim_step_mismatch | at most 2 % |  |  |  |  | 1.593 |
| tune_low | at most 1.94 GHz | 1.787 | 1.621 |  | 1.825 |  |
| tune_high | at least 2.06 GHz | 2.070 | 1.846 |  | 2.080 |  |
| linearity | at most 10 % | 8.391 | 4.996 | 8.985 | 9.667 |  |
| linearity_stretch | at most 6 % (stretch) | 8.391 | 4.996 | 8.985 | 9.667 |  |
| duty | at least 45 and at most 55 % | 49.75 | 50.52 | 50.69 | 49.24 |  |
| duty_mismatch | at least 45 and at most 55 % |  |  |  |  | 51.33 |
| count_typical | at most 1 | 0.297 |  |  |  |  |
| count | at most 1 | 0.297 | 0.353 | 0.151 | 0.380 |  |
| power | at most 4.5 mW | 3.839 |  |  |  |  |
| buffer_stability | at least 60 deg | 71.46 | 69.87 | 71.19 | 69.02 |  |
| bias_startup | at least 0.9 and at most 1.1 | 1.000 | 1.000 | 1.000 | 1.000 |  |
| vrep_headroom | at least 0 mV | 36.57 | 37.29 |  | 35.76 |  |
| charge_independence | at most 0.1 % | 0.063 |  |  |  |  |
| vrep_settled | at most 20 mV | 0.127 | 0.0385 | 0.0062 | 0.207 |  |
| vrep_standby | at least -0.1 and at most 1.14 V | 9.3e-05 | 0.0153 | 4.1e-05 | -1.8e-04 |  |
| vrep_clamp | at most 0.2 V | 9.3e-05 | 0.0153 | 4.1e-05 | -1.8e-04 |  |
| buffer_step_follow | at least 0.8 | 0.967 | 0.884 | 0.957 | 0.995 |  |
| bias_design_gm | at least 0.8 and at most 1.2 | 1.015 |  |  |  |  |
| bias_design_th | at least 0.8 and at most 1.2 | 1.010 |  |  |  |  |
| duty_loop_stability | at least 60 deg | 73.78 | 71.75 | 70.34 | 71.51 |  |
| phase_noise | at most -86 dBc/Hz | -86.17 |  |  |  |  |
| phase_noise_stretch | at most -92 dBc/Hz (stretch) | -86.17 |  |  |  |  |
| model_agreement | at most 2 % | 0.419 | 0.544 | 0.333 | 0.406 |  |
| search_bench | 0 failures | 0 |  |  |  |  |
| search_reset | 0 unknown outputs | 0 |  |  |  |  |
| flow_violations | 0 | 0 |  |  |  |  |
| setup_slow, setup_fast | at least 0 ns | 0.312, 1.540 |  |  |  |  |
| hold_slow, hold_fast | at least 0 ns | 0.183, 0.041 |  |  |  |  |
| logic_idle_power | reported (stretch) | 41.3 uW |  |  |  |  |

The power row reads the duty bench at VCTRL 0.9 V and the code that the search picks on the whole circuit (code 8 at typical). The goal power_searched_with_logic_mw, that power plus the logic's idle power, reads 3.880 mW against 4.5 mW.

The rows of signoff/core.toml run the core alone on its extraction (core_trim bench, VREP held at 0.9 V behind the buffer's measured output impedance, R19 in doc/design_review.rst, with the P3 stub and each code settled by f):

| Row | Limit | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| core_trim_monotonic | at least 1 | 1 | 1 | 1 | 1 |
| core_trim_step | at most 2 % | 1.574 | 1.691 | 1.808 | 1.397 |
| core_trim_span, (f(0) - f(31)) / (f(0) + f(31)) | at least 20 % | 20.80 | 23.09 | 22.44 | 18.19 |

Missed, and pending with their records: trimmed_error at slow_hot, slow_cold and fast_cold, trim_span and core_trim_span at fast_cold, and tune_high at slow_hot, whose search stops at code 0 (see the corner data below). signoff judges trimmed_error and tune_high as unmet and recorded as out of reach, each with three record files in doc/attempts/, and trim_span has three records there too. The power row and the goal that adds the logic are met. The project's own rows (vrep_headroom to duty_loop_stability in the table, and the two core_trim rows of signoff/core.toml) are all met but core_trim_span. The stretch rows linearity_stretch (at typical, slow_cold and fast_cold) and phase_noise_stretch are missed. The model, search_tb and flow rows are all met, and signoff's faults check caught all four faults of signoff/addro.toml and both of signoff/core.toml (Planted faults, below).

Against the CI run of 7ad19ef, the compact drawing runs the ring about 1 % faster, the power at the searched code fell by 0.71 mW, most of it from the buffer's currents budgeted again, and the logic's gated clocks take 574 uW less. The phase-noise estimate went from -86.44 to -86.17 dBc/Hz: the buffer's part rose from -97.88 to -96.79 dBc/Hz, and the ring's white and flicker parts from -97.96 and -87.10 to -97.50 and -86.93 with the ISF's correction for VREP's excursion and the compact drawing.

## Getting started

```
make setup
make run test
```

`make setup` installs the Python packages and builds the counter for d_cosim with Verilator. `make run` draws and extracts the core if it is not built yet, then runs the macro as a user meets it at the typical corner: the search picks the code on the whole circuit with VFORCE selected, and the macro then runs from VCTRL 0.9 V at that code. It shows the simulated time and the code as it goes and ends by printing the code, f, VREP, the duty cycle and the power, and its rows as met or missed (the duty bench, 49 s with the layout built first, on a fresh clone of 334c84a after a 19 s `make setup`). `make test` runs the unit tests, draws the core (`make layout`), checks the own layout rules on it (`make rules`) and then runs `signoff run` on every configuration in signoff/. CI (.ci/run) installs what it uses, runs `make test` and prints signoff/pending.

While designing, `make sim BENCH=trim CORNER=slow_hot` runs one bench at one corner, and `make design BENCH=core_f` runs the core alone with an ideal VREP (benches/design.toml). Each of them, and `make crossings`, builds the core's layout and extraction first when they are missing or older than their sources. `make crossings` runs each block's shortest bench at the six crossings, outside CI. `make extraction-check` compares f per code on the merged extraction with signoff's own (below). `make mismatch-check` runs the trim and duty samples on signoff's own extraction, finger by finger (below). `make layout LAYOUT_PNG=1` also renders doc/core_layout.png. `make records` runs the model bench at the four sign-off corners and the four crossings and writes doc/records/, and `make plots` then draws the datasheet's curves from it.

The project needs `signoff`, the sign-off command of the chip machine image (`signoff help`), together with ngspice 45 with OSDI, Verilator, Icarus Verilog, Yosys, OpenROAD with its flow scripts under FLOW_HOME, Magic, the klayout Python module and the IHP SG13G2 kit under PDK_ROOT. The datasheet's plots need matplotlib, which requirements.txt installs. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which gives the reason for each item.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V | core, clock path, divider, logic |
| VDDH | supply | 3.0 to 3.6 V | bias, OTA, follower drain, level shifters, mux |
| VCTRL | in | 0.6 to 1.1 V | from the loop filter, a gate load |
| VFORCE | in | 0.9 V | test level, used while TEST_FORCE is high |
| TEST_FORCE | in | VDD | selects VFORCE and starts the search |
| EN | in | VDD | low: ring held, bias off, VREP and G at VSS, divider reset |
| TRIM[4:0] | in | VDD | code on the banks |
| REFCLK | in | VDD | 50 MHz reference of the search |
| CLK | out | VDD | about 2 GHz into 30 fF |
| DIV8 | out | VDD | CLK / 8, the count clock of the search |
| CODE[4:0] | out | VDD | code on the banks |
| TRIM_DONE | out | VDD | high once the search has latched its code, until EN falls |

## Blocks

Each block is one SPICE subcircuit in cells/, written by hand except trim_bank, whose 31 identical units tools/trim_bank.py types out. cells/core.spice is drawn as one layout. cells/vbuf.spice and cells/addro.spice are the levels above, and the decks include them.

| Block | What it holds |
|---|---|
| miller_cell | main inverter on VDD (11.2 / 6.4 um), enable foot, auxiliary inverter on VREP (35.2 / 3.52 um), Cc of 8.85 um square |
| trim_bank | 31 identical units of 1.88 um square, each two MIMs in series with a switch between them and both inner nodes on rhigh bias resistors |
| trim_bias | the bias lines of the banks: VSS for a bit that is on, MID (VDD / 2) for one that is off |
| core | three stages, three banks, trim_bias, dummy loads on P1 and P2 (drawn, layout/core.tcl) |
| ota | hv PMOS-input folded cascode |
| vbuf | OTA, hv NMOS follower with its drain on VDDH, a 0.11 mA sink from the threshold-referenced current, pull-downs on G and VREP |
| bias | constant-gm loop for the OTA, threshold-referenced loop for the sink, each with its own start-up |
| vmux | hv switches driven at VDDH |
| lshift | EN and TEST_FORCE to VDDH |
| clkbuf | inverters from P3 to CLK, tap CLKI for the divider, and a duty loop that trims the skew of one stage |
| div8 | three TSPC divide-by-2 stages and an output buffer |

rtl/addro_search.sv is the trim search. With EN and TEST_FORCE both high it waits 24 REFCLK periods for VREP, counts DIV8 over 32 periods for each of five bits toward 160 counts, keeps the nearer of its last two codes and latches it with TRIM_DONE (doc/datasheet.md gives its sequence and the tester steps). rtl/addro_counter.sv counts DIV8 over a window of REFCLK periods for the whole-circuit run, with a 12-period wait and a 4-period window.

addro/model.py is the behavioural model of the ring. It is fitted at each corner to two block runs, the extracted core alone at codes 0, 15 and 31 over VREP and the buffer's DC transfer, and gives f, Kvco and linearity at every code, and the code of its own search. addro/phase_noise.py estimates the phase noise at 1 MHz from .noise densities through an impulse-sensitivity function found by injecting charge into a main node.

## Layout

The core is drawn by layout/core.tcl, a Magic script run in batch by `make layout`, which writes build/layout/core.gds and adds the rhigh layers that Magic leaves out (layout/resistor_layers.py). The three Miller cells are stacked in one cluster and drawn by one loop. The three banks are stacked to their left, bank 2 at the top, bank 3 in the middle and bank 1 at the bottom, and the trim_bias row runs above everything. Each bank holds two rows of 16 units between end dummy columns. Bits 2 to 4 are mirrored pairs of blocks about the bank's centre, bit 1 takes one diagonal of the centre four slots and bit 0 with a dummy the other, so every bit's centroid is within half a column of the centre. One TopMetal1 strip covers the top MIMs of both rows and leaves the bank on TopMetal2 at its right end, into the bank's ring line. The ring lines run left of the cells and the supplies right of them, and every OUT and IN leaves its row to the left.

Each unit's bias resistors are drawn as rhigh segments of 10 um in series, two for ra and four for rb, folded under the unit's own bottom capacitor at the least poly pitch, which sets the column pitch of 4.08 um. Every unit therefore carries the same wiring. The end dummies have every plate on VSS and no TOP metal over them, and the dummy beside bit 0 has every plate on TOP.

![core layout](doc/core_layout.png)

The core passes the kit's DRC deck and LVS, covers 16,640 um² (38,243 um² on the old drawing, whose 188 standing resistors set each bank's height) and carries 2,442 fF of extracted wiring (signoff's pex figure, 2,893 fF before). Tallied from the merged netlist of commit 5e8f959, the wiring on each ring node is 43.3 fF on P1, 43.0 fF on P2 and 40.6 fF on P3 (38.1, 39.0 and 43.6 fF before), of which 12.8 fF couples to the bits' inner nodes na. P1 and P2 also reach the dummy-load inverters, which P3 does not. Each auxiliary node carries 16.2 to 16.9 fF, and the inner nodes of bit 4 carry 25.9 fF (na) and 46.8 fF (nb) over 16 units. On core_trim the compact drawing runs 1.1 % faster at code 16 than the old one at typical (1.8307 against 1.8100 GHz) and 1.2 % at fast_cold, with the span 0.01 to 0.16 points wider at the four sign-off corners (core_trim on commit 5e8f959 against the CI run of 7ad19ef). tools/layout_rules.py measures two rules of the kit on the GDS in CI (`make rules`): LU.b as coverage (N+ outside NWell less the substrate ties grown by 20 um must be empty) and the space beside wide Metal1, Metal2 to Metal5 and TopMetal2 lines. On the core it finds 7 ties, no uncovered N+ and no space error.

### Merged extraction

signoff's extraction of the core writes every finger, every m copy and every resistor segment as its own device: 258 MOS, 560 rhigh segments and 220 MIM instances against 66 MOS in the schematic. `make layout` therefore merges it before any bench runs. signoff's pex check writes the flat netlist with the schematic's net names, and layout/merge.py turns it into the netlist that the benches simulate in four steps:

- Magic writes each rhigh body as a net of its own, held only by a 1e15 ohm resistor and capacitors. Each such net is removed by the star-mesh transform, which is exact for a node that only capacitors reach.
- The segments of one bit's units form equal chains between the same two nets, and their inner nodes are joined position by position, which is exact by symmetry. The segments themselves are kept, because the kit's rhigh model puts half of each segment's body capacitance at its ends, and one merged 40 um resistor read f 4.3 % low against signoff's own extraction.
- Devices in parallel with equal sizes become m copies. Each node's junction area and perimeter are summed over the merged MOS and shared among the copies, because PSP multiplies the per-copy values by m. Parallel MIM units become one plate of the same area and perimeter, because an m copy would share one mismatch draw while the kit scales each MIM's mismatch by its own area.
- Capacitors between the same two nets are summed.

The kit's MOS mismatch scales the threshold and mobility terms by 1 / sqrt(m w l), but it draws the width and length offsets (dw 4 nm, dl 2 nm) once for each instance and does not scale them with m. Merged fingers therefore share one such draw, and the mismatch rows run on more mismatch than the drawn fingers have: an auxiliary PMOS of 8 x 4.4 / 0.13 um at typical showed a current sigma of 0.96 % as 8 fingers and 2.35 % as one m = 8 device over 60 seeds (design review, fourth part, R34). `make mismatch-check` runs the two mismatch rows that matter on signoff's own extraction, finger by finger (Mismatch on the drawn fingers, below). The result has 196 devices, and both configurations name it as the core's `extracted` netlist, which signoff checks against the schematic before it simulates it.

Magic's own `ext2spice merge` was not used, because it gives every copy the first device's junction areas (f read 0.38 % high at typical in an earlier trial) and names the nets by Magic's labels. `make extraction-check` runs core_trim on both extractions. In its run of commit 9707879 with the merge of commit 5e8f959 (2026-12-26), the merged netlist gave f within 0.012 % of signoff's own at every code at typical (2.2883 GHz at code 0 on both, span 20.785 against 20.784 %, 158 s of ngspice CPU against 1117 s) and within 0.013 % at fast_cold (span 18.18 on both, 140 s against 876 s), by tools/compare_f.py on the core_trim logs. The check runs at typical and fast_cold, because signoff's own extraction at slow_cold did not finish within the bench's 20 minutes.

### Mismatch on the drawn fingers

The mismatch rows run on the merged extraction in CI, whose m copies share one draw of dw and dl. `make mismatch-check` runs the trim and duty benches at typical with their 10 fixed-seed samples on signoff's own extraction (258 MOS, 188 rhigh and 214 MIM instances, each finger drawn apart), outside CI. It took 304 to 315 s of ngspice CPU for each trim sample, against 137 to 180 s a trim run on the merged netlist in the CI run of 7ad19ef.

| Row | Limit | Merged extraction (CI run of 7ad19ef) | signoff's own extraction (make mismatch-check, 2026-12-26) |
|---|---|---|---|
| trim_monotonic_mismatch | at least 1 | 1 in every sample | 1 in every sample |
| trim_step_mismatch | at most 2 % | 1.568 % (1.529 to 1.568, sigma 0.014) | 1.568 % (1.541 to 1.568, sigma 0.010) |
| duty_mismatch | 45 to 55 % | 47.92 % (47.92 to 51.58, sigma 1.08) | 48.12 % (48.12 to 51.04, sigma 0.90) |

These figures are of the old drawing. `make mismatch-check` was not run on the compact drawing, where a core_trim run on signoff's own extraction takes about seven times as long as on the merged netlist (1117 s against 158 s at typical). On the merged netlist the CI run of 36ae8d6 read trim_step_mismatch at 1.593 % (1.558 to 1.593) and duty_mismatch at 51.33 % (48.78 to 51.33). Each figure is the worst sample, with the range and the standard deviation over the 10 samples. On the drawn fingers the spread is 17 % (duty) to 29 % (largest step) smaller, and the worst samples read the same or 0.2 points nearer the centre. The pessimism of the merged netlist therefore costs no row, and CI keeps it.

### Wire loads of the schematic blocks

The blocks other than the core are not drawn yet, so each of their schematics ends in a WIRE LOADS group of plain capacitors to VSS, one for each net that leaves the block or runs far in it. They are sized at 0.22 fF/um, the drawn core's P3 line (43.6 fF over about 196 um, of which 14 fF couples to bank 3's inner nodes), on Manhattan lengths in the floorplan below, which no other document gives yet. The P3 stub from the core's edge (40 um, 8.8 fF) sits on the clock buffer's input. Each group goes when its block is drawn.

| Block | Size, um | Placed |
|---|---|---|
| core | 291 x 131 | as drawn |
| vbuf with the OTA | about 150 x 115 | above the core, the follower and sink over the VREP port |
| bias | about 60 x 50 | above the core, left of vbuf |
| lshift (two) and vmux | small | top left, beside the VCTRL, VFORCE, TEST_FORCE and EN pins |
| clkbuf | about 90 x 35 | below the core, under the P3 port |
| div8 | about 30 x 20 | beside the clock buffer's tap |
| search logic | about 145 x 145 | left of the core, by the B ports |

The longest routes are EN to the divider (310 um, 68 fF), VREP (160 um, 35 fF), VFB (140 um), the multiplexer's output (135 um) and DIV8 (120 um). Note that P1 and P2 carry dummy loads equal to the clock buffer's first inverter but not the P3 stub, so stage 3 is the more loaded until the core is redrawn with its exits alike.

## Benches

The benches are entries of signoff/addro.toml and signoff/core.toml. The command benches drive one ngspice session for each run through its pipe mode (addro/session.py). The analog top sits on a rig (addro/decks.py) with every pin behind its source resistance, 30 fF on CLK and 28 fF on DIV8, the search logic's DIV8 net as routed. Each transient starts from an operating point with EN high, runs until f and VREP settle, and reads every frequency over exactly 8 or 16 periods of CLK, one whole DIV8 cycle or two, because the divider's load modulates the period by about 0.1 % over its cycle. A code change is followed by 3 ns before f is read, because the drawn bank's inner nodes settle through their bias resistors.

The core-alone benches (core_trim, the model's core sweeps and the phase-noise estimate) share one deck, addro/core_alone.py. VREP comes from a source behind the buffer's measured output impedance (181 ohm in parallel with 1.21 uH, and 5.21 pF, from vrep_zout on the buffer of commit 4b7543a; 159 ohm, 1.31 uH and 5.2 pF on the buffer before its currents were budgeted again), and P3 carries the clock buffer's first two inverters and its 8.8 fF input stub. The loop's inductance carries the old current after every step, so VREP returns with L / R of about 8 ns. Each reading of the core alone is therefore settled by a criterion on f: looks of 4 periods of P3 (the core alone has no divider to modulate its period) until f moves less than 2e-4 between looks twice in a row, after the start, after each VREP step and after the 3 ns that follow each code change. The rig's code sweeps still read f 3 ns after a code change, which a settled trim run at typical showed to be within 0.01 points on the largest step and 0.12 % on f at the searched code, at 2.7 times the CPU (doc/failures.md).

| Bench | Runs | What it does | Time a run, s: mean (range) |
|---|---|---|---|
| trim | 4 corners and 10 samples | f at every code with VFORCE selected, codes 0 to 31 in turn, then the search fed those frequencies | 186 (167 to 226) CPU |
| tune | one corner a process | the search at 27 C and 1.2 V, then f at VCTRL 0.6 and 1.1 V at VDD 1.14 and 1.26 V and -40, 27 and 125 C, with the follower and sink currents | 264 (230 to 306) CPU |
| lin | 4 corners | the search, then VCTRL from 0.6 to 1.1 V in 50 mV steps | 206 (186 to 234) CPU |
| duty | 4 corners by 3 VCTRL, 10 samples | the search at the corner, then CLK and the power at VCTRL | 50 (41 to 65) CPU |
| charge | typical | f at code 16 from inner nodes started at VSS and at VDD | 39 CPU |
| core_trim | 4 corners (signoff/core.toml) | the core alone, every code in turn with VREP held at 0.9 V, each settled by f | 143 (98 to 175) CPU |
| top | 4 corners | the whole circuit with the counter in d_cosim: EN rises, 12 REFCLK periods of wait, 4 counted, EN falls | 259 (147 to 451) wall |
| stab | 4 corners by 2 VCTRL | loop gain with the core stopped (AC), and the VREP step response with the ring running | 65 (54 to 113) wall |
| startup | 4 corners by 2 ramps | supplies ramped from zero, then EN cycled with the supplies up | 8 (4 to 16) wall |
| duty_loop | 4 corners | the duty loop's gain from the clock path and the sense path, and its settling after a current step | 79 (53 to 106) wall |
| model | 4 corners | the core alone at codes 0, 15 and 31 over VREP, the buffer's DC transfer, the model's search, one whole-circuit run at code 16 and then at the searched code, and at typical the phase-noise estimate | 424 (335 to 611) CPU, with 247 at typical for the estimate and its checks |
| search_tb | once, no corners | the search RTL in Icarus around the model's records and the own cases, then the reset test | 2 wall |
| flow | once, no corners | the stock OpenROAD flow on the search RTL, then OpenSTA at the slow and fast corners and its idle power at typical | 193 CPU on one core |

The command benches' times are their own ngspice CPU time (the flow's, for flow) in the CI run of 36ae8d6, and the decks' are the wall time from deck to log in that run, with eight runs sharing the machine. That CI run took 36.3 minutes of wall time on 8 cores and 182.8 CPU-minutes (user and system time of ngspice, Python, Magic, OpenROAD and signoff together), against 29.4 minutes and 154.1 CPU-minutes for the run of 7ad19ef. The addro configuration took 21.1 minutes for its rows and then 11.3 minutes for its faults, and core 3 minutes. What grew:

- The compact drawing's merged netlist keeps each bias resistor's segments (90 rhigh instances against 30, with their inner nodes), so every bench that holds the core runs about 12 to 20 % longer: trim 186 s a run against 162, core_trim 143 s against 121.
- The model bench at typical now checks the flicker path and Gamma_dc on transistors, and its estimate took 247 s against 161.
- The circuit fault msb_eight runs the model bench once at typical on a patched copy, which with those checks makes the faults check 680 s of wall time (509 s before).

A whole run is therefore well over our aim of 100 CPU-minutes, and on a 2-core machine it would take at least 77 minutes, within CI's 120 but not by a wide margin. Of the rest, trim's 14 runs take 38 minutes of CPU. About a fifth of each trim run is the rig's start, where VREP dips by 40 mV as the ring starts and the buffer's loop takes about 40 ns to bring it back, which is the loop's own settling. ngspice's own accounting (`rusage all`, written at the end of every session's log) shows where the rest goes. In trim at typical (CI run of 64412c3) it took 31,223 time points for 312 ns, none rejected, so the 10 ps step holds throughout, and 110,532 iterations, 3.5 a point. Of its 166 s, 124 s went into loading the device models and 24 s into factoring the matrix, so the time is the devices' evaluation at the fixed step. The settling of the model's VREP steps is the loop's L / R of about 8 ns, and the ring's current moves by about 75 uA for each 50 mV, so each step needs three to fourteen looks.

The searches in tune, lin and duty run on the rig one count at a time, as the search logic asks for them, with 3 ns after each code change. lin, duty, tune's 12 points, top and stab use a 20 ps step, which reads f 0.4 to 0.6 % lower than 10 ps. trim, charge, core_trim and every search use 10 ps, which reads f 0.11 % lower than a converged 2 ps run.

## Corner data

The spread S is f(fast_cold) / f(slow_cold) at code 16 and VREP 0.9 V, and the reach is f(0) / f(31) at one corner. A linear bank under the 2 % step reaches at most 1.62, so S would have to stay under about 1.63 for a 2 % trimmed error at every corner. The table gives S for each attempt, in order. Those on the core alone used the core_f design bench or, for the drawn core, core_trim.

| Attempt | S | f at typical, GHz | Power at typical | Reach |
|---|---|---|---|---|
| first cut, schematic (core_f, power from the CI run of 6d2ca2d) | 2.04 | | 3.64 mW | 1.49 (fast_cold) to 1.65 (slow_hot) |
| source resistors, 1 kohm (core alone with ideal bias parts, from the plan's Budgets section) | 1.69 | 0.97 | | |
| NMOS gate load of a third of the node (same) | 1.80 | | | |
| head and foot starved from a constant reference (same) | 1.79 to 1.90 | | | |
| both edges starved, 5:1 mirrors (same) | 1.81 | | | |
| main inverter on an ideal 1.1 V supply | 1.655 (fast_cold against slow_hot; slow_cold does not start) | 1.44 at 1.0 V | | |
| RC stage, rppd of 1 / 3 / 4.5 um | 1.88 / 1.84 / 1.82 | | | |
| VREP spent as compensation (0.6 V fast, 1.1 V slow) | 1.70 | | | |
| resized cell (Cc 7 um, auxiliary 22 / 2.2 um, main 7 / 4 um), schematic | 2.04 | 1.994 | | 1.52 (fast_cold) to 1.70 (slow_hot) |
| that cell drawn, first drawing, extracted | 2.07 | 1.359 | 4.04 mW | 1.31 (fast_cold) to 1.43 (slow_hot) |
| drawing reworked, extracted | | 1.543 | 4.06 mW | 1.43 (typical) |
| reworked and scaled 1.6 times, unit 1.88 um, sink 0.16 mA, extracted | 2.07 | 1.832 | 4.34 mW | 1.44 (fast_cold) to 1.60 (slow_hot) |

Where f and power are left out, that run did not give them. The drawn rows' f and reach come from core_trim runs at the four corners and their power from the whole-circuit deck at typical, run while designing. The last row's figures are also those of the CI run above. The attempts are described in doc/failures.md. None of them reaches 1.63, and on the drawn core the power row leaves no room to centre the range (see the pending reason of trimmed_error).

The next table gives the tuning ratios f(0.6 V) / f(0.9 V) and f(1.1 V) / f(0.9 V), against targets of at most 0.82 and at least 1.22, and the linearity, at typical unless a corner is named. The drawn cell's rows come from the lin runs of the CI run, at the searched code and the corner's own supply and temperature.

| Cell | f(0.6) / f(0.9) | f(1.1) / f(0.9) | Linearity |
|---|---|---|---|
| first cut, core alone | 0.899 | 1.118 | 9.5 % |
| auxiliary inverter twice as wide, Cc 9 um square, core alone | 0.754 | 1.308 | 13.2 % |
| resized cell, core alone | 0.807 | 1.198 | 9.1 % |
| main inverter 6.5 / 3.7 um, core alone | | 1.222 | 11.3 % at fast_cold |
| auxiliary NMOS 2.4 um, core alone | | 1.251 | 13.3 % at fast_cold |
| drawn and scaled, typical (lin bench, code 9) | 0.801 | 1.196 | 8.35 % |
| drawn and scaled, slow_hot (lin bench, code 0) | 0.748 | 1.166 | 4.89 % |
| drawn and scaled, slow_cold (lin bench, code 0) | 0.800 | 1.181 | 8.92 % |
| drawn and scaled, fast_cold (lin bench, code 31) | 0.860 | 1.171 | 9.45 % |

The follower's sink was cut from 0.35 to 0.16 mA once the tune bench measured the ring's net return into VREP (at most 63 uA at fast_cold, VCTRL 0.6 V), and then to 0.11 mA at typical when the buffer's currents were budgeted again: both bias loops at 10 uA, an OTA tail of 40 uA on a 480 / 0.5 um pair with fold sinks of 47 uA each above the whole tail, 5 uA cascode branches, and a 2.4 pF Cg with a 0.65 kohm rppd in series for a zero near 100 MHz. With that buffer the ring returns at most 65.2 uA (fast_cold), and the sink's lowest current, 91.1 uA at slow_hot, is 1.40 times that (tune bench on the buffer's branch, commit 4b7543a). The buffer then draws 0.75 mW less at typical, and its phase-noise part rose from -97.9 to -96.9 dBc/Hz, 10 dB under the ring's.

## Model, search logic and flow

The model bench fits addro/model.py at each corner to the extracted core alone at codes 0, 15 and 31 over VREP and to the buffer's DC transfer, runs the search on the model's f per code, and compares the model with one whole-circuit run on transistors at code 16 and VCTRL 0.9 V. The same run then moves to the searched code and prints the transistors' f there. Code 16 is not a fit point, so the comparison tests the model's interpolation. With each bank's MSB at 8 units in both the schematic and the layout (the planted fault msb_eight), LVS passes and the model's f at code 16 misses the transistors' by 10.58 % at typical (the faults check in the CI run of 36ae8d6). `make records` on the circuit and decks of commit 87b2ec2 gave these figures (model bench, `signoff sim benches/design.toml model`, each corner once):

| Corner | searched code | trimmed error | model / transistors at code 16 | agreement |
|---|---|---|---|---|
| typical | 9 | 0.38 % | 1.8228 / 1.8305 GHz | 0.42 % |
| slow_hot | 0 | 14.90 % | 1.3290 / 1.3363 GHz | 0.54 % |
| slow_cold | 0 | 21.82 % | 1.2115 / 1.2155 GHz | 0.33 % |
| fast_cold | 31 | 6.72 % | 2.5269 / 2.5371 GHz | 0.41 % |
| fast_hot_low | 31 | 0.67 % | 2.4093 / 2.4184 GHz | 0.38 % |
| slow_cold_high | 0 | 3.33 % | 1.5219 / 1.5280 GHz | 0.40 % |
| slow_bcs | 0 | 22.08 % | 1.2451 / 1.2497 GHz | 0.37 % |
| fast_wcs | 31 | 1.81 % | 2.4656 / 2.4768 GHz | 0.45 % |
| slow_cold_crossed | 0 | 21.81 % | 1.2116 / 1.2157 GHz | 0.33 % |
| fast_hot_crossed | 31 | 12.17 % | 2.6671 / 2.6787 GHz | 0.43 % |

With every core-alone reading settled by f, the model reads 0.33 to 0.54 % under the transistors at code 16 at every corner (0.12 to 0.40 % on the old drawing), where the fixed 2 ns after each VREP step had given 0.05 to 1.20 % either way (records of commit 64412c3).

The model's trimmed error is that of its own search on its own f per code, not the error of a part on transistors. In the CI run of 36ae8d6 the model's search at typical picks code 9, where the model gives 2.0076 GHz and the whole circuit 2.0057 GHz, and the trim bench, which searches on transistors, found code 9 too (2.0082 GHz, a trimmed error of 0.41 %). In the CI run of 55f72ee, before the wire loads and the measured VREP source, the model picked code 9 and the trim bench code 10, one code apart. The model's linearity at the searched code is 11.73 % at slow_cold_high and 10.69 % at fast_wcs, over the 10 % limit at two crossings (listed in signoff/pending). doc/records/ holds every code and corner, and doc/datasheet.md tables them.

The phase-noise estimate at typical is -86.17 dBc/Hz at 1 MHz (ring white -97.50, ring flicker -86.93, buffer -96.79; model bench at typical in `make records` on commit 87b2ec2, at the searched code 9), against -86 and the stretch's -92. Flicker noise of the main PMOS dominates, at 77.7 % of the total for the three alike devices (the ranking that the model bench prints, tabled in the datasheet's Phase noise section). The estimate comes from .noise densities through the ISF found by injection, because ngspice has no periodic noise analysis. Each injection's advance is corrected for VREP's excursion, which its source takes back through L / R over about 8 ns. Two checks on transistors bound it:

- The model bench injects into P1 a periodic current epsilon alpha(t) of the largest flicker device (the main PMOS), looked up from its own gate and drain, at plus and minus epsilon, and compares the change of f with epsilon mean(Gamma alpha) / (2 pi q_max) from the injected ISF. It does the same with a DC current for Gamma_dc. The bench fails beyond 10 %. At typical the errors were -1.81 % (flicker path) and +6.12 % (Gamma_dc) in `make records` on commit 87b2ec2, and -1.89 % and +6.60 % on commit bffc50a before the buffer's currents were budgeted again. With the ISF read two periods after each injection, as before the correction, Gamma_dc read 24 % off.
- `make pn-check` runs the estimate's own core-alone deck at code 16 for 900 periods, with a B source on each main node made of the estimate's white envelope alpha times a seeded noise voltage, at k = 5 and 10, and reads the timing error against a quiet run with the same deck. It fails when the transient and the estimate's white part differ by more than 2 dB, or when the jitter of the two runs does not scale by 2 within 2 % over the periods in which they stay in step. On commit bffc50a it read -96.99 dBc/Hz against the estimate's -98.26 (1.28 dB), with a jitter ratio of 1.0008 over 155 periods, in 17 CPU-minutes. Single-node runs at k = 10 scattered by about 1 dB around the estimate over 900 periods, which is the check's own resolution.

The row passes by 0.17 dB, less than the checks' combined error of about 0.8 dB (Gamma_dc's 6.6 % is 0.55 dB of the flicker part, the flicker path's 1.9 % is 0.16 dB, and a white part 1.28 dB higher adds 0.11 dB to the total), so the 2 dB margin that the design review asks for is not met. A main PMOS of 0.18 um length lowered the estimate to -88.26 dBc/Hz but left the ring at 1.86 GHz at code 0 (model bench at typical on a copy of bffc50a), so the margin needs the ring's speed paid for elsewhere (phase_noise_margin on signoff/pending).

The search logic waits 24 REFCLK periods after EN and TEST_FORCE are both high. The EN-to-VREP settling into a 3 mV band (en_settle design bench, TEST_FORCE high, code 16) is 169 ns at typical and 227 ns at slow_cold with the re-budgeted buffer (runs on commit 4b7543a; 180 and 256 ns before, and 230 ns at slow_cold_high and 168 ns at slow_bcs), so the 480 ns wait holds about twice the slowest. search_tb runs the RTL in Icarus around every table of doc/records/f_code.csv and the own cases in tests/cases/search/, with TEST_FORCE raised before EN, EN raised before TEST_FORCE, TEST_FORCE falling mid-search, EN pulsed low for 19 ns while counting, TRIM passed through and the latched code held, a dead ring that must leave TRIM_DONE low and a retest after it, and checks the code against addro/search.py. It instantiates the RTL with the defaults that the flow builds and checks them against the model's constants, fails every sequence whose TRIM_DONE comes more than 6 us after the later of EN and TEST_FORCE, and checks in the source that the first flop of every synchroniser feeds only the second. A count window opens on a REFCLK edge, so a count reads the model's floor or one more, and the testbench accepts every code that such counts reach (at typical in the records, 8 or 9). It found 0 failures and 0 unknown outputs, and a longest trim time of 5.018 us over every sequence (CI run of 7ad19ef). The flow bench runs the stock ORFS flow for ihp-sg13g2 on the RTL (flow/config.mk, flow/constraint.sdc with both clocks in asynchronous groups and a 5 % derate) and times the result in OpenSTA at the slow and the fast corner, one at a time. The pins are kept off the left and right edges, where the core ring's via stacks on Metal2 to Metal5 cost the detailed router minutes of rework. The REFCLK and DIV8 sides of the logic sit behind the kit's clock-gating cells (sg13g2_lgcp_1), enabled only while a search runs, and the flow builds clock trees on the gated nets alone. After a completed search only the two REFCLK synchronisers, the DIV8 gate synchroniser and the gates' own clock pins stay clocked, and the flow bench's power script holds the gates' enables low, as search_tb checks that they stay over 200 periods of idle. In a flow run of commit e6cfa27 it reported 0 routing violations, setup slack 0.312 / 1.540 ns and hold slack 0.183 / 0.041 ns (slow / fast), with 788 cells on 20,822 um², and an idle power of 41.3 uW at typical with DIV8 at 250 MHz and REFCLK at 50 MHz (615 uW before the gates). search_tb also runs idle with TEST_FORCE low and then a request, idle after TRIM_DONE, EN falling while gated and a new search, and a 19 ns EN pulse while gated, and checks every gated edge against its source clock. The flow's own `make lvs` fails as installed, so no LVS of the search logic is run.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project before it rebuilds what the patch touches. Its first lines say that it is a deliberate test bug.

| Fault | Kind | Slip | Caught by |
|---|---|---|---|
| no_sink | circuit | the follower's sink left out of cells/vbuf.spice | buffer_step_follow in one stab run at typical and VCTRL 0.6 V (0.044), since without the sink the stopped loop keeps only 0.36 MHz of bandwidth and its margin no longer reads low |
| msb_eight | circuit | each bank's MSB at 8 units in tools/trim_bank.py, its netlist and the layout's bank order alike | model_agreement in one model run at typical, since LVS passes (10.58 % in the CI run of 36ae8d6) |
| msb_half | layout | the MSB drawn with 8 units while the schematic keeps 16 | LVS, in signoff/core.toml |
| no_bias_tie | layout | the substrate tie under the trim bias row left out | LU.b in `make rules`, in signoff/core.toml |
| farther_code | logic | the search keeps the farther of its last two codes | search_bench |
| return_timeout | logic | a count that does not return within 8 REFCLK periods is taken as zero, so a dead ring ends on code 0 with TRIM_DONE high | search_bench |

## Crossings

Each block's shortest bench was run once at four crossings of the specification's ranges beyond the sign-off corners, with `make crossings` on commit 94baaaf (the drawn core, extracted). duty_loop at all four crossings and core_f at slow_bcs were run again with the deck changes that 7419eb3 then committed (a larger current step and a longer run), because the first runs could not read their figures.

| Crossing | core_f f at code 16 | bias_startup | buffer_stability / step_follow | duty | whole circuit (count error, f, power) | duty_loop_stability |
|---|---|---|---|---|---|---|
| fast_hot_low (ff, 1.14 V, 125 C, VDDH 3.0 V) | 2.429 GHz | 1.00 | 63.7 deg / 0.988 | 48.7 % | 0.36, 2.436 GHz, 5.11 mW | 74.7 deg |
| slow_cold_high (ss, 1.26 V, -40 C, VDDH 3.6 V) | 1.534 GHz | 1.00 | 71.0 deg / 0.955 | 50.1 % | 0.34, 1.534 GHz, 4.02 mW | 72.1 deg |
| slow_bcs (ss with bcs passives, 1.14 V, -40 C, VDDH 3.0 V) | 1.265 GHz | 1.00 | 70.3 deg / 0.996 | 50.8 % | 0.35, 1.265 GHz, 3.40 mW | 73.2 deg |
| fast_wcs (ff with wcs passives, 1.26 V, -40 C, VDDH 3.6 V) | 2.463 GHz | 1.00 | 71.0 deg / 0.934 | 49.0 % | 0.32, 2.468 GHz, 5.44 mW | 72.2 deg |
| slow_cold_crossed (ss, 1.14 V, -40 C, VDDH 3.6 V) | 1.223 GHz | 1.00 | 71.5 deg / 0.965 | 50.6 % | 0.04, 1.204 GHz, 3.38 mW | 70.5 deg |
| fast_hot_crossed (ff, 1.26 V, 125 C, VDDH 3.0 V) | 2.690 GHz | 1.00 | 63.2 deg / 0.977 | 48.3 % | 0.48, 2.652 GHz, 6.00 mW | 72.8 deg |

The last two rows cross the supplies, the level shifters' worst cases (hv pull-downs driven from the lowest VDD against latch PMOS on the highest VDDH, and the reverse). They were run with `make crossings` on the circuit of commit e4f1626 (the merged extraction, the schematic blocks' wire loads), and charge ran once at slow_cold and fast_cold on the same circuit: 0.0956 % and 0.0575 % against the 0.1 % that its row asks at typical. The shifters flip at both, so ENH rises, the bias starts, the count is right, and VREP falls to 2.3 and 21.8 mV 25 ns after EN falls.

These crossings were run on the old drawing and the buffer before its currents were budgeted again, and `make crossings` was not run again on the compact drawing. On the compact drawing core_trim misses its span beyond the sign-off corners too: 19.42 % at slow_bcs and 19.36 % at ff with typical passives (design bench core_trim_crossing on commit 1ae5b39), listed under core_trim_span in signoff/pending.

Every block works at every crossing. The bias operating point leaves its 0.8 to 1.2 design band at fast_hot_low, slow_cold_high and fast_wcs (0.72 to 1.36 of 20 uA), which the project rows bias_design_gm and bias_design_th check at typical only, and power is a typical-corner row. The code-16 spread over the crossings, 2.463 / 1.265 = 1.95, is within the sign-off corners' 2.07.

## Documents

- doc/design_review.rst: the findings of the design review, their fixes and the bench that covers each.
- doc/failures.md: each design failure met so far, with its cause and fix.
- doc/core_layout.png: the drawn core, rendered from the GDS by layout/png.py.
- doc/datasheet.md: the macro for its users, with the tester steps, the trim time and the main curves.
- doc/records/: the model's f, Kvco and linearity at every code and corner, written by tools/records.py from `make records`.
- doc/plot_tuning.png, doc/plot_trim.png and doc/plot_phase_noise.png: drawn by tools/plots.py (`make plots`) from doc/records/.

