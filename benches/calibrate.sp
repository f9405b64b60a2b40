EMBER-LATCH offset after calibration, power-down and wake
* =============================================================================
* calibrate.sp  Calibrate, power down, wake, then trip point at that code
* =============================================================================
* Edges of CLK at the source are at 2 ns + k * 5 ns. en rises at 8.5 ns
* (E0 at k = 2, READY at k = 23), falls at 130.5 ns (PD at k = 26) and rises
* at 150.5 ns (wake, READY at k = 31). The search then runs on the code that
* the controller drives after the wake, so a lost code shows as the
* untrimmed offset. Both edges of the unresolved band are found, and the
* offset is the one farther from zero. Three decisions at that code then
* time +5 mV and -5 mV as a shipped part decides them.

.include ../ip/ember_latch.spice
.include fixture.inc
.include controller.inc
.include search_input.inc

.param period=5n duty=0.45 t_first=2n pulses=80 vcm=0.9

vrst      rst_n   0  pwl(0 0 1n 0 1.1n {vdd})
ven       en      0  pwl(0 0 8.5n 0 8.6n {vdd} 130.5n {vdd} 130.6n 0 150.5n 0 150.6n {vdd})
vrecal    recal   0  0

.save v(clk) v(out) v(vdda) v(ready) v(trim_s) v(trim_m3) v(trim_m2) v(trim_m1) v(trim_m0)

.control
let trip = 0
let half = 0
let code = 0
let code_before = 0
let code_after = 0
let ready_after = 0
let t_search = 160e-9
stop when time > 125e-9
tran 20p 400n

* Code before power-down
let half = v(vdda)[0] / 2
.include read_code.inc
let code_before = code
delete all
stop when time > $&t_search
resume

* Code after the wake
.include read_code.inc
let code_after = code
let ready_after = v(ready)[last]
if ready_after < half
  echo "Error: READY is low after the wake, so no valid code is driven"
end

* Trip point, both edges of the band
.include trip_edges.inc
let offset_mv = trip * 1e3
let offset_upper_mv = trip_upper * 1e3
let offset_lower_mv = trip_lower * 1e3
let band_mv = band * 1e3

* Decisions of -5, +5 and -5 mV at the kept code
let t_decided = t_search
foreach level -5e-3 5e-3 -5e-3 -5e-3
  alter vtest dc = $level
  let t_search = t_search + 5e-9
  delete all
  stop when time > $&t_search
  resume
end
let first_edge = floor(t_decided / 5e-9 + 0.5) + 2
let last_edge = first_edge + 2

* The +5 mV decision's edge must be the one 7 ns after t_decided
meas tran t_plus_edge when v(clk)=$&half rise=$&first_edge
if abs(t_plus_edge - t_decided - 7e-9) > 0.5e-9
  echo "Error: rise $&first_edge of CLK is not the edge of the +5 mV decision"
end
.include decision_times.inc
if timed < 2
  echo "Error: $&timed of the two 5 mV decisions at the kept code moved OUT"
end
let delay_ns = decision_max_ns

print code_before
print code_after
print offset_upper_mv
print offset_lower_mv
print band_mv
print offset_mv
print delay_ns
.endc

.end
