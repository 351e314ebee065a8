import pytest

import hazard_record

CLAMPED = "recovery tt: fx=1, trim_code=21, preload1_v=0.6, preload2_v=-0.6, settle_ms=0.44, tail_mv=0.0001\n"
RINGING = "recovery tt: trim_code=21, preload1_v=0.6, preload2_v=-0.6, settle_ms=3, tail_mv=410\n"


def test_record_tells_the_two_runs_apart():
    text = hazard_record.record(hazard_record.figures(CLAMPED), hazard_record.figures(RINGING), "day")
    assert "With the clamps the filter left the preload and settled within 0.44 ms." in text
    assert "With the clamps removed the filter stayed in the oscillatory mode" in text


def test_missing_or_short_output_fails():
    with pytest.raises(ValueError):
        hazard_record.figures("no such line\n")
    with pytest.raises(ValueError):
        hazard_record.figures("recovery tt: trim_code=21, settle_ms=0.4\n")


def test_record_says_when_neither_run_entered_the_mode():
    settled = CLAMPED.replace("settle_ms=0.44", "settle_ms=0.70")
    text = hazard_record.record(hazard_record.figures(CLAMPED), hazard_record.figures(settled), "day")
    assert "the mode was not triggered without the clamps either" in text
    ringing = hazard_record.record(hazard_record.figures(CLAMPED), hazard_record.figures(RINGING), "day")
    assert "not triggered" not in ringing


def test_netlist_comes_from_the_last_line():
    assert hazard_record.netlist("Not a sign-off. Schematic of ota, clamp; runs in x\n") == "the schematic"
    extracted = "Not a sign-off. Schematic of trim_array, comparator, sg13g2_buf_1, sg13g2_inv_1; runs in x\n"
    assert hazard_record.netlist(extracted) == "the extracted core"
    with pytest.raises(ValueError):
        hazard_record.netlist("recovery tt: settle_ms=0.4\n")
