# Liberty parser: the shipped files (plain or gzipped) and vacap's own.
#
# A group is a dict: type, args (list), attrs (simple attributes, name ->
# value, last one wins), cattrs (complex attributes, a list of name args
# pairs in file order) and groups (child groups in file order).
# Nothing is defaulted: a query for an attribute that is not there fails.

namespace eval vacap::liberty {
  # The header attributes that time a table: read from the shipped header,
  # written unchanged into vacap's.
  variable timing_keys {
    input_threshold_pct_rise input_threshold_pct_fall
    output_threshold_pct_rise output_threshold_pct_fall
    slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
    slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    slew_derate_from_library default_max_transition
  }
  # Comments, line continuations, strings, punctuation, words.
  variable token_re {/\*(?:[^*]|\*+[^*/])*\*+/|\\\r?\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"\\]+|\S}
}

# Parse Liberty text into a list of top-level groups.
proc vacap::liberty::parse { text {source "text"} } {
  variable token_re
  set spans [regexp -all -inline -indices -- $token_re $text]
  set tokens {}
  set starts {}
  foreach span $spans {
    lassign $span a b
    set tok [string range $text $a $b]
    set c [string index $tok 0]
    if { $c eq "\\" && [string length $tok] > 1 } {
      continue
    }
    if { [string match /\\** $tok] } {
      continue
    }
    lappend tokens $tok
    lappend starts $a
  }
  set state [dict create tokens $tokens starts $starts text $text source $source pos 0]
  set groups {}
  while { [dict get $state pos] < [llength $tokens] } {
    set stmt [parse_statement state]
    if { [lindex $stmt 0] ne "group" } {
      parse_error $state [expr {[dict get $state pos] - 1}] \
        "top level holds a group, not an attribute"
    }
    lappend groups [lindex $stmt 1]
  }
  return $groups
}

proc vacap::liberty::parse_error { state index message } {
  set starts [dict get $state starts]
  if { $index >= [llength $starts] } {
    set offset [string length [dict get $state text]]
  } else {
    set offset [lindex $starts $index]
  }
  set line [expr {[regexp -all {\n} [string range [dict get $state text] 0 $offset]] + 1}]
  error "liberty: [dict get $state source]: line $line: $message"
}

proc vacap::liberty::peek { state_var } {
  upvar 1 $state_var state
  return [lindex [dict get $state tokens] [dict get $state pos]]
}

proc vacap::liberty::next_token { state_var } {
  upvar 1 $state_var state
  set pos [dict get $state pos]
  if { $pos >= [llength [dict get $state tokens]] } {
    parse_error $state $pos "unexpected end of file"
  }
  dict set state pos [expr {$pos + 1}]
  return [lindex [dict get $state tokens] $pos]
}

proc vacap::liberty::expect { state_var want } {
  upvar 1 $state_var state
  set pos [dict get $state pos]
  set tok [next_token state]
  if { $tok ne $want } {
    parse_error $state $pos "expected '$want', found '$tok'"
  }
}

proc vacap::liberty::is_word { tok } {
  return [expr {$tok ne "" && [string first [string index $tok 0] "{}();:,"] < 0}]
}

proc vacap::liberty::unquote { tok } {
  if { [string index $tok 0] eq "\"" } {
    return [string map {\\\" \"} [string range $tok 1 end-1]]
  }
  return $tok
}

# One statement: {attr NAME VALUE}, {cattr NAME ARGS} or {group GROUP}.
proc vacap::liberty::parse_statement { state_var } {
  upvar 1 $state_var state
  set pos [dict get $state pos]
  set name [next_token state]
  if { ![is_word $name] || [string index $name 0] eq "\"" } {
    parse_error $state $pos "expected an attribute or group name, found '$name'"
  }
  set tok [next_token state]
  if { $tok eq ":" } {
    set vpos [dict get $state pos]
    set value [next_token state]
    if { ![is_word $value] } {
      parse_error $state $vpos "attribute $name has no value"
    }
    # An unquoted expression may run over several words.
    while { [is_word [peek state]] && [string index [peek state] 0] ne "\"" \
              && [peek state] ne "" && [lindex [dict get $state tokens] \
              [expr {[dict get $state pos] + 1}]] ni {: (} } {
      append value " " [next_token state]
    }
    if { [peek state] eq ";" } {
      next_token state
    }
    return [list attr $name [unquote $value]]
  }
  if { $tok ne "(" } {
    parse_error $state [expr {[dict get $state pos] - 1}] \
      "expected ':' or '(' after $name, found '$tok'"
  }
  set args {}
  while { 1 } {
    set apos [dict get $state pos]
    set tok [next_token state]
    if { $tok eq ")" } {
      break
    }
    if { $tok eq "," } {
      continue
    }
    if { ![is_word $tok] } {
      parse_error $state $apos "unexpected '$tok' in the arguments of $name"
    }
    lappend args [unquote $tok]
  }
  if { [peek state] eq "\{" } {
    next_token state
    set group [dict create type $name args $args attrs {} cattrs {} groups {}]
    while { 1 } {
      if { [peek state] eq "\}" } {
        next_token state
        break
      }
      if { [dict get $state pos] >= [llength [dict get $state tokens]] } {
        parse_error $state [dict get $state pos] \
          "group $name ([join $args ,]) is not closed"
      }
      set stmt [parse_statement state]
      switch -- [lindex $stmt 0] {
        attr {
          dict set group attrs [lindex $stmt 1] [lindex $stmt 2]
        }
        cattr {
          dict lappend group cattrs [lrange $stmt 1 2]
        }
        group {
          dict lappend group groups [lindex $stmt 1]
        }
      }
    }
    return [list group $group]
  }
  if { [peek state] eq ";" } {
    next_token state
  }
  return [list cattr $name $args]
}

################################################################
# Reading files.

proc vacap::liberty::read_file { path } {
  set groups [parse [vacap::read_text $path] $path]
  if { [llength $groups] != 1 || [dict get [lindex $groups 0] type] ne "library" } {
    error "liberty: $path: expected one library group"
  }
  return [lindex $groups 0]
}

# The library group with its attributes and templates but no cells: the
# text up to the first cell group, closed. Reads shipped files of 13 MB in
# well under a second.
proc vacap::liberty::read_header { path } {
  set text [vacap::read_text $path]
  if { ![regexp -indices {\n\s*cell\s*\(} $text at] } {
    error "liberty: $path: no cell group found"
  }
  set head [string range $text 0 [lindex $at 0]]
  set groups [parse "$head\n\}" $path]
  if { [llength $groups] != 1 || [dict get [lindex $groups 0] type] ne "library" } {
    error "liberty: $path: expected one library group"
  }
  return [lindex $groups 0]
}

# The groups of the named cells, as a dict name -> group. A cell that is
# not in the file is an error.
proc vacap::liberty::read_cells { path names } {
  set text [vacap::read_text $path]
  set cells [dict create]
  foreach name $names {
    if { ![regexp -indices "\\n\\s*cell\\s*\\(\\s*\"?[regsub -all {\W} $name {\\&}]\"?\\s*\\)\\s*\\\{" \
             $text at] } {
      error "liberty: $path: no cell $name"
    }
    set start [lindex $at 0]
    set end [matching_brace $text [lindex $at 1] $path]
    set groups [parse [string range $text $start $end] "$path (cell $name)"]
    dict set cells $name [lindex $groups 0]
  }
  return $cells
}

# Index of the brace closing the one at open; strings and comments skipped.
proc vacap::liberty::matching_brace { text open path } {
  set depth 0
  set n [string length $text]
  set i $open
  while { $i < $n } {
    if { ![regexp -start $i -indices {[{}"]|/\*} $text at] } {
      break
    }
    set i [lindex $at 0]
    set c [string index $text $i]
    if { $c eq "\{" } {
      incr depth
    } elseif { $c eq "\}" } {
      incr depth -1
      if { $depth == 0 } {
        return $i
      }
    } elseif { $c eq "\"" } {
      if { ![regexp -start [expr {$i + 1}] -indices {(?:[^"\\]|\\.)*"} $text at] } {
        break
      }
      set i [lindex $at 1]
    } else {
      set e [string first "*/" $text [expr {$i + 2}]]
      if { $e < 0 } {
        break
      }
      set i [expr {$e + 1}]
    }
    incr i
  }
  error "liberty: $path: group opened at offset $open is not closed"
}

################################################################
# Queries. Each fails where the item is missing: nothing is defaulted.

proc vacap::liberty::name { group } {
  return [lindex [dict get $group args] 0]
}

proc vacap::liberty::attr { group name } {
  if { ![dict exists $group attrs $name] } {
    error "liberty: [dict get $group type] ([name $group]) has no attribute $name"
  }
  return [dict get $group attrs $name]
}

proc vacap::liberty::has_attr { group name } {
  return [dict exists $group attrs $name]
}

proc vacap::liberty::number { group name } {
  set value [attr $group $name]
  if { ![string is double -strict $value] } {
    error "liberty: [dict get $group type] ([name $group]): $name is not a number: $value"
  }
  return $value
}

# The arguments of the first complex attribute of that name.
proc vacap::liberty::cattr { group name } {
  foreach pair [dict get $group cattrs] {
    if { [lindex $pair 0] eq $name } {
      return [lindex $pair 1]
    }
  }
  error "liberty: [dict get $group type] ([name $group]) has no attribute $name"
}

proc vacap::liberty::groups { group type } {
  set found {}
  foreach child [dict get $group groups] {
    if { [dict get $child type] eq $type } {
      lappend found $child
    }
  }
  return $found
}

proc vacap::liberty::group { group type name } {
  foreach child [groups $group $type] {
    if { [name $child] eq $name } {
      return $child
    }
  }
  error "liberty: [dict get $group type] ([name $group]) has no $type ($name)"
}

# "1, 2, 3" -> {1 2 3}
proc vacap::liberty::numbers { text } {
  set values {}
  foreach item [split [string map {\\ ""} $text] ,] {
    set item [string trim $item]
    if { ![string is double -strict $item] } {
      error "liberty: not a number in a table: '$item'"
    }
    lappend values $item
  }
  return $values
}

################################################################
# The header facts that vacap reads: units, thresholds, derate, limits and
# the operating conditions. A missing one is an error.

proc vacap::liberty::header_facts { library } {
  set facts [dict create library [name $library]]
  foreach key {time_unit voltage_unit current_unit} {
    dict set facts $key [attr $library $key]
  }
  lassign [cattr $library capacitive_load_unit] value unit
  dict set facts capacitive_load_unit [list $value $unit]
  variable timing_keys
  foreach key [concat $timing_keys {nom_process nom_temperature nom_voltage}] {
    dict set facts $key [number $library $key]
  }
  set op_name [attr $library default_operating_conditions]
  set op [group $library operating_conditions $op_name]
  dict set facts operating_conditions [dict create name $op_name \
    voltage [number $op voltage] temperature [number $op temperature] \
    process [number $op process]]
  set vmap [dict create]
  foreach pair [dict get $library cattrs] {
    if { [lindex $pair 0] eq "voltage_map" } {
      dict set vmap {*}[lindex $pair 1]
    }
  }
  dict set facts voltage_map $vmap
  check_units $facts
  return $facts
}

# vacap writes ns and pF; a header in other units is refused, not scaled.
proc vacap::liberty::check_units { facts } {
  if { [dict get $facts time_unit] ne "1ns" } {
    error "liberty: [dict get $facts library]: time_unit [dict get $facts time_unit], vacap reads 1ns only"
  }
  lassign [dict get $facts capacitive_load_unit] value unit
  if { $value != 1.0 || [string tolower $unit] ne "pf" } {
    error "liberty: [dict get $facts library]: capacitive_load_unit $value $unit, vacap reads 1 pf only"
  }
  if { [dict get $facts voltage_unit] ne "1V" } {
    error "liberty: [dict get $facts library]: voltage_unit [dict get $facts voltage_unit], vacap reads 1V only"
  }
}

# Pins of a cell: a list of dicts name, direction, function (outputs),
# three_state (where given), and the shipped capacitances (inputs).
proc vacap::liberty::cell_pins { cell } {
  set pins {}
  foreach pin [groups $cell pin] {
    set entry [dict create name [name $pin] direction [attr $pin direction]]
    foreach key {function three_state capacitance rise_capacitance fall_capacitance max_capacitance} {
      if { [has_attr $pin $key] } {
        dict set entry $key [attr $pin $key]
      }
    }
    lappend pins $entry
  }
  return $pins
}

# The logic of a cell group: {inputs functions three_states}, the inputs in
# Liberty order, each output's function text, and the three_state text of
# each three-state output. A cell with no output, an output with no
# function or a pin of another direction fails; who names the caller.
proc vacap::liberty::cell_logic { cell who } {
  set inputs {}
  set functions [dict create]
  set three_states [dict create]
  foreach pin [cell_pins $cell] {
    set name [dict get $pin name]
    switch -- [dict get $pin direction] {
      input {
        lappend inputs $name
      }
      output {
        if { ![dict exists $pin function] } {
          error "$who: [name $cell] output $name has no function"
        }
        dict set functions $name [dict get $pin function]
        if { [dict exists $pin three_state] } {
          dict set three_states $name [dict get $pin three_state]
        }
      }
      default {
        error "$who: [name $cell] pin $name: direction [dict get $pin direction] is not built"
      }
    }
  }
  if { [dict size $functions] == 0 } {
    error "$who: [name $cell] has no output"
  }
  return [list $inputs $functions $three_states]
}

