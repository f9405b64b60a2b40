* =============================================================================
* fixture.inc  Macro on its own supply, driven and loaded as in use
* =============================================================================

.include drive.inc

xmacro    inp inn vcm clk pd cal trim_s trim_m3 trim_m2 trim_m1 trim_m0 out outb vdda 0  ember_latch
