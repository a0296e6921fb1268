"""Full frequency map at every corner through the model_freq bench, with its tuning gains, as
markdown tables."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_freq  # noqa: E402
from sumcolp import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
FIGURE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)\s*$")


class MapError(RuntimeError):
    pass


def read_map(path):
    """{(band, K): (GHz or None, V or None, miss)} from the bench's map.csv."""
    entries = {}
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MapError(f"{path} holds no entry")
    for row in rows:
        try:
            band = int(row["band"])
            k = model_freq.VTUNE.index(round(float(row["vtune_v"]), 3))
            frequency = float(row["f_ghz"]) if row["f_ghz"] else None
            amplitude = float(row["amp_v"]) if row["amp_v"] else None
        except (KeyError, TypeError, ValueError) as error:
            raise MapError(f"{path}: unreadable row {row} ({error})") from None
        if frequency is None and not row["miss"]:
            raise MapError(f"{path}: band {band} at {row['vtune_v']} V has neither figure nor miss")
        entries[(band, k)] = (frequency, amplitude, row["miss"])
    return entries


def read_figures(path):
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def run_corner(config, corner, out):
    # The full map holds the gain run's points too, so gain=0 keeps signoff from running the
    # whole map a second time for the gain row's own setting.
    command = ["signoff", "sim", config, "model_freq", "--corner", corner, "--at", "full=1",
               "--at", "gain=0", "--out", str(out)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)
    found = sorted(out.glob("spec/model_freq/*/map.csv"))
    if len(found) != 1:
        raise MapError(f"{corner}: expected one map.csv under {out}, found {len(found)}")
    figures = read_figures(found[0].with_name("command.log"))
    return read_map(found[0]), figures, result.returncode


def corner_table(corner, entries, figures):
    lines = [f"## {corner}", ""]
    header = "| band | code | " + " | ".join(f"{vtune:.1f} V" for vtune in model_freq.VTUNE) + " |"
    lines += [header, "|" + "---|" * (len(model_freq.VTUNE) + 2)]
    misses = []
    for band in range(model_freq.BANDS):
        cells = []
        for k in range(len(model_freq.VTUNE)):
            frequency, _, miss = entries.get((band, k), (None, None, "not run"))
            if frequency is None:
                cells.append("miss")
                misses.append(f"band {band} at {model_freq.VTUNE[k]:.1f} V: {miss}")
            else:
                cells.append(f"{frequency:.4f}")
        lines.append(f"| {band} | {model_freq.code_for_band(band)} | " + " | ".join(cells) + " |")
    lines.append("")
    amplitudes = [value[1] for value in entries.values() if value[1] is not None]
    if amplitudes:
        lines.append(f"Swing {min(amplitudes):.3f} to {max(amplitudes):.3f} V differential peak.")
    if "overlap_mhz" in figures:
        lines.append(f"Least overlap {figures['overlap_mhz']:.1f} MHz, band codes "
                     f"{figures['overlap_low_band']:.0f} to {figures['overlap_high_band']:.0f}.")
    else:
        lines.append("The bench printed no overlap at this corner.")
    if misses:
        lines += ["", "Misses:", ""] + [f"- {miss}" for miss in misses]
    lines.append("")
    frequencies = {entry: value[0] for entry, value in entries.items() if value[0] is not None}
    return lines + gain_table(frequencies) + datasheet_table(frequencies)


def gain_cell(value):
    return "miss" if value is None else f"{value:.1f}"


def band_steps(frequencies, band):
    """{(low K, high K): MHz/V or None} of the band's 0.2 V steps, None where an entry misses."""
    steps = {}
    for low, high in model_freq.GAIN_STEPS:
        try:
            steps[(low, high)] = model_freq.slope(frequencies, band, low, high)
        except measure.MeasureError:
            steps[(low, high)] = None
    return steps


def gain_table(frequencies):
    vtune = model_freq.VTUNE
    heads = [f"{vtune[low]:.1f} to {vtune[high]:.1f} V" for low, high in model_freq.GAIN_STEPS]
    lines = ["Tuning gain of each 0.2 V step (MHz/V):", "",
             "| band | " + " | ".join(heads) + " | ratio |",
             "|" + "---|" * (len(heads) + 2)]
    ratios, every, incomplete = {}, [], []
    for band in range(model_freq.BANDS):
        steps = band_steps(frequencies, band)
        cells = [gain_cell(value) for value in steps.values()]
        if None in steps.values():
            incomplete.append(str(band))
            cells.append("miss")
        else:
            ratios[band] = model_freq.gain_ratio(steps.values())
            every += list(steps.values())
            cells.append(f"{ratios[band]:.2f}")
        lines.append(f"| {band} | " + " | ".join(cells) + " |")
    lines.append("")
    if ratios:
        band, worst = model_freq.worst_ratio(ratios)
        lines.append(f"Worst ratio {worst:.2f} at band code {band}, gains {min(every):.1f} to "
                     f"{max(every):.1f} MHz/V over all bands and steps.")
    if incomplete:
        lines.append(f"No ratio for band codes {', '.join(incomplete)}, whose map misses an entry.")
    lines.append("")
    return lines


def datasheet_table(frequencies):
    vtune = model_freq.VTUNE
    lines = ["Tuning gain at three points (MHz/V, centred difference over 0.1 V either side):", "",
             "| band | " + " | ".join(f"{vtune[k]:.1f} V" for k in model_freq.DATASHEET_POINTS) + " |",
             "|" + "---|" * (len(model_freq.DATASHEET_POINTS) + 1)]
    for band in range(model_freq.BANDS):
        cells = []
        for k in model_freq.DATASHEET_POINTS:
            try:
                cells.append(gain_cell(model_freq.centred_gain(frequencies, band, k)))
            except measure.MeasureError:
                cells.append("miss")
        lines.append(f"| {band} | " + " | ".join(cells) + " |")
    lines.append("")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/sumcolp.toml")
    parser.add_argument("--output", default="doc/freq_map.md")
    parser.add_argument("--work", default="build/freq_map")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    options = parser.parse_args()

    lines = ["# Frequency map", "",
             "Generated by `make freq_map` (benches/freq_map.py) from the model_freq bench's full map.",
             "Frequencies are in GHz, from block transients of the extracted core and bank, with",
             "each band at the fixed bias code in the second column. The tuning gains under each",
             "map come from its own frequencies.", ""]
    failed, missed = [], []
    for corner in options.corner or CORNERS:
        entries, figures, code = run_corner(options.config, corner, ROOT / options.work / corner)
        # signoff sim exits 1 on a missed row too, which the tables show
        if code != 0 and {"overlap_mhz", "gain_ratio"} <= set(figures):
            missed.append(corner)
        elif code != 0:
            failed.append(corner)
        lines += corner_table(corner, entries, figures)
    output = ROOT / options.output
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines))
    print(f"wrote {output}", flush=True)
    if missed:
        print(f"model_freq ran, and a row missed at {', '.join(missed)}", file=sys.stderr, flush=True)
    if failed:
        print(f"model_freq failed at {', '.join(failed)}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MapError, OSError) as error:
        print(f"freq_map failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
