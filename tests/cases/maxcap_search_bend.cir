* The max_capacitance search on a circuit whose transition bends with the
* load: the pulse source sets a control current, and the load is charged by
* that current decaying with a time constant of 2 ns after TD (20 ps). The
* node then reaches Q / C with Q = 100 uA x 2 ns = 200 fC, and its VT1-to-VT2
* time is 2 ns x ln((1 - C VT1 / Q) / (1 - C VT2 / Q)), which grows faster
* than the load. Loads at or above Q / VT2 (133 fF) never reach VT2.
isrc 0 ctl pulse(0 0 0 1p 1p 1 2)
rctl ctl 0 1
bsrc 0 out i = v(ctl) * exp(-(time - 2e-11) / 2e-9)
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
