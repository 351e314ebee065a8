#!/usr/bin/env python3
"""Tables for the hazard record from make hazard's folder (build/hazard)."""

import glob
import json
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import model_records  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]


def figures(path):
    """name=value pairs of each 'BENCH CORNER ...: a=1, b=2' line of a signoff sim output."""
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(\S+) (\S+)( [^:]*)?: (.*)$", line.strip())
            if not match or "=" not in match.group(4):
                continue
            key = (match.group(2) + (match.group(3) or "")).strip()
            found[key] = dict(item.split("=", 1) for item in match.group(4).split(", ") if "=" in item)
    return found


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - %s" % row[0])
        lines += ["     - %s" % cell for cell in row[1:]]
    return "\n".join(lines) + "\n"


def limits(parameters):
    """Amplitude about vcm at which each of the amplifiers' own limits begins to bite at f0."""
    omega = 2 * math.pi * 10e3
    slew = min(parameters["SLEW_RISE_V_S"], parameters["SLEW_FALL_V_S"]) / omega
    # The output stage carries the input current of its integrator and its load, in
    # quadrature at f0, about sqrt(2) A / R
    current = parameters["I_SINK_A"] * parameters["R_OHM"] / math.sqrt(2)
    rail = min(parameters["V_OUT_HIGH"] - parameters["VCM"], parameters["VCM"] - parameters["V_OUT_LOW"])
    return slew, current, rail


def main(folder):
    with open(os.path.join(folder, "map.json")) as handle:
        summary = json.load(handle)
    with open(os.path.join(folder, "records.json")) as handle:
        records = json.load(handle)
    points = summary["points"]

    print("Map, bias axis: first bias scale (going down) with a lock, worst trigger\n")
    rows = []
    for corner in CORNERS:
        parameters = summary["parameters"][corner]
        cells = [corner]
        for clamped in (1, 0):
            locked = sorted((p for p in points if p["label"]["axis"] == "bias" and p["label"]["corner"] == corner
                             and p["label"]["clamped"] == clamped and p["verdict"] != "decays"),
                            key=lambda p: -p["label"]["bias_scale"])
            if locked:
                first = locked[0]
                kind = "linear" if first.get("linear") == "unstable" else "nonlinear mode"
                cells.append("%g (%s, %s, %s)" % (first["label"]["bias_scale"], first["verdict"], kind,
                                                   first["label"]["trigger"]))
            else:
                cells.append("none down to %g" % min(p["label"]["bias_scale"] for p in points
                                                     if p["label"]["axis"] == "bias"))
        slew, current, rail = limits(parameters)
        knee = min(parameters["CLAMP_KNEE_POS_V"], parameters["CLAMP_KNEE_NEG_V"])
        cells += ["%.3f" % knee, "%.2f" % slew, "%.2f" % current, "%.2f" % rail]
        rows.append(cells)
    print(rst_table(["corner", "clamped locks at", "unclamped locks at", "clamp knee (V)",
                     "slew bites at (V)", "sink current bites at (V)", "range ends at (V)"], rows))

    grid = [p for p in points if p["label"]["axis"] == "slew_range"]
    locked = [p for p in grid if p["verdict"] != "decays"]
    print("Map, slew against range at tt: %d points, %d locked" % (len(grid), len(locked)))
    for p in locked:
        print("  %s" % p)
    print()

    print("Model records\n")
    rows = []
    for record in records["calibrations"]:
        rows.append([record["corner"], "with clamps" if record["clamped"] else "without clamps",
                     record.get("trim_code"), record.get("cal_done_ms"), record.get("settle_ms"),
                     "%.3f" % record["f0_khz"] if "f0_khz" in record else "-",
                     "%.2f" % record["q"] if "q" in record else "-", record.get("cal_err"),
                     "; ".join(record["failures"]) or "none"])
    print(rst_table(["corner", "clamps", "code", "cal_done (ms)", "settled (ms)", "f0 (kHz)", "Q", "cal_err",
                     "failures"], rows))

    print("Undamped loop, model (recomputed from the stored cycles)\n")
    rows = []
    for loop in records["undamped"]:
        early, late = model_records.early_and_late([tuple(cycle) for cycle in loop["cycles"]])
        rows.append([loop["corner"], "with clamps" if loop["clamped"] else "without clamps", loop["code"],
                     "%.4f at %.0f mV" % (early[0] / 1e3, early[1] * 1e3) if early else "-",
                     "%.4f at %.0f mV" % (late[0] / 1e3, late[1] * 1e3),
                     "%+.2f" % (100 * (late[0] - early[0]) / early[0]) if early else "-"])
    print(rst_table(["corner", "clamps", "code", "early (kHz)", "late (kHz)", "change (%)"], rows))

    print("Transistor runs\n")
    for path in sorted(glob.glob(os.path.join(folder, "*.txt"))):
        name = os.path.basename(path)
        if name.startswith(("hazard_", "undamped_", "clamped", "unclamped", "calibration")):
            for key, values in figures(path).items():
                print("%s %s: %s" % (name, key, ", ".join("%s=%s" % item for item in values.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/hazard"))
