# Table grids and refinement

# A table is one timing group and one input edge. Its points are logged
# as delay/ID/STATE/SLEW/LOAD and transition/ID/STATE/SLEW/LOAD (seconds),
# ID = PIN/OUTPUT/SENSE/EDGE, SLEW in ns and LOAD in pF, both spelt by
# vacap::fmt. Everything here is a function of the measurements so far,
# so that the planner and the reader that writes the Liberty replay the
# same steps and reach the same index.

namespace eval vacap::grid {
  # 7 by 7 geometric grids from 10 ps and 0.5 fF; a miss is more than 5 %
  # and more than 2 ps; at most two rounds of insertion and 13 points an
  # axis, by count.
  variable slew_min 0.01
  variable load_min 0.0005
  variable points 7
  variable miss_pct 5.0
  variable miss_ns 0.002
  variable max_rounds 2
  variable max_points 13
}

proc vacap::grid::geometric { lo hi n } {
  if { $lo <= 0 || $hi <= $lo || $n < 2 } {
    error "grid: no geometric axis from $lo to $hi in $n points"
  }
  set axis {}
  for { set k 0 } { $k < $n } { incr k } {
    lappend axis [vacap::fmt [expr {$lo * pow($hi / double($lo), $k / double($n - 1))}]]
  }
  return $axis
}

# The centre of an interval: its arithmetic midpoint. There the error of
# linear interpolation on a table of even curvature is largest, and there
# signoff's between-points check simulates (each between item of its
# reports so far, e.g. slew 1075 ps between 650.7 and 1500 ps). The plan
# named the geometric midpoint, which lies nearer the lower end.
proc vacap::grid::midpoint { a b } {
  return [vacap::fmt [expr {($a + $b) / 2.0}]]
}

# The midpoints of each interval of an axis.
proc vacap::grid::centres { axis } {
  set mids {}
  for { set i 0 } { $i < [llength $axis] - 1 } { incr i } {
    lappend mids [midpoint [lindex $axis $i] [lindex $axis [expr {$i + 1}]]]
  }
  return $mids
}

proc vacap::grid::initial_axes { max_transition max_capacitance } {
  variable slew_min
  variable load_min
  variable points
  return [list [geometric $slew_min $max_transition $points] \
            [geometric $load_min $max_capacitance $points]]
}

# A miss: interpolated and direct differ by more than 5 % and by more than
# 2 ps (values in ns).
proc vacap::grid::is_miss { direct interpolated } {
  variable miss_pct
  variable miss_ns
  set diff [expr {abs($interpolated - $direct)}]
  return [expr {$diff > $miss_ns && $diff > $miss_pct / 100.0 * abs($direct)}]
}

# How far interpolated lies from direct, as a multiple of the larger of
# the two bounds (5 % of direct, 2 ps): above 1 is a miss.
proc vacap::grid::bound_ratio { direct interpolated } {
  variable miss_pct
  variable miss_ns
  set bound [expr {max($miss_ns, $miss_pct / 100.0 * abs($direct))}]
  return [expr {abs($interpolated - $direct) / $bound}]
}

# Words for a worst centre: quantity, point, direct and interpolated values,
# the error in % and ps.
proc vacap::grid::describe_worst { worst } {
  if { $worst eq "" } {
    return "no centre"
  }
  lassign $worst q s l direct p
  set pct [expr {abs($direct) > 0 ? 100.0 * abs($p - $direct) / abs($direct) : 0}]
  return [format "%s at slew %s ns, load %s pF: direct %.4f ns, interpolated %.4f ns (%.1f %%, %.1f ps)" \
            $q $s $l $direct $p $pct [expr {1000.0 * abs($p - $direct)}]]
}

# A combinational table is named by its input edge (PIN/OUT/SENSE/EDGE);
# a three-state one by its timing_type and output edge, the table's own
# name (PIN/OUT/TYPE/EDGE: three_state_enable rise is Z to 1).
proc vacap::grid::table_id { group edge } {
  set kind [expr {[dict exists $group type] ? [dict get $group type] : [dict get $group sense]}]
  return [join [list [dict get $group pin] [dict get $group output] $kind $edge] /]
}

proc vacap::grid::key { quantity id state slew load } {
  return "$quantity/$id/$state/$slew/$load"
}

# One point of one state: {delay transition} in ns, a list that holds
# NOT_MEASURED for a point that was run and failed, or "" where the point
# has not been run.
proc vacap::grid::point { log id state slew load } {
  set d [key delay $id $state $slew $load]
  set t [key transition $id $state $slew $load]
  if { ![dict exists $log $d] && ![dict exists $log $t] } {
    return ""
  }
  set values {}
  foreach k [list $d $t] {
    set v [vacap::ngspice_log::value $log $k]
    lappend values [expr {$v eq "NOT_MEASURED" ? $v : $v * 1e9}]
  }
  return $values
}

################################################################
# Screening: with more than one state, each is run at the four corners
# and the centre of the first grid; a state that is slowest there, in
# delay or in transition, is characterised in full.

proc vacap::grid::screen_points { slews loads } {
  set mid [expr {[llength $slews] / 2}]
  set lmid [expr {[llength $loads] / 2}]
  return [list \
    [list [lindex $slews 0] [lindex $loads 0]] \
    [list [lindex $slews 0] [lindex $loads end]] \
    [list [lindex $slews end] [lindex $loads 0]] \
    [list [lindex $slews end] [lindex $loads end]] \
    [list [lindex $slews $mid] [lindex $loads $lmid]]]
}

# Returns {status STATES-OR-NEED}: chosen {states}, need {{state slew load} ...},
# or not_measured {key}.
proc vacap::grid::choose_states { log id states slews loads } {
  if { [llength $states] == 1 } {
    return [list chosen $states]
  }
  set need {}
  foreach pt [screen_points $slews $loads] {
    foreach state $states {
      set v [point $log $id $state {*}$pt]
      if { $v eq "" } {
        lappend need [list $state {*}$pt]
      } elseif { "NOT_MEASURED" in $v } {
        return [list not_measured [key delay $id $state {*}$pt]]
      }
    }
  }
  if { [llength $need] > 0 } {
    return [list need $need]
  }
  set chosen {}
  foreach pt [screen_points $slews $loads] {
    foreach q {0 1} {
      set best ""
      set best_value ""
      foreach state $states {
        set v [lindex [point $log $id $state {*}$pt] $q]
        if { $best eq "" || $v > $best_value } {
          set best $state
          set best_value $v
        }
      }
      if { $best ni $chosen } {
        lappend chosen $best
      }
    }
  }
  # Keep the states in their own order.
  set ordered {}
  foreach state $states {
    if { $state in $chosen } {
      lappend ordered $state
    }
  }
  return [list chosen $ordered]
}

# The pointwise maximum over the chosen states at one point: {delay
# transition}, NOT_MEASURED entries where a state failed, "" where a state
# has not been run.
proc vacap::grid::max_point { log id states slew load } {
  set best {}
  foreach state $states {
    set v [point $log $id $state $slew $load]
    if { $v eq "" } {
      return ""
    }
    if { [llength $best] == 0 } {
      set best $v
      continue
    }
    foreach q {0 1} {
      set a [lindex $best $q]
      set b [lindex $v $q]
      if { $a eq "NOT_MEASURED" || $b eq "NOT_MEASURED" } {
        lset best $q NOT_MEASURED
      } elseif { $b > $a } {
        lset best $q $b
      }
    }
  }
  return $best
}

################################################################
# Refinement of one table, its centres chosen at the given share of the
# bound (the predictor's own where none is given). Returns a dict:
#   status  need | ok | miss | not_measured
#   states  the chosen states
#   slews loads  the index (current)
#   delay transition  rows of values (status ok or miss)
#   need    {{state slew load} ...} still to run (status need)
#   worst   {quantity slew load direct interpolated} of the worst centre
#   rounds  insertion rounds done
#   reason  words for a table that is not ok

proc vacap::grid::refine { log id states max_transition max_capacitance {share ""} } {
  variable max_rounds
  lassign [initial_axes $max_transition $max_capacitance] slews loads
  lassign [choose_states $log $id $states $slews $loads] status detail
  switch -- $status {
    need {
      return [dict create status need need $detail states $states \
                slews $slews loads $loads rounds 0 phase screen]
    }
    not_measured {
      return [dict create status not_measured states $states slews $slews \
                loads $loads rounds 0 reason "screening point $detail NOT_MEASURED"]
    }
  }
  set chosen $detail
  for { set round 0 } { 1 } { incr round } {
    set result [check_round $log $id $chosen $slews $loads $share]
    dict set result states $chosen
    dict set result rounds $round
    if { [dict get $result status] eq "need" } {
      dict set result phase [dict get $result part]$round
    }
    if { [dict get $result status] ne "miss" } {
      return $result
    }
    if { $round >= $max_rounds } {
      dict set result reason "refinement stopped after $max_rounds rounds with [llength [dict get $result misses]] centres missing"
      return $result
    }
    lassign [insert $slews $loads [dict get $result misses]] new_slews new_loads
    if { $new_slews eq $slews && $new_loads eq $loads } {
      dict set result reason "refinement can add no point (13 an axis) with [llength [dict get $result misses]] centres missing"
      return $result
    }
    set slews $new_slews
    set loads $new_loads
  }
}

# Grid points, then centres, of the current index: what is still to run
# (part grid or centres), or the table and its centre misses. The grid
# runs first, so that each centre's stop can be sized from its corners and
# the grid's own second differences can choose the centres to run. A
# centre that the log already holds, from an earlier round, is checked
# too.
proc vacap::grid::check_round { log id states slews loads {share ""} } {
  set smids [centres $slews]
  set lmids [centres $loads]
  set result [dict create slews $slews loads $loads]

  # Run the grid
  set grid {}
  foreach s $slews {
    foreach l $loads {
      lappend grid [list $s $l]
    }
  }
  lassign [missing_points $log $id $states $grid] need failed
  if { [llength $need] > 0 } {
    return [dict replace $result status need need $need part grid]
  }
  if { $failed ne "" } {
    return [dict replace $result status not_measured reason "point $failed NOT_MEASURED"]
  }

  # Take the table, the pointwise maximum over the states
  set tables [dict create delay {} transition {}]
  foreach s $slews {
    set drow {}
    set trow {}
    foreach l $loads {
      lassign [max_point $log $id $states $s $l] d t
      lappend drow $d
      lappend trow $t
    }
    dict lappend tables delay $drow
    dict lappend tables transition $trow
  }

  # Choose the centres and run them
  set checked {}
  set skipped 0
  foreach plan [vacap::predict::centres $slews $loads [dict get $tables delay] [dict get $tables transition] $share] {
    lassign $plan i j ratio runs
    set point [list [lindex $smids $i] [lindex $lmids $j]]
    if { $runs || [max_point $log $id $states {*}$point] ne "" } {
      lappend checked [list $i $j]
    } else {
      incr skipped
    }
  }
  set points [lmap ij $checked {list [lindex $smids [lindex $ij 0]] [lindex $lmids [lindex $ij 1]]}]
  lassign [missing_points $log $id $states $points] need failed
  if { [llength $need] > 0 } {
    return [dict replace $result status need need $need part centres]
  }
  if { $failed ne "" } {
    return [dict replace $result status not_measured reason "point $failed NOT_MEASURED"]
  }
  dict set result skipped $skipped

  # Check each centre run against the table
  set misses {}
  set worst {}
  foreach ij $checked {
    lassign $ij i j
    set s [lindex $smids $i]
    set l [lindex $lmids $j]
    set figures {}
    foreach q {delay transition} direct [max_point $log $id $states $s $l] {
      lappend figures $q $direct [vacap::interp::bilinear $slews $loads [dict get $tables $q] $s $l]
    }
    set cell_err [judge_centre $figures $s $l worst]
    if { $cell_err > 0 } {
      lappend misses [list $i $j $cell_err]
    }
  }
  dict set result delay [dict get $tables delay]
  dict set result transition [dict get $tables transition]
  dict set result worst [lindex $worst 1]
  dict set result misses $misses
  dict set result status [expr {[llength $misses] ? "miss" : "ok"}]
  return $result
}

# Judge one centre from {quantity direct interpolated ...} in ns: the
# largest bound ratio among its misses, 0 where nothing misses. The worst
# centre so far, {ratio {quantity slew load direct interpolated}}, is kept
# in worst_var.
proc vacap::grid::judge_centre { figures slew load worst_var } {
  upvar 1 $worst_var worst
  set cell_err 0
  foreach {q direct p} $figures {
    set err [bound_ratio $direct $p]
    if { [is_miss $direct $p] } {
      set cell_err [expr {max($cell_err, $err)}]
    }
    if { [llength $worst] == 0 || $err > [lindex $worst 0] } {
      set worst [list $err [list $q $slew $load $direct $p]]
    }
  }
  return $cell_err
}

# Points {slew load} not yet run in each state, and the first that failed
proc vacap::grid::missing_points { log id states points } {
  set need {}
  set failed ""
  foreach pt $points {
    lassign $pt s l
    foreach state $states {
      set v [point $log $id $state $s $l]
      if { $v eq "" } {
        lappend need [list $state $s $l]
      } elseif { "NOT_MEASURED" in $v && $failed eq "" } {
        set failed [key delay $id $state $s $l]
      }
    }
  }
  return [list $need $failed]
}

# Insert the slew and load midpoints of each missed cell, the worst cells
# first, while an axis has fewer than 13 points.
proc vacap::grid::insert { slews loads misses } {
  variable max_points
  set smids [centres $slews]
  set lmids [centres $loads]
  set add_s {}
  set add_l {}
  foreach miss [lsort -real -decreasing -index 2 $misses] {
    lassign $miss i j
    set s [lindex $smids $i]
    set l [lindex $lmids $j]
    if { $s ni $add_s && [llength $slews] + [llength $add_s] < $max_points } {
      lappend add_s $s
    }
    if { $l ni $add_l && [llength $loads] + [llength $add_l] < $max_points } {
      lappend add_l $l
    }
  }
  return [list [lsort -real [concat $slews $add_s]] [lsort -real [concat $loads $add_l]]]
}

################################################################
# A table on the slew axis alone: three_state_disable, whose delay is
# taken with the output held by an ideal source and so has no load axis.
# Its points are delay/ID/STATE/SLEW/- and transition/ID/STATE/SLEW/-;
# every state is run at every point (no screening), the table is their
# maximum, and refinement checks the midpoint of each interval against
# linear interpolation, with the same bound, rounds and count as the
# two-axis tables.

# One point of one state on the slew axis: {delay transition} in ns, as
# point does.
proc vacap::grid::point_1d { log id state slew } {
  return [point $log $id $state $slew -]
}

proc vacap::grid::refine_slews { log id states max_transition } {
  variable slew_min
  variable points
  variable max_rounds
  variable max_points
  set slews [geometric $slew_min $max_transition $points]
  for { set round 0 } { 1 } { incr round } {
    set mids [centres $slews]
    set need {}
    set failed ""
    set values [dict create]
    foreach s [concat $slews $mids] {
      set best ""
      foreach state $states {
        set v [point_1d $log $id $state $s]
        if { $v eq "" } {
          lappend need [list $state $s -]
        } elseif { "NOT_MEASURED" in $v } {
          if { $failed eq "" } {
            set failed [key delay $id $state $s -]
          }
        } elseif { $best eq "" } {
          set best $v
        } else {
          set best [list [expr {max([lindex $best 0], [lindex $v 0])}] \
                      [expr {max([lindex $best 1], [lindex $v 1])}]]
        }
      }
      dict set values $s $best
    }
    set result [dict create slews $slews loads {} states $states rounds $round phase grid$round]
    if { [llength $need] > 0 } {
      return [dict replace $result status need need $need]
    }
    if { $failed ne "" } {
      return [dict replace $result status not_measured reason "point $failed NOT_MEASURED"]
    }
    set rows [dict create delay {} transition {}]
    foreach s $slews {
      foreach q {delay transition} v [dict get $values $s] {
        dict lappend rows $q $v
      }
    }
    set misses {}
    set worst {}
    for { set i 0 } { $i < [llength $mids] } { incr i } {
      set s [lindex $mids $i]
      set figures {}
      foreach q {delay transition} direct [dict get $values $s] {
        lappend figures $q $direct [vacap::interp::linear $slews [dict get $rows $q] $s]
      }
      set cell_err [judge_centre $figures $s - worst]
      if { $cell_err > 0 } {
        lappend misses [list $i $cell_err]
      }
    }
    dict set result delay [list [dict get $rows delay]]
    dict set result transition [list [dict get $rows transition]]
    dict set result worst [lindex $worst 1]
    dict set result misses $misses
    if { [llength $misses] == 0 } {
      return [dict replace $result status ok]
    }
    dict set result status miss
    if { $round >= $max_rounds } {
      return [dict replace $result reason "refinement stopped after $max_rounds rounds with [llength $misses] centres missing"]
    }
    set add {}
    foreach miss [lsort -real -decreasing -index 1 $misses] {
      if { [llength $slews] + [llength $add] < $max_points } {
        lappend add [lindex $mids [lindex $miss 0]]
      }
    }
    if { [llength $add] == 0 } {
      return [dict replace $result reason "refinement can add no point (13 an axis) with [llength $misses] centres missing"]
    }
    set slews [lsort -real [concat $slews $add]]
  }
}
