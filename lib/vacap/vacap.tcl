# vacap

package require Tcl 8.6

namespace eval vacap {
  variable lib_dir [file dirname [file normalize [info script]]]
  variable root [file dirname [file dirname $lib_dir]]
  variable cmd_args [dict create]
}

################################################################
# Command registry and argument parsing (after OpenSTA's Tcl layer).

proc vacap::define_cmd_args { cmd usage } {
  variable cmd_args
  dict set cmd_args $cmd $usage
}

proc vacap::cmd_usage { cmd } {
  variable cmd_args
  return "usage: vacap $cmd [dict get $cmd_args $cmd]"
}

# Keyword arguments: keys take a value, flags do not. What is left in
# args_var is the positional arguments. An unknown -key is an error.
proc vacap::parse_key_args { cmd args_var keys_var keys {flags_var ""} {flags {}} } {
  upvar 1 $args_var args
  upvar 1 $keys_var key_values
  if { $flags_var ne "" } {
    upvar 1 $flags_var flag_present
  }
  set key_values [dict create]
  set flag_present [dict create]
  set rest {}
  while { [llength $args] > 0 } {
    set arg [lindex $args 0]
    if { [lsearch -exact $keys $arg] >= 0 } {
      if { [llength $args] < 2 } {
        error "$cmd: $arg needs a value"
      }
      dict set key_values $arg [lindex $args 1]
      set args [lrange $args 2 end]
    } elseif { [lsearch -exact $flags $arg] >= 0 } {
      dict set flag_present $arg 1
      set args [lrange $args 1 end]
    } elseif { [string match -* $arg] && ![string is double -strict $arg] } {
      error "$cmd: unknown option $arg"
    } else {
      lappend rest $arg
      set args [lrange $args 1 end]
    }
  }
  set args $rest
}

proc vacap::check_argc { cmd args_list min max } {
  set n [llength $args_list]
  if { $n < $min || ($max >= 0 && $n > $max) } {
    error [cmd_usage $cmd]
  }
}

################################################################
# Small shared helpers.

proc vacap::read_text { path } {
  if { ![file readable $path] } {
    error "vacap: no such file $path"
  }
  set f [open $path r]
  if { [string match *.gz $path] } {
    zlib push gunzip $f
  }
  set text [read $f]
  close $f
  return $text
}

# Write through a temporary file, so that make never sees half a target.
proc vacap::write_text { path text } {
  file mkdir [file dirname $path]
  set tmp $path.tmp[pid]
  set f [open $tmp w]
  puts -nonewline $f $text
  close $f
  file rename -force $tmp $path
}

# Run ngspice on deck in dir under GNU time (time_command), which writes
# the run's CPU seconds and memory to cpu.txt there; ngspice's output goes
# to ngspice.log. Returns the CPU seconds.
proc vacap::timed_ngspice { dir deck ngspice time_command } {
  if { ![file executable $time_command] } {
    error "GNU time ($time_command) is missing, so the run's CPU cannot be written"
  }
  set here [pwd]
  cd $dir
  set status [catch {exec $time_command -f {%U %S %M} -o cpu.txt {*}$ngspice -b $deck > ngspice.log 2>@1} message]
  cd $here
  if { $status } {
    error "ngspice failed on [file join $dir $deck]: $message"
  }

  # Read the CPU seconds back
  set cpu [file join $dir cpu.txt]
  lassign [read_text $cpu] user system
  if { ![string is double -strict $user] || ![string is double -strict $system] } {
    error "$cpu holds no CPU times"
  }
  return [expr {$user + $system}]
}

# Write a record: a title comment, then one key and value a line
proc vacap::record_text { title record } {
  set lines {}
  foreach line [split $title \n] {
    lappend lines "# $line"
  }
  dict for {key value} $record {
    lappend lines [list $key $value]
  }
  return "[join $lines \n]\n"
}

# Read a record file into a dict
proc vacap::read_record { path } {
  if { ![file isfile $path] || [catch {read_text $path} text] } {
    error "$path: no such file"
  }
  set entries [record_entries $path $text]
  if { [llength $entries] == 0 } {
    error "$path: empty record, no key in it"
  }

  # Check each entry and its key
  set record [dict create]
  set key_lines [dict create]
  foreach {start entry} $entries {
    if { [catch {llength $entry} count] } {
      error "$path:$start: not a Tcl list ($count)"
    }
    if { $count == 1 } {
      error "$path:$start: key [lindex $entry 0] has no value"
    }
    if { $count != 2 } {
      error "$path:$start: $count elements, not a key and its value"
    }
    lassign $entry key value
    if { [dict exists $key_lines $key] } {
      error "$path:$start: key $key given twice, first on line [dict get $key_lines $key]"
    }
    dict set key_lines $key $start
    dict set record $key $value
  }
  return $record
}

# Split record text into entries, a list of {line text ...}
proc vacap::record_entries { path text } {
  set entries {}
  set entry ""
  set number 0
  foreach line [split $text \n] {
    incr number

    # Skip comments and blank lines between entries
    if { $entry eq "" } {
      if { [regexp {^\s*(#|$)} $line] } {
        continue
      }
      set start $number
      set depth 0
      set entry $line
    } else {
      append entry \n $line
    }

    # Count braces outside backslash escapes. A close brace too many passes
    # info complete and can still make a list, so it is caught here. Double
    # quotes are not honoured, because Tcl never quotes a list element with
    # them.
    foreach brace [regexp -all -inline {[{}]} [regsub -all {\\.} $line ""]] {
      incr depth [expr {$brace eq "\{" ? 1 : -1}]
      if { $depth < 0 } {
        error "$path:$number: stray close brace"
      }
    }

    if { [info complete $entry] } {
      lappend entries $start $entry
      set entry ""
    }
  }

  # Name where an unclosed entry starts
  if { $entry ne "" } {
    if { $depth > 0 } {
      error "$path:$start: unbalanced open brace, the entry runs to the end of the file"
    }
    error "$path:$start: open quote or bracket, the entry runs to the end of the file"
  }
  return $entries
}

# Numbers in keys and indices: six significant digits, one spelling.
proc vacap::fmt { x } {
  return [format %.6g $x]
}

proc vacap::main { argv } {
  variable cmd_args
  if { [llength $argv] == 0 || [lindex $argv 0] in {help -h --help} } {
    puts "vacap: input-pin capacitance of sky130_fd_sc_hd against ngspice"
    foreach cmd [lsort [dict keys $cmd_args]] {
      puts "  [cmd_usage $cmd]"
    }
    return 0
  }
  set cmd [lindex $argv 0]
  if { ![dict exists $cmd_args $cmd] } {
    puts stderr "vacap: unknown command $cmd (vacap help lists them)"
    return 2
  }
  if { [catch {cmd_[string map {- _} $cmd] {*}[lrange $argv 1 end]} result opts] } {
    puts stderr $result
    return 1
  }
  return 0
}

foreach part {
  config liberty_read func arcs netlist interp grid deck ngspice_log
  liberty_write maxcap_check pending report corner_proof findings histogram
  driver_off map miller loadmatch readback gather compare screen_interior
  paths study review predict accuracy
} {
  source [file join $vacap::lib_dir $part.tcl]
}
unset part

package provide vacap 0.1
