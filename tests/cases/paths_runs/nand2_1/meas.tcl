# Figures of a made-up nand2_1 for the side states of vacap paths: two
# tables of A to Y with their states in a chosen order, and the states of
# A's written capacitances.
cell sky130_fd_sc_hd__nand2_1
timing {
  {pin A output Y sense negative_unate edge rise states {B:1 B:0}}
  {pin A output Y sense negative_unate edge fall states {B:0 B:1}}
}
pins {
  A {rise_capacitance 0.0024 rise_state B:0 fall_capacitance 0.0022 fall_state B:1 capacitance 0.0023}
}
