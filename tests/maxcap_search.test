# The max_capacitance search
source [file join [file dirname [info script]] common.tcl]

# The template runs on tests/cases/maxcap_search.cir, with no cell and no
# model file. The hand circuit: I = 100 uA into the load after a 10 ps ramp, VT1 0.5 V
# and VT2 1.5 V rising, TARGET 1 ns. The transition is C x 1 V / 100 uA,
# so it reaches TARGET at C* = TARGET I / (VT2 - VT1) = 1e-9 x 1e-4 / 1
# = 100 fF, and a load is within the check's 1 % below TARGET when it lies
# in [0.99, 1) C*. The node is at 5e-16 / C volts when the current's ramp
# ends (0.04 V at 12.4 fF), below VT1 for every load these cases land on.
set ::amps 1e-4
set ::swing 1.0
set ::target 1e-9
set ::cstar [expr {$::target * $::amps / $::swing}]

# The hand transition of a load
proc hand_tr { c } {
  return [expr {$c * $::swing / $::amps}]
}

# Fill the template for a hand circuit (tests/cases/CIRCUIT), with the deck's
# own limits and tolerance unless named in args, run it and return the log.
proc search_on { circuit name args } {
  set mapping [dict create \
    OUT OUT PIN IN STATE - EDGE rise SIDES "* none" HOLDS "* none" \
    SRC isrc V1 0 V2 $::amps TD 2e-11 RAMP 1e-11 \
    CLOAD cload OUTNODE out OUTEDGE rise VT1 0.5 VT2 1.5 \
    TARGET [vacap::deck::num $::target] TOL [vacap::deck::num [expr {$vacap::maxcap_check::bound_pct / 100.0}]] \
    LOAD_START 5e-14 GROW [vacap::deck::num $vacap::deck::grow] GROW_STEPS $vacap::deck::grow_steps \
    SECANT_STEP [vacap::deck::secant_step vc_load vc_tr {(vc_lo + vc_hi) / 2} [vacap::deck::num $vacap::deck::grow]] \
    BRACKET_STEPS $vacap::deck::bracket_steps STOP_FACTOR [vacap::deck::num $vacap::deck::stop_factor] \
    TSTEP 2.5e-11 TSTOP 1e-8 KEY maxcap/$name]
  set mapping [dict merge $mapping [dict create {*}$args]]
  set block [vacap::deck::fill [vacap::deck::template maxcap.cir] $mapping]
  set dir [test_dir maxcap-search-$name]
  write_case $dir search.cir [string map [list MAXCAP $block] [vacap::read_text [case_file $circuit]]]
  puts "maxcap_search.test: ngspice on $name"
  set log [run_ngspice $dir search.cir]
  puts "maxcap_search.test: $name: [dict get $log maxcap/$name] after [dict get $log maxcap/$name/runs] runs"
  return $log
}

proc search { name args } {
  search_on maxcap_search.cir $name {*}$args
}

proc bend_search { name args } {
  search_on maxcap_search_bend.cir $name {*}$args
}

# The value and the runs of a search as {value runs}
proc result { log name } {
  list [dict get $log maxcap/$name] [expr {int([dict get $log maxcap/$name/runs])}]
}

# The transition of the bend circuit at one load, by a run of its own
proc bend_transition { name load } {
  set dir [test_dir maxcap-search-$name-direct]
  set block [join [list \
    "alter @isrc\[pulse\] = \[ 0 $::amps 2e-11 1e-11 1e-11 1 2 \]" \
    "alter cload = $load" "tran 2.5e-11 1e-8" \
    "meas tran vc_t trig v(out) val=0.5 rise=1 targ v(out) val=1.5 rise=1" \
    "echo \"vacap: direct = \$&vc_t\" >> vacap.log"] \n]
  write_case $dir direct.cir [string map [list MAXCAP $block] [vacap::read_text [case_file maxcap_search_bend.cir]]]
  return [dict get [run_ngspice $dir direct.cir] direct]
}

# Whether a load's transition lies below TARGET and within the check's 1 %
proc in_band { tr } {
  expr {$tr < $::target && $::target - $tr <= 0.01 * $::target}
}

test maxcap-search-tol-from-check {the deck's tolerance is the check's bound_pct, one number} -body {
  set facts [vacap::liberty::header_facts [vacap::liberty::read_header \
    [vacap::config::kit_file lib sky130_fd_sc_hd__tt_025C_1v80.lib]]]
  set arcs [dict create groups [list [dict create pin A output Y sense negative_unate states -]]]
  set text [vacap::deck::maxcap_blocks [dict create facts $facts vdd 1.80 arcs $arcs]]
  list [regexp -all {\mTOL\M} $text] [regexp -all -line {<= 0\.01 \* 1\.5e-09\)$} $text] \
    [regexp -all -line {^echo "vacap: maxcap/A/Y/negative_unate/(rise|fall)/-/runs = \$&vc_runs" >> vacap\.log$} $text]
} -result {0 2 2}

# The search aims at the middle of the band, 0.995 TARGET, so on the linear
# hand circuit a step from one load lands at 99.5 fF.
test maxcap-search-first-inside {a first load 0.95 % below TARGET stops there, after 1 run} -body {
  set start [vacap::deck::num [expr {0.9905 * $::cstar}]]
  lassign [result [search first_inside LOAD_START $start] first_inside] value runs
  list [expr {abs($value / $start - 1) < 1e-9}] $runs
} -result {1 1}

test maxcap-search-first-past-below {a first load 1.05 % below TARGET goes on and lands at 99.5 fF after 2 runs} -body {
  set start [vacap::deck::num [expr {0.9895 * $::cstar}]]
  lassign [result [search first_past_below LOAD_START $start] first_past_below] value runs
  list [within_pct $value [expr {0.995 * $::cstar}] 0.01] [in_band [hand_tr $value]] $runs
} -result {1 1 2}

test maxcap-search-first-past-above {a first load 0.05 % above TARGET goes on and lands at 99.5 fF after 2 runs} -body {
  set start [vacap::deck::num [expr {1.0005 * $::cstar}]]
  lassign [result [search first_past_above LOAD_START $start] first_past_above] value runs
  list [within_pct $value [expr {0.995 * $::cstar}] 0.01] [in_band [hand_tr $value]] $runs
} -result {1 1 2}

# From C* / 8 the first step would be eightfold; GROW holds it to 49.5 fF,
# and the secant through the two loads lands at 99.5 fF.
test maxcap-search-grow-held {a step past GROW times the load is held to GROW, then the secant lands: 3 runs} -body {
  set start [vacap::deck::num [expr {0.9905 * $::cstar / 8}]]
  lassign [result [search grow_held LOAD_START $start] grow_held] value runs
  list [within_pct $value [expr {0.995 * $::cstar}] 0.01] $runs
} -result {1 3}

# From 0.1 fF the loads run 0.1, 0.4, 1.6, 6.4 and 25.6 fF, each held to
# four times the last, and the sixth lands at 99.5 fF.
test maxcap-search-grow-count-reached {a search that needs exactly GROW_STEPS runs before its last meets it} -body {
  lassign [result [search grow_count_reached LOAD_START 1e-16 GROW_STEPS 6] grow_count_reached] value runs
  list [within_pct $value [expr {0.995 * $::cstar}] 0.01] $runs
} -result {1 6}

test maxcap-search-grow-count-past {one run fewer than that search needs prints NOT_MEASURED} -body {
  result [search grow_count_past LOAD_START 1e-16 GROW_STEPS 5] grow_count_past
} -result {NOT_MEASURED 5}

# Every run after the first stops at twice its last crossing of VT2 after
# TD, scaled by the load. With a factor of 1000 every run lasts TSTOP.
test maxcap-search-stop-sized {sized stops give the load and runs of stops at TSTOP} -body {
  set start [vacap::deck::num [expr {0.9905 * $::cstar / 8}]]
  lassign [result [search stop_sized LOAD_START $start] stop_sized] sized sized_runs
  lassign [result [search stop_full LOAD_START $start STOP_FACTOR 1000] stop_full] full full_runs
  list [expr {abs($sized / $full - 1) < 1e-6}] $sized_runs $full_runs
} -result {1 3 3}

# With TSTOP 4 ns and a factor of 0.5, the third run (99.5 fF, crossing VT2
# near 1.5 ns) stops at TSTOP / 4 = 1 ns, before its output crosses, and
# runs again to TSTOP: one transient more, the same load.
test maxcap-search-stop-short {a stop sized before the output crosses runs again to TSTOP} -body {
  set start [vacap::deck::num [expr {0.9905 * $::cstar / 8}]]
  lassign [result [search stop_short LOAD_START $start TSTOP 4e-9 STOP_FACTOR 0.5] stop_short] short short_runs
  lassign [result [search stop_long LOAD_START $start TSTOP 4e-9] stop_long] long long_runs
  list [expr {abs($short / $long - 1) < 1e-6}] $short_runs $long_runs
} -result {1 4 3}

# A run with no transition: at 98.95 fF the node is near 0.1 V at 0.1 ns,
# short of VT2, so the first run's measurement fails.
test maxcap-search-no-transition {a run with no transition prints NOT_MEASURED after that run} -body {
  set start [vacap::deck::num [expr {0.9895 * $::cstar}]]
  result [search no_transition LOAD_START $start TSTOP 1e-10 TSTEP 2.5e-13] no_transition
} -result {NOT_MEASURED 1}

# The bend circuit's TARGET of 1 ns lies near 65.8 fF by hand. From below
# (40 fF) the first step passes it and from above (120 fF) it falls short,
# so both searches bracket; a direct run at the printed load checks it.
foreach {case start} {bend_below 4e-14 bend_above 1.2e-13} {
  test maxcap-search-$case "the bend circuit from [expr {$start * 1e15}] fF: a load within the band by a direct run" -body {
    lassign [result [bend_search $case LOAD_START $start] $case] value runs
    set ::bend_runs($case) $runs
    list [in_band [bend_transition $case $value]] [within_pct $value 6.576e-14 1.0] [expr {$runs >= 4}]
  } -result {1 1 1}
}

# The bend searches bracket on their second run, so the runs inside the
# bracket are the rest: with one fewer allowed, each fails by count.
foreach case {bend_below bend_above} {
  test maxcap-search-$case-bracket-count "the bend search $case with one bracketed run fewer than it took prints NOT_MEASURED" -body {
    set inside [expr {$::bend_runs($case) - 2}]
    set start [expr {$case eq "bend_below" ? 4e-14 : 1.2e-13}]
    set log [bend_search ${case}_count LOAD_START $start BRACKET_STEPS [expr {$inside - 1}]]
    lassign [result $log ${case}_count] value runs
    list $value [expr {$runs == $::bend_runs($case) - 1}]
  } -result {NOT_MEASURED 1}
}

cleanupTests
