# Map a design with one library

namespace eval vacap::map {
  variable design [file join $vacap::root sta map_small.v]
  variable top map_small
  variable script [file join $vacap::root sta map.ys]
  # The proof runs to its end: vacap limits by count, not by seconds, and
  # the SAT proof of a combinational miter ends (under a second for
  # sta/map_small.v on each sample library). -timeout N sets a limit in
  # seconds; a proof stopped by it is undecided, which fails.
  variable timeout ""
  # Lines of a log that fail the map wherever they stand (case does not
  # matter).
  variable failure_patterns {
    {\merror\M} {\massert} {\mabort} {segmentation fault} {core dumped} {\mwarning\M}
  }
  # Lines that match a failure pattern and do not fail: ABC prints this
  # one for every network without flip-flops, whatever the library.
  variable benign_lines {
    {ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").}
  }
  # The files that one map writes in its folder; each is deleted before
  # the map, so that no file of an earlier run is read.
  variable outputs {map.ys map.log stat.txt prove.log link.tcl sta.log}
}

################################################################
# The library.

# The library group of path, read with vacap's Liberty reader: a missing
# or garbled file fails here. Returns {name cells multi}, multi being the
# cells with more than one output pin.
proc vacap::map::read_library { path } {
  set library [vacap::liberty::read_file $path]
  set cells {}
  set multi {}
  foreach cell [vacap::liberty::groups $library cell] {
    set name [vacap::liberty::name $cell]
    lappend cells $name
    set outputs 0
    foreach pin [vacap::liberty::cell_pins $cell] {
      if { [dict get $pin direction] eq "output" } {
        incr outputs
      }
    }
    if { $outputs > 1 } {
      lappend multi $name
    }
  }
  return [list [vacap::liberty::name $library] $cells $multi]
}

# ABC's options that keep the multi-output cells out of the map: ABC maps
# onto one-output gates only and warns on any other cell, and a warning
# fails the map. The proof still reads every cell's function.
proc vacap::map::dont_use { multi } {
  set options {}
  foreach name $multi {
    lappend options -dont_use $name
  }
  return [join $options " "]
}

# The mapping-base cells (config/cells.tcl) that cells lacks, by full name.
proc vacap::map::missing_base { cells } {
  set missing {}
  foreach cell [vacap::config::cell_list mapping_base] {
    set name [vacap::config::full_name $cell]
    if { $name ni $cells } {
      lappend missing $name
    }
  }
  return $missing
}

# Yosys splits its commands at blanks and reads ; and # itself: a path or
# name with one of them would be read as something else.
proc vacap::map::check_path { what path } {
  if { [regexp {[\s;#"]} $path] } {
    error "$what holds a blank, ;, # or \": $path"
  }
}

################################################################
# Runs.

# The script template with its placeholders filled in, comment lines
# left as they are.
proc vacap::map::fill { template values } {
  set lines {}
  foreach line [split $template \n] {
    if { ![string match #* $line] } {
      set line [string map $values $line]
    }
    lappend lines $line
  }
  return [join $lines \n]
}

# Run a tool with its output and errors in log; env a dict of environment
# variables set for the run. Returns {problem seconds}: problem is "" when
# the tool exited 0, else what went wrong. Seconds are wall time.
proc vacap::map::run { log env tool args } {
  set saved [dict create]
  dict for {name value} $env {
    if { [info exists ::env($name)] } {
      dict set saved $name $::env($name)
    }
    set ::env($name) $value
  }
  set start [clock microseconds]
  set status [catch {exec $tool {*}$args >& $log} message opts]
  set seconds [expr {([clock microseconds] - $start) * 1e-6}]
  dict for {name value} $env {
    if { [dict exists $saved $name] } {
      set ::env($name) [dict get $saved $name]
    } else {
      unset ::env($name)
    }
  }
  if { !$status } {
    return [list "" $seconds]
  }
  set code [dict get $opts -errorcode]
  switch -- [lindex $code 0] {
    CHILDSTATUS { return [list "$tool exited with status [lindex $code 2]" $seconds] }
    CHILDKILLED { return [list "$tool was killed by [lindex $code 2]" $seconds] }
  }
  return [list "$tool did not run: $message" NOT_MEASURED]
}

# The lines of a log that fail the map: each line that matches a failure
# pattern and is not a benign line, each once. The run's own absolute
# paths (known, a list) are replaced by a blank before a line is matched,
# so that a folder named "warning" fails nothing; names that are not
# paths (the top module) stay, as a short one could cut a word in two.
proc vacap::map::failure_lines { text {known {}} } {
  variable failure_patterns
  variable benign_lines
  set blank {}
  foreach word [lsort -command longest_first $known] {
    lappend blank $word " "
  }
  set found {}
  foreach line [split $text \n] {
    set line [string trim $line]
    if { $line in $benign_lines || $line in $found } {
      continue
    }
    set bare [string map $blank $line]
    foreach pattern $failure_patterns {
      if { [regexp -nocase -- $pattern $bare] } {
        lappend found $line
        break
      }
    }
  }
  return $found
}

proc vacap::map::longest_first { a b } {
  return [expr {[string length $b] - [string length $a]}]
}

# The problems of one Yosys run: its exit, its failure lines, and a log
# that does not reach "End of script." (a run cut short).
proc vacap::map::yosys_problems { problem text what known } {
  set problems {}
  if { $problem ne "" } {
    lappend problems "$what: $problem"
  }
  foreach line [failure_lines $text $known] {
    lappend problems "$what: $line"
  }
  if { ![regexp -line {^End of script\.} $text] } {
    lappend problems "$what: the Yosys log does not reach \"End of script.\""
  }
  return $problems
}

################################################################
# The stat section (stat -liberty, written by tee).

# Returns a dict: module, cells (type -> count), total (the count of the
# cells line), area (chip area), unknown_area (types). A line that is not
# one of the forms below fails, as does a section without its module,
# cells line or chip area.
proc vacap::map::parse_stat { text } {
  set stat [dict create cells [dict create] unknown_area {}]
  set in_cells 0
  set n 0
  foreach line [split $text \n] {
    incr n
    if { [string trim $line] eq "" } {
      continue
    } elseif { [regexp {^\d+(\.\d+)*\. Printing statistics\.$} $line] } {
      dict set stat header 1
    } elseif { [regexp {^=== (.+) ===$} $line -> module] } {
      if { [dict exists $stat module] } {
        error "stat: a second module $module (line $n)"
      }
      dict set stat module $module
    } elseif { [regexp {^\s+[+|][-+| ]*(Local (Count|Area), excluding submodules\.)?\s*$} $line] } {
      continue
    } elseif { [regexp {^\s+\d+\s+\S+\s+(wires|wire bits|public wires|public wire bits|ports|port bits|memories|memory bits|processes)$} $line] } {
      set in_cells 0
    } elseif { [regexp {^\s+(\d+)\s+\S+\s+cells$} $line -> total] } {
      dict set stat total $total
      set in_cells 1
    } elseif { $in_cells && [regexp {^\s+(\d+)\s+\S+\s+(\S+)$} $line -> count type] } {
      if { [dict exists $stat cells $type] } {
        error "stat: cell type $type twice (line $n)"
      }
      dict set stat cells $type $count
    } elseif { [regexp {^\s+Area for cell type (\S+) is unknown!$} $line -> type] } {
      dict lappend stat unknown_area $type
    } elseif { [regexp {^\s+Chip area for module '\\?(.+)': (\S+)$} $line -> module area] } {
      dict set stat area $area
    } elseif { [regexp {^\s+of which used for sequential elements: } $line] } {
      continue
    } else {
      error "stat: line $n not parsed: [string trim $line]"
    }
  }
  foreach {key what} {header "no \"Printing statistics.\" line" module "no module" \
                        total "no cells line" area "no chip area"} {
    if { ![dict exists $stat $key] } {
      error "stat: $what"
    }
  }
  set sum 0
  dict for {type count} [dict get $stat cells] {
    incr sum $count
  }
  if { $sum != [dict get $stat total] } {
    error "stat: the cell types add up to $sum, the cells line says [dict get $stat total]"
  }
  return $stat
}

################################################################
# The mapped netlist (write_verilog -noattr).

# Returns a dict: module, cells (type -> count). A line that is not a
# declaration, an instance, a connection or an assign of nets fails: an
# always block or a reg is a flip-flop left generic, an assign with an
# operator is generic logic.
proc vacap::map::parse_netlist { text } {
  set netlist [dict create]
  set cells [dict create]
  set in_instance 0
  set n 0
  foreach line [split $text \n] {
    incr n
    if { $in_instance } {
      if { [string trim $line] eq "" || [regexp {^\s+\.\S+\(.*\),?$} $line] } {
        continue
      } elseif { [regexp {^\s+\);$} $line] } {
        set in_instance 0
        continue
      }
      error "netlist: line $n not parsed: [string trim $line]"
    }
    if { [string trim $line] eq "" || [regexp {^/\* Generated by .*\*/$} $line] || $line eq "endmodule" } {
      continue
    } elseif { [regexp {^module (\S+)\(.*\);$} $line -> module] } {
      if { [dict exists $netlist module] } {
        error "netlist: a second module $module (line $n)"
      }
      dict set netlist module $module
    } elseif { [regexp {^\s+(input|output|inout|wire)\s+(\[\d+:\d+\]\s+)?\S+\s*;$} $line] } {
      continue
    } elseif { [regexp {^\s+assign (.+) = (.+);$} $line -> lhs rhs] } {
      regsub -all {\\\S+\s} $rhs "" plain
      if { [regexp {[-&|^~!?+*/%<>=]} $plain] } {
        error "netlist: line $n holds generic logic: [string trim $line]"
      }
    } elseif { [regexp {^\s+(\S+) \S+ \($} $line -> type] } {
      dict incr cells $type
      set in_instance 1
    } else {
      error "netlist: line $n not parsed: [string trim $line]"
    }
  }
  if { ![dict exists $netlist module] } {
    error "netlist: no module"
  }
  if { $in_instance } {
    error "netlist: the last instance is not closed"
  }
  dict set netlist cells $cells
  return $netlist
}

# The problems of the mapped cells in stat: another module, generic cells,
# cells the library lacks or gives no area, no cell at all.
proc vacap::map::stat_problems { stat lib_cells top } {
  set problems {}
  if { [dict get $stat module] ne $top } {
    lappend problems "stat: module [dict get $stat module], not $top"
  }
  dict for {type count} [dict get $stat cells] {
    if { [string match {$*} $type] } {
      lappend problems "generic cell $type ($count) left unmapped"
    } elseif { $type ni $lib_cells } {
      lappend problems "cell $type ($count) is not in the library"
    }
  }
  foreach type [dict get $stat unknown_area] {
    if { ![string match {$*} $type] } {
      lappend problems "cell $type has no area in the library"
    }
  }
  if { [dict size [dict get $stat cells]] == 0 } {
    lappend problems "the mapped netlist holds no cell"
  }
  return $problems
}

# The problems of the written netlist against stat: another module, other
# cells or counts.
proc vacap::map::netlist_problems { netlist stat top } {
  set problems {}
  if { [dict get $netlist module] ne $top } {
    lappend problems "netlist: module [dict get $netlist module], not $top"
  }
  if { [lsort -stride 2 [dict get $stat cells]] ne [lsort -stride 2 [dict get $netlist cells]] } {
    lappend problems "the netlist's cells ([dict_text [dict get $netlist cells]]) differ from stat's ([dict_text [dict get $stat cells]])"
  }
  return $problems
}

proc vacap::map::dict_text { d } {
  set items {}
  dict for {key value} $d {
    lappend items "$key $value"
  }
  return [join $items ", "]
}

################################################################
# The proof and the link.

# The problems of the proof's log beyond those of any Yosys run: its
# verdict line, read from the log and never inferred.
proc vacap::map::proof_problems { text timeout } {
  if { [regexp -line {^SAT proof finished - no model found: SUCCESS!$} $text] } {
    return {}
  }
  if { [regexp -line {^SAT proof finished - model found: FAIL!$} $text] } {
    return [list "proof failed: the mapped netlist differs from the design (counterexample in prove.log)"]
  }
  if { [regexp -line {TIMEOUT} $text] } {
    return [list "proof undecided: SAT ran past $timeout s"]
  }
  return [list "proof: no verdict line in prove.log"]
}

# The OpenSTA script: the library alone, the netlist, the link, and one
# line that this script prints.
proc vacap::map::link_script { lib netlist top } {
  return [join [list \
    "# OpenSTA reads the netlist mapped by vacap map with its library alone." \
    [list read_liberty $lib] \
    [list read_verilog $netlist] \
    [list link_design $top] \
    {puts "vacap: linked [llength [get_cells *]] instances"}] \n]\n
}

# The problems of OpenSTA's output: any line but the one the script prints,
# an instance count other than the netlist's.
proc vacap::map::link_problems { text instances } {
  set problems {}
  set linked ""
  foreach line [split $text \n] {
    if { [string trim $line] eq "" } {
      continue
    } elseif { [regexp {^vacap: linked (\d+) instances$} $line -> linked] } {
      continue
    }
    lappend problems "sta: [string trim $line]"
  }
  if { $linked eq "" } {
    lappend problems "sta: no \"vacap: linked\" line"
  } elseif { $linked != $instances } {
    lappend problems "sta: linked $linked instances, the netlist holds $instances"
  }
  return $problems
}

################################################################
# vacap map

vacap::define_cmd_args "map" {LIB [-design file.v] [-top name] [-out folder] [-prove-lib LIB] [-timeout seconds]}

proc vacap::cmd_map { args } {
  parse_key_args "map" args keys {-design -top -out -prove-lib -timeout}
  check_argc "map" $args 1 1
  set lib [lindex $args 0]
  if { [catch {map::map $lib $keys} result] } {
    error "map: $lib: $result"
  }
  puts $result
}

# The whole map of one library: Yosys maps the design onto the library
# alone, proves the netlist equal to it by the library's functions, and
# OpenSTA links it. Returns the result line, or fails with every problem
# found: a missing or garbled library, a missing mapping-base cell, a tool
# that fails or is killed, an error or warning in a log (save the benign
# lines), an unparsed stat or netlist line, a generic or unknown cell, a
# proof that fails or runs past the timeout, an unexpected OpenSTA line.
proc vacap::map::map { lib keys } {
  variable script
  variable outputs
  foreach {key var} {-design design -top top -timeout timeout} {
    set $var [expr {[dict exists $keys $key] ? [dict get $keys $key] : [set [namespace current]::$var]}]
  }
  if { $timeout ne "" && (![string is integer -strict $timeout] || $timeout <= 0) } {
    error "-timeout is not a whole number of seconds above 0: $timeout"
  }
  set prove_lib [expr {[dict exists $keys -prove-lib] ? [dict get $keys -prove-lib] : $lib}]

  lassign [read_library $lib] name lib_cells multi
  set missing [missing_base $lib_cells]
  if { [llength $missing] > 0 } {
    error "lacks the mapping-base cell[expr {[llength $missing] > 1 ? "s" : ""}] [join $missing {, }]; Yosys not run"
  }
  if { $prove_lib ne $lib } {
    if { [catch {read_library $prove_lib} message] } {
      error "proof library $prove_lib: $message"
    }
  }
  if { ![file readable $design] } {
    error "no design file $design"
  }
  set out [expr {[dict exists $keys -out] ? [dict get $keys -out] : [file join build map $name]}]
  if { [file normalize [file join $out $top.v]] eq [file normalize $design] } {
    error "the netlist [file join $out $top.v] would overwrite the design"
  }
  file mkdir $out
  foreach file [list {*}$outputs $top.v] {
    file delete -force [file join $out $file]
  }
  check_path top $top
  set paths [dict create]
  foreach {key path} [list lib $lib prove_lib $prove_lib design $design \
                        netlist [file join $out $top.v] stat [file join $out stat.txt] \
                        ys [file join $out map.ys]] {
    set path [file normalize $path]
    check_path $key $path
    dict set paths $key $path
  }
  vacap::write_text [dict get $paths ys] [fill [vacap::read_text $script] \
    [list DESIGN [dict get $paths design] TOP $top MAP_LIB [dict get $paths lib] \
       STAT [dict get $paths stat] NETLIST [dict get $paths netlist] \
       PROVE_LIB [dict get $paths prove_lib] DONT_USE [dont_use $multi] \
       TIMEOUT [expr {$timeout eq "" ? "" : "-timeout $timeout"}]]]
  set known [list {*}[dict values $paths] [file normalize $out]]
  # Yosys keeps converted libraries in TMPDIR (yosys-liberty-scl-cache-*):
  # a folder of this map's own, so that no earlier run's file is read. It
  # is a short path under /tmp: Yosys 0.69's ABC hangs, with TERM unset as
  # in CI, when TMPDIR is long (a 56-character path hung, a 31-character
  # one did not; run M1 of reports/run-mapping.md).
  set tmp [exec mktemp -d /tmp/vacap-map.XXXXXX]
  set env [dict create TMPDIR $tmp]
  try {
    return [map_steps $lib $name $lib_cells $multi $prove_lib $paths $known $env $top $timeout $out]
  } finally {
    file delete -force $tmp
  }
}

# The map, the proof and the link of one library, in TMPDIR env.
proc vacap::map::map_steps { lib name lib_cells multi prove_lib paths known env top timeout out } {

  # Map.
  set log [file join $out map.log]
  lassign [run $log $env yosys -p "script [dict get $paths ys] map"] problem map_seconds
  set text [expr {[file exists $log] ? [vacap::read_text $log] : ""}]
  set problems [yosys_problems $problem $text "yosys map" $known]
  if { [llength $problems] == 0 } {
    if { [catch {parse_stat [vacap::read_text [dict get $paths stat]]} stat] } {
      lappend problems $stat
    } else {
      lappend problems {*}[stat_problems $stat $lib_cells $top]
    }
    if { [catch {parse_netlist [vacap::read_text [dict get $paths netlist]]} netlist] } {
      lappend problems $netlist
    } elseif { [llength $problems] == 0 } {
      lappend problems {*}[netlist_problems $netlist $stat $top]
    }
  }
  if { [llength $problems] > 0 } {
    error "[join $problems {; }] (see $log)"
  }

  # Prove.
  set log [file join $out prove.log]
  lassign [run $log $env yosys -p "script [dict get $paths ys] prove"] problem prove_seconds
  set text [expr {[file exists $log] ? [vacap::read_text $log] : ""}]
  set problems [concat [proof_problems $text $timeout] [yosys_problems $problem $text "yosys prove" $known]]
  if { [llength $problems] > 0 } {
    error "[join $problems {; }] (proof against $prove_lib; see $log)"
  }

  # Link.
  set instances [dict get $stat total]
  set link [file join $out link.tcl]
  vacap::write_text $link [link_script [dict get $paths lib] [dict get $paths netlist] $top]
  set log [file join $out sta.log]
  lassign [run $log {} sta -no_init -no_splash -exit $link] problem sta_seconds
  set text [expr {[file exists $log] ? [vacap::read_text $log] : ""}]
  set problems [link_problems $text $instances]
  if { $problem ne "" } {
    set problems [linsert $problems 0 "sta: $problem"]
  }
  if { [llength $problems] > 0 } {
    error "[join $problems {; }] (see $log)"
  }

  set cells {}
  dict for {type count} [dict get $stat cells] {
    lappend cells "$type $count"
  }
  set kept [expr {[llength $multi] == 0 ? "" : "; kept out of ABC, more than one output: [join $multi {, }]"}]
  return [format "map PASS %s (%s): %s; %d cells, area %s%s; yosys %.2f s, proof %.2f s, sta link %.2f s (wall); netlist %s" \
            $name $lib [join [lsort $cells] ", "] $instances [dict get $stat area] $kept \
            $map_seconds $prove_seconds $sta_seconds [dict get $paths netlist]]
}
