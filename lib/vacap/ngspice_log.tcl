# The reader of a run's measurements: the `vacap: KEY = VALUE` lines that
# the deck writes to vacap.log. Nothing else counts.
#
# A value is a number or NOT_MEASURED. A line that starts with "vacap:" but
# does not parse, a value that is neither, or a key given twice with two
# values fails the read with the line's number. A key that is missing reads
# NOT_MEASURED: never zero, never a default.

namespace eval vacap::ngspice_log {}

proc vacap::ngspice_log::parse { text {source "log"} } {
  set log [dict create]
  set lineno 0
  foreach line [split $text \n] {
    incr lineno
    set line [string trimright $line \r]
    if { ![string match "vacap:*" $line] } {
      continue
    }
    if { ![regexp {^vacap: (\S+) = (\S+)$} $line -> key value] } {
      error "ngspice_log: $source: line $lineno does not parse: $line"
    }
    if { $value ne "NOT_MEASURED" && ![string is double -strict $value] } {
      error "ngspice_log: $source: line $lineno: $key has no number: $value"
    }
    if { [dict exists $log $key] && [dict get $log $key] ne $value } {
      error "ngspice_log: $source: line $lineno: $key given twice ([dict get $log $key] and $value)"
    }
    dict set log $key $value
  }
  return $log
}

proc vacap::ngspice_log::read { path } {
  return [parse [vacap::read_text $path] $path]
}

# The value of key, or NOT_MEASURED where it is missing.
proc vacap::ngspice_log::value { log key } {
  if { [dict exists $log $key] } {
    return [dict get $log $key]
  }
  return NOT_MEASURED
}

proc vacap::ngspice_log::measured { value } {
  return [expr {$value ne "NOT_MEASURED"}]
}
