"""AC bench of a capacitor array netlist: what each top-plate port sees, and which units it drives."""

import math
from dataclasses import dataclass

from elect.sizing.tables import SimulationError, run_deck

FREQUENCY_HZ = 1e6
CAP_LIBRARY = "cornerCAP.lib"
CAP_CORNER = "cap_typ"

# The kit's cap_cmim puts 55 mOhm between PLUS and its internal node 1, so
# with 1 V on a port that node sits at 1 V in every unit whose top plate is on
# that port, and at 0 V in a unit that has its bottom plate there.
TOP_NODE = "1"
DRIVEN_V = 0.5


@dataclass(frozen=True)
class Reading:
    farad: float
    driven: tuple[str, ...]


def subcircuit(netlist: str) -> tuple[str, list[str], list[str]]:
    """Name, ports and instance names of the one subcircuit in a netlist."""
    lines = [line.split() for line in netlist.splitlines() if line.strip() and not line.startswith("*")]
    heads = [words for words in lines if words[0].lower() == ".subckt"]
    if len(heads) != 1 or len(heads[0]) < 3:
        raise SimulationError(f"the netlist holds {len(heads)} .subckt lines, expected one with ports")
    units = [words[0] for words in lines if words[0][0] in "Xx"]
    if not units:
        raise SimulationError(f"the subcircuit {heads[0][1]} holds no instance")
    if len({unit.lower() for unit in units}) != len(units):
        raise SimulationError(f"the subcircuit {heads[0][1]} repeats an instance name")
    return heads[0][1], heads[0][2:], units


def bench_deck(netlist: str, tops: list[str]) -> tuple[str, list[str]]:
    """One copy of the subcircuit for each top port, driven there with every
    other port grounded. Returns the deck and its output vector names."""
    name, ports, units = subcircuit(netlist)
    missing = [port for port in tops if port not in ports]
    if missing:
        raise SimulationError(f"the subcircuit {name} has no port {', '.join(missing)}")
    lines = [f"* capacitance at the top-plate ports of {name}, {FREQUENCY_HZ:g} Hz",
             f".lib {CAP_LIBRARY} {CAP_CORNER}", netlist]
    vectors, measures = [], []
    for copy, port in enumerate(tops):
        nodes = [f"drive{copy}" if other == port else "0" for other in ports]
        lines += [f"vdrive{copy} drive{copy} 0 dc 0 ac 1", f"xcopy{copy} {' '.join(nodes)} {name}"]
        vectors.append(f"c{copy}")
        measures.append(f"let c{copy} = mag(i(vdrive{copy})) / (2 * pi * {FREQUENCY_HZ:g})")
        for index, unit in enumerate(units):
            vectors.append(f"u{copy}_{index}")
            measures.append(f"let u{copy}_{index} = mag(v(xcopy{copy}.{unit.lower()}.{TOP_NODE}))")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}", *measures,
              "wrdata bench.txt " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(lines), vectors


def read_bench(text: str, vectors: list[str]) -> dict[str, float]:
    """The single AC point of wrdata output, by vector name."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    expected = ["frequency"] + vectors
    if not lines or lines[0] != expected:
        raise SimulationError(f"ngspice output header {lines[:1]} is not {expected[:4]} ...")
    if len(lines) != 2 or len(lines[1]) != len(expected):
        raise SimulationError(f"ngspice wrote {len(lines) - 1} rows, expected one of {len(expected)} values")
    try:
        values = [float(word) for word in lines[1]]
    except ValueError as error:
        raise SimulationError(f"cannot read the ngspice output row {' '.join(lines[1])!r}") from error
    if not all(math.isfinite(value) for value in values):
        raise SimulationError("ngspice output holds a value that is not finite")
    if abs(values[0] / FREQUENCY_HZ - 1) > 1e-9:
        raise SimulationError(f"ngspice ran at {values[0]:g} Hz, not {FREQUENCY_HZ:g} Hz")
    return dict(zip(expected[1:], values[1:]))


def measure(netlist: str, tops: list[str]) -> dict[str, Reading]:
    """Capacitance and top-plate-driven units seen at each top port, from one ngspice run."""
    _, _, units = subcircuit(netlist)
    deck, vectors = bench_deck(netlist, tops)
    values = read_bench(run_deck(deck, "bench.txt"), vectors)
    readings = {}
    for copy, port in enumerate(tops):
        driven = tuple(unit for index, unit in enumerate(units) if values[f"u{copy}_{index}"] > DRIVEN_V)
        readings[port] = Reading(values[f"c{copy}"], driven)
    return readings


def problems(readings: dict[str, Reading], hand: dict[str, tuple[int, float]],
             tolerance: float = 0.05) -> list[str]:
    """Where the bench disagrees with the hand figures, given as units and farad for each top port."""
    found = []
    for port, (count, farad) in hand.items():
        if port not in readings:
            found.append(f"{port}: no reading")
            continue
        reading = readings[port]
        if len(reading.driven) != count:
            found.append(f"{port} drives {len(reading.driven)} units by their top plate, the hand count is {count}")
        error = round(reading.farad / farad - 1, 9)
        if not abs(error) <= tolerance:
            found.append(f"{port} sees {reading.farad * 1e15:.2f} fF, {error * 100:+.2f} % from the hand "
                         f"{farad * 1e15:.2f} fF")
    return found
