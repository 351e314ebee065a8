import math

import pytest

import hazard_map
import hazard_record

CLAMPED = "recovery tt: fx=1, trim_code=21, preload1_v=0.6, preload2_v=-0.6, settle_ms=0.44, tail_mv=0.0001\n"
RINGING = "recovery tt: trim_code=21, preload1_v=0.6, preload2_v=-0.6, settle_ms=3, tail_mv=410\n"
COLUMNS = ["v(vcm)", "v2", "idd", "source1", "source2", "source3", "sink1", "sink2", "sink3"]


def test_recovery_tells_the_two_runs_apart():
    text = hazard_record.recovery(hazard_record.recovery_figures(CLAMPED), hazard_record.recovery_figures(RINGING))
    assert "With the clamps the filter left the preload and settled within 0.44 ms." in text
    assert "With the clamps removed the filter stayed in the oscillatory mode" in text


def test_missing_or_short_recovery_output_fails():
    with pytest.raises(ValueError):
        hazard_record.recovery_figures("no such line\n")
    with pytest.raises(ValueError):
        hazard_record.recovery_figures("recovery tt: trim_code=21, settle_ms=0.4\n")


def test_recovery_says_when_neither_run_entered_the_mode():
    settled = CLAMPED.replace("settle_ms=0.44", "settle_ms=0.70")
    found = hazard_record.recovery_figures
    assert "the mode was not triggered without the clamps either" in hazard_record.recovery(found(CLAMPED),
                                                                                            found(settled))
    assert "not triggered" not in hazard_record.recovery(found(CLAMPED), found(RINGING))


def test_netlist_comes_from_the_last_line():
    assert hazard_record.netlist("Not a sign-off. Schematic of ota, clamp; runs in x\n") == "the schematic"
    extracted = "Not a sign-off. Schematic of trim_array, comparator, sg13g2_buf_1, sg13g2_inv_1; runs in x\n"
    assert hazard_record.netlist(extracted) == "the extracted core"
    with pytest.raises(ValueError):
        hazard_record.netlist("recovery tt: settle_ms=0.4\n")


def test_model_judge_tells_decay_lock_and_held_output():
    period = 1e-4
    decaying = [(k * period, 0.6 * 0.5 ** k) for k in range(80)]
    assert hazard_map.judge(decaying, 1e-12)[0] == "decays"
    locked = [(k * period, 0.3) for k in range(80)]
    assert hazard_map.judge(locked, 0.3)[0] == "locked"
    held = [(k * period, 0.3) for k in range(5)]
    assert hazard_map.judge(held, 0.55)[0] == "held"


def lock_table(path, amplitude, frequency=7.5e3, held=0.0, source=0.5e-6, sink=0.3e-6, stop=8e-3):
    """A lock run's table on a 2 us grid: v2 about a vcm of 0.6 V, and the output legs."""
    lines = [" ".join(["time"] + COLUMNS)]
    steps = int(round(stop / 2e-6))
    for k in range(steps + 1):
        time = k * 2e-6
        wave = math.sin(2 * math.pi * frequency * time)
        v2 = 0.6 + held + amplitude * wave
        legs = [source * (1 + wave), source, source]
        lines.append(" ".join("%.9g" % value for value in [time, 0.6, v2, 9e-6] + legs + [sink] * 3))
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_transistor_measure_reads_a_lock(tmp_path):
    found = hazard_map.measure(lock_table(tmp_path / "lock.txt", 0.28))
    assert found["verdict"] == "locked"
    assert found["v2_amplitude_mv"] == pytest.approx(280, rel=1e-3)
    assert found["v2_khz"] == pytest.approx(7.5, rel=2e-3)
    assert found["sink1_left_pct"] == pytest.approx(0, abs=0.5)
    assert found["sink2_left_pct"] == pytest.approx(500 / 3, rel=1e-6)


def test_transistor_measure_tells_rest_and_a_held_output(tmp_path):
    assert hazard_map.measure(lock_table(tmp_path / "rest.txt", 0.0005))["verdict"] == "decays"
    held = hazard_map.measure(lock_table(tmp_path / "held.txt", 0.0, held=0.29))
    assert held["verdict"] == "held"
    assert held["v2_amplitude_mv"] == pytest.approx(290)


def test_transistor_measure_refuses_a_short_run(tmp_path):
    with pytest.raises(hazard_map.MapError):
        hazard_map.measure(lock_table(tmp_path / "short.txt", 0.28, stop=6e-3))


def point(divider, verdict, clamped=1, trigger="opposite_rails", amplitude=280.0, khz=7.5):
    found = {"way": "whole", "corner": "tt", "divider": divider, "clamped": clamped, "trigger": trigger,
             "verdict": verdict, "v2_amplitude_mv": amplitude}
    if verdict == "locked":
        found["v2_khz"] = khz
    return found


def test_first_lock_is_the_largest_locking_scale():
    points = [point(4, "decays"), point(6, "decays"), point(8, "locked"), point(12, "held"),
              point(6, "decays", trigger="burst")]
    assert hazard_record.first_lock(points, "tt", "whole", 1)["divider"] == 8
    assert hazard_record.first_lock(points, "tt", "whole", 0) is None


def test_agreement_counts_a_missed_scale_and_a_missed_frequency():
    grid = [2, 3, 4, 6, 8, 12]
    transistors = {"points": [point(d, "locked" if d >= 8 else "decays") for d in grid]}
    close = {"points": [point(d, "locked" if d >= 6 else "decays", amplitude=300.0, khz=7.6) for d in grid]}
    text, misses = hazard_record.agreement(transistors, close)
    assert misses == 0
    far = {"points": [point(d, "locked" if d >= 3 else "decays", khz=8.0) for d in grid]}
    text, misses = hazard_record.agreement(transistors, far)
    assert misses == 3
    assert "missed" in text
