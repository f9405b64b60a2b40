Power window against a load of known current and a toggling output
* =============================================================================
* power_known.sp  Known-answer case for power_window.inc
* =============================================================================
* The supply source vmacro feeds a 50 uA load at 1.8 V, so the window must
* give 90 uW. OUT rises every 10 ns from 5 ns on. The runner may hold OUT
* low instead, and then the window must fail. The trip point is 2 mV and the
* swing 1 mV, so the test level must step between 1 mV and 3 mV.

.option reltol=1e-4

vmacro    vdda    0  1.8
iload     vdda    0  50u
vtest     test    0  0
vout      out     0  pulse(0 1.8 5n 100p 100p 4.9n 10n)

.control
let trip = 2e-3
let half = 0.9
let swing = 1e-3
let t_search = 10e-9
stop when time > $&t_search
tran 20p 80n
let t_start = t_search + 10e-9
.include ../../benches/power_window.inc
print power_window_uw
meas tran test_high max v(test) from=$&t_start to=$&t_end
meas tran test_low min v(test) from=$&t_start to=$&t_end
let test_high_mv = test_high * 1e3
let test_low_mv = test_low * 1e3
print test_high_mv
print test_low_mv
.endc

.end
