#!/usr/bin/env python3
# =============================================================================
# model_bench.py  Model fit and model against transistors at 5 mV
# =============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import command_deck  # noqa: E402
import fit  # noqa: E402

# Clock and input timing, as benches/delay.sp
PERIOD = 5e-9
DUTY = 0.45
T_FIRST = 2e-9
T_INPUT = 2.5e-9
EDGE = 100e-12

COMPARED = 5e-3
FITTED = [4e-3, 7e-3, 10e-3, 20e-3, 50e-3]
CODES = [("zero", 0), ("plus1", 1), ("plus15", 15), ("minus15", -15)]


def millivolts(volts):
    return f"{volts * 1e3:g}mv"


def decisions():
    """Differential input of each decision and the overdrive it measures.

    The first five repeat benches/delay.sp, whose edges 3 and 4 give the
    5 mV figures; every other overdrive follows as one pair, +v then -v.
    """
    levels = [-COMPARED, COMPARED, -COMPARED, COMPARED, -COMPARED]
    measured = {3: (COMPARED, "rise"), 4: (COMPARED, "fall")}
    for overdrive in FITTED:
        measured[len(levels)] = (overdrive, "rise")
        levels.append(overdrive)
        measured[len(levels)] = (overdrive, "fall")
        levels.append(-overdrive)
    return levels, measured


def run(command, log, folder):
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    output = done.stdout + done.stderr
    Path(log).write_text(output)
    if done.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {done.returncode}, see {log}")
    if re.search(r"(?m)^\s*(Error|error:)", output):
        raise RuntimeError(f"{command[0]} reported an error, see {log}")
    return output


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def deck_head(title, folder):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {folder / 'macro.spice'}",
        f".include {ROOT / 'benches' / 'fixture.inc'}",
        f".include {ROOT / 'benches' / 'static_pins.inc'}",
    ]


def write_macro(folder):
    (folder / "macro.spice").write_text(command_deck.macro_subcircuit() + "\n")


def delay_deck(folder, levels, measured):
    lines = deck_head("EMBER-LATCH model bench, delay against overdrive", folder)
    lines.append(f".param period=5n duty={DUTY} t_first=2n pulses={len(levels) + 1} vcm=0.9")
    lines.append(".param pin_cal=0 pin_s=0 pin_m3=0 pin_m2=0 pin_m1=0 pin_m0=0 t_sleep=1")

    # Each level is set half a period ahead of its edge, in the low phase
    points = ["0 0"]
    previous = 0.0
    for index, level in enumerate(levels):
        start = T_FIRST + index * PERIOD - T_INPUT
        if start > 0:
            points.append(f"{start:.4e} {previous:.4e} {start + EDGE:.4e} {level:.4e}")
        else:
            points = [f"0 {level:.4e}"]
        previous = level
    lines.append("vdiff     vdiff   0  pwl(" + " ".join(points) + ")")

    end = T_FIRST + len(levels) * PERIOD
    lines.append(f".tran 10p {end:.4e}")
    lines.append(".save v(clk) v(out)")
    for index, (overdrive, edge) in measured.items():
        start = T_FIRST + index * PERIOD - 0.5e-9
        lines.append(f".meas tran {edge}_{millivolts(overdrive)} trig v(clk) val={{vdd/2}} td={start:.4e} rise=1 "
                     f"targ v(out) val={{vdd/2}} td={start:.4e} {edge}=1")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def trim_deck(folder):
    # A 40 ps step, against 20 ps in trim_range.sp, keeps the bench near two
    # minutes of CPU time and moves the trip points by about 0.04 mV.
    search = ROOT / "benches" / "trip_search.inc"
    lines = deck_head("EMBER-LATCH model bench, trip point against trim code", folder)
    lines += [
        f".include {ROOT / 'benches' / 'search_input.inc'}",
        ".param period=5n duty=0.45 t_first=2n pulses=110 vcm=0.9",
        ".param pin_cal=0 pin_s=0 pin_m3=0 pin_m2=0 pin_m1=0 pin_m0=0 t_sleep=1",
        ".save v(out) v(vdda)",
        ".control",
        "let trip = 0",
        "let high = 0",
        "let t_search = 10e-9",
        "stop when time > $&t_search",
        "tran 40p 540.5n",
        "let high = v(vdda)[0]",
    ]
    pins = {"trim_s": 0, "trim_m3": 0, "trim_m2": 0, "trim_m1": 0, "trim_m0": 0}
    for name, code in CODES:
        wanted = {"trim_s": int(code > 0)}
        for bit in range(4):
            wanted[f"trim_m{bit}"] = (abs(code) >> bit) & 1
        for pin, level in wanted.items():
            if pins[pin] != level:
                source = "vset_" + pin.replace("trim_", "")
                lines.append(f"alter {source} dc = " + ("$&high" if level else "0"))
                pins[pin] = level
        lines += [f".include {search}", f"let trip_{name}_mv = trip * 1e3", f"print trip_{name}_mv"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def run_model(folder, figures, levels):
    (folder / "decisions.txt").write_text("".join(f"{level:.6e}\n" for level in levels))
    parameters = {
        "OFFSET": figures["offset"],
        "TRIM_STEP": figures["step"],
        "TRIM_COMPRESSION": figures["compression"],
        "T0": figures["t0"],
        "TAU": figures["tau"],
        "VDD": float(os.environ["SIGNOFF_VDD"]),
    }
    compile_command = ["iverilog", "-g2012", "-o", str(folder / "model_tb.vvp")]
    compile_command += [f"-Pmodel_tb.{name}={value:.9e}" for name, value in parameters.items()]
    compile_command += [str(ROOT / "model" / "el_comparator.sv"), str(ROOT / "benches" / "model_tb.sv")]
    run(compile_command, folder / "model_compile.log", folder)
    output = run(["vvp", "-n", str(folder / "model_tb.vvp"), f"+decisions={folder / 'decisions.txt'}"],
                 folder / "model_run.log", folder)
    return fit.read_decisions(output, len(levels))


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    levels, measured = decisions()
    write_macro(folder)

    # Transistor delays
    output = command_deck.run(delay_deck(folder, levels, measured), "model_delay")
    names = [f"{edge}_{millivolts(overdrive)}" for overdrive, edge in measured.values()]
    seconds = fit.read_figures(output, names)
    delays = {"rise": {}, "fall": {}}
    for overdrive, edge in measured.values():
        delay = seconds[f"{edge}_{millivolts(overdrive)}"] * 1e9
        if not 0 < delay < PERIOD * 1e9:
            raise RuntimeError(f"the {edge} decision at {millivolts(overdrive)} did not reach OUT within a period")
        delays[edge][overdrive] = delay

    # Trip points and trim law
    output = command_deck.run(trim_deck(folder), "model_trim")
    trips = fit.read_figures(output, [f"trip_{name}_mv" for name, _ in CODES])
    offset, step, compression = fit.trim_law([(code, trips[f"trip_{name}_mv"] * 1e-3) for name, code in CODES])

    # Delay law from the slower edge at each overdrive
    points = fit.worse_edge(delays["rise"], delays["fall"], FITTED, offset)
    t0, tau = fit.delay_law(points)

    # Model over the same decisions
    figures = {"offset": offset, "step": step, "compression": compression, "t0": t0, "tau": tau}
    model = run_model(folder, figures, levels)
    model_delays = {"rise": {}, "fall": {}}
    for index, (overdrive, edge) in measured.items():
        out, delay = model[index]
        if delay is None or out != (edge == "rise"):
            raise RuntimeError(f"the model made no {edge} decision at {millivolts(overdrive)}")
        model_delays[edge][overdrive] = delay

    # Figures
    errors = [abs(model_delays[edge][COMPARED] - delays[edge][COMPARED]) / delays[edge][COMPARED] * 100
              for edge in ("rise", "fall")]
    print(f"error_pct = {max(errors):.4f}")
    for edge in ("rise", "fall"):
        print(f"delay_5mv_{edge}_ns = {delays[edge][COMPARED]:.5f}")
        print(f"model_5mv_{edge}_ns = {model_delays[edge][COMPARED]:.5f}")
    print(f"t0_ns = {t0:.5f}")
    print(f"tau_ns = {tau:.5f}")
    print(f"offset_mv = {offset * 1e3:.5f}")
    print(f"step_mv = {step * 1e3:.5f}")
    print(f"compression = {compression:.5f}")
    for name, _ in CODES:
        print(f"trip_{name}_mv = {trips[f'trip_{name}_mv']:.5f}")
    for overdrive in [COMPARED] + FITTED:
        label = millivolts(overdrive)
        print(f"delay_{label}_ns = {max(delays['rise'][overdrive], delays['fall'][overdrive]):.5f}")
        print(f"model_{label}_ns = {max(model_delays['rise'][overdrive], model_delays['fall'][overdrive]):.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
