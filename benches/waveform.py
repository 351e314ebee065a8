"""Measurements on sampled waveforms with uneven time steps."""

import math


class MeasureError(Exception):
    pass


def _check(t, v):
    if len(t) != len(v):
        raise MeasureError("time and value lengths differ")
    if len(t) < 2:
        raise MeasureError("waveform has fewer than two points")
    for a, b in zip(t, t[1:]):
        if b < a:
            raise MeasureError("time is not monotonic")


def _window(t, t0, t1):
    if t1 <= t0:
        raise MeasureError("empty window %g to %g" % (t0, t1))
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError("window %g to %g lies outside %g to %g" % (t0, t1, t[0], t[-1]))


def value_at(t, v, when):
    _check(t, v)
    if when < t[0] or when > t[-1]:
        raise MeasureError("time %g outside the waveform" % when)
    for i in range(1, len(t)):
        if t[i] >= when:
            span = t[i] - t[i - 1]
            if span == 0:
                return v[i]
            return v[i - 1] + (v[i] - v[i - 1]) * (when - t[i - 1]) / span
    return v[-1]


def _integral(t, y, t0, t1):
    # Trapezoids on the samples inside the window, with both ends interpolated.
    points = [(t0, value_at(t, y, t0))]
    points += [(a, b) for a, b in zip(t, y) if t0 < a < t1]
    points.append((t1, value_at(t, y, t1)))
    total = 0.0
    for (ta, ya), (tb, yb) in zip(points, points[1:]):
        total += 0.5 * (ya + yb) * (tb - ta)
    return total


def mean(t, v, t0, t1):
    """Time-weighted mean of v over [t0, t1]."""
    _check(t, v)
    _window(t, t0, t1)
    return _integral(t, v, t0, t1) / (t1 - t0)


def tone(t, v, freq, t0, t1):
    """Amplitude and phase (rad) of the component at freq over [t0, t1].

    The window should hold a whole number of periods.
    """
    _check(t, v)
    _window(t, t0, t1)
    if freq <= 0:
        raise MeasureError("tone frequency must be positive")
    periods = (t1 - t0) * freq
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasureError("window holds %.4f periods, not a whole number" % periods)
    w = 2 * math.pi * freq
    # Sample the window evenly, 64 points a period, from the interpolated waveform.
    count = int(round(periods)) * 64
    step = (t1 - t0) / count
    re = im = 0.0
    index = 0
    for k in range(count):
        tk = t0 + (k + 0.5) * step
        while index < len(t) - 2 and t[index + 1] < tk:
            index += 1
        ta, tb = t[index], t[index + 1]
        vk = v[index] if tb == ta else v[index] + (v[index + 1] - v[index]) * (tk - ta) / (tb - ta)
        re += vk * math.cos(w * tk)
        im += vk * math.sin(w * tk)
    re *= 2.0 / count
    im *= 2.0 / count
    return math.hypot(re, im), math.atan2(-im, re)


def first_crossing(t, v, level, start, rising=True):
    """First time after start at which v crosses level in the given direction."""
    _check(t, v)
    for i in range(1, len(t)):
        if t[i] <= start:
            continue
        a, b = v[i - 1], v[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a)
    return None


def peak_deviation(t, v, ref, t0, t1):
    """Largest |v - ref| over [t0, t1]."""
    _check(t, v)
    _window(t, t0, t1)
    inside = [abs(x - ref) for a, x in zip(t, v) if t0 <= a <= t1]
    inside += [abs(value_at(t, v, t0) - ref), abs(value_at(t, v, t1) - ref)]
    return max(inside)


def settle_time(t, v, rest, band, t0, t1):
    """Time in [t0, t1] after which v stays within rest +/- band.

    Returns t0 if v never leaves the band, and None if it is still outside
    the band at t1.
    """
    _check(t, v)
    _window(t, t0, t1)
    if abs(value_at(t, v, t1) - rest) > band:
        return None
    last = t0
    previous = (t0, value_at(t, v, t0))
    samples = [(a, b) for a, b in zip(t, v) if t0 < a < t1] + [(t1, value_at(t, v, t1))]
    for ta, va in samples:
        tp, vp = previous
        ep, ea = abs(vp - rest) - band, abs(va - rest) - band
        if ep > 0 >= ea:
            # Entering the band: interpolate on the distance to the nearer edge.
            edge = rest + band if vp > rest else rest - band
            last = tp + (edge - vp) * (ta - tp) / (va - vp) if va != vp else ta
        elif ea > 0:
            last = None
        previous = (ta, va)
    return last if last is not None else t1
