"""Per-seed table of a trim record from the values.csv that signoff sim leaves."""

import argparse
import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

# row of the record's configuration, column heading, format
COLUMNS = [
    ("untrimmed", "Untrimmed (mV)", "{:+.2f}"),
    ("code", "Code", "{:.0f}"),
    ("offset", "Trimmed (mV)", "{:+.2f}"),
    ("cold_low", "-40 C, 1.62 V (mV)", "{:+.2f}"),
    ("hot_high", "85 C, 1.98 V (mV)", "{:+.2f}"),
]
LIMIT_MV = 20.0
OFFSETS = ("offset", "cold_low", "hot_high")
WHERE = re.compile(r"^(\S+) sample (\d+)$")


class RecordError(RuntimeError):
    """A values file that lacks a figure the record needs."""


def read(path):
    """{corner: {seed: {row: value}}} from values.csv."""
    table = defaultdict(lambda: defaultdict(dict))
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            match = WHERE.match(line["where"])
            if match:
                table[match.group(1)][int(match.group(2))][line["row"]] = float(line["value"])
    return table


def record(table, corners, seeds):
    lines, misses, missing = [], [], []
    for corner in corners:
        lines += [f"### {corner}", "",
                  "| Seed | " + " | ".join(heading for _, heading, _ in COLUMNS) + " |",
                  "|---" * (len(COLUMNS) + 1) + "|"]
        for seed in range(1, seeds + 1):
            values = table.get(corner, {}).get(seed, {})
            cells = []
            for row, _, form in COLUMNS:
                if row in values:
                    cells.append(form.format(values[row]))
                else:
                    cells.append("missing")
                    missing.append(f"{corner} seed {seed}: no {row}")
            lines.append(f"| {seed} | " + " | ".join(cells) + " |")
            for row in OFFSETS:
                if row in values and abs(values[row]) > LIMIT_MV:
                    misses.append(f"{corner} seed {seed}: {row} {values[row]:+.2f} mV")
        lines.append("")
    lines.append(f"Seeds outside +-{LIMIT_MV:g} mV after trim or write-back: {len(misses)}"
                 + ("" if not misses else " (" + "; ".join(misses) + ")"))
    return lines, missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="launchmix.trim_record")
    parser.add_argument("values", type=Path)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--seeds", type=int, default=20)
    args = parser.parse_args(argv)
    lines, missing = record(read(args.values), args.corners.split(","), args.seeds)
    print("\n".join(lines))
    if missing:
        print("Error: " + "; ".join(missing[:5]), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
