# Record file tests
source [file join [file dirname [info script]] common.tcl]

# Read a record; returns its dict or its message with the path written FILE
proc read_or_message { path } {
  if { [catch {vacap::read_record $path} result] } {
    return [string map [list $path FILE] $result]
  }
  return $result
}

# Write a record under build/tests/NAME and read it back
proc read_written { name text } {
  return [read_or_message [write_case [test_dir $name] record.tcl $text]]
}

puts "record.test: good records"

test record-good {a good record reads back, pins spanning lines with a blank line kept} -body {
  set record [vacap::read_record [case_file record_good.tcl]]
  list [dict keys $record] [dict get $record corner name] [dict get $record kind] \
    [dict get $record pins B fall_capacitance] [dict get $record problems] \
    [string match "\n*\n\n*\n" [dict get $record pins]]
} -result {{cell corner kind pins problems} tt_025C_1v80 plain NOT_MEASURED {} 1}

test record-good-round-trip {record_text of the good record gives the case file again} -body {
  set path [case_file record_good.tcl]
  set title [string range [lindex [split [vacap::read_text $path] \n] 0] 2 end]
  expr {[vacap::record_text $title [vacap::read_record $path]] eq [vacap::read_text $path]}
} -result 1

test record-round-trip-hazards {values holding braces, newlines, blank lines and # lines read back equal} -body {
  set record [dict create #key one "two words" "a \{ b" nested "\n  x {1 2}\n\n# not a comment\n  y {}\n" \
                empty {} close "\}\n"]
  set path [write_case [test_dir record-hazards] record.tcl [vacap::record_text "hazards\nof quoting" $record]]
  set back [vacap::read_record $path]
  list [expr {$back eq $record}] [string equal [dict keys $back] [dict keys $record]]
} -result {1 1}

test record-one-line {a record of one line holds one key and its value: 4 elements fail, as the old one-line form of meas.tcl does} -body {
  list [read_written record-one-line-2 "# one line\ncell made_up_2\n"] \
    [read_written record-one-line-4 "# one line\ncell made_up_2 kind plain\n"]
} -result {{cell made_up_2} {FILE:2: 4 elements, not a key and its value}}

puts "record.test: garbled records"

test record-no-value {a key with no value fails with the file and its line} -body {
  vacap::read_record [case_file record_no_value.tcl]
} -returnCodes error -result "[case_file record_no_value.tcl]:4: key kind has no value"

test record-open-brace {an open brace never closed fails with the line where its entry starts} -body {
  vacap::read_record [case_file record_open_brace.tcl]
} -returnCodes error -result "[case_file record_open_brace.tcl]:4: unbalanced open brace, the entry runs to the end of the file"

test record-stray-brace {a stray close brace fails with its line} -body {
  vacap::read_record [case_file record_stray_brace.tcl]
} -returnCodes error -result "[case_file record_stray_brace.tcl]:4: stray close brace"

test record-twice {a key given twice fails with the second line} -body {
  vacap::read_record [case_file record_twice.tcl]
} -returnCodes error -result "[case_file record_twice.tcl]:6: key kind given twice, first on line 3"

test record-missing {a missing file fails, naming it} -body {
  vacap::read_record [file join [test_dir record-missing] record.tcl]
} -returnCodes error -match glob -result "*/build/tests/record-missing/record.tcl: no such file"

test record-empty {a record of comments only fails, naming the file} -body {
  vacap::read_record [case_file record_empty.tcl]
} -returnCodes error -result "[case_file record_empty.tcl]: empty record, no key in it"

test record-bad-entries {more entries that fail: 3 elements, a braced word with a tail, an open quote, a stray brace after the first line, a key on two lines, 4 elements beside another entry} -body {
  list [read_written record-three "# three\ncell made_up_2\nkind plain extracted\n"] \
    [read_written record-word "# word\ncell {made_up}_2\n"] \
    [read_written record-quote "# quote\ncell made_up_2\nkind \"plain\n"] \
    [read_written record-later "# later\npins \{\n  A \{\}\n\}\}\n"] \
    [read_written record-twice-lines "# twice\ncell made_up_2\ncell made_up_1\n"] \
    [read_written record-two-entries "# two\ncell made_up_2 kind plain\nproblems {}\n"]
} -result {{FILE:3: 3 elements, not a key and its value} {FILE:2: not a Tcl list (list element in braces followed by "_2" instead of space)} {FILE:3: open quote or bracket, the entry runs to the end of the file} {FILE:4: stray close brace} {FILE:3: key cell given twice, first on line 2} {FILE:2: 4 elements, not a key and its value}}

puts "record.test: readers of meas.tcl"

set no_value_message "[case_file record_no_value.tcl]:4: key kind has no value"

test record-read-meas {read_meas fails as read_record does} -body {
  vacap::liberty_write::read_meas [case_file record_no_value.tcl]
} -returnCodes error -result $no_value_message

test record-findings {vacap findings stops with the file and line} -body {
  vacap::cmd_findings -out [file join [test_dir record-findings] findings.csv] [case_file record_no_value.tcl]
} -returnCodes error -result $no_value_message

test record-readback {vacap readback stops with the file and line of the run's meas.tcl} -body {
  set runs [file join [test_dir record-readback] runs]
  set dir [file join $runs plain tt_025C_1v80 nand3_1]
  file mkdir $dir
  file copy [case_file record_no_value.tcl] [file join $dir meas.tcl]
  set lib [case_file readback_nand3.lib]
  list [catch {vacap::cmd_readback $lib -runs $runs} message] $message
} -result [list 1 "readback: [case_file readback_nand3.lib] fails. 1 checks can't run:\
  [file join $::root build tests record-readback runs plain tt_025C_1v80 nand3_1 meas.tcl]:4: key kind has no value"]

cleanupTests
