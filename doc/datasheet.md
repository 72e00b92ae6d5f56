# Addro datasheet

Addro is a 2.0 GHz ring VCO macro on IHP SG13G2 for an accelerator's clock PLL. Three Miller delay cells form the ring. Each pairs a main inverter on VDD with an auxiliary inverter on VREP, a buffered copy of VCTRL. The two inverters share one input, and a MIM capacitor Cc joins their outputs. Both switch the same way, so each auxiliary edge pushes the main node along through Cc by a charge that grows with the auxiliary swing, VREP. A higher VCTRL therefore gives a higher frequency. A 5-bit binary MIM bank on each main node sets the centre frequency, and an on-chip search picks its code against a 50 MHz REFCLK in production test. CLK drives 30 fF, and DIV8 (CLK / 8) feeds the search.

The core (the three cells, their banks and the bank bias) is drawn and extracted. The buffer, bias, multiplexer, level shifters, clock buffer and divider are simulated from their schematics. The search logic is synthesisable SystemVerilog, placed and routed by the kit's OpenROAD flow.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V | ring, clock path, divider, search logic |
| VDDH | supply | 3.0 to 3.6 V | bias, buffer, multiplexer, level shifters |
| VCTRL | in | 0.6 to 1.1 V | control voltage from the loop filter, a gate load |
| VFORCE | in | 0.9 V | test level, buffered in place of VCTRL while TEST_FORCE is high |
| TEST_FORCE | in | VDD logic | selects VFORCE and starts the search |
| EN | in | VDD logic | low: ring held, bias off, VREP at VSS, divider and logic reset |
| TRIM[4:0] | in | VDD logic | trim code from fuses or a register, used while TRIM_DONE is low |
| REFCLK | in | VDD logic | 50 MHz reference of the search |
| CLK | out | VDD logic | about 2 GHz into 30 fF |
| DIV8 | out | VDD logic | CLK / 8 |
| CODE[4:0] | out | VDD logic | code on the banks |
| TRIM_DONE | out | VDD logic | high once the search has latched its code, until EN falls |

## Modes

| EN | TEST_FORCE | TRIM_DONE | Buffer input | Code on the banks |
|---|---|---|---|---|
| low | any | low | none, VREP pulled to VSS | TRIM (ring held) |
| high | low | low | VCTRL | TRIM |
| high | high | low (searching) | VFORCE | the search's trial code |
| high | any | high | VCTRL when TEST_FORCE is low | the searched code, latched |

In normal operation EN is high, TEST_FORCE is low, and the trim code comes from TRIM. The search is a production step.

## Search

With EN and TEST_FORCE both high, the search first waits 24 REFCLK periods (480 ns) with code 16 on the banks, so that VREP settles after EN. It then counts DIV8 over 32 REFCLK periods for each of five successive-approximation bits, keeping a bit while the count is at least 160 (2.0 GHz), and takes at most one more count to keep the nearer of its last two codes. One count is 12.5 MHz, 0.63 % of 2.0 GHz. The result is latched on CODE and TRIM_DONE rises. TEST_FORCE falling before TRIM_DONE aborts the search and returns the banks to TRIM, and raising it again starts a new search, wait included. TEST_FORCE falling after TRIM_DONE changes nothing.

- The wait was sized from the EN-to-VREP settling of the whole circuit into a 3 mV band (en_settle design bench, TEST_FORCE high, code 16): 180 ns at typical, 256 ns at slow_cold, 230 ns at slow_cold_high and 168 ns at slow_bcs. The 480 ns wait holds 1.9 times the slowest.
- The count runs in the DIV8 domain behind a gate synchronised from REFCLK, and returns through a synchronised flag. The search has no time-out. If DIV8 does not run, the count never returns and the search waits with TRIM_DONE low, so the part fails at step 3 of the tester steps.
- The trim time from the later of EN and TEST_FORCE rising to TRIM_DONE is at most 5.02 us (search_tb bench in Icarus, the longest over every sequence of the testbench on the model's records and the project's cases). The testbench fails any sequence whose TRIM_DONE comes more than 6 us after that rise.
- A window opens on a REFCLK edge, so a count reads the model's floor count or one more. The search can therefore end one code away from the model's own search where a frequency lies between whole counts.

## Tester steps

1. Apply VDD and VDDH, with EN and TEST_FORCE low, VFORCE at 0.9 V and REFCLK running at 50 MHz.
2. Raise EN and then TEST_FORCE (either order works, because the wait starts when both are high).
3. Wait for TRIM_DONE, at most 6 us after the later of the two. A search that has not ended by then is a fail. A dead ring leaves TRIM_DONE low and fails here.
4. Read CODE[4:0] and check f on CLK or DIV8 if the tester can.
5. Write CODE into the fuses or the trim register that drives TRIM[4:0].
6. Lower TEST_FORCE. The latched code stays on the banks until EN falls, after which TRIM sets the code.

## Results

Transistor, model and logic figures in these two tables come from the CI run of commit 36ae8d6 on a clean clone (`signoff run signoff/addro.toml` and `signoff run signoff/core.toml`), with the core extracted from its layout and the other blocks from their schematics with estimated wire loads. The model's table below comes from the model bench in `make records`. Logic figures come from the search_tb and flow benches.

| Row | Limit | typical | slow_hot | slow_cold | fast_cold | Source |
|---|---|---|---|---|---|---|
| trimmed error | at most 2 % | 0.411 | 14.83 | 21.76 | 6.754 | extracted core |
| pre-trim error | reported | -8.327 | -33.08 | -39.08 | 27.02 | extracted core |
| trim monotonic | yes | yes | yes | yes | yes | extracted core |
| trim step | at most 2 % | 1.570 | 1.668 | 1.855 | 1.385 | extracted core |
| trim span, (f(0) - f(31)) / (f(0) + f(31)) | at least 20 % | 20.78 | 23.03 | 22.43 | 18.20 | extracted core |
| f at 0.6 V, worst over supply and temperature | at most 1.94 GHz | 1.787 | 1.621 | | 1.825 | extracted core |
| f at 1.1 V, worst over supply and temperature | at least 2.06 GHz | 2.070 | 1.846 | | 2.080 | extracted core |
| linearity | at most 10 % | 8.391 | 4.996 | 8.985 | 9.667 | extracted core |
| duty cycle | 45 to 55 % | 49.75 | 50.52 | 50.69 | 49.24 | extracted core |
| power at the searched code and VCTRL 0.9 V | at most 4.5 mW | 3.839 | | | | extracted core |
| buffer phase margin | at least 60 deg | 71.46 | 69.87 | 71.19 | 69.02 | extracted core |
| phase noise at 1 MHz | at most -86 dBc/Hz | -86.17 | | | | model |
| model against transistors, f at 0.9 V and code 16 | at most 2 % | 0.419 | 0.544 | 0.333 | 0.406 | model and extracted core |

The trim span is the reach each way from the centre of the trim range. Code 16 lies below that centre, and the reach down from it is under 20 % at typical, slow_cold and fast_cold. On the trim bench that reach, (f(16) - f(31)) / f(16), is 18.11 % at typical, 20.38 % at slow_hot, 18.65 % at slow_cold and 15.95 % at fast_cold (`signoff sim` of trim at each corner on commit d458925).

The tune rows run once a process (typical, slow and fast), since their bench sweeps supply and temperature itself. Missed rows stand in signoff/pending: the trimmed error at slow_hot, slow_cold and fast_cold, the trim span at fast_cold and f at 1.1 V at slow_hot. The trim span has three attempts recorded in doc/attempts/ too. The trimmed error and f at 1.1 V are recorded as out of reach, each with three attempts in doc/attempts/. The corner spread of the ring's frequency at a fixed code is 2.07, wider than a 5-bit bank with a 2 % step can cover (README, Corner data).

| Logic | Limit | Figure |
|---|---|---|
| search testbench failures | 0 | 0 |
| unknown outputs after reset | 0 | 0 |
| routed violations | 0 | 0 |
| setup slack, slow / fast (5 % derate) | at least 0 ns | 0.312 / 1.540 |
| hold slack, slow / fast (5 % derate) | at least 0 ns | 0.183 / 0.041 |

## Model

The model (addro/model.py) is fitted at each corner to block runs: the extracted core alone at codes 0, 15 and 31 over VREP from 0.55 to 1.15 V in 50 mV steps, and the buffer's DC transfer from VCTRL to VREP. The period is a parabola in the code through those three codes, and each code's period is a fourth-order polynomial in VREP. The model bench compares it with one run of the whole circuit on transistors at code 16 and VCTRL 0.9 V, a code that is not a fit point, and the same run then reads f at the code that the model's search picks. Each reading of the core alone is taken once f has settled by a criterion (f moving less than 2e-4 between looks twice in a row). The table gives its figures at VCTRL 0.9 V at that code, from `make records` on the circuit and decks of commit 87b2ec2. doc/records/model.csv holds f, Kvco and linearity at every code and corner.

| Corner | searched code | f at the code, GHz | trimmed error, % | f(0) / f(31), GHz | Kvco at 0.9 V, GHz/V | f at 0.6 / 1.1 V, GHz | linearity, % | code 16, model / transistors, GHz |
|---|---|---|---|---|---|---|---|---|
| typical | 9 | 2.0076 | 0.38 | 2.287 / 1.501 | 1.990 | 1.603 / 2.417 | 8.60 | 1.8228 / 1.8305 |
| slow_hot | 0 | 1.7019 | 14.90 | 1.702 / 1.065 | 1.813 | 1.270 / 1.988 | 4.84 | 1.3290 / 1.3363 |
| slow_cold | 0 | 1.5636 | 21.82 | 1.564 / 0.991 | 1.548 | 1.246 / 1.852 | 8.72 | 1.2115 / 1.2155 |
| fast_cold | 31 | 2.1343 | 6.72 | 3.084 / 2.134 | 1.520 | 1.831 / 2.511 | 9.68 | 2.5269 / 2.5371 |
| fast_hot_low | 31 | 2.0134 | 0.67 | 2.900 / 2.013 | 2.452 | 1.522 / 2.405 | 7.38 | 2.4093 / 2.4184 |
| slow_cold_high | 0 | 1.9334 | 3.33 | 1.933 / 1.259 | 1.761 | 1.622 / 2.322 | 11.73 | 1.5219 / 1.5280 |
| slow_bcs | 0 | 1.5584 | 22.08 | 1.558 / 1.051 | 1.362 | 1.257 / 1.804 | 7.18 | 1.2451 / 1.2497 |
| fast_wcs | 31 | 2.0363 | 1.81 | 3.089 / 2.036 | 1.782 | 1.704 / 2.482 | 10.69 | 2.4656 / 2.4768 |
| slow_cold_crossed | 0 | 1.5638 | 21.81 | 1.564 / 0.992 | 1.548 | 1.247 / 1.852 | 8.70 | 1.2116 / 1.2157 |
| fast_hot_crossed | 31 | 2.2434 | 12.17 | 3.203 / 2.243 | 2.430 | 1.777 / 2.793 | 9.57 | 2.6671 / 2.6787 |

The last six rows are crossings beyond the sign-off corners (README, Crossings), the last two with the supplies crossed. At slow_cold_high (11.73 %) and fast_wcs (10.69 %) the model's linearity at the searched code is over the 10 % of the specification, which signoff/pending lists.

The parabola is needed because the period is not straight in the code. In these records the period at code 15 lies 3.1 to 16.1 ps under the straight line from code 0 to code 31 at every corner but slow_bcs, against a mean step of 4.4 to 11.9 ps, so the steps grow with the code. At slow_bcs it lies 1.7 ps over the line.

The model reads under the transistors at code 16 by 0.26 % at typical and by 0.12 to 0.40 % at the other corners and crossings, so the search on a part can end one code away from the model's. At typical the model's search picks code 8, where it gives 2.0159 GHz and the whole circuit 2.0168 GHz, 0.84 % over 2.0 GHz, and the trim bench, which searches on transistors, picks code 8 too (2.0196 GHz).

![f against VCTRL](plot_tuning.png)

![f against code](plot_trim.png)

## Phase noise

The phase noise at 1 MHz offset is an estimate from .noise densities, because ngspice has no periodic noise analysis and its devices are silent in transient. At typical, at the searched code 9 and VCTRL 0.9 V, it is -86.17 dBc/Hz against the specification's -86, and it misses the -92 stretch (model bench at typical in `make records` on commit 87b2ec2). The ring is read once f has settled through VREP's source, 48 ns after the start, at 2.0083 GHz, where core_trim's reading at the same code and VREP is 2.0063 GHz (the estimate's runs take a 5 ps step, core_trim 10 ps).

| Part | L(1 MHz), dBc/Hz |
|---|---|
| ring, white noise | -97.50 |
| ring, flicker noise | -86.93 |
| buffer, VREP noise through Kvco | -96.79 |
| total | -86.17 |

- The ring's impulse-sensitivity function comes from charge steps of 1 % and 2 % of q_max injected into P1 at 24 phases of the period (rms 1.91, mean -0.06, q_max 262 fC), each advance corrected for the VREP excursion that its source takes back over about 8 ns. The noise current into P1 comes from .noise at the ring's levels at each of those phases, with the three main nodes held, and the result counts three times for the three alike nodes.
- The buffer's part uses VREP's 10.3 nV/rtHz at 1 MHz and df/dVREP of 1.99 GHz/V.
- The rhigh bias resistors of the three banks each make noise at their main node in .noise, which the estimate checks (30 instances on the main nodes in the merged extraction).
- The model bench checks the flicker path of the main PMOS on transistors, a periodic current of its own envelope injected at plus and minus 26 uA, against the estimate's epsilon mean(Gamma alpha) / (2 pi q_max): -1.81 %. A DC current checks Gamma_dc: +6.12 %. The bench fails beyond 10 %.
- `make pn-check` runs a long transient with the estimate's white envelope driven by seeded noise at k = 5 and 10, and read -96.99 dBc/Hz against the estimate's white part of -98.26 dBc/Hz (1.28 dB, bound 2 dB) on commit bffc50a.
- The row passes by 0.17 dB, less than the checks' combined error of about 0.8 dB, so the margin of 2 dB beyond that error is not met (pending as phase_noise_margin).

The estimate ranks every device by its part of the total. The model bench prints the largest eight, and `make records` writes every device to doc/records/pn_devices.csv. The table gives the ranking that the model bench printed at typical in `make records` on commit 87b2ec2 (code 9, total -86.17 dBc/Hz). The ring's devices are ranked by their noise into P1, and their parts count three times, so each ring row stands for that device in all three stages.

| Device (instance in the extraction) | Share of the total | Own part, dBc/Hz | Flicker share of its part |
|---|---|---|---|
| main PMOS, VDD to P1 with its gate on P3 (x25) | 77.7 % | -87.27 | 95 % |
| main NMOS, enable foot to P1 with its gate on P3 (x607) | 11.7 % | -95.47 | 85 % |
| OTA input pair of the buffer (xpin1, xpin2) | 2.1 % each | -103.0 each | 1 % |
| the multiplexer's NMOS switch (xmcn) | 1.3 % | -104.94 | 0 % |
| OTA top PMOS of the buffer (xptop1, xptop2) | 0.9 % each | -106.5 each | 9 % |
| OTA current sink of the buffer (xnsink2) | 0.7 % | -108.04 | 21 % |

![phase-noise estimate](plot_phase_noise.png)

## Power

At typical, at the code that the search picks (code 8, 2.03 GHz) and VCTRL 0.9 V, with CLK into 30 fF and the search idle, the macro takes 3.839 mW (duty bench on commit 87b2ec2), and the routed search logic adds 41.3 uW while idle with its clocks gated (flow bench on commit e6cfa27, OpenSTA at typical with DIV8 at 250 MHz and REFCLK at 50 MHz). Together they are 3.880 mW, 13.8 % under the specification's 4.5 mW.

The buffer's currents were budgeted again for this figure: both bias loops at 10 uA, an OTA tail of 40 uA with fold sinks of 47 uA, 5 uA cascode branches and a follower sink of 0.11 mA, which together cut the power at the searched code by 0.748 mW (duty bench, 4.549 to 3.801 mW on the buffer's branch, commit 4b7543a). No split of the new total by block was run. Before that cut, the OTA, the bias and the follower's sink took 1.666 mW of 4.345 mW at code 16 (CI run of 55f72ee and the core_f design bench).

The auxiliary inverters draw their current from VREP, which the follower takes from VDDH, so each of their milliamperes costs 3.3 mW rather than 1.2 mW.

## Layout

![core layout](core_layout.png)

The drawn core covers 16,640 um² and passes the kit's DRC and LVS. The banks are stacked left of the Miller cells and the trim bias row runs above. Bits 2 to 4 of each bank are common-centroid along its rows, and bits 0 and 1 sit on the diagonals of the centre four slots. The search logic routes in 20,822 um² of core area with 788 cells (flow bench on commit e6cfa27).
