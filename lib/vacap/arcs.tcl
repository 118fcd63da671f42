# Arcs and side states, from the Liberty function only (part 2).
#
# For each input pin: every state of the other inputs; those in which some
# output switches with the pin (Miller on), with that output's sense; those
# in which every output holds (Miller off). One timing group per input,
# output and sense, as the kit writes, holding every state of that sense.
# Side states come from the Boolean difference, never from a hand list.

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
  set inputs {}
  set outputs {}
  set functions [dict create]
  foreach pin [vacap::liberty::cell_pins $cell] {
    set name [dict get $pin name]
    switch -- [dict get $pin direction] {
      input {
        lappend inputs $name
      }
      output {
        if { [dict exists $pin three_state] } {
          error "arcs: [vacap::liberty::name $cell] pin $name is three-state; three-state arcs are not built yet (signoff/pending: vacap:cell:ebufn_8)"
        }
        if { ![dict exists $pin function] } {
          error "arcs: [vacap::liberty::name $cell] output $name has no function"
        }
        lappend outputs $name
        dict set functions $name [dict get $pin function]
      }
      default {
        error "arcs: [vacap::liberty::name $cell] pin $name: direction [dict get $pin direction] is not built"
      }
    }
  }
  if { [llength $outputs] == 0 } {
    error "arcs: [vacap::liberty::name $cell] has no output"
  }
  return [derive_from $inputs $functions]
}

# inputs: pin names in Liberty order; functions: output -> expression.
proc vacap::arcs::derive_from { inputs functions } {
  set asts [dict create]
  dict for {out text} $functions {
    set ast [vacap::func::parse $text]
    foreach var [vacap::func::vars $ast] {
      if { $var ni $inputs } {
        error "arcs: function of $out names $var, which is no input"
      }
    }
    dict set asts $out $ast
  }
  set arcs [dict create inputs $inputs outputs [dict keys $functions] \
              functions $functions pins [dict create] groups {}]
  set groups [dict create]
  foreach pin $inputs {
    set side [lsearch -all -inline -not -exact $inputs $pin]
    set switching {}
    set holding {}
    set states {}
    foreach state [all_states $side] {
      set label [state_label $state]
      lappend states $label
      set switched 0
      dict for {out ast} $asts {
        set sense [vacap::func::sense $ast $pin $state]
        if { $sense ne "" } {
          set switched 1
          lappend switching [list $label $out $sense]
          dict lappend groups [list $pin $out $sense] $label
        }
      }
      if { !$switched } {
        lappend holding $label
      }
    }
    dict set arcs pins $pin [dict create states $states switch $switching hold $holding]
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
  return $arcs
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
