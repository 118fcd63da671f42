# Shared set-up of the tcltest files

# Load vacap; each test that writes files gets a folder under build/tests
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

################################################################
# Second simulations: decks written in a test, not from vacap's templates.

# An instance line: the subcircuit's ports in order, each to its node in
# nodes (port -> node). A port with no node fails.
proc instance { id subckt ports nodes } {
  set words [list $id]
  foreach port $ports {
    if { ![dict exists $nodes $port] } {
      error "second deck: port $port of $subckt has no node"
    }
    lappend words [dict get $nodes $port]
  }
  return [join [concat $words [list $subckt]]]
}

proc ps { seconds } {
  return [format %.6gp [expr {$seconds * 1e12}]]
}

# Fill the upper-case placeholders of a deck, the longest first.
proc fill_deck { text mapping } {
  set keys [lsort -decreasing -command {apply {{a b} {
    expr {[string length $a] - [string length $b]}}}} [dict keys $mapping]]
  set map {}
  foreach key $keys {
    lappend map $key [dict get $mapping $key]
  }
  return [string map $map $text]
}

# Write deck and .spiceinit (the kit's ngspice settings) in dir and run it.
proc run_second { dir deck } {
  write_case $dir .spiceinit [vacap::read_text [vacap::config::kit_file spinit]]
  write_case $dir second.cir $deck
  return [run_ngspice $dir second.cir]
}

# A figure of the second deck's log as a number; a figure that is missing,
# NOT_MEASURED, or still at its 1e30 start (the measurement failed) fails.
proc second_figure { log key } {
  set v [vacap::ngspice_log::value $log $key]
  if { ![string is double -strict $v] || abs($v) >= 1e29 } {
    error "second deck: $key not measured ($v)"
  }
  return $v
}

# Relative difference of value from reference.
proc rel { value reference } {
  return [expr {($value - $reference) / $reference}]
}

proc supply_nodes {} {
  return [dict create VPWR vpwr VPB vpb VGND vgnd VNB vnb]
}
