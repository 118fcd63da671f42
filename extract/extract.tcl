# extract/extract.tcl: Magic 8.3 extraction of one kit cell, resistance and
# capacitance, flat, into one SPICE subcircuit in the kit's port order
# (vacap: architecture, section 2, "extracted netlists").
#
# Sourced by the driver that `vacap extract` writes (lib/vacap/netlist.tcl),
# in a folder of the cell's own, under the kit's sky130A.magicrc. The driver
# sets:
#   cell      the cell's full name, e.g. sky130_fd_sc_hd__nand2_1
#   mag       the kit's .mag view of the cell (libs.ref/sky130_fd_sc_hd/mag)
#   out       the netlist Magic writes, in this folder
#
# Ports keep the order of the .mag's `port` indices, which is the kit's
# SPICE order; vacap extract compares them with the kit's subcircuit.

# Fixed seed: the kit's magicrc seeds Magic at random.
random seed 1

load $mag
select top cell

# Devices and their parasitic capacitance, every capacitor kept (no
# threshold), into .ext files in this folder.
extract path .
extract do local
extract all

# Resistance: extresist on the extracted nodes, written back as .res.ext.
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all

# One flat subcircuit for ngspice, with the resistors and every capacitor.
ext2spice lvs
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o $out

puts "vacap extract: $cell written to $out"
