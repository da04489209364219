# Constraint criteria at TT

Made by `python3 -m olarcfinder characterize DFFHQNx1 DFFLQNx2 DHLx1 DLLx2 ICGx1 DFFASRHQNx1 --corner tt --workers 8 from an empty cache, then make release for the one table that ran again at half the step limit, on 2026-12-20 in the working tree committed with this report`. Each point carries two criteria: pass-fail (the far-pass outcome is seen) and push-out (the delay stays within 1 + f of its far-pass reference, or the excursion within f of the swing). The Liberty carries push-out. Both are the worst over the searches of the point (every search load, and for recovery and removal a clocked and a held start).

The table below gives, for every class of constraint arc, the number of points and the push-out less pass-fail gap at the median and at its largest, over the measured conditions.

| Arc class | Cell class | Points | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|
| hold | clock gate | 196 | 3.81 | 12.06 |
| hold | flip-flop | 294 | 1.43 | 13.11 |
| hold | latch | 196 | 4.19 | 9.71 |
| min_pulse_width | clock gate | 14 | 5.68 | 20.44 |
| min_pulse_width | flip-flop | 112 | 2.56 | 19.01 |
| min_pulse_width | latch | 28 | 4.46 | 12.16 |
| recovery | flip-flop | 98 | 12.62 | 36.74 |
| removal | flip-flop | 98 | 0.03 | 12.05 |
| setup | clock gate | 196 | 2.58 | 12.38 |
| setup | flip-flop | 294 | 2.73 | 6.31 |
| setup | latch | 196 | 5.21 | 27.89 |

### DFFHQNx1

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->D setup_rising | rise | 49 | 9.73 | 7.88 | 2.25 | 5.73 |
| CLK->D setup_rising | fall | 49 | 1.50 | -2.60 | 4.07 | 5.25 |
| CLK->D hold_rising | rise | 49 | -4.69 | -5.26 | 0.59 | 2.06 |
| CLK->D hold_rising | fall | 49 | 15.78 | 11.63 | 3.47 | 11.96 |
| CLK->CLK min_pulse_width when !D | rise | 7 | 36.54 | 34.68 | 3.48 | 10.59 |
| CLK->CLK min_pulse_width when !D | fall | 7 | 36.59 | 36.41 | 0.18 | 2.18 |
| CLK->CLK min_pulse_width when D | rise | 7 | 52.86 | 41.73 | 11.34 | 12.78 |
| CLK->CLK min_pulse_width when D | fall | 7 | 34.05 | 33.95 | 0.10 | 1.09 |
| CLK->CLK min_pulse_width | rise | 7 | 52.86 | 41.73 | 11.34 | 12.78 |
| CLK->CLK min_pulse_width | fall | 7 | 36.59 | 36.41 | 0.18 | 2.18 |

### DFFLQNx2

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->D setup_falling | rise | 49 | -6.51 | -9.04 | 2.53 | 3.01 |
| CLK->D setup_falling | fall | 49 | 9.34 | 7.99 | 1.04 | 3.41 |
| CLK->D hold_falling | rise | 49 | 16.25 | 14.31 | 1.74 | 5.61 |
| CLK->D hold_falling | fall | 49 | -4.17 | -4.83 | 0.63 | 2.24 |
| CLK->CLK min_pulse_width when !D | rise | 7 | 34.57 | 34.47 | 0.10 | 0.69 |
| CLK->CLK min_pulse_width when !D | fall | 7 | 56.73 | 53.54 | 3.19 | 9.61 |
| CLK->CLK min_pulse_width when D | rise | 7 | 34.01 | 33.95 | 0.06 | 0.50 |
| CLK->CLK min_pulse_width when D | fall | 7 | 51.04 | 51.04 | 0.00 | 6.50 |
| CLK->CLK min_pulse_width | rise | 7 | 34.57 | 34.47 | 0.10 | 0.50 |
| CLK->CLK min_pulse_width | fall | 7 | 56.73 | 53.54 | 3.19 | 9.61 |

### DHLx1

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->D setup_falling | rise | 49 | 1.85 | -2.40 | 4.25 | 5.33 |
| CLK->D setup_falling | fall | 49 | 24.88 | 15.58 | 6.32 | 27.89 |
| CLK->D hold_falling | rise | 49 | 4.53 | 3.00 | 1.80 | 4.62 |
| CLK->D hold_falling | fall | 49 | -9.65 | -13.56 | 4.92 | 9.71 |
| CLK->CLK min_pulse_width when !D | rise | 7 | 38.57 | 35.20 | 4.56 | 12.16 |
| CLK->CLK min_pulse_width when D | rise | 7 | 31.67 | 30.05 | 2.48 | 9.88 |
| CLK->CLK min_pulse_width | rise | 7 | 38.57 | 35.20 | 4.56 | 12.16 |

### DLLx2

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->D setup_rising | rise | 49 | 27.17 | 17.74 | 8.87 | 23.19 |
| CLK->D setup_rising | fall | 49 | 16.15 | 11.43 | 3.86 | 5.86 |
| CLK->D hold_rising | rise | 49 | -11.60 | -15.60 | 4.17 | 8.41 |
| CLK->D hold_rising | fall | 49 | -2.21 | -7.32 | 4.65 | 9.14 |
| CLK->CLK min_pulse_width when !D | fall | 7 | 36.92 | 35.12 | 3.42 | 5.81 |
| CLK->CLK min_pulse_width when D | fall | 7 | 41.16 | 36.42 | 6.80 | 10.16 |
| CLK->CLK min_pulse_width | fall | 7 | 41.16 | 36.42 | 4.74 | 10.16 |

### ICGx1

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->ENA setup_rising when !SE | rise | 49 | 63.66 | 57.83 | 5.67 | 12.33 |
| CLK->ENA setup_rising when !SE | fall | 49 | 39.50 | 39.50 | 0.00 | 0.05 |
| CLK->ENA setup_rising | rise | 49 | 63.66 | 57.83 | 5.67 | 12.33 |
| CLK->ENA setup_rising | fall | 49 | 39.50 | 39.50 | 0.00 | 0.05 |
| CLK->ENA hold_rising when !SE | rise | 49 | -57.46 | -57.68 | 0.01 | 0.50 |
| CLK->ENA hold_rising when !SE | fall | 49 | -31.28 | -39.40 | 8.89 | 12.06 |
| CLK->ENA hold_rising | rise | 49 | -57.46 | -57.68 | 0.01 | 0.50 |
| CLK->ENA hold_rising | fall | 49 | -31.28 | -39.40 | 8.89 | 12.06 |
| CLK->SE setup_rising when !ENA | rise | 49 | 65.69 | 60.16 | 5.66 | 12.38 |
| CLK->SE setup_rising when !ENA | fall | 49 | 38.40 | 38.40 | 0.00 | 0.00 |
| CLK->SE setup_rising | rise | 49 | 65.69 | 60.16 | 5.66 | 12.38 |
| CLK->SE setup_rising | fall | 49 | 38.40 | 38.40 | 0.00 | 0.00 |
| CLK->SE hold_rising when !ENA | rise | 49 | -59.79 | -60.04 | 0.02 | 0.49 |
| CLK->SE hold_rising when !ENA | fall | 49 | -30.12 | -38.28 | 8.86 | 11.91 |
| CLK->SE hold_rising | rise | 49 | -59.79 | -60.04 | 0.02 | 0.49 |
| CLK->SE hold_rising | fall | 49 | -30.12 | -38.28 | 8.86 | 11.91 |
| CLK->CLK min_pulse_width when !ENA * !SE | fall | 7 | 26.48 | 26.42 | 0.06 | 10.22 |
| CLK->CLK min_pulse_width when !ENA * SE | fall | 7 | 44.14 | 38.04 | 6.09 | 20.44 |
| CLK->CLK min_pulse_width when ENA | fall | 7 | 44.29 | 38.11 | 6.19 | 20.41 |
| CLK->CLK min_pulse_width | fall | 7 | 44.29 | 38.11 | 6.19 | 20.41 |

### DFFASRHQNx1

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->D setup_rising when RESETN * SETN | rise | 49 | 15.09 | 11.28 | 3.55 | 6.31 |
| CLK->D setup_rising when RESETN * SETN | fall | 49 | 3.56 | -1.93 | 5.10 | 5.90 |
| CLK->D setup_rising | rise | 49 | 15.09 | 11.28 | 3.55 | 6.31 |
| CLK->D setup_rising | fall | 49 | 3.56 | -1.93 | 5.10 | 5.90 |
| CLK->D hold_rising when RESETN * SETN | rise | 49 | -7.64 | -8.28 | 0.60 | 1.82 |
| CLK->D hold_rising when RESETN * SETN | fall | 49 | 17.15 | 12.65 | 3.65 | 13.11 |
| CLK->D hold_rising | rise | 49 | -7.64 | -8.28 | 0.60 | 1.82 |
| CLK->D hold_rising | fall | 49 | 17.15 | 12.65 | 3.65 | 13.11 |
| CLK->CLK min_pulse_width when !D * RESETN * SETN | rise | 7 | 40.53 | 38.38 | 3.78 | 11.31 |
| CLK->CLK min_pulse_width when !D * RESETN * SETN | fall | 7 | 38.57 | 38.22 | 0.35 | 3.37 |
| CLK->CLK min_pulse_width when D * RESETN * SETN | rise | 7 | 54.13 | 46.38 | 7.23 | 11.42 |
| CLK->CLK min_pulse_width when D * RESETN * SETN | fall | 7 | 38.46 | 38.09 | 0.37 | 3.76 |
| CLK->CLK min_pulse_width | rise | 7 | 54.13 | 46.38 | 7.23 | 11.42 |
| CLK->CLK min_pulse_width | fall | 7 | 38.57 | 38.22 | 0.35 | 3.37 |
| CLK->SETN recovery_rising when !D * RESETN | rise | 49 | -12.39 | -28.36 | 15.89 | 36.74 |
| CLK->SETN recovery_rising | rise | 49 | -12.39 | -28.36 | 15.89 | 36.74 |
| CLK->SETN removal_rising when !D * RESETN | rise | 49 | 29.68 | 29.68 | 0.00 | 0.00 |
| CLK->SETN removal_rising | rise | 49 | 29.68 | 29.68 | 0.00 | 0.00 |
| SETN->SETN min_pulse_width when !CLK * !D * RESETN | fall | 7 | 47.99 | 40.07 | 7.92 | 19.01 |
| SETN->SETN min_pulse_width when !CLK * D * RESETN | fall | 7 | 48.11 | 40.71 | 7.40 | 18.88 |
| SETN->SETN min_pulse_width when CLK * RESETN | fall | 7 | 55.93 | 48.98 | 6.95 | 18.94 |
| SETN->SETN min_pulse_width | fall | 7 | 55.93 | 48.98 | 6.95 | 18.94 |
| CLK->RESETN recovery_rising when D * SETN | rise | 49 | -26.42 | -35.59 | 5.66 | 17.49 |
| CLK->RESETN recovery_rising | rise | 49 | -26.42 | -35.59 | 5.66 | 17.49 |
| CLK->RESETN removal_rising when D * SETN | rise | 49 | 43.49 | 41.63 | 0.18 | 12.05 |
| CLK->RESETN removal_rising | rise | 49 | 43.49 | 41.63 | 0.18 | 12.05 |
| RESETN->RESETN min_pulse_width when !CLK * !D * SETN | fall | 7 | 38.81 | 37.31 | 1.50 | 7.97 |
| RESETN->RESETN min_pulse_width when !CLK * D * SETN | fall | 7 | 38.83 | 37.33 | 1.50 | 7.97 |
| RESETN->RESETN min_pulse_width when CLK * SETN | fall | 7 | 38.95 | 35.76 | 3.19 | 13.47 |
| RESETN->RESETN min_pulse_width | fall | 7 | 38.95 | 37.33 | 2.21 | 7.97 |
