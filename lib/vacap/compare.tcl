# Cell groups before and after

namespace eval vacap::compare {
  # A figure moves when it differs by more than 0.1 % and, for a time of a
  # delay or transition table (ns), by more than 0.1 ps.
  variable bound_pct 0.1
  variable bound_ns 1e-4
  variable time_tables {cell_rise cell_fall rise_transition fall_transition}
}

# The cells of a file: a library's cell groups, or a cell group alone as
# vacap liberty writes it
proc vacap::compare::cells { path } {
  set cells [dict create]
  foreach group [vacap::liberty::parse [vacap::read_text $path] $path] {
    switch -- [dict get $group type] {
      library {
        set unit [expr {[vacap::liberty::has_attr $group time_unit] ? [vacap::liberty::attr $group time_unit] : "1ns"}]
        if { $unit ne "1ns" } {
          error "compare: $path: time_unit $unit; the bound is set in ns"
        }
        foreach cell [vacap::liberty::groups $group cell] {
          dict set cells [vacap::liberty::name $cell] $cell
        }
      }
      cell {
        dict set cells [vacap::liberty::name $group] $group
      }
      default {
        error "compare: $path: a [dict get $group type] group, neither a library nor a cell"
      }
    }
  }
  if { [dict size $cells] == 0 } {
    error "compare: $path holds no cell"
  }
  return $cells
}

# Whether two numbers lie within the bound: time says whether the 0.1 ps
# bound applies too
proc vacap::compare::within { old new time } {
  variable bound_pct
  variable bound_ns
  set diff [expr {abs($new - $old)}]
  if { $time && $diff <= $bound_ns } {
    return 1
  }
  return [expr {$diff <= $bound_pct / 100.0 * abs($old)}]
}

# Compare two groups; each difference is {path old new}. counts_var
# counts the figures compared.
proc vacap::compare::groups { path old new counts_var } {
  variable time_tables
  upvar 1 $counts_var counts
  set diffs {}
  if { [dict get $old type] ne [dict get $new type] || [dict get $old args] ne [dict get $new args] } {
    return [list [list $path "[dict get $old type] ([dict get $old args])" "[dict get $new type] ([dict get $new args])"]]
  }

  # Compare simple attributes
  set names [lsort -unique [concat [dict keys [dict get $old attrs]] [dict keys [dict get $new attrs]]]]
  foreach name $names {
    set a [expr {[dict exists $old attrs $name] ? [dict get $old attrs $name] : "(none)"}]
    set b [expr {[dict exists $new attrs $name] ? [dict get $new attrs $name] : "(none)"}]
    incr counts
    if { [string is double -strict $a] && [string is double -strict $b] } {
      if { ![within $a $b 0] } {
        lappend diffs [list $path/$name $a $b]
      }
    } elseif { $a ne $b } {
      lappend diffs [list $path/$name $a $b]
    }
  }

  # Compare complex attributes, tables included
  set time [expr {[dict get $old type] in $time_tables}]
  set old_c [dict get $old cattrs]
  set new_c [dict get $new cattrs]
  if { [lmap pair $old_c {lindex $pair 0}] ne [lmap pair $new_c {lindex $pair 0}] } {
    lappend diffs [list $path/attributes [lmap pair $old_c {lindex $pair 0}] [lmap pair $new_c {lindex $pair 0}]]
  } else {
    foreach a $old_c b $new_c {
      lassign $a name a_args
      set b_args [lindex $b 1]
      set a_values [table_numbers $a_args]
      set b_values [table_numbers $b_args]
      if { $a_values eq "" || $b_values eq "" } {
        incr counts
        if { $a_args ne $b_args } {
          lappend diffs [list $path/$name $a_args $b_args]
        }
        continue
      }
      if { [llength $a_values] != [llength $b_values] } {
        lappend diffs [list $path/$name "[llength $a_values] numbers" "[llength $b_values] numbers"]
        continue
      }
      set is_time [expr {$time && $name ne "index_2"}]
      set k 0
      foreach x $a_values y $b_values {
        incr counts
        if { ![within $x $y $is_time] } {
          lappend diffs [list "$path/$name\[$k\]" $x $y]
        }
        incr k
      }
    }
  }

  # Compare child groups in order
  set old_g [dict get $old groups]
  set new_g [dict get $new groups]
  if { [llength $old_g] != [llength $new_g] } {
    lappend diffs [list $path/groups "[llength $old_g] groups" "[llength $new_g] groups"]
    return $diffs
  }
  foreach a $old_g b $new_g {
    lappend diffs {*}[groups $path/[label $a] $a $b counts]
  }
  return $diffs
}

# A group's name in a path; a timing group, which has none, by its
# related pin and type or sense
proc vacap::compare::label { group } {
  set words [dict get $group args]
  if { [dict get $group type] eq "timing" } {
    foreach name {related_pin timing_type timing_sense} {
      if { [vacap::liberty::has_attr $group $name] } {
        lappend words [vacap::liberty::attr $group $name]
      }
    }
  }
  return "[dict get $group type]([join $words ,])"
}

# The numbers of a table's quoted rows, or "" where an argument is no list
# of numbers
proc vacap::compare::table_numbers { args_list } {
  set values {}
  foreach arg $args_list {
    if { [catch {vacap::liberty::numbers $arg} numbers] } {
      return ""
    }
    lappend values {*}$numbers
  }
  return $values
}

proc vacap::compare::files { old_path new_path } {
  set old [cells $old_path]
  set new [cells $new_path]
  set diffs {}
  set counts 0
  foreach name [lsort -unique [concat [dict keys $old] [dict keys $new]]] {
    if { ![dict exists $old $name] || ![dict exists $new $name] } {
      lappend diffs [list cell($name) [expr {[dict exists $old $name] ? "present" : "absent"}] \
                       [expr {[dict exists $new $name] ? "present" : "absent"}]]
      continue
    }
    lappend diffs {*}[groups cell($name) [dict get $old $name] [dict get $new $name] counts]
  }
  return [list $counts $diffs]
}

vacap::define_cmd_args "compare" {OLD.lib NEW.lib}

proc vacap::cmd_compare { args } {
  check_argc "compare" $args 2 2
  lassign $args old new
  lassign [compare::files $old $new] counts diffs
  foreach diff $diffs {
    lassign $diff path a b
    puts "MOVED $path: $a -> $b"
  }
  puts "vacap compare: $counts figures of $old and $new, [llength $diffs] beyond 0.1 % or 0.1 ps"
  if { [llength $diffs] > 0 } {
    error "compare: [llength $diffs] figures moved"
  }
}
