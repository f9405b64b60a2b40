* ============================================================================
* el_trim.spice  Sign-magnitude MOS-capacitor trim bank with decoder
* ============================================================================
.subckt el_trim dp dn cal trim_s trim_m3 trim_m2 trim_m1 trim_m0 vdd vss

* ----------------------------------------------------------------------------
* Decoder
* ----------------------------------------------------------------------------
* A control node low turns its capacitors on. The pull-downs carry the channel
* charge while D+ and D- fall, so they are short and scaled with the load.
* The pull-ups are scaled too, because an off-state node that follows D+ or D-
* gives an offset that changes with TRIM_S. They are at least 0.35 um long to
* avoid the leakage of a 0.15 um pfet_01v8 at ff_hot (about 50 nA/um).

* Sign inverter
xmsn    sign_n  trim_s   vss     vss  sky130_fd_pr__nfet_01v8   w=1.5   l=0.15   ad=0.435  as=0.435  pd=3.58  ps=3.58  $ D- side follows TRIM_S within 1 ns
xmsp    sign_n  trim_s   vdd     vdd  sky130_fd_pr__pfet_01v8   w=4     l=0.35   ad=1.16   as=1.16   pd=8.58  ps=8.58  $ drives the D- decoder gates, 0.83 ns at ss_cold

* D+ bit 3
xmp3pa  ctl_p3  trim_s   vdd     vdd  sky130_fd_pr__pfet_01v8   w=2     l=0.35   ad=0.58   as=0.58   pd=4.58  ps=4.58  $ holds off-state S/D against coupling
xmp3pb  ctl_p3  trim_m3  vdd     vdd  sky130_fd_pr__pfet_01v8   w=2     l=0.35   ad=0.58   as=0.58   pd=4.58  ps=4.58
xmp3na  ctl_p3  trim_s   stk_p3  vss  sky130_fd_pr__nfet_01v8   w=1     l=0.15   ad=0.29   as=0.29   pd=2.58  ps=2.58  $ RC under 10 ps with 8 units
xmp3nb  stk_p3  trim_m3  vss     vss  sky130_fd_pr__nfet_01v8   w=1     l=0.15   ad=0.29   as=0.29   pd=2.58  ps=2.58

* D+ bit 2
xmp2pa  ctl_p2  trim_s   vdd     vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.35   ad=0.29   as=0.29   pd=2.58  ps=2.58
xmp2pb  ctl_p2  trim_m2  vdd     vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.35   ad=0.29   as=0.29   pd=2.58  ps=2.58
xmp2na  ctl_p2  trim_s   stk_p2  vss  sky130_fd_pr__nfet_01v8   w=0.5   l=0.15   ad=0.145  as=0.145  pd=1.58  ps=1.58
xmp2nb  stk_p2  trim_m2  vss     vss  sky130_fd_pr__nfet_01v8   w=0.5   l=0.15   ad=0.145  as=0.145  pd=1.58  ps=1.58

* D+ bit 1
xmp1pa  ctl_p1  trim_s   vdd     vdd  sky130_fd_pr__pfet_01v8   w=0.5   l=0.35   ad=0.145  as=0.145  pd=1.58  ps=1.58
xmp1pb  ctl_p1  trim_m1  vdd     vdd  sky130_fd_pr__pfet_01v8   w=0.5   l=0.35   ad=0.145  as=0.145  pd=1.58  ps=1.58
xmp1na  ctl_p1  trim_s   stk_p1  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.15   ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp1nb  stk_p1  trim_m1  vss     vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.15   ad=0.122  as=0.122  pd=1.42  ps=1.42

* D+ bit 0
xmp0pa  ctl_p0  trim_s   vdd     vdd  sky130_fd_pr__pfet_01v8   w=0.42  l=0.35   ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp0pb  ctl_p0  trim_m0  vdd     vdd  sky130_fd_pr__pfet_01v8   w=0.42  l=0.35   ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp0na  ctl_p0  trim_s   stk_p0  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.15   ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp0nb  stk_p0  trim_m0  vss     vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.15   ad=0.122  as=0.122  pd=1.42  ps=1.42

* D- bit 3
xmn3pa  ctl_n3  sign_n   vdd     vdd  sky130_fd_pr__pfet_01v8   w=2     l=0.35   ad=0.58   as=0.58   pd=4.58  ps=4.58  $ holds off-state S/D against coupling
xmn3pb  ctl_n3  trim_m3  vdd     vdd  sky130_fd_pr__pfet_01v8   w=2     l=0.35   ad=0.58   as=0.58   pd=4.58  ps=4.58
xmn3na  ctl_n3  sign_n   stk_n3  vss  sky130_fd_pr__nfet_01v8   w=1     l=0.15   ad=0.29   as=0.29   pd=2.58  ps=2.58  $ RC under 10 ps with 8 units
xmn3nb  stk_n3  trim_m3  vss     vss  sky130_fd_pr__nfet_01v8   w=1     l=0.15   ad=0.29   as=0.29   pd=2.58  ps=2.58

* D- bit 2
xmn2pa  ctl_n2  sign_n   vdd     vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.35   ad=0.29   as=0.29   pd=2.58  ps=2.58
xmn2pb  ctl_n2  trim_m2  vdd     vdd  sky130_fd_pr__pfet_01v8   w=1     l=0.35   ad=0.29   as=0.29   pd=2.58  ps=2.58
xmn2na  ctl_n2  sign_n   stk_n2  vss  sky130_fd_pr__nfet_01v8   w=0.5   l=0.15   ad=0.145  as=0.145  pd=1.58  ps=1.58
xmn2nb  stk_n2  trim_m2  vss     vss  sky130_fd_pr__nfet_01v8   w=0.5   l=0.15   ad=0.145  as=0.145  pd=1.58  ps=1.58

* D- bit 1
xmn1pa  ctl_n1  sign_n   vdd     vdd  sky130_fd_pr__pfet_01v8   w=0.5   l=0.35   ad=0.145  as=0.145  pd=1.58  ps=1.58
xmn1pb  ctl_n1  trim_m1  vdd     vdd  sky130_fd_pr__pfet_01v8   w=0.5   l=0.35   ad=0.145  as=0.145  pd=1.58  ps=1.58
xmn1na  ctl_n1  sign_n   stk_n1  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.15   ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn1nb  stk_n1  trim_m1  vss     vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.15   ad=0.122  as=0.122  pd=1.42  ps=1.42

* D- bit 0
xmn0pa  ctl_n0  sign_n   vdd     vdd  sky130_fd_pr__pfet_01v8   w=0.42  l=0.35   ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn0pb  ctl_n0  trim_m0  vdd     vdd  sky130_fd_pr__pfet_01v8   w=0.42  l=0.35   ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn0na  ctl_n0  sign_n   stk_n0  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.15   ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn0nb  stk_n0  trim_m0  vss     vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.15   ad=0.122  as=0.122  pd=1.42  ps=1.42

* D+ half unit
xmphpa  ctl_ph  cal      vdd     vdd  sky130_fd_pr__pfet_01v8   w=0.42  l=0.35   ad=0.122  as=0.122  pd=1.42  ps=1.42
xmphpb  ctl_ph  sign_n   vdd     vdd  sky130_fd_pr__pfet_01v8   w=0.42  l=0.35   ad=0.122  as=0.122  pd=1.42  ps=1.42
xmphna  ctl_ph  cal      stk_ph  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.15   ad=0.122  as=0.122  pd=1.42  ps=1.42
xmphnb  stk_ph  sign_n   vss     vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.15   ad=0.122  as=0.122  pd=1.42  ps=1.42

* D- half unit
xmnhpa  ctl_nh  cal      vdd     vdd  sky130_fd_pr__pfet_01v8   w=0.42  l=0.35   ad=0.122  as=0.122  pd=1.42  ps=1.42
xmnhpb  ctl_nh  trim_s   vdd     vdd  sky130_fd_pr__pfet_01v8   w=0.42  l=0.35   ad=0.122  as=0.122  pd=1.42  ps=1.42
xmnhna  ctl_nh  cal      stk_nh  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.15   ad=0.122  as=0.122  pd=1.42  ps=1.42
xmnhnb  stk_nh  trim_s   vss     vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.15   ad=0.122  as=0.122  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* D+ bank
* ----------------------------------------------------------------------------

* Half unit
xcph    ctl_ph  dp       ctl_ph  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.175  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ half the unit step

* Bit 0
xcp0_0  ctl_p0  dp       ctl_p0  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ 31 mV at code 15 at ss_cold, LSB near 2 mV

* Bit 1
xcp1_0  ctl_p1  dp       ctl_p1  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42
xcp1_1  ctl_p1  dp       ctl_p1  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42

* Bit 2
xcp2_0  ctl_p2  dp       ctl_p2  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42
xcp2_1  ctl_p2  dp       ctl_p2  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42
xcp2_2  ctl_p2  dp       ctl_p2  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42
xcp2_3  ctl_p2  dp       ctl_p2  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42

* Bit 3
xcp3_0  ctl_p3  dp       ctl_p3  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42
xcp3_1  ctl_p3  dp       ctl_p3  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42
xcp3_2  ctl_p3  dp       ctl_p3  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42
xcp3_3  ctl_p3  dp       ctl_p3  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42
xcp3_4  ctl_p3  dp       ctl_p3  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42
xcp3_5  ctl_p3  dp       ctl_p3  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42
xcp3_6  ctl_p3  dp       ctl_p3  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42
xcp3_7  ctl_p3  dp       ctl_p3  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* D- bank
* ----------------------------------------------------------------------------

* Half unit
xcnh    ctl_nh  dn       ctl_nh  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.175  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ half the unit step

* Bit 0
xcn0_0  ctl_n0  dn       ctl_n0  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ 31 mV at code 15 at ss_cold, LSB near 2 mV

* Bit 1
xcn1_0  ctl_n1  dn       ctl_n1  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42
xcn1_1  ctl_n1  dn       ctl_n1  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42

* Bit 2
xcn2_0  ctl_n2  dn       ctl_n2  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42
xcn2_1  ctl_n2  dn       ctl_n2  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42
xcn2_2  ctl_n2  dn       ctl_n2  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42
xcn2_3  ctl_n2  dn       ctl_n2  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42

* Bit 3
xcn3_0  ctl_n3  dn       ctl_n3  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42
xcn3_1  ctl_n3  dn       ctl_n3  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42
xcn3_2  ctl_n3  dn       ctl_n3  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42
xcn3_3  ctl_n3  dn       ctl_n3  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42
xcn3_4  ctl_n3  dn       ctl_n3  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42
xcn3_5  ctl_n3  dn       ctl_n3  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42
xcn3_6  ctl_n3  dn       ctl_n3  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42
xcn3_7  ctl_n3  dn       ctl_n3  vss  sky130_fd_pr__nfet_01v8   w=0.42  l=0.32   ad=0.122  as=0.122  pd=1.42  ps=1.42

.ends el_trim
