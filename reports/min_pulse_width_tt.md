# Minimum pulse width at TT

The written widths come from `lib/olarcfinder_tt.lib`, made by the run "make sample on commit 8b009e4 (DFFHQNx1 and DHLx1 at TT, empty cache), whose library is the committed lib/olarcfinder_tt.lib", and the kit's widths from `/opt/orfs/flow/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib`.

It was made with `python3 -m olarcfinder.pulses lib/olarcfinder_tt.lib --run 'make sample on commit 8b009e4 (DFFHQNx1 and DHLx1 at TT, empty cache), whose library is the committed lib/olarcfinder_tt.lib' --out reports/min_pulse_width_tt.md`.

Each width is the time between the two 50 % crossings of a pulse whose two edges are straight ramps with the slew of the index. A ramp crosses the whole swing in ramp = slew / r, where r is the share of the swing between the library's slew thresholds. A pulse narrower than one ramp becomes a triangle that never reaches the far rail, and it travels the share min(1, (width + ramp) / (2 × ramp)) of the swing. A high pulse (rise_constraint) peaks at that share of the 0.7 V supply, and a low pulse (fall_constraint) bottoms out at the supply less that share of it. The peak columns give the share travelled and that level.

For a high pulse the rising slew thresholds of 10 % and 90 % give r = 0.8. Such a point is a runt when its peak stays below 90 % of the swing, which happens exactly when the width is below 1 × slew.

For a low pulse the falling slew thresholds of 10 % and 90 % give r = 0.8. Such a point is a runt when its lowest level stays above 10 % of the supply, which happens exactly when the width is below 1 × slew.

The written width is the measured boundary even at a runt point. A width raised to a floor could never fail just outside it in a direct run.

The table below gives every min_pulse_width table at each slew of its index, and 34 of its 63 points are runts.

| cell     | pin | table           | when          | slew ps | width ps |   kit ps | runt | peak share | peak V |
| -------- | --- | --------------- | ------------- | ------: | -------: | -------: | ---- | ---------: | -----: |
| DFFHQNx1 | CLK | rise_constraint | !D            |       5 |   29.525 |  28.0762 | no   |      1.000 |  0.700 |
| DFFHQNx1 | CLK | rise_constraint | !D            |      10 |   29.587 |  28.0762 | no   |      1.000 |  0.700 |
| DFFHQNx1 | CLK | rise_constraint | !D            |      20 |   30.462 |  28.0762 | no   |      1.000 |  0.700 |
| DFFHQNx1 | CLK | rise_constraint | !D            |      40 |   36.025 |  40.2832 | yes  |      0.860 |  0.602 |
| DFFHQNx1 | CLK | rise_constraint | !D            |      80 |   48.025 |  80.5664 | yes  |      0.740 |  0.518 |
| DFFHQNx1 | CLK | rise_constraint | !D            |     160 |   66.618 |  161.133 | yes  |      0.667 |  0.467 |
| DFFHQNx1 | CLK | rise_constraint | !D            |     320 |   90.743 |  321.045 | yes  |      0.613 |  0.429 |
| DFFHQNx1 | CLK | fall_constraint | !D            |       5 |   26.454 |  25.9399 | no   |      1.000 |  0.000 |
| DFFHQNx1 | CLK | fall_constraint | !D            |      10 |   26.641 |  25.9399 | no   |      1.000 |  0.000 |
| DFFHQNx1 | CLK | fall_constraint | !D            |      20 |   28.704 |  28.0762 | no   |      1.000 |  0.000 |
| DFFHQNx1 | CLK | fall_constraint | !D            |      40 |   36.579 |  40.2832 | yes  |      0.866 |  0.094 |
| DFFHQNx1 | CLK | fall_constraint | !D            |      80 |   48.891 |  80.5664 | yes  |      0.744 |  0.179 |
| DFFHQNx1 | CLK | fall_constraint | !D            |     160 |   65.704 |  161.133 | yes  |      0.664 |  0.235 |
| DFFHQNx1 | CLK | fall_constraint | !D            |     320 |   88.079 |  321.045 | yes  |      0.610 |  0.273 |
| DFFHQNx1 | CLK | rise_constraint | D             |       5 |   37.449 |  35.4004 | no   |      1.000 |  0.700 |
| DFFHQNx1 | CLK | rise_constraint | D             |      10 |   37.449 |  35.4004 | no   |      1.000 |  0.700 |
| DFFHQNx1 | CLK | rise_constraint | D             |      20 |   38.262 |  35.4004 | no   |      1.000 |  0.700 |
| DFFHQNx1 | CLK | rise_constraint | D             |      40 |   42.512 |  40.2832 | no   |      0.925 |  0.648 |
| DFFHQNx1 | CLK | rise_constraint | D             |      80 |   54.199 |  80.5664 | yes  |      0.771 |  0.540 |
| DFFHQNx1 | CLK | rise_constraint | D             |     160 |   74.293 |  161.133 | yes  |      0.686 |  0.480 |
| DFFHQNx1 | CLK | rise_constraint | D             |     320 |   103.04 |  321.045 | yes  |      0.629 |  0.440 |
| DFFHQNx1 | CLK | fall_constraint | D             |       5 |   19.123 |  21.9727 | no   |      1.000 |  0.000 |
| DFFHQNx1 | CLK | fall_constraint | D             |      10 |   20.373 |  21.9727 | no   |      1.000 |  0.000 |
| DFFHQNx1 | CLK | fall_constraint | D             |      20 |   24.998 |  25.6348 | no   |      1.000 |  0.000 |
| DFFHQNx1 | CLK | fall_constraint | D             |      40 |   33.998 |  40.2832 | yes  |      0.840 |  0.112 |
| DFFHQNx1 | CLK | fall_constraint | D             |      80 |   46.686 |  80.5664 | yes  |      0.733 |  0.187 |
| DFFHQNx1 | CLK | fall_constraint | D             |     160 |   63.561 |  161.133 | yes  |      0.659 |  0.239 |
| DFFHQNx1 | CLK | fall_constraint | D             |     320 |   85.936 |  321.045 | yes  |      0.607 |  0.275 |
| DFFHQNx1 | CLK | rise_constraint | unconditional |       5 |   37.449 | no table | no   |      1.000 |  0.700 |
| DFFHQNx1 | CLK | rise_constraint | unconditional |      10 |   37.449 | no table | no   |      1.000 |  0.700 |
| DFFHQNx1 | CLK | rise_constraint | unconditional |      20 |   38.262 | no table | no   |      1.000 |  0.700 |
| DFFHQNx1 | CLK | rise_constraint | unconditional |      40 |   42.512 | no table | no   |      0.925 |  0.648 |
| DFFHQNx1 | CLK | rise_constraint | unconditional |      80 |   54.199 | no table | yes  |      0.771 |  0.540 |
| DFFHQNx1 | CLK | rise_constraint | unconditional |     160 |   74.293 | no table | yes  |      0.686 |  0.480 |
| DFFHQNx1 | CLK | rise_constraint | unconditional |     320 |   103.04 | no table | yes  |      0.629 |  0.440 |
| DFFHQNx1 | CLK | fall_constraint | unconditional |       5 |   26.454 | no table | no   |      1.000 |  0.000 |
| DFFHQNx1 | CLK | fall_constraint | unconditional |      10 |   26.641 | no table | no   |      1.000 |  0.000 |
| DFFHQNx1 | CLK | fall_constraint | unconditional |      20 |   28.704 | no table | no   |      1.000 |  0.000 |
| DFFHQNx1 | CLK | fall_constraint | unconditional |      40 |   36.579 | no table | yes  |      0.866 |  0.094 |
| DFFHQNx1 | CLK | fall_constraint | unconditional |      80 |   48.891 | no table | yes  |      0.744 |  0.179 |
| DFFHQNx1 | CLK | fall_constraint | unconditional |     160 |   65.704 | no table | yes  |      0.664 |  0.235 |
| DFFHQNx1 | CLK | fall_constraint | unconditional |     320 |   88.079 | no table | yes  |      0.610 |  0.273 |
| DHLx1    | CLK | rise_constraint | !D            |       5 |   23.383 |  23.1934 | no   |      1.000 |  0.700 |
| DHLx1    | CLK | rise_constraint | !D            |      10 |    24.32 |  25.6348 | no   |      1.000 |  0.700 |
| DHLx1    | CLK | rise_constraint | !D            |      20 |   27.633 |  25.6348 | no   |      1.000 |  0.700 |
| DHLx1    | CLK | rise_constraint | !D            |      40 |   36.508 |  40.2832 | yes  |      0.865 |  0.606 |
| DHLx1    | CLK | rise_constraint | !D            |      80 |   51.008 |  80.5664 | yes  |      0.755 |  0.529 |
| DHLx1    | CLK | rise_constraint | !D            |     160 |   71.758 |  161.133 | yes  |      0.679 |  0.476 |
| DHLx1    | CLK | rise_constraint | !D            |     320 |    99.07 |  321.045 | yes  |      0.624 |  0.437 |
| DHLx1    | CLK | rise_constraint | D             |       5 |   18.529 |  20.1416 | no   |      1.000 |  0.700 |
| DHLx1    | CLK | rise_constraint | D             |      10 |   19.341 |  20.1416 | no   |      1.000 |  0.700 |
| DHLx1    | CLK | rise_constraint | D             |      20 |   23.154 |  23.1934 | no   |      0.963 |  0.674 |
| DHLx1    | CLK | rise_constraint | D             |      40 |   31.466 |  40.2832 | yes  |      0.815 |  0.570 |
| DHLx1    | CLK | rise_constraint | D             |      80 |   44.091 |  80.5664 | yes  |      0.720 |  0.504 |
| DHLx1    | CLK | rise_constraint | D             |     160 |    60.81 |  161.133 | yes  |      0.652 |  0.456 |
| DHLx1    | CLK | rise_constraint | D             |     320 |   82.685 |  321.045 | yes  |      0.603 |  0.422 |
| DHLx1    | CLK | rise_constraint | unconditional |       5 |   23.383 | no table | no   |      1.000 |  0.700 |
| DHLx1    | CLK | rise_constraint | unconditional |      10 |    24.32 | no table | no   |      1.000 |  0.700 |
| DHLx1    | CLK | rise_constraint | unconditional |      20 |   27.633 | no table | no   |      1.000 |  0.700 |
| DHLx1    | CLK | rise_constraint | unconditional |      40 |   36.508 | no table | yes  |      0.865 |  0.606 |
| DHLx1    | CLK | rise_constraint | unconditional |      80 |   51.008 | no table | yes  |      0.755 |  0.529 |
| DHLx1    | CLK | rise_constraint | unconditional |     160 |   71.758 | no table | yes  |      0.679 |  0.476 |
| DHLx1    | CLK | rise_constraint | unconditional |     320 |    99.07 | no table | yes  |      0.624 |  0.437 |

The kit has no rise_constraint table for DFFHQNx1 pin CLK without when. Its rise_constraint tables of that pin carry when "!D" and when "D".

The kit has no fall_constraint table for DFFHQNx1 pin CLK without when. Its fall_constraint tables of that pin carry when "!D" and when "D".

The kit has no rise_constraint table for DHLx1 pin CLK without when. Its rise_constraint tables of that pin carry when "!D" and when "D".
