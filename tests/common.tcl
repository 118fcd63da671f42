# Shared set-up of the tcltest files: the vacap package, and a folder under
# build/tests for each test that writes files.
package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set ::root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::root lib]
package require vacap
cd $::root

proc test_dir { name } {
  set dir [file join $::root build tests $name]
  file delete -force $dir
  file mkdir $dir
  return $dir
}

proc case_file { name } {
  return [file join $::root tests cases $name]
}

proc fixture_file { name } {
  return [file join $::root tests fixtures $name]
}

proc write_case { dir name text } {
  set path [file join $dir $name]
  set f [open $path w]
  puts -nonewline $f $text
  close $f
  return $path
}

# Run ngspice on deck in its folder; the vacap: lines of vacap.log.
proc run_ngspice { dir deck } {
  set here [pwd]
  cd $dir
  set status [catch {exec ngspice -b $deck > ngspice.log 2>@1} message]
  cd $here
  if { $status } {
    error "ngspice failed in $dir: $message"
  }
  return [vacap::ngspice_log::read [file join $dir vacap.log]]
}

proc within_pct { value expected pct } {
  return [expr {abs($value - $expected) <= $pct / 100.0 * abs($expected)}]
}
