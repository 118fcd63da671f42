# max_capacitance against direct runs

namespace eval vacap::maxcap_check {
  # Every arc of an output runs once at the written max_capacitance and the
  # largest slew index; the slowest transition over the derate must lie
  # within this share of default_max_transition
  variable bound_pct 1.0

  # Every pin's run is timed into its cpu.txt, as the tables runs are
  variable time_command /usr/bin/time

  # A cell with more instances than this runs one deck for each ramped pin,
  # and a smaller one a single deck (part all). Split by pin, nand4b_2 (8
  # instances) took 2.6 times the CPU of its single deck, because each run
  # loads the models again, and o2bb2ai_4 (24) a third less.
  variable split_instances 16
}

# The verdict of one output: transitions, a dict arc -> written transition
# in ns (or NOT_MEASURED); limit the max_transition in ns. Returns {PASS|FAIL
# worst_arc worst_value error_pct}.
proc vacap::maxcap_check::verdict { transitions limit } {
  variable bound_pct
  if { [dict size $transitions] == 0 } {
    return [list FAIL "" NOT_MEASURED NOT_MEASURED]
  }
  set worst ""
  set worst_value ""
  dict for {arc value} $transitions {
    if { ![string is double -strict $value] } {
      return [list FAIL $arc NOT_MEASURED NOT_MEASURED]
    }
    if { $worst eq "" || $value > $worst_value } {
      set worst $arc
      set worst_value $value
    }
  }
  set err [expr {100.0 * ($worst_value - $limit) / $limit}]
  set ok [expr {abs($err) <= $bound_pct}]
  return [list [expr {$ok ? "PASS" : "FAIL"}] $worst $worst_value $err]
}

# The input pins that the check ramps, in the order of the arcs: the pins
# of the combinational groups. A three-state enable has no such group, so
# it is never ramped here.
proc vacap::maxcap_check::ramped_pins { arcs } {
  set pins {}
  foreach group [dict get $arcs groups] {
    if { [dict get $group pin] ni $pins } {
      lappend pins [dict get $group pin]
    }
  }
  return $pins
}

# The instances of a cell's deck: one for every arc and edge
proc vacap::maxcap_check::instances { arcs } {
  set n 0
  foreach group [dict get $arcs groups] {
    incr n [expr {2 * [llength [dict get $group states]]}]
  }
  return $n
}

# The runs of a cell's check: each ramped pin of a large cell, or all
proc vacap::maxcap_check::parts { arcs } {
  variable split_instances
  if { [instances $arcs] > $split_instances } {
    return [ramped_pins $arcs]
  }
  return all
}

proc vacap::maxcap_check::corner_facts { corner } {
  set c [vacap::config::corner $corner]
  return [vacap::liberty::header_facts [vacap::liberty::read_header \
    [vacap::config::kit_file lib [dict get $c header]]]]
}

# The deck: one instance of each cell for every arc, or for every arc that
# ramps pin where one is given, its output loaded by the written
# max_capacitance, its input ramped at the largest slew index. Returns
# {text facts instances}.
proc vacap::maxcap_check::deck { kind corner cells {pin ""} } {
  set c [vacap::config::corner $corner]
  set facts [corner_facts $corner]
  set vdd [dict get $c vdd]
  set index [dict get $facts default_max_transition]
  set target [expr {$index * 1e-9 * [dict get $facts slew_derate_from_library]}]
  set td $vacap::deck::td
  set title "* vacap maxcap-check: max_capacitance of the $kind $corner library"
  if { $pin ni {"" all} } {
    append title ", the arcs of input pin $pin"
  }
  set lines [list $title \
    "* against one direct run of every arc at that load." \
    "* Written by vacap maxcap-check (lib/vacap/maxcap_check.tcl)." \
    ".lib \"[vacap::config::kit_file models]\" [dict get $c section]"]
  set includes {}
  set body {}
  set meas {}
  set tstop 0
  set n 0
  dict for {cell entry} $cells {
    set arcs [dict get $entry arcs]
    set ports [vacap::netlist::ports [dict get $entry netlist] $cell]
    lappend includes ".include \"[file normalize [dict get $entry netlist]]\""
    foreach group [dict get $arcs groups] {
      if { $pin ni {"" all} && [dict get $group pin] ne $pin } {
        continue
      }
      set out [dict get $group output]
      set cload [dict get $entry max_capacitance $out]
      foreach edge {rise fall} {
        set oedge [vacap::arcs::output_edge [dict get $group sense] $edge]
        set ramp [expr {$index * 1e-9 * [vacap::deck::ramp_per_index $facts $edge]}]
        set tstop [expr {max($tstop, $td + $ramp + 6 * $target)}]
        lassign [vacap::deck::levels $vdd $edge] v1 v2
        lassign [vacap::deck::transition_levels $facts $vdd $oedge] vt1 vt2
        foreach state [dict get $group states] {
          incr n
          set levels [vacap::arcs::state_from_label $state]
          set nodes {}
          foreach port $ports {
            switch -- $port {
              VPWR - VPB { lappend nodes vdd }
              VGND - VNB { lappend nodes 0 }
              default { lappend nodes n${n}_[string tolower $port] }
            }
          }
          foreach input [dict get $arcs inputs] {
            set node n${n}_[string tolower $input]
            if { $input eq [dict get $group pin] } {
              lappend body "v${n}_$input $node 0 pulse($v1 $v2 [vacap::deck::num $td] [vacap::deck::num $ramp] [vacap::deck::num $ramp] 1 2)"
            } else {
              set v [expr {[dict get $levels $input] ? $vdd : 0}]
              lappend body "v${n}_$input $node 0 $v"
            }
          }
          lappend body "x$n [join $nodes] $cell" "c$n n${n}_[string tolower $out] 0 ${cload}p"
          set key "[vacap::config::short_name $cell]/$out/[vacap::grid::table_id $group $edge]/$state"
          lappend meas [list $n [string tolower $out] $oedge $vt1 $vt2 $key]
        }
      }
    }
  }
  if { $n == 0 } {
    error "maxcap-check: no arc of [join [lmap cell [dict keys $cells] {vacap::config::short_name $cell}]] ramps input pin $pin"
  }
  lappend lines {*}$includes ".option scale=1e-6" ".option method=gear trtol=0.15 reltol=1e-4" ".temp [dict get $c temp]" "vdd vdd 0 $vdd" {*}$body \
    ".control" "set num_threads=1"
  set saves {}
  foreach m $meas {
    lappend saves "v(n[lindex $m 0]_[lindex $m 1])"
  }
  lappend lines "save [join $saves]" \
    "tran [vacap::deck::num [expr {$target / 100}]] [vacap::deck::num $tstop]"
  foreach m $meas {
    lassign $m n out oedge vt1 vt2 key
    lappend lines "let t$n = -1e30" \
      "meas tran t$n trig v(n${n}_$out) val=[vacap::deck::num $vt1] $oedge=1 targ v(n${n}_$out) val=[vacap::deck::num $vt2] $oedge=1" \
      "if t$n > -1e29" "  echo \"vacap: $key = \$&t$n\" >> vacap.log" \
      "else" "  echo \"vacap: $key = NOT_MEASURED\" >> vacap.log" "end"
  }
  lappend lines "quit" ".endc" ".end"
  return [list [join $lines \n] $facts [llength $meas]]
}

# The cell groups of a written file: a library's, or one cell group alone
# as vacap liberty writes it.
proc vacap::maxcap_check::cell_groups { lib_path } {
  set groups [vacap::liberty::parse [vacap::read_text $lib_path] $lib_path]
  if { [llength $groups] == 1 } {
    set group [lindex $groups 0]
    switch -- [dict get $group type] {
      library { return [vacap::liberty::groups $group cell] }
      cell { return [list $group] }
    }
  }
  error "maxcap-check: $lib_path is neither one library group nor one cell group"
}

# The cells of a written library or cell group with their
# max_capacitance, arcs and netlists.
proc vacap::maxcap_check::library_cells { kind lib_path } {
  set cells [dict create]
  foreach cell [cell_groups $lib_path] {
    set name [vacap::liberty::name $cell]
    set short [vacap::config::short_name $name]
    set entry [dict create arcs [vacap::arcs::read [file join build arcs $short.tcl]] \
                 netlist [vacap::netlist::path $kind $name]]
    foreach pin [vacap::liberty::groups $cell pin] {
      if { [vacap::liberty::attr $pin direction] eq "output" } {
        dict set entry max_capacitance [vacap::liberty::name $pin] \
          [vacap::liberty::number $pin max_capacitance]
      }
    }
    dict set cells $name $entry
  }
  if { [dict size $cells] == 0 } {
    error "maxcap-check: $lib_path holds no cell"
  }
  return $cells
}

# Verdicts of every output from a run's log; returns {failures lines}.
proc vacap::maxcap_check::judge { cells log facts } {
  set limit [dict get $facts default_max_transition]
  set derate [dict get $facts slew_derate_from_library]
  set failures 0
  set lines {}
  dict for {cell entry} $cells {
    set short [vacap::config::short_name $cell]
    dict for {out cload} [dict get $entry max_capacitance] {
      set transitions [dict create]
      foreach group [dict get $entry arcs groups] {
        if { [dict get $group output] ne $out } {
          continue
        }
        foreach edge {rise fall} {
          foreach state [dict get $group states] {
            set arc "[vacap::grid::table_id $group $edge]/$state"
            set v [vacap::ngspice_log::value $log "$short/$out/$arc"]
            dict set transitions $arc [expr {$v eq "NOT_MEASURED" ? $v : $v * 1e9 / $derate}]
          }
        }
      }
      lassign [verdict $transitions $limit] result arc value err
      if { $result ne "PASS" } {
        incr failures
      }
      lappend lines [format "%s %s %s: max_capacitance %s pF, slowest transition %s ns (%s) against max_transition %s ns, %s %% (bound %s %%)" \
        $result $short $out $cload [vacap::fmt_or $value] $arc [vacap::fmt_or $limit] [vacap::fmt_or $err] $vacap::maxcap_check::bound_pct]
    }
  }
  return [list $failures $lines]
}

proc vacap::fmt_or { value } {
  if { [string is double -strict $value] } {
    return [format %.4g $value]
  }
  return $value
}

vacap::define_cmd_args "maxcap-check" {-lib KIND:CORNER:PATH [-lib ...] [-pin PIN|all | -judge] [-dir folder] [-ngspice command] | -pins CELL}

# The folder of one run of a cell: base/KIND/CORNER/CELL/pin_PIN, or
# CELL/all for the single deck of a small cell, for a library's cell as
# for a cell group alone.
proc vacap::maxcap_check::folder { base kind corner cell pin } {
  return [file join $base $kind $corner [vacap::config::short_name $cell] [expr {$pin eq "all" ? "all" : "pin_$pin"}]]
}

# A cell group that vacap liberty left out: CELL.missing in place of
# CELL.lib. Nothing of it is written, so nothing is checked; returns its
# line, or "" where PATH is not such a cell.
proc vacap::maxcap_check::left_out { kind corner path } {
  set missing [file rootname $path].missing
  if { [file exists $path] || ![file exists $missing] } {
    return ""
  }
  set reason [lindex [split [string trim [vacap::read_text $missing]] \n] 0]
  return "vacap maxcap-check, $kind $corner: [file tail [file rootname $path]] not written, nothing to check ($missing: $reason)"
}

# Write one pin's deck of a cell in dir and run it there under
# time_command, which leaves cpu.txt. Returns {instances cpu_seconds}.
proc vacap::maxcap_check::run_pin { dir kind corner cell entry pin ngspice } {
  variable time_command
  lassign [deck $kind $corner [dict create $cell $entry] $pin] text facts instances
  file delete -force $dir
  file mkdir $dir
  vacap::write_text [file join $dir check.cir] $text
  vacap::write_text [file join $dir .spiceinit] [vacap::read_text [vacap::config::kit_file spinit]]
  if { [catch {vacap::timed_ngspice $dir check.cir $ngspice $time_command} cpu] } {
    error "maxcap-check: $cpu"
  }
  return [list $instances $cpu]
}

# The logs of every ramped pin of the cells, merged: each arc lies in its
# own pin's log. A pin's folder must hold exactly the deck that these
# cells give, so a run of another cell group (an older max_capacitance,
# netlist or corner) fails here and is never judged.
proc vacap::maxcap_check::gather { base kind corner cells } {
  set merged [dict create]
  dict for {cell entry} $cells {
    foreach pin [parts [dict get $entry arcs]] {
      set dir [folder $base $kind $corner $cell $pin]
      if { ![file isdirectory $dir] } {
        error "maxcap-check: no run of [vacap::config::short_name $cell] pin $pin: no folder $dir"
      }
      set deck [file join $dir check.cir]
      lassign [deck $kind $corner [dict create $cell $entry] $pin] text
      if { [vacap::read_text $deck] ne $text } {
        error "maxcap-check: $deck is not the deck that $kind $corner [vacap::config::short_name $cell] gives for pin $pin; run that pin again"
      }
      set path [file join $dir vacap.log]
      dict for {key value} [vacap::ngspice_log::read $path] {
        if { [dict exists $merged $key] } {
          error "maxcap-check: $path holds $key, which another pin's log holds too"
        }
        dict set merged $key $value
      }
    }
  }
  return $merged
}

proc vacap::cmd_maxcap_check { args } {
  # Take every -lib, wherever it stands
  set libs {}
  set rest {}
  while { [llength $args] > 0 } {
    if { [lindex $args 0] eq "-lib" && [llength $args] > 1 } {
      lappend libs [lindex $args 1]
      set args [lrange $args 2 end]
    } else {
      lappend rest [lindex $args 0]
      set args [lrange $args 1 end]
    }
  }
  set args $rest
  parse_key_args "maxcap-check" args keys {-dir -pin -ngspice -pins} flags {-judge}
  check_argc "maxcap-check" $args 0 0

  # List the ramped pins of a cell for make
  if { [dict exists $keys -pins] } {
    if { [llength $libs] > 0 || [dict size $keys] > 1 || [dict exists $flags -judge] } {
      error [cmd_usage maxcap-check]
    }
    puts [maxcap_check::parts [arcs::for_cell [config::full_name [dict get $keys -pins]]]]
    return
  }

  set pin [expr {[dict exists $keys -pin] ? [dict get $keys -pin] : ""}]
  set judge_only [dict exists $flags -judge]
  if { [llength $libs] == 0 || ($pin ne "" && $judge_only) } {
    error [cmd_usage maxcap-check]
  }
  set base [expr {[dict exists $keys -dir] ? [dict get $keys -dir] : [file join build maxcap_check]}]
  set ngspice [expr {[dict exists $keys -ngspice] ? [dict get $keys -ngspice] : "ngspice"}]
  set failures 0
  foreach spec $libs {
    lassign [split $spec :] kind corner path
    set line [maxcap_check::left_out $kind $corner $path]
    if { $line ne "" } {
      puts $line
      continue
    }
    set cells [maxcap_check::library_cells $kind $path]

    # Run the named pin, or every ramped pin in turn
    if { !$judge_only } {
      dict for {cell entry} $cells {
        set short [config::short_name $cell]
        set pins [maxcap_check::parts [dict get $entry arcs]]
        if { $pin ne "" } {
          set ramped [maxcap_check::ramped_pins [dict get $entry arcs]]
          if { $pin ni [list all {*}$ramped] } {
            error "maxcap-check: no arc of $short ramps input pin $pin (the check ramps $ramped)"
          }
          set pins [list $pin]
        }
        foreach p $pins {
          set dir [maxcap_check::folder $base $kind $corner $cell $p]
          lassign [maxcap_check::run_pin $dir $kind $corner $cell $entry $p $ngspice] instances cpu
          puts [format "vacap maxcap-check, %s %s: %s pin %s, %d instances, ngspice %.1f s CPU in %s" \
            $kind $corner $short $p $instances $cpu $dir]
        }
      }
    }
    if { $pin ne "" } {
      continue
    }

    # Judge every output over all its pins' runs
    set log [maxcap_check::gather $base $kind $corner $cells]
    lassign [maxcap_check::judge $cells $log [maxcap_check::corner_facts $corner]] n lines
    puts "vacap maxcap-check, $kind $corner:\n  [join $lines "\n  "]"
    incr failures $n
  }
  if { $failures > 0 } {
    error "maxcap-check: $failures outputs fail"
  }
}
