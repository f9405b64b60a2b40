* =============================================================================
* trip_edges.inc  Both edges of the unresolved band, and the worse one
* =============================================================================
* Control lines. On entry the transient is stopped at t_search, 2 ns ahead of
* a clock edge of the 5 ns clock. The upper edge comes from trip_search.inc.
* The lower edge is then searched from above, each trial after a decision
* at +150 mV, in a window from 4.48 mV below the upper edge to 0.64 mV
* above it. The band of the nominal core at ss_cold is 1.5 mV, and the
* window's top allows for a little hysteresis. Leaves trip_upper,
* trip_lower, band (upper less lower) and trip, the edge farther from zero.

.include trip_search.inc
let trip_upper = trip

let lo = trip_upper - 4.48e-3
let hi = trip_upper + 0.64e-3
let steps = 8
let clear_level = 150e-3
.include trip_bisect.inc
let trip_lower = trip

* An edge at the window's ends means the band was not bracketed
if (trip_lower < trip_upper - 4.46e-3) | (trip_lower > trip_upper + 0.62e-3)
  echo "Error: the lower edge of the unresolved band lies outside its window"
end

let band = trip_upper - trip_lower
let trip = trip_upper
if abs(trip_lower) > abs(trip_upper)
  let trip = trip_lower
end
