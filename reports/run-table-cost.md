# The tables at a lower cost: run record

The first grid of each delay and slew table and its centres was the largest
phase of the main job, 48 % of its ngspice CPU in run P3 of the run record
of all nine cells. Three levers were measured on it. Each table point's stop
is now sized from the heavier point just run, and a centre runs only where
the grid's own second differences predict an interpolation error above a
quarter of the bound. Other integration settings were tried and none was
taken. This record gives each lever's saving, the figures it moved, its
distance from a reference run at a finer step, the CI sample's phase
profile before and after, and `.ci/run` before and after. It also says what
its evidence does not establish.

The extracted netlists of this record's runs held each port net's
coupling capacitance twice, and each net that extresist kills lacked its
own capacitance to the substrate. Its extracted figures are those of the
netlists as they were then, not of the layout. The run record "Each
capacitor of the layout once" gives the mended extraction, and the
committed reports now come from its run M6.

## The runs

All ran on this machine on 2026-12-21, in clean clones or worktrees of the
commits named, on 8 cores unless a core list is given. CPU seconds come
from GNU time (`cpu.txt` of every run) and the phases from the CPU marks
that every deck prints (`vacap profile`). Transients are exact. CPU
seconds depend on the load of the machine, so a saving is read only
between runs that met the same load.

| run | what | wall |
|---|---|---|
| M0 | `make -k -j7 libraries` from an empty build/ at ab2367c (today's method, the lock copied). A0 and A1 ran beside it, and the tcltest suite a few times | 67 min 56 s |
| Y1 | `vacap replay-centres` at f9ca3c5's code on every tables run of M0 (54 cell folders), at shares from 0.10 to 1.0 | seconds |
| A0 | the reference: `make settings-runs NAME=reference SETTINGS='-reltol 1e-5 -steps 800 -stops full'` at 065470b on M0's max_capacitance records (`MAXCAP_ROOT`): the ten tables runs of inv_1, xnor3_1 and mux4_2's pin S0 at tt_025C_1v80 in both kinds, a four times finer longest step, reltol ten times tighter, every point at its full stop | 23 min, three jobs |
| A1 | the same ten runs at 065470b's own settings: stops sized from the heavier point with two transitions of margin and no stop before the ramp's end | 10 min, two jobs |
| A2 to A4 | the same at 065470b with `-trtol 0.3`, `-trtol 0.5` and `-reltol 3e-4` | 6 min, six jobs |
| A5, A6 | the same at 0ecd323 (one transition after the delay, no floor at the ramp's end), and with `-transitions 2` | 5 min, six jobs |
| A7 | the same at f9ca3c5 (A5's stops and the centres' prediction at a share of 0.25), beside A8 to A10 | 6 min, eight jobs |
| A8 to A14 | A7 with `-trtol 0.3 -steps 300`, `-trtol 0.5 -steps 400`, `-trtol 0.3 -steps 400`, `-trtol 0.5 -steps 250`, `-trtol 1 -steps 250`, `-trtol 1 -steps 300` and `-trtol 0.7 -steps 200`; A11 to A14 ran together after the others | 5 and 6 min, eight jobs |
| E1 | the CI sample's 51 tables runs on M0's max_capacitance records, four variants at once, each with two jobs on two cores of its own (`taskset`): ab2367c twice (v0, v0b), 0ecd323 (v1, stops) and f9ca3c5 (v2, stops and centres) | 14 to 19 min |
| E2 | as E1, with ab2367c (v0), f9ca3c5 (v2), and f9ca3c5 with the share at 0.35 (v3) and 0.40 (v4) in scratch copies | 15 to 23 min |
| E3 | the same 51 tables runs of ab2367c (v0), 0ecd323 (v1) and f9ca3c5 (v2) from one queue that alternates the variants run by run, eight jobs on eight cores, so that every variant meets the same load | 15 min 7 s |
| C0 | `.ci/run` on a clean clone of ab2367c under `env -i` with PATH and PDK_ROOT only, ../shared beside it, pinned to two cores | 57 min 55 s |
| C1 | the same on a clean clone of f4ed0d2, pinned to two other cores, at the same time as C0 | 50 min 21 s |
| C2 | the same on a clean clone of ca070e3 (C1's code with the share as a setting of the run, samples/ written again from C1, this record and restyled comments in the point scripts), pinned to two cores, with nothing else on the machine | 43 min 12 s |

The tables runs of E1 to E3 were started by a shell loop that runs `vacap
deck` and ngspice in each run's folder as make does; the loop is not part
of the project.

## The stop of each point

Each slew row now runs from its heaviest load down. The heaviest point
runs to its full stop, the ramp, 0.6 ns and three default_max_transition at
max_capacitance scaled by the load. Each lighter point stops one of the
heavier point's transitions after the input's threshold crossing and the
heavier point's delay, because a lighter load crosses earlier. The longest
step stays at the full stop over 200.

| | transients | first grid and centres, CPU s | share of v0 |
|---|---|---|---|
| E3 v0, today | 12,139 | 2,117.2 | 100 % |
| E3 v1, stops | 12,139 | 1,538.5 (grid 922.9, centres 615.6) | 72.7 % |
| E1 v0 / v0b, today | 12,139 | 1,654.4 / 1,691.8 | 100 % |
| E1 v1, stops | 12,139 | 1,314.8 | 79.5 % / 77.7 % |

No point needed a second try in A5, E1 or E3: every run took the same
transients as today's. The saving is far below the review's estimate of
the simulated time, 64 % of a plain point's (finding F19 of the review
table). An estimate from M0's logs of the CI sample gives 64 % of
the simulated time with one transition and 57 % with half of one, but a
transient's steps are set mostly by its longest step, the full stop over
200. The full stop of a slow cell already ends near its last crossing
(mux4_2's pin S0 at extracted tt_025C_1v80, lightest load: a delay of 491
ps against a full stop of 646 ps).

The first version of the stop (A1: two transitions, and never before the
ramp's end) took 781.7 CPU s on the ten accuracy runs where A5 took 668.5
and M0 874.6, under loads that were not the same.

## The centres' prediction

After the grid of a round is in, each centre runs only where the grid's own
second differences predict an interpolation error above a share of the
bound. At centre (i, j) the curvature of each axis is the largest
|second divided difference| at the cell's end nodes on its two grid lines,
and the predicted error is c h^2 / 8 summed over both axes, against the
bound, 5 % of the interpolated value or 2 ps. A centre that the log already
holds from an earlier round is checked as well. Each centre still running
is sized from the largest delay and transition of its four corners.

Y1 replayed the refinement of every two-axis table of M0 (444 tables, 12
on the slew axis alone left out, 17,428 centres) and set each prediction
against the centre's direct value. All 92 misses of the main job led to a
refinement, and no table missed after its last round.

| share of the bound | centres skipped | misses kept | misses skipped |
|---|---|---|---|
| 0.10 | 4,585 | 92 | 0 |
| 0.20 | 7,478 | 92 | 0 |
| 0.25 | 8,958 (51 %) | 92 | 0 |
| 0.30 | 10,152 | 92 | 0 |
| 0.35 | 11,167 | 92 | 0 |
| 0.40 | 12,091 | 92 | 0 |
| 0.50 | 13,509 | 89 | 3 |
| 1.0 | 16,528 | 84 | 8 |

The share is a setting of each run (`vacap deck -share`, 0.25 unless
given). At a share of 0 every centre runs, so that the replay can judge a
share on a new corner or cell.

The least predicted ratio among the misses is 0.428, at mux4_2's S1 to X
falling (negative_unate, rise) at extracted tt_025C_1v80, round 0, slew
0.4665 ns and load 0.956 fF. There the transition at the lightest load
falls and then rises along slew (83.2, 76.5, 70.1 and 70.8 ps), and the
centre reads 72.2 ps against 76.1 ps interpolated, 1.08 times the bound.
The other low ratios are mux4_2 S1 at the other extracted corners and fa_1
CIN at plain ss_100C_1v60 (0.54). The share is 0.25, which skips no miss
of M0 and leaves the least miss 1.7 times above it (finding F20). On the
CI sample alone (120 tables, 4,997 centres, 52 misses, the least at 1.81)
it skips 2,622 centres.

| | transients | first grid and centres, CPU s | share of v0 |
|---|---|---|---|
| E3 v2, stops and centres | 9,218 (grid 6,847, centres 2,371) | 1,166.7 | 55.1 % |
| E2 v2 (share 0.25) | 9,218 | 1,229.2 | 58.6 % |
| E2 v3 (share 0.35) | 8,790 | 1,186.3 | 56.5 % |
| E2 v4 (share 0.40) | 8,654 | 1,176.3 | 56.0 % |
| E1 v2 | 9,218 | 1,035.9 | 62.6 % / 61.2 % |

E3 is the measurement under equal load. In E1 and E2 the variants ran on
their own cores and today's code finished last, its last runs on a machine
that was no longer full, so its CPU seconds read low and the shares above
read high. E1's two copies of today's code differ by 2.3 %.

## The integration settings

Each candidate ran the ten accuracy runs, and `vacap accuracy` set their
point figures against A0's. A lever that moves figures is taken only where
the largest and the median difference from the reference, in ps and in %,
are no larger than today's (M0's). The tables of the first set hold every
centre and are judged on the 9,890 figures that all eight roots hold; the
second set, with the centres' prediction, on the 8,138 that its ten roots
hold. CPU seconds of these runs were taken under different loads.

| run | settings | transients | CPU s | largest, ps | median, ps | largest, % | median, % |
|---|---|---|---|---|---|---|---|
| M0 | today | 6,065 | 874.6 | 1.197 | 0.118 | 4.674 | 0.04364 |
| A1 | stops, two transitions, ramp floor | 6,065 | 781.7 | 1.197 | 0.118 | 4.674 | 0.04367 |
| A5 | stops, one transition | 6,065 | 668.5 | 1.197 | 0.118 | 4.674 | 0.04363 |
| A6 | stops, two transitions | 6,065 | 712.4 | 1.197 | 0.118 | 4.674 | 0.04367 |
| A2 | trtol 0.3 | 5,985 | 606.3 | 1.738 | 0.145 | 5.980 | 0.05774 |
| A3 | trtol 0.5 | 5,985 | 603.6 | 1.872 | 0.165 | 7.193 | 0.06784 |
| A4 | reltol 3e-4 | 5,985 | 578.8 | 1.859 | 0.160 | 7.159 | 0.06549 |
| M0 | today, second set | 6,065 | 874.6 | 1.197 | 0.1297 | 4.674 | 0.04832 |
| A7 | stops and centres | 5,052 | 550.0 | 1.197 | 0.1297 | 4.674 | 0.04827 |
| A8 | A7, trtol 0.3, steps 300 | 5,109 | 654.3 | 1.167 | 0.086 | 2.775 | 0.03672 |
| A9 | A7, trtol 0.5, steps 400 | 4,775 | 707.7 | 1.082 | 0.055 | 4.522 | 0.02364 |
| A10 | A7, trtol 0.3, steps 400 | 4,833 | 747.9 | 1.035 | 0.052 | 2.753 | 0.02239 |
| A11 | A7, trtol 0.5, steps 250 | 4,967 | 540.5 | 1.648 | 0.130 | 4.496 | 0.05545 |
| A12 | A7, trtol 1, steps 250 | 5,260 | 561.6 | 2.665 | 0.152 | 7.751 | 0.06393 |
| A13 | A7, trtol 1, steps 300 | 4,994 | 597.8 | 2.034 | 0.108 | 8.063 | 0.04548 |
| A14 | A7, trtol 0.7, steps 200 | 5,063 | 478.5 | 2.433 | 0.197 | 7.193 | 0.08266 |

The largest differences lie at the slowest slews: mux4_2's S0 transition
at 1.5 ns and 253 fF, extracted (1.197 ps), and inv_1's A delay at 1.075
ns and 1.28 fF, plain (4.67 %). There the step is the longest step and not
the truncation error, so a finer longest step helps more than a looser
trtol hurts: A8 to A10 lie closer to the reference than today on all four
figures, but cost more than A7. No candidate is both cheaper than A7 and
as close as today, so the settings stay gear, trtol 0.15, reltol 1e-4 and
the full stop over 200. A5 and A7 are as close as today on all four
figures (ties in ps at the 0.001 ps that the logged figures resolve).

## Figures moved

`vacap liberty` and `vacap merge` wrote the CI sample's three libraries
from M0's capacitance and max_capacitance runs with E1's tables runs of
each variant. Against those of v0, `vacap compare` found no figure past
0.1 % or 0.1 ps in the extracted libraries (ebufn_8 is left out of both),
and 15 of 6,293 in the plain one, all in ebufn_8's TE_B three_state_disable
tables: every delay moved by 0.35 to 0.42 ps and one transition by 0.12
ps. A disable point kept the output load that the point before it had set,
and the enable points before it now ended at the lightest load, not the
heaviest (finding F18). The disable script now sets the load to the
smallest load index itself; test `hand-ebufn8-disable-load-left` gives
63.676 ps after a point that left 150 fF on Z and 63.826 ps without the
fix. The written disable tables of the CI sample's plain library move to
the smallest load's values.

## The CI sample before and after

The CI sample as `.ci/run` built it afresh in C0 (before) and C1 (after),
every run of its seven cells at its three corners and kinds, by phase
(transients / CPU s):

| phase | C0, ab2367c | C1, f4ed0d2 |
|---|---|---|
| model loads | 501.8 | 496.1 |
| capacitance (method 1, the Miller runs) | 870 / 342.4 | 870 / 350.7 |
| second method | 2,051 / 774.1 | 2,051 / 778.8 |
| max_capacitance | 1,675 / 476.7 | 1,675 / 478.5 |
| screening | 721 / 164.1 | 721 / 158.9 |
| first grid and its centres | 12,139 / 2,147.2 | 9,218 / 1,140.4 (grid 6,847 / 884.0, centres 2,371 / 256.4) |
| refinement rounds | 1,192 / 96.3 | 989 / 47.4 |
| between the marks | 58.8 | 89.2 |
| all runs | 18,648 / 4,561.3 | 15,524 / 3,540.0 |

The first grid and its centres take 53.1 % of C0's CPU in C1, and 55.1 %
in E3, where both met the same load; the bar was 60 %. The refinement
rounds fall too, because their centres are predicted in the same way. The
time between the marks grows by 30 s, because a tables run now plans
seven stages instead of four and each plan is a tclsh of its own. The
first grid is now 32 % of the sample's CPU, the second method 22 % and
the model loads 14 %.

The three libraries that C1 built differ from C0's only where E1's did:
`vacap compare` finds no figure past 0.1 % or 0.1 ps in either extracted
library, and in the plain one the same 15 figures of ebufn_8's disable
tables (F18). samples/ holds C1's libraries.

## `.ci/run` before and after

C0 and C1 ran at the same time on two cores each, with nothing else on
the machine. Step times are read from the files each step wrote.

| step | C0, ab2367c | C1, f4ed0d2 |
|---|---|---|
| tcltest suite and the pending list | 5 min 5 s (536 passed, the one listed miss) | 6 min 8 s (596 passed, the one listed miss) |
| the CI sample built afresh | 39 min 13 s | 30 min 34 s |
| max_capacitance against direct runs | 7 min 15 s | 7 min 11 s |
| map, timed paths, readback, findings, Miller, both methods | 2 min 32 s | 2 min 50 s |
| signoff on sample_plain (faults 5 of 5) and sample_extracted | 3 min 50 s | 3 min 38 s |
| `.ci/run` | 57 min 55 s, green | 50 min 21 s, green |

C0 took longer than the project's earlier record of the same code (51 min
56 s in run C3 of the doubled-length record), because C1 ran beside it
for 50 of its 58 minutes.

C2 ran alone: `.ci/run` was green in 43 min 12 s (`make test` 2,590 s,
610 passed and the one listed miss). Its suite took 6 min 7 s, the CI
sample 26 min 23 s, max_capacitance's direct runs 5 min 34 s, the other
checks 1 min 47 s and signoff 3 min 21 s (sample_plain PASS with faults 5
of 5, sample_extracted OPEN on its pending rows). Its three libraries are
byte for byte C1's, and so equal samples/. The aim of 40
minutes on two cores belongs to the next issue: the sample's build is
still 61 % of C1, and max_capacitance's direct runs another 14 %.

## What this record does not establish

- The main job's cost with these levers: no main job ran on them here.
  The next issue measures it.
- That the share of 0.25 skips no miss at a corner or cell that M0 did not
  hold. Y1 replays one main job of nine cells at three corners; the cold
  corner of the next release is not in it.
- The stop lever's saving on the extracted mux4_2 runs under equal load:
  E1 to E3 hold the CI sample only, and the accuracy runs' CPU seconds
  were taken under different loads.
- That A8 to A10's finer longest step keeps its accuracy gain at other
  cells and corners; the ten accuracy runs are at tt_025C_1v80.
- The three_state_disable tables on the slew axis alone run every
  midpoint and were not sized; their cost was not measured apart.
