# Point figures against a reference run
source [file join [file dirname [info script]] common.tcl]

set run plain/tt_025C_1v80/inv_1/pin_A

# Write the vacap.log of a finished run under root: one line a key and value
proc write_run { root run figures } {
  set lines {}
  foreach {key value} $figures {
    lappend lines "vacap: $key = $value"
  }
  lappend lines "vacap: transients = 4"
  file mkdir [file join $root $run]
  return [write_case [file join $root $run] vacap.log "[join $lines \n]\n"]
}

# Compare candidate with reference for the one run; the summaries
proc compared { dir ref candidate } {
  write_run [file join $dir ref] $::run $ref
  write_run [file join $dir candidate] $::run $candidate
  set logs [lmap side {ref candidate} {vacap::accuracy::figures [file join $dir $side] [list $::run]}]
  set common [vacap::accuracy::common {ref candidate} $logs]
  return [vacap::accuracy::compare_logs {*}$logs $common]
}

# A summary's figures, numbers to six digits and each key without its run
proc figures { summaries quantity } {
  set summary [dict get $summaries $quantity]
  lmap field {count largest_ps largest_ps_at median_ps largest_pct largest_pct_at median_pct under_floor} {
    set value [dict get $summary $field]
    expr {[string match *_at $field] ? [lindex $value 1] : [vacap::fmt $value]}
  }
}

puts "accuracy.test: largest and median by hand"

test accuracy-hand {four delays and three transitions: largest, even and odd medians, in ps and in %} -body {
  set summaries [compared [test_dir accuracy-hand] \
    {delay/p1 100e-12 delay/p2 200e-12 delay/p3 300e-12 delay/p4 400e-12
     transition/p1 50e-12 transition/p2 60e-12 transition/p3 80e-12} \
    {delay/p1 100.1e-12 delay/p2 200.4e-12 delay/p3 299.8e-12 delay/p4 401e-12
     transition/p1 50.5e-12 transition/p2 60.3e-12 transition/p3 80e-12}]
  join [lmap quantity {delay transition both} {figures $summaries $quantity}] \n
} -result [join {
  {4 1 delay/p4 0.3 0.25 delay/p4 0.15 0}
  {3 0.5 transition/p1 0.3 1 transition/p1 0.5 0}
  {7 1 delay/p4 0.3 1 transition/p1 0.2 0}
} \n]

test accuracy-order {the largest difference listed first and listed last is found with its key} -body {
  set first [compared [test_dir accuracy-first] {delay/p1 100e-12 delay/p2 100e-12} {delay/p1 103e-12 delay/p2 101e-12}]
  set last [compared [test_dir accuracy-last] {delay/p2 100e-12 delay/p1 100e-12} {delay/p2 103e-12 delay/p1 101e-12}]
  list [lrange [figures $first delay] 1 5] [lrange [figures $last delay] 1 5]
} -result {{3 delay/p1 2 3 delay/p1} {3 delay/p2 2 3 delay/p2}}

test accuracy-floor {a reference of 0.999 ps is left out of the % and counted; one of exactly 1 ps is kept} -body {
  set summaries [compared [test_dir accuracy-floor] {delay/p1 0.999e-12 delay/p2 1e-12} {delay/p1 10e-12 delay/p2 2e-12}]
  lrange [figures $summaries delay] 4 7
} -result {100 delay/p2 100 1}

puts "accuracy.test: figures that are not compared"

test accuracy-candidate-only {a key in the candidate alone and a key NOT_MEASURED in both are counted, not compared} -body {
  set dir [test_dir accuracy-candidate-only]
  write_run [file join $dir ref] $run {delay/p1 100e-12 delay/p2 NOT_MEASURED}
  write_run [file join $dir candidate] $run {delay/p1 101e-12 delay/p2 NOT_MEASURED delay/p9 5e-12}
  set logs [lmap side {ref candidate} {vacap::accuracy::figures [file join $dir $side] [list $run]}]
  set common [vacap::accuracy::common {ref candidate} $logs]
  list $common [lmap log $logs {vacap::accuracy::root_counts $log $common}] \
    [dict get [vacap::accuracy::compare_logs {*}$logs $common] both count]
} -result [list [list [list $run delay/p1]] {{1 1 0} {2 1 1}} 1]

puts "accuracy.test: the command"

test accuracy-command {the command prints each root's counts and the line to quote} -body {
  set dir [test_dir accuracy-command]
  write_run [file join $dir ref] $run {delay/p1 100e-12 transition/p1 50e-12 delay/p2 0.5e-12}
  write_run [file join $dir candidate] $run {delay/p1 100.25e-12 transition/p1 50.1e-12 delay/p2 0.6e-12}
  vacap::cmd_accuracy [file join $dir ref] [file join $dir candidate] -runs [list $run]
} -match glob -output "*/ref: 1 runs, 3 figures, 0 NOT_MEASURED, 0 left out*3 figures hold a number under all 2 roots*
vacap accuracy: */candidate against */ref: 3 figures, largest 0.25 ps ($run delay/p1), median 0.1 ps,\
 largest 0.25 % ($run delay/p1), median 0.225 %, 1 under 1 ps left out of the %\n"

test accuracy-same-root {a root against itself differs nowhere} -body {
  set dir [test_dir accuracy-same-root]
  write_run $dir $run {delay/p1 100e-12 transition/p1 50e-12}
  vacap::cmd_accuracy $dir $dir -runs [list $run]
} -match glob -output "*2 figures, largest 0 ps (*), median 0 ps, largest 0 % (*), median 0 %, 0 under 1 ps left out of the %\n"

puts "accuracy.test: inputs that fail"

test accuracy-not-measured {NOT_MEASURED in the candidate where the reference has a number fails naming the key and both logs} -body {
  compared [test_dir accuracy-not-measured] {delay/p1 100e-12 delay/p2 100e-12} {delay/p1 100e-12 delay/p2 NOT_MEASURED}
} -returnCodes error -match glob \
  -result "accuracy: delay/p2 is NOT_MEASURED in candidate/$run/vacap.log and a number in ref/$run/vacap.log"

test accuracy-garbled {a line that does not parse fails naming the file and line} -body {
  set dir [test_dir accuracy-garbled]
  write_case [file dirname [write_run $dir $run {delay/p1 100e-12}]] vacap.log "vacap: delay/p1 = 1e-10\nvacap: delay/p2 =\n"
  vacap::accuracy::figures $dir [list $run]
} -returnCodes error -match glob -result "ngspice_log: */$run/vacap.log: line 2 does not parse: vacap: delay/p2 ="

test accuracy-missing-log {a run folder with no vacap.log fails naming the path} -body {
  set dir [test_dir accuracy-missing-log]
  file mkdir [file join $dir $run]
  vacap::accuracy::figures $dir [list $run]
} -returnCodes error -match glob -result "accuracy: */$run/vacap.log: no such file"

test accuracy-missing-folder {a missing run folder fails naming it} -body {
  vacap::accuracy::figures [test_dir accuracy-missing-folder] [list $run]
} -returnCodes error -match glob -result "accuracy: no run folder */$run"

test accuracy-unfinished {a log with no transients line, a run cut short, fails} -body {
  set dir [test_dir accuracy-unfinished]
  write_case [file dirname [write_run $dir $run {delay/p1 100e-12}]] vacap.log "vacap: delay/p1 = 1e-10\n"
  vacap::accuracy::figures $dir [list $run]
} -returnCodes error -match glob -result "accuracy: */$run/vacap.log: no transients line, so the run did not finish"

test accuracy-no-common {no key with a number under both roots fails} -body {
  compared [test_dir accuracy-no-common] {delay/p1 100e-12} {delay/p2 100e-12}
} -returnCodes error -result {accuracy: no figure holds a number under every root (ref, candidate)}

test accuracy-no-relative {every reference under 1 ps leaves no relative figure and fails} -body {
  set dir [test_dir accuracy-no-relative]
  write_run $dir $run {delay/p1 0.5e-12}
  vacap::cmd_accuracy $dir $dir -runs [list $run]
} -returnCodes error -match glob -output * -result "accuracy: * against *: no reference figure of 1 ps or more, so no relative difference"

cleanupTests
