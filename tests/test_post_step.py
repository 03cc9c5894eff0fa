import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from elect import post

ROOT = Path(__file__).resolve().parents[1]

# the step deck in ns: 2 ns points to 41 us, and the 1 ns input edges at 1 and 21 us
SPACING = 2.0
EDGES = (1000.0, 21000.0)
GRID = np.union1d(np.arange(0, 41001, SPACING), [edge + 1 for edge in EDGES])
LOW, HIGH = 0.2, 0.6
STEP = HIGH - LOW

# a ring of two periods, late in each half
RING_AT, RING_PERIOD = 14000.0, 200.0

NAMES = ["sr_plus_vus", "sr_minus_vus", "settle_plus_ns", "settle_minus_ns"]
FIGURE_LINE = re.compile(r"^\s*\w+\s*=")


# Edge shapes, as the fraction of the step done at a time in ns after the input edge

def exponential(tau):
    return lambda elapsed: -np.expm1(-elapsed / tau)


def ramp(slope_vus):
    return lambda elapsed: np.minimum(elapsed * slope_vus / 1000 / STEP, 1.0)


def ringing(shape, amplitude):
    def ringed(elapsed):
        phase = (elapsed - RING_AT) / RING_PERIOD
        burst = np.where((phase >= 0) & (phase < 2), np.sin(2 * np.pi * phase), 0.0)
        return shape(elapsed) + amplitude * burst
    return ringed


def slew_of(tau):
    """10 to 90 % slope of a first-order edge in V/us."""
    return 0.8 * STEP / (tau * math.log(9)) * 1000


def settle_of(tau):
    """1 % settling time of a first-order edge in ns."""
    return tau * math.log(100)


def ring_exit(amplitude):
    """Time after the edge at which a ring past the band last comes back into it."""
    return RING_AT + RING_PERIOD * (1.75 + math.acos(post.SETTLE_BAND / amplitude) / (2 * math.pi))


def assert_settle(value, exact):
    # The reading is the first point back in the band, so it may lag the
    # crossing by up to one point.
    assert exact <= value <= exact + SPACING


# Waveforms

def stimulus(levels, edges=EDGES, grid=GRID):
    where, value = [grid[0]], [levels[0]]
    for edge, before, after in zip(edges, levels, levels[1:]):
        where += [edge, edge + 1]
        value += [before, after]
    return np.interp(grid, where + [grid[-1]], value + [levels[-1]])


def response(levels, shapes, edges=EDGES, grid=GRID):
    out = np.full(grid.shape, float(levels[0]))
    for edge, shape, final in zip(edges, shapes, levels[1:]):
        begin = out[np.searchsorted(grid, edge)]
        after = grid >= edge
        out[after] = begin + (final - begin) * shape(grid[after] - edge)
    return out


def write_rows(path, *columns):
    # same layout as ngspice wrdata, one "% .8e " field per column
    lines = ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    path.write_text("".join(line + "\n" for line in lines))


def step_folder(folder, inp, out, grid=GRID):
    seconds = grid * 1e-9
    write_rows(folder / "step.txt", seconds, inp, seconds, out)
    return folder


def inverter(folder, fall, rise, falling_first=True):
    """The bench's inverter, OUT falling first as in the deck or rising first."""
    if falling_first:
        return step_folder(folder, stimulus((LOW, HIGH, LOW)), response((HIGH, LOW, HIGH), (fall, rise)))
    return step_folder(folder, stimulus((HIGH, LOW, HIGH)), response((LOW, HIGH, LOW), (rise, fall)))


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main(["step"])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figure_lines(out):
    return [line for line in out.splitlines() if FIGURE_LINE.match(line)]


ORDERS = pytest.mark.parametrize("falling_first", [True, False], ids=["falling_first", "rising_first"])


# Hand figures

def test_hand_figures():
    assert post.SETTLE_BAND == 0.01
    assert slew_of(100) == pytest.approx(1.456382, abs=1e-6)
    assert settle_of(100) == pytest.approx(460.517, abs=1e-3)
    assert ring_exit(0.0101) == pytest.approx(14354.49, abs=0.01)


# First-order and slew-limited edges

@ORDERS
@pytest.mark.parametrize("fall, rise", [(150, 100), (100, 150)])
def test_first_order_edges(tmp_path, falling_first, fall, rise):
    figures = post.step_figures(inverter(tmp_path, exponential(fall), exponential(rise), falling_first))
    assert list(figures) == NAMES
    assert figures["sr_plus_vus"] == pytest.approx(slew_of(rise), rel=1e-4)
    assert figures["sr_minus_vus"] == pytest.approx(slew_of(fall), rel=1e-4)
    assert_settle(figures["settle_plus_ns"], settle_of(rise))
    assert_settle(figures["settle_minus_ns"], settle_of(fall))


@ORDERS
@pytest.mark.parametrize("fall, rise", [(1.23, 1.51), (1.51, 1.23)])
def test_slew_limited_edges(tmp_path, falling_first, fall, rise):
    figures = post.step_figures(inverter(tmp_path, ramp(fall), ramp(rise), falling_first))
    assert figures["sr_plus_vus"] == pytest.approx(rise, rel=1e-7)
    assert figures["sr_minus_vus"] == pytest.approx(fall, rel=1e-7)
    assert_settle(figures["settle_plus_ns"], 0.99 * STEP / rise * 1000)
    assert_settle(figures["settle_minus_ns"], 0.99 * STEP / fall * 1000)


# Settling band

@ORDERS
@pytest.mark.parametrize("edge", ["plus", "minus"])
@pytest.mark.parametrize("amplitude", [0.0099, 0.0101])
def test_late_ring_against_the_band(tmp_path, falling_first, edge, amplitude):
    tau = {"plus": 100, "minus": 150}
    shapes = {name: exponential(value) for name, value in tau.items()}
    shapes[edge] = ringing(shapes[edge], amplitude)

    figures = post.step_figures(inverter(tmp_path, shapes["minus"], shapes["plus"], falling_first))
    for name, value in tau.items():
        assert figures[f"sr_{name}_vus"] == pytest.approx(slew_of(value), rel=1e-4)
        if name == edge and amplitude > post.SETTLE_BAND:
            assert_settle(figures[f"settle_{name}_ns"], ring_exit(amplitude))
        else:
            assert_settle(figures[f"settle_{name}_ns"], settle_of(value))


@ORDERS
@pytest.mark.parametrize("edge", ["plus", "minus"])
def test_step_ends_at_the_last_point_of_the_half(tmp_path, falling_first, edge):
    # A late drift of 3 % of the step over 300 ns makes the step 1.03 times
    # the nominal one, and the edge settles only when about two thirds of the drift is done.
    tau, drift, drift_at, drift_time = 100, 0.03, 10000.0, 300.0
    shapes = {"plus": exponential(tau), "minus": exponential(tau)}
    settling = shapes[edge]
    shapes[edge] = lambda elapsed: settling(elapsed) + drift * np.clip((elapsed - drift_at) / drift_time, 0, 1)
    step = 1 + drift
    rise_time = tau * (math.log(1 / (1 - 0.9 * step)) - math.log(1 / (1 - 0.1 * step)))
    slew = 0.8 * step * STEP / rise_time * 1000
    done = 1 - post.SETTLE_BAND * step / drift
    assert done == pytest.approx(0.656667, abs=1e-6)

    figures = post.step_figures(inverter(tmp_path, shapes["minus"], shapes["plus"], falling_first))
    assert figures[f"sr_{edge}_vus"] == pytest.approx(slew, rel=1e-4)
    assert_settle(figures[f"settle_{edge}_ns"], drift_at + done * drift_time)

    # the other edge starts from the drifted level when it comes second
    other = "minus" if edge == "plus" else "plus"
    first = "minus" if falling_first else "plus"
    scale = step if edge == first else 1
    assert figures[f"sr_{other}_vus"] == pytest.approx(scale * slew_of(tau), rel=1e-4)
    assert_settle(figures[f"settle_{other}_ns"], settle_of(tau))


# Broken files

def good(folder):
    return inverter(folder, exponential(150), exponential(100))


def edit_lines(folder, change):
    path = folder / "step.txt"
    lines = path.read_text().splitlines(keepends=True)
    change(lines, len(lines) // 2)
    path.write_text("".join(lines))


def set_field(index, text):
    def change(lines, middle):
        fields = lines[middle].split()
        fields[index] = text
        lines[middle] = "".join(f" {field} " for field in fields) + "\n"
    return change


def drop_field(lines, middle):
    lines[middle] = "".join(f" {field} " for field in lines[middle].split()[:3]) + "\n"


def swap_lines(lines, middle):
    lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]


def repeat_line(lines, middle):
    lines.insert(middle, lines[middle])


def broken_file(change=None, text=None):
    def make(folder):
        if text is not None:
            (folder / "step.txt").write_text(text)
        else:
            edit_lines(good(folder), change)
    return make


def columns(count):
    def make(folder):
        seconds = GRID * 1e-9
        inp, out = stimulus((LOW, HIGH, LOW)), response((HIGH, LOW, HIGH), (exponential(150), exponential(100)))
        wanted = {3: (seconds, inp, out), 5: (seconds, inp, seconds, out, out)}[count]
        write_rows(folder / "step.txt", *wanted)
    return make


def waves(inp_levels, out_levels, edges=EDGES):
    def make(folder):
        shapes = [exponential(100)] * len(edges)
        step_folder(folder, stimulus(inp_levels, edges), response(out_levels, shapes, edges))
    return make


BROKEN = {
    "missing": (lambda folder: None, "cannot read"),
    "empty": (broken_file(text=""), "holds 0 points"),
    "one_point": (broken_file(text=" 0.00000000e+00  2.00000000e-01  0.00000000e+00  6.00000000e-01 \n"),
                  "holds 1 points"),
    "word": (broken_file(set_field(3, "out_v")), "cannot read"),
    "short_line": (broken_file(drop_field), "cannot read"),
    "three_columns": (columns(3), "cannot read"),
    "five_columns": (columns(5), "cannot read"),
    "output_time_late": (broken_file(set_field(2, "2.05020000e-05")), "cannot read"),
    "time_falls": (broken_file(swap_lines), "time rising"),
    "time_repeats": (broken_file(repeat_line), "time rising"),
    "nan_output": (broken_file(set_field(3, "nan")), "finite"),
    "nan_input": (broken_file(set_field(1, "nan")), "finite"),
    "inf_output": (broken_file(set_field(3, "inf")), "finite"),
    "input_never_steps": (waves((LOW, LOW, LOW), (HIGH, LOW, HIGH)), "never steps"),
    "input_steps_once": (waves((LOW, HIGH), (HIGH, LOW), EDGES[:1]), "expected twice"),
    "input_steps_three_times": (
        waves((LOW, HIGH, LOW, HIGH), (HIGH, LOW, HIGH, LOW), EDGES + (31000.0,)), "expected twice"),
    "output_does_not_move": (waves((LOW, HIGH, LOW), (0.4, 0.4, 0.4)), "does not move"),
    "second_edge_does_not_move": (waves((LOW, HIGH, LOW), (HIGH, LOW, LOW)), "does not move"),
    "both_edges_falling": (waves((LOW, HIGH, LOW), (HIGH, 0.4, LOW)), "both output edges are falling"),
    "both_edges_rising": (waves((LOW, HIGH, LOW), (LOW, 0.4, HIGH)), "both output edges are rising"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_file_fails_without_figures(tmp_path, monkeypatch, capsys, case):
    make, message = BROKEN[case]
    make(tmp_path)
    with pytest.raises(ValueError, match=message):
        post.step_figures(tmp_path)

    code, out, err = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figure_lines(out) == []
    assert err.startswith("error:")


# When a transient aborts with a timestep too small, ngspice still writes the
# points it has, so step.txt can end part way through an edge.
def test_file_ending_during_an_edge_is_refused(tmp_path, monkeypatch, capsys):
    kept = GRID <= EDGES[1] + 100
    inp = stimulus((LOW, HIGH, LOW))
    out = response((HIGH, LOW, HIGH), (exponential(150), exponential(100)))
    step_folder(tmp_path, inp[kept], out[kept], GRID[kept])
    with pytest.raises(ValueError):
        post.step_figures(tmp_path)

    code, out, _ = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figure_lines(out) == []


# Command line

def test_good_folder_prints_the_figures(tmp_path, monkeypatch, capsys):
    good(tmp_path)
    code, out, err = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert err == ""

    printed = {}
    for line in out.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, line
        printed[match[1]] = float(match[2])
    assert list(printed) == NAMES

    expected = post.step_figures(tmp_path)
    for name in NAMES:
        assert printed[name] == pytest.approx(expected[name], rel=1e-5)
    assert printed["sr_plus_vus"] == pytest.approx(slew_of(100), rel=1e-4)


def test_module_runs_as_signoff_calls_it(tmp_path):
    good(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    command = [sys.executable, "-m", "elect.post", "step"]

    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == NAMES

    (tmp_path / "step.txt").unlink()
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
