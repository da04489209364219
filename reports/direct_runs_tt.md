# Direct runs of the constraint tables at TT

The direct runs re-simulate a written constraint value with decks of their own (`olarcfinder/verify.py` and `olarcfinder/decks/direct.sp`), which share no code with the characterisation. The point list is `tests/cases/direct_runs.txt`: 50 points, at least two for every arc class of the six cells of release 0.2, every one off the slew grid of the kit in each of its axes (30 and 70 ps inside the grid, 200 and 250 ps in its last interval). README section 2 gives the definitions of the runs, and section 3.2 those of the characterisation.

## 1. Pass just inside and fail just outside

Each point is run 2 ps inside and 2 ps outside the written value (bilinear between grid points, linear for a pulse width), after a far-pass reference run, at all seven index loads, at both levels of any side pin the `when` leaves free, and, for recovery and removal, from a clocked and a held start. A point holds when every inside run passes and the outside run fails at the load and side state that set the value, which `CELL.setters.json` names (marked `*`). The other outside runs, and each searched load's margin below a point's line, are printed and not judged. At 4 points the grid values around the point were set at different loads, so the outside run went 2 ps below the largest search bound at the point instead (README section 2). The table below is the output of `make verify WORKERS=8` on the library of this commit, built in its working tree on 2026-12-20 (1239 transients, 3 min 14 s of wall time on eight workers).

```text
point                                                                             written      0.72 fF      1.44 fF      2.88 fF      5.76 fF     11.52 fF     23.04 fF     46.08 fF  verdict
                                                                                             +2     -2    +2     -2    +2     -2    +2     -2    +2     -2    +2     -2    +2     -2
DFFHQNx1 D setup_rising rise_constraint at 30/70 ps                                  4.88  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.30, 5.76 fF +0.46, 11.52 fF +0.70, 23.04 fF +0.93
DFFHQNx1 D setup_rising fall_constraint at 250/200 ps                               -4.01  pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.78, 5.76 fF +1.45, 11.52 fF +2.32, 23.04 fF +3.26
DFFHQNx1 D hold_rising rise_constraint at 250/200 ps                                -7.04  pass  fail*  pass  fail   pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.09, 5.76 fF +0.15, 11.52 fF +0.24, 23.04 fF +0.37
DFFHQNx1 D hold_rising fall_constraint at 30/70 ps                                  23.12  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.43, 5.76 fF +0.82, 11.52 fF +1.28, 23.04 fF +1.91
DFFLQNx2 D setup_falling rise_constraint at 250/200 ps                             -19.19  pass  fail*  pass  fail   pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 2.88 fF +0.51, 5.76 fF +0.86, 11.52 fF +1.20, 23.04 fF +1.61
DFFLQNx2 D setup_falling fall_constraint at 30/70 ps                                 4.07  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.07, 5.76 fF +0.18, 11.52 fF +0.28, 23.04 fF +0.43
DFFLQNx2 D hold_falling rise_constraint at 30/70 ps                                 25.07  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.16, 5.76 fF +0.32, 11.52 fF +0.52, 23.04 fF +0.79
DFFLQNx2 D hold_falling fall_constraint at 250/200 ps                               -4.24  pass  fail*  pass  fail   pass  fail*  pass  fail*  pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.05, 5.76 fF +0.09, 11.52 fF +0.11, 23.04 fF +0.16
DFFASRHQNx1 D setup_rising rise_constraint at 250/200 ps                            16.83  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.20, 5.76 fF +0.43, 11.52 fF +0.70, 23.04 fF +1.02
DFFASRHQNx1 D hold_rising fall_constraint when RESETN * SETN at 30/70 ps            24.96  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.36, 5.76 fF +0.71, 11.52 fF +1.19, 23.04 fF +1.84
DHLx1 D setup_falling rise_constraint at 30/70 ps                                   -9.04  pass  pass   pass  pass   pass  fail   pass  fail*  pass  fail   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +2.79, 2.88 fF +0.68, 5.76 fF +0.00, 11.52 fF +0.73, 23.04 fF +2.29
DHLx1 D setup_falling fall_constraint at 250/200 ps                                 39.22  pass  pass   pass  pass   pass  pass   pass  pass   pass  fail*  pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +11.78, 2.88 fF +6.38, 5.76 fF +2.21, 11.52 fF +0.00, 23.04 fF +2.25
DHLx1 D hold_falling rise_constraint at 250/200 ps                                  13.46  pass  fail*  pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +2.57, 5.76 fF +3.98, 11.52 fF +3.88, 23.04 fF +3.83
DHLx1 D hold_falling fall_constraint at 30/70 ps                                    -6.94  pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 2.88 fF +2.33, 5.76 fF +3.98, 11.52 fF +4.13, 23.04 fF +4.08
DLLx2 D setup_rising rise_constraint at 250/200 ps                                  46.53  pass  pass   pass  pass   pass  pass   pass  pass   pass  pass   pass  fail*  pass  pass   holds
    written less search bound: 0.72 fF +12.47, 2.88 fF +10.64, 5.76 fF +7.13, 11.52 fF +2.94, 23.04 fF +0.00
DLLx2 D setup_rising fall_constraint at 30/70 ps                                     5.41  pass  pass   pass  pass   pass  pass   pass  pass   pass  fail   pass  fail*  pass  pass   holds
    written less search bound: 0.72 fF +4.23, 2.88 fF +3.76, 5.76 fF +1.73, 11.52 fF +0.37, 23.04 fF +0.00
DLLx2 D hold_rising rise_constraint at 30/70 ps                                     -8.72  pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 2.88 fF +1.27, 5.76 fF +2.43, 11.52 fF +3.58, 23.04 fF +3.46
DLLx2 D hold_rising fall_constraint at 250/200 ps                                   -6.03  pass  fail*  pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +2.29, 5.76 fF +4.40, 11.52 fF +6.83, 23.04 fF +6.98
ICGx1 ENA setup_rising rise_constraint when !SE at 30/70 ps                         59.63  pass  fail*  pass  fail   pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.76, 5.76 fF +1.64, 11.52 fF +2.91, 23.04 fF +4.19
ICGx1 ENA setup_rising fall_constraint SE=0 at 250/200 ps                           67.93  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.01, 5.76 fF +0.01, 11.52 fF +0.01, 23.04 fF +0.01
ICGx1 ENA hold_rising rise_constraint when !SE at 250/200 ps                      -101.67  pass  fail*  pass  fail   pass  fail   pass  fail*  pass  fail*  pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.02, 2.88 fF +0.03, 5.76 fF +0.03, 11.52 fF +0.02, 23.04 fF +0.04
ICGx1 ENA hold_rising fall_constraint SE=0 at 30/70 ps                             -28.23  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.36, 5.76 fF +0.91, 11.52 fF +1.70, 23.04 fF +2.85
ICGx1 SE setup_rising rise_constraint when !ENA at 250/200 ps                      113.93  pass  fail*  pass  fail   pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.97, 5.76 fF +2.20, 11.52 fF +3.95, 23.04 fF +6.35
ICGx1 SE setup_rising fall_constraint ENA=0 at 30/70 ps                             35.17  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail*  pass  fail   holds
    written less search bound: 0.72 fF +0.03, 2.88 fF +0.03, 5.76 fF +0.03, 11.52 fF +0.03, 23.04 fF +0.01
ICGx1 SE hold_rising rise_constraint when !ENA at 30/70 ps                         -54.88  pass  fail*  pass  fail   pass  fail*  pass  fail*  pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.02, 2.88 fF +0.02, 5.76 fF +0.03, 11.52 fF +0.04, 23.04 fF +0.02
ICGx1 SE hold_rising fall_constraint ENA=0 at 250/200 ps                           -54.09  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.30, 5.76 fF +0.86, 11.52 fF +1.78, 23.04 fF +3.08
DFFASRHQNx1 SETN recovery_rising rise_constraint when !D * RESETN at 30/70 ps      -24.69  pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +1.39, 5.76 fF +2.64, 11.52 fF +4.51, 23.04 fF +7.13
DFFASRHQNx1 SETN recovery_rising rise_constraint D=0 at 250/200 ps                 -11.26  pass  fail*  pass  fail   pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.60, 5.76 fF +1.78, 11.52 fF +4.22, 23.04 fF +8.58
DFFASRHQNx1 SETN removal_rising rise_constraint when !D * RESETN at 250/200 ps      36.70  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.00, 5.76 fF +0.01, 11.52 fF +0.03, 23.04 fF +0.03
DFFASRHQNx1 SETN removal_rising rise_constraint D=0 at 30/70 ps                     38.91  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.00, 5.76 fF +0.02, 11.52 fF +0.02, 23.04 fF +0.02
DFFASRHQNx1 RESETN recovery_rising rise_constraint when D * SETN at 250/200 ps     -52.60  pass  fail   pass  fail   pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.72, 2.88 fF +0.28, 5.76 fF +0.29, 11.52 fF +1.43, 23.04 fF +3.82
    outside runs 2 ps below the largest search bound at the point, -52.87 ps, because the grid values around it were set at different loads
DFFASRHQNx1 RESETN recovery_rising rise_constraint D=1 at 30/70 ps                 -34.38  pass  fail*  pass  fail   pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.41, 5.76 fF +0.92, 11.52 fF +1.59, 23.04 fF +2.49
DFFASRHQNx1 RESETN removal_rising rise_constraint when D * SETN at 30/70 ps         42.66  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.11, 5.76 fF +0.11, 11.52 fF +0.12, 23.04 fF +0.12
DFFASRHQNx1 RESETN removal_rising rise_constraint D=1 at 250/200 ps                 80.18  pass  fail*  pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +3.60, 5.76 fF +5.03, 11.52 fF +5.56, 23.04 fF +5.56
DFFHQNx1 CLK min_pulse_width rise_constraint when D at 30 ps                        51.21  pass  pass   pass  pass   pass  pass   pass  fail   pass  fail*  pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +11.63, 2.88 fF +6.29, 5.76 fF +1.04, 11.52 fF +0.00, 23.04 fF +5.45
DFFHQNx1 CLK min_pulse_width fall_constraint when !D at 250 ps                      78.30  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.03, 5.76 fF +0.05, 11.52 fF +0.01, 23.04 fF +0.03
DFFLQNx2 CLK min_pulse_width rise_constraint when !D at 250 ps                      75.79  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail*  pass  fail*  pass  fail   holds
    written less search bound: 0.72 fF +0.04, 2.88 fF +0.02, 5.76 fF +0.02, 11.52 fF +0.02, 23.04 fF +0.00
DFFLQNx2 CLK min_pulse_width fall_constraint when D at 30 ps                        50.07  pass  fail*  pass  pass   pass  pass   pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +1.32, 5.76 fF +0.71, 11.52 fF +1.58, 23.04 fF +2.87
DHLx1 CLK min_pulse_width rise_constraint when D at 30 ps                           27.68  pass  fail   pass  fail   pass  fail   pass  fail*  pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.35, 2.88 fF +0.30, 5.76 fF +0.18, 11.52 fF +0.40, 23.04 fF +0.91
    outside runs 2 ps below the largest search bound at the point, 27.50 ps, because the grid values around it were set at different loads
DHLx1 CLK min_pulse_width rise_constraint when !D at 250 ps                         87.18  pass  fail   pass  fail   pass  fail*  pass  fail   pass  fail   pass  fail   pass  pass   holds
    written less search bound: 0.72 fF +0.48, 2.88 fF +0.00, 5.76 fF +0.38, 11.52 fF +1.06, 23.04 fF +1.34
DLLx2 CLK min_pulse_width fall_constraint when !D at 30 ps                          35.38  pass  pass   pass  pass   pass  pass   pass  pass   pass  fail   pass  fail*  pass  fail   holds
    written less search bound: 0.72 fF +2.61, 2.88 fF +2.55, 5.76 fF +1.26, 11.52 fF +0.31, 23.04 fF +0.00
DLLx2 CLK min_pulse_width fall_constraint when D at 250 ps                          88.96  pass  fail   pass  fail   pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +1.40, 2.88 fF +0.47, 5.76 fF +0.53, 11.52 fF +0.92, 23.04 fF +0.49
    outside runs 2 ps below the largest search bound at the point, 88.49 ps, because the grid values around it were set at different loads
ICGx1 CLK min_pulse_width fall_constraint when ENA at 30 ps                         39.20  pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +1.12, 5.76 fF +2.20, 11.52 fF +3.49, 23.04 fF +4.59
ICGx1 CLK min_pulse_width fall_constraint when !ENA * !SE at 250 ps                 61.60  pass  pass   pass  fail   pass  fail*  pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +3.35, 2.88 fF +0.00, 5.76 fF +1.40, 11.52 fF +3.69, 23.04 fF +6.47
DFFASRHQNx1 CLK min_pulse_width rise_constraint when D * RESETN * SETN at 250 ps    99.47  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail*  pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +3.07, 2.88 fF +2.36, 5.76 fF +1.66, 11.52 fF +0.40, 23.04 fF +0.61
    outside runs 2 ps below the largest search bound at the point, 99.07 ps, because the grid values around it were set at different loads
DFFASRHQNx1 CLK min_pulse_width fall_constraint when !D * RESETN * SETN at 30 ps    34.85  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.17, 5.76 fF +0.29, 11.52 fF +0.44, 23.04 fF +0.60
DFFASRHQNx1 SETN min_pulse_width fall_constraint when !CLK * D * RESETN at 250 ps   101.76  pass  fail   pass  fail   pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +3.16, 2.88 fF +0.00, 5.76 fF +0.69, 11.52 fF +2.70, 23.04 fF +6.66
DFFASRHQNx1 SETN min_pulse_width fall_constraint when !CLK * !D * RESETN at 30 ps    42.95  pass  pass   pass  pass   pass  fail   pass  fail*  pass  fail   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +4.42, 2.88 fF +0.63, 5.76 fF +0.00, 11.52 fF +0.62, 23.04 fF +2.80
DFFASRHQNx1 RESETN min_pulse_width fall_constraint when !CLK * !D * SETN at 30 ps    34.09  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 2.88 fF +0.06, 5.76 fF +0.23, 11.52 fF +0.53, 23.04 fF +0.89
DFFASRHQNx1 RESETN min_pulse_width fall_constraint when !CLK * D * SETN at 250 ps    94.88  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 2.88 fF +0.41, 5.76 fF +1.03, 11.52 fF +2.16, 23.04 fF +3.74

50 of 50 points hold, 2 ps either side of the written value at 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08 fF; '*' marks the load whose side state set the value, where the outside run must fail, and the margins are not judged
```

## 2. Bound by fine search

The table below is the output of the fine search that `make histograms` runs, `python3 -m olarcfinder.verify build/lib/tt/olarcfinder_tt.lib --points tests/cases/direct_runs.txt --corner tt --fine --json build/verify/fine_tt.json`, on the same library, at all seven index loads (413 bisections). Its decks do not depend on the written values, so in the working tree every run came from the cache of the load study (README section 3.3), which took about 24 minutes on eight workers from an empty cache.

```text
point                                                                             written   direct   error  worst at
DFFHQNx1 D setup_rising rise_constraint at 30/70 ps                                  4.88     4.92   -0.04  0.72 fF with no side pins
DFFHQNx1 D setup_rising fall_constraint at 250/200 ps                               -4.01    -4.75   +0.74  0.72 fF with no side pins
DFFHQNx1 D hold_rising rise_constraint at 250/200 ps                                -7.04    -6.98   -0.06  0.72 fF with no side pins
DFFHQNx1 D hold_rising fall_constraint at 30/70 ps                                  23.12    23.17   -0.05  0.72 fF with no side pins
DFFLQNx2 D setup_falling rise_constraint at 250/200 ps                             -19.19   -19.92   +0.73  0.72 fF with no side pins
DFFLQNx2 D setup_falling fall_constraint at 30/70 ps                                 4.07     4.13   -0.05  0.72 fF with no side pins
DFFLQNx2 D hold_falling rise_constraint at 30/70 ps                                 25.07    25.23   -0.16  0.72 fF with no side pins
DFFLQNx2 D hold_falling fall_constraint at 250/200 ps                               -4.24    -4.00   -0.23  0.72 fF with no side pins
DFFASRHQNx1 D setup_rising rise_constraint at 250/200 ps                            16.83    16.66   +0.17  0.72 fF with RESETN=1,SETN=1
DFFASRHQNx1 D hold_rising fall_constraint when RESETN * SETN at 30/70 ps            24.96    24.99   -0.04  0.72 fF with RESETN=1,SETN=1
DHLx1 D setup_falling rise_constraint at 30/70 ps                                   -9.04    -9.28   +0.24  5.76 fF with no side pins
DHLx1 D setup_falling fall_constraint at 250/200 ps                                 39.22    39.19   +0.03  11.52 fF with no side pins
DHLx1 D hold_falling rise_constraint at 250/200 ps                                  13.46    13.87   -0.41  0.72 fF with no side pins
DHLx1 D hold_falling fall_constraint at 30/70 ps                                    -6.94    -6.27   -0.67  0.72 fF with no side pins
DLLx2 D setup_rising rise_constraint at 250/200 ps                                  46.53    46.82   -0.29  23.04 fF with no side pins
DLLx2 D setup_rising fall_constraint at 30/70 ps                                     5.41     4.36   +1.05  23.04 fF with no side pins
DLLx2 D hold_rising rise_constraint at 30/70 ps                                     -8.72    -8.73   +0.01  0.72 fF with no side pins
DLLx2 D hold_rising fall_constraint at 250/200 ps                                   -6.03    -5.86   -0.17  0.72 fF with no side pins
ICGx1 ENA setup_rising rise_constraint when !SE at 30/70 ps                         59.63    59.43   +0.20  0.72 fF with SE=0
ICGx1 ENA setup_rising fall_constraint SE=0 at 250/200 ps                           67.93    66.83   +1.10  46.08 fF with SE=0
ICGx1 ENA hold_rising rise_constraint when !SE at 250/200 ps                      -101.67  -102.29   +0.63  0.72 fF with SE=0
ICGx1 ENA hold_rising fall_constraint SE=0 at 30/70 ps                             -28.23   -26.82   -1.41  0.72 fF with SE=0
ICGx1 SE setup_rising rise_constraint when !ENA at 250/200 ps                      113.93   114.67   -0.74  0.72 fF with ENA=0
ICGx1 SE setup_rising fall_constraint ENA=0 at 30/70 ps                             35.17    33.96   +1.21  46.08 fF with ENA=0
ICGx1 SE hold_rising rise_constraint when !ENA at 30/70 ps                         -54.88   -54.83   -0.06  0.72 fF with ENA=0
ICGx1 SE hold_rising fall_constraint ENA=0 at 250/200 ps                           -54.09   -52.50   -1.59  0.72 fF with ENA=0
DFFASRHQNx1 SETN recovery_rising rise_constraint when !D * RESETN at 30/70 ps      -24.69   -24.76   +0.07  0.72 fF with D=0,RESETN=1
DFFASRHQNx1 SETN recovery_rising rise_constraint D=0 at 250/200 ps                 -11.26   -11.36   +0.10  0.72 fF with D=0,RESETN=1
DFFASRHQNx1 SETN removal_rising rise_constraint when !D * RESETN at 250/200 ps      36.70    36.95   -0.26  0.72 fF with D=0,RESETN=1, held
DFFASRHQNx1 SETN removal_rising rise_constraint D=0 at 30/70 ps                     38.91    38.96   -0.05  0.72 fF with D=0,RESETN=1, held
DFFASRHQNx1 RESETN recovery_rising rise_constraint when D * SETN at 250/200 ps     -52.60   -53.15   +0.55  2.88 fF with D=1,SETN=1
DFFASRHQNx1 RESETN recovery_rising rise_constraint D=1 at 30/70 ps                 -34.38   -35.07   +0.69  0.72 fF with D=1,SETN=1
DFFASRHQNx1 RESETN removal_rising rise_constraint when D * SETN at 30/70 ps         42.66    43.01   -0.35  0.72 fF with D=1,SETN=1, held
DFFASRHQNx1 RESETN removal_rising rise_constraint D=1 at 250/200 ps                 80.18    80.51   -0.33  0.72 fF with D=1,SETN=1, held
DFFHQNx1 CLK min_pulse_width rise_constraint when D at 30 ps                        51.21    50.94   +0.27  11.52 fF with D=1
DFFHQNx1 CLK min_pulse_width fall_constraint when !D at 250 ps                      78.30    79.48   -1.18  0.72 fF with D=0
DFFLQNx2 CLK min_pulse_width rise_constraint when !D at 250 ps                      75.79    76.44   -0.65  0.72 fF with D=0
DFFLQNx2 CLK min_pulse_width fall_constraint when D at 30 ps                        50.07    49.20   +0.87  0.72 fF with D=1
DHLx1 CLK min_pulse_width rise_constraint when D at 30 ps                           27.68    27.78   -0.09  5.76 fF with D=1
DHLx1 CLK min_pulse_width rise_constraint when !D at 250 ps                         87.18    88.29   -1.12  2.88 fF with D=0
DLLx2 CLK min_pulse_width fall_constraint when !D at 30 ps                          35.38    34.28   +1.11  23.04 fF with D=0
DLLx2 CLK min_pulse_width fall_constraint when D at 250 ps                          88.96    89.76   -0.80  2.88 fF with D=1
ICGx1 CLK min_pulse_width fall_constraint when ENA at 30 ps                         39.20    39.31   -0.11  0.72 fF with ENA=1,SE=0
ICGx1 CLK min_pulse_width fall_constraint when !ENA * !SE at 250 ps                 61.60    62.77   -1.17  2.88 fF with ENA=0,SE=0
DFFASRHQNx1 CLK min_pulse_width rise_constraint when D * RESETN * SETN at 250 ps    99.47   100.26   -0.79  11.52 fF with D=1,RESETN=1,SETN=1
DFFASRHQNx1 CLK min_pulse_width fall_constraint when !D * RESETN * SETN at 30 ps    34.85    34.55   +0.30  0.72 fF with D=0,RESETN=1,SETN=1
DFFASRHQNx1 SETN min_pulse_width fall_constraint when !CLK * D * RESETN at 250 ps   101.76   103.59   -1.84  2.88 fF with CLK=0,D=1,RESETN=1
DFFASRHQNx1 SETN min_pulse_width fall_constraint when !CLK * !D * RESETN at 30 ps    42.95    42.97   -0.03  5.76 fF with CLK=0,D=0,RESETN=1
DFFASRHQNx1 RESETN min_pulse_width fall_constraint when !CLK * !D * SETN at 30 ps    34.09    34.28   -0.19  0.72 fF with CLK=0,D=0,SETN=1
DFFASRHQNx1 RESETN min_pulse_width fall_constraint when !CLK * D * SETN at 250 ps    94.88    96.03   -1.15  0.72 fF with CLK=0,D=1,SETN=1

direct bounds by bisection to 0.1 ps, push-out 0.1; error is written less the larger direct bound, negative where the written value is optimistic
```

The largest optimistic error is 1.84 ps (DFFASRHQNx1 SETN min_pulse_width fall_constraint when !CLK * D * RESETN at 250 ps), and the largest pessimistic one 1.21 ps (ICGx1 SE setup_rising fall_constraint ENA=0 at 30/70 ps). Both lie within the 2 ps of the pass and fail runs.
