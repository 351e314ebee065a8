import math

import pytest

import loopgain


def two_pole_probe(freq, gain, p1, p2, r_out, z_in):
    """Tian's two runs on a unilateral loop with a known return ratio.

    The driver is e = -A(s) v(y) behind r_out, the load z_in, the probe from
    the driver node x to y.
    """
    v1, i1, v2, i2, exact = [], [], [], [], []
    for f in freq:
        s = 2j * math.pi * f
        a = gain / ((1 + s / p1) * (1 + s / p2))
        exact.append(a * z_in / (z_in + r_out))
        # Run 1: v(x) - v(y) = 1 and (e - vx)/r_out = vy/z_in with e = -a vy
        vx = (a + r_out / z_in) / (1 + a + r_out / z_in)
        v1.append(vx)
        i1.append((vx - 1) / z_in)
        # Run 2: 1 A into x, vy = vx, (e - vx)/r_out + 1 = vx/z_in
        vx = 1 / (1 / z_in + (1 + a) / r_out)
        v2.append(vx)
        i2.append(vx / z_in)
    return v1, i1, v2, i2, exact


def test_return_ratio_matches_the_loop():
    freq = [10 ** (1 + k / 20) for k in range(140)]
    v1, i1, v2, i2, exact = two_pole_probe(freq, 1000.0, 2 * math.pi * 1e3, 2 * math.pi * 1e6, 1e3, 10e3)
    ratios = loopgain.return_ratio(v1, i1, v2, i2)
    for got, want in zip(ratios, exact):
        assert abs(got - want) <= 1e-9 * abs(want)


def test_phase_margin_of_two_poles():
    p1, p2 = 2 * math.pi * 1e2, 2 * math.pi * 1e6
    freq = [10 ** (1 + k / 200) for k in range(1400)]
    ratios = [1e4 / ((1 + 2j * math.pi * f / p1) * (1 + 2j * math.pi * f / p2)) for f in freq]
    crossing, margin = loopgain.phase_margin(freq, ratios)
    # Exact unity crossing of the two-pole loop, by bisection
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(1e4 / ((1 + 2j * math.pi * middle / p1) * (1 + 2j * math.pi * middle / p2))) > 1:
            low = middle
        else:
            high = middle
    exact_f = low
    w = 2 * math.pi * crossing
    exact_margin = 180 - math.degrees(math.atan(w / p1) + math.atan(w / p2))
    assert crossing == pytest.approx(exact_f, rel=0.002)
    assert margin == pytest.approx(exact_margin, abs=0.2)
    assert 50 < margin < 60


def test_margin_falls_with_a_lower_second_pole():
    freq = [10 ** (1 + k / 100) for k in range(700)]
    wide = [1e4 / ((1 + 1j * f / 1e2) * (1 + 1j * f / 3e6)) for f in freq]
    narrow = [1e4 / ((1 + 1j * f / 1e2) * (1 + 1j * f / 3e5)) for f in freq]
    assert loopgain.phase_margin(freq, narrow)[1] < loopgain.phase_margin(freq, wide)[1] - 20
    assert loopgain.phase_margin(freq, wide)[1] > loopgain.phase_margin(freq, narrow)[1]


def test_a_reversed_probe_fails():
    # A probe turned round flips the sign of T, which reads as positive feedback
    freq = [10 ** (1 + k / 100) for k in range(600)]
    ratios = [-10 / (1 + 1j * f / 1e3) for f in freq]
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(freq, ratios)


def test_bad_input_fails():
    with pytest.raises(loopgain.LoopError):
        loopgain.return_ratio([1], [1, 2], [1], [1])
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin([1.0, 2.0], [0.5, 0.2])
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin([1.0, 2.0], [5.0, 3.0])
