======================================
EMBER-LATCH comparator macro datasheet
======================================

1. Description
==============

EMBER-LATCH is a self-calibrating clocked comparator for SKY130 at 1.8 V. It
makes one decision at every rising clock edge at up to 200 MHz and holds it
on OUT for the whole period. The analog macro (ember_latch) is a three-stage
dynamic comparator: a double-tail current-sense first stage with its tail
and input pair stacked, a cross-coupled latch whose tail opens with the clock, and an SR output
latch that leaves OUT unchanged when the latch has not resolved and
regenerates on low-threshold inner nodes, so OUT is at a rail at the next
capture edge. Its offset is removed
by a sign-magnitude bank of switched nfet_01v8 MOS capacitors on the first
stage's outputs (a sign bit and four binary-weighted bits, and a half unit
that makes the search round). CMOS transmission gates short both inputs to
VCM during calibration.

The controller (el_cal) runs a successive-approximation search over the trim
code with a majority of three decisions for each bit, keeps the code
through power-down and raises READY at the edge whose decision is the first
valid one. It is synthesised to sky130_fd_sc_hd cells by the stock OpenROAD
flow. The core of the macro (the three stages, the trim bank and the clock
gate) is drawn, and every figure of the macro below comes from its
extracted netlist with the schematic input switches, unless the text or
table says otherwise. Figures of the model and of the controller say so.

2. Pins and ports
=================

The analog macro has the following pins (ip/ember_latch.spice).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - INP, INN
     - input
     - Differential input, 0.9 V common mode
   * - VCM
     - input
     - Level that CAL shorts both inputs to
   * - CLK
     - input
     - Clock, a decision at each rising edge, 45% to 55% duty
   * - PD
     - input
     - Power-down, latched while CLK is low; high stops the gated clock
   * - CAL
     - input
     - Calibration: shorts the inputs to VCM and turns on the half unit
   * - TRIM_S, TRIM_M3 to TRIM_M0
     - input
     - Trim sign and magnitude; TRIM_S high moves the trip point up
   * - OUT, OUTB
     - output
     - Decision; OUT is high when V(INP) - V(INN) exceeds the trip point
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V

The controller has the following ports (rtl/el_cal.sv). trim[4:0] drives
{TRIM_S, TRIM_M3, TRIM_M2, TRIM_M1, TRIM_M0}.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - The macro's CLK
   * - rst_n
     - input
     - Reset, active low, asserted asynchronously: code and valid flag
       cleared, pd high, cal low, trim 0, ready low. Released through a
       two-flop synchroniser (section 5.4)
   * - en
     - input
     - Enable, synchronous to clk; low powers the macro down at the next
       edge and keeps the code
   * - recal
     - input
     - Synchronous to clk; clears the kept code, so the next enable
       calibrates again
   * - comp
     - input
     - The macro's OUT
   * - pd, cal, trim[4:0]
     - output
     - To PD, CAL and the trim pins of the macro
   * - ready
     - output
     - High from the edge whose decision is the first valid one

3. Operating conditions
=======================

The following table gives the conditions under which every figure of
section 4 holds.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.62 V to 1.98 V
   * - Temperature
     - -40 C to 85 C
   * - Input common mode
     - 0.9 V (section 8.3 gives the measured range)
   * - Clock
     - 200 MHz, 45% to 55% duty, driven through a sky130_fd_sc_hd__clkbuf_4
   * - Sources
     - 1 kohm on INP, INN and VCM, equal on both inputs, 100 ps edges
   * - OUT load
     - sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__buf_1 and 2 fF of wire
   * - Corners of the figures
     - tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ff_hot (ff, 1.98 V,
       85 C); offsets over 20 fixed-seed mismatch samples at each

4. Characteristics
==================

The following table gives every row of the specification and of the
project, with its limit, the worst figure over the corners and where it
occurs. The figures come from `signoff run signoff/ember_latch.toml` and
`signoff run signoff/el_core.toml` in the CI run of commit 188e8f2 (.ci/run
on a clean clone, 8 cores), whose verdicts were both SIGNOFF PASS; they
equal those of the earlier `signoff run` of commit 871ebb4, which has the
same circuit and layout. core_delay comes from the el_core run at every
corner (0.81 to 1.55 ns). "Extracted" means the redrawn core's extracted
netlist (capacitance only) with the schematic input switches. The rows after the
specification's measure the part as it ships: calibrated samples, common
modes away from 0.9 V, small inputs, every trim code, OUT at the capture
edge and the trim code's settling.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Source
   * - Wrong decisions after calibration (function, function_tt)
     - 0
     - 0
     - every corner
     - extracted, controller co-simulated
   * - Clocks from enable to READY (ready)
     - at most 32
     - 22
     - every corner
     - extracted, controller co-simulated
   * - Wrong 5 mV decisions at the second edge after power-down (wake)
     - 0
     - 0
     - every corner
     - extracted, controller co-simulated
   * - Offset after calibration, edge of the unresolved band farther from zero (offset_trimmed)
     - within +-4 mV
     - -2.43 to +1.85 mV
     - ss_cold sample 7
     - extracted, 60 samples
   * - Offset after calibration, stretch (offset_trimmed_2mv)
     - within +-2 mV
     - 1 of 60 samples outside, worst -2.43 mV
     - ss_cold sample 7
     - extracted, 60 samples
   * - Offset before calibration, reported (offset_untrimmed)
     - none
     - -15.5 to +14.8 mV
     - 60 samples
     - extracted
   * - Trim range, smaller sign (trim_range)
     - at least 25 mV
     - 33.0 mV
     - ss_cold (53.1 mV at most, ff_hot)
     - extracted
   * - Trim step, mean, reported (trim_lsb)
     - none
     - 2.20 to 3.54 mV
     - ss_cold to ff_hot
     - extracted
   * - Delay, CLK to OUT at 5 mV (delay)
     - at most 2.2 ns
     - 1.53 ns
     - ss_cold (0.80 ns at ff_hot)
     - extracted
   * - Delay of the drawn core alone (core_delay, el_core)
     - at most 2.2 ns
     - 1.55 ns
     - ss_cold (0.81 ns at ff_hot)
     - extracted
   * - Active power at 200 MHz, worst trim code and input (power)
     - at most 120 uW
     - 98.7 uW
     - tt
     - extracted
   * - Power-down current (sleep_current)
     - at most 100 nA
     - 48.0 nA
     - ff_hot
     - extracted
   * - Input-referred noise, stretch (noise)
     - below 600 uV
     - 339 uV
     - ff_hot
     - schematic stage 1, .noise estimate
   * - Model delay at 5 mV against the transistors (model)
     - within 20%
     - 9.9%
     - ff_hot (2.5% ss_cold)
     - model against extracted
   * - Failed checks of the controller bench (logic_bench)
     - 0
     - 0 (5 listed misses)
     - 197 cases
     - model and RTL, Icarus
   * - Unknown outputs after reset (logic_reset)
     - 0
     - 0
     - 90 checks
     - RTL, Icarus
   * - Routing and DRC violations of the controller (flow_violations)
     - 0
     - 0
     - routed
     - OpenROAD flow
   * - Worst setup slack, 5% derate (flow_setup_slack)
     - at least 0
     - 0.244 ns
     - slow corner, comp to trim[3]
     - OpenROAD flow
   * - Worst hold slack, 5% derate (flow_hold_slack)
     - at least 0
     - 0.103 ns
     - fast corner, removal of the synchronised reset at trim[1]
     - OpenROAD flow
   * - Wrong decisions at 55% duty, project row (function_duty55)
     - 0
     - 0
     - every corner
     - extracted, controller co-simulated
   * - Input switch on-resistance at 0.9 V, project row (switch_ron)
     - at most 5 kohm
     - 1.03 kohm
     - ss_cold
     - schematic switches
   * - +5 mV and -5 mV decisions of each calibrated sample at its kept code, project row (delay_calibrated)
     - at most 2.2 ns
     - 1.68 ns
     - ss_cold sample 9 (0.80 ns least)
     - extracted, 60 samples
   * - Delay at 5 mV, 0.7 V and 1.3 V common mode, project row (delay_common_mode)
     - at most 2.2 ns
     - 1.96 ns
     - ss_cold, 1.3 V (0.70 ns least)
     - extracted
   * - Active power at 200 MHz, worst trim code, 1 mV either side of the trip point, project row (power_small_input)
     - at most 120 uW
     - 98.7 uW
     - tt
     - extracted
   * - Trim steps that do not move the trip point up, project row (trim_monotonic)
     - 0
     - 0
     - every corner
     - extracted
   * - OUT's distance from its nearer rail 50 ps before the capture edge near the trip point, over the supply, project row (out_capture)
     - at most 0.1
     - 2.5e-5
     - ss_cold
     - extracted
   * - Shortest lead of a TRIM_S or TRIM_M3 change ahead of a clock edge whose decision follows it, project row (trim_settle)
     - at most 1 ns
     - 0.65 ns
     - ss_cold (0.32 ns least)
     - extracted
   * - Sigma of the offset before calibration, reported (offset_untrimmed_sigma)
     - none
     - 4.67 to 6.68 mV
     - over the corners
     - extracted, 20 samples a corner
   * - CLK pin capacitance from the clock driver's charge, reported (clk_cap)
     - none
     - 7.33 to 8.02 fF
     - over the corners
     - extracted
   * - Input pin capacitance at 10 MHz, reported (input_cap)
     - none
     - 120.9 to 140.9 fF
     - over the corners
     - extracted
   * - Kick on one input pin through 1 kohm, reported (kick)
     - none
     - 28.0 to 59.1 mV
     - over the corners
     - extracted
   * - Kick across the pins, reported (kick_diff)
     - none
     - 0.91 to 1.25 mV
     - over the corners
     - extracted
   * - Trip shift with INN through 10 ohm, reported (unequal_sources_shift)
     - none
     - 9.5 to 16.8 mV
     - over the corners
     - extracted

Stretch rows gate nothing and are printed. The noise row is an estimate from
.noise of stage 1 at its integration point, because ngspice has no periodic
noise analysis. Every row of the specification and of the project is met,
and the margin goals of the project (delay at most 1.8 ns, delay_calibrated
and delay_common_mode at most 2.0 ns, power at most 108 uW, trim range at
least 28 mV) pass. Near the trip point OUT reaches the capture edge within
2.5e-5 of the supply of a rail at every corner (row out_capture), so the
user's flip-flop sees a full-swing level. The stretch row on the offset
after calibration misses at one sample. The figures of sections 5 to 11
and the curves come from the runs that those sections name, on the
previous drawn core, and were not rerun on the redrawn core.

5. Calibration, READY and power-down
====================================

5.1 Calibration
---------------

The controller samples comp at each rising edge, so it sees the decision of
the previous edge. A trim or CAL change made at an edge corrupts that
edge's decision, so each bit skips one decision and takes three with the
same code. The following table gives the sequence, counted from E0, the
first edge at which en is sampled high with no valid code.

.. list-table::
   :header-rows: 1

   * - Edges
     - Action
   * - E0
     - pd low, cal high, code 0 with the half unit of the D+ bank on
   * - E1 to E3, read at E2 to E4
     - Sign test; a majority of ones sets TRIM_S
   * - E4, E8, E12, E16
     - Trial of TRIM_M3, TRIM_M2, TRIM_M1, TRIM_M0; each is kept when the
       majority of its three decisions equals the sign test's result
   * - E20
     - Final code, cal low; the decision of E20 is discarded
   * - E21
     - READY high; the decision of E21 is the first valid one

READY rises at E21, 22 edges with en high after enable, against the
specification's 32 clocks. Because the half unit biases every trial by half
a step against the trim and is switched off with CAL, the search rounds.

5.2 Power-down and wake
-----------------------

When en falls, pd rises at the next edge, READY falls and the code and its
valid flag are kept. The clock may then stop low. When en rises again with
a valid code, pd falls at the first edge E1, the clock gate first fires at
E2, READY rises at E2 and the decision of E2 is the first valid one (the
specification's second edge). OUT holds the last decision from before
power-down until then. If en falls during calibration, the search is
abandoned and the next en starts it again. The power-down current is given
in section 4.

5.3 Recalibration
-----------------

The kept code does not follow temperature and supply. The drift sweep
(`make drift` on commit 871ebb4, extracted core, 20 samples each at ss_cold
and ff_hot, run once) calibrated at one end of the ranges and measured the
trip point at the other with the kept code. The following table gives the
largest residual over the samples.

.. list-table::
   :header-rows: 1

   * - Change after calibration
     - ss_cold (calibrated at -40 C, 1.62 V)
     - ff_hot (calibrated at 85 C, 1.98 V)
   * - None
     - 2.20 mV
     - 1.90 mV
   * - Temperature over the whole range
     - 2.86 mV
     - 2.37 mV
   * - Supply, 0.36 V
     - 8.10 mV (8 of 20 samples past 4 mV)
     - 6.01 mV (3 of 20 samples past 4 mV)
   * - Both
     - 10.30 mV (10 of 20 samples past 4 mV)
     - 7.94 mV (4 of 20 samples past 4 mV)

The supply moves the trip point by up to about 23 mV/V, more at larger
codes, and the temperature by up to about 36 uV/C. The code must therefore
be renewed (recal, then en) after the supply has changed by 0.03 V or the
temperature by 20 C since calibration: with both changes at once, the
worst calibrated residual of 2.43 mV then stays under 4 mV at those rates.
The sweep's figures and the derivation are in the design notes, section
15.1; intermediate supplies were not run, and the shift is taken as linear
between the measured points.

5.4 Reset and enable timing
---------------------------

rst_n clears the controller at once, whatever the clock does. Its release
passes through two flops of the controller, so the state leaves reset at
the second rising edge of clk after rst_n rises, and the third edge is the
first that can start a calibration. A rise of rst_n inside the first
flop's own recovery and removal window can add one edge. rst_n needs no
timing against clk.

en and recal are synchronous inputs. The following table gives the window
around each rising edge of clk (at the controller's port) in which they
must be stable, over the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty corners with a 5% derate, from the routed controller
(design notes, section 14.3). A negative hold time means that the input may
change that long before the edge.

.. list-table::
   :header-rows: 1

   * - Input
     - Setup time
     - Hold time
   * - en
     - 2.17 ns
     - -0.13 ns
   * - recal
     - 0.85 ns
     - -0.05 ns

6. Offset and trim
==================

The following figure gives the trip point of each mismatch sample before
calibration (offset_raw bench, code 0, open markers) and after calibration,
power-down and wake (calibrate bench, filled markers), at each corner. The
two benches are separate runs with the same seeds, whose mismatch draws are
not paired sample by sample.

.. image:: offset_samples.png

The following figure gives the shift of the trip point against the trim
code: the transistor trip points of the model bench at codes -15, 0, +1 and
+15 and the fitted trim law of the model, at each corner.

.. image:: trim_law.png

The trim step grows from ss_cold to ff_hot with I_D/g_m of the input pair,
and the law is compressed at high codes. The half unit is not compressed,
so at the top codes it exceeds half the local step and the residual can
exceed half a step there (design review, R18). The residual budget is half
the local step, the unresolved band and the mismatch of the units.

7. Delay and the model
======================

The following figure gives the delay from CLK to OUT against overdrive at
each corner, for the transistors (the slower of the two output edges, model
bench) and for the real-number model (model/el_comparator.sv) with the
parameters fitted in the same run.

.. image:: delay_overdrive.png

The model takes its decision at each rising edge while the clock-gate latch
holds PD low, on v_od = V(INP) - V(INN) - v_trip, where v_trip is the
offset plus the compressed trim law f(k) = TRIM_STEP k / (1 + c k) of the
units k on D+, less that of the units on D-. OUT follows after t_0 + tau
``ln(1 V / |v_od|)``, and a decision that has not resolved when CLK falls
(v_od = 0 included) leaves OUT as it was. The following table gives the
fitted parameters and the comparison with the extracted transistors at
5 mV, from the model bench in the CI run of commit 188e8f2 (extracted core).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - T0
     - 0.651 ns
     - 0.744 ns
     - 0.578 ns
   * - TAU
     - 0.0669 ns
     - 0.1477 ns
     - 0.0450 ns
   * - OFFSET
     - -1.540 mV
     - -1.351 mV
     - -1.507 mV
   * - TRIM_STEP
     - 3.416 mV
     - 2.347 mV
     - 4.184 mV
   * - TRIM_COMPRESSION
     - 0.0091
     - 0.0043
     - 0.0120
   * - Transistors at 5 mV, OUT rising and falling
     - 0.989, 0.943 ns
     - 1.509, 1.535 ns
     - 0.803, 0.757 ns
   * - Model at 5 mV, OUT rising and falling
     - 0.988, 1.030 ns
     - 1.491, 1.573 ns
     - 0.804, 0.832 ns
   * - error_pct (limit 20%)
     - 9.3%
     - 2.5%
     - 9.9%

The model takes one delay law for both output edges, so it lies within
about 1% of the rising edge and up to 10% slower than the falling edge at
tt and ff_hot. The nominal offset of -1.35 to -1.54 mV is that of the
redrawn core's extracted wiring (design notes, section 12.1). By the
fitted law at ss_cold, T0 + TAU ln(1 V/|v_od|) passes the 2.25 ns high
phase only below about 37 uV, so the model's unresolved band there is now
far narrower than the 2.6 mV of the previous core's fit (design notes,
2.17); this is worked from the fitted figures, and the model's band was
not compared again with the extracted core's.

8. Inputs
=========

8.1 Input capacitance and kickback
----------------------------------

The input pins carry the gates of the input pair through the series
switches. The following table gives the reported figures of the input_cap
and kick benches in the CI run of commit 188e8f2 (extracted core, schematic
switches).

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Where
   * - Input capacitance of one pin, 10 MHz, CLK low or high
     - 140.9 fF
     - ff_hot (120.9 to 140.9 fF over the corners)
   * - Kick on one pin through 1 kohm
     - 59.1 mV
     - ff_hot (28.0 mV at ss_cold)
   * - Kick across the pins through 1 kohm
     - 1.25 mV
     - ss_cold (0.91 mV at ff_hot)

The kick is mostly common mode, so equal source impedances keep the trip
point in place.

8.2 Unequal source impedances
-----------------------------

Calibration shorts the inputs to VCM through the shunt gates and never sees
the sources. With INP through 1 kohm and INN through 10 ohm, the common-mode
kick becomes differential, and the trip point after calibration moves by
9.5 to 16.8 mV over the corners (unequal_sources bench, reported row, CI
run of commit 188e8f2, extracted core). Sources must therefore be
matched within a small fraction of 1 kohm, or the trip point must be
calibrated out by the user's system.

8.3 Input common-mode range
---------------------------

The specification fixes 0.9 V. The common-mode sweep (`make common-mode`
on commit 871ebb4, extracted core, nominal devices, code 0, run once) ran
the delay bench (+5 mV and -5 mV decisions) and the offset bench at common
modes from 0.55 V to 1.7 V. The delay row holds at every corner from 0.7 V
to 1.7 V, with at most 2.13 ns (ss_cold, 1.7 V), and 5 mV decisions at code
0 are right at every corner from 0.65 V to 1.7 V. At 0.65 V ss_cold decides
in 2.23 ns, and below it the pair runs out of overdrive at ss_cold (offset
31.5 mV at 0.6 V). At tt the delay is 1.25 ns at 0.7 V and 0.91 ns at 1.3
V, at ff_hot 1.04 and 0.70 ns. The untrimmed offset of nominal devices
falls by about 2 mV from 0.65 V to 1.7 V, which a calibration at the
common mode of use removes. Only the points named were run, and the
calibrating benches were run at 0.9 V only. The design notes (section 12)
give every figure. The project row delay_common_mode runs the delay bench
at 0.7 V and 1.3 V in every CI run; section 4 gives its figures.

9. Controller implementation
============================

The controller goes through the stock OpenROAD flow on sky130hd (`make
flow`, flow/run.sh), timed at the kit's ss_n40C_1v60 and ff_n40C_1v95
Liberty with a 5% derate. comp is constrained with a maximum input delay of
3.4 ns, above the slowest decision timed in the transistor runs of the
previous core (3.11 ns, function at ss_cold; the redrawn core is faster and
this figure was not taken again), and a minimum of 0.7 ns, under the
fastest of the same runs (0.76 ns, function at ff_hot, 300 mV), which was
not taken again on the redrawn core either. rst_n is released through
a two-flop synchroniser, and en and recal are timed as synchronous inputs
(section 5.4). The following table gives the flow's figures in the CI run
of commit b07c4c4; the controller has not changed since, and the CI run of
commit 188e8f2 gave the same slacks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Routing, antenna, slew, capacitance and fanout violations
     - 0
   * - Worst setup slack (slow corner)
     - 0.244 ns
   * - Worst hold slack (fast corner)
     - 0.103 ns
   * - Standard cells (fill excluded)
     - 186
   * - Core area
     - 2432 um^2

The controller's self-checking bench (tb/el_cal_tb.sv, 197 cases) runs it
in Icarus around the model with the fitted parameter sets of the three
corners, refitted from the model runs of the redrawn core. It finds no
failed check (`signoff run signoff/ember_latch.toml` in the CI run of
commit 188e8f2). Five cases of the ff set are listed as known misses of the
residual bound, where the uncompressed half unit exceeds half the local
step; their residuals stay within 2.07 mV. Eighteen
cases release rst_n, raise en or do both within 100 ps of a clock edge,
and each is followed by a normal calibration. The reset test finds no
unknown output.

10. Layout
==========

The core is drawn by layout/el_core.py (klayout.db) and measures 25.2 by
32.1 um (el_core.area_um2 = 806.9 um^2), with 82.5 fF of extracted wiring
(el_core.wiring_fF), both from `signoff run signoff/el_core.toml` of
commit 871ebb4. Trim bits 0 to 3 are 1, 2, 4 and 8 devices of one
0.42/0.32 unit, and the half unit is one device of half the length. The
input pair is a common-centroid ABBA quad with dummies at both ends, stages
2 and 3 are mirror images about the centre line, and the D+ and D- banks
and their wires are mirror images. The core passes the KLayout deck and
Magic's full rules with no error and matches its schematic in LVS.

.. image:: el_core_layout.png

11. Plots
=========

doc/offset_samples.png, doc/trim_law.png and doc/delay_overdrive.png are
generated by doc/plot_datasheet.py (`make plots`) from the figures that the
benches printed in the run folder of `signoff run
signoff/ember_latch.toml`, here the CI run of commit 188e8f2 (.ci/run on a
clean clone, redrawn core extracted, schematic switches). The offset figure
shows, after calibration, the edge of the unresolved band farther from
zero, which the calibrate bench reports. The layout picture is generated by
layout/plot_layout.py (`make plot`) from the GDS of the same commit.
