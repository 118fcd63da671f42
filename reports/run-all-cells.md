# All nine cells: run record

The main job now characterises every cell of the first set and the
mapping base (mux4_2, fa_1, o2bb2ai_4, ebufn_8, xnor3_1, nand4b_2, inv_1,
nand2_1 and buf_1) at tt_025C_1v80, ss_100C_1v60 and ss_125C_1v60, plain
and extracted, on the split runs. This record gives what that costs, the
levers taken with their measured savings and the figures they moved, each
library's kit medians, and CI with o2bb2ai_4 in its sample. It also says
what its evidence does not establish.

The extracted netlists of this record's runs held each port net's
coupling capacitance twice, and each net that extresist kills lacked its
own capacitance to the substrate. Its extracted figures are those of the
netlists as they were then, not of the layout. The run record "Each
capacitor of the layout once" gives the mended extraction, and the
committed reports now come from its run M6.

## The runs

| run | what | where | wall |
|---|---|---|---|
| P1 | `make -k -j8 all` from an empty build/, at 0ccf46e with the three cells added to the built list (its later steps ran the map of 1cf86d5); stopped in signoff's faults of sample_plain | 2026-12-20, the main checkout, 8 cores; a helper ran on two cores beside it, with a tcltest suite and the four runs of P2 | libraries 58 min 43 s |
| P2 | the capacitance runs of xnor3_1 and nand4b_2 at tt_025C_1v80 plain, each twice side by side, once at a longest step of 1/400 of the ramp and once at 1/200 (a scratch copy of the deck) | 2026-12-20, beside P1 | 1 min |
| P3 | `make -k -j8 all` from an empty build/ at b3bd4e0 (P1, the step of 1/200, start_first, the clamp of F11); its signoff target stopped at hd_plain on the pending rows of the three cells, then maxcap-check-all was stopped after 26 minutes in three extracted libraries' runs. signoff of its libraries was then run by hand with the rows removed, and `signoff run --only reference` and `--only arcs` on scratch configurations with every corner | 2026-12-20, the main checkout, 8 cores; the helper's screen-interior runs (I1) and a tcltest suite pinned to two cores ran beside it | libraries 55 min 28 s |
| P4 | `make -k -j8` from an empty build/, a clean clone of a11d46d (P3, the other cells held until mux4_2's max_capacitance records were in, maxcap-check by cell group) | 2026-12-20 and 21, a clean clone beside ../shared, 8 cores; signoff of P3's libraries ran beside it for its first 11 minutes; from its 44th minute it was pinned to six cores, and from its 61st to four, so that P5 and P6 had two of their own | 66 min 37 s in all, libraries 59 min 40 s |
| P5 | `.ci/run` on a clean clone of 6cfb5b3 under `env -i`, pinned to two cores (`taskset -c 0,1`); stopped in its build of the CI sample once later commits had changed the code, with no result | 2026-12-21 | none |
| P6 | the same on a clean clone of 34b9d36 (the two start orders taken out again, the left-out check's folder mended), pinned to two other cores (`taskset -c 2,3`) | 2026-12-21, beside P4's last 5 minutes, P5, P7 and P8 | 46 min 23 s |
| P7 | the same on a clean clone of 1eb04b7 (`taskset -c 4,5`); stopped after a minute, once the restyle of 07ae2a3 had changed the code, with no result | 2026-12-21 | none |
| P8 | the same on a clean clone of 07ae2a3, the last commit of code before this record was completed (what came after changes only this file), pinned to two cores of its own (`taskset -c 6,7`) | 2026-12-21, beside P6 | 46 min 14 s |

CPU seconds come from GNU time (`cpu.txt` of every run) and the phases
from the CPU marks that every deck prints (`vacap profile`). Each phase's
transients are exact; CPU seconds taken under different loads differ by up
to about 20 %.

## What the nine cells cost

ngspice CPU seconds of each cell, all its runs, in P3:

| cell | plain tt | plain ss_100C | plain ss_125C | extracted tt | extracted ss_100C | extracted ss_125C |
|---|---|---|---|---|---|---|
| mux4_2 | 963 | 1,032 | 1,052 | 2,647 | 2,770 | 2,679 |
| o2bb2ai_4 | 367 | 327 | 327 | 1,100 | 928 | 940 |
| fa_1 | 371 | 365 | 361 | 905 | 1,056 | 1,009 |
| xnor3_1 | 189 | 187 | 187 | 355 | 347 | 334 |
| ebufn_8 | 130 | 134 | 135 | 252 | 252 | 261 |
| nand4b_2 | 127 | 111 | 112 | 205 | 206 | 205 |
| nand2_1 | 39 | 34 | 34 | 41 | 37 | 37 |
| inv_1 | 24 | 24 | 22 | 24 | 21 | 22 |
| buf_1 | 25 | 24 | 24 | 26 | 24 | 25 |

mux4_2 takes 13,143 CPU s of 23,431 (56 %). By phase, over all 324 runs
(transients / CPU s):

| phase | P1 | P3 |
|---|---|---|
| model load | 1,469.5 | 1,540.1 |
| capacitance (method 1, the Miller runs) | 6,029 / 5,833.8 | 6,029 / 3,088.2 |
| second method | 8,062 / 2,549.9 | 8,062 / 2,597.9 |
| max_capacitance | 12,444 / 3,116.1 | 12,444 / 3,151.5 |
| screening | 6,590 / 1,135.7 | 6,590 / 1,191.2 |
| first grid and its centres | 68,851 / 10,487.5 | 68,851 / 11,314.3 |
| refinement rounds | 2,769 / 355.6 | 2,769 / 372.4 |
| between the marks | 166.0 | 175.2 |
| all runs | 104,745 / 25,114.0 | 104,745 / 23,430.7 |

An extracted transient costs 2.67 times a plain one in P3 (0.304 against
0.114 CPU s a transient, model loads left out; 52,425 and 52,320
transients). The longest single run is mux4_2's capacitance run at
extracted ss_100C_1v60: 1,574.2 CPU s in P1 and 939.6 in P3.

## Levers

| lever | saving | figures moved |
|---|---|---|
| capacitance runs at a longest step of 1/200 of the ramp, not 1/400 | P2: xnor3_1's capacitance phase 15.65 to 8.79 CPU s for the same 72 transients. In the main job the phase went from 5,833.8 to 3,088.2 CPU s for the same 6,029 transients (P1 to P3), and mux4_2's longest run from 1,574.2 to 939.6 CPU s | P2: 112 capacitances of the two cells by at most 0.024 %. P1 to P3: `vacap compare` of all six libraries, 58,892 figures, none past 0.1 % or 0.1 ps; the largest move of the 459 written capacitances is 0.057 % (a rise_capacitance of 8.548 fF, extracted ss_100C_1v60). The outputs' voltages at the close of the charge window, which only the Miller report prints, moved by up to 2.7 uV on values of 28 to 43 uV in P2 |
| two start orders: mux4_2's chains met first (P3), then every other cell held until mux4_2's max_capacitance records were in (P4) | none: the libraries took 55 min 28 s in P3 and 59 min 40 s in P4 (six cores for its last 15 minutes). The main job is bound by its CPU, and make writes a cell group only when a pass over every goal comes back to it. Both orders were taken out again (finding F12) | none: P3's and P4's six libraries are equal figure for figure (`vacap compare`, 58,892 figures, none past 0.1 % or 0.1 ps) |
| maxcap-check one cell group at a time, as soon as it is written | the checks after the libraries: P3's three extracted library runs (one ngspice run a library, 228 instances at extracted tt_025C_1v80) had run 26 minutes and had not ended when they were stopped; in P4 the whole job ended 6 min 57 s after its last library, on mux4_2's three extracted checks (128 instances each, 16 to 18 minutes each, started 48 to 51 minutes into the job) | the check's own figures: its circuit is one cell's instead of the library's, so ngspice's step differs. In P4 all 57 written outputs pass; the closest are fa_1 COUT and SUM at extracted tt_025C_1v80, -0.9993 % against the bound of 1 % (finding F14) |

## The main job against its budget

| | P3 | P4 |
|---|---|---|
| libraries, wall | 55 min 28 s | 59 min 40 s (six cores from the 44th minute) |
| after the libraries, wall | maxcap-check-all ran over 26 minutes (one run a library, mux4_2's 128 instances among them) and was stopped | 6 min 57 s: mux4_2's three extracted maxcap-check runs, with signoff's four configurations beside them; 66 min 37 s in all |
| ngspice CPU of the runs | 390.5 CPU-min | 365.4 CPU-min |
| ngspice transients | 104,745 | 104,745 |
| longest run | 939.6 CPU s (mux4_2's capacitance run, extracted ss_100C_1v60) | 897.9 CPU s (the same run) |
| extracted to plain, CPU a transient | 2.67 (0.304 and 0.114 s) | 2.65 (0.285 and 0.108 s) |

The budget is 30 minutes on 8 cores, 240 CPU-min. The runs alone took
365.4 to 390.5 CPU-min, so the main job misses it by its CPU, whatever the
order of its jobs: 66 min 37 s in P4. The run that dominates is mux4_2's: 56 % of the CPU,
and in every run the first grid of the tables is the largest phase (48 %
in P3).

The lever is the stop of each table point. A point runs until TD + ramp +
0.6 ns + 3 x max_transition x load / max_capacitance at a step of 1/200 of
that stop. Read from P1's logs, the output's last slew threshold is
crossed, with a margin of a quarter, within 64 % of the simulated time of
a plain point and 71 % of an extracted one (76,195 points). A stop sized
from the neighbouring point's measured delay and transition, with the
step held at the present value, would leave every step up to the last
crossing unchanged. That is an estimate from the logs; its saving in CPU
and the figures it moves are not measured here.

A second lever is the tail after the libraries: mux4_2's maxcap-check at
each extracted corner is one ngspice run of 128 instances, 16 to 18 minutes
in P4. A run for each input pin of the cell would share that out; it is not
measured here.

## Kit medians

signoff's reference check, every corner of each library in one
configuration (a scratch copy of hd_plain and hd_extracted with all three
corners, `signoff run ... --only reference`), on P3's libraries; the
medians by cell from its reference CSVs with `vacap kit-medians`. The bar
is 25 % plain and 10 % extracted.

Plain, tt_025C_1v80 (pass):

| cell | entries | kit median, % | signed median, (vacap - kit) / kit, % |
|---|---|---|---|
| buf_1 | 226 | 13.303 | -9.071 |
| ebufn_8 | 168 | 19.682 | -19.682 |
| fa_1 | 1764 | 18.525 | -18.525 |
| inv_1 | 338 | 9.440 | -5.791 |
| mux4_2 | 1568 | 19.491 | -19.491 |
| nand2_1 | 610 | 6.227 | -0.159 |
| nand4b_2 | 868 | 15.625 | -15.625 |
| o2bb2ai_4 | 878 | 24.180 | -24.180 |
| xnor3_1 | 1176 | 23.544 | -23.544 |
| all | 7596 | 18.334 | -18.047 |

Plain, ss_100C_1v60 (fail):

| cell | entries | kit median, % | signed median, (vacap - kit) / kit, % |
|---|---|---|---|
| buf_1 | 196 | 22.847 | -22.847 |
| ebufn_8 | 224 | 31.464 | -31.464 |
| fa_1 | 1794 | 34.198 | -34.198 |
| inv_1 | 274 | 20.810 | -20.298 |
| mux4_2 | 1568 | 33.810 | -33.810 |
| nand2_1 | 422 | 18.903 | -18.903 |
| nand4b_2 | 784 | 29.828 | -29.828 |
| o2bb2ai_4 | 784 | 34.474 | -34.474 |
| xnor3_1 | 1176 | 36.888 | -36.888 |
| all | 7222 | 32.577 | -32.574 |

Extracted, tt_025C_1v80 (fail; ebufn_8 is left out of this library):

| cell | entries | kit median, % | signed median, (vacap - kit) / kit, % |
|---|---|---|---|
| buf_1 | 196 | 13.803 | +13.803 |
| fa_1 | 1764 | 14.577 | +14.577 |
| inv_1 | 314 | 9.253 | +7.622 |
| mux4_2 | 1644 | 13.306 | +13.306 |
| nand2_1 | 564 | 17.913 | +17.913 |
| nand4b_2 | 784 | 19.146 | +19.146 |
| o2bb2ai_4 | 878 | 8.775 | +8.775 |
| xnor3_1 | 1176 | 13.185 | +13.185 |
| all | 7320 | 13.556 | +13.486 |

Extracted, ss_100C_1v60 (pass; ebufn_8 is left out of this library):

| cell | entries | kit median, % | signed median, (vacap - kit) / kit, % |
|---|---|---|---|
| buf_1 | 196 | 7.874 | -4.101 |
| fa_1 | 1764 | 10.766 | -7.619 |
| inv_1 | 196 | 17.482 | +3.824 |
| mux4_2 | 1630 | 5.515 | -5.515 |
| nand2_1 | 392 | 13.621 | +6.678 |
| nand4b_2 | 784 | 7.813 | -3.894 |
| o2bb2ai_4 | 784 | 10.448 | -10.295 |
| xnor3_1 | 1176 | 10.344 | -3.697 |
| all | 6922 | 9.863 | -6.016 |

The CI sample's extracted ss_100C_1v60 library (six cells written, ebufn_8
left out) reads 10.238 % of 3,528 entries, a fail, with o2bb2ai_4 at
10.448 %; it stays out of sample_extracted.

The plain ss_100C_1v60 and extracted tt_025C_1v80 libraries miss their
bars, as they did with six cells, and stay out of hd_plain and
hd_extracted on signoff/pending with these medians. The extracted
ss_100C_1v60 library now passes with nine cells (9.863 % against 10.167 %
with six): mux4_2's 5.5 % brings the median under the bar, while inv_1
(17.5 %) and nand2_1 (13.6 %) are as far as before. It is back in
hd_extracted. The signed medians show that plain vacap is faster than the
kit at both corners and extracted vacap slower at tt_025C_1v80 and faster
at ss_100C_1v60, as the earlier records found with fewer cells.

## signoff on the nine cells

signoff run whole on P3's libraries, by hand after P3's make was stopped
and the pending rows of the three cells were removed (in P4, `make` runs
them itself):

| configuration | verdict | arcs | logic | open items |
|---|---|---|---|---|
| sample_plain | SIGNOFF PASS | 160 of 160 | 7 of 7 | none; faults 4 of 4, rebuilt 1 of 1 |
| sample_extracted | SIGNOFF OPEN | 144 of 144 | 6 of 6 | ebufn_8 at ss_125C_1v60, the ss_100C_1v60 corner (kit median) |
| hd_plain | SIGNOFF OPEN | 592 of 592 | 20 of 20 | the ss_100C_1v60 corner (kit median) |
| hd_extracted | SIGNOFF OPEN | 560 of 560 | 18 of 18 | ebufn_8 at ss_100C_1v60 and ss_125C_1v60, the tt_025C_1v80 corner (kit median) |

The corners left out by their kit medians were also run through signoff's
arcs check alone, in the scratch configurations with every corner: 888 of
888 items plain and 840 of 840 extracted passed. No cell of the three is
left out of any library, and no arc of theirs missed.

## CI with o2bb2ai_4 in its sample

`.ci/run` on two cores with o2bb2ai_4 in the sample (`make test`, which is
all but a second of it; the step times are read from the files each step
wrote):

| step | P6 (34b9d36) | P8 (07ae2a3) |
|---|---|---|
| tcltest suite | 4 min 10 s | 3 min 51 s |
| the CI sample built afresh, seven cells | 32 min 25 s | 32 min 54 s |
| its checks: max_capacitance, map, readback, findings, Miller, both methods | 8 min 3 s | 7 min 50 s |
| signoff on sample_plain (faults 4 of 4) and sample_extracted | 1 min 44 s | 1 min 38 s |
| `make test` | 46 min 23 s, "454 passed, 1 failed" | 46 min 14 s, "454 passed, 1 failed" |

The one failure in each is the listed miss grid-screen-interior-slower;
sample_plain ends SIGNOFF PASS and sample_extracted SIGNOFF OPEN on its
pending rows. The two ran at once on two cores each, on a machine that
also ran P4's last minutes at first. Against run S8 of the split's record
(six cells, 25 min 5 s), o2bb2ai_4 adds about 21 minutes, most of it its
extracted runs at ss_100C_1v60 and ss_125C_1v60 (about 31 CPU-min in P3)
and their max_capacitance checks. The aim of 60 minutes on two cores is
met with about 14 minutes to spare, so o2bb2ai_4 stays in the sample.

## What the three cells show at the hot shipped corner

From the findings table of P4 (build/reports/findings.csv; P3's is the
same), extracted ss_100C_1v60, `capacitance` against the shipped value,
error_pct = 100 (shipped - measured) / measured, bar 10 %:

| cell | pin | vacap, fF | shipped, fF | error_pct |
|---|---|---|---|---|
| fa_1 | A | 8.299 | 6.499 | -21.69 |
| fa_1 | B | 8.122 | 5.852 | -27.95 |
| fa_1 | CIN | 6.116 | 4.398 | -28.09 |
| mux4_2 | S0 | 6.384 | 5.287 | -17.19 |
| mux4_2 | S1 | 3.518 | 3.103 | -11.79 |
| mux4_2 | A0 to A3 | 1.824 to 1.900 | 1.705 to 1.769 | -3.01 to -9.48 |
| o2bb2ai_4 | A2_N | 7.924 | 8.851 | +11.69 |
| o2bb2ai_4 | A1_N, B1, B2 | 8.151 to 8.205 | 8.545 to 8.807 | +4.84 to +7.94 |

The shipped Liberty gives fa_1's inputs and mux4_2's select pins a fifth
to a quarter less capacitance than vacap measures in the delay window at
the hot corner, so timing with the shipped Liberty gives the drivers of
those pins faster edges than they make; o2bb2ai_4's pins are shipped
heavier.

## mux4_2's side states between the screening points

Run I1 of the screening record ran all 8 side states of mux4_2 A0 to X at
tt_025C_1v80 plain at the 36 centres of each of its two tables. The table
lies at most 12.571 ps (1.516 %, fall delay) and 9.230 ps (2.277 %, rise
delay) below the slowest state, both in states that screening chose, so
the shortfall is the table's own interpolation. A state that screening left
out is the slowest at 16 of the 144 centre figures, by at most 0.021 ps.
No centre misses 5 % and 2 ps. The listed miss
`vacap:test:grid-screen-interior-slower` stays, with these figures.

## The map and fa_1

ABC maps onto one-output cells only. `vacap map` now passes each cell with
more than one output to ABC as `-dont_use` and names it on its result
line. In P3 every library mapped sta/map_small.v onto inv_1, nand2_1,
xnor3_1 and mux4_2 (44 cells), proved it against the library's own
functions, and OpenSTA linked it; fa_1 was kept out of ABC on each.
signoff's logic check proved fa_1 in hd_plain (20 of 20 items, P3).

## What this record does not establish

- The main job's wall time with nothing else running: P1, P3 and P4 each
  shared the machine for a while with a helper's runs, signoff or CI, and
  P4 had six cores and then four for its last 22 minutes.
- The saving of the point-stop lever and of a maxcap-check run for each
  input pin, which are estimates or proposals, not measurements.
- mux4_2's screening beyond one arc (run I1 of the screening record), or
  at another corner or netlist kind.
- That fa_1's outputs stay inside maxcap-check's bound on a future build:
  both lie 0.0007 % inside it in P4.
