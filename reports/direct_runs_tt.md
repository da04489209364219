# Direct runs of the constraint tables at TT

The direct runs re-simulate a written constraint value with decks of their own (`olarcfinder/verify.py` and `olarcfinder/decks/direct.sp`), which share no code with the characterisation. The point list is `tests/cases/direct_runs.txt`: 50 points, at least two for every arc class of the six cells of release 0.2, every one off the slew grid of the kit in each of its axes (30 and 70 ps inside the grid, 200 and 250 ps in its last interval). README section 2 gives the definitions of the runs, and section 3.2 those of the characterisation.

## 1. Pass just inside and fail just outside

Each point is run 2 ps inside and 2 ps outside the written value (bilinear between grid points, linear for a pulse width), after a far-pass reference run, at 0.72 and 1.44 fF, at both levels of any side pin the `when` leaves free, and, for recovery and removal, from a clocked and a held start. A point holds when every inside run passes and one outside run fails at least. The table below is the output of `make verify WORKERS=8` on the library of this commit, built in its working tree on 2026-12-20 (354 transients, 1 min 23 s of wall time on eight workers).

```text
point                                                                             written         0.72 fF         1.44 fF  verdict
                                                                                               +2      -2      +2      -2
DFFHQNx1 D setup_rising rise_constraint at 30/70 ps                                  4.88    pass    fail    pass    fail  holds
DFFHQNx1 D setup_rising fall_constraint at 250/200 ps                               -4.01    pass    fail    pass    fail  holds
DFFHQNx1 D hold_rising rise_constraint at 250/200 ps                                -7.04    pass    fail    pass    fail  holds
DFFHQNx1 D hold_rising fall_constraint at 30/70 ps                                  23.12    pass    fail    pass    fail  holds
DFFLQNx2 D setup_falling rise_constraint at 250/200 ps                             -19.19    pass    fail    pass    fail  holds
DFFLQNx2 D setup_falling fall_constraint at 30/70 ps                                 4.07    pass    fail    pass    fail  holds
DFFLQNx2 D hold_falling rise_constraint at 30/70 ps                                 25.07    pass    fail    pass    fail  holds
DFFLQNx2 D hold_falling fall_constraint at 250/200 ps                               -4.23    pass    fail    pass    fail  holds
DFFASRHQNx1 D setup_rising rise_constraint at 250/200 ps                            16.84    pass    fail    pass    fail  holds
DFFASRHQNx1 D hold_rising fall_constraint when RESETN * SETN at 30/70 ps            24.96    pass    fail    pass    fail  holds
DHLx1 D setup_falling rise_constraint at 30/70 ps                                  -10.81    pass    fail    pass    fail  holds
DHLx1 D setup_falling fall_constraint at 250/200 ps                                 29.19    pass    pass    pass    fail  holds
DHLx1 D hold_falling rise_constraint at 250/200 ps                                  13.46    pass    fail    pass    fail  holds
DHLx1 D hold_falling fall_constraint at 30/70 ps                                    -6.94    pass    fail    pass    fail  holds
DLLx2 D setup_rising rise_constraint at 250/200 ps                                  34.28    pass    fail    pass    fail  holds
DLLx2 D setup_rising fall_constraint at 30/70 ps                                     1.18    pass    fail    pass    fail  holds
DLLx2 D hold_rising rise_constraint at 30/70 ps                                     -8.72    pass    fail    pass    fail  holds
DLLx2 D hold_rising fall_constraint at 250/200 ps                                   -6.03    pass    fail    pass    fail  holds
ICGx1 ENA setup_rising rise_constraint when !SE at 30/70 ps                         59.63    pass    fail    pass    fail  holds
ICGx1 ENA setup_rising fall_constraint SE=0 at 250/200 ps                           67.92    pass    fail    pass    fail  holds
ICGx1 ENA hold_rising rise_constraint when !SE at 250/200 ps                      -101.67    pass    fail    pass    fail  holds
ICGx1 ENA hold_rising fall_constraint SE=0 at 30/70 ps                             -28.23    pass    fail    pass    fail  holds
ICGx1 SE setup_rising rise_constraint when !ENA at 250/200 ps                      113.93    pass    fail    pass    fail  holds
ICGx1 SE setup_rising fall_constraint ENA=0 at 30/70 ps                             35.14    pass    fail    pass    fail  holds
ICGx1 SE hold_rising rise_constraint when !ENA at 30/70 ps                         -54.89    pass    fail    pass    fail  holds
ICGx1 SE hold_rising fall_constraint ENA=0 at 250/200 ps                           -54.09    pass    fail    pass    fail  holds
DFFASRHQNx1 SETN recovery_rising rise_constraint when !D * RESETN at 30/70 ps      -24.69    pass    fail    pass    fail  holds
DFFASRHQNx1 SETN recovery_rising rise_constraint D=0 at 250/200 ps                 -11.26    pass    fail    pass    fail  holds
DFFASRHQNx1 SETN removal_rising rise_constraint when !D * RESETN at 250/200 ps      36.70    pass    fail    pass    fail  holds
DFFASRHQNx1 SETN removal_rising rise_constraint D=0 at 30/70 ps                     38.91    pass    fail    pass    fail  holds
DFFASRHQNx1 RESETN recovery_rising rise_constraint when D * SETN at 250/200 ps     -53.00    pass    fail    pass    fail  holds
DFFASRHQNx1 RESETN recovery_rising rise_constraint D=1 at 30/70 ps                 -34.38    pass    fail    pass    fail  holds
DFFASRHQNx1 RESETN removal_rising rise_constraint when D * SETN at 30/70 ps         42.66    pass    fail    pass    fail  holds
DFFASRHQNx1 RESETN removal_rising rise_constraint D=1 at 250/200 ps                 80.18    pass    fail    pass    fail  holds
DFFHQNx1 CLK min_pulse_width rise_constraint when D at 30 ps                        40.39    pass    fail    pass    fail  holds
DFFHQNx1 CLK min_pulse_width fall_constraint when !D at 250 ps                      78.30    pass    fail    pass    fail  holds
DFFLQNx2 CLK min_pulse_width rise_constraint when !D at 250 ps                      75.75    pass    fail    pass    fail  holds
DFFLQNx2 CLK min_pulse_width fall_constraint when D at 30 ps                        50.07    pass    fail    pass    pass  holds
DHLx1 CLK min_pulse_width rise_constraint when D at 30 ps                           27.41    pass    fail    pass    fail  holds
DHLx1 CLK min_pulse_width rise_constraint when !D at 250 ps                         87.12    pass    fail    pass    fail  holds
DLLx2 CLK min_pulse_width fall_constraint when !D at 30 ps                          32.77    pass    fail    pass    fail  holds
DLLx2 CLK min_pulse_width fall_constraint when D at 250 ps                          88.10    pass    fail    pass    fail  holds
ICGx1 CLK min_pulse_width fall_constraint when ENA at 30 ps                         39.20    pass    fail    pass    fail  holds
ICGx1 CLK min_pulse_width fall_constraint when !ENA * !SE at 250 ps                 60.83    pass    fail    pass    fail  holds
DFFASRHQNx1 CLK min_pulse_width rise_constraint when D * RESETN * SETN at 250 ps    96.65    pass    fail    pass    fail  holds
DFFASRHQNx1 CLK min_pulse_width fall_constraint when !D * RESETN * SETN at 30 ps    34.85    pass    fail    pass    fail  holds
DFFASRHQNx1 SETN min_pulse_width fall_constraint when !CLK * D * RESETN at 250 ps   101.30    pass    fail    pass    fail  holds
DFFASRHQNx1 SETN min_pulse_width fall_constraint when !CLK * !D * RESETN at 30 ps    40.68    pass    pass    pass    fail  holds
DFFASRHQNx1 RESETN min_pulse_width fall_constraint when !CLK * !D * SETN at 30 ps    34.09    pass    fail    pass    fail  holds
DFFASRHQNx1 RESETN min_pulse_width fall_constraint when !CLK * D * SETN at 250 ps    94.88    pass    fail    pass    fail  holds

50 of 50 points hold, 2 ps either side of the written value at 0.72 and 1.44 fF
```

## 2. Bound by fine search

The table below is the output of the fine search that `make histograms` runs, `python3 -m olarcfinder.verify build/lib/tt/olarcfinder_tt.lib --points tests/cases/direct_runs.txt --fine --json build/verify/fine_tt.json`, on the same library (118 bisections, 6 min 38 s of wall time on eight workers). The "direct" column is the largest bound over the loads, side levels and starts, found to 0.1 ps, and "worst at" names where it was found. The error is the written value less that bound, negative where the written value is optimistic. `reports/histograms_tt.md` bins these errors per arc class.

```text
point                                                                             written   direct   error  worst at
DFFHQNx1 D setup_rising rise_constraint at 30/70 ps                                  4.88     4.92   -0.04  0.72 fF with no side pins
DFFHQNx1 D setup_rising fall_constraint at 250/200 ps                               -4.01    -4.75   +0.74  0.72 fF with no side pins
DFFHQNx1 D hold_rising rise_constraint at 250/200 ps                                -7.04    -6.98   -0.06  0.72 fF with no side pins
DFFHQNx1 D hold_rising fall_constraint at 30/70 ps                                  23.12    23.17   -0.05  0.72 fF with no side pins
DFFLQNx2 D setup_falling rise_constraint at 250/200 ps                             -19.19   -19.92   +0.73  0.72 fF with no side pins
DFFLQNx2 D setup_falling fall_constraint at 30/70 ps                                 4.07     4.13   -0.05  0.72 fF with no side pins
DFFLQNx2 D hold_falling rise_constraint at 30/70 ps                                 25.07    25.23   -0.16  0.72 fF with no side pins
DFFLQNx2 D hold_falling fall_constraint at 250/200 ps                               -4.23    -4.00   -0.23  0.72 fF with no side pins
DFFASRHQNx1 D setup_rising rise_constraint at 250/200 ps                            16.84    16.66   +0.17  0.72 fF with RESETN=1,SETN=1
DFFASRHQNx1 D hold_rising fall_constraint when RESETN * SETN at 30/70 ps            24.96    24.99   -0.04  0.72 fF with RESETN=1,SETN=1
DHLx1 D setup_falling rise_constraint at 30/70 ps                                  -10.81   -11.11   +0.30  1.44 fF with no side pins
DHLx1 D setup_falling fall_constraint at 250/200 ps                                 29.19    28.58   +0.62  1.44 fF with no side pins
DHLx1 D hold_falling rise_constraint at 250/200 ps                                  13.46    13.87   -0.41  0.72 fF with no side pins
DHLx1 D hold_falling fall_constraint at 30/70 ps                                    -6.94    -6.27   -0.67  0.72 fF with no side pins
DLLx2 D setup_rising rise_constraint at 250/200 ps                                  34.28    34.07   +0.22  0.72 fF with no side pins
DLLx2 D setup_rising fall_constraint at 30/70 ps                                     1.18     0.32   +0.86  0.72 fF with no side pins
DLLx2 D hold_rising rise_constraint at 30/70 ps                                     -8.72    -8.73   +0.01  0.72 fF with no side pins
DLLx2 D hold_rising fall_constraint at 250/200 ps                                   -6.03    -5.86   -0.17  0.72 fF with no side pins
ICGx1 ENA setup_rising rise_constraint when !SE at 30/70 ps                         59.63    59.43   +0.20  0.72 fF with SE=0
ICGx1 ENA setup_rising fall_constraint SE=0 at 250/200 ps                           67.92    66.64   +1.27  0.72 fF with SE=0
ICGx1 ENA hold_rising rise_constraint when !SE at 250/200 ps                      -101.67  -102.29   +0.62  0.72 fF with SE=0
ICGx1 ENA hold_rising fall_constraint SE=0 at 30/70 ps                             -28.23   -26.82   -1.41  0.72 fF with SE=0
ICGx1 SE setup_rising rise_constraint when !ENA at 250/200 ps                      113.93   114.67   -0.74  0.72 fF with ENA=0
ICGx1 SE setup_rising fall_constraint ENA=0 at 30/70 ps                             35.14    33.80   +1.34  0.72 fF with ENA=0
ICGx1 SE hold_rising rise_constraint when !ENA at 30/70 ps                         -54.89   -54.83   -0.06  0.72 fF with ENA=0
ICGx1 SE hold_rising fall_constraint ENA=0 at 250/200 ps                           -54.09   -52.50   -1.59  0.72 fF with ENA=0
DFFASRHQNx1 SETN recovery_rising rise_constraint when !D * RESETN at 30/70 ps      -24.69   -24.76   +0.07  0.72 fF with D=0,RESETN=1
DFFASRHQNx1 SETN recovery_rising rise_constraint D=0 at 250/200 ps                 -11.26   -11.36   +0.10  0.72 fF with D=0,RESETN=1
DFFASRHQNx1 SETN removal_rising rise_constraint when !D * RESETN at 250/200 ps      36.70    36.95   -0.26  0.72 fF with D=0,RESETN=1, held
DFFASRHQNx1 SETN removal_rising rise_constraint D=0 at 30/70 ps                     38.91    38.96   -0.05  0.72 fF with D=0,RESETN=1, held
DFFASRHQNx1 RESETN recovery_rising rise_constraint when D * SETN at 250/200 ps     -53.00   -53.24   +0.24  1.44 fF with D=1,SETN=1
DFFASRHQNx1 RESETN recovery_rising rise_constraint D=1 at 30/70 ps                 -34.38   -35.07   +0.69  0.72 fF with D=1,SETN=1
DFFASRHQNx1 RESETN removal_rising rise_constraint when D * SETN at 30/70 ps         42.66    43.01   -0.35  0.72 fF with D=1,SETN=1, held
DFFASRHQNx1 RESETN removal_rising rise_constraint D=1 at 250/200 ps                 80.18    80.51   -0.33  0.72 fF with D=1,SETN=1, held
DFFHQNx1 CLK min_pulse_width rise_constraint when D at 30 ps                        40.39    39.95   +0.43  1.44 fF with D=1
DFFHQNx1 CLK min_pulse_width fall_constraint when !D at 250 ps                      78.30    79.48   -1.18  0.72 fF with D=0
DFFLQNx2 CLK min_pulse_width rise_constraint when !D at 250 ps                      75.75    76.44   -0.69  0.72 fF with D=0
DFFLQNx2 CLK min_pulse_width fall_constraint when D at 30 ps                        50.07    49.20   +0.87  0.72 fF with D=1
DHLx1 CLK min_pulse_width rise_constraint when D at 30 ps                           27.41    27.59   -0.18  0.72 fF with D=1
DHLx1 CLK min_pulse_width rise_constraint when !D at 250 ps                         87.12    88.18   -1.06  1.44 fF with D=0
DLLx2 CLK min_pulse_width fall_constraint when !D at 30 ps                          32.77    32.17   +0.60  0.72 fF with D=0
DLLx2 CLK min_pulse_width fall_constraint when D at 250 ps                          88.10    89.42   -1.32  1.44 fF with D=1
ICGx1 CLK min_pulse_width fall_constraint when ENA at 30 ps                         39.20    39.31   -0.11  0.72 fF with ENA=1,SE=0
ICGx1 CLK min_pulse_width fall_constraint when !ENA * !SE at 250 ps                 60.83    61.87   -1.04  1.44 fF with ENA=0,SE=0
DFFASRHQNx1 CLK min_pulse_width rise_constraint when D * RESETN * SETN at 250 ps    96.65    98.00   -1.35  1.44 fF with D=1,RESETN=1,SETN=1
DFFASRHQNx1 CLK min_pulse_width fall_constraint when !D * RESETN * SETN at 30 ps    34.85    34.55   +0.30  0.72 fF with D=0,RESETN=1,SETN=1
DFFASRHQNx1 SETN min_pulse_width fall_constraint when !CLK * D * RESETN at 250 ps   101.30   103.08   -1.78  1.44 fF with CLK=0,D=1,RESETN=1
DFFASRHQNx1 SETN min_pulse_width fall_constraint when !CLK * !D * RESETN at 30 ps    40.68    40.69   -0.00  1.44 fF with CLK=0,D=0,RESETN=1
DFFASRHQNx1 RESETN min_pulse_width fall_constraint when !CLK * !D * SETN at 30 ps    34.09    34.28   -0.19  0.72 fF with CLK=0,D=0,SETN=1
DFFASRHQNx1 RESETN min_pulse_width fall_constraint when !CLK * D * SETN at 250 ps    94.88    96.03   -1.15  0.72 fF with CLK=0,D=1,SETN=1

direct bounds by bisection to 0.1 ps, push-out 0.1; error is written less the larger direct bound, negative where the written value is optimistic
```

The largest optimistic error is 1.78 ps, at the SETN pulse width of DFFASRHQNx1 `when "!CLK * D * RESETN"` at 250 ps, and the largest pessimistic one 1.34 ps. Both lie within the 2 ps of the pass and fail runs, which is why every point holds.

## 3. Listed misses

The tables hold between 0.72 and 1.44 fF. `tests/cases/direct_runs_heavy.txt` holds two points that fail inside at 5.76 fF, and `tests/test_verify.py::test_heavy_load_points_are_listed_misses` keeps them failing until the searches cover heavier loads. They stand in `signoff/pending` as `brief:verify:load-range`.
