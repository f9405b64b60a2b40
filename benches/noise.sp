EMBER-LATCH input-referred noise of stage 1, estimated from .noise
* =============================================================================
* noise.sp  Stage 1 input-referred noise at its integration point
* =============================================================================
* ngspice has no periodic noise analysis, so this is an estimate. Stage 1 is
* held at the middle of its integration (tail on, D nodes 0.25 V below VDD)
* by inductors to a bias level, which are noiseless and open above a few
* kHz. The input-referred density is integrated from 1 MHz to 1 GHz, the
* noise bandwidth 1/(2 T) of an integration time T of 0.5 ns.

.include ../ip/el_preamp.spice
.options sparse

vsupply   vdda    0  {vdd}
vclock    clk_i   0  {vdd}
vin       inp_i   0  dc 0.9 ac 1
vref      inn_i   0  0.9
vbias     dbias   0  {vdd - 0.25}
lhold_p   dp      dbias  1
lhold_n   dn      dbias  1

* Stage 2's load on each D node
xload_p   0 dp 0 0  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_n   0 dn 0 0  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xstage1   inp_i inn_i clk_i dp dn vdda 0  el_preamp

.noise v(dp,dn) vin dec 20 1meg 1g

.control
run
setplot noise2
let vn_uv = inoise_total * 1e6
print vn_uv
.endc

.end
