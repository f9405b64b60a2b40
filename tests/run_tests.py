#!/usr/bin/env python3
# =============================================================================
# run_tests.py  Known-answer tests of the benches' own measurements
# =============================================================================
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import corner_parameters  # noqa: E402
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def run_deck(text, folder):
    """Run one deck in ngspice, single-threaded; return its whole output."""
    text = text.replace("../../benches/", f"{ROOT}/benches/")
    deck = folder / "case.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                          cwd=folder, env=environment, timeout=300)
    return done.stdout + done.stderr


def figure(output, name):
    """The last value printed as 'name = number'; a missing figure raises."""
    found = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})\s*$", output)
    if not found:
        raise ValueError(f"{name} was not printed")
    return float(found[-1])


def has_error(output):
    return re.search(r"(?m)^\s*(Error|error:)", output) is not None


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

def trip_case(trip_true):
    text = (CASES / "trip_known.sp").read_text()
    return re.sub(r"\.param trip_true=\S+", f".param trip_true={trip_true}", text)


def check_trip(trip_true_mv):
    def check(folder):
        output = run_deck(trip_case(trip_true_mv * 1e-3), folder)
        if has_error(output):
            return "ngspice reported an error"
        found = figure(output, "trip_mv")
        if abs(found - trip_true_mv) > 0.05:
            return f"trip point {found:.4f} mV, expected {trip_true_mv} mV"
        return ""
    return check


def check_trip_cut_short(folder):
    output = run_deck(trip_case(3.3e-3).replace("tran 20p 140.5n", "tran 20p 60n"), folder)
    if "Error: the transient did not stop" not in output:
        return "a search that ran past the transient was not reported as an error"
    return ""


def check_trip_outside(folder):
    output = run_deck(trip_case(0.1), folder)
    if "Error: no trip point" not in output:
        return "a trip point outside the window was not reported as an error"
    return ""


def check_judge(folder):
    output = run_deck((CASES / "judge_known.sp").read_text(), folder)
    if has_error(output):
        return "ngspice reported an error"
    judged, errors = figure(output, "judged"), figure(output, "errors")
    if (judged, errors) != (5, 2):
        return f"judged {judged:g} and counted {errors:g} errors, expected 5 and 2"
    return ""


def check_judge_without_ready(folder):
    text = re.sub(r"(?m)^vready .*\n", "", (CASES / "judge_known.sp").read_text())
    output = run_deck(text, folder)
    if not has_error(output):
        return "a missing READY node did not stop the judge"
    return ""


def kick_case(swapped):
    text = (CASES / "kick_known.sp").read_text()
    if swapped:
        text = text.replace(".param drop_p=-20m drop_n=-30m rise_p=40m rise_n=50m",
                            ".param drop_p=-30m drop_n=-20m rise_p=50m rise_n=40m")
    return text


def check_kick(swapped):
    def check(folder):
        output = run_deck(kick_case(swapped), folder)
        if has_error(output):
            return "ngspice reported an error"
        found = {name: figure(output, name) for name in ("kick_mv", "kick_diff_mv", "peak_rise_d", "peak_fall_d")}
        sign = -1 if swapped else 1
        expected = {"kick_mv": 50, "kick_diff_mv": 10, "peak_rise_d": 10 * sign, "peak_fall_d": -10 * sign}
        for name, value in expected.items():
            if abs(found[name] - value) > 0.5:
                return f"{name} {found[name]:.2f} mV, expected {value} mV"
        return ""
    return check


def check_kick_without_pin(folder):
    text = re.sub(r"(?m)^vinn .*\n", "", kick_case(False))
    output = run_deck(text, folder)
    if not has_error(output):
        return "a missing INN node did not stop the kick measurement"
    return ""


def check_power(folder):
    output = run_deck((CASES / "power_known.sp").read_text(), folder)
    if has_error(output):
        return "ngspice reported an error"
    found = figure(output, "power_window_uw")
    if abs(found - 90) > 0.9:
        return f"power {found:.2f} uW, expected 90 uW"
    return ""


def check_power_reversed(folder):
    text = (CASES / "power_known.sp").read_text().replace("iload     vdda    0  50u", "iload     0    vdda  50u")
    output = run_deck(text, folder)
    if has_error(output):
        return "ngspice reported an error"
    found = figure(output, "power_window_uw")
    if abs(found + 90) > 0.9:
        return f"power {found:.2f} uW with the supply taking current back, expected -90 uW"
    return ""


def check_power_stopped(folder):
    text = (CASES / "power_known.sp").read_text().replace(
        "vout      out     0  pulse(0 1.8 5n 100p 100p 4.9n 10n)", "vout      out     0  0")
    output = run_deck(text, folder)
    if not has_error(output):
        return "an OUT that stopped toggling did not void the power window"
    return ""


def input_cap_case(folder, cap_p, cap_n, clock="clk"):
    """input_cap.sp on the stand-in macro, whose gated clock follows clock."""
    standin = (CASES / "input_cap_standin.inc").read_text()
    standin = standin.replace("rclock   clk      clk_i", f"rclock   {clock:8s} clk_i")
    (folder / "standin.inc").write_text(standin)
    text = (ROOT / "benches" / "input_cap.sp").read_text()
    return text.replace(".include ../ip/ember_latch.spice",
                        f".param vdd=1.8 cap_p={cap_p} cap_n={cap_n}\n.include {folder}/standin.inc")


def check_input_cap(cap_p, cap_n):
    def check(folder):
        output = run_deck(input_cap_case(folder, cap_p, cap_n), folder)
        if has_error(output):
            return "ngspice reported an error"
        found = figure(output, "input_cap_ff")
        expected = max(float(cap_p[:-1]), float(cap_n[:-1]))
        if abs(found - expected) > 0.01 * expected:
            return f"input capacitance {found:.2f} fF, expected {expected} fF"
        return ""
    return check


def check_input_cap_disabled(folder):
    output = run_deck(input_cap_case(folder, "100f", "130f", clock="vss"), folder)
    if "Error: the gated clock is low" not in output:
        return "a gated clock stuck low was not reported as an error"
    return ""


def decision_case(delay_a, delay_b):
    text = (CASES / "decision_known.sp").read_text()
    return text.replace(".param delay_a=1.5n delay_b=0.8n", f".param delay_a={delay_a} delay_b={delay_b}")


def check_decision_times(delay_a, delay_b, slowest, fastest):
    def check(folder):
        output = run_deck(decision_case(delay_a, delay_b), folder)
        if has_error(output):
            return "ngspice reported an error"
        found = (figure(output, "decision_max_ns"), figure(output, "decision_min_ns"), figure(output, "timed"))
        if abs(found[0] - slowest) > 0.01 or abs(found[1] - fastest) > 0.01 or found[2] != 4:
            return f"slowest {found[0]:.3f} ns, fastest {found[1]:.3f} ns, {found[2]:g} timed; " \
                   f"expected {slowest} ns, {fastest} ns and 4"
        return ""
    return check


def check_decision_times_without_change(folder):
    text = re.sub(r"(?ms)^vout .*?\n(?=rload)", "vout      out     0  0\n", decision_case("1.5n", "0.8n"))
    output = run_deck(text, folder)
    if "Error: no decision moved OUT" not in output:
        return "an OUT that never moved was not reported as an error"
    return ""


def check_decision_times_without_out(folder):
    text = re.sub(r"(?ms)^vout .*?\n(?=rload)", "", decision_case("1.5n", "0.8n"))
    text = text.replace("rload     out", "rload     other")
    output = run_deck(text, folder)
    if not has_error(output):
        return "a missing OUT node did not stop the decision timing"
    return ""


sys.path.insert(0, str(ROOT / "benches"))
import command_deck  # noqa: E402
import drift_bench  # noqa: E402

DRIFT_LABELS = ["corner", "temp_1", "both"]
DRIFT_POINTS = [(-40, 1.62), (85, 1.62), (85, 1.98)]


def check_drift(trips, worst):
    def check(folder):
        lines = drift_bench.summary(DRIFT_LABELS, DRIFT_POINTS, trips, trips[0] + 0.1)
        found = figure("\n".join(lines), "residual_mv")
        if abs(found - worst) > 1e-6:
            return f"largest residual {found} mV, expected {worst} mV"
        return ""
    return check


def check_drift_mismatch(folder):
    try:
        drift_bench.summary(DRIFT_LABELS, DRIFT_POINTS, [1.0, 2.0, 3.0], 1.5)
    except ValueError:
        return ""
    return "a held code that missed the calibrated trip point by 0.5 mV was accepted"


def check_drift_short(folder):
    try:
        drift_bench.summary(DRIFT_LABELS, DRIFT_POINTS, [1.0, 2.0], 1.0)
    except ValueError:
        return ""
    return "two trip points for three conditions were accepted"


def check_printed(folder):
    output = "trip_mv = -1.25\nother = 3\ntrip_mv = 2.5e-1\n"
    found = command_deck.figures(output, "trip_mv")
    if found != [-1.25, 0.25]:
        return f"read {found}, expected [-1.25, 0.25]"
    try:
        command_deck.figures("trip_mv = n/a\n", "trip_mv")
    except ValueError:
        return ""
    return "a figure that is not a number was read"


def run_reset(source, folder):
    """The reset test of tb/run_reset.sh on a given controller source."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(["bash", str(ROOT / "tb" / "run_reset.sh"), str(source)], capture_output=True,
                          text=True, cwd=ROOT, env=environment, timeout=120)


def check_reset_counts_unknown(folder):
    done = run_reset(CASES / "el_cal_unknown.sv", folder)
    if done.returncode != 0:
        return f"the reset test stopped with exit code {done.returncode}"
    checks, unknown = figure(done.stdout, "reset_checks"), figure(done.stdout, "unknown_outputs")
    if checks < 10 or unknown != 2 * checks:
        return f"counted {unknown:g} unknown bits in {checks:g} checks, expected two a check"
    return ""


def check_reset_without_source(folder):
    done = run_reset(folder / "missing.sv", folder)
    if done.returncode == 0:
        return "a missing controller source did not fail the reset test"
    return ""



# -----------------------------------------------------------------------------
# Model fit
# -----------------------------------------------------------------------------

OVERDRIVES = [4e-3, 7e-3, 10e-3, 20e-3, 50e-3]
CODES = [("zero", 0), ("plus1", 1), ("plus15", 15), ("minus15", -15)]


def model_delays(text, overdrives=OVERDRIVES):
    names = [f"{edge}_{overdrive * 1e3:g}mv" for overdrive in overdrives for edge in ("rise", "fall")]
    seconds = fit.read_figures(text, names)
    return ({overdrive: seconds[f"rise_{overdrive * 1e3:g}mv"] * 1e9 for overdrive in overdrives},
            {overdrive: seconds[f"fall_{overdrive * 1e3:g}mv"] * 1e9 for overdrive in overdrives})


def close(found, expected, share, name):
    if abs(found - expected) > share * abs(expected):
        return f"{name} {found:.6g}, expected {expected:.6g}"
    return ""


def check_delay_law(swapped):
    def check(folder):
        text = (CASES / "model_delay.log").read_text()
        offset = 0.3e-3
        if swapped:
            text = text.replace("rise_", "edge_").replace("fall_", "rise_").replace("edge_", "fall_")
            offset = -offset
        rise, fall = model_delays(text)
        t0, tau = fit.delay_law(fit.worse_edge(rise, fall, OVERDRIVES, offset))
        return close(t0, 0.6, 0.01, "t0") or close(tau, 0.12, 0.01, "tau")
    return check


def check_delay_missing(folder):
    text = re.sub(r"(?m)^rise_20mv .*\n", "", (CASES / "model_delay.log").read_text())
    try:
        model_delays(text)
    except ValueError:
        return ""
    return "a missing 20 mV delay was not reported"


def check_delay_garbled(folder):
    text = re.sub(r"(?m)^(fall_10mv\s*=\s*)\S+", r"\1failed", (CASES / "model_delay.log").read_text())
    try:
        model_delays(text)
    except ValueError:
        return ""
    return "a delay that is not a number was not reported"


def check_delay_few(folder):
    rise, fall = model_delays((CASES / "model_delay.log").read_text())
    try:
        fit.delay_law(fit.worse_edge(rise, fall, OVERDRIVES[:2], 0.3e-3))
    except ValueError:
        return ""
    return "a delay law from two overdrives was accepted"


def model_trips(text, codes=CODES):
    trips = fit.read_figures(text, [f"trip_{name}_mv" for name, _ in codes])
    return [(code, trips[f"trip_{name}_mv"] * 1e-3) for name, code in codes]


def check_trim_law(folder):
    offset, step, compression = fit.trim_law(model_trips((CASES / "model_trim.log").read_text()))
    return (close(offset, 0.3e-3, 0.01, "offset") or close(step, 2.4e-3, 0.01, "step")
            or close(compression, 0.02, 0.01, "compression"))


def check_trim_swapped(folder):
    points = [(-code, trip) for code, trip in model_trips((CASES / "model_trim.log").read_text())]
    try:
        fit.trim_law(points)
    except ValueError:
        return ""
    return "a trim that lowers the trip point for a positive code was accepted"


def check_trim_few(folder):
    codes = [code for code in CODES if code[0] != "plus1"]
    try:
        fit.trim_law(model_trips((CASES / "model_trim.log").read_text(), codes))
    except ValueError:
        return ""
    return "a trim law from one magnitude was accepted"


def check_trim_garbled(folder):
    text = (CASES / "model_trim.log").read_text().replace("2.799230769e+01", "2.79923O769e+01")
    try:
        model_trips(text)
    except ValueError:
        return ""
    return "a trip point that is not a number was not reported"


def check_decisions(folder):
    decisions = fit.read_decisions((CASES / "model_run.log").read_text(), 5)
    expected = [(0, None), (1, 1.243), (0, 1.179), (1, 1.243), (0, 1.179)]
    if decisions != expected:
        return f"read {decisions}, expected {expected}"
    return ""


def check_decisions_broken(folder):
    text = (CASES / "model_run.log").read_text()
    problems = []
    for name, broken in (("missing", re.sub(r"(?m)^decision 3 .*\n", "", text)),
                         ("garbled", text.replace("decision 2 0 1.1790", "decision 2 0 1.17.90"))):
        try:
            fit.read_decisions(broken, 5)
            problems.append(f"a {name} decision was not reported")
        except ValueError:
            pass
    return "; ".join(problems)


def check_model_bench(folder):
    """Icarus testbench of the model bench on known figures: 5 mV, trip at +1 mV."""
    (folder / "decisions.txt").write_text("-5e-3\n5e-3\n-5e-3\n")
    parameters = {"OFFSET": 1e-3, "T0": 0.6, "TAU": 0.12}
    command = ["iverilog", "-g2012", "-o", str(folder / "tb.vvp")]
    command += [f"-Pmodel_tb.{name}={value}" for name, value in parameters.items()]
    command += [str(ROOT / "model" / "el_comparator.sv"), str(ROOT / "benches" / "model_tb.sv")]
    subprocess.run(command, check=True, capture_output=True, timeout=60)
    done = subprocess.run(["vvp", "-n", str(folder / "tb.vvp"), f"+decisions={folder / 'decisions.txt'}"],
                          capture_output=True, text=True, timeout=60)
    decisions = fit.read_decisions(done.stdout, 3)
    rise = decisions[1][1]
    fall = decisions[2][1]
    return (close(rise, fit.delay_ns(0.6, 0.12, 4e-3), 0.002, "rising delay")
            or close(fall, fit.delay_ns(0.6, 0.12, 6e-3), 0.002, "falling delay"))

def flow_case(folder, edit=None):
    """Run flow_figures.py on a copy of the report excerpts, edited first."""
    case = folder / "flow"
    shutil.copytree(CASES / "flow_known", case)
    if edit:
        edit(case)
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "flow_figures.py"),
                           str(case / "logs"), str(case / "reports")],
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout


def swap_corners(case):
    report = case / "reports" / "el_cal_slack.rpt"
    text = report.read_text().replace("slow.", "corner.").replace("fast.", "slow.")
    report.write_text(text.replace("corner.", "fast."))


def check_flow(swapped):
    def check(folder):
        status, output = flow_case(folder, swap_corners if swapped else None)
        if status != 0:
            return f"exit status {status}"
        slow, fast = ("fast", "slow") if swapped else ("slow", "fast")
        expected = {"route_drc_violations": 2, "antenna_violations": 1, "max_slew_violations": 1,
                    "max_cap_violations": 0, "max_fanout_violations": 3, "violations": 7,
                    f"setup_slack_{slow}_ns": -0.05, f"setup_slack_{fast}_ns": 0.8,
                    f"hold_slack_{slow}_ns": 0.3, f"hold_slack_{fast}_ns": 0.12,
                    "setup_slack_ns": -0.05, "hold_slack_ns": 0.12,
                    "cells": 183, "core_area_um2": 2432.33}
        for name, value in expected.items():
            found = figure(output, name)
            if abs(found - value) > 1e-6:
                return f"{name} {found:g}, expected {value:g}"
        return ""
    return check


def edit_file(path, old, new):
    def edit(case):
        target = case / path
        text = target.read_text()
        if old not in text:
            raise ValueError(f"{old!r} is not in {path}")
        target.write_text(text.replace(old, new))
    return edit


def remove_file(path):
    def edit(case):
        (case / path).unlink()
    return edit


def check_flow_fails(edit, what):
    def check(folder):
        status, output = flow_case(folder, edit)
        if status == 0:
            return f"{what} gave exit status 0"
        if re.search(r"(?m)^(violations|setup_slack_ns|hold_slack_ns) =", output):
            return f"{what} still printed a figure"
        return ""
    return check


# -----------------------------------------------------------------------------
# Controller bench: parameter sets and known misses
# -----------------------------------------------------------------------------

def corner_include(text, folder):
    """tb/model_corners.svh written from one model log as corner tt."""
    log = folder / "command.log"
    log.write_text(text)
    include = folder / "model_corners.svh"
    corner_parameters.main(["--out", str(include), f"tt={log}"])
    return include.read_text()


def check_corner_parameters(folder):
    text = corner_include((CASES / "corner_model.log").read_text(), folder)
    expected = {"TT_T0": 0.6, "TT_TAU": 0.12, "TT_STEP": 2.4e-3, "TT_COMPRESSION": 0.02}
    for name, value in expected.items():
        found = re.findall(rf"(?m)^`define {name}\s+({NUMBER})\s*$", text)
        if len(found) != 1:
            return f"{name} defined {len(found)} times"
        if abs(float(found[0]) - value) > 1e-6 * value:
            return f"{name} {found[0]}, expected {value:g}"
    if "corner_parameters.py" not in text or str(folder / "command.log") not in text:
        return "the banner does not name the generator and the run"
    return ""


def check_corner_parameters_broken(folder):
    text = (CASES / "corner_model.log").read_text()
    problems = []
    for name, broken in (("missing", re.sub(r"(?m)^tau_ns .*\n", "", text)),
                         ("garbled", text.replace("step_mv = 2.40000", "step_mv = 2.4.0")),
                         ("negative", text.replace("tau_ns = 0.12000", "tau_ns = -0.12000"))):
        try:
            corner_include(broken, folder)
            problems.append(f"a {name} figure was accepted")
        except ValueError:
            pass
    return "; ".join(problems)


def run_logic(misses, folder):
    """The controller bench of tb/run_logic.sh with a given list of known misses."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(["bash", str(ROOT / "tb" / "run_logic.sh"), str(misses)], capture_output=True,
                          text=True, cwd=ROOT, env=environment, timeout=300)


def check_stale_list(folder):
    misses = folder / "misses.txt"
    misses.write_text((ROOT / "tb" / "known_misses.txt").read_text()
                      + "zero_offset    Listed here although it passes.\n"
                      + "no_such_case   Listed here although the bench has no such case.\n")
    done = run_logic(misses, folder)
    if done.returncode != 0:
        return f"the bench stopped with exit code {done.returncode}"
    if not re.search(r"(?m)^zero_offset .*listed as a known miss but meets its bound$", done.stdout):
        return "a listed case that meets its bound was not reported"
    if "known miss no_such_case is not a case of this bench" not in done.stdout:
        return "a listed name with no case was not reported"
    if figure(done.stdout, "failures") < 2:
        return f"failures = {figure(done.stdout, 'failures'):g}, expected at least 2"
    return ""


def check_missing_list(folder):
    done = run_logic(folder / "missing.txt", folder)
    if done.returncode != 0:
        return f"the bench stopped with exit code {done.returncode}"
    if figure(done.stdout, "failures") < 1:
        return "a missing list of known misses counted no failure"
    return ""



sys.path.insert(0, str(ROOT / "doc"))
import plot_datasheet  # noqa: E402


def check_plot_readers(folder):
    text = "delay_4mv_ns = 2.1\ndelay_5mv_rise_ns = 1.9\ndelay_50mv_ns = 1.6\ndelay_10mv_ns = 1.8\n"
    found = plot_datasheet.overdrives(text)
    if found != [4.0, 10.0, 50.0]:
        return f"overdrives {found}, expected [4, 10, 50] without the 5 mV edge figures"
    bench = folder / "calibrate"
    for number in (10, 2, 1):
        (bench / f"tt_sample_{number}").mkdir(parents=True)
        (bench / f"tt_sample_{number}" / "run.log").write_text(f"offset_mv = {number * 0.5}\n")
    values = [plot_datasheet.figure(run, "offset_mv") for run in plot_datasheet.samples(bench, "tt")]
    if values != [0.5, 1.0, 5.0]:
        return f"samples read as {values}, expected in sample order [0.5, 1.0, 5.0]"
    try:
        plot_datasheet.samples(bench, "ff_hot")
    except RuntimeError:
        return ""
    return "a corner with no samples was accepted"


def conditions_log(temperatures, supplies):
    lines = []
    for temperature, supply in zip(temperatures, supplies):
        lines += [f"Doing analysis at TEMP = {temperature:f} and TNOM = 27.000000"] * 3
        lines += ["trip_mv = 1.0", f"supply_v = {supply}"]
    return "\n".join(lines) + "\n"


def check_drift_conditions(folder):
    points = [(-40, 1.62), (85, 1.62), (85, 1.98)]
    drift_bench.check_conditions(conditions_log([-40, 85, 85], [1.62, 1.62, 1.98]), points)
    problems = []
    for name, text in (("a temperature left at the corner", conditions_log([-40, -40, 85], [1.62, 1.62, 1.98])),
                       ("a supply left at the corner", conditions_log([-40, 85, 85], [1.62, 1.62, 1.62])),
                       ("a missing condition", conditions_log([-40, 85], [1.62, 1.62]))):
        try:
            drift_bench.check_conditions(text, points)
            problems.append(f"{name} was accepted")
        except RuntimeError:
            pass
    return "; ".join(problems)


# -----------------------------------------------------------------------------
# Trim sweep
# -----------------------------------------------------------------------------

TRIM_CODES = range(-15, 16)


def trim_trips(steps):
    """Trip points in mV from -35.7 mV at code -15, steps of 2.4 mV except those given by code."""
    trips = [-35.7]
    for code in TRIM_CODES[1:]:
        trips.append(trips[-1] + steps.get(code, 2.4))
    return trips


def trim_case(steps):
    """trim_known.sp with the given table and the bench's own transient."""
    pairs = [f"{code:>3d}, {trip:8.3f}m" for code, trip in zip(TRIM_CODES, trim_trips(steps))]
    rows = [",  ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    table = "btrip     trip       0  v = pwl(v(code),\n" + ",\n".join(f"+ {row}" for row in rows) + ")\n"
    text = (CASES / "trim_known.sp").read_text()
    text = re.sub(r"(?m)^btrip .*\n(?:\+.*\n)*", lambda match: table, text)
    bench_tran = re.search(r"(?m)^tran .*$", (ROOT / "benches" / "trim_monotonic.sp").read_text()).group(0)
    return re.sub(r"(?m)^tran .*$", bench_tran, text)


def trim_name(code):
    side = "m" if code < 0 else "p" if code > 0 else ""
    return f"trip_{side}{abs(code)}_mv"


def check_trim_sweep(steps, backward, smallest, smallest_code, largest, retried=None):
    def check(folder):
        output = run_deck(trim_case(steps), folder)
        if has_error(output):
            return "ngspice reported an error"
        trips = trim_trips(steps)
        for code, trip in zip(TRIM_CODES, trips):
            found = figure(output, trim_name(code))
            if abs(found - trip) > 0.011:
                return f"{trim_name(code)} {found:.4f} mV, expected {trip:.3f} mV"
        found = {name: figure(output, name) for name in
                 ("nonmonotonic_steps", "smallest_step_mv", "smallest_step_code", "largest_step_mv",
                  "range_up_mv", "range_down_mv", "retried_codes")}
        if found["nonmonotonic_steps"] != backward:
            return f"{found['nonmonotonic_steps']:g} backward steps, expected {backward}"
        if smallest_code is not None and found["smallest_step_code"] != smallest_code:
            return f"smallest step into code {found['smallest_step_code']:+g}, expected {smallest_code:+d}"
        expected = {"smallest_step_mv": smallest, "largest_step_mv": largest,
                    "range_up_mv": trips[30] - trips[15], "range_down_mv": trips[15] - trips[0]}
        for name, value in expected.items():
            if abs(found[name] - value) > 0.02:
                return f"{name} {found[name]:.4f} mV, expected {value:.3f} mV"
        if retried is not None and found["retried_codes"] != retried:
            return f"{found['retried_codes']:g} codes retried, expected {retried}"
        return ""
    return check


def check_trim_sweep_without_pin(folder):
    text = re.sub(r"(?m)^vset_m2 .*\n", "", trim_case({}))
    output = run_deck(text, folder)
    if not has_error(output):
        return "a missing TRIM_M2 source did not stop the trim sweep"
    return ""


def check_trim_sweep_cut_short(folder):
    text = re.sub(r"(?m)^tran .*$", "tran 20p 1000n", trim_case({}))
    output = run_deck(text, folder)
    if "Error: the transient did not stop" not in output:
        return "a sweep that ran past the transient was not reported as an error"
    return ""


def check_trim_sweep_outside(folder):
    output = run_deck(trim_case({0: 90.0}), folder)
    if "Error: no trip point" not in output:
        return "a trip point beyond the retry window was not reported as an error"
    return ""



def band_case(upper, lower):
    text = (CASES / "trip_band_known.sp").read_text()
    return text.replace(".param upper=3.3e-3 lower=2.1e-3", f".param upper={upper} lower={lower}")


def check_trip_edges(upper_mv, lower_mv, worse_mv):
    def check(folder):
        output = run_deck(band_case(upper_mv * 1e-3, lower_mv * 1e-3), folder)
        if has_error(output):
            return "ngspice reported an error"
        expected = {"trip_upper_mv": upper_mv, "trip_lower_mv": lower_mv,
                    "band_mv": upper_mv - lower_mv, "trip_mv": worse_mv}
        for name, value in expected.items():
            found = figure(output, name)
            if abs(found - value) > 0.05:
                return f"{name} {found:.4f} mV, expected {value} mV"
        return ""
    return check


def check_trip_edges_wide(folder):
    output = run_deck(band_case(3.3e-3, -2.0e-3), folder)
    if "Error: the lower edge" not in output:
        return "a band wider than the lower edge's window was not reported as an error"
    return ""


def check_power_swing(folder):
    output = run_deck((CASES / "power_known.sp").read_text(), folder)
    if has_error(output):
        return "ngspice reported an error"
    high, low = figure(output, "test_high_mv"), figure(output, "test_low_mv")
    if abs(high - 3.0) > 0.05 or abs(low - 1.0) > 0.05:
        return f"test level stepped from {low:.3f} to {high:.3f} mV, expected 1 to 3 mV"
    return ""


def clk_charge_case(cpin):
    return (CASES / "clk_charge_known.sp").read_text().replace(".param cpin=20f", f".param cpin={cpin}")


def check_clk_charge(cpin_ff):
    def check(folder):
        output = run_deck(clk_charge_case(f"{cpin_ff}f"), folder)
        if has_error(output):
            return "ngspice reported an error"
        rise, fall, power = (figure(output, name) for name in ("clk_cap_ff", "clk_cap_fall_ff", "clk_power_uw"))
        expected_power = cpin_ff * 1e-15 * 1.8 ** 2 / 5e-9 * 1e6
        if abs(rise - cpin_ff) > 0.01 * cpin_ff or abs(fall - cpin_ff) > 0.01 * cpin_ff:
            return f"{rise:.3f} fF on rising and {fall:.3f} fF on falling edges, expected {cpin_ff} fF"
        if abs(power - expected_power) > 0.01 * expected_power:
            return f"clock power {power:.3f} uW, expected {expected_power:.3f} uW"
        return ""
    return check


def check_clk_charge_without_probe(folder):
    text = re.sub(r"(?m)^vclk_pin .*\n", "", clk_charge_case("20f")).replace("cpin      clk_pin", "cpin      clk")
    output = run_deck(text, folder)
    if not has_error(output):
        return "a missing probe did not stop the charge measurement"
    return ""


def check_clk_charge_few_edges(folder):
    output = run_deck(clk_charge_case("20f").replace("5n 8)", "5n 3)"), folder)
    if not has_error(output):
        return "a clock that stopped before the last edge did not stop the charge measurement"
    return ""


def replaced(text, old, new):
    if old not in text:
        raise ValueError(f"{old!r} is not in the case")
    return text.replace(old, new)


def capture_case(upper=0.4123e-3, crawl_upper=0.45, crawl_lower=0.27):
    text = (CASES / "capture_known.sp").read_text()
    return replaced(text, ".param upper=0.4123e-3 lower=-1.0377e-3 near=0.1e-3 crawl_upper=0.45 crawl_lower=0.27",
                    f".param upper={upper} lower=-1.0377e-3 near=0.1e-3 "
                    f"crawl_upper={crawl_upper} crawl_lower={crawl_lower}")


def check_capture(crawl_upper, crawl_lower):
    def check(folder):
        output = run_deck(capture_case(crawl_upper=crawl_upper, crawl_lower=crawl_lower), folder)
        if has_error(output):
            return "ngspice reported an error"
        expected = {"capture_upper_mv": 0.4123, "capture_lower_mv": -1.0377,
                    "capture_upper_last": crawl_upper / 1.8, "capture_lower_last": crawl_lower / 1.8,
                    "capture_worst": max(crawl_upper, crawl_lower) / 1.8}
        for name, value in expected.items():
            found = figure(output, name)
            if abs(found - value) > 1e-5:
                return f"{name} {found:.6g}, expected {value:.6g}"
        return ""
    return check


def check_capture_outside(folder):
    output = run_deck(capture_case(upper=0.9e-3), folder)
    if "Error: the captured trip point lies at an end of its window" not in output:
        return "a captured edge outside its window was not reported as an error"
    return ""


def check_capture_without_flip_flop(folder):
    text = re.sub(r"(?m)^acapture.*\n", "", capture_case())
    output = run_deck(text, folder)
    if not has_error(output):
        return "a missing capture flip-flop did not stop the capture bisection"
    return ""


def settle_case(delay_rise, delay_fall, trip_low=-20e-3, trip_high=20e-3, band_low=0, band_high=0):
    text = (CASES / "settle_known.sp").read_text()
    text = replaced(text, ".param delay_rise=1.3n delay_fall=0.6n trip_low=-20m trip_high=20m",
                    f".param delay_rise={delay_rise}n delay_fall={delay_fall}n "
                    f"trip_low={trip_low} trip_high={trip_high}")
    for name, value in (("trip_low", trip_low), ("band_low", band_low),
                        ("trip_high", trip_high), ("band_high", band_high)):
        text, count = re.subn(rf"(?m)^let {name} = .*$", f"let {name} = {value}", text)
        if count != 1:
            raise ValueError(f"the case sets {name} {count} times")
    return text


def check_settle(delay_rise, delay_fall, input_rise, input_fall, **trips):
    def check(folder):
        output = run_deck(settle_case(delay_rise, delay_fall, **trips), folder)
        if has_error(output):
            return "ngspice reported an error"
        # The stand-in's bridges see a crossing at the first time point past
        # it, so its delays are known to about one 20 ps step
        expected = {"settle_rise_ns": (delay_rise, 0.03), "settle_fall_ns": (delay_fall, 0.03),
                    "settle_worst_ns": (max(delay_rise, delay_fall), 0.03),
                    "input_rise_mv": (input_rise, 1e-6), "input_fall_mv": (input_fall, 1e-6)}
        for name, (value, tolerance) in expected.items():
            found = figure(output, name)
            if abs(found - value) > tolerance:
                return f"{name} {found:.4f}, expected {value}"
        return ""
    return check


def check_settle_late(folder):
    output = run_deck(settle_case(5.0, 0.6), folder)
    if "Error: the decision does not follow a rise change 4.5 ns ahead of the edge" not in output:
        return "a code that settles after 4.5 ns was not reported as an error"
    return ""


def check_settle_without_pin(folder):
    text = re.sub(r"(?m)^vset_s .*\n", "", settle_case(1.3, 0.6))
    output = run_deck(text, folder)
    if not has_error(output):
        return "a missing TRIM_S source did not stop the settling bisection"
    return ""


TESTS = {
    "plot readers take overdrives and samples in order, and fail on none": check_plot_readers,
    "trip search finds +3.3 mV": check_trip(3.3),
    "trip search finds -7.1 mV": check_trip(-7.1),
    "trip search fails outside its window": check_trip_outside,
    "trip search fails past the end of the transient": check_trip_cut_short,
    "judge counts one wrong decision and one mid-rail OUT": check_judge,
    "judge fails without READY": check_judge_without_ready,
    "kick peaks find 50 mV and +-10 mV": check_kick(False),
    "kick peaks find the same with the pins swapped": check_kick(True),
    "kick peaks fail without INN": check_kick_without_pin,
    "power window finds 90 uW": check_power,
    "power window keeps the sign of the supply current": check_power_reversed,
    "power window fails when OUT stops": check_power_stopped,
    "input capacitance finds 130 fF on INN": check_input_cap("100f", "130f"),
    "input capacitance finds 130 fF on INP": check_input_cap("130f", "100f"),
    "input capacitance fails with the gated clock low": check_input_cap_disabled,
    "decision timing finds 3.35 ns after 0.8 ns": check_decision_times("1.5n", "0.8n", 3.35, 0.8),
    "decision timing finds 3.6 ns before 0.8 ns": check_decision_times("3.6n", "0.8n", 3.6, 0.8),
    "decision timing finds 0.6 ns as the first decision": check_decision_times("0.6n", "1.5n", 3.35, 0.6),
    "decision timing fails when OUT never moves": check_decision_times_without_change,
    "decision timing fails without OUT": check_decision_times_without_out,
    "drift takes -3 mV over +2 mV, away from the corner": check_drift([9.0, -3.0, 2.0], 3.0),
    "drift takes +3 mV over -2 mV, in the other order": check_drift([-9.0, -2.0, 3.0], 3.0),
    "drift fails when the held code misses the calibration": check_drift_mismatch,
    "drift fails with a trip point missing": check_drift_short,
    "drift conditions are checked for temperature and supply": check_drift_conditions,
    "printed figures are read in order and a garbled one fails": check_printed,
    "reset test counts an X and a Z output at every check": check_reset_counts_unknown,
    "reset test fails without a controller source": check_reset_without_source,
    "delay fit finds t0 0.6 ns and tau 0.12 ns": check_delay_law(False),
    "delay fit finds the same with the edges swapped": check_delay_law(True),
    "delay fit fails without the 20 mV delay": check_delay_missing,
    "delay fit fails on a delay that is not a number": check_delay_garbled,
    "delay fit fails with two overdrives": check_delay_few,
    "trim fit finds 0.3 mV, 2.4 mV and 0.02 per unit": check_trim_law,
    "trim fit fails with the sign swapped": check_trim_swapped,
    "trim fit fails with one magnitude": check_trim_few,
    "trim fit fails on a trip point that is not a number": check_trim_garbled,
    "model decisions are read": check_decisions,
    "model decisions fail when missing or garbled": check_decisions_broken,
    "model testbench gives the delay law at 5 mV": check_model_bench,
    "flow figures sum 7 violations and take the worst corner": check_flow(False),
    "flow figures give the same with the corners swapped": check_flow(True),
    "flow figures fail without the slack report":
        check_flow_fails(remove_file("reports/el_cal_slack.rpt"), "a missing slack report"),
    "flow figures fail on a garbled slack line":
        check_flow_fails(edit_file("reports/el_cal_slack.rpt", "fast.hold_slack_ns = 0.1200",
                                   "fast.hold_slack_ns = -nan"), "a garbled slack line"),
    "flow figures fail without a corner":
        check_flow_fails(edit_file("reports/el_cal_slack.rpt", "fast.setup_slack_ns = 0.8000\n", ""),
                         "a missing corner"),
    "flow figures fail on a detailed route cut short":
        check_flow_fails(edit_file("logs/5_2_route.log", "[INFO DRT-0198] Complete detail routing.\n", ""),
                         "an unfinished route"),
    "flow figures fail when the DRC report lists fewer violations":
        check_flow_fails(edit_file("reports/5_route_drc.rpt", "violation type: Short", "Short"),
                         "a DRC report short of the log"),
    "flow figures fail without the DRC report":
        check_flow_fails(remove_file("reports/5_route_drc.rpt"), "a missing DRC report"),
    "flow figures fail without a fanout count":
        check_flow_fails(edit_file("logs/6_report.json", '"finish__timing__drv__max_fanout": 3,', ""),
                         "a missing fanout count"),
    "flow figures fail on garbled final metrics":
        check_flow_fails(edit_file("logs/6_report.json", "{", "{{"), "garbled metrics"),
    "flow figures fail when the flow's worst hold slack disagrees":
        check_flow_fails(edit_file("logs/6_report.json", '"finish__timing__hold__ws": 0.119987',
                                   '"finish__timing__hold__ws": 0.299987'), "a disagreeing hold slack"),
    "corner parameters read t0, tau, step and compression": check_corner_parameters,
    "corner parameters fail on a missing, garbled or negative figure": check_corner_parameters_broken,
    "controller bench fails a stale list of known misses": check_stale_list,
    "controller bench fails without its list of known misses": check_missing_list,
    "trim sweep finds 1.9 mV into +8 after 2.9 mV into -7, all forward":
        check_trim_sweep({-7: 2.9, 8: 1.9}, 0, 1.9, 8, 2.9, retried=0),
    "trim sweep counts -1 mV into -7 ahead of 1 mV into +8":
        check_trim_sweep({-7: -1.0, 3: 3.3, 8: 1.0}, 1, -1.0, -7, 3.3),
    "trim sweep counts -2.5 mV into +8 behind 1 mV into -7":
        check_trim_sweep({-12: 3.3, -7: 1.0, 8: -2.5}, 1, -2.5, 8, 3.3),
    "trim sweep measures steps of 6 and 6.5 mV by retries":
        check_trim_sweep({-14: 6.0, 4: 6.5, 10: 2.0}, 0, 2.0, 10, 6.5, retried=4),
    "trim sweep fits its transient with every code retried":
        check_trim_sweep({code: 0.5 if code % 2 else 5.5 for code in TRIM_CODES}, 0, 0.5, None, 5.5, retried=30),
    "trim sweep counts a step of 0.02 mV into +3 as not moving up":
        check_trim_sweep({3: 0.02}, 1, 0.02, 3, 2.4),
    "trim sweep fails without a trim pin": check_trim_sweep_without_pin,
    "trim sweep fails past the end of the transient": check_trim_sweep_cut_short,
    "trim sweep fails beyond the retry window": check_trim_sweep_outside,
    "trip edges find +3.3 mV above a band down to +2.1 mV": check_trip_edges(3.3, 2.1, 3.3),
    "trip edges take -3.3 mV below a band up to -2.1 mV": check_trip_edges(-2.1, -3.3, -3.3),
    "trip edges fail on a band wider than the lower window": check_trip_edges_wide,
    "power window steps the input by the swing either side of the trip point": check_power_swing,
    "clock charge finds 20 fF": check_clk_charge(20),
    "clock charge finds 45 fF": check_clk_charge(45),
    "clock charge fails without the probe": check_clk_charge_without_probe,
    "clock charge fails when the clock stops early": check_clk_charge_few_edges,
    "capture bisection finds +0.4123 and -1.0377 mV, worst 0.25 of the supply at the upper edge":
        check_capture(0.45, 0.27),
    "capture bisection takes 0.25 of the supply at the lower edge, in the other order":
        check_capture(0.27, 0.45),
    "capture bisection fails with the edge outside its window": check_capture_outside,
    "capture bisection fails without the capture flip-flop": check_capture_without_flip_flop,
    "trim settling finds 1.3 ns rising over 0.6 ns falling, inputs +-10 mV": check_settle(1.3, 0.6, 10, -10),
    "trim settling finds 1.3 ns falling over 0.6 ns rising": check_settle(0.6, 1.3, 10, -10),
    "trim settling places the inputs by the band and for a trim that lowers the trip point":
        check_settle(1.3, 0.6, -8.5, 10, trip_low=20e-3, trip_high=-20e-3, band_high=9.5e-3),
    "trim settling fails when the code settles after 4.5 ns": check_settle_late,
    "trim settling fails without the TRIM_S source": check_settle_without_pin,
}


def main():
    passed = failed = 0
    for name, test in TESTS.items():
        with tempfile.TemporaryDirectory() as folder:
            try:
                problem = test(Path(folder))
            except (ValueError, subprocess.SubprocessError, OSError) as error:
                problem = str(error)
        if problem:
            failed += 1
            print(f"FAIL {name}: {problem}")
        else:
            passed += 1
            print(f"PASS {name}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
