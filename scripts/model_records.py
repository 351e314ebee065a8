#!/usr/bin/env python3
"""Whole calibrations from power-up on the model with the logic, at each corner, clamped and unclamped."""

import argparse
import concurrent.futures
import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import model_sim  # noqa: E402


def calibrate(job):
    corner, clamped, parameters, folder = job
    settings = dict(parameters, CLAMPED=clamped)
    lines = model_sim.run("model_calibration_tb", "model_calibration_tb.sv", settings, folder, logic=True)
    record = {"corner": corner, "clamped": clamped, "failures": []}
    rings = []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0] in ("cal_done_ms", "settle_ms"):
            record[fields[0]] = float(fields[1])
        elif fields[0] in ("trim_code", "cal_err"):
            record[fields[0]] = int(fields[1])
        elif fields[0] == "ring":
            rings.append((float(fields[1]), float(fields[2])))
        elif line in ("cal_done never rose", "never settled"):
            record["failures"].append(line)
    try:
        record["f0_khz"], record["q"] = model_sim.ring_f0(rings)
        record["f0_khz"] /= 1e3
    except model_sim.ModelError as error:
        record["failures"].append(str(error))
    return record


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", nargs="+", required=True, metavar="CORNER=FILE")
    parser.add_argument("--out", default="build/model/records")
    parser.add_argument("--result", default="build/model/records.json")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()

    jobs = []
    for item in args.parameters:
        corner, sep, path = item.partition("=")
        if not sep:
            raise model_sim.ModelError("expected CORNER=FILE, got %s" % item)
        parameters = model_sim.read_parameters(path)
        for clamped in (1, 0):
            jobs.append((corner, clamped, parameters, os.path.join(args.out, "%s_c%d" % (corner, clamped))))
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.workers) as pool:
        records = list(pool.map(calibrate, jobs))
    os.makedirs(os.path.dirname(args.result) or ".", exist_ok=True)
    with open(args.result, "w") as handle:
        json.dump(records, handle, indent=1)
    for record in records:
        print("%s %s: code %s, cal_done %s ms, settle %s ms, f0 %s kHz, Q %s, cal_err %s%s" % (
            record["corner"], "clamped" if record["clamped"] else "unclamped", record.get("trim_code"),
            record.get("cal_done_ms"), record.get("settle_ms"),
            "%.3f" % record["f0_khz"] if "f0_khz" in record else None,
            "%.2f" % record["q"] if "q" in record else None, record.get("cal_err"),
            "; failed: " + "; ".join(record["failures"]) if record["failures"] else ""))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model_sim.ModelError, OSError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
