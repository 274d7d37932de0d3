import pytest

from launchmix import datasheet_plots

RECORD = """# Power sweep

## tt

| RF input | Model gain | Transistor gain | Model minus transistors |
|---|---|---|---|
| -40 dBm | 17.41 dB | 17.60 dB | -0.19 dB |
| -35 dBm | 17.40 dB | not run | |

## ss_cold

| RF input | Model gain | Transistor gain | Model minus transistors |
|---|---|---|---|
| -10 dBm | 12.00 dB | 11.50 dB | +0.50 dB |
"""


def test_power_sweep_rows(tmp_path):
    record = tmp_path / "power_sweep.md"
    record.write_text(RECORD)
    rows = datasheet_plots.power_sweep(record)
    assert ("tt", "model", -40.0, 17.41) in rows
    assert ("tt", "transistors", -40.0, 17.60) in rows
    assert ("tt", "model", -35.0, 17.40) in rows
    assert not any(row[:3] == ("tt", "transistors", -35.0) for row in rows)
    assert ("ss_cold", "transistors", -10.0, 11.50) in rows


def test_power_sweep_without_table_fails(tmp_path):
    record = tmp_path / "power_sweep.md"
    record.write_text("# Power sweep\n\nnothing here\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.power_sweep(record)


def test_offset_samples(tmp_path):
    (tmp_path / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "offset,tt sample 1,0.16,mV,schematic\n"
        "offset,tt sample 2,1.32,mV,schematic\n"
        "offset_untrimmed,tt sample 1,30.1,mV,schematic\n"
        "gain,tt,17.0,dB,schematic\n")
    assert datasheet_plots.sample_rows(tmp_path, "offset") == {1: 0.16, 2: 1.32}
    assert datasheet_plots.sample_rows(tmp_path, "offset_untrimmed") == {1: 30.1}
