# Aurgate

Aurgate is a 5-bit, 250 MS/s flash ADC hard macro on IHP SG13G2 for the baseband of an impulse-radio UWB receiver. Three boundary comparators decide which quarter of the 0.6 Vpp differential range holds the held sample, and range gates then clock only the group of eight latched comparators that covers that quarter. In a conversion 11 of the 35 latches fire, so the comparator bank draws a fraction of the power of a flash converter that clocks every latch.

```
              REFP REFN                  VDDA            VDDL                         VDDD
                |    |                    |               |                            |
INP --+--[track_hold]--+--> 3 x preamp_boundary --> 3 x latch --+--> range_gate x4 --gclk[3:0]
INN --+                |      ^ T8/T16/T24[2:0]                 | bp, bn [2:0]                |
                       +--> 32 x preamp ---------> 32 x latch <-+---------------------------- gclk
                 [ref_ladder] taps 1..31              | g[31:0]                               |
CLK --[clock_buffer]-- track, hold, strobe, capture --+-----------> [aurgate_logic] --> D[4:0], OVR, B[2:0]
```

The analog blocks are sg13_lv transistors, rppd resistors and MIM capacitors. Leaf cells are xschem schematics in `xschem/`, the levels above are SPICE subcircuits in `spice/`, and the logic is SystemVerilog in `rtl/`.

## Results

Every figure comes from the schematic, because no block is drawn yet. Offsets are after trim unless the row says before trim.

All figures below are from the clean-clone CI run of 2026-12-22 (`signoff run signoff/aurgate.toml` after `make test`), on the schematic.

| Row | Limit | Result | Where |
|---|---|---|---|
| Worst code error, ramp and 61 MHz sine, typical (conversion_typical) | 1 LSB | 1 LSB, met | typical, aperture 0 to 0.01 ns |
| Worst code error, ramp and sine, every corner (conversion) | 1 LSB | 3 LSB, missed | slow_cold ramp (slow_cold sine 2 LSB, typical, slow and fast 1 LSB) |
| DNL after trim, 4 samples a corner | ±0.7 LSB | -0.69 to +0.58 LSB, met | worst at fast, sample 1 |
| Missing codes after trim | 0 | 0, met | every corner and sample |
| Boundary offset after trim, trim picked at 1.2 V and 27 C | ±4 mV | -2.75 to +4.25 mV, missed | boundary 24 at fast, sample 1 |
| Boundary offset before trim, rms of three, mean of 4 samples (stretch) | none | 4.33 mV | typical |
| Group preamp offset, rms over 32, mean of 8 samples | 2.5 mV | 1.98 mV, met | typical |
| Hold edge to group clock at 2 mV overdrive, held and slewing | 1.5 ns | 0.59 to 1.45 ns, met | worst at slow |
| Comparator bank power with gating, share of ungated | 40% | 32.2%, met | typical |
| Total power at 250 MS/s and 1.2 V | 11 mW | 6.72 mW, met | typical |
| Total power, stretch | 5.5 mW | 6.72 mW, missed | typical |
| Logic bench failures and unknown outputs after reset | 0 | 0 and 0, met | Icarus |
| Model SNDR and model agreement | 28.5 dB, 0.2 LSB | not built | |
| Logic flow violations and slack | 0 | not built | |

![Code against input](doc/ramp_typical.png)

The plot shows the 128-sample ramp at typical from the same run, drawn by `scripts/demo.tcl` from the convert bench's record.

With gating the converter draws 6.72 mW (VDDA 5.30 mW, VDDC 0.40 mW, VDDL 0.37 mW, VDDD 0.58 mW with the logic as kit cells on transistors, REFP 0.09 mW and REFN -0.01 mW), and 7.60 mW with every group clocked, a saving of 11.7%.

Rows that are not met stand in `signoff/pending` with their measured figures and reasons, together with the parts that are not built yet (the real-number model, the logic flow, the production trim target, the drawn slice and the datasheet).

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

A trim word raises its boundary comparator's threshold by about 2.4 mV a code, and code 4 is the offset-binary zero. The trim is picked at 1.2 V and 27 C by one untrimmed transition of each boundary, a code computed from the nominal step and one confirming transition, read only at the B pins.

## Commands

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys with read_slang, Tcl, gnuplot for the demo plot, and the sign-off command `signoff`. The project's sign-off is `signoff run signoff/aurgate.toml`, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make demo` | Converts the 128-sample ramp at typical and writes `build/demo/ramp.png`, code against input (`tclsh scripts/demo.tcl FILE` plots an existing record) |
| `make check` | Builds everything, runs the tests (`make test`) and the whole sign-off |
| `make test` | The measurement, bench-helper and logic tests, ending with one line `N passed, N failed` |
| `signoff sim signoff/aurgate.toml BENCH --corner typical` | One bench at one corner while you work |

The benches are `convert` (whole converter, ramp and 61 MHz sine), `transitions` (all 35 comparators, DNL and boundary offsets), `preamp` (group preamp offset), `detector` (hold edge to group clock) and `power` (gated and then with every group clocked). They are described in doc/benches.md.

## Documents

- doc/benches.md: how each bench drives the circuit and computes its figures
- doc/design_review.rst: the design review findings and where each is covered
- doc/failures.md: design failures met on the way, with cause and fix
- doc/cpu.md: simulation cost of each bench
