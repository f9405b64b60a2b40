EMBER-LATCH kickback on the input pins through 1 kohm
* =============================================================================
* kick.sp  Peak pin disturbance after each clock edge
* =============================================================================
* CAL low, code 0, a steady +5 mV input. The kick is the pin voltage less the
* source voltage behind the 1 kohm, on each pin and across the two, taken in
* the fifth period, as its largest excursion after the rising edge (high
* phase) and after the falling edge (low phase). Each is printed with its
* sign.

.include ../ip/ember_latch.spice
.include fixture.inc
.include static_pins.inc

* Timing
.param period=5n duty=0.45 t_first=2n pulses=6 vcm=0.9
.param pin_cal=0 pin_s=0 pin_m3=0 pin_m2=0 pin_m1=0 pin_m0=0 t_sleep=1

vdiff     vdiff   0  5m

.save v(inp) v(inn) v(inp_src) v(inn_src)

.control
let t_rise = 22e-9
let t_fall = 24.2e-9
let t_next = 27e-9
tran 10p 28n

.include kick_peaks.inc

* Figures
let kick_rise_inp_mv = peak_rise_p
let kick_rise_inn_mv = peak_rise_n
let kick_rise_diff_mv = peak_rise_d
let kick_fall_inp_mv = peak_fall_p
let kick_fall_inn_mv = peak_fall_n
let kick_fall_diff_mv = peak_fall_d
print kick_rise_inp_mv
print kick_rise_inn_mv
print kick_rise_diff_mv
print kick_fall_inp_mv
print kick_fall_inn_mv
print kick_fall_diff_mv
print kick_mv
print kick_diff_mv
.endc

.end
