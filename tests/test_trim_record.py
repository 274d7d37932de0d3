from pathlib import Path

from launchmix import trim_record

CASES = Path(__file__).parent / "cases"


def test_seed_rows_and_misses():
    lines, missing = trim_record.record(trim_record.read(CASES / "trim_values.csv"), ["ss"], 2)
    assert "| 1 | -12.50 | 13 | +1.25 | -3.50 | +2.00 |" in lines
    assert lines[-1] == "Seeds outside +-20 mV after trim or write-back: 1 (ss seed 2: offset +21.50 mV)"
    assert missing == ["ss seed 2: no hot_high"]


def test_corner_without_values_is_missing():
    _, missing = trim_record.record(trim_record.read(CASES / "trim_values.csv"), ["ff"], 1)
    assert len(missing) == len(trim_record.COLUMNS)
