import os
import re

import pytest

import logic

CASE_LOG = """PASS code_12: cal_done after 2651 clocks, limit 6000
FAIL code_12: code 9, ideal 12 (10.000 kHz there)
PASS code_12: cal_err 0
logic_tb code_12: 2 passed, 1 failed
benches/logic_tb.sv:244: $finish called at 2701000000 (1ps)
"""

RESET_LOG = """PASS power-up, no clock: every output known
FAIL reset in RETRY, clock stopped: 2 unknown (trim 010101, in_on x, q_on 1, neg_on 0, cmp_en 0, kick 1, cal_done 0, cal_err x)
logic_reset_tb: 20 resets, 2 unknown outputs, 0 states not reached
"""


def test_case_failures_are_counted_and_named():
    failed, lines = logic.case_result(CASE_LOG, "code_12")
    assert failed == 1
    assert lines == ["FAIL code_12: code 9, ideal 12 (10.000 kHz there)"]


def test_case_log_without_its_summary_fails():
    with pytest.raises(logic.BenchError):
        logic.case_result(CASE_LOG.replace("logic_tb code_12: 2 passed, 1 failed\n", ""), "code_12")
    with pytest.raises(logic.BenchError):
        logic.case_result(CASE_LOG, "code_50")
    with pytest.raises(logic.BenchError):
        logic.case_result(CASE_LOG.replace("1 failed", "one failed"), "code_12")
    with pytest.raises(logic.BenchError):
        logic.case_result(CASE_LOG + "logic_tb code_12: 2 passed, 1 failed\n", "code_12")


def test_case_count_must_match_its_lines():
    with pytest.raises(logic.BenchError):
        logic.case_result(CASE_LOG.replace("1 failed", "2 failed"), "code_12")
    with pytest.raises(logic.BenchError):
        logic.case_result(CASE_LOG.replace("FAIL code_12", "PASS code_12"), "code_12")


def test_reset_unknowns_are_counted():
    unknown, unreached, lines = logic.reset_result(RESET_LOG)
    assert (unknown, unreached) == (2, 0)
    assert len(lines) == 1 and lines[0].startswith("FAIL reset in RETRY, clock stopped")


def test_reset_states_not_reached_are_counted():
    unknown, unreached, _ = logic.reset_result(RESET_LOG.replace("0 states not reached", "3 states not reached"))
    assert (unknown, unreached) == (2, 3)


def test_reset_log_needs_its_summary():
    with pytest.raises(logic.BenchError):
        logic.reset_result(RESET_LOG.splitlines()[0])
    with pytest.raises(logic.BenchError):
        logic.reset_result(RESET_LOG.replace("0 states", "no states"))


def test_failure_lines_do_not_read_as_figures():
    for line in logic.failures_of(CASE_LOG + RESET_LOG):
        assert "=" not in line


def test_case_parameters_reach_the_testbench():
    flags = logic.parameter_flags("rc_0p59_span_low", {"RC_FACTOR": 0.59, "SPAN": 1, "GBW_HZ": 0.78e6})
    assert flags[0] == '-Plogic_tb.CASE="rc_0p59_span_low"'
    assert '-Plogic_tb.SEQUENCE="calibrate"' in flags
    assert "-Plogic_tb.RC_FACTOR=0.59" in flags
    assert "-Plogic_tb.GBW_HZ=780000.0" in flags
    flags = logic.parameter_flags("typical", {"SEQUENCE": "typical"})
    assert flags == ['-Plogic_tb.CASE="typical"', '-Plogic_tb.SEQUENCE="typical"']


def test_span_names_are_model_parameters():
    with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "model_parameters.svh")) as handle:
        declared = set(re.findall(r"parameter real\s+(\w+)", handle.read()))
    for parameters in [logic.TYPICAL] + list(logic.SPAN.values()):
        assert set(parameters) <= declared


def test_span_ends_bracket_the_typical_fit():
    assert set(logic.SPAN["low"]) == set(logic.SPAN["high"]) == set(logic.TYPICAL)
    for name, typical in logic.TYPICAL.items():
        assert logic.SPAN["low"][name] <= typical <= logic.SPAN["high"][name], name
    assert logic.SPAN["low"]["GBW_HZ"] < logic.SPAN["high"]["GBW_HZ"]
