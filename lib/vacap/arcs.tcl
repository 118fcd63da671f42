# Arcs and side states

namespace eval vacap::arcs {}

# A side state as a key: "B:1,C:0"; "-" where the pin has no side inputs.
proc vacap::arcs::state_label { state } {
  if { [dict size $state] == 0 } {
    return "-"
  }
  set parts {}
  dict for {pin level} $state {
    lappend parts $pin:$level
  }
  return [join $parts ,]
}

proc vacap::arcs::state_from_label { label } {
  set state [dict create]
  if { $label eq "-" } {
    return $state
  }
  foreach part [split $label ,] {
    if { ![regexp {^([A-Za-z_][A-Za-z0-9_]*):([01])$} $part -> pin level] } {
      error "arcs: bad side state '$label'"
    }
    dict set state $pin $level
  }
  return $state
}

# Every assignment of 0 and 1 to pins, counting up with the last pin fastest.
proc vacap::arcs::all_states { pins } {
  set states {}
  set n [llength $pins]
  for { set code 0 } { $code < (1 << $n) } { incr code } {
    set state [dict create]
    for { set i 0 } { $i < $n } { incr i } {
      dict set state [lindex $pins $i] [expr {($code >> ($n - 1 - $i)) & 1}]
    }
    lappend states $state
  }
  return $states
}

# The arcs of one cell group of a shipped Liberty.
proc vacap::arcs::derive { cell } {
  lassign [vacap::liberty::cell_logic $cell arcs] inputs functions three_states
  return [derive_from $inputs $functions $three_states]
}

# inputs: pin names in Liberty order; functions: output -> expression;
# three_states: output -> its three_state expression, for three-state
# outputs only.
proc vacap::arcs::derive_from { inputs functions {three_states {}} } {
  set asts [dict create]
  set off_asts [dict create]
  dict for {out text} $functions {
    dict set asts $out [parse_over $out $text $inputs]
  }
  dict for {out text} $three_states {
    if { ![dict exists $functions $out] } {
      error "arcs: three_state of $out, which has no function"
    }
    dict set off_asts $out [parse_over $out $text $inputs]
  }
  set arcs [dict create inputs $inputs outputs [dict keys $functions] \
              functions $functions pins [dict create] groups {}]
  set groups [dict create]
  foreach pin $inputs {
    set side [lsearch -all -inline -not -exact $inputs $pin]
    set switching {}
    set holding {}
    set off {}
    set enable {}
    set states {}
    foreach state [all_states $side] {
      set label [state_label $state]
      lappend states $label
      set switched 0
      set floating 0
      set toggling 0
      dict for {out ast} $asts {
        if { [dict exists $off_asts $out] } {
          switch -- [enabled_both $off_asts $out $pin $state] {
            off {
              set floating 1
              continue
            }
            toggles {
              set toggling 1
              continue
            }
          }
        }
        set sense [vacap::func::sense $ast $pin $state]
        if { $sense ne "" } {
          set switched 1
          lappend switching [list $label $out $sense]
          dict lappend groups [list $pin $out $sense] $label
        }
      }
      if { $switched } {
        continue
      } elseif { $toggling } {
        lappend enable $label
      } elseif { $floating } {
        lappend off $label
      } else {
        lappend holding $label
      }
    }
    set entry [dict create states $states switch $switching hold $holding]
    if { [dict size $off_asts] > 0 } {
      # off: states in which a three-state output is off and nothing
      # switches; enable: states in which the pin turns one on and off.
      dict set entry off $off
      dict set entry enable $enable
    }
    dict set arcs pins $pin $entry
  }
  # Groups in Liberty order: by output, then input, negative before positive.
  set ordered {}
  foreach out [dict keys $functions] {
    foreach pin $inputs {
      foreach sense {negative_unate positive_unate} {
        set key [list $pin $out $sense]
        if { [dict exists $groups $key] } {
          lappend ordered [dict create pin $pin output $out sense $sense \
                             states [dict get $groups $key]]
        }
      }
    }
  }
  dict set arcs groups $ordered
  if { [dict size $off_asts] > 0 } {
    dict set arcs three_state $three_states
    dict set arcs three_state_groups [three_state_groups $inputs $asts $off_asts]
  }
  dict set arcs cap_runs [cap_runs_from $arcs $asts $off_asts]
  dict set arcs miller_runs [miller_runs_from $arcs $asts $off_asts]
  return $arcs
}

proc vacap::arcs::parse_over { out text inputs } {
  set ast [vacap::func::parse $text]
  foreach var [vacap::func::vars $ast] {
    if { $var ni $inputs } {
      error "arcs: function of $out names $var, which is no input"
    }
  }
  return $ast
}

# Whether a three-state output is on (driving) with pin at either level in
# a side state: "on" when driving at both, "off" when off at both, "toggles"
# when pin turns it on and off.
proc vacap::arcs::enabled_both { off_asts out pin state } {
  set ast [dict get $off_asts $out]
  set at0 [vacap::func::evaluate $ast [dict replace $state $pin 0]]
  set at1 [vacap::func::evaluate $ast [dict replace $state $pin 1]]
  if { $at0 != $at1 } {
    return toggles
  }
  return [expr {$at0 ? "off" : "on"}]
}

# The level of pin that turns a three-state output on in a side state
# where the pin toggles it (three_state false there).
proc vacap::arcs::on_level { off_ast pin state } {
  return [expr {[vacap::func::evaluate $off_ast [dict replace $state $pin 0]] ? 1 : 0}]
}

# The three_state_enable and three_state_disable groups of every pin that
# toggles a three-state output. A group holds, for each output edge, the
# side states of that table: enable rise (Z to 1) where the function is 1
# once enabled, fall where it is 0; disable rise (0 to Z) where it was 0,
# fall (1 to Z) where it was 1 (Liberty's convention, as OpenSTA reads it).
# on_level is the pin's level that turns the output on; the enabling input
# edge ends there, the disabling one leaves it. A pin whose
# enabling level differs between side states gets a group of each sense.
proc vacap::arcs::three_state_groups { inputs asts off_asts } {
  set groups [dict create]
  dict for {out off_ast} $off_asts {
    set ast [dict get $asts $out]
    foreach pin $inputs {
      set side [lsearch -all -inline -not -exact $inputs $pin]
      foreach state [all_states $side] {
        if { [enabled_both $off_asts $out $pin $state] ne "toggles" } {
          continue
        }
        set on_level [on_level $off_ast $pin $state]
        set value [vacap::func::evaluate $ast [dict replace $state $pin $on_level]]
        set label [state_label $state]
        foreach type {three_state_enable three_state_disable} {
          if { $type eq "three_state_enable" } {
            set input_edge [expr {$on_level ? "rise" : "fall"}]
            set out_edge [expr {$value ? "rise" : "fall"}]
          } else {
            set input_edge [expr {$on_level ? "fall" : "rise"}]
            set out_edge [expr {$value ? "fall" : "rise"}]
          }
          set sense [expr {$input_edge eq "rise" ? "positive_unate" : "negative_unate"}]
          dict lappend groups [list $out $pin $type $sense $input_edge] [list $out_edge $label]
        }
      }
    }
  }
  set ordered {}
  dict for {key entries} $groups {
    lassign $key out pin type sense input_edge
    set group [dict create pin $pin output $out type $type sense $sense \
                 input_edge $input_edge rise {} fall {}]
    foreach entry $entries {
      lassign $entry out_edge label
      dict lappend group $out_edge $label
    }
    lappend ordered $group
  }
  return $ordered
}

# The level of a three-state output before an enabling edge: the other
# rail from the value it is enabled to (signoff: "an enabled output starts
# at the other rail").
proc vacap::arcs::enable_start { out_edge } {
  return [expr {$out_edge eq "rise" ? 0 : 1}]
}

################################################################
# Capacitance runs (method 1). Each is {edge state hold}: the pin's edge,
# the side state, and what holds the outputs: "" (nothing; outputs carry
# the smallest load), held:OUT:LEVEL (a three-state output held by an ideal
# source at that rail for the whole run), start:OUT:LEVEL (that source lets
# go before the pin's edge: an enabled output starts at the other rail) or
# clamp:OUT:LEVEL (any output held so, for the Miller report).

# The runs of every pin: input pins in Liberty order, then each three-state
# output, as a dict pin -> runs.
proc vacap::arcs::cap_runs_from { arcs asts off_asts } {
  set runs [dict create]
  set inputs [dict get $arcs inputs]
  foreach pin $inputs {
    set list {}
    foreach state [dict get $arcs pins $pin states] {
      set env [state_from_label $state]
      foreach edge {rise fall} {
        lappend list {*}[pin_runs $pin $edge $env $state $asts $off_asts]
      }
    }
    dict set runs $pin $list
  }
  dict for {out off_ast} $off_asts {
    set list {}
    foreach state [all_states $inputs] {
      if { [vacap::func::evaluate $off_ast $state] } {
        foreach edge {rise fall} {
          lappend list [list $edge [state_label $state] ""]
        }
      }
    }
    if { [llength $list] == 0 } {
      error "arcs: three-state output $out is never off"
    }
    dict set runs $out $list
  }
  return $runs
}

# The runs of the Miller report that are never written, a dict pin -> runs:
# - a pin of a three-state output's function, measured with the driver off
#   for its capacitance, runs again with the driver on in each state that
#   switches the output, the output free;
# - a pin that no side state holds (a parity function) runs in each state
#   that switches it with each output that switches there clamped at the
#   rail it starts from (clamp:OUT:LEVEL), for its held value. An output
#   that holds in that state stays free: its clamp would carry no current,
#   so an open clamp could not be told from it.
proc vacap::arcs::miller_runs_from { arcs asts off_asts } {
  set runs [dict create]
  foreach pin [dict get $arcs inputs] {
    set entry [dict get $arcs pins $pin]
    set list {}
    set switching [lsort -unique [lmap item [dict get $entry switch] {lindex $item 0}]]
    if { [dict size $off_asts] > 0 } {
      set written [lmap run [dict get [cap_runs $arcs] $pin] {lindex $run 1}]
      foreach state $switching {
        if { $state ni $written } {
          foreach edge {rise fall} {
            lappend list [list $edge $state ""]
          }
        }
      }
    }
    set unheld [expr {[llength [dict get $entry hold]] == 0 \
                        && (![dict exists $entry off] || [llength [dict get $entry off]] == 0)}]
    if { $unheld && [dict size $off_asts] == 0 } {
      foreach state $switching {
        set env [state_from_label $state]
        foreach edge {rise fall} {
          set start [expr {$edge eq "rise" ? 0 : 1}]
          set clamps {}
          dict for {out ast} $asts {
            set from [vacap::func::evaluate $ast [dict replace $env $pin $start]]
            if { [vacap::func::evaluate $ast [dict replace $env $pin [expr {1 - $start}]]] != $from } {
              lappend clamps clamp:$out:$from
            }
          }
          lappend list [list $edge $state [join $clamps ,]]
        }
      }
    }
    if { [llength $list] > 0 } {
      dict set runs $pin $list
    }
  }
  return $runs
}

# The outputs that a deck must be able to hold: every three-state output,
# and every output that a run clamps.
proc vacap::arcs::hold_outputs { arcs } {
  set outs {}
  if { [dict exists $arcs three_state] } {
    lappend outs {*}[dict keys [dict get $arcs three_state]]
  }
  if { [dict exists $arcs miller_runs] } {
    dict for {pin runs} [dict get $arcs miller_runs] {
      foreach run $runs {
        foreach h [holds [lindex $run 2]] {
          if { [lindex $h 0] eq "clamp" && [lindex $h 1] ni $outs } {
            lappend outs [lindex $h 1]
          }
        }
      }
    }
  }
  return $outs
}

# The outputs that switch in a run of pin, and the level each ends at:
# a dict out -> 0|1, empty for a run that switches nothing or holds the
# outputs (held: or clamp:).
proc vacap::arcs::switching_outputs { arcs pin run } {
  lassign $run edge state hold
  set result [dict create]
  if { ![dict exists $arcs pins $pin] } {
    return $result
  }
  set held {}
  foreach h [holds $hold] {
    if { [lindex $h 0] in {held clamp} } {
      lappend held [lindex $h 1]
    }
  }
  foreach item [dict get $arcs pins $pin switch] {
    lassign $item label out sense
    if { $label eq $state && $out ni $held } {
      dict set result $out [expr {[output_edge $sense $edge] eq "rise" ? 1 : 0}]
    }
  }
  return $result
}

# The runs of one input pin, side state and edge.
proc vacap::arcs::pin_runs { pin edge env state asts off_asts } {
  set holds {}
  dict for {out off_ast} $off_asts {
    set drives_pin [expr {$pin in [vacap::func::vars [dict get $asts $out]]}]
    switch -- [enabled_both $off_asts $out $pin $env] {
      off {
        # Driver off: the output held at each rail in turn.
        lappend holds [list [list held:$out:0 held:$out:1]]
      }
      on {
        if { $drives_pin } {
          # A pin of the function is measured with the driver off only.
          return {}
        }
      }
      toggles {
        # An enable pin: on its enabling edge the output starts at the
        # other rail from the value it is enabled to.
        set on_level [on_level $off_ast $pin $env]
        if { ($edge eq "rise") == $on_level } {
          set value [vacap::func::evaluate [dict get $asts $out] [dict replace $env $pin $on_level]]
          lappend holds [list [list start:$out:[enable_start [expr {$value ? "rise" : "fall"}]]]]
        }
      }
    }
  }
  # One run for each choice of hold over the three-state outputs.
  set combos [list {}]
  foreach choices $holds {
    set next {}
    foreach combo $combos {
      foreach h [lindex $choices 0] {
        lappend next [concat $combo [list $h]]
      }
    }
    set combos $next
  }
  set runs {}
  foreach combo $combos {
    lappend runs [list $edge $state [join $combo ,]]
  }
  return $runs
}

# The capacitance runs of an arcs record; a record without them (written
# by hand in a test) measures every side state on both edges, nothing held.
proc vacap::arcs::cap_runs { arcs } {
  if { [dict exists $arcs cap_runs] } {
    return [dict get $arcs cap_runs]
  }
  set runs [dict create]
  foreach pin [dict get $arcs inputs] {
    set list {}
    foreach state [dict get $arcs pins $pin states] {
      foreach edge {rise fall} {
        lappend list [list $edge $state ""]
      }
    }
    dict set runs $pin $list
  }
  return $runs
}

# The key of a capacitance run: cap/PIN/EDGE/STATE, and /HOLD where an
# output is held.
proc vacap::arcs::cap_key { pin run } {
  lassign $run edge state hold
  set key "cap/$pin/$edge/$state"
  if { $hold ne "" } {
    append key /$hold
  }
  return $key
}

# The three-state output that a capacitance run must find off, or "": the
# output itself in its own runs, and the output held in a run of a pin of
# its function.
proc vacap::arcs::driver_off_output { arcs pin run } {
  if { ![dict exists $arcs three_state] } {
    return ""
  }
  if { [dict exists $arcs three_state $pin] } {
    return $pin
  }
  foreach h [holds [lindex $run 2]] {
    lassign $h kind out
    if { $kind eq "held" } {
      return $out
    }
  }
  return ""
}

# A driver-off run's state with the pins of out's three_state function
# moved to the first levels (in all_states order) that turn it on; the
# ramped pin, absent from the state, is taken at 0 and at 1.
proc vacap::arcs::driver_on_state { arcs out pin state } {
  set ast [vacap::func::parse [dict get $arcs three_state $out]]
  set env [state_from_label $state]
  set enables [vacap::func::vars $ast]
  if { $pin in $enables } {
    error "arcs: $pin is a pin of the three_state function of $out: no driver-on twin"
  }
  foreach levels [all_states $enables] {
    set on [dict merge $env $levels]
    set off 0
    foreach p_level {0 1} {
      set full [expr {$pin in [dict get $arcs inputs] ? [dict replace $on $pin $p_level] : $on}]
      set off [expr {$off | [vacap::func::evaluate $ast $full]}]
    }
    if { !$off } {
      return [state_label $on]
    }
  }
  error "arcs: $out is never on in side state $state"
}

# Holds of a run as {kind out level} triples.
proc vacap::arcs::holds { hold } {
  set result {}
  if { $hold eq "" } {
    return $result
  }
  foreach part [split $hold ,] {
    if { ![regexp {^(held|start|clamp):([A-Za-z_][A-Za-z0-9_]*):([01])$} $part -> kind out level] } {
      error "arcs: bad hold '$hold'"
    }
    lappend result [list $kind $out $level]
  }
  return $result
}

# The output edge that an input edge gives under a sense.
proc vacap::arcs::output_edge { sense input_edge } {
  if { $sense eq "positive_unate" } {
    return $input_edge
  }
  return [expr {$input_edge eq "rise" ? "fall" : "rise"}]
}

################################################################
# vacap arcs CELL: build/arcs/CELL.tcl from the shipped tt_025C_1v80 Liberty.

vacap::define_cmd_args "arcs" {CELL [-out file]}

proc vacap::cmd_arcs { args } {
  parse_key_args "arcs" args keys {-out}
  check_argc "arcs" $args 1 1
  set cell [config::full_name [lindex $args 0]]
  set out [expr {[dict exists $keys -out] ? [dict get $keys -out] \
                   : [file join build arcs [config::short_name $cell].tcl]}]
  set arcs [arcs::for_cell $cell]
  write_text $out "# Arcs of $cell, written by vacap arcs (lib/vacap/arcs.tcl) from the\n# functions of the shipped tt_025C_1v80 Liberty.\n$arcs\n"
}

proc vacap::arcs::for_cell { cell } {
  set path [vacap::config::kit_file lib [dict get [vacap::config::corner tt_025C_1v80] shipped]]
  set group [dict get [vacap::liberty::read_cells $path [list $cell]] $cell]
  return [dict replace [derive $group] cell $cell]
}

proc vacap::arcs::read { path } {
  set text [vacap::read_text $path]
  regsub -all -line {^#.*$} $text "" text
  set arcs [string trim $text]
  if { [catch {dict size $arcs}] || ![dict exists $arcs groups] } {
    error "arcs: $path is not an arcs file"
  }
  return $arcs
}
