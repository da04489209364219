# Direct runs of the constraint tables at TT

The direct runs re-simulate a written constraint value with decks of their own (`olarcfinder/check/verify.py` with its points, setters and stimulus modules, and `olarcfinder/check/decks/direct.sp`), which share no code with the characterisation. The point list is `tests/cases/direct_runs.txt`: 50 points, at least two for every arc class of the six sequential cells, every one off the slew grid of the kit in each of its axes (30 and 70 ps inside the grid, 200 and 250 ps in its last interval). README section 2 gives the definitions of the runs, and section 3.2 those of the characterisation.

## 1. Pass just inside and fail just outside

Each point is run 2 ps inside and 2 ps outside the written value (bilinear between grid points, linear for a pulse width), after a far-pass reference run, at all seven index loads, at both levels of any side pin the `when` leaves free, and, for recovery and removal, from a clocked and a held start. A point holds when every inside run passes and the outside run fails at the load and side state that set the value, which `CELL.setters.json` names (marked `*`). The other outside runs are printed and not judged. Below each point, for each load, the line gives the written value less the search bound interpolated at the point where a search ran at that load for every grid value around the point, and `checked` where a check trial passed there instead, which shows only that the bound lies at most 0.1 ps above the written value. Those figures are not judged either. No point needed its outside run moved below the written value (README section 2). The table below is the output of `make verify` on the library of this commit, built in its working tree on 2026-12-21 by `make release CORNER=tt` from an empty cache (README section 5), in 3 min 35 s.

```text
point                                                                             written      0.72 fF      1.44 fF      2.88 fF      5.76 fF     11.52 fF     23.04 fF     46.08 fF  verdict
                                                                                             +2     -2    +2     -2    +2     -2    +2     -2    +2     -2    +2     -2    +2     -2
DFFHQNx1 D setup_rising rise_constraint at 30/70 ps                                  4.92  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFHQNx1 D setup_rising fall_constraint at 250/200 ps                               -4.02  pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFHQNx1 D hold_rising rise_constraint at 250/200 ps                                -7.03  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF -0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFHQNx1 D hold_rising fall_constraint at 30/70 ps                                  23.15  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFLQNx2 D setup_falling rise_constraint at 250/200 ps                             -19.19  pass  fail*  pass  fail   pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFLQNx2 D setup_falling fall_constraint at 30/70 ps                                 4.13  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFLQNx2 D hold_falling rise_constraint at 30/70 ps                                 25.10  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFLQNx2 D hold_falling fall_constraint at 250/200 ps                               -4.21  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 D setup_rising rise_constraint at 250/200 ps                            16.84  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 D hold_rising fall_constraint when RESETN * SETN at 30/70 ps            24.93  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DHLx1 D setup_falling rise_constraint at 30/70 ps                                   -9.04  pass  pass   pass  pass   pass  fail   pass  fail*  pass  fail   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF checked, 5.76 fF -0.00, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DHLx1 D setup_falling fall_constraint at 250/200 ps                                 39.24  pass  pass   pass  pass   pass  pass   pass  pass   pass  fail*  pass  pass   pass  pass   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF +0.00, 23.04 fF checked, 46.08 fF checked
DHLx1 D hold_falling rise_constraint at 250/200 ps                                  13.51  pass  fail*  pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DHLx1 D hold_falling fall_constraint at 30/70 ps                                    -6.90  pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DLLx2 D setup_rising rise_constraint at 250/200 ps                                  46.55  pass  pass   pass  pass   pass  pass   pass  pass   pass  pass   pass  fail*  pass  pass   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF +0.00, 46.08 fF checked
DLLx2 D setup_rising fall_constraint at 30/70 ps                                     5.48  pass  pass   pass  pass   pass  pass   pass  pass   pass  fail   pass  fail*  pass  pass   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF +0.00, 46.08 fF checked
DLLx2 D hold_rising rise_constraint at 30/70 ps                                     -8.72  pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DLLx2 D hold_rising fall_constraint at 250/200 ps                                   -6.05  pass  fail*  pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
ICGx1 ENA setup_rising rise_constraint when !SE at 30/70 ps                         59.68  pass  fail*  pass  fail   pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
ICGx1 ENA setup_rising fall_constraint SE=0 at 250/200 ps                           67.93  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
ICGx1 ENA hold_rising rise_constraint when !SE at 250/200 ps                      -101.69  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
ICGx1 ENA hold_rising fall_constraint SE=0 at 30/70 ps                             -28.21  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
ICGx1 SE setup_rising rise_constraint when !ENA at 250/200 ps                      113.91  pass  fail*  pass  fail   pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
ICGx1 SE setup_rising fall_constraint ENA=0 at 30/70 ps                             35.14  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
ICGx1 SE hold_rising rise_constraint when !ENA at 30/70 ps                         -54.91  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
ICGx1 SE hold_rising fall_constraint ENA=0 at 250/200 ps                           -54.07  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 SETN recovery_rising rise_constraint when !D * RESETN at 30/70 ps      -24.68  pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 SETN recovery_rising rise_constraint D=0 at 250/200 ps                 -11.30  pass  fail*  pass  fail   pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF -0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 SETN removal_rising rise_constraint when !D * RESETN at 250/200 ps      36.70  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 SETN removal_rising rise_constraint D=0 at 30/70 ps                     38.91  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 RESETN recovery_rising rise_constraint when D * SETN at 250/200 ps     -52.59  pass  fail*  pass  fail   pass  fail   pass  fail*  pass  fail   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.70, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 RESETN recovery_rising rise_constraint D=1 at 30/70 ps                 -34.38  pass  fail*  pass  fail   pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 RESETN removal_rising rise_constraint when D * SETN at 30/70 ps         42.66  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 RESETN removal_rising rise_constraint D=1 at 250/200 ps                 80.15  pass  fail*  pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFHQNx1 CLK min_pulse_width rise_constraint when D at 30 ps                        51.26  pass  pass   pass  pass   pass  pass   pass  fail   pass  fail*  pass  pass   pass  pass   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF +0.00, 23.04 fF checked, 46.08 fF checked
DFFHQNx1 CLK min_pulse_width fall_constraint when !D at 250 ps                      78.26  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFLQNx2 CLK min_pulse_width rise_constraint when !D at 250 ps                      75.75  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFLQNx2 CLK min_pulse_width fall_constraint when D at 30 ps                        50.07  pass  fail*  pass  pass   pass  pass   pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DHLx1 CLK min_pulse_width rise_constraint when D at 30 ps                           27.68  pass  fail*  pass  fail   pass  fail   pass  fail*  pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF checked, 5.76 fF +0.20, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DHLx1 CLK min_pulse_width rise_constraint when !D at 250 ps                         87.17  pass  fail   pass  fail*  pass  fail*  pass  fail   pass  fail   pass  fail   pass  pass   holds
    written less search bound: 0.72 fF checked, 1.44 fF +0.11, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DLLx2 CLK min_pulse_width fall_constraint when !D at 30 ps                          35.38  pass  pass   pass  pass   pass  pass   pass  pass   pass  fail   pass  fail*  pass  fail   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF +0.00, 46.08 fF checked
DLLx2 CLK min_pulse_width fall_constraint when D at 250 ps                          88.90  pass  fail   pass  fail   pass  fail*  pass  fail   pass  fail   pass  fail*  pass  fail   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF +0.45, 46.08 fF checked
ICGx1 CLK min_pulse_width fall_constraint when ENA at 30 ps                         39.13  pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
ICGx1 CLK min_pulse_width fall_constraint when !ENA * !SE at 250 ps                 61.66  pass  pass   pass  fail   pass  fail*  pass  fail   pass  pass   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF +0.00, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 CLK min_pulse_width rise_constraint when D * RESETN * SETN at 250 ps    99.50  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail*  pass  fail*  pass  fail   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF +0.43, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 CLK min_pulse_width fall_constraint when !D * RESETN * SETN at 30 ps    34.82  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 SETN min_pulse_width fall_constraint when !CLK * D * RESETN at 250 ps   101.75  pass  fail   pass  fail   pass  fail*  pass  fail   pass  fail   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF -0.00, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 SETN min_pulse_width fall_constraint when !CLK * !D * RESETN at 30 ps    42.97  pass  pass   pass  pass   pass  fail   pass  fail*  pass  fail   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF checked, 1.44 fF checked, 2.88 fF checked, 5.76 fF +0.00, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 RESETN min_pulse_width fall_constraint when !CLK * !D * SETN at 30 ps    34.07  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   pass  fail   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked
DFFASRHQNx1 RESETN min_pulse_width fall_constraint when !CLK * D * SETN at 250 ps    94.84  pass  fail*  pass  fail   pass  fail   pass  fail   pass  fail   pass  pass   pass  pass   holds
    written less search bound: 0.72 fF +0.00, 1.44 fF checked, 2.88 fF checked, 5.76 fF checked, 11.52 fF checked, 23.04 fF checked, 46.08 fF checked

50 of 50 points hold, 2 ps either side of the written value at 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08 fF; '*' marks the load whose side state set the value, where the outside run must fail, and the margins are not judged
```

## 2. Bound by fine search

The table below is the output of the fine search that `make histograms` runs, `python3 -m olarcfinder.check.verify build/lib/tt/olarcfinder_tt.lib --points tests/cases/direct_runs.txt --corner tt --root build --workers 8 --fine --json build/verify/fine_tt.json`, on the same library, at all seven index loads and every side state (413 bisections to 0.1 ps on the push-out criterion with f = 0.10). It ran on 2026-12-21 in 27 min 10 s on eight workers while a clean CI run shared the machine, with a few of its bisections taken from an earlier start of the same command.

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
DHLx1 D setup_falling rise_constraint at 30/70 ps                                   -9.04    -9.28   +0.24  5.76 fF with no side pins
DHLx1 D setup_falling fall_constraint at 250/200 ps                                 39.24    39.19   +0.06  11.52 fF with no side pins
DHLx1 D hold_falling rise_constraint at 250/200 ps                                  13.51    13.87   -0.36  0.72 fF with no side pins
DHLx1 D hold_falling fall_constraint at 30/70 ps                                    -6.90    -6.27   -0.63  0.72 fF with no side pins
DLLx2 D setup_rising rise_constraint at 250/200 ps                                  46.55    46.82   -0.27  23.04 fF with no side pins
DLLx2 D setup_rising fall_constraint at 30/70 ps                                     5.48     4.36   +1.11  23.04 fF with no side pins
DLLx2 D hold_rising rise_constraint at 30/70 ps                                     -8.72    -8.73   +0.01  0.72 fF with no side pins
DLLx2 D hold_rising fall_constraint at 250/200 ps                                   -6.05    -5.86   -0.19  0.72 fF with no side pins
ICGx1 ENA setup_rising rise_constraint when !SE at 30/70 ps                         59.68    59.43   +0.25  0.72 fF with SE=0
ICGx1 ENA setup_rising fall_constraint SE=0 at 250/200 ps                           67.93    66.83   +1.10  46.08 fF with SE=0
ICGx1 ENA hold_rising rise_constraint when !SE at 250/200 ps                      -101.69  -102.29   +0.60  0.72 fF with SE=0
ICGx1 ENA hold_rising fall_constraint SE=0 at 30/70 ps                             -28.21   -26.82   -1.39  0.72 fF with SE=0
ICGx1 SE setup_rising rise_constraint when !ENA at 250/200 ps                      113.91   114.67   -0.76  0.72 fF with ENA=0
ICGx1 SE setup_rising fall_constraint ENA=0 at 30/70 ps                             35.14    33.96   +1.18  46.08 fF with ENA=0
ICGx1 SE hold_rising rise_constraint when !ENA at 30/70 ps                         -54.91   -54.83   -0.08  0.72 fF with ENA=0
ICGx1 SE hold_rising fall_constraint ENA=0 at 250/200 ps                           -54.07   -52.50   -1.57  0.72 fF with ENA=0
DFFASRHQNx1 SETN recovery_rising rise_constraint when !D * RESETN at 30/70 ps      -24.68   -24.76   +0.08  0.72 fF with D=0,RESETN=1
DFFASRHQNx1 SETN recovery_rising rise_constraint D=0 at 250/200 ps                 -11.30   -11.36   +0.06  0.72 fF with D=0,RESETN=1
DFFASRHQNx1 SETN removal_rising rise_constraint when !D * RESETN at 250/200 ps      36.70    36.95   -0.26  0.72 fF with D=0,RESETN=1, held
DFFASRHQNx1 SETN removal_rising rise_constraint D=0 at 30/70 ps                     38.91    38.96   -0.05  0.72 fF with D=0,RESETN=1, held
DFFASRHQNx1 RESETN recovery_rising rise_constraint when D * SETN at 250/200 ps     -52.59   -53.15   +0.56  2.88 fF with D=1,SETN=1
DFFASRHQNx1 RESETN recovery_rising rise_constraint D=1 at 30/70 ps                 -34.38   -35.07   +0.69  0.72 fF with D=1,SETN=1
DFFASRHQNx1 RESETN removal_rising rise_constraint when D * SETN at 30/70 ps         42.66    43.01   -0.34  0.72 fF with D=1,SETN=1, held
DFFASRHQNx1 RESETN removal_rising rise_constraint D=1 at 250/200 ps                 80.15    80.51   -0.36  0.72 fF with D=1,SETN=1, held
DFFHQNx1 CLK min_pulse_width rise_constraint when D at 30 ps                        51.26    50.94   +0.32  11.52 fF with D=1
DFFHQNx1 CLK min_pulse_width fall_constraint when !D at 250 ps                      78.26    79.48   -1.22  0.72 fF with D=0
DFFLQNx2 CLK min_pulse_width rise_constraint when !D at 250 ps                      75.75    76.44   -0.68  0.72 fF with D=0
DFFLQNx2 CLK min_pulse_width fall_constraint when D at 30 ps                        50.07    49.20   +0.87  0.72 fF with D=1
DHLx1 CLK min_pulse_width rise_constraint when D at 30 ps                           27.68    27.78   -0.10  5.76 fF with D=1
DHLx1 CLK min_pulse_width rise_constraint when !D at 250 ps                         87.17    88.29   -1.13  2.88 fF with D=0
DLLx2 CLK min_pulse_width fall_constraint when !D at 30 ps                          35.38    34.28   +1.10  23.04 fF with D=0
DLLx2 CLK min_pulse_width fall_constraint when D at 250 ps                          88.90    89.76   -0.86  2.88 fF with D=1
ICGx1 CLK min_pulse_width fall_constraint when ENA at 30 ps                         39.13    39.31   -0.18  0.72 fF with ENA=1,SE=0
ICGx1 CLK min_pulse_width fall_constraint when !ENA * !SE at 250 ps                 61.66    62.77   -1.12  2.88 fF with ENA=0,SE=0
DFFASRHQNx1 CLK min_pulse_width rise_constraint when D * RESETN * SETN at 250 ps    99.50   100.26   -0.76  11.52 fF with D=1,RESETN=1,SETN=1
DFFASRHQNx1 CLK min_pulse_width fall_constraint when !D * RESETN * SETN at 30 ps    34.82    34.55   +0.26  0.72 fF with D=0,RESETN=1,SETN=1
DFFASRHQNx1 SETN min_pulse_width fall_constraint when !CLK * D * RESETN at 250 ps   101.75   103.59   -1.85  2.88 fF with CLK=0,D=1,RESETN=1
DFFASRHQNx1 SETN min_pulse_width fall_constraint when !CLK * !D * RESETN at 30 ps    42.97    42.97   -0.01  5.76 fF with CLK=0,D=0,RESETN=1
DFFASRHQNx1 RESETN min_pulse_width fall_constraint when !CLK * !D * SETN at 30 ps    34.07    34.28   -0.20  0.72 fF with CLK=0,D=0,SETN=1
DFFASRHQNx1 RESETN min_pulse_width fall_constraint when !CLK * D * SETN at 250 ps    94.84    96.03   -1.19  0.72 fF with CLK=0,D=1,SETN=1

direct bounds by bisection to 0.1 ps, push-out 0.1; error is written less the larger direct bound, negative where the written value is optimistic
```

The largest optimistic error is 1.85 ps (DFFASRHQNx1 SETN min_pulse_width fall_constraint when !CLK * D * RESETN at 250 ps), and the largest pessimistic one 1.18 ps (ICGx1 SE setup_rising fall_constraint ENA=0 at 30/70 ps). Both lie within the 2 ps of the pass and fail runs. The optimistic pulse width lies in the last interval of its slew axis, where the bound bows between the kit's grid points, which the index points of the next repair address.
