# Simulation cost

Every ngspice run uses one thread. The netlist and solver-setting sections below come from `signoff sim` runs of the schematic netlists before the faster latch, the hold capacitor, the retuned trim and the drawn slice; the cost of each run and the budget come from the clean-clone CI runs of 2026-12-24 named below, with the detector slice extracted from its layout. Each bench prints the cost of its own transients beside its figures, as NAME_cpu_s (ngspice's transient analysis time, operating point included), NAME_points and NAME_cycles. The CPU minutes of a whole run are the user time of `signoff sim` and its children, so they also hold the parsing of the kit, the guard and the measures.

## Netlists

| Netlist | MOS devices | Resistors and capacitors |
|---|---|---|
| Analog core (clock buffer, track-and-hold, ladder, bias, 35 preamps, 35 latches, 4 range gates) | 1,131 | 107 kit devices and the estimated wire loads |
| Transitions netlist (the same blocks, every comparator on its own input) | 1,131 | the same |
| Logic as sg13g2_stdcell cells, the flow's routed netlist (power bench only) | 2,916 in 315 cells | one capacitor to VSS for each of 350 routed nets, 0.778 pF in all |

In the convert bench the logic runs in d_cosim and adds no devices.

## Solver settings

Each setting was timed, while four to six other single-thread simulations shared the 8-core machine, on a short transient of the bench's own deck at typical, with each solver.

| Bench | Settings used | Short transient | Sparse 1.3 | KLU |
|---|---|---|---|---|
| convert | `option klu`, `option xtrtol=7`, `option noopiter` | first 8 cycles of the trim, both with xtrtol=7 | 34.9 s, 947 points | 25.2 s, 947 points |
| transitions | none | first 6 cycles of the measurement ramp | 17.9 s, 677 points | 50.4 s, 753 points |
| power | `option noopiter` (KLU until the logic carried its wiring) | first 4 cycles of the gated run | 53.1 s, 447 points | 45.9 s, 447 points |

The d_cosim devices make ngspice cut trtol from 7 to 1, and `option xtrtol=7` restores it. On the whole convert ramp run the three settings together cut the time points from 8,582 to 3,778 in the trim and from 35,213 to 15,699 in the record, and the CPU time from 21.3 to 9.6 minutes. KLU saves about a quarter on the whole converter and a seventh with the logic on transistors, but the transitions netlist takes 2.8 times as long with it, so that bench keeps Sparse 1.3. The power bench went back to Sparse 1.3 once the logic carried its routed wiring, because KLU then met a singular matrix in the gated run's operating point, and the whole 28-cycle run took about as long (565 s against 545 s at typical). The strobe bench runs on Sparse 1.3 as well, because KLU found its matrix singular at slow. KLU is never used for .noise.

The first plain iteration of every operating point fails on these netlists with either solver, and ngspice then goes on to gmin stepping. KLU reports that failure as a singular matrix, so the benches that use KLU start at gmin stepping with `option noopiter`. A singular matrix inside a dynamic gmin stepping that ngspice then completes fails one step, which ngspice retries with a larger gmin, so the benches pass it; every other singular matrix fails the run. A `reset` drops both `option klu` and `option temp`, and a session that resets must give the temperature again after each reset.

## Cost of each run

From the clean-clone CI run of 2026-12-24 at 401ca21, held to two cores of the 8-core machine with `taskset -c 0,1` while other simulations ran on the other six. It is the last two-core run, and it did not finish: both convert runs at slow stopped on a singular matrix inside a completed gmin stepping after simulating their records (doc/failures.md), the model bench wrote a negative lag, and the run was stopped during the slice's configuration. The times are ngspice's own transient times, operating point included, as each bench prints them (NAME_cpu_s, NAME_points, NAME_cycles). Every run simulates its own trim and guard.

| Run | Corners and runs | Time points each | ngspice seconds each | CPU minutes in all |
|---|---|---|---|---|
| convert, trim by word stepping at 1.2 V and 27 C | 8 runs | 3,901 to 4,081 | 97 to 126 | 14.4 |
| convert, 128-sample ramp record | typical, slow_cold, fast (slow not printed) | 14,793 to 19,486 | 363 to 480 | 21.1 for three |
| convert, 64-sample sine and 12 falling cases | typical, slow_cold, fast (slow not printed) | 9,528 to 12,302 | 230 to 303 | 13.3 for three |
| transitions, trim | 16 runs | 1,347 to 1,546 | 30 to 45 | 9.4 |
| transitions, untrimmed ramp, detector without the groups | typical, 4 runs | 4,636 to 4,844 | 33 to 37 | 2.3 |
| transitions, measurement ramp | 16 runs | 3,799 to 5,264 | 85 to 154 | 28.9 |
| power, gated, 24 samples after 4 cycles of lead, Sparse 1.3 | typical | 3,628 | 631 | 10.5 |
| power, every group clocked, 8 samples after 4 cycles of lead | typical | 1,551 | 226 | 3.8 |
| strobe, hold phase of 30 paths | 4 runs | 268 to 283 | 83 to 89 | 5.7 |

The benches added since then, from the clean-clone CI run of 2026-12-25 at 9d7c783 on five cores (`taskset -c 0-4`) while two `signoff sim` runs shared the other three:

| Run | Corners and runs | Time points each | ngspice seconds each | CPU minutes in all |
|---|---|---|---|---|
| boundary_drift, trim on typical transistors, detector without the groups | fast at 85 C, 16 runs | 1,473 to 1,553 | 16 to 26 | 5.3 |
| boundary_drift, 36-cycle ramp at 1.32 V and 85 C | fast at 85 C, 16 runs | 4,825 to 5,061 | 52 to 87 | 16.7 |
| bias_loop, one AC analysis | 4 runs, and 120 (30 dice a corner) after these CI runs | | under 1 | 2.6 for the 120 runs |

The hysteresis bench, from the clean-clone CI run of 2026-12-25 at 83005d8 on eight cores:

| Run | Corners and runs | Time points each | ngspice seconds each | CPU minutes in all |
|---|---|---|---|---|
| hysteresis, trim by word stepping at 1.2 V and 27 C | slow, 3 runs | 1,380 to 1,388 | 50 to 59 | 2.7 |
| hysteresis, 165-cycle ramp up and down | slow, 3 runs | 16,955 to 17,375 | 567 to 612 | 29.5 |

The boundary_drift row on 37 dice, from the clean-clone CI run of 2026-12-25 at 95360fe on eight cores:

| Run | Corners and runs | Time points each | ngspice seconds each | CPU minutes in all |
|---|---|---|---|---|
| boundary_drift, trim on typical transistors, detector without the groups | fast at 85 C, 37 runs | 1,484 to 1,582 | 15 to 22 | 10.9 |
| boundary_drift, 36-cycle ramp at 1.32 V and 85 C | fast at 85 C, 37 runs | 4,864 to 5,198 | 51 to 64 | 35.2 |

In that run each hysteresis run took 16 to 17 minutes of wall time against its 20-minute limit, because the bench read each of its 5,670 decisions by a pass of its own over the whole ngspice output. The decisions are now read in one pass (`measure::values_of`), and two runs at slow took 12.7 minutes each, their ramps 632 and 652 ngspice seconds, with the same figures on the same dice (`signoff sim signoff/aurgate.toml hysteresis --corner slow --samples 2`, with a boundary_drift check beside it).

A boundary_drift run takes about 95 CPU seconds with parsing and both guards, so the row's 37 dice cost about 59 CPU minutes. `make boundary-crossings` (96 runs) spent 144 minutes of ngspice CPU time and took 34.7 minutes of wall time with five jobs, beside other runs, on 2026-12-25.

The strobe bench spends more outside its hold-phase transient than in it: a whole run at slow took 294 CPU seconds on the loaded machine (`signoff sim`, timed with `/usr/bin/time`), of which the hold phase took 98 s, the operating point of the 30 paths and the parsing of the deck about 130 s, and the replica bisections 60 s. Setting the boundary offsets and the replica inputs by `alter` on sources instead of `alterparam`, which parses the deck again, and one operating point instead of a three-point DC sweep took it from 333 to 294 s.

## Whole CI

Clean-clone runs of .ci/run with an empty HOME, timed with `/usr/bin/time -v` around them (user and system time, children included):

| Run | Commit | Cores | CPU minutes | Wall time |
|---|---|---|---|---|
| First, 2026-12-23 | e405d86 | 8, machine shared with six to eight other simulations | 181.8 | 43.8 min |
| Second, 2026-12-23 | e405d86 | 8, nothing else running | 202.9 | 39.9 min |
| Third, 2026-12-23 | 2fc1a50 (the circuits and benches of e405d86) | 2 (`taskset -c 0,1`) | 210.4 (12,588 s user, 39 s system) | 115.6 min |
| Fourth, 2026-12-23 | 4b1ec71 | 2 (`taskset -c 0,1`) | 167.3 (10,004 s user, 33 s system) | 92.2 min |
| Fifth, 2026-12-23, with the model, the flow and the flow's netlist | 924c554 | 6 (`taskset -c 2-7`), beside the sixth | 185.9 (11,108 s user, 49 s system) | 49.9 min |
| Sixth, 2026-12-23 | 924c554 | 2 (`taskset -c 0,1`), beside the fifth and then beside two more runs | 185.6 (11,091 s user, 47 s system) | 101.6 min |
| Seventh, 2026-12-24, the run of the datasheet's figures (24-sample power record, 2 mV model sweeps) | 191a12a | 4 (`taskset -c 4-7`), beside the sixth and the eighth | 180.3 (10,769 s user, 46 s system) | 60.0 min |
| Eighth, 2026-12-24 | 191a12a | 2 (`taskset -c 2,3`), beside the sixth and the seventh | 169.8 (10,143 s user, 43 s system) | 93.0 min |
| Ninth, 2026-12-24 | 0f9fee6 (191a12a with docs) | 8, nothing else running | 151.1 (9,026 s user, 40 s system) | 34.4 min |
| Tenth and eleventh, 2026-12-24 | 273cde9 | 6 (`taskset -c 2-7`) | not finished: the d_cosim smoke test lost its Icarus file in a folder with capitals (doc/failures.md) | |
| Twelfth, 2026-12-24 | 401ca21 | 2 (`taskset -c 0,1`), beside other simulations | not finished (see Cost of each run) | stopped after about 95 min, in the slice's configuration |
| Thirteenth, 2026-12-24 | 8504a8c | 8, with two short `signoff sim` runs beside it at the end | 216.1 (12,910 s user, 57 s system), SIGNOFF FAIL on the model rows | 45.5 min |
| Fourteenth, 2026-12-25 | 9d7c783 (the bias loop and the boundary_drift row) | 5 (`taskset -c 0-4`), beside two `signoff sim` runs on the other three cores | 304.6 (18,200 s user, 77 s system), SIGNOFF OPEN | 83.6 min |
| Fifteenth, 2026-12-25 | 90dbc2f (the same benches, one shared procedure) | 8, nothing else running | 322.3 (19,263 s user, 77 s system), SIGNOFF OPEN | 58.2 min |
| Sixteenth, 2026-12-25 | 83005d8 (the hysteresis bench, latch_group and the wider pre-discharge) | 8, nothing else running | 347.5 (20,758 s user, 94 s system), SIGNOFF PASS for both configurations | 71.2 min |
| Seventeenth, 2026-12-25 | 95360fe (boundary_offset_fast_hot on 37 dice, the steered trim pairs and strobe_filter) | 8, nothing else running | 374.2 (22,341 s user, 108 s system), SIGNOFF PASS for both configurations | 69.8 min |

The third run showed that on two cores the CI took 115.6 minutes, close to the 120 minutes after which a run never lands: the converter's sign-off took 88 minutes, the planted range-gate fault 14 minutes (the sign-off runs a fault on one thread, so its four detector runs follow one another), and the slice's DRC 3.6 minutes. Between the third and the fourth run the benches changed, and no circuit did:

- The convert trim is simulated once for each process and passive corner (3 times instead of 8) and its guard once for each corner (4 instead of 8), shared between the runs through `bench::shared`. The trim deck leaves out the record's sources, which are off during the trim but set time steps.
- The transitions trim of slow_cold is taken from slow (12 trims instead of 16), and the untrimmed ramp of the boundaries at typical runs the detector without the four groups. On the four samples it gave the same 12 untrimmed offsets as the whole netlist in the third run, to the 1 mV step (3.5, 2.5, 0.5; 3.5, 2.5, 1.5; 0.5, 2.5, 4.5; 0.5, -1.5, 1.5 mV), in 41 s instead of 117 to 137 s.
- The detector deck steps its DC sweeps by 0.5 mV, starts a slewing case at the shift its slope last needed, stops a run that only aims the held value 0.2 ns after hold, and ends a case at the first whole run within 0.1 mV of the goal: 14 to 17 transients a run instead of 21, and 97 to 133 s a run instead of 198 to 233 s. detector_delay reads the same 1.43 ns at slow.
- The power record is 32 samples instead of 48 (doc/benches.md, power).
- The logic-cells test steps 20 ps instead of 5 ps.

In the fourth run the converter's sign-off took 76 minutes, the planted range-gate fault 7 minutes and the slice's DRC 1.8 minutes. Its 167.3 CPU minutes are within the 200 CPU-minute limit and within the 170 minutes that leave 15% of it spare, with 2.7 minutes to go; its 92.2 minutes on two cores are within the 120-minute limit. Every ngspice run is within 20 minutes; the longest is the convert ramp record at fast, 10.0 minutes. The spare is small, and the machine's own spread (20 to 33% on the convert records between the third and fourth runs) is larger than it, so a slower machine may take more than 170 minutes.

Between the ninth and the thirteenth run the circuits and the benches changed:

- Every run simulates its own trim and guard: 8 convert trims instead of 3, and 16 transitions trims instead of 12. A convert trim on the core without its four groups would have cost about a third, but it moved the trim codes (doc/failures.md), so it was not kept.
- The strobe bench runs once a corner, 30 paths in each run.
- The power bench runs on Sparse 1.3 with the logic's wire loads, and its run with every group clocked records 8 samples instead of 24.

The thirteenth run is the last whole run. It ran on all eight cores, because a two-core run takes about 100 minutes and there was no time left for one after the twelfth run stopped. Its 216.1 CPU minutes are over the 200-minute limit, and the eighth run took 12% more on two cores than the ninth on eight at the same circuits, so a two-core run would be further over. The growth since the ninth run (151.1 minutes) is about 65 minutes: the unshared convert trims (about 9 more minutes of transients), the strobe bench (about 20 minutes for four corners), and the unshared transitions trims (about 2); the other 34 minutes were not broken down. The CPU has not been found yet, and the budget stays missed. The commit after it changed the transitions and model benches to read each rail at the capture edge and was not run whole.

The fourteenth and fifteenth runs add the boundary_drift row, whose sixteen runs cost about 25 CPU minutes (Cost of each run), and the bias_loop row, under a minute. The rest of their growth over the thirteenth run is not the circuit's: the time points of every bench are the same as before (transitions ramp 3,799 to 5,204, convert record 9,234 to 19,477), but each point took about 1.4 times as long as in the earlier runs. Two transitions runs at typical, alone on the machine, took 127 and 131 s for their ramps of 4,511 and 4,527 points with the bias loop, and 149 and 149 s for 4,510 and 4,531 points at 3ba703e with the old bias (`signoff sim signoff/aurgate.toml transitions --corner typical --samples 2 -j 2`), while the same ramps took 170 to 201 s in the fifteenth run with eight simulations at once. The cause of the slower points under a full load was not traced, and the budget stays missed.

The sixteenth run adds the hysteresis bench, about 32 CPU minutes of transients on its three dice, and the model bench now runs its ramp and sine on all three dice where it stopped on two before. Its 347.5 CPU minutes are over the 200-minute limit, and on two cores it would not land within 120 minutes; it was not run on two cores.

The seventeenth run runs the boundary_drift row on 37 dice instead of 16, about 27 CPU minutes more, and took 374.2 CPU minutes, over the limit as before; it was not run on two cores.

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

## Production trim

From the first run of `make trim` (doc/benches.md, Production trim), three ngspice processes at a time on the shared 8-core machine. Each run simulates 88 cycles with `option klu`, `option xtrtol=7` and `option noopiter`, as convert does. The transient time is ngspice's own, and the process CPU and wall time are those of the whole ngspice process.

| Run | Time points | Transient seconds | Seconds a cycle | Process CPU minutes | Wall minutes |
|---|---|---|---|---|---|
| Boundary 8, words 0 to 3 | 10,692 | 375.2 | 4.3 | 6.3 | 6.3 |
| Boundary 16, words 0 to 3 | 10,890 | 356.3 | 4.0 | 6.0 | 6.0 |
| Boundary 24, words 0 to 3 | 10,784 | 364.8 | 4.1 | 6.1 | 6.2 |
| Boundary 8, words 4 to 7 | 10,780 | 328.5 | 3.7 | 5.5 | 5.5 |
| Boundary 16, words 4 to 7 | 10,904 | 335.5 | 3.8 | 5.7 | 5.7 |
| Boundary 24, words 4 to 7 | 10,744 | 317.7 | 3.6 | 5.4 | 5.4 |

The six runs took 35.0 CPU minutes, and the whole target, with the build checks and the parser, 35.1 CPU minutes and 11.9 minutes of wall time.

## Logic flow

The flow runs on one thread. These runs were timed with `/usr/bin/time` (user and system time, children included) on the shared 8-core machine with an empty HOME.

| Run | CPU seconds | Wall time |
|---|---|---|
| `make flow` from an empty `build/flow`, the stock flow and the final checks | 61.9 | 61.1 s |
| `make logic-cells` after the flow (`write_cdl`) | 0.1 | 0.1 s |
| flow bench, `signoff sim signoff/aurgate.toml flow --corner typical` with the flow built | 1.2 | 0.5 s |

Global and detailed routing take half of the flow's time (8.7 and 22.3 CPU seconds in that run), most of it in the router's pin access on the kit's cells.

The flow's netlist is larger than the Yosys netlist that the power bench simulated before, with 317 cells and 2,924 MOS devices against 147 cells and 2,476, because it holds the port buffers, the clock trees, the reset buffer tree and the repair buffers. `make test-logic-cells` took 437 s of ngspice time on it against 267 s on the Yosys netlist, both at typical on the shared machine. The power bench on the flow's netlist (`signoff sim signoff/aurgate.toml power --corner typical`) took 1,073 CPU seconds and 9.0 minutes of wall time. Its transients took 516 s for 4,430 time points with gating and 524 s for 4,467 points with every group clocked, 14.3 and 14.6 s a cycle, against 12.7 and 12.3 s a cycle in the fourth CI run.

## Model bench

From the clean-clone CI run at 924c554 (six cores, `taskset -c 2-7`), where every run read the DC sweeps at 1 mV steps. Each run is one die at slow, one thread, and its wall time is that of its run folder.

| Part of one run | Cycles or points | CPU seconds |
|---|---|---|
| Five held-value transients of the whole analog core, two cycles each | 10 cycles | 67 to 69 |
| Transitions netlist: three DC sweeps of 101 points, two .noise analyses, the operating points | | about 70 |
| Transitions netlist: the ramp of 15 steps | 18 cycles, about 2,000 points, 3.6 s a cycle | 64 to 67 |
| The model in Icarus, ramp and 4096-sample sine | | about 2 |
| Whole run | | 202 to 207 (wall) |

The planted ladder fault reruns the bench on its three dice. The DC sweeps now step 2 mV, which gave the same thresholds, gains, noise, lags and rows to four digits on the three dice (`signoff sim`) and takes about 25 s less a run. The held-value runs measure the second hold phase, because the first one after the operating point reads different figures (doc/failures.md).

## Whole CI with the model, the flow and the flow's netlist

The clean-clone CI at 924c554 took 185.9 CPU minutes and 49.9 minutes of wall time on six cores, and 185.6 CPU minutes and 101.6 minutes of wall time on two (Whole CI above), against 167.3 CPU minutes and 92.2 minutes on two cores before the model and the flow. On two cores the converter's sign-off took 78 minutes, its three planted faults 10 minutes and the slice's sign-off 4 minutes. Its parts that grew:

| Part | CPU minutes at 924c554 | Before |
|---|---|---|
| model, 3 runs, and the ladder fault, 3 more | about 20.5 | none |
| power, two runs of 36 cycles on the flow's netlist | 19.4 | 15.0 |
| logic-cells test in `make test`, on the flow's netlist | 7.3 | 4.5 |
| the flow, in `make test` | 1.0 | none |

To win some of it back the power record is now 24 samples (doc/benches.md, power), whose two runs took 15.5 CPU minutes of transient in the seventh run, and the model bench's DC sweeps step 2 mV. With both, the same commit took 180.3 CPU minutes on four cores and 169.8 CPU minutes and 93.0 minutes of wall time on two (seventh and eighth runs), within the 200-minute limit and, by 0.2 minutes, within the 170 that leave 15% spare. The machine's own spread between runs is larger than that spare (185.6 and 185.9 CPU minutes for 924c554, 180.3 and 169.8 for 191a12a), so a slower machine may take more than 170 minutes. A 50 ps step in the logic-cells test in place of 20 ps saved only 17 s of its 437 s, so it was left at 20 ps.
