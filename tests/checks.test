# The project's own checks: max_capacitance against a direct run, the
# pending list, the merge of a library with a cell left out, and the kit's
# name.
source [file join [file dirname [info script]] common.tcl]

test maxcap-verdict-inside {a transition 0.99 % past max_transition passes} -body {
  lindex [vacap::maxcap_check::verdict {a 1.51485} 1.5] 0
} -result PASS

test maxcap-verdict-past {a transition 1.01 % past max_transition fails} -body {
  lindex [vacap::maxcap_check::verdict {a 1.51515} 1.5] 0
} -result FAIL

test maxcap-verdict-short {a transition 1.01 % short of max_transition fails: the load is not the limit} -body {
  lindex [vacap::maxcap_check::verdict {a 1.48485} 1.5] 0
} -result FAIL

test maxcap-verdict-slowest-first {the slowest arc is judged: slow one first} -body {
  lrange [vacap::maxcap_check::verdict {a 1.6 b 1.5} 1.5] 0 1
} -result {FAIL a}

test maxcap-verdict-slowest-second {the slowest arc is judged: slow one second} -body {
  lrange [vacap::maxcap_check::verdict {a 1.5 b 1.6} 1.5] 0 1
} -result {FAIL b}

test maxcap-verdict-not-measured {an arc NOT_MEASURED fails, never passes} -body {
  vacap::maxcap_check::verdict {a 1.5 b NOT_MEASURED} 1.5
} -result {FAIL b NOT_MEASURED NOT_MEASURED}

test maxcap-verdict-empty {an output with no arc fails} -body {
  lindex [vacap::maxcap_check::verdict {} 1.5] 0
} -result FAIL

test pending-parse-garbled {a row without a reason fails} -body {
  vacap::pending::parse "vacap:build:findings\n"
} -returnCodes error -result {pending: pending: line 1 has a key and no reason: vacap:build:findings}

test pending-accuracy-reference {a missed kit median can't be pending} -body {
  llength [vacap::pending::accuracy_rows [vacap::pending::parse \
    "hd_plain:reference:ss_100C_1v60/plain 29.8 %, at most 25\n"]]
} -result 1

test pending-accuracy-arcs {a missed delay between points can't be pending} -body {
  llength [vacap::pending::accuracy_rows [vacap::pending::parse \
    "sample_plain:arcs:sky130_fd_sc_hd__xnor3_1/tt_025C_1v80/slew/C-X~neg/rise/between 9.8 %\n"]]
} -result 1

test pending-accuracy-timed {a timed-path miss can't be pending} -body {
  llength [vacap::pending::accuracy_rows [vacap::pending::parse \
    "vacap:miss:timed_paths_map_small 12 %, at most 10\n"]]
} -result 1

test pending-accuracy-timed-build {the timed paths, built, can't be pending as not built} -body {
  llength [vacap::pending::accuracy_rows [vacap::pending::parse \
    "vacap:build:timed_paths not built yet\n"]]
} -result 1

test pending-accuracy-paths {a row under the gate's own name can't be pending} -body {
  llength [vacap::pending::accuracy_rows [vacap::pending::parse \
    "vacap:paths:extracted/ss_125C_1v60 path 2 -10.4 %\n"]]
} -result 1

test pending-present-allowed {a corner left out for its median stands as /present} -body {
  llength [vacap::pending::accuracy_rows [vacap::pending::parse \
    "hd_plain:liberty:ss_100C_1v60/present kit median 29.8 %, at most 25\n"]]
} -result 0

test merge-left-out-unlisted {a cell left out and not on the pending list fails the merge} -body {
  set dir [test_dir merge-left-out]
  set pending [write_case $dir pending "vacap:build:findings not built yet\n"]
  vacap::liberty_write::check_listed $pending plain tt_025C_1v80 {nand4b_2 {table D: miss}}
} -returnCodes error -match glob -result {merge: left out of the plain tt_025C_1v80 library and not on */pending: nand4b_2}

test merge-left-out-listed {a cell left out and listed passes the merge} -body {
  set dir [test_dir merge-left-out-listed]
  set pending [write_case $dir pending \
    "sample_plain:liberty:sky130_fd_sc_hd__nand4b_2/tt_025C_1v80/present table D misses 9 %\n"]
  vacap::liberty_write::check_listed $pending plain tt_025C_1v80 {nand4b_2 {table D: miss}}
} -result {} -output {vacap: nand4b_2 left out of the plain tt_025C_1v80 library:
  table D: miss
}

test config-nokit {a kit that is not on this machine fails with its name} -body {
  set dir [test_dir config-nokit]
  file copy [file join $::root config cells.tcl] $dir
  set text [vacap::read_text [file join $::root config corners.tcl]]
  regsub -line {^set kit .*$} $text {set kit nokit} text
  write_case $dir corners.tcl $text
  vacap::config::load $dir
  vacap::config::kit_file lib sky130_fd_sc_hd__tt_025C_1v80.lib
} -cleanup {
  vacap::config::load [file join $::root config]
} -returnCodes error -match glob -result {config: no kit nokit under PDK_ROOT (*)}

test config-left-out-garbled {a left_out entry without its reason fails the load} -body {
  set dir [test_dir config-left-out-garbled]
  file copy [file join $::root config corners.tcl] $dir
  set text [vacap::read_text [file join $::root config cells.tcl]]
  append text "\nset left_out {{extracted ss_125C_1v60 ebufn_8}}\n"
  write_case $dir cells.tcl $text
  vacap::config::load $dir
} -cleanup {
  vacap::config::load [file join $::root config]
} -returnCodes error -result {config: left_out entry is not {kind corner cell reason}: extracted ss_125C_1v60 ebufn_8}

test deck-fill-longest-first {a placeholder inside a longer one is left alone} -body {
  vacap::deck::fill {EDGE OUTEDGE RAMP RAMP_PER_NS} {EDGE rise OUTEDGE fall RAMP 1 RAMP_PER_NS 2}
} -result {rise fall 1 2}

# One cell group alone, as vacap liberty writes it, and a library.
proc write_cell_group { dir name } {
  set lib [vacap::read_text [case_file map_base.lib]]
  set start [string first {cell ("sky130_fd_sc_hd__inv_1")} $lib]
  set end [string first {cell ("sky130_fd_sc_hd__nand2_1")} $lib]
  write_case $dir $name [string range $lib $start [expr {$end - 1}]]
  return [file join $dir $name]
}

test maxcap-cell-group {a cell group alone is read as its one cell, and its check has a folder of its own} -body {
  set dir [test_dir maxcap-cell-group]
  set path [write_cell_group $dir inv_1.lib]
  list [llength [vacap::maxcap_check::cell_groups $path]] \
    [llength [vacap::maxcap_check::cell_groups [case_file map_base.lib]]] \
    [vacap::maxcap_check::folder base plain tt_025C_1v80 $path] \
    [vacap::maxcap_check::folder base plain tt_025C_1v80 [case_file map_base.lib]]
} -result {1 3 base/plain/tt_025C_1v80/inv_1 base/plain/tt_025C_1v80}

test maxcap-left-out {a cell that vacap liberty left out is named with its reason and not checked} -body {
  set dir [test_dir maxcap-left-out]
  write_case $dir ebufn_8.missing "two methods disagree: made up for this test\n"
  vacap::cmd_maxcap_check -lib extracted:tt_025C_1v80:[file join $dir ebufn_8.lib] -dir $dir
} -output "vacap maxcap-check, extracted tt_025C_1v80: ebufn_8 not written, nothing to check (*/maxcap-left-out/ebufn_8.missing: two methods disagree: made up for this test)\n" -match glob

test maxcap-neither {a cell with neither its group nor a .missing file fails} -body {
  set dir [test_dir maxcap-neither]
  vacap::cmd_maxcap_check -lib plain:tt_025C_1v80:[file join $dir nokit_1.lib] -dir $dir
} -returnCodes error -match glob -result "vacap: no such file */maxcap-neither/nokit_1.lib"

test maxcap-two-cell-groups {a file of two bare cell groups fails} -body {
  set dir [test_dir maxcap-two-cell-groups]
  set one [vacap::read_text [write_cell_group $dir inv_1.lib]]
  write_case $dir two.lib "$one\n$one"
  vacap::maxcap_check::cell_groups [file join $dir two.lib]
} -returnCodes error -match glob -result "maxcap-check: */two.lib is neither one library group nor one cell group"

cleanupTests
