"""Crossings and margins of the ac and loop benches, read from the gains that their decks write.

signoff runs ``python3 -m elect.post BENCH`` in the project root after each
run of the deck, with the run folder in SIGNOFF_DIR, and judges the
``name = value`` lines that it prints.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from elect.sizing.margins import crossings, gain_bandwidth, phase_crossings, phase_margin, read_wrdata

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


BENCHES = {"ac": ac_figures, "loop": loop_figures}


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
