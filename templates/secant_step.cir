* Move the end on this run's side, halving the other end's residual
* where the same end moves twice running
let vc_f = FIGURE - vc_aim
if vc_f < 0
  if (vc_last < -0.5) & (vc_has_hi > 0.5)
    let vc_f_hi = vc_f_hi / 2
  end
  let vc_lo = POINT
  let vc_f_lo = vc_f
  let vc_has_lo = 1
  let vc_last = -1
else
  if (vc_last > 0.5) & (vc_has_lo > 0.5)
    let vc_f_lo = vc_f_lo / 2
  end
  let vc_hi = POINT
  let vc_f_hi = vc_f
  let vc_has_hi = 1
  let vc_last = 1
end

* Take regula falsi inside a bracket, else a secant step through the last
* two points, at most GROW times the last
if (vc_has_lo > 0.5) & (vc_has_hi > 0.5)
  let vc_next = vc_lo - vc_f_lo * (vc_hi - vc_lo) / (vc_f_hi - vc_f_lo)
  if (vc_next <= vc_lo) | (vc_next >= vc_hi)
    let vc_next = MIDDLE
  end
else
  let vc_next = POINT * vc_aim / FIGURE
  if vc_has_prev > 0.5
    if (vc_f - vc_f_prev) / (POINT - vc_prev) > 0
      let vc_next = POINT - vc_f * (POINT - vc_prev) / (vc_f - vc_f_prev)
    end
  end
  if vc_next > GROW * POINT
    let vc_next = GROW * POINT
  end
  if vc_next < POINT / GROW
    let vc_next = POINT / GROW
  end
end
let vc_prev = POINT
let vc_f_prev = vc_f
let vc_has_prev = 1
