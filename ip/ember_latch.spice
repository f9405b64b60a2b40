* =============================================================================
* ember_latch.spice  EMBER-LATCH analog macro: input switches and core
* =============================================================================

.include el_switch.spice
.include el_core.spice

.subckt ember_latch inp inn vcm clk pd cal trim_s trim_m3 trim_m2 trim_m1 trim_m0 out outb vdd vss

xswitch   inp inn vcm cal inp_i inn_i vdd vss                                           el_switch
xcore     inp_i inn_i clk pd cal trim_s trim_m3 trim_m2 trim_m1 trim_m0 out outb vdd vss  el_core

* Wire load estimates, switch to core
cwire_inp    inp_i   vss  3f
cwire_inn    inn_i   vss  3f

.ends ember_latch
