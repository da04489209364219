Design review
=============

1. Findings
-----------

The plan was reviewed before design work by reviewers who had no part in it. A second set of cases was raised later against the plan and the specification. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Rows 1 to 12 are the first review, rows 13 to 16 the second. Rows 17 to 21 come from a review of the design as built for the first two cells, by one reviewer who had no part in it and who showed each case with a short ngspice run. Rows 22 to 26 were found while the six cells of release 0.1 were brought through discovery and comparison with the kit. Rows 27 to 33 come from a review of that work as built, by one reviewer who had no part in it and who showed each case with a run on a kit cell or on a small cell of its own. Row 34 was found on a last reading of the change. Rows 35 to 37 come from a second simulation of the committed sample, run at review with decks written apart from the project's, and rows 38 and 39 were found while those cases were repaired. Rows 40 to 43 come from a review of the repair as built, by one reviewer who had no part in it. Rows 44 to 48 were found while the six cells were characterised at TT for release 0.2, by signoff's checks and by the direct runs. Rows 49 to 54 come from a review of that work as built, by one reviewer who had no part in it and who showed each case with a run. Rows 55 to 59 are findings 18 to 22 of the plan's third review (output load and search jobs). Rows 57 to 59 are built in the repair that brings the model-guided search in column jobs, and row 60 was found while the bounds were studied at every load. Rows 61 to 64 come from a review of the repair as built, by one reviewer who had no part in it and who showed each case with a call on the project's own functions. Row 65 was found in the six-cell release run. Rows 66 to 69 were found while the model-guided search was brought up on single tables of the sample cells. Rows 70 to 75 come from a review of the search as built, by one reviewer who had no part in it and who showed each case with a run of the project's decks, real or with the transient replaced by a fixed law. Row 76 was found when both searches were counted on the same points of the six cells. Rows 77 to 81 and 87 were found while release 0.2 was brought to three corners with its combinational cells, counter and timed path. Rows 82 to 86 come from a review of that work as built, by one reviewer who had no part in it and who showed each case with a run or a call on the project's own functions. Rows 88 to 90 are findings 23, 24 and 26 of the plan's fourth review (one search a point, index points and layout), built in the search-and-check repair. Rows 91 to 97 come from a review of that repair as built, before its release, by one reviewer who had no part in it and who showed each case with a run of the project's decks or with trial lines built by hand. Row 98 is finding 25 of the plan's fourth review, built in the index-point repair, and row 99 was found while it was built. Rows 100 to 104 come from a review of that repair as built, by one reviewer who had no part in it and who showed each case with a call on the project's own functions, and row 105 was found in its first run. Row 106 was found by a run of the ICGx1 capacitance deck from either stored state.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The transmission gate of DFFHQNx1 puts master and slave nets in one component, so loops found over every edge merge into one and every flop reads as a latch.
     - high
     - Signal-flow edges carry their enabling input levels, and loops are found separately for each level of each input.
     - ``tests/test_discovery.py::test_loops_per_clock_level`` (loops at CLK=0 and CLK=1 for the six cells of release 0.1), and ``python3 -m olarcfinder compare --all`` in ``make check``, which finds the kit's ``ff``, ``latch`` and ``statetable`` groups on all six
   * - 2
     - DHLx1 setup at the closing edge has no clock-to-output edge, and hold never moves the output, so a clock-to-output push-out cannot be measured and every hold bracket fails.
     - high
     - Outcomes and the push-out reference are set per timing type. Latch setup uses the data-to-output delay, latch hold the output's excursion, and flop hold starts the output at the other rail.
     - ``tests/test_arcs.py`` (cases per timing type), the confirmation transients of both bracket ends, the DHLx1 tables of ``make sample``, and the direct runs of ``make verify``, which judge latch setup on the data-to-output delay and latch hold on the excursion at eight points of DHLx1 and DLLx2 off the slew grid
   * - 3
     - The cache key left out the included sub-circuit, ``.spiceinit`` and the ngspice version, so a changed netlist returned old numbers.
     - high
     - The key is the SHA-256 of the expanded deck, ``.spiceinit`` and ``ngspice -v``, and entries are renamed into place.
     - ``tests/test_measure.py::test_fin_change_misses_the_cache``, ``tests/test_runner.py``
   * - 4
     - ``uic`` with ``.ic`` on the storage nodes only starts both clock phases at 0 V and leaves the stored state to a race.
     - high
     - ``.ic`` is set on every node of every net from the switch-level solution, and the output level is checked before the measured edge.
     - ``tests/test_measure.py::test_wrong_initial_state_is_named``, ``tests/test_bounds.py::test_wrong_initial_state_is_named``. The SS corner run is not built yet (``signoff/pending``).
   * - 5
     - The clock-sense fault changes every deck of the CI sample, so its rebuild misses the cache and runs past the CI budget.
     - high
     - Fault 1 is a command fault on one point of each kind, and fault 2 patches Python only.
     - Fault 1 is the ``[[fault]]`` entry ``tests/faults/clock_sense.patch``, caught by ``python3 -m olarcfinder.check.spot DFFHQNx1`` against the committed sample. Fault 2 is the ``[[fault]]`` entry ``tests/faults/hold_bound.patch``, which changes Python only, so ``make lib`` in the copy takes every search from the cache and ``make verify`` reports the wrong holds as misses. Both are run by ``signoff run`` in ``make check``.
   * - 6
     - A ``meas`` that finds no crossing leaves its vector undefined while ngspice exits 0, so a strict runner fails whole jobs.
     - medium
     - Trials are classed from measures that always return a value, and crossings are measured only on passing trials.
     - ``tests/test_runner.py`` (a trial with no crossing fails the job with the deck's path)
   * - 7
     - With loop detection dropped, DHLx1 evaluates to X while CLK is low, and a reader that refuses X crashes instead of reporting a wrong value.
     - medium
     - X is carried into the result and reported as an undetermined function, and ``compare`` lists the missing group, arcs and output function.
     - The ``[[fault]]`` entry ``tests/faults/loop_detection.patch``, caught by ``python3 -m olarcfinder compare DHLx1`` (``group latch only in the kit``), and ``tests/test_compare.py::test_latch_without_loops_names_the_missing_group``
   * - 8
     - DFFASRHQNx1 with its state bit on the slave would get RESETN to QN typed clear while QN rises.
     - medium
     - Asynchronous arcs are typed by the direction they drive the output, and each pin is typed clear or preset by the level it forces there.
     - ``tests/test_arcs.py::test_reset_and_set_arc_types_against_the_kit`` (RESETN preset negative_unate, SETN clear and preset positive_unate, as in the kit), ``tests/test_discovery.py::test_asynchronous_flop``
   * - 9
     - The transient cost holds only at 10 ps slews, so the CI sample costs more than planned.
     - medium
     - Windows are sized per point, and the cost is a count of transients printed by a benchmark.
     - ``python3 -m olarcfinder bench`` in ``make sample`` prints transients per written constraint point (mean and worst), the failed checks and the wall time per cell, and the same count against the five-load reports of release 0.2. README section 5 and ``reports/ci_sample_tt.md`` give the figures of a clean CI run, and ``reports/constraints_tt.md`` those of the six cells.
   * - 10
     - The monitor's rows had no budget line.
     - medium
     - The monitor gets its own configuration.
     - Not built yet: the monitor stands in ``signoff/pending``.
   * - 11
     - The full library with a blind search is about 13 hours of CPU, over one session.
     - medium
     - One make target per cell and corner, a cache that survives between sessions, and neighbour-seeded brackets.
     - Per-cell targets in the ``Makefile``, ``make release`` at each corner, and the measured time of every target and of each corner's release in the budget document (``doc/budget.rst``), each figure with the run that made it.
   * - 12
     - A session keeps about 1.4 MB a trial, so a 49-point job grows past a gigabyte.
     - medium
     - Only probed nodes are kept and each trial's plot is destroyed.
     - Peak session memory printed by ``python3 -m olarcfinder bench``, recorded in ``reports/ci_sample_tt.md``
   * - 13
     - A neighbour-seeded bracket moves the far-pass end near the boundary, where the delay is already pushed out, so a push-out reference taken there lets the table allow more than f of push-out, by an amount that depends on the seed.
     - medium
     - Each point's reference is its own trial at the fixed far-pass offset, whatever the seeded bracket. The case was not simulated, because the design never took the reference at the seeded end.
     - ``tests/test_measure.py::test_reference_is_taken_at_the_far_pass_end_at_every_load``
   * - 14
     - A clock gate whose enable falls just before the clock can pass a runt on the gated clock as a setup pass, and hold with the enable rising late has no defined outcome.
     - medium
     - The rule for the clock gate is written into its pending row: with the gate turning off or held off, the gated clock must stay at its idle level with an excursion of at most f of the swing.
     - ``tests/test_arcs.py::test_gate_turning_off_is_judged_on_the_idle_level`` and the confirmation transients of ``compare --all`` (both bracket ends of every ICGx1 setup and hold table). The measured tables are not built yet (ICGx1 stands in ``signoff/pending``).
   * - 15
     - A flop whose data passes a delay chain has a setup time past the far-pass end, so the setup arc is rejected and the cell is written without it, and OpenSTA then checks no setup.
     - high
     - Every class marks its required arcs (clock to output, setup and hold). A required arc that is not confirmed stops the cell by name, and nothing is written for it. Only pulse width is optional.
     - ``tests/test_measure.py::test_unconfirmed_setup_fails_the_cell`` on ``tests/cases/slow_flop.sp`` (DFFHQNx1 behind 40 loaded inverters)
   * - 16
     - Pin capacitance had no stated method and no second check, so a factor of 2 could ship.
     - medium
     - Capacitance is the charge drawn from the pin's own source over one ramp and the 60 ps after it, divided by the supply, at every level of every other input, per edge, the largest value being written (row 19). A second simulation charges the pin through a resistor and compares the charge. signoff's arcs check also compares capacitance within a factor of 1.35.
     - ``tests/test_measure.py::test_pin_capacitance_against_rc_charging``. The ``verify`` row of the brief is not built yet (``signoff/pending``).

   * - 17
     - At SS (0.63 V, 100 C) the delay window of slew/0.8 + 60 ps + 12 ps/fF ends with the output mid-swing (DFFHQNx1 CLK to QN rise at 40 ps and 5.76 fF ended at 0.46 V), so a required arc fails confirmation and the cell stops.
     - high
     - A trial whose output started at the right rail but has not settled within 10 % of the other is run again with a window twice as long, at most three times, and the count is printed on its line. The rejection message now states the levels against the 10 % rule.
     - ``tests/test_measure.py::test_slow_corner_output_gets_a_longer_window`` (the test latch at SS, 5 ps and 46.08 fF)
   * - 18
     - DFFASRHQNx1 has SETN and RESETN in its next-state function as data pins, so six of its seven required arcs have no stimulus or the wrong start state, and the cell stops.
     - high
     - SETN and RESETN are found as asynchronous pins and held off in the next-state table, and every case sets them to their levels.
     - ``tests/test_arcs.py::test_async_flop_required_arcs_have_cases``, and the 39 confirmation transients of DFFASRHQNx1 in ``compare --all``
   * - 19
     - Pin capacitance with every other input low reads D of DHLx1 with the latch closed, about 18 % under the value with CLK high.
     - medium
     - Each pin is measured at every level of every other input, the largest value is written per edge, and the range is kept in the report.
     - ``tests/test_measure.py::test_capacitance_keeps_the_largest_side_level``, ``tests/test_measure.py::test_pin_capacitance_against_rc_charging``
   * - 20
     - Seeded searches cost 13.5 to 17.9 transients a point against the plan's goal of under 10. Seeded and blind bounds agreed within 0.08 ps on all 49 points of DFFHQNx1 setup fall.
     - medium
     - None yet. The cost stands in ``signoff/pending`` as a goal not met.
     - ``python3 -m olarcfinder bench``, recorded in ``reports/ci_sample_tt.md``
   * - 21
     - Without a seed the bracket check repeated the reference trial, so confirmation's far-pass check could not fail and each first point spent one trial for nothing.
     - low
     - An unseeded search takes its far-pass end from the reference trial, and confirmation checks the pass-fail outcome there.
     - ``tests/test_measure.py::test_reference_is_taken_at_the_far_pass_end_at_every_load`` (the unseeded point's first search trial is at the far-fail end)

   * - 22
     - ICGx1 drives GCLK low whenever CLK is low, whatever ENA, SE and the stored level, so a test of forcing alone took CLK for an asynchronous pin and classed the gate as unclocked storage.
     - high
     - A forcing pin is asynchronous only if the outputs keep the forced value once it lets go, with the other forcing pins held off. The gate's output shows the latch again, so its clock fails that test.
     - ``tests/test_discovery.py::test_clock_gate``, ``tests/test_discovery.py::test_flops_and_latches_have_no_asynchronous_pin``
   * - 23
     - DFFASRHQNx1 with RESETN low and CLK low has its master following D, and QN is forced only while SETN is high (both low give QN low). A rule asking every loop to be forced, or the output to be forced whatever SETN, found no asynchronous pin.
     - high
     - Only the outputs must be forced. A pin that forces only while another is off is found on a later pass with the first held off.
     - ``tests/test_discovery.py::test_asynchronous_flop`` (SETN clear, RESETN preset, both variables L, as in the kit)
   * - 24
     - Conditional candidates of one arc shared a run folder named from the timing type and pins, so two conditions of one pulse width ran in one folder at the same time.
     - medium
     - The job name carries the condition.
     - ``tests/test_arcs.py::test_each_condition_runs_in_its_own_folder``
   * - 25
     - The pulse width of DFFHQNx1 was written for D low only. With D high the high pulse needs 53.5 ps at 80 ps slew against 48.3 ps written.
     - medium
     - Pulse width is measured under each level of D and written per condition, and the unconditional table is the worst of them point by point.
     - ``tests/test_arcs.py::test_pulse_width_is_the_worst_of_both_data_levels``, ``tests/test_bounds.py`` (worst of two conditions in both orders), the CI sample Liberty and its ``[[rebuilt]]`` check
   * - 26
     - DFFASRHQNx1 has no non-sequential setup and hold between the release of SETN and of RESETN, so the order in which the two pins let go is not checked. The kit writes them.
     - medium
     - None yet. They are not candidate arcs of release 0.1 and stand as explained differences from the kit.
     - ``tests/cases/kit_arc_differences.txt``, read by ``compare --all``

   * - 27
     - A pin dropped from a condition was simulated only at its low level. On SDFHx1, setup of D falling ``when "!SE"`` is 9.86 ps with SI low and 13.44 ps with SI high at 5 ps slews (the kit splits on SI), so the table was 3.6 ps optimistic.
     - medium
     - A condition that leaves pins out is measured at every level of them and written as the worst of those runs. The runs are confirmed like any arc and are not written on their own.
     - ``tests/test_arcs.py::test_condition_is_the_worst_over_the_pins_it_leaves_free``, ``tests/test_arcs.py::test_a_failed_run_rejects_its_condition_and_the_worst``, the 16 runs confirmed by ``compare --all`` on ICGx1 and DFFASRHQNx1
   * - 28
     - With ngspice missing, the spot check printed "differs from the sample" for every figure, so the clock-sense fault could be counted as caught by a run that never happened.
     - medium
     - A failed run reads "could not be compared" and still fails the command. Only a figure off by more than 0.5 ps, a timing type that differs or a figure missing from the sample reads as a difference.
     - ``tests/test_spot.py::test_missing_ngspice_fails_without_the_fault_phrase``
   * - 29
     - A negative-edge gate (latch open while CLK is high, GCLK = CLK + !ENA latched) was written with IQ = !ENA, so its gated-clock arc came out ``when "!ENA"`` and no candidate was confirmed.
     - medium
     - IQ is 1 when the gate passes the clock, and the state function is CLK + !IQ for a negative-edge gate.
     - ``tests/test_discovery.py::test_negative_edge_gate_stores_the_enable``, ``tests/test_arcs.py::test_negative_edge_gate_arcs_confirm`` on ``tests/cases/hand_cells.sp``
   * - 30
     - A latch whose RN low forces Q low at either clock level had RN read as data (``data_in : "!D * RN"``), because Q does not keep the forced level once RN lets go while the latch is open. Forcing RN in by hand then crashed the delay deck, whose cases lacked RN.
     - medium
     - A pin is asynchronous when its level forces the outputs and some net of a storage loop. A latch gets clear and preset, and every latch case carries the inactive levels. Recovery and removal of a latch's asynchronous pin are not built and are rejected by name, so such a latch stops at characterisation.
     - ``tests/test_discovery.py::test_latch_with_reset``, ``tests/test_arcs.py::test_latch_reset_is_held_off_and_its_recovery_is_not_built``
   * - 31
     - ``compare`` matched arcs without looking at their tables, so a clock-to-output arc that lost its ``cell_fall`` passed.
     - low
     - The table names of each matched arc are compared and a difference is printed by name.
     - ``tests/test_compare.py::test_matched_arc_with_a_table_missing_is_named``
   * - 32
     - The clock gate took its edge from a level kept beside the recorded sense, so with the sense inverted ICGx1 still came out ``setup_rising`` and ``latch_posedge_precontrol`` and the planted fault could not reach it.
     - low
     - Every level of the gate is read back from the recorded sense, and the separate level was removed.
     - ``tests/test_discovery.py::test_gate_reads_its_edge_from_the_recorded_sense``
   * - 33
     - On the latch with RN, RN rising while the latch is open lets D through, and that arc is typed ``preset`` by the direction Q moves. Some libraries fold it into the ``clear`` arc of RN.
     - low
     - None. The arcs are typed by the direction they drive the output, as for DFFASRHQNx1 whose SETN gives both clear and preset arcs in the kit. No release cell is a latch with a reset.
     - ``python3 -m olarcfinder discover DHLRx1 --netlist tests/cases/hand_cells.sp``
   * - 34
     - The clock gate's arcs read the gate's stored levels back by parsing the statetable text, where an undetermined entry (X) was taken as the gate being off. With the clock sense inverted, ICGx1 came out with arcs that had no stimulus instead of a named error.
     - low
     - Discovery hands the stored levels to the arc stage directly, and an undetermined level stops the clock gate's arcs with the count of undetermined vectors.
     - ``tests/test_discovery.py::test_gate_reads_its_edge_from_the_recorded_sense``

   * - 35
     - Every D-falling setup and hold table of DFFHQNx1 was 0.7 to 3.7 ps optimistic against a second simulation that clocked its start state in, while the D-rising tables agreed. The decks set the start state by ``.ic`` alone, which leaves the floating stack node between the D-gated and clock-gated pull-ups of the input stage at its ``.ic`` rail. A run that saved every node just before the measured edge found it at 0.54 V, against 0.82 V after a real cycle. The D-falling hold at 320 ps of D slew and 160 ps of clock slew moved from 21.2 to 25.5 ps at 0.72 fF.
     - high
     - Every delay, constraint and pulse-width deck clocks its start state in by one cycle of 10 ps edges before the measured edges (README, section 3.1). Direct runs from a separate deck writer, which start from power-up and clock the state in at the point's own slews, re-simulate listed points 2 ps either side of the written value.
     - ``tests/test_verify.py::test_review_points_refute_the_library_written_before_clocking_in`` (the six review points all fail just inside on the sample of commit 12f46b7), the same six points in ``make verify`` on the rebuilt sample, ``tests/test_measure.py::test_start_state_is_clocked_in``
   * - 36
     - DHLx1 setup at the closing edge was 0.9 to 3.2 ps optimistic against a second simulation with 1.44 fF on the output. The constraint searches loaded the output with the smallest load index, 0.72 fF, and a latch's setup bound, judged on the data-to-output push-out, grows with load. With D falling at 320 ps on both pins the direct-run bound is 26.0 ps at 0.72 fF, 28.9 ps at 1.44 fF and 38.0 ps at 5.76 fF.
     - medium
     - Every constraint and pulse-width search loads the output with 1.44 fF, the second load index, and the README states it. A constraint table has no load axis, so a latch driving more than 1.44 fF needs more setup than is written. That remains, and is stated in the README.
     - ``make verify`` points 5 and 6; the figures from ``python3 -m olarcfinder.check.verify lib/olarcfinder_tt.lib --points tests/cases/direct_runs.txt --fine --load L`` at each load
   * - 37
     - The clock pulse width of both cells was written for one level of D. With the other level DFFHQNx1 at 89.4 ps of clock slew needs 56.8 ps against 50.5 ps written. The width also fell below its own slew from 40 ps up, a runt triangle that peaks short of the rail, and nothing marked it.
     - medium
     - Pulse width is split by D like any arc with a condition and written unconditionally as the worst of both levels. The measured boundary stays in the table at runt points, the JSON report lists each runt point with its peak level, and ``reports/min_pulse_width_tt.md`` sets the written widths beside the kit's.
     - ``tests/test_arcs.py::test_pulse_width_is_the_worst_of_both_data_levels``, ``tests/test_bounds.py::test_worst_constraint_is_the_largest_at_each_point``, ``tests/test_pulses.py``, ``tests/test_characterize.py::test_worst_of_marks_the_written_widths``
   * - 38
     - Two runs given the same run folder wrote each other's deck, and one stored the other's trial lines in the cache under its own key. It was seen when two load settings of one point ran at once in one folder outside the product, and two ``make`` runs on one build folder would do the same.
     - medium
     - The runner reads the deck back after ngspice ends and fails the job, uncached, when the folder no longer holds its deck.
     - ``tests/test_runner.py::test_folder_rewritten_during_the_run_is_not_cached``
   * - 39
     - One direct run stopped with "Timestep too small" at its stop time of 2568.5 ps, and the same deck ran with the stop time 0.01 ps later. Stopping at a whole picosecond did not end it: the DFFHQNx1 hold reference at 250 ps and 200 ps stopped so at 2719 ps.
     - low
     - A direct run that ngspice ends with a collapsed step within 0.1 % of its stop time is run again 0.5 ps longer, at most twice, and then fails its point. It is never read as a pass or a fail of the constraint.
     - ``tests/test_verify.py::test_collapse_at_the_stop_time_runs_again_later`` and the cases beside it, and ``make verify``
   * - 40
     - The clock-in preamble can move the output, where a clock gate's output follows the clock or an asynchronous pin is asserted after the cycle, and the measured edges came a fixed 100 ps later. DFFASRHQNx1 preset ``when "!CLK * !D * !RESETN"`` at 5 ps failed its start check from 11.52 fF up (0.55 V at 46.08 fF), ICGx1 ``CLK->GCLK`` started at 0.068 V at 23.04 fF and was timed while still settling (90.2 ps against 104.0 ps once settled), and the DFFASRHQNx1 recovery search at SS failed its first trial at 1.44 fF.
     - high
     - An output more than 1 % of the swing from its start rail just before the measured edges moves them 100 ps later, then 200 and 400 ps more, at most three times, in both the delay and the search decks. Such a wait counts as a transient of the point. Only then does a start more than 10 % from the rail fail the point.
     - ``tests/test_measure.py::test_gate_output_settles_before_the_measured_edge``, ``tests/test_bounds.py::test_wait_for_the_start_state_counts_as_a_transient_only``
   * - 41
     - A direct run of a latch's hold wrote a delay measure for an output that never moves, so the DHLx1 ``hold_falling`` rise table could not be checked and ngspice stopped on the measure.
     - medium
     - The direct deck measures a delay only in runs judged on one.
     - ``tests/test_verify.py::test_latch_hold_deck_measures_no_delay``
   * - 42
     - The direct runs found the pins of a clear or preset expression by substring, so ``!RESETN`` also named SETN and DFFASRHQNx1 was run with SETN asserted, and a ``when`` was matched as text, so ``SETN * RESETN`` missed the kit's ``(RESETN * SETN)``.
     - medium
     - Pins come from the parsed expression, and a ``when`` is compared as a function.
     - ``tests/test_verify.py::test_side_pins_are_held_off_by_their_own_expressions``, ``tests/test_verify.py::test_when_is_matched_as_a_function``
   * - 43
     - The README said the direct runs judge with the characterisation's criterion, while they use a far-pass reference of (constrained + related slew) / 0.8 + 200 ps and a 300 ps window of their own.
     - low
     - The README gives the direct runs' own values and why they differ.
     - README, section 2
   * - 44
     - A constraint bound moves with the output load, which a constraint table has no axis for. The low pulse of DFFLQNx2 at 5 ps of clock slew, searched at 1.44 fF, was written as 46.2 ps, and signoff's check at 0.72 fF found the cell still failing at 48.5 ps. A latch's setup moves the other way (DHLx1 D falling at 320 ps: 26.0 ps at 0.72 fF, 28.9 ps at 1.44 fF).
     - high
     - Every search runs at 0.72 and 1.44 fF and the table holds the larger bound. The direct runs run both loads and a point holds when the inside runs pass at both and the outside run fails at one.
     - ``tests/test_bounds.py::test_a_failed_check_searches_its_load_and_the_largest_bound_sets_the_value`` (both orders; every load is now searched or checked, row 88), ``tests/test_verify.py::test_written_worst_passes_inside_everywhere_and_fails_outside_where_it_was_set``, and ``make verify``, where DHLx1 setup passes outside at 0.72 fF and DFFLQNx2's low pulse at 1.44 fF, each failing at the other load
   * - 45
     - The clock-in cycle ran with every asynchronous pin off, and the pin of a recovery or removal case was asserted after it. That left a node of DFFASRHQNx1 charged otherwise than a reset held through a clock cycle does. The RESETN recovery at 320 ps and 160 ps was written as -58.9 ps, and direct runs found -48.2 ps.
     - high
     - A pin that the case starts asserted stays asserted through the cycle.
     - ``tests/test_measure.py::test_asserted_pin_stays_asserted_through_the_cycle`` and the recovery points of ``make verify``
   * - 46
     - A reset held long with the clock stopped leaves that node at its operating-point level. signoff's removal check, which starts there, found the RESETN removal of DFFASRHQNx1 ``when "D * SETN"`` at 40 ps and 20 ps still failing at 33.6 ps, 2 ps above the written 31.6 ps. A held start gave 34.3 ps at 0.72 fF, while recovery was worse clocked (-27.3 ps against -30.1 ps held).
     - high
     - Recovery and removal are also searched from a held start (no cycle, operating point with the pin asserted), and each table holds the worst of both starts. The direct runs of recovery and removal run both starts too.
     - ``tests/test_characterize.py::test_worse_start_is_kept_point_by_point_in_either_order``, ``tests/test_verify.py::test_held_removal_starts_at_the_operating_point_with_no_cycle``, signoff's arcs check in ``make check``, and the recovery and removal points of ``make verify``
   * - 47
     - A direct run of a table whose ``when`` leaves a pin free, run at one level of it, could pass outside the written value where the other level is the worst one.
     - medium
     - A free side pin takes both levels in the direct runs, and a point holds when the inside runs pass at every level and the outside run fails at one.
     - ``tests/test_verify.py::test_free_side_pin_takes_both_levels`` and the ICGx1 ``when "ENA"`` pulse-width point of ``make verify``
   * - 48
     - The direct runs covered setup and hold only, at six points on the grid, and read flops and latches only, so recovery, removal, pulse widths and the clock gate's statetable had no second simulation.
     - high
     - The direct runs find what a run must show by stepping the Liberty's own ``ff``, ``latch`` or ``statetable`` group through its edges, and a pulse narrower than its ramps is the triangle where the two ramps cross. ``tests/cases/direct_runs.txt`` holds 50 points, at least two for every arc class of the six cells, all off the slew grid in each axis and half in its last interval.
     - ``tests/test_verify.py`` (statetable, recovery, removal and pulse stimulus, runt triangle by hand) and ``make verify``
   * - 49
     - A spot-check test took a cell missing from the committed sample to be DFFLQNx2, which the six-cell library now holds, so ``make check`` stopped at its tests.
     - low
     - The case reads the library kept in ``tests/cases/sample_before_clock_in.lib``, which holds only DFFHQNx1 and DHLx1.
     - ``tests/test_spot.py::test_unusable_sample_fails``
   * - 50
     - The constraint tables are searched at 0.72 and 1.44 fF while every output allows 46.08 fF. At 5.76 fF the DFFHQNx1 high pulse ``when "D"`` at 30 ps needs 49.9 ps against 40.4 ps written, and the DHLx1 setup with D falling at 250 and 200 ps 36.9 ps against 29.2 ps.
     - high
     - Every search runs at the loads that the load study of README section 3.3 chose from bounds at all seven index loads, and the table holds the worst (rows 55 and 56).
     - ``make verify``, which runs both points among the 50 of ``tests/cases/direct_runs.txt`` at every index load
   * - 51
     - The four cells that CI does not characterise come from ``lib/tt/cells``, and nothing noticed when they had been made by other sources. A DFFLQNx2 made before the two loads held all 12 listed points and still failed inside at its low pulse at 10 ps and 0.72 fF (45.61 ps written, 49.04 ps needed).
     - medium
     - ``make release`` records the SHA-256 of the sources that decide a written number beside the kept cells, and ``make kept`` in ``make check`` fails when they differ.
     - ``tests/test_kept.py`` and ``make kept``
   * - 52
     - ``bench`` counted each load's search as a constraint point, which halved the cost of a written point against the goal of under 10.
     - medium
     - A written point's cost is the sum of its transients at every load, start and side state. ``bench`` prints it.
     - ``tests/test_bench.py``, ``tests/test_characterize.py::test_report_keeps_the_cost_of_each_written_point``
   * - 53
     - The direct runs judged the output 300 ps after the last ramp whatever the load, so at 46.08 fF a DFFHQNx1 high pulse of 50 ps ended at 0.110 V and failed for settling late, where 400 ps more showed it passing.
     - low
     - The window is 300 ps plus 15 ps per fF of load.
     - ``tests/test_verify.py::test_window_grows_with_the_load``
   * - 54
     - Planted fault 2 lands where ``characterize.assemble`` attaches the picked bounds to the arcs, not in ``bounds.pick_points``.
     - low
     - Not changed. A hold search's trial lines do not hold setup's bound, so handing hold setup's bound needs the place where both are in hand. The patch changes Python only, the rebuild takes every search from the cache, and ``make verify`` reports the DFFHQNx1 and DHLx1 holds as misses (DFFHQNx1 hold rise at 250 and 200 ps becomes 12.53 ps against -7.04 ps).
     - the ``hold_bound`` item of signoff's faults check in ``make check``
   * - 55
     - With the value written as the worst over loads, a run 2 ps outside can still pass at the other loads. DFFHQNx1 hold with D falling at 320 and 160 ps is set at 0.72 fF (25.5 ps) while the bound at 5.76 fF is 22.2 ps, so a proof that demanded a fail at every load would reject a correct value, and one that took a fail at any load would accept a value set at the wrong load.
     - high
     - A run 2 ps inside must pass at every load and side state, and a run 2 ps outside must fail at the load and side state that set the value. ``characterize`` records that load, start and condition for every written point in ``CELL.setters.json`` with the search bound at each load, and ``verify`` prints each load's margin without judging it.
     - ``tests/test_verify.py::test_bound_that_falls_with_load_is_set_and_judged_at_the_lightest``, ``::test_bound_that_peaks_between_loads_is_judged_where_it_peaks`` (each in both orders of the loads), ``tests/test_characterize.py::test_setter_is_the_load_and_start_of_the_worst_point_in_either_order``, and ``make verify`` at every index load
   * - 56
     - A window sized from the slews alone ends before a heavily loaded output settles. DFFHQNx1 QN at 46.08 fF is within 10 % of its rail about 410 ps after the clock ramp ends at TT, so a 150 ps window classes the far-pass end a fail and the job stops.
     - high
     - A trial runs on for (1 + f) times the largest delay plus 1.25 times the largest transition of the cell's own delay tables at the point's slews and load, plus 50 ps, up to a whole ps. The delay tables are measured before any search. A far-pass reference that does not settle fails the job as a window too short and never widens the bracket.
     - ``tests/test_measure.py::test_window_too_short_fails_the_job`` (the window sized for 11.52 fF fails at 46.08 fF, the one sized for 46.08 fF does not), ``::test_window_by_hand_on_and_off_the_grid``, ``tests/test_bounds.py::test_unsettled_reference_is_a_window_too_short``
   * - 57
     - A seed passed between jobs as the picked bound puts the bound picker back into the deck text, so the planted hold-bound fault would re-run six sevenths of every hold table instead of hitting the cache.
     - medium
     - A column's seed is read from the raw trial lines of its first-row point by ``olarcfinder.measure.seeds`` (least push-out pass, greatest push-out fail, least capture, greatest miss, fitted tau), which shares nothing with the bound picker.
     - ``make cachecheck`` (``tests/after_sample/test_fault_cache.py``: the hold-bound patch, and a second that makes the picker take the failing side of every bracket, each applied to a copy whose sample is rebuilt from the first build's cache with an ngspice that fails any run, no miss allowed), ``tests/test_seeds.py::test_seed_matches_the_deck_carry`` (the seed against the session's own carry at two loads), and the ``hold_bound`` item of signoff's faults check
   * - 58
     - Row jobs that start when the neighbouring row is done still run one after another, and starting a row unseeded when its neighbour is unfinished makes the values depend on scheduling.
     - medium
     - The first row is one job and each column a job seeded from its first-row point. All rows run in one pool and all columns in a second, so no value depends on which worker finished first.
     - signoff's ``[[rebuilt]]`` check on the clean CI run, and the sample build's wall time per cell in README section 5
   * - 59
     - The search gain of 1.9 was measured on 39 flop delay points, and the excursion tables cannot use the delay law, so the three-corner release estimate was low.
     - medium
     - Both searches were counted on the same points of every table of the CI sample at the same loads (``bench --against``), and the excursion tables got a law of their own (the same form with the excursion in volts). CI rebuilds the sample at TT only.
     - ``reports/ci_sample_tt.md`` and README section 5
   * - 60
     - The direct runs waited 150 ps after their preamble whatever the load, so at 46.08 fF the output of ICGx1 (which follows the clock) and of DFFASRHQNx1 (forced by SETN in the preamble) was still at 0.56 to 0.61 V when the measured edges came, and the run stopped on a wrong start level.
     - medium
     - The wait before the measured edges is 150 ps or 15 ps per fF of load, whichever is longer.
     - ``tests/test_verify.py::test_window_grows_with_the_load``, and the load study run of README section 3.3
   * - 61
     - ``make sample`` benched every ``*.json`` of the cells folder, which now also holds ``CELL.setters.json``, so ``bench`` stopped on a file that is no characterisation report and ``make check`` failed.
     - high
     - The Makefile names the reports of the sample cells instead of globbing the folder.
     - ``make sample`` in ``make check``
   * - 62
     - A point between grid values whose neighbours were set at different loads can be failed although the library is right. A pulse at 30 ps with bounds of 38 and 52 ps at 0.72 fF and 44 and 46 ps at 11.52 fF on the 20 and 40 ps grid is written 48 ps, while each load's own bound at the point is 45 ps, so a run at 46 ps passes at both setters.
     - medium
     - The outside run goes 2 ps below the largest search bound interpolated at the point, at its load, wherever that lies more than 0.05 ps below the written value, and a written value below that bound is an error.
     - ``tests/test_verify.py::test_outside_goes_below_the_largest_upper_bound_of_the_setter_loads`` (in both orders of the loads), ``::test_outside_stays_at_the_written_value_within_the_slack_and_moves_just_past_it``, ``::test_runs_that_set_a_moved_outside_value_are_those_at_its_load``
   * - 63
     - A tie between conditions goes to the condition listed first whatever its load, where the README said the lighter load wins.
     - low
     - The README states the rule as built. Both setters of a tie are exact, so no verdict changes.
     - ``tests/test_characterize.py::test_worst_condition_brings_its_own_setter_in_either_order``
   * - 64
     - The unit cases of ``assemble`` and ``over_loads`` were written for two search loads and failed against the set of five.
     - low
     - Those cases fix two loads for themselves, and one case combines exactly the chosen set.
     - ``tests/test_characterize.py::test_a_missing_clocked_start_or_load_fails`` (every one of the seven index loads, since row 88)
   * - 65
     - In the six-cell release one trial of the DFFASRHQNx1 D hold table ``when "RESETN * SETN"`` (D rising) at 23.04 fF, 5 ps of D slew and 20 ps of clock slew, 4.15 ps from the metastable point, stopped with "Timestep too small" at 278.75 ps on an internal node. The session went on, and the trial's line reported the level of the trial before it, so the runner rightly failed the job and the release wrote nothing.
     - high
     - A search whose session reports a collapsed time step is run once more with the step limit halved from 2 ps to 1 ps, which carried that trial through in a single-trial deck. Every other deck stays as it was, so the cache still serves it. A second collapse or any other error fails the job.
     - ``tests/test_measure.py::test_collapsed_step_runs_the_table_again_at_half_the_step``, ``::test_other_errors_and_a_second_collapse_fail_the_job``, and the release run of README section 5
   * - 66
     - A column that reuses its first point's reference is wrong where the delay starts at the data pin. In the DHLx1 D-falling setup column at 5 ps of clock slew and 23.04 fF, the far-pass delay at 80 ps of data slew is 121.3 ps against the 106.8 ps reference taken at 40 ps, so no trial met 1.1 times it and the point stopped after 60 trials.
     - high
     - First a column reused its reference only where the delay runs from the clock. The comparison with seeded bisection then showed that this is not enough (row 76), and every point now runs its own reference.
     - ``tests/test_guided.py::test_every_point_runs_at_every_load_with_its_own_windows``, and the release run of README section 5
   * - 67
     - A single closing trial shaves 0.1 ps off one end, so a bracket with a far verified end failed the halving rule after it and the next trial was a bisection. In a DFFHQNx1 pass-fail search the bracket went from 1.88 to 1.28 ps on a law trial and a closing trial, and the bisection cost one trial more.
     - low
     - A single closing trial is exempt from the halving rule. Two in a row are not.
     - ``tests/test_guided.py::test_single_closing_trial_is_exempt_from_halving``, ``::test_two_trials_that_do_not_halve_the_bracket_bisect``
   * - 68
     - With no verified fail yet, an estimate that stayed within 0.08 ps of the moving pass placed trial after trial 0.1 ps below it.
     - low
     - With one side unverified, the least step from the verified end is 0.1 ps for the first two trials and then doubles (0.2, 0.4 ps and so on), and the reach holds it as before (row 70).
     - ``tests/test_guided.py::test_least_step_doubles_from_the_second_trial_with_one_side_unverified``
   * - 69
     - A search upwards from a fail with a reused reference that the far-pass end does not meet bisected towards that end until 60 trials were spent.
     - low
     - The trial is placed at the far-pass end, and a fail there stops the point at once.
     - ``tests/test_guided.py::test_upward_reach_stops_at_the_far_pass_end``
   * - 70
     - With a pass verified and no fail yet, a delay that falls as the offset falls (DFFHQNx1 high clock pulse when D, D falling, 320 ps at 23.04 fF) gave one-capture law estimates 0.13 to 0.26 ps below each new pass, just past the closing distance. The point crept 58 trials from 97.5 to 88.6 ps and stopped at 60, which failed the first release run.
     - high
     - The law from one capture stands only while the last two captures rise towards the limit, and with one side unverified the least step from the verified end doubles from the second trial on. The same table then took 11.1 transients a search against 13.4 for seeded bisection, with bounds within 0.052 ps.
     - ``tests/test_guided.py::test_one_capture_law_needs_the_value_rising``, ``::test_law_estimates_that_keep_missing_cannot_creep``, ``::test_least_step_doubles_from_the_second_trial_with_one_side_unverified``, and the release run of README section 5
   * - 71
     - A latch setup row reused the reference of its first point, taken at 5 ps of clock slew where the far-pass offset (106.25 ps at 23.04 fF) is shorter than D to Q (115 ps). That reference was 0.39 ps above each later point's own, and the row's push-out bounds came out 0.10 to 0.14 ps low, below the 0.2 ps that the comparison lists.
     - medium
     - No part reuses a reference (row 76).
     - ``tests/test_guided.py::test_every_point_runs_at_every_load_with_its_own_windows`` (rows and columns of both cells)
   * - 72
     - A trial line deleted from a real session log, or one with a garbled word, was accepted by the runner, the picker and the seed reader.
     - medium
     - Every line must carry exactly the words of its kind, and every point's trial and wait lines must add up to the transients its closing line counts. The picker and the seed reader both check this, and the job fails otherwise.
     - ``tests/test_bounds.py::test_a_missing_or_extra_trial_line_fails``, ``::test_a_line_with_a_garbled_word_fails``, ``tests/test_seeds.py::test_missing_point_or_bracket_fails``
   * - 73
     - ngspice prints six significant digits, so a 110 ps delay is printed to 0.001 ps while tau and slope are fitted on delay steps of about 0.1 ps. The seed read in Python differed from the session's own figures by up to 0.6 % (DFFLQNx2 setup, D rising, 23.04 fF, slope 3.508 against 3.497).
     - low
     - Each guided trial line also prints the value's excess over the criterion's limit, and the seed is fitted on it.
     - ``tests/test_seeds.py::test_seed_matches_the_deck_carry`` at 0.72 and 11.52 fF, to 1e-4
   * - 74
     - The hold-bound patch changes only where bounds are attached, so a seed built by the picker itself would still pass the cache-miss test.
     - low
     - ``make cachecheck`` also applies a test patch that makes the picker take the failing side of every bracket, and must see no cache miss with it.
     - ``tests/after_sample/test_fault_cache.py::test_planted_fault_rebuilds_the_sample_without_a_cache_miss[picker_fail_side]``
   * - 75
     - A latch setup's own far-pass reference is not far at heavy loads and short slews. At 23.04 fF and 5 ps of clock slew, D to Q (115 ps) outlasts the 106.25 ps offset, so the closing edge arrives before Q crosses half and the reference is about 0.4 ps high, which lets the push-out bound sit about 0.1 ps low. Both searches share the reference, and the direct runs, whose far-pass offset is 100 ps longer, judge 2 ps either side and cannot see it.
     - low
     - Not changed in this repair. The far-pass offset of a latch's setup is to grow with the cell's own D to Q delay at the point's load, as the window already does.
     - ``tests/test_measure.py::test_latch_setup_reference_is_far_at_heavy_load``, a listed miss in ``signoff/pending`` (115.05 ps against 114.68 ps)
   * - 76
     - A flop column that reused its first point's reference drifted. On the RESETN recovery of DFFASRHQNx1 ``when "D * SETN"`` the far-pass reference falls from 60.46 ps at 10 ps of RESETN slew to 60.17 ps at 320 ps (0.72 fF, 20 ps of clock slew), because the far-pass offset grows with the data slew. The reused reference set the target 0.3 ps high and the push-out bound up to 0.83 ps low against seeded bisection (102 points over 0.2 ps, all in that table). The holds of ICGx1 drifted by 0.19 ps and the D hold of DFFASRHQNx1 by 0.06 ps, against the 0.025 ps that the plan's method saw on DFFHQNx1.
     - high
     - Every point runs its own reference. The decks' reuse branch was held off by ``measure.REUSE_REFERENCE`` at first, and left the point template with the search-and-check change (row 88).
     - the comparison of release 0.2 with seeded bisection (six cells, no difference over 0.2 ps), ``tests/test_guided.py::test_every_point_runs_at_every_load_with_its_own_windows`` and ``tests/test_measure.py::test_reference_is_taken_at_the_far_pass_end_at_every_load``
   * - 77
     - ``make release`` took the digest of the measuring sources after a run of up to 90 minutes, so a source edited while the cells were measured was recorded as the one that made them, and ``make kept`` then passed on cells from other code.
     - medium
     - The digest is taken before the run and compared after it, and the release stops without copying a cell when they differ.
     - ``tests/test_kept.py::test_release_refuses_a_source_changed_while_it_ran``
   * - 78
     - An input whose sense depends on a side input would mix both of its edges in one table. On XOR2xp5, A rising raises Y with B low and lowers it with B high, so one ``non_unate`` table of A to Y would hold two different edges of A.
     - medium
     - An input whose side states give both senses is written as one unate arc per side state with its ``when``, as the kit does. An input with one sense is one arc, the worst over its sensitising side states.
     - ``tests/test_arcs.py::test_exclusive_or_is_split_by_side_state``, ``::test_one_sense_over_side_states_is_the_worst_of_them`` (AO22x1), and signoff's arcs check on the four arcs of XOR2xp5
   * - 79
     - With the combinational class admitted, a cell whose output is undetermined for some input levels (DHLx1 under the planted loop-detection fault) would be characterised as combinational with an X in its function.
     - high
     - A combinational cell with any undetermined output is refused before confirmation, and it has no candidate arcs.
     - ``tests/test_characterize.py::test_undetermined_combinational_cell_is_refused``, ``tests/test_arcs.py::test_undetermined_combinational_cell_has_no_arcs``, and the loop-detection fault of ``signoff run``
   * - 80
     - Yosys 0.69 prints a Liberty expression warning with no ``Warning:`` prefix (``unrecognised character # while parsing Liberty expression #D``), and under ``-q`` not at all, so a check that looks for the prefix misses it.
     - medium
     - Yosys runs without ``-q``, and the mapping fails when the closing count of warnings exceeds the distinct ``Warning:`` lines.
     - ``tests/test_yosys.py::test_library_warning_fails`` (``tests/cases/yosys_warning.lib``), ``::test_warning_line_fails``
   * - 81
     - OpenSTA ignores a clock port's input transition on an ideal clock and times the launch at 0 ps of clock slew. The bare flop then gave 46 ps of clock to QN against 52 ps at the 20 ps slew of the ngspice run.
     - medium
     - The timed path sets the clock slew with ``set_clock_transition``.
     - ``tests/test_path.py::test_arrival_by_hand``, which takes the flop's clock-to-output at 20 ps from the library's table
   * - 82
     - ``.ci/run`` read the target list from the ``Makefile`` and passed with an empty list when the file could not be read, so a broken Makefile gave a green CI.
     - high
     - The script stops when the list cannot be read or is empty.
     - ``tests/test_ci.py::test_unreadable_or_empty_check_list_fails``
   * - 83
     - At a period of 250 ps the setup slack is about 127 ps, so its 10 % limit is about 12.7 ps, nearly twice the setup itself. A doubled, negated or zeroed DFFHQNx1 setup and BUFx2 tables with rise and fall swapped (arrival +8.0 ps) all passed.
     - medium
     - The setup of the capture D is held to ngspice's P_min less arrival within the 2 ps of the direct runs, and the arrival within the 5 % that signoff holds each arc of the path to.
     - ``tests/test_path.py::test_doubled_setup_is_a_miss``, ``::test_swapped_buffer_edges_are_a_miss``, and ``make path`` in CI
   * - 84
     - A port that the cell drives and also reads back was taken for an input. HAxp5 was characterised with CON as an input, its arcs confirmed while the deck's source fought the cell's own driver, and A to SN written negative_unate where the kit has SN non-unate in A.
     - medium
     - A cell with such a port is refused with the port's name. Multi-output combinational cells are not characterised.
     - ``tests/test_characterize.py::test_output_read_back_inside_the_cell_is_refused``
   * - 85
     - The TT digest had been taken before the last edits of three measuring sources, and the SS release was running the old recipe, which takes its digest at the end.
     - medium
     - TT and SS were released again from the cache after the last edit of a measuring source, and ``make kept`` checks every committed corner in CI.
     - ``make kept`` in ``make check``
   * - 86
     - The README and ``signoff/pending`` still described six cells at TT only, and listed the corners, the counter and the timed path as not built.
     - low
     - Both were brought up to date with this change.
     - this change
   * - 87
     - At SS two constraint values are more than 2 ps optimistic between grid points, where TT held. The ENA hold of ICGx1 (fall, SE low) at 30 and 70 ps is written -37.90 ps against a direct bound of -35.86 ps at 0.72 fF, and the SETN pulse width of DFFASRHQNx1 ``when "!CLK * D * RESETN"`` at 250 ps is written 124.10 ps against 126.46 ps at 2.88 fF. Both tables bend more between the kit's slew points at 0.63 V than at 0.70 V.
     - high
     - Not fixed in this change. The SS corner is left out of the release and listed with both figures. A table whose bound bends between grid points needs its grid values raised until the interpolation covers a point searched between them, or more index points.
     - ``make verify CORNER=ss`` (48 of 50 points) and ``python3 -m olarcfinder.check.verify ... --corner ss --fine`` on the two points, the ``brief:corner:ss`` row of ``signoff/pending``
   * - 88
     - The check trials at the other loads, the setter handed to the next job and the index-point estimates were placed from the picked bound. With the planted hold-bound fault, the DFFHQNx1 hold point at 320 and 160 ps would then check at the wrong offset and hand its column another setter load, so every hold deck would miss the cache and the no-cache-miss test would fail at every landing (finding 23 of the plan's fourth review).
     - high
     - The deck places its checks from its own least verified passes, and the seed of every column and of every checked side state, setter load included, comes from ``seeds.point_seed`` over the raw trial lines. The picker only writes and reports.
     - ``tests/after_sample/test_picker_seed.py`` (picked bounds and setting loads equal to the seed function's on every point of the sample), ``tests/after_sample/test_fault_cache.py`` (hold-bound and failing-side picker patches, no cache miss), ``tests/test_seeds.py::test_seed_matches_the_deck_carry``. The table that gains index values comes with the index-point repair.
   * - 89
     - The three corners in under three hours did not close on the plan's figures, and 29 transients a point left out failed checks and free side pins (finding 24 of the plan's fourth review).
     - medium
     - The bench counts transients a written point over every load, start and side state against the five-load reports of release 0.2 on the same points, with the failed checks by arc class, and ``make sample`` prints it at every landing. The checks sit 0.1 ps outside the candidate, and a pass-fail search at a checked load steps up from its failed check.
     - ``python3 -m olarcfinder bench ... --against tests/cases/bench_five_load_*.json`` in ``make sample``, ``reports/ci_sample_tt.md``, and the timed release of README section 5
   * - 90
     - The direct-run report gave each load's margin to the written value, but with one search a point the other loads are only checked, so no run measures those margins, and a load-order bug in that report would pass every check (finding 26 of the plan's fourth review).
     - medium
     - The report gives the search bound only where a search ran at every grid value around the point and says ``checked`` elsewhere. The outside run is placed from an upper bound that takes a checked value as its written value plus 0.1 ps. One point is bisected with the direct runs at a load where it was searched and at one where it was only checked.
     - ``tests/after_sample/test_checked_load.py``, ``tests/test_verify.py::test_margins_print_checked_where_a_load_was_only_checked``, ``::test_outside_goes_below_the_largest_upper_bound_of_the_setter_loads``
   * - 91
     - A side state that is only checked stopped the build when every check of a point passed. ICGx1 ``min_pulse_width when ENA`` fall at 5 ps: SE low was searched (27.54 ps at 0.72 fF), SE high passed every check at all seven loads, and the picker raised "no load searched push-out". The CI sample has no free pin, so only a release reached it (ICGx1 and DFFASRHQNx1 pulse widths).
     - high
     - Such a point has no value of its own, because its bound lies at most 0.1 ps above the searched side state's. The worst over side states takes the largest value that exists and its setter, a written point with no value under any side state stops the cell, and nothing is seeded from a checked part.
     - ``tests/test_measure.py::test_side_state_whose_checks_all_pass_leaves_the_searched_value`` (the ICGx1 case in ngspice), ``tests/test_bounds.py::test_a_checked_side_state_whose_checks_all_pass_has_no_value_of_its_own``, ``tests/test_characterize.py::test_a_checked_side_state_adds_only_what_its_failed_checks_found`` (both orders), ``::test_a_written_point_with_no_value_under_any_side_state_fails``
   * - 92
     - The plan's 29 transients a point did not hold: 39.8 on 33 points of DHLx1 and DFFHQNx1, and 33.6 over the CI sample, because the pass-fail bound peaks at another load than push-out (at 0.72 fF for DHLx1 setup, rising with load for DHLx1 hold). Pass-fail checks and the searches they start took 30 % of the transients, although pass-fail is only reported.
     - medium
     - A pass-fail search at a checked load steps up from its failed check, which brought the sample from 33.6 to 32.0 transients a written point. The search at each failing load stays, as section 6.5 of the plan gives it, and the goal of under 30 stands in ``signoff/pending`` with the figure and its breakdown.
     - ``tests/test_guided.py::test_pass_fail_search_at_a_checked_load_steps_up_from_the_failed_check``, ``::test_step_up_stops_where_it_would_reach_the_capture``, and the bench line of ``make sample``
   * - 93
     - The direct-run report said ``checked`` at the load that set the value when starts or side states combined: clocked searched 20 ps at 0.72 fF, held searched at 2.88 fF and checked at 0.72 fF with its own value 15 ps, gave ``by_load`` None at 0.72 fF although the worst there is known.
     - low
     - The largest search bound of a load stands where it lies at least 0.1 ps above every contributor that only checked that load, taken at its own value, or at the written value where it has none.
     - ``tests/test_characterize.py::test_a_load_only_checked_by_one_start_has_no_bound`` (both orders), ``::test_worst_condition_brings_its_own_setter_in_either_order``
   * - 94
     - A load missing from a point's trial lines was read as a checked load, and the check that every load is present could never fail, because the table was filled with None for it.
     - low
     - The picker requires every index load once in each point's lines, and the table takes each load by key.
     - ``tests/test_bounds.py::test_a_load_missing_from_a_point_fails``
   * - 95
     - The seed function started every job's tau at zero, where a column's deck starts from its first-row seed's tau. With no fit at the column's first point the two differed (6 ps in the deck, 0 in Python), although no deck took the Python value yet.
     - low
     - The seed function starts from the tau of the job's own first-row seed.
     - ``tests/test_seeds.py::test_a_column_carries_the_tau_of_its_first_row_seed_where_no_fit_is_possible``
   * - 96
     - The after-sample test of picker against seed would have read a part whose time step collapsed, which left a deck with no cache entry, and run ngspice again.
     - low
     - The test passes over a part whose half-step run exists, and reads that run instead.
     - ``tests/after_sample/test_picker_seed.py``
   * - 97
     - The pass-fail check was skipped where its candidate lay within 0.05 ps below the push-out candidate, so the push-out check trial stood for it up to 0.15 ps out, against the 0.1 ps of the plan.
     - low
     - The pass-fail check is skipped only where the two candidates are equal.
     - no test of its own. The rule sits in the point template, and a case needs two candidates within 0.05 ps of each other, which none of the unit decks makes.
   * - 98
     - Finding 25 of the plan's fourth review. The one probe of the last interval was placed on the row of the largest estimate, so a setup table whose 5 ps row is straight from 80 to 320 ps but bows 2.2 ps at 240 ps would be probed on another row, gain nothing and miss a direct run at (5, 250) ps.
     - high
     - The last interval of each axis is probed on every row and every column, a row or column added on the other axis included, one trial a criterion 0.5 ps outside the value interpolated between the two neighbours' raw bounds, at each neighbour's setting load.
     - ``tests/test_indexpoints.py::test_a_bend_on_one_row_in_the_last_interval_gains_its_midpoint`` and ``::test_a_row_added_by_the_estimate_is_probed_along_the_other_axis``, ``tests/after_sample/test_probe.py`` (a probe 0.5 ps inside the searched bound fails and one 0.5 ps outside passes, in ngspice), and the direct runs in the last interval at TT and SS
   * - 99
     - The arithmetic middle of an interval of the kit's doubling grid is 30 ps between 20 and 40 ps, and its halves reach 70 and 200 ps, all slews of the direct runs, which must stay off every grid. The ICGx1 ENA hold table gaining 30 ps would put its own required point (30, 70) on a row of the grid.
     - medium
     - An added value is the geometric mean of its interval rounded to 0.01 ps (226.27 ps between 160 and 320 ps). Linear interpolation errs there by 0.97 times its error at the arithmetic middle for an interval whose ends differ by a factor of two, so the estimate of h^2 / 8 times the second derivative stands for it. ``make verify`` runs with ``--off-grid``, which fails a point lying on a value of its table's own index.
     - ``tests/test_indexpoints.py::test_midpoint_is_the_geometric_mean_off_every_direct_run_slew``, ``tests/test_verify.py::test_point_on_a_value_of_its_table_index_fails_the_run`` and ``::test_point_just_off_a_value_of_its_table_index_reaches_the_runs``
   * - 100
     - The plan's cost of about 15 % for index points does not hold. On the kit grid of the TT release every one of the 43 written constraint tables has a cell whose estimate exceeds 0.5 ps (up to 2.95 ps), so most two-axis tables gain five or six values. The TT release added 208 values, whose 1495 added points took 50,657 transients against the 58,112 of the kit's grid, 87 % more, and its 227 probes 567. The estimate is not idle: 493 of the added points measured more than 0.5 ps from the value interpolated before them, 98 more than 1 ps, and the largest 2.40 ps.
     - high
     - None in this change, because the threshold and the estimate are the specification's. The releases are timed and the cost stands in the README, section 5, and in ``doc/budget.rst``.
     - ``make release CORNER=tt`` and ``CORNER=ss`` with their measured time, ``reports/index_points_tt.md`` and ``python3 -m olarcfinder bench`` on the six cells' reports
   * - 101
     - The ICGx1 ENA hold with ENA falling and SE at 0 at 30 and 70 ps misses between grid points by a deck difference, not by interpolation. At TT and 0.72 fF the search's own deck run at that point (off the grid, not written) bounds it at -28.25 ps, against -28.21 ps interpolated from the written grid, while the fine direct runs bisect -26.82 ps. A far-pass reference moved out to 325 ps left the search's bound at -28.25 ps, and the search's 2 ps step limit, its preamble clock edges and the length of the clock's low phase each moved a copy of the direct deck by 0.15 ps at most. What moves the direct bound is the time since power-up. Shifting the measured edges 0.3, 1 and 3 ns later in that copy moved its bound from -26.80 ps to -26.95, -27.10 and -27.30 ps, towards the search's, which starts every net at a rail by ``.ic``. The node is net 12 of the kit's ICGx1 netlist, between the drain of M2 and the source of M3. Sixty ps before the measured clock edge it sits at 0.516 V in the direct deck and at 0.579 V with 3 ns more settling, while the search starts it at 0.7 V by ``.ic``. The two decks therefore start a node that settles over nanoseconds at different levels. The cell holding the point has an estimate of 0.26 ps, so no index value is added there. The ICGx1 SE hold with SE falling and ENA at 0 at 250 and 200 ps shows the same difference the other way round. Its table gained values whose searched bounds lie below the line between the kit's points, so its written value fell from -54.07 to -54.54 ps, while the fine direct runs bound it at -52.50 ps. It is now 2.04 ps optimistic by the fine bounds, and ``make verify`` still holds it 2 ps inside, within the bisection's 0.1 ps.
     - high
     - None in this change. Index points cannot close a difference between the search's and the direct runs' decks. The fix is a start state that both decks share for the slow node, settled as a running gate leaves it, which changes the point template and the direct deck and so every cached deck of both corners. It stands in ``signoff/pending`` as ``model:icg-hold-start-state``, and the SS result stands there too where it misses.
     - a run of ``measure.measure_search`` on a one-point row at (30, 70) ps of ``CLK->ENA hold_rising when !SE``, fall, at TT, with the delay tables of the TT release, bisections of a copy of the direct deck at 0.72 fF with the changes named, and ``make verify CORNER=ss``
   * - 102
     - A side state only checked was never probed. A checked ``when`` whose bound sits 0.05 ps above the searched one's at the grid points and bows 2.36 ps between 160 and 320 ps would gain nothing and be written 2.3 ps optimistic at 250 ps.
     - medium
     - Every side state is probed, a checked one against the searched one's candidates raised to its own where a failed check searched.
     - ``tests/test_indexpoints.py::test_a_bend_on_a_side_state_only_checked_is_probed``
   * - 103
     - A failed probe could lose its interval to the estimate's intervals under the cap of three values an axis, and the report would not name the table as still over.
     - medium
     - A failed probe's interval is added first. A probe runs only where its axis has room, so it is always added.
     - ``tests/test_indexpoints.py::test_room_and_order_of_added_values``
   * - 104
     - A probe runs the point template only checked, and a failing check there starts a whole search at that load, which is thrown away because the added point is searched again.
     - low
     - None. A probe mode that ends after its check trials needs a change to the point template, which would invalidate every cached deck of both corners. The cost is counted in the probe transients of the report.
     - ``reports/index_points_tt.md`` (probe transients)
   * - 105
     - A probe whose two neighbours share one setting load ran at one load, and ngspice's ``compose`` made the deck's load and window vectors scalars, which cannot be indexed (``Error: indexing a scalar (loads)``).
     - low
     - A one-load vector repeats its value, and the deck reads only the first ``nloads``.
     - ``tests/after_sample/test_probe.py`` (a probe at one load in ngspice)
   * - 106
     - ICGx1 CLK ``fall_capacitance`` is measured from the stored state with GCLK low, where the gate is off and GCLK does not switch, below an enabled gate's charge by more than 5 %.
     - medium
     - None here. It changes with the capacitance verify row.
     - ``signoff/pending``

2. Not changed
--------------

Declaring the latch and hold criteria under signoff's ``differs`` setting was proposed and not adopted, because it would take those constraints out of signoff's comparison.
