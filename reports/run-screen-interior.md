# Side states between the screening points: run record

Screening runs every sensitising side state of a table at the four corners
and the centre of the first grid, and only the states that are slowest
there are characterised in full. `vacap screen-interior` measures what that
leaves out on one table of a finished run folder. It runs every side state
at every centre of the table's final index in one ngspice run, with the
tables run's own circuit and point script, and sets the slowest state at
each centre against the table's bilinear interpolation there. The same
run repeats one grid point of the chosen state, and the command fails
where that point differs from the tables run's by more than 0.1 % or
0.1 ps. The command is described in the user guide (vacap, section Side
states between the screening points).

## The runs

| run | what | where |
|---|---|---|
| I1 | `make screen-interior RUN=plain/tt_025C_1v80/mux4_2 TABLE=A0/X/positive_unate/EDGE NETLIST=build/netlists/plain/sky130_fd_sc_hd__mux4_2.spice`, EDGE rise and fall side by side, three times while the command was finished on top of 4706f2f (the printed decimals and the self-check's bound changed between them, no figure), the last with the code committed with this record | 2026-12-20, branch interior, two cores while the main job ran on the others |
| I2 | the same on xnor3_1's four tables of pin B (B/X/negative_unate and B/X/positive_unate, rise and fall), two at a time | 2026-12-20, branch interior, two cores |

The run folders of mux4_2 and xnor3_1 at tt_025C_1v80, plain, were copied
with all their runs from the main job at 1cf86d5, whose tables runs were
finished before the next commit. That is also the tree that this branch
starts from. The netlists were copied beside them, byte for byte equal to
those that the runs name. Every figure below was the same in each repeat
of I1. The CPU seconds of I1 are those of the last repeat, and the earlier
ones lay within 4 CPU s of them.

## mux4_2, A0 to X (run I1)

The group has 8 sensitising side states (S0 = S1 = 0, A1 to A3 free).
Screening chose 4 of them for the rising table (A1:0,A2:0,A3:0,
A1:0,A2:0,A3:1, A1:0,A2:1,A3:0 and A1:1,A2:0,A3:0, each with S0:0,S1:0) and
2 for the falling one (A1:0,A2:0,A3:0 and A1:0,A2:1,A3:0). Both tables
have the first 7 by 7 grid with no refinement round, so 36 centres each.

| figure | rise delay | rise transition | fall delay | fall transition |
|---|---|---|---|---|
| worst shortfall | 9.230 ps (2.277 %) | 0.353 ps (0.733 %) | 12.571 ps (1.516 %) | 1.128 ps (0.980 %) |
| its side state (A1,A2,A3) | 0,1,0 | 0,0,0 | 0,0,0 | 0,0,0 |
| its point (slew ns, load pF) | 1.07537, 0.0229647 | 1.07537, 0.00278198 | 1.07537, 0.0659805 | 0.0380918, 0.0229647 |
| slowest state against table there | 405.329 against 396.099 ps | 48.176 against 47.822 ps | 829.310 against 816.739 ps | 115.113 against 113.985 ps |
| centres with the table below the slowest state | 36 of 36 | 15 of 36 | 36 of 36 | 27 of 36 |
| of those past 5 % and 2 ps | 0 | 0 | 0 | 0 |
| centres where a state left out by screening is the slowest | 6 | 5 | 3 | 2 |
| its largest lead over the chosen states | 0.010 ps (0.003 %) | 0.021 ps (0.006 %) | 0.001 ps | 0.001 ps |
| self-check (chosen state at slew 0.122474 ns, load 0.0118585 pF) | 216.550 ps, equal | 82.074 ps, equal | 396.164 ps, equal | 89.478 ps, equal |
| transients, CPU s | 289, 33.34 | | 289, 32.38 | |

Every worst shortfall lies in a state that screening chose, so it is the
interpolation error of the table itself, which refinement already holds
within 5 % or 2 ps. The states that screening left out are the slowest at
a few centres only, by at most 0.021 ps, which is the last digit or two of
the six that ngspice logs. On this arc, what screening leaves out is at
most 0.021 ps, against worst shortfalls of 0.353 to 12.571 ps from the
table's own interpolation. The chosen
states' values at the centres, which the tables run had also logged, came
out identical in every digit (288 values of the rising table, 144 of the
falling one).

The command takes 289 transients a table (8 states at 36 centres, and the
self-check) and 32 to 38 CPU s on this machine, including one model load.

## xnor3_1, B to X (run I2)

Each of the four groups has 2 sensitising side states. Screening chose one
of them in three tables and both in B/X/positive_unate/rise. No centre of
any of the four has a left-out state as the slowest, and none lies past
5 % and 2 ps.

| table | worst delay shortfall | worst transition shortfall | delay / transition centres below | transients, CPU s |
|---|---|---|---|---|
| B/X/negative_unate/rise | 6.774 ps (1.742 %) | 0.733 ps (0.763 %) | 36 / 23 of 36 | 73, 11.10 |
| B/X/negative_unate/fall | 5.519 ps (1.250 %) | 0.230 ps (0.588 %) | 35 / 16 of 36 | 73, 10.72 |
| B/X/positive_unate/rise | 8.226 ps (3.266 %) | 0.757 ps (1.909 %) | 36 / 13 of 36 | 73, 11.33 |
| B/X/positive_unate/fall | 12.259 ps (1.744 %) | 1.960 ps (3.261 %) | 36 / 21 of 36 | 73, 11.32 |

## What this does not establish

These runs cover one arc of mux4_2 and pin B of xnor3_1, plain, at
tt_025C_1v80 only. They look at the centres of the final index and at no
other point between the grid points, so a state that is slower only away
from the centres would not be seen here. mux4_2's
select pins and the other corners and the extracted netlists were not run.
