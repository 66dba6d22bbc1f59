"""The AMUX core: its design file, schematic, testbenches and layout."""

import argparse
import sys
from pathlib import Path

import jinja2

from laygo2.object.database import Design

from gaunt import devices, gds, netlist, tech
from gaunt.blocks import wiring
from gaunt.blocks.wiring import Box, LayoutError, label_pin, place, stack, strap
from gaunt.mapping import read_mapping
from gaunt.params import ParameterError
from gaunt.primitives import KINDS
from gaunt.primitives.current_paths import bus_width
from gaunt.primitives.substrate_ring import PSD_ENCLOSURE
from gaunt.tech import current

KEYS = {"cell", "ports", "interface", "units", "gm", "tail", "switch_nx", "cascode_nx", "load", "switches", "bias",
        "currents", "layout", "checks"}
PORTS = ["in1_p", "in1_n", "in2_p", "in2_n", "clk_p", "clk_n", "out_p", "out_n", "vcc", "vee"]


def load(path: Path) -> dict:
    path = Path(path)
    data = read_mapping(path, ParameterError, "design file")
    unknown, missing = set(data) - KEYS, KEYS - set(data)
    if unknown or missing:
        raise ParameterError(f"{path}: unknown keys {sorted(unknown)}, missing keys {sorted(missing)}")
    if data["ports"] != PORTS:
        raise ParameterError(f"{path}: ports must be {' '.join(PORTS)}")
    try:
        check(data)
    except (KeyError, TypeError, ValueError) as error:
        raise ParameterError(f"{path}: {error}") from None
    return data


# VALUES
LEAST_GM_DEVICES = 4    # parallel Nx = 1 instances a side, for matching
LEAST_TAIL_DEVICES = 8
SWITCH_NODES = {"out": ("x_p", "x_n"), "dummy": ("d_p", "d_n")}
SWITCH_EMITTERS = {"gm1_p": "g1p", "gm1_n": "g1n", "gm2_p": "g2p", "gm2_n": "g2n"}
CLOCKS = ("clk_p", "clk_n")


def whole(name: str, value, least: int, most: int | None = None) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < least or (most is not None and value > most):
        span = f"{least} to {most}" if most is not None else f"at least {least}"
        raise ValueError(f"{name} = {value!r} must be a whole number, {span}")
    return value


def unit(name: str, value) -> None:
    if not isinstance(value, dict) or set(value) != {"w", "l"}:
        raise ValueError(f"{name} must give exactly w and l")
    for key in ("w", "l"):
        if isinstance(value[key], bool) or not isinstance(value[key], (int, float)):
            raise ValueError(f"{name}.{key} = {value[key]!r} must be a length in um")
    devices.resistor_params("rppd", value["w"], value["l"])


def re_unit(data: dict, side: str) -> dict:
    """The rppd unit of one side's RE: the signal unit, with the side's own length where it gives one."""
    signal = data["units"]["signal"]
    return {"w": signal["w"], "l": data["gm"]["re"][side].get("l", signal["l"])}


def check(data: dict) -> None:
    """Every size and net of the design file, before anything is rendered from it."""
    for name in ("signal", "tail"):
        unit(f"units.{name}", data["units"][name])
    if set(data["units"]) != {"signal", "tail"}:
        raise ValueError("units must give exactly signal and tail")
    whole("gm.devices", data["gm"]["devices"], LEAST_GM_DEVICES)
    if set(data["gm"]["re"]) != set(SWITCH_EMITTERS):
        raise ValueError(f"gm.re must give {', '.join(SWITCH_EMITTERS)}")
    for side, array in data["gm"]["re"].items():
        if not isinstance(array, dict) or not {"parallel"} <= set(array) <= {"parallel", "l"}:
            raise ValueError(f"gm.re.{side} must give parallel, and may give l")
        whole(f"gm.re.{side}.parallel", array["parallel"], 1)
        unit(f"gm.re.{side}", re_unit(data, side))
    whole("tail.devices", data["tail"]["devices"], LEAST_TAIL_DEVICES)
    whole("switch_nx", data["switch_nx"], 1, 10)
    whole("cascode_nx", data["cascode_nx"], 1, 10)
    if set(data["load"]) != {"out_p", "out_n", "dummy_p", "dummy_n"}:
        raise ValueError("load must give out_p, out_n, dummy_p and dummy_n")
    for branch, array in data["load"].items():
        if not isinstance(array, dict) or set(array) != {"parallel"}:
            raise ValueError(f"load.{branch} must give exactly parallel")
        whole(f"load.{branch}.parallel", array["parallel"], 1)
    if set(data["switches"]) != set(SWITCH_EMITTERS):
        raise ValueError(f"switches must give {', '.join(SWITCH_EMITTERS)}")
    for name, pair in data["switches"].items():
        if not isinstance(pair, dict) or set(pair) != {"emitter", "out", "dummy", "out_base", "dummy_base"}:
            raise ValueError(f"switches.{name} must give emitter, out, dummy, out_base and dummy_base")
        if pair["emitter"] != SWITCH_EMITTERS[name]:
            raise ValueError(f"switches.{name}.emitter must be {SWITCH_EMITTERS[name]}")
        for role, nodes in SWITCH_NODES.items():
            if pair[role] not in nodes:
                raise ValueError(f"switches.{name}.{role} = {pair[role]!r} must be one of {', '.join(nodes)}")
        if {pair["out_base"], pair["dummy_base"]} != set(CLOCKS):
            raise ValueError(f"switches.{name} must put one device on each of clk_p and clk_n")
    for name in ("reference", "cascode_top", "cascode_bottom"):
        unit(f"bias.{name}", data["bias"][name])
    if set(data["bias"]) != {"reference", "cascode_top", "cascode_bottom"}:
        raise ValueError("bias must give exactly reference, cascode_top and cascode_bottom")
    check_layout(data)



# LAYOUT
CELLS = {"tail1": "tail_array", "tail2": "tail_array", "bias": "bias_group", "gm1": "degenerated_pair",
         "gm2": "degenerated_pair", "quad1": "switching_quad", "quad2": "switching_quad",
         "cascode_dummy": "cascode_pair", "cascode_out": "cascode_pair", "load_dm_p": "load_array",
         "load_out_p": "load_array", "load_out_n": "load_array", "load_dm_n": "load_array"}
EDGES = ("west", "east", "south", "north")
CURRENTS = ("gm_instance", "re", "switch", "tail", "reference", "divider")
UM = 1000                       # database units in a micron
RING_OVERLAP = 2 * PSD_ENCLOSURE  # cells that meet share their rings' pSD margins


def nanometres(name: str, value, least: float = 0.0) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < least:
        raise ValueError(f"{name} = {value!r} must be a length of at least {least:g} um")
    return wiring.snap_up(round(value * UM))


def primitive_parameters(data: dict) -> dict[str, dict]:
    """The parameter file of every cell of the floorplan, from the design's sizes, nets and currents."""
    signal, tail = data["units"]["signal"], data["units"]["tail"]
    amps = data["currents"]
    found = {}
    for number in ("1", "2"):
        found[f"tail{number}"] = {"devices": data["tail"]["devices"], "resistor": dict(tail),
                                  "current_ma": amps["tail"],
                                  "nets": {"c_p": f"e{number}p", "c_n": f"e{number}n", "b": "vbt", "sub": "vee"}}
        found[f"gm{number}"] = {"units": data["gm"]["devices"],
                                "re_p": {**re_unit(data, f"gm{number}_p"),
                                         "parallel": data["gm"]["re"][f"gm{number}_p"]["parallel"]},
                                "re_n": {**re_unit(data, f"gm{number}_n"),
                                         "parallel": data["gm"]["re"][f"gm{number}_n"]["parallel"]},
                                "current_ma": amps["gm_instance"], "re_ma": amps["re"],
                                "nets": {"c_p": f"g{number}p", "c_n": f"g{number}n", "b_p": f"in{number}_p",
                                         "b_n": f"in{number}_n", "e_p": f"e{number}p", "e_n": f"e{number}n",
                                         "sub": "vee"}}
        p, n = data["switches"][f"gm{number}_p"], data["switches"][f"gm{number}_n"]
        found[f"quad{number}"] = {"nx": data["switch_nx"], "current_ma": amps["switch"],
                                  "nets": {"e_p": p["emitter"], "e_n": n["emitter"], "b_p_out": p["out_base"],
                                           "b_p_dummy": p["dummy_base"], "b_n_out": n["out_base"],
                                           "b_n_dummy": n["dummy_base"], "out_n": p["out"], "dummy_n": p["dummy"],
                                           "out_p": n["out"], "dummy_p": n["dummy"], "sub": "vee"}}
    found["bias"] = {**{key: dict(value) for key, value in data["bias"].items()}, "tail": dict(tail),
                     "current_ma": {"reference": amps["reference"], "divider": amps["divider"]},
                     "nets": {"vcc": "vcc", "vbt": "vbt", "vcas": "vcas", "vee": "vee"}}
    for name, collectors, emitters in (("cascode_out", ("out_p", "out_n"), ("x_p", "x_n")),
                                       ("cascode_dummy", ("dm_p", "dm_n"), ("d_p", "d_n"))):
        found[name] = {"nx": data["cascode_nx"], "current_ma": amps["switch"],
                       "nets": {"c_p": collectors[0], "c_n": collectors[1], "b": "vcas", "e_p": emitters[0],
                                "e_n": emitters[1], "sub": "vee"}}
    for name, branch, net in (("load_out_p", "out_p", "out_p"), ("load_out_n", "out_n", "out_n"),
                              ("load_dm_p", "dummy_p", "dm_p"), ("load_dm_n", "dummy_n", "dm_n")):
        found[name] = {"resistor": {**signal, "parallel": data["load"][branch]["parallel"]},
                       "current_ma": amps["switch"], "nets": {"a": net, "b": "vcc", "sub": "vee"}}
    return found


def primitives(data: dict) -> dict[str, Design]:
    """Every cell of the floorplan, drawn by its primitive. A size that a primitive's guard refuses is an error."""
    drawn = {}
    for name, parameters in primitive_parameters(data).items():
        kind = KINDS[CELLS[name]]
        given = {"cell": f"{data['cell']}_{name}", "primitive": CELLS[name], **parameters}
        try:
            drawn[name] = kind.layout(kind.parse(given))
        except (TypeError, ValueError) as error:
            raise ParameterError(f"cell {name} ({CELLS[name]}): {error}") from None
    return drawn


def check_layout(data: dict) -> None:
    """The layout section, the current and the checks that name the core's nets and cells."""
    if set(data["currents"]) != set(CURRENTS):
        raise ValueError(f"currents must give exactly {', '.join(CURRENTS)}")
    for name, value in data["currents"].items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ValueError(f"currents.{name} = {value!r} must be a positive current in mA")
    plan = data["layout"]
    if set(plan) != {"rows", "rail", "pins"}:
        raise ValueError("layout must give exactly rows, rail and pins")
    nanometres("layout.rail", plan["rail"], 1.0)
    placed = []
    for number, row in enumerate(plan["rows"], 1):
        if not isinstance(row, dict) or not {"cells", "space"} <= set(row) <= {"cells", "space", "over"}:
            raise ValueError(f"layout.rows[{number}] must give cells and space, and may give over")
        nanometres(f"layout.rows[{number}].space", row["space"])
        for cell in row["cells"]:
            if cell not in CELLS:
                raise ValueError(f"layout.rows[{number}]: no cell {cell!r}; the cells are {', '.join(CELLS)}")
            placed.append(cell)
        if "over" in row:
            below = plan["rows"][number - 2]["cells"] if number > 1 else []
            if len(row["over"]) != len(row["cells"]) or not set(row["over"]) <= set(below):
                raise ValueError(f"layout.rows[{number}].over must name a cell of the row below for each cell")
    if sorted(placed) != sorted(CELLS):
        missing, twice = set(CELLS) - set(placed), {cell for cell in placed if placed.count(cell) > 1}
        raise ValueError(f"layout.rows must place every cell once (missing {sorted(missing)}, twice {sorted(twice)})")
    pins = plan["pins"]
    if not isinstance(pins, dict) or set(pins) != set(PORTS):
        raise ValueError(f"layout.pins must give an edge for each of {', '.join(PORTS)}")
    for port, edge in pins.items():
        if edge not in EDGES:
            raise ValueError(f"layout.pins.{port} = {edge!r} is no edge; the edges are {', '.join(EDGES)}")
    nets = core_nets(data)
    checks = data["checks"]
    if not isinstance(checks, dict) or not {"rings", "routes"} <= set(checks) <= {"rings", "routes", "density", "paths"}:
        raise ValueError("checks must give rings and routes, and may give density and paths")
    for pair in checks["routes"]:
        if not isinstance(pair, list) or len(pair) != 2:
            raise ValueError(f"checks.routes: {pair!r} is not a pair of nets")
        for name in pair:
            cell, _, net = str(name).rpartition("/")
            if net not in nets or (cell and cell not in CELLS):
                raise ValueError(f"checks.routes: {name} is no net of the core")
    for group in checks["rings"]:
        for pattern in group.get("devices", []) if isinstance(group, dict) else [None]:
            cell = str(pattern).partition("/")[0]
            if cell not in CELLS:
                raise ValueError(f"checks.rings: {pattern!r} names no cell of the core")



def floorplan(data: dict, drawn: dict[str, Design], top: Design) -> dict[str, wiring.Placed]:
    """Places the rows from vee upwards. A cell whose centre lies east of the centre line is mirrored.

    Cells that meet overlap by their rings' pSD margins, so that the rings' Activ merges into one
    and the rings are joined.
    """
    plan = data["layout"]
    placed = {}
    y = nanometres("layout.rail", plan["rail"])
    for row in plan["rows"]:
        y += nanometres("space", row["space"])
        sizes = [wiring.size(drawn[cell]) for cell in row["cells"]]
        if "over" in row:
            starts = [wiring.snap_down(placed[under].outline.cx - width // 2, tech.PLACEMENT_PITCH)
                      for under, (width, _) in zip(row["over"], sizes)]
        else:
            total = sum(width for width, _ in sizes) - (len(sizes) - 1) * RING_OVERLAP
            x = -wiring.snap_down(total // 2, tech.PLACEMENT_PITCH)
            starts = []
            for width, _ in sizes:
                starts.append(x)
                x += width - RING_OVERLAP

        # Mirror pairs are placed exactly opposite, so the cell is symmetric to the nanometre.
        count = len(row["cells"])
        for index in range(count // 2):
            twin = count - 1 - index
            if sizes[index][0] == sizes[twin][0]:
                starts[twin] = -(starts[index] + sizes[index][0])
        space = nanometres("space", row["space"])
        for index, (cell, start, (width, _)) in enumerate(zip(row["cells"], starts, sizes)):
            bottom = placed[row["over"][index]].outline.y1 + (space or -RING_OVERLAP) if "over" in row else y
            placed[cell] = place(top, cell, drawn[cell], start, bottom, mirrored=start + width // 2 > 0)
        y = max(cell.outline.y1 for cell in placed.values())
    return placed



# WIRING
# Widths and gaps of the block's own wires, database units
LEAST_STRAP = 3000              # straps sized for a current are at least this wide
GAP = 600
CLOCK = 600                     # clock and input lines, as wide as the primitives' base buses
CLOCK_X = 4000                  # clock lines on each side of the centre line
CLOCK_DROP = 3000               # the east quad's clock runs, below its base buses
BIAS_LINE = 600                 # vcas and vbt
VCC_LINE = 1000                 # the bias group's supply, 1.95 mA on Metal5
VCC_X = -1300                   # its centre
SPINE = 1000                    # Metal1 that joins the rings of the middle cells
SPINE_X = -5500
SHIELD = 2000                   # vee between the x and the d tracks
FLOOR = 1000                    # vee under the x tracks
TAP_MARGIN = 2000               # from a cell's edge to the straps beside it
RAIL_GAP = 2000                 # from the loads to the vcc rail
OUT_LINE = 2000                 # output lines to the north edge, no DC current


def pair_span(*boxes: Box) -> tuple[int, int]:
    """The vertical extent that both straps of a pair take, so that their lengths are equal."""
    return min(area.y0 for area in boxes), max(area.y1 for area in boxes)


def wide(amps: float) -> int:
    """The width of a Metal2 to Metal5 strap that carries amps."""
    return bus_width("Metal3", amps, LEAST_STRAP)


def rails(top: Design, data: dict, west: int, east: int, north: int) -> dict[str, Box]:
    width = nanometres("layout.rail", data["layout"]["rail"])
    vee = strap(top, "Metal3", Box(west, 0, east, width))
    vcc = strap(top, "Metal3", Box(west, north, east, north + width))
    return {"vee": vee, "vcc": vcc}


def supplies(top: Design, cells: dict, data: dict, rail: dict[str, Box]) -> None:
    """The tails' and the bias group's returns to the vee rail, the loads' heads to the vcc rail, and a
    Metal1 spine that ties the rings of the middle cells to the bias group's."""
    amps = data["currents"]
    for name in ("tail1", "tail2"):
        bus = cells[name].widest("Metal2", below="vbt")
        strap(top, "Metal3", Box(bus.x0, rail["vee"].y0, bus.x1, bus.y1))
        wiring.cuts(top, "Via2", bus.grown(-GAP), current.cuts_for("Via2", 2 * amps["tail"]))

    bias = cells["bias"].outline
    ring = Box(bias.x0 + GAP, bias.y0, bias.x1 - GAP, bias.y0 + 1000)
    strap(top, "Metal2", ring)
    strap(top, "Metal3", Box(ring.x0, rail["vee"].y0, ring.x1, ring.y1))
    stack(top, "Metal1", "Metal3", ring, amps["reference"] + amps["divider"])

    for name in ("load_dm_p", "load_out_p", "load_out_n", "load_dm_n"):
        bar = cells[name].pin("vcc")
        strap(top, "Metal3", Box(bar.x0, bar.y0, bar.x1, rail["vcc"].y1))
        wiring.cuts(top, "Via2", bar.grown(-GAP), current.cuts_for("Via2", amps["switch"]))

    # Rings of the middle column meet the next ring up at their upper edge
    chain = [cells["bias"].outline, cells["cascode_dummy"].outline, cells["cascode_out"].outline,
             cells["load_out_p"].outline]
    for lower, upper in zip(chain, chain[1:]):
        strap(top, "Metal1", Box(SPINE_X - SPINE // 2, lower.y1 - SPINE, SPINE_X + SPINE // 2, upper.y0 + SPINE))


def tails(top: Design, cells: dict, data: dict) -> None:
    """Each tail's collector bus up to its transconductor's emitter bus, on Metal4 over the pair's resistors.

    Each net rises at the pair's pin of that net, from its own tail bus to its own emitter bus, so the
    two columns of a pair keep the pins' distance and neither reaches past the other net's bus.
    """
    amps = data["currents"]["tail"]
    width = wide(amps)
    for number in ("1", "2"):
        tail, pair = cells[f"tail{number}"], cells[f"gm{number}"]
        for net in (f"e{number}p", f"e{number}n"):
            low, high = tail.bus(net), pair.bus(net)
            x = pair.pin(net).cx
            column = Box(x - width // 2, low.y0, x + width // 2, high.y1)
            strap(top, "Metal4", column, amps, f"tail strap of {net}")
            stack(top, "Metal2", "Metal4", Box(column.x0, low.y0, column.x1, low.y1), amps)
            wiring.cuts(top, "Via3", Box(column.x0, high.y0, column.x1, high.y1), current.cuts_for("Via3", amps))


def collectors(top: Design, cells: dict, data: dict) -> None:
    """Each transconductor's collector buses out beside the cells and up to its quad's emitter buses."""
    amps = data["currents"]["switch"]
    for number in ("1", "2"):
        pair, quad = cells[f"gm{number}"], cells[f"quad{number}"]
        nets = (f"g{number}p", f"g{number}n")
        east = pair.instance.transform == "MY"
        low = {net: pair.bus(net) for net in nets}
        high = {net: quad.bus(net) for net in nets}
        y0, y1 = pair_span(*low.values(), *high.values())
        edge = max(pair.outline.x1, quad.outline.x1) if east else min(pair.outline.x0, quad.outline.x0)
        columns, width = {}, wide(amps)
        for index, net in enumerate(nets):
            inner = edge + TAP_MARGIN + index * (width + GAP) if east else edge - TAP_MARGIN - index * (width + GAP)
            columns[net] = Box(inner, y0, inner + width, y1) if east else Box(inner - width, y0, inner, y1)
        far = max(column.x1 for column in columns.values()) if east else min(column.x0 for column in columns.values())
        for net in nets:
            strap(top, "Metal3", columns[net], amps, f"collector strap of {net}")
            for metal, bus, cut in (("Metal2", low[net], "Via2"), ("Metal4", high[net], "Via3")):
                reach = Box(bus.x1, bus.y0, far, bus.y1) if east else Box(far, bus.y0, bus.x0, bus.y1)
                strap(top, metal, reach, amps, f"bus of {net}")
                wiring.cuts(top, cut, Box(columns[net].x0, bus.y0, columns[net].x1, bus.y1),
                            current.cuts_for(cut, amps))


def inputs(top: Design, cells: dict, west: int, east: int) -> None:
    for number in ("1", "2"):
        pair = cells[f"gm{number}"]
        right = pair.instance.transform == "MY"
        for net in (f"in{number}_p", f"in{number}_n"):
            bus = pair.bus(net)
            line = Box(bus.x1, bus.y0, east, bus.y1) if right else Box(west, bus.y0, bus.x0, bus.y1)
            strap(top, "Metal3", line)
            end = Box(east - CLOCK, bus.y0, east, bus.y1) if right else Box(west, bus.y0, west + CLOCK, bus.y1)
            label_pin(top, "Metal3", net, end)


def clock(top: Design, cells: dict) -> None:
    """The clock pair up the centre line on Metal5 and out to both quads' base buses.

    The west quad's runs continue its base buses on Metal2. The east quad's run on Metal3 below its
    buses and rise to them at its inner end. Every run of a layer spans the same length, so both
    nets are equal on every metal whichever way round a quad takes its clock.
    """
    west, east = cells["quad1"], cells["quad2"]
    lines = {"clk_p": -CLOCK_X, "clk_n": CLOCK_X}
    buses = {quad.name: {net: quad.bus(net) for net in lines} for quad in (west, east)}
    high = max(bus.y1 for found in buses.values() for bus in found.values())
    for net, x in lines.items():
        strap(top, "Metal5", Box(x - CLOCK // 2, 0, x + CLOCK // 2, high))
        label_pin(top, "Metal5", net, Box(x - CLOCK // 2, 0, x + CLOCK // 2, CLOCK))

    # West quad
    reach = max(lines.values()) + CLOCK // 2
    for net, x in lines.items():
        bus = buses[west.name][net]
        strap(top, "Metal2", Box(bus.x1, bus.y0, reach, bus.y1))
        stack(top, "Metal2", "Metal5", Box(x - CLOCK // 2, bus.y0, x + CLOCK // 2, bus.y1))

    # East quad: rises at its inner end, the upper bus nearer the centre
    order = sorted(lines, key=lambda net: -buses[east.name][net].y0)
    start = min(lines.values()) - CLOCK // 2
    inner = min(bus.x0 for bus in buses[east.name].values())
    rises = {net: inner - (2 - index) * (CLOCK + GAP) for index, net in enumerate(order)}
    longest = max(rises.values()) - min(rises.values())
    for index, net in enumerate(order):
        bus = buses[east.name][net]
        y = bus.y0 - CLOCK_DROP
        x = rises[net]
        extra = longest if index == 0 else 0
        strap(top, "Metal3", Box(start - extra, y, x + CLOCK, y + CLOCK))
        stack(top, "Metal3", "Metal5", Box(lines[net] - CLOCK // 2, y, lines[net] + CLOCK // 2, y + CLOCK))
        strap(top, "Metal3", Box(x, y, x + CLOCK, bus.y1))
        strap(top, "Metal2", Box(min(rises.values()), bus.y0, bus.x0, bus.y1))
        wiring.cuts(top, "Via2", Box(x, bus.y0, x + CLOCK, bus.y1))



def switch_collectors(top: Design, cells: dict, data: dict) -> dict[str, Box]:
    """Taps from both quads' collector buses up to tracks above them, one for each of x_p, x_n, d_p and d_n.

    The tracks run in a fixed order whatever nets a quad gives its buses, the x pair next to the
    quads and the d pair above a vee shield, so that the deselected input's signal on the d pair
    reaches x_p and x_n alike. Every strap that crosses the d tracks crosses both. Both taps of a
    pair span the same height, and the taps sit at each quad's inner end to keep the tracks short.
    Returns the tracks by net.

    Each x track has vee beside it at the same gap, the shield over x_n and a narrower floor line
    under x_p, and the d_p tap lies beside x_n's tap in the west quad and beside x_p's in the east
    one, so that x_p and x_n carry the same wiring capacitance.
    """
    amps = data["currents"]["switch"]
    quads = (cells["quad1"], cells["quad2"])
    nets = ("x_p", "x_n", "d_p", "d_n")
    buses = {quad.name: {net: quad.bus(net) for net in nets} for quad in quads}
    width = wide(amps)
    levels, y = {}, max(quad.outline.y1 for quad in quads) + GAP
    levels["floor"] = y
    y += FLOOR + GAP
    for net in nets:
        levels[net] = y
        y += width + GAP
        if net == "x_n":
            levels["shield"] = y
            y += SHIELD + GAP
    room = cells["cascode_dummy"].outline.y0 - GAP
    if y - GAP > room:
        raise LayoutError(f"the four collector tracks of {width * tech.DBU:g} um and their vee lines reach "
                          f"{(y - GAP) * tech.DBU:g} um, over the dummy cascodes at "
                          f"{cells['cascode_dummy'].outline.y0 * tech.DBU:g} um; give that row more space")

    # Taps at each quad's inner end
    slots = {}
    for quad in quads:
        outline, mirrored = quad.outline, quad.instance.transform == "MY"
        for index, net in enumerate(("d_p", "x_n", "x_p", "d_n")):
            offset = TAP_MARGIN + index * (width + GAP)
            x = outline.x0 + offset if mirrored else outline.x1 - offset - width
            slots[(quad.name, net)] = x
    west = min(x for x in slots.values())
    east = max(x for x in slots.values()) + width
    tracks = {net: Box(west, levels[net], east, levels[net] + width) for net in nets}
    for net, track in tracks.items():
        strap(top, "Metal3", track, amps, f"track of {net}")
    for name, size in (("floor", FLOOR), ("shield", SHIELD)):
        line = strap(top, "Metal3", Box(west, levels[name], east, levels[name] + size))
        stack(top, "Metal1", "Metal3", Box(SPINE_X - SPINE // 2, line.y0, SPINE_X + SPINE // 2, line.y1))

    for quad in quads:
        for pair in (("x_p", "x_n"), ("d_p", "d_n")):
            y0, y1 = pair_span(*(buses[quad.name][net] for net in pair), *(tracks[net] for net in pair))
            for net in pair:
                x = slots[(quad.name, net)]
                column = strap(top, "Metal4", Box(x, y0, x + width, y1), amps, f"tap of {net}")
                for area in (buses[quad.name][net], tracks[net]):
                    wiring.cuts(top, "Via3", Box(column.x0, area.y0, column.x1, area.y1),
                                current.cuts_for("Via3", amps))
    return tracks


def cascodes(top: Design, cells: dict, data: dict, tracks: dict[str, Box]) -> None:
    """The dummy cascodes' emitters straight down to their tracks on Metal2, and the output cascodes'
    emitters down beside the dummy pair on Metal4, after a Metal3 step under the output pair."""
    amps = data["currents"]["switch"]
    dummy, output = cells["cascode_dummy"], cells["cascode_out"]
    low = min(tracks[net].y0 for net in ("d_p", "d_n"))
    for net in ("d_p", "d_n"):
        pad = dummy.pin(net)
        column = strap(top, "Metal2", Box(pad.x0, low, pad.x1, pad.y1), amps, f"emitter strap of {net}")
        wiring.cuts(top, "Via2", Box(column.x0, tracks[net].y0, column.x1, tracks[net].y1),
                    current.cuts_for("Via2", amps))

    width = wide(amps)
    step_top = output.outline.y0 - GAP
    step = Box(0, step_top - width, 0, step_top)
    if step.y0 < dummy.outline.y1 + GAP:
        raise LayoutError(f"the output cascodes' emitter step of {width * tech.DBU:g} um does not fit over the dummy "
                          "cascodes; give the output cascodes' row more space")
    low = min(tracks[net].y0 for net in ("x_p", "x_n"))
    for net in ("x_p", "x_n"):
        pad = output.pin(net)
        west = pad.cx < 0
        outer = dummy.outline.x0 - TAP_MARGIN if west else dummy.outline.x1 + TAP_MARGIN
        column = Box(outer - width, low, outer, step.y1) if west else Box(outer, low, outer + width, step.y1)
        strap(top, "Metal2", Box(pad.x0, step.y0, pad.x1, pad.y1), amps, f"emitter strap of {net}")
        wiring.cuts(top, "Via2", Box(pad.x0, step.y0, pad.x1, step.y1), current.cuts_for("Via2", amps))
        span = Box(column.x0, step.y0, pad.x1, step.y1) if west else Box(pad.x0, step.y0, column.x1, step.y1)
        strap(top, "Metal3", span, amps, f"step of {net}")
        strap(top, "Metal4", column, amps, f"emitter column of {net}")
        wiring.cuts(top, "Via3", Box(column.x0, step.y0, column.x1, step.y1), current.cuts_for("Via3", amps))
        wiring.cuts(top, "Via3", Box(column.x0, tracks[net].y0, column.x1, tracks[net].y1),
                    current.cuts_for("Via3", amps))


def loads(top: Design, cells: dict, data: dict, north: int) -> None:
    """Output cascodes up into their loads on Metal2, the outputs on Metal4 to the north edge, and the dummy
    cascodes out to their loads on Metal5."""
    amps = data["currents"]["switch"]
    width = wide(amps)
    output, dummy = cells["cascode_out"], cells["cascode_dummy"]
    for net in ("out_p", "out_n"):
        pad = output.pin(net)
        bar = cells[f"load_{net}"].pin(net)
        west = pad.cx < 0
        if west:
            joint = Box(min(pad.x0, bar.x1 - width), pad.y0, pad.x1, bar.y1)
        else:
            joint = Box(pad.x0, pad.y0, max(pad.x1, bar.x0 + width), bar.y1)
        strap(top, "Metal2", joint, amps, f"collector of {net}")
        line = Box(bar.cx - OUT_LINE // 2, bar.y0, bar.cx + OUT_LINE // 2, north)
        stack(top, "Metal2", "Metal4", Box(line.x0, bar.y0, line.x1, bar.y1))
        strap(top, "Metal4", line)
        label_pin(top, "Metal4", net, Box(line.x0, north - OUT_LINE, line.x1, north))

    for net in ("dm_p", "dm_n"):
        pad = dummy.pin(net)
        bar = cells[f"load_{net}"].pin(net)
        west = pad.cx < 0
        level = Box(pad.x0, pad.cy - width // 2, pad.x1, pad.cy + width // 2)
        stack(top, "Metal2", "Metal5", Box(pad.x0, pad.y0, pad.x1, pad.y1), amps)
        column = Box(bar.cx - width // 2, level.y0, bar.cx + width // 2, bar.y1)
        run = Box(column.x0, level.y0, pad.x1, level.y1) if west else Box(pad.x0, level.y0, column.x1, level.y1)
        strap(top, "Metal5", run, amps, f"collector run of {net}")
        strap(top, "Metal5", column, amps, f"collector column of {net}")
        stack(top, "Metal2", "Metal5", Box(column.x0, bar.y0, column.x1, bar.y1), amps)


def bias_lines(top: Design, cells: dict, data: dict, rail: dict[str, Box]) -> None:
    """vbt out to both tails' base buses on Metal4, vcas up the centre line on Metal5 to both cascode
    pairs' bases, and the bias group's vcc up beside it to the vcc rail."""
    bias = cells["bias"]
    pin = bias.pin("vbt")
    level = Box(pin.x0, pin.cy - BIAS_LINE // 2, pin.x1, pin.cy + BIAS_LINE // 2)
    stack(top, "Metal2", "Metal4", Box(pin.x0, pin.y0, pin.x1, pin.y1))
    ends = {name: cells[name].bus("vbt") for name in ("tail1", "tail2")}
    west, east = ends["tail1"], ends["tail2"]
    strap(top, "Metal4", Box(west.x1 - BIAS_LINE, level.y0, east.x0 + BIAS_LINE, level.y1))
    for area in (Box(west.x1 - BIAS_LINE, west.y0, west.x1, level.y1), Box(east.x0, east.y0, east.x0 + BIAS_LINE, level.y1)):
        strap(top, "Metal4", area)
        stack(top, "Metal1", "Metal4", Box(area.x0, area.y0, area.x1, area.y0 + BIAS_LINE))

    pin = bias.pin("vcas")
    stack(top, "Metal2", "Metal4", Box(pin.x0, pin.y0, pin.x1, pin.y1))
    jog = Box(-BIAS_LINE // 2, pin.y0, pin.x1, pin.y1)
    strap(top, "Metal4", jog)
    bases = [cells[name].pin("vcas") for name in ("cascode_dummy", "cascode_out")]
    strap(top, "Metal5", Box(-BIAS_LINE // 2, pin.y0, BIAS_LINE // 2, max(base.y1 for base in bases)))
    stack(top, "Metal4", "Metal5", Box(-BIAS_LINE // 2, pin.y0, BIAS_LINE // 2, pin.y1))
    for base in bases:
        stack(top, "Metal1", "Metal5", Box(-BIAS_LINE // 2, base.y0, BIAS_LINE // 2, base.y1))

    amps = data["currents"]["reference"] + data["currents"]["divider"]
    bar = bias.pin("vcc")
    line = Box(VCC_X - VCC_LINE // 2, bar.y0, VCC_X + VCC_LINE // 2, rail["vcc"].y1)
    plate = Box(line.x0, bar.y0, bar.x1 - GAP, bar.y0 + 3 * bar.height)
    strap(top, "Metal4", plate)
    stack(top, "Metal2", "Metal4", Box(max(plate.x0, bar.x0), bar.y0, plate.x1, bar.y1), amps)
    strap(top, "Metal5", line, amps, "bias supply")
    wiring.cuts(top, "Via4", Box(line.x0, plate.y0, line.x1, plate.y1), current.cuts_for("Via4", amps))
    stack(top, "Metal3", "Metal5", Box(line.x0, rail["vcc"].y0, line.x1, rail["vcc"].y1), amps)


def layout(data: dict, out: Path) -> Path:
    """Draws the core from its primitives and writes it as GDS with one cell for each of them."""
    drawn = primitives(data)
    top = Design(name=data["cell"], libname="gaunt")
    cells = floorplan(data, drawn, top)
    north = max(cell.outline.y1 for cell in cells.values()) + RAIL_GAP
    west = min(cell.outline.x0 for cell in cells.values())
    east = max(cell.outline.x1 for cell in cells.values())
    try:
        rail = rails(top, data, west, east, north)
        supplies(top, cells, data, rail)
        tails(top, cells, data)
        collectors(top, cells, data)
        inputs(top, cells, west, east)
        clock(top, cells)
        tracks = switch_collectors(top, cells, data)
        cascodes(top, cells, data, tracks)
        loads(top, cells, data, rail["vcc"].y1)
        bias_lines(top, cells, data, rail)
    except LayoutError as error:
        raise ParameterError(f"layout: {error}") from None
    label_pin(top, "Metal3", "vee", rail["vee"])
    label_pin(top, "Metal3", "vcc", rail["vcc"])
    return gds.write(top, out, cells=list(drawn.values()))


def core_nets(data: dict) -> set[str]:
    """Every net of the core's schematic."""
    found = set(PORTS) | {"vbt", "vcas", "x_p", "x_n", "d_p", "d_n", "dm_p", "dm_n"}
    for number in ("1", "2"):
        found |= {f"g{number}p", f"g{number}n", f"e{number}p", f"e{number}n"}
    return found


def schematic(data: dict, source: Path, out: Path) -> Path:
    return netlist.render("amux_core.spice.j2", out, f"Generated by gaunt.blocks.amux_core from {Path(source).as_posix()}; do not edit.",
                          cell=data["cell"], ports=data["ports"], units=data["units"],
                          gm_devices=data["gm"]["devices"], re=data["gm"]["re"],
                          re_units={side: re_unit(data, side) for side in SWITCH_EMITTERS},
                          tail_devices=data["tail"]["devices"],
                          switches=data["switches"], switch_nx=data["switch_nx"], cascode_nx=data["cascode_nx"],
                          load=data["load"], bias=data["bias"])


def bench(data: dict, source: Path, name: str, out: Path) -> Path:
    """Renders gaunt/templates/bench_NAME.sp.j2 with the design's levels. Its title line comes first."""
    header = f"amux_core {name} testbench, generated by gaunt.blocks.amux_core from {Path(source).as_posix()}; do not edit."
    return netlist.render(f"bench_{name}.sp.j2", out, header, design=data, cell=data["cell"],
                          ports=data["ports"], interface=data["interface"])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gaunt.blocks.amux_core")
    parser.add_argument("view", help="schematic, layout, or bench:NAME")
    parser.add_argument("design", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        data = load(args.design)
        if args.view == "schematic":
            schematic(data, args.design, args.out)
        elif args.view == "layout":
            layout(data, args.out)
        elif args.view.startswith("bench:"):
            bench(data, args.design, args.view.split(":", 1)[1], args.out)
        else:
            raise ParameterError(f"no view {args.view}")
    except (ParameterError, jinja2.TemplateError, tech.KitError, devices.DeviceError) as error:
        print(f"gaunt.blocks.amux_core: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
