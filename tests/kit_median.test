# Kit medians by cell
source [file join [file dirname [info script]] common.tcl]

# Hand values: cell_a +10, -5, +25 %; cell_b -50, +100 %.
test kit-median-hand {per cell and overall, against a hand calculation: odd and even counts} -body {
  vacap::report::kit_median_rows [case_file reference_hand.csv]
} -result {{cell_a 3 10.000 +10.000} {cell_b 2 75.000 +25.000} {all 5 25.000 +10.000}}

test kit-median-order {the median does not depend on the rows' order} -body {
  list [vacap::histogram::median {3 1 2}] [vacap::histogram::median {2 3 1}] \
    [vacap::histogram::median {4 1}] [vacap::histogram::median {1 4}]
} -result {2 2 2.5 2.5}

test kit-median-garbled {a value that is not a number fails with its line} -body {
  vacap::report::kit_median_rows [case_file reference_garbled.csv]
} -returnCodes error -result "kit-medians: [case_file reference_garbled.csv]: line 3: own_ps NaNps and kit_ps 100 are not two numbers with kit_ps other than 0"

test kit-median-kit-zero {a kit value of 0 fails} -body {
  vacap::report::kit_median_rows [case_file reference_kit_zero.csv]
} -returnCodes error -match glob -result "*line 2: own_ps 110 and kit_ps 0 are not two numbers*"

# Hand values: own -12 ps against kit -10 ps is 2 ps faster than the kit,
# -20 % of |kit|; own 9 ps against kit 10 ps is -10 %.
test kit-median-negative-kit {a negative kit delay: the error is over |kit|, with its sign} -body {
  vacap::report::kit_median_rows [case_file reference_negative.csv]
} -result {{cell_a 2 15.000 -15.000} {all 2 15.000 -15.000}}

test kit-median-no-column {a CSV without kit_ps fails} -body {
  vacap::report::kit_median_rows [case_file reference_no_kit.csv]
} -returnCodes error -result "kit-medians: [case_file reference_no_kit.csv]: line 1: no column kit_ps"

test kit-median-missing {a missing file fails} -body {
  vacap::report::kit_median_rows /nonexistent/reference.nokit.csv
} -returnCodes error -result {vacap: no such file /nonexistent/reference.nokit.csv}

cleanupTests
