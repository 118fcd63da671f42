# Split runs and measured levers: run record

A cell, corner and netlist kind now has three sorts of run: its
capacitance run (method 1, the Miller and driver-off runs and the second
method with its reference drivers), its max_capacitance run, and one tables
run an input pin with no reference driver. This record gives what each
phase of the work costs, what the split and each lever saved, which
figures moved, and the main job and CI before and after. It also says what
its evidence does not establish.

The extracted netlists of this record's runs held each port net's
coupling capacitance twice, and each net that extresist kills lacked its
own capacitance to the substrate. Its extracted figures are those of the
netlists as they were then, not of the layout. The run record "Each
capacitor of the layout once" gives the mended extraction, and the
committed reports now come from its run M6.

## The runs

| run | what | where | wall |
|---|---|---|---|
| S0 | `make -k -j8 libraries`, then `make -k -j8`, from an empty build/, at 0bebbcc (the landed tree with CPU marks by phase, one run a cell, corner and kind) | 2026-12-20, a clone beside ../shared, 8 cores, nothing else running; the histograms' PNG made again once gnuplot was installed | 11 min 29 s and 2 min 7 s |
| S1 | the split tree (e901daf, no other lever) on inv_1, nand4b_2 and ebufn_8 at tt_025C_1v80 plain; each written cell group against S0's with `tclsh bin/vacap compare S0.lib S1.lib` | 2026-12-20, beside S0's last runs | 1 min 9 s |
| S2 | ebufn_8 pin A's tables run of S1 again with the deck's step at tstop / 800 instead of tstop / 200 (a scratch copy, not committed), compared with S0 and S1 | 2026-12-20 | 1 min |
| S3 | mux4_2 at tt_025C_1v80, plain and extracted, at 0bebbcc, one run each in a scratch clone (mux4_2 is not in the built set) | 2026-12-20, two cores; the extracted run was stopped (SIGSTOP) while S5 ran | 22 min 1 s plain, 70 min 9 s extracted with its stops |
| S4 | nand4b_2 pin B's tables run of S1, twice side by side, once on the C library's allocator and once with jemalloc preloaded | 2026-12-20 | 45 s |
| S5 | `make -k -j8 libraries`, then `make -k -j8`, from an empty build/, at 3d4e9b9 (the split, the max_capacitance stop and jemalloc); its `signoff` target stopped at sample_plain, whose CI sample libraries it did not yet build, and ran whole once that was mended (dbb7e29) | 2026-12-20, a clone beside ../shared, 8 cores, S3's one remaining run stopped | 8 min 52 s, 1 min 46 s and 1 min 35 s |
| S6 | `.ci/run` on a clean clone of 3d4e9b9 under `env -i`, 8 cores, S3 running beside it | 2026-12-20 | 12 min 45 s (`make test`) |
| S7 | `.ci/run` on clean clones of e92e381 (before) and c704e50 (after), side by side under `env -i`, each pinned to two cores of its own (`taskset -c 0,1` and `taskset -c 2,3`) | 2026-12-20 | 29 min 11 s before, 24 min 1 s after |
| S8 | `.ci/run` on a clean clone of 62b3fa9, the last commit before this record was completed (what came after changes only this file), under `env -i`, pinned to two cores, nothing else running: "409 passed, 1 failed" (the listed miss), sample_plain SIGNOFF PASS with faults 4 of 4, sample_extracted SIGNOFF OPEN | 2026-12-20 | 25 min 5 s |

Each run's CPU seconds come from GNU time (`cpu.txt`) and its phases from
the CPU marks that every deck prints (`vacap profile`). CPU seconds taken
under different loads are not comparable to better than about 20 %: the
capacitance runs of nand4b_2 at tt_025C_1v80 plain, the same circuit and the
same 72 transients, took 13.1 CPU s in S0 and 10.8 in S1. So a lever's own
saving is measured side by side (S4, and K7 of the second method's run
record), or as a count of transients, which is exact.

## Where the time goes

mux4_2 at tt_025C_1v80 plain, one run before the split (S3; transients /
CPU s):

| phase | plain transients | plain CPU s | extracted transients | extracted CPU s |
|---|---|---|---|---|
| model load | | 6.1 | | 9.3 |
| capacitance (method 1, the Miller runs) | 560 | 199.4 | 584 | 693.1 |
| second method | 546 | 79.2 | 550 | 186.2 |
| max_capacitance | 2,240 | 297.6 | 2,240 | 942.5 |
| screening | 640 | 70.1 | 640 | 200.0 |
| tables, first grid and its centres | 5,280 | 596.4 | 4,720 | 1,267.4 |
| tables, refinement rounds 1 and 2 | 0 | 0 | 361 | 96.0 |
| between the marks | | 5.7 | | 4.6 |
| the run | 9,266 | 1,254.5 | 9,095 | 3,399.0 |

An extracted transient of mux4_2 costs 2.76 times a plain one (0.374
against 0.135 CPU s a transient over the whole run). max_capacitance was
the second largest phase, a quarter of each run, because every arc and side
state is searched: 128 searches, 8 side states on each edge of each of the
four data pins and of each sense of the two select pins, 17.5 transients
each. The 1 % stop halves the phase's transients in the six built cells
(below). Screening costs little (70 and
200 CPU s), and the first grid is the largest phase. On the split runs
mux4_2's capacitance run keeps its capacitance and second method, 879 CPU s
extracted before jemalloc, and is likely to be the longest run of the
main job once mux4_2 is built; that is an estimate from these phases, not
a measurement.

The CI sample (plain tt_025C_1v80, extracted ss_100C_1v60 and
ss_125C_1v60, six cells), its runs in S0 and S5:

| phase | S0 transients | S0 CPU s | S5 transients | S5 CPU s |
|---|---|---|---|---|
| model load | | 144.9 | | 348.6 |
| capacitance | 616 | 414.0 | 616 | 338.4 |
| second method | 1,526 | 376.1 | 1,526 | 325.0 |
| max_capacitance | 2,062 | 404.2 | 1,029 | 136.6 |
| screening | 361 | 48.1 | 361 | 43.4 |
| first grid and its centres | 8,539 | 983.9 | 8,539 | 839.9 |
| refinement rounds | 698 | 26.3 | 698 | 23.1 |
| between the marks | | 26.9 | | 35.7 |
| all runs | 13,802 (18 runs) | 2,424.3 | 12,769 (75 runs) | 2,090.5 |

ebufn_8's second method took 47.6, 93.0 and 85.2 CPU s at the sample's
three pairs in S0, the load of the larger drivers' circuit (about 18 s a
run) included, and 30.4, 63.6 and 75.1 CPU s in S5 on jemalloc. It is
still the largest part of that cell's capacitance run (42.3, 99.3 and
107.3 CPU s in all), the longest run of the CI sample. The whole main job (36 cell runs in S0, 150 runs
in S5):

| phase | S0 transients | S0 CPU s | S5 transients | S5 CPU s |
|---|---|---|---|---|
| model load | | 277.0 | | 690.7 |
| capacitance | 1,206 | 616.9 | 1,206 | 557.5 |
| second method | 3,084 | 707.1 | 3,084 | 573.6 |
| max_capacitance | 4,225 | 704.1 | 2,189 | 264.9 |
| screening | 721 | 91.0 | 721 | 74.1 |
| first grid and its centres | 17,237 | 1,776.8 | 17,157 | 1,515.4 |
| refinement rounds | 1,268 | 38.1 | 1,268 | 31.6 |
| between the marks | | 52.7 | | 70.5 |
| all runs | 27,741 | 4,263.7 | 25,625 | 3,778.3 |

## The split changes no figure, within the integration's scatter

Evidence, S1 (`tclsh bin/vacap compare` of each cell group of S0 and S1,
at tt_025C_1v80 plain, before any other lever): inv_1, 435 figures, none
past 0.1 % or 0.1 ps; nand4b_2, 1,291 figures, none; ebufn_8, 606 figures,
two, both in A to Z rise_transition: 36.417 to 36.300 ps (-0.32 %,
0.12 ps) and 169.643 to 169.855 ps (+0.12 %, 0.21 ps). Keeping the input
switches in the tables runs without the driver moved the same two figures
the same way, so the driver's nodes in the matrix, not the switches, make
the difference.

Evidence, S2: the same tables at a four times finer step read 36.195 and
169.484 ps. S0 lies 0.61 % and 0.09 % from them, S1 0.29 % and 0.22 %, and
29 of ebufn_8's figures differ between the step of the deck and the finer
step by more than 0.1 % or 0.1 ps. The two moves lie within the scatter of
the deck's own integration. Every check still passes on the split build
(S5, S6).

## The levers

| lever | saving | figures moved |
|---|---|---|
| split by pin, tables and max_capacitance runs with no reference driver | the critical path of the main job from the longest run, 415.5 CPU s (xnor3_1, extracted ss_100C_1v60), to 115.4 CPU s (xnor3_1's max_capacitance run at extracted tt_025C_1v80, 46.7 s, then its pin B, 68.8 s); the same transients in every run; the idle driver had cost the tables 10.8 % and 26.8 % (K7). Each extra run loads the models once: 114 more runs in the main job, 57 more in the CI sample | 2 of ebufn_8's 606 at tt_025C_1v80 plain, within the integration's scatter (S1, S2) |
| max_capacitance stops at its check's 1 % | the phase's transients from 4,225 to 2,189 in the main job and from 2,062 to 1,029 in the CI sample | max_capacitance -0.11 to -0.97 % on 31 outputs of the six libraries (always down: a value is written only below default_max_transition), and with it the load index and the tables: 10,013 figures past 0.1 % or 0.1 ps in all (`vacap compare` of S0's and S5's libraries). Every check passes: maxcap-check 33 of 33 outputs (closest -0.974 %, inv_1 Y, plain ss_125C_1v60), signoff's arcs on all four configurations (128, 112, 256 and 112 items), readback, and sample_plain's four faults |
| ngspice on jemalloc | nand4b_2 pin B: 23.0 against 18.3 CPU s side by side (-20 %; S4). In S5, for the same transients as S0: capacitance 616.9 to 557.5 CPU s, the second method 707.1 to 573.6; the model load 7.7 to 4.6 s a run | none: S4's two vacap.log files are the same line for line but for the CPU marks, and the findings table of S5 equals S0's byte for byte |
| the tcltest suite runs its files side by side, one a core | CI's wall time only (S7) | none |

Not taken: a smaller step count or a shorter stop per point (each moves
the tables: the deck's own step already scatters by up to 0.6 %, S2); a
model file cut to the cell's devices (the corner proof and signoff load
libs.tech/combined/sky130.lib.spice whole); and a secant search in place of
the second method's bisection of the driver's input ramp, whose 1,152
transients were 37 % of the second method's in S0 (6.9 steps a pin edge).
The last would move C2 within the bisection's 1 % and no written figure;
its saving was not measured here.

## The budgets before and after

The main job, `make -j8` from an empty build/ on 8 cores:

| | S0 (before) | S5 (after) |
|---|---|---|
| libraries, wall | 11 min 29 s | 8 min 52 s |
| libraries, CPU | 72.1 CPU-min | 65.4 CPU-min |
| the rest (readback, max_capacitance checks, map, findings, Miller, second method, signoff), wall | 2 min 7 s | 3 min 21 s (maxcap-check-all is new) |
| in all | 13 min 36 s, 76.7 CPU-min | 12 min 13 s, 77.5 CPU-min |
| ngspice transients | 27,741 | 25,625 |
| longest run | 415.5 CPU s (xnor3_1, extracted ss_100C_1v60) | 107.3 CPU s (ebufn_8's capacitance run, extracted ss_125C_1v60) |
| critical path | that run | a model load, the max_capacitance run (46.7 s) and the longest pin run (68.8 s) of xnor3_1, extracted tt_025C_1v80: 115.4 CPU s |

With six cells the main job is limited by its CPU over 8 cores, not by its
critical path. The budget of 30 minutes is for nine cells; mux4_2's
capacitance run is likely to be the longest of the main job (S3: its
capacitance phase took 693 CPU s extracted before the second method), an
estimate that issue 21 will measure.

`.ci/run` on two cores (its `make test`, which is all but a second of it):

| step | before (e92e381, S7) | after (c704e50, S7) |
|---|---|---|
| tcltest suite | 6 min 10 s (343 passed, the one listed miss) | 4 min 2 s (395 passed, the one listed miss) |
| the CI sample built afresh | 19 min 16 s | 16 min 39 s |
| its checks: max_capacitance, map, readback, findings, Miller, both methods | 1 min 43 s | 2 min 9 s |
| signoff on sample_plain (faults 4 of 4) and sample_extracted | 2 min 2 s | 1 min 11 s |
| `make test` | 29 min 11 s | 24 min 1 s |

Both ran at once on two cores each of the same machine, the rest of it
running S3's extracted mux4_2 and, for about ten minutes, a make in S5's
folder. The step times are read from the files each step wrote. The before
figure is lower than the project's earlier records of the same tree (35 min
13 s, and 39 min 33 s in review), which ran on other days and loads. The
aim of 30 minutes on two cores is met; the sample's build is still 69 % of
it, and in it the first grids (40 % of the sample's ngspice CPU), the model
loads (17 %) and the capacitance runs with the second method (32 %).


## What this record does not establish

- The split's saving in CPU, apart from jemalloc's: S1 and S5 ran under
  other loads than S0, and only K7 (the idle driver) and the transient
  counts are exact.
- mux4_2 on the split runs: it is not in the built set, and its
  max_capacitance and pin runs were not run here.
- Whether the 1 % stop keeps every future output inside maxcap-check's
  bound: the check runs the written load again at another step, and the
  closest output of S5 lies 0.026 % from the bound.
