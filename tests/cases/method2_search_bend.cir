* The second method's ramp search on a circuit whose edge bends with the
* ramp: the pin lies behind 1 kohm and 50 fF, so a fast ramp gives the
* RC's own 20 to 80 % time (69 ps) and a slow one 0.6 of the ramp.
vdrv drv_in 0 pulse(0 1 2e-11 1e-11 1e-11 1 2)
rout drv_in out 1000
cout out 0 5e-14
.option method=gear trtol=0.15 reltol=1e-4

.control
set num_threads=1
let vc_ntran = 0
let vc_m2tran = 0
* Vectors of the const plot, as the deck's char.cir declares them
let vc_found = 0
let vc_nstep = 0
let vc_lo = 0
let vc_hi = 0
let vc_r = 0
let vc_sl = 0
let vc_dl = 0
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
MATCH
quit
.endc
.end
