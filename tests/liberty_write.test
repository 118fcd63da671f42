# The reading of a run into Liberty figures, and the Liberty writer.
source [file join [file dirname [info script]] common.tcl]

# The second method's lines of a run whose every state agrees: for each
# capacitance line, inv_1, a ramp, and a delay of 10 ps a fF on a sweep
# from 0.5 to 20 fF, so that C2 equals C1.
proc method2_lines { lines } {
  set out {}
  foreach line $lines {
    if { ![regexp {^vacap: cap/([^/]+)/([^/]+)/(\S+) = (\S+)$} $line -> pin edge tail value] } {
      continue
    }
    lappend out "vacap: method2/$pin/$edge/driver = 1" "vacap: method2/$pin/$edge/ramp = 5e-10"
    if { $value ne "NOT_MEASURED" } {
      lappend out "vacap: method2/$pin/$edge/delay/$tail = [expr {$value * 1e4}]"
    }
    foreach c {0.5e-15 2e-15 8e-15 20e-15} {
      lappend out "vacap: method2/$pin/$edge/sweep/$c = [expr {$c * 1e4}]"
    }
  }
  return [lsort -unique $out]
}

# A run folder of a two-input cell with no timing group: capacitances only.
proc cap_run { dir lines } {
  set arcs [dict create inputs {A B} outputs Y functions {Y {(!A) | (!B)}} \
    pins {A {states {B:0 B:1} switch {} hold {}} B {states {A:0 A:1} switch {} hold {}}} groups {}]
  set run [dict create cell made_up_2 corner [vacap::config::corner tt_025C_1v80] kind plain \
    header sky130_fd_sc_hd__tt_025C_1v80.lib facts {default_max_transition 1.5 slew_derate_from_library 1.0} \
    arcs $arcs]
  write_case $dir run.tcl "$run\n"
  write_case $dir vacap.log "[join [concat $lines [method2_lines $lines]] \n]\nvacap: transients = 8\n"
  return [vacap::gather::measure $dir]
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
  write_case $dir meas.tcl [vacap::record_text "written by tests/liberty_write.test" $meas]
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

# A three-state cell as arcs.tcl derives ebufn_8, its runs measured as the
# deck prints them: A driver off with Z held at each rail, Z driver off.
proc three_state_meas { dir lines } {
  set arcs [vacap::arcs::derive_from {A TE_B} {Z (A)} {Z (TE_B)}]
  dict set arcs groups {}
  dict set arcs three_state_groups {}
  set run [dict create cell made_up_ts corner [vacap::config::corner tt_025C_1v80] kind plain \
    header sky130_fd_sc_hd__tt_025C_1v80.lib facts {default_max_transition 1.5 slew_derate_from_library 1.0} \
    arcs $arcs]
  write_case $dir run.tcl "$run\n"
  write_case $dir vacap.log "[join [concat $lines [method2_lines $lines]] \n]\nvacap: transients = 16\n"
  return [vacap::gather::measure $dir]
}

set three_state_full {
  "vacap: cap/A/rise/TE_B:1/held:Z:0 = 3.9e-15" "vacap: cap/A/rise/TE_B:1/held:Z:1 = 4.0e-15"
  "vacap: cap/A/fall/TE_B:1/held:Z:0 = 3.6e-15" "vacap: cap/A/fall/TE_B:1/held:Z:1 = 3.5e-15"
  "vacap: cap/TE_B/rise/A:0 = 9.4e-15" "vacap: cap/TE_B/fall/A:0/start:Z:1 = 9.3e-15"
  "vacap: cap/TE_B/rise/A:1 = 9.7e-15" "vacap: cap/TE_B/fall/A:1/start:Z:0 = 9.1e-15"
  "vacap: cap/Z/rise/A:0,TE_B:1 = 10.7e-15" "vacap: cap/Z/fall/A:0,TE_B:1 = 9.9e-15"
  "vacap: cap/Z/rise/A:1,TE_B:1 = 9.5e-15" "vacap: cap/Z/fall/A:1,TE_B:1 = 11.6e-15"
}

test write-three-state-held {A and Z: the larger of the two holds and states on each edge, with the run that gave it; Z has its own capacitance} -body {
  set meas [three_state_meas [test_dir write-three-state] $three_state_full]
  set p [dict get $meas pins]
  list [dict get $meas problems] \
    [format %.4f [dict get $p A rise_capacitance]] [dict get $p A rise_state] \
    [format %.4f [dict get $p A fall_capacitance]] [dict get $p A fall_state] \
    [format %.4f [dict get $p Z capacitance]] [dict get $p TE_B fall_state]
} -result {{} 0.0040 TE_B:1/held:Z:1 0.0036 TE_B:1/held:Z:0 0.0112 A:0/start:Z:1}

test write-three-state-hold-missing {a missing held run leaves the cell unwritten} -body {
  set lines [lsearch -all -inline -not $three_state_full *held:Z:1*rise*]
  set lines [lsearch -all -inline -not $lines "*cap/A/rise/TE_B:1/held:Z:1 *"]
  dict get [three_state_meas [test_dir write-three-state-missing] $lines] problems
} -result {{capacitance of A, rise edge, side state TE_B:1, held:Z:1 NOT_MEASURED}}

test write-three-state-text {a three-state output: three_state, its capacitance, enable and disable groups; the disable tables on the slew axis alone} -body {
  set arcs [vacap::arcs::derive_from {A TE_B} {Z (A)} {Z (TE_B)}]
  set two [dict create index_1 {0.01 1.5} index_2 {0.0005 0.15} \
             delay {{0.01 0.5} {0.2 0.9}} transition {{0.02 1.0} {0.3 1.4}}]
  set one [dict create index_1 {0.01 0.5 1.5} index_2 {} delay {{0.03 0.06 0.08}} transition {{0.014 0.04 0.11}}]
  set timing {}
  foreach edge {rise fall} {
    lappend timing [dict merge $two [dict create pin A output Z sense positive_unate type combinational edge $edge]]
    lappend timing [dict merge $two [dict create pin TE_B output Z sense negative_unate type three_state_enable edge $edge]]
    lappend timing [dict merge $one [dict create pin TE_B output Z sense positive_unate type three_state_disable edge $edge]]
  }
  set meas [dict create cell made_up_ts facts {default_max_transition 1.5} arcs $arcs \
    pins {A {capacitance 0.0038 rise_capacitance 0.004 fall_capacitance 0.0036}
          TE_B {capacitance 0.0095 rise_capacitance 0.0097 fall_capacitance 0.0093}
          Z {capacitance 0.0111 rise_capacitance 0.0107 fall_capacitance 0.0116}} \
    max_capacitance {Z 0.55} timing $timing]
  set text "library (x) \{\n[vacap::liberty_write::cell_text $meas 26.2752]\n\}\n"
  set cell [lindex [vacap::liberty::groups [lindex [vacap::liberty::parse $text] 0] cell] 0]
  set z [vacap::liberty::group $cell pin Z]
  set types {}
  foreach t [vacap::liberty::groups $z timing] {
    lappend types [vacap::liberty::attr $t timing_type]/[vacap::liberty::attr $t timing_sense]
  }
  set disable [lindex [vacap::liberty::groups $z timing] 2]
  set fall [lindex [vacap::liberty::groups $disable cell_fall] 0]
  list [vacap::liberty::attr $z three_state] [vacap::liberty::attr $z capacitance] $types \
    [vacap::liberty::cattr $fall index_1] [vacap::liberty::cattr $fall values] \
    [llength [vacap::liberty::groups $disable rise_transition]]
} -result {(TE_B) 0.0111 {combinational/positive_unate three_state_enable/negative_unate three_state_disable/positive_unate} {{0.01, 0.5, 1.5}} {{0.03, 0.06, 0.08}} 1}

test write-left-out {a cell on config's left_out list is not written at that kind and corner: CELL.missing holds the reason} -body {
  set dir [test_dir write-left-out]
  set meas [cap_run $dir $full]
  dict set meas cell sky130_fd_sc_hd__ebufn_8
  dict set meas kind extracted
  dict set meas corner [vacap::config::corner ss_125C_1v60]
  write_case $dir meas.tcl [vacap::record_text "written by tests/liberty_write.test" $meas]
  write_case $dir corner_proof.tcl [vacap::corner_proof::record_text [dict create \
    cell sky130_fd_sc_hd__ebufn_8 corner ss_125C_1v60 kind extracted verdict PASS \
    checks {{name deck/temp expected 125 found 125 verdict PASS}}]]
  vacap::cmd_liberty [file join $dir meas.tcl] -out [file join $dir cells ebufn_8.lib]
  list [file exists [file join $dir cells ebufn_8.lib]] \
    [string match "left out of this library (config/cells.tcl): signoff arcs (run M5 of reports/run-extraction-once.md, *" \
       [string trim [vacap::read_text [file join $dir cells ebufn_8.missing]]]] \
    [vacap::config::left_out plain ss_125C_1v60 ebufn_8] \
    [expr {[vacap::config::left_out extracted ss_125C_1v60 sky130_fd_sc_hd__ebufn_8] ne ""}]
} -match glob -output {*not written*} -result {0 1 {} 1}

test write-template-per-shape {two table shapes in one cell, and one on the slew axis alone: a template each, of the length of the tables that name it} -body {
  set arcs [vacap::arcs::derive_from {A TE_B} {Z (A)} {Z (TE_B)}]
  set two [dict create index_1 {0.01 1.5} index_2 {0.0005 0.15} \
             delay {{0.01 0.5} {0.2 0.9}} transition {{0.02 1.0} {0.3 1.4}}]
  set three [dict create index_1 {0.01 0.5 1.5} index_2 {0.0005 0.15} \
             delay {{0.01 0.5} {0.1 0.6} {0.2 0.9}} transition {{0.02 1.0} {0.1 1.1} {0.3 1.4}}]
  set one [dict create index_1 {0.01 0.5 1.5} index_2 {} delay {{0.03 0.06 0.08}} transition {{0.014 0.04 0.11}}]
  set timing {}
  foreach edge {rise fall} {
    lappend timing [dict merge $two [dict create pin A output Z sense positive_unate type combinational edge $edge]]
    lappend timing [dict merge $three [dict create pin TE_B output Z sense negative_unate type three_state_enable edge $edge]]
    lappend timing [dict merge $one [dict create pin TE_B output Z sense positive_unate type three_state_disable edge $edge]]
  }
  set meas [dict create cell made_up_ts facts {default_max_transition 1.5} arcs $arcs \
    pins {A {capacitance 0.0038 rise_capacitance 0.004 fall_capacitance 0.0036}
          TE_B {capacitance 0.0095 rise_capacitance 0.0097 fall_capacitance 0.0093}
          Z {capacitance 0.0111 rise_capacitance 0.0107 fall_capacitance 0.0116}} \
    max_capacitance {Z 0.55} timing $timing]
  set cell [vacap::liberty_write::cell_text $meas 26.2752]
  set text "library (x) \{\n[vacap::liberty_write::templates_text $cell]\n$cell\n\}\n"
  set library [lindex [vacap::liberty::parse $text] 0]
  set result {}
  foreach t [vacap::liberty::groups $library lu_table_template] {
    set name [vacap::liberty::name $t]
    set n1 [llength [split [lindex [vacap::liberty::cattr $t index_1] 0] ,]]
    set n2 [expr {[catch {vacap::liberty::cattr $t index_2} i2] ? 0 : [llength [split [lindex $i2 0] ,]]}]
    lappend result $name $n1 $n2
  }
  # every table of the cell against its template's length
  set z [vacap::liberty::group [lindex [vacap::liberty::groups $library cell] 0] pin Z]
  set bad 0
  foreach timing [vacap::liberty::groups $z timing] {
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
      foreach table [vacap::liberty::groups $timing $kind] {
        set i1 [llength [split [lindex [vacap::liberty::cattr $table index_1] 0] ,]]
        set i2 [expr {[catch {vacap::liberty::cattr $table index_2} v] ? 0 : [llength [split [lindex $v 0] ,]]}]
        if { [vacap::liberty::name $table] ne [vacap::liberty_write::template_name $i1 $i2] } {
          incr bad
        }
      }
    }
  }
  list $result $bad
} -result {{vacap_delay_2x2 2 2 vacap_delay_3 3 0 vacap_delay_3x2 3 2} 0}

test write-template-unknown {a table that names a template of no table shape fails the merge's template list} -body {
  vacap::liberty_write::templates_text "cell_rise (vacap_delay_template) \{\n\}"
} -returnCodes error -result {liberty_write: a table names the template 'vacap_delay_template', which is no table shape}

test write-c2-written-state {rise_c2 and fall_c2 are method 2 in the states that method 1 wrote} -body {
  set meas [cap_run [test_dir write-c2] $full]
  set a [dict get $meas pins A]
  list [format %.4f [dict get $a rise_c2]] [format %.4f [dict get $a fall_c2]] [llength [dict get $meas method2]]
} -result {0.0022 0.0019 8}

test write-methods-disagree {a state whose method 2 lies 8 % above method 1 leaves the cell unwritten, with its error} -body {
  set dir [test_dir write-disagree]
  set meas [cap_run $dir $full]
  set log [vacap::read_text [file join $dir vacap.log]]
  set log [string map {"method2/A/rise/delay/B:0 = 1.5e-11" "method2/A/rise/delay/B:0 = 1.62e-11"} $log]
  write_case $dir vacap.log $log
  dict get [vacap::gather::measure $dir] problems
} -result {{two methods disagree: cap/A/rise/B:0, C1 1.5 fF, C2 1.62 fF (+8.00 %), bound 5 % or 0.05 fF (inv_1, input ramp 500 ps)}}

cleanupTests
