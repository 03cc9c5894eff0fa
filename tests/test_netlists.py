import re
import tomllib
from decimal import Decimal

import pytest

from elect.netlists import assign, compare, microns, number, read

NANOMETRE = Decimal("1e-9")


def signed_off(root) -> tuple[set[str], dict[str, str]]:
    signoff = tomllib.loads((root / "signoff" / "ota3.toml").read_text())
    not_laid_out = {cell["name"] for cell in signoff.get("cell", []) if cell.get("layout") == ""}
    signed = set(signoff["library"]["cells"]) - not_laid_out
    pattern = signoff["library"]["schematic"]
    texts = {}
    for cell in signed:
        path = root / pattern.format(cell=cell)
        if path.exists():
            texts[cell] = path.read_text()
    return signed, texts


def committed_groups(root) -> dict[str, str]:
    """Committed netlists of the block's groups first, then every other single cell."""
    groups = [name for name in read((root / "cells" / "ota3.spice").read_text()) if name != "ota3"]
    names = groups + sorted(path.stem for path in (root / "cells").glob("*.spice"))
    found = {}
    for name in names:
        path = root / "cells" / f"{name}.spice"
        if path.exists() and name != "ota3" and name not in found:
            found[name] = path.read_text()
    return found


def pick(root, wanted) -> tuple[str, str, str]:
    for name, text in committed_groups(root).items():
        for device in read(text, name)[name].instances.values():
            if wanted(device):
                return name, text, device.name
    pytest.fail("no committed cell holds a device for this case")


def device_line(text: str, device: str) -> str:
    return next(line for line in text.splitlines() if line.split()[:1] == [device])


def with_line(text: str, device: str, line: str) -> str:
    return text.replace(device_line(text, device) + "\n", line)


def with_param(text: str, device: str, key: str, value: str) -> str:
    old = device_line(text, device)
    new = re.sub(rf"\b{key}=\S+", f"{key}={value}", old)
    assert new != old
    return with_line(text, device, new + "\n")


def value_of(text: str, device: str, key: str) -> Decimal:
    return number(next(word for word in device_line(text, device).split() if word.startswith(key + "="))[len(key) + 1:])


def differences(name: str, block_text: str, cell_text: str) -> list[str]:
    return compare(read(block_text, "block")[name], read(cell_text, "cell")[name])


def in_order(side: str, edited: str, original: str) -> tuple[str, str]:
    return (edited, original) if side == "block" else (original, edited)


def block_around(name: str, group_text: str) -> str:
    ports = read(group_text)[name].ports
    return f"{group_text}\n.subckt top {' '.join(ports)}\nXGROUP {' '.join(ports)} {name}\n.ends\n"


def mos(device) -> bool:
    return device.model.startswith("sg13_lv_")


# committed tree

def test_block_built_from_signed_off_cells(root):
    signed, texts = signed_off(root)
    block = (root / "cells" / "ota3.spice").read_text()

    owner, faults = assign(block, texts, signed)

    assert not faults, "ota3 is not built only from signed-off cells:\n" + "\n".join(faults)
    devices = sum(len(subckt.instances) for name, subckt in read(block).items() if name != "ota3")
    assert len(owner) == devices


# numbers

def test_number_suffixes():
    assert number("1.005u") - number("1u") == 5 * NANOMETRE
    assert number("9u") == number("9000n") == number("9e-6")
    assert number("10meg") == 10**7
    assert number("2k") == 2000
    assert number("648f") == Decimal("6.48e-13")
    assert microns(number("4.505u")) == "4.505u"


@pytest.mark.parametrize("text", ["1.005um", "9x", "u", "1..2u", ""])
def test_number_refused(text):
    with pytest.raises(ValueError):
        number(text)


# just inside

def test_same_values_written_differently_agree(root):
    name, text, device = pick(root, mos)
    width = value_of(text, device, "w")

    rewritten = with_param(text, device, "w", f"{width.scaleb(9).normalize():f}n")

    assert differences(name, rewritten, text) == []
    assert differences(name, text, text) == []


# just past

@pytest.mark.parametrize("side", ["block", "cell"])
def test_one_finger_fewer_refused(root, side):
    name, text, device = pick(root, lambda device: mos(device) and device.values.get("ng", 1) >= 2)
    fingers = value_of(text, device, "ng")
    width = value_of(text, device, "w")

    fewer = with_param(text, device, "w", microns(width / fingers * (fingers - 1)))
    fewer = with_param(fewer, device, "ng", str(fingers - 1))
    found = differences(name, *in_order(side, fewer, text))

    counts = {"block": fingers - 1, "cell": fingers} if side == "block" else {"block": fingers, "cell": fingers - 1}
    assert found == [f"{device} fingers (ng): block {counts['block']}, cell {counts['cell']}"]


@pytest.mark.parametrize("side", ["block", "cell"])
@pytest.mark.parametrize("model", ["sg13_lv_", "rhigh", "cap_cmim"])
def test_length_5nm_off_refused(root, side, model):
    name, text, device = pick(root, lambda device: device.model.startswith(model))
    length = value_of(text, device, "l")
    longer = microns(length + 5 * NANOMETRE)

    found = differences(name, *in_order(side, with_param(text, device, "l", longer), text))

    values = (longer, microns(length)) if side == "block" else (microns(length), longer)
    assert found == [f"{device} length: block {values[0]}, cell {values[1]}"]


@pytest.mark.parametrize("side", ["block", "cell"])
@pytest.mark.parametrize("model", ["sg13_lv_", "rhigh", "cap_cmim"])
def test_finger_width_5nm_off_refused(root, side, model):
    name, text, device = pick(root, lambda device: device.model.startswith(model))
    fingers = value_of(text, device, "ng") if model == "sg13_lv_" else 1
    width = value_of(text, device, "w")
    wider = with_param(text, device, "w", microns(width + 5 * NANOMETRE * fingers))

    found = differences(name, *in_order(side, wider, text))

    finger, off = microns(width / fingers), microns(width / fingers + 5 * NANOMETRE)
    values = (off, finger) if side == "block" else (finger, off)
    assert found == [f"{device} finger width: block {values[0]}, cell {values[1]}"]


@pytest.mark.parametrize("side", ["block", "cell"])
def test_swapped_drain_source_refused(root, side):
    name, text, device = pick(root, lambda device: mos(device) and device.nets[0] != device.nets[2])
    words = device_line(text, device).split()
    words[1], words[3] = words[3], words[1]

    found = differences(name, *in_order(side, with_line(text, device, " ".join(words) + "\n"), text))

    assert len(found) == 1 and found[0].startswith(f"{device} nets: block ")


@pytest.mark.parametrize("side", ["block", "cell"])
def test_missing_device_refused(root, side):
    name, text, device = pick(root, mos)

    found = differences(name, *in_order(side, with_line(text, device, ""), text))

    other = "cell" if side == "block" else "block"
    assert found == [f"{device}: in the {other} only"]


@pytest.mark.parametrize("side", ["block", "cell"])
def test_extra_device_refused(root, side):
    name, text, device = pick(root, mos)
    line = device_line(text, device)
    extra = with_line(text, device, f"{line}\nXEXTRA {line.split(maxsplit=1)[1]}\n")

    found = differences(name, *in_order(side, extra, text))

    assert found == [f"XEXTRA: in the {side} only"]


def test_multiplier_refused(root):
    name, text, device = pick(root, mos)

    found = differences(name, with_param(text, device, "m", "2"), text)

    assert found == [f"{device} m: block 2, cell 1"]


def test_assign_names_instance_and_group(root):
    name, text, device = pick(root, mos)
    length = value_of(text, device, "l")
    block = block_around(name, with_param(text, device, "l", microns(length + 5 * NANOMETRE)))

    assert assign(block_around(name, text), {name: text}, {name})[1] == []
    owner, faults = assign(block, {name: text}, {name})

    assert owner == {}
    assert faults == [f"XGROUP ({name}) {device} length: block {microns(length + 5 * NANOMETRE)}, cell {microns(length)}"]


# garbled and missing

GROUP = """* group
.subckt group D G S B
XM1 D G S B sg13_lv_nmos
+ w=2u l=1u ng=2 m=1
.ends
"""


def test_continuation_and_comments():
    group = read(GROUP)["group"]

    assert group.ports == ("D", "G", "S", "B")
    assert group.instances["XM1"].values["w"] == number("2u")


@pytest.mark.parametrize("text, message", [
    (GROUP.replace(".ends\n", ""), "group has no .ends"),
    (GROUP.replace("+ w=2u l=1u", "+ w=2u"), "line 3 .*without w or l"),
    (GROUP.replace("+ w=2u l=1u", "+ w=2u l=1q"), "line 3 .*not a number: '1q'"),
    (GROUP.replace("* group\n", ".ends\n"), "line 1 .*without a .subckt"),
    (GROUP.replace("XM1 D G S B", "XM1 D G S B\n+ w=1u l=1u ng=1\nXM1 D G S B"), "line 5 .*XM1 given twice"),
])
def test_garbled_netlist_refused(text, message):
    with pytest.raises(ValueError, match=message):
        read(text)


def top(*lines: str) -> str:
    return GROUP + "\n.subckt top D G S B\n" + "".join(line + "\n" for line in lines) + ".ends\n"


@pytest.mark.parametrize("block, cells, signed, fault", [
    (top("XA D G S B absent"), {"group": GROUP}, {"group"}, "XA: subckt absent is not in the block file"),
    (top("XA D G S B group"), {}, {"group"}, "XA: no committed netlist for the cell group"),
    (top("XA D G S B group"), {"group": GROUP}, set(), "XA: group group is not a signed-off cell"),
    (top("XA D G S group"), {"group": GROUP}, {"group"}, "XA: 3 nets on the 4 ports of group"),
    (top("XA D G S B group", "XM9 D G S B sg13_lv_nmos w=1u l=1u"), {"group": GROUP}, {"group"},
     "XM9: sg13_lv_nmos sits in the top top, outside every group cell"),
    (top("XA D G S B group"), {"group": GROUP.replace("group D", "other D")}, {"group"},
     "XA: the committed netlist of group holds no .subckt group"),
])
def test_block_faults(block, cells, signed, fault):
    assert fault in assign(block, cells, signed)[1]


def test_garbled_committed_netlist_refused():
    with pytest.raises(ValueError, match="group line 3"):
        assign(top("XA D G S B group"), {"group": GROUP.replace("l=1u", "l=1zz")}, {"group"})
