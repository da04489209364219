# Timed path at TT: OpenSTA against ngspice

A DFFHQNx1_ASAP7_75t_R (launch) drives 4 BUFx2_ASAP7_75t_R into the D of a second DFFHQNx1_ASAP7_75t_R (capture), both flops on one ideal clock with no skew. OpenSTA times the path from `lib/olarcfinder_tt.lib` with `tcl/path.tcl` and a structural netlist written by `olarcfinder.check.path`, and ngspice runs the kit's netlists of the same cells (`$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp`), flattened by `olarcfinder.discover.netlist`.

## 1. Conditions

The path is timed and simulated under the conditions below.

| Quantity | Value |
|---|---|
| Supply, temperature | 0.7 V, 25 C |
| Model card | `$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm` |
| Clock period P (launch to capture edge) | 250 ps |
| Clock slew (10 to 90 %) | 20 ps, `set_clock_transition` in OpenSTA |
| Launch D slew (ngspice) | 20 ps |
| Load on the capture QN | 1.44 fF |
| Wire load | None (no wire load in the library, zero wire capacitance on every net) |
| Push-out criterion f | 0.1 |
| Agreement limit, setup slack | 10 % of the ngspice figure |
| Agreement limit, arrival | 5 % of the ngspice figure, the bound of signoff on each arc of the path |
| Agreement limit, setup of the capture D | 2 ps, the bound of the direct runs |

## 2. Definitions

Arrival is the time from the 50 % crossing of the launching clock edge to the 50 % crossing of the capture D, for D rising and D falling. In OpenSTA it is the data arrival time at `capture/D`. OpenSTA's JSON report carries four significant digits, so its figures are rounded to 0.1 ps.

The STA setup slack is P less the arrival less the library's setup time of the capture D, as OpenSTA reports it. The library writes setup as the data-to-clock offset at which the clock-to-QN delay of the flop pushes out by 10 % over its value with D settled long before, measured from 50 % to 50 %. The ngspice slack applies the same rule to the whole path. P_min is the least launch-to-capture spacing at which the clock-to-QN delay of the capture flop stays within 1.1 times its reference, and the slack is P less P_min. The reference is the same capture edge with the spacing 300 ps over the arrival. P_min is found by bisection between the arrival less 12.8 ps (which must fail) and the arrival plus 38.4 ps (which must pass) in 9 trials, to 0.1 ps, and the passing end is taken. The setup of the capture D is the library's value at the path's slews as OpenSTA reads it, against P_min less the ngspice arrival.

## 3. Stimulus and start state

The flops' DC operating point does not converge, so every run starts from power-up with `uic` and no `.ic`. Two clock cycles of 200 ps, the first rising edge at 100 ps, clock the start state into both flops with the launch D at its starting level. The launch D then moves 80 ps before the launch edge at 500 ps, so the launch QN toggles on that edge and the capture flop toggles on the next. The clock stays high after the launch edge for half the spacing, or for 60 ps on the shortest trials, because the launch flop needs about 50 ps of high clock. Each run ends 200 ps after the capture edge, with a time step of at most 1 ps. Each run checks the levels below and fails when they are not met.

| Edge of the capture D | Launch D | Capture D before the launch edge | Capture QN before the capture edge |
|---|---|---|---|
| rise | high, low from 420 ps | low | high |
| fall | low, high from 420 ps | high | low |

## 4. Results

The table below gives each figure from both tools, in ps.

| Figure | STA | ngspice | Difference | Limit | Verdict |
|---|---:|---:|---:|---:|---|
| arrival D rise | 118.40 | 115.87 | +2.53 | 5.79 (5 %) | pass |
| arrival D fall | 123.50 | 120.12 | +3.38 | 6.01 (5 %) | pass |
| setup slack D rise | 124.70 | 127.40 | -2.70 | 12.74 (10 %) | pass |
| setup slack D fall | 127.60 | 131.90 | -4.30 | 13.19 (10 %) | pass |
| setup D rise | 6.86 | 6.73 | +0.13 | 2.00 (2 ps) | pass |
| setup D fall | -1.17 | -2.02 | +0.85 | 2.00 (2 ps) | pass |

The parts of those figures are listed below, in ps.

| Edge of D | STA setup | ngspice P_min | ngspice setup (P_min less arrival) | reference clock-to-QN |
|---|---:|---:|---:|---:|
| rise | 6.86 | 122.60 | 6.73 | 58.20 |
| fall | -1.17 | 118.10 | -2.02 | 58.45 |

## 5. Run

The report was written by

```
python3 -m olarcfinder.check.path lib/olarcfinder_tt.lib --corner tt --root build --report reports/path_tt.md
```

which made 26 ngspice runs (26 of them from the cache) on one worker and took 3 s.
