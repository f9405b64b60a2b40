* =============================================================================
* trip_search.inc  Trip point by bisection within a stopped transient
* =============================================================================
* Control lines. On entry the transient is stopped at t_search, 2 ns ahead of
* a clock edge of the 5 ns clock. Each step spends one decision at -150 mV,
* which clears OUT, and one at the trial level, whose OUT is read 2 ns ahead
* of the following edge. An unresolved decision leaves OUT low and reads as
* negative. Leaves the trip point in volts in the vector trip. Each stop is
* a condition past a time rather than at it, after the earlier ones are
* deleted: a stop at an exact time was skipped in some mismatch samples of
* the extracted core under ngbehavior=hsa, and so was one at the default
* reltol. Every read still checks that the transient stopped in time.

let lo = -80e-3
let hi = 80e-3
let step = 0
while step < 13
  let mid = (lo + hi) / 2

  alter vtest dc = -150e-3
  let t_search = t_search + 5e-9
  delete all
  stop when time > $&t_search
  resume

  alter vtest dc = $&mid
  let t_search = t_search + 5e-9
  delete all
  stop when time > $&t_search
  resume

  let last = length(v(out)) - 1
  if abs(time[last] - t_search) > 0.5e-9
    echo "Error: the transient did not stop at $&t_search s"
  end
  let out_now = v(out)[last]
  let supply_now = v(vdda)[last]
  if out_now > supply_now / 2
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let trip = (lo + hi) / 2

* A trip point at the window's edge means no crossing was found
if (trip > 79e-3) | (trip < -79e-3)
  echo "Error: no trip point inside the search window of +-80 mV"
end
