# The reading of a run into Liberty figures, and the Liberty writer.
source [file join [file dirname [info script]] common.tcl]

# A run folder of a two-input cell with no timing group: capacitances only.
proc cap_run { dir lines } {
  set arcs [dict create inputs {A B} outputs Y functions {Y {(!A) | (!B)}} \
    pins {A {states {B:0 B:1} switch {} hold {}} B {states {A:0 A:1} switch {} hold {}}} groups {}]
  set run [dict create cell made_up_2 corner [vacap::config::corner tt_025C_1v80] kind plain \
    header sky130_fd_sc_hd__tt_025C_1v80.lib facts {default_max_transition 1.5 slew_derate_from_library 1.0} \
    arcs $arcs]
  write_case $dir run.tcl "$run\n"
  write_case $dir vacap.log "[join $lines \n]\nvacap: transients = 8\n"
  return [vacap::liberty_write::measure $dir]
}

set full {
  "vacap: cap/A/rise/B:0 = 1.5e-15" "vacap: cap/A/rise/B:1 = 2.2e-15"
  "vacap: cap/A/fall/B:0 = 1.9e-15" "vacap: cap/A/fall/B:1 = 1.4e-15"
  "vacap: cap/B/rise/A:0 = 2.0e-15" "vacap: cap/B/rise/A:1 = 2.1e-15"
  "vacap: cap/B/fall/A:0 = 1.8e-15" "vacap: cap/B/fall/A:1 = 1.7e-15"
}

test write-cap-largest-and-mean {rise and fall: the largest over states, in either order; capacitance: their mean} -body {
  set meas [cap_run [test_dir write-cap] $full]
  set a [dict get $meas pins A]
  list [format %.4f [dict get $a rise_capacitance]] [dict get $a rise_state] \
    [format %.4f [dict get $a fall_capacitance]] [dict get $a fall_state] \
    [format %.5f [dict get $a capacitance]] [dict get $meas problems]
} -result {0.0022 B:1 0.0019 B:0 0.00205 {}}

test write-cap-not-measured {a side state NOT_MEASURED leaves the cell unwritten, never a smaller maximum} -body {
  set lines [lreplace $full 1 1 "vacap: cap/A/rise/B:1 = NOT_MEASURED"]
  set meas [cap_run [test_dir write-cap-nm] $lines]
  list [dict get $meas pins A rise_capacitance] [dict get $meas pins A capacitance] [dict get $meas problems]
} -result {NOT_MEASURED NOT_MEASURED {{capacitance of A, rise edge, side state B:1 NOT_MEASURED}}}

test write-cap-missing-line {a missing line reads NOT_MEASURED} -body {
  set meas [cap_run [test_dir write-cap-missing] [lrange $full 0 end-1]]
  dict get $meas problems
} -result {{capacitance of B, fall edge, side state A:1 NOT_MEASURED}}

test write-not-written {a cell with a problem is not written: CELL.missing holds the reasons} -body {
  set dir [test_dir write-not-written]
  set lines [lreplace $full 1 1 "vacap: cap/A/rise/B:1 = NOT_MEASURED"]
  set meas [cap_run $dir $lines]
  write_case $dir meas.tcl "$meas\n"
  # vacap liberty writes a cell only beside a corner proof that reads
  # PASS: a made-up record here.
  write_case $dir corner_proof.tcl [vacap::corner_proof::record_text [dict create \
    cell made_up_2 corner tt_025C_1v80 kind plain verdict PASS \
    checks {{name deck/temp expected 25 found 25 verdict PASS}}]]
  vacap::cmd_liberty [file join $dir meas.tcl] -out [file join $dir cells made_up_2.lib]
  list [file exists [file join $dir cells made_up_2.lib]] \
    [string trim [vacap::read_text [file join $dir cells made_up_2.missing]]]
} -output "*not written*" -match glob -result {0 {capacitance of A, rise edge, side state B:1 NOT_MEASURED}}

test write-cell-parses {a written cell group reads back: pins, capacitance and a table off its index} -body {
  set meas [dict create cell made_up_1 facts {default_max_transition 1.5} \
    arcs [dict create inputs A outputs Y functions {Y (!A)} \
            groups {{pin A output Y sense negative_unate states -}}] \
    pins {A {capacitance 0.002 rise_capacitance 0.0021 fall_capacitance 0.0019}} \
    max_capacitance {Y 0.15} \
    timing [list \
      [dict create pin A output Y sense negative_unate edge rise index_1 {0.01 1.5} index_2 {0.0005 0.15} \
         delay {{0.01 0.5} {0.2 0.9}} transition {{0.02 1.0} {0.3 1.4}}] \
      [dict create pin A output Y sense negative_unate edge fall index_1 {0.01 1.5} index_2 {0.0005 0.15} \
         delay {{0.011 0.51} {0.21 0.91}} transition {{0.021 1.01} {0.31 1.41}}]]]
  set text "library (x) \{\n[vacap::liberty_write::cell_text $meas 3.7536]\n\}\n"
  set cell [lindex [vacap::liberty::groups [lindex [vacap::liberty::parse $text] 0] cell] 0]
  set a [vacap::liberty::group $cell pin A]
  set y [vacap::liberty::group $cell pin Y]
  set timing [lindex [vacap::liberty::groups $y timing] 0]
  set rise [lindex [vacap::liberty::groups $timing cell_rise] 0]
  set fall_t [lindex [vacap::liberty::groups $timing fall_transition] 0]
  list [vacap::liberty::attr $a rise_capacitance] [vacap::liberty::attr $a fall_capacitance] \
    [vacap::liberty::attr $y max_capacitance] [vacap::liberty::cattr $rise index_1] \
    [vacap::liberty::cattr $fall_t values]
} -result {0.0021 0.0019 0.15 {{0.01, 1.5}} {{0.021, 1.01} {0.31, 1.41}}}

cleanupTests
