# Miller part of the input-pin capacitance

Run: run N1 of reports/run-miller.md. Written by vacap miller (lib/vacap/miller.tcl) from 36 run folders; every row, with both proofs and the deck, is in build/reports/miller.csv.

Verdict: PASS; switch_proof PASS 144, FAIL 0, NOT_MEASURED 12; held_proof PASS 144, FAIL 0, NOT_MEASURED 12; Miller part measured on 144 of 156 rows.

Rule (vacap: architecture, section 6, "Miller part"): C_switch is the largest capacitance over the side states in which an output switches with the pin (Miller on); C_held the largest over those in which every output holds (Miller off), else with each output clamped at its starting rail by an ideal source (output clamped), else with the driver off and the output held (driver off). Side states come from the shipped tt_025C_1v80 Liberty function, never from the run's arcs. Each cell of a table is C_switch - C_held in fF (its share of C_switch), then the switching output's voltage at the close of the charge window in the run that gave C_switch. NOT_MEASURED where either maximum is empty: never 0.

Proofs: each Miller-on run's switching output crossed its 50 % level in the direction the function gives; each Miller-off run's outputs stayed within 10 % of the supply of their rail and lasted as long as the pin's slowest Miller-on run; each clamp source carried more than 1e-06 A; each driver-off run's folder holds a passed driver-off proof. A failed proof is marked in its table cell. What these proofs do not establish: that the charge window saw the output's whole swing (the voltage in each cell says how far it got), nor anything at a corner or netlist kind not in this run.

## Where it is largest, and how it moves with the corner

- Largest Miller part in fF: nand2_1 A rise, tt_025C_1v80 plain: 0.6969 fF, 31.54 % of C_switch 2.21 fF.
- Largest Miller part as a share of C_switch: nand2_1 A rise, tt_025C_1v80 plain: 0.6969 fF, 31.54 % of C_switch 2.21 fF.
- plain, ss_125C_1v60 against tt_025C_1v80: median difference -0.0158 fF over 24 rows; median ratio 0.621 over the 14 rows with a positive part at tt_025C_1v80.
- plain, ss_100C_1v60 against tt_025C_1v80: median difference -0.01375 fF over 24 rows; median ratio 0.587 over the 14 rows with a positive part at tt_025C_1v80.
- extracted, ss_125C_1v60 against tt_025C_1v80: median difference -0.015 fF over 24 rows; median ratio 0.596 over the 11 rows with a positive part at tt_025C_1v80.
- extracted, ss_100C_1v60 against tt_025C_1v80: median difference -0.01485 fF over 24 rows; median ratio 0.571 over the 11 rows with a positive part at tt_025C_1v80.

## buf_1

plain:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 |
|---|---|---|---|---|
| A | rise | -0.0068 fF (-0.38 %); 0.2147 V | 0.0037 fF (0.24 %); -0.1076 V | 0.0036 fF (0.23 %); -0.1078 V |
| A | fall | 0.0045 fF (0.30 %); 1.892 V | 0.0028 fF (0.20 %); 1.65 V | 0.0033 fF (0.23 %); 1.66 V |

extracted:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 |
|---|---|---|---|---|
| A | rise | 0.0028 fF (0.13 %); -0.07863 V | 0.0016 fF (0.08 %); -0.02717 V | 0.0016 fF (0.08 %); -0.02885 V |
| A | fall | 0.0021 fF (0.11 %); 1.832 V | 0.0012 fF (0.06 %); 1.616 V | 0.0014 fF (0.07 %); 1.62 V |

- A rise, A fall: C_held is output clamped.

## ebufn_8

plain:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 |
|---|---|---|---|---|
| A | rise | -0.1062 fF (-2.71 %); -0.06743 V | -0.0609 fF (-1.66 %); -0.04739 V | -0.0599 fF (-1.60 %); -0.04936 V |
| A | fall | -0.0383 fF (-1.07 %); 1.859 V | -0.0134 fF (-0.39 %); 1.634 V | -0.0189 fF (-0.54 %); 1.64 V |
| TE_B | rise | NOT_MEASURED | NOT_MEASURED | NOT_MEASURED |
| TE_B | fall | NOT_MEASURED | NOT_MEASURED | NOT_MEASURED |

extracted:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 |
|---|---|---|---|---|
| A | rise | -0.0809 fF (-1.70 %); -0.08436 V | -0.0389 fF (-0.86 %); -0.05395 V | -0.0379 fF (-0.82 %); -0.05489 V |
| A | fall | -0.0216 fF (-0.49 %); 1.851 V | -0.0070 fF (-0.16 %); 1.625 V | -0.0105 fF (-0.24 %); 1.63 V |
| TE_B | rise | NOT_MEASURED | NOT_MEASURED | NOT_MEASURED |
| TE_B | fall | NOT_MEASURED | NOT_MEASURED | NOT_MEASURED |

- A rise, A fall: C_held is driver off, Z held.
- TE_B rise, TE_B fall: TE_B enables Z (three_state (TE_B)): its runs are enable runs, not Miller runs.

## inv_1

plain:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 |
|---|---|---|---|---|
| A | rise | 0.5070 fF (22.05 %); 0.01246 V | 0.4222 fF (19.48 %); 0.1431 V | 0.4241 fF (19.26 %); 0.1456 V |
| A | fall | 0.2139 fF (10.87 %); 0.9672 V | 0.1047 fF (5.83 %); 0.3976 V | 0.1335 fF (7.21 %); 0.513 V |

extracted:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 |
|---|---|---|---|---|
| A | rise | 0.4870 fF (17.52 %); 0.2165 V | 0.2457 fF (9.84 %); 0.8959 V | 0.2488 fF (9.83 %); 0.8911 V |
| A | fall | 0.1166 fF (4.94 %); 0.4174 V | 0.0516 fF (2.31 %); 0.1343 V | 0.0686 fF (3.01 %); 0.1888 V |

- A rise, A fall: C_held is output clamped.

## nand2_1

plain:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 |
|---|---|---|---|---|
| A | rise | 0.6969 fF (31.54 %); 0.1372 V | 0.3852 fF (20.33 %); 0.8231 V | 0.3859 fF (20.05 %); 0.829 V |
| A | fall | 0.4822 fF (24.79 %); 0.7973 V | 0.3642 fF (20.28 %); 0.3066 V | 0.3847 fF (20.84 %); 0.4016 V |
| B | rise | 0.2594 fF (12.00 %); 0.2624 V | 0.1300 fF (6.58 %); 1.12 V | 0.1317 fF (6.54 %); 1.112 V |
| B | fall | 0.0110 fF (0.60 %); 0.4099 V | -0.0326 fF (-1.88 %); 0.1451 V | -0.0291 fF (-1.65 %); 0.1974 V |

extracted:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 |
|---|---|---|---|---|
| A | rise | 0.4814 fF (18.58 %); 0.9049 V | 0.2704 fF (11.35 %); 1.303 V | 0.2738 fF (11.34 %); 1.303 V |
| A | fall | 0.3945 fF (16.22 %); 0.3157 V | 0.3106 fF (13.41 %); 0.07837 V | 0.3214 fF (13.64 %); 0.1219 V |
| B | rise | 0.1627 fF (6.10 %); 1.044 V | 0.0954 fF (3.76 %); 1.507 V | 0.0983 fF (3.82 %); 1.501 V |
| B | fall | -0.0314 fF (-1.31 %); 0.2151 V | -0.0599 fF (-2.59 %); 0.06154 V | -0.0602 fF (-2.57 %); 0.09121 V |

## nand4b_2

plain:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 |
|---|---|---|---|---|
| A_N | rise | -0.0272 fF (-2.60 %); -0.13 V | -0.0160 fF (-1.70 %); -0.06838 V | -0.0156 fF (-1.64 %); -0.07056 V |
| A_N | fall | 0.0001 fF (0.01 %); 1.817 V | 0.0001 fF (0.02 %); 1.608 V | 0.0002 fF (0.02 %); 1.609 V |
| B | rise | 0.0797 fF (2.08 %); 1.181 V | 0.0539 fF (1.48 %); 1.621 V | 0.0493 fF (1.33 %); 1.62 V |
| B | fall | 0.0367 fF (0.98 %); 0.4192 V | -0.0655 fF (-1.87 %); 0.1339 V | -0.0578 fF (-1.61 %); 0.1861 V |
| C | rise | 0.1432 fF (3.65 %); 1.461 V | -0.0206 fF (-0.57 %); 1.762 V | -0.0334 fF (-0.91 %); 1.755 V |
| C | fall | -0.0795 fF (-2.18 %); 0.2929 V | -0.1436 fF (-4.15 %); 0.1011 V | -0.1433 fF (-4.06 %); 0.1399 V |
| D | rise | 0.2972 fF (7.25 %); 1.591 V | 0.1278 fF (3.35 %); 1.764 V | 0.1203 fF (3.10 %); 1.757 V |
| D | fall | -0.1242 fF (-3.46 %); 0.2533 V | -0.1710 fF (-5.00 %); 0.1063 V | -0.1749 fF (-5.02 %); 0.1411 V |

extracted:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 |
|---|---|---|---|---|
| A_N | rise | -0.0177 fF (-1.08 %); -0.08001 V | -0.0078 fF (-0.50 %); -0.03428 V | -0.0077 fF (-0.49 %); -0.035 V |
| A_N | fall | 0.0000 fF (0.00 %); 1.809 V | 0.0000 fF (0.00 %); 1.603 V | 0.0000 fF (0.00 %); 1.604 V |
| B | rise | -0.0548 fF (-1.18 %); 1.744 V | -0.0847 fF (-1.90 %); 1.715 V | -0.0953 fF (-2.12 %); 1.712 V |
| B | fall | -0.0520 fF (-1.12 %); 0.1659 V | -0.1263 fF (-2.86 %); 0.02736 V | -0.1227 fF (-2.73 %); 0.05416 V |
| C | rise | 0.0256 fF (0.53 %); 1.859 V | -0.0212 fF (-0.46 %); 1.713 V | -0.0319 fF (-0.69 %); 1.712 V |
| C | fall | -0.1013 fF (-2.20 %); 0.1527 V | -0.1562 fF (-3.53 %); 0.042 V | -0.1603 fF (-3.57 %); 0.06564 V |
| D | rise | 0.1842 fF (3.74 %); 1.904 V | 0.1177 fF (2.49 %); 1.704 V | 0.1098 fF (2.29 %); 1.702 V |
| D | fall | -0.1285 fF (-2.86 %); 0.1583 V | -0.1725 fF (-3.99 %); 0.06108 V | -0.1792 fF (-4.08 %); 0.08397 V |

## xnor3_1

plain:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 |
|---|---|---|---|---|
| A | rise | -0.0001 fF (-0.01 %); 1.796 V | 0.0001 fF (0.00 %); 1.598 V | 0.0000 fF (0.00 %); 1.598 V |
| A | fall | 0.0000 fF (0.00 %); 0.0003031 V | 0.0000 fF (0.00 %); 0.0002062 V | 0.0000 fF (0.00 %); 0.0002496 V |
| B | rise | -0.0016 fF (-0.03 %); 1.843 V | -0.0009 fF (-0.02 %); 1.623 V | -0.0010 fF (-0.02 %); 1.622 V |
| B | fall | 0.0000 fF (0.00 %); -0.001626 V | 0.0000 fF (0.00 %); -0.001625 V | 0.0000 fF (0.00 %); -0.001877 V |
| C | rise | 0.0026 fF (0.08 %); -0.07353 V | 0.0017 fF (0.06 %); -0.03124 V | 0.0018 fF (0.06 %); -0.03259 V |
| C | fall | 0.0022 fF (0.08 %); 1.838 V | 0.0019 fF (0.07 %); 1.621 V | 0.0020 fF (0.08 %); 1.625 V |

extracted:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 |
|---|---|---|---|---|
| A | rise | 0.0000 fF (0.00 %); 1.798 V | 0.0000 fF (0.00 %); -0.001601 V | 0.0000 fF (0.00 %); -0.001656 V |
| A | fall | 0.0000 fF (0.00 %); 0.0002933 V | 0.0000 fF (0.00 %); 1.601 V | 0.0000 fF (0.00 %); 0.0002913 V |
| B | rise | -0.0006 fF (-0.01 %); 1.818 V | -0.0003 fF (0.00 %); 1.611 V | -0.0003 fF (0.00 %); 1.611 V |
| B | fall | 0.0000 fF (0.00 %); -0.001815 V | 0.0000 fF (0.00 %); -0.001393 V | 0.0000 fF (0.00 %); -0.001566 V |
| C | rise | 0.0007 fF (0.02 %); -0.007486 V | 0.0007 fF (0.02 %); -0.006556 V | 0.0008 fF (0.02 %); -0.007218 V |
| C | fall | 0.0004 fF (0.01 %); 1.801 V | 0.0005 fF (0.01 %); 1.6 V | 0.0006 fF (0.02 %); 1.601 V |

- A rise, A fall, B rise, B fall, C rise, C fall: C_held is output clamped.
