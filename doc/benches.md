# Benches

Every bench feeds the circuit from real source impedances with real edges. The input is driven differentially around 0.2 V through 50 ohm on each side, the references through 2 ohm, the clock through 50 ohm with 50 ps edges, and static pins through 100 ohm. Supplies are at the corner's vdd unless a bench says otherwise. The sign-off tool supplies the kit models, the corner, the mismatch seed and the leaf-cell netlists, and each bench includes the SPICE levels above from `spice/`.

## convert

The whole converter runs with the logic in d_cosim. The bench runs four ngspice processes, because d_cosim runs only the first analysis of a process and can hang on a `reset`. Every process draws the same die from the header's seed.

1. The untrimmed ramp, at 1.2 V and 27 C with every trim word at code 4: 21 steps of 2 mV across each boundary threshold in turn. The transition of each boundary is read at the B pins, and the trim code is computed from the nominal step of 2.37 mV a code.
2. The confirming ramp with the computed codes: 13 steps of 1 mV across each threshold.
3. The record at the corner: the 128-sample ramp from -0.31 V to +0.31 V (sine = 0), or 64 samples of the 999/4096 full-scale sine at 60.97 MHz (sine = 1).
4. The guard, without the logic: each boundary preamp's output with the input held at its threshold at 1.2 V and 27 C, then an operating point at the corner, then the same outputs at 1.2 V and 27 C again. The run fails if one moved by more than 10 uV.

A sample's code is read 9 ns after its sampling edge, two capture edges later. The ideal code is taken at one aperture delay, fitted per run within 0 to 0.5 ns on a 5 ps grid to the smallest worst error. The bench prints code_error_lsb, aperture_ns, the trim codes and the untrimmed and trimmed offsets, and writes the record to `codes.txt` in its run folder.

## transitions

The ladder, the bias, the clock buffer (with the track-and-hold as its load), the detector and the four comparator groups run in one ngspice process, with every group clocked. Each of the 35 comparators has its own input through 100 ohm into 8 fF, the track-and-hold's source impedance and its share of the hold capacitance, offset by its own threshold from a common ramp. The bench trims at 1.2 V and 27 C as convert does, but reads the boundary rails directly, and then ramps every comparator at once by 65 steps of 0.5 mV at the corner. A decision is read at the capture edge of each cycle.

Code edges follow the encoder's rule, the lower of the boundary comparator's and the repeated group comparator's transition at thresholds 8, 16 and 24. DNL uses the endpoint LSB of edges 1 and 31. The bench prints dnl_lsb twice (largest and smallest), missing_codes, boundary_offset_mv for each boundary after trim, untrimmed_offset_rms_mv (the three boundaries at code 4) and comparator_sigma_mv (the 32 group comparators).

## preamp

A DC sweep of the 32 group preamps on the ladder finds each preamp's zero crossing, and offset_rms_mv is their rms distance from the ideal thresholds.

## detector

The clock buffer, track-and-hold, ladder, bias, the detector slice with eight latches on its group clock, and the other 33 preamps as the track-and-hold's load. A DC sweep finds the slice's own transitions from its preamps' balance. The input is then placed 2 mV above the lower transition and 2 mV below the upper one, each held and slewing at the 61 MHz sine's peak slope (0.115 V/ns) into the sampling instant from either side, with a second pass that corrects the held value. delay_ns is the time from the rising edge of hold to the rising edge of the group clock, and a group clock that never rises in the hold phase counts as 3 ns.

## power

The whole converter with the logic as its synthesised kit cells on transistors, the trim words at code 4 and a 48-sample full-scale sine, once with GATE_EN high and once low. The power of each supply and reference is its voltage times its average current over the record. The bench prints power_mw and each supply's share with gating, defeated_power_mw, bank_ratio_pct (VDDL with gating over VDDL with every group clocked, leakage included in both) and saving_pct.

## logic

The Icarus testbench of the logic with its reference model, and the reset test, which fails on any unknown output after reset.
