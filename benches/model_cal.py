"""Calibrated code of the Verilog-A model against the transistor loop's, at both band edges."""

import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from loop import BenchError  # noqa: E402
from sumcolp import measure  # noqa: E402

CODES = 32
EDGES = (0, 1)

# AMPLITUDE MAP
# The core starts at code 31 from a differential kick, then vg steps down one code at a time.
# Each step dwells long enough for the envelope to settle, and the amplitude is the mean over
# the last window of the step. The window before it gives the drift that remains. Step times
# are no round multiple of the transient step, which can stall ngspice on a breakpoint.
MAP_EN = 1e-9
MAP_KICK = 1.5e-9
MAP_START = 60.3e-9
MAP_DWELL = 25.3e-9
MAP_WINDOW = 5e-9
MAP_EDGE = 0.1e-9
QUIET = 0.01  # V, the most swing of a window with no whole cycle
NOMINAL_FLIP = 0.5  # V, picks the code whose frequency the flip run uses

# DETECTOR THRESHOLD
# The detector sees a sine at the edge's frequency on the lumped inductor and an ideal tank
# capacitance. The comparator is strobed 62.5 ns after the reset is released, as in a trial, and
# det - ref is read as a 1 ns mean ending 2 ns ahead of the strobe and its kickback.
FLIP_AMPLITUDES = [0.46, 0.48, 0.50, 0.52, 0.54]
FLIP_RELEASE = 40e-9
FLIP_STROBE = FLIP_RELEASE + 2 * loop.CLOCK_PERIOD
FLIP_READ = FLIP_STROBE + 15e-9
FLIP_AGREE = 1e-3

# MODEL LOOP
# The model has no fast node, so the step is long, and no round fraction of the clock.
MODEL_STEP = 97.3e-12
MODEL_OSDI = ROOT / "build" / "model" / "sumcolp_vco.osdi"
MODEL_WRAPPER = ROOT / "model" / "sumcolp_cal_model.sv"
LOGIC = ROOT / "rtl" / "sumcolp_cal.sv"


# MEASUREMENT

def step_amplitudes(time, tank, ends, window, quiet=0.0):
    """Settled amplitude of each step and its drift.

    ends holds the time at which each step ends. The amplitude is the mean cycle amplitude over
    the last window of the step, and the drift is that amplitude less the mean over the window
    before it. A window that holds no whole cycle reads half its peak-to-peak swing, which must
    then stay below quiet, since only a stopped oscillator gives such a window."""
    time = np.asarray(time, dtype=float)
    tank = np.asarray(tank, dtype=float)
    ends = np.asarray(ends, dtype=float)
    if ends.ndim != 1 or ends.size == 0 or not np.all(np.isfinite(ends)):
        raise measure.MeasureError("step ends must be a list of finite times")
    if window <= 0:
        raise measure.MeasureError("the window must be positive")
    try:
        centres, amplitudes = measure.cycle_amplitudes(time, tank)
    except measure.MeasureError:
        centres, amplitudes = np.array([]), np.array([])

    def reading(start, stop):
        cycles = amplitudes[(centres >= start) & (centres < stop)]
        if cycles.size:
            return float(np.mean(cycles))
        inside = tank[(time >= start) & (time <= stop)]
        if inside.size < 2:
            raise measure.MeasureError(f"no samples from {start:g} to {stop:g} s")
        swing = 0.5 * float(np.max(inside) - np.min(inside))
        if swing >= quiet:
            raise measure.MeasureError(f"no whole cycle from {start:g} to {stop:g} s, "
                                       f"with a {swing:.3g} V swing")
        return swing

    settled, drift = [], []
    for end in ends:
        last = reading(end - window, end)
        settled.append(last)
        drift.append(last - reading(end - 2 * window, end - window))
    return np.array(settled), np.array(drift)


def top_ratio(time, outp, outn, start, stop):
    """Single-ended peak above the node's mean, over half the differential peak amplitude.

    The peaks of both nodes are taken in each whole cycle of the differential waveform inside
    the window, with a parabolic refinement of the sampled maximum. A pure differential sine
    gives 1, and a common-mode second harmonic that flattens the tops gives less."""
    time = np.asarray(time, dtype=float)
    outp = np.asarray(outp, dtype=float)
    outn = np.asarray(outn, dtype=float)
    if outp.shape != time.shape or outn.shape != time.shape:
        raise measure.MeasureError("time and both nodes must be equal arrays")
    keep = (time >= start) & (time <= stop)
    time, outp, outn = time[keep], outp[keep], outn[keep]
    tank = outp - outn
    differential = measure.peak_amplitude(time, tank)
    middle = float(np.mean(tank))
    edges = np.nonzero((tank[:-1] < middle) & (tank[1:] >= middle))[0] + 1
    excursions = []
    for node in (outp, outn):
        mean = measure.time_average(time, node)
        for first, last in zip(edges[:-1], edges[1:]):
            top = first + int(np.argmax(node[first:last + 1]))
            excursions.append(refined_maximum(node, top) - mean)
    if not excursions:
        raise measure.MeasureError("no whole cycle in the window")
    return float(np.mean(excursions)) / (0.5 * differential)


def refined_maximum(value, index):
    """A sampled maximum through a parabola on its two neighbours."""
    if index == 0 or index == value.size - 1:
        return float(value[index])
    left, middle, right = value[index - 1], value[index], value[index + 1]
    curvature = left - 2 * middle + right
    if curvature >= 0:
        return float(middle)
    return float(middle - (left - right) ** 2 / (8 * curvature))


def flip_amplitude(amplitudes, differences):
    """Tank amplitude at which det - ref rises through zero, linearly interpolated.

    The sweep must bracket exactly one crossing."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    differences = np.asarray(differences, dtype=float)
    if amplitudes.ndim != 1 or differences.shape != amplitudes.shape or amplitudes.size < 2:
        raise measure.MeasureError("need matching amplitude and difference lists")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(differences))):
        raise measure.MeasureError("the sweep holds a non-finite value")
    order = np.argsort(amplitudes)
    amplitudes, differences = amplitudes[order], differences[order]
    if np.any(np.diff(amplitudes) <= 0):
        raise measure.MeasureError("two sweep points have the same amplitude")
    signs = differences >= 0
    changes = np.nonzero(signs[1:] != signs[:-1])[0]
    if changes.size != 1 or signs[0]:
        raise measure.MeasureError("the sweep does not bracket exactly one rising crossing")
    low = changes[0]
    fraction = -differences[low] / (differences[low + 1] - differences[low])
    return float(amplitudes[low] + fraction * (amplitudes[low + 1] - amplitudes[low]))


def searched_code(amplitudes, flip):
    """The logic's search over a static amplitude map: (code, fail)."""
    if len(amplitudes) != CODES:
        raise measure.MeasureError(f"the map has {len(amplitudes)} codes, not {CODES}")
    acc = 0
    for weight in (16, 8, 4, 2, 1):
        if amplitudes[acc + weight - 1] < flip:
            acc += weight
    if acc == CODES - 1:
        return acc, int(amplitudes[acc] < flip)
    return acc, 0


def code_step(amplitudes, code):
    """Largest amplitude change between the code and either neighbour in a static map."""
    if len(amplitudes) != CODES or not 0 <= code < CODES:
        raise measure.MeasureError(f"code {code} outside a map of {len(amplitudes)} codes")
    neighbours = [other for other in (code - 1, code + 1) if 0 <= other < CODES]
    steps = [abs(amplitudes[code] - amplitudes[other]) for other in neighbours]
    if not all(math.isfinite(step) for step in steps):
        raise measure.MeasureError(f"the map has no finite amplitude beside code {code}")
    return max(steps)


def code_error(pairs):
    """Largest |model - loop| over (model code, loop code) pairs."""
    if not pairs:
        raise measure.MeasureError("no code pair to compare")
    for pair in pairs:
        if len(pair) != 2 or not all(isinstance(code, int) and 0 <= code < CODES for code in pair):
            raise measure.MeasureError(f"not a pair of codes: {pair!r}")
    return max(abs(model - transistor) for model, transistor in pairs)


# DAC LEVELS

def dac_deck(setting):
    vdd = setting["vdd"]
    steps = []
    for code in range(CODES):
        steps += [f"alter vcode{bit} dc={vdd if code >> bit & 1 else 0.0}" for bit in range(5)]
        steps += ["op", "let level = v(vg)", f"echo dac_vg{code} = $&level"]
    listed = "\n".join(steps)
    return f"""* sumcolp bias DAC levels, {setting['corner']}, edge {setting['edge']}
{loop.includes(setting)}
Vdd vdd 0 {vdd}
{loop.code_sources(0, vdd)}
Ven en 0 {vdd}
Vdone done 0 0
XIND outp outn vdd sumcolp_inductor
XCORE outp outn vg en done vdd 0 colpitts_core
XDAC code0 code1 code2 code3 code4 vg vdd 0 bias_dac
.control
set num_threads=1
{listed}
quit
.endc
.end
"""


def dac_levels(setting):
    deck = setting["dir"] / "dac.sp"
    deck.write_text(dac_deck(setting))
    log = loop.run_ngspice(deck, setting["dir"] / "dac.log")
    values = loop.echoed(log, "dac_vg", [str(code) for code in range(CODES)], deck.name)
    levels = [values[str(code)] for code in range(CODES)]
    if any(second <= first for first, second in zip(levels, levels[1:])):
        raise BenchError("vg does not rise with every code")
    return levels


# AMPLITUDE MAP

def map_order():
    return list(range(CODES - 1, -1, -1))


def map_ends():
    return [MAP_START + index * MAP_DWELL for index in range(CODES)]


def gate_source(levels):
    order = map_order()
    ends = map_ends()
    points = [(0.0, levels[order[0]])]
    for index in range(1, CODES):
        points += [(ends[index - 1], levels[order[index - 1]]),
                   (ends[index - 1] + MAP_EDGE, levels[order[index]])]
    pairs = [f"{when:.9g} {value:.6f}" for when, value in points]
    lines = ["Vgate vg 0 pwl("]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    lines[-1] += ")"
    return "\n".join(lines)


def map_deck(setting, levels, step):
    vdd = setting["vdd"]
    stop = map_ends()[-1]
    return f"""* sumcolp amplitude map, {setting['corner']}, edge {setting['edge']}
{loop.includes(setting, merged=True)}
Vdd vdd 0 {vdd}
{loop.tank_sources(setting)}
Ven en 0 pwl(0 0 {MAP_EN} 0 {MAP_EN + 0.1e-9} {vdd})
Vrst det_rst 0 {vdd}
Ikick outp outn pwl(0 0 {MAP_KICK} 0 {MAP_KICK + 0.1e-9} 1m {MAP_KICK + 0.2e-9} 0)

* vg settled at each code, from the DAC's own operating points. A source steps it, because
* through the DAC's 105 ns pole each step would take five times longer.
{gate_source(levels)}

Vdone done 0 0
XCORE outp outn vg en done vdd 0 colpitts_core
XBANK outp outn vtune band0 band1 band2 band3 vdd 0 tank_bank
XIND outp outn vdd sumcolp_inductor
XDET outp outn vb vref det_rst det ref vdd 0 peak_detector
Cw_outp outp 0 10f
Cw_outn outn 0 10f

.tran {step} {stop} 0 {step}
.control
set num_threads=1
save v(outp) v(outn)
run
rusage all
set filetype=binary
write {setting['dir'] / 'map.raw'} v(outp) v(outn)
quit
.endc
.end
"""


def amplitude_map(setting, levels, notes):
    """{amplitude, drift, frequency, ratio}, each a list by code, and the step that the map ran at."""
    deck = setting["dir"] / "map.sp"
    log_path = setting["dir"] / "map.log"
    step = loop.STEP
    deck.write_text(map_deck(setting, levels, step))
    try:
        loop.run_ngspice(deck, log_path)
    except BenchError as error:
        if "timestep too small" not in str(error).lower():
            raise
        step = loop.RETRY_STEP
        notes.append(f"amplitude map stalled ({error}), run again at {step * 1e12:g} ps")
        deck.write_text(map_deck(setting, levels, step))
        loop.run_ngspice(deck, log_path)
    wave = measure.read_raw(setting["dir"] / "map.raw")
    time = wave["time"]
    outp, outn = wave["v(outp)"], wave["v(outn)"]
    tank = outp - outn
    ends = map_ends()
    if time[-1] < ends[-1] * (1 - 1e-9):
        raise BenchError(f"the amplitude map ends at {time[-1]:g} s, short of {ends[-1]:g} s")
    settled, drift = step_amplitudes(time, tank, ends, MAP_WINDOW, quiet=QUIET)
    found = {"amplitude": [0.0] * CODES, "drift": [0.0] * CODES,
             "frequency": [math.nan] * CODES, "ratio": [math.nan] * CODES}
    for index, code in enumerate(map_order()):
        found["amplitude"][code] = settled[index]
        found["drift"][code] = drift[index]
        if settled[index] >= loop.MIN_AMPLITUDE:
            start = ends[index] - MAP_WINDOW
            found["frequency"][code], _ = measure.trapezoidal_frequency(time, tank, start=start,
                                                                        stop=ends[index])
            found["ratio"][code] = top_ratio(time, outp, outn, start, ends[index])
    (setting["dir"] / "map.raw").unlink()
    return found, step


# DETECTOR THRESHOLD

def flip_deck(setting, f_tank):
    vdd = setting["vdd"]
    stop = FLIP_READ + 1e-9
    points = []
    for index, target in enumerate(FLIP_AMPLITUDES):
        points.append(f"""let drive = {target} / const.gain
alterparam amp = $&drive
reset
tran {loop.STEP} {stop} 0 {loop.STEP}
let vtank = v(outp) - v(outn)
meas tran vmax max vtank from={FLIP_STROBE - 7.5e-9} to={FLIP_STROBE - 2.5e-9}
meas tran vmin min vtank from={FLIP_STROBE - 7.5e-9} to={FLIP_STROBE - 2.5e-9}
meas tran detm avg v(det) from={FLIP_STROBE - 3e-9} to={FLIP_STROBE - 2e-9}
meas tran refm avg v(ref) from={FLIP_STROBE - 3e-9} to={FLIP_STROBE - 2e-9}
meas tran outm find v(out) at={FLIP_READ}
let amp_read = (vmax - vmin) / 2
let difference = detm - refm
echo flip_amp{index} = $&amp_read
echo flip_diff{index} = $&difference
echo flip_out{index} = $&outm""")
    # the detector detunes the tank, so later drives are scaled by the first point's reading
    points.insert(1, "let const.gain = amp_read / drive")
    sweep = "\n".join(points)
    return f"""* sumcolp detector flip amplitude, {setting['corner']}, edge {setting['edge']}
{loop.includes(setting, merged=True)}
.param amp = {FLIP_AMPLITUDES[0]}
.param f_tank = {f_tank:.6g}
.param c_tank = {{1 / (39.478418 * f_tank * f_tank * 1e-9)}}
.param r_tank = {{39.478418 * f_tank * f_tank * 4e-18 / 3.066}}

Vdd vdd 0 {vdd}
Vvb vb_src 0 1.30
Rvb vb_src vb 10k
Vvref vref_src 0 1.53
Rvref vref_src vref 10k

* The inductor's series R sets the tank's parallel resistance, and the drive current sets
* the swing across it. The swing is read from the waveform, since the detector detunes the tank.
XIND outp outn vdd sumcolp_inductor
Ctankp outp 0 {{c_tank}}
Ctankn outn 0 {{c_tank}}
Idrive outp outn sin(0 {{amp / r_tank}} {{f_tank}})

Vrst det_rst 0 pwl(0 {vdd} {FLIP_RELEASE} {vdd} {FLIP_RELEASE + 0.1e-9} 0)
Vstrobe strobe 0 pwl(0 0 {FLIP_STROBE} 0 {FLIP_STROBE + 0.1e-9} {vdd})
XDET outp outn vb vref det_rst det ref vdd 0 peak_detector
XCMP det ref strobe out vdd 0 strongarm
Cout out 0 5f

.control
set num_threads=1
save v(outp) v(outn) v(det) v(ref) v(out)
let gain = 1
{sweep}
quit
.endc
.end
"""


def detector_threshold(setting, f_tank, notes):
    """Flip amplitude at det = ref, checked against the comparator's own decisions."""
    deck = setting["dir"] / "flip.sp"
    deck.write_text(flip_deck(setting, f_tank))
    log = loop.run_ngspice(deck, setting["dir"] / "flip.log")
    names = [f"{kind}{index}" for kind in ("amp", "diff", "out") for index in range(len(FLIP_AMPLITUDES))]
    values = loop.echoed(log, "flip_", names, deck.name)
    amplitudes = [values[f"amp{index}"] for index in range(len(FLIP_AMPLITUDES))]
    differences = [values[f"diff{index}"] for index in range(len(FLIP_AMPLITUDES))]
    decisions = [values[f"out{index}"] > 0.5 * setting["vdd"] for index in range(len(FLIP_AMPLITUDES))]
    flip = flip_amplitude(amplitudes, differences)

    # The comparator must decide as det - ref says wherever the two are more than 1 mV apart.
    for amplitude, difference, decision in zip(amplitudes, differences, decisions):
        if abs(difference) > FLIP_AGREE and decision != (difference > 0):
            raise BenchError(f"the comparator reads {'high' if decision else 'low'} at "
                             f"{amplitude:.4f} V, where det - ref is {difference * 1e3:.2f} mV")
    highs = [amplitude for amplitude, decision in zip(amplitudes, decisions) if decision]
    lows = [amplitude for amplitude, decision in zip(amplitudes, decisions) if not decision]
    notes.append(f"flip at {f_tank * 1e-9:.4f} GHz: det = ref at {flip:.4f} V, comparator low up to "
                 f"{max(lows, default=math.nan):.4f} V and high from {min(highs, default=math.nan):.4f} V")
    return flip


# MODEL LOOP

def model_logic(setting):
    """The calibration logic with the comparator latch around it, compiled for d_cosim."""
    for path in (MODEL_WRAPPER, LOGIC):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not on the path")
    vvp = setting["dir"] / "sumcolp_cal_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "sumcolp_cal_model", "-o", str(vvp),
                             str(MODEL_WRAPPER), str(LOGIC)], capture_output=True, text=True)
    if result.returncode != 0 or not vvp.is_file():
        raise BenchError(f"iverilog failed on the model logic: {result.stderr.strip()}")
    return vvp


def model_parameters(amplitudes):
    entries = [f"a{code}={amplitude:.6f}" for code, amplitude in enumerate(amplitudes)]
    return "\n".join("+ " + " ".join(entries[start:start + 8]) for start in range(0, CODES, 8))


def model_deck(setting, amplitudes, flip, vvp):
    vdd = setting["vdd"]
    logic = loop.logic_model("sumcolp_cal_model_logic", vvp, setting["dir"])
    band = vdd if setting["edge"] else 0.0
    vtune = 1.5 if setting["edge"] else 0.3
    high = loop.CLOCK_PERIOD / 2 - 0.225e-9
    return f"""* sumcolp model loop, {setting['corner']}, edge {setting['edge']}
{logic}
.model sumcolp_vco_model sumcolp_vco vth={0.5 * vdd}
{model_parameters(amplitudes)}

* The comparator's input is the model's amplitude against the flip amplitude.
.model sumcolp_amp_adc adc_bridge(in_low={flip:.6f} in_high={flip:.6f} rise_delay=7.3p fall_delay=7.3p)
.model sumcolp_logic_adc adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=7.3p fall_delay=7.3p)
.model sumcolp_logic_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5 * vdd} input_load=1f
+ t_rise=100p t_fall=100p)

Vband band 0 {band}
Vtune vtune 0 {vtune}
Vclk clk 0 pulse(0 {vdd} 0 200p 200p {high:.4g} {loop.CLOCK_PERIOD})
Ven en 0 pwl(0 0 {loop.EN_RISE} 0 {loop.EN_RISE + 200e-12} {vdd})

NVCO band band band band vtune code4 code3 code2 code1 code0 freq amp sumcolp_vco_model
Rfreq freq 0 1meg
Ramp amp 0 1meg

AIN [clk en] [clk_d en_d] sumcolp_logic_adc
AAMP [amp] [above_d] sumcolp_amp_adc
ACAL [clk_d en_d above_d] [code4_d code3_d code2_d code1_d code0_d det_rst_d strobe_d done_d fail_d]
+ sumcolp_cal_model_logic
AOUT [code4_d code3_d code2_d code1_d code0_d det_rst_d strobe_d done_d fail_d]
+ [code4 code3 code2 code1 code0 det_rst strobe done fail] sumcolp_logic_dac

.tran {MODEL_STEP} {loop.STOP} 0 {MODEL_STEP}
.control
pre_osdi {MODEL_OSDI}
set num_threads=1
save v(code0) v(code1) v(code2) v(code3) v(code4) v(done) v(fail) v(amp) v(en)
run
set filetype=binary
write {setting['dir'] / 'model.raw'} v(code0) v(code1) v(code2) v(code3) v(code4) v(done) v(fail) v(amp) v(en)
quit
.endc
.end
"""


def model_loop(setting, amplitudes, flip):
    """(code, fail) of the logic's search on the model."""
    if not MODEL_OSDI.is_file():
        raise BenchError(f"{MODEL_OSDI} is missing; run make model first")
    vvp = model_logic(setting)
    deck = setting["dir"] / "model.sp"
    deck.write_text(model_deck(setting, amplitudes, flip, vvp))
    loop.run_ngspice(deck, setting["dir"] / "model.log")
    wave = measure.read_raw(setting["dir"] / "model.raw")
    vdd = setting["vdd"]
    last = wave["time"].size - 1
    if not loop.digital(wave, "done", vdd, last):
        raise BenchError("the model loop never raised done")
    code = sum(loop.digital(wave, f"code{bit}", vdd, last) << bit for bit in range(5))
    fail = loop.digital(wave, "fail", vdd, last)
    (setting["dir"] / "model.raw").unlink()
    return code, fail


# MAIN

def model_side(setting, notes):
    """Amplitude map, threshold and model loop at one edge: figures without the edge suffix."""
    before = loop.child_cpu()
    merged, _, _ = loop.merge_parallel(Path(setting["netlist"]).read_text())
    setting["merged"] = setting["dir"] / "merged.spice"
    setting["merged"].write_text(merged)
    levels = dac_levels(setting)
    found, step = amplitude_map(setting, levels, notes)
    amplitudes = found["amplitude"]
    running = [code for code in range(CODES) if math.isfinite(found["frequency"][code])]
    if not running:
        raise BenchError("no code oscillates in the amplitude map")
    nominal = min(running, key=lambda code: abs(amplitudes[code] - NOMINAL_FLIP))
    flip_sine = detector_threshold(setting, found["frequency"][nominal], notes)

    # The detector follows each node's own top, and the core's tank nodes carry a common-mode
    # second harmonic that can flatten the tops, so the sine's flip is divided by the ratio of
    # the single-ended top to half the differential amplitude at the code nearest the flip.
    nearest = min(running, key=lambda code: abs(amplitudes[code] - flip_sine))
    flip = flip_sine / found["ratio"][nearest]
    code, fail = model_loop(setting, amplitudes, flip)

    edge = setting["edge"]
    with open(setting["dir"] / "amp_map.csv", "w") as table:
        table.write("code,vg_v,amp_v,drift_mv,top_ratio\n")
        for each in range(CODES):
            table.write(f"{each},{levels[each]:.5f},{amplitudes[each]:.5f},"
                        f"{found['drift'][each] * 1e3:.3f},{found['ratio'][each]:.4f}\n")
    for each in range(CODES):
        notes.append(f"edge {edge} code {each}: vg {levels[each]:.4f} V, amplitude "
                     f"{amplitudes[each]:.4f} V, drift {found['drift'][each] * 1e3:+.2f} mV "
                     f"over the last {MAP_WINDOW * 1e9:g} ns, top ratio {found['ratio'][each]:.4f}")
    searched, _ = searched_code(amplitudes, flip)
    if searched != code:
        notes.append(f"edge {edge}: the model loop found code {code}, a search over the map gives "
                     f"{searched}")
    near = range(max(code - 2, 0), min(code + 3, CODES))
    return amplitudes, {
        "code_model": code,
        "fail_model": fail,
        "amp_flip_v": flip,
        "amp_flip_sine_v": flip_sine,
        "top_ratio": found["ratio"][nearest],
        "f_flip_ghz": found["frequency"][nominal] * 1e-9,
        "amp_model_v": amplitudes[code],
        "map_drift_mv": max(abs(found["drift"][each]) for each in near) * 1e3,
        "map_step_ps": step * 1e12,
        "model_cpu_s": loop.child_cpu() - before,
    }


def edge_run(base, edge, map_only=False):
    setting = dict(base, edge=edge, dir=base["dir"] / f"edge_{edge}")
    setting["dir"].mkdir(parents=True, exist_ok=True)
    notes = []
    amplitudes, figures = model_side(setting, notes)
    if map_only:
        return {f"{name}_e{edge}": value for name, value in figures.items()}, notes, None

    # transistor loop
    before = loop.child_cpu()
    transistor, loop_notes, _, _ = loop.search(setting)
    notes += [f"edge {edge} loop: {line}" for line in loop_notes]
    if not transistor["done"]:
        raise BenchError(f"the transistor loop at edge {edge} never raised done")
    figures.update({"code_loop": transistor["code"], "fail_loop": transistor["fail"],
                    "amp_loop_v": transistor["amp_v"], "loop_cpu_s": loop.child_cpu() - before})
    figures["amp_step_mv"] = code_step(amplitudes, transistor["code"]) * 1e3
    pair = (figures["code_model"], transistor["code"])
    return {f"{name}_e{edge}": value for name, value in figures.items()}, notes, pair


def main():
    base = loop.environment()
    base["dir"].mkdir(parents=True, exist_ok=True)
    # `make amp_map` asks for the maps alone (--at map_only=1), with no transistor loop
    try:
        map_only = float(os.environ.get("SIGNOFF_MAP_ONLY", "0")) != 0
    except ValueError:
        raise BenchError(f"unreadable SIGNOFF_MAP_ONLY {os.environ['SIGNOFF_MAP_ONLY']!r}") from None
    figures = {}
    notes = []
    pairs = []
    # The edges run side by side, since each holds a whole transistor loop.
    with ProcessPoolExecutor(max_workers=len(EDGES)) as pool:
        results = list(pool.map(edge_run, [base] * len(EDGES), EDGES, [map_only] * len(EDGES)))
    for found, lines, pair in results:
        figures.update(found)
        notes += lines
        pairs.append(pair)
    if not map_only:
        figures["code_error_lsb"] = code_error(pairs)
    figures["bench_cpu_s"] = loop.child_cpu()

    for line in notes:
        print(line, file=sys.stderr, flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"model_cal bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
