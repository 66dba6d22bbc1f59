"""The AMUX core: its design file, schematic, testbenches and layout."""

import argparse
import sys
from pathlib import Path

import jinja2

from laygo2.object.database import Design

from gaunt import budget, devices, gds, netlist, tech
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
OUT_NODES = ("x_p", "x_n")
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
        number = name[2]
        for role, nodes in (("out", OUT_NODES), ("dummy", (f"d{number}p", f"d{number}n"))):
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
         "cascode_dummy1": "cascode_pair", "cascode_dummy2": "cascode_pair", "cascode_out": "cascode_pair",
         "load_dm1p": "load_array", "load_dm1n": "load_array", "load_dm2p": "load_array", "load_dm2n": "load_array",
         "load_out_p": "load_array", "load_out_n": "load_array"}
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
    # Each dummy cascode device stands over the dummy switch whose collector it takes: the quad's
    # first device (the p pair's, on the _n dummy net) under the cascode's first.
    emitters = {"cascode_out": ("x_p", "x_n")}
    for number in ("1", "2"):
        emitters[f"cascode_dummy{number}"] = (data["switches"][f"gm{number}_p"]["dummy"],
                                              data["switches"][f"gm{number}_n"]["dummy"])
    for name, (first, second) in emitters.items():
        collectors = ("out_p", "out_n") if name == "cascode_out" else ("dm" + first[1:], "dm" + second[1:])
        found[name] = {"nx": data["cascode_nx"], "current_ma": amps["switch"],
                       "nets": {"c_p": collectors[0], "c_n": collectors[1], "b": "vcas", "e_p": first,
                                "e_n": second, "sub": "vee"}}
    for name, branch in (("load_out_p", "out_p"), ("load_out_n", "out_n"), ("load_dm1p", "dummy_p"),
                         ("load_dm1n", "dummy_n"), ("load_dm2p", "dummy_p"), ("load_dm2n", "dummy_n")):
        found[name] = {"resistor": {**signal, "parallel": data["load"][branch]["parallel"]},
                       "current_ma": amps["switch"], "nets": {"a": name.removeprefix("load_"), "b": "vcc",
                                                                "sub": "vee"}}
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
        if not isinstance(row, dict) or not {"cells", "space"} <= set(row) <= {"cells", "space", "over", "x"} \
                or {"over", "x"} <= set(row):
            raise ValueError(f"layout.rows[{number}] must give cells and space, and may give over or x")
        nanometres(f"layout.rows[{number}].space", row["space"])
        for cell in row["cells"]:
            if cell not in CELLS:
                raise ValueError(f"layout.rows[{number}]: no cell {cell!r}; the cells are {', '.join(CELLS)}")
            placed.append(cell)
        if "x" in row:
            if not isinstance(row["x"], list) or len(row["x"]) != len(row["cells"]):
                raise ValueError(f"layout.rows[{number}].x must give a centre for each cell")
            for centre in row["x"]:
                if isinstance(centre, bool) or not isinstance(centre, (int, float)):
                    raise ValueError(f"layout.rows[{number}].x: {centre!r} is not a position in um")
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
    if (not isinstance(checks, dict)
            or not {"rings", "routes"} <= set(checks) <= {"rings", "routes", "density", "paths", "budget"}):
        raise ValueError("checks must give rings and routes, and may give density, paths and budget")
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
    if "budget" in checks:
        budget.parse(checks["budget"])
        for name in budget.names(checks["budget"]):
            cell, _, net = name.rpartition("/")
            if net not in nets or (cell and cell not in CELLS):
                raise ValueError(f"checks.budget: {name} is no net of the core")



def floorplan(data: dict, drawn: dict[str, Design], top: Design) -> dict[str, wiring.Placed]:
    """Places the rows from vee upwards. A cell whose centre lies east of the centre line is mirrored.

    Cells that meet overlap by their rings' pSD margins, so that the rings' Activ merges into one
    and the rings are joined.
    """
    plan = data["layout"]
    placed = {}
    y = nanometres("layout.rail", plan["rail"])
    for row in plan["rows"]:
        y += nanometres("space", row["space"]) or -RING_OVERLAP
        sizes = [wiring.size(drawn[cell]) for cell in row["cells"]]
        if "over" in row:
            starts = [wiring.snap_down(placed[under].outline.cx - width // 2, tech.PLACEMENT_PITCH)
                      for under, (width, _) in zip(row["over"], sizes)]
        elif "x" in row:
            starts = [wiring.snap_down(round(centre * UM) - width // 2, tech.PLACEMENT_PITCH)
                      for centre, (width, _) in zip(row["x"], sizes)]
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
FOOT = 2000                     # the quads' emitter straps that the transconductors' collectors join
GAP = 600
CLOCK = 600                     # clock and input lines, as wide as the primitives' base buses
CLOCK_X = 4000                  # clock lines on each side of the centre line
CLOCK_DROP = 3000               # the east quad's clock runs, below its base buses
BIAS_LINE = 600                 # vcas and vbt
VCC_LINE = 1000                 # the bias group's supply, 1.95 mA on Metal5
VCC_X = -1300                   # its centre
SHIELD = 1000                   # vee between x_p and x_n across the channel, as in the quads
CROSSING = 2000                 # gaps where crossed x tracks change places
RAIL_GAP = 2000                 # from the loads to the vcc rail
OUT_LANDING = 3000              # Metal2 over each output collector pad, for the stack to TopMetal1
OUT_TAP = 6000                  # length of a load's bar that the stack to TopMetal1 takes
PLANE_TAP = 4000                # vias between the vcc rail and its planes, every PLANE_PITCH
PLANE_PITCH = 16000
PLANE_CLEAR = 5000              # from an output line to the vcc plane's TopMetal1
OUT_LINE = 2000                 # output lines to the north edge, no DC current


def pair_span(*boxes: Box) -> tuple[int, int]:
    """The vertical extent that both straps of a pair take, so that their lengths are equal."""
    return min(area.y0 for area in boxes), max(area.y1 for area in boxes)


def riser(top: Design, metal: str, area: Box, current_ma: float, what: str) -> Box:
    """A vertical wire over area, checked against current_ma across its width however short it is."""
    try:
        current.check_wire(what, metal, area.width, current_ma)
    except ValueError as error:
        raise LayoutError(str(error)) from None
    return strap(top, metal, area)


def wide(amps: float) -> int:
    """The width of a Metal2 to Metal5 strap that carries amps."""
    return bus_width("Metal3", amps, LEAST_STRAP)


def rails(top: Design, data: dict, west: int, east: int, north: int) -> dict[str, Box]:
    width = nanometres("layout.rail", data["layout"]["rail"])
    vee = strap(top, "Metal3", Box(west, 0, east, width))
    vcc = strap(top, "Metal3", Box(west, north, east, north + width))
    return {"vee": vee, "vcc": vcc}


def vcc_planes(top: Design, rail: Box, crossings: list[Box]) -> None:
    """Metal4, Metal5 and TopMetal1 over the vcc rail, joined to it every PLANE_PITCH.

    The selected input's dummy draws its 9.8 mA along the rail past one output load only, and on
    Metal3 alone that drop gave an output offset of 1 mV that changed sign with the selection. The
    TopMetal1 stays PLANE_CLEAR from each output line that crosses the rail.
    """
    for metal in ("Metal4", "Metal5"):
        strap(top, metal, rail)
    x = rail.x0
    while x + PLANE_TAP <= rail.x1:
        for cut in ("Via3", "Via4"):
            wiring.cuts(top, cut, Box(x, rail.y0, x + PLANE_TAP, rail.y1))
        x += PLANE_PITCH

    edges = sorted((line.x0 - PLANE_CLEAR, line.x1 + PLANE_CLEAR) for line in crossings)
    starts = [rail.x0] + [stop for _, stop in edges]
    stops = [start for start, _ in edges] + [rail.x1]
    for start, stop in zip(starts, stops):
        if stop - start < PLANE_TAP:
            continue
        piece = strap(top, "TopMetal1", Box(start, rail.y0, stop, rail.y1))
        count = max(1, piece.width // PLANE_PITCH)
        step = (piece.width - PLANE_TAP) // max(1, count - 1) if count > 1 else 0
        for index in range(count):
            x = piece.x0 + index * step if count > 1 else piece.cx - PLANE_TAP // 2
            wiring.cuts(top, "TopVia1", Box(x, rail.y0, x + PLANE_TAP, rail.y1))


LOADS = ("load_dm1n", "load_dm1p", "load_out_p", "load_out_n", "load_dm2p", "load_dm2n")


def supplies(top: Design, cells: dict, data: dict, rail: dict[str, Box]) -> None:
    """The tails' and the bias group's returns to the vee rail and the loads' heads to the vcc rail.

    Every other ring meets a neighbour's: quads on transconductors on tails, cascodes on quads and
    loads on cascodes.
    """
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

    for name in LOADS:
        bar = cells[name].pin("vcc")
        strap(top, "Metal3", Box(bar.x0, bar.y0, bar.x1, rail["vcc"].y1))
        wiring.cuts(top, "Via2", bar.grown(-GAP), current.cuts_for("Via2", amps["switch"]))


def tails(top: Design, cells: dict, data: dict) -> None:
    """Each tail's collector bus up to its transconductor's emitter bus, on Metal4 over the pair's resistors.

    Each net rises at the pair's pin of that net, from its own tail bus to its own emitter bus, so the
    two columns of a pair keep the pins' distance and neither reaches past the other net's bus. The
    tail's buses are Metal5, and each column starts on the Metal4 tap that the tail draws under its
    bus, so the e_p column from the inner bus passes under the e_n bus.
    """
    amps = data["currents"]["tail"]
    width = wide(amps)
    for number in ("1", "2"):
        tail, pair = cells[f"tail{number}"], cells[f"gm{number}"]
        for net in (f"e{number}p", f"e{number}n"):
            low, high = tail.bus(net), pair.bus(net)
            x = pair.pin(net).cx
            # The tail's tap reaches one strap width down from the top of its bus, and so does the column.
            column = Box(x - width // 2, min(low.y0, low.y1 - width), x + width // 2, high.y1)
            strap(top, "Metal4", column, amps, f"tail strap of {net}")
            wiring.cuts(top, "Via3", Box(column.x0, high.y0, column.x1, high.y1), current.cuts_for("Via3", amps))


def collectors(top: Design, cells: dict, data: dict) -> None:
    """Each transconductor's collector buses straight up to its quad, which stands on it.

    The quad's e_p strap at its west end and its e_n strap at its east end continue down on Metal4,
    so that they pass the other net's Metal2 bus with Metal3 between. Both drops reach the lower
    bus, so each crosses the other net's bus once and the two are equal.
    """
    amps = data["currents"]["switch"]
    width = wide(amps)
    for number in ("1", "2"):
        pair, quad = cells[f"gm{number}"], cells[f"quad{number}"]
        nets = (f"g{number}p", f"g{number}n")
        low = {net: pair.bus(net) for net in nets}
        # Each foot is the lowest 2 um of the quad's strap, which no other Metal4 of the quad reaches.
        feet = {net: quad.pin(net) for net in nets}
        feet = {net: Box(foot.x0, foot.y0, foot.x1, foot.y0 + FOOT) for net, foot in feet.items()}
        y0, y1 = pair_span(*low.values(), *feet.values())
        for net in nets:
            foot, bus = feet[net], low[net]
            column = Box(foot.cx - width // 2, y0, foot.cx + width // 2, y1)
            if column.x0 < bus.x0 or column.x1 > bus.x1:
                raise LayoutError(f"the {net} strap of {quad.name} at {foot.x0 * tech.DBU:g} to "
                                  f"{foot.x1 * tech.DBU:g} um does not stand over {pair.name}'s {net} bus")
            riser(top, "Metal4", column, amps, f"collector drop of {net}")
            wiring.cuts(top, "Via3", Box(column.x0, foot.y0, column.x1, foot.y1), current.cuts_for("Via3", amps))
            stack(top, "Metal2", "Metal4", Box(column.x0, bus.y0, column.x1, bus.y1), amps)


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


def channel(top: Design, cells: dict, data: dict) -> None:
    """The x pair straight across between the quads' out buses, and up into the output cascodes.

    The tracks continue the quads' Metal4 buses, with the quads' vee shield carried across between
    them. Each cascode emitter pad comes down on Metal2 to the lower track and takes its own track
    through a Via2 and Via3 stack, so each net crosses the other's track once. A quad whose
    collectors are crossed (the gm2_polarity fault) puts the pair the other way up; the tracks then
    change places west of the cascodes, one over the shield on Metal5 and the other under it on
    Metal3.
    """
    amps = data["currents"]["switch"]
    width = wide(amps)
    west, east, output = cells["quad1"], cells["quad2"], cells["cascode_out"]
    starts = {net: west.bus(net) for net in ("x_p", "x_n")}
    stops = {net: east.bus(net) for net in ("x_p", "x_n")}
    levels = sorted({(bus.y0, bus.y1) for bus in starts.values()})
    if levels != sorted({(bus.y0, bus.y1) for bus in stops.values()}) or len(levels) != 2:
        raise LayoutError("the quads' out buses do not lie at the same two heights")
    lower, upper = (Box(0, y0, 0, y1) for y0, y1 in levels)
    middle = (lower.y1 + upper.y0) // 2
    strap(top, "Metal4", Box(west.outline.x1 - LEAST_STRAP, middle - SHIELD // 2, east.outline.x0 + LEAST_STRAP,
                             middle + SHIELD // 2))

    tracks = {}
    if all(starts[net].y0 == stops[net].y0 for net in starts):
        for net in starts:
            start, stop = starts[net], stops[net]
            tracks[net] = strap(top, "Metal4", Box(start.x1, start.y0, stop.x0, start.y1), amps, f"track of {net}")
    else:
        rising = next(net for net in starts if starts[net].y0 == lower.y0)
        falling = next(net for net in starts if net != rising)
        left = west.outline.x1 + CROSSING
        over = Box(left, lower.y0, left + width, upper.y1)
        under = Box(over.x1 + CROSSING, lower.y0, over.x1 + CROSSING + width, upper.y1)
        resume = under.x1 + CROSSING
        strap(top, "Metal4", Box(starts[rising].x1, lower.y0, over.x1, lower.y1), amps, f"track of {rising}")
        riser(top, "Metal5", over, amps, f"crossing of {rising}")
        strap(top, "Metal5", Box(over.x0, upper.y0, resume + width, upper.y1), amps, f"crossing of {rising}")
        wiring.cuts(top, "Via4", Box(over.x0, lower.y0, over.x1, lower.y1), current.cuts_for("Via4", amps))
        wiring.cuts(top, "Via4", Box(resume, upper.y0, resume + width, upper.y1), current.cuts_for("Via4", amps))
        tracks[rising] = strap(top, "Metal4", Box(resume, upper.y0, stops[rising].x0, upper.y1), amps,
                               f"track of {rising}")
        strap(top, "Metal4", Box(starts[falling].x1, upper.y0, under.x1, upper.y1), amps, f"track of {falling}")
        riser(top, "Metal3", under, amps, f"crossing of {falling}")
        for y in (lower, upper):
            wiring.cuts(top, "Via3", Box(under.x0, y.y0, under.x1, y.y1), current.cuts_for("Via3", amps))
        tracks[falling] = strap(top, "Metal4", Box(under.x0, lower.y0, stops[falling].x0, lower.y1), amps,
                                f"track of {falling}")

    pads = {net: output.pin(net) for net in tracks}
    y0, y1 = pair_span(*tracks.values(), *pads.values())
    for net, track in tracks.items():
        pad = pads[net]
        if pad.x0 < track.x0:
            raise LayoutError(f"the output cascodes' {net} pad lies west of the crossing of the x pair")
        strap(top, "Metal2", Box(pad.x0, y0, pad.x1, y1), amps, f"emitter strap of {net}")
        stack(top, "Metal2", "Metal4", Box(pad.x0, track.y0, pad.x1, track.y1), amps)


def dummies(top: Design, cells: dict, data: dict) -> None:
    """Each dummy switch's collector strap straight up into the dummy cascode emitter over it."""
    amps = data["currents"]["switch"]
    for number in ("1", "2"):
        quad, cascode = cells[f"quad{number}"], cells[f"cascode_dummy{number}"]
        for net in (f"d{number}p", f"d{number}n"):
            foot, pad = quad.pin(net), cascode.pin(net)
            if min(foot.x1, pad.x1) - max(foot.x0, pad.x0) < wide(amps):
                raise LayoutError(f"{cascode.name}'s {net} pad does not stand over {quad.name}'s {net} strap")
            riser(top, "Metal2", Box(max(foot.x0, pad.x0), foot.y0, min(foot.x1, pad.x1), pad.y1), amps,
                  f"collector strap of {net}")


def loads(top: Design, cells: dict, data: dict, north: int) -> list[Box]:
    """The output collectors up to TopMetal1, over to their loads and on to the north edge, and each dummy
    cascode's collectors into its loads, straight up or over on Metal5. Returns the output lines."""
    amps = data["currents"]["switch"]
    width = wide(amps)
    output, lines = cells["cascode_out"], []
    for net in ("out_p", "out_n"):
        pad = output.pin(net)
        bar = cells[f"load_{net}"].pin(net)
        # The current enters the landing across the pad's width, which the cascode's strap already carries.
        landing = strap(top, "Metal2", Box(pad.x0, pad.y0, pad.x1, pad.y0 + OUT_LANDING))
        stack(top, "Metal2", "TopMetal1", landing, amps)
        # The load's bar is taken at its end over the pad, to keep the output net short.
        near = Box(bar.x1 - OUT_TAP, bar.y0, bar.x1, bar.y1) if pad.cx > bar.cx else \
            Box(bar.x0, bar.y0, bar.x0 + OUT_TAP, bar.y1)
        riser(top, "TopMetal1", Box(pad.x0, pad.y0, pad.x1, bar.y1), amps, f"collector of {net}")
        strap(top, "TopMetal1", Box(min(near.x0, pad.x0), near.y0, max(near.x1, pad.x1), near.y1), amps,
              f"load joint of {net}")
        stack(top, "Metal2", "TopMetal1", near, amps)
        line = Box(near.cx - OUT_LINE // 2, bar.y0, near.cx + OUT_LINE // 2, north)
        strap(top, "TopMetal1", line)
        label_pin(top, "TopMetal1", net, Box(line.x0, north - OUT_LINE, line.x1, north))
        lines.append(line)

    for number in ("1", "2"):
        dummy = cells[f"cascode_dummy{number}"]
        for net in (f"dm{number}p", f"dm{number}n"):
            pad = dummy.pin(net)
            bar = cells[f"load_{net}"].pin(net)
            if min(pad.x1, bar.x1) - max(pad.x0, bar.x0) >= width:
                strap(top, "Metal2", Box(max(pad.x0, bar.x0), pad.y0, min(pad.x1, bar.x1), bar.y1), amps,
                      f"collector of {net}")
                continue
            level = Box(pad.x0, pad.cy - width // 2, pad.x1, pad.cy + width // 2)
            stack(top, "Metal2", "Metal5", pad, amps)
            column = Box(bar.cx - width // 2, level.y0, bar.cx + width // 2, bar.y1)
            run = Box(min(column.x0, level.x0), level.y0, max(column.x1, level.x1), level.y1)
            strap(top, "Metal5", run, amps, f"collector run of {net}")
            strap(top, "Metal5", column, amps, f"collector column of {net}")
            stack(top, "Metal2", "Metal5", Box(column.x0, bar.y0, column.x1, bar.y1), amps)
    return lines


def bias_lines(top: Design, cells: dict, data: dict, rail: dict[str, Box]) -> None:
    """vbt out to both tails' base buses on Metal4, vcas up the centre line on Metal5 to the output
    cascodes and across on Metal4 to the dummy cascodes, and the bias group's vcc up beside it to the
    vcc rail."""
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
    base = cells["cascode_out"].pin("vcas")
    strap(top, "Metal5", Box(-BIAS_LINE // 2, pin.y0, BIAS_LINE // 2, base.y1))
    stack(top, "Metal4", "Metal5", Box(-BIAS_LINE // 2, pin.y0, BIAS_LINE // 2, pin.y1))
    stack(top, "Metal1", "Metal5", Box(-BIAS_LINE // 2, base.y0, BIAS_LINE // 2, base.y1))
    # The line spans both dummy pairs whole, so that it lies over both devices of each alike.
    sides = [cells[name].pin("vcas") for name in ("cascode_dummy1", "cascode_dummy2")]
    ends = [cells[name].outline for name in ("cascode_dummy1", "cascode_dummy2")]
    strap(top, "Metal4", Box(min(end.x0 for end in ends) + GAP, base.y0, max(end.x1 for end in ends) - GAP, base.y1))
    for side in sides:
        if (side.y0, side.y1) != (base.y0, base.y1):
            raise LayoutError("the cascodes' bases lie at different heights")
        stack(top, "Metal1", "Metal4", Box(side.cx - BIAS_LINE // 2, side.y0, side.cx + BIAS_LINE // 2, side.y1))

    # The supply steps onto the centre line over the output cascodes' bases, so that it passes
    # both outputs alike.
    amps = data["currents"]["reference"] + data["currents"]["divider"]
    bar = bias.pin("vcc")
    step = base.y1 + GAP
    line = Box(VCC_X - VCC_LINE // 2, bar.y0, VCC_X + VCC_LINE // 2, step + VCC_LINE)
    plate = Box(line.x0, bar.y0, bar.x1 - GAP, bar.y0 + 3 * bar.height)
    strap(top, "Metal4", plate)
    stack(top, "Metal2", "Metal4", Box(max(plate.x0, bar.x0), bar.y0, plate.x1, bar.y1), amps)
    strap(top, "Metal5", line, amps, "bias supply")
    wiring.cuts(top, "Via4", Box(line.x0, plate.y0, line.x1, plate.y1), current.cuts_for("Via4", amps))
    strap(top, "Metal5", Box(line.x0, step, VCC_LINE // 2, step + VCC_LINE), amps, "bias supply")
    line = strap(top, "Metal5", Box(-VCC_LINE // 2, step, VCC_LINE // 2, rail["vcc"].y1), amps, "bias supply")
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
        channel(top, cells, data)
        dummies(top, cells, data)
        lines = loads(top, cells, data, rail["vcc"].y1)
        vcc_planes(top, rail["vcc"], lines)
        bias_lines(top, cells, data, rail)
    except LayoutError as error:
        raise ParameterError(f"layout: {error}") from None
    label_pin(top, "Metal3", "vee", rail["vee"])
    label_pin(top, "Metal3", "vcc", rail["vcc"])
    return gds.write(top, out, cells=list(drawn.values()))


def core_nets(data: dict) -> set[str]:
    """Every net of the core's schematic."""
    found = set(PORTS) | {"vbt", "vcas", "x_p", "x_n"}
    for number in ("1", "2"):
        found |= {f"g{number}p", f"g{number}n", f"e{number}p", f"e{number}n", f"d{number}p", f"d{number}n",
                  f"dm{number}p", f"dm{number}n"}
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
