Charge into a clock pin of known capacitance
* =============================================================================
* clk_charge_known.sp  Known-answer case for clk_charge.inc
* =============================================================================
* The runner sets cpin. The pin is a plain capacitor behind the probe, so
* each rising edge must carry cpin times 1.8 V.

.param cpin=20f
.option reltol=1e-4

vdda      vdda     0  1.8
vclk      clk      0  pulse(0 1.8 2n 100p 100p 2.15n 5n 8)
vclk_pin  clk      clk_pin  0
cpin      clk_pin  0  {cpin}

.control
tran 10p 40n
let half = 0.9
let first_edge = 3
let last_edge = 6
.include ../../benches/clk_charge.inc
print clk_cap_ff
print clk_cap_fall_ff
print clk_power_uw
.endc

.end
