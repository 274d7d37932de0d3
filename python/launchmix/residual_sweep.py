import argparse
import re
import subprocess
import sys
from pathlib import Path

from .logic_bench import BenchError, parse_counts

SOURCES = ["benches/logic/lm_trim_residual_tb.sv", "rtl/lm_trim.sv", "rtl/lm_model.sv"]
TOP = "lm_trim_residual_tb"
SEARCH_CLOCKS = 10
SETTLING_MV = 0.01  # IF settling left at the strobe and the reading, 1 ns model step
POINT = re.compile(r"^point\s+(\S+)\s+(\d+)\s+(\S+)\s+(\d+)\s*$")
VALUE = re.compile(r"^([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$")


def parse_run(text):
    """Model figures and the sweep's points (offset mV, code, residual mV, search clocks)."""
    values = {}
    points = []
    for line in text.splitlines():
        match = POINT.match(line)
        if match:
            offset, code, residual, length = match.groups()
            points.append((float(offset), int(code), float(residual), int(length)))
            continue
        match = VALUE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    for name in ("dac_step_mv", "comp_offset_mv"):
        if name not in values:
            raise BenchError(f"no {name} printed")
    expected = parse_counts(text, ["points"])["points"]
    if len(points) != expected or not points:
        raise BenchError(f"{len(points)} points printed of {expected}")
    return values, points


def judge(values, points):
    """Each point with its residual less the comparator offset and whether it is within half a step."""
    half_step = 0.5 * values["dac_step_mv"]
    rows = []
    for offset, code, residual, length in points:
        centred = residual - values["comp_offset_mv"]
        within = abs(centred) <= half_step + SETTLING_MV and length == SEARCH_CLOCKS
        rows.append((offset, code, residual, centred, length, within))
    return rows


def record(values, rows, command):
    half_step = 0.5 * values["dac_step_mv"]
    misses = [row for row in rows if not row[5]]
    worst = max(rows, key=lambda row: abs(row[3]))
    lines = [
        "# Trim residual sweep",
        "",
        "The untrimmed IF offset of lm_model is swept over two DAC steps in 0.2 mV increments, "
        "and lm_trim searches each one with its half unit (review case R4). After done the "
        "residual must lie within half a DAC step of the comparator offset.",
        "",
        f"The table comes from `{command}` (the recipe of `make trim-residual`), which runs "
        f"benches/logic/lm_trim_residual_tb.sv on "
        f"rtl/lm_trim.sv and rtl/lm_model.sv in Icarus, with the model's own parameters (DAC step "
        f"{values['dac_step_mv']:.3f} mV, comparator offset {values['comp_offset_mv']:.3f} mV), a 1 ns "
        f"model step and a 40 MHz clock. Residuals are read 200 ns after done, and a point is within "
        f"half a step when its residual less the comparator offset is at most {half_step:.3f} mV, "
        f"with {SETTLING_MV} mV allowed for IF settling.",
        "",
        f"- {len(rows) - len(misses)} of {len(rows)} points are within half a step.",
        f"- The largest residual less the comparator offset is {worst[3]:+.3f} mV, "
        f"at {worst[0]:.1f} mV untrimmed.",
    ]
    if misses:
        lines.append("- Points outside: " + ", ".join(f"{row[0]:.1f} mV" for row in misses) + ".")
    lines += [
        "",
        "| Untrimmed offset (mV) | Code | Residual (mV) | Less comparator offset (mV) | Search clocks | Within half a step |",
        "|---|---|---|---|---|---|",
    ]
    for offset, code, residual, centred, length, within in rows:
        lines.append(f"| {offset:.1f} | {code} | {residual:+.3f} | {centred:+.3f} | {length} | "
                     f"{'yes' if within else 'no'} |")
    return "\n".join(lines) + "\n"


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    executable = folder / f"{TOP}.vvp"
    log_path = folder / f"{TOP}.log"
    with open(folder / f"{TOP}.compile.log", "w") as log:
        status = subprocess.run(["iverilog", "-g2012", "-I", "benches/logic", "-s", TOP, "-o", str(executable), *SOURCES],
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"iverilog failed (exit {status}), log in {folder / f'{TOP}.compile.log'}")
    with open(log_path, "w") as log:
        status = subprocess.run(["vvp", "-n", str(executable)], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"vvp failed (exit {status}), log in {log_path}")
    return log_path.read_text(errors="replace")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="launchmix.residual_sweep")
    parser.add_argument("--dir", type=Path, default=Path("build/work_residual"),
                        help="folder for the compiled testbench and its log")
    parser.add_argument("--record", type=Path, help="markdown file for the result table")
    args = parser.parse_args(argv)
    command = " ".join(["PYTHONPATH=python python3 -m launchmix.residual_sweep",
                        *(sys.argv[1:] if argv is None else argv)])

    try:
        values, points = parse_run(run(args.dir.resolve()))
    except (BenchError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    rows = judge(values, points)
    text = record(values, rows, command)
    print(text, end="")
    if args.record:
        args.record.write_text(text)
    misses = sum(not row[5] for row in rows)
    print(f"residual_misses = {misses}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
