# The second method's ramp search
source [file join [file dirname [info script]] common.tcl]

# The template runs on tests/cases/method2_search.cir, where the pin's 20
# to 80 % time is 0.6 of the input ramp, so TARGET 100 ps needs a ramp of
# 166.67 ps, and on method2_search_bend.cir, where an RC of 50 ps lies
# between them.
set ::target 1e-10
set ::ramp_star [expr {$::target / 0.6}]

# Fill the template for a hand circuit, with the deck's own limits unless
# named in args, run it and return the log.
proc search_on { circuit name args } {
  set mapping [dict create \
    PIN A EDGE rise DEDGE rise STATE - SIZE 1 TAIL - NODE out \
    DV1 0 DV2 1 TD 2e-11 DVTH 0.5 VTH 0.5 VFROM 0.2 VTO 0.8 \
    TARGET [vacap::deck::num $::target] \
    TOLERANCE [vacap::deck::num [expr {$vacap::loadmatch::slew_share * $::target}]] \
    LOW [vacap::deck::num $vacap::loadmatch::fast_ramp] HIGH [vacap::deck::num $vacap::loadmatch::slow_ramp] \
    FIRST [vacap::deck::num [expr {sqrt($vacap::loadmatch::fast_ramp * $vacap::loadmatch::slow_ramp)}]] \
    STEPS $vacap::loadmatch::search_steps GROW [vacap::deck::num $vacap::loadmatch::search_grow] \
    SECANT_STEP [vacap::deck::secant_step vc_r vc_sl {sqrt(vc_lo * vc_hi)} [vacap::deck::num $vacap::loadmatch::search_grow]] \
    SETTLE 1e-9 POINTS $vacap::loadmatch::points]
  set mapping [dict merge $mapping [dict create {*}$args]]
  set block [vacap::deck::fill [vacap::deck::template method2_match.cir] $mapping]
  set dir [test_dir method2-search-$name]
  write_case $dir search.cir [string map [list MATCH $block] [vacap::read_text [case_file $circuit]]]
  puts "method2_search.test: ngspice on $name"
  set log [run_ngspice $dir search.cir]
  puts "method2_search.test: $name: ramp [dict get $log method2/A/rise/ramp] after [dict get $log method2/A/rise/steps] runs"
  return $log
}

proc result { log } {
  set steps [dict get $log method2/A/rise/steps]
  list [dict get $log method2/A/rise/ramp] [expr {[string is double -strict $steps] ? int($steps) : $steps}]
}

# The bend circuit's 20 to 80 % time at one ramp, by a run of its own
proc bend_slew { name ramp } {
  set dir [test_dir method2-search-$name-direct]
  set block [join [list \
    "alter @vdrv\[pulse\] = \[ 0 1 2e-11 $ramp $ramp 1 2 \]" "tran 1e-12 [expr {2e-11 + $ramp + 1e-9}]" \
    "meas tran vc_a when v(out)=0.2 rise=1" "meas tran vc_b when v(out)=0.8 rise=1" \
    "let vc_s = vc_b - vc_a" "echo \"vacap: direct = \$&vc_s\" >> vacap.log"] \n]
  write_case $dir direct.cir [string map [list MATCH $block] [vacap::read_text [case_file method2_search_bend.cir]]]
  return [dict get [run_ngspice $dir direct.cir] direct]
}

test method2-search-first-inside {a first ramp whose edge is 0.95 % slow stops there, after 1 run} -body {
  set first [vacap::deck::num [expr {1.0095 * $::ramp_star}]]
  lassign [result [search_on method2_search.cir first_inside FIRST $first]] ramp steps
  list [expr {abs($ramp / $first - 1) < 1e-9}] $steps
} -result {1 1}

test method2-search-first-past {a first ramp whose edge is 1.05 % slow goes on and lands on 166.67 ps, after 2 runs} -body {
  set first [vacap::deck::num [expr {1.0105 * $::ramp_star}]]
  lassign [result [search_on method2_search.cir first_past FIRST $first]] ramp steps
  list [within_pct $ramp $::ramp_star 0.05] $steps
} -result {1 2}

# From 50 ps the first step would reach 166.67 ps, past HIGH (100 ps): the
# search runs HIGH, still too fast, and stops there.
test method2-search-high-short {a HIGH too short for the target prints NOT_MEASURED after 2 runs} -body {
  result [search_on method2_search.cir high_short FIRST 5e-11 HIGH 1e-10]
} -result {NOT_MEASURED 2}

test method2-search-low-long {a LOW too long for the target prints NOT_MEASURED after 2 runs} -body {
  result [search_on method2_search.cir low_long FIRST 5e-10 LOW 2e-10]
} -result {NOT_MEASURED 2}

foreach {case first} {bend_below 5e-11 bend_above 1e-9} {
  test method2-search-$case "the bend circuit from [expr {$first * 1e12}] ps: a ramp whose edge meets the target by a direct run" -body {
    lassign [result [search_on method2_search_bend.cir $case FIRST $first]] ramp steps
    set ::bend_steps($case) $steps
    list [within_pct [bend_slew $case $ramp] $::target 1.0] [expr {$steps >= 3}]
  } -result {1 1}

  test method2-search-$case-count "the bend search $case with one run fewer than it took prints NOT_MEASURED" -body {
    set steps [expr {$::bend_steps($case) - 1}]
    lassign [result [search_on method2_search_bend.cir ${case}_count FIRST $first STEPS $steps]] ramp runs
    list $ramp [expr {$runs == $steps}]
  } -result {NOT_MEASURED 1}
}

cleanupTests
