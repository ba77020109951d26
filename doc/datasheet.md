# Aurgate datasheet

Aurgate is a 5-bit, 250 MS/s flash ADC hard macro on IHP SG13G2 for the baseband of an impulse-radio UWB receiver. It converts a 0.6 Vpp differential input with 35 latched comparators, but clocks only 11 of them in a conversion. Three boundary comparators at codes 8, 16 and 24 decide which quarter of the range holds the held sample, and range gates clock only the group of eight comparators that covers that quarter. The logic corrects bubbles, encodes the selected group and registers the code with a latency of two clock cycles.

The analog blocks are sg13_lv transistors, rppd resistors and MIM capacitors at 1.2 V. The detector slice (boundaries 8 and 16 with their preamps, trim pairs and the range gate of group 1) is drawn; every other analog block is a schematic with estimated wire loads, and the logic is placed and routed by the kit's stock OpenROAD flow.

## Pins

| Pin | Direction | Function |
|---|---|---|
| INP, INN | in | Differential input, 0.6 Vpp full scale around 0.2 V (0.05 to 0.35 V on each side) |
| REFP, REFN | in | Ladder references, 0.35 V and 0.05 V, through 2 ohm or less. REFP also sets the preamp bias |
| CLK | in | 250 MHz sample clock, high for 1 ns (track) and low for 3 ns (hold) |
| T8_2..T8_0, T16_2..T16_0, T24_2..T24_0 | in | Boundary comparator trim words (TRIM8, TRIM16, TRIM24), offset binary, bit 2 first |
| GATE_EN | in | 1 clocks the selected group only, 0 clocks every group |
| RST_N | in | Logic reset, active low, asynchronous |
| D[4:0], OVR | out | Output code and overrange flag, two capture edges after the sample |
| B8, B16, B24 | out | Captured boundary decisions, with the latency of D, for production trim |
| VDDA, VDDC, VDDL, VDDD, VSS | supply | Preamps and bias, clock buffer and strobe, comparator bank, logic, common ground |

Every supply is 1.08 to 1.32 V, and the macro works from 0 to 85 C.

## Transfer function

One LSB is 18.75 mV differential. The ideal code is floor(vdiff / LSB) + 16, clamped to 0 to 31, and OVR is set above the top threshold, where D reads 31. The input common mode must equal the ladder midpoint within 20 mV.

## Timing

The sample is taken when the track-and-hold switches open after the falling edge of CLK. The hold signal then clocks the boundary latches, and the range gates clock one group. A strobe from a replica of the boundary path (a latch comparing REFP with ladder tap 26, 56 mV apart, through RC filters that keep its kick off the ladder, and three range gates) registers the boundary decisions in the logic, and the capture edge, two long-channel inverters after the rising edge of CLK, captures the group's decisions. A boundary still undecided at the strobe gives its own code (8, 16 or 24), which is within 1 LSB of the input because every boundary with 1 LSB of overdrive decides before the strobe.

The times below are from the switches opening on the nominal die, from the timing deck (`signoff sim signoff/aurgate.toml timing --corner CORNER`, extracted slice and schematic rest, runs of 2026-12-25 with the steered trim pairs and strobe_filter). The boundary decision is that of boundary 16 at 1 LSB overdrive. The group decision is that of group comparator 18 at 0.1 LSB in the selected group, and the late group decision that of a group comparator at 0.1 LSB clocked through a range gate at the strobe, as a group is when its boundary decides just before the strobe.

| Event | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| hold rises | 0.30 ns | 0.42 ns | 0.37 ns | 0.23 ns |
| boundary decision at 1 LSB | 0.82 ns | 1.29 ns | 1.23 ns | 0.56 ns |
| group clock | 0.97 ns | 1.52 ns | 1.46 ns | 0.66 ns |
| strobe | 1.06 ns | 1.65 ns | 1.61 ns | 0.74 ns |
| group decision at 0.1 LSB | 1.59 ns | 2.57 ns | 2.51 ns | 1.05 ns |
| late group decision at 0.1 LSB | 1.82 ns | 2.94 ns | 2.90 ns | 1.24 ns |
| capture | 3.15 ns | 3.24 ns | 3.18 ns | 3.11 ns |
| reset (hold falls) | 3.66 ns | 3.99 ns | 3.88 ns | 3.49 ns |
| group clock at 2 mV past a boundary, held and slewing (detector deck) | 1.04 to 1.14 ns | 1.65 to 1.84 ns | 1.56 to 1.75 ns | 0.72 to 0.80 ns |

The detector_delay row counts from the hold clock at the detector slice, which holds no clock buffer. The last line gives the same path, hold edge to group clock at 2 mV past each boundary's transition, from the switches opening instead: the detector_delay figures of the CI run named under Results plus the timing deck's hold edge after the opening.

The strobe must fire on every die, come after every boundary decision at 1 LSB with 20% of its hold-to-strobe time to spare, and leave a group comparator clocked at it time to decide before capture. The strobe bench (`signoff sim signoff/aurgate.toml strobe --corner CORNER`, and the CI run named under Results) shows this on 30 paths at each corner, each drawing its own mismatch.

| Strobe row, 30 paths | Limit | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| Paths whose strobe never rose (strobe_fired) | 0 | 0 | 0 | 0 | 0 |
| Early spare, worst path (strobe_early_spare) | 20% or more | 28.0% | 25.5% | 26.4% | 31.5% |
| Late spare, worst path (strobe_late_spare) | 0 ns or more | 1.22 ns | 0.09 ns | 0.09 ns | 1.81 ns |
| Replica offset, mean and sigma | | -0.01 and 2.28 mV | -0.02 and 2.16 mV | 0.04 and 1.96 mV | 0.09 and 2.78 mV |
| Replica input over its offset sigma, mean taken off (strobe_replica_margin) | 6 or more | 24.5 | 25.9 | 28.6 | 20.1 |

The replica's input is REFP minus tap 26, 56 mV. Behind its equal input filters its kick is common to both inputs, so its mean offset is within 0.1 mV of zero at every corner; the margin is taken after the mean. The late spare is tightest at slow, where a group comparator at 0.1 LSB clocked at the strobe takes 1.38 ns to decide.

The logic's constraints (flow/aurgate_logic.sdc) take their event times from the timing table, the setup side from slow and each hold-side time from the least of the four corners (doc/benches.md, Constraints). The routed logic meets them at the slow and fast Liberty corners with a 5% derate, with 0.089 ns of setup slack (reset release) and 0.094 ns of hold slack.

## Bias

Every preamp tail is mirrored from PBIAS. A replica of half a group tail drives a replica of the preamp load, and an error amplifier sets PBIAS so that the replica output equals REFP. The preamp outputs therefore sit at their typical common mode (0.321 V on a boundary preamp, 0.375 V on a group preamp) within 12 mV over process, 1.08 to 1.32 V and 0 to 85 C, and the input pairs keep their drain-source margin (DC operating point, nominal die, schematic). The loop has about 42 dB of gain, crosses unity at 1.4 to 3.1 MHz and keeps 88 degrees of phase margin at the four corners (bias_loop deck). Its amplifier runs from a resistor, so it has no state without current, and the tails reach their operating point within 1 us of a 10 us supply ramp (startup deck). After VDDA and REFP reach their levels, allow 1 us for the bias loop to settle before you use the codes (startup deck, bias_startup row).

## Trim

Each boundary comparator has a 3-bit trim word. Each bit sends the whole tail current of an auxiliary pair in the preamp to one output or the other, the pair's gates being switched between REFP and REFN, so the correction is a share of the tail current and follows it over process, supply and temperature, as the preamp's own current mismatch does. A code moves the threshold by (code - 3.5) steps of 2.47 mV at typical, higher codes raising it. There is no exact zero: code 4 raises the threshold by half a step and code 3 lowers it by half a step. The step is 2.47 mV at typical, 2.48 mV at slow, 2.24 mV at slow_cold and 2.61 mV at fast (range ±7.82 to ±9.13 mV), and 2.82 mV at fast transistors, 1.32 V and 85 C, where the boundary preamp's gain is lowest (trim_range deck, schematic, runs of 2026-12-25).

Trim at 1.2 V and 27 C from the pins alone. For each boundary and each word, ramp the input slowly across the boundary's threshold (-150 mV, 0 mV or +150 mV), read the boundary's B pin two cycles after each sample, and take the transition midway between the last level read low and the next. Then apply the word whose transition is nearest the ideal threshold. `make trim` runs this sequence in ngspice on the whole converter with the logic in d_cosim: 1 mV steps over ±10 mV around where each word should put the transition, and writes build/trim/trim_table.txt. Its run of 2026-12-23, on the nominal die (no mismatch) at typical, gave this table:

| Boundary | Ideal threshold | Transition at word 4, before trim | Picked word | Transition after trim |
|---|---|---|---|---|
| 8 | -150.00 mV | -149.31 mV | 4 | -149.31 mV |
| 16 | 0.00 mV | 0.73 mV | 4 | 0.73 mV |
| 24 | 150.00 mV | 151.75 mV | 3 | 148.33 mV |

The benches that need trimmed comparators use a quicker trim on their own die: the input is held half a step above each threshold while the word steps through its eight codes, and the highest code whose B output is still high is picked.

## Results

Every figure below comes from one clean-clone CI run of 2026-12-25 at commit 95360fe (`signoff run signoff/aurgate.toml` and `signoff run signoff/detector_slice.toml` after `make test`), except the trim table and the timing above. Every converter bench simulates the netlist extracted from the drawn detector slice and the schematic of every other block, so the source column says which part a figure reads. Offsets are after trim unless the row says before trim, and the trim is picked at 1.2 V and 27 C on each die. Mismatch rows run on fixed seeds.

| Row | Limit | typical | slow | slow_cold | fast | Source | Result |
|---|---|---|---|---|---|---|---|
| Worst code error, 128-sample ramp and 61 MHz sine with 12 falling cases (conversion, conversion_typical) | 1 LSB | 1 | 1 | 1 | 1 | extracted slice, schematic rest, logic in d_cosim | met |
| Fitted aperture delay of the convert bench, ramp and sine | none | 0.01 to 0.12 ns | 0.14 to 0.24 ns | 0.14 to 0.28 ns | -0.01 to 0 ns | as above | reported |
| DNL after trim, 4 dice (dnl) | ±0.7 LSB | -0.53 to +0.49 | -0.48 to +0.49 | -0.42 to +0.49 | -0.53 to +0.60 | extracted slice, schematic rest | met |
| DNL after trim from the rising half of a ramp from -40 to +40 mV and back, 3 dice (dnl_both_ways, the project's own row) | ±0.7 LSB | | -0.48 to +0.49 | | | as above, hysteresis bench | met |
| Widest hysteresis of the 35 comparators on that ramp, 3 dice (comparator_hysteresis, the project's own row) | 4 mV | | 2 mV | | | as above | met |
| Missing codes after trim, 4 dice (missing_codes) | 0 | 0 | 0 | 0 | 0 | as above | met |
| Boundary offset after trim, 4 dice (boundary_offset) | ±4 mV | -1.5 to +0.5 mV | -1.5 to +0.5 mV | -0.5 to +0.5 mV | -1.5 to +1.5 mV | boundaries 8 and 16 extracted, 24 schematic | met |
| Boundary offset at 1.32 V and 85 C after a trim picked at typical, 37 dice, die 37 on trim word 7 (boundary_offset_fast_hot) | ±4 mV | | | | -2.25 to +1.75 mV | as above, detector without the groups | met |
| Boundary offset before trim, rms of three, mean of 4 dice (boundary_offset_untrimmed, stretch) | none | 2.18 mV | | | | as above | reported |
| Comparator sigma, 32 group comparators, after trim | 2.5 mV design target | 2.17 to 2.66 mV | 2.01 to 2.47 mV | 1.90 to 2.30 mV | 2.21 to 2.96 mV | schematic | target missed on 3 of 16 dice |
| Group preamp offset, rms over 32, mean of 8 dice (preamp_offset) | 2.5 mV | 2.17 mV | | | | schematic | met |
| Hold edge to group clock at 2 mV overdrive, held and slewing (detector_delay) | 1.5 ns | 0.74 to 0.84 ns | 1.23 to 1.41 ns | 1.20 to 1.38 ns | 0.49 to 0.58 ns | extracted slice, in both configurations | met |
| Strobe paths that never fired, 30 paths (strobe_fired) | 0 | 0 | 0 | 0 | 0 | extracted slice, schematic rest | met |
| Strobe after the boundary decisions at 1 LSB, worst path (strobe_early_spare) | 20% | 28.0% | 25.5% | 26.4% | 31.5% | as above | met |
| Capture after a group decision at 0.1 LSB clocked at the strobe, worst path (strobe_late_spare) | 0 ns | 1.22 ns | 0.09 ns | 0.09 ns | 1.81 ns | as above | met |
| Replica input over its offset sigma (strobe_replica_margin) | 6 | 24.5 | 25.9 | 28.6 | 20.1 | schematic | met |
| Bias start-up, tail current error 1 us after a 10 us supply ramp (bias_startup) | ±1% | 0% | 0% | 0% | 0% | schematic | met |
| Phase margin of the bias loop, 30 dice (bias_loop_margin, the project's own row) | 60 deg | 88.3 to 88.4 deg | 88.7 to 88.8 deg | 88.4 to 88.5 deg | 88.2 deg | schematic | met |
| Comparator bank power with gating, share of ungated (bank_power_ratio) | 40% | 38.6% | | | | extracted slice, schematic rest, routed logic on transistors with its wire loads | met |
| Total power at 250 MS/s and 1.2 V (total_power) | 11 mW | 10.20 mW | | | | as above | met |
| Total power, stretch (total_power_stretch) | 5.5 mW | 10.20 mW | | | | as above | missed |
| Model SNDR, 999-cycle full-scale sine in 4096 samples, 3 dice (sndr) | 28.5 dB | | 30.74 to 31.00 dB | | | model, parameters from extracted slice and schematic rest | met |
| Model SNDR, stretch (sndr_stretch) | 30 dB | | 30.74 to 31.00 dB | | | as above | met |
| Model against transistor transitions on the same ramp, rms over 35, 3 dice (model_agreement) | 0.2 LSB | | 0.074 to 0.083 LSB | | | model and extracted slice, schematic rest | met |
| Logic bench failures and unknown outputs after reset (logic_bench, logic_reset) | 0 and 0 | 0 and 0 | | | | RTL and model in Icarus | met |
| Routing and antenna violations (flow_violations) | 0 | 0 | | | | routed logic | met |
| Setup slack at the slow and fast Liberty corners, 5% derate (setup_slack) | 0 ns | 0.089 ns | | | | routed logic | met |
| Hold slack at the slow and fast Liberty corners, 5% derate (hold_slack) | 0 ns | 0.094 ns | | | | routed logic | met |

The flow's rows sit under typical because the flow sets its own slow and fast corners. Its worst setup slack (0.089 ns) is on the reset release at slow, and its worst hold slack (0.094 ns) on the comparator rails against capture at slow. The drawn slice is also signed off alone by signoff/detector_slice.toml, which checks DRC and LVS and runs the detector deck on its extracted netlist at every corner.

The model bench's block figures at slow, over its three dice in the CI run named above, are these.

| Block figure | slow |
|---|---|
| Aperture, clock's falling edge to the sampling instant | 287 to 295 ps |
| Held error gain at the boundary latch time | -1.4 to -0.5% |
| Held error gain at the group latch time | -2.7 to -1.7% |
| Boundary preamp lag when its latch fires | none: the preamp leads the held input by 43 to 63 ps, which the model takes as no lag |
| Group preamp lag at the group clock | 102 to 103 ps |
| Hold edge to strobe | 1054 to 1096 ps |
| Hold edge to boundary decision at 1 mV, fitted | 1015 to 1059 ps |
| Group preamp gain at its threshold (g12) | 2.16 to 2.21 |
| Comparator input-referred noise, estimate from .noise | 0.50 mV rms |

The model rows run the real-number model with parameters that the model bench measures on transistors at slow on each die (doc/benches.md, Model). Its SNDR includes a comparator noise estimate from `.noise` of about 0.5 mV rms, which leaves out the latch's own noise. The same bench with the centre ladder segment drawn at a quarter of its width (the planted ladder fault) reads 24.53 to 25.09 dB on the same three dice.

## Power

Power is the sum of V·I over the supplies and both references, averaged over a 24-sample full-scale sine at 250 MS/s, 1.2 V and typical (8 samples with every group clocked), with the logic as the flow's routed netlist of kit cells on transistors, each routed net carrying its wire capacitance from the flow's SPEF (power bench, CI run named under Results). The strobe path is fed from VDDC in the macro, and the bench gives it a supply of its own so that its share shows.

| Supply | Gated (GATE_EN = 1) | Every group clocked (GATE_EN = 0) |
|---|---|---|
| VDDA, preamps and bias | 6.37 mW | 6.37 mW |
| VDDC, clock buffer | 0.66 mW | 0.66 mW |
| VDDC, strobe path | 0.32 mW | 0.32 mW |
| VDDL, comparator bank | 1.81 mW | 4.70 mW |
| VDDD, logic | 0.96 mW | 1.10 mW |
| REFP | 0.09 mW | 0.09 mW |
| REFN | -0.01 mW | -0.01 mW |
| Total | 10.20 mW | 13.23 mW |

The total keeps 7.3% of the 11 mW bound spare. With gating the comparator bank (VDDL) draws 38.6% of the dynamic power it draws with every group clocked, and the whole macro 22.9% less. The column with every group clocked comes from the defeated run's log, which the bench prints only as its total.

## Plots

![Code against input on the 128-sample ramp at typical](ramp_typical.png)

Code against input on the 128-sample ramp at typical (convert bench, whole converter, extracted slice and schematic rest).

![Model output spectrum](model_spectrum.png)

The model's output spectrum at slow on sample 1, a 999-cycle sine in 4096 samples at 0.3 V amplitude (model bench).

![DNL against code](dnl_typical.png)

DNL against code at typical on the four samples of the transitions bench, after trim (extracted slice and schematic rest).

![Detector delay against overdrive](decision_slow.png)

Delays from the hold edge at slow. The dots are the times to the boundary rail that rose, for every boundary decision on the model bench's ramp, against the overdrive from that boundary's static threshold, on its three dice, and the lines are the regeneration law fitted through them, which the model takes. The dots scatter because each boundary's dynamic threshold lies up to about 2 mV from its static one. The squares are the detector bench's hold edge to group clock (the detector_delay row) at 2 mV past each boundary's own transition, held and slewing, which adds the range gate and the slewing input.

The plots are drawn by `tclsh scripts/datasheet_plots.tcl build/signoff/aurgate`, all four from the CI run named under Results.

## Area

| Part | Area | Source |
|---|---|---|
| Detector slice | 5127.6 um² (53.8 by 95.4 um), 580 fF of extracted wiring capacitance | layout/detector_slice.tcl in Magic |
| Logic | 5046 um² of cells in a 145.75 by 145.75 um block at 43% utilisation, 0.778 pF of routed wiring | the stock OpenROAD flow (`make flow`, 2026-12-24) |

The other analog blocks are not drawn, so the macro's area is not known yet.

![Detector slice layout](detector_slice.png)

## Not met

These are the figures that miss a row, a design target or a stretch row, or that were not run. The CI run named under Results ended SIGNOFF PASS for both configurations, but its CPU time exceeded the budget, which stands in signoff/pending with the group preamp's layout.

- The whole CI is over the 200 CPU-minute limit (doc/cpu.md).
- Only the hottest and fastest crossing of the boundary offset after a typical trim runs in CI (boundary_offset_fast_hot). The twelve crossings of tt, ss and ff transistors, 1.08 and 1.32 V, and 0 and 85 C ran outside it, eight dice through `make boundary-crossings` and die 37, whose trim lands on word 7, by hand (doc/crossings.md): -2.25 to +1.75 mV. The boundary latch's own share of the offset, which grows at fast transistors and 85 C, was not changed; it lies inside those figures.
- The group latches' memory is about 2 mV at slow (comparator_hysteresis, three dice) and was 0 to 2 mV at the four corners on one die (doc/failures.md); only slow runs in CI.

- Total power is 10.20 mW at typical against the 5.5 mW stretch row. The 35 preamps on VDDA take most of it, and halving it would need a new preamp and bias design, which was not tried.
- The held value's signal-dependent error is 2.01 mV at slow and 1.96 mV at fast against a 1 mV design target (track_hold_error deck, with 24 um PMOS halves in the transmission gates). The conversion rows are met at every corner.
- Comparator sigma is 1.90 to 2.96 mV over the 16 dice of the transitions bench against a 2.5 mV design target, missed on 3 of them, and the group preamp gain at its threshold reads 2.16 to 2.21 at slow in the model bench against a 2.5 target. The group preamp tails were cut from 69 to 58 uA to keep 5% of the power bound spare. DNL is within ±0.6 LSB on every die.
- Hold edge to group clock at 2 mV is 1.41 ns at slow on the extracted slice, within the 1.5 ns row but above the 1.2 ns design target. The drawn latch keeps its fixed MIM kick cancellation, because Magic's extraction doubles the drain area of the group latch's PMOS cancellation, which made this 1.50 ns in the drawn slice (doc/failures.md).
- At the crossing of fast transistors, 1.32 V and 0 C with the high passives, one slewing case of the detector deck (2 mV below boundary 16, input falling at 115 mV/ns) clocks the wrong group, because hold comes after less than two time constants of the boundary preamp. The locked corners pass. It is not mended (doc/crossings.md), and the crossings were not run again after the strobe, capture and group preamp changes.
- The solver settings that the convert bench uses to fit the CPU budget (`option klu`, `option xtrtol=7`) change 2 of 128 ramp codes at typical against ngspice's defaults, a shift of about 0.3 mV (doc/cpu.md).
- The comparator noise in the model's SNDR is an estimate from `.noise` of the preamps in their operating point. The latches' own noise is not in it, because ngspice has no periodic noise analysis.
- The production trim table above is of the nominal die only. The benches trim every die they simulate with the quicker word-stepping trim.
- Only the detector slice is drawn. The group latches (latch_group) and the strobe replica carry the wire loads extracted from the drawn latch, and the other blocks carry estimates, so the macro's area is not known.
