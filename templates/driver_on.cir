* The driver-on twin of KEY: side state ON_STATE turns the driver on; the
* same ramp and hold. Only the holding source's current is printed: the
* driver-off proof's bound must lie below it.
SIDES
HOLDS
alter @SRC[pulse] = [ V1 V2 TD RAMP RAMP 1 2 ]
alter CLOAD = LOAD
tran TSTEP TSTOP
let const.vc_ntran = const.vc_ntran + 1
CURRENTS
destroy all
