#!/usr/bin/env python3
"""Map of the oscillatory mode on the real-number model."""

import argparse
import concurrent.futures
import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import model_sim  # noqa: E402

RECORD_S = 8e-3
STEP_S = 20e-9
LOCK_V = 20e-3
SMALL_V = 10e-3
TRIGGERS = {
    "same_rail": {"PRELOAD1_V": 0.6, "PRELOAD2_V": 0.6},
    "opposite_rails": {"PRELOAD1_V": 0.6, "PRELOAD2_V": -0.6},
    "burst": {"BURST_V": 0.3, "BURST_CYCLES": 20},
}
BIAS_SCALES = [1.0, 0.5, 0.3, 0.2, 0.15, 0.12, 0.1, 0.08]
SLEW_V_US = [1.0, 0.3, 0.1, 0.03, 0.01, 0.003]
RANGE_V = [0.55, 0.4, 0.25, 0.15]


def simulate(folder, settings):
    lines = model_sim.run("model_hazard_tb", "model_hazard_tb.sv", settings, folder)
    cycles, final = [], None
    for line in lines:
        fields = line.split()
        if fields and fields[0] == "cycle":
            cycles.append((float(fields[1]), float(fields[2])))
        elif fields and fields[0] == "final":
            final = float(fields[1])
    if final is None:
        raise model_sim.ModelError("no final amplitude in %s" % folder)
    return cycles, final


def amplitude_near(cycles, when):
    """Cycle amplitude around a time: the largest of the cycles in the millisecond before it."""
    window = [amplitude for time, amplitude in cycles if when - 1e-3 <= time <= when]
    return max(window) if window else 0.0


def judge(cycles, final):
    """'locked', 'stuck' (held off rest without crossing) or 'decays'."""
    end = amplitude_near(cycles, RECORD_S)
    before = amplitude_near(cycles, RECORD_S - 1e-3)
    if end == 0.0 and final > LOCK_V:
        return "stuck", final
    if end > LOCK_V and end >= 0.95 * before:
        return "locked", end
    return "decays", end


# A point is locked when v2 ends above 20 mV and no longer falls. A 10 mV
# preload that does not decay either marks the lock as a linear instability.
def point(job):
    folder, settings, label = job
    cycles, final = simulate(folder, settings)
    verdict, amplitude = judge(cycles, final)
    result = {"label": label, "verdict": verdict, "amplitude_v": amplitude}
    if verdict != "decays":
        small = dict(settings)
        for name in ["PRELOAD1_V", "PRELOAD2_V", "BURST_V", "BURST_CYCLES"]:
            small.pop(name, None)
        small["PRELOAD1_V"] = SMALL_V
        small["PRELOAD2_V"] = -SMALL_V
        cycles, final = simulate(folder + "_small", small)
        end = amplitude_near(cycles, RECORD_S)
        result["small_preload_end_v"] = end
        result["linear"] = "stable" if end < SMALL_V / 10 else "unstable"
    return result


def jobs_for(corner, parameters, out, slew_range):
    base = dict(parameters)
    base["STEP_S"] = STEP_S
    base["STOP_S"] = RECORD_S
    base["CODE"] = model_sim.centred_code(parameters)
    jobs = []
    for clamped in (1, 0):
        for trigger, stimulus in TRIGGERS.items():
            for scale in BIAS_SCALES:
                settings = dict(base, CLAMPED=clamped, BIAS_SCALE=scale, **stimulus)
                label = {"corner": corner, "axis": "bias", "clamped": clamped, "trigger": trigger,
                         "bias_scale": scale}
                name = "%s_bias_c%d_%s_%g" % (corner, clamped, trigger, scale)
                jobs.append((os.path.join(out, name), settings, label))
            for slew in (SLEW_V_US if slew_range else []):
                for half in RANGE_V:
                    settings = dict(base, CLAMPED=clamped, SLEW_RISE_V_S=slew * 1e6, SLEW_FALL_V_S=slew * 1e6,
                                    V_OUT_LOW=parameters["VCM"] - half, V_OUT_HIGH=parameters["VCM"] + half,
                                    **stimulus)
                    label = {"corner": corner, "axis": "slew_range", "clamped": clamped, "trigger": trigger,
                             "slew_v_us": slew, "range_v": half}
                    name = "%s_sr_c%d_%s_%g_%g" % (corner, clamped, trigger, slew, half)
                    jobs.append((os.path.join(out, name), settings, label))
    return base["CODE"], jobs


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--parameters", nargs="+", required=True, metavar="CORNER=FILE",
                        help="fitted model parameters of each corner, NAME=VALUE lines")
    parser.add_argument("--slew-range", default="tt", help="corner of the slew rate against output range map")
    parser.add_argument("--out", default="build/hazard/map")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--result", default="build/hazard/map.json")
    args = parser.parse_args()

    corners = {}
    for item in args.parameters:
        corner, sep, path = item.partition("=")
        if not sep:
            raise model_sim.ModelError("expected CORNER=FILE, got %s" % item)
        corners[corner] = model_sim.read_parameters(path)

    jobs, codes = [], {}
    for corner, parameters in corners.items():
        codes[corner], more = jobs_for(corner, parameters, args.out, corner == args.slew_range)
        jobs += more
    results = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.workers) as pool:
        for result in pool.map(point, jobs):
            results.append(result)
    summary = {"record_s": RECORD_S, "step_s": STEP_S, "lock_v": LOCK_V, "codes": codes,
               "parameters": corners, "points": results}
    os.makedirs(os.path.dirname(args.result), exist_ok=True)
    with open(args.result, "w") as handle:
        json.dump(summary, handle, indent=1)
    locked = [r for r in results if r["verdict"] != "decays"]
    print("points = %d" % len(results))
    print("locked_points = %d" % len(locked))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model_sim.ModelError, OSError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
