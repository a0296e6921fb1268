import math

import numpy as np
import pytest

from sumcolp import measure

STEP = 10e-12


def sine(freq=2.44e9, amplitude=0.5, offset=0.0, span=40e-9, phase=0.3, step=STEP):
    time = np.arange(0.0, span, step)
    return time, offset + amplitude * np.sin(2 * math.pi * freq * time + phase)


# FREQUENCY

@pytest.mark.parametrize("freq", [2.18e9, 2.44e9, 2.76e9])
def test_frequency_of_a_sine(freq):
    time, value = sine(freq=freq)
    assert measure.frequency(time, value) == pytest.approx(freq, rel=2e-4)


def test_frequency_ignores_offset_and_window():
    time, value = sine(freq=2.4e9, offset=1.8)
    assert measure.frequency(time, value, start=10e-9, stop=30e-9) == pytest.approx(2.4e9, rel=2e-4)


def test_frequency_needs_whole_cycles():
    time, value = sine(span=0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value)


# AMPLITUDE

@pytest.mark.parametrize("amplitude", [0.25, 0.5, 1.0])
def test_peak_amplitude_of_a_sine(amplitude):
    time, value = sine(amplitude=amplitude, offset=0.9)
    assert measure.peak_amplitude(time, value) == pytest.approx(amplitude, rel=2e-3)


def test_peak_amplitude_is_half_of_peak_to_peak():
    time, value = sine(amplitude=0.5)
    square = np.where(value > 0, 0.3, -0.1)
    assert measure.peak_amplitude(time, square) == pytest.approx(0.2, rel=1e-6)


def test_peak_amplitude_of_the_window_only():
    time, value = sine(amplitude=0.5)
    value = np.where(time < 20e-9, 0.5 * value, value)
    assert measure.peak_amplitude(time, value, start=22e-9) == pytest.approx(0.5, rel=2e-3)
    assert measure.peak_amplitude(time, value, stop=18e-9) == pytest.approx(0.25, rel=2e-3)


def test_settling_time_of_a_rising_envelope():
    time = np.arange(0.0, 200e-9, STEP)
    tau = 10e-9
    envelope = 0.5 * (1 - np.exp(-time / tau))
    value = envelope * np.sin(2 * math.pi * 2.44e9 * time)
    delay, final = measure.settling_time(time, value, fraction=0.9)
    assert final == pytest.approx(0.5, rel=5e-3)
    assert delay == pytest.approx(tau * math.log(10), abs=0.5e-9)


def test_settling_time_counts_from_start():
    time = np.arange(0.0, 200e-9, STEP)
    envelope = np.where(time < 50e-9, 1e-4, 0.5)
    value = envelope * np.sin(2 * math.pi * 2.44e9 * time)
    delay, _ = measure.settling_time(time, value, start=40e-9)
    assert delay == pytest.approx(10e-9, abs=0.5e-9)


def test_settling_time_fails_when_never_reached():
    time = np.arange(0.0, 100e-9, STEP)
    value = np.sin(2 * math.pi * 2.44e9 * time)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, value, fraction=1.5)


# TANK

def parallel_rlc(freq, rp, f0, q):
    inductance = rp / (2 * math.pi * f0 * q)
    capacitance = 1 / ((2 * math.pi * f0) ** 2 * inductance)
    omega = 2 * math.pi * freq
    admittance = 1 / rp + 1j * omega * capacitance + 1 / (1j * omega * inductance)
    return 1 / admittance


@pytest.mark.parametrize("rp,q", [(220.0, 7.0), (400.0, 12.0)])
def test_tank_resonance_of_a_parallel_rlc(rp, q):
    freq = np.linspace(2.0e9, 2.9e9, 4001)
    f0, found_rp, found_q = measure.tank_resonance(freq, parallel_rlc(freq, rp, 2.44e9, q))
    assert f0 == pytest.approx(2.44e9, rel=1e-3)
    assert found_rp == pytest.approx(rp, rel=1e-3)
    assert found_q == pytest.approx(q, rel=1e-2)


def test_tank_resonance_needs_both_edges():
    freq = np.linspace(2.40e9, 2.48e9, 201)
    with pytest.raises(measure.MeasureError):
        measure.tank_resonance(freq, parallel_rlc(freq, 220.0, 2.44e9, 7.0))


# PHASE NOISE

def test_leeson_matches_the_hand_figure():
    kelvin = 300.15
    rp = 220.0
    noise = 3 * 4 * measure.BOLTZMANN * kelvin / rp
    pn, factor = measure.leeson_phase_noise(2.44e9, 1e6, 0.5, rp, 7.0, noise, 27.0)
    assert factor == pytest.approx(3.0)
    assert pn == pytest.approx(-118.8, abs=0.1)


def test_leeson_direction_of_each_term():
    kelvin = 300.15
    noise = 3 * 4 * measure.BOLTZMANN * kelvin / 220.0
    base, _ = measure.leeson_phase_noise(2.44e9, 1e6, 0.5, 220.0, 7.0, noise, 27.0)
    double_amp, _ = measure.leeson_phase_noise(2.44e9, 1e6, 1.0, 220.0, 7.0, noise, 27.0)
    double_offset, _ = measure.leeson_phase_noise(2.44e9, 2e6, 0.5, 220.0, 7.0, noise, 27.0)
    double_noise, _ = measure.leeson_phase_noise(2.44e9, 1e6, 0.5, 220.0, 7.0, 2 * noise, 27.0)
    assert double_amp - base == pytest.approx(-6.02, abs=0.01)
    assert double_offset - base == pytest.approx(-6.02, abs=0.01)
    assert double_noise - base == pytest.approx(3.01, abs=0.01)


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan")])
def test_leeson_refuses_bad_input(bad):
    with pytest.raises(measure.MeasureError):
        measure.leeson_phase_noise(2.44e9, 1e6, bad, 220.0, 7.0, 1e-22, 27.0)


# TABLES AND WORST CASE

def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-9 1.5 1e-9 2.5\n")
    table = measure.read_table(path, 4)
    assert table.shape == (4, 2)
    assert table[3][1] == pytest.approx(2.5)


def test_read_table_refuses_a_garbled_line(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0\n 1e-9 abc\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, 2)


def test_read_table_refuses_a_short_line(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0\n 1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, 2)


def test_read_table_refuses_a_missing_or_empty_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_table(tmp_path / "none.txt", 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(empty, 2)


def test_waveform_refuses_nan_and_unequal_lengths():
    time, value = sine()
    value = value.copy()
    value[10] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.peak_amplitude(time, value)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value[:-1])


@pytest.mark.parametrize("values", [[-105.0, -118.0], [-118.0, -105.0]])
def test_worst_highest_in_both_orders(values):
    assert measure.worst(values, "max") == -105.0


@pytest.mark.parametrize("values", [[2.37, 2.52], [2.52, 2.37]])
def test_worst_lowest_in_both_orders(values):
    assert measure.worst(values, "min") == 2.37


def test_worst_refuses_empty_and_unknown():
    with pytest.raises(measure.MeasureError):
        measure.worst([], "max")
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0], "median")


# RAW FILES

def write_raw(path, names, rows, complex_values=False, points=None):
    flags = "complex" if complex_values else "real"
    lines = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.asarray(rows, dtype=complex if complex_values else float)
    if complex_values:
        body = np.stack([body.real, body.imag], axis=-1)
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body.astype("<f8").tobytes())


def test_read_raw_real(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(outp)"], [[0.0, 1.8], [1e-9, 1.5], [2e-9, 1.2]])
    wave = measure.read_raw(path)
    assert list(wave) == ["time", "v(outp)"]
    assert wave["v(outp)"][2] == pytest.approx(1.2)
    assert wave["time"][1] == pytest.approx(1e-9)


def test_read_raw_complex(tmp_path):
    path = tmp_path / "ac.raw"
    write_raw(path, ["frequency", "v(z)"], [[1e9, 3 - 4j], [2e9, 1 + 2j]], complex_values=True)
    wave = measure.read_raw(path)
    assert wave["v(z)"][0] == pytest.approx(3 - 4j)
    assert abs(wave["v(z)"][0]) == pytest.approx(5.0)


def test_read_raw_refuses_truncated_and_text(tmp_path):
    path = tmp_path / "cut.raw"
    write_raw(path, ["time", "v(outp)"], [[0.0, 1.8], [1e-9, 1.5]], points=3)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nValues:\n 0 0.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(text)


# TIME AVERAGE AND CROSSINGS

def test_time_average_on_an_uneven_grid():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    value = np.array([1.0, 1.0, 3.0, 3.0])
    assert measure.time_average(time, value) == pytest.approx(2.0)
    assert measure.time_average(time, value, start=3.0) == pytest.approx(3.0)


def test_first_crossing_in_each_sense():
    time = np.linspace(0.0, 4.0, 401)
    value = np.where(time < 1.0, 0.0, np.where(time < 3.0, 1.8, 0.0))
    assert measure.first_crossing(time, value, 0.9, rising=True) == pytest.approx(1.0, abs=0.01)
    assert measure.first_crossing(time, value, 0.9, rising=False) == pytest.approx(3.0, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, value, 0.9, rising=True, after=1.5)
