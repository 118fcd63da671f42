# vacap runs-report: a Markdown table of the runs in build/run, from their
# meas.tcl files: transients, CPU seconds and memory of each ngspice run,
# and the size and refinement rounds of its tables. A figure a run did not
# record is NOT_MEASURED.

namespace eval vacap::report {}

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
