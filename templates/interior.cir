* vacap: TITLE
* Written by vacap screen-interior (lib/vacap/screen_interior.tcl) from templates/interior.cir.

.lib "MODELS" SECTION
.include "NETLIST"
* The circuit and options of the tables run (templates/char.cir with no
* reference driver), so that a point run here matches the same point there.
.option scale=1e-6
OPTIONS
.temp TEMP

SUPPLIES
INPUTS
XDUT PORTS CELL
LOADS
HOLDS

.control
set num_threads=1
SAVES
let vc_ntran = 0

* Grid point of the self-check
SELF_CHECK

* Every side state at every centre
CENTRES

echo "vacap: transients = $&vc_ntran" >> vacap.log
quit
.endc
.end
