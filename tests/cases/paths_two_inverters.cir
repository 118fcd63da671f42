* Two inverters, a falling 0.1 ns ramp at a, 5 fF at y, u3 loading n1
* The test fills in MODELS and NETLIST.

.lib "MODELS" tt
.include "NETLIST"
.option scale=1e-6
.option method=gear trtol=0.15 reltol=1e-4
.temp 25

vdd vdd 0 1.8
* 20 to 80 % in 0.1 ns: 0 to 100 % in 0.1 / 0.6 ns, from 20 ps
va a 0 pwl(0 1.8 20p 1.8 186.6667p 0)
xu1 a 0 0 vdd vdd n1 sky130_fd_sc_hd__inv_1
xu2 n1 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
xu3 n1 0 0 vdd vdd z sky130_fd_sc_hd__inv_1
cy y 0 5f

.control
set num_threads=1
tran 1p 1n 0 1p
meas tran ta when v(a)=0.9 fall=1
meas tran ty when v(y)=0.9 fall=1
let arrival = ty - ta
echo "vacap: hand/arrival = $&arrival" >> vacap.log
quit
.endc
.end
