# Direct runs of setup and hold at TT

The six points below are the grid points at which a second simulation, run at review with decks written apart from the project's, found the sample library of commit 12f46b7 optimistic. They form `tests/cases/direct_runs.txt`, which `make verify` runs on every CI sample.

The direct runs read the written value from the Liberty and run it again 2 ps inside and 2 ps outside, after a far-pass reference run. Their decks come from `olarcfinder/verify.py` and `olarcfinder/decks/direct.sp`. They start from power-up with no `.ic`, clock the start state in at the point's own slews, load the output with 1.44 fF and take the push-out criterion with f = 0.10 on the last 50 % crossing of the output. The offset is measured between the 50 % points of the data and clock edges. The "direct" column is the bound that `--fine` finds by bisecting such runs to 0.1 ps.

The table below gives, in ps, the value of commit 12f46b7, the second simulation's figure from the review, the value of the rebuilt sample and the direct-run bound. Slews are the D slew and then the clock slew.

| Table | Slews | Commit 12f46b7 | Second simulation | Rebuilt | Direct | Rebuilt ± 2 ps |
|---|---|---|---|---|---|---|
| DFFHQNx1 hold_rising, fall_constraint | 320, 160 | 21.18 | 24.83 | 24.80 | 24.80 | holds |
| DFFHQNx1 hold_rising, fall_constraint | 320, 320 | 39.58 | 42.96 | 42.93 | 42.91 | holds |
| DFFHQNx1 hold_rising, fall_constraint | 160, 160 | 28.14 | 30.25 | 30.23 | 30.18 | holds |
| DFFHQNx1 setup_rising, fall_constraint | 320, 320 | -16.62 | -14.79 | -13.90 | -14.47 | holds |
| DHLx1 setup_falling, fall_constraint | 320, 320 | 25.89 | 29.05 | 29.02 | 28.93 | holds |
| DHLx1 setup_falling, rise_constraint | 320, 320 | -16.83 | -14.91 | -14.77 | -14.77 | holds |

Every value of commit 12f46b7 fails just inside in its direct run (`tests/test_verify.py::test_review_points_refute_the_library_written_before_clocking_in`, on a copy of that library kept as `tests/cases/sample_before_clock_in.lib`). The rebuilt values are within 0.9 ps of the second simulation and within 0.6 ps of the direct bound.

The figures were made on commit 8b009e4 with these commands.

| Column | Command |
|---|---|
| Rebuilt ± 2 ps | `make verify` after `make sample` |
| Direct | `python3 -m olarcfinder.verify lib/olarcfinder_tt.lib --points tests/cases/direct_runs.txt --fine` |
| Commit 12f46b7 | `python3 -m olarcfinder.verify tests/cases/sample_before_clock_in.lib --points tests/cases/direct_runs.txt` |

The two causes are given in the design review, rows 35 and 36. The decks set the start state by `.ic` alone, which left a floating stack node of DFFHQNx1's input stage at its `.ic` rail. The searches also loaded the output with 0.72 fF, where the second simulation used 1.44 fF, and a latch's setup grows with load.
