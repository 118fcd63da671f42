* max_capacitance of OUT through PIN, side state STATE, input EDGE: the
* load at which the output transition at the largest slew index reaches
* TARGET s lower-to-upper (default_max_transition times the derate).
* The load doubles from LOAD_START until the transition passes TARGET (at
* most GROW_STEPS times), then bisection halves the bracket (at most
* BISECT_STEPS steps), both by count.
* The search stops at the tolerance of max_capacitance's own check: the
* first run whose transition lies below TARGET and within the fraction TOL
* of it (TARGET - transition <= TOL * TARGET), in growth or in bisection,
* ends it, and its load is the value. Only such a load is printed, so the
* value always lies on the safe side. A count that runs out before a run
* meets the tolerance, or a run with no transition, prints NOT_MEASURED.
* The number of transients the search took follows as KEY/runs.
SIDES
HOLDS
alter @SRC[pulse] = [ V1 V2 TD RAMP RAMP 1 2 ]
let vc_tr = 0
let vc_runs = 0
let vc_lo = 0
let vc_hi = LOAD_START
let vc_cload_f = vc_hi
let vc_grow = 0
let vc_nstep = 0
let vc_phase = 1
while (vc_phase > 0) & (vc_runs < GROW_STEPS + BISECT_STEPS + 1)
  let vc_runs = vc_runs + 1
  alter CLOAD = $&vc_cload_f
  tran TSTEP TSTOP
  let const.vc_ntran = const.vc_ntran + 1
  let vc_t = -1e30
  meas tran vc_t trig v(OUTNODE) val=VT1 OUTEDGE=1 targ v(OUTNODE) val=VT2 OUTEDGE=1
  let const.vc_tr = vc_t
  destroy all
  if vc_tr < -1e29
    let vc_phase = -1
  else
    if (vc_tr < TARGET) & (TARGET - vc_tr <= TOL * TARGET)
      let vc_lo = vc_cload_f
      let vc_phase = 0
    else
      if vc_phase = 1
        if vc_tr < TARGET
          let vc_lo = vc_hi
          let vc_hi = 2 * vc_hi
          let vc_grow = vc_grow + 1
          if vc_grow >= GROW_STEPS
            let vc_phase = -2
          end
        else
          let vc_phase = 2
        end
      else
        if vc_tr < TARGET
          let vc_lo = vc_cload_f
        else
          let vc_hi = vc_cload_f
        end
        let vc_nstep = vc_nstep + 1
        if vc_nstep >= BISECT_STEPS
          let vc_phase = -3
        end
      end
    end
  end
  if vc_phase = 1
    let vc_cload_f = vc_hi
  end
  if vc_phase = 2
    let vc_cload_f = (vc_lo + vc_hi) / 2
  end
end
if vc_phase = 0
  echo "vacap: KEY = $&vc_lo" >> vacap.log
else
  echo "vacap: KEY = NOT_MEASURED" >> vacap.log
end
echo "vacap: KEY/runs = $&vc_runs" >> vacap.log
