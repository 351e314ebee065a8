import math

import pytest

import model_sim


def ring(f0, q, cycles=12):
    """Rising crossings and peaks of a decaying second-order ring."""
    sigma = 2 * math.pi * f0 / (2 * q)
    omega_d = math.sqrt((2 * math.pi * f0) ** 2 - sigma ** 2)
    period = 2 * math.pi / omega_d
    return [(k * period, math.exp(-sigma * k * period)) for k in range(cycles)]


def test_ring_gives_back_f0_and_q():
    f0, q = model_sim.ring_f0(ring(10e3, 5.0))
    assert f0 == pytest.approx(10e3, rel=1e-6)
    assert q == pytest.approx(5.0, rel=1e-6)


def test_short_ring_is_refused():
    with pytest.raises(model_sim.ModelError):
        model_sim.ring_f0(ring(10e3, 5.0, cycles=3))


def test_settled_frequency_needs_the_clamps():
    growing = [(k * 1e-4, 0.01 * 1.3 ** k) for k in range(12)]
    with pytest.raises(model_sim.ModelError):
        model_sim.settled_frequency(growing)
    settled = growing + [(1.2e-3 + k * 1e-4, 0.26) for k in range(6)]
    assert model_sim.settled_frequency(settled) == pytest.approx(10e3)


def test_cycles_reads_only_cycle_lines():
    lines = ["cycle 1.0e-4 0.1", "final 0.2", "cycle 2.0e-4 0.2", "done"]
    assert model_sim.cycles(lines) == [(1.0e-4, 0.1), (2.0e-4, 0.2)]


def test_parameters_must_name_every_required_value(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("VDD=1.2\n")
    with pytest.raises(model_sim.ModelError):
        model_sim.read_parameters(str(path))
    path.write_text("".join("%s=1\n" % name for name in model_sim.REQUIRED) + "GBW_HZ=abc\n")
    with pytest.raises(model_sim.ModelError):
        model_sim.read_parameters(str(path))

