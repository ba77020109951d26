Design review
=============

The plan was reviewed against the specification before design work, and reviewed again later by reading the plan. Each finding below gives the failing case, its severity, the fix in the design, and the test or run that covers it. Where the covering part is not built yet, the entry says so and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - On a 61 MHz full-scale sine a boundary preamp of 150 to 350 ps, clocked 0.10 ns after hold, lags the held input by 9 to 24 mV, so a falling sample 0.7 to 1.5 LSB below a boundary selects the upper group and reads 1 to 2 LSB high.
     - high
     - Boundary preamps of their own with a time constant of 120 ps or less at slow (95 ps small-signal and 111 ps for a step at slow, preamp_tran deck), clocked when hold rises 0.28 ns after the switches open at typical and 0.41 ns at slow (clock_buffer_edges deck).
     - ``convert`` with sine = 1 at every corner (row conversion). The ``detector`` bench holds the input 2 mV past each transition and also slews it into the sampling instant at the sine's peak slope from both sides. Twelve falling cases, 0.5 to 1.5 LSB below each boundary, are appended to the sine record at every corner; they read within 1 LSB at every corner (figure falling_code_error_lsb, CI run of 2026-12-23). The model carries the lag term: the ``model`` bench measures the boundary preamp's lag when its latch fires (15 to 21 ps at slow, three dice, ``signoff sim`` of the model bench) and the group preamp's at the group clock (4 to 5 ps), and the model subtracts lag times the input's slope from the held value.
   * - R2
     - The group preamp cannot reach 150 ps at 100 uA with the input area that a 2.0 mV offset needs.
     - medium
     - Budget of 350 ps or less at slow, settled to 3% when the group latches fire.
     - ``benches/preamp_tran.sp`` gives gain and time constant at typical and slow: 270 ps and 288 ps for a step, 217 ps and 228 ps small-signal, gain 2.41 and 2.24 (schematic). The gain misses its 2.5 budget at slow, because the input devices were lengthened to 0.3 um to cut their Miller capacitance on the hold node (doc/failures.md). It is a design deck, not a sign-off row.
   * - R3
     - A NAND output latch reads both outputs high in reset, and a boundary undecided at capture selects a stale group, up to 8 LSB off.
     - medium
     - No output latch. The logic captures the raw dual-rail outputs, which stay valid until hold falls 0.50 ns or more after capture at every corner (clock_buffer_edges deck). A boundary undecided at capture gives that boundary's code.
     - Logic bench cases with both rails of a boundary low and stale data in another group (row logic_bench). ``convert`` at fast (row conversion). The flow's constraints hold the comparator rails valid until the latch reset 0.4 ns after capture, and the routed logic meets hold with 0.115 ns to spare at slow and 0.133 ns at fast with a 5% derate (``flow`` bench, row hold_slack).
   * - R4
     - At 6.1 LSB/ns a fixed 0.25 ns aperture delay is 1.5 LSB, and a 50 ohm reference source moves threshold 31 by 1.5 LSB.
     - medium
     - ``convert`` fits one aperture delay per run within 0 to 0.5 ns and prints it as aperture_ns. References are driven through 2 ohm.
     - ``tests/test_measure.tcl``: an ideal quantiser with a known 150 ps delay reads 0 LSB with the fit, at 150 ps. Without the fit it reads 1 LSB, not the 2 LSB that the review gave, because 150 ps at 6.1 LSB/ns is 0.92 LSB and a floor quantiser can then differ by one code at most. A 400 ps case reads 3 LSB without the fit and 0 with it.
   * - R5
     - The 7 to 8 code edge is the lower of the boundary comparator's and the repeated group comparator's transitions, so a DNL taken from the group comparator alone is wrong near the boundaries.
     - medium
     - ``transitions`` and the measurement code compute edges by the encoder's rule, min(boundary, repeated comparator).
     - ``tests/test_measure.tcl`` with one boundary trimmed to an end code (its transition 8.75 mV low moves the edge) and with the boundary above the repeated comparator (the edge stays). The review's figures for its example (-0.55 and -0.76 LSB) were not reproduced. With only those two transitions moved, the computed DNL is about 0.16 and 0.05 LSB, so the example needs more edges moved than it states.
   * - R6
     - Trim by ramping every word and model runs on the whole converter would take about 2,100 CPU-minutes.
     - high
     - Trim by one untrimmed transition, a computed code and one confirming transition. ``transitions`` ramps all 35 comparators at once on separate inputs. Every bench is budgeted in cycles.
     - doc/cpu.md gives seconds per cycle and the cycles of each bench. The ``model`` bench takes its thresholds and transistor transitions from the transitions netlist (18 cycles of ramp, DC sweeps and .noise) and five short transients of the core, about 3 CPU minutes a die, instead of runs of the whole converter.
   * - R7
     - The planted ladder fault at twice a segment's width costs the model only 0.6 dB.
     - high
     - The fault is the centre segment at a quarter of its width.
     - The ``ladder_centre`` fault (tests/faults/ladder_centre.patch, segment 16 drawn at a quarter of its width) fails sndr through the model: 24.2 to 25.0 dB on the three dice at slow against the 28.5 dB limit, where the clean netlist reads 31.1 to 31.3 dB (``signoff sim`` of the model bench on a patched copy and on the clean tree).
   * - R8
     - A comparator sigma of 2.87 mV gives a 13% chance that a seed breaks the DNL limit, 18% at slow.
     - medium
     - Comparator sigma of 2.5 mV or less at every corner (preamp 2.0 mV, latch 3.5 mV, preamp gain 2.5 or more at slow).
     - ``transitions`` prints comparator_sigma_mv beside dnl_lsb at every corner and sample.
   * - R9
     - The logic in d_cosim draws no current from VDDD, so its power is missing from the total.
     - medium
     - The power bench runs the logic as its synthesised netlist of kit cells on transistors.
     - ``power`` prints each supply's share, with VDDD from the transistor netlist.
   * - R10
     - A reset might draw a new mismatch sample between trim and measurement.
     - not a fault here
     - Kept as a guard.
     - ``transitions`` trims and measures in one ngspice process. ``convert`` runs its trim, record and guard as separate processes (d_cosim allows one analysis a process) that draw the same die from the header's seed, and its guard process goes to the corner and back. Both compare each boundary preamp's output with the input held at its threshold at 1.2 V and 27 C, before and after the corner, and fail if it moved by more than 10 uV. The comparison is of a preamp balance, not of a latch transition, because the ramps resolve transitions to 0.5 mV at best. ``tests/test_bench.tcl`` checks the guard with moves of 9 and 11 uV in both directions.

Second review
-------------

These cases came from a second reading of the plan, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - An input a few microvolts below threshold 8 makes the boundary decide late (b8n at 2.8 ns). Group 0 is clocked too late to decide by capture, and with b8n high at capture the logic reads group 0 as all zeros, code 0 instead of 7.
     - high
     - A strobe edge after the boundary decisions, now from a replica of the boundary path (a latch on ladder taps 30.5 and 30 and a range gate), 0.98 ns after the switches open at typical, 1.56 ns at slow, 0.68 ns at fast (timing deck). The logic registers the boundary rails on it, and a boundary undecided at the strobe gives that boundary's code.
     - Logic bench cases for each boundary decided late on both sides (row logic_bench). The strobe leaves 19 to 25% of its delay to spare after the boundary decision at 1 LSB at the four corners, and the conversion rows read 1 LSB at every corner (CI run of 2026-12-23).
   * - C2
     - Only D and OVR leave the macro, so a tester cannot see a boundary comparator whose transition lies above the repeated group comparator's, and cannot trim it.
     - high
     - The logic registers the captured boundary decisions onto three pins, B8, B16 and B24, with the latency of D.
     - ``convert`` picks and confirms the trim from the B pins only, and so does ``make trim``, the production trim, which ramps every word of every boundary and reads only the B pins (doc/benches.md, Production trim; its table at typical is in doc/datasheet.md).
   * - C3
     - The detector delay limit binds the extracted slice, but the only locked table is of kind models, which judges the schematic.
     - medium
     - A locked table of kind analog for the drawn detector slice, with the same 1.5 ns row at all four corners, is needed when the slice is drawn.
     - signoff/detector_slice.toml, of kind analog, includes the locked detector_slice.limits.toml and runs the detector deck on the extracted slice: 1.43 ns worst at slow (CI run of 2026-12-23).

Review of the first converter
-----------------------------

These findings came from reading the first converter's netlists and running its benches on the schematic. Figures in the last column come from the runs named there. "CI run of 2026-12-23" is ``signoff run`` of both configurations on a clean clone at the commit that widened the latch pre-discharge; the design decks were run with ``signoff sim`` at the same commit. Every run below simulates the netlist extracted from the drawn detector slice (boundaries 8 and 16 and the range gate of group 1) and the schematic of every other block.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - track_hold had no hold capacitor. The held value drifted about 7 mV after the switches opened, and with no mismatch the trim found boundary 8 at +5 mV and 24 at -3 mV at typical, an error growing with the input.
     - high
     - A 150 fF cap_cmim on each hold node (10 by 10 um), full-size NMOS dummies that cancel the signal-dependent switch charge, 7 by 7 um cap_cmim from track to each hold node against the common-mode pedestal, and 12 fF neutralising cap_cmim in each group preamp from input to opposite output against the Miller charge of preamps in triode (doc/failures.md).
     - ``benches/track_hold_error.sp`` prints held minus input at -0.15, 0 and +0.15 V. Signal-dependent error at the boundary latches 0.85 mV typical, 1.70 mV slow, 0.54 mV slow_cold (crossings), 2.99 mV fast, so the 1 mV target is met at typical and slow_cold only. Drift after opening within 3.5 mV (0.19 LSB) at every corner, met. Full-scale step short by 4.4 mV (0.24 LSB) at slow, met; 8.7 mV (0.47 LSB) at slow_cold. The nominal-die trim now picks code 4 for all three boundaries at typical (convert). The conversion rows are met at every corner (1 LSB). Missed parts stay here as misses: the fast corner, whose error comes from the faster switches' charge, was not repaired.
   * - D2
     - The boundary latch needed 1.22 ns at 2 mV at slow_cold while the strobe came 0.85 ns after hold; the detector delay was 1.45 ns at slow on the schematic.
     - high
     - Latch with a PMOS transfer pair straight into an NMOS flip-flop (no PMOS half), 12 by 0.3 um pair, 4 um tail switch. The strobe comes from a replica latch comparing ladder tap 30.5 with tap 30 (4.7 mV) and a range gate, so it slows with the boundary latches. Pre-discharge devices widened to 1 um once drawn.
     - Timing table at every corner in the README (timing deck): strobe spare 19 to 25%, setup spare 0.18 ns at slow. detector_delay on the extracted slice 1.43 ns at slow, 1.30 ns at slow_cold, 0.86 ns typical, 0.60 ns fast (CI run of 2026-12-23), against 1.5 ns. The 1.2 ns target for the schematic is missed at slow, where the extracted slice gives 1.43 ns; conversion at slow_cold reads 1 LSB, met.
   * - D3
     - The untrimmed boundary offset was 4.33 mV rms against a ±8.3 mV trim, so about one boundary in sixteen could not be trimmed.
     - high
     - Boundary preamp inputs 48 by 0.2 um (8 fingers), tails 84 by 0.5 um, trim pairs rescaled to a 2.46 mV step and ±8.62 mV range at typical.
     - Untrimmed rms 2.34 mV, mean of 4 samples at typical (2.99 mV on sample 3), against 2.7 mV, met on the mean (CI run of 2026-12-23). ``trim_range`` deck: step 2.44 to 2.48 mV and range ±8.55 to ±8.68 mV at the four corners, monotonic; 3 sigma plus 1 mV systematic is 8.0 mV, inside the range. boundary_offset after trim -1.5 to +1.5 mV at every corner and sample (CI run of 2026-12-23); before the pre-discharge was widened, a hysteresis of the drawn latches gave +4.5 mV at slow (doc/failures.md).
   * - D4
     - Comparator sigma up to 3.95 mV against 2.5 mV, group preamp gain 2.24 at slow.
     - medium
     - Latch offset cut by the narrow tail switch in the integration phase; group preamp inputs 18 by 0.3 um.
     - comparator_sigma_mv 1.36 to 2.86 mV over 16 dice (CI run of 2026-12-23): 6 of 16 exceed 2.5 mV, so the target is missed. The group preamp gain is 2.01 at slow (preamp_tran deck), below 2.5. DNL is -0.64 to +0.65 LSB on all 16 dice, inside ±0.7.
   * - D5
     - CI took 61 minutes on 8 cores, one convert run 34 minutes.
     - high
     - ``option klu``, ``option xtrtol=7`` and ``option noopiter`` in convert and power, trim by stepping the word at a fixed input, transitions ramp of 35 steps of 1 mV, untrimmed ramp at typical only, power as two processes of 36 cycles. A trim or guard that several runs would simulate alike was simulated once and shared (``bench::shared``), until F5 below removed the sharing; the untrimmed ramp runs the detector without the groups; the detector deck aims each case from the shift its slope last needed and stops at the first whole run within 0.1 mV of its goal.
     - doc/cpu.md. A clean-clone run of .ci/run held to two cores took 210.4 CPU minutes and 115.6 minutes wall before these last changes, and 167.3 CPU minutes and 92.2 minutes wall after them (commit 4b1ec71). With the model bench, its fault, the flow and the flow's netlist added, a run held to two cores at 191a12a took 169.8 CPU minutes and 93.0 minutes wall: within 200 CPU minutes, within the 15% spare by 0.2 minutes, and within 120 minutes on two cores. The longest ngspice run is the convert ramp record at fast, 8.9 minutes in the four-core run at the same commit.
   * - D6
     - The conversion rows run on the nominal die only.
     - medium
     - ``make convert-dice``: convert on seeds 1 and 2 and the nominal die at typical and slow_cold, ramp and sine.
     - doc/convert_dice.md: 12 runs, all at 1 LSB.
   * - D7
     - The bias cell sets its own current, so start-up must be shown.
     - low
     - Locked row bias_startup.
     - ``startup`` deck: 0% tail-current error at every corner (CI run of 2026-12-23) and at the six crossings.
   * - D8
     - Three binary-weighted pairs give odd multiples of a half step, so code 4 is not zero.
     - low
     - Documents corrected: code 4 raises the threshold by half a step (+1.23 mV at typical), code 3 lowers it by half a step. ``scripts/trim.tcl`` computes shifts as (code - 3.5) steps.
     - ``trim_range`` deck prints the shift of every code at every corner.
   * - D9
     - The fitted aperture sat at 0, the lower bound of its 0 to 0.5 ns range.
     - low
     - Range widened to -0.5 to +1.0 ns.
     - tests/test_measure.tcl: known delays of -150, 150, 400 and 700 ps are found, -700 ps and 1.3 ns stop at the range ends. Fitted apertures in the CI run lie between 0 and 0.66 ns, inside the range.
   * - D10
     - ``make demo`` stopped with a Tcl error after its whole simulation because gnuplot was missing.
     - medium
     - ``scripts/install.sh``, shared by ``make demo``, ``make check`` and .ci/run, installs the apt packages and checks every tool, and the demo checks gnuplot before simulating.
     - tests/test_setup.tcl. ``make demo`` in a clean clone with an empty HOME wrote build/demo/ramp.png (13 minutes wall); ``make check`` runs inside .ci/run in a clean clone with an empty HOME.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - Once the slice is drawn, the planted detector fault in spice/detector_slice.spice is no longer simulated.
     - medium
     - The fault (tests/faults/range_gate_rail.patch) feeds the gate of group 2 in spice/detector.spice from the wrong rail of boundary 16. The detector deck holds the whole detector and measures gclk2 beside gclk1.
     - Fault entry range_gate_rail, failing spec:detector_delay (CI run of 2026-12-23). The drawn slice has its own planted layout fault, slice_drain_cross, which fails lvs.
   * - E2
     - The CPU budget was nearly spent before the flow, layout and slow corners.
     - medium
     - Transitions ramp at 1 mV a step; power as two processes of 36 cycles (32 samples; the 48-sample record gave the same ratio within 0.14 points); each bench timed at typical and slow_cold.
     - doc/cpu.md. Power takes 7.6 and 7.4 CPU minutes for its two processes (two-core CI run at 4b1ec71). The whole CI took 167.3 CPU minutes there before the model and flow benches. With them, the routed logic netlist made the power bench dearer, so its record went from 32 to 24 samples (15.5 CPU minutes at 191a12a), and the model bench's DC sweeps step 2 mV. The whole CI then took 169.8 CPU minutes on two cores and 180.3 on four at 191a12a, so the 15% spare is met only on the two-core run, by 0.2 minutes.

Review of the finished converter
--------------------------------

These findings came from reading the converter that met every locked row, running its CI on a clean clone, running its timing deck at slow and running the strobe path on 30 mismatch dice at each corner. "Strobe bench" is ``signoff sim signoff/aurgate.toml strobe --corner CORNER`` and "timing deck" is ``signoff sim signoff/aurgate.toml timing --corner CORNER``, both of 2026-12-24 on the final netlists (extracted detector slice, schematic rest).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The strobe replica was a bare latch comparing ladder tap 30.5 with tap 30, 4.7 mV apart, against an offset sigma of about 2.4 mV at typical and nearer 5 mV at fast. On 3 of 30 dice at typical, 2 at slow, 2 at slow_cold and 7 at fast the latch decided sn, the strobe never rose, and every code read 8. No row saw it, because the conversion rows run the nominal die.
     - high
     - The replica compares REFP with tap 26 (56 mV), and three range gates after it set the delay (spice/strobe.spice). GATE_EN of the gates is tied high. The capture inverters are 0.5 um long, so a group comparator clocked at a late strobe still decides before capture at slow. The group preamp tails went from 69 to 58 uA (F3), which moved that decision 0.02 ns later.
     - Strobe bench, 30 paths of their own mismatch in one run a corner, rows strobe_fired, strobe_early_spare, strobe_late_spare and strobe_replica_margin of signoff/aurgate.toml. See the datasheet's Timing section for the figures of each corner.
   * - F2
     - flow/aurgate_logic.sdc assumed hold at 0.25 ns, the group decisions at 2.2 ns and the strobe 1.2 ns ahead of capture. The timing deck at slow gave hold at 0.43 ns, the group decision at 2.66 ns and capture at 2.84 ns, so the rails had 0.18 ns before capture, not 0.8 ns.
     - medium
     - Every event time of the constraints comes from the timing deck after the strobe and capture changes, the setup side from slow and each hold-side time from the least of the four corners, and each value names its run. The logic went through the flow again.
     - Flow bench: 0 violations, setup slack 0.0886 ns (reset release, slow Liberty corner), hold slack 0.0917 ns (rails against capture, slow Liberty corner).
   * - F3
     - The power bench simulated the logic netlist of write_cdl, which holds no wiring, while the SPEF holds about 0.75 pF over 352 nets. The total was 10.83 mW against 11 mW.
     - medium
     - flow/write_cells.tcl lumps each routed net's SPEF capacitance to VSS in the logic netlist (350 nets, 0.778 pF). The strobe path has its own supply line in the power table. With the wiring and the new strobe the total read 11.11 mW, so the group preamp tails went from 69 to 58 uA with 6.5 kohm loads, which keep the 0.38 V output common mode.
     - Power bench at typical: 10.28 mW, 6.5% under 11 mW. A 48-sample record read 10.26 mW, 0.02 mW from the 24-sample one, against 0.55 mW of margin.
   * - F4
     - The detector deck times the detector_delay row from the hold clock at the slice, which holds no clock buffer. The plan counted from the switches opening, where the same path is about 1.86 ns at slow.
     - low
     - The row stays at the slice's hold input. The datasheet's timing table gives the path from the switches opening as well.
     - Detector deck, which prints the switch opening and the hold edge of its first case. From the switches opening the path is 1.70 to 1.88 ns at slow and 1.50 to 1.67 ns at slow_cold (datasheet, Timing), and from the slice's hold input, the row, 1.27 to 1.45 ns and 1.14 to 1.32 ns.
   * - F5
     - scripts/bench.tcl kept trim and guard logs in build/shared_runs and handed them to other runs, and slow_cold took its transitions trim from slow, against the rule that benches share no results.
     - medium
     - bench::shared, the deck keys and build/shared_runs are gone. Every run simulates its own trim and guard. A trim on the core without its four groups moved the convert trim codes, so the convert trim keeps the whole core (doc/failures.md). The strobe bench's alter-based sweeps and a shorter record for the power run with every group clocked save some CPU, but not enough.
     - The whole CI, doc/cpu.md: 216.1 CPU minutes on eight cores at 8504a8c, over the 200-minute limit, so the budget stays open in signoff/pending (ci_budget).
   * - F6
     - The transmission gates' PMOS halves were 4 um beside the 160 um NMOS and never conduct over the input range. The held value's signal-dependent error was 3.0 mV at fast against the 1 mV design target.
     - low
     - track_hold.sch says what the PMOS is for. 80 um PMOS halves cut the error at fast to 0.64 mV but raised slow to 3.25 mV, so 24 um with 12 um dummies was kept (doc/failures.md).
     - track_hold_error deck: worst 2.01 mV (slow), 1.96 mV at fast. The 1 mV target stays missed, and the conversion rows are met at every corner.

Review of the repairs planned for the finished converter
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - A strobe row that checks one side reads a replica whose offset nearly cancels its input, or a strobe that never fires, as the best die, and a group clocked at a late strobe may not decide before capture.
     - high
     - Rows per path: fired, early spare, late spare (capture minus a 0.1 LSB group decision clocked at that strobe) and replica offset sigma against its input. A path whose strobe never rises prints a failure and no spare.
     - Strobe rows at every corner.
   * - G2
     - Constraints taken before the timing moves hide the fast corner, where reset follows capture soonest.
     - medium
     - The constraints were taken last, after the capture and preamp changes.
     - Flow bench.
   * - G3
     - The CPU budget did not close with the cache gone and 30 strobe dice as 120 runs.
     - high
     - The strobe rows run 30 independent paths in one run a corner.
     - doc/cpu.md. The whole CI took 216.1 CPU minutes at 8504a8c, so the budget is not closed (signoff/pending, ci_budget).
   * - G4
     - The routed wiring and the repaired strobe path add power, so about 0.5 mW had to come out.
     - medium
     - The strobe path has its own line in the power table, and the total is checked on the final netlist. The saving came from the group preamp tails on VDDA.
     - Power bench.
   * - G5
     - Extraction of the group preamp draws new dice for dnl, boundary_offset and the model rows.
     - medium
     - Belongs to the drawing of the group preamp, which is not done yet (signoff/pending, preamp_layout).
     - dnl, comparator_sigma_mv, once the preamp is drawn.

Later finding
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - Trim picked at typical, read at ff, 1.32 V, 85 C: die 16, boundary 24, +5.25 mV.
     - high
     - Bias loop; trim pairs steered from REFP and REFN; RC filters on the strobe replica's inputs.
     - Row boundary_offset_fast_hot; ``make boundary-crossings``.
   * - H2
     - Codes taken soon after power-up are wrong while the bias loop settles; the datasheet gave no wait.
     - low
     - Datasheet Bias section gives the 1 us wait.
     - startup deck (row bias_startup).
   * - H3
     - Group latches at slow kept the reset kick and an unfinished reset, so decisions alternated over 10 mV; model bench stopped on two dice.
     - high
     - 3 um pre-discharge, PMOS kick cancellation (latch_group).
     - Rows dnl_both_ways, comparator_hysteresis.
