#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# monocycle_metrics.py  waveform figures of the monocycle bench
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

BASELINE_SPAN  = 1e-9
RING_DELAY     = 2e-9
HAT_MARGIN     = 2e-9
RESAMPLE_STEP  = 1e-12
WIDTH_RANGE    = (10e-12, 2e-9)
WIDTH_STEPS    = 24
LOBE_FLOOR     = 0.1
DURATION_LEVEL = 0.1
EARLY_LEVEL    = 0.1
PULSE_FLOOR    = 1e-3

WAVE_SIGNALS     = ("time", "load", "vsupply", "vtune", "vsrc", "ffe", "fre", "sfe",
                    "out", "vdd", "trig")
MEAS_COLUMNS     = ("meas_point", "meas_duration", "meas_amplitude")
STIMULUS_COLUMNS = ("trig_period", "pulse_window", "span_points", "point_stride")


class MetricsError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_table(path, single=False):
    if not path.is_file():
        raise MetricsError(f"{path.name} is missing")
    lines = [(number, line.split())
             for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip()]
    if not lines:
        raise MetricsError(f"{path.name} is empty")
    header = [name.lower() for name in lines[0][1]]
    if len(lines) < 2:
        raise MetricsError(f"{path.name} has a header but no data rows")

    # data rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MetricsError(f"{path.name} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MetricsError(f"{path.name} line {number} holds a non-number") from None
        if not all(math.isfinite(value) for value in values):
            raise MetricsError(f"{path.name} line {number} holds a NaN or infinity")
        rows.append(values)
    if single and len(rows) != 1:
        raise MetricsError(f"{path.name} holds {len(rows)} data rows, one is expected")
    return header, np.array(rows)


def pick_columns(path, header, data, names, first=0):
    columns = {}
    for name in names:
        if name not in header[first:]:
            raise MetricsError(f"{path.name} has no column {name} in its header")
        columns[name] = data[:, header.index(name, first)]
    return columns


# A column is known by its signal, the last part of its net or source name:
# v(xdut.ffe) is ffe and i(vsupply) is vsupply.
def signal_name(column):
    match = re.fullmatch(r"[vi]\((.+)\)", column)
    return (match.group(1) if match else column).rsplit(".", 1)[-1]


def pick_signals(path, header, data, names):
    signals = {}
    for index, column in enumerate(header):
        name = signal_name(column)
        if name in signals:
            raise MetricsError(f"{path.name} holds the signal {name} twice")
        signals[name] = data[:, index]
    for name in names:
        if name not in signals:
            raise MetricsError(f"{path.name} has no signal {name} in its header")
    return signals


def whole(value):
    return float(value).is_integer()


def read_stimulus(path):
    header, data = read_table(path, single=True)
    columns = pick_columns(path, header, data, STIMULUS_COLUMNS, first=1)
    period, window, count, stride = (float(columns[name][0]) for name in STIMULUS_COLUMNS)
    if not period > 0:
        raise MetricsError(f"{path.name} gives a trigger period of {period:g} s, "
                           "and the period must be positive")
    if not 0 < window <= period:
        raise MetricsError(f"{path.name} gives a pulse window of {window:g} s, "
                           f"outside 0 to the period of {period:g} s")
    if not whole(count) or count < 2:
        raise MetricsError(f"{path.name} gives {count:g} span points, not a whole number of two or more")
    if not whole(stride) or stride < 1:
        raise MetricsError(f"{path.name} gives a point stride of {stride:g}, not a whole number of one or more")
    points = list(range(0, int(count), int(stride)))
    if len(points) < 2:
        raise MetricsError(f"{path.name} gives a stride of {stride:g} over {count:g} span points, "
                           "which names fewer than two span points")
    return period, window, points


def point_files(folder, points):
    found = {}
    for path in folder.iterdir():
        match = re.fullmatch(r"monocycle_(\d+)\.dat", path.name)
        if match:
            found[int(match.group(1))] = path
    if not found:
        raise MetricsError(f"no monocycle_K.dat files in {folder}")
    for index in points:
        if index not in found:
            raise MetricsError(f"monocycle_{index}.dat is missing")
    for index in found:
        if index not in points:
            raise MetricsError(f"monocycle_{index}.dat is not among the points {points_text(points)}")
    return [found[index] for index in points]


def parse_points(text):
    try:
        points = [int(field) for field in text.split(",")]
    except ValueError:
        raise MetricsError(f"points '{text}' are not whole numbers separated by commas") from None
    if len(points) < 2:
        raise MetricsError(f"points '{text}' name fewer than two span points")
    if any(point < 0 for point in points) or points != sorted(set(points)):
        raise MetricsError(f"points '{text}' must rise and must not be negative")
    return points


def points_text(points):
    return ",".join(str(point) for point in points)


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def level_time(t, y, inner, outer, level):
    return t[inner] + (level - y[inner]) * (t[outer] - t[inner]) / (y[outer] - y[inner])


def crossing(t, y, level, rising, after=-math.inf):
    if rising:
        hits = np.flatnonzero((y[:-1] < level) & (y[1:] >= level))
    else:
        hits = np.flatnonzero((y[:-1] > level) & (y[1:] <= level))
    times = level_time(t, y, hits, hits + 1, level)
    times = times[times >= after]
    return float(times[0]) if times.size else None


def clip(t, y, start, stop):
    stop = min(stop, t[-1])
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return times, np.interp(times, t, y)


def window_mean(t, y, start, stop):
    times, values = clip(t, y, start, stop)
    return float(np.trapezoid(values, times) / (times[-1] - times[0]))


def outer_crossings(t, x, level):
    # Between the last sample under the threshold and the first over it, x
    # can only cross the threshold on the side of the sample over it.
    over = np.flatnonzero(np.abs(x) >= level)
    first, last = over[0], over[-1]
    start = t[0] if first == 0 else level_time(
        t, x, first - 1, first, math.copysign(level, x[first]))
    stop = t[-1] if last == len(x) - 1 else level_time(
        t, x, last, last + 1, math.copysign(level, x[last]))
    return float(start), float(stop)


def half_width(t, x, peak):
    half = x[peak] / 2
    below = x < half
    left = np.flatnonzero(below[:peak])
    right = np.flatnonzero(below[peak:])
    start = level_time(t, x, left[-1], left[-1] + 1, half) if left.size else t[0]
    stop = level_time(t, x, peak + right[0], peak + right[0] - 1, half) if right.size else t[-1]
    return float(stop - start)


def positive_area(t, x):
    dt = np.diff(t)
    high = np.maximum(x[:-1], x[1:])
    low = np.minimum(x[:-1], x[1:])
    span = np.where(high > low, high - low, 1.0)
    area = np.where(low >= 0, 0.5 * dt * (high + low),
                    np.where(high > 0, 0.5 * dt * high ** 2 / span, 0.0))
    return float(area.sum())


# ----------------------------------------------------------------------------
# Correlation with a second-derivative Gaussian
# ----------------------------------------------------------------------------

def mexican_hat(u):
    return (1 - u * u) * np.exp(-u * u / 2)


def correlation(t, x, start, stop):
    # scipy.optimize takes about a second to load, so it is imported only
    # when a pulse is there to fit.
    from scipy.optimize import minimize_scalar

    start = max(start - HAT_MARGIN, t[0])
    stop = min(stop + HAT_MARGIN, t[-1])
    count = int(math.ceil((stop - start) / RESAMPLE_STEP)) + 1
    grid = np.linspace(start, stop, count)
    samples = np.interp(grid, t, x)
    energy = float(np.sum(samples ** 2))
    step = grid[1] - grid[0]
    offsets = np.arange(-(count - 1), count) * step
    size = 1 << (3 * count).bit_length()
    samples_fft = np.fft.rfft(samples, size)
    valid = slice(count - 1, 2 * count - 1)

    # The hat is normalised over its whole extent, with the pulse taken as
    # zero outside the interval. A wide hat cut at the interval ends loses its
    # outer lobes and can fit a one-lobe pulse better than the ideal shape.
    # The absolute value is taken, so polarity is ignored.
    def score(log_width):
        width = math.exp(log_width)
        hat_fft = np.fft.rfft(mexican_hat(offsets / width), size)
        product = np.fft.irfft(samples_fft * hat_fft, size)[valid]
        reach = math.ceil(12 * width / step)
        norm = float(np.sum(mexican_hat(np.arange(-reach, reach + 1) * step / width) ** 2))
        return float(np.max(np.abs(product))) / math.sqrt(energy * norm)

    logs = np.linspace(math.log(WIDTH_RANGE[0]), math.log(WIDTH_RANGE[1]), WIDTH_STEPS)
    scores = [score(value) for value in logs]
    best = int(np.argmax(scores))
    bounds = (logs[max(best - 1, 0)], logs[min(best + 1, WIDTH_STEPS - 1)])
    refined = minimize_scalar(lambda value: -score(value), bounds=bounds,
                              method="bounded", options={"xatol": 1e-4})
    return min(1.0, max(scores[best], -refined.fun))


# ----------------------------------------------------------------------------
# One VTUNE point
# ----------------------------------------------------------------------------

def load_point(path, period):
    header, data = read_table(path)
    wave = pick_signals(path, header, data, WAVE_SIGNALS)
    t = wave["time"]
    rows = np.flatnonzero(np.diff(t) <= 0)
    if rows.size:
        raise MetricsError(f"{path.name} time does not increase at data row {rows[0] + 2}")
    if t[-1] - t[0] < period * (1 - 1e-9):
        raise MetricsError(f"{path.name} covers {(t[-1] - t[0]) * 1e9:.3f} ns, "
                           f"shorter than one period of {period * 1e9:.3f} ns")

    # trigger edges
    vdd = float(np.mean(wave["vdd"]))
    edge = crossing(t, wave["trig"], vdd / 2, rising=True)
    early = crossing(t, wave["trig"], EARLY_LEVEL * vdd, rising=True)
    if edge is None or early is None:
        raise MetricsError(f"{path.name} trigger never rises through VDD/2")
    if early - BASELINE_SPAN < t[0]:
        raise MetricsError(f"{path.name} starts less than 1 ns before the trigger")
    return dict(wave=wave, vdd=vdd, edge=edge, early=early)


def point_figures(point, period, window):
    wave, vdd, edge, early = point["wave"], point["vdd"], point["edge"], point["early"]
    t = wave["time"]

    # baseline
    baseline = window_mean(t, wave["load"], early - BASELINE_SPAN, early)
    x = wave["load"] - baseline

    # lobes and duration
    window_t, window_x = clip(t, x, edge, edge + window)
    high, low = float(window_x.max()), float(window_x.min())
    positive, negative = max(high, 0.0), max(-low, 0.0)
    figures = dict(amplitude=high - low, high=high, low=low, duration=0.0,
                   width_positive=0.0, width_negative=0.0, ringing=0.0, net_area=100.0,
                   correlation=0.0)
    if high - low >= PULSE_FLOOR:
        peak = max(positive, negative)
        main = int(np.argmax(window_x)) if positive >= negative else int(np.argmin(window_x))
        start, stop = outer_crossings(window_t, window_x, DURATION_LEVEL * peak)
        figures["duration"] = stop - start
        if positive >= LOBE_FLOOR * negative:
            figures["width_positive"] = half_width(window_t, window_x, int(np.argmax(window_x)))
        if negative >= LOBE_FLOOR * positive:
            figures["width_negative"] = half_width(window_t, -window_x, int(np.argmin(window_x)))

        ring_start = window_t[main] + RING_DELAY
        if ring_start < t[-1]:
            _, tail = clip(t, x, ring_start, t[-1])
            figures["ringing"] = 100 * float(np.max(np.abs(tail))) / peak

        span_t, span_x = clip(t, x, start, stop)
        area = positive_area(span_t, span_x)
        if area > 0:
            figures["net_area"] = 100 * abs(float(np.trapezoid(span_x, span_t))) / area
        figures["correlation"] = correlation(t, x, start, stop)

    # supply, VTUNE and idle
    times, current = clip(t, -wave["vsupply"], t[-1] - period, t[-1])
    figures["supply"] = float(np.trapezoid(current, times)) / period
    figures["vtune"] = float(np.mean(wave["vsrc"]))
    figures["vtune_error"] = float(np.max(np.abs(wave["vtune"] - wave["vsrc"])))
    figures["idle_error"] = window_mean(t, wave["out"], early - BASELINE_SPAN, early) - vdd / 2

    # return spacing after the falling trigger edge
    fall = crossing(t, wave["trig"], vdd / 2, rising=False, after=edge)
    if fall is None:
        ffe = fre = sfe = None
    else:
        ffe = crossing(t, wave["ffe"], vdd / 2, rising=True, after=fall)
        fre = crossing(t, wave["fre"], vdd / 2, rising=False, after=fall)
        sfe = crossing(t, wave["sfe"], vdd / 2, rising=True, after=fall)

    # An edge that never returns gets a spacing of minus one trigger period,
    # so that the return-spacing row fails on a figure instead of the script
    # stopping without any.
    figures["spacing_ffe_fre"] = fre - ffe if None not in (ffe, fre) else -period
    figures["spacing_fre_sfe"] = sfe - fre if None not in (fre, sfe) else -period
    return figures


def op_excursion(path):
    header, data = read_table(path, single=True)
    if "vdd" not in header[1:]:
        raise MetricsError(f"{path.name} has no vdd column")
    vdd = data[0, header.index("vdd", 1)]
    nodes = np.array([value for name, value in zip(header[1:], data[0, 1:])
                      if not name.endswith("#branch")])
    return max(0.0, float(np.max(np.maximum(nodes - vdd, -nodes))))


def read_measures(path, points):
    header, data = read_table(path, single=True)
    columns = pick_columns(path, header, data, MEAS_COLUMNS, first=1)
    point = float(columns["meas_point"][0])
    duration = float(columns["meas_duration"][0])
    amplitude = float(columns["meas_amplitude"][0])
    if point not in points:
        raise MetricsError(f"{path.name} names point {point:g}, not among {points_text(points)}")
    if duration < 0 or amplitude < 0:
        raise MetricsError(f"{path.name} holds a negative duration or amplitude")
    return points.index(int(point)), duration, amplitude


# When the deck's measure found no pulse in the expected order it leaves 0,
# and the check reads 100 % so that its row fails on a figure instead of the
# script stopping without any.
def check_pct(script, measured):
    if measured == 0:
        return 100.0
    return 100 * abs(script - measured) / measured


# ----------------------------------------------------------------------------
# Span figures
# ----------------------------------------------------------------------------

def ratio(top, bottom):
    return top / bottom if bottom != 0 else 0.0


def span_figures(points, measures):
    durations = np.array([point["duration"] for point in points])
    settings = np.array([point["vtune"] for point in points])
    first, last = points[0], points[-1]
    idle = [point["idle_error"] for point in points]

    # tuning line through the span ends
    spread = durations[-1] - durations[0]
    if spread == 0 or settings[-1] == settings[0]:
        nonlinearity = 100.0
    else:
        line = durations[0] + spread * (settings - settings[0]) / (settings[-1] - settings[0])
        nonlinearity = 100 * float(np.max(np.abs(durations - line))) / abs(spread)

    index, meas_duration, meas_amplitude = measures
    figures = [
        ("duration_ns",         1e9 * durations.max()),
        ("amplitude_mv",        1e3 * min(point["amplitude"] for point in points)),
        ("supply_ma",           1e3 * max(point["supply"] for point in points)),
        ("ringing_pct",         max(point["ringing"] for point in points)),
        ("net_area_pct",        max(point["net_area"] for point in points)),
        ("correlation",         min(point["correlation"] for point in points)),
        ("return_spacing_ps",   1e12 * min(min(point["spacing_ffe_fre"], point["spacing_fre_sfe"])
                                           for point in points)),
        ("vtune_error_mv",      1e3 * max(point["vtune_error"] for point in points)),
        ("idle_error_mv",       1e3 * max(idle, key=abs)),
        ("op_excursion_v",      max(point["op_excursion"] for point in points)),
        ("tuning_ratio",        min(ratio(last["duration"], first["duration"]),
                                    ratio(last["width_positive"], first["width_positive"]),
                                    ratio(last["width_negative"], first["width_negative"]))),
        ("nonlinearity_pct",    nonlinearity),
        ("duration_check_pct",  check_pct(points[index]["duration"], meas_duration)),
        ("amplitude_check_pct", check_pct(points[index]["amplitude"], meas_amplitude)),
    ]

    # The line through two points passes through both, so the span ends
    # alone say nothing of the curve.
    if len(points) < 3:
        figures = [figure for figure in figures if figure[0] != "nonlinearity_pct"]
    return figures


def point_line(index, point):
    return (f"point {index}  vtune {point['vtune']:.3f} V"
            f"  duration {point['duration'] * 1e9:.4f} ns"
            f"  amplitude {point['amplitude'] * 1e3:.1f} mV"
            f"  peaks {point['high'] * 1e3:+.1f} {point['low'] * 1e3:+.1f} mV"
            f"  widths {point['width_positive'] * 1e12:.1f} {point['width_negative'] * 1e12:.1f} ps"
            f"  ringing {point['ringing']:.2f} %"
            f"  net area {point['net_area']:.2f} %"
            f"  supply {point['supply'] * 1e3:.3f} mA"
            f"  spacings {point['spacing_ffe_fre'] * 1e12:.1f} {point['spacing_fre_sfe'] * 1e12:.1f} ps"
            f"  vtune error {point['vtune_error'] * 1e3:.2f} mV"
            f"  idle error {point['idle_error'] * 1e3:+.2f} mV"
            f"  correlation {point['correlation']:.4f}"
            f"  op excursion {point['op_excursion']:.3f} V")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def run(folder, override=None):
    if not folder.is_dir():
        raise MetricsError(f"run folder {folder} does not exist")
    # every input is checked before any figure is worked out
    period, window, span_points = read_stimulus(folder / "stimulus.dat")
    if override is not None:
        span_points = override
    waves = [load_point(path, period) for path in point_files(folder, span_points)]
    excursions = [op_excursion(folder / f"op_{index}.dat") for index in span_points]
    measures = read_measures(folder / "measures.dat", span_points)

    # figures
    points = []
    for wave, excursion in zip(waves, excursions):
        points.append(point_figures(wave, period, window))
        points[-1]["op_excursion"] = excursion

    # report
    for index, point in zip(span_points, points):
        print(point_line(index, point))
    # Fixed decimals keep rounding residue out of e-notation, which would
    # read as a value missing its unit prefix.
    for name, value in span_figures(points, measures):
        print(f"{name} = {round(value, 4) + 0.0:.4f}")


def main():
    parser = argparse.ArgumentParser(description="Waveform figures of the monocycle bench.")
    parser.add_argument("folder", nargs="?", help="run folder, SIGNOFF_DIR by default")
    parser.add_argument("--points",
                        help="span points to read in place of those of stimulus.dat, rising")
    arguments = parser.parse_args()

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MetricsError("no run folder given and SIGNOFF_DIR is not set")
        override = None if arguments.points is None else parse_points(arguments.points)
        run(Path(folder), override)
    except MetricsError as error:
        print(f"monocycle_metrics: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
