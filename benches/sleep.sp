EMBER-LATCH power-down current
* =============================================================================
* sleep.sp  Macro supply current with PD high and CLK held low
* =============================================================================

.include ../ip/ember_latch.spice
.include fixture.inc
.include static_pins.inc

* Four decisions, then the clock stops low
.param period=5n duty=0.5 t_first=2n pulses=4 vcm=0.9
.param pin_cal=0 pin_s=0 pin_m3=0 pin_m2=0 pin_m1=0 pin_m0=0

* Power-down after the last decision
.param t_sleep=19.5n

vdiff     vdiff   0  pulse(-5m 5m 4.5n 100p 100p 4.9n 10n)

.tran 100p 1.2u
.save v(out) v(pd) i(vmacro)

* Leakage once the internal nodes have settled. Stage 1's tail node charges
* through the input pair after the last edge, and its current falls as 1/t
* for about a microsecond.
.meas tran idd_sleep avg i(vmacro) from=1u to=1.2u
.meas tran idd_na param='-idd_sleep*1e9'

.end
