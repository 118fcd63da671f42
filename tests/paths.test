# Timed paths against ngspice
source [file join [file dirname [info script]] common.tcl]

set inv [dict create sky130_fd_sc_hd__inv_1 [dict create inputs A outputs Y]]
set nand [dict create sky130_fd_sc_hd__nand2_1 [dict create inputs {A B} outputs Y]]

proc two_inverters {} {
  return [lindex [vacap::paths::read_report [vacap::read_text [case_file paths_two_inverters.rpt]]] 0]
}

# Build and run the two inverters
test paths-two-inverters-hand {two inverters: the built deck's arrival within 0.5 % of a hand-made deck's} -body {
  set dir [test_dir paths-two-inverters]
  vacap::cmd_netlist inv_1 -out [file join $dir inv_1.spice]
  set netlists [dict create sky130_fd_sc_hd__inv_1 [file join $dir inv_1.spice]]
  set netlist [vacap::paths::read_netlist [vacap::read_text [case_file paths_two_inverters.v]]]
  set corner [vacap::config::corner tt_025C_1v80]
  set facts [vacap::liberty::header_facts [vacap::liberty::read_header \
    [vacap::config::kit_file lib sky130_fd_sc_hd__tt_025C_1v80.lib]]]
  set path [two_inverters]
  set parts [vacap::paths::deck_parts $path $netlist $::inv $dir $netlists $corner $facts 0.005]
  lassign [vacap::paths::path_nodes $path] nodes edges
  set built [vacap::paths::run_path [file join $dir built] $parts "two inverters" $nodes $edges 1.80 ngspice]

  set hand_dir [file join $dir hand]
  file mkdir $hand_dir
  write_case $hand_dir hand.cir [string map [list MODELS [vacap::config::kit_file models] \
    NETLIST [file join $dir inv_1.spice]] [vacap::read_text [case_file paths_two_inverters.cir]]]
  set hand [vacap::ngspice_log::value [run_ngspice $hand_dir hand.cir] hand/arrival]
  puts "paths-two-inverters-hand: built [format %.3f [expr {$built * 1e12}]] ps, hand [format %.3f [expr {$hand * 1e12}]] ps"
  within_pct $built $hand 0.5
} -result 1

test paths-netlist-file-lacks-cell {a netlist file without the cell's subcircuit fails} -body {
  set netlist [vacap::paths::read_netlist [vacap::read_text [case_file paths_two_inverters.v]]]
  set netlists [dict create sky130_fd_sc_hd__inv_1 [case_file cap5f.spice]]
  set corner [vacap::config::corner tt_025C_1v80]
  set facts [vacap::liberty::header_facts [vacap::liberty::read_header \
    [vacap::config::kit_file lib sky130_fd_sc_hd__tt_025C_1v80.lib]]]
  catch {vacap::paths::deck_parts [two_inverters] $netlist $::inv . $netlists $corner $facts 0.005} message
  set message
} -match glob -result {*no subcircuit*sky130_fd_sc_hd__inv_1*}

# Compare with the bound
test paths-compare-above-inside {OpenSTA 9.9 % above ngspice passes} -body {
  lindex [vacap::paths::compare 1.099e-9 1e-9 10] 0
} -result PASS

test paths-compare-above-past {OpenSTA 10.1 % above ngspice fails} -body {
  lindex [vacap::paths::compare 1.101e-9 1e-9 10] 0
} -result FAIL

test paths-compare-below-inside {OpenSTA 9.9 % below ngspice passes} -body {
  lindex [vacap::paths::compare 0.901e-9 1e-9 10] 0
} -result PASS

test paths-compare-below-past {OpenSTA 10.1 % below ngspice fails} -body {
  lindex [vacap::paths::compare 0.899e-9 1e-9 10] 0
} -result FAIL

test paths-compare-no-arrival {a missing ngspice arrival fails} -body {
  vacap::paths::compare 1e-9 NOT_MEASURED 10
} -returnCodes error -match glob -result {no arrival*}

# Read the path report
test paths-report-two-inverters {the report's stages, edges, slew and arrival} -body {
  set path [two_inverters]
  list [dict get $path start] [dict get $path start_edge] [dict get $path input_slew] \
    [lmap stage [dict get $path stages] {list [dict get $stage instance] [dict get $stage in_edge] [dict get $stage out_edge]}] \
    [dict get $path end] [dict get $path end_edge] [dict get $path arrival]
} -result {a fall 0.100000 {{u1 fall rise} {u2 rise fall}} y fall 0.125196}

test paths-report-lacking-cell {a path through a cell that the library lacks fails} -body {
  set path [lindex [vacap::paths::read_report [vacap::read_text [case_file paths_lacking_cell.rpt]]] 0]
  vacap::paths::check_cells $path $::inv
} -returnCodes error -result {u2 is a sky130_fd_sc_hd__nor9_1, which the library lacks}

test paths-report-garbled {a garbled line fails with its number} -body {
  vacap::paths::read_report [vacap::read_text [case_file paths_garbled.rpt]]
} -returnCodes error -match glob -result {path report: line 12: *}

test paths-report-empty {a report with no path fails} -body {
  vacap::paths::read_report ""
} -returnCodes error -result {path report: no path}

test paths-report-cut {a report cut before its arrival line fails} -body {
  set text [vacap::read_text [case_file paths_two_inverters.rpt]]
  vacap::paths::read_report [string range $text 0 [string first "data arrival" $text]-50]
} -returnCodes error -result {path report: the last path has no arrival line}

test paths-no-sta {OpenSTA missing from PATH fails} -body {
  set dir [test_dir paths-no-sta]
  set saved $::env(PATH)
  set ::env(PATH) $dir
  set status [catch {vacap::paths::time_design x.lib x.v top 5 0.005 $dir} message]
  set ::env(PATH) $saved
  list $status $message
} -match glob -result {1 {OpenSTA: sta did not run*}}

# Read the mapped netlist
test paths-netlist-concatenated-assign {an assign of concatenated nets joins each pair} -body {
  set netlist [vacap::paths::read_netlist "module m(a, y);\n  input a;\n  output y;\n  wire c;\n  wire d;\n  assign { c, d } = { y, a };\nendmodule\n"]
  list [vacap::paths::net_name $netlist y] [vacap::paths::net_name $netlist a]
} -result {c d}

test paths-netlist-constant {an assign of a constant fails} -body {
  vacap::paths::read_netlist "module m(y);\n  output y;\n  assign y = 1'h0;\nendmodule\n"
} -returnCodes error -match glob -result {netlist: line 3 assigns logic or a constant*}

test paths-netlist-garbled {an unparsed line fails with its number} -body {
  vacap::paths::read_netlist "module m(y);\n  output y;\n  always @(posedge y) q <= 1;\nendmodule\n"
} -returnCodes error -match glob -result {netlist: line 3 not parsed*}

test paths-netlist-bus {a bus port gives one entry a bit} -body {
  dict keys [dict get [vacap::paths::read_netlist "module m(a);\n  input \[2:0\] a;\nendmodule\n"] ports]
} -result {{a[2]} {a[1]} {a[0]}}

# Choose side states
set stage_a [dict create instance u1 cell sky130_fd_sc_hd__nand2_1 in_pin A in_edge fall out_pin Y out_edge rise]

test paths-stage-state-rise {a stage takes the first state of its table, Y rising} -body {
  vacap::paths::stage_state $::nand [case_file paths_runs] $stage_a
} -result B:1

test paths-stage-state-fall {a stage takes the first state of its table, Y falling} -body {
  vacap::paths::stage_state $::nand [case_file paths_runs] [dict replace $stage_a in_edge rise out_edge fall]
} -result B:0

test paths-stage-state-no-table {a stage with no table of its sense fails} -body {
  vacap::paths::stage_state $::nand [case_file paths_runs] [dict replace $stage_a out_edge fall]
} -returnCodes error -match glob -result {*has no measured table of A to Y, positive_unate, fall}

test paths-load-state {a load pin is tied as its written capacitance of that edge} -body {
  list [vacap::paths::load_state $::nand [case_file paths_runs] sky130_fd_sc_hd__nand2_1 A rise] \
    [vacap::paths::load_state $::nand [case_file paths_runs] sky130_fd_sc_hd__nand2_1 A fall]
} -result {B:0 B:1}

test paths-meas-missing {a missing meas file fails} -body {
  vacap::paths::stage_state $::nand [case_file no_such_runs] $stage_a
} -returnCodes error -match glob -result {*no such file*}

test paths-meas-garbled {a garbled meas file fails} -body {
  set dir [test_dir paths-meas-garbled]
  file copy [case_file paths_runs/garbled] [file join $dir nand2_1]
  vacap::paths::stage_state $::nand $dir $stage_a
} -returnCodes error -match glob -result {*meas.tcl:*}

# Read ngspice's arrival
test paths-arrival {the endpoint's crossing less the start's} -body {
  set log [dict create cross/p0 1e-10 initial/p0 1.8 cross/p1 3.5e-10 initial/p1 0.01]
  format %.3e [vacap::paths::arrival $log {p0 p1} {fall rise} 1.8]
} -result 2.500e-10

test paths-arrival-off-rail {a node that starts 0.19 V off its rail (past 10 % of 1.8 V) fails} -body {
  set log [dict create cross/p0 1e-10 initial/p0 1.8 cross/p1 3.5e-10 initial/p1 0.19]
  vacap::paths::arrival $log {p0 p1} {fall rise} 1.8
} -returnCodes error -match glob -result {node p1 starts at 0.19 V*}

test paths-arrival-on-rail-edge {a node 0.17 V off its rail (inside 10 %) passes} -body {
  set log [dict create cross/p0 1e-10 initial/p0 1.8 cross/p1 3.5e-10 initial/p1 0.17]
  format %.3e [vacap::paths::arrival $log {p0 p1} {fall rise} 1.8]
} -result 2.500e-10

test paths-arrival-no-crossing {a node that never crosses fails} -body {
  set log [dict create cross/p0 1e-10 initial/p0 1.8 cross/p1 NOT_MEASURED initial/p1 0.0]
  vacap::paths::arrival $log {p0 p1} {fall rise} 1.8
} -returnCodes error -result {node p1 never crosses its threshold (rise)}

# Read the settings
test paths-config-missing-key {a setting that config/sta.tcl lacks fails} -body {
  vacap::config::sta no_such_setting
} -returnCodes error -result {config: sta.tcl sets no no_such_setting}

test paths-config-interp-variable {a variable of the reading interpreter is no setting} -body {
  vacap::config::sta tcl_version
} -returnCodes error -result {config: sta.tcl sets no tcl_version}

test paths-config-garbled {a garbled config/sta.tcl fails} -body {
  set dir [test_dir paths-config-garbled]
  foreach file {cells.tcl corners.tcl} {
    file copy [file join $::root config $file] $dir
  }
  write_case $dir sta.tcl "set path_count \{5\n"
  set status [catch {vacap::config::load $dir; vacap::config::sta path_count} message]
  vacap::config::load [file join $::root config]
  list $status [string match "config: sta.tcl:*" $message]
} -result {1 1}

cleanupTests
