# The driver-off proof (vacap: architecture, section 6; design review L1).
#
# A three-state output's own capacitance, and that of each pin of its
# function, are measured with the driver off and the output held by an
# ideal source. Each such run prints the lowest and highest level of every
# pin of the output's three_state function, and the holding source's
# current at the start and the end of the run; a twin run with the driver
# on prints the same current. A run counts only when
#   - every pin of the three_state function sat at one rail (within 10 % of
#     the supply) for the whole run, and at those levels the shipped
#     three_state function is true (the output is off);
#   - the holding source's current stayed below `bound` at both ends;
#   - its driver-on twin exceeded `bound` at one end or the other, so that
#     the bound lies between the two in this very run.
# The pins that must be driver off are derived from the shipped Liberty's
# function and three_state, not from the run's own arcs; a pin that has
# no driver-off run on an edge fails. A run of a pin of the function counts
# as driver off when it holds the output (held:OUT:LEVEL); its runs with
# the output free are the Miller report's. A miss is FAIL, never
# NOT_MEASURED.

namespace eval vacap::driver_off {
  # Between the currents that bound it, measured in run T1 of
  # reports/run-three-state.md over both netlist kinds and the three
  # corners: driver off, at most 3.43 uA (ss_125C_1v60 extracted; a pfet of
  # the output stage, turned on by A, empties the floating node between it
  # and the off header into the held output and ends in its subthreshold
  # tail); driver on, at least 232 uA (ss_100C_1v60 extracted, the pull-up
  # against Z held at 0). 30 uA lies near their geometric mean, a factor of
  # about 8 from each.
  variable bound 3e-5
  # A pin sits at a rail when it stays within this share of the supply.
  variable rail_share 0.1
}

# The level (0 or 1) of a pin that stayed at one rail, or "" where it did
# not: lo and hi are its lowest and highest voltage over the run.
proc vacap::driver_off::rail_level { lo hi vdd } {
  variable rail_share
  set margin [expr {$rail_share * $vdd}]
  if { $hi <= $margin && $lo >= -$margin } {
    return 0
  }
  if { $lo >= $vdd - $margin && $hi <= $vdd + $margin } {
    return 1
  }
  return ""
}

# The shipped three-state outputs of a cell group: out -> {function
# three_state}.
proc vacap::driver_off::shipped_outputs { cell_group } {
  set outs [dict create]
  foreach pin [vacap::liberty::cell_pins $cell_group] {
    if { [dict get $pin direction] eq "output" && [dict exists $pin three_state] } {
      dict set outs [dict get $pin name] [list [dict get $pin function] [dict get $pin three_state]]
    }
  }
  return $outs
}

# The pins that must be measured driver off, with the output each needs
# off: each pin of the function that is no pin of three_state, and the
# output itself.
proc vacap::driver_off::pins_off { outs } {
  set pins [dict create]
  dict for {out pair} $outs {
    lassign $pair function three_state
    set enables [vacap::func::vars [vacap::func::parse $three_state]]
    foreach pin [vacap::func::vars [vacap::func::parse $function]] {
      if { $pin ni $enables } {
        dict set pins $pin $out
      }
    }
    dict set pins $out $out
  }
  return $pins
}

# The verdict of one run: "" when it counts, else the reason. tail is the
# capacitance key without "cap/".
proc vacap::driver_off::judge_run { log tail out three_state vdd } {
  variable bound
  set ast [vacap::func::parse $three_state]
  set env [dict create]
  foreach pin [vacap::func::vars $ast] {
    set lo [vacap::ngspice_log::value $log off/$tail/level/$pin/min]
    set hi [vacap::ngspice_log::value $log off/$tail/level/$pin/max]
    if { $lo eq "NOT_MEASURED" || $hi eq "NOT_MEASURED" } {
      return "the level of $pin is not in the log"
    }
    set level [rail_level $lo $hi $vdd]
    if { $level eq "" } {
      return "$pin moved between [vacap::fmt $lo] and [vacap::fmt $hi] V, off its rails"
    }
    dict set env $pin $level
  }
  if { ![vacap::func::evaluate $ast $env] } {
    set levels {}
    dict for {pin level} $env {
      lappend levels "$pin at [expr {$level ? $vdd : 0}] V"
    }
    return "the driver is on: [join $levels {, }], and three_state ($three_state) is then 0"
  }
  set off [end_current $log off/$tail/current/$out]
  if { $off eq "NOT_MEASURED" } {
    return "the current of the source that holds $out is not in the log"
  }
  if { $off >= $bound } {
    return "the source that holds $out carries [format %.3g $off] A, not below the bound [format %.3g $bound] A"
  }
  set on [end_current $log on/$tail/current/$out]
  if { $on eq "NOT_MEASURED" } {
    return "the driver-on twin's current is not in the log"
  }
  if { $on <= $bound } {
    return "the driver-on twin carries only [format %.3g $on] A, not above the bound [format %.3g $bound] A"
  }
  return ""
}

# The larger current at the two ends of a run, or NOT_MEASURED.
proc vacap::driver_off::end_current { log prefix } {
  set start [vacap::ngspice_log::value $log $prefix/start]
  set end [vacap::ngspice_log::value $log $prefix/end]
  if { $start eq "NOT_MEASURED" || $end eq "NOT_MEASURED" } {
    return NOT_MEASURED
  }
  return [expr {max(abs($start), abs($end))}]
}

# The proof of one run folder's log. outs from shipped_outputs. Returns a
# dict: failures (list of "PIN KEY: reason"), runs (counted), off_max,
# on_min (A, or "" where there was no run).
proc vacap::driver_off::prove { log outs vdd } {
  set failures {}
  set runs 0
  set off_max ""
  set on_min ""
  dict for {pin out} [pins_off $outs] {
    set three_state [lindex [dict get $outs $out] 1]
    foreach edge {rise fall} {
      set keys [lsort [dict keys $log cap/$pin/$edge/*]]
      if { $pin ne $out } {
        # A pin of the function: its runs with the output held. Its runs
        # with the driver on and the output free are the Miller report's
        # (miller.tcl), never written.
        set keys [lsearch -all -inline -glob $keys "*/held:$out:*"]
      }
      if { [llength $keys] == 0 } {
        lappend failures "pin $pin, $edge edge: no driver-off capacitance run"
        continue
      }
      foreach key $keys {
        set tail [string range $key 4 end]
        set why [judge_run $log $tail $out $three_state $vdd]
        if { $why ne "" } {
          lappend failures "pin $pin, $key: $why"
          continue
        }
        incr runs
        set off [end_current $log off/$tail/current/$out]
        set on [end_current $log on/$tail/current/$out]
        set off_max [expr {$off_max eq "" ? $off : max($off_max, $off)}]
        set on_min [expr {$on_min eq "" ? $on : min($on_min, $on)}]
      }
    }
  }
  return [dict create failures $failures runs $runs off_max $off_max on_min $on_min]
}

################################################################
# vacap driver-off DIR: the proof of one run; DIR/driver_off.tcl records it.

vacap::define_cmd_args "driver-off" {DIR}

proc vacap::cmd_driver_off { args } {
  check_argc "driver-off" $args 1 1
  set dir [lindex $args 0]
  set run [deck::read_run $dir]
  set cell [dict get $run cell]
  set what "driver-off proof, $cell at [dict get $run corner name], [dict get $run kind]"
  set log [ngspice_log::read [file join $dir vacap.log]]
  set path [config::kit_file lib [dict get [config::corner tt_025C_1v80] shipped]]
  set outs [driver_off::shipped_outputs [dict get [liberty::read_cells $path [list $cell]] $cell]]
  file delete [file join $dir driver_off.tcl]
  if { [dict size $outs] == 0 } {
    puts "vacap: $what: no three-state output, nothing to prove"
    write_text [file join $dir driver_off.tcl] "# Written by vacap driver-off (lib/vacap/driver_off.tcl).\nverdict PASS runs 0 note {no three-state output}\n"
    return
  }
  set result [driver_off::prove $log $outs [dict get $run vdd]]
  set failures [dict get $result failures]
  if { [llength $failures] > 0 } {
    error "vacap: $what: FAIL\n  [join $failures "\n  "]"
  }
  set line [format "%d runs; driver off at most %.3g A, driver on at least %.3g A; bound %.3g A" \
              [dict get $result runs] [dict get $result off_max] [dict get $result on_min] \
              $driver_off::bound]
  puts "vacap: $what: PASS, $line"
  write_text [file join $dir driver_off.tcl] "# Written by vacap driver-off (lib/vacap/driver_off.tcl).\nverdict PASS [dict remove $result failures] bound $driver_off::bound\n"
}
