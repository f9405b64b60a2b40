EMBER-LATCH active power at 200 MHz, trim codes +15 and -15
* =============================================================================
* power.sp  Macro supply power at both full-scale trim codes
* =============================================================================
* Codes +15 and -15 switch the most trim capacitance, so they draw the most.
* Each code shifts the trip point by tens of millivolts, so its trip point is
* found first, and the decisions then alternate 5 mV either side of it, as
* they do around zero at code 0, and then 1 mV either side of it, where
* stage 2 takes longer to resolve. The power is the worst of the four.

.include ../ip/ember_latch.spice
.include fixture.inc
.include static_pins.inc
.include search_input.inc

* Timing
.param period=5n duty=0.5 t_first=2n pulses=104 vcm=0.9
.param pin_cal=0 pin_s=1 pin_m3=1 pin_m2=1 pin_m1=1 pin_m0=1 t_sleep=1

.save v(out) v(vdda) i(vmacro)

.control
let trip = 0
let half = 0
let t_search = 10e-9
stop when time > $&t_search

* A 40 ps step gives the power of a 20 ps step within 0.1 uW, in a quarter
* less CPU time.
tran 40p 512n
let half = v(vdda)[0] / 2

* Code +15
.include trip_search.inc
let trip_plus15 = trip
let swing = 5e-3
let t_start = t_search + 10e-9
.include power_window.inc
let power_plus15_uw = power_window_uw
let swing = 1e-3
let t_start = t_search + 10e-9
.include power_window.inc
let power_small_plus15_uw = power_window_uw

* Code -15
alter vset_s dc = 0
.include trip_search.inc
let trip_minus15 = trip
let swing = 5e-3
let t_start = t_search + 10e-9
.include power_window.inc
let power_minus15_uw = power_window_uw
let swing = 1e-3
let t_start = t_search + 10e-9
.include power_window.inc
let power_small_minus15_uw = power_window_uw

* Figures
let trip_plus15_mv = trip_plus15 * 1e3
let trip_minus15_mv = trip_minus15 * 1e3
let power_small_uw = power_small_plus15_uw
if power_small_minus15_uw > power_small_uw
  let power_small_uw = power_small_minus15_uw
end
let power_uw = power_plus15_uw
if power_minus15_uw > power_uw
  let power_uw = power_minus15_uw
end
if power_small_uw > power_uw
  let power_uw = power_small_uw
end
print trip_plus15_mv
print trip_minus15_mv
print power_plus15_uw
print power_minus15_uw
print power_small_plus15_uw
print power_small_minus15_uw
print power_uw
print power_small_uw
.endc

.end
