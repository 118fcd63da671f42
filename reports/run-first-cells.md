# The method on its first cells: run record

What was run, what it measured, and what it does not establish. Plain
netlists only: the extracted netlists, on which findings rest, are not built
yet (signoff/pending, vacap:build:).

## The runs

| run | what | where | wall |
|---|---|---|---|
| A | `make -j6` from an empty build/: the plain libraries of inv_1, nand2_1, buf_1, nand4b_2 and xnor3_1 at tt_025C_1v80, ss_100C_1v60 and ss_125C_1v60, then `signoff run` on sample_plain and hd_plain | 2026-12-19, commit 0460e0a, this machine, pinned to 6 of its 8 cores (`taskset -c 2-7`) | 2 min 22 s |
| B | `.ci/run` on a clean clone (`git clone . /tmp/x`, ../shared beside it) | 2026-12-19, commit 0460e0a, pinned to 2 cores (`taskset -c 0,1`), `make -j2` | 2 min 56 s (`make test`: 175 s) |
| C | `signoff run signoff/hd_plain.toml --only reference,arcs` on run A's libraries, with the ss_100C_1v60 corner's lib added back to the configuration for that run only | 2026-12-19, commit 0460e0a, this machine | 8 s |
| D | transient accuracy: a scratch deck of xnor3_1 C falling (A = B = 0), 8 slews by 6 loads, under five settings against a 0.05 ps reference step; not committed, its settings are below | 2026-12-19, this machine, one core a setting | 8 s to 265 s a setting |
| E | `signoff run signoff/sample_plain.toml --only arcs -v` on run A's libraries, for the items that passed | 2026-12-19, commit 0460e0a, this machine | 6 s |

Runs A and B ran side by side on separate cores; C and E read run A's build.

## Keep every run to one thread, one folder and a count

Evidence, run A: each ngspice run held 77 to 78 MB at most, from inv_1 (302
transients) to xnor3_1 (1,844): `destroy all` after every point and `save` of
the measured nodes only keep memory flat (finding B5). Each table's refinement
ended by count; no table needed its second round.

This table was written by `vacap runs-report` (lib/vacap/report.tcl) from
run A's build/run/plain/*/*/meas.tcl; transients count every `tran` of the
run (capacitance, max_capacitance, screening, grids, centres and retries):

| cell | corner | kind | transients | CPU s | memory MB | tables | states run | points a table | tables after 0 / 1 / 2 rounds | problems |
|---|---|---|---|---|---|---|---|---|---|---|
| buf_1 | ss_100C_1v60 | plain | 203 | 7.06 | 77 | 2 | 2 | 49 to 49 | 2 / 0 / 0 | 0 |
| inv_1 | ss_100C_1v60 | plain | 302 | 8.01 | 77 | 2 | 2 | 49 to 88 | 1 / 1 / 0 | 0 |
| nand2_1 | ss_100C_1v60 | plain | 452 | 11.18 | 77 | 4 | 4 | 49 to 64 | 3 / 1 / 0 | 0 |
| nand4b_2 | ss_100C_1v60 | plain | 880 | 46.84 | 77 | 8 | 8 | 49 to 49 | 8 / 0 / 0 | 0 |
| xnor3_1 | ss_100C_1v60 | plain | 1844 | 104.69 | 77 | 12 | 16 | 49 to 49 | 12 / 0 / 0 | 0 |
| buf_1 | ss_125C_1v60 | plain | 203 | 7.08 | 77 | 2 | 2 | 49 to 49 | 2 / 0 / 0 | 0 |
| inv_1 | ss_125C_1v60 | plain | 302 | 7.98 | 77 | 2 | 2 | 49 to 88 | 1 / 1 / 0 | 0 |
| nand2_1 | ss_125C_1v60 | plain | 416 | 13.24 | 77 | 4 | 4 | 49 to 49 | 4 / 0 / 0 | 0 |
| nand4b_2 | ss_125C_1v60 | plain | 884 | 40.28 | 77 | 8 | 8 | 49 to 49 | 8 / 0 / 0 | 0 |
| xnor3_1 | ss_125C_1v60 | plain | 1764 | 98.08 | 78 | 12 | 15 | 49 to 49 | 12 / 0 / 0 | 0 |
| buf_1 | tt_025C_1v80 | plain | 244 | 7.53 | 77 | 2 | 2 | 49 to 64 | 1 / 1 / 0 | 0 |
| inv_1 | tt_025C_1v80 | plain | 357 | 8.85 | 77 | 2 | 2 | 49 to 120 | 1 / 1 / 0 | 0 |
| nand2_1 | tt_025C_1v80 | plain | 663 | 11.54 | 77 | 4 | 4 | 49 to 108 | 2 / 2 / 0 | 0 |
| nand4b_2 | tt_025C_1v80 | plain | 1131 | 49.74 | 77 | 8 | 8 | 49 to 88 | 5 / 3 / 0 | 0 |
| xnor3_1 | tt_025C_1v80 | plain | 1820 | 98.44 | 77 | 12 | 16 | 49 to 49 | 12 / 0 / 0 | 0 |

Total: 11465 transients, 520.5 CPU s in 15 runs.

Not established: the cost of the extracted netlists (NOT_MEASURED), or of
o2bb2ai_4, fa_1, mux4_2 and ebufn_8 (not built).

## Size the transient, not the coverage

The cost of a transient is the lever of the budget (architecture section 9;
second review of the plan, case 3). Evidence:

- Loading the combined models costs 6.3 CPU s a run (6.32, 6.38 and 6.14 s:
  three runs of a deck that loads sky130.lib.spice at tt and quits).
- Run A: (520.5 − 15 × 6.3) / 11,465 = 0.037 CPU s a plain transient, both
  rounds of refinement, screening, capacitance and max_capacitance included.
  The plan budgeted 0.18 s (plain); the second review counted 0.63 s for
  plain and extracted together and asked for under 0.28 s.
- The CI sample, plain tt_025C_1v80, run B: 4,215 transients and 179.4 CPU s
  in five runs, both rounds included (the plan estimated about 4,700 a
  corner and kind). `make test` took 175 s on 2 cores; run A's main job
  2 min 22 s on 6 cores, against 30 minutes on 8.
- What made a transient cheap: the step is tstop / 200 and tstop a guess
  from max_capacitance that doubles at most three times where the output
  has not finished, instead of a 1 ps step (0.83 s against 0.043 s for one
  nand4b_2 point at 200 fF and a 2.5 ns ramp, the same delay to 0.01 %).

Not established: the extracted cost, and so the main job's and CI's wall
time with both kinds (signoff/pending, vacap:build:budget_extracted).

## Integrate with gear and a tight truncation error

Evidence, run D: against a 0.05 ps step (gear, trtol 0.15, reltol 1e-4),
over 48 points (slews 10 ps to 1.5 ns, loads 0.5 to 142 fF), the worst
error of each setting at a step of tstop / 200:

| setting | delay | transition | CPU s for 48 points |
|---|---|---|---|
| ngspice's defaults (trap, trtol 7, reltol 1e-3) | 0.16 % (1.97 ps) | 19.1 % (3.97 ps) | 7.8 |
| gear, trtol 0.15, reltol 1e-3 | 0.18 % (0.91 ps) | 11.5 % (2.40 ps) | 9.1 |
| gear, trtol 1, reltol 1e-4 | 0.15 % (0.79 ps) | 7.5 % (1.57 ps) | 9.7 |
| trap, trtol 1, reltol 1e-4 | 0.08 % (0.26 ps) | 7.5 % (1.56 ps) | 10.4 |
| gear, trtol 0.15, reltol 1e-4 (chosen) | 0.08 % (0.18 ps) | 1.7 % (0.38 ps) | 8.5 |

Before: signoff's first run on the five cells at tt_025C_1v80 failed one
arcs item, xnor3_1 slew C-X~neg/rise between points, table 27.4 ps against
its ngspice 24.96 ps (+9.8 %); vacap's own point there read 26.65 ps and the
0.05 ps reference 24.80 ps. After: all 123 arcs items passed (run B).

Not established: the error at other arcs and corners than this one; signoff
re-simulates every table at a grid point and between points, which is the
check that stands.

## Screen side states, knowing what screening leaves out

The table of a timing group is the slowest allowed side state at each
point, but only states slowest at the four corners or the centre of the
first grid are run in full (finding B1). Evidence, run E: of xnor3_1's 24
between-points items, signoff's ngspice over all side states lay above the
table in several, within the bar: B-X~neg/fall delay 293.7 ps against 273.3
to 300.1 ps (2.1 % below the slowest), B-X~pos/fall 540.6 ps against 519.7
to 551.8 ps (2.0 %), A-X~neg/fall 277.2 ps against 278.3 to 281.1 ps
(1.4 %). The test grid-screen-interior-slower plants a state that is slower
only inside the table; it fails and stands on signoff/pending as a listed
miss.

Not established: how far below the slowest state a table can lie on cells
with more side states (mux4_2, not built).

## Sign-off

- sample_plain, run B: `SIGNOFF OPEN sample_plain (not signed off): 6
  passed; open: liberty`. lock, rebuilt (samples/ equals the library just
  built), reference, logic, arcs (123 of 123 items) and faults (ff_as_pf
  caught by arcs:sky130_fd_sc_hd__nand2_1/tt_025C_1v80/capacitance/A,
  2,078 fF written against 1.421 to 2.057 fF in ngspice) passed. liberty is
  open on one row only: ebufn_8 is not in the lib, not built yet.
  Kit median at tt_025C_1v80: 14.945 % (bar 25 %).
- hd_plain, run A: `SIGNOFF OPEN hd_plain (not signed off): 4 passed;
  open: liberty`. arcs passed at tt_025C_1v80 and ss_125C_1v60; liberty is
  open on the cells not built and on the ss_100C_1v60 lib, left out. Kit
  median at tt_025C_1v80 14.945 %; ss_125C_1v60 has no shipped reference
  and is judged against direct runs only.
- ss_100C_1v60, run C: kit median 29.774 % of 2,852 entries against the bar
  of 25 % (`FAIL reference`), xnor3_1 furthest at 36.9 %; arcs passed 369 of
  369 items over the three corners, ss_100C_1v60 included. The corner's lib
  is left out of hd_plain and stands on signoff/pending as
  hd_plain:liberty:ss_100C_1v60/present. Architecture section 1 expected the
  plain ss_100C_1v60 median far past 25 % (54.0 % on the six cells of the
  first set); these five cells give 29.8 %. Read from signoff's
  reference.CORNER.csv of runs A and C, vacap's plain tables are faster than
  the kit's: the median of (vacap − kit) / kit is −13.5 % at tt_025C_1v80 and
  −29.8 % at ss_100C_1v60.

Not established: that the shipped tables are wrong: these are plain
netlists, which lack the wiring capacitance (architecture section 1).

## Hand calculations and direct runs

Run B, tcltest suite (82 tests) and `make maxcap-check`:

- Method 1 on an ideal 5 fF capacitor (tests/cases/cap5f.spice): 5.00002 fF
  on the rising and on the falling edge (bound 0.5 %).
- The ramp through templates/point.cir, read back on the input: an index of
  1 ns under the hdll header fixture (slew_derate_from_library 0.75) ramps
  0.750 ns from 20 to 80 %, and under hd's header (1.0) 1.000 ns; by hand,
  index times derate.
- max_capacitance of the written sample library against one direct run of
  every arc at that load, the largest slew index (bound 1 % of
  max_transition): inv_1 0.141138 pF, −0.035 %; nand2_1 0.140173 pF,
  −0.052 %; buf_1 0.113 pF, −0.031 %; nand4b_2 0.2172 pF, −0.063 %;
  xnor3_1 0.141943 pF, −0.029 %. The direct runs use a 15 ps step; at
  1.5 ps they moved by 0.008 percentage points at most.

Not established: capacitance on real pins against a second method (method 2
is not built: signoff/pending, vacap:build:second_method); signoff compares
pin capacitance within a factor of 1.35 only.
