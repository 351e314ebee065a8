#!/usr/bin/env python3
"""Tables of the hazard record from make hazard's folder (build/hazard)."""

import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hazard_map  # noqa: E402

CORNERS = hazard_map.CORNERS
WAY_NAMES = {"whole": "whole bias", "amplifiers": "amplifiers' bias alone"}
RECOVERY_FIELDS = ["trim_code", "preload1_v", "preload2_v", "settle_ms", "tail_mv"]
# Cells that are drawn and extracted once their layout is in the configuration
CORE_CELLS = {"ota", "clamp", "bias"}
# Length of the recovery bench's transient, which it prints as the settle time when unsettled
RECOVERY_MS = 3.0
AMPLITUDE_SHARE = 0.20
FREQUENCY_SHARE = 0.05


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - %s" % row[0])
        lines += ["     - %s" % cell for cell in row[1:]]
    return "\n".join(lines) + "\n"


def sim_figures(path):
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


# Recovery with and without the clamps

def netlist(text):
    """Which netlists the run simulated, from the last line that signoff sim prints."""
    for line in text.splitlines():
        if line.startswith("Not a sign-off."):
            if "Extracted netlists" in line:
                return "the extracted core"
            match = re.search(r"Schematic of (.*?); runs in", line)
            if not match:
                raise ValueError("cannot tell the netlists from: %s" % line.strip())
            cells = {name.strip() for name in re.split(r",| and \d+ more|\band\b", match.group(1)) if name.strip()}
            if cells & CORE_CELLS:
                return "the schematic"
            if "more" in match.group(1):
                raise ValueError("the run lists only part of its schematics: %s" % line.strip())
            return "the extracted core"
    raise ValueError("no 'Not a sign-off.' line in the output")


def recovery_figures(text):
    for line in text.splitlines():
        match = re.match(r"^recovery tt: (.*)$", line.strip())
        if match:
            found = {}
            for item in match.group(1).split(", "):
                name, _, value = item.partition("=")
                found[name.strip()] = value.strip()
            missing = [name for name in RECOVERY_FIELDS if name not in found]
            if missing:
                raise ValueError("recovery output lacks %s" % ", ".join(missing))
            return found
    raise ValueError("no 'recovery tt:' line in the output")


def recovery(clamped, unclamped, source="the schematic"):
    rows = [("with clamps", "clamps", clamped), ("clamps removed", "clamps removed", unclamped)]
    lines = ["Both runs are the recovery bench at tt on %s: input at signal ground," % source,
             "integrator capacitors preloaded to +vdd/2 and -vdd/2, 3 ms transient.",
             "A settle time of 3 ms means the output was still outside 10 mV of rest at the end.", ""]
    lines.append(rst_table(["netlist"] + RECOVERY_FIELDS,
                           [[label] + [found[name] for name in RECOVERY_FIELDS] for label, _, found in rows]))
    for _, phrase, found in rows:
        stays = float(found["settle_ms"]) >= RECOVERY_MS
        lines.append("With the %s the filter %s." % (
            phrase,
            "stayed in the oscillatory mode to the end of the run" if stays
            else "left the preload and settled within %s ms" % found["settle_ms"]))
    if all(float(found["settle_ms"]) < RECOVERY_MS for _, _, found in rows):
        lines += ["",
                  "Note that at this operating point the mode was not triggered without the clamps either,",
                  "so this record does not show what the clamps prevent. The map of the mode shows where",
                  "the filter would lock and how far the design sits from it."]
    return "\n".join(lines) + "\n"


# The map

def linear_marks(transistors):
    """Points whose 30 mV start grew too, so that their lock is a linear instability."""
    grown = set()
    for point in transistors["small"]:
        if "failed" not in point and point["verdict"] != "decays":
            grown.add((point["way"], point["divider"], point["corner"], point["clamped"]))
    return grown


def first_lock(points, corner, way, clamped):
    """The largest bias scale (smallest divider) at which either trigger ends locked or held."""
    found = [p for p in points if "failed" not in p and p["corner"] == corner and p["way"] == way
             and p["clamped"] == clamped and p["verdict"] != "decays"]
    if not found:
        return None
    divider = min(p["divider"] for p in found)
    at = [p for p in found if p["divider"] == divider]
    return max(at, key=lambda p: (p["verdict"] == "locked", p["trigger"] == "opposite_rails"))


def describe(point, grown=None):
    if "failed" in point:
        return "run failed"
    text = point["verdict"]
    if point["verdict"] == "locked":
        text += ", %.0f mV at %.2f kHz" % (point["v2_amplitude_mv"], point["v2_khz"]) if "v2_khz" in point \
            else ", %.0f mV" % point["v2_amplitude_mv"]
    elif point["verdict"] == "held":
        text += " at %+.0f mV" % point["v2_amplitude_mv"]
    if point.get("bias_off"):
        text += ", bias cell off"
    if grown is not None and point["verdict"] != "decays":
        key = (point["way"], point["divider"], point["corner"], point["clamped"])
        text += ", 30 mV start %s" % ("grows" if key in grown else "decays")
    return text


def transistor_tables(transistors):
    grown = linear_marks(transistors)
    knees = {(k["way"], k["divider"], k["corner"]): k for k in transistors["knees"]}
    points = {(p["way"], p["divider"], p["corner"], p["clamped"], p["trigger"]): p for p in transistors["points"]}
    text = []
    for way in hazard_map.WAYS:
        rows = []
        for corner in CORNERS:
            for divider in sorted({p["divider"] for p in transistors["points"] if p["way"] == way}):
                knee = knees.get((way, divider, corner))
                knee_text = "-" if knee is None or "failed" in knee else "%.3f, %.3f" % (knee["knee_pos_v"],
                                                                                       knee["knee_neg_v"])
                row = ["%s, 1/%g" % (corner, divider), knee_text]
                for clamped in (1, 0):
                    for trigger in hazard_map.TRIGGERS:
                        point = points.get((way, divider, corner, clamped, trigger))
                        row.append("-" if point is None else describe(point, grown))
                left = [points.get((way, divider, corner, clamped, "opposite_rails")) for clamped in (1, 0)]
                row.append(", ".join("%.0f/%.0f/%.0f" % (p["sink1_left_pct"], p["sink2_left_pct"], p["sink3_left_pct"])
                                     if p and "failed" not in p else "-" for p in left))
                rows.append(row)
        text.append("Transistor map, %s\n" % WAY_NAMES[way])
        text.append(rst_table(["corner, bias", "knee +, - (V)", "clamped, rails", "clamped, burst",
                               "unclamped, rails", "unclamped, burst", "sink left at the peak, rails (%)"], rows))
    return "\n".join(text)


def margins(transistors, model):
    grown = linear_marks(transistors)
    rows = []
    for corner in CORNERS:
        for way in hazard_map.WAYS:
            row = ["%s, %s" % (corner, WAY_NAMES[way])]
            for clamped in (1, 0):
                lock = first_lock(transistors["points"], corner, way, clamped)
                if lock is None:
                    grid = max(p["divider"] for p in transistors["points"] if p["way"] == way)
                    row.append("none down to 1/%g, margin above %g" % (grid, grid))
                else:
                    row.append("1/%g (%s), margin %g" % (lock["divider"], describe(lock, grown), lock["divider"]))
                if model is not None:
                    found = first_lock(model["points"], corner, way, clamped)
                    row.append("none" if found is None else "1/%g (%s)" % (found["divider"], describe(found)))
            rows.append(row)
    header = ["corner, bias divided", "clamped, transistors"] + (["clamped, model"] if model else []) + \
        ["unclamped, transistors"] + (["unclamped, model"] if model else [])
    return "First lock going down in bias, either trigger\n\n" + rst_table(header, rows)


def agreement(transistors, model):
    """The model's map against the transistors': the first locking scale within one step of the
    grid, and at every transistor lock the model's amplitude within 20 % and frequency within 5 %."""
    grid = sorted({p["divider"] for p in transistors["points"]})
    found = {(p["way"], p["divider"], p["corner"], p["clamped"], p["trigger"]): p for p in model["points"]}
    rows, misses = [], 0
    for corner in CORNERS:
        for way in hazard_map.WAYS:
            for clamped in (1, 0):
                lock = first_lock(transistors["points"], corner, way, clamped)
                theirs = first_lock(model["points"], corner, way, clamped)
                steps = [grid.index(p["divider"]) if p else len(grid) for p in (lock, theirs)]
                ok = abs(steps[0] - steps[1]) <= 1
                misses += not ok
                rows.append(["%s, %s, %s" % (corner, WAY_NAMES[way], "clamped" if clamped else "unclamped"),
                             "1/%g" % lock["divider"] if lock else "none",
                             "1/%g" % theirs["divider"] if theirs else "none",
                             "met" if ok else "missed"])
    text = "First locking scale, model against transistors\n\n" + rst_table(
        ["corner, bias divided, clamps", "transistors", "model", "within one step"], rows)
    rows = []
    for point in transistors["points"]:
        if "failed" in point or point["verdict"] != "locked":
            continue
        key = (point["way"], point["divider"], point["corner"], point["clamped"], point["trigger"])
        theirs = found.get(key)
        cells = ["%s, %s 1/%g, %s, %s" % (point["corner"], WAY_NAMES[point["way"]], point["divider"],
                                          "clamped" if point["clamped"] else "unclamped", point["trigger"]),
                 "%.0f mV, %.2f kHz" % (point["v2_amplitude_mv"], point["v2_khz"])]
        if theirs is None or theirs["verdict"] != "locked" or "v2_khz" not in theirs:
            cells += [describe(theirs) if theirs else "not run", "-", "-", "missed"]
            misses += 1
        else:
            amplitude = theirs["v2_amplitude_mv"] / point["v2_amplitude_mv"] - 1
            frequency = theirs["v2_khz"] / point["v2_khz"] - 1
            ok = abs(amplitude) <= AMPLITUDE_SHARE and abs(frequency) <= FREQUENCY_SHARE
            misses += not ok
            cells += ["%.0f mV, %.2f kHz" % (theirs["v2_amplitude_mv"], theirs["v2_khz"]),
                      "%+.0f" % (100 * amplitude), "%+.1f" % (100 * frequency), "met" if ok else "missed"]
        rows.append(cells)
    text += "\nEvery transistor lock against the model at the same point\n\n" + rst_table(
        ["point", "transistors", "model", "amplitude (%)", "frequency (%)", "within 20 % and 5 %"], rows)
    return text, misses


# Model records and transistor runs

def model_records(records):
    rows = []
    for record in records["calibrations"]:
        rows.append([record["corner"], "with clamps" if record["clamped"] else "without clamps",
                     record.get("trim_code"), record.get("cal_done_ms"), record.get("settle_ms"),
                     "%.3f" % record["f0_khz"] if "f0_khz" in record else "-",
                     "%.2f" % record["q"] if "q" in record else "-", record.get("cal_err"),
                     "; ".join(record["failures"]) or "none"])
    text = "Model calibrations\n\n" + rst_table(
        ["corner", "clamps", "code", "cal_done (ms)", "settled (ms)", "f0 (kHz)", "Q", "cal_err", "failures"], rows)
    rows = []
    for loop in records["undamped"]:
        early, late = hazard_map.early_and_late([tuple(cycle) for cycle in loop["cycles"]])
        rows.append([loop["corner"], "with clamps" if loop["clamped"] else "without clamps", loop["code"],
                     "%.3f at %.0f mV" % (early[0] / 1e3, early[1] * 1e3) if early else "-",
                     "%.3f at %.0f mV" % (late[0] / 1e3, late[1] * 1e3),
                     "%+.2f" % (100 * (late[0] - early[0]) / early[0]) if early else "-"])
    return text + "\nModel undamped loop\n\n" + rst_table(
        ["corner", "clamps", "code", "early (kHz)", "late (kHz)", "change (%)"], rows)


def transistor_runs(folder):
    lines = []
    for name in ("undamped_clamped.txt", "undamped_unclamped.txt", "calibration.txt"):
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            lines.append("%s: missing" % name)
            continue
        found = sim_figures(path)
        if not found:
            lines.append("%s: no figures" % name)
        for key, values in found.items():
            lines.append("%s %s: %s" % (name, key, ", ".join("%s=%s" % item for item in values.items())))
    return "Transistor runs\n\n" + "\n".join("- " + line for line in lines) + "\n"


def load(path):
    with open(path) as handle:
        return json.load(handle)


def main(folder):
    transistors = load(os.path.join(folder, "transistors.json"))
    model = load(os.path.join(folder, "map.json")) if os.path.exists(os.path.join(folder, "map.json")) else None
    sections = [margins(transistors, model), transistor_tables(transistors)]
    misses = 0
    if model is not None:
        text, misses = agreement(transistors, model)
        sections.append(text)
    records = os.path.join(folder, "records.json")
    if os.path.exists(records):
        sections.append(model_records(load(records)))
    clamped, unclamped = (os.path.join(folder, name) for name in ("clamped.txt", "unclamped.txt"))
    if os.path.exists(clamped) and os.path.exists(unclamped):
        with open(clamped) as handle:
            text = handle.read()
        found, source = recovery_figures(text), netlist(text)
        with open(unclamped) as handle:
            text = handle.read()
        if netlist(text) != source:
            raise ValueError("the two recovery runs simulated different netlists")
        sections.append("Recovery with and without the clamps\n\n" + recovery(found, recovery_figures(text), source))
    sections.append(transistor_runs(folder))
    failed = [p for p in transistors["points"] + transistors["small"] + transistors["knees"] if "failed" in p]
    sections.append("Failed transistor runs: %s\n" % (
        "none" if not failed else "; ".join("%s: %s" % (p.get("corner"), p["failed"]) for p in failed)))
    if model is not None:
        sections.append("Model against transistors: %d misses\n" % misses)
    sys.stdout.write("\n".join(sections))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/hazard"))
    except (ValueError, KeyError, OSError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
