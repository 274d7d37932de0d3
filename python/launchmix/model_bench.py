import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure
from .trim_bench import ROOT, TRIMMED_WINDOW, BenchError, compose, needed, offset_mv, printed, simulate

DECKS = ROOT / "benches/model"
MODEL = ROOT / "rtl/lm_model.sv"
TRIM = ROOT / "rtl/lm_trim.sv"
SEARCH_DECK = ROOT / "benches/offset.sp"
TRIM_VVP = ROOT / "build/rtl/lm_trim.vvp"

RF_HZ = 2.45e9
LO_HZ = 2.445e9
IF_HZ = 5e6
LO_DBM = 3.0
WINDOW_S = 200e-9  # whole periods of RF, LO and IF

FRONT_LEVELS_DBM = (-40, -30, -26, -23, -20, -18, -16, -14, -12, -10)
FRONT_STEP_S = 30e-9  # each level, the last 20 ns measured (49 RF periods)
FRONT_WINDOW_S = 20e-9
SWING_RAMP = (1.1e-6, 3.1e-6, -1.6e-3, 1.0e-3)  # start, end, first and last test current
TEST_CURRENT_A = 25e-6  # each IF test tone of if_lo.sp, peak
PROBE_HZ = 40e6  # the second IF test tone, near the IF bandwidth
LO_LOW_DBM = 0.0  # the second LO drive of if_lo.sp, for the IF loss against LO amplitude
ENABLE_S = 100e-9  # pd falls in wake.sp
FIT_DBM = -15.0  # the whole path's compression is fitted here, near its P1dB
STEP_CODE = 17  # the second code of if_lo.sp, beside mid-scale
DAC_STEP_DESIGN_V = 5e-3

MODEL_PARAMETERS = (
    "step_s", "gm_rf_s", "eta_rf", "tail_a", "tail_soft_a", "lo_gate_gain", "lo_switch_v", "lo_tanh_gain",
    "lo_rise_per_v", "z_tia_ohm", "lo_loss_knee_v", "lo_loss_s_per_v2", "if_pole1_hz", "if_pole2_hz", "out_headroom_v", "out_floor_v", "out_knee_v",
    "vref_v", "offset_v", "dac_step_v", "wake_delay_s", "wake_bias_s", "wake_vref_s",
)
MODEL_STEP_S = 5e-12
MODEL_RUN_S = 1.2e-6  # the IF DC level settles well before the last 200 ns
MODEL_SAMPLE_S = 50e-12

COMMUTATION = re.compile(r"^commutation\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def source_amplitude(dbm):
    """Open-circuit peak voltage of a 50 ohm source of this available power."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


# RF STAGE AND QUAD

def parse_commutation(text):
    """(gate voltages, complex differential currents at 2.45 GHz) from the front run's log."""
    rows = [tuple(float(value) for value in match) for match in COMMUTATION.findall(text)]
    if len(rows) < 8:
        raise BenchError(f"the front run printed {len(rows)} commutation points, expected at least 8")
    rows.sort()
    gate = np.array([row[0] for row in rows])
    current = np.array([complex(row[1], row[2]) for row in rows])
    return gate, current


def lo_fundamental(gate, current, amplitude, points=2048):
    """First Fourier coefficient of the steering g(v) over a gate voltage amplitude * sin(theta)."""
    if amplitude > max(abs(gate[0]), abs(gate[-1])) + 1e-9:
        raise BenchError(f"a gate amplitude of {amplitude:.3f} V lies outside the commutation sweep")
    theta = 2 * np.pi * np.arange(points) / points
    drive = amplitude * np.sin(theta)
    steering = np.interp(drive, gate, current.real) + 1j * np.interp(drive, gate, current.imag)
    return 2 * np.mean(steering * np.sin(theta))


def commutation_shape(gate, switch_v, tanh_gain, rise_per_v):
    return tanh_gain * np.tanh(gate / switch_v) + rise_per_v * gate


def shape_fundamental(amplitude, switch_v, tanh_gain, rise_per_v, points=2048):
    theta = 2 * np.pi * np.arange(points) / points
    shape = commutation_shape(amplitude * np.sin(theta), switch_v, tanh_gain, rise_per_v)
    return 2 * np.mean(shape * np.sin(theta))


def fit_commutation(gate, current, amplitude):
    """The model's commutation (lo_switch_v, lo_tanh_gain, lo_rise_per_v), its reference
    transconductance and the measured LO fundamental.

    The steering is projected on the phase of its own LO fundamental at the stated gate
    amplitude, so that the real-valued model keeps the measured conversion, and scaled by
    its magnitude at the widest gate voltage, where the transconductance is measured. The
    fit is held to give exactly the measured fundamental at the stated amplitude.
    """
    fundamental = lo_fundamental(gate, current, amplitude)
    reference = abs(current[np.argmax(gate)])
    projected = (current * np.exp(-1j * np.angle(fundamental))).real / reference
    target = abs(fundamental) / reference
    linear = shape_fundamental(amplitude, 1.0, 0.0, 1.0)
    best = None
    for switch_v in np.geomspace(0.01, 0.5, 400):
        bent = shape_fundamental(amplitude, switch_v, 1.0, 0.0)
        # with lo_rise_per_v = (target - tanh_gain bent) / linear, the shape is linear in tanh_gain
        column = np.tanh(gate / switch_v) - gate * bent / linear
        rest = projected - gate * target / linear
        tanh_gain = float(np.dot(column, rest) / np.dot(column, column))
        rise = (target - tanh_gain * bent) / linear
        error = float(np.sum((commutation_shape(gate, switch_v, tanh_gain, rise) - projected) ** 2))
        if best is None or error < best[0]:
            best = (error, switch_v, tanh_gain, rise)
    return best[1], best[2], best[3], reference, abs(fundamental)


def read_transconductance(path):
    """(frequencies, |differential current| per volt of matched input) from gm.txt."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or len(data) < 3:
        raise BenchError(f"{path}: expected two columns of frequency and transconductance")
    return data[:, 0], data[:, 1]


def side_difference(current, tail_a, soft_a):
    """Model's quad differential current for an RF current, both sides emptying softly."""
    def side(value):
        return 0.5 * (value + np.sqrt(value * value + soft_a * soft_a))
    slope = 0.5 * (1 + tail_a / math.sqrt(tail_a ** 2 + soft_a ** 2))
    return (side(tail_a + 0.5 * current) - side(tail_a - 0.5 * current)) / slope


def side_compression_db(amplitudes, tail_a, soft_a, points=512):
    """Fundamental gain of side_difference against amplitude, in dB from small signal."""
    theta = 2 * np.pi * np.arange(points) / points
    gains = []
    for amplitude in amplitudes:
        out = side_difference(amplitude * np.sin(theta), tail_a, soft_a)
        gains.append(2 * np.mean(out * np.sin(theta)) / amplitude)
    return 20 * np.log10(np.array(gains))


def fit_sides(amplitudes, compression_db):
    """tail_a and tail_soft_a that best give the measured compression of the RF current.

    The search stops at four times the largest amplitude: a side that never empties in
    the sweep is fitted there.
    """
    amplitudes = np.asarray(amplitudes, float)
    compression_db = np.asarray(compression_db, float)
    best = None
    for tail_a in np.geomspace(amplitudes.max() / 20, 4 * amplitudes.max(), 120):
        for share in (0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0):
            model = side_compression_db(amplitudes, tail_a, share * tail_a)
            error = float(np.sum((model - compression_db) ** 2))
            if best is None or error < best[0]:
                best = (error, tail_a, share * tail_a)
    return best[1], best[2]


def front_compression(folder, levels_dbm=FRONT_LEVELS_DBM):
    """(RF current amplitudes, gain in dB from the first level) of the stepped front run."""
    data = measure.read_wrdata(folder / "front.txt", ["current"])
    amplitudes, gains = [], []
    for index, dbm in enumerate(levels_dbm):
        start = (index + 1) * FRONT_STEP_S - FRONT_WINDOW_S
        amplitude = measure.tone_amplitude(data["time"], data["current"], RF_HZ, start, FRONT_WINDOW_S)
        amplitudes.append(amplitude)
        gains.append(amplitude / (0.5 * source_amplitude(dbm)))
    return np.array(amplitudes), 20 * np.log10(np.array(gains) / gains[0])


# IF PATH

def fit_poles(frequencies, magnitudes):
    """Two real poles (Hz) and the low-frequency level from |Z(f)|, fitted in dB.

    Only the points above a tenth of the level count, where the two poles dominate.
    """
    frequencies = np.asarray(frequencies, float)
    level = float(magnitudes[0])
    measured_db = 20 * np.log10(np.asarray(magnitudes, float) / level)
    keep = measured_db > -20
    if keep.sum() < 6:
        raise BenchError("the transimpedance has too few points for a two-pole fit")
    f2 = frequencies[keep, None, None] ** 2
    lowest = np.geomspace(frequencies[1], 20 * frequencies[keep][-1], 300)
    ratios = np.geomspace(1, 30, 150)
    pole1 = lowest[None, :, None]
    pole2 = lowest[None, :, None] * ratios[None, None, :]
    model_db = -10 * np.log10((1 + f2 / pole1 ** 2) * (1 + f2 / pole2 ** 2))
    error = np.sum((model_db - measured_db[keep, None, None]) ** 2, axis=0)
    first, second = np.unravel_index(np.argmin(error), error.shape)
    return float(lowest[first]), float(lowest[first] * ratios[second]), level


def pole_response(frequency, pole1, pole2):
    return 1 / math.sqrt((1 + (frequency / pole1) ** 2) * (1 + (frequency / pole2) ** 2))


def scale_poles(pole1, pole2, ratio, low=IF_HZ, high=PROBE_HZ):
    """Both poles scaled by one factor so that |H(high)| / |H(low)| equals ratio."""
    def response(scale):
        return pole_response(high, scale * pole1, scale * pole2) / pole_response(low, scale * pole1, scale * pole2)
    if not 0 < ratio < 1:
        raise BenchError(f"a response ratio of {ratio:.4f} between {low:g} and {high:g} Hz cannot be fitted")
    small, large = 1e-3, 1e3
    if not response(small) < ratio < response(large):
        raise BenchError(f"a response ratio of {ratio:.4f} lies outside the poles' reach")
    for _ in range(100):
        middle = math.sqrt(small * large)
        small, large = (middle, large) if response(middle) < ratio else (small, middle)
    return small * pole1, small * pole2


def bandwidth_hz(pole1, pole2):
    """-3 dB frequency of two real poles."""
    u, v = 1 / pole1 ** 2, 1 / pole2 ** 2
    return math.sqrt((-(u + v) + math.sqrt((u + v) ** 2 + 4 * u * v)) / (2 * u * v))


def fit_lo_loss(high, loss_high, low, loss_low):
    """(knee, k) of an IF loss Z0 / Z - 1 = k (A - knee)^2 past the knee, through two gate
    amplitudes. A loss that is not there at the lower amplitude puts the knee on it.

    A loss that grows more slowly than a square from zero is put on a square from zero
    through the higher amplitude. At ss_cold a knee fitted below zero through both points
    put the model's gain 2 dB under conv at -9 dBm of LO, while the square from zero gave
    the transimpedance of if_lo.sp at -6 dBm within 0.1 dB.
    """
    if loss_high <= 0:
        return high, 0.0
    if loss_low <= 0:
        return low, loss_high / (high - low) ** 2
    ratio = math.sqrt(loss_high / loss_low)
    if ratio <= high / low:
        return 0.0, loss_high / high ** 2
    knee = (ratio * low - high) / (ratio - 1)
    return knee, loss_high / (high - knee) ** 2


def lo_transimpedance(parameters, amplitude):
    """The model's transimpedance with a sine LO of this differential gate amplitude."""
    excess = max(amplitude - parameters["lo_loss_knee_v"], 0.0)
    z_tia = parameters["z_tia_ohm"]
    return z_tia / (1 + z_tia * parameters["lo_loss_s_per_v2"] * excess ** 2)


def softplus(value):
    return np.where(value > 0, value + np.log1p(np.exp(-np.abs(value))), np.log1p(np.exp(np.minimum(value, 0))))


def output_limit(value, high, low, knee):
    upper = high - knee * softplus((high - value) / knee)
    return low + knee * softplus((upper - low) / knee)


def fit_swing(currents, outputs):
    """(highest output, lowest output, knee, slope, level at zero) of the output swing ramp.

    The ramp is used up to its highest output only: past it the output stage's pull-up
    runs out of current and if_out falls back, which the model does not follow.
    """
    currents = np.asarray(currents, float)
    outputs = np.asarray(outputs, float)
    top = int(np.argmax(outputs))
    currents, outputs = currents[:top + 1], outputs[:top + 1]
    high, low = float(outputs.max()), float(outputs.min())
    middle = (outputs > low + 0.3 * (high - low)) & (outputs < high - 0.3 * (high - low))
    if middle.sum() < 4:
        raise BenchError("the swing ramp has too few points in its linear part")
    slope, level = np.polyfit(currents[middle], outputs[middle], 1)
    linear = level + slope * currents
    best = None
    for knee in np.geomspace(2e-3, 0.3, 120):
        error = float(np.sum((output_limit(linear, high, low, knee) - outputs) ** 2))
        if best is None or error < best[0]:
            best = (error, knee)
    return high, low, best[1], float(slope), float(level)


# WAKE-UP

def settle_times(time, values, final, start):
    """(first time past 10% of the way to final, last time outside 1% of final), from start."""
    values = np.asarray(values, float)
    after = time >= start
    time, values = time[after], values[after]
    rise = np.nonzero(values >= 0.1 * final)[0]
    if not len(rise):
        raise BenchError("the waveform never reaches 10% of its final value")
    outside = np.nonzero(np.abs(values - final) > 0.01 * abs(final))[0]
    if len(outside) and time[outside[-1]] > time[0] + 0.8 * (time[-1] - time[0]):
        raise BenchError("the waveform has not settled within 1% well before the end of the run")
    if not len(outside):
        raise BenchError("the waveform starts settled: no wake-up to fit")
    return time[rise[0]] - start, time[outside[-1] + 1] - start


def fit_wake(time, values, start):
    """(dead time, time constant) of a first-order rise with the same 10% and 1% times."""
    final = float(np.mean(values[-20:]))
    first, settled = settle_times(time, values, final, start)
    tau = (settled - first) / math.log(0.9 / 0.01)
    return max(first - tau * math.log(1 / 0.9), 0.0), tau


# MODEL RUN

TESTBENCH = """`timescale 1ns / 1fs

module model_gain;
  real rf_in, lo_p, lo_n, if_out, vdda, vssa, vddd, now;
  logic [4:0] code;
  logic half, comp_clk, comp_out, pd;
  integer out, count;

  lm_model dut (.rf_in(rf_in), .lo_p(lo_p), .lo_n(lo_n), .if_out(if_out), .code(code),
                .half(half), .comp_clk(comp_clk), .comp_out(comp_out), .pd(pd),
                .vdda(vdda), .vssa(vssa), .vddd(vddd));

  // Inputs change half a step away from the model's own steps
  initial begin
    vdda = {vdd}; vssa = 0.0; vddd = {vdd};
    code = 5'b10000; half = 1'b0; comp_clk = 1'b0; pd = 1'b0;
    rf_in = 0.0; lo_p = 0.0; lo_n = 0.0;
    count = 0;
    out = $fopen("{samples}", "w");
    #({step_ns} / 2);
    forever begin
      now = $realtime * 1e-9;
      rf_in = {rf_amplitude} * $sin(2.0 * 3.14159265358979 * {rf_hz} * now);
      lo_p = 0.5 * {lo_amplitude} * $sin(2.0 * 3.14159265358979 * {lo_hz} * now);
      lo_n = -lo_p;
      if (count % {every} == 0 && now >= {record_from}) $fdisplay(out, "%.12e %.12e", now, if_out);
      count = count + 1;
      if (now >= {stop}) begin
        $fclose(out);
        $finish;
      end
      #({step_ns});
    end
  end
endmodule
"""


def testbench(vdd, rf_amplitude, lo_amplitude, samples="if_out.txt", run_s=MODEL_RUN_S,
              step_s=MODEL_STEP_S, sample_s=MODEL_SAMPLE_S):
    every = int(round(sample_s / step_s))
    if abs(every * step_s - sample_s) > 1e-6 * sample_s:
        raise BenchError("the sample interval must be a whole number of model steps")
    return TESTBENCH.format(vdd=f"{vdd:.6g}", samples=samples, step_ns=f"{step_s * 1e9:.9g}",
                            rf_amplitude=f"{rf_amplitude:.9g}", rf_hz=f"{RF_HZ:.9g}",
                            lo_amplitude=f"{lo_amplitude:.9g}", lo_hz=f"{LO_HZ:.9g}", every=every,
                            record_from=f"{run_s - WINDOW_S - 2 * sample_s:.9g}", stop=f"{run_s:.9g}")


def plusargs(parameters):
    return [f"+{name}={value:.9e}" for name, value in parameters.items()]


def icarus(folder, top, text, sources, parameters):
    """Compiles a generated testbench with its sources, runs it with the parameters as
    plusargs and returns its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{top}.sv").write_text(text)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", f"{top}.vvp", *map(str, sources), f"{top}.sv"],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed in {folder}: {compiled.stderr.strip()[:400]}")
    with open(folder / "vvp.log", "w") as log:
        status = subprocess.run(["vvp", "-n", f"{top}.vvp", *plusargs(parameters)], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"vvp failed in {folder} (exit {status})")
    return (folder / "vvp.log").read_text(errors="replace")


def run_model(folder, parameters, vdd, rf_amplitude, lo_amplitude, **options):
    """Runs lm_model in a generated testbench and returns its if_out samples."""
    icarus(folder, "model_gain", testbench(vdd, rf_amplitude, lo_amplitude, **options), [MODEL], parameters)
    return measure.read_wrdata(folder / "if_out.txt", ["out"])


def last_window_amplitude(data, frequency=IF_HZ):
    return measure.tone_amplitude(data["time"], data["out"], frequency, data["time"][-1] - WINDOW_S, WINDOW_S)


# MODEL SEARCH

SEARCH_TESTBENCH = """`timescale 1ns / 1fs

module model_search;
  real rf_in, lo_p, lo_n, if_out, vdda, vssa, vddd, now;
  logic clk, rst_n, start, scan_en, scan_load, scan_in, pd;
  logic [4:0] code;
  logic half, comp_clk, comp_out, done, scan_out;

  lm_trim trim (.clk(clk), .rst_n(rst_n), .start(start), .comp_out(comp_out), .scan_en(scan_en),
                .scan_load(scan_load), .scan_in(scan_in), .pd(pd), .code(code), .half(half),
                .comp_clk(comp_clk), .done(done), .scan_out(scan_out));

  lm_model dut (.rf_in(rf_in), .lo_p(lo_p), .lo_n(lo_n), .if_out(if_out), .code(code),
                .half(half), .comp_clk(comp_clk), .comp_out(comp_out), .pd(pd),
                .vdda(vdda), .vssa(vssa), .vddd(vddd));

  // CLOCK
  // Rising edges at 5 ns + k x 25 ns, as in the circuit's search
  initial begin
    clk = 1'b0;
    #5 clk = 1'b1;
    forever #12.5 clk = ~clk;
  end

  // LO RUNNING, RF OFF
  // Inputs change half a step away from the model's own steps
  initial begin
    vdda = {vdd}; vssa = 0.0; vddd = {vdd};
    rf_in = 0.0; lo_p = 0.0; lo_n = 0.0;
    #({step_ns} / 2);
    forever begin
      now = $realtime * 1e-9;
      lo_p = 0.5 * {lo_amplitude} * $sin(2.0 * 3.14159265358979 * {lo_hz} * now);
      lo_n = -lo_p;
      #({step_ns});
    end
  end

  // TRIM SEQUENCE
  // The circuit's: rst_n low from 10 to 40 ns, pd falling at 60 ns, start high from 600 to 625 ns
  initial begin
    rst_n = 1'b1; start = 1'b0; scan_en = 1'b0; scan_load = 1'b0; scan_in = 1'b0; pd = 1'b1;
    #10 rst_n = 1'b0;
    #30 rst_n = 1'b1;
    #20 pd = 1'b0;
    #540 start = 1'b1;
    #25 start = 1'b0;
    wait (done === 1'b1);
    #{read_ns};
    $display("model_code = %0d", code);
    $display("model_trimmed_v = %.9e", if_out - dut.vref_level);
    $finish;
  end

  initial begin
    #{limit_ns};
    $display("model search not done by %0d ns", {limit_ns});
    $finish;
  end
endmodule
"""


def search_testbench(vdd, lo_amplitude, step_s=MODEL_STEP_S, read_s=100e-9, limit_s=2e-6):
    return SEARCH_TESTBENCH.format(vdd=f"{vdd:.6g}", step_ns=f"{step_s * 1e9:.9g}",
                                   lo_amplitude=f"{lo_amplitude:.9g}", lo_hz=f"{LO_HZ:.9g}",
                                   read_ns=f"{read_s * 1e9:.9g}", limit_ns=f"{round(limit_s * 1e9)}")


def model_search(folder, parameters, vdd, lo_amplitude):
    """(code, if_out - vref after done) of lm_trim's search around lm_model, LO running."""
    log = icarus(folder, "model_search", search_testbench(vdd, lo_amplitude), [TRIM, MODEL], parameters)
    values = printed(log)
    for name in ("model_code", "model_trimmed_v"):
        if name not in values:
            raise BenchError(f"{folder}/vvp.log prints no {name}")
    return int(values["model_code"]), values["model_trimmed_v"]


# CIRCUIT SEARCH

def unmatched(header):
    """True when the corner's header switches mismatch off, as the circuit search needs."""
    return re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", header, re.MULTILINE) is not None


def circuit_search(folder, header, netlist):
    """(code, trimmed offset in mV) of the offset deck's search, lm_trim in d_cosim."""
    if not unmatched(header):
        raise BenchError("the corner's header draws mismatch, and the circuit search runs without it")
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "lm_trim.vvp"
    shutil.copyfile(TRIM_VVP, vvp)
    place = folder / "search"
    values = simulate(place, compose(SEARCH_DECK, header, netlist, vvp))
    return int(round(needed(values, "code_final", place))), offset_mv(place, TRIMMED_WINDOW)


# BLOCK RUNS

def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def extract(folder, header, netlist, vdd):
    """Runs the block decks and returns (model parameters, other figures, CPU seconds by deck)."""
    vvp = folder / "unused.vvp"
    levels = " ".join(f"p{index + 1}={dbm}" for index, dbm in enumerate(FRONT_LEVELS_DBM))
    runs, seconds = {}, {}
    probes = f".param itest={TEST_CURRENT_A:g} fprobe={PROBE_HZ:g}"
    decks = (("macro", "macro", ""), ("front", "front", f".param {levels}"), ("if_lo", "if_lo", probes),
             ("if_lo", f"if_lo_code{STEP_CODE}", f"{probes} code={STEP_CODE}"),
             ("if_lo", "if_lo_low", f"{probes} plo_dbm={LO_LOW_DBM:g}"), ("wake", "wake", ""))
    for deck, name, params in decks:
        place = folder / name
        cpu = child_cpu_s()
        runs[name] = (place, simulate(place, compose(DECKS / f"{deck}.sp", header, netlist, vvp, params)))
        seconds[name] = child_cpu_s() - cpu
    figures = {}

    # LO DRIVE
    place, values = runs["macro"]
    source = source_amplitude(LO_DBM)
    pin_amplitude = needed(values, "lo_pin_gain", place) * source
    gate_amplitude = needed(values, "lo_gate_gain_v", place) * source
    figures["lo_gate_peak_v"] = gate_amplitude / 2

    # RF STAGE AND QUAD
    place, _ = runs["front"]
    gate, current = parse_commutation((place / "run.log").read_text(errors="replace"))
    switch_v, tanh_gain, rise, reference, fundamental = fit_commutation(gate, current, gate_amplitude)
    _, transconductance = read_transconductance(place / "gm.txt")
    gm_rf = float(transconductance.max())
    amplitudes, compression = front_compression(place)
    tail_a, soft_a = fit_sides(amplitudes, compression)
    fitted = reference * abs(shape_fundamental(gate_amplitude, switch_v, tanh_gain, rise))
    figures["eta_lo"] = math.pi / 4 * fundamental / reference
    figures["commutation_fit_db"] = 20 * math.log10(fitted / fundamental)
    figures["front_compression_m10dbm_db"] = float(compression[-1])

    # IF PATH
    place, values = runs["macro"]
    data = np.loadtxt(place / "tz.txt", ndmin=2)
    static1, static2, z_static = fit_poles(data[:, 0], data[:, 1])
    figures["z_tia_static_ohm"] = z_static
    figures["if_bw_static_mhz"] = bandwidth_hz(static1, static2) / 1e6

    # The LO running lowers the transimpedance and the IF poles: the poles keep the
    # static ratio and are scaled to the response at the probe tone.
    place, _ = runs["if_lo"]
    lo_run = measure.read_wrdata(place / "if_lo.txt", ["out", "ref"])
    z_running = last_window_amplitude(lo_run) / TEST_CURRENT_A
    z_probe = last_window_amplitude(lo_run, PROBE_HZ) / TEST_CURRENT_A
    pole1, pole2 = scale_poles(static1, static2, z_probe / z_running)
    figures["if_bw_mhz"] = bandwidth_hz(pole1, pole2) / 1e6
    start = lo_run["time"][-1] - WINDOW_S
    offset = measure.mean_difference(lo_run["time"], lo_run["out"], lo_run["ref"], start, WINDOW_S)
    figures["z_tia_lo_running_ohm"] = z_running

    # IF loss against LO amplitude, from no loss with the quad held switched
    place, _ = runs["if_lo_low"]
    z_low = last_window_amplitude(measure.read_wrdata(place / "if_lo.txt", ["out", "ref"])) / TEST_CURRENT_A
    figures["z_tia_lo_low_ohm"] = z_low
    z_held = float(np.exp(np.interp(np.log(IF_HZ), np.log(data[:, 0]), np.log(data[:, 1]))))
    z_tia = z_held / pole_response(IF_HZ, pole1, pole2)
    low_amplitude = gate_amplitude * 10 ** ((LO_LOW_DBM - LO_DBM) / 20)
    loss_knee, loss = fit_lo_loss(gate_amplitude, z_held / z_running - 1, low_amplitude, z_held / z_low - 1)

    place, values = runs["macro"]
    swing = measure.read_wrdata(place / "swing.txt", ["out"])
    begin, end, first, last = SWING_RAMP
    ramp = (swing["time"] >= begin) & (swing["time"] <= end)
    currents = first + (swing["time"][ramp] - begin) * (last - first) / (end - begin)
    high, low, knee, slope, _ = fit_swing(currents, swing["out"][ramp])
    figures["z_tia_swing_ohm"] = slope

    # OFFSET AND DAC, QUAD HELD
    code = {name: needed(values, f"if_{name}", place) for name in ("code16", "code16_half", "code0", "code31", "code17")}
    held_step = (code["code0"] - code["code31"]) / 31
    figures["offset_quad_held_v"] = code["code16"]
    figures["offset_lo_stopped_v"] = needed(values, "if_cross16", place)
    figures["dac_step_16_17_v"] = code["code16"] - code["code17"]
    figures["half_unit_steps"] = (code["code16_half"] - code["code16"]) / held_step

    # DAC STEP, LO RUNNING
    # if_lo.sp at mid-scale and at the next code, at the LO drive of the offset, so the
    # offset and the step come from one operating point. The step hardly moves with the
    # LO (dac_step_quad_held_mv beside it), because ifn follows ifp at DC through vref.
    place, _ = runs[f"if_lo_code{STEP_CODE}"]
    stepped = measure.read_wrdata(place / "if_lo.txt", ["out", "ref"])
    start = stepped["time"][-1] - WINDOW_S
    running_step = (offset - measure.mean_difference(stepped["time"], stepped["out"], stepped["ref"], start,
                                                    WINDOW_S)) / (STEP_CODE - 16)
    dac_step = running_step
    figures["dac_step_lo_running_mv"] = 1e3 * running_step
    figures["dac_step_quad_held_mv"] = 1e3 * held_step
    figures["dac_step_design_mv"] = 1e3 * DAC_STEP_DESIGN_V

    # WAKE-UP
    place, _ = runs["wake"]
    wake = measure.read_wrdata(place / "wake.txt", ["pd", "out", "vref", "vb_cg"])
    wake_delay, wake_bias = fit_wake(wake["time"], wake["vb_cg"], ENABLE_S)
    level_delay, level_tau = fit_wake(wake["time"], wake["out"], ENABLE_S)
    wake_vref = level_tau + max(level_delay - wake_delay, 0.0)

    parameters = {
        "step_s": MODEL_STEP_S,
        "gm_rf_s": gm_rf,
        "eta_rf": reference / gm_rf,
        "tail_a": tail_a,
        "tail_soft_a": soft_a,
        "lo_gate_gain": gate_amplitude / pin_amplitude,
        "lo_switch_v": switch_v,
        "lo_tanh_gain": tanh_gain,
        "lo_rise_per_v": rise,
        "z_tia_ohm": z_tia,
        "lo_loss_knee_v": loss_knee,
        "lo_loss_s_per_v2": loss / z_tia,
        "if_pole1_hz": pole1,
        "if_pole2_hz": pole2,
        "out_headroom_v": vdd - high,
        "out_floor_v": low,
        "out_knee_v": knee,
        "vref_v": needed(values, "vref_v", runs["macro"][0]),
        "offset_v": offset,
        "dac_step_v": dac_step,
        "wake_delay_s": wake_delay,
        "wake_bias_s": wake_bias,
        "wake_vref_s": wake_vref,
    }
    figures["lo_pin_amplitude_v"] = pin_amplitude
    figures["vdda_v"] = vdd
    if tuple(parameters) != MODEL_PARAMETERS:
        raise BenchError("the extracted parameters differ from the model's list")
    unusable = [name for name, value in {**parameters, **figures}.items() if not math.isfinite(value)]
    if unusable:
        raise BenchError(f"no finite value for {', '.join(unusable)}")
    return parameters, figures, seconds


def gain_equation_db(parameters, figures):
    """CG = (2/pi) eta_LO eta_RF Gm_RF Z_TIA at the IF, from the extracted parameters."""
    z_tia = lo_transimpedance(parameters, 2 * figures["lo_gate_peak_v"])
    gain = (2 / math.pi) * figures["eta_lo"] * parameters["eta_rf"] * parameters["gm_rf_s"] * z_tia
    gain *= pole_response(IF_HZ, parameters["if_pole1_hz"], parameters["if_pole2_hz"])
    return 20 * math.log10(gain)


def transistor_gain_db(folder, header, netlist, name="conv", params="", rf_amplitude=measure.RF_REFERENCE_V):
    place = folder / name
    values = simulate(place, compose(ROOT / "benches/conv.sp", header, netlist, folder / "unused.vvp", params))
    data = measure.read_wrdata(place / "conv.txt", ["out"])
    return measure.gain_db(last_window_amplitude(data), rf_amplitude), needed(values, "lo_gate_peak_v", place)


def fit_tail(compression_db, target_db, tail_a, steps=10):
    """Side current whose model compression matches target_db, searched below tail_a.

    compression_db(tail) is the model's gain change from -40 dBm to FIT_DBM (negative when it
    compresses). Where the model already compresses as much as the target at tail_a, tail_a
    stays.
    """
    high = tail_a
    if compression_db(high) <= target_db:
        return high
    low = high / 64
    if compression_db(low) > target_db:
        raise BenchError(f"no side current down to {low:.3g} A gives {target_db:.2f} dB of compression")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if compression_db(middle) > target_db:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def run():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])

    parameters, figures, seconds = extract(folder, header, netlist, vdd)
    step_cpu = seconds.pop(f"if_lo_code{STEP_CODE}")
    block_cpu = sum(seconds.values())

    cpu = child_cpu_s()
    gain_transistor, conv_gate_peak = transistor_gain_db(folder, header, netlist)
    fit_amplitude = measure.RF_REFERENCE_V * 10 ** ((FIT_DBM + 40) / 20)
    gain_transistor_fit, _ = transistor_gain_db(folder, header, netlist, "conv_fit", f".param prf_dbm={FIT_DBM:g}",
                                                fit_amplitude)
    conv_cpu = child_cpu_s() - cpu

    # WHOLE-PATH COMPRESSION
    # The front run stays nearly linear to -10 dBm, while the whole path compresses near
    # -17 dBm, so the side current is fitted to the transistors' compression at FIT_DBM.
    # The softness keeps the front fit's share of it.
    cpu = child_cpu_s()
    lo_amplitude = figures["lo_pin_amplitude_v"]
    share = parameters["tail_soft_a"] / parameters["tail_a"]
    reference = run_model(folder / "model_ref", parameters, vdd, measure.RF_REFERENCE_V, lo_amplitude)
    gain_reference = measure.gain_db(last_window_amplitude(reference))

    def compression_db(tail):
        trial = {**parameters, "tail_a": tail, "tail_soft_a": share * tail}
        data = run_model(folder / "model_fit", trial, vdd, fit_amplitude, lo_amplitude)
        return measure.gain_db(last_window_amplitude(data), fit_amplitude) - gain_reference

    figures["tail_front_a"] = parameters["tail_a"]
    tail = fit_tail(compression_db, gain_transistor_fit - gain_transistor, parameters["tail_a"])
    parameters["tail_a"], parameters["tail_soft_a"] = tail, share * tail
    figures["compression_fit_transistor_db"] = gain_transistor_fit - gain_transistor
    figures["compression_fit_model_db"] = compression_db(tail)

    data = run_model(folder / "model", parameters, vdd, measure.RF_REFERENCE_V, lo_amplitude)
    gain_model = measure.gain_db(last_window_amplitude(data))
    model_cpu = child_cpu_s() - cpu

    # TRIM SEARCH, MODEL AND CIRCUIT
    cpu = child_cpu_s()
    model_code, model_trimmed = model_search(folder / "model_search", parameters, vdd, lo_amplitude)
    model_search_cpu = child_cpu_s() - cpu
    cpu = child_cpu_s()
    circuit_code, circuit_trimmed_mv = circuit_search(folder / "circuit_search", header, netlist)
    circuit_search_cpu = child_cpu_s() - cpu

    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"conv_lo_gate_peak_v = {conv_gate_peak:.6g}")
    print(f"gain_equation_db = {gain_equation_db(parameters, figures):.4f}")
    print(f"model_trimmed_mv = {1e3 * model_trimmed:.4f}")
    print(f"circuit_trimmed_mv = {circuit_trimmed_mv:.4f}")
    print(f"model_code = {model_code}")
    print(f"circuit_code = {circuit_code}")
    print(f"code_difference = {model_code - circuit_code}")
    print(f"block_cpu_s = {block_cpu:.1f}")
    print(f"dac_step_cpu_s = {step_cpu:.1f}")
    print(f"model_cpu_s = {model_cpu:.1f}")
    print(f"model_search_cpu_s = {model_search_cpu:.1f}")
    print(f"circuit_search_cpu_s = {circuit_search_cpu:.1f}")
    print(f"conv_cpu_s = {conv_cpu:.1f}")
    print(f"bench_cpu_s = {child_cpu_s():.1f}")
    print(f"gain_model_db = {gain_model:.4f}")
    print(f"gain_transistor_db = {gain_transistor:.4f}")
    print(f"gain_delta_db = {gain_model - gain_transistor:.4f}")


def main(argv=None):
    argparse.ArgumentParser(prog="launchmix.model_bench").parse_args(argv)
    try:
        run()
    except (BenchError, measure.MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
