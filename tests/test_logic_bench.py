import pytest

from launchmix import logic_bench

# Start and end of lm_trim_tb's log with tests/faults/scan_store.patch planted
RUN = """FAIL scan read at 23.100 mV, 5 clocks, scan_in 0: code unchanged: code 11010 at clock 1 after scan_en fell, 10101 before the scan
FAIL scan read at 23.100 mV, 5 clocks, scan_in 0: if_out unchanged: residual -22.660 mV after the scan, 0.220 mV before
checks = 1066
failures = 36
benches/logic/lm_trim_tb.sv:453: $finish called at 325738500000 (1fs)
"""


def test_counts_are_read():
    assert logic_bench.parse_counts(RUN, ["checks", "failures"]) == {"checks": 1066, "failures": 36}


def test_missing_count_fails():
    text = RUN.replace("failures = 36\n", "")
    with pytest.raises(logic_bench.BenchError, match="failures"):
        logic_bench.parse_counts(text, ["checks", "failures"])


def test_count_printed_twice_fails():
    with pytest.raises(logic_bench.BenchError, match="twice"):
        logic_bench.parse_counts(RUN + "checks = 12\n", ["checks", "failures"])


def test_count_that_is_not_a_number_fails():
    with pytest.raises(logic_bench.BenchError, match="not a count"):
        logic_bench.parse_counts(RUN.replace("failures = 36", "failures = x"), ["checks", "failures"])


def test_clock_limit_stop_has_no_counts():
    text = "stopped at the clock limit (40000 clocks) before the end of the checks\n"
    assert logic_bench.reported_lines(text) == [text.strip()]
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_counts(text, ["checks", "failures"])


def test_failed_checks_are_reported():
    assert logic_bench.reported_lines(RUN) == RUN.splitlines()[:2]
