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
clears the retained code, so the next enable calibrates again.

## 3. Results

The following table gives the figures of `signoff run
signoff/ember_latch.toml` in the CI run of commit 6aa3c12 (.ci/run on a
clean clone, 8 cores). Every figure comes from the extracted
core (capacitance only) with the schematic input switches, at the corners tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 85 C); the offsets
come from 20 fixed-seed mismatch samples at each corner.

| Row | Specification | Worst figure | Where |
|---|---|---|---|
| Wrong decisions after calibration | 0 | 0 | every corner |
| Clocks from enable to READY | at most 32 | 22 | every corner |
| Wrong 5 mV decisions at the second edge after power-down | 0 | 0 | every corner |
| Offset after calibration | within +-4 mV | -1.04 to +2.59 mV | ss_cold, 60 samples |
| Offset after calibration (stretch) | within +-2 mV | 8 of 60 samples outside, worst 2.59 mV | 6 at ss_cold, 2 at ff_hot |
| Offset before calibration (reported) | none | -10.3 to +9.6 mV | 60 samples |
| Trim range, smaller sign | at least 25 mV | 26.5 mV | ss_cold |
| Trim step, mean (reported) | none | 1.77 to 2.66 mV | ss_cold to ff_hot |
| Delay, clock edge to OUT, 5 mV | at most 2.2 ns | 2.10 ns | ss_cold |
| Active power, 200 MHz, worst trim code | at most 120 uW | 119.0 uW | tt, worse of codes +15 and -15 |
| Power-down current | at most 100 nA | 4.8 nA | ff_hot |
| Input-referred noise, estimate from .noise of stage 1 (stretch) | below 600 uV | 341 uV | ff_hot, schematic stage 1 |
| Wrong decisions at 55% duty (project row) | 0 | 0 | every corner |
| Input switch on-resistance (project row) | at most 5 kohm | 1.03 kohm | ss_cold, schematic switches |
| Input pin capacitance, 10 MHz (reported) | none | 160.4 fF | ff_hot, evaluation |
| Kick on one input pin through 1 kohm (reported) | none | 68.4 mV | ff_hot |
| Kick across the pins (reported) | none | 2.3 mV | ff_hot |
| Trip shift with INN through 10 ohm (reported) | none | 13.8 mV | ff_hot |

The following table gives the drawn core's own figures, from `signoff run
signoff/el_core.toml` in the same run (extracted core alone, driven through
the schematic input switches and a kit clock buffer).

| Figure | Limit | Value | Where |
|---|---|---|---|
| core_delay, CLK to OUT at 5 mV | at most 2.2 ns | 2.10 ns | ss_cold (1.39 ns at tt, 1.16 ns at ff_hot) |
| DRC, KLayout deck and Magic's full rules | 0 errors | 0 | |
| LVS against ip/el_core.spice | match | match | |
| Area, el_core.area_um2 | none | 1532 um^2 | 40.3 by 38.1 um |
| Wiring capacitance, el_core.wiring_fF | none | 187.9 fF | capacitance only |
| Planted layout fault half_unit_steering | caught | caught by lvs | |

The power and delay rows hold with little margin (0.8% and 4.5%), and the
trim range at ss_cold by 1.5 mV. The noise row simulates the schematic of
stage 1 alone, as its bench instances el_preamp, and the switch row the
schematic switches. The planted circuit fault trim_bit3_weight is caught by
trim_range in the same run. The design notes give the reasons and the
options tried (doc/design_notes.rst, sections 2.10 to 2.13). The input pins'
capacitance, their kick and the shift of the trip point with unequal source
impedances are reported without a limit; their reduction needs a change of
stage 1, which is not made yet.

The model row was added after that run. `signoff sim signoff/ember_latch.toml
model --corner CORNER --samples 0` fits the real-number model to the
extracted core at each corner and gives a model delay at 5 mV within 4.2%,
7.4% and 3.7% of the transistors at tt, ss_cold and ff_hot (limit 20%). The
design notes give its figures and its limits (section 13). The second
circuit fault, stage1_tail_width, halves the stage 1 tail, moves the
model's T0 and TAU and takes the delay at ss_cold to 2.26 ns in the fault
check's run of the patched copy, against 2.2 ns. The fault check's verdict
was not reached (section 8 of the design notes).

The picture below shows the drawn core (doc/el_core_layout.png, made by `make
plot` with layout/plot_layout.py from the GDS): stage 1 with the mirrored
trim banks and decoders at the bottom, stages 2 and 3 on the centre line
above it and the clock gate on their right.

![Drawn core](doc/el_core_layout.png)

The controller's bench, its reset test and the logic fault are built and
run in Icarus around the real-number model (`make logic`), with the model's
parameter sets fitted to the extracted core at ss_cold, tt and ff_hot. The
reset test finds no unknown output. In `signoff sim signoff/ember_latch.toml
logic` (model and RTL, no transistors) the bench finds no fault in the
controller and meets its row with failures = 0 in 179 cases. It lists 16
sweep cases as known misses, whose residual exceeds half the step below the
code because the half unit is not compressed (at most 1.668 mV at ff_hot,
and 3.481 mV at ss_cold with the model's unresolved band, all within
4 mV). The logic fault gives failures = 2 (doc/design_notes.rst, sections
8 and 11). The flow rows and the other open parts are listed, with their
reasons, in signoff/pending, which CI prints, so the verdict is SIGNOFF
OPEN.
The design notes record the corner crossings (run on the schematic core),
the CPU time of each bench and of CI, and the review of the plan and of the
first cut is in doc/design_review.rst.

## 4. Set-up

The tools come with the machine image: ngspice 45 with XSPICE, Icarus
Verilog, KLayout's Python module (`$PYTHON_EXE`; .ci/run installs the klayout
package from PyPI where it is missing), Magic and Netgen, the SKY130 PDK under
`$PDK_ROOT` and the `signoff` command, which the project requires. From a
clean clone:

```
make build      # compiles the controller for co-simulation, draws build/gds/el_core.gds
make test       # own tests, signoff run on each configuration, open items
make plot       # redraws doc/el_core_layout.png from the GDS
make crossings  # shortest bench of each block at the crossings of the ranges (not in CI)
```

`make demo` runs the whole circuit at tt once and prints the clocks to READY,
the trim code and every judged decision. `bash .ci/run` is what CI runs.

## 5. Sign-off

`signoff` is a required tool: the project's benches are judged by it and by
nothing written here. A configuration is signed off only when the last line
of `signoff run` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that
failed stands in signoff/pending.
