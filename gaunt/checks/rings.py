"""Substrate rings around the npn13G2 devices, read from the GDS shapes and TEXT labels."""

from dataclasses import dataclass, field
from fnmatch import fnmatchcase

import klayout.db as db

from gaunt.checks.layout import area, point, region, texts

KINDS = ("pair", "quad", "bias")
MULTIPLE = {"pair": 2, "quad": 4, "bias": 1}  # a group's device count is a whole multiple of this

# TAIL ARRAYS
# Two tails interleaved in ABBA blocks, so a group holds four devices for each block.
KINDS += ("tail",)
MULTIPLE["tail"] = 4


@dataclass(frozen=True)
class Group:
    kind: str
    patterns: tuple[str, ...]

    def __str__(self) -> str:
        return f"{self.kind} {', '.join(self.patterns)}"


@dataclass
class Device:
    polygon: db.Polygon
    labels: list[str] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.labels[0] if len(self.labels) == 1 else "npn13G2"

    @property
    def centre(self) -> db.Point:
        return self.polygon.bbox().center()


@dataclass(frozen=True)
class Ring:
    hole: db.Polygon


# DEVICES
def labels(cell: db.Cell) -> list[tuple[str, db.Point]]:
    """TEXT labels under the cell, named by their place in the hierarchy (gm1/QA0 in a subcell gm1)."""
    return texts(cell, "TEXT")


def devices(cell: db.Cell) -> tuple[list[Device], list[str]]:
    """One device for each merged TRANS polygon, named by the one TEXT label that lies on it."""
    layout = cell.layout()
    found = [Device(polygon) for polygon in region(cell, "TRANS").merged().each()]
    found.sort(key=lambda device: (device.centre.y, device.centre.x))
    findings = []
    for text, at in labels(cell):
        hits = [device for device in found if device.polygon.bbox().contains(at) and device.polygon.inside(at)]
        if not hits:
            findings.append(f"label: {text} at {point(layout, at)} lies on no npn13G2")
        for device in hits:
            device.labels.append(text)
    names = {}
    for device in found:
        if not device.labels:
            findings.append(f"label: npn13G2 at {point(layout, device.centre)} has no label")
        elif len(device.labels) > 1:
            findings.append(f"label: npn13G2 at {point(layout, device.centre)} has {len(device.labels)} labels "
                            f"({', '.join(sorted(device.labels))})")
        else:
            names.setdefault(device.name, []).append(device)
    for name, same in names.items():
        if len(same) > 1:
            places = " and ".join(point(layout, device.centre) for device in same)
            findings.append(f"label: {name} names {len(same)} devices, at {places}")
    return found, findings


# RINGS
def rings(cell: db.Cell) -> list[Ring]:
    """Every hole of a closed Activ AND pSD ring that carries contacts under Metal1.

    A ring with several holes gives one ring for each hole. The npn13G2 PCell's own Activ and pSD
    ring has no contacts, so it never counts.
    """
    contacts = region(cell, "Cont") & region(cell, "Metal1")
    tap = (region(cell, "Activ") & region(cell, "pSD")).merged()
    found = []
    for polygon in tap.overlapping(contacts).each():
        for hole in range(polygon.holes()):
            found.append(Ring(db.Polygon(list(polygon.each_point_hole(hole)))))
    found.sort(key=lambda ring: (ring.hole.bbox().bottom, ring.hole.bbox().left))
    return found


def holding(ring: Ring, device: Device) -> bool:
    if not device.polygon.bbox().inside(ring.hole.bbox()):
        return False
    return not db.Region(device.polygon).inside(db.Region(ring.hole)).is_empty()


# CHECK
def check(cell: db.Cell, groups: list[Group]) -> list[str]:
    """Findings of the ring check, one line each; an empty list is a pass.

    Every npn13G2 must lie inside the hole of exactly one ring, and the devices that match the
    patterns (fnmatch globs on the labels) of one group must all lie in the same ring.
    """
    layout = cell.layout()
    found, findings = devices(cell)
    closed = rings(cell)
    home = {}
    for device in found:
        inside = [number for number, ring in enumerate(closed) if holding(ring, device)]
        where = point(layout, device.centre)
        if not inside:
            findings.append(f"ring open: {device.name} at {where} lies in no closed substrate ring")
        elif len(inside) > 1:
            holes = " and ".join(area(layout, closed[number].hole.bbox()) for number in inside)
            findings.append(f"rings: {device.name} at {where} lies in {len(inside)} nested rings, holes {holes}")
        else:
            home[id(device)] = inside[0]

    named = [device for device in found if len(device.labels) == 1]
    for group in groups:
        members, unmatched = {}, False
        for pattern in group.patterns:
            matched = [device for device in named if fnmatchcase(device.name, pattern)]
            if not matched:
                findings.append(f"rings: group {group}: {pattern} matches no device")
                unmatched = True
            members.update((id(device), device) for device in matched)
        # The count is judged only where every pattern matched and every name is single, so that one
        # fault gives one finding.
        names = [device.name for device in members.values()]
        if not unmatched and len(set(names)) == len(names) and len(members) % MULTIPLE[group.kind]:
            findings.append(f"rings: group {group} holds {len(members)} devices, which is no {group.kind}")
        shared = {}
        for device in members.values():
            if id(device) in home:
                shared.setdefault(home[id(device)], []).append(device.name)
        if len(shared) > 1:
            parts = "; ".join(f"{', '.join(names)} in hole {area(layout, closed[number].hole.bbox())}"
                              for number, names in shared.items())
            findings.append(f"rings: group {group} is split over {len(shared)} rings: {parts}")
    return findings
