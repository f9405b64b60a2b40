# EMBER-LATCH

EMBER-LATCH is a self-calibrating clocked comparator macro for SKY130 at 1.8 V.
It makes one decision on every rising clock edge at up to 200 MHz, from a
0.9 V input common mode, and is meant as the shared decision element of a
microcontroller's analog comparator and converters. A three-stage dynamic
comparator (double-tail current-sense first stage, cross-coupled latch, SR
output latch) is trimmed by a sign-magnitude bank of switched MOS capacitors on
the first stage's outputs. A small SystemVerilog controller finds the trim code
by a successive-approximation search with a majority of three decisions per
bit, keeps the code through power-down and raises READY when decisions are
valid. Every block is at transistor level. The core (the three stages, the
trim bank and the clock gate) is drawn by one klayout.db script, and every
bench of the macro simulates its extracted netlist; the input switches stay
schematic.

## 1. Block diagram

```
            VCM
             |             +----------------------- el_core ------------------------+
 INP ---+----+--[series]--INP_I-->+----------+  D+  +----------+  LP  +------------+   |
        |  [shunt]                | el_preamp|----->| el_latch |----->| el_srlatch |---+--> OUT
 INN ---+----+--[series]--INN_I-->| stage 1  |----->| stage 2  |----->| stage 3    |---+--> OUTB
             |                    +----------+  D-  +----------+  LN  +------------+   |
   el_switch (CAL)                    ^  ^   ^           ^                             |
                               CLK_I  |  +---+- el_trim -+-- CAL, TRIM_S, TRIM_M[3:0] |
 CLK, PD ----> el_clkgate ------------+----------- CLKB_I                             |
                                                                                      |
 el_cal (controller): clk, rst_n, en, recal, comp (= OUT) in; PD, CAL, TRIM, READY out
```

## 2. Pins

The analog macro `ember_latch` (ip/ember_latch.spice) has the following pins.

| Pin | Direction | Function |
|---|---|---|
| INP, INN | input | Differential input, 0.9 V common mode |
| VCM | input | Common-mode level that CAL shorts both inputs to |
| CLK | input | Clock; a decision starts at each rising edge (45% to 55% duty) |
| PD | input | Power-down, high holds the core in precharge |
| CAL | input | Calibration, high shorts the inputs to VCM and rounds the trim search |
| TRIM_S, TRIM_M3..0 | input | Trim sign and magnitude; TRIM_S high moves the trip point up |
| OUT, OUTB | output | Decision, OUT high when V(INP) - V(INN) exceeds the trip point |
| VDD, VSS | supply | 1.62 V to 1.98 V |

The controller `el_cal` (rtl/el_cal.sv) has the ports clk, rst_n, en, recal,
comp (inputs) and pd, cal, trim[4:0], ready (outputs). READY rises 22 clocks
after enable and 2 clocks after a wake with a retained code. A high recal
clears the retained code, so the next enable calibrates again. rst_n is
asserted asynchronously and released through a two-flop synchroniser, and
en and recal are synchronous to clk, with the setup and hold times of the
datasheet (section 5.4).

## 3. Results

The datasheet (doc/datasheet.rst) gives the macro's characteristics, its
timing, the recalibration rule, the input range and the layout. The
following table repeats its table of every row. The figures come from
`signoff run signoff/ember_latch.toml` and `signoff run
signoff/el_core.toml` in the CI run of commit 188e8f2 (.ci/run on a clean
clone, 8 cores, both SIGNOFF PASS; 30.2 min of wall time and 142
core-minutes); core_delay comes from the el_core run at every corner (0.81
to 1.55 ns). "Extracted" means the drawn core's extracted netlist (capacitance only) with the
schematic input switches, at the corners tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C); the offsets come from 20
fixed-seed mismatch samples at each corner.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Wrong decisions after calibration (function, function_tt) | 0 | 0 | every corner | extracted, controller co-simulated |
| Clocks from enable to READY (ready) | at most 32 | 22 | every corner | extracted, controller co-simulated |
| Wrong 5 mV decisions at the second edge after power-down (wake) | 0 | 0 | every corner | extracted, controller co-simulated |
| Offset after calibration, edge of the unresolved band farther from zero (offset_trimmed) | within +-4 mV | -2.43 to +1.85 mV | ss_cold sample 7 | extracted, 60 samples |
| Offset after calibration, stretch (offset_trimmed_2mv) | within +-2 mV | 1 of 60 samples outside, worst -2.43 mV | ss_cold sample 7 | extracted, 60 samples |
| Offset before calibration, reported (offset_untrimmed) | none | -15.5 to +14.8 mV | 60 samples | extracted |
| Trim range, smaller sign (trim_range) | at least 25 mV | 33.0 mV | ss_cold (53.1 mV at most, ff_hot) | extracted |
| Trim step, mean, reported (trim_lsb) | none | 2.20 to 3.54 mV | ss_cold to ff_hot | extracted |
| Delay, CLK to OUT at 5 mV (delay) | at most 2.2 ns | 1.53 ns | ss_cold (0.80 ns at ff_hot) | extracted |
| Delay of the drawn core alone (core_delay, el_core) | at most 2.2 ns | 1.55 ns | ss_cold (0.81 ns at ff_hot) | extracted |
| Active power at 200 MHz, worst trim code and input (power) | at most 120 uW | 98.7 uW | tt | extracted |
| Power-down current (sleep_current) | at most 100 nA | 48.0 nA | ff_hot | extracted |
| Input-referred noise, stretch (noise) | below 600 uV | 339 uV | ff_hot | schematic stage 1, .noise estimate |
| Model delay at 5 mV against the transistors (model) | within 20% | 9.9% | ff_hot (2.5% ss_cold) | model against extracted |
| Failed checks of the controller bench (logic_bench) | 0 | 0 (5 listed misses) | 197 cases | model and RTL, Icarus |
| Unknown outputs after reset (logic_reset) | 0 | 0 | 90 checks | RTL, Icarus |
| Routing and DRC violations of the controller (flow_violations) | 0 | 0 | routed | OpenROAD flow |
| Worst setup slack, 5% derate (flow_setup_slack) | at least 0 | 0.244 ns | slow corner, comp to trim[3] | OpenROAD flow |
| Worst hold slack, 5% derate (flow_hold_slack) | at least 0 | 0.103 ns | fast corner, removal of the synchronised reset at trim[1] | OpenROAD flow |
| Wrong decisions at 55% duty, project row (function_duty55) | 0 | 0 | every corner | extracted, controller co-simulated |
| Input switch on-resistance at 0.9 V, project row (switch_ron) | at most 5 kohm | 1.03 kohm | ss_cold | schematic switches |
| +5 mV and -5 mV decisions of each calibrated sample at its kept code, project row (delay_calibrated) | at most 2.2 ns | 1.68 ns | ss_cold sample 9 (0.80 ns least) | extracted, 60 samples |
| Delay at 5 mV, 0.7 V and 1.3 V common mode, project row (delay_common_mode) | at most 2.2 ns | 1.96 ns | ss_cold, 1.3 V (0.70 ns least) | extracted |
| Active power at 200 MHz, worst trim code, 1 mV either side of the trip point, project row (power_small_input) | at most 120 uW | 98.7 uW | tt | extracted |
| Trim steps that do not move the trip point up, project row (trim_monotonic) | 0 | 0 | every corner | extracted |
| OUT's distance from its nearer rail 50 ps before the capture edge near the trip point, over the supply, project row (out_capture) | at most 0.1 | 2.5e-5 | ss_cold | extracted |
| Shortest lead of a TRIM_S or TRIM_M3 change ahead of a clock edge whose decision follows it, project row (trim_settle) | at most 1 ns | 0.65 ns | ss_cold (0.32 ns least) | extracted |
| Sigma of the offset before calibration, reported (offset_untrimmed_sigma) | none | 4.67 to 6.68 mV | over the corners | extracted, 20 samples a corner |
| CLK pin capacitance from the clock driver's charge, reported (clk_cap) | none | 7.33 to 8.02 fF | over the corners | extracted |
| Input pin capacitance at 10 MHz, reported (input_cap) | none | 120.9 to 140.9 fF | over the corners | extracted |
| Kick on one input pin through 1 kohm, reported (kick) | none | 28.0 to 59.1 mV | over the corners | extracted |
| Kick across the pins, reported (kick_diff) | none | 0.91 to 1.25 mV | over the corners | extracted |
| Trip shift with INN through 10 ohm, reported (unequal_sources_shift) | none | 9.5 to 16.8 mV | over the corners | extracted |

Every row is met, and so are the margin goals: delay at most 1.8 ns,
delay_calibrated and delay_common_mode at most 2.0 ns, power at its worst
code and input at most 108 uW, and trim range at least 28 mV. The delay at
1.3 V of common mode at ss_cold (1.96 ns) is the goal with the least
margin. The stretch row on the offset after calibration misses at one
sample of 60. The input pins' capacitance, their kick and the trip shift
with unequal source impedances are reported without a limit. The
controller bench lists 5 cases as known misses of its residual bound,
where the half unit exceeds half the local step of the ff set.

The sweeps too long for CI (`make drift`, `make common-mode`, `make
crossings`) were run once on the redrawn core of commit 871ebb4. Every row
holds at every crossing, and the delay row holds from 0.7 V to 1.7 V of
common mode at every corner. The kept code follows the supply by up to
23 mV/V, so the code must be renewed after a change of 0.03 V of supply or
20 C since calibration (datasheet, section 5.3).

The picture below shows the drawn core (doc/el_core_layout.png, made by
`make plot` with layout/plot_layout.py from the GDS). The datasheet's
curves (doc/delay_overdrive.png, doc/offset_samples.png, doc/trim_law.png)
are made by `make plots` with doc/plot_datasheet.py from the printed
figures of the CI run of commit 188e8f2.

![Drawn core](doc/el_core_layout.png)

The design notes (doc/design_notes.rst) record every design failure with
its cause and fix, the corner crossings, the model, the controller bench,
the flow, the sweeps and the CPU time; the review of the plan and of the
first cut is in doc/design_review.rst. signoff/pending, which CI prints,
holds no binding row; it lists the missed stretch row on the offset after
calibration with its best figure.

## 4. Set-up

The tools come with the machine image: ngspice 45 with XSPICE, Icarus
Verilog, KLayout's Python module (`$PYTHON_EXE`; .ci/run installs the klayout
package from PyPI where it is missing), Magic and Netgen, OpenROAD and Yosys with
OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under
`$PDK_ROOT` and the `signoff` command, which the project requires. From a
clean clone:

```
make build      # compiles the controller for co-simulation, draws build/gds/el_core.gds
make test       # own tests, signoff run on each configuration, open items
make plot       # redraws doc/el_core_layout.png from the GDS
make plots      # redraws the datasheet's curves from build/signoff/ember_latch (needs matplotlib)
make logic      # controller bench and reset test in Icarus
make flow       # controller through the OpenROAD flow into build/flow
make crossings  # shortest bench of each block at the crossings of the ranges (not in CI)
make drift      # drift of the kept code with temperature and supply (not in CI)
make common-mode  # delay and offset over the input common mode (not in CI)
```

`make demo` runs the whole circuit at tt once and prints the clocks to READY,
the trim code and every judged decision. `bash .ci/run` is what CI runs.

## 5. Sign-off

`signoff` is a required tool: the project's benches are judged by it and by
nothing written here. A configuration is signed off only when the last line
of `signoff run` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that
failed stands in signoff/pending.
