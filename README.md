# olarcfinder

olarcfinder reads the transistor netlist of one ASAP7 sequential cell, works out what the cell is and which timing arcs it has, confirms each arc in ngspice, measures delay and constraint tables, and writes NLDM Liberty that OpenSTA and Yosys read. Every number in its Liberty comes from its own ngspice runs on the kit's `.sp` netlist. The kit's own Liberty is read only for its header (units, thresholds and index grids) and, later, for comparison.

## 1. Fresh machine

Two commands are needed, from the project root, and a third makes a release:

| Command | What it does |
|---|---|
| `make` | installs the Python packages and builds the TT library `build/lib/tt/olarcfinder_tt.lib`: DFFHQNx1 and DHLx1 are characterised, and the other seven cells of the release are taken from `lib/tt/cells/` |
| `make check` | runs the tests (the counters of section 2 mapped by Yosys on the three committed libraries among them), checks that the kept cells of every corner match the sources, builds the CI sample at TT from an empty cache, prints the search cost, rebuilds the sample from that cache with the planted hold-bound fault and fails on a cache miss, holds the picked bounds equal to the seed function's on every sample point and bisects one point at a checked load, compares the six sequential cells with the kit, merges the library of every other committed corner from its kept cells, re-simulates the listed constraint points of each committed corner's library in direct runs at every index load, times the path of section 2 in OpenSTA against ngspice, and runs `signoff run` on the configuration of each corner. `make histograms` prints the error histograms after it |
| `make release CORNER=tt` (or `ss`, `ff`) | characterises every cell of the release at that corner in one pool, copies their Liberty and `CELL.setters.json` (section 2) to `lib/CORNER/cells/`, records the SHA-256 of the sources that decide a written number in `lib/CORNER/cells/sources.sha256`, and writes `lib/olarcfinder_CORNER.lib` as `make lib` merges it. The digest is taken before the run and checked after it, so an edit during the run stops the release |

The release holds the six sequential cells and BUFx2, INVx1 and XOR2xp5 at TT. The combinational cells are built at TT only, where they time the path. The SS release was built again with index points and signed off, but three ICGx1 constraint points miss the direct runs by a difference of start state between the search's deck and the direct runs' deck, so it is left out and stands in `signoff/pending` with its figures, as does FF, whose release is not built yet. The Makefile's `CORNERS` lists the corners whose release is committed, and a corner joins it when its release holds. Each corner's header (units, thresholds, grids, voltage and temperature) is read from the kit's `asap7sc7p5t_SEQ_RVT_CORNER_nldm_220123.lib`, and its decks include the model card of the same process (`7nm_TT.pm`, `7nm_SS.pm`, `7nm_FF.pm`). CI characterises its sample at TT only. The libraries of the other corners are committed and judged by `signoff run` and the direct runs at every landing without a rebuild.

The library's cells carry the kit's own names (`DFFHQNx1_ASAP7_75t_R` and the like). A flow that reads the library beside the kit's SEQ library of the same corner therefore times those cells with whichever of the two libraries it reads last.

The machine must provide Python 3.11, GNU make, ngspice with OSDI, OpenSTA (`sta`), Yosys, the ASAP7 kit under `$PDK_ROOT/asap7`, OpenROAD-flow-scripts under `$FLOW_HOME`, and `signoff`, the machine's sign-off command, which this project needs and does not ship. Each corner has its own configuration, `signoff/olarcfinder.toml` (TT, nine cells), `signoff/olarcfinder_ss.toml` and `signoff/olarcfinder_ff.toml` (six cells each, run once the corner is in `CORNERS`), because signoff judges every cell of a configuration at every corner and the locked limits file holds TT. Only a library whose `signoff run` ends in the line `SIGNOFF PASS` is signed off. Parts of the brief not yet built stand in `signoff/pending`, one row each with its reason.

## 2. Commands

The table below lists the commands of `python3 -m olarcfinder`. A cell is named in full (`DFFHQNx1_ASAP7_75t_R`) or by its short name (`DFFHQNx1`), with flavour R by default.

| Command | Output |
|---|---|
| `discover CELL` | channel-connected components, storage loops closed at each clock level, class, clock sense, Liberty group and candidate arcs |
| `characterize CELL... --corner tt` | one Liberty file and one JSON report per cell in `build/lib/tt/cells/` |
| `compare CELL...` or `compare --all` | class, candidate, confirmed and rejected arcs of each cell, and every difference from the kit's Liberty, each marked explained or not |
| `bench REPORT.json...` | transients per written constraint point (mean and worst), failed checks, wall time and peak ngspice session memory |
| `bench REPORT.json... --against REPORT.json...` | transients per written point of this method against the five-load reports of release 0.2 on the same points, table by table and per arc class, the failed checks by arc class, and every written value that differs by more than 0.2 ps, by name and with the load that set it where the new value is the larger |

`python3 -m olarcfinder.check.verify LIB --points FILE --reports SETTERS...` reads each listed setup, hold, recovery, removal or pulse-width value from a written Liberty (linear or bilinear between grid points, never beyond the grid) and runs it again 2 ps inside and 2 ps outside, after a far-pass reference run. The decks come from `olarcfinder/check/decks/direct.sp` and a stimulus writer of their own, which shares no code with the characterisation decks. The expected behaviour is found by stepping the Liberty's own `ff`, `latch` or `statetable` group through the edges of the run, with the measured edges in their passing order. A run whose output must move is judged on the delay from the edge that moves it, and one whose output must hold is judged on its excursion. Each run starts from power-up with no `.ic` and clocks the start state in with edges at the point's own slews, with an asynchronous pin that the arc starts asserted held asserted throughout. Recovery and removal points also run from a held start, with no cycle and every input at its level from the operating point on. The far-pass reference sits at (constrained slew + related slew) / 0.8 + 200 ps, or at a pulse slew / 0.8 + 300 ps wide, the measured edges start 150 ps or 15 ps per fF of load, whichever is longer, after the preamble's last edge, the output must be within 10 % of its rail 300 ps plus 15 ps per fF of load after the last ramp ends, and the time step is at most 1 ps. A pulse narrower than its own ramps is the triangle of section 3.2. Every point runs at each of the seven index loads of the library's header (`--load` sets others) and at both levels of every side pin that the point's `when` and side levels leave free, with f = 0.10.

A point holds when the inside runs pass at every load and side choice, and the outside run fails at the load and side state that set the written value. `characterize` writes those beside each cell as `CELL.setters.json`, with the search bound of each grid point at each load where a search ran there, and null where the load was only checked (section 3.4). For a point between grid points the setters of the written values around it are taken, and the outside run must fail at one of them. Where those values were set at different loads, their interpolated worst can lie above every load's own bound interpolated at the point. The outside run then goes 2 ps below the largest over the setting loads of an upper bound interpolated at the point, which is the search bound of a grid point where one ran there and its written value plus 0.1 ps where that load was only checked, and it must fail at that load. The command prints one line a point with both outcomes at each load, a `*` at the setting load, and then, for each load, the written value less the search bound interpolated at the point where every grid value it uses was searched at that load, or `checked`. Those figures are not judged. It exits 1 on any miss. `--fine` finds each point's bound by bisection of such runs to 0.1 ps instead, the largest over the loads and side choices, and `--json FILE` writes those bounds. A bisection runs between a far-fail and a far-pass offset set by the point's slews alone, so `--fine --bounds FILE` takes the bounds of an earlier `--json` file of the same points and reads only the written values from the library given. A run that ngspice ends with a collapsed time step at its very stop time is run again 0.5 ps longer, at most twice. `tests/cases/direct_runs.txt` is the fixed list that `make verify` runs, two points or more for every arc class of the six cells, all off the slew grid in each axis and half of them in its last interval. `make verify` passes `--off-grid`, which fails a point that lies on a value of its table's own index (section 3.5), the index values a table gained included. Each written value is read on the table's own `index_1` and `index_2`.

`python3 -m olarcfinder.check.histograms` prints text histograms of error per arc class: delays and slews against ngspice from the `table_ps` and `ngspice_ps` figures of signoff's `report.json`, against the kit from its `models/reference.CORNER.csv`, and constraints against the fine direct runs of `verify --fine --json`, with the worst optimistic error of each arc class (written value below the direct bound).

`python3 -m olarcfinder.check.path LIB --corner tt --root build` times a DFFHQNx1 (launch) driving four BUFx2 into the D of a second DFFHQNx1, both on one ideal clock, in OpenSTA with `tcl/path.tcl` and in ngspice with the kit's netlists of the same cells. It exits 1 when a figure misses its limit, or when a tool, file, report section or run fails. The arrival at the capture D must agree with ngspice within 5 %, the bound that signoff holds each arc of the path to, the setup slack within 10 %, and the setup of the capture D within the 2 ps of the direct runs. `reports/path_tt.md` gives the definitions, the stimulus and the figures, and `--report FILE` writes it again.

`python3 -m olarcfinder.check.mapping` maps the flops of the two four-bit counters of `yosys/counter.v` (`counter_reset`, with an asynchronous active-low reset, and `counter_plain`) with Yosys `dfflibmap` onto each committed library and prints the cells used. It fails on a flop left unmapped or on any Yosys warning, counted from Yosys's own closing total because Yosys 0.69 prints some Liberty warnings without their prefix. `tests/test_yosys.py` runs it on every committed library and expects four DFFASRHQNx1 for `counter_reset` and four DFFHQNx1 for `counter_plain`.

`python3 -m olarcfinder.check.pulses LIB --run TEXT --out FILE` tabulates every `min_pulse_width` table of a written Liberty against the kit's at each slew and marks the runt points (section 3.2).

`python3 -m olarcfinder.check.spot CELL --sample LIB` measures one clock-to-output point (both tables) and one setup point of a cell and compares them with the sample Liberty to 0.5 ps. It is the catch of the planted clock-sense fault. The planted hold-bound fault (`tests/faults/hold_bound.patch`) hands every hold table the bounds of the setup arc of the same pin where `characterize.assemble` attaches the picked bounds to the arcs. Its rebuild takes every search from the cache, and `make verify` reports the wrong holds as misses.

`compare` confirms every candidate arc of a cell by its transient (cached like any run) and then matches the confirmed arcs with the kit's `asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib` by pin, related pin, timing type, timing sense and `when` (compared as functions). The table names of each matched arc, the storage group, `clock_gating_integrated_cell` and the pin attributes are compared too. Every expected difference stands with its reason in `tests/cases/kit_arc_differences.txt`. The command exits 1 on a difference missing from that file and on a listed one that no longer occurs.

`python3 -m olarcfinder bench REPORT.json... --criteria FILE --run TEXT` also writes both criteria of every constraint table and their gap per arc class as Markdown.

`characterize` takes `--pushout F` (the push-out criterion, 0.10 by default), `--workers N` and `--netlist FILE` (a netlist other than the kit's). A required arc that fails its confirming transient stops the cell with the arc's name, and nothing is written for that cell.

## 3. Method

The reader flattens the kit's `PM_*` sub-circuits and merges resistor-joined nodes into nets. Discovery evaluates each channel-connected component at switch level, finds storage loops for each level of each input, and takes the clock to be the input whose level opens and closes the most loops. Every candidate arc is confirmed by a short transient before it is measured.

An input is asynchronous when one of its levels sets the outputs and some net of a storage loop whatever the clock, the data and the stored state. A pin that forces only while another is off (RESETN beside the dominant SETN of DFFASRHQNx1) is found on a second pass with the first held off. A clock gate's clock also forces its output, but its latch still follows the enable, so the clock is not taken for an asynchronous pin. Recovery and removal of a latch's asynchronous pin are not built, and such a latch stops at characterisation with their names. Each asynchronous pin is typed `clear` or `preset` by the level it forces on the output, and `clear_preset_var1` and `clear_preset_var2` come from the output and the opposite slave net with both pins asserted. A latch whose output idles while it is open and shows its state while closed is a clock gate, written with a `statetable` over the clock and data pins and `state_function` on the gated clock. Its IQ is 1 when the gate passes the clock, so the state function is CLK * IQ for a positive-edge gate and CLK + !IQ for a negative-edge one. The enable and test pins act alike, so the test pin is told by its name (SE, TE or SCE).

The `when` conditions of an arc come from its side inputs (every input but the related and constrained pins), the clock first and then in port order. A side input splits the condition when it drives a device on a storage or output net, or when its level can move such a net under the levels chosen so far. The other side inputs are dropped. A condition is kept when every table of the arc is sensitised under it. An arc with more than one condition, or with one that names a pin, is written once per condition and once without `when` as the point-by-point worst of them (largest delay with its own transition, largest constraint or width). A condition that leaves pins out is measured at every level of them and is the worst of those runs, because a pin that moves no stored level can still sit in the stack of the data path. A data pin that selects the output edge, such as D for a clock-to-output arc, is part of the arc's stimulus and not of its condition. The enable level of a latch's data-to-output arc is part of the arc. Where a clock gate turns off or stays off, its setup and hold tables are judged on the gated clock staying at its idle level, with an excursion of at most f of the swing.

A cell in which no input opens or closes a storage loop is combinational, and the function of each output is read from the switch-level table over every input vector. Each input gives one arc to each output. An input whose sensitising side states all give one sense is written once, without `when`, as the worst over those states. An input whose sense changes with a side input (A of XOR2xp5 with B) is written as one unate arc per side state with its `when`, as the kit writes it. A combinational cell starts each delay deck with `.ic` at the switch-level solution of its input levels and no clock-in, its measured ramp beginning at 140 ps, and has no storage group in its Liberty. A cell with an output undetermined at some input vector, or with a port that the cell drives and also reads back (CON of HAxp5), is refused with its reason.

Each simulation job is one ngspice session that loops over the points of one table, or of one row or column of it (section 3.4). The delay tables of a cell are measured first, because every constraint and pulse-width trial runs on after its last measured ramp long enough for the cell's own output to settle at the point's load (the window end of section 3.2). Setup, hold and pulse width are searched to 0.1 ps inside the session by the model-guided search of section 3.4, and Python picks each bound from the trial lines. Two criteria are kept for every point: pass-fail (the expected value is captured or held) and push-out (delay at most 1 + f times a reference measured at a fixed far-pass offset, or excursion at most f of the swing). The Liberty carries push-out, and both are in the JSON report. Pin capacitance is the charge drawn from the pin's source over one ramp of the first grid slew and the 60 ps after it, divided by the supply. It is measured at every level of every other input, from the stored state with the output low, and the largest value is written for each edge. On ICGx1 that state holds the gate off, so the CLK fall value leaves out the gated clock's own edge and falls short of an enabled gate's charge by more than the specification's bound (`signoff/pending`). A delay trial whose output has not settled within 10 % of its rail at the window's end is run again with a window twice as long, at most three times, which the slow corner needs. A search session in which ngspice stops one trial on a collapsed time step ("Timestep too small") fails as a whole, and the table is run once more with the step limit halved from 2 ps to 1 ps. A second collapse fails the job, and the JSON report gives each search's step limit (`max_step_ps`). A search job is named after the arc, table, start and part (`_row`, `_column3`, with `_held` for the held start and `_checked` for a side state that is only checked), so every part runs again on its own.

### 3.1 Stimulus and start state

Every characterisation deck but a held start of recovery and removal (section 3.2) starts from `uic` with `.ic` on every net, because the operating point does not converge on the extracted flops. In a sequential cell's delay, constraint and pulse-width decks the start state is then clocked in before anything is measured. A `.ic` alone leaves a floating stack node at the rail it was given, where a real cycle leaves it at the charge of its last connection. On DFFHQNx1 that node sits in the data input stage, and with it at the `.ic` rail the D-falling hold at 320 ps of D slew, 160 ps of clock slew and 0.72 fF came out at 21.2 ps against 25.6 ps with the state clocked in. The table below gives the clock-in preamble of those decks. Times are those of the 50 % points, and every preamble edge is a 10 ps ramp.

| Step | Time | Inputs |
|---|---|---|
| Start | 0 | clock at its resting level (idle for a flop, closed for a latch or clock gate), data at levels that store the wanted state, asynchronous pins at the level the arc starts from; `.ic` from the switch-level state that this cycle stores |
| Clock cycle | 40 ps and 120 ps | the clock leaves its resting level and returns, which stores the state |
| Clock start level | 160 ps | only when the arc starts with the clock at its other level |
| Other inputs | 40 ps after the last clock edge | every other input takes the level the arc starts from |
| Measured edges | from 100 ps after the last preamble edge | the related and constrained edges of the point |

The data levels for the cycle are the arc's own when they store the wanted state, and otherwise the first vector that does at switch level from every stored state. The output is checked 2 to 5 ps before the measured edges. One that is more than 1 % of the swing from its start rail is still settling from the preamble (a clock gate's output follows the clock, and an asynchronous pin moved in the preamble forces the output), so the measured edges are moved 100 ps later, then 200 and 400 ps more, at most three times. A point whose output is then more than 10 % from its start rail fails the job.

### 3.2 Definitions

The table below gives the definitions needed to reproduce a number of the written Liberty and of the JSON report.

| Figure | Definition |
|---|---|
| Input edge | straight ramp whose 10 to 90 % time is the index slew, so the whole swing lasts slew / 0.8 |
| Delay | 50 % of the related pin's measured edge to the last 50 % crossing of the output in its final direction |
| Transition | last crossings of the output's 10 and 90 % levels |
| Load | the index load for delay tables; every constraint and pulse-width point is searched at one index load and checked at the other six (section 3.4), and the table holds the largest bound over the seven |
| Constraint offset | time between the 50 % points of the constrained edge and the clock edge, positive when the data edge leads the clock for setup and trails it for hold |
| Push-out reference | the same delay at the far-pass offset, (constrained slew + related slew) / 1.6 + 100 ps, from the clock's capturing edge for a flop or clock gate and from the data edge for a latch's setup; for a pulse width, a pulse slew / 0.8 + 400 ps wide; measured at every point, and every guided trial line names it (`ref`) |
| Excursion | largest departure of the output from its start rail between 5 ps before the first measured edge and the window's end, for a latch's hold and where a clock gate stays off |
| Window end | after the last measured ramp ends, (1 + f) times the largest delay plus 1.25 times the largest transition of the cell's own delay tables at the point's two slews (linear between grid slews) and its load, plus 50 ps, rounded up to a whole ps; the output must be within 10 % of its expected rail there, and a far-pass reference that is not fails the job as a window too short |
| Setting load and side state | the load, start (clocked or held) and full `when` of the search whose bound is the written value; within one start it is the last load whose failed check raised the value, or the searched load where no check failed; a tie between starts goes to the clocked one, and between conditions to the condition whose `when` comes first among the arc's conditions, whatever its load; `CELL.setters.json` holds it for every written point |
| Bound | least passing offset above the greatest failing one, closed to 0.1 ps |
| Pulse width | time between the 50 % crossings of a pulse whose two edges have the index slew |
| Runt point | a pulse width below slew (10/90 % thresholds), where the pulse is a triangle that peaks at (width + ramp) / (2 ramp) of the swing with ramp = slew / 0.8 and never reaches the upper slew threshold |
| Side state | an input outside the arc is at the level of the arc's `when`; an arc whose condition leaves a pin free is searched at the first level of it and checked at the others, and holds the worst over them; asynchronous pins are held off |

A constraint table has no load axis, and a bound moves with the load the output drives, in either sense. A latch's setup, judged on the data-to-output push-out, grows with load, a flop's hold with D falling shrinks, and a flop's high clock pulse peaks between the smallest and the largest load. OpenSTA 3.1.0 looks a table with a third axis (`related_out_total_output_net_capacitance`) up at its smallest load whatever the output carries, so no third axis is written. The table holds the worst over the seven index loads, up to the output's `max_capacitance` of 46.08 fF.

The kit's own x2 cells (DFFLQNx2 and DLLx2) carry a load index of 1.44 to 92.16 fF and a `max_capacitance` of 92.16 fF. This library does not follow them: every cell is written on the kit header's index of 0.72 to 46.08 fF with a `max_capacitance` of 46.08 fF, which is the range its constraint values are searched and proved over.

An asynchronous pin that an arc starts asserted (recovery, removal, and a clear or preset with the other pin asserted) stays asserted through the clock-in cycle, as it does while a clock runs during reset. Asserting it only after the cycle left a node of DFFASRHQNx1 charged otherwise. Its RESETN recovery at 320 ps of RESETN slew and 160 ps of clock slew then came out at -58.9 ps, where direct runs with RESETN held low through the cycle found -48.2 ps. The clock-to-output delay at -58.9 ps was 104.6 ps one way and 124.7 ps the other, with the same 95.1 ps reference.

A reset held long with the clock stopped leaves the same node elsewhere again. Recovery and removal are therefore also searched from a held start, with no clock-in cycle and every input at its level from the operating point on, which converges because the asserted pin forces the state. Each table holds the worst of the clocked and the held starts, each searched and checked at every index load. The RESETN removal of DFFASRHQNx1 `when "D * SETN"` at 20 ps of RESETN slew, 40 ps of clock slew and 0.72 fF is 31.6 ps clocked and 34.3 ps held, and its recovery -27.3 ps clocked and -30.1 ps held, so removal takes the held bound and recovery the clocked one. The held start is never a power-up ramp, because a node of the reset stack charged at power-up settles only by leakage, far more slowly than a measurement lasts.

The pulse width table keeps the measured boundary at a runt point, because a width raised to a floor could never fail just outside it in a direct run. The JSON report lists the runt points of every pulse-width table with the peak level in volts.

Results are cached in `build/cache` under the SHA-256 of the deck with its includes expanded, the `.spiceinit` and `ngspice -v`. A failed run is never cached.

### 3.3 Load study

The load of a table's first search was chosen from fine direct runs of the 50 points of `tests/cases/direct_runs.txt` at all seven index loads, each bisected to 0.1 ps on the push-out criterion at every side state. The table below gives the points of DFFHQNx1 and DHLx1, two or more for each of their arc classes with one in the last slew interval. Each bound is the largest over side states, in ps, and the largest of a row is in bold. `reports/load_study_tt.md` holds all 50 points and the method. The run was `python3 -m olarcfinder.check.verify lib/olarcfinder_tt.lib --points tests/cases/direct_runs.txt --fine --load 0.72,1.44,2.88,5.76,11.52,23.04,46.08 --json build/study/fine_7loads.json` on the library of release 0.2, on 2026-12-20 on the 8-core machine, and the study was read by `python3 -m olarcfinder.check.loadstudy reports/load_study_tt.json`, the run's output as committed.

| Point | 0.72 fF | 1.44 fF | 2.88 fF | 5.76 fF | 11.52 fF | 23.04 fF | 46.08 fF | Largest | Searched loads give | Short by |
|---|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx1 D setup_rising rise at 30/70 | **4.9** | 4.8 | 4.6 | 4.4 | 4.3 | 4.0 | 4.0 | 4.9 | 4.9 | 0.00 |
| DFFHQNx1 D setup_rising fall at 250/200 | **-4.7** | -5.1 | -5.6 | -6.3 | -7.2 | -8.1 | -8.8 | -4.7 | -4.7 | 0.00 |
| DFFHQNx1 D hold_rising rise at 250/200 | **-7.0** | **-7.0** | **-7.0** | -7.1 | -7.2 | -7.4 | -7.5 | -7.0 | -7.0 | 0.00 |
| DFFHQNx1 D hold_rising fall at 30/70 | **23.2** | 23.0 | 22.8 | 22.4 | 21.9 | 21.3 | 20.6 | 23.2 | 23.2 | 0.00 |
| DHLx1 D setup_falling rise at 30/70 | -12.1 | -11.1 | -10.0 | **-9.3** | -10.0 | -11.6 | -12.9 | -9.3 | -9.3 | 0.00 |
| DHLx1 D setup_falling fall at 250/200 | 26.4 | 28.6 | 32.4 | 36.9 | **39.2** | 37.0 | 31.7 | 39.2 | 39.2 | 0.00 |
| DHLx1 D hold_falling rise at 250/200 | **13.9** | 12.8 | 11.3 | 9.8 | 9.9 | 9.9 | 10.0 | 13.9 | 13.9 | 0.00 |
| DHLx1 D hold_falling fall at 30/70 | **-6.3** | -7.2 | -8.6 | -10.3 | -10.4 | -10.4 | -10.4 | -6.3 | -6.3 | 0.00 |
| DFFHQNx1 CLK min_pulse_width rise when D at 30 | 39.1 | 40.0 | 44.6 | 49.9 | **50.9** | 45.4 | 38.5 | 50.9 | 50.9 | 0.00 |
| DFFHQNx1 CLK min_pulse_width fall when !D at 250 | **79.5** | **79.5** | **79.5** | **79.5** | **79.5** | **79.5** | **79.5** | 79.5 | 79.5 | 0.00 |
| DHLx1 CLK min_pulse_width rise when D at 30 | 27.6 | 27.5 | 27.7 | **27.8** | 27.6 | 27.1 | 26.8 | 27.8 | 27.8 | 0.00 |
| DHLx1 CLK min_pulse_width rise when !D at 250 | 87.8 | 88.2 | **88.3** | 87.8 | 86.8 | 86.8 | 84.3 | 88.3 | 88.3 | 0.00 |

The bound is largest at 0.72 fF at most studied points of every arc class: setup 7 of 13, hold 13 of 13, recovery 3 of 4, removal 4 of 4 and pulse width 7 of 16 (`loadstudy.first_loads`, held against `measure.FIRST_LOAD` by a test). The first point of every table is therefore searched at 0.72 fF, and each later point at the load that set the point before it in its row or column. The other loads are checked (section 3.4), so a bound that peaks elsewhere, as the latch setups and several pulse widths above do, raises the value there. Release 0.2 searched every point in full at the five loads 0.72, 2.88, 5.76, 11.52 and 23.04 fF instead, the least set that came within 0.5 ps of the largest over all seven at every studied point.

### 3.4 Search

A constraint or pulse-width table is searched in fixed parts. The first row (the first constrained slew, every related slew) is one job. When it is done, each related slew's column is a job of its own, which starts from the row's point at that slew. A pulse-width table has one slew axis and is one job. The chain of points that one session walks is 7 long, against 49 for a whole table, and which worker finishes first never changes a value, so two clean builds of one commit write the same library.

Each point is searched at one load and checked at the other six, in index order, inside its own job. The steps below give one point.

1. The point is searched at the load that set the point before it in the chain, or at the first load of section 3.3 for the first point of a row. Push-out is searched first, then pass-fail, and both brackets close to 0.1 ps. The least passing offsets are the two candidates.
2. At each other index load the far-pass reference is run again (none for an excursion table), then one trial 0.1 ps outside the push-out candidate. A second trial 0.1 ps outside the pass-fail candidate follows where that candidate lies lower and the first trial captured. Where the two candidates are equal, the first trial checks both. A trial that passes shows that the bound at that load lies at most 0.1 ps above the candidate, because a trial further out passes wherever one further in does.
3. A trial that fails is a verified fail at that load. A search of that criterion runs there from it, seeded like any search, and its bound becomes the candidate. A pass-fail search there steps up from the failed check by 0.1 ps, 0.1 ps again and then doubling steps until its first capture, because in a build of the CI sample made before the step was added (`python3 -m olarcfinder characterize DFFHQNx1 DHLx1` on 2026-12-21), the pass-fail bound of the 455 such searches lay a median 0.25 ps above the failed check, and 0.51 ps at the third quartile, while the capture above it lay 5 ps away. The loads checked before need no second trial, because the candidate only rises.
4. The written value is the final push-out candidate, the largest bound over the seven loads to 0.1 ps. Its setter is the load that gave it, and the next point of the chain is searched there.

A point's report gives the search bound only at the loads where a search ran, and nothing at a load where a check passed. The JSON report counts the failed checks of every table. A `when` that leaves a pin free is treated the same way: its first side state is searched as above, and every point of each other side state is checked at all seven loads against the first one's candidates, with a search wherever a check fails. A point of such a side state whose checks all pass has no value of its own, because its bound lies at most 0.1 ps above the searched side state's, and the written value is the largest over the side states that have one. Recovery and removal run the same steps from the clocked and from the held start.

The search steers by a law of the value that the criterion judges, fitted to the trials already run. For a delay it is the metastability law d = a - tau ln(x - x0), where x is the offset and x0 the offset at which the cell stops capturing. The same form serves the excursion tables (a latch's hold and removal, and a clock gate held off), with the peak excursion in volts in place of d. Their law has a tau in volts, fitted in the same way. Tau is carried from the neighbouring point, so two captured trials fix a and x0, and one captured trial fixes them with the neighbour's gap between its two bounds. The push-out estimate solves the law for the criterion's limit (1 + f times the reference delay, or f times the swing), and the pass-fail estimate is x0. The table below gives how each trial's offset is chosen.

| Trial | Offset |
|---|---|
| First of a point | the push-out bound extrapolated linearly in slew from the two previous points of the chain, or the previous bound where there is only one |
| First pass-fail trial | the push-out bound less the neighbour's gap, scaled by the neighbour's delay slope at its bound over this point's |
| Estimate inside the verified bracket | the estimate, or 0.1 ps from the verified end when the estimate lies within 0.08 ps of it |
| Estimate outside the bracket, or two trials that have not halved it | bisection of the bracket; a single closing trial before is exempt |
| One side not yet verified | the estimate, held within a reach of 4 ps from the verified side that doubles each trial, and at least 0.1 ps from that side for the first two trials, then 0.2, 0.4 ps and so on; the law from one capture only while the last two captures rise towards the limit |
| Point with no neighbour (the first of a row) | far-fail end, then bisection |

A delay table's reference is the delay at the far-pass offset, run at every point and at every load that the point runs at. The reference drifts with the data slew, because the far-pass offset grows with it. On the RESETN recovery of DFFASRHQNx1 `when "D * SETN"` at 0.72 fF and 20 ps of clock slew it falls from 60.46 ps at 10 ps of RESETN slew to 60.17 ps at 320 ps, and a reference reused down a column moved that table's bounds by up to 0.83 ps, so no reference is reused. An excursion table has no reference and checks its far-pass end only at the first point of a row. A search stops, and fails its job, after 8 doubled reaches or 60 trials at one load. Every trial line names its load index (`load`), its phase (0 reference or far-pass check, 1 push-out search, 2 pass-fail search, 3 push-out check, 4 pass-fail check) and its step (0 reference, 1 first estimate, 2 law, 3 closing, 4 bisection, 5 reach, 6 far-fail end, 7 and 8 the two checks, 9 a step up from a failed pass-fail check), with the law's value (`value`) and the reference it was judged against (`ref`). The closing line of a point gives both candidates, the setting load and the figures the next point starts from.

A column's seed, and each point's candidates when another side state is checked against it, are read from the raw trial lines by `olarcfinder.measure.seeds`, apart from the bound picker. The push-out candidate is the least push-out pass at the searched load, raised to the least pass found at each load whose push-out check failed, and the pass-fail candidate follows the same rule over every trial's capture. The slope and tau come from the setting load's push-out pass and fail with x0 at the greatest miss there, and tau is kept when it lies between 0.1 and 100 ps (0.1 mV and 1 V for an excursion), else carried from the point before. The session carries the same figures from point to point and prints them on each point's closing line. Each trial line prints the law's value and its excess over the criterion's limit, and the seed is fitted on the excess, because six printed digits of a 150 ps delay hide the 0.1 ps steps that tau is fitted on. A test holds the seed equal to the session's figures on a flop setup row and on a latch setup row whose checks fail at heavier loads, and a test after `make sample` holds the picker's bounds and setting loads equal to the seed function's on every point of the sample. A change to the picker therefore leaves every deck and cache entry as it was. `make cachecheck` runs after `make sample`. It applies the planted hold-bound fault, and then a test patch that makes the picker take the failing side of every bracket (`tests/cases/picker_fail_side.patch`), each to a copy, rebuilds the sample there from the first build's cache with an ngspice that fails any run it is asked for, and fails on a cache miss. It also bisects one DFFHQNx1 setup point with the direct runs at a load where it was searched and at one where it was only checked, as the second simulation of the per-load report.

### 3.5 Index points

The kit's slew index doubles at every step (5 to 320 ps), and a constraint or pulse-width bound can bow between two of its points by more than the 2 ps that the direct runs allow. After the kit's grid of every such table is searched, the table gains index values where its bound needs them. Every figure below is read from the raw bounds of `olarcfinder.measure.seeds` (the least verified push-out pass, raised at each load whose check failed), never from the bound picker, and the grid of a table is shared by all its side states, starts and worst-of members.

1. The midpoint error of every interval is estimated from the written table as h^2 / 8 times the second derivative, which is taken as twice the second divided difference over the interval and one neighbour (the larger of the two that span it, the right one for the first interval and the left one for the last). A cell of the table has for each axis the larger estimate of its two edges on that axis, and its estimate is the sum over both axes.
2. Every cell whose estimate exceeds 0.5 ps adds the midpoint of its interval on the axis with the larger share.
3. The last interval of each axis is probed on every row and every column, a row or column added on the other axis included, because a second difference taken left of it cannot see a bend inside it. At the midpoint, one check trial a criterion is placed 0.5 ps further out than the push-out and the pass-fail values interpolated linearly between the two neighbours' raw bounds, after the far-pass reference of a delay table, at each of the two neighbours' setting loads. Every start and side state is probed, a side state only checked against the searched one's candidates, raised to its own where a failed check searched. A trial that fails adds the midpoint, ahead of the estimate's intervals. A probe is the point template of section 3.4 run only checked at those loads.
4. Each added value is searched on every row or column of the other axis, a point at a time, seeded from its neighbour at the next lower slew, and checked at the other six loads as in section 3.4. A side state only checked is checked at the added points against the searched one. The estimate and the probes of a last interval that changed are then taken again on the finer grid.
5. An axis gains at most three values in a table. A table still over 0.5 ps after that is named in the report with its estimate, and the direct runs judge it.

The midpoint of an interval is its geometric mean rounded to 0.01 ps (226.27 ps between 160 and 320 ps), the middle of the kit's doubling axis. There linear interpolation errs by 0.97 times its error at the arithmetic middle, and every added value stays off the slews of the direct runs (30, 70, 200 and 250 ps), which lie off every grid. The measured error of an added point is its raw push-out bound less the value interpolated at its slews on the grid before it was added, taken on the table of the outermost arc of the family (the worst of its conditions). A table with added values carries its own `index_1` and `index_2` and names a template of its size declared without an index (`constraint_template_10x9`), while the kit's templates keep the kit's grid. Delay and slew tables keep the kit's grid. `reports/index_points_CORNER.md` gives every table's added values, its largest estimate before and after, the measured error of each added point, and the probes and transients that it took, from `python3 -m olarcfinder.check.indexpoints_report`.

### 3.6 Layout

The package is split into four stages, each a folder of `olarcfinder/`. A module imports only its own stage and the stages above it in the table below, and `tests/test_layout.py` fails on any import that goes back up. `cli.py` at the root reads them all.

| Stage | Contents |
|---|---|
| `discover/` | kit paths, netlist reader, channel-connected components, switch-level evaluation, storage loops, classes, candidate arcs and the cell model |
| `liberty/` | the kit header and Liberty reader (`libfile`), and the Liberty writer and merge (`python3 -m olarcfinder.liberty merge`) |
| `measure/` | deck rendering, runner and cache, confirmation, searches, seeds, bound picking, runt marks and the characterisation of a cell, with the SPICE templates in `measure/decks/` |
| `check/` | the project's own checks: direct runs (`verify` and its three helper modules, with `check/decks/direct.sp`), spot, kit comparison, timed path (`check/decks/path.sp`), mapping, pulses, histograms, bench and load study |

The sources that decide a written number are every module of `discover/`, `liberty/` and `measure/` and the decks of `measure/decks/`. `make release` records their digest, and `make kept` compares it.

## 4. Cells

The brief names ASYNC_DFFHx1, a cell the kit on this machine does not contain. DFFASRHQNx1 (active-low SETN and RESETN) is the kit's asynchronous flop and takes its place.

The table below gives the six sequential cells of release 0.2 as `python3 -m olarcfinder compare --all` reports them at TT. All six are characterised at TT, and were built at SS (section 1). CI characterises DFFHQNx1 and DHLx1 at TT from an empty cache, and `signoff run` judges all six in the merged library of each committed corner at every landing.

| Cell | Class | Liberty group | Candidate arcs | Confirmed | Differences from the kit (explained) |
|---|---|---|---|---|---|
| DFFHQNx1 | flip-flop, rising | `ff`, next_state `!D` | 6 | 6 | 1 (1) |
| DFFLQNx2 | flip-flop, falling | `ff`, clocked_on `!CLK` | 6 | 6 | 1 (1) |
| DHLx1 | latch, high | `latch`, enable `CLK` | 7 | 7 | 1 (1) |
| DLLx2 | latch, low | `latch`, enable `!CLK` | 7 | 7 | 1 (1) |
| ICGx1 | clock gate, rising | `statetable`, `latch_posedge_precontrol` | 15 | 15 | 8 (8) |
| DFFASRHQNx1 | flip-flop, rising, SETN clear, RESETN preset | `ff` with clear, preset and both variables L | 39 | 39 | 21 (21) |

The three combinational cells below are characterised at TT only, so that a path can be timed with the project's own models. `compare` does not hold them against the kit, and signoff's logic, arcs and reference checks judge them with the other six.

| Cell | Function | Arcs |
|---|---|---|
| BUFx2 | `Y = A` | A to Y, positive_unate |
| INVx1 | `Y = !A` | A to Y, negative_unate |
| XOR2xp5 | `Y = (!A * B) + (A * !B)` | A to Y and B to Y, each positive_unate with the other input low and negative_unate with it high |

## 5. Measured cost

The table below gives the cost of the six sequential cells at TT with index points (section 3.5), with one search a point on the kit's grid alone (section 3.4), and with the five full searches a point of release 0.2. The index-point release is `make release CORNER=tt` of 2026-12-21 on the cache of the release before it, so every deck of the kit's grid came from the cache and its figures are those of the index points alone. For its first 80 minutes the SS grid ran on the same machine. The kit-grid figures come from `make release CORNER=tt` run earlier on 2026-12-21 from an empty cache with little else running. Both were timed by `/usr/bin/time` and read with `python3 -m olarcfinder bench`. The five-load figures are those of release 0.2 (`make release` on 2026-12-20, second run), whose cost per point counted each side state of a free pin as a point of its own.

| Figure | Index points, added to the kit's grid | One search a point, kit's grid | Five searches a point (release 0.2) |
|---|---|---|---|
| Wall time, nine cells of the release | 1 h 27 min 24 s, loaded | 54 min 48 s | 85 min 53 s for the six sequential cells, then 46 min 0 s for the columns that changed |
| CPU time | 375 min | 416 min | 678 min, then 364 min |
| Index values added, and probes | 208 values in 43 tables, 227 probes of which none failed | | |
| Transients | 50,657 of added points and 567 of probes | 58,112 | |
| Transients per written point, side states of a free pin together (mean, worst) | 33.3, 82, over 3280 points of the finer grids | 33.3, 82, over 1743 points | not counted so |
| Failed checks | 2347: setup 412, hold 1627, recovery 74, removal 84, pulse width 150, grid and added points together | 1237: setup 206, hold 817, recovery 45, removal 53, pulse width 116 | none made |
| Largest ngspice session | 21.1 MB (DFFASRHQNx1) | 21.1 MB (DFFASRHQNx1) | 21.1 MB (DFFASRHQNx1) |

The index points cost 87 % more transients than the kit's grid, against about 15 % in the plan, because the estimate exceeds 0.5 ps in every table of the kit's grid and most tables gain five or six values (design review row 100). The added points cost about as much as a grid point each, because each is searched once, seeded from its neighbour, and checked at the other six loads. The index points of each table are in `reports/index_points_tt.md`.

On the CI sample (DFFHQNx1 and DHLx1), counted by `python3 -m olarcfinder bench REPORTS --against tests/cases/bench_five_load_DFFHQNx1.json tests/cases/bench_five_load_DHLx1.json` in `reports/ci_sample_tt.md`, a written point of the finer grids takes 32.2 transients with its probes, against 32.0 on the kit's grid alone and 49.6 with five searches a point, which misses the goal of under 30 and stands in `signoff/pending`. The bench compares the values at the kit's grid points only, 406 added points having no five-load value. The five-load reports were made on 2026-12-21 by `python3 -m olarcfinder characterize DFFHQNx1 DHLx1` at commit 56a38ff, in 16 min 44 s and 113 CPU minutes. Failed checks are the excess. DFFHQNx1 takes 26.3 to 28.2 transients a point on its setup and hold tables, which fail no check, while the latch's pass-fail bound peaks at another load than its push-out bound (at 0.72 fF for DHLx1 setup, rising with load for its hold), so 896 of the sample's 918 failed checks are DHLx1's. One written value differs from the five-load one by more than 0.2 ps: DHLx1 setup with D falling at 20 ps of D slew and 320 ps of clock slew is 22.60 ps against 22.33 ps, set at 1.44 fF, a load that release 0.2 did not search.

The parts of `make check` that do not characterise were timed on the same machine. On the kit-grid library `make verify` held 50 of 50 points at all seven loads in 3 min 35 s of wall time and 27 CPU minutes, 1239 runs from an empty cache, and on the library with index points in 7 min 26 s and 28 CPU minutes while the SS release ran. At SS, `make verify CORNER=ss` held 47 of 50 points in 5 min 20 s and 40 CPU minutes (section 1). The SS grid was searched by `python3 -m olarcfinder characterize` of the six cells at SS with the kit-grid method, from 07:27 to 09:10 on 2026-12-21 while the TT index points ran beside it, and not timed by `/usr/bin/time`. The fine search behind `make histograms` (413 bisections, seven loads) took about 24 minutes from an empty cache in the load study of release 0.2.

A clean `.ci/run` of commit 8e37b42 (a fresh clone, an empty HOME, `bash .ci/run` with CI=true) on 2026-12-21 passed in 26 min 15 s of wall time and 132 CPU minutes with little else running. Its lines gave install 2 s, test 277 s (662 passed, 1 listed miss), kept 0 s, sample 725 s, cachecheck 25 s (4 passed), compare 11 s, verify 246 s (50 of 50), path 60 s and signoff 229 s (SIGNOFF PASS). A clean run of commit 359ea57, whose code is the same, took 36 min 57 s while the fine search of `make histograms` shared the machine. `.ci/run` runs the targets of `make check` one at a time and prints a line `time: make TARGET N s` after each. The table below gives the measured time of each make target on the 8-core machine. A run marked as loaded shared the machine with another run. `doc/budget.rst` sets these figures against the rows of the budget in the olarcfinder architecture, section 10 (Budgets).

| Target | Measured | Run |
|---|---|---|
| `make install` | a few seconds with the packages present | |
| `make test` | 4 min 37 s for 662 tests | the clean `.ci/run` of commit 8e37b42 |
| `make kept` | under 1 s | |
| `make sample` (DFFHQNx1 and DHLx1 at TT, one pool) | 12 min 5 s | the clean `.ci/run` of commit 8e37b42 |
| `make lib` with every cell in the cache | under a minute for the nine TT cells | `make release CORNER=tt` |
| `make cachecheck` | 25 s for its four tests, the bisection of one point at two loads among them | the clean `.ci/run` of commit 8e37b42 |
| `make compare` | 26 s from an empty cache, loaded | `python3 -m olarcfinder compare --all --root R --workers 8` on 2026-12-20 (discovery and confirmation are unchanged) |
| `make verify` | 3 min 35 s at TT | this section |
| `make corners-verify` | `make verify` once for each committed corner other than TT (none in this release) | |
| `make path` | 88 s from an empty cache, loaded, and 3 s from the cache | `python3 -m olarcfinder.check.path` on 2026-12-20 (its decks are unchanged) |
| `make signoff` | 3 min 9 s for TT with its three planted faults (160 s of it), loaded | `signoff run signoff/olarcfinder.toml` on 2026-12-21 in the working tree of this change, loaded by the fine search |
| `make histograms` | about 20 min from an empty cache | the clean `.ci/run` of commit a2547b9 |
| `make release` | TT 54 min 48 s and 416 CPU min on the kit's grid, then 1 h 27 min 24 s and 375 CPU min for its index points on that cache; SS 1 h 18 min 10 s and 532 CPU min for its index points on the cache of its grid | this section, and `doc/budget.rst`, section 2 |
