#!/usr/bin/env python3
"""Logic bench: reset test and self-checking calibration bench of biquad_cal in Icarus."""

import glob
import os
import re
import shutil
import subprocess
import sys

LOGIC = "rtl/biquad_cal.sv"
RESET_BENCH = "benches/logic_reset_tb.sv"
CALIBRATION_BENCH = "benches/logic_tb.sv"
MODELS = "model/*.sv"

# Amplifier and clamp span of the model
# Provisional ends, until the model bench fits them at each corner. GBW and
# the low slew follow the design review's bias-tracking finding and the knee
# its clamp finding. The high slew is an assumed upper end.
SPAN = {
    "low": {"GBW_HZ": 0.78e6, "SLEW_V_S": 0.15e6, "CLAMP_KNEE_V": 0.28},
    "high": {"GBW_HZ": 2.0e6, "SLEW_V_S": 1.0e6, "CLAMP_KNEE_V": 0.32},
}

# Ends of the RC range, relative to nominal
RC_LOW = 0.59
RC_HIGH = 1.53


def span_case(rc_factor, end):
    name = "rc_%s_span_%s" % (str(rc_factor).replace(".", "p"), end)
    parameters = {"RC_FACTOR": rc_factor, "SPAN": 1}
    parameters.update(SPAN[end])
    return name, parameters


# Cases, each a name and its testbench parameters
CASES = [("typical", {"SEQUENCE": "typical"}),
         ("no_oscillation", {"SEQUENCE": "no_oscillation"}),
         ("no_oscillation_damped", {"SEQUENCE": "no_oscillation", "DAMPED": 1})]
CASES += [("code_%d" % code, {"CENTRE_CODE": float(code)}) for code in (0, 12, 32, 50, 63)]
CASES += [("below_range", {"CENTRE_CODE": -3.0}), ("above_range", {"CENTRE_CODE": 66.0})]
CASES += [span_case(rc, end) for rc in (RC_LOW, RC_HIGH) for end in ("low", "high")]

SUMMARY = re.compile(r"^logic_tb (\S+): (\d+) passed, (\d+) failed$")
RESET_SUMMARY = re.compile(r"^logic_reset_tb: (\d+) resets, (\d+) unknown outputs, (\d+) states not reached$")


class BenchError(Exception):
    pass


def run(command, folder, log_name):
    """Run one tool in folder, keep its output in log_name, and return that text."""
    log_path = os.path.join(folder, log_name)
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        raise BenchError("%s exited with %d, see %s" % (command[0], result.returncode, log_path))
    return text


def parameter_flags(case, parameters):
    flags = ['-Plogic_tb.CASE="%s"' % case]
    if "SEQUENCE" not in parameters:
        flags.append('-Plogic_tb.SEQUENCE="calibrate"')
    for name, value in parameters.items():
        if isinstance(value, str):
            flags.append('-Plogic_tb.%s="%s"' % (name, value))
        else:
            flags.append("-Plogic_tb.%s=%r" % (name, value))
    return flags


def failures_of(text):
    return [line.strip() for line in text.splitlines() if line.startswith("FAIL ")]


def summary(pattern, text, what):
    found = [pattern.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError("%d summary lines in %s, expected one" % (len(found), what))
    return found[0]


def reset_result(text):
    """Unknown outputs and FAIL lines of the reset test's log."""
    match = summary(RESET_SUMMARY, text, "the reset test's log")
    if int(match.group(3)) != 0:
        raise BenchError("the reset test did not reach %s states" % match.group(3))
    return int(match.group(2)), failures_of(text)


def case_result(text, case):
    """Failed checks and FAIL lines of one case's log."""
    match = summary(SUMMARY, text, "the log of case %s" % case)
    if match.group(1) != case:
        raise BenchError("the log of case %s ends with the summary of %s" % (case, match.group(1)))
    failed = int(match.group(3))
    lines = failures_of(text)
    if len(lines) != failed:
        raise BenchError("case %s reports %d failures but prints %d" % (case, failed, len(lines)))
    return failed, lines


def reset_test(folder):
    image = os.path.join(folder, "logic_reset_tb.vvp")
    run(["iverilog", "-g2012", "-s", "logic_reset_tb", "-o", image, LOGIC, RESET_BENCH],
        folder, "logic_reset_tb.compile.log")
    return reset_result(run(["vvp", "-n", image], folder, "logic_reset_tb.log"))


def calibration_case(folder, case, parameters, models):
    image = os.path.join(folder, "logic_tb_%s.vvp" % case)
    run(["iverilog", "-g2012", "-s", "logic_tb", "-o", image] + parameter_flags(case, parameters)
        + [LOGIC] + models + [CALIBRATION_BENCH], folder, "logic_tb_%s.compile.log" % case)
    return case_result(run(["vvp", "-n", image], folder, "logic_tb_%s.log" % case), case)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError("%s is not installed" % tool)
    models = sorted(glob.glob(MODELS))
    if not models:
        raise BenchError("no model source matches %s" % MODELS)
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "logic")
    os.makedirs(folder, exist_ok=True)

    unknown, reset_lines = reset_test(folder)
    failures = 0
    lines = []
    for case, parameters in CASES:
        failed, case_lines = calibration_case(folder, case, parameters, models)
        failures += failed
        lines += case_lines

    print("failures = %d" % failures)
    print("unknown_outputs = %d" % unknown)
    for line in lines + reset_lines:
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
