# Load study at TT

A constraint or pulse-width bound moves with the load on the cell's output, and a Liberty constraint table has no load axis that OpenSTA uses, so every written value is the worst over the loads that the output's `max_capacitance` of 46.08 fF allows. The searches cannot run at all seven index loads within the budget, so the loads they run at were chosen from the bounds below.

## 1. Method

The bounds are fine direct runs (`olarcfinder/check/verify.py` and `olarcfinder/check/decks/direct.sp`, which share no code with the characterisation): each point, load and side state is bisected to 0.1 ps on the push-out criterion with f = 0.10, and a row gives the largest bound over the side states at each load. The points are the 50 of `tests/cases/direct_runs.txt`, at least two for every arc class of the six cells, among them every arc class of DFFHQNx1 and DHLx1, all off the slew grid in each axis and half of them in its last interval. The bound of a direct run does not depend on the library it reads, which only gives the written column of the command's own output. The runs were made on 2026-12-20 on the 8-core machine, in the working tree that became the commit holding this file, with the library of release 0.2 (`lib/olarcfinder_tt.lib` as it stood before this commit).

The set of search loads is the least one whose largest bound comes within 0.5 ps of the largest over all seven loads at every studied point, the one with the smallest worst shortfall among sets of that size. It was chosen by `python3 -m olarcfinder.check.loadstudy reports/load_study_tt.json`, the run's output as committed beside this file, which also printed the table below.

## 2. Bounds at every index load

Bounds in ps, the largest over side states at each load; the largest of a row is in bold. Run: `python3 -m olarcfinder.check.verify lib/olarcfinder_tt.lib --points tests/cases/direct_runs.txt --fine --load 0.72,1.44,2.88,5.76,11.52,23.04,46.08 --json build/study/fine_7loads.json --root build --workers 8`.

| Point | 0.72 fF | 1.44 fF | 2.88 fF | 5.76 fF | 11.52 fF | 23.04 fF | 46.08 fF | Largest | Searched loads give | Short by |
|---|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx1 D setup_rising rise at 30/70 | **4.9** | 4.8 | 4.6 | 4.4 | 4.3 | 4.0 | 4.0 | 4.9 | 4.9 | 0.00 |
| DFFHQNx1 D setup_rising fall at 250/200 | **-4.7** | -5.1 | -5.6 | -6.3 | -7.2 | -8.1 | -8.8 | -4.7 | -4.7 | 0.00 |
| DFFHQNx1 D hold_rising rise at 250/200 | **-7.0** | **-7.0** | **-7.0** | -7.1 | -7.2 | -7.4 | -7.5 | -7.0 | -7.0 | 0.00 |
| DFFHQNx1 D hold_rising fall at 30/70 | **23.2** | 23.0 | 22.8 | 22.4 | 21.9 | 21.3 | 20.6 | 23.2 | 23.2 | 0.00 |
| DFFLQNx2 D setup_falling rise at 250/200 | **-19.9** | -20.1 | -20.5 | -20.8 | -21.2 | -21.6 | -22.1 | -19.9 | -19.9 | 0.00 |
| DFFLQNx2 D setup_falling fall at 30/70 | **4.1** | **4.1** | 4.0 | 4.0 | 3.8 | 3.7 | 3.6 | 4.1 | 4.1 | 0.00 |
| DFFLQNx2 D hold_falling rise at 30/70 | **25.2** | 25.2 | 25.1 | 24.9 | 24.7 | 24.4 | 24.0 | 25.2 | 25.2 | 0.00 |
| DFFLQNx2 D hold_falling fall at 250/200 | **-4.0** | **-4.0** | **-4.0** | -4.1 | -4.1 | -4.2 | -4.3 | -4.0 | -4.0 | 0.00 |
| DFFASRHQNx1 D setup_rising rise at 250/200 | **16.7** | 16.6 | 16.4 | 16.2 | 16.0 | 15.7 | 15.5 | 16.7 | 16.7 | 0.00 |
| DFFASRHQNx1 D hold_rising fall when RESETN * SETN at 30/70 | **25.0** | 24.9 | 24.7 | 24.4 | 23.9 | 23.2 | 22.4 | 25.0 | 25.0 | 0.00 |
| DHLx1 D setup_falling rise at 30/70 | -12.1 | -11.1 | -10.0 | **-9.3** | -10.0 | -11.6 | -12.9 | -9.3 | -9.3 | 0.00 |
| DHLx1 D setup_falling fall at 250/200 | 26.4 | 28.6 | 32.4 | 36.9 | **39.2** | 37.0 | 31.7 | 39.2 | 39.2 | 0.00 |
| DHLx1 D hold_falling rise at 250/200 | **13.9** | 12.8 | 11.3 | 9.8 | 9.9 | 9.9 | 10.0 | 13.9 | 13.9 | 0.00 |
| DHLx1 D hold_falling fall at 30/70 | **-6.3** | -7.2 | -8.6 | -10.3 | -10.4 | -10.4 | -10.4 | -6.3 | -6.3 | 0.00 |
| DLLx2 D setup_rising rise at 250/200 | 34.1 | 33.1 | 35.8 | 39.4 | 43.8 | **46.8** | 44.0 | 46.8 | 46.8 | 0.00 |
| DLLx2 D setup_rising fall at 30/70 | 0.3 | -0.8 | 0.9 | 2.7 | 4.0 | **4.4** | 3.0 | 4.4 | 4.4 | 0.00 |
| DLLx2 D hold_rising rise at 30/70 | **-8.7** | -9.1 | -9.9 | -11.1 | -12.3 | -12.2 | -12.2 | -8.7 | -8.7 | 0.00 |
| DLLx2 D hold_rising fall at 250/200 | **-5.9** | -6.7 | -8.2 | -10.2 | -12.7 | -12.7 | -12.5 | -5.9 | -5.9 | 0.00 |
| ICGx1 ENA setup_rising rise when !SE at 30/70 | **59.4** | 59.2 | 58.7 | 57.8 | 56.6 | 55.3 | 54.7 | 59.4 | 59.4 | 0.00 |
| ICGx1 ENA setup_rising fall SE=0 at 250/200 | 66.6 | 66.6 | 66.6 | 66.6 | 66.6 | 66.7 | **66.8** | 66.8 | 66.7 | 0.09 |
| ICGx1 ENA hold_rising rise when !SE at 250/200 | **-102.3** | **-102.3** | **-102.3** | **-102.3** | **-102.3** | -102.4 | -102.4 | -102.3 | -102.3 | 0.00 |
| ICGx1 ENA hold_rising fall SE=0 at 30/70 | **-26.8** | -26.9 | -27.2 | -27.8 | -28.6 | -29.8 | -32.1 | -26.8 | -26.8 | 0.00 |
| ICGx1 SE setup_rising rise when !ENA at 250/200 | **114.7** | 114.4 | 113.6 | 112.4 | 110.7 | 108.3 | 106.5 | 114.7 | 114.7 | 0.00 |
| ICGx1 SE setup_rising fall ENA=0 at 30/70 | 33.8 | 33.8 | 33.8 | 33.8 | 33.8 | 33.9 | **34.0** | 34.0 | 33.9 | 0.08 |
| ICGx1 SE hold_rising rise when !ENA at 30/70 | **-54.8** | **-54.8** | **-54.8** | **-54.8** | **-54.8** | **-54.8** | -54.9 | -54.8 | -54.8 | 0.00 |
| ICGx1 SE hold_rising fall ENA=0 at 250/200 | **-52.5** | -52.6 | -52.9 | -53.4 | -54.4 | -55.8 | -58.1 | -52.5 | -52.5 | 0.00 |
| DFFASRHQNx1 SETN recovery_rising rise when !D * RESETN at 30/70 | **-24.8** | -25.3 | -26.1 | -27.4 | -29.2 | -31.7 | -34.6 | -24.8 | -24.8 | 0.00 |
| DFFASRHQNx1 SETN recovery_rising rise D=0 at 250/200 | **-11.4** | -11.5 | -12.0 | -13.1 | -15.5 | -19.9 | -26.6 | -11.4 | -11.4 | 0.00 |
| DFFASRHQNx1 SETN removal_rising rise when !D * RESETN at 250/200 | **37.0** | **37.0** | **37.0** | **37.0** | **37.0** | 36.9 | 36.9 | 37.0 | 37.0 | 0.00 |
| DFFASRHQNx1 SETN removal_rising rise D=0 at 30/70 | **39.0** | **39.0** | **39.0** | **39.0** | **39.0** | 38.9 | 38.9 | 39.0 | 39.0 | 0.00 |
| DFFASRHQNx1 RESETN recovery_rising rise when D * SETN at 250/200 | -53.6 | -53.2 | **-53.1** | **-53.1** | -54.5 | -56.9 | -60.3 | -53.1 | -53.1 | 0.00 |
| DFFASRHQNx1 RESETN recovery_rising rise D=1 at 30/70 | **-35.1** | -35.2 | -35.4 | -35.9 | -36.5 | -37.4 | -38.4 | -35.1 | -35.1 | 0.00 |
| DFFASRHQNx1 RESETN removal_rising rise when D * SETN at 30/70 | **43.0** | 42.9 | 42.8 | 42.8 | 42.8 | 42.8 | 42.8 | 43.0 | 43.0 | 0.00 |
| DFFASRHQNx1 RESETN removal_rising rise D=1 at 250/200 | **80.5** | 78.8 | 77.1 | 75.9 | 75.6 | 75.6 | 75.6 | 80.5 | 80.5 | 0.00 |
| DFFHQNx1 CLK min_pulse_width rise when D at 30 | 39.1 | 40.0 | 44.6 | 49.9 | **50.9** | 45.4 | 38.5 | 50.9 | 50.9 | 0.00 |
| DFFHQNx1 CLK min_pulse_width fall when !D at 250 | **79.5** | **79.5** | **79.5** | **79.5** | **79.5** | **79.5** | **79.5** | 79.5 | 79.5 | 0.00 |
| DFFLQNx2 CLK min_pulse_width rise when !D at 250 | **76.4** | **76.4** | **76.4** | **76.4** | **76.4** | **76.4** | **76.4** | 76.4 | 76.4 | 0.00 |
| DFFLQNx2 CLK min_pulse_width fall when D at 30 | **49.2** | 46.4 | 47.9 | 48.4 | 47.5 | 46.2 | 44.8 | 49.2 | 49.2 | 0.00 |
| DHLx1 CLK min_pulse_width rise when D at 30 | 27.6 | 27.5 | 27.7 | **27.8** | 27.6 | 27.1 | 26.8 | 27.8 | 27.8 | 0.00 |
| DHLx1 CLK min_pulse_width rise when !D at 250 | 87.8 | 88.2 | **88.3** | 87.8 | 86.8 | 86.8 | 84.3 | 88.3 | 88.3 | 0.00 |
| DLLx2 CLK min_pulse_width fall when !D at 30 | 32.2 | 31.5 | 32.3 | 33.3 | 34.0 | **34.3** | 33.5 | 34.3 | 34.3 | 0.00 |
| DLLx2 CLK min_pulse_width fall when D at 250 | 88.9 | 89.4 | **89.8** | **89.8** | 89.2 | 89.6 | **89.8** | 89.8 | 89.8 | 0.00 |
| ICGx1 CLK min_pulse_width fall when ENA at 30 | **39.3** | 38.9 | 38.1 | 37.1 | 35.9 | 34.9 | 34.2 | 39.3 | 39.3 | 0.00 |
| ICGx1 CLK min_pulse_width fall when !ENA * !SE at 250 | 58.9 | 61.9 | **62.8** | 61.2 | 58.8 | 55.9 | 53.8 | 62.8 | 62.8 | 0.00 |
| DFFASRHQNx1 CLK min_pulse_width rise when D * RESETN * SETN at 250 | 97.8 | 98.0 | 98.3 | 98.8 | **100.3** | 100.2 | 97.6 | 100.3 | 100.3 | 0.00 |
| DFFASRHQNx1 CLK min_pulse_width fall when !D * RESETN * SETN at 30 | **34.6** | 34.5 | 34.5 | 34.4 | 34.3 | 34.2 | 34.1 | 34.6 | 34.6 | 0.00 |
| DFFASRHQNx1 SETN min_pulse_width fall when !CLK * D * RESETN at 250 | 100.3 | 103.1 | **103.6** | 102.8 | 100.7 | 96.7 | 91.3 | 103.6 | 103.6 | 0.00 |
| DFFASRHQNx1 SETN min_pulse_width fall when !CLK * !D * RESETN at 30 | 38.5 | 40.7 | 42.3 | **43.0** | 42.3 | 40.3 | 37.7 | 43.0 | 43.0 | 0.00 |
| DFFASRHQNx1 RESETN min_pulse_width fall when !CLK * !D * SETN at 30 | **34.3** | **34.3** | 34.2 | 34.0 | 33.7 | 33.5 | 33.2 | 34.3 | 34.3 | 0.00 |
| DFFASRHQNx1 RESETN min_pulse_width fall when !CLK * D * SETN at 250 | **96.0** | 95.9 | 95.6 | 95.0 | 93.8 | 92.2 | 90.6 | 96.0 | 96.0 | 0.00 |

Searched loads 0.72, 2.88, 5.76, 11.52, 23.04 fF: the worst shortfall is 0.09 ps (ICGx1 ENA setup_rising fall SE=0 at 250/200), against a limit of 0.5 ps.


No set of four loads comes within 0.5 ps: the DHLx1 setup with D rising at 30 and 70 ps peaks at 5.76 fF and the DFFASRHQNx1 SETN pulse at 30 ps too, the DLLx2 setups at 23.04 fF, the DHLx1 setup with D falling, the DFFHQNx1 high pulse and the DFFASRHQNx1 high clock pulse at 11.52 fF, and the ICGx1 low pulse and the DFFASRHQNx1 SETN pulse at 250 ps at 2.88 fF. The flop setups and holds, the recoveries and removals and most low pulses are largest at 0.72 fF.
