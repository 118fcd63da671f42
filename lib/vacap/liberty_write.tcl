# The Liberty writer (part 3), and the reading of a run into the figures
# it writes (vacap measure).
#
# rise_capacitance and fall_capacitance are the largest over the allowed
# side states; capacitance is their mean, the kit's convention. A table
# holds the pointwise maximum over the states chosen by screening, on the
# index that refinement reached. A cell is written only when every figure
# was measured and every table passed refinement; otherwise its reasons are
# written to CELL.missing and the cell is left out of the library.

namespace eval vacap::liberty_write {}

################################################################
# vacap measure DIR: the figures of one run, from run.tcl and vacap.log.

proc vacap::liberty_write::measure { dir } {
  set run [vacap::deck::read_run $dir]
  set log [vacap::ngspice_log::read [file join $dir vacap.log]]
  set arcs [dict get $run arcs]
  set facts [dict get $run facts]
  set problems {}
  set pins [dict create]
  dict for {pin runs} [vacap::arcs::cap_runs $arcs] {
    set entry [dict create]
    foreach edge {rise fall} {
      set best ""
      set best_state ""
      foreach cap_run [allowed_runs $runs $edge] {
        set key [vacap::arcs::cap_key $pin $cap_run]
        set v [vacap::ngspice_log::value $log $key]
        if { $v eq "NOT_MEASURED" } {
          lassign $cap_run - state hold
          lappend problems "capacitance of $pin, $edge edge, side state $state[expr {$hold ne "" ? ", $hold" : ""}] NOT_MEASURED"
          set best NOT_MEASURED
          break
        }
        set v [expr {$v * 1e12}]
        if { $best eq "" || $v > $best } {
          set best $v
          set best_state [join [lrange $cap_run 1 end] /]
        }
      }
      if { $best eq "" } {
        lappend problems "capacitance of $pin, $edge edge: no run"
        set best NOT_MEASURED
      }
      dict set entry ${edge}_capacitance $best
      dict set entry ${edge}_state [string trimright $best_state /]
    }
    if { [dict get $entry rise_capacitance] ne "NOT_MEASURED" \
           && [dict get $entry fall_capacitance] ne "NOT_MEASURED" } {
      dict set entry capacitance [expr {([dict get $entry rise_capacitance] \
                                           + [dict get $entry fall_capacitance]) / 2.0}]
    } else {
      dict set entry capacitance NOT_MEASURED
    }
    dict set pins $pin $entry
  }
  set maxcap [vacap::deck::max_capacitance $run $log]
  dict for {out v} $maxcap {
    if { $v eq "NOT_MEASURED" } {
      lappend problems "max_capacitance of $out NOT_MEASURED"
    }
  }
  set derate [dict get $facts slew_derate_from_library]
  set timing {}
  foreach table [vacap::deck::tables $run $log] {
    set id [dict get $table id]
    set status [dict get $table status]
    if { $status ne "ok" } {
      set reason [expr {[dict exists $table reason] ? [dict get $table reason] : $status}]
      if { $status eq "need" } {
        set reason "[llength [dict get $table need]] points never run"
      }
      if { [dict exists $table worst] } {
        append reason "; worst centre: [vacap::grid::describe_worst [dict get $table worst]]"
      }
      lappend problems "table $id: $reason"
      continue
    }
    set group [dict get $table group]
    lassign [vacap::deck::table_edges $table] - oedge
    set type [expr {[dict exists $group type] ? [dict get $group type] : "combinational"}]
    set transition {}
    foreach row [dict get $table transition] {
      set written {}
      foreach v $row {
        lappend written [expr {$v / $derate}]
      }
      lappend transition $written
    }
    lappend timing [dict create pin [dict get $group pin] output [dict get $group output] \
      sense [dict get $group sense] type $type edge $oedge states [dict get $table states] \
      index_1 [dict get $table slews] index_2 [dict get $table loads] \
      delay [dict get $table delay] transition $transition rounds [dict get $table rounds] \
      worst [dict get $table worst]]
  }
  return [dict create cell [dict get $run cell] corner [dict get $run corner] \
            kind [dict get $run kind] header [dict get $run header] facts $facts \
            arcs $arcs pins $pins max_capacitance $maxcap timing $timing \
            transients [vacap::ngspice_log::value $log transients] problems $problems]
}

# The runs over which a pin's capacitance is the largest, on one edge:
# every capacitance run of arcs.tcl (every side state; on a three-state
# cell, a pin of the function driver off with the output held at each
# rail, and the output itself driver off).
proc vacap::liberty_write::allowed_runs { runs edge } {
  set list {}
  foreach run $runs {
    if { [lindex $run 0] eq $edge } {
      lappend list $run
    }
  }
  return $list
}

vacap::define_cmd_args "measure" {DIR [-out file] [-cpu seconds] [-rss kbytes]}

proc vacap::cmd_measure { args } {
  parse_key_args "measure" args keys {-out -cpu -rss}
  check_argc "measure" $args 1 1
  set dir [lindex $args 0]
  set meas [liberty_write::measure $dir]
  foreach {key name} {-cpu cpu_seconds -rss max_rss_kb} {
    dict set meas $name [expr {[dict exists $keys $key] ? [dict get $keys $key] : "NOT_MEASURED"}]
  }
  set out [expr {[dict exists $keys -out] ? [dict get $keys -out] : [file join $dir meas.tcl]}]
  write_text $out "# Figures of [dict get $meas cell], written by vacap measure (lib/vacap/liberty_write.tcl).\n$meas\n"
  puts [format "vacap: run %s %s %s: %s transients, %s CPU s, %s kB at most%s" \
          [config::short_name [dict get $meas cell]] [dict get $meas corner name] \
          [dict get $meas kind] [dict get $meas transients] [dict get $meas cpu_seconds] \
          [dict get $meas max_rss_kb] \
          [expr {[llength [dict get $meas problems]] ? ", [llength [dict get $meas problems]] problems" : ""}]]
}

proc vacap::liberty_write::read_meas { path } {
  set text [vacap::read_text $path]
  regsub -all -line {^#.*$} $text "" text
  return [string trim $text]
}

################################################################
# Writing Liberty.

proc vacap::liberty_write::library_name { kind corner } {
  return "vacap_hd_${kind}_$corner"
}

proc vacap::liberty_write::num { x } {
  return [format %.6g $x]
}

proc vacap::liberty_write::pf { x } {
  return [format %.6g $x]
}

proc vacap::liberty_write::row_text { values } {
  set items {}
  foreach v $values {
    lappend items [num $v]
  }
  return "\"[join $items {, }]\""
}

# A table on input_net_transition and total_output_net_capacitance, or,
# with no index_2, on input_net_transition alone (three_state_disable). It
# names the template of its own shape (template_name), whose index has the
# table's length: ABC, which Yosys maps with, stops on a table whose index
# length differs from its template's (design review R1).
proc vacap::liberty_write::table_text { indent name index_1 index_2 rows } {
  set pad [string repeat " " $indent]
  set template [template_name [llength $index_1] [llength $index_2]]
  if { [llength $index_2] == 0 } {
    return [join [list "$pad$name ($template) \{" \
      "$pad  index_1 ([row_text $index_1]);" \
      "$pad  values ([row_text [lindex $rows 0]]);" "$pad\}"] \n]
  }
  set lines [list "$pad$name ($template) \{" \
    "$pad  index_1 ([row_text $index_1]);" \
    "$pad  index_2 ([row_text $index_2]);"]
  set row_lines {}
  foreach row $rows {
    lappend row_lines "$pad    [row_text $row]"
  }
  lappend lines "$pad  values ( \\" "[join $row_lines ", \\\n"] \\" "$pad  );" "$pad\}"
  return [join $lines \n]
}

# The cell group.
proc vacap::liberty_write::cell_text { meas area } {
  set arcs [dict get $meas arcs]
  set max_transition [dict get $meas facts default_max_transition]
  set lines [list "  cell (\"[dict get $meas cell]\") \{" "    area : [num $area];"]
  foreach {pg type} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
    lappend lines "    pg_pin (\"$pg\") \{" "      pg_type : \"$type\";" \
      "      voltage_name : \"$pg\";" "    \}"
  }
  foreach pin [dict get $arcs inputs] {
    set p [dict get $meas pins $pin]
    lappend lines "    pin (\"$pin\") \{" \
      "      direction : \"input\";" \
      "      related_power_pin : \"VPWR\";" \
      "      related_ground_pin : \"VGND\";" \
      "      capacitance : [pf [dict get $p capacitance]];" \
      "      rise_capacitance : [pf [dict get $p rise_capacitance]];" \
      "      fall_capacitance : [pf [dict get $p fall_capacitance]];" \
      "      max_transition : [num $max_transition];" \
      "    \}"
  }
  foreach out [dict get $arcs outputs] {
    lappend lines "    pin (\"$out\") \{" \
      "      direction : \"output\";" \
      "      function : \"[dict get $arcs functions $out]\";"
    if { [dict exists $arcs three_state $out] } {
      # Measured driver off, as an input's (architecture, section 6).
      set p [dict get $meas pins $out]
      lappend lines "      three_state : \"[dict get $arcs three_state $out]\";" \
        "      capacitance : [pf [dict get $p capacitance]];" \
        "      rise_capacitance : [pf [dict get $p rise_capacitance]];" \
        "      fall_capacitance : [pf [dict get $p fall_capacitance]];"
    }
    lappend lines "      related_power_pin : \"VPWR\";" \
      "      related_ground_pin : \"VGND\";" \
      "      max_capacitance : [pf [dict get $meas max_capacitance $out]];" \
      "      max_transition : [num $max_transition];"
    foreach group [timing_groups $arcs $out] {
      set type [expr {[dict exists $group type] ? [dict get $group type] : "combinational"}]
      lappend lines "      timing () \{" \
        "        related_pin : \"[dict get $group pin]\";" \
        "        timing_sense : \"[dict get $group sense]\";" \
        "        timing_type : \"$type\";"
      foreach edge {rise fall} {
        set t [find_timing $meas $group $type $edge]
        if { $t eq "" } {
          continue
        }
        lappend lines [table_text 8 cell_$edge [dict get $t index_1] [dict get $t index_2] [dict get $t delay]]
        lappend lines [table_text 8 ${edge}_transition [dict get $t index_1] [dict get $t index_2] [dict get $t transition]]
      }
      lappend lines "      \}"
    }
    lappend lines "    \}"
  }
  lappend lines "  \}"
  return [join $lines \n]
}

# The timing groups of an output: combinational, then three-state.
proc vacap::liberty_write::timing_groups { arcs out } {
  set list {}
  set all [dict get $arcs groups]
  if { [dict exists $arcs three_state_groups] } {
    lappend all {*}[dict get $arcs three_state_groups]
  }
  foreach group $all {
    if { [dict get $group output] eq $out } {
      lappend list $group
    }
  }
  return $list
}

# The table of a group on an output edge. A combinational group has both;
# a three-state group only those edges that some side state gives (""
# where none does).
# The template of a table shape: vacap_delay_9x12 (9 slews, 12 loads), or
# vacap_delay_8 on the slew axis alone.
proc vacap::liberty_write::template_name { slews loads } {
  if { $slews < 2 || ($loads != 0 && $loads < 2) } {
    error "liberty_write: no table of $slews slews and $loads loads"
  }
  return [expr {$loads == 0 ? "vacap_delay_$slews" : "vacap_delay_${slews}x$loads"}]
}

# The lu_table_template groups of the templates that text names, one a
# shape, sorted; each index counts 1 to its length (every table carries its
# own index_1 and index_2).
proc vacap::liberty_write::templates_text { text } {
  set names {}
  foreach {- name} [regexp -all -inline {(?:cell_rise|cell_fall|rise_transition|fall_transition)\s*\(\s*"?([^)"\s]*)"?\s*\)} $text] {
    if { ![regexp {^vacap_delay_[0-9]+(x[0-9]+)?$} $name] } {
      error "liberty_write: a table names the template '$name', which is no table shape"
    }
    lappend names $name
  }
  set lines {}
  foreach name [lsort -dictionary -unique $names] {
    regexp {^vacap_delay_([0-9]+)(?:x([0-9]+))?$} $name -> slews loads
    lappend lines "  lu_table_template (\"$name\") \{" \
      "    variable_1 : \"input_net_transition\";"
    if { $loads ne "" } {
      lappend lines "    variable_2 : \"total_output_net_capacitance\";"
    }
    lappend lines "    index_1 ([count_text $slews]);"
    if { $loads ne "" } {
      lappend lines "    index_2 ([count_text $loads]);"
    }
    lappend lines "  \}"
  }
  return [join $lines \n]
}

proc vacap::liberty_write::count_text { n } {
  set items {}
  for { set i 1 } { $i <= $n } { incr i } {
    lappend items $i
  }
  return "\"[join $items {, }]\""
}

proc vacap::liberty_write::find_timing { meas group type edge } {
  foreach t [dict get $meas timing] {
    if { [dict get $t pin] eq [dict get $group pin] && [dict get $t output] eq [dict get $group output] \
           && [dict get $t sense] eq [dict get $group sense] \
           && ([dict exists $t type] ? [dict get $t type] : "combinational") eq $type \
           && [dict get $t edge] eq $edge } {
      return $t
    }
  }
  if { $type ne "combinational" && [llength [dict get $group $edge]] == 0 } {
    return ""
  }
  error "liberty_write: no $edge table for [dict get $group pin] to [dict get $group output] ($type, [dict get $group sense])"
}

# The library header: units, thresholds, derate and max transition as the
# shipped header gives them; the corner's own conditions.
proc vacap::liberty_write::header_text { kind corner facts header_file } {
  set c [vacap::config::corner $corner]
  set name [library_name $kind $corner]
  set lines [list "/* $name: sky130_fd_sc_hd cells characterised by vacap with ngspice," \
    "   [dict get $c section] models at [dict get $c vdd] V and [dict get $c temp] C, $kind netlists." \
    "   Written by vacap merge (lib/vacap/liberty_write.tcl). Units, thresholds, derate" \
    "   and default_max_transition are read from the header of $header_file."]
  if { [dict get $c shipped] eq "" } {
    lappend lines "   The kit ships no Liberty at this corner: its figures are judged against" \
      "   direct ngspice runs only."
  }
  lappend lines "   rise_capacitance and fall_capacitance: the largest over the allowed side" \
    "   states (method 1); capacitance: their mean. Each table: the slowest allowed" \
    "   side state at each point, on its own refined index. */" \
    "library (\"$name\") \{" \
    "  technology (\"cmos\");" \
    "  delay_model : \"table_lookup\";" \
    "  time_unit : \"[dict get $facts time_unit]\";" \
    "  voltage_unit : \"[dict get $facts voltage_unit]\";" \
    "  current_unit : \"[dict get $facts current_unit]\";" \
    "  capacitive_load_unit (1, \"pf\");"
  foreach key $vacap::liberty::timing_keys {
    lappend lines "  $key : [num [dict get $facts $key]];"
  }
  lappend lines "  nom_process : 1;" \
    "  nom_temperature : [num [dict get $c temp]];" \
    "  nom_voltage : [num [dict get $c vdd]];" \
    "  operating_conditions (\"$corner\") \{" \
    "    process : 1;" \
    "    temperature : [num [dict get $c temp]];" \
    "    voltage : [num [dict get $c vdd]];" \
    "  \}" \
    "  default_operating_conditions : \"$corner\";" \
    "  voltage_map (\"VPWR\", [num [dict get $c vdd]]);" \
    "  voltage_map (\"VPB\", [num [dict get $c vdd]]);" \
    "  voltage_map (\"VGND\", 0);" \
    "  voltage_map (\"VNB\", 0);"
  return [join $lines \n]
}

################################################################
# vacap liberty DIR -out CELL.lib: the cell group, or CELL.missing.

vacap::define_cmd_args "liberty" {MEAS -out cell.lib}

proc vacap::cmd_liberty { args } {
  parse_key_args "liberty" args keys {-out}
  check_argc "liberty" $args 1 1
  if { ![dict exists $keys -out] } {
    error [cmd_usage liberty]
  }
  set out [dict get $keys -out]
  set meas [liberty_write::read_meas [lindex $args 0]]
  set missing [file rootname $out].missing
  file delete $out $missing
  liberty_write::require_corner_proof [file join [file dirname [lindex $args 0]] corner_proof.tcl] $meas
  set problems [dict get $meas problems]
  set reason [config::left_out [dict get $meas kind] [dict get $meas corner name] [dict get $meas cell]]
  if { $reason ne "" } {
    lappend problems "left out of this library (config/cells.tcl): $reason"
  }
  if { [llength $problems] > 0 } {
    write_text $missing "[join $problems \n]\n"
    puts "vacap: [dict get $meas cell] at [dict get $meas corner name], [dict get $meas kind]: not written:\n  [join $problems "\n  "]"
    return
  }
  set area [netlist::lef_area [config::kit_file lef] [dict get $meas cell]]
  write_text $out "[liberty_write::cell_text $meas $area]\n"
}

# A cell is written only from a run whose corner proof beside its figures
# reads PASS (vacap: architecture, section 7, corner proof): a missing,
# unreadable or failed proof refuses the cell, and neither CELL.lib nor
# CELL.missing is written, so that the merge cannot pass it by.
proc vacap::liberty_write::require_corner_proof { path meas } {
  set cell [dict get $meas cell]
  set corner [dict get $meas corner name]
  set kind [dict get $meas kind]
  set what "liberty: $cell at $corner, $kind: not written"
  if { ![file exists $path] } {
    error "$what: no corner proof $path"
  }
  if { [catch {vacap::corner_proof::read_record $path} record] } {
    error "$what: corner proof $path does not read: $record"
  }
  set why [vacap::corner_proof::refusal $record $cell $corner $kind]
  if { $why ne "" } {
    error "$what: corner proof $path: $why"
  }
}

# The written library's operating_conditions, read back from the file,
# against the corner's temperature and vdd; a miss or a file that does not
# read deletes the library.
proc vacap::liberty_write::check_conditions { path corner } {
  set c [vacap::config::corner $corner]
  if { [catch {
    set text [vacap::read_text $path]
    set library [expr {[regexp {\n\s*cell\s*\(} $text] ? [vacap::liberty::read_header $path] \
                         : [vacap::liberty::read_file $path]}]
    set op [dict get [vacap::liberty::header_facts $library] operating_conditions]
  } message] } {
    file delete $path
    error "merge: $path: operating_conditions do not read back ($message); deleted"
  }
  set temp_ok [vacap::corner_proof::near [dict get $op temperature] [dict get $c temp] \
                 abs $vacap::corner_proof::temp_limit]
  set vdd_ok [vacap::corner_proof::near [dict get $op voltage] [dict get $c vdd] \
                rel $vacap::corner_proof::rel_limit]
  if { !$temp_ok || !$vdd_ok } {
    file delete $path
    error "merge: $path: operating_conditions temperature [dict get $op temperature],\
           voltage [dict get $op voltage]; $corner is [dict get $c temp] C, [dict get $c vdd] V; deleted"
  }
}

# vacap merge KIND CORNER -out LIB CELL.lib ...: one library under one
# header. A cell left out (CELL.missing beside its .lib) must stand on
# signoff/pending by name, or the merge fails.
vacap::define_cmd_args "merge" {KIND CORNER -out lib [-pending file] cell.lib ...}

proc vacap::cmd_merge { args } {
  parse_key_args "merge" args keys {-out -pending}
  check_argc "merge" $args 2 -1
  if { ![dict exists $keys -out] } {
    error [cmd_usage merge]
  }
  set args [lassign $args kind corner]
  set c [config::corner $corner]
  set header_file [dict get $c header]
  set facts [liberty::header_facts [liberty::read_header [config::kit_file lib $header_file]]]
  set parts [list [liberty_write::header_text $kind $corner $facts $header_file]]
  set left_out {}
  foreach lib $args {
    set missing [file rootname $lib].missing
    if { [file exists $lib] } {
      lappend parts [read_text $lib]
    } elseif { [file exists $missing] } {
      lappend left_out [file rootname [file tail $lib]] [string trim [read_text $missing]]
    } else {
      error "merge: neither $lib nor $missing exists"
    }
  }
  set templates [liberty_write::templates_text [join [lrange $parts 1 end] \n]]
  if { $templates ne "" } {
    set parts [linsert $parts 1 $templates]
  }
  lappend parts "\}"
  set out [dict get $keys -out]
  write_text $out "[join $parts \n]\n"
  liberty_write::check_conditions $out $corner
  if { [llength $left_out] > 0 } {
    set pending [expr {[dict exists $keys -pending] ? [dict get $keys -pending] : "signoff/pending"}]
    liberty_write::check_listed $pending $kind $corner $left_out
  }
}

# Each cell left out must have a row CONFIG:liberty:CELL/CORNER/present in
# the pending list, CONFIG any configuration.
proc vacap::liberty_write::check_listed { pending kind corner left_out } {
  set rows [expr {[file exists $pending] ? [vacap::read_text $pending] : ""}]
  set unlisted {}
  foreach {cell reasons} $left_out {
    puts "vacap: $cell left out of the $kind $corner library:\n  [join [split $reasons \n] "\n  "]"
    set full [vacap::config::full_name $cell]
    if { ![regexp -line "^\\S+:liberty:($cell|$full)/$corner/present\\s" $rows] } {
      lappend unlisted $cell
    }
  }
  if { [llength $unlisted] > 0 } {
    error "merge: left out of the $kind $corner library and not on $pending: [join $unlisted {, }]"
  }
}
