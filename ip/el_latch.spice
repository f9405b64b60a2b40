* ============================================================================
* el_latch.spice  Stage 2, cross-coupled latch with clocked PMOS tail
* ============================================================================

.subckt el_latch dp dn clkb_i lp ln vdd vss

* Clocked tail
* L is 0.2 um because pfet_01v8 at 0.15 um leaks about 50 nA/um at ff_hot.
xtail  tail  clkb_i vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.2  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ resolves 5 mV at 1.3 V common mode at ss_cold

* Cross-coupled pair
xpp    lp    ln     tail  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ pull-up to full swing
xpn    ln    lp     tail  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ pull-up to full swing
xnp    lp    ln     vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ metastable level near 0.8 V
xnn    ln    lp     vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ metastable level near 0.8 V

* Reset devices
xrp    lp    dn     vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 0.42 um tripled the untrimmed offset
xrn    ln    dp     vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 0.42 um tripled the untrimmed offset

.ends el_latch
