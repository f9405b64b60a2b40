* =============================================================================
* input_cap_standin.inc  Macro stand-in of known pin capacitance
* =============================================================================
* Replaces ip/ember_latch.spice in the known-answer case of input_cap.sp.
* INP carries cap_p and INN cap_n to ground; the core's gated clock follows
* CLK and its enable net exists under the extracted core's name.

.subckt standin_core clk vss
rclock   clk      clk_i    1k
renable  xgate_en vss      1meg
.ends standin_core

.subckt ember_latch inp inn vcm clk pd cal trim_s trim_m3 trim_m2 trim_m1 trim_m0 out outb vdd vss
cpin_p   inp   vss  {cap_p}
cpin_n   inn   vss  {cap_n}
rout     out   vss  1meg
routb    outb  vss  1meg
xcore    clk vss  standin_core
.ends ember_latch
