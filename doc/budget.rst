Budget
======

1. Continuous integration
-------------------------

CI must finish within 60 minutes from an empty cache on the eight-core machine that runs it. The olarcfinder architecture, section 10 (Budgets), planned each part of CI as a count of transients and a time on two cores. The table below replaces each planned row with the figure measured on the eight-core machine. Every figure names the run that made it. A run marked as loaded shared the machine with a release characterisation, so its wall time is longer than it would be alone.

.. list-table::
   :header-rows: 1
   :widths: 30 18 26 26

   * - Item
     - Plan (two cores)
     - Measured (eight cores)
     - Run
   * - Install and unit tests
     - 3 min
     - 4 min 37 s for the 662 tests of the search-and-check repair
     - the clean ``.ci/run`` of commit 8e37b42
   * - Discovery and confirmation, six cells
     - about 300 transients, 1 min
     - 66 confirming transients, 25.8 s of wall time and 79 s of CPU
     - ``python3 -m olarcfinder compare --all --root R --workers 8`` with R empty, on 2026-12-20, loaded
   * - CI sample, DFFHQNx1 and DHLx1 at TT, full tables
     - 10,700 transients, 22 min (blind), 5,000 and 11 min (neighbour-seeded)
     - 11 min 58 s and 80 CPU minutes, 32.0 transients a written point over every load, against 49.6 for five searches a point (16 min 44 s and 113 CPU minutes)
     - ``python3 -m olarcfinder characterize DFFHQNx1 DHLx1 --workers 8`` on 2026-12-21 from an empty cache, once with the search-and-check decks and once at commit 56a38ff, and ``reports/ci_sample_tt.md``
   * - Constraint direct runs, fixed points
     - 400 transients, 1 min
     - 50 points at seven loads: 3 min 35 s and 27 CPU minutes at TT (1239 runs), and 5 min 20 s of wall time and 40 CPU minutes at SS
     - ``make verify`` on 2026-12-21 on the TT release of the search-and-check repair, and ``make verify CORNER=ss`` on 2026-12-21 on the SS library with index points
   * - Timed path and Yosys mapping
     - 50 transients, 1 min
     - 26 ngspice runs of the path, 88 s from an empty cache on one worker, and the counter mapping of ``tests/test_yosys.py`` in about 2 s
     - ``python3 -m olarcfinder.check.path lib/olarcfinder_tt.lib --corner tt --root R`` with R empty on 2026-12-20, loaded
   * - ``signoff run``, library checks
     - 2 min
     - TT, nine cells: rebuilt, liberty, reference, logic and arcs in about 52 s of check time. SS, six cells: 51 s for the whole run
     - ``signoff run signoff/olarcfinder.toml`` and ``signoff run signoff/olarcfinder_ss.toml`` on 2026-12-20 in the working tree of release 0.2, loaded
   * - Faults 1 to 3 (command on one point of each kind, rebuild from cache, discovery only)
     - 3 min
     - 387 s for the three, loaded, against 253 s in the clean ``.ci/run`` of commit a2547b9. Most of it is the direct runs of fault 2
     - the same run of ``signoff/olarcfinder.toml``
   * - Planted Python faults rebuilt from the sample's cache (``make cachecheck``)
     - not planned
     - 25 s for its four tests: no cache miss for either patch, picked bounds equal to the seed function's on every sample point, and one point bisected at a searched and a checked load
     - the clean ``.ci/run`` of commit 8e37b42
   * - Whole ``.ci/run``
     - 60 min
     - 26 min 15 s and 132 CPU minutes for commit 8e37b42, with one search a point, against 53 min 0 s and 368 CPU minutes for commit a2547b9, of which the fine search of ``make histograms`` took about 20 minutes
     - the clean ``.ci/run`` of commits 8e37b42 and a2547b9

The fine search of ``make histograms`` took about 20 minutes of the clean ``.ci/run`` of commit a2547b9. It prints a report and judges nothing, so it was taken out of ``make check`` when the direct runs at SS and FF came in, and it runs after ``make signoff`` where a report is wanted.

2. Releases
-----------

Each corner is built by ``make release CORNER=tt``, ``ss`` or ``ff`` from the cache that earlier runs left. The table below gives the measured cost of each corner. TT was built from an empty cache with one search a point checked at the other six loads, and then again with index points on that cache, so that only the probes and the added points ran. SS and FF were built with the five searches a point of release 0.2, and SS again as the rows below give.

.. list-table::
   :header-rows: 1
   :widths: 16 34 24 26

   * - Corner
     - Wall time and CPU
     - Jobs
     - Run
   * - TT
     - 54 min 48 s and 416 CPU minutes for the nine cells, against 85 min 53 s and 678 CPU minutes for the six sequential cells with five searches a point
     - 70 capacitance and first-row jobs, 252 column jobs and 3 parts of side states that are only checked
     - ``make release CORNER=tt`` on 2026-12-21 from an empty cache, timed by ``/usr/bin/time``, and the first guided ``make release`` of release 0.2
   * - TT, index points
     - 1 h 27 min 24 s and 375 CPU minutes on the cache of the row above, for 208 added values at 1495 positions of the tables (50,657 transients over every side state and start) and 227 probes (567 transients). The SS grid ran beside it for 80 minutes
     - 227 probe jobs and 1700 jobs of one added point each, in three rounds of probes and two of added values
     - ``make release CORNER=tt`` on 2026-12-21, timed by ``/usr/bin/time``
   * - SS
     - 2 h 46 min 43 s and 1105 CPU minutes. For about 50 minutes of it the FF release ran at the same time
     - 326 row and 1260 column jobs
     - ``make release CORNER=ss`` on 2026-12-20, timed by ``/usr/bin/time``
   * - SS, kit's grid with one search a point
     - 1 h 43 min of wall time, not timed by ``/usr/bin/time``, while the TT index points ran beside it for 1 h 20 min
     - 70 capacitance and first-row jobs, 252 column jobs and 3 parts of side states that are only checked
     - ``python3 -m olarcfinder characterize`` of the six cells at SS on 2026-12-21, 07:27 to 09:10
   * - SS, index points
     - 1 h 18 min 10 s and 532 CPU minutes on the cache of the row above, for 213 added values (55,074 transients over every side state and start) and 175 probes (539 transients). ``make verify CORNER=ss`` ran beside it for its last 5 minutes
     - 175 probe jobs and 1771 jobs of one added point each
     - ``make release CORNER=ss`` on 2026-12-21, timed by ``/usr/bin/time``
   * - FF
     - not built. Its confirmation, delay and capacitance runs and 320 of its row jobs ran at the same time as the SS release, and it was stopped for time
     - 320 of 326 row jobs, no column job
     - ``make release CORNER=ff`` on 2026-12-20, stopped

The plan took an SS transient as 1.2 times and an FF one as 0.9 times a TT one. With five searches a point SS took 1.6 times the CPU of TT, not 1.2 times. One search a point brought TT from 678 to 416 CPU minutes, 0.61 times, and SS, scaled by the same ratio, to about 680. Index points then added 87 % to the transients of the TT grid and about 90 % to those of the SS grid, where the plan had about 15 % (design review row 100), 375 and 532 CPU minutes. A corner therefore costs about 790 CPU minutes at TT and about 1200 at SS, and with FF at about TT's some 2800 CPU minutes or about 6 hours on eight busy cores for the three corners, twice the plan's goal of three hours. The SS figure is an estimate for its grid, which was not timed, and FF is not built yet.

3. Monitor
----------

The monitor rows of the plan (its Liberty at TT, the window at one point, the window sweep and the ageing calibration) are not measured, because the monitor is not built yet. They stand in ``signoff/pending`` as ``brief:monitor`` and ``brief:monitor:master-node``.
