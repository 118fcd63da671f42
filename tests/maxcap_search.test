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

# Fill the template for the hand circuit, with the deck's own limits and
# tolerance unless named in args, run it and return the log.
proc search { name args } {
  set mapping [dict create \
    OUT OUT PIN IN STATE - EDGE rise SIDES "* none" HOLDS "* none" \
    SRC isrc V1 0 V2 $::amps TD 2e-11 RAMP 1e-11 \
    CLOAD cload OUTNODE out OUTEDGE rise VT1 0.5 VT2 1.5 \
    TARGET [vacap::deck::num $::target] TOL [vacap::deck::num [expr {$vacap::maxcap_check::bound_pct / 100.0}]] \
    LOAD_START 5e-14 GROW_STEPS $vacap::deck::grow_steps BISECT_STEPS $vacap::deck::bisect_steps \
    TSTEP 2.5e-11 TSTOP 1e-8 KEY maxcap/$name]
  set mapping [dict merge $mapping [dict create {*}$args]]
  set block [vacap::deck::fill [vacap::deck::template maxcap.cir] $mapping]
  set dir [test_dir maxcap-search-$name]
  write_case $dir search.cir [string map [list MAXCAP $block] [vacap::read_text [case_file maxcap_search.cir]]]
  puts "maxcap_search.test: ngspice on $name"
  set log [run_ngspice $dir search.cir]
  puts "maxcap_search.test: $name: [dict get $log maxcap/$name] after [dict get $log maxcap/$name/runs] runs"
  return $log
}

# The value and the runs of a search as {value runs}
proc result { log name } {
  list [dict get $log maxcap/$name] [expr {int([dict get $log maxcap/$name/runs])}]
}

test maxcap-search-tol-from-check {the deck's tolerance is the check's bound_pct, one number} -body {
  set facts [vacap::liberty::header_facts [vacap::liberty::read_header \
    [vacap::config::kit_file lib sky130_fd_sc_hd__tt_025C_1v80.lib]]]
  set arcs [dict create groups [list [dict create pin A output Y sense negative_unate states -]]]
  set text [vacap::deck::maxcap_blocks [dict create facts $facts vdd 1.80 arcs $arcs]]
  list [regexp -all {\mTOL\M} $text] [regexp -all -line {<= 0\.01 \* 1\.5e-09\)$} $text] \
    [regexp -all -line {^echo "vacap: maxcap/A/Y/negative_unate/(rise|fall)/-/runs = \$&vc_runs" >> vacap\.log$} $text]
} -result {0 2 2}

# Case 1. LOAD_START = 0.9905 C* / 8: the growth runs 12.38, 24.76 and
# 49.53 fF (transitions 12 to 50 % short), then lands on 99.05 fF, 0.95 %
# short of TARGET, and stops there: 4 runs.
test maxcap-search-growth-inside {growth landing 0.95 % below TARGET stops there and prints that load, after 4 runs} -body {
  set start [vacap::deck::num [expr {0.9905 * $::cstar / 8}]]
  set log [search growth_inside LOAD_START $start]
  lassign [result $log growth_inside] value runs
  list [expr {abs($value / (8 * $start) - 1) < 1e-5}] $runs [within_pct [hand_tr $value] [expr {0.9905 * $::target}] 0.01]
} -result {1 4 1}

# Case 2. LOAD_START = 0.9895 C* / 8: the growth lands on a = 98.95 fF,
# 1.05 % short, and goes on: 2a passes TARGET (5 runs). Bisection of
# [a, 2a] runs 1.5a, 1.25a, 1.125a, 1.0625a, 1.03125a, 1.015625a (100.5 fF),
# all past TARGET, then 1.0078125a = 99.72 fF, 0.28 % short: it stops
# there after 5 + 7 = 12 runs.
test maxcap-search-growth-past {growth landing 1.05 % below TARGET goes on; the value printed lies within 1 % below TARGET} -body {
  set start [vacap::deck::num [expr {0.9895 * $::cstar / 8}]]
  set log [search growth_past LOAD_START $start]
  lassign [result $log growth_past] value runs
  set tr [hand_tr $value]
  list [expr {$tr < $::target}] [expr {$::target - $tr <= 0.01 * $::target}] \
    [expr {abs($value / (1.0078125 * 8 * $start) - 1) < 1e-5}] $runs
} -result {1 1 1 12}

# Case 3. As case 2 with BISECT_STEPS 2: the bracket [a, 2a] is cut to
# [a, 1.25a] and no run met the tolerance: NOT_MEASURED after 5 + 2 runs,
# never the bracket's lower end a (1.05 % short).
test maxcap-search-bisect-count {a bracket that never meets the tolerance within BISECT_STEPS prints NOT_MEASURED} -body {
  set start [vacap::deck::num [expr {0.9895 * $::cstar / 8}]]
  result [search bisect_count LOAD_START $start BISECT_STEPS 2] bisect_count
} -result {NOT_MEASURED 7}

# Case 4. LOAD_START 10 fF and GROW_STEPS 3: 10, 20 and 40 fF all fall
# 60 % or more short of TARGET: NOT_MEASURED after 3 runs.
test maxcap-search-grow-count {a load never reached within GROW_STEPS prints NOT_MEASURED} -body {
  result [search grow_count LOAD_START 1e-14 GROW_STEPS 3] grow_count
} -result {NOT_MEASURED 3}

# A run with no transition: at 12.4 fF the node is near 0.6 V at 0.1 ns,
# short of VT2, so the first run's measurement fails.
test maxcap-search-no-transition {a run with no transition prints NOT_MEASURED after that run} -body {
  set start [vacap::deck::num [expr {0.9895 * $::cstar / 8}]]
  result [search no_transition LOAD_START $start TSTOP 1e-10 TSTEP 2.5e-13] no_transition
} -result {NOT_MEASURED 1}

cleanupTests
