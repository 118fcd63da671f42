# Side states between the screening points (vacap screen-interior)
source [file join [file dirname [info script]] common.tcl]

set id A/Y/positive_unate/rise
set slews {0.01 0.1 0.5}
set loads {0.001 0.01 0.1}
set states {B:0,C:1 B:1,C:0 B:1,C:1}

# A plane in slew and load, which bilinear interpolation follows exactly:
# at each centre the table equals the plane.
proc plane { slew load } {
  return [list [expr {0.02 + 0.1 * $slew + 2.0 * $load}] [expr {0.01 + 0.05 * $slew + 3.0 * $load}]]
}

proc plane_rows { q } {
  set rows {}
  foreach slew $::slews {
    lappend rows [lmap load $::loads {lindex [plane $slew $load] $q}]
  }
  return $rows
}

proc table_entry { chosen } {
  return [dict create pin A output Y sense positive_unate type combinational edge rise \
            states $chosen index_1 $::slews index_2 $::loads \
            delay [plane_rows 0] transition [plane_rows 1]]
}

# A log of every state at every centre: the plane plus each state's offset
# in ns from fn (state slew load -> {delay transition}), in seconds.
proc centre_log { fn } {
  set log [dict create]
  foreach slew [vacap::grid::centres $::slews] {
    foreach load [vacap::grid::centres $::loads] {
      foreach state $::states {
        foreach quantity {delay transition} base [plane $slew $load] offset [{*}$fn $state $slew $load] {
          dict set log [vacap::grid::key $quantity $::id $state $slew $load] [expr {($base + $offset) * 1e-9}]
        }
      }
    }
  }
  return $log
}

# A made-up cell with Y = A & (B | C), whose A has three sensitising side
# states: meas.tcl, the tables run of A with its log and max_capacitance
# record, and the arcs file, as the runs would write them.
proc made_up_run { dir } {
  set arcs [vacap::arcs::derive_from {A B C} {Y {A&(B|C)}}]
  set corner [vacap::config::corner tt_025C_1v80]
  write_case $dir arcs.tcl "# Arcs of made_up_3, written by tests/screen_interior.test\n$arcs\n"

  # Write meas.tcl
  set cell [file join $dir made_up_3]
  file mkdir $cell
  write_case $cell meas.tcl [vacap::record_text "Figures of made_up_3, written by tests/screen_interior.test" \
    [dict create cell made_up_3 corner $corner kind plain timing [list [table_entry B:1,C:1]]]]

  # Write the max_capacitance record
  file mkdir [file join $cell maxcap]
  write_case [file join $cell maxcap] max_capacitance.tcl [vacap::record_text "max_capacitance of made_up_3" \
    [dict create cell made_up_3 corner tt_025C_1v80 kind plain max_capacitance {Y 0.1} arcs {}]]

  # Write the tables run of A
  set pin [file join $cell pin_A]
  file mkdir $pin
  set run [dict create cell made_up_3 corner $corner kind plain \
             facts {default_max_transition 1.5 slew_derate_from_library 1.0} arcs $arcs \
             sort tables pin A maxcap_record ../maxcap/max_capacitance.tcl]
  write_case $pin run.tcl "# Run of made_up_3, written by tests/screen_interior.test\n$run\n"
  write_case $pin vacap.log "vacap: delay/$::id/B:1,C:1/0.1/0.01 = 1e-10\nvacap: transition/$::id/B:1,C:1/0.1/0.01 = 8e-11\n"
  return $cell
}

proc made_up_inputs { name } {
  set dir [test_dir $name]
  set cell [made_up_run $dir]
  return [vacap::screen_interior::inputs $cell $::id [file join $dir arcs.tcl]]
}

proc judge_log { chosen log } {
  vacap::screen_interior::judge [table_entry $chosen] $::states $log $::id 1.0 test.log
}

proc worst_words { figures quantity } {
  lassign [dict get $figures $quantity worst] shortfall slowest table state slew load
  return [list $state $slew $load [format %.3f [expr {1000 * $shortfall}]]]
}

# Worst shortfall, both orders
proc two_bumps { order state slew load } {
  # B:0,C:1 rises 3 ps above the plane at the first centre and B:1,C:0 1 ps
  # at the last; order 1 swaps the two amounts. B:1,C:1 stays 1 ps below.
  set first [expr {$slew == 0.055 && $load == 0.0055}]
  set last [expr {$slew == 0.3 && $load == 0.055}]
  set big [expr {$order ? 0.001 : 0.003}]
  set small [expr {$order ? 0.003 : 0.001}]
  switch -- $state {
    B:0,C:1 { set d [expr {$first ? $big : -0.002}] }
    B:1,C:0 { set d [expr {$last ? $small : -0.002}] }
    default { set d -0.001 }
  }
  return [list $d $d]
}

test screen-interior-worst-first {the worst shortfall is the larger one: 3 ps of B:0,C:1 at the first centre} -body {
  set f [judge_log B:1,C:1 [centre_log {two_bumps 0}]]
  list [worst_words $f delay] [dict get $f delay below] [dict get $f delay unchosen count] [worst_words $f transition]
} -result {{B:0,C:1 0.055 0.0055 3.000} 2 2 {B:0,C:1 0.055 0.0055 3.000}}

test screen-interior-worst-second {the worst shortfall is the larger one: 3 ps of B:1,C:0 at the last centre} -body {
  set f [judge_log B:1,C:1 [centre_log {two_bumps 1}]]
  list [worst_words $f delay] [dict get $f delay below] [dict get $f delay unchosen count] [worst_words $f transition]
} -result {{B:1,C:0 0.3 0.055 3.000} 2 2 {B:1,C:0 0.3 0.055 3.000}}

test screen-interior-all-above {a table above every state: the worst shortfall is the least negative, no centre below} -body {
  set f [judge_log B:1,C:1 [centre_log {apply {{state slew load} {list -0.001 -0.001}}}]]
  list [dict get $f delay below] [dict get $f delay past] [lindex [worst_words $f delay] 3]
} -result {0 0 -1.000}

proc unchosen_bump { state slew load } {
  # The chosen B:1,C:1 lies 1 ps above the plane everywhere; B:0,C:1 passes
  # it by 2 ps at one centre.
  set d [expr {$state eq "B:1,C:1" ? 0.001 : ($state eq "B:0,C:1" && $slew == 0.3 && $load == 0.0055 ? 0.003 : -0.005)}]
  return [list $d $d]
}

test screen-interior-unchosen {a state that screening left out, 2 ps above the chosen one at one centre} -body {
  set f [judge_log B:1,C:1 [centre_log unchosen_bump]]
  lassign [dict get $f delay unchosen worst] excess slowest state slew load
  list [dict get $f delay unchosen count] [format %.3f [expr {1000 * $excess}]] $state $slew $load [dict get $f delay below]
} -result {1 2.000 B:0,C:1 0.3 0.0055 4}

# The miss bound, just past and just inside: at slew 0.3 and load 0.055
# the table is 160 ps in delay and 100 ps in transition (5 % binds), at
# 0.055 and 0.0055 36.5 ps and 29.25 ps (2 ps binds)
proc near_bound { ratio gap state slew load } {
  if { $state ne "B:1,C:1" } {
    return {-0.01 -0.01}
  }
  set offsets {}
  foreach v [plane $slew $load] {
    if { $slew == 0.3 && $load == 0.055 } {
      lappend offsets [expr {$v / 0.95 * $ratio - $v}]
    } elseif { $slew == 0.055 && $load == 0.0055 } {
      lappend offsets $gap
    } else {
      lappend offsets -0.001
    }
  }
  return $offsets
}

test screen-interior-just-past-bound {5.01 % below and 2.01 ps below are both past the bound} -body {
  set f [judge_log B:1,C:1 [centre_log {near_bound 1.0002 0.00201}]]
  list [dict get $f delay below] [dict get $f delay past] [dict get $f transition past]
} -result {2 2 2}

test screen-interior-just-inside-bound {4.99 % below and 1.99 ps below lie below yet inside the bound} -body {
  set f [judge_log B:1,C:1 [centre_log {near_bound 0.9998 0.00199}]]
  list [dict get $f delay below] [dict get $f delay past] [dict get $f transition past]
} -result {2 0 0}

test screen-interior-not-measured {a centre NOT_MEASURED fails, naming it} -body {
  set log [centre_log {two_bumps 0}]
  dict set log [vacap::grid::key delay $id B:1,C:0 0.3 0.055] NOT_MEASURED
  judge_log B:1,C:1 $log
} -returnCodes error -result {screen-interior: delay/A/Y/positive_unate/rise/B:1,C:0/0.3/0.055 NOT_MEASURED in test.log}

test screen-interior-never-run {a centre the deck never logged fails, naming it} -body {
  set log [centre_log {two_bumps 0}]
  dict unset log [vacap::grid::key delay $id B:0,C:1 0.055 0.055]
  dict unset log [vacap::grid::key transition $id B:0,C:1 0.055 0.055]
  judge_log B:1,C:1 $log
} -returnCodes error -result {screen-interior: test.log has no delay/A/Y/positive_unate/rise/B:0,C:1/0.055/0.055}

# Inputs
test screen-interior-inputs {a run folder gives its table, every side state of the group, and max_capacitance} -body {
  set inputs [made_up_inputs screen-interior-inputs]
  list [dict get $inputs states] [dict get $inputs entry states] [dict get $inputs table cmax] \
    [vacap::screen_interior::check_point $inputs]
} -result {{B:0,C:1 B:1,C:0 B:1,C:1} B:1,C:1 0.1 {B:1,C:1 0.1 0.01}}

test screen-interior-no-meas {a run folder without meas.tcl fails, naming the folder} -body {
  set dir [test_dir screen-interior-no-meas]
  set cell [made_up_run $dir]
  file delete [file join $cell meas.tcl]
  vacap::screen_interior::inputs $cell $id [file join $dir arcs.tcl]
} -returnCodes error -match glob -result {screen-interior: no meas.tcl in */made_up_3}

test screen-interior-no-arcs {a missing arcs file fails, naming it} -body {
  set dir [test_dir screen-interior-no-arcs]
  set cell [made_up_run $dir]
  vacap::screen_interior::inputs $cell $id [file join $dir gone.tcl]
} -returnCodes error -match glob -result {screen-interior: no arcs file */gone.tcl}

test screen-interior-no-table-arcs {a table that the arcs file lacks fails} -body {
  set dir [test_dir screen-interior-no-table-arcs]
  set cell [made_up_run $dir]
  vacap::screen_interior::inputs $cell A/Y/negative_unate/rise [file join $dir arcs.tcl]
} -returnCodes error -match glob -result {screen-interior: */arcs.tcl has no table A/Y/negative_unate/rise}

test screen-interior-no-table-meas {a table that meas.tcl lacks fails} -body {
  set dir [test_dir screen-interior-no-table-meas]
  set cell [made_up_run $dir]
  vacap::screen_interior::inputs $cell A/Y/positive_unate/fall [file join $dir arcs.tcl]
} -returnCodes error -match glob -result {screen-interior: */meas.tcl holds 0 tables A/Y/positive_unate/fall, not one}

test screen-interior-garbled-value {a table value that is no number fails, naming the table} -body {
  set dir [test_dir screen-interior-garbled-value]
  set cell [made_up_run $dir]
  set path [file join $cell meas.tcl]
  set meas [vacap::read_record $path]
  set entry [lindex [dict get $meas timing] 0]
  dict set entry delay [lreplace [dict get $entry delay] 1 1 {0.03 x 0.05}]
  dict set meas timing [list $entry]
  write_case $cell meas.tcl [vacap::record_text "garbled" $meas]
  vacap::screen_interior::inputs $cell $id [file join $dir arcs.tcl]
} -returnCodes error -match glob -result {screen-interior: table A/Y/positive_unate/rise of */meas.tcl: delay holds 'x'}

test screen-interior-garbled-rows {a table with a row too short fails} -body {
  set dir [test_dir screen-interior-garbled-rows]
  set cell [made_up_run $dir]
  set path [file join $cell meas.tcl]
  set meas [vacap::read_record $path]
  set entry [lindex [dict get $meas timing] 0]
  dict set entry transition [lreplace [dict get $entry transition] 2 2 {0.03 0.04}]
  dict set meas timing [list $entry]
  write_case $cell meas.tcl [vacap::record_text "garbled" $meas]
  vacap::screen_interior::inputs $cell $id [file join $dir arcs.tcl]
} -returnCodes error -match glob -result {screen-interior: table A/Y/positive_unate/rise of */meas.tcl: a transition row of 2 values for 3 loads}

test screen-interior-garbled-meas {a meas.tcl that is no record fails, naming its line} -body {
  set dir [test_dir screen-interior-garbled-meas]
  set cell [made_up_run $dir]
  write_case $cell meas.tcl "cell made_up_3\ntiming \{\n"
  vacap::screen_interior::inputs $cell $id [file join $dir arcs.tcl]
} -returnCodes error -match glob -result {screen-interior: */meas.tcl:2: unbalanced open brace*}

test screen-interior-garbled-log {a tables run log with a line that does not parse fails} -body {
  set dir [test_dir screen-interior-garbled-log]
  set cell [made_up_run $dir]
  write_case [file join $cell pin_A] vacap.log "vacap: delay/$id/B:1,C:1/0.1/0.01 = fast\n"
  vacap::screen_interior::inputs $cell $id [file join $dir arcs.tcl]
} -returnCodes error -match glob -result {screen-interior: ngspice_log: */pin_A/vacap.log: line 1: * has no number: fast}

test screen-interior-arcs-disagree {an arcs file whose group has other side states than the run's fails} -body {
  set dir [test_dir screen-interior-arcs-disagree]
  set cell [made_up_run $dir]
  write_case $dir arcs.tcl "[vacap::arcs::derive_from {A B C} {Y {A&B&C}}]\n"
  vacap::screen_interior::inputs $cell $id [file join $dir arcs.tcl]
} -returnCodes error -match glob -result {screen-interior: */arcs.tcl gives A/Y/positive_unate/rise the side states {B:1,C:1}, the run in */pin_A {B:0,C:1 B:1,C:0 B:1,C:1}}

test screen-interior-no-netlist {a netlist that is not there fails, naming it} -body {
  set dir [test_dir screen-interior-no-netlist]
  set cell [made_up_run $dir]
  vacap::cmd_screen_interior $cell $id -arcs [file join $dir arcs.tcl] -netlist [file join $dir gone.spice]
} -returnCodes error -match glob -result {screen-interior: no netlist */gone.spice}

test screen-interior-bad-id {a table name that is not PIN/OUTPUT/SENSE/EDGE fails} -body {
  vacap::screen_interior::parse_id A/Y/rise
} -returnCodes error -result {screen-interior: table 'A/Y/rise' is not PIN/OUTPUT/SENSE/EDGE (EDGE rise or fall)}

# The self-check
proc planted { inputs delay } {
  set log [dict create]
  dict set log [vacap::grid::key delay $::id B:1,C:1 0.1 0.01] $delay
  dict set log [vacap::grid::key transition $::id B:1,C:1 0.1 0.01] 8e-11
  return $log
}

test screen-interior-check-just-past {a self-check 0.101 ps (0.101 %) off the tables run's 100 ps fails} -body {
  set inputs [made_up_inputs screen-interior-check-past]
  vacap::screen_interior::self_check $inputs [planted $inputs 1.00101e-10] test.log
} -returnCodes error -match glob -result {screen-interior: self-check failed: delay of A/Y/positive_unate/rise, side state B:1,C:1, at slew 0.1 ns and load 0.01 pF: 100.0000 ps in the tables run in */pin_A, 100.1010 ps in test.log (+0.101 %, +0.1010 ps; bound 0.1 % and 0.1 ps)}

test screen-interior-check-just-inside {a self-check 0.099 ps (0.099 %) off the tables run's 100 ps passes} -body {
  set inputs [made_up_inputs screen-interior-check-inside]
  lindex [vacap::screen_interior::self_check $inputs [planted $inputs 1.00099e-10] test.log] 0
} -result B:1,C:1

test screen-interior-check-ps-alone {0.101 ps off a 1 ns delay fails, though only 0.0101 %} -body {
  set inputs [made_up_inputs screen-interior-check-ps]
  set log [planted $inputs 1e-9]
  dict set inputs pin_log [planted $inputs 1.000101e-9]
  vacap::screen_interior::self_check $inputs $log test.log
} -returnCodes error -match glob -result {screen-interior: self-check failed: delay of * 1000.1010 ps in the tables run in */pin_A, 1000.0000 ps in test.log (-0.010 %, -0.1010 ps; bound 0.1 % and 0.1 ps)}

test screen-interior-check-pct-alone {0.0101 ps off a 10 ps transition fails, though only 0.0101 ps} -body {
  set inputs [made_up_inputs screen-interior-check-pct]
  set log [planted $inputs 1e-10]
  dict set log [vacap::grid::key transition $::id B:1,C:1 0.1 0.01] 1.00101e-11
  set old [planted $inputs 1e-10]
  dict set old [vacap::grid::key transition $::id B:1,C:1 0.1 0.01] 1e-11
  dict set inputs pin_log $old
  vacap::screen_interior::self_check $inputs $log test.log
} -returnCodes error -match glob -result {screen-interior: self-check failed: transition of * 10.0000 ps in the tables run in */pin_A, 10.0101 ps in test.log (+0.101 %, +0.0101 ps; bound 0.1 % and 0.1 ps)}

test screen-interior-check-missing {a self-check point the deck never logged fails} -body {
  set inputs [made_up_inputs screen-interior-check-missing]
  vacap::screen_interior::self_check $inputs [dict create] test.log
} -returnCodes error -result {screen-interior: test.log has no delay/A/Y/positive_unate/rise/B:1,C:1/0.1/0.01}

# Of two chosen states, the self-check runs the one that the table holds
# at its grid point: the larger logged delay, in either order
proc two_chosen { dir first second } {
  set cell [made_up_run $dir]
  set path [file join $cell meas.tcl]
  set meas [vacap::read_record $path]
  dict set meas timing [list [table_entry {B:0,C:1 B:1,C:1}]]
  write_case $cell meas.tcl [vacap::record_text "two chosen" $meas]
  write_case [file join $cell pin_A] vacap.log [join [list \
    "vacap: delay/$::id/B:0,C:1/0.1/0.01 = $first" "vacap: transition/$::id/B:0,C:1/0.1/0.01 = 8e-11" \
    "vacap: delay/$::id/B:1,C:1/0.1/0.01 = $second" "vacap: transition/$::id/B:1,C:1/0.1/0.01 = 8e-11" ""] \n]
  return [lindex [vacap::screen_interior::check_point [vacap::screen_interior::inputs $cell $::id [file join $dir arcs.tcl]]] 0]
}

test screen-interior-check-state-first {the self-check takes the chosen state with the larger delay: the first} -body {
  two_chosen [test_dir screen-interior-check-state-first] 1.2e-10 1e-10
} -result B:0,C:1

test screen-interior-check-state-second {the self-check takes the chosen state with the larger delay: the second} -body {
  two_chosen [test_dir screen-interior-check-state-second] 1e-10 1.2e-10
} -result B:1,C:1

# inv_1 in ngspice: a run folder with a 3 by 3 table of A falling to Y
# rising. The tables run's log first holds a planted delay at the middle
# grid point, which the deck's self-check must refuse; with the deck's own
# value there the command passes and writes its report.
proc inv_1_run { dir } {
  vacap::cmd_netlist inv_1 -out [file join $dir inv_1.spice]
  vacap::cmd_arcs inv_1 -out [file join $dir inv_1.tcl]
  set cell [file join $dir inv_1]
  set pin [file join $cell pin_A]
  file mkdir $pin [file join $cell maxcap]
  set run [vacap::deck::run_facts sky130_fd_sc_hd__inv_1 tt_025C_1v80 plain \
             [file join $dir inv_1.spice] [file join $dir inv_1.tcl] tables A]
  write_case $pin run.tcl "# Run of inv_1, written by tests/screen_interior.test\n$run\n"
  write_case [file join $cell maxcap] max_capacitance.tcl [vacap::record_text "max_capacitance of inv_1" \
    [dict create cell sky130_fd_sc_hd__inv_1 corner tt_025C_1v80 kind plain max_capacitance {Y 0.141113} arcs {}]]
  set rows {{0.01 0.03 0.1} {0.03 0.05 0.12} {0.1 0.12 0.2}}
  set entry [dict create pin A output Y sense negative_unate type combinational edge rise states - \
               index_1 {0.01 0.1 0.5} index_2 {0.0005 0.005 0.05} delay $rows transition $rows]
  write_case $cell meas.tcl [vacap::record_text "Figures of inv_1, written by tests/screen_interior.test" \
    [dict create cell sky130_fd_sc_hd__inv_1 corner [dict get $run corner] kind plain timing [list $entry]]]
  return $cell
}

test screen-interior-ngspice-inv_1 {inv_1: a planted grid point fails the self-check; the deck's own value passes, 5 transients} -body {
  set dir [test_dir screen-interior-inv_1]
  set cell [inv_1_run $dir]
  set deck_dir [file join $dir deck]
  set md [file join $dir report.md]
  set key A/Y/negative_unate/fall/-/0.1/0.005
  write_case [file join $cell pin_A] vacap.log "vacap: delay/$key = 1e-11\nvacap: transition/$key = 1e-11\n"
  set options [list -arcs [file join $dir inv_1.tcl] -dir $deck_dir -md $md]
  puts "screen_interior.test: ngspice on inv_1, planted self-check"
  set planted [catch {vacap::cmd_screen_interior $cell A/Y/negative_unate/fall {*}$options} message]

  # Log the deck's own values as the tables run's
  set log [vacap::ngspice_log::read [file join $deck_dir vacap.log]]
  write_case [file join $cell pin_A] vacap.log \
    "vacap: delay/$key = [dict get $log delay/$key]\nvacap: transition/$key = [dict get $log transition/$key]\n"
  puts "screen_interior.test: ngspice on inv_1, the deck's own value"
  vacap::cmd_screen_interior $cell A/Y/negative_unate/fall {*}$options
  set log [vacap::ngspice_log::read [file join $deck_dir vacap.log]]
  set text [vacap::read_text $md]
  list $planted [string match "*self-check failed: delay*" $message] [dict get $log transients] \
    [string match "*`*/screen-interior-inv_1/inv_1`*" $text] [string match "*`*/screen-interior-inv_1/deck/interior.cir`*" $text]
} -result {1 1 5 1 1}

# The deck's circuit is the tables run's: every line of templates/char.cir
# before .control, filled for the same run, apart from comments.
test screen-interior-same-circuit {the deck holds the tables run's circuit and options line for line} -body {
  set dir [test_dir screen-interior-same-circuit]
  set cell [inv_1_run $dir]
  write_case [file join $cell pin_A] vacap.log "vacap: delay/A/Y/negative_unate/fall/-/0.1/0.005 = 1e-11\nvacap: transition/A/Y/negative_unate/fall/-/0.1/0.005 = 1e-11\n"
  set inputs [vacap::screen_interior::inputs $cell A/Y/negative_unate/fall [file join $dir inv_1.tcl]]
  set deck [vacap::screen_interior::write_deck [file join $dir deck] $inputs]
  set tables [file join $dir tables]
  vacap::deck::write $tables [dict get $inputs run]
  set circuits {}
  foreach path [list $deck [file join $tables char.cir]] {
    set text [vacap::read_text $path]
    set lines [split [string range $text 0 [string first .control $text]-1] \n]
    lappend circuits [lsearch -all -inline -not -regexp $lines {^\*|^\s*$|^\.csparam }]
  }
  list [llength [lindex $circuits 0]] [expr {[lindex $circuits 0] eq [lindex $circuits 1]}]
} -result {16 1}

cleanupTests
