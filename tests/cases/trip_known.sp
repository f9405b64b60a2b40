Trip search against a comparator with a known trip point
* =============================================================================
* trip_known.sp  Known-answer case for trip_search.inc
* =============================================================================
* The runner sets trip_true and may cut the transient short. The stand-in
* decides at once from the slewed test level, with no clock.

.param trip_true=3.3e-3
.option reltol=1e-4

vdda      vdda       0  1.8
vtest     test       0  0
rslew     test       test_slew  1k
cslew     test_slew  0  45f
bout      out        0  v = (v(test_slew) > trip_true) ? 1.8 : 0

.control
let trip = 0
let t_search = 10e-9
stop when time > $&t_search
tran 20p 140.5n
.include ../../benches/trip_search.inc
let trip_mv = trip * 1e3
print trip_mv
.endc

.end
