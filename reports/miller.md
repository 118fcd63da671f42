# Miller part of the input-pin capacitance

Run: run M6 of reports/run-extraction-once.md. Written by vacap miller (lib/vacap/miller.tcl) from 72 run folders; every row, with both proofs and the deck, is in build/reports/miller.csv.

Verdict: PASS; switch_proof PASS 400, FAIL 0, NOT_MEASURED 16; held_proof PASS 400, FAIL 0, NOT_MEASURED 16; Miller part measured on 400 of 416 rows.

Rule (vacap: architecture, section 6, "Miller part"): C_switch is the largest capacitance over the side states in which an output switches with the pin (Miller on); C_held the largest over those in which every output holds (Miller off), else with each output clamped at its starting rail by an ideal source (output clamped), else with the driver off and the output held (driver off). Side states come from the shipped tt_025C_1v80 Liberty function, never from the run's arcs. Each cell of a table is C_switch - C_held in fF (its share of C_switch), then the switching output's voltage at the close of the charge window in the run that gave C_switch. NOT_MEASURED where either maximum is empty: never 0.

Proofs: each Miller-on run's switching output crossed its 50 % level in the direction the function gives; each Miller-off run's outputs stayed within 10 % of the supply of their rail and lasted as long as the pin's slowest Miller-on run; each clamp source carried more than 1e-06 A; each driver-off run's folder holds a passed driver-off proof. A failed proof is marked in its table cell. What these proofs do not establish: that the charge window saw the output's whole swing (the voltage in each cell says how far it got), nor anything at a corner or netlist kind not in this run.

## Where it is largest, and how it moves with the corner

- Largest Miller part in fF: nand2_1 A fall, tt_025C_1v80 plain: 0.4945 fF, 30.60 % of C_switch 1.616 fF.
- Largest Miller part as a share of C_switch: nand2_1 A fall, ss_n40C_1v60 plain: 0.4747 fF, 31.66 % of C_switch 1.499 fF.
- plain, ss_125C_1v60 against tt_025C_1v80: median difference -0.0003 fF over 50 rows; median ratio 0.936 over the 22 rows with a positive part at tt_025C_1v80.
- plain, ss_100C_1v60 against tt_025C_1v80: median difference -0.0003 fF over 50 rows; median ratio 0.913 over the 22 rows with a positive part at tt_025C_1v80.
- plain, ss_n40C_1v60 against tt_025C_1v80: median difference -0.0001 fF over 50 rows; median ratio 0.672 over the 22 rows with a positive part at tt_025C_1v80.
- extracted, ss_125C_1v60 against tt_025C_1v80: median difference -0.00055 fF over 50 rows; median ratio 0.876 over the 19 rows with a positive part at tt_025C_1v80.
- extracted, ss_100C_1v60 against tt_025C_1v80: median difference -0.00065 fF over 50 rows; median ratio 0.861 over the 19 rows with a positive part at tt_025C_1v80.
- extracted, ss_n40C_1v60 against tt_025C_1v80: median difference +0 fF over 50 rows; median ratio 0.975 over the 19 rows with a positive part at tt_025C_1v80.

## buf_1

plain:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 | ss_n40C_1v60 |
|---|---|---|---|---|---|
| A | rise | 0.0006 fF (0.04 %); -0.005908 V | 0.0003 fF (0.02 %); -0.0005521 V | 0.0003 fF (0.02 %); -0.001094 V | 0.0000 fF (0.00 %); 0.001318 V |
| A | fall | 0.0000 fF (0.00 %); 1.799 V | -0.0001 fF (-0.01 %); 1.597 V | -0.0001 fF (0.00 %); 1.598 V | -0.0004 fF (-0.03 %); 1.595 V |

extracted:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 | ss_n40C_1v60 |
|---|---|---|---|---|---|
| A | rise | 0.0000 fF (0.00 %); 0.000432 V | -0.0001 fF (0.00 %); 0.001504 V | 0.0000 fF (0.00 %); 0.001307 V | -0.0001 fF (-0.01 %); 0.001846 V |
| A | fall | -0.0001 fF (-0.01 %); 1.797 V | -0.0002 fF (-0.01 %); 1.597 V | -0.0002 fF (-0.01 %); 1.597 V | -0.0002 fF (-0.01 %); 1.596 V |

- A rise, A fall: C_held is output clamped.

## ebufn_8

plain:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 | ss_n40C_1v60 |
|---|---|---|---|---|---|
| A | rise | 0.0031 fF (0.08 %); -0.005233 V | 0.0011 fF (0.03 %); 0.0001029 V | 0.0015 fF (0.04 %); -0.0003211 V | 0.0004 fF (0.01 %); 0.0009992 V |
| A | fall | -0.0001 fF (0.00 %); 1.797 V | -0.0005 fF (-0.02 %); 1.595 V | -0.0002 fF (-0.01 %); 1.596 V | -0.0009 fF (-0.03 %); 1.595 V |
| TE_B | rise | NOT_MEASURED | NOT_MEASURED | NOT_MEASURED | NOT_MEASURED |
| TE_B | fall | NOT_MEASURED | NOT_MEASURED | NOT_MEASURED | NOT_MEASURED |

extracted:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 | ss_n40C_1v60 |
|---|---|---|---|---|---|
| A | rise | 0.0030 fF (0.07 %); -0.005768 V | 0.0009 fF (0.02 %); 0.0009762 V | 0.0010 fF (0.02 %); 0.0005503 V | 0.0004 fF (0.01 %); 0.002122 V |
| A | fall | 0.0000 fF (0.00 %); 1.796 V | -0.0005 fF (-0.01 %); 1.595 V | -0.0003 fF (-0.01 %); 1.595 V | -0.0008 fF (-0.02 %); 1.594 V |
| TE_B | rise | NOT_MEASURED | NOT_MEASURED | NOT_MEASURED | NOT_MEASURED |
| TE_B | fall | NOT_MEASURED | NOT_MEASURED | NOT_MEASURED | NOT_MEASURED |

- A rise, A fall: C_held is driver off, Z held.
- TE_B rise, TE_B fall: TE_B enables Z (three_state (TE_B)): its runs are enable runs, not Miller runs.

## fa_1

plain:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 | ss_n40C_1v60 |
|---|---|---|---|---|---|
| A | rise | 0.0000 fF (0.00 %); COUT 0.0003955, SUM 1.8 V | 0.0000 fF (0.00 %); COUT 0.000525, SUM 1.6 V | 0.0000 fF (0.00 %); COUT 0.0005466, SUM 1.6 V | 0.0000 fF (0.00 %); COUT 0.0002906, SUM 1.6 V |
| A | fall | 0.0000 fF (0.00 %); 1.799 V | 0.0000 fF (0.00 %); COUT 1.599, SUM -0.000269 V | 0.0000 fF (0.00 %); COUT 1.599, SUM -0.0002985 V | -0.0001 fF (0.00 %); 1.598 V |
| B | rise | -0.0001 fF (0.00 %); COUT 0.0008175, SUM 1.802 V | -0.0001 fF (0.00 %); COUT 0.001151, SUM 1.601 V | -0.0001 fF (0.00 %); COUT 0.001221, SUM 1.601 V | 0.0000 fF (0.00 %); COUT 0.0006065, SUM 1.601 V |
| B | fall | -0.0001 fF (0.00 %); COUT 1.799, SUM -0.0004278 V | -0.0001 fF (0.00 %); COUT 1.598, SUM -0.0005291 V | -0.0001 fF (0.00 %); COUT 1.598, SUM -0.0006008 V | -0.0001 fF (0.00 %); 1.598 V |
| CIN | rise | 0.0000 fF (0.00 %); 0.0009722 V | -0.0001 fF (0.00 %); 0.001507 V | -0.0001 fF (0.00 %); 0.001594 V | -0.0001 fF (0.00 %); 0.0008612 V |
| CIN | fall | 0.0000 fF (0.00 %); 1.799 V | 0.0000 fF (0.00 %); 1.597 V | 0.0000 fF (0.00 %); 1.597 V | -0.0001 fF (-0.01 %); 1.597 V |

extracted:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 | ss_n40C_1v60 |
|---|---|---|---|---|---|
| A | rise | -0.0002 fF (0.00 %); 0.001484 V | -0.0001 fF (0.00 %); COUT 0.001058, SUM 1.603 V | -0.0001 fF (0.00 %); COUT 0.001114, SUM 1.603 V | 0.0000 fF (0.00 %); COUT 0.0006706, SUM 1.602 V |
| A | fall | -0.0001 fF (0.00 %); 1.798 V | -0.0002 fF (0.00 %); COUT 1.598, SUM -0.001354 V | -0.0002 fF (0.00 %); COUT 1.598, SUM -0.00137 V | -0.0001 fF (0.00 %); 1.598 V |
| B | rise | -0.0002 fF (0.00 %); COUT 0.0004972, SUM 1.804 V | -0.0002 fF (0.00 %); COUT 0.0008135, SUM 1.604 V | -0.0002 fF (0.00 %); COUT 0.0008525, SUM 1.604 V | 0.0000 fF (0.00 %); COUT 0.0004873, SUM 1.603 V |
| B | fall | -0.0002 fF (0.00 %); COUT 1.799, SUM -0.001683 V | -0.0001 fF (0.00 %); COUT 1.598, SUM -0.001525 V | -0.0001 fF (0.00 %); COUT 1.598, SUM -0.001574 V | 0.0000 fF (0.00 %); 1.598 V |
| CIN | rise | 0.0000 fF (0.00 %); 0.0006492 V | 0.0000 fF (0.00 %); 0.001519 V | 0.0000 fF (0.00 %); 0.001587 V | 0.0000 fF (0.00 %); 0.0009989 V |
| CIN | fall | 0.0001 fF (0.00 %); 1.798 V | 0.0000 fF (0.00 %); 1.597 V | 0.0001 fF (0.00 %); 1.597 V | 0.0000 fF (0.00 %); 1.597 V |

- A rise, A fall, B rise, B fall, CIN rise, CIN fall: C_held is output clamped.

## inv_1

plain:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 | ss_n40C_1v60 |
|---|---|---|---|---|---|
| A | rise | 0.0156 fF (0.80 %); 1.776 V | -0.0673 fF (-3.74 %); 1.69 V | -0.0567 fF (-3.11 %); 1.677 V | -0.1364 fF (-8.52 %); 1.792 V |
| A | fall | -0.0139 fF (-0.85 %); -0.0289 V | -0.0255 fF (-1.61 %); -0.04935 V | -0.0230 fF (-1.43 %); -0.04518 V | -0.0296 fF (-1.96 %); -0.053 V |

extracted:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 | ss_n40C_1v60 |
|---|---|---|---|---|---|
| A | rise | -0.0153 fF (-0.69 %); 1.817 V | -0.0651 fF (-3.08 %); 1.686 V | -0.0590 fF (-2.77 %); 1.678 V | -0.0945 fF (-4.83 %); 1.745 V |
| A | fall | -0.0144 fF (-0.74 %); -0.0292 V | -0.0228 fF (-1.20 %); -0.04414 V | -0.0215 fF (-1.12 %); -0.0419 V | -0.0236 fF (-1.29 %); -0.04326 V |

- A rise, A fall: C_held is output clamped.

## mux4_2

plain:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 | ss_n40C_1v60 |
|---|---|---|---|---|---|
| A0 | rise | 0.0082 fF (0.66 %); 0.0002774 V | 0.0088 fF (0.77 %); 0.0003909 V | 0.0080 fF (0.69 %); 0.0003978 V | 0.0143 fF (1.34 %); 0.0003063 V |
| A0 | fall | 0.0014 fF (0.14 %); 1.799 V | 0.0032 fF (0.32 %); 1.599 V | 0.0031 fF (0.30 %); 1.599 V | 0.0051 fF (0.53 %); 1.599 V |
| A1 | rise | 0.0083 fF (0.67 %); 0.0002906 V | 0.0089 fF (0.78 %); 0.0003947 V | 0.0080 fF (0.69 %); 0.0004026 V | 0.0144 fF (1.35 %); 0.000304 V |
| A1 | fall | 0.0014 fF (0.13 %); 1.799 V | 0.0032 fF (0.31 %); 1.599 V | 0.0030 fF (0.29 %); 1.599 V | 0.0050 fF (0.51 %); 1.599 V |
| A2 | rise | 0.0082 fF (0.66 %); 0.0002784 V | 0.0088 fF (0.77 %); 0.0003913 V | 0.0079 fF (0.69 %); 0.0003982 V | 0.0143 fF (1.34 %); 0.0003048 V |
| A2 | fall | 0.0014 fF (0.14 %); 1.799 V | 0.0032 fF (0.32 %); 1.599 V | 0.0031 fF (0.30 %); 1.599 V | 0.0052 fF (0.53 %); 1.599 V |
| A3 | rise | 0.0083 fF (0.67 %); 0.000292 V | 0.0088 fF (0.77 %); 0.0003953 V | 0.0079 fF (0.69 %); 0.0004038 V | 0.0144 fF (1.35 %); 0.0003027 V |
| A3 | fall | 0.0014 fF (0.13 %); 1.799 V | 0.0032 fF (0.31 %); 1.599 V | 0.0030 fF (0.29 %); 1.599 V | 0.0050 fF (0.51 %); 1.599 V |
| S0 | rise | 0.0853 fF (2.83 %); -0.0006467 V | 0.0493 fF (1.81 %); 0.0005684 V | 0.0532 fF (1.93 %); 0.0005678 V | 0.0328 fF (1.29 %); 0.0004261 V |
| S0 | fall | 0.0399 fF (1.49 %); 1.799 V | 0.0316 fF (1.25 %); 1.598 V | 0.0367 fF (1.44 %); 1.598 V | 0.0084 fF (0.35 %); 1.598 V |
| S1 | rise | 0.0626 fF (2.74 %); -0.001485 V | 0.0439 fF (2.06 %); 0.0005229 V | 0.0475 fF (2.21 %); 0.0004333 V | 0.0237 fF (1.19 %); 0.0006406 V |
| S1 | fall | 0.0821 fF (4.05 %); 1.799 V | 0.0767 fF (3.93 %); 1.597 V | 0.0905 fF (4.57 %); 1.598 V | 0.0137 fF (0.73 %); 1.597 V |

extracted:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 | ss_n40C_1v60 |
|---|---|---|---|---|---|
| A0 | rise | 0.0036 fF (0.21 %); 0.0007722 V | 0.0031 fF (0.18 %); 0.000602 V | 0.0028 fF (0.17 %); 0.0005748 V | 0.0041 fF (0.26 %); 0.0006106 V |
| A0 | fall | 0.0011 fF (0.07 %); 1.799 V | 0.0020 fF (0.13 %); 1.599 V | 0.0019 fF (0.13 %); 1.599 V | 0.0027 fF (0.18 %); 1.599 V |
| A1 | rise | 0.0038 fF (0.22 %); -0.0004482 V | 0.0030 fF (0.18 %); 0.0002268 V | 0.0028 fF (0.17 %); 0.0001813 V | 0.0040 fF (0.25 %); 0.0003542 V |
| A1 | fall | 0.0011 fF (0.07 %); 1.8 V | 0.0020 fF (0.13 %); 1.599 V | 0.0020 fF (0.12 %); 1.599 V | 0.0028 fF (0.18 %); 1.599 V |
| A2 | rise | 0.0034 fF (0.20 %); 0.0001371 V | 0.0026 fF (0.15 %); 0.0002702 V | 0.0024 fF (0.14 %); 0.0002689 V | 0.0033 fF (0.21 %); 0.0002482 V |
| A2 | fall | 0.0012 fF (0.07 %); 1.8 V | 0.0019 fF (0.12 %); 1.599 V | 0.0018 fF (0.12 %); 1.599 V | 0.0026 fF (0.17 %); 1.599 V |
| A3 | rise | 0.0032 fF (0.19 %); 0.0001125 V | 0.0023 fF (0.14 %); 0.0002956 V | 0.0022 fF (0.13 %); 0.0002916 V | 0.0030 fF (0.19 %); 0.0002811 V |
| A3 | fall | 0.0011 fF (0.07 %); 1.8 V | 0.0019 fF (0.12 %); 1.599 V | 0.0009 fF (0.06 %); 1.599 V | 0.0026 fF (0.17 %); 1.599 V |
| S0 | rise | 0.0587 fF (1.03 %); -0.000364 V | 0.0353 fF (0.64 %); 0.0005458 V | 0.0361 fF (0.65 %); 0.0005574 V | 0.0265 fF (0.49 %); 0.0004258 V |
| S0 | fall | 0.0257 fF (0.47 %); 1.799 V | 0.0199 fF (0.38 %); 1.598 V | 0.0226 fF (0.43 %); 1.598 V | 0.0061 fF (0.12 %); 1.599 V |
| S1 | rise | 0.0581 fF (1.79 %); -0.00113 V | 0.0436 fF (1.39 %); 0.0005991 V | 0.0473 fF (1.50 %); 0.0005374 V | 0.0229 fF (0.76 %); 0.0006463 V |
| S1 | fall | 0.0776 fF (2.58 %); 1.798 V | 0.0745 fF (2.53 %); 1.597 V | 0.0886 fF (2.98 %); 1.597 V | 0.0124 fF (0.43 %); 1.598 V |

## nand2_1

plain:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 | ss_n40C_1v60 |
|---|---|---|---|---|---|
| A | rise | 0.1228 fF (6.46 %); 1.816 V | 0.0602 fF (3.37 %); 1.696 V | 0.0731 fF (4.05 %); 1.686 V | -0.0273 fF (-1.70 %); 1.779 V |
| A | fall | 0.4945 fF (30.60 %); -0.04244 V | 0.4406 fF (28.09 %); -0.06517 V | 0.4332 fF (27.22 %); -0.06296 V | 0.4747 fF (31.66 %); -0.05928 V |
| B | rise | 0.0015 fF (0.08 %); 1.889 V | -0.0351 fF (-1.97 %); 1.695 V | -0.0291 fF (-1.62 %); 1.69 V | -0.0646 fF (-3.98 %); 1.742 V |
| B | fall | -0.0241 fF (-1.48 %); -0.0269 V | -0.0372 fF (-2.34 %); -0.0407 V | -0.0441 fF (-2.73 %); -0.03869 V | -0.0048 fF (-0.32 %); -0.03731 V |

extracted:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 | ss_n40C_1v60 |
|---|---|---|---|---|---|
| A | rise | 0.0797 fF (3.61 %); 1.839 V | 0.0409 fF (1.93 %); 1.687 V | 0.0460 fF (2.15 %); 1.68 V | -0.0048 fF (-0.24 %); 1.732 V |
| A | fall | 0.4758 fF (24.48 %); -0.04315 V | 0.4259 fF (22.40 %); -0.06073 V | 0.4169 fF (21.68 %); -0.06013 V | 0.4639 fF (25.23 %); -0.0518 V |
| B | rise | -0.0061 fF (-0.27 %); 1.875 V | -0.0275 fF (-1.28 %); 1.678 V | -0.0247 fF (-1.15 %); 1.675 V | -0.0398 fF (-1.98 %); 1.703 V |
| B | fall | -0.0239 fF (-1.21 %); -0.02667 V | -0.0362 fF (-1.87 %); -0.03649 V | -0.0434 fF (-2.21 %); -0.0354 V | -0.0046 fF (-0.24 %); -0.03219 V |

## nand4b_2

plain:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 | ss_n40C_1v60 |
|---|---|---|---|---|---|
| A_N | rise | 0.0005 fF (0.05 %); -0.005745 V | 0.0058 fF (0.65 %); 0.004152 V | 0.0053 fF (0.59 %); 0.003878 V | 0.0069 fF (0.81 %); 0.003952 V |
| A_N | fall | 0.0000 fF (0.00 %); 1.799 V | 0.0000 fF (0.00 %); 1.598 V | 0.0000 fF (0.00 %); 1.598 V | -0.0001 fF (-0.01 %); 1.598 V |
| B | rise | -0.0381 fF (-1.03 %); 1.882 V | -0.0831 fF (-2.37 %); 1.69 V | -0.0740 fF (-2.09 %); 1.685 V | -0.1234 fF (-3.81 %); 1.732 V |
| B | fall | -0.0567 fF (-1.77 %); -0.05432 V | -0.0832 fF (-2.67 %); -0.07385 V | -0.0967 fF (-3.07 %); -0.0736 V | -0.0167 fF (-0.56 %); -0.05884 V |
| C | rise | -0.0932 fF (-2.50 %); 1.885 V | -0.1427 fF (-4.04 %); 1.691 V | -0.1322 fF (-3.71 %); 1.686 V | -0.1843 fF (-5.67 %); 1.731 V |
| C | fall | -0.0590 fF (-1.82 %); -0.03886 V | -0.0835 fF (-2.65 %); -0.05224 V | -0.0994 fF (-3.11 %); -0.05142 V | -0.0207 fF (-0.69 %); -0.04166 V |
| D | rise | -0.0690 fF (-1.82 %); 1.885 V | -0.1439 fF (-4.04 %); 1.691 V | -0.1319 fF (-3.66 %); 1.686 V | -0.1969 fF (-6.04 %); 1.731 V |
| D | fall | -0.0581 fF (-1.78 %); -0.02404 V | -0.0846 fF (-2.65 %); -0.03259 V | -0.1006 fF (-3.11 %); -0.03106 V | -0.0199 fF (-0.65 %); -0.02649 V |

extracted:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 | ss_n40C_1v60 |
|---|---|---|---|---|---|
| A_N | rise | 0.0012 fF (0.08 %); -0.001508 V | 0.0030 fF (0.22 %); 0.003882 V | 0.0028 fF (0.20 %); 0.003735 V | 0.0033 fF (0.25 %); 0.003745 V |
| A_N | fall | 0.0000 fF (0.00 %); 1.799 V | 0.0000 fF (0.00 %); 1.598 V | 0.0000 fF (0.00 %); 1.598 V | 0.0000 fF (0.00 %); 1.598 V |
| B | rise | -0.0563 fF (-1.31 %); 1.869 V | -0.0568 fF (-1.36 %); 1.672 V | -0.0560 fF (-1.33 %); 1.669 V | -0.0654 fF (-1.66 %); 1.691 V |
| B | fall | -0.0500 fF (-1.32 %); -0.06186 V | -0.0682 fF (-1.83 %); -0.06814 V | -0.0811 fF (-2.16 %); -0.06785 V | -0.0128 fF (-0.36 %); -0.05773 V |
| C | rise | -0.0879 fF (-2.04 %); 1.87 V | -0.1005 fF (-2.41 %); 1.672 V | -0.1017 fF (-2.43 %); 1.669 V | -0.1086 fF (-2.78 %); 1.692 V |
| C | fall | -0.0546 fF (-1.43 %); -0.03976 V | -0.0752 fF (-2.01 %); -0.04492 V | -0.0903 fF (-2.39 %); -0.04429 V | -0.0186 fF (-0.52 %); -0.03724 V |
| D | rise | -0.0668 fF (-1.54 %); 1.869 V | -0.0936 fF (-2.24 %); 1.671 V | -0.0930 fF (-2.21 %); 1.668 V | -0.1086 fF (-2.78 %); 1.691 V |
| D | fall | -0.0553 fF (-1.45 %); -0.02516 V | -0.0802 fF (-2.14 %); -0.02883 V | -0.0957 fF (-2.52 %); -0.02783 V | -0.0193 fF (-0.53 %); -0.02383 V |

## o2bb2ai_4

plain:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 | ss_n40C_1v60 |
|---|---|---|---|---|---|
| A1_N | rise | 0.0152 fF (0.20 %); 0.002059 V | -0.0985 fF (-1.38 %); 0.002636 V | -0.0814 fF (-1.13 %); 0.002594 V | -0.1620 fF (-2.46 %); 0.001836 V |
| A1_N | fall | -0.0961 fF (-1.47 %); 1.799 V | -0.1438 fF (-2.25 %); 1.598 V | -0.1728 fF (-2.67 %); 1.598 V | -0.0073 fF (-0.12 %); 1.597 V |
| A2_N | rise | -0.0103 fF (-0.14 %); -0.008126 V | 0.0196 fF (0.27 %); 0.0007803 V | 0.0146 fF (0.20 %); 3.868e-5 V | 0.0593 fF (0.90 %); 0.002176 V |
| A2_N | fall | 0.0001 fF (0.00 %); 1.799 V | 0.0003 fF (0.00 %); 1.597 V | 0.0003 fF (0.01 %); 1.598 V | 0.0003 fF (0.01 %); 1.597 V |
| B1 | rise | -0.0012 fF (-0.02 %); 1.865 V | -0.0862 fF (-1.20 %); 1.667 V | -0.1009 fF (-1.39 %); 1.664 V | -0.1137 fF (-1.70 %); 1.686 V |
| B1 | fall | -0.1413 fF (-2.19 %); -0.0203 V | -0.1720 fF (-2.72 %); -0.02845 V | -0.1984 fF (-3.10 %); -0.02847 V | -0.0678 fF (-1.12 %); -0.0304 V |
| B2 | rise | -0.1892 fF (-2.57 %); 1.935 V | -0.3048 fF (-4.41 %); 1.746 V | -0.2937 fF (-4.21 %); 1.741 V | -0.3942 fF (-6.16 %); 1.795 V |
| B2 | fall | -0.1324 fF (-2.05 %); -0.02773 V | -0.1838 fF (-2.92 %); -0.04142 V | -0.2206 fF (-3.46 %); -0.03964 V | -0.0520 fF (-0.86 %); -0.03836 V |

extracted:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 | ss_n40C_1v60 |
|---|---|---|---|---|---|
| A1_N | rise | -0.0297 fF (-0.35 %); 0.00209 V | -0.0780 fF (-0.96 %); 0.003276 V | -0.0726 fF (-0.89 %); 0.003083 V | -0.1094 fF (-1.44 %); 0.004686 V |
| A1_N | fall | -0.0950 fF (-1.28 %); 1.799 V | -0.1420 fF (-1.95 %); 1.597 V | -0.1710 fF (-2.32 %); 1.598 V | -0.0181 fF (-0.26 %); 1.597 V |
| A2_N | rise | 0.0061 fF (0.07 %); -0.003182 V | 0.0194 fF (0.24 %); 0.002129 V | 0.0165 fF (0.20 %); 0.002933 V | 0.0211 fF (0.28 %); 0.003817 V |
| A2_N | fall | 0.0004 fF (0.01 %); 1.799 V | 0.0007 fF (0.01 %); 1.597 V | 0.0008 fF (0.01 %); 1.597 V | 0.0004 fF (0.01 %); 1.597 V |
| B1 | rise | -0.0806 fF (-0.95 %); 1.857 V | -0.1082 fF (-1.32 %); 1.658 V | -0.1206 fF (-1.47 %); 1.656 V | -0.0850 fF (-1.12 %); 1.674 V |
| B1 | fall | -0.1257 fF (-1.70 %); -0.02164 V | -0.1574 fF (-2.17 %); -0.02817 V | -0.1824 fF (-2.48 %); -0.02803 V | -0.0710 fF (-1.02 %); -0.02887 V |
| B2 | rise | -0.2291 fF (-2.82 %); 1.93 V | -0.2666 fF (-3.42 %); 1.734 V | -0.2673 fF (-3.41 %); 1.731 V | -0.2965 fF (-4.04 %); 1.763 V |
| B2 | fall | -0.1408 fF (-1.93 %); -0.03224 V | -0.1935 fF (-2.71 %); -0.04268 V | -0.2313 fF (-3.21 %); -0.04137 V | -0.0485 fF (-0.70 %); -0.03765 V |

## xnor3_1

plain:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 | ss_n40C_1v60 |
|---|---|---|---|---|---|
| A | rise | 0.0000 fF (0.00 %); 4.03e-5 V | 0.0000 fF (0.00 %); 0.0005151 V | 0.0000 fF (0.00 %); 0.0005003 V | 0.0000 fF (0.00 %); 0.0004578 V |
| A | fall | 0.0000 fF (0.00 %); 1.799 V | 0.0000 fF (0.00 %); 1.599 V | 0.0000 fF (0.00 %); 1.599 V | 0.0000 fF (0.00 %); 1.598 V |
| B | rise | -0.0004 fF (-0.01 %); 1.806 V | 0.0000 fF (0.00 %); 0.0005894 V | 0.0000 fF (0.00 %); 0.000515 V | 0.0000 fF (0.00 %); 0.0007149 V |
| B | fall | 0.0000 fF (0.00 %); -0.0004474 V | 0.0000 fF (0.00 %); -0.0006095 V | 0.0000 fF (0.00 %); -0.0006962 V | -0.0001 fF (0.00 %); 1.598 V |
| C | rise | 0.0005 fF (0.02 %); -0.003358 V | 0.0002 fF (0.01 %); -8.073e-5 V | 0.0003 fF (0.01 %); -0.0003751 V | 0.0000 fF (0.00 %); 0.0009959 V |
| C | fall | 0.0000 fF (0.00 %); 1.799 V | 0.0000 fF (0.00 %); 1.597 V | 0.0001 fF (0.00 %); 1.597 V | -0.0003 fF (-0.01 %); 1.596 V |

extracted:

| pin | edge | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 | ss_n40C_1v60 |
|---|---|---|---|---|---|
| A | rise | 0.0000 fF (0.00 %); 0.0001854 V | 0.0000 fF (0.00 %); 0.000358 V | 0.0000 fF (0.00 %); 0.0003604 V | 0.0000 fF (0.00 %); 0.000321 V |
| A | fall | 0.0000 fF (0.00 %); 1.799 V | 0.0000 fF (0.00 %); 1.599 V | 0.0000 fF (0.00 %); 1.599 V | 0.0000 fF (0.00 %); 1.599 V |
| B | rise | 0.0000 fF (0.00 %); 0.0003127 V | 0.0000 fF (0.00 %); 0.001027 V | 0.0000 fF (0.00 %); 0.001035 V | 0.0000 fF (0.00 %); 0.0009239 V |
| B | fall | 0.0000 fF (0.00 %); -0.00032 V | 0.0000 fF (0.00 %); 1.598 V | -0.0001 fF (0.00 %); 1.598 V | 0.0000 fF (0.00 %); 1.598 V |
| C | rise | -0.0002 fF (-0.01 %); 0.001692 V | -0.0001 fF (0.00 %); 0.001641 V | -0.0001 fF (0.00 %); 0.001602 V | -0.0001 fF (0.00 %); 0.001549 V |
| C | fall | -0.0005 fF (-0.01 %); 1.795 V | -0.0005 fF (-0.02 %); 1.595 V | -0.0005 fF (-0.02 %); 1.595 V | -0.0002 fF (-0.01 %); 1.596 V |

- A rise, A fall, B rise, B fall, C rise, C fall: C_held is output clamped.
