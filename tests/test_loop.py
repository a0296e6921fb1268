import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from sumcolp import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TOP = (ROOT / "spice" / "sumcolp.spice").read_text()

spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def by_name(devices):
    return {name: (model, terminals) for name, model, terminals in devices}


# DEVICE PROBES FROM THE NETLIST

def test_schematic_devices_and_their_nodes():
    found = loop.watched_devices((CASES / "watched_schematic.spice").read_text(), TOP)
    core = by_name(found["core"])
    assert sorted(core) == ["xcore.xinv.xn", "xcore.xinv.xp", "xcore.xm1", "xcore.xm2"]
    assert core["xcore.xm1"] == ("sky130_fd_pr__nfet_01v8_lvt",
                                 {"drain": "outp", "gate": "xdut.vg", "source": "xdut.xcore.sp"})
    assert core["xcore.xm2"][1] == {"drain": "outn", "gate": "xdut.vg", "source": "xdut.xcore.sn"}
    # one level down: port a is the core's en, which is the top netlist's en_buf
    assert core["xcore.xinv.xn"][1] == {"drain": "xdut.xcore.en_b", "gate": "xdut.en_buf",
                                        "source": "0"}
    assert core["xcore.xinv.xp"][1] == {"drain": "xdut.xcore.en_b", "gate": "xdut.en_buf",
                                        "source": "vdd"}
    bank = by_name(found["bank"])
    assert sorted(bank) == ["xbank.xms0", "xbank.xmv"]
    assert bank["xbank.xms0"][1] == {"drain": "xdut.xbank.a0", "gate": "xdut.xbank.sw0",
                                     "source": "xdut.xbank.b0"}
    assert bank["xbank.xmv"][1] == {"drain": "vtune", "gate": "xdut.xbank.gp", "source": "vtune"}


def test_extracted_devices_and_their_nodes():
    found = loop.watched_devices((CASES / "watched_extracted.spice").read_text(), TOP)
    core = by_name(found["core"])
    assert sorted(core) == ["xcore.m3", "xcore.x0", "xcore.x1", "xcore.x2"]
    assert core["xcore.x0"][1] == {"drain": "outp", "gate": "xdut.vg", "source": "xdut.xcore.sp"}
    assert core["xcore.m3"] == ("sky130_fd_pr__pfet_01v8",
                                {"drain": "xdut.xcore.xinv_y", "gate": "xdut.en_buf",
                                 "source": "vdd"})
    bank = by_name(found["bank"])
    assert bank["xbank.x2"][1] == {"drain": "xdut.xbank.bus[3]", "gate": "band3", "source": "0"}
    nodes = loop.probed_nodes(found)
    assert "0" not in nodes
    assert {"xdut.xcore.xinv_y", "xdut.xbank.bus[3]", "band3", "vdd"} <= set(nodes)
    assert loop.probe("xdut.xbank.bus[3]") == '"xdut.xbank.bus[3]"'
    assert loop.probe("xdut.xcore.sp") == "v(xdut.xcore.sp)"
    assert loop.raw_key('v("xdut.xbank.bus[3]")') == "xdut.xbank.bus[3]"
    assert loop.raw_key('"xdut.xbank.bus[3]"') == "xdut.xbank.bus[3]"
    assert loop.raw_key("v(xdut.xcore.sp)") == "xdut.xcore.sp"


def test_project_netlists_give_devices_in_both_blocks():
    text = "\n".join((ROOT / "spice" / f"{cell}.spice").read_text()
                     for cell in ("colpitts_core", "tank_bank"))
    found = loop.watched_devices(text, TOP)
    assert len(found["core"]) >= 4
    assert len(found["bank"]) >= 4


@pytest.mark.parametrize("name", ["watched_no_ends.spice"])
def test_garbled_netlist_fails(name):
    with pytest.raises(loop.BenchError):
        loop.watched_devices((CASES / name).read_text(), TOP)


def test_missing_block_fails():
    text = (CASES / "watched_schematic.spice").read_text()
    without_bank = text[:text.index(".subckt tank_bank")]
    with pytest.raises(loop.BenchError, match="tank_bank"):
        loop.watched_devices(without_bank, TOP)


def test_wrong_port_count_fails():
    text = (CASES / "watched_schematic.spice").read_text().replace(
        ".subckt colpitts_core outp outn vg en done vdd vss", ".subckt colpitts_core outp outn vg en done vdd")
    with pytest.raises(loop.BenchError, match="ports"):
        loop.watched_devices(text, TOP)


# LARGEST TERMINAL VOLTAGES

def two_devices(first_peak, second_peak):
    time = np.linspace(0.0, 10e-9, 1001)
    nodes = {
        "d1": first_peak * np.sin(2 * math.pi * 1e9 * time),
        "d2": second_peak * np.sin(2 * math.pi * 1e9 * time + 1.0),
        "g": np.full(time.size, 0.5),
    }
    devices = [("m1", "nfet", {"drain": "d1", "gate": "g", "source": "0"}),
               ("m2", "nfet", {"drain": "d2", "gate": "g", "source": "0"})]
    return time, nodes, devices


@pytest.mark.parametrize("peaks,device", [((1.2, 0.8), "m1"), ((0.8, 1.2), "m2")])
def test_largest_differences_pick_the_worst_device_in_both_orders(peaks, device):
    time, nodes, devices = two_devices(*peaks)
    found = measure.largest_differences(time, nodes, devices, loop.TERMINAL_PAIRS, 0.0, 10e-9)
    # gate at 0.5 V, drain swinging around 0 V: |vgd| peaks at 0.5 + peak
    assert found["vgd"][0] == pytest.approx(0.5 + max(peaks), abs=1e-3)
    assert found["vgd"][1] == device
    assert found["vds"][0] == pytest.approx(max(peaks), abs=1e-3)
    assert found["vds"][1] == device
    assert found["vgs"][0] == pytest.approx(0.5)


def test_largest_differences_refine_a_coarse_peak():
    # 14 samples a cycle, with the top midway between two of them, read 2.5% low
    time = np.arange(0.0, 10e-9, 1 / (2.9e9 * 14))
    phase = 0.5 * math.pi - math.pi / 14
    nodes = {"d": np.sin(2 * math.pi * 2.9e9 * time + phase), "g": np.zeros(time.size)}
    devices = [("m1", "nfet", {"drain": "d", "gate": "g", "source": "0"})]
    sampled = np.max(np.abs(nodes["d"]))
    found = measure.largest_differences(time, nodes, devices, loop.TERMINAL_PAIRS, 0.0, 10e-9)
    assert sampled < 0.976
    assert found["vds"][0] == pytest.approx(1.0, abs=2e-3)


def test_largest_differences_keep_to_the_window():
    time = np.linspace(0.0, 10.0, 1001)
    nodes = {"d": np.where(time < 5.0, 3.0, 1.0), "g": np.zeros(time.size)}
    devices = [("m1", "nfet", {"drain": "d", "gate": "g", "source": "0"})]
    found = measure.largest_differences(time, nodes, devices, loop.TERMINAL_PAIRS, 6.0, 9.0)
    assert found["vds"][0] == pytest.approx(1.0)
    assert found["vds"][2:4] == ("d", "0")


def test_largest_differences_refuse_a_missing_node():
    time, nodes, devices = two_devices(1.0, 0.5)
    del nodes["d2"]
    with pytest.raises(measure.MeasureError, match="d2"):
        measure.largest_differences(time, nodes, devices, loop.TERMINAL_PAIRS, 0.0, 10e-9)


# NOISE SOURCE

def pwl_value(points, when):
    # ngspice's B source pwl is linear between points and extrapolates past both ends
    times = np.array([point[0] for point in points])
    values = np.array([point[1] for point in points])
    index = np.clip(np.searchsorted(times, when) - 1, 0, times.size - 2)
    slope = (values[index + 1] - values[index]) / (times[index + 1] - times[index])
    return values[index] + slope * (when - times[index])


def read_sources(text):
    sources = []
    for block in text.split("Bnoise")[1:]:
        assert block.split()[1:3] == ["outp", "outn"]
        body = block[block.index("pwl(time,") + len("pwl(time,"):block.rindex(")")]
        numbers = [float(word) for word in body.replace("+", " ").replace(",", " ").split()]
        sources.append(list(zip(numbers[0::2], numbers[1::2])))
    return sources


def test_noise_parts_add_up_to_one_interpolation(monkeypatch):
    monkeypatch.setattr(loop, "NOISE_CHUNK", 50)
    spacing = 50e-12
    stop = 12e-9
    sources = read_sources(loop.noise_sources(1e-6, 7, stop, spacing))
    assert len(sources) >= 4
    count = int(math.ceil(stop / spacing)) + 2
    samples = np.random.default_rng(7).normal(0.0, 1e-6, count)
    when = np.linspace(0.0, stop, 7919)
    total = sum(pwl_value(points, when) for points in sources)
    expected = np.interp(when, np.arange(count) * spacing, samples)
    assert np.max(np.abs(total - expected)) < 1e-4 * np.max(np.abs(samples))


def test_noise_density_at_the_tank():
    density = 4e-22
    spacing = 50e-12
    f_tank = 2.7e9
    sigma = loop.noise_sigma(density, f_tank, spacing)
    count = 400000
    samples = np.random.default_rng(3).normal(0.0, sigma, count)
    step = spacing / 8
    when = np.arange(0.0, (count - 1) * spacing, step)
    wave = np.interp(when, np.arange(count) * spacing, samples)
    spectrum = np.abs(np.fft.rfft(wave)) ** 2 * 2 * step / wave.size
    freq = np.fft.rfftfreq(wave.size, step)
    band = (freq > f_tank - 100e6) & (freq < f_tank + 100e6)
    assert np.mean(spectrum[band]) == pytest.approx(density, rel=0.06)
    # without the sinc correction the density would read 11% low
    x = math.pi * f_tank * spacing
    assert (math.sin(x) / x) ** 4 < 0.9


@pytest.mark.parametrize("density,f_tank", [(0.0, 2.5e9), (float("nan"), 2.5e9), (1e-22, 12e9)])
def test_noise_sigma_refuses_bad_input(density, f_tank):
    with pytest.raises(loop.BenchError):
        loop.noise_sigma(density, f_tank, 50e-12)


# LOGS

def test_usage_and_echoed_figures():
    log = ("Transient timepoints = 1200\nTransient iterations = 3600\n"
           "small_tail = 1.5e-03\nsmall_bias = 7.5e-05\n")
    assert loop.usage(log) == {"points": 1200.0, "iterations": 3600.0}
    assert loop.echoed(log, "small_", ("tail", "bias"), "deck") == {"tail": 1.5e-3, "bias": 7.5e-5}
    with pytest.raises(loop.BenchError):
        loop.echoed("small_tail = 1e-3\n", "small_", ("tail", "bias"), "deck")
    with pytest.raises(loop.BenchError):
        loop.echoed("small_tail = abc\nsmall_bias = 1\n", "small_", ("tail", "bias"), "deck")


# STALLED TRANSIENT

def test_a_stalled_loop_runs_once_more_at_another_step(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    (tmp_path / "build" / "rtl").mkdir(parents=True)
    (tmp_path / "build" / "rtl" / "sumcolp_cal.vvp").write_text("")
    setting = {"header": "h.spice", "netlist": "n.spice", "merged": "m.spice", "dir": tmp_path,
               "vdd": 1.8, "corner": "tt", "edge": 1, "seed": ""}
    decks = []

    def stalls_once(deck, log):
        decks.append(deck.read_text())
        if len(decks) == 1:
            raise loop.BenchError("loop.sp: doAnalyses: TRAN:  Timestep too small; time = 9.375e-08")
        return "log"

    monkeypatch.setattr(loop, "run_ngspice", stalls_once)
    notes = []
    log, step = loop.run_loop(setting, 1e-6, ["xdut.vg"], notes)
    assert (log, step) == ("log", loop.RETRY_STEP)
    assert f".tran {loop.STEP} " in decks[0] and f".tran {loop.RETRY_STEP} " in decks[1]
    assert ".include m.spice" in decks[0] and ".include n.spice" not in decks[0]
    assert len(notes) == 1

    def always_fails(deck, log):
        raise loop.BenchError("loop.sp: Error on line 3")

    monkeypatch.setattr(loop, "run_ngspice", always_fails)
    with pytest.raises(loop.BenchError, match="line 3"):
        loop.run_loop(setting, 1e-6, ["xdut.vg"], [])


# PARALLEL FINGERS

FINGERS = """.subckt pair outp sp vg vss
X1 sp vg outp vss sky130_fd_pr__nfet_01v8_lvt ad=4.125 pd=25.33 as=4.125 ps=25.33 w=25 l=0.15
X2 outp vg sp vss sky130_fd_pr__nfet_01v8_lvt ad=4.125 pd=25.33 as=4.125 ps=25.33 w=25 l=0.15
X3 sp vg outp vss sky130_fd_pr__nfet_01v8_lvt ad=7.75 pd=50.62 as=4.125 ps=25.33 w=25 l=0.15
X4 outp vg sp vss sky130_fd_pr__nfet_01v8_lvt ad=4.125 pd=25.33 as=7.75 ps=50.62 w=25 l=0.15
X5 outp vg sp vss sky130_fd_pr__nfet_01v8_lvt ad=7.75 pd=50.62 as=4.125 ps=25.33 w=25 l=0.15
X6 sp vg outp vss sky130_fd_pr__nfet_01v8_lvt ad=4.125 pd=25.33 as=4.125 ps=25.33 w=20 l=0.15
C1 outp sp 1.5f
X7 sp vg outp vss sky130_fd_pr__nfet_01v8_lvt ad=4.125 pd=25.33 as=4.125 ps=25.33 w=25 l=0.15
.ends
"""


def merged_devices(text):
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            params = dict(word.split("=") for word in words if "=" in word)
            devices[words[0]] = (words[1:5], params)
    return devices


def test_parallel_fingers_join_with_their_count():
    text, before, after = loop.merge_parallel(FINGERS)
    assert (before, after) == (7, 4)
    devices = merged_devices(text)
    # X1, X2 and X7 are one device either way round
    assert devices["X1"][1]["m"] == "3" and devices["X1"][1]["mult"] == "3"
    # X3 and X4 have the larger drain on sp, X5 on outp
    assert devices["X3"][1]["m"] == "2"
    assert "m" not in devices["X5"][1] and "m" not in devices["X6"][1]
    assert sorted(devices) == ["X1", "X3", "X5", "X6"]
    assert "C1 outp sp 1.5f" in text


def test_joined_device_keeps_its_drain_area_on_its_net():
    devices = merged_devices(loop.merge_parallel(FINGERS)[0])
    nodes, params = devices["X3"]
    drain_area = params["ad"] if nodes[0] == "sp" else params["as"]
    assert drain_area == "7.75"
    nodes, params = devices["X5"]
    assert (params["ad"] if nodes[0] == "outp" else params["as"]) == "7.75"


def test_multiplied_devices_are_left_alone():
    text = ".subckt c a b\nX1 a b a b sky130_fd_pr__pfet_01v8 w=1 l=1 m=2\n" \
           "X2 a b a b sky130_fd_pr__pfet_01v8 w=1 l=1 m=2\n.ends\n"
    assert loop.merge_parallel(text)[1:] == (2, 2)


def test_mos_line_with_missing_node_fails():
    with pytest.raises(loop.BenchError):
        loop.merge_parallel(".subckt c a b\nX1 a b a sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")


# SEARCH TRACE

def test_trace_follows_amplitude_bias_and_code(tmp_path):
    time = np.arange(0.0, 40e-9, 5e-12)
    envelope = np.where(time < 20e-9, 0.2, 0.5)
    wave = {"time": time, "v(outp)": 0.5 * envelope * np.sin(2 * np.pi * 2.5e9 * time),
            "v(outn)": -0.5 * envelope * np.sin(2 * np.pi * 2.5e9 * time),
            "v(xdut.vg)": 0.6 + 0.01 * time / 1e-9}
    for bit in range(5):
        # code 22 (10110) before 20 ns, code 9 (01001) after
        wave[f"v(code{bit})"] = np.where(time < 20e-9, 1.8 * (22 >> bit & 1), 1.8 * (9 >> bit & 1))
    loop.write_trace(tmp_path / "trace.csv", wave, 1.8)
    table = np.loadtxt(tmp_path / "trace.csv", delimiter=",", skiprows=1)
    at = {round(row[0]): row for row in table}
    assert at[10][1] == pytest.approx(0.2, rel=0.01) and at[30][1] == pytest.approx(0.5, rel=0.01)
    assert at[10][2] == pytest.approx(0.7, abs=1e-4)
    assert (at[10][3], at[30][3]) == (22, 9)


def test_trace_needs_the_gate_bias(tmp_path):
    time = np.arange(0.0, 10e-9, 5e-12)
    wave = {"time": time, "v(outp)": np.sin(2 * np.pi * 2.5e9 * time), "v(outn)": 0 * time}
    wave.update({f"v(code{bit})": 0 * time for bit in range(5)})
    with pytest.raises(KeyError):
        loop.write_trace(tmp_path / "trace.csv", wave, 1.8)


# SLOW-CORNER HEADER

def test_slow_header_moves_every_setting_to_ss_cold(tmp_path):
    text = loop.slow_header({"header": CASES / "typical_header.spice", "dir": tmp_path}).read_text()
    for wanted in ("parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice",
                   "corners/ss.spice", "corners/ss/specialized_cells.spice",
                   "rescap/res_high__cap_high.spice", "rescap/res_high__cap_high__lin.spice",
                   ".temp -20", ".param vdd=1.62"):
        assert text.count(wanted) == 1, wanted
    for gone in ("_tt", "corners/tt", "_nom.spice", "typical", ".temp 27", "vdd=1.8"):
        assert gone not in text, gone


def test_slow_header_refuses_a_header_without_a_setting(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text((CASES / "typical_header.spice").read_text().replace(".temp 27\n", ""))
    with pytest.raises(loop.BenchError):
        loop.slow_header({"header": header, "dir": tmp_path})


# FM NOISE OF THE BIAS NODES

def small_log(moves=None, points=None):
    lines = ["small_tail = 3.1e-3", "small_bias = 2.9e-4"]
    for index, name in enumerate(loop.BIAS_NODES):
        lines.append(f"small_at_{name} = {0.5 + 0.1 * index}")
        lines.append(f"small_vn_{name} = {(index + 1) * 1e-9}")
        lines.append(f"small_fn_{name} = {(points or {}).get(name, 1e6)}")
        if loop.BIAS_NODES[name][1]:
            move = (moves or {}).get(name, 1e-3)
            lines.append(f"small_moved_{name} = {0.5 + 0.1 * index + move}")
    return "\n".join(lines) + "\n"


def test_bias_node_readings_give_gain_and_noise():
    # 1 uA into the mirror diode moves the tail current by 45 uA
    readings = loop.bias_node_readings(small_log(moves={"tail": 45e-6}), "leeson.sp")
    assert list(readings) == list(loop.BIAS_NODES)
    assert readings["tail"]["gain"] == pytest.approx(45.0)
    assert readings["vg"]["gain"] == pytest.approx(1000.0)
    assert readings["vg"]["vn"] == pytest.approx(2e-9)
    assert "gain" not in readings["vtune"]
    currents = loop.push_currents(readings)
    assert currents["tail"] == pytest.approx(loop.BIAS_NODES["tail"][2] / 45.0)
    assert "vtune" not in currents


def test_tail_term_reads_the_center_tap_current():
    lines = loop.bias_node_lines().splitlines()
    assert "Bmean_tail mean_tail 0 V = (i(vctap)) / 1" in lines
    assert "Bmean_pair mean_pair 0 V = (v(xcore.g3) + v(xcore.g4)) / 2" in lines
    assert "Itest_tail_0 0 xcore.nb dc 0" in lines


def test_varactor_slice_takes_its_test_current_into_both_gates():
    lines = loop.bias_node_lines().splitlines()
    assert "Bmean_varactor3 mean_varactor3 0 V = (v(xbank.g3p) + v(xbank.g3n)) / 2" in lines
    assert "Itest_varactor3_0 0 xbank.g3p dc 0" in lines
    assert "Itest_varactor3_1 0 xbank.g3n dc 0" in lines
    assert not any(line.startswith("Itest_vtune") for line in lines)
    control = loop.bias_node_control()
    assert "alter itest_varactor3_0 dc = 1e-08\nalter itest_varactor3_1 dc = 1e-08\nop" in control
    # 10 nA that moves the gates by 30 mV is 3 MOhm
    readings = loop.bias_node_readings(small_log(moves={"varactor2": 30e-3}), "leeson.sp")
    assert readings["varactor2"]["gain"] == pytest.approx(3e6)


@pytest.mark.parametrize("log", [
    small_log().replace("small_vn_vg", "small_vx_vg"),          # a density is missing
    small_log().replace("small_at_tail = 0.5", "small_at_tail = abc"),
    small_log(moves={"pair": -1e-3}),                            # moved the wrong way
    small_log(moves={"pair": 0.0}),                              # never moved
    small_log(points={"varactor2": 1e7}),                         # noise read elsewhere
])
def test_bias_node_readings_refuse_a_bad_log(log):
    with pytest.raises(loop.BenchError):
        loop.bias_node_readings(log, "leeson.sp")


def test_push_deck_moves_one_node_a_run(tmp_path):
    setting = {"header": "h.spice", "netlist": "n.spice", "merged": "m.spice", "dir": tmp_path,
               "vdd": 1.8, "corner": "tt", "edge": 0, "seed": ""}
    currents = {"tail": 3.2e-6, "vg": 1.8e-6, "pair": 5e-6, "varactor1": 2e-8,
                "varactor2": 7e-9, "varactor3": 5e-9, "pwell": 1e-8}
    deck = loop.push_deck(setting, 16, currents)
    assert deck.count("\ntran ") == len(loop.BIAS_NODES) + 1
    assert "Vctap vdd ctap 0" in deck and "XIND outp outn ctap sumcolp_inductor" in deck
    assert "alter itest_tail_0 dc = 3.2e-06" in deck and "alter itest_tail_0 dc = 0\n" in deck
    assert "alter itest_varactor2_0 dc = 7e-09\nalter itest_varactor2_1 dc = 7e-09\ntran" in deck
    assert "alter vtune dc = 0.32" in deck and "alter vtune dc = 0.3\n" in deck
    for index in range(len(loop.BIAS_NODES) + 1):
        assert f"push_{index}.raw" in deck
    assert "Vcode4 code4 0 1.8" in deck and "Vcode3 code3 0 0.0" in deck
    assert "set num_threads=1" in deck


def raw_bytes(names, rows):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return ("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(rows, "<f8").tobytes()


def test_bias_noise_recovers_a_known_fm_sum(tmp_path, monkeypatch):
    # each run moves one node, and vg's run also moves the tail current as the replica does
    truth = {"tail": 8e9, "vg": 20e6, "pair": -15e6, "varactor1": 60e6, "varactor2": 25e6,
             "varactor3": 110e6, "pwell": -12e6, "vtune": 45e6}
    base = {"tail": 3.1e-3, "vg": 1.15, "pair": 0.91, "varactor1": 1.17, "varactor2": 1.42,
            "varactor3": 1.81, "pwell": 0.58, "vtune": 0.3}
    names = list(loop.BIAS_NODES)
    runs = [dict(base)]
    for name in names:
        moved = dict(base)
        moved[name] += loop.BIAS_NODES[name][2]
        if name == "vg":
            moved["tail"] += 20e-6
        runs.append(moved)
    step = 24.7e-12
    time = np.arange(0.0, loop.PUSH_STOP, step)

    def fake_ngspice(deck, log):
        for index, levels in enumerate(runs):
            shift = sum(truth[name] * (levels[name] - base[name]) for name in names)
            # the phase turns by 2 atan(w h / 2) a step, as in a trapezoidal-rule transient
            turn = 2 * np.arctan(np.pi * (2.16e9 + shift) * step)
            tank = 0.25 * np.sin(turn * np.arange(time.size))
            columns = [time, 1.8 + tank, 1.8 - tank] + [np.full(time.size, levels[name])
                                                      for name in names]
            vectors = ["time", "v(outp)", "v(outn)"] + [f"v(mean_{name})" for name in names]
            (tmp_path / f"push_{index}.raw").write_bytes(raw_bytes(vectors, np.column_stack(columns)))
        loop.CPU_SECONDS["push"] = 1.0
        return ""

    monkeypatch.setattr(loop, "run_ngspice", fake_ngspice)
    setting = {"header": "h.spice", "netlist": "n.spice", "merged": "m.spice", "dir": tmp_path,
               "vdd": 1.8, "corner": "tt", "edge": 0, "seed": ""}
    readings = {name: {"at": base[name], "vn": 10e-9, "gain": 1e3} for name in names}
    readings["tail"].update(vn=50e-12, gain=45.0)
    del readings["vtune"]["gain"]
    figures, notes = loop.bias_noise(setting, 16, readings, -120.0)
    # crossings read a 40 ns window to about 10 kHz
    for name in names:
        found = figures.get(f"push_{name}_mhz_per_v", figures.get(f"push_{name}_mhz_per_ma"))
        scale = 1e9 if name == "tail" else 1e6
        assert abs(found * scale - truth[name]) * loop.BIAS_NODES[name][2] < 10e3
    assert figures["push_tail_mhz_per_ma"] == pytest.approx(8.0, rel=0.01)
    assert figures["in_tail_pa"] == pytest.approx(50.0)
    assert "vn_tail_nv" not in figures and "push_tail_mhz_per_v" not in figures
    # 8 MHz/mA on 50 pA/rtHz is 0.4 Hz/rtHz, -131.0 dBc/Hz at 1 MHz
    assert figures["fm_tail_dbc"] == pytest.approx(-130.97, abs=0.1)
    expected = measure.total_phase_noise(-120.0, [figures[f"fm_{name}_dbc"] for name in names])
    assert figures["pn1m_total_dbc"] == pytest.approx(expected)
    assert figures["pn1m_total_dbc"] == pytest.approx(
        measure.total_phase_noise(-120.0, [-130.97] + [figures[f"fm_{name}_dbc"]
                                                       for name in names[1:]]),
        abs=0.1)
    assert len(notes) == len(names)
    assert not list(tmp_path.glob("push_*.raw"))


def test_bias_noise_needs_an_oscillation(tmp_path, monkeypatch):
    time = np.arange(0.0, loop.PUSH_STOP, 24.7e-12)
    names = list(loop.BIAS_NODES)

    def quiet_ngspice(deck, log):
        for index in range(len(names) + 1):
            columns = [time, np.full(time.size, 1.8), np.full(time.size, 1.8)]
            columns += [np.full(time.size, 1.0) for _ in names]
            vectors = ["time", "v(outp)", "v(outn)"] + [f"v(mean_{name})" for name in names]
            (tmp_path / f"push_{index}.raw").write_bytes(raw_bytes(vectors, np.column_stack(columns)))
        loop.CPU_SECONDS["push"] = 1.0
        return ""

    monkeypatch.setattr(loop, "run_ngspice", quiet_ngspice)
    setting = {"header": "h.spice", "netlist": "n.spice", "merged": "m.spice", "dir": tmp_path,
               "vdd": 1.8, "corner": "tt", "edge": 1, "seed": ""}
    readings = {name: {"at": 1.0, "vn": 1e-9, "gain": 1e3} for name in names}
    with pytest.raises(loop.BenchError, match="no oscillation"):
        loop.bias_noise(setting, 7, readings, -118.0)
