"""Leakage of the calibration logic from the kit's Liberty, for the supply current of the filter."""

import os
import re
import shutil
import subprocess

import flow

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "biquad_cal"
LIBERTY_DIR = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")
FAMILY = {"tt": "typ", "ss": "slow", "ff": "fast"}
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
# A Liberty more than this far from the corner's temperature gets a warning
TEMPERATURE_SPAN_C = 10


class LeakageError(Exception):
    pass


def liberty_for(process, vdd, folder=LIBERTY_DIR):
    """The kit's Liberty of the corner's process whose supply lies nearest vdd."""
    family = FAMILY.get(process)
    if family is None:
        raise LeakageError("the kit has no standard-cell Liberty for process %s" % process)
    if not os.path.isdir(folder):
        raise LeakageError("no Liberty folder %s" % folder)
    pattern = re.compile(r"^sg13g2_stdcell_%s_(\d+)p(\d+)V_(m?\d+)C\.lib$" % family)
    found = []
    for name in sorted(os.listdir(folder)):
        match = pattern.match(name)
        if match:
            supply = float("%s.%s" % (match.group(1), match.group(2)))
            found.append((abs(supply - vdd), name))
    if not found:
        raise LeakageError("no %s Liberty in %s" % (family, folder))
    return os.path.join(folder, min(found)[1])


def liberty_conditions(path):
    """Supply and temperature at which a Liberty file was characterised."""
    try:
        with open(path) as handle:
            head = handle.read(20000)
    except OSError as error:
        raise LeakageError("cannot read %s: %s" % (path, error))
    values = []
    for name in ("nom_voltage", "nom_temperature"):
        match = re.search(r"^\s*%s\s*:\s*(%s)\s*;" % (name, NUMBER), head, re.MULTILINE)
        if not match:
            raise LeakageError("%s gives no %s" % (path, name))
        values.append(float(match.group(1)))
    return values[0], values[1]


def run(command, folder, log_name, env=None):
    log_path = os.path.join(folder, log_name)
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=env)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        raise LeakageError("%s exited with %d, see %s" % (command[0], result.returncode, log_path))
    # OpenROAD reports some errors and still exits with 0
    errors = [line for line in text.splitlines() if line.startswith(("Error", "[ERROR"))]
    if errors:
        raise LeakageError("%s: %s, see %s" % (command[0], errors[0], log_path))
    return text


def clock_tree_netlist(folder):
    """The logic through the flow's synthesis, placement and clock tree, as a Verilog netlist.

    Routing adds no cells to this design, so the cells here are those of the routed logic."""
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES="1")
    flow_home = env.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise LeakageError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    work = os.path.join(folder, "orfs")
    if os.path.exists(work):
        shutil.rmtree(work)
    make = ["make", "-f", os.path.join(flow_home, "Makefile"), "DESIGN_CONFIG=%s" % flow.CONFIG,
            "WORK_HOME=%s" % work, "NUM_CORES=1"]
    run(make + ["cts"], folder, "orfs.log", env)
    try:
        results = flow.flow_variables(make, ["RESULTS_DIR"], env)["RESULTS_DIR"]
    except flow.FlowError as error:
        raise LeakageError(str(error))
    database = os.path.join(results, "4_cts.odb")
    if not os.path.isfile(database):
        raise LeakageError("the flow left no %s" % database)
    netlist = os.path.join(folder, "logic_cts.v")
    with open(os.path.join(folder, "netlist.tcl"), "w") as handle:
        handle.write("read_db %s\nwrite_verilog %s\n" % (database, netlist))
    run(["openroad", "-no_init", "-no_splash", "-exit", "netlist.tcl"], folder, "netlist.log", env)
    if not os.path.isfile(netlist):
        raise LeakageError("OpenROAD wrote no %s" % netlist)
    return netlist


def leakage_watts(report):
    """Total leakage power from the text of OpenSTA's report_power."""
    lines = [line.split() for line in report.splitlines()]
    header = [fields for fields in lines if fields[:1] == ["Group"]]
    totals = [fields for fields in lines if fields[:1] == ["Total"]]
    if len(header) != 1 or "Leakage" not in header[0]:
        raise LeakageError("the power report has no single header with a Leakage column")
    if len(totals) != 1:
        raise LeakageError("the power report has %d Total lines, expected one" % len(totals))
    column = header[0].index("Leakage")
    try:
        value = float(totals[0][column])
    except (IndexError, ValueError):
        raise LeakageError("the power report's Total line has no leakage figure: %s" % " ".join(totals[0]))
    if not value > 0:
        raise LeakageError("the power report gives a leakage of %g W" % value)
    return value


def cell_counts(report):
    """Instances, and instances with no Liberty cell, as the power script prints them."""
    counts = []
    for name in ("instances", "without_liberty"):
        found = re.findall(r"^%s = (\d+)$" % name, report, re.MULTILINE)
        if len(found) != 1:
            raise LeakageError("the power report prints %d lines '%s = N', expected one" % (len(found), name))
        counts.append(int(found[0]))
    return counts[0], counts[1]


def power_report(folder, netlist, liberty):
    """OpenSTA's power report of a netlist at one Liberty, checked for unlinked cells."""
    if shutil.which("sta") is None:
        raise LeakageError("sta is not installed")
    script = """read_liberty {liberty}
read_verilog {netlist}
link_design {top}
set missing 0
foreach cell [get_cells *] {{
  if {{[llength [get_lib_cells -quiet */[get_property $cell ref_name]]] == 0}} {{ incr missing }}
}}
puts "instances = [llength [get_cells *]]"
puts "without_liberty = $missing"
report_power -digits 6
""".format(liberty=liberty, netlist=os.path.abspath(netlist), top=TOP)
    with open(os.path.join(folder, "power.tcl"), "w") as handle:
        handle.write(script)
    report = run(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], folder, "power.log")
    instances, missing = cell_counts(report)
    # A cell missing from the Liberty is a black box, which leaks nothing
    if instances == 0 or missing:
        raise LeakageError("%d of %d instances have no Liberty cell" % (missing, instances))
    return report, instances


def corner_note(process, vdd, temperature, liberty):
    supply, liberty_temperature = liberty_conditions(liberty)
    text = "logic_leakage_ua is an estimate from the Liberty %s (%g V, %g C) for %s at %g V and %g C" % (
        os.path.basename(liberty), supply, liberty_temperature, process, vdd, temperature)
    if liberty_temperature > temperature + TEMPERATURE_SPAN_C:
        text += ", which is hotter, so it overstates the leakage"
    elif liberty_temperature < temperature - TEMPERATURE_SPAN_C:
        text += ", which is colder, so it understates the leakage"
    return text


def corner_leakage(folder):
    """Leakage current of the logic in amperes at the corner that signoff names, with a note."""
    try:
        process = os.environ["SIGNOFF_PROCESS"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise LeakageError("the corner is not given: %s" % error)
    liberty = liberty_for(process, vdd)
    supply, _ = liberty_conditions(liberty)
    os.makedirs(folder, exist_ok=True)
    report, instances = power_report(folder, clock_tree_netlist(folder), liberty)
    note = "%s, over the %d cells of the logic after its clock tree" % (
        corner_note(process, vdd, temperature, liberty), instances)
    return leakage_watts(report) / supply, note
