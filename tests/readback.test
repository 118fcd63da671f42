# Readback

# The library is the made-up tests/cases/readback_nand3.lib, and each test
# writes the runs.
source [file join [file dirname [info script]] common.tcl]

# C2 of each pin in fF {rise fall}, each within 5 % or 0.05 fF of the case
# library
set matched {A {2.08 1.91} B {1.82 2.19} C {0.49 0.47}}

proc to_pf { value } {
  if { [string is double -strict $value] } {
    return [expr {$value * 1e-3}]
  }
  return $value
}

# Write the meas.tcl of nand3_1, plain, tt_025C_1v80 under
# build/tests/NAME/runs with C2 {rise fall} in fF by pin; returns the
# folder of runs.
proc readback_runs { name c2 {cell sky130_fd_sc_hd__nand3_1} } {
  set pins [dict create]
  dict for {pin values} $c2 {
    lassign $values rise fall
    dict set pins $pin [dict create rise_state "" fall_state "" rise_c2 [to_pf $rise] fall_c2 [to_pf $fall]]
  }
  set meas [dict create cell $cell kind plain corner {name tt_025C_1v80} pins $pins]
  set runs [file join [test_dir $name] runs]
  set dir [file join $runs plain tt_025C_1v80 nand3_1]
  file mkdir $dir
  write_case $dir meas.tcl [vacap::record_text "Figures made up for tests of vacap readback." $meas]
  return $runs
}

proc meas_path { runs } {
  return [file join $runs plain tt_025C_1v80 nand3_1 meas.tcl]
}

# Run readback of lib against runs; returns {status message}.
proc readback { lib runs } {
  list [catch {vacap::cmd_readback $lib -runs $runs} message] $message
}

# Write a copy of the case library under build/tests/NAME with map applied
# to its text.
proc lib_copy { name map } {
  set text [string map $map [vacap::read_text [case_file readback_nand3.lib]]]
  return [write_case [test_dir $name-lib] case.lib $text]
}

set lib [case_file readback_nand3.lib]
set cell sky130_fd_sc_hd__nand3_1

test readback-within {every pin edge within the bound passes, one line each} -body {
  vacap::cmd_readback $lib -runs [readback_runs readback-within $matched]
} -output [join [list \
  "readback: $cell pin A, rise_capacitance: written 2.1 fF, method 2 2.08 fF (+0.96 %), within 5 % or 0.05 fF" \
  "readback: $cell pin A, fall_capacitance: written 1.9 fF, method 2 1.91 fF (-0.52 %), within 5 % or 0.05 fF" \
  "readback: $cell pin B, rise_capacitance: written 1.8 fF, method 2 1.82 fF (-1.10 %), within 5 % or 0.05 fF" \
  "readback: $cell pin B, fall_capacitance: written 2.2 fF, method 2 2.19 fF (+0.46 %), within 5 % or 0.05 fF" \
  "readback: $cell pin C, rise_capacitance: written 0.5 fF, method 2 0.49 fF (+2.04 %), within 5 % or 0.05 fF" \
  "readback: $cell pin C, fall_capacitance: written 0.46 fF, method 2 0.47 fF (-2.13 %), within 5 % or 0.05 fF" \
  "readback: $lib: 6 of 6 pin edges within 5 % or 0.05 fF" ""] \n] -result ""

test readback-5pct-above {written above C2: 4.95 % passes, 5.05 % fails naming the pin and edge} -body {
  list [readback $lib [readback_runs readback-5pct-above [dict replace $matched A {2.001 1.91}]]] \
    [readback $lib [readback_runs readback-5pct-above [dict replace $matched A {1.999 1.91}]]]
} -result [list {0 {}} [list 1 "readback: $lib fails. 1 of 6 pin edges miss: $cell pin A, rise_capacitance"]]

test readback-5pct-below {written below C2: -4.98 % passes, -5.06 % fails naming the pin and edge} -body {
  list [readback $lib [readback_runs readback-5pct-below [dict replace $matched B {1.82 2.31}]]] \
    [readback $lib [readback_runs readback-5pct-below [dict replace $matched B {1.82 2.318}]]]
} -result [list {0 {}} [list 1 "readback: $lib fails. 1 of 6 pin edges miss: $cell pin B, fall_capacitance"]]

test readback-miss-line {a miss prints its line with MISS and the error} -body {
  readback $lib [readback_runs readback-miss-line [dict replace $matched A {1.999 1.91}]]
} -match glob -output "*readback: MISS $cell pin A, rise_capacitance: written 2.1 fF, method 2 1.999 fF (+5.05 %), outside 5 % or 0.05 fF\n*readback: $lib: 5 of 6 pin edges within 5 % or 0.05 fF\n" \
  -result [list 1 "readback: $lib fails. 1 of 6 pin edges miss: $cell pin A, rise_capacitance"]

test readback-50af {C2 below 1 fF: 0.049 fF off passes, 0.051 fF off fails, either way} -body {
  list [readback $lib [readback_runs readback-50af [dict replace $matched C {0.451 0.509}]]] \
    [readback $lib [readback_runs readback-50af [dict replace $matched C {0.449 0.47}]]] \
    [readback $lib [readback_runs readback-50af [dict replace $matched C {0.49 0.511}]]]
} -result [list {0 {}} \
             [list 1 "readback: $lib fails. 1 of 6 pin edges miss: $cell pin C, rise_capacitance"] \
             [list 1 "readback: $lib fails. 1 of 6 pin edges miss: $cell pin C, fall_capacitance"]]

test readback-swapped-rise-above {rise above fall, written swapped: both edges of A fail} -body {
  readback $lib [readback_runs readback-swapped-rise-above [dict replace $matched A {1.9 2.1}]]
} -result [list 1 "readback: $lib fails. 2 of 6 pin edges miss: $cell pin A, rise_capacitance; $cell pin A, fall_capacitance"]

test readback-swapped-fall-above {fall above rise, written swapped: both edges of B fail} -body {
  readback $lib [readback_runs readback-swapped-fall-above [dict replace $matched B {2.2 1.8}]]
} -result [list 1 "readback: $lib fails. 2 of 6 pin edges miss: $cell pin B, rise_capacitance; $cell pin B, fall_capacitance"]

test readback-pin-not-in-meas {a pin of the library that the meas lacks fails} -body {
  set runs [readback_runs readback-pin-not-in-meas [dict remove $matched B]]
  readback $lib $runs
} -result [list 1 "readback: $lib fails. 1 checks can't run: $cell pin B: in the library but not in [meas_path [file join $::root build tests readback-pin-not-in-meas runs]]"]

test readback-pin-not-in-lib {a pin of the meas that the library lacks fails} -body {
  readback $lib [readback_runs readback-pin-not-in-lib [dict replace $matched D {1.0 1.0}]]
} -result [list 1 "readback: $lib fails. 1 checks can't run: $cell pin D: in [meas_path [file join $::root build tests readback-pin-not-in-lib runs]] but not in the library with a pin capacitance"]

test readback-not-measured {C2 NOT_MEASURED fails, naming the pin and edge} -body {
  readback $lib [readback_runs readback-not-measured [dict replace $matched B {1.82 NOT_MEASURED}]]
} -match glob -result [list 1 "readback: $lib fails. 1 checks can't run: $cell pin B, fall_capacitance: fall_c2 in *meas.tcl: method 2 is not a number above 0: NOT_MEASURED"]

test readback-c2-missing {a meas without rise_c2 fails} -body {
  set runs [readback_runs readback-c2-missing $matched]
  set meas [vacap::liberty_write::read_meas [meas_path $runs]]
  dict unset meas pins A rise_c2
  write_case [file dirname [meas_path $runs]] meas.tcl [vacap::record_text "rise_c2 of A removed" $meas]
  readback $lib $runs
} -match glob -result [list 1 "readback: $lib fails. 1 checks can't run: $cell pin A, rise_capacitance: no rise_c2 in *meas.tcl"]

test readback-no-meas {a cell of the library without meas.tcl fails} -body {
  set runs [file join [test_dir readback-no-meas] runs]
  readback $lib $runs
} -result [list 1 "readback: $lib fails. 1 checks can't run: $cell: no [meas_path [file join $::root build tests readback-no-meas runs]]"]

test readback-garbled-meas {a meas cut short fails with its line, one that has no pins fails too} -body {
  set runs [readback_runs readback-garbled-meas $matched]
  file copy -force [case_file readback_garbled_meas.tcl] [meas_path $runs]
  set garbled [readback $lib $runs]
  write_case [file dirname [meas_path $runs]] meas.tcl "cell $cell\nkind plain\ncorner {name tt_025C_1v80}\n"
  list $garbled [readback $lib $runs]
} -match glob -result [list [list 1 "readback: $lib fails. 1 checks can't run: *meas.tcl:2: 7 elements, not a key and its value"] \
                         [list 1 "readback: $lib fails. 1 checks can't run: *meas.tcl is garbled: not a dict with pins"]]

test readback-other-cell {a meas of another cell fails} -body {
  readback $lib [readback_runs readback-other-cell $matched sky130_fd_sc_hd__nand2_1]
} -match glob -result [list 1 "readback: $lib fails. 1 checks can't run: *meas.tcl is not the run of $cell, plain, tt_025C_1v80: its cell is not $cell"]

test readback-garbled-lib {a library that does not parse fails with its line} -body {
  readback [case_file readback_garbled.lib] [readback_runs readback-garbled-lib $matched]
} -match glob -result [list 1 "readback: [case_file readback_garbled.lib]: liberty: *readback_garbled.lib: line 7: attribute rise_capacitance has no value"]

test readback-missing-lib {a missing library fails and names it} -body {
  readback /nonexistent/nokit.lib [readback_runs readback-missing-lib $matched]
} -result {1 {readback: /nonexistent/nokit.lib: vacap: no such file /nonexistent/nokit.lib}}

test readback-library-name {a library name that is not vacap_hd_KIND_CORNER fails} -body {
  set runs [readback_runs readback-library-name $matched]
  set results {}
  foreach name {nokit_tt_025C_1v80 vacap_hd_fast_tt_025C_1v80 vacap_hd_plain_ff_n40C_1v95} {
    lassign [readback [lib_copy readback-library-name [list vacap_hd_plain_tt_025C_1v80 $name]] $runs] status message
    lappend results $status [regsub {^.*: library name (\S+) .*$} $message {\1}]
  }
  set results
} -result {1 nokit_tt_025C_1v80 1 vacap_hd_fast_tt_025C_1v80 1 vacap_hd_plain_ff_n40C_1v95}

test readback-unit-ff {a library in fF is scaled to pF} -body {
  set ff [lib_copy readback-unit-ff {{"pf"} {"ff"} 0.0021 2.1 0.0019 1.9 0.0018 1.8 0.0022 2.2 0.0005 0.5 0.00046 0.46}]
  readback $ff [readback_runs readback-unit-ff $matched]
} -result {0 {}}

test readback-unit-garbled {a capacitive_load_unit that is not a number and pf or ff fails} -body {
  set runs [readback_runs readback-unit-garbled $matched]
  list [readback [lib_copy readback-unit-garbled {{"pf"} {"zz"}}] $runs] \
    [readback [lib_copy readback-unit-garbled {{(1, "pf")} {(one, "pf")}}] $runs] \
    [readback [lib_copy readback-unit-garbled {{capacitive_load_unit (1, "pf");} {}}] $runs]
} -match glob -result {{1 {readback: *: capacitive_load_unit (1, zz) is not a number above 0 and pf or ff}} {1 {readback: *: capacitive_load_unit (one, pf) is not a number above 0 and pf or ff}} {1 {readback: *: no capacitive_load_unit}}}

test readback-not-written {a pin without fall_capacitance, and a three-state output without either, fail} -body {
  set copy [lib_copy readback-not-written {{fall_capacitance : 0.0022;} {} {function : "(!A) | (!B) | (!C)";} {function : "(!A) | (!B) | (!C)"; three_state : "C";}}]
  readback $copy [readback_runs readback-not-written $matched]
} -match glob -result [list 1 "readback: * fails. 4 checks can't run: $cell pin B, fall_capacitance: not written; $cell pin Y, rise_capacitance: not written; $cell pin Y, fall_capacitance: not written; $cell pin Y: in the library but not in *meas.tcl"]

test readback-not-a-number {a written value or a C2 that is no number fails} -body {
  set runs [readback_runs readback-not-a-number $matched]
  set written [readback [lib_copy readback-not-a-number {0.0021 0x15}] $runs]
  list $written [readback $lib [readback_runs readback-not-a-number [dict replace $matched C {0.49 Inf}]]]
} -match glob -result [list [list 1 "readback: * fails. 1 checks can't run: $cell pin A, rise_capacitance: not a number: 0x15"] \
                         [list 1 "readback: $lib fails. 1 checks can't run: $cell pin C, fall_capacitance: fall_c2 in *meas.tcl: method 2 is not a number above 0: Inf"]]

test readback-judge {the bound is 5 % of C2 above 1 fF and 0.05 fF below it, either way} -body {
  list [vacap::readback::judge 0.00210 0.002001] [vacap::readback::judge 0.00210 0.001999] \
    [vacap::readback::judge 0.00050 0.000451] [vacap::readback::judge 0.00040 0.000451]
} -match glob -result {{4.947* within} {5.052* MISS} {10.864* within} {-11.308* MISS}}

cleanupTests
