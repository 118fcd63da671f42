# The cold corner ss_n40C_1v60: run record

The next release adds a -40 C corner to hd. ss_n40C_1v60 loads the ss
models at the hot corners' supply of 1.60 V, so that only the temperature
moves between the three ss corners. This record gives the corner built on
its own, its libraries against the kit and against ngspice, how the pin
capacitances move from -40 C to 125 C, and what the corner costs against
the budget of the next release's main job. It also says what its evidence
does not establish.

The extracted netlists of this record's runs held each port net's
coupling capacitance twice, and each net that extresist kills lacked its
own capacitance to the substrate. Its extracted figures are those of the
netlists as they were then, not of the layout. The run record "Each
capacitor of the layout once" gives the mended extraction, and the
committed reports now come from its run M6.

## The runs

All ran on this machine on 2026-12-21. CPU seconds come from GNU time
(`cpu.txt` of every run) and the phases from the CPU marks that every deck
prints (`vacap profile`). Transients are exact.

| run | what | wall |
|---|---|---|
| N1 | the cold corner alone from an empty build/ in a clean clone of ddbc18f (config/corners.tcl with the corner): `make -j8 -k` of both kinds' libraries, then maxcap-check of every cell group and the timed paths of both libraries, then `vacap readback` and `vacap map` of each library | 18 min 23 s |
| N1s | `signoff run` in N1's tree on two scratch configurations, not committed: hd_plain's and hd_extracted's, each with the cold corner's library alone | about 2 minutes each, side by side |
| M2 | `make -j8 all` from an empty build/ in a clean clone of 8cb58b6, four corners, with REPORTS_RUN and STUDY_RUN naming this run, alone on the machine's eight cores but for a few seconds of tcltest at its start | 60 min 47 s |
| C8 | `.ci/run` on a clean clone of ef281e8 (the code, tests and documents of this issue, and this record without C8) under `env -i` with PATH, PDK_ROOT and an empty HOME, ../shared beside it, pinned to two cores, alone on the machine | 25 min 34 s |

The commits after ddbc18f change the code of the reports (the Miller
summary and the histograms), the tests, the documents, comments, the
signoff configurations and signoff/pending, and no deck or run. N1's two
libraries and M2's libraries of the cold corner are equal byte for byte. In N1's first six minutes two tcltest files
ran beside it (corner_proof.test and cold_corner.test, about 250 CPU s in
all), and N1's make carried the ebufn_8 row of signoff/pending that the
later commit holds, so that the extracted library could be merged.

## The corner on its own

| N1 | plain | extracted | both |
|---|---|---|---|
| runs | 44 | 44 | 88 |
| transients | 11,622 | 11,190 | 22,812 |
| ngspice CPU of the runs | 26.1 CPU-min (1,563.3 s) | 61.1 CPU-min (3,664.4 s) | 87.1 CPU-min (5,227.7 s) |
| CPU a transient | 0.135 s | 0.327 s (2.43 times plain) | |
| libraries, wall | | | 15 min 34 s |
| maxcap-check, ngspice CPU | | | 759.3 s (41 runs) |
| timed paths, ngspice CPU | | | 119.1 s (two decks) |
| maxcap-check and paths, wall | | | 2 min 47 s |
| readback and map, wall | | | 2 s |

The longest run is mux4_2's extracted capacitance run, 775.9 CPU s, and it
sets the libraries' wall time: for about its last three minutes it ran alone.
By phase (transients / CPU s): model loads 460.0 s, capacitance 1,389 /
1,064.1, the second method 2,413 / 754.9, max_capacitance 1,541 / 327.9,
screening 2,352 / 444.1, the first grid and its centres 14,970 / 2,070.6,
the refinement rounds 147 / 15.5, and 90.7 s between the marks.

Every check of the corner passed except one table, which leaves one cell
out of one library:

- The corner proof passed on all 88 runs. Each read -40 from the deck,
  from every TEMP line of ngspice and from the operating_conditions of the
  shipped ss_n40C_1v60 Liberty and of vacap's own header.
- ebufn_8 is left out of the extracted library by `vacap liberty`. Its
  table TE_B to Z three_state_disable, Z falling, transition still missed
  one centre after its two refinement rounds: at a slew of 61.80 ps the
  direct run gives 59.8 ps and the table 54.7 ps (8.6 %, 5.1 ps, against
  5 % or 2 ps). The transition is flat at 26.6 ps up to a slew of 23 ps,
  climbs to 59.8 ps at 61.8 ps, stays near 59.4 ps to 88 ps and climbs
  again, so the table bends sharply between its points there. signoff/pending
  holds the cell (finding F24 of the review table).
- maxcap-check: all 19 written outputs pass (10 plain, 9 extracted with
  ebufn_8 left out), each slowest transition within -0.32 to -0.82 % of
  default_max_transition (bound 1 %).
- readback: 54 of 54 pin edges (plain) and 48 of 48 (extracted) within 5 %
  or 0.05 fF of method 2.
- The map of sta/map_small.v passes with each library alone (44 cells).
- Timed paths: 7 of 7 in each library, OpenSTA from -5.52 % to +0.01 % of
  ngspice. The worst is path 2, b[0] to co through 11 cells, extracted:
  1527.59 ps against 1616.82 ps.

## Kit median

signoff's reference check sets each library's delays and slews against
the shipped ss_n40C_1v60 tables (N1s; `vacap kit-medians` on signoff's
reference CSVs). The kit median is the median of |vacap - kit| / |kit|, and
the signed median that of (vacap - kit) / kit.

| cell | plain entries | plain kit median % | plain signed median % | extracted entries | extracted kit median % | extracted signed median % |
|---|---|---|---|---|---|---|
| inv_1 | 196 | 16.770 | -12.285 | 196 | 15.185 | +7.189 |
| nand2_1 | 392 | 15.534 | -15.534 | 392 | 11.683 | +9.483 |
| buf_1 | 196 | 21.642 | -21.642 | 196 | 6.295 | -1.686 |
| nand4b_2 | 784 | 28.493 | -28.493 | 784 | 6.766 | -2.743 |
| xnor3_1 | 1,176 | 35.125 | -35.125 | 1,222 | 7.296 | +1.401 |
| ebufn_8 | 224 | 30.016 | -30.016 | left out | | |
| o2bb2ai_4 | 784 | 34.465 | -34.465 | 784 | 7.263 | -6.545 |
| fa_1 | 1,794 | 33.622 | -33.622 | 1,764 | 11.401 | -5.114 |
| mux4_2 | 1,598 | 30.851 | -30.851 | 1,568 | 3.443 | -1.680 |
| library | 7,144 | 30.617 | -30.617 | 6,906 | 7.222 | -2.437 |

The extracted library meets the bar of 10 % and signs in hd_extracted. The
plain library misses the bar of 25 %, as the plain ss_100C_1v60 library
does (32.577 %), and stands on signoff/pending with its median: the shipped
ss tables are slower than ngspice on the kit's plain netlists, by about
30 % at the median. signoff's arcs check passed 296 of 296 items on the
plain library and 280 of 280 on the extracted one.

## The two methods

Both capacitance methods agree at every pin, edge and side state of the
corner: 1,168 records, none past 5 % or 0.05 fF (`vacap method2` on N1's
18 capacitance runs). The largest disagreement is +3.41 %, ebufn_8 Z rising
with A low at extracted (method 1 16.043 fF, method 2 16.590 fF). At the
three other corners ebufn_8's Z falling with A high disagrees past 5 % in
the extracted kind and leaves the cell out there. At -40 C the same point
agrees.

## Findings against the shipped Liberty

`vacap findings` on N1's runs gives 162 rows at the corner: plain 8
WITHIN, 71 DEVIATES and 2 NOT_MEASURED; extracted 51 WITHIN, 28 DEVIATES
and 2 NOT_MEASURED. The NOT_MEASURED rows are ebufn_8 Z's
rise_capacitance and fall_capacitance, for which the kit ships
`capacitance` alone. The shipped capacitance of every plain input pin lies
23 to 103 % above vacap's, as at the other corners, and ebufn_8 Z's 25.8 %
below it. In the extracted kind the largest departures are ebufn_8 Z
(-42.5 %, the kit's 9.599 fF against vacap's driver-off 16.71 fF), fa_1
(-23.7 to -29.6 %), mux4_2 S0 (-19.4 %) and xnor3_1 A (+13.1 %).

## Capacitance from -40 C to 125 C

`vacap corner-moves reports/findings.csv -from ss_n40C_1v60 -to
ss_125C_1v60 -cells "mux4_2 fa_1 o2bb2ai_4 ebufn_8 xnor3_1 nand4b_2"` on
M2's findings table gives each pin's capacitance (the mean of
rise_capacitance and fall_capacitance) at both corners. ebufn_8's
extracted figures at -40 C are measured, but the cell is left out of that
library.

| cell | pin | plain -40 C fF | plain 125 C fF | plain change % | extracted -40 C fF | extracted 125 C fF | extracted change % |
|---|---|---|---|---|---|---|---|
| mux4_2 | A0 | 1.018 | 1.093 | +7.4 | 1.762 | 1.836 | +4.2 |
| mux4_2 | A1 | 1.018 | 1.093 | +7.4 | 1.788 | 1.861 | +4.1 |
| mux4_2 | A2 | 1.018 | 1.093 | +7.4 | 1.821 | 1.892 | +3.9 |
| mux4_2 | A3 | 1.018 | 1.093 | +7.4 | 1.839 | 1.912 | +4.0 |
| mux4_2 | S0 | 2.483 | 2.657 | +7.0 | 6.264 | 6.406 | +2.3 |
| mux4_2 | S1 | 1.931 | 2.065 | +6.9 | 3.418 | 3.537 | +3.5 |
| fa_1 | A | 3.368 | 3.570 | +6.0 | 8.138 | 8.333 | +2.4 |
| fa_1 | B | 3.312 | 3.444 | +4.0 | 8.004 | 8.145 | +1.8 |
| fa_1 | CIN | 2.467 | 2.526 | +2.4 | 6.051 | 6.129 | +1.3 |
| o2bb2ai_4 | A1_N | 6.418 | 6.974 | +8.7 | 7.708 | 8.244 | +7.0 |
| o2bb2ai_4 | A2_N | 6.316 | 6.810 | +7.8 | 7.548 | 7.994 | +5.9 |
| o2bb2ai_4 | B1 | 6.452 | 6.994 | +8.4 | 7.719 | 8.300 | +7.5 |
| o2bb2ai_4 | B2 | 6.449 | 6.933 | +7.5 | 7.753 | 8.230 | +6.2 |
| ebufn_8 | A | 3.231 | 3.467 | +7.3 | 4.091 | 4.309 | +5.3 |
| ebufn_8 | TE_B | 8.037 | 8.914 | +10.9 | 9.883 | 10.50 | +6.2 |
| ebufn_8 | Z | 12.93 | 14.45 | +11.8 | 16.71 | 17.81 | +6.6 |
| xnor3_1 | A | 1.604 | 1.725 | +7.5 | 2.025 | 2.139 | +5.6 |
| xnor3_1 | B | 3.859 | 4.099 | +6.2 | 5.269 | 5.424 | +2.9 |
| xnor3_1 | C | 2.417 | 2.578 | +6.7 | 3.335 | 3.478 | +4.3 |
| nand4b_2 | A_N | 0.8445 | 0.8895 | +5.3 | 1.471 | 1.514 | +2.9 |
| nand4b_2 | B | 3.185 | 3.434 | +7.8 | 4.122 | 4.361 | +5.8 |
| nand4b_2 | C | 3.238 | 3.496 | +8.0 | 4.183 | 4.442 | +6.2 |
| nand4b_2 | D | 3.260 | 3.534 | +8.4 | 4.139 | 4.414 | +6.6 |

Every pin of the six cells gains capacitance from -40 C to 125 C: the
plain pins by a median of +7.4 % (+2.4 to +11.8 %, the most on ebufn_8
Z), the extracted ones by +4.3 % (+1.3 to +7.5 %). In fF the two kinds
move by similar amounts (mux4_2 S0 +0.174 and +0.142 fF). The extracted
netlist adds Magic's capacitors, whose values do not depend on
temperature, so its relative move is smaller. A timing run at 125 C
that took its pin capacitance from a -40 C library would see too little
load, by about 7 % at the median on the plain netlists.

## The Miller part

The Miller report (reports/miller.md, from M2) sets the cold corner
against tt_025C_1v80 as it does the hot ones. Over the rows with a
positive Miller part at tt_025C_1v80, its median ratio is 0.672 (22 plain
rows) and 0.971 (19 extracted rows), against 0.913 and 0.838 at
ss_100C_1v60. The largest Miller part as a share of C_switch is at the
cold corner: nand2_1 A falling, plain, 0.4747 fF of 1.499 fF (31.66 %).
Every proof of the corner's rows passed or is NOT_MEASURED, as at the
other corners.

## Against the budget

M2 built the whole main job with the cold corner. Its runs took 355.1
CPU-min of ngspice over 100,044 transients, maxcap-check 57.4 CPU-min
(164 runs) and the timed-path decks 10.1 (eight decks).

| M2 | tt_025C_1v80 | ss_100C_1v60 | ss_125C_1v60 | ss_n40C_1v60 | all |
|---|---|---|---|---|---|
| runs | 88 | 88 | 88 | 88 | 352 |
| transients | 27,143 | 25,158 | 24,931 | 22,812 | 100,044 |
| ngspice CPU-min | 85.4 | 86.9 | 90.8 | 92.0 | 355.1 |

The libraries took 54 min 40 s (the first at 45 min 6 s) and the checks,
reports, study and signoff after the last library 6 min 7 s. The longest
run is now the cold corner's: mux4_2's extracted capacitance run, 794.1
CPU s. The three other corners took the same 77,232 transients as in
run M1 of reports/run-search-cost.md, in 263.0 CPU-min against M1's 285.1,
so CPU seconds moved by about 8 % between the two runs at equal work.
N1's 87.1 CPU-min and M2's 92.0 for the same 22,812 transients differ in
the same way.

The next release's main job has 480 CPU-min and 60 minutes on 8 cores for
hd with its cold corner and hdll's seven twins together:

| M2 against the next release's 480 CPU-min | CPU-min | left of 480 |
|---|---|---|
| hd's runs at four corners | 355.1 | 124.9 |
| with maxcap-check and the timed paths | 422.6 | 57.4 |

The plan puts hdll's seven twins at about 110 CPU-min with the cost
levers (183 at four corners by run P3's cost, times 0.6). That fits in
what the runs leave, but not once hd's checks are counted. The wall time
is past its bar already: hd alone took 60 min 47 s on eight cores against
60 minutes for both libraries. signoff/pending holds this as
`vacap:build:budget_next_release`, and the first release's own part keeps
its row `vacap:build:budget_main_job`.

## Tests

- The corner proof, on ngspice runs of the made-up cell cap5f: the cold
  corner's deck run at +40 C fails on the deck and on ngspice's TEMP
  lines, while both operating_conditions read -40 and pass; a TEMP line
  that lost its sign (40.000000 for -40.000000) fails; the deck as written
  passes all 25 checks (`corner-proof-cold-*`).
- inv_1 A at ss_n40C_1v60 plain (`cold-inv1-*`): the test builds the
  cell group through vacap's commands and runs a second deck written in
  the test, an ideal ramp straight into the kit subcircuit with Y at the
  smallest load index, trapezoidal integration at 0.1 ps. Written
  rise_capacitance 1.60189 fF and fall_capacitance 1.50729 fF, second
  deck 1.60184 and 1.50743 fF. Rise against fall and either one doubled
  fall outside 1 %.
- `vacap corner-moves` (`corner-moves-*`): changes by hand, NOT_MEASURED
  for a missing row or value, the largest change with the moves in either
  order, and a cell with no row, a corner that config does not name, a
  garbled value and a missing table each fail.

## CI

C8 was green in 25 min 34 s (`make test` 1,533 s): 662 tests and 12
steps passed, with the one listed miss grid-screen-interior-slower. From
the times of the files it wrote, the CI sample's libraries were in at 20
min 49 s, maxcap-check took 1 min 44 s, the map and the timed paths 1 min
3 s, readback, findings, the Miller report and both methods 10 s, and
signoff on both sample configurations 1 min 48 s. sample_plain was SIGNOFF
PASS with faults 5 of 5, and sample_extracted SIGNOFF OPEN on its pending
rows. The CI sample holds no cold corner, because the locked sample limits
name none, so the cold corner enters CI through its tests alone:
corner-proof-cold-* and cold-inv1-*.

C7 of reports/run-search-cost.md took 33 min 33 s on code that runs the
same sample. No lever of this issue touches the sample, so the
difference is not a saving, and this record does not explain it. The
commit after C8 changes only this record.

## What this record does not establish

- That the cold corner's figures repeat on another machine. N1 and M2
  ran the same code here.
- The cold corner's kit median inside the whole plain configuration:
  hd_plain leaves the corner out, so its median comes from N1s alone.
- Why ebufn_8's extracted disable transition bends at a slew near 62 ps.
  The table's points show the bend; no run looked at the waveforms.
- Why C8 ran 8 minutes faster than C7 on the same sample.
