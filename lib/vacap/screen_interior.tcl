# Side states between the screening points

namespace eval vacap::screen_interior {
  # The same deck at the same point must agree within 0.1 % and within
  # 0.1 ps, each of them
  variable check_pct 0.1
  variable check_ns 1e-4
}

# Split a table name PIN/OUTPUT/SENSE/EDGE
proc vacap::screen_interior::parse_id { id } {
  set parts [split $id /]
  if { [llength $parts] != 4 || "" in $parts || [lindex $parts 3] ni {rise fall} } {
    error "screen-interior: table '$id' is not PIN/OUTPUT/SENSE/EDGE (EDGE rise or fall)"
  }
  return $parts
}

################################################################
# Inputs

# Read a run folder's table, its side states, the tables run that made it
# and that run's log. Every file that is missing or garbled fails here,
# named.
proc vacap::screen_interior::inputs { dir id arcs_path } {
  parse_id $id

  # Read meas.tcl
  set meas_path [file join $dir meas.tcl]
  if { ![file isfile $meas_path] } {
    error "screen-interior: no meas.tcl in $dir"
  }
  if { [catch {vacap::read_record $meas_path} meas] } {
    error "screen-interior: $meas"
  }
  foreach key {cell corner kind timing} {
    if { ![dict exists $meas $key] } {
      error "screen-interior: $meas_path has no $key"
    }
  }

  # Find the table's group in the arcs file
  if { ![file isfile $arcs_path] } {
    error "screen-interior: no arcs file $arcs_path"
  }
  if { [catch {vacap::arcs::read $arcs_path} arcs] } {
    error "screen-interior: $arcs"
  }
  set spec ""
  foreach candidate [vacap::deck::table_specs $arcs] {
    lassign $candidate group edge
    if { [vacap::grid::table_id $group $edge] eq $id } {
      set spec $candidate
    }
  }
  if { $spec eq "" } {
    error "screen-interior: $arcs_path has no table $id"
  }
  lassign $spec group edge states
  if { [dict exists $group type] && [dict get $group type] eq "three_state_disable" } {
    error "screen-interior: $id is a three_state_disable table, on the slew axis alone"
  }

  # Read the tables run and its log
  set pin [dict get $group pin]
  set pin_dir [file join $dir [vacap::deck::run_folder tables $pin]]
  if { ![file isfile [file join $pin_dir run.tcl]] } {
    error "screen-interior: no tables run of pin $pin: no [file join $pin_dir run.tcl]"
  }
  if { [catch {vacap::deck::read_run $pin_dir} run] || [catch {dict size $run}] } {
    error "screen-interior: [file join $pin_dir run.tcl] is not a run record"
  }
  check_run $run $meas $meas_path $pin $pin_dir
  set log_path [file join $pin_dir vacap.log]
  if { [catch {vacap::ngspice_log::read $log_path} pin_log] } {
    error "screen-interior: $pin_log"
  }

  # Require the arcs file to agree with the run
  set run_states ""
  foreach candidate [vacap::deck::table_specs [dict get $run arcs]] {
    if { [vacap::grid::table_id [lindex $candidate 0] [lindex $candidate 1]] eq $id } {
      set run_states [lindex $candidate 2]
    }
  }
  if { $run_states ne $states } {
    error "screen-interior: $arcs_path gives $id the side states {$states}, the run in $pin_dir {$run_states}"
  }

  # Take max_capacitance as the tables run did
  if { [catch {vacap::deck::run_max_capacitance $pin_dir $run} maxcap] } {
    error "screen-interior: $maxcap"
  }
  set out [dict get $group output]
  if { ![dict exists $maxcap $out] || ![string is double -strict [dict get $maxcap $out]] } {
    error "screen-interior: no max_capacitance of $out for the tables run in $pin_dir"
  }

  set table [dict create id $id group $group edge $edge cmax [dict get $maxcap $out]]
  set entry [find_entry $meas $meas_path $table $states]
  return [dict create dir $dir meas_path $meas_path arcs_path $arcs_path pin_dir $pin_dir \
            run $run pin_log $pin_log table $table entry $entry states $states \
            derate [dict get $run facts slew_derate_from_library]]
}

# The tables run must be the pin's own, of the cell, corner and kind of
# meas.tcl
proc vacap::screen_interior::check_run { run meas meas_path pin pin_dir } {
  foreach {key want} [list sort tables pin $pin cell [dict get $meas cell] kind [dict get $meas kind]] {
    if { ![dict exists $run $key] || [dict get $run $key] ne $want } {
      error "screen-interior: $pin_dir is not the tables run of pin $pin of $meas_path: its $key is not $want"
    }
  }
  set corner [dict get $meas corner]
  if { [dict exists $corner name] } {
    set corner [dict get $corner name]
  }
  if { [dict get $run corner name] ne $corner } {
    error "screen-interior: $pin_dir is a run at [dict get $run corner name], $meas_path at $corner"
  }
}

# The timing entry of one table in meas.tcl, checked for shape and numbers
proc vacap::screen_interior::find_entry { meas meas_path table states } {
  set group [dict get $table group]
  lassign [vacap::deck::table_edges $table] - oedge
  set type [expr {[dict exists $group type] ? [dict get $group type] : "combinational"}]
  set found {}
  foreach entry [dict get $meas timing] {
    set match 1
    foreach {key want} [list pin [dict get $group pin] output [dict get $group output] \
                          sense [dict get $group sense] type $type edge $oedge] {
      if { ![dict exists $entry $key] || [dict get $entry $key] ne $want } {
        set match 0
      }
    }
    if { $match } {
      lappend found $entry
    }
  }
  set id [dict get $table id]
  if { [llength $found] != 1 } {
    error "screen-interior: $meas_path holds [llength $found] tables $id, not one"
  }
  set entry [lindex $found 0]

  # Check the index and the values
  foreach key {index_1 index_2 delay transition states} {
    if { ![dict exists $entry $key] } {
      error "screen-interior: table $id of $meas_path has no $key"
    }
  }
  foreach key {index_1 index_2} {
    set axis [dict get $entry $key]
    foreach v $axis {
      if { ![string is double -strict $v] } {
        error "screen-interior: table $id of $meas_path: $key holds '$v'"
      }
    }
    if { [catch {vacap::interp::interval $axis [lindex $axis 0]} message] } {
      error "screen-interior: table $id of $meas_path: $key: $message"
    }
  }
  foreach quantity {delay transition} {
    set rows [dict get $entry $quantity]
    if { [llength $rows] != [llength [dict get $entry index_1]] } {
      error "screen-interior: table $id of $meas_path: $quantity has [llength $rows] rows for [llength [dict get $entry index_1]] slews"
    }
    foreach row $rows {
      if { [llength $row] != [llength [dict get $entry index_2]] } {
        error "screen-interior: table $id of $meas_path: a $quantity row of [llength $row] values for [llength [dict get $entry index_2]] loads"
      }
      foreach v $row {
        if { ![string is double -strict $v] } {
          error "screen-interior: table $id of $meas_path: $quantity holds '$v'"
        }
      }
    }
  }
  foreach state [dict get $entry states] {
    if { $state ni $states } {
      error "screen-interior: table $id of $meas_path was made from side state $state, which its group lacks"
    }
  }
  return $entry
}

################################################################
# The deck

# Write the deck and one point script a side state into folder. The self-check
# runs first, then every state at every centre, a slew at a time.
proc vacap::screen_interior::write_deck { folder inputs } {
  set run [dict get $inputs run]
  set table [dict get $inputs table]
  set entry [dict get $inputs entry]
  file mkdir $folder
  foreach old [glob -nocomplain -directory $folder vacap.log ngspice.log cpu.txt point*.cir] {
    file delete $old
  }

  # Write a point script per state
  set scripts [dict create]
  set n 0
  foreach state [dict get $inputs states] {
    incr n
    dict set scripts $state point$n.cir
    vacap::write_text [file join $folder point$n.cir] [vacap::deck::point_script $run $table $state]
  }

  # Run the self-check point. Every point here runs at its full stop: the
  # point script sizes a stop only from a heavier point handed to it.
  set full [list "  let const.vc_nd = -1e30" "  let const.vc_nt = -1e30"]
  lassign [check_point $inputs] state slew load
  set check [list "* [dict get $table id], side state $state, at grid point slew $slew ns, load $load pF" \
               "set sl = $slew" "foreach ld $load" {*}$full "  source [dict get $scripts $state]" "end"]

  # Run every state at every centre
  set centres {}
  set load_centres [vacap::grid::centres [dict get $entry index_2]]
  foreach state [dict get $inputs states] {
    lappend centres "* [dict get $table id], side state $state"
    foreach slew [vacap::grid::centres [dict get $entry index_1]] {
      lappend centres "set sl = $slew" "foreach ld $load_centres" {*}$full \
        "  source [dict get $scripts $state]" "end"
    }
  }

  # Fill templates/interior.cir
  set mapping [dict merge [vacap::deck::circuit_parts $run {}] [dict create \
    TITLE "[dict get $run cell] at [dict get $run corner name], [dict get $run kind] netlist: every side state of [dict get $table id] at every centre of its table" \
    OPTIONS [vacap::deck::options_line $run] SELF_CHECK [join $check \n] CENTRES [join $centres \n]]]
  set deck [file join $folder interior.cir]
  vacap::write_text $deck [vacap::deck::fill [vacap::deck::template interior.cir] $mapping]

  # Copy the kit's settings to .spiceinit, as a tables run does
  vacap::write_text [file join $folder .spiceinit] [vacap::read_text [vacap::config::kit_file spinit]]
  return $deck
}

# The grid point of the self-check: the middle of the index, in the chosen
# state whose logged delay is the largest there (the one the table holds)
proc vacap::screen_interior::check_point { inputs } {
  set entry [dict get $inputs entry]
  set slews [dict get $entry index_1]
  set loads [dict get $entry index_2]
  set slew [lindex $slews [expr {[llength $slews] / 2}]]
  set load [lindex $loads [expr {[llength $loads] / 2}]]
  set id [dict get $inputs table id]
  set best ""
  set best_delay ""
  foreach state [dict get $entry states] {
    set v [vacap::grid::point [dict get $inputs pin_log] $id $state $slew $load]
    if { $v eq "" || "NOT_MEASURED" in $v } {
      error "screen-interior: the tables run in [dict get $inputs pin_dir] logged no [vacap::grid::key delay $id $state $slew $load]"
    }
    if { $best eq "" || [lindex $v 0] > $best_delay } {
      set best $state
      set best_delay [lindex $v 0]
    }
  }
  if { $best eq "" } {
    error "screen-interior: table $id of [dict get $inputs meas_path] names no chosen state"
  }
  return [list $best $slew $load]
}

# Run ngspice on the deck in its folder, one thread, under GNU time
proc vacap::screen_interior::run_deck { deck ngspice } {
  set folder [file dirname $deck]
  set here [pwd]
  cd $folder
  set ::env(OMP_NUM_THREADS) 1
  set status [catch {exec /usr/bin/time -f {%U %S %M} -o cpu.txt {*}$ngspice -b [file tail $deck] > ngspice.log 2>@1} message]
  cd $here
  if { $status } {
    error "screen-interior: ngspice failed on $deck: $message (see [file join $folder ngspice.log])"
  }
  set log_path [file join $folder vacap.log]
  if { ![file exists $log_path] } {
    error "screen-interior: ngspice wrote no $log_path (see [file join $folder ngspice.log])"
  }
  set log [vacap::ngspice_log::read $log_path]
  if { ![string is entier -strict [vacap::ngspice_log::value $log transients]] } {
    error "screen-interior: $log_path has no count of transients; the deck did not finish (see [file join $folder ngspice.log])"
  }
  return $log
}

################################################################
# Figures

# One point of one state from the deck's log in ns, transition over the
# derate. A point that failed or never ran fails.
proc vacap::screen_interior::measured { log id state slew load derate where } {
  set v [vacap::grid::point $log $id $state $slew $load]
  if { $v eq "" } {
    error "screen-interior: $where has no [vacap::grid::key delay $id $state $slew $load]"
  }
  if { "NOT_MEASURED" in $v } {
    error "screen-interior: [vacap::grid::key delay $id $state $slew $load] NOT_MEASURED in $where"
  }
  lassign $v delay transition
  return [list $delay [expr {$transition / $derate}]]
}

# Set the slowest state at every centre against the table. Returns a dict
# by quantity (delay, transition): centres, below (centres where the table
# lies below the slowest state), past (those a miss by grid::is_miss),
# worst {shortfall slowest table state slew load} (largest shortfall in ns,
# the slowest state minus the table), and unchosen {count worst}, the
# centres where a state that screening left out is the slowest and the
# largest amount by which it passes the chosen ones {excess slowest state
# slew load}.
proc vacap::screen_interior::judge { entry states log id derate where } {
  set slews [dict get $entry index_1]
  set loads [dict get $entry index_2]
  set chosen [dict get $entry states]
  set figures [dict create]
  foreach quantity {delay transition} {
    dict set figures $quantity [dict create centres 0 below 0 past 0 worst "" unchosen {count 0 worst ""}]
  }
  foreach slew [vacap::grid::centres $slews] {
    foreach load [vacap::grid::centres $loads] {
      # Measure every state here
      set values [dict create]
      foreach state $states {
        dict set values $state [measured $log $id $state $slew $load $derate $where]
      }

      foreach quantity {delay transition} q {0 1} {
        # Take the slowest state, and the slowest chosen one
        set slowest ""
        set slowest_state ""
        set chosen_most ""
        foreach state $states {
          set v [lindex [dict get $values $state] $q]
          if { $slowest eq "" || $v > $slowest } {
            set slowest $v
            set slowest_state $state
          }
          if { $state in $chosen && ($chosen_most eq "" || $v > $chosen_most) } {
            set chosen_most $v
          }
        }

        # Set it against the table
        set table [vacap::interp::bilinear $slews $loads [dict get $entry $quantity] $slew $load]
        set shortfall [expr {$slowest - $table}]
        set f [dict get $figures $quantity]
        dict incr f centres
        if { $shortfall > 0 } {
          dict incr f below
          if { [vacap::grid::is_miss $slowest $table] } {
            dict incr f past
          }
        }
        if { [dict get $f worst] eq "" || $shortfall > [lindex [dict get $f worst] 0] } {
          dict set f worst [list $shortfall $slowest $table $slowest_state $slew $load]
        }

        # Count the centres where screening missed the slowest state
        if { $slowest_state ni $chosen } {
          set excess [expr {$slowest - $chosen_most}]
          set unchosen [dict get $f unchosen]
          dict incr unchosen count
          if { [dict get $unchosen worst] eq "" || $excess > [lindex [dict get $unchosen worst] 0] } {
            dict set unchosen worst [list $excess $slowest $slowest_state $slew $load]
          }
          dict set f unchosen $unchosen
        }
        dict set figures $quantity $f
      }
    }
  }
  return $figures
}

# Whether a repeated point agrees with the first run of it (ns)
proc vacap::screen_interior::agrees { old new } {
  variable check_pct
  variable check_ns
  set diff [expr {abs($new - $old)}]
  return [expr {$diff <= $check_ns && $diff <= $check_pct / 100.0 * abs($old)}]
}

# The second simulation of one grid point: the deck's delay and transition
# there against the tables run's. Returns {state slew load old new} with
# old and new {delay transition} in ns, or fails past 0.1 % or 0.1 ps.
proc vacap::screen_interior::self_check { inputs log where } {
  variable check_pct
  variable check_ns
  lassign [check_point $inputs] state slew load
  set id [dict get $inputs table id]
  set old [measured [dict get $inputs pin_log] $id $state $slew $load 1.0 "the tables run in [dict get $inputs pin_dir]"]
  set new [measured $log $id $state $slew $load 1.0 $where]
  foreach quantity {delay transition} a $old b $new {
    if { ![agrees $a $b] } {
      error [format "screen-interior: self-check failed: %s of %s, side state %s, at slew %s ns and load %s pF: %.4f ps in the tables run in %s, %.4f ps in %s (%+.3f %%, %+.4f ps; bound %s %% and %s ps)" \
        $quantity $id $state $slew $load [expr {1000 * $a}] [dict get $inputs pin_dir] [expr {1000 * $b}] $where \
        [expr {100.0 * ($b - $a) / $a}] [expr {1000 * ($b - $a)}] $check_pct [expr {1000 * $check_ns}]]
    }
  }
  return [list $state $slew $load $old $new]
}

################################################################
# Words

# Times to 0.001 ps, the resolution of the six digits that ngspice logs
proc vacap::screen_interior::ps { ns } {
  return [format %.3f [expr {1000.0 * $ns}]]
}

proc vacap::screen_interior::pct { part whole } {
  return [format %.3f [expr {100.0 * $part / $whole}]]
}

# One line a figure
proc vacap::screen_interior::lines { figures check } {
  set lines {}
  foreach quantity {delay transition} {
    set f [dict get $figures $quantity]
    lassign [dict get $f worst] shortfall slowest table state slew load
    lappend lines "$quantity worst shortfall: [ps $shortfall] ps ([pct $shortfall $slowest] %), side state $state at slew $slew ns, load $load pF (slowest [ps $slowest] ps, table [ps $table] ps)" \
      "$quantity centres with the table below the slowest state: [dict get $f below] of [dict get $f centres]" \
      "$quantity centres past 5 % and 2 ps: [dict get $f past] of [dict get $f centres]"
    set unchosen [dict get $f unchosen]
    if { [dict get $unchosen count] == 0 } {
      lappend lines "$quantity centres where a state left out by screening is the slowest: 0 of [dict get $f centres]"
    } else {
      lassign [dict get $unchosen worst] excess slowest state slew load
      lappend lines "$quantity centres where a state left out by screening is the slowest: [dict get $unchosen count] of [dict get $f centres], at most [ps $excess] ps ([pct $excess $slowest] %) above the chosen states (side state $state at slew $slew ns, load $load pF)"
    }
  }
  lassign $check state slew load old new
  foreach quantity {delay transition} a $old b $new {
    lappend lines "self-check $quantity, side state $state at slew $slew ns, load $load pF: tables run [ps $a] ps, this deck [ps $b] ps"
  }
  return $lines
}

# The markdown report
proc vacap::screen_interior::markdown { inputs figures check deck cost command } {
  set entry [dict get $inputs entry]
  set run [dict get $inputs run]
  set id [dict get $inputs table id]
  set short [vacap::config::short_name [dict get $run cell]]
  lassign $cost transients cpu
  set chosen [dict get $entry states]
  set text "# Side states between the screening points: $short $id\n\n"
  append text "The table $id of $short ([dict get $run kind], [dict get $run corner name]) was read from the run folder\n" \
    "`[vacap::findings::relative [dict get $inputs dir]]`. Screening chose [join $chosen {, }] of the group's sensitising side states\n" \
    "([join [dict get $inputs states] {, }]). The deck `[vacap::findings::relative $deck]` ran every one of them at each\n" \
    "centre of the table's final index ([llength [dict get $entry index_1]] slews by [llength [dict get $entry index_2]] loads, [dict get $figures delay centres] centres) as the tables run measures a point,\n" \
    "in $transients transients and $cpu CPU s (`$command`).\n\n"
  append text "A shortfall is the slowest state's value less the table's bilinear interpolation at the centre,\n" \
    "in ps and in percent of the slowest value, and the worst is the largest in ps. A miss lies below by more\n" \
    "than 5 % and more than 2 ps.\n" \
    "Transitions are the written ones (lower-to-upper time over the derate).\n\n"
  append text "| figure | delay | transition |\n|---|---|---|\n"
  set cells [dict create]
  foreach quantity {delay transition} {
    set f [dict get $figures $quantity]
    lassign [dict get $f worst] shortfall slowest table state slew load
    dict set cells $quantity worst "[ps $shortfall] ps ([pct $shortfall $slowest] %)"
    dict set cells $quantity where "$state, slew $slew ns, load $load pF"
    dict set cells $quantity values "[ps $slowest] ps against [ps $table] ps"
    dict set cells $quantity below "[dict get $f below] of [dict get $f centres]"
    dict set cells $quantity past "[dict get $f past] of [dict get $f centres]"
    set unchosen [dict get $f unchosen]
    if { [dict get $unchosen count] == 0 } {
      dict set cells $quantity unchosen "0 of [dict get $f centres]"
    } else {
      lassign [dict get $unchosen worst] excess slowest
      dict set cells $quantity unchosen "[dict get $unchosen count] of [dict get $f centres], at most [ps $excess] ps ([pct $excess $slowest] %)"
    }
  }
  foreach {key label} {worst "worst shortfall" where "at (side state, point)" values "slowest state against table there" \
                         below "centres with the table below" past "centres past 5 % and 2 ps" \
                         unchosen "centres where a state left out by screening is slowest"} {
    append text "| $label | [dict get $cells delay $key] | [dict get $cells transition $key] |\n"
  }
  lassign $check state slew load old new
  append text "\nThe deck also ran side state $state at the grid point slew $slew ns, load $load pF, which the tables run\n" \
    "ran too: delay [ps [lindex $old 0]] ps there and [ps [lindex $new 0]] ps here, transition [ps [lindex $old 1]] ps and [ps [lindex $new 1]] ps\n" \
    "(the command fails where one differs by more than 0.1 % or by more than 0.1 ps).\n"
  return $text
}

################################################################
# vacap screen-interior DIR TABLE

vacap::define_cmd_args "screen-interior" {DIR PIN/OUTPUT/SENSE/EDGE [-arcs file] [-netlist file] [-dir folder] [-md file] [-ngspice command]}

proc vacap::cmd_screen_interior { args } {
  set command [list vacap screen-interior {*}$args]
  parse_key_args "screen-interior" args keys {-arcs -netlist -dir -md -ngspice}
  check_argc "screen-interior" $args 2 2
  lassign $args dir id
  screen_interior::parse_id $id

  # Name the arcs file, the deck's folder and the report
  set short [file tail [file normalize $dir]]
  set arcs [expr {[dict exists $keys -arcs] ? [dict get $keys -arcs] : [file join build arcs $short.tcl]}]
  set inputs [screen_interior::inputs $dir $id $arcs]

  # Take the netlist that the run names, or the one given in its place
  if { [dict exists $keys -netlist] } {
    dict set inputs run netlist [file normalize [dict get $keys -netlist]]
  } elseif { ![dict exists $inputs run netlist] } {
    error "screen-interior: the tables run in [dict get $inputs pin_dir] names no netlist"
  }
  set netlist [dict get $inputs run netlist]
  if { ![file isfile $netlist] } {
    error "screen-interior: no netlist $netlist"
  }
  set run [dict get $inputs run]
  set short [config::short_name [dict get $run cell]]
  set place [list [dict get $run kind] [dict get $run corner name] $short]
  set folder [expr {[dict exists $keys -dir] ? [dict get $keys -dir] \
                      : [file join build screen_interior {*}$place {*}[split $id /]]}]
  set md [expr {[dict exists $keys -md] ? [dict get $keys -md] \
                  : [file join build reports screen_interior [join [list {*}$place {*}[split $id /]] _].md]}]
  set ngspice [expr {[dict exists $keys -ngspice] ? [dict get $keys -ngspice] : "ngspice"}]

  # Run the deck
  set deck [screen_interior::write_deck $folder $inputs]
  puts "vacap screen-interior: $short [join [lrange $place 0 1]] $id, side states [join [dict get $inputs states] { }], ngspice on $deck"
  set log [screen_interior::run_deck $deck $ngspice]

  # Judge the centres and the self-check
  set where [file join $folder vacap.log]
  set check [screen_interior::self_check $inputs $log $where]
  set figures [screen_interior::judge [dict get $inputs entry] [dict get $inputs states] $log $id \
                 [dict get $inputs derate] $where]
  set cost [list [ngspice_log::value $log transients] [format %.2f [lindex [report::run_time $folder] 0]]]

  # Print and write the figures
  foreach line [screen_interior::lines $figures $check] {
    puts "  $line"
  }
  puts "  transients [lindex $cost 0], CPU [lindex $cost 1] s"
  write_text $md [screen_interior::markdown $inputs $figures $check $deck $cost $command]
  puts "  report $md"
}
