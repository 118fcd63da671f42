# Flip-fanout search of vacap study

# vacap study fills in PROCS, LIBRARIES, GROW_DESIGN, INPUT_TRANSITION,
# FANOUT_LIMIT and SEARCHES, and runs this script in OpenSTA once with the
# kit's cells as loads and once with vacap's prefixed copies. Each search
# is {driver inputs output load pin}: the kit's driver, every input tied
# to the port, grows one net a load at a time until report_check_types
# finds a max_capacitance or max_slew violation on it. Every line that
# vacap reads starts with "vacap: " or belongs to the report below it.

foreach library LIBRARIES {
  read_liberty $library
}
read_verilog GROW_DESIGN
link_design study_grow
set_input_transition INPUT_TRANSITION [get_ports in]

# Read the procs that both scripts share
source PROCS

proc net_checks { net } {
  return [captured report_check_types -max_capacitance -max_slew -digits 6 -net $net -verbose]
}

proc add_instance { name lib_cell } {
  if { [make_instance $name $lib_cell] eq "0" } {
    error "make_instance $name $lib_cell failed"
  }
}

proc add_pin { net pin } {
  if { ![connect_pin $net $pin] } {
    error "connect_pin $net $pin failed"
  }
}

# Each step reads the net's -verbose report. In OpenSTA 3.1.0 -violators
# left out a max_capacitance slack of -0.000776 pF (it listed -0.001276 pF),
# max_capacitance_violation_count read 0 at a slack of -0.000617 pF (kit
# inv_1 driving 63 kit mux4_2 A0), and after delete_instance of a load the
# driver's slew was not computed again. So no load is taken off a net.
set index 0
foreach search SEARCHES {
  lassign $search driver inputs output load pin
  incr index
  puts "vacap: search $index $driver $load $pin"
  set net net_$index
  add_instance driver_$index $driver
  make_net $net
  foreach input $inputs {
    add_pin in driver_$index/$input
  }
  add_pin $net driver_$index/$output

  # Add a load at a time
  set fanout 0
  set failed 0
  set report ""
  while { !$failed && $fanout < FANOUT_LIMIT } {
    add_instance load_${index}_$fanout $load
    add_pin $net load_${index}_$fanout/$pin
    incr fanout
    set meeting $report
    set report [net_checks $net]
    set failed [string match {*(VIOLATED)*} $report]
  }

  # Report the first failing and the last meeting fanout
  if { !$failed } {
    puts "vacap: limit reached $fanout"
  } else {
    puts "vacap: first failing $fanout"
    puts "vacap: checks $fanout"
    puts -nonewline $report
    puts "vacap: net $fanout"
    puts -nonewline [captured report_net -digits 9 $net]
    if { $fanout > 1 } {
      puts "vacap: checks [expr {$fanout - 1}]"
      puts -nonewline $meeting
    }
  }

  # Clear the net for the next search
  foreach instance [get_cells load_${index}_*] {
    delete_instance $instance
  }
  delete_instance driver_$index
  delete_net $net
}
puts "vacap: done"
