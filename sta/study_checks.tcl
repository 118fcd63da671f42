# Check runs of vacap study

# vacap study fills in PROCS, LIBRARIES, NETLIST, TOP, INPUT_TRANSITION,
# LOAD_LIBRARY and LOAD_PREFIX, and runs this script in OpenSTA on the
# netlist that Yosys wrote from the design of rungs: once as it is, the
# kit's cells as loads (LOAD_LIBRARY empty), and once with every load
# instance replaced by vacap's prefixed copy of its cell. The drivers are
# the kit's in both. Every line that vacap reads starts with "vacap: " or
# belongs to the report below it.

foreach library LIBRARIES {
  read_liberty $library
}
read_verilog NETLIST
link_design TOP
set_input_transition INPUT_TRANSITION [get_ports in]

# Read the procs that both scripts share
source PROCS

# Replace the loads before any report, so that nothing is computed with
# the kit's loads first: OpenSTA 3.1.0 kept a driver's slew after
# delete_instance of one of its loads.
set replaced 0
if { "LOAD_LIBRARY" ne "" } {
  foreach instance [get_cells load_*] {
    set lib_cell LOAD_LIBRARY/LOAD_PREFIX[get_property $instance ref_name]
    if { ![replace_cell $instance $lib_cell] } {
      error "replace_cell [get_full_name $instance] $lib_cell failed"
    }
    incr replaced
  }
}
puts "vacap: replaced $replaced"

# List every pin's checks, then report each rung. -violators is not used
# because OpenSTA 3.1.0 left out of it a max_capacitance slack of
# -0.000776 pF, and a rung at its first failing fanout can lie that close.
set count [expr {[llength [get_pins */*]] + 1}]
puts "vacap: all checks $count"
puts -nonewline [captured report_check_types -max_capacitance -max_slew -max_count $count -digits 6]
set nets {}
foreach net [get_nets rung_*] {
  lappend nets [get_full_name $net]
}
foreach net [lsort -dictionary $nets] {
  puts "vacap: rung $net"
  puts "vacap: checks"
  puts -nonewline [captured report_check_types -max_capacitance -max_slew -digits 6 -net $net -verbose]
  puts "vacap: net"
  puts -nonewline [captured report_net -digits 9 $net]
}
puts "vacap: done"
