"""Running ngspice in batch mode and reading what it writes."""

import os
import re
import subprocess

STANDARD_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(Exception):
    pass


def signoff_environment():
    """The files and corner that signoff hands a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: %s unset" % ", ".join(missing))
    env = {name: os.environ[name] for name in names}
    env["SIGNOFF_TEMP"] = os.environ.get("SIGNOFF_TEMP", "27")
    return env


def check_log(text):
    """Raise on the lines with which ngspice reports a failed run."""
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered:
            raise SimulationError(line.strip())
        if lowered.startswith("warning") and "failed" in lowered:
            raise SimulationError(line.strip())


def without_recovered_stepping(text):
    """The log without its gmin stepping failures when source stepping then found the operating point."""
    lowered = text.lower()
    if "source stepping completed" not in lowered:
        return text
    return "\n".join(line for line in text.splitlines() if "gmin stepping failed" not in line.lower())


def run(deck, folder, log_name, source_stepping=False):
    """Run one deck in folder, keep its log, and return the log text.

    With source_stepping, an operating point that gmin stepping missed and
    source stepping found is accepted.
    """
    log_path = os.path.join(folder, log_name)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        raise SimulationError("ngspice exited with %d, see %s" % (result.returncode, log_path))
    check_log(without_recovered_stepping(text) if source_stepping else text)
    return text


def figures(text):
    """The 'name = number' lines of a log, each name with its list of values."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.exists(path):
        raise SimulationError("no data file %s" % path)
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise SimulationError("data file %s holds no samples" % path)
    names = lines[0]
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise SimulationError("%s line %d has %d fields, not %d" % (path, number, len(row), len(names)))
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise SimulationError("%s line %d is not numeric" % (path, number))
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns
