# Constraint criteria at TT

Made by `make release CORNER=tt on 2026-12-21 with index points, on the cache of the release before it, six cells at TT, in the working tree committed with this report`. Each point carries two criteria: pass-fail (the far-pass outcome is seen) and push-out (the delay stays within 1 + f of its far-pass reference, or the excursion within f of the swing). The Liberty carries push-out. Both are the worst over the index loads of the point, and for recovery and removal over a clocked and a held start.

The table below gives, for every class of constraint arc, the number of points and the push-out less pass-fail gap at the median and at its largest, over the measured conditions.

| Arc class | Cell class | Points | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|
| hold | clock gate | 360 | 0.33 | 12.07 |
| hold | flip-flop | 600 | 1.40 | 13.12 |
| hold | latch | 380 | 4.30 | 9.66 |
| min_pulse_width | clock gate | 20 | 5.98 | 20.45 |
| min_pulse_width | flip-flop | 160 | 2.58 | 18.87 |
| min_pulse_width | latch | 40 | 4.56 | 12.10 |
| recovery | flip-flop | 170 | 13.51 | 36.67 |
| removal | flip-flop | 180 | 0.00 | 12.08 |
| setup | clock gate | 370 | 5.26 | 12.41 |
| setup | flip-flop | 570 | 2.58 | 6.29 |
| setup | latch | 400 | 5.21 | 27.85 |

### DFFHQNx1

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->D setup_rising | rise | 100 | 9.71 | 8.00 | 1.66 | 5.70 |
| CLK->D setup_rising | fall | 90 | -0.45 | -4.56 | 4.06 | 5.25 |
| CLK->D hold_rising | rise | 100 | -4.76 | -5.31 | 0.59 | 2.13 |
| CLK->D hold_rising | fall | 100 | 19.99 | 15.01 | 4.43 | 11.97 |
| CLK->CLK min_pulse_width when !D | rise | 10 | 42.47 | 40.07 | 3.61 | 10.57 |
| CLK->CLK min_pulse_width when !D | fall | 10 | 45.60 | 45.51 | 0.09 | 2.18 |
| CLK->CLK min_pulse_width when D | rise | 10 | 57.23 | 47.23 | 11.22 | 12.73 |
| CLK->CLK min_pulse_width when D | fall | 10 | 43.28 | 43.18 | 0.10 | 1.09 |
| CLK->CLK min_pulse_width | rise | 10 | 57.23 | 47.23 | 11.22 | 12.73 |
| CLK->CLK min_pulse_width | fall | 10 | 45.60 | 45.51 | 0.09 | 2.18 |

### DFFLQNx2

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->D setup_falling | rise | 90 | -9.51 | -11.87 | 2.52 | 3.01 |
| CLK->D setup_falling | fall | 100 | 9.06 | 7.96 | 0.98 | 3.42 |
| CLK->D hold_falling | rise | 100 | 21.00 | 18.57 | 2.10 | 5.70 |
| CLK->D hold_falling | fall | 100 | -3.52 | -4.11 | 0.57 | 2.23 |
| CLK->CLK min_pulse_width when !D | rise | 10 | 43.58 | 43.53 | 0.05 | 0.69 |
| CLK->CLK min_pulse_width when !D | fall | 10 | 67.21 | 62.84 | 4.37 | 9.45 |
| CLK->CLK min_pulse_width when D | rise | 10 | 42.83 | 42.75 | 0.08 | 0.50 |
| CLK->CLK min_pulse_width when D | fall | 10 | 58.42 | 58.07 | 0.35 | 6.55 |
| CLK->CLK min_pulse_width | rise | 10 | 43.58 | 43.53 | 0.05 | 0.50 |
| CLK->CLK min_pulse_width | fall | 10 | 67.21 | 62.84 | 4.37 | 9.45 |

### DHLx1

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->D setup_falling | rise | 100 | 1.58 | -3.01 | 4.49 | 5.29 |
| CLK->D setup_falling | fall | 100 | 26.69 | 18.69 | 6.54 | 27.85 |
| CLK->D hold_falling | rise | 90 | 7.69 | 5.34 | 2.25 | 4.57 |
| CLK->D hold_falling | fall | 100 | -10.79 | -15.84 | 5.08 | 9.66 |
| CLK->CLK min_pulse_width when !D | rise | 10 | 48.40 | 44.21 | 4.56 | 12.10 |
| CLK->CLK min_pulse_width when D | rise | 10 | 40.85 | 37.74 | 3.11 | 9.88 |
| CLK->CLK min_pulse_width | rise | 10 | 48.40 | 44.21 | 4.56 | 12.10 |

### DLLx2

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->D setup_rising | rise | 100 | 30.68 | 20.78 | 9.41 | 23.15 |
| CLK->D setup_rising | fall | 100 | 18.35 | 13.83 | 3.39 | 5.88 |
| CLK->D hold_rising | rise | 100 | -13.92 | -17.91 | 4.18 | 8.14 |
| CLK->D hold_rising | fall | 90 | -2.13 | -7.33 | 4.80 | 9.04 |
| CLK->CLK min_pulse_width when !D | fall | 10 | 41.66 | 40.05 | 3.11 | 5.88 |
| CLK->CLK min_pulse_width when D | fall | 10 | 48.02 | 42.90 | 6.50 | 9.98 |
| CLK->CLK min_pulse_width | fall | 10 | 48.02 | 42.90 | 5.12 | 9.98 |

### ICGx1

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->ENA setup_rising when !SE | rise | 100 | 75.98 | 70.03 | 6.12 | 12.38 |
| CLK->ENA setup_rising when !SE | fall | 90 | 46.63 | 46.63 | 0.00 | 0.00 |
| CLK->ENA setup_rising | rise | 100 | 75.98 | 70.03 | 6.12 | 12.38 |
| CLK->ENA setup_rising | fall | 90 | 46.63 | 46.63 | 0.00 | 0.00 |
| CLK->ENA hold_rising when !SE | rise | 100 | -69.85 | -69.95 | 0.00 | 0.52 |
| CLK->ENA hold_rising when !SE | fall | 80 | -37.76 | -46.57 | 8.81 | 12.07 |
| CLK->ENA hold_rising | rise | 100 | -69.85 | -69.95 | 0.00 | 0.52 |
| CLK->ENA hold_rising | fall | 80 | -37.76 | -46.57 | 8.81 | 12.07 |
| CLK->SE setup_rising when !ENA | rise | 100 | 78.64 | 72.73 | 6.13 | 12.41 |
| CLK->SE setup_rising when !ENA | fall | 80 | 44.00 | 44.00 | 0.00 | 0.00 |
| CLK->SE setup_rising | rise | 100 | 78.64 | 72.73 | 6.13 | 12.41 |
| CLK->SE setup_rising | fall | 80 | 44.00 | 44.00 | 0.00 | 0.00 |
| CLK->SE hold_rising when !ENA | rise | 100 | -72.39 | -72.64 | 0.00 | 0.53 |
| CLK->SE hold_rising when !ENA | fall | 80 | -35.35 | -43.93 | 8.80 | 11.89 |
| CLK->SE hold_rising | rise | 100 | -72.39 | -72.64 | 0.00 | 0.53 |
| CLK->SE hold_rising | fall | 80 | -35.35 | -43.93 | 8.80 | 11.89 |
| CLK->CLK min_pulse_width when !ENA * !SE | fall | 10 | 33.85 | 31.82 | 2.02 | 10.30 |
| CLK->CLK min_pulse_width when !ENA * SE | fall | 10 | 54.98 | 47.09 | 7.89 | 20.45 |
| CLK->CLK min_pulse_width when ENA | fall | 10 | 55.00 | 47.11 | 7.89 | 20.45 |
| CLK->CLK min_pulse_width | fall | 10 | 55.00 | 47.11 | 7.89 | 20.45 |

### DFFASRHQNx1

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->D setup_rising when RESETN * SETN | rise | 100 | 14.38 | 11.46 | 2.70 | 6.29 |
| CLK->D setup_rising when RESETN * SETN | fall | 90 | 1.58 | -3.35 | 4.90 | 5.89 |
| CLK->D setup_rising | rise | 100 | 14.38 | 11.46 | 2.70 | 6.29 |
| CLK->D setup_rising | fall | 90 | 1.58 | -3.35 | 4.90 | 5.89 |
| CLK->D hold_rising when RESETN * SETN | rise | 100 | -7.90 | -8.51 | 0.59 | 1.85 |
| CLK->D hold_rising when RESETN * SETN | fall | 100 | 21.84 | 16.70 | 4.75 | 13.12 |
| CLK->D hold_rising | rise | 100 | -7.90 | -8.51 | 0.59 | 1.85 |
| CLK->D hold_rising | fall | 100 | 21.84 | 16.70 | 4.75 | 13.12 |
| CLK->CLK min_pulse_width when !D * RESETN * SETN | rise | 10 | 48.42 | 46.05 | 3.86 | 11.27 |
| CLK->CLK min_pulse_width when !D * RESETN * SETN | fall | 10 | 45.00 | 44.72 | 0.28 | 3.37 |
| CLK->CLK min_pulse_width when D * RESETN * SETN | rise | 10 | 61.23 | 53.77 | 7.66 | 11.45 |
| CLK->CLK min_pulse_width when D * RESETN * SETN | fall | 10 | 45.24 | 45.02 | 0.22 | 3.76 |
| CLK->CLK min_pulse_width | rise | 10 | 61.23 | 53.77 | 7.66 | 11.45 |
| CLK->CLK min_pulse_width | fall | 10 | 45.33 | 45.09 | 0.24 | 3.37 |
| CLK->SETN recovery_rising when !D * RESETN | rise | 90 | -13.11 | -31.27 | 16.64 | 36.67 |
| CLK->SETN recovery_rising | rise | 90 | -13.11 | -31.27 | 16.64 | 36.67 |
| CLK->SETN removal_rising when !D * RESETN | rise | 100 | 33.96 | 33.96 | 0.00 | 0.00 |
| CLK->SETN removal_rising | rise | 100 | 33.96 | 33.96 | 0.00 | 0.00 |
| SETN->SETN min_pulse_width when !CLK * !D * RESETN | fall | 10 | 59.60 | 49.35 | 10.24 | 18.87 |
| SETN->SETN min_pulse_width when !CLK * D * RESETN | fall | 10 | 59.98 | 50.13 | 9.84 | 18.82 |
| SETN->SETN min_pulse_width when CLK * RESETN | fall | 10 | 69.25 | 60.38 | 8.88 | 18.95 |
| SETN->SETN min_pulse_width | fall | 10 | 69.25 | 60.38 | 8.88 | 18.95 |
| CLK->RESETN recovery_rising when D * SETN | rise | 80 | -33.34 | -42.11 | 6.28 | 17.55 |
| CLK->RESETN recovery_rising | rise | 80 | -33.34 | -42.11 | 6.28 | 17.55 |
| CLK->RESETN removal_rising when D * SETN | rise | 80 | 49.46 | 47.04 | 0.36 | 12.08 |
| CLK->RESETN removal_rising | rise | 80 | 49.46 | 47.04 | 0.36 | 12.08 |
| RESETN->RESETN min_pulse_width when !CLK * !D * SETN | fall | 10 | 49.77 | 47.54 | 2.23 | 7.91 |
| RESETN->RESETN min_pulse_width when !CLK * D * SETN | fall | 10 | 49.77 | 47.52 | 2.26 | 7.90 |
| RESETN->RESETN min_pulse_width when CLK * SETN | fall | 10 | 48.14 | 43.51 | 4.63 | 13.40 |
| RESETN->RESETN min_pulse_width | fall | 10 | 49.77 | 47.54 | 2.39 | 7.90 |
