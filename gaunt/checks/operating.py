"""DC currents of a cell's devices, from an operating point or from its design currents, mapped onto the layout."""

import re
import tempfile
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from gaunt import levels, netlist, sim, tech
from gaunt.checks.layout import CheckError
from gaunt.checks.network import Device, Extraction

TERMINALS = {"npn13G2": ("C", "B", "E"), "rppd": ("1", "2"), "rsil": ("1", "2")}
SIZE = re.compile(r"^([0-9.]+(?:e[-+]?\d+)?)u$", re.IGNORECASE)
BALANCE = 1e-3  # what a net's currents may leave over, as a share of the largest of them


# SCHEMATICS
@dataclass
class Part:
    """A device of a schematic: its kind, size and the net on each terminal."""

    name: str
    kind: str
    size: tuple[int, ...]
    nets: dict[str, str]


@dataclass
class Schematic:
    cell: str
    ports: list[str]
    parts: list[Part]


def _microns(name: str, field_name: str, value: str) -> int:
    match = SIZE.match(value)
    if not match:
        raise CheckError(f"schematic: X{name} {field_name}={value} is not a length in um")
    return round(float(match.group(1)) / tech.DBU)


def parse_schematic(text: str, source: str) -> Schematic:
    """The one subcircuit of a schematic made of npn13G2, rppd and rsil instances."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    cell, ports, parts = None, [], []
    for line in lines:
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if cell is not None:
                raise CheckError(f"{source}: more than one subcircuit")
            cell, ports = fields[1], fields[2:]
        elif head == ".ends":
            continue
        elif head.startswith("x") and cell is not None:
            name = fields[0][1:]
            nodes = [field for field in fields[1:] if "=" not in field]
            kind = nodes.pop()
            values = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            if kind == "npn13G2":
                if len(nodes) != 4:
                    raise CheckError(f"{source}: X{name} has {len(nodes)} nodes, where an npn13G2 has 4")
                nx = values.get("Nx", "1")
                if not nx.isdigit():
                    raise CheckError(f"{source}: X{name} Nx={nx} is not a whole number")
                parts.append(Part(name, kind, (int(nx),), dict(zip(("C", "B", "E"), nodes))))
            elif kind in ("rppd", "rsil"):
                if len(nodes) != 3 or "w" not in values or "l" not in values:
                    raise CheckError(f"{source}: X{name} is no {kind} of three nodes with w and l")
                size = (_microns(name, "w", values["w"]), _microns(name, "l", values["l"]))
                parts.append(Part(name, kind, size, dict(zip(("1", "2"), nodes))))
            else:
                raise CheckError(f"{source}: X{name} is a {kind}, which the checks do not know")
        else:
            raise CheckError(f"{source}: cannot read the line {line.strip()!r}")
    if cell is None or not parts:
        raise CheckError(f"{source}: no subcircuit with devices")
    return Schematic(cell, ports, parts)


# MATCHING
@dataclass
class Match:
    """Schematic parts for each layout device, and the schematic net of each layout net where one is known."""

    parts: dict[str, list[str]]  # layout device name to the schematic parts of its class
    nets: dict[int, str]  # layout net to the schematic net of its class, where that class holds one net
    layout_colours: dict[int, int] = field(default_factory=dict)
    schematic_colours: dict[str, int] = field(default_factory=dict)
    schematic: dict[str, Part] = field(default_factory=dict)

    def heads(self, device: Device, name: str) -> dict[str, str] | None:
        """The part's terminal at each head of a layout resistor, or None where both heads sit on alike nets."""
        part = self.schematic[name]
        found = {}
        for role, terminal in device.terminals.items():
            colour = self.layout_colours[terminal.net]
            found[role] = [other for other, net in part.nets.items() if self.schematic_colours[net] == colour]
        if found["1"] == found["2"]:
            return None
        return {role: same[0] for role, same in found.items()}


def _shorted(terminals: dict) -> bool:
    return len(set(terminals.values())) == 1


def match(extraction: Extraction, schematic: Schematic) -> Match:
    """Pairs layout devices with schematic parts by kind, size and the nets of their terminals.

    A net that carries labels is known by the last part of their names, so gm1/e1p is e1p. Nets
    without a label are told apart by what connects to them, round after round, as an LVS tool
    does. Devices whose terminals all sit on one net carry no current and are left out on both
    sides. Each layout device then stands for every part of its class, which hold the same
    currents wherever the circuit is symmetric.
    """
    known = {net for part in schematic.parts for net in part.nets.values()}
    layout_names = {}
    for net, names in extraction.names.items():
        leaves = {name.rpartition("/")[2] for name in names} & known
        if len(leaves) > 1:
            raise CheckError(f"one net of the layout carries the labels {', '.join(sorted(names))}")
        if leaves:
            layout_names[net] = leaves.pop()
    named = set(layout_names.values())

    drawn = [device for device in extraction.devices
             if not _shorted({role: terminal.net for role, terminal in device.terminals.items()})]
    parts = [part for part in schematic.parts if not _shorted(part.nets)]
    # Both graphs are refined as one, so that their colours compare.
    graph = [((device.kind, device.size), {role: ("layout", pin.net) for role, pin in device.terminals.items()})
             for device in drawn]
    graph += [((part.kind, part.size), {role: ("schematic", net) for role, net in part.nets.items()}) for part in parts]

    def name_of(net):
        side, key = net
        return layout_names.get(key) if side == "layout" else (key if key in named else None)

    device_colours, net_colours = _refine(graph, name_of)
    layout_colours, schematic_colours = device_colours[:len(drawn)], device_colours[len(drawn):]
    layout_nets = {key: colour for (side, key), colour in net_colours.items() if side == "layout"}
    schematic_nets = {key: colour for (side, key), colour in net_colours.items() if side == "schematic"}

    drawn_count, part_count = Counter(layout_colours), Counter(schematic_colours)
    if drawn_count != part_count:
        problems = []
        for colour in sorted(set(drawn_count) | set(part_count)):
            if drawn_count[colour] != part_count[colour]:
                names = [part.name for part, found in zip(parts, schematic_colours) if found == colour]
                devices = [device.name for device, found in zip(drawn, layout_colours) if found == colour]
                problems.append(f"{drawn_count[colour]} in the layout ({', '.join(devices[:3]) or 'none'}) against "
                                f"{part_count[colour]} in the schematic ({', '.join(names[:3]) or 'none'})")
        raise CheckError(f"layout and schematic {schematic.cell} differ: {'; '.join(problems)}")

    members = defaultdict(list)
    for part, colour in zip(parts, schematic_colours):
        members[colour].append(part.name)
    found = Match({device.name: members[colour] for device, colour in zip(drawn, layout_colours)}, {},
                  layout_nets, schematic_nets, {part.name: part for part in parts})
    net_members = defaultdict(set)
    for net, colour in schematic_nets.items():
        net_members[colour].add(net)
    for net, colour in layout_nets.items():
        if len(net_members.get(colour, ())) == 1:
            found.nets[net] = next(iter(net_members[colour]))
    return found


def _refine(graph, name_of):
    """Colours of the devices and nets of a graph, refined until they split no further."""
    table = {}

    def colour(key):
        return table.setdefault(key, len(table))

    def role_of(role):
        return "R" if role in ("1", "2") else role

    nets = {net for _, terminals in graph for net in terminals.values()}
    net_colour = {net: colour(("net", name_of(net))) for net in nets}
    device_colour, count = [], -1
    for _ in range(len(graph) + 2):
        device_colour = [colour(("device", kind, tuple(sorted((role_of(role), net_colour[net])
                                                              for role, net in terminals.items()))))
                         for kind, terminals in graph]
        touching = defaultdict(list)
        for (_, terminals), found in zip(graph, device_colour):
            for role, net in terminals.items():
                touching[net].append((found, role_of(role)))
        net_colour = {net: colour(("net", net_colour[net], tuple(sorted(touching[net])))) for net in nets}
        classes = len(set(device_colour)) + len(set(net_colour.values()))
        if classes == count:
            break
        count = classes
    return device_colour, net_colour


# STATES
@dataclass
class State:
    """One set of DC currents: for each schematic part, the current into the net at each terminal, in mA."""

    label: str
    currents: dict[str, dict[str, float]]


def npn(emitter_ma: float, collector_ma: float | None = None) -> dict[str, float]:
    collector_ma = emitter_ma if collector_ma is None else collector_ma
    return {"E": emitter_ma, "C": -collector_ma, "B": collector_ma - emitter_ma}


def resistor(into_first_ma: float) -> dict[str, float]:
    return {"1": -into_first_ma, "2": into_first_ma}


# DESIGN CURRENTS OF THE PRIMITIVES
def _names(schematic: Schematic, pattern: str) -> list[str]:
    found = [part.name for part in schematic.parts if re.fullmatch(pattern, part.name)]
    if not found:
        raise CheckError(f"schematic {schematic.cell}: no part matches {pattern}")
    return found


def degenerated_pair(data: dict, schematic: Schematic) -> list[State]:
    """The side that is on carries current_ma in each instance and re_ma through its RE to the other side.

    Both split tails then carry the same current, so each instance of the side that is off carries
    what its tail leaves after RE, and never less than nothing.
    """
    each, through = data["current_ma"], data["re_ma"]
    states = []
    for on, off in (("p", "n"), ("n", "p")):
        devices = {side: _names(schematic, f"Q{side}\\d+") for side in "pn"}
        tail = len(devices[on]) * each - through
        rest = max(0.0, (tail - through) / len(devices[off]))
        currents = {name: npn(each) for name in devices[on]}
        currents.update({name: npn(rest) for name in devices[off]})
        for side, sign in ((on, 1.0), (off, -1.0)):
            units = _names(schematic, f"R{side}\\d+_\\d+")
            parallel = len(_names(schematic, f"R{side}0_\\d+"))
            currents.update({name: resistor(sign * through / parallel) for name in units})
        states.append(State(f"{on} side on", currents))
    return states


def switching_quad(data: dict, schematic: Schematic) -> list[State]:
    """One device of each pair takes the whole current_ma, the out devices or the dummies."""
    each = data["current_ma"]
    states = []
    for on, off in (("out", "dummy"), ("dummy", "out")):
        currents = {name: npn(each) for name in _names(schematic, f"Q[pn]_{on}")}
        currents.update({name: npn(0.0) for name in _names(schematic, f"Q[pn]_{off}")})
        states.append(State(f"{on} devices on", currents))
    return states


def cascode_pair(data: dict, schematic: Schematic) -> list[State]:
    return [State("both on", {name: npn(data["current_ma"]) for name in _names(schematic, r"Q\w+")})]


def tail_array(data: dict, schematic: Schematic) -> list[State]:
    devices = _names(schematic, r"Q[pn]\d+")
    each = data["current_ma"] / (len(devices) // 2)
    currents = {name: npn(each) for name in devices}
    currents.update({name: resistor(each) for name in _names(schematic, r"R[pn]\d+")})
    return [State("both tails on", currents)]


def bias_group(data: dict, schematic: Schematic) -> list[State]:
    reference, divider = data["current_ma"]["reference"], data["current_ma"]["divider"]
    currents = {"Qref": npn(reference), "Rref": resistor(reference), "Rtref": resistor(reference),
                "Rcas1": resistor(divider), "Rcas2": resistor(divider)}
    for name in currents:
        _names(schematic, name)
    return [State("reference and divider", currents)]


DESIGN = {"degenerated_pair": degenerated_pair, "switching_quad": switching_quad, "cascode_pair": cascode_pair,
          "tail_array": tail_array, "bias_group": bias_group}


def primitive_schematic(data: dict) -> Schematic:
    from gaunt.primitives import KINDS

    template, context = KINDS[data["primitive"]].schematic(data)
    text = netlist.environment().get_template(template).render(**context)
    return parse_schematic(text, f"the schematic of {data['cell']}")


def design_states(data: dict) -> tuple[Schematic, list[State]]:
    """The states of a primitive's design currents, from its own parameter file."""
    kind = data["primitive"]
    if kind not in DESIGN:
        raise CheckError(f"{data['cell']}: the {kind} primitive gives no design currents")
    schematic = primitive_schematic(data)
    states = DESIGN[kind](data, schematic)
    known = {part.name for part in schematic.parts}
    for state in states:
        unknown = set(state.currents) - known
        if unknown:
            raise CheckError(f"{data['cell']}: no part {', '.join(sorted(unknown))} in its schematic")
    return schematic, states


# OPERATING POINTS OF THE CORE
SELECTIONS = [(1, 1), (1, -1), (2, 1), (2, -1)]  # the selected input, and the sign of input 1


def probed(text: str) -> tuple[str, list[str]]:
    """The netlist with a zero-volt source on each npn13G2's collector and emitter and each resistor's first end.

    Each source reads positive for current into the collector, out of the emitter and into the
    resistor, and is named after its part and terminal (qg1p0_c, qg1p0_e, re1p0_1).
    """
    lines, names = [], []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0][:1].lower() == "x" or fields[0].lower() == "x":
            lines.append(line)
            continue
        name = fields[0][1:].lower()
        nodes = [position for position, item in enumerate(fields[1:], 1) if "=" not in item]
        kind = fields[nodes[-1]]
        if kind == "npn13G2":
            for position, terminal, into in ((nodes[0], "c", True), (nodes[2], "e", False)):
                node = f"probe_{name}_{terminal}"
                lines.append(f"Vprobe_{name}_{terminal} {fields[position]} {node} 0" if into
                             else f"Vprobe_{name}_{terminal} {node} {fields[position]} 0")
                fields[position] = node
                names.append(f"{name}_{terminal}")
        elif kind in ("rppd", "rsil"):
            node = f"probe_{name}_1"
            lines.append(f"Vprobe_{name}_1 {fields[nodes[0]]} {node} 0")
            fields[nodes[0]] = node
            names.append(f"{name}_1")
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n", names


def reading(values: dict, name: str) -> float:
    key = f"i_{name}"
    if key not in values:
        raise CheckError(f"the operating point printed no current {key}")
    return values[key]


def drawing_most(supply: dict[str, float]) -> str:
    """The corner with the largest supply current; on a tie, the first by name."""
    if not supply:
        raise CheckError("no corner to choose from")
    return min(supply, key=lambda name: (-supply[name], name))


def operating_states(design: dict, text: str, schematic: Schematic, folder: Path | None = None,
                     corner_names: list[str] | None = None) -> tuple[str, dict[str, float], list[State]]:
    """The core's currents with the input held at its static level and the clock static.

    The first state (input 1 selected, input 1 at plus static_v and input 2 at minus) is run at
    every corner, and the corner with the largest VEE current is kept. There the input signs
    and the selected input are also swapped, so every device carries its largest current in one
    of the four states. Returns the corner, the VEE current of each corner and the states.
    """
    copy, names = probed(text)
    level = design["interface"]["static_v"]
    corners = sim.corners()
    if corner_names is not None:
        corners = {name: corners[name] for name in corner_names}
    with tempfile.TemporaryDirectory(prefix="gaunt-density-") as scratch:
        base = Path(folder) if folder is not None else Path(scratch)
        base.mkdir(parents=True, exist_ok=True)
        path = base / "probed.spice"
        path.write_text(copy)
        try:
            supply, runs = {}, {}
            for corner_name, corner in corners.items():
                values = sim.run(levels.deck(design, path, corner, level, -level, names), base / f"{corner_name}_1p")
                supply[corner_name] = abs(values["iee_ma"])
                runs[(corner_name, 1, 1)] = values
            worst = drawing_most(supply)
            for selected, sign in SELECTIONS[1:]:
                runs[(worst, selected, sign)] = sim.run(
                    levels.deck(design, path, corners[worst], sign * level, -sign * level, names, selected),
                    base / f"{worst}_{selected}{'p' if sign > 0 else 'n'}")
        except sim.SimulationError as error:
            raise CheckError(f"operating point: {error}") from None

    states = []
    for selected, sign in SELECTIONS:
        values = runs[(worst, selected, sign)]
        currents = {}
        for part in schematic.parts:
            key = part.name.lower()
            if part.kind == "npn13G2":
                currents[part.name] = npn(reading(values, f"{key}_e"), reading(values, f"{key}_c"))
            else:
                currents[part.name] = resistor(reading(values, f"{key}_1"))
        millivolts = round(1000 * sign * level)
        states.append(State(f"{worst}, input {selected} selected, input 1 at {millivolts:+d} mV", currents))
    return worst, supply, states


# INJECTION
def injections(extraction: Extraction, found: Match, states: list[State]) -> dict[tuple[str, str], list[float]]:
    """The current into the net at each layout device's terminal, one value a state.

    Each layout device takes, in each state, the currents of the part of its class that carries the
    most. A resistor's heads follow the nets of the part's terminals.
    """
    result = {}
    for device in extraction.devices:
        members = found.parts.get(device.name)
        if members is None:
            continue
        for role in device.terminals:
            result[(device.name, role)] = []
        for state in states:
            missing = [name for name in members if name not in state.currents]
            if missing:
                raise CheckError(f"{state.label}: no current for {', '.join(missing)}")
            chosen = max(members, key=lambda name: (max(abs(value) for value in state.currents[name].values()), name))
            currents = state.currents[chosen]
            if device.kind == "npn13G2":
                for role in ("C", "B", "E"):
                    result[(device.name, role)].append(currents[role])
            else:
                heads = found.heads(device, chosen)
                if heads is None:
                    if max(abs(value) for value in currents.values()) > 1e-9:
                        raise CheckError(f"{device.name}: both heads sit on alike nets, so the direction of "
                                         f"{chosen}'s current is not known")
                    heads = {"1": "1", "2": "2"}
                for role in ("1", "2"):
                    result[(device.name, role)].append(currents[heads[role]])
    return result


def device_currents(device: Device, injected: dict) -> list[float]:
    """The largest magnitude over the states of an npn13G2's emitter current or a resistor's current."""
    role = "E" if device.kind == "npn13G2" else "1"
    return [abs(value) for value in injected.get((device.name, role), [])]


# SOURCES
def sources(parameters: Path, currents: str | None) -> tuple[Schematic, list[State], str]:
    """The schematic of the cell that a parameter file describes, and its states for the given source of currents.

    A primitive's parameter file gives its design currents, and a block's design file an operating
    point of its own schematic. Returns a line that says where the currents came from.
    """
    from gaunt import params
    from gaunt.blocks import amux_core
    from gaunt.mapping import read_mapping

    data = read_mapping(parameters, CheckError)
    if "primitive" in data:
        try:
            data = params.load(parameters)
        except params.ParameterError as error:
            raise CheckError(str(error)) from None
        schematic = primitive_schematic(data)
        if currents is None:
            return schematic, [], ""
        if currents != "design":
            raise CheckError(f"{parameters}: a primitive's currents are its design currents, not {currents}")
        schematic, states = design_states(data)
        return schematic, states, f"design currents of {parameters}"

    if data.get("cell") != "amux_core":
        raise CheckError(f"{parameters}: neither a primitive's parameter file nor the core's design file")
    try:
        design = amux_core.load(parameters)
    except amux_core.ParameterError as error:
        raise CheckError(str(error)) from None
    with tempfile.TemporaryDirectory(prefix="gaunt-schematic-") as folder:
        path = Path(folder) / "amux_core.spice"
        amux_core.schematic(design, Path(parameters), path)
        text = path.read_text()
    schematic = parse_schematic(text, f"the schematic of {parameters}")
    if currents is None:
        return schematic, [], ""
    if currents != "operating point":
        raise CheckError(f"{parameters}: the core's currents come from an operating point, not {currents}")
    worst, supply, states = operating_states(design, text, schematic)
    others = ", ".join(f"{supply[name]:.2f} mA at {name}" for name in sorted(supply) if name != worst)
    return schematic, states, (f"an operating point of the core at {worst}, the corner that draws the most "
                               f"({supply[worst]:.2f} mA from VEE, against {others})")
