"""Make targets that simulate the drawn core draw it first, from a clean tree."""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

# Targets known to simulate the drawn cells; the scan below must find them
SIMULATING = {"sim", "hazard", "ramp", "settings", "crossings", "signoff", "test"}
# Targets that run the calibration with its logic
WITH_LOGIC = {"sim", "hazard", "ramp", "settings", "signoff", "test"}

SIGNOFF_COMMAND = re.compile(r"^\s*signoff (sim|run)\b")
SCRIPT_COMMAND = re.compile(r"^\s*bash (scripts/\S+\.sh)\b")


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    """The working tree without its build folder and history."""
    copy = tmp_path_factory.mktemp("clean") / "tree"
    shutil.copytree(ROOT, copy, ignore=lambda folder, names: [
        name for name in names
        if name == ".git" or (os.path.samefile(folder, ROOT) and name == "build")])
    return copy


def phony_targets():
    with open(os.path.join(ROOT, "Makefile")) as handle:
        for line in handle:
            if line.startswith(".PHONY:"):
                return line.split(":", 1)[1].split()
    raise AssertionError("the Makefile names no phony targets")


def dry_run(tree, target):
    result = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True,
                            env=dict(os.environ, MAKEFLAGS=""))
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def simulates(tree, line):
    """Whether a recipe line runs signoff, directly or through one of our scripts."""
    if SIGNOFF_COMMAND.match(line):
        return True
    script = SCRIPT_COMMAND.match(line)
    if script:
        with open(os.path.join(tree, script.group(1))) as handle:
            return any(SIGNOFF_COMMAND.match(text) for text in handle)
    return False


def first(lines, predicate):
    return next((index for index, line in enumerate(lines) if predicate(line)), None)


def test_simulating_targets_draw_the_core_first(tree):
    found = set()
    for target in phony_targets():
        lines = dry_run(tree, target)
        simulation = first(lines, lambda line: simulates(tree, line))
        if simulation is None:
            continue
        found.add(target)
        layout = first(lines, lambda line: "scripts/layout.py build/gds" in line)
        assert layout is not None and layout < simulation, \
            "make %s simulates before it draws the core:\n%s" % (target, "\n".join(lines))
        if target in WITH_LOGIC:
            logic = first(lines, lambda line: "-o build/rtl/biquad_cal.vvp" in line)
            assert logic is not None and logic < simulation, \
                "make %s simulates before it builds the logic" % target
        setup = first(lines, lambda line: line.strip() == "bash scripts/setup.sh")
        assert setup is not None and setup < layout, "make %s draws before its set-up" % target
    assert SIMULATING <= found, "simulating targets not recognised: %s" % sorted(SIMULATING - found)


def test_sim_says_what_it_runs_before_it_starts(tree):
    lines = dry_run(tree, "sim")
    simulation = first(lines, lambda line: SIGNOFF_COMMAND.match(line))
    notice = [line for line in lines[:simulation] if line.startswith("echo ") and "minutes" in line]
    assert notice, "make sim starts without saying how long it takes"
