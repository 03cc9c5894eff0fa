"""Guard rings around the n-wells of bulk-driven PMOS."""

from dataclasses import dataclass

import klayout.db as db

from elect.checks.layout import Flat, Net, Options, Result, format_um, labels, least_distance, within

NAME = "guard_rings"


@dataclass
class Ring:
    kind: str
    ring: db.Region
    hole: db.Region
    nets: frozenset

    def holds(self, well: db.Region) -> bool:
        return (well - self.hole).is_empty()


def rings(kind: str, diffusion: db.Region, taps: list[tuple[Net, db.Region]]) -> list[Ring]:
    """One entry per hole of each closed ring, with the net names of the taps in the ring.

    Corners that only touch are kept apart, so a ring that is missing a
    corner square is not taken for a closed one.
    """
    found = []
    for polygon in diffusion.merged(True, 0).each():
        if not polygon.holes():
            continue
        ring = db.Region(polygon)
        nets = frozenset(net.name for net, region in taps if not (region & ring).is_empty())
        for hole in range(polygon.holes()):
            outline = db.Polygon(list(polygon.each_point_hole(hole)))
            found.append(Ring(kind, ring, db.Region(outline), nets))
    return sorted(found, key=lambda ring: ring.hole.area())


def enclose(well_net: Net, well: db.Region, candidates: list[Ring], supply: frozenset,
            wells: list[tuple[Net, db.Region]], alone: bool) -> tuple[float | None, str]:
    """Distance to the innermost good ring around the well, or why there is none."""
    around = [ring for ring in candidates if ring.holds(well)]
    names = "/".join(sorted(supply))
    if not around:
        return None, "none closed around it"
    reasons = []
    for ring in around:
        if not all(within(net, supply) for net in ring.nets) or not ring.nets:
            nets = ",".join(sorted(ring.nets)) or "no net"
            reasons.append(f"closed ring on {nets}, not {names}")
            continue
        others = sorted({_other(net, well_net) for net, other in wells
                         if net != well_net and not (other & ring.hole).is_empty()})
        if alone and others:
            reasons.append(f"closed ring shared with {','.join(others)}")
            continue
        distance = least_distance(well, ring.ring)
        if distance is None:
            raise RuntimeError(f"no space measured from well {well_net.name} to its {ring.kind}+ ring")
        return distance, ""
    return None, "; ".join(reasons)


def check(flat: Flat, options: Options) -> Result:
    activ, psd, nwell = flat.region("Activ"), flat.region("pSD"), flat.region("NWell")
    p_gates = flat.region("GatPoly") & activ & psd
    wells = [(net, db.Region(polygon)) for net, region in flat.nets("NWell") for polygon in region.each()]
    pmos = [(net, well) for net, well in wells if not (well & p_gates).is_empty()]
    bulk = [(net, well) for net, well in pmos if not within(net.name, options.vdd)]
    if not pmos:
        return Result(NAME, True, "no PMOS well")
    if not bulk:
        supplies = ",".join(sorted({net.name for net, _ in pmos}))
        return Result(NAME, True, f"no bulk-driven PMOS well, {len(pmos)} on {supplies}")

    p_rings = rings("p", (activ & psd) - nwell, flat.nets("ptap"))
    n_rings = rings("n", (activ - psd) & nwell, flat.nets("ntap"))
    least = {"p+ ring": None}
    faults, nearest = [], {}
    for net, well in sorted(bulk, key=lambda item: (item[0].name, item[1].bbox().left)):
        checks = [("p+ ring", p_rings, options.vss, True)]
        if labels(net.name) & options.inputs:
            checks.append(("n+ ring", n_rings, options.vdd, False))
            least.setdefault("n+ ring", None)
        for key, candidates, supply, alone in checks:
            distance, reason = enclose(net, well, candidates, supply, wells, alone)
            if distance is None:
                faults.append(f"well {net.name} at {_corner(well)}: {key} {reason}")
                continue
            if least[key] is None or distance < least[key]:
                least[key] = distance
                nearest[key] = net.name

    parts = []
    for key, distance in least.items():
        if distance is None:
            parts.append(f"{key} none measured")
        else:
            parts.append(f"{key} {format_um(distance)} um from well {nearest[key]}")
    return Result(NAME, not faults, "; ".join(parts + faults), least)


def _other(net: Net, well_net: Net) -> str:
    if net.name == well_net.name:
        return f"{net.name} (same label, not joined)"
    return net.name


def _corner(region: db.Region) -> str:
    box = region.bbox()
    return f"({format_um(box.left)}, {format_um(box.bottom)})"
