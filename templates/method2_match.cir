* Input ramp of inv_SIZE for PIN, EDGE edge, side state STATE
let const.vc_r = FIRST
let const.vc_aim = TARGET
let const.vc_nstep = 0
let const.vc_found = 0
let const.vc_stuck = 0
let const.vc_dl = -1e30
let const.vc_sl = -1e30
let const.vc_f = 0
let const.vc_next = 0
let const.vc_lo = 0
let const.vc_f_lo = 0
let const.vc_has_lo = 0
let const.vc_hi = 0
let const.vc_f_hi = 0
let const.vc_has_hi = 0
let const.vc_prev = 0
let const.vc_f_prev = 0
let const.vc_has_prev = 0
let const.vc_last = 0
* Search for the ramp that gives the pin a lower-to-upper time of TARGET s
* within TOLERANCE s, at most STEPS runs, by count: secant steps through
* the last two ramps until one ramp gives too fast an edge and one too
* slow, each step at most GROW times the last ramp and never past LOW or
* HIGH s, then regula falsi with the Illinois halving inside that bracket.
* The run that meets it gives the delay from the driver input's delay
* threshold to the pin's.
while (vc_found < 0.5) & (vc_stuck < 0.5) & (vc_nstep < STEPS)
  let const.vc_nstep = vc_nstep + 1
  alter @vdrv[pulse] = [ DV1 DV2 TD $&vc_r $&vc_r 1 2 ]
  let vc_ts = TD + vc_r + SETTLE
  let vc_tstep = vc_ts / POINTS
  tran $&vc_tstep $&vc_ts
  let const.vc_ntran = vc_ntran + 1
  let const.vc_m2tran = vc_m2tran + 1
  let vc_a = -1e30
  let vc_b = -1e30
  let vc_d = -1e30
  meas tran vc_a when v(NODE)=VFROM EDGE=1
  meas tran vc_b when v(NODE)=VTO EDGE=1
  meas tran vc_d trig v(drv_in) val=DVTH DEDGE=1 targ v(NODE) val=VTH EDGE=1
  let const.vc_sl = -1e30
  if (vc_a > -1e29) & (vc_b > -1e29)
    let const.vc_sl = vc_b - vc_a
  end
  let const.vc_dl = vc_d
  destroy all

  * Stop where the edge meets the target, or fail where it has none
  if vc_sl < -1e29
    let vc_nstep = STEPS + 1
  else
    if abs(vc_sl - TARGET) <= TOLERANCE
      let vc_found = 1
    end
  end

  if (vc_found < 0.5) & (vc_nstep <= STEPS)
SECANT_STEP

    * Give up where a secant step reaches LOW or HIGH short of the target
    if (vc_has_lo < 0.5) | (vc_has_hi < 0.5)
      if vc_next > HIGH
        let vc_next = HIGH
      end
      if vc_next < LOW
        let vc_next = LOW
      end
      if vc_next = vc_r
        let vc_stuck = 1
      end
    end
    let vc_r = vc_next
  end
end
if vc_nstep > STEPS
  echo "vacap: method2/PIN/EDGE/steps = NOT_MEASURED" >> vacap.log
else
  echo "vacap: method2/PIN/EDGE/steps = $&vc_nstep" >> vacap.log
end
if vc_found > 0.5
  echo "vacap: method2/PIN/EDGE/ramp = $&vc_r" >> vacap.log
  echo "vacap: method2/PIN/EDGE/slew = $&vc_sl" >> vacap.log
  if vc_dl > -1e29
    echo "vacap: method2/PIN/EDGE/delay/TAIL = $&vc_dl" >> vacap.log
  else
    echo "vacap: method2/PIN/EDGE/delay/TAIL = NOT_MEASURED" >> vacap.log
  end
else
  echo "vacap: method2/PIN/EDGE/ramp = NOT_MEASURED" >> vacap.log
  echo "vacap: method2/PIN/EDGE/slew = NOT_MEASURED" >> vacap.log
  echo "vacap: method2/PIN/EDGE/delay/TAIL = NOT_MEASURED" >> vacap.log
end
