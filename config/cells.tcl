# The cells of the brief (vacap: architecture, section 3), by the kit's short
# names; the kit's prefix is added where a full name is needed.

set prefix sky130_fd_sc_hd__

# The first set, and the mapping base that lets Yosys map with a vacap
# library alone.
set first_set {mux4_2 fa_1 o2bb2ai_4 ebufn_8 xnor3_1 nand4b_2}
set mapping_base {inv_1 nand2_1 buf_1}

# The CI sample: a complex gate with an inverted input, a non-unate gate,
# a three-state driver and the cell of the first set with the heaviest
# pins, with the mapping base.
set ci_sample {inv_1 nand2_1 buf_1 nand4b_2 xnor3_1 ebufn_8 o2bb2ai_4}

# The cells the method builds: the first set and the mapping base.
set built {inv_1 nand2_1 buf_1 nand4b_2 xnor3_1 ebufn_8 o2bb2ai_4 fa_1 mux4_2}

# Cells built but left out of the library of one netlist kind and corner,
# each {kind corner cell reason}: signoff's arcs check missed there. Each
# stands on signoff/pending as NAME:liberty:CELL/CORNER/present with its
# measured error (vacap:liberty:... where the corner is left out of every
# signing configuration); the merge fails where it does not.
set left_out {
  {extracted ss_100C_1v60 ebufn_8 "signoff arcs (run M5 of reports/run-extraction-once.md, the cell group written regardless of its methods): TE_B to Z three_state_enable between points, Z falling at slew 16.53 ps and load 2.812 fF: table 209.7 ps, ngspice 197.1 ps (+6.4 %, allowed 9.86 ps); Z rising at slew 87.8 ps and 2.812 fF: table 137.2 ps, ngspice 127.7 ps (+7.4 %, allowed 6.39 ps); the start of Z (doc/design_review.rst F7)"}
  {extracted ss_n40C_1v60 ebufn_8 "signoff arcs (run M5 of reports/run-extraction-once.md): TE_B to Z three_state_enable, Z rising, at slew 23.05 ps and load 3.77 fF: table 138 ps, signoff's ngspice 127.1 ps (+8.6 %, allowed 6.36 ps); the start of Z as at the hot corners (doc/design_review.rst F7)"}
  {extracted ss_125C_1v60 ebufn_8 "signoff arcs (run M5 of reports/run-extraction-once.md, the cell group written regardless of its methods): TE_B to Z three_state_enable, Z rising, between points (slew 16.53 ps, load 8.271 fF): table 123.5 ps, signoff's ngspice 115.9 ps (+6.6 %, allowed 5.79 ps); vacap starts Z held at 0 V from the DC solution, signoff pulls it there for about 1.5 ns (doc/design_review.rst F7)"}
}
