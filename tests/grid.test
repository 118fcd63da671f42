# Grids, screening of side states, and refinement of the delay and slew
# tables (architecture, section 6).
source [file join [file dirname [info script]] common.tcl]

test grid-miss-just-past-5pct {a centre 5.01 % off a 1 ns value misses} -body {
  vacap::grid::is_miss 1.0 1.0501
} -result 1

test grid-miss-just-inside-5pct {a centre 4.99 % off a 1 ns value passes} -body {
  vacap::grid::is_miss 1.0 1.0499
} -result 0

test grid-miss-just-past-2ps {2.01 ps off a 10 ps value misses} -body {
  vacap::grid::is_miss 0.010 0.01201
} -result 1

test grid-miss-just-inside-2ps {1.99 ps off a 10 ps value passes (20 %, yet within 2 ps)} -body {
  vacap::grid::is_miss 0.010 0.01199
} -result 0

test grid-initial-axes {7 by 7 geometric from 10 ps and 0.5 fF} -body {
  vacap::grid::initial_axes 1.5 0.15
} -result {{0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5} {0.0005 0.00129367 0.00334716 0.00866025 0.022407 0.0579746 0.15}}

# A log of one table, filled as the deck would fill it: each round's needed
# points from fn (slew load state -> {delay transition} in ns).
proc fill_table { id states fn cmax } {
  set log [dict create]
  set stages [llength [vacap::deck::stage_numbers]]
  for { set stage 1 } { $stage <= $stages } { incr stage } {
    set t [vacap::grid::refine $log $id $states 1.5 $cmax]
    if { [dict get $t status] ne "need" } {
      return [list $t $stage]
    }
    foreach item [dict get $t need] {
      lassign $item state s l
      lassign [{*}$fn $s $l $state] d tr
      dict set log [vacap::grid::key delay $id $state $s $l] [expr {$d * 1e-9}]
      dict set log [vacap::grid::key transition $id $state $s $l] [expr {$tr * 1e-9}]
    }
  }
  return [list [vacap::grid::refine $log $id $states 1.5 $cmax] [incr stages]]
}

proc plane { s l state } {
  return [list [expr {0.02 + 0.3 * $s + 5.0 * $l}] [expr {0.01 + 0.1 * $s + 8.0 * $l}]]
}

test grid-refine-plane {a plane passes at its first grid, with no centre run: nothing curves} -body {
  lassign [fill_table A/Y/negative_unate/rise - plane 0.15] t stages
  list [dict get $t status] [dict get $t rounds] [llength [dict get $t slews]] $stages [dict get $t skipped]
} -result {ok 0 7 2 36}

test grid-centres-share-zero {at a share of 0 every centre of a plane runs} -body {
  set id A/Y/negative_unate/rise
  set log [dict create]
  foreach item [dict get [vacap::grid::refine $log $id - 1.5 0.15 0] need] {
    lassign $item state s l
    lassign [plane $s $l $state] d tr
    dict set log [vacap::grid::key delay $id $state $s $l] [expr {$d * 1e-9}]
    dict set log [vacap::grid::key transition $id $state $s $l] [expr {$tr * 1e-9}]
  }
  set t [vacap::grid::refine $log $id - 1.5 0.15 0]
  list [dict get $t part] [llength [dict get $t need]]
} -result {centres 36}

proc last_interval { s l state } {
  # a plane, curved only past the sixth slew and the sixth load of the
  # first grid (0.650743 ns, 0.0579746 pF)
  set d [expr {0.02 + 0.3 * $s + 5.0 * $l}]
  if { $s > 0.650743 } {
    set d [expr {$d + 0.2 * ($s - 0.650743) ** 2}]
  }
  if { $l > 0.0579746 } {
    set d [expr {$d + 40.0 * ($l - 0.0579746) ** 2}]
  }
  return [list $d $d]
}

test grid-centres-last-interval {a table curved only in the last interval of each axis runs the centres beside it and skips the flat ones} -body {
  set id A/Y/negative_unate/rise
  set log [dict create]
  foreach item [dict get [vacap::grid::refine $log $id - 1.5 0.15] need] {
    lassign $item state s l
    lassign [last_interval $s $l $state] d tr
    dict set log [vacap::grid::key delay $id $state $s $l] [expr {$d * 1e-9}]
    dict set log [vacap::grid::key transition $id $state $s $l] [expr {$tr * 1e-9}]
  }
  set t [vacap::grid::refine $log $id - 1.5 0.15]
  set pairs [lmap item [dict get $t need] {lrange $item 1 2}]
  set smids [vacap::grid::centres [dict get $t slews]]
  set lmids [vacap::grid::centres [dict get $t loads]]
  list [dict get $t part] [llength $pairs] \
    [expr {[list [lindex $smids end] [lindex $lmids end]] in $pairs}] \
    [expr {[list [lindex $smids 0] [lindex $lmids 0]] in $pairs}] \
    [expr {[list [lindex $smids 3] [lindex $lmids 3]] in $pairs}]
} -result {centres 20 1 0 0}

test grid-centres-logged-checked {a centre already in the log is checked even where the grid predicts no miss} -body {
  lassign [fill_table A/Y/negative_unate/rise - plane 0.15] t
  set id A/Y/negative_unate/rise
  set log [dict create]
  foreach s [dict get $t slews] {
    foreach l [dict get $t loads] {
      lassign [plane $s $l -] d tr
      dict set log [vacap::grid::key delay $id - $s $l] [expr {$d * 1e-9}]
      dict set log [vacap::grid::key transition $id - $s $l] [expr {$tr * 1e-9}]
    }
  }
  set s [lindex [vacap::grid::centres [dict get $t slews]] 2]
  set l [lindex [vacap::grid::centres [dict get $t loads]] 2]
  lassign [plane $s $l -] d tr
  dict set log [vacap::grid::key delay $id - $s $l] [expr {2.0 * $d * 1e-9}]
  dict set log [vacap::grid::key transition $id - $s $l] [expr {$tr * 1e-9}]
  set round [vacap::grid::check_round $log $id - [dict get $t slews] [dict get $t loads]]
  lassign [lindex [dict get $round misses] 0] i j ratio
  list [dict get $round status] [llength [dict get $round misses]] $i $j [format %.1f $ratio] [dict get $round skipped]
} -result {miss 1 2 2 10.0 35}

proc bend { s l state } {
  # curved in slew: the 7 by 7 grid misses between slews
  set d [expr {0.02 + 0.1 * $s * $s + 3.0 * $l}]
  return [list $d $d]
}

test grid-refine-bend {a curved table gains points in one round and then passes} -body {
  lassign [fill_table A/Y/negative_unate/rise - bend 0.15] t stages
  list [dict get $t status] [dict get $t rounds] [llength [dict get $t slews]] [llength [dict get $t loads]] $stages
} -result {ok 1 9 12 5}

proc steep { s l state } {
  # curved in load: two rounds of insertion
  set d [expr {0.02 + 0.1 * $s + 60.0 * $l * $l}]
  return [list $d $d]
}

test grid-refine-two-rounds {a steeper curve needs both rounds and then passes} -body {
  lassign [fill_table A/Y/negative_unate/rise - steep 0.15] t stages
  list [dict get $t status] [dict get $t rounds] $stages
} -result {ok 2 7}

proc rough { s l state } {
  # a value that interpolation can never follow: a cusp at every load
  set k [expr {log($l / 0.0005) * 40.0}]
  set d [expr {0.05 + 0.05 * abs(sin($k))}]
  return [list $d $d]
}

test grid-refine-stops-missing {refinement that still misses after its last round leaves the table missing} -body {
  lassign [fill_table A/Y/negative_unate/rise - rough 0.15] t stages
  list [dict get $t status] [expr {[llength [dict get $t slews]] <= 13 && [llength [dict get $t loads]] <= 13}] \
    [string match "refinement *" [dict get $t reason]] [expr {[llength [dict get $t misses]] > 0}]
} -result {miss 1 1 1}

proc two_states { order s l state } {
  # X:1 is slower in delay and transition everywhere when order is 1,
  # X:0 when order is 0
  set base [expr {0.02 + 0.1 * $s + 5.0 * $l}]
  set slow [expr {($state eq "X:1") == $order}]
  set k [expr {$slow ? 1.2 : 1.0}]
  return [list [expr {$base * $k}] [expr {(0.01 + 2.0 * $l) * $k}]]
}

test grid-screen-slowest-first {screening keeps the slower state: X slower} -body {
  lassign [fill_table A/Y/negative_unate/rise {X:1 X:0} {two_states 1} 0.15] t
  dict get $t states
} -result X:1

test grid-screen-slowest-second {screening keeps the slower state: the other order} -body {
  lassign [fill_table A/Y/negative_unate/rise {X:1 X:0} {two_states 0} 0.15] t
  dict get $t states
} -result X:0

proc crossing { s l state } {
  # X slower at light loads, Y at heavy ones: both are kept, and the table
  # is their pointwise maximum
  set x [expr {0.03 + 2.0 * $l}]
  set y [expr {0.02 + 4.0 * $l}]
  set d [expr {$state eq "X:1" ? $x : $y}]
  return [list $d $d]
}

test grid-screen-both-kept-max {states slowest at different corners are both kept; the table holds the maximum} -body {
  lassign [fill_table A/Y/negative_unate/rise {X:1 X:0} crossing 0.15] t
  set loads [dict get $t loads]
  set row [lindex [dict get $t delay] 0]
  list [dict get $t states] [format %.6f [lindex $row 0]] [format %.6f [lindex $row end]]
} -result {{X:1 X:0} 0.031000 0.620000}

proc bump { s l state } {
  # Y is slower than X only inside the table, away from its four corners
  # and its centre, where screening looks
  set x [expr {0.05 + 0.1 * $s + 3.0 * $l}]
  set y [expr {$x + ($l > 0.002 && $l < 0.006 ? 0.01 : -0.01)}]
  set d [expr {$state eq "X:1" ? $x : $y}]
  return [list $d $d]
}

# A weakness of screening (finding B1 keeps it for the budget): a state
# slower only between the points that screening runs is not characterised,
# and the table lies below the slowest state there. Listed as a miss on
# signoff/pending (vacap:test:grid-screen-interior-slower).
test grid-screen-interior-slower {the table holds the slowest state at every grid point} -body {
  lassign [fill_table A/Y/negative_unate/rise {X:1 X:0} bump 0.15] t
  set worst 0
  foreach s [dict get $t slews] row [dict get $t delay] {
    foreach l [dict get $t loads] d $row {
      set slowest [tcl::mathfunc::max [lindex [bump $s $l X:1] 0] [lindex [bump $s $l X:0] 0]]
      set worst [expr {max($worst, $slowest - $d)}]
    }
  }
  expr {$worst <= 0}
} -result 1

test grid-not-measured {a point that failed leaves the table NOT_MEASURED} -body {
  set id A/Y/negative_unate/rise
  set log [dict create]
  set t [vacap::grid::refine $log $id - 1.5 0.15]
  foreach item [dict get $t need] {
    lassign $item state s l
    dict set log [vacap::grid::key delay $id $state $s $l] 1e-11
    dict set log [vacap::grid::key transition $id $state $s $l] 1e-11
  }
  lassign [lindex [dict get $t need] 3] state s l
  dict set log [vacap::grid::key delay $id $state $s $l] NOT_MEASURED
  set t [vacap::grid::refine $log $id - 1.5 0.15]
  list [dict get $t status] [dict get $t reason]
} -result {not_measured {point delay/A/Y/negative_unate/rise/-/0.01/0.00866025 NOT_MEASURED}}

test grid-insert-cap {insertion stops at 13 points an axis} -body {
  set slews [vacap::grid::geometric 0.01 1.5 12]
  set loads [vacap::grid::geometric 0.0005 0.15 13]
  set misses {{0 0 3.0} {5 5 2.0}}
  lassign [vacap::grid::insert $slews $loads $misses] s l
  list [llength $s] [llength $l] [expr {[vacap::grid::midpoint {*}[lrange $slews 0 1]] in $s}]
} -result {13 13 1}

# The slew-only tables of three_state_disable: a log filled as the deck
# would fill it, from fn (slew state -> {delay transition} in ns).
proc fill_slews { id states fn } {
  set log [dict create]
  set stages [llength [vacap::deck::stage_numbers]]
  for { set stage 1 } { $stage <= $stages } { incr stage } {
    set t [vacap::grid::refine_slews $log $id $states 1.5]
    if { [dict get $t status] ne "need" } {
      return [list $t $stage $log]
    }
    foreach item [dict get $t need] {
      lassign $item state s
      lassign [{*}$fn $s $state] d tr
      dict set log [vacap::grid::key delay $id $state $s -] [expr {$d * 1e-9}]
      dict set log [vacap::grid::key transition $id $state $s -] [expr {$tr * 1e-9}]
    }
  }
  return [list [vacap::grid::refine_slews $log $id $states 1.5] [incr stages] $log]
}

proc line_1d { s state } {
  return [list [expr {0.03 + 0.04 * $s}] [expr {0.015 + 0.07 * $s}]]
}

proc bend_1d { s state } {
  set d [expr {0.03 + 0.2 * $s * $s}]
  return [list $d [expr {0.015 + 0.07 * $s}]]
}

test grid-slews-line {a straight disable table passes at its first 7 slews, with no load axis} -body {
  lassign [fill_slews TE_B/Z/three_state_disable/rise A:0 line_1d] t stages
  list [dict get $t status] [llength [dict get $t slews]] [dict get $t loads] \
    [llength [lindex [dict get $t delay] 0]] $stages
} -result {ok 7 {} 7 2}

test grid-slews-bend {a curved disable table gains slews in the last interval and then passes} -body {
  lassign [fill_slews TE_B/Z/three_state_disable/rise A:0 bend_1d] t
  list [dict get $t status] [expr {[vacap::grid::midpoint 0.650743 1.5] in [dict get $t slews]}] \
    [expr {[llength [dict get $t slews]] > 7}]
} -result {ok 1 1}

proc later_1d { s state } {
  set d [expr {0.03 + 0.04 * $s + ($state eq "X:1" ? 0.005 : 0)}]
  return [list $d [expr {0.015 + 0.07 * $s + ($state eq "X:0" ? 0.004 : 0)}]]
}

test grid-slews-max-both-orders {the table holds the larger delay and the larger transition, whichever state gives it, in both orders} -body {
  set a [lindex [fill_slews P/Z/three_state_disable/fall {X:1 X:0} later_1d] 0]
  set b [lindex [fill_slews P/Z/three_state_disable/fall {X:0 X:1} later_1d] 0]
  set s0 [lindex [dict get $a slews] 0]
  list [expr {[dict get $a delay] eq [dict get $b delay]}] \
    [format %.4f [lindex [dict get $a delay] 0 0]] [format %.4f [lindex [dict get $a transition] 0 0]]
} -result {1 0.0354 0.0197}

test grid-slews-not-measured {a disable point that failed leaves the table NOT_MEASURED} -body {
  set id TE_B/Z/three_state_disable/rise
  lassign [fill_slews $id A:0 line_1d] t stages log
  dict set log [vacap::grid::key transition $id A:0 0.0531329 -] NOT_MEASURED
  set t [vacap::grid::refine_slews $log $id A:0 1.5]
  list [dict get $t status] [dict get $t reason]
} -result {not_measured {point delay/TE_B/Z/three_state_disable/rise/A:0/0.0531329/- NOT_MEASURED}}

cleanupTests
