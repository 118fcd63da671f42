# The corners

# Each names its model section in libs.tech/combined/sky130.lib.spice, its
# supply and temperature, the shipped Liberty whose header vacap reads, and
# the shipped Liberty that findings compare with ("" where the kit ships
# none).

corner tt_025C_1v80 {
  section tt
  vdd 1.80
  temp 25
  header sky130_fd_sc_hd__tt_025C_1v80.lib
  shipped sky130_fd_sc_hd__tt_025C_1v80.lib
}

corner ss_100C_1v60 {
  section ss
  vdd 1.60
  temp 100
  header sky130_fd_sc_hd__ss_100C_1v60.lib
  shipped sky130_fd_sc_hd__ss_100C_1v60.lib
}

# The kit ships no 125 C Liberty: the header (units, thresholds, derate,
# max transition) is read from the ss_100C_1v60 file and the written
# Liberty says so in its comment.
corner ss_125C_1v60 {
  section ss
  vdd 1.60
  temp 125
  header sky130_fd_sc_hd__ss_100C_1v60.lib
  shipped ""
}

# The cold corner: the hot corners' ss models and supply at -40 C.
corner ss_n40C_1v60 {
  section ss
  vdd 1.60
  temp -40
  header sky130_fd_sc_hd__ss_n40C_1v60.lib
  shipped sky130_fd_sc_hd__ss_n40C_1v60.lib
}

# The process kit under $PDK_ROOT.
set kit sky130A

# Capacitance, method 1: the lower-to-upper threshold time of the ideal ramp
# that drives the pin, in ns.
set cap_slew 0.100
