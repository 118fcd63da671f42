* vacap: TITLE
* Written by vacap paths (lib/vacap/paths.tcl) from templates/path.cir.

.lib "MODELS" SECTION
NETLISTS
.option scale=1e-6
.option method=gear trtol=0.15 reltol=1e-4
.temp TEMP

* Supplies and the ramp at each path's start
vpwr vpwr 0 VDD
SOURCE

* The paths' cells, side inputs at their levels
STAGES

* Every other pin on the paths' nets, and each endpoint's load
LOADS

.control
* Every figure is a `vacap: KEY = VALUE` line in vacap.log.
set num_threads=1
save SAVES
tran TSTEP TSTOP 0 TMAX
CROSSINGS
echo "vacap: deck/paths = PATHS" >> vacap.log
quit
.endc
.end
