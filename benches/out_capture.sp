EMBER-LATCH OUT level at the capture edge near the trip point
* =============================================================================
* out_capture.sp  OUT against its rails at capture, code 0
* =============================================================================
* A decision that stage 2 resolves as CLK falls can leave OUT between the
* rails at the next rising edge, where the capture flip-flop reads it. Both
* edges of the unresolved band are bisected again on the level that the
* flip-flop captures, and OUT is taken 50 ps ahead of every capture.

.include ../ip/ember_latch.spice
.include fixture.inc
.include static_pins.inc
.include search_input.inc

.param period=5n duty=0.45 t_first=2n pulses=154 vcm=0.9
.param pin_cal=0 pin_s=0 pin_m3=0 pin_m2=0 pin_m1=0 pin_m0=0 t_sleep=1

.save v(clk) v(out) v(q) v(vdda)

.control
let trip = 0
let capture_worst = 0
let capture_last = 0
let t_search = 10e-9
stop when time > $&t_search
tran 20p 760.5n

* Edges of the unresolved band
.include trip_edges.inc

* Both windows span the band and 0.32 mV either side of it. At ss_cold a
* trial just above the lower edge can still fall to the low rail before
* its capture edge, so the captured lower edge may lie well inside the band.

* Upper edge, each trial after -150 mV
let lo = trip_lower - 0.32e-3
let hi = trip_upper + 0.32e-3
let steps = 26
let clear_level = -150e-3
.include capture_bisect.inc
let capture_upper_mv = trip * 1e3
let capture_upper_last = capture_last

* Lower edge, each trial after +150 mV
let lo = trip_lower - 0.32e-3
let hi = trip_upper + 0.32e-3
let steps = 26
let clear_level = 150e-3
.include capture_bisect.inc
let capture_lower_mv = trip * 1e3
let capture_lower_last = capture_last

* Figures
let trip_upper_mv = trip_upper * 1e3
let trip_lower_mv = trip_lower * 1e3
let out_capture_worst = capture_worst
print trip_upper_mv
print trip_lower_mv
print capture_upper_mv
print capture_lower_mv
print capture_upper_last
print capture_lower_last
print out_capture_worst
.endc

.end
