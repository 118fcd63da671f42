# Centre prediction and its replay on run folders
source [file join [file dirname [info script]] common.tcl]

# Rows of fn (slew load -> value in ns) on an index
proc table_rows { slews loads fn } {
  set rows {}
  foreach slew $slews {
    lappend rows [lmap load $loads {{*}$fn $slew $load}]
  }
  return $rows
}

proc transpose { rows } {
  set result {}
  for { set j 0 } { $j < [llength [lindex $rows 0]] } { incr j } {
    lappend result [lmap row $rows {lindex $row $j}]
  }
  return $result
}

# The centres that run, as {i j}
proc running { centres } {
  set result {}
  foreach centre $centres {
    if { [lindex $centre 3] } {
      lappend result [lrange $centre 0 1]
    }
  }
  return $result
}

proc ratios { centres } {
  return [lmap centre $centres {format %.5f [lindex $centre 2]}]
}

# A plane with a quadratic term beyond the sixth point of each axis of the
# first grid: every corner differs, and only the last interval of each
# axis is curved
lassign [vacap::grid::initial_axes 1.5 0.15] grid_slews grid_loads

proc bent_plane { slew load } {
  set x5 [lindex $::grid_slews 5]
  set y5 [lindex $::grid_loads 5]
  set value [expr {0.02 + 0.3 * $slew + 5.0 * $load}]
  if { $slew > $x5 } {
    set value [expr {$value + 0.5 * ($slew - $x5) ** 2}]
  }
  if { $load > $y5 } {
    set value [expr {$value + 100.0 * ($load - $y5) ** 2}]
  }
  return $value
}

test predict-curved-last-interval {curvature in the last interval of each axis runs the centres beside it, and the flat ones are skipped} -body {
  puts "predict.test: bent plane on the first grid"
  set rows [table_rows $grid_slews $grid_loads bent_plane]

  # Expect the intervals on either side of the sixth point to run
  set expected {}
  for { set i 0 } { $i < 6 } { incr i } {
    for { set j 0 } { $j < 6 } { incr j } {
      if { $i >= 4 || $j >= 4 } {
        lappend expected [list $i $j]
      }
    }
  }
  set centres [vacap::predict::centres $grid_slews $grid_loads $rows $rows]
  list [llength $centres] [expr {[running $centres] eq $expected}]
} -result {36 1}

# On slews and loads {0 1 2}, q(0) = q(1) = 0, q(2) = c gives a second
# difference of c at the middle node, so each centre predicts c / 8. Every
# value stays below 40 ps, so the bound is 2 ps and the ratio is c / 16 ps.
set unit_axis {0 1 2}

proc flat { slew load } {
  return 0.01
}

proc kinked { c slew load } {
  return [expr {0.01 + ($slew == 2 ? $c : 0.0)}]
}

test predict-share-just-past {a predicted error 0.1 % past a quarter of the bound runs the centre} -body {
  set rows [table_rows $unit_axis $unit_axis {kinked 0.004004}]
  set centres [vacap::predict::centres $unit_axis $unit_axis $rows [table_rows $unit_axis $unit_axis flat]]
  list [ratios $centres] [llength [running $centres]]
} -result {{0.25025 0.25025 0.25025 0.25025} 4}

test predict-share-just-under {a predicted error 0.1 % under a quarter of the bound skips the centre} -body {
  set rows [table_rows $unit_axis $unit_axis {kinked 0.003996}]
  set centres [vacap::predict::centres $unit_axis $unit_axis $rows [table_rows $unit_axis $unit_axis flat]]
  list [ratios $centres] [llength [running $centres]]
} -result {{0.24975 0.24975 0.24975 0.24975} 0}

test predict-share-exactly {a ratio exactly at the share skips the centre, and a share just below it runs it} -body {
  set rows [table_rows $unit_axis $unit_axis {kinked 0.004004}]
  set ratio [lindex [vacap::predict::centres $unit_axis $unit_axis $rows $rows] 0 2]
  list [llength [running [vacap::predict::centres $unit_axis $unit_axis $rows $rows $ratio]]] \
    [llength [running [vacap::predict::centres $unit_axis $unit_axis $rows $rows [expr {$ratio * 0.999}]]]]
} -result {0 4}

test predict-share-zero-flat {at a share of 0 every centre of a flat table runs; at the default none does} -body {
  set rows [table_rows $unit_axis $unit_axis flat]
  list [llength [running [vacap::predict::centres $unit_axis $unit_axis $rows $rows 0]]] \
    [llength [running [vacap::predict::centres $unit_axis $unit_axis $rows $rows]]]
} -result {4 0}

test predict-share-variable {the share defaults to the namespace's, a quarter} -body {
  set vacap::predict::share
} -result 0.25

test predict-larger-quantity-transition {delay flat and transition curved: the transition's ratio runs the centre} -body {
  set centres [vacap::predict::centres $unit_axis $unit_axis [table_rows $unit_axis $unit_axis flat] \
                 [table_rows $unit_axis $unit_axis {kinked 0.008}]]
  list [ratios $centres] [llength [running $centres]]
} -result {{0.50000 0.50000 0.50000 0.50000} 4}

test predict-larger-quantity-delay {delay curved and transition flat: the delay's ratio runs the centre} -body {
  set centres [vacap::predict::centres $unit_axis $unit_axis [table_rows $unit_axis $unit_axis {kinked 0.008}] \
                 [table_rows $unit_axis $unit_axis flat]]
  list [ratios $centres] [llength [running $centres]]
} -result {{0.50000 0.50000 0.50000 0.50000} 4}

test predict-interval-end-nodes {an interval takes the larger of its interior end nodes, in both orders; two points are flat} -body {
  list [vacap::predict::interval_curvatures {0 1 2 3} {0 0 1 4}] \
    [vacap::predict::interval_curvatures {0 1 2 3} {4 1 0 0}] \
    [vacap::predict::interval_curvatures {0 1 2 3} {0 0 -1 -4}] \
    [vacap::predict::interval_curvatures {0 1} {5 7}]
} -result {{1.0 2.0 2.0} {2.0 2.0 1.0} {1.0 2.0 2.0} 0.0}

# Curvature along slew of k c on the load line of index k (rising) or of
# 3 - k (falling); each line is straight along load
proc scaled_kink { rising slew load } {
  set k [expr {$rising ? 1 + $load : 3 - $load}]
  return [expr {0.01 + ($slew == 2 ? 0.004 * $k : 0.0)}]
}

test predict-larger-line {a centre takes the more curved of its two grid lines, in both orders and along both axes} -body {
  set result {}
  foreach rising {1 0} {
    set rows [table_rows $unit_axis $unit_axis [list scaled_kink $rising]]
    set flat [table_rows $unit_axis $unit_axis flat]
    lappend result [ratios [vacap::predict::centres $unit_axis $unit_axis $rows $flat]] \
      [ratios [vacap::predict::centres $unit_axis $unit_axis [transpose $rows] $flat]]
  }
  set result
} -result {{0.50000 0.75000 0.50000 0.75000} {0.50000 0.50000 0.75000 0.75000} {0.75000 0.50000 0.75000 0.50000} {0.75000 0.75000 0.50000 0.50000}}

test predict-bound-percent {above 40 ps the bound is 5 % of the interpolated value} -body {
  # 1 ns everywhere but 1.2 ns at the last slew: c / 8 = 0.025 ns, over
  # 0.05 ns at the first centres and 0.055 ns (bilinear 1.1 ns) at the last
  set rows [table_rows $unit_axis $unit_axis {apply {{slew load} {expr {1.0 + ($slew == 2 ? 0.2 : 0.0)}}}}]
  ratios [vacap::predict::centres $unit_axis $unit_axis $rows $rows]
} -result {0.50000 0.50000 0.45455 0.45455}

test predict-not-measured {a NOT_MEASURED entry fails, naming it} -body {
  set rows [table_rows $unit_axis $unit_axis flat]
  lset rows 1 2 NOT_MEASURED
  vacap::predict::centres $unit_axis $unit_axis $rows [table_rows $unit_axis $unit_axis flat]
} -returnCodes error -result {predict: delay at slew 1, load 2 is 'NOT_MEASURED', not a number}

test predict-garbled {a garbled entry fails, naming it} -body {
  set rows [table_rows $unit_axis $unit_axis flat]
  lset rows 2 0 0.0x1
  vacap::predict::centres $unit_axis $unit_axis [table_rows $unit_axis $unit_axis flat] $rows
} -returnCodes error -result {predict: transition at slew 2, load 0 is '0.0x1', not a number}

test predict-least-both-orders {the least ratio among misses is kept whichever comes first} -body {
  list [vacap::predict::least [vacap::predict::least "" {0.8 first}] {0.5 second}] \
    [vacap::predict::least [vacap::predict::least "" {0.5 first}] {0.8 second}]
} -result {{0.5 second} {0.5 first}}

# inv_1's tables run of pin A at ss_100C_1v60, plain: four centres miss in
# round 0 and refine their tables. Its log is kept as vacap_log.txt,
# because the repository ignores *.log, and is put in place in each copy.
proc replay_copy { name } {
  set dir [test_dir $name]
  file copy [case_file replay_inv_1] $dir
  set pin [file join $dir replay_inv_1 pin_A]
  file rename [file join $pin vacap_log.txt] [file join $pin vacap.log]
  return [file join $dir replay_inv_1]
}

proc edit_log { cell fn } {
  set path [file join $cell pin_A vacap.log]
  set lines [{*}$fn [split [string trimright [vacap::read_text $path] \n] \n]]
  vacap::write_text $path "[join $lines \n]\n"
}

test predict-replay-kept {the replay of inv_1 keeps every miss at the namespace's share and passes} -body {
  puts "predict.test: replay of inv_1, pin A"
  set cell [replay_copy predict-replay-kept]
  set counts [vacap::predict::replay_run [file join $cell pin_A] $vacap::predict::share]
  set code [catch {vacap::cmd_replay_centres $cell} message]
  list $code [lmap key {tables slew_only centres skipped misses refining kept lost} {dict get $counts $key}]
} -result {0 {2 0 142 39 4 4 4 0}}

test predict-replay-share-at-least {a share at the least miss ratio skips that miss and fails; just below it passes} -body {
  set cell [replay_copy predict-replay-share-at-least]
  set counts [vacap::predict::replay_run [file join $cell pin_A] 0.25]
  set least [lindex [dict get $counts least] 0]
  set below [catch {vacap::cmd_replay_centres -share [expr {$least * 0.999}] $cell}]
  set at [catch {vacap::cmd_replay_centres -share $least $cell} message]
  list [format %.3f $least] $below $at $message
} -match glob -result {2.320 0 1 {replay-centres: at share 2.32*, 1 of 4 misses would be skipped}}

test predict-replay-garbled-line {a garbled log line fails, naming the file and the line} -body {
  set cell [replay_copy predict-replay-garbled-line]
  edit_log $cell {apply {{lines} {lset lines 2 [string range [lindex $lines 2] 0 19]}}}
  vacap::cmd_replay_centres $cell
} -returnCodes error -match glob -result {replay-centres: could not replay 1 of the folders, the first */pin_A: ngspice_log: */pin_A/vacap.log: line 3 does not parse: vacap: delay/A/Y/neg}

test predict-replay-missing-log {a missing log fails, naming it} -body {
  set cell [replay_copy predict-replay-missing-log]
  file delete [file join $cell pin_A vacap.log]
  vacap::cmd_replay_centres $cell
} -returnCodes error -match glob -result {replay-centres: could not replay 1 of the folders, the first */pin_A: vacap: no such file */pin_A/vacap.log}

test predict-replay-missing-point {a log that lacks a centre of the last round fails, naming the table} -body {
  set cell [replay_copy predict-replay-missing-point]
  edit_log $cell {apply {{lines} {
    regexp {^vacap: \w+/(\S+) =} [lindex $lines end] -> point
    lsearch -all -inline -not -glob $lines "*/$point = *"
  }}}
  vacap::cmd_replay_centres $cell
} -returnCodes error -match glob -result {replay-centres: could not replay 1 of the folders, the first */pin_A: table A/Y/negative_unate/* cannot be replayed (need: the log lacks 1 points, the first *)}

test predict-replay-skipped-centre {a log that lacks a centre that the share would skip fails, as a run made with the prediction does} -body {
  set cell [replay_copy predict-replay-skipped-centre]
  set dir [file join $cell pin_A]
  set run [vacap::deck::read_run $dir]
  set log [vacap::ngspice_log::read [file join $dir vacap.log]]
  set table [lindex [vacap::deck::tables $run $log [vacap::deck::run_max_capacitance $dir $run]] 0]
  set result [lindex [vacap::predict::rounds $log $table [dict get $run facts default_max_transition]] 0]
  set skipped [lsearch -index 3 -inline [vacap::predict::judge_round $result 0.25] 0]
  lassign $skipped i j
  set point [lindex [vacap::grid::centres [dict get $result slews]] $i]/[lindex [vacap::grid::centres [dict get $result loads]] $j]
  edit_log $cell [list apply {{point lines} {lsearch -all -inline -not -glob $lines "*/$point = *"}} $point]
  vacap::cmd_replay_centres $cell
} -returnCodes error -match glob -result {replay-centres: could not replay 1 of the folders, the first */pin_A: table A/Y/*: round 0 cannot be replayed (need)}

test predict-replay-not-tables {a run folder that is no tables run fails} -body {
  set cell [replay_copy predict-replay-not-tables]
  set path [file join $cell pin_A run.tcl]
  set run [vacap::deck::read_run [file join $cell pin_A]]
  vacap::write_text $path "[dict remove [dict replace $run sort capacitance] pin maxcap_record]\n"
  vacap::cmd_replay_centres $cell
} -returnCodes error -match glob -result {replay-centres: could not replay 1 of the folders, the first */pin_A: deck: the run in */pin_A is no tables run: it names no max_capacitance record}

test predict-replay-bad-share {a share that is no number fails} -body {
  vacap::cmd_replay_centres -share quarter [case_file replay_inv_1]
} -returnCodes error -result {replay-centres: -share quarter is no number of 0 or more}

cleanupTests
