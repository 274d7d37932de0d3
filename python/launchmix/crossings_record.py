"""The crossing-corner record: every bench of `make crossings` at every crossing corner."""

import argparse
import re
import sys
from pathlib import Path

from . import lo_drive
from .trim_bench import printed

# bench, printed figure, column heading, format
COLUMNS = [
    ("s11", "s11_db", "s11 (dB)", "{:.2f}"),
    ("tia_loop", "phase_margin_deg", "TIA phase margin (deg)", "{:.1f}"),
    ("startup", "settle_us", "Start-up (us)", "{:.3f}"),
    ("comp", "kick_shift_mv", "Kick shift (mV)", "{:.3f}"),
    ("trimdac", "dnl_max_lsb", "DAC step error (LSB)", "{:.4f}"),
    ("bypass", "closed_us", "Bypass off after enable (us)", "{:.2f}"),
    ("bypass", "hold_closed_ns", "Bypass off after the search (ns)", "{:.0f}"),
    ("bypass", "kick_mv", "Release step on the filtered vref (mV)", "{:.2f}"),
]
# a print line, or a .meas line with its from=, to= or at= after the value
MEASURED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)")


def figures(work):
    """{(bench, corner): {name: value}} from the run logs under work/BENCH.CORNER/spec."""
    table = {}
    for folder in sorted(Path(work).glob("*.*")):
        bench, corner = folder.name.split(".", 1)
        logs = sorted(folder.glob(f"spec/{bench}/{corner}*/run.log"))
        if logs:
            table[(bench, corner)] = printed(logs[0].read_text(errors="replace"), MEASURED)
    return table


def record(work, corners):
    lines = []
    values = sorted(Path(work).glob("conv.*/spec/values.csv"))
    lines += ["| Corner | Gain at +3 dBm | Gain at 0 dBm | Drop | Within 1 dB |", "|---|---|---|---|---|"]
    missing = []
    try:
        for corner, high, low, drop in lo_drive.drops(lo_drive.gains(values)):
            lines.append(f"| {corner} | {high:.2f} dB | {low:.2f} dB | {drop:.2f} dB | "
                         f"{'yes' if drop <= lo_drive.LIMIT_DB else 'no'} |")
    except lo_drive.RecordError as error:
        missing.append(f"conv: {error}")
    lines.append("")

    table = figures(work)
    lines.append("| Corner | " + " | ".join(heading for *_, heading, _ in COLUMNS) + " |")
    lines.append("|---" * (len(COLUMNS) + 1) + "|")
    for corner in corners:
        cells = []
        for bench, name, _, form in COLUMNS:
            value = table.get((bench, corner), {}).get(name)
            if value is None:
                missing.append(f"{bench} at {corner}: no {name}")
                cells.append("missing")
            else:
                cells.append(form.format(value))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines, missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="launchmix.crossings_record")
    parser.add_argument("work", help="folder of the crossing runs, one BENCH.CORNER folder a run")
    parser.add_argument("corners", nargs="+", help="the crossing corners, in table order")
    args = parser.parse_args(argv)
    lines, missing = record(args.work, args.corners)
    print("\n".join(lines))
    if missing:
        print("\nRuns that gave no figure:\n")
        print("\n".join(f"- {item}" for item in missing))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
