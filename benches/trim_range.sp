EMBER-LATCH trim range and step
* =============================================================================
* trim_range.sp  Trip point at codes 0, +1, +15 and -15
* =============================================================================

.include ../ip/ember_latch.spice
.include fixture.inc
.include static_pins.inc
.include search_input.inc

.param period=5n duty=0.45 t_first=2n pulses=110 vcm=0.9
.param pin_cal=0 pin_s=0 pin_m3=0 pin_m2=0 pin_m1=0 pin_m0=0 t_sleep=1

.save v(out) v(vdda)

.control
let trip = 0
let trip_zero = 0
let trip_plus1 = 0
let trip_plus15 = 0
let trip_minus15 = 0
let high = 0
let t_search = 10e-9
stop when time > $&t_search
tran 20p 540.5n
let high = v(vdda)[0]

* Code 0
.include trip_search.inc
let trip_zero = trip

* Code +1
alter vset_s dc = $&high
alter vset_m0 dc = $&high
.include trip_search.inc
let trip_plus1 = trip

* Code +15
alter vset_m3 dc = $&high
alter vset_m2 dc = $&high
alter vset_m1 dc = $&high
.include trip_search.inc
let trip_plus15 = trip

* Code -15
alter vset_s dc = 0
.include trip_search.inc
let trip_minus15 = trip

* Figures
let range_up_mv = (trip_plus15 - trip_zero) * 1e3
let range_down_mv = (trip_zero - trip_minus15) * 1e3
let range_mv = range_up_mv
if range_down_mv < range_mv
  let range_mv = range_down_mv
end
let lsb_mv = range_mv / 15
let first_step_mv = (trip_plus1 - trip_zero) * 1e3
print range_up_mv
print range_down_mv
print range_mv
print lsb_mv
print first_step_mv
.endc

.end
