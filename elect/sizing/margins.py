"""Unity-gain bandwidth and phase margin of a simulated loop gain T(f)."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


@dataclass(frozen=True)
class Crossing:
    """One unity crossing of |T|, with the angle between T and -1 there in degrees."""

    freq: float
    down: bool
    margin_deg: float


@dataclass(frozen=True)
class PhaseCrossing:
    """One crossing of the wrapped phase through +-180 deg, with |T| there in dB."""

    freq: float
    gain_db: float


@dataclass(frozen=True)
class Reading:
    """A figure of the loop, where at_bound says that no crossing was found and
    the value was taken at the end of the sweep instead."""

    value: float
    at_bound: bool


def checked(freq, gain) -> tuple[np.ndarray, np.ndarray]:
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or gain.ndim != 1:
        raise ValueError("frequency and gain must be one-dimensional")
    if len(freq) != len(gain):
        raise ValueError(f"{len(freq)} frequencies but {len(gain)} gains")
    if len(freq) < 2:
        raise ValueError(f"{len(freq)} points, at least 2 are needed")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(gain)):
        raise ValueError("frequency or gain holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(gain == 0):
        raise ValueError("the gain is exactly zero at some frequency")
    return freq, gain


def wrapped(phase_deg: float) -> float:
    """Phase folded into -180..180 deg."""
    return (phase_deg + 180.0) % 360.0 - 180.0


def margin(phase_deg: float) -> float:
    return 180.0 - abs(wrapped(phase_deg))


def unwrapped_phase(gain: np.ndarray) -> np.ndarray:
    return np.degrees(np.unwrap(np.angle(gain)))


def crossings(freq, gain) -> list[Crossing]:
    freq, gain = checked(freq, gain)
    gain_db = 20 * np.log10(np.abs(gain))
    phase = unwrapped_phase(gain)
    log_f = np.log10(freq)
    found = []
    for i in range(len(freq) - 1):
        above, next_above = gain_db[i] > 0, gain_db[i + 1] > 0
        if above == next_above:
            continue

        # dB is linear in log f between two points of the sweep
        fraction = gain_db[i] / (gain_db[i] - gain_db[i + 1])
        where = 10 ** (log_f[i] + fraction * (log_f[i + 1] - log_f[i]))
        phase_there = phase[i] + fraction * (phase[i + 1] - phase[i])
        found.append(Crossing(float(where), bool(above), float(margin(phase_there))))
    return found


def phase_crossings(freq, gain) -> list[PhaseCrossing]:
    freq, gain = checked(freq, gain)
    gain_db = 20 * np.log10(np.abs(gain))
    phase = unwrapped_phase(gain)
    log_f = np.log10(freq)

    # Turns counts the odd multiples of 180 deg below the phase, so that it
    # changes exactly where the wrapped phase jumps between +180 and -180.
    turns = np.floor((phase + 180.0) / 360.0)
    found = []
    for i in range(len(freq) - 1):
        if turns[i] == turns[i + 1]:
            continue
        edge = 360.0 * max(turns[i], turns[i + 1]) - 180.0
        fraction = (edge - phase[i]) / (phase[i + 1] - phase[i])
        where = 10 ** (log_f[i] + fraction * (log_f[i + 1] - log_f[i]))
        found.append(PhaseCrossing(float(where),
                                   float(gain_db[i] + fraction * (gain_db[i + 1] - gain_db[i]))))
    return found


def gain_bandwidth(freq, gain) -> Reading:
    """The lowest downward unity crossing, or the last frequency when there is none."""
    down = [item.freq for item in crossings(freq, gain) if item.down]
    if not down:
        return Reading(float(np.asarray(freq, dtype=float)[-1]), True)
    return Reading(float(min(down)), False)


def phase_margin(freq, gain) -> Reading:
    """The least margin over every downward unity crossing, negative when the
    phase passes -180 deg while |T| is still above 0 dB.

    Without a downward crossing the margin is taken at the last point.
    """
    freq, gain = checked(freq, gain)
    down = [item.margin_deg for item in crossings(freq, gain) if item.down]
    if down:
        reading = Reading(min(down), False)
    else:
        reading = Reading(float(margin(math.degrees(np.angle(gain[-1])))), True)
    if any(item.gain_db > 0 for item in phase_crossings(freq, gain)):
        return Reading(-reading.value, reading.at_bound)
    return reading


def read_wrdata(path) -> tuple[np.ndarray, np.ndarray]:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    return parse_wrdata(text, str(path))


def wrdata_rows(text: str, what: tuple, source: str = "wrdata") -> np.ndarray:
    """The lines of ngspice wrdata as a table with one column for each name in what.

    There is no header, because wr_vecnames is left unset.
    """
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != len(what):
            raise ValueError(f"{source}:{number}: cannot read {line!r} as {', '.join(what)}")
        rows.append(values)
    return np.array(rows).reshape(len(rows), len(what))


def parse_wrdata(text: str, source: str = "wrdata") -> tuple[np.ndarray, np.ndarray]:
    """Frequency and complex gain from ngspice wrdata of one complex vector."""
    table = wrdata_rows(text, ("frequency", "real", "imaginary"), source)
    if not len(table):
        raise ValueError(f"{source} holds no data")
    return checked(table[:, 0], table[:, 1] + 1j * table[:, 2])
