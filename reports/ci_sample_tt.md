# CI sample at TT

This report was generated from the run of `bash .ci/run` in a clean clone of commit 68fe555 on 2026-12-20 on an 8-core machine (DFFHQNx1 and DHLx1 at TT, empty cache, seeded brackets, push-out f = 0.10, every point searched at 0.72 and 1.44 fF). The table below is the output of `python3 -m olarcfinder bench build/lib/tt/cells/*.json` from that run. A point's mean and worst count the transients of both its searches. The last column is the median over the table of push-out minus pass-fail, in ps. The session figure is ngspice's own maximum program size, from `rusage space` at the end of each deck. Pulse width is measured under each level of D, and the unconditional table written beside them is their worst, which costs no transient of its own. Each cell is its own make target, so the wall time of a cell is that of its own characterisation.

```
cell       arc                                table points searches   mean  worst push-pf ps
DFFHQNx1   CLK->D setup_rising                rise      49        2   31.1     40       2.24
DFFHQNx1   CLK->D setup_rising                fall      49        2   35.7     50       4.08
DFFHQNx1   CLK->D hold_rising                 rise      49        2   28.0     36       0.62
DFFHQNx1   CLK->D hold_rising                 fall      49        2   36.0     44       3.47
DFFHQNx1   CLK->CLK min_pulse_width when !D   rise       7        2   34.6     46       2.28
DFFHQNx1   CLK->CLK min_pulse_width when !D   fall       7        2   30.9     44       0.19
DFFHQNx1   CLK->CLK min_pulse_width when D    rise       7        2   32.6     43       1.09
DFFHQNx1   CLK->CLK min_pulse_width when D    fall       7        2   27.7     34       0.06
DHLx1      CLK->D setup_falling               rise      49        2   33.6     50       2.38
DHLx1      CLK->D setup_falling               fall      49        2   30.1     52       0.81
DHLx1      CLK->D hold_falling                rise      49        2   32.2     41       2.10
DHLx1      CLK->D hold_falling                fall      49        2   33.4     42       5.90
DHLx1      CLK->CLK min_pulse_width when !D   rise       7        2   34.6     46       1.31
DHLx1      CLK->CLK min_pulse_width when D    rise       7        2   36.0     46       1.63

cell       corner   wall s  peak session MB
DFFHQNx1   tt        439.3             22.2
DHLx1      tt        281.8             21.5

transients per constraint point: mean 32.5, worst 52, over 434 points
transients per search: mean 16.3, over 868 searches (one a point at each constraint load, and two more for recovery and removal)
```

The whole `.ci/run` took 23 min 58 s of wall time and 156 minutes of CPU.
