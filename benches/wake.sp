EMBER-LATCH decisions at the second edge after power-down
* =============================================================================
* wake.sp  Calibrate, then two power-downs and wakes of opposite sign
* =============================================================================
* Edges of CLK at the source are at 2 ns + k * 5 ns. After calibration
* (READY at k = 23) the decisions of k = 23 to 27 end on +5 mV, en falls
* (PD at k = 27), and the wake (E1 at k = 30, E2 at k = 31) decides -5 mV.
* The decisions of k = 31 to 34 end on -5 mV, en falls again (PD at
* k = 34), and the second wake (E1 at k = 38, E2 at k = 39) decides +5 mV.

.include ../ip/ember_latch.spice
.include fixture.inc
.include controller.inc

.param period=5n duty=0.45 t_first=2n pulses=42 vcm=0.9

vrst      rst_n   0  pwl(0 0 1n 0 1.1n {vdd})
ven       en      0  pwl(0 0 8.5n 0 8.6n {vdd} 135.5n {vdd} 135.6n 0 150.5n 0 150.6n {vdd}
+                        170.5n {vdd} 170.6n 0 190.5n 0 190.6n {vdd})
vrecal    recal   0  0
vdiff     vdiff   0  pwl(0 5m 120n 5m 120.1n -5m 130n -5m 130.1n 5m 140n 5m 140.1n -5m
+                        180n -5m 180.1n 5m)

.save v(clk) v(out) v(q) v(ready) v(vdiff) v(vdda) v(trim_s) v(trim_m3) v(trim_m2) v(trim_m1) v(trim_m0)

.control
let half = 0
let code = 0
let code_before = 0
let errors = 0
let judged = 0
stop when time > 130e-9
tran 20p 209n

* Code before the first power-down
let half = v(vdda)[0] / 2
.include read_code.inc
let code_before = code
delete all
resume

* READY must still be low at the capture of each wake's E2 decision
foreach edge 32 40
  meas tran t_capture when v(clk)=$&half rise=$edge
  meas tran ready_seen find v(ready) at=$&t_capture
  if ready_seen > half
    echo "READY high at capture $edge, before the first valid decision"
    let errors = errors + 1
  end
end

* Decisions, 9 of them with READY high
* Before E1 the core has made no decision, and OUT may still sit where the
* operating point left the SR latch, so judging starts at the capture of E1.
let first_edge = 5
let last_edge = 42
.include judge.inc
if judged < 9
  echo "only $&judged decisions were judged"
  let errors = errors + 9 - judged
end

* Code kept through both power-downs
.include read_code.inc
if code ne code_before
  echo "code $&code_before before power-down, $&code after the wakes"
  let errors = errors + 1
end
print code
print judged
print errors
.endc

.end
