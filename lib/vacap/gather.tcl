# The gather step

namespace eval vacap::gather {}

################################################################
# vacap measure DIR: the figures of a cell, corner and kind from all its
# runs, into DIR/meas.tcl

# rise_capacitance and fall_capacitance are the largest over the side
# states, and capacitance is their mean, as in the kit's own Liberty.
proc vacap::gather::measure { dir } {
  # Read the capacitance run
  set run [vacap::deck::read_run $dir]
  set log [vacap::ngspice_log::read [file join $dir vacap.log]]
  set arcs [dict get $run arcs]
  set facts [dict get $run facts]
  set problems {}
  set method2 [vacap::loadmatch::records $run $log]
  set runs [list [run_record capacitance $dir $log]]

  # Take each pin's capacitance
  set pins [dict create]
  dict for {pin cap_runs} [vacap::arcs::cap_runs $arcs] {
    set entry [dict create]
    foreach edge {rise fall} {
      lassign [vacap::liberty_write::largest_run $log $pin [vacap::liberty_write::allowed_runs $cap_runs $edge]] best written
      if { $best eq "" } {
        lappend problems "capacitance of $pin, $edge edge: no run"
        set best NOT_MEASURED
      } elseif { $best eq "NOT_MEASURED" } {
        lassign $written - state hold
        lappend problems "capacitance of $pin, $edge edge, side state $state[expr {$hold ne "" ? ", $hold" : ""}] NOT_MEASURED"
      }
      dict set entry ${edge}_capacitance $best
      dict set entry ${edge}_state [expr {$best eq "NOT_MEASURED" ? "" : [string trimright [join [lrange $written 1 end] /] /]}]
      dict set entry ${edge}_c2 [vacap::loadmatch::written_c2 $method2 $pin $edge]
    }

    # Average the two edges
    if { [dict get $entry rise_capacitance] ne "NOT_MEASURED" \
           && [dict get $entry fall_capacitance] ne "NOT_MEASURED" } {
      dict set entry capacitance [expr {([dict get $entry rise_capacitance] \
                                           + [dict get $entry fall_capacitance]) / 2.0}]
    } else {
      dict set entry capacitance NOT_MEASURED
    }
    dict set pins $pin $entry
  }
  lappend problems {*}[vacap::loadmatch::problems $method2]

  # Read max_capacitance from its run's record
  set maxcap [dict create]
  set specs [vacap::deck::table_specs $arcs]
  if { [llength $specs] > 0 } {
    set maxcap_dir [file join $dir [vacap::deck::run_folder maxcap]]
    set path [file join $maxcap_dir max_capacitance.tcl]
    if { ![file exists $path] } {
      error "[what $run]: no max_capacitance run: no record $path"
    }
    set maxcap [vacap::deck::maxcap_for $path $run [what $run]]
    lappend runs [run_record maxcap $maxcap_dir [vacap::ngspice_log::read [file join $maxcap_dir vacap.log]]]
  }
  dict for {out v} $maxcap {
    if { $v eq "NOT_MEASURED" } {
      lappend problems "max_capacitance of $out NOT_MEASURED"
    }
  }

  # Take each pin's refined tables from its own run
  set derate [dict get $facts slew_derate_from_library]
  set timing {}
  foreach pin [vacap::deck::table_pins $arcs] {
    set pin_dir [file join $dir [vacap::deck::run_folder tables $pin]]
    set pin_log [tables_log $run $pin $pin_dir]
    lappend runs [run_record pin_$pin $pin_dir $pin_log]
    foreach table [vacap::deck::tables [dict merge $run [dict create pin $pin]] $pin_log $maxcap] {
      lassign [table_entry $table $derate [file join $pin_dir char.cir]] entry problem
      if { $problem ne "" } {
        lappend problems $problem
      } else {
        lappend timing $entry
      }
    }
  }

  # Gather the figures
  set decks [dict create]
  foreach item $runs {
    dict set decks [dict get $item name] [dict get $item deck]
  }
  return [dict create cell [dict get $run cell] corner [dict get $run corner] \
            kind [dict get $run kind] header [dict get $run header] facts $facts \
            arcs $arcs pins $pins method2 $method2 max_capacitance $maxcap timing $timing \
            runs $runs decks $decks transients [total $runs transients] \
            cpu_seconds [total $runs cpu_seconds] max_rss_kb [largest $runs max_rss_kb] \
            cost [vacap::liberty_write::cost $log] problems $problems]
}

proc vacap::gather::what { run } {
  return "measure: [dict get $run cell] at [dict get $run corner name], [dict get $run kind]"
}

# Read a tables run's log, after checking that the run is the pin's own
proc vacap::gather::tables_log { run pin dir } {
  set path [file join $dir vacap.log]
  if { ![file exists $path] } {
    error "[what $run]: no tables run of pin $pin: no $path"
  }
  set pin_run [vacap::deck::read_run $dir]
  foreach {key want} [list cell [dict get $run cell] kind [dict get $run kind] sort tables pin $pin] {
    if { ![dict exists $pin_run $key] || [dict get $pin_run $key] ne $want } {
      error "[what $run]: $dir is not the tables run of pin $pin: its $key is not $want"
    }
  }
  if { [dict get $pin_run corner name] ne [dict get $run corner name] } {
    error "[what $run]: $dir is a run at [dict get $pin_run corner name]"
  }

  # Require every stage that the deck sources to have been planned,
  # because a stage that vacap plan could not write leaves ngspice going on
  # without it. A run written before the grid and the centres ran apart
  # has four stages.
  set log [vacap::ngspice_log::read $path]
  set stages [regexp -all -inline -line {^source stage(\d+)\.cir$} [vacap::read_text [file join $dir char.cir]]]
  if { [llength $stages] == 0 } {
    error "[what $run]: the deck of the tables run of pin $pin sources no stage ([file join $dir char.cir])"
  }
  foreach {line stage} $stages {
    if { ![dict exists $log stage$stage/points] } {
      error "[what $run]: the tables run of pin $pin never ran its stage $stage (see [file join $dir ngspice.log])"
    }
  }
  return $log
}

# One refined table as the writer takes it, or the reason it is left out.
# Written transitions are the measured ones over the derate.
proc vacap::gather::table_entry { table derate deck } {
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
    return [list "" "table $id: $reason"]
  }
  set group [dict get $table group]
  lassign [vacap::deck::table_edges $table] - oedge
  set type [expr {[dict exists $group type] ? [dict get $group type] : "combinational"}]

  # Divide transitions by the derate
  set transition {}
  foreach row [dict get $table transition] {
    lappend transition [lmap v $row {expr {$v / $derate}}]
  }
  return [list [dict create pin [dict get $group pin] output [dict get $group output] \
    sense [dict get $group sense] type $type edge $oedge states [dict get $table states] \
    index_1 [dict get $table slews] index_2 [dict get $table loads] \
    delay [dict get $table delay] transition $transition rounds [dict get $table rounds] \
    worst [dict get $table worst] deck [vacap::findings::relative $deck]] ""]
}

# A run's name, deck, transients, CPU seconds and largest memory
proc vacap::gather::run_record { name dir log } {
  lassign [run_cost $dir] cpu rss
  return [dict create name $name deck [vacap::findings::relative [file join $dir char.cir]] \
            transients [vacap::ngspice_log::value $log transients] cpu_seconds $cpu max_rss_kb $rss]
}

# CPU seconds and kilobytes of a run, or NOT_MEASURED where it left no
# cpu.txt
proc vacap::gather::run_cost { dir } {
  if { ![file exists [file join $dir cpu.txt]] } {
    return {NOT_MEASURED NOT_MEASURED}
  }
  lassign [vacap::report::run_time $dir] cpu rss
  return [list [format %.2f $cpu] $rss]
}

# Sum one figure over the runs; one NOT_MEASURED makes the sum so
proc vacap::gather::total { runs key } {
  set sum 0
  foreach item $runs {
    set v [dict get $item $key]
    if { ![string is double -strict $v] } {
      return NOT_MEASURED
    }
    set sum [expr {$sum + $v}]
  }
  return [expr {[string is entier -strict $sum] ? $sum : [format %.2f $sum]}]
}

proc vacap::gather::largest { runs key } {
  set most ""
  foreach item $runs {
    set v [dict get $item $key]
    if { ![string is double -strict $v] } {
      return NOT_MEASURED
    }
    if { $most eq "" || $v > $most } {
      set most $v
    }
  }
  return $most
}

vacap::define_cmd_args "measure" {DIR [-out file]}

proc vacap::cmd_measure { args } {
  parse_key_args "measure" args keys {-out}
  check_argc "measure" $args 1 1

  # Write meas.tcl
  set dir [lindex $args 0]
  set meas [gather::measure $dir]
  set out [expr {[dict exists $keys -out] ? [dict get $keys -out] : [file join $dir meas.tcl]}]
  write_text $out [record_text "Figures of [dict get $meas cell], written by vacap measure (lib/vacap/gather.tcl) from [llength [dict get $meas runs]] runs." $meas]

  # Print a summary
  puts [format "vacap: %s %s %s: %d runs, %s transients, %s CPU s, %s kB at most%s" \
          [config::short_name [dict get $meas cell]] [dict get $meas corner name] \
          [dict get $meas kind] [llength [dict get $meas runs]] [dict get $meas transients] \
          [dict get $meas cpu_seconds] [dict get $meas max_rss_kb] \
          [expr {[llength [dict get $meas problems]] ? ", [llength [dict get $meas problems]] problems" : ""}]]
}
