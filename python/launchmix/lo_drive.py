"""Gain with 0 dBm of LO against +3 dBm at each corner, from signoff's values.csv files."""

import argparse
import csv
import sys
from pathlib import Path

LIMIT_DB = 1.0


class RecordError(ValueError):
    """A values file that can't give both gains of a corner."""


def gains(paths, row="gain_lo_drive"):
    """{corner: {plo_dbm: gain_db}} from the rows named row."""
    table = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise RecordError(f"{path}: no such values file")
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                if record.get("row") != row:
                    continue
                try:
                    corner, condition = record["where"].split()
                    name, level = condition.split("=")
                    value = float(record["value"])
                except (KeyError, ValueError):
                    raise RecordError(f"{path}: unreadable row {record}") from None
                if name != "plo_dbm":
                    raise RecordError(f"{path}: {record['where']!r} is not at a plo_dbm")
                table.setdefault(corner, {})[float(level)] = value
    if not table:
        raise RecordError(f"no {row} rows in {', '.join(map(str, paths))}")
    return table


def drops(table, low=0.0, high=3.0):
    """[(corner, gain at high, gain at low, high minus low)], largest drop first."""
    result = []
    for corner, levels in table.items():
        if low not in levels or high not in levels:
            raise RecordError(f"{corner}: needs the gain at {low:g} and {high:g} dBm, has {sorted(levels)}")
        result.append((corner, levels[high], levels[low], levels[high] - levels[low]))
    return sorted(result, key=lambda item: item[3], reverse=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="launchmix.lo_drive")
    parser.add_argument("values", nargs="+", help="values.csv files of the crossing runs")
    args = parser.parse_args(argv)
    try:
        rows = drops(gains(args.values))
    except RecordError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print("| Corner | Gain at +3 dBm | Gain at 0 dBm | Drop | Within 1 dB |")
    print("|---|---|---|---|---|")
    for corner, high, low, drop in rows:
        print(f"| {corner} | {high:.2f} dB | {low:.2f} dB | {drop:.2f} dB | {'yes' if drop <= LIMIT_DB else 'no'} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
