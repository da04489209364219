# Minimum pulse width at TT

The written widths come from `lib/olarcfinder_tt.lib`, made by the run "make release CORNER=tt on 2026-12-21 with index points, whose library is the committed lib/olarcfinder_tt.lib", and the kit's widths from `$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib`.

It was made with `python3 -m olarcfinder.check.pulses lib/olarcfinder_tt.lib --run 'make release CORNER=tt on 2026-12-21 with index points, whose library is the committed lib/olarcfinder_tt.lib' --out reports/min_pulse_width_tt.md`.

Each width is the time between the two 50 % crossings of a pulse whose two edges are straight ramps with the slew of the index. A ramp crosses the whole swing in ramp = slew / r, where r is the share of the swing between the library's slew thresholds. A pulse narrower than one ramp becomes a triangle that never reaches the far rail, and it travels the share min(1, (width + ramp) / (2 × ramp)) of the swing. A high pulse (rise_constraint) peaks at that share of the 0.7 V supply, and a low pulse (fall_constraint) bottoms out at the supply less that share of it. The peak columns give the share travelled and that level.

For a high pulse the rising slew thresholds of 10 % and 90 % give r = 0.8. Such a point is a runt when its peak stays below 90 % of the swing, which happens exactly when the width is below 1 × slew.

For a low pulse the falling slew thresholds of 10 % and 90 % give r = 0.8. Such a point is a runt when its lowest level stays above 10 % of the supply, which happens exactly when the width is below 1 × slew.

The written width is the measured boundary even at a runt point. A width raised to a floor could never fail just outside it in a direct run.

The kit's width is compared only at the slews that both tables hold, and neither table is interpolated. A slew of the written table's own index that the kit's table lacks, such as a value added between the kit's grid points, reads off index in the kit column.

The table below gives every min_pulse_width table at each slew of its index, and 220 of its 360 points are runts.

| cell        | pin    | table           | when               | slew ps | width ps |    kit ps | runt | peak share | peak V |
| ----------- | ------ | --------------- | ------------------ | ------: | -------: | --------: | ---- | ---------: | -----: |
| DFFASRHQNx1 | CLK    | rise_constraint | !D * RESETN * SETN |       5 |   37.204 |    32.959 | no   |      1.000 |  0.700 |
| DFFASRHQNx1 | CLK    | rise_constraint | !D * RESETN * SETN |      10 |   37.016 |    32.959 | no   |      1.000 |  0.700 |
| DFFASRHQNx1 | CLK    | rise_constraint | !D * RESETN * SETN |      20 |   37.122 |    32.959 | no   |      1.000 |  0.700 |
| DFFASRHQNx1 | CLK    | rise_constraint | !D * RESETN * SETN |      40 |    40.55 |   40.2832 | no   |      0.905 |  0.634 |
| DFFASRHQNx1 | CLK    | rise_constraint | !D * RESETN * SETN |   56.57 |   45.027 | off index | yes  |      0.818 |  0.573 |
| DFFASRHQNx1 | CLK    | rise_constraint | !D * RESETN * SETN |      80 |   51.807 |   80.5664 | yes  |      0.759 |  0.531 |
| DFFASRHQNx1 | CLK    | rise_constraint | !D * RESETN * SETN |  113.14 |   60.812 | off index | yes  |      0.715 |  0.500 |
| DFFASRHQNx1 | CLK    | rise_constraint | !D * RESETN * SETN |     160 |   71.435 |   161.133 | yes  |      0.679 |  0.475 |
| DFFASRHQNx1 | CLK    | rise_constraint | !D * RESETN * SETN |  226.27 |   83.681 | off index | yes  |      0.648 |  0.454 |
| DFFASRHQNx1 | CLK    | rise_constraint | !D * RESETN * SETN |     320 |   97.456 |   321.045 | yes  |      0.622 |  0.435 |
| DFFASRHQNx1 | CLK    | fall_constraint | !D * RESETN * SETN |       5 |   29.822 |   30.5176 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | CLK    | fall_constraint | !D * RESETN * SETN |      10 |   29.822 |   30.5176 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | CLK    | fall_constraint | !D * RESETN * SETN |      20 |   31.078 |   30.5176 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | CLK    | fall_constraint | !D * RESETN * SETN |   28.28 |   33.952 | off index | no   |      0.980 |  0.014 |
| DFFASRHQNx1 | CLK    | fall_constraint | !D * RESETN * SETN |      40 |   38.556 |   40.2832 | yes  |      0.886 |  0.080 |
| DFFASRHQNx1 | CLK    | fall_constraint | !D * RESETN * SETN |      80 |   51.449 |   80.5664 | yes  |      0.757 |  0.170 |
| DFFASRHQNx1 | CLK    | fall_constraint | !D * RESETN * SETN |  113.14 |   59.662 | off index | yes  |      0.711 |  0.202 |
| DFFASRHQNx1 | CLK    | fall_constraint | !D * RESETN * SETN |     160 |   69.214 |   161.133 | yes  |      0.673 |  0.229 |
| DFFASRHQNx1 | CLK    | fall_constraint | !D * RESETN * SETN |  226.27 |    80.09 | off index | yes  |      0.642 |  0.251 |
| DFFASRHQNx1 | CLK    | fall_constraint | !D * RESETN * SETN |     320 |    92.83 |   321.045 | yes  |      0.616 |  0.269 |
| DFFASRHQNx1 | CLK    | rise_constraint | D * RESETN * SETN  |       5 |   49.604 |   39.9888 | no   |      1.000 |  0.700 |
| DFFASRHQNx1 | CLK    | rise_constraint | D * RESETN * SETN  |      10 |   49.354 |   42.2478 | no   |      1.000 |  0.700 |
| DFFASRHQNx1 | CLK    | rise_constraint | D * RESETN * SETN  |      20 |   49.979 |   42.2478 | no   |      1.000 |  0.700 |
| DFFASRHQNx1 | CLK    | rise_constraint | D * RESETN * SETN  |      40 |   54.124 |   45.3186 | no   |      1.000 |  0.700 |
| DFFASRHQNx1 | CLK    | rise_constraint | D * RESETN * SETN  |   56.57 |   58.478 | off index | no   |      0.913 |  0.639 |
| DFFASRHQNx1 | CLK    | rise_constraint | D * RESETN * SETN  |      80 |    63.98 |   80.5664 | yes  |      0.820 |  0.574 |
| DFFASRHQNx1 | CLK    | rise_constraint | D * RESETN * SETN  |  113.14 |   72.822 | off index | yes  |      0.757 |  0.530 |
| DFFASRHQNx1 | CLK    | rise_constraint | D * RESETN * SETN  |     160 |   83.541 |   161.133 | yes  |      0.709 |  0.496 |
| DFFASRHQNx1 | CLK    | rise_constraint | D * RESETN * SETN  |  226.27 |   96.211 | off index | yes  |      0.670 |  0.469 |
| DFFASRHQNx1 | CLK    | rise_constraint | D * RESETN * SETN  |     320 |   111.91 |   321.045 | yes  |      0.640 |  0.448 |
| DFFASRHQNx1 | CLK    | fall_constraint | D * RESETN * SETN  |       5 |   28.237 |   28.0762 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | CLK    | fall_constraint | D * RESETN * SETN  |      10 |   28.337 |   28.0762 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | CLK    | fall_constraint | D * RESETN * SETN  |      20 |   30.021 |   30.5176 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | CLK    | fall_constraint | D * RESETN * SETN  |   28.28 |   33.429 | off index | no   |      0.973 |  0.019 |
| DFFASRHQNx1 | CLK    | fall_constraint | D * RESETN * SETN  |      40 |   38.382 |   40.2832 | yes  |      0.884 |  0.081 |
| DFFASRHQNx1 | CLK    | fall_constraint | D * RESETN * SETN  |      80 |   52.107 |   80.5664 | yes  |      0.761 |  0.168 |
| DFFASRHQNx1 | CLK    | fall_constraint | D * RESETN * SETN  |  113.14 |    60.85 | off index | yes  |      0.715 |  0.199 |
| DFFASRHQNx1 | CLK    | fall_constraint | D * RESETN * SETN  |     160 |   70.943 |   161.133 | yes  |      0.677 |  0.226 |
| DFFASRHQNx1 | CLK    | fall_constraint | D * RESETN * SETN  |  226.27 |   82.618 | off index | yes  |      0.646 |  0.248 |
| DFFASRHQNx1 | CLK    | fall_constraint | D * RESETN * SETN  |     320 |   96.215 |   321.045 | yes  |      0.620 |  0.266 |
| DFFASRHQNx1 | CLK    | rise_constraint | unconditional      |       5 |   49.604 |  no table | no   |      1.000 |  0.700 |
| DFFASRHQNx1 | CLK    | rise_constraint | unconditional      |      10 |   49.354 |  no table | no   |      1.000 |  0.700 |
| DFFASRHQNx1 | CLK    | rise_constraint | unconditional      |      20 |   49.979 |  no table | no   |      1.000 |  0.700 |
| DFFASRHQNx1 | CLK    | rise_constraint | unconditional      |      40 |   54.124 |  no table | no   |      1.000 |  0.700 |
| DFFASRHQNx1 | CLK    | rise_constraint | unconditional      |   56.57 |   58.478 |  no table | no   |      0.913 |  0.639 |
| DFFASRHQNx1 | CLK    | rise_constraint | unconditional      |      80 |    63.98 |  no table | yes  |      0.820 |  0.574 |
| DFFASRHQNx1 | CLK    | rise_constraint | unconditional      |  113.14 |   72.822 |  no table | yes  |      0.757 |  0.530 |
| DFFASRHQNx1 | CLK    | rise_constraint | unconditional      |     160 |   83.541 |  no table | yes  |      0.709 |  0.496 |
| DFFASRHQNx1 | CLK    | rise_constraint | unconditional      |  226.27 |   96.211 |  no table | yes  |      0.670 |  0.469 |
| DFFASRHQNx1 | CLK    | rise_constraint | unconditional      |     320 |   111.91 |  no table | yes  |      0.640 |  0.448 |
| DFFASRHQNx1 | CLK    | fall_constraint | unconditional      |       5 |   29.822 |  no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | CLK    | fall_constraint | unconditional      |      10 |   29.822 |  no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | CLK    | fall_constraint | unconditional      |      20 |   31.078 |  no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | CLK    | fall_constraint | unconditional      |   28.28 |   33.952 |  no table | no   |      0.980 |  0.014 |
| DFFASRHQNx1 | CLK    | fall_constraint | unconditional      |      40 |   38.556 |  no table | yes  |      0.886 |  0.080 |
| DFFASRHQNx1 | CLK    | fall_constraint | unconditional      |      80 |   52.107 |  no table | yes  |      0.761 |  0.168 |
| DFFASRHQNx1 | CLK    | fall_constraint | unconditional      |  113.14 |    60.85 |  no table | yes  |      0.715 |  0.199 |
| DFFASRHQNx1 | CLK    | fall_constraint | unconditional      |     160 |   70.943 |  no table | yes  |      0.677 |  0.226 |
| DFFASRHQNx1 | CLK    | fall_constraint | unconditional      |  226.27 |   82.618 |  no table | yes  |      0.646 |  0.248 |
| DFFASRHQNx1 | CLK    | fall_constraint | unconditional      |     320 |   96.215 |  no table | yes  |      0.620 |  0.266 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * !D * SETN   |       5 |   24.869 |  no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * !D * SETN   |      10 |    25.89 |  no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * !D * SETN   |      20 |   29.316 |  no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * !D * SETN   |      40 |    38.83 |  no table | yes  |      0.888 |  0.078 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * !D * SETN   |   56.57 |   45.587 |  no table | yes  |      0.822 |  0.124 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * !D * SETN   |      80 |   53.947 |  no table | yes  |      0.770 |  0.161 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * !D * SETN   |  113.14 |   64.073 |  no table | yes  |      0.727 |  0.191 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * !D * SETN   |     160 |    76.29 |  no table | yes  |      0.691 |  0.216 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * !D * SETN   |  226.27 |   91.116 |  no table | yes  |      0.661 |  0.237 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * !D * SETN   |     320 |    109.2 |  no table | yes  |      0.636 |  0.254 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * D * SETN    |       5 |    24.77 |  no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * D * SETN    |      10 |   25.805 |  no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * D * SETN    |      20 |   29.261 |  no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * D * SETN    |      40 |    38.82 |  no table | yes  |      0.888 |  0.078 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * D * SETN    |   56.57 |   45.585 |  no table | yes  |      0.822 |  0.124 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * D * SETN    |      80 |   53.958 |  no table | yes  |      0.770 |  0.161 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * D * SETN    |  113.14 |   64.091 |  no table | yes  |      0.727 |  0.191 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * D * SETN    |     160 |    76.34 |  no table | yes  |      0.691 |  0.216 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * D * SETN    |  226.27 |   91.171 |  no table | yes  |      0.661 |  0.237 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * D * SETN    |     320 |   109.23 |  no table | yes  |      0.637 |  0.254 |
| DFFASRHQNx1 | RESETN | fall_constraint | CLK * SETN         |       5 |   23.977 |   25.6348 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | RESETN | fall_constraint | CLK * SETN         |      10 |   26.257 |   25.6348 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | RESETN | fall_constraint | CLK * SETN         |      20 |   30.509 |   30.5176 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | RESETN | fall_constraint | CLK * SETN         |      40 |   38.913 |   40.2832 | yes  |      0.889 |  0.078 |
| DFFASRHQNx1 | RESETN | fall_constraint | CLK * SETN         |   56.57 |   44.755 | off index | yes  |      0.816 |  0.128 |
| DFFASRHQNx1 | RESETN | fall_constraint | CLK * SETN         |      80 |   51.531 |   80.5664 | yes  |      0.758 |  0.170 |
| DFFASRHQNx1 | RESETN | fall_constraint | CLK * SETN         |  113.14 |   59.338 | off index | yes  |      0.710 |  0.203 |
| DFFASRHQNx1 | RESETN | fall_constraint | CLK * SETN         |     160 |   68.077 |   161.133 | yes  |      0.670 |  0.231 |
| DFFASRHQNx1 | RESETN | fall_constraint | CLK * SETN         |  226.27 |   77.179 | off index | yes  |      0.636 |  0.254 |
| DFFASRHQNx1 | RESETN | fall_constraint | CLK * SETN         |     320 |   86.364 |   321.045 | yes  |      0.608 |  0.274 |
| DFFASRHQNx1 | RESETN | fall_constraint | unconditional      |       5 |   24.869 |  no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | RESETN | fall_constraint | unconditional      |      10 |   26.257 |  no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | RESETN | fall_constraint | unconditional      |      20 |   30.509 |  no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | RESETN | fall_constraint | unconditional      |      40 |   38.913 |  no table | yes  |      0.889 |  0.078 |
| DFFASRHQNx1 | RESETN | fall_constraint | unconditional      |   56.57 |   45.587 |  no table | yes  |      0.822 |  0.124 |
| DFFASRHQNx1 | RESETN | fall_constraint | unconditional      |      80 |   53.958 |  no table | yes  |      0.770 |  0.161 |
| DFFASRHQNx1 | RESETN | fall_constraint | unconditional      |  113.14 |   64.091 |  no table | yes  |      0.727 |  0.191 |
| DFFASRHQNx1 | RESETN | fall_constraint | unconditional      |     160 |    76.34 |  no table | yes  |      0.691 |  0.216 |
| DFFASRHQNx1 | RESETN | fall_constraint | unconditional      |  226.27 |   91.171 |  no table | yes  |      0.661 |  0.237 |
| DFFASRHQNx1 | RESETN | fall_constraint | unconditional      |     320 |   109.23 |  no table | yes  |      0.637 |  0.254 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * !D * RESETN |       5 |   30.168 |  no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * !D * RESETN |      10 |   32.855 |  no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * !D * RESETN |      20 |   37.911 |  no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * !D * RESETN |      40 |   48.022 |  no table | no   |      0.980 |  0.014 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * !D * RESETN |   56.57 |    55.33 |  no table | yes  |      0.891 |  0.076 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * !D * RESETN |      80 |   63.865 |  no table | yes  |      0.819 |  0.126 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * !D * RESETN |  113.14 |   73.685 |  no table | yes  |      0.761 |  0.168 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * !D * RESETN |     160 |   85.355 |  no table | yes  |      0.713 |  0.201 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * !D * RESETN |  226.27 |   98.414 |  no table | yes  |      0.674 |  0.228 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * !D * RESETN |     320 |   112.64 |  no table | yes  |      0.641 |  0.251 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * D * RESETN  |       5 |   30.088 |  no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * D * RESETN  |      10 |    32.65 |  no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * D * RESETN  |      20 |   37.875 |  no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * D * RESETN  |      40 |   48.086 |  no table | no   |      0.981 |  0.013 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * D * RESETN  |   56.57 |   55.609 |  no table | yes  |      0.893 |  0.075 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * D * RESETN  |      80 |   64.341 |  no table | yes  |      0.822 |  0.125 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * D * RESETN  |  113.14 |   74.333 |  no table | yes  |      0.763 |  0.166 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * D * RESETN  |     160 |   86.196 |  no table | yes  |      0.715 |  0.199 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * D * RESETN  |  226.27 |   99.342 |  no table | yes  |      0.676 |  0.227 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * D * RESETN  |     320 |   113.84 |  no table | yes  |      0.642 |  0.250 |
| DFFASRHQNx1 | SETN   | fall_constraint | CLK * RESETN       |       5 |   40.068 |   37.3054 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | CLK * RESETN       |      10 |   41.881 |   37.3054 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | CLK * RESETN       |      20 |   46.309 |   41.0652 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | CLK * RESETN       |      40 |   55.915 |   47.8363 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | CLK * RESETN       |   56.57 |   64.069 | off index | no   |      0.953 |  0.033 |
| DFFASRHQNx1 | SETN   | fall_constraint | CLK * RESETN       |      80 |    74.44 |   80.5664 | yes  |      0.872 |  0.089 |
| DFFASRHQNx1 | SETN   | fall_constraint | CLK * RESETN       |  113.14 |   86.679 | off index | yes  |      0.806 |  0.135 |
| DFFASRHQNx1 | SETN   | fall_constraint | CLK * RESETN       |     160 |   101.81 |   161.133 | yes  |      0.755 |  0.172 |
| DFFASRHQNx1 | SETN   | fall_constraint | CLK * RESETN       |  226.27 |   119.18 | off index | yes  |      0.711 |  0.203 |
| DFFASRHQNx1 | SETN   | fall_constraint | CLK * RESETN       |     320 |   139.42 |   321.045 | yes  |      0.674 |  0.228 |
| DFFASRHQNx1 | SETN   | fall_constraint | unconditional      |       5 |   40.068 |  no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | unconditional      |      10 |   41.881 |  no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | unconditional      |      20 |   46.309 |  no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | unconditional      |      40 |   55.915 |  no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | unconditional      |   56.57 |   64.069 |  no table | no   |      0.953 |  0.033 |
| DFFASRHQNx1 | SETN   | fall_constraint | unconditional      |      80 |    74.44 |  no table | yes  |      0.872 |  0.089 |
| DFFASRHQNx1 | SETN   | fall_constraint | unconditional      |  113.14 |   86.679 |  no table | yes  |      0.806 |  0.135 |
| DFFASRHQNx1 | SETN   | fall_constraint | unconditional      |     160 |   101.81 |  no table | yes  |      0.755 |  0.172 |
| DFFASRHQNx1 | SETN   | fall_constraint | unconditional      |  226.27 |   119.18 |  no table | yes  |      0.711 |  0.203 |
| DFFASRHQNx1 | SETN   | fall_constraint | unconditional      |     320 |   139.42 |  no table | yes  |      0.674 |  0.228 |
| DFFHQNx1    | CLK    | rise_constraint | !D                 |       5 |   31.045 |   28.0762 | no   |      1.000 |  0.700 |
| DFFHQNx1    | CLK    | rise_constraint | !D                 |      10 |   30.983 |   28.0762 | no   |      1.000 |  0.700 |
| DFFHQNx1    | CLK    | rise_constraint | !D                 |      20 |   31.612 |   28.0762 | no   |      1.000 |  0.700 |
| DFFHQNx1    | CLK    | rise_constraint | !D                 |   28.28 |   33.241 | off index | no   |      0.970 |  0.679 |
| DFFHQNx1    | CLK    | rise_constraint | !D                 |      40 |   36.559 |   40.2832 | yes  |      0.866 |  0.606 |
| DFFHQNx1    | CLK    | rise_constraint | !D                 |      80 |   48.384 |   80.5664 | yes  |      0.742 |  0.519 |
| DFFHQNx1    | CLK    | rise_constraint | !D                 |  113.14 |   57.029 | off index | yes  |      0.702 |  0.491 |
| DFFHQNx1    | CLK    | rise_constraint | !D                 |     160 |   67.012 |   161.133 | yes  |      0.668 |  0.467 |
| DFFHQNx1    | CLK    | rise_constraint | !D                 |  226.27 |    78.53 | off index | yes  |      0.639 |  0.447 |
| DFFHQNx1    | CLK    | rise_constraint | !D                 |     320 |   91.323 |   321.045 | yes  |      0.614 |  0.430 |
| DFFHQNx1    | CLK    | fall_constraint | !D                 |       5 |   26.652 |   25.9399 | no   |      1.000 |  0.000 |
| DFFHQNx1    | CLK    | fall_constraint | !D                 |      10 |   26.821 |   25.9399 | no   |      1.000 |  0.000 |
| DFFHQNx1    | CLK    | fall_constraint | !D                 |      20 |   28.744 |   28.0762 | no   |      1.000 |  0.000 |
| DFFHQNx1    | CLK    | fall_constraint | !D                 |      40 |   36.592 |   40.2832 | yes  |      0.866 |  0.094 |
| DFFHQNx1    | CLK    | fall_constraint | !D                 |   56.57 |   42.255 | off index | yes  |      0.799 |  0.141 |
| DFFHQNx1    | CLK    | fall_constraint | !D                 |      80 |    48.94 |   80.5664 | yes  |      0.745 |  0.179 |
| DFFHQNx1    | CLK    | fall_constraint | !D                 |  113.14 |   56.685 | off index | yes  |      0.700 |  0.210 |
| DFFHQNx1    | CLK    | fall_constraint | !D                 |     160 |   65.667 |   161.133 | yes  |      0.664 |  0.235 |
| DFFHQNx1    | CLK    | fall_constraint | !D                 |  226.27 |   76.042 | off index | yes  |      0.634 |  0.256 |
| DFFHQNx1    | CLK    | fall_constraint | !D                 |     320 |   88.059 |   321.045 | yes  |      0.610 |  0.273 |
| DFFHQNx1    | CLK    | rise_constraint | D                  |       5 |   49.087 |   35.4004 | no   |      1.000 |  0.700 |
| DFFHQNx1    | CLK    | rise_constraint | D                  |      10 |   48.962 |   35.4004 | no   |      1.000 |  0.700 |
| DFFHQNx1    | CLK    | rise_constraint | D                  |      20 |    49.63 |   35.4004 | no   |      1.000 |  0.700 |
| DFFHQNx1    | CLK    | rise_constraint | D                  |   28.28 |   50.702 | off index | no   |      1.000 |  0.700 |
| DFFHQNx1    | CLK    | rise_constraint | D                  |      40 |   52.894 |   40.2832 | no   |      1.000 |  0.700 |
| DFFHQNx1    | CLK    | rise_constraint | D                  |      80 |   61.562 |   80.5664 | yes  |      0.808 |  0.565 |
| DFFHQNx1    | CLK    | rise_constraint | D                  |  113.14 |   68.711 | off index | yes  |      0.743 |  0.520 |
| DFFHQNx1    | CLK    | rise_constraint | D                  |     160 |   78.068 |   161.133 | yes  |      0.695 |  0.487 |
| DFFHQNx1    | CLK    | rise_constraint | D                  |  226.27 |   90.332 | off index | yes  |      0.660 |  0.462 |
| DFFHQNx1    | CLK    | rise_constraint | D                  |     320 |   105.17 |   321.045 | yes  |      0.631 |  0.442 |
| DFFHQNx1    | CLK    | fall_constraint | D                  |       5 |   19.321 |   21.9727 | no   |      1.000 |  0.000 |
| DFFHQNx1    | CLK    | fall_constraint | D                  |      10 |   20.431 |   21.9727 | no   |      1.000 |  0.000 |
| DFFHQNx1    | CLK    | fall_constraint | D                  |      20 |   25.048 |   25.6348 | no   |      1.000 |  0.000 |
| DFFHQNx1    | CLK    | fall_constraint | D                  |      40 |   34.073 |   40.2832 | yes  |      0.841 |  0.111 |
| DFFHQNx1    | CLK    | fall_constraint | D                  |   56.57 |   39.868 | off index | yes  |      0.782 |  0.153 |
| DFFHQNx1    | CLK    | fall_constraint | D                  |      80 |   46.697 |   80.5664 | yes  |      0.733 |  0.187 |
| DFFHQNx1    | CLK    | fall_constraint | D                  |  113.14 |   54.524 | off index | yes  |      0.693 |  0.215 |
| DFFHQNx1    | CLK    | fall_constraint | D                  |     160 |   63.596 |   161.133 | yes  |      0.659 |  0.239 |
| DFFHQNx1    | CLK    | fall_constraint | D                  |  226.27 |   73.946 | off index | yes  |      0.631 |  0.258 |
| DFFHQNx1    | CLK    | fall_constraint | D                  |     320 |   85.894 |   321.045 | yes  |      0.607 |  0.275 |
| DFFHQNx1    | CLK    | rise_constraint | unconditional      |       5 |   49.087 |  no table | no   |      1.000 |  0.700 |
| DFFHQNx1    | CLK    | rise_constraint | unconditional      |      10 |   48.962 |  no table | no   |      1.000 |  0.700 |
| DFFHQNx1    | CLK    | rise_constraint | unconditional      |      20 |    49.63 |  no table | no   |      1.000 |  0.700 |
| DFFHQNx1    | CLK    | rise_constraint | unconditional      |   28.28 |   50.702 |  no table | no   |      1.000 |  0.700 |
| DFFHQNx1    | CLK    | rise_constraint | unconditional      |      40 |   52.894 |  no table | no   |      1.000 |  0.700 |
| DFFHQNx1    | CLK    | rise_constraint | unconditional      |      80 |   61.562 |  no table | yes  |      0.808 |  0.565 |
| DFFHQNx1    | CLK    | rise_constraint | unconditional      |  113.14 |   68.711 |  no table | yes  |      0.743 |  0.520 |
| DFFHQNx1    | CLK    | rise_constraint | unconditional      |     160 |   78.068 |  no table | yes  |      0.695 |  0.487 |
| DFFHQNx1    | CLK    | rise_constraint | unconditional      |  226.27 |   90.332 |  no table | yes  |      0.660 |  0.462 |
| DFFHQNx1    | CLK    | rise_constraint | unconditional      |     320 |   105.17 |  no table | yes  |      0.631 |  0.442 |
| DFFHQNx1    | CLK    | fall_constraint | unconditional      |       5 |   26.652 |  no table | no   |      1.000 |  0.000 |
| DFFHQNx1    | CLK    | fall_constraint | unconditional      |      10 |   26.821 |  no table | no   |      1.000 |  0.000 |
| DFFHQNx1    | CLK    | fall_constraint | unconditional      |      20 |   28.744 |  no table | no   |      1.000 |  0.000 |
| DFFHQNx1    | CLK    | fall_constraint | unconditional      |      40 |   36.592 |  no table | yes  |      0.866 |  0.094 |
| DFFHQNx1    | CLK    | fall_constraint | unconditional      |   56.57 |   42.255 |  no table | yes  |      0.799 |  0.141 |
| DFFHQNx1    | CLK    | fall_constraint | unconditional      |      80 |    48.94 |  no table | yes  |      0.745 |  0.179 |
| DFFHQNx1    | CLK    | fall_constraint | unconditional      |  113.14 |   56.685 |  no table | yes  |      0.700 |  0.210 |
| DFFHQNx1    | CLK    | fall_constraint | unconditional      |     160 |   65.667 |  no table | yes  |      0.664 |  0.235 |
| DFFHQNx1    | CLK    | fall_constraint | unconditional      |  226.27 |   76.042 |  no table | yes  |      0.634 |  0.256 |
| DFFHQNx1    | CLK    | fall_constraint | unconditional      |     320 |   88.059 |  no table | yes  |      0.610 |  0.273 |
| DFFLQNx2    | CLK    | rise_constraint | !D                 |       5 |   20.609 |   21.9727 | no   |      1.000 |  0.700 |
| DFFLQNx2    | CLK    | rise_constraint | !D                 |      10 |   21.889 |   21.9727 | no   |      1.000 |  0.700 |
| DFFLQNx2    | CLK    | rise_constraint | !D                 |      20 |   25.873 |   25.6348 | no   |      1.000 |  0.700 |
| DFFLQNx2    | CLK    | rise_constraint | !D                 |      40 |   34.586 |   40.2832 | yes  |      0.846 |  0.592 |
| DFFLQNx2    | CLK    | rise_constraint | !D                 |   56.57 |   40.207 | off index | yes  |      0.784 |  0.549 |
| DFFLQNx2    | CLK    | rise_constraint | !D                 |      80 |   46.946 |   80.5664 | yes  |      0.735 |  0.514 |
| DFFLQNx2    | CLK    | rise_constraint | !D                 |  113.14 |    54.64 | off index | yes  |      0.693 |  0.485 |
| DFFLQNx2    | CLK    | rise_constraint | !D                 |     160 |   63.547 |   161.133 | yes  |      0.659 |  0.461 |
| DFFLQNx2    | CLK    | rise_constraint | !D                 |  226.27 |   73.735 | off index | yes  |      0.630 |  0.441 |
| DFFLQNx2    | CLK    | rise_constraint | !D                 |     320 |    85.25 |   321.045 | yes  |      0.607 |  0.425 |
| DFFLQNx2    | CLK    | fall_constraint | !D                 |       5 |   51.185 |   46.6537 | no   |      1.000 |  0.000 |
| DFFLQNx2    | CLK    | fall_constraint | !D                 |      10 |   50.935 |   46.6537 | no   |      1.000 |  0.000 |
| DFFLQNx2    | CLK    | fall_constraint | !D                 |      20 |   51.525 |   46.6537 | no   |      1.000 |  0.000 |
| DFFLQNx2    | CLK    | fall_constraint | !D                 |      40 |   56.806 |    50.354 | no   |      1.000 |  0.000 |
| DFFLQNx2    | CLK    | fall_constraint | !D                 |   56.57 |    63.15 | off index | no   |      0.947 |  0.037 |
| DFFLQNx2    | CLK    | fall_constraint | !D                 |      80 |   71.273 |   80.5664 | yes  |      0.856 |  0.101 |
| DFFLQNx2    | CLK    | fall_constraint | !D                 |  113.14 |   81.648 | off index | yes  |      0.789 |  0.148 |
| DFFLQNx2    | CLK    | fall_constraint | !D                 |     160 |   94.696 |   161.133 | yes  |      0.737 |  0.184 |
| DFFLQNx2    | CLK    | fall_constraint | !D                 |  226.27 |   109.93 | off index | yes  |      0.694 |  0.214 |
| DFFLQNx2    | CLK    | fall_constraint | !D                 |     320 |   127.35 |   321.045 | yes  |      0.659 |  0.239 |
| DFFLQNx2    | CLK    | rise_constraint | D                  |       5 |   20.609 |   21.9727 | no   |      1.000 |  0.700 |
| DFFLQNx2    | CLK    | rise_constraint | D                  |      10 |   21.672 |   21.9727 | no   |      1.000 |  0.700 |
| DFFLQNx2    | CLK    | rise_constraint | D                  |      20 |   25.518 |   25.6348 | no   |      1.000 |  0.700 |
| DFFLQNx2    | CLK    | rise_constraint | D                  |      40 |   34.023 |   40.2832 | yes  |      0.840 |  0.588 |
| DFFLQNx2    | CLK    | rise_constraint | D                  |   56.57 |   39.604 | off index | yes  |      0.780 |  0.546 |
| DFFLQNx2    | CLK    | rise_constraint | D                  |      80 |   46.058 |   80.5664 | yes  |      0.730 |  0.511 |
| DFFLQNx2    | CLK    | rise_constraint | D                  |  113.14 |   53.576 | off index | yes  |      0.689 |  0.483 |
| DFFLQNx2    | CLK    | rise_constraint | D                  |     160 |   62.278 |   161.133 | yes  |      0.656 |  0.459 |
| DFFLQNx2    | CLK    | rise_constraint | D                  |  226.27 |   72.278 | off index | yes  |      0.628 |  0.439 |
| DFFLQNx2    | CLK    | rise_constraint | D                  |     320 |   83.717 |   321.045 | yes  |      0.605 |  0.423 |
| DFFLQNx2    | CLK    | fall_constraint | D                  |       5 |   49.039 |   44.4508 | no   |      1.000 |  0.000 |
| DFFLQNx2    | CLK    | fall_constraint | D                  |      10 |   49.039 |   44.4508 | no   |      1.000 |  0.000 |
| DFFLQNx2    | CLK    | fall_constraint | D                  |      20 |   49.102 |   44.4508 | no   |      1.000 |  0.000 |
| DFFLQNx2    | CLK    | fall_constraint | D                  |      40 |   51.039 |   47.8363 | no   |      1.000 |  0.000 |
| DFFLQNx2    | CLK    | fall_constraint | D                  |   56.57 |   55.102 | off index | yes  |      0.890 |  0.077 |
| DFFLQNx2    | CLK    | fall_constraint | D                  |      80 |   61.739 |   80.5664 | yes  |      0.809 |  0.134 |
| DFFLQNx2    | CLK    | fall_constraint | D                  |  113.14 |   69.864 | off index | yes  |      0.747 |  0.177 |
| DFFLQNx2    | CLK    | fall_constraint | D                  |     160 |   80.802 |   161.133 | yes  |      0.702 |  0.209 |
| DFFLQNx2    | CLK    | fall_constraint | D                  |  226.27 |     93.5 | off index | yes  |      0.665 |  0.234 |
| DFFLQNx2    | CLK    | fall_constraint | D                  |     320 |   108.01 |   321.045 | yes  |      0.635 |  0.255 |
| DFFLQNx2    | CLK    | rise_constraint | unconditional      |       5 |   20.609 |  no table | no   |      1.000 |  0.700 |
| DFFLQNx2    | CLK    | rise_constraint | unconditional      |      10 |   21.889 |  no table | no   |      1.000 |  0.700 |
| DFFLQNx2    | CLK    | rise_constraint | unconditional      |      20 |   25.873 |  no table | no   |      1.000 |  0.700 |
| DFFLQNx2    | CLK    | rise_constraint | unconditional      |      40 |   34.586 |  no table | yes  |      0.846 |  0.592 |
| DFFLQNx2    | CLK    | rise_constraint | unconditional      |   56.57 |   40.207 |  no table | yes  |      0.784 |  0.549 |
| DFFLQNx2    | CLK    | rise_constraint | unconditional      |      80 |   46.946 |  no table | yes  |      0.735 |  0.514 |
| DFFLQNx2    | CLK    | rise_constraint | unconditional      |  113.14 |    54.64 |  no table | yes  |      0.693 |  0.485 |
| DFFLQNx2    | CLK    | rise_constraint | unconditional      |     160 |   63.547 |  no table | yes  |      0.659 |  0.461 |
| DFFLQNx2    | CLK    | rise_constraint | unconditional      |  226.27 |   73.735 |  no table | yes  |      0.630 |  0.441 |
| DFFLQNx2    | CLK    | rise_constraint | unconditional      |     320 |    85.25 |  no table | yes  |      0.607 |  0.425 |
| DFFLQNx2    | CLK    | fall_constraint | unconditional      |       5 |   51.185 |  no table | no   |      1.000 |  0.000 |
| DFFLQNx2    | CLK    | fall_constraint | unconditional      |      10 |   50.935 |  no table | no   |      1.000 |  0.000 |
| DFFLQNx2    | CLK    | fall_constraint | unconditional      |      20 |   51.525 |  no table | no   |      1.000 |  0.000 |
| DFFLQNx2    | CLK    | fall_constraint | unconditional      |      40 |   56.806 |  no table | no   |      1.000 |  0.000 |
| DFFLQNx2    | CLK    | fall_constraint | unconditional      |   56.57 |    63.15 |  no table | no   |      0.947 |  0.037 |
| DFFLQNx2    | CLK    | fall_constraint | unconditional      |      80 |   71.273 |  no table | yes  |      0.856 |  0.101 |
| DFFLQNx2    | CLK    | fall_constraint | unconditional      |  113.14 |   81.648 |  no table | yes  |      0.789 |  0.148 |
| DFFLQNx2    | CLK    | fall_constraint | unconditional      |     160 |   94.696 |  no table | yes  |      0.737 |  0.184 |
| DFFLQNx2    | CLK    | fall_constraint | unconditional      |  226.27 |   109.93 |  no table | yes  |      0.694 |  0.214 |
| DFFLQNx2    | CLK    | fall_constraint | unconditional      |     320 |   127.35 |  no table | yes  |      0.659 |  0.239 |
| DHLx1       | CLK    | rise_constraint | !D                 |       5 |   27.483 |   23.1934 | no   |      1.000 |  0.700 |
| DHLx1       | CLK    | rise_constraint | !D                 |      10 |    27.92 |   25.6348 | no   |      1.000 |  0.700 |
| DHLx1       | CLK    | rise_constraint | !D                 |      20 |   30.601 |   25.6348 | no   |      1.000 |  0.700 |
| DHLx1       | CLK    | rise_constraint | !D                 |      40 |   38.659 |   40.2832 | yes  |      0.887 |  0.621 |
| DHLx1       | CLK    | rise_constraint | !D                 |   56.57 |   44.703 | off index | yes  |      0.816 |  0.571 |
| DHLx1       | CLK    | rise_constraint | !D                 |      80 |   52.097 |   80.5664 | yes  |      0.760 |  0.532 |
| DHLx1       | CLK    | rise_constraint | !D                 |  113.14 |   61.001 | off index | yes  |      0.716 |  0.501 |
| DHLx1       | CLK    | rise_constraint | !D                 |     160 |   71.709 |   161.133 | yes  |      0.679 |  0.475 |
| DHLx1       | CLK    | rise_constraint | !D                 |  226.27 |    84.48 | off index | yes  |      0.649 |  0.455 |
| DHLx1       | CLK    | rise_constraint | !D                 |     320 |   99.187 |   321.045 | yes  |      0.624 |  0.437 |
| DHLx1       | CLK    | rise_constraint | D                  |       5 |   19.741 |   20.1416 | no   |      1.000 |  0.700 |
| DHLx1       | CLK    | rise_constraint | D                  |      10 |   20.303 |   20.1416 | no   |      1.000 |  0.700 |
| DHLx1       | CLK    | rise_constraint | D                  |      20 |   23.651 |   23.1934 | no   |      0.973 |  0.681 |
| DHLx1       | CLK    | rise_constraint | D                  |      40 |   31.713 |   40.2832 | yes  |      0.817 |  0.572 |
| DHLx1       | CLK    | rise_constraint | D                  |   56.57 |   37.434 | off index | yes  |      0.765 |  0.535 |
| DHLx1       | CLK    | rise_constraint | D                  |      80 |   44.257 |   80.5664 | yes  |      0.721 |  0.505 |
| DHLx1       | CLK    | rise_constraint | D                  |  113.14 |    52.19 | off index | yes  |      0.685 |  0.479 |
| DHLx1       | CLK    | rise_constraint | D                  |     160 |   61.208 |   161.133 | yes  |      0.653 |  0.457 |
| DHLx1       | CLK    | rise_constraint | D                  |  226.27 |   71.416 | off index | yes  |      0.626 |  0.438 |
| DHLx1       | CLK    | rise_constraint | D                  |     320 |   83.009 |   321.045 | yes  |      0.604 |  0.423 |
| DHLx1       | CLK    | rise_constraint | unconditional      |       5 |   27.483 |  no table | no   |      1.000 |  0.700 |
| DHLx1       | CLK    | rise_constraint | unconditional      |      10 |    27.92 |  no table | no   |      1.000 |  0.700 |
| DHLx1       | CLK    | rise_constraint | unconditional      |      20 |   30.601 |  no table | no   |      1.000 |  0.700 |
| DHLx1       | CLK    | rise_constraint | unconditional      |      40 |   38.659 |  no table | yes  |      0.887 |  0.621 |
| DHLx1       | CLK    | rise_constraint | unconditional      |   56.57 |   44.703 |  no table | yes  |      0.816 |  0.571 |
| DHLx1       | CLK    | rise_constraint | unconditional      |      80 |   52.097 |  no table | yes  |      0.760 |  0.532 |
| DHLx1       | CLK    | rise_constraint | unconditional      |  113.14 |   61.001 |  no table | yes  |      0.716 |  0.501 |
| DHLx1       | CLK    | rise_constraint | unconditional      |     160 |   71.709 |  no table | yes  |      0.679 |  0.475 |
| DHLx1       | CLK    | rise_constraint | unconditional      |  226.27 |    84.48 |  no table | yes  |      0.649 |  0.455 |
| DHLx1       | CLK    | rise_constraint | unconditional      |     320 |   99.187 |  no table | yes  |      0.624 |  0.437 |
| DLLx2       | CLK    | fall_constraint | !D                 |       5 |   34.453 |   28.0762 | no   |      1.000 |  0.000 |
| DLLx2       | CLK    | fall_constraint | !D                 |      10 |   34.203 |   28.0762 | no   |      1.000 |  0.000 |
| DLLx2       | CLK    | fall_constraint | !D                 |      20 |   33.903 |   30.5176 | no   |      1.000 |  0.000 |
| DLLx2       | CLK    | fall_constraint | !D                 |   28.28 |   34.325 | off index | no   |      0.986 |  0.010 |
| DLLx2       | CLK    | fall_constraint | !D                 |      40 |    36.86 |   40.2832 | yes  |      0.869 |  0.092 |
| DLLx2       | CLK    | fall_constraint | !D                 |      80 |    46.47 |   80.5664 | yes  |      0.732 |  0.187 |
| DLLx2       | CLK    | fall_constraint | !D                 |  113.14 |   53.121 | off index | yes  |      0.688 |  0.219 |
| DLLx2       | CLK    | fall_constraint | !D                 |     160 |   62.377 |   161.133 | yes  |      0.656 |  0.241 |
| DLLx2       | CLK    | fall_constraint | !D                 |  226.27 |   72.962 | off index | yes  |      0.629 |  0.260 |
| DLLx2       | CLK    | fall_constraint | !D                 |     320 |   85.342 |   321.045 | yes  |      0.607 |  0.275 |
| DLLx2       | CLK    | fall_constraint | D                  |       5 |   30.844 |   23.8037 | no   |      1.000 |  0.000 |
| DLLx2       | CLK    | fall_constraint | D                  |      10 |   31.157 |   23.8037 | no   |      1.000 |  0.000 |
| DLLx2       | CLK    | fall_constraint | D                  |      20 |   33.175 |   28.0762 | no   |      1.000 |  0.000 |
| DLLx2       | CLK    | fall_constraint | D                  |   28.28 |   36.278 | off index | no   |      1.000 |  0.000 |
| DLLx2       | CLK    | fall_constraint | D                  |      40 |   41.211 |   40.2832 | no   |      0.912 |  0.062 |
| DLLx2       | CLK    | fall_constraint | D                  |      80 |   54.822 |   80.5664 | yes  |      0.774 |  0.158 |
| DLLx2       | CLK    | fall_constraint | D                  |  113.14 |   63.687 | off index | yes  |      0.725 |  0.192 |
| DLLx2       | CLK    | fall_constraint | D                  |     160 |   74.033 |   161.133 | yes  |      0.685 |  0.220 |
| DLLx2       | CLK    | fall_constraint | D                  |  226.27 |   85.871 | off index | yes  |      0.652 |  0.244 |
| DLLx2       | CLK    | fall_constraint | D                  |     320 |   100.47 |   321.045 | yes  |      0.626 |  0.262 |
| DLLx2       | CLK    | fall_constraint | unconditional      |       5 |   34.453 |  no table | no   |      1.000 |  0.000 |
| DLLx2       | CLK    | fall_constraint | unconditional      |      10 |   34.203 |  no table | no   |      1.000 |  0.000 |
| DLLx2       | CLK    | fall_constraint | unconditional      |      20 |   33.903 |  no table | no   |      1.000 |  0.000 |
| DLLx2       | CLK    | fall_constraint | unconditional      |   28.28 |   36.278 |  no table | no   |      1.000 |  0.000 |
| DLLx2       | CLK    | fall_constraint | unconditional      |      40 |   41.211 |  no table | no   |      0.912 |  0.062 |
| DLLx2       | CLK    | fall_constraint | unconditional      |      80 |   54.822 |  no table | yes  |      0.774 |  0.158 |
| DLLx2       | CLK    | fall_constraint | unconditional      |  113.14 |   63.687 |  no table | yes  |      0.725 |  0.192 |
| DLLx2       | CLK    | fall_constraint | unconditional      |     160 |   74.033 |  no table | yes  |      0.685 |  0.220 |
| DLLx2       | CLK    | fall_constraint | unconditional      |  226.27 |   85.871 |  no table | yes  |      0.652 |  0.244 |
| DLLx2       | CLK    | fall_constraint | unconditional      |     320 |   100.47 |  no table | yes  |      0.626 |  0.262 |
| ICGx1       | CLK    | fall_constraint | !ENA * !SE         |       5 |   19.916 |   20.1416 | no   |      1.000 |  0.000 |
| ICGx1       | CLK    | fall_constraint | !ENA * !SE         |      10 |   20.416 |   20.1416 | no   |      1.000 |  0.000 |
| ICGx1       | CLK    | fall_constraint | !ENA * !SE         |      20 |   22.166 |   23.1934 | no   |      0.943 |  0.040 |
| ICGx1       | CLK    | fall_constraint | !ENA * !SE         |      40 |   26.416 |   40.2832 | yes  |      0.764 |  0.165 |
| ICGx1       | CLK    | fall_constraint | !ENA * !SE         |   56.57 |   31.016 | off index | yes  |      0.719 |  0.196 |
| ICGx1       | CLK    | fall_constraint | !ENA * !SE         |      80 |   36.678 |   80.5664 | yes  |      0.683 |  0.222 |
| ICGx1       | CLK    | fall_constraint | !ENA * !SE         |  113.14 |   43.428 | off index | yes  |      0.654 |  0.243 |
| ICGx1       | CLK    | fall_constraint | !ENA * !SE         |     160 |   51.203 |   161.133 | yes  |      0.628 |  0.260 |
| ICGx1       | CLK    | fall_constraint | !ENA * !SE         |  226.27 |   59.966 | off index | yes  |      0.606 |  0.276 |
| ICGx1       | CLK    | fall_constraint | !ENA * !SE         |     320 |   69.787 |   321.045 | yes  |      0.587 |  0.289 |
| ICGx1       | CLK    | fall_constraint | !ENA * SE          |       5 |   27.543 |  no table | no   |      1.000 |  0.000 |
| ICGx1       | CLK    | fall_constraint | !ENA * SE          |      10 |   29.649 |  no table | no   |      1.000 |  0.000 |
| ICGx1       | CLK    | fall_constraint | !ENA * SE          |      20 |   34.086 |  no table | no   |      1.000 |  0.000 |
| ICGx1       | CLK    | fall_constraint | !ENA * SE          |      40 |   44.154 |  no table | no   |      0.942 |  0.041 |
| ICGx1       | CLK    | fall_constraint | !ENA * SE          |   56.57 |   51.019 |  no table | yes  |      0.861 |  0.097 |
| ICGx1       | CLK    | fall_constraint | !ENA * SE          |      80 |   58.948 |  no table | yes  |      0.795 |  0.144 |
| ICGx1       | CLK    | fall_constraint | !ENA * SE          |  113.14 |   67.759 |  no table | yes  |      0.740 |  0.182 |
| ICGx1       | CLK    | fall_constraint | !ENA * SE          |     160 |   77.458 |  no table | yes  |      0.694 |  0.214 |
| ICGx1       | CLK    | fall_constraint | !ENA * SE          |  226.27 |   88.164 |  no table | yes  |      0.656 |  0.241 |
| ICGx1       | CLK    | fall_constraint | !ENA * SE          |     320 |   99.528 |  no table | yes  |      0.624 |  0.263 |
| ICGx1       | CLK    | fall_constraint | ENA                |       5 |   27.543 |  no table | no   |      1.000 |  0.000 |
| ICGx1       | CLK    | fall_constraint | ENA                |      10 |    29.66 |  no table | no   |      1.000 |  0.000 |
| ICGx1       | CLK    | fall_constraint | ENA                |      20 |   34.097 |  no table | no   |      1.000 |  0.000 |
| ICGx1       | CLK    | fall_constraint | ENA                |      40 |   44.162 |  no table | no   |      0.942 |  0.041 |
| ICGx1       | CLK    | fall_constraint | ENA                |   56.57 |   51.032 |  no table | yes  |      0.861 |  0.097 |
| ICGx1       | CLK    | fall_constraint | ENA                |      80 |   58.964 |  no table | yes  |      0.795 |  0.144 |
| ICGx1       | CLK    | fall_constraint | ENA                |  113.14 |   67.777 |  no table | yes  |      0.740 |  0.182 |
| ICGx1       | CLK    | fall_constraint | ENA                |     160 |   77.476 |  no table | yes  |      0.694 |  0.214 |
| ICGx1       | CLK    | fall_constraint | ENA                |  226.27 |   88.185 |  no table | yes  |      0.656 |  0.241 |
| ICGx1       | CLK    | fall_constraint | ENA                |     320 |   99.546 |  no table | yes  |      0.624 |  0.263 |
| ICGx1       | CLK    | fall_constraint | unconditional      |       5 |   27.543 |  no table | no   |      1.000 |  0.000 |
| ICGx1       | CLK    | fall_constraint | unconditional      |      10 |    29.66 |  no table | no   |      1.000 |  0.000 |
| ICGx1       | CLK    | fall_constraint | unconditional      |      20 |   34.097 |  no table | no   |      1.000 |  0.000 |
| ICGx1       | CLK    | fall_constraint | unconditional      |      40 |   44.162 |  no table | no   |      0.942 |  0.041 |
| ICGx1       | CLK    | fall_constraint | unconditional      |   56.57 |   51.032 |  no table | yes  |      0.861 |  0.097 |
| ICGx1       | CLK    | fall_constraint | unconditional      |      80 |   58.964 |  no table | yes  |      0.795 |  0.144 |
| ICGx1       | CLK    | fall_constraint | unconditional      |  113.14 |   67.777 |  no table | yes  |      0.740 |  0.182 |
| ICGx1       | CLK    | fall_constraint | unconditional      |     160 |   77.476 |  no table | yes  |      0.694 |  0.214 |
| ICGx1       | CLK    | fall_constraint | unconditional      |  226.27 |   88.185 |  no table | yes  |      0.656 |  0.241 |
| ICGx1       | CLK    | fall_constraint | unconditional      |     320 |   99.546 |  no table | yes  |      0.624 |  0.263 |

The kit has no rise_constraint table for DFFASRHQNx1 pin CLK without when. Its rise_constraint tables of that pin carry when "(!D * RESETN * SETN)" and when "(D * RESETN * SETN)".

The kit has no fall_constraint table for DFFASRHQNx1 pin CLK without when. Its fall_constraint tables of that pin carry when "(!D * RESETN * SETN)" and when "(D * RESETN * SETN)".

The kit has no fall_constraint table for DFFASRHQNx1 pin RESETN when "!CLK * !D * SETN". Its fall_constraint tables of that pin carry when "(!CLK * SETN)" and when "(CLK * SETN)".

The kit has no fall_constraint table for DFFASRHQNx1 pin RESETN when "!CLK * D * SETN". Its fall_constraint tables of that pin carry when "(!CLK * SETN)" and when "(CLK * SETN)".

The kit has no fall_constraint table for DFFASRHQNx1 pin RESETN without when. Its fall_constraint tables of that pin carry when "(!CLK * SETN)" and when "(CLK * SETN)".

The kit has no fall_constraint table for DFFASRHQNx1 pin SETN when "!CLK * !D * RESETN". Its fall_constraint tables of that pin carry when "(!CLK * RESETN)" and when "(CLK * RESETN)".

The kit has no fall_constraint table for DFFASRHQNx1 pin SETN when "!CLK * D * RESETN". Its fall_constraint tables of that pin carry when "(!CLK * RESETN)" and when "(CLK * RESETN)".

The kit has no fall_constraint table for DFFASRHQNx1 pin SETN without when. Its fall_constraint tables of that pin carry when "(!CLK * RESETN)" and when "(CLK * RESETN)".

The kit has no rise_constraint table for DFFHQNx1 pin CLK without when. Its rise_constraint tables of that pin carry when "!D" and when "D".

The kit has no fall_constraint table for DFFHQNx1 pin CLK without when. Its fall_constraint tables of that pin carry when "!D" and when "D".

The kit has no rise_constraint table for DFFLQNx2 pin CLK without when. Its rise_constraint tables of that pin carry when "!D" and when "D".

The kit has no fall_constraint table for DFFLQNx2 pin CLK without when. Its fall_constraint tables of that pin carry when "!D" and when "D".

The kit has no rise_constraint table for DHLx1 pin CLK without when. Its rise_constraint tables of that pin carry when "!D" and when "D".

The kit has no fall_constraint table for DLLx2 pin CLK without when. Its fall_constraint tables of that pin carry when "!D" and when "D".

The kit has no fall_constraint table for ICGx1 pin CLK when "!ENA * SE". Its fall_constraint tables of that pin carry when "(!ENA * !SE)" and when "(ENA) + (!ENA * SE)".

The kit has no fall_constraint table for ICGx1 pin CLK when "ENA". Its fall_constraint tables of that pin carry when "(!ENA * !SE)" and when "(ENA) + (!ENA * SE)".

The kit has no fall_constraint table for ICGx1 pin CLK without when. Its fall_constraint tables of that pin carry when "(!ENA * !SE)" and when "(ENA) + (!ENA * SE)".
