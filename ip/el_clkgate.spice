* ============================================================================
* el_clkgate.spice  Glitch-free clock gate with power-down latch
* ============================================================================

.subckt el_clkgate clk pd clk_i clkb_i vdd vss

* Local clock inverse
xcp    clkn  clk    vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ drives the 3 um PMOS stack
xcn    clkn  clk    vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ clkn fall, on the critical edge

* Enable latch, transparent while clk is low
* Latch and keeper devices use L = 0.25 um for leakage, since only their
* hold time matters and it is far below the 0.3 ns that pd needs to change.
xlp1   lp1   pd     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42  ps=1.42
xlp2   en    clk    lp1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42  ps=1.42
xln2   en    clkn   ln1   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42  ps=1.42
xln1   ln1   pd     vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42  ps=1.42

* Enable keeper
xkp    enb   en     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42  ps=1.42
xkn    enb   en     vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42  ps=1.42
xfp1   fp1   enb    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42  ps=1.42
xfp2   en    clkn   fp1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42  ps=1.42
xfn2   en    clk    fn1   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42  ps=1.42
xfn1   fn1   enb    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42  ps=1.42

* Gate and stage 1 clock driver, clk_i = nor(clkn, enb)
* The series PMOS stack is off in power-down, so it leaks little at L = 0.15 um.
xdp1   dp1   enb    vdd   vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ 0.23 ns at ss_cold into 15 fF
xdp2   clk_i clkn   dp1   vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ 0.23 ns at ss_cold into 15 fF
xdn1   clk_i clkn   vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ precharge starts within 0.1 ns
xdn2   clk_i enb    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ holds clk_i low in power-down

* Stage 2 tail driver
* clkb_i follows clk_i rather than the gate, so the stage 2 tail opens as
* soon as stage 1 starts to integrate and carries its full current before
* D+ and D- fall far enough to release the reset devices.
xbp    clkb_i clk_i vdd   vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ tail off at precharge
xbn    clkb_i clk_i vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ tail has current before the reset devices let go

.ends el_clkgate
