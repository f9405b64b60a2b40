* ============================================================================
* el_srlatch.spice  Stage 3, NAND SR latch with differential inputs
* ============================================================================

.subckt el_srlatch lp ln out outb vdd vss

* Set and reset inputs
* Each input NMOS has its source on the opposite stage 2 output, so it
* conducts only once its own side leads the other by a threshold voltage.
* LP and LN rising together, as in a metastable stage 2, never trip either
* input. Both setb and rstb are high at the start of every decision, so the
* charge that they return into LP and LN does not depend on the last one.
xsp    setb  ln     vdd   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ holds setb, low crowbar
xsn    setb  ln     lp    vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ setb fall under 0.15 ns at ss_cold
xrp    rstb  lp     vdd   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ holds rstb, low crowbar
xrn    rstb  lp     ln    vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ rstb fall under 0.15 ns at ss_cold

* NAND latch on light inner nodes
* The devices of the regenerative loop are low-threshold. At ss_cold the
* standard devices barely conduct at the latch's metastable level, where a
* set that is partial when CLK falls then took several ns to finish.
xqp1   q     setb   vdd   vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.2  ad=0.244 as=0.244 pd=2.26  ps=2.26  $ set edge
xqp2   q     qb     vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=0.6  l=0.5  ad=0.174 as=0.174 pd=1.78  ps=1.78  $ 0.5 um long for leakage at ff_hot
xqn1   q     setb   qm    vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xqn2   qm    qb     vss   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ loop gain at the metastable level
xbp1   qb    rstb   vdd   vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.2  ad=0.244 as=0.244 pd=2.26  ps=2.26  $ reset edge
xbp2   qb    q      vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=0.6  l=0.5  ad=0.174 as=0.174 pd=1.78  ps=1.78  $ 0.5 um long for leakage at ff_hot
xbn1   qb    rstb   bm    vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
xbn2   bm    q      vss   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ loop gain at the metastable level

* Output drivers
xop    out   qb     vdd   vdd sky130_fd_pr__pfet_01v8     w=1    l=0.2  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ out rise into 7 fF
xon    out   qb     vss   vss sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xobp   outb  q      vdd   vdd sky130_fd_pr__pfet_01v8     w=1    l=0.2  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ same load on q and qb
xobn   outb  q      vss   vss sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

.ends el_srlatch
