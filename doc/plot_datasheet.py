#!/usr/bin/env python3
# =============================================================================
# plot_datasheet.py  Datasheet curves from the figures the benches print
# =============================================================================
"""Draws the datasheet's curves from the run folders of one signoff run.

usage: plot_datasheet.py RUN_FOLDER OUT_FOLDER

RUN_FOLDER is build/signoff/ember_latch after `signoff run
signoff/ember_latch.toml`. Every value comes from a line 'name = number' that
a bench printed in its run's log; a missing run or figure stops the script.
"""
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from command_deck import figures  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
plt = None
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (5.0, 3.4)


def log_text(folder):
    """The log of one run: run.log for a deck, command.log for a command."""
    for name in ("run.log", "command.log"):
        if (folder / name).is_file():
            return (folder / name).read_text()
    raise RuntimeError(f"no log in {folder}")


def figure(folder, name):
    return figures(log_text(folder), name)[-1]


def finish(fig, axes, path):
    axes.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=110)


def samples(bench_folder, corner):
    """Figure folders of the mismatch samples of one corner, in sample order."""
    found = {}
    for folder in bench_folder.glob(f"{corner}_sample_*"):
        found[int(folder.name.rsplit("_", 1)[1])] = folder
    if not found:
        raise RuntimeError(f"no samples of {corner} in {bench_folder}")
    return [found[number] for number in sorted(found)]


# -----------------------------------------------------------------------------
# Delay against overdrive
# -----------------------------------------------------------------------------

def overdrives(text):
    """Overdrives in mV with a transistor delay printed as delay_<v>mv_ns."""
    return sorted({float(value.replace("p", ".")) for value in re.findall(r"(?m)^delay_([0-9p.]+)mv_ns\s*=", text)})


def plot_delay(run, out):
    fig, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run / "spec" / "model" / corner
        text = log_text(folder)
        levels = overdrives(text)
        if len(levels) < 3:
            raise RuntimeError(f"{folder}: fewer than three overdrives printed")
        label = lambda level: f"{level:g}".replace(".", "p")
        measured = [figures(text, f"delay_{label(level)}mv_ns")[-1] for level in levels]
        t0, tau = figures(text, "t0_ns")[-1], figures(text, "tau_ns")[-1]
        axes.semilogx(levels, measured, "o", color=COLOURS[corner], label=f"{corner}, transistors")
        line = [levels[0] * (levels[-1] / levels[0]) ** (k / 50) for k in range(51)]
        axes.semilogx(line, [t0 + tau * math.log(1e3 / level) for level in line], "-", color=COLOURS[corner],
                      label=f"{corner}, model")
    axes.axhline(2.2, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xticks(levels)
    axes.set_xticklabels([f"{level:g}" for level in levels])
    axes.minorticks_off()
    axes.set_xlabel("Overdrive (mV)")
    axes.set_ylabel("CLK to OUT (ns)")
    axes.grid(True, which="both", linewidth=0.3)
    finish(fig, axes, out / "delay_overdrive.png")


# -----------------------------------------------------------------------------
# Offset before and after calibration
# -----------------------------------------------------------------------------

def plot_offset(run, out):
    fig, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        before = [figure(folder, "offset_mv") for folder in samples(run / "spec" / "offset_raw", corner)]
        after = [figure(folder, "offset_mv") for folder in samples(run / "spec" / "calibrate", corner)]
        positions = [index + (k + 0.5) / len(before) * 0.8 - 0.4 for k in range(len(before))]
        axes.plot(positions, before, "o", markerfacecolor="none", color=COLOURS[corner], markersize=4,
                  label="before" if index == 0 else None)
        axes.plot(positions[:len(after)], after, "o", color=COLOURS[corner], markersize=4,
                  label="after" if index == 0 else None)
    for limit in (-4, 4):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xticks(range(len(CORNERS)))
    axes.set_xticklabels(CORNERS)
    axes.set_ylabel("Trip point (mV)")
    axes.grid(True, axis="y", linewidth=0.3)
    finish(fig, axes, out / "offset_samples.png")


# -----------------------------------------------------------------------------
# Trip point against trim code
# -----------------------------------------------------------------------------

def plot_trim(run, out):
    fig, axes = plt.subplots(figsize=SIZE)
    codes = list(range(-15, 16))
    for corner in CORNERS:
        text = log_text(run / "spec" / "model" / corner)
        step, compression = figures(text, "step_mv")[-1], figures(text, "compression")[-1]
        zero = figures(text, "trip_zero_mv")[-1]
        measured = {code: figures(text, f"trip_{name}_mv")[-1] - zero
                    for name, code in (("zero", 0), ("plus1", 1), ("plus15", 15), ("minus15", -15))}
        law = [math.copysign(step * abs(code) / (1 + compression * abs(code)), code) for code in codes]
        axes.plot(codes, law, "-", color=COLOURS[corner], label=f"{corner}, model")
        axes.plot(list(measured), list(measured.values()), "o", color=COLOURS[corner],
                  label=f"{corner}, transistors")
    axes.set_xlabel("Trim code (TRIM_S sign, TRIM_M magnitude)")
    axes.set_ylabel("Trip point shift (mV)")
    axes.grid(True, linewidth=0.3)
    finish(fig, axes, out / "trim_law.png")


def main():
    global plt
    if len(sys.argv) != 3:
        print(__doc__)
        return 2

    # Only the drawing needs matplotlib, so the readers can be tested without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    plot_delay(run, out)
    plot_offset(run, out)
    plot_trim(run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
