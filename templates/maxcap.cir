* max_capacitance of OUT through PIN, side state STATE, input EDGE
* The load at which the output transition at the largest slew index reaches
* TARGET s lower-to-upper (default_max_transition times the derate).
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
* Double the load from LOAD_START (at most GROW_STEPS times), then halve
* the bracket (at most BISECT_STEPS steps)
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
    * Stop at the first load whose transition lies below TARGET and within
    * the share TOL of it, the tolerance of max_capacitance's own check, so
    * that the value always lies on the safe side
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
* Print the load, or NOT_MEASURED where a count ran out or a run had no
* transition, and the transients the search took
if vc_phase = 0
  echo "vacap: KEY = $&vc_lo" >> vacap.log
else
  echo "vacap: KEY = NOT_MEASURED" >> vacap.log
end
echo "vacap: KEY/runs = $&vc_runs" >> vacap.log
