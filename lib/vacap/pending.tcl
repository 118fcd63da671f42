# The pending list

namespace eval vacap::pending {}

# Read signoff/pending, one row a line: KEY then its reason. Keys are
# signoff's (NAME:CHECK or NAME:CHECK:ITEM) or the project's
# (vacap:PART:ITEM).
proc vacap::pending::parse { text {source "pending"} } {
  set rows {}
  set lineno 0
  foreach line [split $text \n] {
    incr lineno
    if { [string trim $line] eq "" || [string match "#*" [string trim $line]] } {
      continue
    }
    if { ![regexp {^(\S+)\s+(\S.*)$} $line -> key reason] } {
      error "pending: $source: line $lineno has a key and no reason: $line"
    }
    if { ![regexp {^[A-Za-z0-9_*.-]+:[A-Za-z_]+(:\S+)?$} $key] } {
      error "pending: $source: line $lineno: '$key' is not NAME:CHECK or NAME:CHECK:ITEM"
    }
    lappend rows [list $key $reason $lineno]
  }
  return $rows
}

# An accuracy gate never stands on the list. A cell or corner left out for
# a miss stands as NAME:liberty:.../present instead, with its measured
# error. Rows that park an accuracy gate: signoff's reference and arcs delay or
# slew items (a /present row is how a missed cell or corner is left out,
# and is allowed), and any project row on its timed paths, which are built.
proc vacap::pending::accuracy_rows { rows } {
  set found {}
  foreach row $rows {
    lassign $row key reason lineno
    set parts [split $key :]
    set check [lindex $parts 1]
    set item [join [lrange $parts 2 end] :]
    if { [string match */present $item] } {
      continue
    }
    if { $check eq "reference" \
           || ($check eq "arcs" && [regexp {(^|/)(delay|slew)/} $item]) \
           || ([lindex $parts 0] eq "vacap" \
                 && ($check eq "paths" || [regexp {^(timed_paths|kit_median|unseen)} $item])) } {
      lappend found $row
    }
  }
  return $found
}

vacap::define_cmd_args "pending-check" {[file]}

proc vacap::cmd_pending_check { args } {
  check_argc "pending-check" $args 0 1
  set path [expr {[llength $args] ? [lindex $args 0] : "signoff/pending"}]
  set rows [pending::parse [read_text $path] $path]
  set bad [pending::accuracy_rows $rows]
  if { [llength $bad] > 0 } {
    set lines {}
    foreach row $bad {
      lappend lines "line [lindex $row 2]: [lindex $row 0]"
    }
    error "pending-check: $path parks an accuracy gate, which can't be pending:\n  [join $lines "\n  "]"
  }
  puts "vacap pending-check: $path: [llength $rows] rows, none parks an accuracy gate"
}
