# Yosys's map of a small design onto each vacap library: run record

What was run, what it measured, and what it does not establish.

## The runs

| run | what | where |
|---|---|---|
| M0 | Yosys 0.69: `read_verilog sta/map_small.v; synth -flatten -top map_small; abc -liberty` on samples/vacap_hd_plain_tt_025C_1v80.lib as committed at f6a9ff6, before the repair | 2026-12-20, this machine |
| M1 | `vacap map` on each of the six libraries of `make -j6 libraries` (both kinds, three corners), after the repair | 2026-12-20, this machine, the tree of this record's commit |

## Give each table shape its own template

Evidence, M0: every table named `vacap_delay_template`, whose index had 2
points, while the tables carry 7 to 12. ABC (Yosys exits 1):

    yosys-abc: .../abc/src/map/scl/sclLiberty.c:1255: int abc::Scl_LibertyScanTable(...):
      Assertion `!vIndex1 || Vec_FltSize(vIndex1) == Vec_FltSize(vInd1)' failed.
    ERROR: ABC failed with status 6

After (M1): liberty_write.tcl names each table's template by its shape
(`vacap_delay_9x12`; `vacap_delay_8` for a table on the slew axis alone,
three_state_disable), and the merge writes one `lu_table_template` a shape
named in the library, its index as long as the tables' (tests
`write-template-per-shape`, `write-template-unknown`). The written figures
did not change: the committed samples differ only in their templates.

## Map, prove and link sta/map_small.v with each library alone

Evidence, M1: `vacap map LIB` runs Yosys (`synth -flatten`, `abc -liberty
LIB`, `stat -liberty LIB`), then a second Yosys that proves the mapped
netlist equal to the design with each cell's logic from LIB's own
`function` (`read_liberty` without -lib, a miter, `sat -verify -prove
trigger 0`), then one OpenSTA run that reads LIB alone and links the
netlist. Each log is read line by line; a warning, a generic cell, a cell
the library lacks, an unparsed line or a proof without its SUCCESS line
fails, with the library's name.

| library | cells used | Yosys (map) | proof | OpenSTA link |
|---|---|---|---|---|
| vacap_hd_plain_tt_025C_1v80 | inv_1 16, nand2_1 32, xnor3_1 6 (54, area 315.3024) | 0.17 s | 0.04 s | 0.04 s |
| vacap_hd_plain_ss_100C_1v60 | the same | 0.18 s | 0.05 s | 0.03 s |
| vacap_hd_plain_ss_125C_1v60 | the same | 0.17 s | 0.04 s | 0.03 s |
| vacap_hd_extracted_tt_025C_1v80 | the same | 0.20 s | 0.03 s | 0.03 s |
| vacap_hd_extracted_ss_100C_1v60 | the same | 0.18 s | 0.05 s | 0.03 s |
| vacap_hd_extracted_ss_125C_1v60 | the same | 0.19 s | 0.03 s | 0.03 s |

Times are wall seconds of one run each on a machine that was running other
jobs. The proof can fail: proved against a copy of a library whose nand2_1
reads `!(A|B)`, the same netlist fails (test `map-proof-fails`).

A hang, found when `.ci/run` first ran the map: under `env -i` (TERM
unset, as in CI), Yosys 0.69's ABC waited for ever when TMPDIR was a
long path. With the same script and TERM unset, TMPDIR of 7 and 31
characters ran, one of 56 hung (20 s time-outs of this run); with
TERM=xterm all ran. `vacap map` gives each map its own TMPDIR made by
`mktemp -d /tmp/vacap-map.XXXXXX` (25 characters) and removes it after;
test `map-base-passes` under `env -i` passes. Why the length matters was
not found.

Not established:
- ABC picks inv_1, nand2_1 and xnor3_1 only, so the `function` of buf_1,
  nand4b_2 and ebufn_8 is not proved by this map.
- The OpenSTA step reads and links; it times nothing (the timed paths are
  `vacap:build:timed_paths`, not built).
- fa_1, once built, will stop the map as it stands: ABC warns of a
  multi-output cell (test `map-multi-output`, a made-up fa_1), and a
  library warning fails the map (signoff/pending, `vacap:cell:fa_1`).
