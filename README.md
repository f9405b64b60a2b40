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
valid. The macro is at first cut: every block is transistor-level schematic,
and nothing is drawn yet.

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

The following table gives the figures of `signoff run signoff/ember_latch.toml`
on this release. Every figure comes from the schematic (transistors with
estimated wire loads, no extracted layout), at the corners tt (1.8 V, 27 C),
ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 85 C); the offsets come from 20
fixed-seed mismatch samples at each corner.

| Row | Specification | Worst figure | Where |
|---|---|---|---|
| Wrong decisions after calibration | 0 | 0 | every corner |
| Clocks from enable to READY | at most 32 | 22 | every corner |
| Wrong 5 mV decisions at the second edge after power-down | 0 | 0 | every corner |
| Offset after calibration | within +-4 mV | -2.20 to +2.24 mV | ff_hot, 60 samples |
| Offset after calibration (stretch) | within +-2 mV | 4 of 60 samples outside, worst 2.24 mV | 1 at tt, 1 at ss_cold, 2 at ff_hot |
| Offset before calibration (reported) | none | -5.5 to +7.3 mV | 60 samples |
| Trim range, smaller sign | at least 25 mV | 31.2 mV | ss_cold |
| Trim step, mean (reported) | none | 2.08 to 3.23 mV | ss_cold to ff_hot |
| Delay, clock edge to OUT, 5 mV | at most 2.2 ns | 1.14 ns | ss_cold |
| Active power, 200 MHz, worst trim code | at most 120 uW | 105.1 uW | tt, code +15 |
| Power-down current | at most 100 nA | 4.3 nA | ff_hot |
| Input-referred noise, estimate from .noise (stretch) | below 600 uV | 341 uV | ff_hot |
| Wrong decisions at 55% duty (project row) | 0 | 0 | every corner |
| Input switch on-resistance (project row) | at most 5 kohm | 1.03 kohm | ss_cold |

The power row moved from code 0 to codes +15 and -15, which draw the most.
Its figure comes from the spec run of the clean copy that `signoff run
signoff/ember_latch.toml --only faults -j 3` makes, on the schematic, and
that run gave the other figures of the table again.

The model row, the controller's bench, reset test and flow rows, the drawn
core and three of the four planted faults are not built yet. They are listed,
with their reasons, in signoff/pending, which CI prints, so the verdict is
SIGNOFF OPEN.
The design notes (doc/design_notes.rst) record the CPU time of each bench and
of CI, and the review of the plan is in doc/design_review.rst.

## 4. Set-up

The tools come with the machine image: ngspice 45 with XSPICE, Icarus
Verilog, the SKY130 PDK under `$PDK_ROOT` and the `signoff` command. From a
clean clone:

```
make build    # compiles the controller for co-simulation
make test     # own tests, signoff run on each configuration, open items
```

`make demo` runs the whole circuit at tt once and prints the clocks to READY,
the trim code and every judged decision. `bash .ci/run` is what CI runs.

## 5. Sign-off

`signoff` is a required tool: the project's benches are judged by it and by
nothing written here. A configuration is signed off only when the last line
of `signoff run` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that
failed stands in signoff/pending.
