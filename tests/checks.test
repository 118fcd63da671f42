# The project's own checks: max_capacitance against a direct run, the
# pending list, the merge of a library with a cell left out, and the kit's
# name.
source [file join [file dirname [info script]] common.tcl]

test maxcap-verdict-inside {a transition 0.99 % past max_transition passes} -body {
  lindex [vacap::maxcap_check::verdict {a 1.51485} 1.5] 0
} -result PASS

test maxcap-verdict-past {a transition 1.01 % past max_transition fails} -body {
  lindex [vacap::maxcap_check::verdict {a 1.51515} 1.5] 0
} -result FAIL

test maxcap-verdict-short {a transition 1.01 % short of max_transition fails: the load is not the limit} -body {
  lindex [vacap::maxcap_check::verdict {a 1.48485} 1.5] 0
} -result FAIL

test maxcap-verdict-slowest-first {the slowest arc is judged: slow one first} -body {
  lrange [vacap::maxcap_check::verdict {a 1.6 b 1.5} 1.5] 0 1
} -result {FAIL a}

test maxcap-verdict-slowest-second {the slowest arc is judged: slow one second} -body {
  lrange [vacap::maxcap_check::verdict {a 1.5 b 1.6} 1.5] 0 1
} -result {FAIL b}

test maxcap-verdict-not-measured {an arc NOT_MEASURED fails, never passes} -body {
  vacap::maxcap_check::verdict {a 1.5 b NOT_MEASURED} 1.5
} -result {FAIL b NOT_MEASURED NOT_MEASURED}

test maxcap-verdict-empty {an output with no arc fails} -body {
  lindex [vacap::maxcap_check::verdict {} 1.5] 0
} -result FAIL

test pending-parse-garbled {a row without a reason fails} -body {
  vacap::pending::parse "vacap:build:findings\n"
} -returnCodes error -result {pending: pending: line 1 has a key and no reason: vacap:build:findings}

test pending-accuracy-reference {a missed kit median can't be pending} -body {
  llength [vacap::pending::accuracy_rows [vacap::pending::parse \
    "hd_plain:reference:ss_100C_1v60/plain 29.8 %, at most 25\n"]]
} -result 1

test pending-accuracy-arcs {a missed delay between points can't be pending} -body {
  llength [vacap::pending::accuracy_rows [vacap::pending::parse \
    "sample_plain:arcs:sky130_fd_sc_hd__xnor3_1/tt_025C_1v80/slew/C-X~neg/rise/between 9.8 %\n"]]
} -result 1

test pending-accuracy-timed {a timed-path miss can't be pending} -body {
  llength [vacap::pending::accuracy_rows [vacap::pending::parse \
    "vacap:miss:timed_paths_map_small 12 %, at most 10\n"]]
} -result 1

test pending-accuracy-timed-build {the timed paths, built, can't be pending as not built} -body {
  llength [vacap::pending::accuracy_rows [vacap::pending::parse \
    "vacap:build:timed_paths not built yet\n"]]
} -result 1

test pending-accuracy-paths {a row under the gate's own name can't be pending} -body {
  llength [vacap::pending::accuracy_rows [vacap::pending::parse \
    "vacap:paths:extracted/ss_125C_1v60 path 2 -10.4 %\n"]]
} -result 1

test pending-present-allowed {a corner left out for its median stands as /present} -body {
  llength [vacap::pending::accuracy_rows [vacap::pending::parse \
    "hd_plain:liberty:ss_100C_1v60/present kit median 29.8 %, at most 25\n"]]
} -result 0

test merge-left-out-unlisted {a cell left out and not on the pending list fails the merge} -body {
  set dir [test_dir merge-left-out]
  set pending [write_case $dir pending "vacap:build:findings not built yet\n"]
  vacap::liberty_write::check_listed $pending plain tt_025C_1v80 {nand4b_2 {table D: miss}}
} -returnCodes error -match glob -result {merge: left out of the plain tt_025C_1v80 library and not on */pending: nand4b_2}

test merge-left-out-listed {a cell left out and listed passes the merge} -body {
  set dir [test_dir merge-left-out-listed]
  set pending [write_case $dir pending \
    "sample_plain:liberty:sky130_fd_sc_hd__nand4b_2/tt_025C_1v80/present table D misses 9 %\n"]
  vacap::liberty_write::check_listed $pending plain tt_025C_1v80 {nand4b_2 {table D: miss}}
} -result {} -output {vacap: nand4b_2 left out of the plain tt_025C_1v80 library:
  table D: miss
}

test config-nokit {a kit that is not on this machine fails with its name} -body {
  set dir [test_dir config-nokit]
  file copy [file join $::root config cells.tcl] $dir
  set text [vacap::read_text [file join $::root config corners.tcl]]
  regsub -line {^set kit .*$} $text {set kit nokit} text
  write_case $dir corners.tcl $text
  vacap::config::load $dir
  vacap::config::kit_file lib sky130_fd_sc_hd__tt_025C_1v80.lib
} -cleanup {
  vacap::config::load [file join $::root config]
} -returnCodes error -match glob -result {config: no kit nokit under PDK_ROOT (*)}

test config-left-out-garbled {a left_out entry without its reason fails the load} -body {
  set dir [test_dir config-left-out-garbled]
  file copy [file join $::root config corners.tcl] $dir
  set text [vacap::read_text [file join $::root config cells.tcl]]
  append text "\nset left_out {{extracted ss_125C_1v60 ebufn_8}}\n"
  write_case $dir cells.tcl $text
  vacap::config::load $dir
} -cleanup {
  vacap::config::load [file join $::root config]
} -returnCodes error -result {config: left_out entry is not {kind corner cell reason}: extracted ss_125C_1v60 ebufn_8}

test deck-fill-longest-first {a placeholder inside a longer one is left alone} -body {
  vacap::deck::fill {EDGE OUTEDGE RAMP RAMP_PER_NS} {EDGE rise OUTEDGE fall RAMP 1 RAMP_PER_NS 2}
} -result {rise fall 1 2}

# One cell group alone, as vacap liberty writes it, and a library.
proc write_cell_group { dir name } {
  set lib [vacap::read_text [case_file map_base.lib]]
  set start [string first {cell ("sky130_fd_sc_hd__inv_1")} $lib]
  set end [string first {cell ("sky130_fd_sc_hd__nand2_1")} $lib]
  write_case $dir $name [string range $lib $start [expr {$end - 1}]]
  return [file join $dir $name]
}

test maxcap-cell-group {a cell group alone is read as its one cell, and each pin of a cell has a folder of its own} -body {
  set dir [test_dir maxcap-cell-group]
  set path [write_cell_group $dir inv_1.lib]
  list [llength [vacap::maxcap_check::cell_groups $path]] \
    [llength [vacap::maxcap_check::cell_groups [case_file map_base.lib]]] \
    [vacap::maxcap_check::folder base plain tt_025C_1v80 sky130_fd_sc_hd__inv_1 A] \
    [vacap::maxcap_check::folder base plain tt_025C_1v80 sky130_fd_sc_hd__nand2_1 B]
} -result {1 3 base/plain/tt_025C_1v80/inv_1/pin_A base/plain/tt_025C_1v80/nand2_1/pin_B}

test maxcap-left-out {a cell that vacap liberty left out is named with its reason and not checked} -body {
  set dir [test_dir maxcap-left-out]
  write_case $dir ebufn_8.missing "two methods disagree: made up for this test\n"
  vacap::cmd_maxcap_check -lib extracted:tt_025C_1v80:[file join $dir ebufn_8.lib] -dir $dir
} -output "vacap maxcap-check, extracted tt_025C_1v80: ebufn_8 not written, nothing to check (*/maxcap-left-out/ebufn_8.missing: two methods disagree: made up for this test)\n" -match glob

test maxcap-neither {a cell with neither its group nor a .missing file fails} -body {
  set dir [test_dir maxcap-neither]
  vacap::cmd_maxcap_check -lib plain:tt_025C_1v80:[file join $dir nokit_1.lib] -dir $dir
} -returnCodes error -match glob -result "vacap: no such file */maxcap-neither/nokit_1.lib"

test maxcap-two-cell-groups {a file of two bare cell groups fails} -body {
  set dir [test_dir maxcap-two-cell-groups]
  set one [vacap::read_text [write_cell_group $dir inv_1.lib]]
  write_case $dir two.lib "$one\n$one"
  vacap::maxcap_check::cell_groups [file join $dir two.lib]
} -returnCodes error -match glob -result "maxcap-check: */two.lib is neither one library group nor one cell group"

test maxcap-left-out-pin-judge {a cell left out prints its line for a pin run and for the verdict, and checks nothing} -body {
  set dir [test_dir maxcap-left-out-pin-judge]
  write_case $dir ebufn_8.missing "two methods disagree: made up for this test\n"
  vacap::cmd_maxcap_check -lib extracted:tt_025C_1v80:[file join $dir ebufn_8.lib] -dir $dir -pin A
  vacap::cmd_maxcap_check -lib extracted:tt_025C_1v80:[file join $dir ebufn_8.lib] -dir $dir -judge
  glob -nocomplain -directory $dir *
} -match glob -output "*ebufn_8 not written, nothing to check*\n*ebufn_8 not written, nothing to check*\n" -result "*/ebufn_8.missing"

test maxcap-pins-three-state {the ramped pins leave out a three-state enable, and a run of that pin fails} -body {
  set dir [test_dir maxcap-pins-three-state]
  set netlist [file join $dir ebufn_8.spice]
  vacap::cmd_netlist ebufn_8 -out $netlist
  set arcs [vacap::arcs::for_cell sky130_fd_sc_hd__ebufn_8]
  set pins [vacap::maxcap_check::ramped_pins $arcs]
  set cells [dict create sky130_fd_sc_hd__ebufn_8 [dict create arcs $arcs netlist $netlist max_capacitance {Z 0.5}]]
  list $pins [catch {vacap::maxcap_check::deck plain tt_025C_1v80 $cells TE_B} message] $message
} -result {A 1 {maxcap-check: no arc of ebufn_8 ramps input pin TE_B}}

test maxcap-pin-option-pairs {-pin and -judge together, or -pins beside -lib, fail with the usage} -body {
  list [catch {vacap::cmd_maxcap_check -lib plain:tt_025C_1v80:x.lib -pin A -judge} one] $one \
    [catch {vacap::cmd_maxcap_check -lib plain:tt_025C_1v80:x.lib -pins nand2_1} two] [string match usage:* $two]
} -match glob -result {1 {usage: vacap maxcap-check *} 1 1}

# A copy of nand2_1's cell group in dir with its netlist and arcs beside it
# under build/, where maxcap-check reads them. The test then runs from dir
# and goes back to the root in its cleanup.
proc maxcap_nand2_dir { name } {
  set dir [test_dir $name]
  file copy [case_file maxcap_nand2_1.lib] [file join $dir nand2_1.lib]
  cd $dir
  vacap::cmd_netlist nand2_1 -out [file join build netlists plain sky130_fd_sc_hd__nand2_1.spice]
  vacap::cmd_arcs nand2_1 -out [file join build arcs nand2_1.tcl]
  return $dir
}

# One pin's folder as its run would leave it: the deck, and every arc of
# the pin at one transition in ns.
proc write_pin_run { base cells pin ns } {
  set cell [lindex [dict keys $cells] 0]
  set entry [dict get $cells $cell]
  set dir [vacap::maxcap_check::folder $base plain tt_025C_1v80 $cell $pin]
  lassign [vacap::maxcap_check::deck plain tt_025C_1v80 $cells $pin] text facts
  file mkdir $dir
  write_case $dir check.cir $text
  set seconds [expr {$ns * 1e-9 * [dict get $facts slew_derate_from_library]}]
  set lines {}
  foreach group [dict get $entry arcs groups] {
    if { [dict get $group pin] ne $pin } {
      continue
    }
    foreach edge {rise fall} {
      foreach state [dict get $group states] {
        lappend lines "vacap: nand2_1/[dict get $group output]/[vacap::grid::table_id $group $edge]/$state = $seconds"
      }
    }
  }
  write_case $dir vacap.log "[join $lines \n]\n"
  return $dir
}

# nand2_1 (4 instances) is a small cell, checked by one deck. These cases
# split it by pin, with the threshold at 0, so that two pins' logs meet
# in one verdict; the threshold is set back after them.
set ::split_instances $vacap::maxcap_check::split_instances
set vacap::maxcap_check::split_instances 0

test maxcap-judge-greater-second {over two pins' logs the slower pin is judged: the second pin slower} -body {
  set dir [maxcap_nand2_dir maxcap-judge-greater-second]
  set cells [vacap::maxcap_check::library_cells plain nand2_1.lib]
  write_pin_run checks $cells A 1.49
  write_pin_run checks $cells B 1.505
  vacap::cmd_maxcap_check -lib plain:tt_025C_1v80:nand2_1.lib -dir checks -judge
} -cleanup {
  cd $::root
} -match glob -output "*PASS nand2_1 Y: max_capacitance 0.139063 pF, slowest transition 1.505 ns (B/Y/negative_unate/*) against max_transition 1.5 ns, 0.3333 % (bound 1.0 %)\n"

test maxcap-judge-greater-first {over two pins' logs the slower pin is judged: the first pin slower} -body {
  set dir [maxcap_nand2_dir maxcap-judge-greater-first]
  set cells [vacap::maxcap_check::library_cells plain nand2_1.lib]
  write_pin_run checks $cells A 1.505
  write_pin_run checks $cells B 1.49
  vacap::cmd_maxcap_check -lib plain:tt_025C_1v80:nand2_1.lib -dir checks -judge
} -cleanup {
  cd $::root
} -match glob -output "*PASS nand2_1 Y: max_capacitance 0.139063 pF, slowest transition 1.505 ns (A/Y/negative_unate/*) against max_transition 1.5 ns, 0.3333 % (bound 1.0 %)\n"

test maxcap-judge-fail-either-pin {one pin past the bound fails the output whichever pin it is} -body {
  set dir [maxcap_nand2_dir maxcap-judge-fail-either-pin]
  set cells [vacap::maxcap_check::library_cells plain nand2_1.lib]
  write_pin_run checks $cells A 1.49
  write_pin_run checks $cells B 1.516
  list [catch {vacap::cmd_maxcap_check -lib plain:tt_025C_1v80:nand2_1.lib -dir checks -judge} message] $message
} -cleanup {
  cd $::root
} -match glob -output "*FAIL nand2_1 Y: * 1.516 ns (B/Y/*" -result {1 {maxcap-check: 1 outputs fail}}

test maxcap-judge-missing-pin {a pin's folder that is missing fails the verdict, naming it} -body {
  set dir [maxcap_nand2_dir maxcap-judge-missing-pin]
  set cells [vacap::maxcap_check::library_cells plain nand2_1.lib]
  write_pin_run checks $cells A 1.5
  vacap::cmd_maxcap_check -lib plain:tt_025C_1v80:nand2_1.lib -dir checks -judge
} -cleanup {
  cd $::root
} -returnCodes error -result {maxcap-check: no run of nand2_1 pin B: no folder checks/plain/tt_025C_1v80/nand2_1/pin_B}

test maxcap-judge-missing-log {a pin's folder without its log fails the verdict, naming the file} -body {
  set dir [maxcap_nand2_dir maxcap-judge-missing-log]
  set cells [vacap::maxcap_check::library_cells plain nand2_1.lib]
  write_pin_run checks $cells A 1.5
  file delete [file join [write_pin_run checks $cells B 1.5] vacap.log]
  vacap::cmd_maxcap_check -lib plain:tt_025C_1v80:nand2_1.lib -dir checks -judge
} -cleanup {
  cd $::root
} -returnCodes error -result {vacap: no such file checks/plain/tt_025C_1v80/nand2_1/pin_B/vacap.log}

test maxcap-judge-garbled-log {a garbled line of a pin's log fails the verdict, naming the file} -body {
  set dir [maxcap_nand2_dir maxcap-judge-garbled-log]
  set cells [vacap::maxcap_check::library_cells plain nand2_1.lib]
  write_pin_run checks $cells A 1.5
  set pin [write_pin_run checks $cells B 1.5]
  set f [open [file join $pin vacap.log] a]
  puts $f "vacap: nand2_1/Y/B/Y/negative_unate/rise/A:1 1.2e-9"
  close $f
  vacap::cmd_maxcap_check -lib plain:tt_025C_1v80:nand2_1.lib -dir checks -judge
} -cleanup {
  cd $::root
} -returnCodes error -result {ngspice_log: checks/plain/tt_025C_1v80/nand2_1/pin_B/vacap.log: line 3 does not parse: vacap: nand2_1/Y/B/Y/negative_unate/rise/A:1 1.2e-9}

test maxcap-judge-short-log {a pin's log that lacks an arc fails that output, never passes} -body {
  set dir [maxcap_nand2_dir maxcap-judge-short-log]
  set cells [vacap::maxcap_check::library_cells plain nand2_1.lib]
  write_pin_run checks $cells A 1.5
  set pin [write_pin_run checks $cells B 1.5]
  set lines [split [string trim [vacap::read_text [file join $pin vacap.log]]] \n]
  write_case $pin vacap.log "[lindex $lines 0]\n"
  list [catch {vacap::cmd_maxcap_check -lib plain:tt_025C_1v80:nand2_1.lib -dir checks -judge} message] $message
} -cleanup {
  cd $::root
} -match glob -output "*FAIL nand2_1 Y: max_capacitance 0.139063 pF, slowest transition NOT_MEASURED ns*" -result {1 {maxcap-check: 1 outputs fail}}

test maxcap-judge-other-deck {a pin's run of another max_capacitance fails the verdict, naming its deck} -body {
  set dir [maxcap_nand2_dir maxcap-judge-other-deck]
  set cells [vacap::maxcap_check::library_cells plain nand2_1.lib]
  write_pin_run checks $cells A 1.5
  dict set cells sky130_fd_sc_hd__nand2_1 max_capacitance Y 0.14
  write_pin_run checks $cells B 1.5
  vacap::cmd_maxcap_check -lib plain:tt_025C_1v80:nand2_1.lib -dir checks -judge
} -cleanup {
  cd $::root
} -returnCodes error -result {maxcap-check: checks/plain/tt_025C_1v80/nand2_1/pin_B/check.cir is not the deck that plain tt_025C_1v80 nand2_1 gives for pin B; run that pin again}

set vacap::maxcap_check::split_instances $::split_instances

# A cell's runs: one deck at the threshold's count of instances, one a
# ramped pin just past it
proc parts_of { counts } {
  set groups {}
  set k 0
  foreach count $counts {
    set states [lrepeat $count -]
    lappend groups [dict create pin P[incr k] output Y sense negative_unate states $states]
  }
  vacap::maxcap_check::parts [dict create groups $groups]
}

test maxcap-parts-at-threshold {a cell of exactly 16 instances runs one deck} -body {
  parts_of {4 4}
} -result all

test maxcap-parts-past-threshold {a cell of 18 instances, the next count past 16, runs a deck for each ramped pin} -body {
  parts_of {4 5}
} -result {P1 P2}

test maxcap-parts-cells {of the built cells, xnor3_1, o2bb2ai_4, fa_1 and mux4_2 split by pin} -body {
  lmap cell {inv_1 nand2_1 buf_1 nand4b_2 xnor3_1 ebufn_8 o2bb2ai_4 fa_1 mux4_2} {
    list $cell [vacap::maxcap_check::parts [vacap::arcs::for_cell [vacap::config::full_name $cell]]]
  }
} -result {{inv_1 all} {nand2_1 all} {buf_1 all} {nand4b_2 all} {xnor3_1 {A B C}} {ebufn_8 all} {o2bb2ai_4 {A1_N A2_N B1 B2}} {fa_1 {A B CIN}} {mux4_2 {A0 A1 A2 A3 S0 S1}}}

test maxcap-no-time {a pin run without its timer fails before ngspice} -body {
  set dir [maxcap_nand2_dir maxcap-no-time]
  set vacap::maxcap_check::time_command [file join $dir no_time]
  vacap::cmd_maxcap_check -lib plain:tt_025C_1v80:nand2_1.lib -dir checks -pin A
} -cleanup {
  set vacap::maxcap_check::time_command /usr/bin/time
  cd $::root
} -returnCodes error -match glob -result {maxcap-check: GNU time (*/maxcap-no-time/no_time) is missing, so the run's CPU cannot be written}

test maxcap-no-ngspice {a pin run whose ngspice command cannot start fails} -body {
  set dir [maxcap_nand2_dir maxcap-no-ngspice]
  vacap::cmd_maxcap_check -lib plain:tt_025C_1v80:nand2_1.lib -dir checks -pin A -ngspice [file join $dir no_ngspice]
} -cleanup {
  cd $::root
} -returnCodes error -match glob -result {maxcap-check: ngspice failed on checks/plain/tt_025C_1v80/nand2_1/pin_A/check.cir: *}

# Every transition of nand2_1 run one pin at a time and in one deck of the
# whole cell: the same verdict, each transition within 0.1 %.
test maxcap-split-nand2 {nand2_1 run by pin gives the whole deck's verdict and its transitions within 0.1 %} -body {
  set dir [maxcap_nand2_dir maxcap-split-nand2]
  set cells [vacap::maxcap_check::library_cells plain nand2_1.lib]
  puts "checks.test: nand2_1 plain tt_025C_1v80 by pin in $dir/checks"
  vacap::cmd_maxcap_check -lib plain:tt_025C_1v80:nand2_1.lib -dir checks
  set split [vacap::maxcap_check::gather checks plain tt_025C_1v80 $cells]

  puts "checks.test: nand2_1 plain tt_025C_1v80 in one deck in $dir/whole"
  lassign [vacap::maxcap_check::deck plain tt_025C_1v80 $cells] text facts
  file mkdir whole
  write_case whole check.cir $text
  write_case whole .spiceinit [vacap::read_text [vacap::config::kit_file spinit]]
  set whole [run_ngspice whole check.cir]

  # Compare each arc and the verdicts
  set worst 0.0
  dict for {key value} $whole {
    set pct [expr {100.0 * ([dict get $split $key] - $value) / $value}]
    puts [format "checks.test: %s whole %.6g s, by pin %.6g s, %+.4f %%" $key $value [dict get $split $key] $pct]
    set worst [expr {max($worst, abs($pct))}]
  }
  set verdicts {}
  foreach log [list $whole $split] {
    set line [lindex [vacap::maxcap_check::judge $cells $log $facts] 1 0]
    puts "checks.test: $line"
    regexp {^(\S+) .*\((\S+)\)} $line -> result arc
    lappend verdicts [list $result $arc]
  }
  list [dict size $whole] [expr {[lsort [dict keys $whole]] eq [lsort [dict keys $split]]}] \
    [expr {$worst < 0.1}] [expr {[lindex $verdicts 0] eq [lindex $verdicts 1]}] [lindex $verdicts 0 0]
} -cleanup {
  cd $::root
} -result {4 1 1 1 PASS}

cleanupTests
