* =============================================================================
* trip_search.inc  Upper edge of the trip point within +-80 mV
* =============================================================================
* Control lines. On entry the transient is stopped at t_search, 2 ns ahead of
* a clock edge of the 5 ns clock. Thirteen steps over +-80 mV, each trial
* after a decision at -150 mV, so an unresolved trial reads as negative and
* the search ends on the upper edge of the unresolved band. Leaves the trip
* point in volts in the vector trip.

let lo = -80e-3
let hi = 80e-3
let steps = 13
let clear_level = -150e-3
.include trip_bisect.inc

* A trip point at the window's edge means no crossing was found
if (trip > 79e-3) | (trip < -79e-3)
  echo "Error: no trip point inside the search window of +-80 mV"
end
