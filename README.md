# Aurgate

Aurgate is a 5-bit, 250 MS/s flash ADC hard macro on IHP SG13G2 for the baseband of an impulse-radio UWB receiver. Three boundary comparators decide which quarter of the 0.6 Vpp differential range holds the held sample, and range gates then clock only the group of eight latched comparators that covers that quarter. In a conversion 11 of the 35 latches fire, so the comparator bank draws a fraction of the power of a flash converter that clocks every latch.

```
              REFP REFN                  VDDA            VDDL                         VDDD
                |    |                    |               |                            |
INP --+--[track_hold]--+--> 3 x preamp_boundary --> 3 x latch --+--> range_gate x4 --gclk[3:0]
INN --+                |      ^ T8/T16/T24[2:0]                 | bp, bn [2:0]                |
                       +--> 32 x preamp ---------> 32 x latch <-+---------------------------- gclk
                 [ref_ladder] taps 1..31              | g[31:0]                               |
CLK --[clock_buffer]-- track, hold, capture ----------+-----------> [aurgate_logic] --> D[4:0], OVR, B[2:0]
                 strobe: replica latch on taps 30.5/30 + range gate, clocked by hold
```

The analog blocks are sg13_lv transistors, rppd resistors and MIM capacitors. Leaf cells are xschem schematics in `xschem/`, the levels above are SPICE subcircuits in `spice/`, and the logic is SystemVerilog in `rtl/`.

## Results

All figures below come from one clean-clone CI run of 2026-12-23 on two cores, at commit 4b1ec71 (`signoff run signoff/aurgate.toml` and `signoff run signoff/detector_slice.toml` after `make test`), except the timing table, which comes from the timing deck run with `signoff sim` at commit e405d86. The circuits, the layout script and the timing deck are the same at both commits; only the benches' cost changed between them. Every converter bench simulates the netlist extracted from the drawn detector slice (boundaries 8 and 16 and the range gate of group 1) and the schematic of every other block; the source column says which part a figure reads. Offsets are after trim unless the row says before trim. The trim is picked at 1.2 V and 27 C on each die.

| Row | Limit | typical | slow | slow_cold | fast | Source | Result |
|---|---|---|---|---|---|---|---|
| Worst code error, 128-sample ramp and 61 MHz sine with 12 falling cases (conversion, conversion_typical) | 1 LSB | 1 | 1 | 1 | 1 | extracted slice, schematic rest | met |
| DNL after trim, 4 samples a corner | ±0.7 LSB | -0.64 to +0.59 | -0.64 to +0.59 | -0.59 to +0.54 | -0.64 to +0.65 | extracted slice, schematic rest | met |
| Missing codes after trim, 4 samples a corner | 0 | 0 | 0 | 0 | 0 | extracted slice, schematic rest | met |
| Boundary offset after trim, 4 samples a corner | ±4 mV | -1.5 to +1.5 | -1.5 to +1.5 | -1.5 to +0.5 | -1.5 to +0.5 | boundaries 8 and 16 extracted, 24 schematic | met |
| Boundary offset before trim, rms of three, mean of 4 samples (stretch) | none | 2.34 mV | | | | as above | reported |
| Group preamp offset, rms over 32, mean of 8 samples | 2.5 mV | 2.13 mV | | | | schematic | met |
| Hold edge to group clock at 2 mV overdrive, held and slewing (detector_delay) | 1.5 ns | 0.76 to 0.86 | 1.27 to 1.43 | 1.15 to 1.30 | 0.50 to 0.60 | extracted slice; the same in both configurations | met |
| Bias start-up, tail current error 1 us after a 10 us supply ramp | ±1% | 0% | 0% | 0% | 0% | schematic | met |
| Comparator bank power with gating, share of ungated | 40% | 37.0% | | | | extracted slice, schematic rest, logic on kit-cell transistors | met |
| Total power at 250 MS/s and 1.2 V | 11 mW | 10.59 mW | | | | as above | met |
| Total power, stretch | 5.5 mW | 10.59 mW | | | | as above | missed (stretch) |
| Logic bench failures and unknown outputs after reset | 0 | 0 and 0 | | | | RTL in Icarus | met |
| Model SNDR and model agreement | 28.5 dB, 0.2 LSB | not built | | | | | in signoff/pending |
| Logic flow violations and slack | 0 | not built | | | | | in signoff/pending |

The drawn slice, signed off alone by signoff/detector_slice.toml, is DRC clean, matches LVS, and meets detector_delay at every corner on its extracted netlist (1.43 ns worst, at slow). Its area is 4715.6 um2 (51.0 by 92.5 um) with 561 fF of extracted wiring capacitance, and its planted layout fault (drain wires of one common-centroid pair crossed) fails LVS.

![Detector slice layout](doc/detector_slice.png)

With gating the converter draws 10.59 mW at typical, averaged over a 32-sample full-scale sine: VDDA 7.37 mW, VDDC 0.94 mW, VDDL 1.61 mW, VDDD 0.58 mW with the logic as kit cells on transistors, REFP 0.09 mW and REFN -0.01 mW. With every group clocked it draws 13.43 mW.

![Code against input](doc/ramp_typical.png)

The plot is the 128-sample ramp at typical, from `make demo` in a clean clone on 2026-12-23 at commit e405d86, whose circuits are those of this run (extracted slice, schematic rest), drawn by `scripts/demo.tcl` from the convert bench's record.

### Timing

Timing deck, `signoff sim signoff/aurgate.toml timing --corner ...` on 2026-12-23, extracted slice and schematic rest. Every time is from the switch opening. The boundary decision is that of boundary 16 at 1 LSB overdrive, the group decision that of a group comparator at 0.1 LSB. The strobe spare is the share of the strobe delay left after the boundary decision; the setup spare is capture minus the group decision.

| Event | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| hold rises | 0.29 ns | 0.43 ns | 0.36 ns | 0.22 ns |
| boundary decision at 1 LSB | 0.83 ns | 1.35 ns | 1.21 ns | 0.57 ns |
| strobe | 0.98 ns | 1.56 ns | 1.49 ns | 0.68 ns |
| group clock | 0.97 ns | 1.57 ns | 1.43 ns | 0.67 ns |
| group decision at 0.1 LSB | 1.58 ns | 2.66 ns | 2.37 ns | 1.06 ns |
| capture | 2.89 ns | 2.84 ns | 2.84 ns | 2.92 ns |
| reset (hold falls) | 3.48 ns | 3.73 ns | 3.61 ns | 3.36 ns |
| strobe spare | 21.3% | 18.8% | 24.9% | 24.5% |
| setup spare | 1.31 ns | 0.18 ns | 0.47 ns | 1.86 ns |
| reset after capture | 0.59 ns | 0.88 ns | 0.77 ns | 0.44 ns |

### Dice and crossings

`make convert-dice` ran the convert bench on seeds 1 and 2 and the nominal die at typical and slow_cold, ramp and sine: all 12 runs read 1 LSB (doc/convert_dice.md). `make crossings` ran the design decks at six crossings of the specification's ranges (doc/crossings.md): every deck ran, and two misses are listed there and below.

### Known misses and limits

- At the crossing of fast transistors, 1.32 V and 0 C with the high passives, one slewing detector case (2 mV below boundary 16, input falling at 115 mV/ns) clocks the wrong group, because hold comes after less than two time constants of the boundary preamp. The locked corners pass. Not mended (doc/crossings.md).
- The held value's signal-dependent error is 3.0 mV at fast (3.1 and 5.1 mV at the fast, high-passives crossing) against the 1 mV design target; it is met at typical and slow_cold and 1.7 mV at slow.
- Comparator sigma is 1.36 to 2.86 mV over the 16 dice against a 2.5 mV design target; DNL is inside ±0.7 LSB on every die.
- The group latches and the strobe replica are not drawn; they carry the wire loads extracted from the drawn latch.
- The whole CI took 167.3 CPU minutes and 92.2 minutes wall in a clean-clone run held to two cores (doc/cpu.md), within the 200 CPU-minute limit and the 170 that leave 15% spare, but with only 2.7 minutes to go; the same benches' CPU time moved by 20 to 33% between runs on this machine.

## Using the macro

| Pin | Direction | Function |
|---|---|---|
| INP, INN | in | Differential input, 0.6 Vpp full scale around 0.2 V |
| REFP, REFN | in | Ladder references, 0.35 V and 0.05 V, through 2 ohm or less |
| CLK | in | 250 MHz sample clock, high for 1 ns (track) |
| T8[2:0], T16[2:0], T24[2:0] | in | Boundary comparator trim words, offset binary |
| GATE_EN | in | 1 clocks the selected group only, 0 clocks every group |
| RST_N | in | Logic reset, active low |
| D[4:0], OVR | out | Output code and overrange flag, two capture edges after the sample |
| B8, B16, B24 | out | Captured boundary decisions, with the latency of D, for production trim |
| VDDA, VDDC, VDDL, VDDD, VSS | supply | Preamps and bias, clock buffer, comparator bank, logic, ground |

One LSB is 18.75 mV differential. The ideal code is floor(vdiff / LSB) + 16, clamped to 0 to 31, and OVR is set above the top threshold. The sample is taken when the track-and-hold switches open after the falling edge of CLK. The logic captures the comparator outputs on the rising edge that ends the hold phase.

A trim word moves its boundary comparator's threshold by (code - 3.5) steps of about 2.46 mV, higher codes raising it: there is no exact zero, code 4 raises the threshold by half a step (+1.23 mV at typical) and code 3 lowers it by half a step. The range is ±8.55 to ±8.68 mV and the step 2.44 to 2.48 mV at the four corners (trim_range deck). The benches pick the trim at 1.2 V and 27 C by holding the input half a step above each threshold and stepping the word through its eight codes, read only at the B pins.

## Commands

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim, xschem, Magic, KLayout's Python module, Icarus Verilog, Yosys with read_slang, Tcl with tcllib, make, patch, gnuplot for the demo plot, and the sign-off command `signoff`. `scripts/install.sh` installs the Debian packages among them and checks every tool; `make demo`, `make check` and .ci/run all start with it. The project's sign-offs are `signoff run signoff/aurgate.toml` and `signoff run signoff/detector_slice.toml`, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make demo` | Converts the 128-sample ramp at typical and writes `build/demo/ramp.png`, code against input (`tclsh scripts/demo.tcl FILE` plots an existing record) |
| `make check` | Builds everything, runs the tests (`make test`) and both sign-offs whole |
| `make test` | The measurement, bench-helper, logic, install and table tests, ending with one line `N passed, N failed` |
| `make layout` | Draws the detector slice with `layout/detector_slice.tcl` in Magic into build/layout/detector_slice.gds |
| `make layout-png` | Renders the slice to a PNG like doc/detector_slice.png |
| `make convert-dice` | Convert on two fixed seeds and the nominal die at typical and slow_cold (about two CPU hours, not in CI) |
| `make crossings` | The design decks at the corner crossings (not in CI) |
| `signoff sim signoff/aurgate.toml BENCH --corner typical` | One bench at one corner while you work |

The sign-off benches are `convert` (whole converter, ramp and 61 MHz sine with falling cases), `transitions` (all 35 comparators, DNL and boundary offsets), `preamp` (group preamp offset), `detector` (hold edge to group clock), `startup` (bias start-up) and `power` (gated and then with every group clocked). The design decks (timing, track_hold_error, trim_range, preamp_tran, latch_delay, clock_buffer_edges and others) are listed in signoff/aurgate.toml. They are described in doc/benches.md.

## Departures from the plan

- The clock buffer no longer gives the strobe. It comes from a replica of the boundary path in spice/aurgate_core.spice, a latch comparing ladder tap 30.5 with tap 30 and a range gate, clocked by hold and fed from VDDC, so that it slows down with the boundary latches.
- The ladder has a port TS at tap 30.5, which splits its top segment in two, for the strobe replica.
- The latch has no PMOS half in its flip-flop, so that it regenerates at 1.08 V and 0 C.

## Documents

- doc/benches.md: how each bench drives the circuit and computes its figures
- doc/design_review.rst: the design review findings and where each is covered
- doc/failures.md: design failures met on the way, with cause and fix
- doc/cpu.md: simulation cost of each bench and of the whole CI
- doc/crossings.md and doc/crossings_results.md: the design decks at the corner crossings
- doc/convert_dice.md: conversion on fixed seeds
