"""Reading a GDS for the checks, and the nets of its drawn shapes."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from elect.kit import DBU_UM, Kit

GDS_HEADER = b"\x00\x06\x00\x02"

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
STACK = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
DRAWN = ("Activ", "GatPoly", "pSD", "NWell") + STACK


class InputError(RuntimeError):
    pass


@dataclass(frozen=True)
class Options:
    inputs: frozenset = frozenset({"INP", "INN", "BA", "BB"})
    vdd: frozenset = frozenset({"VDD"})
    vss: frozenset = frozenset({"VSS"})


@dataclass(frozen=True, order=True)
class Net:
    """An extracted net, named by its labels or by KLayout ($12).

    Two islands that carry one label but have no drawn path between them
    are two nets in the kit's deck, so the index keeps them apart here too.
    """

    name: str
    index: int


@dataclass
class Result:
    """What one check found in one cell. Figures are in nm, None where nothing was measured."""

    check: str
    passed: bool
    summary: str
    figures: dict = field(default_factory=dict)
    nets: tuple = ()


def read_gds(path, kit: Kit) -> db.Layout:
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if not head:
        raise InputError(f"{path}: the file is empty")

    # KLayout also takes CIF, DXF and other text formats, so a text file
    # could pass as a layout. Only a GDS HEADER record is let through.
    if head != GDS_HEADER:
        raise InputError(f"{path}: not a GDS file, it does not start with a HEADER record")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: cannot read the GDS: {error}") from None

    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise InputError(f"{path}: database unit {layout.dbu} um, the checks need {DBU_UM} um")
    if not layout.top_cells():
        raise InputError(f"{path}: the file holds no top cell")
    known = set(kit.layers.values())
    unknown = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in known:
            continue
        if any(not cell.shapes(index).is_empty() for cell in layout.each_cell()):
            unknown.add((info.layer, info.datatype))
    if unknown:
        names = ", ".join(f"{layer}/{datatype}" for layer, datatype in sorted(unknown))
        raise InputError(f"{path}: shapes on layers that the kit does not name: {names}")
    return layout


def labels(net: str) -> frozenset:
    """The label texts of a net; a generated name ($12) has none."""
    if net.startswith("$"):
        return frozenset()
    return frozenset(net.split(","))


def within(net: str, names: frozenset) -> bool:
    """True when the net is labelled and every label of it is one of names."""
    found = labels(net)
    return bool(found) and found <= names


class Flat:
    """A flattened copy of one top cell, its merged layers and its nets named by its own labels."""

    def __init__(self, kit: Kit, layout: db.Layout, cell: db.Cell):
        self.kit = kit
        self.name = cell.name
        self.layout = db.Layout()
        self.layout.dbu = layout.dbu
        self.cell = self.layout.create_cell(cell.name)
        self.cell.copy_tree(cell)

        # Nets take their names from the top cell's labels, as in LVS. A
        # group cell's port labels (S, G) would otherwise name nets of a
        # block that joins them to others.
        texts = [self.index(f"{metal}.text") for metal in METALS]
        for child in self.cell.called_cells():
            for index in texts:
                self.layout.cell(child).shapes(index).clear()
        self.cell.flatten(True)
        self._regions = {}
        self._nets = None

    def index(self, name: str) -> int:
        """Layer index of 'Name' (drawing) or 'Name.purpose', made empty when missing."""
        key = name if "." in name else f"{name}.drawing"
        return self.layout.layer(*self.kit.layers[key])

    def region(self, name: str) -> db.Region:
        if name not in self._regions:
            self._regions[name] = db.Region(self.cell.begin_shapes_rec(self.index(name))).merged()
        return self._regions[name]

    def nets(self, layer: str) -> list[tuple[Net, db.Region]]:
        """The merged shapes of each net on NWell, ntap, ptap or any layer of the stack."""
        if self._nets is None:
            self._nets = self._extract()
        return self._nets.get(layer, [])

    def _extract(self) -> dict:
        for name in DRAWN:
            self.index(name)
        texts = {metal: self.index(f"{metal}.text") for metal in METALS}
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        l2n.threads = 1
        drawn = {name: l2n.make_polygon_layer(self.index(name), name) for name in DRAWN}

        # derived diffusions
        activ, psd, nwell = drawn["Activ"], drawn["pSD"], drawn["NWell"]
        sd = activ - drawn["GatPoly"]
        derived = {
            "ntap": (sd - psd) & nwell,
            "ptap": (sd & psd) - nwell,
            "pdiff": (sd & psd) & nwell,
            "ndiff": (sd - psd) - nwell,
        }
        for name, region in derived.items():
            l2n.register(region, name)
        layers = {**drawn, **derived}

        for region in layers.values():
            l2n.connect(region)
        l2n.connect(derived["ntap"], nwell)
        for name in ("ntap", "ptap", "pdiff", "ndiff", "GatPoly"):
            l2n.connect(layers[name], drawn["Cont"])
        for lower, upper in zip(STACK, STACK[1:]):
            l2n.connect(drawn[lower], drawn[upper])
        for metal, index in texts.items():
            l2n.connect(drawn[metal], l2n.make_text_layer(index, f"{metal}.text"))
        l2n.extract_netlist()

        found = {}
        nets = (net for circuit in l2n.netlist().each_circuit() for net in circuit.each_net())
        for index, net in enumerate(nets):
            key = Net(net.name or net.expanded_name(), index)
            for layer, region in layers.items():
                shapes = l2n.shapes_of_net(net, region, True).merged()
                if not shapes.is_empty():
                    found.setdefault(layer, []).append((key, shapes))
        return found


def format_um(value_nm: float) -> str:
    return f"{value_nm * DBU_UM:.3f}"


def segment_distance(first: db.Edge, second: db.Edge) -> float:
    if first.intersects(second):
        return 0.0
    return min(first.euclidian_distance(second.p1), first.euclidian_distance(second.p2),
               second.euclidian_distance(first.p1), second.euclidian_distance(first.p2))


def least_pair(pairs: db.EdgePairs) -> tuple[float, db.EdgePair] | None:
    """The closest edge pair, measured from its edges.

    EdgePair.distance rounds a diagonal to whole dbu and reads 0 for the
    point pairs that a Euclidean check returns near its search limit, so
    the distance is taken from the edges instead.
    """
    best = None
    for pair in pairs.each():
        distance = segment_distance(pair.first, pair.second)
        if best is None or distance < best[0]:
            best = (distance, pair)
    return best


def reach(*regions: db.Region) -> int:
    """A search distance that no two points of the regions are apart by."""
    box = db.Box()
    for region in regions:
        box += region.bbox()
    return math.ceil(math.hypot(box.width(), box.height())) + 1


def least_distance(first: db.Region, second: db.Region) -> float | None:
    """Least Euclidean space between two regions that do not touch."""
    if first.is_empty() or second.is_empty():
        return None
    pairs = first.separation_check(second, reach(first, second), False, db.Metrics.Euclidian)
    best = least_pair(pairs)
    return None if best is None else best[0]
