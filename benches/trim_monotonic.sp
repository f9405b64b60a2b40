EMBER-LATCH trim monotonicity
* =============================================================================
* trim_monotonic.sp  Trip point at all 31 trim codes
* =============================================================================

.include ../ip/ember_latch.spice
.include fixture.inc
.include static_pins.inc
.include search_input.inc

.param period=5n duty=0.45 t_first=2n pulses=1180 vcm=0.9
.param pin_cal=0 pin_s=0 pin_m3=0 pin_m2=0 pin_m1=0 pin_m0=0 t_sleep=1

.save v(out) v(vdda)

* The stop time holds the worst case of trim_sweep.inc, every code retried,
* and the sweep ends with the transient still stopped.
.control
let trip = 0
let t_search = 10e-9
stop when time > $&t_search
tran 20p 5870.5n
.include trim_sweep.inc
.endc

.end
