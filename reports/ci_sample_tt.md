# CI sample at TT: two searches on the same points

The table below counts both searches on every table of the CI sample (DFFHQNx1 and DHLx1 at TT, push-out f = 0.10, each point searched at 0.72, 2.88, 5.76, 11.52 and 23.04 fF). The model-guided figures are those of the six-cell release of 2026-12-20 (`make release`, second run), whose DFFHQNx1 and DHLx1 jobs are the decks that `make sample` runs. The seeded-bisection figures come from `python3 -m olarcfinder characterize DFFHQNx1 DHLx1 --search bisection`, run on the same day against the same cache, whose decks are those of the release before byte for byte, so every search was taken from the cache and its Liberty is the committed one of that release. The table is the output of

```
python3 -m olarcfinder bench build/lib/tt/cells/DFFHQNx1.json build/lib/tt/cells/DHLx1.json \
    --against BISECTION/DFFHQNx1.json BISECTION/DHLx1.json
```

`new` and `old` are transients per search (one point at one load and start) of the model-guided search and of seeded bisection. The last two columns are the largest difference of the push-out and pass-fail bounds between them over every load and point of the table, in ps. A difference over 0.2 ps would be listed by name below the table and judged by direct runs.

```
cell       arc                                table searches    new    old  push ps    pf ps
DFFHQNx1   CLK->CLK min_pulse_width when !D   fall        35   11.0   14.5    0.085    0.062
DFFHQNx1   CLK->CLK min_pulse_width when !D   rise        35   11.2   17.7    0.083    0.065
DFFHQNx1   CLK->CLK min_pulse_width when D    fall        35   11.3   13.8    0.064    0.067
DFFHQNx1   CLK->CLK min_pulse_width when D    rise        35   13.8   19.2    0.082    0.087
DFFHQNx1   CLK->D hold_rising                 fall       245    9.8   17.2    0.092    0.097
DFFHQNx1   CLK->D hold_rising                 rise       245    9.9   13.5    0.096    0.092
DFFHQNx1   CLK->D setup_rising                fall       245    9.3   17.0    0.094    0.097
DFFHQNx1   CLK->D setup_rising                rise       245    8.7   14.9    0.090    0.094
DHLx1      CLK->CLK min_pulse_width when !D   rise        35   13.0   18.6    0.090    0.096
DHLx1      CLK->CLK min_pulse_width when D    rise        35   11.4   17.4    0.079    0.092
DHLx1      CLK->D hold_falling                fall       245    9.5   12.6    0.097    0.091
DHLx1      CLK->D hold_falling                rise       245    8.9   12.4    0.093    0.098
DHLx1      CLK->D setup_falling               fall       245   11.6   17.7    0.093    0.099
DHLx1      CLK->D setup_falling               rise       245    9.9   17.7    0.099    0.095

arc class        searches    new    old
hold                  980    9.5   13.9
min_pulse_width       210   11.9   16.9
setup                 980    9.9   16.8

transients per search: 9.91 new against 15.51 old, over 2170 searches
bound differences over 0.2 ps: 0
```

The same count over all six cells gives 10.08 transients a search against 15.52 over 9800 searches, with no difference over 0.2 ps (README section 5 gives it per arc class). A first release run reused each column's first far-pass reference down the column. That moved the RESETN recovery of DFFASRHQNx1 `when "D * SETN"` by up to 0.83 ps at 102 points, every one of them in that table, and the references were made per point (design review row 76).
