"""Frequency, amplitude, tank and phase-noise measurements on simulated waveforms."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23


class MeasureError(ValueError):
    """A waveform or table that cannot give the asked figure."""


# INPUT CHECKS

def _as_arrays(time, value, least=3):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise MeasureError("time and value must be equal one-dimensional arrays")
    if time.size < least:
        raise MeasureError(f"need at least {least} points, got {time.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, value


def _window(time, value, start, stop):
    keep = np.ones(time.size, dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    return time[keep], value[keep]


def _clipped(time, value, start, stop):
    """The waveform from start to stop exactly, with both edges interpolated."""
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise MeasureError("window edges must be finite")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the record "
                           f"{time[0]:g} to {time[-1]:g}")
    if stop <= start:
        raise MeasureError("the window must end after it starts")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges[0]], value[inside], [edges[1]])))


def _trapezoid(time, value):
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time)))


# ZERO CROSSINGS

def rising_crossings(time, value, level=0.0):
    """Times at which value rises through level, linearly interpolated."""
    time, value = _as_arrays(time, value)
    shifted = value - level
    below = shifted[:-1] < 0
    above = shifted[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -shifted[index] / (shifted[index + 1] - shifted[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, start=None, stop=None):
    """Mean frequency over whole cycles between the first and last rising crossings."""
    time, value = _as_arrays(time, value)
    time, value = _window(time, value, start, stop)
    edges = rising_crossings(time, value, level=float(np.mean(value)))
    if edges.size < 3:
        raise MeasureError("fewer than two whole cycles in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def trapezoidal_frequency(time, value, start=None, stop=None):
    """Frequency of a waveform from a trapezoidal-rule transient, and the frequency read.

    The rule turns each step h of an oscillation at w by 2 atan(w h / 2) in place of w h, so
    the waveform reads low by about (w h)^2 / 12 (7.6 MHz at 2.85 GHz and 10 ps). time must
    hold every step of the run. The steps between the first and last rising crossings are
    taken, and w is found where their summed turn equals the turn that was read."""
    time, value = _as_arrays(time, value)
    time, value = _window(time, value, start, stop)
    edges = rising_crossings(time, value, level=float(np.mean(value)))
    if edges.size < 3:
        raise MeasureError("fewer than two whole cycles in the window")
    read = (edges.size - 1) / (edges[-1] - edges[0])
    grid = np.concatenate(([edges[0]], time[(time > edges[0]) & (time < edges[-1])], [edges[-1]]))
    steps = np.diff(grid)
    steps = steps[steps > 0]
    turn = 2 * math.pi * read * float(np.sum(steps))

    def turned(omega):
        return float(np.sum(2 * np.arctan(0.5 * omega * steps)))

    if read * float(np.max(steps)) > 0.25:
        raise MeasureError("fewer than four steps a cycle")
    low = 2 * math.pi * read
    high = low
    while turned(high) < turn:
        high *= 1.01
        if high > 2 * low:
            raise MeasureError("no frequency matches the turn that was read")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if turned(middle) < turn:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high) / (2 * math.pi), read


# AMPLITUDE

def _peak(time, value, index):
    """Parabolic refinement of a sampled extreme at index."""
    if index == 0 or index == value.size - 1:
        return value[index]
    left, middle, right = value[index - 1], value[index], value[index + 1]
    curvature = left - 2 * middle + right
    if (middle - left) * (middle - right) <= 0 or curvature == 0:
        return middle
    offset = 0.5 * (left - right) / curvature
    return middle - 0.25 * (left - right) * offset


def cycle_amplitudes(time, value):
    """Half the peak-to-peak value of each whole cycle, with the cycle's centre time."""
    time, value = _as_arrays(time, value)
    edges = np.nonzero((value[:-1] - np.mean(value) < 0) & (value[1:] - np.mean(value) >= 0))[0] + 1
    if edges.size < 2:
        raise MeasureError("no whole cycle in the waveform")
    centres, amplitudes = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        segment = value[first:last + 1]
        high = _peak(time, value, first + int(np.argmax(segment)))
        low = _peak(time, value, first + int(np.argmin(segment)))
        amplitudes.append(0.5 * (high - low))
        centres.append(0.5 * (time[first] + time[last]))
    return np.array(centres), np.array(amplitudes)


def peak_amplitude(time, value, start=None, stop=None):
    """Mean peak amplitude (half of peak-to-peak) over the whole cycles in the window."""
    time, value = _as_arrays(time, value)
    time, value = _window(time, value, start, stop)
    _, amplitudes = cycle_amplitudes(time, value)
    return float(np.mean(amplitudes))


def settling_time(time, value, fraction=0.9, start=0.0, final_span=None):
    """Time after start at which the cycle amplitude first reaches fraction of its final value.

    The final value is the mean cycle amplitude over the last final_span seconds
    (default: the last fifth of the record)."""
    time, value = _as_arrays(time, value)
    centres, amplitudes = cycle_amplitudes(time, value)
    span = final_span if final_span is not None else 0.2 * (time[-1] - start)
    tail = centres >= time[-1] - span
    if not np.any(tail):
        raise MeasureError("no cycle in the final span")
    final = float(np.mean(amplitudes[tail]))
    reached = np.nonzero((amplitudes >= fraction * final) & (centres >= start))[0]
    if reached.size == 0:
        raise MeasureError("the amplitude never reaches the asked fraction")
    return float(centres[reached[0]] - start), final


# TANK AND NOISE

def tank_resonance(freq, impedance):
    """Resonance, parallel resistance and loaded Q of a tank from its complex impedance.

    Rp is |Z| at its peak, and Q is the peak frequency over the -3 dB width,
    with both band edges interpolated on |Z|."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(impedance))
    if freq.ndim != 1 or magnitude.shape != freq.shape or freq.size < 5:
        raise MeasureError("need matching frequency and impedance arrays")
    if not (np.all(np.isfinite(magnitude)) and np.all(np.isfinite(freq))):
        raise MeasureError("impedance table holds a non-finite value")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("impedance table is not in rising frequency")
    top = int(np.argmax(magnitude))
    if top == 0 or top == freq.size - 1:
        raise MeasureError("the impedance peak lies at the edge of the sweep")
    rp = magnitude[top]
    edge = rp / math.sqrt(2)
    lower = np.nonzero(magnitude[:top] < edge)[0]
    upper = np.nonzero(magnitude[top:] < edge)[0]
    if lower.size == 0 or upper.size == 0:
        raise MeasureError("the sweep does not reach both -3 dB edges")
    low_index = lower[-1]
    high_index = top + upper[0]
    f_low = np.interp(edge, magnitude[low_index:low_index + 2], freq[low_index:low_index + 2])
    f_high = np.interp(-edge, -magnitude[high_index - 1:high_index + 1],
                       freq[high_index - 1:high_index + 1])
    f0 = freq[top]
    return float(f0), float(rp), float(f0 / (f_high - f_low))


def leeson_phase_noise(f0, offset, amplitude, rp, q_loaded, noise_current, temp_c):
    """Leeson estimate of L(offset) in dBc/Hz.

    amplitude is the differential peak voltage across the tank, rp the tank's parallel
    resistance, and noise_current the total differential noise current density (A^2/Hz)
    across the tank, tank loss included, so that the noise factor is
    F = noise_current / (4 k T / rp)."""
    for name, number in (("f0", f0), ("offset", offset), ("amplitude", amplitude),
                         ("rp", rp), ("q_loaded", q_loaded), ("noise_current", noise_current)):
        if not (isinstance(number, (int, float)) and math.isfinite(number) and number > 0):
            raise MeasureError(f"{name} must be a positive finite number")
    if not (isinstance(temp_c, (int, float)) and math.isfinite(temp_c)):
        raise MeasureError("temp_c must be a finite number")
    kelvin = temp_c + 273.15
    if kelvin <= 0:
        raise MeasureError(f"{temp_c} C lies at or below absolute zero")
    factor = noise_current / (4 * BOLTZMANN * kelvin / rp)
    power = amplitude ** 2 / (2 * rp)
    ratio = (2 * factor * BOLTZMANN * kelvin / power) * (f0 / (2 * q_loaded * offset)) ** 2
    return 10 * math.log10(ratio), factor


# TABLES

def read_table(path, columns):
    """Read an ngspice wrdata file as columns of floats.

    wrdata writes a time (or frequency) column before each vector, so a file of n
    vectors has 2n columns; columns is the expected count."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != columns:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
            try:
                row = [float(field) for field in fields]
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
            if not all(math.isfinite(field) for field in row):
                raise MeasureError(f"{path}:{number}: a non-finite value")
            rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return np.array(rows).T


def worst(values, sense):
    """The worst of several figures: the highest for sense 'max', the lowest for 'min'."""
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasureError("no finite figure to choose from")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise MeasureError(f"unknown sense {sense!r}")


def read_raw(path):
    """Read the first plot of an ngspice binary raw file as a dict of name to array."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    reading_names = False
    for line in header:
        if reading_names:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1])
                continue
            reading_names = False
        if line.startswith("Variables:"):
            reading_names = True
            continue
        if ":" in line:
            key, _, text = line.partition(":")
            fields[key.strip().lower()] = text.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks the variable or point count") from None
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} names for {count} variables")
    if count < 1 or points < 1:
        raise MeasureError(f"{path}: {points} points of {count} variables")
    complex_values = "complex" in fields.get("flags", "").lower()
    width = 2 if complex_values else 1

    # Only the first plot is read, so later plots in the same file are left alone.
    begin = marker + len(b"Binary:\n")
    size = points * count * width * 8
    if len(data) - begin < size:
        raise MeasureError(f"{path}: {len(data) - begin} bytes of data for {points} points "
                           f"of {count} variables ({size} bytes), so the file is cut short")
    body = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=begin)
    table = body.reshape(points, count * width)
    if complex_values:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    result = {name.lower(): table[:, column].copy() for column, name in enumerate(names)}
    if not all(np.all(np.isfinite(column)) for column in result.values()):
        raise MeasureError(f"{path}: a non-finite value")
    return result


def time_average(time, value, start=None, stop=None):
    """Time-weighted mean of a waveform on a possibly uneven grid, from start to stop exactly."""
    time, value = _as_arrays(time, value, least=2)
    time, value = _clipped(time, value, start, stop)
    return _trapezoid(time, value) / (time[-1] - time[0])


def first_crossing(time, value, level, rising=True, after=None):
    """First time at or after the given one at which value crosses level in the given sense."""
    time, value = _as_arrays(time, value, least=2)
    sign = 1.0 if rising else -1.0
    shifted = sign * (value - level)
    index = np.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    crossings = time[index] + (time[index + 1] - time[index]) * (
        -shifted[index] / (shifted[index + 1] - shifted[index]))

    # The step that holds after is kept, so a crossing inside it is still found.
    if after is not None:
        if not math.isfinite(after):
            raise MeasureError("after must be finite")
        crossings = crossings[crossings >= after]
    if crossings.size == 0:
        raise MeasureError("no crossing of the level")
    return float(crossings[0])


def largest_differences(time, nodes, devices, pairs, start, stop):
    """The largest |v(a) - v(b)| of each terminal pair over a window, and where it occurs.

    Each device's sampled maximum gets the same parabolic refinement as an amplitude peak.
    nodes maps a node name to its waveform, and node '0' is ground. devices is a list of
    (name, model, {terminal: node}), and pairs maps a figure to two terminals. Returns
    {figure: (volts, device, first node, second node, time)}."""
    time = np.asarray(time, dtype=float)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError("fewer than two points in the window")
    window = time[keep]

    def wave(node):
        if node == "0":
            return np.zeros(window.size)
        if node not in nodes:
            raise MeasureError(f"node {node} was not saved")
        value = np.asarray(nodes[node], dtype=float)
        if value.shape != time.shape:
            raise MeasureError(f"node {node} has {value.size} points, time has {time.size}")
        return value[keep]

    found = {}
    for figure, (first, second) in pairs.items():
        best = None
        for name, _, terminals in devices:
            difference = np.abs(wave(terminals[first]) - wave(terminals[second]))
            if not np.all(np.isfinite(difference)):
                raise MeasureError(f"non-finite voltage on {name}")
            index = int(np.argmax(difference))
            peak = float(_peak(window, difference, index))
            if best is None or peak > best[0]:
                best = (peak, name, terminals[first], terminals[second], float(window[index]))
        if best is None:
            raise MeasureError("no device to measure")
        found[figure] = best
    return found


# FM NOISE OF BIAS NODES

def pushing_coefficients(frequencies, voltages):
    """Partial derivatives (Hz/V) of the frequency against each of n bias nodes.

    frequencies holds n + 1 runs' frequencies, the unmoved run first, and voltages the same
    runs' node voltages, one row of n a run. With f = f0 + sum K_i (v_i - v0_i), the n moved
    runs give n equations for the n coefficients."""
    try:
        frequencies = np.asarray(frequencies, dtype=float)
        voltages = np.asarray(voltages, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("frequencies and voltages must be numbers") from None
    if frequencies.ndim != 1 or frequencies.size < 2:
        raise MeasureError("need the unmoved run and at least one moved run")
    count = frequencies.size - 1
    if voltages.shape != (count + 1, count):
        raise MeasureError(f"voltages must be {count + 1} runs of {count} nodes, "
                           f"not {voltages.shape}")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(voltages))):
        raise MeasureError("a frequency or voltage is not finite")
    moves = voltages[1:] - voltages[0]
    shifts = frequencies[1:] - frequencies[0]
    if np.linalg.matrix_rank(moves) < count or np.linalg.cond(moves) > 1e6:
        raise MeasureError("the runs do not move the nodes apart enough to tell them apart")
    return np.linalg.solve(moves, shifts)


def fm_phase_noise(coefficient, density, offset):
    """L(offset) in dBc/Hz that a bias node's noise gives through its pushing.

    density is the node's noise voltage at the offset (V/sqrt(Hz)) and coefficient its
    pushing (Hz/V). Small FM of frequency noise K v gives L = (K v)^2 / (2 offset^2)."""
    for name, number in (("coefficient", coefficient), ("density", density), ("offset", offset)):
        if not (isinstance(number, (int, float, np.floating)) and math.isfinite(number)):
            raise MeasureError(f"{name} must be a finite number")
    if density <= 0 or offset <= 0:
        raise MeasureError("density and offset must be positive")
    if coefficient == 0:
        raise MeasureError("a pushing of exactly zero gives no figure in dBc/Hz")
    return 10 * math.log10((coefficient * density) ** 2 / (2 * offset ** 2))


def total_phase_noise(leeson, terms):
    """Leeson's figure and the FM terms, each in dBc/Hz, added as powers."""
    values = [leeson, *terms]
    if not all(isinstance(value, (int, float, np.floating)) and math.isfinite(value)
               for value in values):
        raise MeasureError("every figure must be a finite number in dBc/Hz")
    return 10 * math.log10(sum(10 ** (value / 10) for value in values))
