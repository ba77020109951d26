# Simulation cost

Every ngspice run uses one thread. The netlist and solver-setting sections below come from `signoff sim` runs of the schematic netlists before the faster latch, the hold capacitor, the retuned trim and the drawn slice; the cost of each run and the budget come from the clean-clone CI run of 2026-12-23, with the detector slice extracted from its layout. Each bench prints the cost of its own transients beside its figures, as NAME_cpu_s (ngspice's transient analysis time, operating point included), NAME_points and NAME_cycles. The CPU minutes of a whole run are the user time of `signoff sim` and its children, so they also hold the parsing of the kit, the guard and the measures. Four to six other single-thread simulations shared the 8-core machine while these were taken.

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

From the clean-clone CI run of 2026-12-23 (.ci/run with an empty HOME), with the extracted slice. Six to eight other single-thread simulations (`make convert-dice`, `make crossings` and single bench timings) shared the 8-core machine during most of it, so the seconds are higher than on an idle machine. Seconds a cycle are those of ngspice's transient, operating point included, as each bench prints them (NAME_cpu_s, NAME_points, NAME_cycles). The convert bench runs its trim, its record and a short guard as three ngspice processes; the guard is not timed.

| Run | Corner | Cycles | Time points | Seconds a cycle | CPU minutes |
|---|---|---|---|---|---|
| convert, trim by word stepping at 1.2 V and 27 C | typical | 32 | 3,995 | 6.0 | 3.2 (mean of two) |
| convert, 128-sample ramp record | typical | 133 | 16,473 | 5.2 | 11.6 |
| convert, 64-sample sine and 12 falling cases | typical | 81 | 10,700 | 5.6 | 7.6 |
| convert, trim | slow_cold | 32 | 4,000 | 6.2 | 3.3 (mean of two) |
| convert, ramp record | slow_cold | 133 | 15,097 | 4.7 | 10.4 |
| convert, sine and falling cases | slow_cold | 81 | 9,817 | 5.1 | 6.9 |
| convert, ramp record | slow | 133 | 15,185 | 4.9 | 10.8 |
| convert, ramp record | fast | 133 | 18,748 | 5.5 | 12.1, the longest single ngspice run |
| convert, all 8 runs | all | | | | 101.0 |
| transitions, trim by word stepping | typical | 12 | 1,425 | 4.9 | 1.0 |
| transitions, untrimmed ramp of the boundaries (typical only) | typical | 38 | 4,537 | 4.4 | 2.8 |
| transitions, measurement ramp | typical | 38 | 4,534 | 3.8 | 2.4 |
| transitions, trim | slow_cold | 12 | 1,405 | 3.7 | 0.7 |
| transitions, measurement ramp | slow_cold | 38 | 4,171 | 4.0 | 2.6 |
| transitions, all 16 runs (4 corners of 4 samples) | all | | | | 63.9 |
| power, gated | typical | 52 | 6,159 | 10.7 | 9.3 |
| power, every group clocked | typical | 52 | 6,205 | 10.8 | 9.4 |
| detector, whole run (12 transients) | typical | | | | 2.6 (user time of `signoff sim`, alone on the machine) |
| detector, whole run | slow_cold | | | | 2.9 (the same) |
| startup, whole run | typical and slow_cold | | | | 0.1 each (the same) |

The power bench runs its two processes side by side, so its wall time is about half its CPU time.

## Whole CI

Two clean-clone runs of .ci/run with an empty HOME were timed with `/usr/bin/time -v` around them (user and system time, children included) on the 8-core machine, both at the same circuit:

| Run | CPU minutes | Wall time | Load |
|---|---|---|---|
| First, 2026-12-23 | 181.8 (10,873 s user, 34 s system) | 43.8 min | six to eight other simulations shared the machine |
| Second, 2026-12-23, the commit with these documents' figures | 202.9 (12,138 s user, 39 s system) | 39.9 min | nothing else ran; the sign-off ran up to 8 simulations at once |

In the second run the benches' own figures give convert 65.7, transitions 60.0 and power 21.3 ngspice minutes. The other 56 minutes are the detector deck (12 runs of about 2.7 minutes: four corners in each configuration and four for the planted range-gate fault), the convert guards, the tests, the build, the layout and its checks, startup and preamp. The CPU time of a simulation grows when all cores are busy, as the two runs show for convert (101.0 and 65.7 minutes with different loads), so a 2-core machine running two simulations at once may take less; this was not measured.

The whole CI is therefore not shown within the 200 CPU-minute limit, and it is over the 170 minutes that would leave 15% spare. Every ngspice run stays within 20 minutes (the longest is a convert ramp record at about 12 minutes). The levers left are the detector deck, which runs twelve transients in each of its 12 runs, the convert trim, which runs the same 32 cycles in the ramp and the sine run of each corner (about 25 CPU minutes in all), and the transitions bench's untrimmed ramp at typical (11 minutes).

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
