# The Miller report, its proof and the non-sensitising fault: run record

What was run, what it measured, and what it does not establish. Run N1
wrote the report, reports/miller.md, with `vacap miller`; every row with
both proofs and its deck is in build/reports/miller.csv.

The extracted netlists of this record's runs held each port net's
coupling capacitance twice, and each net that extresist kills lacked its
own capacitance to the substrate. Its extracted figures are those of the
netlists as they were then, not of the layout. The run record "Each
capacitor of the layout once" gives the mended extraction, and the
committed reports now come from its run M6.

## The runs

| run | what | where | wall |
|---|---|---|---|
| N1 | `make -j6 libraries` after the deck change (36 runs: six cells, two kinds, three corners), then `make miller MILLER_RUN=...` and `make reports` | 2026-12-20, the tree of this record's commit, cores 2 to 7 of this machine | 4 min 45 s (`make`), 24 min 44 s CPU |
| N2 | `signoff run signoff/sample_plain.toml`, whole, with the fault `side_inputs_non_sensitising` | 2026-12-20, after N1 | see below |
| N3 | `tclsh tests/hand.test`: the Miller hand calculation in ngspice | 2026-12-20 | seconds |

The run before the deck change (T1 of reports/run-three-state.md, the same
36 runs) took 4 min 15 s and 21 min 52 s CPU on the same cores: letting
the switching runs go on until their outputs settle costs 13 % more CPU.

## Let each capacitance run go on until its outputs settle

Evidence, N1: a run that switches an output runs again with tstop doubled
(at most three times, by count) until that output lies within 10 % of the
supply of its final rail; a run that switches none lasts at least as long
as the pin's slowest run that does. Of 852 capacitance runs, 63 ended at
195 ps (the old length), 443 at 390 ps, 289 at 780 ps, 9 at 1560 ps, and
48 driver-off runs of ebufn_8 at 695 ps. The charge window is unchanged:
the capacitances written moved by at most a few in ten thousand (inv_1 A
rise at tt_025C_1v80 plain: 2.29897 to 2.29931 fF), within the 1 % of
signoff's rebuilt check. A free output switch (1e12 ohm) now sits on the
outputs of cells with a clamped run (inv_1, buf_1, xnor3_1); its effect is
of the same size.

Not established: that a run settles within three doublings at a corner
not run here; the proof then fails rather than passes.

## Classify every run from the shipped function and prove it

Evidence, N1: 156 rows of 828 runs in 36 folders; every switch proof and
held proof of 144 rows PASS, none FAIL. The 12 rows of ebufn_8 TE_B read
NOT_MEASURED in both proofs: TE_B turns Z on and off, and Z's function
`(A)` does not depend on it, so it has no Miller-on or Miller-off run (its
runs are enable runs). Clamp currents over the 168 clamped runs: 60.1 uA
at the least at the end of a run (xnor3_1, ss_125C_1v60 extracted), at
most 20 pA at the start; the bound is 1 uA, and an open clamp carries at
most 1.8 pA.

Checked by hand (N3): tests/cases/miller_hand.spice, 2 fF to ground and
1 fF to an output that an ideal source of gain -1 drives: Miller on
4.00002 fF, output clamped 3.00101 fF, the part 1 fF and 25 %, both edges,
within 1 %.

## Where the Miller part is largest, and how it moves

Evidence, N1 (reports/miller.md):
- Largest: nand2_1 A rise at tt_025C_1v80 plain, 0.697 fF, 31.5 % of
  C_switch 2.210 fF (C_held 1.513 fF, with B low). nand2_1 and inv_1 carry
  the largest parts (inv_1 2.3 to 22.1 %, nand2_1 up to 31.5 %).
- At the hot corners it shrinks: the median ratio to tt_025C_1v80 over
  the rows with a positive part there is 0.62 (plain) and 0.60 (extracted)
  at ss_125C_1v60, 0.59 and 0.57 at ss_100C_1v60.
- The slow cells show almost none: xnor3_1 -0.03 to +0.08 % (C_held
  clamped), nand4b_2 -5.0 to +7.3 %, ebufn_8 A -2.7 to -0.2 % (C_held
  driver off, Z held). Their outputs have barely moved when the charge
  window closes: nand4b_2 B rise at tt_025C_1v80 plain, Y at 1.181 V of
  1.8 V, a part of 2.1 %; xnor3_1 A rise, X at 1.796 V.
- Negative parts (C_held above C_switch, up to -5.0 %, nand4b_2 D fall at
  ss_125C_1v60 plain) are measured values: a holding state can charge more
  of the stack inside the cell than the sensitising one.

Not established: the Miller part of a window other than method 1's
(slew_lower to slew_upper of the pin's own edge); a slower ramp would let
the output move within it.

## The planted fault

`tests/faults/side_inputs_non_sensitising.patch` runs a pin B's
capacitance in the first side state that holds the output instead of the
one that switches it (nand4b_2 B: A_N=0, C=D=1). signoff's faults check
(N2) built nand4b_2's run at tt_025C_1v80 plain in a copy and ran `vacap
miller` on it: "the command exited with 1 and printed 'pin B, rise edge:
no Miller-on run'", caught on B. The same run caught the other two
faults of the configuration, and sample_plain ended SIGNOFF PASS (faults
3 of 3, 42 s).
