# The STA study and the timed-path gate: run record

This record covers the two STA parts of vacap. The timed-path gate times
sta/map_small.v with each vacap library and runs every path whole in ngspice.
The STA study shows which max_capacitance and max_slew checks change at
ss_100C_1v60 when vacap's extracted pin capacitances replace the shipped
ones. The record also gives what each costs and what its evidence does not
establish. Both parts ran on the libraries, runs and findings of run P4 of
the run record of all nine cells, which were not characterised again.

The extracted netlists of this record's runs held each port net's
coupling capacitance twice, and each net that extresist kills lacked its
own capacitance to the substrate. Its extracted figures are those of the
netlists as they were then, not of the layout. The run record "Each
capacitor of the layout once" gives the mended extraction, and the
committed reports now come from its run M6.

## The runs

| run | what | where | wall |
|---|---|---|---|
| R0 | `vacap paths` on P4's plain tt_025C_1v80 library, five paths, with a longest step of 0.5 ps and a stop at four times OpenSTA's arrival and 1 ns more; then path 1's deck again at 1 ps and 2 ps with a stop of 1.6 ns | 2026-12-21, a scratch folder, one core | 90 s |
| R1 | a clean clone of 7e0e8f3 with P4's build/ copied in, `make -t libraries sample` so that make takes P4's libraries as built, then `make -j6 paths sample-paths` (seven paths a library, nine libraries) | 2026-12-21, a second clean clone, pinned to six cores beside C1 | 2 min 59 s |
| Q1 | `make study` with STUDY_BUILD naming P4's build/ at c791e85 (the study's code as merged) | 2026-12-21, the study's worktree, two cores | 21.1 s |
| Q2 | OpenSTA 3.1.0 on Q1's script of the check run with vacap's loads, cut after the loads are replaced, with `report_check_types -max_capacitance` once with `-max_count` over every pin and once with `-violators` | 2026-12-21, one core | 1 s |
| D1 | stage _58_ of R1's path 2 (extracted ss_125C_1v60, nand2_1 A to Y, B high) alone, three decks: an ideal ramp of OpenSTA's transition (133.256 ps, 20 to 80 %) at A, and as load the next stage's nand2_1 B pin with A high and 5.95 fF on its output, an ideal capacitor of vacap's B fall_capacitance (2.24576 fF), or the nand2_1 B pin with A low | 2026-12-21, /tmp, one core | 30 s |
| Q3 | `make study` with STUDY_BUILD naming P4's build/ at 32e1068, where the study's two OpenSTA scripts share one proc file; the report equals Q1's in every line but its run and wall time (19.1 s); Q1's report stayed committed until Q4 | 2026-12-21, R1's clean clone, one core | 20.6 s |
| Q4 | `make study` with STUDY_BUILD naming P4's build/ once the review table had moved to doc/design_review.rst, whose path the left-out reason of ebufn_8 carries into the report; the report equals Q1's in every other line but its wall time (22.7 s), and it is the one committed since | 2026-12-21, a worktree of the review's move, one core | 24.9 s |
| P9 | `make -k -j6` (all) from an empty build/ on a clean clone of 32e1068 under `env -i`, pinned to six cores (`taskset -c 2-7`): every cell characterised again, then maxcap-check-all, the map, `make paths`, the findings, the Miller and method-2 reports, `make study` and signoff of the four configurations | 2026-12-21, a clean clone, beside C1, C2 and the fault's runs F1 and F2 | 80 min 8 s |
| C1 | `.ci/run` on a clean clone of 32e1068 under `env -i` with PATH and PDK_ROOT only, pinned to two cores (`taskset -c 0,1`), ../shared beside it | 2026-12-21, beside P9 and the fault runs on the other six cores | 48 min 37 s |

## The timed-path gate

Every path passed. OpenSTA's arrival lies between -8.45 % and +2.22 % of
ngspice's over the 63 paths (run R1). The difference is 100 (OpenSTA -
ngspice) / ngspice, and the bound is 10 % either way. The CI sample's
libraries hold the same cell groups as the main job's for the cells they
share, so their first six paths repeat the main job's figures exactly. Their
path to y runs through nand2_1 and inv_1, because the sample has no mux4_2.

| library | path | start to end | cells | OpenSTA ps | ngspice ps | difference % |
|---|---|---|---|---|---|---|
| plain/tt_025C_1v80 | 1 | b[0] fall to sum[3] fall | 10 | 640.27 | 662.55 | -3.36 |
| plain/tt_025C_1v80 | 2 | b[0] fall to co rise | 11 | 585.73 | 614.19 | -4.63 |
| plain/tt_025C_1v80 | 3 | b[0] fall to sum[2] fall | 8 | 534.82 | 549.78 | -2.72 |
| plain/tt_025C_1v80 | 4 | a[0] fall to sum[1] rise | 7 | 429.40 | 441.78 | -2.80 |
| plain/tt_025C_1v80 | 5 | x[5] fall to parity fall | 2 | 387.76 | 384.89 | +0.75 |
| plain/tt_025C_1v80 | 6 | d[3] fall to y fall | 1 | 355.20 | 356.57 | -0.38 |
| plain/tt_025C_1v80 | 7 | a[0] fall to sum[0] fall | 2 | 316.98 | 320.11 | -0.98 |
| plain/ss_100C_1v60 | 1 | b[0] fall to sum[3] fall | 10 | 936.41 | 993.81 | -5.78 |
| plain/ss_100C_1v60 | 2 | b[0] fall to co rise | 11 | 830.77 | 901.70 | -7.87 |
| plain/ss_100C_1v60 | 3 | b[0] fall to sum[2] fall | 8 | 783.00 | 824.51 | -5.03 |
| plain/ss_100C_1v60 | 4 | b[0] fall to sum[1] fall | 6 | 629.59 | 655.25 | -3.92 |
| plain/ss_100C_1v60 | 5 | x[5] rise to parity rise | 2 | 603.97 | 600.54 | +0.57 |
| plain/ss_100C_1v60 | 6 | d[3] fall to y fall | 1 | 578.86 | 581.46 | -0.45 |
| plain/ss_100C_1v60 | 7 | a[0] fall to sum[0] fall | 2 | 474.82 | 485.25 | -2.15 |
| plain/ss_125C_1v60 | 1 | a[0] rise to sum[3] fall | 11 | 919.60 | 977.73 | -5.95 |
| plain/ss_125C_1v60 | 2 | a[0] rise to co rise | 12 | 817.78 | 889.14 | -8.03 |
| plain/ss_125C_1v60 | 3 | a[0] rise to sum[2] fall | 9 | 768.66 | 810.55 | -5.17 |
| plain/ss_125C_1v60 | 4 | a[0] fall to sum[1] rise | 7 | 620.27 | 654.29 | -5.20 |
| plain/ss_125C_1v60 | 5 | x[5] rise to parity rise | 2 | 592.70 | 589.26 | +0.59 |
| plain/ss_125C_1v60 | 6 | s[0] rise to y fall | 1 | 562.06 | 557.88 | +0.75 |
| plain/ss_125C_1v60 | 7 | a[0] fall to sum[0] fall | 2 | 464.13 | 474.50 | -2.19 |
| extracted/tt_025C_1v80 | 1 | b[0] fall to sum[3] fall | 10 | 976.58 | 1028.25 | -5.03 |
| extracted/tt_025C_1v80 | 2 | b[0] fall to co rise | 11 | 902.80 | 958.75 | -5.84 |
| extracted/tt_025C_1v80 | 3 | a[0] fall to sum[2] rise | 9 | 815.68 | 857.72 | -4.90 |
| extracted/tt_025C_1v80 | 4 | x[5] rise to parity rise | 2 | 682.67 | 676.59 | +0.90 |
| extracted/tt_025C_1v80 | 5 | a[0] fall to sum[1] rise | 7 | 663.86 | 693.29 | -4.25 |
| extracted/tt_025C_1v80 | 6 | s[0] rise to y fall | 1 | 567.61 | 569.55 | -0.34 |
| extracted/tt_025C_1v80 | 7 | a[0] fall to sum[0] fall | 2 | 536.43 | 549.04 | -2.30 |
| extracted/ss_100C_1v60 | 1 | a[0] rise to sum[3] fall | 11 | 1464.51 | 1567.10 | -6.55 |
| extracted/ss_100C_1v60 | 2 | a[0] rise to co rise | 12 | 1319.25 | 1437.25 | -8.21 |
| extracted/ss_100C_1v60 | 3 | a[0] fall to sum[2] rise | 9 | 1213.23 | 1299.95 | -6.67 |
| extracted/ss_100C_1v60 | 4 | x[5] rise to parity rise | 2 | 1077.22 | 1071.42 | +0.54 |
| extracted/ss_100C_1v60 | 5 | a[0] fall to sum[1] rise | 7 | 978.83 | 1039.75 | -5.86 |
| extracted/ss_100C_1v60 | 6 | s[0] rise to y fall | 1 | 963.46 | 942.57 | +2.22 |
| extracted/ss_100C_1v60 | 7 | a[0] fall to sum[0] fall | 2 | 843.13 | 862.85 | -2.29 |
| extracted/ss_125C_1v60 | 1 | a[0] rise to sum[3] fall | 11 | 1436.76 | 1541.61 | -6.80 |
| extracted/ss_125C_1v60 | 2 | a[0] rise to co rise | 12 | 1299.47 | 1419.42 | -8.45 |
| extracted/ss_125C_1v60 | 3 | a[0] fall to sum[2] rise | 9 | 1197.22 | 1283.19 | -6.70 |
| extracted/ss_125C_1v60 | 4 | x[5] rise to parity rise | 2 | 1047.20 | 1041.52 | +0.55 |
| extracted/ss_125C_1v60 | 5 | a[0] fall to sum[1] rise | 7 | 962.75 | 1023.60 | -5.94 |
| extracted/ss_125C_1v60 | 6 | s[0] rise to y fall | 1 | 932.83 | 912.92 | +2.18 |
| extracted/ss_125C_1v60 | 7 | a[0] fall to sum[0] fall | 2 | 816.62 | 836.36 | -2.36 |
| sample/plain/tt_025C_1v80 | 1 | b[0] fall to sum[3] fall | 10 | 640.27 | 662.55 | -3.36 |
| sample/plain/tt_025C_1v80 | 2 | b[0] fall to co rise | 11 | 585.73 | 614.19 | -4.63 |
| sample/plain/tt_025C_1v80 | 3 | b[0] fall to sum[2] fall | 8 | 534.82 | 549.78 | -2.72 |
| sample/plain/tt_025C_1v80 | 4 | a[0] fall to sum[1] rise | 7 | 429.40 | 441.78 | -2.80 |
| sample/plain/tt_025C_1v80 | 5 | x[5] fall to parity fall | 2 | 387.76 | 384.89 | +0.75 |
| sample/plain/tt_025C_1v80 | 6 | a[0] fall to sum[0] fall | 2 | 316.98 | 320.11 | -0.98 |
| sample/plain/tt_025C_1v80 | 7 | s[0] fall to y rise | 5 | 267.63 | 271.10 | -1.28 |
| sample/extracted/ss_100C_1v60 | 1 | a[0] rise to sum[3] fall | 11 | 1464.51 | 1567.10 | -6.55 |
| sample/extracted/ss_100C_1v60 | 2 | a[0] rise to co rise | 12 | 1319.25 | 1437.25 | -8.21 |
| sample/extracted/ss_100C_1v60 | 3 | a[0] fall to sum[2] rise | 9 | 1213.23 | 1299.95 | -6.67 |
| sample/extracted/ss_100C_1v60 | 4 | x[5] rise to parity rise | 2 | 1077.22 | 1071.42 | +0.54 |
| sample/extracted/ss_100C_1v60 | 5 | a[0] fall to sum[1] rise | 7 | 978.83 | 1039.75 | -5.86 |
| sample/extracted/ss_100C_1v60 | 6 | a[0] fall to sum[0] fall | 2 | 843.13 | 862.85 | -2.29 |
| sample/extracted/ss_100C_1v60 | 7 | s[0] fall to y rise | 5 | 554.52 | 598.03 | -7.28 |
| sample/extracted/ss_125C_1v60 | 1 | a[0] rise to sum[3] fall | 11 | 1436.76 | 1541.61 | -6.80 |
| sample/extracted/ss_125C_1v60 | 2 | a[0] rise to co rise | 12 | 1299.47 | 1419.42 | -8.45 |
| sample/extracted/ss_125C_1v60 | 3 | a[0] fall to sum[2] rise | 9 | 1197.22 | 1283.19 | -6.70 |
| sample/extracted/ss_125C_1v60 | 4 | x[5] rise to parity rise | 2 | 1047.20 | 1041.52 | +0.55 |
| sample/extracted/ss_125C_1v60 | 5 | a[0] fall to sum[1] rise | 7 | 962.75 | 1023.60 | -5.94 |
| sample/extracted/ss_125C_1v60 | 6 | a[0] fall to sum[0] fall | 2 | 816.62 | 836.36 | -2.36 |
| sample/extracted/ss_125C_1v60 | 7 | s[0] fall to y rise | 5 | 544.26 | 587.91 | -7.42 |

The mapped design uses inv_1, nand2_1, xnor3_1 and, in the main job's
libraries, mux4_2. The carry chain (paths 1 to 3, seven to twelve cells)
gives the largest differences, all of one sign: OpenSTA is early by 2.7 to
4.6 % at tt_025C_1v80 plain, by 4.9 to 5.8 % at tt_025C_1v80 extracted and
by 5.0 to 8.5 % at the two ss corners in both kinds. The CI sample's path
to y, five cells of nand2_1 and inv_1, is early by 7.3 and 7.4 % at the two
extracted ss corners. Finding F17 of doc/design_review.rst gives the stage-by-stage
figures of path 2 at extracted ss_125C_1v60 and run D1:

| stage _58_, load on Y | delay ps | transition ps |
|---|---|---|
| the next stage's B pin, A high (it switches) | 104.41 | 71.45 |
| vacap's B fall_capacitance as a capacitor | 104.95 | 70.06 |
| the next stage's B pin, A low (it holds) | 104.82 | 72.52 |
| OpenSTA (R1) | 103.61 | 70.63 |

With an ideal ramp at its input the stage agrees with OpenSTA within 1 %.
In the whole path the same stage takes 111.2 ps and its output's 20 to 80 %
time is 82.9 ps.

The gate's own figures were compared with a second construction:

- Test `paths-two-inverters-hand` builds a path of two inv_1 from an
  OpenSTA report and a mapped netlist of its own, and runs it. A hand-made
  deck of the same circuit gives the same arrival: 127.948 ps against
  127.948 ps (bound 0.5 %).
- Run R0 ran path 1 of plain tt_025C_1v80 at a longest step of 0.5 ps and a
  stop of 3.75 ns, and then at 1 ps and 2 ps with a stop of 1.6 ns. The
  endpoint crossed at 765.850 ps, 765.885 ps and 766.015 ps. The gate steps
  at 1 ps at most and stops at twice OpenSTA's arrival past the ramp, plus
  0.2 ns.

Each path's deck loads its ngspice models once. That load takes most of a
path's time, so a library costs 59 to 125 s of one core for seven paths
(R1). The six libraries of the main job take 595 s in all, and the CI
sample's three take 234 s.

## The STA study

Run Q1 wrote reports/sta-study.md, sta/study.v and sta/study_loads.lib,
which are committed (the report as Q4 wrote it again).

- The load copy holds the nine built cells with their 26 input pins.
  ebufn_8 is written from its measurements, although the extracted
  ss_100C_1v60 library leaves it out, and the report names it with its
  reason.
- Flip fanouts, three kit drivers by 22 pins of the first set: with vacap's
  loads the flip fanout is lower on 33 of 66 and higher on 17. The largest
  drops are inv_1 into fa_1 CIN (25 to 18) and inv_1 into mux4_2 A2 (65 to
  59). The largest rise is inv_1 into xnor3_1 A (44 to 51).
- ebufn_8 TE_B flips at the same fanout with both libraries (9, 7 and 6).
  vacap's larger edge of TE_B is its rise (12.42 fF against the kit's
  11.93 fF), so the low fall_capacitance (8.372 fF against 10.04 fF) never
  sets the net's capacitance in OpenSTA.
- sta/study.v holds 276 rungs with 6,245 instances. The check of a rung's
  net changes status 145 times, 108 from MET to VIOLATED with vacap's loads
  and 37 the other way. Every change is listed in the report with the
  findings row of the load pin that moved it.
- The binding proof passed on every load pin: 1,821 and 1,745 in the two
  searches, and 5,969 in each run on sta/study.v.
- Test `study-hand-maxcap` checks one flip fanout by hand. Kit inv_1 into
  kit mux4_2 A0 flips at 62, which is floor(0.115366 / 0.001841), where
  max_capacitance binds and slew does not (1.416 ns against 1.5 ns at 63
  loads).
- The study took 19.5 s of its own time (searches 3.0 s and 1.0 s, Yosys
  0.9 s, the check runs 2.9 s and 2.8 s) and 21.1 s under make.

Run Q2 found that `report_check_types -violators` drops small violations.
With vacap's loads on sta/study.v, `-max_count` lists 124 violating
max_capacitance pins and `-violators` lists 104. The 20 that are dropped
have slacks of -0.000142 to -0.000959 pF, and the smallest violation listed
is -0.001021 pF. The study never reads `-violators` (finding F15).

## The main job from an empty build

P9 ran the whole main job from an empty build/ at 32e1068 and ended with no
failed target in 80 min 8 s on six cores (413.8 CPU-min of user time),
beside the two CI runs. Every written library passed the timed-path gate,
and its 42 paths gave the same arrivals as R1 to the last digit printed.
`make study` wrote sta/study_loads.lib and sta/study.v unchanged and a
report equal to Q1's in every line but its run and wall time (19.6 s).
signoff ended SIGNOFF PASS on sample_plain and SIGNOFF OPEN on
sample_extracted, hd_plain and hd_extracted, on their pending rows. P9 does
not measure the main job's budget, which is set for eight cores.

## What this evidence does not establish

- Each stage of a path runs in the first side state of its written table.
  The table is the largest over the states that screening chose, so the gate
  does not show how far the table lies above the other states.
- The copies of the other cells on a path's nets have their outputs open.
  In the design those outputs drive further cells, which changes their
  Miller charge.
- The path decks carry no corner proof of their own. They take the model
  section, temperature and supply of config/corners.tcl, as the
  characterisation decks do.
- The paths are those of sta/map_small.v, whose map uses inv_1, nand2_1,
  xnor3_1 and (main job only) mux4_2. nand4b_2, o2bb2ai_4, ebufn_8 and fa_1
  lie on no timed path.
- Run D1 isolated one stage. That the path's shortfall builds from input
  waveforms that are not ramps is inferred from it and from the node
  crossings of path 2, not shown at every stage.
- The flip fanouts are OpenSTA's, from the kit's driver tables. No ngspice
  run checks them; test `study-hand-maxcap` checks one by hand.
- R1 and Q1 ran on P4's build as it stood. P9 characterised every cell
  again at 32e1068, and its paths and study agree with R1's and Q1's.

## CI

C1, `.ci/run` on a clean clone of 32e1068 on two cores, was green in
48 min 37 s (`make test` 2,916 s): "517 passed, 1 failed", the failure the
listed miss grid-screen-interior-slower. The timed-path step passed on the
CI sample's three libraries (46.0 s, 77.3 s and 74.1 s under `make -j2`),
with the same 21 paths as R1. sample_plain ended SIGNOFF PASS with faults
4 of 4, and sample_extracted ended SIGNOFF OPEN on its pending rows.
