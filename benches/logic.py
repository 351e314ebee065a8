#!/usr/bin/env python3
"""Logic bench: reset test and self-checking calibration bench of biquad_cal in Icarus."""

import glob
import math
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_sim  # noqa: E402

LOGIC = "rtl/biquad_cal.sv"
RESET_BENCH = "benches/logic_reset_tb.sv"
CALIBRATION_BENCH = "benches/logic_tb.sv"
MODELS = "model/*.sv"

TARGET_HZ = 10e3
# One clock in 200 at the end of two periods
COUNT_RESOLUTION_HZ = TARGET_HZ / 200
C_FIXED_F = 9.9e-12
C_LSB_F = 0.28e-12

# Model parameters
# The model bench fitted these on the extracted core at tt, slow_cold and
# fast_hot (make hazard's model step of 2026-12-25 on commit 1ae0af1).
# TYPICAL holds the tt fit, which every case starts from. Each end
# of SPAN lies a little beyond the lowest or the highest of the three fits.
# The output's upper limit sits 20 mV below the fitted one at each end, and
# its lower limit, fitted within 0.1 mV of vss, spans 0 to 20 mV; y's upper
# limit sits 2 mV below the supply of its end. The bias-scale laws only act
# below full bias, which the logic bench never runs, so they keep their
# defaults.
# C_SUM_F spans the fits at codes 0 and 63 (152 fF at slow_cold to 447 fF
# at fast_hot), because the model takes one value for every code.
TYPICAL = {
    "VDD": 1.2, "VCM": 0.6024, "GBW_HZ": 1.334e6, "SLEW_RISE_V_S": 0.646e6, "SLEW_FALL_V_S": 0.638e6,
    "C_MILLER_F": 0.690e-12, "R_ZERO_OHM": 146e3, "C_Y_F": 0.145e-12, "G_Y_S": 17.5e-9,
    "Y_LOW_V": 0.327, "Y_HIGH_V": 1.199, "C_OUTPUT_F": 63e-15,
    "SECOND_SPEC_A": 2.71e-6, "SECOND_THRESHOLD_V": 0.333, "SECOND_SLOPE_V": 27.8e-3,
    "I_SINK_A": 2.24e-6, "SINK_EARLY_V": 2.02, "THERMAL_V": 25.9e-3,
    "V_OUT_LOW": 0.0, "V_OUT_HIGH": 1.197, "C_SUM_F": 247e-15,
    "CLAMP_KNEE_POS_V": 0.3008, "CLAMP_KNEE_NEG_V": 0.2973,
    "CLAMP_DECADE_POS_V": 0.0756, "CLAMP_DECADE_NEG_V": 0.0752,
    "CMP_HYST_V": 7.15e-3, "CMP_OFFSET_V": 7.7e-6, "CMP_DELAY_S": 0.229e-6,
}
SPAN = {
    "low": {"VDD": 1.08, "VCM": 0.541, "GBW_HZ": 0.72e6, "SLEW_RISE_V_S": 0.28e6, "SLEW_FALL_V_S": 0.28e6,
            "C_MILLER_F": 0.60e-12, "R_ZERO_OHM": 90e3, "C_Y_F": 0.13e-12, "G_Y_S": 9e-9,
            "Y_LOW_V": 0.20, "Y_HIGH_V": 1.078, "C_OUTPUT_F": 50e-15,
            "SECOND_SPEC_A": 2.1e-6, "SECOND_THRESHOLD_V": 0.23, "SECOND_SLOPE_V": 22e-3,
            "I_SINK_A": 1.1e-6, "SINK_EARLY_V": 1.5, "THERMAL_V": 21e-3,
            "V_OUT_LOW": 0.0, "V_OUT_HIGH": 1.058, "C_SUM_F": 140e-15,
            "CLAMP_KNEE_POS_V": 0.28, "CLAMP_KNEE_NEG_V": 0.28,
            "CLAMP_DECADE_POS_V": 0.060, "CLAMP_DECADE_NEG_V": 0.060,
            "CMP_HYST_V": 5.5e-3, "CMP_OFFSET_V": -50e-6, "CMP_DELAY_S": 0.15e-6},
    "high": {"VDD": 1.32, "VCM": 0.664, "GBW_HZ": 2.45e6, "SLEW_RISE_V_S": 1.58e6, "SLEW_FALL_V_S": 1.58e6,
             "C_MILLER_F": 0.79e-12, "R_ZERO_OHM": 215e3, "C_Y_F": 0.165e-12, "G_Y_S": 42e-9,
             "Y_LOW_V": 0.46, "Y_HIGH_V": 1.318, "C_OUTPUT_F": 72e-15,
             "SECOND_SPEC_A": 3.5e-6, "SECOND_THRESHOLD_V": 0.42, "SECOND_SLOPE_V": 35e-3,
             "I_SINK_A": 4.8e-6, "SINK_EARLY_V": 2.9, "THERMAL_V": 32e-3,
             "V_OUT_LOW": 0.02, "V_OUT_HIGH": 1.295, "C_SUM_F": 470e-15,
             "CLAMP_KNEE_POS_V": 0.31, "CLAMP_KNEE_NEG_V": 0.31,
             "CLAMP_DECADE_POS_V": 0.092, "CLAMP_DECADE_NEG_V": 0.092,
             "CMP_HYST_V": 8.5e-3, "CMP_OFFSET_V": 50e-6, "CMP_DELAY_S": 0.35e-6},
}

# The cases step the model at 20 ns, as the map of the mode does. Against
# 10 ns its undamped loop at tt moved by 0.014 % at code 0 and 0.006 % at
# code 63, and the bench takes half the time.
MODEL_STEP_S = 20e-9

# Ends of the RC range, relative to nominal: 1.529 at slow_cold and 0.590 at
# fast_hot in the same runs. The capacitors of the model are one MIM and
# keep their ratios at every corner, so R alone carries the RC factor and the
# capacitors stay at their nominal values.
RC_LOW = 0.58
RC_HIGH = 1.55

# Cases that fail and stay in, each with its reason. Their failed checks are
# printed and counted as listed_misses, not as failures.
LISTED_MISSES = {
    "no_oscillation": "with only R_neg held off and S_Q open, the model's loop is marginal and goes on "
                      "ringing at about 5 mV, which the comparator still resolves, so the logic times that "
                      "ring and finds the right code without setting cal_err",
}


def centred_r(code):
    """R that puts 1/(2 pi R C(code)) at 10 kHz."""
    return 1 / (2 * math.pi * TARGET_HZ * (C_FIXED_F + code * C_LSB_F))


def span_case(rc_factor, end):
    name = "rc_%s_span_%s" % (str(rc_factor).replace(".", "p"), end)
    return name, dict(TYPICAL, R_OHM=rc_factor * 1e6, **SPAN[end])


# Cases, each a name and its testbench parameters
CASES = [("typical", dict(TYPICAL, SEQUENCE="typical")),
         ("no_oscillation", dict(TYPICAL, SEQUENCE="no_oscillation")),
         ("no_oscillation_damped", dict(TYPICAL, SEQUENCE="no_oscillation", DAMPED=1))]
CASES += [("code_%d" % code, dict(TYPICAL, R_OHM=centred_r(code))) for code in (0, 12, 32, 50, 63)]
CASES += [("below_range", dict(TYPICAL, R_OHM=centred_r(-3))), ("above_range", dict(TYPICAL, R_OHM=centred_r(66)))]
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
    """Unknown outputs, states not reached and FAIL lines of the reset test's log."""
    match = summary(RESET_SUMMARY, text, "the reset test's log")
    return int(match.group(2)), int(match.group(3)), failures_of(text)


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
    # A state left unreached ends the run with $fatal, after its summary line
    log_path = os.path.join(folder, "logic_reset_tb.log")
    try:
        text = run(["vvp", "-n", image], folder, "logic_reset_tb.log")
    except BenchError:
        with open(log_path) as log:
            text = log.read()
        unknown, unreached, lines = reset_result(text)
        if unreached == 0:
            raise
        return unknown, unreached, lines
    return reset_result(text)


def calibration_case(folder, case, parameters, models):
    flags = dict(parameters, C_FIXED_F=C_FIXED_F, C_LSB_F=C_LSB_F, STEP_S=MODEL_STEP_S)
    image = os.path.join(folder, "logic_tb_%s.vvp" % case)
    run(["iverilog", "-g2012", "-I", "benches", "-s", "logic_tb", "-o", image] + parameter_flags(case, flags)
        + [LOGIC] + models + [CALIBRATION_BENCH], folder, "logic_tb_%s.compile.log" % case)
    text = run(["vvp", "-n", image], folder, "logic_tb_%s.log" % case)
    failed, lines = case_result(text, case)
    found = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "FOUND":
            found.append((fields[1], int(fields[2])))
    return failed, lines, found


def model_settings(parameters):
    """The model's parameters for a case, as the testbench passes them."""
    settings = {"C_FIXED_F": C_FIXED_F, "C_LSB_F": C_LSB_F}
    settings.update((name, value) for name, value in parameters.items() if name not in ("SEQUENCE", "DAMPED"))
    return settings


def judge_code(folder, check, code, parameters):
    """The found code must lie within the count's resolution of the code whose undamped
    frequency, timed on the model itself, is nearest 10 kHz. Frequency falls as the code
    rises, so looking at the two neighbours is enough."""
    frequencies = {}
    for trial in range(max(0, code - 1), min(63, code + 1) + 1):
        settings = dict(model_settings(parameters), CODE=trial)
        settings.setdefault("R_OHM", 1e6)
        try:
            frequencies[trial] = model_sim.undamped_hz(settings, os.path.join(folder, "%s_code%d" % (check, trial)))
        except model_sim.ModelError as error:
            return False, "FAIL %s: code %d, the model's undamped loop at code %d could not be timed: %s" % (
                check, code, trial, error)
    best = min(frequencies, key=lambda trial: abs(frequencies[trial] - TARGET_HZ))
    error = abs(frequencies[code] - TARGET_HZ)
    ok = error <= abs(frequencies[best] - TARGET_HZ) + COUNT_RESOLUTION_HZ
    text = ", ".join("%d: %.4f kHz" % (trial, frequencies[trial] / 1e3) for trial in sorted(frequencies))
    return ok, "%s %s: code %d, model's undamped loop %s" % ("PASS" if ok else "FAIL", check, code, text)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError("%s is not installed" % tool)
    models = sorted(glob.glob(MODELS))
    if not models:
        raise BenchError("no model source matches %s" % MODELS)
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "logic")
    os.makedirs(folder, exist_ok=True)

    unknown, unreached, reset_lines = reset_test(folder)
    failures, misses = 0, 0
    lines, miss_lines = [], []
    for case, parameters in CASES:
        failed, case_lines, found = calibration_case(folder, case, parameters, models)
        for check, code in found:
            ok, line = judge_code(folder, check, code, parameters)
            if not ok:
                failed += 1
                case_lines.append(line)
        if case in LISTED_MISSES:
            misses += failed
            miss_lines += ["listed miss, %s: %s" % (line, LISTED_MISSES[case]) for line in case_lines]
        else:
            failures += failed
            lines += case_lines

    print("failures = %d" % failures)
    print("listed_misses = %d" % misses)
    # With a state not reached, the reset test is incomplete and gives no figure
    if unreached == 0:
        print("unknown_outputs = %d" % unknown)
    else:
        print("reset test: %d states not reached, so unknown_outputs is not given" % unreached)
    for line in lines + reset_lines + miss_lines:
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model_sim.ModelError, OSError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
