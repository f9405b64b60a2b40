EMBER-LATCH offset before trim
* =============================================================================
* offset_raw.sp  Trip point at code 0, CAL low
* =============================================================================

.include ../ip/ember_latch.spice
.include fixture.inc
.include static_pins.inc
.include search_input.inc

.param period=5n duty=0.45 t_first=2n pulses=30 vcm=0.9
.param pin_cal=0 pin_s=0 pin_m3=0 pin_m2=0 pin_m1=0 pin_m0=0 t_sleep=1

.save v(out) v(vdda)

.control
let trip = 0
let t_search = 10e-9
stop when time > $&t_search
tran 20p 140.5n
.include trip_search.inc
let offset_mv = trip * 1e3
print offset_mv
.endc

.end
