# Design failures

Each entry is a failure met while the first cut was built, with its cause and the fix that is now in the sources.

## Hold never fell at the slow corner

The first clock buffer delayed the falling edge of hold by six long-channel stages after the rising CLK edge, about 1.1 ns at typical. The track phase is only 1 ns, so hold fell after the next sampling edge at typical and never fell at slow, and the latches were never reset. The long delay now has two stages, which puts the falling edge of hold 0.67 ns after capture at typical, 0.50 ns at fast and 1.01 ns at slow, with the latches in reset for 0.59 ns at slow (clock_buffer_edges deck, schematic).

## d_cosim runs only the first analysis of a process

The convert bench first trimmed and recorded in one ngspice process, with `reset` between transients. The logic in d_cosim hung on the transient after a `reset`, and without a `reset` it kept its outputs at 0. An `op` or an `option temp` before the first transient also left the outputs at 0. The bench now runs the untrimmed ramp, the confirming ramp and the record as three processes, each with one transient, and the trim temperature is set by a `.temp 27` line after the kit header. Every process draws the same die from the header's seed. In the first whole sign-off run, an `op` after a `reset` in a process with d_cosim hung one of eight runs, and the Icarus shim's messages on stderr broke a printed value in another. The guard now runs in a fourth process without the logic, and ngspice's stderr goes to its own file.

## Icarus ports wider than 32 bits

The d_cosim wrapper first had one 41-bit input vector. Through the Icarus shim a 33-bit port came through corrupted and a 41-bit port crashed ngspice. The wrapper now takes two input ports (bits 40 to 32 and 31 to 0) in the same bit order, which the cosimulation smoke test checks with codes that would read differently if the bits were reversed.

## Comparator thresholds of the wrong sign

In the first transitions bench the series source that sets each comparator's threshold was connected the wrong way round, so every comparator sat at the negative of its threshold and no boundary found a transition in its ramp. The sources now add half the threshold to the positive input and subtract it from the negative one.

## Measures lost between plots

The detector deck computed its targets from measures of the DC sweep, and ngspice dropped those vectors when the transient made a new plot, so every later `alterparam` was empty. The deck now keeps such values in control-language variables.

## Group preamp gain at slow

With a plain diode-connected bias master the tail current fell 26% at 1.08 V, the output common mode fell with it, and the group preamp gain at slow was 2.27 against its 2.5 budget. The bias cell is now a resistor-referenced peaking mirror, which holds the gain at 2.52 at slow (preamp_tran deck, schematic).

## Solver settings

Gear integration with reltol=1e-4 made the detector deck 1.5 times slower than ngspice's defaults, and the delays agreed within 3 ps. The benches use ngspice's default integration and tolerances.

## Hold node settling with 35 preamp loads

The converter's sine record at typical had two samples 2 LSB off, each after a step of more than 0.4 V between samples. The track_hold_step deck showed the held value 14 mV short of a 0.4 V step, against 4 mV of static error. The group preamps' input devices were 36 um wide and 0.15 um long, and their overlap capacitance, multiplied by the preamp gain, loaded the hold node with about 4 pF behind the 50 ohm source. The input devices are now 18 um by 0.3 um, the same area and so the same offset, the switches are 80 um wide, and the hold MIM capacitor is gone, since the preamp gates hold the sample. The step error is now 6 mV at typical. The price is preamp gain, 2.24 at slow against a budget of 2.5, partly won back with a 15% larger load resistor.

## Held input moves after the switches open

With the input slewing into the sampling instant at 0.115 V/ns, the detector bench at slow gave no group clock in one case. The held differential input kept moving for about 0.5 ns after the switches opened, by 7 mV in the direction of the slew, because the 35 preamps' tail nodes were still following the input and pulled the gates through their gate-source capacitance. The bench had set the 2 mV overdrive on the value 0.15 ns after opening, so the latch saw the input 1 mV on the other side of its transition. The bench now sets the overdrive on the held value just before hold rises, which is what the boundary latches decide on. The drift itself remains. It acts as a sampling instant about 60 ps earlier on a full-scale sine, which the convert bench's aperture fit takes up, and a real hold capacitor would cut it at the cost of settling.

## Boundary path at slow

After the latch pairs were enlarged for offset, the hold edge to group clock delay at slow was 1.49 ns against the 1.5 ns limit. A wider latch tail made it slower (1.51 ns), because the per-latch clock inverter then drove more gate. A clock inverter twice as wide gave 1.45 ns at slow and 1.44 ns at slow_cold (detector bench, schematic).

## Planted logic fault read as a crash

The first clean-clone sign-off run did not count the planted bubble-window fault as caught. The logic testbench ended with `$fatal` when a check failed, and the sign-off reads a fatal message as a crashed run rather than a failed row. The testbenches now print their counts and end normally, and the failure count is the figure (3,535 failures with the fault applied to a copy, 0 without, both through `signoff sim`).

## Latch too slow at the low supply

The first latch stacked a PMOS tail, the PMOS transfer pair, a PMOS and an NMOS flip-flop. At 1.08 V and 0 C its internal nodes hung near 0.45 V for up to 0.7 ns before they parted, and it needed 1.22 ns at 2 mV (latch_delay deck, slow_cold). The PMOS half of the flip-flop is gone, so the transfer pair drives the NMOS flip-flop directly, and the latch now decides in about 0.6 ns at 2 mV at slow_cold. Without the PMOS half the losing side draws pair current until reset, which the comparator bank's power includes.

## Strobe from an inverter chain

The strobe came from a chain of long-channel inverters, which put it 0.68 ns after hold at typical and 0.85 ns at slow_cold, while the boundary latches slowed from 0.75 to 1.22 ns. The strobe now comes from a replica of the boundary path, a latch and a range gate clocked by hold. The first replica compared two ladder taps one segment apart (9.4 mV) near the middle of the ladder and decided as fast as a boundary latch at 1 LSB, with 1% of the hold-to-strobe time to spare, because its inputs sat at a lower common mode and a lower source impedance than the boundary preamp outputs. The replica now compares tap 30.5, a new split in the ladder's top segment, with tap 30 (4.7 mV, close to the preamp output common mode), which leaves 25 to 34% to spare (timing deck).

## Hold capacitor alone left the held value stretched

A cap_cmim on each hold node did not cut the signal-dependent held error in proportion to its size. The switches leave a common-mode pedestal on HP and HN, and the 35 preamp gates give the two nodes unequal capacitance that depends on the input, so the pedestal becomes a differential error that grows with the input. The NMOS dummies are now full size, which cancels the signal-dependent switch charge, and a 73 fF cap_cmim from track to each hold node cancels the pedestal that they leave.

## Full-scale step did not settle

With the hold capacitor, a full-scale step at slow was 20 mV short at the end of the track phase and fell further after the switches opened. The preamp inputs far from their thresholds go into triode, where their drain capacitance reaches half their gate capacitance, and the preamp outputs swing by 0.4 V with a 300 to 400 ps time constant, so the hold node kept receiving charge long after the step. Neutralising cap_cmim devices from each input to the opposite output cancel it. At 25 fF they over-corrected, so the held value overshot by 20 mV at slow_cold and the sine record there read 2 LSB high after large steps. At 12 fF the step is 4.4 mV short at slow (track_hold_error deck).

## Latch reset left memory on the preamps

When the latches reset, the winning side falls by the supply and kicks its preamp output through the transfer device's drain capacitance, and that differential kick reached the hold node in the next track phase. Two 8 fF cap_cmim devices from each latch node to the opposite input cancel the differential part.

## Larger latch pairs slowed the group preamp

A latch transfer pair of 16 by 0.4 um cut the latch offset but loaded the group preamp outputs, whose time constant at slow rose to 374 ps, and 20 by 0.5 um gave 438 ps. The pairs are 12 by 0.3 um, and a narrower tail switch (4 um) holds them near threshold in the integration phase, which cut the latch offset more than the larger pairs did.

## Length spread of short boundary inputs

At 0.15 um, the kit's 2 nm length spread gives each boundary preamp input device 1.3% of current mismatch, about 1.3 mV input-referred, more than its threshold mismatch. The inputs are now 48 by 0.2 um.

## Boundary preamp too slow once drawn

The drawn slice adds about 28 fF of wiring to each boundary preamp output, and the slewing case of the detector bench then gave no group clock, because the preamp output still lagged the held input when the latch fired. The boundary preamp tails now carry 260 uA each into 1.2 kohm loads (115 ps at slow on the schematic), with the trim pairs scaled to keep a 2.46 mV step.

## Convert read a missing cosimulation file as code errors

A convert run in a tree whose logic had not been built gave code 0 for every sample and a 31 LSB error, because ngspice only printed that it could not open the cosimulation file and went on. Such a message now ends the run as a simulator failure, and a test covers it.

## KLU and reset

With KLU, the first plain iteration of every operating point is reported as a singular matrix, so the benches that use KLU start at gmin stepping (`option noopiter`). A `reset` drops `option temp` and `option klu`, so the transitions bench sets the temperature after every reset and checks it in each transient's log. KLU made the transitions netlist 2.8 times slower, so that bench keeps Sparse 1.3.

## Drawn slice

- Magic writes rppd without the EXTBlock layer (111/0), so the kit's deck saw no resistor. The layout rule copies each resistor's pSD to 111/0 with KLayout.
- Magic dropped via3 cuts drawn at exactly 0.2 um, which left hold and one rail open. Vias are now drawn at 0.22 um.
- On the first extracted run the upper comparator never fired. clkb coupled 3.1 fF into yn against 1.0 fF into yp, and OP and ON shared 9.6 fF. Reordered tracks with free tracks between them cut these to 0.7, 0.3 and 3.1 fF.
- LVS split OP and ON because wire trunks were resolved before the latch rows existed. Trunk spans are now resolved at the end, with a collision check.
- With the slice drawn, boundaries 8 and 16 read 2 to 3 mV higher after trim at slow than at typical, and boundary 16 of sample 3 reached +4.5 mV against the ±4 mV row (transitions, extracted slice, in the CI run of the commit before the fix). A falling ramp read them about 4 mV lower than the rising one, and the schematic boundary 24 showed no such difference, so the comparators remembered their last decision. Keeping the extracted coupling capacitors of one net class at a time, on the nominal die at slow, traced it to the capacitors on yn and yp: with the drawn 7.5 fF on each, the 0.5 um pre-discharge devices left the winning side 28 mV above the losing one at the end of the 0.72 ns reset, which favoured the same decision in the next cycle. The pre-discharge devices are now 1 um, and the same deck then shows no difference between the rising and the falling ramp at slow and slow_cold.
- The undrawn latches of the groups and the strobe replica carried wire estimates of 2 fF on yn and yp, 3 fF on clkb and 2 fF on the tail node, against 7.5, 6.6 and 6.6 fF extracted from the drawn latch. They now carry the drawn figures (7.5, 6.5 and 6.5 fF). At slow the group decision at 0.1 LSB then comes 2.66 ns after the switches open, 0.18 ns before capture (timing deck, group latches from the schematic, was 0.29 ns).

## make check read every verdict as a failure

`make check` compared the whole last line of each sign-off log with `SIGNOFF PASS` or `SIGNOFF OPEN`, but the line goes on with the configuration's name and a summary, so every configuration failed the comparison and CI ended with status 2 even where the sign-off passed. `scripts/verdict.tcl` now reads the verdict word at the start of the last line, and tests/test_setup.tcl covers PASS and OPEN with their summaries, FAIL, ERROR, a verdict that is not the last line, SIGNOFF PASSED, an empty log and a missing one.

## Error lines in the benches' logs went unread

The benches' list of simulator failures held the pattern `^\s*(Error|ERROR|Fatal)\b`, but in Tcl's regular expressions `\b` is a backspace, not a word boundary, so a line such as `Error: no such vector` never matched it; other patterns caught a singular matrix, a failed measure or a file that would not open, and the tests covered only those. The pattern now ends in `\y`, Tcl's word boundary, and tests cover an error line in the log, one on stderr, and a word that only begins with Error.

## Model bench

- The first comparator noise figure was 15.8 mV rms, thirty times too high. The bench took the square root of `onoise_total` as if ngspice gave it in V², but ngspice gives the integrated noise in volts rms (a 1 kohm resistor into 1 pF reads 64 uV, the kT/C value). The bench now divides `onoise_total` by the preamp gain as it is, which gives about 0.5 mV at slow.
- The first group lag read -10 to +33 ps from one die to the next. It was read on the group preamp's outputs 1.2 ns after the switches opened, but in the core with every group clocked the group latch had fired about 0.2 ns after hold and its kickback had moved those outputs differently for a rising and a falling input. The group preamp's lag is now read at two times before its latch fires and carried on to the group clock along its own decay, which gives a time constant of 280 to 295 ps at slow (the preamp_tran deck gives 288 ps for a step) and 4 to 5 ps of lag at the group clock. The ramps also cross zero near the sampling instant, so that the held value stays within a few mV, where the preamps are linear.
- With the planted ladder fault the outer thresholds move by up to 26 mV, beyond the first ±20 mV DC sweep, and the bench stopped on a failed measure instead of reporting a low SNDR. The sweep now covers ±50 mV, and the fault reads 24.2 to 25.0 dB on the three dice.
- Boundary decision times against overdrive from the static threshold scatter by up to 0.5 ns at a given overdrive, because each boundary's dynamic threshold sits up to 2 mV from its static one. The model takes the regeneration law fitted through all points rather than a table interpolated between them.
- To save CPU, the five held-value runs were cut to the first hold phase after the operating point. On the same three dice at slow they then read an aperture of 242 ps instead of 287 to 292 ps, a held gain at the boundary latch time of -1.1% instead of +3.8%, and a group preamp decay of 410 ps instead of 280 to 295 ps, so the first hold phase does not stand for the ones that follow a conversion. The runs measure the second hold phase again.

## Strobe replica that stayed low

The first strobe replica was a bare latch comparing ladder tap 30.5 with tap 30, 4.7 mV apart, with the strobe taken as hold·sp. Its offset sigma is about 2.4 mV at typical and nearer 5 mV at fast, so on 3 of 30 mismatch dice at typical and 7 of 30 at fast the latch decided sn, the strobe never rose, every boundary read as undecided and every code was 8. The replica now compares REFP with tap 26, 56 mV apart, and three range gates after it set the delay (spice/strobe.spice). The strobe bench shows it on 30 paths of their own mismatch at every corner.

## Strobe that left the group no time

With the strobe delayed so that it came 20% of its hold-to-strobe time after the last boundary decision at 1 LSB, a group comparator at 0.1 LSB clocked at that strobe decided after capture at slow (timing deck, schematic rest). Capture now goes through two more long-channel inverters, and the hold-fall path has four more. On the 30 paths of the strobe bench the late spare at slow was then -0.04 ns on the worst path, because the strobe moves with the replica's own mismatch, so the two capture inverters were lengthened from 0.4 to 0.5 um. That moved capture 0.09 ns later at slow and 0.05 ns at fast (timing deck), and hold still falls 0.37 ns after capture at fast. A shorter hold-fall path that took capture from an earlier node of the chain left hold low for only 0.31 to 0.33 ns at slow, and the latches then did not reset. The hold-fall path now leaves it low for about 0.42 ns at slow.

## Strobe paths on one reference

The first strobe bench hung the 30 paths' ladders on one 2 ohm pair of references. The ladders' kickback then shifted each other's thresholds by about 15 mV. Every path now has its own 2 ohm pair from the ideal references.

## KLU in the strobe bench

With `option klu` the strobe bench's DC sweep and transient stopped at slow with a singular matrix, while typical ran. The bench runs on Sparse 1.3.

## Track-and-hold PMOS against the hold step

The transmission gates' PMOS halves were 4 um beside the 160 um NMOS and never conduct over the 0.05 to 0.35 V input, and the held value's signal-dependent error was 3.0 mV at fast against the 1 mV design target. Their gate charge in weak inversion grows with the input and their clock edges run opposite to the NMOS edges, so larger PMOS halves cancel part of the NMOS hold step. At 80 um with 40 um dummies the error at fast fell to 0.64 mV, but at slow it rose to 3.25 mV, because the PMOS charge is exponential in its threshold and does not track the NMOS charge over the corners. At 24 um with 12 um dummies the worst corner reads 2.01 mV (slow) and fast 1.96 mV (track_hold_error deck, schematic), so that size was kept and the 1 mV target is still missed.

## Group comparator with its own mismatch in the strobe bench

The first strobe bench clocked a group comparator at 0.1 LSB past the preamp's balance on each of the 30 mismatch paths. The latch behind that preamp has an offset of its own, several times the 1.9 mV overdrive, so some paths read a decision long after capture (late spare -0.30 ns at slow) and one path at typical did not decide at all. The late spare now takes the group comparator's strobe-to-decision time from one path on the nominal die, and each path's own strobe and capture.

## Convert trim on the detector without the groups

To save CPU, the convert trim was run on the core with its four groups removed, every other instance keeping its name. On the same die at typical the trim decisions moved by several codes (boundary 8 from code 4 to above code 7, boundary 16 from 3 to 4, boundary 24 from 2 to below code 0), so the held input read smaller against the ladder without the 32 group preamps on the held nodes. The cause was not traced further. Unlike the transitions bench, where each comparator has its own input, convert trims through the track-and-hold, so the convert trim keeps the whole core.

## Strobe bench without the clock buffer's loads

The first strobe bench drove no track-and-hold and no capture load from each path's clock buffer. Its capture came 0.11 ns earlier after hold than in the timing deck, and the late spare read -0.09 ns at slow. Each path now carries a track-and-hold on a fixed input and 40 fF on capture, as the core does.

## Power over its bound with the wiring and the new strobe

With the routed logic's wire loads in the power bench and the new strobe path, the total read 11.11 mW at typical (VDDA 7.37, VDDC 0.65, strobe 0.32, VDDL 1.74, VDDD 0.95 mW), over the locked 11 mW. The 32 group preamps take most of VDDA, so their two tails went from 69 to 58 uA each, with the loads lengthened from 5.5 to 6.5 kohm to keep the 0.38 V output common mode. The group preamp gain at its threshold then reads 2.13 at slow and its time constant 422 ps (preamp_tran deck), and the total 10.28 mW, 6.5% under the bound. The late group decision at slow moved 0.02 ns later (timing deck).

## KLU in the power bench

Once the logic netlist carried its routed wiring, the gated power run's operating point met a singular matrix during gmin stepping with `option klu`, at a noise node of a flip-flop's PMOS, while the run with every group clocked did not. The power bench now runs on Sparse 1.3, which took about the same time (565 s against 545 s for 28 cycles at typical on the loaded machine).

## d_cosim lost its Icarus file in a path with capitals

In two clean-clone CI runs the logic's d_cosim smoke test either never finished, with both ngspice threads waiting in the Icarus shim (`cr_yield_to_sim` and `run_vvp` in ivlng.so), or read every output word as 0. The clones sat in folders with capital letters (for example /tmp/ci2.bnRZ), and ngspice turns the d_cosim `sim_args` string to lower case, so the absolute path of the compiled logic named no file, and the shim said nothing. The same file under a lower-case path always worked. spice/logic_cosim.spice now names the file relative to the project root, where the benches run ngspice, bench.tcl refuses to include the logic from any other folder, the smoke test runs ngspice from the root, and the logic-cells test runs a copy beside its deck. In a clone under a folder with capitals the smoke test then passed, and convert at typical picked the same trim codes (4, 3 and 2) as in a lower-case folder.

## Singular matrix inside a completed gmin stepping

In the two-core CI run after the group preamp change, both convert runs at slow stopped on a singular matrix at ladder tap 22, which KLU reported during the dynamic gmin stepping of the record's operating point. ngspice retried that step with a larger gmin, completed the stepping and ran the whole record. The benches now drop a singular matrix that stands inside a dynamic gmin stepping whose completion follows with nothing else in between, and every other singular matrix still fails the run (tests/test_bench.tcl). The record log of that run then passes.

## Model bench wrote a negative preamp lag

After the capture and group preamp changes the model bench at slow read the boundary preamp 118 ps ahead of the held input. It said that the model takes this as no lag, but wrote the negative value into the parameter file, which the model refuses, so the model rows gave no value in the CI run. The bench now writes a lead as a lag of zero, as it says.

## Comparator decisions read before capture

The transitions and model benches read each comparator's rail at a fixed 4.1 ns into the next cycle, which was the capture edge of the first clock buffer. Once capture came later and the group preamp tails were cut, a group comparator near its threshold at slow decided after that instant, though still before capture: the model bench found no high decision on one comparator's ramp on two of its three dice, and model_agreement read 0.196 LSB on the third (CI run at 8504a8c). The benches now read each rail when capture rises, as the logic does.

## Group latches kept part of their last decision at slow

At slow the model bench found no high decision over its ramp on group comparators 18, 19 and 21 of dice 2 and 3, so sndr and model_agreement had no value there. The hysteresis bench, which ramps every comparator from -40 to +40 mV and back at 1 mV a cycle with every group clocked, read the widest difference between the rising and falling transitions as 8 to 10 mV on its four dice at slow, against 0 to 1 mV on the boundaries (`signoff sim signoff/aurgate.toml hysteresis --corner slow --samples 4`, before any change). Its DNL from the rising ramp was -0.58 to +0.44 LSB, within the row.

Two causes were found on die 2, on the bench's own netlist at slow, and three fixes were tried.

1. Reset not finished. An ungated group clock is low for only 0.31 to 0.37 ns at slow (groups 0 to 2), and with the 1 um pre-discharge devices the last winner of a group latch was still 0.14 to 0.30 V above VSS when the clock rose again; a boundary latch, reset while hold is low for 0.41 ns, 31 to 65 mV. The pre-discharge devices are now 3 um in two fingers on one drain and the clock inverter's NMOS 2.5 um: 5 to 9 mV and 3.4 mV, with the latch's delay at 2 mV at slow unchanged (842 ps before, 845 ps after, latch_delay deck on die 2). Kept, but the bench then read 10 to 12 mV on the same four dice, so this was not what it saw.
2. Reset kick left on the preamp. A 130-cycle trace of group comparator 17 showed the group preamp's output difference at the clock's rise 20 to 25 mV away from its settled value, against the last decision, because a group preamp has not recovered from the reset kick when the next decision starts. The decisions then alternated over about 10 mV around the threshold, which the bench's transitions, each the level past which a comparator stays, read as hysteresis. The fixed 8 fF MIM that cancels the transfer pair's kick is right near typical only: on a ramp of ±8 mV up and down, on die 2, the widest hysteresis of the 32 group comparators was 12, 8, 2 and 3 mV at slow, slow_cold, typical and fast with 8 fF (at slow eight of them still alternated at the ends of the ramp), 1, 0, 5 and 6 mV with 6 fF, and 6, 4, 2 and 5 mV with 7 fF. No fixed MIM was kept. These ramps ran with the pre-discharge of the first fix, on the bench's netlist with every other block unchanged.
3. A PMOS gate in place of each MIM, from yn to ON and from yp to OP, 5 um by 0.3 um in two fingers. Its channel forms when its node rises a threshold above the other input, as the transfer device enters triode when the node rises a threshold above its own input, so the cancellation follows the kick over process and temperature: 2, 2, 1 and 0 mV at the four corners on the same ramp (5 and 1 mV at slow and fast with 4.5 um, alternating decisions with 5.5 um). Kept for the group latches.

In the drawn slice the PMOS cancellation made detector_delay 1.4998 ns at slow against 1.5 ns. Magic's extraction gives a device whose source and drain are one net that net's whole diffusion area once more, on top of the other devices' shares, so yn carried 10.7 um2 of drain area against 3.6 um2 before; with the extra area taken out of the extracted netlist by hand the same deck read 1.414 ns. The drawn latch, which serves the boundaries and the strobe replica and showed no hysteresis at slow with the MIM, therefore keeps its MIM, and the group latch is a cell of its own, latch_group. With both changes detector_delay reads 1.454 ns at slow and 1.425 ns at slow_cold, the strobe's early spare 22.6% and 23.1% and its late spare 0.092 and 0.095 ns at slow and slow_cold (`signoff sim`, before the CI run).

In the clean-clone CI run of 2026-12-25 at 83005d8 the hysteresis bench reads 2 mV on each of its three dice at slow and DNL -0.53 to +0.54 LSB, and the model bench gives values on all three dice: SNDR 30.85 to 31.16 dB, model agreement 0.057 to 0.068 LSB, and 24.65 to 24.86 dB with the planted ladder fault.

## Trimmed boundary offset at fast transistors, 1.32 V and 85 C

The boundary_drift bench picks the trim words on typical transistors at 1.2 V and 27 C and holds them on the same die at its corner. At fast transistors, 1.32 V and 85 C with the old bias, boundary 24 of die 16 read +5.25 mV against the ±4 mV row, and boundary 8 read -3.25 to -0.25 mV on all sixteen dice (`signoff sim signoff/aurgate.toml boundary_drift --corner fast --samples 16`). The locked boundary_offset row did not show it, because its fast corner is at 0 C and it picks the trim on the corner's own transistors.

The old bias was a resistor-referenced peaking mirror. Its tail current rose with temperature, supply and fast transistors, so the boundary preamp's output common mode went from 355 mV at typical to 458 mV at fast, 1.32 V and 85 C, its input pairs' drain-source voltage fell from 0.41 to 0.28 V and its gain from 1.77 to 1.63 (DC operating point, nominal die). Most of a die's own preamp offset comes from the kit's 2 nm length spread of the 0.2 um input devices and from the rppd load mismatch, and it scales with the input pairs' current over transconductance. On 20 Monte Carlo dice of the preamp alone, the offset left after a trim at typical moved by 0.23 times the die's own offset at that crossing (sigma 1.02 mV), while the trim's correction, set by a fixed ladder voltage, stayed put.

Three fixes were tried.

1. A bias loop that holds the preamp output common mode (kept). A replica of half a group tail drives a replica load, and an error amplifier sets PBIAS so that the replica output equals REFP. The boundary preamp's common mode stays within 343 to 364 mV over the twelve crossings of tt, ss and ff transistors, 1.08 and 1.32 V, and 0 and 85 C, and its input pairs keep 0.36 V across them at fast, 1.32 V and 85 C. Its gain there is 1.57, lower than the old bias gave (1.63), because the current no longer rises. The drift on the preamp alone fell to 0.21 times the own offset (sigma 0.70 mV). On the same sixteen dice of the bench, boundary 24 of die 16 reads +4.25 mV and boundary 8 moved up by 0.5 to 1.0 mV on every die, so the row is still missed by one boundary.
2. Trim pairs steered fully, with their gates on REFP and REFN and their tails at 0.19 of their width (preamp alone, 20 dice). The trimmed drift then no longer grew with the own offset (-0.04 times it, sigma 0.68 mV), because the correction becomes a share of the tail current and scales as the offset does. It was not kept, because the trim tails would need fingers narrower than 0.3 um or lengths for which the drawn slice has no room, and the slice was not redrawn.
3. 2 pF from ladder taps 8, 16 and 24 to ground (nominal die, bench). The kick of the latches onto the taps gives boundaries 8 and 24 systematic offsets of about -3.7 and +3.7 mV at 1.2 V and 27 C on this bench, whose comparator inputs recover from the kick faster than the taps do, and the capacitors removed them (codes 5, 4 and 2 became 3, 4 and 4). Boundary 8 still moved from about +1.2 to -1.75 mV at fast, 1.32 V and 85 C, so the drift does not come from the taps, and the capacitors were not kept.

The bench first placed the bias before the detector in its netlist, so a new bias drew new dice for the detector and the two designs could not be compared die by die. The bias now comes last in the bench's netlist.

The latch change of the section above (Group latches kept part of their last decision at slow) changed the drawn slice's devices, and with them the order in which the bench's dice draw their mismatch. On the new draws the row reads -3.75 to +2.75 mV (CI run of 2026-12-25 at 83005d8), met, but none of the sixteen dice needs word 0 or 7 at typical, so the row no longer holds a die of the kind that missed, and the drift of a die whose trim lands on an end word is not shown.

### The strobe replica's kick, and a trim that follows the tail current

With 64 dice on the design as it then stood (0c5f80d), at fast transistors, 1.32 V and 85 C, the bench read -4.25 to +4.25 mV: boundary 8 of die 34 (word 4) at -4.25 mV, and boundary 24 of dice 43 (word 2) and 53 (word 1) at +4.25 mV (`signoff sim signoff/aurgate.toml boundary_drift --corner fast --at temp=85 --samples 64`). The first boundaries to need an end word at typical were boundary 24 of dice 31 and 32 (word 0) and boundary 8 of die 33 (word 7, high at every code, so beyond the range), and they read +1.75, +1.75 and -2.75 mV. On those first 33 dice the bench read -3.75 to +3.25 mV there, -2.75 to +2.25 mV at tt, 1.32 V and 85 C, and -2.25 to +1.75 mV at ff, 1.08 V and 85 C. On these draws, then, the end-word dice did not drift furthest. Over the 64 dice boundary 8 read -1.65 mV on average and boundary 24 +1.36 mV, and the offsets hardly followed the trim word (-0.08, +0.05 and -0.47 mV a code at boundaries 8, 16 and 24): most of the drift was common to every die.

On the nominal die the words are 5, 4 and 2, and the bench read boundary 8 at +0.25 mV at typical and -1.25 mV at the hot corner, and boundary 24 at -0.75 and +0.75 mV. A DC sweep of the same deck with those words balanced the two preamps at +4.34 and -4.23 mV at typical and at +4.43 and -4.24 mV at the hot corner, so the preamps moved by 0.1 mV; the rest, about -4 and +3.5 mV at typical and 1.5 mV more at the hot corner, arose at the decision. A transient there showed the cause. As hold rose, tap 24 jumped by 26 mV and tap 8 by 13.5 mV, 12.7 mV apart and still 3.3 mV apart 0.2 ns later; with the strobe replica's inputs on ideal sources the two taps moved together within 0.4 mV. The replica's latch sits on ladder tap 26 without a preamp, so its clock and its decision kick the ladder, more near tap 24 than near tap 8, and boundaries 8 and 24 take opposite offsets. The trim removes them at typical, but the kick grows with fast transistors and 1.32 V.

Tried on the nominal die of that design, with its trim pairs, as words at typical and the move of boundaries 8 and 24 from typical to the hot corner (bench steps of 0.5 mV):

| Change | Words | Boundary 8 | Boundary 24 |
|---|---|---|---|
| none | 5, 4, 2 | -1.5 mV | +1.5 mV |
| 100 pF on taps 8, 16 and 24 (a check, not a fix) | 3, 4, 4 | -0.5 mV | 0 mV |
| 2 pF MIM on taps 8 and 24 | 4, 4, 4 | -1.0 mV | +0.5 mV |
| 1 pF MIM on taps 8 and 24 | 4, 4, 3 | -1.0 mV | +0.5 mV |
| 0.5 pF MIM on tap 26 | 4, 4, 3 | -1.0 mV | +0.5 mV |
| 2 pF MIM on tap 26 | 3, 4, 4 | -0.5 mV | 0 mV |
| 5 kohm and 1 pF between the ladder and each replica input | 3, 4, 4 | 0 mV | 0 mV |

A capacitor on a tap only slows the charge that the kick moves through the ladder. The filters keep it at the replica, and the latch sees the same kick on both inputs; they are kept as the cell strobe_filter.

The trim pairs were then steered fully, their gates on REFP and REFN (the second fix above). With tails of 0.3 by 0.55 um fingers the step was 2.48 mV at typical but 3.10 mV at the hot corner and 2.11 mV at slow_cold, while the boundary preamp's gain fell only from 1.82 to 1.61 (trim_range and preamp_tran decks): the narrow fingers' current moved against the main tails'. On 64 dice with the filters the bench read -2.25 to +3.25 mV at the hot corner, and the offsets of boundaries 8 and 16 rose by 0.45 mV a code, so the correction grew more than the dice's own offsets. With wider and longer fingers the step follows the gain: 0.6 by 1.1 um gave +15% at the hot corner and 1.0 by 1.83 um +11%. The tails are now 0.6 by 1.25 um fingers (2.47 mV at typical, +14% at the hot corner, -9% at slow_cold), drawn in two rows, because their 1.25 um gates do not fit one row beside the other half of the slice; the slice grew from 4,716 to 5,128 um2.

With both changes, on 64 dice at the hot corner, the bench reads -2.25 to +2.25 mV, boundaries 8, 16 and 24 average -0.24, -0.07 and +0.06 mV, and their offsets follow the word by +0.30, -0.02 and -0.39 mV a code (`signoff sim`, extracted slice, schematic rest). The words spread from 1 to 6, except boundary 24 of die 37, which needs word 7 at typical (high at every code) and reads +0.25 mV there; the row boundary_offset_fast_hot now runs 37 dice so as to hold it. The boundary preamps' output common mode fell from 354 to 321 mV at typical, because the trim tails carry 12 uA a preamp in place of 68 uA, and their gain rose from 1.76 to 1.82. Hold edge to group clock at slow fell from 1.454 to 1.412 ns (detector deck), and on the 30 paths of the strobe bench the early spare is 25.5% at slow and 26.4% at slow_cold, the late spare 0.089 ns at both (0.092 and 0.095 ns before).

On the eight dice of `make boundary-crossings` the twelve crossings of tt, ss and ff transistors, 1.08 and 1.32 V, and 0 and 85 C now give -2.25 to +1.75 mV, against -3.25 to +3.75 mV with the bias loop alone, and die 37 gives +0.25 to +1.75 mV at every crossing (doc/crossings.md). End words are rare on this design: besides die 37, no boundary of 262 more dice drawn with other seeds (`--seed` 1 to 90 and 201 to 241, two dice each, with a scratch copy of the bench that stopped after its trim) needs word 0 or 7 at typical.

The row's 37 dice read -1.75 to +1.75 mV at tt, 1.32 V and 85 C and at ff, 1.08 V and 85 C (`signoff sim` at 2986aff; die 37 gave the same as its hand runs there). In the clean-clone CI run of 2026-12-25 at 95360fe the row reads -2.25 to +1.75 mV on its 37 dice, and every other row holds where it held before: hold edge to group clock 1.41 ns at slow, strobe early spare 25.5% and 26.4% at slow and slow_cold, total power 10.20 mW at typical.

The latch's own share of a die's offset, which grew on the die of the first report, is not changed by either fix: the boundary preamp's gain still falls by 11% from typical to the hot corner, and the latch is the same. On the 64 dice its part is inside the spread above.
