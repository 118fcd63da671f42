# The design review table
source [file join [file dirname [info script]] common.tcl]

set table [file join $::root doc design_review.rst]
set ids_file [fixture_file design_review_ids.txt]

# Run vacap review-check on a table and an ids file
proc review_check { path ids } {
  vacap::cmd_review_check -ids $ids $path
}

# A copy of the review table with one edit, in build/tests
proc edited_table { name from to } {
  set text [vacap::read_text $::table]
  if { [string first $from $text] < 0 } {
    error "edited_table: no '$from' in $::table"
  }
  set at [string first $from $text]
  set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
  return [write_case [test_dir design-review-$name] design_review.rst $text]
}

# The review table without the row of id, in build/tests
proc table_without { name id } {
  set lines [split [vacap::read_text $::table] \n]
  set first [lsearch -exact $lines "   * - $id"]
  if { $first < 0 } {
    error "table_without: no row $id"
  }
  set last $first
  while { ![regexp {^(   \* - |\S)} [lindex $lines [expr {$last + 1}]]] && $last + 1 < [llength $lines] } {
    incr last
  }
  return [write_case [test_dir design-review-$name] design_review.rst [join [lreplace $lines $first $last] \n]]
}

################################################################
# The committed table

test design-review-docutils {the review table parses in docutils with no warning} -body {
  vacap::review::docutils $table
} -result {}

test design-review-ids {every id of the committed copy of the review's ids has its row} -body {
  review_check $table $ids_file
} -output "*73 rows, every id of *design_review_ids.txt among them*" -match glob -result {}

test design-review-ids-made-by {the committed copy says which command made it and from what} -body {
  list [lindex [split [vacap::read_text $ids_file] \n] 0] \
    [file executable [fixture_file design_review_ids.sh]]
} -result {{# Made by tests/fixtures/design_review_ids.sh from "vacap: design review of the plan". Do not edit: run the command again.} 1}

test design-review-severities {every row has a severity of the scale, and each grade is used} -body {
  set counts [dict create high 0 medium 0 low 0]
  foreach row [vacap::review::rows $table] {
    dict incr counts [lindex $row 2]
  }
  lmap grade {high medium low} {expr {[dict get $counts $grade] > 0}}
} -result {1 1 1}

################################################################
# Missing ids

test design-review-case-passes {the made-up table holds every made-up id, O2 and L4 in one row} -body {
  list [review_check [case_file design_review_good.rst] [case_file design_review_ids.txt]] \
    [lmap row [vacap::review::rows [case_file design_review_good.rst]] {lindex $row 0}]
} -output "*4 rows, every id*" -match glob -result {{} {O1 O2 L4 V10}}

test design-review-case-missing-id {the made-up table without V10 fails naming V10} -body {
  review_check [case_file design_review_no_v10.rst] [case_file design_review_ids.txt]
} -returnCodes error -match glob -result "review-check: *design_review_no_v10.rst has no row for V10 (ids of *design_review_ids.txt)"

test design-review-row-removed {the review table without M2's row and with V8's id changed fails naming both} -body {
  set path [table_without row-removed M2]
  set text [string map [list "   * - V8\n" "   * - F99\n"] [vacap::read_text $path]]
  write_case [file dirname $path] design_review.rst $text
  review_check $path $ids_file
} -returnCodes error -match glob -result "review-check: *design-review-row-removed/design_review.rst has no row for M2, V8 (ids of */tests/fixtures/design_review_ids.txt)"

test design-review-id-in-text-only {an id named only in a cell's text, not in the id column, is missing} -body {
  set path [edited_table text-only "   * - V6\n" "   * - V99\n"]
  set text [vacap::read_text $path]
  set named [string map [list "The next release's locks stay out" "The next release's locks (V6) stay out"] $text]
  if { $named eq $text } {
    error "design-review-id-in-text-only: no text in the table to name V6 in"
  }
  write_case [file dirname $path] design_review.rst $named
  review_check $path $ids_file
} -returnCodes error -match glob -result "review-check: *has no row for V6 (ids of *"

################################################################
# Broken tables

test design-review-broken-table {a row short of a cell fails in docutils and in the id column's reader} -body {
  set path [case_file design_review_broken.rst]
  list [catch {vacap::review::docutils $path} docutils] [string match "*ERROR/3*row 3 does not contain the same number of items as row 1 (5 vs 6)*" $docutils] \
    [catch {vacap::review::rows $path} rows] $rows
} -match glob -result {1 1 1 {review: *design_review_broken.rst: line 19: 5 cells, not 6}}

test design-review-warning-fails {a docutils warning fails, though the table is whole} -body {
  set path [case_file design_review_warning.rst]
  list [catch {vacap::review::docutils $path} message] [string match "*WARNING/2*Title underline too short*" $message] \
    [llength [vacap::review::rows $path]]
} -result {1 1 4}

test design-review-info-passes {a message below warning (docutils info) passes} -body {
  vacap::review::docutils [case_file design_review_info.rst]
} -result {}

test design-review-severity-unknown {a severity off the scale fails, naming the line} -body {
  vacap::review::rows [edited_table severity "     - medium\n" "     - serious\n"]
} -returnCodes error -match glob -result "review: *design_review.rst: line *: severity 'serious' is not one of high, medium, low"

test design-review-id-twice {an id given two rows fails, naming both lines} -body {
  vacap::review::rows [edited_table twice "   * - O4\n" "   * - O3\n"]
} -returnCodes error -match glob -result "review: *design_review.rst: line *: id O3 has a row already, at line *"

test design-review-id-garbled {an id cell that is no id fails} -body {
  vacap::review::rows [edited_table garbled "   * - O4\n" "   * - O 4\n"]
} -returnCodes error -match glob -result "review: *design_review.rst: line *: 'O 4' is not an id or a list of ids"

test design-review-columns {a table whose columns differ from the review's fails} -body {
  vacap::review::rows [edited_table columns "     - covered by\n" "     - guarded by\n"]
} -returnCodes error -match glob -result "review: *: the list-table at line * has the columns id, failing case, severity, fix, guarded by, status, not id, failing case, severity, fix, covered by, status"

test design-review-scale {a severity scale that grades otherwise than high, medium, low fails} -body {
  vacap::review::rows [edited_table scale "   * - low\n     - Cost" "   * - minor\n     - Cost"]
} -returnCodes error -match glob -result "review: *: the severity scale at line * grades high, medium, minor, not high, medium, low"

test design-review-header-rows {a table without :header-rows: 1 fails} -body {
  vacap::review::rows [edited_table header-rows "   :header-rows: 1\n\n   * - id\n" "\n   * - id\n"]
} -returnCodes error -match glob -result "review: *: the list-table at line * does not have :header-rows: 1"

test design-review-unparsed-line {a line of a list-table that is neither row, cell nor text of a cell fails} -body {
  vacap::review::rows [edited_table unparsed "   * - O4\n" "   * - O4\n    stray\n"]
} -returnCodes error -match glob -result "review: *: line * of the list-table at line * is not parsed: stray"

test design-review-no-table {a file with no id table fails} -body {
  set dir [test_dir design-review-no-table]
  vacap::review::rows [write_case $dir empty.rst "Title\n=====\n\nNo table.\n"]
} -returnCodes error -match glob -result "review: *empty.rst: no list-table with an id column"

test design-review-no-file {a missing table or ids file fails} -body {
  set dir [test_dir design-review-no-file]
  list [catch {review_check [file join $dir none.rst] $ids_file} a] $a \
    [catch {review_check $table [file join $dir none.txt]} b] $b
} -match glob -result {1 {review: no such file */none.rst} 1 {vacap: no such file */none.txt}}

test design-review-ids-garbled {an ids file with a line that is no id, or with no id, fails} -body {
  set dir [test_dir design-review-ids-garbled]
  list [catch {vacap::review::fixture_ids [write_case $dir garbled.txt "# ids\nO1\nO2, L4\n"]} a] $a \
    [catch {vacap::review::fixture_ids [write_case $dir empty.txt "# ids\n"]} b] $b
} -match glob -result {1 {review: */garbled.txt: line 3 is not an id: O2, L4} 1 {review: */empty.txt: no id in it}}

################################################################
# Missing tools

test design-review-no-python {no python3 on PATH fails, never a silent pass} -setup {
  set path $::env(PATH)
  set ::env(PATH) [test_dir design-review-no-python]
  array unset ::auto_execs
} -body {
  vacap::review::docutils $table
} -cleanup {
  set ::env(PATH) $path
  array unset ::auto_execs
} -returnCodes error -match glob -result "review: python3 is not on PATH, so docutils cannot check *design_review.rst"

test design-review-no-docutils {a python3 without docutils fails} -setup {
  set dir [test_dir design-review-no-docutils]
  write_case $dir python3 "#!/bin/sh\necho \"ModuleNotFoundError: No module named 'docutils'\" >&2\nexit 1\n"
  file attributes [file join $dir python3] -permissions 0755
  set path $::env(PATH)
  set ::env(PATH) $dir:$path
  array unset ::auto_execs
} -body {
  vacap::review::docutils $table
} -cleanup {
  set ::env(PATH) $path
  array unset ::auto_execs
} -returnCodes error -match glob -result "review: docutils on *design_review.rst: ModuleNotFoundError: No module named 'docutils'"

################################################################
# The command that makes the copy of the ids

test design-review-ids-command {the command writes the title line and each id once, in order} -body {
  set dir [test_dir design-review-ids-command]
  set out [file join $dir ids.txt]
  exec [fixture_file design_review_ids.sh] [case_file design_review_plan.md] $out
  split [string trim [vacap::read_text $out]] \n
} -result {{# Made by tests/fixtures/design_review_ids.sh from "vacap: design review of the plan". Do not edit: run the command again.} O1 O2 L4 V10}

test design-review-ids-command-garbled {a row whose first cell is no id fails, and writes nothing} -body {
  set dir [test_dir design-review-ids-command-garbled]
  set out [file join $dir ids.txt]
  list [catch {exec [fixture_file design_review_ids.sh] [case_file design_review_plan_garbled.md] $out} message] \
    [regsub {^.*/tests/cases/} $message {}] [file exists $out] [file exists $out.tmp]
} -result {1 {design_review_plan_garbled.md: line 9: first cell is not an id: L-4} 0 0}

test design-review-ids-command-title {a file without the review's title fails} -body {
  set dir [test_dir design-review-ids-command-title]
  set review [write_case $dir review.md "# vacap: architecture\n\n| id | case |\n|---|---|\n| O1 | a case |\n"]
  list [catch {exec [fixture_file design_review_ids.sh] $review [file join $dir ids.txt]} message] \
    [regsub {^.*/build/tests/} $message {}] [file exists [file join $dir ids.txt]]
} -result {1 {design-review-ids-command-title/review.md: line 1 is not the title # vacap: design review of the plan} 0}

cleanupTests
