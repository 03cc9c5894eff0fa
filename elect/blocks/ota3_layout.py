"""The OTA3 floorplan: group cells under the MIM array, wired in channels on Metal2 and Metal3 and trunks on Metal4."""

from dataclasses import dataclass, field

import klayout.db as db

from elect.draw import Painter, grid_down, grid_up, middle, nm
from elect.kit import Kit
from elect.primitives.capacitor_array import snake
from elect.wiring import Pin, Wiring, pins

EDGE = 500          # block edge to the nearest cell
GAP = 1500          # between stacked cells
FIRST = 750         # cell edge to the first channel column
PITCH = 500         # channel columns
TURN = 500          # a pin on a cell's top or bottom edge to its first bend
TRUNK = 300
TRUNK_PITCH = 600
CLEAR = 700         # cell edge to the nearest trunk
PLATE_CLEAR = 400   # a descent's Metal5 to the array's bottom plates
TOP_PORT = 600      # input group to the top ports
LANDING = 300       # a column's cut to the end of the track it lands on

# The NMOS groups and the output pair are stacked from the bottom, mirrored so
# that their ports face the channel. The resistors stand turned on their side
# beside the channel, with both ends facing it.
STACK = ("load", "second", "sink", "output")

# Channel columns from left to right. O1 and O2 rise into the input group and
# land on its drain tracks, with VSS between them, so that the first-stage
# outputs stay short and apart. G34 sits next to the resistors' B ends.
CHANNEL = ("O1", "VSS", "O2", "VDD", "OUT", "N10", "N2", "G34")
INTO_INPUT = ("O1", "O2")
LEFT_OF_INPUT = ("VDD", "IB")
RIGHT_OF_INPUT = ("N2",)
TRUNKS = ("O1", "N2", "VDD", "VSS")
TOP_PORTS = ("IB", "INP", "INN", "VCM")
SIDE_PORTS = ("VDD", "VSS", "OUT")


@dataclass
class Column:
    """A Metal3 column of one net, and the heights at which it meets a stub or a trunk."""

    net: str
    x: int
    stubs: list = field(default_factory=list)
    trunk: int | None = None
    top: int | None = None

    def span(self) -> tuple[int, int]:
        heights = list(self.stubs) + [value for value in (self.trunk, self.top) if value is not None]
        return min(heights), max(heights)


class Floorplan:
    """Places the group cells of an Ota3 into its top cell and wires them."""

    def __init__(self, block, kit: Kit, layout: db.Layout, top: db.Cell, cells: dict[str, db.Cell]):
        self.block = block
        self.layout = layout
        self.top = top
        self.cells = cells
        self.paint = Painter(kit, layout, top)
        self.wiring = Wiring(self.paint)
        self.placed = {}
        self.columns: list[Column] = []
        self.trunks = {}
        self.trunk_ends = {}
        self.input_y = 0

    # placement

    def size(self, role: str) -> tuple[int, int]:
        box = self.cells[role].bbox()
        return box.width(), box.height()

    def place(self, role: str, x: int, y: int, turn: int = db.Trans.R0) -> None:
        """Puts a group cell, mirrored or turned, with its lower left corner at (x, y)."""
        box = self.cells[role].bbox().transformed(db.Trans(turn))
        self.placed[role] = db.Trans(turn, db.Vector(x - box.left, y - box.bottom))
        self.top.insert(db.CellInstArray(self.cells[role].cell_index(), self.placed[role]))

    def outline(self, role: str) -> db.Box:
        return self.cells[role].bbox().transformed(self.placed[role])

    def nets(self, role: str) -> dict[str, list[Pin]]:
        """The pins of a placed group by the block net that they carry."""
        found = {}
        connections = self.block.connections()[role]
        labelled = pins(self.layout, self.paint, self.cells[role], self.placed[role])
        if sorted(labelled) != sorted(connections):
            raise RuntimeError(f"{role}: the cell labels {sorted(labelled)}, the block joins {sorted(connections)}")
        for port, shapes in labelled.items():
            found.setdefault(connections[port], []).extend(shapes)
        return found

    def track(self, role: str, pin: Pin) -> db.Box:
        """The whole Metal2 track of a placed group that a Metal2 pin lies on."""
        index = self.paint.layer("Metal2.drawing")
        metal = db.Region(self.cells[role].begin_shapes_rec(index)).merged().transformed(self.placed[role])
        found = [polygon.bbox() for polygon in metal.interacting(db.Region(pin.box)).each()]
        if len(found) != 1:
            raise RuntimeError(f"{role}: the pin {pin.port} lies on {len(found)} Metal2 tracks")
        return found[0]

    # wiring

    def stub(self, role: str, pin: Pin, x: int, y: int | None = None) -> int:
        """Joins a pin to a Metal3 column at x, and returns the height at which it meets it.

        A Metal2 pin on the left or right edge of its cell runs straight across,
        one on the top or bottom edge leaves it upwards or downwards and bends
        at y. A Metal1 pin takes a Via1 at y, or at its middle, at its end
        nearer the column.
        """
        box, outline, pad = pin.box, self.outline(role), self.wiring.pad
        if pin.level == 1:
            y = middle(box.bottom, box.top) if y is None else y
            if not box.bottom + pad // 2 <= y <= box.top - pad // 2:
                raise RuntimeError(f"{role}: a Via1 at y = {y} nm misses the pin {pin.port} ({box})")
            end = box.right - pad // 2 if x > box.right else box.left + pad // 2
            if box.width() < 2 * pad:
                end = middle(box.left, box.right)
            self.wiring.via(1, end, y)
        elif pin.level != 2:
            raise RuntimeError(f"the pin {pin.port} on level {pin.level} has no stub rule")
        elif box.left == outline.left or box.right == outline.right:
            if (box.left == outline.left) != (x < box.left):
                raise RuntimeError(f"{role}: the pin {pin.port} faces away from its column at x = {x} nm")
            y = middle(box.bottom, box.top)
            end = box.right if x > box.right else box.left
        elif box.top == outline.top or box.bottom == outline.bottom:
            if y is None:
                raise RuntimeError(f"{role}: the pin {pin.port} on the top or bottom edge needs a height to bend at")
            end = middle(box.left, box.right)
            edge = box.top if box.top == outline.top else box.bottom
            self.wiring.wire(2, end, edge, end, y, pad)
        else:
            raise RuntimeError(f"{role}: the pin {pin.port} is not on the cell's edge")
        self.wiring.wire(2, end, y, x, y, pad)
        self.wiring.via(2, x, y)
        return y

    def channel(self, nets: tuple, x0: int, step: int) -> dict[str, Column]:
        found = {}
        for index, net in enumerate(nets):
            column = Column(net, x0 + step * index)
            self.columns.append(column)
            found[net] = column
        return found

    def columns_of(self, net: str) -> list[Column]:
        return [column for column in self.columns if column.net == net]

    def reach(self, net: str, x: int) -> None:
        low, high = self.trunk_ends.get(net, (x, x))
        self.trunk_ends[net] = (min(low, x), max(high, x))

    def draw_columns(self) -> None:
        for column in self.columns:
            low, high = column.span()
            if high == low:
                raise RuntimeError(f"the {column.net} column at x = {column.x} nm joins nothing")
            self.wiring.wire(3, column.x, low, column.x, high)
            if column.trunk is not None:
                self.wiring.via(3, column.x, column.trunk)
                self.reach(column.net, column.x)

    def draw_trunks(self) -> None:
        for net, (low, high) in self.trunk_ends.items():
            y = self.trunks[net]
            self.wiring.wire(4, low, y, high, y, TRUNK)

    # the whole block

    def draw(self) -> None:
        channel = self.devices()
        width = max(self.outline("resistors").right + EDGE, self.array_width())
        height = self.input_group(width, channel)
        height = max(height, self.compensation(width))
        self.ports(height)
        self.draw_columns()
        self.draw_trunks()
        self.paint.box("prBoundary.drawing", 0, 0, width, height)

    def devices(self) -> dict[str, Column]:
        """Places the stacked groups and the resistors on either side of the channel and wires them to it."""
        edge = EDGE + max(self.size(role)[0] for role in STACK)
        channel = self.channel(CHANNEL, edge + FIRST, PITCH)
        y = EDGE
        gaps = []
        for role in STACK:
            role_width, role_height = self.size(role)
            self.place(role, edge - role_width, y, db.Trans.M90)
            gaps.append(y + role_height + GAP // 2)
            y += role_height + GAP
        stack_top = y - GAP
        for role in STACK:
            for net, shapes in self.nets(role).items():
                for pin in shapes:
                    channel[net].stubs.append(self.stub(role, pin, channel[net].x))

        # the resistors turned a quarter clockwise: A ends at the top, B ends at
        # the bottom, both at the side that faces the channel
        self.place("resistors", channel[CHANNEL[-1]].x + FIRST, EDGE + TURN, db.Trans.R270)
        outline = self.outline("resistors")
        ends = {net: [pin for pin in shapes if pin.level == 2] for net, shapes in self.nets("resistors").items()}
        for net in ("O1", "O2"):
            (pin,) = ends[net]
            rank = 1 + sorted(pin.box.left for pin in ends["O1"] + ends["O2"]).index(pin.box.left)
            channel[net].stubs.append(self.stub("resistors", pin, channel[net].x, outline.top + rank * TURN))
        for pin in ends["G34"]:
            channel["G34"].stubs.append(self.stub("resistors", pin, channel["G34"].x, outline.bottom - TURN))
        (ring,) = [pin for pin in self.nets("resistors")["VSS"] if pin.level == 1]
        channel["VSS"].stubs.append(self.stub("resistors", ring, channel["VSS"].x, grid_down(gaps[0])))

        # Metal4 trunks cross the resistor array above the stack, so that the
        # input group can sit right above the resistors' bends
        self.trunks = {net: stack_top + CLEAR + index * TRUNK_PITCH for index, net in enumerate(TRUNKS)}
        self.input_y = max(self.trunks[TRUNKS[-1]], outline.top + 2 * TURN) + CLEAR
        for column in self.columns:
            column.trunk = self.trunks.get(column.net)
        return channel

    def input_group(self, width: int, channel: dict[str, Column]) -> int:
        """Places the input group above the trunks, as near the centre line as the channel's
        landings allow, and returns the block height it needs."""
        input_width, input_height = self.size("input")
        y = self.input_y
        box = self.cells["input"].bbox()
        self.placed["input"] = db.Trans(db.Vector(-box.left, y - box.bottom))
        nets = self.nets("input")
        tracks = {net: self.track("input", [pin for pin in nets[net] if pin.level == 2][0]) for net in INTO_INPUT}
        least = max(channel[net].x + LANDING - tracks[net].right for net in INTO_INPUT)
        most = min(channel[net].x - LANDING - tracks[net].left for net in INTO_INPUT)
        x = grid_down(min(max((width - input_width) // 2, least), most))
        x = x if x >= least else grid_up(least)
        if not least <= x <= most:
            raise RuntimeError("no place for the input group puts the channel's O1 and O2 on its tracks")
        self.place("input", x, y)

        nets = self.nets("input")
        for net in INTO_INPUT:
            pin = [pin for pin in nets[net] if pin.level == 2][0]
            landing = middle(pin.box.bottom, pin.box.top)
            self.wiring.via(2, channel[net].x, landing)
            channel[net].stubs.append(landing)
        left = self.channel(LEFT_OF_INPUT, x - FIRST, -PITCH)
        right = self.channel(RIGHT_OF_INPUT, x + input_width + FIRST, PITCH)
        for net, shapes in nets.items():
            for pin in shapes:
                if pin.level == 2 and net in left:
                    left[net].stubs.append(self.stub("input", pin, left[net].x))
                elif pin.level == 2 and net in right:
                    right[net].stubs.append(self.stub("input", pin, right[net].x))
        for column in (*left.values(), *right.values()):
            column.trunk = self.trunks.get(column.net)
            if not 0 < column.x < width:
                raise RuntimeError(f"the {column.net} column beside the input group falls outside the block")

        # the p+ ring at its lower left corner, the wells at their ties
        ring = [pin for pin in nets["VSS"] if pin.level == 1][0].box
        self.lift("VSS", ring.left + ring.height() // 2, ring.bottom + ring.height() // 2).trunk = self.trunks["VSS"]
        for net in TOP_PORTS[1:]:
            tie = [pin for pin in nets[net] if pin.level == 1][0].box
            self.lift(net, middle(tie.left, tie.right), middle(tie.bottom, tie.top))
        return y + input_height + TOP_PORT

    def lift(self, net: str, x: int, y: int) -> Column:
        """A Metal1 to Metal3 stack at (x, y) and a column from it."""
        self.wiring.stack(x, y, 1, 3)
        column = Column(net, x, [y])
        self.columns.append(column)
        return column

    def descent(self) -> int:
        """Room beside the array for a top plate's way down to Metal4."""
        return PLATE_CLEAR + self.wiring.top_below + self.wiring.top_above

    def array_width(self) -> int:
        return self.size("compensation")[0] + 2 * self.descent()

    def compensation(self, width: int) -> int:
        """Places the MIM array over the devices and takes both top plates and OUT down to Metal4."""
        array = self.block.groups()["compensation"]
        array_width, _ = self.size("compensation")
        self.place("compensation", grid_down((width - array_width) // 2), 0)
        mim = db.Region(self.cells["compensation"].begin_shapes_rec(self.paint.layer("MIM.drawing")))
        corner = mim.bbox().transformed(self.placed["compensation"]).p1
        pitch_x = nm(array.w) + nm(array.space)
        pitch_y = nm(array.l) + nm(array.space)
        slots = array.slots
        first = next(slot for slot in snake(array.columns, array.rows) if slots.get(slot) == 0)
        plate = [pin for pin in self.nets("compensation")["O1"] if pin.level == 6][0].box
        plate = plate.moved(-first[0] * pitch_x, -first[1] * pitch_y)

        # a top plate leaves the array at its outer column, on the unit nearest its trunk
        for index, net, column, side in ((0, "O1", 0, -1), (1, "N2", array.columns - 1, 1)):
            rows = [row for row in range(array.rows) if slots.get((column, row)) == index]
            if not rows:
                raise RuntimeError(f"no unit of capacitor {index + 1} in the outer column {column}")
            target = self.trunks[net]
            row = min(rows, key=lambda row: abs(plate.center().y + row * pitch_y - target))
            self.descend(net, plate.moved(column * pitch_x, row * pitch_y), side)

        # OUT on both bottom plates, through straps that cross one gap between rows
        out = self.columns_of("OUT")[0]
        wanted = middle(min(out.stubs), max(out.stubs))
        gaps = []
        for row in range(array.rows - 1):
            gap_y = grid_down(corner.y + row * pitch_y + nm(array.l) + nm(array.space) // 2)
            straps = {}
            for column in range(array.columns):
                owner = slots.get((column, row))
                if owner is not None and slots.get((column, row + 1)) == owner:
                    straps.setdefault(owner, []).append(corner.x + column * pitch_x + middle(0, nm(array.w)))
            if len(straps) == len(array.counts):
                gaps.append((abs(gap_y - wanted), gap_y, straps))
        if not gaps:
            raise RuntimeError("no gap between rows holds a strap of every capacitor")
        _, gap_y, straps = min(gaps, key=lambda gap: gap[0])
        if any(abs(gap_y - y) < TRUNK_PITCH for y in self.trunks.values()):
            raise RuntimeError(f"the OUT line at y = {gap_y} nm comes within a trunk pitch of a trunk")
        self.trunks["OUT"] = out.trunk = gap_y
        for xs in straps.values():
            x_strap = min(xs, key=lambda value: abs(value - out.x))
            self.wiring.via(4, x_strap, gap_y)
            self.reach("OUT", x_strap)
        return self.outline("compensation").top

    def descend(self, net: str, unit: db.Box, side: int) -> None:
        """Takes a top plate out past the array's edge and down to its Metal4 trunk."""
        pad, reach = self.wiring.top_below, self.wiring.top_above
        plates = db.Region(self.cells["compensation"].begin_shapes_rec(self.paint.layer("Metal5.drawing")))
        edges = plates.bbox().transformed(self.placed["compensation"])
        x = (edges.left if side < 0 else edges.right) + side * (PLATE_CLEAR + pad)
        y = grid_down(unit.center().y)
        left, right = sorted((x, grid_down(unit.center().x)))
        self.paint.box("TopMetal1.drawing", left - reach, y - reach, right + reach, y + reach)
        self.wiring.top_via(x, y)
        target = self.trunks[net]
        self.paint.box("Metal5.drawing", x - pad, min(y, target) - pad, x + pad, max(y, target) + pad)
        self.wiring.via(4, x, target)
        self.reach(net, x)

    def ports(self, height: int) -> None:
        """IB and the wells' nets at the top edge on Metal3, the supplies and OUT at the left edge on Metal4."""
        for net in TOP_PORTS:
            column = self.columns_of(net)[0]
            column.top = height - self.wiring.width // 2
            self.wiring.label(net, 3, column.x, height - self.wiring.pad)
        for net in SIDE_PORTS:
            self.reach(net, TRUNK // 2)
            self.wiring.label(net, 4, self.wiring.pad, self.trunks[net], 2 * self.wiring.pad, TRUNK)
