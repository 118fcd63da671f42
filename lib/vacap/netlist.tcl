# Cell netlists and area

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

# The netlist of a cell and kind: build/netlists/KIND/CELL.spice, by the
# cell's full name, which signoff's `{cell}` fills in too.
proc vacap::netlist::path { kind cell } {
  return [file join build netlists $kind [vacap::config::full_name $cell].spice]
}

# vacap netlist CELL: build/netlists/plain/CELL.spice, the kit's subcircuit.
vacap::define_cmd_args "netlist" {CELL [-out file]}

proc vacap::cmd_netlist { args } {
  parse_key_args "netlist" args keys {-out}
  check_argc "netlist" $args 1 1
  set cell [config::full_name [lindex $args 0]]
  set out [expr {[dict exists $keys -out] ? [dict get $keys -out] : [netlist::path plain $cell]}]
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

################################################################
# vacap extract CELL: build/netlists/extracted/CELL.spice, Magic's
# resistance and capacitance extraction of the kit's .mag view
# (extract/extract.tcl), one Magic run in a folder of the cell's own, with
# each capacitor of the layout once. A Magic failure, a Magic that is not
# 8.3, a netlist whose ports or devices differ from the kit's subcircuit,
# or a net whose capacitance is more than 1 % from the layout's fails with
# the cell's name.

namespace eval vacap::netlist {
  variable magic_version 8.3
}

vacap::define_cmd_args "extract" {CELL [-out file] [-dir folder]}

proc vacap::cmd_extract { args } {
  parse_key_args "extract" args keys {-out -dir}
  check_argc "extract" $args 1 1
  set cell [config::full_name [lindex $args 0]]
  set out [expr {[dict exists $keys -out] ? [dict get $keys -out] : [netlist::path extracted $cell]}]
  set dir [expr {[dict exists $keys -dir] ? [dict get $keys -dir] \
                   : [file join build extract [config::short_name $cell]]}]
  set raw [netlist::magic_extract $cell $dir]
  set kit [config::kit_file spice]
  netlist::compare $cell $kit $raw

  # Put each capacitor in once and check every net against the layout
  set base [file rootname $raw]
  if { [catch {
    set capacitance [netlist::ext_capacitance $base.ext]
    set resistance [netlist::res_ext_pieces $base.res.ext]
    set text [netlist::capacitors_once [netlist::subckt_text $raw $cell] $capacitance $resistance]
  } message] } {
    error "extract: $cell: $message"
  }
  netlist::check_capacitance $cell $text $capacitance
  write_text $out "* $cell, extracted: Magic's resistance and capacitance (extresist) of the\n* kit's .mag view, flat, written by vacap extract (lib/vacap/netlist.tcl,\n* extract/extract.tcl). Each capacitor of the layout is in once, every\n* coupling grounded on both its nets; ports and devices compared with the\n* kit's subcircuit, each net's capacitance with the layout's .ext.\n$text\n"
}

# Run Magic on the cell in dir; the path of the netlist it wrote.
proc vacap::netlist::magic_extract { cell dir } {
  variable magic_version
  if { [catch {exec magic --version} found] } {
    error "extract: $cell: Magic does not run: $found"
  }
  if { ![string match $magic_version.* [string trim $found]] } {
    error "extract: $cell: Magic [string trim $found] is not $magic_version"
  }
  file delete -force $dir
  file mkdir $dir
  set dir [file normalize $dir]
  set raw [file join $dir $cell.spice]
  set script [file join $vacap::root extract extract.tcl]
  vacap::write_text [file join $dir run.tcl] [join [list \
    "# Driver of extract/extract.tcl for $cell, written by vacap extract." \
    [list set cell $cell] \
    [list set mag [vacap::config::kit_file mag $cell]] \
    [list set out $raw] \
    "if \{ \[catch \{source [list $script]\} message\] \} \{" \
    "  puts \"vacap extract: Magic failed on \$cell: \$message\"" \
    "\}" \
    "quit -noprompt"] \n]\n
  set log [file join $dir magic.log]
  # Magic writes its elements in an order that follows memory addresses:
  # with address randomisation off (setarch -R) a cell gives the same file
  # every time.
  set status [catch {exec sh -c {cd "$1" && exec setarch -R magic -dnull -noconsole -rcfile "$2" run.tcl} \
                       sh $dir [vacap::config::kit_file magicrc] > $log 2>@1} message]
  set text [expr {[file exists $log] ? [vacap::read_text $log] : ""}]
  if { $status } {
    error "extract: $cell: Magic exited with an error ($message); see $log"
  }
  if { [regexp -line {^vacap extract: Magic failed on .*$} $text line] } {
    error "extract: $cell: $line"
  }
  if { ![regexp -line "^vacap extract: [regsub -all {\W} $cell {\\&}] written" $text] \
         || ![file exists $raw] } {
    error "extract: $cell: Magic wrote no netlist; see $log"
  }
  return $raw
}

# The devices of a subcircuit: one "MODEL W L" a device, sizes in um,
# sorted. The kit writes w=650000u (um under the models' scale of 1u),
# Magic w=0.65.
proc vacap::netlist::devices { path cell } {
  set devices {}
  set lines {}
  foreach line [split [subckt_text $path $cell] \n] {
    if { [string match +* $line] && [llength $lines] } {
      lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
      lappend lines $line
    }
  }
  foreach line $lines {
    if { ![regexp -nocase {^[xm]\S*\s} $line] } {
      continue
    }
    set model ""
    set sizes [dict create]
    foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
      if { [regexp {^([A-Za-z]+)=(\S+)$} $word -> key value] } {
        dict set sizes [string tolower $key] $value
      } elseif { [string match sky130_fd_pr__* $word] } {
        set model $word
      }
    }
    if { $model eq "" || ![dict exists $sizes w] || ![dict exists $sizes l] } {
      error "netlist: $path: $cell: a device with no model or size: $line"
    }
    lappend devices [format "%s %.4g %.4g" $model \
                       [spice_number [dict get $sizes w]] [spice_number [dict get $sizes l]]]
  }
  return [lsort $devices]
}

# A SPICE number with its scale suffix: 650000u -> 0.65, 1e+06u -> 1.
proc vacap::netlist::spice_number { text } {
  set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
  if { ![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$} $text -> value suffix] } {
    error "netlist: not a number: $text"
  }
  if { $suffix eq "" } {
    return [expr {double($value)}]
  }
  return [expr {$value * [dict get $scales [string tolower $suffix]]}]
}

# The extracted subcircuit against the kit's: the same ports in the same
# order, and the same devices by model and size.
proc vacap::netlist::compare { cell kit extracted } {
  set want [ports $kit $cell]
  if { [catch {ports $extracted $cell} got] } {
    error "extract: $cell: $got"
  }
  if { $got ne $want } {
    error "extract: $cell: ports \"$got\" differ from the kit's \"$want\""
  }
  set want [devices $kit $cell]
  set got [devices $extracted $cell]
  if { $got ne $want } {
    error "extract: $cell: [llength $got] devices differ from the kit's [llength $want]: [device_difference $want $got]"
  }
}

# The first device by model and size that one list has and the other lacks.
proc vacap::netlist::device_difference { want got } {
  foreach d $want {
    set i [lsearch -exact $got $d]
    if { $i < 0 } {
      return "the kit's $d is missing"
    }
    set got [lreplace $got $i $i]
  }
  return "[lindex $got 0] is extra"
}

################################################################
# Capacitance of an extracted netlist against Magic's capacitance-only
# extraction of the same layout, the .ext that `extract all` writes.

namespace eval vacap::netlist {
  variable capacitance_tolerance 0.01
}

# The net a node belongs to: extresist names the pieces of net N "N.tK" and
# "N.nK", and ext2spice writes Magic's "a_76_199#" as "a_76_199".
proc vacap::netlist::net_of { node } {
  return [string map {# {}} [regsub {\.[tn][0-9]+$} $node {}]]
}

namespace eval vacap::netlist {
  variable magic_number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
}

# The capacitance scale of a Magic "scale RSCALE CSCALE LSCALE" line, line n
# of path.
proc vacap::netlist::magic_cscale { path n line } {
  variable magic_number
  set number $magic_number
  if { ![regexp "^scale\\s+($number)\\s+($number)\\s+($number)\\s*$" $line -> - cscale -] } {
    error "netlist: $path:$n: garbled scale line: $line"
  }
  return $cscale
}

# Read the capacitance of a .ext file in aF: {substrate S nodes {NET C ...}
# couplings {{NET NET C} ...}}, nets named as net_of names them.
proc vacap::netlist::ext_capacitance { path } {
  set substrate ""
  set cscale ""
  set nodes [dict create]
  set couplings {}
  variable magic_number
  set number $magic_number
  set n 0
  foreach line [split [vacap::read_text $path] \n] {
    incr n

    # Read the units, the substrate, each node and each coupling
    if { [regexp {^scale\s} $line] } {
      set cscale [magic_cscale $path $n $line]
    } elseif { [regexp {^substrate\s} $line] } {
      if { ![regexp {^substrate\s+"([^"]+)"} $line -> name] } {
        error "netlist: $path:$n: garbled substrate line: $line"
      }
      set substrate [net_of $name]
    } elseif { [regexp {^node\s} $line] } {
      if { ![regexp "^node\\s+\"(\[^\"\]+)\"\\s+$number\\s+($number)\\s" $line -> name cap] } {
        error "netlist: $path:$n: garbled node line: $line"
      }
      set net [net_of $name]
      if { [dict exists $nodes $net] } {
        error "netlist: $path:$n: node $net is named twice"
      }
      dict set nodes $net $cap
    } elseif { [regexp {^cap\s} $line] } {
      if { ![regexp "^cap\\s+\"(\[^\"\]+)\"\\s+\"(\[^\"\]+)\"\\s+($number)\\s*$" $line -> a b cap] } {
        error "netlist: $path:$n: garbled cap line: $line"
      }
      lappend couplings [list [net_of $a] [net_of $b] $cap]
    }
  }

  # Scale to aF, and refuse what is missing
  if { $cscale eq "" } {
    error "netlist: $path has no scale line"
  }
  if { $substrate eq "" } {
    error "netlist: $path has no substrate line"
  }
  if { [dict size $nodes] == 0 } {
    error "netlist: $path has no node"
  }
  dict for {net cap} $nodes {
    dict set nodes $net [expr {$cap * $cscale}]
  }
  set scaled {}
  foreach coupling $couplings {
    lassign $coupling a b cap
    foreach net [list $a $b] {
      if { $net ne $substrate && ![dict exists $nodes $net] } {
        error "netlist: $path: a coupling names $net, which is no node"
      }
    }
    lappend scaled [list $a $b [expr {$cap * $cscale}]]
  }
  return [dict create substrate $substrate nodes $nodes couplings $scaled]
}

# The capacitors of a subcircuit's text: {NODE NODE aF} each, continuation
# lines joined.
proc vacap::netlist::capacitors { text } {
  set capacitors {}
  foreach line [split [regsub -all {\n\+} $text { }] \n] {
    if { ![regexp -nocase {^c} $line] } {
      continue
    }
    set words [regexp -all -inline {\S+} [regsub {\$.*$} $line {}]]
    if { [llength $words] != 4 } {
      error "netlist: a capacitor that is not NAME NODE NODE VALUE: $line"
    }
    lassign $words - a b value
    lappend capacitors [list $a $b [expr {[spice_number $value] * 1e18}]]
  }
  return $capacitors
}

# Each net's total capacitance in aF, every capacitor that touches it once.
proc vacap::netlist::net_totals { capacitors } {
  set totals [dict create]
  foreach capacitor $capacitors {
    lassign $capacitor a b cap
    set a [net_of $a]
    set b [net_of $b]
    if { $a eq $b } {
      error "netlist: a capacitor between two pieces of net $a"
    }
    foreach net [list $a $b] {
      dict set totals $net [expr {([dict exists $totals $net] ? [dict get $totals $net] : 0.0) + $cap}]
    }
  }
  return $totals
}

# Each net's total in the capacitance-only extraction: its capacitance to
# the substrate and every coupling that touches it.
proc vacap::netlist::layout_totals { capacitance } {
  set substrate [dict get $capacitance substrate]
  set capacitors {}
  dict for {net cap} [dict get $capacitance nodes] {
    if { $net ne $substrate } {
      lappend capacitors [list $net $substrate $cap]
    }
  }
  return [net_totals [concat $capacitors [dict get $capacitance couplings]]]
}

# Compare every net but the substrate with the layout, within the
# tolerance; fail on the worst net. The substrate carries each coupling
# twice once extresist grounds it, so it is left out.
proc vacap::netlist::check_capacitance { cell text capacitance } {
  variable capacitance_tolerance
  set substrate [dict get $capacitance substrate]
  set got [net_totals [capacitors $text]]
  set want [layout_totals $capacitance]
  set worst ""
  set worst_error -1.0
  foreach net [lsort -unique [concat [dict keys $got] [dict keys $want]]] {
    if { $net eq $substrate } {
      continue
    }
    set g [expr {[dict exists $got $net] ? [dict get $got $net] : 0.0}]
    set w [expr {[dict exists $want $net] ? [dict get $want $net] : 0.0}]
    set error [expr {$w > 0.0 ? abs($g - $w) / $w : ($g == 0.0 ? 0.0 : Inf)}]
    if { $error > $worst_error } {
      set worst_error $error
      set worst [list $net $g $w]
    }
  }
  if { $worst_error > $capacitance_tolerance } {
    lassign $worst net g w
    error [format "extract: %s: net %s carries %.2f aF against the layout's %.2f aF, more than %g %% apart" \
             $cell $net $g $w [expr {$capacitance_tolerance * 100.0}]]
  }
  return $worst_error
}

# Read the pieces of a .res.ext file: {killed {NET ...} pieces {PIECE aF ...}}.
# extresist removes a killed net's own node and leaves only its pieces.
proc vacap::netlist::res_ext_pieces { path } {
  set cscale ""
  set killed {}
  set pieces [dict create]
  variable magic_number
  set number $magic_number
  set n 0
  foreach line [split [vacap::read_text $path] \n] {
    incr n
    if { [regexp {^scale\s} $line] } {
      set cscale [magic_cscale $path $n $line]
    } elseif { [regexp {^killnode\s} $line] } {
      if { ![regexp {^killnode\s+"([^"]+)"\s*$} $line -> name] } {
        error "netlist: $path:$n: garbled killnode line: $line"
      }
      lappend killed [net_of $name]
    } elseif { [regexp {^rnode\s} $line] } {
      if { ![regexp "^rnode\\s+\"(\[^\"\]+)\"\\s+$number\\s+($number)\\s" $line -> name cap] } {
        error "netlist: $path:$n: garbled rnode line: $line"
      }
      dict set pieces $name [expr {([dict exists $pieces $name] ? [dict get $pieces $name] : 0.0) + $cap}]
    }
  }
  if { $cscale eq "" } {
    error "netlist: $path has no scale line"
  }
  dict for {name cap} $pieces {
    dict set pieces $name [expr {$cap * $cscale}]
  }
  return [dict create killed $killed pieces $pieces]
}

# Put each capacitor of the layout in the netlist once. extresist has
# already spread every coupling over the pieces of both its nets, to the
# substrate, so the couplings that ext2spice writes again between two nets
# are dropped. A killed net loses its own capacitance to the substrate with
# its node, so it goes back on the net's pieces in proportion to their
# capacitance.
proc vacap::netlist::capacitors_once { text capacitance resistance } {
  set substrate [dict get $capacitance substrate]
  set nodes [dict get $capacitance nodes]

  # Index the layout's couplings by their pair of nets
  set pairs [dict create]
  foreach coupling [dict get $capacitance couplings] {
    lassign $coupling a b
    dict set pairs [lsort [list $a $b]] 1
  }

  # Drop each capacitor between two nets, which must be a coupling
  set kept {}
  set last -1
  set lines [split [string trimright $text \n] \n]
  foreach line $lines {
    if { [regexp {^\+} $line] && [regexp -nocase {^c} [lindex $kept end]] } {
      error "netlist: a capacitor continued on a second line: [lindex $kept end]"
    }
    if { [regexp -nocase {^\.ends\M} $line] } {
      set ends $line
      continue
    }
    if { [regexp -nocase {^c(\d*)\s} $line -> index] } {
      if { $index ne "" && $index > $last } {
        set last $index
      }
      lassign [lindex [capacitors $line] 0] a b
      set a [net_of $a]
      set b [net_of $b]
      if { $a ne $substrate && $b ne $substrate } {
        if { ![dict exists $pairs [lsort [list $a $b]]] } {
          error "netlist: a capacitor between $a and $b, which the layout does not couple: $line"
        }
        continue
      }
    }
    lappend kept $line
  }
  if { ![info exists ends] } {
    error "netlist: a subcircuit with no .ends"
  }

  # Put each killed net's own capacitance back on its pieces
  set pieces [dict get $resistance pieces]
  foreach net [dict get $resistance killed] {
    if { ![dict exists $nodes $net] } {
      error "netlist: extresist killed $net, which the layout has no node for"
    }
    set cap [dict get $nodes $net]
    if { $cap == 0.0 } {
      continue
    }
    set names {}
    set weights {}
    dict for {name piece} $pieces {
      if { [net_of $name] eq $net } {
        if { ![regexp "\\s[regsub -all {\W} $name {\\&}](\\s|$)" $text] } {
          error "netlist: piece $name of killed net $net is not in the netlist"
        }
        lappend names $name
        lappend weights [expr {max($piece, 0.0)}]
      }
    }
    if { [llength $names] == 0 } {
      error "netlist: killed net $net has no pieces"
    }
    set sum [tcl::mathop::+ {*}$weights]
    foreach name $names weight $weights {
      set share [expr {$sum > 0.0 ? $cap * $weight / $sum : $cap / [llength $names]}]
      lappend kept [format "C%d %s %s %.6gf" [incr last] $name $substrate [expr {$share / 1000.0}]]
    }
  }
  lappend kept $ends
  return [join $kept \n]
}
