# The searches and the tail at a lower cost: run record

After the tables, the largest phases of the main job were max_capacitance
(13 % of its ngspice CPU in run P3 of the run record of all nine cells) and
the second method (11 %), and the checks after the last library ran long:
mux4_2's three extracted maxcap-check runs took 16 to 18 minutes each in
P4. This record gives the levers taken on them, each with its saving and
the figures it moved, then the main job from an empty build and `.ci/run`
on a clean clone. It also says what its evidence does not establish.

The extracted netlists of this record's runs held each port net's
coupling capacitance twice, and each net that extresist kills lacked its
own capacitance to the substrate. Its extracted figures are those of the
netlists as they were then, not of the layout. The run record "Each
capacitor of the layout once" gives the mended extraction, and the
committed reports now come from its run M6.

## The runs

All ran on this machine on 2026-12-21. CPU seconds come from GNU time
(`cpu.txt` of every run) and the phases from the CPU marks that every deck
prints (`vacap profile`). Transients are exact. CPU seconds depend on the
load of the machine, so a saving is read only between runs that met the
same load.

| run | what | wall |
|---|---|---|
| G1 | the 54 max_capacitance runs of the main job (nine cells, two kinds, three corners) at 3d11156 (grow and bisect) and at its successor with the secant search, from one queue that alternates the two codes run by run, three jobs, on the netlists and arcs of run M0 of the record of the tables at a lower cost | 28 min 26 s |
| G2 | three of those runs (mux4_2 plain tt_025C_1v80, o2bb2ai_4 extracted ss_100C_1v60, xnor3_1 plain tt_025C_1v80) again with each run's stop sized from the run before | 1 min 10 s, three jobs |
| H1 | the capacitance runs of the CI sample's seven cells at extracted ss_100C_1v60, with the second method, at 3d11156 (bisection) and at e033fd8 (the secant search), alternated, two jobs | 8 min 37 s |
| H2 | test `hand-cap-switching-start`: xnor3_1's capacitance runs at plain tt_025C_1v80 with each switching run starting at its pin's longest stop so far, against a copy of the deck in which every switching run starts at its own stop | 30 s |
| J1 | maxcap-check on M0's cell groups: the CI sample's seven cells at extracted ss_100C_1v60 and mux4_2 at extracted tt_025C_1v80, one deck a cell (3d11156) against one deck a ramped pin, two jobs pinned to two cores | not recorded as a whole |
| L1 | the timed-path gate on M0's six libraries, one ngspice run a path (3d11156) against one deck a library, one job pinned to one core | 409.8 s (old) and 327.8 s (new), the sums of the six commands |
| M1 | `make -j8 all` from an empty build/ in a clean clone of d6ebe07, alone on the machine's eight cores, with STUDY_RUN naming this run | 46 min 51 s |
| C4 | `.ci/run` on a clean clone of 836d7b7 (every lever, samples/ and the reports from M1) under `env -i` with PATH, PDK_ROOT and an empty HOME, ../shared beside it, pinned to two cores, alone on the machine | 38 min 49 s |
| C6 | the same on a clean clone of 8eb333b (C4's code with one shared proc for a timed ngspice run, the two templates' comments restyled, this record up to C4, and the review table's rows F21 to F23) | 35 min 52 s |
| C7 | the same on a clean clone of 6cbac3e (C6's code with one secant and regula falsi step shared by the two searches) | 33 min 33 s |

G1, G2, H1, J1 and L1 ran from a checkout of ab2367c that holds M0's
build/, with the code of the commits named, so that every variant read the
same netlists and arcs. The loops that ran them call `vacap deck`, ngspice and
`vacap maxcap-record` in each run's folder as make does, and are not part
of the project. The helpers' measurements J1 and L1 ran beside G1 and H1,
so the machine carried four to six jobs throughout.

## max_capacitance by secant steps and regula falsi

The search used to double the load from 50 fF until the transition at the
largest slew index passed default_max_transition, then bisect. It now
takes secant steps through its last two loads, each at most four times the
last load, until one load passes the target and one falls short, then
regula falsi with the Illinois halving between them. It aims at 0.5 %
below the target, the middle of its check's band, and stops on the same
rule as before: the first load whose transition lies below the target and
within 1 % of it. The counts are 8 runs before a bracket and 24 inside it.

| G1 | searches | transients | runs a search, mean and most | CPU s |
|---|---|---|---|---|
| grow and bisect | 1,380 | 12,444 | 9.02, 13 | 3,457.0 |
| secant and regula falsi | 1,380 | 4,747 | 3.44, 5 | 1,543.1 (44.6 %) |

mux4_2's extracted runs went from 375 to 458 CPU s to 159 to 169 s. Every
one of the 60 written max_capacitance values moved, because each search
now stops at another load inside the same band: from -0.66 % to +0.70 %
(nand4b_2 Y at extracted ss_125C_1v60, 0.096875 to 0.097557 pF), with a
median of 0.28 % either way. Both values lie within the 1 % below
default_max_transition that maxcap-check holds. max_capacitance sets the
load axis of the cell's tables, so their load indices and the figures at
those loads move with it. The section on the figures moved gives their
size.

In G2 each run after the first also stops at twice its last crossing of
the upper slew threshold after TD, scaled by the load where the load grows,
and never before a quarter of the full stop, at the full stop's longest
step. A run whose output has not crossed by then runs again to the full
stop. The three runs gave max_capacitance records equal to G1's byte for
byte and took 127.8 CPU s against 141.9 in G1 (mux4_2 plain 70.1 to 67.4,
o2bb2ai_4 extracted 56.0 to 47.2, xnor3_1 plain 15.8 to 13.2), under
other loads. The test `maxcap-search-stop-short` shows the run again to the
full stop. In M1, which has the sized stops, all 54 max_capacitance records
equal G1's byte for byte and took the same 4,747 transients, so no run
there ran again to the full stop.

Tests in maxcap_search.test: a first load 0.95 % short of the target stops
after one run and one 1.05 % short goes on; a first load 0.05 % past it
goes on; a step held to four times the load; a search that needs exactly
its count of runs before a bracket, and the same count less one, which
gives NOT_MEASURED; on a circuit whose transition bends with the load,
searches from below and from above, each checked by a direct run at the
load it prints, and each with one bracketed run fewer than it took, which
gives NOT_MEASURED.

## The second method's input ramp

The ramp of the reference driver that gives the pin a 20 to 80 % time of
100 ps within 1 % was found by geometric bisection between 10 ps and 10 ns
(16 runs at most). It is now found by the same kind of search: secant
steps through the last two ramps, each at most four times the last, then
regula falsi with the Illinois halving. The search stops with NOT_MEASURED
where 10 ps or 10 ns is reached short of the target.

| H1, seven cells, extracted ss_100C_1v60 | second method, transients | its CPU s |
|---|---|---|
| bisection | 673 | 329.0 |
| secant and regula falsi | 568 (84.4 %) | 282.9 (86.0 %) |

Of the 176 C2 values of the seven cells, the largest move is 0.20 %
(ebufn_8 Z falling with A and TE_B high, 20.717 to 20.758 fF), within the
1 % to which both searches meet the pin's edge. Tests in
method2_search.test: on a pin that follows the ramp, a first ramp whose
edge is 0.95 % slow stops after one run and one 1.05 % slow goes on; a
HIGH too short and a LOW too long each give NOT_MEASURED; on an RC that
bends the edge, searches from below and from above, each checked by a
direct run at the ramp they print, and with one run fewer than each took,
NOT_MEASURED. `loadmatch-search-unreached` cuts a real deck's ramp and
HIGH to 20 ps and gives NOT_MEASURED after one run.

## The capacitance runs' first stop

A capacitance run that switches an output runs again with its stop
doubled until that output has settled. Most of a pin's switching runs end
at the same stop, so each now starts at the longest stop of its pin's
switching runs so far. The charge window closes at the pin's delay
threshold, long before any of these stops, and the longest step is the
ramp over 200 in both, so no figure can move. In H2 all 48 `cap/` figures of
xnor3_1's log and every run's stop came out the same, and the phase took 51
transients instead of 72. An estimate from the stops that M0's runs
reached puts the capacitance phase's simulated time at 0.89 of what it
was. A run still ends at the pin's slowest stop or before it, so the stop
that a Miller-off run is held to does not change.

## maxcap-check by pin of a large cell

maxcap-check ran one deck a cell group in the main job and one a library
in CI, every arc of every output in one transient. A cell of more than 16
instances (xnor3_1, o2bb2ai_4 and fa_1 with 24 to 36, mux4_2 with 128) now
runs one deck for each input pin that the check ramps, and a smaller cell
one deck (`all/`). make runs them side by side as soon as the cell group is
written, then judges each output over all of its cell's runs. The CI
sample's libraries are judged over the same runs of their cells.

| J1 | one deck a cell, CPU s | longest run, s | one deck a pin, CPU s | longest run, s |
|---|---|---|---|---|
| the CI sample, extracted ss_100C_1v60 | 173.1 | 113.7 (o2bb2ai_4) | 162.6 | 19.7 (o2bb2ai_4 A1_N) |
| mux4_2, extracted tt_025C_1v80 | 351.3 | 352.4 | 260.7 (six runs) | 75.3 (S0) |

J1 split every cell by pin, the small ones too. Split by pin, a small
cell costs more, because each run loads the models again: nand2_1 went from 5.7 to 13.5 CPU s and nand4b_2 (8 instances) from
10.6 to 27.7 s, while o2bb2ai_4 (24) went from 113.4 to 74.6 s. That set
the threshold of 16 instances. The verdicts and the slowest arc of every
output were the same under both. The largest difference of any arc's
transition was 0.013 % (xnor3_1 X), and of an output's error 0.0007
points. mux4_2's old run took 5.9 minutes here alone on a core against 16
to 18 in P4's eight busy cores.

## One timed-path deck a library

The timed-path gate ran one ngspice process a path, each loading the
models. All the paths of a library now lie in one deck: each path's nodes
and cells carry its number, every start ramps at the same time, and one
transient runs to the latest path's stop.

| L1 | ngspice CPU s, one run a path | one deck a library | largest arrival difference, ps |
|---|---|---|---|
| plain tt_025C_1v80 | 38.7 | 33.2 | -0.004 |
| plain ss_100C_1v60 | 44.4 | 29.5 | +0.020 |
| plain ss_125C_1v60 | 51.2 | 31.5 | -0.009 |
| extracted tt_025C_1v80 | 73.8 | 58.2 | -0.007 |
| extracted ss_100C_1v60 | 96.4 | 84.4 | -0.030 |
| extracted ss_125C_1v60 | 96.0 | 82.5 | -0.030 |
| all six | 400.5 | 319.2 (79.7 %) | |

All 42 paths pass under both. The saving is a fifth, less than the six of
seven model loads that one deck leaves out would give. The one transient
runs every path to the latest stop at the longest step of 1 ps, and
building the larger circuit takes 6.4 s against 1.1 s for one path. ngspice's peak memory
rose from about 150 MB to 460 to 540 MB a library. The test
`paths-one-deck-own-decks` gives two paths in one deck the arrivals of
each path's own deck (127.948 ps both), and `paths-one-deck-never-crosses`
fails only the path whose endpoint never crosses.

## The main job

M1 built every library, the readback, maxcap-check of every cell group,
the map, the timed paths, the findings, the Miller report, both methods,
the STA study and signoff's four configurations, and make ended green. It
ran d6ebe07, which holds every lever above. P4 of the record of all nine
cells is the main job before the tables' levers, and M0 of the record of
the tables at a lower cost the libraries alone at ab2367c.

| | P4 | M1 |
|---|---|---|
| wall | 66 min 37 s | 46 min 51 s |
| libraries, wall | 59 min 40 s | 43 min 1 s (the first at 35 min 17 s) |
| after the last library | 6 min 57 s | 3 min 50 s: the last maxcap-check verdicts, the timed paths and signoff |
| ngspice CPU of the runs | 365.4 CPU-min | 285.1 CPU-min (78.0 %) |
| ngspice CPU of maxcap-check's runs | not counted | 41.3 CPU-min (123 runs) |
| ngspice CPU of the timed-path decks | not counted | 7.0 CPU-min (six decks) |
| transients of the runs | 104,745 | 77,232 |
| longest run | 897.9 CPU s (mux4_2's capacitance run, extracted ss_100C_1v60) | 867.9 CPU s (the same run) |
| extracted to plain, CPU a transient | 2.65 | 2.80 (0.301 and 0.108 s) |

By phase, over all 264 runs (transients / CPU s), against M0, which ran
under a heavier load (two other jobs and the test suite beside it):

| phase | M0 | M1 |
|---|---|---|
| model load | 1,480.2 | 1,564.2 |
| capacitance (method 1, the Miller runs) | 6,029 / 3,174.4 | 4,109 / 2,789.6 |
| second method | 8,062 / 2,714.7 | 7,032 / 2,465.8 |
| max_capacitance | 12,444 / 3,331.8 | 4,747 / 1,107.5 |
| screening | 6,590 / 1,208.2 | 6,590 / 1,279.3 |
| first grid and its centres | 68,851 / 11,234.1 | 52,534 / 7,377.5 |
| refinement rounds | 2,769 / 373.8 | 2,220 / 209.8 |
| between the marks | 188.8 | 310.4 |
| all runs | 104,745 / 23,706.0 | 77,232 / 17,104.3 |

The main job misses both of its bars. Its runs took 285.1 CPU-min against
220, and its wall time was 46 min 51 s against 30 minutes. The tables'
first grid and centres took 65.7 % of M0's CPU here, where the CI sample
alone gave 55.1 % in run E3 of the record of the tables at a lower cost.
The levers save less on mux4_2 and fa_1, which the CI sample lacks: their
first grid and centres went from 7,495.5 to 5,191.2 CPU s (69.3 %), and
those of the other seven cells from 3,739.0 to 2,185.8 (58.5 %). The two
cells take 70.4 % of the phase in M1. The pending row `vacap:build:budget_main_job` holds
these figures.

The runs of mux4_2 took 8,330 CPU s against 11,217 in M0, and its extracted
capacitance run is still the longest run at 14.5 minutes. maxcap-check cost
more in all than expected: one deck a pin of mux4_2's extracted cells is
a transient of about 21 instances to the check's full stop.

## Figures moved

Against the CI sample's libraries of run C2 of the record of the tables
at a lower cost (samples/ before this record), M1's sample libraries moved
1,125 (plain tt_025C_1v80), 1,437 and 1,364 (extracted ss_100C_1v60 and
ss_125C_1v60) figures past 0.1 % or 0.1 ps (`vacap compare`). Every one is a
max_capacitance, a load index, or a delay or transition of a table whose
load axis moved with max_capacitance: the largest is 0.67 % (nand4b_2 A_N
to Y rising transition at the heaviest load, 0.7739 to 0.7791 ns, at a
load 0.70 % heavier) and 9.57 ps (nand4b_2's falling transition there,
1.4651 to 1.4747 ns). No input-pin capacitance moved past 0.1 %. Against M0's
six libraries, the moves are those and the tables' levers of the record
of the tables at a lower cost. No capacitance moved there either.

signoff ran on M1's libraries: sample_plain SIGNOFF PASS with faults 5 of
5, and sample_extracted, hd_plain and hd_extracted SIGNOFF OPEN on their
pending liberty rows only. All 57 written outputs passed maxcap-check,
every library's timed paths passed (42 of 42), and readback held every
written capacitance to method 2.

## The reports

reports/findings.csv, histograms.md, miller.md and method2.md were written
again from M1's runs with the commands of `make reports` and
REPORTS_RUN naming M1, so each now holds all nine cells: the findings
table has 486 rows of 54 runs (WITHIN 289, DEVIATES 184,
METHODS_DISAGREE 9, NOT_MEASURED 4, FAIL 0), the Miller report 312 rows
with every proof PASS or NOT_MEASURED, and both methods 3,501 records that
agree and 3 that do not, all on ebufn_8's Z falling with A high. M1 wrote
reports/sta-study.md itself, and the study's design of rungs and its load
copy now stay in build/study/.

## CI

C4 was green in 38 min 49 s (`make test` 2,327 s: 651 tests and 12 steps
passed, with the one listed miss grid-screen-interior-slower). sample_plain
was SIGNOFF PASS with faults 5 of 5, and sample_extracted SIGNOFF OPEN on its pending rows.
From the times of the files it wrote:

| part | C2 of the record of the tables at a lower cost | C4 | C6 |
|---|---|---|---|
| set-up and the tcltest suite | 6 min 7 s (suite) | 8 min 10 s (set-up and suite) | 7 min 2 s |
| the CI sample built afresh | 26 min 23 s | 23 min 32 s | 22 min 3 s |
| max_capacitance's direct runs | 5 min 34 s | 2 min 26 s | 2 min 12 s |
| the map and the timed paths | 1 min 47 s with the other checks | 1 min 44 s | 1 min 41 s |
| readback, findings, Miller report, both methods | | 16 s | 14 s |
| signoff on both sample configurations | 3 min 21 s | 2 min 39 s | 2 min 40 s |
| `.ci/run` | 43 min 12 s | 38 min 49 s | 35 min 52 s |

C6 ran 8eb333b. It was
green in 35 min 52 s (`make test` 2,150 s, the same 651 tests and 12
steps, and the listed miss), sample_plain SIGNOFF PASS with faults 5 of 5
and sample_extracted SIGNOFF OPEN on its pending rows, and its three
libraries are byte for byte samples/. C7 ran 6cbac3e, in which both
searches take their step from one template, and was green in 33 min 33 s
with the same tests, steps, verdicts and libraries. Before it, xnor3_1's
max_capacitance log at plain tt_025C_1v80 and every second-method figure
of its extracted ss_100C_1v60 run came out the same as before the change.
The commit after C7 changes only this record.

In C4 the CI sample's runs took 2,726.7 CPU s of ngspice (14,109
transients), its maxcap-check 275.1 s and its timed paths 174.6 s. C4, C6
and C7, whose code differs only in how it is shared and commented, took 38
min 49 s, 35 min 52 s and 33 min 33 s alone on two cores, so CI meets its
40 minutes by one to six minutes, and the next release's
sample will not fit in it without further levers.

## What this record does not establish

- A main job within its bars. M1 misses 220 CPU-min and 30 minutes (finding
  F21 of the review table); no lever that would close the remaining 65
  CPU-min was found here.
- The savings of G1, H1, J1 and L1 under equal load with the main job:
  they ran beside one another on a machine carrying four to six jobs, and
  G2 and H2 are three runs and one cell.
- That the secant searches meet their targets at a corner or cell not run
  here within their counts. A search that runs out of its count gives
  NOT_MEASURED, which fails the cell; none did in M1.
- That a stop sized from the run before is long enough at every load of a
  new corner. A run whose output has not crossed runs again to the full
  stop, at the cost of one transient.
- That maxcap-check's threshold of 16 instances is the cheapest split for
  cells not built yet: it rests on nand4b_2 and o2bb2ai_4.
- Three-state enable arcs at max_capacitance: maxcap-check ramps only the
  pins of combinational arcs, before and after this record.
