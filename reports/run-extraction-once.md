# Each capacitor of the layout once: run record

This record covers the mended extraction. Everything ran on this machine on
2026-12-22.

## E0, the new test on the earlier netlists

tests/extract_capacitance.test compares every net but the substrate of each
built cell's extracted netlist with Magic's capacitance-only extraction (the
.ext of `extract all`), within 1 %. On the netlists as extracted before the
mend, all nine cells failed, e.g. inv_1 Y 681.69 aF against 388.90 aF and
fa_1 B 4702.38 aF against 2665.21 aF. After the mend the worst net is
0.88 % (ebufn_8's a_407_309) and 0.08 % or less in the other eight cells.

## M3, `make -j8 all` from an empty build/

- The first pass stopped at sample_extracted's `rebuilt` check, because the
  committed samples were built on the earlier netlists. The samples were
  copied from this build and the job resumed.
- Kit medians, extracted: ss_100C_1v60 9.2655 % of 6,922 entries with
  ebufn_8 (hd_extracted, passes 10 %), tt_025C_1v80 12.888 % of 7,304
  (scratch configuration, misses), the CI sample's ss_100C_1v60 10.235 % of
  3,528 (scratch configuration, misses).
- ebufn_8 at extracted ss_n40C_1v60 now passes its own refinement, but
  signoff arcs missed TE_B to Z three_state_enable, Z rising (table 138 ps,
  ngspice 127.1 ps, +8.6 %). It is left out, and hd_extracted is then
  SIGNOFF OPEN with arcs 840 of 840.
- ebufn_8's two methods still disagree on Z falling with A high at
  tt_025C_1v80 (+5.54 %), ss_100C_1v60 (+6.43 %) and ss_125C_1v60 (+6.41 %).
- sample_plain SIGNOFF PASS, sample_extracted and hd_plain SIGNOFF OPEN.

## What this does not establish

The histograms and the Miller report were not rebuilt, so the committed
ones still come from the earlier netlists. The signoff arcs figures of
ebufn_8 at the hot corners were not run again. No CI run was made on this
state.
