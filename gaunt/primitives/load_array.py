"""Resistor arrays of one rppd or rsil unit with a dummy unit at each end of the row."""

import functools
import math

import klayout.db as db
from laygo2.object.database import Design

from gaunt import devices, tech
from gaunt.tech import current
from gaunt.primitives.common import ResistorArray, box, parse_nets, parse_resistor, pin, via, via_count
from gaunt.primitives.substrate_ring import RING_WIDTH, substrate_ring

TERMINALS = ("a", "b", "sub")
INNER_PREFIX = "joint"  # series joints are joint1, joint2, ...

# PARAMETER FILE
KEYS = {"resistor", "current_ma", "nets"}
REQUIRED = {"resistor", "current_ma"}
BENCH = {"template": "load_resistance.sp.j2", "title": "resistance", "levels": {"test_ma": 1}}

# CURRENT LIMITS
# The kit rates rsil by its contacts only, so only rppd has a body limit.
METAL1_MA_PER_UM = current.METAL_MA_PER_UM["Metal1"]
METAL2_MA_PER_UM = current.METAL_MA_PER_UM["Metal2"]
VIA1_MA = current.CUT_MA["Via1"]
CONTACT_MA = current.CUT_MA["Cont"]
RPPD_MA_PER_UM = current.RPPD_MA_PER_UM

# Layout, database units
UNIT_GAP = 600
BAR_LEAST = 1000
RING_MARGIN = 1000


def parse(data: dict) -> dict:
    data["resistor"] = parse_resistor("resistor", data["resistor"])
    data["current_ma"] = parse_current(data["current_ma"])
    data["nets"] = parse_nets(data.get("nets"), TERMINALS, inner_prefixes=(INNER_PREFIX,))
    sizing(data["resistor"], data["current_ma"])
    return data


def layout(data: dict) -> Design:
    return load_array(data["cell"], data["resistor"], data["current_ma"], nets=data["nets"])


def schematic(data: dict) -> tuple[str, dict]:
    nets, array = data["nets"], data["resistor"]
    nodes = [nets["a"], *(f"{INNER_PREFIX}{k}" for k in range(1, array.series)), nets["b"]]
    return "load_array.spice.j2", {"cell": data["cell"], "ports": [nets[t] for t in TERMINALS], "nets": nets,
                                  "array": array, "nodes": nodes}


def bench(data: dict) -> tuple[str, dict]:
    return BENCH["template"], {"cell": data["cell"], **BENCH["levels"]}


def parse_current(value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ValueError(f"current_ma = {value!r}; it must be a positive current in mA")
    return float(value)


# SIZING
@functools.cache
def _contact_length(kind: str, w: float, l: float) -> int:  # noqa: E741  the kit's name
    """Length of the longest contact bar in one head of the PCell, database units."""
    params = devices.resistor_params(kind, w, l)
    devices.pcell_library()
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(kind, devices.LIBRARY, params)
    index = layout.find_layer(*tech.layer("Cont"))
    if index is None:
        raise devices.DeviceError(f"PCell {kind} draws no contacts")
    return max(max(item.shape().bbox().width(), item.shape().bbox().height())
               for item in cell.begin_shapes_rec(index).each())


def sizing(array: ResistorArray, current_ma: float) -> dict:
    """Checks that one unit carries its share of current_ma and sizes the heads and the Metal2 bars.

    A head's contact bar counts as many contacts as fit along it at the least contact space. Each
    head takes one row of Via1 cuts along its whole width, which the kit's numbers let carry more
    than the contacts do. Raises ValueError when the body, the contacts, the head's Metal1 or its
    via row cannot carry the unit's current.
    """
    template = devices.template(array.kind)
    params = {"w": array.w, "l": array.l}
    x0, y0, x1, y1 = _head(template, params)
    width = (x1 - x0) * tech.DBU
    unit_ma = current_ma / array.parallel
    where = f"{current_ma:g} mA over {array.parallel} parallel {array.kind} units ({unit_ma:g} mA each)"

    size, space = tech.rule("Cnt.a"), tech.rule("Cnt.b")
    contacts = (_contact_length(array.kind, array.w, array.l) + space) // (size + space)
    cuts = via_count(x1 - x0, "Via1")
    limits = [(f"a head of {contacts} contacts", contacts * CONTACT_MA),
              (f"a head's Metal1 {width:g} um wide", METAL1_MA_PER_UM * width),
              (f"a head's row of {cuts} Via1 cuts", cuts * VIA1_MA)]
    if array.kind == "rppd":
        limits.insert(0, (f"an rppd unit {array.w:g} um wide", RPPD_MA_PER_UM * array.w))
    for what, most in limits:
        if unit_ma > most + 1e-9:
            raise ValueError(f"{where}: {what} carries at most {most:g} mA")

    rules = tech.via_rules("Via1")
    pad = rules["size"] + 2 * max(rules["below"][1], rules["above"][1])
    # Ten nanometres of slack, so that the via centre can snap to its 10 nm grid inside the head.
    head = max(y1 - y0, _ceil_to(pad + 2 * tech.RESOLUTION, 2 * tech.RESOLUTION))
    bar = max(BAR_LEAST, head, _ceil_to(current_ma / METAL2_MA_PER_UM / tech.DBU, 2 * tech.RESOLUTION))
    return {"unit_ma": unit_ma, "cuts": cuts, "head": head, "bar": bar}


def _head(template, params) -> tuple[int, int, int, int]:
    """The lower head's Metal1 pin box in the template's frame."""
    _, (x0, y0, x1, y1) = devices.measure(template.cellname, template.pcell_params(params))["pins"]["1"]
    return x0, y0, x1, y1


def _ceil_to(value: float, step: int) -> int:
    return int(math.ceil(value / step - 1e-9)) * step


# LAYOUT
def load_array(name: str, array: ResistorArray, current_ma: float, nets: dict[str, str] | None = None) -> Design:
    """A row of `series` x `parallel` resistor units between a and b, a dummy at each end, in a ptap ring.

    array gives the unit (rppd or rsil, width and length in um) and the counts, and current_ma the
    largest continuous current between a and b in mA. Each group of parallel units is joined to the
    next at alternate ends, so a is on the first group's lower heads, and b is on the last group's
    upper heads for an odd series count and on its lower heads for an even one. Every head of a
    signal unit carries a row of Via1 cuts, checked against its share of the current, and the heads
    of each net are joined by a Metal2 bar sized for the whole current, which holds the net's pin.

    The dummies match the outer units' surroundings. Both their heads are tied to the ring, so they
    add no capacitance to a or b wherever the caller connects the array. The ring's Activ, pSD and
    Metal1 are drawn as rectangles on no grid, because laygo2 has no ring. nets maps a, b and sub to
    the caller's net names. Every coordinate of the returned design is in database units of 1 nm.
    """
    if not isinstance(array, ResistorArray):
        raise TypeError("array must be a ResistorArray")
    current_ma = parse_current(current_ma)
    nets = parse_nets(nets, TERMINALS, inner_prefixes=(INNER_PREFIX,))
    size = sizing(array, current_ma)

    design = Design(name=name, libname="gaunt")
    template = devices.template(array.kind)
    params = {"w": array.w, "l": array.l}
    width, height = (int(value) for value in template.size(params))
    pitch = width + UNIT_GAP
    grid = tech.placement_grid()
    count = array.series * array.parallel

    # UNIT ROW
    units = []
    for slot in range(count + 2):
        dummy = slot in (0, count + 1)
        unit = template.generate(name=f"RD{0 if slot == 0 else 1}" if dummy else f"R{slot - 1}", params=params)
        design.place(unit, grid, [slot * pitch // tech.PLACEMENT_PITCH, 0])
        heads = {}
        for key, side in (("1", "lower"), ("2", "upper")):
            xy = unit.pins[key].xy
            heads[side] = (int(xy[0][0]), int(xy[0][1]), int(xy[1][0]), int(xy[1][1]))
        units.append(heads)
    dummies, signal = (units[0], units[-1]), units[1:-1]
    row_right = (count + 2) * pitch - UNIT_GAP

    # HEADS
    # The rsil head is too short for a via's end enclosure, so it grows away from the body.
    for heads in signal:
        for side, (x0, y0, x1, y1) in heads.items():
            if side == "lower":
                inner, outer = y1, y1 - size["head"]
            else:
                inner, outer = y0, y0 + size["head"]
            box(design, "Metal1", x0, inner, x1, outer)
            via(design, "Via1", (x0 + x1) // 2, (inner + outer) // 2, size["cuts"], 1)

    # BARS
    groups = [signal[g * array.parallel:(g + 1) * array.parallel] for g in range(array.series)]
    bars = [("lower", nets["a"], groups[0])]
    for group in range(array.series - 1):
        side = "upper" if group % 2 == 0 else "lower"
        bars.append((side, None, groups[group] + groups[group + 1]))
    bars.append(("upper" if array.series % 2 else "lower", nets["b"], groups[-1]))
    low, high = 0, height
    for side, net, members in bars:
        x0 = min(heads[side][0] for heads in members)
        x1 = max(heads[side][2] for heads in members)
        if side == "lower":
            inner = members[0]["lower"][3]
            outer = inner - size["bar"]
            low = min(low, outer)
        else:
            inner = members[0]["upper"][1]
            outer = inner + size["bar"]
            high = max(high, outer)
        box(design, "Metal2", x0, inner, x1, outer)
        if net is not None:
            pin(design, "Metal2", net, x0, inner, x1, outer)

    # DUMMIES AND RING
    inner_box = (-RING_MARGIN, low - RING_MARGIN, row_right + RING_MARGIN, high + RING_MARGIN)
    reach = RING_MARGIN + RING_WIDTH // 2
    left, right = dummies
    for x0, y0, x1, y1 in left.values():
        box(design, "Metal1", -reach, y0, x1, y1)
    for x0, y0, x1, y1 in right.values():
        box(design, "Metal1", x0, y0, row_right + reach, y1)
    substrate_ring(design, inner_box, nets["sub"])
    return design
