import math

import pytest

import calibration
import simulate
import stability

CORE_LINES = """.subckt biquad_core vin vout vcm vdd vss
xota1 vcm n1 vout vbn vdd vss ota
xota2 vcm n2 v2 vbn vdd vss ota
.ends biquad_core
"""


def test_figures_keep_every_value():
    found = simulate.figures("pm_deg = 61.5\nnoise\n pm_deg = 58.0\nq = 5.05e0\nlabel = text\n")
    assert found == {"pm_deg": [61.5, 58.0], "q": [5.05]}


def test_failed_runs_are_reported():
    with pytest.raises(simulate.SimulationError):
        simulate.check_log("Doing analysis\nError: no such vector v(xyz)\n")
    with pytest.raises(simulate.SimulationError):
        simulate.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-3\n")
    simulate.check_log("Note: No compatibility mode selected!\nWarning: vector not saved\n")


def test_stepping_failures_pass_only_when_source_stepping_recovers():
    recovered = "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n" \
                "Note: Starting source stepping\nNote: Source stepping completed\n"
    simulate.check_log(simulate.without_recovered_stepping(recovered))
    with pytest.raises(simulate.SimulationError):
        simulate.check_log(recovered)
    unrecovered = "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
    with pytest.raises(simulate.SimulationError):
        simulate.check_log(simulate.without_recovered_stepping(unrecovered))


def test_table_reads_and_rejects(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 1\n1e-6 2\n2e-6 3\n")
    assert simulate.read_table(str(good))["v(a)"] == [1.0, 2.0, 3.0]
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n0 1\n1e-6\n2e-6 3\n")
    with pytest.raises(simulate.SimulationError):
        simulate.read_table(str(short))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1e-6 x\n2e-6 3\n")
    with pytest.raises(simulate.SimulationError):
        simulate.read_table(str(garbled))
    with pytest.raises(simulate.SimulationError):
        simulate.read_table(str(tmp_path / "missing.txt"))


def test_centre_frequency_of_a_band_pass():
    f0, q = 9.8e3, 5.0
    freq = [3e3 * 10 ** (k / 400) for k in range(400)]
    imag = []
    for f in freq:
        s = 2j * math.pi * f
        w0 = 2 * math.pi * f0
        imag.append((-(s * w0 / q) / (s * s + s * w0 / q + w0 * w0)).imag)
    assert calibration.centre_frequency({"frequency": freq, "vi": imag}) == pytest.approx(f0, rel=1e-4)
    with pytest.raises(simulate.SimulationError):
        calibration.centre_frequency({"frequency": freq, "vi": [abs(x) + 1e-3 for x in imag]})


def test_code_read_from_the_trim_pins():
    columns = {"time": [0.0, 1.0]}
    for bit in range(6):
        level = 1.2 if (44 >> bit) & 1 else 0.0
        columns["v(trim%d)" % bit] = [level, level]
    assert calibration.code_at(columns, 0.5, 1.2) == 44


def test_ramp_times_read_as_spice_writes_them():
    assert calibration.seconds("1m") == pytest.approx(1e-3)
    assert calibration.seconds("20u") == pytest.approx(20e-6)
    assert calibration.seconds("2e-3") == pytest.approx(2e-3)
    for text in ("", "fast", "1x", "-1m", "0"):
        with pytest.raises(simulate.SimulationError):
            calibration.seconds(text)


def test_reset_follows_the_ramp_and_the_tone_follows_the_reset():
    fast, slow = calibration.Timeline(20e-6), calibration.Timeline(1e-3)
    assert fast.release == pytest.approx(68e-6)
    assert slow.release == pytest.approx(0.95e-3)
    for timeline in (fast, slow):
        assert timeline.tone_start > 4e-3
        assert timeline.idle_from < timeline.tone_start < timeline.tone_from < timeline.stop
        assert (timeline.stop - timeline.tone_from) * 10e3 == pytest.approx(round((timeline.stop - timeline.tone_from) * 10e3))
    assert slow.tone_start - fast.tone_start == pytest.approx(slow.release - fast.release)


def test_probe_goes_between_amplifier_and_net():
    text = stability.probed_core(CORE_LINES, "xota2")
    lines = text.splitlines()
    assert lines[0].startswith(".subckt biquad_core_probed ")
    assert "xota2 vcm n2 tian_x vbn vdd vss ota" in lines
    assert "vtian tian_x v2 dc 0 ac {tian_u}" in lines
    assert "xota1 vcm n1 vout vbn vdd vss ota" in lines
    assert lines[-1] == ".ends biquad_core_probed"
    with pytest.raises(simulate.SimulationError):
        stability.probed_core(CORE_LINES, "xota9")
