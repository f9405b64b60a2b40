* ============================================================================
* el_switch.spice  Input switches, series and common-mode shunt gates
* ============================================================================

.subckt el_switch inp inn vcm cal inp_i inn_i vdd vss

* CAL inverter
xinvn  calb  cal   vss    vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ off in power-down, nfet leaks little
xinvp  calb  cal   vdd    vdd sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ on in power-down; CALB edge well inside a clock

* Series and shunt gates
* At ss_cold the gates are PMOS-only and close to threshold, so their
* resistance follows threshold mismatch steeply. Stage 1 kicks its inputs
* hard at each clock edge, and a resistance mismatch turns that kick into an
* offset that differs between the shunt path (calibration) and the series
* path (use). Wide PMOS keep both small: 24 um leaves about 0.7 mV between
* the two paths at ss_cold, where 6 um left several millivolts.

* Series gates, on while CAL is low
xsnp   inp_i calb  inp    vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ carries tt and ff_hot
xspp   inp_i cal   inp    vdd sky130_fd_pr__pfet_01v8_lvt w=24   l=0.35 ad=6.96  as=6.96  pd=48.58 ps=48.58 $ 1.1 kohm at ss_cold, see note above
xsnn   inn_i calb  inn    vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xspn   inn_i cal   inn    vdd sky130_fd_pr__pfet_01v8_lvt w=24   l=0.35 ad=6.96  as=6.96  pd=48.58 ps=48.58

* Shunt gates to VCM, on while CAL is high
xhnp   inp_i cal   vcm    vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xhpp   inp_i calb  vcm    vdd sky130_fd_pr__pfet_01v8_lvt w=24   l=0.35 ad=6.96  as=6.96  pd=48.58 ps=48.58
xhnn   inn_i cal   vcm    vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xhpn   inn_i calb  vcm    vdd sky130_fd_pr__pfet_01v8_lvt w=24   l=0.35 ad=6.96  as=6.96  pd=48.58 ps=48.58

.ends el_switch
