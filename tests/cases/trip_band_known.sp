Both edges of a trip point with a known unresolved band
* =============================================================================
* trip_band_known.sp  Known-answer case for trip_edges.inc
* =============================================================================
* The runner sets upper and lower. The stand-in drives OUT high above upper
* and low below lower, and leaves it where it was in between, as an
* unresolved decision does.

.param upper=3.3e-3 lower=2.1e-3
.option reltol=1e-4

vdda      vdda       0  1.8
vtest     test       0  0
rslew     test       test_slew  1k
cslew     test_slew  0  45f
bdrive    0  out  i = (v(test_slew) > upper) ? 10m * (1.8 - v(out)) : ((v(test_slew) < lower) ? -10m * v(out) : 0)
cout      out        0  1p
rhold     out        0  1e12

.control
let trip = 0
let t_search = 10e-9
stop when time > $&t_search
tran 20p 250.5n
.include ../../benches/trip_edges.inc
let trip_upper_mv = trip_upper * 1e3
let trip_lower_mv = trip_lower * 1e3
let band_mv = band * 1e3
let trip_mv = trip * 1e3
print trip_upper_mv
print trip_lower_mv
print band_mv
print trip_mv
.endc

.end
