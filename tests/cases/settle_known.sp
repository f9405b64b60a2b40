Trim settling bisection against a stand-in with known code delays
* =============================================================================
* settle_known.sp  Known-answer case for settle_bisect.inc
* =============================================================================
* The stand-in decides at each rising CLK edge against trip_low or trip_high,
* as the code that it sees. That code follows TRIM_S delay_rise after a
* rising pin and delay_fall after a falling one, through digital gates of
* 1 ps, so the bisection must give each delay. The runner sets the delays,
* the trip points and bands, and may take the pin source out.

.param delay_rise=1.3n delay_fall=0.6n trip_low=-20m trip_high=20m
.option reltol=1e-4

vdda      vdda       0  1.8
vclk      clk        0  pulse(0 1.8 2n 100p 100p 2.15n 5n)
vset_s    trim_s     0  0
vtest     test       0  0
rslew     test       test_slew  1k
cslew     test_slew  0  45f

* Decisions at both codes
bdecide_low   decide_low   0  v = (v(test_slew) > trip_low) ? 1.8 : 0
bdecide_high  decide_high  0  v = (v(test_slew) > trip_high) ? 1.8 : 0
astandin_in   [clk trim_s decide_low decide_high]  [clk_d pin_d low_d high_d]  standin_in
.model standin_in  adc_bridge (in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

* Code seen, and the decision of that code
aseen         pin_d  seen_d  code_delay
.model code_delay  d_buffer (rise_delay={delay_rise} fall_delay={delay_fall})
aseen_n       seen_d  seen_n_d  gate
apick_high    [seen_d high_d]  picked_high_d  and_gate
apick_low     [seen_n_d low_d]  picked_low_d  and_gate
apick         [picked_high_d picked_low_d]  decided_d  or_gate
.model gate      d_inverter (rise_delay=1p fall_delay=1p)
.model and_gate  d_and (rise_delay=1p fall_delay=1p)
.model or_gate   d_or (rise_delay=1p fall_delay=1p)

* Output register
aregister     decided_d  clk_d  NULL  NULL  out_d  NULL  register
.model register  d_dff (clk_delay=50p set_delay=50p reset_delay=50p ic=0 rise_delay=50p fall_delay=50p)
aout          [out_d]  [out]  standin_out
.model standin_out  dac_bridge (out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p)

.control
let trip_low = -20e-3
let band_low = 0
let trip_high = 20e-3
let band_high = 0
let settle_worst = 0
let t_search = 10e-9
stop when time > $&t_search
tran 20p 380.5n
set pin = s
.include ../../benches/settle_bisect.inc
let settle_rise_ns = settle_rise * 1e9
let settle_fall_ns = settle_fall * 1e9
let settle_worst_ns = settle_worst * 1e9
let input_rise_mv = input_rise * 1e3
let input_fall_mv = input_fall * 1e3
print settle_rise_ns
print settle_fall_ns
print settle_worst_ns
print input_rise_mv
print input_fall_mv
.endc

.end
