# Constraint criteria at TT

Made by `python3 -m olarcfinder characterize DFFHQNx1 DFFLQNx2 DHLx1 DLLx2 ICGx1 DFFASRHQNx1 --corner tt --workers 8 from an empty cache, on 2026-12-20 in the working tree committed with this report`. Each point carries two criteria: pass-fail (the far-pass outcome is seen) and push-out (the delay stays within 1 + f of its far-pass reference, or the excursion within f of the swing). The Liberty carries push-out. Both are the worst over the searches of the point (0.72 and 1.44 fF, and for recovery and removal a clocked and a held start).

The table below gives, for every class of constraint arc, the number of points and the push-out less pass-fail gap at the median and at its largest, over the measured conditions.

| Arc class | Cell class | Points | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|
| hold | clock gate | 196 | 3.81 | 12.06 |
| hold | flip-flop | 294 | 1.44 | 13.17 |
| hold | latch | 196 | 5.53 | 12.89 |
| min_pulse_width | clock gate | 14 | 5.54 | 20.48 |
| min_pulse_width | flip-flop | 112 | 1.30 | 18.78 |
| min_pulse_width | latch | 28 | 1.05 | 12.03 |
| recovery | flip-flop | 98 | 12.61 | 36.78 |
| removal | flip-flop | 98 | 0.03 | 12.67 |
| setup | clock gate | 196 | 2.57 | 12.42 |
| setup | flip-flop | 294 | 2.73 | 6.34 |
| setup | latch | 196 | 0.60 | 27.89 |

### DFFHQNx1

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->D setup_rising | rise | 49 | 9.73 | 7.86 | 2.24 | 5.75 |
| CLK->D setup_rising | fall | 49 | 1.50 | -2.61 | 4.08 | 5.25 |
| CLK->D hold_rising | rise | 49 | -4.69 | -5.32 | 0.62 | 2.06 |
| CLK->D hold_rising | fall | 49 | 15.78 | 11.59 | 3.47 | 11.98 |
| CLK->CLK min_pulse_width when !D | rise | 7 | 36.02 | 34.68 | 2.28 | 10.59 |
| CLK->CLK min_pulse_width when !D | fall | 7 | 36.59 | 36.40 | 0.19 | 2.18 |
| CLK->CLK min_pulse_width when D | rise | 7 | 42.51 | 41.73 | 1.09 | 9.18 |
| CLK->CLK min_pulse_width when D | fall | 7 | 34.01 | 33.95 | 0.06 | 1.09 |
| CLK->CLK min_pulse_width | rise | 7 | 42.51 | 41.73 | 1.09 | 9.18 |
| CLK->CLK min_pulse_width | fall | 7 | 36.59 | 36.40 | 0.19 | 2.18 |

### DFFLQNx2

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->D setup_falling | rise | 49 | -6.51 | -9.05 | 2.53 | 3.01 |
| CLK->D setup_falling | fall | 49 | 9.34 | 7.99 | 1.04 | 3.44 |
| CLK->D hold_falling | rise | 49 | 16.25 | 14.31 | 1.73 | 5.62 |
| CLK->D hold_falling | fall | 49 | -4.17 | -4.85 | 0.68 | 2.25 |
| CLK->CLK min_pulse_width when !D | rise | 7 | 34.55 | 34.42 | 0.12 | 0.69 |
| CLK->CLK min_pulse_width when !D | fall | 7 | 53.54 | 53.54 | 0.00 | 7.93 |
| CLK->CLK min_pulse_width when D | rise | 7 | 34.01 | 33.95 | 0.06 | 0.50 |
| CLK->CLK min_pulse_width when D | fall | 7 | 51.04 | 51.04 | 0.00 | 6.50 |
| CLK->CLK min_pulse_width | rise | 7 | 34.55 | 34.42 | 0.12 | 0.50 |
| CLK->CLK min_pulse_width | fall | 7 | 53.54 | 53.54 | 0.00 | 7.93 |

### DHLx1

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->D setup_falling | rise | 49 | -0.14 | -2.46 | 2.38 | 3.66 |
| CLK->D setup_falling | fall | 49 | 20.85 | 15.58 | 0.81 | 27.89 |
| CLK->D hold_falling | rise | 49 | 4.53 | 2.74 | 2.10 | 5.45 |
| CLK->D hold_falling | fall | 49 | -9.65 | -14.47 | 5.90 | 11.21 |
| CLK->CLK min_pulse_width when !D | rise | 7 | 36.51 | 35.20 | 1.31 | 12.03 |
| CLK->CLK min_pulse_width when D | rise | 7 | 31.67 | 30.05 | 1.63 | 9.88 |
| CLK->CLK min_pulse_width | rise | 7 | 36.51 | 35.20 | 1.31 | 12.03 |

### DLLx2

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->D setup_rising | rise | 49 | 22.12 | 17.74 | 0.00 | 23.19 |
| CLK->D setup_rising | fall | 49 | 11.43 | 11.43 | 0.00 | 0.00 |
| CLK->D hold_rising | rise | 49 | -11.60 | -16.87 | 5.81 | 11.25 |
| CLK->D hold_rising | fall | 49 | -2.21 | -9.80 | 6.92 | 12.89 |
| CLK->CLK min_pulse_width when !D | fall | 7 | 35.12 | 35.12 | 0.00 | 5.81 |
| CLK->CLK min_pulse_width when D | fall | 7 | 37.25 | 36.42 | 0.83 | 9.58 |
| CLK->CLK min_pulse_width | fall | 7 | 37.25 | 36.42 | 0.83 | 9.58 |

### ICGx1

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->ENA setup_rising when !SE | rise | 49 | 63.66 | 57.75 | 5.69 | 12.32 |
| CLK->ENA setup_rising when !SE | fall | 49 | 39.49 | 39.49 | 0.00 | 0.00 |
| CLK->ENA setup_rising | rise | 49 | 63.66 | 57.75 | 5.69 | 12.32 |
| CLK->ENA setup_rising | fall | 49 | 39.49 | 39.49 | 0.00 | 0.00 |
| CLK->ENA hold_rising when !SE | rise | 49 | -57.46 | -57.69 | 0.04 | 0.50 |
| CLK->ENA hold_rising when !SE | fall | 49 | -31.28 | -39.40 | 8.89 | 12.06 |
| CLK->ENA hold_rising | rise | 49 | -57.46 | -57.69 | 0.04 | 0.50 |
| CLK->ENA hold_rising | fall | 49 | -31.28 | -39.40 | 8.89 | 12.06 |
| CLK->SE setup_rising when !ENA | rise | 49 | 65.69 | 60.11 | 5.67 | 12.42 |
| CLK->SE setup_rising when !ENA | fall | 49 | 38.34 | 38.34 | 0.00 | 0.00 |
| CLK->SE setup_rising | rise | 49 | 65.69 | 60.11 | 5.67 | 12.42 |
| CLK->SE setup_rising | fall | 49 | 38.34 | 38.34 | 0.00 | 0.00 |
| CLK->SE hold_rising when !ENA | rise | 49 | -59.79 | -60.04 | 0.02 | 0.48 |
| CLK->SE hold_rising when !ENA | fall | 49 | -30.12 | -38.31 | 8.88 | 11.90 |
| CLK->SE hold_rising | rise | 49 | -59.79 | -60.04 | 0.02 | 0.48 |
| CLK->SE hold_rising | fall | 49 | -30.12 | -38.31 | 8.88 | 11.90 |
| CLK->CLK min_pulse_width when !ENA * !SE | fall | 7 | 26.42 | 26.42 | 0.00 | 10.06 |
| CLK->CLK min_pulse_width when !ENA * SE | fall | 7 | 44.14 | 38.04 | 6.09 | 20.48 |
| CLK->CLK min_pulse_width when ENA | fall | 7 | 44.29 | 38.11 | 6.19 | 20.41 |
| CLK->CLK min_pulse_width | fall | 7 | 44.29 | 38.11 | 6.19 | 20.41 |

### DFFASRHQNx1

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->D setup_rising when RESETN * SETN | rise | 49 | 15.09 | 11.28 | 3.56 | 6.34 |
| CLK->D setup_rising when RESETN * SETN | fall | 49 | 3.56 | -1.90 | 5.14 | 5.89 |
| CLK->D setup_rising | rise | 49 | 15.09 | 11.28 | 3.56 | 6.34 |
| CLK->D setup_rising | fall | 49 | 3.56 | -1.90 | 5.14 | 5.89 |
| CLK->D hold_rising when RESETN * SETN | rise | 49 | -7.64 | -8.33 | 0.63 | 1.88 |
| CLK->D hold_rising when RESETN * SETN | fall | 49 | 17.15 | 12.65 | 3.64 | 13.17 |
| CLK->D hold_rising | rise | 49 | -7.64 | -8.33 | 0.63 | 1.88 |
| CLK->D hold_rising | fall | 49 | 17.15 | 12.65 | 3.64 | 13.17 |
| CLK->CLK min_pulse_width when !D * RESETN * SETN | rise | 7 | 39.67 | 38.38 | 1.98 | 11.31 |
| CLK->CLK min_pulse_width when !D * RESETN * SETN | fall | 7 | 38.57 | 38.21 | 0.36 | 3.37 |
| CLK->CLK min_pulse_width when D * RESETN * SETN | rise | 7 | 47.27 | 46.38 | 1.02 | 9.64 |
| CLK->CLK min_pulse_width when D * RESETN * SETN | fall | 7 | 38.46 | 38.09 | 0.37 | 3.76 |
| CLK->CLK min_pulse_width | rise | 7 | 47.27 | 46.38 | 1.02 | 9.64 |
| CLK->CLK min_pulse_width | fall | 7 | 38.57 | 38.21 | 0.36 | 3.37 |
| CLK->SETN recovery_rising when !D * RESETN | rise | 49 | -12.39 | -28.36 | 15.94 | 36.78 |
| CLK->SETN recovery_rising | rise | 49 | -12.39 | -28.36 | 15.94 | 36.78 |
| CLK->SETN removal_rising when !D * RESETN | rise | 49 | 29.68 | 29.68 | 0.00 | 0.00 |
| CLK->SETN removal_rising | rise | 49 | 29.68 | 29.68 | 0.00 | 0.00 |
| SETN->SETN min_pulse_width when !CLK * !D * RESETN | fall | 7 | 45.92 | 40.07 | 5.85 | 18.78 |
| SETN->SETN min_pulse_width when !CLK * D * RESETN | fall | 7 | 46.34 | 40.71 | 5.63 | 18.75 |
| SETN->SETN min_pulse_width when CLK * RESETN | fall | 7 | 48.98 | 48.98 | 0.00 | 9.51 |
| SETN->SETN min_pulse_width | fall | 7 | 48.98 | 48.98 | 0.00 | 9.51 |
| CLK->RESETN recovery_rising when D * SETN | rise | 49 | -26.55 | -35.55 | 5.72 | 17.01 |
| CLK->RESETN recovery_rising | rise | 49 | -26.55 | -35.55 | 5.72 | 17.01 |
| CLK->RESETN removal_rising when D * SETN | rise | 49 | 43.49 | 41.68 | 0.25 | 12.67 |
| CLK->RESETN removal_rising | rise | 49 | 43.49 | 41.68 | 0.25 | 12.67 |
| RESETN->RESETN min_pulse_width when !CLK * !D * SETN | fall | 7 | 38.81 | 37.31 | 1.50 | 7.97 |
| RESETN->RESETN min_pulse_width when !CLK * D * SETN | fall | 7 | 38.86 | 37.33 | 1.53 | 7.97 |
| RESETN->RESETN min_pulse_width when CLK * SETN | fall | 7 | 38.89 | 35.76 | 3.13 | 13.41 |
| RESETN->RESETN min_pulse_width | fall | 7 | 38.89 | 37.33 | 2.12 | 7.97 |
