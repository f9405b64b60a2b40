EMBER-LATCH CLK pin capacitance from the clock driver's charge
* =============================================================================
* clk_cap.sp  Charge into the CLK pin per clock edge
* =============================================================================
* The macro's CLK pin is fed from the kit clock buffer through a 0 V probe,
* so the probe carries the pin's current alone and the capture flip-flop's
* clock input stays outside it. Decisions alternate +5 mV and -5 mV at
* code 0, as in the delay bench.

.include ../ip/ember_latch.spice
.include drive.inc
.include static_pins.inc

* Timing
.param period=5n duty=0.45 t_first=2n pulses=8 vcm=0.9
.param pin_cal=0 pin_s=0 pin_m3=0 pin_m2=0 pin_m1=0 pin_m0=0 t_sleep=1

* Macro behind the probe
vclk_pin  clk      clk_pin  0
xmacro    inp inn vcm clk_pin pd cal trim_s trim_m3 trim_m2 trim_m1 trim_m0 out outb vdda 0  ember_latch

vdiff     vdiff    0  pulse(-5m 5m 4.5n 100p 100p 4.9n 10n)

.save v(clk) v(vdda) i(vclk_pin)

.control
tran 10p 40n
let half = v(vdda)[0] / 2
let first_edge = 3
let last_edge = 6
.include clk_charge.inc
print clk_charge_fc
print clk_cap_fall_ff
print clk_cap_ff
print clk_power_uw
.endc

.end
