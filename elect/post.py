"""Figures of the ac, loop and step benches, read from the files that their decks write.

signoff runs ``python3 -m elect.post BENCH`` in the project root after each
run of the deck, with the run folder in SIGNOFF_DIR, and judges the
``name = value`` lines that it prints.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from elect.sizing.margins import (crossings, gain_bandwidth, phase_crossings, phase_margin, read_wrdata,
                                  wrdata_rows)

# the ac bench's first point, where the DC gain is read
DC_HZ = 1.0


def ac_figures(folder: Path) -> dict:
    freq, inp = read_wrdata(folder / "ac_inp.txt")
    freq_inn, inn = read_wrdata(folder / "ac_inn.txt")
    if len(freq_inn) != len(freq) or not np.allclose(freq_inn, freq, rtol=1e-9, atol=0):
        raise ValueError("the INP and INN runs were not swept over the same frequencies")
    if not math.isclose(freq[0], DC_HZ, rel_tol=1e-6):
        raise ValueError(f"the sweep starts at {freq[0]:g} Hz, not at {DC_HZ:g} Hz")
    return {
        "dc_gain_db": 20 * math.log10(abs(inp[0])),
        "gbw_inp_mhz": gain_bandwidth(freq, inp).value / 1e6,
        "gbw_inn_mhz": gain_bandwidth(freq, inn).value / 1e6,
    }


def gain_margin_db(freq, gain) -> float:
    """Least distance of |T| under 0 dB where the phase crosses 180 deg.

    Without such a crossing it is taken at the last point of the sweep.
    """
    found = phase_crossings(freq, gain)
    if not found:
        return float(-20 * math.log10(abs(np.asarray(gain)[-1])))
    return min(-item.gain_db for item in found)


def loop_figures(folder: Path) -> dict:
    freq, gain = read_wrdata(folder / "loop.txt")
    return {
        "gbw_mhz": gain_bandwidth(freq, gain).value / 1e6,
        "pm_deg": phase_margin(freq, gain).value,
        "gain_margin_db": gain_margin_db(freq, gain),
        "crossings": len(crossings(freq, gain)),
    }


# settling band, a fraction of the output step
SETTLE_BAND = 0.01

# the part after the second input edge against the part between the edges
SHORTEST_HALF = 0.9


def read_step(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Time, input and output from ngspice wrdata of two real vectors.

    wrdata repeats the time before each vector, so a line holds four columns.
    """
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    table = wrdata_rows(text, ("time", "input", "time", "output"), path.name)
    mismatched = np.flatnonzero(table[:, 0] != table[:, 2])
    if len(mismatched):
        raise ValueError(f"{path.name}: cannot read row {mismatched[0] + 1} as time, input, time, output, "
                         "the two times differ")
    if len(table) < 2:
        raise ValueError(f"{path.name} holds {len(table)} points")
    time = table[:, 0]
    if not np.all(np.isfinite(table)) or np.any(np.diff(time) <= 0):
        raise ValueError(f"{path.name} must be finite with time rising")
    return time, table[:, 1], table[:, 3]


def edges(time, signal) -> list[int]:
    """Index of the first sample past each crossing of the signal's mid level."""
    low, high = float(np.min(signal)), float(np.max(signal))
    if high - low <= 0:
        raise ValueError("the input never steps")
    above = signal > (low + high) / 2
    return [int(index) + 1 for index in np.flatnonzero(above[1:] != above[:-1])]


def first_past(time, out, start: int, level: float, rising: bool) -> float:
    """Time at which out first passes level after sample start, interpolated."""
    past = out[start:] >= level if rising else out[start:] <= level
    hits = np.flatnonzero(past)
    if len(hits) == 0:
        raise ValueError(f"the output never reaches {level:g} V")
    index = start + int(hits[0])
    if index == 0:
        return float(time[0])
    t0, t1, v0, v1 = time[index - 1], time[index], out[index - 1], out[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)) if v1 != v0 else float(t1)


def edge_figures(time, out, start: int, stop: int) -> tuple[bool, float, float]:
    """Direction, slew rate in V/us (10 to 90 %) and 1 % settling time in ns of one output edge.

    The step runs from the output at the input edge to the output at the last
    sample before the next edge.
    """
    begin, final = float(out[start - 1]), float(out[stop - 1])
    step = final - begin
    if step == 0:
        raise ValueError(f"the output does not move after the edge at {time[start]:g} s")
    rising = step > 0
    t10 = first_past(time, out, start, begin + 0.1 * step, rising)
    t90 = first_past(time, out, start, begin + 0.9 * step, rising)
    if t90 <= t10:
        raise ValueError(f"the edge at {time[start]:g} s has no rise time")
    slew = 0.8 * abs(step) / (t90 - t10) / 1e6

    outside = np.flatnonzero(np.abs(out[start:stop] - final) > SETTLE_BAND * abs(step))
    last = start + int(outside[-1]) + 1 if len(outside) else start
    settle = (time[min(last, stop - 1)] - time[start - 1]) * 1e9
    return rising, slew, float(settle)


def step_figures(folder: Path) -> dict:
    time, signal, out = read_step(folder / "step.txt")
    found = edges(time, signal)
    if len(found) != 2:
        raise ValueError(f"the input steps {len(found)} times, expected twice")

    # A file cut short during the second edge would still give figures, from the part written.
    first, second = time[found[1]] - time[found[0]], time[-1] - time[found[1]]
    if second < SHORTEST_HALF * first:
        raise ValueError(f"the file ends {second:g} s after the second input edge, "
                         f"against {first:g} s between the edges")
    bounds = [(found[0], found[1]), (found[1], len(time))]
    figures = {}
    for start, stop in bounds:
        rising, slew, settle = edge_figures(time, out, start, stop)
        name = "plus" if rising else "minus"
        if f"sr_{name}_vus" in figures:
            raise ValueError(f"both output edges are {'rising' if rising else 'falling'}")
        figures[f"sr_{name}_vus"] = slew
        figures[f"settle_{name}_ns"] = settle
    return {name: figures[name] for name in ("sr_plus_vus", "sr_minus_vus", "settle_plus_ns", "settle_minus_ns")}


BENCHES = {"ac": ac_figures, "loop": loop_figures, "step": step_figures}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m elect.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](Path(folder))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
