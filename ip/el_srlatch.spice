* ============================================================================
* el_srlatch.spice  Stage 3, NAND SR latch with differential inputs
* ============================================================================

.subckt el_srlatch lp ln out outb vdd vss

* Set and reset inputs
* Each input NMOS has its source on the opposite stage 2 output, so it
* conducts only once its own side leads the other by a threshold voltage.
* LP and LN rising together, as in a metastable stage 2, never trip either input.
xsp    setb  ln     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ holds setb, low crowbar
xsn    setb  ln     lp    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ setb fall under 0.15 ns at ss_cold
xrp    rstb  lp     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ holds rstb, low crowbar
xrn    rstb  lp     ln    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ rstb fall under 0.15 ns at ss_cold

* NAND latch, out side
xop1   out   setb   vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.2  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ out rise into 7 fF, low leakage
xop2   out   outb   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ keeper
xon1   out   setb   on    vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ out fall into 7 fF
xon2   on    outb   vss   vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ out fall into 7 fF

* NAND latch, outb side
xbp1   outb  rstb   vdd   vdd sky130_fd_pr__pfet_01v8 w=1    l=0.2  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ drives out side only
xbp2   outb  out    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ keeper
xbn1   outb  rstb   bn    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ drives out side only
xbn2   bn    out    vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ drives out side only

.ends el_srlatch
