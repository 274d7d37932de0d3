import argparse
import csv
import sys
import tempfile
from pathlib import Path

from . import measure, model_bench
from .trim_bench import BenchError, printed

CORNERS = ("tt", "ss_cold", "ff_hot")
POWER_DBM = tuple(range(-40, -9))
LO_DBM = (3, 2, 1, 0, -1, -2, -3, -4, -5, -6, -8, -10, -12, -14, -16, -18, -20, -22)
MODEL_RUN_S = 1.0e-6


class RecordError(ValueError):
    """A log or values file that can't give the record what it needs."""


def model_figures(path):
    """{name: value} of everything a model bench run printed, from its command.log."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such model bench log")
    figures = printed(path.read_text(errors="replace"))
    missing = [name for name in (*model_bench.MODEL_PARAMETERS, "lo_pin_amplitude_v", "vdda_v") if name not in figures]
    if missing:
        raise RecordError(f"{path}: prints no {', '.join(missing)}")
    return figures


def conv_gains(paths, condition):
    """{corner: {level: gain_db}} from the 'gain' rows of signoff values files at condition=level."""
    table = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            continue
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                if record.get("row") != "gain":
                    continue
                parts = record["where"].split()
                if len(parts) != 2 or not parts[1].startswith(f"{condition}="):
                    continue
                try:
                    level = float(parts[1].split("=")[1])
                    value = float(record["value"])
                except ValueError:
                    raise RecordError(f"{path}: unreadable row {record}") from None
                table.setdefault(parts[0], {})[level] = value
    return table


def missing_runs(paths):
    """Lines for the record naming each transistor values file that was not written."""
    absent = [str(path) for path in paths if not Path(path).is_file()]
    if not absent:
        return []
    return [f"The transistor run wrote no values file ({', '.join(absent)}), so its points are missing.", ""]


def compression_point(levels, gains, drop_db=1.0):
    """Input level where the gain first falls drop_db below its value at the lowest level, or None."""
    target = gains[0] - drop_db
    for index in range(1, len(gains)):
        if gains[index] <= target:
            share = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
            return levels[index - 1] + share * (levels[index] - levels[index - 1])
    return None


def model_gain_db(folder, figures, rf_amplitude, lo_amplitude):
    parameters = {name: figures[name] for name in model_bench.MODEL_PARAMETERS}
    data = model_bench.run_model(folder, parameters, figures["vdda_v"], rf_amplitude, lo_amplitude, run_s=MODEL_RUN_S)
    return measure.gain_db(model_bench.last_window_amplitude(data), rf_amplitude)


def text_level(value, unit="dB"):
    return "none in the sweep" if value is None else f"{value:.1f} {unit}m"


def record_start(logs, values, condition, title, intro):
    """Model figures and transistor gains by corner, and the record's lines before the first corner."""
    corners = {corner: model_figures(log) for corner, log in zip(CORNERS, logs)}
    transistor = conv_gains(values, condition)
    lines = [f"# {title}", "", *intro, "", *missing_runs(values)]
    return corners, transistor, lines


# POWER SWEEP

def power_sweep(logs, values, work, label="`make records`"):
    corners, transistor, lines = record_start(logs, values, "prf_dbm", "Power sweep", [
        "We swept the RF input from -40 to -10 dBm at 2.45 GHz with the LO at +3 dBm and read the",
        "conversion gain at 5 MHz IF. The model rows come from lm_model with the parameters that the",
        "model bench extracted at each corner; the transistor rows come from benches/conv.sp on the",
        f"extracted core at the same corner. Both were made by {label}.",
    ])
    summary = []
    for corner, figures in corners.items():
        levels, gains = [], []
        for dbm in POWER_DBM:
            rf = measure.RF_REFERENCE_V * 10 ** ((dbm + 40) / 20)
            levels.append(dbm)
            gains.append(model_gain_db(work / f"power_{corner}", figures, rf, figures["lo_pin_amplitude_v"]))
        # conv reads the IF amplitude against the -40 dBm input, so its gain at a higher
        # power comes out high by the difference
        points = {dbm: gain - (dbm + 40) for dbm, gain in transistor.get(corner, {}).items()}
        lines += [f"## {corner}", "", "| RF input | Model gain | Transistor gain | Model minus transistors |", "|---|---|---|---|"]
        for dbm, gain in zip(levels, gains):
            if dbm in points:
                lines.append(f"| {dbm} dBm | {gain:.2f} dB | {points[dbm]:.2f} dB | {gain - points[dbm]:+.2f} dB |")
            elif dbm % 5 == 0:
                lines.append(f"| {dbm} dBm | {gain:.2f} dB | not run | |")
        missing = [dbm for dbm in sorted(points) if dbm not in levels]
        if missing:
            lines.append(f"| transistor points outside the model sweep: {', '.join(map(str, missing))} | | | |")
        lines.append("")
        model_p1 = compression_point(levels, gains)
        ordered = sorted(points)
        transistor_p1 = compression_point(ordered, [points[level] for level in ordered]) if len(ordered) > 1 else None
        summary.append((corner, model_p1, transistor_p1, figures["tail_a"], figures["out_headroom_v"]))
    lines += ["## Input 1 dB compression", "", "| Corner | Model | Transistors | Fitted quad side current | Output headroom to vdda |",
              "|---|---|---|---|---|"]
    for corner, model_p1, transistor_p1, tail_a, headroom in summary:
        lines.append(f"| {corner} | {text_level(model_p1)} | {text_level(transistor_p1)} | {tail_a * 1e3:.2f} mA | {headroom:.3f} V |")
    gaps = [model_p1 - transistor_p1 for _, model_p1, transistor_p1, _, _ in summary
            if model_p1 is not None and transistor_p1 is not None]
    if gaps:
        lines += ["", f"The model's P1dB minus the transistors' is {min(gaps):+.1f} to {max(gaps):+.1f} dB over the corners."]
    lines += [
        "",
        "The transistor P1dB is interpolated between the conv points above. The model bench fits the",
        "quad side current so that lm_model loses as much gain from -40 to -15 dBm as conv does at",
        "the same corner, so the -15 dBm row agrees by construction and the other rows are a check,",
        "unless the fit keeps the side current fitted to the front run, below which alone it searches.",
        "There lm_model already loses more gain at -15 dBm than conv does, and that row shows the",
        "difference.",
        "",
    ]
    return "\n".join(lines)


# LO DRIVE

def lo_drive(logs, values, work, label="`make records`"):
    corners, transistor, lines = record_start(logs, values, "plo_dbm", "Gain against LO drive", [
        "We stepped the LO from +3 dBm down until the quad stops switching, with the RF input at",
        "-40 dBm, on lm_model with the parameters that the model bench extracted at each corner. The",
        "gate amplitude scales with the LO source, as the balun and lm_loin are linear. The transistor",
        f"points come from benches/conv.sp on the extracted core. All were made by {label}.",
    ])
    summary = []
    for corner, figures in corners.items():
        points = transistor.get(corner, {})
        levels = sorted(set(LO_DBM) | {int(level) for level in points if level == int(level)}, reverse=True)
        gains, gates = [], []
        for dbm in levels:
            scale = 10 ** ((dbm - model_bench.LO_DBM) / 20)
            gates.append(scale * figures["lo_pin_amplitude_v"] * figures["lo_gate_gain"] / 2)
            gains.append(model_gain_db(work / f"lo_{corner}", figures, measure.RF_REFERENCE_V, scale * figures["lo_pin_amplitude_v"]))
        lines += [f"## {corner}", "", "| LO drive | Gate peak | Model gain | Transistor gain |", "|---|---|---|---|"]
        for dbm, gate, gain in zip(levels, gates, gains):
            measured = f"{points[dbm]:.2f} dB" if dbm in points else ""
            lines.append(f"| {dbm:+d} dBm | {gate:.3f} V | {gain:.2f} dB | {measured} |")
        lines.append("")
        one = compression_point([-level for level in levels], gains, 1.0)
        three = compression_point([-level for level in levels], gains, 3.0)
        summary.append((corner, None if one is None else -one, None if three is None else -three))
    lines += ["## Drive where the gain falls", "", "| Corner | 1 dB under +3 dBm | 3 dB under +3 dBm |", "|---|---|---|"]
    for corner, one, three in summary:
        lines.append(f"| {corner} | {text_level(one)} | {text_level(three)} |")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="launchmix.model_records")
    parser.add_argument("record", choices=["power", "lo-drive"])
    parser.add_argument("--model", nargs=3, required=True, metavar="LOG",
                        help="command.log of the model bench at tt, ss_cold and ff_hot, in that order")
    parser.add_argument("--conv", nargs="*", default=[], metavar="CSV", help="values.csv of the conv runs")
    parser.add_argument("--work", help="folder for the model runs (default: a temporary one)")
    parser.add_argument("--label", default="`make records`", help="the run that makes the record, as the record names it")
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory() as scratch:
            work = Path(args.work or scratch)
            maker = power_sweep if args.record == "power" else lo_drive
            print(maker(args.model, args.conv, work, args.label))
    except (RecordError, BenchError, measure.MeasurementError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
