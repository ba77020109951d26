# Simulation cost

Every ngspice run uses one thread. The figures below come from `signoff sim` runs of the first converter's schematic netlists, before the faster latch, the hold capacitor and the retuned trim. Each bench prints the cost of its own transients beside its figures, as NAME_cpu_s (ngspice's transient analysis time, operating point included), NAME_points and NAME_cycles. The CPU minutes of a whole run are the user time of `signoff sim` and its children, so they also hold the parsing of the kit, the guard and the measures. Four to six other single-thread simulations shared the 8-core machine while these were taken.

## Netlists

| Netlist | MOS devices | Resistors and capacitors |
|---|---|---|
| Analog core (clock buffer, track-and-hold, ladder, bias, 35 preamps, 35 latches, 4 range gates) | 1,131 | 107 kit devices and the estimated wire loads |
| Transitions netlist (the same blocks, every comparator on its own input) | 1,131 | the same |
| Logic as sg13g2_stdcell cells (power bench only) | 2,476 in 147 cells | none |

In the convert bench the logic runs in d_cosim and adds no devices.

## Solver settings

Each setting was timed on a short transient of the bench's own deck at typical, with each solver.

| Bench | Settings used | Short transient | Sparse 1.3 | KLU |
|---|---|---|---|---|
| convert | `option klu`, `option xtrtol=7`, `option noopiter` | first 8 cycles of the trim, both with xtrtol=7 | 34.9 s, 947 points | 25.2 s, 947 points |
| transitions | none | first 6 cycles of the measurement ramp | 17.9 s, 677 points | 50.4 s, 753 points |
| power | `option klu`, `option noopiter` | first 4 cycles of the gated run | 53.1 s, 447 points | 45.9 s, 447 points |

The d_cosim devices make ngspice cut trtol from 7 to 1, and `option xtrtol=7` restores it. On the whole convert ramp run the three settings together cut the time points from 8,582 to 3,778 in the trim and from 35,213 to 15,699 in the record, and the CPU time from 21.3 to 9.6 minutes. KLU saves about a quarter on the whole converter and a seventh with the logic on transistors, but the transitions netlist takes 2.8 times as long with it, so that bench keeps Sparse 1.3. KLU is never used for .noise.

The first plain iteration of every operating point fails on these netlists with either solver, and ngspice then goes on to gmin stepping. KLU reports that failure as a singular matrix, which every bench treats as a simulator error, so the benches that use KLU start at gmin stepping with `option noopiter`. A `reset` drops both `option klu` and `option temp`, and a session that resets must give the temperature again after each reset.

## Cost of each run

Seconds a cycle are those of the transient, with its operating point. Every netlist is the schematic.

| Run | Corner | Cycles | Time points | Seconds a cycle | CPU minutes |
|---|---|---|---|---|---|
| convert, trim by word stepping at 1.2 V and 27 C | typical | 32 | 3,778 | 3.4 | 1.8 |
| convert, 128-sample ramp record | typical | 133 | 15,699 | 3.2 | 7.1 |
| convert with the ramp, whole run | typical | 165 | | | 9.6 |
| convert, 64-sample sine and 12 falling cases | typical | 81 | 10,077 | 3.5 | 4.8 |
| convert with the sine, whole run | typical | 113 | | | 7.1 |
| convert, trim by word stepping at 1.2 V and 27 C | slow_cold | 32 | 3,762 | 4.1 | 2.2 |
| convert, 128-sample ramp record | slow_cold | 133 | 14,389 | 3.3 | 7.3 |
| convert with the ramp, whole run | slow_cold | 165 | | | 10.3 |
| convert, 64-sample sine and 12 falling cases | slow_cold | 81 | 9,074 | 3.8 | 5.1 |
| convert with the sine, whole run | slow_cold | 113 | | | 8.3 |
| transitions, trim by word stepping at 1.2 V and 27 C | typical | 12 | 1,372 | 3.1 | 0.6 |
| transitions, untrimmed ramp of the boundaries | typical | 38 | 4,372 | 3.5 | 2.2 |
| transitions, measurement ramp | typical | 38 | 4,374 | 3.3 | 2.1 |
| transitions, whole run | typical | 88 | | | 5.6 |
| transitions, trim by word stepping at 1.2 V and 27 C | slow_cold | 12 | 1,357 | 3.5 | 0.7 |
| transitions, measurement ramp | slow_cold | 38 | 4,025 | 3.0 | 1.9 |
| transitions, whole run | slow_cold | 50 | | | 3.2 |
| power, gated | typical | 52 | 5,907 | 11.6 | 10.1 |
| power, every group clocked | typical | 52 | 5,805 | 11.0 | 9.6 |
| power, whole run with its two processes at once | typical | 104 | | | 20.1 |
| power, gated | slow_cold | 52 | 5,333 | 11.2 | 9.7 |
| power, every group clocked | slow_cold | 52 | 5,331 | 11.0 | 9.5 |
| power, whole run with its two processes at once | slow_cold | 104 | | | 19.9 |
| detector, whole run | typical | | | | 2.2 |
| detector, whole run | slow_cold | | | | 2.2 |
| preamp, whole run of two samples | typical | | | | 0.25 |

The transitions figures are the mean of two samples. The convert trim is the same deck in both convert runs of a corner, and its cost varied by 10% between them with the load of the machine. The power bench runs its two processes side by side, so its wall time is about half its CPU time (10.3 minutes at typical). The detector and preamp runs are of the committed decks, timed only for the budget below.

## Solver settings and the codes

The convert bench with the ramp was run at typical with and without the solver settings, on the same netlists.

| | With the settings | Without them |
|---|---|---|
| Trim decisions at the B pins, codes 0 to 7 of boundaries 8, 16 and 24 | 11100000, 11111000, 11111100 | the same |
| Trim codes of boundaries 8, 16 and 24 | 2, 4, 5 | the same |
| Output codes of the 128 ramp samples | 25 at sample 100 and 29 at sample 115 | 24 and 28 there, and the other 126 the same |
| code_error_lsb and aperture_ns | 1 and 0 | the same |
| Time points of the trim and the record | 3,778 and 15,699 | 8,582 and 35,213 |
| CPU minutes of the whole run | 9.6 | 21.3 |

The settings are therefore not exact to the code. Samples 100 and 115 are 2.8 mV and 5.2 mV below the ideal thresholds of codes 25 and 29, where the converter's own transitions lie because it reads high near the top of its range. If the settings move every transition by the same small amount, about 31 times that amount over the 4.84 mV ramp step of samples change code, so two changed codes stand for a shift of about 0.3 mV (0.02 LSB). The transitions bench showed the same kind of shift between KLU and Sparse 1.3 on sample 1 at typical, where the untrimmed boundaries 16 and 24 read 4.5 and 12.5 mV with KLU and 3.5 and 11.5 mV with Sparse 1.3, one step of the 1 mV ramp apart.

## Sign-off budget

The slow and fast corners were not timed, so the sum below takes slow at the slow_cold cost and fast at the typical cost. The whole of `.ci/run` must stay within 200 CPU minutes with 15% to spare, which is 170.

| Part | Runs | CPU minutes |
|---|---|---|
| convert with the ramp | 4 corners | 39.8 |
| convert with the sine | 4 corners | 30.8 |
| transitions | 4 corners of 4 samples | 60.8 |
| power | 1 | 20.1 |
| detector, with its planted fault | 8 | 17.6 |
| preamp | 8 samples | 1.0 |
| Tests (`tclsh tests/run.tcl`) | 1 | 6.0 |
| Sum | | 176 |

The benches and tests that exist today already take 176 CPU minutes, over the 170 that the budget allows, before the model bench (3 runs and 3 more for its fault), the startup bench, the drawn slice's extracted detector runs, its layout checks and the logic flow. Convert, transitions and power take 151.5 of them.

