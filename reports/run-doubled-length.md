# The doubled-length fault: run record

The doubled-length fault plants one wrong transistor in the netlist that
vacap characterises. tests/faults/doubled_length.patch makes the
plain-netlist copier (lib/vacap/netlist.tcl) double the length of the first
device of nand4b_2 whose gate is pin B. That device is X2, a pfet of the
pull-up, 1 um wide, whose length goes from 0.15 um to 0.30 um. The kit's
SPICE is untouched, and signoff's sample_plain simulates the kit's own
netlist, so vacap's tables of pin B disagree with signoff's runs. This
record gives how far the device moves B's capacitance and arcs, and the
cost of the fault's build.

## The runs

| run | what | where | wall |
|---|---|---|---|
| F1 | a clean clone of the fault's first commit, with the plain tt_025C_1v80 runs, cell groups and CI sample library of run P4 of the run record of all nine cells copied in; the patch applied, then `make relib-nand4b2` pinned to one core; `vacap compare` of nand4b_2's cell group before and after; `signoff run signoff/sample_plain.toml --only arcs` on the patched library | 2026-12-21, /work/fx, one core, beside a CI run and a main job | build 2 min 14 s, signoff 18 s |
| F2 | a clean clone with the fault in signoff/sample_plain.toml and all of P4's build copied in; `signoff run signoff/sample_plain.toml --only faults -v` | 2026-12-21, /work/fy, two cores, beside a CI run and a main job | 5 min 28 s |
| C2 | `.ci/run` on a clean clone of 2a2d5d1 (the fault and the review table merged) under `env -i` with PATH and PDK_ROOT only, pinned to two cores (`taskset -c 0,1`), ../shared beside it | 2026-12-21, beside P9 of the run record of the STA study for its first 28 minutes | 49 min 33 s |
| C3 | `.ci/run` on a clean clone of 3a91e4f, as C2 | 2026-12-21 | 51 min 56 s |

## What the doubled device moves

B's written capacitances (F1):

| quantity | clean fF | fault fF | change |
|---|---|---|---|
| rise_capacitance | 3.743 | 4.691 | +25.3 % |
| fall_capacitance | 3.263 | 3.524 | +8.0 % |
| capacitance | 3.503 | 4.107 | +17.3 % |

B to Y rising, the edge that X2 drives, moves at every entry of both
tables: cell_rise by +17.5 to +34.3 % and rise_transition by +7.9 to
+31.7 % over their 49 entries. The falling tables of B gained one index
point in refinement (8 by 10 to 8 by 11), so `vacap compare` does not set
their entries side by side; signoff passes them (below). No figure of
A_N, C or D moved by more than 0.1 % or 0.1 ps.

signoff's arcs check of the patched library (F1) passed 156 of 160 items.
The four that failed are all B to Y rising:

| item | table ps | ngspice ps | difference | allowed ps |
|---|---|---|---|---|
| delay/B-Y/rise, slew 10 ps, load 215.6 fF | 1096 | 825.5 | +32.8 % | 41.3 |
| slew/B-Y/rise, same point | 1491 | 1154 | +29.2 % | 57.7 |
| delay/B-Y/rise/between, slew 466.5 ps, load 147 fF | 985 | 785.5 | +25.4 % | 39.3 |
| slew/B-Y/rise/between, same point | 1027 | 793.7 | +29.5 % | 39.7 |

The fault's entry in signoff/sample_plain.toml names the first of them,
`arcs:sky130_fd_sc_hd__nand4b_2/tt_025C_1v80/delay/B-Y/rise`.

## The fault's build

The patch edits lib/vacap/netlist.tcl, on which every deck depends, so a
build through the library's rule would run every cell again. `make
relib-nand4b2` names nand4b_2's own runs by path instead: its plain
netlist, the max_capacitance run and its record, the capacitance run and
its driver-off proof, one tables run a pin, the gather step, `vacap
liberty`, and a merge of the CI sample's plain library from the cell groups
already written. Test `make-fault-doubled-length-own-cell` runs `make -n
relib-nand4b2` in a patched copy and fails if it names a run of another
cell; test `make-fault-doubled-length-netlist` checks that the patch
applies to a clean copy and changes exactly X2's line. In F1 the build
took 2 min 14 s on one core (1 min 51 s of user CPU).

## signoff's faults check

In F2 the faults check of sample_plain passed 5 of 5 in 326 s on two
cores. doubled_length was caught by the named item: "the table gives
1096 ps at slew 10 ps (a straight ramp), load 215.6 fF; ngspice 825.5 ps
(+32.8%, allowed 41.3 ps) from A_N=0 B=1 C=1 D=1", the same figures as F1.
The clean build passes the item: P4's sample_plain arcs passed 160 of 160
(the run record of all nine cells).

## CI

C2 was green in 49 min 33 s (`make test` 2,972 s): "547 passed, 1 failed",
the failure the listed miss grid-screen-interior-slower. Its tests ran
make-fault-doubled-length-own-cell and make-fault-doubled-length-netlist
and the 26 tests of the review table. sample_plain ended SIGNOFF PASS with
faults 5 of 5 in 188 s, doubled_length among them. The check passes a
fault only where its named item fails with the fault in; the run printed
no items, which F2 did with -v. sample_extracted ended SIGNOFF OPEN on its pending rows.

C3, the same on a clean clone of 3a91e4f (config::sta takes only the
variables that config/sta.tcl sets), was green in 51 min 56 s: "548 passed,
1 failed", the same listed miss, sample_plain SIGNOFF PASS with faults 5 of
5 in 153 s, and sample_extracted SIGNOFF OPEN. It ran alone on its two
cores, with the other six idle but for a few short checks.

## What this evidence does not establish

- One device of one pin was doubled. A wrong device elsewhere in a cell,
  or a smaller error, may move no arc past 5 % and 2 ps. The fall tables of
  B moved by less than that here, as signoff's pass of them shows.
- The extracted netlists come from Magic, not from this copier, so the
  fault says nothing of a wrong device in an extracted netlist.
