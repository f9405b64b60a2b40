* ============================================================================
* el_preamp.spice  Stage 1, double-tail current-sense preamplifier
* ============================================================================
.subckt el_preamp inp_i inn_i clk_i dp dn vdd vss

* Tail
xmtail  tail  clk_i  vss   vss  sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 0.34 ns to VDD-0.5 at ss_cold

* Input pair, common-centroid quad
* Each instance has two fingers around a shared drain to keep D+ and D- light.
xminp1  dp    inp_i  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.5  nf=2  ad=0.87  as=1.74  pd=6.58  ps=13.16  $ 6 um2 a side for matching
xminn1  dn    inn_i  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.5  nf=2  ad=0.87  as=1.74  pd=6.58  ps=13.16
xminn2  dn    inn_i  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.5  nf=2  ad=0.87  as=1.74  pd=6.58  ps=13.16
xminp2  dp    inp_i  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.5  nf=2  ad=0.87  as=1.74  pd=6.58  ps=13.16

* Precharge
xmprep  dp    clk_i  vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.8  l=0.15  ad=0.232  as=0.232  pd=2.18   ps=2.18   $ 1.8 ns to VDD-10 mV at ss_cold, code 15
xmpren  dn    clk_i  vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.8  l=0.15  ad=0.232  as=0.232  pd=2.18   ps=2.18

.ends el_preamp
