"""Offset bench: the trim search of one mismatch seed, then its code written back at other ends.

Run by signoff as a command bench, once for each sample, in the project's root. The
search runs at the corner's own temperature and supply (27 C and 1.8 V at tt). Each
write-back is its own ngspice run of the same netlist and seed, at the temperature and
supply named by --ends, and prints the offset after enable and the code it found in
the register.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import measure

ROOT = Path.cwd()
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# ngspice lowers the truncation-error tolerance trtol from 7 to 1 for the whole circuit
# whenever XSPICE devices are present, as the offset decks' logic and bridges are.
# xtrtol keeps the analog default of 7: with steps of at most 29 ps, a write-back then
# reads within 0.03 mV of a 10 ps fixed-step run, closer than trtol 1 at 39 ps (0.06 mV),
# in about half the CPU time (doc/failures.rst, CI time). Decks without XSPICE devices
# are not affected.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set xtrtol=7
"""
UNTRIMMED_WINDOW = (380e-9, 200e-9)  # start and length of each offset window
TRIMMED_WINDOW = (1.2e-6, 100e-9)  # once the reference filter has closed after done
WRITEBACK_WINDOW = (1.03e-6, 100e-9)  # to the end of the write-back run
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


class BenchError(RuntimeError):
    """A run that failed or printed less than the bench needs."""


def parse_ends(text):
    """'-40:1.62,85:1.98' as [(temperature in C, supply in V), ...]."""
    ends = []
    for item in filter(None, text.split(",")):
        try:
            temp, vdd = item.split(":")
            ends.append((float(temp), float(vdd)))
        except ValueError:
            raise argparse.ArgumentTypeError(f"{item!r} is not TEMP:VDD") from None
    return ends


def end_label(temp, vdd):
    """A figure-name part for an end, such as m40c_1v62."""
    sign = "m" if temp < 0 else ""
    return f"{sign}{abs(temp):g}c_{vdd:.2f}".replace(".", "v")


def inline(path, vvp):
    """The lines of a deck file with its .include lines replaced by the files they name."""
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines.extend(inline((path.parent / match.group(1)).resolve(), vvp))
        else:
            lines.append(line.replace("$ROOT/build/rtl/lm_trim.vvp", str(vvp)))
    return lines


def retarget(header, temp, vdd):
    """The header of the sample at another temperature and supply, nothing else changed."""
    swaps = [
        (r"^\.temp\s+\S+$", f".temp {temp:g}"),
        (r"^\.param vdd=\S+$", f".param vdd={vdd:g}"),
        (r"^\.param vddd=\S+$", f".param vddd={vdd:g}"),
    ]
    for pattern, text in swaps:
        header, count = re.subn(pattern, text, header, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"the header has {count} lines matching {pattern}, expected one")
    return header


def compose(deck, header, netlist, vvp, params=""):
    """A whole deck: the title, the sample's header, the cells, then the bench's own lines."""
    body = inline(deck, vvp)
    title, rest = body[0], body[1:]
    control = next((i for i, line in enumerate(rest) if line.strip().lower() == ".control"), None)
    if control is None:
        raise BenchError(f"{deck}: no .control section")
    cells = [f".include {netlist}", f".include {os.path.expandvars(KIT_CELLS)}"]
    return "\n".join([title, header, *cells, *rest[:control], params, *rest[control:]]) + "\n"


def printed(text, pattern=VALUE):
    """{name: value} of the lines of a log that match pattern, the last one of each name."""
    values = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def simulate(folder, text):
    """Runs one deck in its own folder and returns the values it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    output = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in output.splitlines() if re.match(r"^\s*error", line, re.IGNORECASE)]
    if status != 0 or errors:
        raise BenchError(f"ngspice failed in {folder} (exit {status}): {'; '.join(errors[:3])}")
    return printed(output)


def offset_mv(folder, window):
    data = measure.read_wrdata(folder / "offset.txt", ["out", "ref"])
    return 1e3 * measure.mean_difference(data["time"], data["out"], data["ref"], *window)


def needed(values, name, folder):
    if name not in values:
        raise BenchError(f"{folder}/run.log prints no {name}")
    return values[name]


def run(ends):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    # Icarus reads its compiled design from the run folder, one copy a run
    vvp = folder / "lm_trim.vvp"
    shutil.copyfile(ROOT / "build/rtl/lm_trim.vvp", vvp)

    # SEARCH
    search = folder / "search"
    values = simulate(search, compose(ROOT / "benches/offset.sp", header, netlist, vvp))
    code = int(round(needed(values, "code_final", search)))
    trimmed = offset_mv(search, TRIMMED_WINDOW)
    print(f"offset_untrimmed_mv = {offset_mv(search, UNTRIMMED_WINDOW):.4f}")
    print(f"offset_mv = {trimmed:.4f}")
    print(f"code_found = {code}")
    print(f"scan_errors = {needed(values, 'scan_errors', search):g}")

    # WRITE-BACKS
    results = []
    for temp, vdd in ends:
        label = end_label(temp, vdd)
        place = folder / f"writeback_{label}"
        text = compose(ROOT / "benches/offset_writeback.sp", retarget(header, temp, vdd), netlist, vvp,
                       params=f".param scan_word={code}")
        values = simulate(place, text)
        written = int(round(needed(values, "code_written", place)))
        offset = offset_mv(place, WRITEBACK_WINDOW)
        print(f"offset_{label}_mv = {offset:.4f}")
        print(f"code_{label} = {written}")
        results.append((temp, vdd, offset, written))

    if results:
        worst = max(results, key=lambda result: abs(result[2]))
        print(f"offset_writeback_mv = {worst[2]:.4f}")
        print(f"writeback_code_errors = {sum(written != code for *_, written in results)}")
    for temp, vdd, offset, _ in results:
        if abs(temp - float(os.environ.get("SIGNOFF_TEMP", "nan"))) < 1e-9 and abs(vdd - float(os.environ.get("SIGNOFF_VDD", "nan"))) < 1e-9:
            print(f"writeback_repeat_mv = {offset - trimmed:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="launchmix.trim_bench")
    parser.add_argument("--ends", type=parse_ends, default=[], metavar="TEMP:VDD,...",
                        help="temperature and supply of each write-back, e.g. --ends=-40:1.62,85:1.98")
    args = parser.parse_args(argv)
    try:
        run(args.ends)
    except (BenchError, measure.MeasurementError, KeyError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
