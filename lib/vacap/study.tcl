# The STA study at the hot corner

namespace eval vacap::study {
  variable search_script [file join $vacap::root sta study_search.tcl]
  variable check_script [file join $vacap::root sta study_checks.tcl]
  variable procs_script [file join $vacap::root sta study_procs.tcl]
  variable yosys_script [file join $vacap::root sta study.ys]
  variable grow_design [file join $vacap::root sta study_grow.v]
  variable top study
  variable checks {max_capacitance max_slew}
  # report_net prints pF to this many places. OpenSTA keeps a capacitance
  # as a single-precision float, so a printed value is taken as equal to
  # the library's within half its last place or a part in a million.
  variable net_digits 9
  variable float_rel 1e-6
}

################################################################
# Settings and names.

# The study's settings from config/sta.tcl, as a dict.
proc vacap::study::settings {} {
  set settings [dict create]
  foreach key {study_corner study_kind study_drivers study_fanout_limit study_prefix input_transition} {
    dict set settings $key [vacap::config::sta $key]
  }
  set limit [dict get $settings study_fanout_limit]
  if { ![string is integer -strict $limit] || $limit < 1 } {
    error "config: study_fanout_limit is not a whole number above 0: $limit"
  }
  foreach driver [dict get $settings study_drivers] {
    if { $driver ni [vacap::config::cell_list mapping_base] } {
      error "config: study driver $driver is not a cell of the mapping base"
    }
  }
  if { ![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $settings study_prefix]] } {
    error "config: study_prefix is not a plain name: [dict get $settings study_prefix]"
  }
  return $settings
}

proc vacap::study::kit_lib { corner } {
  return [vacap::config::kit_file lib [dict get [vacap::config::corner $corner] shipped]]
}

proc vacap::study::loads_library { kind corner } {
  return "[vacap::liberty_write::library_name $kind $corner]_loads"
}

proc vacap::study::meas_path { runs kind corner cell } {
  return [file join $runs $kind $corner [vacap::config::short_name $cell] meas.tcl]
}

################################################################
# Library cells.

# Each cell of the named cell groups: its inputs in Liberty order, its
# outputs, and each input's {rise fall} capacitance in pF (capacitance on
# both edges where the pin gives neither rise_ nor fall_capacitance).
proc vacap::study::cell_entries { groups } {
  set cells [dict create]
  dict for {name group} $groups {
    set inputs {}
    set outputs {}
    set caps [dict create]
    foreach pin [vacap::liberty::cell_pins $group] {
      set pin_name [dict get $pin name]
      if { [dict get $pin direction] eq "input" } {
        lappend inputs $pin_name
        dict set caps $pin_name [pin_caps $pin "$name pin $pin_name"]
      } else {
        lappend outputs $pin_name
      }
    }
    dict set cells $name [dict create inputs $inputs outputs $outputs caps $caps]
  }
  return $cells
}

proc vacap::study::pin_caps { pin what } {
  if { [dict exists $pin rise_capacitance] || [dict exists $pin fall_capacitance] } {
    set keys {rise_capacitance fall_capacitance}
  } else {
    set keys {capacitance capacitance}
  }
  set caps {}
  foreach key $keys {
    if { ![dict exists $pin $key] } {
      error "$what has no $key"
    }
    set value [dict get $pin $key]
    if { ![vacap::readback::is_number $value] || $value <= 0 } {
      error "$what: $key is not a number above 0: $value"
    }
    lappend caps $value
  }
  return $caps
}

# The least and greatest of a pin's {rise fall} capacitance.
proc vacap::study::cap_range { caps } {
  return [list [tcl::mathfunc::min {*}$caps] [tcl::mathfunc::max {*}$caps]]
}

# The named cells of the kit's Liberty at path.
proc vacap::study::kit_cells { path names } {
  return [cell_entries [vacap::liberty::read_cells $path $names]]
}

# Every cell of a library file (vacap's reader): {library cells}.
proc vacap::study::library_cells { path } {
  set library [vacap::liberty::read_file $path]
  set groups [dict create]
  foreach cell [vacap::liberty::groups $library cell] {
    dict set groups [vacap::liberty::name $cell] $cell
  }
  return [list [vacap::liberty::name $library] [cell_entries $groups]]
}

# The cell names defined in a Liberty file, read from its text, so that the
# kit's file of 13 MB is scanned in well under a second.
proc vacap::study::defined_cells { path } {
  set names {}
  foreach {- name} [regexp -all -inline {\n\s*cell\s*\(\s*"?([^\s"()]+)"?\s*\)\s*\{} [vacap::read_text $path]] {
    lappend names $name
  }
  if { [llength $names] == 0 } {
    error "$path defines no cell"
  }
  return $names
}

# Fail where two of the libraries of one OpenSTA run define one cell name:
# OpenSTA would time and load that cell with the last one read, whatever
# the run names.
proc vacap::study::check_unique { paths } {
  set owner [dict create]
  set clashes {}
  foreach path $paths {
    foreach name [defined_cells $path] {
      if { [dict exists $owner $name] && [dict get $owner $name] ne $path } {
        lappend clashes "$name ([dict get $owner $name] and $path)"
      } else {
        dict set owner $name $path
      }
    }
  }
  if { [llength $clashes] > 0 } {
    error "[llength $clashes] cell names are defined by two libraries of one run: [join [lrange $clashes 0 9] {, }][expr {[llength $clashes] > 10 ? ", ..." : ""}]"
  }
}

################################################################
# The measured pins.

# A run's meas.tcl, which must be of that cell, kind and corner and hold
# what the copy is written from.
proc vacap::study::read_meas { path cell kind corner } {
  if { ![file exists $path] } {
    error "$cell: no $path"
  }
  if { [catch {vacap::liberty_write::read_meas $path} meas] || [catch {dict size $meas}] } {
    error "$cell: $path is garbled: $meas"
  }
  foreach {key want} [list cell $cell kind $kind {corner name} $corner] {
    if { [catch {dict get $meas {*}$key} have] || $have ne $want } {
      error "$path is not the run of $cell, $kind, $corner: its $key is not $want"
    }
  }
  foreach key {pins {arcs inputs} {arcs outputs} {arcs functions} {facts default_max_transition} problems} {
    if { [catch {dict get $meas {*}$key}] } {
      error "$cell: $path is garbled: no $key"
    }
  }
  if { [catch {dict size [dict get $meas pins]}] } {
    error "$cell: $path is garbled: its pins are not a dict"
  }
  return $meas
}

# The measured {rise fall capacitance} of each of inputs, and a problem
# for each pin that lacks one of them as a number above 0.
proc vacap::study::measured_pins { meas path inputs } {
  set pins [dict create]
  set problems {}
  foreach pin $inputs {
    set what "[dict get $meas cell] pin $pin"
    if { ![dict exists $meas pins $pin] } {
      lappend problems "$what: no measured capacitance in $path"
      continue
    }
    set entry [dict get $meas pins $pin]
    set values {}
    foreach key {rise_capacitance fall_capacitance capacitance} {
      if { [catch {dict get $entry $key} value] || ![vacap::readback::is_number $value] || $value <= 0 } {
        lappend problems "$what: no measured $key in $path"
        break
      }
      lappend values $value
    }
    if { [llength $values] == 3 } {
      dict set pins $pin $values
    }
  }
  return [list $pins $problems]
}

# The copy's cells: every built cell whose meas.tcl exists at kind and
# corner, each with its kit inputs as measured, its outputs and its meas
# problems. A first-set cell without meas.tcl fails by each of its kit
# pins, and so does any pin without a measured capacitance; a garbled
# meas.tcl fails. Returns {cells notes}, notes naming the built cells
# left out of the copy for want of a meas.tcl.
proc vacap::study::load_cells { runs kind corner built first_set kit } {
  set cells [dict create]
  set notes {}
  set problems {}
  foreach short $built {
    set cell [vacap::config::full_name $short]
    set inputs [dict get $kit $cell inputs]
    set path [meas_path $runs $kind $corner $cell]
    if { ![file exists $path] } {
      if { $short in $first_set } {
        foreach pin $inputs {
          lappend problems "$cell pin $pin: no measurement, no $path"
        }
      } else {
        lappend notes "$cell: no $path, so it is not in the copy (not a first-set cell)"
      }
      continue
    }
    if { [catch {read_meas $path $cell $kind $corner} meas] } {
      lappend problems $meas
      continue
    }
    if { [lsort [dict get $meas arcs inputs]] ne [lsort $inputs] } {
      lappend problems "$cell: $path has inputs [dict get $meas arcs inputs], the kit's cell [join $inputs { }]"
      continue
    }
    lassign [measured_pins $meas $path $inputs] pins pin_problems
    lappend problems {*}$pin_problems
    set arcs [dict get $meas arcs]
    dict set cells $cell [dict create path $path inputs $inputs pins $pins \
      outputs [dict get $arcs outputs] functions [dict get $arcs functions] \
      three_state [expr {[dict exists $arcs three_state] ? [dict get $arcs three_state] : {}}] \
      max_transition [dict get $meas facts default_max_transition] \
      facts [dict get $meas facts] problems [dict get $meas problems]]
  }
  if { [llength $problems] > 0 } {
    error "[llength $problems] problems: [join $problems {; }]"
  }
  return [list $cells $notes]
}

# The cells of the copy that the written library leaves out, each with its
# reasons: the config's left_out entry and the problems its meas.tcl
# records. A cell left out with neither fails.
proc vacap::study::left_out_cells { cells written kind corner } {
  set left_out [dict create]
  dict for {cell entry} $cells {
    if { $cell in $written } {
      continue
    }
    set reasons {}
    set reason [vacap::config::left_out $kind $corner $cell]
    if { $reason ne "" } {
      lappend reasons "config/cells.tcl: $reason"
    }
    foreach problem [dict get $entry problems] {
      lappend reasons "its meas.tcl: $problem"
    }
    if { [llength $reasons] == 0 } {
      error "$cell is measured but left out of the written library with no reason in config/cells.tcl or [dict get $entry path]"
    }
    dict set left_out $cell $reasons
  }
  return $left_out
}

# Fail where a cell of the written library carries other input-pin values
# than the copy writes from its meas.tcl.
proc vacap::study::check_written { cells written_groups } {
  set problems {}
  dict for {cell group} $written_groups {
    if { ![dict exists $cells $cell] } {
      lappend problems "$cell is in the written library but has no meas.tcl"
      continue
    }
    foreach pin [vacap::liberty::groups $group pin] {
      set name [vacap::liberty::name $pin]
      if { ![dict exists $cells $cell pins $name] } {
        continue
      }
      foreach key {rise_capacitance fall_capacitance capacitance} value [dict get $cells $cell pins $name] {
        set want [vacap::liberty_write::pf $value]
        if { [catch {vacap::liberty::attr $pin $key} have] || $have ne $want } {
          lappend problems "$cell pin $name: the written library's $key is $have, its meas.tcl gives $want"
        }
      }
    }
  }
  if { [llength $problems] > 0 } {
    error "the written library and the meas files differ: [join $problems {; }]"
  }
}

################################################################
# The prefixed copy.

# The facts that every meas.tcl must share, read from the kit's header.
proc vacap::study::shared_facts { cells } {
  set facts ""
  dict for {cell entry} $cells {
    if { $facts eq "" } {
      set facts [dict get $entry facts]
      set first $cell
    } elseif { [dict get $entry facts] ne $facts } {
      error "the header facts of $cell's meas.tcl differ from $first's"
    }
  }
  return $facts
}

# Words of text in lines of at most width characters, each after lead.
proc vacap::study::wrap { text lead {width 76} } {
  set lines {}
  set line ""
  foreach word [split $text " "] {
    if { $line ne "" && [string length "$lead$line $word"] > $width } {
      lappend lines $lead$line
      set line $word
    } else {
      set line [string trim "$line $word"]
    }
  }
  lappend lines $lead$line
  return $lines
}

proc vacap::study::loads_text { cells left_out kind corner prefix } {
  set facts [shared_facts $cells]
  set c [vacap::config::corner $corner]
  set name [loads_library $kind $corner]

  # Say what the file is
  set text "$name: generated by vacap study-loads (lib/vacap/study.tcl) from the meas.tcl of every built cell measured at $kind $corner; do not edit. Its input pins carry the pin capacitances that vacap's Liberty writer writes. Each cell is the kit's cell under the prefix $prefix, so that no cell name is also the kit's. The STA study uses these cells as loads only, so their outputs carry no capacitance, limit or timing."
  foreach cell [dict keys $left_out] {
    append text " [vacap::config::short_name $cell] is left out of vacap's written library, and its input pins are written here from its measurements."
  }
  set lines [wrap $text "   "]
  lset lines 0 "/* [string trimleft [lindex $lines 0]]"
  lappend lines "*/"

  # Write the header
  lappend lines "library (\"$name\") \{" \
    "  technology (\"cmos\");" \
    "  delay_model : \"table_lookup\";"
  foreach key {time_unit voltage_unit current_unit} {
    lappend lines "  $key : \"[dict get $facts $key]\";"
  }
  lappend lines "  capacitive_load_unit (1, \"pf\");"
  foreach key $vacap::liberty::timing_keys {
    lappend lines "  $key : [vacap::liberty_write::num [dict get $facts $key]];"
  }
  lappend lines "  nom_process : 1;" \
    "  nom_temperature : [vacap::liberty_write::num [dict get $c temp]];" \
    "  nom_voltage : [vacap::liberty_write::num [dict get $c vdd]];" \
    "  operating_conditions (\"$corner\") \{" \
    "    process : 1;" \
    "    temperature : [vacap::liberty_write::num [dict get $c temp]];" \
    "    voltage : [vacap::liberty_write::num [dict get $c vdd]];" \
    "  \}" \
    "  default_operating_conditions : \"$corner\";"
  foreach {pg vdd} [list VPWR [dict get $c vdd] VPB [dict get $c vdd] VGND 0 VNB 0] {
    lappend lines "  voltage_map (\"$pg\", [vacap::liberty_write::num $vdd]);"
  }

  # Write the cells
  foreach cell [lsort [dict keys $cells]] {
    lappend lines [load_cell_text $prefix$cell [dict get $cells $cell]]
  }
  lappend lines "\}"
  return "[join $lines \n]\n"
}

# One cell of the copy: the power pins and pin order of vacap's writer,
# so that OpenSTA's replace_cell takes it for the kit's cell.
proc vacap::study::load_cell_text { name entry } {
  set lines [list "  cell (\"$name\") \{"]
  foreach {pg type} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
    lappend lines "    pg_pin (\"$pg\") \{" "      pg_type : \"$type\";" \
      "      voltage_name : \"$pg\";" "    \}"
  }
  foreach pin [dict get $entry inputs] {
    lassign [dict get $entry pins $pin] rise fall capacitance
    lappend lines "    pin (\"$pin\") \{" \
      "      direction : \"input\";" \
      "      related_power_pin : \"VPWR\";" \
      "      related_ground_pin : \"VGND\";" \
      "      capacitance : [vacap::liberty_write::pf $capacitance];" \
      "      rise_capacitance : [vacap::liberty_write::pf $rise];" \
      "      fall_capacitance : [vacap::liberty_write::pf $fall];" \
      "      max_transition : [vacap::liberty_write::num [dict get $entry max_transition]];" \
      "    \}"
  }
  foreach out [dict get $entry outputs] {
    lappend lines "    pin (\"$out\") \{" \
      "      direction : \"output\";" \
      "      function : \"[dict get $entry functions $out]\";"
    if { [dict exists $entry three_state $out] } {
      lappend lines "      three_state : \"[dict get $entry three_state $out]\";"
    }
    lappend lines "      related_power_pin : \"VPWR\";" \
      "      related_ground_pin : \"VGND\";" \
      "    \}"
  }
  lappend lines "  \}"
  return [join $lines \n]
}

# Everything the copy is written from: the settings, the kit's cells, the
# measured cells, the written library's cells and the cells it leaves out.
proc vacap::study::gather { runs written_lib } {
  set settings [settings]
  set kind [dict get $settings study_kind]
  set corner [dict get $settings study_corner]
  set built [vacap::config::cell_list built]
  set first_set [vacap::config::cell_list first_set]
  set names {}
  foreach short [concat $built [dict get $settings study_drivers]] {
    lappend names [vacap::config::full_name $short]
  }
  set kit [kit_cells [kit_lib $corner] [lsort -unique $names]]
  lassign [load_cells $runs $kind $corner $built $first_set $kit] cells notes

  # Compare with the written library
  set library [vacap::liberty::read_file $written_lib]
  if { [vacap::liberty::name $library] ne [vacap::liberty_write::library_name $kind $corner] } {
    error "$written_lib is [vacap::liberty::name $library], not [vacap::liberty_write::library_name $kind $corner]"
  }
  set written_groups [dict create]
  foreach group [vacap::liberty::groups $library cell] {
    dict set written_groups [vacap::liberty::name $group] $group
  }
  check_written $cells $written_groups
  set left_out [left_out_cells $cells [dict keys $written_groups] $kind $corner]
  return [dict create settings $settings kind $kind corner $corner kit $kit cells $cells \
            notes $notes left_out $left_out first_set $first_set]
}

################################################################
# vacap study-loads

vacap::define_cmd_args "study-loads" {[-runs folder] [-lib written.lib] [-out loads.lib]}

proc vacap::cmd_study_loads { args } {
  parse_key_args "study-loads" args keys {-runs -lib -out}
  check_argc "study-loads" $args 0 0
  set settings [study::settings]
  set kind [dict get $settings study_kind]
  set corner [dict get $settings study_corner]
  set runs [expr {[dict exists $keys -runs] ? [dict get $keys -runs] : [file join build run]}]
  set lib [expr {[dict exists $keys -lib] ? [dict get $keys -lib] : [file join build $kind lib $corner.lib]}]
  set out [expr {[dict exists $keys -out] ? [dict get $keys -out] : [file join build study study_loads.lib]}]
  if { [catch {study::gather $runs $lib} study] } {
    error "study-loads: $study"
  }
  foreach note [dict get $study notes] {
    puts "vacap: study-loads: $note"
  }
  write_text $out [study::loads_text [dict get $study cells] [dict get $study left_out] $kind $corner \
                     [dict get $settings study_prefix]]
  set pins 0
  dict for {cell entry} [dict get $study cells] {
    incr pins [llength [dict get $entry inputs]]
  }
  set left {}
  dict for {cell reasons} [dict get $study left_out] {
    lappend left [config::short_name $cell]
  }
  puts "vacap: study-loads: wrote $out: [dict size [dict get $study cells]] cells, $pins input pins, from $runs/$kind/$corner[expr {[llength $left] ? "; left out of $lib and written from their measurements: [join $left {, }]" : ""}]"
}

################################################################
# OpenSTA's reports.

# report_check_types -verbose: a dict check -> {pin edge limit value slack
# status}, both checks whole. Any other line, a check given twice or a
# status against its slack fails.
proc vacap::study::parse_verbose { text } {
  set checks [dict create]
  set check ""
  set n 0
  foreach line [split $text \n] {
    incr n
    set line [string trim $line]
    if { $line eq "" || [regexp {^-+$} $line] } {
      continue
    } elseif { $line in {"max slew" "max capacitance"} } {
      set check [string map {" " _} $line]
      if { [dict exists $checks $check] } {
        error "report_check_types: $line twice (line $n)"
      }
      dict set checks $check [dict create]
    } elseif { $check ne "" && [regexp {^Pin (\S+) (\^|v)$} $line -> pin edge] } {
      dict set checks $check pin $pin
      dict set checks $check edge [expr {$edge eq "^" ? "rise" : "fall"}]
    } elseif { $check ne "" && [regexp {^(max slew|max capacitance|slew|capacitance)\s+(\S+)$} $line -> label value] } {
      dict set checks $check [expr {[string match max* $label] ? "limit" : "value"}] $value
    } elseif { $check ne "" && [regexp {^Slack\s+(\S+) \((MET|VIOLATED)\)$} $line -> slack status] } {
      dict set checks $check slack $slack
      dict set checks $check status $status
    } else {
      error "report_check_types: line $n not parsed: $line"
    }
  }
  foreach check $vacap::study::checks {
    if { ![dict exists $checks $check] } {
      error "report_check_types: no [string map {_ " "} $check] check"
    }
    set entry [dict get $checks $check]
    foreach key {pin edge limit value slack status} {
      if { ![dict exists $entry $key] } {
        error "report_check_types: the [string map {_ " "} $check] check has no $key"
      }
    }
    foreach key {limit value slack} {
      if { ![vacap::readback::is_number [dict get $entry $key]] } {
        error "report_check_types: [string map {_ " "} $check] $key is not a number: [dict get $entry $key]"
      }
    }
    set slack [dict get $entry slack]
    if { ([dict get $entry status] eq "VIOLATED" && $slack > 0) || ([dict get $entry status] eq "MET" && $slack < 0) } {
      error "report_check_types: [string map {_ " "} $check] is [dict get $entry status] at slack $slack"
    }
  }
  return $checks
}

# report_check_types -max_count: a dict check -> pin -> {limit value slack
# status}, every row of both checks. An empty check has no pins.
proc vacap::study::parse_listing { text } {
  set listing [dict create max_capacitance {} max_slew {}]
  set check ""
  set n 0
  foreach line [split $text \n] {
    incr n
    set line [string trim $line]
    if { $line eq "" || [regexp {^-+$} $line] } {
      continue
    } elseif { $line in {"max slew" "max capacitance"} } {
      set check [string map {" " _} $line]
    } elseif { $check ne "" && [regexp {^Pin\s+Limit\s+(Slew|Cap)\s+Slack$} $line] } {
      continue
    } elseif { $check ne "" && [regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$} $line -> pin limit value slack status] } {
      if { [dict exists $listing $check $pin] } {
        error "report_check_types: $check of $pin twice (line $n)"
      }
      foreach number [list $limit $value $slack] {
        if { ![vacap::readback::is_number $number] } {
          error "report_check_types: line $n: $number is not a number"
        }
      }
      dict set listing $check $pin [list $limit $value $slack $status]
    } else {
      error "report_check_types: line $n not parsed: $line"
    }
  }
  return $listing
}

# report_net: a dict net, drivers and loads (each a list of {pin direction
# cell least greatest}, pF), and the counts it prints. Any other line fails.
proc vacap::study::parse_net { text } {
  set net [dict create drivers {} loads {}]
  set section ""
  set n 0
  foreach line [split $text \n] {
    incr n
    if { [string trim $line] eq "" } {
      continue
    } elseif { [regexp {^Net (\S+)$} $line -> name] } {
      dict set net net $name
    } elseif { [regexp {^ (Pin|Wire|Total) capacitance: (\S+)$} $line -> what value] } {
      dict set net [string tolower $what] $value
    } elseif { [regexp {^ Number of (drivers|loads|pins): (\d+)$} $line -> what count] } {
      dict set net count_$what $count
    } elseif { $line in {"Driver pins" "Load pins"} } {
      set section [expr {$line eq "Driver pins" ? "drivers" : "loads"}]
    } elseif { $section eq "drivers" && [regexp {^ (\S+) (\S+) \((\S+)\)$} $line -> pin direction cell] } {
      dict lappend net drivers [list $pin $direction $cell]
    } elseif { $section eq "loads" && [regexp {^ (\S+) (\S+) \((\S+)\) (\d+\.\d+)(?:-(\d+\.\d+))?$} $line -> pin direction cell least greatest] } {
      if { $greatest eq "" } {
        set greatest $least
      }
      dict lappend net loads [list $pin $direction $cell $least $greatest]
    } else {
      error "report_net: line $n not parsed: [string trim $line]"
    }
  }
  foreach key {net count_drivers count_loads} {
    if { ![dict exists $net $key] } {
      error "report_net: no [string map {count_ "number of "} $key] line"
    }
  }
  if { [llength [dict get $net loads]] != [dict get $net count_loads] } {
    error "report_net: net [dict get $net net] lists [llength [dict get $net loads]] load pins, its count is [dict get $net count_loads]"
  }
  return $net
}

proc vacap::study::same_cap { printed intended } {
  variable net_digits
  variable float_rel
  return [expr {abs($printed - $intended) <= max(0.5 * 10.0 ** -$net_digits, $float_rel * abs($intended))}]
}

# The binding proof of one net: one driver of driver_cell, fanout loads,
# each on pin of load_cell with the capacitance range that intended gives
# for that cell and pin ({least greatest}, from its library). Returns the
# problems.
proc vacap::study::prove_net { net driver_cell load_cell pin fanout intended } {
  set name [dict get $net net]
  set problems {}
  set drivers [dict get $net drivers]
  if { [llength $drivers] != 1 || [lindex $drivers 0 2] ne $driver_cell } {
    lappend problems "net $name: driver [join [lmap d $drivers {lindex $d 2}] {, }], not one $driver_cell"
  }
  if { [llength [dict get $net loads]] != $fanout } {
    lappend problems "net $name: [llength [dict get $net loads]] load pins, not $fanout"
  }
  if { ![dict exists $intended $load_cell $pin] } {
    return [lappend problems "net $name: no intended capacitance of $load_cell pin $pin"]
  }
  lassign [dict get $intended $load_cell $pin] least greatest
  foreach load [dict get $net loads] {
    lassign $load load_pin direction cell printed_least printed_greatest
    if { $cell ne $load_cell || ![string match */$pin $load_pin] } {
      lappend problems "net $name: load $load_pin of $cell, not pin $pin of $load_cell"
    } elseif { ![same_cap $printed_least $least] || ![same_cap $printed_greatest $greatest] } {
      lappend problems "net $name: load $load_pin of $cell: report_net $printed_least-$printed_greatest pF, its library $least-$greatest pF"
    }
  }
  return $problems
}

################################################################
# Runs of OpenSTA.

# Fill a script template into folder/name, fail on a path the template
# would split, and check that no two libraries define one cell name.
proc vacap::study::write_script { template folder name values libraries } {
  variable procs_script
  lappend values PROCS [file normalize $procs_script]
  foreach path $libraries {
    vacap::map::check_path library $path
  }
  check_unique $libraries
  set path [file join $folder $name]
  file mkdir $folder
  file delete -force $path [file join $folder sta.log]
  vacap::write_text $path [vacap::map::fill [vacap::read_text $template] $values]
  return $path
}

# Run OpenSTA on a script; returns {log seconds}, or fails naming the log.
proc vacap::study::run_sta { script } {
  set log [file join [file dirname $script] sta.log]
  lassign [vacap::map::run $log {} sta -no_init -no_splash -exit $script] problem seconds
  set text [expr {[file exists $log] ? [vacap::read_text $log] : ""}]
  if { $problem ne "" } {
    error "sta: $problem (see $log)"
  }
  return [list $text $seconds]
}

# Split a log into blocks at its "vacap: " lines: a list of {marker text},
# the text being the report lines below the marker. A line above the first
# marker fails (a warning of read_liberty, say).
proc vacap::study::blocks { text } {
  set blocks {}
  set marker ""
  set lines {}
  set n 0
  foreach line [split $text \n] {
    incr n
    if { [regexp {^vacap: (.*)$} $line -> next] } {
      if { $marker ne "" } {
        lappend blocks [list $marker [join $lines \n]]
      }
      set marker $next
      set lines {}
    } elseif { $marker eq "" && [string trim $line] ne "" } {
      error "line $n: [string trim $line]"
    } else {
      lappend lines $line
    }
  }
  if { $marker ne "" } {
    lappend blocks [list $marker [join $lines \n]]
  }
  if { [lindex $blocks end 0] ne "done" } {
    error "no \"vacap: done\" line: the script did not finish"
  }
  return $blocks
}

# Fail where a block that carries no report holds a line
proc vacap::study::bare { block } {
  if { [string trim [lindex $block 1]] ne "" } {
    error "after \"vacap: [lindex $block 0]\": [lindex [split [string trim [lindex $block 1]] \n] 0]"
  }
}

################################################################
# The searches.

# The searches of one run: {driver inputs output load pin}, the driver the
# kit's and the load the kit's or the copy's cell, by LIB/CELL.
proc vacap::study::searches { kit_library driver_cells load_library load_prefix pins } {
  set searches {}
  dict for {driver entry} $driver_cells {
    if { [llength [dict get $entry outputs]] != 1 } {
      error "driver $driver has [llength [dict get $entry outputs]] outputs, not one"
    }
    foreach {cell pin} $pins {
      lappend searches [list $kit_library/$driver [dict get $entry inputs] [dict get $entry outputs] \
                          $load_library/$load_prefix$cell $pin]
    }
  }
  return $searches
}

# The results of a search log, in the order of searches: each a dict
# driver, load, pin, flip (the last fanout meeting both checks), binds
# (the checks violated at the first failing fanout), failing and meeting
# (their verbose checks; meeting is empty at flip 0) and net (report_net
# at the first failing fanout). A search that reached the limit, a block
# out of order or a report that does not parse fails.
proc vacap::study::parse_search { text searches limit } {
  set results {}
  set problems {}
  set blocks [lrange [blocks $text] 0 end-1]
  set index 0
  foreach search $searches {
    incr index
    lassign $search driver inputs output load pin
    set blocks [lassign $blocks head]
    if { [lindex $head 0] ne "search $index $driver $load $pin" } {
      error "search $index: expected \"vacap: search $index $driver $load $pin\", read \"vacap: [lindex $head 0]\""
    }
    bare $head
    set blocks [lassign $blocks verdict]
    if { [regexp {^limit reached (\d+)$} [lindex $verdict 0] -> fanout] } {
      bare $verdict
      if { $fanout != $limit } {
        error "search $index: the limit reached at fanout $fanout, not $limit"
      }
      lappend problems "$driver driving $load pin $pin: no failing fanout up to the limit of $limit"
      continue
    }
    if { ![regexp {^first failing (\d+)$} [lindex $verdict 0] -> failing] } {
      error "search $index: expected \"vacap: first failing N\", read \"vacap: [lindex $verdict 0]\""
    }
    bare $verdict
    set result [dict create driver $driver load $load pin $pin flip [expr {$failing - 1}] meeting {}]
    set want [list "checks $failing" "net $failing"]
    if { $failing > 1 } {
      lappend want "checks [expr {$failing - 1}]"
    }
    foreach marker $want {
      set blocks [lassign $blocks block]
      if { [lindex $block 0] ne $marker } {
        error "search $index: expected \"vacap: $marker\", read \"vacap: [lindex $block 0]\""
      }
      set key [expr {[string match net* $marker] ? "net" : $marker eq "checks $failing" ? "failing" : "meeting"}]
      if { [catch {
        dict set result $key [expr {$key eq "net" ? [parse_net [lindex $block 1]] : [parse_verbose [lindex $block 1]]}]
      } message] } {
        error "search $index ($driver driving $load pin $pin), vacap: $marker: $message"
      }
    }
    lappend problems {*}[search_problems $result $failing]
    dict set result binds [violated [dict get $result failing]]
    lappend results $result
  }
  if { [llength $blocks] > 0 } {
    error "a block after the last search: vacap: [lindex $blocks 0 0]"
  }
  if { [llength $problems] > 0 } {
    error [join $problems {; }]
  }
  return $results
}

# The checks of a verbose report that read VIOLATED
proc vacap::study::violated { checks } {
  set found {}
  foreach check $vacap::study::checks {
    if { [dict get $checks $check status] eq "VIOLATED" } {
      lappend found $check
    }
  }
  return $found
}

# A search must violate a check at its first failing fanout and meet both
# at the fanout before it.
proc vacap::study::search_problems { result failing } {
  set what "[dict get $result driver] driving [dict get $result load] pin [dict get $result pin]"
  set problems {}
  if { [llength [violated [dict get $result failing]]] == 0 } {
    lappend problems "$what: no check reads VIOLATED at the first failing fanout $failing"
  }
  if { [dict get $result meeting] ne "" && [llength [violated [dict get $result meeting]]] > 0 } {
    lappend problems "$what: [join [violated [dict get $result meeting]] { and }] read VIOLATED at fanout [expr {$failing - 1}], before the first failing one"
  }
  return $problems
}

# Run the searches of one side; returns {results seconds}.
proc vacap::study::search { folder libraries searches limit transition } {
  variable search_script
  variable grow_design
  vacap::map::check_path design $grow_design
  set script [write_script $search_script $folder search.tcl \
    [list LIBRARIES [list $libraries] GROW_DESIGN $grow_design INPUT_TRANSITION $transition \
       FANOUT_LIMIT $limit SEARCHES [list $searches]] $libraries]
  lassign [run_sta $script] text seconds
  if { [catch {parse_search $text $searches $limit} results] } {
    error "search [file join $folder sta.log]: $results"
  }
  return [list $results $seconds]
}

# The binding proof of a side's searches: returns the count of load pins
# proved, or fails with every problem.
proc vacap::study::prove_searches { results intended } {
  set problems {}
  set proved 0
  foreach result $results {
    set driver [lindex [split [dict get $result driver] /] end]
    set load [lindex [split [dict get $result load] /] end]
    set fanout [expr {[dict get $result flip] + 1}]
    set found [prove_net [dict get $result net] $driver $load [dict get $result pin] $fanout $intended]
    lappend problems {*}$found
    if { [llength $found] == 0 } {
      incr proved $fanout
    }
  }
  if { [llength $problems] > 0 } {
    error "binding proof: [llength $problems] problems: [join [lrange $problems 0 19] {; }]"
  }
  return $proved
}

################################################################
# The rungs and their design.

# The rungs of each driver, cell and pin: fanout 1 and each side's last
# meeting and first failing fanout, each once. flips is a list of {driver
# cell pin shipped vacap}, by full names; a rung is a dict index, driver,
# cell, pin, fanout and roles.
proc vacap::study::rungs { flips } {
  set rungs {}
  set index 0
  foreach flip $flips {
    lassign $flip driver cell pin shipped vacap
    set roles [dict create 1 [list "fanout 1"]]
    foreach {side value} [list shipped $shipped vacap $vacap] {
      dict lappend roles $value "$side last meeting"
      dict lappend roles [expr {$value + 1}] "$side first failing"
    }
    foreach fanout [lsort -integer [dict keys $roles]] {
      if { $fanout < 1 } {
        continue
      }
      incr index
      lappend rungs [dict create index $index driver $driver cell $cell pin $pin fanout $fanout \
                       roles [dict get $roles $fanout]]
    }
  }
  return $rungs
}

# The design of rungs: one net rung_R a rung, its kit driver's inputs all
# on the port in, and its loads on one pin each.
proc vacap::study::design_text { rungs kit kind corner top } {
  set lines [wrap "$top: the rungs of vacap's STA study at $corner, $kind netlists. Generated by vacap study (lib/vacap/study.tcl) from the flip fanouts that OpenSTA found with the kit's $corner Liberty and vacap's load copy; do not edit. Each rung is one kit driver on net rung_R with its loads on one pin: fanout 1, and each library's last meeting and first failing fanout." "// "]
  lappend lines "module $top (in);" "  input in;"
  foreach rung $rungs {
    set index [dict get $rung index]
    set driver [dict get $rung driver]
    set cell [dict get $rung cell]
    set fanout [dict get $rung fanout]
    set connections {}
    foreach input [dict get $kit $driver inputs] {
      lappend connections ".$input\(in)"
    }
    lappend connections ".[lindex [dict get $kit $driver outputs] 0](rung_$index)"
    lappend lines "" \
      "  // rung $index: [vacap::config::short_name $driver] drives $fanout [vacap::config::short_name $cell] [dict get $rung pin] ([join [dict get $rung roles] {, }])" \
      "  wire rung_$index;" \
      "  $driver driver_$index ([join $connections {, }]);"
    for { set k 0 } { $k < $fanout } { incr k } {
      lappend lines "  $cell load_${index}_$k (.[dict get $rung pin](rung_$index));"
    }
  }
  lappend lines "endmodule"
  return "[join $lines \n]\n"
}

# The cell count of each type that the design holds.
proc vacap::study::design_cells { rungs } {
  set cells [dict create]
  foreach rung $rungs {
    dict incr cells [dict get $rung driver]
    dict incr cells [dict get $rung cell] [dict get $rung fanout]
  }
  return $cells
}

# Yosys reads the design with the kit's cells as blackboxes and writes the
# netlist that OpenSTA links. Returns {netlist seconds}, or fails with
# every problem: a Yosys error or warning, an unparsed stat or netlist
# line, a cell that the kit lacks, other cells than the design's.
proc vacap::study::yosys_step { folder design kit_lib top rungs } {
  variable yosys_script
  file mkdir $folder
  set paths [dict create]
  foreach {key path} [list design $design kit_lib $kit_lib ys [file join $folder study.ys] \
                        stat [file join $folder stat.txt] netlist [file join $folder study_netlist.v]] {
    set path [file normalize $path]
    vacap::map::check_path $key $path
    dict set paths $key $path
  }
  set log [file join $folder yosys.log]
  file delete -force $log [dict get $paths stat] [dict get $paths netlist]
  vacap::write_text [dict get $paths ys] [vacap::map::fill [vacap::read_text $yosys_script] \
    [list KIT_LIB [dict get $paths kit_lib] DESIGN [dict get $paths design] TOP $top \
       STAT [dict get $paths stat] NETLIST [dict get $paths netlist]]]

  # Yosys keeps converted libraries in TMPDIR: a folder of this run's own
  # under /tmp, short as vacap map's is.
  set tmp [exec mktemp -d /tmp/vacap-study.XXXXXX]
  try {
    lassign [vacap::map::run $log [dict create TMPDIR $tmp] yosys -p "script [dict get $paths ys]"] problem seconds
  } finally {
    file delete -force $tmp
  }
  set text [expr {[file exists $log] ? [vacap::read_text $log] : ""}]
  set problems [vacap::map::yosys_problems $problem $text "yosys" [list {*}[dict values $paths] [file normalize $folder]]]

  # Check the cells
  if { [llength $problems] == 0 } {
    if { [catch {vacap::map::parse_stat [vacap::read_text [dict get $paths stat]]} stat] } {
      lappend problems $stat
    } else {
      lappend problems {*}[vacap::map::stat_problems $stat [defined_cells $kit_lib] $top]
      set want [design_cells $rungs]
      if { [lsort -stride 2 [dict get $stat cells]] ne [lsort -stride 2 $want] } {
        lappend problems "stat counts [vacap::map::dict_text [dict get $stat cells]], the design holds [vacap::map::dict_text $want]"
      }
    }
    if { [llength $problems] == 0 } {
      if { [catch {vacap::map::parse_netlist [vacap::read_text [dict get $paths netlist]]} netlist] } {
        lappend problems $netlist
      } else {
        lappend problems {*}[vacap::map::netlist_problems $netlist $stat $top]
      }
    }
  }
  if { [llength $problems] > 0 } {
    error "[join $problems {; }] (see $log)"
  }
  return [list [dict get $paths netlist] $seconds]
}

################################################################
# The check runs.

# Run the checks of one side on the netlist; load_library is "" for the
# kit's loads. Returns {parsed seconds}.
proc vacap::study::check_run { folder libraries netlist top transition load_library load_prefix } {
  variable check_script
  set script [write_script $check_script $folder checks.tcl \
    [list LIBRARIES [list $libraries] NETLIST [file normalize $netlist] TOP $top \
       INPUT_TRANSITION $transition LOAD_LIBRARY $load_library LOAD_PREFIX $load_prefix] $libraries]
  lassign [run_sta $script] text seconds
  if { [catch {parse_checks $text} parsed] } {
    error "checks [file join $folder sta.log]: $parsed"
  }
  return [list $parsed $seconds]
}

# A check log: a dict replaced (the load instances replaced), listing
# (parse_listing) and rungs (net -> {checks net}). A listing as long as
# its count may have been cut, and fails.
proc vacap::study::parse_checks { text } {
  set blocks [lrange [blocks $text] 0 end-1]
  set blocks [lassign $blocks block]
  if { ![regexp {^replaced (\d+)$} [lindex $block 0] -> replaced] } {
    error "expected \"vacap: replaced N\", read \"vacap: [lindex $block 0]\""
  }
  bare $block
  set blocks [lassign $blocks block]
  if { ![regexp {^all checks (\d+)$} [lindex $block 0] -> count] } {
    error "expected \"vacap: all checks N\", read \"vacap: [lindex $block 0]\""
  }
  set listing [parse_listing [lindex $block 1]]
  foreach check $vacap::study::checks {
    if { [dict size [dict get $listing $check]] >= $count } {
      error "report_check_types -max_count $count listed $count $check checks and may have been cut"
    }
  }
  set parsed [dict create replaced $replaced listing $listing rungs [dict create]]
  while { [llength $blocks] > 0 } {
    set blocks [lassign $blocks head checks net]
    if { ![regexp {^rung (\S+)$} [lindex $head 0] -> name] || [lindex $checks 0] ne "checks" \
           || [lindex $net 0] ne "net" } {
      error "expected \"vacap: rung NET\", \"vacap: checks\" and \"vacap: net\", read \"vacap: [lindex $head 0]\""
    }
    bare $head
    if { [catch {
      dict set parsed rungs $name [dict create checks [parse_verbose [lindex $checks 1]] \
                                     net [parse_net [lindex $net 1]]]
    } message] } {
      error "rung $name: $message"
    }
  }
  return $parsed
}

# Check one side's run against the rungs and the searches: every rung
# reported, each load replaced on the vacap side, every rung past the
# side's flip VIOLATED and no other, the checks at the first failing
# fanout those of the search, the worst pin of each rung's net in the
# listing as its own report gives it, no pin off the rungs VIOLATED, and
# the binding of every rung's net. Returns the count of load pins proved,
# or fails with every problem.
proc vacap::study::verify_checks { parsed rungs side flips load_prefix intended } {
  set problems {}
  set loads 0
  set proved 0
  set on_rungs [dict create]
  foreach rung $rungs {
    set net rung_[dict get $rung index]
    set fanout [dict get $rung fanout]
    incr loads $fanout
    if { ![dict exists $parsed rungs $net] } {
      lappend problems "no report of $net"
      continue
    }
    set checks [dict get $parsed rungs $net checks]
    set search [dict get $flips [list [dict get $rung driver] [dict get $rung cell] [dict get $rung pin]] $side]
    set flip [dict get $search flip]
    set what "$net ([rung_text $rung])"

    # Compare with the search
    set found [violated $checks]
    if { $fanout > $flip && [llength $found] == 0 } {
      lappend problems "$what: meets both checks past the $side flip fanout $flip"
    } elseif { $fanout <= $flip && [llength $found] > 0 } {
      lappend problems "$what: [join $found { and }] VIOLATED at or below the $side flip fanout $flip"
    } elseif { $fanout == $flip + 1 && $found ne [dict get $search binds] } {
      lappend problems "$what: [join $found { and }] VIOLATED, the search found [join [dict get $search binds] { and }]"
    }

    # Compare with the listing
    set report [dict get $parsed rungs $net net]
    set pins [lmap item [concat [dict get $report drivers] [dict get $report loads]] {lindex $item 0}]
    foreach pin $pins {
      dict set on_rungs $pin $net
    }
    lappend problems {*}[listing_problems [dict get $parsed listing] $pins $checks $what]

    # Prove the binding
    set found [prove_net $report [dict get $rung driver] $load_prefix[dict get $rung cell] \
                 [dict get $rung pin] $fanout $intended]
    lappend problems {*}$found
    if { [llength $found] == 0 } {
      incr proved $fanout
    }
  }
  foreach net [dict keys [dict get $parsed rungs]] {
    if { ![regexp {^rung_(\d+)$} $net -> index] || $index < 1 || $index > [llength $rungs] } {
      lappend problems "a report of $net, which is no rung"
    }
  }
  foreach check $vacap::study::checks {
    dict for {pin row} [dict get $parsed listing $check] {
      if { ![dict exists $on_rungs $pin] && [lindex $row 3] ne "MET" } {
        lappend problems "$check of $pin, on no rung, is [lindex $row 3]"
      }
    }
  }
  set want [expr {$load_prefix eq "" ? 0 : $loads}]
  if { [dict get $parsed replaced] != $want } {
    lappend problems "[dict get $parsed replaced] load instances replaced, not $want"
  }
  if { [llength $problems] > 0 } {
    error "$side checks: [llength $problems] problems: [join [lrange $problems 0 19] {; }]"
  }
  return $proved
}

# The problems of one net's checks against the listing: for each check,
# the least slack over the net's pins must be the one its own report gives,
# with the same status.
proc vacap::study::listing_problems { listing pins checks what } {
  set problems {}
  foreach check $vacap::study::checks {
    set least ""
    foreach pin $pins {
      if { [dict exists $listing $check $pin] } {
        set row [dict get $listing $check $pin]
        if { $least eq "" || [lindex $row 2] < [lindex $least 2] } {
          set least $row
        }
      }
    }
    set own [dict get $checks $check]
    if { $least eq "" } {
      lappend problems "$what: no pin of the net in the $check listing"
    } elseif { [lindex $least 2] != [dict get $own slack] || [lindex $least 3] ne [dict get $own status] } {
      lappend problems "$what: $check least slack [lindex $least 2] ([lindex $least 3]) in the listing, [dict get $own slack] ([dict get $own status]) in the net's report"
    }
  }
  return $problems
}

# The pins of a rung's net whose check changes status between the two
# listings.
proc vacap::study::changed_pins { shipped vacap check pins } {
  set changed {}
  foreach pin $pins {
    if { [dict exists $shipped $check $pin] && [dict exists $vacap $check $pin]
         && [lindex [dict get $shipped $check $pin] 3] ne [lindex [dict get $vacap $check $pin] 3] } {
      lappend changed $pin
    }
  }
  return $changed
}

proc vacap::study::rung_text { rung } {
  return "[vacap::config::short_name [dict get $rung driver]] drives [dict get $rung fanout] [vacap::config::short_name [dict get $rung cell]] [dict get $rung pin]"
}

# The checks of the rungs' nets whose status differs between the two
# sides' check runs (parse_checks): each a dict rung, check, shipped and
# vacap (the net's own report) and pins (how many of the net's pins change
# status in the listings).
proc vacap::study::changed_checks { rungs shipped vacap } {
  set changes {}
  foreach rung $rungs {
    set net rung_[dict get $rung index]
    set report [dict get $shipped rungs $net net]
    set pins [lmap item [concat [dict get $report drivers] [dict get $report loads]] {lindex $item 0}]
    foreach check $vacap::study::checks {
      set before [dict get $shipped rungs $net checks $check]
      set after [dict get $vacap rungs $net checks $check]
      if { [dict get $before status] ne [dict get $after status] } {
        set changed [changed_pins [dict get $shipped listing] [dict get $vacap listing] $check $pins]
        lappend changes [dict create rung $rung check $check shipped $before vacap $after \
                           pins [llength $changed]]
      }
    }
  }
  return $changes
}

# The findings row that moved a change: the load pin's capacitance on the
# edge of the side that violates.
proc vacap::study::change_row { change rows corner kind } {
  set rung [dict get $change rung]
  set side [expr {[dict get $change shipped status] eq "VIOLATED" ? "shipped" : "vacap"}]
  set quantity [dict get $change $side edge]_capacitance
  foreach row $rows {
    if { [dict get $row cell] eq [dict get $rung cell] && [dict get $row pin] eq [dict get $rung pin] \
           && [dict get $row corner] eq $corner && [dict get $row netlist] eq $kind \
           && [dict get $row quantity] eq $quantity } {
      return $row
    }
  }
  error "no findings row of [dict get $rung cell] pin [dict get $rung pin], $corner, $kind, $quantity"
}

################################################################
# The report.

# The sign-off state of the study's library, from the pending rows.
proc vacap::study::signoff_state { pending kind corner } {
  set key hd_$kind:liberty:$corner/present
  foreach row [vacap::pending::parse [vacap::read_text $pending] $pending] {
    if { [lindex $row 0] eq $key } {
      return "The $kind $corner library is left out of hd_$kind by the pending row $key: [lindex $row 1]"
    }
  }
  return "No row of signoff/pending leaves the $kind $corner library out of hd_$kind (no row $key)."
}

# The pending row of a left-out cell, or "".
proc vacap::study::pending_key { pending cell corner } {
  foreach row [vacap::pending::parse [vacap::read_text $pending] $pending] {
    if { [string match *:liberty:$cell/$corner/present [lindex $row 0]] } {
      return [lindex $row 0]
    }
  }
  return ""
}

proc vacap::study::ff { pf } {
  return [format %.3f [expr {$pf * 1e3}]]
}

proc vacap::study::check_cells { entry } {
  return "[dict get $entry value] / [dict get $entry limit] / [dict get $entry slack] / [dict get $entry status]"
}

proc vacap::study::binds_text { result } {
  return [join [lmap check [dict get $result binds] {string map {_ " "} $check}] " and "]
}

# A path as the report gives it: from the project root when it lies below
# the root, else words, so that no path of this machine enters the report.
proc vacap::study::report_path { path words } {
  set shown [vacap::findings::relative $path]
  if { [file pathtype $shown] ne "relative" } {
    return $words
  }
  return $shown
}

# The words of text that begin as an absolute path.
proc vacap::study::machine_paths { text } {
  set found {}
  foreach word [regexp -all -inline {\S+} $text] {
    if { [regexp {^[(`'"]*~?/[^/]+/} $word] } {
      lappend found $word
    }
  }
  return $found
}

proc vacap::study::report_text { study } {
  set kind [dict get $study kind]
  set corner [dict get $study corner]
  set lines [list "# STA study at $corner" "" \
    "Generated by `make study` (vacap study, lib/vacap/study.tcl) in [dict get $study run]; do not edit." \
    "" [dict get $study signoff]]
  dict for {cell reasons} [dict get $study left_out] {
    set key [dict get $study pending_keys $cell]
    lappend lines "" "[vacap::config::short_name $cell] is left out of the written $kind $corner library, and its loads come from its measurements: [join $reasons {; }][expr {$key eq "" ? "" : " (pending row $key)"}]."
  }

  # Describe the study
  lappend lines "" "Every driver is the kit's cell, timed by the kit's Liberty ([dict get $study kit_library]) in every run." \
    "The loads are the kit's cells in the shipped runs and, in the vacap runs, the cells of the load copy that vacap study-loads wrote to [dict get $study loads] (vacap's measured pin capacitances, cell names under the prefix [dict get $study prefix]). No run reads two libraries that define one cell name." \
    "Each search grows one net a load at a time up to [dict get $study limit] loads, and its flip fanout is the last fanout that meets max_capacitance and max_slew." \
    "Limits are the libraries' own, and every driver input ramps in [dict get $study transition] ns."

  # List the flip fanouts
  lappend lines "" "## Flip fanouts" "" \
    "| driver | load cell | pin | shipped fF | vacap fF | shipped flip | vacap flip | binds, shipped | binds, vacap |" \
    "|---|---|---|---|---|---|---|---|---|"
  foreach flip [dict get $study flip_rows] {
    lassign $flip driver cell pin shipped vacap shipped_ff vacap_ff
    lappend lines "| [vacap::config::short_name $driver] | [vacap::config::short_name $cell] | $pin | $shipped_ff | $vacap_ff | [dict get $shipped flip] | [dict get $vacap flip] | [binds_text $shipped] | [binds_text $vacap] |"
  }
  set down 0
  set up 0
  foreach flip [dict get $study flip_rows] {
    set shipped [dict get [lindex $flip 3] flip]
    set vacap [dict get [lindex $flip 4] flip]
    incr down [expr {$vacap < $shipped}]
    incr up [expr {$vacap > $shipped}]
  }
  lappend lines "" "The fF columns give each pin's larger of rise_ and fall_capacitance. With vacap's loads the flip fanout is lower on $down of [llength [dict get $study flip_rows]] drivers and pins and higher on $up."

  # List the changed checks
  set changes [dict get $study changes]
  lappend lines "" "## Checks that change on the design of rungs" "" \
    "The study wrote its design of rungs to [dict get $study design]. It holds [llength [dict get $study rungs]] rungs with [dict get $study instances] instances. `report_check_types -max_capacitance -max_slew` ran on it with the kit's loads and with vacap's, and the check of a rung's net changes status [llength $changes] times: [llength [lsearch -all -exact [lmap change $changes {dict get $change vacap status}] VIOLATED]] from MET to VIOLATED with vacap's loads and [llength [lsearch -all -exact [lmap change $changes {dict get $change vacap status}] MET]] from VIOLATED to MET. Each cell gives value / limit / slack / status (pF for max_capacitance, ns for max_slew), and the findings row is the load pin's capacitance on the edge of the check that violates." ""
  if { [llength $changes] > 0 } {
    lappend lines "| rung | worst pin | check | pins that change | shipped | vacap | findings row (cell, pin, corner, quantity) | error_pct |" \
      "|---|---|---|---|---|---|---|---|"
    foreach change $changes {
      set row [dict get $change row]
      set pin [dict get $change shipped pin]
      if { [dict get $change vacap pin] ne $pin } {
        append pin " / [dict get $change vacap pin]"
      }
      lappend lines "| [rung_text [dict get $change rung]] | $pin | [string map {_ " "} [dict get $change check]] | [dict get $change pins] | [check_cells [dict get $change shipped]] | [check_cells [dict get $change vacap]] | [dict get $row cell], [dict get $row pin], [dict get $row corner], [dict get $row quantity] | [dict get $row error_pct] |"
    }
  }

  # Give the binding proof and the cost
  lappend lines "" "## Binding proof" "" \
    "Each load pin's capacitance in `report_net` equals its intended library's value, and each driver is the kit's cell." "" \
    "| run | load pins proved |" "|---|---|"
  foreach {run count} [dict get $study proved] {
    lappend lines "| $run | $count |"
  }
  lappend lines "" "## Cost" "" \
    "The study took [format %.1f [dict get $study seconds]] s of wall time: [dict get $study steps]."
  return "[join $lines \n]\n"
}

################################################################
# vacap study

vacap::define_cmd_args "study" {[-runs folder] [-lib written.lib] [-loads loads.lib] [-findings findings.csv] [-pending file] [-design study.v] [-dir folder] [-md report.md] [-run text]}

proc vacap::cmd_study { args } {
  parse_key_args "study" args keys {-runs -lib -loads -findings -pending -design -dir -md -run}
  check_argc "study" $args 0 0
  set settings [study::settings]
  set kind [dict get $settings study_kind]
  set corner [dict get $settings study_corner]
  set options [dict create -runs [file join build run] -lib [file join build $kind lib $corner.lib] \
                 -loads [file join build study study_loads.lib] -findings [file join build reports findings.csv] \
                 -pending [file join signoff pending] -dir [file join build study] \
                 -md [file join reports sta-study.md] -run "make study on this machine"]
  set options [dict merge $options $keys]
  if { ![dict exists $options -design] } {
    dict set options -design [file join [dict get $options -dir] study.v]
  }
  if { [catch {study::study $options} message] } {
    error "study: $message"
  }
}

# The whole study; options as cmd_study gives them.
proc vacap::study::study { options } {
  variable top
  set start [clock microseconds]
  foreach {key name} {-runs runs -lib written_lib -loads loads_lib -findings findings -pending pending
                      -design design -dir dir -md md -run run} {
    set $name [dict get $options $key]
  }

  # Check the run's name
  if { [string trim $run] eq "" } {
    error "-run is empty: it must name the run that writes the report"
  }
  if { [llength [machine_paths $run]] > 0 } {
    error "-run names a path of this machine: [join [machine_paths $run] {, }]"
  }

  # Gather the measured cells and the copy
  set study [gather $runs $written_lib]
  dict with study {}
  set prefix [dict get $settings study_prefix]
  set limit [dict get $settings study_fanout_limit]
  set transition [dict get $settings input_transition]
  set kit_lib [kit_lib $corner]
  set kit_library [vacap::liberty::name [vacap::liberty::read_header $kit_lib]]
  lassign [library_cells $loads_lib] loads_library copy
  if { $loads_library ne [loads_library $kind $corner] } {
    error "$loads_lib is $loads_library, not [loads_library $kind $corner]"
  }
  check_copy $cells $copy $prefix $loads_lib
  set intended [dict create]
  foreach entries [list $kit $copy] {
    dict for {cell entry} $entries {
      dict for {pin caps} [dict get $entry caps] {
        dict set intended $cell $pin [cap_range $caps]
      }
    }
  }
  set rows [vacap::histogram::read_findings $findings]
  puts "vacap: study: $kind $corner, [dict size $cells] measured cells in $loads_lib"

  # Search both sides
  set drivers [dict create]
  foreach short [dict get $settings study_drivers] {
    set driver [vacap::config::full_name $short]
    dict set drivers $driver [dict get $kit $driver]
  }
  set pins {}
  foreach short $first_set {
    set cell [vacap::config::full_name $short]
    foreach pin [dict get $kit $cell inputs] {
      lappend pins $cell $pin
    }
  }
  set steps {}
  set sides [dict create \
    shipped [list [list $kit_lib] $kit_library ""] \
    vacap [list [list $kit_lib $loads_lib] $loads_library $prefix]]
  set found [dict create]
  set proved {}
  dict for {side setup} $sides {
    lassign $setup libraries load_library load_prefix
    set searches [searches $kit_library $drivers $load_library $load_prefix $pins]
    lassign [search [file join $dir search_$side] $libraries $searches $limit $transition] results seconds
    lappend proved "$side searches" [prove_searches $results $intended]
    lappend steps [format "%s searches %.1f s" $side $seconds]
    dict set found $side $results
    puts [format "vacap: study: %d %s searches in %.1f s" [llength $results] $side $seconds]
  }

  # Pair the flips
  set flips [dict create]
  set flip_rows {}
  set pairs {}
  foreach shipped [dict get $found shipped] vacap [dict get $found vacap] {
    set driver [lindex [split [dict get $shipped driver] /] end]
    set cell [string range [lindex [split [dict get $vacap load] /] end] [string length $prefix] end]
    set pin [dict get $shipped pin]
    dict set flips [list $driver $cell $pin] [dict create shipped $shipped vacap $vacap]
    lappend pairs [list $driver $cell $pin [dict get $shipped flip] [dict get $vacap flip]]
    lappend flip_rows [list $driver $cell $pin $shipped $vacap \
                         [ff [lindex [dict get $intended $cell $pin] 1]] [ff [lindex [dict get $intended $prefix$cell $pin] 1]]]
  }

  # Write and map the design
  set rungs [rungs $pairs]
  vacap::write_text $design [design_text $rungs $kit $kind $corner $top]
  lassign [yosys_step [file join $dir yosys] $design $kit_lib $top $rungs] netlist seconds
  lappend steps [format "Yosys %.1f s" $seconds]
  set instances 0
  foreach rung $rungs {
    incr instances [expr {[dict get $rung fanout] + 1}]
  }
  puts [format "vacap: study: %s, %d rungs, %d instances; Yosys %.1f s" $design [llength $rungs] $instances $seconds]

  # Check both sides
  set checked [dict create]
  dict for {side setup} $sides {
    lassign $setup libraries load_library load_prefix
    if { $load_prefix eq "" } {
      set load_library ""
    }
    lassign [check_run [file join $dir checks_$side] $libraries $netlist $top $transition $load_library $load_prefix] parsed seconds
    lappend proved "$side checks on the design of rungs" [verify_checks $parsed $rungs $side $flips $load_prefix $intended]
    lappend steps [format "%s checks %.1f s" $side $seconds]
    dict set checked $side $parsed
    puts [format "vacap: study: %s checks on %d rungs in %.1f s" $side [llength $rungs] $seconds]
  }
  set changes {}
  foreach change [changed_checks $rungs [dict get $checked shipped] [dict get $checked vacap]] {
    lappend changes [dict set change row [change_row $change $rows $corner $kind]]
  }

  # Write the report
  set pending_keys [dict create]
  dict for {cell reasons} $left_out {
    dict set pending_keys $cell [pending_key $pending $cell $corner]
  }
  set seconds [expr {([clock microseconds] - $start) * 1e-6}]
  set text [report_text [dict create kind $kind corner $corner run $run \
    signoff [signoff_state $pending $kind $corner] left_out $left_out pending_keys $pending_keys \
    kit_library $kit_library prefix $prefix limit $limit transition $transition flip_rows $flip_rows \
    loads [report_path $loads_lib "a file outside the project"] \
    design [report_path $design "a file outside the project"] \
    rungs $rungs instances $instances changes $changes proved $proved seconds $seconds \
    steps [join $steps ", "]]]
  if { [llength [machine_paths $text]] > 0 } {
    error "the report names a path of this machine: [join [machine_paths $text] {, }]"
  }
  vacap::write_text $md $text
  set moved 0
  foreach pair $pairs {
    if { [lindex $pair 3] != [lindex $pair 4] } {
      incr moved
    }
  }
  puts [format "vacap: study: %d of %d flip fanouts move, %d checks change on %s; %s in %.1f s" \
          $moved [llength $pairs] [llength $changes] $design $md $seconds]
}

# Fail where the copy is not the one its meas files give: a cell or pin
# missing, or another value.
proc vacap::study::check_copy { cells copy prefix path } {
  set problems {}
  dict for {cell entry} $cells {
    if { ![dict exists $copy $prefix$cell] } {
      lappend problems "no cell $prefix$cell"
      continue
    }
    foreach pin [dict get $entry inputs] {
      lassign [dict get $entry pins $pin] rise fall
      if { ![dict exists $copy $prefix$cell caps $pin] } {
        lappend problems "$prefix$cell has no pin $pin"
      } elseif { [dict get $copy $prefix$cell caps $pin] ne [list [vacap::liberty_write::pf $rise] [vacap::liberty_write::pf $fall]] } {
        lappend problems "$prefix$cell pin $pin: [join [dict get $copy $prefix$cell caps $pin] -] pF, its meas.tcl [vacap::liberty_write::pf $rise]-[vacap::liberty_write::pf $fall] pF"
      }
    }
  }
  foreach cell [dict keys $copy] {
    if { ![string match $prefix* $cell] } {
      lappend problems "cell $cell lacks the prefix $prefix"
    }
  }
  if { [llength $problems] > 0 } {
    error "$path is not the copy of the meas files (vacap study-loads writes it): [join $problems {; }]"
  }
}
