# Error histograms
source [file join [file dirname [info script]] common.tcl]

set rows [vacap::histogram::read_findings [case_file histogram_rows.csv]]

# The bins of a histogram that hold a row: {label count} pairs.
proc filled { hist } {
  set out {}
  foreach bin [dict get $hist bins] count [dict get $hist counts] {
    if { $count > 0 } {
      lappend out [list [lindex $bin 0] $count]
    }
  }
  return $out
}

# The lines of a histogram's Markdown after its bars.
proc figures { hist } {
  return [lsearch -all -inline -regexp [vacap::histogram::hist_text $hist] {^(Rows|Median|Least|Greatest)}]
}

# A copy of the case table with one line changed, in build/tests.
proc garbled_csv { name line text } {
  set lines [split [vacap::read_text [case_file histogram_rows.csv]] \n]
  return [write_case [test_dir histogram-$name] findings.csv [join [lreplace $lines $line $line $text] \n]]
}

test histogram-edges {on an edge: the bin above; past both ends: the open bins; NOT_MEASURED and FAIL apart} -body {
  set hist [vacap::histogram::one $rows tt_025C_1v80 plain capacitance]
  list [filled $hist] [dict get $hist not_measured] [dict get $hist failed]
} -result {{{{< -50} 1} {{[-50, -45)} 1} {{[10, 15)} 1} {{>= 50} 2}} 2 1}

test histogram-extremes-both-orders {median, least and greatest with their cell and pin, rows in either order} -body {
  set forward [vacap::histogram::one $rows tt_025C_1v80 plain capacitance]
  set backward [vacap::histogram::one [lreverse $rows] tt_025C_1v80 plain capacitance]
  set even [vacap::histogram::one [lreverse $rows] ss_100C_1v60 extracted capacitance]
  list [figures $forward] [expr {[figures $forward] eq [figures $backward]}] [lrange [figures $even] 1 end]
} -result {{{Rows binned: 5; 2 not measured, 1 with a failed corner proof (FAIL).} {Median: 10.00 %.} {Least: -73.20 % (buf_1 A).} {Greatest: 61.50 % (xnor3_1 A).}} 1 {{Median: 2.50 %.} {Least: 1.00 % (nand2_1 A).} {Greatest: 4.00 % (inv_1 A).}}}

test histogram-empty {no rows, and only NOT_MEASURED rows, said plainly} -body {
  list [vacap::histogram::hist_text [vacap::histogram::one $rows ss_100C_1v60 plain capacitance]] \
    [vacap::histogram::hist_text [vacap::histogram::one $rows tt_025C_1v80 extracted capacitance]]
} -result {{{## capacitance, plain, ss_100C_1v60} {} {No rows: the findings table holds no capacitance, plain, ss_100C_1v60 row.} {}} {{## capacitance, extracted, tt_025C_1v80} {} {No measured error: 0 rows binned, 1 not measured.} {}}}

test histogram-garbled {a wrong header, a row short of a field, a word or NaN in error_pct: each fails} -body {
  set messages {}
  foreach {name line text} {
    header 1 cell,pin,corner,netlist,quantity,measured_fF,reference,reference_fF,error,limit,verdict,deck,corner_proof
    short 3 sky130_fd_sc_hd__inv_1,A,tt_025C_1v80,plain,capacitance,2.000,shipped,2.200,10.00,25\ %,WITHIN,PASS
    word 3 sky130_fd_sc_hd__inv_1,A,tt_025C_1v80,plain,capacitance,2.000,shipped,2.200,ten,25\ %,WITHIN,build/run/x/char.cir,PASS
    nan 3 sky130_fd_sc_hd__inv_1,A,tt_025C_1v80,plain,capacitance,2.000,shipped,2.200,NaN,25\ %,WITHIN,build/run/x/char.cir,PASS
  } {
    catch {vacap::cmd_histogram [garbled_csv $name $line $text] -md [file join [test_dir histogram-$name-md] h.md]} message
    lappend messages [regsub {^.*/build/tests/} $message {}]
  }
  set messages
} -result {{histogram-header/findings.csv: line 2: the header is not cell,pin,corner,netlist,quantity,measured_fF,reference,reference_fF,error_pct,limit,verdict,deck,corner_proof} {histogram-short/findings.csv: line 4: 12 fields, not 13} {histogram-word/findings.csv: line 4: error_pct is neither a number nor NOT_MEASURED: ten} {histogram-nan/findings.csv: line 4: error_pct is neither a number nor NOT_MEASURED: NaN}}

test histogram-png {Markdown and one PNG a histogram, drawn by gnuplot} -body {
  set dir [test_dir histogram-png]
  vacap::cmd_histogram [case_file histogram_rows.csv] -md [file join $dir histograms.md] -png [file join $dir png]
  set pngs [glob -directory [file join $dir png] *.png]
  set md [split [vacap::read_text [file join $dir histograms.md]] \n]
  list [llength $pngs] [vacap::histogram::is_png [file join $dir png tt_025C_1v80_plain_capacitance.png]] \
    [lindex $md 0] [string match "Written by vacap histogram (lib/vacap/histogram.tcl) from */tests/cases/histogram_rows.csv." [lindex $md 2]] \
    [llength [lsearch -all $md "## *"]]
} -output "*18 histograms of 12 rows*7 binned, 3 not measured, 1 FAIL, 0 METHODS_DISAGREE, 1 at corners with no shipped Liberty*18 PNG*" -match glob \
  -result {18 1 {# Error histograms of the findings table} 1 18}

test histogram-png-signature {is_png: a file that does not start with the PNG signature is no PNG} -body {
  set dir [test_dir histogram-signature]
  list [vacap::histogram::is_png [write_case $dir fake.png "PNG but not one\n"]] \
    [vacap::histogram::is_png [file join $dir none.png]]
} -result {0 0}

test histogram-no-gnuplot {no gnuplot on PATH fails, never a silent skip} -setup {
  set path $::env(PATH)
  set ::env(PATH) [test_dir histogram-no-gnuplot-path]
  array unset ::auto_execs
} -body {
  set dir [test_dir histogram-no-gnuplot]
  vacap::cmd_histogram [case_file histogram_rows.csv] -md [file join $dir h.md] -png [file join $dir png]
} -cleanup {
  set ::env(PATH) $path
  array unset ::auto_execs
} -output "*18 histograms*" -returnCodes error -match glob -result {histogram: no gnuplot on PATH*no PNG written}

test histogram-gnuplot-error {a gnuplot error fails the command} -setup {
  set terminal $vacap::histogram::terminal
  set vacap::histogram::terminal nosuchterminal
} -body {
  set dir [test_dir histogram-gnuplot-error]
  vacap::cmd_histogram [case_file histogram_rows.csv] -md [file join $dir h.md] -png [file join $dir png]
} -cleanup {
  set vacap::histogram::terminal $terminal
} -output "*18 histograms*" -returnCodes error -match glob -result {histogram: gnuplot failed on *.gp: *}

test histogram-methods-disagree {a row whose two methods disagree is counted apart, never binned} -body {
  set path [garbled_csv disagree 3 [string map {,WITHIN, ,METHODS_DISAGREE,} \
    [lindex [split [vacap::read_text [case_file histogram_rows.csv]] \n] 3]]]
  set hist [vacap::histogram::one [vacap::histogram::read_findings $path] tt_025C_1v80 plain capacitance]
  list [filled $hist] [dict get $hist disagree] [lindex [figures $hist] 0]
} -result {{{{< -50} 1} {{[-50, -45)} 1} {{>= 50} 2}} 1 {Rows binned: 4; 2 not measured, 1 with a failed corner proof (FAIL), 1 whose two capacitance methods disagree (METHODS_DISAGREE).}}


test histogram-run-named {the report names the run given by -run} -body {
  set dir [test_dir histogram-run-named]
  vacap::cmd_histogram [case_file histogram_rows.csv] -md [file join $dir h.md] -run "run M1 of a record"
  lindex [split [vacap::read_text [file join $dir h.md]] \n] 2
} -output "*" -match glob -result "Written by vacap histogram (lib/vacap/histogram.tcl) from * in run M1 of a record."

################################################################
# How each pin's capacitance moves between two corners.

set move_rows [vacap::histogram::read_findings [case_file corner_moves_rows.csv]]

test corner-moves-hand {inv_1 A from -40 C to 125 C: plain 2.000 to 2.100 fF is +5.0 %, extracted 4.000 to 3.700 fF is -7.5 % (by hand); rise_capacitance rows are not read} -body {
  vacap::histogram::corner_moves $move_rows ss_n40C_1v60 ss_125C_1v60 inv_1
} -result {{inv_1 A plain 2.000 2.100 +5.0} {inv_1 A extracted 4.000 3.700 -7.5}}

test corner-moves-not-measured {a NOT_MEASURED value and a missing row each give NOT_MEASURED, never a change} -body {
  vacap::histogram::corner_moves $move_rows ss_n40C_1v60 ss_125C_1v60 nand2_1
} -result {{nand2_1 A plain NOT_MEASURED 2.000 NOT_MEASURED} {nand2_1 A extracted NOT_MEASURED NOT_MEASURED NOT_MEASURED} {nand2_1 B plain NOT_MEASURED NOT_MEASURED NOT_MEASURED} {nand2_1 B extracted 3.000 NOT_MEASURED NOT_MEASURED}}

test corner-moves-largest-both-orders {the largest change by magnitude, the moves in either order; none measured gives nothing} -body {
  set moves [vacap::histogram::corner_moves $move_rows ss_n40C_1v60 ss_125C_1v60 {inv_1 nand2_1}]
  list [vacap::histogram::largest_move $moves] [vacap::histogram::largest_move [lreverse $moves]] \
    [vacap::histogram::largest_move [lrange $moves 2 end]]
} -result {{inv_1 A extracted 4.000 3.700 -7.5} {inv_1 A extracted 4.000 3.700 -7.5} {}}

test corner-moves-markdown {a row a pin with both kinds, then each kind's median and largest change} -body {
  set moves [vacap::histogram::corner_moves $move_rows ss_n40C_1v60 ss_125C_1v60 {inv_1 nand2_1}]
  lrange [split [vacap::histogram::moves_markdown $moves ss_n40C_1v60 ss_125C_1v60] \n] 2 end
} -result {{| inv_1 | A | 2.000 | 2.100 | +5.0 | 4.000 | 3.700 | -7.5 |} {| nand2_1 | A | NOT_MEASURED | 2.000 | NOT_MEASURED | NOT_MEASURED | NOT_MEASURED | NOT_MEASURED |} {| nand2_1 | B | NOT_MEASURED | NOT_MEASURED | NOT_MEASURED | 3.000 | NOT_MEASURED | NOT_MEASURED |} {} {- plain: median change +5.0 % over 1 pin; largest +5.0 % on inv_1 A.} {- extracted: median change -7.5 % over 1 pin; largest -7.5 % on inv_1 A.}}

test corner-moves-faults {a cell with no row, a corner that config does not name, a garbled measured value and a missing table each fail} -body {
  set messages {}
  lappend messages [catch {vacap::histogram::corner_moves $move_rows ss_n40C_1v60 ss_125C_1v60 buf_1} message] $message
  lappend messages [catch {vacap::histogram::corner_moves $move_rows ss_n41C_1v60 ss_125C_1v60 inv_1} message] \
    [string match "*ss_n41C_1v60*" $message]
  set lines [split [vacap::read_text [case_file corner_moves_rows.csv]] \n]
  set path [write_case [test_dir corner-moves-garbled] findings.csv \
    [join [lreplace $lines 2 2 [string map {,2.000,shipped, ,2.0x,shipped,} [lindex $lines 2]]] \n]]
  lappend messages [catch {vacap::histogram::corner_moves [vacap::histogram::read_findings $path] ss_n40C_1v60 ss_125C_1v60 inv_1} message] $message
  lappend messages [catch {vacap::cmd_corner_moves [file join [test_dir corner-moves-none] findings.csv] \
    -from ss_n40C_1v60 -to ss_125C_1v60 -cells inv_1}]
} -result {1 {corner-moves: buf_1 has no row in the findings table} 1 1 1 {corner-moves: sky130_fd_sc_hd__inv_1 A at ss_n40C_1v60: measured_fF is neither a number nor NOT_MEASURED: 2.0x} 1}

cleanupTests
