# Cost of one search a point against five at TT

The table counts the transients of every written constraint point, over every index load, start and side state, for one search a point checked at the other six loads (`new`) and for the five full searches a point of release 0.2 at 0.72, 2.88, 5.76, 11.52 and 23.04 fF (`old`), on the same points. `failed` counts the loads where a check trial failed and started a search. A table that gained index values is compared at the points of the old grid only, and the class and total figures of `new` also hold the transients of the probes of last intervals, which belong to no point. The last two columns are the largest difference of the written push-out and pass-fail values between the two, in ps, and every written value that differs by more than 0.2 ps is listed below the totals with the load that set the new one where it is the larger. Push-out uses f = 0.10.

The report was written by `python3 -m olarcfinder bench build/lib/tt/cells/DFFHQNx1.json build/lib/tt/cells/DHLx1.json --against tests/cases/bench_five_load_DFFHQNx1.json tests/cases/bench_five_load_DHLx1.json --out reports/ci_sample_tt.md --run 'make release CORNER=tt on 2026-12-21 with index points, on the cache of the release before it (every kit-grid deck cached, the added points and probes run), whose DFFHQNx1 and DHLx1 jobs are the decks that make sample runs, in the working tree committed with this report'`. The new reports were made by the run "make release CORNER=tt on 2026-12-21 with index points, on the cache of the release before it (every kit-grid deck cached, the added points and probes run), whose DFFHQNx1 and DHLx1 jobs are the decks that make sample runs, in the working tree committed with this report".

```
tests/cases/bench_five_load_DFFHQNx1.json: an older report without index_points, read on the kit's grid
tests/cases/bench_five_load_DHLx1.json: an older report without index_points, read on the kit's grid

cell       arc                                table points    new    old failed  push ps    pf ps
DFFHQNx1   CLK->D setup_rising                rise     100   26.3   43.7      0    0.000    0.095
DFFHQNx1   CLK->D setup_rising                fall      90   28.2   46.4      0    0.000    0.089
DFFHQNx1   CLK->D hold_rising                 rise     100   27.8   49.3      0    0.023    0.098
DFFHQNx1   CLK->D hold_rising                 fall     100   28.1   49.2      0    0.000    0.086
DFFHQNx1   CLK->CLK min_pulse_width when !D   rise      10   35.8   56.0      7    0.086    0.062
DFFHQNx1   CLK->CLK min_pulse_width when !D   fall      10   26.9   55.1      0    0.079    0.064
DFFHQNx1   CLK->CLK min_pulse_width when D    rise      10   45.8   68.9     15    0.052    0.056
DFFHQNx1   CLK->CLK min_pulse_width when D    fall      10   27.2   56.3      0    0.039    0.049
DHLx1      CLK->D setup_falling               rise     100   36.1   49.6    102    0.099    0.087
DHLx1      CLK->D setup_falling               fall     100   39.8   57.8    106    0.273    0.080
DHLx1      CLK->D hold_falling                rise      90   29.2   44.4    247    0.093    0.121
DHLx1      CLK->D hold_falling                fall     100   38.8   47.4    421    0.094    0.127
DHLx1      CLK->CLK min_pulse_width when !D   rise      10   41.3   64.9     15    0.087    0.090
DHLx1      CLK->CLK min_pulse_width when D    rise      10   35.6   56.9      5    0.076    0.107

arc class        points    new    old failed
setup               390   32.8   49.4    208
hold                390   31.1   47.6    668
min_pulse_width      60   35.4   59.7     42

transients per written point: 32.2 new against 49.6 old
index values added: 55
probe transients: 80 over 30 probes, 0 of their positions failed (in the mean, at no point)
transients of added points: 13078 (in their tables' trials)
failed checks by arc class: setup 208, hold 668, min_pulse_width 42
new points off the old grid, not compared: 406
bound differences over 0.2 ps: 1
  DHLx1 CLK->D setup_falling fall point [3, 9] at 40/320 ps push-out: 22.601 new against 22.328 old ps, set at 1.44 fF clocked
```
