/* A prefixed load copy of mux4_2 alone, as vacap study-loads writes one,
   with the pin capacitances of study_meas_mux4_2.tcl (run P4). */
library ("vacap_hd_extracted_ss_100C_1v60_loads") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, "pf");
  default_max_transition : 1.5;
  voltage_map ("VPWR", 1.6);
  voltage_map ("VPB", 1.6);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  cell ("vacap_sky130_fd_sc_hd__mux4_2") {
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; }
    pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pin ("A0") { direction : "input"; capacitance : 0.00182397; rise_capacitance : 0.00188706; fall_capacitance : 0.00176089; max_transition : 1.5; }
    pin ("A1") { direction : "input"; capacitance : 0.00184958; rise_capacitance : 0.001913; fall_capacitance : 0.00178617; max_transition : 1.5; }
    pin ("A2") { direction : "input"; capacitance : 0.00188066; rise_capacitance : 0.0019443; fall_capacitance : 0.00181702; max_transition : 1.5; }
    pin ("A3") { direction : "input"; capacitance : 0.00190008; rise_capacitance : 0.00196311; fall_capacitance : 0.00183705; max_transition : 1.5; }
    pin ("S0") { direction : "input"; capacitance : 0.00638415; rise_capacitance : 0.00650458; fall_capacitance : 0.00626373; max_transition : 1.5; }
    pin ("S1") { direction : "input"; capacitance : 0.00351763; rise_capacitance : 0.00361375; fall_capacitance : 0.00342151; max_transition : 1.5; }
    pin ("X") { direction : "output"; function : "(A0&!S0&!S1) | (A1&S0&!S1) | (A2&!S0&S1) | (A3&S0&S1)"; }
  }
}
