* Capacitance of PIN, side state STATE, EDGE edge (method 1): the charge
* from the ideal ramp between its FIRST and SECOND crossings, over the
* swing between them.
SIDES
HOLDS
alter @SRC[pulse] = [ V1 V2 TD RAMP RAMP 1 2 ]
alter CLOAD = LOAD
tran TSTEP TSTOP
let const.vc_ntran = const.vc_ntran + 1
let vc_t_first = -1e30
let vc_t_second = -1e30
let vc_q = 1e30
meas tran vc_t_first when v(NODE)=VFIRST EDGE=1
meas tran vc_t_second when v(NODE)=VSECOND EDGE=1
if (vc_t_first > -1e29) & (vc_t_second > -1e29)
  meas tran vc_q integ i(SRC) from=$&vc_t_first to=$&vc_t_second
end
if abs(vc_q) < 1e29
  let vc_c = abs(vc_q) / SWING
  echo "vacap: KEY = $&vc_c" >> vacap.log
else
  echo "vacap: KEY = NOT_MEASURED" >> vacap.log
end
PROOF
destroy all
