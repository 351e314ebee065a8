import math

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

def test_largest_slope_steps_over_the_feedthrough():
    t = uneven_time(4e-6, 4000)
    v = []
    for x in t:
        level = 0.4 + min(max(x - 1e-6, 0.0) * 0.7e6, 0.4)
        # 10 ns spike of 10 mV at the edge
        if 1e-6 <= x < 1.01e-6:
            level += 0.01 * math.sin(math.pi * (x - 1e-6) / 10e-9)
        v.append(level)
    assert model.largest_slope(t, v, 0.9e-6, 3.9e-6, True) == pytest.approx(0.7e6, rel=1e-3)
    with pytest.raises(waveform.MeasureError):
        model.largest_slope(t, v, 0.9e-6, 3.9e-6, False)
    with pytest.raises(waveform.MeasureError):
        model.largest_slope(t, v, 0.9e-6, 5e-6, True)


def test_falling_slope_is_positive():
    t = uneven_time(4e-6, 4000)
    v = [0.8 - min(max(x - 1e-6, 0.0) * 0.5e6, 0.4) for x in t]
    assert model.largest_slope(t, v, 0.9e-6, 3.9e-6, False) == pytest.approx(0.5e6, rel=1e-3)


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

def test_loop_deck_sets_the_code_and_the_calibration_lines():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    text = model_decks.loop_deck(env, "core.spice", 5, 2e-3, "loop.txt").splitlines()
    assert "vt0 t0 0 {vdd}" in text and "vt2 t2 0 {vdd}" in text
    assert "vt1 t1 0 0" in text and "vt5 t5 0 0" in text
    assert "vin_on in_on 0 0" in text and "vq_on q_on 0 0" in text
    assert "vneg_on neg_on 0 {vdd}" in text and "vcmp_en cmp_en 0 0" in text
    assert "tran 0.1u 0.002 0 0.25u" in text
    assert any(line.startswith("vkick kick 0 pwl(0 {vdd} 2e-05 {vdd}") for line in text)
