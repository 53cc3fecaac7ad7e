import math
import re

import numpy as np


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_columns(path, names):
    # wrdata with wr_singlescale and wr_vecnames: one header line, then one scale column
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows, dtype=float)
    columns = {}
    for name in names:
        if name not in header:
            raise ValueError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name)]
    return columns


# CROSSINGS
def first_crossing(time, value, level, rising=True, after=0.0):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    for i in range(1, len(time)):
        if time[i] < after:
            continue
        below, above = value[i - 1] < level, value[i] >= level
        if (rising and below and above) or (not rising and not below and not above):
            fraction = (level - value[i - 1]) / (value[i] - value[i - 1])
            return time[i - 1] + fraction * (time[i] - time[i - 1])
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


def first_low(time, columns, level, after):
    # The first of the named signals to be under level at or after `after`, as (name, time), or None.
    time = np.asarray(time, dtype=float)
    found = None
    for name, value in columns.items():
        low = np.flatnonzero((time >= after) & (np.asarray(value, dtype=float) < level))
        if low.size and (found is None or time[low[0]] < found[1]):
            found = (name, float(time[low[0]]))
    return found


def settle_time(time, value, start, tolerance, final):
    # Time from start until value last leaves final +- tolerance; zero if it never does.
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    window = time >= start
    if not window.any():
        raise ValueError("no samples after the start time")
    outside = np.nonzero(window & (np.abs(value - final) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        raise ValueError("still outside the tolerance at the end of the record")
    return time[last + 1] - start


# TONES
def tone_amplitude(time, value, frequency, start, periods):
    # Amplitude at one frequency over a whole number of periods, on a uniform resample.
    stop = start + periods / frequency
    time = np.asarray(time, dtype=float)
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise ValueError("record does not cover the analysis window")
    points = 256 * periods
    grid = start + np.arange(points) * (stop - start) / points
    samples = np.interp(grid, time, np.asarray(value, dtype=float))
    phase = 2 * math.pi * frequency * (grid - start)
    in_phase = 2 * np.mean(samples * np.cos(phase))
    quadrature = 2 * np.mean(samples * np.sin(phase))
    return math.hypot(in_phase, quadrature)


def thd_dbc(time, value, frequency, start, periods, harmonics=9):
    stop = start + periods / frequency
    time = np.asarray(time, dtype=float)
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise ValueError("record does not cover the analysis window")
    points = 256 * periods
    grid = start + np.arange(points) * (stop - start) / points
    samples = np.interp(grid, time, np.asarray(value, dtype=float))
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) / points
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise ValueError("no fundamental")
    distortion = math.sqrt(sum(spectrum[k * periods] ** 2 for k in range(2, harmonics + 1)))
    return 20 * math.log10(distortion / fundamental)


# TRIM
def pick_code(f0_by_code, target):
    if not f0_by_code:
        raise ValueError("no trim codes measured")
    for code, f0 in f0_by_code.items():
        if not (f0 > 0 and math.isfinite(f0)):
            raise ValueError(f"code {code}: f0 {f0} is not a frequency")
    return min(sorted(f0_by_code), key=lambda code: abs(f0_by_code[code] / target - 1))


def bisect_code(f0_of, target, bits=5):
    # Successive approximation on a rising curve, MSB first, then the codes either side of the
    # bracketing pair, so that a step that falls beside the target shows. Returns the pick and
    # every code's f0 in the order asked; at most bits + 2 codes are asked.
    measured = {}

    def at(code):
        if code not in measured:
            f0 = f0_of(code)
            if not (f0 > 0 and math.isfinite(f0)):
                raise ValueError(f"code {code}: f0 {f0} is not a frequency")
            measured[code] = f0
        return measured[code]

    # BRACKET
    low = 0
    for bit in reversed(range(bits)):
        if at(low | 1 << bit) <= target:
            low |= 1 << bit
    top = (1 << bits) - 1
    window = [code for code in range(low - 1, low + 3) if 0 <= code <= top]
    for code in window:
        at(code)

    # MONOTONIC AROUND THE TARGET
    for below, above in zip(window, window[1:]):
        if measured[above] <= measured[below]:
            raise ValueError(f"f0 does not rise from code {below} to {above}")
    # At either end of the range the target may lie outside it; the end code is then nearest.
    if low < top and not (measured[low] <= target < measured[low + 1]) and not (low == 0 and target < measured[0]):
        raise ValueError(f"codes {low} and {low + 1} do not straddle {target}")
    if low == top and measured[top] > target:
        raise ValueError(f"code {top} is above {target} but was kept")
    return pick_code({code: measured[code] for code in window}, target), measured


def error_pct(value, target):
    return abs(value / target - 1) * 100
