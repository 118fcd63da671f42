# max_capacitance against direct runs

namespace eval vacap::maxcap_check {
  # Every arc of an output runs once at the written max_capacitance and the
  # largest slew index; the slowest transition over the derate must lie
  # within this share of default_max_transition
  variable bound_pct 1.0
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

# The deck: one instance of each cell for every arc, its output loaded by
# the written max_capacitance, its input ramped at the largest slew index.
proc vacap::maxcap_check::deck { kind corner cells } {
  set c [vacap::config::corner $corner]
  set facts [vacap::liberty::header_facts [vacap::liberty::read_header \
    [vacap::config::kit_file lib [dict get $c header]]]]
  set vdd [dict get $c vdd]
  set index [dict get $facts default_max_transition]
  set target [expr {$index * 1e-9 * [dict get $facts slew_derate_from_library]}]
  set td $vacap::deck::td
  set lines [list "* vacap maxcap-check: max_capacitance of the $kind $corner library" \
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
          foreach pin [dict get $arcs inputs] {
            set node n${n}_[string tolower $pin]
            if { $pin eq [dict get $group pin] } {
              lappend body "v${n}_$pin $node 0 pulse($v1 $v2 [vacap::deck::num $td] [vacap::deck::num $ramp] [vacap::deck::num $ramp] 1 2)"
            } else {
              set v [expr {[dict get $levels $pin] ? $vdd : 0}]
              lappend body "v${n}_$pin $node 0 $v"
            }
          }
          lappend body "x$n [join $nodes] $cell" "c$n n${n}_[string tolower $out] 0 ${cload}p"
          set key "[vacap::config::short_name $cell]/$out/[vacap::grid::table_id $group $edge]/$state"
          lappend meas [list $n [string tolower $out] $oedge $vt1 $vt2 $key]
        }
      }
    }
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
  return [list [join $lines \n] $facts]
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

vacap::define_cmd_args "maxcap-check" {-lib KIND:CORNER:PATH [-lib ...] [-dir folder]}

# The folder of one check: base/KIND/CORNER for a library, and
# base/KIND/CORNER/CELL for a cell group, which make checks as soon as the
# cell is written.
proc vacap::maxcap_check::folder { base kind corner path } {
  set groups [cell_groups $path]
  if { [llength $groups] == 1 && [dict get [lindex $groups 0] type] eq "cell" } {
    return [file join $base $kind $corner [vacap::config::short_name [vacap::liberty::name [lindex $groups 0]]]]
  }
  return [file join $base $kind $corner]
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

proc vacap::cmd_maxcap_check { args } {
  set libs {}
  while { [lindex $args 0] eq "-lib" } {
    lappend libs [lindex $args 1]
    set args [lrange $args 2 end]
  }
  parse_key_args "maxcap-check" args keys {-dir}
  check_argc "maxcap-check" $args 0 0
  if { [llength $libs] == 0 } {
    error [cmd_usage maxcap-check]
  }
  set base [expr {[dict exists $keys -dir] ? [dict get $keys -dir] : [file join build maxcap_check]}]
  set failures 0
  foreach spec $libs {
    lassign [split $spec :] kind corner path
    set line [maxcap_check::left_out $kind $corner $path]
    if { $line ne "" } {
      puts $line
      continue
    }
    set cells [maxcap_check::library_cells $kind $path]
    lassign [maxcap_check::deck $kind $corner $cells] text facts
    set dir [maxcap_check::folder $base $kind $corner $path]
    file delete -force $dir
    file mkdir $dir
    write_text [file join $dir check.cir] $text
    write_text [file join $dir .spiceinit] [read_text [config::kit_file spinit]]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b check.cir > ngspice.log 2>@1} message]
    cd $here
    if { $status } {
      error "maxcap-check: ngspice failed on $dir/check.cir: $message"
    }
    set log [ngspice_log::read [file join $dir vacap.log]]
    lassign [maxcap_check::judge $cells $log $facts] n lines
    puts "vacap maxcap-check, $kind $corner:\n  [join $lines "\n  "]"
    incr failures $n
  }
  if { $failures > 0 } {
    error "maxcap-check: $failures outputs fail"
  }
}
