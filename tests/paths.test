# Timed paths against ngspice
source [file join [file dirname [info script]] common.tcl]

set inv [dict create sky130_fd_sc_hd__inv_1 [dict create inputs A outputs Y]]
set nand [dict create sky130_fd_sc_hd__nand2_1 [dict create inputs {A B} outputs Y]]

proc two_inverters {} {
  return [lindex [vacap::paths::read_report [vacap::read_text [case_file paths_two_inverters.rpt]]] 0]
}

# The kit's inverter and the settings of its typical corner
proc inverter_setup { dir } {
  vacap::cmd_netlist inv_1 -out [file join $dir inv_1.spice]
  set netlists [dict create sky130_fd_sc_hd__inv_1 [file join $dir inv_1.spice]]
  set netlist [vacap::paths::read_netlist [vacap::read_text [case_file paths_two_inverters.v]]]
  set facts [vacap::liberty::header_facts [vacap::liberty::read_header \
    [vacap::config::kit_file lib sky130_fd_sc_hd__tt_025C_1v80.lib]]]
  return [dict create netlists $netlists netlist $netlist corner [vacap::config::corner tt_025C_1v80] facts $facts]
}

# Both paths of the two inverters, a to y and a to z, as OpenSTA times them
# with the kit's typical library
proc two_endpoints {} {
  return [vacap::paths::read_report [vacap::read_text [case_file paths_two_endpoints.rpt]]]
}

# The deck parts of path number at load pF
proc inverter_parts { setup number path load } {
  dict with setup {
    return [vacap::paths::deck_parts $number $path $netlist $::inv . $netlists $corner $facts $load]
  }
}

# A stand-in for ngspice that writes text as vacap.log and exits with status
proc fake_ngspice { text {status 0} } {
  return [list sh -c "printf '%s' '$text' > vacap.log; exit $status" fake_ngspice]
}

# Build and run the two inverters
test paths-two-inverters-hand {two inverters: the built deck's arrival within 0.5 % of a hand-made deck's} -body {
  set dir [test_dir paths-two-inverters]
  set setup [inverter_setup $dir]
  set parts [dict create 1 [inverter_parts $setup 1 [two_inverters] 0.005]]
  set outcomes [vacap::paths::run_deck [file join $dir built] "two inverters" [list [two_inverters]] $parts 1.80 ngspice]
  lassign [dict get $outcomes 1] kind built

  set hand_dir [file join $dir hand]
  file mkdir $hand_dir
  write_case $hand_dir hand.cir [string map [list MODELS [vacap::config::kit_file models] \
    NETLIST [file join $dir inv_1.spice]] [vacap::read_text [case_file paths_two_inverters.cir]]]
  set hand [vacap::ngspice_log::value [run_ngspice $hand_dir hand.cir] hand/arrival]
  puts "paths-two-inverters-hand: built [format %.3f [expr {$built * 1e12}]] ps, hand [format %.3f [expr {$hand * 1e12}]] ps"
  list $kind [within_pct $built $hand 0.5]
} -result {arrival 1}

# Run every path in one deck
test paths-one-deck-own-decks {each path's arrival in the one deck within 0.1 ps of its own deck's} -body {
  set dir [test_dir paths-one-deck-own-decks]
  set setup [inverter_setup $dir]
  set paths [two_endpoints]
  set parts [dict create]
  set k 0
  foreach path $paths {
    incr k
    dict set parts $k [inverter_parts $setup $k $path 0.005]
  }
  set both [vacap::paths::run_deck [file join $dir both] "both paths" $paths $parts 1.80 ngspice]
  set found {}
  foreach k {1 2} {
    set own [vacap::paths::run_deck [file join $dir own_$k] "path $k alone" $paths \
               [dict create $k [dict get $parts $k]] 1.80 ngspice]
    lassign [dict get $both $k] kind_both one_deck
    lassign [dict get $own $k] kind_own alone
    puts [format "paths-one-deck-own-decks: path %d, one deck %.4f ps, own deck %.4f ps" $k \
            [expr {$one_deck * 1e12}] [expr {$alone * 1e12}]]
    lappend found $kind_both $kind_own [expr {abs($one_deck - $alone) <= 0.1e-12}]
  }
  lappend found [file exists [file join $dir both cpu.txt]]
} -result {arrival arrival 1 arrival arrival 1 1}

test paths-one-deck-never-crosses {an endpoint that never crosses fails its own path, and the other path passes} -body {
  set dir [test_dir paths-one-deck-never-crosses]
  set setup [inverter_setup $dir]
  lassign [two_endpoints] first second

  # Load z with 1 uF, so that it stays near its start past the stop
  set parts [dict create 1 [inverter_parts $setup 1 $first 0.005] 2 [inverter_parts $setup 2 $second 1e6]]
  set outcomes [vacap::paths::run_deck $dir "z held" [list $first $second] $parts 1.80 ngspice]
  set one [vacap::paths::path_line 1 $first [dict get $outcomes 1] 10]
  set two [vacap::paths::path_line 2 $second [dict get $outcomes 2] 10]
  puts "paths-one-deck-never-crosses:\n[lindex $one 0]\n[lindex $two 0]"
  list [string match {  path 1 PASS a fall to y fall, 2 cells: OpenSTA 130.21 ps, ngspice *} [lindex $one 0]] [lindex $one 1] {*}$two
} -result {1 1 {  path 2 FAIL a fall to z fall, 2 cells: node p2_2 never crosses its threshold (fall)} 0}

test paths-one-deck-not-built {a path that cannot be built fails alone, and the other runs in the deck} -body {
  set dir [test_dir paths-one-deck-not-built]
  set setup [inverter_setup $dir]
  set lacking [lindex [vacap::paths::read_report [vacap::read_text [case_file paths_lacking_cell.rpt]]] 0]
  file mkdir [file join $dir path_1]
  dict with setup {
    lassign [vacap::paths::run_paths $dir two_inverters [list [lindex [two_endpoints] 0] $lacking] $netlist $::inv . \
               $netlists $corner $facts 0.005 10 ngspice] lines passed
  }
  puts "paths-one-deck-not-built:\n[join $lines \n]"
  set deck [vacap::read_text [file join $dir deck paths.cir]]
  list [string match {  path 1 PASS *} [lindex $lines 0]] [lindex $lines 1] $passed \
    [regexp {p1_2} $deck] [regexp {p2_} $deck] [lsort [glob -tails -directory $dir *]]
} -result {1 {  path 2 FAIL a fall to y fall, 2 cells: u2 is a sky130_fd_sc_hd__nor9_1, which the library lacks} 0 1 0 {deck inv_1.spice}}

test paths-deck-text {the deck holds every path apart, each start ramping at 20 ps, one tran to the latest stop} -body {
  set dir [test_dir paths-deck-text]
  set setup [inverter_setup $dir]
  lassign [two_endpoints] first second
  set later [dict replace $second arrival 0.5]
  set parts [dict create 1 [inverter_parts $setup 1 $first 0.005] 2 [inverter_parts $setup 2 $later 0.005]]
  set deck [vacap::paths::deck_text "two paths" $parts]
  list [regexp -all -line {^vstart[12] p[12]_0 0 pwl\(0 1.80 2e-11 1.80 } $deck] \
    [regexp -all -line {^\.lib } $deck] [regexp -all -line {^\.include } $deck] \
    [regexp -inline -line {^tran .*$} $deck] [regexp -line {^save v\(p1_0\) v\(p1_1\) v\(p1_2\) v\(p2_0\) v\(p2_1\) v\(p2_2\)$} $deck] \
    [regexp -inline -line {^xs2_2 .*$} $deck] [regexp -inline -line {^xl2_1_1 .*$} $deck] \
    [regexp -inline -line {^echo "vacap: deck/paths = .*$} $deck]
} -result {2 1 1 {{tran 1e-12 1.38667e-09 0 1e-12}} 1 {{xs2_2 p2_1 0 0 vpwr vpwr p2_2 sky130_fd_sc_hd__inv_1}} {{xl2_1_1 p2_1 0 0 vpwr vpwr xl2_1_1_y sky130_fd_sc_hd__inv_1}} {{echo "vacap: deck/paths = 2" >> vacap.log}}}

# Fail the deck's run
test paths-deck-garbled-line {a garbled vacap.log line fails the deck} -body {
  set dir [test_dir paths-deck-garbled-line]
  set setup [inverter_setup $dir]
  set parts [dict create 1 [inverter_parts $setup 1 [two_inverters] 0.005]]
  vacap::paths::run_deck $dir garbled [list [two_inverters]] $parts 1.80 \
    [fake_ngspice "vacap: cross/p1_0 = 1.03e-10\nvacap: cross/p1_1 = 2.1e-10 s\nvacap: deck/paths = 1\n"]
} -returnCodes error -match glob -result {ngspice_log: */paths-deck-garbled-line/vacap.log: line 2 does not parse: vacap: cross/p1_1 = 2.1e-10 s}

test paths-deck-missing-end {a vacap.log without its last line fails the deck} -body {
  set dir [test_dir paths-deck-missing-end]
  set setup [inverter_setup $dir]
  set parts [dict create 1 [inverter_parts $setup 1 [two_inverters] 0.005]]
  set lines {}
  foreach node {p1_0 p1_1 p1_2} level {1.8 0 1.8} time {1.03e-10 1.9e-10 2.3e-10} {
    lappend lines "vacap: cross/$node = $time" "vacap: initial/$node = $level"
  }
  vacap::paths::run_deck $dir cut [list [two_inverters]] $parts 1.80 [fake_ngspice "[join $lines \n]\n"]
} -returnCodes error -match glob -result {*/vacap.log does not end with deck/paths = 1, so */paths.cir did not finish}

test paths-deck-missing-crossing {a path whose crossing line is missing fails, the other path of the deck reads} -body {
  set dir [test_dir paths-deck-missing-crossing]
  set setup [inverter_setup $dir]
  set paths [two_endpoints]
  set parts [dict create 1 [inverter_parts $setup 1 [lindex $paths 0] 0.005] 2 [inverter_parts $setup 2 [lindex $paths 1] 0.005]]
  set lines {}
  foreach k {1 2} {
    foreach node "p${k}_0 p${k}_1 p${k}_2" level {1.8 0 1.8} time {1.03e-10 1.9e-10 2.3e-10} {
      if { $node ne "p2_1" } {
        lappend lines "vacap: cross/$node = $time"
      }
      lappend lines "vacap: initial/$node = $level"
    }
  }
  lappend lines "vacap: deck/paths = 2"
  set outcomes [vacap::paths::run_deck $dir cut $paths $parts 1.80 [fake_ngspice "[join $lines \n]\n"]]
  list [format %.3e [lindex [dict get $outcomes 1] 1]] [dict get $outcomes 2]
} -result {1.270e-10 {error {node p2_1 never crosses its threshold (rise)}}}

test paths-deck-ngspice-fails {ngspice that exits non-zero fails the deck, named} -body {
  set dir [test_dir paths-deck-ngspice-fails]
  set setup [inverter_setup $dir]
  set parts [dict create 1 [inverter_parts $setup 1 [two_inverters] 0.005]]
  vacap::paths::run_deck $dir fails [list [two_inverters]] $parts 1.80 [fake_ngspice "vacap: deck/paths = 1\n" 1]
} -returnCodes error -match glob -result {ngspice failed on */paths-deck-ngspice-fails/paths.cir: *}

test paths-deck-no-log {ngspice that writes no vacap.log fails the deck, named} -body {
  set dir [test_dir paths-deck-no-log]
  set setup [inverter_setup $dir]
  set parts [dict create 1 [inverter_parts $setup 1 [two_inverters] 0.005]]
  vacap::paths::run_deck $dir silent [list [two_inverters]] $parts 1.80 true
} -returnCodes error -match glob -result {ngspice wrote no vacap.log for */paths-deck-no-log/paths.cir *}

test paths-deck-no-gnu-time {a missing GNU time fails the deck} -body {
  set dir [test_dir paths-deck-no-gnu-time]
  set setup [inverter_setup $dir]
  set parts [dict create 1 [inverter_parts $setup 1 [two_inverters] 0.005]]
  set saved $vacap::paths::time_command
  set vacap::paths::time_command [file join $dir no_such_time]
  set status [catch {vacap::paths::run_deck $dir untimed [list [two_inverters]] $parts 1.80 ngspice} message]
  set vacap::paths::time_command $saved
  list $status $message
} -match glob -result {1 {GNU time (*/no_such_time) is missing, so the deck's CPU cannot be written}}

test paths-deck-cpu {the deck's cpu.txt reads as user, system and memory} -body {
  set dir [test_dir paths-deck-cpu]
  set setup [inverter_setup $dir]
  set parts [dict create 1 [inverter_parts $setup 1 [two_inverters] 0.005]]
  set lines {}
  foreach node {p1_0 p1_1 p1_2} level {1.8 0 1.8} time {1.03e-10 1.9e-10 2.3e-10} {
    lappend lines "vacap: cross/$node = $time" "vacap: initial/$node = $level"
  }
  lappend lines "vacap: deck/paths = 1"
  vacap::paths::run_deck $dir timed [list [two_inverters]] $parts 1.80 [fake_ngspice "[join $lines \n]\n"]
  llength [vacap::report::run_time $dir]
} -result 2

test paths-netlist-file-lacks-cell {a netlist file without the cell's subcircuit fails} -body {
  set netlist [vacap::paths::read_netlist [vacap::read_text [case_file paths_two_inverters.v]]]
  set netlists [dict create sky130_fd_sc_hd__inv_1 [case_file cap5f.spice]]
  set corner [vacap::config::corner tt_025C_1v80]
  set facts [vacap::liberty::header_facts [vacap::liberty::read_header \
    [vacap::config::kit_file lib sky130_fd_sc_hd__tt_025C_1v80.lib]]]
  catch {vacap::paths::deck_parts 1 [two_inverters] $netlist $::inv . $netlists $corner $facts 0.005} message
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
