* =============================================================================
* trip_bisect.inc  One edge of the trip point by bisection
* =============================================================================
* Control lines. On entry the transient is stopped at t_search, 2 ns ahead of
* a clock edge of the 5 ns clock, and the vectors lo, hi, steps and
* clear_level hold the window, the count of steps and the level of the
* decision that sets OUT before each trial. A trial's OUT is read 2 ns ahead
* of the following edge. An unresolved trial leaves OUT where clear_level
* put it, so a negative clear_level finds the upper edge of the unresolved
* band and a positive one its lower edge. Leaves the trip point in volts in
* the vector trip.
*
* Every trial follows its own clearing decision, even where OUT already
* sits at that level: near the trip point a decision depends on the one
* before it, by up to 0.1 mV at ss_cold, so only a fixed history gives a
* trip point that does not depend on the path of the search. Each stop is a
* condition past a time rather than at it, after the earlier ones are
* deleted: a stop at an exact time was skipped in some mismatch samples of
* the extracted core under ngbehavior=hsa, and so was one at the default
* reltol. Every read still checks that the transient stopped in time.

let step = 0
while step < steps
  let mid = (lo + hi) / 2

  * Clearing decision
  alter vtest dc = $&clear_level
  let t_search = t_search + 5e-9
  delete all
  stop when time > $&t_search
  resume

  * Trial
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
