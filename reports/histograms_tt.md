# Model error by arc class for run "make release CORNER=tt with index points, make verify and signoff run signoff/olarcfinder.toml on 2026-12-21 in the working tree committed with this report, and verify --fine --bounds on the fine bounds of the run before index points"

This report was made with `python3 -m olarcfinder.check.histograms --signoff build/signoff/olarcfinder/report.json --reference build/signoff/olarcfinder/models/reference.tt.csv --direct build/verify/fine_tt.json --lib build/lib/tt/olarcfinder_tt.lib --run 'make release CORNER=tt with index points, make verify and signoff run signoff/olarcfinder.toml on 2026-12-21 in the working tree committed with this report, and verify --fine --bounds on the fine bounds of the run before index points' --out reports/histograms_tt.md`.

## 1. Delay and slew against ngspice

The figures are the delay and slew items of the arcs check in `build/signoff/olarcfinder/report.json` at corner tt. The error is (table - ngspice) / ngspice × 100 %, so a positive error is a table slower than ngspice. Each class is the timing type of the arc in `build/lib/tt/olarcfinder_tt.lib` with the kind of table. `build/lib/tt/olarcfinder_tt.lib` is the file that the sign-off run read (SHA-256 89b3cd7b7342).

Each item gives the smallest and the largest value of its ngspice runs, which cover the side states that the arc's when allows. The largest is taken, because the table must hold the slowest side state. The two values differ in 32 of the 160 figures, by at most 13.8 ps.

Items of other kinds carry no figure and are left out (capacitance 19, hold 20, pulse 36, recovery 4, removal 4, setup 20).

Bins are 1 % wide from -20 to 20 %. Each bin holds its lower edge and not its upper one, and an error outside that span is counted in an open row at the end it falls off.

### 1.1 clear delay (1 % bins)

```text
bin (%)       count  bar (one # per figure)
[-3.0, -2.0)      1  #
[-2.0, -1.0)      3  ###
[-1.0,  0.0)      3  ###
[ 0.0,  1.0)      1  #

count   8
median  -0.94 %
mean    -0.89 %
worst   -2.25 %  DFFASRHQNx1_ASAP7_75t_R/tt/delay/SETN-QN@!CLK&D&RESETN/fall/between
```

### 1.2 clear slew (1 % bins)

```text
bin (%)      count  bar (one # per figure)
[-1.0, 0.0)      8  ########

count   8
median  -0.28 %
mean    -0.36 %
worst   -0.88 %  DFFASRHQNx1_ASAP7_75t_R/tt/slew/SETN-QN/fall/between
```

### 1.3 combinational delay (1 % bins)

```text
bin (%)       count  bar (one # per figure)
[-3.0, -2.0)      1  #
[-2.0, -1.0)      9  #########
[-1.0,  0.0)     30  ##############################
[ 0.0,  1.0)      4  ####

count   44
median  -0.50 %
mean    -0.66 %
worst   -2.37 %  INVx1_ASAP7_75t_R/tt/delay/A-Y/fall/between
```

### 1.4 combinational slew (1 % bins)

```text
bin (%)       count  bar (one # per figure)
[-3.0, -2.0)      1  #
[-2.0, -1.0)      1  #
[-1.0,  0.0)     34  ##################################
[ 0.0,  1.0)      6  ######
[ 1.0,  2.0)      2  ##

count   44
median  -0.26 %
mean    -0.23 %
worst   -2.38 %  INVx1_ASAP7_75t_R/tt/slew/A-Y/fall/between
```

### 1.5 falling_edge delay (1 % bins)

```text
bin (%)      count  bar (one # per figure)
[-1.0, 0.0)      6  ######
[ 0.0, 1.0)      2  ##

count   8
median  -0.10 %
mean    -0.28 %
worst   -0.89 %  DFFLQNx2_ASAP7_75t_R/tt/delay/CLK-QN/rise/between
```

### 1.6 falling_edge slew (1 % bins)

```text
bin (%)      count  bar (one # per figure)
[-1.0, 0.0)      6  ######
[ 0.0, 1.0)      2  ##

count   8
median  -0.15 %
mean    -0.03 %
worst   -0.93 %  DFFLQNx2_ASAP7_75t_R/tt/slew/CLK-QN/rise/between
```

### 1.7 preset delay (1 % bins)

```text
bin (%)       count  bar (one # per figure)
[-2.0, -1.0)      1  #
[-1.0,  0.0)      7  #######

count   8
median  -0.60 %
mean    -0.67 %
worst   -1.28 %  DFFASRHQNx1_ASAP7_75t_R/tt/delay/RESETN-QN@!CLK&!D&SETN/rise/between
```

### 1.8 preset slew (1 % bins)

```text
bin (%)      count  bar (one # per figure)
[-1.0, 0.0)      8  ########

count   8
median  -0.59 %
mean    -0.59 %
worst   -0.97 %  DFFASRHQNx1_ASAP7_75t_R/tt/slew/RESETN-QN@CLK&SETN/rise/between
```

### 1.9 rising_edge delay (1 % bins)

```text
bin (%)      count  bar (one # per figure)
[-1.0, 0.0)     10  ##########
[ 0.0, 1.0)      2  ##

count   12
median  -0.21 %
mean    -0.26 %
worst   -0.83 %  DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise/between
```

### 1.10 rising_edge slew (1 % bins)

```text
bin (%)       count  bar (one # per figure)
[-2.0, -1.0)      1  #
[-1.0,  0.0)     11  ###########

count   12
median  -0.38 %
mean    -0.47 %
worst   -1.27 %  DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/fall/between
```

## 2. Delay and slew against the kit

The figures are the delay and slew rows of `build/signoff/olarcfinder/models/reference.tt.csv`, one for each table entry. The error is (own - kit) / kit × 100 %, so a positive error is a table slower than the kit's.

The file's 4860 constraint rows are left out of the histograms, because a percent error is meaningless for constraints that lie near zero.

The median of the absolute error is 3.40 % for delays and 2.46 % for slews, and 3.08 % for both together, the figure that signoff's reference check judges. Over the 4857 constraint rows whose kit value is not zero it is 14.80 %. Each row is an entry of the written table's own index, at which signoff's reference check interpolates the kit's table, so a row at an index value that the kit's grid lacks holds a written value against an interpolated kit value.

Bins are 1 % wide from -20 to 20 %. Each bin holds its lower edge and not its upper one, and an error outside that span is counted in an open row at the end it falls off.

### 2.1 clear delay (1 % bins)

```text
bin (%)       count  bar (one # per 2 figures, rounded up)
[-2.0, -1.0)      4  ##
[-1.0,  0.0)     18  #########
[ 0.0,  1.0)     32  ################
[ 1.0,  2.0)     55  ############################
[ 2.0,  3.0)     75  ######################################
[ 3.0,  4.0)     86  ###########################################
[ 4.0,  5.0)     71  ####################################
[ 5.0,  6.0)      2  #

count   343
median  +2.90 %
mean    +2.67 %
worst   +5.00 %  DFFASRHQNx1_ASAP7_75t_R SETN-QN@CLK&RESETN cell_fall [0 6]
```

### 2.2 clear slew (1 % bins)

```text
bin (%)       count  bar (one # per 5 figures, rounded up)
[-4.0, -3.0)      1  #
[-3.0, -2.0)      3  #
[-2.0, -1.0)     13  ###
[-1.0,  0.0)     17  ####
[ 0.0,  1.0)     15  ###
[ 1.0,  2.0)     17  ####
[ 2.0,  3.0)     24  #####
[ 3.0,  4.0)    208  ##########################################
[ 4.0,  5.0)     45  #########

count   343
median  +3.82 %
mean    +3.00 %
worst   +4.40 %  DFFASRHQNx1_ASAP7_75t_R SETN-QN@CLK&RESETN fall_transition [1 0]
```

### 2.3 combinational delay (1 % bins)

```text
bin (%)       count  bar (one # per 5 figures, rounded up)
[-6.0, -5.0)      5  #
[-5.0, -4.0)      3  #
[-4.0, -3.0)      6  ##
[-3.0, -2.0)     14  ###
[-2.0, -1.0)     30  ######
[-1.0,  0.0)     27  ######
[ 0.0,  1.0)     49  ##########
[ 1.0,  2.0)    109  ######################
[ 2.0,  3.0)    214  ###########################################
[ 3.0,  4.0)    193  #######################################
[ 4.0,  5.0)    127  ##########################
[ 5.0,  6.0)     31  #######
[ 6.0,  7.0)     15  ###
[ 7.0,  8.0)     16  ####
[ 8.0,  9.0)     12  ###
[ 9.0, 10.0)      7  ##
[10.0, 11.0)      6  ##
[11.0, 12.0)      8  ##
[12.0, 13.0)      9  ##
[13.0, 14.0)      5  #
[14.0, 15.0)      1  #
[15.0, 16.0)      3  #
[16.0, 17.0)      1  #
[17.0, 18.0)      1  #
[18.0, 19.0)      1  #
[19.0, 20.0)      2  #
[20.0, +inf)      1  #

count   896
median  +2.93 %
mean    +3.20 %
worst   +23.39 %  INVx1_ASAP7_75t_R A-Y cell_fall [6 0]
```

### 2.4 combinational slew (1 % bins)

```text
bin (%)        count  bar (one # per 6 figures, rounded up)
[-10.0, -9.0)      3  #
[ -9.0, -8.0)      2  #
[ -8.0, -7.0)      4  #
[ -7.0, -6.0)     12  ##
[ -6.0, -5.0)      7  ##
[ -5.0, -4.0)     10  ##
[ -4.0, -3.0)      9  ##
[ -3.0, -2.0)     31  ######
[ -2.0, -1.0)     29  #####
[ -1.0,  0.0)     29  #####
[  0.0,  1.0)     49  #########
[  1.0,  2.0)    124  #####################
[  2.0,  3.0)    271  ##############################################
[  3.0,  4.0)    153  ##########################
[  4.0,  5.0)    149  #########################
[  5.0,  6.0)      8  ##
[  6.0,  7.0)      4  #
[  7.0,  8.0)      2  #

count   896
median  +2.29 %
mean    +1.92 %
worst   -9.63 %  INVx1_ASAP7_75t_R A-Y rise_transition [3 1]
```

### 2.5 falling_edge delay (1 % bins)

```text
bin (%)     count  bar (one # per 2 figures, rounded up)
[1.0, 2.0)      8  ####
[2.0, 3.0)     34  #################
[3.0, 4.0)     58  #############################
[4.0, 5.0)     53  ###########################
[5.0, 6.0)     15  ########

count   168
median  +3.75 %
mean    +3.71 %
worst   +5.84 %  DFFLQNx2_ASAP7_75t_R CLK-QN cell_fall [0 1]
```

### 2.6 falling_edge slew (1 % bins)

```text
bin (%)     count  bar (one # per 2 figures, rounded up)
[1.0, 2.0)      5  ###
[2.0, 3.0)     58  #############################
[3.0, 4.0)     64  ################################
[4.0, 5.0)     41  #####################

count   168
median  +3.74 %
mean    +3.31 %
worst   +4.93 %  DLLx2_ASAP7_75t_R CLK-Q fall_transition [6 1]
```

### 2.7 preset delay (1 % bins)

```text
bin (%)       count  bar (one # per 3 figures, rounded up)
[ 1.0,  2.0)     20  #######
[ 2.0,  3.0)    133  #############################################
[ 3.0,  4.0)    125  ##########################################
[ 4.0,  5.0)     58  ####################
[ 5.0,  6.0)     20  #######
[ 6.0,  7.0)     10  ####
[ 7.0,  8.0)     10  ####
[ 8.0,  9.0)      4  ##
[ 9.0, 10.0)      2  #
[10.0, 11.0)      7  ###
[11.0, 12.0)      3  #

count   392
median  +3.24 %
mean    +3.75 %
worst   +11.70 %  DFFASRHQNx1_ASAP7_75t_R SETN-QN@!CLK&!D&!RESETN cell_rise [6 0]
```

### 2.8 preset slew (1 % bins)

```text
bin (%)      count  bar (one # per 5 figures, rounded up)
[-1.0, 0.0)      9  ##
[ 0.0, 1.0)     27  ######
[ 1.0, 2.0)    116  ########################
[ 2.0, 3.0)    234  ###############################################
[ 3.0, 4.0)      6  ##

count   392
median  +2.06 %
mean    +1.89 %
worst   +3.04 %  DFFASRHQNx1_ASAP7_75t_R SETN-QN@CLK&!RESETN rise_transition [2 0]
```

### 2.9 rising_edge delay (1 % bins)

```text
bin (%)       count  bar (one # per 2 figures, rounded up)
[ 2.0,  3.0)     15  ########
[ 3.0,  4.0)     50  #########################
[ 4.0,  5.0)     62  ###############################
[ 5.0,  6.0)     78  #######################################
[ 6.0,  7.0)     33  #################
[ 7.0,  8.0)     21  ###########
[ 8.0,  9.0)     10  #####
[ 9.0, 10.0)      6  ###
[10.0, 11.0)     13  #######
[11.0, 12.0)      4  ##
[12.0, 13.0)      1  #
[13.0, 14.0)      1  #

count   294
median  +5.20 %
mean    +5.57 %
worst   +13.11 %  DHLx1_ASAP7_75t_R CLK-Q cell_fall [6 0]
```

### 2.10 rising_edge slew (1 % bins)

```text
bin (%)     count  bar (one # per 3 figures, rounded up)
[1.0, 2.0)     11  ####
[2.0, 3.0)    101  ##################################
[3.0, 4.0)    101  ##################################
[4.0, 5.0)     60  ####################
[5.0, 6.0)     21  #######

count   294
median  +3.73 %
mean    +3.44 %
worst   +5.98 %  DFFASRHQNx1_ASAP7_75t_R CLK-QN fall_transition [3 0]
```

## 3. Constraints against direct runs

The figures are the points of `build/verify/fine_tt.json`, made by the run "python3 -m olarcfinder.check.verify build/lib/tt/olarcfinder_tt.lib --points tests/cases/direct_runs.txt --corner tt --fine --bounds build/verify/fine_tt_before_index_points.json --json build/verify/fine_tt.json" on `build/lib/tt/olarcfinder_tt.lib` at corner tt. The error is the written value less the bound found by the direct runs, so a positive error is pessimistic (the safe side) for every timing type, min_pulse_width included.

Under each class, worst optimistic names the most negative error and its point, or none when no error of the class is below zero.

Bins are 0.5 ps wide from -10 to 10 ps. Each bin holds its lower edge and not its upper one, and an error outside that span is counted in an open row at the end it falls off.

### 3.1 setup (0.5 ps bins)

```text
bin (ps)     count  bar (one # per figure)
[-0.5, 0.0)      4  ####
[ 0.0, 0.5)      5  #####
[ 0.5, 1.0)      2  ##
[ 1.0, 1.5)      1  #
[ 1.5, 2.0)      1  #

count   13
median  +0.25 ps
mean    +0.41 ps
worst   +1.56 ps  ICGx1_ASAP7_75t_R CLK-ENA setup_rising fall_constraint at 250/200 ps
worst optimistic  -0.12 ps  DFFHQNx1_ASAP7_75t_R CLK-D setup_rising rise_constraint at 30/70 ps
```

### 3.2 hold (0.5 ps bins)

```text
bin (ps)      count  bar (one # per figure)
[-2.5, -2.0)      1  #
[-2.0, -1.5)      0
[-1.5, -1.0)      1  #
[-1.0, -0.5)      2  ##
[-0.5,  0.0)      4  ####
[ 0.0,  0.5)      5  #####

count   13
median  -0.08 ps
mean    -0.36 ps
worst   -2.04 ps  ICGx1_ASAP7_75t_R CLK-SE hold_rising fall_constraint at 250/200 ps
worst optimistic  -2.04 ps  ICGx1_ASAP7_75t_R CLK-SE hold_rising fall_constraint at 250/200 ps
```

### 3.3 recovery (0.5 ps bins)

```text
bin (ps)     count  bar (one # per figure)
[-0.5, 0.0)      2  ##
[ 0.0, 0.5)      1  #
[ 0.5, 1.0)      1  #

count   4
median  +0.02 ps
mean    +0.11 ps
worst   +0.52 ps  DFFASRHQNx1_ASAP7_75t_R CLK-RESETN recovery_rising rise_constraint at 30/70 ps
worst optimistic  -0.12 ps  DFFASRHQNx1_ASAP7_75t_R CLK-SETN recovery_rising rise_constraint at 250/200 ps
```

### 3.4 removal (0.5 ps bins)

```text
bin (ps)     count  bar (one # per figure)
[-0.5, 0.0)      3  ###
[ 0.0, 0.5)      1  #

count   4
median  -0.09 ps
mean    -0.08 ps
worst   -0.19 ps  DFFASRHQNx1_ASAP7_75t_R CLK-RESETN removal_rising rise_constraint when D * SETN at 30/70 ps
worst optimistic  -0.19 ps  DFFASRHQNx1_ASAP7_75t_R CLK-RESETN removal_rising rise_constraint when D * SETN at 30/70 ps
```

### 3.5 min_pulse_width (0.5 ps bins)

```text
bin (ps)      count  bar (one # per figure)
[-1.0, -0.5)      1  #
[-0.5,  0.0)     10  ##########
[ 0.0,  0.5)      4  ####
[ 0.5,  1.0)      1  #

count   16
median  -0.09 ps
mean    -0.05 ps
worst   +0.87 ps  DFFLQNx2_ASAP7_75t_R CLK-CLK min_pulse_width fall_constraint when D at 30 ps
worst optimistic  -0.58 ps  DFFASRHQNx1_ASAP7_75t_R SETN-SETN min_pulse_width fall_constraint when !CLK * D * RESETN at 250 ps
```
