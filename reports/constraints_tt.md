# Constraint criteria at TT

Made by `make release CORNER=tt on 2026-12-21 from an empty cache (one search a point, checked at the other loads), six cells at TT, in the working tree committed with this report`. Each point carries two criteria: pass-fail (the far-pass outcome is seen) and push-out (the delay stays within 1 + f of its far-pass reference, or the excursion within f of the swing). The Liberty carries push-out. Both are the worst over the index loads of the point, and for recovery and removal over a clocked and a held start.

The table below gives, for every class of constraint arc, the number of points and the push-out less pass-fail gap at the median and at its largest, over the measured conditions.

| Arc class | Cell class | Points | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|
| hold | clock gate | 196 | 3.80 | 12.07 |
| hold | flip-flop | 294 | 1.48 | 13.12 |
| hold | latch | 196 | 4.15 | 9.66 |
| min_pulse_width | clock gate | 14 | 5.73 | 20.45 |
| min_pulse_width | flip-flop | 112 | 2.58 | 18.87 |
| min_pulse_width | latch | 28 | 4.43 | 12.10 |
| recovery | flip-flop | 98 | 12.64 | 36.67 |
| removal | flip-flop | 98 | 0.03 | 12.08 |
| setup | clock gate | 196 | 2.55 | 12.41 |
| setup | flip-flop | 294 | 2.72 | 6.29 |
| setup | latch | 196 | 5.21 | 27.85 |

### DFFHQNx1

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->D setup_rising | rise | 49 | 9.72 | 7.85 | 2.24 | 5.70 |
| CLK->D setup_rising | fall | 49 | 1.53 | -2.60 | 4.07 | 5.25 |
| CLK->D hold_rising | rise | 49 | -4.68 | -5.23 | 0.60 | 2.13 |
| CLK->D hold_rising | fall | 49 | 15.75 | 11.63 | 3.45 | 11.97 |
| CLK->CLK min_pulse_width when !D | rise | 7 | 36.56 | 34.66 | 3.43 | 10.57 |
| CLK->CLK min_pulse_width when !D | fall | 7 | 36.59 | 36.37 | 0.23 | 2.18 |
| CLK->CLK min_pulse_width when D | rise | 7 | 52.89 | 41.79 | 11.34 | 12.73 |
| CLK->CLK min_pulse_width when D | fall | 7 | 34.07 | 33.97 | 0.10 | 1.09 |
| CLK->CLK min_pulse_width | rise | 7 | 52.89 | 41.79 | 11.34 | 12.73 |
| CLK->CLK min_pulse_width | fall | 7 | 36.59 | 36.37 | 0.23 | 2.18 |

### DFFLQNx2

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->D setup_falling | rise | 49 | -6.54 | -9.05 | 2.53 | 3.01 |
| CLK->D setup_falling | fall | 49 | 9.33 | 7.99 | 1.02 | 3.42 |
| CLK->D hold_falling | rise | 49 | 16.27 | 14.29 | 1.76 | 5.70 |
| CLK->D hold_falling | fall | 49 | -4.10 | -4.88 | 0.66 | 2.23 |
| CLK->CLK min_pulse_width when !D | rise | 7 | 34.59 | 34.49 | 0.10 | 0.69 |
| CLK->CLK min_pulse_width when !D | fall | 7 | 56.81 | 53.53 | 3.27 | 9.45 |
| CLK->CLK min_pulse_width when D | rise | 7 | 34.02 | 33.93 | 0.09 | 0.50 |
| CLK->CLK min_pulse_width when D | fall | 7 | 51.04 | 51.04 | 0.00 | 6.55 |
| CLK->CLK min_pulse_width | rise | 7 | 34.59 | 34.49 | 0.10 | 0.50 |
| CLK->CLK min_pulse_width | fall | 7 | 56.81 | 53.53 | 3.27 | 9.45 |

### DHLx1

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->D setup_falling | rise | 49 | 1.79 | -2.44 | 4.23 | 5.29 |
| CLK->D setup_falling | fall | 49 | 24.96 | 15.60 | 6.32 | 27.85 |
| CLK->D hold_falling | rise | 49 | 4.57 | 2.92 | 1.84 | 4.57 |
| CLK->D hold_falling | fall | 49 | -9.70 | -13.53 | 4.96 | 9.66 |
| CLK->CLK min_pulse_width when !D | rise | 7 | 38.66 | 35.23 | 4.52 | 12.10 |
| CLK->CLK min_pulse_width when D | rise | 7 | 31.71 | 29.96 | 2.40 | 9.88 |
| CLK->CLK min_pulse_width | rise | 7 | 38.66 | 35.23 | 4.52 | 12.10 |

### DLLx2

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->D setup_rising | rise | 49 | 27.14 | 17.69 | 8.89 | 23.15 |
| CLK->D setup_rising | fall | 49 | 16.12 | 11.38 | 3.80 | 5.88 |
| CLK->D hold_rising | rise | 49 | -11.62 | -15.55 | 4.04 | 8.14 |
| CLK->D hold_rising | fall | 49 | -2.19 | -7.22 | 4.66 | 9.04 |
| CLK->CLK min_pulse_width when !D | fall | 7 | 36.86 | 35.07 | 3.47 | 5.88 |
| CLK->CLK min_pulse_width when D | fall | 7 | 41.21 | 36.45 | 6.76 | 9.98 |
| CLK->CLK min_pulse_width | fall | 7 | 41.21 | 36.45 | 4.76 | 9.98 |

### ICGx1

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->ENA setup_rising when !SE | rise | 49 | 63.60 | 57.72 | 5.71 | 12.38 |
| CLK->ENA setup_rising when !SE | fall | 49 | 39.50 | 39.50 | 0.00 | 0.00 |
| CLK->ENA setup_rising | rise | 49 | 63.60 | 57.72 | 5.71 | 12.38 |
| CLK->ENA setup_rising | fall | 49 | 39.50 | 39.50 | 0.00 | 0.00 |
| CLK->ENA hold_rising when !SE | rise | 49 | -57.44 | -57.70 | 0.03 | 0.52 |
| CLK->ENA hold_rising when !SE | fall | 49 | -31.30 | -39.37 | 8.89 | 12.07 |
| CLK->ENA hold_rising | rise | 49 | -57.44 | -57.70 | 0.03 | 0.52 |
| CLK->ENA hold_rising | fall | 49 | -31.30 | -39.37 | 8.89 | 12.07 |
| CLK->SE setup_rising when !ENA | rise | 49 | 65.71 | 60.11 | 5.70 | 12.41 |
| CLK->SE setup_rising when !ENA | fall | 49 | 38.34 | 38.34 | 0.00 | 0.00 |
| CLK->SE setup_rising | rise | 49 | 65.71 | 60.11 | 5.70 | 12.41 |
| CLK->SE setup_rising | fall | 49 | 38.34 | 38.34 | 0.00 | 0.00 |
| CLK->SE hold_rising when !ENA | rise | 49 | -59.82 | -60.07 | 0.00 | 0.53 |
| CLK->SE hold_rising when !ENA | fall | 49 | -30.09 | -38.29 | 8.85 | 11.89 |
| CLK->SE hold_rising | rise | 49 | -59.82 | -60.07 | 0.00 | 0.53 |
| CLK->SE hold_rising | fall | 49 | -30.09 | -38.29 | 8.85 | 11.89 |
| CLK->CLK min_pulse_width when !ENA * !SE | fall | 7 | 26.42 | 26.42 | 0.00 | 10.30 |
| CLK->CLK min_pulse_width when !ENA * SE | fall | 7 | 44.15 | 38.02 | 6.14 | 20.45 |
| CLK->CLK min_pulse_width when ENA | fall | 7 | 44.16 | 38.05 | 6.11 | 20.45 |
| CLK->CLK min_pulse_width | fall | 7 | 44.16 | 38.05 | 6.11 | 20.45 |

### DFFASRHQNx1

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->D setup_rising when RESETN * SETN | rise | 49 | 15.12 | 11.31 | 3.55 | 6.29 |
| CLK->D setup_rising when RESETN * SETN | fall | 49 | 3.63 | -1.98 | 5.08 | 5.84 |
| CLK->D setup_rising | rise | 49 | 15.12 | 11.31 | 3.55 | 6.29 |
| CLK->D setup_rising | fall | 49 | 3.63 | -1.98 | 5.08 | 5.84 |
| CLK->D hold_rising when RESETN * SETN | rise | 49 | -7.55 | -8.32 | 0.64 | 1.85 |
| CLK->D hold_rising when RESETN * SETN | fall | 49 | 17.20 | 12.67 | 3.60 | 13.12 |
| CLK->D hold_rising | rise | 49 | -7.55 | -8.32 | 0.64 | 1.85 |
| CLK->D hold_rising | fall | 49 | 17.20 | 12.67 | 3.60 | 13.12 |
| CLK->CLK min_pulse_width when !D * RESETN * SETN | rise | 7 | 40.55 | 38.39 | 3.71 | 11.27 |
| CLK->CLK min_pulse_width when !D * RESETN * SETN | fall | 7 | 38.56 | 38.18 | 0.38 | 3.37 |
| CLK->CLK min_pulse_width when D * RESETN * SETN | rise | 7 | 54.12 | 46.41 | 7.20 | 11.45 |
| CLK->CLK min_pulse_width when D * RESETN * SETN | fall | 7 | 38.38 | 38.03 | 0.35 | 3.76 |
| CLK->CLK min_pulse_width | rise | 7 | 54.12 | 46.41 | 7.20 | 11.45 |
| CLK->CLK min_pulse_width | fall | 7 | 38.56 | 38.18 | 0.38 | 3.37 |
| CLK->SETN recovery_rising when !D * RESETN | rise | 49 | -12.34 | -28.39 | 15.85 | 36.67 |
| CLK->SETN recovery_rising | rise | 49 | -12.34 | -28.39 | 15.85 | 36.67 |
| CLK->SETN removal_rising when !D * RESETN | rise | 49 | 29.68 | 29.68 | 0.00 | 0.00 |
| CLK->SETN removal_rising | rise | 49 | 29.68 | 29.68 | 0.00 | 0.00 |
| SETN->SETN min_pulse_width when !CLK * !D * RESETN | fall | 7 | 48.02 | 40.08 | 7.94 | 18.87 |
| SETN->SETN min_pulse_width when !CLK * D * RESETN | fall | 7 | 48.09 | 40.76 | 7.33 | 18.82 |
| SETN->SETN min_pulse_width when CLK * RESETN | fall | 7 | 55.91 | 48.98 | 6.93 | 18.95 |
| SETN->SETN min_pulse_width | fall | 7 | 55.91 | 48.98 | 6.93 | 18.95 |
| CLK->RESETN recovery_rising when D * SETN | rise | 49 | -26.41 | -35.60 | 5.63 | 17.55 |
| CLK->RESETN recovery_rising | rise | 49 | -26.41 | -35.60 | 5.63 | 17.55 |
| CLK->RESETN removal_rising when D * SETN | rise | 49 | 43.50 | 41.61 | 0.22 | 12.08 |
| CLK->RESETN removal_rising | rise | 49 | 43.50 | 41.61 | 0.22 | 12.08 |
| RESETN->RESETN min_pulse_width when !CLK * !D * SETN | fall | 7 | 38.83 | 37.34 | 1.49 | 7.91 |
| RESETN->RESETN min_pulse_width when !CLK * D * SETN | fall | 7 | 38.82 | 37.31 | 1.52 | 7.90 |
| RESETN->RESETN min_pulse_width when CLK * SETN | fall | 7 | 38.91 | 35.78 | 3.14 | 13.40 |
| RESETN->RESETN min_pulse_width | fall | 7 | 38.91 | 37.34 | 2.21 | 7.90 |
