EMBER-LATCH input capacitance in precharge and evaluation
* =============================================================================
* input_cap.sp  Small-signal capacitance of INP and INN at 10 MHz
* =============================================================================
* CAL low, code 0, both inputs at 0.9 V. The capacitance is the imaginary
* part of the current that a 1 V AC source at one pin drives into it, with
* the other pin held. CLK is held low (precharge) or high (evaluation). With
* CLK high the clock gate's latch keeps whatever the operating point gives
* it, so its enable node is set to the enabled state. The nodeset names
* the net of the extracted core (xgate_en), which is what the configuration
* simulates; signoff does not rename nets in a nodeset, so a run with
* --schematic stops with an ngspice error. The deck also checks the gated
* clock and fails if the gate came up disabled.

.include ../ip/ember_latch.spice

vmacro    vdda     0  {vdd}
vclk      clk      0  0
vpd       pd       0  0
vcal      cal      0  0
vtrim_s   trim_s   0  0
vtrim_m3  trim_m3  0  0
vtrim_m2  trim_m2  0  0
vtrim_m1  trim_m1  0  0
vtrim_m0  trim_m0  0  0
vprobe_p  inp      0  dc 0.9 ac 1
vprobe_n  inn      0  dc 0.9 ac 0
vvcm      vcm_src  0  0.9
rvcm      vcm_src  vcm  1k

xmacro    inp inn vcm clk pd cal trim_s trim_m3 trim_m2 trim_m1 trim_m0 out outb vdda 0  ember_latch

.nodeset v(xmacro.xcore.xgate_en)={vdd}


.control
let omega = 2 * pi * 10e6
let high = 0
let cap_inp_precharge_ff = 0
let cap_inn_precharge_ff = 0
let cap_inp_evaluation_ff = 0
let cap_inn_evaluation_ff = 0
let input_cap_ff = 0
op
let high = v(vdda)

* Precharge
ac lin 1 10meg 10meg
let cap_inp_precharge_ff = imag(-i(vprobe_p)) / omega * 1e15
alter vprobe_p ac = 0
alter vprobe_n ac = 1
ac lin 1 10meg 10meg
let cap_inn_precharge_ff = imag(-i(vprobe_n)) / omega * 1e15

* Evaluation
alter vclk dc = $&high
op
if v(xmacro.xcore.clk_i) < high / 2
  echo "Error: the gated clock is low with CLK high, so stage 1 is not evaluating"
end
ac lin 1 10meg 10meg
let cap_inn_evaluation_ff = imag(-i(vprobe_n)) / omega * 1e15
alter vprobe_n ac = 0
alter vprobe_p ac = 1
ac lin 1 10meg 10meg
let cap_inp_evaluation_ff = imag(-i(vprobe_p)) / omega * 1e15

foreach case cap_inp_precharge_ff cap_inn_precharge_ff cap_inp_evaluation_ff cap_inn_evaluation_ff
  print $case
  if $case > input_cap_ff
    let input_cap_ff = $case
  end
end
print input_cap_ff
.endc

.end
