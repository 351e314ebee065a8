#!/usr/bin/env python3
"""Whole calibrations from power-up on the model with the logic, at each corner, clamped and unclamped."""

import argparse
import concurrent.futures
import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import model_sim  # noqa: E402

KICK_AT_S = 20e-6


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


def early_and_late(found):
    """Frequency while the oscillation is still small (the first whole period, starting 50 us or
    more after the kick, whose amplitude lies between 30 and 100 mV) and once it has grown (the
    last five periods)."""
    early = None
    for (start, _), (end, amplitude) in zip(found, found[1:]):
        if start >= KICK_AT_S + 50e-6 and 0.03 <= amplitude <= 0.1:
            early = (1 / (end - start), amplitude)
            break
    late = (model_sim.settled_frequency(found), found[-1][1])
    return early, late


def undamped(job):
    corner, clamped, parameters, code, folder = job
    settings = dict(parameters, CLAMPED=clamped, CODE=code, KICK_AT_S=KICK_AT_S, STOP_S=4e-3)
    found = model_sim.cycles(model_sim.run("model_undamped_tb", "model_undamped_tb.sv", settings, folder))
    early, late = early_and_late(found)
    return {"corner": corner, "clamped": clamped, "code": code,
            "early_khz": early[0] / 1e3 if early else None, "early_amplitude_v": early[1] if early else None,
            "late_khz": late[0] / 1e3, "late_amplitude_v": late[1],
            "cycles": [[time, amplitude] for time, amplitude in found]}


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

        # The undamped loop at the code that the clamped calibration found
        loops = []
        for record, (corner, clamped, parameters, folder) in zip(records, jobs):
            if clamped and "trim_code" in record:
                for kind in (1, 0):
                    loops.append((corner, kind, parameters, record["trim_code"],
                                  os.path.join(args.out, "%s_undamped_c%d" % (corner, kind))))
        undamped_loops = list(pool.map(undamped, loops))
    os.makedirs(os.path.dirname(args.result) or ".", exist_ok=True)
    with open(args.result, "w") as handle:
        json.dump({"calibrations": records, "undamped": undamped_loops}, handle, indent=1)
    for record in records:
        print("%s %s: code %s, cal_done %s ms, settle %s ms, f0 %s kHz, Q %s, cal_err %s%s" % (
            record["corner"], "clamped" if record["clamped"] else "unclamped", record.get("trim_code"),
            record.get("cal_done_ms"), record.get("settle_ms"),
            "%.3f" % record["f0_khz"] if "f0_khz" in record else None,
            "%.2f" % record["q"] if "q" in record else None, record.get("cal_err"),
            "; failed: " + "; ".join(record["failures"]) if record["failures"] else ""))
    for loop in undamped_loops:
        print("%s %s undamped at code %d: %s kHz at %s V early, %.4f kHz at %.3f V late" % (
            loop["corner"], "clamped" if loop["clamped"] else "unclamped", loop["code"],
            "%.4f" % loop["early_khz"] if loop["early_khz"] else None, loop["early_amplitude_v"],
            loop["late_khz"], loop["late_amplitude_v"]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model_sim.ModelError, OSError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
