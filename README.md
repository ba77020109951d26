# Aurgate

Aurgate is a 5-bit, 250 MS/s flash ADC hard macro on IHP SG13G2 for the baseband of an impulse-radio UWB receiver. Three boundary comparators decide which quarter of the 0.6 Vpp differential range holds the held sample, and range gates then clock only the group of eight latched comparators that covers that quarter. In a conversion 11 of the 35 latches fire, so the comparator bank draws a fraction of the power of a flash converter that clocks every latch.

```
              REFP REFN                  VDDA            VDDL                         VDDD
                |    |                    |               |                            |
INP --+--[track_hold]--+--> 3 x preamp_boundary --> 3 x latch --+--> range_gate x4 --gclk[3:0]
INN --+                |      ^ T8/T16/T24[2:0]                 | bp, bn [2:0]                |
                       +--> 32 x preamp ---> 32 x latch_group <-+---------------------------- gclk
                 [ref_ladder] taps 1..31              | g[31:0]                               |
CLK --[clock_buffer]-- track, hold, capture ----------+-----------> [aurgate_logic] --> D[4:0], OVR, B[2:0]
                 strobe: replica latch on REFP/tap 26 through RC filters + three range gates, clocked by hold
```

The analog blocks are sg13_lv transistors, rppd resistors and MIM capacitors. Leaf cells are xschem schematics in `xschem/`, the levels above are SPICE subcircuits in `spice/`, and the logic is SystemVerilog in `rtl/`.

## Status

The clean-clone CI run of 2026-12-25 at 95360fe (doc/datasheet.md, Results) ended SIGNOFF PASS for both the converter and the detector slice. Every locked row is met there, on the netlist extracted from the drawn detector slice and the schematic of every other block, with the logic through the stock OpenROAD flow, and so are the project's own rows. The stretch row on total power (5.5 mW) is missed. The whole CI took 374.2 CPU minutes and 69.8 minutes on eight cores, over the 200 CPU-minute budget (signoff/pending, doc/cpu.md). The boundary offset after a typical trim holds ±4 mV at the twelve supply, temperature and process crossings outside CI as well (doc/crossings.md). Each figure below comes from that run, except the convert-dice line (`make convert-dice` at 273cde9, before the bias loop and the latch change). The group preamp is not drawn yet, so its own configuration does not run (signoff/pending).

| Figure | Limit | Result | Source |
|---|---|---|---|
| Worst code error, ramp and 61 MHz sine, every corner | 1 LSB | 1 LSB | extracted slice, schematic rest, logic in d_cosim |
| The same on two more mismatch seeds at typical and slow_cold (`make convert-dice`) | 1 LSB | 1 LSB in 12 of 12 runs | as above |
| DNL after trim, every corner, 4 dice | ±0.7 LSB | -0.53 to +0.60 LSB | as above, logic not simulated |
| Widest comparator hysteresis on a ramp up and down, slow, 3 dice (the project's own row) | 4 mV | 2 mV | as above |
| Hold edge to group clock at 2 mV | 1.5 ns | 1.41 ns worst, at slow | extracted slice |
| Strobe paths that never fire, 30 paths, every corner | 0 | 0 | extracted slice, schematic rest |
| Strobe after the boundary decisions at 1 LSB, worst of 30 paths | 20% | 25.5% at slow | as above |
| Capture after a group decision at 0.1 LSB clocked at the strobe, worst of 30 paths | 0 ns | 0.09 ns at slow | as above |
| Comparator bank power with gating, share of ungated | 40% | 38.6% | extracted slice, schematic rest, routed logic with its wire loads |
| Total power at 250 MS/s, 1.2 V, typical | 11 mW | 10.20 mW | as above |
| Boundary offset at fast transistors, 1.32 V and 85 C, trim picked at typical, 37 dice | ±4 mV | -2.25 to +1.75 mV | boundaries 8 and 16 extracted, 24 schematic |
| Model SNDR, 999/4096 sine, slow, 3 dice | 28.5 dB | 30.74 to 31.00 dB | model, parameters from transistors |
| Model against transistor transitions, rms | 0.2 LSB | 0.074 to 0.083 LSB | as above |
| Logic flow violations, setup and hold slack at slow and fast | 0, 0 ns, 0 ns | 0, 0.089 ns, 0.094 ns | routed logic |

The datasheet, doc/datasheet.md, gives the pins, timing, trim procedure and table, every row at every corner with its source and run, power by supply, area, plots and what is not met.

## Commands

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim, xschem, Magic, KLayout's Python module, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl with tcllib, make, patch, gnuplot for the plots, and the sign-off command `signoff`. `scripts/install.sh` installs the Debian packages among them and checks every tool; `make demo`, `make check` and .ci/run all start with it. The project's sign-offs are `signoff run signoff/aurgate.toml` and `signoff run signoff/detector_slice.toml`, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make demo` | Converts the 128-sample ramp at typical on transistors (extracted detector slice, schematic rest, logic in d_cosim) and writes `build/demo/ramp.png`, code against input; 19.5 minutes in a clean clone with an empty HOME on 2026-12-25 at a1430f7, builds included, beside two other `signoff sim` runs (`tclsh scripts/demo.tcl FILE` plots an existing record) |
| `make check` | Builds everything, runs the tests (`make test`) and both sign-offs whole |
| `make test` | The tests of the measurement code, bench helpers, model, spectrum, production trim parser, flow report parser, SPEF reader, strobe measures, logic, install step and tables, ending with one line `N passed, N failed` |
| `make flow` | Takes the logic in `rtl/` through the stock OpenROAD flow into build/flow, and `make logic-cells` writes its routed netlist as SPICE for the power bench |
| `make trim` | The production trim at typical and 27 C on the whole converter, reading only the pins, into build/trim/trim_table.txt (about 35 CPU minutes, not in CI) |
| `tclsh scripts/datasheet_plots.tcl build/signoff/aurgate` | Draws the datasheet's plots into doc/ from a whole sign-off run |
| `make layout` | Draws the detector slice with `layout/detector_slice.tcl` in Magic into build/layout/detector_slice.gds |
| `make layout-png` | Renders the slice to a PNG like doc/detector_slice.png |
| `make convert-dice` | Convert on two fixed seeds and the nominal die at typical and slow_cold (about two CPU hours, not in CI) |
| `make crossings` | The design decks at the corner crossings (not in CI) |
| `make boundary-crossings` | The boundary offset after a trim picked at typical, on eight dice at the twelve crossings of tt, ss and ff transistors, 1.08 and 1.32 V, and 0 and 85 C (about 150 CPU minutes, not in CI) |
| `signoff sim signoff/aurgate.toml BENCH --corner typical` | One bench at one corner while you work |

The sign-off benches are `convert` (whole converter, ramp and 61 MHz sine with falling cases), `transitions` (all 35 comparators, DNL and boundary offsets), `hysteresis` (all 35 comparators on a ramp up and down at slow, DNL and hysteresis), `strobe` (30 strobe paths of their own mismatch a corner: fired, early and late spare, replica offset), `preamp` (group preamp offset), `detector` (hold edge to group clock), `startup` (bias start-up), `bias_loop` (phase margin of the bias loop), `boundary_drift` (boundary offset at fast transistors, 1.32 V and 85 C after a trim picked at typical), `power` (gated and then with every group clocked, the logic with its routed wire loads), `model` (the real-number model in `model/`, with its parameters measured on transistors), `logic` (the logic testbench and reset test) and `flow` (the logic's violations and slack after the stock flow). The design decks (timing, track_hold_error, trim_range, preamp_tran, latch_delay, clock_buffer_edges and others) are listed in signoff/aurgate.toml. They are described in doc/benches.md.

## Departures from the plan

- The bias is not a self-referenced mirror. A replica of half a group tail drives a replica load, and an error amplifier sets PBIAS so that the replica output equals REFP, which holds the preamp output common mode over process, supply and temperature. The loop is a feedback amplifier, so the project adds its own row on its phase margin (bias_loop_margin, 60 degrees or more).
- The clock buffer no longer gives the strobe. It comes from a replica of the boundary path (spice/strobe.spice): a latch comparing REFP with ladder tap 26, 56 mV apart, through equal RC filters (strobe_filter) that keep its kick off the ladder taps of the boundaries, and three range gates after it, clocked by hold and fed from VDDC, so that it slows down with the boundary latches. The input is ten or more times the latch's offset sigma, so the strobe fires on every die.
- The trim pairs' gates switch between REFP and REFN rather than between two ladder taps. That steers the whole trim tail current, so the correction is a share of the tail current and follows the preamp's own current mismatch over process, supply and temperature (doc/failures.md). The ladder still has the ports TRA and TRB (taps 17.5 and 14.5), which the trim pairs used, and TS (tap 30.5), which the first strobe replica used. The core leaves all three open.
- The capture edge goes through two long-channel inverters after CLK, so that a group comparator clocked at the strobe decides before capture at slow.
- The latch has no PMOS half in its flip-flop, so that it regenerates at 1.08 V and 0 C.
- The group comparators have a latch of their own, latch_group, which cancels the reset kick on its preamp with a PMOS gate from each latch node to the other input, so that the cancellation follows the transfer pair over process and temperature. The drawn latch of the boundaries and the strobe replica keeps its MIM capacitors (doc/failures.md).

## Documents

- doc/datasheet.md: the macro's datasheet
- doc/benches.md: how each bench drives the circuit and computes its figures, the model's equations and the production trim
- doc/design_review.rst: the design review findings and where each is covered
- doc/failures.md: design failures met on the way, with cause and fix
- doc/cpu.md: simulation cost of each bench and of the whole CI
- doc/crossings.md and doc/crossings_results.md: the design decks at the corner crossings
- doc/convert_dice.md: conversion on fixed seeds
