"""Print bench figures as 'name = value' from the waveforms a deck wrote.

Run after a deck, in the project's root, with SIGNOFF_DIR naming the run folder
(or --dir). Every figure that can't be made ends the run with an error.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure

WINDOW_S = 200e-9  # holds whole periods of every tone on the 5 MHz grid


def _signals(args, names):
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR", "."))
    return measure.read_wrdata(folder / args.file, names)


def gain(args):
    data = _signals(args, ["out"])
    start = data["time"][-1] - WINDOW_S if args.start is None else args.start
    amplitude = measure.tone_amplitude(data["time"], data["out"], args.freq, start, WINDOW_S)
    print(f"{args.name} = {measure.gain_db(amplitude, args.reference):.4f}")
    print(f"{args.name}_if_mv = {amplitude * 1e3:.4f}")


def bandwidth(args):
    data = _signals(args, ["out"])
    start = data["time"][-1] - WINDOW_S
    gains = []
    for frequency in args.freqs:
        amplitude = measure.tone_amplitude(data["time"], data["out"], frequency, start, WINDOW_S)
        gains.append(measure.gain_db(amplitude, args.reference))
        print(f"gain_{frequency / 1e6:g}mhz_db = {gains[-1]:.4f}")
    print(f"{args.name} = {measure.bandwidth_hz(args.freqs, gains) / 1e6:.4f}")


def settle(args):
    data = _signals(args, ["out"])
    times, amplitudes = measure.envelope(data["time"], data["out"], args.freq, args.step)
    final = amplitudes[-1]
    seconds = measure.settle_time(times, amplitudes, final, args.tolerance, args.origin)
    print(f"{args.name} = {seconds * 1e6:.4f}")
    print(f"{args.name}_final_gain_db = {measure.gain_db(final, args.reference):.4f}")


def offset(args):
    data = _signals(args, ["out", "ref"])
    mean = measure.mean_difference(data["time"], data["out"], data["ref"], args.start, args.length)
    print(f"{args.name} = {mean * 1e3:.4f}")


def intercept(args):
    """IIP3 from two tones: the input level plus half the gap between a tone and its IM3 product."""
    data = _signals(args, ["out"])
    start = data["time"][-1] - WINDOW_S
    low, high = sorted(args.freqs)
    tones = [measure.tone_amplitude(data["time"], data["out"], f, start, WINDOW_S) for f in (low, high)]
    products = [measure.tone_amplitude(data["time"], data["out"], f, start, WINDOW_S) for f in (2 * low - high, 2 * high - low)]
    if min(products) <= 0:
        raise measure.MeasurementError("no third-order product found")
    gap_db = 20 * math.log10(np.mean(tones) / np.mean(products))
    print(f"{args.name}_im3_dbc = {-gap_db:.4f}")
    print(f"{args.name} = {args.input_dbm + gap_db / 2:.4f}")

    # second order from the difference tone, which lands inside the IF band
    difference = measure.tone_amplitude(data["time"], data["out"], high - low, start, WINDOW_S)
    if difference <= 0:
        raise measure.MeasurementError("no second-order product found")
    gap2_db = 20 * math.log10(np.mean(tones) / difference)
    print(f"im2_dbc = {-gap2_db:.4f}")
    print(f"iip2_dbm = {args.input_dbm + gap2_db:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="launchmix.post")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--reference", type=float, default=measure.RF_REFERENCE_V, help="RF amplitude at the matched input, V")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("gain")
    one.add_argument("file")
    one.add_argument("--freq", type=float, required=True)
    one.add_argument("--start", type=float)
    one.add_argument("--name", default="gain_db")
    one.set_defaults(run=gain)

    many = commands.add_parser("bandwidth")
    many.add_argument("file")
    many.add_argument("--freqs", type=float, nargs="+", required=True)
    many.add_argument("--name", default="if_bw_mhz")
    many.set_defaults(run=bandwidth)

    wake = commands.add_parser("settle")
    wake.add_argument("file")
    wake.add_argument("--freq", type=float, required=True)
    wake.add_argument("--origin", type=float, required=True, help="time of enable, s")
    wake.add_argument("--step", type=float, default=5e-9)
    wake.add_argument("--tolerance", type=float, default=1.0, help="dB")
    wake.add_argument("--name", default="settle_us")
    wake.set_defaults(run=settle)

    level = commands.add_parser("offset")
    level.add_argument("file")
    level.add_argument("--start", type=float, required=True)
    level.add_argument("--length", type=float, default=WINDOW_S)
    level.add_argument("--name", default="offset_mv")
    level.set_defaults(run=offset)

    two = commands.add_parser("iip3")
    two.add_argument("file")
    two.add_argument("--freqs", type=float, nargs=2, required=True)
    two.add_argument("--input-dbm", type=float, required=True)
    two.add_argument("--name", default="iip3_dbm")
    two.set_defaults(run=intercept)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except measure.MeasurementError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
