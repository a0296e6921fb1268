"""Whole-circuit calibration run, then a Leeson estimate at the found code."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sumcolp import measure  # noqa: E402

# SEARCH TIMING
CLOCK_PERIOD = 31.25e-9
EN_RISE = 50e-9
SYNC_CYCLES = 2
SEARCH_CYCLES = 80
DONE_CYCLES = 1
SETTLED_SPAN = 200e-9
STOP = EN_RISE + (SYNC_CYCLES + SEARCH_CYCLES + DONE_CYCLES) * CLOCK_PERIOD + SETTLED_SPAN + 1e-9

# TRANSIENT SETTINGS
# A 24.7 ps step gives 14 points a cycle at 2.9 GHz. The trapezoidal rule then reads the
# frequency about 49 MHz low, which measure.trapezoidal_frequency takes back out. Against
# 19.7 ps it moved the tt amplitudes by 1.5 and 0.2 mV and the frequencies by 0.3 MHz, and
# took 20% off the CPU time.
# With the logic in the netlist, a step that lands exactly on a breakpoint can stall
# ngspice ("Timestep too small", seen at 20 ps on the third clock edge), so the step is
# no round fraction of the clock and bridge times, and a stalled loop is run once more
# at RETRY_STEP.
STEP = 24.7e-12
RETRY_STEP = 21.9e-12
NOISE_SPACING = 50e-12
NOISE_CHUNK = 4000
OPTIONS = "xtrtol=7"

OFFSET = 1e6
MIN_AMPLITUDE = 0.05

# DEVICE VOLTAGES
# Blocks whose MOS devices are reported, by subcircuit, with the figure prefix.
WATCHED = {"colpitts_core": "core", "tank_bank": "bank"}
MOS_MODEL = re.compile(r"sky130_fd_pr__\w*[np]fet\w*$")
TERMINAL_PAIRS = {"vgd": ("gate", "drain"), "vgs": ("gate", "source"), "vds": ("drain", "source")}

# Top-level instance of the whole circuit, as the loop deck writes it.
DUT_PORTS = ["vdd", "0", "en_in", "clk_in", "band0", "band1", "band2", "band3", "vtune", "vb", "vref",
             "outp", "outn", "code0", "code1", "code2", "code3", "code4", "done", "fail"]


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
    except ValueError as error:
        raise BenchError(f"signoff variable unreadable: {error}") from None
    if setting["edge"] not in (0, 1):
        raise BenchError(f"edge must be 0 or 1, not {setting['edge']}")
    return setting


# NGSPICE

USAGE = {"points": re.compile(r"^\s*Transient timepoints\s*=\s*(\d+)", re.M),
         "iterations": re.compile(r"^\s*Transient iterations\s*=\s*(\d+)", re.M)}

# CPU seconds of each ngspice run, by deck
CPU_SECONDS = {}


# A pause at a stop breakpoint prints "simulation interrupted" too, so only the
# error form of it counts.
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"interrupted due to error|no such vector|could not find a valid modelname",
                     re.I)


def child_cpu():
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    return spent.ru_utime + spent.ru_stime


# A logic that fails to load leaves ngspice running on with undriven bridges, or hung, so
# these lines of Icarus and d_cosim end the run as soon as they are printed.
LOAD_FAILURE = re.compile(r"unable to open input file|\.vvp:\d+: |cannot open shared library|"
                          r"d_cosim failed|mismatched xspice/co-simulator", re.I)


def run_ngspice(deck_path, log_path):
    for tool in ("ngspice", "stdbuf"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the path")
    before = child_cpu()
    # line-buffered, so that a load error is read while ngspice still runs
    command = ["stdbuf", "-oL", "-eL", "ngspice", "-b", str(deck_path)]
    load_error = None
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(command, cwd=deck_path.parent, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            log_file.write(line)
            if LOAD_FAILURE.search(line):
                load_error = line.strip()
                process.kill()
                break
        process.stdout.close()
        returncode = process.wait()
    CPU_SECONDS[deck_path.stem] = child_cpu() - before
    if load_error:
        raise BenchError(f"{deck_path.name}: logic failed to load, ngspice stopped: {load_error}")
    log = log_path.read_text(errors="replace")
    if returncode != 0:
        raise BenchError(f"ngspice failed on {deck_path.name}, see {log_path}")
    for line in log.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"{deck_path.name}: {line.strip()}")
        if "transient op" in line.lower():
            raise BenchError(f"{deck_path.name}: operating point failed ({line.strip()})")
    return log


def logic_model(name, compiled, folder):
    """The .model line of a compiled logic in d_cosim, copied into the run folder.

    ngspice lowercases its netlist, sim_args included, so an absolute path with capitals names
    a file that does not exist. The copy has a lower-case name and is named relative to the
    folder that ngspice runs in."""
    compiled = Path(compiled)
    if not compiled.is_file():
        raise BenchError(f"{compiled} is missing; run make rtl first")
    local = Path(folder) / compiled.name.lower()
    if compiled.resolve() != local.resolve():
        shutil.copyfile(compiled, local)
    return f'.model {name} d_cosim simulation="ivlng" sim_args=["{local.name}"]'


def usage(log):
    """Time points and iterations that 'rusage all' printed."""
    found = {}
    for name, pattern in USAGE.items():
        values = [float(text) for text in pattern.findall(log)]
        if values:
            found[name] = sum(values)
    return found


def echoed(log, prefix, names, deck_name):
    """Figures that a deck echoed as 'prefix_name = number'."""
    values = {}
    for line in log.splitlines():
        key, equal, text = line.partition("=")
        key = key.strip()
        if not equal or not key.startswith(prefix):
            continue
        try:
            values[key[len(prefix):]] = float(text)
        except ValueError:
            raise BenchError(f"{deck_name}: unreadable line {line.strip()!r}") from None
    missing = set(names) - set(values)
    if missing:
        raise BenchError(f"{deck_name}: {', '.join(sorted(missing))} missing from the log")
    return values


def includes(setting, header=None, merged=False):
    return "\n".join([
        f".include {header or setting['header']}",
        f".include {setting['merged'] if merged else setting['netlist']}",
        f".include {ROOT / 'spice' / 'sumcolp.spice'}",
    ])


# PARALLEL FINGERS
# The extraction writes every finger of a drawn device as its own instance, 255 MOS in the
# loop against 136 once parallel fingers are joined. The transient decks include a copy in
# which identical parallel instances are one instance with m (current) and mult (the kit's
# mismatch sigma scales as 1/sqrt(l w mult)). At tt this took 40 to 60% off the loop's CPU
# time and gave the same figures to six digits. The .noise decks keep the netlist as extracted.
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd"}


def merge_parallel(text):
    """(merged text, MOS instances before, after): identical parallel MOS instances joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    out, groups = [], {}
    counts = [0, 0]

    def flush():
        for key, members in groups.items():
            index, lines = members[0], members[1]
            counts[1] += 1
            if len(lines) == 1:
                out[index] = lines[0]
                continue
            nodes, model, params = key
            words = [lines[0].split()[0], *nodes, model, *(f"{name}={value}" for name, value in params)]
            out[index] = " ".join(words + [f"m={len(lines)}", f"mult={len(lines)}"])
        groups.clear()

    for line in joined:
        words = line.split()
        head = words[0].lower() if words else ""
        if head in (".subckt", ".ends"):
            flush()
        plain = [word for word in words[1:] if "=" not in word]
        if not head.startswith("x") or not plain or not MOS_MODEL.match(plain[-1]):
            out.append(line)
            continue
        counts[0] += 1
        if len(plain) != 5:
            raise BenchError(f"MOS line with {len(plain) - 1} nodes: {line!r}")
        drain, gate, source, bulk, model = plain
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if "m" in params or "mult" in params:
            out.append(line)
            counts[1] += 1
            continue
        if drain > source:
            drain, source = source, drain
            params = {SWAPPED.get(name, name): value for name, value in params.items()}
        key = ((drain, gate, source, bulk), model, tuple(sorted(params.items())))
        if key not in groups:
            out.append(None)
            groups[key] = (len(out) - 1, [])
        groups[key][1].append(line)
    flush()
    if any(line is None for line in out):
        raise BenchError("a MOS group outside any subcircuit was not written")
    return "\n".join(out) + "\n", counts[0], counts[1]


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


def noise_sources(sigma, seed, stop, spacing=None):
    """Seeded Gaussian noise current across the tank, linear between samples spacing apart.

    A trrandom or PWL source sets a breakpoint at every sample, and ngspice restarts at first
    order with a tenth of the step after each one, which doubled the loop's time points. A B
    source on pwl(time) sets none. Its pwl extrapolates past the ends, so each part of the
    record is zero outside its own span, and the parts add up to one interpolation."""
    spacing = spacing or NOISE_SPACING
    count = int(math.ceil(stop / spacing)) + 2
    samples = np.random.default_rng(seed).normal(0.0, sigma, count)
    sources = []
    for part, first in enumerate(range(0, count, NOISE_CHUNK)):
        last = min(first + NOISE_CHUNK, count)
        points = [(-1.0, 0.0)]
        if first > 0:
            points.append(((first - 1) * spacing, 0.0))
        points += [(index * spacing, samples[index]) for index in range(first, last)]
        points += [(last * spacing, 0.0), (1.0, 0.0)]
        pairs = [f"{when:.9g},{value:.5g}" for when, value in points]
        lines = [f"Bnoise{part} outp outn I = pwl(time,"]
        for start in range(0, len(pairs), 8):
            lines.append("+ " + ", ".join(pairs[start:start + 8]))
        lines[-1] += ")"
        lines[1:-1] = [line + "," for line in lines[1:-1]]
        sources.append("\n".join(lines))
    return "\n".join(sources)


def noise_seed(setting):
    try:
        return int(float(setting["seed"])) if setting["seed"] else 1
    except ValueError:
        raise BenchError(f"unreadable seed {setting['seed']!r}") from None


def noise_sigma(density, f_tank, spacing=None):
    """Sample size of interpolated Gaussian noise whose one-sided density at f_tank is density.

    Samples of variance sigma^2, spacing T apart and joined by straight lines, have the
    density 2 sigma^2 T sinc^4(pi f T), so the sinc at the tank's frequency is divided out."""
    spacing = spacing or NOISE_SPACING
    if not (density > 0 and math.isfinite(density)):
        raise BenchError(f"noise density {density} is not a positive number")
    x = math.pi * f_tank * spacing
    if not 0 < x < 0.5 * math.pi:
        raise BenchError(f"a {spacing:g} s noise spacing is too long for {f_tank:g} Hz")
    return math.sqrt(density / (2 * spacing)) / (math.sin(x) / x) ** 2


# NETLIST READING

def logical_lines(text):
    """SPICE lines in lower case, with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split(" $ ", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"continuation with nothing before it: {raw.strip()!r}")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line.lower()) for line in lines]


def read_subcircuits(text, base=None, depth=0):
    """{name: (ports, element lines as word lists)} of every subcircuit in a SPICE text."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".include" and len(words) > 1 and depth < 5:
            path = Path(words[1].strip("\"'"))
            if base is not None and not path.is_absolute():
                path = base / path
            if not path.is_file():
                raise BenchError(f"included netlist {path} is missing")
            for name, value in read_subcircuits(path.read_text(), path.parent, depth + 1).items():
                found.setdefault(name, value)
        elif words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise BenchError(f"nested or empty .subckt line: {line!r}")
            ports = []
            for word in words[2:]:
                if word == "params:" or "=" in word:
                    break
                ports.append(word)
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise BenchError(".ends without .subckt")
            found.setdefault(current[0], (current[1], current[2]))
            current = None
        elif current is not None and not words[0].startswith("."):
            current[2].append(words)
    if current is not None:
        raise BenchError(f"subcircuit {current[0]} has no .ends")
    return found


def instance_parts(words):
    """(nodes, subcircuit) of an X line."""
    plain = [word for word in words[1:] if "=" not in word and word != "params:"]
    if len(plain) < 2:
        raise BenchError(f"instance line too short: {' '.join(words)!r}")
    return plain[:-1], plain[-1]


def mos_devices(subcircuits, cell, path, connect):
    """Every MOS device under cell: (name, model, {terminal: node}), with nodes named from the top.

    path is the instance path of cell (such as ['xdut', 'xcore']), and connect maps each of its
    ports to the node that it is wired to."""
    if cell not in subcircuits:
        raise BenchError(f"subcircuit {cell} is not in the netlist")
    ports, elements = subcircuits[cell]
    if len(connect) != len(ports):
        raise BenchError(f"{cell} has {len(ports)} ports, wired to {len(connect)} nodes")
    mapping = dict(zip(ports, connect))

    def node(net):
        if net in ("0", "gnd"):
            return "0"
        return mapping.get(net) or ".".join(path + [net])

    found = []
    for words in elements:
        name = words[0]
        if name.startswith("m"):
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 5:
                raise BenchError(f"MOS line too short: {' '.join(words)!r}")
            drain, gate, source = plain[:3]
            found.append((".".join(path[1:] + [name]), plain[4],
                          {"drain": node(drain), "gate": node(gate), "source": node(source)}))
        elif name.startswith("x"):
            nodes, model = instance_parts(words)
            if MOS_MODEL.match(model):
                if len(nodes) < 4:
                    raise BenchError(f"MOS instance with {len(nodes)} nodes: {' '.join(words)!r}")
                drain, gate, source = nodes[:3]
                found.append((".".join(path[1:] + [name]), model,
                              {"drain": node(drain), "gate": node(gate), "source": node(source)}))
            elif model in subcircuits:
                found += mos_devices(subcircuits, model, path + [name], [node(net) for net in nodes])
    return found


def watched_devices(netlist_text, top_text, netlist_base=None):
    """{prefix: devices} of each watched block inside the whole circuit."""
    subcircuits = read_subcircuits(netlist_text, netlist_base)
    for name, value in read_subcircuits(top_text).items():
        subcircuits.setdefault(name, value)
    if "sumcolp" not in subcircuits:
        raise BenchError("the top netlist has no subcircuit sumcolp")
    top_ports, top_elements = subcircuits["sumcolp"]
    if len(top_ports) != len(DUT_PORTS):
        raise BenchError(f"sumcolp has {len(top_ports)} ports, the bench wires {len(DUT_PORTS)}")
    outside = dict(zip(top_ports, DUT_PORTS))

    def top_node(net):
        if net in ("0", "gnd"):
            return "0"
        return outside.get(net) or f"xdut.{net}"

    found = {}
    for words in top_elements:
        if not words[0].startswith("x"):
            continue
        nodes, model = instance_parts(words)
        if model in WATCHED:
            prefix = WATCHED[model]
            if prefix in found:
                raise BenchError(f"sumcolp holds more than one {model}")
            found[prefix] = mos_devices(subcircuits, model, ["xdut", words[0]],
                                        [top_node(net) for net in nodes])
    for model, prefix in WATCHED.items():
        if not found.get(prefix):
            raise BenchError(f"no MOS device found in {model} inside sumcolp")
    return found


def probe(node):
    """The save name of a node; a bracket needs quotes, or ngspice reads it as an index."""
    return f'"{node}"' if re.search(r"[\[\]]", node) else f"v({node})"


def probed_nodes(devices):
    nodes = {node for group in devices.values() for _, _, terminals in group
             for node in terminals.values() if node != "0"}
    return sorted(nodes)


def raw_key(name):
    """A raw file's vector name, reduced to the node: v(xdut.vg) and "xdut.vg" give xdut.vg."""
    name = name.strip()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.strip("\"'")


# LOOP TRANSIENT

def loop_deck(setting, sigma, nodes, step, stop=STOP):
    vdd = setting["vdd"]
    logic = logic_model("sumcolp_cal_logic", ROOT / "build" / "rtl" / "sumcolp_cal.vvp",
                        setting["dir"])
    vectors = ["v(outp)", "v(outn)", "v(en_in)", "v(done)", "v(fail)"]
    vectors += [f"v(code{bit})" for bit in range(5)] + ["i(vdd)", "v(xdut.vg)"]
    vectors += [probe(node) for node in nodes if node not in ("outp", "outn")]
    listed = " ".join(dict.fromkeys(vectors))
    done_level = 0.5 * vdd
    high = CLOCK_PERIOD / 2 - 0.225e-9
    return f"""* sumcolp loop, {setting['corner']}, edge {setting['edge']}
{includes(setting, merged=True)}
{logic}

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
{noise_sources(sigma, noise_seed(setting), stop)}

XDUT {' '.join(DUT_PORTS)} sumcolp

* XSPICE devices cut trtol to 1 by default, which multiplies the steps by about 7
.option {OPTIONS}
.tran {step} {stop} 0 {step}
.control
set num_threads=1
save {listed}

* The run stops one settled span after done, or at the longest search. A resume
* after the end would run the whole transient again. The stop can land a few ps
* before the point that crossed, so the span gets 1 ns more.
stop when v(done) > {done_level}
run
let t_now = time[length(time) - 1]
let t_resume = t_now + {SETTLED_SPAN + 1e-9}
if t_now < {stop * (1 - 1e-6):.9g}
  delete all
  if t_resume < {stop:.9g}
    stop when time > $&t_resume
  end
  resume
end
rusage all
set filetype=binary
write {setting['dir'] / 'loop.raw'} {listed}
quit
.endc
.end
"""


def run_loop(setting, sigma, nodes, notes):
    """The loop's log, and the step that it ran at."""
    deck = setting["dir"] / "loop.sp"
    deck.write_text(loop_deck(setting, sigma, nodes, STEP))
    try:
        return run_ngspice(deck, setting["dir"] / "loop.log"), STEP
    except BenchError as error:
        if "timestep too small" not in str(error).lower():
            raise
        notes.append(f"loop transient stalled at a {STEP * 1e12:g} ps step ({error}), "
                     f"run again at {RETRY_STEP * 1e12:g} ps")
    deck.write_text(loop_deck(setting, sigma, nodes, RETRY_STEP))
    return run_ngspice(deck, setting["dir"] / "loop.log"), RETRY_STEP


def digital(wave, name, vdd, at):
    time = wave["time"]
    value = wave[f"v({name})"]
    return int(float(value[min(int(at), time.size - 1)]) > 0.5 * vdd)


def measure_loop(setting, wave, devices):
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
    if t_done is not None and start < t_done:
        raise measure.MeasureError(f"the run ends {(time[-1] - t_done) * 1e9:.1f} ns after done, "
                                   f"short of the {SETTLED_SPAN * 1e9:.0f} ns settled span")
    figures = {
        "t_done_us": done_delay * 1e6,
        "done": done,
        "fail": fail,
        "code": code,
        "amp_v": measure.peak_amplitude(time, tank, start=start),
        "idd_ma": measure.time_average(time, supply, start=start) * 1e3,
    }
    # a tank that only carries the seeded noise has no frequency to report
    if figures["amp_v"] >= MIN_AMPLITUDE:
        found, read = measure.trapezoidal_frequency(time, tank, start=start)
        figures["f_ghz"] = found * 1e-9
        figures["f_read_ghz"] = read * 1e-9

    # device voltages from enable to done
    stop = t_done if t_done is not None else time[-1]
    nodes = {raw_key(name): value for name, value in wave.items()}
    lines = []
    for prefix, group in devices.items():
        worst = measure.largest_differences(time, nodes, group, TERMINAL_PAIRS, t_en, stop)
        for pair, (volts, name, first, second, when) in worst.items():
            figures[f"{prefix}_{pair}_max_v"] = volts
            lines.append(f"{prefix} worst {pair}: {volts:.3f} V on {name} "
                         f"({first} to {second}) at {when * 1e9:.2f} ns")
    return figures, lines


TRACE_STEP = 1e-9


def write_trace(path, wave, vdd):
    """The search on a 1 ns grid: cycle amplitude, gate bias and code, for plots."""
    time = wave["time"]
    centres, amplitudes = measure.cycle_amplitudes(time, wave["v(outp)"] - wave["v(outn)"])
    grid = np.arange(0.0, time[-1], TRACE_STEP)
    code = sum((np.interp(grid, time, wave[f"v(code{bit})"]) > 0.5 * vdd).astype(int) << bit
               for bit in range(5))
    table = np.column_stack([grid * 1e9, np.interp(grid, centres, amplitudes),
                             np.interp(grid, time, wave["v(xdut.vg)"]), code])
    np.savetxt(path, table, fmt=["%.1f", "%.5f", "%.5f", "%d"], delimiter=",",
               header="time_ns,amp_v,vg_v,code", comments="")


# SMALL-SIGNAL RUNS AT A FIXED CODE

def code_sources(code, vdd):
    return "\n".join(f"Vcode{bit} code{bit} 0 {vdd if code >> bit & 1 else 0.0}" for bit in range(5))


def small_signal_deck(setting, code, f_center, name, header=None, bias=False):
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

* The center tap and the core's own vdd pin have their own sources, which split the
* stack current from the replica and bias branches.
Vctap vdd ctap 0
Vcore vdd vdd_core 0
Vdone done 0 {vdd}
XCORE outp outn vg en done vdd_core 0 colpitts_core
XBANK outp outn vtune band0 band1 band2 band3 vdd 0 tank_bank
XIND outp outn ctap sumcolp_inductor
XDAC code0 code1 code2 code3 code4 vg vdd 0 bias_dac
XDET outp outn vb vref det_rst det ref vdd 0 peak_detector
Itest outn outp dc 0 ac 1
{bias_node_lines() if bias else ""}
.control
set num_threads=1
ac lin 601 {low} {high}
set filetype=binary
write {setting['dir'] / (name + '_ac.raw')} v(outp) v(outn)
alter ven dc = {vdd}
op
let tail = i(vctap)
let bias = i(vcore)
echo small_tail = $&tail
echo small_bias = $&bias
{bias_node_levels() if bias else ""}
noise v(outp,outn) itest lin 3 {f_center - OFFSET} {f_center + OFFSET}
setplot noise1
write {setting['dir'] / (name + '_noise.raw')} inoise_spectrum
{bias_node_control() if bias else ""}
quit
.endc
.end
"""


def small_signal(setting, code, f_center, name, header=None, bias=False):
    deck = setting["dir"] / f"{name}.sp"
    deck.write_text(small_signal_deck(setting, code, f_center, name, header, bias))
    log = run_ngspice(deck, setting["dir"] / f"{name}.log")
    currents = echoed(log, "small_", ("tail", "bias"), deck.name)
    ac = measure.read_raw(setting["dir"] / f"{name}_ac.raw")
    noise = measure.read_raw(setting["dir"] / f"{name}_noise.raw")
    f_tank, rp, q_loaded = measure.tank_resonance(
        ac["frequency"].real, ac["v(outp)"] - ac["v(outn)"])
    density = float(abs(noise["inoise_spectrum"][1])) ** 2
    found = {"f_tank": f_tank, "rp": rp, "q_loaded": q_loaded, "density": density,
             "tail": currents["tail"], "bias": currents["bias"]}
    if bias:
        found["nodes"] = bias_node_readings(log, deck.name)
    return found


# FM NOISE OF THE BIAS NODES
# Noise at 1 MHz on a node that sets the tail current or the varactor's capacitance
# modulates the frequency, which a .noise run at the bias point cannot see. Each node's
# term is its .noise density at the offset times its pushing, the partial derivative of
# the frequency against that node. Short transients at the found code measure the pushing:
# one as it is and one for each node with a small DC current into it (vtune's source is
# moved instead), present from the operating point on, so no filter has to settle. A
# linear fit to every node's mean in each run gives the partial derivatives, which keeps
# the move that a vg step makes on nb out of vg's own term.
# The tail term reads the tail current itself, the center tap's current through Vctap, so
# that XM5's own channel noise counts with its filtered gate's. Its test current goes into
# the mirror diode nb, which moves the gate nbf equally at DC. The vg term reads the
# Colpitts gates vgc, with its test current into vg behind a 6 to 23 MOhm filter.
# Each varactor slice's term reads the mean of its two gates, with equal test currents
# into both gates, so that the move stays on that slice: a current into the gate bias
# string would move all three slices and the replica together. The gates sit behind 1, 3
# and 4 MOhm, so their test current is 10 nA, a move of 10 to 40 mV; 1 uA would move
# them by 1 to 4 V, far from a small step. Slice 3's p-well vwell sits behind 2 MOhm.
# name: (probes averaged, nodes that each take the test current, move asked for, unit,
#        test current)
BIAS_NODES = {
    "tail": (("i(vctap)",), ("xcore.nb",), 100e-6, "A", 1e-6),
    "vg": (("v(xcore.vgc)",), ("vg",), 10e-3, "V", 1e-6),
    "pair": (("v(xcore.g3)", "v(xcore.g4)"), ("xcore.vbx",), 20e-3, "V", 1e-6),
    "varactor1": (("v(xbank.g1p)", "v(xbank.g1n)"), ("xbank.g1p", "xbank.g1n"), 20e-3, "V", 10e-9),
    "varactor2": (("v(xbank.g2p)", "v(xbank.g2n)"), ("xbank.g2p", "xbank.g2n"), 20e-3, "V", 10e-9),
    "varactor3": (("v(xbank.g3p)", "v(xbank.g3n)"), ("xbank.g3p", "xbank.g3n"), 20e-3, "V", 10e-9),
    "pwell": (("v(xbank.vwell)",), ("xbank.vwell",), 20e-3, "V", 10e-9),
    "vtune": (("v(vtune)",), (), 20e-3, "V", 0.0),
}
# figure names and scales of a density and a pushing, by unit
NOISE_FIGURE = {"V": ("vn_{}_nv", 1e9), "A": ("in_{}_pa", 1e12)}
PUSH_FIGURE = {"V": ("push_{}_mhz_per_v", 1e-6), "A": ("push_{}_mhz_per_ma", 1e-9)}
PUSH_STOP = 130e-9
PUSH_WINDOW = 40e-9
PUSH_KICK = "pulse(0 3m 0.2n 0.1n 0.1n 0.3n 1)"


def bias_node_lines():
    """A mean node and a test current source, idle at 0 A, for each bias node."""
    lines = ["* bias nodes, their means and test currents"]
    for name, (probes, injected, _, _, _) in BIAS_NODES.items():
        mean = " + ".join(probes)
        lines.append(f"Bmean_{name} mean_{name} 0 V = ({mean}) / {len(probes)}")
        for index, node in enumerate(injected):
            lines.append(f"Itest_{name}_{index} 0 {node} dc 0")
    return "\n".join(lines)


def test_current_lines(name, current):
    """alter lines that set every test current of one node."""
    return [f"alter itest_{name}_{index} dc = {current:.6g}"
            for index in range(len(BIAS_NODES[name][1]))]


def bias_node_levels():
    """Each node's voltage at the operating point."""
    lines = []
    for name in BIAS_NODES:
        lines += [f"let at = v(mean_{name})", f"echo small_at_{name} = $&at"]
    return "\n".join(lines)


def bias_node_control():
    """Each node's move under its test current, and its noise at the offset."""
    lines = []
    for name, (_, injected, _, _, current) in BIAS_NODES.items():
        if injected:
            lines += test_current_lines(name, current)
            lines += ["op", f"let moved = v(mean_{name})", f"echo small_moved_{name} = $&moved"]
            lines += test_current_lines(name, 0.0)
    for name in BIAS_NODES:
        # the spectrum is the plot before the integrated noise that the run leaves current
        lines += [f"noise v(mean_{name}) itest lin 3 {0.99 * OFFSET} {1.01 * OFFSET}",
                  "setplot previous",
                  "let density = onoise_spectrum[1]", "let point = frequency[1]",
                  f"echo small_vn_{name} = $&density", f"echo small_fn_{name} = $&point"]
    return "\n".join(lines)


def bias_node_readings(log, deck_name):
    """{name: {"at", "gain", "vn"}}: each bias node's level, its move per ampere of test
    current, and its noise density at the offset, in the node's unit."""
    names = [f"{kind}_{name}" for name in BIAS_NODES for kind in ("at", "vn", "fn")]
    names += [f"moved_{name}" for name, (_, injected, _, _, _) in BIAS_NODES.items() if injected]
    values = echoed(log, "small_", names, deck_name)
    readings = {}
    for name, (_, injected, _, _, current) in BIAS_NODES.items():
        if abs(values[f"fn_{name}"] - OFFSET) > 0.01 * OFFSET:
            raise BenchError(f"{deck_name}: noise of {name} read at {values[f'fn_{name}']:g} Hz")
        reading = {"at": values[f"at_{name}"], "vn": values[f"vn_{name}"]}
        if injected:
            reading["gain"] = (values[f"moved_{name}"] - values[f"at_{name}"]) / current
            if not reading["gain"] > 0:
                raise BenchError(f"{deck_name}: {name} moved {reading['gain'] * current:g} "
                                 "under its test current")
        readings[name] = reading
    return readings


def push_currents(readings):
    """Test current of each injected node for its asked move."""
    return {name: move / readings[name]["gain"]
            for name, (_, injected, move, _, _) in BIAS_NODES.items() if injected}


def push_deck(setting, code, currents):
    vdd = setting["vdd"]
    vtune = 1.5 if setting["edge"] else 0.3
    listed = " ".join(["v(outp)", "v(outn)"] + [f"v(mean_{name})" for name in BIAS_NODES])
    runs = []
    for index, name in enumerate([None, *BIAS_NODES]):
        if name is None:
            setup, undo = [], []
        elif name in currents:
            setup = test_current_lines(name, currents[name])
            undo = test_current_lines(name, 0.0)
        else:
            setup = [f"alter vtune dc = {vtune + BIAS_NODES[name][2]:.6g}"]
            undo = [f"alter vtune dc = {vtune}"]
        runs += setup + [f"tran {STEP} {PUSH_STOP} 0 {STEP}",
                         f"write {setting['dir'] / f'push_{index}.raw'} {listed}"] + undo
    runs = "\n".join(runs)
    return f"""* sumcolp pushing of the bias nodes at code {code}
{includes(setting, merged=True)}
Vdd vdd 0 {vdd}
{tank_sources(setting)}
{code_sources(code, vdd)}
Ven en 0 {vdd}
Vrst det_rst 0 {vdd}
Vdone done 0 {vdd}
Vctap vdd ctap 0
XCORE outp outn vg en done vdd 0 colpitts_core
XBANK outp outn vtune band0 band1 band2 band3 vdd 0 tank_bank
XIND outp outn ctap sumcolp_inductor
XDAC code0 code1 code2 code3 code4 vg vdd 0 bias_dac
XDET outp outn vb vref det_rst det ref vdd 0 peak_detector

* A short differential pulse starts the core, so each run settles in its own length.
Ikick outp outn {PUSH_KICK}
{bias_node_lines()}
.option {OPTIONS}
.control
set num_threads=1
set filetype=binary
save {listed}
{runs}
quit
.endc
.end
"""


def push_run(path):
    """(frequency, {name: mean voltage}) over the last window of one pushing run."""
    wave = measure.read_raw(path)
    time = wave["time"]
    tank = wave["v(outp)"] - wave["v(outn)"]
    start = time[-1] - PUSH_WINDOW
    try:
        amplitude = measure.peak_amplitude(time, tank, start=start)
    except measure.MeasureError:
        amplitude = 0.0
    if amplitude < MIN_AMPLITUDE:
        raise BenchError(f"{path.name}: no oscillation ({amplitude:.3g} V) in the pushing run")
    found, _ = measure.trapezoidal_frequency(time, tank, start=start)
    means = {name: measure.time_average(time, wave[f"v(mean_{name})"], start=start)
             for name in BIAS_NODES}
    return found, means


def bias_noise(setting, code, readings, leeson):
    """FM terms of the bias nodes and the total with Leeson's figure, with notes."""
    deck = setting["dir"] / "push.sp"
    deck.write_text(push_deck(setting, code, push_currents(readings)))
    run_ngspice(deck, setting["dir"] / "push.log")
    frequencies, voltages = [], []
    for index in range(len(BIAS_NODES) + 1):
        path = setting["dir"] / f"push_{index}.raw"
        found, means = push_run(path)
        path.unlink()
        frequencies.append(found)
        voltages.append([means[name] for name in BIAS_NODES])
    pushing = measure.pushing_coefficients(frequencies, voltages)
    figures, notes, terms = {}, [], []
    for (name, reading), coefficient, moved in zip(
            readings.items(), pushing, (row[index] - voltages[0][index]
                                        for index, row in enumerate(voltages[1:]))):
        unit = BIAS_NODES[name][3]
        noise_name, noise_scale = NOISE_FIGURE[unit]
        push_name, push_scale = PUSH_FIGURE[unit]
        term = measure.fm_phase_noise(coefficient, reading["vn"], OFFSET)
        terms.append(term)
        figures.update({noise_name.format(name): reading["vn"] * noise_scale,
                        push_name.format(name): coefficient * push_scale,
                        f"fm_{name}_dbc": term})
        small = "pA" if unit == "A" else "nV"
        large = "mA" if unit == "A" else "V"
        notes.append(f"bias node {name}: {reading['vn'] * noise_scale:.3g} {small}/rtHz at 1 MHz, "
                     f"{coefficient * push_scale:+.4g} MHz/{large} from a "
                     f"{moved * 1e3:+.3g} m{unit} move, {term:.1f} dBc/Hz")
    figures["pn1m_total_dbc"] = measure.total_phase_noise(leeson, terms)
    figures["push_cpu_s"] = CPU_SECONDS["push"]
    return figures, notes


# IDLE CURRENT

IDLE_STOP = 30e-9
IDLE_SPAN = 10e-9


def idle_deck(setting):
    vdd = setting["vdd"]
    return f"""* sumcolp idle current, en low at the reset code 15
{includes(setting, merged=True)}
Vdd vdd 0 {vdd}
{tank_sources(setting)}
{code_sources(15, vdd)}
Ven en 0 0
Vrst det_rst 0 {vdd}
Vstrobe strobe 0 0
Vdone done 0 0
XCORE outp outn vg en done vdd 0 colpitts_core
XBANK outp outn vtune band0 band1 band2 band3 vdd 0 tank_bank
XIND outp outn vdd sumcolp_inductor
XDAC code0 code1 code2 code3 code4 vg vdd 0 bias_dac
XDET outp outn vb vref det_rst det ref vdd 0 peak_detector
XCMP det ref strobe cmp vdd 0 strongarm
.tran 0.1n {IDLE_STOP}
.control
set num_threads=1
save i(vdd) v(vg)
run
meas tran idd_avg avg i(vdd) from={IDLE_STOP - IDLE_SPAN} to={IDLE_STOP}
meas tran vg_start find v(vg) at={IDLE_STOP - IDLE_SPAN}
meas tran vg_end find v(vg) at={IDLE_STOP}
echo idle_idd = $&idd_avg
echo idle_vg_start = $&vg_start
echo idle_vg_end = $&vg_end
quit
.endc
.end
"""


def idle_current(setting):
    deck = setting["dir"] / "idle.sp"
    deck.write_text(idle_deck(setting))
    log = run_ngspice(deck, setting["dir"] / "idle.log")
    values = echoed(log, "idle_", ("idd", "vg_start", "vg_end"), deck.name)
    # vg must already sit at the reset code when the average is taken
    if abs(values["vg_end"] - values["vg_start"]) > 1e-3:
        raise BenchError(f"vg still moves by {values['vg_end'] - values['vg_start']:.4f} V "
                         "in the idle current window")
    return -values["idd"]


# SLOW-CORNER CODE FOR THE CURRENT SAVING
# The DAC starts settled at the trial's code from the operating point, and the core must
# start within 100 ns of en by the start-up row, so a trial is shorter than the logic's.

TRIAL_EN = 2e-9
TRIAL_RELEASE = 100e-9
TRIAL_STROBE = TRIAL_RELEASE + 2 * CLOCK_PERIOD
TRIAL_READ = TRIAL_STROBE + 15.5e-9
TRIAL_CURRENT_SPAN = 40e-9


def slow_header(setting):
    """The typical header moved to the slow corner, ss_cold: the slow transistor section at
    1.62 V and -20 C, with resistors and capacitors high."""
    text = Path(setting["header"]).read_text()
    swaps = [("parameters_fet_tt.spice", "parameters_fet_ss.spice"),
             ("parameters_res_nom.spice", "parameters_res_high.spice"),
             ("parameters_cap_nom.spice", "parameters_cap_high.spice"),
             ("corners/tt.spice", "corners/ss.spice"),
             ("corners/tt/specialized_cells.spice", "corners/ss/specialized_cells.spice"),
             ("rescap/res_typical__cap_typical.spice", "rescap/res_high__cap_high.spice"),
             ("rescap/res_typical__cap_typical__lin.spice", "rescap/res_high__cap_high__lin.spice"),
             (".temp 27", ".temp -20"),
             (".param vdd=1.8", ".param vdd=1.62")]
    for old, new in swaps:
        if text.count(old) != 1:
            raise BenchError(f"header has {text.count(old)} lines with {old!r}, expected one")
        text = text.replace(old, new)
    path = setting["dir"] / "slow_header.spice"
    path.write_text(text)
    return path


def trial_deck(setting, header, vdd, code, sigma, read):
    """A trial at a fixed code. Without read it stops at the detector release, since only
    its current is wanted."""
    stop = TRIAL_READ + 2e-9 if read else TRIAL_RELEASE
    measures = [f"meas tran idd_avg avg i(vdd) from={TRIAL_RELEASE - TRIAL_CURRENT_SPAN} to={TRIAL_RELEASE}",
                f"meas tran swing_high max swing from={TRIAL_RELEASE - TRIAL_CURRENT_SPAN} to={TRIAL_RELEASE}",
                f"meas tran swing_low min swing from={TRIAL_RELEASE - TRIAL_CURRENT_SPAN} to={TRIAL_RELEASE}",
                "let amp = (swing_high - swing_low) / 2",
                "echo trial_idd = $&idd_avg",
                "echo trial_amp = $&amp"]
    if read:
        measures += [f"meas tran cmp_read find v(cmp) at={TRIAL_READ}", "echo trial_cmp = $&cmp_read"]
    measured = "\n".join(measures)
    return f"""* sumcolp block-level trial at code {code}
{includes(setting, header, merged=True)}
Vdd vdd 0 {vdd}
{tank_sources(setting)}
{code_sources(code, vdd)}
Ven en 0 pwl(0 0 {TRIAL_EN} 0 {TRIAL_EN + 0.1e-9} {vdd})
Vrst det_rst 0 pwl(0 {vdd} {TRIAL_RELEASE} {vdd} {TRIAL_RELEASE + 0.1e-9} 0)
Vstrobe strobe 0 pwl(0 0 {TRIAL_STROBE} 0 {TRIAL_STROBE + 0.1e-9} {vdd})
{noise_sources(sigma, noise_seed(setting), stop)}
Vdone done 0 0
XCORE outp outn vg en done vdd 0 colpitts_core
XBANK outp outn vtune band0 band1 band2 band3 vdd 0 tank_bank
XIND outp outn vdd sumcolp_inductor
XDAC code0 code1 code2 code3 code4 vg vdd 0 bias_dac
XDET outp outn vb vref det_rst det ref vdd 0 peak_detector
XCMP det ref strobe cmp vdd 0 strongarm
.option {OPTIONS}
.tran {STEP} {stop} 0 {STEP}
.control
set num_threads=1
save time v(cmp) v(outp) v(outn) i(vdd)
run
rusage all
let swing = v(outp) - v(outn)
{measured}
quit
.endc
.end
"""


def trial(setting, header, vdd, code, sigma, name, read=True):
    """(passed or None, supply current, swing before the release)."""
    deck = setting["dir"] / f"{name}.sp"
    deck.write_text(trial_deck(setting, header, vdd, code, sigma, read))
    log = run_ngspice(deck, setting["dir"] / f"{name}.log")
    values = echoed(log, "trial_", ("cmp", "idd", "amp") if read else ("idd", "amp"), deck.name)
    passed = values["cmp"] > 0.5 * vdd if read else None
    return passed, -values["idd"], values["amp"]


def slow_code(setting, sigma):
    """The same search as the logic's, run trial by trial under the slow transistors."""
    header = slow_header(setting)
    acc = 0
    lines = []
    for weight in (16, 8, 4, 2, 1):
        code = acc + weight - 1
        passed, _, amp = trial(setting, header, 1.62, code, sigma, f"slow_{code}")
        lines.append(f"slow trial at code {code}: {'pass' if passed else 'fail'}, "
                     f"{amp:.3f} V before the release")
        if not passed:
            acc += weight
    # a sixth trial at code 31 only sets fail, so it is not run
    return acc, lines


# MAIN

def search(setting):
    """The whole circuit's search on transistors: (figures, notes, sizing run, noise sigma)."""
    setting["dir"].mkdir(parents=True, exist_ok=True)
    f_guess = 2.75e9 if setting["edge"] else 2.2e9
    notes = []

    # noise current across the tank, sized from the tank's own noise at code 15
    sized = small_signal(setting, 15, f_guess, "noise_size")
    sigma = noise_sigma(sized["density"], sized["f_tank"])

    netlist = Path(setting["netlist"])
    merged, before, after = merge_parallel(netlist.read_text())
    setting["merged"] = setting["dir"] / "merged.spice"
    setting["merged"].write_text(merged)
    notes.append(f"transient decks include {setting['merged'].name}: {before} MOS instances "
                 f"as {after}, parallel fingers joined")
    devices = watched_devices(netlist.read_text(), (ROOT / "spice" / "sumcolp.spice").read_text(),
                              netlist.parent)
    log, step = run_loop(setting, sigma, probed_nodes(devices), notes)
    cost = usage(log)
    wave = measure.read_raw(setting["dir"] / "loop.raw")
    figures, lines = measure_loop(setting, wave, devices)
    notes += lines
    write_trace(setting["dir"] / "trace.csv", wave, setting["vdd"])
    del wave
    (setting["dir"] / "loop.raw").unlink()
    figures["loop_step_ps"] = step * 1e12
    figures["loop_points"] = cost.get("points", float("nan"))
    figures["loop_iterations"] = cost.get("iterations", float("nan"))
    figures["loop_cpu_s"] = CPU_SECONDS["loop"]
    figures["noise_sigma_ua"] = sigma * 1e6
    return figures, notes, sized, sigma


def main():
    setting = environment()
    figures, notes, sized, sigma = search(setting)

    # tank, noise and stack current at the calibrated code
    f_center = figures["f_ghz"] * 1e9 if "f_ghz" in figures else sized["f_tank"]
    nominal = not setting["seed"]
    found = small_signal(setting, figures["code"], f_center, "leeson", bias=nominal)
    figures.update({"tail_ma": found["tail"] * 1e3, "bias_ua": found["bias"] * 1e6})
    if found["bias"] > 0:
        figures["tail_ratio"] = found["tail"] / found["bias"]
    else:
        notes.append(f"core vdd pin draws {found['bias']:.3g} A, so tail_ratio is not printed")
    if "f_ghz" in figures:
        pn, factor = measure.leeson_phase_noise(
            figures["f_ghz"] * 1e9, OFFSET, figures["amp_v"], found["rp"], found["q_loaded"],
            found["density"], setting["temp"])
        figures.update({"tank_f_ghz": found["f_tank"] * 1e-9, "rp_ohm": found["rp"],
                        "ql": found["q_loaded"], "noise_factor": factor, "pn1m_dbc": pn})
        # the pushing runs are left out of the mismatch samples
        if nominal:
            terms, lines = bias_noise(setting, figures["code"], found["nodes"], pn)
            figures.update(terms)
            notes += lines
    else:
        notes.append(f"no oscillation at code {figures['code']} ({figures['amp_v']:.3g} V): "
                     "f_ghz and pn1m_dbc not measured")

    figures["idd_off_ua"] = idle_current(setting) * 1e6

    for line in notes:
        print(line, file=sys.stderr, flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)

    # current saving, at the typical corner and not in mismatch samples
    if setting["corner"] == "tt" and not setting["seed"]:
        before = sum(CPU_SECONDS.values())
        code_slow, lines = slow_code(setting, sigma)
        _, idd_slow, _ = trial(setting, None, setting["vdd"], code_slow, sigma,
                               "typical_at_slow_code", read=False)
        if code_slow == figures["code"]:
            idd_cal = idd_slow
        else:
            _, idd_cal, _ = trial(setting, None, setting["vdd"], figures["code"], sigma,
                                  "typical_at_code", read=False)
        for line in lines:
            print(line, file=sys.stderr, flush=True)
        saving = {"slow_code": code_slow, "idd_slow_code_ma": idd_slow * 1e3,
                  "idd_block_ma": idd_cal * 1e3, "saving_pct": 100 * (1 - idd_cal / idd_slow),
                  "saving_cpu_s": sum(CPU_SECONDS.values()) - before}
        for name, value in saving.items():
            print(f"{name} = {value:.6g}", flush=True)
    print(f"bench_cpu_s = {sum(CPU_SECONDS.values()):.6g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
