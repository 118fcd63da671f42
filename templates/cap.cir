* Capacitance of PIN, side state STATE, EDGE edge (method 1)
SIDES
HOLDS
alter @SRC[pulse] = [ V1 V2 TD RAMP RAMP 1 2 ]
alter CLOAD = LOAD

* Run until every switching output lies within 10 % of the supply of its
* final rail, tstop doubling, at most RETRIES runs, by count. A run that
* switches none lasts at least as long as the slowest run of the pin that
* does (FOLLOW is 1), and one that switches starts at that stop, because
* most of a pin's switching runs end at the same stop. The charge window
* is the same in every run.
let const.vc_tstop = TSTOP
if vc_pin_tstop > vc_tstop
  let const.vc_tstop = vc_pin_tstop
end
let const.vc_try = 0
let const.vc_done = 0
while vc_done < 0.5
  let vc_ts = vc_tstop
  tran TSTEP $&vc_ts
  let const.vc_ntran = vc_ntran + 1
  let const.vc_try = vc_try + 1
  let const.vc_settled = 1
SETTLE
  if (vc_settled > 0.5) | (vc_try >= RETRIES)
    let const.vc_done = 1
  else
    destroy all
    let const.vc_tstop = 2 * vc_tstop
  end
end

* Take the charge from the ramp's start to the pin's crossing of its delay
* threshold, over the voltage swept between them
let vc_t_close = -1e30
let vc_q = 1e30
meas tran vc_t_close when v(NODE)=VCLOSE EDGE=1
if vc_t_close > -1e29
  meas tran vc_q integ i(SRC) from=TD to=$&vc_t_close
end
if abs(vc_q) < 1e29
  let vc_c = abs(vc_q) / SWING
  echo "vacap: KEY = $&vc_c" >> vacap.log
else
  echo "vacap: KEY = NOT_MEASURED" >> vacap.log
end
OUTPUTS
PROOF
let vc_tsf = vc_tstop
echo "vacap: tstop/TAIL = $&vc_tsf" >> vacap.log
if FOLLOW < 0.5
  if vc_tstop > vc_pin_tstop
    let const.vc_pin_tstop = vc_tstop
  end
end
destroy all
