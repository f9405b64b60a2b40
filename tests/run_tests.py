#!/usr/bin/env python3
# =============================================================================
# run_tests.py  Known-answer tests of the benches' own measurements
# =============================================================================
import os
import re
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


TESTS = {
    "trip search finds +3.3 mV": check_trip(3.3),
    "trip search finds -7.1 mV": check_trip(-7.1),
    "trip search fails outside its window": check_trip_outside,
    "trip search fails past the end of the transient": check_trip_cut_short,
    "judge counts one wrong decision and one mid-rail OUT": check_judge,
    "judge fails without READY": check_judge_without_ready,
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
