import pytest

from launchmix import logic_bench

RUN = """FAIL range 4: code: offset -60.000 mV, code 00011, expected 00100
checks = 961
failures = 1
benches/logic/lm_trim_tb.sv:456: $finish called at 290638500000 (1fs)
"""


def test_counts_are_read():
    assert logic_bench.parse_counts(RUN, ["checks", "failures"]) == {"checks": 961, "failures": 1}


def test_missing_count_fails():
    text = RUN.replace("failures = 1\n", "")
    with pytest.raises(logic_bench.BenchError, match="failures"):
        logic_bench.parse_counts(text, ["checks", "failures"])


def test_count_printed_twice_fails():
    with pytest.raises(logic_bench.BenchError, match="twice"):
        logic_bench.parse_counts(RUN + "checks = 12\n", ["checks", "failures"])


def test_count_that_is_not_a_number_fails():
    with pytest.raises(logic_bench.BenchError, match="not a count"):
        logic_bench.parse_counts(RUN.replace("failures = 1", "failures = x"), ["checks", "failures"])


def test_clock_limit_stop_has_no_counts():
    text = "stopped at the clock limit (40000 clocks) before the end of the checks\n"
    assert logic_bench.reported_lines(text) == [text.strip()]
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_counts(text, ["checks", "failures"])


def test_failed_checks_are_reported():
    assert logic_bench.reported_lines(RUN) == [RUN.splitlines()[0]]
