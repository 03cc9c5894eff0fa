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

# dec 200 from 1 Hz to 1 GHz, as in the ac and loop decks
SWEEP = np.logspace(0, 9, 9 * 200 + 1)
STEP = 9 / (len(SWEEP) - 1)

FIGURE_LINE = re.compile(r"^\s*\w+\s*=")


def polar(gain_db, phase_deg):
    return 10 ** (np.asarray(gain_db) / 20) * np.exp(1j * np.radians(phase_deg))


def log_line(points, freq=SWEEP):
    """dB or degrees piecewise linear in log f through (frequency, value) points."""
    where, value = zip(*points)
    return np.interp(np.log10(freq), np.log10(where), value)


def poles(freq, a0, *frequencies):
    gain = np.full(len(freq), a0, dtype=complex)
    for pole in frequencies:
        gain /= 1 + 1j * freq / pole
    return gain


def write_wrdata(path, freq, gain):
    # same layout as ngspice wrdata, one "% .8e " field per column
    lines = []
    for f, g in zip(freq, gain):
        lines.append("".join(f"{value: .8e} " for value in (f, g.real, g.imag)))
    path.write_text("\n".join(lines) + "\n")


def loop_folder(folder, gain, freq=SWEEP):
    write_wrdata(folder / "loop.txt", freq, gain)
    return folder


def ac_folder(folder, inp, inn, freq=SWEEP, freq_inn=None):
    write_wrdata(folder / "ac_inp.txt", freq, inp)
    write_wrdata(folder / "ac_inn.txt", freq if freq_inn is None else freq_inn, inn)
    return folder


def run_main(argv, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main(argv)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figure_lines(out):
    return [line for line in out.splitlines() if FIGURE_LINE.match(line)]


# Loop bench, hand-computed poles

def test_one_pole_loop(tmp_path):
    a0, pole = 1000.0, 1e3
    unity = pole * math.sqrt(a0 ** 2 - 1)
    margin = 180 - math.degrees(math.atan(unity / pole))
    last_db = 20 * math.log10(a0 / math.hypot(1, SWEEP[-1] / pole))

    figures = post.loop_figures(loop_folder(tmp_path, poles(SWEEP, a0, pole)))
    assert figures["gbw_mhz"] == pytest.approx(unity / 1e6, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert margin == pytest.approx(90.057, abs=1e-3)
    assert figures["gain_margin_db"] == pytest.approx(-last_db, abs=1e-3)
    assert figures["crossings"] == 1


def test_three_pole_loop(tmp_path):
    # With p2 = p3 the phase reaches -180 deg at f = p2 sqrt(1 + 2 p1 / p2).
    p1, p2 = 1e3, 4e6
    unity = 1e6
    a0 = math.hypot(1, unity / p1) * (1 + (unity / p2) ** 2)
    margin = 180 - math.degrees(math.atan(unity / p1) + 2 * math.atan(unity / p2))
    turn = p2 * math.sqrt(1 + 2 * p1 / p2)
    turn_gain = a0 / (math.hypot(1, turn / p1) * (1 + (turn / p2) ** 2))

    assert math.degrees(math.atan(turn / p1) + 2 * math.atan(turn / p2)) == pytest.approx(180)

    figures = post.loop_figures(loop_folder(tmp_path, poles(SWEEP, a0, p1, p2, p2)))
    assert figures["gbw_mhz"] == pytest.approx(1.0, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert margin == pytest.approx(61.985, abs=1e-3)
    assert figures["gain_margin_db"] == pytest.approx(-20 * math.log10(turn_gain), abs=0.02)
    assert figures["gain_margin_db"] == pytest.approx(17.54, abs=0.02)
    assert figures["crossings"] == 1


# Loop bench, several crossings

@pytest.mark.parametrize("first, second", [(-120, -150), (-150, -120)])
def test_least_margin_of_two_downward_crossings(tmp_path, first, second):
    gain_db = log_line([(1, 20), (1e4, -10), (1e5, 10), (1e7, -20), (1e9, -40)])
    phase = np.where(SWEEP < 1e4, first, second)

    figures = post.loop_figures(loop_folder(tmp_path, polar(gain_db, phase)))
    assert figures["pm_deg"] == pytest.approx(30, abs=1e-4)
    assert figures["gbw_mhz"] == pytest.approx(10 ** (4 * 20 / 30) / 1e6, rel=1e-6)
    assert figures["gain_margin_db"] == pytest.approx(40, abs=1e-4)
    assert figures["crossings"] == 3


@pytest.mark.parametrize("first, second", [(-6, -12), (-12, -6)])
def test_least_gain_margin_of_two_phase_crossings(tmp_path, first, second):
    # the phase passes -180 deg at 10 kHz and comes back at 1 MHz
    gain_db = log_line([(1, 60), (1e3, 0), (1e4, first), (1e6, second), (1e9, -60)])
    phase = log_line([(1, -90), (1e3, -120), (1e4, -180), (1e5, -210), (1e6, -180),
                      (1e7, -150), (1e9, -150)])

    figures = post.loop_figures(loop_folder(tmp_path, polar(gain_db, phase)))
    assert figures["gain_margin_db"] == pytest.approx(6, abs=1e-4)
    assert figures["gbw_mhz"] == pytest.approx(1e-3, rel=1e-6)
    assert figures["pm_deg"] == pytest.approx(60, abs=1e-4)
    assert figures["crossings"] == 1


@pytest.mark.parametrize("points, count", [
    ([(1, 20), (1e9, 20)], 0),
    ([(1, 20), (1e9, -20)], 1),
    ([(1, -10), (1e9, 10)], 1),
    ([(1, 20), (1e3, -10), (1e4, 10), (1e6, -10), (1e7, 10), (1e9, 10)], 4),
])
def test_crossings_count_up_and_down(tmp_path, points, count):
    gain = polar(log_line(points), np.full(SWEEP.shape, -90.0))
    assert post.loop_figures(loop_folder(tmp_path, gain))["crossings"] == count


def test_upward_crossing_alone_gives_the_bound(tmp_path):
    gain = polar(log_line([(1, -10), (1e9, 10)]), np.full(SWEEP.shape, -90.0))
    assert post.loop_figures(loop_folder(tmp_path, gain))["gbw_mhz"] == pytest.approx(1000)


# Loop bench, sweep bounds

def test_no_crossing_reads_the_last_point(tmp_path, monkeypatch, capsys):
    # a sweep that stops at 100 MHz, short of the unity crossing
    freq = np.logspace(0, 8, 8 * 200 + 1)
    phase = log_line([(1, -30), (1e8, -100)], freq)
    gain = polar(np.full(freq.shape, 20.0), phase)

    figures = post.loop_figures(loop_folder(tmp_path, gain, freq))
    assert figures["gbw_mhz"] == pytest.approx(100, rel=1e-8)
    assert figures["pm_deg"] == pytest.approx(80, abs=1e-4)
    assert figures["gain_margin_db"] == pytest.approx(-20, abs=1e-4)
    assert figures["crossings"] == 0

    code, out, _ = run_main(["loop"], tmp_path, monkeypatch, capsys)
    assert code == 0
    assert "gbw_mhz = 100\n" in out


def test_crossing_between_the_last_two_points(tmp_path):
    where = 9 - 0.5 * STEP
    gain_db = 5 * (where - np.log10(SWEEP))
    assert gain_db[-2] > 0 > gain_db[-1]

    figures = post.loop_figures(loop_folder(tmp_path, polar(gain_db, np.full(SWEEP.shape, -110.0))))
    assert figures["gbw_mhz"] == pytest.approx(10 ** where / 1e6, rel=1e-6)
    assert figures["gbw_mhz"] < 1000 * 10 ** (-STEP / 4)
    assert figures["pm_deg"] == pytest.approx(70, abs=1e-4)
    assert figures["crossings"] == 1


# Loop bench, phase past -180 deg

def test_phase_turn_above_unity_gives_negative_margins(tmp_path):
    # the phase reaches -180 at 100 kHz, where |T| is still 10 dB, and reads
    # -207 deg at the unity crossing of 1 MHz
    gain_db = log_line([(1, 40), (1e5, 10), (1e6, 0), (1e9, -60)])
    phase = log_line([(1, -90), (1e4, -150), (1e5, -180), (1e6, -207), (1e9, -270)])

    figures = post.loop_figures(loop_folder(tmp_path, polar(gain_db, phase)))
    assert figures["gbw_mhz"] == pytest.approx(1, rel=1e-6)
    assert figures["pm_deg"] == pytest.approx(-27, abs=1e-4)
    assert figures["gain_margin_db"] == pytest.approx(-10, abs=1e-3)
    assert figures["crossings"] == 1


# ac bench

def test_dc_gain_at_one_hertz(tmp_path):
    a0, pole = 1e5, 10.0
    expected = 20 * math.log10(a0) - 10 * math.log10(1 + (1 / pole) ** 2)
    folder = ac_folder(tmp_path, poles(SWEEP, a0, pole), -poles(SWEEP, a0, pole))
    assert post.ac_figures(folder)["dc_gain_db"] == pytest.approx(expected, abs=1e-5)
    assert expected == pytest.approx(99.9568, abs=1e-4)


def test_gain_bandwidth_of_each_path(tmp_path):
    inp_a0, inp_pole = 1e5, 10.0
    inn_a0, inn_pole = 3e4, 20.0
    folder = ac_folder(tmp_path, poles(SWEEP, inp_a0, inp_pole), -poles(SWEEP, inn_a0, inn_pole))

    figures = post.ac_figures(folder)
    assert figures["gbw_inp_mhz"] == pytest.approx(inp_pole * math.sqrt(inp_a0 ** 2 - 1) / 1e6, rel=1e-3)
    assert figures["gbw_inn_mhz"] == pytest.approx(inn_pole * math.sqrt(inn_a0 ** 2 - 1) / 1e6, rel=1e-3)
    assert figures["gbw_inn_mhz"] == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("flat", ["inp", "inn"])
def test_path_without_crossing_gives_the_bound(tmp_path, flat):
    crossing = poles(SWEEP, 1e5, 10.0)
    beyond = poles(SWEEP, 1e5, 1e5)
    inp, inn = (beyond, -crossing) if flat == "inp" else (crossing, -beyond)

    figures = post.ac_figures(ac_folder(tmp_path, inp, inn))
    assert figures[f"gbw_{flat}_mhz"] == pytest.approx(1000, rel=1e-8)
    other = "inn" if flat == "inp" else "inp"
    assert figures[f"gbw_{other}_mhz"] == pytest.approx(1, rel=1e-3)


@pytest.mark.parametrize("start", [10.0, 1.00001, 0.99999])
def test_sweep_not_starting_at_one_hertz_is_refused(tmp_path, start):
    freq = SWEEP * start
    gain = poles(freq, 1e5, 10.0)
    with pytest.raises(ValueError, match="starts at"):
        post.ac_figures(ac_folder(tmp_path, gain, -gain, freq))


def test_sweep_starting_at_one_hertz_in_ngspice_digits_is_taken(tmp_path):
    freq = SWEEP.copy()
    freq[0] = 1.0000001
    gain = poles(freq, 1e5, 10.0)
    post.ac_figures(ac_folder(tmp_path, gain, -gain, freq))


@pytest.mark.parametrize("freq_inn", [
    SWEEP[:-1],
    SWEEP * (1 + 1e-6),
    np.logspace(0, 9, 9 * 100 + 1),
])
def test_paths_over_different_frequencies_are_refused(tmp_path, freq_inn):
    inp = poles(SWEEP, 1e5, 10.0)
    inn = -poles(freq_inn, 1e5, 10.0)
    with pytest.raises(ValueError, match="same frequencies"):
        post.ac_figures(ac_folder(tmp_path, inp, inn, SWEEP, freq_inn))


# Command line

def good_loop(folder):
    return loop_folder(folder, poles(SWEEP, 1e3, 1e3, 4e6, 4e6))


def good_ac(folder):
    return ac_folder(folder, poles(SWEEP, 1e5, 10.0), -poles(SWEEP, 3e4, 20.0))


@pytest.mark.parametrize("argv", [[], ["noise"], ["ac", "loop"], ["AC"]])
def test_usage_error(tmp_path, monkeypatch, capsys, argv):
    code, out, err = run_main(argv, good_ac(good_loop(tmp_path)), monkeypatch, capsys)
    assert code == 2
    assert out == ""
    assert "usage" in err


@pytest.mark.parametrize("value", [None, ""])
def test_signoff_dir_unset(tmp_path, monkeypatch, capsys, value):
    good_loop(tmp_path)
    monkeypatch.chdir(tmp_path)
    if value is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", value)
    assert post.main(["loop"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


BROKEN = {
    "missing": None,
    "empty": "",
    "two columns": " 1.00000000e+00  1.00000000e+03 \n",
    "word": " 1.00000000e+00  nan_gain  0.00000000e+00 \n",
    "nan": " 1.00000000e+00  nan  0.00000000e+00 \n",
}


@pytest.mark.parametrize("bench, name", [("loop", "loop.txt"), ("ac", "ac_inp.txt"), ("ac", "ac_inn.txt")])
@pytest.mark.parametrize("broken", BROKEN)
def test_broken_file_fails_without_figures(tmp_path, monkeypatch, capsys, bench, name, broken):
    good_ac(good_loop(tmp_path))
    path = tmp_path / name
    text = BROKEN[broken]
    if text is None:
        path.unlink()
    elif broken == "empty":
        path.write_text(text)
    else:
        # one bad line in the middle of a good file
        lines = path.read_text().splitlines(keepends=True)
        lines[len(lines) // 2] = text
        path.write_text("".join(lines))

    code, out, err = run_main([bench], tmp_path, monkeypatch, capsys)
    assert code != 0
    assert figure_lines(out) == []
    assert err.startswith("error:")


def test_missing_folder_fails(tmp_path, monkeypatch, capsys):
    code, out, _ = run_main(["loop"], tmp_path / "absent", monkeypatch, capsys)
    assert code != 0
    assert figure_lines(out) == []


@pytest.mark.parametrize("bench, names", [
    ("ac", ["dc_gain_db", "gbw_inp_mhz", "gbw_inn_mhz"]),
    ("loop", ["gbw_mhz", "pm_deg", "gain_margin_db", "crossings"]),
])
def test_good_folder_prints_the_figures(tmp_path, monkeypatch, capsys, bench, names):
    good_ac(good_loop(tmp_path))
    code, out, err = run_main([bench], tmp_path, monkeypatch, capsys)
    assert code == 0
    assert err == ""

    lines = out.splitlines()
    assert len(lines) == len(names)
    printed = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, line
        printed[match[1]] = float(match[2])
    assert list(printed) == names

    expected = post.BENCHES[bench](tmp_path)
    for name in names:
        assert math.isfinite(printed[name])
        assert printed[name] == pytest.approx(expected[name], rel=1e-5)


def run_module(bench, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "elect.post", bench], cwd=ROOT, env=env,
                          capture_output=True, text=True, check=False)


def test_module_runs_as_signoff_calls_it(tmp_path):
    good_ac(tmp_path)
    result = run_module("ac", tmp_path)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == \
        ["dc_gain_db", "gbw_inp_mhz", "gbw_inn_mhz"]

    (tmp_path / "ac_inn.txt").unlink()
    result = run_module("ac", tmp_path)
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
