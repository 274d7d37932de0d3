from launchmix import crossings_record

LOGS = {
    "s11": "s11_db = -11.5",
    "tia_loop": "phase_margin_deg = 80.2",
    "startup": "settle_us = 0.28",
    "comp": "trip_mv = -1.99e-01\nkick_shift_mv = -2.83e-01",
    "trimdac": "dnl_max_lsb          =  2.5e-03 from=  1e-06 to=  2e-06",
    "bypass": "closed_us = 0.47\nhold_closed_ns = 154.8\nkick_mv = 0.83",
}


def make_work(tmp_path, corner, skip=()):
    for bench, text in LOGS.items():
        if bench in skip:
            continue
        folder = tmp_path / f"{bench}.{corner}" / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"Circuit: {bench}\n{text}\n")
    values = tmp_path / f"conv.{corner}" / "spec"
    values.mkdir(parents=True)
    (values / "values.csv").write_text("row,where,value,unit,netlist\n"
                                       f"gain_lo_drive,{corner} plo_dbm=0,16.8,dB,schematic\n"
                                       f"gain_lo_drive,{corner} plo_dbm=3,17.0,dB,schematic\n")


def test_every_figure_in_its_column(tmp_path):
    make_work(tmp_path, "ss_cold")
    lines, missing = crossings_record.record(tmp_path, ["ss_cold"])
    assert missing == []
    assert "| ss_cold | 17.00 dB | 16.80 dB | 0.20 dB | yes |" in lines
    assert lines[-1] == "| ss_cold | -11.50 | 80.2 | 0.280 | -0.283 | 0.0025 | 0.47 | 155 | 0.83 |"


def test_a_missing_run_is_listed(tmp_path):
    make_work(tmp_path, "ff_hot", skip=("bypass",))
    lines, missing = crossings_record.record(tmp_path, ["ff_hot"])
    assert lines[-1].endswith("| missing | missing | missing |")
    assert missing == ["bypass at ff_hot: no closed_us", "bypass at ff_hot: no hold_closed_ns",
                       "bypass at ff_hot: no kick_mv"]
    assert crossings_record.main([str(tmp_path), "ff_hot"]) == 1
