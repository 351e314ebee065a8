import math

import pytest

import waveform


def uneven_time(stop, count):
    # Steps that grow and shrink, as a simulator's do
    points = [0.0]
    k = 0
    while points[-1] < stop:
        k += 1
        points.append(min(stop, points[-1] + stop / count * (0.5 + (k % 7) / 6.0)))
    return points


def test_tone_amplitude_and_phase():
    t = uneven_time(1e-3, 4000)
    v = [0.3 + 0.1 * math.sin(2 * math.pi * 10e3 * x + 0.4) + 0.02 * math.sin(2 * math.pi * 30e3 * x) for x in t]
    amplitude, phase = waveform.tone(t, v, 10e3, 0.0, 1e-3)
    assert amplitude == pytest.approx(0.1, rel=2e-3)
    # sin(wt + 0.4) = cos(wt + 0.4 - pi/2)
    assert phase == pytest.approx(0.4 - math.pi / 2, abs=5e-3)


def test_tone_rejects_part_periods():
    t = uneven_time(1e-3, 1000)
    v = [math.sin(2 * math.pi * 10e3 * x) for x in t]
    with pytest.raises(waveform.MeasureError):
        waveform.tone(t, v, 10e3, 0.0, 0.95e-3)


def test_mean_of_a_ramp():
    t = uneven_time(1.0, 300)
    v = [2.0 * x for x in t]
    assert waveform.mean(t, v, 0.25, 0.75) == pytest.approx(1.0, rel=1e-6)


def test_settle_time_of_a_decay():
    # 0.5 exp(-t/tau) falls inside 10 mV at tau ln(50)
    tau = 1e-4
    t = uneven_time(2e-3, 20000)
    v = [0.6 + 0.5 * math.exp(-x / tau) for x in t]
    settled = waveform.settle_time(t, v, 0.6, 0.01, 0.0, 2e-3)
    assert settled == pytest.approx(tau * math.log(50), rel=2e-3)


def test_settle_time_of_a_ringing_decay_from_below():
    tau = 2e-4
    t = uneven_time(3e-3, 30000)
    v = [0.6 - 0.3 * math.exp(-x / tau) * math.cos(2 * math.pi * 10e3 * x) for x in t]
    settled = waveform.settle_time(t, v, 0.6, 0.01, 0.0, 3e-3)
    # The envelope meets 10 mV at tau ln(30); the last exit lies within a period before it
    assert tau * math.log(30) - 1e-4 < settled <= tau * math.log(30) + 1e-6


def test_settle_time_unsettled_and_quiet():
    t = uneven_time(1e-3, 1000)
    assert waveform.settle_time(t, [0.7] * len(t), 0.6, 0.01, 0.0, 1e-3) is None
    assert waveform.settle_time(t, [0.605] * len(t), 0.6, 0.01, 0.2e-3, 1e-3) == 0.2e-3


def test_first_crossing_direction():
    t = uneven_time(1e-3, 1000)
    v = [math.sin(2 * math.pi * 1e3 * x) for x in t]
    rising = waveform.first_crossing(t, v, 0.0, 0.1e-3, rising=True)
    falling = waveform.first_crossing(t, v, 0.0, 0.1e-3, rising=False)
    assert falling == pytest.approx(0.5e-3, abs=1e-6)
    assert rising is None or rising > falling
    assert waveform.first_crossing(t, v, 2.0, 0.0) is None


def test_peak_deviation_both_signs():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert waveform.peak_deviation(t, [0.6, 0.9, 0.6, 0.1, 0.6], 0.6, 0.0, 4.0) == pytest.approx(0.5)
    assert waveform.peak_deviation(t, [0.6, 0.1, 0.6, 0.9, 0.6], 0.6, 0.0, 4.0) == pytest.approx(0.5)


def test_bad_input_fails():
    with pytest.raises(waveform.MeasureError):
        waveform.mean([0.0, 1.0], [1.0], 0.0, 1.0)
    with pytest.raises(waveform.MeasureError):
        waveform.mean([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.0, 1.0)
    with pytest.raises(waveform.MeasureError):
        waveform.mean([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)
    with pytest.raises(waveform.MeasureError):
        waveform.value_at([0.0, 1.0], [1.0, 1.0], 3.0)
