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
`signoff run signoff/ember_latch.toml` and `signoff run signoff/el_core.toml`
in the CI run of commit b07c4c4 (.ci/run on a clean clone, 8 cores, 13.8
minutes of wall time and 85 core-minutes of CPU time). "Extracted" means
the drawn core's extracted netlist (capacitance only) with the schematic
input switches, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C) and ff_hot (ff, 1.98 V, 85 C); the offsets come from 20 fixed-seed
mismatch samples at each corner. el_core gave SIGNOFF PASS and ember_latch
SIGNOFF OPEN, with only the three rows of the part as it ships that
signoff/pending lists open, and the three planted faults (trim_bit3_weight
and stage1_tail_width in the circuit, vote_from_last_decision in the
controller) and the layout fault half_unit_steering were caught.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Wrong decisions after calibration (function, function_tt) | 0 | 0 | every corner | extracted, controller co-simulated |
| Clocks from enable to READY (ready) | at most 32 | 22 | every corner | extracted, controller co-simulated |
| Wrong 5 mV decisions at the second edge after power-down (wake) | 0 | 0 | every corner | extracted, controller co-simulated |
| Offset after calibration, worse edge of the band (offset_trimmed) | within +-4 mV | -2.21 to +2.59 mV | ss_cold sample 12 | extracted, 60 samples |
| Offset after calibration, stretch (offset_trimmed_2mv) | within +-2 mV | 10 of 60 samples outside, worst 2.59 mV | ss_cold (8), ff_hot (2) | extracted, 60 samples |
| Offset before calibration, reported (offset_untrimmed) | none | -10.3 to +9.6 mV | 60 samples | extracted |
| Trim range, smaller sign (trim_range) | at least 25 mV | 26.5 mV | ss_cold (34.3 mV tt, 39.8 mV ff_hot) | extracted |
| Trim step, mean, reported (trim_lsb) | none | 1.77 to 2.66 mV | ss_cold to ff_hot | extracted |
| Delay, CLK to OUT at 5 mV (delay) | at most 2.2 ns | 2.10 ns | ss_cold (1.38 ns tt, 1.15 ns ff_hot) | extracted |
| Delay of the drawn core alone (core_delay, el_core) | at most 2.2 ns | 2.10 ns | ss_cold | extracted |
| Active power at 200 MHz, worst trim code (power) | at most 120 uW | 119.0 uW | tt | extracted |
| Power-down current (sleep_current) | at most 100 nA | 4.8 nA | ff_hot | extracted |
| Input-referred noise, stretch (noise) | below 600 uV | 341 uV | ff_hot | schematic stage 1, .noise estimate |
| Model delay at 5 mV against the transistors (model) | within 20% | 7.4% | ss_cold (4.2% tt, 3.7% ff_hot) | model against extracted |
| Failed checks of the controller bench (logic_bench) | 0 | 0 (16 listed misses) | 197 cases | model and RTL, Icarus |
| Unknown outputs after reset (logic_reset) | 0 | 0 | 90 checks | RTL, Icarus |
| Routing and DRC violations of the controller (flow_violations) | 0 | 0 | routed | OpenROAD flow |
| Worst setup slack, 5% derate (flow_setup_slack) | at least 0 | 0.244 ns | slow corner, comp to trim[3] | OpenROAD flow |
| Worst hold slack, 5% derate (flow_hold_slack) | at least 0 | 0.103 ns | fast corner, reset removal at trim[1] | OpenROAD flow |
| Wrong decisions at 55% duty, project row (function_duty55) | 0 | 0 | every corner | extracted, controller co-simulated |
| Input switch on-resistance at 0.9 V, project row (switch_ron) | at most 5 kohm | 1.03 kohm | ss_cold | schematic switches |
| +-5 mV decisions of each calibrated sample, project row (delay_calibrated) | at most 2.2 ns | 2.21 ns, missed | ss_cold sample 18 (1.42 ns tt, 1.18 ns ff_hot) | extracted, 60 samples |
| Delay at 0.7 V and 1.3 V common mode, project row (delay_common_mode) | at most 2.2 ns | no decision at 1.3 V, 2.53 ns at 0.7 V, missed | ss_cold (1.81 ns tt, 1.55 ns ff_hot) | extracted |
| Power at 1 mV either side of the trip point, worst code, project row (power_small_input) | at most 120 uW | 120.32 uW, missed | tt, code +15 | extracted |
| Trim steps that do not move the trip point up, project row (trim_monotonic) | 0 | 0 (smallest step 1.36 mV) | every corner | extracted |
| Sigma of the offset before calibration, reported (offset_untrimmed_sigma) | none | 4.78 mV | ss_cold (4.48 mV tt, 4.45 mV ff_hot) | extracted, 20 samples a corner |
| CLK pin capacitance, reported (clk_cap) | none | 10.06 fF | ff_hot (9.79 fF tt) | extracted |
| Input pin capacitance at 10 MHz, reported (input_cap) | none | 160.4 fF | ff_hot, evaluation | extracted |
| Kick on one input pin through 1 kohm, reported (kick) | none | 68.4 mV | ff_hot | extracted |
| Kick across the pins, reported (kick_diff) | none | 2.3 mV | ff_hot | extracted |
| Trip shift with INN through 10 ohm, reported (unequal_sources_shift) | none | 13.8 mV | ff_hot (12.0 mV tt, 9.5 mV ss_cold) | extracted |

The power and delay rows hold with little margin (0.8% and 4.5%), and the
trim range at ss_cold by 1.5 mV. The rows of the part as it ships show what
that margin leaves: a calibrated sample at ss_cold needs up to 2.21 ns for
a 5 mV decision, the delay row is lost at ss_cold at 0.7 V and 1.3 V of
common mode, and 1 mV inputs at the worst trim code draw 120.32 uW at tt.
These three project rows stand in signoff/pending until stage 2's timing
is changed. The stretch row on the offset after
calibration misses at 8 of 60 samples. The input pins' capacitance, their
kick and the shift of the trip point with unequal source impedances are
reported without a limit; their reduction needs a change of stage 1, which
is not made. The controller bench lists 16 sweep cases as known misses of
its residual bound, where the uncompressed half unit exceeds half the
local step (design review, finding R18); each stays within 3.5 mV.

Two sweeps too long for CI were run once and are recorded in the datasheet
and the design notes: the drift of the kept code with temperature and
supply (`make drift`), from which the datasheet requires a recalibration
after 0.1 V or 30 C of change, and the input common-mode range (`make
common-mode`), over which the delay row holds at every corner from 0.8 V to
0.9 V.

The picture below shows the drawn core (doc/el_core_layout.png, made by
`make plot` with layout/plot_layout.py from the GDS). The datasheet's
curves (doc/delay_overdrive.png, doc/offset_samples.png, doc/trim_law.png)
are made by `make plots` with doc/plot_datasheet.py from the printed
figures of the same CI run.

![Drawn core](doc/el_core_layout.png)

The design notes (doc/design_notes.rst) record every design failure with
its cause and fix, the corner crossings, the model, the controller bench,
the flow, the sweeps and the CPU time; the review of the plan and of the
first cut is in doc/design_review.rst. signoff/pending, which CI prints,
holds no binding row; it lists the three missed project rows of the part as
it ships and the missed stretch row on the offset after calibration, each
with its best figure.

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
