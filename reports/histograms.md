# Error histograms of the findings table

Written by vacap histogram (lib/vacap/histogram.tcl) from build/reports/findings.csv in run M1 of reports/run-search-cost.md (make reports).

error_pct = 100 (shipped - measured) / measured: how far the shipped value lies
from vacap's, positive where the shipped value is larger. One histogram a
quantity and netlist kind at each corner the kit ships a Liberty for
(tt_025C_1v80, ss_100C_1v60); rows at ss_125C_1v60 (162 rows) have no shipped
value and are not drawn here.

Bins, fixed: 5 % wide from -50 % to +50 %, and an open bin
below -50 % and one from +50 % up. Each bin [low, high) holds its
lower edge and not its upper one: a value on an edge is counted in the bin
above it (10.00 % in [10, 15)).
A row whose error_pct is NOT_MEASURED is counted as not measured, never
binned; a row whose corner proof failed (verdict FAIL), or whose two
capacitance methods disagree (METHODS_DISAGREE), is counted apart.

## capacitance, plain, tt_025C_1v80

```
         < -50 % |                                                    0
    [-50, -45) % |                                                    0
    [-45, -40) % |                                                    0
    [-40, -35) % |                                                    0
    [-35, -30) % | #                                                  1
    [-30, -25) % |                                                    0
    [-25, -20) % |                                                    0
    [-20, -15) % |                                                    0
    [-15, -10) % |                                                    0
     [-10, -5) % |                                                    0
       [-5, 0) % |                                                    0
        [0, 5) % |                                                    0
       [5, 10) % |                                                    0
      [10, 15) % |                                                    0
      [15, 20) % | #                                                  1
      [20, 25) % | #####                                              5
      [25, 30) % | ######                                             6
      [30, 35) % | ##                                                 2
      [35, 40) % | #                                                  1
      [40, 45) % |                                                    0
      [45, 50) % | ##                                                 2
         >= 50 % | #########                                          9
```

Rows binned: 27; 0 not measured.
Median: 30.92 %.
Least: -33.09 % (ebufn_8 Z).
Greatest: 91.67 % (mux4_2 S0).

## rise_capacitance, plain, tt_025C_1v80

```
         < -50 % |                                                    0
    [-50, -45) % |                                                    0
    [-45, -40) % |                                                    0
    [-40, -35) % |                                                    0
    [-35, -30) % |                                                    0
    [-30, -25) % |                                                    0
    [-25, -20) % |                                                    0
    [-20, -15) % |                                                    0
    [-15, -10) % |                                                    0
     [-10, -5) % |                                                    0
       [-5, 0) % |                                                    0
        [0, 5) % | #                                                  1
       [5, 10) % |                                                    0
      [10, 15) % |                                                    0
      [15, 20) % | #                                                  1
      [20, 25) % | ##########                                         10
      [25, 30) % | ##                                                 2
      [30, 35) % |                                                    0
      [35, 40) % | #                                                  1
      [40, 45) % | ##                                                 2
      [45, 50) % | ##                                                 2
         >= 50 % | #######                                            7
```

Rows binned: 26; 1 not measured.
Median: 27.46 %.
Least: 2.12 % (ebufn_8 TE_B).
Greatest: 91.54 % (mux4_2 S0).

## fall_capacitance, plain, tt_025C_1v80

```
         < -50 % |                                                    0
    [-50, -45) % |                                                    0
    [-45, -40) % |                                                    0
    [-40, -35) % |                                                    0
    [-35, -30) % |                                                    0
    [-30, -25) % |                                                    0
    [-25, -20) % |                                                    0
    [-20, -15) % |                                                    0
    [-15, -10) % |                                                    0
     [-10, -5) % |                                                    0
       [-5, 0) % |                                                    0
        [0, 5) % |                                                    0
       [5, 10) % |                                                    0
      [10, 15) % |                                                    0
      [15, 20) % | #                                                  1
      [20, 25) % | #                                                  1
      [25, 30) % | ###                                                3
      [30, 35) % | ######                                             6
      [35, 40) % | ##                                                 2
      [40, 45) % | ##                                                 2
      [45, 50) % |                                                    0
         >= 50 % | ###########                                        11
```

Rows binned: 26; 1 not measured.
Median: 40.75 %.
Least: 19.77 % (o2bb2ai_4 B2).
Greatest: 91.75 % (mux4_2 S0).

## capacitance, extracted, tt_025C_1v80

```
         < -50 % |                                                    0
    [-50, -45) % |                                                    0
    [-45, -40) % |                                                    0
    [-40, -35) % |                                                    0
    [-35, -30) % |                                                    0
    [-30, -25) % | ##                                                 2
    [-25, -20) % | #                                                  1
    [-20, -15) % | #                                                  1
    [-15, -10) % | ##                                                 2
     [-10, -5) % | ##                                                 2
       [-5, 0) % | ######                                             6
        [0, 5) % | #########                                          9
       [5, 10) % | #                                                  1
      [10, 15) % | ##                                                 2
      [15, 20) % |                                                    0
      [20, 25) % |                                                    0
      [25, 30) % |                                                    0
      [30, 35) % |                                                    0
      [35, 40) % |                                                    0
      [40, 45) % |                                                    0
      [45, 50) % |                                                    0
         >= 50 % |                                                    0
```

Rows binned: 26; 0 not measured, 1 whose two capacitance methods disagree (METHODS_DISAGREE).
Median: -1.35 %.
Least: -27.20 % (fa_1 CIN).
Greatest: 12.48 % (xnor3_1 A).

## rise_capacitance, extracted, tt_025C_1v80

```
         < -50 % |                                                    0
    [-50, -45) % |                                                    0
    [-45, -40) % |                                                    0
    [-40, -35) % |                                                    0
    [-35, -30) % |                                                    0
    [-30, -25) % | ##                                                 2
    [-25, -20) % |                                                    0
    [-20, -15) % | #                                                  1
    [-15, -10) % | ####                                               4
     [-10, -5) % | ##                                                 2
       [-5, 0) % | ##########                                         10
        [0, 5) % | #####                                              5
       [5, 10) % | #                                                  1
      [10, 15) % | #                                                  1
      [15, 20) % |                                                    0
      [20, 25) % |                                                    0
      [25, 30) % |                                                    0
      [30, 35) % |                                                    0
      [35, 40) % |                                                    0
      [40, 45) % |                                                    0
      [45, 50) % |                                                    0
         >= 50 % |                                                    0
```

Rows binned: 26; 0 not measured, 1 whose two capacitance methods disagree (METHODS_DISAGREE).
Median: -2.64 %.
Least: -26.35 % (fa_1 CIN).
Greatest: 11.77 % (xnor3_1 A).

## fall_capacitance, extracted, tt_025C_1v80

```
         < -50 % |                                                    0
    [-50, -45) % |                                                    0
    [-45, -40) % |                                                    0
    [-40, -35) % |                                                    0
    [-35, -30) % |                                                    0
    [-30, -25) % | ##                                                 2
    [-25, -20) % | #                                                  1
    [-20, -15) % | #                                                  1
    [-15, -10) % | ##                                                 2
     [-10, -5) % | ###                                                3
       [-5, 0) % | ####                                               4
        [0, 5) % | ########                                           8
       [5, 10) % | #                                                  1
      [10, 15) % | ####                                               4
      [15, 20) % |                                                    0
      [20, 25) % |                                                    0
      [25, 30) % |                                                    0
      [30, 35) % |                                                    0
      [35, 40) % |                                                    0
      [40, 45) % |                                                    0
      [45, 50) % |                                                    0
         >= 50 % |                                                    0
```

Rows binned: 26; 0 not measured, 1 whose two capacitance methods disagree (METHODS_DISAGREE).
Median: -0.40 %.
Least: -28.75 % (fa_1 B).
Greatest: 14.17 % (ebufn_8 TE_B).

## capacitance, plain, ss_100C_1v60

```
         < -50 % |                                                    0
    [-50, -45) % |                                                    0
    [-45, -40) % |                                                    0
    [-40, -35) % |                                                    0
    [-35, -30) % | #                                                  1
    [-30, -25) % |                                                    0
    [-25, -20) % |                                                    0
    [-20, -15) % |                                                    0
    [-15, -10) % |                                                    0
     [-10, -5) % |                                                    0
       [-5, 0) % |                                                    0
        [0, 5) % |                                                    0
       [5, 10) % |                                                    0
      [10, 15) % |                                                    0
      [15, 20) % |                                                    0
      [20, 25) % | #                                                  1
      [25, 30) % | #####                                              5
      [30, 35) % | #####                                              5
      [35, 40) % | ###                                                3
      [40, 45) % | #                                                  1
      [45, 50) % |                                                    0
         >= 50 % | ###########                                        11
```

Rows binned: 27; 0 not measured.
Median: 35.21 %.
Least: -33.92 % (ebufn_8 Z).
Greatest: 101.05 % (mux4_2 S0).

## rise_capacitance, plain, ss_100C_1v60

```
         < -50 % |                                                    0
    [-50, -45) % |                                                    0
    [-45, -40) % |                                                    0
    [-40, -35) % |                                                    0
    [-35, -30) % |                                                    0
    [-30, -25) % |                                                    0
    [-25, -20) % |                                                    0
    [-20, -15) % |                                                    0
    [-15, -10) % |                                                    0
     [-10, -5) % |                                                    0
       [-5, 0) % |                                                    0
        [0, 5) % |                                                    0
       [5, 10) % | #                                                  1
      [10, 15) % |                                                    0
      [15, 20) % |                                                    0
      [20, 25) % | #                                                  1
      [25, 30) % | #########                                          9
      [30, 35) % | ###                                                3
      [35, 40) % |                                                    0
      [40, 45) % | #                                                  1
      [45, 50) % | ##                                                 2
         >= 50 % | #########                                          9
```

Rows binned: 26; 1 not measured.
Median: 33.27 %.
Least: 9.05 % (ebufn_8 TE_B).
Greatest: 101.72 % (mux4_2 S0).

## fall_capacitance, plain, ss_100C_1v60

```
         < -50 % |                                                    0
    [-50, -45) % |                                                    0
    [-45, -40) % |                                                    0
    [-40, -35) % |                                                    0
    [-35, -30) % |                                                    0
    [-30, -25) % |                                                    0
    [-25, -20) % |                                                    0
    [-20, -15) % |                                                    0
    [-15, -10) % |                                                    0
     [-10, -5) % |                                                    0
       [-5, 0) % |                                                    0
        [0, 5) % |                                                    0
       [5, 10) % |                                                    0
      [10, 15) % |                                                    0
      [15, 20) % |                                                    0
      [20, 25) % | #                                                  1
      [25, 30) % | ##                                                 2
      [30, 35) % | ##                                                 2
      [35, 40) % | #######                                            7
      [40, 45) % | #                                                  1
      [45, 50) % | #                                                  1
         >= 50 % | ############                                       12
```

Rows binned: 26; 1 not measured.
Median: 46.61 %.
Least: 23.49 % (o2bb2ai_4 B2).
Greatest: 100.29 % (mux4_2 S0).

## capacitance, extracted, ss_100C_1v60

```
         < -50 % |                                                    0
    [-50, -45) % |                                                    0
    [-45, -40) % |                                                    0
    [-40, -35) % |                                                    0
    [-35, -30) % |                                                    0
    [-30, -25) % | ##                                                 2
    [-25, -20) % | #                                                  1
    [-20, -15) % | #                                                  1
    [-15, -10) % | #                                                  1
     [-10, -5) % | ###                                                3
       [-5, 0) % | ####                                               4
        [0, 5) % | #######                                            7
       [5, 10) % | ####                                               4
      [10, 15) % | ##                                                 2
      [15, 20) % | #                                                  1
      [20, 25) % |                                                    0
      [25, 30) % |                                                    0
      [30, 35) % |                                                    0
      [35, 40) % |                                                    0
      [40, 45) % |                                                    0
      [45, 50) % |                                                    0
         >= 50 % |                                                    0
```

Rows binned: 26; 0 not measured, 1 whose two capacitance methods disagree (METHODS_DISAGREE).
Median: 1.06 %.
Least: -28.09 % (fa_1 CIN).
Greatest: 16.62 % (xnor3_1 A).

## rise_capacitance, extracted, ss_100C_1v60

```
         < -50 % |                                                    0
    [-50, -45) % |                                                    0
    [-45, -40) % |                                                    0
    [-40, -35) % |                                                    0
    [-35, -30) % |                                                    0
    [-30, -25) % | ##                                                 2
    [-25, -20) % | #                                                  1
    [-20, -15) % | #                                                  1
    [-15, -10) % | #                                                  1
     [-10, -5) % | ##                                                 2
       [-5, 0) % | #######                                            7
        [0, 5) % | ######                                             6
       [5, 10) % | ####                                               4
      [10, 15) % | #                                                  1
      [15, 20) % | #                                                  1
      [20, 25) % |                                                    0
      [25, 30) % |                                                    0
      [30, 35) % |                                                    0
      [35, 40) % |                                                    0
      [40, 45) % |                                                    0
      [45, 50) % |                                                    0
         >= 50 % |                                                    0
```

Rows binned: 26; 0 not measured, 1 whose two capacitance methods disagree (METHODS_DISAGREE).
Median: -0.59 %.
Least: -27.35 % (fa_1 CIN).
Greatest: 15.43 % (xnor3_1 A).

## fall_capacitance, extracted, ss_100C_1v60

```
         < -50 % |                                                    0
    [-50, -45) % |                                                    0
    [-45, -40) % |                                                    0
    [-40, -35) % |                                                    0
    [-35, -30) % |                                                    0
    [-30, -25) % | ##                                                 2
    [-25, -20) % | #                                                  1
    [-20, -15) % | #                                                  1
    [-15, -10) % | #                                                  1
     [-10, -5) % | ####                                               4
       [-5, 0) % | #                                                  1
        [0, 5) % | #######                                            7
       [5, 10) % | #####                                              5
      [10, 15) % | #                                                  1
      [15, 20) % | ###                                                3
      [20, 25) % |                                                    0
      [25, 30) % |                                                    0
      [30, 35) % |                                                    0
      [35, 40) % |                                                    0
      [40, 45) % |                                                    0
      [45, 50) % |                                                    0
         >= 50 % |                                                    0
```

Rows binned: 26; 0 not measured, 1 whose two capacitance methods disagree (METHODS_DISAGREE).
Median: 1.75 %.
Least: -29.48 % (fa_1 B).
Greatest: 19.94 % (ebufn_8 TE_B).

