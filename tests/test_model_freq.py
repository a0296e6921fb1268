import importlib.util
import math
import struct
from pathlib import Path

import numpy as np
import pytest

from sumcolp import measure

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("model_freq_bench", ROOT / "benches" / "model_freq.py")
model_freq = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_freq)


def trapezoidal_sine(f0, amplitude, step, stop, start=0.0):
    """A sine as a trapezoidal-rule transient gives it: each step turns 2 atan(w h / 2)."""
    count = int(round((stop - start) / step)) + 1
    time = start + step * np.arange(count)
    turn = 2 * np.arctan(0.5 * 2 * math.pi * f0 * step)
    return time, amplitude * np.sin(turn * np.arange(count))


def grid(values):
    """A model table with one row per vtune grid point, as read_raw gives it."""
    table = {"v-sweep": np.array(model_freq.VTUNE)}
    for band in range(model_freq.BANDS):
        table[f"v(freq{band})"] = np.array([values.get((band, k), 0.0)
                                            for k in range(len(model_freq.VTUNE))])
    return table


# POINT FREQUENCY

def test_point_frequency_known_answer():
    time, value = trapezoidal_sine(2.4e9, 0.5, model_freq.STEP, 20e-9)
    found, amplitude = model_freq.point_frequency(time, value, 12e-9)
    assert found == pytest.approx(2.4e9, abs=0.1e6)
    assert amplitude == pytest.approx(0.5, rel=0.01)


def test_point_frequency_refuses_a_growing_swing():
    time, value = trapezoidal_sine(2.4e9, 0.5, 19.7e-12, 20e-9)
    with pytest.raises(measure.MeasureError, match="swing"):
        model_freq.point_frequency(time, value * (1 + 0.05e9 * time), 12e-9)


def test_point_frequency_refuses_a_dead_core():
    time, value = trapezoidal_sine(2.4e9, 0.01, 19.7e-12, 20e-9)
    with pytest.raises(measure.MeasureError, match="no oscillation"):
        model_freq.point_frequency(time, value, 12e-9)


def test_point_frequency_refuses_a_window_past_the_record():
    time, value = trapezoidal_sine(2.4e9, 0.5, 19.7e-12, 10e-9)
    with pytest.raises(measure.MeasureError):
        model_freq.point_frequency(time, value, 12e-9)


# OVERLAP

def test_overlap_known_answer():
    model = {(0, 12): 2.2100, (1, 0): 2.1800, (1, 12): 2.2300, (2, 0): 2.2250}
    found = model_freq.overlaps(model, [(0, 1), (1, 2)])
    assert found[(0, 1)] == pytest.approx(30.0, abs=1e-6)
    assert found[(1, 2)] == pytest.approx(5.0, abs=1e-6)


def test_gap_is_negative():
    found = model_freq.overlaps({(7, 12): 2.400, (8, 0): 2.407}, [(7, 8)])
    assert found[(7, 8)] == pytest.approx(-7.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(3.0, 8.0), (8.0, 3.0)])
def test_least_overlap_in_both_orders(first, second):
    pair, least = model_freq.least_overlap({(0, 1): first, (7, 8): second})
    assert least == 3.0
    assert pair == ((0, 1) if first < second else (7, 8))


def test_overlap_needs_its_entries():
    with pytest.raises(measure.MeasureError, match="missing"):
        model_freq.overlaps({(0, 12): 2.21}, [(0, 1)])


def test_overlap_refuses_an_unset_entry():
    with pytest.raises(measure.MeasureError):
        model_freq.overlaps({(0, 12): 2.21, (1, 0): 0.0}, [(0, 1)])


def test_least_overlap_refuses_nothing_and_nan():
    with pytest.raises(measure.MeasureError):
        model_freq.least_overlap({})
    with pytest.raises(measure.MeasureError):
        model_freq.least_overlap({(0, 1): float("nan"), (1, 2): 4.0})


# TUNING GAIN

SLOPES = [120.0, 90.0, 60.0, 45.0, 30.0]  # MHz/V of the five 0.2 V steps from 0.4 V


def sloped_map(slopes_of_band):
    """A full map whose 0.2 V steps from 0.4 V rise at the given MHz/V, linear between them."""
    model = {}
    for band in range(model_freq.BANDS):
        slopes = slopes_of_band.get(band, SLOPES)
        frequency = 2.1 + 0.03 * band
        for k, vtune in enumerate(model_freq.VTUNE):
            step = min(max(int((vtune - 0.4 + 1e-9) // 0.2), 0), len(slopes) - 1)
            model[(band, k)] = frequency
            if k + 1 < len(model_freq.VTUNE):
                frequency += slopes[step] * 1e-3 * 0.1
    return model


def test_gain_steps_known_answer():
    gains = model_freq.step_gains(sloped_map({}), 4)
    assert list(gains) == [(1, 3), (3, 5), (5, 7), (7, 9), (9, 11)]
    assert list(gains.values()) == pytest.approx(SLOPES, abs=1e-6)


def test_gain_of_a_falling_band_is_negative():
    model = sloped_map({})
    falling = {(2, k): model[(2, 12 - k)] for k in range(13)}
    gains = model_freq.step_gains({**model, **falling}, 2)
    assert list(gains.values()) == pytest.approx([-30.0, -45.0, -60.0, -90.0, -120.0], abs=1e-6)


def test_datasheet_gains_are_centred():
    model = sloped_map({})
    # 80 MHz/V from 0.3 to 0.4 V, 50 MHz/V from 1.4 to 1.5 V, and 0.9 V itself off the line
    model[(6, 0)] = model[(6, 1)] - 80e-3 * 0.1
    model[(6, 12)] = model[(6, 11)] + 50e-3 * 0.1
    model[(6, 6)] += 0.005
    gains = model_freq.datasheet_gains(model, 6)
    assert list(gains) == [1, 6, 11]
    assert list(gains.values()) == pytest.approx([100.0, 60.0, 40.0], abs=1e-6)


def test_gain_ratio_known_answer():
    assert model_freq.gain_ratio(SLOPES) == pytest.approx(4.0)
    assert model_freq.gain_ratio([50.0, 50.0]) == pytest.approx(1.0)


@pytest.mark.parametrize("steps", [[60.0, 0.0, 30.0], [60.0, -5.0, 30.0]])
def test_dead_or_reversed_step_gives_an_infinite_ratio(steps):
    assert model_freq.gain_ratio(steps) == math.inf
    figures = model_freq.gain_figures(sloped_map({5: steps}))
    assert figures["gain_ratio"] == math.inf and figures["gain_ratio_band"] == 5
    assert f"{figures['gain_ratio']:.7g}" == "inf"


@pytest.mark.parametrize("first, second", [(3, 9), (9, 3)])
def test_worst_ratio_in_both_orders(first, second):
    # band first has a ratio of 2, band second of 5
    model = sloped_map({first: [80.0, 60.0, 40.0, 40.0, 50.0], second: [100.0, 50.0, 20.0, 30.0, 40.0]})
    figures = model_freq.gain_figures(model)
    assert figures["gain_ratio"] == pytest.approx(5.0)
    assert figures["gain_ratio_band"] == second
    assert figures[f"gain{first}_ratio"] == pytest.approx(2.0)
    assert figures["gain_min_mhz_per_v"] == pytest.approx(20.0)
    assert figures["gain_max_mhz_per_v"] == pytest.approx(120.0)
    assert figures[f"gain{second}_800_1000_mhz_per_v"] == pytest.approx(20.0)
    assert model_freq.worst_ratio({first: 2.0, second: 5.0}) == (second, 5.0)
    assert model_freq.worst_ratio({first: 5.0, second: 2.0}) == (first, 5.0)


@pytest.mark.parametrize("value", [None, float("nan"), "2.1x", 0.0, -2.2, float("inf")])
def test_missing_or_garbled_entry_fails(value):
    model = sloped_map({})
    if value is None:
        del model[(7, 5)]
    else:
        model[(7, 5)] = value
    with pytest.raises(measure.MeasureError, match=r"\(7, 5\)"):
        model_freq.gain_figures(model)


def test_worst_ratio_refuses_nothing_and_nan():
    with pytest.raises(measure.MeasureError):
        model_freq.worst_ratio({})
    with pytest.raises(measure.MeasureError):
        model_freq.worst_ratio({0: float("nan"), 1: 2.0})
    with pytest.raises(measure.MeasureError):
        model_freq.gain_ratio([])


# MAP ENTRIES AND MODEL TABLE

def test_needed_entries_are_the_pair_ends():
    assert model_freq.needed_entries([(0, 1), (7, 8)]) == [(0, 12), (1, 0), (7, 12), (8, 0)]
    every = model_freq.needed_entries(model_freq.PAIRS)
    assert len(every) == 30
    assert (0, 0) not in every and (15, 12) not in every
    with pytest.raises(model_freq.BenchError):
        model_freq.needed_entries([(3, 5)])


def test_codes_start_every_band():
    assert model_freq.code_for_band(0) == 21
    assert model_freq.code_for_band(15) == 9
    with pytest.raises(model_freq.BenchError):
        model_freq.code_for_band(16)


def test_model_output_reads_the_grid():
    output = model_freq.model_output(grid({(0, 12): 2.21, (1, 0): 2.18}))
    assert output[(0, 12)] == pytest.approx(2.21)
    assert output[(1, 0)] == pytest.approx(2.18)


def test_model_output_refuses_another_sweep():
    table = grid({})
    table["v-sweep"] = np.linspace(0.3, 1.5, 7)
    with pytest.raises(measure.MeasureError, match="grid"):
        model_freq.model_output(table)


def test_model_output_refuses_a_missing_band():
    table = grid({})
    del table["v(freq9)"]
    with pytest.raises(measure.MeasureError, match="freq9"):
        model_freq.model_output(table)


def test_model_parameters_hold_only_the_given_entries():
    text = model_freq.model_parameters({(0, 12): 2.2115, (1, 0): 2.1823})
    assert "f0_12=2.2115" in text and "f1_0=2.1823" in text
    assert "f0_0" not in text


def test_model_deck_sweeps_the_grid_at_a_tight_tolerance(tmp_path):
    deck = model_freq.model_deck({"vdd": 1.8, "corner": "tt"}, {(0, 12): 2.2}, tmp_path / "m.raw")
    assert "dc vtune 0.3 1.5 0.1\n" in deck
    assert "reltol=1e-9" in deck and "vntol=1e-9" in deck


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "model.raw"
    header = ("Title: x\nPlotname: DC\nFlags: real\nNo. Variables: 2\nNo. Points: 7\n"
              "Variables:\n\t0\tv-sweep\tvoltage\n\t1\tv(freq0)\tvoltage\nBinary:\n")
    path.write_bytes(header.encode() + struct.pack("<5d", *range(5)))
    with pytest.raises(measure.MeasureError, match="cut short"):
        measure.read_raw(path)


# FULL MAP

def test_runs_by_switch():
    overlap, judged = model_freq.run_entries(full=False, gain=False)
    assert overlap == judged and len(overlap) == 30
    gain, judged = model_freq.run_entries(full=False, gain=True)
    assert gain == judged and len(gain) == 96
    assert {model_freq.VTUNE[k] for _, k in gain} == {0.4, 0.6, 0.8, 1.0, 1.2, 1.4}
    every, judged = model_freq.run_entries(full=True, gain=False)
    assert len(every) == 16 * 13 and set(judged) == set(overlap) | set(gain)


def test_gain_switch(monkeypatch):
    monkeypatch.setenv("SIGNOFF_GAIN", "1.0")
    assert model_freq.gain_run()
    monkeypatch.delenv("SIGNOFF_GAIN")
    assert not model_freq.gain_run()
    monkeypatch.setenv("SIGNOFF_GAIN", "on")
    with pytest.raises(model_freq.BenchError, match="SIGNOFF_GAIN"):
        model_freq.gain_run()


def test_full_map_switch(monkeypatch):
    monkeypatch.setenv("SIGNOFF_FULL", "1.0")
    assert model_freq.full_map()
    monkeypatch.setenv("SIGNOFF_FULL", "0.0")
    assert not model_freq.full_map()
    monkeypatch.delenv("SIGNOFF_FULL")
    assert not model_freq.full_map()
    monkeypatch.setenv("SIGNOFF_FULL", "yes")
    with pytest.raises(model_freq.BenchError):
        model_freq.full_map()


def script(name):
    spec = importlib.util.spec_from_file_location(f"{name}_script", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_map_table_keeps_its_misses(tmp_path):
    freq_map = script("freq_map")
    path = tmp_path / "map.csv"
    model_freq.write_map(path, "ss_cold", {(0, 0): (2.0841, 0.52)},
                         {(0, 12): "no oscillation (0.02 V), at last"})
    entries = freq_map.read_map(path)
    assert entries[(0, 0)] == (pytest.approx(2.0841), pytest.approx(0.52), "")
    assert entries[(0, 12)][0] is None and "no oscillation" in entries[(0, 12)][2]
    lines = "\n".join(freq_map.corner_table("ss_cold", entries, {}))
    assert "| 0 | 21 | 2.0841 |" in lines and "miss" in lines

    path.write_text("corner,band,code,vtune_v,f_ghz,amp_v,miss\nss_cold,0,25,0.3,2.x,0.5,\n")
    with pytest.raises(freq_map.MapError):
        freq_map.read_map(path)
    path.write_text("corner,band,code,vtune_v,f_ghz,amp_v,miss\nss_cold,0,25,0.3,,,\n")
    with pytest.raises(freq_map.MapError, match="neither"):
        freq_map.read_map(path)


def test_map_table_gains_known_answer(tmp_path):
    freq_map = script("freq_map")
    plots = script("plots")
    model = sloped_map({9: [100.0, 50.0, 20.0, 30.0, 40.0]})
    entries = {entry: (value, 0.5, "") for entry, value in model.items()}
    entries[(12, 3)] = (None, None, "no oscillation (0.01 V)")
    lines = freq_map.corner_table("tt", entries, {})
    assert "| 4 | 120.0 | 90.0 | 60.0 | 45.0 | 30.0 | 4.00 |" in lines
    assert "| 12 | miss | miss | 60.0 | 45.0 | 30.0 | miss |" in lines
    assert "| 4 | 120.0 | 60.0 | 30.0 |" in lines
    assert ("Worst ratio 5.00 at band code 9, gains 20.0 to 120.0 MHz/V over all bands and steps."
            in lines)

    # the tuning plot reads the frequency table and passes over the gain tables
    path = tmp_path / "freq_map.md"
    path.write_text("\n".join(line for corner in plots.CORNERS
                              for line in freq_map.corner_table(corner, entries, {})))
    vtune, bands = plots.read_freq_map(path)["ff_hot"]
    assert vtune == model_freq.VTUNE and len(bands) == 16
    assert bands[4][1][7] == pytest.approx(model[(4, 7)], abs=1e-4)


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_freq, "OSDI", tmp_path / "sumcolp_vco.osdi")
    with pytest.raises(model_freq.BenchError, match="make model"):
        model_freq.run_model({"dir": tmp_path, "vdd": 1.8, "corner": "tt"}, {(0, 12): 2.2})
