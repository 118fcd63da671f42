# The three-state cell ebufn_8: run record

What was run, what it measured, and what it does not establish. ebufn_8
joins the five cells of reports/run-extracted.md in both netlist kinds at
the three corners; o2bb2ai_4, fa_1 and mux4_2 are not built yet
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
| T1 | `make -j7 libraries` after a change under lib/ (every run again: 36 runs, six cells, two kinds, three corners), then `signoff run` of the four configurations | 2026-12-20, the tree of this record's commit before ebufn_8 was left out of the extracted ss libraries and the bound was set to 30 uA, this machine (8 cores) | 3 min 50 s (`make`) |
| T2 | `signoff run signoff/sample_plain.toml`, whole, with the fault `ebufn_driver_on` | 2026-12-20, the same tree, this machine | faults 34 s |
| T3 | one point of ebufn_8's TE_B to Z three_state_enable table, Z rising (ss_125C_1v60 extracted, slew 16.53 ps, load 8.292 fF), from vacap's own point deck: as written, at 200 and 2000 steps, and with signoff's start of Z in place of vacap's hold | 2026-12-20, scratch decks under /tmp, not committed | seconds |
| T4 | `signoff run --only reference,arcs` on a scratch configuration with the left-out corners added back (extracted tt_025C_1v80 and ss_100C_1v60; plain ss_100C_1v60) | 2026-12-20, after T1; once with ebufn_8 in the extracted ss_100C_1v60 library, once without | seconds |
| T5 | `tclsh tests/three_state_hand.test`: Z's driver-off capacitance against the output stage alone and against the whole cell driven straight; the disable delay against a second deck (tt_025C_1v80, plain) | 2026-12-20, this machine | 27 to 32 s |

Figures below are T1's unless named otherwise. The findings table
(reports/findings.csv) and its histograms (reports/histograms.md) were
T1's when this record was written, and then run N1's of
reports/run-miller.md, whose capacitances differ from T1's by a few in ten
thousand.

## Build the three-state states from the shipped function

Evidence: `vacap arcs ebufn_8` reads Z's `function : "(A)"` and
`three_state : "(TE_B)"` from the shipped tt_025C_1v80 Liberty and gives:
A to Z combinational, positive_unate, in side state TE_B:0 only; TE_B to Z
three_state_enable, negative_unate, on TE_B falling (rise table with A:1,
fall table with A:0); TE_B to Z three_state_disable, positive_unate, on
TE_B rising (rise table, Liberty's 0 to Z, with A:0; fall table with A:1).
These are the kit's timing types and senses. Tests
`arcs-ebufn8-enable-disable`, `arcs-enable-active-high` (a made-up cell
enabled by EN high gets the opposite senses), `arcs-no-three-state`.

Not established: cells whose three_state function has more than one pin,
or whose function also depends on an enable pin, are derived by the same
code but no such cell is built.

## Measure A and Z with the driver off, Z held at each rail

Evidence, T1: each value is the larger over Z held at 0 and at the supply
(A) or over A at 0 and 1 (Z), both with TE_B at its disable level.
`capacitance` is the mean of rise and fall; the kit gives Z `capacitance`
only. In fF:

| kind | corner | A rise | A fall | A capacitance (shipped) | Z rise | Z fall | Z capacitance (shipped) | TE_B capacitance (shipped) |
|---|---|---|---|---|---|---|---|---|
| plain | tt_025C_1v80 | 4.022 | 3.623 | 3.823 (4.474) | 10.658 | 11.607 | 11.132 (9.750) | 9.505 (10.539) |
| plain | ss_100C_1v60 | 3.729 | 3.438 | 3.584 (4.507) | 10.455 | 11.746 | 11.100 (9.457) | 9.151 (10.988) |
| plain | ss_125C_1v60 | 3.798 | 3.506 | 3.652 (none) | 10.560 | 12.293 | 11.427 (none) | 9.411 (none) |
| extracted | tt_025C_1v80 | 4.841 | 4.450 | 4.645 (4.474) | 17.121 | 18.875 | 17.998 (9.750) | 11.779 (10.539) |
| extracted | ss_100C_1v60 | 4.580 | 4.289 | 4.435 (4.507) | 16.857 | 18.915 | 17.886 (9.457) | 11.484 (10.988) |
| extracted | ss_125C_1v60 | 4.648 | 4.352 | 4.500 (none) | 16.965 | 19.544 | 18.255 (none) | 11.725 (none) |

A's largest rise is with Z held at the supply, its largest fall with Z
held at 0, at every corner and kind. On extracted netlists the shipped Z
capacitance lies 45.8 % (tt_025C_1v80) and 47.1 % (ss_100C_1v60) below
vacap's, the largest deviation in the findings table; A lies within
4.4 %.

Checked against a second simulation (T5, tt_025C_1v80 plain): Z driven
straight on the whole kit subcircuit gives the four Z values within
0.022 %; the output stage alone, with its gate nodes held by ideal
sources, within 12.55 % (A's inverter lets its output move by up to
0.19 V during Z's ramp). This catches a factor of 2 and a swapped edge.
Not established: the extracted values are not compared with a second
simulation.

## Prove every driver-off run: TE_B's level and the holding current

Evidence, T1, every ebufn_8 run, 8 driver-off runs each (A and Z, both
edges, both holds or A levels). The current is the larger of the holding
source's current at the start and at the end of the run; each run has a
twin with TE_B at its enable level:

| kind | corner | driver off, at most | driver on, at least |
|---|---|---|---|
| plain | tt_025C_1v80 | 0.735 uA | 485 uA |
| plain | ss_100C_1v60 | 0.932 uA | 294 uA |
| plain | ss_125C_1v60 | 0.941 uA | 309 uA |
| extracted | tt_025C_1v80 | 2.30 uA | 362 uA |
| extracted | ss_100C_1v60 | 3.41 uA | 232 uA |
| extracted | ss_125C_1v60 | 3.43 uA | 244 uA |

The bound is 30 uA, near the geometric mean of 3.43 uA and 232 uA, a
factor of about 8 from each. The largest driver-off current is not
leakage: with A rising and Z held at 0, a pfet of the output stage turns
on and empties the floating node between it and the off header into the
held output, ending in its subthreshold tail (the run goes on 0.5 ns past
the ramp for this). At the start of a run the driver-off current is 15 to
176 pA.

The planted fault (T2): `tests/faults/ebufn_driver_on.patch` gives A its
runs with TE_B low and Z held at each rail. signoff's faults check built
ebufn_8's run at tt_025C_1v80 plain in a copy and `vacap driver-off`
exited 1, printing "pin A, cap/A/...: the driver is on: TE_B at 0 V, and
three_state ((TE_B)) is then 0": caught on A. The design review measured
that the same fault moves A by only 2.0 %, inside every bound.

Not established: the bound is checked against each run's own twin, but a
driver that is weakly on (a damaged header) could carry a current between
3.43 uA and 30 uA and pass.

## Enable tables: Z starts at the other rail, held from the DC solution

Evidence: signoff's arcs check of every TE_B to Z three_state_enable
table, at a grid point and between points:

| kind | corner | configuration | verdict |
|---|---|---|---|
| plain | tt_025C_1v80 | sample_plain, hd_plain (T1) | pass |
| plain | ss_125C_1v60 | hd_plain (T1) | pass |
| plain | ss_100C_1v60 | added back (T4) | pass |
| extracted | tt_025C_1v80 | added back (T4) | pass |
| extracted | ss_100C_1v60 | added back (T4) | 2 misses between points: Z falling, slew 16.53 ps, 2.816 fF, table 203.4 ps against 191 ps (+6.5 %); Z rising, slew 87.8 ps, 2.816 fF, 139.3 against 129.7 ps (+7.4 %) |
| extracted | ss_125C_1v60 | sample_extracted, hd_extracted (T1) | 1 miss between points: Z rising, slew 16.53 ps, 8.292 fF, table 125.3 ps against 117.7 ps (+6.4 %, allowed 5.89 ps) |

T3 finds the cause. vacap's own deck at that point reads 125.68 ps at 200
steps and 125.76 ps at 2000: not the step. vacap holds Z at 0 V from the
DC solution, so the node between the header pfets and the output pfets
(a_407_309#) starts at its steady state under a long hold; signoff starts
from a floating DC solution and pulls Z to 0 V through about 4.6 kohm for
about 1.5 ns before the edge (its deck, build/signoff/.../arcs1-0.sp).
vacap's deck with that pull in place of its hold reads 117.25 ps, 0.4 %
from signoff. vacap's start is the slower one, as its tables keep the
slowest side state; the method is not changed, and ebufn_8 is left out of
the extracted ss_100C_1v60 and ss_125C_1v60 libraries (config/cells.tcl,
`left_out`) and stands on signoff/pending with these errors
(doc/design_review.rst F7). Not established: how long a real bus holds Z before an enable, which
decides which start a design sees.

## Disable tables: vacap's own definition, on the slew axis alone

signoff does not simulate three_state_disable entries (its note, every
run). vacap holds Z by an ideal source at its delay threshold; the delay
runs from TE_B's threshold crossing to the instant the source's current
has fallen to half its driver-on value; the transition is the time that
current takes between the output edge's slew thresholds, over the derate.
At tt_025C_1v80 plain the rise table (0 to Z) runs from 30.4 ps at 10 ps
slew to 99.2 ps at 651 ps; the fall table (1 to Z) from 12.0 ps to
-530.6 ps at 1.5 ns: the pull-up's current halves before TE_B reaches its
50 % level, as the kit's own fall table also turns negative (-68.8 ps at
1.5 ns). Checked (T5) against a second deck written in the test at
slew 0.122474 ns: rise 63.676 against 63.721 ps, fall -30.784 against
-30.819 ps. Not established: that a timer uses these tables as a designer
expects; OpenSTA reads them with no warning (T1, signoff's liberty check).

## Cost

Evidence, T1: an ebufn_8 run takes 33 to 37 CPU s plain and 62 to 64 CPU s
extracted, 422 to 427 transients each, of which 20 are capacitance runs
(8 of them the driver-on twins).
