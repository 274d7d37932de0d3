import math

import numpy as np
import pytest

from launchmix import model_bench, model_records
from launchmix.trim_bench import BenchError


def steering_log(gate, current):
    lines = ["Doing analysis at TEMP = 27.000000"]
    lines += [f"commutation {v:g} {c.real:.9g} {c.imag:.9g}" for v, c in zip(gate, current)]
    return "\n".join(lines) + "\n"


# COMMUTATION

def test_commutation_lines_parse_in_gate_order():
    gate = np.array([0.2, -0.2, 0.0, 0.1, -0.1, 0.4, -0.4, 0.3, -0.3])
    current = 0.01 * np.tanh(gate / 0.1) * (1 + 0.5j)
    parsed_gate, parsed_current = model_bench.parse_commutation(steering_log(gate, current))
    assert list(parsed_gate) == sorted(gate)
    assert parsed_current[0] == pytest.approx(0.01 * math.tanh(-4) * (1 + 0.5j), rel=1e-6)


def test_a_short_commutation_sweep_fails():
    with pytest.raises(BenchError):
        model_bench.parse_commutation(steering_log([0.0, 0.1], [0j, 1j]))


def test_a_square_steering_converts_by_four_over_pi():
    gate = np.linspace(-0.8, 0.8, 1601)
    fundamental = model_bench.lo_fundamental(gate, np.sign(gate) + 0j, 0.8)
    assert abs(fundamental) == pytest.approx(4 / math.pi, rel=2e-3)


def test_commutation_fit_recovers_a_rotated_tanh_with_a_rise():
    gate = np.linspace(-0.8, 0.8, 33)
    current = 0.015 * (np.tanh(gate / 0.12) + 0.2 * gate) * np.exp(0.7j)
    switch_v, tanh_gain, rise, reference, fundamental = model_bench.fit_commutation(gate, current, 0.77)
    scale = 0.015 * (math.tanh(0.8 / 0.12) + 0.2 * 0.8)
    assert switch_v == pytest.approx(0.12, rel=0.02)
    assert tanh_gain * scale == pytest.approx(0.015, rel=0.01)
    assert rise * scale == pytest.approx(0.2 * 0.015, rel=0.02)
    assert reference == pytest.approx(scale, rel=1e-9)
    fitted = reference * model_bench.shape_fundamental(0.77, switch_v, tanh_gain, rise)
    assert fitted == pytest.approx(fundamental, rel=1e-3)


def test_a_gate_amplitude_beyond_the_sweep_fails():
    gate = np.linspace(-0.4, 0.4, 9)
    with pytest.raises(BenchError):
        model_bench.lo_fundamental(gate, gate + 0j, 0.5)


# SIDES

def test_sides_are_linear_well_below_their_current():
    assert model_bench.side_compression_db([1e-6, 1e-5], 1e-3, 1e-4) == pytest.approx([0, 0], abs=1e-3)


def test_a_hard_side_empties_at_twice_its_current():
    gains = model_bench.side_compression_db([1.9e-3, 4e-3, 400e-3], 1e-3, 1e-9)
    assert gains[0] == pytest.approx(0, abs=1e-3)
    assert gains[1] < -0.3
    assert gains[2] == pytest.approx(20 * math.log10(0.5), abs=0.1)


def test_side_fit_recovers_its_own_curve():
    amplitudes = np.geomspace(50e-6, 2e-3, 10)
    measured = model_bench.side_compression_db(amplitudes, 300e-6, 60e-6)
    tail_a, soft_a = model_bench.fit_sides(amplitudes, measured)
    assert tail_a == pytest.approx(300e-6, rel=0.05)
    fitted = model_bench.side_compression_db(amplitudes, tail_a, soft_a)
    assert np.max(np.abs(fitted - measured)) < 0.1


# IF PATH

def test_pole_fit_recovers_two_real_poles():
    frequencies = np.geomspace(1e6, 1e9, 61)
    magnitudes = 900 * np.array([model_bench.pole_response(f, 50e6, 170e6) for f in frequencies])
    pole1, pole2, level = model_bench.fit_poles(frequencies, magnitudes)
    assert (pole1, pole2) == (pytest.approx(50e6, rel=0.01), pytest.approx(170e6, rel=0.01))
    assert level == pytest.approx(900, rel=1e-3)


def test_scaled_poles_meet_the_ratio_and_keep_their_own():
    pole1, pole2 = model_bench.scale_poles(60e6, 300e6, 0.7)
    ratio = model_bench.pole_response(40e6, pole1, pole2) / model_bench.pole_response(5e6, pole1, pole2)
    assert ratio == pytest.approx(0.7, rel=1e-6)
    assert pole2 / pole1 == pytest.approx(5, rel=1e-9)


def test_bandwidth_of_one_dominant_pole_is_near_it():
    assert model_bench.bandwidth_hz(40e6, 4e9) == pytest.approx(40e6, rel=1e-3)
    pole = model_bench.bandwidth_hz(50e6, 50e6)
    assert model_bench.pole_response(pole, 50e6, 50e6) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_swing_fit_finds_both_limits_and_stops_at_the_peak():
    currents = np.linspace(-1.6e-3, 1e-3, 1301)
    outputs = model_bench.output_limit(1.36 + 990 * currents, 1.67, 0.05, 0.02)
    outputs = np.where(currents > 0.6e-3, outputs - 400 * (currents - 0.6e-3), outputs)
    high, low, knee, slope, level = model_bench.fit_swing(currents, outputs)
    assert high == pytest.approx(1.67, abs=0.01)
    assert low == pytest.approx(0.05, abs=0.01)
    assert knee == pytest.approx(0.02, rel=0.1)
    assert slope == pytest.approx(990, rel=0.01)


# WAKE-UP

def test_wake_fit_recovers_dead_time_and_time_constant():
    time = np.arange(0, 1.5e-6, 1e-9)
    since = time - 100e-9 - 30e-9
    values = np.where(since > 0, 1.3 * (1 - np.exp(-np.maximum(since, 0) / 50e-9)), 0.0)
    delay, tau = model_bench.fit_wake(time, values, 100e-9)
    assert delay == pytest.approx(30e-9, abs=2e-9)
    assert tau == pytest.approx(50e-9, rel=0.05)


def test_a_waveform_still_moving_at_the_end_fails():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(BenchError):
        model_bench.fit_wake(time, time * 1e6, 100e-9)


# MODEL RUN

def test_testbench_drives_the_stated_amplitudes():
    text = model_bench.testbench(1.62, 3.162e-3, 0.81)
    assert "vdda = 1.62;" in text and "3.162e-03 * $sin" in text.replace("0.003162", "3.162e-03")
    assert "0.5 * 0.81 * $sin" in text and "lm_model dut" in text


def test_testbench_refuses_a_sample_interval_off_the_step():
    with pytest.raises(BenchError):
        model_bench.testbench(1.8, 3.162e-3, 0.8, step_s=5e-12, sample_s=52e-12)


def test_plusargs_carry_every_parameter_by_name():
    assert model_bench.plusargs({"offset_v": 0.023, "step_s": 1e-9}) == ["+offset_v=2.300000000e-02", "+step_s=1.000000000e-09"]


def test_source_amplitude_of_minus_40_dbm_is_twice_the_reference():
    assert model_bench.source_amplitude(-40) / 2 == pytest.approx(3.162e-3, rel=1e-3)


# RECORDS

def test_conv_gains_keep_only_the_swept_condition(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "gain,tt prf_dbm=-40.0,17.6,dB,schematic\n"
                      "gain,tt prf_dbm=-10.0,42.8,dB,schematic\n"
                      "gain,tt plo_dbm=0 prf_dbm=-10.0,43.0,dB,schematic\n"
                      "supply_current,tt prf_dbm=-10.0,3.3,mA,schematic\n")
    table = model_records.conv_gains([values], "prf_dbm")
    assert table == {"tt": {-40.0: pytest.approx(17.6), -10.0: pytest.approx(42.8)}}


def test_compression_point_interpolates_the_first_fall():
    levels = [-40, -20, -15, -10]
    assert model_records.compression_point(levels, [17.6, 17.5, 16.1, 12.8]) == pytest.approx(-16.79, abs=0.01)
    assert model_records.compression_point(levels, [17.6, 17.5, 17.4, 17.3]) is None


def test_lo_loss_fit_passes_both_points():
    knee, loss = model_bench.fit_lo_loss(0.77, 0.17, 0.55, 0.04)
    assert loss * (0.77 - knee) ** 2 == pytest.approx(0.17, rel=1e-9)
    assert loss * (0.55 - knee) ** 2 == pytest.approx(0.04, rel=1e-9)
    assert 0 < knee < 0.55


def test_lo_loss_growing_slowly_is_a_square_from_zero_through_the_higher_point():
    knee, loss = model_bench.fit_lo_loss(0.82, 0.40, 0.58, 0.30)
    assert knee == 0
    assert loss * 0.82 ** 2 == pytest.approx(0.40, rel=1e-9)


def test_lo_loss_absent_at_the_low_drive_puts_the_knee_there():
    assert model_bench.fit_lo_loss(0.77, 0.17, 0.55, -0.01) == (0.55, pytest.approx(0.17 / 0.22 ** 2))
    assert model_bench.fit_lo_loss(0.77, -0.01, 0.55, -0.02) == (0.77, 0.0)


def test_fit_tail_finds_the_side_current_of_the_target():
    # a made-up compression that deepens as the side current falls: -1 dB at 2 mA
    def compression(tail):
        return -2e-3 / tail
    tail = model_bench.fit_tail(compression, -1.0, 7e-3, steps=30)
    assert tail == pytest.approx(2e-3, rel=1e-4)


def test_fit_tail_keeps_a_model_that_compresses_enough():
    assert model_bench.fit_tail(lambda tail: -3.0, -1.0, 7e-3) == 7e-3


def test_fit_tail_fails_out_of_reach():
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_tail(lambda tail: -0.1, -1.0, 7e-3)


# OFFSET AGAINST CODE

LO_PATH = {"z_tia_ohm": 900.0, "lo_loss_knee_v": 0.3, "lo_loss_s_per_v2": 1e-3, "lo_gate_gain": 1.0}


def test_search_testbench_runs_the_circuit_sequence_with_the_lo():
    text = model_bench.search_testbench(1.62, 0.82)
    assert "lm_trim trim" in text and "lm_model dut" in text
    assert "vdda = 1.62;" in text and "0.5 * 0.82 * $sin" in text
    assert "#5 clk = 1'b1;" in text and "#540 start = 1'b1;" in text


def search(tmp_path, lo_amplitude, **changes):
    parameters = {**LO_PATH, "offset_v": 0.021, "dac_step_v": 4e-3,
                  **changes}
    return model_bench.model_search(tmp_path, parameters, 1.8, lo_amplitude)


def test_model_search_trims_with_the_step_taken_with_the_lo_running(tmp_path):
    # 4 mV a code with the LO running: the last code kept is 21, which leaves 1 mV
    code, residual = search(tmp_path, 0.8)
    assert code == 21
    assert residual == pytest.approx(1e-3, abs=0.02e-3)


def test_model_step_does_not_depend_on_the_lo(tmp_path):
    # the same 4 mV a code with the LO stopped, so the same code 21
    code, residual = search(tmp_path, 0.0)
    assert code == 21
    assert residual == pytest.approx(1e-3, abs=0.02e-3)


def test_model_comparator_ignores_the_reference_still_waking(tmp_path):
    # with 200 ns the IF level is still about 90 mV short at the first strobe
    code, residual = search(tmp_path, 0.8, wake_vref_s=200e-9)
    assert code == 21
    assert residual == pytest.approx(1e-3, abs=0.02e-3)


def test_mismatch_in_the_header_is_seen():
    assert model_bench.unmatched("* tt\n.param MC_MM_SWITCH=0\n.temp 27\n")
    assert not model_bench.unmatched("* tt\n.param MC_MM_SWITCH=1\n.temp 27\n")
    assert not model_bench.unmatched("* tt\n.temp 27\n")


def test_circuit_search_refuses_a_header_with_mismatch(tmp_path):
    with pytest.raises(BenchError, match="mismatch"):
        model_bench.circuit_search(tmp_path, ".param MC_MM_SWITCH=1\n", tmp_path / "cells.spice")
