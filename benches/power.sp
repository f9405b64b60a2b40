EMBER-LATCH active power at 200 MHz
* =============================================================================
* power.sp  Macro supply power, alternating decisions at 200 MHz
* =============================================================================

.include ../ip/ember_latch.spice
.include fixture.inc
.include static_pins.inc

* Timing
.param period=5n duty=0.5 t_first=2n pulses=14 vcm=0.9
.param pin_cal=0 pin_s=0 pin_m3=0 pin_m2=0 pin_m1=0 pin_m0=0 t_sleep=1

* Input sign changes every cycle
vdiff     vdiff   0  pulse(-5m 5m 4.5n 100p 100p 4.9n 10n)

.tran 10p 63n
.save v(out) i(vmacro)

* Ten whole periods after the first two
.meas tran idd_avg avg i(vmacro) from=11.5n to=61.5n

* The window must hold five rises of OUT, one every other decision. The power
* figure rests on that measure, so a macro that stops deciding voids the run
* instead of reporting a low power.
.meas tran fifth_rise when v(out)={vdd/2} rise=5 td=11.5n
.meas tran power_uw param='-idd_avg*vdd*1e6 + 0*fifth_rise'

.end
