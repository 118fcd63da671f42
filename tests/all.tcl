# The tcltest suite: each tests/*.test in a tclsh of its own. A test that
# fails fails the suite unless signoff/pending lists it as a miss
# (vacap:test:NAME); a listed test that passes fails the suite too, so that
# its row is removed. The last line counts the tests.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require vacap

set listed {}
foreach row [vacap::pending::parse [vacap::read_text [file join $root signoff pending]]] {
  if { [string match vacap:test:* [lindex $row 0]] } {
    lappend listed [string range [lindex $row 0] 11 end]
  }
}

set passed {}
set failed {}
set broken {}
foreach file [lsort [glob -directory $here *.test]] {
  set status [catch {exec [info nameofexecutable] $file -verbose {pass error} 2>@1} output]
  puts $output
  set seen 0
  foreach line [split $output \n] {
    if { [regexp {^\+\+\+\+ (\S+) PASSED} $line -> name] } {
      lappend passed $name
      incr seen
    } elseif { [regexp {^==== (\S+) FAILED} $line -> name] } {
      lappend failed $name
      incr seen
    }
  }
  # A file that ran no test, did not finish, or skipped a test is broken:
  # nothing here may be skipped.
  if { $seen == 0 || ![regexp {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+0\s} $output] } {
    lappend broken [file tail $file]
  }
}

set unlisted {}
set listed_misses {}
foreach name $failed {
  if { $name in $listed } {
    lappend listed_misses $name
  } else {
    lappend unlisted $name
  }
}
set stale {}
foreach name $listed {
  if { $name in $passed } {
    lappend stale $name
  }
}
if { [llength $listed_misses] > 0 } {
  puts "listed misses (signoff/pending, vacap:test:): [join $listed_misses {, }]"
}
if { [llength $unlisted] > 0 } {
  puts "failed: [join $unlisted {, }]"
}
if { [llength $stale] > 0 } {
  puts "passes, yet listed as a miss on signoff/pending: [join $stale {, }]"
}
if { [llength $broken] > 0 } {
  puts "test files that ran no test or did not finish: [join $broken {, }]"
}
puts "tests: [llength $passed] passed, [llength $failed] failed"
exit [expr {[llength $unlisted] + [llength $stale] + [llength $broken] > 0}]
