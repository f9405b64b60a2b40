* =============================================================================
* function.inc  Calibration from enable, then a decision pattern
* =============================================================================
* Edges of CLK at the source are at 2 ns + k * 5 ns. en rises at 8.5 ns, so
* E0 is edge k = 2 and READY is due at E21 (k = 23). The pattern starts at
* E21, one decision an edge; each input is set 2 ns before its edge.

.include ../ip/ember_latch.spice
.include fixture.inc
.include controller.inc

.param period=5n t_first=2n pulses=40 vcm=0.9

* Reset, enable and recalibration request
vrst      rst_n   0  pwl(0 0 1n 0 1.1n {vdd})
ven       en      0  pwl(0 0 8.5n 0 8.6n {vdd})
vrecal    recal   0  0

* Pattern: 5 mV first, runs of one sign, large inputs
vdiff     vdiff   0  pwl(0 5m 115n 5m 115.1n 5m 120n 5m 120.1n -5m 125n -5m 125.1n -5m
+                        130n -5m 130.1n -5m 135n -5m 135.1n 5m 140n 5m 140.1n 5m
+                        145n 5m 145.1n 5m 150n 5m 150.1n -5m 155n -5m 155.1n 100m
+                        160n 100m 160.1n -100m 165n -100m 165.1n 5m 170n 5m 170.1n -5m
+                        175n -5m 175.1n 300m 180n 300m 180.1n -300m 185n -300m 185.1n -5m
+                        190n -5m 190.1n 5m)

.save v(clk) v(out) v(q) v(ready) v(en) v(vdiff) v(vdda) v(trim_s) v(trim_m3) v(trim_m2) v(trim_m1) v(trim_m0)

.control
tran 20p 199n
let half = v(vdda)[0] / 2
let errors = 0
let judged = 0

* Clocks from enable to READY, and READY early
meas tran t_enable when v(en)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
let ready_cycles = 0
let edge = 1
while edge <= 40
  meas tran t_edge when v(clk)=$&half rise=$&edge
  if (t_edge > t_enable) & (t_edge < t_ready)
    let ready_cycles = ready_cycles + 1
  end
  let edge = edge + 1
end
if ready_cycles < 22
  echo "READY rose after $&ready_cycles edges, before the edge of the first valid decision"
  let errors = errors + 1
end

* Decisions
* Before E1 the core has made no decision, and OUT may still sit where the
* operating point left the SR latch, so judging starts at the capture of E1.
let first_edge = 5
let last_edge = 40
.include judge.inc
if judged < 16
  echo "only $&judged decisions were judged"
  let errors = errors + 16 - judged
end

* Slowest and fastest decision from E1 on, for the controller's input delay
let first_edge = 4
.include decision_times.inc

* Trim code after calibration, printed for the record
let code = 0
.include read_code.inc
print code
print judged
print ready_cycles
print decision_max_ns
print decision_min_ns
print errors
.endc
