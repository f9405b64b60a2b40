Trip search against a comparator with a known trip point
* =============================================================================
* trip_known.sp  Known-answer case for trip_search.inc
* =============================================================================
* The runner sets trip_true. The stand-in decides at once, with no clock.

.param trip_true=3.3e-3

vdda      vdda    0  1.8
vfirst    first   0  pwl(0 -50m 4.5n -50m 4.6n 0)
vtest     test    0  0
bout      out     0  v = (v(first) + v(test) > trip_true) ? 1.8 : 0

.control
.include ../../benches/trip_search.inc
let trip_mv = trip * 1e3
print trip_mv
.endc

.end
