# Findings table tests
source [file join [file dirname [info script]] common.tcl]

set columns $vacap::findings::columns

# Build a pin's figures in pF, method 2 reading what method 1 read unless given
proc pin_entry { rise fall {rise_c2 ""} {fall_c2 ""} } {
  set cap NOT_MEASURED
  if { $rise ne "NOT_MEASURED" && $fall ne "NOT_MEASURED" } {
    set cap [expr {($rise + $fall) / 2.0}]
  }
  if { $rise_c2 eq "" } {
    set rise_c2 $rise
  }
  if { $fall_c2 eq "" } {
    set fall_c2 $fall
  }
  return [dict create rise_capacitance $rise rise_state B:0 fall_capacitance $fall \
            fall_state B:0 capacitance $cap rise_c2 $rise_c2 fall_c2 $fall_c2]
}

# Build one method2 record in a made-up side state
proc record { pin edge c1 c2 verdict {state B:0} {written 1} } {
  set err NOT_MEASURED
  if { [vacap::findings::positive $c1] && [vacap::findings::positive $c2] } {
    set err [expr {100.0 * ($c2 - $c1) / $c1}]
  }
  return [dict create pin $pin edge $edge key cap/$pin/$edge/$state written $written \
            c1 $c1 c2 $c2 error_pct $err verdict $verdict driver inv_1 input_ramp_ps 100 \
            reason "written by tests/findings.test"]
}

# Build the written runs' records of pins. They read AGREE whatever their
# figures, so that a row's own verdict can be tested apart from them.
proc agreeing { pins } {
  set records {}
  dict for {pin entry} $pins {
    foreach edge {rise fall} {
      set c1 [dict get $entry ${edge}_capacitance]
      set c2 [dict get $entry ${edge}_c2]
      set verdict AGREE
      if { $c1 eq "NOT_MEASURED" || $c2 eq "NOT_MEASURED" } {
        set verdict NOT_MEASURED
      }
      lappend records [record $pin $edge $c1 $c2 $verdict]
    }
  }
  return $records
}

# Write meas.tcl into a run folder
proc write_meas { dir meas } {
  return [write_case $dir meas.tcl [vacap::record_text "written by tests/findings.test" $meas]]
}

# Write a run folder under build/tests: meas.tcl, a one-line char.cir and,
# unless proof is "", corner_proof.tcl. The method2 records are the
# agreeing ones of the pins followed by extra. Returns the path of meas.tcl.
proc run_folder { name cell corner kind pins {proof PASS} {extra {}} } {
  set dir [test_dir findings-$name]
  set meas [dict create cell $cell corner [vacap::config::corner $corner] kind $kind \
              pins $pins problems {} method2 [concat [agreeing $pins] $extra]]
  write_case $dir char.cir "* deck of $name, written by tests/findings.test\n"
  if { $proof ne "" } {
    write_case $dir corner_proof.tcl "cell $cell corner $corner kind $kind verdict $proof checks {}\n"
  }
  return [write_meas $dir $meas]
}

# Judge runs against tests/cases/findings_shipped.lib at tt_025C_1v80
proc case_rows { paths cells } {
  set runs {}
  foreach path $paths {
    lappend runs [vacap::findings::read_run $path]
  }
  set refs [dict create tt_025C_1v80 \
    [vacap::findings::shipped_values [case_file findings_shipped.lib] $cells]]
  return [vacap::findings::rows $runs $refs]
}

# Pick the named columns of the rows of one quantity
proc pick { rows quantity names } {
  set out {}
  foreach row $rows {
    if { [lindex $row 4] ne $quantity } {
      continue
    }
    set item {}
    foreach name $names {
      lappend item [lindex $row [lsearch -exact $::columns $name]]
    }
    lappend out $item
  }
  return $out
}

# Collect each pin's verdicts in row order
proc verdicts { rows } {
  set out [dict create]
  foreach row $rows {
    dict lappend out [lindex $row 1] [lindex $row 10]
  }
  return $out
}

# Collect the messages of failed reads, the path written as FILE
proc read_errors { paths } {
  set messages {}
  foreach path $paths {
    if { [catch {vacap::findings::read_run $path} message] } {
      lappend messages [string map [list $path FILE] $message]
    } else {
      lappend messages "read"
    }
  }
  return $messages
}

set all_1f [dict create A [pin_entry 0.001 0.001] B [pin_entry 0.001 0.001] \
              C [pin_entry 0.001 0.001] D [pin_entry 0.001 0.001]]

test findings-extracted-limit {extracted, 10 %: just past and just inside, positive and negative} -body {
  # Measured 1.000 fF; shipped 1.1001, 1.0999, 0.8999, 0.9001 fF.
  set rows [case_rows [list [run_folder ext made_up_ext tt_025C_1v80 extracted $all_1f]] made_up_ext]
  pick $rows capacitance {pin error_pct limit verdict}
} -result {{A 10.01 {10 %} DEVIATES} {B 9.99 {10 %} WITHIN} {C -10.01 {10 %} DEVIATES} {D -9.99 {10 %} WITHIN}}

test findings-plain-limit {plain, 25 %: just past and just inside, positive and negative} -body {
  # Measured 1.000 fF; shipped 1.2501, 1.2499, 0.7499, 0.7501 fF.
  set rows [case_rows [list [run_folder plain made_up_plain tt_025C_1v80 plain $all_1f]] made_up_plain]
  pick $rows capacitance {pin error_pct limit verdict}
} -result {{A 25.01 {25 %} DEVIATES} {B 24.99 {25 %} WITHIN} {C -25.01 {25 %} DEVIATES} {D -24.99 {25 %} WITHIN}}

test findings-mean-both-orders {capacitance: the mean of rise and fall, rise larger (A) and fall larger (B), through vacap measure} -setup {
  set dir [test_dir findings-mean]
  set arcs [dict create inputs {A B} outputs Y functions {Y {(!A) | (!B)}} \
    pins {A {states {B:0 B:1} switch {} hold {}} B {states {A:0 A:1} switch {} hold {}}} groups {}]
  write_case $dir run.tcl "[dict create cell made_up_2 corner [vacap::config::corner tt_025C_1v80] \
    kind plain header sky130_fd_sc_hd__tt_025C_1v80.lib \
    facts {default_max_transition 1.5 slew_derate_from_library 1.0} arcs $arcs]\n"
  # A: rise 2.2 fF (B:1) over fall 1.9 fF (B:0); B: fall 2.4 fF (A:1) over rise 2.1 fF (A:1).
  write_case $dir vacap.log [join {
    "vacap: cap/A/rise/B:0 = 1.5e-15" "vacap: cap/A/rise/B:1 = 2.2e-15"
    "vacap: cap/A/fall/B:0 = 1.9e-15" "vacap: cap/A/fall/B:1 = 1.4e-15"
    "vacap: cap/B/rise/A:0 = 2.0e-15" "vacap: cap/B/rise/A:1 = 2.1e-15"
    "vacap: cap/B/fall/A:0 = 1.8e-15" "vacap: cap/B/fall/A:1 = 2.4e-15"
    "vacap: transients = 8" ""} \n]
  write_case $dir char.cir "* deck of findings-mean, written by tests/findings.test\n"
  write_case $dir corner_proof.tcl "cell made_up_2 corner tt_025C_1v80 kind plain verdict PASS checks {}\n"
} -body {
  vacap::cmd_measure $dir
  set rows [case_rows [list [file join $dir meas.tcl]] made_up_2]
  concat [pick $rows rise_capacitance {pin measured_fF}] [pick $rows fall_capacitance {pin measured_fF}] \
    [pick $rows capacitance {pin measured_fF error_pct}]
} -output "*made_up_2*" -match glob \
  -result {{A 2.200} {B 2.100} {A 1.900} {B 2.400} {A 2.050 2.44} {B 2.250 2.22}}

test findings-hand-calc {error_pct against a hand calculation} -body {
  # Measured (0.002100 + 0.001900) / 2 = 0.002000 pF, shipped 0.001700 pF:
  # 100 x (0.001700 - 0.002000) / 0.002000 = 100 x -0.000300 / 0.002000 = -15.00 %.
  # rise: 100 x (0.001800 - 0.002100) / 0.002100 = -14.2857 %; fall:
  # 100 x (0.001600 - 0.001900) / 0.001900 = -15.7895 %.
  set path [run_folder hand made_up_1 tt_025C_1v80 plain [dict create A [pin_entry 0.0021 0.0019]]]
  set rows [case_rows [list $path] made_up_1]
  concat [pick $rows capacitance {measured_fF reference_fF error_pct verdict}] \
    [pick $rows rise_capacitance error_pct] [pick $rows fall_capacitance error_pct]
} -result {{2.000 1.700 -15.00 WITHIN} -14.29 -15.79}

test findings-shipped-missing {a pin without a shipped fall_capacitance: NOT_MEASURED, never WITHIN or 0} -body {
  set path [run_folder noshipped made_up_2 tt_025C_1v80 extracted \
    [dict create A [pin_entry 0.0022 0.0020] B [pin_entry 0.0024 0.0022]]]
  pick [case_rows [list $path] made_up_2] fall_capacitance {pin measured_fF reference_fF error_pct verdict}
} -result {{A 2.000 2.000 0.00 WITHIN} {B 2.200 NOT_MEASURED NOT_MEASURED NOT_MEASURED}}

test findings-measured-missing {a rise edge NOT_MEASURED: every row of the pin NOT_MEASURED, the two methods not compared on it} -body {
  set path [run_folder nomeas made_up_1 tt_025C_1v80 plain [dict create A [pin_entry NOT_MEASURED 0.0016]]]
  set rows [case_rows [list $path] made_up_1]
  list [pick $rows capacitance {measured_fF error_pct verdict}] \
    [pick $rows rise_capacitance {measured_fF error_pct verdict}] \
    [pick $rows fall_capacitance {measured_fF error_pct verdict}]
} -result {{{NOT_MEASURED NOT_MEASURED NOT_MEASURED}} {{NOT_MEASURED NOT_MEASURED NOT_MEASURED}} {{1.600 0.00 NOT_MEASURED}}}

test findings-garbled-meas {a meas.tcl cut short fails, naming the file and the line of the open brace} -body {
  vacap::cmd_findings -out [file join [test_dir findings-garbled] f.csv] [case_file findings_garbled_meas.tcl]
} -returnCodes error -match glob -result {*/tests/cases/findings_garbled_meas.tcl:3: unbalanced open brace, the entry runs to the end of the file}

test findings-not-the-mean {a capacitance that is the larger of rise and fall, not their mean, fails} -body {
  set path [run_folder notmean made_up_1 tt_025C_1v80 plain \
    [dict create A [dict replace [pin_entry 0.0021 0.0019] capacitance 0.0021]]]
  vacap::findings::read_run $path
} -returnCodes error -match glob -result {findings: *meas.tcl: garbled, capacitance of pin A is 0.0021, not the mean of rise and fall (0.002)}

test findings-not-a-number {a figure of zero, Inf or below zero fails: neither a positive number nor NOT_MEASURED} -body {
  set paths {}
  foreach {key value} {rise_capacitance 0.0 rise_capacitance Inf rise_c2 0 fall_c2 -0.0019} {
    lappend paths [run_folder bad-$key-$value made_up_1 tt_025C_1v80 plain \
      [dict create A [dict replace [pin_entry 0.0019 0.0019] $key $value capacitance 0.0019]]]
  }
  read_errors $paths
} -result {{findings: FILE: garbled, rise_capacitance of pin A is neither a positive number nor NOT_MEASURED: 0.0} {findings: FILE: garbled, rise_capacitance of pin A is neither a positive number nor NOT_MEASURED: Inf} {findings: FILE: garbled, rise_c2 of pin A is neither a positive number nor NOT_MEASURED: 0} {findings: FILE: garbled, fall_c2 of pin A is neither a positive number nor NOT_MEASURED: -0.0019}}

test findings-judged-unrounded {the verdict is judged on the unrounded error: 10.004 % prints 10.00 and DEVIATES} -body {
  # 100 x (0.00110004 - 0.001) / 0.001 = 10.004 %, past 10 %.
  lassign [vacap::findings::judge 0.001 0.00110004 10.0 PASS ""] err verdict
  list [vacap::findings::pct2 $err] $verdict
} -result {10.00 DEVIATES}

test findings-shipped-no-cell {a cell the shipped file does not hold fails, naming the file} -body {
  vacap::findings::shipped_values [case_file findings_shipped.lib] made_up_none
} -returnCodes error -match glob -result {liberty: */tests/cases/findings_shipped.lib: no cell made_up_none}

test findings-proof-missing {a run without corner_proof.tcl fails, naming it} -body {
  vacap::findings::read_run [run_folder noproof made_up_1 tt_025C_1v80 plain [dict create A [pin_entry 0.0021 0.0019]] ""]
} -returnCodes error -match glob -result {findings: no corner proof */build/tests/findings-noproof/corner_proof.tcl}

test findings-proof-undecided {a corner proof that is neither PASS nor FAIL fails} -body {
  vacap::findings::read_run [run_folder undecided made_up_1 tt_025C_1v80 plain [dict create A [pin_entry 0.0021 0.0019]] OPEN]
} -returnCodes error -match glob -result {findings: *corner_proof.tcl: verdict is OPEN, neither PASS nor FAIL}

test findings-proof-other-run {a corner proof of another netlist kind fails} -body {
  set path [run_folder otherrun made_up_1 tt_025C_1v80 plain [dict create A [pin_entry 0.0021 0.0019]]]
  write_case [file dirname $path] corner_proof.tcl "cell made_up_1 corner tt_025C_1v80 kind extracted verdict PASS checks {}\n"
  vacap::findings::read_run $path
} -returnCodes error -match glob -result {findings: *corner_proof.tcl: the proof of kind extracted, not plain}

test findings-proof-fail {a FAIL proof: every row FAIL though the methods disagree, the table written, exit non-zero} -body {
  set path [run_folder fail sky130_fd_sc_hd__inv_1 tt_025C_1v80 plain [dict create A [pin_entry 0.0021 0.0019]] FAIL \
    [list [record A rise 0.0021 0.0025 METHODS_DISAGREE B:1 0]]]
  set csv [file join [file dirname $path] findings.csv]
  set code [vacap::main [list findings -out $csv $path]]
  set rows [lrange [split [string trim [vacap::read_text $csv]] \n] 2 end]
  list $code [lmap row $rows {lrange [split $row ,] 10 12}]
} -output "*METHODS_DISAGREE 0, NOT_MEASURED 0, FAIL 3*" -errorOutput "findings: corner proof FAIL, its rows FAIL: build/tests/findings-fail\n" -match glob \
  -result {1 {{FAIL build/tests/findings-fail/char.cir FAIL} {FAIL build/tests/findings-fail/char.cir FAIL} {FAIL build/tests/findings-fail/char.cir FAIL}}}

test findings-kit {inv_1 A at tt_025C_1v80 against the kit's own file, read by vacap findings} -body {
  # The kit's sky130_fd_sc_hd__tt_025C_1v80.lib, cell sky130_fd_sc_hd__inv_1,
  # pin A: capacitance 0.0023020000, rise 0.0023900000, fall 0.0022140000 pF.
  # Measured 0.002000 pF: 100 x (0.002302 - 0.002000) / 0.002000 = 15.10 %.
  set path [run_folder kit sky130_fd_sc_hd__inv_1 tt_025C_1v80 plain [dict create A [pin_entry 0.0021 0.0019]]]
  set csv [file join [file dirname $path] findings.csv]
  vacap::cmd_findings -out $csv $path
  set lines [split [string trim [vacap::read_text $csv]] \n]
  list [string match "# written by vacap findings (lib/vacap/findings.tcl) *sky130_fd_sc_hd__tt_025C_1v80.lib*" \
          [lindex $lines 0]] [lindex $lines 1] [lrange $lines 2 end]
} -output "*WITHIN 3*" -match glob -result [list 1 \
  cell,pin,corner,netlist,quantity,measured_fF,reference,reference_fF,error_pct,limit,verdict,deck,corner_proof \
  [list sky130_fd_sc_hd__inv_1,A,tt_025C_1v80,plain,capacitance,2.000,shipped,2.302,15.10,25\ %,WITHIN,build/tests/findings-kit/char.cir,PASS \
     sky130_fd_sc_hd__inv_1,A,tt_025C_1v80,plain,fall_capacitance,1.900,shipped,2.214,16.53,25\ %,WITHIN,build/tests/findings-kit/char.cir,PASS \
     sky130_fd_sc_hd__inv_1,A,tt_025C_1v80,plain,rise_capacitance,2.100,shipped,2.390,13.81,25\ %,WITHIN,build/tests/findings-kit/char.cir,PASS]]

test findings-run-named {the comment line names the run given by -run, and a -run with a comma fails} -body {
  set path [run_folder runnamed sky130_fd_sc_hd__inv_1 tt_025C_1v80 plain [dict create A [pin_entry 0.0021 0.0019]]]
  set csv [file join [file dirname $path] findings.csv]
  vacap::cmd_findings -out $csv -run "run M1 of a record" $path
  set first [lindex [split [vacap::read_text $csv] \n] 0]
  list [string match "# written by vacap findings (lib/vacap/findings.tcl) in run M1 of a record from meas.tcl *" $first] \
    [catch {vacap::cmd_findings -out $csv -run "run M1, again" $path} message] $message
} -output "*WITHIN 3*" -match glob -result {1 1 {findings: -run holds a comma, quote or newline: run M1, again}}

test findings-method2-disagree {one disagreeing method2 record: METHODS_DISAGREE on the three rows of its pin only} -body {
  set path [run_folder disagree made_up_ext tt_025C_1v80 extracted $all_1f PASS \
    [list [record A fall 0.001 0.0012 METHODS_DISAGREE B:1 0]]]
  verdicts [case_rows [list $path] made_up_ext]
} -result {A {METHODS_DISAGREE METHODS_DISAGREE METHODS_DISAGREE} B {WITHIN WITHIN WITHIN} C {DEVIATES DEVIATES DEVIATES} D {WITHIN WITHIN WITHIN}}

test findings-method2-not-measured {a NOT_MEASURED method2 record: NOT_MEASURED, unless another record of the pin disagrees, in either order} -body {
  set path [run_folder method2nm made_up_ext tt_025C_1v80 extracted $all_1f PASS [list \
    [record A rise 0.001 NOT_MEASURED NOT_MEASURED B:1 0] \
    [record B rise 0.001 NOT_MEASURED NOT_MEASURED B:1 0] [record B fall 0.001 0.0012 METHODS_DISAGREE B:1 0] \
    [record C fall 0.001 0.0012 METHODS_DISAGREE B:1 0] [record C rise 0.001 NOT_MEASURED NOT_MEASURED B:1 0]]]
  set rows [case_rows [list $path] made_up_ext]
  list [pick $rows capacitance {pin error_pct verdict}] [verdicts $rows]
} -result {{{A 10.01 NOT_MEASURED} {B 9.99 METHODS_DISAGREE} {C -10.01 METHODS_DISAGREE} {D -9.99 WITHIN}} {A {NOT_MEASURED NOT_MEASURED NOT_MEASURED} B {METHODS_DISAGREE METHODS_DISAGREE METHODS_DISAGREE} C {METHODS_DISAGREE METHODS_DISAGREE METHODS_DISAGREE} D {WITHIN WITHIN WITHIN}}}

test findings-125C {ss_125C_1v60: against method 2, the capacitance reference the mean of rise_c2 and fall_c2} -body {
  set path [run_folder hot made_up_1 ss_125C_1v60 extracted [dict create A [pin_entry 0.0020 0.0018 0.00208 0.00176]]]
  set csv [file join [file dirname $path] findings.csv]
  vacap::cmd_findings -out $csv $path
  lrange [split [string trim [vacap::read_text $csv]] \n] 2 end
} -output "*WITHIN 3*" -match glob -result [list \
  {made_up_1,A,ss_125C_1v60,extracted,capacitance,1.900,direct runs only,1.920,1.05,5 % or 0.05 fF,WITHIN,build/tests/findings-hot/char.cir,PASS} \
  {made_up_1,A,ss_125C_1v60,extracted,fall_capacitance,1.800,direct runs only,1.760,-2.22,5 % or 0.05 fF,WITHIN,build/tests/findings-hot/char.cir,PASS} \
  {made_up_1,A,ss_125C_1v60,extracted,rise_capacitance,2.000,direct runs only,2.080,4.00,5 % or 0.05 fF,WITHIN,build/tests/findings-hot/char.cir,PASS}]

test findings-125C-pct {ss_125C_1v60 above 1 fF: just inside and just past 5 %, method 2 above and below} -body {
  set pins [dict create \
    A [pin_entry 0.002 0.002 0.0020998 0.0020998] B [pin_entry 0.002 0.002 0.0021002 0.0021002] \
    C [pin_entry 0.002 0.002 0.0019002 0.0019002] D [pin_entry 0.002 0.002 0.0018998 0.0018998]]
  set rows [case_rows [list [run_folder hotpct made_up_4 ss_125C_1v60 plain $pins]] {}]
  pick $rows capacitance {pin reference_fF error_pct verdict}
} -result {{A 2.100 4.99 WITHIN} {B 2.100 5.01 METHODS_DISAGREE} {C 1.900 -4.99 WITHIN} {D 1.900 -5.01 METHODS_DISAGREE}}

test findings-125C-floor {ss_125C_1v60 below 1 fF: just inside and just past 0.05 fF, method 2 above and below} -body {
  set pins [dict create \
    A [pin_entry 0.0005 0.0005 0.0005498 0.0005498] B [pin_entry 0.0005 0.0005 0.0005502 0.0005502] \
    C [pin_entry 0.0005 0.0005 0.0004502 0.0004502] D [pin_entry 0.0005 0.0005 0.0004498 0.0004498]]
  set rows [case_rows [list [run_folder hotfloor made_up_4 ss_125C_1v60 plain $pins]] {}]
  pick $rows rise_capacitance {pin measured_fF reference_fF error_pct verdict}
} -result {{A 0.5000 0.5498 9.96 WITHIN} {B 0.5000 0.5502 10.04 METHODS_DISAGREE} {C 0.5000 0.4502 -9.96 WITHIN} {D 0.5000 0.4498 -10.04 METHODS_DISAGREE}}

test findings-125C-c2-missing {ss_125C_1v60: a rise_c2 NOT_MEASURED gives NOT_MEASURED, never WITHIN or 0} -body {
  set path [run_folder hotnm made_up_1 ss_125C_1v60 plain [dict create A [pin_entry 0.0020 0.0019 NOT_MEASURED 0.0019]]]
  set rows [case_rows [list $path] {}]
  list [pick $rows capacitance {reference_fF error_pct verdict}] \
    [pick $rows rise_capacitance {reference_fF error_pct verdict}] \
    [pick $rows fall_capacitance {reference_fF error_pct verdict}] \
    [vacap::findings::judge 0.002 NOT_MEASURED direct PASS ""]
} -result {{{NOT_MEASURED NOT_MEASURED NOT_MEASURED}} {{NOT_MEASURED NOT_MEASURED NOT_MEASURED}} {{1.900 0.00 NOT_MEASURED}} {NOT_MEASURED NOT_MEASURED}}

test findings-missing-method2 {a meas.tcl without method2, a pin without rise_c2 or a pin with one edge of records fails, naming the file} -body {
  set path [run_folder nomethod2 made_up_1 ss_125C_1v60 plain [dict create A [pin_entry 0.0021 0.0019]]]
  set meas [vacap::liberty_write::read_meas $path]
  set no_c2 $meas
  dict unset no_c2 pins A rise_c2
  set messages {}
  foreach edited [list [dict remove $meas method2] $no_c2 \
                    [dict replace $meas method2 [lrange [dict get $meas method2] 0 0]]] {
    write_meas [file dirname $path] $edited
    lappend messages {*}[read_errors [list $path]]
  }
  set messages
} -result {{findings: FILE: garbled, no method2} {findings: FILE: garbled, pin A has no rise_c2} {findings: FILE: garbled, pin A has no method2 record on the fall edge}}

test findings-garbled-method2 {a garbled method2 record fails, naming the file} -body {
  set good [record A rise 0.0021 0.0021 AGREE B:1 0]
  set paths {}
  set n 0
  foreach bad [list [dict remove $good verdict] [dict replace $good verdict AGREES] \
                 [dict replace $good c2 0] [dict replace $good c2 NOT_MEASURED] \
                 [dict replace $good pin Z] [dict replace $good edge up] {pin A edge} ] {
    incr n
    lappend paths [run_folder garbled-record-$n made_up_1 ss_125C_1v60 plain \
      [dict create A [pin_entry 0.0021 0.0019]] PASS [list $bad]]
  }
  read_errors $paths
} -result {{findings: FILE: garbled, method2 record 3 has no verdict} {findings: FILE: garbled, method2 record 3 (cap/A/rise/B:1) has the verdict AGREES, not one of AGREE, METHODS_DISAGREE, NOT_MEASURED} {findings: FILE: garbled, c2 of method2 record 3 (cap/A/rise/B:1) is neither a positive number nor NOT_MEASURED: 0} {findings: FILE: garbled, method2 record 3 (cap/A/rise/B:1) has c2 NOT_MEASURED and the verdict AGREE} {findings: FILE: garbled, method2 record 3 (cap/A/rise/B:1) is of pin Z, not an input pin of the run} {findings: FILE: garbled, method2 record 3 (cap/A/rise/B:1) has the edge up, neither rise nor fall} {findings: FILE: garbled, method2 record 3 is not a Tcl dict}}

cleanupTests
