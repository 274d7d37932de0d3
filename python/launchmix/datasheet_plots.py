"""Datasheet curves as small PNG plots, from the folder of a signoff run of launchmix.

    python3 -m launchmix.datasheet_plots build/signoff/launchmix/spec doc/plots

Needs matplotlib, which only this script imports. Every curve is taken from the files
that the named run wrote; a missing file or figure ends the script with an error.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import trim_record

CORNERS = ["tt", "ss_cold", "ff_hot"]
FIGURE = re.compile(r"^\s*(gain_([0-9.]+)mhz_db)\s*=\s*([-+0-9.eE]+)\s*$")
SIZE = (4.8, 3.2)


class PlotError(RuntimeError):
    """A run folder that lacks what a plot needs."""


def if_response(run, corner):
    """IF frequencies in MHz and gains in dB printed by the ifbw bench at a corner."""
    log = run / "ifbw" / corner / "post.log"
    if not log.is_file():
        raise PlotError(f"no {log}")
    points = []
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            points.append((float(match.group(2)), float(match.group(3))))
    if len(points) < 3:
        raise PlotError(f"{log} prints {len(points)} gains, expected at least 3")
    points.sort()
    return np.array(points).T


def s11_curve(run, corner):
    """Frequencies in GHz and S11 in dB written by the s11 bench at a corner."""
    path = run / "s11" / corner / "s11.txt"
    if not path.is_file():
        raise PlotError(f"no {path}")
    data = np.loadtxt(path)
    return data[:, 0] / 1e9, data[:, 1]


def sample_rows(run, row):
    """Values of a row over the mismatch samples at tt, by sample number."""
    path = run / "values.csv"
    if not path.is_file():
        raise PlotError(f"no {path}")
    samples = trim_record.read(path).get("tt", {})
    values = {seed: figures[row] for seed, figures in samples.items() if row in figures}
    if not values:
        raise PlotError(f"{path} holds no samples of {row}")
    return values


def power_sweep(record):
    """Rows of the power-sweep record: corner, source, RF power in dBm, gain in dB."""
    if not record.is_file():
        raise PlotError(f"no {record}")
    rows = []
    corner = None
    for line in record.read_text().splitlines():
        if line.startswith("## "):
            corner = line[3:].strip() if line[3:].strip() in CORNERS else None
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if corner is None or len(cells) < 3 or not re.fullmatch(r"[-0-9]+ dBm", cells[0]):
            continue
        power = float(cells[0].split()[0])
        for source, cell in (("model", cells[1]), ("transistors", cells[2])):
            match = re.fullmatch(r"([-+0-9.]+) dB", cell)
            if match:
                rows.append((corner, source, power, float(match.group(1))))
    if not rows:
        raise PlotError(f"{record} holds no table of RF power against model and transistor gain")
    return rows


def save_plot(figure, axes, path, xlabel, ylabel, title, legend_size=8, which="major"):
    """Labels, grid and legend of a plot, then its PNG file."""
    import matplotlib.pyplot as plt

    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which=which, alpha=0.3)
    axes.legend(fontsize=legend_size)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_all(run, out, record, label):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out.mkdir(parents=True, exist_ok=True)

    # GAIN AGAINST IF FREQUENCY
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, gain = if_response(run, corner)
        axes.semilogx(frequency, gain, marker="o", label=corner)
    axes.axhline(6, color="grey", linestyle=":", linewidth=1)
    save_plot(figure, axes, out / "gain_if.png", "IF frequency (MHz)", "Conversion gain (dB)",
              f"Gain against IF frequency ({label})", which="both")

    # S11
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, s11 = s11_curve(run, corner)
        axes.plot(frequency, s11, label=corner)
    axes.axhline(-9, color="grey", linestyle=":", linewidth=1)
    axes.axvspan(2.35, 2.55, color="grey", alpha=0.1)
    save_plot(figure, axes, out / "s11.png", "Frequency (GHz)", "S11 (dB)", f"Input match, quad static ({label})")

    # OFFSET BEFORE AND AFTER TRIM
    before = sample_rows(run, "offset_untrimmed")
    after = sample_rows(run, "offset")
    samples = sorted(before)
    if sorted(after) != samples:
        raise PlotError("the untrimmed and trimmed offsets cover different samples")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(samples, [before[s] for s in samples], "o", label="before trim")
    axes.plot(samples, [after[s] for s in samples], "s", label="after trim")
    for limit in (-20, 20):
        axes.axhline(limit, color="grey", linestyle=":", linewidth=1)
    axes.set_xticks(samples[::2])
    save_plot(figure, axes, out / "offset_trim.png", "Mismatch seed", "IF offset (mV)",
              f"Offset over the seeds at tt ({label})")

    # GAIN AGAINST RF POWER
    if record is not None:
        rows = power_sweep(record)
        figure, axes = plt.subplots(figsize=SIZE)
        for index, corner in enumerate(CORNERS):
            for source, style in (("model", "-"), ("transistors", "o")):
                points = sorted((power, gain) for c, s, power, gain in rows if c == corner and s == source)
                if points:
                    power, gain = np.array(points).T
                    axes.plot(power, gain, style, color=f"C{index}", label=f"{corner} {source}")
        save_plot(figure, axes, out / "gain_power.png", "RF power (dBm)", "Conversion gain (dB)",
                  "Gain against RF power (power-sweep record)", legend_size=7)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="launchmix.datasheet_plots")
    parser.add_argument("run", type=Path, help="spec folder of a signoff run of launchmix")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--record", type=Path, help="power-sweep record (markdown table)")
    parser.add_argument("--label", default="signoff run", help="the run named in each title")
    args = parser.parse_args(argv)
    try:
        plot_all(args.run, args.out, args.record, args.label)
    except (PlotError, OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
