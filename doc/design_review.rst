==============================
EMBER-LATCH design review
==============================

1. Scope
========

The plan of the macro was reviewed before design work by working concrete
cases through it (headroom, range and timing at the worst corner, the
controller's sequences and the CPU time of the longest run). Each finding
below names the case that fails, its severity, the fix that was taken and the
run or test that covers it. The status column gives the state of the
schematic at the time of writing; a run named there is a bench of
``signoff/ember_latch.toml``.

2. Findings on the plan
=======================

The following table lists the findings on the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Standard-threshold transmission gates are nearly off at 0.9 V at
       ss_cold (about 9 Mohm for an nfet_01v8 of 1/0.15), so INP_I settles in
       tens of nanoseconds and the first decisions see stale inputs.
     - Blocks delay, function and offset rows at ss_cold
     - LVT gates (nfet_01v8_lvt 1/0.15 with pfet_01v8_lvt 6/0.35), 4.2 kohm
       at ss_cold.
     - ``switch`` at three corners (row switch_ron); ``delay`` and
       ``function`` at ss_cold
     - passes
   * - R2
     - The trim step follows I_D/g_m of the input pair and is compressed at
       the top, so a unit sized for the first step misses 25 mV at code 15,
       and a truncating search leaves more than 4 mV at ff_hot.
     - Blocks trim_range and offset_trimmed
     - Unit sized from the end points at ss_cold; a half unit on the
       unselected bank while CAL is high makes the search round.
     - ``trim_range`` at three corners; ``calibrate`` over 20 samples at
       three corners; controller bench cases 0.1 mV under one step and
       sweeps over the whole trim range (logic_bench)
     - passes on transistors; the controller cases pass on the fitted ss
       and ff sets (logic_bench met, design notes, section 11), with the
       misses of R18 listed
   * - R3
     - On wake READY rose at E1, but the clock gate first fires at E2, so the
       capture at E2 saw READY high with the decision from before
       power-down.
     - Breaks the READY contract
     - One rule: READY rises at the edge whose decision is the first valid
       one (E21 after calibration, E2 after a wake).
     - ``wake``: READY low at the capture of each wake's E2, and the first
       decision after each wake has the sign opposite to the last one before
       power-down
     - passes
   * - R4
     - With nominal devices the code lands near 0, so a controller or
       decoder that loses the code in power-down still passes.
     - Lets broken retention pass
     - ``calibrate`` powers down and wakes, then measures the trip point at
       the code that the controller drives after the wake.
     - ``calibrate`` (a lost code shows as the untrimmed offset); ``wake``
       compares the code before and after two power-downs
     - passes
   * - R5
     - The model's delay is infinite at zero overdrive, which calibration
       reaches.
     - Risks logic_bench
     - A decision whose delay exceeds the high phase leaves out unchanged.
     - Controller bench cases with zero offset, three and fifteen exact
       steps and zero overdrive at the sign test and at a trial, on the
       fitted parameter sets (logic_bench)
     - passes
   * - R6
     - Inputs below about 0.4 mV do not resolve at ss_cold before the falling
       edge, and LP and LN then sit near stage 3's threshold, so OUT is set
       by a race; shorted nominal inputs land there every time.
     - Risks function at ss_cold
     - Stage 3 trips only when one stage 2 output leads the other by about a
       threshold voltage (0.54 V above the metastable level at ss_cold), so
       an unresolved decision leaves OUT as it was. The bridges use one
       threshold at VDD/2.
     - ``function``: OUT within 10% of a rail at every capture, including
       the sign test; runs of one sign in the pattern
     - passes
   * - R7
     - A staircase search for the trip point after READY needs 50 to 100
       clocks a run, which breaks the 30-minute aim of CI.
     - Breaks the CI time aim
     - The trip point is found by bisection inside one transient, which is
       stopped and resumed at each step (the co-simulated controller cannot
       be restarted by a reset).
     - CPU time of each bench and of CI, in the design notes
     - passes
   * - R8
     - OUT was loaded by the flip-flop's D pin alone; the controller's input
       and wire add about 5 fF and 0.1 ns at ss_cold.
     - Minor
     - Every bench loads OUT with sky130_fd_sc_hd__dfxtp_1, a
       sky130_fd_sc_hd__buf_1 and 2 fF.
     - ``delay`` at ss_cold
     - passes
   * - R9
     - Stage 2 and stage 3 take about 20 uW, not 15 uW.
     - Minor
     - Budget split 45, 25 and 25 uW.
     - ``power`` at tt
     - passes
   * - R10
     - An asynchronous reset inside the clock gate's latch window can cut a
       gated clock short; the controller's co-simulated outputs had no
       clock-to-output delay.
     - Minor
     - A runt is allowed only while reset is asserted (READY low); the
       co-simulation has a 0.3 ns output delay and every bridge explicit
       delays.
     - Controller bench with rst_n asserted in both clock phases during
       calibration and during decisions, on the fitted tt set (logic_bench)
     - passes

3. Findings of the second review
================================

A second reading of the plan and the specification gave the cases below.
Each held for the plan as it stood.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R11
     - A code found cold at low supply is kept through hours of duty
       cycling while the die warms. The trim shift grows with I_D/g_m, so
       the residual can pass 4 mV with READY high, and every bench
       calibrates and measures at one corner.
     - Risks offset_trimmed in use
     - The controller has a recalibration input (recal) that clears the
       valid flag. The drift sweep calibrates at one end of the ranges and
       measures at the other with the kept code; the supply moves the trip
       point most (up to 6.98 mV after both changes at ss_cold on the
       previous core, 10.30 mV on the redrawn core). The datasheet
       requires a recal after 0.03 V or 20 C of change (0.1 V or 30 C
       before the redraw).
     - Drift sweep (`make drift`, outside CI, 20 samples at ss_cold and
       ff_hot, extracted core; design notes, section 15)
     - rule stated in the datasheet
   * - R12
     - No bench used the 45% duty cycle, where a macro that meets the delay
       row leaves a wider unresolved band than the budget.
     - Risks offset_trimmed at ss_cold
     - ``function``, ``wake``, ``calibrate``, ``delay``, ``offset_raw`` and
       ``trim_range`` clock at 45% duty; ``function_duty55`` repeats the
       function bench at 55% to check precharge and reset in the shortest
       low phase.
     - ``function``, ``function_duty55`` (project row), ``calibrate``
     - passes
   * - R13
     - The flow has no arrival time for comp, so a slow path from the
       comparator's output through the vote and the trim register can show
       positive slack while the silicon stores a wrong code.
     - Risks the flow rows
     - The SDC constrains comp with a maximum input delay of 3.4 ns, above
       the slowest decision timed in the transistor runs (3.11 ns,
       function at ss_cold), and a minimum of 0.7 ns, under the
       fastest (0.76 ns, function at ff_hot). The area mapping of synthesis
       keeps the comp path short enough (design notes, section 14).
     - ``flow`` (rows flow_violations, flow_setup_slack, flow_hold_slack);
       decision_max_ns and decision_min_ns of the function benches
     - passes (setup slack 0.26 ns)

4. Findings on the first cut
============================

The first cut (every block as transistors, the controller co-simulated,
every schematic row met at three corners) was reviewed by reading its
netlists and benches and by runs outside its own benches. The following
table lists the findings that fall to the benches. Each figure comes from
`signoff sim signoff/ember_latch.toml BENCH --corner CORNER --samples 0` on
the schematic, and the spec run of the fault check repeated them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R14
     - The power bench ran at trim code 0. At code +15 or -15 the bank
       switches fifteen more units every cycle, so a row judged at the
       lightest code does not hold for a trimmed part.
     - Minor (under 120 uW)
     - The power bench finds the trip point at code +15 and at code -15 and
       alternates the decisions 5 mV either side of it. The larger of the
       two powers is the figure of the row.
     - ``power`` at tt (row power): 105.1 uW at code +15 and at -15 on
       the schematic, against 92.3 uW at code 0 before; 119.0 uW on the
       drawn core
     - passes
   * - R15
     - Each input pin carries 119 fF in precharge and 154 fF in evaluation
       at tt (small signal at 10 MHz), against 25 fF in the plan, and stage
       1 kicks each pin by -20 mV after the rising edge and +52 mV after
       the falling edge through 1 kohm. Neither was reported.
     - Moderate (loads the user's source)
     - Reported rows input_cap, kick and kick_diff. Three changes of the
       input switches were tried (design notes, section 4). A narrower
       PMOS cuts the capacitance and raises the kick, and kick compensation
       from the clock cuts the kick and costs 10 to 15 uW at the worst
       trim code, so none is kept. The kick must be reduced at its source
       in stage 1.
     - ``input_cap`` and ``kick`` at three corners: 154.4 fF and 70.9 mV
       at ff_hot, at most 1.3 mV across the pins; on the drawn core
       160.4 fF, 68.4 mV and 2.3 mV
     - reported; reduction open (a change of stage 1)
   * - R16
     - With INP through 1 kohm and INN through 10 ohm, the trip point after
       calibration moves by 10 to 15 mV. Calibration shorts the inputs to
       VCM through the shunt gates and never sees the sources, and the
       common-mode kick becomes differential wherever the source
       impedances differ.
     - High in use (outside the specification's matched sources)
     - Measured and reported. The fix is less kick at its source (stage 1,
       or compensation charge), which also serves R15. Kick compensation in
       the switch block halved the shift at tt (6.0 mV) and was not kept
       for its power.
     - ``unequal_sources`` at three corners (row unequal_sources_shift):
       13.1 mV at tt, 10.0 mV at ss_cold, 15.3 mV at ff_hot; on the drawn
       core 12.0, 9.5 and 13.8 mV
     - reported; fix open (a change of stage 1)
   * - R17
     - 5 mV decisions stop at low input common mode and the delay row is
       lost near it, and nothing states the usable range.
     - Minor (the specification fixes 0.9 V)
     - The range is measured and stated in the datasheet. On the drawn
       core the delay row holds at every corner from 0.8 V to 0.9 V and
       5 mV decisions at code 0 from 0.7 V to 1.1 V; at ss_cold the
       untrimmed offset rises past 5 mV above 1.1 V, which the first
       estimate (0.64 V to 1.6 V, schematic of the first cut) did not show.
     - Common-mode sweep (`make common-mode`, outside CI; design notes,
       section 12)
     - range stated in the datasheet

5. Findings of the controller bench
===================================

The controller bench on the fitted parameter sets gave the case below
(design notes, section 11.5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R18
     - The half unit sits on the bank that TRIM_S does not select, so its
       shift is not compressed (0.495 TRIM_STEP, 1.716 mV at ff_hot), while
       the steps shrink toward code 15 (2.072 mV from code 14 to 15 at
       ff_hot). The search keeps a code while its residual is below the
       half unit's shift, so from code 2 up at ff_hot the residual can
       exceed half the step below the code by more than 0.05 mV, and the
       plan's budget of half the local step does not hold (sweep_ff_p29: 1.668 mV at code -14
       against half a step of 1.069 mV).
     - Minor (the residual stays below the half unit's shift, within 4 mV)
     - None. One half unit cannot match a step that shrinks with the code.
       The budget holds with the half unit's shift in place of half the
       local step (1.716 + 0.4 + 1 mV at ff_hot, against 4 mV).
     - Controller bench sweeps (logic_bench): 16 cases in
       tb/known_misses.txt on the previous core's parameter sets, 5 on the
       redrawn core's (half unit 2.079 mV at ff_hot, worst residual
       2.070 mV against a bound of 1.977 mV, decisions_ff), with their
       figures
     - listed misses

6. Findings on the drawn core
=============================

The drawn macro (core extracted, switches schematic) was reviewed by reading
its netlists, benches, layout script and picture, and by runs outside its
own benches: a held-out mismatch draw, the crossings of the ranges on the
extracted core, decisions of calibrated samples and power at small inputs.
Every binding row held there. The following table lists the findings, and
R25, which the benches of R20 to R22 brought up. A figure under "Covered by"
comes from `signoff sim` of that bench on the extracted core (design notes,
section 16).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R19
     - Stage 2's tail is opened by a fixed slow edge (the 0.42/1.5 CLKB_I
       pull-down), which does not follow stage 1. Where D+ and D- fall
       faster, both reset devices let go before stage 2 has current, so it
       starts from a small difference: at ss_cold the 5 mV delay rises from
       2.10 ns at 0.9 V to 2.80 ns at 1.1 V, and stage 2's own mismatch
       counts for more (untrimmed sigma 6.6 mV at ss_cold in a held-out
       draw).
     - High (the delay row holds only from 0.8 to 0.9 V at ss_cold)
     - Open stage 2's tail from stage 1's own progress, not from a fixed
       delay, and win back the delay margin. Made: CLKB_I's pull-down is
       0.42/0.15, so the tail opens with CLK_I, and the tail is 2/0.2.
     - delay_common_mode at 0.7 V and 1.3 V at every corner: 2.534 ns at
       0.7 V and no decision at 1.3 V at ss_cold; offset_untrimmed_sigma
       reported at every corner
     - closed: delay_common_mode 1.96 ns at ss_cold, 1.3 V (signoff
       run of commit 871ebb4)
   * - R20
     - The delay row runs nominal devices at code 0, while a calibrated part
       keeps a residual offset, so one of its 5 mV decisions has less
       overdrive: 2.01 to 2.21 ns over 20 held-out calibrated samples at
       ss_cold.
     - High (the speed row fails on a real part)
     - A row that times +5 and -5 mV decisions of each calibrated sample at
       its kept code; margin on the nominal delay (with R19).
     - delay_calibrated over 20 samples at every corner: 1.995 to 2.210 ns
       at ss_cold, sample 18 over 2.2 ns
     - closed: delay_calibrated at most 1.68 ns (ss_cold sample 9,
       signoff run of commit 871ebb4)
   * - R21
     - The power bench alternates 5 mV either side of the trip point, while
       1 mV inputs resolve later and draw more, and the CLK pin's charge is
       in no figure.
     - High (the power row fails at small inputs)
     - The power bench also runs 1 mV either side of the trip point at its
       worst code; the CLK pin's capacitance is reported. Margin from
       stage 2's timing and lighter wiring, not made yet.
     - power_small_input at tt: 120.32 uW at code +15; clk_cap: 9.79 fF at
       tt (6.3 uW from the clock driver at 200 MHz)
     - closed: power 98.7 uW at tt, worst code and input (signoff run of
       commit 871ebb4)
   * - R22
     - Each trim bit is drawn as one device whose width is its weight, so
       the binary ratio rests on the width scaling of a narrow MOS
       capacitor, and monotonicity was measured nowhere.
     - Moderate
     - A bench over all 31 codes that counts the steps that do not move the
       trip point up (row trim_monotonic, at most 0). Unit devices for each
       bit are for the next layout pass.
     - trim_monotonic at every corner: 0 backward steps, smallest step
       1.36 mV at ss_cold into -11; the planted trim_bit3_weight gives 2
     - closed: bits drawn as 1, 2, 4 and 8 unit devices; trim_monotonic
       0 at every corner (signoff run of commit 871ebb4)
   * - R23
     - The trip search counts an unresolved trial as negative, so
       offset_trimmed reported the upper edge of the unresolved band only.
     - Moderate
     - The calibrate bench searches both edges and the row takes the one
       farther from zero.
     - calibrate over 20 samples at every corner: band 0.99 to 1.89 mV at
       ss_cold, offset_trimmed -2.21 to +2.59 mV there
     - closed
   * - R24
     - The controller released rst_n and sampled en across several flops
       with no timing rule, so a release or an enable inside their skew
       window could start a search from a mixed state.
     - Moderate
     - rst_n is released through a two-flop synchroniser (asynchronous
       assert). en and recal are synchronous, with the window that the
       flow reports, stated in the datasheet.
     - logic_bench: 18 cases with the release and en within 100 ps of an
       edge; flow rows with the new paths (setup 0.2435 ns, hold
       0.1029 ns)
     - closed
   * - R25
     - The trim bank's sign inverter (0.42/0.5) drives the D- decoders
       slowly: the D- side follows a change of TRIM_S 1.89 ns after the pin
       at tt and 3.16 ns after it at ss_cold (design notes, section 2.20).
       The controller changes TRIM_S 0.3 ns after E4 and reads the vote of
       E5, 5 ns after it, so at ss_cold about 1.5 ns remain.
     - Minor (one corrupted vote of three is outvoted; offset_trimmed holds)
     - None yet. A stronger sign inverter is for the next circuit change.
       The trip searches put a clearing decision before every trial.
     - offset_trimmed at every corner; the trip searches of every bench;
       trim_settle
     - closed: sign inverter 1.5/0.15 and 4/0.35; trim_settle 0.65 ns at
       ss_cold (signoff run of commit 871ebb4)
   * - R26
     - OUT moves during the low phase near the trip point at ss_cold:
       stage 3 is set partly when CLK falls and then crawls, so OUT sat at
       0.48 VDD 50 ps before the capture edge.
     - Moderate
     - Stage 3 regenerates on light inner nodes with low-threshold loop
       devices (design notes, 2.23 to 2.25).
     - out_capture at every corner: 0.498 on the previous core, 2.5e-5 at
       ss_cold on the redrawn core
     - closed (signoff run of commit 871ebb4)
   * - R27
     - A stage 2 tail opened from D+ and D- through a gate would open too
       late at ss_cold and keep R19.
     - High for the planned change
     - Not built: the fast clocked edge was used instead.
     - delay_common_mode at 0.7 and 1.3 V; the run of the D level at half
       tail current on copies of the redrawn core's delay decks (design
       notes, 17.1): the tail reaches half its current with D at least
       0.59 V above the level at which LP or LN passes 0.1 V, at tt,
       ss_cold and ff_hot and at 0.7, 0.9 and 1.3 V
     - closed: delay_common_mode at most 1.96 ns (signoff run of commit
       871ebb4); half tail current at least 82 ps before LP or LN passes
       0.1 V (ss_cold, 1.3 V)
   * - R28
     - The trim load was estimated to slow a trimmed part by 0.12 to
       0.22 ns at ss_cold.
     - Does not hold
     - None.
     - The reviewers' run: 2.111 to 2.125 ns at codes 0, +-8 and +-15.
     - checked, does not hold
   * - R29
     - A half unit built from count would need a unit of half today's area
       and add overlap capacitance to D+ and D-.
     - Moderate for the redraw
     - Bits 0 to 3 are unit devices; the half unit stays one device of
       half the length.
     - trim_range 33.0 mV at ss_cold, trim_monotonic 0 at every corner
     - closed (signoff run of commit 871ebb4)

7. Status
=========

A status of passes means that the covering bench met its row at tt, ss_cold
and ff_hot in `signoff run signoff/ember_latch.toml` in the CI run of commit 6aa3c12, with the core
simulated from its extracted layout and the input switches from their
schematic. The README gives those figures. A status of reported means that
the covering row prints its figure at every corner and has no limit. A case
marked open on a part that is not built yet is listed in signoff/pending
with that part. The reductions of R15 and R16 are not in signoff/pending,
because their rows have no limit; they wait for a change of stage 1, whose
sizes stand as named values at the top of layout/el_core.py.

The findings on the drawn core (section 6) were first judged by the rows
of the CI run of commit b07c4c4, whose figures the design notes give in
section 16; their closing figures come from `signoff run
signoff/ember_latch.toml -j 8` of commit 871ebb4 on the redrawn core,
which the design notes give in section 17. Every row of the part as it
ships is met there, so none of these findings has a row in
signoff/pending. R27 is closed by the run of section 17.1 of the design
notes, made by hand on copies of the redrawn core's delay decks.

The controller bench's rows (R2, R5 and R10 in part, and R18) were judged
by `signoff sim signoff/ember_latch.toml logic` at commit 61668ec on the
fitted parameter sets, not by a CI run. A status of listed misses means
that the row logic_bench is met with the named cases in the bench's list
of known misses, which counts them apart from its failures.
