* ============================================================================
* el_switch.spice  Input switches, series and common-mode shunt gates
* ============================================================================

.subckt el_switch inp inn vcm cal inp_i inn_i vdd vss

* CAL inverter
xinvn  calb  cal   vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ long channel, off in power-down
xinvp  calb  cal   vdd    vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26  ps=2.26  $ 1 ns CALB edge at ss_cold, within one clock

* Series gates, on while CAL is low
xsnp   inp_i calb  inp    vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ carries tt and ff_hot
xspp   inp_i cal   inp    vdd sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ 4.3 kohm at ss_cold, 0.9 V
xsnn   inn_i calb  inn    vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xspn   inn_i cal   inn    vdd sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 ad=1.74  as=1.74  pd=12.58 ps=12.58

* Shunt gates to VCM, on while CAL is high
xhnp   inp_i cal   vcm    vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xhpp   inp_i calb  vcm    vdd sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 ad=1.74  as=1.74  pd=12.58 ps=12.58
xhnn   inn_i cal   vcm    vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xhpn   inn_i calb  vcm    vdd sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 ad=1.74  as=1.74  pd=12.58 ps=12.58

.ends el_switch
