# The corner proof
source [file join [file dirname [info script]] common.tcl]
set ::env(OMP_NUM_THREADS) 1

proc cap5f_run { corner_name } {
  set corner [vacap::config::corner $corner_name]
  set facts [vacap::liberty::header_facts [vacap::liberty::read_header \
    [vacap::config::kit_file lib [dict get $corner header]]]]
  set netlist [case_file cap5f.spice]
  set arcs [dict create inputs A outputs Y functions {Y A} \
              pins {A {states - switch {} hold -}} groups {}]
  return [dict create cell cap5f corner $corner kind plain \
            netlist $netlist ports [vacap::netlist::ports $netlist cap5f] \
            header [dict get $corner header] facts $facts arcs $arcs \
            vdd [dict get $corner vdd] cap_slew [vacap::config::cap_slew] \
            models [vacap::config::kit_file models]]
}

# Replace text in a file; an edit that changes nothing is an error, so
# that no case passes for want of its fault.
proc edit_file { path args } {
  set text [vacap::read_text $path]
  set new [string map $args $text]
  if { $new eq $text } {
    error "edit of $path changed nothing"
  }
  write_case [file dirname $path] [file tail $path] $new
}

proc edit_regsub { path re with {all -all} } {
  set text [vacap::read_text $path]
  if { $all eq "-all" } {
    set n [regsub -all -- $re $text $with new]
  } else {
    set n [regsub -- $re $text $with new]
  }
  if { $n == 0 } {
    error "edit of $path changed nothing"
  }
  write_case [file dirname $path] [file tail $path] $new
}

proc ngspice_run { name corner_name args } {
  set dir [test_dir corner-proof-run-$name]
  vacap::deck::write $dir [cap5f_run $corner_name] capacitance
  if { [llength $args] > 0 } {
    edit_file [file join $dir char.cir] {*}$args
  }
  run_ngspice $dir char.cir
  return $dir
}

proc copy_run { from name } {
  set dir [test_dir corner-proof-$name]
  foreach path [glob -directory $from *] {
    file copy $path $dir
  }
  return $dir
}

proc failed_names { record } {
  set names {}
  foreach check [vacap::corner_proof::failed $record] {
    lappend names [dict get $check name]
  }
  return [lsort $names]
}

# The verdict and the names of the failed checks.
proc proof { dir } {
  set record [vacap::corner_proof::prove $dir]
  return [list [dict get $record verdict] [failed_names $record]]
}

# Run the made-up cell cap5f (tests/cases/cap5f.spice, the two capacitance
# transients only) five times: a 125 C deck at 100 C, the ss_100C_1v60 deck
# with its section changed to tt, the ss_100C_1v60 deck as written, the
# cold corner's deck at +40 C and the cold corner's deck as written. Every
# other case is a copy of one of them with one input edited.
set ::hot_at_100 [ngspice_run hot-at-100 ss_125C_1v60 ".temp 125\n" ".temp 100\n"]
set ::tt_at_ss [ngspice_run tt-at-ss ss_100C_1v60 ".spice\" ss\n" ".spice\" tt\n"]
set ::match [ngspice_run match ss_100C_1v60]
set ::cold_at_40 [ngspice_run cold-at-40 ss_n40C_1v60 ".temp -40\n" ".temp 40\n"]
set ::cold [ngspice_run cold ss_n40C_1v60]
set ::models [case_file corner_models.spice]
set ::tt_models [vacap::config::kit_file models]

################################################################
# The real runs.

test corner-proof-hot-deck-at-100C {a 125 C deck run at 100 C fails, on the deck and on ngspice's TEMP lines} -body {
  proof $::hot_at_100
} -result {FAIL {deck/temp ngspice/temp}}

test corner-proof-hot-deck-text-restored {the same run with its deck text put back to 125 C fails on ngspice's own TEMP lines} -body {
  set dir [copy_run $::hot_at_100 hot-restored]
  edit_file [file join $dir char.cir] ".temp 100\n" ".temp 125\n"
  proof $dir
} -result {FAIL ngspice/temp}

test corner-proof-tt-at-ss {a tt section loaded at an ss corner fails, on the deck and on each echoed model parameter} -body {
  proof $::tt_at_ss
} -result {FAIL {deck/lib/section echo/model/sw_tox_lv_corner echo/model/sw_vth0_sky130_fd_pr__nfet_01v8 echo/model/sw_vth0_sky130_fd_pr__pfet_01v8}}

test corner-proof-tt-at-ss-text-restored {the same run with its .lib line put back to ss fails on the parameters that ngspice echoed} -body {
  set dir [copy_run $::tt_at_ss tt-restored]
  edit_file [file join $dir char.cir] ".spice\" tt\n" ".spice\" ss\n"
  proof $dir
} -result {FAIL {echo/model/sw_tox_lv_corner echo/model/sw_vth0_sky130_fd_pr__nfet_01v8 echo/model/sw_vth0_sky130_fd_pr__pfet_01v8}}

test corner-proof-tt-at-ss-figures {ngspice echoed tt's values in that run: 4.148e-9, 0, 0} -body {
  set log [vacap::ngspice_log::read [file join $::tt_at_ss vacap.log]]
  lmap key {sw_tox_lv_corner sw_vth0_sky130_fd_pr__nfet_01v8 sw_vth0_sky130_fd_pr__pfet_01v8} {
    expr {double([dict get $log corner/$key])}
  }
} -result {4.148e-9 0.0 0.0}

test corner-proof-match {the ss_100C_1v60 deck as written passes, every check of it} -body {
  set record [vacap::corner_proof::prove $::match]
  list [dict get $record verdict] [llength [dict get $record checks]] [failed_names $record]
} -result {PASS 25 {}}

################################################################
# The cold corner: a temperature below 0 C must keep its sign in the deck,
# on ngspice's TEMP lines and in operating_conditions.

test corner-proof-cold-deck-at-40C {a -40 C deck run at +40 C fails against the corner and the shipped operating_conditions at -40 C, on the deck and on ngspice's TEMP lines} -body {
  set record [vacap::corner_proof::prove $::cold_at_40]
  set conditions {}
  foreach check [dict get $record checks] {
    if { [dict get $check name] in {liberty/shipped/temperature liberty/vacap/temperature} } {
      lappend conditions [dict get $check name] [dict get $check found] [dict get $check verdict]
    }
  }
  list [proof $::cold_at_40] $conditions
} -result {{FAIL {deck/temp ngspice/temp}} {liberty/shipped/temperature -40.000000000 PASS liberty/vacap/temperature -40 PASS}}

test corner-proof-cold-temp-lost-sign {a TEMP line that lost its sign (40 for -40) fails} -body {
  set dir [copy_run $::cold cold-lost-sign]
  edit_regsub [file join $dir ngspice.log] {TEMP = -40.000000 } {TEMP = 40.000000 } -first
  proof $dir
} -result {FAIL ngspice/temp}

test corner-proof-cold-match {the ss_n40C_1v60 deck as written passes, every check of it, with -40 read from the deck, the TEMP lines and both operating_conditions} -body {
  set record [vacap::corner_proof::prove $::cold]
  set temps {}
  foreach check [dict get $record checks] {
    if { [string match *temp* [dict get $check name]] } {
      lappend temps [dict get $check name] [dict get $check found]
    }
  }
  list [dict get $record verdict] [llength [dict get $record checks]] [failed_names $record] $temps
} -result {PASS 25 {} {claim/temp -40 deck/temp -40 ngspice/temp {-40.000000 on 2} liberty/shipped/temperature -40.000000000 liberty/vacap/temperature -40}}

################################################################
# ngspice's TEMP lines.

test corner-proof-no-temp-line {a log without the TEMP line fails} -body {
  set dir [copy_run $::match no-temp]
  edit_regsub [file join $dir ngspice.log] {Doing analysis at TEMP[^\n]*\n} ""
  proof $dir
} -result {FAIL {ngspice/analyses ngspice/temp}}

test corner-proof-temp-count-fewer {one TEMP line fewer than the transients fails} -body {
  set dir [copy_run $::match temp-fewer]
  edit_regsub [file join $dir ngspice.log] {Doing analysis at TEMP[^\n]*\n} "" -first
  proof $dir
} -result {FAIL ngspice/analyses}

test corner-proof-temp-count-more {more TEMP lines than the transients fails} -body {
  set dir [copy_run $::match temp-more]
  edit_file [file join $dir vacap.log] "vacap: transients = 2\n" "vacap: transients = 1\n"
  proof $dir
} -result {FAIL ngspice/analyses}

test corner-proof-temp-just-past {a TEMP line 2e-6 C off the corner fails} -body {
  set dir [copy_run $::match temp-past]
  edit_regsub [file join $dir ngspice.log] {TEMP = 100.000000 } {TEMP = 100.000002 } -first
  proof $dir
} -result {FAIL ngspice/temp}

test corner-proof-temp-within {a TEMP line 5e-7 C off the corner passes} -body {
  set dir [copy_run $::match temp-within]
  edit_regsub [file join $dir ngspice.log] {TEMP = 100.000000 } {TEMP = 100.0000005 } -first
  proof $dir
} -result {PASS {}}

test corner-proof-temp-garbled {a TEMP line that does not parse fails} -body {
  set dir [copy_run $::match temp-garbled]
  edit_regsub [file join $dir ngspice.log] {TEMP = 100.000000 } {TEMP = hot } -first
  proof $dir
} -result {FAIL ngspice/temp}

test corner-proof-no-ngspice-log {no ngspice.log fails} -body {
  set dir [copy_run $::match no-ngspice-log]
  file delete [file join $dir ngspice.log]
  proof $dir
} -result {FAIL ngspice}

################################################################
# The echoed figures.

test corner-proof-echo-missing {a model parameter that was not echoed fails} -body {
  set dir [copy_run $::match echo-missing]
  edit_regsub [file join $dir vacap.log] {vacap: corner/sw_tox_lv_corner[^\n]*\n} ""
  set record [vacap::corner_proof::prove $dir]
  list [failed_names $record] [dict get [lindex [vacap::corner_proof::failed $record] 0] found]
} -result {echo/model/sw_tox_lv_corner NOT_MEASURED}

test corner-proof-echo-just-past {sw_tox_lv_corner 2e-9 above the section's value fails} -body {
  set dir [copy_run $::match echo-past]
  edit_file [file join $dir vacap.log] "corner/sw_tox_lv_corner = 4.3E-09" \
    "corner/sw_tox_lv_corner = [expr {4.3e-9 * (1 + 2e-9)}]"
  proof $dir
} -result {FAIL echo/model/sw_tox_lv_corner}

test corner-proof-echo-just-below {sw_tox_lv_corner 2e-9 below the section's value fails} -body {
  set dir [copy_run $::match echo-below]
  edit_file [file join $dir vacap.log] "corner/sw_tox_lv_corner = 4.3E-09" \
    "corner/sw_tox_lv_corner = [expr {4.3e-9 * (1 - 2e-9)}]"
  proof $dir
} -result {FAIL echo/model/sw_tox_lv_corner}

test corner-proof-echo-within {sw_tox_lv_corner 5e-10 off the section's value passes} -body {
  set dir [copy_run $::match echo-within]
  edit_file [file join $dir vacap.log] "corner/sw_tox_lv_corner = 4.3E-09" \
    "corner/sw_tox_lv_corner = [expr {4.3e-9 * (1 + 5e-10)}]"
  proof $dir
} -result {PASS {}}

test corner-proof-echo-supply {an echoed VPWR of 1.8 V at a 1.6 V corner fails} -body {
  set dir [copy_run $::match echo-supply]
  edit_file [file join $dir vacap.log] "corner/VPWR = 1.6\n" "corner/VPWR = 1.8\n"
  proof $dir
} -result {FAIL echo/supply/VPWR}

test corner-proof-echo-garbled {a vacap.log line that does not parse fails the echo and the count} -body {
  set dir [copy_run $::match echo-garbled]
  edit_file [file join $dir vacap.log] "corner/VPB = 1.6\n" "corner/VPB 1.6\n"
  proof $dir
} -result {FAIL {echo ngspice/analyses}}

################################################################
# The claim and the deck text.

test corner-proof-no-run {an empty folder fails, and its record says so} -body {
  set dir [test_dir corner-proof-empty]
  set record [vacap::corner_proof::prove $dir]
  list [dict get $record cell] [dict get $record verdict] [failed_names $record]
} -result {unknown FAIL input/run.tcl}

test corner-proof-claim-section {a run.tcl whose corner names another section than config fails} -body {
  set dir [copy_run $::match claim-section]
  edit_file [file join $dir run.tcl] "name ss_100C_1v60 section ss " "name ss_100C_1v60 section tt "
  proof $dir
} -result {FAIL claim/section}

test corner-proof-deck-supply {a deck whose VPB source reads 1.8 V at a 1.6 V corner fails} -body {
  set dir [copy_run $::match deck-supply]
  edit_file [file join $dir char.cir] "Vvpb vpb 0 1.60\n" "Vvpb vpb 0 1.8\n"
  proof $dir
} -result {FAIL deck/supply/VPB}

test corner-proof-deck-two-temps {a deck with a second temperature (.option temp=) fails} -body {
  set dir [copy_run $::match deck-two-temps]
  edit_file [file join $dir char.cir] ".temp 100\n" ".temp 100\n.option temp=100\n"
  proof $dir
} -result {FAIL deck/temp}

test corner-proof-deck-supply-alter {a stage script that alters a supply source after the echo fails} -body {
  set dir [copy_run $::match deck-alter]
  write_case $dir stage1.cir "*ng_script\nalter vvpwr = 1.8\n"
  set record [vacap::corner_proof::prove $dir]
  list [failed_names $record] [dict get [lindex [vacap::corner_proof::failed $record] 0] found]
} -result {deck/supply_alter {stage1.cir: alter vvpwr = 1.8}}

test corner-proof-deck-no-lib {a deck with no .lib line fails} -body {
  set dir [copy_run $::match deck-no-lib]
  edit_regsub [file join $dir char.cir] {\n\.lib [^\n]*\n} "\n"
  proof $dir
} -result {FAIL deck/lib}

################################################################
# The command and its record.

test corner-proof-command-fail {vacap corner-proof: one line a failed check, a last line FAIL, an error, and the record} -body {
  set dir [copy_run $::tt_at_ss command-fail]
  set code [catch {vacap::cmd_corner_proof $dir} message]
  set record [vacap::corner_proof::read_record [file join $dir corner_proof.tcl]]
  list $code $message [dict get $record verdict] [failed_names $record]
} -output "*  FAIL deck/lib/section: expected ss, found tt\n*  FAIL echo/model/sw_tox_lv_corner: expected 4.3e-9, found 4.148E-09\n*" \
  -match glob -result {1 {vacap corner-proof cap5f ss_100C_1v60 plain: FAIL} FAIL {deck/lib/section echo/model/sw_tox_lv_corner echo/model/sw_vth0_sky130_fd_pr__nfet_01v8 echo/model/sw_vth0_sky130_fd_pr__pfet_01v8}}

test corner-proof-command-pass {vacap corner-proof on the matching run: a last line PASS, and a record that reads back} -body {
  set dir [copy_run $::match command-pass]
  set out [file join $dir elsewhere proof.tcl]
  vacap::cmd_corner_proof $dir -out $out
  set record [vacap::corner_proof::read_record $out]
  list [dict get $record cell] [dict get $record corner] [dict get $record kind] [dict get $record verdict] \
    [vacap::corner_proof::refusal $record cap5f ss_100C_1v60 plain]
} -output "vacap corner-proof cap5f ss_100C_1v60 plain: PASS\n" -result {cap5f ss_100C_1v60 plain PASS {}}

################################################################
# The evaluator and the model file.

test corner-proof-eval-kit-ss {the kit's ss value of sw_tox_lv_corner is 4.3e-9 (hand: 4.148e-9 + 1.52e-10)} -body {
  set v [vacap::corner_proof::param_value [vacap::corner_proof::section_params $::tt_models ss] sw_tox_lv_corner]
  expr {abs($v - (4.148e-9 + 1.52e-10)) <= 1e-9 * 4.3e-9}
} -result 1

test corner-proof-eval-kit-sections {the kit's tt, sf and fs values of the three parameters} -body {
  lmap section {tt sf fs} {
    set params [vacap::corner_proof::section_params $::tt_models $section]
    lmap name {sw_tox_lv_corner sw_vth0_sky130_fd_pr__nfet_01v8 sw_vth0_sky130_fd_pr__pfet_01v8} {
      vacap::fmt [vacap::corner_proof::param_value $params $name]
    }
  }
} -result {{4.148e-09 0 0} {4.148e-09 -0.027 -0.037} {4.148e-09 0.027 0.037}}

test corner-proof-eval-numbers {numbers as SPICE reads them: decimal, in double precision} -body {
  set p [dict create corner_factor {value 1.0}]
  list [vacap::corner_proof::evaluate 010 $p] [vacap::corner_proof::evaluate {1/4} $p] \
    [vacap::corner_proof::evaluate {{0.0+CORNER_FACTOR*-0.01}} $p]
} -result {10.0 0.25 -0.01}

test corner-proof-eval-garbled {a garbled expression fails: each of them} -body {
  set p [dict create corner_factor {value 1.0} sw_polycd {error "not evaluated"}]
  lmap expression {
    {{4.148e-09+corner_factor*}} {AGAUSS(0,1.5e-09,1)} {[exec true]} {$corner_factor}
    {unknown_name*2} {sw_polycd+1} {1/0} {5f} {(1+2} {} {1,2}
  } {
    catch {vacap::corner_proof::evaluate $expression $p}
  }
} -result {1 1 1 1 1 1 1 1 1 1 1}

test corner-proof-section-case {a made-up section in the kit's form: its params, continuation line and include} -body {
  set params [vacap::corner_proof::section_params $::models ss]
  list [expr {abs([vacap::corner_proof::param_value $params sw_tox_lv_corner] - 4.3e-9) <= 1e-9 * 4.3e-9}] \
    [vacap::corner_proof::param_value $params SW_VTH0_SKY130_FD_PR__NFET_01V8] \
    [catch {vacap::corner_proof::param_value $params sw_polycd}] \
    [catch {vacap::corner_proof::param_value $params sw_vth0_sky130_fd_pr__pfet_01v8}]
} -result {1 0.015 1 1}

test corner-proof-section-faults {a name read later, an unparsed .param line, no .endl, no section: each fails} -body {
  list [catch {vacap::corner_proof::param_value [vacap::corner_proof::section_params $::models late] sw_tox_lv_corner}] \
    [catch {vacap::corner_proof::param_value [vacap::corner_proof::section_params $::models garbled] sw_tox_lv_corner}] \
    [catch {vacap::corner_proof::section_params $::models open}] \
    [catch {vacap::corner_proof::section_params $::models xx}]
} -result {1 1 1 1}

################################################################
# The Liberty: vacap liberty and vacap merge.

# A cell with no table, so that its one run is the capacitance run in
# the same folder
proc refused_meas { dir } {
  set arcs [dict create inputs A outputs Y functions {Y A} pins {A {states - switch {} hold -}} groups {}]
  set meas [dict create cell made_up_2 corner [vacap::config::corner tt_025C_1v80] kind plain \
              arcs $arcs runs {{name capacitance}} problems {{a problem that writes CELL.missing}}]
  write_case $dir vacap.log "vacap: transients = 0\n"
  write_case $dir meas.tcl [vacap::record_text "made up for tests/corner_proof.test" $meas]
  return [file join $dir meas.tcl]
}

proc proof_record { cell corner verdict } {
  set check [dict create name deck/temp expected 25 found 25 verdict $verdict]
  return [vacap::corner_proof::record_text [dict create cell $cell corner $corner kind plain \
            verdict $verdict checks [list $check]]]
}

test corner-proof-liberty-no-proof {vacap liberty refuses a cell whose corner_proof.tcl is missing, and writes neither file} -body {
  set dir [test_dir corner-proof-liberty-none]
  set code [catch {vacap::cmd_liberty [refused_meas $dir] -out [file join $dir cells made_up_2.lib]} message]
  list $code $message [glob -nocomplain -directory [file join $dir cells] *]
} -match glob -result {1 {liberty: made_up_2 at tt_025C_1v80, plain: not written: no corner proof */corner_proof.tcl} {}}

test corner-proof-liberty-fail {vacap liberty refuses a cell whose corner_proof.tcl reads FAIL} -body {
  set dir [test_dir corner-proof-liberty-fail]
  write_case $dir corner_proof.tcl [proof_record made_up_2 tt_025C_1v80 FAIL]
  catch {vacap::cmd_liberty [refused_meas $dir] -out [file join $dir cells made_up_2.lib]} message
  set message
} -match glob -result {liberty: made_up_2 at tt_025C_1v80, plain: not written: corner proof */corner_proof.tcl: it reads FAIL}

test corner-proof-liberty-other-corner {vacap liberty refuses a PASS record of another corner} -body {
  set dir [test_dir corner-proof-liberty-other]
  write_case $dir corner_proof.tcl [proof_record made_up_2 ss_100C_1v60 PASS]
  catch {vacap::cmd_liberty [refused_meas $dir] -out [file join $dir cells made_up_2.lib]} message
  set message
} -match glob -result {*: it is the proof of corner ss_100C_1v60, not tt_025C_1v80}

test corner-proof-liberty-garbled {vacap liberty refuses a corner_proof.tcl that does not read} -body {
  set dir [test_dir corner-proof-liberty-garbled]
  write_case $dir corner_proof.tcl "cell made_up_2 verdict PASS checks \{\n"
  catch {vacap::cmd_liberty [refused_meas $dir] -out [file join $dir cells made_up_2.lib]} message
  set message
} -match glob -result {*: corner proof */corner_proof.tcl does not read: *}

test corner-proof-liberty-pass {with a PASS record vacap liberty goes on to the cell (here: its reasons in CELL.missing)} -body {
  set dir [test_dir corner-proof-liberty-pass]
  write_case $dir corner_proof.tcl [proof_record made_up_2 tt_025C_1v80 PASS]
  vacap::cmd_liberty [refused_meas $dir] -out [file join $dir cells made_up_2.lib]
  file exists [file join $dir cells made_up_2.missing]
} -output "*not written*" -match glob -result 1

# A planted fault: a header that writes 25 C at ss_100C_1v60.
proc with_cold_header { script } {
  rename vacap::liberty_write::header_text vacap::liberty_write::header_text_kept
  proc vacap::liberty_write::header_text { kind corner facts header_file } {
    return [string map {"temperature : 100;" "temperature : 25;"} \
              [header_text_kept $kind $corner $facts $header_file]]
  }
  set code [catch {uplevel 1 $script} result]
  rename vacap::liberty_write::header_text ""
  rename vacap::liberty_write::header_text_kept vacap::liberty_write::header_text
  return [list $code $result]
}

test corner-proof-merge-conditions {vacap merge reads the written operating_conditions back: 25 C at ss_100C_1v60 fails and deletes the library} -body {
  set dir [test_dir corner-proof-merge]
  set out [file join $dir ss_100C_1v60.lib]
  lassign [with_cold_header { vacap::cmd_merge plain ss_100C_1v60 -out $out }] code message
  list $code $message [file exists $out]
} -match glob -result {1 {merge: */ss_100C_1v60.lib: operating_conditions temperature 25, voltage 1.6; ss_100C_1v60 is 100 C, 1.60 V; deleted} 0}

test corner-proof-merge-intact {vacap merge with the header as written keeps the library} -body {
  set dir [test_dir corner-proof-merge-intact]
  set out [file join $dir ss_100C_1v60.lib]
  vacap::cmd_merge plain ss_100C_1v60 -out $out
  file exists $out
} -result 1

test corner-proof-vacap-header {the corner proof reads the same planted fault in vacap's header} -body {
  set dir [copy_run $::match vacap-header]
  lassign [with_cold_header { proof $dir }] code result
  set result
} -result {FAIL liberty/vacap/temperature}

################################################################
# The circuit of the larger drivers (tests/cases/cap12f.spice: a pin too
# heavy for inv_1, so that the second method loads method2_large.cir).

proc heavy_run {} {
  set dir [test_dir corner-proof-run-heavy]
  set run [dict replace [cap5f_run ss_100C_1v60] cell cap12f netlist [case_file cap12f.spice] \
             ports [vacap::netlist::ports [case_file cap12f.spice] cap12f]]
  vacap::deck::write $dir $run {capacitance method2}
  puts "corner_proof.test: ngspice on cap12f with the larger drivers"
  run_ngspice $dir char.cir
  return $dir
}
set ::heavy [heavy_run]

test corner-proof-large-match {a run that loaded method2_large.cir passes, with its deck and echo checked} -body {
  set record [vacap::corner_proof::prove $::heavy]
  set names [lmap check [dict get $record checks] {dict get $check name}]
  list [dict get $record verdict] [llength [lsearch -all $names deck/method2_large/*]] \
    [llength [lsearch -all $names echo/*method2_large/*]]
} -result {PASS 7 7}

test corner-proof-large-section {method2_large.cir at the tt section fails} -body {
  set dir [copy_run $::heavy large-section]
  edit_file [file join $dir method2_large.cir] ".spice\" ss\n" ".spice\" tt\n"
  proof $dir
} -result {FAIL deck/method2_large/lib/section}

test corner-proof-large-echo {an echoed parameter of the larger drivers' circuit 2e-9 off fails} -body {
  set dir [copy_run $::heavy large-echo]
  edit_regsub [file join $dir vacap.log] {corner/method2_large/sw_tox_lv_corner = [^\n]*} \
    {corner/method2_large/sw_tox_lv_corner = 4.302e-09}
  proof $dir
} -result {FAIL echo/model/method2_large/sw_tox_lv_corner}

test corner-proof-large-no-file {figures of the larger drivers' circuit without its deck fail} -body {
  set dir [copy_run $::heavy large-no-file]
  file delete [file join $dir method2_large.cir]
  proof $dir
} -result {FAIL echo/method2_large}

cleanupTests
