# The cells of the brief (vacap: architecture, section 3), by the kit's short
# names; the kit's prefix is added where a full name is needed.

set prefix sky130_fd_sc_hd__

# The first set, and the mapping base that lets Yosys map with a vacap
# library alone.
set first_set {mux4_2 fa_1 o2bb2ai_4 ebufn_8 xnor3_1 nand4b_2}
set mapping_base {inv_1 nand2_1 buf_1}

# The CI sample: a complex gate with an inverted input, a non-unate gate and
# a three-state driver, with the mapping base.
set ci_sample {inv_1 nand2_1 buf_1 nand4b_2 xnor3_1 ebufn_8}

# The cells the method builds now. The others of the brief stand on
# signoff/pending with their reason until their part is built.
set built {inv_1 nand2_1 buf_1 nand4b_2 xnor3_1}
