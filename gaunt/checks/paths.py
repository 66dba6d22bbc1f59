"""Wiring resistance of every npn13G2's emitter and collector path, and of the Gm emitters to the RE midpoint."""

from collections import defaultdict
from dataclasses import dataclass

import klayout.db as db
import numpy as np

from gaunt.checks.layout import CheckError
from gaunt.checks.network import Extraction, Network, Terminal, effective, resistor_ohm
from gaunt.checks.operating import Match
from gaunt.primitives.degenerated_pair import PATH_OHM

# The two sides of a pair with alike RE may differ by this share of RE, which moves one side's
# degeneration against the other's by as much. The ABBA row puts the two sides' devices and buses in
# different places, so their paths are never exactly equal.
EQUAL_SHARE = 0.001


def terminals(extraction: Extraction) -> dict[int, list[Terminal]]:
    """Device pins and every pin of every cell, at any depth, for each net that holds a device."""
    found = defaultdict(list)
    for device in extraction.devices:
        for terminal in device.terminals.values():
            found[terminal.net].append(terminal)
    for label in extraction.labels:
        net = extraction.probe(label.layer, label.at, label.box)
        if net in found:
            found[net].append(Terminal(f"pin {label.name}", label.layer, label.box, net))
    return found


def networks(extraction: Extraction) -> dict[int, Network]:
    return {net: Network(extraction, net, found) for net, found in sorted(terminals(extraction).items())}


# DEVICE PATHS
@dataclass(frozen=True)
class Wiring:
    device: str
    role: str  # E or C
    end: str  # the pin, or the other devices of a net without a pin of the device's cell
    ohm: float


def device_paths(extraction: Extraction, nets: dict[int, Network]) -> list[Wiring]:
    """Each npn13G2's E and C pin to the pin of the same net in the cell that places it.

    Where that cell has no pin on the net, as on a tail device's own emitter node, the path ends
    at the other devices' pins on the net, taken together.
    """
    found = []
    for device in extraction.devices:
        if device.kind != "npn13G2":
            continue
        for role in ("E", "C"):
            terminal = device.terminals[role]
            network = nets[terminal.net]
            pins = [other for other in network.terminals if other.name.startswith("pin ")
                    and other.name[4:].rpartition("/")[0] == device.owner]
            if pins:
                end = pins[0].name[4:]
            else:
                pins = [other for other in network.terminals if not other.name.startswith("pin ")
                        and network.node(other) != network.node(terminal)]
                end = "the other devices"
            if not pins:
                continue
            sink = sorted({network.node(pin) for pin in pins})
            if network.node(terminal) in sink:
                found.append(Wiring(device.name, role, end, 0.0))
                continue
            try:
                ohm = effective(network.a, network.b, network.g, network.nodes, [network.node(terminal)], sink)
            except CheckError as error:
                raise CheckError(f"{device.name} {role} to {end}: {error}") from None
            found.append(Wiring(device.name, role, end, ohm))
    return found


def groups(paths: list[Wiring], owners: dict[str, str]) -> list[str]:
    """One line for each cell, terminal and end: the number of devices, the largest and the least.

    owners gives the cell that places each device.
    """
    grouped = defaultdict(list)
    for path in paths:
        grouped[(owners[path.device], path.role, path.end)].append(path)
    lines = []
    for (owner, role, end), members in sorted(grouped.items()):
        largest = max(members, key=lambda path: (path.ohm, path.device))
        least = min(members, key=lambda path: (path.ohm, path.device))
        what = "emitters" if role == "E" else "collectors"
        if len(members) == 1:
            lines.append(f"paths: {what} of {owner or 'the cell'} to {end}: {largest.ohm:.3f} ohm ({largest.device})")
        else:
            lines.append(f"paths: {what} of {owner or 'the cell'} to {end}: {len(members)} devices, largest "
                         f"{largest.ohm:.3f} ohm ({largest.device}), least {least.ohm:.3f} ohm ({least.device})")
    return lines


# DEGENERATION
@dataclass(frozen=True)
class Side:
    net: str
    ohm: float  # wiring
    bodies: float  # the resistor bodies alone
    sizes: tuple  # the sizes of its resistors, sorted


def layout_net(found: Match, name: str) -> int:
    nets = [net for net, schematic in found.nets.items() if schematic == name]
    if len(nets) != 1:
        raise CheckError(f"net {name} is not in the layout" if not nets else
                         f"net {name} stands for {len(nets)} nets of the layout")
    return nets[0]


def degeneration(extraction: Extraction, nets: dict[int, Network], found: Match, emitters: tuple[str, str],
                 midpoint: str) -> dict[str, Side]:
    """The wiring from each side's emitters, tied together, through its RE to the RE midpoint.

    The midpoint is the point of its net that lies at the centroid of the resistor heads on it,
    which is the pair's axis when one side's RE mirrors the other's. Each side's resistance is
    taken with the resistor bodies at their typical values, and the bodies' own resistance, with
    every net as one node, is then taken off.
    """
    middle = layout_net(found, midpoint)
    sides = [layout_net(found, name) for name in emitters]
    resistors = [device for device in extraction.devices if device.kind != "npn13G2"
                 and device.terminals["1"].net != device.terminals["2"].net]
    by_net = defaultdict(list)
    for device in resistors:
        for terminal in device.terminals.values():
            by_net[terminal.net].append(device)
    heads = [terminal for device in by_net[middle] for terminal in device.terminals.values() if terminal.net == middle]
    if not heads:
        raise CheckError(f"net {midpoint} holds no resistor")
    if middle not in nets:
        raise CheckError(f"net {midpoint} holds no device")
    reference = _nearest(nets[middle], db.Point(round(np.mean([head.box.center().x for head in heads])),
                                                 round(np.mean([head.box.center().y for head in heads]))))

    result = {}
    for name, start in zip(emitters, sides):
        chain, members = _chain(extraction, by_net, start, middle, set(sides) - {start}, name)
        offsets, size = {}, 0
        for net in chain:
            offsets[net] = size
            size += nets[net].nodes
        a, b, g = [], [], []
        for net in chain:
            network = nets[net]
            a.append(network.a + offsets[net])
            b.append(network.b + offsets[net])
            g.append(network.g)
        bodies = []
        for device in members:
            ends = [offsets[terminal.net] + nets[terminal.net].node(terminal) for terminal in device.terminals.values()]
            bodies.append((ends, 1.0 / resistor_ohm(device)))
        a = np.concatenate(a + [np.array([ends[0] for ends, _ in bodies])])
        b = np.concatenate(b + [np.array([ends[1] for ends, _ in bodies])])
        g = np.concatenate(g + [np.array([value for _, value in bodies])])
        emitter_nodes = [offsets[start] + nets[start].node(device.terminals["E"]) for device in extraction.devices
                         if device.kind == "npn13G2" and device.terminals["E"].net == start]
        if not emitter_nodes:
            raise CheckError(f"net {name} holds no npn13G2 emitter")
        whole = effective(a, b, g, size, emitter_nodes, [offsets[middle] + reference])

        index = {net: number for number, net in enumerate(chain)}
        alone = effective([index[device.terminals["1"].net] for device in members],
                          [index[device.terminals["2"].net] for device in members],
                          [1.0 / resistor_ohm(device) for device in members], len(chain), [index[start]],
                          [index[middle]])
        result[name] = Side(name, whole - alone, alone, tuple(sorted(device.size for device in members)))
    return result


def _chain(extraction, by_net, start: int, middle: int, others: set[int], name: str):
    """The nets and resistors from an emitter net to the midpoint, through nets that hold only resistors."""
    chain, members, stack, seen = [start], [], [start], {start}
    while stack:
        net = stack.pop()
        for device in by_net[net]:
            if device in members:
                continue
            members.append(device)
            for terminal in device.terminals.values():
                other = terminal.net
                if other in seen:
                    continue
                if other in others:
                    raise CheckError(f"the RE of {name} reaches the other emitter net without the midpoint")
                seen.add(other)
                chain.append(other)
                if other != middle:
                    holders = [device for device in extraction.devices
                               if any(pin.net == other for pin in device.terminals.values())]
                    if any(holder.kind == "npn13G2" for holder in holders):
                        raise CheckError(f"the RE of {name} reaches a net with an npn13G2 "
                                         f"({extraction.name(other) or 'unnamed'})")
                    stack.append(other)
    if middle not in seen:
        raise CheckError(f"no resistor leads from {name} to the midpoint")
    return chain, members


def _nearest(network: Network, at: db.Point) -> int:
    def distance(box):
        dx = max(box.left - at.x, 0, at.x - box.right)
        dy = max(box.bottom - at.y, 0, at.y - box.top)
        return dx * dx + dy * dy

    return min(network.pieces, key=lambda piece: (distance(piece.box), piece.node)).node


# CHECK
def judge(name: str, sides: dict[str, Side]) -> list[str]:
    """At most PATH_OHM a side, and alike sides within EQUAL_SHARE of their RE of each other."""
    findings = []
    for side in sides.values():
        if side.ohm > PATH_OHM + 1e-9:
            findings.append(f"path resistance: {name}: the emitter path of {side.net} has {side.ohm:.3f} ohm of "
                            f"wiring, over {PATH_OHM:g} ohm")
    first, second = sides.values()
    alike = first.sizes == second.sizes and abs(first.bodies - second.bodies) <= 1e-9 * max(first.bodies, 1.0)
    allowed = EQUAL_SHARE * first.bodies
    if alike and abs(first.ohm - second.ohm) > allowed + 1e-12:
        findings.append(f"path resistance: {name}: the emitter paths of {first.net} and {second.net} differ, "
                        f"{first.ohm:.3f} and {second.ohm:.3f} ohm, by more than {allowed:.3f} ohm")
    return findings


def check(extraction: Extraction, found: Match | None, degenerations: list[tuple[str, str, str]],
          summary: list[str] | None = None) -> list[str]:
    """Findings of the path check, one line each; an empty list is a pass."""
    nets = networks(extraction)
    lines = groups(device_paths(extraction, nets), {device.name: device.owner for device in extraction.devices})
    findings = []
    for first, second, midpoint in degenerations:
        sides = degeneration(extraction, nets, found, (first, second), midpoint)
        name = f"{first}, {second} to {midpoint}"
        lines.append(f"paths: Gm emitters {name}, bodies left out: "
                     + ", ".join(f"{side.ohm:.3f} ohm on {side.net}" for side in sides.values()))
        findings += judge(name, sides)
    if summary is not None:
        summary += lines
    return findings
