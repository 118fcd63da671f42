*ng_script
* One point of table ID (three_state_disable), side state STATE

* Hold the output by an ideal source at VHOLD V, its delay threshold of the
* OUTEDGE edge, while the input's EDGE edge turns it off from its OUTLEVEL
* level (Liberty's 0 to Z is the rise table). The source, not the load,
* sets the output, so the table has no load axis. The load is set to the
* smallest load index all the same, because a load left by the point
* before shifted the delay (up to 0.42 ps on ebufn_8 TE_B at
* tt_025C_1v80).
SIDES
alter CLOAD = LOAD_MIN
alter @HOLDSRC[pulse] = [ VHOLD VHOLD 0 1p 1p 1 2 ]
alter @HOLDCTL[pulse] = [ 1 1 0 1p 1p 1 2 ]

* Run until the source's current has fallen, doubling tstop (at most
* RETRIES runs, by count), from the slew index $sl (ns) that the stage
* sets. The delay runs from the input's threshold crossing to the instant
* the current has fallen to half its value at the start, when the driver
* was on; the transition from SHARE1 of that value to SHARE2, the output
* edge's slew thresholds (the written transition is this over the derate).
let vc_ramp = $sl * RAMP_PER_NS
let vc_tstop = TD + vc_ramp + SETTLE_S
let vc_dd = 0
let vc_tt = 0
let vc_on = 0
let vc_try = 0
while vc_try < RETRIES
  let vc_tstep = vc_tstop / STEPS
  alter @SRC[pulse] = [ V1 V2 TD $&vc_ramp $&vc_ramp 1 2 ]
  tran $&vc_tstep $&vc_tstop
  let const.vc_ntran = const.vc_ntran + 1
  let vc_i0 = i(HOLDSRC)[0]
  let const.vc_on = abs(vc_i0)
  let vc_half = vc_i0 / 2
  let vc_first = vc_i0 * SHARE1
  let vc_second = vc_i0 * SHARE2
  let vc_d = -1e30
  let vc_t = -1e30
  meas tran vc_d trig v(INNODE) val=VIN EDGE=1 targ i(HOLDSRC) val=$&vc_half cross=1
  meas tran vc_t trig i(HOLDSRC) val=$&vc_first cross=1 targ i(HOLDSRC) val=$&vc_second cross=1
  let const.vc_dd = vc_d
  let const.vc_tt = vc_t
  destroy all
  if (vc_dd > -1e29) & (vc_tt > -1e29)
    let vc_try = RETRIES + 1
  else
    let vc_try = vc_try + 1
    let vc_tstop = 2 * vc_tstop
  end
end
if vc_try > RETRIES
  echo "vacap: delay/ID/STATE/$sl/- = $&vc_dd" >> vacap.log
  echo "vacap: transition/ID/STATE/$sl/- = $&vc_tt" >> vacap.log
else
  echo "vacap: delay/ID/STATE/$sl/- = NOT_MEASURED" >> vacap.log
  echo "vacap: transition/ID/STATE/$sl/- = NOT_MEASURED" >> vacap.log
end
echo "vacap: current/ID/STATE/$sl/- = $&vc_on" >> vacap.log
