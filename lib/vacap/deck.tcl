# The deck (part 1): one ngspice control script a cell, corner and netlist
# kind, filled from templates/. It loads the models once, measures the
# input capacitance and max_capacitance, and then sources the stages of the
# delay and slew tables that `vacap plan` writes from the measurements so
# far (grid.tcl). Each point ends with `destroy all`; `save` names only the
# nodes and branches that are measured.

namespace eval vacap::deck {
  # Run settings, all by count: the ramp starts TD after 0; a point's
  # tstop doubles at most three times; a point has at least `steps`
  # time steps (tstep = tstop / steps); max_capacitance doubles its load
  # at most 8 times and bisects at most 24 steps.
  variable td 20e-12
  variable retries 3
  variable steps 200
  variable grow_steps 8
  variable bisect_steps 24
  variable load_start 5e-14
}

proc vacap::deck::template { name } {
  return [vacap::read_text [file join $vacap::root templates $name]]
}

# Replace the upper-case placeholders of a template, the longest first so
# that no placeholder is read inside another.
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
# What a run needs to know, written once as run.tcl in its folder.

proc vacap::deck::run_facts { cell corner_name kind netlist arcs_path } {
  set corner [vacap::config::corner $corner_name]
  set header_path [vacap::config::kit_file lib [dict get $corner header]]
  set facts [vacap::liberty::header_facts [vacap::liberty::read_header $header_path]]
  set arcs [vacap::arcs::read $arcs_path]
  set ports [vacap::netlist::ports $netlist $cell]
  return [dict create cell $cell corner $corner kind $kind \
            netlist [file normalize $netlist] ports $ports \
            header [file tail $header_path] facts $facts arcs $arcs \
            vdd [dict get $corner vdd] cap_slew [vacap::config::cap_slew] \
            models [vacap::config::kit_file models]]
}

proc vacap::deck::read_run { dir } {
  set text [vacap::read_text [file join $dir run.tcl]]
  regsub -all -line {^#.*$} $text "" text
  return [string trim $text]
}

# Thresholds of an edge as fractions: lower, upper, and the delay threshold
# of an input or output.
proc vacap::deck::fraction { facts name edge } {
  return [expr {[dict get $facts ${name}_threshold_pct_$edge] / 100.0}]
}

# The full 0 to 100 % time of a ramp whose slew index is one time unit: the
# lower-to-upper time is the index times the derate (architecture,
# section 6), and a straight ramp spends (upper - lower) of its time there.
proc vacap::deck::ramp_per_index { facts edge } {
  set span [expr {[fraction $facts slew_upper $edge] - [fraction $facts slew_lower $edge]}]
  return [expr {[dict get $facts slew_derate_from_library] / $span}]
}

# Levels of an input edge: start and end of its pulse.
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

# alter lines that hold each side input of a state at its level.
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

################################################################
# The deck frame, the capacitance runs and the max_capacitance searches.

# parts: which of capacitance, maxcap and stages the control block runs
# (all of them in a characterisation; fewer in a test deck).
proc vacap::deck::write { dir run {parts {capacitance maxcap stages}} } {
  set facts [dict get $run facts]
  set arcs [dict get $run arcs]
  set vdd [dict get $run vdd]
  set corner [dict get $run corner]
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
  set inputs {}
  set saves {}
  foreach pin [dict get $arcs inputs] {
    lappend inputs "[source_name $pin] [node $pin] 0 pulse(0 0 0 1p 1p 1 2)"
    lappend saves "v([node $pin])" "i([source_name $pin])"
  }
  set loads {}
  foreach pin [dict get $arcs outputs] {
    lappend loads "[load_name $pin] [node $pin] 0 [num [expr {$vacap::grid::load_min * 1e-12}]]"
    lappend saves "v([node $pin])"
  }
  set text [fill [template char.cir] [dict create \
    CELL [dict get $run cell] CORNER [dict get $corner name] KIND [dict get $run kind] \
    MODELS [dict get $run models] SECTION [dict get $corner section] \
    NETLIST [dict get $run netlist] TEMP [dict get $corner temp] \
    SUPPLIES [join $supplies \n] INPUTS [join $inputs \n] \
    PORTS [join $port_nodes] LOADS [join $loads \n] \
    SAVES "save [join $saves]" \
    CSPARAMS [vacap::corner_proof::csparam_lines] \
    PROOF_FIGURES [vacap::corner_proof::echo_lines [dict get $run ports]] \
    CAPACITANCE [expr {"capacitance" in $parts ? [capacitance_blocks $run] : ""}] \
    MAXCAP [expr {"maxcap" in $parts ? [maxcap_blocks $run] : ""}] \
    STAGES [expr {"stages" in $parts ? [stage_calls $dir] : ""}]]]
  vacap::write_text [file join $dir char.cir] $text
  # ngspice reads the kit's settings (hsa compatibility) from .spiceinit
  # in the folder it runs in.
  vacap::write_text [file join $dir .spiceinit] [vacap::read_text [vacap::config::kit_file spinit]]
  vacap::write_text [file join $dir run.tcl] "# Run of [dict get $run cell], written by vacap deck (lib/vacap/deck.tcl).\n$run\n"
}

# Method 1 on every side state of every input pin, both edges; the output
# carries the smallest load index.
proc vacap::deck::capacitance_blocks { run } {
  variable td
  set facts [dict get $run facts]
  set vdd [dict get $run vdd]
  set arcs [dict get $run arcs]
  set blocks {}
  foreach pin [dict get $arcs inputs] {
    foreach state [dict get $arcs pins $pin states] {
      foreach edge {rise fall} {
        set lower [fraction $facts slew_lower $edge]
        set upper [fraction $facts slew_upper $edge]
        set ramp [expr {[dict get $run cap_slew] * 1e-9 / ($upper - $lower)}]
        lassign [levels $vdd $edge] v1 v2
        if { $edge eq "rise" } {
          set first $lower
          set second $upper
        } else {
          set first $upper
          set second $lower
        }
        set tstop [expr {$td + 1.05 * $ramp}]
        lappend blocks [fill [template cap.cir] [dict create \
          PIN $pin STATE $state EDGE $edge SIDES [side_alters $state $vdd] \
          SRC [source_name $pin] NODE [node $pin] V1 $v1 V2 $v2 \
          TD [num $td] RAMP [num $ramp] CLOAD [first_load $arcs] \
          LOAD [num [expr {$vacap::grid::load_min * 1e-12}]] \
          TSTEP [num [expr {$ramp / 400}]] TSTOP [num $tstop] \
          FIRST [expr {$first == $lower ? "lower" : "upper"}] \
          SECOND [expr {$second == $upper ? "upper" : "lower"}] \
          VFIRST [num [expr {$first * $vdd}]] VSECOND [num [expr {$second * $vdd}]] \
          SWING [num [expr {($upper - $lower) * $vdd}]] \
          KEY "cap/$pin/$edge/$state"]]
      }
    }
  }
  return [join $blocks \n]
}

# Every output load sits at the smallest load index during capacitance
# runs: all outputs are set in one alter line each.
proc vacap::deck::first_load { arcs } {
  return [load_name [lindex [dict get $arcs outputs] 0]]
}

# One bisection per output, timing group, input edge and side state; the
# planner takes the smallest load over them, the worst arc.
proc vacap::deck::maxcap_blocks { run } {
  variable td
  variable grow_steps
  variable bisect_steps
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
      set oedge [vacap::arcs::output_edge [dict get $group sense] $edge]
      set ramp [expr {$max_index * 1e-9 * [ramp_per_index $facts $edge]}]
      set target [expr {$max_index * 1e-9 * [dict get $facts slew_derate_from_library]}]
      lassign [levels $vdd $edge] v1 v2
      lassign [transition_levels $facts $vdd $oedge] vt1 vt2
      set tstop [expr {$td + $ramp + 10 * $target}]
      foreach state [dict get $group states] {
        lappend blocks [fill [template maxcap.cir] [dict create \
          OUT $out PIN $pin STATE $state EDGE $edge \
          SIDES [side_alters $state $vdd] SRC [source_name $pin] \
          V1 $v1 V2 $v2 TD [num $td] RAMP [num $ramp] \
          CLOAD [load_name $out] OUTNODE [node $out] OUTEDGE $oedge \
          VT1 [num $vt1] VT2 [num $vt2] TARGET [num $target] \
          LOAD_START [num $load_start] GROW_STEPS $grow_steps \
          BISECT_STEPS $bisect_steps \
          TSTEP [num [expr {$tstop / 400}]] TSTOP [num $tstop] \
          KEY "maxcap/[vacap::grid::table_id $group $edge]/$state"]]
      }
    }
  }
  return [join $blocks \n]
}

# The output levels at which a transition is timed, in the order the edge
# crosses them.
proc vacap::deck::transition_levels { facts vdd oedge } {
  set lower [expr {[fraction $facts slew_lower $oedge] * $vdd}]
  set upper [expr {[fraction $facts slew_upper $oedge] * $vdd}]
  return [expr {$oedge eq "rise" ? [list $lower $upper] : [list $upper $lower]}]
}

# The four stages of the tables: each asks the planner for its script and
# sources it.
proc vacap::deck::stage_calls { dir } {
  set vacap [file join $vacap::root bin vacap]
  set lines {}
  foreach stage {1 2 3 4} {
    lappend lines "shell tclsh $vacap plan . $stage"
    lappend lines "source stage$stage.cir"
  }
  return [join $lines \n]
}

################################################################
# vacap deck CELL CORNER KIND

vacap::define_cmd_args "deck" {CELL CORNER KIND [-netlist file] [-arcs file] [-dir folder]}

proc vacap::cmd_deck { args } {
  parse_key_args "deck" args keys {-netlist -arcs -dir}
  check_argc "deck" $args 3 3
  lassign $args short corner kind
  set cell [config::full_name $short]
  set short [config::short_name $cell]
  set netlist [expr {[dict exists $keys -netlist] ? [dict get $keys -netlist] \
                       : [netlist::path $kind $cell]}]
  set arcs [expr {[dict exists $keys -arcs] ? [dict get $keys -arcs] \
                    : [file join build arcs $short.tcl]}]
  set dir [expr {[dict exists $keys -dir] ? [dict get $keys -dir] \
                   : [file join build run $kind $corner $short]}]
  file mkdir $dir
  foreach old [glob -nocomplain -directory $dir vacap.log stage*.cir plan*.out s*_*.cir] {
    file delete $old
  }
  deck::write $dir [deck::run_facts $cell $corner $kind $netlist $arcs]
}

################################################################
# vacap plan DIR STAGE: the next stage's script, from run.tcl and the
# measurements in vacap.log so far.

vacap::define_cmd_args "plan" {DIR STAGE}

proc vacap::cmd_plan { args } {
  check_argc "plan" $args 2 2
  lassign $args dir stage
  file delete [file join $dir stage$stage.cir]
  set run [deck::read_run $dir]
  set log [ngspice_log::read [file join $dir vacap.log]]
  set script [deck::stage_script $dir $run $log $stage]
  write_text [file join $dir stage$stage.cir] $script
}

# max_capacitance of each output: the smallest load over its arcs, in pF,
# or NOT_MEASURED.
proc vacap::deck::max_capacitance { run log } {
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
  dict for {out v} $result {
    if { $v ne "NOT_MEASURED" } {
      dict set result $out [vacap::fmt $v]
    }
  }
  return $result
}

# The refinement state of every table of the run.
proc vacap::deck::tables { run log } {
  set maxcap [max_capacitance $run $log]
  set max_transition [dict get $run facts default_max_transition]
  set tables {}
  foreach group [dict get $run arcs groups] {
    foreach edge {rise fall} {
      set id [vacap::grid::table_id $group $edge]
      set cmax [dict get $maxcap [dict get $group output]]
      if { $cmax eq "NOT_MEASURED" } {
        lappend tables [dict create id $id group $group edge $edge \
                          status not_measured reason "max_capacitance NOT_MEASURED"]
        continue
      }
      set t [vacap::grid::refine $log $id [dict get $group states] $max_transition $cmax]
      lappend tables [dict merge $t [dict create id $id group $group edge $edge cmax $cmax]]
    }
  }
  return $tables
}

proc vacap::deck::stage_script { dir run log stage } {
  set lines [list "*ng_script" \
    "* Stage $stage of the delay and slew tables of [dict get $run cell]," \
    "* written by vacap plan (lib/vacap/deck.tcl) from the measurements so far."]
  set n 0
  set points 0
  foreach table [tables $run $log] {
    if { [dict get $table status] ne "need" } {
      continue
    }
    set by_state [dict create]
    foreach item [dict get $table need] {
      lassign $item state slew load
      dict lappend by_state $state [list $slew $load]
    }
    dict for {state pts} $by_state {
      incr n
      set name s${stage}_$n.cir
      vacap::write_text [file join $dir $name] [point_script $run $table $state]
      lappend lines "* [dict get $table id], side state $state"
      set by_slew [dict create]
      foreach pt $pts {
        dict lappend by_slew [lindex $pt 0] [lindex $pt 1]
      }
      dict for {slew loads} $by_slew {
        lappend lines "set sl = $slew" "foreach ld $loads" "  source $name" "end"
        incr points [llength $loads]
      }
    }
  }
  lappend lines "echo \"vacap: stage$stage/points = $points\" >> vacap.log"
  return "[join $lines \n]\n"
}

proc vacap::deck::point_script { run table state } {
  return [fill [template point.cir] [point_mapping $run $table $state]]
}

# The placeholders of templates/point.cir for one table and side state.
proc vacap::deck::point_mapping { run table state } {
  variable td
  variable retries
  variable steps
  set facts [dict get $run facts]
  set vdd [dict get $run vdd]
  set group [dict get $table group]
  set edge [dict get $table edge]
  set oedge [vacap::arcs::output_edge [dict get $group sense] $edge]
  set pin [dict get $group pin]
  set out [dict get $group output]
  lassign [levels $vdd $edge] v1 v2
  lassign [transition_levels $facts $vdd $oedge] vt1 vt2
  # Settling time: a guess from max_capacitance, where the transition is
  # default_max_transition; a short guess costs one more run, not a value.
  set max_t [expr {[dict get $facts default_max_transition] * 1e-9}]
  set per_f [expr {3.0 * $max_t / ([dict get $table cmax] * 1e-12)}]
  return [dict create \
    ID [dict get $table id] STATE $state EDGE $edge OUTEDGE $oedge \
    SIDES [side_alters $state $vdd] SRC [source_name $pin] \
    INNODE [node $pin] OUTNODE [node $out] CLOAD [load_name $out] \
    V1 $v1 V2 $v2 TD [num $td] \
    RAMP_PER_NS [num [expr {1e-9 * [ramp_per_index $facts $edge]}]] \
    SETTLE_S [num 0.6e-9] SETTLE_PER_F [num $per_f] \
    RETRIES $retries STEPS $steps \
    VIN [num [expr {[fraction $facts input $edge] * $vdd}]] \
    VOUT [num [expr {[fraction $facts output $oedge] * $vdd}]] \
    VT1 [num $vt1] VT2 [num $vt2]]
}
