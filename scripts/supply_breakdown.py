#!/usr/bin/env python3
"""Idle supply current of the filter split by branch, from the cells of one calibration run."""

import collections
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STANDARD_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
BLOCKS = ["ota", "clamp", "bias", "trim_array", "comparator"]

# Supply ramp, then the idle window at the end of the run
RAMP = 20e-6
STOP = 1.5e-3
WINDOW = 0.3e-3


def sensed_cells(text):
    """The run's cells with a 0 V source between each rail and every device terminal on it.

    Each source is named after its device and rail, so the deck reads every branch
    at both ends. Bulk terminals stay on the rails, so junction leakage falls in the
    remainder."""
    lines = []
    senses = {}
    block = None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"]:
            block = fields[1]
        elif fields[:1] == [".ends"]:
            block = None
        elif block in BLOCKS and fields and fields[0][0] in "xX":
            name = fields[0].lower()
            model = next((field for field in fields[1:] if re.match(r"sg13_lv_[np]mos|rhigh", field)), None)
            if model:
                count = 4 if "mos" in model else 2
                terminals = [0, 2] if "mos" in model else [0, 1]
                nodes = fields[1:1 + count]
                for rail in ("vdd", "vss"):
                    if any(nodes[index] == rail for index in terminals):
                        gate = nodes[1] if "mos" in model else ""
                        other = [nodes[index] for index in terminals if nodes[index] != rail]
                        senses.setdefault(block, []).append((name, rail, model, gate, other[0] if other else rail))
                        for index in terminals:
                            if nodes[index] == rail:
                                nodes[index] = "%s_%s" % (rail, name)
                        lines.append("vs_%s_%s %s %s_%s 0" % (rail, name, rail, rail, name))
                line = " ".join([fields[0]] + nodes + fields[1 + count:])
        lines.append(line)
    return "\n".join(lines) + "\n", senses


def flat_core(text):
    """biquad_core as top-level lines, each kit cell on its own supply source."""
    body = []
    cells = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] in ([".subckt"], [".ends"]):
            continue
        if fields and fields[-1].startswith("sg13g2_"):
            name = fields[0].lower()
            fields = [("vdd_%s" % name if field == "vdd" else field) for field in fields]
            body.append("vk_%s vdd vdd_%s 0" % (name, name))
            cells.append(name)
            line = " ".join(fields)
        body.append(line)
    return "\n".join(body) + "\n", cells


def deck(header, cells_file, core, code, vdd):
    levels = {"in_on": vdd, "q_on": vdd, "neg_on": 0, "cmp_en": 0, "kick": vdd}
    sources = ["vt%d t%d 0 pwl(0 0 %g %g)" % (bit, bit, RAMP, vdd if code >> bit & 1 else 0) for bit in range(6)]
    sources += ["v%s %s 0 pwl(0 0 %g %g)" % (name, name, RAMP, level) for name, level in levels.items()]
    # Kit cells of the top level, at their idle inputs
    inputs = [("in_clk", 0), ("in_rst", vdd)]
    for prefix in ("out", "pin"):
        inputs += [("%s_t%d" % (prefix, bit), vdd if code >> bit & 1 else 0) for bit in range(6)]
    inputs += [("out_in", vdd), ("out_q", vdd), ("out_neg", 0), ("out_cmp", 0), ("out_kick", vdd),
               ("pin_done", vdd), ("pin_err", 0)]
    top = ["vk_top vdd vdd_top 0"]
    for name, level in inputs:
        top.append("vp_%s p_%s 0 pwl(0 0 %g %g)" % (name, name, RAMP, level))
        top.append("x%s o_%s p_%s vdd_top vss sg13g2_buf_1" % (name, name, name))
    return """Idle supply current of the filter by branch
.include {header}
.include {stdcells}
.include {cells}
.options reltol=1e-3 method=gear rshunt=1e12
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0
{sources}
ebuf vsrc 0 vcm 0 1
rsrc vsrc vin 10k
cload vout 0 2p
{core}
{top}
.control
tran 1u {stop} 0 1u
set wr_vecnames
set wr_singlescale
linearize
wrdata breakdown.txt all
.endc
.end
""".format(header=header, stdcells=STANDARD_CELLS, cells=cells_file, ramp=RAMP, vdd=vdd, stop=STOP,
           sources="\n".join(sources), core=core, top="\n".join(top))


def main():
    if len(sys.argv) != 4:
        print("usage: supply_breakdown.py RUN_FOLDER OUT_FOLDER CODE (RUN_FOLDER holds a calibration run's "
              "header.spice and cells.spice; SPICEINIT may name the .spiceinit)", file=sys.stderr)
        return 2
    run_folder, out, code = sys.argv[1], sys.argv[2], int(sys.argv[3])
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(run_folder, "header.spice")) as handle:
        header = handle.read()
    vdd = float(re.search(r"\.param vdd=([0-9.]+)", header).group(1))
    with open(os.path.join(run_folder, "cells.spice")) as handle:
        cells, senses = sensed_cells(handle.read())
    with open(os.path.join(out, "cells_sensed.spice"), "w") as handle:
        handle.write(cells)
    with open(os.path.join(ROOT, "cells/biquad_core.spice")) as handle:
        core, kit = flat_core(handle.read())
    with open(os.path.join(out, "breakdown.sp"), "w") as handle:
        handle.write(deck(os.path.abspath(os.path.join(run_folder, "header.spice")), "cells_sensed.spice",
                          core, code, vdd))
    # A signoff run keeps its .spiceinit (kit models, one thread) three levels above the corner's folder
    spiceinit = os.environ.get("SPICEINIT", os.path.join(run_folder, "..", "..", "..", "spice", ".spiceinit"))
    with open(spiceinit) as source, open(os.path.join(out, ".spiceinit"), "w") as handle:
        handle.write(source.read())
    with open(os.path.join(out, "breakdown.log"), "w") as log:
        subprocess.run(["ngspice", "-b", "breakdown.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT, check=True)

    with open(os.path.join(out, "breakdown.txt")) as handle:
        names = handle.readline().split()
        rows = [[float(value) for value in line.split()] for line in handle if line.strip()]
    time = names.index("time")
    start = rows[-1][time] - WINDOW
    window = [row for row in rows if row[time] >= start]

    def mean(vector):
        column = names.index(vector)
        return sum(row[column] for row in window) / len(window)

    total = -mean("vdd#branch")
    groups = collections.OrderedDict()
    instances = {"ota": ["xota1", "xota2", "xota3"], "clamp": ["xclamp1", "xclamp2"], "bias": ["xbias"],
                 "trim_array": ["xtrim1", "xtrim2"], "comparator": ["xcmp"]}
    for block, devices in senses.items():
        for instance in instances[block]:
            for name, rail, model, gate, other in devices:
                current = mean("v.%s.vs_%s_%s#branch" % (instance, rail, name))
                key = (instance, rail, model, gate, other)
                groups[key] = groups.get(key, 0.0) + (current if rail == "vdd" else -current)
    kit_total = 0.0
    for name in kit + ["top"]:
        kit_total += mean("vk_%s#branch" % name)
    print("total_ua = %.4f" % (total * 1e6))
    for (instance, rail, model, gate, other), current in groups.items():
        print("%-8s %s %-13s gate %-16s to %-16s %9.4f uA" % (instance, rail, model, gate, other, current * 1e6))
    print("kit cells (%d in the core, 21 at the top) %.5f uA" % (len(kit), kit_total * 1e6))
    sensed = sum(current for key, current in groups.items() if key[1] == "vdd") + kit_total
    print("remainder %.5f uA" % ((total - sensed) * 1e6))
    return 0


if __name__ == "__main__":
    sys.exit(main())
