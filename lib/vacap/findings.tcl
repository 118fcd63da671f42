# vacap findings table

namespace eval vacap::findings {
  # Pass marks against the shipped value, per cent
  variable limit_pct [dict create extracted 10.0 plain 25.0]

  # The two-method bound, as vacap::loadmatch::agree applies it
  variable direct_limit "5 % or 0.05 fF"

  variable quantities {capacitance rise_capacitance fall_capacitance}
  variable record_keys {pin edge key written c1 c2 error_pct verdict driver input_ramp_ps reason}
  variable record_verdicts {AGREE METHODS_DISAGREE NOT_MEASURED}
  variable columns {cell pin corner netlist quantity measured_fF reference
    reference_fF error_pct limit verdict deck corner_proof}
}

################################################################
# Reading a run

# Read and check one run's meas.tcl
proc vacap::findings::read_run_meas { path } {
  if { ![file readable $path] } {
    error "findings: no meas.tcl $path"
  }
  set meas [vacap::liberty_write::read_meas $path]
  check_top $path $meas
  dict for {pin entry} [dict get $meas pins] {
    check_pin $path $pin $entry
  }
  check_method2 $path $meas
  return $meas
}

# Check the top-level keys
proc vacap::findings::check_top { path meas } {
  if { [catch {dict size $meas}] } {
    error "findings: $path: garbled, not a Tcl dict"
  }
  foreach key {cell corner kind pins method2} {
    if { ![dict exists $meas $key] } {
      error "findings: $path: garbled, no $key"
    }
  }
  if { [catch {dict get [dict get $meas corner] name} corner] } {
    error "findings: $path: garbled, the corner has no name"
  }
  if { [catch {vacap::config::corner $corner} message] } {
    error "findings: $path: $message"
  }
  if { [dict get $meas kind] ni {plain extracted} } {
    error "findings: $path: garbled, netlist kind [dict get $meas kind] is neither plain nor extracted"
  }
  set pins [dict get $meas pins]
  if { [catch {dict size $pins}] || [dict size $pins] == 0 } {
    error "findings: $path: garbled, no input pins"
  }
  if { [catch {llength [dict get $meas method2]}] } {
    error "findings: $path: garbled, method2 is not a list"
  }
}

# Check one pin's figures
proc vacap::findings::check_pin { path pin entry } {
  variable quantities
  foreach key [concat $quantities rise_c2 fall_c2] {
    if { [catch {dict get $entry $key} value] } {
      error "findings: $path: garbled, pin $pin has no $key"
    }
    check_figure $path "$key of pin $pin" $value
  }
  check_mean $path $pin $entry
}

# Refuse a figure that is not a capacitance
proc vacap::findings::check_figure { path what value } {
  if { $value ne "NOT_MEASURED" && ![positive $value] } {
    error "findings: $path: garbled, $what is neither a positive number nor NOT_MEASURED: $value"
  }
}

# A decimal number above zero: no NaN, Inf, hexadecimal or blank around it.
proc vacap::findings::positive { value } {
  return [expr {[regexp {^\+?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value] && $value > 0}]
}

# The kit gives capacitance as the mean of rise_capacitance and
# fall_capacitance, so a meas.tcl holding anything else is refused.
proc vacap::findings::check_mean { path pin entry } {
  set rise [dict get $entry rise_capacitance]
  set fall [dict get $entry fall_capacitance]
  set cap [dict get $entry capacitance]
  if { $rise eq "NOT_MEASURED" || $fall eq "NOT_MEASURED" } {
    if { $cap ne "NOT_MEASURED" } {
      error "findings: $path: garbled, capacitance of pin $pin is $cap with rise or fall NOT_MEASURED"
    }
    return
  }
  set mean [expr {($rise + $fall) / 2.0}]
  if { $cap eq "NOT_MEASURED" || abs($cap - $mean) > 1e-9 * $mean } {
    error "findings: $path: garbled, capacitance of pin $pin is $cap, not the mean of rise and fall ($mean)"
  }
}

# Check the method2 records
proc vacap::findings::check_method2 { path meas } {
  set pins [dict get $meas pins]
  set edges [dict create]
  set n 0
  foreach record [dict get $meas method2] {
    incr n
    check_record $path "method2 record $n" $record $pins
    dict set edges [dict get $record pin] [dict get $record edge] 1
  }

  # Require both edges of every pin
  foreach pin [dict keys $pins] {
    foreach edge {rise fall} {
      if { ![dict exists $edges $pin $edge] } {
        error "findings: $path: garbled, pin $pin has no method2 record on the $edge edge"
      }
    }
  }
}

# Check one method2 record
proc vacap::findings::check_record { path name record pins } {
  variable record_keys
  variable record_verdicts
  if { [catch {dict size $record}] } {
    error "findings: $path: garbled, $name is not a Tcl dict"
  }
  foreach key $record_keys {
    if { ![dict exists $record $key] } {
      error "findings: $path: garbled, $name has no $key"
    }
  }
  set name "$name ([dict get $record key])"
  set verdict [dict get $record verdict]
  if { $verdict ni $record_verdicts } {
    error "findings: $path: garbled, $name has the verdict $verdict, not one of [join $record_verdicts {, }]"
  }
  if { [dict get $record edge] ni {rise fall} } {
    error "findings: $path: garbled, $name has the edge [dict get $record edge], neither rise nor fall"
  }
  if { ![dict exists $pins [dict get $record pin]] } {
    error "findings: $path: garbled, $name is of pin [dict get $record pin], not an input pin of the run"
  }
  foreach key {c1 c2} {
    set value [dict get $record $key]
    check_figure $path "$key of $name" $value
    if { $value eq "NOT_MEASURED" && $verdict ne "NOT_MEASURED" } {
      error "findings: $path: garbled, $name has $key NOT_MEASURED and the verdict $verdict"
    }
  }
}

# Read the corner proof's verdict, PASS or FAIL
proc vacap::findings::read_proof { path meas } {
  if { ![file readable $path] } {
    error "findings: no corner proof $path"
  }
  if { [catch {vacap::corner_proof::read_record $path} proof] } {
    error "findings: $path: unreadable ($proof)"
  }
  set why [vacap::corner_proof::stranger $proof [dict get $meas cell] \
             [dict get $meas corner name] [dict get $meas kind]]
  switch -- [lindex $why 0] {
    missing { error "findings: $path: unreadable, no [lindex $why 1]" }
    other { error "findings: $path: the proof of [lindex $why 1] [lindex $why 2], not [lindex $why 3]" }
  }
  set verdict [dict get $proof verdict]
  if { $verdict ni {PASS FAIL} } {
    error "findings: $path: verdict is $verdict, neither PASS nor FAIL"
  }
  return $verdict
}

# Shorten a path under the project root
proc vacap::findings::relative { path } {
  set path [file normalize $path]
  set root [file normalize $vacap::root]
  if { [string first $root/ $path] == 0 } {
    return [string range $path [string length $root/] end]
  }
  return $path
}

# Read one run: figures, proof verdict and the deck of the capacitance run,
# which measured every value of a row
proc vacap::findings::read_run { meas_path } {
  set meas [read_run_meas $meas_path]
  set dir [file dirname $meas_path]
  if { [dict exists $meas decks capacitance] } {
    set deck [file join $vacap::root [dict get $meas decks capacitance]]
  } else {
    set deck [file join $dir char.cir]
  }
  if { ![file exists $deck] } {
    error "findings: no deck $deck of $meas_path"
  }
  return [dict create meas $meas meas_path $meas_path \
            proof [read_proof [file join $dir corner_proof.tcl] $meas] deck [relative $deck]]
}

################################################################
# Shipped values

# Read the shipped input-pin capacitances, in pF, as cell -> pin ->
# quantity. The kit gives a three-state output its capacitance only, so a
# missing attribute is NOT_MEASURED.
proc vacap::findings::shipped_values { lib_path cells } {
  variable quantities
  set values [dict create]
  dict for {cell group} [vacap::liberty::read_cells $lib_path $cells] {
    dict set values $cell [dict create]
    foreach pin [vacap::liberty::cell_pins $group] {
      if { [dict get $pin direction] ne "input" && ![dict exists $pin three_state] } {
        continue
      }
      foreach q $quantities {
        set v NOT_MEASURED
        if { [dict exists $pin $q] } {
          set v [dict get $pin $q]
          if { ![string is double -strict $v] } {
            error "findings: $lib_path: $q of $cell [dict get $pin name] is not a number: $v"
          }
        }
        dict set values $cell [dict get $pin name] $q $v
      }
    }
  }
  return $values
}

# Find the shipped Liberty of each corner that has one
proc vacap::findings::shipped_files { runs } {
  set files [dict create]
  foreach run $runs {
    set corner [dict get $run meas corner name]
    set shipped [dict get [vacap::config::corner $corner] shipped]
    if { $shipped ne "" } {
      dict set files $corner [vacap::config::kit_file lib $shipped]
    }
  }
  return $files
}

# Read the shipped values as corner -> cell -> pin -> quantity
proc vacap::findings::references { runs files } {
  set cells [dict create]
  foreach run $runs {
    dict lappend cells [dict get $run meas corner name] [dict get $run meas cell]
  }
  set refs [dict create]
  dict for {corner path} $files {
    dict set refs $corner [shipped_values $path [lsort -unique [dict get $cells $corner]]]
  }
  return $refs
}

################################################################
# Rows

# Format pF as fF to 4 significant digits
proc vacap::findings::fF { pf } {
  if { $pf eq "NOT_MEASURED" } {
    return $pf
  }
  return [string trimright [format %#.4g [expr {$pf * 1e3}]] .]
}

# Format per cent to 2 decimals without a negative zero
proc vacap::findings::pct2 { x } {
  if { $x eq "NOT_MEASURED" } {
    return $x
  }
  set text [format %.2f $x]
  if { $text eq "-0.00" } {
    return 0.00
  }
  return $text
}

# Pick method 2's figure in the side state that method 1 wrote, the mean
# of rise and fall for capacitance
proc vacap::findings::direct_value { entry quantity } {
  set rise [dict get $entry rise_c2]
  set fall [dict get $entry fall_c2]
  switch -- $quantity {
    rise_capacitance { return $rise }
    fall_capacitance { return $fall }
  }
  if { $rise eq "NOT_MEASURED" || $fall eq "NOT_MEASURED" } {
    return NOT_MEASURED
  }
  return [expr {($rise + $fall) / 2.0}]
}

# Pick a row's reference as {reference value limit limit_text}. Without a
# shipped Liberty the limit is "direct", the two-method bound.
proc vacap::findings::reference { meas shipped pin quantity } {
  variable limit_pct
  variable direct_limit
  if { $shipped eq "" } {
    set value [direct_value [dict get $meas pins $pin] $quantity]
    return [list "direct runs only" $value direct $direct_limit]
  }
  set value NOT_MEASURED
  if { [dict exists $shipped [dict get $meas cell] $pin $quantity] } {
    set value [dict get $shipped [dict get $meas cell] $pin $quantity]
  }
  set limit [dict get $limit_pct [dict get $meas kind]]
  return [list shipped $value $limit "[format %g $limit] %"]
}

# Find a pin's two-method verdict, or "" where every run agrees
proc vacap::findings::agreement { meas pin } {
  set verdicts {}
  foreach record [dict get $meas method2] {
    if { [dict get $record pin] eq $pin } {
      lappend verdicts [dict get $record verdict]
    }
  }
  foreach verdict {METHODS_DISAGREE NOT_MEASURED} {
    if { $verdict in $verdicts } {
      return $verdict
    }
  }
  return ""
}

# Judge one row as {error_pct verdict}. The verdict is taken from the
# unrounded error, which the table prints to two decimals. A missing value
# is NOT_MEASURED, never WITHIN or 0.
proc vacap::findings::judge { measured reference limit proof agreement } {
  if { $measured eq "NOT_MEASURED" || $reference eq "NOT_MEASURED" } {
    set err NOT_MEASURED
  } else {
    set err [expr {100.0 * ($reference - $measured) / $measured}]
  }

  # Rank the run's own verdicts first
  if { $proof eq "FAIL" } {
    return [list $err FAIL]
  }
  if { $agreement ne "" } {
    return [list $err $agreement]
  }

  # Compare with the reference
  if { $err eq "NOT_MEASURED" } {
    return [list $err NOT_MEASURED]
  }
  if { $limit eq "direct" } {
    set methods [lindex [vacap::loadmatch::agree $measured $reference] 1]
    return [list $err [expr {$methods eq "AGREE" ? "WITHIN" : "METHODS_DISAGREE"}]]
  }
  return [list $err [expr {abs($err) <= $limit ? "WITHIN" : "DEVIATES"}]]
}

# Build the rows of one run. shipped is cell -> pin -> quantity at the
# run's corner, or "" where the kit ships no Liberty there.
proc vacap::findings::run_rows { run shipped } {
  variable quantities
  set meas [dict get $run meas]
  set cell [dict get $meas cell]
  set corner [dict get $meas corner name]
  set pins [dict keys [dict get $meas pins]]
  if { $shipped ne "" } {
    if { ![dict exists $shipped $cell] } {
      error "findings: no shipped values of $cell at $corner"
    }
    set pins [lsort -unique [concat $pins [dict keys [dict get $shipped $cell]]]]
  }

  set rows {}
  foreach pin $pins {
    set agreement [agreement $meas $pin]
    foreach q $quantities {
      set measured NOT_MEASURED
      if { [dict exists $meas pins $pin $q] } {
        set measured [dict get $meas pins $pin $q]
      }
      lassign [reference $meas $shipped $pin $q] reference value limit limit_text
      lassign [judge $measured $value $limit [dict get $run proof] $agreement] err verdict
      lappend rows [list $cell $pin $corner [dict get $meas kind] $q [fF $measured] \
        $reference [fF $value] [pct2 $err] $limit_text $verdict [dict get $run deck] \
        [dict get $run proof]]
    }
  }
  return $rows
}

# Build every row, sorted by cell, pin, corner, netlist and quantity
proc vacap::findings::rows { runs refs } {
  set seen [dict create]
  set rows {}
  foreach run $runs {
    set meas [dict get $run meas]
    set corner [dict get $meas corner name]

    # Refuse a run given twice
    set key [list [dict get $meas cell] $corner [dict get $meas kind]]
    if { [dict exists $seen $key] } {
      error "findings: [join $key { }] twice: [dict get $seen $key] and [dict get $run meas_path]"
    }
    dict set seen $key [dict get $run meas_path]

    # Pick the corner's shipped values
    set shipped ""
    if { [dict get [vacap::config::corner $corner] shipped] ne "" } {
      if { ![dict exists $refs $corner] } {
        error "findings: no shipped values read at $corner"
      }
      set shipped [dict get $refs $corner]
    }
    lappend rows {*}[run_rows $run $shipped]
  }
  foreach index {4 3 2 1 0} {
    set rows [lsort -ascii -index $index $rows]
  }
  return $rows
}

# Write the CSV text: a comment line naming the sources, the header, rows
proc vacap::findings::csv_text { rows runs files {run_text ""} } {
  variable columns
  set kit {}
  dict for {corner path} $files {
    lappend kit [file tail $path]
  }
  set made [expr {$run_text eq "" ? "" : " in $run_text"}]
  set lines [list "# written by vacap findings (lib/vacap/findings.tcl)$made from meas.tcl and corner_proof.tcl of [llength $runs] runs (each row's deck is in its run's folder) and the kit's Liberty ([expr {[llength $kit] ? [join $kit {; }] : "none"}])" \
    [join $columns ,]]
  foreach row $rows {
    foreach field $row {
      if { [regexp {[,"\n]} $field] } {
        error "findings: a field holds a comma, quote or newline: $field"
      }
    }
    lappend lines [join $row ,]
  }
  return "[join $lines \n]\n"
}

# Count rows by verdict in a fixed order
proc vacap::findings::summary { rows } {
  set counts [dict create WITHIN 0 DEVIATES 0 METHODS_DISAGREE 0 NOT_MEASURED 0 FAIL 0]
  foreach row $rows {
    dict incr counts [lindex $row 10]
  }
  set parts {}
  dict for {verdict n} $counts {
    lappend parts "$verdict $n"
  }
  return [join $parts ", "]
}

################################################################
# vacap findings -out FILE.csv [-run TEXT] MEAS.tcl ...

vacap::define_cmd_args "findings" {-out findings.csv [-run text] meas.tcl ...}

# The table is written before a corner proof FAIL makes the command exit
# non-zero, so that the failing rows can be read.
proc vacap::cmd_findings { args } {
  parse_key_args "findings" args keys {-out -run}
  check_argc "findings" $args 1 -1
  if { ![dict exists $keys -out] } {
    error [cmd_usage findings]
  }
  set runs {}
  foreach path $args {
    lappend runs [findings::read_run $path]
  }

  # Write the table
  set files [findings::shipped_files $runs]
  set rows [findings::rows $runs [findings::references $runs $files]]
  set out [dict get $keys -out]
  set run_text [expr {[dict exists $keys -run] ? [dict get $keys -run] : ""}]
  if { [regexp {[,"\n]} $run_text] } {
    error "findings: -run holds a comma, quote or newline: $run_text"
  }
  write_text $out [findings::csv_text $rows $runs $files $run_text]
  puts "vacap findings: [llength $rows] rows of [llength $runs] runs to $out: [findings::summary $rows]"

  # Fail on a corner proof FAIL
  set failed {}
  foreach run $runs {
    if { [dict get $run proof] eq "FAIL" } {
      lappend failed [findings::relative [file dirname [dict get $run meas_path]]]
    }
  }
  if { [llength $failed] > 0 } {
    error "findings: corner proof FAIL, its rows FAIL: [join $failed {, }]"
  }
}
