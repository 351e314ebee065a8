"""Running the real-number model in Icarus with a set of fitted parameters."""

import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = sorted(os.path.join(ROOT, "model", name) for name in os.listdir(os.path.join(ROOT, "model"))
               if name.endswith(".sv"))
LOGIC = os.path.join(ROOT, "rtl", "biquad_cal.sv")
REQUIRED = ["VDD", "VCM", "R_OHM", "C_FIXED_F", "C_LSB_F", "GBW_HZ", "SLEW_RISE_V_S", "SLEW_FALL_V_S",
            "C_MILLER_F", "R_ZERO_OHM", "C_Y_F", "G_Y_S", "Y_LOW_V", "Y_HIGH_V", "C_OUTPUT_F", "SECOND_SPEC_A",
            "SECOND_THRESHOLD_V", "SECOND_SLOPE_V", "I_SINK_A", "SINK_EARLY_V", "V_OUT_LOW", "V_OUT_HIGH",
            "THERMAL_V", "TAIL_POWER", "GBW_POWER", "G_Y_POWER", "SINK_POWER", "Y_LOW_DECADE_V",
            "CLAMP_KNEE_POS_V", "CLAMP_KNEE_NEG_V", "CLAMP_DECADE_POS_V", "CLAMP_DECADE_NEG_V",
            "CLAMP_PULL_POS_V", "CLAMP_PULL_NEG_V", "CLAMP_REPLICA_POWER"]


class ModelError(Exception):
    pass


def read_parameters(path):
    """NAME=VALUE lines, as the model bench writes them."""
    parameters = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            name, sep, value = line.partition("=")
            if not sep:
                raise ModelError("%s line %d is not NAME=VALUE" % (path, number))
            try:
                parameters[name.strip()] = float(value)
            except ValueError:
                raise ModelError("%s line %d has no number" % (path, number))
    missing = [name for name in REQUIRED if name not in parameters]
    if missing:
        raise ModelError("%s lacks %s" % (path, ", ".join(missing)))
    return parameters


def run(top, bench, settings, folder, logic=False):
    """Compile the model with one testbench and its parameters, run it, and return its lines."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, top + ".vvp")
    benches = os.path.join(ROOT, "benches")
    command = ["iverilog", "-g2012", "-I", benches, "-s", top, "-o", image]
    for name, value in sorted(settings.items()):
        if isinstance(value, float):
            value = repr(value)
        command += ["-P", "%s.%s=%s" % (top, name, value)]
    sources = ([LOGIC] if logic else []) + MODEL + [os.path.join(benches, "model_cycles.sv"),
                                                    os.path.join(benches, bench)]
    compiled = subprocess.run(command + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError("iverilog failed in %s: %s" % (folder, compiled.stderr.strip()))
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, top + ".log"), "w") as log:
        log.write(result.stdout + result.stderr)
    lines = result.stdout.splitlines()
    if result.returncode != 0 or "done" not in lines:
        raise ModelError("vvp failed in %s: %s" % (folder, (result.stderr or result.stdout).strip()[-400:]))
    return lines


def ring_f0(rings):
    """f0 and Q from the rising crossings of a decaying ring, (time, peak) pairs.

    The poles are -sigma +- j omega_d, so omega0 is the root of the sum of their squares.
    """
    import math
    usable = [(time, peak) for time, peak in rings if peak > 1e-7]
    if len(usable) < 4:
        raise ModelError("the ring has fewer than four cycles")
    first, last = usable[1], usable[-1]
    cycles = len(usable) - 2
    period = (last[0] - first[0]) / cycles
    sigma = math.log(first[1] / last[1]) / (last[0] - first[0])
    omega_d = 2 * math.pi / period
    omega0 = math.hypot(omega_d, sigma)
    return omega0 / (2 * math.pi), omega0 / (2 * sigma)


def centred_code(parameters):
    """The code whose RC frequency lies nearest 10 kHz, where the filter sits after calibration."""
    import math
    return min(range(64), key=lambda code: abs(
        1 / (2 * math.pi * parameters["R_OHM"] * (parameters["C_FIXED_F"] + code * parameters["C_LSB_F"])) - 10e3))


def cycles(lines):
    """(time, amplitude) of each 'cycle' line of the undamped or hazard testbench, which
    must end with 'done'. A malformed cycle line or a fatal message is refused."""
    found = []
    done = False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "cycle":
            if done or len(fields) != 3:
                raise ModelError("bad cycle line: %s" % line.strip())
            try:
                found.append((float(fields[1]), float(fields[2])))
            except ValueError:
                raise ModelError("bad cycle line: %s" % line.strip())
        elif fields[0] == "done":
            done = True
        elif "fatal" in line.lower() or "error" in line.lower():
            raise ModelError("model run: %s" % line.strip())
    if not done:
        raise ModelError("the model's run did not end with 'done'")
    return found


def oscillation(found, periods=5, share=0.9):
    """Frequency over the last whole periods and the last cycle's amplitude.

    Every period timed must have an amplitude of at least share of the last
    one, so that a loop still growing towards its limits is refused.
    """
    if len(found) < periods + 1:
        raise ModelError("%d crossings, %d needed" % (len(found), periods + 1))
    last = found[-1][1]
    if last <= 0:
        raise ModelError("the last cycle has no amplitude")
    timed = found[-(periods + 1):]
    low = min(amplitude for _, amplitude in timed[1:])
    if low < share * last:
        raise ModelError("amplitude %.4g V against %.4g V in the last cycle: still growing" % (low, last))
    span = timed[-1][0] - timed[0][0]
    if span <= 0:
        raise ModelError("crossings are not in time order")
    return periods / span, last


def settled_frequency(found, periods=5):
    """Mean frequency over the last whole periods, once the amplitude is within 90 % of the last cycle's."""
    return oscillation(found, periods)[0]


def undamped_hz(settings, folder, periods=12, step_s=20e-9):
    """Frequency of the model's undamped loop, settled on its clamps, at the code in settings.

    The second capacitor starts charged to 0.25 V, near the clamps, and the run lasts
    the given number of periods at the loop's RC frequency.
    """
    import math
    code = settings["CODE"]
    rc_hz = 1 / (2 * math.pi * settings["R_OHM"] * (settings["C_FIXED_F"] + code * settings["C_LSB_F"]))
    run_settings = dict(settings, STOP_S=0.1e-3 + periods / rc_hz, STEP_S=step_s, PRELOAD_V=0.25)
    run_settings.setdefault("KICK_AT_S", 20e-6)
    return settled_frequency(cycles(run("model_undamped_tb", "model_undamped_tb.sv", run_settings, folder)))
