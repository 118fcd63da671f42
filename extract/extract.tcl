# Magic R and C extraction of one cell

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
# extresist has already spread each coupling over the pieces of both its
# nets, and ext2spice writes it between the nets too, so vacap extract drops
# that second copy and puts back the capacitance of each net extresist kills.
ext2spice lvs
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o $out

puts "vacap extract: $cell written to $out"
