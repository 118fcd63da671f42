* max_capacitance of OUT through PIN, side state STATE, input EDGE
* The load at which the output transition at the largest slew index reaches
* TARGET s lower-to-upper (default_max_transition times the derate).
SIDES
HOLDS
alter @SRC[pulse] = [ V1 V2 TD RAMP RAMP 1 2 ]
let vc_tr = 0
let vc_cross = 0
let vc_stop = TSTOP
let vc_f = 0
let vc_next = 0
let vc_scale = 1
let vc_runs = 0
let vc_load = LOAD_START
let vc_aim = TARGET * (1 - TOL / 2)
let vc_lo = 0
let vc_f_lo = 0
let vc_has_lo = 0
let vc_hi = 0
let vc_f_hi = 0
let vc_has_hi = 0
let vc_prev = 0
let vc_f_prev = 0
let vc_has_prev = 0
let vc_last = 0
let vc_free = 0
let vc_bracketed = 0
* Search towards the middle of the tolerance band: secant steps through
* the last two loads until a load passes TARGET and one falls short, each
* step at most GROW times the last load (at most GROW_STEPS runs), then
* regula falsi with the Illinois halving inside that bracket (at most
* BRACKET_STEPS runs). The first run lasts TSTOP; each later one stops
* STOP_FACTOR times the last run's crossing of VT2 after TD, scaled by the
* load where it grows, but never before TSTOP / 4, and runs again to TSTOP
* where its output has not crossed. The longest step stays TSTEP, so a
* run is the same as at TSTOP up to its stop.
let vc_phase = 1
while vc_phase > 0
  let vc_runs = vc_runs + 1
  alter CLOAD = $&vc_load
  tran TSTEP $&vc_stop 0 TSTEP
  let const.vc_ntran = const.vc_ntran + 1
  let vc_t = -1e30
  let vc_x = -1e30
  meas tran vc_t trig v(OUTNODE) val=VT1 OUTEDGE=1 targ v(OUTNODE) val=VT2 OUTEDGE=1
  meas tran vc_x when v(OUTNODE)=VT2 OUTEDGE=1
  let const.vc_tr = vc_t
  let const.vc_cross = vc_x
  destroy all

  * Run a sized stop again to TSTOP where the output has not crossed
  while (vc_tr < -1e29) & (vc_stop < TSTOP)
    let vc_runs = vc_runs + 1
    let vc_stop = TSTOP
    tran TSTEP $&vc_stop 0 TSTEP
    let const.vc_ntran = const.vc_ntran + 1
    let vc_t = -1e30
    let vc_x = -1e30
    meas tran vc_t trig v(OUTNODE) val=VT1 OUTEDGE=1 targ v(OUTNODE) val=VT2 OUTEDGE=1
    meas tran vc_x when v(OUTNODE)=VT2 OUTEDGE=1
    let const.vc_tr = vc_t
    let const.vc_cross = vc_x
    destroy all
  end

  * Stop at the first load whose transition lies below TARGET and within
  * the share TOL of it, the tolerance of max_capacitance's own check, so
  * that the value always lies on the safe side
  if vc_tr < -1e29
    let vc_phase = -1
  else
    if (vc_tr < TARGET) & (TARGET - vc_tr <= TOL * TARGET)
      let vc_phase = 0
    end
  end

  * Count the run against its phase's limit
  if vc_phase > 0
    if (vc_has_lo > 0.5) & (vc_has_hi > 0.5)
      let vc_bracketed = vc_bracketed + 1
      if vc_bracketed >= BRACKET_STEPS
        let vc_phase = -3
      end
    else
      let vc_free = vc_free + 1
      if vc_free >= GROW_STEPS
        let vc_phase = -2
      end
    end
  end

  if vc_phase > 0
SECANT_STEP

    * Size the next run's stop
    let vc_scale = 1
    if vc_next > vc_load
      let vc_scale = vc_next / vc_load
    end
    let vc_stop = TD + STOP_FACTOR * (vc_cross - TD) * vc_scale
    if vc_stop < TSTOP / 4
      let vc_stop = TSTOP / 4
    end
    if vc_stop > TSTOP
      let vc_stop = TSTOP
    end
    let vc_load = vc_next
  end
end

* Print the load, or NOT_MEASURED where a count ran out or a run had no
* transition, and the transients the search took
if vc_phase = 0
  echo "vacap: KEY = $&vc_load" >> vacap.log
else
  echo "vacap: KEY = NOT_MEASURED" >> vacap.log
end
echo "vacap: KEY/runs = $&vc_runs" >> vacap.log
