# mux4_2 at ss_100C_1v60, extracted, as study_meas_mux4_2.tcl with pin S1 left out of pins
cell sky130_fd_sc_hd__mux4_2
corner {name ss_100C_1v60 section ss vdd 1.60 temp 100 header sky130_fd_sc_hd__ss_100C_1v60.lib shipped sky130_fd_sc_hd__ss_100C_1v60.lib}
kind extracted
facts {library sky130_fd_sc_hd__ss_100C_1v60 time_unit 1ns voltage_unit 1V current_unit 1mA capacitive_load_unit {1.0000000000 pf} input_threshold_pct_rise 50.000000000 input_threshold_pct_fall 50.000000000 output_threshold_pct_rise 50.000000000 output_threshold_pct_fall 50.000000000 slew_lower_threshold_pct_rise 20.000000000 slew_lower_threshold_pct_fall 20.000000000 slew_upper_threshold_pct_rise 80.00000000 slew_upper_threshold_pct_fall 80.00000000 slew_derate_from_library 1.0000000000 default_max_transition 1.5000000000 nom_process 1.0000000000 nom_temperature 100.00000000 nom_voltage 1.6000000000}
arcs {inputs {A0 A1 A2 A3 S0 S1} outputs X functions {X {(A0&!S0&!S1) | (A1&S0&!S1) | (A2&!S0&S1) | (A3&S0&S1)}}}
pins {A0 {rise_capacitance 0.0018870599999999999 fall_capacitance 0.00176089 capacitance 0.0018239749999999998} A1 {rise_capacitance 0.0019130000000000002 fall_capacitance 0.00178617 capacitance 0.001849585} A2 {rise_capacitance 0.0019443000000000002 fall_capacitance 0.0018170200000000001 capacitance 0.0018806600000000001} A3 {rise_capacitance 0.00196311 fall_capacitance 0.0018370500000000002 capacitance 0.0019000800000000002} S0 {rise_capacitance 0.006504579999999999 fall_capacitance 0.0062637299999999995 capacitance 0.006384154999999999}}
problems {}
