# max_capacitance of sky130_fd_sc_hd__inv_1, written by vacap maxcap-record (lib/vacap/deck.tcl)
cell sky130_fd_sc_hd__inv_1
corner ss_100C_1v60
kind plain
max_capacitance {Y 0.103125}
arcs {maxcap/A/Y/negative_unate/fall/- 1.03125E-13 maxcap/A/Y/negative_unate/rise/- 2.25E-13}
