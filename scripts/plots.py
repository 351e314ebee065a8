#!/usr/bin/env python3
"""Small PNG plots for the datasheet and the hazard record, from recorded runs."""

import argparse
import json
import math
import os
import sys

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import simulate  # noqa: E402

SIZE = (6.0, 3.6)
DPI = 110
CORNER_COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
VERDICT_MARKS = {"decays": ("o", "tab:gray"), "locked": ("s", "tab:red"), "stuck": ("x", "black")}


def mark(axis, x, y, point, size):
    """Filled for the nonlinear mode, hollow where a small preload grew too (linear instability)."""
    marker, colour = VERDICT_MARKS[point["verdict"]]
    if marker == "x":
        axis.scatter(x, y, marker=marker, color=colour, s=size)
    else:
        face = colour if point.get("linear") != "unstable" else "none"
        axis.scatter(x, y, marker=marker, edgecolors=colour, facecolors=face, s=size)


def legend_marks(axis):
    handles = [plt.Line2D([], [], linestyle="", marker="o", color="tab:gray", label="decays"),
               plt.Line2D([], [], linestyle="", marker="s", color="tab:red", label="locked, nonlinear mode"),
               plt.Line2D([], [], linestyle="", marker="s", markerfacecolor="none", color="tab:red",
                          label="locked, small preload grows too"),
               plt.Line2D([], [], linestyle="", marker="x", color="black", label="held off rest")]
    axis.legend(handles=handles, fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=2)


def save(figure, path):
    figure.tight_layout()
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print("plot: %s" % path)


def pairs(items):
    result = []
    for item in items:
        name, sep, path = item.partition("=")
        if not sep:
            raise ValueError("expected NAME=FILE, got %s" % item)
        result.append((name, path))
    return result


def ac_response(items, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, path in pairs(items):
        table = simulate.read_table(path)
        gain = [20 * math.log10(math.hypot(re, im)) for re, im in zip(table["vr"], table["vi"])]
        axis.semilogx([f / 1e3 for f in table["frequency"]], gain, label=corner,
                      color=CORNER_COLOURS.get(corner))
    axis.set_xlabel("frequency (kHz)")
    axis.set_xticks([3, 5, 7, 10, 15, 20, 30])
    axis.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_ylabel("vout / vin (dB)")
    axis.set_ylim(-25, 3)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(figure, out)


def calibration(items, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    for label, path in pairs(items):
        table = simulate.read_table(path)
        time_ms = [t * 1e3 for t in table["time"]]
        vdd = max(table["v(trim0)"] + table["v(trim5)"] + [1e-9])
        code = [sum((1 << bit) for bit in range(6) if table["v(trim%d)" % bit][k] > vdd / 2)
                for k in range(len(time_ms))]
        vout = [v - c for v, c in zip(table["v(vout)"], table["v(vcm)"])]
        upper.plot(time_ms, vout, linewidth=0.6, label=label)
        lower.step(time_ms, code, where="post", label=label)
    upper.set_ylabel("vout - vcm (V)")
    upper.grid(True, alpha=0.3)
    upper.legend(fontsize=8)
    lower.set_ylabel("trim code")
    lower.set_xlabel("time from the supply ramp (ms)")
    lower.grid(True, alpha=0.3)
    save(figure, out)


def recovery(items, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for label, path in pairs(items):
        table = simulate.read_table(path)
        axis.plot([t * 1e3 for t in table["time"]], table["vdev"], linewidth=0.8, label=label)
    axis.set_xlim(0, 1.5)
    axis.set_xlabel("time from the preload (ms)")
    axis.set_ylabel("vout - rest (V)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(figure, out)


def hazard_map(path, out):
    with open(path) as handle:
        summary = json.load(handle)
    points = summary["points"]
    corners = list(summary["parameters"])
    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1] * 1.2))

    # Bias scale, each corner, clamped and unclamped, worst trigger
    rows = []
    for corner in corners:
        for clamped in (1, 0):
            rows.append((corner, clamped))
    for index, (corner, clamped) in enumerate(rows):
        scales = sorted({p["label"]["bias_scale"] for p in points
                         if p["label"]["axis"] == "bias" and p["label"]["corner"] == corner})
        for scale in scales:
            verdicts = [p for p in points if p["label"]["axis"] == "bias" and p["label"]["corner"] == corner
                        and p["label"]["clamped"] == clamped and p["label"]["bias_scale"] == scale]
            worst = max(verdicts, key=lambda p: ["decays", "locked", "stuck"].index(p["verdict"]))
            mark(left, scale, index, worst, 36)
    left.set_xscale("log")
    left.set_yticks(range(len(rows)))
    left.set_yticklabels(["%s, %s" % (corner, "clamped" if clamped else "unclamped") for corner, clamped in rows],
                         fontsize=8)
    left.axvline(1.0, color="tab:blue", linewidth=0.8)
    left.set_xlabel("amplifier bias scale (GBW, slew, output current)")
    left.set_title("worst of three triggers", fontsize=9)
    left.grid(True, alpha=0.3)
    legend_marks(left)

    # Slew rate against output range
    grid = [p for p in points if p["label"]["axis"] == "slew_range"]
    for clamped, offset in ((1, -0.012), (0, 0.012)):
        cells = {}
        for p in grid:
            if p["label"]["clamped"] != clamped:
                continue
            key = (p["label"]["slew_v_us"], p["label"]["range_v"])
            order = ["decays", "locked", "stuck"].index(p["verdict"])
            if key not in cells or order > cells[key][0]:
                cells[key] = (order, p)
        for (slew, half), (_, p) in cells.items():
            mark(right, slew, half + offset, p, 22 if clamped else 10)
    for corner, parameters in summary["parameters"].items():
        slew = min(parameters["SLEW_RISE_V_S"], parameters["SLEW_FALL_V_S"]) / 1e6
        half = min(parameters["V_OUT_HIGH"] - parameters["VCM"], parameters["VCM"] - parameters["V_OUT_LOW"])
        right.scatter(slew, half, marker="*", s=90, color=CORNER_COLOURS.get(corner, "tab:blue"), label=corner)
    right.set_xscale("log")
    right.set_xlabel("slew rate (V/us)")
    right.set_ylabel("output range about vcm (V)")
    right.set_title("bias scale 1, large marks clamped, small unclamped", fontsize=9)
    right.grid(True, alpha=0.3)
    right.legend(fontsize=8)
    save(figure, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["ac", "calibration", "recovery", "hazard-map"])
    parser.add_argument("out")
    parser.add_argument("inputs", nargs="+", help="NAME=FILE pairs, or the map's JSON file")
    args = parser.parse_args()
    if args.kind == "ac":
        ac_response(args.inputs, args.out)
    elif args.kind == "calibration":
        calibration(args.inputs, args.out)
    elif args.kind == "recovery":
        recovery(args.inputs, args.out)
    else:
        hazard_map(args.inputs[0], args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, KeyError, OSError, simulate.SimulationError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
