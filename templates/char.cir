* vacap: TITLE
* Written by vacap deck (lib/vacap/deck.tcl) from templates/char.cir.

.lib "MODELS" SECTION
.include "NETLIST"
DRIVER_NETLIST
.option scale=1e-6
* Gear integration with a tight truncation error: against a 0.05 ps step,
* ngspice's defaults missed a 25 ps output transition by up to 19 %
* (reports/run-first-cells.md, transient accuracy).
OPTIONS
.temp TEMP
* The figures of the corner proof, as ngspice evaluates them from the
* loaded section.
CSPARAMS

SUPPLIES
* In a capacitance run each input pin is reached from its source through a
* switch, so that the reference driver inv_1 can drive it instead.
INPUTS
XDUT PORTS CELL
LOADS
HOLDS
DRIVERS

.control
* Every figure is a `vacap: KEY = VALUE` line in vacap.log. A tables run
* sources each stage that `vacap plan` writes from the measurements so far,
* a capacitance run each stage of the second method that `vacap loadmatch`
* writes.
set num_threads=1
PROOF_FIGURES
SAVES
let vc_ntran = 0
* Vectors that live through `destroy all` (the const plot): the runs'
* tstop and their retries.
let vc_tstop = 0
let vc_pin_tstop = 0
let vc_try = 0
let vc_done = 0
let vc_settled = 0
let vc_m2tran = 0
let vc_pick = 0
let vc_found = 0
let vc_nstep = 0
let vc_lo = 0
let vc_hi = 0
let vc_r = 0
let vc_sl = 0
let vc_stuck = 0
let vc_f = 0
let vc_next = 0
let vc_f_lo = 0
let vc_has_lo = 0
let vc_f_hi = 0
let vc_has_hi = 0
let vc_prev = 0
let vc_f_prev = 0
let vc_has_prev = 0
let vc_last = 0
let vc_aim = 0
let vc_dl = 0
let vc_nd = -1e30
let vc_nt = -1e30
CAPACITANCE
MAXCAP
STAGES
METHOD2
echo "vacap: transients = $&vc_ntran" >> vacap.log
quit
.endc
.end
