# Run reports

namespace eval vacap::report {
  # The phases of vacap profile, in the order of its columns. Runs written
  # before the grid and the centres of a round ran apart mark roundN.
  variable phases {
    load capacitance method2 maxcap screen round0 grid0 centres0
    round1 grid1 centres1 round2 grid2 centres2 other
  }
}

# One row of vacap runs-report: transients, CPU seconds and memory of a
# run, and the size and refinement rounds of its tables. A figure the run
# did not record is NOT_MEASURED.

proc vacap::report::run_row { meas } {
  set sizes {}
  set rounds [dict create 0 0 1 0 2 0]
  set states 0
  foreach t [dict get $meas timing] {
    lappend sizes [expr {[llength [dict get $t index_1]] * [llength [dict get $t index_2]]}]
    dict incr rounds [dict get $t rounds]
    incr states [llength [dict get $t states]]
  }
  set tables [llength [dict get $meas timing]]
  set size_range [expr {$tables ? "[tcl::mathfunc::min {*}$sizes] to [tcl::mathfunc::max {*}$sizes]" : "none"}]
  return [list [vacap::config::short_name [dict get $meas cell]] [dict get $meas corner name] \
            [dict get $meas kind] [dict get $meas transients] [dict get $meas cpu_seconds] \
            [expr {[string is double -strict [dict get $meas max_rss_kb]] \
                     ? [format %.0f [expr {[dict get $meas max_rss_kb] / 1024.0}]] : "NOT_MEASURED"}] \
            $tables $states $size_range \
            "[dict get $rounds 0] / [dict get $rounds 1] / [dict get $rounds 2]" \
            [llength [dict get $meas problems]]]
}

vacap::define_cmd_args "runs-report" {meas.tcl ...}

proc vacap::cmd_runs_report { args } {
  check_argc "runs-report" $args 1 -1
  set lines [list \
    "| cell | corner | kind | transients | CPU s | memory MB | tables | states run | points a table | tables after 0 / 1 / 2 rounds | problems |" \
    "|---|---|---|---|---|---|---|---|---|---|---|"]
  set total_tran 0
  set total_cpu 0
  foreach path $args {
    set row [report::run_row [liberty_write::read_meas $path]]
    lappend lines "| [join $row { | }] |"
    incr total_tran [lindex $row 3]
    set total_cpu [expr {$total_cpu + [lindex $row 4]}]
  }
  lappend lines "" "Total: $total_tran transients, [format %.1f $total_cpu] CPU s in [llength $args] runs."
  puts [join $lines \n]
}

################################################################
# vacap profile DIR ...: transients and ngspice CPU seconds of each phase
# of the runs in the given folders, from the CPU marks in vacap.log and
# the whole run's CPU in cpu.txt.

# Phase of a mark key: capacitance/start, stage2/round0/end and the like
proc vacap::report::mark_phase { key } {
  set parts [split $key /]
  if { [llength $parts] == 3 && [string match stage* [lindex $parts 0]] } {
    return [list [lindex $parts 1] [lindex $parts 2]]
  }
  if { [llength $parts] == 2 } {
    return $parts
  }
  error "profile: mark $key names no phase"
}

# Sum one run's marks by phase: {phase {transients cpu} ...}. A start
# without its end, or a figure that is not a number, fails.
proc vacap::report::run_phases { dir } {
  set log [vacap::ngspice_log::read [file join $dir vacap.log]]
  set sums [dict create]
  set first ""
  set marked 0.0
  foreach key [dict keys $log cpu/*/start] {
    set mark [string range $key 4 end-6]
    set phase [lindex [mark_phase $mark/start] 0]
    set figures {}
    foreach what {cpu ntran} {
      foreach end {start end} {
        set v [vacap::ngspice_log::value $log $what/$mark/$end]
        if { ![string is double -strict $v] } {
          error "profile: $dir: $what/$mark/$end is $v"
        }
        lappend figures $v
      }
    }
    lassign $figures c0 c1 n0 n1
    if { $first eq "" || $c0 < $first } {
      set first $c0
    }
    set marked [expr {$marked + $c1 - $c0}]
    dict set sums $phase [add_pair [expr {[dict exists $sums $phase] ? [dict get $sums $phase] : {0 0}}] \
                            [list [expr {int($n1 - $n0)}] [expr {$c1 - $c0}]]]
  }
  if { $first eq "" } {
    error "profile: $dir: no CPU marks in vacap.log"
  }

  # Split the rest into the model load and what lies between the marks
  set total [lindex [run_time $dir] 0]
  dict set sums load [list 0 $first]
  dict set sums other [list 0 [expr {$total - $first - $marked}]]
  return [list $sums [vacap::ngspice_log::value $log transients] $total]
}

proc vacap::report::add_pair { a b } {
  return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# User and system seconds and the largest memory in kB of a run, from
# GNU time's cpu.txt
proc vacap::report::run_time { dir } {
  set text [string trim [vacap::read_text [file join $dir cpu.txt]]]
  set fields [split [lindex [split $text \n] end]]
  lassign $fields user system rss
  if { [llength $fields] != 3 || ![string is double -strict $user] || ![string is double -strict $system] \
         || ![string is entier -strict $rss] } {
    error "profile: $dir/cpu.txt does not read as user, system and memory: $text"
  }
  return [list [expr {$user + $system}] $rss]
}

proc vacap::report::profile_text { dirs } {
  variable phases

  # Read every run, and keep the columns of the phases they hold
  set runs {}
  set seen [dict create load 1 other 1]
  foreach dir $dirs {
    set figures [run_phases $dir]
    foreach phase [dict keys [lindex $figures 0]] {
      if { $phase ni $phases } {
        error "profile: $dir: phase $phase is none of $phases"
      }
      dict set seen $phase 1
    }
    lappend runs $dir $figures
  }
  set phases [lmap phase $phases {expr {[dict exists $seen $phase] ? $phase : [continue]}}]

  # Tabulate
  set head "| run | transients | CPU s | [join [lmap p $phases {string cat $p " n / s"}] { | }] |"
  set lines [list $head "|[string repeat ---| [expr {[llength $phases] + 3}]]"]
  set totals [dict create]
  set all_tran 0
  set all_cpu 0.0
  foreach {dir figures} $runs {
    lassign $figures sums transients cpu
    set cells {}
    foreach phase $phases {
      set pair [expr {[dict exists $sums $phase] ? [dict get $sums $phase] : {0 0}}]
      dict set totals $phase [add_pair [expr {[dict exists $totals $phase] ? [dict get $totals $phase] : {0 0}}] $pair]
      lappend cells [format "%d / %.1f" {*}$pair]
    }
    incr all_tran $transients
    set all_cpu [expr {$all_cpu + $cpu}]
    lappend lines "| [regsub {^.*build/run/} $dir ""] | $transients | [format %.1f $cpu] | [join $cells { | }] |"
  }
  set cells [lmap phase $phases {format "%d / %.1f" {*}[dict get $totals $phase]}]
  lappend lines "| total | $all_tran | [format %.1f $all_cpu] | [join $cells { | }] |"
  return [join $lines \n]
}

vacap::define_cmd_args "profile" {DIR ...}

proc vacap::cmd_profile { args } {
  check_argc "profile" $args 1 -1
  puts [report::profile_text $args]
}

################################################################
# Kit medians by cell

# The rows of one of signoff's reference CSVs (cell, ..., own_ps, kit_ps),
# as {cell own kit} triples. A missing column, a value that is not a number
# or a kit value of 0 fails with its line. A delay can be negative (a slow
# input ramp into a light load), so errors are taken over |kit|, as
# signoff takes them.
proc vacap::report::reference_rows { path } {

  # Find the columns
  set lines [split [string trimright [vacap::read_text $path] \n] \n]
  set header [split [lindex $lines 0] ,]
  foreach column {cell own_ps kit_ps} {
    if { [lsearch -exact $header $column] < 0 } {
      error "kit-medians: $path: line 1: no column $column"
    }
  }
  set columns [llength $header]
  set at [lmap column {cell own_ps kit_ps} {lsearch -exact $header $column}]

  # Read each entry
  set rows {}
  set number 1
  foreach line [lrange $lines 1 end] {
    incr number
    set fields [split $line ,]
    if { [llength $fields] != $columns } {
      error "kit-medians: $path: line $number: [llength $fields] fields, not $columns"
    }
    lassign [lmap i $at {lindex $fields $i}] cell own kit
    if { ![string is double -strict $own] || ![string is double -strict $kit] || $kit == 0 } {
      error "kit-medians: $path: line $number: own_ps $own and kit_ps $kit are not two numbers with kit_ps other than 0"
    }
    lappend rows [list $cell $own $kit]
  }
  if { [llength $rows] == 0 } {
    error "kit-medians: $path: no entry"
  }
  return $rows
}

# A table of one reference CSV: for each cell and for all, the entries,
# the median of |own - kit| / |kit| (signoff's kit median) and the median
# of (own - kit) / |kit|, in %.
proc vacap::report::kit_median_rows { path } {

  # Collect each cell's errors
  set errors [dict create]
  set signed [dict create]
  foreach row [reference_rows $path] {
    lassign $row cell own kit
    set e [expr {100.0 * ($own - $kit) / abs($kit)}]
    foreach key [list $cell all] {
      dict lappend errors $key [expr {abs($e)}]
      dict lappend signed $key $e
    }
  }

  # Take the medians, cells first and the library last
  set rows {}
  foreach key [concat [lsort [lsearch -all -inline -not -exact [dict keys $errors] all]] all] {
    lappend rows [list $key [llength [dict get $errors $key]] \
                    [format %.3f [vacap::histogram::median [dict get $errors $key]]] \
                    [format %+.3f [vacap::histogram::median [dict get $signed $key]]]]
  }
  return $rows
}

vacap::define_cmd_args "kit-medians" {reference.CORNER.csv ...}

proc vacap::cmd_kit_medians { args } {
  check_argc "kit-medians" $args 1 -1
  foreach path $args {
    puts "$path"
    puts ""
    puts "| cell | entries | kit median, % | signed median, (vacap - kit) / kit, % |"
    puts "|---|---|---|---|"
    foreach row [report::kit_median_rows $path] {
      puts "| [join $row { | }] |"
    }
    puts ""
  }
}
