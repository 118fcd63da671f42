# Liberty parser: the shipped header read for thresholds, units and derate;
# a garbled and a missing file fail with a clear error.
source [file join [file dirname [info script]] common.tcl]

set tt [vacap::config::kit_file lib sky130_fd_sc_hd__tt_025C_1v80.lib]

test liberty-header-tt {the shipped tt header gives units, thresholds and derate} -body {
  set facts [vacap::liberty::header_facts [vacap::liberty::read_header $tt]]
  list [dict get $facts time_unit] [dict get $facts capacitive_load_unit] \
    [dict get $facts slew_lower_threshold_pct_rise] [dict get $facts slew_upper_threshold_pct_fall] \
    [dict get $facts input_threshold_pct_rise] [dict get $facts output_threshold_pct_fall] \
    [dict get $facts slew_derate_from_library] [dict get $facts default_max_transition] \
    [dict get $facts operating_conditions temperature] [dict get $facts voltage_map VPWR]
} -result {1ns {1.0000000000 pf} 20.000000000 80.00000000 50.000000000 50.000000000 1.0000000000 1.5000000000 25.000000000 1.8000000000}

test liberty-header-hdll-fixture {the hdll header fixture carries derate 0.75} -body {
  set facts [vacap::liberty::header_facts [vacap::liberty::read_file \
    [fixture_file sky130_fd_sc_hdll__tt_025C_1v80.header.lib]]]
  dict get $facts slew_derate_from_library
} -result 0.7500000000

test liberty-cell-pins {a cell group read from the shipped file: pins, function, three_state} -body {
  set cells [vacap::liberty::read_cells $tt {sky130_fd_sc_hd__ebufn_8 sky130_fd_sc_hd__nand2_1}]
  set z [lindex [vacap::liberty::cell_pins [dict get $cells sky130_fd_sc_hd__ebufn_8]] end]
  set a [lindex [vacap::liberty::cell_pins [dict get $cells sky130_fd_sc_hd__nand2_1]] 0]
  list [dict get $z name] [dict get $z three_state] [dict get $a name] [dict get $a rise_capacitance]
} -result {Z (TE_B) A 0.0023750000}

test liberty-garbled {a garbled file fails with its line} -body {
  set dir [test_dir liberty-garbled]
  set path [write_case $dir bad.lib "library (x) \{\n  time_unit : \"1ns\";\n  cell (a) \{\n    area : ;\n  \}\n\}\n"]
  vacap::liberty::read_file $path
} -returnCodes error -match glob -result {liberty: */bad.lib: line 4: attribute area has no value}

test liberty-unclosed {a group that is not closed fails} -body {
  set dir [test_dir liberty-unclosed]
  set path [write_case $dir open.lib "library (x) \{\n  cell (a) \{\n    area : 1;\n"]
  vacap::liberty::read_file $path
} -returnCodes error -match glob -result {liberty: */open.lib: line *: *}

test liberty-missing-file {a missing file fails and names the file} -body {
  vacap::liberty::read_header /nonexistent/nokit.lib
} -returnCodes error -result {vacap: no such file /nonexistent/nokit.lib}

test liberty-missing-attribute {a header without a threshold fails, never a default} -body {
  set dir [test_dir liberty-missing-attribute]
  set text [vacap::read_text [fixture_file sky130_fd_sc_hdll__tt_025C_1v80.header.lib]]
  regsub -line {^\s*slew_upper_threshold_pct_rise.*$} $text "" text
  vacap::liberty::header_facts [lindex [vacap::liberty::parse $text fixture] 0]
} -returnCodes error -match glob -result {*no attribute slew_upper_threshold_pct_rise}

test liberty-missing-cell {a cell not in the file fails} -body {
  vacap::liberty::read_cells $tt sky130_fd_sc_hd__nokit_1
} -returnCodes error -match glob -result {liberty: *: no cell sky130_fd_sc_hd__nokit_1}

cleanupTests
