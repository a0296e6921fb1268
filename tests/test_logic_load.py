import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sumcolp import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CELLS = ["colpitts_core", "tank_bank", "bias_dac", "peak_detector", "strongarm"]
RECEIVER = "sky130_fd_sc_hd__buf_2"


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "sky130A").is_dir():
        pytest.fail("PDK_ROOT does not name a folder with sky130A")
    return Path(root)


def receiver_subcircuit(kit):
    library = kit / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    found = re.search(rf"^\.subckt {RECEIVER} .*?^\.ends", library.read_text(), re.M | re.S | re.I)
    if not found:
        pytest.fail(f"{RECEIVER} is not in {library}")
    return found.group(0)


@pytest.fixture(scope="module")
def clone(tmp_path_factory):
    """The project's sources and its compiled logic under a folder with capitals, and its loop
    bench imported from there."""
    base = tmp_path_factory.mktemp("logic") / "Clone_Under_Capitals"
    for part in ("benches", "sumcolp", "spice", "rtl"):
        shutil.copytree(ROOT / part, base / part, ignore=shutil.ignore_patterns("__pycache__"))
    compiled = base / "build" / "rtl" / "sumcolp_cal.vvp"
    compiled.parent.mkdir(parents=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(base / "rtl" / "sumcolp_cal.sv")],
                   check=True)

    kit = kit_root()
    header = base / "build" / "header.spice"
    header.write_text((CASES / "typical_header.spice").read_text().replace("/pdk/", f"{kit}/"))
    netlist = base / "build" / "cells.spice"
    netlist.write_text("\n".join([(base / "spice" / f"{cell}.spice").read_text() for cell in CELLS]
                                 + [receiver_subcircuit(kit)]) + "\n")

    # the kit's models need ngspice's HSPICE behaviour, as under signoff
    start_up = base / "build" / "spice"
    start_up.mkdir()
    (start_up / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    before = os.environ.get("SPICE_USERINIT_DIR")
    os.environ["SPICE_USERINIT_DIR"] = str(start_up)

    spec = importlib.util.spec_from_file_location("clone_loop", base / "benches" / "loop.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    assert bench.ROOT == base
    yield base, bench, header, netlist
    if before is None:
        del os.environ["SPICE_USERINIT_DIR"]
    else:
        os.environ["SPICE_USERINIT_DIR"] = before


def first_edges_deck(clone, name):
    base, bench, header, netlist = clone
    folder = base / "build" / name
    folder.mkdir()
    setting = {"header": str(header), "netlist": str(netlist), "merged": str(netlist),
               "dir": folder, "vdd": 1.8, "corner": "tt", "edge": 0, "seed": ""}
    stop = bench.EN_RISE + 3 * bench.CLOCK_PERIOD
    deck = folder / "loop.sp"
    deck.write_text(bench.loop_deck(setting, 1e-6, [], bench.STEP, stop=stop))
    return bench, deck


# LOAD UNDER A PATH WITH CAPITALS

def test_logic_loads_in_a_clone_under_capitals(clone):
    bench, deck = first_edges_deck(clone, "loads")
    assert "Clone_Under_Capitals" in str(deck)
    assert 'sim_args=["sumcolp_cal.vvp"]' in deck.read_text()
    bench.run_ngspice(deck, deck.with_suffix(".log"))
    wave = measure.read_raw(deck.parent / "loop.raw")
    last = wave["time"].size - 1
    # without the logic the bridges hold every output low
    code = sum(bench.digital(wave, f"code{bit}", 1.8, last) << bit for bit in range(5))
    assert code == 15
    assert bench.digital(wave, "done", 1.8, last) == 0


def test_missing_logic_in_the_run_folder_stops_ngspice_at_once(clone):
    bench, deck = first_edges_deck(clone, "missing")
    (deck.parent / "sumcolp_cal.vvp").unlink()
    with pytest.raises(bench.BenchError, match="Unable to open input file"):
        bench.run_ngspice(deck, deck.with_suffix(".log"))
    # the write at the end of the control block never ran
    assert not (deck.parent / "loop.raw").exists()


def test_garbled_logic_stops_ngspice_at_once(clone):
    bench, deck = first_edges_deck(clone, "garbled")
    (deck.parent / "sumcolp_cal.vvp").write_text("not a compiled design\n")
    with pytest.raises(bench.BenchError, match="logic failed to load"):
        bench.run_ngspice(deck, deck.with_suffix(".log"))
    assert not (deck.parent / "loop.raw").exists()


def test_missing_compiled_logic_fails_before_ngspice(clone, tmp_path):
    _, bench, _, _ = clone
    with pytest.raises(bench.BenchError, match="make rtl"):
        bench.logic_model("sumcolp_cal_logic", tmp_path / "sumcolp_cal.vvp", tmp_path)


@pytest.mark.parametrize("line,failed", [
    ("sumcolp_cal.vvp: Unable to open input file.", True),
    ("bad.vvp:1: syntax error", True),
    ("Cannot open shared library ivlng: no such file", True),
    ("Instance: acal   Message: d_cosim failed to load simulation binary ivlng.", True),
    ("Instance: acal   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.", True),
    ("Reducing trtol to 1 for xspice 'A' devices", False),
    ("Initial Transient Solution", False),
])
def test_load_failure_lines(clone, line, failed):
    _, bench, _, _ = clone
    assert bool(bench.LOAD_FAILURE.search(line)) == failed
