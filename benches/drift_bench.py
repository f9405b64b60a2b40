#!/usr/bin/env python3
# =============================================================================
# drift_bench.py  Trimmed trip point away from the calibration corner
# =============================================================================
import os
import re
import sys

from command_deck import ROOT, assemble, figures, inline, run

BENCHES = ROOT / "benches"
TEMPERATURE_STEPS = 2
MATCH_MV = 0.25


def body(path):
    """A bench deck without its title line and its .end."""
    lines = inline(path).splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def calibrate():
    """The controller's code after calibration, power-down and wake, and the trip point there.

    The held-code deck searches the upper edge of the unresolved band alone,
    so the calibrate deck's upper edge is the one that it must match.
    """
    output = run(assemble("EMBER-LATCH drift, calibration", body(BENCHES / "calibrate.sp")), "calibrate")
    return int(round(figures(output, "code_after")[-1])), figures(output, "offset_upper_mv")[-1]


def held_pins(code):
    """The controller's pin drivers, fed from fixed levels that hold the code."""
    drivers = [line for line in (BENCHES / "controller.inc").read_text().splitlines()
               if line.startswith("xdrv_")]
    magnitude = abs(code)
    levels = {"pd": 0, "cal": 0, "s": int(code > 0), "m3": magnitude >> 3 & 1, "m2": magnitude >> 2 & 1,
              "m1": magnitude >> 1 & 1, "m0": magnitude & 1, "ready": 1}
    sources = [f"vhold_{name:6s} ctl_{name}_a  0  {{{level}*vdd}}" for name, level in levels.items()]
    return "\n".join(["* Code held at the controller's drivers"] + sources + drivers)


def check_conditions(output, points):
    """Each condition must really have run at its temperature and supply.

    Every resume of a stopped transient prints its temperature again, so each
    stretch of the log before a trip point must name that point's alone.
    """
    segments = re.split(r"(?m)^trip_mv\s*=.*$", output)[:len(points)]
    supplies = figures(output, "supply_v")
    if len(segments) != len(points) or len(supplies) != len(points):
        raise RuntimeError(f"{len(supplies)} supplies for {len(points)} conditions")
    for (temperature, supply), segment, seen_supply in zip(points, segments, supplies):
        seen = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", segment)}
        if not seen or any(abs(value - temperature) > 0.01 for value in seen) or abs(seen_supply - supply) > 0.01:
            raise RuntimeError(f"a condition of {temperature:g} C and {supply:g} V ran at "
                               f"{sorted(seen)} C and {seen_supply:g} V")


def measure(code, points):
    """Trip point at the held code at each (temperature, supply) point."""
    search = inline(BENCHES / "trip_search.inc")
    lines = [inline(BENCHES / "fixture.inc"), held_pins(code), inline(BENCHES / "search_input.inc"),
             ".param period=5n duty=0.45 t_first=2n pulses=32 vcm=0.9",
             ".save v(out) v(vdda)", ".control", "let trip = 0", "let t_search = 0"]
    for temperature, supply in points:
        lines += [f"alterparam vdd = {supply}", "reset", f"option temp = {temperature}",
                  "let t_search = 10e-9", "delete all", "stop when time > $&t_search",
                  "tran 20p 150.5n", search, "delete all", "resume",
                  "let trip_mv = trip * 1e3", "print trip_mv",
                  "let supply_v = v(vdda)[length(v(vdda)) - 1]", "print supply_v"]
    lines.append(".endc")
    output = run(assemble("EMBER-LATCH drift, held code", "\n".join(lines)), "held")
    found = figures(output, "trip_mv")
    if len(found) != len(points):
        raise RuntimeError(f"{len(found)} trip points for {len(points)} conditions")

    check_conditions(output, points)
    return found


def summary(labels, points, trips, trip_calibrated):
    """Figure lines: each trip point, and the largest away from the corner."""
    if not (len(labels) == len(points) == len(trips)) or len(trips) < 2:
        raise ValueError(f"{len(trips)} trip points for {len(labels)} labels and {len(points)} conditions")

    # The held code at the corner must give the trip point that the
    # controller's own run gave, or the two decks drew different mismatch.
    if abs(trips[0] - trip_calibrated) > MATCH_MV:
        raise ValueError(f"held code gives {trips[0]:.3f} mV at the corner, calibration gave {trip_calibrated:.3f} mV")

    lines = [f"trip_calibrated_mv = {trip_calibrated:.4f}"]
    for label, (point_temperature, point_supply), trip in zip(labels, points, trips):
        lines.append(f"# {label}: {point_temperature:g} C, {point_supply:g} V")
        lines.append(f"residual_{label}_mv = {trip:.4f}")
    lines.append(f"residual_mv = {max(abs(trip) for trip in trips[1:]):.4f}")
    return lines


def main():
    temperature = float(os.environ["SIGNOFF_TEMP"])
    supply = float(os.environ["SIGNOFF_VDD"])
    far_temperature = float(os.environ["SIGNOFF_T_FAR"])
    far_supply = float(os.environ["SIGNOFF_V_FAR"])

    steps = [temperature + (far_temperature - temperature) * k / TEMPERATURE_STEPS
             for k in range(1, TEMPERATURE_STEPS + 1)]
    points = [(temperature, supply)] + [(step, supply) for step in steps]
    points += [(temperature, far_supply), (far_temperature, far_supply)]
    labels = ["corner"] + [f"temp_{k}" for k in range(1, TEMPERATURE_STEPS + 1)] + ["supply", "both"]

    code, trip_calibrated = calibrate()
    trips = measure(code, points)
    print(f"code = {code}")
    print("\n".join(summary(labels, points, trips, trip_calibrated)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, RuntimeError, ValueError, OSError) as error:
        print(f"Error: {error}")
        sys.exit(1)
