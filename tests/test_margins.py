import math

import numpy as np
import pytest

from elect.sizing.margins import (crossings, gain_bandwidth, phase_crossings, phase_margin,
                                  read_wrdata)

FREQ = np.logspace(2, 9, 7 * 200 + 1)


def polar(gain_db, phase_deg):
    return 10 ** (np.asarray(gain_db) / 20) * np.exp(1j * np.radians(phase_deg))


def log_line(points):
    """dB or degrees piecewise linear in log f through (frequency, value) points."""
    where, value = zip(*points)
    return np.interp(np.log10(FREQ), np.log10(where), value)


# Two-pole loop

def test_two_pole_loop_crossing_and_margin():
    p1, p2 = 1e3, 1e6

    # a0 puts the unity crossing exactly on the second pole
    a0 = math.hypot(1, p2 / p1) * math.sqrt(2)
    gain = a0 / ((1 + 1j * FREQ / p1) * (1 + 1j * FREQ / p2))
    expected = 180 - math.degrees(math.atan(p2 / p1)) - 45

    [only] = crossings(FREQ, gain)
    assert only.down
    assert only.freq == pytest.approx(p2, rel=1e-3)
    assert only.margin_deg == pytest.approx(expected, abs=0.05)
    assert expected == pytest.approx(45.057, abs=1e-3)
    assert gain_bandwidth(FREQ, gain).value == pytest.approx(p2, rel=1e-3)
    assert not gain_bandwidth(FREQ, gain).at_bound

    pm = phase_margin(FREQ, gain)
    assert pm.value == pytest.approx(expected, abs=0.05)
    assert not pm.at_bound
    assert phase_crossings(FREQ, gain) == []


def test_third_pole_past_unity_keeps_the_margin_positive():
    p1, p2, p3 = 1e3, 1e6, 3e6
    gain = 1e3 / ((1 + 1j * FREQ / p1) * (1 + 1j * FREQ / p2) * (1 + 1j * FREQ / p3))
    [only] = crossings(FREQ, gain)
    expected = 180 - sum(math.degrees(math.atan(only.freq / pole)) for pole in (p1, p2, p3))

    [turn] = phase_crossings(FREQ, gain)
    assert turn.gain_db < 0
    assert phase_margin(FREQ, gain).value == pytest.approx(expected, abs=0.05)
    assert 0 < expected < 90


# Several crossings

@pytest.mark.parametrize("first, second", [(-120, -150), (-150, -120)])
def test_least_margin_of_two_downward_crossings(first, second):
    gain_db = log_line([(1e2, 20), (1e4, -10), (1e5, 10), (1e7, -20), (1e9, -40)])
    phase = np.where(FREQ < 1e4, first, second)
    gain = polar(gain_db, phase)

    found = crossings(FREQ, gain)
    assert [item.down for item in found] == [True, False, True]
    assert found[0].freq == pytest.approx(10 ** (2 + 2 * 20 / 30), rel=1e-6)
    assert found[2].freq == pytest.approx(10 ** (5 + 2 * 10 / 30), rel=1e-6)
    assert found[0].margin_deg == pytest.approx(180 + first)
    assert found[2].margin_deg == pytest.approx(180 + second)
    assert phase_margin(FREQ, gain).value == pytest.approx(30)
    assert gain_bandwidth(FREQ, gain).value == pytest.approx(found[0].freq)


# Sweep bounds

def test_no_crossing_returns_the_bound():
    gain = polar(np.full(FREQ.shape, 20.0), np.full(FREQ.shape, -100.0))
    assert crossings(FREQ, gain) == []
    gbw = gain_bandwidth(FREQ, gain)
    pm = phase_margin(FREQ, gain)
    assert (gbw.value, gbw.at_bound) == (FREQ[-1], True)
    assert pm.value == pytest.approx(80)
    assert pm.at_bound


def test_crossing_exactly_at_the_last_point():
    freq = np.logspace(3, 6, 301)
    gain = np.logspace(1, 0, 301) * np.exp(-1j * np.radians(135))
    assert abs(gain[-1]) == pytest.approx(1, abs=1e-15)
    gbw = gain_bandwidth(freq, gain)
    assert gbw.value == pytest.approx(freq[-1], rel=1e-9)
    assert not gbw.at_bound
    pm = phase_margin(freq, gain)
    assert pm.value == pytest.approx(45)
    assert not pm.at_bound


# Phase past -180 deg

def test_phase_past_minus_180_above_unity_is_unstable():
    # the phase reaches -180 at 1e5 Hz, where |T| is still 10 dB, and reads
    # -207 deg at the unity crossing of 1e6 Hz, which wraps to +153
    gain_db = log_line([(1e2, 40), (1e5, 10), (1e6, 0), (1e9, -60)])
    phase = log_line([(1e2, -90), (1e4, -150), (1e5, -180), (1e6, -207), (1e9, -270)])
    gain = polar(gain_db, phase)

    [only] = crossings(FREQ, gain)
    assert only.freq == pytest.approx(1e6, rel=1e-6)
    assert only.margin_deg == pytest.approx(27)
    [turn] = phase_crossings(FREQ, gain)
    assert turn.freq == pytest.approx(1e5, rel=1e-3)
    assert turn.gain_db == pytest.approx(10, abs=0.01)
    assert phase_margin(FREQ, gain).value == pytest.approx(-27)


def test_phase_at_minus_180_reads_zero_margin():
    gain_db = log_line([(1e2, 20), (1e9, -50)])
    gain = polar(gain_db, np.full(FREQ.shape, -180.0))
    assert crossings(FREQ, gain)[0].margin_deg == pytest.approx(0, abs=1e-9)


# Garbled input

@pytest.mark.parametrize("freq, gain", [
    ([1e3, 1e4, 1e5], [10, np.nan, 0.1]),
    ([1e3, np.inf, 1e5], [10, 1, 0.1]),
    ([1e3, 1e4, 1e5], [10, 1]),
    ([1e3], [10]),
    ([1e5, 1e4, 1e3], [10, 1, 0.1]),
    ([1e3, 1e3, 1e5], [10, 1, 0.1]),
])
def test_garbled_input_is_refused(freq, gain):
    for function in (crossings, phase_crossings, gain_bandwidth, phase_margin):
        with pytest.raises(ValueError):
            function(freq, gain)


# ngspice wrdata

def test_wrdata_is_read(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" 1.00000000e+02  1.80480074e+03 -2.32668037e+02 \n"
                    " 1.01157945e+02  1.80411368e+03 -2.35272621e+02 \n")
    freq, gain = read_wrdata(path)
    assert list(freq) == [100.0, 101.157945]
    assert gain[1] == 1804.11368 - 235.272621j


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "1e2 3 4\n1e3 2\n",
    "frequency t t\n1e2 3 4\n",
    "1e2 3 4 1e2 5 6\n",
])
def test_bad_wrdata_is_refused(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_missing_wrdata_is_refused(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")
