# Direct runs of the constraint tables at TT

The direct runs re-simulate a written constraint value with decks of their own (`olarcfinder/check/verify.py` with its points, setters and stimulus modules, and `olarcfinder/check/decks/direct.sp`), which share no code with the characterisation. The point list is `tests/cases/direct_runs.txt`: 50 points, at least two for every arc class of the six sequential cells, every one off the slew grid of the kit in each of its axes (30 and 70 ps inside the grid, 200 and 250 ps in its last interval). README section 2 gives the definitions of the runs, and section 3.2 those of the characterisation.

## 1. Pass just inside and fail just outside

Each point is run 2 ps inside and 2 ps outside the written value (bilinear between grid points, linear for a pulse width), after a far-pass reference run, at all seven index loads, at both levels of any side pin the `when` leaves free, and, for recovery and removal, from a clocked and a held start. A point holds when every inside run passes and the outside run fails at the load and side state that set the value, which `CELL.setters.json` names (marked `*`). The other outside runs are printed and not judged. Below each point, for each load, the line gives the written value less the search bound interpolated at the point where a search ran at that load for every grid value around the point, and `checked` where a check trial passed there instead, which shows only that the bound lies at most 0.1 ps above the written value. Those figures are not judged either. No point needed its outside run moved below the written value (README section 2). The table below is the output of `make verify` (with `--off-grid`, so that no point lies on a value of its table's own index) on the library of this commit, built in its working tree on 2026-12-21 by `make release CORNER=tt` with index points (README section 3.5), in 7 min 26 s of wall time and 28 CPU minutes while the SS release ran on the same machine.

```text
point                                                                             written      0.72 fF      1.44 fF      2.88 fF      5.76 fF     11.52 fF     23.04 fF     46.08 fF  verdict
                                                                                             +2     -2    +2     -2    +2     -2    +2     -2    +2     -2    +2     -2    +2     -2
DFFHQNx1 D setup_rising rise_constraint at 30/70 ps                                  4.80  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFHQNx1 D setup_rising fall_constraint at 250/200 ps                               -4.11  pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFHQNx1 D hold_rising rise_constraint at 250/200 ps                                -6.97  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF -0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFHQNx1 D hold_rising fall_constraint at 30/70 ps                                  23.32  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFLQNx2 D setup_falling rise_constraint at 250/200 ps                             -19.61  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFLQNx2 D setup_falling fall_constraint at 30/70 ps                                 4.04  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFLQNx2 D hold_falling rise_constraint at 30/70 ps                                 25.29  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFLQNx2 D hold_falling fall_constraint at 250/200 ps                               -4.05  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 D setup_rising rise_constraint at 250/200 ps                            16.66  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 D hold_rising fall_constraint when RESETN * SETN at 30/70 ps            25.08  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DHLx1 D setup_falling rise_constraint at 30/70 ps                                   -9.20  pass  pass   pass  fail   pass  fail   pass  fail*  pass  fail   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF checked, 5.76 fF -0.00, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DHLx1 D setup_falling fall_constraint at 250/200 ps                                 39.41  pass  pass   pass  pass   pass  pass   pass  pass   pass  fail*  pass  pass   pass  pass   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF +0.00, 23.04 fF checked, 46.08 fF checked
DHLx1 D hold_falling rise_constraint at 250/200 ps                                  13.73  pass  fail*  pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DHLx1 D hold_falling fall_constraint at 30/70 ps                                    -6.86  pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DLLx2 D setup_rising rise_constraint at 250/200 ps                                  46.75  pass  pass   pass  pass   pass  pass   pass  pass   pass  pass   pass  fail*  pass  pass   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF +0.00, 46.08 fF checked
DLLx2 D setup_rising fall_constraint at 30/70 ps                                     5.28  pass  pass   pass  pass   pass  pass   pass  pass   pass  fail   pass  fail*  pass  pass   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF +0.00, 46.08 fF checked
DLLx2 D hold_rising rise_constraint at 30/70 ps                                     -8.66  pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DLLx2 D hold_rising fall_constraint at 250/200 ps                                   -6.01  pass  fail*  pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
ICGx1 ENA setup_rising rise_constraint when !SE at 30/70 ps                         59.68  pass  fail*  pass  fail   pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
ICGx1 ENA setup_rising fall_constraint SE=0 at 250/200 ps                           68.39  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
ICGx1 ENA hold_rising rise_constraint when !SE at 250/200 ps                      -102.89  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
ICGx1 ENA hold_rising fall_constraint SE=0 at 30/70 ps                             -28.21  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
ICGx1 SE setup_rising rise_constraint when !ENA at 250/200 ps                      115.16  pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
ICGx1 SE setup_rising fall_constraint ENA=0 at 30/70 ps                             35.14  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
ICGx1 SE hold_rising rise_constraint when !ENA at 30/70 ps                         -54.91  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
ICGx1 SE hold_rising fall_constraint ENA=0 at 250/200 ps                           -54.54  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 SETN recovery_rising rise_constraint when !D * RESETN at 30/70 ps      -24.84  pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 SETN recovery_rising rise_constraint D=0 at 250/200 ps                 -11.47  pass  fail*  pass  fail   pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 SETN removal_rising rise_constraint when !D * RESETN at 250/200 ps      36.86  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 SETN removal_rising rise_constraint D=0 at 30/70 ps                     38.88  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 RESETN recovery_rising rise_constraint when D * SETN at 250/200 ps     -53.03  pass  fail   pass  fail*  pass  fail   pass  fail*  pass  fail   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 RESETN recovery_rising rise_constraint D=1 at 30/70 ps                 -34.55  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 RESETN removal_rising rise_constraint when D * SETN at 30/70 ps         42.82  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 RESETN removal_rising rise_constraint D=1 at 250/200 ps                 80.54  pass  fail*  pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFHQNx1 CLK min_pulse_width rise_constraint when D at 30 ps                        51.02  pass  pass   pass  pass   pass  pass   pass  fail   pass  fail*  pass  pass   pass  pass   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF +0.00, 23.04 fF checked, 46.08 fF checked
DFFHQNx1 CLK min_pulse_width fall_constraint when !D at 250 ps                      79.08  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFLQNx2 CLK min_pulse_width rise_constraint when !D at 250 ps                      76.65  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFLQNx2 CLK min_pulse_width fall_constraint when D at 30 ps                        50.07  pass  fail*  pass  pass   pass  pass   pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DHLx1 CLK min_pulse_width rise_constraint when D at 30 ps                           27.68  pass  fail*  pass  fail   pass  fail   pass  fail*  pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF checked, 5.76 fF +0.20, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DHLx1 CLK min_pulse_width rise_constraint when !D at 250 ps                         88.20  pass  fail   pass  fail*  pass  fail*  pass  fail   pass  fail   pass  fail   pass  pass   holds
    written less search bound: 0.72 fF checked, 1.44 fF +0.05, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DLLx2 CLK min_pulse_width fall_constraint when !D at 30 ps                          34.70  pass  pass   pass  pass   pass  pass   pass  fail   pass  fail   pass  fail*  pass  fail   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF +0.00, 46.08 fF checked
DLLx2 CLK min_pulse_width fall_constraint when D at 250 ps                          89.57  pass  fail   pass  fail   pass  fail*  pass  fail   pass  fail   pass  fail*  pass  fail   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF +0.20, 46.08 fF checked
ICGx1 CLK min_pulse_width fall_constraint when ENA at 30 ps                         39.13  pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
ICGx1 CLK min_pulse_width fall_constraint when !ENA * !SE at 250 ps                 62.45  pass  pass   pass  fail   pass  fail*  pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF +0.00, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 CLK min_pulse_width rise_constraint when D * RESETN * SETN at 250 ps   100.19  pass  pass   pass  pass   pass  fail   pass  fail   pass  fail*  pass  fail*  pass  pass   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF +0.19, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 CLK min_pulse_width fall_constraint when !D * RESETN * SETN at 30 ps    34.63  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 SETN min_pulse_width fall_constraint when !CLK * D * RESETN at 250 ps   103.01  pass  pass   pass  fail   pass  fail*  pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF -0.00, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 SETN min_pulse_width fall_constraint when !CLK * !D * RESETN at 30 ps    42.97  pass  pass   pass  pass   pass  fail   pass  fail*  pass  fail   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF checked, 5.76 fF +0.00, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 RESETN min_pulse_width fall_constraint when !CLK * !D * SETN at 30 ps    34.07  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 RESETN min_pulse_width fall_constraint when !CLK * D * SETN at 250 ps    95.74  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked

50 of 50 points hold, 2 ps either side of the written value at 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08 fF; '*' marks the load whose side state set the value, where the outside run must fail, and the margins are not judged
```

## 2. Bound by fine search

The table below gives each point's bound from the fine search that `make histograms` ran on the library before index points, `python3 -m olarcfinder.check.verify build/lib/tt/olarcfinder_tt.lib --points tests/cases/direct_runs.txt --corner tt --root build --workers 8 --fine --json build/verify/fine_tt.json` on 2026-12-21 (413 bisections to 0.1 ps on the push-out criterion with f = 0.10, at all seven index loads and every side state), against the written values of this commit's library, read by `python3 -m olarcfinder.check.verify build/lib/tt/olarcfinder_tt.lib --points tests/cases/direct_runs.txt --corner tt --fine --bounds FINE_BEFORE --json build/verify/fine_tt.json`. A bisection runs between a far-fail and a far-pass offset set by the point's slews alone, so its bound does not depend on the library it was first read against.

```text
point                                                                             written   direct   error  worst at
DFFHQNx1 D setup_rising rise_constraint at 30/70 ps                                  4.80     4.92   -0.12  0.72 fF with no side pins
DFFHQNx1 D setup_rising fall_constraint at 250/200 ps                               -4.11    -4.75   +0.64  0.72 fF with no side pins
DFFHQNx1 D hold_rising rise_constraint at 250/200 ps                                -6.97    -6.98   +0.01  0.72 fF with no side pins
DFFHQNx1 D hold_rising fall_constraint at 30/70 ps                                  23.32    23.17   +0.15  0.72 fF with no side pins
DFFLQNx2 D setup_falling rise_constraint at 250/200 ps                             -19.61   -19.92   +0.31  0.72 fF with no side pins
DFFLQNx2 D setup_falling fall_constraint at 30/70 ps                                 4.04     4.13   -0.09  0.72 fF with no side pins
DFFLQNx2 D hold_falling rise_constraint at 30/70 ps                                 25.29    25.23   +0.05  0.72 fF with no side pins
DFFLQNx2 D hold_falling fall_constraint at 250/200 ps                               -4.05    -4.00   -0.05  0.72 fF with no side pins
DFFASRHQNx1 D setup_rising rise_constraint at 250/200 ps                            16.66    16.66   -0.00  0.72 fF with RESETN=1,SETN=1
DFFASRHQNx1 D hold_rising fall_constraint when RESETN * SETN at 30/70 ps            25.08    24.99   +0.09  0.72 fF with RESETN=1,SETN=1
DHLx1 D setup_falling rise_constraint at 30/70 ps                                   -9.20    -9.28   +0.09  5.76 fF with no side pins
DHLx1 D setup_falling fall_constraint at 250/200 ps                                 39.41    39.19   +0.23  11.52 fF with no side pins
DHLx1 D hold_falling rise_constraint at 250/200 ps                                  13.73    13.87   -0.14  0.72 fF with no side pins
DHLx1 D hold_falling fall_constraint at 30/70 ps                                    -6.86    -6.27   -0.59  0.72 fF with no side pins
DLLx2 D setup_rising rise_constraint at 250/200 ps                                  46.75    46.82   -0.07  23.04 fF with no side pins
DLLx2 D setup_rising fall_constraint at 30/70 ps                                     5.28     4.36   +0.92  23.04 fF with no side pins
DLLx2 D hold_rising rise_constraint at 30/70 ps                                     -8.66    -8.73   +0.07  0.72 fF with no side pins
DLLx2 D hold_rising fall_constraint at 250/200 ps                                   -6.01    -5.86   -0.15  0.72 fF with no side pins
ICGx1 ENA setup_rising rise_constraint when !SE at 30/70 ps                         59.68    59.43   +0.25  0.72 fF with SE=0
ICGx1 ENA setup_rising fall_constraint SE=0 at 250/200 ps                           68.39    66.83   +1.56  46.08 fF with SE=0
ICGx1 ENA hold_rising rise_constraint when !SE at 250/200 ps                      -102.89  -102.29   -0.60  0.72 fF with SE=0
ICGx1 ENA hold_rising fall_constraint SE=0 at 30/70 ps                             -28.21   -26.82   -1.39  0.72 fF with SE=0
ICGx1 SE setup_rising rise_constraint when !ENA at 250/200 ps                      115.16   114.67   +0.49  0.72 fF with ENA=0
ICGx1 SE setup_rising fall_constraint ENA=0 at 30/70 ps                             35.14    33.96   +1.18  46.08 fF with ENA=0
ICGx1 SE hold_rising rise_constraint when !ENA at 30/70 ps                         -54.91   -54.83   -0.08  0.72 fF with ENA=0
ICGx1 SE hold_rising fall_constraint ENA=0 at 250/200 ps                           -54.54   -52.50   -2.04  0.72 fF with ENA=0
DFFASRHQNx1 SETN recovery_rising rise_constraint when !D * RESETN at 30/70 ps      -24.84   -24.76   -0.09  0.72 fF with D=0,RESETN=1
DFFASRHQNx1 SETN recovery_rising rise_constraint D=0 at 250/200 ps                 -11.47   -11.36   -0.12  0.72 fF with D=0,RESETN=1
DFFASRHQNx1 SETN removal_rising rise_constraint when !D * RESETN at 250/200 ps      36.86    36.95   -0.10  0.72 fF with D=0,RESETN=1, held
DFFASRHQNx1 SETN removal_rising rise_constraint D=0 at 30/70 ps                     38.88    38.96   -0.08  0.72 fF with D=0,RESETN=1, held
DFFASRHQNx1 RESETN recovery_rising rise_constraint when D * SETN at 250/200 ps     -53.03   -53.15   +0.12  2.88 fF with D=1,SETN=1
DFFASRHQNx1 RESETN recovery_rising rise_constraint D=1 at 30/70 ps                 -34.55   -35.07   +0.52  0.72 fF with D=1,SETN=1
DFFASRHQNx1 RESETN removal_rising rise_constraint when D * SETN at 30/70 ps         42.82    43.01   -0.19  0.72 fF with D=1,SETN=1, held
DFFASRHQNx1 RESETN removal_rising rise_constraint D=1 at 250/200 ps                 80.54    80.51   +0.03  0.72 fF with D=1,SETN=1, held
DFFHQNx1 CLK min_pulse_width rise_constraint when D at 30 ps                        51.02    50.94   +0.08  11.52 fF with D=1
DFFHQNx1 CLK min_pulse_width fall_constraint when !D at 250 ps                      79.08    79.48   -0.40  0.72 fF with D=0
DFFLQNx2 CLK min_pulse_width rise_constraint when !D at 250 ps                      76.65    76.44   +0.21  0.72 fF with D=0
DFFLQNx2 CLK min_pulse_width fall_constraint when D at 30 ps                        50.07    49.20   +0.87  0.72 fF with D=1
DHLx1 CLK min_pulse_width rise_constraint when D at 30 ps                           27.68    27.78   -0.10  5.76 fF with D=1
DHLx1 CLK min_pulse_width rise_constraint when !D at 250 ps                         88.20    88.29   -0.09  2.88 fF with D=0
DLLx2 CLK min_pulse_width fall_constraint when !D at 30 ps                          34.70    34.28   +0.42  23.04 fF with D=0
DLLx2 CLK min_pulse_width fall_constraint when D at 250 ps                          89.57    89.76   -0.19  2.88 fF with D=1
ICGx1 CLK min_pulse_width fall_constraint when ENA at 30 ps                         39.13    39.31   -0.18  0.72 fF with ENA=1,SE=0
ICGx1 CLK min_pulse_width fall_constraint when !ENA * !SE at 250 ps                 62.45    62.77   -0.32  2.88 fF with ENA=0,SE=0
DFFASRHQNx1 CLK min_pulse_width rise_constraint when D * RESETN * SETN at 250 ps   100.19   100.26   -0.08  11.52 fF with D=1,RESETN=1,SETN=1
DFFASRHQNx1 CLK min_pulse_width fall_constraint when !D * RESETN * SETN at 30 ps    34.63    34.55   +0.08  0.72 fF with D=0,RESETN=1,SETN=1
DFFASRHQNx1 SETN min_pulse_width fall_constraint when !CLK * D * RESETN at 250 ps   103.01   103.59   -0.58  2.88 fF with CLK=0,D=1,RESETN=1
DFFASRHQNx1 SETN min_pulse_width fall_constraint when !CLK * !D * RESETN at 30 ps    42.97    42.97   -0.01  5.76 fF with CLK=0,D=0,RESETN=1
DFFASRHQNx1 RESETN min_pulse_width fall_constraint when !CLK * !D * SETN at 30 ps    34.07    34.28   -0.20  0.72 fF with CLK=0,D=0,SETN=1
DFFASRHQNx1 RESETN min_pulse_width fall_constraint when !CLK * D * SETN at 250 ps    95.74    96.03   -0.28  0.72 fF with CLK=0,D=1,SETN=1

direct bounds by bisection to 0.1 ps, push-out 0.1; error is written less the larger direct bound, negative where the written value is optimistic
```

The largest optimistic error is 2.04 ps (ICGx1 SE hold_rising fall_constraint ENA=0 at 250/200 ps), and the largest pessimistic one 1.56 ps (ICGx1 ENA setup_rising fall_constraint SE=0 at 250/200 ps). The optimistic one lies 0.04 ps past the 2 ps of the pass and fail runs by these bounds, which are the least passing offsets of a bisection closed to 0.1 ps, and `make verify` holds it 2 ps inside (section 1). Its table gained index values whose searched bounds lie below the line between the kit's points, so the written value fell by 0.47 ps, while the direct runs did not move. The difference lies between the search's deck and the direct runs' deck, not between grid points (design review row 101). The DFFASRHQNx1 SETN pulse width at 250 ps, 1.85 ps optimistic on the kit's grid, is now 0.58 ps optimistic, because its table gained 226.27 ps (with 113.14 and 56.57 ps).
