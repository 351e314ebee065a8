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

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hazard_record  # noqa: E402

SIZE = (6.0, 3.6)
DPI = 110
CORNER_COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
VERDICT_MARKS = {"decays": ("o", "tab:gray"), "locked": ("s", "tab:red"), "held": ("x", "black")}


def mark(axis, x, y, point, size):
    """Filled for the nonlinear mode, hollow where a 30 mV start grew too (linear instability)."""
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
                          label="locked, 30 mV start grows too"),
               plt.Line2D([], [], linestyle="", marker="x", color="black", label="held off rest")]
    axis.legend(handles=handles, fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=2)


def save(figure, path, dpi=DPI):
    figure.tight_layout()
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    figure.savefig(path, dpi=dpi)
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


ORDER = ["decays", "locked", "held"]


def worst(points):
    """The worst verdict of the triggers at one point of the map."""
    return max(points, key=lambda p: ORDER.index(p["verdict"]))


def hazard_map(model_path, transistor_path, out):
    with open(model_path) as handle:
        model = json.load(handle)["points"]
    with open(transistor_path) as handle:
        transistors = json.load(handle)
    grown = hazard_record.linear_marks(transistors)
    for point in transistors["points"]:
        if (point["way"], point["divider"], point["corner"], point["clamped"]) in grown:
            point["linear"] = "unstable"
    for point in model:
        if point.get("small_preload", "decays") != "decays":
            point["linear"] = "unstable"

    corners = ["tt", "slow_cold", "fast_hot"]
    rows = [(corner, clamped) for corner in corners for clamped in (1, 0)]
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1] * 1.25), sharey=True)
    for axis, way, title in zip(axes, ["whole", "amplifiers"],
                                ["whole bias, constant-gm resistor longer", "amplifiers' bias alone, vbn diode wider"]):
        for index, (corner, clamped) in enumerate(rows):
            for source, points, offset, size in (("model", model, 0.17, 70), ("transistors", transistors["points"],
                                                                              -0.17, 30)):
                chosen = [p for p in points if "failed" not in p and p["way"] == way and p["corner"] == corner
                          and p["clamped"] == clamped]
                for divider in sorted({p["divider"] for p in chosen}):
                    mark(axis, 1.0 / divider, index + offset, worst([p for p in chosen if p["divider"] == divider]),
                         size)
        axis.set_xscale("log")
        axis.set_yticks(range(len(rows)))
        axis.set_yticklabels(["%s, %s" % (corner, "clamped" if clamped else "unclamped") for corner, clamped in rows],
                             fontsize=8)
        axis.set_xticks([1 / d for d in (12, 8, 6, 4, 3, 2, 1)])
        axis.set_xticklabels(["1/12", "1/8", "1/6", "1/4", "1/3", "1/2", "1"], fontsize=8)
        axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axis.set_xlabel("bias scale")
        axis.set_title(title, fontsize=9)
        axis.grid(True, alpha=0.3)
    # The axes share y, so one inversion turns both
    axes[0].invert_yaxis()
    legend_marks(axes[0])
    figure.text(0.5, 0.01, "upper mark of each row: transistors; lower, larger mark: model", ha="center", fontsize=8)
    save(figure, out)


def first_locks(path, corners=("tt", "slow_cold")):
    """The lock tables of the first lock going down in whole bias, clamped, at each corner."""
    with open(path) as handle:
        points = json.load(handle)["points"]
    cases = []
    for corner in corners:
        locked = [p for p in points if "failed" not in p and p["way"] == "whole" and p["clamped"] == 1
                  and p["corner"] == corner and p["verdict"] == "locked"]
        if not locked:
            raise ValueError("no clamped lock at %s in %s" % (corner, path))
        divider = min(p["divider"] for p in locked)
        point = max((p for p in locked if p["divider"] == divider), key=lambda p: p["trigger"] == "opposite_rails")
        cases.append(("%s, whole bias 1/%g, clamped, %s" % (corner, divider, point["trigger"].replace("_", " ")),
                      point["table"]))
    return cases


def hazard_cycle(path, out):
    """One period of v2 at a lock: the outputs, each amplifier's first-stage output and Miller node,
    its source legs' current against its sink, and the clamps."""
    cases = first_locks(path)
    figure, axes = plt.subplots(3, len(cases), figsize=(SIZE[0] * 1.5, SIZE[1] * 2.0), sharex="col", squeeze=False)
    colours = ["tab:blue", "tab:orange", "tab:green"]
    names = ["integrator 1 (vout)", "integrator 2 (v2)", "inverter (v3)"]
    for column, (label, path) in enumerate(cases):
        table = simulate.read_table(path)
        time, vcm = table["time"], table["v(vcm)"]
        deviation = [v - c for v, c in zip(table["v2"], vcm)]
        rises = [k for k in range(1, len(time)) if deviation[k - 1] < 0 <= deviation[k]]
        if len(rises) < 2:
            raise ValueError("%s holds no whole period of v2" % path)
        first, last = rises[-2], rises[-1] + 1
        span = range(first, last)
        us = [(time[k] - time[first]) * 1e6 for k in span]
        top, middle, bottom = axes[0][column], axes[1][column], axes[2][column]
        for index in range(3):
            output = table["v%d" % (index + 1)]
            top.plot(us, [output[k] - vcm[k] for k in span], color=colours[index], label=names[index])
            middle.plot(us, [table["y%d" % (index + 1)][k] for k in span], color=colours[index])
            middle.plot(us, [table["z%d" % (index + 1)][k] for k in span], color=colours[index], linestyle=":")
            bottom.plot(us, [1e6 * table["source%d" % (index + 1)][k] for k in span], color=colours[index])
            bottom.plot(us, [1e6 * table["sink%d" % (index + 1)][k] for k in span], color=colours[index],
                        linestyle="--")
        for index, style in ((1, "-"), (2, "--")):
            top.plot(us, [table["v%d" % index][k] - table["n%d" % index][k] for k in span], color="black",
                     linestyle=style, linewidth=0.6, label="across C%d" % index)
        top.set_title(label, fontsize=9)
        top.set_ylabel("about vcm (V)")
        middle.set_ylabel("first stage y, Miller z (V)")
        bottom.set_ylabel("source legs, sink (uA)")
        bottom.set_xlabel("time in the period (us)")
        for axis in (top, middle, bottom):
            axis.grid(True, alpha=0.3)
        clamp = max(abs(c) for k in span for c in (table["clamp1"][k], table["clamp2"][k]))
        bottom.text(0.02, 0.92, "largest clamp current %.1f nA" % (1e9 * clamp), transform=bottom.transAxes,
                    fontsize=7, va="top")
        if column == 0:
            top.legend(fontsize=6, loc="lower left", ncol=2)
    save(figure, out, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["ac", "calibration", "recovery", "hazard-map", "hazard-cycle"])
    parser.add_argument("out")
    parser.add_argument("inputs", nargs="+", help="NAME=FILE pairs, or the model's and the transistors' map files")
    args = parser.parse_args()
    if args.kind == "ac":
        ac_response(args.inputs, args.out)
    elif args.kind == "calibration":
        calibration(args.inputs, args.out)
    elif args.kind == "recovery":
        recovery(args.inputs, args.out)
    elif args.kind == "hazard-cycle":
        hazard_cycle(args.inputs[0], args.out)
    else:
        if len(args.inputs) != 2:
            raise ValueError("the map's plot takes the model's and the transistors' map files")
        hazard_map(args.inputs[0], args.inputs[1], args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, KeyError, OSError, simulate.SimulationError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
