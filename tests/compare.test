# Cell groups before and after
source [file join [file dirname [info script]] common.tcl]

# The case's text with one figure replaced
proc changed { name from to } {
  set text [vacap::read_text [case_file compare_nand.lib]]
  if { [string first $from $text] < 0 } {
    error "compare.test: no '$from' in the case"
  }
  return [write_case [test_dir compare-$name] cell.lib [string map [list $from $to] $text]]
}

proc compared { old new } {
  lassign [vacap::compare::files $old $new] counts diffs
  return [lmap diff $diffs {lindex $diff 0}]
}

set base [case_file compare_nand.lib]

puts "compare.test: bounds"

test compare-same {a file against itself: nothing moved, every figure counted} -body {
  lassign [vacap::compare::files $base $base] counts diffs
  list $counts $diffs
} -result {17 {}}

test compare-cap-inside {a capacitance 0.099 % off, either order: not moved} -body {
  set new [changed cap-inside "rise_capacitance : 0.0021;" "rise_capacitance : 0.00210208;"]
  list [compared $base $new] [compared $new $base]
} -result {{} {}}

test compare-cap-past {a capacitance 0.101 % off, either order: moved} -body {
  set new [changed cap-past "rise_capacitance : 0.0021;" "rise_capacitance : 0.00210212;"]
  list [compared $base $new] [compared $new $base]
} -result {cell(made_up_1)/pin(A)/rise_capacitance cell(made_up_1)/pin(A)/rise_capacitance}

test compare-time-ps {a delay 0.099 ps off passes though past 0.1 %; 0.101 ps and 0.1 % off moves} -body {
  set inside [changed ps-inside {"0.01, 0.5"} {"0.010099, 0.5"}]
  set past [changed ps-past {"0.01, 0.5"} {"0.010101, 0.5"}]
  list [compared $base $inside] [compared $inside $base] [compared $base $past] [compared $past $base]
} -result {{} {} {{cell(made_up_1)/pin(Y)/timing(A,negative_unate)/cell_rise(vacap_delay_2x2)/values[0]}} {{cell(made_up_1)/pin(Y)/timing(A,negative_unate)/cell_rise(vacap_delay_2x2)/values[0]}}}

test compare-load-index {the load index takes the 0.1 % bound alone, not 0.1 ps} -body {
  set new [changed load "0.0005, 0.15" "0.00059, 0.15"]
  compared $base $new
} -result {{cell(made_up_1)/pin(Y)/timing(A,negative_unate)/cell_rise(vacap_delay_2x2)/index_2[0]}}

test compare-index-length {a table of another size moves} -body {
  set new [changed size {index_1 ("0.01, 1.5");} {index_1 ("0.01, 0.7, 1.5");}]
  compared $base $new
} -result {cell(made_up_1)/pin(Y)/timing(A,negative_unate)/cell_rise(vacap_delay_2x2)/index_1}

test compare-missing-cell {a cell in one file alone moves} -body {
  set new [changed other-cell {cell ("made_up_1")} {cell ("made_up_2")}]
  compared $base $new
} -result {cell(made_up_1) cell(made_up_2)}

puts "compare.test: inputs that fail"

test compare-garbled {a file with a group left open fails} -body {
  set new [changed garbled "  \}\n  pin (\"Y\")" "  pin (\"Y\")"]
  vacap::compare::files $base $new
} -returnCodes error -match glob -result {liberty: *}

test compare-missing-file {a missing file fails} -body {
  vacap::compare::files $base [file join [test_dir compare-missing] none.lib]
} -returnCodes error -match glob -result {*no such file*}

test compare-command-fails {vacap compare fails where a figure moved and says how many} -body {
  set new [changed cmd "rise_capacitance : 0.0021;" "rise_capacitance : 0.0022;"]
  vacap::cmd_compare $base $new
} -returnCodes error -output "*MOVED cell(made_up_1)/pin(A)/rise_capacitance: 0.0021 -> 0.0022*" -match glob -result {compare: 1 figures moved}

cleanupTests
