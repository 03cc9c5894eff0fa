import math
import re
import tomllib

import klayout.db as db
import pytest

from elect.cells import cells
from elect.draw import nm
from elect.primitives import ResistorArray
from elect.primitives.resistor_array import row_order
from elect.sizing.tables import SimulationError, run_deck

CELL = next(cell for cell in cells() if cell.name == "ota3_resistors")


# Parameter checks

RANGES = [
    ("w", 0.495, 0.5, "0.5 to 10.0 um"),
    ("w", 10.005, 10.0, "0.5 to 10.0 um"),
    ("l", 0.955, 0.96, "0.96 to 100.0 um"),
    ("l", 100.005, 100.0, "0.96 to 100.0 um"),
]


@pytest.mark.parametrize("parameter, refused, accepted, allowed", RANGES,
                         ids=[f"{parameter}-{refused}" for parameter, refused, _, _ in RANGES])
def test_size_past_limit_refused_and_limit_accepted(parameter, refused, accepted, allowed):
    with pytest.raises(ValueError, match=rf"^{parameter} = {refused} um is outside the allowed range {allowed}$"):
        ResistorArray("unit", **{parameter: refused})

    assert getattr(ResistorArray("unit", **{parameter: accepted}), parameter) == accepted


COUNTS = [
    ("segments", 0, 1, "1 to 64"),
    ("segments", -1, 1, "1 to 64"),
    ("segments", 65, 64, "1 to 64"),
    ("resistors", 0, 1, "1 to 4"),
    ("resistors", 5, 4, "1 to 4"),
]


@pytest.mark.parametrize("parameter, refused, accepted, allowed", COUNTS,
                         ids=[f"{parameter}-{refused}" for parameter, refused, _, _ in COUNTS])
def test_count_past_limit_refused_and_limit_accepted(parameter, refused, accepted, allowed):
    with pytest.raises(ValueError, match=rf"^{parameter} = {refused} is outside the allowed range {allowed}$"):
        ResistorArray("unit", **{parameter: refused})

    assert getattr(ResistorArray("unit", **{parameter: accepted}), parameter) == accepted


@pytest.mark.parametrize("parameter, value", [
    ("w", "0.5"), ("w", (0.5,)), ("w", None), ("w", True), ("l", "22.1u"), ("l", [22.1]),
])
def test_size_of_wrong_type_refused(parameter, value):
    with pytest.raises(ValueError, match=rf"^{parameter} = {re.escape(repr(value))} is not a number"):
        ResistorArray("unit", **{parameter: value})


@pytest.mark.parametrize("parameter, value", [
    ("segments", 4.0), ("segments", "4"), ("segments", (4,)), ("segments", True),
    ("resistors", 2.5), ("resistors", "two"), ("resistors", None),
])
def test_count_of_wrong_type_refused(parameter, value):
    with pytest.raises(ValueError, match=rf"^{parameter} = {re.escape(repr(value))} is not a whole count"):
        ResistorArray("unit", **{parameter: value})


@pytest.mark.parametrize("parameter, value", [("w", 0.5025), ("w", 0.503), ("l", 22.101), ("l", 1.0025)])
def test_size_off_grid_refused(parameter, value):
    with pytest.raises(ValueError, match=rf"^{parameter} = {value} um is off the 0.005 um grid$"):
        ResistorArray("unit", **{parameter: value})


def test_ports_follow_resistor_count():
    assert ResistorArray("unit").ports == ["A1", "B1", "A2", "B2", "VSS"]
    assert ResistorArray("unit", resistors=3).ports == ["A1", "B1", "A2", "B2", "A3", "B3", "VSS"]


# Row order

def test_row_order_of_two_resistors():
    letters = ["D" if place is None else "AB"[place[0]] for place in row_order(2, 4)]
    assert "".join(letters) == "DABBAABBAD"


def test_row_order_of_odd_segments_ends_in_half_group():
    letters = ["D" if place is None else "ABC"[place[0]] for place in row_order(3, 3)]
    assert "".join(letters) == "DABCCBAABCD"


# Geometry traced through the drawing

def metal_index(polygons: list[db.Polygon], region: db.Region, what: str) -> int:
    """Index of the one Metal1 polygon that a region touches."""
    touched = [index for index, polygon in enumerate(polygons)
               if not region.interacting(db.Region(polygon)).is_empty()]
    if len(touched) != 1:
        raise ValueError(f"{what} touches {len(touched)} Metal1 pieces")
    return touched[0]


def traced(drawing, primitive) -> tuple[list[db.Box], dict[int, list[int]], list[int]]:
    """Bodies in row order, the bodies of each resistor from A to B, and the dummies.

    Each body joins the Metal1 over its two end contacts. A port reaches its
    Metal1 through the Via1 under its Metal2 label.
    """
    metal1 = list(drawing.region("Metal1.drawing").each())
    metal2 = list(drawing.region("Metal2.drawing").each())
    contacts = drawing.region("Cont.drawing")
    vias = drawing.region("Via1.drawing")
    bodies = sorted((polygon.bbox() for polygon in drawing.region("PolyRes.drawing").each()),
                    key=lambda box: box.left)

    ends = []
    for index, body in enumerate(bodies):
        pair = []
        for low, high in ((body.bottom - 500, body.bottom), (body.top, body.top + 500)):
            cut = contacts & db.Region(db.Box(body.left, low, body.right, high))
            if cut.is_empty():
                raise ValueError(f"body {index} has no end contact")
            pair.append(metal_index(metal1, cut, f"the end of body {index}"))
        ends.append(tuple(pair))

    nets = {}
    metal2_pin = drawing.kit.layers["Metal2.text"]
    metal1_pin = drawing.kit.layers["Metal1.text"]
    for layer, text in drawing.texts():
        point = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
        if layer == metal1_pin:
            nets[text.string] = metal_index(metal1, point, text.string)
        elif layer == metal2_pin:
            track = [polygon for polygon in metal2 if not point.interacting(db.Region(polygon)).is_empty()]
            if len(track) != 1:
                raise ValueError(f"{text.string} sits on {len(track)} Metal2 pieces")
            nets[text.string] = metal_index(metal1, vias.interacting(db.Region(track[0])), text.string)

    used, resistors = set(), {}
    for resistor in range(primitive.resistors):
        net, chain = nets[f"A{resistor + 1}"], []
        while not chain or net != nets[f"B{resistor + 1}"]:
            step = [index for index, pair in enumerate(ends) if net in pair and index not in used]
            if len(step) != 1:
                raise ValueError(f"R{resistor + 1} goes on into {len(step)} bodies after {len(chain)}")
            used.add(step[0])
            chain.append(step[0])
            bottom, top = ends[step[0]]
            net = top if net == bottom else bottom
        resistors[resistor] = chain
    dummies = [index for index, pair in enumerate(ends) if pair == (nets["VSS"], nets["VSS"])]
    return bodies, resistors, dummies


ARRAYS = [CELL, ResistorArray("odd", l=1.5, segments=3, resistors=3),
          ResistorArray("least", w=0.5, l=0.96, segments=1, resistors=1),
          ResistorArray("widest", w=10.0, l=100.0, segments=2, resistors=1)]


@pytest.mark.parametrize("primitive", ARRAYS, ids=[array.name for array in ARRAYS])
def test_segments_of_each_resistor_and_dummies(draw, primitive):
    bodies, resistors, dummies = traced(draw(primitive), primitive)

    assert len(bodies) == primitive.resistors * primitive.segments + 2
    assert [len(chain) for chain in resistors.values()] == [primitive.segments] * primitive.resistors
    assert dummies == [0, len(bodies) - 1]


@pytest.mark.parametrize("primitive", ARRAYS, ids=[array.name for array in ARRAYS])
def test_every_segment_the_same_size(draw, primitive):
    bodies, _, _ = traced(draw(primitive), primitive)

    assert {(body.width(), body.height()) for body in bodies} == {(nm(primitive.w), nm(primitive.l))}


def test_cell_interleaved_with_centroids_together(draw):
    bodies, resistors, _ = traced(draw(CELL), CELL)
    owner = {index: resistor for resistor, chain in resistors.items() for index in chain}

    assert "".join("AB"[owner[index]] for index in range(1, len(bodies) - 1)) == "ABBA" * 8
    first, second = ([bodies[index].center().x for index in resistors[resistor]] for resistor in (0, 1))
    assert sum(first) == sum(second)


def test_cut_link_is_seen(draw):
    primitive = ResistorArray("unit", l=2.0, segments=4)
    drawing = draw(primitive)
    bodies, _, _ = traced(drawing, primitive)

    # cut the Metal1 above the top end of R1's first segment
    top = bodies[1].top
    end = db.Region(db.Box(bodies[1].left, top, bodies[1].right, top + 1000))
    layer = drawing.layout.layer(*drawing.kit.layers["Metal1.drawing"])
    for shape in list(drawing.cell.shapes(layer).each()):
        if not end.interacting(db.Region(shape.polygon)).is_empty():
            drawing.cell.shapes(layer).erase(shape)

    with pytest.raises(ValueError, match="^R1 goes on into 0 bodies after 1$"):
        traced(drawing, primitive)


def p_ring(drawing) -> db.Region:
    return (drawing.region("Activ.drawing") & drawing.region("pSD.drawing")).merged()


@pytest.mark.parametrize("primitive", ARRAYS, ids=[array.name for array in ARRAYS])
def test_ring_closed_around_the_row(draw, primitive):
    drawing = draw(primitive)
    ring = p_ring(drawing)
    holes = list(ring.holes().each())

    assert ring.count() == 1
    assert len(holes) == 1
    assert (drawing.region("PolyRes.drawing") - db.Region(holes[0])).is_empty()


def test_open_ring_has_no_hole():
    ring = db.Region([db.Box(0, 0, 3000, 360), db.Box(0, 0, 360, 3000), db.Box(0, 2640, 3000, 3000),
                      db.Box(2640, 0, 3000, 2500)]).merged()
    assert list(ring.holes().each()) == []


@pytest.mark.parametrize("primitive", ARRAYS, ids=[array.name for array in ARRAYS])
def test_ports_labelled_at_the_edges(draw, primitive):
    drawing = draw(primitive)
    frame = drawing.region("prBoundary.drawing").bbox()
    pins = {metal: drawing.region(f"Metal{metal}.pin") for metal in (1, 2)}
    layers = {drawing.kit.layers[f"Metal{metal}.text"]: metal for metal in (1, 2)}

    found = {}
    for layer, text in drawing.texts():
        metal = layers[layer]
        under = [polygon.bbox() for polygon in pins[metal].each()
                 if polygon.bbox().contains(db.Point(text.x, text.y))]
        assert len(under) == 1, text.string
        found[text.string] = (metal, under[0])
    assert sorted(found) == sorted(primitive.ports)

    for port, (metal, pin) in found.items():
        if port == "VSS":
            assert metal == 1
        elif port.startswith("A"):
            assert (metal, pin.left) == (2, frame.left)
        else:
            assert (metal, pin.right) == (2, frame.right)


# Resistance of the cell at tt

# Hand figure of one segment at tt and 27 C, from the kit's model files:
#   rsh_rhigh = 1360 ohm per square (cornerRES.lib, res_typ)
#   the rhigh subcircuit narrows the body by 0.04 um (weff = w - 0.04e-6),
#   and the rmod_rhigh model card by 0.04 um more (xw = -0.04)
#   each end adds rz = rzspec / w, with rzspec = 80e-6 ohm m
# so a segment is 1360 * l / (w - 0.08) + 2 * 80 / w ohm, w and l in um.
# For the cell, w = 0.5 and l = 16.305: 1360 * 16.305 / 0.42 = 52799 ohm of body
# and 2 * 160 = 320 ohm of ends, 53119 ohm a segment and 849.9 kOhm for 16.
SHEET_OHM = 1360.0
SUBCIRCUIT_NARROWING_UM = 0.04
MODEL_NARROWING_UM = 0.04
END_OHM_M = 80e-6
TOLERANCE = 0.05
VOLTS = 0.1


def hand_ohms(w: float, l: float, segments: int) -> float:
    body = SHEET_OHM * l / (w - SUBCIRCUIT_NARROWING_UM - MODEL_NARROWING_UM)
    segment = body + 2 * END_OHM_M / (w * 1e-6)
    return segments * segment


def agrees(simulated: float, hand: float) -> bool:
    return simulated > 0 and abs(simulated - hand) <= TOLERANCE * hand


def test_hand_constants_are_the_kit_model(kit):
    models = kit.root / "libs.tech" / "ngspice" / "models"
    corners = (models / "cornerRES.lib").read_text()
    typical = re.search(r"\.LIB res_typ\n(.*?)\.ENDL res_typ\n", corners, re.S).group(1)
    assert float(re.search(r"rsh_rhigh\s*=\s*(\S+)", typical).group(1)) == SHEET_OHM

    library = (models / "resistors_mod.lib").read_text()
    rhigh = re.search(r"\.subckt rhigh .*?\.ends rhigh", library, re.S).group(0)
    assert float(re.search(r"\+weff=w-(\S+)", rhigh).group(1)) == SUBCIRCUIT_NARROWING_UM * 1e-6
    assert float(re.search(r"\+xw=(\S+)", rhigh).group(1)) == -MODEL_NARROWING_UM
    assert float(re.search(r"\+rzspec=(\S+)", rhigh).group(1)) == END_OHM_M
    assert re.search(r"\+rz=rzspec/w-\(postsim>0\)", rhigh)
    assert re.search(r"\+rc=rz\n", rhigh)


def test_hand_figure_within_one_percent_of_design_point(root):
    design = tomllib.loads((root / "elect" / "sizing" / "ota3.toml").read_text())

    assert CELL.resistors == 2
    assert hand_ohms(CELL.w, CELL.l, CELL.segments) == pytest.approx(design["r_ohm"], rel=0.01)


def drop_segment(netlist: str, resistor: int, segments: int) -> str:
    """The netlist with the last segment of a resistor removed and the one before ending at B."""
    last = f"XR{resistor}_{segments} "
    before = f"N{resistor}_{segments - 1}"
    lines = [line for line in netlist.splitlines() if not line.startswith(last)]
    return "\n".join(" ".join(f"B{resistor}" if word == before else word for word in line.split(" "))
                     for line in lines) + "\n"


def double_segment(netlist: str, resistor: int, segments: int) -> str:
    """The netlist with the last segment of a resistor counted twice in series."""
    last = f"XR{resistor}_{segments} "
    lines = []
    for line in netlist.splitlines():
        if line.startswith(last):
            name, start, end, *rest = line.split()
            lines.append(" ".join([name, start, f"N{resistor}_twice", *rest]))
            lines.append(" ".join([f"XR{resistor}_{segments + 1}", f"N{resistor}_twice", end, *rest]))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def renamed(netlist: str, name: str, new: str) -> str:
    return re.sub(rf"^\.subckt {name} ", f".subckt {new} ", netlist, flags=re.M)


def resistance_deck(variants: dict[str, str], primitive) -> tuple[str, list[str]]:
    """One deck that holds every variant with VOLTS across each resistor, B and VSS grounded."""
    lines = [f"* resistance of {primitive.name} and its variants at tt", ".lib cornerRES.lib res_typ", ".temp 27"]
    names = []
    for variant, netlist in variants.items():
        lines.append(renamed(netlist, primitive.name, f"{primitive.name}_{variant}"))
        nodes = []
        for port in primitive.ports:
            if port.startswith("A"):
                lines.append(f"v{variant}_{port.lower()} {variant}_{port.lower()} 0 {VOLTS}")
                names.append(f"i(v{variant}_{port.lower()})")
                nodes.append(f"{variant}_{port.lower()}")
            else:
                nodes.append("0")
        lines.append(f"x{variant} {' '.join(nodes)} {primitive.name}_{variant}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12", "op", "wrdata ohms.txt " + " ".join(names), ".endc", ".end", ""]
    return "\n".join(lines), names


def read_currents(text: str, names: list[str]) -> dict[str, float]:
    """Currents from the wrdata file of an op run: a header line and one line of values."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise SimulationError(f"the op output has {len(lines)} lines, not a header and one row")
    header, values = lines
    missing = [name for name in names if name not in header]
    if missing:
        raise SimulationError(f"the op output has no {', '.join(missing)}")
    try:
        currents = {name: float(value) for name, value in zip(header, values)}
    except ValueError as error:
        raise SimulationError(f"cannot read the op output line {' '.join(values)!r}") from error
    if not all(math.isfinite(currents[name]) for name in names):
        raise SimulationError("the op output holds a value that is not finite")
    return {name: currents[name] for name in names}


@pytest.fixture(scope="module")
def simulated() -> dict[str, list[float]]:
    """Ohms of each resistor of the cell, of a copy with R1 a segment short and one with R1 a segment long."""
    netlist = CELL.netlist()
    variants = {"built": netlist,
                "short": drop_segment(netlist, 1, CELL.segments),
                "long": double_segment(netlist, 1, CELL.segments)}
    deck, names = resistance_deck(variants, CELL)
    currents = read_currents(run_deck(deck, "ohms.txt"), names)
    ohms = {}
    for variant in variants:
        ohms[variant] = [VOLTS / -currents[f"i(v{variant}_a{resistor + 1})"] for resistor in range(CELL.resistors)]
    return ohms


def test_cell_resistors_agree_with_hand_figure(simulated):
    hand = hand_ohms(CELL.w, CELL.l, CELL.segments)

    for ohms in simulated["built"]:
        assert agrees(ohms, hand), f"{ohms:.0f} ohm against {hand:.0f} ohm by hand"
    first, second = simulated["built"]
    assert first == pytest.approx(second, rel=1e-9)


def test_segment_short_or_twice_fails_the_figure_check(simulated):
    hand = hand_ohms(CELL.w, CELL.l, CELL.segments)

    assert not agrees(simulated["short"][0], hand)
    assert not agrees(simulated["long"][0], hand)
    assert agrees(simulated["short"][1], hand)
    assert agrees(simulated["long"][1], hand)


def test_wrong_netlists_differ_by_one_segment():
    netlist = CELL.netlist()
    count = len([line for line in netlist.splitlines() if line.startswith("XR1_")])

    assert len([line for line in drop_segment(netlist, 1, 16).splitlines() if line.startswith("XR1_")]) == count - 1
    assert len([line for line in double_segment(netlist, 1, 16).splitlines() if line.startswith("XR1_")]) == count + 1


@pytest.mark.parametrize("simulated_ohms, hand, expected", [
    (1000.0, 1000.0, True), (1050.0, 1000.0, True), (950.0, 1000.0, True),
    (1050.5, 1000.0, False), (949.5, 1000.0, False), (0.0, 0.0, False), (-1000.0, -1000.0, False),
    (math.nan, 1000.0, False), (math.inf, 1000.0, False),
])
def test_figure_check_limits(simulated_ohms, hand, expected):
    assert agrees(simulated_ohms, hand) is expected


@pytest.mark.parametrize("text", [
    "",
    " a1 i(va1)\n",
    " a1 i(va1)\n 0.1 -2.8e-05\n 0.1 -2.8e-05\n",
    " a1 i(vb1)\n 0.1 -2.8e-05\n",
    " a1 i(va1)\n 0.1 nan\n",
    " a1 i(va1)\n 0.1 -2.8e-05x\n",
    " a1 i(va1)\n 0.1\n",
])
def test_garbled_op_output_refused(text):
    with pytest.raises(SimulationError):
        read_currents(text, ["i(va1)"])


def test_op_output_read():
    assert read_currents(" a1 i(va1)\n 0.1 -2.5e-05\n", ["i(va1)"]) == {"i(va1)": -2.5e-05}


def test_missing_op_output_refused():
    deck, names = resistance_deck({"built": ResistorArray("unit", l=2.0, segments=1).netlist()},
                                  ResistorArray("unit", l=2.0, segments=1))
    with pytest.raises(SimulationError, match="wrote no ohms.txt"):
        run_deck(deck.replace("wrdata ohms.txt", "wrdata other.txt"), "ohms.txt")
