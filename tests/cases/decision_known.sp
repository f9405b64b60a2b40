Decision timing against a stand-in with known OUT delays
* =============================================================================
* decision_known.sp  Known-answer case for decision_times.inc
* =============================================================================
* CLK crosses 0.9 V at 2.05 ns + k * 5 ns (rise 1 to 8). OUT moves after
* rises 1, 3, 4 and 6, by delay_a, delay_b, 3.35 ns and 1.1 ns, and stays
* where it was after rises 2, 5 and 7. The rise-4 edge comes after CLK falls.

.param delay_a=1.5n delay_b=0.8n
.param t1={2.05n + delay_a} t3={12.05n + delay_b} t4=20.4n t6=28.15n

vclk      clk     0  pulse(0 1.8 2n 100p 100p 2.4n 5n 8)
vout      out     0  pwl(0 0 {t1-10p} 0 {t1+10p} 1.8 {t3-10p} 1.8 {t3+10p} 0
+                        {t4-10p} 0 {t4+10p} 1.8 {t6-10p} 1.8 {t6+10p} 0)
rload     out     0  1meg

.control
tran 10p 42n
let half = 0.9
let first_edge = 1
let last_edge = 8
.include ../../benches/decision_times.inc
print decision_max_ns
print decision_min_ns
print timed
.endc

.end
