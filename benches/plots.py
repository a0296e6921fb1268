import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))

import loop  # noqa: E402
import model_freq  # noqa: E402
from loop import ROOT  # noqa: E402
from sumcolp import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
EDGES = [0, 1]
BANDS = 16
LIMITS = ROOT / "signoff" / "sumcolp.limits.toml"
BLE_BAND_GHZ = (2.400, 2.4835)
OFFSETS = np.logspace(4, 7, 61)

DEFAULT_TRACE = "build/signoff/sumcolp/spec/loop/tt_edge_1/trace.csv"
DEFAULT_VALUES = "build/signoff/sumcolp/spec/values.csv"

# FIGURE SIZE
# 8 x 5 in at 100 dpi gives 800 x 500 px. Antialiased lines give a full-colour PNG of about
# 100 kB, so the image is written with a palette of 128 colours.
SIZE = (8.0, 5.0)
DPI = 100
PALETTE = 128
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
EDGE_STYLES = {0: "-", 1: "--"}
EDGE_NAMES = {0: "edge 0 (band 0, 0.3 V)", 1: "edge 1 (band 15, 1.5 V)"}

FIGURE = re.compile(r"^([a-z]\w*) = (\S+)$")
NUMBER_HEADING = re.compile(r"^(\d+(?:\.\d+)?) V$")
RUN_FOLDER = re.compile(r"^([a-z]\w*?)_edge_(\d)$")


class PlotError(RuntimeError):
    pass


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not finite")
    return value


# READERS

def markdown_sections(path):
    """{heading: [tables, each a list of rows of cells]} for every '## heading' of a markdown file."""
    sections, current, table = {}, None, None
    for line in Path(path).read_text().splitlines():
        text = line.strip()
        if text.startswith("## "):
            current = text[3:].strip()
            sections[current] = []
            table = None
        elif current is not None and text.startswith("|"):
            if table is None:
                table = []
                sections[current].append(table)
            cells = [cell.strip() for cell in text.strip("|").split("|")]
            if not all(set(cell) <= set("-: ") for cell in cells):
                table.append(cells)
        else:
            table = None
    return sections


def table_rows(path, heading, tables):
    """Header and body of the first table of a section."""
    if not tables or not tables[0]:
        raise PlotError(f"{path}: section '{heading}' holds no table")
    header, body = tables[0][0], tables[0][1:]
    if not body:
        raise PlotError(f"{path}: section '{heading}' has a header and no rows")
    for index, cells in enumerate(body, start=1):
        if len(cells) != len(header):
            raise PlotError(f"{path}: '{heading}' row {index} has {len(cells)} cells, "
                            f"the header {len(header)}")
    return header, body


def read_freq_map(path, corners=CORNERS):
    """{corner: (vtune list in V, {band: (code, GHz array)})}, a 'miss' cell as nan.

    The columns may be any rising part of the model's vtune grid, so a map of fewer points
    still reads."""
    sections = markdown_sections(path)
    found = {}
    for corner in corners:
        if corner not in sections:
            raise PlotError(f"{path}: no '## {corner}' section")
        header, body = table_rows(path, corner, sections[corner])
        if header[:2] != ["band", "code"] or len(header) < 4:
            raise PlotError(f"{path}: '{corner}' header {header} is not band, code, vtune columns")
        vtune = []
        for heading in header[2:]:
            match = NUMBER_HEADING.match(heading)
            if not match:
                raise PlotError(f"{path}: '{corner}' column {heading!r} is not a vtune in V")
            vtune.append(float(match.group(1)))
        on_grid = all(round(value, 3) in model_freq.VTUNE for value in vtune)
        if not on_grid or vtune != sorted(set(vtune)):
            raise PlotError(f"{path}: '{corner}' columns {vtune} V are not a rising part of the "
                            f"model's vtune grid")
        bands = {}
        for cells in body:
            where = f"{path}: {corner} band {cells[0]}"
            band = int(number(cells[0], where))
            code = int(number(cells[1], where))
            frequencies = [math.nan if cell == "miss" else number(cell, where) for cell in cells[2:]]
            if band in bands:
                raise PlotError(f"{where} appears twice")
            bands[band] = (code, np.array(frequencies))
        found[corner] = (vtune, bands)
    return found


def read_trace(path):
    """{column: array} of the loop's trace.csv, in time order."""
    columns = ["time_ns", "amp_v", "vg_v", "code"]
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    trace = {name: np.array([number(row[name], f"{path}: row {index} {name}")
                             for index, row in enumerate(rows, start=2)])
             for name in columns}
    if np.any(np.diff(trace["time_ns"]) <= 0):
        raise PlotError(f"{path}: time_ns does not rise")
    return trace


def read_values(path):
    """{(row, corner, edge): value} from signoff's values.csv; edge is None where it has none."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in ("row", "where", "value") if name not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise PlotError(f"{path} holds no row")
    values = {}
    for index, row in enumerate(rows, start=2):
        words = (row["where"] or "").split()
        if not words:
            raise PlotError(f"{path}: line {index} names no corner")
        settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        edge = int(number(settings["edge"], f"{path}: line {index} edge")) if "edge" in settings else None
        if set(settings) - {"edge"}:
            continue
        values[(row["row"], words[0], edge)] = number(row["value"], f"{path}: line {index} value")
    return values


def read_printed(path):
    """{name: text} of the 'name = value' lines that a bench printed into its command.log."""
    if not Path(path).is_file():
        raise PlotError(f"{path} is missing")
    printed = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            printed[match.group(1)] = match.group(2)
    return printed


def printed_figures(path, names):
    printed = read_printed(path)
    missing = [name for name in names if name not in printed]
    if missing:
        raise PlotError(f"{path}: {', '.join(missing)} not printed")
    return {name: number(printed[name], f"{path}: {name}") for name in names}


def loop_runs(values_path, corners, names):
    """{(corner, edge): printed figures} from each loop run beside values.csv."""
    spec = Path(values_path).parent
    return {(corner, edge): printed_figures(spec / "loop" / f"{corner}_edge_{edge}" / "command.log", names)
            for corner in corners for edge in EDGES}


def read_amp_map(path, corners=CORNERS):
    """{edge: (code array, {corner: V array})} from the amplitude sweep's markdown tables."""
    sections = markdown_sections(path)
    found = {}
    for edge in EDGES:
        heading = f"edge {edge}"
        if heading not in sections:
            raise PlotError(f"{path}: no '## {heading}' section")
        header, body = table_rows(path, heading, sections[heading])
        missing = [name for name in ["code", *corners] if name not in header]
        if missing:
            raise PlotError(f"{path}: '{heading}' has no column {', '.join(missing)}")
        codes = np.array([int(number(cells[header.index("code")], f"{path}: {heading} code"))
                          for cells in body])
        if np.any(np.diff(codes) <= 0):
            raise PlotError(f"{path}: '{heading}' codes do not rise")
        amplitudes = {corner: np.array([number(cells[header.index(corner)],
                                               f"{path}: {heading} code {cells[header.index('code')]} {corner}")
                                        for cells in body])
                      for corner in corners}
        found[edge] = (codes, amplitudes)
    return found


def read_limits(path=LIMITS):
    """Corner temperatures and the limits that the plots mark, from the locked limits file."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    specs = {spec["name"]: spec for spec in config.get("spec", [])}
    temps = {corner["name"]: corner["temp"] for corner in config.get("corner", [])}
    try:
        return {
            "temp": temps,
            "band_low_max": specs["band_low"]["max"],
            "band_high_min": specs["band_high"]["min"],
            "amplitude": (specs["amplitude"]["min"], specs["amplitude"]["max"]),
            "phase_noise_max": specs["phase_noise"]["max"],
        }
    except KeyError as error:
        raise PlotError(f"{path}: no {error} among the rows the plots mark") from None


def run_label(path):
    """The signoff command that wrote a build/signoff/NAME folder, else the path itself."""
    parts = Path(path).resolve().parts
    for index in range(len(parts) - 2):
        if parts[index:index + 2] == ("build", "signoff"):
            name = parts[index + 2]
            if ".sim." in name:
                config, bench = name.split(".sim.", 1)
                return f"signoff sim signoff/{config}.toml {bench}"
            return f"signoff run signoff/{name}.toml"
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# PHASE NOISE

def leeson_curve(figures, temp_c, offsets=OFFSETS):
    """L(offset) in dBc/Hz from the loop's printed figures, as the loop itself calls Leeson."""
    kelvin = temp_c + 273.15
    density = figures["noise_factor"] * 4 * measure.BOLTZMANN * kelvin / figures["rp_ohm"]
    return np.array([measure.leeson_phase_noise(figures["f_ghz"] * 1e9, offset, figures["amp_v"],
                                                figures["rp_ohm"], figures["ql"], density, temp_c)[0]
                     for offset in offsets])


# PLOTS

def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, layout="constrained", **options)


def save(figure, path, caption):
    figure.get_layout_engine().set(h_pad=0.05)
    figure.supxlabel(caption, fontsize=7, color="0.35", x=0.99, ha="right")
    figure.canvas.draw()
    pixels = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    plt.close(figure)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    pixels.quantize(colors=PALETTE).save(path, optimize=True)
    return Path(path)


def plot_tuning(freq_map, limits, path, caption):
    figure, axes = new_figure(1, len(freq_map), sharey=True, squeeze=False)
    colours = plt.get_cmap("viridis")
    for axis, (corner, (vtune, bands)) in zip(axes[0], freq_map.items()):
        missing = sorted(set(range(BANDS)) - set(bands))
        if missing:
            raise PlotError(f"{corner}: no band {', '.join(map(str, missing))}")
        axis.axhspan(*BLE_BAND_GHZ, color="0.88", zorder=0)
        for band in range(BANDS):
            axis.plot(vtune, bands[band][1], color=colours(band / (BANDS - 1)), linewidth=1.1)
        axis.axhline(limits["band_low_max"], color="tab:red", linestyle="--", linewidth=0.9)
        axis.axhline(limits["band_high_min"], color="tab:red", linestyle=":", linewidth=0.9)
        axis.set_title(corner, fontsize=10)
        axis.set_xlabel("vtune (V)")
        axis.set_xlim(vtune[0], vtune[-1])
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("frequency (GHz)")
    handles = [
        plt.Rectangle((0, 0), 1, 1, color="0.88"),
        plt.Line2D([], [], color="tab:red", linestyle="--"),
        plt.Line2D([], [], color="tab:red", linestyle=":"),
    ]
    labels = [f"BLE {BLE_BAND_GHZ[0]:.3f} to {BLE_BAND_GHZ[1]:.4f} GHz",
              f"band 0 at most {limits['band_low_max']:.3f} GHz",
              f"band 15 at least {limits['band_high_min']:.4f} GHz"]
    figure.legend(handles, labels, loc="outside upper center", ncol=3, fontsize=8, frameon=False)
    steps = matplotlib.colors.ListedColormap([colours(band / (BANDS - 1)) for band in range(BANDS)])
    mappable = plt.cm.ScalarMappable(cmap=steps, norm=plt.Normalize(-0.5, BANDS - 0.5))
    bar = figure.colorbar(mappable, ax=axes[0].tolist(), ticks=[0, 5, 10, 15], pad=0.01, aspect=30)
    bar.set_label("band code")
    return save(figure, path, caption)


def plot_calibration(trace, done_ns, limits, path, caption):
    figure, (amplitude, bias, code) = new_figure(3, 1, sharex=True)
    time = trace["time_ns"]
    amplitude.axhspan(*limits["amplitude"], color="0.88", zorder=0,
                      label=f"window {limits['amplitude'][0]:.2f} to {limits['amplitude'][1]:.2f} V")
    amplitude.plot(time, trace["amp_v"], color="tab:blue", linewidth=1.0)
    amplitude.set_ylabel("amplitude (V)")
    amplitude.legend(loc="lower center", fontsize=8, frameon=False)
    bias.plot(time, trace["vg_v"], color="tab:orange", linewidth=1.0)
    bias.set_ylabel("vg (V)")
    code.step(time, trace["code"], where="post", color="tab:purple", linewidth=1.0)
    code.set_ylabel("code")
    code.set_ylim(-1, 32)
    code.set_yticks([0, 8, 16, 24, 31])
    code.set_xlabel("time (ns)")
    code.set_xlim(time[0], time[-1])
    for axis in (amplitude, bias, code):
        axis.axvline(done_ns, color="k", linestyle="--", linewidth=0.9)
        axis.grid(alpha=0.3)
    code.annotate(f"done, code {int(trace['code'][-1])}", (done_ns, 1), xycoords=("data", "axes fraction"),
                  xytext=(-4, -12), textcoords="offset points", ha="right", fontsize=8)
    return save(figure, path, caption)


def plot_phase_noise(curves, totals, limits, path, caption):
    """Leeson's curve of each run, and its total with the bias nodes' FM at 1 MHz as a dot."""
    figure, axis = new_figure()
    for (corner, edge), curve in curves.items():
        axis.semilogx(OFFSETS, curve, color=COLOURS.get(corner, "k"), linestyle=EDGE_STYLES[edge],
                      linewidth=1.1, label=f"{corner}, {EDGE_NAMES[edge]}")
        axis.plot([1e6], [totals[(corner, edge)]], marker="o", color=COLOURS.get(corner, "k"),
                  markersize=4, markerfacecolor="none", linestyle="none")
    axis.plot([], [], marker="o", color="k", markersize=4, markerfacecolor="none",
              linestyle="none", label="with the bias nodes' FM, at 1 MHz")
    limit = limits["phase_noise_max"]
    axis.plot([1e6], [limit], marker="v", color="k", markersize=8, linestyle="none",
              label=f"limit {limit:g} dBc/Hz at 1 MHz")
    axis.axvline(1e6, color="k", linestyle=":", linewidth=0.8)
    axis.set_xlim(OFFSETS[0], OFFSETS[-1])
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8, frameon=False)
    return save(figure, path, caption)


def plot_amplitude(amp_map, codes, limits, path, caption):
    figure, axes = new_figure(1, len(amp_map), sharey=True, squeeze=False)
    for axis, (edge, (code_axis, amplitudes)) in zip(axes[0], amp_map.items()):
        axis.axhspan(*limits["amplitude"], color="0.88", zorder=0)
        for corner, values in amplitudes.items():
            colour = COLOURS.get(corner, "k")
            axis.plot(code_axis, values, color=colour, marker=".", linewidth=1.0, label=corner)
            if (corner, edge) not in codes:
                raise PlotError(f"no calibrated code at {corner} edge {edge}")
            calibrated = codes[(corner, edge)]
            if not code_axis[0] <= calibrated <= code_axis[-1]:
                raise PlotError(f"calibrated code {calibrated:g} at {corner} edge {edge} lies outside "
                                f"the sweep ({code_axis[0]} to {code_axis[-1]})")
            axis.axvline(calibrated, color=colour, linestyle=":", linewidth=0.9)
            axis.plot([calibrated], [np.interp(calibrated, code_axis, values)], marker="o",
                      markersize=7, markerfacecolor="none", color=colour)
        axis.set_title(EDGE_NAMES[edge], fontsize=10)
        axis.set_xlabel("bias code")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("amplitude (V, differential peak)")
    axes[0][0].legend(fontsize=8, frameon=False, title="circle: calibrated code", title_fontsize=8)
    return save(figure, path, caption)


# MAIN

def make_tuning(options, limits):
    freq_map = read_freq_map(options.freq_map, options.corners)
    misses = sum(int(np.isnan(frequencies).sum()) for _, bands in freq_map.values()
                 for _, frequencies in bands.values())
    if misses:
        print(f"tuning: {misses} points of {run_label(options.freq_map)} are misses, drawn as gaps",
              file=sys.stderr, flush=True)
    caption = (f"make freq_map, model_freq bench on the extracted core and bank, "
               f"each band at its fixed bias code ({run_label(options.freq_map)})")
    return plot_tuning(freq_map, limits, Path(options.output) / "tuning.png", caption)


def done_time_ns(trace_path):
    """Done on the trace's time axis: the enable edge plus the delay that the run printed."""
    figures = printed_figures(Path(trace_path).with_name("command.log"), ["t_done_us"])
    return loop.EN_RISE * 1e9 + figures["t_done_us"] * 1e3


def make_calibration(options, limits):
    trace_path = Path(options.trace)
    match = RUN_FOLDER.match(trace_path.parent.name)
    if not match:
        raise PlotError(f"{trace_path}: folder name {trace_path.parent.name!r} is not CORNER_edge_N")
    done_ns = done_time_ns(trace_path)
    trace = read_trace(trace_path)
    if not trace["time_ns"][0] < done_ns < trace["time_ns"][-1]:
        raise PlotError(f"{trace_path}: done at {done_ns:.1f} ns lies outside the trace")
    code = printed_figures(trace_path.with_name("command.log"), ["code"])["code"]
    if trace["code"][-1] != code:
        raise PlotError(f"{trace_path}: the trace ends at code {trace['code'][-1]:.0f}, "
                        f"the run printed {code:.0f}")
    corner, edge = match.group(1), int(match.group(2))
    caption = f"{run_label(trace_path)}, {corner}, {EDGE_NAMES[edge]}"
    return plot_calibration(trace, done_ns, limits, Path(options.output) / "calibration.png", caption)


def make_phase_noise(options, limits):
    values = read_values(options.values)
    names = ["f_ghz", "amp_v", "rp_ohm", "ql", "noise_factor", "pn1m_dbc", "pn1m_total_dbc"]
    runs = loop_runs(options.values, options.corners, names)
    curves, totals = {}, {}
    for (corner, edge), figures in runs.items():
        if ("phase_noise", corner, edge) not in values:
            raise PlotError(f"{options.values}: no phase_noise row at {corner} edge {edge}")
        if corner not in limits["temp"]:
            raise PlotError(f"no temperature for corner {corner}")
        curve = leeson_curve(figures, limits["temp"][corner])
        at_1mhz = np.interp(6.0, np.log10(OFFSETS), curve)
        listed = values[("phase_noise", corner, edge)]
        if abs(at_1mhz - listed) > 0.05:
            raise PlotError(f"{corner} edge {edge}: the printed figures give {at_1mhz:.2f} dBc/Hz "
                            f"at 1 MHz, values.csv {listed:.2f}")
        curves[(corner, edge)] = curve
        # the total adds powers to Leeson's figure, so it can never lie below it
        if figures["pn1m_total_dbc"] < figures["pn1m_dbc"] - 0.01:
            raise PlotError(f"{corner} edge {edge}: total {figures['pn1m_total_dbc']:.2f} dBc/Hz "
                            f"below Leeson's {figures['pn1m_dbc']:.2f}")
        totals[(corner, edge)] = figures["pn1m_total_dbc"]
    caption = (f"{run_label(options.values)}, Leeson estimate from the loop's printed figures; "
               "dots add the bias nodes' FM at 1 MHz")
    return plot_phase_noise(curves, totals, limits, Path(options.output) / "phase_noise.png",
                            caption)


def make_amplitude(options, limits):
    amp_map = read_amp_map(options.amp_map, options.corners)
    codes = {key: figures["code"]
             for key, figures in loop_runs(options.values, options.corners, ["code"]).items()}
    caption = f"{run_label(options.amp_map)}; calibrated codes from {run_label(options.values)}"
    return plot_amplitude(amp_map, codes, limits, Path(options.output) / "amplitude.png", caption)


PLOTS = {"tuning": make_tuning, "calibration": make_calibration,
         "phase_noise": make_phase_noise, "amplitude": make_amplitude}


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=", ".join(PLOTS))
    parser.add_argument("--freq-map", default="doc/freq_map.md")
    parser.add_argument("--trace", default=DEFAULT_TRACE)
    parser.add_argument("--values", default=DEFAULT_VALUES)
    parser.add_argument("--amp-map", default="doc/amp_map.md")
    parser.add_argument("--corner", dest="corners", action="append", choices=CORNERS)
    parser.add_argument("--output", default="doc")
    options = parser.parse_args(arguments)
    options.corners = options.corners or CORNERS
    unknown = [name for name in options.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
    for name in ("freq_map", "trace", "values", "amp_map", "output"):
        setattr(options, name, ROOT / getattr(options, name))

    limits = read_limits()
    failed = []
    for name in options.plots or PLOTS:
        try:
            written = PLOTS[name](options, limits)
            print(f"wrote {written} ({written.stat().st_size / 1000:.0f} kB)", flush=True)
        except (PlotError, measure.MeasureError, OSError) as error:
            print(f"{name} plot failed: {error}", file=sys.stderr, flush=True)
            failed.append(name)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
