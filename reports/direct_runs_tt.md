# Direct runs of the constraint tables at TT

The direct runs re-simulate a written constraint value with decks of their own (`olarcfinder/check/verify.py` and `olarcfinder/check/decks/direct.sp`), which share no code with the characterisation. The point list is `tests/cases/direct_runs.txt`: 50 points, at least two for every arc class of the six cells of release 0.2, every one off the slew grid of the kit in each of its axes (30 and 70 ps inside the grid, 200 and 250 ps in its last interval). README section 2 gives the definitions of the runs, and section 3.2 those of the characterisation.

## 1. Pass just inside and fail just outside

Each point is run 2 ps inside and 2 ps outside the written value (bilinear between grid points, linear for a pulse width), after a far-pass reference run, at all seven index loads, at both levels of any side pin the `when` leaves free, and, for recovery and removal, from a clocked and a held start. A point holds when every inside run passes and the outside run fails at the load and side state that set the value, which `CELL.setters.json` names (marked `*`). The other outside runs, and each searched load's margin below a point's line, are printed and not judged. At 4 points the grid values around the point were set at different loads, so the outside run went 2 ps below the largest search bound at the point instead (README section 2). The table below is the output of `make verify` on the library of this commit, built in its working tree on 2026-12-20 by the model-guided release of README section 5.

```text
point                                                                             written      0.72 fF      1.44 fF      2.88 fF      5.76 fF     11.52 fF     23.04 fF     46.08 fF  verdict
                                                                                             +2     -2    +2     -2    +2     -2    +2     -2    +2     -2    +2     -2    +2     -2
DFFHQNx1 D setup_rising rise_constraint at 30/70 ps                                  4.92  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.26, 5.76 fF +0.46, 11.52 fF +0.72, 23.04 fF +0.99
DFFHQNx1 D setup_rising fall_constraint at 250/200 ps                               -4.02  pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 2.88 fF +0.79, 5.76 fF +1.46, 11.52 fF +2.30, 23.04 fF +3.22
DFFHQNx1 D hold_rising rise_constraint at 250/200 ps                                -7.03  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF -0.00, 2.88 fF +0.07, 5.76 fF +0.12, 11.52 fF +0.25, 23.04 fF +0.35
DFFHQNx1 D hold_rising fall_constraint at 30/70 ps                                  23.15  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.49, 5.76 fF +0.86, 11.52 fF +1.33, 23.04 fF +1.95
DFFLQNx2 D setup_falling rise_constraint at 250/200 ps                             -19.19  pass  fail*  pass  fail   pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 2.88 fF +0.52, 5.76 fF +0.85, 11.52 fF +1.22, 23.04 fF +1.62
DFFLQNx2 D setup_falling fall_constraint at 30/70 ps                                 4.13  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.10, 5.76 fF +0.18, 11.52 fF +0.31, 23.04 fF +0.48
DFFLQNx2 D hold_falling rise_constraint at 30/70 ps                                 25.10  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.15, 5.76 fF +0.30, 11.52 fF +0.52, 23.04 fF +0.82
DFFLQNx2 D hold_falling fall_constraint at 250/200 ps                               -4.21  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.06, 5.76 fF +0.09, 11.52 fF +0.13, 23.04 fF +0.17
DFFASRHQNx1 D setup_rising rise_constraint at 250/200 ps                            16.84  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.23, 5.76 fF +0.43, 11.52 fF +0.74, 23.04 fF +1.08
DFFASRHQNx1 D hold_rising fall_constraint when RESETN * SETN at 30/70 ps            24.93  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.36, 5.76 fF +0.68, 11.52 fF +1.19, 23.04 fF +1.79
DHLx1 D setup_falling rise_constraint at 30/70 ps                                   -9.02  pass  pass   pass  pass   pass  fail   pass  fail*  pass  fail   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +2.81, 2.88 fF +0.70, 5.76 fF +0.00, 11.52 fF +0.77, 23.04 fF +2.30
DHLx1 D setup_falling fall_constraint at 250/200 ps                                 39.21  pass  pass   pass  pass   pass  pass   pass  pass   pass  fail*  pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +11.75, 2.88 fF +6.38, 5.76 fF +2.21, 11.52 fF +0.00, 23.04 fF +2.21
DHLx1 D hold_falling rise_constraint at 250/200 ps                                  13.47  pass  fail*  pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 2.88 fF +2.53, 5.76 fF +3.99, 11.52 fF +3.88, 23.04 fF +3.83
DHLx1 D hold_falling fall_constraint at 30/70 ps                                    -6.91  pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 2.88 fF +2.35, 5.76 fF +4.00, 11.52 fF +4.16, 23.04 fF +4.11
DLLx2 D setup_rising rise_constraint at 250/200 ps                                  46.57  pass  pass   pass  pass   pass  pass   pass  pass   pass  pass   pass  fail*  pass  pass   holds
    written less search bound: 0.72 fF +12.49, 2.88 fF +10.66, 5.76 fF +7.19, 11.52 fF +2.90, 23.04 fF +0.00
DLLx2 D setup_rising fall_constraint at 30/70 ps                                     5.48  pass  pass   pass  pass   pass  pass   pass  pass   pass  fail   pass  fail*  pass  pass   holds
    written less search bound: 0.72 fF +4.30, 2.88 fF +3.84, 5.76 fF +1.76, 11.52 fF +0.38, 23.04 fF -0.00
DLLx2 D hold_rising rise_constraint at 30/70 ps                                     -8.71  pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 2.88 fF +1.22, 5.76 fF +2.42, 11.52 fF +3.59, 23.04 fF +3.46
DLLx2 D hold_rising fall_constraint at 250/200 ps                                   -6.06  pass  fail*  pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 2.88 fF +2.29, 5.76 fF +4.35, 11.52 fF +6.79, 23.04 fF +6.95
ICGx1 ENA setup_rising rise_constraint when !SE at 30/70 ps                         59.68  pass  fail*  pass  fail   pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.80, 5.76 fF +1.65, 11.52 fF +2.97, 23.04 fF +4.26
ICGx1 ENA setup_rising fall_constraint SE=0 at 250/200 ps                           67.93  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.01, 5.76 fF +0.01, 11.52 fF +0.01, 23.04 fF +0.01
ICGx1 ENA hold_rising rise_constraint when !SE at 250/200 ps                      -101.68  pass  fail   pass  fail   pass  fail*  pass  fail*  pass  fail*  pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.02, 2.88 fF +0.02, 5.76 fF +0.02, 11.52 fF +0.03, 23.04 fF +0.03
ICGx1 ENA hold_rising fall_constraint SE=0 at 30/70 ps                             -28.21  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.40, 5.76 fF +0.94, 11.52 fF +1.72, 23.04 fF +2.83
ICGx1 SE setup_rising rise_constraint when !ENA at 250/200 ps                      113.91  pass  fail*  pass  fail   pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 2.88 fF +0.98, 5.76 fF +2.21, 11.52 fF +3.92, 23.04 fF +6.28
ICGx1 SE setup_rising fall_constraint ENA=0 at 30/70 ps                             35.17  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail*  pass  fail   holds
    written less search bound: 0.72 fF +0.03, 2.88 fF +0.03, 5.76 fF +0.03, 11.52 fF +0.03, 23.04 fF +0.01
ICGx1 SE hold_rising rise_constraint when !ENA at 30/70 ps                         -54.87  pass  fail*  pass  fail   pass  fail*  pass  fail*  pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.04, 2.88 fF +0.04, 5.76 fF +0.02, 11.52 fF +0.06, 23.04 fF +0.04
ICGx1 SE hold_rising fall_constraint ENA=0 at 250/200 ps                           -54.07  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.32, 5.76 fF +0.92, 11.52 fF +1.78, 23.04 fF +3.06
DFFASRHQNx1 SETN recovery_rising rise_constraint when !D * RESETN at 30/70 ps      -24.68  pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +1.39, 5.76 fF +2.63, 11.52 fF +4.50, 23.04 fF +7.15
DFFASRHQNx1 SETN recovery_rising rise_constraint D=0 at 250/200 ps                 -11.30  pass  fail*  pass  fail   pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 2.88 fF +0.60, 5.76 fF +1.73, 11.52 fF +4.18, 23.04 fF +8.55
DFFASRHQNx1 SETN removal_rising rise_constraint when !D * RESETN at 250/200 ps      36.70  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.00, 5.76 fF +0.01, 11.52 fF +0.03, 23.04 fF +0.03
DFFASRHQNx1 SETN removal_rising rise_constraint D=0 at 30/70 ps                     38.91  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.00, 5.76 fF +0.02, 11.52 fF +0.02, 23.04 fF +0.02
DFFASRHQNx1 RESETN recovery_rising rise_constraint when D * SETN at 250/200 ps     -52.55  pass  fail   pass  fail   pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.74, 2.88 fF +0.29, 5.76 fF +0.29, 11.52 fF +1.44, 23.04 fF +3.83
    outside runs 2 ps below the largest search bound at the point, -52.84 ps, because the grid values around it were set at different loads
DFFASRHQNx1 RESETN recovery_rising rise_constraint D=1 at 30/70 ps                 -34.38  pass  fail*  pass  fail   pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.37, 5.76 fF +0.85, 11.52 fF +1.55, 23.04 fF +2.48
DFFASRHQNx1 RESETN removal_rising rise_constraint when D * SETN at 30/70 ps         42.66  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.13, 5.76 fF +0.13, 11.52 fF +0.13, 23.04 fF +0.13
DFFASRHQNx1 RESETN removal_rising rise_constraint D=1 at 250/200 ps                 80.15  pass  fail*  pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +3.55, 5.76 fF +4.95, 11.52 fF +5.53, 23.04 fF +5.53
DFFHQNx1 CLK min_pulse_width rise_constraint when D at 30 ps                        51.25  pass  pass   pass  pass   pass  pass   pass  fail   pass  fail*  pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +11.67, 2.88 fF +6.29, 5.76 fF +1.09, 11.52 fF +0.00, 23.04 fF +5.43
DFFHQNx1 CLK min_pulse_width fall_constraint when !D at 250 ps                      78.31  pass  fail   pass  fail   pass  fail   pass  fail*  pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.05, 2.88 fF +0.04, 5.76 fF +0.00, 11.52 fF +0.03, 23.04 fF +0.04
DFFLQNx2 CLK min_pulse_width rise_constraint when !D at 250 ps                      75.78  pass  fail   pass  fail   pass  fail   pass  fail*  pass  fail*  pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.03, 2.88 fF +0.04, 5.76 fF +0.01, 11.52 fF +0.01, 23.04 fF +0.02
DFFLQNx2 CLK min_pulse_width fall_constraint when D at 30 ps                        50.07  pass  fail*  pass  pass   pass  pass   pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +1.36, 5.76 fF +0.74, 11.52 fF +1.59, 23.04 fF +2.89
DHLx1 CLK min_pulse_width rise_constraint when D at 30 ps                           27.69  pass  fail   pass  fail   pass  fail   pass  fail*  pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.36, 2.88 fF +0.29, 5.76 fF +0.20, 11.52 fF +0.37, 23.04 fF +0.90
    outside runs 2 ps below the largest search bound at the point, 27.49 ps, because the grid values around it were set at different loads
DHLx1 CLK min_pulse_width rise_constraint when !D at 250 ps                         87.15  pass  fail   pass  fail   pass  fail*  pass  fail   pass  fail   pass  fail   pass  pass   holds
    written less search bound: 0.72 fF +0.43, 2.88 fF +0.00, 5.76 fF +0.41, 11.52 fF +1.08, 23.04 fF +1.29
DLLx2 CLK min_pulse_width fall_constraint when !D at 30 ps                          35.37  pass  pass   pass  pass   pass  pass   pass  pass   pass  fail   pass  fail*  pass  fail   holds
    written less search bound: 0.72 fF +2.59, 2.88 fF +2.57, 5.76 fF +1.27, 11.52 fF +0.27, 23.04 fF +0.00
DLLx2 CLK min_pulse_width fall_constraint when D at 250 ps                          88.94  pass  fail   pass  fail   pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +1.31, 2.88 fF +0.50, 5.76 fF +0.52, 11.52 fF +0.94, 23.04 fF +0.50
    outside runs 2 ps below the largest search bound at the point, 88.45 ps, because the grid values around it were set at different loads
ICGx1 CLK min_pulse_width fall_constraint when ENA at 30 ps                         39.16  pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +1.05, 5.76 fF +2.19, 11.52 fF +3.45, 23.04 fF +4.53
ICGx1 CLK min_pulse_width fall_constraint when !ENA * !SE at 250 ps                 61.61  pass  pass   pass  fail   pass  fail*  pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +3.34, 2.88 fF +0.00, 5.76 fF +1.41, 11.52 fF +3.69, 23.04 fF +6.48
DFFASRHQNx1 CLK min_pulse_width rise_constraint when D * RESETN * SETN at 250 ps    99.47  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail*  pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +3.08, 2.88 fF +2.36, 5.76 fF +1.65, 11.52 fF +0.38, 23.04 fF +0.62
    outside runs 2 ps below the largest search bound at the point, 99.09 ps, because the grid values around it were set at different loads
DFFASRHQNx1 CLK min_pulse_width fall_constraint when !D * RESETN * SETN at 30 ps    34.82  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.16, 5.76 fF +0.25, 11.52 fF +0.40, 23.04 fF +0.59
DFFASRHQNx1 SETN min_pulse_width fall_constraint when !CLK * D * RESETN at 250 ps   101.75  pass  fail   pass  fail   pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +3.16, 2.88 fF -0.00, 5.76 fF +0.72, 11.52 fF +2.70, 23.04 fF +6.68
DFFASRHQNx1 SETN min_pulse_width fall_constraint when !CLK * !D * RESETN at 30 ps    43.00  pass  pass   pass  pass   pass  fail   pass  fail*  pass  fail   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +4.47, 2.88 fF +0.68, 5.76 fF +0.00, 11.52 fF +0.62, 23.04 fF +2.86
DFFASRHQNx1 RESETN min_pulse_width fall_constraint when !CLK * !D * SETN at 30 ps    34.07  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.04, 5.76 fF +0.20, 11.52 fF +0.47, 23.04 fF +0.85
DFFASRHQNx1 RESETN min_pulse_width fall_constraint when !CLK * D * SETN at 250 ps    94.84  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.37, 5.76 fF +1.02, 11.52 fF +2.14, 23.04 fF +3.71

50 of 50 points hold, 2 ps either side of the written value at 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08 fF; '*' marks the load whose side state set the value, where the outside run must fail, and the margins are not judged
```

## 2. Bound by fine search

The table below is the output of the fine search that `make histograms` runs, `python3 -m olarcfinder.check.verify build/lib/tt/olarcfinder_tt.lib --points tests/cases/direct_runs.txt --corner tt --fine --json build/verify/fine_tt.json`, on the same library, at all seven index loads (413 bisections). Its decks do not depend on the written values, so in the working tree every run came from the cache of the load study (README section 3.3), which took about 24 minutes on eight workers from an empty cache.

```text
point                                                                             written   direct   error  worst at
DFFHQNx1 D setup_rising rise_constraint at 30/70 ps                                  4.92     4.92   -0.00  0.72 fF with no side pins
DFFHQNx1 D setup_rising fall_constraint at 250/200 ps                               -4.02    -4.75   +0.73  0.72 fF with no side pins
DFFHQNx1 D hold_rising rise_constraint at 250/200 ps                                -7.03    -6.98   -0.05  0.72 fF with no side pins
DFFHQNx1 D hold_rising fall_constraint at 30/70 ps                                  23.15    23.17   -0.01  0.72 fF with no side pins
DFFLQNx2 D setup_falling rise_constraint at 250/200 ps                             -19.19   -19.92   +0.73  0.72 fF with no side pins
DFFLQNx2 D setup_falling fall_constraint at 30/70 ps                                 4.13     4.13   +0.01  0.72 fF with no side pins
DFFLQNx2 D hold_falling rise_constraint at 30/70 ps                                 25.10    25.23   -0.13  0.72 fF with no side pins
DFFLQNx2 D hold_falling fall_constraint at 250/200 ps                               -4.21    -4.00   -0.20  0.72 fF with no side pins
DFFASRHQNx1 D setup_rising rise_constraint at 250/200 ps                            16.84    16.66   +0.18  0.72 fF with RESETN=1,SETN=1
DFFASRHQNx1 D hold_rising fall_constraint when RESETN * SETN at 30/70 ps            24.93    24.99   -0.07  0.72 fF with RESETN=1,SETN=1
DHLx1 D setup_falling rise_constraint at 30/70 ps                                   -9.02    -9.28   +0.26  5.76 fF with no side pins
DHLx1 D setup_falling fall_constraint at 250/200 ps                                 39.21    39.19   +0.03  11.52 fF with no side pins
DHLx1 D hold_falling rise_constraint at 250/200 ps                                  13.47    13.87   -0.40  0.72 fF with no side pins
DHLx1 D hold_falling fall_constraint at 30/70 ps                                    -6.91    -6.27   -0.64  0.72 fF with no side pins
DLLx2 D setup_rising rise_constraint at 250/200 ps                                  46.57    46.82   -0.25  23.04 fF with no side pins
DLLx2 D setup_rising fall_constraint at 30/70 ps                                     5.48     4.36   +1.12  23.04 fF with no side pins
DLLx2 D hold_rising rise_constraint at 30/70 ps                                     -8.71    -8.73   +0.01  0.72 fF with no side pins
DLLx2 D hold_rising fall_constraint at 250/200 ps                                   -6.06    -5.86   -0.19  0.72 fF with no side pins
ICGx1 ENA setup_rising rise_constraint when !SE at 30/70 ps                         59.68    59.43   +0.25  0.72 fF with SE=0
ICGx1 ENA setup_rising fall_constraint SE=0 at 250/200 ps                           67.93    66.83   +1.10  46.08 fF with SE=0
ICGx1 ENA hold_rising rise_constraint when !SE at 250/200 ps                      -101.68  -102.29   +0.62  0.72 fF with SE=0
ICGx1 ENA hold_rising fall_constraint SE=0 at 30/70 ps                             -28.21   -26.82   -1.39  0.72 fF with SE=0
ICGx1 SE setup_rising rise_constraint when !ENA at 250/200 ps                      113.91   114.67   -0.76  0.72 fF with ENA=0
ICGx1 SE setup_rising fall_constraint ENA=0 at 30/70 ps                             35.17    33.96   +1.21  46.08 fF with ENA=0
ICGx1 SE hold_rising rise_constraint when !ENA at 30/70 ps                         -54.87   -54.83   -0.04  0.72 fF with ENA=0
ICGx1 SE hold_rising fall_constraint ENA=0 at 250/200 ps                           -54.07   -52.50   -1.57  0.72 fF with ENA=0
DFFASRHQNx1 SETN recovery_rising rise_constraint when !D * RESETN at 30/70 ps      -24.68   -24.76   +0.08  0.72 fF with D=0,RESETN=1
DFFASRHQNx1 SETN recovery_rising rise_constraint D=0 at 250/200 ps                 -11.30   -11.36   +0.06  0.72 fF with D=0,RESETN=1
DFFASRHQNx1 SETN removal_rising rise_constraint when !D * RESETN at 250/200 ps      36.70    36.95   -0.26  0.72 fF with D=0,RESETN=1, held
DFFASRHQNx1 SETN removal_rising rise_constraint D=0 at 30/70 ps                     38.91    38.96   -0.05  0.72 fF with D=0,RESETN=1, held
DFFASRHQNx1 RESETN recovery_rising rise_constraint when D * SETN at 250/200 ps     -52.55   -53.15   +0.60  2.88 fF with D=1,SETN=1
DFFASRHQNx1 RESETN recovery_rising rise_constraint D=1 at 30/70 ps                 -34.38   -35.07   +0.69  0.72 fF with D=1,SETN=1
DFFASRHQNx1 RESETN removal_rising rise_constraint when D * SETN at 30/70 ps         42.66    43.01   -0.34  0.72 fF with D=1,SETN=1, held
DFFASRHQNx1 RESETN removal_rising rise_constraint D=1 at 250/200 ps                 80.15    80.51   -0.36  0.72 fF with D=1,SETN=1, held
DFFHQNx1 CLK min_pulse_width rise_constraint when D at 30 ps                        51.25    50.94   +0.31  11.52 fF with D=1
DFFHQNx1 CLK min_pulse_width fall_constraint when !D at 250 ps                      78.31    79.48   -1.17  0.72 fF with D=0
DFFLQNx2 CLK min_pulse_width rise_constraint when !D at 250 ps                      75.78    76.44   -0.65  0.72 fF with D=0
DFFLQNx2 CLK min_pulse_width fall_constraint when D at 30 ps                        50.07    49.20   +0.87  0.72 fF with D=1
DHLx1 CLK min_pulse_width rise_constraint when D at 30 ps                           27.69    27.78   -0.09  5.76 fF with D=1
DHLx1 CLK min_pulse_width rise_constraint when !D at 250 ps                         87.15    88.29   -1.14  2.88 fF with D=0
DLLx2 CLK min_pulse_width fall_constraint when !D at 30 ps                          35.37    34.28   +1.09  23.04 fF with D=0
DLLx2 CLK min_pulse_width fall_constraint when D at 250 ps                          88.94    89.76   -0.82  2.88 fF with D=1
ICGx1 CLK min_pulse_width fall_constraint when ENA at 30 ps                         39.16    39.31   -0.15  0.72 fF with ENA=1,SE=0
ICGx1 CLK min_pulse_width fall_constraint when !ENA * !SE at 250 ps                 61.61    62.77   -1.16  2.88 fF with ENA=0,SE=0
DFFASRHQNx1 CLK min_pulse_width rise_constraint when D * RESETN * SETN at 250 ps    99.47   100.26   -0.79  11.52 fF with D=1,RESETN=1,SETN=1
DFFASRHQNx1 CLK min_pulse_width fall_constraint when !D * RESETN * SETN at 30 ps    34.82    34.55   +0.26  0.72 fF with D=0,RESETN=1,SETN=1
DFFASRHQNx1 SETN min_pulse_width fall_constraint when !CLK * D * RESETN at 250 ps   101.75   103.59   -1.85  2.88 fF with CLK=0,D=1,RESETN=1
DFFASRHQNx1 SETN min_pulse_width fall_constraint when !CLK * !D * RESETN at 30 ps    43.00    42.97   +0.02  5.76 fF with CLK=0,D=0,RESETN=1
DFFASRHQNx1 RESETN min_pulse_width fall_constraint when !CLK * !D * SETN at 30 ps    34.07    34.28   -0.20  0.72 fF with CLK=0,D=0,SETN=1
DFFASRHQNx1 RESETN min_pulse_width fall_constraint when !CLK * D * SETN at 250 ps    94.84    96.03   -1.19  0.72 fF with CLK=0,D=1,SETN=1

direct bounds by bisection to 0.1 ps, push-out 0.1; error is written less the larger direct bound, negative where the written value is optimistic
```

The largest optimistic error is 1.85 ps (DFFASRHQNx1 SETN min_pulse_width fall_constraint when !CLK * D * RESETN at 250 ps), and the largest pessimistic one 1.21 ps (ICGx1 SE setup_rising fall_constraint ENA=0 at 30/70 ps). Both lie within the 2 ps of the pass and fail runs.
