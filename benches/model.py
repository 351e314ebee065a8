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

# Slew windows about vcm on the open loop's steps, and the rise from the
# bottom that ends the recovery
SLEW_FALL_WINDOW = (-0.05, -0.35)
SLEW_RISE_WINDOW = (-0.15, 0.15)
RECOVERY_RISE = 0.05

# The second stage is fitted from a fiftieth of the sink current up to the
# current at the bottom of y's range
SECOND_LOW_SHARE = 0.02

BOLTZMANN_OVER_CHARGE = 8.617333e-5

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
    ("SLEW_RISE_V_S", "slew_rise_v_us", 1e-6),
    ("SLEW_FALL_V_S", "slew_fall_v_us", 1e-6),
    ("C_MILLER_F", "c_miller_ff", 1e15),
    ("R_ZERO_OHM", "r_zero_kohm", 1e-3),
    ("C_Y_F", "c_y_ff", 1e15),
    ("G_Y_S", "g_y_ns", 1e9),
    ("Y_LOW_V", "y_low_v", 1.0),
    ("Y_HIGH_V", "y_high_v", 1.0),
    ("C_OUTPUT_F", "c_output_ff", 1e15),
    ("SECOND_SPEC_A", "second_spec_ua", 1e6),
    ("SECOND_THRESHOLD_V", "second_threshold_v", 1.0),
    ("SECOND_SLOPE_V", "second_slope_mv", 1e3),
    ("I_SINK_A", "i_sink_ua", 1e6),
    ("SINK_EARLY_V", "sink_early_v", 1.0),
    ("V_OUT_LOW", "v_out_low_v", 1.0),
    ("V_OUT_HIGH", "v_out_high_v", 1.0),
    ("THERMAL_V", "thermal_mv", 1e3),
    ("TAIL_POWER", "tail_power", 1.0),
    ("GBW_POWER", "gbw_power", 1.0),
    ("G_Y_POWER", "g_y_power", 1.0),
    ("SINK_POWER", "sink_power", 1.0),
    ("Y_LOW_DECADE_V", "y_low_decade_mv", 1e3),
    ("CLAMP_KNEE_POS_V", "clamp_knee_pos_v", 1.0),
    ("CLAMP_KNEE_NEG_V", "clamp_knee_neg_v", 1.0),
    ("CLAMP_DECADE_POS_V", "clamp_decade_pos_mv", 1e3),
    ("CLAMP_DECADE_NEG_V", "clamp_decade_neg_mv", 1e3),
    ("CLAMP_PULL_POS_V", "clamp_pull_pos_mv", 1e3),
    ("CLAMP_PULL_NEG_V", "clamp_pull_neg_mv", 1e3),
    ("CLAMP_REPLICA_POWER", "clamp_replica_power", 1.0),
    ("CMP_HYST_V", "cmp_hyst_mv", 1e3),
    ("CMP_OFFSET_V", "cmp_offset_mv", 1e3),
    ("CMP_DELAY_S", "cmp_delay_us", 1e6),
]

# Figures of each bias scale's block runs that the laws rest on, printed for
# the full and the quarter bias
SCALE_FIGURES = [
    ("OPEN_RISE_V_S", "open_loop_rise_v_us", 1e-6),
    ("OPEN_FALL_V_S", "open_loop_fall_v_us", 1e-6),
    ("SLEW_RISE_V_S", "slew_rise_v_us", 1e-6),
    ("SLEW_FALL_V_S", "slew_fall_v_us", 1e-6),
    ("TAIL_RISE_A", "tail_rise_ua", 1e6),
    ("TAIL_FALL_A", "tail_fall_ua", 1e6),
    ("GBW_HZ", "gbw_mhz", 1e-6),
    ("A0_DB", "a0_db", 1.0),
    ("C_MILLER_F", "c_miller_ff", 1e15),
    ("G_Y_S", "g_y_ns", 1e9),
    ("Y_LOW_V", "y_low_v", 1.0),
    ("Y_HIGH_V", "y_high_v", 1.0),
    ("I_SINK_A", "i_sink_ua", 1e6),
    ("RECOVERY_S", "recovery_us", 1e6),
    ("TAP_POS_V", "tap_pos_v", 1.0),
    ("TAP_NEG_V", "tap_neg_v", 1.0),
    ("REPLICA_POS_A", "clamp_replica_pos_ua", 1e6),
    ("REPLICA_NEG_A", "clamp_replica_neg_ua", 1e6),
    ("CLAMP_KNEE_POS_V", "clamp_knee_pos_v", 1.0),
    ("CLAMP_KNEE_NEG_V", "clamp_knee_neg_v", 1.0),
    ("CLAMP_DECADE_POS_V", "clamp_decade_pos_mv", 1e3),
    ("CLAMP_DECADE_NEG_V", "clamp_decade_neg_mv", 1e3),
]

# The open loop of the slew run on the model's amplifier, each scale
AMPLIFIER_BENCH = "benches/model_amplifier_tb.sv"
AMPLIFIER_TOP = "model_amplifier_tb"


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


def slope_between(t, v, start, first, second):
    """Mean slope from the first crossing of one level after start to the next crossing of a
    second level, positive V/s. The output rises when second lies above first."""
    rising = second > first
    begin = waveform.first_crossing(t, v, first, start, rising=rising)
    end = waveform.first_crossing(t, v, second, begin, rising=rising) if begin is not None else None
    if begin is None or end is None:
        raise waveform.MeasureError("the output never moves %s from %.4g V to %.4g V after %g s"
                                    % ("up" if rising else "down", first, second, start))
    return abs(second - first) / (end - begin)


def slew_fit(t, out, y, vcm):
    """Slew each way across the windows about vcm, the range of y over the run, and the time the
    output takes to rise RECOVERY_RISE from its lower rail once the rising step comes."""
    fall = slope_between(t, out, model_decks.SLEW_DOWN, vcm + SLEW_FALL_WINDOW[0], vcm + SLEW_FALL_WINDOW[1])
    rise = slope_between(t, out, model_decks.SLEW_UP, vcm + SLEW_RISE_WINDOW[0], vcm + SLEW_RISE_WINDOW[1])
    bottom = waveform.value_at(t, out, model_decks.SLEW_UP)
    left = waveform.first_crossing(t, out, bottom + RECOVERY_RISE, model_decks.SLEW_UP, rising=True)
    if left is None:
        raise waveform.MeasureError("the output never leaves its lower rail")
    held = [value for when, value in zip(t, y) if model_decks.SLEW_DOWN < when < model_decks.SLEW_UP]
    return {"OPEN_RISE_V_S": rise, "OPEN_FALL_V_S": fall, "Y_LOW_V": min(y), "Y_HIGH_V": max(held),
            "RECOVERY_S": left - model_decks.SLEW_UP}


def steered(slope, miller, gbw):
    """Slew of the whole tail current into the Miller capacitor, from the slope of the open loop,
    whose first stage the step leaves a little short of fully steered: I tanh(step gm / I) = C slope."""
    gm = 2 * math.pi * gbw * miller
    current = miller * slope
    for _ in range(20):
        current = miller * slope / math.tanh(model_decks.SLEW_STEP * gm / current)
    return current / miller


def channel(vsg, threshold, slope):
    """ln^2(1 + e^u) of the second stage's law, weak to strong inversion."""
    u = (vsg - threshold) / (2 * slope)
    soft = u if u > 30 else math.log1p(math.exp(u))
    return soft * soft


def second_stage_fit(vsg, currents):
    """SECOND_SPEC_A ln^2(1 + exp((vsg - SECOND_THRESHOLD_V) / (2 SECOND_SLOPE_V))) by least squares on
    the logarithm of the current, on a grid that narrows about its best point."""
    points = [(v, i) for v, i in zip(vsg, currents) if i > 0]
    if len(points) < 8:
        raise FitError("the second stage's sweep has %d usable points" % len(points))

    def cost(threshold, slope):
        residues = [math.log(i) - math.log(channel(v, threshold, slope)) for v, i in points]
        spec = sum(residues) / len(residues)
        return sum((r - spec) ** 2 for r in residues), math.exp(spec)

    centre, span = (0.4, 0.05), (0.6, 0.04)
    for _ in range(6):
        grid = [(centre[0] + span[0] * a / 10, max(5e-3, centre[1] + span[1] * b / 10))
                for a in range(-10, 11) for b in range(-10, 11)]
        centre = min(grid, key=lambda pair: cost(*pair)[0])
        span = (span[0] / 4, span[1] / 4)
    error, spec = cost(*centre)
    return {"SECOND_SPEC_A": spec, "SECOND_THRESHOLD_V": centre[0], "SECOND_SLOPE_V": centre[1],
            "SECOND_RMS_ERROR": math.sqrt(error / len(points))}


def current_at(volts, currents, where):
    """|current| at a voltage of the clamp sweep, interpolated on a log scale."""
    for k in range(1, len(volts)):
        if volts[k - 1] <= where <= volts[k]:
            a, b = abs(currents[k - 1]), abs(currents[k])
            share = (where - volts[k - 1]) / (volts[k] - volts[k - 1])
            return math.exp(math.log(a) + share * (math.log(b) - math.log(a)))
    raise FitError("%.4g V lies outside the clamp sweep" % where)


def power_law(full, quarter):
    """Exponent p of x(s) = x(1) s^p through the full and the quarter bias."""
    if full <= 0 or quarter <= 0:
        raise FitError("a current of the power law is not positive")
    return math.log(quarter / full) / math.log(1.0 / model_decks.DIVIDER)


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


def scale_fit(env, bias, suffix):
    """The amplifier's and the clamp's figures on one bias cell."""
    folder = env["SIGNOFF_DIR"]
    log = run_deck(folder, "model_scale" + suffix, model_decks.scale_deck(env, bias, suffix))
    found = simulate.figures(log)
    for name in ["vcm_v", "i_sink_ua", "tap_pos_v", "tap_neg_v"]:
        if name not in found:
            raise FitError("no %s in model_scale%s.log" % (name, suffix))
    vcm = found["vcm_v"][0]
    fit = {"I_SINK_A": found["i_sink_ua"][0] * 1e-6, "TAP_POS_V": found["tap_pos_v"][0],
           "TAP_NEG_V": found["tap_neg_v"][0]}
    if fit["I_SINK_A"] <= 0:
        raise FitError("the sink reads %.4g A" % fit["I_SINK_A"])

    # Clamp, and its replicas' current where the output reaches their taps
    sweep = simulate.read_table(os.path.join(folder, "model_clamp%s.txt" % suffix))
    volts = sweep[next(iter(sweep))]
    fit.update(clamp_fit(volts, sweep["iclamp"]))
    fit["REPLICA_POS_A"] = current_at(volts, sweep["iclamp"], fit["TAP_POS_V"] - vcm)
    fit["REPLICA_NEG_A"] = current_at(volts, sweep["iclamp"], fit["TAP_NEG_V"] - vcm)

    # Sink against its drain, by least squares about vcm
    sink = simulate.read_table(os.path.join(folder, "model_sink%s.txt" % suffix))
    offsets, currents = sink[next(iter(sink))], sink["isink"]
    middle_v = sum(offsets) / len(offsets)
    middle_i = sum(currents) / len(currents)
    slope = sum((v - middle_v) * (i - middle_i) for v, i in zip(offsets, currents)) / \
        sum((v - middle_v) ** 2 for v in offsets)
    if slope <= 0:
        raise FitError("the sink current does not rise with its drain")
    fit["SINK_EARLY_V"] = fit["I_SINK_A"] / slope

    # Open loop
    gain = simulate.read_table(os.path.join(folder, "model_gain%s.txt" % suffix))
    low = complex(ac_point(gain, "gain_re", model_decks.GAIN_HZ), ac_point(gain, "gain_im", model_decks.GAIN_HZ))
    high = complex(ac_point(gain, "gain_re", model_decks.GBW_HZ), ac_point(gain, "gain_im", model_decks.GBW_HZ))
    if abs(low) <= 1 or abs(high) >= abs(low):
        raise FitError("open-loop gain %.4g at %g Hz and %.4g at %g Hz" % (abs(low), model_decks.GAIN_HZ,
                                                                           abs(high), model_decks.GBW_HZ))
    fit["A0_DB"] = 20 * math.log10(abs(low))
    fit["GBW_HZ"] = model_decks.GBW_HZ * abs(high)

    # Node y and the output at rest
    nodes = simulate.read_table(os.path.join(folder, "model_nodes%s.txt" % suffix))
    omega = 2 * math.pi * model_decks.CAP_HZ
    fit["C_MILLER_F"] = ac_point(nodes, "miller", model_decks.CAP_HZ) / omega
    fit["C_Y_F"] = ac_point(nodes, "y_im", model_decks.CAP_HZ) / omega - fit["C_MILLER_F"]
    fit["G_Y_S"] = ac_point(nodes, "y_re", model_decks.CAP_HZ)
    fit["C_OUTPUT_F"] = ac_point(nodes, "out_im", model_decks.CAP_HZ) / omega - fit["C_MILLER_F"]
    if fit["C_MILLER_F"] <= 0 or fit["C_Y_F"] <= 0 or fit["G_Y_S"] <= 0:
        raise FitError("node y reads %.4g F, %.4g S and a Miller capacitor of %.4g F"
                       % (fit["C_Y_F"], fit["G_Y_S"], fit["C_MILLER_F"]))

    # Slew and y's range of the open loop
    run_deck(folder, "model_slew" + suffix, model_decks.slew_deck(env, bias, suffix))
    slew = simulate.read_table(os.path.join(folder, "model_slew%s.txt" % suffix))
    fit.update(slew_fit(slew["time"], slew["v(out)"], slew["v(y)"], vcm))
    for side in ("RISE", "FALL"):
        fit["SLEW_%s_V_S" % side] = steered(fit["OPEN_%s_V_S" % side], fit["C_MILLER_F"], fit["GBW_HZ"])
        fit["TAIL_%s_A" % side] = fit["SLEW_%s_V_S" % side] * fit["C_MILLER_F"]

    # Second stage, from the gate sweep
    second = simulate.read_table(os.path.join(folder, "model_second%s.txt" % suffix))
    vdd = float(env["SIGNOFF_VDD"])
    top = max(i + fit["I_SINK_A"] for y, i in zip(second[next(iter(second))], second["isecond"])
              if y >= fit["Y_LOW_V"])
    vsg, currents = [], []
    for y, i in zip(second[next(iter(second))], second["isecond"]):
        if y >= fit["Y_LOW_V"] and SECOND_LOW_SHARE * fit["I_SINK_A"] <= i + fit["I_SINK_A"] <= top:
            vsg.append(vdd - y)
            currents.append(i + fit["I_SINK_A"])
    fit.update(second_stage_fit(vsg, currents))
    return fit


def laws(full, quarter):
    """Each quantity's law against its bias scale, through the full and the quarter bias."""
    law = {}
    # The model keeps the full-bias Miller capacitor, so the tail's law carries the slew and the
    # first stage's transconductance the GBW
    slews = [(full["SLEW_%s_V_S" % side], quarter["SLEW_%s_V_S" % side]) for side in ("RISE", "FALL")]
    law["TAIL_POWER"] = sum(power_law(a, b) for a, b in slews) / 2
    law["GBW_POWER"] = power_law(full["GBW_HZ"], quarter["GBW_HZ"])
    law["G_Y_POWER"] = power_law(full["G_Y_S"], quarter["G_Y_S"])
    law["SINK_POWER"] = power_law(full["I_SINK_A"], quarter["I_SINK_A"])
    law["Y_LOW_DECADE_V"] = (quarter["Y_LOW_V"] - full["Y_LOW_V"]) / math.log10(1.0 / model_decks.DIVIDER)

    # The replica current's law, and the pull in proportion to it that puts the knee where the
    # quarter-bias run finds it. The pull that the taps themselves show is kept beside it.
    law["CLAMP_REPLICA_POWER"] = sum(power_law(full["REPLICA_%s_A" % side], quarter["REPLICA_%s_A" % side])
                                     for side in ("POS", "NEG")) / 2
    share = (1.0 / model_decks.DIVIDER) ** law["CLAMP_REPLICA_POWER"]
    for side, toward in (("POS", -1), ("NEG", 1)):
        moved = quarter["CLAMP_KNEE_%s_V" % side] - full["CLAMP_KNEE_%s_V" % side]
        law["CLAMP_PULL_%s_V" % side] = (moved + full["CLAMP_DECADE_%s_V" % side] * math.log10(share)) / (1 - share)
        replica = quarter["REPLICA_%s_A" % side] / full["REPLICA_%s_A" % side]
        law["TAP_PULL_%s_V" % side] = toward * (full["TAP_%s_V" % side] - quarter["TAP_%s_V" % side]) / (1 - replica)
    return law


def block_fit(env):
    """Every parameter of the model but the code, from the block decks at full and quarter bias."""
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    fit = {"VDD": vdd, "C_LOAD_F": C_LOAD,
           "THERMAL_V": BOLTZMANN_OVER_CHARGE * (float(env["SIGNOFF_TEMP"]) + 273.15)}

    log = run_deck(folder, "model_blocks", model_decks.blocks_deck(env))
    found = simulate.figures(log)
    for name in ["vcm_v", "r_ohm", "r_zero_ohm", "v_out_high_v", "v_out_low_v", "i_source_ua"]:
        if name not in found:
            raise FitError("no %s in model_blocks.log" % name)
    fit["VCM"] = found["vcm_v"][0]
    fit["R_OHM"] = found["r_ohm"][0]
    fit["R_ZERO_OHM"] = found["r_zero_ohm"][0]
    fit["V_OUT_HIGH"] = found["v_out_high_v"][0]
    fit["V_OUT_LOW"] = found["v_out_low_v"][0]
    fit["I_SOURCE_A"] = found["i_source_ua"][0] * 1e-6
    if fit["R_OHM"] <= 0 or fit["R_ZERO_OHM"] <= 0:
        raise FitError("a resistor reads the wrong sign")
    if not fit["V_OUT_LOW"] < fit["VCM"] < fit["V_OUT_HIGH"]:
        raise FitError("output range %.4g V to %.4g V does not hold vcm" % (fit["V_OUT_LOW"], fit["V_OUT_HIGH"]))

    ac = simulate.read_table(os.path.join(folder, "model_ac.txt"))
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

    full = scale_fit(env, "bias", "")
    quarter = scale_fit(env, "bias_quarter", "_quarter")
    for name in ["GBW_HZ", "SLEW_RISE_V_S", "SLEW_FALL_V_S", "C_MILLER_F", "C_Y_F", "G_Y_S", "Y_LOW_V", "Y_HIGH_V",
                 "C_OUTPUT_F", "SECOND_SPEC_A", "SECOND_THRESHOLD_V", "SECOND_SLOPE_V", "I_SINK_A", "SINK_EARLY_V",
                 "CLAMP_KNEE_POS_V", "CLAMP_KNEE_NEG_V", "CLAMP_DECADE_POS_V", "CLAMP_DECADE_NEG_V"]:
        fit[name] = full[name]
    fit.update(laws(full, quarter))
    fit["SCALES"] = {"": full, "_quarter": quarter}

    run_deck(folder, "model_comparator", model_decks.comparator_deck(env))
    comparator = simulate.read_table(os.path.join(folder, "model_comparator.txt"))
    fit.update(comparator_fit(comparator["time"], comparator["input"], comparator["v(cmp)"], vdd))
    return fit


def model_amplifier(env, fit, scale):
    """Slew, y's range and recovery of the model's amplifier in the open loop of the slew run."""
    settings = dict(model_parameters(fit, 0), BIAS_SCALE=scale, STEP_S=10e-9, LOAD_F=model_decks.SLEW_LOAD,
                    STEP_V=model_decks.SLEW_STEP, UP_S=model_decks.SLEW_UP, DOWN_S=model_decks.SLEW_DOWN,
                    STOP_S=model_decks.SLEW_STOP)
    try:
        lines = model_sim.run(AMPLIFIER_TOP, os.path.basename(AMPLIFIER_BENCH), settings,
                              os.path.join(env["SIGNOFF_DIR"], "model_amplifier%g" % scale))
    except model_sim.ModelError as error:
        raise simulate.SimulationError(str(error))
    t, out, y = [], [], []
    for line in lines:
        fields = line.split()
        if len(fields) == 4 and fields[0] == "wave":
            t.append(float(fields[1]))
            out.append(float(fields[2]))
            y.append(float(fields[3]))
    return slew_fit(t, out, y, fit["VCM"])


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
    print("i_source_ua = %.6g" % (fit["I_SOURCE_A"] * 1e6))
    print("second_fit_rms = %.4g" % fit["SCALES"][""]["SECOND_RMS_ERROR"])
    printed = set(figure for _, figure, _ in FIGURES)
    for prefix, suffix in (("", ""), ("quarter_", "_quarter")):
        for name, figure, scale in SCALE_FIGURES:
            if prefix or figure not in printed:
                print("%s%s = %.6g" % (prefix, figure, fit["SCALES"][suffix][name] * scale))
    for side in ("POS", "NEG"):
        print("clamp_tap_pull_%s_mv = %.6g" % (side.lower(), fit["TAP_PULL_%s_V" % side] * 1e3))
    timing = ["block runs %.0f s" % (time.time() - started)]

    # The model's amplifier in the slew run's open loop, against the transistors' figures above
    started = time.time()
    for prefix, scale in (("", 1.0), ("quarter_", 1.0 / model_decks.DIVIDER)):
        check = model_amplifier(env, fit, scale)
        for name, figure, unit in SCALE_FIGURES[:2] + [("Y_LOW_V", "y_low_v", 1.0), ("RECOVERY_S", "recovery_us", 1e6)]:
            print("%smodel_%s = %.6g" % (prefix, figure, check[name] * unit))
    timing.append("model's amplifier %.0f s" % (time.time() - started))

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
