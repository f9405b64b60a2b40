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


TESTS = {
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
}


def main():
    passed = failed = 0
    for name, test in TESTS.items():
        with tempfile.TemporaryDirectory() as folder:
            try:
                problem = test(Path(folder))
            except (ValueError, subprocess.TimeoutExpired, OSError) as error:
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
