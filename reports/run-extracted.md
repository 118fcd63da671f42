# Magic extraction, the extracted libraries, the corner proof and the findings: run record

What was run, what it measured, and what it does not establish. Five cells
(inv_1, nand2_1, buf_1, nand4b_2, xnor3_1) in both netlist kinds at three
corners; ebufn_8, o2bb2ai_4, fa_1 and mux4_2 are not built yet
(signoff/pending).

The extracted netlists of this record's runs held each port net's
coupling capacitance twice, and each net that extresist kills lacked its
own capacitance to the substrate. Its extracted figures are those of the
netlists as they were then, not of the layout. The run record "Each
capacitor of the layout once" gives the mended extraction, and the
committed reports now come from its run M6.

## The runs

| run | what | where | wall |
|---|---|---|---|
| X1 | `signoff run signoff/hd_extracted.toml --only reference,arcs` on run X2's libraries, with the tt_025C_1v80 and ss_100C_1v60 libs added back to the configuration for that run only | 2026-12-20, commit 3dbbf37, this machine | 5 s |
| X2 | `make -j6` from an empty build/ (netlists, extraction, runs, libraries, findings, signoff of the four configurations) | 2026-12-20, commit 3dbbf37, pinned to 6 of the machine's 8 cores (`taskset -c 2-7`) | 3 min 35 s |
| X3 | `.ci/run` on a clean clone (`git clone .` into a new folder, ../shared beside it) | 2026-12-20, commit 3dbbf37, pinned to 2 cores (`taskset -c 0,1`), `make -j2` | 6 min 18 s (`make test`: 378 s) |
| X4 | `vacap extract` of each of the nine cells of the brief, one at a time, under `/usr/bin/time` | 2026-12-20, this machine | 0.3 to 0.5 s a cell |
| X5 | the model load alone: a deck that loads sky130.lib.spice (tt, then ss) with one cell and quits, three times each, on one core | 2026-12-20, this machine | 2.8 to 3.1 CPU s a run |

X2 and X3 ran side by side on separate cores. The figures of the findings
table (reports/findings.csv) and its histograms (reports/histograms.md)
were run X2's, copied by `make reports`.

## Extract with Magic, resistance and capacitance, flat, in the kit's port order

Evidence, run X4: Magic 8.3.629 with the kit's sky130A.magicrc on the kit's
.mag views, `extract all`, `extresist all`, `ext2spice` with no resistance
or capacitance threshold, one subcircuit. Each netlist's ports equal the
kit's subcircuit in order, and its devices equal the kit's by model, width
and length (`vacap extract` fails otherwise, with the cell's name; tests
extract-compare-ports-swapped, extract-compare-wider,
extract-compare-missing-device).

| cell | seconds | resistors | capacitors |
|---|---|---|---|
| inv_1 | 0.39 | 11 | 24 |
| nand2_1 | 0.33 | 22 | 40 |
| buf_1 | 0.33 | 28 | 38 |
| nand4b_2 | 0.49 | 148 | 157 |
| xnor3_1 | 0.35 | 170 | 178 |
| ebufn_8 | 0.35 | 320 | 293 |
| o2bb2ai_4 | 0.35 | 385 | 354 |
| fa_1 | 0.34 | 246 | 232 |
| mux4_2 | 0.47 | 255 | 255 |

Not established: that this extraction is the one the kit's tables were
characterised from (the kit median below says they differ), or what an
extraction with other settings (a resistance threshold, C only) would give.

## Make Magic's netlist the same every time

Magic writes its elements in an order that follows memory addresses.
Evidence: three extractions of xnor3_1 without `setarch -R` gave three
different files with the same elements in other orders; with it, the same
file every time (test extract-inv-1 compares two runs of inv_1). `.ci/run`
fails where `setarch -R` cannot run.

Not established: that the element order moves a figure; the order is fixed,
so it was not measured.

## Prove the corner of every run

Every run's deck echoes, before its first transient, the supplies and the
model parameters sw_tox_lv_corner, sw_vth0_sky130_fd_pr__nfet_01v8 and
sw_vth0_sky130_fd_pr__pfet_01v8 as ngspice evaluated them from the loaded
section; `vacap corner-proof` matches them against that section of the
model file, every "Doing analysis at TEMP" line of ngspice.log (one a
transient) against the corner's temperature, the deck text, and the
operating_conditions of the kit's Liberty and of vacap's header.

Evidence: run X2, all 30 runs PASS; run X3, the 15 runs of the CI sample
PASS. The tests run ngspice on a 125 C deck at 100 C (FAIL), an ss deck with
the tt section (FAIL), a log with no TEMP line and with one more or one
fewer than the transients (FAIL), and the matching ss run (PASS); a cell
whose proof is missing or FAIL is not written (corner-proof-liberty-*). The
echo changes no figure: inv_1 at tt_025C_1v80, plain, gave the same 653
figure lines with and without it.

Not established: the parameters that each BSIM4 instance bound (the proof
reads the section's parameters, not the instances'); at ss_125C_1v60 the
claim rests on config/corners.tcl alone, as the kit ships no Liberty there.

## Size the budget by the measured cost of an extracted transient

Evidence, runs X2 and X5, both rounds of refinement, screening,
capacitance and max_capacitance included, after a model load of 3.0 CPU s
a run (run X5; run A of the first run record measured 6.3 s on the same
kind of machine, so the absolute figures move from run to run and the
ratio within one run is the figure):

| kind | runs | transients | CPU s | CPU s a transient after the load |
|---|---|---|---|---|
| plain | 15 | 11,465 | 328.6 | 0.0247 |
| extracted | 15 | 10,158 | 572.2 | 0.0519 |

Extracted to plain, a transient: 2.10 over the runs; nand4b_2 2.12 to 2.49
and xnor3_1 2.10 to 2.12 at the three corners (the small cells' runs are too
short to separate from the load). The plan estimated 1.9 to 3.3.

| job | cores | wall | bar |
|---|---|---|---|
| `make` (X2): 30 runs, 21,623 transients, 900.8 CPU s, findings and four signoff runs | 6 | 3 min 35 s | 30 min on 8 cores, nine cells |
| `.ci/run` (X3): the CI sample, plain tt_025C_1v80 and extracted ss_100C_1v60 and ss_125C_1v60, its checks and two signoff runs | 2 | 6 min 18 s | 60 min on 2 cores |

Not established: the main job with the nine cells of the brief, the second
method, the reports and the STA study (signoff/pending,
vacap:build:budget_main_job); the first review measured mux4_2 alone at
903 CPU s plain, so the per-pin runs of architecture section 9 remain the
lever.

## Leave out a corner whose kit median misses

| configuration | corner | kit median (bar 10 %) | signed median, (vacap - kit) / kit | arcs items | where |
|---|---|---|---|---|---|
| hd_extracted | tt_025C_1v80 | 15.446 % of 3,034 entries, FAIL; nand4b_2 furthest at 19.2 % | +15.3 % | 369 of 369 over the three corners | run X1 |
| hd_extracted, sample_extracted | ss_100C_1v60 | 10.167 % of 2,744 entries, FAIL; inv_1 furthest at 17.5 % | -3.1 % | (as above) | run X1 |
| hd_extracted, sample_extracted | ss_125C_1v60 | none: the kit ships no Liberty there | none | 123 of 123 in sample_extracted | run X3 |

Against architecture section 1's table (the six cells of the first set, the
kit's layout extracted with R and C, ngspice's default integration): 12.1 %
at tt_025C_1v80 and 7.5 % at ss_100C_1v60. vacap's five cells, its own
extraction and gear integration give 15.4 % and 10.2 %: both shipped
corners miss the 10 % pass mark on extracted netlists, as the plan's
principal contradiction foresaw for one of them. Read by table from run
X1's reference.ss_100C_1v60.csv, vacap's rising outputs are slower than the
kit's at ss_100C_1v60 (inv_1 cell_rise median +26.3 %, xnor3_1
rise_transition about +10 %) and its falling outputs faster (inv_1
cell_fall -15.6 %, xnor3_1 cell_fall -11.6 to -16.6 %): a spread, not a
bias, which the signed median of -3.1 % hides. At tt_025C_1v80 vacap's
extracted tables are slower than the kit's throughout (+7.6 % inv_1 to
+19.2 % nand4b_2, per cell).

So the extracted tt_025C_1v80 and ss_100C_1v60 libraries are built, their
max_capacitance is checked, the ss_100C_1v60 one is committed as a sample,
and both stand on signoff/pending as NAME:liberty:CORNER/present with these
medians; they are left out of the configurations that sign off. No table
was moved toward the kit's.

Signoff verdicts: sample_plain (X3) SIGNOFF OPEN, open on ebufn_8 only
(lock, rebuilt, reference 14.945 % at tt_025C_1v80, logic, arcs 123 of 123,
faults: ff_as_pf caught); sample_extracted (X3) SIGNOFF OPEN, open on
ebufn_8 and the ss_100C_1v60 corner left out (lock, rebuilt: both extracted
samples equal the libraries just built, logic, arcs 123 of 123 at
ss_125C_1v60); hd_plain and hd_extracted (X2) SIGNOFF OPEN, open on the
cells not built and the corners left out. None is SIGNOFF PASS, so nothing
here is signed off.

Not established: why the kit's tables differ from ngspice on its own
layout; the kit's characterisation set-up is not on this machine.

## Findings: the shipped input capacitance against vacap's

reports/findings.csv (run X2): 198 rows, 99 WITHIN, 33 DEVIATES, 66
NOT_MEASURED (every ss_125C_1v60 row: the reference there is the second
method, not built yet), 0 FAIL.

On extracted netlists, the kind the findings rest on, past the 10 % pass
mark (error_pct = 100 (shipped - measured) / measured):

| cell | pin | corner | quantity | vacap fF | shipped fF | error_pct |
|---|---|---|---|---|---|---|
| xnor3_1 | A | ss_100C_1v60 | capacitance | 2.187 | 2.474 | +13.12 |
| xnor3_1 | A | ss_100C_1v60 | rise_capacitance | 2.261 | 2.590 | +14.56 |
| xnor3_1 | A | ss_100C_1v60 | fall_capacitance | 2.113 | 2.357 | +11.53 |
| xnor3_1 | B | ss_100C_1v60 | rise_capacitance | 6.138 | 5.474 | -10.82 |
| xnor3_1 | B | tt_025C_1v80 | capacitance | 6.185 | 5.284 | -14.57 |
| xnor3_1 | B | tt_025C_1v80 | rise_capacitance | 6.425 | 5.436 | -15.40 |
| xnor3_1 | B | tt_025C_1v80 | fall_capacitance | 5.946 | 5.131 | -13.70 |
| inv_1 | A | tt_025C_1v80 | capacitance | 2.571 | 2.302 | -10.47 |
| inv_1 | A | tt_025C_1v80 | rise_capacitance | 2.780 | 2.390 | -14.04 |

A negative error is a shipped value below vacap's: a driver of that pin is
under-loaded in the kit's timing. xnor3_1 B's capacitance at ss_100C_1v60
reads -10.00 % in the table and WITHIN: the verdict is judged on the
unrounded values, 5.3710 fF shipped against 5.96757 fF measured, -9.997 %.
On plain netlists 8 rows at tt_025C_1v80 and 16 at ss_100C_1v60 deviate
past 25 %, all with the shipped value larger (wiring capacitance, which
plain netlists lack; architecture section 1).

The error figure was compared with a hand calculation (test
findings-hand-calc: shipped 0.001700 pF against measured 0.002000 pF,
-15.00 %), and the capacitance of method 1 with an ideal 5 fF capacitor
(test hand-cap-5fF, first run record).

Not established: the hot corner that the product is for, ss_125C_1v60, has
no verdict yet (second method); whether a deviation moves a timed path or a
fanout limit (the STA study is not built); ebufn_8's pins (not built);
rise_capacitance and fall_capacitance are the largest over every side
state, switching and holding, so a pin whose Miller part is large reads
above a value measured with the output held (the Miller report is not
built).
