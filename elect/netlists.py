"""Reading cell netlists and checking that a block is built from signed-off cells."""

import re
from dataclasses import dataclass, field
from decimal import Decimal

TRANSISTORS = {"sg13_lv_pmos", "sg13_lv_nmos"}
PASSIVES = {"rhigh", "cap_cmim"}
KIT_MODELS = TRANSISTORS | PASSIVES
SCALES = {"": 0, "t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", re.IGNORECASE)

# Values are held as exact decimals, so a picometre is plenty of slack for w / ng.
TOLERANCE = Decimal("1e-12")


@dataclass
class Instance:
    name: str
    nets: tuple[str, ...]
    model: str
    params: dict[str, str]
    values: dict[str, Decimal] = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    ports: tuple[str, ...]
    instances: dict[str, Instance] = field(default_factory=dict)


def number(text: str) -> Decimal:
    match = NUMBER.fullmatch(text.strip())
    if not match or match[2].lower() not in SCALES:
        raise ValueError(f"not a number: {text!r}")
    return Decimal(match[1]).scaleb(SCALES[match[2].lower()])


def logical_lines(text: str):
    joined = []
    for index, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise ValueError(f"line {index}: continuation with nothing to continue: {line!r}")
            joined[-1][1] += " " + stripped[1:].strip()
        else:
            joined.append([index, stripped])
    return joined


def instance(words: list[str], where: str) -> Instance:
    positional = [word for word in words if "=" not in word]
    if words[:len(positional)] != positional or len(positional) < 3:
        raise ValueError(f"{where}: expected a name, nets, a model and then key=value parameters")
    params = dict(word.split("=", 1) for word in words[len(positional):])
    device = Instance(positional[0], tuple(positional[1:-1]), positional[-1], params)
    if device.model in KIT_MODELS:
        if "w" not in params or "l" not in params:
            raise ValueError(f"{where}: {device.model} without w or l")
        try:
            device.values = {key: number(value) for key, value in params.items()}
        except ValueError as error:
            raise ValueError(f"{where}: {error}") from None
    return device


def read(text: str, source: str = "netlist") -> dict[str, Subckt]:
    subckts = {}
    current = None
    for index, line in logical_lines(text):
        where = f"{source} line {index} ({line})"
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current or len(words) < 2:
                raise ValueError(f"{where}: .subckt inside a .subckt or without a name")
            if words[1] in subckts:
                raise ValueError(f"{where}: subckt {words[1]} defined twice")
            current = subckts[words[1]] = Subckt(words[1], tuple(words[2:]))
            opened = where
        elif keyword == ".ends":
            if not current:
                raise ValueError(f"{where}: .ends without a .subckt")
            current = None
        elif keyword.startswith("."):
            continue
        elif not current:
            raise ValueError(f"{where}: instance outside a .subckt")
        else:
            device = instance(words, where)
            if device.name in current.instances:
                raise ValueError(f"{where}: instance {device.name} given twice")
            current.instances[device.name] = device
    if current:
        raise ValueError(f"{opened}: .subckt {current.name} has no .ends")
    return subckts


def microns(value: Decimal) -> str:
    return f"{value.scaleb(6).normalize():f}u"


def fields(device: Instance) -> dict[str, str | Decimal]:
    found = {"model": device.model, "nets": " ".join(device.nets)}
    values = dict(device.values)
    if device.model in TRANSISTORS:
        fingers = values.pop("ng", Decimal(1))
        found["finger width"] = values.pop("w") / fingers
        found["fingers (ng)"] = fingers
    elif device.model in PASSIVES:
        found["finger width"] = values.pop("w")
    if device.model in KIT_MODELS:
        found["length"] = values.pop("l")
        found["m"] = values.pop("m", Decimal(1))
        found.update(values)
    else:
        found.update(device.params)
    return found


def differ(block: str | Decimal, cell: str | Decimal) -> bool:
    both = isinstance(block, Decimal) and isinstance(cell, Decimal)
    return abs(block - cell) > TOLERANCE if both else block != cell


def shown(key: str, value: str | Decimal) -> str:
    if isinstance(value, Decimal) and key in ("finger width", "length"):
        return microns(value)
    return f"{value.normalize():f}" if isinstance(value, Decimal) else value


def compare(block_subckt: Subckt, cell_subckt: Subckt) -> list[str]:
    differences = []
    if block_subckt.ports != cell_subckt.ports:
        differences.append(f"ports: block {' '.join(block_subckt.ports)}, cell {' '.join(cell_subckt.ports)}")
    for name in block_subckt.instances.keys() ^ cell_subckt.instances.keys():
        differences.append(f"{name}: in the {'block' if name in block_subckt.instances else 'cell'} only")

    for name, device in block_subckt.instances.items():
        if name not in cell_subckt.instances:
            continue
        block, cell = fields(device), fields(cell_subckt.instances[name])
        for key in block | cell:
            if key not in block or key not in cell:
                differences.append(f"{name} {key}: given in the {'block' if key in block else 'cell'} only")
            elif differ(block[key], cell[key]):
                differences.append(f"{name} {key}: block {shown(key, block[key])}, cell {shown(key, cell[key])}")
    return sorted(differences)


def assign(block_text: str, cell_texts: dict[str, str], signed: set[str]) -> tuple[dict[str, str], list[str]]:
    subckts = read(block_text, "block")
    if not subckts:
        return {}, ["block: no .subckt"]
    top = list(subckts.values())[-1]
    owner, faults = {}, []

    for name, call in top.instances.items():
        group = subckts.get(call.model)
        if call.model in KIT_MODELS:
            faults.append(f"{name}: {call.model} sits in the top {top.name}, outside every group cell")
        elif not group or group is top:
            faults.append(f"{name}: subckt {call.model} is not in the block file")
        elif len(call.nets) != len(group.ports):
            faults.append(f"{name}: {len(call.nets)} nets on the {len(group.ports)} ports of {group.name}")
        elif group.name not in signed:
            faults.append(f"{name}: group {group.name} is not a signed-off cell")
        elif group.name not in cell_texts:
            faults.append(f"{name}: no committed netlist for the cell {group.name}")
        elif group.name not in (committed := read(cell_texts[group.name], group.name)):
            faults.append(f"{name}: the committed netlist of {group.name} holds no .subckt {group.name}")
        elif differences := compare(group, committed[group.name]):
            faults += [f"{name} ({group.name}) {difference}" for difference in differences]
        else:
            owner |= {f"{name}/{device}": group.name for device in group.instances}
    return owner, faults
