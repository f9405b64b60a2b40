Kick peaks against pins with known disturbances
* =============================================================================
* kick_known.sp  Known-answer case for kick_peaks.inc
* =============================================================================
* The sources sit at 0.9 V and the pins carry triangular bumps. After the
* rising edge (22 to 24.2 ns) INP dips 20 mV and INN 30 mV; after the falling
* edge (24.2 to 27 ns) INP rises 40 mV and INN 50 mV. The runner swaps the
* two pins. Either way the worst pin is 50 mV, the rising difference +10 mV
* and the falling difference -10 mV for this order.

.param drop_p=-20m drop_n=-30m rise_p=40m rise_n=50m

vinp_src  inp_src  0  0.9
vinn_src  inn_src  0  0.9
vinp      inp      0  pwl(0 0.9 22.5n 0.9 23n {0.9+drop_p} 23.5n 0.9 25n 0.9 25.5n {0.9+rise_p} 26n 0.9)
vinn      inn      0  pwl(0 0.9 22.5n 0.9 23n {0.9+drop_n} 23.5n 0.9 25n 0.9 25.5n {0.9+rise_n} 26n 0.9)

.control
let t_rise = 22e-9
let t_fall = 24.2e-9
let t_next = 27e-9
tran 10p 28n
.include ../../benches/kick_peaks.inc
print peak_rise_d
print peak_fall_d
print kick_mv
print kick_diff_mv
.endc

.end
