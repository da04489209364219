# CI sample at TT

This report was generated from the run of `bash .ci/run` in a clean clone of commit 8b009e4 on 2026-12-19 on an 8-core machine (DFFHQNx1 and DHLx1 at TT, empty cache, seeded brackets, push-out f = 0.10). The table below is the output of `python3 -m olarcfinder bench build/lib/tt/cells/*.json` from that run. The last column is the median over the table of push-out minus pass-fail, in ps. The session figure is ngspice's own maximum program size, from `rusage space` at the end of each deck. Pulse width is measured under each level of D, and the unconditional table written beside them is their worst, which costs no transient of its own.

```
cell       arc                                table points   mean  worst push-pf ps
DFFHQNx1   CLK->D setup_rising                rise      49   15.5     20       2.06
DFFHQNx1   CLK->D setup_rising                fall      49   17.8     25       3.66
DFFHQNx1   CLK->D hold_rising                 rise      49   13.9     18       0.56
DFFHQNx1   CLK->D hold_rising                 fall      49   17.9     22       3.28
DFFHQNx1   CLK->CLK min_pulse_width when !D   rise       7   18.6     23       2.81
DFFHQNx1   CLK->CLK min_pulse_width when !D   fall       7   15.6     22       0.19
DFFHQNx1   CLK->CLK min_pulse_width when D    rise       7   18.1     23       2.44
DFFHQNx1   CLK->CLK min_pulse_width when D    fall       7   13.9     17       0.06
DHLx1      CLK->D setup_falling               rise      49   17.5     25       2.62
DHLx1      CLK->D setup_falling               fall      49   16.7     26       1.56
DHLx1      CLK->D hold_falling                rise      49   15.7     19       1.56
DHLx1      CLK->D hold_falling                fall      49   16.3     20       4.69
DHLx1      CLK->CLK min_pulse_width when !D   rise       7   18.3     23       1.56
DHLx1      CLK->CLK min_pulse_width when D    rise       7   18.4     23       1.50

cell       corner   wall s  peak session MB
DFFHQNx1   tt        271.7             22.2
DHLx1      tt        207.8             21.5

transients per constraint point: mean 16.5, worst 26, over 434 points
```

The whole `.ci/run` took 9 min 38 s of wall time and 37.3 minutes of CPU, tests, `compare --all`, `make verify` and `signoff run` included. Every deck now clocks its start state in before the measured edges, which lengthens each transient, and the searches load the output with 1.44 fF. `make verify` held all six of its points (`reports/direct_runs_tt.md`).

`signoff run signoff/olarcfinder.toml` on the same build ended SIGNOFF PASS, with both planted faults caught in 12 s. Its figures were kit_median_error_tt_plain_pct = 3.78 (delays and slews against the kit's tables, bound 25 %) and kit_median_error_tt_constraints_pct = 17.9, which signoff prints without judging it.
