# The log reader: a missing, a garbled and a NOT_MEASURED line each stay
# NOT_MEASURED or fail; never zero.
source [file join [file dirname [info script]] common.tcl]

test log-value {a number is read as printed} -body {
  set log [vacap::ngspice_log::parse "junk\nvacap: cap/A/rise/B:1 = 2.20984E-15\n"]
  vacap::ngspice_log::value $log cap/A/rise/B:1
} -result 2.20984E-15

test log-missing-key {a key that is not in the log reads NOT_MEASURED, never 0} -body {
  set log [vacap::ngspice_log::parse "vacap: cap/A/rise/B:1 = 2.2e-15\n"]
  vacap::ngspice_log::value $log cap/A/fall/B:1
} -result NOT_MEASURED

test log-not-measured {a NOT_MEASURED line stays NOT_MEASURED} -body {
  set log [vacap::ngspice_log::parse "vacap: delay/A/Y/x = NOT_MEASURED\n"]
  vacap::ngspice_log::value $log delay/A/Y/x
} -result NOT_MEASURED

test log-empty-value {a line whose value ngspice left empty fails} -body {
  vacap::ngspice_log::parse "vacap: cap/A/rise/B:1 = \n"
} -returnCodes error -result {ngspice_log: log: line 1 does not parse: vacap: cap/A/rise/B:1 = }

test log-garbled-value {a value that is no number fails with its line} -body {
  vacap::ngspice_log::parse "\nvacap: cap/A/rise/B:1 = 2.2e-15x\n"
} -returnCodes error -result {ngspice_log: log: line 2: cap/A/rise/B:1 has no number: 2.2e-15x}

test log-twice {a key given twice with two values fails} -body {
  vacap::ngspice_log::parse "vacap: k = 1\nvacap: k = 2\n"
} -returnCodes error -result {ngspice_log: log: line 2: k given twice (1 and 2)}

test log-missing-file {a missing log fails} -body {
  vacap::ngspice_log::read /nonexistent/vacap.log
} -returnCodes error -result {vacap: no such file /nonexistent/vacap.log}

cleanupTests
