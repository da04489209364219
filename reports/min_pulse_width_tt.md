# Minimum pulse width at TT

The written widths come from `lib/olarcfinder_tt.lib`, made by the run "make release and make lib on 2026-12-20 (the model-guided search, six cells at TT, every search at 0.72, 2.88, 5.76, 11.52 and 23.04 fF), whose library is the committed lib/olarcfinder_tt.lib", and the kit's widths from `$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib`.

It was made with `python3 -m olarcfinder.check.pulses lib/olarcfinder_tt.lib --run 'make release and make lib on 2026-12-20 (the model-guided search, six cells at TT, every search at 0.72, 2.88, 5.76, 11.52 and 23.04 fF), whose library is the committed lib/olarcfinder_tt.lib' --out reports/min_pulse_width_tt.md`.

Each width is the time between the two 50 % crossings of a pulse whose two edges are straight ramps with the slew of the index. A ramp crosses the whole swing in ramp = slew / r, where r is the share of the swing between the library's slew thresholds. A pulse narrower than one ramp becomes a triangle that never reaches the far rail, and it travels the share min(1, (width + ramp) / (2 × ramp)) of the swing. A high pulse (rise_constraint) peaks at that share of the 0.7 V supply, and a low pulse (fall_constraint) bottoms out at the supply less that share of it. The peak columns give the share travelled and that level.

For a high pulse the rising slew thresholds of 10 % and 90 % give r = 0.8. Such a point is a runt when its peak stays below 90 % of the swing, which happens exactly when the width is below 1 × slew.

For a low pulse the falling slew thresholds of 10 % and 90 % give r = 0.8. Such a point is a runt when its lowest level stays above 10 % of the supply, which happens exactly when the width is below 1 × slew.

The written width is the measured boundary even at a runt point. A width raised to a floor could never fail just outside it in a direct run.

The table below gives every min_pulse_width table at each slew of its index, and 127 of its 252 points are runts.

| cell        | pin    | table           | when               | slew ps | width ps |   kit ps | runt | peak share | peak V |
| ----------- | ------ | --------------- | ------------------ | ------: | -------: | -------: | ---- | ---------: | -----: |
| DFFASRHQNx1 | CLK    | rise_constraint | !D * RESETN * SETN |       5 |   37.251 |   32.959 | no   |      1.000 |  0.700 |
| DFFASRHQNx1 | CLK    | rise_constraint | !D * RESETN * SETN |      10 |   37.023 |   32.959 | no   |      1.000 |  0.700 |
| DFFASRHQNx1 | CLK    | rise_constraint | !D * RESETN * SETN |      20 |   37.188 |   32.959 | no   |      1.000 |  0.700 |
| DFFASRHQNx1 | CLK    | rise_constraint | !D * RESETN * SETN |      40 |   40.511 |  40.2832 | no   |      0.905 |  0.634 |
| DFFASRHQNx1 | CLK    | rise_constraint | !D * RESETN * SETN |      80 |    51.84 |  80.5664 | yes  |      0.759 |  0.531 |
| DFFASRHQNx1 | CLK    | rise_constraint | !D * RESETN * SETN |     160 |   71.499 |  161.133 | yes  |      0.679 |  0.475 |
| DFFASRHQNx1 | CLK    | rise_constraint | !D * RESETN * SETN |     320 |   97.457 |  321.045 | yes  |      0.622 |  0.435 |
| DFFASRHQNx1 | CLK    | fall_constraint | !D * RESETN * SETN |       5 |   29.822 |  30.5176 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | CLK    | fall_constraint | !D * RESETN * SETN |      10 |   29.822 |  30.5176 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | CLK    | fall_constraint | !D * RESETN * SETN |      20 |   31.078 |  30.5176 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | CLK    | fall_constraint | !D * RESETN * SETN |      40 |   38.556 |  40.2832 | yes  |      0.886 |  0.080 |
| DFFASRHQNx1 | CLK    | fall_constraint | !D * RESETN * SETN |      80 |   51.449 |  80.5664 | yes  |      0.757 |  0.170 |
| DFFASRHQNx1 | CLK    | fall_constraint | !D * RESETN * SETN |     160 |   69.214 |  161.133 | yes  |      0.673 |  0.229 |
| DFFASRHQNx1 | CLK    | fall_constraint | !D * RESETN * SETN |     320 |   92.866 |  321.045 | yes  |      0.616 |  0.269 |
| DFFASRHQNx1 | CLK    | rise_constraint | D * RESETN * SETN  |       5 |   49.634 |  39.9888 | no   |      1.000 |  0.700 |
| DFFASRHQNx1 | CLK    | rise_constraint | D * RESETN * SETN  |      10 |   49.443 |  42.2478 | no   |      1.000 |  0.700 |
| DFFASRHQNx1 | CLK    | rise_constraint | D * RESETN * SETN  |      20 |    49.94 |  42.2478 | no   |      1.000 |  0.700 |
| DFFASRHQNx1 | CLK    | rise_constraint | D * RESETN * SETN  |      40 |   54.219 |  45.3186 | no   |      1.000 |  0.700 |
| DFFASRHQNx1 | CLK    | rise_constraint | D * RESETN * SETN  |      80 |   64.037 |  80.5664 | yes  |      0.820 |  0.574 |
| DFFASRHQNx1 | CLK    | rise_constraint | D * RESETN * SETN  |     160 |   83.572 |  161.133 | yes  |      0.709 |  0.496 |
| DFFASRHQNx1 | CLK    | rise_constraint | D * RESETN * SETN  |     320 |   111.83 |  321.045 | yes  |      0.640 |  0.448 |
| DFFASRHQNx1 | CLK    | fall_constraint | D * RESETN * SETN  |       5 |   28.237 |  28.0762 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | CLK    | fall_constraint | D * RESETN * SETN  |      10 |   28.337 |  28.0762 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | CLK    | fall_constraint | D * RESETN * SETN  |      20 |   30.021 |  30.5176 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | CLK    | fall_constraint | D * RESETN * SETN  |      40 |   38.382 |  40.2832 | yes  |      0.884 |  0.081 |
| DFFASRHQNx1 | CLK    | fall_constraint | D * RESETN * SETN  |      80 |    52.12 |  80.5664 | yes  |      0.761 |  0.168 |
| DFFASRHQNx1 | CLK    | fall_constraint | D * RESETN * SETN  |     160 |   70.971 |  161.133 | yes  |      0.677 |  0.226 |
| DFFASRHQNx1 | CLK    | fall_constraint | D * RESETN * SETN  |     320 |   96.215 |  321.045 | yes  |      0.620 |  0.266 |
| DFFASRHQNx1 | CLK    | rise_constraint | unconditional      |       5 |   49.634 | no table | no   |      1.000 |  0.700 |
| DFFASRHQNx1 | CLK    | rise_constraint | unconditional      |      10 |   49.443 | no table | no   |      1.000 |  0.700 |
| DFFASRHQNx1 | CLK    | rise_constraint | unconditional      |      20 |    49.94 | no table | no   |      1.000 |  0.700 |
| DFFASRHQNx1 | CLK    | rise_constraint | unconditional      |      40 |   54.219 | no table | no   |      1.000 |  0.700 |
| DFFASRHQNx1 | CLK    | rise_constraint | unconditional      |      80 |   64.037 | no table | yes  |      0.820 |  0.574 |
| DFFASRHQNx1 | CLK    | rise_constraint | unconditional      |     160 |   83.572 | no table | yes  |      0.709 |  0.496 |
| DFFASRHQNx1 | CLK    | rise_constraint | unconditional      |     320 |   111.83 | no table | yes  |      0.640 |  0.448 |
| DFFASRHQNx1 | CLK    | fall_constraint | unconditional      |       5 |   29.822 | no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | CLK    | fall_constraint | unconditional      |      10 |   29.822 | no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | CLK    | fall_constraint | unconditional      |      20 |   31.078 | no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | CLK    | fall_constraint | unconditional      |      40 |   38.556 | no table | yes  |      0.886 |  0.080 |
| DFFASRHQNx1 | CLK    | fall_constraint | unconditional      |      80 |    52.12 | no table | yes  |      0.761 |  0.168 |
| DFFASRHQNx1 | CLK    | fall_constraint | unconditional      |     160 |   70.971 | no table | yes  |      0.677 |  0.226 |
| DFFASRHQNx1 | CLK    | fall_constraint | unconditional      |     320 |   96.215 | no table | yes  |      0.620 |  0.266 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * !D * SETN   |       5 |   24.869 | no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * !D * SETN   |      10 |    25.89 | no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * !D * SETN   |      20 |   29.316 | no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * !D * SETN   |      40 |    38.83 | no table | yes  |      0.888 |  0.078 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * !D * SETN   |      80 |   53.947 | no table | yes  |      0.770 |  0.161 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * !D * SETN   |     160 |    76.29 | no table | yes  |      0.691 |  0.216 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * !D * SETN   |     320 |    109.2 | no table | yes  |      0.636 |  0.254 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * D * SETN    |       5 |    24.77 | no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * D * SETN    |      10 |   25.805 | no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * D * SETN    |      20 |   29.262 | no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * D * SETN    |      40 |    38.82 | no table | yes  |      0.888 |  0.078 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * D * SETN    |      80 |   53.958 | no table | yes  |      0.770 |  0.161 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * D * SETN    |     160 |    76.34 | no table | yes  |      0.691 |  0.216 |
| DFFASRHQNx1 | RESETN | fall_constraint | !CLK * D * SETN    |     320 |   109.23 | no table | yes  |      0.637 |  0.254 |
| DFFASRHQNx1 | RESETN | fall_constraint | CLK * SETN         |       5 |   24.076 |  25.6348 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | RESETN | fall_constraint | CLK * SETN         |      10 |   26.198 |  25.6348 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | RESETN | fall_constraint | CLK * SETN         |      20 |   30.542 |  30.5176 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | RESETN | fall_constraint | CLK * SETN         |      40 |   39.008 |  40.2832 | yes  |      0.890 |  0.077 |
| DFFASRHQNx1 | RESETN | fall_constraint | CLK * SETN         |      80 |   51.532 |  80.5664 | yes  |      0.758 |  0.170 |
| DFFASRHQNx1 | RESETN | fall_constraint | CLK * SETN         |     160 |   68.157 |  161.133 | yes  |      0.670 |  0.231 |
| DFFASRHQNx1 | RESETN | fall_constraint | CLK * SETN         |     320 |   86.365 |  321.045 | yes  |      0.608 |  0.274 |
| DFFASRHQNx1 | RESETN | fall_constraint | unconditional      |       5 |   24.869 | no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | RESETN | fall_constraint | unconditional      |      10 |   26.198 | no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | RESETN | fall_constraint | unconditional      |      20 |   30.542 | no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | RESETN | fall_constraint | unconditional      |      40 |   39.008 | no table | yes  |      0.890 |  0.077 |
| DFFASRHQNx1 | RESETN | fall_constraint | unconditional      |      80 |   53.958 | no table | yes  |      0.770 |  0.161 |
| DFFASRHQNx1 | RESETN | fall_constraint | unconditional      |     160 |    76.34 | no table | yes  |      0.691 |  0.216 |
| DFFASRHQNx1 | RESETN | fall_constraint | unconditional      |     320 |   109.23 | no table | yes  |      0.637 |  0.254 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * !D * RESETN |       5 |   30.119 | no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * !D * RESETN |      10 |   32.858 | no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * !D * RESETN |      20 |   37.958 | no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * !D * RESETN |      40 |   48.038 | no table | no   |      0.980 |  0.014 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * !D * RESETN |      80 |   63.862 | no table | yes  |      0.819 |  0.126 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * !D * RESETN |     160 |   85.338 | no table | yes  |      0.713 |  0.201 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * !D * RESETN |     320 |   112.65 | no table | yes  |      0.641 |  0.251 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * D * RESETN  |       5 |    30.02 | no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * D * RESETN  |      10 |   32.683 | no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * D * RESETN  |      20 |   37.781 | no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * D * RESETN  |      40 |   48.078 | no table | no   |      0.981 |  0.013 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * D * RESETN  |      80 |   64.339 | no table | yes  |      0.822 |  0.125 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * D * RESETN  |     160 |   86.182 | no table | yes  |      0.715 |  0.199 |
| DFFASRHQNx1 | SETN   | fall_constraint | !CLK * D * RESETN  |     320 |   113.85 | no table | yes  |      0.642 |  0.250 |
| DFFASRHQNx1 | SETN   | fall_constraint | CLK * RESETN       |       5 |   40.025 |  37.3054 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | CLK * RESETN       |      10 |   41.923 |  37.3054 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | CLK * RESETN       |      20 |    46.35 |  41.0652 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | CLK * RESETN       |      40 |   55.911 |  47.8363 | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | CLK * RESETN       |      80 |    74.45 |  80.5664 | yes  |      0.872 |  0.089 |
| DFFASRHQNx1 | SETN   | fall_constraint | CLK * RESETN       |     160 |   101.81 |  161.133 | yes  |      0.755 |  0.172 |
| DFFASRHQNx1 | SETN   | fall_constraint | CLK * RESETN       |     320 |   139.39 |  321.045 | yes  |      0.674 |  0.228 |
| DFFASRHQNx1 | SETN   | fall_constraint | unconditional      |       5 |   40.025 | no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | unconditional      |      10 |   41.923 | no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | unconditional      |      20 |    46.35 | no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | unconditional      |      40 |   55.911 | no table | no   |      1.000 |  0.000 |
| DFFASRHQNx1 | SETN   | fall_constraint | unconditional      |      80 |    74.45 | no table | yes  |      0.872 |  0.089 |
| DFFASRHQNx1 | SETN   | fall_constraint | unconditional      |     160 |   101.81 | no table | yes  |      0.755 |  0.172 |
| DFFASRHQNx1 | SETN   | fall_constraint | unconditional      |     320 |   139.39 | no table | yes  |      0.674 |  0.228 |
| DFFHQNx1    | CLK    | rise_constraint | !D                 |       5 |   31.011 |  28.0762 | no   |      1.000 |  0.700 |
| DFFHQNx1    | CLK    | rise_constraint | !D                 |      10 |   31.011 |  28.0762 | no   |      1.000 |  0.700 |
| DFFHQNx1    | CLK    | rise_constraint | !D                 |      20 |   31.549 |  28.0762 | no   |      1.000 |  0.700 |
| DFFHQNx1    | CLK    | rise_constraint | !D                 |      40 |   36.573 |  40.2832 | yes  |      0.866 |  0.606 |
| DFFHQNx1    | CLK    | rise_constraint | !D                 |      80 |    48.38 |  80.5664 | yes  |      0.742 |  0.519 |
| DFFHQNx1    | CLK    | rise_constraint | !D                 |     160 |   67.097 |  161.133 | yes  |      0.668 |  0.467 |
| DFFHQNx1    | CLK    | rise_constraint | !D                 |     320 |   91.336 |  321.045 | yes  |      0.614 |  0.430 |
| DFFHQNx1    | CLK    | fall_constraint | !D                 |       5 |   26.652 |  25.9399 | no   |      1.000 |  0.000 |
| DFFHQNx1    | CLK    | fall_constraint | !D                 |      10 |   26.821 |  25.9399 | no   |      1.000 |  0.000 |
| DFFHQNx1    | CLK    | fall_constraint | !D                 |      20 |   28.744 |  28.0762 | no   |      1.000 |  0.000 |
| DFFHQNx1    | CLK    | fall_constraint | !D                 |      40 |   36.611 |  40.2832 | yes  |      0.866 |  0.094 |
| DFFHQNx1    | CLK    | fall_constraint | !D                 |      80 |   48.944 |  80.5664 | yes  |      0.745 |  0.179 |
| DFFHQNx1    | CLK    | fall_constraint | !D                 |     160 |   65.747 |  161.133 | yes  |      0.664 |  0.235 |
| DFFHQNx1    | CLK    | fall_constraint | !D                 |     320 |   88.086 |  321.045 | yes  |      0.610 |  0.273 |
| DFFHQNx1    | CLK    | rise_constraint | D                  |       5 |   49.139 |  35.4004 | no   |      1.000 |  0.700 |
| DFFHQNx1    | CLK    | rise_constraint | D                  |      10 |   49.002 |  35.4004 | no   |      1.000 |  0.700 |
| DFFHQNx1    | CLK    | rise_constraint | D                  |      20 |   49.599 |  35.4004 | no   |      1.000 |  0.700 |
| DFFHQNx1    | CLK    | rise_constraint | D                  |      40 |   52.895 |  40.2832 | no   |      1.000 |  0.700 |
| DFFHQNx1    | CLK    | rise_constraint | D                  |      80 |   61.551 |  80.5664 | yes  |      0.808 |  0.565 |
| DFFHQNx1    | CLK    | rise_constraint | D                  |     160 |   78.055 |  161.133 | yes  |      0.695 |  0.487 |
| DFFHQNx1    | CLK    | rise_constraint | D                  |     320 |   105.13 |  321.045 | yes  |      0.631 |  0.442 |
| DFFHQNx1    | CLK    | fall_constraint | D                  |       5 |   19.321 |  21.9727 | no   |      1.000 |  0.000 |
| DFFHQNx1    | CLK    | fall_constraint | D                  |      10 |   20.431 |  21.9727 | no   |      1.000 |  0.000 |
| DFFHQNx1    | CLK    | fall_constraint | D                  |      20 |   25.048 |  25.6348 | no   |      1.000 |  0.000 |
| DFFHQNx1    | CLK    | fall_constraint | D                  |      40 |   34.073 |  40.2832 | yes  |      0.841 |  0.111 |
| DFFHQNx1    | CLK    | fall_constraint | D                  |      80 |   46.736 |  80.5664 | yes  |      0.734 |  0.186 |
| DFFHQNx1    | CLK    | fall_constraint | D                  |     160 |    63.62 |  161.133 | yes  |      0.659 |  0.239 |
| DFFHQNx1    | CLK    | fall_constraint | D                  |     320 |   85.927 |  321.045 | yes  |      0.607 |  0.275 |
| DFFHQNx1    | CLK    | rise_constraint | unconditional      |       5 |   49.139 | no table | no   |      1.000 |  0.700 |
| DFFHQNx1    | CLK    | rise_constraint | unconditional      |      10 |   49.002 | no table | no   |      1.000 |  0.700 |
| DFFHQNx1    | CLK    | rise_constraint | unconditional      |      20 |   49.599 | no table | no   |      1.000 |  0.700 |
| DFFHQNx1    | CLK    | rise_constraint | unconditional      |      40 |   52.895 | no table | no   |      1.000 |  0.700 |
| DFFHQNx1    | CLK    | rise_constraint | unconditional      |      80 |   61.551 | no table | yes  |      0.808 |  0.565 |
| DFFHQNx1    | CLK    | rise_constraint | unconditional      |     160 |   78.055 | no table | yes  |      0.695 |  0.487 |
| DFFHQNx1    | CLK    | rise_constraint | unconditional      |     320 |   105.13 | no table | yes  |      0.631 |  0.442 |
| DFFHQNx1    | CLK    | fall_constraint | unconditional      |       5 |   26.652 | no table | no   |      1.000 |  0.000 |
| DFFHQNx1    | CLK    | fall_constraint | unconditional      |      10 |   26.821 | no table | no   |      1.000 |  0.000 |
| DFFHQNx1    | CLK    | fall_constraint | unconditional      |      20 |   28.744 | no table | no   |      1.000 |  0.000 |
| DFFHQNx1    | CLK    | fall_constraint | unconditional      |      40 |   36.611 | no table | yes  |      0.866 |  0.094 |
| DFFHQNx1    | CLK    | fall_constraint | unconditional      |      80 |   48.944 | no table | yes  |      0.745 |  0.179 |
| DFFHQNx1    | CLK    | fall_constraint | unconditional      |     160 |   65.747 | no table | yes  |      0.664 |  0.235 |
| DFFHQNx1    | CLK    | fall_constraint | unconditional      |     320 |   88.086 | no table | yes  |      0.610 |  0.273 |
| DFFLQNx2    | CLK    | rise_constraint | !D                 |       5 |   20.609 |  21.9727 | no   |      1.000 |  0.700 |
| DFFLQNx2    | CLK    | rise_constraint | !D                 |      10 |   21.889 |  21.9727 | no   |      1.000 |  0.700 |
| DFFLQNx2    | CLK    | rise_constraint | !D                 |      20 |   25.873 |  25.6348 | no   |      1.000 |  0.700 |
| DFFLQNx2    | CLK    | rise_constraint | !D                 |      40 |   34.586 |  40.2832 | yes  |      0.846 |  0.592 |
| DFFLQNx2    | CLK    | rise_constraint | !D                 |      80 |   46.946 |  80.5664 | yes  |      0.735 |  0.514 |
| DFFLQNx2    | CLK    | rise_constraint | !D                 |     160 |   63.578 |  161.133 | yes  |      0.659 |  0.461 |
| DFFLQNx2    | CLK    | rise_constraint | !D                 |     320 |   85.279 |  321.045 | yes  |      0.607 |  0.425 |
| DFFLQNx2    | CLK    | fall_constraint | !D                 |       5 |   51.219 |  46.6537 | no   |      1.000 |  0.000 |
| DFFLQNx2    | CLK    | fall_constraint | !D                 |      10 |    51.01 |  46.6537 | no   |      1.000 |  0.000 |
| DFFLQNx2    | CLK    | fall_constraint | !D                 |      20 |   51.562 |  46.6537 | no   |      1.000 |  0.000 |
| DFFLQNx2    | CLK    | fall_constraint | !D                 |      40 |   56.766 |   50.354 | no   |      1.000 |  0.000 |
| DFFLQNx2    | CLK    | fall_constraint | !D                 |      80 |   71.274 |  80.5664 | yes  |      0.856 |  0.101 |
| DFFLQNx2    | CLK    | fall_constraint | !D                 |     160 |   94.733 |  161.133 | yes  |      0.737 |  0.184 |
| DFFLQNx2    | CLK    | fall_constraint | !D                 |     320 |   127.44 |  321.045 | yes  |      0.659 |  0.238 |
| DFFLQNx2    | CLK    | rise_constraint | D                  |       5 |   20.609 |  21.9727 | no   |      1.000 |  0.700 |
| DFFLQNx2    | CLK    | rise_constraint | D                  |      10 |   21.672 |  21.9727 | no   |      1.000 |  0.700 |
| DFFLQNx2    | CLK    | rise_constraint | D                  |      20 |    25.57 |  25.6348 | no   |      1.000 |  0.700 |
| DFFLQNx2    | CLK    | rise_constraint | D                  |      40 |   34.023 |  40.2832 | yes  |      0.840 |  0.588 |
| DFFLQNx2    | CLK    | rise_constraint | D                  |      80 |   46.058 |  80.5664 | yes  |      0.730 |  0.511 |
| DFFLQNx2    | CLK    | rise_constraint | D                  |     160 |   62.318 |  161.133 | yes  |      0.656 |  0.459 |
| DFFLQNx2    | CLK    | rise_constraint | D                  |     320 |   83.717 |  321.045 | yes  |      0.605 |  0.423 |
| DFFLQNx2    | CLK    | fall_constraint | D                  |       5 |   49.039 |  44.4508 | no   |      1.000 |  0.000 |
| DFFLQNx2    | CLK    | fall_constraint | D                  |      10 |   49.039 |  44.4508 | no   |      1.000 |  0.000 |
| DFFLQNx2    | CLK    | fall_constraint | D                  |      20 |   49.102 |  44.4508 | no   |      1.000 |  0.000 |
| DFFLQNx2    | CLK    | fall_constraint | D                  |      40 |   51.039 |  47.8363 | no   |      1.000 |  0.000 |
| DFFLQNx2    | CLK    | fall_constraint | D                  |      80 |   61.708 |  80.5664 | yes  |      0.809 |  0.134 |
| DFFLQNx2    | CLK    | fall_constraint | D                  |     160 |   80.789 |  161.133 | yes  |      0.702 |  0.209 |
| DFFLQNx2    | CLK    | fall_constraint | D                  |     320 |   108.02 |  321.045 | yes  |      0.635 |  0.255 |
| DFFLQNx2    | CLK    | rise_constraint | unconditional      |       5 |   20.609 | no table | no   |      1.000 |  0.700 |
| DFFLQNx2    | CLK    | rise_constraint | unconditional      |      10 |   21.889 | no table | no   |      1.000 |  0.700 |
| DFFLQNx2    | CLK    | rise_constraint | unconditional      |      20 |   25.873 | no table | no   |      1.000 |  0.700 |
| DFFLQNx2    | CLK    | rise_constraint | unconditional      |      40 |   34.586 | no table | yes  |      0.846 |  0.592 |
| DFFLQNx2    | CLK    | rise_constraint | unconditional      |      80 |   46.946 | no table | yes  |      0.735 |  0.514 |
| DFFLQNx2    | CLK    | rise_constraint | unconditional      |     160 |   63.578 | no table | yes  |      0.659 |  0.461 |
| DFFLQNx2    | CLK    | rise_constraint | unconditional      |     320 |   85.279 | no table | yes  |      0.607 |  0.425 |
| DFFLQNx2    | CLK    | fall_constraint | unconditional      |       5 |   51.219 | no table | no   |      1.000 |  0.000 |
| DFFLQNx2    | CLK    | fall_constraint | unconditional      |      10 |    51.01 | no table | no   |      1.000 |  0.000 |
| DFFLQNx2    | CLK    | fall_constraint | unconditional      |      20 |   51.562 | no table | no   |      1.000 |  0.000 |
| DFFLQNx2    | CLK    | fall_constraint | unconditional      |      40 |   56.766 | no table | no   |      1.000 |  0.000 |
| DFFLQNx2    | CLK    | fall_constraint | unconditional      |      80 |   71.274 | no table | yes  |      0.856 |  0.101 |
| DFFLQNx2    | CLK    | fall_constraint | unconditional      |     160 |   94.733 | no table | yes  |      0.737 |  0.184 |
| DFFLQNx2    | CLK    | fall_constraint | unconditional      |     320 |   127.44 | no table | yes  |      0.659 |  0.238 |
| DHLx1       | CLK    | rise_constraint | !D                 |       5 |   27.543 |  23.1934 | no   |      1.000 |  0.700 |
| DHLx1       | CLK    | rise_constraint | !D                 |      10 |   27.964 |  25.6348 | no   |      1.000 |  0.700 |
| DHLx1       | CLK    | rise_constraint | !D                 |      20 |   30.514 |  25.6348 | no   |      1.000 |  0.700 |
| DHLx1       | CLK    | rise_constraint | !D                 |      40 |   38.617 |  40.2832 | yes  |      0.886 |  0.620 |
| DHLx1       | CLK    | rise_constraint | !D                 |      80 |   52.092 |  80.5664 | yes  |      0.760 |  0.532 |
| DHLx1       | CLK    | rise_constraint | !D                 |     160 |   71.681 |  161.133 | yes  |      0.679 |  0.475 |
| DHLx1       | CLK    | rise_constraint | !D                 |     320 |   99.186 |  321.045 | yes  |      0.624 |  0.437 |
| DHLx1       | CLK    | rise_constraint | D                  |       5 |   19.817 |  20.1416 | no   |      1.000 |  0.700 |
| DHLx1       | CLK    | rise_constraint | D                  |      10 |   20.258 |  20.1416 | no   |      1.000 |  0.700 |
| DHLx1       | CLK    | rise_constraint | D                  |      20 |   23.652 |  23.1934 | no   |      0.973 |  0.681 |
| DHLx1       | CLK    | rise_constraint | D                  |      40 |   31.724 |  40.2832 | yes  |      0.817 |  0.572 |
| DHLx1       | CLK    | rise_constraint | D                  |      80 |   44.237 |  80.5664 | yes  |      0.721 |  0.505 |
| DHLx1       | CLK    | rise_constraint | D                  |     160 |   61.209 |  161.133 | yes  |      0.653 |  0.457 |
| DHLx1       | CLK    | rise_constraint | D                  |     320 |   83.051 |  321.045 | yes  |      0.604 |  0.423 |
| DHLx1       | CLK    | rise_constraint | unconditional      |       5 |   27.543 | no table | no   |      1.000 |  0.700 |
| DHLx1       | CLK    | rise_constraint | unconditional      |      10 |   27.964 | no table | no   |      1.000 |  0.700 |
| DHLx1       | CLK    | rise_constraint | unconditional      |      20 |   30.514 | no table | no   |      1.000 |  0.700 |
| DHLx1       | CLK    | rise_constraint | unconditional      |      40 |   38.617 | no table | yes  |      0.886 |  0.620 |
| DHLx1       | CLK    | rise_constraint | unconditional      |      80 |   52.092 | no table | yes  |      0.760 |  0.532 |
| DHLx1       | CLK    | rise_constraint | unconditional      |     160 |   71.681 | no table | yes  |      0.679 |  0.475 |
| DHLx1       | CLK    | rise_constraint | unconditional      |     320 |   99.186 | no table | yes  |      0.624 |  0.437 |
| DLLx2       | CLK    | fall_constraint | !D                 |       5 |   34.478 |  28.0762 | no   |      1.000 |  0.000 |
| DLLx2       | CLK    | fall_constraint | !D                 |      10 |   34.276 |  28.0762 | no   |      1.000 |  0.000 |
| DLLx2       | CLK    | fall_constraint | !D                 |      20 |   33.871 |  30.5176 | no   |      1.000 |  0.000 |
| DLLx2       | CLK    | fall_constraint | !D                 |      40 |   36.861 |  40.2832 | yes  |      0.869 |  0.092 |
| DLLx2       | CLK    | fall_constraint | !D                 |      80 |   46.439 |  80.5664 | yes  |      0.732 |  0.187 |
| DLLx2       | CLK    | fall_constraint | !D                 |     160 |   62.388 |  161.133 | yes  |      0.656 |  0.241 |
| DLLx2       | CLK    | fall_constraint | !D                 |     320 |   85.333 |  321.045 | yes  |      0.607 |  0.275 |
| DLLx2       | CLK    | fall_constraint | D                  |       5 |   30.812 |  23.8037 | no   |      1.000 |  0.000 |
| DLLx2       | CLK    | fall_constraint | D                  |      10 |   31.161 |  23.8037 | no   |      1.000 |  0.000 |
| DLLx2       | CLK    | fall_constraint | D                  |      20 |   33.196 |  28.0762 | no   |      1.000 |  0.000 |
| DLLx2       | CLK    | fall_constraint | D                  |      40 |   41.248 |  40.2832 | no   |      0.912 |  0.061 |
| DLLx2       | CLK    | fall_constraint | D                  |      80 |   54.791 |  80.5664 | yes  |      0.774 |  0.158 |
| DLLx2       | CLK    | fall_constraint | D                  |     160 |    74.03 |  161.133 | yes  |      0.685 |  0.220 |
| DLLx2       | CLK    | fall_constraint | D                  |     320 |   100.54 |  321.045 | yes  |      0.626 |  0.262 |
| DLLx2       | CLK    | fall_constraint | unconditional      |       5 |   34.478 | no table | no   |      1.000 |  0.000 |
| DLLx2       | CLK    | fall_constraint | unconditional      |      10 |   34.276 | no table | no   |      1.000 |  0.000 |
| DLLx2       | CLK    | fall_constraint | unconditional      |      20 |   33.871 | no table | no   |      1.000 |  0.000 |
| DLLx2       | CLK    | fall_constraint | unconditional      |      40 |   41.248 | no table | no   |      0.912 |  0.061 |
| DLLx2       | CLK    | fall_constraint | unconditional      |      80 |   54.791 | no table | yes  |      0.774 |  0.158 |
| DLLx2       | CLK    | fall_constraint | unconditional      |     160 |    74.03 | no table | yes  |      0.685 |  0.220 |
| DLLx2       | CLK    | fall_constraint | unconditional      |     320 |   100.54 | no table | yes  |      0.626 |  0.262 |
| ICGx1       | CLK    | fall_constraint | !ENA * !SE         |       5 |   19.916 |  20.1416 | no   |      1.000 |  0.000 |
| ICGx1       | CLK    | fall_constraint | !ENA * !SE         |      10 |   20.478 |  20.1416 | no   |      1.000 |  0.000 |
| ICGx1       | CLK    | fall_constraint | !ENA * !SE         |      20 |   22.213 |  23.1934 | no   |      0.944 |  0.039 |
| ICGx1       | CLK    | fall_constraint | !ENA * !SE         |      40 |   26.531 |  40.2832 | yes  |      0.765 |  0.164 |
| ICGx1       | CLK    | fall_constraint | !ENA * !SE         |      80 |   36.666 |  80.5664 | yes  |      0.683 |  0.222 |
| ICGx1       | CLK    | fall_constraint | !ENA * !SE         |     160 |    51.23 |  161.133 | yes  |      0.628 |  0.260 |
| ICGx1       | CLK    | fall_constraint | !ENA * !SE         |     320 |   69.691 |  321.045 | yes  |      0.587 |  0.289 |
| ICGx1       | CLK    | fall_constraint | !ENA * SE          |       5 |   27.543 | no table | no   |      1.000 |  0.000 |
| ICGx1       | CLK    | fall_constraint | !ENA * SE          |      10 |   29.649 | no table | no   |      1.000 |  0.000 |
| ICGx1       | CLK    | fall_constraint | !ENA * SE          |      20 |   34.086 | no table | no   |      1.000 |  0.000 |
| ICGx1       | CLK    | fall_constraint | !ENA * SE          |      40 |   44.154 | no table | no   |      0.942 |  0.041 |
| ICGx1       | CLK    | fall_constraint | !ENA * SE          |      80 |   58.948 | no table | yes  |      0.795 |  0.144 |
| ICGx1       | CLK    | fall_constraint | !ENA * SE          |     160 |   77.458 | no table | yes  |      0.694 |  0.214 |
| ICGx1       | CLK    | fall_constraint | !ENA * SE          |     320 |   99.528 | no table | yes  |      0.624 |  0.263 |
| ICGx1       | CLK    | fall_constraint | ENA                |       5 |   27.543 | no table | no   |      1.000 |  0.000 |
| ICGx1       | CLK    | fall_constraint | ENA                |      10 |   29.694 | no table | no   |      1.000 |  0.000 |
| ICGx1       | CLK    | fall_constraint | ENA                |      20 |   34.097 | no table | no   |      1.000 |  0.000 |
| ICGx1       | CLK    | fall_constraint | ENA                |      40 |   44.227 | no table | no   |      0.942 |  0.040 |
| ICGx1       | CLK    | fall_constraint | ENA                |      80 |   59.046 | no table | yes  |      0.795 |  0.143 |
| ICGx1       | CLK    | fall_constraint | ENA                |     160 |    77.56 | no table | yes  |      0.694 |  0.214 |
| ICGx1       | CLK    | fall_constraint | ENA                |     320 |   99.624 | no table | yes  |      0.625 |  0.263 |
| ICGx1       | CLK    | fall_constraint | unconditional      |       5 |   27.543 | no table | no   |      1.000 |  0.000 |
| ICGx1       | CLK    | fall_constraint | unconditional      |      10 |   29.694 | no table | no   |      1.000 |  0.000 |
| ICGx1       | CLK    | fall_constraint | unconditional      |      20 |   34.097 | no table | no   |      1.000 |  0.000 |
| ICGx1       | CLK    | fall_constraint | unconditional      |      40 |   44.227 | no table | no   |      0.942 |  0.040 |
| ICGx1       | CLK    | fall_constraint | unconditional      |      80 |   59.046 | no table | yes  |      0.795 |  0.143 |
| ICGx1       | CLK    | fall_constraint | unconditional      |     160 |    77.56 | no table | yes  |      0.694 |  0.214 |
| ICGx1       | CLK    | fall_constraint | unconditional      |     320 |   99.624 | no table | yes  |      0.625 |  0.263 |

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
