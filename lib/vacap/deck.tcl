# The deck

namespace eval vacap::deck {
  # Ramp delay and point steps
  variable td 20e-12
  # Most tstop doublings per point
  variable retries 3

  # Integration of every run: gear, with a tight truncation error, because
  # against a 0.05 ps step ngspice's defaults missed a 25 ps output
  # transition by up to 19 % (reports/run-first-cells.md, transient
  # accuracy). A table point's longest step is its full stop over steps.
  # Stops are sized from a heavier point unless stops is full, and end
  # that many of the heavier point's transitions after its delay. A
  # centre runs where its predicted error exceeds share of the bound (the
  # predictor's own where empty; at 0 every centre runs).
  variable integration {reltol 1e-4 trtol 0.15 steps 200 stops sized transitions 1 share {}}

  # Longest step of a capacitance run, as a share of its ramp. Halving it
  # to ramp/400 moved no capacitance by more than 0.024 % on xnor3_1 and
  # nand4b_2 and cost 78 % more CPU in that phase (run P2 of the record of
  # all nine cells).
  variable cap_steps 200

  # max_capacitance search: its first load, the largest factor of one
  # step before a bracket, and the runs before and inside a bracket. A
  # run after the first stops at this factor times the last run's crossing
  # of the upper slew threshold after TD.
  variable load_start 5e-14
  variable grow 4
  variable grow_steps 8
  variable bracket_steps 24
  variable stop_factor 2

  # An enabled three-state output is let go half of TD before the edge.
  variable release [expr {20e-12 / 2}]
  # Driver-off runs go on past the ramp, so that the holding source's
  # current at the end is a level and not a charging current.
  variable settle 0.5e-9

  # Phases of the tables, in the order a stage runs them
  variable phases {screen grid0 centres0 grid1 centres1 grid2 centres2}
}

proc vacap::deck::template { name } {
  return [vacap::read_text [file join $vacap::root templates $name]]
}

# One step of the searches for max_capacitance and the second method's
# ramp: the end that the last run (point, figure) moves, and the next
# point in vc_next. Filled here, because a placeholder in a value is never
# filled again.
proc vacap::deck::secant_step { point figure middle grow } {
  set lines [split [string trimright [fill [template secant_step.cir] \
    [dict create POINT $point FIGURE $figure MIDDLE $middle GROW $grow]] \n] \n]
  return [join [lmap line $lines {expr {$line eq "" ? "" : "    $line"}}] \n]
}

# Replace placeholders, longest first
proc vacap::deck::fill { text mapping } {
  set pairs {}
  dict for {key value} $mapping {
    lappend pairs [list $key $value]
  }
  set map {}
  foreach pair [lsort -decreasing -command by_length $pairs] {
    lappend map {*}$pair
  }
  return [string map $map $text]
}

proc vacap::deck::by_length { a b } {
  return [expr {[string length [lindex $a 0]] - [string length [lindex $b 0]]}]
}

proc vacap::deck::num { x } {
  return [format %.6g $x]
}

################################################################
# Run facts

proc vacap::deck::run_facts { cell corner_name kind netlist arcs_path {sort capacitance} {pin ""} } {
  set corner [vacap::config::corner $corner_name]
  set header_path [vacap::config::kit_file lib [dict get $corner header]]
  set facts [vacap::liberty::header_facts [vacap::liberty::read_header $header_path]]
  set arcs [vacap::arcs::read $arcs_path]
  set ports [vacap::netlist::ports $netlist $cell]
  set run [dict create cell $cell corner $corner kind $kind \
             netlist [file normalize $netlist] ports $ports \
             header [file tail $header_path] facts $facts arcs $arcs \
             vdd [dict get $corner vdd] cap_slew [vacap::config::cap_slew] \
             models [vacap::config::kit_file models] sort $sort \
             integration [integration_of {}]]

  # Name the tables run's pin and its max_capacitance record
  switch -- $sort {
    capacitance - maxcap {
      if { $pin ne "" } {
        error "deck: a $sort run of $cell names no pin (given $pin)"
      }
    }
    tables {
      if { $pin ni [table_pins $arcs] } {
        error "deck: $cell has no table of input pin '$pin'"
      }
      dict set run pin $pin
      dict set run maxcap_record [file join .. [run_folder maxcap] max_capacitance.tcl]
    }
    default {
      error "deck: no run sort '$sort' (capacitance, maxcap or tables)"
    }
  }
  return $run
}

# A cell's runs: its capacitance run in the cell's folder, its
# max_capacitance run and one tables run an input pin in folders below it.
proc vacap::deck::run_folder { sort {pin ""} } {
  switch -- $sort {
    capacitance { return . }
    maxcap { return maxcap }
    tables { return pin_$pin }
  }
  error "deck: no run sort '$sort'"
}

proc vacap::deck::cell_runs { arcs } {
  set runs [list [list capacitance .]]
  if { [llength [table_specs $arcs]] > 0 } {
    lappend runs [list maxcap [run_folder maxcap]]
  }
  foreach pin [table_pins $arcs] {
    lappend runs [list tables [run_folder tables $pin] $pin]
  }
  return $runs
}

# The input pins with a delay table, in the order of their tables
proc vacap::deck::table_pins { arcs } {
  set pins {}
  foreach spec [table_specs $arcs] {
    set pin [dict get [lindex $spec 0] pin]
    if { $pin ni $pins } {
      lappend pins $pin
    }
  }
  return $pins
}

# What a run's deck holds: the capacitance run carries the reference
# drivers for the second method, and the others none.
proc vacap::deck::run_parts { run } {
  switch -- [dict get $run sort] {
    capacitance { return {capacitance method2} }
    maxcap { return maxcap }
    tables { return stages }
  }
}

proc vacap::deck::read_run { dir } {
  set text [vacap::read_text [file join $dir run.tcl]]
  regsub -all -line {^#.*$} $text "" text
  return [string trim $text]
}

# A run's integration settings; a run written before they were recorded
# ran at the defaults
proc vacap::deck::integration_of { run } {
  variable integration
  set settings $integration
  if { [dict exists $run integration] } {
    set settings [dict merge $settings [dict get $run integration]]
  }
  if { [dict get $settings share] eq "" } {
    dict set settings share $vacap::predict::share
  }
  return $settings
}

# The options line of a run's deck
proc vacap::deck::options_line { run } {
  set settings [integration_of $run]
  return ".option method=gear trtol=[dict get $settings trtol] reltol=[dict get $settings reltol]"
}

# Header threshold as fraction
proc vacap::deck::fraction { facts name edge } {
  return [expr {[dict get $facts ${name}_threshold_pct_$edge] / 100.0}]
}

# The full 0 to 100 % ramp time per unit of slew index. The lower-to-upper
# time is the index times slew_derate_from_library.
proc vacap::deck::ramp_per_index { facts edge } {
  set span [expr {[fraction $facts slew_upper $edge] - [fraction $facts slew_lower $edge]}]
  return [expr {[dict get $facts slew_derate_from_library] / $span}]
}

proc vacap::deck::levels { vdd edge } {
  return [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}]
}

proc vacap::deck::source_name { pin } {
  return vin_[string tolower $pin]
}

proc vacap::deck::node { pin } {
  return [string tolower $pin]
}

proc vacap::deck::load_name { pin } {
  return cl_[string tolower $pin]
}

# Hold the side inputs
proc vacap::deck::side_alters { state vdd } {
  set lines {}
  dict for {pin level} [vacap::arcs::state_from_label $state] {
    set v [expr {$level ? $vdd : 0}]
    lappend lines "alter @[source_name $pin]\[pulse\] = \[ $v $v 0 1p 1p 1 2 \]"
  }
  if { [llength $lines] == 0 } {
    return "* no side inputs"
  }
  return [join $lines \n]
}

proc vacap::deck::hold_source { out } {
  return vhold_[string tolower $out]
}

proc vacap::deck::hold_control { out } {
  return vhctl_[string tolower $out]
}

# Add the hold switches
proc vacap::deck::hold_elements { arcs } {
  set outs [vacap::arcs::hold_outputs $arcs]
  if { [llength $outs] == 0 } {
    return "* no output is held"
  }
  set lines [list ".model vacap_hold sw vt=0.5 vh=0 ron=1 roff=1e12"]
  foreach out $outs {
    set n [string tolower $out]
    lappend lines "[hold_source $out] hold_$n 0 pulse(0 0 0 1p 1p 1 2)" \
      "shold_$n $n hold_$n hctl_$n 0 vacap_hold" \
      "[hold_control $out] hctl_$n 0 pulse(0 0 0 1p 1p 1 2)"
  }
  return [join $lines \n]
}

# Set every hold of a cell for one run. A held or clamped output stays held
# for the whole run, a start hold is let go at release, and every other
# holdable output is free from the start.
proc vacap::deck::hold_alters { arcs hold vdd } {
  variable release
  set outs [vacap::arcs::hold_outputs $arcs]
  if { [llength $outs] == 0 } {
    if { $hold ne "" } {
      error "deck: hold $hold on a cell whose outputs are never held"
    }
    return "* no output is held"
  }

  # Read the named holds
  set set [dict create]
  foreach h [vacap::arcs::holds $hold] {
    lassign $h kind out level
    if { $out ni $outs } {
      error "deck: hold $hold names $out, which no run holds"
    }
    dict set set $out [list $kind $level]
  }

  # Set each output's hold
  set lines {}
  foreach out $outs {
    if { ![dict exists $set $out] } {
      lappend lines "alter @[hold_control $out]\[pulse\] = \[ 0 0 0 1p 1p 1 2 \]"
      continue
    }
    lassign [dict get $set $out] kind level
    set v [expr {$level ? $vdd : 0}]
    lappend lines "alter @[hold_source $out]\[pulse\] = \[ $v $v 0 1p 1p 1 2 \]"
    if { $kind in {held clamp} } {
      lappend lines "alter @[hold_control $out]\[pulse\] = \[ 1 1 0 1p 1p 1 2 \]"
    } else {
      lappend lines "alter @[hold_control $out]\[pulse\] = \[ 1 0 [num $release] 1p 1p 1 2 \]"
    }
  }
  return [join $lines \n]
}

################################################################
# Capacitance and max_capacitance decks

# Map the circuit placeholders
proc vacap::deck::circuit_parts { run sizes } {
  set arcs [dict get $run arcs]
  set vdd [dict get $run vdd]

  # Tie supplies, check ports
  set supplies {}
  set port_nodes {}
  foreach port [dict get $run ports] {
    switch -- $port {
      VPWR - VPB { lappend supplies "V[string tolower $port] [node $port] 0 $vdd" }
      VGND - VNB { lappend supplies "V[string tolower $port] [node $port] 0 0" }
      default {
        if { $port ni [dict get $arcs inputs] && $port ni [dict get $arcs outputs] } {
          error "deck: port $port of [dict get $run cell] is neither a supply nor a pin of its function"
        }
      }
    }
    lappend port_nodes [node $port]
  }

  # Drive and save the inputs
  lassign [vacap::loadmatch::circuit_lines $run $sizes] inputs drivers
  set saves [expr {[llength $sizes] ? {v(drv_in) v(cref)} : {}}]
  foreach pin [dict get $arcs inputs] {
    lappend saves "v([node $pin])" "i([source_name $pin])"
  }

  # Load and save the outputs
  set loads {}
  foreach pin [dict get $arcs outputs] {
    lappend loads "[load_name $pin] [node $pin] 0 [num [expr {$vacap::grid::load_min * 1e-12}]]"
    lappend saves "v([node $pin])"
    if { $pin in [vacap::arcs::hold_outputs $arcs] } {
      lappend saves "i([hold_source $pin])"
    }
  }

  # Map the placeholders
  set corner [dict get $run corner]
  return [dict create \
    CELL [dict get $run cell] CORNER [dict get $corner name] KIND [dict get $run kind] \
    MODELS [dict get $run models] SECTION [dict get $corner section] \
    NETLIST [dict get $run netlist] TEMP [dict get $corner temp] \
    SUPPLIES [join $supplies \n] INPUTS $inputs DRIVERS $drivers \
    PORTS [join $port_nodes] LOADS [join $loads \n] HOLDS [hold_elements $arcs] \
    SAVES "save [join $saves]" CSPARAMS [vacap::corner_proof::csparam_lines]]
}

# Write a run's deck. Its parts default to those of the run's sort; the
# part "drivers" places the reference drivers without the second method's
# stages.
proc vacap::deck::write { dir run {parts ""} } {
  if { $parts eq "" && [dict exists $run sort] } {
    set parts [run_parts $run]
  }
  set drivers [expr {"method2" in $parts || "drivers" in $parts}]

  # Write the decks
  set mapping [dict merge [circuit_parts $run [expr {$drivers ? $vacap::loadmatch::small : {}}]] [dict create \
    TITLE [run_title $run $parts] OPTIONS [options_line $run] \
    DRIVER_NETLIST [expr {$drivers ? ".include \"drivers.spice\"" : "* no reference driver"}] \
    PROOF_FIGURES [vacap::corner_proof::echo_lines [dict get $run ports]] \
    CAPACITANCE [expr {"capacitance" in $parts ? [phase capacitance [capacitance_blocks $run] \
      "echo \"vacap: transients/capacitance = \$&vc_ntran\" >> vacap.log"] : ""}] \
    MAXCAP [expr {"maxcap" in $parts ? [phase maxcap [maxcap_blocks $run]] : ""}] \
    STAGES [expr {"stages" in $parts ? [stage_calls $dir] : ""}] \
    METHOD2 [expr {"method2" in $parts ? [vacap::loadmatch::stage_calls] : ""}]]]
  vacap::write_text [file join $dir char.cir] [fill [template char.cir] $mapping]
  if { $drivers } {
    vacap::loadmatch::write_circuit $dir $run
  }

  # Copy the kit's settings to .spiceinit, because ngspice reads them (hsa
  # compatibility) only from the folder it runs in.
  vacap::write_text [file join $dir .spiceinit] [vacap::read_text [vacap::config::kit_file spinit]]

  # Write the run facts
  vacap::write_text [file join $dir run.tcl] "# Run of [dict get $run cell], written by vacap deck (lib/vacap/deck.tcl).\n$run\n"
}

# The deck's title line
proc vacap::deck::run_title { run parts } {
  set what [dict create capacitance "input capacitance (method 1)" method2 "the second method" \
              maxcap max_capacitance stages "delay and slew tables"]
  set title "[dict get $run cell] at [dict get $run corner name], [dict get $run kind] netlist:"
  append title " [join [lmap part $parts {expr {[dict exists $what $part] ? [dict get $what $part] : [continue]}}] { and }]"
  if { [dict exists $run pin] && [dict get $run pin] ne "" } {
    append title " of pin [dict get $run pin]"
  }
  return $title
}

# Put a phase between CPU marks
proc vacap::deck::phase { name args } {
  return [join [list [cpu_mark $name/start] {*}$args [cpu_mark $name/end]] \n]
}

# Log ngspice's CPU seconds and the transients so far
proc vacap::deck::cpu_mark { key } {
  return "echo \"vacap: ntran/$key = \$&vc_ntran\" >> vacap.log\nshell tclsh [file join $vacap::root bin vacap] cpu-mark . $key"
}

# Run method 1 on every capacitance run of every pin, and on the Miller
# report's runs, which are never written.
proc vacap::deck::capacitance_blocks { run } {
  set arcs [dict get $run arcs]
  set miller [expr {[dict exists $arcs miller_runs] ? [dict get $arcs miller_runs] : {}}]
  set blocks {}
  dict for {pin runs} [vacap::arcs::cap_runs $arcs] {
    # Add the Miller runs
    if { [dict exists $miller $pin] } {
      lappend runs {*}[dict get $miller $pin]
    }

    # Put the runs that switch an output first, because the others last at
    # least as long as the slowest of them.
    set switching {}
    set others {}
    foreach cap_run $runs {
      if { [dict size [vacap::arcs::switching_outputs $arcs $pin $cap_run]] > 0 } {
        lappend switching $cap_run
      } else {
        lappend others $cap_run
      }
    }

    # Write the pin's runs
    lappend blocks "* Pin $pin" "let const.vc_pin_tstop = 0"
    foreach cap_run [concat $switching $others] {
      lappend blocks {*}[cap_run_blocks $run $pin $cap_run]
    }
  }
  return [join $blocks \n]
}

# Write one capacitance run
proc vacap::deck::cap_run_blocks { run pin cap_run } {
  variable td
  variable settle
  variable retries
  variable cap_steps
  set facts [dict get $run facts]
  set vdd [dict get $run vdd]
  set arcs [dict get $run arcs]

  # Size the ramp and run
  lassign $cap_run edge state hold
  set lower [fraction $facts slew_lower $edge]
  set upper [fraction $facts slew_upper $edge]
  set ramp [expr {[dict get $run cap_slew] * 1e-9 / ($upper - $lower)}]
  lassign [levels $vdd $edge] v1 v2
  set close [expr {[fraction $facts input $edge] * $vdd}]
  set driver_off [vacap::arcs::driver_off_output $arcs $pin $cap_run]
  set tstop [expr {$td + 1.05 * $ramp + ($driver_off ne "" ? $settle : 0)}]
  set key [vacap::arcs::cap_key $pin $cap_run]
  set tail [string range $key 4 end]

  # Drive output pins through holds
  if { $pin in [dict get $arcs outputs] } {
    set src [hold_source $pin]
    set hold held:$pin:[expr {$edge eq "rise" ? 0 : 1}]
    set load 0
  } else {
    set src [source_name $pin]
    set load [num [expr {$vacap::grid::load_min * 1e-12}]]
  }

  # Fill templates/cap.cir
  set switching [vacap::arcs::switching_outputs $arcs $pin $cap_run]
  set mapping [dict create \
    PIN $pin STATE $state EDGE $edge SIDES [side_alters $state $vdd] \
    HOLDS [hold_alters $arcs $hold $vdd] \
    SRC $src NODE [node $pin] V1 $v1 V2 $v2 \
    TD [num $td] RAMP [num $ramp] CLOAD [first_load $arcs] LOAD $load \
    TSTEP [num [expr {$ramp / $cap_steps}]] TSTOP [num $tstop] RETRIES [expr {$retries + 1}] \
    FOLLOW [expr {[dict size $switching] > 0 ? 0 : 1}] \
    SETTLE [settle_lines $switching $vdd] \
    VCLOSE [num $close] SWING [num [expr {abs($close - $v1)}]] \
    KEY $key TAIL $tail OUTPUTS [output_lines $arcs $pin $hold $tail] \
    PROOF [off_proof_lines $arcs $driver_off $tail]]
  set blocks [list [fill [template cap.cir] $mapping]]

  # Add the driver-on twin
  if { $driver_off ne "" } {
    lappend blocks [driver_on_block $run $mapping $pin $cap_run $driver_off]
  }
  return $blocks
}

# A switching output has settled when it ends within 10 % of vdd of its
# rail.
proc vacap::deck::settle_lines { switching vdd } {
  set lines {}
  dict for {out level} $switching {
    set n [node $out]
    lappend lines "  let vc_vend = v($n)\[length(time) - 1\]" \
      "  if abs(vc_vend - [num [expr {$level * $vdd}]]) > [num [expr {0.1 * $vdd}]]" \
      "    let const.vc_settled = 0" "  end"
  }
  if { [llength $lines] == 0 } {
    return "  * no output switches"
  }
  return [join $lines \n]
}

# Log the Miller proof's figures
proc vacap::deck::output_lines { arcs pin hold tail } {
  # Read the holds
  set held [dict create]
  foreach h [vacap::arcs::holds $hold] {
    lassign $h kind out
    dict set held $out $kind
  }

  # Log each other output
  set lines {}
  foreach out [dict get $arcs outputs] {
    if { $out eq $pin } {
      continue
    }
    set n [node $out]
    set kind [expr {[dict exists $held $out] ? [dict get $held $out] : "free"}]
    switch -- $kind {
      held {
        continue
      }
      clamp {
        lappend lines {*}[current_lines $out clamp/$tail/$out/current]
      }
      default {
        lappend lines "let vc_o1 = v($n)\[0\]" "let vc_o2 = v($n)\[length(time) - 1\]" \
          "let vc_o3 = -1e30" "let vc_o4 = -1e30" "let vc_o5 = -1e30" \
          "meas tran vc_o3 min v($n)" "meas tran vc_o4 max v($n)" \
          "if vc_t_close > -1e29" "  meas tran vc_o5 find v($n) at=\$&vc_t_close" "end" \
          "echo \"vacap: out/$tail/$out/start = \$&vc_o1\" >> vacap.log"
        foreach {var name} {vc_o5 window vc_o3 min vc_o4 max} {
          lappend lines "if $var > -1e29" \
            "  echo \"vacap: out/$tail/$out/$name = \$&$var\" >> vacap.log" "else" \
            "  echo \"vacap: out/$tail/$out/$name = NOT_MEASURED\" >> vacap.log" "end"
        }
        lappend lines "echo \"vacap: out/$tail/$out/end = \$&vc_o2\" >> vacap.log"
      }
    }
  }
  if { [llength $lines] == 0 } {
    return "* no free or clamped output"
  }
  return [join $lines \n]
}

# Log the driver-off proof's figures
proc vacap::deck::off_proof_lines { arcs out tail } {
  if { $out eq "" } {
    return "* not a driver-off run"
  }
  set lines {}
  foreach pin [three_state_pins $arcs $out] {
    set n [node $pin]
    lappend lines "let vc_lo_$n = -1e30" "let vc_hi_$n = -1e30" \
      "meas tran vc_lo_$n min v($n)" "meas tran vc_hi_$n max v($n)" \
      "echo \"vacap: off/$tail/level/$pin/min = \$&vc_lo_$n\" >> vacap.log" \
      "echo \"vacap: off/$tail/level/$pin/max = \$&vc_hi_$n\" >> vacap.log"
  }
  lappend lines {*}[current_lines $out off/$tail/current/$out]
  return [join $lines \n]
}

proc vacap::deck::three_state_pins { arcs out } {
  return [vacap::func::vars [vacap::func::parse [dict get $arcs three_state $out]]]
}

# Log the unsigned holding current
proc vacap::deck::current_lines { out stem } {
  set i "i([hold_source $out])"
  return [list \
    "let vc_i_start = abs(${i}\[0\])" \
    "let vc_i_end = abs(${i}\[length(time) - 1\])" \
    "echo \"vacap: $stem/start = \$&vc_i_start\" >> vacap.log" \
    "echo \"vacap: $stem/end = \$&vc_i_end\" >> vacap.log"]
}

# Repeat a driver-off run with the output enabled, for the current that a
# driver that is on pushes into the same hold.
proc vacap::deck::driver_on_block { run mapping pin cap_run out } {
  set arcs [dict get $run arcs]
  set vdd [dict get $run vdd]
  lassign $cap_run edge state hold
  set on_state [vacap::arcs::driver_on_state $arcs $out $pin $state]
  set key [vacap::arcs::cap_key $pin $cap_run]
  dict set mapping SIDES [side_alters $on_state $vdd]
  dict set mapping ON_STATE $on_state
  dict set mapping CURRENTS [join [current_lines $out on/[string range $key 4 end]/current/$out] \n]
  return [fill [template driver_on.cir] $mapping]
}

# Capacitance runs alter only this load. Every output load already sits at
# the smallest load index.
proc vacap::deck::first_load { arcs } {
  return [load_name [lindex [dict get $arcs outputs] 0]]
}

# Search every arc for max_capacitance
proc vacap::deck::maxcap_blocks { run } {
  variable td
  variable grow
  variable grow_steps
  variable bracket_steps
  variable stop_factor
  variable load_start
  set facts [dict get $run facts]
  set vdd [dict get $run vdd]
  set arcs [dict get $run arcs]
  set blocks {}
  set max_index [dict get $facts default_max_transition]
  foreach group [dict get $arcs groups] {
    set pin [dict get $group pin]
    set out [dict get $group output]
    foreach edge {rise fall} {
      # Size ramp and target
      set oedge [vacap::arcs::output_edge [dict get $group sense] $edge]
      set ramp [expr {$max_index * 1e-9 * [ramp_per_index $facts $edge]}]
      set target [expr {$max_index * 1e-9 * [dict get $facts slew_derate_from_library]}]
      lassign [levels $vdd $edge] v1 v2
      lassign [transition_levels $facts $vdd $oedge] vt1 vt2
      set tstop [expr {$td + $ramp + 10 * $target}]

      # Fill templates/maxcap.cir per state
      foreach state [dict get $group states] {
        lappend blocks [fill [template maxcap.cir] [dict create \
          OUT $out PIN $pin STATE $state EDGE $edge \
          SIDES [side_alters $state $vdd] HOLDS [hold_alters $arcs "" $vdd] \
          SRC [source_name $pin] \
          V1 $v1 V2 $v2 TD [num $td] RAMP [num $ramp] \
          CLOAD [load_name $out] OUTNODE [node $out] OUTEDGE $oedge \
          VT1 [num $vt1] VT2 [num $vt2] TARGET [num $target] \
          LOAD_START [num $load_start] GROW [num $grow] GROW_STEPS $grow_steps \
          SECANT_STEP [secant_step vc_load vc_tr {(vc_lo + vc_hi) / 2} [num $grow]] \
          BRACKET_STEPS $bracket_steps STOP_FACTOR [num $stop_factor] TOL [num [expr {$vacap::maxcap_check::bound_pct / 100.0}]] \
          TSTEP [num [expr {$tstop / 400}]] TSTOP [num $tstop] \
          KEY "maxcap/[vacap::grid::table_id $group $edge]/$state"]]
      }
    }
  }
  return [join $blocks \n]
}

# Slew thresholds in crossing order
proc vacap::deck::transition_levels { facts vdd oedge } {
  set lower [expr {[fraction $facts slew_lower $oedge] * $vdd}]
  set upper [expr {[fraction $facts slew_upper $oedge] * $vdd}]
  return [expr {$oedge eq "rise" ? [list $lower $upper] : [list $upper $lower]}]
}

# The stages of a tables run: screening, then the grid and the centres of
# the first index and of each of two rounds
proc vacap::deck::stage_numbers {} {
  return {1 2 3 4 5 6 7}
}

# Plan and source each stage
proc vacap::deck::stage_calls { dir } {
  set vacap [file join $vacap::root bin vacap]
  set lines {}
  foreach stage [stage_numbers] {
    lappend lines "shell tclsh $vacap plan . $stage"
    lappend lines "source stage$stage.cir"
  }
  return [join $lines \n]
}

################################################################
# vacap deck CELL CORNER KIND

vacap::define_cmd_args "deck" {CELL CORNER KIND [-run capacitance|maxcap|pin_PIN] [-netlist file] [-arcs file] [-dir folder]
    [-reltol X] [-trtol X] [-steps N] [-stops sized|full] [-transitions X] [-share X]}

proc vacap::cmd_deck { args } {
  parse_key_args "deck" args keys {-run -netlist -arcs -dir -reltol -trtol -steps -stops -transitions -share}
  check_argc "deck" $args 3 3

  # Resolve the names and paths
  lassign $args short corner kind
  set cell [config::full_name $short]
  set short [config::short_name $cell]
  set netlist [expr {[dict exists $keys -netlist] ? [dict get $keys -netlist] \
                       : [netlist::path $kind $cell]}]
  set arcs [expr {[dict exists $keys -arcs] ? [dict get $keys -arcs] \
                    : [file join build arcs $short.tcl]}]
  lassign [deck::parse_run_name [expr {[dict exists $keys -run] ? [dict get $keys -run] : "capacitance"}]] sort pin
  set dir [expr {[dict exists $keys -dir] ? [dict get $keys -dir] \
                   : [file join build run $kind $corner $short [deck::run_folder $sort $pin]]}]
  set run [deck::run_facts $cell $corner $kind $netlist $arcs $sort $pin]
  dict set run integration [deck::integration_keys [dict get $run integration] $keys]

  # Require the max_capacitance record of a tables run
  if { $sort eq "tables" } {
    deck::run_max_capacitance $dir $run
  }

  # Clear the last run's outputs
  file mkdir $dir
  foreach old [glob -nocomplain -directory $dir vacap.log stage*.cir plan*.out s*_*.cir loadmatch*.cir] {
    file delete $old
  }

  # Write the deck
  deck::write $dir $run
}

# Integration settings given on the command line: stops sized or full, a
# share of 0 or more, and the others positive numbers (steps a whole one)
proc vacap::deck::integration_keys { settings keys } {
  if { [dict exists $keys -stops] } {
    if { [dict get $keys -stops] ni {sized full} } {
      error "deck: -stops is '[dict get $keys -stops]', not sized or full"
    }
    dict set settings stops [dict get $keys -stops]
  }
  if { [dict exists $keys -share] } {
    set value [dict get $keys -share]
    if { ![string is double -strict $value] || $value < 0 } {
      error "deck: -share is '$value', not a number of 0 or more"
    }
    dict set settings share $value
  }
  foreach {key name} {-reltol reltol -trtol trtol -steps steps -transitions transitions} {
    if { ![dict exists $keys $key] } {
      continue
    }
    set value [dict get $keys $key]
    set kind [expr {$name eq "steps" ? "entier" : "double"}]
    if { ![string is $kind -strict $value] || $value <= 0 } {
      error "deck: $key is '$value', not a positive [expr {$kind eq "entier" ? "whole number" : "number"}]"
    }
    dict set settings $name $value
  }
  return $settings
}

# Sort and pin of a run name: capacitance, maxcap or pin_PIN
proc vacap::deck::parse_run_name { name } {
  if { $name in {capacitance maxcap} } {
    return [list $name ""]
  }
  if { [regexp {^pin_(\S+)$} $name -> pin] } {
    return [list tables $pin]
  }
  error "deck: no run '$name' (capacitance, maxcap or pin_PIN)"
}

################################################################
# vacap plan DIR STAGE

vacap::define_cmd_args "plan" {DIR STAGE}

proc vacap::cmd_plan { args } {
  check_argc "plan" $args 2 2
  lassign $args dir stage
  file delete [file join $dir stage$stage.cir]
  set run [deck::read_run $dir]
  set log [ngspice_log::read [file join $dir vacap.log]]
  set script [deck::stage_script $dir $run $log $stage [deck::run_max_capacitance $dir $run]]
  write_text [file join $dir stage$stage.cir] $script
}

################################################################
# The max_capacitance record

# Read the max_capacitance that a tables run's own record names by path
proc vacap::deck::run_max_capacitance { dir run } {
  if { ![dict exists $run maxcap_record] } {
    error "deck: the run in $dir is no tables run: it names no max_capacitance record"
  }
  set path [file normalize [file join $dir [dict get $run maxcap_record]]]
  set what "[dict get $run cell] pin [dict get $run pin] at [dict get $run corner name], [dict get $run kind] (tables run $dir)"
  if { ![file exists $path] } {
    error "deck: $what: no max_capacitance record $path"
  }
  return [maxcap_for $path $run "deck: $what"]
}

# Each output's max_capacitance from a record, which must be of the run's
# cell, corner and kind
proc vacap::deck::maxcap_for { path run what } {
  set record [read_maxcap_record $path]
  foreach {key want} [list cell [dict get $run cell] corner [dict get $run corner name] kind [dict get $run kind]] {
    if { [dict get $record $key] ne $want } {
      error "$what: max_capacitance record $path is of $key [dict get $record $key], not $want"
    }
  }
  return [dict get $record max_capacitance]
}

proc vacap::deck::read_maxcap_record { path } {
  set record [vacap::read_record $path]
  foreach key {cell corner kind max_capacitance} {
    if { ![dict exists $record $key] } {
      error "deck: max_capacitance record $path has no $key"
    }
  }
  dict for {out value} [dict get $record max_capacitance] {
    if { $value ne "NOT_MEASURED" && ![string is double -strict $value] } {
      error "deck: max_capacitance record $path: $out is '$value', neither a number nor NOT_MEASURED"
    }
  }
  return $record
}

vacap::define_cmd_args "maxcap-record" {DIR}

# Write DIR/max_capacitance.tcl from a max_capacitance run: each output's
# least load over its arcs, and each arc's own.
proc vacap::cmd_maxcap_record { args } {
  check_argc "maxcap-record" $args 1 1
  set dir [lindex $args 0]
  set run [deck::read_run $dir]
  if { [dict get $run sort] ne "maxcap" } {
    error "maxcap-record: the run in $dir is a [dict get $run sort] run, not a max_capacitance run"
  }
  set log [ngspice_log::read [file join $dir vacap.log]]
  set arcs [dict create]
  foreach key [lsort [dict keys $log maxcap/*]] {
    if { ![string match */runs $key] } {
      dict set arcs $key [dict get $log $key]
    }
  }
  set record [dict create cell [dict get $run cell] corner [dict get $run corner name] \
                kind [dict get $run kind] max_capacitance [deck::max_capacitance $run $log] arcs $arcs]
  write_text [file join $dir max_capacitance.tcl] \
    [record_text "max_capacitance of [dict get $run cell], written by vacap maxcap-record (lib/vacap/deck.tcl)" $record]
  dict for {out value} [dict get $record max_capacitance] {
    puts "vacap: max_capacitance of [config::short_name [dict get $run cell]] $out at [dict get $run corner name], [dict get $run kind]: $value pF"
  }
}

# Find each output's smallest load in pF. One arc that is NOT_MEASURED
# makes the output NOT_MEASURED.
proc vacap::deck::max_capacitance { run log } {
  # Take the smallest load
  set result [dict create]
  foreach group [dict get $run arcs groups] {
    set out [dict get $group output]
    foreach edge {rise fall} {
      foreach state [dict get $group states] {
        set v [vacap::ngspice_log::value $log "maxcap/[vacap::grid::table_id $group $edge]/$state"]
        if { $v eq "NOT_MEASURED" } {
          dict set result $out NOT_MEASURED
        } elseif { ![dict exists $result $out] } {
          dict set result $out [expr {$v * 1e12}]
        } elseif { [dict get $result $out] ne "NOT_MEASURED" } {
          dict set result $out [expr {min([dict get $result $out], $v * 1e12)}]
        }
      }
    }
  }

  # Format the loads
  dict for {out v} $result {
    if { $v ne "NOT_MEASURED" } {
      dict set result $out [vacap::fmt $v]
    }
  }
  return $result
}

proc vacap::deck::table_specs { arcs } {
  # Add both combinational edges
  set specs {}
  foreach group [dict get $arcs groups] {
    foreach edge {rise fall} {
      lappend specs [list $group $edge [dict get $group states]]
    }
  }

  # Add three-state edges with states
  if { [dict exists $arcs three_state_groups] } {
    foreach group [dict get $arcs three_state_groups] {
      foreach edge {rise fall} {
        if { [llength [dict get $group $edge]] > 0 } {
          lappend specs [list $group $edge [dict get $group $edge]]
        }
      }
    }
  }
  return $specs
}

# Refine every table of the run's pin, or of every pin where the run names
# none, up to each output's max_capacitance (pF)
proc vacap::deck::tables { run log maxcap } {
  set max_transition [dict get $run facts default_max_transition]
  set pin [expr {[dict exists $run pin] ? [dict get $run pin] : ""}]
  set tables {}
  foreach spec [table_specs [dict get $run arcs]] {
    lassign $spec group edge states
    if { $pin ne "" && [dict get $group pin] ne $pin } {
      continue
    }
    set id [vacap::grid::table_id $group $edge]

    # Refine a disable table
    if { [dict exists $group type] && [dict get $group type] eq "three_state_disable" } {
      set t [vacap::grid::refine_slews $log $id $states $max_transition]
      lappend tables [dict merge $t [dict create id $id group $group edge $edge cmax ""]]
      continue
    }

    # Refine up to max_capacitance
    set out [dict get $group output]
    set cmax [expr {[dict exists $maxcap $out] ? [dict get $maxcap $out] : "NOT_MEASURED"}]
    if { $cmax eq "NOT_MEASURED" } {
      lappend tables [dict create id $id group $group edge $edge \
                        status not_measured reason "max_capacitance NOT_MEASURED"]
      continue
    }
    set t [vacap::grid::refine $log $id $states $max_transition $cmax [dict get [integration_of $run] share]]
    lappend tables [dict merge $t [dict create id $id group $group edge $edge cmax $cmax]]
  }
  return $tables
}

proc vacap::deck::stage_script { dir run log stage maxcap } {
  variable phases
  set lines [list "*ng_script" \
    "* Stage $stage of the delay and slew tables of [dict get $run cell]," \
    "* written by vacap plan (lib/vacap/deck.tcl) from the measurements so far."]

  # Sort the tables still to run by phase
  set by_phase [dict create]
  foreach table [tables $run $log $maxcap] {
    if { [dict get $table status] eq "need" } {
      dict lappend by_phase [dict get $table phase] $table
    }
  }

  # Write each phase between CPU marks
  set n 0
  set points 0
  foreach phase $phases {
    if { ![dict exists $by_phase $phase] } {
      continue
    }
    lappend lines [cpu_mark stage$stage/$phase/start]
    foreach table [dict get $by_phase $phase] {
      # Group points by state
      set by_state [dict create]
      foreach item [dict get $table need] {
        lassign $item state slew load
        dict lappend by_state $state [list $slew $load]
      }

      # Write a script per state and the calls of its points
      dict for {state pts} $by_state {
        incr n
        set name s${stage}_$n.cir
        vacap::write_text [file join $dir $name] [point_script $run $table $state]
        lappend lines "* [dict get $table id], side state $state"
        if { [llength [dict get $table loads]] == 0 } {
          lappend lines {*}[slew_lines $pts $name]
        } elseif { [string match centres* $phase] } {
          lappend lines {*}[centre_lines $log $table $state $pts $name]
        } else {
          lappend lines {*}[row_lines $log $table $state $pts $name]
        }
        incr points [llength $pts]
      }
    }
    lappend lines [cpu_mark stage$stage/$phase/end]
  }

  # Log the point count
  lappend lines "echo \"vacap: stage$stage/points = $points\" >> vacap.log"
  return "[join $lines \n]\n"
}

# Calls of a table on the slew axis alone, which has no load to size from
proc vacap::deck::slew_lines { pts name } {
  set lines {}
  foreach pt $pts {
    lappend lines "set sl = [lindex $pt 0]" "foreach ld [lindex $pt 1]" "  source $name" "end"
  }
  return $lines
}

# Calls of grid points, each slew row from its heaviest load down, so that
# each point's stop is sized from the heavier one just run. A run of loads
# starts from the next heavier point of the index where the log holds it,
# and at the full stop where it does not.
proc vacap::deck::row_lines { log table state pts name } {
  set id [dict get $table id]
  set loads [dict get $table loads]
  set by_slew [dict create]
  foreach pt $pts {
    dict lappend by_slew [lindex $pt 0] [lindex $pt 1]
  }
  set lines {}
  dict for {slew needed} $by_slew {
    lappend lines "set sl = $slew"
    foreach run [load_runs $loads $needed] {
      set above [expr {[lsearch -exact -real $loads [lindex $run 0]] + 1}]
      set heavier {}
      if { $above < [llength $loads] } {
        set heavier [list [list $slew [lindex $loads $above]]]
      }
      lappend lines {*}[neighbour_bound $log $id $state $heavier] "foreach ld [join $run]" "  source $name" "end"
    }
  }
  return $lines
}

# Needed loads of one row, heaviest first, in runs of neighbours on the
# index
proc vacap::deck::load_runs { loads needed } {
  set runs {}
  set run {}
  set last ""
  foreach load [lsort -real -decreasing $needed] {
    set at [lsearch -exact -real $loads $load]
    if { $at < 0 } {
      error "deck: load $load is not on the index $loads"
    }
    if { $last ne "" && $at != $last - 1 } {
      lappend runs $run
      set run {}
    }
    lappend run $load
    set last $at
  }
  if { [llength $run] } {
    lappend runs $run
  }
  return $runs
}

# Calls of centres, each sized from the largest delay and the largest
# transition of its four corners
proc vacap::deck::centre_lines { log table state pts name } {
  set id [dict get $table id]
  set slews [dict get $table slews]
  set loads [dict get $table loads]
  set smids [vacap::grid::centres $slews]
  set lmids [vacap::grid::centres $loads]
  set lines {}
  foreach pt $pts {
    lassign $pt slew load
    set i [lsearch -exact -real $smids $slew]
    set j [lsearch -exact -real $lmids $load]
    if { $i < 0 || $j < 0 } {
      error "deck: $id: point at slew $slew and load $load is no centre of the index"
    }
    set corners {}
    foreach a [list $i [expr {$i + 1}]] {
      foreach b [list $j [expr {$j + 1}]] {
        lappend corners [list [lindex $slews $a] [lindex $loads $b]]
      }
    }
    lappend lines "set sl = $slew" {*}[neighbour_bound $log $id $state $corners] \
      "set ld = $load" "source $name"
  }
  return $lines
}

# The lines that hand a point the largest delay and transition (s) of the
# given measured points, or no bound where there is none or one of them is
# not measured
proc vacap::deck::neighbour_bound { log id state points } {
  set delay ""
  set transition ""
  foreach pt $points {
    lassign $pt slew load
    set d [vacap::ngspice_log::value $log [vacap::grid::key delay $id $state $slew $load]]
    set t [vacap::ngspice_log::value $log [vacap::grid::key transition $id $state $slew $load]]
    if { $d eq "NOT_MEASURED" || $t eq "NOT_MEASURED" } {
      set delay ""
      break
    }
    set delay [expr {$delay eq "" ? $d : max($delay, $d)}]
    set transition [expr {$transition eq "" ? $t : max($transition, $t)}]
  }
  if { $delay eq "" } {
    return [list "let const.vc_nd = -1e30" "let const.vc_nt = -1e30"]
  }
  return [list "let const.vc_nd = [num $delay]" "let const.vc_nt = [num $transition]"]
}

proc vacap::deck::point_script { run table state } {
  set group [dict get $table group]
  if { [dict exists $group type] && [dict get $group type] eq "three_state_disable" } {
    return [fill [template disable.cir] [disable_mapping $run $table $state]]
  }
  return [fill [template point.cir] [point_mapping $run $table $state]]
}

# Return the input and output edge. A three-state table is named by its
# output edge.
proc vacap::deck::table_edges { table } {
  set group [dict get $table group]
  set edge [dict get $table edge]
  if { [dict exists $group type] } {
    return [list [dict get $group input_edge] $edge]
  }
  return [list $edge [vacap::arcs::output_edge [dict get $group sense] $edge]]
}

# Gather a point's context
proc vacap::deck::table_context { run table } {
  set facts [dict get $run facts]
  set vdd [dict get $run vdd]
  set group [dict get $table group]
  lassign [table_edges $table] edge oedge
  lassign [levels $vdd $edge] v1 v2
  return [list $facts $vdd $group $edge $oedge [dict get $group pin] [dict get $group output] $v1 $v2]
}

# Map templates/disable.cir
proc vacap::deck::disable_mapping { run table state } {
  variable td
  variable retries
  lassign [table_context $run $table] facts vdd group edge oedge pin out v1 v2
  return [dict create \
    ID [dict get $table id] STATE $state EDGE $edge OUTEDGE $oedge \
    OUTLEVEL [expr {$oedge eq "rise" ? 0 : 1}] \
    SIDES [side_alters $state $vdd] SRC [source_name $pin] INNODE [node $pin] \
    HOLDSRC [hold_source $out] HOLDCTL [hold_control $out] \
    CLOAD [load_name $out] LOAD_MIN [num [expr {$vacap::grid::load_min * 1e-12}]] \
    VHOLD [num [expr {[fraction $facts output $oedge] * $vdd}]] \
    V1 $v1 V2 $v2 TD [num $td] \
    RAMP_PER_NS [num [expr {1e-9 * [ramp_per_index $facts $edge]}]] \
    SETTLE_S [num 0.6e-9] RETRIES $retries STEPS [dict get [integration_of $run] steps] \
    VIN [num [expr {[fraction $facts input $edge] * $vdd}]] \
    SHARE1 [num [fraction $facts slew_upper $oedge]] \
    SHARE2 [num [fraction $facts slew_lower $oedge]]]
}

# Map templates/point.cir
proc vacap::deck::point_mapping { run table state } {
  variable td
  variable retries
  lassign [table_context $run $table] facts vdd group edge oedge pin out v1 v2
  set vin [expr {[fraction $facts input $edge] * $vdd}]
  lassign [transition_levels $facts $vdd $oedge] vt1 vt2

  # Start at the other rail
  set hold ""
  if { [dict exists $group type] } {
    set hold start:$out:[vacap::arcs::enable_start $oedge]
  }

  # Guess the settling time from max_capacitance at default_max_transition.
  # A short guess costs one more run, not a wrong value.
  set max_t [expr {[dict get $facts default_max_transition] * 1e-9}]
  set per_f [expr {3.0 * $max_t / ([dict get $table cmax] * 1e-12)}]

  # Map the placeholders
  return [dict create \
    ID [dict get $table id] STATE $state EDGE $edge OUTEDGE $oedge \
    SIDES [side_alters $state $vdd] HOLDS [hold_alters [dict get $run arcs] $hold $vdd] \
    SRC [source_name $pin] INNODE [node $pin] OUTNODE [node $out] CLOAD [load_name $out] \
    V1 $v1 V2 $v2 TD [num $td] \
    RAMP_PER_NS [num [expr {1e-9 * [ramp_per_index $facts $edge]}]] \
    SETTLE_S [num 0.6e-9] SETTLE_PER_F [num $per_f] \
    RETRIES $retries STEPS [dict get [integration_of $run] steps] \
    VIN [num $vin] IN_SHARE [num [expr {($vin - $v1) / ($v2 - $v1)}]] \
    STOP_TRANSITIONS [dict get [integration_of $run] transitions] \
    SIZED [expr {[dict get [integration_of $run] stops] eq "sized" ? 1 : 0}] \
    VOUT [num [expr {[fraction $facts output $oedge] * $vdd}]] \
    VT1 [num $vt1] VT2 [num $vt2]]
}
