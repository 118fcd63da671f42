# The second method

namespace eval vacap::loadmatch {
  # The kit's plain inverters, tried in this order; their subcircuits are
  # copied under new names, so that a cell that is itself inv_1 can sit
  # beside its driver. inv_1 sits in the cell's own circuit. The larger
  # ones are in a second circuit, loaded only where inv_1 is too weak:
  # idle, their devices slowed each table transient of nand2_1 more than
  # twofold, and ngspice 45 takes about three times as long to load a
  # second circuit as the first (18 s against 6 s, measured on nand2_1).
  variable drivers {1 2 4 8 16}
  variable small {1}
  variable large {2 4 8 16}
  variable kit_driver sky130_fd_sc_hd__inv_
  variable own_driver vacap_driver_inv_

  # Input ramps (0 to 100 %, s): the one that picks the driver, and the
  # bounds of the search, which stops within 1 % of cap_slew or after 16
  # runs, by count. Before it brackets, a step takes the ramp at most
  # four times longer or shorter.
  variable fast_ramp 10e-12
  variable slow_ramp 10e-9
  variable search_steps 16
  variable search_grow 4
  variable slew_share 0.01

  # Each run lasts the driver's ramp and `settle` after it, at a step of
  # tstop / points.
  variable settle 1e-9
  variable points 400

  # The sweep of ideal capacitors: geometric, at most `ratio` apart, from
  # the pin's least method-1 value over `margin` to its largest times it.
  variable margin 1.25
  variable ratio 1.1

  # Resistors that connect and cut the drivers, pins and sources, set by
  # alter: 1 ohm closed, 1e12 ohm open. A linear resistor costs the table
  # transients about 4 % where an ideal switch cost 20 % (extracted
  # nand4b_2 at ss_100C_1v60).
  variable closed 1
  variable open 1e12

  # The agreement of the two methods: 5 % of C1 or 0.05 fF (5e-5 pF),
  # whichever is larger.
  variable bound_share 0.05
  variable bound_pf 5e-5
}

################################################################
# The circuit with the reference drivers.

proc vacap::loadmatch::driver_name { size } {
  variable own_driver
  return $own_driver$size
}

# The kit's inverters, each renamed to vacap_driver_inv_SIZE.
proc vacap::loadmatch::drivers_text { sizes } {
  variable kit_driver
  set source [vacap::config::kit_file spice]
  set parts [list "* The kit's plain inverters, copied by vacap deck (lib/vacap/loadmatch.tcl)" \
               "* from libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice and renamed."]
  foreach size $sizes {
    set text [vacap::netlist::subckt_text $source $kit_driver$size]
    if { ![regsub -nocase "^(\\.subckt\\s+)$kit_driver$size\\M" $text "\\1[driver_name $size]" text] } {
      error "loadmatch: cannot rename $kit_driver$size"
    }
    lappend parts $text
  }
  return "[join $parts \n]\n"
}

proc vacap::loadmatch::pin_source_switch { pin } {
  return rsrc_[string tolower $pin]
}

proc vacap::loadmatch::pin_switch { pin } {
  return rpin_[string tolower $pin]
}

proc vacap::loadmatch::driver_switch { size } {
  return rdrv_$size
}

# The alter that closes (1) or opens (0) one of those resistors.
proc vacap::loadmatch::set_switch { name on } {
  variable closed
  variable open
  return "alter $name = [expr {$on ? $closed : $open}]"
}

# The pins that method 2 drives: every pin with capacitance runs.
proc vacap::loadmatch::pins { arcs } {
  return [dict keys [vacap::arcs::cap_runs $arcs]]
}

# The input sources, each behind a closed switch; the drivers, each
# behind a switch onto drv_bus; and a switch from drv_bus to each pin and
# to cref. Every switch but the sources' starts open.
proc vacap::loadmatch::circuit_lines { run sizes } {
  variable closed
  variable open
  set arcs [dict get $run arcs]

  # Drive each input straight from its source where no driver is placed
  if { [llength $sizes] == 0 } {
    set inputs [lmap pin [dict get $arcs inputs] {
      string cat [vacap::deck::source_name $pin] " " [vacap::deck::node $pin] " 0 pulse(0 0 0 1p 1p 1 2)"
    }]
    return [list [join $inputs \n] "* no reference driver"]
  }

  # Put a switch behind each input source
  set inputs {}
  foreach pin [dict get $arcs inputs] {
    set n [vacap::deck::node $pin]
    lappend inputs "[vacap::deck::source_name $pin] src_$n 0 pulse(0 0 0 1p 1p 1 2)" \
      "[pin_source_switch $pin] src_$n $n $closed"
  }

  # Place each driver behind its switch onto drv_bus
  set lines [list "vdrv drv_in 0 pulse(0 0 0 1p 1p 1 2)"]
  set ports [vacap::netlist::ports [vacap::config::kit_file spice] ${vacap::loadmatch::kit_driver}1]
  foreach size $sizes {
    set nodes {}
    foreach port $ports {
      switch -- $port {
        A { lappend nodes drv_in }
        Y { lappend nodes drv_$size }
        default { lappend nodes [vacap::deck::node $port] }
      }
    }
    lappend lines "xdrv_$size [join $nodes] [driver_name $size]" \
      "[driver_switch $size] drv_$size drv_bus $open"
  }

  # Switch drv_bus to each pin and to cref
  foreach pin [pins $arcs] {
    set n [vacap::deck::node $pin]
    lappend lines "[pin_switch $pin] drv_bus $n $open"
  }
  lappend lines "rref drv_bus cref $open" "cref cref 0 1e-15"
  return [list [join $inputs \n] [join $lines \n]]
}

# The circuit of the larger drivers, method2_large.cir, and the driver
# netlists of both circuits, in the run's folder.
proc vacap::loadmatch::write_circuit { dir run } {
  variable small
  variable large
  vacap::write_text [file join $dir drivers.spice] [drivers_text $small]
  vacap::write_text [file join $dir drivers_large.spice] [drivers_text $large]
  set mapping [dict merge [vacap::deck::circuit_parts $run $large] \
                 [dict create DRIVER_NETLIST drivers_large.spice]]
  vacap::write_text [file join $dir method2_large.cir] \
    [vacap::deck::fill [vacap::deck::template method2.cir] $mapping]
}

# The lines of char.cir that run the stages; stage 3 loads the circuit of
# the larger drivers where one is needed.
proc vacap::loadmatch::stage_calls {} {
  set vacap [file join $vacap::root bin vacap]
  set lines [list "* The second method, in the circuits with the reference drivers" \
               [vacap::deck::cpu_mark method2/start]]
  foreach stage {1 2 3 4} {
    lappend lines "shell tclsh $vacap loadmatch . $stage" "source loadmatch$stage.cir"
  }
  lappend lines "echo \"vacap: transients/method2 = \$&vc_m2tran\" >> vacap.log" \
    [vacap::deck::cpu_mark method2/end]
  return [join $lines \n]
}

################################################################
# The pin edges and what each stage runs.

# The capacitance runs of pin on edge, each with its method-1 value in pF
# (or NOT_MEASURED), and the run that method 1 wrote: the largest.
proc vacap::loadmatch::pin_edge { arcs log pin edge } {
  set runs [vacap::liberty_write::allowed_runs [dict get [vacap::arcs::cap_runs $arcs] $pin] $edge]
  lassign [vacap::liberty_write::largest_run $log $pin $runs] best written
  if { $best eq "NOT_MEASURED" } {
    set written ""
  }
  set values {}
  foreach cap_run $runs {
    set v [vacap::ngspice_log::value $log [vacap::arcs::cap_key $pin $cap_run]]
    lappend values [expr {$v eq "NOT_MEASURED" ? $v : $v * 1e12}]
  }
  return [dict create pin $pin edge $edge runs $runs c1 $values written $written best $best]
}

# Every pin edge of a run, pins in the order of their capacitance runs.
proc vacap::loadmatch::pin_edges { arcs log } {
  set list {}
  foreach pin [pins $arcs] {
    foreach edge {rise fall} {
      lappend list [pin_edge $arcs $log $pin $edge]
    }
  }
  return $list
}

# The key tail of a run below method2/PIN/EDGE/delay: its side state, and
# its hold where one is set.
proc vacap::loadmatch::tail { pin cap_run } {
  lassign $cap_run edge
  return [string range [vacap::arcs::cap_key $pin $cap_run] [string length "cap/$pin/$edge/"] end]
}

# The levels and thresholds of one pin edge: the driver's input moves the
# other way, and each delay is timed at that edge's own threshold.
proc vacap::loadmatch::edge_mapping { run pin edge } {
  variable fast_ramp
  variable settle
  variable points
  variable slew_share
  set facts [dict get $run facts]
  set vdd [dict get $run vdd]
  set input_edge [expr {$edge eq "rise" ? "fall" : "rise"}]
  lassign [vacap::deck::levels $vdd $input_edge] dv1 dv2
  lassign [vacap::deck::transition_levels $facts $vdd $edge] va vb
  set target [expr {[dict get $run cap_slew] * 1e-9}]
  set tstop [expr {$vacap::deck::td + $fast_ramp + 10 * $target}]
  return [dict create \
    PIN $pin EDGE $edge DEDGE $input_edge NODE [vacap::deck::node $pin] \
    DV1 $dv1 DV2 $dv2 TD [vacap::deck::num $vacap::deck::td] \
    DVTH [vacap::deck::num [expr {[vacap::deck::fraction $facts input $input_edge] * $vdd}]] \
    VTH [vacap::deck::num [expr {[vacap::deck::fraction $facts input $edge] * $vdd}]] \
    VFROM [vacap::deck::num $va] VTO [vacap::deck::num $vb] \
    TARGET [vacap::deck::num $target] TOLERANCE [vacap::deck::num [expr {$slew_share * $target}]] \
    FAST [vacap::deck::num $fast_ramp] TSTOP [vacap::deck::num $tstop] \
    TSTEP [vacap::deck::num [expr {$tstop / $points}]] \
    SETTLE [vacap::deck::num $settle] POINTS $points \
    CLOSED $vacap::loadmatch::closed OPEN $vacap::loadmatch::open]
}

# The alters that put a run's side state and holds in place, as in
# method 1: every output at the smallest load index, and a three-state
# output that is itself the pin at none.
proc vacap::loadmatch::state_mapping { run pin cap_run } {
  lassign $cap_run edge state hold
  set arcs [dict get $run arcs]
  set loads [lmap out [dict get $arcs outputs] {
    set load [expr {$out eq $pin ? 0 : $vacap::grid::load_min * 1e-12}]
    string cat "alter " [vacap::deck::load_name $out] " = " [vacap::deck::num $load]
  }]
  return [dict create STATE $state TAIL [tail $pin $cap_run] \
            SIDES [join [concat [list [vacap::deck::side_alters $state [dict get $run vdd]]] $loads] \n] \
            HOLDS [vacap::deck::hold_alters $arcs $hold [dict get $run vdd]]]
}

# Connect a pin to drv_bus, its own source cut off; and the reverse, the
# source back at 0 V, still.
proc vacap::loadmatch::connect_lines { arcs pin on } {
  set lines {}
  if { $pin in [dict get $arcs inputs] } {
    lappend lines [set_switch [pin_source_switch $pin] [expr {!$on}]]
    if { !$on } {
      lappend lines "alter @[vacap::deck::source_name $pin]\[pulse\] = \[ 0 0 0 1p 1p 1 2 \]"
    }
  }
  lappend lines [set_switch [pin_switch $pin] $on]
  return $lines
}

# The pick of a driver: for each pin edge still without one, in the state
# that method 1 wrote, the first of sizes that gives the pin an edge as
# fast as cap_slew from a 10 ps ramp, in the cell's own circuit or, where
# circuit is named, in that circuit, loaded first. The last pick names a
# pin edge that none of its sizes can drive.
proc vacap::loadmatch::pick_script { run log circuit sizes last } {
  set arcs [dict get $run arcs]
  set lines {}
  foreach item [pin_edges $arcs $log] {
    dict with item {}
    if { $written eq "" || [dict exists $log method2/$pin/$edge/driver] } {
      continue
    }
    set mapping [dict merge [edge_mapping $run $pin $edge] [state_mapping $run $pin $written]]
    lappend lines "* $pin, $edge edge" [dict get $mapping SIDES] [dict get $mapping HOLDS] \
      {*}[connect_lines $arcs $pin 1] "let const.vc_pick = 0"
    foreach size $sizes {
      lappend lines [vacap::deck::fill [vacap::deck::template method2_pick.cir] \
                       [dict replace $mapping SIZE $size]]
    }
    lappend lines "if vc_pick > 0.5" \
      "  echo \"vacap: method2/$pin/$edge/driver = \$&vc_pick\" >> vacap.log"
    if { $last } {
      lappend lines "else" "  echo \"vacap: method2/$pin/$edge/driver = NOT_MEASURED\" >> vacap.log"
    }
    lappend lines "end" {*}[connect_lines $arcs $pin 0]
  }
  if { [llength $lines] == 0 || $circuit eq "" } {
    return $lines
  }
  return [list "source $circuit.cir" "save [save_list $arcs]" {*}[proof_lines $run $circuit/] {*}$lines]
}

# The match of each pin edge whose driver is one of sizes: the search
# in the written state, every other state at that ramp, and the sweep.
proc vacap::loadmatch::match_script { run log sizes } {
  variable fast_ramp
  variable slow_ramp
  variable search_steps
  variable search_grow
  variable slew_share
  set arcs [dict get $run arcs]
  set lines {}
  foreach item [pin_edges $arcs $log] {
    dict with item {}
    set size [vacap::ngspice_log::value $log method2/$pin/$edge/driver]
    if { $written eq "" || $size eq "NOT_MEASURED" || int($size) ni $sizes } {
      continue
    }
    set size [expr {int($size)}]
    set mapping [dict merge [edge_mapping $run $pin $edge] [dict create SIZE $size]]

    # Search in the written state, from 10 ps if that already meets it
    set fast [vacap::ngspice_log::value $log method2/$pin/$edge/fast/$size]
    set target [expr {[dict get $run cap_slew] * 1e-9}]
    set first [expr {abs($fast - $target) <= $slew_share * $target ? $fast_ramp : sqrt($fast_ramp * $slow_ramp)}]
    set written_mapping [dict merge $mapping [state_mapping $run $pin $written]]
    lappend lines "* $pin, $edge edge, inv_$size" [dict get $written_mapping SIDES] \
      [dict get $written_mapping HOLDS] {*}[connect_lines $arcs $pin 1] \
      [set_switch [driver_switch $size] 1] \
      [vacap::deck::fill [vacap::deck::template method2_match.cir] [dict merge $written_mapping \
        [dict create LOW [vacap::deck::num $fast_ramp] HIGH [vacap::deck::num $slow_ramp] \
           FIRST [vacap::deck::num $first] STEPS $search_steps GROW [vacap::deck::num $search_grow] \
           SECANT_STEP [vacap::deck::secant_step vc_r vc_sl {sqrt(vc_lo * vc_hi)} [vacap::deck::num $search_grow]]]]]

    # Run the other states at that ramp
    foreach cap_run $runs {
      if { $cap_run ne $written } {
        lappend lines [vacap::deck::fill [vacap::deck::template method2_state.cir] \
                         [dict merge $mapping [state_mapping $run $pin $cap_run]]]
      }
    }

    # Sweep the ideal capacitors
    set caps [lmap c [sweep_caps $c1] {vacap::deck::num [expr {$c * 1e-12}]}]
    lappend lines {*}[connect_lines $arcs $pin 0] \
      [vacap::deck::fill [vacap::deck::template method2_sweep.cir] [dict merge $mapping [dict create CAPS [join $caps]]]] \
      [set_switch [driver_switch $size] 0]
  }
  return $lines
}

# The sweep of one pin edge, in pF: geometric from the least method-1
# value over `margin` to the largest times `margin`, steps at most `ratio`.
proc vacap::loadmatch::sweep_caps { c1 } {
  variable margin
  variable ratio
  set values [lmap v $c1 {expr {$v eq "NOT_MEASURED" ? [continue] : $v}}]
  if { [llength $values] == 0 } {
    error "loadmatch: no method-1 value to sweep around"
  }
  set low [expr {[tcl::mathfunc::min {*}$values] / $margin}]
  set high [expr {[tcl::mathfunc::max {*}$values] * $margin}]
  set n [expr {int(ceil(log($high / $low) / log($ratio)))}]
  set caps {}
  for { set i 0 } { $i <= $n } { incr i } {
    lappend caps [expr {$low * pow($high / $low, double($i) / $n)}]
  }
  return $caps
}

proc vacap::loadmatch::save_list { arcs } {
  set saves {v(drv_in) v(cref)}
  foreach pin [pins $arcs] {
    lappend saves "v([vacap::deck::node $pin])"
  }
  return [join $saves]
}

# The corner figures of a circuit of the second method, under
# corner/CIRCUIT/.
proc vacap::loadmatch::proof_lines { run prefix } {
  return [split [vacap::corner_proof::echo_lines [dict get $run ports] $prefix] \n]
}

################################################################
# vacap loadmatch DIR STAGE: the stage's script, from run.tcl and the
# measurements in vacap.log so far.

vacap::define_cmd_args "loadmatch" {DIR STAGE}

proc vacap::cmd_loadmatch { args } {
  check_argc "loadmatch" $args 2 2
  lassign $args dir stage
  set path [file join $dir loadmatch$stage.cir]
  file delete $path
  set run [deck::read_run $dir]
  set log [ngspice_log::read [file join $dir vacap.log]]
  switch -- $stage {
    1 { set lines [loadmatch::pick_script $run $log "" $loadmatch::small 0] }
    2 { set lines [loadmatch::match_script $run $log $loadmatch::small] }
    3 { set lines [loadmatch::pick_script $run $log method2_large $loadmatch::large 1] }
    4 { set lines [loadmatch::match_script $run $log $loadmatch::large] }
    default { error "loadmatch: no stage $stage (1 to 4)" }
  }
  set head [list "*ng_script" "* Stage $stage of the second method of [dict get $run cell]," \
              "* written by vacap loadmatch (lib/vacap/loadmatch.tcl) from the measurements so far."]
  write_text $path "[join [concat $head $lines] \n]\n"
}

################################################################
# vacap cpu-mark DIR KEY: the CPU seconds of the ngspice run that calls
# it, as `vacap: cpu/KEY = S` in DIR/vacap.log.

vacap::define_cmd_args "cpu-mark" {DIR KEY}

proc vacap::cmd_cpu_mark { args } {
  check_argc "cpu-mark" $args 2 2
  lassign $args dir key
  set seconds [loadmatch::ngspice_cpu [pid]]
  set f [open [file join $dir vacap.log] a]
  puts $f "vacap: cpu/$key = $seconds"
  close $f
}

# The user and system CPU seconds of the nearest ngspice above a process.
proc vacap::loadmatch::ngspice_cpu { pid } {
  set ticks 100.0
  catch {set ticks [expr {double([exec getconf CLK_TCK])}]}
  while { $pid > 1 } {
    set stat [vacap::read_text /proc/$pid/stat]
    set close [string last ")" $stat]
    set name [string range $stat [expr {[string first "(" $stat] + 1}] [expr {$close - 1}]]
    set fields [split [string trim [string range $stat [expr {$close + 1}] end]]]
    if { $name eq "ngspice" } {
      return [format %.2f [expr {([lindex $fields 11] + [lindex $fields 12]) / $ticks}]]
    }
    set pid [lindex $fields 1]
  }
  error "cpu-mark: no ngspice above process [pid]"
}

################################################################
# C2 and the agreement, from a run's log.

# The verdict of one pair, C1 and C2 in pF: {error_pct verdict}, the error
# 100 (C2 - C1) / C1.
proc vacap::loadmatch::agree { c1 c2 } {
  variable bound_share
  variable bound_pf
  if { $c1 eq "NOT_MEASURED" || $c2 eq "NOT_MEASURED" } {
    return [list NOT_MEASURED NOT_MEASURED]
  }
  set err [expr {100.0 * ($c2 - $c1) / $c1}]
  set bound [expr {max($bound_share * $c1, $bound_pf)}]
  return [list $err [expr {abs($c2 - $c1) <= $bound ? "AGREE" : "METHODS_DISAGREE"}]]
}

# The sweep of a pin edge from the log: {caps delays}, caps in pF sorted,
# or an error naming what is missing.
proc vacap::loadmatch::sweep_points { log pin edge } {
  set prefix method2/$pin/$edge/sweep/
  set points {}
  foreach key [dict keys $log $prefix*] {
    set c [string range $key [string length $prefix] end]
    set d [dict get $log $key]
    if { ![string is double -strict $c] } {
      error "sweep key $key has no capacitance"
    }
    if { $d eq "NOT_MEASURED" } {
      error "sweep point [vacap::fmt [expr {$c * 1e15}]] fF NOT_MEASURED"
    }
    lappend points [list [expr {$c * 1e12}] $d]
  }
  if { [llength $points] < 2 } {
    error "sweep of [llength $points] points"
  }
  set points [lsort -real -index 0 $points]
  return [list [lmap p $points {lindex $p 0}] [lmap p $points {lindex $p 1}]]
}

# The driver and input ramp of a pin edge, and why there are none.
proc vacap::loadmatch::driver_facts { log pin edge } {
  variable drivers
  variable fast_ramp
  variable slow_ramp
  set size [vacap::ngspice_log::value $log method2/$pin/$edge/driver]
  set ramp [vacap::ngspice_log::value $log method2/$pin/$edge/ramp]
  set reason ""
  if { $size eq "NOT_MEASURED" } {
    set fastest {}
    foreach s $drivers {
      lappend fastest "inv_$s [vacap::ngspice_log::value $log method2/$pin/$edge/fast/$s]"
    }
    set reason "no reference driver up to inv_16 gives a lower-to-upper time of cap_slew from a 10 ps input ramp ([join $fastest {, }] s)"
  } elseif { $ramp eq "NOT_MEASURED" } {
    set reason "no input ramp of inv_[expr {int($size)}] from [vacap::fmt [expr {$fast_ramp * 1e12}]] ps to [vacap::fmt [expr {$slow_ramp * 1e9}]] ns gives cap_slew within 1 % (the search stopped after [vacap::ngspice_log::value $log method2/$pin/$edge/steps] runs)"
  }
  set driver [expr {$size eq "NOT_MEASURED" ? $size : "inv_[expr {int($size)}]"}]
  set ramp_ps [expr {$ramp eq "NOT_MEASURED" ? $ramp : [vacap::fmt [expr {$ramp * 1e12}]]}]
  return [list $driver $ramp_ps $reason]
}

# One record a capacitance run of every pin: C1, C2, the error and the
# verdict, the driver and input ramp of its edge.
proc vacap::loadmatch::records { run log } {
  set records {}
  foreach item [pin_edges [dict get $run arcs] $log] {
    dict with item {}
    lassign [driver_facts $log $pin $edge] driver ramp_ps reason

    # Read the sweep of the pin edge
    set sweep ""
    if { $reason eq "" && [catch {sweep_points $log $pin $edge} sweep] } {
      set reason $sweep
    }

    # Invert the sweep at each state's delay
    foreach cap_run $runs c1_value $c1 {
      set c2 NOT_MEASURED
      set why $reason
      if { $why eq "" } {
        set delay [vacap::ngspice_log::value $log method2/$pin/$edge/delay/[tail $pin $cap_run]]
        if { $delay eq "NOT_MEASURED" } {
          set why "delay into the pin NOT_MEASURED"
        } elseif { [catch {vacap::interp::inverse {*}$sweep $delay} c2] } {
          set why $c2
          set c2 NOT_MEASURED
        }
      }
      if { $written eq "" } {
        set why "method 1 NOT_MEASURED on this pin edge"
      }
      lassign [agree $c1_value $c2] err verdict
      lappend records [dict create pin $pin edge $edge key [vacap::arcs::cap_key $pin $cap_run] \
        written [expr {$cap_run eq $written}] c1 $c1_value c2 $c2 error_pct $err verdict $verdict \
        driver $driver input_ramp_ps $ramp_ps reason $why]
    }
  }
  return $records
}

# C2 of the written run of pin on edge, from the records.
proc vacap::loadmatch::written_c2 { records pin edge } {
  foreach record $records {
    if { [dict get $record pin] eq $pin && [dict get $record edge] eq $edge && [dict get $record written] } {
      return [dict get $record c2]
    }
  }
  return NOT_MEASURED
}

# Each record that is not AGREE, as a line for CELL.missing; a pin edge
# whose method 1 failed has its own line already.
proc vacap::loadmatch::problems { records } {
  set problems {}
  foreach record $records {
    dict with record {}
    if { $verdict eq "AGREE" || [string match "method 1 NOT_MEASURED*" $reason] } {
      continue
    }
    if { $verdict eq "METHODS_DISAGREE" } {
      lappend problems [format "two methods disagree: %s, C1 %.4g fF, C2 %.4g fF (%+.2f %%), bound 5 %% or 0.05 fF (%s, input ramp %s ps)" \
        $key [expr {$c1 * 1e3}] [expr {$c2 * 1e3}] $error_pct $driver $input_ramp_ps]
    } else {
      lappend problems "method 2 NOT_MEASURED: $key: $reason"
    }
  }
  return $problems
}

################################################################
# vacap method2 -md FILE.md DIR ...: both methods side by side, every
# pin, edge and side state of each run, with each run's cost.

vacap::define_cmd_args "method2" {-md file.md [-run text] dir ...}

proc vacap::cmd_method2 { args } {
  parse_key_args "method2" args keys {-md -run}
  check_argc "method2" $args 1 -1
  if { ![dict exists $keys -md] } {
    error [cmd_usage method2]
  }
  set runs {}
  foreach dir $args {
    set path [file join $dir meas.tcl]
    set meas [liberty_write::read_meas $path]
    if { [catch {dict get $meas method2} records] || [catch {dict get $meas cost}] } {
      error "method2: $path holds no second method"
    }
    lappend runs [list $dir $meas]
  }
  set run_text [expr {[dict exists $keys -run] ? [dict get $keys -run] : "vacap method2"}]
  write_text [dict get $keys -md] [loadmatch::report_text $runs $run_text]
  lassign [loadmatch::report_counts $runs] agree other worst
  puts "vacap method2: [llength $runs] runs to [dict get $keys -md]: $agree records AGREE, $other not; largest |C2 - C1| / C1 $worst"
}

# Records that agree, those that do not, and the largest error with its
# place.
proc vacap::loadmatch::report_counts { runs } {
  set agree 0
  set other 0
  set worst ""
  set worst_abs -1
  foreach item $runs {
    lassign $item dir meas
    foreach record [dict get $meas method2] {
      if { [dict get $record verdict] eq "AGREE" } {
        incr agree
      } else {
        incr other
      }
      set err [dict get $record error_pct]
      if { $err ne "NOT_MEASURED" && abs($err) > $worst_abs } {
        set worst_abs [expr {abs($err)}]
        set worst [format "%+.2f %% (%s, %s, %s)" $err [file join {*}[lrange [file split $dir] end-2 end]] \
                     [dict get $record key] [dict get $record verdict]]
      }
    }
  }
  return [list $agree $other [expr {$worst eq "" ? "NOT_MEASURED" : $worst}]]
}

proc vacap::loadmatch::fF { pf } {
  if { $pf eq "NOT_MEASURED" } {
    return $pf
  }
  return [format %.4f [expr {$pf * 1e3}]]
}

proc vacap::loadmatch::pct { x } {
  if { $x eq "NOT_MEASURED" } {
    return $x
  }
  return [format %+.2f $x]
}

proc vacap::loadmatch::report_text { runs run_text } {
  lassign [report_counts $runs] agree other worst
  set lines [list "# The two capacitance methods side by side" "" \
    "Generated by `vacap method2` (lib/vacap/loadmatch.tcl) from meas.tcl of [llength $runs] run folders; made by $run_text." "" \
    "Method 1 (C1) is the charge from the start of an ideal ramp to the pin's delay threshold, over the voltage swept. Method 2 (C2) is the ideal capacitor that gives the reference inverter the same delay to that threshold, at the input ramp that gives the pin a 20 to 80 % time of cap_slew in the state that method 1 wrote (written 1). error = 100 (C2 - C1) / C1; AGREE within 5 % or 0.05 fF." "" \
    "Records: $agree AGREE, $other not. Largest |error|: $worst." ""]

  # Tabulate each run's records
  foreach item $runs {
    lassign $item dir meas
    lappend lines "## [vacap::config::short_name [dict get $meas cell]], [dict get $meas corner name], [dict get $meas kind]" "" \
      "| pin | edge | side state | written | C1 fF | C2 fF | error % | verdict | driver | input ramp ps |" \
      "|---|---|---|---|---|---|---|---|---|---|"
    foreach record [dict get $meas method2] {
      dict with record {}
      set state [string range $key [string length "cap/$pin/$edge/"] end]
      lappend lines "| $pin | $edge | $state | $written | [fF $c1] | [fF $c2] | [pct $error_pct] | $verdict | $driver | $input_ramp_ps |"
    }
    lappend lines ""
  }

  # Tabulate the cost of both parts
  lappend lines "## Cost" "" "Transients and ngspice CPU seconds of each run's capacitance runs (method 1, the Miller report's clamped and driver-on runs included) and of its second method (model load of the larger drivers' circuit included where it was loaded)." "" \
    "| run | capacitance transients | capacitance CPU s | method 2 transients | method 2 CPU s |" "|---|---|---|---|---|"
  foreach item $runs {
    lassign $item dir meas
    set cost [dict get $meas cost]
    lappend lines "| [file join {*}[lrange [file split $dir] end-2 end]] | [dict get $cost capacitance_transients] | [dict get $cost capacitance_cpu_seconds] | [dict get $cost method2_transients] | [dict get $cost method2_cpu_seconds] |"
  }
  return "[join $lines \n]\n"
}
