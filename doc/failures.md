# Design failures

Each entry is a failure that a simulation showed, its cause and the fix that went in.

## Ring held in a symmetric state did not start

- **Failed:** after EN rose, the ring stayed at its mid-rail point and CLK never toggled.
- **Cause:** all three stages took EN, so the held ring sat in a symmetric state and released all three edges at once.
- **Fix:** only the first stage takes EN. Stages 2 and 3 keep the same enable devices tied on, so the load on every node is unchanged and the ring starts from one edge.

## First core ran at 1.41 GHz at code 16

- **Failed:** the first core sizes gave 1.41 GHz at code 16 and a trim step far over 2 %.
- **Cause:** the node capacitance was mostly the stages' own devices, and the bank's LSB was too large against it.
- **Fix:** larger Miller cells and the minimum unit MIM. This was later re-centred again (see below).

## VREP took 180 ns to settle after EN

- **Failed:** the whole-circuit run counted with VREP still rising, and VREP was 0.53 V from VFORCE in the count window.
- **Cause:** the bias loops start some 35 ns after EN, and the OTA then slews the 4.5 pF gate capacitor at about 13 mV/ns.
- **Fix:** none in the circuit. The search waits 24 REFCLK periods (480 ns) before its first count, and the counter of the whole-circuit run waits 12 (240 ns) before its window.

## Ring died at code 0 and low VREP

- **Failed:** with a weaker main inverter, or a stronger auxiliary inverter, the ring decayed to its mid-rail point at code 0 with VREP 0.6 V, or fell to a small limit cycle at VREP 0.9 V.
- **Cause:** at low VREP the auxiliary PMOS is off at mid-rail, so Cc sits behind the auxiliary NMOS's triode resistance and loads the node with loss. At high VREP a fast auxiliary inverter drives Cc ahead of the main node and cancels the lag that a three-stage ring needs. Both grow with Cc/C0, which is largest at code 0, and the off trim units add loss of their own through their bias resistors.
- **Fix:** Cc cut from 5.8 to 4.5 um square, the auxiliary NMOS made weaker than its PMOS, and the main inverter kept strong (5.5 um PMOS, 3.2 um NMOS). Code 0 and code 31 run at VREP 0.6, 0.9 and 1.1 V.

## Carry steps of the trim bank up to 2.4 %

- **Failed:** steps at the carries into bits 2, 3 and 4 were 1.2 to 1.4 times the others, 2.4 % at 15 to 16.
- **Cause:** each bit had one switch and one pair of bias resistors, scaled in width. A resistor's edge capacitance does not scale with its width, so the LSB's units carried more parasitic capacitance than the MSB's and weighed up to 8 % less. Removing units from the large bits only moved the error to other carries.
- **Fix:** every bit is 2^k copies (m=) of the unit's own switch and resistors, so every unit is identical. The steps then fall smoothly from 1.75 % at code 0 to 1.2 % at code 31.

## Wrong frequency for a few nanoseconds after a code change

- **Failed:** the first reading after a carry was off by up to 4 %, and the next one corrected it.
- **Cause:** the bias line of each bit was driven by one minimum pull-down and one minimum transmission gate, whatever the bit's size, so the inner nodes of a large bit took far longer than those of the LSB to reach their new level.
- **Fix:** each bit's drivers are 2^k copies of the LSB's. The inner nodes now settle within 1 ns of a code change. A stiffer MID made no difference to this.

## f depended on charge left from standby for tens of nanoseconds

- **Failed:** with every inner node of the banks started at VDD, f at code 16 was 0.31 % off the value from VSS 20 ns later.
- **Cause:** the charge drains into MID, which a 270 kohm divider restores slowly.
- **Fix:** MID comes from a 12 kohm divider (50 uA from VDD) with a 300 fF decap, which brings the difference to 0.03 %.

## Frequency reading moved with the divider's phase

- **Failed:** f read over a few periods moved by about 0.1 % from one window to the next.
- **Cause:** the divider's changing input load reaches the ring through the clock buffer, so the period is modulated over each DIV8 cycle.
- **Fix:** every frequency in the benches is read over exactly 8 or 16 periods of CLK.

## Operating point failed at -40 C and in two mismatch samples

- **Failed:** the operating point of the whole circuit did not converge with typical models at -40 C, nor in mismatch samples 1 and 7 at 27 C, and in the pipe-mode session ngspice's transient operating point never finished, so signoff timed the runs out.
- **Cause:** the divider's TSPC stages have dynamic nodes that float while the clock is still, and with the clock buffer's duty loop around them Newton found no level for them.
- **Fix:** rshunt = 1e9 in every simulation (1 nA at 1 V). 1e12 was enough at -40 C but not for the samples. VREP in the operating point moved by under 1 uV.

## Readings taken before the circuit had settled

- **Failed:** one mismatch sample showed a 3.2 % trim step at code 1, and the duty bench read 45.1 % at fast_cold where a longer run reads 49.2 %.
- **Cause:** the settling test compared two looks only, and it passed at a turn of VREP's slow ringing. The duty reading also came before the clock buffer's duty loop had settled, which takes some 30 ns.
- **Fix:** a run is settled after two quiet looks in a row, and the duty bench also waits for the duty to stop moving.

## Linearity 13 % at typical

- **Failed:** f against VCTRL was 13.4 % from its best line at typical, against 10 %.
- **Cause:** below about 0.75 V the auxiliary PMOS barely turns on, so K and f hardly move, and above it K rises steeply.
- **Fix:** the auxiliary NMOS reduced to 1.25 um, which slows the high end more than the low one: 8.3 % on the core alone. A stronger auxiliary PMOS made no difference.

## Corner spread S of 2.04 against a bound of 1.63

- **Failed:** f at code 16 and VREP 0.9 V is 2.99 GHz at fast_cold and 1.46 GHz at slow_cold (S = 2.04, core_f design bench). The bank reaches at most about 1.62 under the 2 % step, so S must stay under 1.63, and trimmed_error missed by 25.4 % at fast_cold and 4.0 % at slow_cold.
- **Cause:** the devices' process term alone (ff against ss at 1.2 V and -40 C) is 1.57, the supply term about 1.2 and the passives 1.04. The first three attempts, on the core alone with ideal bias parts, are in the plan's Budgets section (source resistors 1.69, NMOS gate load 1.80, starved head and foot 1.79 to 1.90, both edges starved 1.81). Three more were run here, on the core_f deck at code 16 and VREP 0.9 V with the same model lines as the sign-off corners, by a script outside the tree. Their variant cells are not kept.
  - Regulated main supply: the main inverter fed from an ideal source in place of VDD, which removes the supply term altogether. At 1.1 V, f is 2.317 GHz at fast_cold and 1.400 GHz at slow_hot (S = 1.655), and the ring does not start at slow_cold. At 1.0 V only typical (1.44 GHz) and fast_cold run, and at 0.9 V no corner does. An lv NMOS follower head (40 um) with its gate at a fixed 1.8 to 2.0 V kept the supply term, 1.84 to 2.16 GHz from 1.14 to 1.26 V at typical, because at 1.14 V the head leaves its saturation region.
  - RC stage: an rppd resistor (2 um wide) between a main inverter twice as wide and the main node, so that the node charges through R to the rail and the next stage switches near VDD / 2. S was 1.88 at 1 um length, 1.84 at 3 um and 1.82 at 4.5 um (2.626 against 1.445 GHz). From 6 um on the ring stops at slow_cold, because the auxiliary path through Cc then drives the node harder than the main one.
  - VREP as the compensating term: even with the whole VCTRL range spent on it (VREP 0.6 V at fast_cold, 1.1 V at slow_cold), S is 2.745 / 1.614 = 1.70.
- **Fix:** none within this topology. The process term exceeds the bound with the supply held ideal, and the auxiliary path's swing (VREP up to 1.1 V) keeps the main inverter's supply near VDD. trimmed_error at slow_cold and fast_cold, and tune_low at the fast process, stay on the pending list with these records.

## Tuning too narrow for the drift, and linearity 12.2 % at slow_cold

- **Failed:** with the code from 27 C and 1.2 V, f(1.1 V) fell to 1.951 GHz at 1.14 V and -40 C on the typical process, and f(0.6 V) rose to 2.05 GHz at 1.26 V. Linearity was 12.2 % at slow_cold and trim_span 19.5 % at fast_cold.
- **Cause:** f(0.6) / f(0.9) was 0.899 and f(1.1) / f(0.9) 1.118 (core alone, typical), against the 0.82 and 1.22 that the drift needs. A larger Cc widened the range but left f flat from 0.6 to 0.75 V, where the 5.5 um auxiliary PMOS barely conducts.
- **Fix:** Cc 7 um square, the auxiliary PMOS widened to 22 um so the auxiliary node follows VREP from 0.6 V up, the auxiliary NMOS at 2.2 um, the main inverter at 7 / 4 um to hold the centre, and the trim unit at 1.45 um square (core alone at typical: 0.807 and 1.198, linearity 9.1 %). In the trim, lin and tune benches this gives linearity of 8.8 to 9.5 % at the four corners, trim_span of 21.0 % at fast_cold with a largest step of 1.95 % at slow_cold, tune_low met at the typical and slow processes, and trimmed_error of 14.3 % at fast_cold and 8.4 % at slow_cold.
- **Still missed:** tune_high by 0.6 % at typical (2.047 GHz) and 1.1 % at slow_hot (2.037 GHz), both at 1.14 V and -40 C. The next steps each broke a met row on the core alone: a main inverter of 6.5 / 3.7 um gave f(1.1) / f(0.9) of 1.222 but linearity 11.3 % at fast_cold and a 2.01 % step at slow_cold, and an auxiliary NMOS of 2.4 um gave 1.251 but linearity 13.3 % at fast_cold. The same 6.5 / 3.7 um inverter is what equal misses at slow_cold and fast_cold would take (the ring about 3 % slower), so the centre stays where the step row allows.

## Duty loop margin 48 degrees at fast_cold

- **Failed:** the clock buffer's duty loop had 52.9 degrees of loop-gain margin at fast_cold and 47.6 degrees read from its settling (duty_loop bench), against 60.
- **Cause:** the 5 um square MIM on the error amplifier's output left its pole too close to the sense filter's.
- **Fix:** the MIM is 12 um square. The lower margin is now 68.7 degrees at fast_cold and 72.3 to 73.5 at the other corners, and duty stays at 49.7 % at typical.

## Duty bench settled too early at fast_wcs

- **Failed:** the duty bench read 41.6 % at the fast_wcs crossing (ff devices with wcs passives), against 45 to 55 %.
- **Cause:** the run judged itself settled on f, VREP and the duty while VCTRL's buffer was still slewing VREP down from the rail and the duty loop's skew node was still moving; the duty read was a passing value, and a run 85 ns longer read 49.0 %.
- **Fix:** the bench also waits for the skew node to move less than 2 mV between looks (benches/duty.py, still= in addro/decks.py). At fast_wcs it now reads 49.1 % (signoff sim on benches/design.toml, run duty_fw, schematic).

## Drawn core a third slower than its schematic

- **Failed:** the first drawing of the core, extracted, ran at 1.359 GHz at code 16 and typical (core_trim bench, VREP 0.9 V), against about 2.0 GHz on the schematic. Its span was 15.5 % at typical and 13.5 % at fast_cold, against 20 %.
- **Cause:** wiring of 48 to 51 fF on each ring node (13 to 18 fF of it to VSS, from ring lines beside the rails), 21 fF on each auxiliary node (12 fF to VREP), and 1.3 to 1.8 fF on each unit's inner node na, which sits in series with the top MIM when the switch is off and raises the off capacitance. Without its wiring capacitors the same extraction ran at 2.332 GHz, and with them halved at 1.704 GHz.
- **Fix:** the drawing was reworked: ring lines innermost and the supplies outside, banks 5 um from the cells, one TopMetal1 strip over both rows of top MIMs, no generator vias along the transistor fingers, the na joins of bits 3 and 4 on different metals. This gave 32 to 37 fF on the ring nodes, 14.5 fF on the auxiliary nodes and 1.5430 GHz at code 16 (span 17.5 %).
- **Then the ring was scaled:** the extraction with every ring device and unit multiplied (m=) read 1.820 GHz at 1.5 times and 1.986 GHz at twice, with 4.80 and 5.52 mW in the whole-circuit run at typical, against 4.06 mW unscaled and the limit of 4.5 mW. The cell and the unit were drawn 1.6 times larger, which is as far as the power row allows once the follower's sink is cut (below). The unit of 1.88 um square keeps the largest step at 1.84 % (slow_cold).
- **Still missed:** trim_span at fast_cold (18.1 % on core_trim), because the fixed wiring on the ring nodes takes a larger share of the node at the fast corner, and a larger unit would take the step at slow_cold past 2 %.

## Trim steps misread after a code change

- **Failed:** on the scaled drawn core, core_trim read a largest step of 2.36 % at typical, with steps alternating between 0.5 and 2.4 %.
- **Cause:** the bench read f 1 ns after each code change. The inner nodes of a bit that moves settle through their 50 to 100 kohm bias resistors, and on the drawn bank, with its wiring, they had not settled in 1 ns.
- **Fix:** 3 ns after each code change, as the search waits, in core_trim and in the rig of the command benches. The same extraction then read 1.71 %.

## Power over its limit on the scaled core

- **Failed:** with the drawn cell 1.6 times larger, the whole-circuit run at typical read 5.02 mW at 1.841 GHz (code 16), against 4.5 mW.
- **Cause:** VDDH carries 0.93 mA at 3.3 V, 3.06 mW of the total, and 0.35 mA of it was the follower's sink. The sink had been sized for a return current that the tune bench now measures at 51 uA (typical) and 63 uA (fast_cold), worst at VCTRL 0.6 V.
- **Fix:** the sink is four fingers of the reference, about 0.16 mA. The whole-circuit run reads 4.34 mW, the follower keeps at least 109 uA in the tune runs, and the loop-gain margin of the VCTRL buffer at typical went from 72.8 to 69.6 degrees (stab).

## Duty bench not settled in one mismatch sample

- **Failed:** in sample 8 of duty_mismatch (typical, VCTRL 0.9 V) the duty bench ran out of its 25 looks, with f and VREP long settled, so the row had no value.
- **Cause:** the operating point leaves the duty loop's control at a rail, and in that sample it was still slewing after about 110 ns, so the skew test never passed.
- **Fix:** every operating point of the duty bench now holds the control and the sense node near where the loop runs (0.64 V and 0.75 VDD, as the duty_loop deck starts them). All ten samples then settle, at 58 to 74 s of CPU each against 86 to 139 s before, with duty from 48.0 to 50.9 %. The bench's failure message now also gives the values that did not settle.

## KLU solver did not converge

- **Failed:** with ngspice's KLU solver (`klu` in the configurations' spice options) the CI run of 7419eb3 stopped with "Too many iterations without convergence" in the trim run at slow_hot, 10 ps into its transient, and in the tune run at typical, so their rows had no value.
- **Cause:** not found. On the runs that did converge, KLU gave the same figures as the default solver and cut a trim run at typical from 363 to 220 s of CPU.
- **Fix:** KLU removed again. The CPU time of the drawn core stays, and a whole CI run takes longer than 30 minutes on 8 cores (see the README).

## CI run over 30 minutes

- **Failed:** the CI run of 9704b57 took 34.2 minutes of wall time on 8 cores, against a budget of 30.
- **Cause:** every bench runs on the extracted core, whose transistor instances are about four times the schematic's, so the CPU time rose to 226 CPU-minutes. The four whole-circuit runs (up to 580 s each) start late and trail at the end.
- **Tried:** the long benches listed first in signoff/addro.toml, and the two configurations run side by side from the Makefile. The CI run of 61edd00 took 36.5 minutes and 257 CPU-minutes: signoff did not start the whole-circuit runs any earlier, and twelve runs on 8 cores cost more CPU time than eight. Both changes were reverted. Still missed.

## TRIM_DONE decoded from the search's state

- **Failed:** the first search RTL drove TRIM_DONE from a decode of its state register (`state == DONE`), which can glitch while the state moves between other values, on a pin that the tester watches.
- **Cause:** an output taken from combinational logic. The flow's timing passed, because a glitch is not a timing path.
- **Fix:** TRIM_DONE comes from a flop that follows the DONE state, one REFCLK period later. The trim time grew by 20 ns, and search_tb and the flow bench pass with it.

## Model's core sweep took 8 minutes of CPU a corner

- **Failed:** the model bench's first version settled the core alone at every VREP point by reading f until two looks of 8 periods agreed, and took 467 s of ngspice CPU at slow_cold.
- **Cause:** each point needed three or more looks, while VREP comes from a source behind 20 ohm and settles in about 0.1 ns.
- **Fix:** 2 ns after each VREP step and one look of 4 periods, since the core alone has no divider on P3 to modulate its period. f at every point moved by less than 0.01 %, and the bench took 130 to 195 s at the eight record corners. This fixed wait held only while VREP came through 20 ohm (see "Core-alone decks read f before VREP had settled" below).

## Whole-circuit deck outlived its time-out at fast_cold

- **Failed:** in the CI run of 55f72ee the top deck at fast_cold had reached 265 of its 406 ns after 20 minutes, and signoff stopped it at the bench's time-out, so the rows count, vrep_settled and vrep_standby had no value and addro ended SIGNOFF FAIL. Everything else gave the figures of the CI run of 9704b57.
- **Cause:** the machine. The same commit's CI run in an earlier session had finished, while this one ran every bench 2.3 to 2.7 times slower in CPU time than the CI run of 9704b57 (trim up to 816 s against 340, core_trim 245 to 326 s against 134 to 180, the flow 796 s against 156), and the whole run took 84.9 minutes and 565 CPU-minutes. Alone on the idle machine afterwards, the flow bench took 11.2 minutes, with the same routing and slacks. The deck at fast_cold was already the slowest, at 580 s in the CI run of 9704b57.
- **Fix:** each bench's time-out in signoff/addro.toml is about twice its longest run on that machine: top 60 minutes, tune and flow 40 (and the flow script's own limit on the stock flow 40), trim and lin 30. The time-outs guard against a hung run and judge nothing. The CI time stays pending.

## Benches ran on the extraction device by device

- **Failed:** CI took 78 to 85 minutes and over 500 CPU-minutes on a slow machine and 40 minutes on 8 cores, against 30 minutes.
- **Cause:** signoff's extraction writes every finger and every m copy of the core as its own device (258 MOS, 188 rhigh, 214 MIM), and every bench runs on it. At typical core_trim took 172 s of ngspice CPU on it.
- **Fix:** `make layout` merges the parallel devices into m copies (layout/merge.py) and both configurations name the result as the core's extracted netlist. core_trim then takes 62 s and gives f within 0.01 % at every code (`make extraction-check`). The flow's detailed routing also spent about 3.5 minutes of rework on one spacing conflict between the DIV8 pin and the core ring's via stacks on the left edge, so the pins were moved to the top and bottom edges (210 s of flow CPU against 359 s).

## signoff extract copied the project's own netlist

- **Failed:** with `extracted` named in signoff/core.toml, `signoff extract` wrote the merged netlist back instead of extracting the GDS, and failed when it did not exist yet. Under the planted layout fault msb_half it also refused to extract a layout that does not match the schematic, so the fault's build failed, which counts as no catch.
- **Cause:** `signoff extract` copies whatever netlist the configuration simulates, and checks the match first.
- **Fix:** the project's netlist is named through a [vars] entry, which `make layout` clears, and the flat netlist is taken from signoff's pex check, which writes it even where LVS fails. signoff simulates a project netlist only where it matches the schematic, so msb_half is now caught by LVS.

## VREP held 6 mV low in the core-alone decks

- **Failed:** core_trim and the model's core sweeps read f 0.3 to 0.7 % low at typical.
- **Cause:** the decks fed VREP through 20 ohm from an ideal source, so the core's own 0.3 mA dropped about 6 mV, while the buffer's loop holds VREP at DC. The 20 ohm was also not the follower's output impedance. A first measurement of that impedance (design bench vrep_zout) loaded VREP with the 50 uA that the ring returns at VCTRL 0.6 V, whereas at 0.9 V the core draws 0.3 mA, and read 319 ohm.
- **Fix:** vrep_zout with the core's 0.3 mA reads 159 ohm at 2 GHz, a loop inductance of 1.31 uH and 5.2 pF, and the decks use that network. A VREP step is made through a stiff source for 0.3 ns, because the loop's own settling takes tens of nanoseconds and is not what the model sweep measures.

## Core-alone decks read f before VREP had settled

- **Failed:** once VREP came through the buffer's measured impedance, the model's VREP sweep still read f 2 ns after each 50 mV step, and the phase-noise runs read the ring from 3 ns after their start. At code 8 and typical, f rose from 1.990 GHz over the first 6 ns to 2.055 GHz after about 40 ns (design review R35).
- **Cause:** the loop's 1.31 uH still carries the old current after a step or at the start, and the ring's current from VREP moves by about 75 uA for each 50 mV (297 to 372 uA from 0.90 to 0.95 V at code 0, model bench at typical). VREP is then off by up to 75 uA through 159 ohm, about 12 mV, and returns through L / R, about 8 ns. The same holds, smaller, after each code change in core_trim.
- **Fix:** every reading of the core alone settles by a criterion on f, looks until f moves less than 2e-4 between looks twice in a row, after each VREP step and each code change. The phase-noise runs place their injections only after the reference run has settled by the same test (measure.settle_time), 52 ns after the start at typical. The core-alone decks also carry the clock buffer's 8.8 fF input stub on P3. In the model bench at typical the model's f at the searched code 8 went from 2.0233 to 2.0159 GHz against the transistors' 2.0168 GHz (0.05 % against 0.32 %), and the phase-noise estimate from -86.19 to -86.44 dBc/Hz. The bench's ngspice CPU at typical rose to 441 s and core_trim's to 168 s (109 s once its looks were cut to 4 periods, below), against 99 to 168 s and 56 to 77 s a corner in the CI run of 64412c3.
- **Not changed:** the rig's code sweeps on the whole circuit (trim, and the searches of tune, lin and duty) still read f 3 ns after a code change. A trim run at typical with every code settled by the criterion read the largest step at 1.538 % against 1.548 %, the span at 20.73 % against 20.69 %, and f at the searched code 8 at 2.0171 against 2.0196 GHz, at 411 s of ngspice CPU against 153 s (signoff sim on a copy, 2026-12-26). The CI budget does not hold that cost on every trim run.

## core_trim ran past the end of its transient

- **Failed:** in the first CI run with every code settled by f (commit fc359fb), core_trim at slow_hot and slow_cold stopped with no rising edge since 1 us, so the core's rows had no value and signoff/core.toml ended SIGNOFF FAIL.
- **Cause:** every session's transient was started with a stop time of 1 us, and the settled codes at the slow corners needed more (8 periods a look, up to 30 ns a code). Past its stop time ngspice ends the transient quietly, and the session went on asking for more time.
- **Fix:** a session fails as soon as it is asked to run past its stop time, the core-alone runs stop at 4 us, and core_trim looks over 4 periods, as the model's sweeps do, since the core alone has no divider to modulate its period. At typical this read the largest step at 1.528 % against 1.535 % over 8 periods and took 109 s of ngspice CPU against 162 s, and slow_hot finished in 134 s.

## Long-transient phase-noise check not linear in k on the settled deck

- **Failed:** `make pn-check` on commit 38f0bbb, with its noise runs read from the time at which the reference run settled (51 ns) rather than from 3 ns, stopped at its own linearity test. Both runs draw the same seeded sequence, yet the timing error against a straight fit grew 2.23 times from k = 5 to k = 10, against 2 within 2 % (ratio 1.117). A first rework against a quiet run still read 1.18.
- **Cause:** the k = 5 and k = 10 runs drift apart in phase by up to 80 ps, about 15 % of a period, so the same noise meets the ISF at different phases and the two runs' errors stop being copies of each other (per-period correlation 0.88 at the end). The spread of two such random walks over the whole run says nothing about k. The drift of the ring itself was not the cause: the quiet run stays within 0.07 ps of a straight line.
- **Fix:** the check compares each period's jitter against the quiet run while the two runs stay within 2 % of a period of each other, and its sources are the estimate's own white envelope times seeded noise. On commit bffc50a it read a ratio of 1.0008 over 155 periods and the transient 1.28 dB above the estimate's white part, inside its 2 dB bound.

## ISF read before VREP had given back its excursion

- **Failed:** the Gamma_dc check on transistors read 24 % off the estimate (model bench at typical on the branch of the checks, before the fix), and pn-check's transient 2.13 dB above the estimate.
- **Cause:** the ISF was read two periods after each injection, but the injection also moves VREP, whose source takes the excursion back through L / R over about 8 ns, moving the phase meanwhile and then giving it back. At phase 1/6 the read advance was -143 fs against a lasting -297 fs.
- **Fix:** each advance is corrected by Kvco / f0 times the integral of the period-averaged VREP excursion, which makes it flat from two to three periods on within 0.6 % of the lasting value. Gamma_dc then read +6.6 % and pn-check 1.75 dB (old drawing) and 1.28 dB (compact drawing). The estimate moved from -86.44 to -86.33 dBc/Hz on the old drawing.

## Flicker-path check did not settle on a slower ring

- **Failed:** the model bench at typical on a copy with a main PMOS of 15.5 / 0.18 um stopped with "the shift did not settle within 0.01 of itself over 9 looks of 8 periods", so none of its rows got a value.
- **Cause:** the check reads the half-difference of f at plus and minus epsilon until it moves by less than 1 % between looks, over at most 9 looks. At code 0 on that copy the ring ran at 1.95 GHz and the reading had not settled in time.
- **Status:** open. The copy was a sizing trial, and the drawn design settles (on commit bffc50a at typical). A longer run limit is to be set from a trial that settles late, not by loosening the 1 %.

## Phase-noise margin from a longer main PMOS

- **Failed:** the row needs at least 2 dB beyond the checks' error of about 0.8 dB, so an estimate near -88.8 dBc/Hz, against -86.25.
- **Attempt:** a main PMOS of 11.2 / 0.18 um in place of 0.13 um (the cell and the drawing, DRC and LVS clean) lowered the estimate to -88.26 dBc/Hz (flicker -89.51) with both checks within 1 %, but the ring reached only 1.86 GHz at code 0, so the search stopped at the end of its range. With the width raised to 15.5 um it reached 1.95 GHz at code 0 (model bench at typical on copies of bffc50a).
- **Status:** open, on signoff/pending as phase_noise_margin. The longer device's gate capacitance slows the ring, and paying for that speed with more current collides with the power row.

## Power at the searched code over its limit

- **Failed:** with the estimated wire loads in the schematic blocks, the power at the searched code (duty bench, typical, VCTRL 0.9 V) was 4.549 mW against 4.5 mW, and the routed search logic added 0.615 mW of idle power (OpenSTA at typical, both clocks running).
- **Cause:** the OTA, the bias and the follower's sink took about 1.7 mW for a buffer that delivers about 0.05 mA net to the auxiliary inverters. The logic's flops and clock trees kept switching at 250 and 50 MHz after the search.
- **Fix:** the buffer's currents were budgeted again (README, Tuning) and the logic's clocks are gated while it is idle. On their branches the duty bench read 3.801 mW (commit 4b7543a) and the flow bench 41.3 uW (commit e6cfa27).

## Buffer step-follow missed while its currents were cut

- **Failed:** with a 60 uA tail on 40 uA fold sinks, buffer_step_follow read 0.52 at slow_cold and 0.71 at slow_hot at VCTRL 1.1 V (commit 66b18be), and with the folds fixed it read 0.743 at slow_hot (commit 78b080a). A 57 uA tail with 10 uA cascodes had left the loop's margin at 61.5 degrees.
- **Cause:** fold sinks that carry less than the tail let one cascode cut off when the ring started and VREP fell, so VREP had not recovered before the step. Later the ring's start pulled VREP down by 90 mV, which came back with a 13 ns time constant. The wide pair's drain capacitance and the small cascode current pulled the fold pole down.
- **Fix:** fold sinks of 47 uA above the whole 40 uA tail, Cg cut to 2.4 pF, which raised the unity gain at slow_hot from 14.3 to 17.3 MHz (step-follow 0.881), and a 0.65 kohm rppd in series with Cg for a zero near 100 MHz (margin 69 to 72 degrees at every corner). Without the sink the stopped loop keeps only 0.36 MHz of bandwidth, so no_sink is now caught by buffer_step_follow (0.044) and not by the margin (76 degrees).

## Clock trees on free-running clocks

- **Failed:** with the logic's clocks gated, the first flow run read 565 uW of idle power, and 284 uW once the power script held the gates' enables low as they are after a search.
- **Cause:** the stock clock-tree step put large buffers and latency-balancing delays on the free-running REFCLK and DIV8 nets ahead of the gates, and each drew 18 to 26 uW at 250 MHz. The gated REFCLK tree's root then drove 16 leaf buffers against a fanout limit of 8.
- **Fix:** clock trees are built on the gated nets only, with buffers at the gated tree's branching points: 41.3 uW, no fanout violation.

## First compact drawing carried more wiring on each ring node

- **Failed:** the first compact drawing of the core put 47.6 fF of wiring on P1 against 38.1 fF on the old drawing (extraction of an uncommitted tree of 2026-12-26).
- **Cause:** the TOP strip ran over both end dummies, whose top capacitors were tied to TOP, and over the VSS line of the far end. With that dummy off the strip P1's wiring fell by 2.3 fF. The two rows' top plates, 0.24 um apart so that the diagonal slots can hold different bits, widen the strip, which cost 1.5 fF of fixed wiring and 3.2 fF towards the bits' inner nodes (a copy with the rows as close as before).
- **Fix:** the end dummies have every plate on VSS and no TOP metal over them, TOP leaves the bank on TopMetal2 above the exit dummy, the VSS plates reach the spine beyond the far end, and the bottom capacitors sit 1.25 um further out. P1's fixed wiring, other than towards the inner nodes, fell from 33.8 to 30.5 fF (28.5 fF on the old drawing).

## rhigh segments shorted through their own Metal2

- **Failed:** the first drawing of the folded resistors failed LVS, with every rb read at 20 um in place of 40 um, and DRC with about a thousand Metal2 area and spacing errors.
- **Cause:** Magic's rhigh generator puts a Via1 and a Metal2 pad on each head by default. At the 0.68 um pitch the pads broke the Metal2 rules, and the pad of rb's second segment touched the Metal2 line of nb.
- **Fix:** the segments are generated with `vias 0` and joined on Metal1.

## Core benches twice as slow on the compact drawing

- **Failed:** core_trim took 216 to 260 s of ngspice CPU a corner on the compact drawing against 77 to 105 s on the old one.
- **Cause:** Magic writes each rhigh body as a net of its own, held only by a 1e15 ohm resistor and capacitors. The 560 segments gave 560 such nets, against 188 before, and they tied the matrix together.
- **Fix:** layout/merge.py removes every floating net by the star-mesh transform, which is exact for a node that only capacitors reach, and sums capacitors between the same two nets. core_trim then took 140 to 184 s a corner.

## Series segments merged into one resistor read the ring 4 % slow

- **Failed:** with each chain of segments merged into one resistor, as LVS reads it, core_trim read f 4.3 % below signoff's own extraction at every code at typical (2.1909 against 2.2883 GHz at code 0, `make extraction-check`), and the span at 17.52 % at fast_cold and 20.11 % at typical.
- **Cause:** the kit's rhigh model puts half of a resistor's body capacitance at each of its ends. One 40 um resistor put half of rb's body on the inner node nb, where four 10 um segments put an eighth of it there and the rest behind the segments' resistance.
- **Fix:** the segments are kept. Chains of equal segments between the same two nets, the units of one bit, have their inner nodes joined position by position, which is exact by symmetry, so they merge in parallel. The merged netlist then read f within 0.012 % of signoff's own at every code (2.2883 GHz at code 0, span 20.785 against 20.784 % at typical).
