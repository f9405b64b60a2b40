EMBER-LATCH trim settling ahead of a clock edge
* =============================================================================
* trim_settle.sp  TRIM_S and TRIM_M3 changes ahead of a clock edge
* =============================================================================
* TRIM_S is changed between codes -15 and +15 with TRIM_M3 to TRIM_M0 high,
* and TRIM_M3 between codes +7 and +15 with the other trim pins high. Both
* edges of the band are found at each of the three codes first.

.include ../ip/ember_latch.spice
.include fixture.inc
.include static_pins.inc
.include search_input.inc

.param period=5n duty=0.45 t_first=2n pulses=278 vcm=0.9
.param pin_cal=0 pin_s=0 pin_m3=1 pin_m2=1 pin_m1=1 pin_m0=1 t_sleep=1

.save v(clk) v(out) v(vdda) v(trim_s) v(trim_m3)

.control
let trip = 0
let settle_worst = 0
let high = 0
let t_search = 10e-9
stop when time > $&t_search
tran 20p 1380.5n
let high = v(vdda)[0]

* Code -15
.include trip_edges.inc
let trip_minus15 = trip_upper
let band_minus15 = band

* Code +15
alter vset_s dc = $&high
.include trip_edges.inc
let trip_plus15 = trip_upper
let band_plus15 = band

* Code +7
alter vset_m3 dc = 0
.include trip_edges.inc
let trip_plus7 = trip_upper
let band_plus7 = band

* TRIM_M3 between +7 and +15
set pin = m3
let trip_low = trip_plus7
let band_low = band_plus7
let trip_high = trip_plus15
let band_high = band_plus15
.include settle_bisect.inc
let trim_settle_m3_rise_ns = settle_rise * 1e9
let trim_settle_m3_fall_ns = settle_fall * 1e9
let input_m3_rise_mv = input_rise * 1e3
let input_m3_fall_mv = input_fall * 1e3

* TRIM_S between -15 and +15. The bisection left a waveform on vset_m3,
* which a DC value would not override, so TRIM_M3 is set high by one too.
alter vset_m3 pwl = [ 0 $&high 1 $&high ]
set pin = s
let trip_low = trip_minus15
let band_low = band_minus15
let trip_high = trip_plus15
let band_high = band_plus15
.include settle_bisect.inc
let trim_settle_s_rise_ns = settle_rise * 1e9
let trim_settle_s_fall_ns = settle_fall * 1e9
let input_s_rise_mv = input_rise * 1e3
let input_s_fall_mv = input_fall * 1e3

* Figures
let trip_minus15_mv = trip_minus15 * 1e3
let trip_plus7_mv = trip_plus7 * 1e3
let trip_plus15_mv = trip_plus15 * 1e3
let trim_settle_ns = settle_worst * 1e9
print trip_minus15_mv
print trip_plus7_mv
print trip_plus15_mv
print input_m3_rise_mv
print input_m3_fall_mv
print input_s_rise_mv
print input_s_fall_mv
print trim_settle_m3_rise_ns
print trim_settle_m3_fall_ns
print trim_settle_s_rise_ns
print trim_settle_s_fall_ns
print trim_settle_ns
.endc

.end
