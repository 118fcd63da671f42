* The max_capacitance search on a circuit known by hand: an ideal current
* source charges the load capacitor, so once the current's own ramp has
* ended the node rises at I / C and its VT1-to-VT2 time is C (VT2 - VT1) / I.
* The resistor only gives the node a DC path; its time constant is seconds.
isrc 0 out pulse(0 0 0 1p 1p 1 2)
cload out 0 1e-14
rleak out 0 1e15
.option method=gear trtol=0.15 reltol=1e-4

.control
set num_threads=1
let vc_ntran = 0
MAXCAP
quit
.endc
.end
