# Netlists and the kit's LEF: the plain netlist is the cell's subcircuit
# copied from the kit's SPICE; ports are read from a .subckt line; area is
# the LEF SIZE, width times height.

namespace eval vacap::netlist {}

# The text of subcircuit cell in a SPICE file, from .subckt to .ends.
proc vacap::netlist::subckt_text { path cell } {
  set text [vacap::read_text $path]
  set pattern "(?mi)^\\.subckt\\s+[regsub -all {\W} $cell {\\&}]\\s"
  if { ![regexp -indices $pattern $text at] } {
    error "netlist: $path has no subcircuit $cell"
  }
  set start [lindex $at 0]
  if { ![regexp -indices -start $start {(?mi)^\.ends\M[^\n]*} $text end] } {
    error "netlist: $path: subcircuit $cell has no .ends"
  }
  return [string range $text $start [lindex $end 1]]
}

# The ports of subcircuit cell, in order (continuation lines joined).
proc vacap::netlist::ports { path cell } {
  set text [subckt_text $path $cell]
  set first ""
  foreach line [split $text \n] {
    if { $first eq "" } {
      set first $line
    } elseif { [string match +* $line] } {
      append first " " [string range $line 1 end]
    } else {
      break
    }
  }
  set words [regexp -all -inline {\S+} $first]
  set ports {}
  foreach word [lrange $words 2 end] {
    if { [string first = $word] >= 0 } {
      break
    }
    lappend ports $word
  }
  return $ports
}

# vacap netlist CELL: build/netlists/plain/CELL.spice, the kit's subcircuit.
vacap::define_cmd_args "netlist" {CELL [-out file]}

proc vacap::cmd_netlist { args } {
  parse_key_args "netlist" args keys {-out}
  check_argc "netlist" $args 1 1
  set cell [config::full_name [lindex $args 0]]
  set out [expr {[dict exists $keys -out] ? [dict get $keys -out] \
                   : [file join build netlists plain [config::short_name $cell].spice]}]
  set source [config::kit_file spice]
  set text [netlist::subckt_text $source $cell]
  write_text $out "* $cell, plain: the kit's subcircuit, copied by vacap netlist\n* (lib/vacap/netlist.tcl) from libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n$text\n"
}

# Area in um2 from the LEF MACRO's SIZE.
proc vacap::netlist::lef_area { path cell } {
  set text [vacap::read_text $path]
  set pattern "(?m)^MACRO\\s+[regsub -all {\W} $cell {\\&}]\\s*$"
  if { ![regexp -indices $pattern $text at] } {
    error "netlist: $path has no MACRO $cell"
  }
  set end [string first "END $cell" $text [lindex $at 1]]
  if { $end < 0 } {
    error "netlist: $path: MACRO $cell has no END"
  }
  set body [string range $text [lindex $at 1] $end]
  if { ![regexp {\mSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $body -> w h] } {
    error "netlist: $path: MACRO $cell has no SIZE"
  }
  return [expr {$w * $h}]
}
