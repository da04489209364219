Release 0.2
===========

1. Libraries
------------

Release 0.2 holds the merged TT library, built again on 2026-12-21 with one search a point checked at the other six loads (README section 3.4) and with index points added to its constraint tables where their bound needs them (README section 3.5). The SS library was built again on 2026-12-21 with one search a point and index points, and signed off, but three ICGx1 constraint values miss the direct runs, so it is left out of the release until they hold (section 3). The FF release is not built yet. Both stand in ``signoff/pending``. Every table in them comes from the project's own ngspice runs on the kit's ``asap7sc7p5t_28_R.sp`` netlist, with the header (units, thresholds, index grids, voltage and temperature) read from the kit's ``asap7sc7p5t_SEQ_RVT_CORNER_nldm_220123.lib`` and the model card of the same process. The table below lists them.

.. list-table::
   :header-rows: 1
   :widths: 26 20 34 20

   * - Library
     - Corner
     - Cells
     - Made by
   * - ``lib/olarcfinder_tt.lib``
     - TT, 0.70 V, 25 C
     - DFFHQNx1, DFFLQNx2, DHLx1, DLLx2, ICGx1, DFFASRHQNx1, BUFx2, INVx1, XOR2xp5
     - ``make release CORNER=tt``, then ``make lib``

The combinational cells are built at TT only, where the timed path of section 4 needs them. Every SS figure named below comes from ``make release CORNER=ss`` with index points, run on 2026-12-21 on the cache of its grid, unless it names the five-load release of 2026-12-20.

2. Sign-off
-----------

Each corner is judged by ``signoff run`` with its own configuration, because signoff judges every cell of a configuration at every corner and the locked limits file holds TT alone. The table below gives the verdicts.

.. list-table::
   :header-rows: 1
   :widths: 24 12 40 24

   * - Configuration
     - Verdict
     - Checks
     - Run
   * - ``signoff/olarcfinder.toml``, TT, nine cells
     - SIGNOFF PASS
     - lock 2 of 2, rebuilt 1 of 1, liberty 31 of 31, reference 1 of 1, logic 9 of 9, arcs 263 of 263 and faults 3 of 3 passed, in 8 min 4 s while the SS release ran
     - ``signoff run signoff/olarcfinder.toml`` on 2026-12-21 on the library of ``make release CORNER=tt`` with index points
   * - ``signoff/olarcfinder_ss.toml``, SS, six cells
     - SIGNOFF PASS
     - lock 1 of 1, rebuilt 1 of 1, liberty 22 of 22, reference 1 of 1, logic 6 of 6 and arcs 211 of 211 passed, in 22 s
     - ``signoff run signoff/olarcfinder_ss.toml`` on 2026-12-21 on the SS library of ``make release CORNER=ss`` with index points, which is left out for its direct runs (section 3)

The median error against the kit's tables of the same corner is given below for each kind of table, as the median of the absolute value of (own - kit) / kit. Delays and slews together give the figure that signoff's reference check judges against its 25 % bound for a plain netlist. Constraints are printed and not judged, because their definitions differ from the kit's. The figures were computed by ``python3 -m olarcfinder.check.histograms --reference build/signoff/NAME/models/reference.CORNER.csv`` from the runs of the table above, and the TT figures are the same for the library with index points (``reports/histograms_tt.md``), except the constraint median, which rose from 14.21 % to 14.80 % over the added rows, each read against the kit's table interpolated at its slews. The SS row comes from the run of 2026-12-21 on the SS library with index points. Its delays and slews are those of the five-load library, and its constraint median fell from 12.59 % to 12.43 %.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Delays
     - Slews
     - Delays and slews (judged, 25 %)
     - Constraints
   * - TT
     - 3.40 %
     - 2.46 %
     - 3.08 %
     - 14.80 %
   * - SS
     - 5.30 %
     - 4.36 %
     - 5.02 %
     - 12.43 %

3. Direct runs
--------------

``make verify`` runs the 50 points of ``tests/cases/direct_runs.txt`` at every index load against each corner's library (section 2 of the README gives the method). A point holds when its inside runs pass at every load and side state and its outside run fails at the load and side state that set the value.

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Corner
     - Points held
     - Run and misses
   * - TT
     - 50 of 50
     - ``make verify`` on 2026-12-21 on the library with index points (7 min 26 s on eight workers while the SS release ran). The bounds of the fine search of the library before index points (``make histograms`` earlier on 2026-12-21), whose bisections do not depend on the library, read against this library's written values by ``verify --fine --bounds``, give the worst optimistic error of each arc class as setup -0.12 ps, hold -2.04 ps, recovery -0.12 ps, removal -0.19 ps and pulse width -0.58 ps, against -0.76, -1.57, none, -0.36 and -1.85 ps before (``reports/direct_runs_tt.md``, ``reports/histograms_tt.md``). The hold figure is the ICGx1 SE hold at 250 and 200 ps, which ``make verify`` holds 2 ps inside within the bisection's 0.1 ps, and whose difference lies between the search's and the direct runs' decks (design review row 101)
   * - SS
     - 47 of 50
     - ``make verify CORNER=ss`` on 2026-12-21 on the library with index points (5 min 20 s on eight workers), every miss an ICGx1 point, each bisected by ``--fine`` at every load. The ENA hold (fall, SE low) at 30 and 70 ps is written -37.90 ps against -35.86 ps at 0.72 fF, and the SE hold (fall, ENA low) at 250 and 200 ps -63.87 ps against -61.52 ps at 0.72 fF, both failing 2 ps inside. The ENA setup (fall, SE low) at 250 and 200 ps is written 84.52 ps, set at 1.44 fF, and passes 2 ps outside there, while its largest direct bound is 82.75 ps at 46.08 fF. The two holds are the start-state difference of design review row 101. The SETN pulse width of DFFASRHQNx1 ``when "!CLK * D * RESETN"`` at 250 ps, which missed in the five-load release of 2026-12-20 (written 124.10 ps against 126.46 ps at 2.88 fF), is written 125.61 ps now that its table gained 226.27 ps, and holds.

4. Timed path
-------------

A DFFHQNx1 drives four BUFx2 into the D of a second DFFHQNx1 at TT. OpenSTA times it from ``lib/olarcfinder_tt.lib`` with ``tcl/path.tcl``, and ngspice runs the kit's netlists of the same cells. ``reports/path_tt.md`` gives the definitions, the stimulus, the run and the figures below.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 16 14

   * - Figure
     - OpenSTA (ps)
     - ngspice (ps)
     - Difference (ps)
     - Limit
     - Verdict
   * - arrival, D rising
     - 118.40
     - 115.87
     - +2.53
     - 5.79 ps (5 %)
     - pass
   * - arrival, D falling
     - 123.50
     - 120.12
     - +3.38
     - 6.01 ps (5 %)
     - pass
   * - setup slack, D rising
     - 124.70
     - 127.40
     - -2.70
     - 12.74 ps (10 %)
     - pass
   * - setup slack, D falling
     - 127.60
     - 131.90
     - -4.30
     - 13.19 ps (10 %)
     - pass
   * - setup of the capture D, rising
     - 6.86
     - 6.73
     - +0.13
     - 2 ps
     - pass
   * - setup of the capture D, falling
     - -1.17
     - -2.02
     - +0.85
     - 2 ps
     - pass

The clock period is 250 ps, the clock slew 20 ps and the load on the capture QN 1.44 fF. The figures come from ``python3 -m olarcfinder.check.path lib/olarcfinder_tt.lib --corner tt --root build --report reports/path_tt.md``, run on 2026-12-20 in the working tree of this change.

5. Counter mapping
------------------

The two four-bit counters of ``yosys/counter.v`` are mapped with Yosys ``dfflibmap`` on the TT library by ``tests/test_yosys.py`` at every landing. The SS library of ``make release CORNER=ss`` was mapped once by ``python3 -m olarcfinder.check.mapping`` on 2026-12-20. No flop was left unmapped, Yosys printed no warning, and both libraries gave the cells below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Counter
     - Flops used
   * - ``counter_reset`` (asynchronous active-low reset)
     - 4 DFFASRHQNx1_ASAP7_75t_R
   * - ``counter_plain``
     - 4 DFFHQNx1_ASAP7_75t_R
