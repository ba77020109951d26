# Benches

Every bench feeds the circuit from real source impedances with real edges. The input is driven differentially around 0.2 V through 50 ohm on each side, the references through 2 ohm, the clock through 50 ohm with 50 ps edges, and static pins through 100 ohm. Supplies are at the corner's vdd unless a bench says otherwise. The sign-off tool supplies the kit models, the corner, the mismatch seed and the leaf-cell netlists, and the detector slice from its extracted layout. Each bench includes the SPICE levels above from `spice/`, and skips the slice's own level when the sign-off supplies the slice.

## Bench trim

The benches that need trimmed boundary comparators trim them on their own die at 1.2 V and 27 C. The input is held half a trim step above a boundary's ideal threshold while its word steps through the eight codes, one a cycle. A code raises the threshold by (code - 3.5) steps of 2.46 mV, so the highest code whose decision is still high leaves the threshold nearest the ideal one, within half a step. A word that gives no high decision, or a high one at every code, is beyond the trim range; the end code is taken and the bench says so. The guard then holds the input at each threshold, reads each boundary preamp's output at 1.2 V and 27 C, takes an operating point at the corner and reads the outputs again at 1.2 V and 27 C. A move of more than 10 uV fails the run, because it would mean that the corner change drew a new die.

Runs of the sign-off that would simulate the same trim share it. The trim happens at 1.2 V and 27 C on the corner's process and passives, so the ramp and the sine runs of convert at one corner, and the runs at slow and slow_cold of the same die, trim the same circuit in the same way. `bench::shared` keys a simulation by its deck with every included file's text in place (comments and blank lines left out, only the temperature that is simulated, and a run setting that the deck does not use, such as sine, left out), together with the contents of every other file that the deck names by its full path, such as the kit's model files and the logic's compiled simulation. The first run of a key simulates it and keeps its log under `build/shared_runs/`; a run that finds the same simulation under way waits for its log, and any later run takes the kept log, writes it to its own folder and reads it for simulator errors like its own. A run that takes a kept log prints trim_shared = 1 and no trim cost. A failed simulation leaves no log behind, and a run that has looked 450 times, 2 s apart, without finding the log simulates the trim itself.

## convert

The whole converter runs with the logic in d_cosim. d_cosim runs only the first analysis of an ngspice process and can hang on a `reset`, so the bench runs three processes that draw the same die from the header's seed.

1. The trim at 1.2 V and 27 C, one boundary after the other on the shared input, read at the B8, B16 and B24 pins two capture edges after each sample.
2. The record at the corner with the picked codes: the 128-sample ramp from -0.31 V to +0.31 V (sine = 0), or 64 samples of the 999/4096 full-scale sine at 60.97 MHz followed by twelve falling cases (sine = 1). In each falling case the input falls at the sine's peak slope (0.115 V/ns) through the sampling instant and lands 0.5, 0.75, 1.25 or 1.5 LSB below boundary 8, 16 or 24.
3. The guard, without the logic.

A sample's code is read 9 ns after its sampling edge. The ideal code comes from the same waveform formula as the deck's sources, at one aperture delay fitted per run on a 5 ps grid between -0.5 and +1.0 ns to the smallest worst error. The bench prints code_error_lsb (every sample, falling cases included), falling_code_error_lsb, aperture_ns, the trim codes and the cost of each transient, and writes the record to `codes.txt` in its run folder. `option klu` and `option xtrtol=7` are set, the second because d_cosim's XSPICE devices otherwise make ngspice cut trtol from 7 to 1.

## transitions

The ladder, the bias, the clock buffer (with the track-and-hold as its load), the detector and the four comparator groups run in one ngspice process, with every group clocked. Each of the 35 comparators has its own input through 100 ohm into 8 fF, offset by its own threshold from a common ramp. The bench trims the three boundaries at once, reading their rails, and then ramps every comparator at once by 35 steps of 1 mV (0.05 LSB) at the corner. At typical, where the trim conditions and the corner are the same, it also ramps the boundaries once at code 4 for the untrimmed offset, in a second ngspice process that holds the same netlist without the four groups; a group decides only after the boundaries in each cycle. A decision is read at the capture edge of each cycle. The bench keeps ngspice's Sparse solver, because KLU made this netlist 2.8 times slower.

Code edges follow the encoder's rule, the lower of the boundary comparator's and the repeated group comparator's transition at thresholds 8, 16 and 24. DNL uses the endpoint LSB of edges 1 and 31. The bench prints dnl_lsb twice (largest and smallest), missing_codes, boundary_offset_mv for each boundary after trim, untrimmed_offset_rms_mv (typical only) and comparator_sigma_mv (the 32 group comparators), and it lists the group comparator offsets on stderr.

## preamp

A DC sweep of the 32 group preamps on the ladder finds each preamp's zero crossing, and offset_rms_mv is their rms distance from the ideal thresholds.

## detector

The clock buffer, track-and-hold, ladder, bias, the whole detector (the drawn slice, boundary 24 and the gates of groups 0, 2 and 3), eight latches on the slice's group clock (gclk1) and eight on gclk2, and the 32 group preamps as the track-and-hold's load. DC sweeps find the transitions of boundaries 8, 16 and 24 from their preamps' balance. The input is then placed 2 mV inside each edge of the slice's quarter, held and slewing at the sine's peak slope into the sampling instant from either side, and 2 mV inside each edge of quarter 2, held. The bench measures in the first clock cycle, after a static input from the start. Each case moves a shift of its input until the held value, read just before hold rises, lies within 0.1 mV of its goal in a whole run; the runs that may still be more than 2 mV off only aim, and stop 0.2 ns after hold rises. A held case starts at no shift and a slewing one at the shift that the last case of its slope needed, and the bench prints how many runs each case took. A case still off its goal after five runs counts as a group clock that never rose. The first run, held 2 mV above boundary 8, also gives the switch opening and the hold edge. The DC sweeps step 0.5 mV and interpolate the balance point. delay_ns is the time from the rising edge of hold to the rising edge of the group clock, and a group clock that never rises counts as 3 ns. The same deck runs in the slice's own configuration, which supplies the leaf cells around the slice from their netlists.

## power

The whole converter with the logic as its synthesised kit cells on transistors, the trim words at code 4 and a 32-sample full-scale sine after 4 cycles of lead, once with GATE_EN high and once low, as two ngspice processes. The record was 48 samples; one run at typical (`signoff sim`, 2026-12-23, schematic with the extracted slice) that averaged both the first 32 and all 48 samples gave a bank ratio of 37.00% against 37.14% and a total power of 10.588 mW against 10.581 mW, because with gating one group is clocked in every cycle whatever the input, so 32 samples were kept. The power of each supply and reference is its voltage times its average current over the record. The bench prints power_mw and each supply's share with gating, defeated_power_mw, bank_ratio_pct (VDDL with gating over VDDL with every group clocked, leakage included in both) and saving_pct.

## startup

The bias cell, a replica group preamp whose supply runs through an ammeter, and every other tail on PBIAS. VDDA ramps from 0 V to the corner's supply in 10 us. tail_error_pct compares the replica's current 1 us after the ramp with its current at 40 us.

## logic

The Icarus testbench of the logic with its reference model, and the reset test, which fails on any unknown output after reset.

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
