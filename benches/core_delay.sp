EMBER-LATCH core delay, clock edge to OUT at 5 mV
* =============================================================================
* core_delay.sp  Core alone behind the input switches, +5 mV and -5 mV
* =============================================================================
* The core's inputs are driven as in the macro: 1 kohm sources through the
* input switches with CAL low. The switches are the schematic el_switch.

.include ../ip/el_switch.spice
.include ../ip/el_core.spice
.include drive.inc
.include static_pins.inc

* Timing
.param period=5n duty=0.45 t_first=2n pulses=6 vcm=0.9
.param pin_cal=0 pin_s=0 pin_m3=0 pin_m2=0 pin_m1=0 pin_m0=0 t_sleep=1

* Core and its drivers
xswitch   inp inn vcm cal inp_i inn_i vdda 0                                            el_switch
xcore     inp_i inn_i clk pd cal trim_s trim_m3 trim_m2 trim_m1 trim_m0 out outb vdda 0  el_core

* One decision each edge, input changed in the low phase
vdiff     vdiff   0  pulse(-5m 5m 4.5n 100p 100p 4.9n 10n)

.tran 10p 26n
.save v(clk) v(out)

* Edge 3 decides high, edge 4 low
.meas tran d_rise trig v(clk) val={vdd/2} td=16.5n rise=1 targ v(out) val={vdd/2} td=16.5n rise=1
.meas tran d_fall trig v(clk) val={vdd/2} td=21.5n rise=1 targ v(out) val={vdd/2} td=21.5n fall=1
.meas tran delay_rise_ns param='d_rise*1e9'
.meas tran delay_fall_ns param='d_fall*1e9'
.meas tran delay_ns      param='max(d_rise, d_fall)*1e9'

.end
