# Centre prediction from second differences

namespace eval vacap::predict {
  # A centre runs where its predicted error exceeds this share of the bound
  variable share 0.25
}

# Refuse an entry that is no number, by its place in the table
proc vacap::predict::check_rows { quantity slews loads rows } {
  if { [llength $rows] != [llength $slews] } {
    error "predict: $quantity has [llength $rows] rows for [llength $slews] slews"
  }
  foreach slew $slews row $rows {
    if { [llength $row] != [llength $loads] } {
      error "predict: $quantity row at slew $slew has [llength $row] entries for [llength $loads] loads"
    }
    foreach load $loads value $row {
      if { ![string is double -strict $value] } {
        error "predict: $quantity at slew $slew, load $load is '$value', not a number"
      }
    }
  }
}

proc vacap::predict::check_axis { name axis } {
  if { [llength $axis] < 2 } {
    error "predict: the $name axis needs two points, has [llength $axis]"
  }
  for { set k 1 } { $k < [llength $axis] } { incr k } {
    set x [lindex $axis $k]
    if { ![string is double -strict $x] || $x <= [lindex $axis [expr {$k - 1}]] } {
      error "predict: the $name axis does not rise: $axis"
    }
  }
}

# |second divided difference| at each interior node of one grid line
proc vacap::predict::node_curvatures { xs fs } {
  set curvatures [dict create]
  for { set k 1 } { $k < [llength $xs] - 1 } { incr k } {
    lassign [lrange $xs [expr {$k - 1}] [expr {$k + 1}]] x0 x1 x2
    lassign [lrange $fs [expr {$k - 1}] [expr {$k + 1}]] f0 f1 f2
    set d2 [expr {2.0 * (($f2 - $f1) / double($x2 - $x1) - ($f1 - $f0) / double($x1 - $x0)) / ($x2 - $x0)}]
    dict set curvatures $k [expr {abs($d2)}]
  }
  return $curvatures
}

# The curvature estimate of each interval of one grid line: the larger
# over its end nodes that are interior. An axis of two points has no
# interior node, so its one interval is estimated flat.
proc vacap::predict::interval_curvatures { xs fs } {
  set nodes [node_curvatures $xs $fs]
  set estimates {}
  for { set i 0 } { $i < [llength $xs] - 1 } { incr i } {
    set estimate 0.0
    foreach k [list $i [expr {$i + 1}]] {
      if { [dict exists $nodes $k] } {
        set estimate [expr {max($estimate, [dict get $nodes $k])}]
      }
    }
    lappend estimates $estimate
  }
  return $estimates
}

# Predicted error over the bound at every centre of one quantity: rows of
# ratios, one a slew interval
proc vacap::predict::ratios { slews loads rows } {
  # Estimate along slew (each load column) and along load (each row)
  set by_column {}
  for { set j 0 } { $j < [llength $loads] } { incr j } {
    lappend by_column [interval_curvatures $slews [lmap row $rows {lindex $row $j}]]
  }
  set by_row [lmap row $rows {interval_curvatures $loads $row}]

  # Weigh each estimate by its interval's width
  set result {}
  for { set i 0 } { $i < [llength $slews] - 1 } { incr i } {
    set line {}
    for { set j 0 } { $j < [llength $loads] - 1 } { incr j } {
      lappend line [centre_ratio $slews $loads $rows $by_column $by_row $i $j]
    }
    lappend result $line
  }
  return $result
}

# Linear interpolation of a quadratic misses by c h^2 / 8 at the midpoint,
# and bilinear interpolation follows the cross term exactly, so the two
# axes' errors add.
proc vacap::predict::centre_ratio { slews loads rows by_column by_row i j } {
  variable ::vacap::grid::miss_pct
  variable ::vacap::grid::miss_ns
  set i1 [expr {$i + 1}]
  set j1 [expr {$j + 1}]
  set cx [expr {max([lindex $by_column $j $i], [lindex $by_column $j1 $i])}]
  set cy [expr {max([lindex $by_row $i $j], [lindex $by_row $i1 $j])}]
  set hx [expr {[lindex $slews $i1] - [lindex $slews $i]}]
  set hy [expr {[lindex $loads $j1] - [lindex $loads $j]}]
  set predicted [expr {$cx * $hx * $hx / 8.0 + $cy * $hy * $hy / 8.0}]

  # Bound the centre as grid does, on the interpolated value
  set slew [expr {([lindex $slews $i] + [lindex $slews $i1]) / 2.0}]
  set load [expr {([lindex $loads $j] + [lindex $loads $j1]) / 2.0}]
  set value [vacap::interp::bilinear $slews $loads $rows $slew $load]
  set bound [expr {max($miss_ns, $miss_pct / 100.0 * abs($value))}]
  return [expr {$predicted / $bound}]
}

# Every centre of a table: {i j ratio runs}, ratio the larger of delay's
# and transition's predicted error over its bound, runs 1 where that
# exceeds the share, and at a share of 0 always, a flat cell's too
proc vacap::predict::centres { slews loads delay transition {share ""} } {
  if { $share eq "" } {
    set share $vacap::predict::share
  }
  check_axis slew $slews
  check_axis load $loads
  check_rows delay $slews $loads $delay
  check_rows transition $slews $loads $transition
  set delay_ratios [ratios $slews $loads $delay]
  set transition_ratios [ratios $slews $loads $transition]
  set result {}
  for { set i 0 } { $i < [llength $slews] - 1 } { incr i } {
    for { set j 0 } { $j < [llength $loads] - 1 } { incr j } {
      set ratio [expr {max([lindex $delay_ratios $i $j], [lindex $transition_ratios $i $j])}]
      lappend result [list $i $j $ratio [expr {$ratio > $share || $share <= 0}]]
    }
  }
  return $result
}

################################################################
# vacap replay-centres [-share X] DIR ...

# The side states that a table screens: a three-state group lists them
# under its output edge
proc vacap::predict::table_states { table } {
  set group [dict get $table group]
  if { [dict exists $group type] } {
    return [dict get $group [dict get $table edge]]
  }
  return [dict get $group states]
}

# Every round of a two-axis table as refine steps through them: the
# check_round result of each
proc vacap::predict::rounds { log table max_transition } {
  variable ::vacap::grid::max_rounds
  set id [dict get $table id]
  lassign [vacap::grid::initial_axes $max_transition [dict get $table cmax]] slews loads
  lassign [vacap::grid::choose_states $log $id [table_states $table] $slews $loads] status states
  if { $status ne "chosen" } {
    error "table $id: screening is not complete ($status)"
  }

  # Step through the rounds with every centre required, so that a centre
  # the log lacks fails the replay instead of counting as no miss
  set results {}
  for { set round 0 } { 1 } { incr round } {
    set result [vacap::grid::check_round $log $id $states $slews $loads 0]
    if { [dict get $result status] ni {ok miss} } {
      error "table $id: round $round cannot be replayed ([dict get $result status])"
    }
    lappend results $result
    if { [dict get $result status] eq "ok" || $round >= $max_rounds } {
      break
    }
    set axes [vacap::grid::insert $slews $loads [dict get $result misses]]
    if { $axes eq [list $slews $loads] } {
      break
    }
    lassign $axes slews loads
  }

  # Check the walk against the run's own refinement
  if { [list $slews $loads [llength $results]] ne [list [dict get $table slews] [dict get $table loads] [expr {[dict get $table rounds] + 1}]] } {
    error "table $id: the replay ends on another index or round than the run's refinement"
  }
  return $results
}

# Each centre of one round: {i j ratio runs miss}
proc vacap::predict::judge_round { result share } {
  set missed [lmap miss [dict get $result misses] {lrange $miss 0 1}]
  set judged {}
  foreach centre [centres [dict get $result slews] [dict get $result loads] \
                    [dict get $result delay] [dict get $result transition] $share] {
    lassign $centre i j ratio runs
    lappend judged [list $i $j $ratio $runs [expr {[list $i $j] in $missed}]]
  }
  return $judged
}

proc vacap::predict::empty_counts {} {
  return [dict create tables 0 slew_only 0 centres 0 skipped 0 misses 0 refining 0 \
            kept 0 lost 0 least "" lost_centres {}]
}

# Of two {ratio where} misses the one of the lesser ratio, the first on a
# tie; "" is no miss yet
proc vacap::predict::least { current candidate } {
  if { $current eq "" || [lindex $candidate 0] < [lindex $current 0] } {
    return $candidate
  }
  return $current
}

# Count the centres of one round into counts
proc vacap::predict::count_round { counts where result judged last } {
  set smids [vacap::grid::centres [dict get $result slews]]
  set lmids [vacap::grid::centres [dict get $result loads]]
  foreach centre $judged {
    lassign $centre i j ratio runs miss
    dict incr counts centres
    dict incr counts skipped [expr {!$runs}]
    if { !$miss } {
      continue
    }
    set place "$where at slew [lindex $smids $i], load [lindex $lmids $j]"
    dict incr counts misses
    dict incr counts refining [expr {!$last}]
    dict incr counts kept $runs
    dict incr counts lost [expr {!$runs}]
    if { !$runs } {
      dict lappend counts lost_centres [list $ratio $place]
    }
    dict set counts least [least [dict get $counts least] [list $ratio $place]]
  }
  return $counts
}

proc vacap::predict::add_counts { total counts } {
  foreach key {tables slew_only centres skipped misses refining kept lost} {
    dict incr total $key [dict get $counts $key]
  }
  dict lappend total lost_centres {*}[dict get $counts lost_centres]
  if { [dict get $counts least] ne "" } {
    dict set total least [least [dict get $total least] [dict get $counts least]]
  }
  return $total
}

# Replay every table of one tables run folder
proc vacap::predict::replay_run { dir share } {
  set run [vacap::deck::read_run $dir]
  set maxcap [vacap::deck::run_max_capacitance $dir $run]
  set log [vacap::ngspice_log::read [file join $dir vacap.log]]
  set max_transition [dict get $run facts default_max_transition]
  set counts [empty_counts]
  foreach table [vacap::deck::tables $run $log $maxcap] {
    set id [dict get $table id]
    set group [dict get $table group]
    if { [dict exists $group type] && [dict get $group type] eq "three_state_disable" } {
      dict incr counts slew_only
      continue
    }
    if { [dict get $table status] ni {ok miss} } {
      error "table $id cannot be replayed ([dict get $table status]: [table_problem $table])"
    }
    dict incr counts tables

    # Judge each round; the misses of every round but the last refined it
    set results [rounds $log $table $max_transition]
    set last [expr {[llength $results] - 1}]
    for { set round 0 } { $round <= $last } { incr round } {
      set result [lindex $results $round]
      set counts [count_round $counts "$dir $id round $round" $result \
                    [judge_round $result $share] [expr {$round == $last}]]
    }
  }
  return $counts
}

# Why deck::tables left a table unfinished: its reason, or the first point
# that its log lacks
proc vacap::predict::table_problem { table } {
  if { [dict exists $table reason] } {
    return [dict get $table reason]
  }
  if { [dict exists $table need] } {
    set need [dict get $table need]
    return "the log lacks [llength $need] points, the first [lindex $need 0]"
  }
  return "no reason given"
}

# The tables run folders of a DIR: the pin_* folders of a cell folder, or
# DIR itself
proc vacap::predict::run_folders { dir } {
  if { ![file isdirectory $dir] } {
    error "replay-centres: no folder $dir"
  }
  set pins [lsort [glob -nocomplain -type d -directory $dir pin_*]]
  if { [llength $pins] > 0 } {
    return $pins
  }
  return [list $dir]
}

proc vacap::predict::counts_line { counts } {
  set least [dict get $counts least]
  set words [format "tables %d (and %d on the slew axis alone, left out), centres %d, skipped %d, misses %d (%d refined), kept %d, skipped misses %d" \
               [dict get $counts tables] [dict get $counts slew_only] [dict get $counts centres] \
               [dict get $counts skipped] [dict get $counts misses] [dict get $counts refining] \
               [dict get $counts kept] [dict get $counts lost]]
  if { $least eq "" } {
    return "$words, no miss"
  }
  return "$words, least miss ratio [format %.6g [lindex $least 0]] ([lindex $least 1])"
}

vacap::define_cmd_args "replay-centres" {[-share X] DIR ...}

proc vacap::cmd_replay_centres { args } {
  parse_key_args "replay-centres" args keys {-share}
  check_argc "replay-centres" $args 1 -1
  set share [expr {[dict exists $keys -share] ? [dict get $keys -share] : $predict::share}]
  if { ![string is double -strict $share] || $share < 0 } {
    error "replay-centres: -share $share is no number of 0 or more"
  }
  lassign [predict::replay_folders $args $share] total failed

  # Report the total and every miss that would be skipped
  puts "replay-centres at share $share, in total: [predict::counts_line $total]"
  foreach lost [dict get $total lost_centres] {
    puts "SKIPPED MISS [lindex $lost 1], ratio [format %.6g [lindex $lost 0]]"
  }
  if { [llength $failed] > 0 } {
    error "replay-centres: could not replay [llength $failed] of the folders, the first [lindex $failed 0]"
  }
  if { [dict get $total lost] > 0 } {
    error "replay-centres: at share $share, [dict get $total lost] of [dict get $total misses] misses would be skipped"
  }
}

# Replay each folder, going on past one that fails: {total failed}, failed
# a list of "FOLDER: message"
proc vacap::predict::replay_folders { dirs share } {
  set total [empty_counts]
  set failed {}
  foreach dir $dirs {
    if { [catch {run_folders $dir} runs] } {
      lappend failed "$dir: $runs"
      puts "FAIL $dir: $runs"
      continue
    }
    foreach run $runs {
      if { [catch {replay_run $run $share} counts] } {
        lappend failed "$run: $counts"
        puts "FAIL $run: $counts"
        continue
      }
      puts "$run: [counts_line $counts]"
      set total [add_counts $total $counts]
    }
  }
  return [list $total $failed]
}
