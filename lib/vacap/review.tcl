# The design review table

namespace eval vacap::review {
  variable columns {id {failing case} severity fix {covered by} status}
  variable scale_columns {severity meaning}
  variable severities {high medium low}
  variable id_pattern {^[A-Z][0-9]+$}
}

# Read the list-tables of an reStructuredText file: a list of tables, each
# a dict of line (of the directive), options and rows. A row is a dict of
# line and cells, each cell its text with the lines joined by blanks.
proc vacap::review::list_tables { text path } {
  set tables {}
  set lines [split $text \n]
  set count [llength $lines]
  set i 0
  while { $i < $count } {
    if { ![regexp {^\.\. list-table::} [lindex $lines $i]] } {
      incr i
      continue
    }
    set start [expr {$i + 1}]
    incr i

    # Take the directive's block: blank or indented lines
    set block {}
    while { $i < $count && [regexp {^(\s|$)} [lindex $lines $i]] } {
      lappend block [expr {$i + 1}] [lindex $lines $i]
      incr i
    }
    lappend tables [table_of $block $start $path]
  }
  return $tables
}

# Parse one list-table's block of {number line} pairs
proc vacap::review::table_of { block start path } {
  set options [dict create]
  set rows {}
  set row ""
  set bullet -1
  foreach {number line} $block {
    if { [string trim $line] eq "" } {
      continue
    }
    set indent [expr {[string length $line] - [string length [string trimleft $line]]}]

    # Read options before the first row
    if { $bullet < 0 && [regexp {^\s+:([a-z-]+):\s*(.*)$} $line -> name value] } {
      dict set options $name [string trim $value]
      continue
    }

    # Start a row, a cell, or go on with the cell
    if { [regexp {^(\s*)\* - (.*)$} $line -> lead first] \
           && ($bullet < 0 || [string length $lead] == $bullet) } {
      set bullet [string length $lead]
      if { $row ne "" } {
        lappend rows $row
      }
      set row [dict create line $number cells [list [string trim $first]]]
    } elseif { $bullet >= 0 && $indent == $bullet + 2 && [regexp {^\s*- (.*)$} $line -> text] } {
      dict lappend row cells [string trim $text]
    } elseif { $bullet >= 0 && $indent >= $bullet + 4 && $row ne "" } {
      set cells [dict get $row cells]
      lset cells end [string trim "[lindex $cells end] [string trim $line]"]
      dict set row cells $cells
    } else {
      error "review: $path: line $number of the list-table at line $start is not parsed: [string trim $line]"
    }
  }
  if { $row ne "" } {
    lappend rows $row
  }
  return [dict create line $start options $options rows $rows]
}

# The finding rows of the review table, as a list of {id line severity}.
# Every list-table is either the severity scale or a table of findings with
# exactly the review's columns, one header row and a severity of the scale
# in each row. An id given twice fails.
proc vacap::review::rows { path } {
  variable columns
  variable scale_columns
  variable severities
  variable id_pattern
  set text [vacap::read_text $path]
  set found {}
  set seen_at [dict create]
  foreach table [list_tables $text $path] {
    set start [dict get $table line]
    set rows [dict get $table rows]
    if { [llength $rows] == 0 } {
      error "review: $path: the list-table at line $start has no rows"
    }
    set header [dict get [lindex $rows 0] cells]
    if { ![dict exists $table options header-rows] || [dict get $table options header-rows] ne "1" } {
      error "review: $path: the list-table at line $start does not have :header-rows: 1"
    }

    # Check the scale's grades, in order
    if { $header eq $scale_columns } {
      set grades [lmap row [lrange $rows 1 end] {lindex [dict get $row cells] 0}]
      if { $grades ne $severities } {
        error "review: $path: the severity scale at line $start grades [join $grades {, }], not [join $severities {, }]"
      }
      continue
    }

    # Check the header
    if { $header ne $columns } {
      error "review: $path: the list-table at line $start has the columns [join $header {, }], not [join $columns {, }]"
    }

    # Check each row and take its ids
    foreach row [lrange $rows 1 end] {
      set line [dict get $row line]
      set cells [dict get $row cells]
      if { [llength $cells] != [llength $columns] } {
        error "review: $path: line $line: [llength $cells] cells, not [llength $columns]"
      }
      lassign $cells id_cell - severity
      if { $severity ni $severities } {
        error "review: $path: line $line: severity '$severity' is not one of [join $severities {, }]"
      }
      foreach id [split $id_cell ,] {
        set id [string trim $id]
        if { ![regexp $id_pattern $id] } {
          error "review: $path: line $line: '$id_cell' is not an id or a list of ids"
        }
        if { [dict exists $seen_at $id] } {
          error "review: $path: line $line: id $id has a row already, at line [dict get $seen_at $id]"
        }
        dict set seen_at $id $line
        lappend found [list $id $line $severity]
      }
    }
  }
  if { [llength $found] == 0 } {
    error "review: $path: no list-table with an id column"
  }
  return $found
}

# The ids of the committed copy: one a line, # for a comment
proc vacap::review::fixture_ids { path } {
  variable id_pattern
  set ids {}
  set number 0
  foreach line [split [vacap::read_text $path] \n] {
    incr number
    set line [string trim $line]
    if { $line eq "" || [string match #* $line] } {
      continue
    }
    if { ![regexp $id_pattern $line] } {
      error "review: $path: line $number is not an id: $line"
    }
    lappend ids $line
  }
  if { [llength $ids] == 0 } {
    error "review: $path: no id in it"
  }
  return $ids
}

# Run docutils on path, halting at a warning. The null writer of
# docutils.core is used rather than `python3 -m docutils`, which Debian's
# older docutils lacks.
proc vacap::review::docutils { path } {
  if { ![file readable $path] } {
    error "review: no such file $path"
  }
  if { [auto_execok python3] eq "" } {
    error "review: python3 is not on PATH, so docutils cannot check $path"
  }
  set script {import sys; from docutils.core import publish_cmdline; publish_cmdline(writer_name="null", argv=sys.argv[1:])}
  set status [catch {exec python3 -c $script --halt=warning --report=warning --no-traceback $path 2>@1} output]
  set output [string trim [regsub {child process exited abnormally$} $output {}]]
  if { $status && $output eq "" } {
    error "review: docutils on $path exited with an error and no message"
  }
  if { $status || $output ne "" } {
    error "review: docutils on $path: $output"
  }
}

vacap::define_cmd_args "review-check" {[-ids ids_file] [review_table]}

proc vacap::cmd_review_check { args } {
  parse_key_args "review-check" args keys {-ids}
  check_argc "review-check" $args 0 1
  set path [expr {[llength $args] ? [lindex $args 0] : [file join $vacap::root doc design_review.rst]}]
  set ids_path [expr {[dict exists $keys -ids] ? [dict get $keys -ids] \
                        : [file join $vacap::root tests fixtures design_review_ids.txt]}]

  # Parse with docutils, then read the id column
  review::docutils $path
  set rows [review::rows $path]
  set present [lmap row $rows {lindex $row 0}]

  # Name every id of the review that has no row
  set missing {}
  foreach id [review::fixture_ids $ids_path] {
    if { $id ni $present } {
      lappend missing $id
    }
  }
  if { [llength $missing] > 0 } {
    error "review-check: $path has no row for [join $missing {, }] (ids of $ids_path)"
  }
  puts "vacap review-check: $path: [llength $rows] rows, every id of $ids_path among them"
}
