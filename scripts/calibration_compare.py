#!/usr/bin/env python3
"""Calibration figures of the deck's simulator settings against the configuration's, at each corner."""

import glob
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import simulate  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
# Figure, unit, largest difference that counts as agreement
FIGURES = [("trim_code", "", 0), ("f0_khz", "kHz", 0.005), ("settle_ms", "ms", 0.02),
           ("gain_db", "dB", 0.02), ("idd_ua", "uA", 0.02)]


def run_figures(folder):
    """Printed figures and the transient's wall time of one run folder."""
    logs = glob.glob(os.path.join(folder, "spec", "calibration", "*", "command.log"))
    if len(logs) != 1:
        raise simulate.SimulationError("%d command logs under %s, expected one" % (len(logs), folder))
    with open(logs[0]) as handle:
        found = simulate.figures(handle.read())
    missing = [name for name, _, _ in FIGURES if name not in found]
    if missing:
        raise simulate.SimulationError("%s printed no %s" % (logs[0], ", ".join(missing)))
    figures = {name: found[name][-1] for name, _, _ in FIGURES}

    # Transient's wall time, from writing its deck to writing its data
    run = os.path.dirname(logs[0])
    figures["wall_s"] = (os.path.getmtime(os.path.join(run, "calibration_tran.txt"))
                         - os.path.getmtime(os.path.join(run, "calibration_tran.sp")))
    return figures


def compare(deck, configuration):
    """Rows of figure, deck, configuration, difference and verdict."""
    rows = []
    for name, unit, tolerance in FIGURES:
        difference = deck[name] - configuration[name]
        rows.append((name, unit, deck[name], configuration[name], difference, abs(difference) <= tolerance))
    return rows


def main(out):
    every = True
    for corner in CORNERS:
        try:
            deck = run_figures(os.path.join(out, "deck_" + corner))
            configuration = run_figures(os.path.join(out, "configuration_" + corner))
        except (simulate.SimulationError, OSError) as error:
            print("%s: no comparison, %s" % (corner, error))
            every = False
            continue
        print("%s: transient %.0f min with the deck's settings, %.0f min with the configuration's"
              % (corner, deck["wall_s"] / 60, configuration["wall_s"] / 60))
        for name, unit, ours, theirs, difference, agrees in compare(deck, configuration):
            print("  %-10s %10.4f %10.4f %+9.4f %-3s %s" % (name, ours, theirs, difference, unit,
                                                              "agrees" if agrees else "DIFFERS"))
            every &= agrees
    print("settings agree at every corner" if every else "settings do not agree at every corner")
    return 0 if every else 1


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: calibration_compare.py FOLDER", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
