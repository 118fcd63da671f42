# vacap findings: the shipped input-pin capacitance against vacap's, one
# row a cell, input pin, corner, netlist kind and quantity (vacap:
# architecture, section 7, "Findings table").
#
# error_pct = 100 (reference - measured) / measured: how far the shipped
# value lies from vacap's, positive where the shipped value is larger. The
# verdict is judged on the unrounded error; the table prints it to two
# decimals. A value that was not measured, or that the kit does not ship,
# is NOT_MEASURED, never WITHIN or 0. A row of a run whose corner proof
# reads FAIL is FAIL, and the command exits non-zero after writing the
# table. A meas.tcl or corner_proof.tcl that is missing or garbled fails
# the command with its name: a check that can't run fails.

namespace eval vacap::findings {
  # The pass mark of a netlist kind against the shipped value, in per cent
  # (vacap: architecture, section 7).
  variable limit_pct [dict create extracted 10.0 plain 25.0]
  # The two-method bound against the direct run, for a corner the kit ships
  # no Liberty for (vacap: architecture, sections 6 and 7). The second
  # method is not built yet, so these rows stay NOT_MEASURED.
  variable direct_limit "5 % or 0.05 fF; second method not built yet"
  variable quantities {capacitance rise_capacitance fall_capacitance}
  variable columns {cell pin corner netlist quantity measured_fF reference
    reference_fF error_pct limit verdict deck corner_proof}
}

################################################################
# Reading a run: meas.tcl and corner_proof.tcl beside it.

# The figures of one run; a missing or garbled file is an error naming it.
proc vacap::findings::read_run_meas { path } {
  variable quantities
  if { ![file readable $path] } {
    error "findings: no meas.tcl $path"
  }
  set meas [vacap::liberty_write::read_meas $path]
  if { [catch {dict size $meas}] } {
    error "findings: $path: garbled, not a Tcl dict"
  }
  foreach key {cell corner kind pins} {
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
  if { [catch {dict size [dict get $meas pins]}] || [dict size [dict get $meas pins]] == 0 } {
    error "findings: $path: garbled, no input pins"
  }
  dict for {pin entry} [dict get $meas pins] {
    foreach q $quantities {
      if { [catch {dict get $entry $q} value] } {
        error "findings: $path: garbled, pin $pin has no $q"
      }
      if { $value ne "NOT_MEASURED" && ![positive $value] } {
        error "findings: $path: garbled, $q of pin $pin is neither a positive number nor NOT_MEASURED: $value"
      }
    }
    check_mean $path $pin $entry
  }
  return $meas
}

# A decimal number above zero: no NaN, Inf, hexadecimal or blank around it.
proc vacap::findings::positive { value } {
  return [expr {[regexp {^\+?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value] && $value > 0}]
}

# capacitance is the mean of rise_capacitance and fall_capacitance, the
# kit's convention (vacap: design review of the plan, O4); a meas.tcl that
# holds anything else is refused.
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

# The corner proof's verdict beside a run: PASS or FAIL. A proof that is
# missing, unreadable, undecided or of another cell, corner or netlist
# kind is an error naming the file.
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

# A path relative to the project's root where it lies under it.
proc vacap::findings::relative { path } {
  set path [file normalize $path]
  set root [file normalize $vacap::root]
  if { [string first $root/ $path] == 0 } {
    return [string range $path [string length $root/] end]
  }
  return $path
}

# One run: its figures, its corner proof's verdict and its deck.
proc vacap::findings::read_run { meas_path } {
  set meas [read_run_meas $meas_path]
  set dir [file dirname $meas_path]
  set deck [file join $dir char.cir]
  if { ![file exists $deck] } {
    error "findings: no deck $deck beside $meas_path"
  }
  return [dict create meas $meas meas_path $meas_path \
            proof [read_proof [file join $dir corner_proof.tcl] $meas] deck [relative $deck]]
}

################################################################
# The shipped values.

# The shipped capacitances of the input pins and three-state outputs of
# cells in a Liberty file, in pF: a dict cell -> pin -> quantity -> value,
# NOT_MEASURED where the file has no such attribute (the kit gives a
# three-state output its capacitance only). A cell the file does not hold
# is an error.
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

# The shipped Liberty of each corner of the runs, from config/corners.tcl:
# corner -> the file's path, for the corners the kit ships one for.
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

# corner -> cell -> pin -> quantity -> value: the shipped values of every
# cell of the runs at each corner with a shipped Liberty.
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
# Rows.

# A value in pF as fF with 4 significant digits; NOT_MEASURED passes.
proc vacap::findings::fF { pf } {
  if { $pf eq "NOT_MEASURED" } {
    return $pf
  }
  return [string trimright [format %#.4g [expr {$pf * 1e3}]] .]
}

# Per cent with 2 decimals, no negative zero; NOT_MEASURED passes.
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

# The verdict of one row: measured and reference in pF or NOT_MEASURED,
# limit in per cent ("" where no shipped limit applies), proof PASS or FAIL.
# Returns {error_pct verdict}, error_pct unrounded or NOT_MEASURED.
proc vacap::findings::judge { measured reference limit proof } {
  if { $measured eq "NOT_MEASURED" || $reference eq "NOT_MEASURED" } {
    set err NOT_MEASURED
  } else {
    set err [expr {100.0 * ($reference - $measured) / $measured}]
  }
  if { $proof eq "FAIL" } {
    return [list $err FAIL]
  }
  if { $err eq "NOT_MEASURED" || $limit eq "" } {
    return [list $err NOT_MEASURED]
  }
  return [list $err [expr {abs($err) <= $limit ? "WITHIN" : "DEVIATES"}]]
}

# The rows of one run; shipped is cell -> pin -> quantity -> pF of its
# corner, or "" where the kit ships no Liberty at that corner.
proc vacap::findings::run_rows { run shipped } {
  variable quantities
  variable limit_pct
  variable direct_limit
  set meas [dict get $run meas]
  set cell [dict get $meas cell]
  set corner [dict get $meas corner name]
  set kind [dict get $meas kind]
  set pins [dict keys [dict get $meas pins]]
  if { $shipped ne "" } {
    if { ![dict exists $shipped $cell] } {
      error "findings: no shipped values of $cell at $corner"
    }
    set pins [lsort -unique [concat $pins [dict keys [dict get $shipped $cell]]]]
  }
  set rows {}
  foreach pin $pins {
    foreach q $quantities {
      set measured NOT_MEASURED
      if { [dict exists $meas pins $pin $q] } {
        set measured [dict get $meas pins $pin $q]
      }
      if { $shipped eq "" } {
        set reference "direct runs only"
        set value NOT_MEASURED
        set limit ""
        set limit_text $direct_limit
      } else {
        set reference shipped
        set value NOT_MEASURED
        if { [dict exists $shipped $cell $pin $q] } {
          set value [dict get $shipped $cell $pin $q]
        }
        set limit [dict get $limit_pct $kind]
        set limit_text "[format %g $limit] %"
      }
      lassign [judge $measured $value $limit [dict get $run proof]] err verdict
      lappend rows [list $cell $pin $corner $kind $q [fF $measured] $reference [fF $value] \
        [pct2 $err] $limit_text $verdict [dict get $run deck] [dict get $run proof]]
    }
  }
  return $rows
}

# Every row, sorted by cell, pin, corner, netlist and quantity. A cell,
# corner and netlist kind given twice is an error.
proc vacap::findings::rows { runs refs } {
  set seen [dict create]
  set rows {}
  foreach run $runs {
    set meas [dict get $run meas]
    set key [list [dict get $meas cell] [dict get $meas corner name] [dict get $meas kind]]
    if { [dict exists $seen $key] } {
      error "findings: [join $key { }] twice: [dict get $seen $key] and [dict get $run meas_path]"
    }
    dict set seen $key [dict get $run meas_path]
    set corner [dict get $meas corner name]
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

# The CSV text: one comment line naming what was read, the header, rows.
proc vacap::findings::csv_text { rows runs files } {
  variable columns
  set kit {}
  dict for {corner path} $files {
    lappend kit [file tail $path]
  }
  set lines [list "# written by vacap findings (lib/vacap/findings.tcl) from meas.tcl and corner_proof.tcl of [llength $runs] runs (each row's deck is in its run's folder) and the kit's Liberty ([expr {[llength $kit] ? [join $kit {; }] : "none"}])" \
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

# Rows by verdict, in a fixed order.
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
# vacap findings -out FILE.csv MEAS.tcl ...

vacap::define_cmd_args "findings" {-out findings.csv meas.tcl ...}

proc vacap::cmd_findings { args } {
  parse_key_args "findings" args keys {-out}
  check_argc "findings" $args 1 -1
  if { ![dict exists $keys -out] } {
    error [cmd_usage findings]
  }
  set runs {}
  foreach path $args {
    lappend runs [findings::read_run $path]
  }
  set files [findings::shipped_files $runs]
  set rows [findings::rows $runs [findings::references $runs $files]]
  set out [dict get $keys -out]
  write_text $out [findings::csv_text $rows $runs $files]
  puts "vacap findings: [llength $rows] rows of [llength $runs] runs to $out: [findings::summary $rows]"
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
