* =============================================================================
* el_core.spice  Comparator core: three stages, trim bank, clock gate
* =============================================================================

.include el_clkgate.spice
.include el_preamp.spice
.include el_trim.spice
.include el_latch.spice
.include el_srlatch.spice

.subckt el_core inp_i inn_i clk pd cal trim_s trim_m3 trim_m2 trim_m1 trim_m0 out outb vdd vss

* Clock gate
xgate     clk pd clk_i clkb_i vdd vss                                el_clkgate

* Stage 1 and trim bank
xstage1   inp_i inn_i clk_i dp dn vdd vss                            el_preamp
xtrim     dp dn cal trim_s trim_m3 trim_m2 trim_m1 trim_m0 vdd vss   el_trim

* Stage 2 and stage 3
xstage2   dp dn clkb_i lp ln vdd vss                                 el_latch
xstage3   lp ln out outb vdd vss                                     el_srlatch

.ends el_core
