import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/lm_trim.sv", "rtl/lm_model.sv"]
TESTBENCHES = [
    ("lm_trim_tb", "benches/logic/lm_trim_tb.sv", ["checks", "failures"]),
    ("lm_trim_reset_tb", "benches/logic/lm_trim_reset_tb.sv", ["unknown_outputs"]),
]
COUNT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
REPORTED = re.compile(r"^(FAIL |unknown output |wrong code |stopped at )")


class BenchError(RuntimeError):
    """A testbench that did not compile, crashed or printed less than its counts."""


def parse_counts(text, names):
    """The counts a testbench printed as 'name = N', each exactly once."""
    counts = {}
    for line in text.splitlines():
        match = COUNT.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in counts:
            raise BenchError(f"{name} printed twice")
        if not value.isdigit():
            raise BenchError(f"{name} is not a count: {value!r}")
        counts[name] = int(value)
    missing = [name for name in names if name not in counts]
    if missing:
        raise BenchError(f"no count printed for {', '.join(missing)}")
    return counts


def reported_lines(text):
    """Failed checks, unknown outputs and the clock-limit stop, as the testbenches print them."""
    return [line for line in text.splitlines() if REPORTED.match(line)]


def run_testbench(folder, top, bench, names):
    executable = folder / f"{top}.vvp"
    compile_log = folder / f"{top}.compile.log"
    command = ["iverilog", "-g2012", "-I", "benches/logic", "-s", top, "-o", str(executable), bench, *SOURCES]
    with open(compile_log, "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"iverilog failed on {bench} (exit {status}), log in {compile_log}")

    run_log = folder / f"{top}.log"
    with open(run_log, "w") as log:
        status = subprocess.run(["vvp", "-n", str(executable)], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = run_log.read_text(errors="replace")
    for line in reported_lines(text):
        print(f"{top}: {line}")
    if status != 0:
        raise BenchError(f"vvp failed on {top} (exit {status}), log in {run_log}")
    try:
        return parse_counts(text, names)
    except BenchError as error:
        raise BenchError(f"{top}: {error}, log in {run_log}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="launchmix.logic_bench")
    parser.add_argument("--dir", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/logic")),
                        help="folder for the compiled testbenches and their logs (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    args.dir.mkdir(parents=True, exist_ok=True)

    counts = {}
    try:
        for top, bench, names in TESTBENCHES:
            counts.update(run_testbench(args.dir.resolve(), top, bench, names))
    except (BenchError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    for name in ("checks", "failures", "unknown_outputs"):
        print(f"{name} = {counts[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
