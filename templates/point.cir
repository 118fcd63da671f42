*ng_script
* One point of table ID, side state STATE

* Set the side inputs, and start an enabled three-state output at the
* other rail
SIDES
HOLDS

* Take the full stop from the slew index $sl (ns) and load $ld (pF) that
* the stage sets
let vc_ramp = $sl * RAMP_PER_NS
let vc_cl = $ld * 1e-12
let vc_full = TD + vc_ramp + SETTLE_S + SETTLE_PER_F * vc_cl
let vc_tstop = vc_full

* Size the stop from the heavier point. Its delay vc_nd and transition
* vc_nt (s), when the stage gives them and the run sizes its stops, bound
* this point's last crossing from above: tstop ends STOP_TRANSITIONS of
* those transitions after the input's threshold crossing and that delay. A
* negative delay counts as 0, so that the input's crossing lies inside.
if SIZED & (const.vc_nd > -1e29) & (const.vc_nt > -1e29)
  let vc_after = const.vc_nd
  if vc_after < 0
    let vc_after = 0
  end
  let vc_sized = TD + IN_SHARE * vc_ramp + vc_after + STOP_TRANSITIONS * const.vc_nt
  if vc_sized < vc_full
    let vc_tstop = vc_sized
  end
end

* Run until the output has finished, doubling tstop (at most RETRIES runs,
* by count). The longest step stays at the full stop's share, so that a
* shorter stop takes fewer steps and not finer ones. Delay runs from the
* input's to the output's threshold crossing (EDGE in, OUTEDGE out), and
* the transition between the output's slew thresholds.
let vc_dd = 0
let vc_tt = 0
let vc_try = 0
while vc_try < RETRIES
  let vc_tmax = vc_full / STEPS
  if vc_tstop > vc_full
    let vc_tmax = vc_tstop / STEPS
  end
  alter CLOAD = $&vc_cl
  alter @SRC[pulse] = [ V1 V2 TD $&vc_ramp $&vc_ramp 1 2 ]
  tran $&vc_tmax $&vc_tstop 0 $&vc_tmax
  let const.vc_ntran = const.vc_ntran + 1
  let vc_d = -1e30
  let vc_t = -1e30
  meas tran vc_d trig v(INNODE) val=VIN EDGE=1 targ v(OUTNODE) val=VOUT OUTEDGE=1
  meas tran vc_t trig v(OUTNODE) val=VT1 OUTEDGE=1 targ v(OUTNODE) val=VT2 OUTEDGE=1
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

* Log the point and pass it on to the next lighter one
if vc_try > RETRIES
  echo "vacap: delay/ID/STATE/$sl/$ld = $&vc_dd" >> vacap.log
  echo "vacap: transition/ID/STATE/$sl/$ld = $&vc_tt" >> vacap.log
  let const.vc_nd = vc_dd
  let const.vc_nt = vc_tt
else
  echo "vacap: delay/ID/STATE/$sl/$ld = NOT_MEASURED" >> vacap.log
  echo "vacap: transition/ID/STATE/$sl/$ld = NOT_MEASURED" >> vacap.log
  let const.vc_nd = -1e30
  let const.vc_nt = -1e30
end
