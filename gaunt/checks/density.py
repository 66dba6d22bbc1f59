"""Current density of every wire, via array, resistor head and npn13G2 emitter of a GDS, against the kit's limits."""

from collections import defaultdict
from dataclasses import dataclass

import numpy as np

from gaunt.checks.layout import CheckError, point, um
from gaunt.checks.network import AFTER, BEFORE, Extraction, Network, Terminal
from gaunt.tech import current

# A current may exceed its limit by this share before it fails, which covers the rounding of the
# solve and nothing else, so a piece drawn exactly at its limit passes.
ROUNDING = 1e-6


@dataclass(frozen=True)
class Reading:
    """One piece held to its limit: the worst current over the states, in mA."""

    what: str
    where: str
    net: str
    amps: float
    most: float
    unit: str  # what the limit is stated against

    @property
    def share(self) -> float:
        return self.amps / self.most if self.most > 0 else float("inf")

    def finding(self) -> str:
        return (f"current density: {self.what} on net {self.net} at {self.where} carries {self.amps:.3f} mA, "
                f"over its {self.most:.3f} mA ({self.unit})")


def terminals(extraction: Extraction) -> dict[int, list[Terminal]]:
    """The terminals of each net that holds a device: device pins, emitter Metal1 and the cell's own pins."""
    found = defaultdict(list)
    for device in extraction.devices:
        for terminal in [*device.terminals.values(), *device.emitters]:
            found[terminal.net].append(terminal)
    for label in extraction.labels:
        if label.owner:
            continue
        net = extraction.probe(label.layer, label.at, label.box)
        if net in found:
            found[net].append(Terminal(f"pin {label.name}", label.layer, label.box, net))
    return found


def solve(extraction: Extraction, injected: dict[tuple[str, str], list[float]], states: int):
    """Every net's network and its node voltages, one column a state.

    Each device's terminal current goes into its pin, an emitter's current is split evenly over
    its emitter windows, and the cell's own pins hold their nets at zero. A net without a pin
    takes no current from outside, so its currents must add up to nothing.
    """
    for net, found in sorted(terminals(extraction).items()):
        network = Network(extraction, net, found)
        sources = np.zeros((network.nodes, states))
        grounds = [network.node(terminal) for terminal in found if terminal.name.startswith("pin ")]
        for device in extraction.devices:
            for role, terminal in device.terminals.items():
                if terminal.net != net or (device.name, role) not in injected:
                    continue
                values = np.asarray(injected[(device.name, role)])
                if role == "E":
                    for bar in device.emitters:
                        sources[network.node(bar)] += values / len(device.emitters)
                else:
                    sources[network.node(terminal)] += values
        if not grounds:
            scale = float(np.abs(sources).max(initial=0.0))
            leftover = float(np.abs(sources.sum(axis=0)).max(initial=0.0))
            if leftover > 1e-3 * max(scale, 1e-3):
                raise CheckError(f"net {network.name}: the device currents leave {leftover:.4g} mA over, and the "
                                 f"net has no pin")
            sources -= sources.sum(axis=0) / network.nodes
        yield network, network.solve(sources, grounds)


def wires(network: Network, voltages: np.ndarray, dbu: float) -> list[Reading]:
    """Every cross-section of every segment of metal: the current across it against the segment's width.

    A segment is a rectangle of its polygon's decomposition. Each line between its pieces or along
    its edge is a section across a current, a vertical one across a horizontal current and a
    horizontal one across a vertical current. The current across a section is the sum of the
    magnitudes of the currents through the pieces' faces on that line, taken from the side of the
    line that gives more.
    """
    flows = network.currents(voltages)
    through = defaultdict(lambda: 0.0)
    for edge, piece, axis, side in network.sides:
        through[(piece, axis, side)] = through[(piece, axis, side)] + flows[edge]
    sections = defaultdict(lambda: {BEFORE: 0.0, AFTER: 0.0})
    places = {}
    for (number, axis, side), flow in through.items():
        piece = network.pieces[number]
        box = piece.box
        line = (box.top if side == AFTER else box.bottom) if axis == "y" else (box.right if side == AFTER else box.left)
        key = (piece.segment, axis, line)
        sections[key][side] = sections[key][side] + np.abs(flow)
        places.setdefault(key, box)

    readings = []
    for (segment, axis, line), sums in sections.items():
        shape = network.segments[segment]
        width = shape.box.height() if axis == "x" else shape.box.width()
        amps = float(np.max(np.maximum(sums[BEFORE], sums[AFTER])))
        box = places[(segment, axis, line)]
        at = (line, box.center().y) if axis == "x" else (box.center().x, line)
        where = f"({at[0] * dbu:.3f}, {at[1] * dbu:.3f}) um"
        readings.append(Reading(f"{shape.layer} {width * dbu:.3f} um wide", where, network.name, amps,
                                current.wire_ma(shape.layer, width), "width"))
    return readings


def vias(network: Network, voltages: np.ndarray, dbu: float) -> list[Reading]:
    """Each via array's current, the sum over its edges, against its cuts."""
    flows = np.abs(network.currents(voltages))
    totals = defaultdict(lambda: 0.0)
    for group in network.groups:
        totals[group.array] = totals[group.array] + flows[group.edge]
    readings = []
    for array, amps in totals.items():
        shape = network.arrays[array]
        readings.append(Reading(f"{shape.layer} array of {shape.cuts} cuts", _centre(shape.box, dbu), network.name,
                                float(np.max(amps)), shape.cuts * current.CUT_MA[shape.layer], "cuts"))
    return readings


def devices(extraction: Extraction, injected: dict[tuple[str, str], list[float]]) -> list[Reading]:
    """Every npn13G2 emitter against ICMAX, and every resistor against its body, head contacts and head Metal1."""
    readings = []
    dbu = extraction.dbu
    for device in extraction.devices:
        where = point(extraction.layout, device.centre)
        net = extraction.name(device.terminals["E" if device.kind == "npn13G2" else "1"].net) or "unnamed"
        if device.kind == "npn13G2":
            values = injected.get((device.name, "E"))
            if values is None:
                continue
            amps = max(abs(value) for value in values) / device.nx
            readings.append(Reading(f"emitter of {device.name}", where, net, amps, current.ICMAX_MA, "ICMAX"))
            continue
        values = injected.get((device.name, "1"))
        if values is None:
            continue
        amps = max(abs(value) for value in values)
        kind = f"{device.owner}/{device.kind}" if device.owner else device.kind
        if device.kind == "rppd":
            width = device.size[0] * dbu
            readings.append(Reading(f"{kind} body {width:.3f} um wide", where, net, amps,
                                    current.RPPD_MA_PER_UM * width, "rppd body"))
        for role, terminal in device.terminals.items():
            head_net = extraction.name(terminal.net) or "unnamed"
            contacts = device.contacts[role]
            readings.append(Reading(f"{kind} head {role} of {contacts} contacts", where, head_net, amps,
                                    contacts * current.CUT_MA["Cont"], "contacts"))
            width = max(terminal.box.width(), terminal.box.height())
            readings.append(Reading(f"{kind} head {role}, Metal1 {um(extraction.layout, width)} um wide",
                                    where, head_net, amps, current.wire_ma("Metal1", width), "width"))
    return readings


def _centre(box, dbu: float) -> str:
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


def check(extraction: Extraction, injected: dict[tuple[str, str], list[float]], states: list[str],
          summary: list[str] | None = None) -> list[str]:
    """Findings of the current-density check, one line each; an empty list is a pass."""
    if not injected:
        raise CheckError("no device current to hold")
    groups = defaultdict(list)
    for network, voltages in solve(extraction, injected, len(states)):
        groups["wire sections"] += wires(network, voltages, extraction.dbu)
        groups["via arrays"] += vias(network, voltages, extraction.dbu)
    for reading in devices(extraction, injected):
        kind = "emitters" if reading.unit == "ICMAX" else "resistor heads and bodies"
        groups[kind].append(reading)
    findings = [reading.finding() for readings in groups.values() for reading in readings
                if reading.amps > reading.most * (1 + ROUNDING)]
    if summary is not None:
        summary.append(f"density: currents of {len(states)} states: {'; '.join(states)}")
        for kind in ("wire sections", "via arrays", "resistor heads and bodies", "emitters"):
            readings = groups.get(kind, [])
            if not readings:
                summary.append(f"density: no {kind}")
                continue
            worst = max(readings, key=lambda reading: (reading.share, reading.where))
            summary.append(f"density: {len(readings)} {kind}, the worst at {100 * worst.share:.1f} % of its limit: "
                           f"{worst.what} on net {worst.net} at {worst.where}, {worst.amps:.3f} mA against "
                           f"{worst.most:.3f} mA")
    return findings
