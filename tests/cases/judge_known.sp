Capture judge against a stand-in with one wrong decision and one mid-level OUT
* =============================================================================
* judge_known.sp  Known-answer case for judge.inc
* =============================================================================
* Edges at 2 ns + k * 5 ns (rise 1 to 8). READY is seen high from capture 4,
* so captures 4 to 8 are judged (5 decisions). The decision of edge 5 is
* wrong and OUT sits at mid-rail at capture 7, so the answer is 2 errors.

vclk      clk     0  pulse(0 1.8 2n 100p 100p 2.4n 5n 8)
vready    ready   0  pwl(0 0 12.5n 0 12.6n 1.8)
vdiff     vdiff   0  pwl(0 5m 5n 5m 5.1n -5m 10n -5m 10.1n 5m 20n 5m 20.1n -5m
+                        25n -5m 25.1n -5m 30n -5m 30.1n 5m 35n 5m 35.1n -5m)
vout      out     0  pwl(0 1.8 8n 1.8 8.1n 0 13n 0 13.1n 1.8 28n 1.8 28.1n 0
+                        31n 0 31.1n 0.9 33n 0.9 33.1n 1.8 38n 1.8 38.1n 0)
vq        q       0  pwl(0 1.8 12.3n 1.8 12.4n 0 17.3n 0 17.4n 1.8 27.3n 1.8 27.4n 1.8
+                        32.3n 1.8 32.4n 0 37.3n 0 37.4n 1.8)
vvdda     vdda    0  1.8

.control
tran 20p 40n
let half = 0.9
let errors = 0
let judged = 0
let first_edge = 2
let last_edge = 8
.include ../../benches/judge.inc
print judged
print errors
.endc

.end
