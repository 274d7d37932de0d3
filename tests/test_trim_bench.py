import argparse

import pytest

from launchmix import trim_bench

HEADER = """* tt sample 3
.option seed=3
.temp 27
.param vdd=1.8
.param vddd=1.8
"""


def test_ends_parse_in_order():
    assert trim_bench.parse_ends("-40:1.62,85:1.98") == [(-40.0, 1.62), (85.0, 1.98)]
    assert trim_bench.parse_ends("85:1.98,-40:1.62") == [(85.0, 1.98), (-40.0, 1.62)]


def test_garbled_end_fails():
    with pytest.raises(argparse.ArgumentTypeError):
        trim_bench.parse_ends("-40/1.62")


def test_labels_keep_sign_and_supply():
    assert trim_bench.end_label(-40, 1.62) == "m40c_1v62"
    assert trim_bench.end_label(85, 1.98) == "85c_1v98"


def test_retarget_changes_only_temperature_and_supplies():
    text = trim_bench.retarget(HEADER, -40, 1.62)
    assert ".temp -40\n" in text and ".param vdd=1.62\n" in text and ".param vddd=1.62\n" in text
    assert ".option seed=3\n" in text and "27" not in text


def test_retarget_fails_on_a_header_without_temperature():
    with pytest.raises(trim_bench.BenchError):
        trim_bench.retarget(HEADER.replace(".temp 27\n", ""), 85, 1.98)
