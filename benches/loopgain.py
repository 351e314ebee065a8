"""Loop gain by Tian's two-injection method, and its phase margin.

The loop is opened by a series voltage source from the driving node x to the
loaded node, and a shunt current source that injects into x. Run 1 drives the
voltage source, run 2 the current source. With V = v(x) and I = the current
through the voltage source in each run, the return ratio is

    T = -1 / (1 - 1 / (2 (I1 V2 - V1 I2) + V1 + I2))

and T is positive at low frequency for negative feedback (M. Tian et al.,
"Striving for small-signal stability", IEEE Circuits and Devices Magazine,
2001).
"""

import cmath
import math


class LoopError(Exception):
    pass


def return_ratio(v1, i1, v2, i2):
    if not (len(v1) == len(i1) == len(v2) == len(i2)):
        raise LoopError("the two runs have different lengths")
    ratios = []
    for a, b, c, d in zip(v1, i1, v2, i2):
        denominator = 2 * (b * c - a * d) + a + d
        if denominator == 0 or denominator == 1:
            raise LoopError("degenerate injection data")
        ratios.append(-1 / (1 - 1 / denominator))
    return ratios


def phase_margin(freq, ratios):
    """Unity crossing of |T| (falling) and the phase margin there, in degrees.

    The phase is unwrapped from the lowest frequency, where T of a negative
    feedback loop lies between 0 and -90 degrees (one dominant pole). A phase
    outside -135 to +45 degrees there means a probe turned round.
    """
    if len(freq) != len(ratios) or len(freq) < 2:
        raise LoopError("frequency and loop gain do not match")
    if abs(ratios[0]) <= 1:
        raise LoopError("loop gain is below 1 at the lowest frequency")
    phases = []
    for value in ratios:
        phase = math.degrees(cmath.phase(value))
        if phases:
            while phase - phases[-1] > 180:
                phase -= 360
            while phase - phases[-1] < -180:
                phase += 360
        phases.append(phase)
    if not -135 < phases[0] < 45:
        raise LoopError("the loop is not negative feedback at the lowest frequency")
    for k in range(1, len(freq)):
        m0, m1 = abs(ratios[k - 1]), abs(ratios[k])
        if m0 > 1 >= m1:
            # Interpolate in log frequency and log magnitude.
            share = math.log(m0) / (math.log(m0) - math.log(m1))
            crossing = math.exp(math.log(freq[k - 1]) + share * (math.log(freq[k]) - math.log(freq[k - 1])))
            phase = phases[k - 1] + share * (phases[k] - phases[k - 1])
            return crossing, 180.0 + phase
    raise LoopError("loop gain never falls through 1")
