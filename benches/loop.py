"""Whole-circuit calibration run, then a Leeson estimate at the found code."""

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sumcolp import measure  # noqa: E402

CLOCK_PERIOD = 31.25e-9
EN_RISE = 50e-9
STOP = 3.1e-6
STEP = 10e-12
NOISE_HOLD = 50e-12
SETTLED_SPAN = 200e-9
OFFSET = 1e6
MIN_AMPLITUDE = 0.05

# core nets whose device voltages are reported during the search
CORE_NETS = ["vg", "xcore.sp", "xcore.sn", "xcore.tail"]


class BenchError(RuntimeError):
    pass


def environment():
    try:
        setting = {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "corner": os.environ["SIGNOFF_CORNER"],
            "process": os.environ.get("SIGNOFF_PROCESS", ""),
            "edge": int(float(os.environ.get("SIGNOFF_EDGE", "0"))),
            "seed": os.environ.get("SIGNOFF_SEED", ""),
        }
    except KeyError as missing:
        raise BenchError(f"signoff variable {missing} is not set") from None
    if setting["edge"] not in (0, 1):
        raise BenchError(f"edge must be 0 or 1, not {setting['edge']}")
    return setting


def run_ngspice(deck_path, log_path):
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                            stdout=open(log_path, "w"), stderr=subprocess.STDOUT)
    log = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck_path.name}, see {log_path}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered:
            raise BenchError(f"{deck_path.name}: {line.strip()}")
        if "transient op" in lowered:
            raise BenchError(f"{deck_path.name}: operating point failed ({line.strip()})")
    return log


def includes(setting, header=None):
    return "\n".join([
        f".include {header or setting['header']}",
        f".include {setting['netlist']}",
        f".include {ROOT / 'spice' / 'sumcolp.spice'}",
    ])


def tank_sources(setting):
    vdd = setting["vdd"]
    edge = setting["edge"]
    band = vdd if edge else 0.0
    vtune = 1.5 if edge else 0.3
    return f"""Vload vdd_load 0 1.8
Vband band_src 0 {band}
Rband0 band_src band0 1k
Rband1 band_src band1 1k
Rband2 band_src band2 1k
Rband3 band_src band3 1k
Vtune vtune_src 0 {vtune}
Rtune vtune_src vtune 1k
Vvb vb_src 0 1.30
Rvb vb_src vb 10k
Vvref vref_src 0 1.53
Rvref vref_src vref 10k
XLOAD outp outn vdd_load 0 sumcolp_load"""


# LOOP TRANSIENT

def loop_deck(setting, sigma):
    vdd = setting["vdd"]
    vvp = ROOT / "build" / "rtl" / "sumcolp_cal.vvp"
    if not vvp.is_file():
        raise BenchError(f"{vvp} is missing; run make first")
    probes = " ".join(f"v(xdut.{net})" for net in CORE_NETS)
    # clock edges sit on the 10 ps step grid; an edge between grid points once
    # stalled the run with a 1e-23 s step
    high = CLOCK_PERIOD / 2 - 0.225e-9
    return f"""* sumcolp loop, {setting['corner']}, edge {setting['edge']}
{includes(setting)}
.model sumcolp_cal_logic d_cosim simulation="ivlng" sim_args=["{vvp}"]

* supplies and bench inputs
Vdd vdd 0 {vdd}
{tank_sources(setting)}
Vclk clk_src 0 pulse(0 {vdd} 0 200p 200p {high:.4g} {CLOCK_PERIOD})
Rclk clk_src clk_in 50
Ven en_src 0 pwl(0 0 {EN_RISE} 0 {EN_RISE + 200e-12} {vdd})
Ren en_src en_in 50

* pin loads
Cdone done 0 10f
Cfail fail 0 10f

* seeded tank noise, sized from .noise
Inoise outp outn dc 0 trrandom(2 {NOISE_HOLD} 0 {sigma} 0)

XDUT vdd 0 en_in clk_in band0 band1 band2 band3 vtune vb vref outp outn
+ code0 code1 code2 code3 code4 done fail sumcolp

* XSPICE devices cut trtol to 1 by default, which multiplies the steps by about 7
.option xtrtol=7
.tran {STEP} {STOP} 0 {STEP}
.control
save time v(outp) v(outn) v(en_in) v(done) v(fail) v(code0) v(code1) v(code2) v(code3) v(code4) i(vdd) {probes}
run
set filetype=binary
write {setting['dir'] / 'loop.raw'} v(outp) v(outn) v(en_in) v(done) v(fail) v(code0) v(code1) v(code2) v(code3) v(code4) i(vdd) {probes}
quit
.endc
.end
"""


def digital(wave, name, vdd, at):
    time = wave["time"]
    value = wave[f"v({name})"]
    return int(float(value[min(int(at), time.size - 1)]) > 0.5 * vdd)


def measure_loop(setting, wave):
    vdd = setting["vdd"]
    time = wave["time"]
    tank = wave["v(outp)"] - wave["v(outn)"]
    supply = -wave["i(vdd)"]

    t_en = measure.first_crossing(time, wave["v(en_in)"], 0.5 * vdd)
    try:
        t_done = measure.first_crossing(time, wave["v(done)"], 0.5 * vdd, after=t_en)
        done_delay = t_done - t_en
    except measure.MeasureError:
        t_done = None
        done_delay = float("inf")

    last = time.size - 1
    code = sum(digital(wave, f"code{bit}", vdd, last) << bit for bit in range(5))
    fail = digital(wave, "fail", vdd, last)
    done = digital(wave, "done", vdd, last)

    start = time[-1] - SETTLED_SPAN
    figures = {
        "t_done_us": done_delay * 1e6,
        "done": done,
        "fail": fail,
        "code": code,
        "amp_v": measure.peak_amplitude(time, tank, start=start),
        "idd_ma": measure.time_average(time, supply, start=start) * 1e3,
        "idd_off_ua": measure.time_average(time, supply, start=20e-9, stop=EN_RISE - 5e-9) * 1e6,
    }
    # a tank that only carries the seeded noise has no frequency to report
    if figures["amp_v"] >= MIN_AMPLITUDE:
        figures["f_ghz"] = measure.frequency(time, tank, start=start) * 1e-9

    # device voltages from enable to done
    stop = t_done if t_done is not None else time[-1]
    keep = (time >= t_en) & (time <= stop)
    net = {name: wave[f"v(xdut.{name})"][keep] for name in CORE_NETS}
    net["outp"] = wave["v(outp)"][keep]
    net["outn"] = wave["v(outn)"][keep]
    drain_source = max(
        (net["outp"] - net["xcore.sp"]).max(), (net["outn"] - net["xcore.sn"]).max(),
        (net["xcore.sp"] - net["xcore.tail"]).max(), (net["xcore.sn"] - net["xcore.tail"]).max())
    gate_drain = max(
        abs(net["vg"] - net["outp"]).max(), abs(net["vg"] - net["outn"]).max(),
        abs(net["xcore.sn"] - net["xcore.sp"]).max())
    figures["vds_max_v"] = float(drain_source)
    figures["vgd_max_v"] = float(gate_drain)
    return figures


# SMALL-SIGNAL RUNS AT A FIXED CODE

def code_sources(code, vdd):
    return "\n".join(f"Vcode{bit} code{bit} 0 {vdd if code >> bit & 1 else 0.0}" for bit in range(5))


def small_signal_deck(setting, code, f_center, name, header=None):
    vdd = setting["vdd"]
    low = 0.7 * f_center
    high = 1.3 * f_center
    return f"""* sumcolp tank and core noise at code {code}
{includes(setting, header)}
Vdd vdd 0 {vdd}
{tank_sources(setting)}
{code_sources(code, vdd)}
Ven en 0 0
Vrst det_rst 0 0
XCORE outp outn vg en vdd 0 colpitts_core
XBANK outp outn vtune band0 band1 band2 band3 vdd 0 tank_bank
XIND outp outn vdd sumcolp_inductor
XDAC code0 code1 code2 code3 code4 vg vdd 0 bias_dac
XDET outp outn vb vref det_rst det ref vdd 0 peak_detector
Itest outn outp dc 0 ac 1

.control
ac lin 601 {low} {high}
set filetype=binary
write {setting['dir'] / (name + '_ac.raw')} v(outp) v(outn)
alter ven dc = {vdd}
noise v(outp,outn) itest lin 3 {f_center - OFFSET} {f_center + OFFSET}
setplot noise1
write {setting['dir'] / (name + '_noise.raw')} inoise_spectrum
quit
.endc
.end
"""


def small_signal(setting, code, f_center, name, header=None):
    deck = setting["dir"] / f"{name}.sp"
    deck.write_text(small_signal_deck(setting, code, f_center, name, header))
    run_ngspice(deck, setting["dir"] / f"{name}.log")
    ac = measure.read_raw(setting["dir"] / f"{name}_ac.raw")
    noise = measure.read_raw(setting["dir"] / f"{name}_noise.raw")
    f_tank, rp, q_loaded = measure.tank_resonance(
        ac["frequency"].real, ac["v(outp)"] - ac["v(outn)"])
    density = float(abs(noise["inoise_spectrum"][1])) ** 2
    return f_tank, rp, q_loaded, density


# SLOW-CORNER CODE FOR THE CURRENT SAVING

TRIAL_RELEASE = 240e-9
TRIAL_STROBE = 302.5e-9
TRIAL_READ = 318e-9


def slow_header(setting):
    """The typical header with the slow transistor section at 1.62 V and -20 C.

    Passives stay nominal, since they barely move the code."""
    text = Path(setting["header"]).read_text()
    swaps = [("parameters_fet_tt.spice", "parameters_fet_ss.spice"),
             ("corners/tt.spice", "corners/ss.spice"),
             ("corners/tt/specialized_cells.spice", "corners/ss/specialized_cells.spice"),
             (".temp 27", ".temp -20"),
             (".param vdd=1.8", ".param vdd=1.62")]
    for old, new in swaps:
        if text.count(old) != 1:
            raise BenchError(f"header has {text.count(old)} lines with {old!r}, expected one")
        text = text.replace(old, new)
    path = setting["dir"] / "slow_header.spice"
    path.write_text(text)
    return path


def trial_deck(setting, header, vdd, code, sigma, name):
    return f"""* sumcolp block-level trial at code {code}
{includes(setting, header)}
Vdd vdd 0 {vdd}
{tank_sources(setting)}
{code_sources(code, vdd)}
Ven en 0 pwl(0 0 2n 0 2.1n {vdd})
Vrst det_rst 0 pwl(0 {vdd} {TRIAL_RELEASE} {vdd} {TRIAL_RELEASE + 0.1e-9} 0)
Vstrobe strobe 0 pwl(0 0 {TRIAL_STROBE} 0 {TRIAL_STROBE + 0.1e-9} {vdd})
Inoise outp outn dc 0 trrandom(2 {NOISE_HOLD} 0 {sigma} 0)
XCORE outp outn vg en vdd 0 colpitts_core
XBANK outp outn vtune band0 band1 band2 band3 vdd 0 tank_bank
XIND outp outn vdd sumcolp_inductor
XDAC code0 code1 code2 code3 code4 vg vdd 0 bias_dac
XDET outp outn vb vref det_rst det ref vdd 0 peak_detector
XCMP det ref strobe cmp vdd 0 strongarm
.tran {STEP} {TRIAL_READ + 2e-9} 0 {STEP}
.control
save time v(cmp) i(vdd)
run
meas tran cmp_read find v(cmp) at={TRIAL_READ}
meas tran idd_avg avg i(vdd) from={TRIAL_RELEASE - 60e-9} to={TRIAL_RELEASE}
echo trial_cmp = $&cmp_read
echo trial_idd = $&idd_avg
quit
.endc
.end
"""


def trial(setting, header, vdd, code, sigma, name):
    deck = setting["dir"] / f"{name}.sp"
    deck.write_text(trial_deck(setting, header, vdd, code, sigma, name))
    log = run_ngspice(deck, setting["dir"] / f"{name}.log")
    values = {}
    for line in log.splitlines():
        if line.startswith("trial_") and "=" in line:
            key, _, text = line.partition("=")
            try:
                values[key.strip()] = float(text)
            except ValueError:
                raise BenchError(f"{name}: unreadable line {line.strip()!r}") from None
    if set(values) != {"trial_cmp", "trial_idd"}:
        raise BenchError(f"{name}: trial figures missing from the log")
    return values["trial_cmp"] > 0.5 * vdd, -values["trial_idd"]


def slow_code(setting, sigma):
    """The same search as the logic's, run trial by trial under the slow transistors."""
    header = slow_header(setting)
    acc = 0
    for weight in (16, 8, 4, 2, 1):
        passed, _ = trial(setting, header, 1.62, acc + weight - 1, sigma, f"slow_{acc + weight - 1}")
        if not passed:
            acc += weight
    # a sixth trial at code 31 only sets fail, so it is not run
    return acc


def main():
    setting = environment()
    setting["dir"].mkdir(parents=True, exist_ok=True)
    f_guess = 2.75e9 if setting["edge"] else 2.2e9

    # noise current across the tank: one-sided density S held for NOISE_HOLD
    _, _, _, density = small_signal(setting, 15, f_guess, "noise_size")
    sigma = math.sqrt(density / (2 * NOISE_HOLD))

    deck = setting["dir"] / "loop.sp"
    deck.write_text(loop_deck(setting, sigma))
    run_ngspice(deck, setting["dir"] / "loop.log")
    wave = measure.read_raw(setting["dir"] / "loop.raw")
    figures = measure_loop(setting, wave)
    (setting["dir"] / "loop.raw").unlink()

    figures["noise_sigma_ua"] = sigma * 1e6
    if "f_ghz" in figures:
        f_tank, rp, q_loaded, density = small_signal(
            setting, figures["code"], figures["f_ghz"] * 1e9, "leeson")
        pn, factor = measure.leeson_phase_noise(
            figures["f_ghz"] * 1e9, OFFSET, figures["amp_v"], rp, q_loaded, density,
            setting["temp"])
        figures.update({"tank_f_ghz": f_tank * 1e-9, "rp_ohm": rp, "ql": q_loaded,
                        "noise_factor": factor, "pn1m_dbc": pn})
    else:
        print(f"no oscillation at code {figures['code']} ({figures['amp_v']:.3g} V): "
              "f_ghz and pn1m_dbc not measured", file=sys.stderr)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)

    # current saving, at the typical corner and not in mismatch samples
    if setting["corner"] == "tt" and not setting["seed"]:
        code_slow = slow_code(setting, sigma)
        _, idd_slow = trial(setting, None, setting["vdd"], code_slow, sigma, "typical_at_slow_code")
        _, idd_cal = trial(setting, None, setting["vdd"], figures["code"], sigma, "typical_at_code")
        figures.update({"slow_code": code_slow, "idd_slow_code_ma": idd_slow * 1e3,
                        "idd_block_ma": idd_cal * 1e3,
                        "saving_pct": 100 * (1 - idd_cal / idd_slow)})
        for name in ("slow_code", "idd_slow_code_ma", "idd_block_ma", "saving_pct"):
            print(f"{name} = {figures[name]:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
