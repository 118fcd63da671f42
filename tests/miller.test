# The Miller report
source [file join [file dirname [info script]] common.tcl]

# Read the shipped functions. No ngspice runs here: each log is written
# below as the deck prints it.
set prefix sky130_fd_sc_hd__
set shipped [vacap::miller::shipped_cells [list ${prefix}nand4b_2 ${prefix}xnor3_1 ${prefix}ebufn_8]]
set nand4b [dict get $shipped ${prefix}nand4b_2]
set xnor3 [dict get $shipped ${prefix}xnor3_1]
set ebufn [dict get $shipped ${prefix}ebufn_8]
# A made-up two-input and, whose output B holds at 0 (A at 0) and A at 1.
set and2 [dict create inputs {A B} outputs [dict create X [dict create \
  function [vacap::func::parse A&B] three_state "" off ""]]]
set bound $vacap::miller::clamp_bound

# A complete log of a cell at 1.8 V, as the deck prints it: every side state
# of every input on both edges; Miller-on runs free; Miller-off runs free
# and 1 ns long, as long as the Miller-on runs; a pin that turns a
# three-state output on and off with its enable runs; driver off with the
# output held at each rail; with clamp 1, each sensitising state again with
# every output clamped at its starting rail, 1 mA in the clamp at the end.
# Each free output moves straight from its start rail to its end rail.
# The capacitance is 2 fF unless caps names the key (without cap/).
proc good_log { cell_fn {clamp 0} {caps {}} } {
  set vdd 1.8
  set log [dict create]
  foreach pin [dict get $cell_fn inputs] {
    foreach state [vacap::miller::side_states $cell_fn $pin] {
      set env [vacap::arcs::state_from_label $state]
      foreach edge {rise fall} {
        set holds {}
        if { [llength [vacap::miller::toggled $cell_fn $pin $env]] > 0 } {
          set holds [list ""]
        } elseif { [llength [vacap::miller::switching $cell_fn $pin $env]] > 0 } {
          set holds [list ""]
          if { $clamp } {
            set clamps {}
            foreach out [dict keys [dict get $cell_fn outputs]] {
              lappend clamps clamp:$out:[vacap::miller::value $cell_fn $out $pin $env \
                                           [lindex [vacap::miller::edge_levels $edge] 0]]
            }
            lappend holds [join $clamps ,]
          }
        } else {
          set holds [list ""]
          dict for {out entry} [dict get $cell_fn outputs] {
            if { [vacap::miller::drive $cell_fn $out $pin $env] eq "off" } {
              set holds [list held:$out:0 held:$out:1]
            }
          }
        }
        foreach hold $holds {
          set tail $pin/$edge/$state[expr {$hold eq "" ? "" : "/$hold"}]
          dict set log cap/$tail [expr {[dict exists $caps $tail] ? [dict get $caps $tail] : 2e-15}]
          dict set log tstop/$tail 1e-9
          lassign [vacap::miller::edge_levels $edge] from to
          foreach out [dict keys [dict get $cell_fn outputs]] {
            if { [string match *:$out:* $hold] } {
              if { [string match clamp:* $hold] } {
                dict set log clamp/$tail/$out/current/start 1e-9
                dict set log clamp/$tail/$out/current/end 1e-3
              }
              continue
            }
            if { [vacap::miller::drive $cell_fn $out $pin $env] ne "on" } {
              continue
            }
            set v0 [expr {[vacap::miller::value $cell_fn $out $pin $env $from] * $vdd}]
            set v1 [expr {[vacap::miller::value $cell_fn $out $pin $env $to] * $vdd}]
            dict set log out/$tail/$out/start $v0
            dict set log out/$tail/$out/window [expr {($v0 + $v1) / 2}]
            dict set log out/$tail/$out/min [expr {min($v0, $v1)}]
            dict set log out/$tail/$out/max [expr {max($v0, $v1)}]
            dict set log out/$tail/$out/end $v1
          }
        }
      }
    }
  }
  return $log
}

# log with changes: key -> value ("" removes the key).
proc changed { log changes } {
  dict for {key value} $changes {
    if { $value eq "" } {
      dict unset log $key
    } else {
      dict set log $key $value
    }
  }
  return $log
}

# The proof of one run of a log: "" where it passed, else the reason.
proc proof { cell_fn log key {record {verdict PASS}} } {
  set result [vacap::miller::runs_of $cell_fn $log 1.8 $record]
  foreach run [dict get $result runs] {
    if { [dict get $run key] eq $key } {
      return [dict get $run why]
    }
  }
  error "no run $key"
}

# The rows of one made-up folder, each as the named columns.
proc rows_of { cell cell_fn log names {record {verdict PASS}} } {
  set folder [dict create log $log record $record facts [dict create cell $cell \
    corner tt_025C_1v80 kind plain vdd 1.8 deck build/tests/char.cir dir build/tests]]
  set result [vacap::miller::evaluate_folders [list $folder] [dict create $cell $cell_fn]]
  set out {}
  foreach row [dict get $result rows] {
    lappend out [lmap name $names {vacap::miller::field $row $name}]
  }
  return $out
}

proc row_of { rows pin edge } {
  foreach row $rows {
    if { [lindex $row 0] eq $pin && [lindex $row 1] eq $edge } {
      return $row
    }
  }
  error "no row $pin $edge"
}

################################################################
# The Boolean difference from the shipped Liberty.

test miller-nand4b-b {nand4b_2 B is sensitised only by A_N = 0, C = D = 1} -body {
  vacap::miller::sensitising $nand4b B
} -result {A_N:0,C:1,D:1}

test miller-xnor3-no-holding {xnor3_1 has no holding state: every side state of every pin switches X} -body {
  lmap pin {A B C} {llength [vacap::miller::sensitising $xnor3 $pin]}
} -result {4 4 4}

test miller-ebufn-a {ebufn_8 A is Miller-on only with TE_B:0; TE_B:1 held is driver off; TE_B's runs are enable runs} -body {
  set classes {}
  foreach key {cap/A/rise/TE_B:0 cap/A/rise/TE_B:1/held:Z:0 cap/TE_B/rise/A:1 cap/TE_B/fall/A:0/start:Z:1} {
    lappend classes [vacap::miller::classify $ebufn [vacap::miller::parse_key $key]]
  }
  list [vacap::miller::sensitising $ebufn A] $classes
} -result {TE_B:0 {on held enable enable}}

test miller-classify-clamp {a run with clamp: is output clamped, whatever the state switches} -body {
  vacap::miller::classify $xnor3 [vacap::miller::parse_key cap/A/rise/B:0,C:0/clamp:X:1]
} -result clamped

test miller-classify-garbled {a hold that is neither held, start nor clamp fails the key} -body {
  vacap::miller::parse_key cap/A/rise/B:0,C:0/pinned:X:0
} -returnCodes error -result {bad hold 'pinned:X:0'}

test miller-garbled-state {a side state that names an input twice, misses one or is out of order fits no class} -body {
  set log [dict create cap/B/rise/A_N:0,A_N:1,C:1 2e-15 cap/B/rise/A_N:0,C:1 2e-15 cap/B/rise/C:1,A_N:0,D:1 2e-15]
  dict get [vacap::miller::runs_of $nand4b $log 1.8 {verdict PASS}] problems
} -result {{cap/B/rise/A_N:0,A_N:1,C:1: A_N:0,A_N:1,C:1 is no side state of B (each other input once, in Liberty order: A_N, C, D)} {cap/B/rise/A_N:0,C:1: A_N:0,C:1 is no side state of B (each other input once, in Liberty order: A_N, C, D)} {cap/B/rise/C:1,A_N:0,D:1: C:1,A_N:0,D:1 is no side state of B (each other input once, in Liberty order: A_N, C, D)}}

test miller-garbled-key {a key with no edge, or of a pin the cell does not have, fails the folder} -body {
  set log [changed [good_log $nand4b] {cap/B/up/A_N:0,C:1,D:1 2e-15 cap/Q/rise/- 2e-15}]
  set folder [dict create log $log record {verdict PASS} facts [dict create cell ${prefix}nand4b_2 \
    corner tt_025C_1v80 kind plain vdd 1.8 deck build/tests/char.cir dir build/tests]]
  dict get [vacap::miller::evaluate_folders [list $folder] $shipped] failures
} -result {{sky130_fd_sc_hd__nand4b_2 at tt_025C_1v80, plain: cap/B/up/A_N:0,C:1,D:1: edge up is neither rise nor fall} {sky130_fd_sc_hd__nand4b_2 at tt_025C_1v80, plain: cap/Q/rise/-: Q is no pin of the shipped cell}}

################################################################
# Proof verdicts.

set on_fall {B/rise/A_N:0,C:1,D:1}
set on_rise {B/fall/A_N:0,C:1,D:1}
set off_high {B/rise/A_N:1,C:1,D:1}

test miller-complete {a complete log of nand4b_2: every run passes} -body {
  set result [vacap::miller::runs_of $nand4b [good_log $nand4b] 1.8 {verdict PASS}]
  list [llength [dict get $result runs]] [lsort -unique [lmap run [dict get $result runs] {dict get $run why}]] \
    [dict get $result problems]
} -result {64 {{}} {}}

test miller-cross-fall {Y falling: 1 mV past 50 % passes, 1 mV short fails} -body {
  list [proof $nand4b [changed [good_log $nand4b] [list out/$on_fall/Y/min 0.899]] cap/$on_fall] \
    [proof $nand4b [changed [good_log $nand4b] [list out/$on_fall/Y/min 0.901]] cap/$on_fall]
} -result {{} {Y should fall through 0.9 V: it started at 1.8 V and reached at least 0.901 V}}

test miller-cross-rise {Y rising: 1 mV past 50 % passes, 1 mV short fails} -body {
  list [proof $nand4b [changed [good_log $nand4b] [list out/$on_rise/Y/max 0.901]] cap/$on_rise] \
    [proof $nand4b [changed [good_log $nand4b] [list out/$on_rise/Y/max 0.899]] cap/$on_rise]
} -result {{} {Y should rise through 0.9 V: it started at 0 V and reached at most 0.899 V}}

test miller-cross-start {an output that starts on the far side of 50 % did not cross it} -body {
  proof $nand4b [changed [good_log $nand4b] [list out/$on_rise/Y/start 0.95]] cap/$on_rise
} -result {Y should rise through 0.9 V: it started at 0.95 V and reached at most 1.8 V}

test miller-rail-high {Y held at 1.8 V: 9.9 % below holds, 10.1 % below fails} -body {
  list [proof $nand4b [changed [good_log $nand4b] [list out/$off_high/Y/min 1.6218]] cap/$off_high] \
    [proof $nand4b [changed [good_log $nand4b] [list out/$off_high/Y/min 1.6182]] cap/$off_high]
} -result {{} {Y moved between 1.618 V and 1.8 V, off its rail 1.8 V by more than 10 % of 1.8 V}}

test miller-rail-low {X held at 0 V: 9.9 % above holds, 10.1 % above fails, and below the rail too} -body {
  set key A/rise/B:0
  list [proof $and2 [changed [good_log $and2] [list out/$key/X/max 0.1782]] cap/$key] \
    [proof $and2 [changed [good_log $and2] [list out/$key/X/max 0.1818]] cap/$key] \
    [proof $and2 [changed [good_log $and2] [list out/$key/X/min -0.1818]] cap/$key]
} -result {{} {X moved between 0 V and 0.1818 V, off its rail 0 V by more than 10 % of 1.8 V} {X moved between -0.1818 V and 0 V, off its rail 0 V by more than 10 % of 1.8 V}}

test miller-missing-line {a missing proof line fails: output level, tstop, capacitance} -body {
  list [proof $nand4b [changed [good_log $nand4b] [list out/$on_fall/Y/min ""]] cap/$on_fall] \
    [proof $nand4b [changed [good_log $nand4b] [list out/$off_high/Y/max ""]] cap/$off_high] \
    [proof $nand4b [changed [good_log $nand4b] [list tstop/$on_fall ""]] cap/$on_fall] \
    [proof $nand4b [changed [good_log $nand4b] [list cap/$on_fall NOT_MEASURED]] cap/$on_fall]
} -result [list "no figure out/$on_fall/Y/min (NOT_MEASURED)" "no figure out/$off_high/Y/max (NOT_MEASURED)" \
             "no figure tstop/$on_fall (NOT_MEASURED)" "no capacitance figure (NOT_MEASURED)"]

test miller-garbled-figure {a figure that is no finite number fails, never passes} -body {
  list [proof $nand4b [changed [good_log $nand4b] [list out/$on_fall/Y/start high]] cap/$on_fall] \
    [proof $nand4b [changed [good_log $nand4b] [list out/$off_high/Y/min NaN]] cap/$off_high]
} -result [list "no figure out/$on_fall/Y/start (high)" "no figure out/$off_high/Y/min (NaN)"]

test miller-off-short {a Miller-off run that stops before the pin's slowest Miller-on run fails} -body {
  proof $nand4b [changed [good_log $nand4b] [list tstop/$on_rise 2e-9]] cap/$off_high
} -result {the run stops at 1000 ps, before the pin's slowest Miller-on run (2000 ps)}

set clamp_key {A/rise/B:0,C:0/clamp:X:1}

test miller-clamp-bound {a clamp current just past the bound passes; at the bound, or an open clamp, fails} -body {
  set log [good_log $xnor3 1]
  list [proof $xnor3 [changed $log [list clamp/$clamp_key/X/current/end [expr {$bound * 1.001}]]] cap/$clamp_key] \
    [proof $xnor3 [changed $log [list clamp/$clamp_key/X/current/end $bound]] cap/$clamp_key] \
    [proof $xnor3 [changed $log [list clamp/$clamp_key/X/current/end 1.8e-12]] cap/$clamp_key]
} -result {{} {the source that clamps X carries at most 1e-06 A, not above the bound 1e-06 A: the clamp is open} {the source that clamps X carries at most 1e-09 A, not above the bound 1e-06 A: the clamp is open}}

test miller-clamp-either-end {the larger of the start and end currents counts, in both orders} -body {
  set log [good_log $xnor3 1]
  list [proof $xnor3 [changed $log [list clamp/$clamp_key/X/current/start 1e-3 clamp/$clamp_key/X/current/end 1e-9]] cap/$clamp_key] \
    [proof $xnor3 [changed $log [list clamp/$clamp_key/X/current/start 1e-9 clamp/$clamp_key/X/current/end 1e-3]] cap/$clamp_key]
} -result {{} {}}

test miller-clamp-missing {a missing clamp current fails} -body {
  proof $xnor3 [changed [good_log $xnor3 1] [list clamp/$clamp_key/X/current/start ""]] cap/$clamp_key
} -result "no figure clamp/$clamp_key/X/current/start (NOT_MEASURED)"

test miller-clamp-wrong-rail {an output clamped at the rail it ends at, not the one it starts at, fails} -body {
  set log [good_log $xnor3 1]
  set wrong {A/rise/B:0,C:0/clamp:X:0}
  foreach name {cap tstop} {
    dict set log $name/$wrong [dict get $log $name/$clamp_key]
  }
  dict set log clamp/$wrong/X/current/start 1e-3
  dict set log clamp/$wrong/X/current/end 1e-3
  proof $xnor3 $log cap/$wrong
} -result {X is clamped at 0, not at its starting rail 1}

test miller-held-record {a driver-off run passes only with a passed driver-off proof} -body {
  set log [good_log $ebufn]
  set key cap/A/rise/TE_B:1/held:Z:0
  list [proof $ebufn $log $key {verdict PASS}] [proof $ebufn $log $key {verdict FAIL}] \
    [proof $ebufn $log $key {missing {no record x/driver_off.tcl}}]
} -result {{} {driver-off proof: verdict FAIL} {driver-off proof: no record x/driver_off.tcl}}

test miller-held-on {a held output that the shipped three_state leaves on fails} -body {
  set log [good_log $ebufn]
  dict set log cap/A/rise/TE_B:0/held:Z:0 2e-15
  dict set log tstop/A/rise/TE_B:0/held:Z:0 1e-9
  proof $ebufn $log cap/A/rise/TE_B:0/held:Z:0
} -result {Z is held, but the shipped three_state of Z leaves it on in this state}

################################################################
# The largest capacitance, and NOT_MEASURED.

set names {pin edge C_switch_fF switch_state C_held_fF held_state miller_fF miller_pct}

test miller-switch-largest {C_switch is the largest Miller-on run, in both orders} -body {
  set one [rows_of ${prefix}xnor3_1 $xnor3 [good_log $xnor3 1 {A/rise/B:0,C:0 3e-15 A/rise/B:1,C:1 4e-15}] $names]
  set two [rows_of ${prefix}xnor3_1 $xnor3 [good_log $xnor3 1 {A/rise/B:0,C:0 4e-15 A/rise/B:1,C:1 3e-15}] $names]
  list [lrange [row_of $one A rise] 2 3] [lrange [row_of $two A rise] 2 3]
} -result {{4 B:1,C:1} {4 B:0,C:0}}

test miller-held-largest {C_held is the largest Miller-off run, in both orders; the Miller part is their difference} -body {
  set one [rows_of ${prefix}nand4b_2 $nand4b [good_log $nand4b 0 {B/rise/A_N:0,C:1,D:1 4e-15 B/rise/A_N:1,C:0,D:0 3e-15 B/rise/A_N:1,C:1,D:1 3.5e-15}] $names]
  set two [rows_of ${prefix}nand4b_2 $nand4b [good_log $nand4b 0 {B/rise/A_N:0,C:1,D:1 4e-15 B/rise/A_N:1,C:0,D:0 3.5e-15 B/rise/A_N:1,C:1,D:1 3e-15}] $names]
  list [row_of $one B rise] [row_of $two B rise]
} -result {{B rise 4 A_N:0,C:1,D:1 3.5 A_N:1,C:1,D:1 0.5000 12.50} {B rise 4 A_N:0,C:1,D:1 3.5 A_N:1,C:0,D:0 0.5000 12.50}}

test miller-clamped-largest {with no Miller-off state, C_held is the largest clamped run, in both orders, labelled output clamped} -body {
  set one [rows_of ${prefix}xnor3_1 $xnor3 [good_log $xnor3 1 {A/fall/B:0,C:1/clamp:X:1 3e-15 A/fall/B:1,C:0/clamp:X:1 1e-15}] $names]
  set two [rows_of ${prefix}xnor3_1 $xnor3 [good_log $xnor3 1 {A/fall/B:0,C:1/clamp:X:1 1e-15 A/fall/B:1,C:0/clamp:X:1 3e-15}] $names]
  list [lrange [row_of $one A fall] 4 7] [lrange [row_of $two A fall] 4 7]
} -result {{3 {B:0,C:1/clamp:X:1 (output clamped)} -1.0000 -50.00} {3 {B:1,C:0/clamp:X:1 (output clamped)} -1.0000 -50.00}}

test miller-held-empty {no Miller-off state and no clamp run: C_held and the Miller part are NOT_MEASURED, never 0} -body {
  lrange [row_of [rows_of ${prefix}xnor3_1 $xnor3 [good_log $xnor3] $names] B rise] 4 7
} -result {NOT_MEASURED NOT_MEASURED NOT_MEASURED NOT_MEASURED}

test miller-switch-unmeasured {a Miller-on run with no capacitance makes C_switch NOT_MEASURED, not the largest of the others} -body {
  lrange [row_of [rows_of ${prefix}xnor3_1 $xnor3 [good_log $xnor3 1 {A/rise/B:0,C:0 NOT_MEASURED A/rise/B:1,C:1 4e-15}] $names] A rise] 2 7
} -result {NOT_MEASURED NOT_MEASURED 2 {B:0,C:0/clamp:X:1 (output clamped)} NOT_MEASURED NOT_MEASURED}

test miller-ebufn-rows {ebufn_8: A's C_held is driver off, Z held; TE_B is NOT_MEASURED, and says why} -body {
  set rows [rows_of ${prefix}ebufn_8 $ebufn [good_log $ebufn 0 {A/rise/TE_B:1/held:Z:1 3e-15}] \
              {pin edge switch_state held_state miller_fF switch_proof}]
  list [row_of $rows A rise] [row_of $rows TE_B fall]
} -result {{A rise TE_B:0 {TE_B:1/held:Z:1 (driver off, Z held)} -1.0000 PASS} {TE_B fall NOT_MEASURED NOT_MEASURED NOT_MEASURED {NOT_MEASURED: TE_B enables Z (three_state (TE_B)): its runs are enable runs, not Miller runs}}}

################################################################
# vacap miller on made-up run folders.

# A run folder under build/tests: run.tcl, a one-line char.cir, vacap.log
# from a log dict and, unless record is "", driver_off.tcl.
proc run_folder { name cell log {record "verdict PASS"} } {
  set dir [test_dir miller-$name]
  write_case $dir run.tcl "# written by tests/miller.test\n[dict create cell $cell \
    corner [vacap::config::corner tt_025C_1v80] kind plain vdd 1.80]\n"
  write_case $dir char.cir "* deck of $name, written by tests/miller.test\n"
  set text ""
  dict for {key value} $log {
    append text "vacap: $key = $value\n"
  }
  write_case $dir vacap.log $text
  if { $record ne "" } {
    write_case $dir driver_off.tcl "# written by tests/miller.test\n$record\n"
  }
  return $dir
}

test miller-command-pass {vacap miller on complete folders of nand4b_2 and ebufn_8 passes and writes the CSV and the report} -body {
  set a [run_folder pass-nand4b ${prefix}nand4b_2 [good_log $nand4b]]
  set b [run_folder pass-ebufn ${prefix}ebufn_8 [good_log $ebufn]]
  set csv [file join $a miller.csv]
  set md [file join $a miller.md]
  vacap::cmd_miller -out $csv -md $md -run "made-up run M0" $a $b
  set lines [split [vacap::read_text $csv] \n]
  list [string match "# written by vacap miller*" [lindex $lines 0]] [lindex $lines 1] [llength $lines] \
    [string match "*Run: made-up run M0.*Verdict: PASS*" [vacap::read_text $md]]
} -match glob -output {vacap miller: 12 rows of *} \
  -result {1 cell,pin,edge,corner,netlist,C_switch_fF,switch_state,switch_out_window_V,C_held_fF,held_state,miller_fF,miller_pct,switch_proof,held_proof,deck 15 1}

test miller-command-no-sensitising-run {nand4b_2 B with no run in A_N:0,C:1,D:1 fails naming the pin; the CSV is written first} -body {
  set log [good_log $nand4b]
  foreach key [dict keys $log] {
    if { [string match */B/*/A_N:0,C:1,D:1* $key] } {
      dict unset log $key
    }
  }
  set dir [run_folder no-sensitising ${prefix}nand4b_2 $log]
  set csv [file join $dir miller.csv]
  list [catch {vacap::cmd_miller -out $csv $dir} message] $message [file exists $csv]
} -match glob -output {vacap miller: *} \
  -result {1 {*sky130_fd_sc_hd__nand4b_2 at tt_025C_1v80, plain: pin B, rise edge: no Miller-on run that passed its proof (the shipped function switches an output with B in A_N:0,C:1,D:1)*} 1}

test miller-command-moved-run {nand4b_2 B's Miller-on runs moved into a state that holds Y fail naming the pin} -body {
  # The planted fault's shape: the runs of A_N:0,C:1,D:1 carry A_N:1,C:1,D:1.
  set log [good_log $nand4b]
  foreach key [dict keys $log] {
    if { [string match */B/*/A_N:0,C:1,D:1* $key] } {
      dict unset log $key
    }
  }
  set dir [run_folder moved ${prefix}nand4b_2 $log]
  list [catch {vacap::cmd_miller -out [file join $dir miller.csv] $dir} message] \
    [regexp -all {pin B, (rise|fall) edge: no Miller-on run} $message]
} -match glob -output {vacap miller: *} -result {1 2}

test miller-command-failed-proof {a failed proof fails the command, naming the pin and the run} -body {
  set dir [run_folder failed-proof ${prefix}nand4b_2 \
             [changed [good_log $nand4b] [list out/$on_fall/Y/min 0.95]]]
  list [catch {vacap::cmd_miller -out [file join $dir miller.csv] $dir} message] $message
} -match glob -output {vacap miller: *} \
  -result {1 {*nand4b_2 at tt_025C_1v80, plain: pin B, cap/B/rise/A_N:0,C:1,D:1 (on): Y should fall through 0.9 V*}}

test miller-command-no-record {ebufn_8 with no driver-off record fails: the held runs' proof cannot run} -body {
  set dir [run_folder no-record ${prefix}ebufn_8 [good_log $ebufn] ""]
  list [catch {vacap::cmd_miller -out [file join $dir miller.csv] $dir} message] $message
} -match glob -output {vacap miller: *} \
  -result {1 {*pin A, cap/A/fall/TE_B:1/held:Z:0 (held): driver-off proof: no record *driver_off.tcl*}}

test miller-command-missing-state {a side state with no run on an edge fails} -body {
  set dir [run_folder missing-state ${prefix}nand4b_2 \
             [changed [good_log $nand4b] [list cap/A_N/fall/B:0,C:0,D:0 ""]]]
  list [catch {vacap::cmd_miller -out [file join $dir miller.csv] $dir} message] $message
} -match glob -output {vacap miller: *} \
  -result {1 {*pin A_N, fall edge: no run in side state B:0,C:0,D:0*}}

test miller-command-no-log {a folder with no vacap.log fails, naming it} -body {
  set dir [run_folder no-log ${prefix}nand4b_2 [good_log $nand4b]]
  file delete [file join $dir vacap.log]
  vacap::cmd_miller -out [file join $dir miller.csv] $dir
} -returnCodes error -match glob -result {vacap: no such file *vacap.log}

test miller-command-garbled-run {a run.tcl of an unknown netlist kind or corner fails, naming it} -body {
  set dir [run_folder garbled-run ${prefix}nand4b_2 [good_log $nand4b]]
  write_case $dir run.tcl "[dict create cell ${prefix}nand4b_2 corner [vacap::config::corner tt_025C_1v80] kind layout vdd 1.80]\n"
  set one [catch {vacap::cmd_miller -out [file join $dir miller.csv] $dir} m1]
  write_case $dir run.tcl "[dict create cell ${prefix}nand4b_2 corner {name nokit_25C} kind plain vdd 1.80]\n"
  set two [catch {vacap::cmd_miller -out [file join $dir miller.csv] $dir} m2]
  list $one $m1 $two $m2
} -match glob -result {1 {miller: */run.tcl is garbled: netlist kind layout is neither plain nor extracted} 1 {miller: */run.tcl: config: no corner nokit_25C *}}

test miller-command-md-needs-run {a report without -run names no run, and is refused} -body {
  vacap::cmd_miller -out /dev/null -md /dev/null build/tests
} -returnCodes error -result {miller: -md needs -run TEXT, the run the report names}

################################################################
# The generated lines of the report.

test miller-fixed {a Miller part rounds without a negative zero} -body {
  list [vacap::miller::fixed %.2f -0.001] [vacap::miller::fixed %.4f -0.00001] [vacap::miller::fixed %.4f -0.00012]
} -result {0.00 0.0000 -0.0001}

test miller-median {the median of an odd and of an even count, in any order} -body {
  list [vacap::miller::median {3 1 2}] [vacap::miller::median {4 1 3 2}] [vacap::miller::median {}]
} -result {2 2.5 NOT_MEASURED}

test miller-movement {the hot and cold corners against tt: median difference and ratio, computed from the rows} -body {
  set rows {}
  foreach {pin tt hot cold} {A 1.0 1.5 0.5 B 2.0 2.0 1.0 C -0.5 -0.25 -1.0} {
    foreach {corner m} [list tt_025C_1v80 $tt ss_125C_1v60 $hot ss_n40C_1v60 $cold] {
      lappend rows [list c $pin rise $corner plain 4 - - 3 - $m 10.00 PASS PASS deck]
    }
  }
  lrange [vacap::miller::movement_lines $rows] 2 4
} -result {{- plain, ss_125C_1v60 against tt_025C_1v80: median difference +0.25 fF over 3 rows; median ratio 1.250 over the 2 rows with a positive part at tt_025C_1v80.} {- plain, ss_100C_1v60 against tt_025C_1v80: NOT_MEASURED (no row of plain measured at both corners).} {- plain, ss_n40C_1v60 against tt_025C_1v80: median difference -0.5 fF over 3 rows; median ratio 0.500 over the 2 rows with a positive part at tt_025C_1v80.}}

cleanupTests
