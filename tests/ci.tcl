# make test

# Every step runs even after a failure, and the list of unmet figures is
# printed. The last line counts the tests and steps that passed and
# failed; the exit status is non-zero when one failed.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set started [clock milliseconds]
set passed 0
set failed 0
set failures {}

proc step { name args } {
  global passed failed failures
  puts "==== step: $name"
  set status [catch {exec {*}$args >@stdout 2>@stderr} message]
  if { $status } {
    incr failed
    lappend failures $name
    puts "==== step $name FAILED: $message"
  } else {
    incr passed
    puts "==== step $name passed"
  }
  return [expr {!$status}]
}

# The tcltest suite counts its tests; its own last line carries them.
puts "==== step: tcltest suite"
set status [catch {exec [info nameofexecutable] tests/all.tcl 2>@stderr} output]
puts $output
if { [regexp {tests: (\d+) passed, (\d+) failed} $output -> p f] } {
  incr passed $p
  incr failed $f
} else {
  incr failed
}
if { $status } {
  lappend failures "tcltest suite"
  puts "==== step tcltest suite FAILED"
}

step "pending list" tclsh bin/vacap pending-check signoff/pending

# nproc counts the cores this process may use; make exports OMP_NUM_THREADS=1,
# which nproc would report instead.
set jobs [string trim [exec env -u OMP_NUM_THREADS nproc]]
step "CI sample, removed" make clean-sample
if { [step "CI sample, built afresh, each run's corner proof" make -j$jobs sample] } {
  step "max_capacitance against direct runs" make -j$jobs maxcap-check
  step "Yosys maps, proves and OpenSTA links sta/map_small.v on each library of the CI sample" make sample-map
  step "timed paths of sta/map_small.v on each library of the CI sample against ngspice" make -j$jobs sample-paths
  step "readback of each library of the CI sample against method 2" make sample-readback
  step "findings and histograms of the CI sample" make sample-findings
  step "Miller report of the CI sample and its proof" make sample-miller
  step "both capacitance methods of the CI sample side by side" make sample-method2
} else {
  incr failed 7
  lappend failures "max_capacitance against direct runs (no library)" \
    "map of the CI sample (no library)" \
    "timed paths of the CI sample (no library)" \
    "readback of the CI sample (no library)" \
    "findings and histograms of the CI sample (no library)" \
    "Miller report of the CI sample (no library)" \
    "both capacitance methods of the CI sample (no library)"
}
step "signoff run signoff/sample_plain.toml" signoff run signoff/sample_plain.toml
step "signoff run signoff/sample_extracted.toml" signoff run signoff/sample_extracted.toml

puts "==== signoff/pending (figures not met, and parts of the brief not built yet):"
puts [string trimright [read [set f [open signoff/pending]]][close $f]]
if { [llength $failures] > 0 } {
  puts "failed: [join $failures {; }]"
}
puts [format "make test: %.0f s wall, make -j%s" [expr {([clock milliseconds] - $started) / 1000.0}] $jobs]
puts "$passed passed, $failed failed"
exit [expr {[llength $failures] > 0}]
