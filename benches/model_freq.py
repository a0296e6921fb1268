"""Frequency map from block transients, the Verilog-A model swept in vtune, the band overlap and
the tuning gain."""

import math
import os
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))

import loop  # noqa: E402
from loop import BenchError, ROOT  # noqa: E402
from sumcolp import measure  # noqa: E402

BANDS = 16
VTUNE = [round(0.3 + 0.1 * k, 3) for k in range(13)]
LOW = 0
HIGH = len(VTUNE) - 1
PAIRS = [(band, band + 1) for band in range(BANDS - 1)]

# TUNING GAIN
# The gain row reads every 0.2 V step from 0.4 to 1.4 V. The datasheet gives each band's gain at
# 0.4, 0.9 and 1.4 V as a centred difference over 0.1 V either side, which needs the full map.
GAIN_POINTS = [VTUNE.index(vtune) for vtune in (0.4, 0.6, 0.8, 1.0, 1.2, 1.4)]
GAIN_STEPS = list(zip(GAIN_POINTS, GAIN_POINTS[1:]))
DATASHEET_POINTS = [VTUNE.index(vtune) for vtune in (0.4, 0.9, 1.4)]

OSDI = ROOT / "build" / "model" / "sumcolp_vco.osdi"
SOURCE = ROOT / "model" / "sumcolp_vco.va"

# BIAS
# Every band runs at a fixed DAC code, from 21 at band 0 down to 9 at band 15 in even steps.
# These are about the slow cold corner's calibrated codes, so every band oscillates at every
# corner, and the faster corners swing up to about 0.3 V more than calibrated. That moves a
# frequency by about 60 MHz/V but an overlap by about 1 MHz, because both bands of a pair run
# at the same code or one apart and nearly the same swing.
FIRST_CODE = 21
LAST_CODE = 9

# TRANSIENT SETTINGS
# Each point is its own transient from the operating point, because a vtune step
# couples into the varactor gates, which return through 1 to 4 MOhm in about 1 to 6
# us. The kick starts the core near its final swing, which settles within 10 ns.
# The deck includes the netlist with parallel fingers joined. The loop's 24.7 ps step saved
# no CPU time here and read 0.25 to 0.40 MHz lower (doc/notes.md), so the step stays 19.7 ps.
STEP = 19.7e-12
SETTLE = 12e-9
STOP = 20e-9
KICK = "pulse(0 2m 0.2n 0.1n 0.1n 0.3n 1)"

MIN_AMPLITUDE = 0.1
AMPLITUDE_DRIFT = 0.03
FREQUENCY_DRIFT = 1e6

# At the default reltol of 1e-3 (2.5 MHz at 2.5 GHz) the DC sweep left some grid points up to
# 2 MHz off a test map on the 0.1 V grid, so the model deck tightens reltol and vntol.
MODEL_TOLERANCE = 1e-3  # MHz
MODEL_OPTIONS = ".options reltol=1e-9 vntol=1e-9"


def code_for_band(band):
    if not 0 <= band < BANDS:
        raise BenchError(f"band code {band} is outside 0 to {BANDS - 1}")
    return round(FIRST_CODE + (LAST_CODE - FIRST_CODE) * band / (BANDS - 1))


# MAP ENTRIES

def needed_entries(pairs):
    """Map entries (band, K) that the overlaps of the given pairs read."""
    entries = set()
    for low, high in pairs:
        if high != low + 1 or not 0 <= low < BANDS - 1:
            raise BenchError(f"({low}, {high}) is not a pair of adjacent band codes")
        entries.add((low, HIGH))
        entries.add((high, LOW))
    return sorted(entries)


def gain_entries():
    """Map entries (band, K) that the gain steps read, every band at 0.4 to 1.4 V."""
    return [(band, k) for band in range(BANDS) for k in GAIN_POINTS]


def all_entries():
    return [(band, k) for band in range(BANDS) for k in range(len(VTUNE))]


# BLOCK TRANSIENTS

def bit_sources(prefix, value, bits, vdd):
    return "\n".join(f"V{prefix}{bit} {prefix}{bit} 0 {vdd if value >> bit & 1 else 0.0}"
                     for bit in range(bits))


def point_commands(setting, band, k, index, previous):
    vdd = setting["vdd"]
    lines = [f"* band {band}, vtune {VTUNE[k]} V"]
    if previous is None or previous[0] != band:
        code = code_for_band(band)
        lines += [f"alter vband{bit} dc = {vdd if band >> bit & 1 else 0.0}" for bit in range(4)]
        lines += [f"alter vcode{bit} dc = {vdd if code >> bit & 1 else 0.0}" for bit in range(5)]
    if previous is None or previous[1] != k:
        lines.append(f"alter vtune_src dc = {VTUNE[k]}")
    raw = setting["dir"] / f"point_{index}.raw"
    lines += [f"tran {STEP} {STOP} 0 {STEP}",
              f"write {raw} v(outp) v(outn)",
              "destroy all"]
    return "\n".join(lines)


def map_deck(setting, entries):
    vdd = setting["vdd"]
    band, k = entries[0]
    commands = []
    previous = None
    for index, entry in enumerate(entries):
        commands.append(point_commands(setting, *entry, index, previous))
        previous = entry
    body = "\n\n".join(commands)
    return f"""* sumcolp frequency map, {setting['corner']}
{loop.includes(setting, merged=True)}

* SUPPLIES AND CONTROLS
Vdd vdd 0 {vdd}
Vload vdd_load 0 1.8
{bit_sources('band', band, 4, vdd)}
{bit_sources('code', code_for_band(band), 5, vdd)}
Vtune_src vtune_src 0 {VTUNE[k]}
Rtune vtune_src vtune 1k
Ven en 0 {vdd}
Vrst det_rst 0 0

* The core's bias filters stay bypassed, as in benches/tank.sp, so each short run
* settles at the frequency of the core after done.
Vdone done 0 0
Vvb vb_src 0 1.30
Rvb vb_src vb 10k
Vvref vref_src 0 1.53
Rvref vref_src vref 10k

* BLOCKS
XCORE outp outn vg en done vdd 0 colpitts_core
XBANK outp outn vtune band0 band1 band2 band3 vdd 0 tank_bank
XIND outp outn vdd sumcolp_inductor
XDAC code0 code1 code2 code3 code4 vg vdd 0 bias_dac
XDET outp outn vb vref det_rst det ref vdd 0 peak_detector
XLOAD outp outn vdd_load 0 sumcolp_load
Cw_outp outp 0 10f
Cw_outn outn 0 10f
Cw_vg vg 0 5f

* KICK
Ikick outp outn {KICK}

.control
set num_threads=1
set filetype=binary
save v(outp) v(outn)

{body}

rusage all
quit
.endc
.end
"""


def point_frequency(time, value, start):
    """(frequency, amplitude) of a settled oscillation from start to the end of the record.

    The window's halves must agree within AMPLITUDE_DRIFT in amplitude and FREQUENCY_DRIFT
    in frequency, so a core that is still starting or dying gives no figure."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 3 or start >= time[-1]:
        raise measure.MeasureError("the record ends before the window starts")
    middle = 0.5 * (start + time[-1])
    amplitude = measure.peak_amplitude(time, value, start=start)
    if amplitude < MIN_AMPLITUDE:
        raise measure.MeasureError(f"no oscillation ({amplitude:.3g} V)")
    early = measure.peak_amplitude(time, value, start=start, stop=middle)
    late = measure.peak_amplitude(time, value, start=middle)
    if abs(late - early) > AMPLITUDE_DRIFT * amplitude:
        raise measure.MeasureError(f"swing still moves ({early:.3f} V to {late:.3f} V)")
    found, _ = measure.trapezoidal_frequency(time, value, start=start)
    first, _ = measure.trapezoidal_frequency(time, value, start=start, stop=middle)
    second, _ = measure.trapezoidal_frequency(time, value, start=middle)
    if abs(second - first) > FREQUENCY_DRIFT:
        raise measure.MeasureError(f"frequency still moves ({first * 1e-9:.5f} GHz to "
                                   f"{second * 1e-9:.5f} GHz)")
    return found, amplitude


def measure_map(setting, entries):
    """{(band, K): (GHz, V)} of the entries that oscillate, {(band, K): reason} of those that
    do not, and the run's time points, CPU seconds and usage."""
    deck = setting["dir"] / "map.sp"
    deck.write_text(map_deck(setting, entries))
    log = loop.run_ngspice(deck, setting["dir"] / "map.log")
    found = {}
    misses = {}
    points = 0
    for index, entry in enumerate(entries):
        raw = setting["dir"] / f"point_{index}.raw"
        wave = measure.read_raw(raw)
        time = wave["time"]
        points += time.size
        try:
            frequency, amplitude = point_frequency(time, wave["v(outp)"] - wave["v(outn)"], SETTLE)
            found[entry] = (frequency * 1e-9, amplitude)
        except measure.MeasureError as error:
            misses[entry] = str(error)
        raw.unlink()
    return found, misses, points, loop.CPU_SECONDS["map"], loop.usage(log)


def write_map(path, corner, found, misses):
    """The map as CSV, one row per entry, misses with their reason."""
    lines = ["corner,band,code,vtune_v,f_ghz,amp_v,miss"]
    for band, k in sorted(set(found) | set(misses)):
        row = [corner, str(band), str(code_for_band(band)), f"{VTUNE[k]:.1f}"]
        if (band, k) in found:
            frequency, amplitude = found[(band, k)]
            row += [f"{frequency:.9f}", f"{amplitude:.4f}", ""]
        else:
            row += ["", "", misses[(band, k)].replace(",", ";")]
        lines.append(",".join(row))
    path.write_text("\n".join(lines) + "\n")


# MODEL

def model_parameters(frequencies):
    """The .model line's map entries; entries not given stay at the model's default of 0."""
    words = [f"f{band}_{k}={frequencies[(band, k)]:.9g}" for band, k in sorted(frequencies)]
    return "\n".join("+ " + " ".join(words[start:start + 6]) for start in range(0, len(words), 6))


def model_deck(setting, frequencies, table):
    vdd = setting["vdd"]
    instances = []
    for band in range(BANDS):
        pins = " ".join(("high" if band >> bit & 1 else "0") for bit in (3, 2, 1, 0))
        instances.append(f"N{band} {pins} vtune 0 0 0 0 0 freq{band} amp{band} sumcolp_vco_model")
    vectors = " ".join(f"v(freq{band})" for band in range(BANDS))
    return f"""* sumcolp model frequency against vtune, {setting['corner']}
Vhigh high 0 {vdd}
Vtune vtune 0 {VTUNE[0]}
{chr(10).join(instances)}
.model sumcolp_vco_model sumcolp_vco vth={0.5 * vdd}
{model_parameters(frequencies)}
{MODEL_OPTIONS}
.control
pre_osdi {OSDI}
set num_threads=1
dc vtune {VTUNE[0]} {VTUNE[-1]} {VTUNE[1] - VTUNE[0]:.3g}
set filetype=binary
write {table} {vectors}
quit
.endc
.end
"""


def model_output(wave):
    """{(band, K): GHz} from the model's vtune sweep, one row per grid point."""
    sweep = None
    for name in ("v-sweep", "v(v-sweep)", "vtune", "v(vtune)"):
        if name in wave:
            sweep = np.asarray(wave[name], dtype=float)
            break
    if sweep is None:
        raise measure.MeasureError("the model table has no vtune sweep")
    if sweep.size != len(VTUNE) or np.max(np.abs(sweep - np.array(VTUNE))) > 1e-6:
        raise measure.MeasureError(f"the sweep holds {sweep.size} points, not the grid {VTUNE}")
    output = {}
    for band in range(BANDS):
        name = f"v(freq{band})"
        if name not in wave:
            raise measure.MeasureError(f"{name} is missing from the model table")
        for k in range(len(VTUNE)):
            output[(band, k)] = float(wave[name][k])
    return output


def run_model(setting, frequencies):
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; run make model first")
    if SOURCE.stat().st_mtime > OSDI.stat().st_mtime:
        raise BenchError(f"{OSDI} is older than {SOURCE}; run make model first")
    table = setting["dir"] / "model.raw"
    deck = setting["dir"] / "model.sp"
    deck.write_text(model_deck(setting, frequencies, table))
    loop.run_ngspice(deck, setting["dir"] / "model.log")
    return model_output(measure.read_raw(table))


# OVERLAP

def overlaps(model, pairs):
    """{pair: MHz} of f_low(1.5 V) - f_high(0.3 V) for each pair of adjacent band codes."""
    found = {}
    for low, high in pairs:
        try:
            upper = float(model[(low, HIGH)])
            lower = float(model[(high, LOW)])
        except KeyError as missing:
            raise measure.MeasureError(f"map entry {missing} is missing") from None
        if not (np.isfinite(upper) and np.isfinite(lower) and upper > 0 and lower > 0):
            raise measure.MeasureError(f"pair {low}-{high} reads {upper} and {lower} GHz")
        found[(low, high)] = (upper - lower) * 1e3
    return found


def least_overlap(found):
    """(pair, MHz) of the smallest overlap."""
    if not found:
        raise measure.MeasureError("no overlap to judge")
    least = measure.worst(found.values(), "min")
    pair = next(key for key, value in found.items() if value == least)
    return pair, least


# TUNING GAIN

def map_frequency(model, entry):
    """GHz of one map entry, refused when it is missing, not a number or not positive."""
    if entry not in model:
        raise measure.MeasureError(f"map entry {entry} is missing")
    try:
        value = float(model[entry])
    except (TypeError, ValueError):
        raise measure.MeasureError(f"map entry {entry} reads {model[entry]!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise measure.MeasureError(f"map entry {entry} reads {value} GHz")
    return value


def slope(model, band, low, high):
    """MHz/V of a band between grid points low and high."""
    rise = map_frequency(model, (band, high)) - map_frequency(model, (band, low))
    return rise * 1e3 / (VTUNE[high] - VTUNE[low])


def step_gains(model, band):
    """{(low K, high K): MHz/V} of the band's 0.2 V steps from 0.4 to 1.4 V."""
    return {(low, high): slope(model, band, low, high) for low, high in GAIN_STEPS}


def centred_gain(model, band, k):
    """MHz/V of a band at grid point K, over the grid points either side."""
    return slope(model, band, k - 1, k + 1)


def datasheet_gains(model, band):
    """{K: MHz/V} at 0.4, 0.9 and 1.4 V."""
    return {k: centred_gain(model, band, k) for k in DATASHEET_POINTS}


def gain_ratio(gains):
    """Largest gain over the smallest.

    A gain of zero or below gives an infinite ratio, which the bench prints as inf. signoff
    reads no value from it and fails the row, so a dead or reversed step is never passed."""
    values = [float(value) for value in gains]
    if not values or not all(math.isfinite(value) for value in values):
        raise measure.MeasureError(f"no finite gains to compare: {values}")
    if min(values) <= 0:
        return math.inf
    return max(values) / min(values)


def worst_ratio(ratios):
    """(band, ratio) of the largest ratio over the bands."""
    if not ratios:
        raise measure.MeasureError("no gain ratio to judge")
    if any(math.isnan(value) for value in ratios.values()):
        raise measure.MeasureError(f"a gain ratio is not a number: {ratios}")
    band = max(ratios, key=lambda key: ratios[key])
    return band, ratios[band]


def millivolts(k):
    return round(VTUNE[k] * 1000)


def gain_figures(model):
    """Named figures of every band's steps, each band's ratio and the worst over all bands."""
    gains = {band: step_gains(model, band) for band in range(BANDS)}
    ratios = {band: gain_ratio(steps.values()) for band, steps in gains.items()}
    band, worst = worst_ratio(ratios)
    every = [value for steps in gains.values() for value in steps.values()]
    figures = {"gain_ratio": worst, "gain_ratio_band": band,
               "gain_min_mhz_per_v": min(every), "gain_max_mhz_per_v": max(every)}
    figures.update({f"gain{band}_ratio": ratio for band, ratio in ratios.items()})
    for band, steps in gains.items():
        figures.update({f"gain{band}_{millivolts(low)}_{millivolts(high)}_mhz_per_v": value
                        for (low, high), value in steps.items()})
    return figures


# MAIN

def switch(name):
    """True when the signoff variable is set to a number other than 0."""
    text = os.environ.get(name, "")
    try:
        return bool(text) and float(text) != 0
    except ValueError:
        raise BenchError(f"unreadable {name} {text!r}") from None


def full_map():
    """True when SIGNOFF_FULL asks for all 16 codes at the 13 vtune points."""
    return switch("SIGNOFF_FULL")


def gain_run():
    """True when SIGNOFF_GAIN asks for every band at 0.4 to 1.4 V in place of the band ends."""
    return switch("SIGNOFF_GAIN")


def run_entries(full, gain):
    """(entries to run, entries judged) of the run that the switches ask for."""
    if full:
        return all_entries(), sorted(set(needed_entries(PAIRS)) | set(gain_entries()))
    if gain:
        return gain_entries(), gain_entries()
    return needed_entries(PAIRS), needed_entries(PAIRS)


def merge_netlist(setting):
    merged, before, after = loop.merge_parallel(Path(setting["netlist"]).read_text())
    setting["merged"] = setting["dir"] / "merged.spice"
    setting["merged"].write_text(merged)
    print(f"map deck includes {setting['merged'].name}: {before} MOS instances as {after}, "
          f"parallel fingers joined", file=sys.stderr, flush=True)


def main():
    setting = loop.environment()
    setting["dir"].mkdir(parents=True, exist_ok=True)
    full = full_map()
    gain = gain_run()
    entries, judged = run_entries(full, gain)
    merge_netlist(setting)

    measured, misses, points, map_cpu, cost = measure_map(setting, entries)
    write_map(setting["dir"] / "map.csv", setting["corner"], measured, misses)
    for (band, k), reason in sorted(misses.items()):
        print(f"miss: band {band} at vtune {VTUNE[k]} V, code {code_for_band(band)}: {reason}",
              file=sys.stderr, flush=True)
    missed = [entry for entry in judged if entry in misses]
    if missed:
        raise BenchError(f"{len(missed)} judged map entries did not oscillate or settle")

    frequencies = {entry: value[0] for entry, value in measured.items()}
    model = run_model(setting, frequencies)

    # the model must give back every measured entry
    error = max(abs(model[entry] - frequencies[entry]) for entry in frequencies) * 1e3
    if error > MODEL_TOLERANCE:
        raise BenchError(f"the model is {error:.3g} MHz away from its own map")

    judged_model = {entry: model[entry] for entry in judged}
    figures = {}
    if full or gain:
        figures.update(gain_figures(judged_model))
        for band in range(BANDS):
            for (low, high), value in step_gains(judged_model, band).items():
                if value <= 0:
                    print(f"band {band} gains {value:.4g} MHz/V from {VTUNE[low]} to "
                          f"{VTUNE[high]} V, so its ratio prints as inf and fails the gain row",
                          file=sys.stderr, flush=True)
    if full or not gain:
        found = overlaps(judged_model, PAIRS)
        pair, least = least_overlap(found)
        figures.update({"overlap_mhz": least, "overlap_low_band": pair[0],
                        "overlap_high_band": pair[1]})
        figures.update({f"overlap_{low}_{high}_mhz": value for (low, high), value in found.items()})
    amplitudes = [value[1] for value in measured.values()]

    print(f"map entries filled: {', '.join(f'f{band}_{k}' for band, k in sorted(frequencies))}",
          file=sys.stderr, flush=True)
    figures.update({f"f{band}_{k}_ghz": value for (band, k), value in sorted(frequencies.items())})
    figures.update({"amp_min_v": min(amplitudes), "amp_max_v": max(amplitudes),
                    "model_error_mhz": error, "map_entries": len(entries), "map_points": points,
                    "map_iterations": cost.get("iterations", float("nan")),
                    "map_cpu_s": map_cpu, "bench_cpu_s": sum(loop.CPU_SECONDS.values())})
    for name, value in figures.items():
        print(f"{name} = {value:.7g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"model_freq bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
