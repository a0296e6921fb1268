import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("cpu_report", ROOT / ".ci" / "cpu_report.py")
cpu_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_report)


def command_run(folder, cpu):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"code = 16\nbench_cpu_s = {cpu}\n")


def deck_run(folder, seconds):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("t_start_ns = 17\n")
    stamp = 1.7e9
    os.utime(folder / "run.sp", (stamp, stamp))
    os.utime(folder / "run.log", (stamp + seconds, stamp + seconds))


@pytest.fixture
def build(tmp_path):
    (tmp_path / "logs").mkdir()
    (tmp_path / "logs" / "sumcolp.time").write_text("6000.25 30.5 1400.0\n")
    (tmp_path / "logs" / "tank_bank.time").write_text("250.0 10.0 95.0\n")
    spec = tmp_path / "signoff" / "sumcolp" / "spec"
    command_run(spec / "loop" / "tt_edge_0", 400.0)
    command_run(spec / "loop" / "tt_edge_1", 452.0)
    deck_run(spec / "startup" / "tt_edge_0", 55.0)
    deck_run(spec / "startup" / "ff_hot_edge_0", 70.0)
    deck_run(tmp_path / "signoff" / "tank_bank" / "spec" / "tank" / "tt_edge_0", 20.0)
    return tmp_path


def test_report_sums_each_configuration_and_bench(build):
    text = cpu_report.report(build)
    assert "sumcolp              6031 s CPU    1400 s wall" in text
    assert "tank_bank             260 s CPU      95 s wall" in text
    assert "6291 s CPU  (104.8 min)" in text
    lines = text.splitlines()
    longest = lines.index(next(line for line in lines if line.startswith("Longest")))
    assert "sumcolp loop" in lines[longest + 1] and "852 s CPU" in lines[longest + 1]
    assert "sumcolp startup" in lines[longest + 2] and "125 s wall" in lines[longest + 2]
    assert "tank_bank tank" in lines[longest + 3] and "20 s wall" in lines[longest + 3]


def test_missing_time_fails(build):
    (build / "logs" / "tank_bank.time").unlink()
    (build / "logs" / "sumcolp.time").unlink()
    with pytest.raises(cpu_report.ReportError):
        cpu_report.report(build)


@pytest.mark.parametrize("text", ["", "Command exited with non-zero status 1\n", "12.0 x 3.0\n"])
def test_garbled_time_fails(build, text):
    (build / "logs" / "tank_bank.time").write_text(text)
    with pytest.raises(cpu_report.ReportError):
        cpu_report.report(build)


def test_command_benches_that_count_no_cpu_are_named(build):
    folder = build / "signoff" / "sumcolp" / "spec" / "logic" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("failures = 0\n")
    text = cpu_report.report(build)
    assert "not counted: sumcolp logic" in text


def test_failed_runs_of_a_counted_bench_are_named(build):
    (build / "signoff" / "sumcolp" / "spec" / "loop" / "tt_edge_1" / "command.log").write_text(
        "loop bench failed: no oscillation\n")
    text = cpu_report.report(build)
    assert "sumcolp loop                   2 runs      400 s CPU, 1 printed none" in text
    assert "lower bound: sumcolp loop (1 of 2 runs)" in text


def test_bench_with_counted_runs_and_deck_runs_fails(build):
    deck_run(build / "signoff" / "sumcolp" / "spec" / "loop" / "ss_cold_edge_0", 30.0)
    with pytest.raises(cpu_report.ReportError, match="different ways"):
        cpu_report.report(build)


def test_run_folder_without_logs_fails(build):
    (build / "signoff" / "sumcolp" / "spec" / "startup" / "ss_cold_edge_0").mkdir()
    with pytest.raises(cpu_report.ReportError, match="neither"):
        cpu_report.report(build)


def test_configuration_without_its_runs_fails(build):
    (build / "logs" / "colpitts_core.time").write_text("100 1 50\n")
    with pytest.raises(cpu_report.ReportError, match="missing"):
        cpu_report.report(build)
