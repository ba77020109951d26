# Benches

Every bench feeds the circuit from real source impedances with real edges. The input is driven differentially around 0.2 V through 50 ohm on each side, the references through 2 ohm, the clock through 50 ohm with 50 ps edges, and static pins through 100 ohm. Supplies are at the corner's vdd unless a bench says otherwise. The sign-off tool supplies the kit models, the corner, the mismatch seed and the leaf-cell netlists, and the detector slice from its extracted layout. Each bench includes the SPICE levels above from `spice/`, and skips the slice's own level when the sign-off supplies the slice.

## Bench trim

The benches that need trimmed boundary comparators trim them on their own die at 1.2 V and 27 C. The input is held half a trim step above a boundary's ideal threshold while its word steps through the eight codes, one a cycle. A code raises the threshold by (code - 3.5) steps of 2.46 mV, so the highest code whose decision is still high leaves the threshold nearest the ideal one, within half a step. A word that gives no high decision, or a high one at every code, is beyond the trim range; the end code is taken and the bench says so. The guard then holds the input at each threshold, reads each boundary preamp's output at 1.2 V and 27 C, takes an operating point at the corner and reads the outputs again at 1.2 V and 27 C. A move of more than 10 uV fails the run, because it would mean that the corner change drew a new die.

The boundary_drift bench instead picks the words at the typical corner, on the same die, and holds them at its own corner (below).

Every run simulates its own trim and guard, and no run reads another run's results. The convert trim runs on the whole core with the logic, because without the 32 group preamps on the held nodes the held input reads differently and the codes move (doc/failures.md, Convert trim on the detector without the groups).

## convert

The whole converter runs with the logic in d_cosim. d_cosim runs only the first analysis of an ngspice process and can hang on a `reset`, so the bench runs three processes that draw the same die from the header's seed.

1. The trim at 1.2 V and 27 C, one boundary after the other on the shared input, read at the B8, B16 and B24 pins two capture edges after each sample.
2. The record at the corner with the picked codes: the 128-sample ramp from -0.31 V to +0.31 V (sine = 0), or 64 samples of the 999/4096 full-scale sine at 60.97 MHz followed by twelve falling cases (sine = 1). In each falling case the input falls at the sine's peak slope (0.115 V/ns) through the sampling instant and lands 0.5, 0.75, 1.25 or 1.5 LSB below boundary 8, 16 or 24.
3. The guard, without the logic.

A sample's code is read 9 ns after its sampling edge. The ideal code comes from the same waveform formula as the deck's sources, at one aperture delay fitted per run on a 5 ps grid between -0.5 and +1.0 ns to the smallest worst error. The bench prints code_error_lsb (every sample, falling cases included), falling_code_error_lsb, aperture_ns, the trim codes and the cost of each transient, and writes the record to `codes.txt` in its run folder. `option klu` and `option xtrtol=7` are set, the second because d_cosim's XSPICE devices otherwise make ngspice cut trtol from 7 to 1.

## transitions

The ladder, the bias, the clock buffer (with the track-and-hold as its load), the detector and the four comparator groups run in one ngspice process, with every group clocked. Each of the 35 comparators has its own input through 100 ohm into 8 fF, offset by its own threshold from a common ramp. The bench trims the three boundaries at once, reading their rails, and then ramps every comparator at once by 35 steps of 1 mV (0.05 LSB) at the corner. At typical, where the trim conditions and the corner are the same, it also ramps the boundaries once at code 4 for the untrimmed offset, in a second ngspice process that holds the same netlist without the four groups; a group decides only after the boundaries in each cycle. A decision is read at the capture edge of each cycle. The bench keeps ngspice's Sparse solver, because KLU made this netlist 2.8 times slower.

Code edges follow the encoder's rule, the lower of the boundary comparator's and the repeated group comparator's transition at thresholds 8, 16 and 24. DNL uses the endpoint LSB of edges 1 and 31. The bench prints dnl_lsb twice (largest and smallest), missing_codes, boundary_offset_mv for each boundary after trim, untrimmed_offset_rms_mv (typical only) and comparator_sigma_mv (the 32 group comparators), and it lists the group comparator offsets on stderr.

## hysteresis

The transitions bench's netlist and trim, with one ramp that ends in both directions: every comparator is ramped across its own threshold from -40 mV to +40 mV and back, 1 mV (0.05 LSB) a cycle, 165 cycles in all, with every group clocked (GATE_EN low), where a group clock's low phase, the latches' reset, is shortest. The rising transition is midway between the last step read low and the next, the falling one midway between the last step read high and the next (`measure::falling_transition`), so each is the level past which the comparator stays. A latch that keeps part of its last decision shows as a rising transition above the falling one. The netlist draws its devices in the order of the transitions and model benches, so their samples are the same dice.

The bench prints dnl_lsb and missing_codes from the rising ramp, as the transitions bench does, falling_dnl_lsb from the falling ramp, and hysteresis_mv, the widest difference of the 35 comparators; it lists each group's rising and falling offsets and hysteresis on stderr. The rows dnl_both_ways and comparator_hysteresis run it at slow on three dice, the model bench's three.

## boundary_drift

The boundary offset after a trim picked at typical, held at another corner. The netlist is that of the transitions bench without the four groups, with the strobe path on hold as in the core, so each run is short. The bias comes last in the netlist, so that the dice of the detector do not move when the bias changes. Each boundary comparator has its own input through 100 ohm into 8 fF. GATE_EN is low.

1. A first ngspice process runs the deck on the typical transistors and passives (tt, typ) at 1.2 V and 27 C and picks the three words by stepping, as the other benches do. It takes the corner's header with only its library sections changed (`bench::typical_header_text`), so it keeps the seed and the netlist, and with them the die.
2. A second process runs the same deck on the corner's own header with the picked words, takes the guard, ramps every boundary by 33 steps of 0.5 mV (±8 mV) around its threshold at the corner's supply and temperature, and takes the guard again.

A transition lies midway between the last step read low and the next, so it is known to 0.25 mV. The bench prints boundary_offset_mv for each boundary and the three trim codes. The row boundary_offset_fast_hot runs it at fast transistors, 1.32 V and 85 C with the low-resistance passives (the fast corner at 85 C) on 37 dice. A boundary whose trim lands on an end word carries the largest own offset, so the row takes dice up to the first such boundary: boundary 24 of die 37 needs word 7 at typical (every code reads high). On the first 64 dice no other boundary needs word 0 or 7; the words spread from 1 to 6 (doc/failures.md, Trimmed boundary offset at fast transistors, 1.32 V and 85 C). `make boundary-crossings` runs the bench on eight dice at the twelve crossings of tt, ss and ff transistors, 1.08 and 1.32 V, and 0 and 85 C (doc/crossings.md).

## strobe

Thirty strobe paths run in one ngspice process, each with its own clock buffer (loaded by a track-and-hold on a fixed input and 40 fF on capture), ladder on its own 2 ohm references, bias, strobe path and drawn detector slice. The corner's header is taken with the kit's mismatch sections, so every device of the run draws its own mismatch from the header's seed and each path is a die of its own. Boundaries 8 and 16 of each slice sit 1 LSB past their own balance, which an operating point at the thresholds and the nominal die's preamp gain give. A separate process on the nominal die clocks group comparator 18 at 0.1 LSB past its balance through a range gate at the strobe and gives its strobe-to-decision time.

| Figure | Meaning |
|---|---|
| unfired_paths | Paths whose strobe never rose in the hold phase |
| early_spare_pct | Worst path's strobe minus its later boundary decision, as a share of its hold-to-strobe time |
| late_spare_ns | Worst path's capture minus its strobe minus the group comparator's strobe-to-decision time |
| replica_offset_mean_mv, replica_offset_sigma_mv | Offset of each replica latch, found by six bisections of its input between 0.5 and 1.5 times REFP minus tap 26 |
| replica_margin_sigma | The replica's input minus the mean offset, over the offset sigma |

A path that never fires is counted in unfired_paths and gives no spare. Thirty paths show about two sigma of the offset spread, so the margin is read from the sigma rather than from the worst path.

## preamp

A DC sweep of the 32 group preamps on the ladder finds each preamp's zero crossing, and offset_rms_mv is their rms distance from the ideal thresholds.

## detector

The clock buffer, track-and-hold, ladder, bias, the whole detector (the drawn slice, boundary 24 and the gates of groups 0, 2 and 3), eight latches on the slice's group clock (gclk1) and eight on gclk2, and the 32 group preamps as the track-and-hold's load. DC sweeps find the transitions of boundaries 8, 16 and 24 from their preamps' balance. The input is then placed 2 mV inside each edge of the slice's quarter, held and slewing at the sine's peak slope into the sampling instant from either side, and 2 mV inside each edge of quarter 2, held. The bench measures in the first clock cycle, after a static input from the start. Each case moves a shift of its input until the held value, read just before hold rises, lies within 0.1 mV of its goal in a whole run; the runs that may still be more than 2 mV off only aim, and stop 0.2 ns after hold rises. A held case starts at no shift and a slewing one at the shift that the last case of its slope needed, and the bench prints how many runs each case took. A case still off its goal after five runs counts as a group clock that never rose. The first run, held 2 mV above boundary 8, also gives the switch opening and the hold edge. The DC sweeps step 0.5 mV and interpolate the balance point. delay_ns is the time from the rising edge of hold to the rising edge of the group clock, and a group clock that never rises counts as 3 ns. The same deck runs in the slice's own configuration, which supplies the leaf cells around the slice from their netlists.

## power

The whole converter with the logic as the flow's routed netlist of kit cells on transistors, each routed net carrying its SPEF capacitance, the trim words at code 4 and a full-scale sine after 4 cycles of lead. The gated run (GATE_EN high) records 24 samples, and the run with every group clocked (GATE_EN low) 8 samples, as two ngspice processes on Sparse 1.3. With gating one group is clocked in every cycle whatever the input, and with every group clocked the bank draws nearly the same in every cycle, so short records give the averages. The strobe path runs from a supply of its own, so that its power has its own line. `SIGNOFF_RECORD` (`signoff sim ... power --at record=48`) sets a longer gated record to check the record length.

The power of each supply and reference is its voltage times its average current over the record. The bench prints power_mw and each supply's power with gating (power_strobe_mw for the strobe path, which the macro feeds from VDDC), defeated_power_mw, bank_ratio_pct (VDDL with gating over VDDL with every group clocked, leakage included in both), saving_pct, and wiring_nets and wiring_pf, the routed wiring that the logic netlist carries.

Record lengths were checked at typical. A 48-sample gated record gave 10.260 mW against 10.281 mW with 24 samples on the final netlists, and 11.084 against 11.107 mW before the group preamp's tails were cut (`signoff sim signoff/aurgate.toml power --corner typical --at record=48`). With every group clocked, 8 samples read VDDL 0.39% below 24 samples (3.735 against 3.750 mA), which raises the bank ratio by 0.15 points.

## startup

The bias cell with REFP at 0.35 V from the bench, a replica group preamp whose supply runs through an ammeter, and every other tail on PBIAS. VDDA ramps from 0 V to the corner's supply in 10 us. tail_error_pct compares the replica's current 1 us after the ramp with its current at 40 us.

## bias_loop

The bias cell with REFP at 0.35 V and every preamp tail on PBIAS. The loop is opened between the replica output and the amplifier input by 1 GH, which closes it for the operating point, and a 1 F capacitor drives the amplifier input with an AC source. The loop gain is the replica output over the amplifier input with the sign turned, and the bench prints its gain at 1 kHz (bias_loop_gain_db), its unity-gain frequency (bias_loop_ugf_mhz) and the phase margin there (bias_phase_margin_deg). Its row runs on 30 mismatch dice at every corner.

## logic

The Icarus testbench of the logic with its reference model, and the reset test, which fails on any unknown output after reset.

## Logic flow

`make flow` takes the logic in `rtl/` through the stock OpenROAD flow (OpenROAD-flow-scripts in `$FLOW_HOME`, platform ihp-sg13g2) with the kit's sg13g2_stdcell cells. The design configuration, the constraints and the small Tcl hooks of the flow are in `flow/`. The run is built in `build/flow/` and starts afresh whenever one of those files or the RTL changes. Yosys reads the SystemVerilog through its slang front end and maps for area, because the power bench simulates every cell on transistors. The flow runs on one thread and stops after its final report, so it writes no GDS.

Timing is repaired at the slow and fast corners of the kit's Liberty (1.08 V and 125 C, 1.32 V and -40 C) with a hold margin of 0.05 ns. Liberty limits every output to a fanout of 8, which binds the clock tree too, so the tree is built from clusters of 8 with a buffer distance of 100 um. The routing tracks of Metal1 to Metal5 lie on the cells' own pitches (0.48 um in x, 0.42 um in y), and global routing reduces those layers by 30%. Fillers without decaps are placed before detailed routing. The routed block holds 315 cells besides the fillers (56 of them flip-flops) with 5,046 um² of cell area, 43% of its core, in a die of 145.75 um square that leaves room for the power ring.

### Constraints

`flow/aurgate_logic.sdc` times the logic against its two clocks at 250 MHz. Every event time comes from the timing deck on the nominal die, counted from the opening of the T/H switches: the setup side from slow, where every event is latest, and each hold-side time from the least of the four corners. Each value names its corner in the file.

| Event | Time | Corner |
|---|---|---|
| Capture rises | 3.237 ns | slow |
| Strobe rises | 1.649 ns | slow |
| Boundary decision at 1 LSB | 1.292 ns | slow |
| Group comparator at 0.1 LSB clocked at the strobe decides | 2.938 ns | slow |
| Hold falls after capture | 0.375 ns | fast |
| Hold falls after the strobe | 2.267 ns | slow_cold |

| Port | Clock | Latest arrival (-max) | Earliest change (-min) |
|---|---|---|---|
| capture | capture, 4 ns, rising at 0 ns | | |
| strobe | strobe, 4 ns, rising 1.6 ns before capture | | |
| g[31:0], bp[2:0], bn[2:0] | capture | 3.701 ns | 0.375 ns |
| bp[2:0], bn[2:0] | strobe | 3.643 ns | 2.267 ns |
| D[4:0], OVR, B[2:0] | capture | 1.0 ns (output delay) | 0 ns (output delay) |
| RST_N | none | 1.0 ns to every register, recovery included | not checked |

Each budget of a boundary rail holds only for the registers of its own clock, so the crossed pairs are false paths. The strobe registers' outputs cross to the capture registers in the 1.6 ns between the two edges, and that crossing is timed. RST_N is asynchronous, but its release must reach every register within a quarter period, or the first strobe after reset can be lost. The data inputs are driven by sg13g2_inv_1, the clocks have 50 ps edges and each output carries 10 fF. Setup and hold are derated by 5% (`set_timing_derate -early 0.95` and `-late 1.05`).

### Figures

After the flow, `flow/final_checks.tcl` reads the final database with the parasitics that the flow extracted (one RC corner), applies the SDC again, checks the antennas and writes the worst slack of every path group at each corner to `build/flow/final_timing.rpt`, with the worst paths in `final_paths.rpt`. The bench `flow` runs `make -s flow`, which does nothing while the build is current, and then reads the reports with `scripts/flow_report.tcl`. It fails when a report, a section or a count is missing, or when it cannot read a line.

| Figure | Meaning |
|---|---|
| violations | Routing violations left by the detailed router plus nets that break the antenna rule. The router's last count in `5_2_route.log` must equal the violations listed in `5_route_drc.rpt`, and the antenna count is that of the final check |
| setup_slack_ns | Worst setup, recovery or reset-release slack at the slow and fast corners |
| hold_slack_ns | Worst hold slack at the slow and fast corners |

The flow with the constraints above gave violations = 0, setup_slack_ns = 0.0886 and hold_slack_ns = 0.0937 (`make flow` in the clean-clone CI run of 2026-12-25 at 95360fe, read by the flow bench). The worst slack of each path group was:

| Corner | Check | capture | strobe | RST_N release |
|---|---|---|---|---|
| slow | setup | 0.326 ns | 0.292 ns | 0.089 ns |
| slow | hold | 0.094 ns | 2.121 ns | |
| fast | setup | 0.328 ns | 0.350 ns | 0.628 ns |
| fast | hold | 0.136 ns | 2.194 ns | |

### Netlist on transistors

`make logic-cells` writes the routed block with OpenROAD's `write_cdl` and the kit's CDL to `build/logic/aurgate_logic_cells.spice`, without the fillers, which hold no devices. The file holds the block as the subcircuit aurgate_logic with the flow's port names, and a wrapper aurgate_logic_cells with the macro's node names (g1 to g32, bp8 to bn24, rst_n, d0 to d4, ovr, b8 to b24, vddd and vss), which `spice/aurgate.spice` instantiates. Before the wrapper, each routed net gets one capacitor to VSS of its total capacitance in the flow's SPEF (`scripts/spef.tcl`), 350 nets and 0.778 pF in all. The power bench and `make test-logic-cells` therefore simulate the port buffers, the repair buffers, the clock trees and the wire loads as the flow left them, though not the wires' resistance. The test compares this netlist on transistors with the RTL in d_cosim.

## Model

The real-number model in `model/aurgate_model.sv` converts one sample at a time through the same comparators as the circuit. Icarus builds it for a resolution N and a group size G, which are 5 and 8 for Aurgate (32 group comparators, boundaries at 8, 16 and 24). A 6-bit version runs from the same source with a parameter file of 64 thresholds.

Each sample is taken at the falling clock edge plus the aperture time, and the boundary latches see

    v_boundary = vin + offset_boundary + gain_boundary * vin - slope * tau_boundary * exp(-t_boundary / tau_boundary)

where slope is dvin/dt at the sampling instant. The group latches see the same expression with the group figures. The offset and gain are the track-and-hold error at each kind of latch's clock time, droop included, and the last term is the preamp still settling from the track phase.

Boundary comparator k has the threshold V0 + (word - WORD0) * STEP for its trim word. Every decision adds its own Gaussian term of rms noise_v, drawn from the run's seed. A boundary's decision time is read from the decision table at its overdrive |v_boundary - threshold|. The table is interpolated in log(overdrive), extrapolated below its smallest entry from its two smallest entries, and held at its largest entry's time above it. A boundary that decides after strobe_s is undecided at the strobe, and one that decides after 2.75 ns is undecided at capture as well. Capture is 3.0 ns after the switches open and the hold edge 0.25 ns after them, which gives the 2.75 ns. A latch with no overdrive never decides.

The count of boundaries decided high selects the group, and only that group's comparators decide. The encoder is the logic's rule written for any N and G:

1. The lowest boundary undecided at the strobe or at capture gives its own code.
2. The selected group takes a three-bit majority vote with a 1 below it and a 0 above it.
3. The code is G times the group plus the ones of the vote.
4. The top comparator of the top group sets the overrange flag, which forces code 2^N - 1.

The encoder is also a function, `aurgate_model_pkg::encode`, and the logic testbench takes its expected codes from it.

### Parameter file

A parameter file holds one record a line, and `#` starts a comment. Every key is given exactly once, except those marked as lines, and the runner stops with a message that names the file and line when a key is missing, unknown or repeated, when a record has the wrong number of values, or when a value is not a number.

| Key | Values | Meaning |
|---|---|---|
| resolution | N | Bits, 2 to 7 |
| group_size | G | Comparators a group, which must split the range into two groups or more |
| lsb_v | V | One LSB, used in the run's report of threshold spread |
| threshold | K V | Lines, K = 1 to 2^N. Static threshold of group comparator K (differential, own offset included), ideally (K - 2^(N-1)) LSB. K = 2^N is the overrange comparator |
| boundary | K V0 WORD0 STEP_V | Lines, one for each multiple K of G below 2^N. Threshold at trim word WORD0 and its change a code |
| trim | K WORD | Lines, the word (0 to 7) applied to boundary K |
| hold_boundary, hold_group | OFFSET_V GAIN | Held error at the boundary and the group latch times |
| lag_boundary, lag_group | TAU_S T_LATCH_S | Preamp output time constant and latch clock time after hold. The model bench measures the lag itself and gives it as TAU_S with T_LATCH_S = 0 |
| aperture_s | A | Sampling instant after the falling clock edge |
| strobe_s | S | Strobe edge after the hold edge |
| decision | OD_V T_S | Lines, two or more. Boundary latch decision time from the hold edge at that overdrive |
| noise_v | SIGMA | Comparator input-referred noise, rms |

### Running the model

You run the model through `scripts/model.tcl`, which benches can source (procedures `model::ramp`, `model::sine` and `model::sndr`) or which you can call from the shell:

    tclsh scripts/model.tcl ramp FOLDER PARAMETERS INPUTS
    tclsh scripts/model.tcl sine FOLDER PARAMETERS SAMPLES CYCLES AMPLITUDE SEED

The runner compiles the model into FOLDER once for each N and G, and again when the source is newer than the build.

In ramp mode each comparator sees its own held input, with no noise, hold error or lag, as in the transistor transitions bench. The inputs file holds one line a comparator, `NAME V1 ... Vn` with NAME g1 to g32, b8, b16 or b24. A group comparator gives 1 above its threshold, and a boundary gives 1 when it has decided high by capture. The decisions are returned and written to `ramp_decisions.txt`, and the caller takes the transitions with `measure::transition`.

In sine mode the whole model converts the coherent sine vin = AMPLITUDE * sin(2 pi CYCLES n / SAMPLES + pi / SAMPLES), one sample every 4 ns, with noise. The half-step phase keeps every sample off zero and off the peaks. The codes are returned and written to `sine_codes.txt` with their overrange flags. `model::sndr` (from `scripts/spectrum.tcl`) gives the SNDR of a coherent record without a window. It counts the signal bin as signal and every other bin except DC as noise and distortion, and it needs a record whose length is a power of two.

The tests in `tests/test_model.tcl` run these records through the model on 999 cycles in 4096 samples at 0.3 V amplitude, and hold each figure within 0.5 dB.

| Record (model) | SNDR |
|---|---|
| Ideal 5-bit quantiser | 31.64 dB |
| Centre ladder segment at a quarter of its width, no mismatch | 25.21 dB |
| Ideal 6-bit quantiser | 37.70 dB |

### model bench

The model bench (`benches/model.tcl`) runs at the slow corner on three dice. It measures the model's parameters on transistors, then compares the model with the transistors and runs the sine.

1. The whole analog core (spice/aurgate_core.spice) runs five short transients on the die's own T/H, clock buffer and preamps: static inputs at -0.15, 0 and +0.15 V, and two input ramps of 0.05 V/ns, rising and falling, that cross zero near the sampling instant. The static runs give the held error at the boundary latch time (20 ps before hold rises) and at the group latch time (1.2 ns after the switches open) as an offset and a gain. The ramps give the aperture (`measure::aperture`) and the lag of the boundary and group preamps at threshold 16, read on their outputs and referred to the input by the preamp gains from step 3 (`measure::lag`). The boundary preamp's lag is read when its latch fires. In this core every group is clocked and its latch fires soon after hold, so the group preamp's lag is read 100 ps after the switches open and again 20 ps before hold, and carried along the decay between those two readings to the group clock of the gated converter (hold plus the boundary decision time at 1 mV from step 5). The model takes each lag as TAU_S with T_LATCH_S = 0, and a lead as no lag.
2. The transitions netlist of the transitions bench (`scripts/comparators.tcl`), with the core's strobe replica beside it, runs in one ngspice session. Its inputs follow a swept source that moves every differential input at a fixed common mode. A DC sweep of 2 mV steps over ±50 mV at 1.2 V and 27 C, with every word at code 0 and then at code 7, gives each boundary's static threshold and trim step. The word nearest zero offset is picked from those, as the production trim would.
3. At the corner, with those words, a DC sweep gives the static threshold of all 35 comparators (the zero crossing of each preamp's output) and each preamp's gain at its own threshold.
4. `.noise` on comparators g12 and b16 at their thresholds, with Sparse 1.3 (the session never uses KLU), integrates the preamp's output noise from 100 kHz to 100 GHz and refers it to the input by the gain. The larger of the two is the model's noise_v. The latch's own noise is not in it, because `.noise` sees only the preamps in their operating point, and it is an estimate.
5. One transient ramps every comparator at once, 15 steps of 1 mV centred on its own static threshold rounded to 0.5 mV, and gives the transistor transitions by the rail at each capture edge, as in the transitions bench. On the same transient the bench reads the strobe replica's edge after hold, and the time from hold to the rail that rose for every boundary decision, which is fitted with the regeneration law t = t1 - tau ln(overdrive / 1 mV) (`measure::regeneration`) over the overdrive from the static threshold. The model's decision table holds that law at 0.1 to 20 mV.

The parameter file `model_params.txt` in the run folder takes its thresholds from steps 2 and 3 and the block figures from steps 1, 4 and 5, never from the transitions of step 5. The model then runs the same ramp (ramp mode), and transition_rms_lsb is the rms of the model's minus the transistors' transitions over the 35 comparators in LSB. Last, the model converts 4096 samples of a 999-cycle full-scale sine (0.3 V) with the die's seed, and sndr_db is its SNDR, which includes the comparator noise estimate. The bench also prints every block figure with its unit, and writes `decision_points.txt` and `sine_codes.txt` for the datasheet's plots.

## Design decks

These run by hand with `signoff sim` and no row reads them.

| Deck | What it prints |
|---|---|
| timing | Hold, boundary decision at 1 LSB, strobe, group clock, group decision at 0.1 LSB, capture and reset, each from the switch opening, on the whole analog core |
| track_hold_error | Held minus input at -0.15, 0 and +0.15 V at the boundary decision and 1.2 ns after the switches open, the drift over the hold phase, and a full-scale step's error at the end of the track phase, on the whole analog core |
| trim_range | The boundary preamp's threshold at each trim code, the step and the range |
| clock_buffer_edges | Hold after the switches open, hold after capture, and the skew of track and trackb |
| latch_delay | The latch delay at 4, 2 and 0.2 mV |
| preamp_tran | Gain and time constant of the group and boundary preamps, each loaded by a latch in reset |
| track_hold_step, track_hold_static | The held value after a 0.4 V step and for a static input |
| preamp_boundary_offset | The untrimmed boundary preamp offset over 48 preamps |

## Production trim

`make trim` runs the tester's trim sequence on the whole converter at typical, 1.2 V and 27 C, and writes the trim table to `build/trim/trim_table.txt`. The target runs the command bench `production_trim` through `signoff sim` and then reads the tester logs that the bench leaves in `build/trim/run/spec/production_trim/typical/` with `scripts/production_trim.tcl`. No row reads the bench, and it does not run in CI. The converter runs with the logic in d_cosim, as in convert, and the sequence uses only the macro pins (the input, the trim words and B8, B16 and B24).

For every boundary and every trim word, the input ramps up as a staircase of one level a clock cycle while the other two words stay at code 4. The ramp of word c is centred on the ideal threshold (-150, 0 or +150 mV) moved by (c - 3.5) steps of 2.46 mV, where that word puts the transition of a comparator without offset, and runs 10 mV either side in steps of 1 mV. Any offset that the words can bring within half a step (9.8 mV) therefore leaves every word's transition inside its own ramp, and the transition is known to 0.5 mV. The tester reads the input and the boundary's B pin 2 ns into every cycle, and B then holds the decision on the sample taken two cycles earlier. A run ramps four words of one boundary in 88 cycles, with two lead and two tail cycles, and the six runs are separate ngspice processes, three at a time.

Each run leaves a tester log, `tester_boundary8_words0to3.txt` and so on, which holds these lines:

| Line | Content |
|---|---|
| `boundary 8` | The boundary, 8, 16 or 24 |
| `latency 2` | Cycles from a sample to the B read that holds its decision |
| `cycle word input_mv B8` | Column names, with the boundary's B pin |
| `14 4 -146.812 1` | One line a cycle from cycle 0: the word being ramped (`-` in the lead and tail cycles), the input at the pins in mV and the B read |
| `end` | Last line |

The parser pairs the input of each ramp cycle with the B read two cycles later. A word's transition lies midway between the last level read low and the level after it, and the word whose transition is nearest the ideal threshold is picked (the lower word if two are equally near). The table gives for each boundary the ideal threshold, the untrimmed word (4, offset-binary zero), the transition at that word (before_mv), the picked word and its transition (after_mv), all in mV of differential input.

The parser fails and writes no table when a log stops without its end line or before the B read of its last samples, holds a line that it cannot read, or ramps the input downwards. It also fails when B is already high at the bottom of a ramp or still low at its top, which means that the offset lies beyond the ramps, and when a word of a boundary has no ramp or has ramps in two logs. Any old table is removed first.

The first run of `make trim` (schematic netlists with the detector slice extracted from its layout, the nominal die without mismatch) gave this table:

| Boundary | Ideal threshold (mV) | Transition at word 4 (mV) | Picked word | Transition after trim (mV) |
|---|---|---|---|---|
| 8 | -150.00 | -149.31 | 4 | -149.31 |
| 16 | 0.00 | 0.73 | 4 | 0.73 |
| 24 | 150.00 | 151.75 | 3 | 148.33 |

Between neighbouring words the transitions moved by 2.43 to 2.49 mV, except from word 2 to word 5 of boundary 24 (1.51, 3.42 and 1.50 mV). The offset of that boundary lies almost exactly on a ramp level, so each of those readings lands 0.5 mV to one side or the other. Its words 3 and 4 read -1.67 and +1.75 mV from the threshold and are nearly equally good, and the ramp step decides between them.
