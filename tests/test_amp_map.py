import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("amp_map_script", ROOT / "benches" / "amp_map.py")
amp_map = importlib.util.module_from_spec(spec)
spec.loader.exec_module(amp_map)


def write_map(path, rows):
    path.write_text("code,vg_v,amp_v,drift_mv,top_ratio\n" + "".join(rows))


def test_map_is_read_in_code_order(tmp_path):
    rows = [f"{code},0.9,{0.02 * code:.3f},0.1,1.0\n" for code in reversed(range(32))]
    write_map(tmp_path / "amp_map.csv", rows)
    amplitudes = amp_map.read_map(tmp_path / "amp_map.csv")
    assert amplitudes[0] == 0.0 and amplitudes[31] == pytest.approx(0.62)
    assert amplitudes[10] < amplitudes[11]


def test_map_with_a_missing_code_fails(tmp_path):
    write_map(tmp_path / "amp_map.csv", [f"{code},0.9,0.5,0.1,1.0\n" for code in range(31)])
    with pytest.raises(amp_map.MapError):
        amp_map.read_map(tmp_path / "amp_map.csv")


def test_map_with_a_word_for_a_number_fails(tmp_path):
    rows = [f"{code},0.9,0.5,0.1,1.0\n" for code in range(32)]
    rows[7] = "7,0.9,high,0.1,1.0\n"
    write_map(tmp_path / "amp_map.csv", rows)
    with pytest.raises(amp_map.MapError):
        amp_map.read_map(tmp_path / "amp_map.csv")


def test_missing_map_fails(tmp_path):
    with pytest.raises(OSError):
        amp_map.read_map(tmp_path / "amp_map.csv")
