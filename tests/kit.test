# Reading the kit's netlists and LEF, the arcs file, and max_capacitance as
# the least over a cell's arcs.
source [file join [file dirname [info script]] common.tcl]

test kit-ports {the ports of nand4b_2 in the kit's order} -body {
  vacap::netlist::ports [vacap::config::kit_file spice] sky130_fd_sc_hd__nand4b_2
} -result {A_N B C D VGND VNB VPB VPWR Y}

test kit-missing-subckt {a subcircuit that is not in the file fails} -body {
  vacap::netlist::subckt_text [vacap::config::kit_file spice] sky130_fd_sc_hd__nokit_1
} -returnCodes error -match glob -result {netlist: * has no subcircuit sky130_fd_sc_hd__nokit_1}

test kit-lef-area {nand2_1's area: SIZE 1.38 BY 2.72 in the LEF, 3.7536 um2 by hand} -body {
  format %.4f [vacap::netlist::lef_area [vacap::config::kit_file lef] sky130_fd_sc_hd__nand2_1]
} -result 3.7536

test kit-lef-missing {a MACRO that is not in the LEF fails} -body {
  vacap::netlist::lef_area [vacap::config::kit_file lef] sky130_fd_sc_hd__nokit_1
} -returnCodes error -match glob -result {netlist: * has no MACRO sky130_fd_sc_hd__nokit_1}

test kit-arcs-garbled {a file that is no arcs file fails} -body {
  set dir [test_dir kit-arcs-garbled]
  vacap::arcs::read [write_case $dir bad.tcl "# not arcs\n\{unbalanced\n"]
} -returnCodes error -match glob -result {arcs: */bad.tcl is not an arcs file}

# A run of two arcs of one output: max_capacitance is the least of them.
proc maxcap_run {} {
  set arcs [dict create groups [list \
    [dict create pin A output Y sense negative_unate states B:1] \
    [dict create pin B output Y sense negative_unate states A:1]]]
  return [dict create arcs $arcs]
}

proc maxcap_log { a_rise a_fall b_rise b_fall } {
  return [dict create \
    maxcap/A/Y/negative_unate/rise/B:1 $a_rise maxcap/A/Y/negative_unate/fall/B:1 $a_fall \
    maxcap/B/Y/negative_unate/rise/A:1 $b_rise maxcap/B/Y/negative_unate/fall/A:1 $b_fall]
}

test kit-maxcap-least-first {max_capacitance is the least over the arcs: least first} -body {
  vacap::deck::max_capacitance [maxcap_run] [maxcap_log 1.4e-13 2.0e-13 2.1e-13 1.5e-13]
} -result {Y 0.14}

test kit-maxcap-least-last {max_capacitance is the least over the arcs: least last} -body {
  vacap::deck::max_capacitance [maxcap_run] [maxcap_log 2.0e-13 1.5e-13 2.1e-13 1.4e-13]
} -result {Y 0.14}

test kit-maxcap-not-measured {an arc NOT_MEASURED leaves max_capacitance NOT_MEASURED, never the others' least} -body {
  vacap::deck::max_capacitance [maxcap_run] [maxcap_log 1.4e-13 NOT_MEASURED 2.1e-13 1.5e-13]
} -result {Y NOT_MEASURED}

test kit-maxcap-missing {an arc missing from the log leaves max_capacitance NOT_MEASURED} -body {
  vacap::deck::max_capacitance [maxcap_run] [dict remove [maxcap_log 1.4e-13 2e-13 2.1e-13 1.5e-13] \
    maxcap/B/Y/negative_unate/rise/A:1]
} -result {Y NOT_MEASURED}

test kit-merge-neither {a merge with neither the cell's Liberty nor its reasons fails} -body {
  set dir [test_dir kit-merge-neither]
  vacap::cmd_merge plain tt_025C_1v80 -out [file join $dir lib.lib] [file join $dir cells nokit_1.lib]
} -returnCodes error -match glob -result {merge: neither */nokit_1.lib nor */nokit_1.missing exists}

cleanupTests
