EMBER-LATCH trip point after calibration with unequal source impedances
* =============================================================================
* unequal_sources.sp  Calibrate with INN stiff, then trip with both sources
* =============================================================================
* Edges of CLK at the source are at 2 ns + k * 5 ns. en rises at 8.5 ns
* (E0 at k = 2, READY at k = 23). INP is driven through 1 kohm and INN
* through 10 ohm from the start, so the calibration runs with unequal
* sources. The trip point is then found at that code, the INN source is set
* back to 1 kohm in the same transient (the co-simulated controller cannot
* be restarted), and the trip point is found again.

.include ../ip/ember_latch.spice
.include fixture.inc
.include controller.inc
.include search_input.inc

.param period=5n duty=0.45 t_first=2n pulses=80 vcm=0.9

vrst      rst_n   0  pwl(0 0 1n 0 1.1n {vdd})
ven       en      0  pwl(0 0 8.5n 0 8.6n {vdd})
vrecal    recal   0  0

.save v(out) v(vdda) v(ready) v(trim_s) v(trim_m3) v(trim_m2) v(trim_m1) v(trim_m0)

.control
let trip = 0
let half = 0
let code = 0
let trip_unequal = 0
let t_search = 120e-9
alter rinn 10
stop when time > $&t_search
tran 20p 380.5n
let half = v(vdda)[0] / 2

* Code after calibration
.include read_code.inc
if v(ready)[last] < half
  echo "Error: READY is low after calibration"
end

* Unequal sources
.include trip_search.inc
let trip_unequal = trip

* Matched sources
alter rinn 1k
.include trip_search.inc

let trip_unequal_mv = trip_unequal * 1e3
let trip_matched_mv = trip * 1e3
let shift_mv = trip_unequal_mv - trip_matched_mv
print code
print trip_unequal_mv
print trip_matched_mv
print shift_mv
.endc

.end
