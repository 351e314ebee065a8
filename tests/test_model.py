import math
import os

import pytest

import model
import model_sim
import model_decks
import waveform


def uneven_time(stop, count):
    points = [0.0]
    k = 0
    while points[-1] < stop:
        k += 1
        points.append(min(stop, points[-1] + stop / count * (0.5 + (k % 7) / 6.0)))
    return points


def growing_sine(t, freq, start, top, tau):
    """A sine whose envelope grows from start and levels off at top."""
    values = []
    for x in t:
        envelope = top / (1 + (top / start - 1) * math.exp(-x / tau))
        values.append(0.6 + envelope * math.sin(2 * math.pi * freq * x))
    return values


# Frequency of the loop

def test_frequency_of_a_settled_oscillation():
    t = uneven_time(3e-3, 30000)
    v = growing_sine(t, 7.3e3, 0.03, 0.26, 1e-4)
    cycles = model.cycles_of(t, v, [0.6] * len(t))
    frequency, amplitude = model.oscillation(cycles)
    assert frequency == pytest.approx(7.3e3, rel=1e-4)
    assert amplitude == pytest.approx(0.26, rel=2e-3)


def test_crossings_are_rising_and_interpolated():
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    v = [0.5, 0.7, 0.5, 0.3, 0.5, 0.9]
    cycles = model.cycles_of(t, v, [0.6] * len(t))
    assert [when for when, _ in cycles] == [pytest.approx(0.5), pytest.approx(4.25)]
    assert cycles[1][1] == pytest.approx(0.3)


def test_a_loop_still_growing_is_refused():
    t = uneven_time(3e-3, 30000)
    v = growing_sine(t, 7.3e3, 0.001, 0.26, 4e-4)
    cycles = model.cycles_of(t, v, [0.6] * len(t))
    with pytest.raises(waveform.MeasureError):
        model.oscillation(cycles)


def test_too_few_crossings_fail():
    t = uneven_time(0.5e-3, 5000)
    v = [0.6 + 0.2 * math.sin(2 * math.pi * 5e3 * x) for x in t]
    with pytest.raises(waveform.MeasureError):
        model.oscillation(model.cycles_of(t, v, [0.6] * len(t)))
    with pytest.raises(waveform.MeasureError):
        model.cycles_of(t, v, [0.6])


def test_model_lines_are_read():
    text = "VCD info: none\ncycle 1.0e-4 0.25\ncycle 2.0e-4 0.26\ndone\nbench.sv:90: $finish called\n"
    assert model_sim.cycles(text.splitlines()) == [(1.0e-4, 0.25), (2.0e-4, 0.26)]


@pytest.mark.parametrize("text", [
    "cycle 1.0e-4 0.25\ncycle 2.0e-4 0.26\n",
    "cycle 1.0e-4 0.25\ncycle 2.0e-4\ndone\n",
    "cycle 1.0e-4 x\ndone\n",
    "cycle 1.0e-4 0.25\nFATAL: a model parameter is out of its range\ndone\n",
])
def test_bad_model_output_fails(text):
    with pytest.raises(model_sim.ModelError):
        model_sim.cycles(text.splitlines())


def test_clamps_reached_on_the_lower_side():
    assert model.reaches_clamps(0.20, [0.30, 0.28], [0.06, 0.05])
    assert model.reaches_clamps(0.20, [0.28, 0.30], [0.05, 0.06])
    assert not model.reaches_clamps(0.17, [0.30, 0.28], [0.06, 0.05])


# Clamp

def clamp_sweep(knee_pos, decade_pos, knee_neg, decade_neg):
    volts = [-0.5 + 0.002 * k for k in range(501)]
    currents = []
    for x in volts:
        current = 1e-7 * 10 ** ((x - knee_pos) / decade_pos) - 1e-7 * 10 ** ((-x - knee_neg) / decade_neg)
        currents.append(current)
    return volts, currents


@pytest.mark.parametrize("pos, neg", [((0.31, 0.07), (0.28, 0.05)), ((0.28, 0.05), (0.31, 0.07))])
def test_clamp_knees_and_decades_each_side(pos, neg):
    fit = model.clamp_fit(*clamp_sweep(pos[0], pos[1], neg[0], neg[1]))
    assert fit["CLAMP_KNEE_POS_V"] == pytest.approx(pos[0], abs=2e-4)
    assert fit["CLAMP_DECADE_POS_V"] == pytest.approx(pos[1], abs=2e-4)
    assert fit["CLAMP_KNEE_NEG_V"] == pytest.approx(neg[0], abs=2e-4)
    assert fit["CLAMP_DECADE_NEG_V"] == pytest.approx(neg[1], abs=2e-4)


def test_a_clamp_that_never_conducts_fails():
    volts, currents = clamp_sweep(0.9, 0.06, 0.3, 0.06)
    with pytest.raises(model.FitError):
        model.clamp_fit(volts, currents)
    with pytest.raises(model.FitError):
        model.clamp_fit(volts, currents[:-1])


# Amplifier slope

def test_slope_steps_over_the_feedthrough():
    t = uneven_time(4e-6, 4000)
    v = []
    for x in t:
        level = 0.4 + min(max(x - 1e-6, 0.0) * 0.7e6, 0.4)
        # 10 ns spike of 10 mV at the edge
        if 1e-6 <= x < 1.01e-6:
            level += 0.01 * math.sin(math.pi * (x - 1e-6) / 10e-9)
        v.append(level)
    assert model.slope_between(t, v, 0.9e-6, 0.45, 0.75) == pytest.approx(0.7e6, rel=1e-3)
    with pytest.raises(waveform.MeasureError):
        model.slope_between(t, v, 0.9e-6, 0.75, 0.45)
    with pytest.raises(waveform.MeasureError):
        model.slope_between(t, v, 0.9e-6, 0.45, 0.85)


def test_falling_slope_is_positive():
    t = uneven_time(4e-6, 4000)
    v = [0.8 - min(max(x - 1e-6, 0.0) * 0.5e6, 0.4) for x in t]
    assert model.slope_between(t, v, 0.9e-6, 0.75, 0.45) == pytest.approx(0.5e6, rel=1e-3)


def open_loop(vcm=0.6, fall=0.5e6, rise=0.4e6, delay=1e-6, low=0.33, high=1.19):
    """Output and y of the slew run: down to the rail, held, then up after a delay."""
    t = uneven_time(50e-6, 50000)
    out, y = [], []
    for x in t:
        if x < model_decks.SLEW_DOWN:
            level, gate = vcm, 0.85
        elif x < model_decks.SLEW_UP:
            level, gate = max(0.0, vcm - fall * (x - model_decks.SLEW_DOWN)), high
        else:
            level, gate = min(1.2, rise * max(0.0, x - model_decks.SLEW_UP - delay)), low
        out.append(level)
        y.append(gate)
    return t, out, y


def test_slew_range_and_recovery_of_the_open_loop():
    t, out, y = open_loop()
    fit = model.slew_fit(t, out, y, 0.6)
    assert fit["OPEN_FALL_V_S"] == pytest.approx(0.5e6, rel=1e-3)
    assert fit["OPEN_RISE_V_S"] == pytest.approx(0.4e6, rel=1e-3)
    assert fit["Y_HIGH_V"] == pytest.approx(1.19)
    assert fit["Y_LOW_V"] == pytest.approx(0.33)
    assert fit["RECOVERY_S"] == pytest.approx(1e-6 + model.RECOVERY_RISE / 0.4e6, rel=1e-2)


def test_an_output_stuck_at_its_rail_fails():
    t, out, y = open_loop(rise=0.0)
    with pytest.raises(waveform.MeasureError):
        model.slew_fit(t, out, y, 0.6)


def test_steered_slew_undoes_the_partial_steering():
    miller, gbw, slope = 0.7e-12, 1.3e6, 0.6e6
    slew = model.steered(slope, miller, gbw)
    gm = 2 * math.pi * gbw * miller
    current = slew * miller
    assert current * math.tanh(model_decks.SLEW_STEP * gm / current) == pytest.approx(miller * slope, rel=1e-9)
    assert slew > slope


# Second stage and the bias laws

@pytest.mark.parametrize("spec, threshold, slope", [(2.7e-6, 0.33, 0.028), (4e-6, 0.42, 0.035)])
def test_second_stage_law_is_recovered(spec, threshold, slope):
    vsg = [0.1 + 0.005 * k for k in range(160)]
    currents = [spec * model.channel(v, threshold, slope) for v in vsg]
    fit = model.second_stage_fit(vsg, currents)
    assert fit["SECOND_SPEC_A"] == pytest.approx(spec, rel=2e-2)
    assert fit["SECOND_THRESHOLD_V"] == pytest.approx(threshold, abs=2e-3)
    assert fit["SECOND_SLOPE_V"] == pytest.approx(slope, rel=2e-2)
    assert fit["SECOND_RMS_ERROR"] < 1e-2


def test_a_second_stage_without_current_fails():
    with pytest.raises(model.FitError):
        model.second_stage_fit([0.1, 0.2, 0.3], [0.0, 1e-9, 2e-9])


def test_power_law_through_full_and_quarter_bias():
    assert model.power_law(2.24e-6, 2.24e-6 / model_decks.DIVIDER) == pytest.approx(1.0)
    assert model.power_law(1.0, 0.5) == pytest.approx(0.5)
    with pytest.raises(model.FitError):
        model.power_law(1.0, 0.0)


def test_clamp_current_at_a_tap():
    volts, currents = clamp_sweep(0.30, 0.075, 0.30, 0.075)
    assert model.current_at(volts, currents, 0.30) == pytest.approx(1e-7, rel=1e-3)
    assert model.current_at(volts, currents, -0.225) == pytest.approx(1e-8, rel=1e-3)
    with pytest.raises(model.FitError):
        model.current_at(volts, currents, 0.6)


def test_laws_put_the_quarter_bias_knee_where_it_was_found():
    full = {"SLEW_RISE_V_S": 0.6e6, "SLEW_FALL_V_S": 0.6e6, "GBW_HZ": 1.3e6, "G_Y_S": 17e-9, "I_SINK_A": 2.2e-6,
            "Y_LOW_V": 0.33, "REPLICA_POS_A": 1e-7, "REPLICA_NEG_A": 1e-7, "TAP_POS_V": 0.90, "TAP_NEG_V": 0.30,
            "CLAMP_KNEE_POS_V": 0.30, "CLAMP_KNEE_NEG_V": 0.30, "CLAMP_DECADE_POS_V": 0.075,
            "CLAMP_DECADE_NEG_V": 0.075}
    quarter = dict(full, SLEW_RISE_V_S=0.15e6, SLEW_FALL_V_S=0.15e6, GBW_HZ=0.325e6, G_Y_S=4.25e-9,
                   I_SINK_A=0.55e-6, Y_LOW_V=0.37, REPLICA_POS_A=0.25e-7, REPLICA_NEG_A=0.25e-7,
                   TAP_POS_V=0.93, TAP_NEG_V=0.27, CLAMP_KNEE_POS_V=0.37, CLAMP_KNEE_NEG_V=0.36)
    law = model.laws(full, quarter)
    for name in ("TAIL_POWER", "GBW_POWER", "G_Y_POWER", "SINK_POWER", "CLAMP_REPLICA_POWER"):
        assert law[name] == pytest.approx(1.0)
    assert law["Y_LOW_DECADE_V"] == pytest.approx(-0.04 / math.log10(4))
    assert law["TAP_PULL_POS_V"] == pytest.approx(0.04)
    assert law["TAP_PULL_NEG_V"] == pytest.approx(0.04)
    for side, knee in (("POS", 0.37), ("NEG", 0.36)):
        moved = law["CLAMP_PULL_%s_V" % side] * 0.75 - 0.075 * math.log10(0.25)
        assert 0.30 + moved == pytest.approx(knee)


# Comparator

def comparator_response(trip_up, trip_down, delay_up, delay_down, vdd=1.2):
    points = model_decks.comparator_points()
    t = uneven_time(points[-1][0], 40000)
    difference = []
    for x in t:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= x <= t1:
                difference.append(v0 + (v1 - v0) * (x - t0) / (t1 - t0) if t1 > t0 else v1)
                break
    events = []
    state = False
    for x, d in zip(t, difference):
        if not state and d >= trip_up:
            state = True
            events.append((x + delay_up, True))
        elif state and d <= trip_down:
            state = False
            events.append((x + delay_down, False))
    out = []
    for x in t:
        level = 0.0
        for when, high in events:
            if x >= when:
                level = vdd if high else 0.0
        out.append(level)
    return t, difference, out


@pytest.mark.parametrize("trips, delays", [((0.005, -0.002), (0.3e-6, 0.2e-6)),
                                           ((0.002, -0.005), (0.2e-6, 0.3e-6))])
def test_comparator_trips_and_delays(trips, delays):
    t, difference, out = comparator_response(trips[0], trips[1], delays[0], delays[1])
    fit = model.comparator_fit(t, difference, out, 1.2)
    assert fit["CMP_HYST_V"] == pytest.approx(trips[0] - trips[1], abs=2e-4)
    assert fit["CMP_OFFSET_V"] == pytest.approx((trips[0] + trips[1]) / 2, abs=2e-4)
    assert fit["CMP_DELAY_RISE_S"] == pytest.approx(delays[0], abs=0.05e-6)
    assert fit["CMP_DELAY_FALL_S"] == pytest.approx(delays[1], abs=0.05e-6)
    assert fit["CMP_DELAY_S"] == pytest.approx(sum(delays) / 2, abs=0.05e-6)


def test_a_stuck_comparator_fails():
    t, difference, out = comparator_response(0.005, -0.002, 0.3e-6, 0.2e-6)
    with pytest.raises(model.FitError):
        model.comparator_fit(t, difference, [0.0] * len(t), 1.2)


# Decks

BIAS = """.subckt bias vcm vbn vgn vgp vdd vss
X1 vdd net_1 vss rhigh l=0.105m w=0.5u b=0
X2 start_tap off1 vss rhigh l=99u w=0.5u b=0
X3 net_1 degen vss rhigh l=0.105m w=0.5u b=0
X4 tap51 vdd vss rhigh l=50u w=1u b=0
Cw1 net_1 vss 1e-15
.ends bias
.subckt ota inp inn out vbn vdd vss
X5 vdd y out vdd sg13_lv_pmos w=6u l=1u
.ends ota
"""


def test_divided_bias_lengthens_only_the_constant_gm_resistor():
    lines = model_decks.divided_bias(BIAS, 4, "bias_quarter").splitlines()
    assert lines[0] == ".subckt bias_quarter vcm vbn vgn vgp vdd vss"
    assert lines[-1] == ".ends bias_quarter"
    assert "X1 vdd net_1 vss rhigh l=420u w=0.5u b=0" in lines
    assert "X3 net_1 degen vss rhigh l=420u w=0.5u b=0" in lines
    assert "X2 start_tap off1 vss rhigh l=99u w=0.5u b=0" in lines
    assert "X4 tap51 vdd vss rhigh l=50u w=1u b=0" in lines


def test_divided_bias_of_the_schematic_cell():
    with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "bias.spice")) as handle:
        lines = model_decks.divided_bias(handle.read(), 4, "bias_quarter").splitlines()
    assert [line.split(" ;")[0] for line in lines if line.startswith("xrcell")] == \
        ["xrcell vdd degen vss rhigh w=0.5u l=840u"]


def test_a_bias_without_its_resistor_path_is_refused():
    with pytest.raises(model_decks.DeckError):
        model_decks.divided_bias(BIAS.replace("net_1 degen", "net_2 degen"), 4, "bias_quarter")
    with pytest.raises(model_decks.DeckError):
        model_decks.divided_bias(BIAS.replace(".subckt bias ", ".subckt biased "), 4, "bias_quarter")


def test_probed_amplifier_brings_out_y():
    lines = model_decks.probed_amplifier(BIAS).splitlines()
    assert lines[0] == ".subckt ota_probe inp inn out vbn vdd vss y"
    assert lines[-1] == ".ends ota_probe"
    with pytest.raises(model_decks.DeckError):
        model_decks.probed_amplifier(BIAS.replace(" y out", " g out"))


def test_slew_steps_go_down_then_up():
    assert model_decks._steps(1) == "pwl(0 0 %g 0 %g -0.075 %g -0.075 %g 0.075)" % (
        model_decks.SLEW_DOWN, model_decks.SLEW_DOWN + model_decks.SLEW_EDGE, model_decks.SLEW_UP,
        model_decks.SLEW_UP + model_decks.SLEW_EDGE)
    assert model_decks._steps(-1).endswith(" -0.075)")


def test_loop_deck_sets_the_code_and_the_calibration_lines():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    text = model_decks.loop_deck(env, "core.spice", 5, 2e-3, "loop.txt").splitlines()
    assert "vt0 t0 0 {vdd}" in text and "vt2 t2 0 {vdd}" in text
    assert "vt1 t1 0 0" in text and "vt5 t5 0 0" in text
    assert "vin_on in_on 0 0" in text and "vq_on q_on 0 0" in text
    assert "vneg_on neg_on 0 {vdd}" in text and "vcmp_en cmp_en 0 0" in text
    assert "tran 0.1u 0.002 0 0.25u" in text
    assert any(line.startswith("vkick kick 0 pwl(0 {vdd} 2e-05 {vdd}") for line in text)
