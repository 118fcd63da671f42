# A cell's runs and the gather step
source [file join [file dirname [info script]] common.tcl]

# A made-up inverter whose capacitance run, max_capacitance run and tables
# run of pin A are written as the deck's files would be, without ngspice.
proc made_up_cell { dir } {
  set arcs [vacap::arcs::derive_from A {Y !A}]
  set corner [vacap::config::corner tt_025C_1v80]
  set facts {default_max_transition 1.5 slew_derate_from_library 1.0}
  set run [dict create cell made_up_1 corner $corner kind plain \
             header sky130_fd_sc_hd__tt_025C_1v80.lib facts $facts arcs $arcs sort capacitance]
  set proof [vacap::corner_proof::record_text [dict create cell made_up_1 corner tt_025C_1v80 \
               kind plain verdict PASS checks {{name deck/temp expected 25 found 25 verdict PASS}}]]

  # Write the capacitance run
  write_case $dir run.tcl "$run\n"
  write_case $dir char.cir "* capacitance deck of made_up_1, written by tests/split.test\n"
  write_case $dir corner_proof.tcl $proof
  set lines {}
  foreach edge {rise fall} {
    lappend lines "vacap: cap/A/$edge/- = 2e-15" "vacap: method2/A/$edge/driver = 1" \
      "vacap: method2/A/$edge/ramp = 5e-10" "vacap: method2/A/$edge/delay/- = 2e-11"
    foreach c {1e-15 2e-15 4e-15} {
      lappend lines "vacap: method2/A/$edge/sweep/$c = [expr {$c * 1e4}]"
    }
  }
  write_case $dir vacap.log "[join $lines \n]\nvacap: transients = 30\n"

  # Write the max_capacitance run and its record
  set maxcap [file join $dir maxcap]
  file mkdir $maxcap
  write_case $maxcap run.tcl "[dict replace $run sort maxcap]\n"
  write_case $maxcap char.cir "* max_capacitance deck of made_up_1, written by tests/split.test\n"
  write_case $maxcap corner_proof.tcl $proof
  write_case $maxcap vacap.log "vacap: transients = 20\n"
  write_case $maxcap max_capacitance.tcl [vacap::record_text "max_capacitance of made_up_1, written by tests/split.test" \
    [dict create cell made_up_1 corner tt_025C_1v80 kind plain max_capacitance {Y 0.15} arcs {}]]

  # Write the tables run of A
  set pin [file join $dir pin_A]
  file mkdir $pin
  write_case $pin run.tcl "[dict replace $run sort tables pin A maxcap_record ../maxcap/max_capacitance.tcl]\n"
  write_case $pin char.cir [join [concat [list "* tables deck of made_up_1 pin A, written by tests/split.test"] \
    [lmap n [vacap::deck::stage_numbers] {string cat "source stage$n.cir"}] [list ""]] \n]
  write_case $pin corner_proof.tcl $proof
  write_case $pin vacap.log [join [concat [lmap n [vacap::deck::stage_numbers] {string cat "vacap: stage$n/points = 0"}] \
    [list "vacap: transients = 0" ""]] \n]
  return $run
}

test split-gather-names-decks {the gather step names each run and the deck of each figure} -body {
  set dir [test_dir split-gather]
  made_up_cell $dir
  set meas [vacap::gather::measure $dir]
  list [lmap item [dict get $meas runs] {dict get $item name}] [dict get $meas transients] \
    [string match */split-gather/pin_A/char.cir [dict get $meas decks pin_A]] \
    [dict get $meas max_capacitance]
} -result {{capacitance maxcap pin_A} 50 1 {Y 0.15}}

test split-gather-missing-run {the gather step fails naming a tables run that is missing} -body {
  set dir [test_dir split-gather-missing]
  made_up_cell $dir
  file delete -force [file join $dir pin_A]
  vacap::gather::measure $dir
} -returnCodes error -match glob -result {measure: made_up_1 at tt_025C_1v80, plain: no tables run of pin A: no */pin_A/vacap.log}

test split-gather-missing-maxcap {the gather step fails naming a missing max_capacitance record} -body {
  set dir [test_dir split-gather-maxcap]
  made_up_cell $dir
  file delete [file join $dir maxcap max_capacitance.tcl]
  vacap::gather::measure $dir
} -returnCodes error -match glob -result {measure: made_up_1 at tt_025C_1v80, plain: no max_capacitance run: no record */maxcap/max_capacitance.tcl}

test split-gather-stage-unplanned {the gather step fails on a tables run whose last stage was never planned, naming it} -body {
  set dir [test_dir split-gather-stage]
  made_up_cell $dir
  write_case [file join $dir pin_A] vacap.log "vacap: stage1/points = 0\nvacap: stage2/points = 0\nvacap: stage3/points = 0\nvacap: transients = 0\n"
  vacap::gather::measure $dir
} -returnCodes error -match glob -result {measure: made_up_1 at tt_025C_1v80, plain: the tables run of pin A never ran its stage 4 (see */pin_A/ngspice.log)}

test split-gather-no-stage {the gather step fails on a tables run whose deck sources no stage} -body {
  set dir [test_dir split-gather-no-stage]
  made_up_cell $dir
  write_case [file join $dir pin_A] char.cir "* tables deck of made_up_1 pin A, written by tests/split.test\n"
  vacap::gather::measure $dir
} -returnCodes error -match glob -result {measure: made_up_1 at tt_025C_1v80, plain: the deck of the tables run of pin A sources no stage (*/pin_A/char.cir)}

test split-gather-four-stages {a tables run whose deck sources four stages, as runs did before the centres ran apart, is read} -body {
  set dir [test_dir split-gather-four]
  made_up_cell $dir
  set pin [file join $dir pin_A]
  write_case $pin char.cir "source stage1.cir\nsource stage2.cir\nsource stage3.cir\nsource stage4.cir\n"
  write_case $pin vacap.log "vacap: stage1/points = 0\nvacap: stage2/points = 0\nvacap: stage3/points = 0\nvacap: stage4/points = 0\nvacap: transients = 0\n"
  dict get [vacap::gather::measure $dir] transients
} -result 50

test split-gather-other-corner {the gather step fails on a max_capacitance record of another corner} -body {
  set dir [test_dir split-gather-corner]
  made_up_cell $dir
  write_case [file join $dir maxcap] max_capacitance.tcl [vacap::record_text "another corner, written by tests/split.test" \
    [dict create cell made_up_1 corner ss_100C_1v60 kind plain max_capacitance {Y 0.15} arcs {}]]
  vacap::gather::measure $dir
} -returnCodes error -match glob -result {measure: made_up_1 at tt_025C_1v80, plain: max_capacitance record */maxcap/max_capacitance.tcl is of corner ss_100C_1v60, not tt_025C_1v80}

test split-liberty-missing-run {vacap liberty refuses a cell whose tables run of A is gone, naming the run} -body {
  set dir [test_dir split-liberty-missing]
  made_up_cell $dir
  write_case $dir meas.tcl [vacap::record_text "made_up_1" [vacap::gather::measure $dir]]
  file delete -force [file join $dir pin_A]
  vacap::cmd_liberty [file join $dir meas.tcl] -out [file join $dir cells made_up_1.lib]
} -returnCodes error -match glob -result {liberty: made_up_1 at tt_025C_1v80, plain: not written: its pin_A run is missing: no */pin_A/vacap.log}

test split-liberty-failed-proof {vacap liberty refuses a cell whose max_capacitance run's corner proof failed} -body {
  set dir [test_dir split-liberty-proof]
  made_up_cell $dir
  write_case $dir meas.tcl [vacap::record_text "made_up_1" [vacap::gather::measure $dir]]
  write_case [file join $dir maxcap] corner_proof.tcl [vacap::corner_proof::record_text [dict create \
    cell made_up_1 corner tt_025C_1v80 kind plain verdict FAIL \
    checks {{name deck/temp expected 25 found 100 verdict FAIL}}]]
  vacap::cmd_liberty [file join $dir meas.tcl] -out [file join $dir cells made_up_1.lib]
} -returnCodes error -match glob -result {liberty: made_up_1 at tt_025C_1v80, plain: not written: corner proof */maxcap/corner_proof.tcl:*}

test split-liberty-never-gathered {vacap liberty refuses a meas file that never gathered the tables run} -body {
  set dir [test_dir split-liberty-gathered]
  made_up_cell $dir
  set meas [vacap::gather::measure $dir]
  dict set meas runs [lrange [dict get $meas runs] 0 1]
  write_case $dir meas.tcl [vacap::record_text "made_up_1" $meas]
  vacap::cmd_liberty [file join $dir meas.tcl] -out [file join $dir cells made_up_1.lib]
} -returnCodes error -result {liberty: made_up_1 at tt_025C_1v80, plain: not written: its pin_A run was never gathered}

test split-plan-no-record {a tables run whose max_capacitance record is missing fails at its first stage, naming the record} -body {
  set dir [test_dir split-plan]
  made_up_cell $dir
  file delete [file join $dir maxcap max_capacitance.tcl]
  vacap::cmd_plan [file join $dir pin_A] 1
} -returnCodes error -match glob -result {deck: made_up_1 pin A at tt_025C_1v80, plain (tables run */pin_A): no max_capacitance record */maxcap/max_capacitance.tcl}

test split-plan-garbled-record {a max_capacitance record whose value is no number fails, naming the output} -body {
  set dir [test_dir split-plan-garbled]
  made_up_cell $dir
  write_case [file join $dir maxcap] max_capacitance.tcl [vacap::record_text "garbled, written by tests/split.test" \
    [dict create cell made_up_1 corner tt_025C_1v80 kind plain max_capacitance {Y 0.15pF} arcs {}]]
  vacap::cmd_plan [file join $dir pin_A] 1
} -returnCodes error -match glob -result {deck: max_capacitance record */maxcap/max_capacitance.tcl: Y is '0.15pF', neither a number nor NOT_MEASURED}

test split-plan-other-corner {a max_capacitance record of another corner fails} -body {
  set dir [test_dir split-plan-corner]
  made_up_cell $dir
  write_case [file join $dir maxcap] max_capacitance.tcl [vacap::record_text "another corner, written by tests/split.test" \
    [dict create cell made_up_1 corner ss_100C_1v60 kind plain max_capacitance {Y 0.15} arcs {}]]
  vacap::cmd_plan [file join $dir pin_A] 1
} -returnCodes error -match glob -result {deck: * max_capacitance record * is of corner ss_100C_1v60, not tt_025C_1v80}

test split-plan-pin-tables {a tables run plans the tables of its own pin alone} -body {
  set run [dict create arcs [vacap::arcs::derive_from {A B} {Y {!(A&B)}}] pin B \
             facts {default_max_transition 1.5}]
  lsort -unique [lmap table [vacap::deck::tables $run {} {Y 0.15}] {lindex [split [dict get $table id] /] 0}]
} -result B

test split-run-names {run names: capacitance, maxcap, pin_PIN; anything else fails} -body {
  list [vacap::deck::parse_run_name capacitance] [vacap::deck::parse_run_name maxcap] \
    [vacap::deck::parse_run_name pin_A_N] [catch {vacap::deck::parse_run_name tables} message] $message
} -result {{capacitance {}} {maxcap {}} {tables A_N} 1 {deck: no run 'tables' (capacitance, maxcap or pin_PIN)}}

test split-cell-runs {a cell's runs: its capacitance run, its max_capacitance run and one run an input pin with tables} -body {
  vacap::deck::cell_runs [vacap::arcs::derive_from {A B} {Y {!(A&B)}}]
} -result {{capacitance .} {maxcap maxcap} {tables pin_A A} {tables pin_B B}}

test split-largest-both-orders {a cell's largest memory is the largest run's, in either order; a run without it makes it NOT_MEASURED} -body {
  set a [dict create max_rss_kb 80000 cpu_seconds 1.5]
  set b [dict create max_rss_kb 90000 cpu_seconds 2.25]
  set none [dict create max_rss_kb NOT_MEASURED cpu_seconds NOT_MEASURED]
  list [vacap::gather::largest [list $a $b] max_rss_kb] [vacap::gather::largest [list $b $a] max_rss_kb] \
    [vacap::gather::total [list $a $b] cpu_seconds] [vacap::gather::largest [list $a $none] max_rss_kb] \
    [vacap::gather::total [list $none $b] cpu_seconds]
} -result {90000 90000 3.75 NOT_MEASURED NOT_MEASURED}

test split-run-cost-garbled {a run whose cpu.txt does not read as GNU time's line fails the gather} -body {
  set dir [test_dir split-cost-garbled]
  made_up_cell $dir
  write_case [file join $dir pin_A] cpu.txt "Command terminated by signal 9\n"
  vacap::gather::measure $dir
} -returnCodes error -match glob -result {profile: */pin_A/cpu.txt does not read as user, system and memory: *}

cleanupTests
