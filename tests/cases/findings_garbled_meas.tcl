# A meas.tcl cut short in the middle of its pins (written here for
# tests/findings.test): not a Tcl dict.
cell sky130_fd_sc_hd__inv_1 corner {name tt_025C_1v80 section tt vdd 1.80 temp 25 header sky130_fd_sc_hd__tt_025C_1v80.lib shipped sky130_fd_sc_hd__tt_025C_1v80.lib} kind plain pins {A {rise_capacitance 0.00229897 rise_state - fall_capa
