# The findings table: verdicts at the pass marks, the mean of rise and
# fall, NOT_MEASURED rows, the corner proof, and one row against the kit.
source [file join [file dirname [info script]] common.tcl]

set columns $vacap::findings::columns

# A pin's figures in pF: capacitance is the mean of rise and fall.
proc pin_entry { rise fall } {
  set cap NOT_MEASURED
  if { $rise ne "NOT_MEASURED" && $fall ne "NOT_MEASURED" } {
    set cap [expr {($rise + $fall) / 2.0}]
  }
  return [dict create rise_capacitance $rise rise_state - fall_capacitance $fall \
            fall_state - capacitance $cap]
}

# A run folder under build/tests: meas.tcl, a one-line char.cir and, unless
# proof is "", corner_proof.tcl. Returns the path of meas.tcl.
proc run_folder { name cell corner kind pins {proof PASS} } {
  set dir [test_dir findings-$name]
  set meas [dict create cell $cell corner [vacap::config::corner $corner] kind $kind \
              pins $pins problems {}]
  write_case $dir char.cir "* deck of $name, written by tests/findings.test\n"
  if { $proof ne "" } {
    write_case $dir corner_proof.tcl "cell $cell corner $corner kind $kind verdict $proof checks {}\n"
  }
  return [write_case $dir meas.tcl "# written by tests/findings.test\n$meas\n"]
}

# The rows of runs against the shipped values of tests/cases/findings_shipped.lib
# at tt_025C_1v80.
proc case_rows { paths cells } {
  set runs {}
  foreach path $paths {
    lappend runs [vacap::findings::read_run $path]
  }
  set refs [dict create tt_025C_1v80 \
    [vacap::findings::shipped_values [case_file findings_shipped.lib] $cells]]
  return [vacap::findings::rows $runs $refs]
}

# The named columns of the rows of one quantity.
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

test findings-measured-missing {a rise edge NOT_MEASURED: its row and capacitance NOT_MEASURED, never WITHIN or 0} -body {
  set path [run_folder nomeas made_up_1 tt_025C_1v80 plain [dict create A [pin_entry NOT_MEASURED 0.0016]]]
  set rows [case_rows [list $path] made_up_1]
  list [pick $rows capacitance {measured_fF error_pct verdict}] \
    [pick $rows rise_capacitance {measured_fF error_pct verdict}] \
    [pick $rows fall_capacitance {measured_fF error_pct verdict}]
} -result {{{NOT_MEASURED NOT_MEASURED NOT_MEASURED}} {{NOT_MEASURED NOT_MEASURED NOT_MEASURED}} {{1.600 0.00 WITHIN}}}

test findings-garbled-meas {a meas.tcl cut short fails, naming the file} -body {
  vacap::cmd_findings -out [file join [test_dir findings-garbled] f.csv] [case_file findings_garbled_meas.tcl]
} -returnCodes error -match glob -result {findings: */tests/cases/findings_garbled_meas.tcl: garbled, not a Tcl dict}

test findings-not-the-mean {a capacitance that is the larger of rise and fall, not their mean, fails (design review O4)} -body {
  set path [run_folder notmean made_up_1 tt_025C_1v80 plain \
    [dict create A {rise_capacitance 0.0021 fall_capacitance 0.0019 capacitance 0.0021}]]
  vacap::findings::read_run $path
} -returnCodes error -match glob -result {findings: *meas.tcl: garbled, capacitance of pin A is 0.0021, not the mean of rise and fall (0.002)}

test findings-not-a-number {a measured zero or Inf fails: neither a positive number nor NOT_MEASURED} -body {
  set messages {}
  foreach value {0.0 Inf} {
    catch {vacap::findings::read_run [run_folder zero made_up_1 tt_025C_1v80 plain \
      [dict create A [dict create rise_capacitance $value fall_capacitance 0.0019 capacitance 0.0019]]]} message
    lappend messages [regsub {^.*garbled, } $message {}]
  }
  set messages
} -result {{rise_capacitance of pin A is neither a positive number nor NOT_MEASURED: 0.0} {rise_capacitance of pin A is neither a positive number nor NOT_MEASURED: Inf}}

test findings-judged-unrounded {the verdict is judged on the unrounded error: 10.004 % prints 10.00 and DEVIATES} -body {
  # 100 x (0.00110004 - 0.001) / 0.001 = 10.004 %, past 10 %.
  lassign [vacap::findings::judge 0.001 0.00110004 10.0 PASS] err verdict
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

test findings-proof-fail {a FAIL proof: every row of its run FAIL, the table written, exit non-zero} -body {
  set path [run_folder fail sky130_fd_sc_hd__inv_1 tt_025C_1v80 plain [dict create A [pin_entry 0.0021 0.0019]] FAIL]
  set csv [file join [file dirname $path] findings.csv]
  set code [vacap::main [list findings -out $csv $path]]
  set rows [lrange [split [string trim [vacap::read_text $csv]] \n] 2 end]
  list $code [lmap row $rows {lrange [split $row ,] 10 12}]
} -output "*FAIL 3*" -errorOutput "findings: corner proof FAIL, its rows FAIL: build/tests/findings-fail\n" -match glob \
  -result {1 {{FAIL build/tests/findings-fail/char.cir FAIL} {FAIL build/tests/findings-fail/char.cir FAIL} {FAIL build/tests/findings-fail/char.cir FAIL}}}

test findings-125C {ss_125C_1v60: direct runs only, the second method not built yet, NOT_MEASURED} -body {
  set path [run_folder hot made_up_1 ss_125C_1v60 extracted [dict create A [pin_entry 0.0021 0.0019]]]
  set csv [file join [file dirname $path] findings.csv]
  vacap::cmd_findings -out $csv $path
  lindex [split [string trim [vacap::read_text $csv]] \n] 2
} -output "*NOT_MEASURED 3*" -match glob \
  -result {made_up_1,A,ss_125C_1v60,extracted,capacitance,2.000,direct runs only,NOT_MEASURED,NOT_MEASURED,5 % or 0.05 fF; second method not built yet,NOT_MEASURED,build/tests/findings-hot/char.cir,PASS}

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

cleanupTests
