# vacap study (lib/vacap/study.tcl): the load copy, the flip-fanout search
# in OpenSTA on the kit's ss_100C_1v60 Liberty, the binding proof and the
# checks that change. The copies are tests/cases/study_loads_*.lib.
source [file join [file dirname [info script]] common.tcl]

set kit_lib [vacap::study::kit_lib ss_100C_1v60]
set kit_library sky130_fd_sc_hd__ss_100C_1v60
set mux4 sky130_fd_sc_hd__mux4_2

# A runs folder under build/tests/NAME with mux4_2's meas.tcl from a case
proc runs_with { name case } {
  set runs [file join [test_dir $name] run]
  file mkdir [file join $runs extracted ss_100C_1v60 mux4_2]
  file copy [case_file $case] [file join $runs extracted ss_100C_1v60 mux4_2 meas.tcl]
  return $runs
}

proc mux4_kit {} {
  return [vacap::study::kit_cells $::kit_lib [list $::mux4]]
}

# The searches of kit inv_1 driving one pin of mux4_2 from load_library
proc inv_searches { load_library prefix pin } {
  set drivers [vacap::study::kit_cells $::kit_lib sky130_fd_sc_hd__inv_1]
  return [vacap::study::searches $::kit_library $drivers $load_library $prefix [list $::mux4 $pin]]
}

# Run one side's searches in build/tests/NAME
proc search_case { name libraries searches limit } {
  puts "study.test: $name: OpenSTA grows [llength $searches] net, limit $limit"
  lindex [vacap::study::search [test_dir $name] $libraries $searches $limit 0.1] 0
}

# A verbose report of both checks, as OpenSTA 3.1.0 prints it
proc verbose_text { cap_slack cap_status slew_slack slew_status {edge ^} } {
  return "max slew\n\nPin load_1_0/A0 $edge\nmax slew    1.500000\nslew        1.400000\n--------------------\nSlack       $slew_slack ($slew_status)\n\nmax capacitance\n\nPin driver_1/Y $edge\nmax capacitance    0.115366\ncapacitance        0.110000\n---------------------------\nSlack              $cap_slack ($cap_status)\n"
}

# A parsed check run of one rung of fanout 1 with the given statuses
proc checked { cap_status slew_status edge } {
  set cap_slack [expr {$cap_status eq "MET" ? "0.001000" : "-0.001000"}]
  set slew_slack [expr {$slew_status eq "MET" ? "0.100000" : "-0.100000"}]
  set checks [vacap::study::parse_verbose [verbose_text $cap_slack $cap_status $slew_slack $slew_status $edge]]
  set net [dict create net rung_1 drivers {{driver_1/Y output sky130_fd_sc_hd__inv_1}} \
             loads [list [list load_1_0/A0 input $::mux4 0.001697000 0.001841000]] count_loads 1]
  set listing [dict create max_capacitance [dict create driver_1/Y [list 0.115366 0.11 $cap_slack $cap_status]] \
                 max_slew [dict create load_1_0/A0 [list 1.5 1.4 $slew_slack $slew_status] \
                             driver_1/Y [list 1.500054 1.4 0.1 MET]]]
  return [dict create rungs [dict create rung_1 [dict create checks $checks net $net]] listing $listing]
}

# The intended capacitance range of one cell and pin
proc intended { cell pin range } {
  return [dict create $cell [dict create $pin $range]]
}

set rung [dict create index 1 driver sky130_fd_sc_hd__inv_1 cell $mux4 pin A0 fanout 1 roles {{fanout 1}}]

################################################################
# The binding.

test study-stripped-copy-fails {a run that reads the copy with the prefix stripped, then the kit's library: the check of cell names refuses it, and the binding proof fails on the kit's values that report_net shows} -body {
  set dir [test_dir study-stripped-copy-fails]
  set stripped [case_file study_loads_stripped.lib]
  set refused [catch {vacap::study::check_unique [list $stripped $::kit_lib]} message]

  # Run OpenSTA on the two libraries anyway
  set script [write_case $dir net.tcl [join [list \
    [list read_liberty $stripped] [list read_liberty $::kit_lib] \
    [list read_verilog $vacap::study::grow_design] {link_design study_grow} \
    "make_instance driver_1 $::kit_library/sky130_fd_sc_hd__inv_1" {make_net rung_1} \
    {connect_pin in driver_1/A} {connect_pin rung_1 driver_1/Y} \
    "make_instance load_1_0 vacap_hd_extracted_ss_100C_1v60_loads/$::mux4" \
    {connect_pin rung_1 load_1_0/A0} {report_net -digits 9 rung_1}] \n]]
  puts "study.test: study-stripped-copy-fails: OpenSTA reads the stripped copy, then the kit's library"
  set text [exec sta -no_init -no_splash -exit $script 2>@1]
  set report [string range $text [string first "Net rung_1" $text] end]
  lassign [vacap::study::library_cells $stripped] name copy
  set intended [intended $::mux4 A0 [vacap::study::cap_range [dict get $copy $::mux4 caps A0]]]
  list $refused $message [vacap::study::prove_net [vacap::study::parse_net $report] \
                            sky130_fd_sc_hd__inv_1 $::mux4 A0 1 $intended]
} -result [list 1 "1 cell names are defined by two libraries of one run: sky130_fd_sc_hd__mux4_2 ([case_file study_loads_stripped.lib] and $kit_lib)" \
             {{net rung_1: load load_1_0/A0 of sky130_fd_sc_hd__mux4_2: report_net 0.001697000-0.001841000 pF, its library 0.00176089-0.00188706 pF}}]

test study-copy-binds {the prefixed copy read after the kit's library: report_net shows the copy's values, and the proof passes} -body {
  set copy [case_file study_loads_mux4_2.lib]
  set searches [inv_searches vacap_hd_extracted_ss_100C_1v60_loads vacap_ A0]
  set results [search_case study-copy-binds [list $::kit_lib $copy] $searches 400]
  lassign [vacap::study::library_cells $copy] name cells
  set intended [intended vacap_$::mux4 A0 [vacap::study::cap_range [dict get $cells vacap_$::mux4 caps A0]]]
  list [dict get [lindex $results 0] flip] [vacap::study::prove_searches $results $intended]
} -result {61 62}

test study-net-garbled {a report_net load line that does not parse fails with its line} -body {
  vacap::study::parse_net "Net rung_1\n Number of drivers: 1\n Number of loads: 1\n\nLoad pins\n load_1_0/A0 input (sky130_fd_sc_hd__mux4_2) 0.001697000-\n"
} -returnCodes error -result {report_net: line 6 not parsed: load_1_0/A0 input (sky130_fd_sc_hd__mux4_2) 0.001697000-}

test study-net-count {a report_net whose load lines differ from its count fails} -body {
  vacap::study::parse_net "Net rung_1\n Number of drivers: 1\n Number of loads: 2\n\nLoad pins\n load_1_0/A0 input (sky130_fd_sc_hd__mux4_2) 0.001697000-0.001841000\n"
} -returnCodes error -result {report_net: net rung_1 lists 1 load pins, its count is 2}

test study-range-both-orders {the intended range is the least and greatest of rise and fall, whichever is larger} -body {
  list [vacap::study::cap_range {0.001841 0.001697}] [vacap::study::cap_range {0.001697 0.001841}]
} -result {{0.001697 0.001841} {0.001697 0.001841}}

test study-same-cap-limit {report_net's value equals its library's within half its last place, and not past it} -body {
  list [vacap::study::same_cap 0.001841000 0.0018410004] [vacap::study::same_cap 0.001841000 0.0018410025] \
    [vacap::study::same_cap 0.001841002 0.001841]
} -result {1 0 0}

test study-driver-not-kit {a driver of another cell than the kit's fails the proof} -body {
  set net [vacap::study::parse_net "Net rung_1\n Number of drivers: 1\n Number of loads: 1\n\nDriver pins\n driver_1/Y output (vacap_sky130_fd_sc_hd__inv_1)\n\nLoad pins\n load_1_0/A0 input (sky130_fd_sc_hd__mux4_2) 0.001697000-0.001841000\n"]
  vacap::study::prove_net $net sky130_fd_sc_hd__inv_1 $::mux4 A0 1 [intended $::mux4 A0 {0.001697 0.001841}]
} -result {{net rung_1: driver vacap_sky130_fd_sc_hd__inv_1, not one sky130_fd_sc_hd__inv_1}}

################################################################
# The load copy.

test study-loads-writes-copy {mux4_2's meas.tcl gives a prefixed cell with the values that the Liberty writer writes} -body {
  set runs [runs_with study-loads-writes-copy study_meas_mux4_2.tcl]
  lassign [vacap::study::load_cells $runs extracted ss_100C_1v60 mux4_2 mux4_2 [mux4_kit]] cells notes
  set path [write_case [file dirname $runs] loads.lib [vacap::study::loads_text $cells {} extracted ss_100C_1v60 vacap_]]
  lassign [vacap::study::library_cells $path] name copy
  list $name [dict keys $copy] [dict get $copy vacap_$::mux4 caps A0] [dict get $copy vacap_$::mux4 outputs]
} -result {vacap_hd_extracted_ss_100C_1v60_loads vacap_sky130_fd_sc_hd__mux4_2 {0.00188706 0.00176089} X}

test study-loads-no-pin {a pin with no measured capacitance fails by name} -body {
  set runs [runs_with study-loads-no-pin study_meas_no_pin.tcl]
  vacap::study::load_cells $runs extracted ss_100C_1v60 mux4_2 mux4_2 [mux4_kit]
} -returnCodes error -match glob -result "1 problems: sky130_fd_sc_hd__mux4_2 pin S1: no measured capacitance in */build/tests/study-loads-no-pin/run/extracted/ss_100C_1v60/mux4_2/meas.tcl"

test study-loads-no-meas {a first-set cell with no meas.tcl fails by each of its pins; another cell is named and left out} -body {
  set runs [file join [test_dir study-loads-no-meas] run]
  set kit [vacap::study::kit_cells $::kit_lib [list $::mux4 sky130_fd_sc_hd__inv_1]]
  set first [catch {vacap::study::load_cells $runs extracted ss_100C_1v60 mux4_2 mux4_2 $kit} message]
  list $first [regexp -all {pin (A0|A1|A2|A3|S0|S1): no measurement, no } $message] \
    [vacap::study::load_cells $runs extracted ss_100C_1v60 inv_1 mux4_2 $kit]
} -match glob -result {1 6 {{} {{sky130_fd_sc_hd__inv_1: no */inv_1/meas.tcl, so it is not in the copy (not a first-set cell)}}}}

test study-loads-garbled-meas {a garbled meas.tcl fails, naming it} -body {
  set runs [runs_with study-loads-garbled-meas study_meas_garbled.tcl]
  vacap::study::load_cells $runs extracted ss_100C_1v60 mux4_2 mux4_2 [mux4_kit]
} -returnCodes error -match glob -result "1 problems: sky130_fd_sc_hd__mux4_2: */study-loads-garbled-meas/run/extracted/ss_100C_1v60/mux4_2/meas.tcl is garbled: *unbalanced open brace*"

test study-loads-other-corner {a meas.tcl of another corner fails} -body {
  set runs [runs_with study-loads-other-corner study_meas_mux4_2.tcl]
  file rename [file join $runs extracted ss_100C_1v60] [file join $runs extracted ss_125C_1v60]
  vacap::study::load_cells $runs extracted ss_125C_1v60 mux4_2 mux4_2 [mux4_kit]
} -returnCodes error -match glob -result "1 problems: *meas.tcl is not the run of sky130_fd_sc_hd__mux4_2, extracted, ss_125C_1v60: its corner name is not ss_125C_1v60"

test study-left-out-no-reason {a measured cell that the written library leaves out with no reason fails} -body {
  vacap::study::left_out_cells [dict create sky130_fd_sc_hd__xnor3_1 {path nokit/meas.tcl problems {}}] {} extracted ss_100C_1v60
} -returnCodes error -result {sky130_fd_sc_hd__xnor3_1 is measured but left out of the written library with no reason in config/cells.tcl or nokit/meas.tcl}

test study-left-out-reasons {ebufn_8 left out at extracted ss_100C_1v60 carries the config's reason and its meas.tcl's problem} -body {
  set reasons [vacap::study::left_out_cells [dict create sky130_fd_sc_hd__ebufn_8 {path nokit/meas.tcl problems {{two methods disagree: on Z}}}] {} extracted ss_100C_1v60]
  lmap reason [dict get $reasons sky130_fd_sc_hd__ebufn_8] {lindex [split $reason :] 0}
} -result {config/cells.tcl {its meas.tcl}}

test study-copy-stale {a copy whose value differs from its meas.tcl fails} -body {
  set runs [runs_with study-copy-stale study_meas_mux4_2.tcl]
  lassign [vacap::study::load_cells $runs extracted ss_100C_1v60 mux4_2 mux4_2 [mux4_kit]] cells
  dict set cells $::mux4 pins A0 {0.0019 0.00176089 0.00182397}
  lassign [vacap::study::library_cells [case_file study_loads_mux4_2.lib]] name copy
  vacap::study::check_copy $cells $copy vacap_ nokit.lib
} -returnCodes error -result {nokit.lib is not the copy of the meas files (vacap study-loads writes it): vacap_sky130_fd_sc_hd__mux4_2 pin A0: 0.00188706-0.00176089 pF, its meas.tcl 0.0019-0.00176089 pF}

test study-written-differs {the written library's values must be those of the meas files: equal they pass, one changed fails by pin} -body {
  set runs [runs_with study-written-differs study_meas_mux4_2.tcl]
  lassign [vacap::study::load_cells $runs extracted ss_100C_1v60 mux4_2 mux4_2 [mux4_kit]] cells
  set library [vacap::liberty::read_file [case_file study_loads_stripped.lib]]
  set groups [dict create $::mux4 [lindex [vacap::liberty::groups $library cell] 0]]
  set equal [vacap::study::check_written $cells $groups]
  dict set cells $::mux4 pins S1 {0.00361375 0.0034 0.00351763}
  list $equal [catch {vacap::study::check_written $cells $groups} message] $message
} -result {{} 1 {the written library and the meas files differ: sky130_fd_sc_hd__mux4_2 pin S1: the written library's fall_capacitance is 0.00342151, its meas.tcl gives 0.0034}}

################################################################
# The search.

test study-search-at-limit {a net whose first failing fanout is exactly the limit passes, its flip one below} -body {
  set results [search_case study-search-at-limit [list $::kit_lib] [inv_searches $::kit_library "" A0] 63]
  list [dict get [lindex $results 0] flip] [dict get [lindex $results 0] binds]
} -result {62 max_capacitance}

test study-search-past-limit {a net that meets both checks at the limit fails the study by name} -body {
  search_case study-search-past-limit [list $::kit_lib] [inv_searches $::kit_library "" A0] 62
} -returnCodes error -match glob -result "search */build/tests/study-search-past-limit/sta.log: $kit_library/sky130_fd_sc_hd__inv_1 driving $kit_library/$mux4 pin A0: no failing fanout up to the limit of 62"

# Slew does not bind here: at the first failing fanout, 63, the kit's
# mux4_2 A0 loads see 1.416 ns against 1.5 ns.
test study-hand-maxcap {where max_capacitance binds, the flip fanout is floor(max_capacitance / the load pin's larger capacitance), from the kit's Liberty} -body {
  set inv [dict get [vacap::liberty::read_cells $::kit_lib sky130_fd_sc_hd__inv_1] sky130_fd_sc_hd__inv_1]
  set limit [vacap::liberty::number [vacap::liberty::group $inv pin Y] max_capacitance]
  set largest [lindex [vacap::study::cap_range [dict get [mux4_kit] $::mux4 caps A0]] 1]
  set hand [expr {int(floor($limit / $largest))}]
  set result [lindex [search_case study-hand-maxcap [list $::kit_lib] [inv_searches $::kit_library "" A0] 400] 0]
  list $limit $largest $hand [dict get $result flip] [dict get $result binds] \
    [dict get $result failing max_slew status] [dict get $result failing max_slew value]
} -result {0.1153660000 0.0018410000 62 62 max_capacitance MET 1.416430}

test study-verbose-missing-check {a verbose report without its max_slew section fails} -body {
  vacap::study::parse_verbose "max capacitance\n\nPin driver_1/Y ^\nmax capacitance    0.115366\ncapacitance        0.110000\n------\nSlack              0.005366 (MET)\n"
} -returnCodes error -result {report_check_types: no max slew check}

test study-verbose-status-slack {a status against its slack fails} -body {
  vacap::study::parse_verbose [verbose_text 0.001000 VIOLATED 0.1 MET]
} -returnCodes error -result {report_check_types: max capacitance is VIOLATED at slack 0.001000}

test study-log-warning {a line above the first vacap: line fails, and so does a log that never reaches vacap: done} -body {
  list [catch {vacap::study::blocks "Warning 1111: cell nokit\nvacap: done\n"} m1] $m1 \
    [catch {vacap::study::blocks "vacap: search 1 a b A\n"} m2] $m2
} -result {1 {line 1: Warning 1111: cell nokit} 1 {no "vacap: done" line: the script did not finish}}

test study-rungs-both-orders {rungs at 1 and at each side's last meeting and first failing fanout, each once, whichever side is larger; a flip of 0 gives no rung at 0} -body {
  set a [lmap r [vacap::study::rungs {{d c A0 62 61}}] {dict get $r fanout}]
  set b [lmap r [vacap::study::rungs {{d c A0 61 62}}] {dict get $r fanout}]
  set c [lmap r [vacap::study::rungs {{d c A0 0 2}}] {dict get $r fanout}]
  list $a $b $c [dict get [lindex [vacap::study::rungs {{d c A0 62 61}}] 2] roles]
} -result {{1 61 62 63} {1 61 62 63} {1 2 3} {{shipped last meeting} {vacap first failing}}}

################################################################
# The checks that change.

test study-changed-both-ways {a check that goes from MET to VIOLATED and one that goes back are both found, each with the findings row on the edge of the side that violates} -body {
  set rows [list \
    [dict create cell $::mux4 pin A0 corner ss_100C_1v60 netlist extracted quantity rise_capacitance error_pct -2.44] \
    [dict create cell $::mux4 pin A0 corner ss_100C_1v60 netlist extracted quantity fall_capacitance error_pct -3.63]]
  set found {}
  foreach {shipped vacap} [list [checked MET MET ^] [checked VIOLATED MET ^] [checked VIOLATED MET v] [checked MET MET ^]] {
    foreach change [vacap::study::changed_checks [list $::rung] $shipped $vacap] {
      set row [vacap::study::change_row $change $rows ss_100C_1v60 extracted]
      lappend found [list [dict get $change check] [dict get $change shipped status] [dict get $change vacap status] \
                       [dict get $change pins] [dict get $row quantity]]
    }
  }
  set found
} -result {{max_capacitance MET VIOLATED 1 rise_capacitance} {max_capacitance VIOLATED MET 1 fall_capacitance}}

test study-unchanged {the same statuses on both sides change nothing} -body {
  vacap::study::changed_checks [list $::rung] [checked MET VIOLATED ^] [checked MET VIOLATED ^]
} -result {}

test study-check-past-flip-meets {a rung past its side's flip fanout that meets both checks fails the check run} -body {
  set flips [dict create [list sky130_fd_sc_hd__inv_1 $::mux4 A0] [dict create shipped [dict create flip 0 binds max_capacitance]]]
  set parsed [dict merge [checked MET MET ^] [dict create replaced 0]]
  vacap::study::verify_checks $parsed [list $::rung] shipped $flips "" [intended $::mux4 A0 {0.001697 0.001841}]
} -returnCodes error -result {shipped checks: 1 problems: rung_1 (inv_1 drives 1 mux4_2 A0): meets both checks past the shipped flip fanout 0}

test study-listing-disagrees {a listing whose least slack on a rung differs from the rung's own report fails} -body {
  set flips [dict create [list sky130_fd_sc_hd__inv_1 $::mux4 A0] [dict create shipped [dict create flip 1 binds {}]]]
  set parsed [dict merge [checked MET MET ^] [dict create replaced 0]]
  dict set parsed listing max_slew load_1_0/A0 {1.5 1.6 -0.1 VIOLATED}
  vacap::study::verify_checks $parsed [list $::rung] shipped $flips "" [intended $::mux4 A0 {0.001697 0.001841}]
} -returnCodes error -result {shipped checks: 1 problems: rung_1 (inv_1 drives 1 mux4_2 A0): max_slew least slack -0.1 (VIOLATED) in the listing, 0.1 (MET) in the net's report}

test study-listing-least-both-orders {the least slack of a net's pins in the listing is found whichever pin comes first} -body {
  set checks [vacap::study::parse_verbose [verbose_text 0.001000 MET 0.100000 MET]]
  set found {}
  foreach slacks {{0.2 0.1} {0.1 0.2}} {
    set listing [dict create max_capacitance [dict create driver_1/Y {0.115366 0.11 0.001 MET}] \
                   max_slew [dict create load_1_0/A0 [list 1.5 1.4 [lindex $slacks 0] MET] \
                               load_1_1/A0 [list 1.5 1.4 [lindex $slacks 1] MET]]]
    lappend found [vacap::study::listing_problems $listing {driver_1/Y load_1_0/A0 load_1_1/A0} $checks rung_1]
  }
  set found
} -result {{} {}}

test study-checks-one-pin {kit inv_1 and mux4_2 A0: both searches, the design of rungs through Yosys, both check runs, and the one check that changes} -body {
  set dir [test_dir study-checks-one-pin]
  set copy [case_file study_loads_mux4_2.lib]
  set loads vacap_hd_extracted_ss_100C_1v60_loads
  set shipped [lindex [search_case study-checks-one-pin/search_shipped [list $::kit_lib] [inv_searches $::kit_library "" A0] 400] 0]
  set vacap [lindex [search_case study-checks-one-pin/search_vacap [list $::kit_lib $copy] [inv_searches $loads vacap_ A0] 400] 0]
  set flips [dict create [list sky130_fd_sc_hd__inv_1 $::mux4 A0] [dict create shipped $shipped vacap $vacap]]
  set rungs [vacap::study::rungs [list [list sky130_fd_sc_hd__inv_1 $::mux4 A0 [dict get $shipped flip] [dict get $vacap flip]]]]
  set kit [vacap::study::kit_cells $::kit_lib [list sky130_fd_sc_hd__inv_1 $::mux4]]
  set design [write_case $dir study.v [vacap::study::design_text $rungs $kit extracted ss_100C_1v60 study]]
  puts "study.test: study-checks-one-pin: Yosys and both check runs on [llength $rungs] rungs"
  lassign [vacap::study::yosys_step [file join $dir yosys] $design $::kit_lib study $rungs] netlist
  lassign [vacap::study::library_cells $copy] name cells
  set intended [dict merge [intended $::mux4 A0 [vacap::study::cap_range [dict get $kit $::mux4 caps A0]]] \
                  [intended vacap_$::mux4 A0 [vacap::study::cap_range [dict get $cells vacap_$::mux4 caps A0]]]]
  lassign [vacap::study::check_run [file join $dir checks_shipped] [list $::kit_lib] $netlist study 0.1 "" ""] before
  lassign [vacap::study::check_run [file join $dir checks_vacap] [list $::kit_lib $copy] $netlist study 0.1 $loads vacap_] after
  set proved [list [vacap::study::verify_checks $before $rungs shipped $flips "" $intended] \
                [vacap::study::verify_checks $after $rungs vacap $flips vacap_ $intended]]
  set changes [lmap change [vacap::study::changed_checks $rungs $before $after] {
    list [dict get $change rung fanout] [dict get $change check] [dict get $change shipped status] [dict get $change vacap status]
  }]
  list [lmap rung $rungs {dict get $rung fanout}] $proved $changes
} -result {{1 61 62 63} {187 187} {{62 max_capacitance MET VIOLATED}}}

test study-signoff-state {the sign-off line names a pending row of the corner, or says there is none} -body {
  set dir [test_dir study-signoff-state]
  set with [write_case $dir with "hd_extracted:liberty:ss_100C_1v60/present  kit median past the bar\n"]
  set without [write_case $dir without "vacap:build:nokit  not built\n"]
  list [vacap::study::signoff_state $with extracted ss_100C_1v60] [vacap::study::signoff_state $without extracted ss_100C_1v60]
} -result {{The extracted ss_100C_1v60 library is left out of hd_extracted by the pending row hd_extracted:liberty:ss_100C_1v60/present: kit median past the bar} {No row of signoff/pending leaves the extracted ss_100C_1v60 library out of hd_extracted (no row hd_extracted:liberty:ss_100C_1v60/present).}}

test study-report-first-lines {the report opens with its run, the sign-off state and each left-out cell with its reason and pending row} -body {
  set study [dict create kind extracted corner ss_100C_1v60 run "run Q0" signoff "No row of signoff/pending leaves nokit out." \
    left_out [dict create sky130_fd_sc_hd__ebufn_8 {{config/cells.tcl: an enable table}}] \
    pending_keys [dict create sky130_fd_sc_hd__ebufn_8 hd_extracted:liberty:sky130_fd_sc_hd__ebufn_8/ss_100C_1v60/present] \
    kit_library nokit prefix vacap_ limit 400 transition 0.1 flip_rows {} rungs {} instances 0 changes {} proved {} \
    loads build/study/study_loads.lib design build/study/study.v seconds 1.0 steps "none"]
  lrange [split [vacap::study::report_text $study] \n] 0 6
} -result {{# STA study at ss_100C_1v60} {} {Generated by `make study` (vacap study, lib/vacap/study.tcl) in run Q0; do not edit.} {} {No row of signoff/pending leaves nokit out.} {} {ebufn_8 is left out of the written extracted ss_100C_1v60 library, and its loads come from its measurements: config/cells.tcl: an enable table (pending row hd_extracted:liberty:sky130_fd_sc_hd__ebufn_8/ss_100C_1v60/present).}}

test study-report-paths {the report gives the load copy and the design from the project root, a path elsewhere as words, and no path of this machine} -body {
  set inside [file join $::root build study study.v]
  set shown [list [vacap::study::report_path $inside elsewhere] [vacap::study::report_path build/study/study_loads.lib elsewhere] \
               [vacap::study::report_path /nokit/study.v elsewhere]]
  set study [dict create kind extracted corner ss_100C_1v60 run "run Q0" signoff "" left_out {} pending_keys {} \
    kit_library nokit prefix vacap_ limit 400 transition 0.1 flip_rows {} rungs {} instances 0 changes {} proved {} \
    loads [lindex $shown 1] design [lindex $shown 0] seconds 1.0 steps "none"]
  set text [vacap::study::report_text $study]
  list $shown [regexp -all {build/study/study_loads\.lib|build/study/study\.v} $text] \
    [vacap::study::machine_paths $text] [string first $::root $text]
} -result {{build/study/study.v build/study/study_loads.lib elsewhere} 2 {} -1}

test study-machine-paths {an absolute path is found at the start of a word, also in parentheses or quotes; slashes inside a word or between words are not} -body {
  vacap::study::machine_paths "see /nokit/run/meas.tcl and (`/nokit/x`) or ~/nokit/a; value / limit / slack, cap/Z/fall/A:1, load_1_0/A0 / load_1_1/A0"
} -result {/nokit/run/meas.tcl (`/nokit/x`) {~/nokit/a;}}

test study-run-named {an empty -run and a -run that names a path of this machine fail before the study starts} -body {
  list [catch {vacap::cmd_study -run " "} empty] $empty \
    [catch {vacap::cmd_study -run "make study in /nokit/build/run"} machine] $machine
} -result {1 {study: -run is empty: it must name the run that writes the report} 1 {study: -run names a path of this machine: /nokit/build/run}}

test study-report-committed-free {the committed report holds no word that the check takes for a path of this machine} -body {
  vacap::study::machine_paths [vacap::read_text [file join $::root reports sta-study.md]]
} -result {}

cleanupTests
