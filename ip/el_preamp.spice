* ============================================================================
* el_preamp.spice  Stage 1, double-tail current-sense preamplifier
* ============================================================================
.subckt el_preamp inp_i inn_i clk_i dp dn vdd vss

* Tail
xmtail  tail  clk_i  vss   vss  sky130_fd_pr__nfet_01v8      w=1.75 l=0.5  ad=0.508  as=0.508  pd=4.08   ps=4.08   $ sets the 0.7 V delay at ss_cold

* Input pair, common-centroid quad
* Each instance has two fingers around a shared drain to keep D+ and D- light.
xminp1  dp    inp_i  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.5  nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16   $ 4 um2 a side, untrimmed sigma against D load
xminn1  dn    inn_i  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.5  nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16
xminn2  dn    inn_i  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.5  nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16
xminp2  dp    inp_i  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.5  nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16

* Precharge
xmprep  dp    clk_i  vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.8  l=0.15  ad=0.232  as=0.232  pd=2.18   ps=2.18   $ 1.8 ns to VDD-10 mV at ss_cold, code 15
xmpren  dn    clk_i  vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.8  l=0.15  ad=0.232  as=0.232  pd=2.18   ps=2.18

.ends el_preamp
