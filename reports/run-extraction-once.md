# Each capacitor of the layout once: run record

This record covers the mended extraction. `vacap extract` now drops each
coupling capacitor that ext2spice writes between two nets beside
extresist's copies, and puts back on its pieces the capacitance to the
substrate of each net that extresist kills. Each coupling is then grounded
on both its nets once, and each net's total but the substrate's is held
within 1 % of Magic's capacitance-only extraction (the .ext). Everything
ran on 2026-12-22, on machines of one kind with 8 cores.

## The runs

| run | what | where | wall |
|---|---|---|---|
| E0 | tests/extract_capacitance.test on the netlists as extracted before the mend | the tree of the test's commit, before the mend | seconds |
| M3 | `make -j8 all` from an empty build/ after the mend | an earlier session's machine, 8 cores | stopped twice, see below |
| M4 | `make -k -j8 all` from an empty build/ | a new machine of the same kind, 8 cores, alone | about 25 min |
| M5 | `signoff run --only arcs` on a scratch configuration that holds ebufn_8 alone at extracted ss_100C_1v60, ss_125C_1v60 and ss_n40C_1v60, its cell groups written from M4's runs by a scratch copy of the tree whose left_out list lacked them and whose Liberty writer set the two methods' disagreement aside | after M4 | seconds |
| M6 | `make -k -j7 all` once more, after config/cells.tcl took M5's figures in its left_out reasons (config/ is a source, so every run again) | after M5, the tree of this record's commit, with U1 beside it for its first 2 minutes | 25 min 56 s |
| U1 | `tclsh tests/all.tcl` | during M6 | 1 min 59 s |
| U2 | `tclsh tests/all.tcl` | after M6, alone, the tree of this record's commit | 1 min 14 s |

## E0, the new test on the earlier netlists

tests/extract_capacitance.test compares every net but the substrate of
each built cell's extracted netlist with the .ext, within 1 %. On the
netlists as extracted before the mend, all nine cells failed, e.g. inv_1 Y
681.69 aF against 388.90 aF and fa_1 B 4702.38 aF against 2665.21 aF.
After the mend the worst net is 0.88 % (ebufn_8's a_407_309, where
ext2spice leaves out a piece of -17.95 aF), and 0.08 % or less in the
other eight cells.

## M3, the first build after the mend

The first pass stopped at sample_extracted's `rebuilt` check, because the
committed samples had been built on the earlier netlists; the samples were
copied from the build and the job resumed. The second pass stopped at
hd_extracted's signoff, where ebufn_8 at extracted ss_n40C_1v60 missed
signoff's arcs, so the histograms and the Miller report were not built
there. M4 made every figure of M3 again.

## M4, the whole job from an empty build/

- The histograms stopped the first pass: the new machine had no gnuplot.
  After `apt-get install gnuplot-nox`, `make findings` built them from
  the same findings table. Every other target was built.
- The findings table came out as in M3, number for number, and the
  method-2 report differs from M3's in the CPU seconds of its cost table
  alone. The CI samples built in M4 passed signoff's `rebuilt` against
  M3's.
- Readback 48 of 48 pin edges for each extracted library, 54 of 54 for
  each plain one; map and timed paths PASS for all eight libraries;
  maxcap-check passed for every written cell group.
- signoff: sample_plain SIGNOFF PASS (its five faults caught);
  sample_extracted SIGNOFF OPEN (arcs 144 of 144); hd_plain SIGNOFF OPEN
  (arcs 592 of 592); hd_extracted SIGNOFF OPEN (arcs 840 of 840,
  reference 2 of 2).
- Kit medians, extracted, eight cells each (ebufn_8 left out): ss_100C_1v60
  9.2655 % of 6,922 entries (hd_extracted, passes 10 %), ss_n40C_1v60
  7.0476 % of 6,906 (hd_extracted, passes), tt_025C_1v80 12.888 % of
  7,304 (scratch configuration, misses; fa_1 furthest at 15.1 %), and the
  CI sample's ss_100C_1v60 10.235 % of 3,528 (scratch configuration,
  misses; inv_1 furthest at 17.5 %).
- ebufn_8's two methods disagree on Z falling with A high, driver off:
  tt_025C_1v80 method 1 19.99 fF, method 2 21.10 fF (+5.54 %);
  ss_100C_1v60 19.30 against 20.54 fF (+6.43 %); ss_125C_1v60 19.44
  against 20.69 fF (+6.41 %). At ss_n40C_1v60 they agree.
- ngspice CPU of the runs: 146.3 CPU-min in all, plain 10.9 to 11.8 a
  corner, extracted 24.7 to 25.7 a corner; maxcap-check 20.3 and the timed
  paths 3.2. The plain runs, whose work did not change, also took less
  CPU than in runs M1 and M2 of earlier records, so these figures are not
  set against the budget rows.

## The figures against the layout

The issue that found the fault gave method 1 on a netlist that carries each
capacitor of Magic's capacitance-only extraction once, extracted
ss_100C_1v60, rise / fall in fF. M4's findings table against it:

| pin | written before the mend | the issue's layout figure | M4 | M4 against the issue's | shipped | M4 verdict |
|---|---|---|---|---|---|---|
| fa_1 A | 8.322 / 8.276 | 6.615 / 6.569 | 6.619 / 6.573 | +0.06 % / +0.06 % | 6.632 / 6.367 | WITHIN / WITHIN |
| fa_1 B | 8.125 / 8.119 | 6.092 / 6.085 | 6.090 / 6.083 | -0.03 % / -0.03 % | 5.979 / 5.725 | WITHIN / WITHIN |
| fa_1 CIN | 6.114 / 6.119 | 4.698 / 4.701 | 4.688 / 4.692 | -0.21 % / -0.19 % | 4.442 / 4.354 | WITHIN / WITHIN |
| mux4_2 S0 | 6.505 / 6.264 | 5.515 / 5.273 | 5.518 / 5.276 | +0.05 % / +0.06 % | 5.509 / 5.064 | WITHIN / WITHIN |
| inv_1 A | 2.287 / 2.080 | 2.108 / 1.896 | 2.109 / 1.897 | +0.05 % / +0.05 % | 2.306 / 2.174 | WITHIN / DEVIATES |
| nand2_1 A | 2.339 / 2.124 | 2.120 / 1.901 | 2.121 / 1.902 | +0.05 % / +0.05 % | 2.367 / 2.266 | DEVIATES / DEVIATES |
| nand4b_2 B | 4.547 / 4.097 | 4.233 / 3.784 | 4.235 / 3.785 | +0.05 % / +0.03 % | 4.591 / 4.358 | WITHIN / DEVIATES |
| ebufn_8 A | 4.508 / 4.042 | 4.218 / 3.751 | 4.217 / 3.750 | -0.02 % / -0.03 % | 4.685 / 4.328 | DEVIATES / DEVIATES |

Every figure lies within 0.21 % of the issue's. Against the findings table
before the mend (the commit before E0), the extracted rows that changed
verdict are 30 of 81 at tt_025C_1v80, 45 of 81 at ss_100C_1v60 and 38 of
81 at ss_n40C_1v60; none at ss_125C_1v60, whose rows are set against
method 2. The median error_pct of the extracted rows with a shipped value
moved from -1.97 % to +7.53 % (tt_025C_1v80), from +0.56 % to +9.99 %
(ss_100C_1v60) and from -1.50 % to +7.90 % (ss_n40C_1v60): the shipped
input capacitances lie above the layout's, not below. At ss_100C_1v60 the
extracted rows now read WITHIN 39, DEVIATES 39 and METHODS_DISAGREE 3.

The Miller report's extracted median ratios against tt_025C_1v80 moved
from run M2's 0.872, 0.838 and 0.971 to 0.876 (ss_125C_1v60), 0.861
(ss_100C_1v60) and 0.975 (ss_n40C_1v60).

The STA study at ss_100C_1v60 turns round. Before the mend, vacap's loads
gave a lower flip fanout than the kit's on 33 of 66 drivers and pins and a
higher one on 17, and 145 checks changed on 276 rungs, 108 of them from
MET to VIOLATED. Now the flip fanout is lower on 4 and higher on 48, and
161 checks change on 285 rungs, 8 from MET to VIOLATED and 153 from
VIOLATED to MET.

## M5, ebufn_8 at the extracted ss corners

ebufn_8 is left out of the three extracted ss libraries. With its cell
groups written regardless, signoff's arcs check missed 4 of 48 items, all
TE_B to Z three_state_enable:

| corner | Z | slew, load | table | ngspice | error (allowed) |
|---|---|---|---|---|---|
| ss_100C_1v60 | falling, between points | 16.53 ps, 2.812 fF | 209.7 ps | 197.1 ps | +6.4 % (9.86 ps) |
| ss_100C_1v60 | rising, between points | 87.8 ps, 2.812 fF | 137.2 ps | 127.7 ps | +7.4 % (6.39 ps) |
| ss_125C_1v60 | rising, between points | 16.53 ps, 8.271 fF | 123.5 ps | 115.9 ps | +6.6 % (5.79 ps) |
| ss_n40C_1v60 | rising | 23.05 ps, 3.77 fF | 138 ps | 127.1 ps | +8.6 % (6.36 ps) |

At the hot corners these are the items that missed on the earlier
netlists (runs T1 and T4 of the three-state record), moved by a few
picoseconds; at ss_n40C_1v60 it is M3's miss again. Each
stands on signoff/pending with M5's figure, and the two hot corners with
M4's disagreement of the methods too.

## M6, the whole job once more

M6 ran every target of `make all` without an error. Its netlists, all eight
libraries and the CI samples are byte for byte M4's, and so are its
findings table, method 2's figures and the Miller report, but for the run
named in each and the CPU seconds. The STA study differs in ebufn_8's
left-out reason, which now quotes M5, and in its wall time. signoff gave
the verdicts of M4: sample_plain SIGNOFF PASS, sample_extracted, hd_plain
and hd_extracted SIGNOFF OPEN, with the same kit medians. The committed
reports (findings.csv, histograms.md, miller.md, method2.md and
sta-study.md) come from M6.

U1 ran 693 tests during M6: 690 passed and 3 failed. One is the listed
miss grid-screen-interior-slower. The other two expected the text of
before this change (the review's 72 rows, now 73, and the run named in
ebufn_8's left-out reason). In U2 they pass: 692 passed, and the one
that failed is the listed miss.

## What this does not establish

- M3 and M4 ran on two machines of the same kind; their CPU seconds are not
  compared with each other or with the budget rows.
- M5's cell groups were written by a scratch Liberty writer that set the
  methods' disagreement aside; they show the arcs, not a library that
  could be signed.
- In another run folder Magic can write a value of an extracted netlist
  that differs in its sixth significant digit (seen on fa_1, mux4_2 and
  xnor3_1); test extract-fa-1-two-folders holds it to 1e-5. Its cause in
  Magic was not traced.
- The earlier run records keep the extracted figures of the netlists they
  ran on.
