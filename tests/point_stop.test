# The stop of each table point
source [file join [file dirname [info script]] common.tcl]

set id A/Y/negative_unate/rise
set loads {0.0005 0.001 0.002 0.004 0.008}

# Log lines of one point of the table, delay and transition in seconds
proc point_lines { state slew load delay transition } {
  return [list "vacap: delay/$::id/$state/$slew/$load = $delay" \
            "vacap: transition/$::id/$state/$slew/$load = $transition"]
}

proc table_of { slews loads } {
  return [dict create id $::id slews $slews loads $loads]
}

puts "point_stop.test: grid rows"

test point-stop-runs {needed loads split into runs of neighbours, heaviest first} -body {
  vacap::deck::load_runs $loads {0.0005 0.008 0.002 0.004}
} -result {{0.008 0.004 0.002} 0.0005}

test point-stop-load-off-index {a needed load off the index fails} -body {
  vacap::deck::load_runs $loads {0.003}
} -returnCodes error -result {deck: load 0.003 is not on the index 0.0005 0.001 0.002 0.004 0.008}

test point-stop-row-heaviest {a row whose heaviest load is needed starts at the full stop and runs down} -body {
  vacap::deck::row_lines [dict create] [table_of {0.01} $loads] - \
    [lmap l $loads {list 0.01 $l}] s2_1.cir
} -result {{set sl = 0.01} {let const.vc_nd = -1e30} {let const.vc_nt = -1e30} {foreach ld 0.008 0.004 0.002 0.001 0.0005} {  source s2_1.cir} end}

test point-stop-row-from-log {a run of loads below a measured point starts from that point's figures} -body {
  set log [vacap::ngspice_log::parse [join [point_lines - 0.01 0.004 5e-11 4e-11] \n]]
  vacap::deck::row_lines $log [table_of {0.01} $loads] - {{0.01 0.002} {0.01 0.001} {0.01 0.0005}} s2_1.cir
} -result {{set sl = 0.01} {let const.vc_nd = 5e-11} {let const.vc_nt = 4e-11} {foreach ld 0.002 0.001 0.0005} {  source s2_1.cir} end}

test point-stop-row-two-runs {a measured point inside a row splits it; each run starts from the point above it} -body {
  set log [vacap::ngspice_log::parse [join [point_lines - 0.01 0.002 3e-11 2e-11] \n]]
  vacap::deck::row_lines $log [table_of {0.01} $loads] - {{0.01 0.008} {0.01 0.004} {0.01 0.001} {0.01 0.0005}} s2_1.cir
} -result {{set sl = 0.01} {let const.vc_nd = -1e30} {let const.vc_nt = -1e30} {foreach ld 0.008 0.004} {  source s2_1.cir} end {let const.vc_nd = 3e-11} {let const.vc_nt = 2e-11} {foreach ld 0.001 0.0005} {  source s2_1.cir} end}

test point-stop-neighbour-not-measured {a heavier neighbour that was NOT_MEASURED gives no sized stop} -body {
  set log [vacap::ngspice_log::parse [join [point_lines - 0.01 0.004 NOT_MEASURED NOT_MEASURED] \n]]
  vacap::deck::row_lines $log [table_of {0.01} $loads] - {{0.01 0.002}} s2_1.cir
} -result {{set sl = 0.01} {let const.vc_nd = -1e30} {let const.vc_nt = -1e30} {foreach ld 0.002} {  source s2_1.cir} end}

test point-stop-neighbour-other-state {a neighbour measured in another side state gives no sized stop} -body {
  set log [vacap::ngspice_log::parse [join [point_lines B:1 0.01 0.004 5e-11 4e-11] \n]]
  vacap::deck::row_lines $log [table_of {0.01} $loads] B:0 {{0.01 0.002}} s2_1.cir
} -result {{set sl = 0.01} {let const.vc_nd = -1e30} {let const.vc_nt = -1e30} {foreach ld 0.002} {  source s2_1.cir} end}

puts "point_stop.test: centres"

# Corners of the centre of [0.01, 0.03] x [0.001, 0.002] with the given
# delays and transitions, in the order of the four corners
proc corner_log { delays transitions } {
  set lines {}
  foreach pt {{0.01 0.001} {0.01 0.002} {0.03 0.001} {0.03 0.002}} d $delays t $transitions {
    lappend lines {*}[point_lines - {*}$pt $d $t]
  }
  return [vacap::ngspice_log::parse [join $lines \n]]
}

test point-stop-centre-largest {a centre takes the largest delay and the largest transition of its corners} -body {
  set log [corner_log {1e-11 4e-11 2e-11 3e-11} {6e-11 5e-11 8e-11 7e-11}]
  vacap::deck::centre_lines $log [table_of {0.01 0.03} {0.001 0.002}] - {{0.02 0.0015}} s3_1.cir
} -result {{set sl = 0.02} {let const.vc_nd = 4e-11} {let const.vc_nt = 8e-11} {set ld = 0.0015} {source s3_1.cir}}

test point-stop-centre-largest-other-order {the same corners in the other order give the same bound} -body {
  set log [corner_log {3e-11 2e-11 4e-11 1e-11} {7e-11 8e-11 5e-11 6e-11}]
  vacap::deck::centre_lines $log [table_of {0.01 0.03} {0.001 0.002}] - {{0.02 0.0015}} s3_1.cir
} -result {{set sl = 0.02} {let const.vc_nd = 4e-11} {let const.vc_nt = 8e-11} {set ld = 0.0015} {source s3_1.cir}}

test point-stop-centre-corner-not-measured {a centre with a corner NOT_MEASURED runs at the full stop} -body {
  set log [corner_log {1e-11 4e-11 NOT_MEASURED 3e-11} {6e-11 5e-11 NOT_MEASURED 7e-11}]
  vacap::deck::centre_lines $log [table_of {0.01 0.03} {0.001 0.002}] - {{0.02 0.0015}} s3_1.cir
} -result {{set sl = 0.02} {let const.vc_nd = -1e30} {let const.vc_nt = -1e30} {set ld = 0.0015} {source s3_1.cir}}

test point-stop-off-centre {a point that is no centre of the index fails} -body {
  vacap::deck::centre_lines [dict create] [table_of {0.01 0.03} {0.001 0.002}] - {{0.025 0.0015}} s3_1.cir
} -returnCodes error -result {deck: A/Y/negative_unate/rise: point at slew 0.025 and load 0.0015 is no centre of the index}

puts "point_stop.test: the planner on a garbled log"

test point-stop-garbled-neighbour {a garbled neighbour figure fails the plan, naming the file and line} -body {
  set dir [test_dir point-stop-garbled]
  vacap::cmd_netlist inv_1 -out [file join $dir inv_1.spice]
  vacap::cmd_arcs inv_1 -out [file join $dir inv_1.tcl]
  set pin [file join $dir inv_1 pin_A]
  set maxcap [file join $dir inv_1 maxcap]
  file mkdir $pin $maxcap
  set run [vacap::deck::run_facts sky130_fd_sc_hd__inv_1 tt_025C_1v80 plain \
             [file join $dir inv_1.spice] [file join $dir inv_1.tcl] tables A]
  write_case $pin run.tcl "# Run of inv_1, written by tests/point_stop.test\n$run\n"
  write_case $maxcap max_capacitance.tcl [vacap::record_text "max_capacitance of inv_1" \
    [dict create cell sky130_fd_sc_hd__inv_1 corner tt_025C_1v80 kind plain max_capacitance {Y 0.141113} arcs {}]]
  write_case $pin vacap.log "vacap: stage1/points = 98\nvacap: delay/$::id/-/0.01/0.141113 = 4.1e-10x\n"
  vacap::cmd_plan $pin 2
} -returnCodes error -match glob -result {ngspice_log: */point-stop-garbled/inv_1/pin_A/vacap.log: line 2: delay/A/Y/negative_unate/rise/-/0.01/0.141113 has no number: 4.1e-10x}

puts "point_stop.test: ngspice on inv_1"

# inv_1's A falling, Y rising, at slew 0.1 ns and load 2 fF: the point run
# with the bound given by a stage, and the figures it logged.
proc inv_1_point { name bound } {
  set dir [test_dir point-stop-$name]
  vacap::cmd_netlist inv_1 -out [file join $dir inv_1.spice]
  vacap::cmd_arcs inv_1 -out [file join $dir inv_1.tcl]
  set run [vacap::deck::run_facts sky130_fd_sc_hd__inv_1 tt_025C_1v80 plain \
             [file join $dir inv_1.spice] [file join $dir inv_1.tcl] tables A]
  set group [lindex [dict get $run arcs groups] 0]
  set table [dict create id A/Y/negative_unate/fall group $group edge fall cmax 0.141113]
  write_case $dir s1_1.cir [vacap::deck::point_script $run $table -]
  vacap::deck::write $dir $run circuit
  lassign $bound delay transition
  set stage [join [list "set sl = 0.1" "let const.vc_nd = $delay" "let const.vc_nt = $transition" \
                     "set ld = 0.002" "source s1_1.cir"] \n]
  set deck [vacap::read_text [file join $dir char.cir]]
  set at [string first "echo \"vacap: transients" $deck]
  write_case $dir char.cir "[string range $deck 0 $at-1]$stage\n[string range $deck $at end]"
  return [run_ngspice $dir char.cir]
}

proc same_point { a b } {
  set key A/Y/negative_unate/fall/-/0.1/0.002
  foreach q {delay transition} {
    set x [dict get $a $q/$key]
    set y [dict get $b $q/$key]
    if { abs($x - $y) > 0.1e-12 && abs($x - $y) > 0.001 * abs($y) } {
      return "$q $x against $y"
    }
  }
  return same
}

test point-stop-sized-once {a point sized from its true heavier neighbour runs once and logs the full stop's figures} -body {
  set full [inv_1_point full {-1e30 -1e30}]
  set key A/Y/negative_unate/fall/-/0.1/0.002
  set bound [list [dict get $full delay/$key] [dict get $full transition/$key]]
  set sized [inv_1_point sized $bound]
  list [dict get $full transients] [dict get $sized transients] [same_point $sized $full]
} -result {1 1 same}

test point-stop-crosses-late {a point whose output crosses after its sized stop doubles the stop and still measures} -body {
  set full [inv_1_point late-full {-1e30 -1e30}]
  set late [inv_1_point late {1e-13 1e-13}]
  list [expr {[dict get $late transients] > 1}] [same_point $late $full]
} -result {1 same}

test point-stop-longest-step {the point passes its longest step to tran, at the full stop's share} -body {
  set text [vacap::read_text [file join $::root templates point.cir]]
  list [regexp {tran \$&vc_tmax \$&vc_tstop 0 \$&vc_tmax} $text] [regexp {let vc_tmax = vc_full / STEPS} $text]
} -result {1 1}

puts "point_stop.test: integration settings of a run"

test point-stop-settings {settings given to the deck replace the defaults one by one} -body {
  vacap::deck::integration_keys [vacap::deck::integration_of {}] {-steps 800 -reltol 1e-5 -stops full -share 0}
} -result {reltol 1e-5 trtol 0.15 steps 800 stops full transitions 1 share 0}

test point-stop-settings-steps-fraction {a longest-step count that is no whole number fails} -body {
  vacap::deck::integration_keys $vacap::deck::integration {-steps 200.5}
} -returnCodes error -result {deck: -steps is '200.5', not a positive whole number}

test point-stop-settings-reltol-zero {a reltol of 0 fails} -body {
  vacap::deck::integration_keys $vacap::deck::integration {-reltol 0}
} -returnCodes error -result {deck: -reltol is '0', not a positive number}

test point-stop-settings-share-negative {a share below 0 fails} -body {
  vacap::deck::integration_keys $vacap::deck::integration {-share -0.01}
} -returnCodes error -result {deck: -share is '-0.01', not a number of 0 or more}

test point-stop-settings-stops {a stop rule other than sized or full fails} -body {
  vacap::deck::integration_keys $vacap::deck::integration {-stops short}
} -returnCodes error -result {deck: -stops is 'short', not sized or full}

test point-stop-settings-old-run {a run written before the settings were recorded ran at the defaults} -body {
  list [vacap::deck::integration_of [dict create cell x]] [vacap::deck::options_line [dict create integration {reltol 1e-5}]]
} -result {{reltol 1e-4 trtol 0.15 steps 200 stops sized transitions 1 share 0.25} {.option method=gear trtol=0.15 reltol=1e-5}}

cleanupTests
