# ----------------------------------------------------------------------------
# test_monocycle_metrics.py  tests of the monocycle waveform figures
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq, minimize_scalar

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "monocycle_metrics.py"

FIGURES = ("duration_ns", "amplitude_mv", "supply_ma", "ringing_pct",
           "net_area_pct", "correlation", "return_spacing_ps",
           "vtune_error_mv", "idle_error_mv", "op_excursion_v",
           "tuning_ratio", "nonlinearity_pct", "duration_check_pct",
           "amplitude_check_pct")

# two span points say nothing of the curve between them
SPAN_END_FIGURES = tuple(name for name in FIGURES if name != "nonlinearity_pct")

# ----------------------------------------------------------------------------
# Synthetic bench
# ----------------------------------------------------------------------------

VDD        = 1.8
PERIOD     = 100e-9
WINDOW     = 20e-9
RISE       = 10e-9
TRIG_EDGE  = 5e-9
TRIGGER    = RISE + TRIG_EDGE / 2
FALL       = TRIGGER + 50e-9
CENTRE     = TRIGGER + 2e-9
STOP       = TRIGGER + PERIOD + 0.5e-9
LOGIC_EDGE = 20e-12
OFFSET     = 3e-3
SPIKE      = 10e-3 * 0.4e-9 / 2 / PERIOD

# The gain is the slope A' (V/s) for the first-derivative Gaussian and the
# peak (V) for the other shapes. A lower of k scales the early, negative lobe.
DEFAULT = dict(shape="derivative", width=100e-12, gain=None, lower=1.0, bump=0.0,
               supply=2e-3, vsrc=0.6, vtune_error=1e-3, idle=0.0,
               spacings=(80e-12, 80e-12), fre_flat=False, fre_glitch=False,
               trigger=True, op_node=0.7)


def slope(peak_to_peak, width):
    return peak_to_peak / (2 * width * math.exp(-0.5))


def outer_root(level):
    return brentq(lambda u: u * math.exp(-u * u / 2) - level * math.exp(-0.5), 1.0, 10.0)


def inner_root(level):
    return brentq(lambda u: u * math.exp(-u * u / 2) - level * math.exp(-0.5), 0.0, 1.0)


def derivative_duration(width, lower=1.0):
    return width * (outer_root(0.1) + outer_root(0.1 / lower))


def derivative_fwhm(width):
    return width * (outer_root(0.5) - inner_root(0.5))


def pulse(t, point):
    u = (t - CENTRE) / point["width"]
    if point["shape"] == "derivative":
        gain = point["gain"] or slope(0.2, point["width"])
        x = gain * (t - CENTRE) * np.exp(-u * u / 2)
        return np.where(u < 0, point["lower"] * x, x)
    if point["shape"] == "none":
        return np.zeros_like(t)
    if point["shape"] == "hat":
        return (point["gain"] or 0.2) * (1 - u * u) * np.exp(-u * u / 2)
    return (point["gain"] or 0.2) * np.exp(-u * u / 2)


def triangle(centre, base, height):
    return [centre - base / 2, centre, centre + base / 2], [0.0, height, 0.0]


def logic(idle, toggles):
    times, levels, level = [0.0], [idle], idle
    for when in toggles:
        times += [when - LOGIC_EDGE / 2, when + LOGIC_EDGE / 2]
        levels += [level, VDD - level]
        level = VDD - level
    return times, levels


def time_grid(corners, seed):
    rng = np.random.default_rng(seed)
    coarse = np.arange(0.0, STOP, 50e-12)
    coarse[1:] += rng.uniform(-20e-12, 20e-12, coarse.size - 1)
    steps = np.resize([0.6e-12, 1.4e-12, 0.9e-12, 1.1e-12], 6000)
    fine = CENTRE - 3e-9 + np.cumsum(steps)
    times = np.concatenate((coarse, fine, corners, [STOP]))
    femto = np.unique(np.round(times[(times >= 0) & (times <= STOP)] * 1e15).astype(np.int64))
    return femto * 1e-15


def write_table(path, names, columns):
    header = " " + " ".join(f"{name:<15}" for name in names)
    np.savetxt(path, np.column_stack(columns), fmt="% .8e", header=header, comments="")


def write_point(folder, index, point):
    ffe_time = FALL + 0.5e-9
    fre_time = ffe_time + point["spacings"][0]
    sfe_time = fre_time + point["spacings"][1]
    ffe = logic(VDD, [TRIGGER + 0.3e-9, ffe_time])
    fre_toggles = [TRIGGER + 0.5e-9, fre_time]
    if point["fre_glitch"]:
        fre_toggles[1:1] = [TRIGGER + 5e-9, TRIGGER + 6e-9]
    fre = logic(0.0, [] if point["fre_flat"] else fre_toggles)
    sfe = logic(VDD, [TRIGGER + 0.7e-9, sfe_time])
    trig = ([0.0, RISE, RISE + TRIG_EDGE, FALL - TRIG_EDGE / 2, FALL + TRIG_EDGE / 2],
            [0.0, 0.0, VDD, VDD, 0.0])
    if not point["trigger"]:
        trig = ([0.0], [0.0])
    spike = triangle(CENTRE, 0.4e-9, 10e-3)
    dip = triangle(30e-9, 1e-9, point["vtune_error"] - 0.2e-3)
    bump_times = triangle(40e-9, 1e-9, 1.0)[0]
    width = point["width"]
    peaks = [CENTRE + k * width for k in (-math.sqrt(3), -1, 0, 1, math.sqrt(3))]

    corners = np.concatenate([ffe[0], fre[0], sfe[0], trig[0], spike[0], dip[0],
                              bump_times, peaks])
    t = time_grid(corners, seed=index)
    x = pulse(t, point)
    bump = triangle(40e-9, 1e-9, point["bump"] * np.max(np.abs(x)))

    load = OFFSET + x + np.interp(t, *bump)
    current = -(point["supply"] + np.interp(t, *spike))
    vsrc = np.full_like(t, point["vsrc"])
    vtune = vsrc - 0.2e-3 - np.interp(t, *dip)
    out = VDD / 2 + point["idle"] + 0.5 * x
    columns = [t, load, current, vtune, vsrc, np.interp(t, *ffe), np.interp(t, *fre),
               np.interp(t, *sfe), out, np.full_like(t, VDD), np.interp(t, *trig)]
    names = ["time", "v(load)", "i(vsupply)", "v(vtune)", "v(vsrc)", "v(xdut.ffe)",
             "v(xdut.fre)", "v(xdut.sfe)", "v(out)", "v(vdd)", "v(trig)"]
    write_table(folder / f"monocycle_{index}.dat", names, columns)

    # The scale and the branch currents would give large excursions if read.
    op_names = ["temp-sweep", "vdd", "out", "trig", "xdut.xbias.vx", "xdut.xbias.nb",
                "vsupply#branch", "vtune#branch"]
    op_values = [27.0, VDD, VDD / 2, 0.0, 0.6, point["op_node"], -2.0, 3.0]
    write_table(folder / f"op_{index}.dat", op_names, [[value] for value in op_values])


# The stimulus names the points that the deck ran, which are the points
# written unless a case gives its own.
def write_stimulus(folder, indices, stimulus=None):
    if stimulus is None:
        stride = indices[1] - indices[0] if len(indices) > 1 else 1
        count = max(indices[-1] + 1, 2)
        assert len(indices) < 2 or list(range(0, count, stride)) == indices
        stimulus = (PERIOD, WINDOW, count, stride)
    write_table(folder / "stimulus.dat",
                ["yes", "trig_period", "pulse_window", "span_points", "point_stride"],
                [[1.0], *[[value] for value in stimulus]])


def build_run(folder, *points, measures=None, indices=None, stimulus=None):
    folder.mkdir(parents=True, exist_ok=True)
    points = [{**DEFAULT, **point} for point in points]
    indices = list(indices or range(len(points)))
    write_stimulus(folder, indices, stimulus)
    for index, point in zip(indices, points):
        write_point(folder, index, point)
    if measures is None:
        first = points[0]
        gain = first["gain"] or slope(0.2, first["width"])
        measures = (indices[0], derivative_duration(first["width"]),
                    2 * gain * first["width"] * math.exp(-0.5))
    write_table(folder / "measures.dat",
                ["time", "meas_point", "meas_duration", "meas_amplitude"],
                [[0.0], [measures[0]], [measures[1]], [measures[2]]])
    return folder


# ----------------------------------------------------------------------------
# Running the script
# ----------------------------------------------------------------------------

def command(folder=None, signoff_dir=None, points=None):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    arguments = [] if folder is None else [str(folder)]
    if points is not None:
        arguments.append(f"--points={points}")
    return [sys.executable, str(SCRIPT), *arguments], env


def run_script(folder=None, signoff_dir=None, points=None):
    arguments, env = command(folder, signoff_dir, points)
    return subprocess.run(arguments, capture_output=True, text=True, env=env, timeout=60)


def run_together(*folders):
    # The runs are started together because loading scipy takes most of each.
    processes = []
    for folder in folders:
        arguments, env = command(folder)
        processes.append(subprocess.Popen(arguments, env=env, text=True,
                                          stdout=subprocess.PIPE, stderr=subprocess.PIPE))
    results = []
    for process in processes:
        stdout, stderr = process.communicate(timeout=60)
        results.append(subprocess.CompletedProcess(process.args, process.returncode,
                                                   stdout, stderr))
    return results


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    count = 0
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            assert name not in values
            values[name] = float(value)
        else:
            assert line.startswith("point "), line
            count += 1
    assert sorted(values) == sorted(FIGURES if count > 2 else SPAN_END_FIGURES)
    return values


def point_lines(result):
    pattern = (r"point (\d+) .* duration (\S+) ns .* widths (\S+) (\S+) ps"
               r" .* correlation (\S+) ")
    return [tuple(float(field) for field in match.groups())
            for match in re.finditer(pattern, result.stdout)]


# ----------------------------------------------------------------------------
# Analytic pulses
# ----------------------------------------------------------------------------

GAIN   = 1.2e9
WIDTHS = (100e-12, 150e-12)
SIGMA  = 150e-12


@pytest.fixture(scope="module")
def analytic_runs(tmp_path_factory):
    derivative = build_run(tmp_path_factory.mktemp("derivative"),
                           *[dict(gain=GAIN, width=width) for width in WIDTHS])
    shapes = build_run(tmp_path_factory.mktemp("shapes"),
                       dict(shape="hat", width=80e-12), dict(shape="hat", width=200e-12),
                       dict(shape="gaussian", width=SIGMA), dict(width=100e-12))
    return run_together(derivative, shapes)


@pytest.fixture
def derivative_run(analytic_runs):
    return analytic_runs[0]


@pytest.fixture
def shapes_run(analytic_runs):
    return analytic_runs[1]


def test_first_derivative_gaussian(derivative_run):
    values = figures(derivative_run)
    amplitude = 2 * GAIN * WIDTHS[0] * math.exp(-0.5)
    assert values["amplitude_mv"] == pytest.approx(1e3 * amplitude, abs=0.05)
    assert values["duration_ns"] == pytest.approx(1e9 * derivative_duration(WIDTHS[1]), abs=5e-4)
    assert values["net_area_pct"] < 0.5
    assert values["tuning_ratio"] == pytest.approx(1.5, abs=1e-3)

    lines = point_lines(derivative_run)
    assert [line[0] for line in lines] == [0, 1]
    for (_, duration, positive, negative, _), width in zip(lines, WIDTHS):
        assert duration == pytest.approx(1e9 * derivative_duration(width), abs=2e-4)
        assert positive == pytest.approx(1e12 * derivative_fwhm(width), abs=0.2)
        assert negative == pytest.approx(1e12 * derivative_fwhm(width), abs=0.2)


def test_mexican_hat_correlation(shapes_run):
    hats = [line[4] for line in point_lines(shapes_run)[:2]]
    assert hats == pytest.approx([1, 1], abs=0.01)


def test_gaussian_correlation(shapes_run):
    # For x = exp(-t^2/2a^2) and a hat of width b, the integral of x g is
    # sqrt(2 pi) (c - c^3/b^2) with 1/c^2 = 1/a^2 + 1/b^2. The energy of x is
    # sqrt(pi) a and that of g is (3/4) sqrt(pi) b, from the Gaussian moments
    # of (1 - u^2)^2 = 1 - 2 u^2 + u^4.
    a = SIGMA

    def corr(b):
        c = math.sqrt(a * a * b * b / (a * a + b * b))
        top = abs(math.sqrt(2 * math.pi) * (c ** 3 / b ** 2 - c))
        return top / math.sqrt(math.sqrt(math.pi) * a * 0.75 * math.sqrt(math.pi) * b)

    widths = a * np.logspace(-1, 1, 201)
    coarse = int(np.argmax([corr(b) for b in widths]))
    bounds = (widths[max(coarse - 1, 0)], widths[min(coarse + 1, widths.size - 1)])
    best = -minimize_scalar(lambda b: -corr(b), bounds=bounds, method="bounded").fun
    assert best == pytest.approx(0.8307, abs=1e-3)
    assert point_lines(shapes_run)[2][4] == pytest.approx(best, abs=0.01)


def brute_force_derivative_correlation():
    t = np.arange(-10, 10, 0.01)
    x = t * np.exp(-t * t / 2)
    best = 0.0
    for width in np.arange(0.5, 2.5, 0.01):
        g = (1 - (t / width) ** 2) * np.exp(-(t / width) ** 2 / 2)
        product = np.correlate(x, g, mode="same")
        best = max(best, np.max(np.abs(product)) / math.sqrt(np.sum(x * x) * np.sum(g * g)))
    return best


def test_first_derivative_correlation(shapes_run):
    expected = brute_force_derivative_correlation()
    assert expected == pytest.approx(0.85, abs=0.01)
    assert point_lines(shapes_run)[3][4] == pytest.approx(expected, abs=0.02)
    assert figures(shapes_run)["correlation"] == pytest.approx(expected, abs=0.02)


# ----------------------------------------------------------------------------
# Dead lobes and missing edges
# ----------------------------------------------------------------------------

def test_dead_lobe(tmp_path):
    both = build_run(tmp_path / "both", dict(lower=0.0, fre_flat=True), dict(lower=0.0))
    first = build_run(tmp_path / "first", dict(lower=0.0), dict(lower=1.0))
    both, first = [figures(result) for result in run_together(both, first)]
    assert both["tuning_ratio"] == 0
    assert both["return_spacing_ps"] == -100000
    assert first["tuning_ratio"] == 0


# A shorted tail in cell 1 leaves FRE and SFE flat and no pulse at all.
def test_no_pulse(tmp_path):
    flat = dict(shape="none", fre_flat=True)
    values = figures(run_script(build_run(tmp_path / "run", flat, flat, flat)))
    assert values["amplitude_mv"] == 0
    assert values["duration_ns"] == 0
    assert values["tuning_ratio"] == 0
    assert values["return_spacing_ps"] == -100000
    assert values["correlation"] == 0
    assert values["net_area_pct"] == 100
    assert values["nonlinearity_pct"] == 100


# A fall of FRE while the trigger is still high is no return edge, so the
# spacing is taken from the fall after the falling trigger edge.
def test_return_after_falling_trigger(tmp_path):
    folder = build_run(tmp_path / "run", dict(fre_glitch=True, spacings=(70e-12, 90e-12)), dict())
    assert figures(run_script(folder))["return_spacing_ps"] == pytest.approx(70, abs=0.1)


# ----------------------------------------------------------------------------
# Limits of the rows
# ----------------------------------------------------------------------------

LIMITS = [
    # figure, limit, passing side, just inside, just outside
    ("duration_ns",       1.5,  "max", 1.49, 1.51),
    ("amplitude_mv",      150,  "min", 151,  149),
    ("tuning_ratio",      1.5,  "min", 1.52, 1.48),
    ("supply_ma",         5,    "max", 4.95, 5.05),
    ("ringing_pct",       10,   "max", 9.5,  10.5),
    ("return_spacing_ps", 50,   "min", 51,   49),
    ("vtune_error_mv",    10,   "max", 9.5,  10.5),
    ("idle_error_mv",     50,   "max", 49,   51),
    ("op_excursion_v",    0.1,  "max", 0.09, 0.11),
]


def limit_points(target, low):
    last = 1e-9 * target["duration_ns"] / (2 * outer_root(0.1))
    first = last / target["tuning_ratio"]
    common = dict(supply=1e-3 * target["supply_ma"] - SPIKE,
                  bump=target["ringing_pct"] / 100,
                  spacings=(80e-12, 1e-12 * target["return_spacing_ps"]),
                  vtune_error=1e-3 * target["vtune_error_mv"],
                  idle=(-1 if low else 1) * 1e-3 * target["idle_error_mv"],
                  op_node=-target["op_excursion_v"] if low else VDD + target["op_excursion_v"])
    return [dict(common, width=width, gain=slope(1e-3 * target["amplitude_mv"], width))
            for width in (first, last)]


@pytest.mark.parametrize("low", [False, True], ids=["high", "low"])
def test_limits(tmp_path, low):
    columns = {"inside": 3, "outside": 4}
    targets = {side: {row[0]: row[column] for row in LIMITS} for side, column in columns.items()}
    folders = [build_run(tmp_path / side, *limit_points(targets[side], low)) for side in columns]
    for side, result in zip(columns, run_together(*folders)):
        values = figures(result)
        for figure, limit, passing, *_ in LIMITS:
            expected = targets[side][figure]
            if figure == "idle_error_mv" and low:
                expected, limit, passing = -expected, -limit, "min"
            assert values[figure] == pytest.approx(expected, rel=1e-3), figure
            passes = values[figure] <= limit if passing == "max" else values[figure] >= limit
            assert passes == (side == "inside"), figure


# ----------------------------------------------------------------------------
# Picks over the span
# ----------------------------------------------------------------------------

def net_area(lower):
    upper = outer_root(0.1)
    early = outer_root(0.1 / lower)
    positive = 1 - math.exp(-upper ** 2 / 2)
    return 100 * abs(positive - lower * (1 - math.exp(-early ** 2 / 2))) / positive


# The default gain gives 200 mV peak to peak, less when the early lobe is
# scaled down.
PICKS = [
    # first point, second point, expected picks
    (dict(width=150e-12, lower=0.9, supply=3e-3, bump=0.08, vtune_error=3e-3,
          idle=30e-3, op_node=VDD + 0.05, spacings=(80e-12, 60e-12)),
     dict(width=100e-12, lower=0.8, supply=4e-3, bump=0.05, vtune_error=7e-3,
          idle=-40e-3, op_node=-0.08, spacings=(70e-12, 90e-12)),
     dict(duration_ns=1e9 * derivative_duration(150e-12, lower=0.9), amplitude_mv=180,
          supply_ma=4 + 1e3 * SPIKE, ringing_pct=8, net_area_pct=net_area(0.8),
          vtune_error_mv=7, idle_error_mv=-40, op_excursion_v=0.08,
          return_spacing_ps=60)),
    (dict(shape="hat", spacings=(60e-12, 80e-12), idle=40e-3),
     dict(spacings=(90e-12, 70e-12), idle=-30e-3),
     dict(correlation=0.849, return_spacing_ps=60, idle_error_mv=40)),
    (dict(spacings=(80e-12, -30e-12)),
     dict(spacings=(70e-12, 90e-12)),
     dict(return_spacing_ps=-30)),
]


@pytest.mark.parametrize("first, second, expected", PICKS, ids=["mixed", "shape", "reversed_edges"])
def test_picks(tmp_path, first, second, expected):
    forward = build_run(tmp_path / "forward", first, second)
    reverse = build_run(tmp_path / "reverse", second, first)
    for result in run_together(forward, reverse):
        values = figures(result)
        for figure, value in expected.items():
            tolerance = 0.01 if figure == "correlation" else 1e-3 * abs(value)
            assert values[figure] == pytest.approx(value, abs=tolerance), figure


def test_nonlinearity(tmp_path):
    widths = (100e-12, 130e-12, 140e-12)
    settings = (0.4, 0.6, 0.8)
    curved = build_run(tmp_path / "curved", *[dict(width=width, vsrc=setting)
                                              for width, setting in zip(widths, settings)])
    flat = build_run(tmp_path / "flat", dict(vsrc=0.4), dict(vsrc=0.6), dict(vsrc=0.8))
    curved, flat = [figures(result) for result in run_together(curved, flat)]
    assert curved["nonlinearity_pct"] == pytest.approx(25, abs=0.01)
    assert flat["nonlinearity_pct"] == 100


# The mismatch bench runs the span ends alone, as points 0 and 4.
def test_span_ends(tmp_path):
    folder = build_run(tmp_path / "run", *[dict(gain=GAIN, width=width) for width in WIDTHS],
                       indices=(0, 4))
    result = run_script(folder)
    values = figures(result)
    assert values["tuning_ratio"] == pytest.approx(1.5, abs=1e-3)
    assert values["duration_ns"] == pytest.approx(1e9 * derivative_duration(WIDTHS[1]), abs=5e-4)
    assert values["duration_check_pct"] < 0.05
    assert [line[0] for line in point_lines(result)] == [0, 4]


# ----------------------------------------------------------------------------
# Second method
# ----------------------------------------------------------------------------

def test_second_method_agrees(derivative_run):
    values = figures(derivative_run)
    assert values["duration_check_pct"] < 0.05
    assert values["amplitude_check_pct"] < 0.05


def test_second_method_doubled_duration(tmp_path):
    measures = (1, 2 * derivative_duration(150e-12), 0.2)
    folder = build_run(tmp_path / "run", dict(), dict(width=150e-12), measures=measures)
    values = figures(run_script(signoff_dir=folder))
    assert values["duration_check_pct"] == pytest.approx(50, abs=0.05)
    assert values["amplitude_check_pct"] < 0.05


def test_second_method_found_no_pulse(tmp_path):
    folder = build_run(tmp_path / "run", dict(), dict(width=150e-12), measures=(1, 0.0, 0.0))
    values = figures(run_script(folder))
    assert values["duration_check_pct"] == 100
    assert values["amplitude_check_pct"] == 100


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------

def edit(name, number, change):
    def apply(folder):
        lines = (folder / name).read_text().splitlines()
        lines[number] = change(lines[number], lines)
        (folder / name).write_text("\n".join(lines) + "\n")
    return apply


def put(name, number, field, text):
    def change(line, lines):
        fields = line.split()
        fields[field] = text
        return " ".join(fields)
    return edit(name, number, change)


def rename(name, old, new):
    return edit(name, 0, lambda line, lines: " ".join(new if word == old else word
                                                      for word in line.split()))


def drop_field(name, number):
    return edit(name, number, lambda line, lines: line.rsplit(None, 1)[0])


def repeat_time(name, number):
    return edit(name, number, lambda line, lines: " ".join([lines[number - 1].split()[0],
                                                            *line.split()[1:]]))


def remove(*names):
    def apply(folder):
        for name in names:
            (folder / name).unlink()
    return apply


def blank(name):
    def apply(folder):
        (folder / name).write_text("")
    return apply


def shorten(name, stop):
    def apply(folder):
        header, *rows = (folder / name).read_text().splitlines()
        kept = [row for row in rows if float(row.split()[0]) < stop]
        (folder / name).write_text("\n".join([header, *kept]) + "\n")
    return apply


def with_points(points, change=None):
    def apply(folder):
        if change:
            change(folder)
        return points
    return apply


def add_copy(name, copy):
    def apply(folder):
        (folder / copy).write_text((folder / name).read_text())
    return apply


def add_row(name):
    def apply(folder):
        lines = (folder / name).read_text().splitlines()
        (folder / name).write_text("\n".join([*lines, lines[1]]) + "\n")
    return apply


TWO = [dict(), dict()]

BROKEN = [
    # case, points, change of the folder, file named in the message
    ("no_points",     TWO,                       remove("monocycle_0.dat", "monocycle_1.dat"),
     "monocycle_"),
    ("single_point",  [dict()],                  with_points("0,1"),                    "monocycle_1.dat"),
    ("gap",           [dict()] * 3,              remove("monocycle_1.dat"),             "monocycle_1.dat"),
    ("empty",         TWO,                       blank("monocycle_1.dat"),              "monocycle_1.dat"),
    ("column",        TWO,                       rename("monocycle_0.dat", "v(trig)", "v(trg)"),
     ("monocycle_0.dat", "signal trig")),
    ("signal_inner",  TWO,                       rename("monocycle_1.dat", "v(xdut.fre)", "v(xdut.frx)"),
     ("monocycle_1.dat", "signal fre")),
    ("signal_source", TWO,                       rename("monocycle_0.dat", "i(vsupply)", "i(vsource)"),
     ("monocycle_0.dat", "signal vsupply")),
    ("signal_twice",  TWO,                       rename("monocycle_0.dat", "v(vdd)", "v(xdut.load)"),
     ("monocycle_0.dat", "signal load twice")),
    ("fields",        TWO,                       drop_field("monocycle_1.dat", 40),     "monocycle_1.dat"),
    ("text",          TWO,                       put("monocycle_1.dat", 40, 3, "1.0e-0x"), "monocycle_1.dat"),
    ("nan",           TWO,                       put("monocycle_0.dat", 40, 1, "nan"),  "monocycle_0.dat"),
    ("inf",           TWO,                       put("monocycle_0.dat", 40, 2, "-inf"), "monocycle_0.dat"),
    ("time_order",    TWO,                       repeat_time("monocycle_1.dat", 41),    "monocycle_1.dat"),
    ("no_trigger",    [dict(), dict(trigger=False)], None,                              "monocycle_1.dat"),
    ("short",         TWO,                       shorten("monocycle_1.dat", 90e-9),     "monocycle_1.dat"),
    ("op_missing",    TWO,                       remove("op_1.dat"),                    "op_1.dat"),
    ("op_vdd",        TWO,                       rename("op_0.dat", "vdd", "vcc"),      "op_0.dat"),
    ("meas_missing",  TWO,                       remove("measures.dat"),                "measures.dat"),
    ("meas_garbled",  TWO,                       put("measures.dat", 1, 2, "1.2n"),     "measures.dat"),
    ("meas_point",    TWO,                       put("measures.dat", 1, 1, "2"),        "measures.dat"),
    ("meas_fraction", TWO,                       put("measures.dat", 1, 1, "0.5"),      "measures.dat"),
    ("meas_negative", TWO,                       put("measures.dat", 1, 2, "-1e-9"),    "measures.dat"),
    ("ends_default",  TWO,                       with_points("0,1,2,3,4"),              "monocycle_2.dat"),
    ("ends_extra",    TWO,                       with_points("0,4", add_copy("monocycle_0.dat", "monocycle_4.dat")),
     "monocycle_1.dat"),
    ("ends_meas",     TWO,                       with_points("0,1", put("measures.dat", 1, 1, "4")),
     "measures.dat"),
    ("points_one",    TWO,                       with_points("0"),                      "points '0'"),
    ("points_order",  TWO,                       with_points("1,0"),                    "points '1,0'"),
    ("points_twice",  TWO,                       with_points("0,1,1"),                  "points '0,1,1'"),
    ("points_minus",  TWO,                       with_points("-1,1"),                   "points '-1,1'"),
    ("points_text",   TWO,                       with_points("0;1"),                    "points '0;1'"),
    ("points_empty",  TWO,                       with_points(""),                       "points ''"),
    ("stim_missing",  TWO,                       remove("stimulus.dat"),                "stimulus.dat"),
    ("stim_empty",    TWO,                       blank("stimulus.dat"),                 "stimulus.dat"),
    ("stim_text",     TWO,                       put("stimulus.dat", 1, 1, "1e-7x"),    "stimulus.dat"),
    ("stim_nan",      TWO,                       put("stimulus.dat", 1, 2, "nan"),      "stimulus.dat"),
    ("stim_fields",   TWO,                       drop_field("stimulus.dat", 1),         "stimulus.dat"),
    ("stim_column",   TWO,                       rename("stimulus.dat", "point_stride", "stride"),
     ("stimulus.dat", "point_stride")),
    ("stim_rows",     TWO,                       add_row("stimulus.dat"),               "stimulus.dat"),
]


@pytest.mark.parametrize("case, points, change, named", BROKEN, ids=[row[0] for row in BROKEN])
def test_broken_input(tmp_path, case, points, change, named):
    folder = build_run(tmp_path / "run", *points)
    override = change(folder) if change else None
    result = run_script(folder, points=override)
    assert result.returncode != 0
    for text in (named,) if isinstance(named, str) else named:
        assert text in result.stderr
    assert " = " not in result.stdout


# ----------------------------------------------------------------------------
# Stimulus of the run
# ----------------------------------------------------------------------------

# each limit of the stimulus just past it
STIMULUS_LIMITS = [
    ("period_zero",    (0.0, WINDOW, 2, 1),              "trigger period"),
    ("window_zero",    (PERIOD, 0.0, 2, 1),              "pulse window"),
    ("window_long",    (PERIOD, 1.001 * PERIOD, 2, 1),   "pulse window"),
    ("points_one",     (PERIOD, WINDOW, 1, 1),           "span points"),
    ("points_part",    (PERIOD, WINDOW, 2.5, 1),         "span points"),
    ("stride_zero",    (PERIOD, WINDOW, 2, 0),           "stride"),
    ("stride_part",    (PERIOD, WINDOW, 2, 1.5),         "stride"),
    ("stride_single",  (PERIOD, WINDOW, 5, 5),           "fewer than two"),
]


@pytest.mark.parametrize("case, stimulus, named", STIMULUS_LIMITS,
                         ids=[row[0] for row in STIMULUS_LIMITS])
def test_stimulus_limits(tmp_path, case, stimulus, named):
    result = run_script(build_run(tmp_path / "run", *TWO, stimulus=stimulus))
    assert result.returncode != 0
    assert "stimulus.dat" in result.stderr and named in result.stderr
    assert " = " not in result.stdout


# A window as long as the period is the longest allowed, and one that ends
# before the pulse, 2 ns after the trigger edge, finds none.
def test_stimulus_window(tmp_path):
    full = build_run(tmp_path / "full", *TWO, stimulus=(PERIOD, PERIOD, 2, 1))
    short = build_run(tmp_path / "short", *TWO, stimulus=(PERIOD, 1e-9, 2, 1))
    full, short = [figures(result) for result in run_together(full, short)]
    assert full["duration_ns"] == pytest.approx(1e9 * derivative_duration(100e-12), abs=5e-4)
    assert short["duration_ns"] == 0
    assert short["amplitude_mv"] < 1


# The period of the stimulus sets the span of the supply mean, which then
# leaves out the spike at the pulse, and the spacing of an edge that never
# returns.
def test_stimulus_period(tmp_path):
    folder = build_run(tmp_path / "run", dict(fre_flat=True), dict(),
                       stimulus=(50e-9, WINDOW, 2, 1))
    values = figures(run_script(folder))
    assert values["supply_ma"] == pytest.approx(2.0, abs=1e-4)
    assert values["return_spacing_ps"] == -50000


# The deck's stride gives the span ends alone, and --points stands in for a
# stimulus whose points do not match the files.
def test_stimulus_points(tmp_path):
    ends = [dict(gain=GAIN, width=width) for width in WIDTHS]
    folder = build_run(tmp_path / "run", *ends, indices=(0, 4), stimulus=(PERIOD, WINDOW, 5, 1))
    missing = run_script(folder)
    assert missing.returncode != 0
    assert "monocycle_1.dat" in missing.stderr
    values = figures(run_script(folder, points="0,4"))
    assert values["tuning_ratio"] == pytest.approx(1.5, abs=1e-3)


def test_no_folder():
    result = run_script()
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_missing_folder(tmp_path):
    result = run_script(tmp_path / "absent")
    assert result.returncode != 0
    assert "absent" in result.stderr
