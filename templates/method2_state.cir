* PIN, EDGE edge, side state STATE, from inv_SIZE at the input ramp that
* the search found on this edge: the delay from the driver input's
* delay threshold to the pin's.
if vc_found > 0.5
SIDES
HOLDS
  alter @vdrv[pulse] = [ DV1 DV2 TD $&vc_r $&vc_r 1 2 ]
  let vc_ts = TD + vc_r + SETTLE
  let vc_tstep = vc_ts / POINTS
  tran $&vc_tstep $&vc_ts
  let const.vc_ntran = vc_ntran + 1
  let const.vc_m2tran = vc_m2tran + 1
  let vc_d = -1e30
  meas tran vc_d trig v(drv_in) val=DVTH DEDGE=1 targ v(NODE) val=VTH EDGE=1
  let const.vc_dl = vc_d
  destroy all
  if vc_dl > -1e29
    echo "vacap: method2/PIN/EDGE/delay/TAIL = $&vc_dl" >> vacap.log
  else
    echo "vacap: method2/PIN/EDGE/delay/TAIL = NOT_MEASURED" >> vacap.log
  end
else
  echo "vacap: method2/PIN/EDGE/delay/TAIL = NOT_MEASURED" >> vacap.log
end
