# OpenSTA script of vacap paths

# Read the library alone and link the mapped design
read_liberty LIB
read_verilog NETLIST
link_design TOP

# Drive every input and load every output
set_input_transition TRANSITION [all_inputs]
set_load LOAD [all_outputs]

# Report the longest path to each of the latest endpoints
report_checks -unconstrained -path_delay max -group_path_count COUNT -endpoint_path_count 1 \
  -format full -fields {input_pins slew cap fanout} -digits 6
