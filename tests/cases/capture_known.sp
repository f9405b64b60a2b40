Capture bisection against a stand-in with known captured edges
* =============================================================================
* capture_known.sp  Known-answer case for capture_bisect.inc
* =============================================================================
* OUT follows the test level 2.15 ns late through a matched line, so a trial's
* level stands from just after its own clock edge to just after the next,
* where a flip-flop captures it. The flip-flop reads high from upper up and
* from just over lower up to the middle of the two. Within near of upper, OUT
* sits crawl_upper away from the rail that the flip-flop reads, and within
* near of lower crawl_lower away, so the final trial of each bisection is
* known too. The runner may swap the two levels or move upper out of its
* window.

.param upper=0.4123e-3 lower=-1.0377e-3 near=0.1e-3 crawl_upper=0.45 crawl_lower=0.27
.param middle={(upper + lower) / 2}
.option reltol=1e-4

vdda      vdda       0  1.8
vclk      clk        0  pulse(0 1.8 2n 100p 100p 2.15n 5n)
vtest     test       0  0
rslew     test       test_slew  1k
cslew     test_slew  0  45f

* Decision delay
bline     line_drive 0  v = v(test_slew)
rsource   line_drive line_in  50
tdecide   line_in    0  line_out  0  z0=50 td=2.15n
rend      line_out   0  50
bout      out        0  v = (2 * v(line_out) >= upper + near) ? 1.8 :
+                           (2 * v(line_out) >= upper) ? 1.8 - crawl_upper :
+                           (2 * v(line_out) >= upper - near) ? crawl_upper :
+                           (2 * v(line_out) >= middle) ? 0 :
+                           (2 * v(line_out) > lower + near) ? 1.8 :
+                           (2 * v(line_out) > lower) ? 1.8 - crawl_lower :
+                           (2 * v(line_out) > lower - near) ? crawl_lower : 0

* Capture flip-flop
acapture_in   [clk out]  [clk_d out_d]  capture_in
acapture      out_d clk_d NULL NULL q_d NULL  capture_ff
acapture_out  [q_d]  [q]  capture_out
.model capture_in  adc_bridge (in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model capture_ff  d_dff (clk_delay=50p set_delay=50p reset_delay=50p ic=0 rise_delay=50p fall_delay=50p)
.model capture_out dac_bridge (out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p)

.control
let trip = 0
let capture_worst = 0
let capture_last = 0
let t_search = 10e-9
stop when time > $&t_search
tran 20p 550.5n

let lo = 0.19e-3
let hi = 0.83e-3
let steps = 26
let clear_level = -150e-3
.include ../../benches/capture_bisect.inc
let capture_upper_mv = trip * 1e3
let capture_upper_last = capture_last

let lo = -1.29e-3
let hi = -0.65e-3
let steps = 26
let clear_level = 150e-3
.include ../../benches/capture_bisect.inc
let capture_lower_mv = trip * 1e3
let capture_lower_last = capture_last

print capture_upper_mv
print capture_lower_mv
print capture_upper_last
print capture_lower_last
print capture_worst
.endc

.end
