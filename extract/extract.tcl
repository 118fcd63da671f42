# Magic R and C extraction of one cell
#
# Sourced by the driver that `vacap extract` writes, in a folder of the
# cell's own, under the kit's sky130A.magicrc, with cell, mag and out set.
# Ports keep the order of the .mag's port indices, which is the kit's SPICE
# order. extresist spreads each coupling over the pieces of both its nets
# as capacitance to the substrate, and ext2spice still writes the coupling
# between the nets, so vacap extract drops that second copy afterwards. A
# net that extresist kills loses its own capacitance to the substrate with
# its node, and vacap extract puts that back on the net's pieces.

# Seed Magic, because the kit's magicrc seeds it at random
random seed 1

load $mag
select top cell

# Extract devices and every parasitic capacitor, with no threshold
extract path .
extract do local
extract all

# Extract resistance into .res.ext
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all

# Write one flat subcircuit with the resistors and capacitors
ext2spice lvs
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o $out

puts "vacap extract: $cell written to $out"
