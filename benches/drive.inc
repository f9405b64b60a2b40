* =============================================================================
* drive.inc  Supplies, clock, sources and OUT load of the benches
* =============================================================================

* Supplies
vmacro    vdda     0  {vdd}
vbench    vddd     0  {vdd}

* Clock through a kit buffer
vclk      clk_src  0  pulse(0 {vdd} {t_first} 100p 100p {duty*period-100p} {period} {pulses})
xclkbuf   clk_src  0 0 vddd vddd clk  sky130_fd_sc_hd__clkbuf_4

* Inputs through 1 kohm, differential part on node vdiff
binp      inp_src  0  v = {vcm} + v(vdiff)/2
binn      inn_src  0  v = {vcm} - v(vdiff)/2
rinp      inp_src  inp  1k
rinn      inn_src  inn  1k
vvcm      vcm_src  0  {vcm}
rvcm      vcm_src  vcm  1k

* OUT load: capture flip-flop, controller input and wire
xcapture  clk out  0 0 vddd vddd q        sky130_fd_sc_hd__dfxtp_1
xctlin    out      0 0 vddd vddd out_ctl  sky130_fd_sc_hd__buf_1
cwire     out      0  2f
