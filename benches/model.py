#!/usr/bin/env python3
"""Model parameters from block runs, and the undamped loop of the model against the transistors."""

import math
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_decks  # noqa: E402
import model_sim  # noqa: E402
import simulate  # noqa: E402
import waveform  # noqa: E402

CORE = "cells/biquad_core.spice"
MODEL_BENCH = "benches/model_undamped_tb.sv"
MODEL_TOP = "model_undamped_tb"

C_LOAD = 2e-12
# Wire estimate on each summing node of the core (cw_n1, cw_n2)
C_SUM_WIRE = 20e-15

CODES = [0, 63]
# The envelope grows with a time constant of 2|Q|/omega0, 0.85 ms for code 63
# at slow_cold (3.7 kHz). That code reaches its clamps about 2.4 ms after the
# kick and still needs the periods that are timed.
STOP = {0: 2e-3, 63: 4.5e-3}
PERIODS = 4
SETTLED_SHARE = 0.9

# Clamp currents of the knee and of the decade above it
KNEE_CURRENT = 100e-9
DECADE_CURRENT = 1e-6
# The loop must end within two decades of clamp current below the knee
CLAMP_DECADES = 2.0

# Slopes are taken over this window, which steps over the edge feedthrough
SLOPE_WINDOW = 100e-9
SLEW_SPAN = 5e-6

# Model parameter, printed figure, scale from SI to the printed unit
FIGURES = [
    ("VDD", "vdd_v", 1.0),
    ("VCM", "vcm_v", 1.0),
    ("R_OHM", "r_mohm", 1e-6),
    ("C_FIXED_F", "c_fixed_pf", 1e12),
    ("C_LSB_F", "c_lsb_ff", 1e15),
    ("C_LEAD_F", "c_lead_ff", 1e15),
    ("C_KICK_F", "c_kick_ff", 1e15),
    ("C_LOAD_F", "c_load_pf", 1e12),
    ("GBW_HZ", "gbw_mhz", 1e-6),
    ("A0_DB", "a0_db", 1.0),
    ("SLEW_RISE_V_S", "slew_rise_v_us", 1e-6),
    ("SLEW_FALL_V_S", "slew_fall_v_us", 1e-6),
    ("I_SOURCE_A", "i_source_ua", 1e6),
    ("I_SINK_A", "i_sink_ua", 1e6),
    ("V_OUT_LOW", "v_out_low_v", 1.0),
    ("V_OUT_HIGH", "v_out_high_v", 1.0),
    ("CLAMP_KNEE_POS_V", "clamp_knee_pos_v", 1.0),
    ("CLAMP_KNEE_NEG_V", "clamp_knee_neg_v", 1.0),
    ("CLAMP_DECADE_POS_V", "clamp_decade_pos_mv", 1e3),
    ("CLAMP_DECADE_NEG_V", "clamp_decade_neg_mv", 1e3),
    ("CMP_HYST_V", "cmp_hyst_mv", 1e3),
    ("CMP_OFFSET_V", "cmp_offset_mv", 1e3),
    ("CMP_DELAY_S", "cmp_delay_us", 1e6),
]


class FitError(Exception):
    pass


# Measures shared by the model and the transistors

def cycles_of(t, v, reference):
    """Rising crossings of v through reference, each with the largest |v - reference| before it."""
    if len(t) != len(v) or len(t) != len(reference) or len(t) < 2:
        raise waveform.MeasureError("waveform and reference lengths differ or are too short")
    cycles = []
    peak = abs(v[0] - reference[0])
    for i in range(1, len(t)):
        a, b = v[i - 1] - reference[i - 1], v[i] - reference[i]
        if a < 0 <= b:
            when = t[i - 1] + (0 - a) * (t[i] - t[i - 1]) / (b - a)
            cycles.append((when, peak))
            peak = 0.0
        peak = max(peak, abs(b))
    return cycles


def oscillation(cycles, periods=PERIODS, share=SETTLED_SHARE):
    """Frequency over the last whole periods and the last cycle's amplitude, as a measure of this bench."""
    try:
        return model_sim.oscillation(cycles, periods, share)
    except model_sim.ModelError as error:
        raise waveform.MeasureError(str(error))


def reaches_clamps(amplitude, knees, decades):
    """True when the amplitude lies within CLAMP_DECADES of clamp current below either knee."""
    floor = min(knee - CLAMP_DECADES * decade for knee, decade in zip(knees, decades))
    return amplitude >= floor


# Fits

def crossing_voltage(volts, currents, level):
    """Voltage at which |current| first reaches level, moving out from the point nearest zero volts.

    The current is interpolated on a log scale. level > 0 looks at the
    positive side, level < 0 at the negative side.
    """
    if len(volts) != len(currents) or len(volts) < 2:
        raise FitError("clamp sweep lengths differ or are too short")
    start = min(range(len(volts)), key=lambda k: abs(volts[k]))
    step = 1 if level > 0 else -1
    target = abs(level)
    k = start
    while 0 <= k + step < len(volts):
        a, b = currents[k] * step, currents[k + step] * step
        if b >= target:
            if a <= 0:
                return volts[k + step]
            share = (math.log(target) - math.log(a)) / (math.log(b) - math.log(a)) if b != a else 1.0
            share = min(1.0, max(0.0, share))
            return volts[k] + share * (volts[k + step] - volts[k])
        k += step
    raise FitError("the clamp never passes %.3g A on the %s side" % (target, "positive" if level > 0 else "negative"))


def clamp_fit(volts, currents):
    """Knees at KNEE_CURRENT and volts per decade up to DECADE_CURRENT, each side, as magnitudes."""
    fit = {}
    for side, sign in [("POS", 1), ("NEG", -1)]:
        knee = abs(crossing_voltage(volts, currents, sign * KNEE_CURRENT))
        upper = abs(crossing_voltage(volts, currents, sign * DECADE_CURRENT))
        decades = math.log10(DECADE_CURRENT / KNEE_CURRENT)
        if upper <= knee:
            raise FitError("clamp current on the %s side does not rise with voltage" % side.lower())
        fit["CLAMP_KNEE_%s_V" % side] = knee
        fit["CLAMP_DECADE_%s_V" % side] = (upper - knee) / decades
    return fit


def resample(t, v, start, stop, step):
    """v on an even grid from start to stop."""
    if start < t[0] or stop > t[-1] or stop <= start:
        raise waveform.MeasureError("window %g to %g lies outside the run" % (start, stop))
    grid = []
    index = 0
    count = int(round((stop - start) / step))
    for k in range(count + 1):
        when = start + k * step
        while index < len(t) - 2 and t[index + 1] < when:
            index += 1
        ta, tb = t[index], t[index + 1]
        grid.append(v[index] if tb == ta else v[index] + (v[index + 1] - v[index]) * (when - ta) / (tb - ta))
    return grid


def largest_slope(t, v, start, stop, rising, window=SLOPE_WINDOW):
    """Largest slope in the given direction, each taken over window, positive V/s."""
    step = window / 10
    grid = resample(t, v, start, stop, step)
    sign = 1 if rising else -1
    best = max(sign * (b - a) for a, b in zip(grid, grid[10:])) / window
    if best <= 0:
        raise waveform.MeasureError("the output never moves %s" % ("up" if rising else "down"))
    return best


def comparator_fit(t, difference, out, vdd):
    """Trip points from the slow triangle, and the delay from each trip point on the fast ramps."""
    half = vdd / 2
    points = dict(zip(["start", "slow_start", "slow_top", "slow_end", "fast_low", "fast_up", "fast_top",
                       "fast_down", "fast_bottom", "stop"], [p[0] for p in model_decks.comparator_points()]))
    up = waveform.first_crossing(t, out, half, points["slow_start"], rising=True)
    down = waveform.first_crossing(t, out, half, points["slow_top"], rising=False)
    if up is None or up > points["slow_top"]:
        raise FitError("the comparator did not trip on the slow rise")
    if down is None or down > points["slow_end"]:
        raise FitError("the comparator did not trip back on the slow fall")
    trip_up = waveform.value_at(t, difference, up)
    trip_down = waveform.value_at(t, difference, down)
    if trip_up <= trip_down:
        raise FitError("trip points %.4g V up and %.4g V down show no hysteresis" % (trip_up, trip_down))

    delays = []
    for start, stop, rising, trip in [(points["fast_up"], points["fast_top"], True, trip_up),
                                      (points["fast_down"], points["fast_bottom"], False, trip_down)]:
        crossed = waveform.first_crossing(t, difference, trip, start, rising=rising)
        switched = waveform.first_crossing(t, out, half, start, rising=rising)
        if crossed is None or crossed > stop or switched is None:
            raise FitError("the comparator missed the %s ramp" % ("rising" if rising else "falling"))
        if switched < crossed:
            raise FitError("the comparator switched before its trip point on the %s ramp"
                           % ("rising" if rising else "falling"))
        delays.append(switched - crossed)
    return {"CMP_HYST_V": trip_up - trip_down, "CMP_OFFSET_V": (trip_up + trip_down) / 2,
            "CMP_DELAY_RISE_S": delays[0], "CMP_DELAY_FALL_S": delays[1], "CMP_DELAY_S": sum(delays) / 2}


def ac_point(columns, name, freq):
    frequencies = columns["frequency"]
    index = min(range(len(frequencies)), key=lambda k: abs(frequencies[k] - freq))
    if abs(frequencies[index] / freq - 1) > 1e-6:
        raise FitError("no AC point at %g Hz" % freq)
    return columns[name][index]


def capacitance(columns, name):
    value = ac_point(columns, name, model_decks.CAP_HZ) / (2 * math.pi * model_decks.CAP_HZ)
    if value <= 0:
        raise FitError("%s reads no capacitance" % name)
    return value


def block_fit(env):
    """Every parameter of the model but the code, from the block decks."""
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    fit = {"VDD": vdd, "C_LOAD_F": C_LOAD}

    log = run_deck(folder, "model_blocks", model_decks.blocks_deck(env))
    found = simulate.figures(log)
    for name in ["vcm_v", "r_ohm", "v_out_high_v", "v_out_low_v", "i_source_ua", "i_sink_ua"]:
        if name not in found:
            raise FitError("no %s in model_blocks.log" % name)
    fit["VCM"] = found["vcm_v"][0]
    fit["R_OHM"] = found["r_ohm"][0]
    fit["V_OUT_HIGH"] = found["v_out_high_v"][0]
    fit["V_OUT_LOW"] = found["v_out_low_v"][0]
    fit["I_SOURCE_A"] = found["i_source_ua"][0] * 1e-6
    fit["I_SINK_A"] = found["i_sink_ua"][0] * 1e-6
    if fit["R_OHM"] <= 0 or fit["I_SOURCE_A"] <= 0 or fit["I_SINK_A"] <= 0:
        raise FitError("resistor or output stage reads the wrong sign")
    if not fit["V_OUT_LOW"] < fit["VCM"] < fit["V_OUT_HIGH"]:
        raise FitError("output range %.4g V to %.4g V does not hold vcm" % (fit["V_OUT_LOW"], fit["V_OUT_HIGH"]))

    sweep = simulate.read_table(os.path.join(folder, "model_clamp.txt"))
    fit.update(clamp_fit(sweep[next(iter(sweep))], sweep["iclamp"]))

    ac = simulate.read_table(os.path.join(folder, "model_ac.txt"))
    low = complex(ac_point(ac, "gain_re", model_decks.GAIN_HZ), ac_point(ac, "gain_im", model_decks.GAIN_HZ))
    high = complex(ac_point(ac, "gain_re", model_decks.GBW_HZ), ac_point(ac, "gain_im", model_decks.GBW_HZ))
    if abs(low) <= 1 or abs(high) >= abs(low):
        raise FitError("open-loop gain %.4g at %g Hz and %.4g at %g Hz" % (abs(low), model_decks.GAIN_HZ,
                                                                           abs(high), model_decks.GBW_HZ))
    fit["A0_DB"] = 20 * math.log10(abs(low))
    fit["GBW_HZ"] = model_decks.GBW_HZ * abs(high)
    fit["C_FIXED_F"] = capacitance(ac, "cap_low")
    fit["C_LSB_F"] = (capacitance(ac, "cap_high") - fit["C_FIXED_F"]) / 63
    if fit["C_LSB_F"] <= 0:
        raise FitError("the trim array does not grow with the code")
    fit["C_LEAD_F"] = capacitance(ac, "lead")
    fit["C_KICK_F"] = fit["C_LEAD_F"]
    shared = capacitance(ac, "sum_ota") + capacitance(ac, "sum_clamp") + C_SUM_WIRE
    # The selected bits' switch channels join the summing node, so its load follows the code
    fit["C_SUM_CODE0_F"] = shared + capacitance(ac, "sum_low")
    fit["C_SUM_CODE63_F"] = shared + capacitance(ac, "sum_high")

    run_deck(folder, "model_slew", model_decks.slew_deck(env))
    slew = simulate.read_table(os.path.join(folder, "model_slew.txt"))
    fit["SLEW_RISE_V_S"] = largest_slope(slew["time"], slew["v(out)"], model_decks.SLEW_UP,
                                         model_decks.SLEW_UP + SLEW_SPAN, True)
    fit["SLEW_FALL_V_S"] = largest_slope(slew["time"], slew["v(out)"], model_decks.SLEW_DOWN,
                                         model_decks.SLEW_DOWN + SLEW_SPAN, False)

    run_deck(folder, "model_comparator", model_decks.comparator_deck(env))
    comparator = simulate.read_table(os.path.join(folder, "model_comparator.txt"))
    fit.update(comparator_fit(comparator["time"], comparator["input"], comparator["v(cmp)"], vdd))
    return fit


def run_deck(folder, stem, text, source_stepping=False):
    deck = os.path.join(folder, stem + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    return simulate.run(deck, folder, stem + ".log", source_stepping)


def c_sum(fit, code):
    return fit["C_SUM_CODE%d_F" % code]


# The two sides of the loop

def transistor_frequency(env, code, fit):
    folder = env["SIGNOFF_DIR"]
    table = "model_loop%d.txt" % code
    core = os.path.join(os.getcwd(), CORE)
    # The undamped loop's operating point needed source stepping at slow_cold, code 63
    run_deck(folder, "model_loop%d" % code, model_decks.loop_deck(env, core, code, STOP[code], table),
             source_stepping=True)
    columns = simulate.read_table(os.path.join(folder, table))
    return settled(cycles_of(columns["time"], columns["v2"], columns["v(vcm)"]), fit, "transistors", code)


def model_parameters(fit, code):
    parameters = dict((name, fit[name]) for name, _, _ in FIGURES)
    parameters["C_SUM_F"] = c_sum(fit, code)
    return parameters


def model_frequency(env, code, fit):
    settings = dict(model_parameters(fit, code), CODE=code, KICK_AT_S=model_decks.KICK_AT, STOP_S=STOP[code])
    try:
        lines = model_sim.run(MODEL_TOP, os.path.basename(MODEL_BENCH), settings,
                              os.path.join(env["SIGNOFF_DIR"], "model%d" % code))
    except model_sim.ModelError as error:
        raise simulate.SimulationError(str(error))
    return settled(model_sim.cycles(lines), fit, "model", code)


def write_parameters(folder, fit):
    """The fitted parameters as NAME=VALUE lines, for the records that make hazard runs on the model.
    The summing-node capacitance is taken between its two codes at the corner's centred code."""
    centred = model_sim.centred_code(fit)
    parameters = model_parameters(fit, 0)
    parameters["C_SUM_F"] = c_sum(fit, 0) + (c_sum(fit, 63) - c_sum(fit, 0)) * centred / 63
    with open(os.path.join(folder, "model_parameters.txt"), "w") as handle:
        handle.write("# fitted by benches/model.py at %s\n" % os.environ.get("SIGNOFF_CORNER", "?"))
        for name in sorted(parameters):
            handle.write("%s=%.9g\n" % (name, parameters[name]))


def settled(cycles, fit, side, code):
    try:
        frequency, amplitude = oscillation(cycles)
    except waveform.MeasureError as error:
        raise waveform.MeasureError("%s at code %d: %s" % (side, code, error))
    knees = [fit["CLAMP_KNEE_POS_V"], fit["CLAMP_KNEE_NEG_V"]]
    decades = [fit["CLAMP_DECADE_POS_V"], fit["CLAMP_DECADE_NEG_V"]]
    if not reaches_clamps(amplitude, knees, decades):
        raise waveform.MeasureError("%s at code %d: the oscillation ends at %.4g V and never reaches the clamps"
                                    % (side, code, amplitude))
    return frequency, amplitude


def main():
    env = simulate.signoff_environment()
    started = time.time()
    fit = block_fit(env)
    write_parameters(env["SIGNOFF_DIR"], fit)
    for name, figure, scale in FIGURES:
        print("%s = %.6g" % (figure, fit[name] * scale))
    for code in CODES:
        print("c_sum_code%d_ff = %.6g" % (code, c_sum(fit, code) * 1e15))
    print("cmp_delay_rise_us = %.6g" % (fit["CMP_DELAY_RISE_S"] * 1e6))
    print("cmp_delay_fall_us = %.6g" % (fit["CMP_DELAY_FALL_S"] * 1e6))
    timing = ["block runs %.0f s" % (time.time() - started)]

    transistors = {}
    for code in CODES:
        started = time.time()
        transistors[code], amplitude = transistor_frequency(env, code, fit)
        print("fosc_khz_transistor_code%d = %.6g" % (code, transistors[code] / 1e3))
        print("amplitude_transistor_code%d_v = %.4g" % (code, amplitude))
        print("amplitude_transistor_v = %.4g" % amplitude)
        timing.append("transistors at code %d %.0f s" % (code, time.time() - started))

    for code in CODES:
        started = time.time()
        frequency, amplitude = model_frequency(env, code, fit)
        timing.append("model at code %d %.0f s" % (code, time.time() - started))
        error = 100 * (frequency - transistors[code]) / transistors[code]
        print("fosc_khz_model_code%d = %.6g" % (code, frequency / 1e3))
        print("amplitude_model_code%d_v = %.4g" % (code, amplitude))
        print("fosc_error_code%d_pct = %.4f" % (code, error))
        print("fosc_error_pct = %.4f" % error)
    print("model bench times: %s" % ", ".join(timing), file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simulate.SimulationError, waveform.MeasureError, FitError, model_sim.ModelError, OSError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
