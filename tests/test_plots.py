import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "plots_run" / "spec"
FREQ_MAP = CASES / "plots_freq_map.md"
AMP_MAP = CASES / "plots_amp_map.md"
TRACE = RUN / "loop" / "tt_edge_1" / "trace.csv"

spec = importlib.util.spec_from_file_location("plots_bench", ROOT / "benches" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

BOLTZMANN = 1.380649e-23


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


def copied_run(tmp_path):
    shutil.copytree(CASES / "plots_run", tmp_path / "plots_run")
    return tmp_path / "plots_run" / "spec"


def small_png(path):
    with Image.open(path) as image:
        assert image.size == (800, 500)
    assert path.stat().st_size < 80_000


# FREQUENCY MAP

def test_freq_map_known_answer():
    found = plots.read_freq_map(FREQ_MAP)
    assert list(found) == ["tt", "ss_cold", "ff_hot"]
    vtune, bands = found["ss_cold"]
    assert vtune == [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5]
    assert bands[1][0] == 24
    assert bands[1][1][[0, 5, 12]].tolist() == [2.02, 2.064, 2.075]
    assert found["ff_hot"][1][0][1][6] == 2.248
    assert math.isnan(found["tt"][1][1][1][6])
    assert sorted(bands) == [0, 1]


def test_freq_map_reads_a_map_of_fewer_points(tmp_path):
    sections = [f"## {corner}\n\n| band | code | 0.3 V | 0.9 V | 1.5 V |\n|---|---|---|---|---|\n"
                f"| 0 | 21 | 2.1 | 2.2 | 2.25 |\n" for corner in plots.CORNERS]
    path = tmp_path / "map.md"
    path.write_text("\n".join(sections))
    assert plots.read_freq_map(path)["tt"][0] == [0.3, 0.9, 1.5]


@pytest.mark.parametrize("old, new", [("| 0.4 V | 0.5 V |", "| 0.45 V | 0.5 V |"),
                                      ("| 0.4 V | 0.5 V |", "| 0.5 V | 0.4 V |")])
def test_freq_map_refuses_columns_off_the_grid(tmp_path, old, new):
    with pytest.raises(plots.PlotError, match="grid"):
        plots.read_freq_map(edited(tmp_path, FREQ_MAP, old, new))


def test_freq_map_refuses_a_missing_code_column(tmp_path):
    path = tmp_path / "map.md"
    sections = [f"## {corner}\n\n| band | 0.3 V | 1.5 V |\n|---|---|---|\n| 0 | 2.1 | 2.2 |\n"
                for corner in plots.CORNERS]
    path.write_text("\n".join(sections))
    with pytest.raises(plots.PlotError, match="band, code"):
        plots.read_freq_map(path)


def test_freq_map_refuses_a_non_number(tmp_path):
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_freq_map(edited(tmp_path, FREQ_MAP, "2.0640", "2.06x"))


def test_freq_map_refuses_a_missing_corner(tmp_path):
    with pytest.raises(plots.PlotError, match="ff_hot"):
        plots.read_freq_map(edited(tmp_path, FREQ_MAP, "## ff_hot", "## ff"))


def test_tuning_refuses_a_map_short_of_bands(tmp_path):
    with pytest.raises(plots.PlotError, match="no band 2"):
        plots.plot_tuning(plots.read_freq_map(FREQ_MAP), plots.read_limits(), tmp_path / "t.png", "case")


def test_tuning_plot_is_small(tmp_path):
    vtune = [round(0.3 + 0.1 * k, 1) for k in range(13)]
    rising = np.array([0.0, 0.008, 0.015, 0.025, 0.035, 0.041, 0.045, 0.046, 0.047, 0.0475, 0.048,
                       0.048, 0.048])
    freq_map = {corner: (vtune, {band: (25 - band, 2.1 + 0.03 * band + shift + rising)
                                 for band in range(plots.BANDS)})
                for corner, shift in zip(plots.CORNERS, (0.0, -0.1, 0.1))}
    small_png(plots.plot_tuning(freq_map, plots.read_limits(), tmp_path / "t.png", "case"))


# CALIBRATION TRACE

def test_trace_known_answer():
    trace = plots.read_trace(TRACE)
    assert trace["time_ns"].tolist() == [0.0, 800.0, 1600.0, 2400.0]
    assert trace["amp_v"][3] == 0.52
    assert trace["vg_v"][2] == 1.12
    assert trace["code"].tolist() == [15, 15, 16, 8]


def test_trace_refuses_a_missing_column(tmp_path):
    with pytest.raises(plots.PlotError, match="vg_v"):
        plots.read_trace(edited(tmp_path, TRACE, "vg_v", "vg"))


def test_trace_refuses_a_non_number(tmp_path):
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_trace(edited(tmp_path, TRACE, "0.31000", "0.3l000"))


def test_trace_refuses_time_out_of_order(tmp_path):
    with pytest.raises(plots.PlotError, match="rise"):
        plots.read_trace(edited(tmp_path, TRACE, "1600.0,", "500.0,"))


def test_done_time_is_enable_plus_printed_delay():
    assert plots.done_time_ns(TRACE) == pytest.approx(50.0 + 2232.5)


def test_calibration_plot_from_the_case(tmp_path):
    assert plots.main(["calibration", "--trace", str(TRACE), "--output", str(tmp_path)]) == 0
    small_png(tmp_path / "calibration.png")


@pytest.mark.parametrize("old, new", [
    ("t_done_us = 2.2325", "t_done_us = 2.5"),    # done past the trace
    ("code = 8", "code = 9"),                      # trace of another run
    ("t_done_us = 2.2325\n", ""),                  # no done printed
])
def test_calibration_refuses_a_trace_that_disagrees_with_its_run(tmp_path, old, new):
    run = copied_run(tmp_path)
    log = run / "loop" / "tt_edge_1" / "command.log"
    log.write_text(log.read_text().replace(old, new))
    trace = run / "loop" / "tt_edge_1" / "trace.csv"
    assert plots.main(["calibration", "--trace", str(trace), "--output", str(tmp_path)]) == 1


# SIGNOFF VALUES AND PRINTED FIGURES

def test_values_known_answer():
    values = plots.read_values(RUN / "values.csv")
    assert values[("phase_noise", "tt", 1)] == -114.461
    assert values[("amplitude", "tt", 0)] == 0.5
    assert values[("supply_current", "tt", None)] == 3.9


def test_values_refuse_a_missing_column(tmp_path):
    with pytest.raises(plots.PlotError, match="where"):
        plots.read_values(edited(tmp_path, RUN / "values.csv", "row,where,", "row,place,"))


def test_values_refuse_a_non_number(tmp_path):
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_values(edited(tmp_path, RUN / "values.csv", "-118.263", "n/a"))


def test_printed_figures_known_answer():
    log = RUN / "loop" / "tt_edge_0" / "command.log"
    assert plots.printed_figures(log, ["code", "ql", "rp_ohm"]) == {"code": 9, "ql": 8, "rp_ohm": 400}


def test_printed_figures_refuse_a_missing_figure():
    with pytest.raises(plots.PlotError, match="tank_q not printed"):
        plots.printed_figures(RUN / "loop" / "tt_edge_0" / "command.log", ["ql", "tank_q"])


def test_printed_figures_refuse_a_non_number(tmp_path):
    log = edited(tmp_path, RUN / "loop" / "tt_edge_0" / "command.log", "ql = 8", "ql = eight")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.printed_figures(log, ["ql"])


def test_loop_runs_refuse_a_corner_without_a_run():
    with pytest.raises(plots.PlotError, match="ss_cold_edge_0"):
        plots.loop_runs(RUN / "values.csv", ["ss_cold"], ["code"])


def test_run_label_names_the_signoff_command():
    loop_run = ROOT / "build" / "signoff" / "sumcolp.sim.loop" / "spec" / "values.csv"
    whole_run = ROOT / "build" / "signoff" / "sumcolp" / "spec" / "values.csv"
    assert plots.run_label(loop_run) == "signoff sim signoff/sumcolp.toml loop"
    assert plots.run_label(whole_run) == "signoff run signoff/sumcolp.toml"
    assert plots.run_label(FREQ_MAP) == "tests/cases/plots_freq_map.md"


# PHASE NOISE

FIGURES = {"f_ghz": 2.4, "amp_v": 0.5, "rp_ohm": 400.0, "ql": 8.0, "noise_factor": 2.5}


def test_leeson_curve_known_answer():
    curve = plots.leeson_curve(FIGURES, 27)
    power = 0.5 ** 2 / (2 * 400)
    expected = 10 * math.log10(2 * 2.5 * BOLTZMANN * 300.15 / power * (2.4e9 / (2 * 8 * 1e6)) ** 2)
    at = {round(math.log10(offset), 3): value for offset, value in zip(plots.OFFSETS, curve)}
    assert at[6.0] == pytest.approx(expected, abs=1e-6)
    assert at[6.0] == pytest.approx(-118.263, abs=0.001)
    assert at[4.0] - at[6.0] == pytest.approx(40.0, abs=1e-6)
    assert at[7.0] - at[6.0] == pytest.approx(-20.0, abs=1e-6)


def test_leeson_curve_rises_with_temperature_and_noise_factor():
    cool = plots.leeson_curve(FIGURES, 27)[0]
    assert plots.leeson_curve(FIGURES, 85)[0] - cool == pytest.approx(
        10 * math.log10(358.15 / 300.15), abs=1e-6)
    assert plots.leeson_curve({**FIGURES, "noise_factor": 5.0}, 27)[0] - cool == pytest.approx(
        10 * math.log10(2), abs=1e-6)


def test_phase_noise_plot_from_the_case(tmp_path):
    arguments = ["phase_noise", "--values", str(RUN / "values.csv"), "--corner", "tt",
                 "--output", str(tmp_path)]
    assert plots.main(arguments) == 0
    small_png(tmp_path / "phase_noise.png")


def test_phase_noise_refuses_figures_of_another_run(tmp_path, capsys):
    run = copied_run(tmp_path)
    values = run / "values.csv"
    values.write_text(values.read_text().replace("-114.461", "-113.461"))
    arguments = ["phase_noise", "--values", str(values), "--corner", "tt", "--output", str(tmp_path)]
    assert plots.main(arguments) == 1
    assert "tt edge 1" in capsys.readouterr().err
    assert not (tmp_path / "phase_noise.png").exists()


@pytest.mark.parametrize("line, total", [("pn1m_total_dbc = -113.104\n", ""),
                                         ("pn1m_total_dbc = -113.104", "pn1m_total_dbc = -115.0")])
def test_phase_noise_refuses_a_missing_or_impossible_total(tmp_path, capsys, line, total):
    # a total below Leeson's -114.461 cannot be a sum of powers with it
    run = copied_run(tmp_path)
    log = run / "loop" / "tt_edge_1" / "command.log"
    log.write_text(log.read_text().replace(line, total))
    arguments = ["phase_noise", "--values", str(run / "values.csv"), "--corner", "tt",
                 "--output", str(tmp_path)]
    assert plots.main(arguments) == 1
    assert "tt" in capsys.readouterr().err
    assert not (tmp_path / "phase_noise.png").exists()


def test_phase_noise_needs_every_corner_unless_told(tmp_path):
    arguments = ["phase_noise", "--values", str(RUN / "values.csv"), "--output", str(tmp_path)]
    assert plots.main(arguments) == 1


# AMPLITUDE MAP

def test_amp_map_known_answer():
    found = plots.read_amp_map(AMP_MAP)
    codes, amplitudes = found[1]
    assert codes.tolist() == [6, 8, 10]
    assert amplitudes["ss_cold"].tolist() == [0.27, 0.37, 0.47]
    assert found[0][1]["ff_hot"][2] == 0.55


def test_amp_map_refuses_a_missing_edge(tmp_path):
    with pytest.raises(plots.PlotError, match="edge 1"):
        plots.read_amp_map(edited(tmp_path, AMP_MAP, "## edge 1", "## edge one"))


def test_amp_map_refuses_a_missing_column(tmp_path):
    with pytest.raises(plots.PlotError, match="ff_hot"):
        plots.read_amp_map(edited(tmp_path, AMP_MAP, "| ss_cold | ff_hot |", "| ss_cold | ff_cold |"))


def test_amp_map_refuses_a_non_number(tmp_path):
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_amp_map(edited(tmp_path, AMP_MAP, "0.57", "0.5.7"))


def test_amplitude_plot_from_the_case(tmp_path):
    arguments = ["amplitude", "--amp-map", str(AMP_MAP), "--values", str(RUN / "values.csv"),
                 "--corner", "tt", "--output", str(tmp_path)]
    assert plots.main(arguments) == 0
    small_png(tmp_path / "amplitude.png")


def test_amplitude_refuses_a_code_outside_the_sweep(tmp_path):
    amp_map = plots.read_amp_map(AMP_MAP)
    codes = {(corner, edge): 8 for corner in plots.CORNERS for edge in plots.EDGES}
    codes[("ff_hot", 1)] = 22
    with pytest.raises(plots.PlotError, match="ff_hot edge 1"):
        plots.plot_amplitude(amp_map, codes, plots.read_limits(), tmp_path / "a.png", "case")
