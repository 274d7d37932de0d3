import pytest

from launchmix import lo_drive


def write(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_drop_is_high_minus_low(tmp_path):
    values = write(tmp_path / "a.csv", ["gain_lo_drive,ss_cold plo_dbm=0,14.5,dB,schematic",
                                        "gain_lo_drive,ss_cold plo_dbm=3,16.0,dB,schematic"])
    assert lo_drive.drops(lo_drive.gains([values])) == [("ss_cold", 16.0, 14.5, 1.5)]


def test_largest_drop_first_in_either_order(tmp_path):
    first = write(tmp_path / "a.csv", ["gain_lo_drive,tt plo_dbm=0,16.8,dB,schematic",
                                       "gain_lo_drive,tt plo_dbm=3,17.0,dB,schematic"])
    second = write(tmp_path / "b.csv", ["gain_lo_drive,sf_cold plo_dbm=3,16.8,dB,schematic",
                                        "gain_lo_drive,sf_cold plo_dbm=0,15.6,dB,schematic"])
    for order in ([first, second], [second, first]):
        corners = [row[0] for row in lo_drive.drops(lo_drive.gains(order))]
        assert corners == ["sf_cold", "tt"]


def test_missing_level_fails(tmp_path):
    values = write(tmp_path / "a.csv", ["gain_lo_drive,tt plo_dbm=3,17.0,dB,schematic"])
    with pytest.raises(lo_drive.RecordError):
        lo_drive.drops(lo_drive.gains([values]))


def test_garbled_or_absent_file_fails(tmp_path):
    values = write(tmp_path / "a.csv", ["gain_lo_drive,tt,17.0,dB,schematic"])
    with pytest.raises(lo_drive.RecordError):
        lo_drive.gains([values])
    with pytest.raises(lo_drive.RecordError):
        lo_drive.gains([tmp_path / "none.csv"])
