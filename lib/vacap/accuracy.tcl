# Point figures against a reference run

namespace eval vacap::accuracy {
  variable quantities {delay transition}
  # A relative difference is taken only where |reference| is 1 ps or more
  # (seconds), because a delay that crosses zero has no useful percentage.
  variable relative_floor 1e-12
}

################################################################
# Reading the runs

# The vacap.log of one run under a root
proc vacap::accuracy::log_path { root run } {
  set dir [file join $root $run]
  if { ![file isdirectory $dir] } {
    error "accuracy: no run folder $dir"
  }
  set path [file join $dir vacap.log]
  if { ![file isfile $path] } {
    error "accuracy: $path: no such file"
  }
  return $path
}

# The table points of the runs under one root: a dict from "RUN KEY" to
# the logged value, a number in seconds or NOT_MEASURED
proc vacap::accuracy::figures { root runs } {
  set figures [dict create]
  foreach run $runs {
    set path [log_path $root $run]
    set log [vacap::ngspice_log::read $path]

    # Refuse a run that has not finished, because its last points are
    # missing and would drop out of the comparison unseen
    if { ![dict exists $log transients] } {
      error "accuracy: $path: no transients line, so the run did not finish"
    }

    # Keep the delay and transition points
    set count 0
    dict for {key value} $log {
      if { [regexp {^(delay|transition)/} $key] } {
        dict set figures [list $run $key] $value
        incr count
      }
    }
    if { $count == 0 } {
      error "accuracy: $path: no delay or transition figure, so no tables run"
    }
  }
  return $figures
}

# The figure names that hold a number under every root, in sorted order.
# A name that is NOT_MEASURED under one root and a number under another
# fails.
proc vacap::accuracy::common { roots logs } {
  set names [lsort -unique [concat {*}[lmap log $logs {dict keys $log}]]]
  set common {}
  foreach name $names {
    lassign $name run key
    set numbers {}
    set failed {}
    foreach root $roots log $logs {
      if { ![dict exists $log $name] } {
        continue
      }
      if { [vacap::ngspice_log::measured [dict get $log $name]] } {
        lappend numbers [file join $root $run vacap.log]
      } else {
        lappend failed [file join $root $run vacap.log]
      }
    }
    if { [llength $failed] > 0 && [llength $numbers] > 0 } {
      error "accuracy: $key is NOT_MEASURED in [join $failed {, }] and a number in [join $numbers {, }]"
    }
    if { [llength $numbers] == [llength $roots] } {
      lappend common $name
    }
  }
  if { [llength $common] == 0 } {
    error "accuracy: no figure holds a number under every root ([join $roots {, }])"
  }
  return $common
}

# The figures of one root that hold a number, those NOT_MEASURED, and
# those left out of the comparison
proc vacap::accuracy::root_counts { log common } {
  set numbers [llength [lsearch -all -not -exact [dict values $log] NOT_MEASURED]]
  return [list $numbers [expr {[dict size $log] - $numbers}] [expr {$numbers - [llength $common]}]]
}

################################################################
# Differences and their summary

# The differences of one candidate: a dict from quantity to a list of
# {name ps pct}, pct empty where the reference lies under the floor
proc vacap::accuracy::differences { ref_log log names } {
  variable relative_floor
  set diffs [dict create delay {} transition {}]
  foreach name $names {
    set ref [dict get $ref_log $name]
    set diff [expr {abs([dict get $log $name] - $ref)}]
    set pct [expr {abs($ref) >= $relative_floor ? 100.0 * $diff / abs($ref) : ""}]
    dict lappend diffs [lindex [split [lindex $name 1] /] 0] [list $name [expr {$diff * 1e12}] $pct]
  }
  return $diffs
}

# The largest value of a list of {name value} and its name; the first
# listed wins a tie
proc vacap::accuracy::largest { pairs } {
  set best ""
  set at ""
  foreach pair $pairs {
    lassign $pair name value
    if { $best eq "" || $value > $best } {
      set best $value
      set at $name
    }
  }
  return [list $best $at]
}

# Count, largest and median of a list of {name ps pct}, in ps and in %;
# under_floor counts those left out of the relative figures
proc vacap::accuracy::summary { rows } {
  set absolute [lmap row $rows {lrange $row 0 1}]
  set relative {}
  set under 0
  foreach row $rows {
    lassign $row name ps pct
    if { $pct eq "" } {
      incr under
    } else {
      lappend relative [list $name $pct]
    }
  }
  set result [dict create count [llength $rows] under_floor $under relative_count [llength $relative]]
  foreach {label pairs} [list ps $absolute pct $relative] {
    lassign [largest $pairs] value at
    dict set result largest_$label $value
    dict set result largest_${label}_at $at
    dict set result median_$label [expr {[llength $pairs] ? [vacap::histogram::median [lmap pair $pairs {lindex $pair 1}]] : ""}]
  }
  return $result
}

# The summaries of one candidate: a dict from delay, transition and both
# to a summary
proc vacap::accuracy::compare_logs { ref_log log names } {
  variable quantities
  set diffs [differences $ref_log $log $names]
  set summaries [dict create]
  foreach quantity $quantities {
    dict set summaries $quantity [summary [dict get $diffs $quantity]]
  }
  dict set summaries both [summary [concat {*}[dict values $diffs]]]
  return $summaries
}

################################################################
# Output

# A count with thousands separated by commas
proc vacap::accuracy::count { n } {
  return [regsub -all {\d(?=(\d{3})+$)} $n {&,}]
}

proc vacap::accuracy::number { value } {
  return [expr {$value eq "" ? "none" : [format %.6g $value]}]
}

# A summary's row of the candidate's table
proc vacap::accuracy::table_row { quantity summary } {
  set cells [list $quantity [count [dict get $summary count]]]
  foreach label {ps pct} {
    lappend cells [number [dict get $summary largest_$label]] [dict get $summary largest_${label}_at] \
      [number [dict get $summary median_$label]]
  }
  lappend cells [count [dict get $summary under_floor]]
  return "| [join $cells { | }] |"
}

# The line to quote for one candidate
proc vacap::accuracy::result_line { candidate ref summary } {
  set values [lmap field {count largest_ps largest_ps_at median_ps largest_pct largest_pct_at median_pct under_floor} {
    dict get $summary $field
  }]
  lassign $values figures largest_ps largest_ps_at median_ps largest_pct largest_pct_at median_pct under_floor
  return [format "vacap accuracy: %s against %s: %s figures, largest %s ps (%s), median %s ps, largest %s %% (%s), median %s %%, %s under 1 ps left out of the %%" \
            $candidate $ref [count $figures] [number $largest_ps] $largest_ps_at [number $median_ps] \
            [number $largest_pct] $largest_pct_at [number $median_pct] [count $under_floor]]
}

# Print one candidate's table and the line to quote
proc vacap::accuracy::print_candidate { candidate ref summaries } {
  puts ""
  puts "$candidate against $ref"
  puts ""
  puts "| quantity | figures | largest, ps | at | median, ps | largest, % | at | median, % | under 1 ps |"
  puts "|---|---|---|---|---|---|---|---|---|"
  dict for {quantity summary} $summaries {
    puts [table_row $quantity $summary]
  }
  puts ""
  puts [result_line $candidate $ref [dict get $summaries both]]
}

vacap::define_cmd_args "accuracy" {REF_ROOT ROOT ... -runs {KIND/CORNER/CELL/pin_PIN ...}}

proc vacap::cmd_accuracy { args } {
  parse_key_args "accuracy" args keys {-runs}
  check_argc "accuracy" $args 2 -1
  if { ![dict exists $keys -runs] || [llength [dict get $keys -runs]] == 0 } {
    error [cmd_usage "accuracy"]
  }
  set runs [dict get $keys -runs]
  if { [llength [lsort -unique $runs]] != [llength $runs] } {
    error "accuracy: a run is given twice in -runs: $runs"
  }
  set roots $args
  set ref [lindex $roots 0]

  # Read every root and count its figures
  set logs [lmap root $roots {accuracy::figures $root $runs}]
  set common [accuracy::common $roots $logs]
  foreach root $roots log $logs {
    lassign [lmap n [accuracy::root_counts $log $common] {accuracy::count $n}] numbers failed left_out
    puts "vacap accuracy: $root: [llength $runs] runs, $numbers figures, $failed NOT_MEASURED,\
          $left_out left out for want of a number under another root"
  }
  puts "vacap accuracy: [accuracy::count [llength $common]] figures hold a number under all [llength $roots] roots"

  # Compare each candidate with the reference
  foreach root [lrange $roots 1 end] log [lrange $logs 1 end] {
    set summaries [accuracy::compare_logs [lindex $logs 0] $log $common]
    if { [dict get $summaries both relative_count] == 0 } {
      error "accuracy: $root against $ref: no reference figure of 1 ps or more, so no relative difference"
    }
    accuracy::print_candidate $root $ref $summaries
  }
}
