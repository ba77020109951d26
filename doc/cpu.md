# Simulation cost

Every ngspice run uses one thread. The figures below are wall-clock seconds of single runs taken from the run folders' file times while the machine ran about as many simulations as it has cores, so they are close to the CPU time of each run. They come from the schematic netlists.

## Netlists

| Netlist | MOS devices | Resistors and capacitors |
|---|---|---|
| Analog core (clock buffer, track-and-hold, ladder, bias, 35 preamps, 35 latches, 4 range gates) | 1,131 | 107 kit devices and the estimated wire loads |
| Transitions netlist (the same blocks, every comparator on its own input) | 1,131 | the same |
| Logic as sg13g2_stdcell cells (power bench only) | 2,476 in 147 cells | none |

In the convert bench the logic runs in d_cosim and adds no devices.

## Seconds per clock cycle

| Run | Cycles | Time points a cycle | Seconds a cycle | Source |
|---|---|---|---|---|
| convert at typical, untrimmed ramp (whole converter, logic in d_cosim) | 68 | 195 | 9.5 | CI clone run of 2026-12-22, typical_sine_0 |
| convert at typical, confirming ramp | 44 | 197 | 7.7 | the same |
| convert at typical, ramp record | 133 | 193 | 7.8 | the same |
| convert at typical, sine record | 69 | 199 | 8.0 | the same, typical_sine_1 |
| transitions at typical, all three ramps (transitions netlist) | 114 | 104 | 4.4 | the same, typical_sample_1 |

## Cycles of each bench

| Bench | Cycles of one run | Runs in a sign-off |
|---|---|---|
| convert, ramp | 68 untrimmed ramp, 44 confirming ramp, 133 record, and four operating points | 4 |
| convert, sine | 68, 44 and 69 record | 4 |
| transitions | 26 untrimmed ramp, 18 confirming ramp, 70 measurement ramp | 16 |
| detector | 19 transients of 2 cycles, 2 DC sweeps | 4, and 4 more for its planted fault |
| power | 2 runs of 52 cycles, at the same time | 1 |
| preamp | DC sweep | 8 |
| logic | Icarus, no ngspice | 1, and 1 more for its planted fault |

A convert run with the ramp takes about 34 minutes on one thread at typical (647 s, 338 s and 1,034 s for its three transients), more than the 30 minutes aimed at, and a transitions run about 8 minutes. The whole CI run on a clean clone, from the package install to the last line of the sign-off, is given below.

The first clean-clone CI run on 8 cores took 62 minutes: 8 minutes to install, build and run the tests (5.5 of them in the logic-cell test), 55 minutes for the sign-off's rows and 2 minutes for its planted faults. The convert runs with the ramp set the critical path.
