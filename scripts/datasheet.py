#!/usr/bin/env python3
"""Writes doc/datasheet.md and its curves from the recorded runs named on the command line."""

import argparse
import csv
import json
import os
import statistics
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "slow_cold", "fast_hot"]
# Rows that the model's long records measure, and the record field of each
MODELLED = {"f0_after_calibration": "f0_khz", "q": "q", "calibration_time": "settle_ms"}


class DatasheetError(Exception):
    pass


def read_values(folder):
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.exists(path):
        raise DatasheetError("no %s" % path)
    values = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            try:
                value = float(row["value"])
            except ValueError:
                raise DatasheetError("%s: %s at %s is not a number" % (path, row["row"], row["where"]))
            values.setdefault(row["row"], []).append((row["where"], value))
    return values


def read_log(path, specs):
    """Rows from the 'BENCH CORNER: name=value, ...' lines that signoff sim prints, for a run
    whose values.csv is empty because another of its corners failed."""
    figures = {}
    for spec in specs:
        bench, _, name = spec["figure"].partition(".")
        figures.setdefault((bench, name), []).append(spec)
    values = {}
    with open(path) as handle:
        for line in handle:
            head, sep, body = line.strip().partition(": ")
            words = head.split()
            if not sep or len(words) < 2 or "=" not in body:
                continue
            bench, where = words[0], " ".join(words[1:])
            for item in body.split(", "):
                name, _, value = item.partition("=")
                for spec in figures.get((bench, name), []):
                    # A mismatch run prints its least and greatest value as a..b(sigma s)
                    if ".." in value:
                        ends = value.split("(")[0].split("..")
                        pairs = [(where + " range", end) for end in ends]
                    else:
                        pairs = [(where, value)]
                    for place, number in pairs:
                        try:
                            values.setdefault(spec["name"], []).append((place, float(number)))
                        except ValueError:
                            continue
    return values


def spread(pairs):
    """Least, typical (tt, or the mean of the tt samples) and greatest value."""
    if not pairs:
        return None
    typical = [value for where, value in pairs
               if where.split()[0] == "tt" and not where.endswith(" range")]
    return (min(value for _, value in pairs), statistics.mean(typical) if typical else None,
            max(value for _, value in pairs))


def cell(triple):
    if triple is None:
        return "not run"
    return " / ".join("%.4g" % value if value is not None else "-" for value in triple)


def limit(spec):
    unit = (" " + spec["unit"]) if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return "%g to %g%s" % (spec["min"], spec["max"], unit)
    if "min" in spec:
        return "at least %g%s" % (spec["min"], unit)
    return "at most %g%s" % (spec["max"], unit)


def model_spread(records, row):
    field = MODELLED.get(row)
    if not field or records is None:
        return None
    pairs = [(record["corner"], record[field]) for record in records["calibrations"]
             if record["clamped"] and field in record]
    return spread(pairs)


def named(spec, pairs):
    """The values at the corners that the row names. A row with samples takes the mismatch
    samples at tt, and a row without takes none of them."""
    def sampled(where):
        return "sample" in where or "mismatch" in where
    if spec.get("samples"):
        return [(where, value) for where, value in pairs if where.split()[0] == "tt" and sampled(where)]
    kept = [(where, value) for where, value in pairs if not sampled(where)]
    if spec.get("corners"):
        kept = [(where, value) for where, value in kept if where.split()[0] in spec["corners"]]
    return kept


def table(specs, sources, records):
    lines = ["| row | limit | model | schematic | extracted |", "|---|---|---|---|---|"]
    for spec in specs:
        name = spec["name"]
        label = name.replace("_", " ")
        if spec.get("stretch"):
            label += " (stretch)"
        extracted = spread(named(spec, sources["extracted"].get(name, [])))
        schematic = spread(named(spec, sources["schematic"].get(name, []))) if sources["schematic"] is not None else None
        if name.startswith(("logic", "flow", "model")):
            schematic = "n/a"
        lines.append("| %s | %s | %s | %s | %s |" % (
            label, limit(spec), cell(model_spread(records, name)),
            schematic if isinstance(schematic, str) else cell(schematic), cell(extracted)))
    return lines


def plot(kind, out, inputs):
    command = [sys.executable, os.path.join(ROOT, "scripts", "plots.py"), kind, out] + inputs
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError("plot %s failed: %s" % (out, result.stderr.strip()))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--extracted", required=True, help="signoff run folder of the filter, build/signoff/biquad")
    parser.add_argument("--core", required=True, help="signoff run folder of the core, build/signoff/core")
    parser.add_argument("--schematic", required=True, nargs="+",
                        help="signoff sim --schematic folders of the filter, or the printed output of one; "
                             "a later one's rows replace an earlier one's at the corners it ran")
    parser.add_argument("--hazard", required=True, help="make hazard's folder, build/hazard")
    parser.add_argument("--runs", required=True, help="JSON file naming each run: extracted, schematic, hazard")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args()

    with open(args.runs) as handle:
        runs = json.load(handle)
    for key in ("extracted", "schematic", "hazard"):
        if key not in runs:
            raise DatasheetError("%s does not name the %s run" % (args.runs, key))
    with open(os.path.join(ROOT, "signoff", "biquad.limits.toml"), "rb") as handle:
        filter_specs = tomllib.load(handle)["spec"]
    with open(os.path.join(ROOT, "signoff", "core.limits.toml"), "rb") as handle:
        core_specs = tomllib.load(handle)["spec"]
    with open(os.path.join(args.hazard, "records.json")) as handle:
        records = json.load(handle)
    schematic = {}
    for folder in args.schematic:
        found = read_log(folder, filter_specs) if os.path.isfile(folder) else read_values(folder)
        for row, pairs in found.items():
            kept = [(where, value) for where, value in schematic.get(row, [])
                    if where.split()[0] not in {place.split()[0] for place, _ in pairs}]
            schematic[row] = kept + pairs
    sources = {"extracted": read_values(args.extracted), "schematic": schematic}
    core = read_values(args.core)

    images = os.path.join(args.out, "images")
    plot("ac", os.path.join(images, "ac_response.png"),
         ["%s=%s" % (corner, os.path.join(args.extracted, "spec", "calibration", corner, "calibration_ac.txt"))
          for corner in CORNERS])
    plot("calibration", os.path.join(images, "calibration.png"),
         ["with clamps=%s" % os.path.join(args.extracted, "spec", "calibration", "tt", "calibration_tran.txt"),
          "clamps removed=%s" % os.path.join(args.hazard, "calibration", "run", "spec", "calibration", "tt",
                                             "calibration_tran.txt")])
    plot("recovery", os.path.join(images, "recovery.png"),
         ["with clamps=%s" % os.path.join(args.hazard, "recovery_clamped", "spec", "recovery", "tt", "recovery.txt"),
          "clamps removed=%s" % os.path.join(args.hazard, "recovery_unclamped", "spec", "recovery", "tt",
                                             "recovery.txt")])
    plot("hazard-map", os.path.join(images, "hazard_map.png"),
         [os.path.join(args.hazard, "map.json"), os.path.join(args.hazard, "transistors.json")])

    with open(os.path.join(ROOT, "doc", "datasheet.in.md")) as handle:
        template = handle.read()
    text = template.format(
        filter_table="\n".join(table(filter_specs, sources, records)),
        core_table="\n".join(table(core_specs, {"extracted": core, "schematic": None}, None)),
        extracted_run=runs["extracted"], schematic_run=runs["schematic"], hazard_run=runs["hazard"])
    with open(os.path.join(args.out, "datasheet.md"), "w") as handle:
        handle.write(text)
    print("datasheet: %s" % os.path.join(args.out, "datasheet.md"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, OSError, KeyError, ValueError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
