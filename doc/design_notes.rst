========================
EMBER-LATCH design notes
========================

1. Design
=========

Stage 1 (el_preamp) is a double-tail current-sense amplifier: an nfet_01v8
tail of 1/0.5 under an nfet_01v8_lvt input pair of 12/0.5 a side, drawn as
two two-finger devices a side for a common-centroid quad, with pfet_01v8
0.8/0.15 precharge devices on D+ and D-. The low-threshold pair keeps
overdrive at ss_cold, and its area sets the matching. Stage 2 (el_latch) is a
cross-coupled latch with a 1/0.2 PMOS tail gated by CLKB_I and 1/0.15
reset devices driven by D+ and D-. Stage 3 (el_srlatch) is a NAND latch whose
input devices have their gates on one stage 2 output and their sources on the
other, so an input trips only when its side leads by about a threshold voltage
and a stage 2 that has not resolved leaves OUT as it was. The clock gate
(el_clkgate) latches the enable while CLK is low and forms CLK_I as a NOR of
the inverted clock and the inverted enable. CLKB_I is the inverse of CLK_I
through a long pull-down (0.42/1.5), so the stage 2 tail opens only as D+ and
D- begin to fall.

The trim bank (el_trim) has a bank of 15 unit MOS capacitors (nfet_01v8
0.42/0.43) and a half unit (0.42/0.23) on each of D+ and D-, steered by ten
NAND2 gates. The input switches (el_switch) are nfet_01v8_lvt 1/0.15 in
parallel with pfet_01v8_lvt 24/0.35, with a CAL inverter inside.

The core (el_core) is drawn by layout/el_core.py and simulated from its
extracted netlist in every bench of the macro (section 9). The input
switches stay schematic, with an estimated 3 fF of wire from each switch to
the core.

2. Design failures and their fixes
==================================

Each note gives what failed, where it was seen, the cause and the fix. The
figures of 2.3 to 2.6 come from hand runs of block test fixtures on the
schematic, and the injection bench of 2.1 was a debug copy of the benches;
neither is kept in the project. The other figures come from `signoff run`
and `signoff sim` of the benches in benches/, on the schematic.

2.1 Calibration landed up to four steps off at ss_cold
------------------------------------------------------

The first sign-off run of the schematic gave an offset after calibration of
-7.8 mV at ss_cold (sample 20, raw offset +0.1 mV, code -4), and codes one step
off at tt. A debug bench that injected a differential voltage between the
switches and the core showed that the trip point with the inputs shorted
through the shunt gates differed from the trip point through the series gates
by up to 12 mV at ss_cold. At ss_cold the switches conduct through their PMOS
alone, close to threshold, so their resistance follows threshold mismatch
steeply, and stage 1 kicks its inputs hard at each clock edge (tail node and
drain coupling through about 50 fF of gate). The mismatch of the two paths
turned that kick into two different offsets, and the calibration nulled the
wrong one. The switch PMOS were widened from 6 um to 24 um, which brought the
difference between the paths to about 0.7 mV in the same debug bench. The
next sign-off run gave -2.20 mV to +2.24 mV over 60 samples.

2.2 Trim range short at ss_cold
-------------------------------

The first run gave 24.7 mV at code 15 at ss_cold, against 25 mV. The unit had
been sized from stage 1 alone (28.8 mV there), where the trip point was taken
as the input at which D+ and D- cross VDD - 0.5 V together, and the whole
chain resolves somewhat later than that. The unit went from 0.42/0.43 from
0.42/0.365 and the half unit from 0.42/0.23 from 0.42/0.2, which gave 31.2 mV.

2.3 Trim decoder nodes following D+ and D-
------------------------------------------

With weak pull-ups (0.42/0.5) on the decoder outputs, the source and drain of
the off capacitors followed D+ and D- as they fell. That gave a zero-code
offset of +-0.35 mV that flipped with TRIM_S, and made the half unit act as
82% of a unit. The pull-ups were widened with the bit they drive (0.42 to
2 um, L = 0.35), which brought the flip to +-0.15 to 0.2 mV.

2.4 Stage 3 threshold too close to stage 2's metastable level
-------------------------------------------------------------

Skewed input inverters reached only 0.82 V at ss_cold and 0.95 V at tt, 0.1
to 0.16 V above stage 2's metastable level (0.74 V at ss_cold). The inputs
were changed to devices that compare the two stage 2 outputs, which trip
0.54 V above the metastable level at ss_cold and never trip with LP and LN
tied together.

2.5 Leakage of short PMOS at ff_hot
-----------------------------------

pfet_01v8 at L = 0.15 leaks about 52 nA per um at ff_hot (0.13 nA at 0.2 um,
0.0025 nA at 0.25 um), far more than the kit's inverter leakage suggests.
Every PMOS that is off in power-down is 0.2 um long or more, or stacked.

2.6 Power-down current decays for a microsecond
-----------------------------------------------

After the last clock edge, stage 1's tail node charges through the input pair,
and the supply current falls as 1/t (57 nA at 40 ns, 6 nA at 200 ns, below
1 nA after 1 us at ff_hot). The sleep bench averages from 1.0 to 1.2 us after
the clock stops, so the figure is the settled current.

2.7 OUT between the rails before the first decision
---------------------------------------------------

At ss_cold the operating point left the SR latch at 0.58 V, and OUT stayed
there until the first clocked decision, which the function bench counted as
an error at captures before E1. The core has made no decision then, so the
judge now starts at the capture of E1's decision. Every capture from the sign
test on is still held to the 10% rail rule.

2.8 Trip search ran through its stops
-------------------------------------

With ngspice's default reltol the `stop when time = ...` breakpoints were not
honoured, the transient ran to its end, and the bisection returned the edge of
its window. The configuration sets reltol = 1e-4, and the search now checks at
each step that the transient stopped where it was asked to and prints an error
otherwise (tests/cases/trip_known.sp, run cut short).

2.9 Co-simulation cannot be restarted
-------------------------------------

The plan measured the trimmed trip point with alterparam and reset after
calibration. d_cosim's Icarus simulation cannot run twice in one ngspice
session ("This VVP simulation has already run and can not be reused"), and
after a reset every controller output sat at 0 V. The calibrate bench
therefore runs the bisection inside the same transient, stopped and resumed at
each step, while the controller itself drives the code that it kept through
power-down.

2.10 Wiring capacitance of the first drawn core
-----------------------------------------------

The first assembly of the drawn core matched its schematic and was clean in
both DRC decks, but its extracted wiring (203.5 fF in all) doubled every step
of the decision. The macro's power at code 0 rose from 84 uW with no wiring
to 132.8 uW (`signoff sim signoff/ember_latch.toml power --corner tt`, before
the bench moved to the worst code), against 120 uW, and core_delay at
ss_cold rose from 1.01 ns on the schematic to 2.03 ns. Removing the wiring
capacitance of one net at a time from the extracted netlist gave its cost at
tt: D+ and D- together 23 uW, CLK_I 15.5 uW, LP and LN 7 uW, the inverted
clock 6.5 uW and OUT with OUTB 5 uW. The nets were 11.0 fF (D+), 11.6 fF
(D-), 10.5 fF (CLK_I) and 6.6 fF (LP), against the 1 to 3 fF estimates of
the schematic. Three passes over the layout cut them to the figures of
section 9: the trim bank became one device a bit hung from the D+ and D-
trunks (the first drawing had a row a bit and a 6.6 um gate tie), the clock
gate moved beside stage 2, so CLK_I no longer runs through the latch block,
signal wires went to 0.14 um where no via lands, and no supply strap of the
assembly crosses the D+, D- or CLK_I risers. After the second pass the
power at the worst trim code (the bench of section 6) was 134.0 uW, and the
third pass took about 1 uW more off it.

Two circuit changes took the rest, each checked on the extracted netlist at
tt (power at the worst code) and ss_cold (delay) by editing device sizes in
a copy of the deck that `signoff sim` wrote. The crowbar current of stage 2,
which flows from its tail into the reset devices until D+ and D- fall, was
the largest part of that block's power. A slow CLKB_I pull-down (0.42/1
from 0.84/0.15) opened the tail later (0.28 ns after CLK at ff_hot, while D+
and D- cross half the supply at 0.72 ns) and saved 7 uW at no delay.
Reset devices of 0.42 um from 1 um saved 6.3 uW for 0.1 ns at ss_cold,
but they were not kept (2.12). The power that they saved came instead from
a stage 2 tail of 1 um from 1.5 um and a CLKB_I pull-down of 0.42/1.5. With
the reset devices at 1 um, the tail at 1 um alone gave 120.7 uW and 2.00 ns
in the edited deck, and the longer pull-down took the power to 119.1 uW
with a delay of 2.10 ns (`signoff sim` of power at tt and delay at ss_cold
on the drawn core). Other changes were measured and not kept: a clock driver stack of
2 um (-1.4 uW, +0.09 ns), cross-coupled PMOS of 0.7 um (-1.3 uW, +0.24 ns),
a CLKB_I inverter PMOS of 0.6 um (-0.3 uW) and a smaller clock inverter
(-0.4 uW, +0.02 ns). A CLKB_I pull-down of 0.42/0.15 in series with a
0.42/2 device whose gate is on VDD gave 118.0 uW at 1.97 ns and the least
offset, because it keeps the long gate off CLK_I, but it needs one more
device, which was not drawn, so it stays an option for the next layout
pass. The power row holds by 0.8% and the delay
row by 4.5%, both with little margin.

2.11 Trim range close to its limit on the drawn core
----------------------------------------------------

The wiring on D+ and D- lowers the step dC/C_D of every trim unit. On the
first drawn core the range at ss_cold fell from 31.2 mV (schematic) to
25.7 mV (`signoff sim signoff/ember_latch.toml trim_range --corner
ss_cold`), against 25 mV. Lengthening the unit to 0.48 um gave 28.0 mV in
the edited deck but cost 2.2 uW at the worst code, which the power row
cannot afford, so the unit is unchanged. The lighter D nodes of the later
passes raised the range to 26.5 mV at ss_cold (section 9), still with
little margin.

2.12 Narrow reset devices tripled the untrimmed offset
------------------------------------------------------

With the stage 2 reset devices at 0.42 um the macro met every binding row on
the drawn core (118.98 uW, 1.92 ns, offset after calibration from -0.85 to
+2.18 mV over 60 samples), but the untrimmed offset of the same 20 samples
per corner spread to +-23 mV, against -5.5 to +7.3 mV on the schematic, in a
`signoff run signoff/ember_latch.toml -j 6` of that state. The trim range at
ss_cold is 25.8 mV, so a part a little further out could not be trimmed. In
a copy of the deck of one sample (ss_cold, sample 1) the offset was -21.2 mV
with 0.42 um, -20.8 mV with 0.42/0.36 (the same gate area as 1/0.15) and
-8.7 mV with 1 um, so the cause is the strength of the reset devices, not
their area. A weak reset device releases its latch node while D+ and D- are
still close together, so stage 2's own threshold mismatch counts for more.
The reset devices are back at 1/0.15, and the power came from the tail and
the CLKB_I pull-down (2.10). A later opening of the stage 2 tail also
lowered that sample's offset (-11.3 mV with the kept sizes).

2.13 Trip searches skipped a stop under ngbehavior=hsa
------------------------------------------------------

In the same run, 8 of the 20 offset_raw samples at ss_cold printed "the
transient did not stop", and the search returned the edge of its window.
The first `stop when time = 10 ns`, set before the transient, was ignored,
which happened only with signoff's start-up file (ngbehavior=hsa) and not
without it, in a copy of the deck of sample 1. Every stop of the benches is
now a condition past a time (`stop when time > T`) after `delete all`, so an
old condition cannot stop the run again, and each read still checks the
time at which the transient stopped. The copy of sample 1 then gave a trip
point, and the known-answer tests of the search pass.

2.14 Input capacitance bench named a schematic net
--------------------------------------------------

The input_cap bench set the clock gate's enable node with a nodeset on
v(xmacro.xcore.xgate.en), the schematic's name. On the extracted core that
net is xgate_en, and signoff does not rename nets in a nodeset, so every run
stopped with an ngspice error and the row printed no value. Without the
nodeset the operating point left the gate disabled at ss_cold, which the
deck's own check reported. The nodeset now names the extracted net, and
`signoff sim signoff/ember_latch.toml input_cap` gave 159.5, 140.3 and
160.4 fF at tt, ss_cold and ff_hot. A run with --schematic now stops with
an ngspice error instead.

2.15 Setup slack negative through the comparator's input
---------------------------------------------------------

The first flow of the controller, with the flow's default speed mapping,
gave a setup slack of -0.86 ns at the slow corner (`make flow`). The path
from comp ran through a maj3 and an or3 of about 0.8 ns each, which timing
repair did not replace. Synthesis now maps for area (ABC_AREA = 1), which
builds the path from NAND gates of 0.1 to 0.2 ns, and the slack is
+0.26 ns with comp arriving 3.4 ns after the edge (section 14).

2.16 Controller bench blamed the search for the comparator's band
-----------------------------------------------------------------

The first controller bench judged every residual against half the local
step and gave 79 failed checks, none of them in the controller's sequence.
Its reference search and its bound ignored the model's unresolved band, in
which a trial repeats the previous decision. The bound now adds the band of
the parameter set and the reference search decides as the model does, with
the fitted corner sets in place of estimates (section 11). The misses that
remain come from the half unit near the top codes (finding R18 of the
design review); they are listed, and only their residual bound is excused.

2.17 Model undecided at small overdrives at ss_cold
---------------------------------------------------

At ss_cold the fitted delay law passes the 2.25 ns high phase below about
2.6 mV, so the model leaves such inputs undecided while the extracted core
still decides at 1 mV, after CLK has fallen. A fit over 1 to 50 mV gave no
model decision at the smallest overdrives, so the bench stopped without a
figure. The cause is the model's rule, which follows the architecture; the
fit now uses 4 to 50 mV and places 5 mV between two fitted points (section
13.3). The model's band is left wider than the core's, which makes the
controller bench conservative at ss_cold.

2.18 Drift sweep ran one corner
-------------------------------

The first `make drift` ran its 20 samples at ss_cold alone, because its row
named no corners and the configuration has no typical corner. The row now
names ss_cold and ff_hot, and the ff_hot samples were run with `signoff sim`
(section 15).

2.19 Offset rises at high common mode at ss_cold
------------------------------------------------

The common-mode sweep showed the untrimmed offset of the nominal devices at
ss_cold rising from 1.9 mV at 1.1 V to 7.2 mV at 1.2 V and 36 mV at 1.5 V,
so 5 mV decisions fail there (section 12). The cause was not found and no
fix was made; the specification fixes 0.9 V, and the datasheet states the
measured range.

2.20 Trip search read the old code after a change of TRIM_S
-----------------------------------------------------------

A first version of the trip search skipped the clearing decision before a
trial whenever OUT already sat at the clearing level. In the power bench
at tt (`signoff sim`, extracted core) the search at code -15, which
follows the code +15 windows, then ended at +0.01 mV in place of -34.5 mV:
its first trial came 2 ns after TRIM_S fell,
read the old code's sign, and every later trial read high. In a copy of the
deck the D- bank's decoder input (the trim bank's sign inverter, 0.42/0.5)
crossed half the supply 1.89 ns after the TRIM_S pin at tt and 3.16 ns
after it at ss_cold, where the pin itself took 0.22 ns. The searches now
put a clearing decision before every trial (2.21), which gives a changed
code a whole period. The sign inverter is slow against the controller's
timing too, which changes TRIM_S 0.3 ns after E4 and reads the decision of
E5 (design review R25).

2.21 Skipping the clearing decision made trip points depend on the path
-----------------------------------------------------------------------

With the skip of 2.20 limited to trials after the first, the trim sweep at
ss_cold (`signoff sim` of trim_monotonic and a copy of its deck that prints
every trial, extracted core) still gave trip points up to 0.1 mV away from a sweep with a
clearing decision before every trial (code +1 at 2.436 mV against 2.516 mV,
smallest step 1.27 mV against 1.36 mV), because near the trip point a
decision depends on the one before it: OUT sat at 0.5 to 1.4 V on the
1.62 V supply 2 ns before the next edge after such a decision. At tt and
ff_hot the difference was 20 uV or less. The skip saved 11 to 23% of a
search's CPU time, but a trip point that depends on the search's path is
not a figure of the part, so benches/trip_bisect.inc again clears before
every trial.

2.22 Controller bench checked the synchroniser by its name
----------------------------------------------------------

The first controller bench after the reset synchroniser checked the
internal rst_sync_n in power_up, so any slip of the synchroniser failed all
197 cases and hid the ones that diagnose it. The check is gone; each
calibration now checks instead that the controller stays idle at every
edge before E0 and that cal is high, pd low and the code 0 at E0.

2.23 Stage 3 crawled through the low phase at ss_cold
-----------------------------------------------------

On the previous drawn core the row out_capture gave 0.498 of the supply at
ss_cold (`signoff sim` of out_capture, extracted core), against 0.0003 at
tt and 0.0002 at ff_hot. A copy of the ss_cold deck that saved the inner
nodes showed the worst trial: stage 2 sat with LP and LN near 0.7 V for the
whole high phase, resolved only in the reset transient when CLK fell (LP
1.07 V, LN 0.09 V), and left stage 3 with OUT at 0.76 V and OUTB at 0.70 V,
which the NAND loop then moved apart by only 0.3 V in 1.4 ns. At ss_cold
(ss, 1.62 V, -40 C) the thresholds of nfet_01v8 and pfet_01v8 add up to
nearly the supply, so at a latch's metastable level both devices of each
inverter barely conduct. A stand-alone pair of cross-coupled inverters
(hand deck, 0.84/0.15 and 1.68/0.2, 5 fF a node) resolved 1 uV in 0.72 ns
at tt and not within 5 ns at ss_cold. Keepers of 1.0/0.2 in place of
0.42/0.2 left out_capture at 0.45 in the same deck.

Stage 3 now keeps its input devices and their precharged setb and rstb, and
its NAND latch runs on two inner nodes (q, qb) that carry only the latch's
own gates and one output inverter each, with low-threshold devices in the
loop (nfet_01v8_lvt 0.84/0.15 and pfet_01v8_lvt 0.6/0.5). The stand-alone
latch of those devices has a time constant of 108 ps at ss_cold, 43 ps at
tt and 31 ps at ff_hot, and out_capture fell to at most 5e-5 of the supply at
every corner in the edited deck. OUT and OUTB are driven by inverters from
qb and q, which adds one gate to the delay (about 0.1 ns at ss_cold).

2.24 A stage 3 that held its state on its input nodes widened the band
-----------------------------------------------------------------------

A first version of the new stage 3 set and reset its cross-coupled latch
directly from the differential input devices. It removed the crawl, but the
unresolved band grew from 0.01 mV to 0.53 mV at tt and 1.19 mV at ff_hot
(copies of the out_capture deck, edited extracted netlist). The input
device on the side whose node holds the old state high returns that node's
charge into the other stage 2 output as it turns on, which favours the
previous decision, so the latch became hysteretic. The kept version puts
setb and rstb ahead of the latch, and both are precharged high at the start
of every decision, so the charge that they return does not depend on the
last decision. The band is back to 0.01 mV at tt and ff_hot.

2.25 Low-threshold PMOS leaked in power-down
--------------------------------------------

With pfet_01v8_lvt 1.0/0.35 in stage 3's loop, the power-down current at
ff_hot rose from 4.1 nA to 411 nA (`signoff sim` of sleep on an edited
extracted netlist), against 100 nA. The nfet_01v8_lvt devices add 0.1 nA.
At 0.6/0.5 the low-threshold PMOS leaks 44 nA a latch in a stand-alone
deck at ff_hot, and the macro's power-down current is 48.8 nA in the
edited deck, while the latch keeps a time constant of 108 ps at ss_cold.

2.26 The redraw doubled the supply shift of the trimmed trip point
---------------------------------------------------------------------

The drift sweep on the redrawn core (section 15.1) gave up to 23 mV/V of
trip-point shift with the supply at ss_cold, against 11 mV/V on the
previous core, so the recalibration rule fell from 0.1 V or 30 C to 0.03 V
or 20 C. The shift follows the held code at about 1.4 to 1.9 mV per code
over 0.36 V: the trim step grows with the supply, most likely because the
MOS capacitors hold their channel only while D+ or D- lies above their
threshold (not isolated by a run). No fix
was made; a trim whose weight is set while D lies well above the
threshold of every unit (a unit of lower threshold or a bank referred to a
lower rail) is for the next change of the trim bank, and the rule stands
until then.

3. Open points of the first cut
===============================

The following points were found while building the blocks and are not yet
mended. None of them misses a row of the specification. The input
capacitance comes from `signoff sim signoff/ember_latch.toml input_cap
--corner tt --samples 0` on the schematic.

.. list-table::
   :header-rows: 1

   * - Point
     - Figure
     - Budget
   * - Input pin capacitance at 10 MHz, stage 1 pair and 24 um switches
     - 119 fF in precharge, 154 fF in evaluation (tt)
     - 25 fF

Earlier hand runs of block fixtures also gave stage 2 and stage 3 power
(25.4 uW at tt), stage 3's falling edge at ss_cold (354 ps), C_D at code 15
(above 32 fF) and the untrimmed offset sigma (3.4 mV over 56 samples of
stage 1 with the trim bank). Those fixtures are not kept, so their figures
are dropped. The spread of the untrimmed offset is given by the row
offset_untrimmed over 20 samples at each corner.

The trim law is more compressed than planned: the first step is 1.26 to 1.34
times the mean step (2.62, 3.57 and 4.34 mV at ss_cold, tt and ff_hot in the
trim_range bench), where the plan expected about 1.2. Half the first step at
ff_hot, 2.2 mV, is most of the residual offset there.

4. Input loading and kickback
=============================

4.1 Figures of the first cut
----------------------------

The following table gives the input capacitance and the kick of the
schematic, from `signoff sim signoff/ember_latch.toml input_cap --corner
CORNER --samples 0` and the same command for kick, and the spec run of the
fault check gave the same figures. The capacitance is the
worst of INP and INN, which agree to 0.1 fF. The kick is the pin voltage less
the source voltage behind 1 kohm, with a steady +5 mV input at code 0.

.. list-table::
   :header-rows: 1

   * - Corner
     - Precharge
     - Evaluation
     - Kick after rise
     - Kick after fall
     - Across the pins
   * - tt
     - 118.9 fF
     - 153.5 fF
     - -19.7 mV
     - +51.8 mV
     - 1.15 mV
   * - ss_cold
     - 99.9 fF
     - 134.4 fF
     - -15.2 mV
     - +32.8 mV
     - 1.28 mV
   * - ff_hot
     - 120.0 fF
     - 154.4 fF
     - -23.9 mV
     - +70.9 mV
     - 1.04 mV

Most of the capacitance is in the input switches, not in stage 1. Halving
both switch PMOS (attempt 1 below) removes 50 fF in evaluation at tt, and
setting the junction areas of every switch device to zero removes 18 fF
(135.1 fF), while the pair's gate area is an estimated 50 fF a side.

4.2 Attempts in the input switches
----------------------------------

Only el_switch could change, and switch_ron (at most 5 kohm) and the offset
after calibration had to hold. Each attempt was an edit of ip/el_switch.spice
(with CLK brought to it through ip/ember_latch.spice for the compensation),
run with `signoff sim` of the named benches at `--samples 0` through a
scratch configuration with the same cells, corners and benches, and then
reverted. The following table gives the figures at tt unless a corner is
named.

.. list-table::
   :header-rows: 1

   * - Attempt
     - input_cap
     - kick
     - Other figures
     - Kept
   * - First cut, PMOS 24/0.35
     - 153.5 fF
     - 51.8 mV
     - power 105.1 uW, unequal_sources shift 13.1 mV
     - yes
   * - 1. Series and shunt PMOS 12/0.35
     - 103.3 fF
     - 59.5 mV
     - switch 2.08 kohm at ss_cold
     - no
   * - 2. Kick compensation: a sky130_fd_pr__cap_mim_m3_1 of 2 by 2 um
       from each of INP_I and INN_I to a node that follows CLK, driven
       by an inverter of 0.42/0.5
     - 162.8 fF
     - 20.3 mV (12.1 mV at ss_cold, 34.3 mV at ff_hot)
     - power 120.0 uW, shift 6.0 mV, sleep 4.34 nA at ff_hot
     - no
   * - 3. As 2 with capacitors of 1.5 by 1.5 um
     - 159.0 fF
     - 25.2 mV (14.3 mV at ss_cold, 42.8 mV at ff_hot)
     - power 115.2 uW, shift 6.2 mV
     - no

Attempt 1 halves the switch's channel and cuts the capacitance by a third,
but less capacitance is left to absorb stage 1's charge, so the kick grows.
It also brings back part of the resistance mismatch between the shunt and
series paths that section 2.1 removed, so calibrate was not run on it. The
compensation of attempts 2 and 3 injects a charge of the opposite sign at
each clock edge. The driver's length sets how well that charge follows the
D nodes. With 2 um capacitors, 0.35 and 0.5 um gave 22.0 and 20.3 mV, a
0.15 um driver overshot (35 to 44 mV with 1 to 2 um capacitors), and 1 to
2 um came too late (35 to 50 mV). Capacitors of 2.5 um gave no more (21.0 mV).
The compensation halves the kick and the unequal-source shift, but charging
the two capacitors and the slow driver every cycle takes 10 to 15 uW at the
worst trim code, which leaves 0 to 4% of the power limit before the core's
extracted wiring is added. None is kept. Kick reduction belongs in
stage 1 (a smaller input pair, now that calibration removes its offset), and
compensation is worth its power only there or with a power budget for it.

5. Unequal source impedances
============================

The unequal_sources bench calibrates with INP through 1 kohm and INN through
10 ohm, finds the trip point at the code found, sets the INN source back to
1 kohm in the same transient and finds the trip point again. Calibration
shorts both inputs to VCM through the shunt gates, so it never sees the
sources, and stage 1's common-mode kick turns into a differential input
wherever the two source impedances differ. The following table gives the
figures of `signoff sim signoff/ember_latch.toml unequal_sources --corner
CORNER --samples 0` on the schematic (code 0 at every corner), which the spec
run of the fault check repeated.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip, unequal sources
     - Trip, matched sources
     - Shift
   * - tt
     - 13.17 mV
     - 0.11 mV
     - 13.07 mV
   * - ss_cold
     - 10.11 mV
     - 0.11 mV
     - 10.00 mV
   * - ff_hot
     - 15.40 mV
     - 0.09 mV
     - 15.31 mV

The shift follows the kick after the falling edge and is not removed by a
recalibration. Stage 1 is not changed for it here.

6. Power at the worst trim code
===============================

Codes +15 and -15 switch fifteen more units than code 0 each cycle. Each
code moves the trip point by about 41 mV at tt, so a fixed 5 mV input would
stop OUT from toggling. The power bench therefore finds the trip point of
each code and alternates the decisions 5 mV either side of it. The overdrive
matters. In a scratch copy of the bench with inputs of +-100 mV, code 0 took
87.0 uW against 92.3 uW at +-5 mV, and codes +15 and -15 took 97.7 uW. In the
spec run of the clean copy that `signoff run signoff/ember_latch.toml --only
faults -j 3` makes (tt, schematic), the trip points are +41.18 and -41.16 mV,
and the power is 105.13 uW at code +15 and 105.06 uW at code -15. The bench
uses a 40 ps step. With 20 ps, `signoff sim` gave 105.09 and 105.12 uW in a
third more CPU time.

7. Corner crossings
===================

Each block's shortest bench runs at the crossings of the specification's
ranges with `make crossings`, which runs `signoff run
crossings/ember_latch_crossings.toml --only spec` with the core simulated
from its extracted layout and the input switches from their schematic. The
configuration is outside signoff/, so CI does not run it, and it includes no
locked file, so only its rows run (verdict SIGNOFF PARTIAL, every row met).
Its rows copy the specification's limits. Corners without res and cap use
the nominal passives.

7.1 Redrawn core
----------------

`make crossings JOBS=4` on the redrawn core of commit 871ebb4 took 175 s of
wall time and 666 s of CPU time on 4 cores. The following table gives every
figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
     - switch
     - noise
     - delay
     - trim_range
     - sleep
     - function
   * - ss_hot_low
     - ss, 1.62 V, 85 C
     - 0.69 kohm
     - 395 uV
     - 1.39 ns
     - 39.8 mV
     - 1.42 nA
     - 0
   * - ff_cold_high
     - ff, 1.98 V, -40 C
     - 0.35 kohm
     - 209 uV
     - 0.73 ns
     - 47.7 mV
     - 0.83 nA
     - 0
   * - ff_hot_low
     - ff, 1.62 V, 85 C
     - 0.44 kohm
     - 359 uV
     - 1.01 ns
     - 45.3 mV
     - 40.9 nA
     - 0
   * - sf_cold_low
     - sf, 1.62 V, -40 C
     - 1.32 kohm
     - 223 uV
     - 1.39 ns
     - 37.2 mV
     - 0.66 nA
     - 0
   * - fs_cold_low
     - fs, 1.62 V, -40 C
     - 0.43 kohm
     - 244 uV
     - 1.17 ns
     - 34.6 mV
     - 1.00 nA
     - 0
   * - ss_rc_low
     - ss, 1.8 V, 27 C, res and cap low
     - 0.75 kohm
     - 314 uV
     - 1.16 ns
     - 41.7 mV
     - 0.94 nA
     - 0
   * - ff_rc_high
     - ff, 1.8 V, 27 C, res and cap high
     - 0.40 kohm
     - 284 uV
     - 0.86 ns
     - 47.9 mV
     - 4.04 nA
     - 0
   * - Limit
     -
     - 5 kohm
     - 600 uV (stretch)
     - 2.2 ns
     - 25 mV
     - 100 nA
     - 0

Every block meets its row at every crossing, so no case was added to the
sign-off configuration. The function bench judged 16 decisions at each
crossing, with READY at 22 clocks and code 0. The slowest crossings, ss_hot_low and sf_cold_low
at 1.39 ns, stay under ss_cold's 1.53 ns, and the smallest trim range
(34.6 mV at fs_cold_low) lies above ss_cold's 33.0 mV. The power-down
current at ff_hot_low (40.9 nA) is close to ff_hot's 48.0 nA: at 85 C the
leakage of the low-threshold PMOS of stage 3 (section 2.25) sets it, and
the lower supply takes off only 15%.

7.2 First cut, schematic core
-----------------------------

The run on the schematic of the first cut, before the core was drawn, was
`make crossings JOBS=3`, 461 s of wall time and 1326 s of CPU time on 3
cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
     - switch
     - noise
     - delay
     - trim_range
     - sleep
     - function
   * - ss_hot_low
     - ss, 1.62 V, 85 C
     - 0.69 kohm
     - 407 uV
     - 1.21 ns
     - 37.7 mV
     - 1.49 nA
     - 0
   * - ff_cold_high
     - ff, 1.98 V, -40 C
     - 0.35 kohm
     - 206 uV
     - 0.65 ns
     - 43.2 mV
     - 1.01 nA
     - 0
   * - ff_hot_low
     - ff, 1.62 V, 85 C
     - 0.44 kohm
     - 368 uV
     - 0.91 ns
     - 42.3 mV
     - 3.82 nA
     - 0
   * - sf_cold_low
     - sf, 1.62 V, -40 C
     - 1.32 kohm
     - 224 uV
     - 1.02 ns
     - 34.7 mV
     - 0.82 nA
     - 0
   * - fs_cold_low
     - fs, 1.62 V, -40 C
     - 0.43 kohm
     - 245 uV
     - 0.94 ns
     - 32.6 mV
     - 1.05 nA
     - 0
   * - ss_rc_low
     - ss, 1.8 V, 27 C, res and cap low
     - 0.75 kohm
     - 317 uV
     - 1.01 ns
     - 38.4 mV
     - 1.24 nA
     - 0
   * - ff_rc_high
     - ff, 1.8 V, 27 C, res and cap high
     - 0.40 kohm
     - 286 uV
     - 0.77 ns
     - 43.6 mV
     - 1.17 nA
     - 0
   * - Limit
     -
     - 5 kohm
     - 600 uV (stretch)
     - 2.2 ns
     - 25 mV
     - 100 nA
     - 0

The function bench judged 16 decisions at each crossing, with READY at 22
clocks and code 0. The switch resistance at
sf_cold_low (1.32 kohm) is above that of ss_cold (1.03 kohm), and the trim
range at fs_cold_low (32.6 mV) is close to that of ss_cold (31.2 mV), so
both crossings are the places to watch when the switches or the trim unit
change.

8. Planted faults
=================

The circuit fault trim_bit3_weight (tests/faults/trim_bit3_weight.patch)
gives bit 3 of both trim banks four units, the weight of bit 2, in
ip/el_trim.spice and in layout/el_core.py alike, so the drawn core still
matches its schematic and the slip reaches the extracted netlist that the
benches simulate. Code 8 then adds 4 units against the 7 of code 7, so
the trip point steps back at the major carry, and the row trim_monotonic
must fail. Until the redraw of section 17 it was aimed at trim_range (code
15 adds 11 units instead of 15); on the redrawn core that range stays at
27.7 mV at ss_cold, over its 25 mV limit. `signoff run
signoff/ember_latch.toml --only faults -j 8` on the redrawn core (commit
44779e9 with the retargeted fault) caught all three faults (3106 s, most
of it the clean copy's run of every row). The first version of this fault moved the gates of
the D+ bit 2 units to D- in the schematic alone. On the schematic core it
was caught at ss_cold and tt (17.2 and 22.7 mV upward against 25 mV, 26.8 mV
at ff_hot), in `signoff run signoff/ember_latch.toml --only faults -j 3`.
Once the core was simulated from its layout a schematic-only patch no longer
reached the benches, and in the drawn bank the bit 2 device hangs from the
D+ trunk, so the fault was replaced by one that both views can carry.

The circuit fault stage1_tail_width (tests/faults/stage1_tail_width.patch)
gives the stage 1 tail half its width, 0.5 um instead of 1 um at
L = 0.5 um, in ip/el_preamp.spice and in the layout script's TAIL_W alike.
Each decision then starts with about half the tail current. It moves the
delay law of the model. In `signoff sim signoff/ember_latch.toml model
--corner CORNER --samples 0` on a patched copy (extracted core), T0 rose
from 0.822 to 1.060 ns at tt and from 0.756 to 0.977 ns at ff_hot, TAU from
0.105 to 0.125 ns at tt and from 0.076 to 0.104 ns at ff_hot, and
TRIM_STEP fell from 2.87 to 2.50 mV at tt. The delay bench on the same copy
gave 2.26 ns at ss_cold (2.10 ns clean), 1.73 ns at tt and 1.53 ns at
ff_hot, so the row delay must fail, at ss_cold.

`signoff run signoff/ember_latch.toml --only faults -j 3` was started once
with this fault. Its run of the patched copy gave the same delays (2.262 ns
at ss_cold), and its rerun of trim_bit3_weight gave a trim range of 21.9 mV
at ss_cold (28.5 mV at tt, 33.3 mV at ff_hot). Its run of the clean copy
checks every row on one core, and it was stopped after 48 minutes, still
in the calibrate samples, so the check printed no verdict. The verdict is
left to the next full run.

The fault names delay rather than model, because the model row follows a
slip of this kind. The fit takes the new T0 and TAU, and error_pct stayed at
3.7% at tt and 3.0% at ff_hot on the patched copy. At ss_cold the fitted
model made no decision at 5 mV, since its delay there exceeds the high
phase, and the bench stopped without a figure. A fault must fail its row
by a figure, not by a run that stops. The model row fails only when the transistors leave the
form of the model, for example when the two output edges differ by more
than 20%. The nearest slip of that kind, the OUT side of stage 3 drawn with
the sizes of the OUTB side, added only 20 to 30 ps to either edge in an
edited copy of the extracted netlist (delay deck alone), so no such slip
was found.

The layout fault half_unit_steering (tests/faults/half_unit_steering.patch,
entry of signoff/el_core.toml) feeds the decoder gate of the D+ half unit
from TRIM_S instead of the inverted sign, as if copied from the D- side. The
half units of both banks would then switch together and the search would
truncate instead of round. It is a slip of this core's decoder, and lvs must
fail.

The logic fault vote_from_last_decision
(tests/faults/vote_from_last_decision.patch) makes the sign test and every
magnitude bit of rtl/el_cal.sv take the last of their three decisions
instead of the majority. The model decides without noise, so the three
decisions agree and only the case that disturbs the third vote of each bit
(section 11) sees the slip. Two scratch clones of commit 61668ec were
built with `make build`, one with the patch applied by `patch -p1`, and
`bash tb/run_logic.sh` was run in each. The patched clone printed
failures = 2, above the limit of 0 of the row logic_bench, against 0 on the
clean one (listed_misses = 16 in both). majority_vote_3_disturbed ended at
code -15 instead of +5, and its first capture with READY high repeated the
stale decision. The faults check of signoff was not
run for this fault, because it reruns every transistor row.

9. Drawn core
=============

The core is drawn by layout/el_core.py, one klayout.db script that `make
build` runs into build/gds/el_core.gds. It has a function for a MOS device, a
tap, a contact stack and a straight wire, and the placement and wires of
each block written out. Stage 1 with the trim bank and its decoders is one
cell (33.4 by 21.4 um) at the bottom, and stage 2, stage 3 and the clock gate
are one cell (25.0 by 12.2 um) above it, 1.5 um apart. The supplies run on
metal 3 trunks left (VSS) and right (VDD) of the blocks, fed by metal 4
straps. Only VSS taps the substrate. The core is 40.3 by 38.1 um.

The following matching measures are taken, each stated in the script beside
its code:

- The input pair is a common-centroid ABBA quad of four two-finger devices,
  with a dummy at each end whose gate, source and drain are on VSS, under one
  lvtn region.
- Stage 2 is a mirror image about the core's centre line, with its tail
  split into two halves on that line. Stage 3 is a mirror image in every
  input device and position; only the NAND widths of the OUT and OUTB sides
  differ, as in the schematic.
- The D+ and D- trim banks and their decoders are mirror images about the
  same line. Each bit is one device whose width is its weight in units
  (0.42, 0.84, 1.68 and 3.36 um at 0.43 um), hung from the D+ or D- trunk.
- D+ and D- leave stage 1 and reach stage 2 on mirror-image metal 3 risers
  with their jogs at one height, and no supply strap crosses them. The D-
  trunk in stage 1 is shorter than the D+ trunk (it stops at the last D-
  drain), which leaves the two nets within 0.1 fF.

The following table gives the extracted wiring capacitance of the switching
nets, summed from `signoff extract signoff/el_core.toml el_core`
(capacitance only).

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
     - Net
     - Wiring
   * - D+, D-
     - 7.5, 7.4 fF
     - LP, LN
     - 5.8, 5.8 fF
   * - CLK_I
     - 8.1 fF
     - CLKB_I
     - 2.6 fF
   * - Inverted clock
     - 5.5 fF
     - OUT, OUTB
     - 4.3, 4.0 fF
   * - INP_I, INN_I
     - 6.0, 5.1 fF
     - Stage 1 tail
     - 6.0 fF

The following table gives the figures of the drawn core in the CI run of
commit 6aa3c12 (.ci/run on a clean clone, 8 cores): `signoff run
signoff/el_core.toml` for the core alone and `signoff run
signoff/ember_latch.toml` for the macro, whose benches simulate the
extracted core with the schematic input switches.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - core_delay (limit 2.2 ns)
     - 1.39 ns
     - 2.10 ns
     - 1.16 ns
   * - delay of the macro (limit 2.2 ns)
     - 1.38 ns
     - 2.10 ns
     - 1.15 ns
   * - trim_range (at least 25 mV)
     - 34.3 mV
     - 26.5 mV
     - 39.8 mV
   * - offset after calibration, 20 samples
     - -1.04 to +1.67 mV
     - -0.65 to +2.59 mV
     - -0.63 to +2.31 mV
   * - offset before calibration, 20 samples
     - -10.3 to +8.2 mV
     - -9.9 to +8.6 mV
     - -9.4 to +9.6 mV

The power at the worst trim code is 119.0 uW at tt and the power-down
current 4.8 nA at ff_hot. The core passes drc in both decks and lvs, its
area is 1532 um^2 and its wiring 187.9 fF (el_core.area_um2 and
el_core.wiring_fF). The untrimmed offset spreads wider than on the schematic
(-5.5 to +7.3 mV over the same samples), and its largest value at ss_cold
(9.9 mV) uses 37% of the trim range there. The offset after calibration leans positive
(mean +1.2 mV at ss_cold), which the extracted asymmetries of D+ and D- (the
shorter D- trunk, INP_I carrying 0.9 fF more than INN_I) may explain; that
was not separated by a run.

The crossings of section 7 were run on the schematic core, before the core
was drawn. They were not repeated on the extracted core.

10. CPU time
============

The following table gives the CPU time of one run of each bench at tt on one
core, measured with /usr/bin/time around `signoff sim ... --corner tt
--samples 0 -j 1` (user plus system, including the 4 s that loading the models
costs). trim_range runs four bisections of 13 steps in one transient and is
6 s over its budget. The sleep bench first took 116 s, because its 1.2 us
transient kept a 10 ps step; a 100 ps step gave the same current (4.33 nA
against 4.34 nA at ff_hot) in 15.6 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time at tt
     - Budget
   * - function
     - 25.0 s
     - 60 s
   * - function_duty55
     - 25.8 s
     - 60 s
   * - calibrate
     - 40.8 s
     - 90 s
   * - wake
     - 29.9 s
     - 60 s
   * - delay
     - 6.1 s
     - 20 s
   * - power
     - 10.6 s
     - 20 s
   * - sleep
     - 15.6 s
     - 20 s
   * - offset_raw
     - 14.4 s
     - 20 s
   * - trim_range
     - 46.3 s
     - 40 s
   * - noise
     - 1.5 s
     - 10 s
   * - switch
     - 1.5 s
     - 5 s

The power bench now runs two bisections and two power windows in one
transient, and three benches were added. Their CPU times below were taken
the same way on a slower host, where the former power bench took 20.5 s
against 10.6 s above, so they are about twice what the host of the table
above would give. unequal_sources is over the 60 s aim on this host, because
it holds a co-simulated calibration and two bisections of 13 steps in one
transient.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time at tt, slower host
     - Aim
   * - power (codes +15 and -15)
     - 49.7 s
     - 60 s
   * - input_cap
     - 1.9 s
     - 60 s
   * - kick
     - 9.3 s
     - 60 s
   * - unequal_sources
     - 65.2 s
     - 60 s

At ss_cold and ff_hot, unequal_sources took 89.6 s and 88.7 s on the slower
host. With input_cap and kick at three corners and power at tt alone, the
changes add about 5 core-minutes to a CI run on that host.

The whole CI run of the first cut (.ci/run on a clean clone of commit
c48be75, 8 cores, with an empty HOME and nothing else running) took 483 s of
wall time and 62 core-minutes of CPU time, on the schematic core.

With the core drawn, every bench of the macro simulates the extracted core,
whose 188 fF of wiring adds about 360 capacitors to each run. The table
above holds the schematic core's times; the benches were not timed one by
one on the extracted core. The CI run of commit 6aa3c12 (.ci/run on a clean
clone beside the shared folder, 8 cores, an empty HOME and nothing else
running) took 1288 s of wall time and 153 core-minutes of CPU time (user
9113 s, system 92 s), measured with /usr/bin/time -v around .ci/run. Of the
wall time, `signoff run signoff/ember_latch.toml` took 1169 s for its spec
check and 101 s for the circuit fault, and `signoff run signoff/el_core.toml`
about 25 s. The verdicts were SIGNOFF PASS for el_core and SIGNOFF OPEN for
ember_latch, with only the rows of signoff/pending open. The CPU time is
close to the aim of 160 core-minutes, so a 2-core machine needs about 80
minutes, inside CI's limit of two hours but past the 30-minute aim.

The CI run of commit 7bc421e, with the model, controller, flow and fault
benches added, took 1295 s of wall time and 150 core-minutes of CPU time
(user 8906 s, system 104 s), measured the same way. Its verdicts were
SIGNOFF PASS for both configurations, with every fault caught (132 s for
the three faults of ember_latch). The model bench takes about 2 minutes of
CPU time at each corner and the flow about 3 minutes, and the calibrate
bench's 60 samples remain the largest share.

The rows of section 16 added the trim_monotonic and clk_cap benches at three
corners, two more delay runs a corner, a second edge and three decisions to
each calibrate run and two power windows to the power bench. The following
table gives the CPU time of one run at tt on the host of the CI run below,
from /usr/bin/time around `signoff sim ... --corner tt --samples 0 -j 1`
(extracted core). The calibrate figure was taken while the trip search
still skipped clearing decisions (section 2.21) and was not taken again.
Before these changes the same host ran calibrate in 32.8 s and trim_range
in 47.6 s, against 40.8 s and 46.3 s in the first table on the schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time at tt
   * - calibrate (both edges and three decisions)
     - 39.6 s
   * - trim_monotonic
     - 175.8 s
   * - power (5 mV and 1 mV windows)
     - 40.6 s
   * - offset_raw
     - 12.8 s
   * - model
     - 48.4 s
   * - unequal_sources
     - 48.0 s
   * - flow
     - 147 s
   * - logic
     - 4.5 s

The CI run of commit b07c4c4 (.ci/run on a clean clone beside the shared
folder, 8 cores, CI=true, an empty HOME and nothing else running) took
829 s of wall time and 85 core-minutes of CPU time (user 5014 s, system
86 s), measured with /usr/bin/time -v around .ci/run. `signoff run
signoff/ember_latch.toml` took 708 s for its spec check and 90 s for the
three faults. Its verdicts were SIGNOFF PASS for el_core and SIGNOFF OPEN
for ember_latch, with only the three rows of section 16 in
signoff/pending open. The host of this run is faster than that of the
earlier CI runs, so the two totals cannot be compared; a 2-core machine of
this kind needs about 45 minutes.

The CI run of commit 188e8f2 on the redrawn core (.ci/run on a clean clone,
8 cores, CI=true, an empty HOME, nothing else running) took 1813 s of wall
time and 142 core-minutes of CPU time (user 8417 s, system 107 s), measured
with /usr/bin/time -v around .ci/run. `signoff run signoff/ember_latch.toml`
took 979 s for its spec check and 800 s for the three faults; the faults
grew from 90 s because the trim_bit3_weight fault now runs trim_monotonic,
the longest bench, at every corner. Both verdicts were SIGNOFF PASS. The
run took 13 s more than 30 minutes, so CI has no room left for a new
bench of the size of trim_monotonic; the faults, which now run half as long
as the spec check, are the first place to look for time.

11. Calibration controller bench
================================

The controller is checked in Icarus against the real-number model
(model/el_comparator.sv) by tb/el_cal_tb.sv. Each case has its own rig
(tb/el_cal_rig.sv) with one controller, one model, a 200 MHz clock at 45%
duty that can be stopped low, and the checks. The controller's outputs
reach the model through 0.3 ns delays, as in the co-simulation, and the
model's OUT returns as comp through 20 ps. The bench prints one line for
each case, then `listed_misses = N` and `failures = N`. failures counts
every failed check except the residual bound of a case listed as a known
miss (section 11.3), and it is the figure of the row logic_bench. The command bench logic
runs the bench through `bash tb/run_logic.sh`, which compiles into
$SIGNOFF_DIR and fails when compiling or running fails or no count is
printed.

11.1 Parameter sets
-------------------

The model's parameter sets are the figures that the model bench fitted to
the extracted core at ss_cold, tt and ff_hot (section 13.2). The generator
model/corner_parameters.py reads t0_ns, tau_ns, step_mv and compression
from the command.log of each run and writes them as defines into
tb/model_corners.svh, whose banner names the generator and the runs. It
stops on a figure that is missing, is not a number or lies outside the
fit's range. The committed include was made from the logs of `signoff sim
signoff/ember_latch.toml model --corner CORNER --samples 0 --out
build/model_CORNER -j 1` at each corner (extracted core) by the following
command. The runs and the generator are repeated whenever the core or the
model bench changes, and the include is committed with them.

::

   python3 model/corner_parameters.py --out tb/model_corners.svh \
     tt=build/model_tt/spec/model/tt/command.log \
     ss_cold=build/model_ss_cold/spec/model/ss_cold/command.log \
     ff_hot=build/model_ff_hot/spec/model/ff_hot/command.log

The following table gives each set and the figures that follow from it.
The unresolved band is the overdrive v at which T0 + TAU ln(1 V / v)
equals the 2.25 ns high phase. The trim range is the shift of code 15, and
the half unit is the shift of half a unit on its own bank.

.. list-table::
   :header-rows: 1

   * - Set (corner of the fit)
     - T0
     - TAU
     - TRIM_STEP
     - TRIM_COMPRESSION
     - Delay at 5 mV
     - Unresolved band
     - Trim range
     - Half unit
   * - ss (ss_cold)
     - 0.8711 ns
     - 0.23112 ns
     - 2.11722 mV
     - 0.0131
     - 2.096 ns
     - 2.564 mV
     - +-26.54 mV
     - 1.052 mV
   * - tt (tt)
     - 0.8221 ns
     - 0.10446 ns
     - 2.87362 mV
     - 0.01702
     - 1.376 ns
     - 1.2 uV
     - +-34.34 mV
     - 1.425 mV
   * - ff (ff_hot)
     - 0.7556 ns
     - 0.07551 ns
     - 3.46725 mV
     - 0.02025
     - 1.156 ns
     - below 0.01 uV
     - +-39.89 mV
     - 1.716 mV

The sweeps use the ss and ff sets. A case named after a set uses that set,
and every other case uses the tt set.

11.2 Checks
-----------

After each calibration the residual trip point is computed from the
model's law at the final code with CAL low, and four checks follow.

- The code must equal the result of the search of the architecture. This
  reference search decides as the model does. A trial whose delay reaches
  the high phase, zero overdrive included, repeats the OUT before it,
  starting from the OUT that the model held before the search. A trial
  within 1 ps of the falling edge may go either way, so both results are
  accepted there.
- The residual must lie within the residual budget of the parameter set,
  which is half the larger of the two steps beside the final magnitude,
  plus the set's unresolved band, plus 0.05 mV. The bench computes the band
  from T0 and TAU.
- The residual must lie within the specification's +-4 mV (offset after
  trim).
- An offset beyond the trim range by more than the budget must end at code
  +15 or -15 with the sign that moves the trip point toward zero. The two
  residual checks do not apply there.

READY must rise at E21, the 22nd edge that samples en high (E0 to E21),
which is what the function bench prints as ready_cycles. Every full
calibration is held to this. Before each edge of a calibration the input is
set to 40 mV against the value that OUT holds, so a capture of a stale
decision with READY high is wrong. A monitor in each rig checks every
capture with READY high: the decision of the edge before must have been
made with the clock gate open, CAL low and no pin change since, and OUT
must have the sign of the model's law, or be unchanged where the model's
delay exceeds the high phase. Each offset and decisions case prints how
many captures were judged and how many were held (unchanged by the model).

11.3 Known misses
-----------------

tb/known_misses.txt lists the cases that are known to miss, one a line,
each with its reason and its figures. The bench reads it at time zero
(`+misses=FILE`, which tb/run_logic.sh sets). Only the residual bound of
a listed case is excused: a missed bound is printed with the status listed
and counted in listed_misses, while every other failed check of a listed
case (the code against the reference search, the +-4 mV check, READY,
retention, reset, abort and decisions) still counts in failures. A listed
case that meets its bound is printed with a note and counts one failure,
and so does a listed name that is not a case of the bench, so the list must
stay true. A missing list, or an entry without a reason, also counts one
failure. Only a case whose miss is a limit of the trim law or of the
model's unresolved band may be listed. Two tests in tests/run_tests.py
run the bench with a stale list (a passing case and an unknown name) and
with no list, and expect failures.

11.4 Cases and results
----------------------

The following table gives the cases and their results in `signoff sim
signoff/ember_latch.toml logic` at commit 61668ec, which ran the bench on
the model and the RTL (no transistors) in 4.4 s. The bench ran 1582 checks
in 179 cases and printed listed_misses = 16 and failures = 0, so the row
logic_bench is met. With the reset synchroniser and the 18 cases of section
11.8, `signoff sim signoff/ember_latch.toml logic` at commit 4f34dd7 ran
2174 checks in 197 cases and printed listed_misses = 16 and failures = 0,
with the same result for every case of this table.

.. list-table::
   :header-rows: 1

   * - Case
     - What it does
     - Result
   * - sweep_ss_m32 to sweep_ss_p32, sweep_ff_m32 to sweep_ff_p32
     - Offsets from the negative to the positive end of the trim range in
       32nds of the range (0.829 mV apart at the ss set, 1.247 mV at the
       ff set), then four decisions of 5 mV
     - 2 listed misses at the ss set and 14 at the ff set (section 11.5),
       no failure. Largest residual 3.481 mV (ss) and 1.678 mV (ff)
   * - beyond_range_ss_p, beyond_range_ss_m, beyond_range_ff_p,
       beyond_range_ff_m
     - Offsets 5 mV beyond either end of the trim range
     - pass, code +15 or -15
   * - zero_offset, exact_three_steps, exact_fifteen_steps_p,
       exact_fifteen_steps_m
     - Offset 0 and exactly three and fifteen steps (tt), so the trimmed
       residual is 0; zero inputs after READY leave OUT unchanged
     - pass
   * - zero_at_sign_test, zero_at_m0_trial
     - Zero overdrive at the sign test (tt) and at the TRIM_M0 trial (ff)
     - pass
   * - under_one_step_ff_p, under_one_step_ff_m, under_one_step_ss_p,
       under_one_step_ss_m
     - 0.1 mV under one step, both signs
     - pass (code +-1 at the ff set; code 0 at the ss set, whose trial of
       code 1 falls inside the band, residual +-1.990 mV)
   * - ready_after_calibration
     - READY at E21, first capture with READY high against a stale OUT
     - pass
   * - wake_tt, wake_ss
     - en low, clock stopped for 200 ns, en high: code kept, no search,
       READY low at the captures of E1 and E2 and high at E3, and the E2
       decision opposite to the last one before power-down
     - pass
   * - recal_renews_code, recal_renews_code_ff
     - recal during power-down clears the valid flag, and the next en runs a
       full search with READY at E21
     - pass
   * - en_low_at_e1 to en_low_at_e20
     - en seen low at each edge of a search: pd high, cal and READY low,
       code 0, valid flag clear, then a full search
     - pass
   * - en_low_at_e21
     - en seen low after the final code: code and valid flag kept, READY at
       E2 of the next wake
     - pass
   * - reset_in_search_low, reset_in_search_high, reset_in_decisions_low,
       reset_in_decisions_high
     - rst_n asserted in the low and in the high phase: every output at its
       reset value with no clock edge, then a full calibration with E0 at
       the third edge after the release
     - pass
   * - release_*, enable_*, release_enable_* (section 11.8)
     - rst_n released, en raised, or both, 100, 50 and 10 ps before and
       after an edge, then a full calibration
     - pass
   * - decisions_ss, decisions_ff
     - 32 decisions of +-5 mV, alternating and in runs of three
     - pass (16 of the 32 held at the ss set, section 11.6)
   * - majority_vote_1_disturbed to majority_vote_3_disturbed
     - The first, second or third decision of every vote inverted on comp:
       the code is unchanged
     - pass

Every case of the controller's own sequence passes, and no fault of
rtl/el_cal.sv was found, so the RTL is unchanged. The following table gives
the failures of scratch clones of commit 61668ec, each with one slip of the
RTL, run with `bash tb/run_logic.sh`. Each printed listed_misses = 16.

.. list-table::
   :header-rows: 1

   * - Slip
     - failures
     - Cases that miss
   * - READY raised without the pd term
     - 6
     - wake_tt, wake_ss, en_low_at_e21
   * - trim not cleared when en falls in a search
     - 16
     - en_low_at_e5 to en_low_at_e20
   * - Reset synchronous to the clock
     - 8
     - the four reset cases
   * - Vote from the last decision alone (the logic fault, section 8)
     - 2
     - majority_vote_3_disturbed
   * - rst_n released without a synchroniser (the RTL before 4f34dd7)
     - 32
     - the 12 release cases and the 4 reset cases
   * - Synchroniser of one flop
     - 32
     - the same cases
   * - Synchroniser of three flops
     - 386
     - every case that calibrates after power_up

The last three slips were run on scratch copies of the bench of section
11.8, which the RTL before the synchroniser fails as shown.

11.5 Listed misses
------------------

Each listed case ends at the code of the architecture's search and fails
the residual bound alone. The search keeps a magnitude while the trial's
residual is below the shift of the half unit, which sits on the bank that
TRIM_S does not select and is therefore not compressed. Above code 1 the
compressed step is less than twice that shift, so the search keeps a code
whose residual is larger than half the step below it, up to the half
unit's shift (1.716 mV at the ff set). The bound takes half the step plus
0.05 mV, so these cases miss it, by up to 0.549 mV in this run. Every
residual stays within the specification's 4 mV. The following table gives
the listed misses, with the figures of the run in section 11.4 (design
review, R18).

.. list-table::
   :header-rows: 1

   * - Case
     - Offset
     - Code
     - Residual
     - Bound
     - Half the step below the code
   * - sweep_ss_m26, sweep_ss_p26
     - -+21.566 mV
     - +14, -14
     - +-3.481 mV
     - 3.378 mV (2.564 mV of band)
     - 0.764 mV
   * - sweep_ff_m9, sweep_ff_p9
     - -+11.220 mV
     - +4, -4
     - +-1.610 mV
     - 1.562 mV
     - 1.512 mV
   * - sweep_ff_m18, sweep_ff_p18
     - -+22.439 mV
     - +8, -8
     - +-1.432 mV
     - 1.357 mV
     - 1.307 mV
   * - sweep_ff_m20, sweep_ff_p20
     - -+24.932 mV
     - +9, -9
     - +-1.463 mV
     - 1.312 mV
     - 1.262 mV
   * - sweep_ff_m22, sweep_ff_p22
     - -+27.426 mV
     - +10, -10
     - +-1.408 mV
     - 1.269 mV
     - 1.219 mV
   * - sweep_ff_m24, sweep_ff_p24
     - -+29.919 mV
     - +11, -11
     - +-1.273 mV
     - 1.229 mV
     - 1.179 mV
   * - sweep_ff_m29, sweep_ff_p29
     - -+36.152 mV
     - +14, -14
     - +-1.668 mV
     - 1.119 mV
     - 1.069 mV
   * - sweep_ff_m31, sweep_ff_p31
     - -+38.645 mV
     - +15, -15
     - +-1.247 mV
     - 1.086 mV
     - 1.036 mV

At the ss set the band adds to the bound as well as to the residual. A
trial inside the band repeats the decision before it, so the search can
keep a code up to the band beyond the half unit's shift (3.616 mV in all).
sweep_ss_m26 and sweep_ss_p26 reach 3.481 mV, which is 0.103 mV beyond the
bound. The excess again comes from the half unit's shift (1.052 mV),
which is larger than half the step below code 14 (0.764 mV).

11.6 Earlier misses and held decisions
--------------------------------------

The bench as it stood before the fitted sets printed failures = 79 on
invented sets. A scratch copy of that bench with the fitted sets put in
its defines printed failures = 96. Each of these misses had one of the
first two causes below, and the third point concerns the decisions that
the model leaves unresolved.

- Bench error. The reference search and the bound ignored the model's
  unresolved band. At the ss set every trial inside the 2.564 mV band
  repeats the OUT before it, so the controller correctly ends one or two
  steps from a search without the band, and the residual reaches the band
  plus the half unit's shift. This gave every miss at the ss set. wake_ss,
  for example, ended at code +3 against +4 and a residual of -2.089 mV
  against a bound of 1.043 mV, and decisions_ss at code -3 against -4. The
  reference now decides as the model does and the bound carries the band
  (section 11.2), and these cases pass.
- Limit of the trim law. The half unit against the compressed step
  (section 11.5) gave the misses at the ff set. recal_renews_code_ff
  missed for this reason on the invented ff set (1.281 mV against
  1.098 mV at code +8). With the fitted ff set its offset of -17.6 mV ends
  at code +6 with a residual of +0.950 mV against 1.454 mV, so it passes.
- Limit of the model. At the ss set a 5 mV decision is unresolved
  whenever the residual of its own sign exceeds 2.436 mV, that is 5 mV
  less the band, and the model then leaves OUT unchanged. The capture
  monitor accepts an unchanged OUT there, because it judges the model's
  own behaviour. In the run of section 11.4, 24 of the 65 ss sweep cases
  held their two 5 mV decisions of that sign, and decisions_ss held its 16
  decisions of +5 mV at a residual of +2.489 mV. wake_ss passes because its
  E2 decision at -5 mV meets -2.911 mV of overdrive, which the model
  resolves in 2.221 ns.

The last point concerns the model and not the controller. The fitted
ss_cold law puts the whole 2.25 ns high phase at 2.564 mV, six times the
0.4 mV that the architecture's residual budget allows for the band, while
the extracted core still decides at 1 mV, after the falling edge (section
13.3). The model therefore understates what the transistors decide at
ss_cold, and the specification's 5 mV decisions after calibration are
judged on transistors by the function, ready and wake rows.

11.7 Reset test
---------------

tb/el_cal_reset_tb.sv holds rst_n low from time zero and takes the clock
through X, 0 and 1, and en, recal and comp through every combination of X,
0 and 1 with one clock cycle each. It counts every bit of pd, cal, trim and
ready that is X or Z, 1 ns after each change. `signoff sim
signoff/ember_latch.toml reset` gave unknown_outputs = 0 in 90 checks (row
logic_reset). The command bench reset runs `bash tb/run_reset.sh`, which
fails when compiling or running fails or no count is printed. Two
known-answer tests in tests/run_tests.py run it on a stand-in controller
(tests/cases/el_cal_unknown.sv) with ready undriven and trim[0] floating,
where it must count 180 (two bits in each of 90 checks), and on a missing
source, where it must fail.

11.8 Reset release and enable near a clock edge
-----------------------------------------------

el_cal releases rst_n through two flops of its own (rst_stage_n, whose D is
tied high, and rst_sync_n). rst_n clears both and the whole state at once,
so every output takes its reset value without a clock edge, as before. The
state leaves reset at the second rising edge after rst_n rises, on one
timed edge wherever rst_n rises against clk, and the third edge is the
first that can start a search. en and recal are sampled by the state flops
directly and are synchronous inputs, with the window of section 14.3. A
second flop on en was not added, because every flop that sees en is timed
against the same edge, so with that window met they all see one value.

The bench has 18 cases for it, each at skews of -100, -50, -10, +10, +50
and +100 ps from a rising edge of clk: release_* releases rst_n with en
already high, enable_* raises en four edges after the release, and
release_enable_* does both at once. After each change the calibration must
be a normal one: the controller idle at every edge before E0, cal high, pd
low and code 0 at E0, READY at E21, the code of the architecture's search
and no capture with READY high before a valid decision. In every case E0
is the third edge after the release of rst_n and the first after the rise
of en, on whichever side of an edge the change falls. The
co-simulated transistor benches release rst_n at 1.1 ns, before the first
clock edge at 2 ns, so E0 stays at the edge of 12 ns and READY at the
23rd edge of each deck, and `signoff sim` of function and wake at tt gave
ready_cycles = 22 and 0 errors.

The synchroniser cannot show in this bench a rise of rst_n inside the
first flop's own recovery and removal window, since the RTL has no such
window. There the first flop may resolve late, and the release then takes
two or three edges, which the datasheet states.

12. Input common-mode range
===========================

The specification fixes the input common mode at 0.9 V. The range around it
is measured with `make common-mode`, which runs `signoff run
sweeps/ember_latch_common_mode.toml --only spec` (extracted core, schematic
switches, nominal devices, code 0). It runs the delay bench, which decides
+5 mV and -5 mV, and the offset_raw bench at each common mode. A delay that
is not measured means that one of the two 5 mV decisions was wrong or did
not resolve. The configuration lies outside signoff/, so CI does not run
it; its verdict is SIGNOFF FAIL whenever a run gives no delay.

12.1 Redrawn core
-----------------

`make common-mode JOBS=4` on the redrawn core of commit 871ebb4 took 194 s
of wall time and 739 s of CPU time on 4 cores; its verdict was SIGNOFF FAIL,
from the three runs that gave no delay (tt at 0.55 V, ss_cold at 0.55 and
0.6 V). The following table gives the delay in ns, with "none" where no
delay was measured.

.. list-table::
   :header-rows: 1

   * - Common mode (V)
     - 0.55
     - 0.6
     - 0.65
     - 0.7
     - 0.8
     - 0.9
     - 1.0
     - 1.1
     - 1.2
     - 1.3
     - 1.4 to 1.7
   * - tt
     - none
     - 1.86
     - 1.46
     - 1.25
     - 1.07
     - 0.99
     - 0.95
     - 0.93
     - 0.92
     - 0.91
     - 0.91
   * - ss_cold
     - none
     - none
     - 2.23
     - 1.83
     - 1.54
     - 1.53
     - 1.64
     - 1.75
     - 1.86
     - 1.96
     - 2.04 to 2.13
   * - ff_hot
     - 1.84
     - 1.42
     - 1.19
     - 1.04
     - 0.88
     - 0.80
     - 0.76
     - 0.73
     - 0.71
     - 0.70
     - 0.68 to 0.69

The delay row therefore holds at every corner from 0.7 V to 1.7 V, the
whole range that was run above 0.65 V, and 5 mV decisions at code 0 are
right at every corner from 0.65 V to 1.7 V. At 0.65 V ss_cold decides in
2.23 ns, over the 2.2 ns row. The wider stage 2 tail and its fast clocked
edge (section 17) removed the failures above 1.1 V at ss_cold.

The untrimmed offset of the nominal devices falls steadily with the common
mode, from -1.0 to -3.1 mV between 0.6 V and 1.7 V at tt and ff_hot and
from -0.7 to -2.9 mV between 0.65 V and 1.7 V at ss_cold (-1.59 mV at tt
and 0.9 V). The previous drawn core had stayed within 0.35 mV. The
schematic of today's core gives +0.03 to +0.95 mV over the same range
(+0.34 mV at 0.9 V; `signoff sim sweeps/ember_latch_common_mode.toml
offset_raw --corner tt --schematic -j 4`), so about 1.9 mV of the extracted
core's nominal offset comes from the redraw. Which of its nets carries the
imbalance was not traced. The trim removes it with the rest, and it takes
about 6% of the range of one sign at ss_cold (33.0 mV); it is an open point
for the next layout pass. Below the range the pair loses its overdrive at ss_cold:
31.5 mV at 0.6 V, and no trip point within 80 mV at 0.55 V, where the
search stops at its end (80.0 mV). At tt and 0.55 V the offset is 8.7 mV.
The benches that calibrate were not run away from 0.9 V, and the range
between the points was not swept more finely.

12.2 Previous core
------------------

The range of the previous drawn core (before section 17) was measured once
with `make common-mode JOBS=2`, which runs `signoff run
sweeps/ember_latch_common_mode.toml --only spec -j 2` (extracted core,
schematic switches, nominal devices, code 0, 776 s of wall time on 2 cores).
It runs the delay bench, which decides +5 mV and -5 mV, and the offset_raw
bench at each common mode. A delay that is not measured means that one of
the two 5 mV decisions was wrong or did not resolve. The configuration lies
outside signoff/, so CI does not run it; its verdict was SIGNOFF FAIL, from
the runs that gave no delay. The following table gives the delay in ns, with
"none" where no delay was measured.

.. list-table::
   :header-rows: 1

   * - Common mode (V)
     - 0.55
     - 0.6
     - 0.65
     - 0.7
     - 0.8
     - 0.9
     - 1.0
     - 1.1
     - 1.2
     - 1.3 to 1.7
   * - tt
     - none
     - none
     - 2.11
     - 1.81
     - 1.51
     - 1.38
     - 1.32
     - 1.30
     - 1.29
     - 1.30 to 1.39
   * - ss_cold
     - none
     - none
     - none
     - 2.53
     - 2.11
     - 2.10
     - 2.30
     - 2.80
     - none
     - none
   * - ff_hot
     - none
     - 2.11
     - 1.77
     - 1.55
     - 1.29
     - 1.15
     - 1.07
     - 1.02
     - 0.99
     - 0.97 to 1.02

The untrimmed offset of the nominal devices stays within 0.35 mV from 0.65 V
to 1.7 V at tt and from 0.6 V to 1.7 V at ff_hot. At ss_cold it is 0.4 to
1.9 mV from 0.7 V to 1.1 V and then grows to 7.2 mV at 1.2 V and 36 mV at
1.5 V, which is why the 5 mV decisions fail there. Below 0.65 V the pair has
too little overdrive at ss_cold (offset 11.6 mV at 0.65 V and no trip point
within 80 mV at 0.55 V). The growth at high common mode at ss_cold was not
investigated further, and the benches that calibrate were not run away from
0.9 V.

The delay row therefore holds at every corner from 0.8 V to 0.9 V, and 5 mV
decisions at code 0 are right at every corner from 0.7 V to 1.1 V. These are
the points that were run; the range between them was not swept more finely.
The review's first estimate (0.64 V to 1.6 V) was made on the schematic of
the first cut, before the drawn core and the present sizes.

13. Model
=========

13.1 Bench and fit
------------------

The real-number model (model/el_comparator.sv) takes five figures at each
corner: OFFSET, TRIM_STEP and TRIM_COMPRESSION of the trim law, and T0 and
TAU of the delay law. The model bench (benches/model_bench.py, a command
bench of signoff/ember_latch.toml) makes them from transistor runs of the
extracted core with the schematic input switches, at the same corner, and
then compares the model with the transistors at 5 mV. Every figure of this
section comes from `signoff sim signoff/ember_latch.toml model --corner
CORNER --samples 0`, so from the extracted layout of the core.

The bench writes two ngspice decks in the run folder. Both drive the macro
through fixture.inc and static_pins.inc, as the delay bench does: 1 kohm
sources, the clock through a kit clock buffer at 200 MHz and 45% duty, and
OUT loaded by the capture flip-flop and a buffer. The first deck is one
transient at code 0. Its first five decisions repeat the delay bench, whose
edges 3 and 4 give the 5 mV delays, and then one decision at +v and one at
-v follow for each overdrive v of 4, 7, 10, 20 and 50 mV, so OUT toggles at
every measured edge. The second deck finds the trip point at codes 0, +1,
+15 and -15 with trip_search.inc in one stopped transient, as the
trim_range bench does, but with a 40 ps step.

The fit is in model/fit.py. The trim law is fitted by least squares over
the four trip points (a scan of the compression with OFFSET and TRIM_STEP
linear at each value). The delay law is fitted by least squares of the
delay against ``ln(V1/|v_od|)`` over the five overdrives other than 5 mV. At
each overdrive the slower of the two edges is used, with its overdrive
taken beyond the fitted OFFSET as in the model. The model then runs in Icarus
(benches/model_tb.sv around the model, with the fitted figures as
parameters) on the same sequence of inputs and the same clock. error_pct
is the larger of ``|model - transistor| / transistor`` at +5 mV (OUT rising)
and at -5 mV (OUT falling).

13.2 Figures
------------

The following table gives the fitted figures and the comparison at 5 mV at
each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - T0
     - 0.822 ns
     - 0.871 ns
     - 0.756 ns
   * - TAU
     - 0.1045 ns
     - 0.2311 ns
     - 0.0755 ns
   * - OFFSET
     - -0.199 mV
     - +0.420 mV
     - -0.049 mV
   * - TRIM_STEP
     - 2.874 mV
     - 2.117 mV
     - 3.467 mV
   * - TRIM_COMPRESSION
     - 0.0170 per unit
     - 0.0131 per unit
     - 0.0203 per unit
   * - Transistors at 5 mV, OUT rising and falling
     - 1.316, 1.382 ns
     - 1.971, 2.095 ns
     - 1.114, 1.154 ns
   * - Model at 5 mV, OUT rising and falling
     - 1.371, 1.380 ns
     - 2.116, 2.077 ns
     - 1.155, 1.156 ns
   * - error_pct (limit 20 %)
     - 4.2 %
     - 7.4 %
     - 3.7 %

The following table gives the delay of the slower edge at each overdrive,
transistors and model, from the same runs (values.csv holds them as
delay_Nmv_ns and model_Nmv_ns).

.. list-table::
   :header-rows: 1

   * - Overdrive
     - tt
     - ss_cold
     - ff_hot
   * - 4 mV
     - 1.407, 1.404 ns
     - 2.172, 2.173 ns
     - 1.167, 1.173 ns
   * - 5 mV
     - 1.382, 1.380 ns
     - 2.095, 2.116 ns
     - 1.154, 1.156 ns
   * - 7 mV
     - 1.344, 1.343 ns
     - 1.990, 2.032 ns
     - 1.133, 1.131 ns
   * - 10 mV
     - 1.303, 1.305 ns
     - 1.891, 1.945 ns
     - 1.108, 1.104 ns
   * - 20 mV
     - 1.228, 1.232 ns
     - 1.732, 1.780 ns
     - 1.057, 1.051 ns
   * - 50 mV
     - 1.138, 1.135 ns
     - 1.601, 1.565 ns
     - 0.977, 0.982 ns

Most of the error is the difference between the two edges, which the
model's single law cannot carry. OUT falls 5% later than it rises at tt and
6% later at ss_cold, and the model follows the slower edge. At ss_cold the
law also bends, so the fit over 4 to 50 mV leaves 2 to 3% at 7 to 20 mV.
The trip points lie within 0.04 mV of those of the trim_range bench, which
steps at 20 ps (a smaller range of 34.30 mV against 34.26 mV at tt, and the
same points at ss_cold). The first step, the trip point at +1 less that at
0, is 2.85, 2.09 and 3.38 mV at tt, ss_cold and ff_hot.

13.3 Choice of overdrives
-------------------------

The model leaves OUT unchanged when its delay exceeds the high phase
(2.25 ns). At ss_cold the extracted core still decides below 4 mV, but
after the falling edge. In a scratch deck built like the bench's delay deck
with overdrives from 1 to 100 mV, run by ngspice on the netlists that
`signoff sim` wrote, OUT rose 2.51 ns and fell 2.83 ns after the clock at
1 mV, and 2.26 and 2.46 ns at 2 mV. The same deck showed how far the law
bends. The slope of the rising edge per e-fold of overdrive falls at
ss_cold from 0.35 ns between 1 and 2 mV to 0.07 ns between 50 and 100 mV,
rises at ff_hot from 0.05 to 0.11 ns, and stays within 0.08 to 0.11 ns at
tt. Below 4 mV the model with the fitted
figures makes no decision at ss_cold, so the bench would miss a figure. The
overdrives therefore start at 4 mV and place 5 mV between two fitted
points.

Note that this makes the model's unresolved band at ss_cold much wider than
that of the transistors. With the ss_cold figures above, the model leaves
every input below about 2.6 mV undecided, while the extracted core decides
at 1 mV. At tt and ff_hot the band is below 1 uV. The controller's bench
around the model sees more undecided calibration steps at ss_cold than the
transistors give. The model is unchanged, since its rule follows the
architecture (a decision that has not resolved when CLK falls leaves OUT
unchanged), and the core's own limit of resolution after the falling edge
has not been measured.

13.4 CPU time
-------------

Most of the bench's time goes to the trip searches (four bisections of 13
steps), a third to the delay deck and under 1 s to Icarus. The following
table gives the user time of one run, measured with /usr/bin/time around
`signoff sim signoff/ember_latch.toml model --corner CORNER --samples 0` on
a host of 8 cores shared with other runs (load average given).

.. list-table::
   :header-rows: 1

   * - Trip search step
     - Load average
     - tt
     - ss_cold
     - ff_hot
   * - 20 ps
     - about 3, read once
     - 117 s
     - 127 s
     - 125 s
   * - 20 ps
     - 7
     - 163 s
     - 150 s
     - 166 s
   * - 40 ps (kept)
     - 7
     - 123 s
     - 134 s
     - 102 s

The 40 ps step was kept to hold the bench near its budget of 120 s. It
changed no figure of the delay law by more than 0.0002 ns and error_pct by
less than 0.1%.

14. Controller flow
===================

The controller el_cal goes through the stock OpenROAD flow (ORFS under
$FLOW_HOME) on the sky130hd library by flow/run.sh, with its settings in
flow/config.mk and its constraints in flow/el_cal.sdc. The script runs the
flow from synthesis to the final report in $SIGNOFF_DIR, or in build/flow
when that is not set (`make flow`), and writes nothing under $FLOW_HOME or
in the source tree. It then loads the routed design with both corners in one
OpenSTA session (flow/final_slack.tcl) and prints the figures through
flow/flow_figures.py, which exits non-zero on a missing or unread report. CI
runs the script once as the command bench flow of
signoff/ember_latch.toml, whose figures the rows flow_violations,
flow_setup_slack and flow_hold_slack judge.

14.1 Settings
-------------

The following table gives the settings of flow/config.mk.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Platform
     - sky130hd
   * - Front end
     - SYNTH_HDL_FRONTEND = slang
   * - Technology mapping
     - ABC_AREA = 1 (section 14.5)
   * - Corners
     - CORNERS = slow fast
   * - Slow Liberty (SLOW_LIB_FILES)
     - sky130_fd_sc_hd__ss_n40C_1v60.lib
   * - Fast Liberty (FAST_LIB_FILES)
     - sky130_fd_sc_hd__ff_n40C_1v95.lib
   * - Repair margins
     - SETUP_SLACK_MARGIN and HOLD_SLACK_MARGIN, 0.1 ns each
   * - Die
     - 60 by 60 um, core area requested from (5, 5) to (55, 55)
   * - Placement density
     - 0.55
   * - Threads
     - NUM_CORES = 1

Synthesis maps with the platform's typical Liberty, and from the floorplan
on every repair and report sees both corners. No setting holds a seed, and
five runs of the flow gave the same figures to the last digit. The floorplan
snaps the core to the rows, from (5.06, 5.44) to (54.74, 54.40) um.

The Liberty files come from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib,
which has no file at 1.62 V or at 1.98 V. ss_n40C_1v60 is the slowest of its
ss files inside the supply range, because cold is slower than hot at this
supply. For sky130_fd_sc_hd__dfxtp_1 the first entry of the rising
clock-to-Q table is 0.620 ns there against 0.574 ns in ss_100C_1v60. Its
1.60 V lies 20 mV under the lowest supply of the specification, which errs
slow. ff_n40C_1v95 is the fastest file near the highest supply (0.169 ns
against 0.175 ns in ff_100C_1v95), and 1.95 V is the highest supply that the
kit has, 30 mV under 1.98 V. The parasitics come from one OpenRCX extraction
with the platform's rules and serve both corners.

14.2 Constraints
----------------

The SDC keeps each figure in a named variable at its top. The following
table gives them.

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
     - Use
   * - clock_period
     - 5.0 ns
     - clk, 200 MHz
   * - comp_delay_max, comp_delay_min
     - 3.4 ns, 0.7 ns
     - Latest and earliest decision on comp after the clk edge
   * - input_delay_max, input_delay_min
     - 1.0 ns, 0.1 ns
     - en and recal
   * - output_delay_max
     - 1.0 ns
     - Setup of the macro's clock-gate latch and trim bank (pd, cal, trim, ready)
   * - output_delay_min
     - 0 ns
     - Hold at the same pins
   * - output_load
     - 2.2 fF
     - One sky130_fd_sc_hd__buf_1 input (1.9 to 2.2 fF over the corners)
   * - driver_cell
     - sky130_fd_sc_hd__buf_1
     - Driver of each input but clk
   * - derate_early, derate_late
     - 0.95, 1.05
     - set_timing_derate on cell and net delays, clock and data paths

The macro's CLK is fed from the same source as clk, so the comp delays count
from the clk edge at the port, and the clock tree latency of the flow (0.42
ns at the slow corner) delays only the capturing registers.

rst_n may rise at any time against clk. It reaches only the reset pins of
the two synchroniser flops (section 11.8), the first with its D tied high,
so the SDC sets a false path from it, and the synchronised release into the
state flops is timed as recovery and removal. In the routed netlist rst_n
drives the RESET_B pins of those two flops alone, and the first flop's D
comes from a tie cell.

The comp figures come from the transistor runs. The function benches time
every decision that moves OUT from E1 on (benches/decision_times.inc, with
known-answer tests) and print decision_max_ns and decision_min_ns. `signoff
sim signoff/ember_latch.toml function_duty55 --corner ss_cold --samples 0`
first gave 3.03 ns as the slowest, and `signoff sim signoff/ember_latch.toml
function --corner ff_hot --samples 0` gave 0.76 ns as the fastest, for a
300 mV input (extracted core, nominal devices). In the CI run of commit
7bc421e the slowest was 3.11 ns (function at ss_cold, 45% duty; 3.03 ns at
55%) and the fastest 0.76 ns (function and function_duty55 at ff_hot). A
calibration decision near zero overdrive can resolve after CLK falls, which
is why the slowest lies past the high phase. The maximum input delay of
3.4 ns lies above the slowest by 0.29 ns, and the minimum of 0.7 ns lies
under the fastest. With 0.7 ns in place of the first estimate
of 0.9 ns, `make flow` gave the same figures as in section 14.3, since the
worst hold path runs from recal. Mismatch samples were not timed, as the
calibrate bench does not include the decision timing.

14.3 Results
------------

The following table gives the figures that `signoff sim
signoff/ember_latch.toml flow -j 1` printed for the controller with its
reset synchroniser (commit 4f34dd7), on the routed layout with the
parasitics extracted from it. The controller before the synchroniser gave a
setup slack of 0.2638 ns, a hold slack of 0.1608 ns (recal to valid) and 183
cells in `make flow` at commit 47db34d.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow
     - fast
     - Worst
   * - flow.violations
     - 0
     -
     -
     - 0
   * - flow.setup_slack_ns
     - at least 0
     - 0.2435 ns
     - 1.2418 ns
     - 0.2435 ns
   * - flow.hold_slack_ns
     - at least 0
     - 0.1552 ns
     - 0.1029 ns
     - 0.1029 ns
   * - flow.cells
     - none
     -
     -
     - 186
   * - flow.core_area_um2
     - none
     -
     -
     - 2432.33 um^2

The violations are the sum of the routing DRC violations of the final
detailed route, the antenna violations after it, and the maximum slew,
capacitance and fanout violations of the final report, each printed
separately and each 0. The slack is the worst over every path group, so it
covers the recovery and removal checks of the synchronised reset too. The
worst setup path runs from comp to trim[3] at the slow corner. The worst
hold path is now the removal check of rst_sync_n through a buf_4 into the
RESET_B pin of the trim[1] flop at the fast corner, and recal to valid
follows at 0.1527 ns. The recovery of the synchronised release has 3.956 ns
of slack at the slow corner and 4.694 ns at the fast one. The worst of both
corners agrees with the final metrics of the flow (finish__timing__setup__ws
and finish__timing__hold__ws) to within 0.1 ps, which flow_figures.py
checks. The cell count holds every standard cell but fill, 19 of them
flip-flops.

flow/final_slack.tcl also writes reports/el_cal_paths.rpt, with the worst
path of each check, the paths from en and from recal and the recovery and
removal checks at each corner. The following table gives the window in
which en and recal must be stable, from those paths: the setup time is the
period less the input delay and the setup slack, and the hold time is the
minimum input delay less the hold slack, both against the clk edge at the
port with the SDC's driver and 5% derate.

.. list-table::
   :header-rows: 1

   * - Port
     - Corner
     - Setup slack
     - Setup time
     - Hold slack
     - Hold time
   * - en
     - slow
     - 1.8283 ns
     - 2.172 ns
     - 0.5087 ns
     - -0.409 ns
   * - en
     - fast
     - 3.4302 ns
     - 0.570 ns
     - 0.2257 ns
     - -0.126 ns
   * - recal
     - slow
     - 3.1513 ns
     - 0.849 ns
     - 0.4272 ns
     - -0.327 ns
   * - recal
     - fast
     - 3.8220 ns
     - 0.178 ns
     - 0.1527 ns
     - -0.053 ns

Over both corners, en must therefore be stable from 2.17 ns before a rising
edge of clk until 0.13 ns before it, and recal from 0.85 ns before until
0.05 ns before. Most of en's setup time at the slow corner is a 0.80 ns
clkdlybuf4s15_1 that hold repair placed on its input, against the minimum
input delay of 0.1 ns.

The flow's layout is judged by these figures alone. The configuration is of
kind models, so no KLayout or Magic DRC, LVS or sign-off timing of the GDS
was run, and the flow's `make lvs` fails as installed.

14.4 Run time
-------------

/usr/bin/time around `make flow` gave 154 s of wall time and 155 s of CPU
time (user 143 s, system 12 s) on one core. Global and detailed routing take
31 s and 41 s of it. `signoff sim signoff/ember_latch.toml flow -j 1` took
170 s of wall time and 171 s of CPU time.

14.5 Traps
----------

The first run mapped with ABC's speed script, the flow's default, and left
the setup slack at -0.86 ns. The path ran from comp through a maj3_2 (0.82
ns), an xor2, a nor4 and an or3_1 (0.89 ns) into trim[1] at the slow corner.
The speed script judges gates by the typical Liberty and ABC has no input
arrival times, so it cannot know that comp arrives late, nor that these
complex gates are this slow at -40 C and 1.60 V. Timing repair
after the floorplan, the clock tree and global routing resized one to four
cells each time and gained 0.06 to 0.08 ns each time. In hand runs of the flow to the
floorplan, ABC_CLOCK_PERIOD_IN_PS at 1000 ps and 500 ps left the netlist
unchanged, and the area script mapped the cone of comp to NAND2 and NAND3
gates of 0.1 to 0.2 ns each, which gave the 0.26 ns above. Note that this
margin comes from the mapping and not from the logic. A comp delay above
about 3.64 ns from the transistor runs (3.66 ns before the reset
synchroniser) would fail the row, and the remedy
then is a change of el_cal that decodes the next trim bits for both values
of comp and selects with comp last, one multiplexer from the register.

With no violation, the detailed router and the antenna check leave
5_route_drc.rpt and drt_antennas.log empty. The counts are therefore read
from the route log (the last DRT-0199 count after DRT-0198 and the last
ANT-0002 count), and the DRC report must list as many violations as the log
counts. `make run` of ORFS pipes OpenROAD through tee, which hides its exit
status, so run.sh searches the log of the slack session for errors and the
reader requires all four slack figures. The report_worst_slack command of
this OpenSTA has no corner option, so the slack of each corner comes from
sta::worst_slack_scene.

15. Drift of the trimmed offset
===============================

A code found at one temperature and supply is kept through power-down, so
the trip point moves when the die warms or the supply changes after
calibration. The drift bench (benches/drift_bench.py, command bench of
sweeps/ember_latch_drift.toml, `make drift`) measures it on the extracted
core with the schematic switches, for 20 fixed-seed mismatch samples at
ss_cold and at ff_hot, the two corners whose trim step differs most. Each
run first runs the calibrate deck at the corner (the controller
co-simulated, then power-down, wake and a trip search at the kept code),
then a second deck in which kit buffers hold that code on the trim pins and
the trip point is searched again at five conditions of the same process:
the corner itself, two temperature steps to the far end at the corner's
supply, the far supply at the corner's temperature, and both far ends. A
co-simulated controller cannot run a second analysis (section 2.9), so the
code is held by the second deck. The two decks draw the same mismatch
because their kit cells stand in the same order; the bench stops with an
error when the trip point at the corner differs from the calibrate deck's
by more than 0.25 mV, and in every sample it agreed within 0.02 mV.

15.1 Redrawn core
-----------------

`make drift JOBS=4` on the redrawn core of commit 871ebb4 ran both corners,
20 samples each (19.5 min of wall time, 4612 s of CPU time on 4 cores;
verdict SIGNOFF FAIL by design, as above). In every sample the held code's
trip point at the corner matched the calibrate deck's within the bench's
0.25 mV. The following table gives the shift from the calibrated trip point
and the largest residual after each change.

.. list-table::
   :header-rows: 1

   * - Change after calibration
     - ss_cold: shift
     - ss_cold: largest residual
     - ff_hot: shift
     - ff_hot: largest residual
   * - None
     -
     - 2.20 mV
     -
     - 1.90 mV
   * - Temperature, half way (to 22.5 C)
     - -2.27 to +1.74 mV
     - 2.02 mV
     - -0.43 to +0.31 mV
     - 2.12 mV
   * - Temperature, whole range
     - -3.75 to +3.16 mV
     - 2.86 mV
     - -0.88 to +0.72 mV
     - 2.37 mV
   * - Supply, 0.36 V
     - -7.64 to +8.28 mV
     - 8.10 mV (8 of 20 past 4 mV)
     - -4.57 to +4.49 mV
     - 6.01 mV (3 of 20 past 4 mV)
   * - Both
     - -9.59 to +10.62 mV
     - 10.30 mV (10 of 20 past 4 mV)
     - -6.74 to +5.59 mV
     - 7.94 mV (4 of 20 past 4 mV)

The temperature moves the trip point as before (at most 36 uV/C at
ss_cold), but the supply now moves it by up to 23 mV/V at ss_cold and
12.7 mV/V at ff_hot, twice the previous core's rates. The supply shift
follows the held code: a straight line through the 20 samples gives
+1.37 mV per code for the step from 1.62 V to 1.98 V at ss_cold
(correlation 0.93) and -1.87 mV per code for the step from 1.98 V to
1.62 V at ff_hot (correlation -0.86), with about 1.1 to 1.4 mV of scatter
about the line. The trim step therefore grows with the supply. The likely
mechanism, not isolated by a run, is that the MOS capacitors of the trim
bank hold their inverted channel only while D+ or D- lies above their
threshold, and a higher supply keeps them there for a larger part of the
discharge. How much of the doubling comes from the redraw's trim unit and
lighter D nodes and how much from the smaller pair's larger codes (up to
+-6 at ss_cold) was not separated; the previous core's shift was not
fitted per code.

With the worst calibrated residual of 2.43 mV (offset_trimmed at ss_cold in
the signoff run of commit 871ebb4), 1.57 mV remain to the 4 mV limit. At
23 mV/V and 36 uV/C, a supply change of 0.03 V and a temperature change of
20 C together use 1.41 mV of it, so the datasheet's recalibration rule is
now a change of 0.03 V or 20 C since calibration, with the shift taken as
linear between the measured points (intermediate supplies were not run). A
trim whose step does not follow the supply is an open point of the design
(section 2.26).

15.2 Previous core
------------------

The ss_cold samples come from `make drift JOBS=3`, run before the row named
its corners, so it ran ss_cold alone. The ff_hot samples come from `signoff
sim sweeps/ember_latch_drift.toml drift --corner ff_hot --samples 20 -j 6`.
Each sample took about 4 minutes of CPU time, so the sweep is not part of
CI. Its verdict is SIGNOFF FAIL by design, because its only row is reported
and a run that judges nothing fails.

The sweep above was run while the bench copied the kit cells from the
kit's own netlist and before it checked its conditions. The bench now lists
the kit cells in its cell key, as the model bench does, so signoff supplies
them, and it stops when a condition did not run at its temperature (from
ngspice's own report of each analysis) and its supply (from v(vdda)). One
nominal run of the present bench, `signoff sim sweeps/ember_latch_drift.toml
drift --corner ff_hot --samples 0`, was made to check it; the samples were
not rerun. The following table gives the trip point after each change, as the
shift from the calibrated trip point and as the largest residual.

.. list-table::
   :header-rows: 1

   * - Change after calibration
     - ss_cold: shift
     - ss_cold: largest residual
     - ff_hot: shift
     - ff_hot: largest residual
   * - Temperature, half way (to 22.5 C)
     - -2.50 to +1.52 mV
     - 2.55 mV
     - -0.25 to +0.37 mV
     - 2.59 mV
   * - Temperature, whole range
     - -4.00 to +3.16 mV
     - 3.64 mV
     - -0.61 to +0.84 mV
     - 3.02 mV
   * - Supply, 0.36 V
     - -4.10 to +4.08 mV
     - 5.48 mV (5 of 20 past 4 mV)
     - -2.87 to +1.45 mV
     - 2.67 mV
   * - Both
     - -6.05 to +4.94 mV
     - 6.98 mV (5 of 20 past 4 mV)
     - -4.12 to +2.71 mV
     - 4.72 mV (1 of 20 past 4 mV)

The trip points at the corner ranged from -0.65 to +2.61 mV at ss_cold and
from -0.63 to +2.31 mV at ff_hot. The supply moves the trip point most,
about 11 mV/V at ss_cold, while the temperature moves it by at most about
40 uV/C (ss_cold, first half of the range) and under 7 uV/C at ff_hot. With
the largest calibrated residual of 2.6 mV, 1.4 mV remain to the 4 mV limit,
which a supply change of about 0.12 V or a temperature change of about 35 C
uses up at these rates. The recalibration rule of the datasheet (a change of
0.1 V or 30 C since calibration) followed from that, with the shift taken
as linear between the measured points; intermediate supplies were not run.
The rule of the redrawn core is given in 15.1.

Since the calibrate deck reports the edge of the unresolved band farther
from zero (section 16), the drift bench compares the held code's trip point
at the corner with the calibrate deck's upper edge, which is the edge that
the held-code deck searches. Without that change every ss_cold sample whose
lower edge is the worse one would stop the bench, since the band there
reaches 1.9 mV against the 0.25 mV match. One nominal run after the change
(`signoff sim sweeps/ember_latch_drift.toml drift --corner ss_cold
--samples 0`) gave 0.42 mV from both decks and a largest residual of
0.56 mV; the 40 samples of the table were not run again.

16. Rows of the part as it ships
================================

The rows of sections 9 and 12 run a nominal part at code 0 with 5 mV at a
0.9 V common mode, where the speed and power rows hold by 4.5% and 0.8%.
Six project rows now measure the part as it ships, each on the extracted
core with the schematic input switches. They are rows of
signoff/ember_latch.toml, and the three that today's core misses stand in
signoff/pending with their figures. The circuit is unchanged; the change of
stage 2's timing that is to meet them is the subject of the design review's
findings R19 to R21.

16.1 Benches
------------

The following table gives each row, its bench and what it measures.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Bench
     - What it measures
   * - delay_calibrated
     - at most 2.2 ns
     - calibrate, 20 samples at each corner
     - After the trip search at the kept code, decisions of -5, +5 and
       -5 mV (benches/decision_times.inc); the slower of the rising and
       falling decision
   * - delay_common_mode
     - at most 2.2 ns
     - delay, at 0.7 V and 1.3 V (the row's `at` key on vcm)
     - The delay row's bench at the two common modes, nominal devices
   * - power_small_input
     - at most 120 uW
     - power, tt
     - The power window of the power row at codes +15 and -15, with the
       inputs 1 mV in place of 5 mV either side of the trip point; the
       larger of the two codes
   * - trim_monotonic
     - at most 0
     - trim_monotonic, nominal devices
     - The trip point at every code from -15 to +15; the count of the 30
       steps that do not move it up by more than 0.04 mV (two bins of the
       search), and the smallest and largest step
   * - offset_untrimmed_sigma
     - reported
     - offset_raw, 20 samples at each corner
     - Sigma of the untrimmed offset (statistic "sigma")
   * - clk_cap
     - reported
     - clk_cap
     - The charge that the clock buffer delivers into the CLK pin at each
       rising edge, over the supply (benches/clk_charge.inc, through a 0 V
       probe in series with the pin alone)

The trip search now finds both edges of the unresolved band in the
calibrate bench (benches/trip_edges.inc). The upper edge is searched as
before, each trial after a decision at -150 mV, so an unresolved trial
reads as negative. The lower edge is then searched from above, each trial
after a decision at +150 mV, in a window from 4.48 mV below the upper edge
to 0.64 mV above it, in 8 steps of 20 uV. The row offset_trimmed takes the
edge farther from zero. The other benches keep the upper edge alone.

The trim_monotonic bench (benches/trim_sweep.inc) searches code -15 over
+-80 mV and each later code in a narrow window placed from the previous
trip point and step (+-0.64 mV in 6 steps, 20 uV), and searches a code again
over +-80 mV wherever its result falls in the outermost bin of that window,
so a backward or a large step is measured and not clipped. A 40 ps time
step would have saved a third of its CPU time, but it moved code -15 by
59 uV and code +15 by 41 uV at tt, so the bench keeps 20 ps like the other
searches.

16.2 Figures on today's core
----------------------------

The following table gives the figures of the new rows in the CI run of
commit b07c4c4 (.ci/run on a clean clone, 8 cores; extracted core,
schematic switches; calibrate and offset_raw with their 20 samples at each
corner, the others nominal). `signoff sim` of each bench at each corner
gave the same figures while the benches were built.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - delay_calibrated
     - 1.348 to 1.421 ns
     - 1.995 to 2.210 ns, sample 18 over 2.2 ns
     - 1.133 to 1.181 ns
   * - delay_common_mode, 0.7 V
     - 1.810 ns
     - 2.534 ns
     - 1.552 ns
   * - delay_common_mode, 1.3 V
     - 1.300 ns
     - no value
     - 0.972 ns
   * - power_small_input
     - 120.32 uW
     -
     -
   * - trim_monotonic (smallest step)
     - 0 (1.74 mV, into -11)
     - 0 (1.36 mV, into -11)
     - 0 (2.02 mV, into -11)
   * - offset_untrimmed_sigma
     - 4.48 mV
     - 4.78 mV
     - 4.45 mV
   * - clk_cap
     - 9.79 fF
     - 9.33 fF
     - 10.06 fF

delay_calibrated misses at ss_cold by 10 ps in one sample of 20. The
nominal delay there is 2.10 ns at 5 mV, and a calibrated sample keeps a
residual of up to 2.6 mV, so one of its two 5 mV decisions sees as little
as 2.4 mV of overdrive. The held-out draw of the design review (R20) gave
the same range (2.01 to 2.21 ns), so the miss is a property of the core
and not of the draw.

delay_common_mode misses at ss_cold at both common modes. At 0.7 V the
pair has less overdrive and the delay is 2.534 ns. At 1.3 V neither 5 mV
decision moves OUT, so the bench has no delay to measure and its run gives
no value: in a copy of the deck, stage 2's outputs rose together to only
0.68 V (LP) and 0.92 V (LN) before CLK fell, and OUT stayed low. D+ and D-
fall faster at a high common mode, so both reset devices let go before the
fixed slow CLKB_I edge has opened stage 2's tail, and stage 2 starts from a
small difference (design review R19).

power_small_input misses at tt by 0.32 uW. At 1 mV either side of the trip
point stage 2 resolves later than at 5 mV, so its crowbar current flows
longer: 120.32 uW at code +15 and 120.30 uW at code -15, against 118.98 and
119.05 uW at 5 mV. The row power keeps its 5 mV bench until this row is
met.

The trim is monotonic at every corner. The smallest step is the one into
code -11 at every corner, where bits 1 and 0 replace bit 2. The
compression of the law alone would make the steps next to codes -15 and
+15 the smallest, so this carry points to the width scaling of one device
a bit (R22), which the run does not separate from other causes. The step
stays at least 1.36 mV. The planted fault trim_bit3_weight (bit 3 given 4 units),
applied to a scratch copy, gave 2 backward steps (-7.38 mV into -7 and
-7.47 mV into +8) at tt, so the row catches a weak major bit. The ranges
agree with trim_range within 23 uV.

The unresolved band, the lower edge less the upper, is 0.99 to 1.89 mV
over the 20 samples at ss_cold and within +-0.01 mV (one step of the
search) at tt and ff_hot. The worse edge moves the ss_cold figures of
offset_trimmed from -0.65..+2.59 mV to -2.21..+2.59 mV, still within
+-4 mV.

The CLK pin takes 17.6 fC at each rising edge at tt, 9.79 fF over the
supply, which is 6.3 uW at 200 MHz from the clock driver's supply (4.9 uW
at ss_cold, 7.9 uW at ff_hot) and is not in the macro's power.

The sigma of the untrimmed offset is 4.5 to 4.8 mV over the 20 samples of
each corner, so the trim range of 26.5 mV at ss_cold holds 5.5 sigma. The
design review's held-out draw gave 6.6 mV at ss_cold (R19).

17. Margin on the redrawn core
==============================

The core was changed for margin on every row of the part as it ships. The
following table gives the changes, each sized on copies of the decks that
`signoff sim` wrote, with the extracted netlist of the previous drawing
edited, and then drawn.

.. list-table::
   :header-rows: 1

   * - Block
     - Change
     - Reason
   * - Clock gate
     - CLKB_I pull-down 0.42/1.5 to 0.42/0.15
     - Stage 2 has tail current before its reset devices let go
   * - Stage 2
     - Tail 1/0.2 to 2/0.2
     - 5 mV decisions at 1.3 V of common mode at ss_cold
   * - Stage 3
     - NAND latch on inner nodes with low-threshold loop devices, output
       inverters (2.23 to 2.25)
     - OUT at a rail at the capture edge
   * - Trim bank
     - Sign inverter 0.42/0.5 to 1.5/0.15 and 4/0.35; unit 0.42/0.43 to
       0.42/0.32, half unit 0.42/0.23 to 0.42/0.175
     - trim_settle; power and an LSB near 2 mV on the lighter D nodes
   * - Stage 1
     - Pair 12 um to 8 um a side; tail 1/0.5 to 1.75/0.5
     - Power and D+ and D- load; the 0.7 V delay at ss_cold
   * - Layout
     - Redrawn: 82.5 fF of wiring from 187.9 fF, area 806.9 um^2 from
       1532 um^2, trim bits as unit devices
     - Power and delay

The following table gives the rows of the part as it ships and the margin
goals in `signoff run signoff/ember_latch.toml -j 8` of commit 871ebb4
(extracted core, schematic switches).

.. list-table::
   :header-rows: 1

   * - Row or goal
     - Limit, goal
     - Worst
   * - delay
     - 2.2 ns, 1.8 ns
     - 1.53 ns at ss_cold
   * - delay_calibrated
     - 2.2 ns, 2.0 ns
     - 1.68 ns at ss_cold sample 9
   * - delay_common_mode
     - 2.2 ns, 2.0 ns
     - 1.96 ns at ss_cold, 1.3 V (1.83 ns at 0.7 V)
   * - power, worst code and input
     - 120 uW, 108 uW
     - 98.7 uW at tt
   * - trim_range
     - 25 mV, 28 mV
     - 33.0 mV at ss_cold
   * - out_capture
     - 0.1
     - 2.5e-5 at ss_cold
   * - trim_settle
     - 1 ns
     - 0.65 ns at ss_cold
   * - trim_monotonic
     - 0
     - 0
   * - sleep_current
     - 100 nA
     - 48.0 nA at ff_hot

Sections 9 and 16 keep their figures of the previous core with the runs
that made them. The crossings (7.1), the common-mode sweep (12.1), the
drift sweep (15.1) and the run of the stage 2 handover (17.1) were made
again on the redrawn core of commit 871ebb4, once each. With the larger
trim range the planted trim_bit3_weight fault left trim_range at 27.7 mV
at ss_cold, over its limit, so the fault is now aimed at trim_monotonic,
which its step back at the major carry fails (section 8).

17.1 Stage 2 tail against the reset hand-over
---------------------------------------------

Stage 2 needs tail current before its reset devices let LP and LN go. This
was run once on the redrawn core, by hand, on copies of the delay decks that
`signoff sim signoff/ember_latch.toml delay --corner C` wrote at tt, ss_cold
and ff_hot (extracted core, schematic switches, code 0, +5 mV at the edge of
17 ns and -5 mV at the edge of 22 ns). In each copy a 0 V meter was put in
series with the two fingers of the stage 2 tail, and the run gave the mean
of D+ and D- at two instants after the clock edge: when the tail current
first reaches half its peak, and when LP or LN first passes 0.1 V. The
meter and the script that read the waveforms are not part of the project.
The following table gives the worse of the two edges at each point.

.. list-table::
   :header-rows: 1

   * - Corner, common mode
     - Peak tail current
     - D at half tail current, time after the edge
     - D when LP or LN passes 0.1 V, time after the edge
   * - tt, 0.7 V
     - 137.1 uA
     - 1.884 V, 198 ps
     - 1.254 V, 604 ps
   * - tt, 0.9 V
     - 136.3 uA
     - 1.888 V, 198 ps
     - 1.206 V, 384 ps
   * - tt, 1.3 V
     - 134.2 uA
     - 1.859 V, 197 ps
     - 1.132 V, 294 ps
   * - ss_cold (1.62 V), 0.7 V
     - 72.1 uA
     - 1.680 V, 313 ps
     - 1.051 V, 964 ps
   * - ss_cold, 0.9 V
     - 70.8 uA
     - 1.625 V, 312 ps
     - 0.986 V, 501 ps
   * - ss_cold, 1.3 V
     - 68.1 uA
     - 1.490 V, 309 ps
     - 0.877 V, 391 ps
   * - ff_hot (1.98 V), 0.7 V
     - 206.8 uA
     - 2.069 V, 145 ps
     - 1.616 V, 408 ps
   * - ff_hot, 0.9 V
     - 205.9 uA
     - 2.083 V, 145 ps
     - 1.571 V, 295 ps
   * - ff_hot, 1.3 V
     - 204.5 uA
     - 2.090 V, 144 ps
     - 1.493 V, 234 ps

At every point the tail reaches half its current while D+ and D- are at or
above the supply less 0.13 V (the clock edge lifts them over the supply at
tt and ff_hot), and at least 0.59 V above the level at which LP or LN passes
0.1 V. The tightest point is ss_cold at 1.3 V, where the half current comes
82 ps before LP or LN passes 0.1 V; at 1.3 V stage 1 discharges D+ and D-
fastest, and its tail is set by CLK_I, so the fast CLKB_I edge keeps ahead
of it. The tail's time after the edge hardly moves with the common mode (at
most 4 ps), since it follows the clock alone.
