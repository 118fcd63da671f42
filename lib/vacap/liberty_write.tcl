# The Liberty writer

namespace eval vacap::liberty_write {}

################################################################
# Figures of a run

# Return the largest method-1 value in pF and its run. The first run that
# is not measured gives NOT_MEASURED, and no run gives two empty strings.
proc vacap::liberty_write::largest_run { log pin runs } {
  set best ""
  set written ""
  foreach cap_run $runs {
    set v [vacap::ngspice_log::value $log [vacap::arcs::cap_key $pin $cap_run]]
    if { $v eq "NOT_MEASURED" } {
      return [list NOT_MEASURED $cap_run]
    }
    set v [expr {$v * 1e12}]
    if { $best eq "" || $v > $best } {
      set best $v
      set written $cap_run
    }
  }
  return [list $best $written]
}

# Count transients and CPU seconds
proc vacap::liberty_write::cost { log } {
  set cost [dict create]
  foreach part {capacitance method2} {
    dict set cost ${part}_transients [vacap::ngspice_log::value $log transients/$part]
    set start [vacap::ngspice_log::value $log cpu/$part/start]
    set end [vacap::ngspice_log::value $log cpu/$part/end]
    if { $start eq "NOT_MEASURED" || $end eq "NOT_MEASURED" } {
      dict set cost ${part}_cpu_seconds NOT_MEASURED
    } else {
      dict set cost ${part}_cpu_seconds [format %.2f [expr {$end - $start}]]
    }
  }
  return $cost
}

# Select one edge's runs
proc vacap::liberty_write::allowed_runs { runs edge } {
  set list {}
  foreach run $runs {
    if { [lindex $run 0] eq $edge } {
      lappend list $run
    }
  }
  return $list
}

proc vacap::liberty_write::read_meas { path } {
  return [vacap::read_record $path]
}

################################################################
# Liberty text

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

# A table without index_2 lies on input_net_transition alone
# (three_state_disable). Each table names a template of its own shape,
# because ABC, which Yosys maps with, stops on a table whose index length
# differs from its template's.
proc vacap::liberty_write::table_text { indent name index_1 index_2 rows } {
  set pad [string repeat " " $indent]
  set template [template_name [llength $index_1] [llength $index_2]]

  # Write a one-axis table
  if { [llength $index_2] == 0 } {
    return [join [list "$pad$name ($template) \{" \
      "$pad  index_1 ([row_text $index_1]);" \
      "$pad  values ([row_text [lindex $rows 0]]);" "$pad\}"] \n]
  }

  # Write a two-axis table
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

proc vacap::liberty_write::cell_text { meas area } {
  # Open the cell
  set arcs [dict get $meas arcs]
  set max_transition [dict get $meas facts default_max_transition]
  set lines [list "  cell (\"[dict get $meas cell]\") \{" "    area : [num $area];"]

  # Add the power pins
  foreach {pg type} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
    lappend lines "    pg_pin (\"$pg\") \{" "      pg_type : \"$type\";" \
      "      voltage_name : \"$pg\";" "    \}"
  }

  # Add the input pins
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

  # Add the output pins
  foreach out [dict get $arcs outputs] {
    lappend lines "    pin (\"$out\") \{" \
      "      direction : \"output\";" \
      "      function : \"[dict get $arcs functions $out]\";"
    if { [dict exists $arcs three_state $out] } {
      # A three-state output carries the capacitance measured with its
      # driver off, as an input pin does.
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

    # Add the timing groups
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

  # Close the cell
  lappend lines "  \}"
  return [join $lines \n]
}

# List combinational, then three-state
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

# Name a table shape
proc vacap::liberty_write::template_name { slews loads } {
  if { $slews < 2 || ($loads != 0 && $loads < 2) } {
    error "liberty_write: no table of $slews slews and $loads loads"
  }
  return [expr {$loads == 0 ? "vacap_delay_$slews" : "vacap_delay_${slews}x$loads"}]
}

# Write one lu_table_template per shape that text names. Each index only
# counts 1 to its length, because every table carries its own index_1 and
# index_2.
proc vacap::liberty_write::templates_text { text } {
  # Collect the template names
  set names {}
  foreach {- name} [regexp -all -inline {(?:cell_rise|cell_fall|rise_transition|fall_transition)\s*\(\s*"?([^)"\s]*)"?\s*\)} $text] {
    if { ![regexp {^vacap_delay_[0-9]+(x[0-9]+)?$} $name] } {
      error "liberty_write: a table names the template '$name', which is no table shape"
    }
    lappend names $name
  }

  # Write one template per shape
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

# Find a group's table on an output edge. A three-state group has only the
# edges that some side state gives, and returns "" for the others.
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

# Write the library header
proc vacap::liberty_write::header_text { kind corner facts header_file } {
  # Describe the library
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

  # Open the library
  set slew [format %g [expr {[vacap::config::cap_slew] * 1e3}]]
  lappend lines "   rise_capacitance and fall_capacitance: the largest over the allowed side" \
    "   states of the charge from the start of an ideal $slew ps ramp (lower to upper" \
    "   threshold) to the pin's delay threshold, over the voltage swept (method 1)." \
    "   Each state lies within 5 % or 0.05 fF of the capacitance that gives a" \
    "   reference inverter the same delay (method 2). capacitance: their mean." \
    "   Each table: the slowest allowed side state at each point, on its own" \
    "   refined index. */" \
    "library (\"$name\") \{" \
    "  technology (\"cmos\");" \
    "  delay_model : \"table_lookup\";" \
    "  time_unit : \"[dict get $facts time_unit]\";" \
    "  voltage_unit : \"[dict get $facts voltage_unit]\";" \
    "  current_unit : \"[dict get $facts current_unit]\";" \
    "  capacitive_load_unit (1, \"pf\");"

  # Copy the thresholds and derate
  foreach key $vacap::liberty::timing_keys {
    lappend lines "  $key : [num [dict get $facts $key]];"
  }

  # Set the corner's conditions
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
# vacap liberty MEAS -out CELL.lib

vacap::define_cmd_args "liberty" {MEAS -out cell.lib}

proc vacap::cmd_liberty { args } {
  parse_key_args "liberty" args keys {-out}
  check_argc "liberty" $args 1 1
  if { ![dict exists $keys -out] } {
    error [cmd_usage liberty]
  }

  # Read figures and corner proof
  set out [dict get $keys -out]
  set meas [liberty_write::read_meas [lindex $args 0]]
  set missing [file rootname $out].missing
  file delete $out $missing
  liberty_write::require_runs [file dirname [lindex $args 0]] $meas

  # Write CELL.missing instead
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

  # Write the cell group
  set area [netlist::lef_area [config::kit_file lef] [dict get $meas cell]]
  write_text $out "[liberty_write::cell_text $meas $area]\n"
}

# Refuse a cell that lacks one of its runs, or whose runs' corner proofs
# are missing, unreadable or failed. Neither CELL.lib nor CELL.missing is
# written, so that the merge cannot pass the cell by.
proc vacap::liberty_write::require_runs { dir meas } {
  set what "liberty: [dict get $meas cell] at [dict get $meas corner name], [dict get $meas kind]: not written"
  if { ![dict exists $meas runs] } {
    error "$what: [file join $dir meas.tcl] names no runs"
  }
  set gathered [lmap item [dict get $meas runs] {dict get $item name}]
  foreach item [vacap::deck::cell_runs [dict get $meas arcs]] {
    lassign $item sort folder pin
    set name [expr {$sort eq "tables" ? "pin_$pin" : $sort}]
    if { $name ni $gathered } {
      error "$what: its $name run was never gathered"
    }
    set run_dir [file normalize [file join $dir $folder]]
    if { ![file exists [file join $run_dir vacap.log]] } {
      error "$what: its $name run is missing: no [file join $dir $folder vacap.log]"
    }
    require_corner_proof [file join $dir $folder corner_proof.tcl] $meas
  }
}

# Refuse a run whose corner proof is missing, unreadable or failed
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

# Read back the written conditions
proc vacap::liberty_write::check_conditions { path corner } {
  # Parse the written file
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

  # Compare with the corner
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

################################################################
# vacap merge KIND CORNER -out LIB CELL.lib ...

vacap::define_cmd_args "merge" {KIND CORNER -out lib [-pending file] cell.lib ...}

proc vacap::cmd_merge { args } {
  parse_key_args "merge" args keys {-out -pending}
  check_argc "merge" $args 2 -1
  if { ![dict exists $keys -out] } {
    error [cmd_usage merge]
  }

  # Write the corner's header
  set args [lassign $args kind corner]
  set c [config::corner $corner]
  set header_file [dict get $c header]
  set facts [liberty::header_facts [liberty::read_header [config::kit_file lib $header_file]]]
  set parts [list [liberty_write::header_text $kind $corner $facts $header_file]]

  # Gather written and missing cells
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

  # Add the templates
  set templates [liberty_write::templates_text [join [lrange $parts 1 end] \n]]
  if { $templates ne "" } {
    set parts [linsert $parts 1 $templates]
  }

  # Write and check the library
  lappend parts "\}"
  set out [dict get $keys -out]
  write_text $out "[join $parts \n]\n"
  liberty_write::check_conditions $out $corner

  # Require pending rows
  if { [llength $left_out] > 0 } {
    set pending [expr {[dict exists $keys -pending] ? [dict get $keys -pending] : "signoff/pending"}]
    liberty_write::check_listed $pending $kind $corner $left_out
  }
}

# Each cell left out must have a row CONFIG:liberty:CELL/CORNER/present in
# the pending list, for any CONFIG, or the merge fails.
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
