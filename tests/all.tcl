# The tcltest suite

# A test that fails fails the suite unless signoff/pending lists it as a
# miss (vacap:test:NAME); a listed test that passes fails the suite too, so
# that its row is removed. The last line counts the tests.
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

# Run the files side by side, one a core, each in a tclsh of its own; each
# prints its output whole when it ends.
set cores [string trim [exec env -u OMP_NUM_THREADS nproc]]
set queue [lsort [glob -directory $here *.test]]
set running 0
set outputs [dict create]

proc start_next {} {
  global queue running
  if { [llength $queue] == 0 } {
    return
  }
  set queue [lassign $queue file]
  set channel [open [list | [info nameofexecutable] $file -verbose {pass error} 2>@1] r]
  fconfigure $channel -blocking 0
  fileevent $channel readable [list collect $channel $file]
  incr running
}

proc collect { channel file } {
  global outputs running
  dict append outputs $file [read $channel]
  if { ![eof $channel] } {
    return
  }
  fconfigure $channel -blocking 1
  catch {close $channel}
  puts [dict get $outputs $file]
  incr running -1
  start_next
}

for { set k 0 } { $k < $cores } { incr k } {
  start_next
}
while { $running > 0 } {
  vwait running
}

set passed {}
set failed {}
set broken {}
foreach file [lsort [dict keys $outputs]] {
  set output [dict get $outputs $file]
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
