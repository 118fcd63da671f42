# Error histograms

# A row whose error_pct is NOT_MEASURED is counted apart, never binned; so
# is a row whose corner proof failed (its figure is not of its corner) and
# a row whose two capacitance methods disagree (its figure is not
# confirmed).
namespace eval vacap::histogram {
  # Bins, 5 % wide from -50 % to +50 % with an open bin at each end; a
  # value on an edge goes to the bin above it
  variable bin_low -50
  variable bin_high 50
  variable bin_width 5
  # The longest text bar, in characters; longer counts are scaled to it.
  variable bar_width 50
  variable quantities {capacitance rise_capacitance fall_capacitance}
  variable kinds {plain extracted}
  variable gnuplot gnuplot
  variable terminal "png size 800,480"
}

################################################################
# Reading the findings table.

# The rows of a findings CSV as dicts by column. Comment lines before the
# header are skipped; a wrong header, a row with the wrong number of
# fields, an unknown corner, kind or quantity, or an error_pct that is
# neither a decimal number as vacap findings writes it (-15.00) nor
# NOT_MEASURED is an error.
proc vacap::histogram::read_findings { path } {
  variable quantities
  variable kinds
  set columns $vacap::findings::columns
  set lines [split [string trimright [vacap::read_text $path] \n] \n]
  set n 0
  while { $n < [llength $lines] && [string match #* [lindex $lines $n]] } {
    incr n
  }
  if { [lindex $lines $n] ne [join $columns ,] } {
    error "histogram: $path: line [expr {$n + 1}]: the header is not [join $columns ,]"
  }
  set rows {}
  foreach line [lrange $lines [expr {$n + 1}] end] {
    incr n
    set fields [split $line ,]
    if { [llength $fields] != [llength $columns] } {
      error "histogram: $path: line [expr {$n + 1}]: [llength $fields] fields, not [llength $columns]"
    }
    set row [dict create]
    foreach column $columns field $fields {
      dict set row $column $field
    }
    set err [dict get $row error_pct]
    if { $err ne "NOT_MEASURED" && ![regexp {^-?\d+\.\d+$} $err] } {
      error "histogram: $path: line [expr {$n + 1}]: error_pct is neither a number nor NOT_MEASURED: $err"
    }
    if { [dict get $row netlist] ni $kinds || [dict get $row quantity] ni $quantities } {
      error "histogram: $path: line [expr {$n + 1}]: unknown netlist [dict get $row netlist] or quantity [dict get $row quantity]"
    }
    if { [catch {vacap::config::corner [dict get $row corner]} message] } {
      error "histogram: $path: line [expr {$n + 1}]: $message"
    }
    lappend rows $row
  }
  return $rows
}

################################################################
# Binning.

# The bins: a list of {label low high}, low "" and high "" at the open ends.
proc vacap::histogram::bins {} {
  variable bin_low
  variable bin_high
  variable bin_width
  set bins [list [list "< $bin_low" "" $bin_low]]
  for { set low $bin_low } { $low < $bin_high } { incr low $bin_width } {
    lappend bins [list "\[$low, [expr {$low + $bin_width}])" $low [expr {$low + $bin_width}]]
  }
  lappend bins [list ">= $bin_high" $bin_high ""]
  return $bins
}

# The index of the bin that holds x: low <= x < high.
proc vacap::histogram::bin_of { x bins } {
  set i 0
  foreach bin $bins {
    lassign $bin label low high
    if { ($low eq "" || $x >= $low) && ($high eq "" || $x < $high) } {
      return $i
    }
    incr i
  }
  error "histogram: no bin holds $x"
}

proc vacap::histogram::median { values } {
  set values [lsort -real $values]
  set n [llength $values]
  set mid [expr {$n / 2}]
  if { $n % 2 } {
    return [lindex $values $mid]
  }
  return [expr {([lindex $values $mid-1] + [lindex $values $mid]) / 2.0}]
}

# The rows at the least or greatest error: every row at that value.
proc vacap::histogram::extreme { rows which } {
  set best ""
  set at {}
  foreach row $rows {
    set x [dict get $row error_pct]
    if { $best eq "" || ($which eq "least" ? $x < $best : $x > $best) } {
      set best $x
      set at [list $row]
    } elseif { $x == $best } {
      lappend at $row
    }
  }
  return [list $best $at]
}

# One histogram: the rows of a corner, netlist kind and quantity. Returns a
# dict: counts (one a bin), binned (rows with a number), not_measured,
# failed (corner proof FAIL), disagree (METHODS_DISAGREE).
proc vacap::histogram::one { rows corner kind quantity } {
  set bins [bins]
  set counts [lrepeat [llength $bins] 0]
  set binned {}
  set not_measured 0
  set failed 0
  set disagree 0
  foreach row $rows {
    if { [dict get $row corner] ne $corner || [dict get $row netlist] ne $kind \
           || [dict get $row quantity] ne $quantity } {
      continue
    }
    if { [dict get $row verdict] eq "FAIL" } {
      incr failed
    } elseif { [dict get $row verdict] eq "METHODS_DISAGREE" } {
      incr disagree
    } elseif { [dict get $row error_pct] eq "NOT_MEASURED" } {
      incr not_measured
    } else {
      set i [bin_of [dict get $row error_pct] $bins]
      lset counts $i [expr {[lindex $counts $i] + 1}]
      lappend binned $row
    }
  }
  return [dict create corner $corner kind $kind quantity $quantity bins $bins \
            counts $counts binned $binned not_measured $not_measured failed $failed \
            disagree $disagree]
}

# The corners the kit ships a Liberty for, in config/corners.tcl's order.
proc vacap::histogram::shipped_corners {} {
  set corners {}
  foreach corner [vacap::config::corner_names] {
    if { [dict get [vacap::config::corner $corner] shipped] ne "" } {
      lappend corners $corner
    }
  }
  return $corners
}

# Every histogram: each shipped corner, netlist kind and quantity.
proc vacap::histogram::all { rows } {
  variable quantities
  variable kinds
  set hists {}
  foreach corner [shipped_corners] {
    foreach kind $kinds {
      foreach quantity $quantities {
        lappend hists [one $rows $corner $kind $quantity]
      }
    }
  }
  return $hists
}

################################################################
# Markdown.

proc vacap::histogram::title { hist } {
  return "[dict get $hist quantity], [dict get $hist kind], [dict get $hist corner]"
}

proc vacap::histogram::where { rows } {
  set names {}
  foreach row $rows {
    lappend names "[vacap::config::short_name [dict get $row cell]] [dict get $row pin]"
  }
  return [join $names ", "]
}

proc vacap::histogram::hist_text { hist } {
  variable bar_width
  set binned [dict get $hist binned]
  set n [llength $binned]
  set lines [list "## [title $hist]" ""]
  set apart "[dict get $hist not_measured] not measured"
  if { [dict get $hist failed] > 0 } {
    append apart ", [dict get $hist failed] with a failed corner proof (FAIL)"
  }
  if { [dict get $hist disagree] > 0 } {
    append apart ", [dict get $hist disagree] whose two capacitance methods disagree (METHODS_DISAGREE)"
  }
  if { $n == 0 && [dict get $hist not_measured] == 0 && [dict get $hist failed] == 0 \
         && [dict get $hist disagree] == 0 } {
    lappend lines "No rows: the findings table holds no [title $hist] row." ""
    return $lines
  }
  if { $n == 0 } {
    lappend lines "No measured error: 0 rows binned, $apart." ""
    return $lines
  }
  set most [tcl::mathfunc::max {*}[dict get $hist counts]]
  set scale [expr {$most > $bar_width ? double($bar_width) / $most : 1.0}]
  lappend lines "```"
  foreach bin [dict get $hist bins] count [dict get $hist counts] {
    set bar [string repeat # [expr {int(ceil($count * $scale))}]]
    lappend lines [format "%14s %% | %-*s %d" [lindex $bin 0] $bar_width $bar $count]
  }
  lappend lines "```" ""
  set values {}
  foreach row $binned {
    lappend values [dict get $row error_pct]
  }
  lassign [extreme $binned least] least least_rows
  lassign [extreme $binned greatest] greatest greatest_rows
  lappend lines "Rows binned: $n; $apart." \
    "Median: [format %.2f [median $values]] %." \
    "Least: [format %.2f $least] % ([where $least_rows])." \
    "Greatest: [format %.2f $greatest] % ([where $greatest_rows])."
  if { $scale < 1.0 } {
    lappend lines "One # stands for [format %.2f [expr {1.0 / $scale}]] rows."
  }
  lappend lines ""
  return $lines
}

proc vacap::histogram::markdown { hists rows csv_path {run_text ""} } {
  variable bin_low
  variable bin_high
  variable bin_width
  set others {}
  foreach corner [vacap::config::corner_names] {
    if { $corner ni [shipped_corners] } {
      set n 0
      foreach row $rows {
        incr n [expr {[dict get $row corner] eq $corner}]
      }
      lappend others "$corner ($n rows)"
    }
  }
  set lines [list "# Error histograms of the findings table" "" \
    "Written by vacap histogram (lib/vacap/histogram.tcl) from $csv_path[expr {$run_text eq "" ? "" : " in $run_text"}]." "" \
    "error_pct = 100 (shipped - measured) / measured: how far the shipped value lies" \
    "from vacap's, positive where the shipped value is larger. One histogram a" \
    "quantity and netlist kind at each corner the kit ships a Liberty for" \
    "([join [shipped_corners] {, }]); rows at [join $others {, }] have no shipped" \
    "value and are not drawn here." "" \
    "Bins, fixed: $bin_width % wide from $bin_low % to +$bin_high %, and an open bin" \
    "below $bin_low % and one from +$bin_high % up. Each bin \[low, high) holds its" \
    "lower edge and not its upper one: a value on an edge is counted in the bin" \
    "above it (10.00 % in \[10, 15))." \
    "A row whose error_pct is NOT_MEASURED is counted as not measured, never" \
    "binned; a row whose corner proof failed (verdict FAIL), or whose two" \
    "capacitance methods disagree (METHODS_DISAGREE), is counted apart." ""]
  foreach hist $hists {
    lappend lines {*}[hist_text $hist]
  }
  return "[join $lines \n]"
}

################################################################
# PNG, by gnuplot.

proc vacap::histogram::png_name { hist } {
  return "[dict get $hist corner]_[dict get $hist kind]_[dict get $hist quantity].png"
}

# The gnuplot script of one histogram; the data inline.
proc vacap::histogram::gnuplot_script { hist png } {
  variable terminal
  set counts [dict get $hist counts]
  set most [tcl::mathfunc::max 1 {*}$counts]
  set n [llength [dict get $hist binned]]
  set lines [list "set terminal $terminal" "set output '$png'" \
    "set title '[title $hist]: $n rows binned, [dict get $hist not_measured] not measured, [dict get $hist failed] FAIL, [dict get $hist disagree] METHODS_DISAGREE' noenhanced" \
    "set xlabel 'error_pct, 100 (shipped - measured) / measured, %' noenhanced" \
    "set ylabel 'rows'" "set style fill solid 0.6" "set boxwidth 0.9" \
    "set yrange \[0:[expr {$most + 1}]\]" "set ytics [expr {max(1, $most / 10)}]" "set xrange \[-0.5:[expr {[llength $counts] - 0.5}]\]" \
    "set xtics rotate by -60 font ',8'" "unset key" \
    "plot '-' using 1:3:xtic(2) with boxes"]
  set i 0
  foreach bin [dict get $hist bins] count $counts {
    lappend lines "$i \"[lindex $bin 0]\" $count"
    incr i
  }
  lappend lines "e"
  return "[join $lines \n]\n"
}

# Draw every histogram into folder; a missing gnuplot, an error or a
# warning of gnuplot, or a file that is not a PNG fails.
proc vacap::histogram::write_pngs { hists folder } {
  variable gnuplot
  if { [auto_execok $gnuplot] eq "" } {
    error "histogram: no $gnuplot on PATH (Debian: apt-get install gnuplot-nox); no PNG written"
  }
  file mkdir $folder
  set written {}
  foreach hist $hists {
    set png [file join $folder [png_name $hist]]
    set script [file rootname $png].gp
    vacap::write_text $script [gnuplot_script $hist $png]
    file delete $png
    if { [catch {exec $gnuplot $script 2>@1} message] || $message ne "" } {
      error "histogram: gnuplot failed on $script: $message"
    }
    if { ![is_png $png] } {
      error "histogram: gnuplot wrote no PNG $png"
    }
    lappend written $png
  }
  return $written
}

proc vacap::histogram::is_png { path } {
  if { ![file exists $path] } {
    return 0
  }
  set f [open $path rb]
  set head [read $f 8]
  close $f
  return [expr {$head eq "\x89PNG\r\n\x1a\n"}]
}

################################################################
# vacap histogram FINDINGS.csv -md FILE.md [-png FOLDER] [-run TEXT]

vacap::define_cmd_args "histogram" {findings.csv -md histograms.md [-png folder] [-run text]}

proc vacap::cmd_histogram { args } {
  parse_key_args "histogram" args keys {-md -png -run}
  check_argc "histogram" $args 1 1
  if { ![dict exists $keys -md] } {
    error [cmd_usage histogram]
  }
  set csv [lindex $args 0]
  set rows [histogram::read_findings $csv]
  set hists [histogram::all $rows]
  set md [dict get $keys -md]
  write_text $md "[histogram::markdown $hists $rows $csv [expr {[dict exists $keys -run] ? [dict get $keys -run] : ""}]]\n"
  set counts [dict create binned 0 not_measured 0 failed 0 disagree 0]
  foreach hist $hists {
    dict incr counts binned [llength [dict get $hist binned]]
    foreach key {not_measured failed disagree} {
      dict incr counts $key [dict get $hist $key]
    }
  }
  set drawn [expr {[dict get $counts binned] + [dict get $counts not_measured] \
                     + [dict get $counts failed] + [dict get $counts disagree]}]
  puts "vacap histogram: [llength $hists] histograms of [llength $rows] rows to $md:\
    [dict get $counts binned] binned, [dict get $counts not_measured] not measured,\
    [dict get $counts failed] FAIL, [dict get $counts disagree] METHODS_DISAGREE,\
    [expr {[llength $rows] - $drawn}] at corners with no shipped Liberty"
  if { [dict exists $keys -png] } {
    set pngs [histogram::write_pngs $hists [dict get $keys -png]]
    puts "vacap histogram: [llength $pngs] PNG to [dict get $keys -png]"
  }
}

################################################################
# How each pin's capacitance moves between two corners.

# The measured capacitance of each pin of cells, by kind, at two corners:
# a list of {cell pin kind from_fF to_fF change_pct}, change_pct being
# 100 (to - from) / from. A value missing at either corner, or
# NOT_MEASURED there, gives NOT_MEASURED. A corner that config/corners.tcl
# does not name, a cell with no row in the table, or a measured_fF that
# is neither a number nor NOT_MEASURED is an error.
proc vacap::histogram::corner_moves { rows from to cells } {
  variable kinds
  foreach corner [list $from $to] {
    vacap::config::corner $corner
  }

  # Index the capacitance rows
  set values [dict create]
  foreach row $rows {
    set value [dict get $row measured_fF]
    if { $value ne "NOT_MEASURED" && ![regexp {^\d+(\.\d+)?$} $value] } {
      error "corner-moves: [dict get $row cell] [dict get $row pin] at [dict get $row corner]: measured_fF is neither a number nor NOT_MEASURED: $value"
    }
    if { [dict get $row quantity] eq "capacitance" } {
      dict set values [list [dict get $row cell] [dict get $row pin] [dict get $row netlist] \
                         [dict get $row corner]] [dict get $row measured_fF]
    }
  }

  # Take each pin in the table's order
  set moves {}
  foreach short $cells {
    set cell [vacap::config::full_name $short]
    set pins {}
    foreach row $rows {
      if { [dict get $row cell] eq $cell && [dict get $row pin] ni $pins } {
        lappend pins [dict get $row pin]
      }
    }
    if { [llength $pins] == 0 } {
      error "corner-moves: $short has no row in the findings table"
    }
    foreach pin $pins {
      foreach kind $kinds {
        set ends {}
        foreach corner [list $from $to] {
          set key [list $cell $pin $kind $corner]
          if { [dict exists $values $key] } {
            lappend ends [dict get $values $key]
          } else {
            lappend ends NOT_MEASURED
          }
        }
        lassign $ends a b
        set change NOT_MEASURED
        if { [string is double -strict $a] && [string is double -strict $b] && $a > 0 } {
          set change [format %+.1f [expr {100.0 * ($b - $a) / $a}]]
        }
        lappend moves [list $short $pin $kind $a $b $change]
      }
    }
  }
  return $moves
}

# The move of the largest magnitude, the first of equals; "" when none
# was measured.
proc vacap::histogram::largest_move { moves } {
  set best ""
  foreach move $moves {
    set change [lindex $move 5]
    if { $change eq "NOT_MEASURED" } {
      continue
    }
    if { $best eq "" || abs($change) > abs([lindex $best 5]) } {
      set best $move
    }
  }
  return $best
}

# The moves as a Markdown table, a row a pin with both kinds side by side,
# then the median and the largest change of each kind.
proc vacap::histogram::moves_markdown { moves from to } {
  variable kinds
  set lines [list "| cell | pin | plain $from fF | plain $to fF | plain change % | extracted $from fF | extracted $to fF | extracted change % |" \
               "|---|---|---|---|---|---|---|---|"]
  set by_pin [dict create]
  foreach move $moves {
    dict set by_pin [lrange $move 0 1] [lindex $move 2] [lrange $move 3 5]
  }
  dict for {pin by_kind} $by_pin {
    set cells $pin
    foreach kind $kinds {
      lappend cells {*}[dict get $by_kind $kind]
    }
    lappend lines "| [join $cells { | }] |"
  }

  # Add the median and the largest change of each kind
  lappend lines ""
  foreach kind $kinds {
    set of_kind [lsearch -all -inline -index 2 -exact $moves $kind]
    set changes [lsearch -all -inline -not -exact [lmap move $of_kind {lindex $move 5}] NOT_MEASURED]
    if { [llength $changes] == 0 } {
      lappend lines "- $kind: NOT_MEASURED (no pin measured at both corners)."
      continue
    }
    lassign [largest_move $of_kind] cell pin - - - change
    set count "[llength $changes] [expr {[llength $changes] == 1 ? "pin" : "pins"}]"
    lappend lines "- $kind: median change [format %+.1f [median $changes]] % over $count;\
      largest $change % on $cell $pin."
  }
  return [join $lines \n]
}

################################################################
# vacap corner-moves FINDINGS.csv -from CORNER -to CORNER -cells LIST

vacap::define_cmd_args "corner-moves" {findings.csv -from corner -to corner -cells {cell ...}}

proc vacap::cmd_corner_moves { args } {
  parse_key_args "corner-moves" args keys {-from -to -cells}
  check_argc "corner-moves" $args 1 1
  foreach key {-from -to -cells} {
    if { ![dict exists $keys $key] } {
      error [cmd_usage corner-moves]
    }
  }
  set csv [lindex $args 0]
  set from [dict get $keys -from]
  set to [dict get $keys -to]
  set moves [histogram::corner_moves [histogram::read_findings $csv] $from $to [dict get $keys -cells]]
  puts "Capacitance from $from to $to, from [file tail $csv] (vacap corner-moves):"
  puts ""
  puts [histogram::moves_markdown $moves $from $to]
}
