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
     - ``convert`` with sine = 1 at every corner (row conversion). The ``detector`` bench holds the input 2 mV past each transition and also slews it into the sampling instant at the sine's peak slope from both sides. A ramp case with falling samples 0.5 to 1.5 LSB below each boundary is not built yet (pending key ``falling_boundary_case``).
   * - R2
     - The group preamp cannot reach 150 ps at 100 uA with the input area that a 2.0 mV offset needs.
     - medium
     - Budget of 350 ps or less at slow, settled to 3% when the group latches fire.
     - ``benches/preamp_tran.sp`` gives gain and time constant at typical and slow: 270 ps and 288 ps for a step, 217 ps and 228 ps small-signal, gain 2.41 and 2.24 (schematic). The gain misses its 2.5 budget at slow, because the input devices were lengthened to 0.3 um to cut their Miller capacitance on the hold node (doc/failures.md). It is a design deck, not a sign-off row.
   * - R3
     - A NAND output latch reads both outputs high in reset, and a boundary undecided at capture selects a stale group, up to 8 LSB off.
     - medium
     - No output latch. The logic captures the raw dual-rail outputs, which stay valid until hold falls 0.50 ns or more after capture at every corner (clock_buffer_edges deck). A boundary undecided at capture gives that boundary's code.
     - Logic bench cases with both rails of a boundary low and stale data in another group (row logic_bench). ``convert`` at fast (row conversion). Hold slack of the flow is not built yet (pending rows flow).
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
     - doc/cpu.md gives seconds per cycle and the cycles of each bench. The model bench is not built yet.
   * - R7
     - The planted ladder fault at twice a segment's width costs the model only 0.6 dB.
     - high
     - The fault is the centre segment at a quarter of its width.
     - Not built yet: the fault belongs to the model bench (pending keys ``model_bench`` and ``ladder_fault``).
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
     - The clock buffer gives a strobe edge about 1 ns after the switches open (0.96 ns typical, 1.41 ns slow, 0.73 ns fast, clock_buffer_edges deck). The logic registers the boundary rails on it, and a boundary undecided at the strobe gives that boundary's code.
     - Logic bench cases for each boundary decided late on both sides (row logic_bench). At slow_cold the strobe comes too early for the boundary latches, so inputs up to about 2 LSB from a boundary get the boundary code and the conversion row misses there by 1 to 2 LSB (``signoff/pending``).
   * - C2
     - Only D and OVR leave the macro, so a tester cannot see a boundary comparator whose transition lies above the repeated group comparator's, and cannot trim it.
     - high
     - The logic registers the captured boundary decisions onto three pins, B8, B16 and B24, with the latency of D.
     - ``convert`` picks and confirms the trim from the B pins only. The production trim target is not built yet (pending key ``trim_table``).
   * - C3
     - The detector delay limit binds the extracted slice, but the only locked table is of kind models, which judges the schematic.
     - medium
     - A locked table of kind analog for the drawn detector slice, with the same 1.5 ns row at all four corners, is needed when the slice is drawn.
     - Not built yet: the slice is not drawn (pending key ``extracted_detector_delay``).
