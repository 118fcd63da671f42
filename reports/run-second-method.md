# The second method and the delay window: run record

What was run, what it measured, and what it does not establish. Every
pin, edge and side state of every run, with both methods side by side, was
in reports/method2.md after run K2; the findings table, its histograms and the
Miller report were made again from the same runs.

The extracted netlists of this record's runs held each port net's
coupling capacitance twice, and each net that extresist kills lacked its
own capacitance to the substrate. Its extracted figures are those of the
netlists as they were then, not of the layout. The run record "Each
capacitor of the layout once" gives the mended extraction, and the
committed reports now come from its run M6.

## The runs

| run | what | where | wall |
|---|---|---|---|
| K0 | scratch copies of the deck on nand2_1 (tt_025C_1v80, plain) and nand4b_2 (ss_100C_1v60, extracted), not committed: the cost of idle drivers, of ideal switches and of a second circuit; nand2_1's capacitance runs and second method with ideal switches and again with the resistors that replaced them (the same C1 and C2 to four digits) | 2026-12-20, this machine | minutes |
| K1 | `make -k -j8 libraries` (36 runs: six cells, three corners, two kinds) | 2026-12-20, the tree of this record's commit, 8 cores | 21 min 28 s, 112 min 22 s CPU |
| K2 | `make readback map findings miller method2` on K1's libraries and runs, and `make reports` by hand (the copies into reports/); `vacap histogram` once more on the same findings after rows that read METHODS_DISAGREE were counted apart instead of binned | after K1 | under a minute |
| K3 | `signoff run` on sample_plain (its four faults), sample_extracted, hd_plain and hd_extracted, whole | after K2 | see below |
| K4 | `signoff run --only arcs -v` on a scratch copy of sample_plain.toml without its `[models] differs` line, on the plain tt_025C_1v80 library of a build made with ideal switches before K1 (its ebufn_8 pins read as in K1) | 2026-12-20 | seconds |
| K5 | `tclsh tests/all.tcl`, the tcltest suite | 2026-12-20, this machine | 9 min 8 s |
| K6 | ebufn_8 at ss_100C_1v60, extracted, capacitance runs and the second method only, at a step of tstop / 2000 in the second method instead of tstop / 400 | scratch copy of the tree with ideal switches, before K1 | 6 min |
| K7 | the deck before this change (4d05e26) and after it, parts max_capacitance and tables only, run side by side on extracted nand4b_2 at ss_100C_1v60 and plain xnor3_1 at tt_025C_1v80 | 2026-12-20, four runs at once | 4 min |
| K8 | `.ci/run` on a clean clone of f973357 beside ../shared, under `env -i` with PATH and PDK_ROOT only, pinned to 2 cores (`taskset -c 0,1`) | 2026-12-20 | 41 min 41 s |

## Method 1 takes the delay window

Evidence, K1: the charge of every capacitance run is now integrated from
the start of the ideal ramp to the pin's crossing of its input delay
threshold (50 % in both shipped headers), over the voltage swept in that
time. The ramp is unchanged (100 ps from 20 to 80 %). The CI sample's
written pins before (4d05e26, the slew window) and after (K1):

### vacap_hd_plain_tt_025C_1v80 (fF)

| cell | pin | rise before | rise after | fall before | fall after | capacitance before | capacitance after | change |
|---|---|---|---|---|---|---|---|---|
| buf_1 | A | 1.766 | 1.526 | 1.485 | 1.305 | 1.625 | 1.416 | -12.9% |
| ebufn_8 | A | 4.022 | 3.821 | 3.623 | 3.268 | 3.823 | 3.545 | -7.3% |
| ebufn_8 | TE_B | 9.698 | 11.354 | 9.312 | 6.588 | 9.505 | 8.971 | -5.6% |
| ebufn_8 | Z | 10.658 | 12.723 | 11.607 | 16.413 | 11.132 | 14.568 | +30.9% |
| inv_1 | A | 2.299 | 1.945 | 1.969 | 1.63 | 2.134 | 1.788 | -16.2% |
| nand2_1 | A | 2.21 | 1.901 | 1.945 | 1.616 | 2.078 | 1.759 | -15.4% |
| nand2_1 | B | 2.162 | 1.895 | 1.842 | 1.655 | 2.002 | 1.775 | -11.3% |
| nand4b_2 | A_N | 1.076 | 0.949 | 0.947 | 0.909 | 1.012 | 0.929 | -8.2% |
| nand4b_2 | B | 3.835 | 3.743 | 3.736 | 3.263 | 3.785 | 3.503 | -7.5% |
| nand4b_2 | C | 3.922 | 3.823 | 3.725 | 3.296 | 3.824 | 3.559 | -6.9% |
| nand4b_2 | D | 4.1 | 3.86 | 3.717 | 3.323 | 3.909 | 3.591 | -8.1% |
| xnor3_1 | A | 2.004 | 1.913 | 1.79 | 1.62 | 1.897 | 1.766 | -6.9% |
| xnor3_1 | B | 5.218 | 4.442 | 4.496 | 3.997 | 4.857 | 4.22 | -13.1% |
| xnor3_1 | C | 3.26 | 2.838 | 2.776 | 2.529 | 3.018 | 2.683 | -11.1% |

### vacap_hd_extracted_ss_100C_1v60 (fF)

| cell | pin | rise before | rise after | fall before | fall after | capacitance before | capacitance after | change |
|---|---|---|---|---|---|---|---|---|
| buf_1 | A | 2.001 | 1.928 | 1.869 | 1.766 | 1.935 | 1.847 | -4.6% |
| inv_1 | A | 2.496 | 2.286 | 2.239 | 2.079 | 2.368 | 2.182 | -7.8% |
| nand2_1 | A | 2.383 | 2.338 | 2.316 | 2.123 | 2.35 | 2.23 | -5.1% |
| nand2_1 | B | 2.539 | 2.41 | 2.369 | 2.216 | 2.454 | 2.313 | -5.7% |
| nand4b_2 | A_N | 1.554 | 1.517 | 1.507 | 1.497 | 1.53 | 1.507 | -1.5% |
| nand4b_2 | B | 4.538 | 4.544 | 4.551 | 4.096 | 4.544 | 4.32 | -4.9% |
| nand4b_2 | C | 4.624 | 4.618 | 4.578 | 4.176 | 4.601 | 4.397 | -4.4% |
| nand4b_2 | D | 4.732 | 4.582 | 4.5 | 4.154 | 4.616 | 4.368 | -5.4% |
| xnor3_1 | A | 2.261 | 2.243 | 2.113 | 1.998 | 2.187 | 2.12 | -3.0% |
| xnor3_1 | B | 6.138 | 5.522 | 5.797 | 5.262 | 5.968 | 5.392 | -9.6% |
| xnor3_1 | C | 3.682 | 3.577 | 3.491 | 3.33 | 3.586 | 3.453 | -3.7% |

### vacap_hd_extracted_ss_125C_1v60 (fF)

| cell | pin | rise before | rise after | fall before | fall after | capacitance before | capacitance after | change |
|---|---|---|---|---|---|---|---|---|
| buf_1 | A | 2.029 | 1.94 | 1.896 | 1.784 | 1.963 | 1.862 | -5.1% |
| inv_1 | A | 2.531 | 2.304 | 2.281 | 2.102 | 2.406 | 2.203 | -8.4% |
| nand2_1 | A | 2.414 | 2.353 | 2.357 | 2.144 | 2.386 | 2.249 | -5.7% |
| nand2_1 | B | 2.574 | 2.423 | 2.403 | 2.245 | 2.488 | 2.334 | -6.2% |
| nand4b_2 | A_N | 1.568 | 1.522 | 1.518 | 1.505 | 1.543 | 1.514 | -1.9% |
| nand4b_2 | B | 4.601 | 4.568 | 4.618 | 4.15 | 4.609 | 4.359 | -5.4% |
| nand4b_2 | C | 4.686 | 4.646 | 4.646 | 4.233 | 4.666 | 4.44 | -4.9% |
| nand4b_2 | D | 4.789 | 4.612 | 4.567 | 4.213 | 4.678 | 4.412 | -5.7% |
| xnor3_1 | A | 2.294 | 2.255 | 2.142 | 2.02 | 2.218 | 2.138 | -3.6% |
| xnor3_1 | B | 6.194 | 5.541 | 5.856 | 5.304 | 6.025 | 5.423 | -10.0% |
| xnor3_1 | C | 3.729 | 3.594 | 3.532 | 3.359 | 3.631 | 3.477 | -4.2% |

ebufn_8 is absent from both extracted samples: it is left out of those
libraries, before and after (signoff/pending).

inv_1 A at tt_025C_1v80 plain now reads 1.945 fF rising and 1.630 fF
falling (19 % apart), so the rise and fall swap fault is visible there.
ebufn_8 Z grows (+30.9 %): in the delay window its charge on the falling
edge with A high is 16.41 fF against 4.39 fF with A low.

Findings (reports/findings.csv, K2): 148 of 252 rows changed verdict.
81 ss_125C_1v60 rows went from NOT_MEASURED to WITHIN and 3 to
METHODS_DISAGREE (ebufn_8 Z, extracted), now that method 2 is their
reference. At the shipped corners 64 rows changed: 50 from WITHIN to
DEVIATES, 8 from DEVIATES to WITHIN, and 6 to METHODS_DISAGREE (ebufn_8 Z,
extracted, at tt_025C_1v80 and ss_100C_1v60). The delay window reads lower
than the slew window on most pins, so the shipped values now lie further
above vacap's on plain netlists; on the extracted netlist at ss_100C_1v60
32 of 42 rows are WITHIN.

Checked by hand (K5): `hand-cap-5fF` (an ideal 5 fF capacitor, both edges
within 0.5 %) and `hand-miller-part` (the lag of the 1 kohm output in the
Miller hand case, computed in the test, 3.970 fF on, 3.001 fF clamped);
`hand-ebufn8-z-whole-cell` (ebufn_8 Z in vacap's deck against the whole
cell driven straight, within 0.03 %).

## Method 2

The reference driver is the kit's plain inv_1 in both kinds, renamed
`vacap_driver_inv_1` and placed in the cell's own circuit behind resistors
of 1 ohm (closed) or 1e12 ohm (open); the input sources sit behind such a
resistor too. Where inv_1 with a 10 ps input ramp cannot give the pin a
20 to 80 % time of 100 ps or less, a second circuit with inv_2, inv_4,
inv_8 and inv_16 is loaded. The input ramp is bisected on a geometric
scale between 10 ps and 10 ns, at most 16 runs, until the pin's 20 to 80 %
time in the state that method 1 wrote is 100 ps within 1 %. The delay from
the driver input's 50 % to the pin's is inverted on a sweep of ideal
capacitors (steps at most 1.1 apart, from 0.8 times the pin edge's least
method-1 value to 1.25 times its largest).

Evidence, K1: 669 of 672 runs agree within 5 % or 0.05 fF. The three
misses are one point, ebufn_8 Z falling with A high and the driver off, on
the extracted netlist at every corner:

| corner | C1 fF | C2 fF | error | driver |
|---|---|---|---|---|
| tt_025C_1v80 | 20.22 | 21.25 | +5.12 % | inv_1 |
| ss_100C_1v60 | 19.52 | 20.72 | +6.13 % | inv_2 |
| ss_125C_1v60 | 19.66 | 20.93 | +6.44 % | inv_2 |

The same point agrees on the plain netlist (-0.25 % at tt_025C_1v80). K6
ran it again at a five times finer step in the second method: +6.56 %, so
the miss is not the time step. ebufn_8 is left out of those three
libraries and stands on signoff/pending with these errors; two of them
were left out already for signoff's enable arcs. Outside ebufn_8 Z the
largest disagreement is +2.37 % (nand2_1 A falling with B low, tt_025C_1v80
plain), and every pin of the mapping base agrees everywhere.

Drivers: inv_1 serves 154 of the 168 written pin edges. inv_2 serves
ebufn_8 TE_B rising everywhere and Z rising on the plain netlists and at
extracted tt_025C_1v80, and Z falling at the extracted ss corners; inv_4
serves Z rising at the extracted ss corners. Input ramps run from 10 ps
(xnor3_1 B rising at extracted ss_100C_1v60, whose 10 ps ramp already met
the target) to 1,685 ps.

The CI sample, each pin edge in the state that method 1 wrote, and the
largest disagreement over all its states on that edge (every state is in
reports/method2.md):

### plain, tt_025C_1v80

| cell | pin | edge | state written | C1 fF | C2 fF | error % | states | largest error % | driver | input ramp ps |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A | rise | - | 1.945 | 1.975 | +1.56 | 1 | +1.56 | inv_1 | 730 |
| inv_1 | A | fall | - | 1.630 | 1.646 | +0.96 | 1 | +0.96 | inv_1 | 1186 |
| nand2_1 | A | rise | B:1 | 1.901 | 1.914 | +0.72 | 2 | +0.72 | inv_1 | 750 |
| nand2_1 | A | fall | B:1 | 1.616 | 1.635 | +1.17 | 2 | +2.37 | inv_1 | 1186 |
| nand2_1 | B | rise | A:1 | 1.895 | 1.921 | +1.34 | 2 | +1.34 | inv_1 | 770 |
| nand2_1 | B | fall | A:0 | 1.655 | 1.675 | +1.24 | 2 | +1.24 | inv_1 | 1286 |
| buf_1 | A | rise | - | 1.526 | 1.544 | +1.17 | 1 | +1.17 | inv_1 | 858 |
| buf_1 | A | fall | - | 1.305 | 1.322 | +1.29 | 1 | +1.29 | inv_1 | 1358 |
| nand4b_2 | A_N | rise | B:1,C:1,D:1 | 0.949 | 0.962 | +1.44 | 8 | +1.69 | inv_1 | 1155 |
| nand4b_2 | A_N | fall | B:1,C:0,D:0 | 0.909 | 0.921 | +1.24 | 8 | +1.24 | inv_1 | 1685 |
| nand4b_2 | B | rise | A_N:1,C:1,D:1 | 3.743 | 3.755 | +0.33 | 8 | +0.90 | inv_1 | 588 |
| nand4b_2 | B | fall | A_N:1,C:1,D:1 | 3.263 | 3.300 | +1.13 | 8 | +1.77 | inv_1 | 882 |
| nand4b_2 | C | rise | A_N:1,B:1,D:1 | 3.823 | 3.834 | +0.30 | 8 | +1.11 | inv_1 | 588 |
| nand4b_2 | C | fall | A_N:1,B:0,D:1 | 3.296 | 3.330 | +1.03 | 8 | +1.79 | inv_1 | 906 |
| nand4b_2 | D | rise | A_N:1,B:1,C:1 | 3.860 | 3.873 | +0.35 | 8 | +1.68 | inv_1 | 588 |
| nand4b_2 | D | fall | A_N:1,B:0,C:0 | 3.323 | 3.351 | +0.86 | 8 | +0.86 | inv_1 | 906 |
| xnor3_1 | A | rise | B:1,C:0 | 1.913 | 1.927 | +0.75 | 4 | +0.86 | inv_1 | 835 |
| xnor3_1 | A | fall | B:0,C:1 | 1.620 | 1.637 | +1.09 | 4 | +1.09 | inv_1 | 1286 |
| xnor3_1 | B | rise | A:0,C:0 | 4.442 | 4.474 | +0.72 | 4 | +0.72 | inv_1 | 414 |
| xnor3_1 | B | fall | A:0,C:0 | 3.997 | 4.025 | +0.69 | 4 | +0.69 | inv_1 | 813 |
| xnor3_1 | C | rise | A:0,B:1 | 2.838 | 2.872 | +1.19 | 4 | +1.26 | inv_1 | 588 |
| xnor3_1 | C | fall | A:0,B:1 | 2.529 | 2.555 | +1.01 | 4 | +1.13 | inv_1 | 1065 |
| ebufn_8 | A | rise | TE_B:1/held:Z:0 | 3.821 | 3.844 | +0.60 | 2 | +0.76 | inv_1 | 573 |
| ebufn_8 | A | fall | TE_B:1/held:Z:1 | 3.268 | 3.292 | +0.73 | 2 | +0.73 | inv_1 | 931 |
| ebufn_8 | TE_B | rise | A:1 | 11.354 | 11.362 | +0.07 | 2 | -0.23 | inv_2 | 557 |
| ebufn_8 | TE_B | fall | A:1/start:Z:0 | 6.588 | 6.648 | +0.90 | 2 | +0.90 | inv_1 | 461 |
| ebufn_8 | Z | rise | A:0,TE_B:1 | 12.723 | 12.946 | +1.75 | 2 | +1.75 | inv_2 | 573 |
| ebufn_8 | Z | fall | A:1,TE_B:1 | 16.413 | 16.371 | -0.25 | 2 | +1.33 | inv_1 | 692 |

### extracted, ss_100C_1v60

| cell | pin | edge | state written | C1 fF | C2 fF | error % | states | largest error % | driver | input ramp ps |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A | rise | - | 2.286 | 2.293 | +0.32 | 1 | +0.32 | inv_1 | 588 |
| inv_1 | A | fall | - | 2.079 | 2.085 | +0.30 | 1 | +0.30 | inv_1 | 931 |
| nand2_1 | A | rise | B:1 | 2.338 | 2.347 | +0.40 | 2 | +0.40 | inv_1 | 621 |
| nand2_1 | A | fall | B:1 | 2.123 | 2.134 | +0.54 | 2 | +0.70 | inv_1 | 931 |
| nand2_1 | B | rise | A:0 | 2.410 | 2.412 | +0.06 | 2 | +0.31 | inv_1 | 604 |
| nand2_1 | B | fall | A:0 | 2.216 | 2.224 | +0.35 | 2 | +0.35 | inv_1 | 906 |
| buf_1 | A | rise | - | 1.928 | 1.935 | +0.36 | 1 | +0.36 | inv_1 | 673 |
| buf_1 | A | fall | - | 1.766 | 1.772 | +0.34 | 1 | +0.34 | inv_1 | 1009 |
| nand4b_2 | A_N | rise | B:1,C:1,D:1 | 1.517 | 1.519 | +0.18 | 8 | +0.22 | inv_1 | 750 |
| nand4b_2 | A_N | fall | B:1,C:0,D:0 | 1.497 | 1.500 | +0.17 | 8 | +0.17 | inv_1 | 1124 |
| nand4b_2 | B | rise | A_N:1,C:1,D:1 | 4.544 | 4.544 | -0.01 | 8 | -0.15 | inv_1 | 437 |
| nand4b_2 | B | fall | A_N:1,C:1,D:1 | 4.096 | 4.121 | +0.62 | 8 | +0.62 | inv_1 | 655 |
| nand4b_2 | C | rise | A_N:1,B:1,D:1 | 4.618 | 4.621 | +0.08 | 8 | +0.17 | inv_1 | 437 |
| nand4b_2 | C | fall | A_N:1,B:0,D:1 | 4.176 | 4.194 | +0.43 | 8 | +0.69 | inv_1 | 655 |
| nand4b_2 | D | rise | A_N:1,B:1,C:1 | 4.582 | 4.589 | +0.16 | 8 | +0.31 | inv_1 | 437 |
| nand4b_2 | D | fall | A_N:1,B:0,C:1 | 4.154 | 4.166 | +0.31 | 8 | +0.32 | inv_1 | 655 |
| xnor3_1 | A | rise | B:1,C:0 | 2.243 | 2.247 | +0.20 | 4 | +0.21 | inv_1 | 638 |
| xnor3_1 | A | fall | B:1,C:0 | 1.998 | 2.006 | +0.38 | 4 | +0.40 | inv_1 | 956 |
| xnor3_1 | B | rise | A:0,C:1 | 5.522 | 5.456 | -1.21 | 4 | -1.27 | inv_1 | 10 |
| xnor3_1 | B | fall | A:0,C:1 | 5.262 | 5.284 | +0.42 | 4 | +0.52 | inv_1 | 573 |
| xnor3_1 | C | rise | A:0,B:1 | 3.577 | 3.589 | +0.32 | 4 | +0.32 | inv_1 | 487 |
| xnor3_1 | C | fall | A:1,B:0 | 3.330 | 3.342 | +0.38 | 4 | +0.39 | inv_1 | 770 |
| ebufn_8 | A | rise | TE_B:1/held:Z:0 | 4.506 | 4.513 | +0.15 | 2 | +0.22 | inv_1 | 437 |
| ebufn_8 | A | fall | TE_B:1/held:Z:1 | 4.040 | 4.052 | +0.28 | 2 | +0.29 | inv_1 | 692 |
| ebufn_8 | TE_B | rise | A:1 | 12.421 | 12.419 | -0.01 | 2 | -0.13 | inv_2 | 284 |
| ebufn_8 | TE_B | fall | A:0/start:Z:1 | 8.370 | 8.352 | -0.21 | 2 | -0.23 | inv_1 | 316 |
| ebufn_8 | Z | rise | A:0,TE_B:1 | 15.963 | 16.518 | +3.48 | 2 | +3.48 | inv_4 | 461 |
| ebufn_8 | Z | fall | A:1,TE_B:1 | 19.520 | 20.716 | +6.13 | 2 | +6.13 | inv_2 | 514 |

### extracted, ss_125C_1v60

| cell | pin | edge | state written | C1 fF | C2 fF | error % | states | largest error % | driver | input ramp ps |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A | rise | - | 2.304 | 2.312 | +0.36 | 1 | +0.36 | inv_1 | 573 |
| inv_1 | A | fall | - | 2.102 | 2.109 | +0.36 | 1 | +0.36 | inv_1 | 931 |
| nand2_1 | A | rise | B:1 | 2.353 | 2.363 | +0.42 | 2 | +0.42 | inv_1 | 604 |
| nand2_1 | A | fall | B:1 | 2.144 | 2.157 | +0.63 | 2 | +0.84 | inv_1 | 906 |
| nand2_1 | B | rise | A:0 | 2.423 | 2.426 | +0.12 | 2 | +0.36 | inv_1 | 588 |
| nand2_1 | B | fall | A:0 | 2.245 | 2.256 | +0.48 | 2 | +0.48 | inv_1 | 906 |
| buf_1 | A | rise | - | 1.940 | 1.947 | +0.39 | 1 | +0.39 | inv_1 | 655 |
| buf_1 | A | fall | - | 1.784 | 1.792 | +0.45 | 1 | +0.45 | inv_1 | 1009 |
| nand4b_2 | A_N | rise | B:1,C:1,D:1 | 1.522 | 1.526 | +0.22 | 8 | +0.26 | inv_1 | 750 |
| nand4b_2 | A_N | fall | B:1,C:0,D:0 | 1.505 | 1.509 | +0.28 | 8 | +0.28 | inv_1 | 1124 |
| nand4b_2 | B | rise | A_N:1,C:1,D:1 | 4.568 | 4.568 | -0.01 | 8 | -0.16 | inv_1 | 414 |
| nand4b_2 | B | fall | A_N:1,C:1,D:1 | 4.150 | 4.176 | +0.63 | 8 | +0.63 | inv_1 | 621 |
| nand4b_2 | C | rise | A_N:1,B:1,D:1 | 4.646 | 4.650 | +0.07 | 8 | +0.15 | inv_1 | 414 |
| nand4b_2 | C | fall | A_N:1,B:0,D:1 | 4.233 | 4.254 | +0.50 | 8 | +0.76 | inv_1 | 638 |
| nand4b_2 | D | rise | A_N:1,B:1,C:1 | 4.612 | 4.619 | +0.15 | 8 | +0.31 | inv_1 | 414 |
| nand4b_2 | D | fall | A_N:1,B:0,C:0 | 4.213 | 4.228 | +0.35 | 8 | +0.38 | inv_1 | 638 |
| xnor3_1 | A | rise | B:1,C:0 | 2.255 | 2.261 | +0.26 | 4 | +0.27 | inv_1 | 621 |
| xnor3_1 | A | fall | B:1,C:0 | 2.020 | 2.029 | +0.46 | 4 | +0.47 | inv_1 | 956 |
| xnor3_1 | B | rise | A:0,C:1 | 5.541 | 5.497 | -0.79 | 4 | -0.86 | inv_1 | 229 |
| xnor3_1 | B | fall | A:0,C:1 | 5.304 | 5.331 | +0.51 | 4 | +0.62 | inv_1 | 557 |
| xnor3_1 | C | rise | A:0,B:1 | 3.594 | 3.605 | +0.32 | 4 | +0.32 | inv_1 | 461 |
| xnor3_1 | C | fall | A:1,B:0 | 3.359 | 3.374 | +0.44 | 4 | +0.45 | inv_1 | 750 |
| ebufn_8 | A | rise | TE_B:1/held:Z:0 | 4.531 | 4.538 | +0.16 | 2 | +0.22 | inv_1 | 414 |
| ebufn_8 | A | fall | TE_B:1/held:Z:1 | 4.083 | 4.096 | +0.31 | 2 | +0.32 | inv_1 | 673 |
| ebufn_8 | TE_B | rise | A:1 | 12.457 | 12.418 | -0.31 | 2 | -0.40 | inv_2 | 284 |
| ebufn_8 | TE_B | fall | A:0/start:Z:1 | 8.544 | 8.504 | -0.47 | 2 | -0.50 | inv_1 | 284 |
| ebufn_8 | Z | rise | A:0,TE_B:1 | 15.947 | 16.515 | +3.57 | 2 | +3.57 | inv_4 | 449 |
| ebufn_8 | Z | fall | A:1,TE_B:1 | 19.665 | 20.930 | +6.44 | 2 | +6.44 | inv_2 | 474 |

## Cost

Evidence, K1 (each run's own CPU marks; ngspice's CPU seconds, model
loads included where they fall in a part):

| part | transients | CPU s |
|---|---|---|
| capacitance runs (method 1, with the Miller report's clamped and driver-on runs) | 1,206 | 962 |
| second method | 3,084 | 1,270 |
| the whole of the 36 runs | 27,741 | 6,809 |

The second method costs 1.3 times method 1's CPU in the same runs. Most
of it is ebufn_8 (about 75 to 165 CPU s a run, 18 s of it the load of the
larger drivers' circuit); small cells take 1 to 4 s.

The circuit was chosen from K0. Five idle drivers in the cell's circuit
made nand2_1's capacitance and max_capacitance runs 2.4 times slower; a
second circuit loaded in the same ngspice process took 18 s against 6 s
for the first (the same netlist loaded twice in a fresh run: 6.1 s, then
17.7 s). So inv_1 sits in the cell's circuit and the larger drivers load
only where needed. Ideal switches (`sw`) behind the input sources cost
nand4b_2's tables 20 % (extracted, ss_100C_1v60); 1 ohm and 1e12 ohm
resistors set by `alter` cost 4 % and give the same figures.

K7 measured the rest: with inv_1 and its resistors in the circuit, the
max_capacitance search and the tables cost 26.8 % more CPU on extracted
nand4b_2 (178.9 against 141.1 s) and 10.8 % more on plain xnor3_1 (200.3
against 180.8 s), the same 812 and 1,796 transients; every delay and
transition of nand4b_2 that both runs measured (1,368 figures) agrees
within 0.06 ps and 0.05 %. K1's 112 CPU-min against 24 min 44 s for the
same 36 runs before (run N1 of reports/run-miller.md, 6 cores) also holds
the load of eight runs on eight cores; CPU seconds taken under different
loads are not comparable, so only K7 measures the change. Splitting the
runs by pin (the next issue) can keep the drivers out of the table runs.

## Readback and the faults

Evidence, K2: `vacap readback` passes on all six libraries; every written
rise_capacitance and fall_capacitance lies within 5 % or 0.05 fF of C2 of
the same pin and edge (on the CI sample's three libraries, 28, 22 and 22
pin edges).

Evidence, K3: sample_plain ends SIGNOFF PASS (3 min 46 s): logic 6 of
6, liberty 22 of 22, reference 1 of 1, arcs 128 of 128, rebuilt 1 of 1 and
faults 4 of 4. sample_extracted, hd_plain and hd_extracted end SIGNOFF
OPEN: every arcs item passes (112, 256 and 112), and each liberty item
that fails stands on signoff/pending (ebufn_8 at extracted ss_125C_1v60,
the corners left out by their kit median, the cells not built yet).
`ff_as_pf` (fF under pF) and `rise_fall_swapped` (rise_capacitance and
fall_capacitance swapped in the writer) are both built by `make
relib-sample` and caught by `vacap readback` on the plain library, which
prints "MISS sky130_fd_sc_hd__nand2_1 pin A, rise_capacitance" and "MISS
sky130_fd_sc_hd__inv_1 pin A, rise_capacitance" with the fault and never
without it. `ebufn_driver_on` and `side_inputs_non_sensitising` are caught
as before.

Evidence, K4: every configuration declares `[models] differs` for
capacitance. Without that line signoff's capacitance check (charge over
the full swing, within a factor of 1.35) fails on ebufn_8 TE_B falling:
6.588 fF written against 9.426 to 9.756 fF in its ngspice; ebufn_8 A
passes it (3.545 fF against 4.11 fF).

## CI

Evidence, K5: the tcltest suite ends "342 passed, 1 failed"; the one
failure is the listed miss grid-screen-interior-slower. Evidence, K8:
`.ci/run` is green in 41 min 41 s on 2 cores (`make test` 2,500 s, 70 min
38 s CPU), "353 passed, 1 failed" (the same listed miss), sample_plain
SIGNOFF PASS with faults 4 of 4, sample_extracted SIGNOFF OPEN. The
landing before this change took 9 min 18 s the same way: the suite now
runs the second method in ngspice on five cells and ideal capacitors, and
the sample's runs carry the second method and the idle inv_1 of the cell's
circuit (K7).

## What this does not establish

- The agreement at pins and states not run here (the three cells of the
  brief not built yet), or at a cap_slew other than 100 ps.
- Why ebufn_8 Z disagrees on the extracted netlist alone. Its method-1
  value at that state is more than four times the value with A low, so
  the charge grows steeply with voltage there, and an ideal ramp and an
  inverter's edge of the same 20 to 80 % time weight it differently. That
  is a reading of the figures, not a measurement.
- The main job's wall time on 8 cores with all nine cells (pending
  `vacap:build:budget_main_job`).
