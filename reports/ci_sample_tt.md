# Cost of one search a point against five at TT

The table counts the transients of every written constraint point, over every index load, start and side state, for one search a point checked at the other six loads (`new`) and for the five full searches a point of release 0.2 at 0.72, 2.88, 5.76, 11.52 and 23.04 fF (`old`), on the same points. `failed` counts the loads where a check trial failed and started a search. The last two columns are the largest difference of the written push-out and pass-fail values between the two, in ps, and every written value that differs by more than 0.2 ps is listed below the totals with the load that set the new one where it is the larger. Push-out uses f = 0.10.

The report was written by `python3 -m olarcfinder bench build/lib/tt/cells/DFFHQNx1.json build/lib/tt/cells/DHLx1.json --against tests/cases/bench_five_load_DFFHQNx1.json tests/cases/bench_five_load_DHLx1.json --out reports/ci_sample_tt.md --run 'make release CORNER=tt on 2026-12-21 from an empty cache, whose DFFHQNx1 and DHLx1 jobs are the decks that make sample runs, in the working tree committed with this report'`. The new reports were made by the run "make release CORNER=tt on 2026-12-21 from an empty cache, whose DFFHQNx1 and DHLx1 jobs are the decks that make sample runs, in the working tree committed with this report".

```
cell       arc                                table points    new    old failed  push ps    pf ps
DFFHQNx1   CLK->D setup_rising                rise      49   26.7   43.7      0    0.000    0.095
DFFHQNx1   CLK->D setup_rising                fall      49   28.0   46.4      0    0.000    0.089
DFFHQNx1   CLK->D hold_rising                 rise      49   27.8   49.3      0    0.023    0.098
DFFHQNx1   CLK->D hold_rising                 fall      49   28.5   49.2      0    0.000    0.086
DFFHQNx1   CLK->CLK min_pulse_width when !D   rise       7   37.7   56.0      6    0.086    0.062
DFFHQNx1   CLK->CLK min_pulse_width when !D   fall       7   27.4   55.1      0    0.079    0.064
DFFHQNx1   CLK->CLK min_pulse_width when D    rise       7   47.6   68.9     11    0.052    0.056
DFFHQNx1   CLK->CLK min_pulse_width when D    fall       7   27.7   56.3      0    0.039    0.049
DHLx1      CLK->D setup_falling               rise      49   35.3   49.6     51    0.099    0.087
DHLx1      CLK->D setup_falling               fall      49   39.6   57.8     53    0.273    0.080
DHLx1      CLK->D hold_falling                rise      49   28.3   44.4    126    0.093    0.121
DHLx1      CLK->D hold_falling                fall      49   38.0   47.4    199    0.094    0.127
DHLx1      CLK->CLK min_pulse_width when !D   rise       7   43.7   64.9     12    0.087    0.090
DHLx1      CLK->CLK min_pulse_width when D    rise       7   37.0   56.9      5    0.076    0.107

arc class        points    new    old failed
setup               196   32.4   49.4    104
hold                196   30.6   47.6    325
min_pulse_width      42   36.9   59.7     34

transients per written point: 32.0 new against 49.6 old
failed checks by arc class: setup 104, hold 325, min_pulse_width 34
bound differences over 0.2 ps: 1
  DHLx1 CLK->D setup_falling fall point [3, 6] push-out: 22.601 new against 22.328 old ps, set at 1.44 fF clocked
```
