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


def trapezoidal_oscillation(freq, steps):
    """An undamped LC oscillation integrated by the trapezoidal rule over the given steps."""
    omega = 2 * math.pi * freq
    system = np.array([[0.0, omega], [-omega, 0.0]])
    state = np.array([1.0, 0.0])
    time, value = [0.0], [state[0]]
    for step in steps:
        state = np.linalg.solve(np.eye(2) - 0.5 * step * system, (np.eye(2) + 0.5 * step * system) @ state)
        time.append(time[-1] + step)
        value.append(state[0])
    return np.array(time), np.array(value)


@pytest.mark.parametrize("step", [5e-12, 10e-12, 15e-12])
def test_trapezoidal_frequency_at_a_fixed_step(step):
    freq = 2.85e9
    time, value = trapezoidal_oscillation(freq, np.full(int(60e-9 / step), step))
    found, read = measure.trapezoidal_frequency(time, value)
    turn = 2 * math.atan(math.pi * freq * step)
    assert read == pytest.approx(turn / (2 * math.pi * step), rel=2e-6)
    # the reading is low by about (w h)^2 / 12, 0.07% at 5 ps
    assert freq - read > 0.5 * freq * (2 * math.pi * freq * step) ** 2 / 12
    assert found == pytest.approx(freq, rel=2e-6)


def test_trapezoidal_frequency_with_mixed_steps_and_a_window():
    freq = 2.2e9
    steps = np.random.default_rng(4).choice([1e-12, 2e-12, 4e-12, 8e-12, 10e-12], 30000)
    time, value = trapezoidal_oscillation(freq, steps)
    found, read = measure.trapezoidal_frequency(time, value + 0.9, start=20e-9, stop=100e-9)
    assert read < freq * (1 - 1e-4)
    assert found == pytest.approx(freq, rel=2e-6)


def test_trapezoidal_frequency_refuses_long_steps_and_few_cycles():
    time, value = trapezoidal_oscillation(2.85e9, np.full(400, 200e-12))
    with pytest.raises(measure.MeasureError):
        measure.trapezoidal_frequency(time, value)
    time, value = trapezoidal_oscillation(2.85e9, np.full(50, 10e-12))
    with pytest.raises(measure.MeasureError):
        measure.trapezoidal_frequency(time, value)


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


@pytest.mark.parametrize("place", [0, 2000, 4000])
def test_tank_resonance_refuses_a_nan_frequency(place):
    freq = np.linspace(2.0e9, 2.9e9, 4001)
    impedance = parallel_rlc(freq, 220.0, 2.44e9, 7.0)
    freq[place] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.tank_resonance(freq, impedance)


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


@pytest.mark.parametrize("temp_c", [float("nan"), float("inf"), -273.15, -300.0])
def test_leeson_refuses_an_impossible_temperature(temp_c):
    with pytest.raises(measure.MeasureError):
        measure.leeson_phase_noise(2.44e9, 1e6, 0.5, 220.0, 7.0, 1e-22, temp_c)


def test_leeson_temperature_sets_the_noise_factor():
    rp = 220.0
    noise = 3 * 4 * measure.BOLTZMANN * 300.15 / rp
    _, warm = measure.leeson_phase_noise(2.44e9, 1e6, 0.5, rp, 7.0, noise, 27.0)
    _, hot = measure.leeson_phase_noise(2.44e9, 1e6, 0.5, rp, 7.0, noise, 327.15)
    assert warm == pytest.approx(3.0)
    assert hot == pytest.approx(1.5)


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


@pytest.mark.parametrize("word", ["nan", "inf", "-inf", "NaN"])
def test_read_table_refuses_non_finite_values(tmp_path, word):
    path = tmp_path / "wave.txt"
    path.write_text(f" 0.0 1.0\n 1e-9 {word}\n")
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

def raw_plot(names, rows, complex_values=False, points=None, plotname="Transient Analysis"):
    flags = "complex" if complex_values else "real"
    lines = ["Title: test", f"Plotname: {plotname}", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.asarray(rows, dtype=complex if complex_values else float)
    if complex_values:
        body = np.stack([body.real, body.imag], axis=-1)
    return ("\n".join(lines) + "\nBinary:\n").encode() + body.astype("<f8").tobytes()


def write_raw(path, names, rows, complex_values=False, points=None):
    path.write_bytes(raw_plot(names, rows, complex_values, points))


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


def test_read_raw_takes_the_first_of_two_plots(tmp_path):
    path = tmp_path / "two.raw"
    first = raw_plot(["time", "v(outp)"], [[0.0, 1.8], [1e-9, 1.5], [2e-9, 1.2]])
    second = raw_plot(["frequency", "v(outp)", "v(outn)"],
                      [[1e9, 1 + 1j, 2 - 1j], [2e9, 3 + 0j, 4 + 4j]],
                      complex_values=True, plotname="AC Analysis")
    path.write_bytes(first + second)
    wave = measure.read_raw(path)
    assert list(wave) == ["time", "v(outp)"]
    assert wave["time"].tolist() == pytest.approx([0.0, 1e-9, 2e-9])
    assert wave["v(outp)"].tolist() == pytest.approx([1.8, 1.5, 1.2])


@pytest.mark.parametrize("cut", [1, 3, 8, 20])
def test_read_raw_refuses_a_file_cut_short(tmp_path, cut):
    path = tmp_path / "cut.raw"
    whole = raw_plot(["time", "v(outp)"], [[0.0, 1.8], [1e-9, 1.5], [2e-9, 1.2]])
    path.write_bytes(whole[:-cut])
    with pytest.raises(measure.MeasureError, match="cut short"):
        measure.read_raw(path)


def test_read_raw_refuses_a_missing_count(tmp_path):
    path = tmp_path / "bad.raw"
    whole = raw_plot(["time", "v(outp)"], [[0.0, 1.8], [1e-9, 1.5]])
    path.write_bytes(whole.replace(b"No. Points: 2", b"No. Points: x"))
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)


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


def test_first_crossing_just_after_the_given_time():
    # The only crossing lies between the last point before after and the first one past it.
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.0, 2.0, 2.0])
    assert measure.first_crossing(time, value, 1.0, after=1.2) == pytest.approx(1.5)
    assert measure.first_crossing(time, value, 1.0, after=1.5) == pytest.approx(1.5)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, value, 1.0, after=1.6)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, value, 1.0, rising=False, after=1.2)


def test_first_crossing_skips_crossings_before_the_given_time():
    time = np.linspace(0.0, 10.0, 11)
    value = np.array([0, 2, 0, 2, 0, 2, 0, 2, 0, 2, 0], dtype=float)
    assert measure.first_crossing(time, value, 1.0) == pytest.approx(0.5)
    assert measure.first_crossing(time, value, 1.0, rising=False) == pytest.approx(1.5)
    assert measure.first_crossing(time, value, 1.0, after=2.7) == pytest.approx(4.5)
    assert measure.first_crossing(time, value, 1.0, rising=False, after=2.7) == pytest.approx(3.5)


def test_time_average_counts_the_partial_steps_at_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.0, 4.0, 4.0])
    # 0 from 0.5 to 1, a ramp worth 2 from 1 to 2, then 4 for 0.25
    assert measure.time_average(time, value, start=0.5, stop=2.25) == pytest.approx(3.0 / 1.75)
    assert measure.time_average(time, value, start=1.5, stop=2.5) == pytest.approx(3.5)
    assert measure.time_average(time, value, start=0.25, stop=0.75) == pytest.approx(0.0)
    assert measure.time_average(time, value, start=2.2, stop=2.8) == pytest.approx(4.0)


def test_time_average_of_a_sine_over_a_part_cycle():
    time = np.linspace(0.0, 1.0, 100001)
    value = np.sin(2 * math.pi * time)
    # mean of sin over 0.1 to 0.35 of a cycle, exact
    exact = (math.cos(2 * math.pi * 0.1) - math.cos(2 * math.pi * 0.35)) / (2 * math.pi * 0.25)
    assert measure.time_average(time, value, start=0.1, stop=0.35) == pytest.approx(exact, rel=1e-6)


def test_time_average_refuses_a_window_outside_the_record():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([1.0, 2.0, 3.0])
    with pytest.raises(measure.MeasureError):
        measure.time_average(time, value, start=-1.0)
    with pytest.raises(measure.MeasureError):
        measure.time_average(time, value, stop=2.5)
    with pytest.raises(measure.MeasureError):
        measure.time_average(time, value, start=1.5, stop=1.0)


def test_time_average_runs_without_numpy_trapezoid(monkeypatch):
    # requirements.txt allows NumPy 1.26, which has no np.trapezoid
    monkeypatch.delattr(np, "trapezoid", raising=False)
    monkeypatch.delattr(np, "trapz", raising=False)
    time = np.array([0.0, 1.0, 3.0, 4.0])
    value = np.array([1.0, 1.0, 3.0, 3.0])
    assert measure.time_average(time, value) == pytest.approx(2.0)


# FM NOISE OF BIAS NODES

def test_fm_term_of_one_hertz_per_root_hertz():
    # 100 MHz/V on 10 nV/rtHz is 1 Hz/rtHz of frequency noise, 1 / (2e12) at 1 MHz
    assert measure.fm_phase_noise(100e6, 10e-9, 1e6) == pytest.approx(-123.0103, abs=1e-3)
    assert measure.fm_phase_noise(-100e6, 10e-9, 1e6) == pytest.approx(-123.0103, abs=1e-3)


def test_fm_term_scales_with_pushing_noise_and_offset():
    base = measure.fm_phase_noise(100e6, 10e-9, 1e6)
    assert measure.fm_phase_noise(200e6, 10e-9, 1e6) - base == pytest.approx(6.0206, abs=1e-3)
    assert measure.fm_phase_noise(100e6, 20e-9, 1e6) - base == pytest.approx(6.0206, abs=1e-3)
    assert measure.fm_phase_noise(100e6, 10e-9, 2e6) - base == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("coefficient,density,offset", [
    (float("nan"), 1e-9, 1e6), (1e8, -1e-9, 1e6), (1e8, 0.0, 1e6), (1e8, 1e-9, 0.0),
    (0.0, 1e-9, 1e6), ("1e8", 1e-9, 1e6), (1e8, float("inf"), 1e6)])
def test_fm_term_refuses_bad_input(coefficient, density, offset):
    with pytest.raises(measure.MeasureError):
        measure.fm_phase_noise(coefficient, density, offset)


def test_total_adds_powers():
    # two equal figures give 3 dB more, and a term 20 dB down adds 0.04 dB
    assert measure.total_phase_noise(-120.0, [-120.0]) == pytest.approx(-116.9897, abs=1e-3)
    assert measure.total_phase_noise(-120.0, [-140.0, -140.0]) == pytest.approx(-119.9140,
                                                                                abs=1e-3)
    assert measure.total_phase_noise(-120.0, []) == pytest.approx(-120.0)
    # the P1 case: a tail term 13 dB above a -119.4 floor
    assert measure.total_phase_noise(-119.4, [-106.6]) == pytest.approx(-106.38, abs=0.01)


@pytest.mark.parametrize("terms", [[float("nan")], [-110.0, None], ["-110"]])
def test_total_refuses_bad_terms(terms):
    with pytest.raises(measure.MeasureError):
        measure.total_phase_noise(-120.0, terms)


def test_pushing_coefficients_from_crossed_moves():
    # node 0 (vg) also moves node 1 (nb) in its run, as a replica would
    truth = np.array([20e6, -300e6, 80e6])
    base = np.array([1.2, 0.72, 1.17])
    moves = np.array([[0.010, 0.0008, 0.0], [0.0, 0.003, 0.0], [0.0, 0.0, 0.020]])
    voltages = np.vstack([base, base + moves])
    frequencies = 2.16e9 + (voltages - base) @ truth
    found = measure.pushing_coefficients(frequencies, voltages)
    assert found == pytest.approx(truth, rel=1e-6)
    # the plain ratio of vg's run would read its move on nb as its own pushing
    plain = (frequencies[1] - frequencies[0]) / moves[0, 0]
    assert abs(plain - truth[0]) > 0.5 * abs(truth[0])


def test_pushing_coefficient_sign_follows_the_move():
    voltages = [[1.0], [1.01]]
    assert measure.pushing_coefficients([2.4e9, 2.4e9 + 1e6], voltages)[0] == pytest.approx(1e8)
    assert measure.pushing_coefficients([2.4e9, 2.4e9 - 1e6], voltages)[0] == pytest.approx(-1e8)


@pytest.mark.parametrize("frequencies,voltages", [
    ([2.4e9, 2.401e9], [[1.0], [1.0]]),                       # the node never moved
    ([2.4e9, 2.401e9, 2.402e9], [[1.0, 0.5], [1.01, 0.5]]),   # a run is missing
    ([2.4e9], [[1.0]]),                                      # no moved run
    ([2.4e9, float("nan")], [[1.0], [1.01]]),
    ([2.4e9, 2.401e9], [[1.0], ["x"]]),
    ([2.4e9, 2.401e9, 2.402e9], [[1.0, 0.5], [1.01, 0.51], [1.02, 0.52]]),  # moves alike
])
def test_pushing_coefficients_refuse_bad_runs(frequencies, voltages):
    with pytest.raises(measure.MeasureError):
        measure.pushing_coefficients(frequencies, voltages)
