import math

import numpy as np
import pytest

from launchmix import measure, post

STEP = 20e-12


def tone(frequency, amplitude, duration=400e-9, level=0.0, phase=0.3):
    time = np.arange(int(round(duration / STEP)) + 1) * STEP
    return time, level + amplitude * np.sin(2 * np.pi * frequency * time + phase)


def write(path, time, *columns):
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]))


# TONES

def test_amplitude_of_a_known_tone_beside_a_strong_lo():
    time, signal = tone(5e6, 0.0123, level=1.2)
    signal = signal + 0.3 * np.sin(2 * np.pi * 2.445e9 * time)
    found = measure.tone_amplitude(time, signal, 5e6, 200e-9, 200e-9)
    assert found == pytest.approx(0.0123, rel=1e-6)


def test_gain_of_the_reference_level_is_zero_and_doubles_by_6db():
    assert measure.gain_db(3.162e-3) == pytest.approx(0.0, abs=1e-9)
    assert measure.gain_db(2 * 3.162e-3) == pytest.approx(6.0206, abs=1e-3)


def test_a_tone_off_the_grid_fails():
    time, signal = tone(7.3e6, 0.01)
    with pytest.raises(measure.MeasurementError):
        measure.tone_amplitude(time, signal, 7.3e6, 200e-9, 200e-9)


def test_a_window_outside_the_run_fails():
    time, signal = tone(5e6, 0.01)
    with pytest.raises(measure.MeasurementError):
        measure.tone_amplitude(time, signal, 5e6, 300e-9, 200e-9)


def test_unequal_steps_fail():
    time, signal = tone(5e6, 0.01)
    time = time.copy()
    time[100:] += 3e-12
    with pytest.raises(measure.MeasurementError):
        measure.tone_amplitude(time, signal, 5e6, 200e-9, 200e-9)


# BANDWIDTH

def one_pole(frequencies, corner):
    return [20 - 10 * math.log10(1 + (f / corner) ** 2) for f in frequencies]


def test_bandwidth_of_a_one_pole_response():
    frequencies = [5e6, 20e6, 40e6, 60e6, 90e6]
    found = measure.bandwidth_hz(frequencies, one_pole(frequencies, 45e6))
    assert found == pytest.approx(45e6, rel=0.05)


def test_bandwidth_ignores_the_order_of_its_points():
    frequencies = [5e6, 20e6, 40e6, 60e6, 90e6]
    gains = one_pole(frequencies, 30e6)
    forward = measure.bandwidth_hz(frequencies, gains)
    backward = measure.bandwidth_hz(frequencies[::-1], gains[::-1])
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(30e6, rel=0.05)


def test_bandwidth_that_never_falls_fails():
    with pytest.raises(measure.MeasurementError):
        measure.bandwidth_hz([5e6, 20e6], [10.0, 9.0])


# SETTLING

def test_settle_time_of_a_rising_envelope():
    time = np.arange(int(round(2.4e-6 / STEP)) + 1) * STEP
    grow = 1 - np.exp(-np.maximum(time - 0.4e-6, 0) / 100e-9)
    signal = 0.9 + 0.02 * grow * np.sin(2 * np.pi * 20e6 * time)
    ends, amplitudes = measure.envelope(time, signal, 20e6, 5e-9)
    settled = measure.settle_time(ends, amplitudes, 0.02, 1.0, origin=0.4e-6)
    # within 1 dB (0.891) after 100 ns * ln(1/0.109) = 222 ns, plus at most one 50 ns window
    assert 0.222e-6 <= settled <= 0.28e-6


def test_settle_time_takes_the_last_excursion():
    ends = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    assert measure.settle_time(ends, np.array([1, 0.5, 1, 1.5, 1.0]), 1.0) == 5.0
    assert measure.settle_time(ends, np.array([1.5, 1, 1, 0.5, 1.0]), 1.0) == 5.0
    assert measure.settle_time(ends, np.array([0.5, 1.0, 1, 1, 1.0]), 1.0) == 2.0


def test_amplitude_still_moving_at_the_end_fails():
    ends = np.array([1.0, 2.0, 3.0])
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(ends, np.array([1.0, 1.0, 0.5]), 1.0)


# OFFSET AND FILES

def test_offset_sign_follows_the_output(tmp_path, capsys):
    time, out = tone(2.445e9, 0.01, level=1.215)
    reference = np.full_like(time, 1.2)
    write(tmp_path / "offset.txt", time, out, reference)
    assert post.main(["--dir", str(tmp_path), "offset", "offset.txt", "--start", "200e-9"]) == 0
    assert capsys.readouterr().out.strip() == "offset_mv = 15.0000"
    write(tmp_path / "offset.txt", time, reference, out)
    assert post.main(["--dir", str(tmp_path), "offset", "offset.txt", "--start", "200e-9"]) == 0
    assert capsys.readouterr().out.strip() == "offset_mv = -15.0000"


def test_gain_command_reads_the_last_window(tmp_path, capsys):
    time, out = tone(5e6, 2 * 3.162e-3, level=1.3)
    write(tmp_path / "conv.txt", time, out)
    assert post.main(["--dir", str(tmp_path), "gain", "conv.txt", "--freq", "5e6"]) == 0
    assert "gain_db = 6.0206" in capsys.readouterr().out


def test_iip3_of_a_cubic_stage(tmp_path, capsys):
    time = np.arange(int(round(400e-9 / STEP)) + 1) * STEP
    a = 0.01
    x = a * (np.sin(2 * np.pi * 25e6 * time) + np.sin(2 * np.pi * 35e6 * time))
    y = x - 4.0 * x ** 3  # IIP3 amplitude sqrt(4/3 / 4) = 0.577
    write(tmp_path / "iip3.txt", time, y)
    assert post.main(["--dir", str(tmp_path), "iip3", "iip3.txt", "--freqs", "25e6", "35e6", "--input-dbm", "0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    expected = 20 * math.log10(math.sqrt(4 / 3 / 4.0) / a)
    assert float(printed["iip3_dbm"]) == pytest.approx(expected, abs=0.2)


def test_iip2_of_a_square_law_stage(tmp_path, capsys):
    time = np.arange(int(round(400e-9 / STEP)) + 1) * STEP
    a = 0.01
    x = a * (np.sin(2 * np.pi * 25e6 * time) + np.sin(2 * np.pi * 35e6 * time))
    y = x + 2.0 * x ** 2  # difference tone 2 a^2, so IIP2 sits 20 log10(1 / (2 a)) above the input
    write(tmp_path / "iip3.txt", time, y)
    assert post.main(["--dir", str(tmp_path), "iip3", "iip3.txt", "--freqs", "25e6", "35e6", "--input-dbm", "0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["iip2_dbm"]) == pytest.approx(20 * math.log10(1 / (2.0 * a)), abs=0.1)


def test_missing_file_fails(tmp_path, capsys):
    assert post.main(["--dir", str(tmp_path), "gain", "absent.txt", "--freq", "5e6"]) == 1
    assert "no such waveform" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    (tmp_path / "conv.txt").write_text("0 1\n1e-12 x\n")
    assert post.main(["--dir", str(tmp_path), "gain", "conv.txt", "--freq", "5e6"]) == 1
    assert "Error" in capsys.readouterr().err


def test_wrong_column_count_fails(tmp_path):
    time, out = tone(5e6, 0.01)
    write(tmp_path / "conv.txt", time, out, out)
    assert post.main(["--dir", str(tmp_path), "gain", "conv.txt", "--freq", "5e6"]) == 1
