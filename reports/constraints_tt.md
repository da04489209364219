# Constraint criteria at TT

Made by `make release on 2026-12-20 (the model-guided search, six cells at TT, second run of README section 5), in the working tree committed with this report`. Each point carries two criteria: pass-fail (the far-pass outcome is seen) and push-out (the delay stays within 1 + f of its far-pass reference, or the excursion within f of the swing). The Liberty carries push-out. Both are the worst over the searches of the point (every search load, and for recovery and removal a clocked and a held start).

The table below gives, for every class of constraint arc, the number of points and the push-out less pass-fail gap at the median and at its largest, over the measured conditions.

| Arc class | Cell class | Points | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|
| hold | clock gate | 196 | 3.80 | 12.02 |
| hold | flip-flop | 294 | 1.43 | 13.11 |
| hold | latch | 196 | 4.18 | 9.71 |
| min_pulse_width | clock gate | 14 | 5.68 | 20.40 |
| min_pulse_width | flip-flop | 112 | 2.57 | 18.89 |
| min_pulse_width | latch | 28 | 4.43 | 12.14 |
| recovery | flip-flop | 98 | 12.63 | 36.67 |
| removal | flip-flop | 98 | 0.02 | 12.10 |
| setup | clock gate | 196 | 2.57 | 12.34 |
| setup | flip-flop | 294 | 2.68 | 6.22 |
| setup | latch | 196 | 5.22 | 27.86 |

### DFFHQNx1

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->D setup_rising | rise | 49 | 9.72 | 7.89 | 2.14 | 5.70 |
| CLK->D setup_rising | fall | 49 | 1.53 | -2.56 | 4.03 | 5.25 |
| CLK->D hold_rising | rise | 49 | -4.68 | -5.23 | 0.58 | 2.07 |
| CLK->D hold_rising | fall | 49 | 15.75 | 11.64 | 3.44 | 11.91 |
| CLK->CLK min_pulse_width when !D | rise | 7 | 36.57 | 34.68 | 3.51 | 10.64 |
| CLK->CLK min_pulse_width when !D | fall | 7 | 36.61 | 36.43 | 0.18 | 2.18 |
| CLK->CLK min_pulse_width when D | rise | 7 | 52.89 | 41.73 | 11.26 | 12.78 |
| CLK->CLK min_pulse_width when D | fall | 7 | 34.07 | 34.00 | 0.09 | 1.09 |
| CLK->CLK min_pulse_width | rise | 7 | 52.89 | 41.73 | 11.26 | 12.78 |
| CLK->CLK min_pulse_width | fall | 7 | 36.61 | 36.43 | 0.18 | 2.18 |

### DFFLQNx2

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->D setup_falling | rise | 49 | -6.54 | -9.00 | 2.49 | 3.01 |
| CLK->D setup_falling | fall | 49 | 9.33 | 7.99 | 0.98 | 3.39 |
| CLK->D hold_falling | rise | 49 | 16.27 | 14.32 | 1.74 | 5.62 |
| CLK->D hold_falling | fall | 49 | -4.10 | -4.78 | 0.63 | 2.21 |
| CLK->CLK min_pulse_width when !D | rise | 7 | 34.59 | 34.50 | 0.08 | 0.69 |
| CLK->CLK min_pulse_width when !D | fall | 7 | 56.77 | 53.54 | 3.22 | 9.63 |
| CLK->CLK min_pulse_width when D | rise | 7 | 34.02 | 33.96 | 0.06 | 0.50 |
| CLK->CLK min_pulse_width when D | fall | 7 | 51.04 | 51.04 | 0.00 | 6.55 |
| CLK->CLK min_pulse_width | rise | 7 | 34.59 | 34.50 | 0.08 | 0.50 |
| CLK->CLK min_pulse_width | fall | 7 | 56.77 | 53.54 | 3.22 | 9.63 |

### DHLx1

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->D setup_falling | rise | 49 | 1.85 | -2.40 | 4.30 | 5.36 |
| CLK->D setup_falling | fall | 49 | 24.87 | 15.59 | 6.30 | 27.86 |
| CLK->D hold_falling | rise | 49 | 4.52 | 3.00 | 1.83 | 4.56 |
| CLK->D hold_falling | fall | 49 | -9.63 | -13.56 | 4.93 | 9.71 |
| CLK->CLK min_pulse_width when !D | rise | 7 | 38.62 | 35.20 | 4.51 | 12.14 |
| CLK->CLK min_pulse_width when D | rise | 7 | 31.72 | 30.07 | 2.48 | 9.91 |
| CLK->CLK min_pulse_width | rise | 7 | 38.62 | 35.20 | 4.51 | 12.14 |

### DLLx2

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->D setup_rising | rise | 49 | 27.16 | 17.70 | 8.86 | 23.24 |
| CLK->D setup_rising | fall | 49 | 16.20 | 11.43 | 3.93 | 5.91 |
| CLK->D hold_rising | rise | 49 | -11.56 | -15.60 | 4.17 | 8.42 |
| CLK->D hold_rising | fall | 49 | -2.16 | -7.32 | 4.63 | 9.12 |
| CLK->CLK min_pulse_width when !D | fall | 7 | 36.86 | 35.12 | 3.44 | 5.89 |
| CLK->CLK min_pulse_width when D | fall | 7 | 41.25 | 36.42 | 6.74 | 10.15 |
| CLK->CLK min_pulse_width | fall | 7 | 41.25 | 36.42 | 4.83 | 10.15 |

### ICGx1

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->ENA setup_rising when !SE | rise | 49 | 63.60 | 57.82 | 5.66 | 12.32 |
| CLK->ENA setup_rising when !SE | fall | 49 | 39.50 | 39.50 | 0.00 | 0.05 |
| CLK->ENA setup_rising | rise | 49 | 63.60 | 57.82 | 5.66 | 12.32 |
| CLK->ENA setup_rising | fall | 49 | 39.50 | 39.50 | 0.00 | 0.05 |
| CLK->ENA hold_rising when !SE | rise | 49 | -57.44 | -57.68 | 0.02 | 0.48 |
| CLK->ENA hold_rising when !SE | fall | 49 | -31.30 | -39.37 | 8.85 | 12.02 |
| CLK->ENA hold_rising | rise | 49 | -57.44 | -57.68 | 0.02 | 0.48 |
| CLK->ENA hold_rising | fall | 49 | -31.30 | -39.37 | 8.85 | 12.02 |
| CLK->SE setup_rising when !ENA | rise | 49 | 65.71 | 60.18 | 5.65 | 12.34 |
| CLK->SE setup_rising when !ENA | fall | 49 | 38.40 | 38.40 | 0.00 | 0.00 |
| CLK->SE setup_rising | rise | 49 | 65.71 | 60.18 | 5.65 | 12.34 |
| CLK->SE setup_rising | fall | 49 | 38.40 | 38.40 | 0.00 | 0.00 |
| CLK->SE hold_rising when !ENA | rise | 49 | -59.82 | -60.02 | 0.00 | 0.52 |
| CLK->SE hold_rising when !ENA | fall | 49 | -30.09 | -38.28 | 8.84 | 11.83 |
| CLK->SE hold_rising | rise | 49 | -59.82 | -60.02 | 0.00 | 0.52 |
| CLK->SE hold_rising | fall | 49 | -30.09 | -38.28 | 8.84 | 11.83 |
| CLK->CLK min_pulse_width when !ENA * !SE | fall | 7 | 26.53 | 26.43 | 0.10 | 10.21 |
| CLK->CLK min_pulse_width when !ENA * SE | fall | 7 | 44.15 | 38.07 | 6.09 | 20.40 |
| CLK->CLK min_pulse_width when ENA | fall | 7 | 44.23 | 38.15 | 6.08 | 20.37 |
| CLK->CLK min_pulse_width | fall | 7 | 44.23 | 38.15 | 6.08 | 20.37 |

### DFFASRHQNx1

The table below gives the median of each criterion over the table's points, with f = 0.1.

| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |
|---|---|---|---|---|---|---|
| CLK->D setup_rising when RESETN * SETN | rise | 49 | 15.12 | 11.34 | 3.54 | 6.22 |
| CLK->D setup_rising when RESETN * SETN | fall | 49 | 3.63 | -1.92 | 5.08 | 5.81 |
| CLK->D setup_rising | rise | 49 | 15.12 | 11.34 | 3.54 | 6.22 |
| CLK->D setup_rising | fall | 49 | 3.63 | -1.92 | 5.08 | 5.81 |
| CLK->D hold_rising when RESETN * SETN | rise | 49 | -7.55 | -8.30 | 0.60 | 1.81 |
| CLK->D hold_rising when RESETN * SETN | fall | 49 | 17.20 | 12.67 | 3.60 | 13.11 |
| CLK->D hold_rising | rise | 49 | -7.55 | -8.30 | 0.60 | 1.81 |
| CLK->D hold_rising | fall | 49 | 17.20 | 12.67 | 3.60 | 13.11 |
| CLK->CLK min_pulse_width when !D * RESETN * SETN | rise | 7 | 40.51 | 38.38 | 3.77 | 11.33 |
| CLK->CLK min_pulse_width when !D * RESETN * SETN | fall | 7 | 38.56 | 38.21 | 0.34 | 3.37 |
| CLK->CLK min_pulse_width when D * RESETN * SETN | rise | 7 | 54.22 | 46.35 | 7.23 | 11.39 |
| CLK->CLK min_pulse_width when D * RESETN * SETN | fall | 7 | 38.38 | 38.12 | 0.27 | 3.76 |
| CLK->CLK min_pulse_width | rise | 7 | 54.22 | 46.35 | 7.23 | 11.39 |
| CLK->CLK min_pulse_width | fall | 7 | 38.56 | 38.21 | 0.34 | 3.37 |
| CLK->SETN recovery_rising when !D * RESETN | rise | 49 | -12.34 | -28.35 | 15.80 | 36.67 |
| CLK->SETN recovery_rising | rise | 49 | -12.34 | -28.35 | 15.80 | 36.67 |
| CLK->SETN removal_rising when !D * RESETN | rise | 49 | 29.68 | 29.68 | 0.00 | 0.00 |
| CLK->SETN removal_rising | rise | 49 | 29.68 | 29.68 | 0.00 | 0.00 |
| SETN->SETN min_pulse_width when !CLK * !D * RESETN | fall | 7 | 48.04 | 40.06 | 7.98 | 18.89 |
| SETN->SETN min_pulse_width when !CLK * D * RESETN | fall | 7 | 48.08 | 40.75 | 7.33 | 18.87 |
| SETN->SETN min_pulse_width when CLK * RESETN | fall | 7 | 55.91 | 48.98 | 6.93 | 18.90 |
| SETN->SETN min_pulse_width | fall | 7 | 55.91 | 48.98 | 6.93 | 18.90 |
| CLK->RESETN recovery_rising when D * SETN | rise | 49 | -26.41 | -35.58 | 5.63 | 17.58 |
| CLK->RESETN recovery_rising | rise | 49 | -26.41 | -35.58 | 5.63 | 17.58 |
| CLK->RESETN removal_rising when D * SETN | rise | 49 | 43.50 | 41.63 | 0.18 | 12.10 |
| CLK->RESETN removal_rising | rise | 49 | 43.50 | 41.63 | 0.18 | 12.10 |
| RESETN->RESETN min_pulse_width when !CLK * !D * SETN | fall | 7 | 38.83 | 37.34 | 1.49 | 7.91 |
| RESETN->RESETN min_pulse_width when !CLK * D * SETN | fall | 7 | 38.82 | 37.32 | 1.50 | 7.90 |
| RESETN->RESETN min_pulse_width when CLK * SETN | fall | 7 | 39.01 | 35.78 | 3.23 | 13.39 |
| RESETN->RESETN min_pulse_width | fall | 7 | 39.01 | 37.34 | 2.20 | 7.90 |
