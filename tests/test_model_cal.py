import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from sumcolp import measure

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("model_cal_bench", ROOT / "benches" / "model_cal.py")
model_cal = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_cal)

STEP = 10e-12


def staircase(levels, dwell, freq=2.2e9, settle=3e-9, start_level=None):
    """A sine whose amplitude moves to each level in turn with an exponential settling."""
    time = np.arange(0.0, dwell * len(levels), STEP)
    envelope = np.empty_like(time)
    previous = levels[0] if start_level is None else start_level
    for index, level in enumerate(levels):
        inside = (time >= index * dwell) & (time < (index + 1) * dwell)
        elapsed = time[inside] - index * dwell
        envelope[inside] = level + (previous - level) * np.exp(-elapsed / settle)
        previous = envelope[inside][-1]
    return time, envelope * np.sin(2 * math.pi * freq * time + 0.4)


# AMPLITUDE MAP

def test_step_amplitudes_of_a_settled_staircase():
    levels = [0.62, 0.51, 0.40]
    dwell = 20e-9
    time, value = staircase(levels, dwell, settle=1.5e-9)
    ends = [dwell * (index + 1) for index in range(len(levels))]
    settled, drift = model_cal.step_amplitudes(time, value, ends, 5e-9)
    assert settled == pytest.approx(levels, abs=2e-3)
    assert np.all(np.abs(drift) < 1e-3)


def test_step_drift_has_the_sign_of_the_settling():
    dwell = 8e-9
    falling_time, falling = staircase([0.6, 0.4], dwell, settle=4e-9, start_level=0.6)
    rising_time, rising = staircase([0.4, 0.6], dwell, settle=4e-9, start_level=0.4)
    ends = [dwell, 2 * dwell]
    _, falling_drift = model_cal.step_amplitudes(falling_time, falling, ends, 2e-9)
    _, rising_drift = model_cal.step_amplitudes(rising_time, rising, ends, 2e-9)
    assert falling_drift[1] < -5e-3
    assert rising_drift[1] > 5e-3


def test_a_stopped_oscillator_reads_its_small_swing():
    time, value = staircase([0.5, 0.0], 20e-9, settle=1e-9)
    value = np.where(time > 25e-9, 1e-4 * np.exp(-(time - 25e-9) / 1e-9), value)
    settled, drift = model_cal.step_amplitudes(time, value, [20e-9, 40e-9], 5e-9, quiet=0.01)
    assert settled[0] == pytest.approx(0.5, abs=2e-3)
    assert settled[1] < 1e-6
    assert abs(drift[1]) < 1e-4


def test_step_amplitudes_need_cycles_or_a_quiet_tank():
    time, value = staircase([0.5], 20e-9)
    ramp = np.linspace(0.0, 0.2, time.size)
    with pytest.raises(measure.MeasureError):
        model_cal.step_amplitudes(time, ramp, [20e-9], 5e-9, quiet=0.01)
    with pytest.raises(measure.MeasureError):
        model_cal.step_amplitudes(time, value, [4e-9], 5e-9)
    with pytest.raises(measure.MeasureError):
        model_cal.step_amplitudes(time, value, [], 5e-9)
    with pytest.raises(measure.MeasureError):
        model_cal.step_amplitudes(time, value, [20e-9], 0.0)


# TOP RATIO

def tank_nodes(amplitude, harmonic, freq=2.2e9, span=20e-9, step=19.7e-12):
    """Tank nodes around 1.8 V with a common-mode second harmonic in phase with the tops of outp."""
    time = np.arange(0.0, span, step)
    phase = 2 * math.pi * freq * time + 0.3
    common = 1.8 + harmonic * np.cos(2 * phase)
    return time, common + 0.5 * amplitude * np.cos(phase), common - 0.5 * amplitude * np.cos(phase)


def test_top_ratio_of_a_pure_sine_is_one():
    time, outp, outn = tank_nodes(0.5, 0.0)
    assert model_cal.top_ratio(time, outp, outn, 2e-9, 18e-9) == pytest.approx(1.0, abs=5e-4)


@pytest.mark.parametrize("harmonic", [-0.005, 0.005])
def test_top_ratio_follows_the_common_mode_harmonic(harmonic):
    time, outp, outn = tank_nodes(0.5, harmonic)
    expected = 1 + 2 * harmonic / 0.5
    assert model_cal.top_ratio(time, outp, outn, 2e-9, 18e-9) == pytest.approx(expected, abs=5e-4)


def test_top_ratio_rejects_a_garbled_record():
    time, outp, outn = tank_nodes(0.5, 0.0)
    with pytest.raises(measure.MeasureError):
        model_cal.top_ratio(time, outp, outn[:-1], 2e-9, 18e-9)
    with pytest.raises(measure.MeasureError):
        model_cal.top_ratio(time, outp, outn, 2e-9, 2.3e-9)


# DETECTOR THRESHOLD

def test_flip_of_a_straight_line():
    amplitudes = [0.46, 0.48, 0.50, 0.52, 0.54]
    differences = [0.4 * (amplitude - 0.4937) for amplitude in amplitudes]
    assert model_cal.flip_amplitude(amplitudes, differences) == pytest.approx(0.4937, abs=1e-9)
    assert model_cal.flip_amplitude(amplitudes[::-1], differences[::-1]) == pytest.approx(0.4937, abs=1e-9)


def test_flip_interpolates_between_the_bracketing_points():
    assert model_cal.flip_amplitude([0.48, 0.50], [-0.003, 0.001]) == pytest.approx(0.495)


def test_flip_needs_one_rising_crossing():
    with pytest.raises(measure.MeasureError):
        model_cal.flip_amplitude([0.46, 0.48, 0.50], [-0.03, -0.02, -0.01])
    with pytest.raises(measure.MeasureError):
        model_cal.flip_amplitude([0.46, 0.48, 0.50], [0.01, 0.0, -0.01])
    with pytest.raises(measure.MeasureError):
        model_cal.flip_amplitude([0.46, 0.48, 0.50, 0.52], [-0.01, 0.01, -0.01, 0.01])


def test_flip_rejects_a_garbled_sweep():
    with pytest.raises(measure.MeasureError):
        model_cal.flip_amplitude([0.46, 0.48], [-0.01, float("nan")])
    with pytest.raises(measure.MeasureError):
        model_cal.flip_amplitude([0.46, 0.46], [-0.01, 0.01])
    with pytest.raises(measure.MeasureError):
        model_cal.flip_amplitude([0.46, 0.48, 0.50], [-0.01, 0.01])


# SEARCH AND AGREEMENT

def test_search_finds_the_lowest_passing_code():
    amplitudes = [0.2 + 0.021 * code for code in range(32)]
    assert model_cal.searched_code(amplitudes, 0.499) == (15, 0)
    assert model_cal.searched_code(amplitudes, 0.5) == (15, 0)
    assert model_cal.searched_code(amplitudes, 0.516) == (16, 0)
    assert model_cal.searched_code(amplitudes, 0.1) == (0, 0)


def test_search_fails_when_no_code_passes():
    amplitudes = [0.01 * code for code in range(32)]
    assert model_cal.searched_code(amplitudes, 0.315) == (31, 1)
    assert model_cal.searched_code(amplitudes, 0.305) == (31, 0)
    assert model_cal.searched_code(amplitudes, 0.295) == (30, 0)
    with pytest.raises(measure.MeasureError):
        model_cal.searched_code(amplitudes[:31], 0.2)


def test_code_error_is_the_largest_difference_either_way():
    assert model_cal.code_error([(21, 22), (8, 8)]) == 1
    assert model_cal.code_error([(3, 7), (10, 9)]) == 4
    assert model_cal.code_error([(10, 9), (3, 7)]) == 4
    assert model_cal.code_error([(7, 3), (9, 10)]) == 4


def test_code_error_rejects_what_is_not_a_code_pair():
    for pairs in ([], [(1,)], [(1, 40)], [(1.5, 2)], [(-1, 2)]):
        with pytest.raises(measure.MeasureError):
            model_cal.code_error(pairs)


# DECKS

def test_model_sets_every_map_entry():
    amplitudes = [0.1 + 0.02 * code for code in range(32)]
    text = model_cal.model_parameters(amplitudes)
    found = {int(code): float(value) for code, value in re.findall(r"\ba(\d+)=([0-9.]+)", text)}
    assert sorted(found) == list(range(32))
    assert found[0] == pytest.approx(0.1)
    assert found[31] == pytest.approx(0.72)
    assert all(line.startswith("+ ") for line in text.splitlines())


def test_gate_steps_down_through_every_code():
    levels = [0.9 + 0.0115 * code for code in range(32)]
    text = model_cal.gate_source(levels)
    numbers = [float(word) for word in re.findall(r"[-0-9.e]+", text.replace("+", " ").split("pwl(", 1)[1])]
    times, values = numbers[0::2], numbers[1::2]
    assert all(second >= first for first, second in zip(times, times[1:]))
    held = [values[0]] + values[2::2]
    assert held == pytest.approx(levels[::-1], abs=1e-6)
    assert times[-1] < model_cal.map_ends()[-1]


# AMPLITUDE STEP AT A CODE

def test_code_step_takes_the_larger_neighbour_either_way():
    rising = [0.01 * code for code in range(32)]
    rising[9] = 0.05
    # code 8 reads 0.08 V, 0.01 above code 7 and 0.03 above code 9
    assert model_cal.code_step(rising, 8) == pytest.approx(0.03)
    # reversed, the larger step is on the lower side
    falling = list(reversed(rising))
    assert model_cal.code_step(falling, 23) == pytest.approx(0.03)


def test_code_step_at_the_ends_and_outside():
    amplitudes = [0.1 * code for code in range(32)]
    assert model_cal.code_step(amplitudes, 0) == pytest.approx(0.1)
    assert model_cal.code_step(amplitudes, 31) == pytest.approx(0.1)
    with pytest.raises(measure.MeasureError):
        model_cal.code_step(amplitudes, 32)
    with pytest.raises(measure.MeasureError):
        model_cal.code_step(amplitudes[:31], 3)
    amplitudes[4] = float("nan")
    with pytest.raises(measure.MeasureError):
        model_cal.code_step(amplitudes, 5)
