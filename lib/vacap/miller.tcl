# The Miller part of an input pin's capacitance

namespace eval vacap::miller {
  # An output holds its rail when its lowest and highest voltage stay
  # within this share of the supply of the rail.
  variable rail_share 0.1
  # The clamped-run proof: the current of the source that clamps an output
  # must exceed this bound, at the start or at the end of the run. An open
  # clamp (the deck's switch at 1e12 ohm), like a floating output, carries
  # at most vdd / 1e12 A, 1.8 pA at 1.80 V. Run N1 of
  # reports/run-miller.md measured 60.1 uA at the least over 168 clamped
  # runs (xnor3_1 at ss_125C_1v60 extracted, at the end, the driver against
  # the clamp), and at most 20 pA at the start, where the driver agrees
  # with it. 1 uA lies 60 times below the first.
  variable clamp_bound 1e-6
  # The corners of the report's generated lines, each against the base:
  # the hot corners first, then the cold one.
  variable base_corner tt_025C_1v80
  variable compared_corners {ss_125C_1v60 ss_100C_1v60 ss_n40C_1v60}
  variable kinds {plain extracted}
  variable columns {cell pin edge corner netlist C_switch_fF switch_state
    switch_out_window_V C_held_fF held_state miller_fF miller_pct
    switch_proof held_proof deck}
}

################################################################
# The shipped functions.

# A cell group of the shipped Liberty as a dict: inputs (Liberty order) and
# outputs, out -> {function AST three_state TEXT off AST}; three_state and
# off are "" where the output is not three-state.
proc vacap::miller::shipped_cell { group } {
  lassign [vacap::liberty::cell_logic $group miller] inputs functions three_states
  set outputs [dict create]
  dict for {name function} $functions {
    set text [expr {[dict exists $three_states $name] ? [dict get $three_states $name] : ""}]
    dict set outputs $name [dict create function [vacap::func::parse $function] three_state $text \
                              off [expr {$text eq "" ? "" : [vacap::func::parse $text]}]]
  }
  return [dict create inputs $inputs outputs $outputs]
}

# cell -> shipped_cell of each named cell, from the kit's tt_025C_1v80
# Liberty (read once).
proc vacap::miller::shipped_cells { cells } {
  set path [vacap::config::kit_file lib [dict get [vacap::config::corner tt_025C_1v80] shipped]]
  set result [dict create]
  dict for {cell group} [vacap::liberty::read_cells $path $cells] {
    dict set result $cell [shipped_cell $group]
  }
  return $result
}

# Whether out drives with pin at either level in side state env: "on" at
# both, "off" at both, "toggles" where pin turns it on and off. An output
# that is not three-state is always on.
proc vacap::miller::drive { cell_fn out pin env } {
  set off [dict get $cell_fn outputs $out off]
  if { $off eq "" } {
    return on
  }
  set at0 [vacap::func::evaluate $off [dict replace $env $pin 0]]
  set at1 [vacap::func::evaluate $off [dict replace $env $pin 1]]
  if { $at0 != $at1 } {
    return toggles
  }
  return [expr {$at0 ? "off" : "on"}]
}

# The outputs that switch with pin in side state env: Boolean difference 1
# and on at both levels of the pin.
proc vacap::miller::switching { cell_fn pin env } {
  set outs {}
  dict for {out entry} [dict get $cell_fn outputs] {
    if { [drive $cell_fn $out $pin $env] eq "on"
         && [vacap::func::difference [dict get $entry function] $pin $env] } {
      lappend outs $out
    }
  }
  return $outs
}

# The three-state outputs that pin turns on and off in side state env.
proc vacap::miller::toggled { cell_fn pin env } {
  set outs {}
  foreach out [dict keys [dict get $cell_fn outputs]] {
    if { [drive $cell_fn $out $pin $env] eq "toggles" } {
      lappend outs $out
    }
  }
  return $outs
}

# The value (0 or 1) of out with pin at level in side state env.
proc vacap::miller::value { cell_fn out pin env level } {
  return [vacap::func::evaluate [dict get $cell_fn outputs $out function] [dict replace $env $pin $level]]
}

# The pin's start and end levels on an edge.
proc vacap::miller::edge_levels { edge } {
  return [expr {$edge eq "rise" ? {0 1} : {1 0}}]
}

# Every side state of pin (each assignment of the other inputs) as labels.
proc vacap::miller::side_states { cell_fn pin } {
  set side [lsearch -all -inline -not -exact [dict get $cell_fn inputs] $pin]
  set labels {}
  foreach state [vacap::arcs::all_states $side] {
    lappend labels [vacap::arcs::state_label $state]
  }
  return $labels
}

# The side states of pin in which an output switches: where the pin needs
# a Miller-on run that passed its proof.
proc vacap::miller::sensitising { cell_fn pin } {
  set labels {}
  foreach label [side_states $cell_fn $pin] {
    if { [llength [switching $cell_fn $pin [vacap::arcs::state_from_label $label]]] > 0 } {
      lappend labels $label
    }
  }
  return $labels
}

################################################################
# A capacitance run: its key, its class and its proof.
#
# Each capacitance run of a pin is classified from the functions of the
# shipped tt_025C_1v80 Liberty, never from the run's own arcs: with the
# pin's side state as env, an output switches when its Boolean difference
# in the pin is 1 and, where it is three-state, it is on at both levels of
# the pin. A run is
#   enable   the pin turns a three-state output on and off: no Miller row;
#   clamped  an output is held at its starting rail by an ideal source for
#            the whole run ("output clamped");
#   held     a three-state output is off and held at a rail ("driver off,
#            OUT held");
#   on       some output switches (Miller on);
#   off      no output switches and every output is free (Miller off).
# For each cell, pin, edge, corner and netlist kind, C_switch is the
# largest over the Miller-on runs; C_held the largest over the Miller-off
# runs, else over the clamped runs, else over the driver-off runs. The
# Miller part is C_switch - C_held, in fF and as a share of C_switch. An
# empty maximum is NOT_MEASURED, never 0.
#
# Each run carries a proof read from its log figures (`vacap: KEY = VALUE`):
#   on       each switching output crossed its 50 % level in the direction
#            the function gives from the pin's start level to its end level;
#   off      each output stayed within rail_share of the supply of its rail
#            (min and max), and the run lasted at least as long as the pin's
#            slowest Miller-on run, so that it saw as much time;
#   clamped  each clamp source carried more than clamp_bound at the start or
#            the end, at the output's starting rail; any free output held;
#   held     the held output is off in that state, and the run folder's
#            driver-off proof (driver_off.tcl) reads PASS.
# A missing, NOT_MEASURED or garbled figure fails the proof, never passes
# or skips it. `vacap miller` exits non-zero when any proof fails, when a
# side state of a pin has no run on an edge, or when a pin whose Boolean
# difference is non-zero for an enabled output lacks, on either edge, a
# Miller-on run that passed its proof; it writes the CSV first.

# The holds of a run as {kind out level} triples: held, start or clamp.
proc vacap::miller::holds { hold } {
  set result {}
  if { $hold eq "" } {
    return $result
  }
  foreach part [split $hold ,] {
    if { ![regexp {^(held|start|clamp):([A-Za-z_][A-Za-z0-9_]*):([01])$} $part -> kind out level] } {
      error "bad hold '$hold'"
    }
    lappend result [list $kind $out $level]
  }
  return $result
}

# A capacitance key cap/PIN/EDGE/STATE[/HOLD] as a dict: key, tail (the
# key without cap/), pin, edge, state, hold, env, holds. A key that does
# not parse is an error with the reason.
proc vacap::miller::parse_key { key } {
  set parts [split $key /]
  if { [lindex $parts 0] ne "cap" || [llength $parts] ni {4 5} } {
    error "not cap/PIN/EDGE/STATE or cap/PIN/EDGE/STATE/HOLD"
  }
  lassign $parts - pin edge state hold
  if { $edge ni {rise fall} } {
    error "edge $edge is neither rise nor fall"
  }
  if { [catch {vacap::arcs::state_from_label $state} env] } {
    error "bad side state '$state'"
  }
  return [dict create key $key tail [string range $key 4 end] pin $pin edge $edge \
            state $state hold $hold env $env holds [holds $hold]]
}

# The class of a parsed run (on, off, clamped, held, enable), or an error
# with the reason where it fits none.
proc vacap::miller::classify { cell_fn run } {
  set pin [dict get $run pin]
  set env [dict get $run env]
  if { [llength [toggled $cell_fn $pin $env]] > 0 } {
    return enable
  }
  set kinds [lsort -unique [lmap h [dict get $run holds] {lindex $h 0}]]
  foreach h [dict get $run holds] {
    if { ![dict exists $cell_fn outputs [lindex $h 1]] } {
      error "hold [join $h :] names [lindex $h 1], which is no output"
    }
  }
  switch -- [join $kinds ,] {
    "" {
      return [expr {[llength [switching $cell_fn $pin $env]] > 0 ? "on" : "off"}]
    }
    clamp {
      return clamped
    }
    held {
      return held
    }
  }
  error "hold [dict get $run hold] is neither clamp: nor held: alone, and the pin enables no output"
}

# A figure of the log: its number, or "" where it is missing, NOT_MEASURED
# or not a finite number.
proc vacap::miller::figure { log key } {
  set v [vacap::ngspice_log::value $log $key]
  if { ![string is double -strict $v] || [regexp -nocase {nan|inf} $v] } {
    return ""
  }
  return $v
}

# The figures of a free output in a run, as a dict start window min max
# end; an error naming the first key that is missing or garbled.
proc vacap::miller::out_figures { log tail out } {
  set figures [dict create]
  foreach name {start window min max end} {
    set key out/$tail/$out/$name
    set v [figure $log $key]
    if { $v eq "" } {
      error "no figure $key ([vacap::ngspice_log::value $log $key])"
    }
    dict set figures $name $v
  }
  return $figures
}

proc vacap::miller::volts { v } {
  return "[format %.4g $v] V"
}

# The outputs of a run that no source holds.
proc vacap::miller::free_outputs { cell_fn run } {
  set holding [lmap h [dict get $run holds] {lindex $h 1}]
  set outs {}
  foreach out [dict keys [dict get $cell_fn outputs]] {
    if { $out ni $holding } {
      lappend outs $out
    }
  }
  return $outs
}

# Each free output that does not switch stayed at its rail for the whole
# run; an output that is off has no rail. Returns "" or the reason.
proc vacap::miller::prove_rails { cell_fn run log vdd outs } {
  variable rail_share
  set pin [dict get $run pin]
  set env [dict get $run env]
  set start [lindex [edge_levels [dict get $run edge]] 0]
  set margin [expr {$rail_share * $vdd}]
  foreach out $outs {
    switch -- [drive $cell_fn $out $pin $env] {
      off { return "$out is off and free: it has no rail to hold" }
      toggles { return "the pin turns $out on and off" }
    }
    if { [vacap::func::difference [dict get $cell_fn outputs $out function] $pin $env] } {
      return "$out switches with $pin in this state: the run holds no value"
    }
    if { [catch {out_figures $log [dict get $run tail] $out} f] } {
      return $f
    }
    set rail [expr {[value $cell_fn $out $pin $env $start] * $vdd}]
    set lo [dict get $f min]
    set hi [dict get $f max]
    if { abs($lo - $rail) > $margin || abs($hi - $rail) > $margin } {
      return "$out moved between [volts $lo] and [volts $hi], off its rail [volts $rail] by more than [format %g [expr {100 * $rail_share}]] % of [volts $vdd]"
    }
  }
  return ""
}

# Each switching output crossed its 50 % level in the intended direction.
proc vacap::miller::prove_on { cell_fn run log vdd } {
  set pin [dict get $run pin]
  set env [dict get $run env]
  lassign [edge_levels [dict get $run edge]] from to
  set half [expr {$vdd / 2.0}]
  foreach out [free_outputs $cell_fn $run] {
    if { [catch {out_figures $log [dict get $run tail] $out} f] } {
      return $f
    }
    if { $out ni [dict get $run switching] } {
      continue
    }
    set start [dict get $f start]
    if { [value $cell_fn $out $pin $env $to] } {
      if { !($start < $half && [dict get $f max] >= $half) } {
        return "$out should rise through [volts $half]: it started at [volts $start] and reached at most [volts [dict get $f max]]"
      }
    } elseif { !($start > $half && [dict get $f min] <= $half) } {
      return "$out should fall through [volts $half]: it started at [volts $start] and reached at least [volts [dict get $f min]]"
    }
  }
  return ""
}

# Every output is free and held its rail; the run lasted at least as long
# as the pin's slowest Miller-on run (slowest: its tstop, or "" where the
# pin has none).
proc vacap::miller::prove_off { cell_fn run log vdd tstop slowest } {
  set why [prove_rails $cell_fn $run $log $vdd [free_outputs $cell_fn $run]]
  if { $why ne "" } {
    return $why
  }
  if { $slowest ne "" && $tstop < $slowest } {
    return "the run stops at [format %.4g [expr {$tstop * 1e12}]] ps, before the pin's slowest Miller-on run ([format %.4g [expr {$slowest * 1e12}]] ps)"
  }
  return ""
}

# Each clamp source carried more than clamp_bound, at the output's starting
# rail; each free output held its rail.
proc vacap::miller::prove_clamped { cell_fn run log vdd } {
  variable clamp_bound
  set pin [dict get $run pin]
  set env [dict get $run env]
  set start [lindex [edge_levels [dict get $run edge]] 0]
  foreach h [dict get $run holds] {
    lassign $h - out level
    set rail [value $cell_fn $out $pin $env $start]
    if { $level != $rail } {
      return "$out is clamped at $level, not at its starting rail $rail"
    }
    set currents {}
    foreach end {start end} {
      set key clamp/[dict get $run tail]/$out/current/$end
      set v [figure $log $key]
      if { $v eq "" } {
        return "no figure $key ([vacap::ngspice_log::value $log $key])"
      }
      lappend currents [expr {abs($v)}]
    }
    set i [tcl::mathfunc::max {*}$currents]
    if { !($i > $clamp_bound) } {
      return "the source that clamps $out carries at most [format %.3g $i] A, not above the bound [format %.3g $clamp_bound] A: the clamp is open"
    }
  }
  return [prove_rails $cell_fn $run $log $vdd [free_outputs $cell_fn $run]]
}

# Each held output is off in this state, and the driver-off proof of the
# run folder passed (record: {verdict TEXT} or {missing REASON}); each
# free output held its rail.
proc vacap::miller::prove_held { cell_fn run log vdd record } {
  foreach h [dict get $run holds] {
    set out [lindex $h 1]
    set d [drive $cell_fn $out [dict get $run pin] [dict get $run env]]
    if { $d ne "off" } {
      return "$out is held, but the shipped three_state of $out leaves it [expr {$d eq "on" ? "on" : "toggling"}] in this state"
    }
  }
  if { [dict exists $record missing] } {
    return "driver-off proof: [dict get $record missing]"
  }
  if { [dict get $record verdict] ne "PASS" } {
    return "driver-off proof: verdict [dict get $record verdict]"
  }
  return [prove_rails $cell_fn $run $log $vdd [free_outputs $cell_fn $run]]
}

# The driver-off record of a run folder: {verdict V} from DIR/driver_off.tcl,
# or {missing REASON}.
proc vacap::miller::read_driver_off { dir } {
  set path [file join $dir driver_off.tcl]
  if { ![file readable $path] } {
    return [dict create missing "no record $path"]
  }
  set text [vacap::read_text $path]
  regsub -all -line {^#.*$} $text "" text
  if { [catch {dict get [string trim $text] verdict} verdict] } {
    return [dict create missing "$path is garbled: no verdict"]
  }
  return [dict create verdict $verdict]
}

################################################################
# The runs of one folder.

# Every capacitance run of an input pin in a log, parsed, classified and
# proven. Returns a dict: runs (list of run dicts with class, switching,
# cap (F or ""), tstop, why), problems (keys that fit no class:
# "KEY: reason"), skipped (runs of outputs: no Miller row).
proc vacap::miller::runs_of { cell_fn log vdd record } {
  set runs {}
  set problems {}
  set skipped 0
  foreach key [lsort [dict keys [dict filter $log key cap/*]]] {
    if { [catch {parse_key $key} run] } {
      lappend problems "$key: $run"
      continue
    }
    set pin [dict get $run pin]
    if { [dict exists $cell_fn outputs $pin] } {
      incr skipped
      continue
    }
    if { $pin ni [dict get $cell_fn inputs] } {
      lappend problems "$key: $pin is no pin of the shipped cell"
      continue
    }
    if { [dict get $run state] ni [side_states $cell_fn $pin] } {
      lappend problems "$key: [dict get $run state] is no side state of $pin (each other input once, in Liberty order: [join [lsearch -all -inline -not -exact [dict get $cell_fn inputs] $pin] {, }])"
      continue
    }
    if { [catch {classify $cell_fn $run} class] } {
      lappend problems "$key: $class"
      continue
    }
    dict set run class $class
    dict set run switching [switching $cell_fn $pin [dict get $run env]]
    dict set run cap [figure $log $key]
    dict set run tstop [figure $log tstop/[dict get $run tail]]
    lappend runs $run
  }
  # The slowest Miller-on run of each pin bounds its Miller-off runs.
  set slowest [dict create]
  foreach run $runs {
    if { [dict get $run class] eq "on" && [dict get $run tstop] ne "" } {
      set pin [dict get $run pin]
      set t [dict get $run tstop]
      if { ![dict exists $slowest $pin] || $t > [dict get $slowest $pin] } {
        dict set slowest $pin $t
      }
    }
  }
  set proven {}
  foreach run $runs {
    dict set run why [prove_run $cell_fn $run $log $vdd $record \
                        [expr {[dict exists $slowest [dict get $run pin]] ? [dict get $slowest [dict get $run pin]] : ""}]]
    lappend proven $run
  }
  return [dict create runs $proven problems $problems skipped $skipped]
}

# The proof of one run: "" where it passed, else the reason; enable runs
# carry none.
proc vacap::miller::prove_run { cell_fn run log vdd record slowest } {
  set class [dict get $run class]
  if { $class eq "enable" } {
    return ""
  }
  if { [dict get $run cap] eq "" } {
    return "no capacitance figure ([vacap::ngspice_log::value $log [dict get $run key]])"
  }
  set tstop [dict get $run tstop]
  if { $tstop eq "" } {
    return "no figure tstop/[dict get $run tail] ([vacap::ngspice_log::value $log tstop/[dict get $run tail]])"
  }
  switch -- $class {
    on { return [prove_on $cell_fn $run $log $vdd] }
    off { return [prove_off $cell_fn $run $log $vdd $tstop $slowest] }
    clamped { return [prove_clamped $cell_fn $run $log $vdd] }
    held { return [prove_held $cell_fn $run $log $vdd $record] }
  }
  error "miller: no proof of class $class"
}

################################################################
# Rows: one a pin and edge of a run folder.

# The largest capacitance over runs, as {cap run}; {NOT_MEASURED ""} where
# there is no run or one run has no figure (its maximum is then unknown).
proc vacap::miller::largest { runs } {
  set best NOT_MEASURED
  set best_run ""
  foreach run $runs {
    set c [dict get $run cap]
    if { $c eq "" } {
      return [list NOT_MEASURED ""]
    }
    if { $best eq "NOT_MEASURED" || $c > $best } {
      set best $c
      set best_run $run
    }
  }
  return [list $best $best_run]
}

# The side state of a run as the report shows it: STATE, or STATE/HOLD.
proc vacap::miller::run_label { run } {
  set label [dict get $run state]
  if { [dict get $run hold] ne "" } {
    append label /[dict get $run hold]
  }
  return $label
}

# The verdict of a list of runs: PASS, or FAIL with each failed run's key
# and reason.
proc vacap::miller::verdict { runs } {
  set fails {}
  foreach run $runs {
    if { [dict get $run why] ne "" } {
      lappend fails "[dict get $run tail]: [dict get $run why]"
    }
  }
  if { [llength $fails] == 0 } {
    return PASS
  }
  return "FAIL: [join $fails {; }]"
}

# The switching outputs' voltage at the close of the charge window in run:
# a number where one output switches, OUT=V;OUT=V where several do.
proc vacap::miller::window_volts { log run } {
  if { $run eq "" } {
    return NOT_MEASURED
  }
  set parts {}
  foreach out [dict get $run switching] {
    set v [figure $log out/[dict get $run tail]/$out/window]
    lappend parts [list $out [expr {$v eq "" ? "NOT_MEASURED" : [format %.4g $v]}]]
  }
  if { [llength $parts] == 1 } {
    return [lindex $parts 0 1]
  }
  return [join [lmap p $parts {join $p =}] {;}]
}

# A signed figure with fixed decimals, no negative zero.
proc vacap::miller::fixed { spec x } {
  set text [format $spec $x]
  if { [regexp {^-0\.0*$} $text] } {
    return [string range $text 1 end]
  }
  return $text
}

proc vacap::miller::fF { farad } {
  if { $farad eq "NOT_MEASURED" } {
    return $farad
  }
  return [format %.4g [expr {$farad * 1e15}]]
}

# The row of one pin and edge. facts: cell corner kind deck; runs: the
# pin's runs on that edge.
proc vacap::miller::row { cell_fn facts log pin edge runs } {
  set by [dict create on {} off {} clamped {} held {} enable {}]
  foreach run $runs {
    dict lappend by [dict get $run class] $run
  }
  lassign [largest [dict get $by on]] c_switch switch_run
  set switch_state [expr {$switch_run eq "" ? "NOT_MEASURED" : [run_label $switch_run]}]
  # C_held: Miller off, else output clamped, else driver off.
  set c_held NOT_MEASURED
  set held_state NOT_MEASURED
  foreach class {off clamped held} {
    if { [llength [dict get $by $class]] == 0 } {
      continue
    }
    lassign [largest [dict get $by $class]] c_held held_run
    if { $held_run ne "" } {
      set held_state [run_label $held_run]
      switch -- $class {
        clamped { append held_state " (output clamped)" }
        held {
          set outs [lmap h [dict get $held_run holds] {lindex $h 1}]
          append held_state " (driver off, [join $outs {, }] held)"
        }
      }
    }
    break
  }
  if { $c_switch eq "NOT_MEASURED" || $c_held eq "NOT_MEASURED" } {
    set miller NOT_MEASURED
    set pct NOT_MEASURED
  } else {
    set miller [fixed %.4f [expr {($c_switch - $c_held) * 1e15}]]
    set pct [fixed %.2f [expr {100.0 * ($c_switch - $c_held) / $c_switch}]]
  }
  set switch_proof [verdict [dict get $by on]]
  if { [llength [dict get $by on]] == 0 } {
    set switch_proof [no_switch_reason $cell_fn $pin [dict get $by enable]]
  }
  set held_runs [concat [dict get $by off] [dict get $by clamped] [dict get $by held]]
  set held_proof [verdict $held_runs]
  if { [llength $held_runs] == 0 } {
    set held_proof "NOT_MEASURED: no Miller-off, clamped or driver-off run"
  }
  return [list [dict get $facts cell] $pin $edge [dict get $facts corner] [dict get $facts kind] \
            [fF $c_switch] $switch_state [window_volts $log $switch_run] \
            [fF $c_held] $held_state $miller $pct $switch_proof $held_proof [dict get $facts deck]]
}

# Why a row has no Miller-on run: FAIL where the function switches an
# output with the pin, else NOT_MEASURED and the reason.
proc vacap::miller::no_switch_reason { cell_fn pin enable_runs } {
  set states [sensitising $cell_fn $pin]
  if { [llength $states] > 0 } {
    return "FAIL: no Miller-on run; the shipped function switches an output with $pin in [join $states { and }]"
  }
  if { [llength $enable_runs] > 0 } {
    set outs [lsort -unique [concat {*}[lmap run $enable_runs {
      toggled $cell_fn $pin [dict get $run env]}]]]
    set texts [lmap out $outs {string cat "$out (three_state [dict get $cell_fn outputs $out three_state])"}]
    return "NOT_MEASURED: $pin enables [join $texts {, }]: its runs are enable runs, not Miller runs"
  }
  return "NOT_MEASURED: no side state switches an output with $pin"
}

# The failures of one run folder, each naming the cell, corner, kind and
# pin: keys that fit no class, failed proofs, side states with no run on an
# edge, and pins whose difference is non-zero with no passing Miller-on run
# on an edge.
proc vacap::miller::failures { cell_fn facts result } {
  set where "[dict get $facts cell] at [dict get $facts corner], [dict get $facts kind]"
  set fails {}
  foreach problem [dict get $result problems] {
    lappend fails "$where: $problem"
  }
  foreach run [dict get $result runs] {
    if { [dict get $run why] ne "" } {
      lappend fails "$where: pin [dict get $run pin], [dict get $run key] ([dict get $run class]): [dict get $run why]"
    }
  }
  foreach pin [dict get $cell_fn inputs] {
    set needs [sensitising $cell_fn $pin]
    foreach edge {rise fall} {
      set seen {}
      set passed 0
      foreach run [dict get $result runs] {
        if { [dict get $run pin] ne $pin || [dict get $run edge] ne $edge } {
          continue
        }
        lappend seen [dict get $run state]
        if { [dict get $run class] eq "on" && [dict get $run why] eq "" } {
          set passed 1
        }
      }
      foreach state [side_states $cell_fn $pin] {
        if { $state ni $seen } {
          lappend fails "$where: pin $pin, $edge edge: no run in side state $state"
        }
      }
      if { [llength $needs] > 0 && !$passed } {
        lappend fails "$where: pin $pin, $edge edge: no Miller-on run that passed its proof (the shipped function switches an output with $pin in [join $needs { and }])"
      }
    }
  }
  return $fails
}

################################################################
# Run folders.

# One run folder: facts (cell corner kind vdd deck dir), log and driver-off
# record. A missing or garbled run.tcl, vacap.log or deck is an error
# naming it: a check that can't run fails.
proc vacap::miller::read_folder { dir } {
  if { [catch {vacap::deck::read_run $dir} run] } {
    error "miller: $dir: no run.tcl ($run)"
  }
  if { [catch {dict size $run}] } {
    error "miller: [file join $dir run.tcl] is garbled, not a Tcl dict"
  }
  foreach key {cell corner kind vdd} {
    if { ![dict exists $run $key] } {
      error "miller: [file join $dir run.tcl] is garbled: no $key"
    }
  }
  if { [catch {dict get [dict get $run corner] name} corner] } {
    error "miller: [file join $dir run.tcl] is garbled: the corner has no name"
  }
  if { [catch {vacap::config::corner $corner} message] } {
    error "miller: [file join $dir run.tcl]: $message"
  }
  if { [dict get $run kind] ni $vacap::miller::kinds } {
    error "miller: [file join $dir run.tcl] is garbled: netlist kind [dict get $run kind] is neither [join $vacap::miller::kinds { nor }]"
  }
  set vdd [dict get $run vdd]
  if { ![string is double -strict $vdd] || $vdd <= 0 } {
    error "miller: [file join $dir run.tcl] is garbled: vdd $vdd"
  }
  set deck [file join $dir char.cir]
  if { ![file exists $deck] } {
    error "miller: no deck $deck"
  }
  set log [vacap::ngspice_log::read [file join $dir vacap.log]]
  set facts [dict create cell [dict get $run cell] corner $corner kind [dict get $run kind] \
               vdd $vdd deck [vacap::findings::relative $deck] dir $dir]
  return [dict create facts $facts log $log record [read_driver_off $dir]]
}

# Rows and failures of the folders: a dict rows, failures, runs (count of
# classified runs), skipped. Folders run by cell, kind and corner order.
proc vacap::miller::evaluate_folders { folders shipped } {
  variable kinds
  set corners [vacap::config::corner_names]
  set seen [dict create]
  set sorted [lsort -command [list vacap::miller::folder_order $corners] $folders]
  set rows {}
  set fails {}
  set count 0
  set skipped 0
  foreach folder $sorted {
    set facts [dict get $folder facts]
    set id [list [dict get $facts cell] [dict get $facts corner] [dict get $facts kind]]
    if { [dict exists $seen $id] } {
      error "miller: [join $id { }] twice: [dict get $seen $id] and [dict get $facts dir]"
    }
    dict set seen $id [dict get $facts dir]
    set cell_fn [dict get $shipped [dict get $facts cell]]
    set log [dict get $folder log]
    set result [runs_of $cell_fn $log [dict get $facts vdd] [dict get $folder record]]
    incr count [llength [dict get $result runs]]
    incr skipped [dict get $result skipped]
    foreach pin [dict get $cell_fn inputs] {
      foreach edge {rise fall} {
        set runs {}
        foreach run [dict get $result runs] {
          if { [dict get $run pin] eq $pin && [dict get $run edge] eq $edge } {
            lappend runs $run
          }
        }
        lappend rows [row $cell_fn $facts $log $pin $edge $runs]
      }
    }
    lappend fails {*}[failures $cell_fn $facts $result]
  }
  return [dict create rows $rows failures $fails runs $count skipped $skipped]
}

proc vacap::miller::folder_order { corners a b } {
  variable kinds
  set fa [dict get $a facts]
  set fb [dict get $b facts]
  set c [string compare [dict get $fa cell] [dict get $fb cell]]
  if { $c != 0 } {
    return $c
  }
  set c [expr {[lsearch -exact $kinds [dict get $fa kind]] - [lsearch -exact $kinds [dict get $fb kind]]}]
  if { $c != 0 } {
    return $c
  }
  return [expr {[lsearch -exact $corners [dict get $fa corner]] - [lsearch -exact $corners [dict get $fb corner]]}]
}

################################################################
# The CSV.

proc vacap::miller::csv_field { text } {
  if { [regexp {[,"\n]} $text] } {
    return "\"[string map {\" \"\"} $text]\""
  }
  return $text
}

proc vacap::miller::csv_text { rows folders } {
  variable columns
  set lines [list "# written by vacap miller (lib/vacap/miller.tcl) from run.tcl, vacap.log and driver_off.tcl of [llength $folders] run folders (each row's deck is in its folder) and the functions of the kit's [file tail [dict get [vacap::config::corner tt_025C_1v80] shipped]]; capacitance in fF, switch_out_window_V in V (OUT=V;OUT=V where several outputs switch)" \
                [join $columns ,]]
  foreach row $rows {
    lappend lines [join [lmap field $row {csv_field $field}] ,]
  }
  return "[join $lines \n]\n"
}

proc vacap::miller::column { name } {
  variable columns
  return [lsearch -exact $columns $name]
}

proc vacap::miller::field { row name } {
  return [lindex $row [column $name]]
}

# Counts of the proofs' verdicts (PASS, FAIL, NOT_MEASURED) of a column.
proc vacap::miller::count_verdicts { rows name } {
  set counts [dict create PASS 0 FAIL 0 NOT_MEASURED 0]
  foreach row $rows {
    dict incr counts [lindex [split [field $row $name] :] 0]
  }
  return $counts
}

proc vacap::miller::summary { rows } {
  set parts {}
  foreach name {switch_proof held_proof} {
    set counts [count_verdicts $rows $name]
    lappend parts "$name [join [lmap {v n} $counts {string cat "$v $n"}] {, }]"
  }
  set measured [llength [lsearch -all -not -exact [lmap row $rows {field $row miller_fF}] NOT_MEASURED]]
  lappend parts "Miller part measured on $measured of [llength $rows] rows"
  return [join $parts {; }]
}

################################################################
# The Markdown report.

proc vacap::miller::median { values } {
  set sorted [lsort -real $values]
  set n [llength $sorted]
  if { $n == 0 } {
    return NOT_MEASURED
  }
  if { $n % 2 } {
    return [lindex $sorted [expr {$n / 2}]]
  }
  return [expr {([lindex $sorted [expr {$n / 2 - 1}]] + [lindex $sorted [expr {$n / 2}]]) / 2.0}]
}

# The rows with a measured Miller part, keyed cell pin edge kind -> corner
# -> {fF pct}.
proc vacap::miller::measured_parts { rows } {
  set parts [dict create]
  foreach row $rows {
    set m [field $row miller_fF]
    if { $m eq "NOT_MEASURED" } {
      continue
    }
    set key [list [field $row cell] [field $row pin] [field $row edge] [field $row netlist]]
    dict set parts $key [field $row corner] [list $m [field $row miller_pct]]
  }
  return $parts
}

# The generated lines: where the Miller part is largest, in fF and as a
# share, and how it moves from the base corner to each compared corner,
# per netlist kind (median over rows measured at both corners).
proc vacap::miller::movement_lines { rows } {
  variable base_corner
  variable compared_corners
  variable kinds
  set lines {}
  set best_fF ""
  set best_pct ""
  foreach row $rows {
    if { [field $row miller_fF] eq "NOT_MEASURED" } {
      continue
    }
    if { $best_fF eq "" || [field $row miller_fF] > [field $best_fF miller_fF] } {
      set best_fF $row
    }
    if { $best_pct eq "" || [field $row miller_pct] > [field $best_pct miller_pct] } {
      set best_pct $row
    }
  }
  if { $best_fF eq "" } {
    lappend lines "- Largest Miller part: NOT_MEASURED (no row has both C_switch and C_held)."
  } else {
    foreach {what row} [list "in fF" $best_fF "as a share of C_switch" $best_pct] {
      lappend lines "- Largest Miller part $what: [vacap::config::short_name [field $row cell]] [field $row pin] [field $row edge], [field $row corner] [field $row netlist]: [field $row miller_fF] fF, [field $row miller_pct] % of C_switch [field $row C_switch_fF] fF."
    }
  }
  set parts [measured_parts $rows]
  foreach kind $kinds {
    foreach other_corner $compared_corners {
      set diffs {}
      set ratios {}
      dict for {key by_corner} $parts {
        if { [lindex $key 3] ne $kind || ![dict exists $by_corner $base_corner] || ![dict exists $by_corner $other_corner] } {
          continue
        }
        set base [lindex [dict get $by_corner $base_corner] 0]
        set part [lindex [dict get $by_corner $other_corner] 0]
        lappend diffs [expr {$part - $base}]
        if { $base > 0 } {
          lappend ratios [expr {double($part) / $base}]
        }
      }
      if { [llength $diffs] == 0 } {
        lappend lines "- $kind, $other_corner against $base_corner: NOT_MEASURED (no row of $kind measured at both corners)."
        continue
      }
      set ratio_text "ratio NOT_MEASURED (no row with a positive part at $base_corner)"
      if { [llength $ratios] > 0 } {
        set ratio_text "median ratio [format %.3f [median $ratios]] over the [llength $ratios] rows with a positive part at $base_corner"
      }
      lappend lines "- $kind, $other_corner against $base_corner: median difference [format %+.4g [median $diffs]] fF over [llength $diffs] rows; $ratio_text."
    }
  }
  return $lines
}

# A table cell: Miller part in fF (share), and the switching output's
# voltage at the close of the charge window.
proc vacap::miller::table_cell { row } {
  if { $row eq "" } {
    return "no run"
  }
  set m [field $row miller_fF]
  set text [expr {$m eq "NOT_MEASURED" ? "NOT_MEASURED" : "$m fF ([field $row miller_pct] %)"}]
  set w [field $row switch_out_window_V]
  if { $w ne "NOT_MEASURED" } {
    append text "; [string map {= " " ; ", "} $w] V"
  }
  foreach name {switch_proof held_proof} {
    if { [string match FAIL* [field $row $name]] } {
      append text "; $name FAIL"
    }
  }
  return $text
}

proc vacap::miller::md_text { rows fails folders run_text csv_path } {
  variable kinds
  set corners [vacap::config::corner_names]
  set lines [list "# Miller part of the input-pin capacitance" "" \
    "Run: $run_text. Written by vacap miller (lib/vacap/miller.tcl) from [llength $folders] run folders; every row, with both proofs and the deck, is in $csv_path." "" \
    "Verdict: [expr {[llength $fails] ? "FAIL, [llength $fails] failures (listed at the end)" : "PASS"}]; [summary $rows]." "" \
    "Rule (vacap: architecture, section 6, \"Miller part\"): C_switch is the largest capacitance over the side states in which an output switches with the pin (Miller on); C_held the largest over those in which every output holds (Miller off), else with each output clamped at its starting rail by an ideal source (output clamped), else with the driver off and the output held (driver off). Side states come from the shipped tt_025C_1v80 Liberty function, never from the run's arcs. Each cell of a table is C_switch - C_held in fF (its share of C_switch), then the switching output's voltage at the close of the charge window in the run that gave C_switch. NOT_MEASURED where either maximum is empty: never 0." "" \
    "Proofs: each Miller-on run's switching output crossed its 50 % level in the direction the function gives; each Miller-off run's outputs stayed within [format %g [expr {100 * $vacap::miller::rail_share}]] % of the supply of their rail and lasted as long as the pin's slowest Miller-on run; each clamp source carried more than [format %g $vacap::miller::clamp_bound] A; each driver-off run's folder holds a passed driver-off proof. A failed proof is marked in its table cell. What these proofs do not establish: that the charge window saw the output's whole swing (the voltage in each cell says how far it got), nor anything at a corner or netlist kind not in this run." "" \
    "## Where it is largest, and how it moves with the corner" ""]
  lappend lines {*}[movement_lines $rows] ""
  set by_cell [dict create]
  foreach row $rows {
    dict lappend by_cell [field $row cell] $row
  }
  dict for {cell cell_rows} $by_cell {
    lappend lines "## [vacap::config::short_name $cell]" ""
    foreach kind $kinds {
      set present {}
      foreach corner $corners {
        if { [llength [lsearch -all -exact [lmap r $cell_rows {string cat [field $r netlist]/[field $r corner]}] $kind/$corner]] > 0 } {
          lappend present $corner
        }
      }
      if { [llength $present] == 0 } {
        continue
      }
      lappend lines "$kind:" "" "| pin | edge | [join $present { | }] |" \
        "|---|---|[string repeat ---| [llength $present]]"
      set keys {}
      foreach r $cell_rows {
        if { [field $r netlist] eq $kind && [list [field $r pin] [field $r edge]] ni $keys } {
          lappend keys [list [field $r pin] [field $r edge]]
        }
      }
      foreach key $keys {
        set cells {}
        foreach corner $present {
          set hit ""
          foreach r $cell_rows {
            if { [field $r netlist] eq $kind && [field $r corner] eq $corner
                 && [list [field $r pin] [field $r edge]] eq $key } {
              set hit $r
            }
          }
          lappend cells [table_cell $hit]
        }
        lappend lines "| [join $key { | }] | [join $cells { | }] |"
      }
      lappend lines ""
    }
    set notes [held_notes $cell_rows]
    if { [llength $notes] > 0 } {
      lappend lines {*}$notes ""
    }
  }
  if { [llength $fails] > 0 } {
    lappend lines "## Failures" ""
    foreach f $fails {
      lappend lines "- $f"
    }
    lappend lines ""
  }
  return [join $lines \n]
}

# Generated notes of a cell: which rows take C_held from clamped or
# driver-off runs, and why a row has no Miller-on run.
proc vacap::miller::held_notes { cell_rows } {
  set notes [dict create]
  foreach r $cell_rows {
    set held [field $r held_state]
    set why ""
    if { [regexp {\((output clamped|driver off, [^)]*)\)$} $held -> what] } {
      set why "C_held is $what"
    }
    set sp [field $r switch_proof]
    if { [string match NOT_MEASURED:* $sp] } {
      set why [string trim [string range $sp 13 end]]
    }
    set which "[field $r pin] [field $r edge]"
    if { $why ne "" && !([dict exists $notes $why] && $which in [dict get $notes $why]) } {
      dict lappend notes $why $which
    }
  }
  set lines {}
  dict for {why which} $notes {
    lappend lines "- [join $which {, }]: $why."
  }
  return $lines
}

################################################################
# vacap miller [-out CSV] [-md MD] [-run TEXT] DIR ...

vacap::define_cmd_args "miller" {[-out miller.csv] [-md miller.md -run TEXT] DIR ...}

proc vacap::cmd_miller { args } {
  parse_key_args "miller" args keys {-out -md -run}
  check_argc "miller" $args 1 -1
  set out [expr {[dict exists $keys -out] ? [dict get $keys -out] : "build/reports/miller.csv"}]
  if { [dict exists $keys -md] && ![dict exists $keys -run] } {
    error "miller: -md needs -run TEXT, the run the report names"
  }
  set folders [lmap dir $args {miller::read_folder $dir}]
  set cells [lsort -unique [lmap f $folders {dict get $f facts cell}]]
  set result [miller::evaluate_folders $folders [miller::shipped_cells $cells]]
  set rows [dict get $result rows]
  set fails [dict get $result failures]
  write_text $out [miller::csv_text $rows $folders]
  if { [dict exists $keys -md] } {
    write_text [dict get $keys -md] \
      [miller::md_text $rows $fails $folders [dict get $keys -run] [findings::relative $out]]
  }
  puts "vacap miller: [llength $rows] rows of [dict get $result runs] runs in [llength $folders] folders to $out: [miller::summary $rows]"
  if { [llength $fails] > 0 } {
    error "vacap miller: FAIL\n  [join $fails "\n  "]"
  }
}
