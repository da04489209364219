# olarcfinder

olarcfinder reads the transistor netlist of one ASAP7 sequential cell, works out what the cell is and which timing arcs it has, confirms each arc in ngspice, measures delay and constraint tables, and writes NLDM Liberty that OpenSTA and Yosys read. Every number in its Liberty comes from its own ngspice runs on the kit's `.sp` netlist. The kit's own Liberty is read only for its header (units, thresholds and index grids) and, later, for comparison.

## 1. Fresh machine

Two commands are needed, from the project root:

| Command | What it does |
|---|---|
| `make` | installs the Python packages and builds the default library (DFFHQNx1 and DHLx1 at TT) in `build/lib/tt/olarcfinder_tt.lib` |
| `make check` | runs the tests, builds the CI sample from an empty cache, prints the search cost and runs `signoff run` |

The machine must provide Python 3.11, GNU make, ngspice with OSDI, OpenSTA (`sta`), Yosys, the ASAP7 kit under `$PDK_ROOT/asap7`, OpenROAD-flow-scripts under `$FLOW_HOME`, and `signoff`, the machine's sign-off command, which this project needs and does not ship. Only a run of `signoff run signoff/olarcfinder.toml` whose last line is `SIGNOFF PASS` is signed off. Parts of the brief not yet built stand in `signoff/pending`, one row each with its reason.

## 2. Commands

The table below lists the commands of `python3 -m olarcfinder`. A cell is named in full (`DFFHQNx1_ASAP7_75t_R`) or by its short name (`DFFHQNx1`), with flavour R by default.

| Command | Output |
|---|---|
| `discover CELL` | channel-connected components, storage loops closed at each clock level, class, clock sense, Liberty group and candidate arcs |
| `characterize CELL... --corner tt` | one Liberty file and one JSON report per cell in `build/lib/tt/cells/` |
| `bench REPORT.json...` | transients per constraint point (mean and worst), wall time and peak ngspice session memory |

`characterize` takes `--pushout F` (the push-out criterion, 0.10 by default), `--blind` (no neighbour seeding), `--workers N` and `--netlist FILE` (a netlist other than the kit's). A required arc that fails its confirming transient stops the cell with the arc's name, and nothing is written for that cell.

## 3. Method

The reader flattens the kit's `PM_*` sub-circuits and merges resistor-joined nodes into nets. Discovery evaluates each channel-connected component at switch level, finds storage loops for each level of each input, and takes the clock to be the input whose level opens and closes them. Every candidate arc is confirmed by a short transient before it is measured.

Each simulation job is one ngspice session that loops over the points of one table. Decks start from `uic` with `.ic` on every net, taken from the switch-level solution, and a clocked arc's data moves to its level 100 ps before the measured edge. Setup, hold and pulse width are bisected to 0.1 ps inside the session, and Python picks each bound from the trial lines. Two criteria are kept for every point: pass-fail (the expected value is captured or held) and push-out (delay at most 1 + f times a reference measured at a fixed far-pass offset, or excursion at most f of the swing). The Liberty carries push-out, and both are in the JSON report. Pin capacitance is the charge drawn from the pin's source over one ramp of the first grid slew, divided by the supply. It is measured at every level of every other input, and the largest value is written for each edge. A delay trial whose output has not settled within 10 % of its rail at the window's end is run again with a window twice as long, at most three times, which the slow corner needs.

Results are cached in `build/cache` under the SHA-256 of the deck with its includes expanded, the `.spiceinit` and `ngspice -v`. A failed run is never cached.

## 4. Cells

The brief names ASYNC_DFFHx1, a cell the kit on this machine does not contain. DFFASRHQNx1 (active-low SETN and RESETN) is the kit's asynchronous flop and takes its place.

## 5. Measured cost

The figures below come from one run of `make sample` on 2026-12-19 on an 8-core machine, read with `python3 -m olarcfinder bench build/lib/tt/cells/*.json`. `reports/ci_sample_tt.md` holds the full table of that run.

| Target | Wall time | Transients per constraint point (mean, worst) | Largest ngspice session |
|---|---|---|---|
| `build/lib/tt/cells/DFFHQNx1.lib` | 259 s | 16.4, 25 | 22.0 MB |
| `build/lib/tt/cells/DHLx1.lib` | 132 s | 15.7, 26 | 21.3 MB |

The whole sample took 6.6 minutes of wall time and 25.5 minutes of CPU. On a 2-core machine the same CPU time would take about 13 minutes, which was not measured.
