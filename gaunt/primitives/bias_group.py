"""The core's whole bias in one ring: reference resistor, diode-connected reference device and cascode divider."""

import math

from laygo2.object.database import Design

from gaunt import devices, tech
from gaunt.primitives import load_array
from gaunt.primitives.common import ResistorArray, box, parse_nets, parse_resistor, pin, via
from gaunt.primitives.substrate_ring import (DIODE_STRAP, LOOP, RESISTOR_GAP, RING_WIDTH, diode, diode_limits,
                                             group_ring, least_width, tie_down)
from gaunt.tech import current

TERMINALS = ("vcc", "vbt", "vcas", "vee")
INNER_NETS = ("tref",)  # the reference device's emitter
RESISTORS = ("reference", "tail", "cascode_top", "cascode_bottom")
CURRENTS = {"reference": ("reference", "tail"), "divider": ("cascode_top", "cascode_bottom")}

# PARAMETER FILE
KEYS = {*RESISTORS, "current_ma", "nets"}
REQUIRED = KEYS
BENCH = {"template": "bias_levels.sp.j2", "title": "bias levels", "levels": {}}

# Layout, database units
COLUMN_GAP = 1000
BAR_LEAST = 1000


def parse(data: dict) -> dict:
    for key in RESISTORS:
        data[key] = parse_unit(key, data[key])
    data["current_ma"] = parse_currents(data["current_ma"])
    data["nets"] = parse_nets(data["nets"], TERMINALS, INNER_NETS)
    sizing({key: data[key] for key in RESISTORS}, data["current_ma"])
    return data


def layout(data: dict) -> Design:
    return bias_group(data["cell"], {key: data[key] for key in RESISTORS}, data["current_ma"], data["nets"])


def schematic(data: dict) -> tuple[str, dict]:
    nets = data["nets"]
    return "bias_group.spice.j2", {"cell": data["cell"], "ports": [nets[t] for t in TERMINALS], "nets": nets,
                                   **{key: data[key] for key in RESISTORS}}


def bench(data: dict) -> tuple[str, dict]:
    return BENCH["template"], {"cell": data["cell"], **BENCH["levels"]}


# PARAMETER VALUES
def parse_unit(key: str, value) -> ResistorArray:
    """One resistor unit whose width and length lie on the kit's grid."""
    unit = parse_resistor(key, value)
    if (unit.series, unit.parallel) != (1, 1):
        raise ValueError(f"{key}: the bias group takes one unit (series 1, parallel 1)")
    for name in ("w", "l"):
        length = getattr(unit, name)
        steps = length / (tech.RESOLUTION * tech.DBU)
        if abs(steps - round(steps)) > 1e-6:
            raise ValueError(f"{key}: {name} = {length} um is off the kit's {tech.RESOLUTION * tech.DBU:g} um grid")
    return unit


def parse_currents(value) -> dict[str, float]:
    if not isinstance(value, dict) or set(value) != set(CURRENTS):
        raise ValueError(f"current_ma must give exactly {' and '.join(CURRENTS)}")
    for name, amount in value.items():
        if isinstance(amount, bool) or not isinstance(amount, (int, float)) or not amount > 0:
            raise ValueError(f"current_ma.{name} = {amount!r}; it must be a positive current in mA")
    return {name: float(amount) for name, amount in value.items()}


# SIZING
def sizing(resistors: dict[str, ResistorArray], currents: dict[str, float]) -> dict:
    """Checks every piece against its current and sizes the VCC bar and the ring.

    The reference current flows through the reference resistor, the diode and the tail unit, and
    the divider current through both divider resistors. Each resistor's body, contacts, head and
    Via1 row are judged as load_array judges them. Raises ValueError for the first piece that
    cannot carry its current.
    """
    heads = {}
    for name, members in CURRENTS.items():
        for key in members:
            try:
                heads[key] = load_array.sizing(resistors[key], currents[name])
            except ValueError as error:
                raise ValueError(f"{key}: {error}") from None
    for what, most in diode_limits():
        if currents["reference"] > most + 1e-9:
            raise ValueError(f"reference current {currents['reference']:g} mA: the diode's {what} carries at most "
                             f"{most:g} mA")
    total = sum(currents.values())
    step = 2 * tech.RESOLUTION
    bar = max(BAR_LEAST, math.ceil(total / current.METAL_MA_PER_UM["Metal2"] / tech.DBU / step - 1e-9) * step)
    ring = max(RING_WIDTH, least_width(),
               math.ceil(total / current.METAL_MA_PER_UM["Metal1"] / tech.DBU / step - 1e-9) * step)
    return {"bar": bar, "ring": ring, "heads": heads}


# LAYOUT
def bias_group(name: str, resistors: dict[str, ResistorArray], currents: dict[str, float],
               nets: dict[str, str]) -> Design:
    """The reference and divider columns side by side between a VCC bar and the ring's lower side.

    The left column is the reference resistor over the diode, whose tail unit is drawn below it by
    substrate_ring.diode. The right column is the divider, cascode_top over cascode_bottom, with
    its upper head level with the reference resistor's. Both upper heads take a Via1 row to a
    Metal2 bar that carries vcc. The reference resistor's lower head comes down on Metal1 onto the
    collector strap, and the divider's inner heads are joined on Metal1. The vbt and vcas pins are
    on Metal2 over a Via1 row on the upper of those heads. The tail unit and cascode_bottom return
    on Metal1 into the ring, which is widened to carry both currents to the vee pin. Lengths are in
    database units.
    """
    if set(resistors) != set(RESISTORS) or not all(isinstance(unit, ResistorArray) for unit in resistors.values()):
        raise ValueError(f"resistors must give a ResistorArray for each of {', '.join(RESISTORS)}")
    currents = parse_currents(currents)
    nets = parse_nets(nets, TERMINALS, INNER_NETS)
    size = sizing(resistors, currents)

    design = Design(name=name, libname="gaunt")
    grid = tech.placement_grid()

    # DIODE AND TAIL UNIT
    drawn = diode(design, resistors["tail"], device_name="Qref", resistor_name="Rtref")
    x = drawn.x

    # REFERENCE RESISTOR
    reference = place(design, grid, "Rref", resistors["reference"], x, drawn.collector_top + RESISTOR_GAP)
    lower = reference["lower"]
    box(design, "Metal1", lower[0], drawn.collector_top - LOOP, lower[2], lower[3])

    # DIVIDER
    right = max(drawn.outline[2], reference["box"][2]) + COLUMN_GAP
    top_unit = resistors["cascode_top"]
    width = unit_size(top_unit)[0]
    column = right + width // 2
    pcell = devices.resistor_params(top_unit.kind, top_unit.w, top_unit.l)
    offset = devices.measure(top_unit.kind, pcell)["pins"]["2"][1][1]
    top = place(design, grid, "Rcas1", top_unit, column, reference["upper"][1] - offset)
    bottom_height = unit_size(resistors["cascode_bottom"])[1]
    bottom = place(design, grid, "Rcas2", resistors["cascode_bottom"], column,
                   top["box"][1] - RESISTOR_GAP - bottom_height)
    joint_bottom, joint_top = bottom["upper"][1], top["lower"][3]
    box(design, "Metal1", min(top["lower"][0], bottom["upper"][0]), joint_bottom,
        max(top["lower"][2], bottom["upper"][2]), joint_top)

    # HEADS AND PINS
    bar_bottom = min(reference["upper"][1], top["upper"][1])
    bar_top = bar_bottom + size["bar"]
    for key, head in (("reference", reference["upper"]), ("cascode_top", top["upper"])):
        via(design, "Via1", (head[0] + head[2]) // 2, (head[1] + head[3]) // 2, size["heads"][key]["cuts"], 1)
    pin(design, "Metal2", nets["vcc"], reference["upper"][0], bar_bottom, top["upper"][2], bar_top)
    for net, key, head in ((nets["vbt"], "reference", reference["lower"]), (nets["vcas"], "cascode_top", top["lower"])):
        via(design, "Via1", (head[0] + head[2]) // 2, (head[1] + head[3]) // 2, size["heads"][key]["cuts"], 1)
        pin(design, "Metal2", net, *head)

    # RING
    outline = (drawn.outline[0], min(drawn.outline[1], bottom["box"][1]), top["box"][2],
               max(bar_top, reference["box"][3], top["box"][3]))
    ring = group_ring(design, outline, nets["vee"], "bias", width=size["ring"])
    tie_down(design, ring, x, DIODE_STRAP, drawn.lower[3])
    head = bottom["lower"]
    tie_down(design, ring, (head[0] + head[2]) // 2, head[2] - head[0], head[3])
    return design


def unit_size(unit: ResistorArray) -> tuple[int, int]:
    width, height = devices.template(unit.kind).size({"w": unit.w, "l": unit.l})
    return int(width), int(height)


def place(design, grid, name: str, unit: ResistorArray, centre: int, bottom: int) -> dict:
    """One resistor centred on x = centre with its outline's lower edge at bottom, snapped to the placement grid."""
    width, height = unit_size(unit)
    left = (centre - width // 2) // tech.PLACEMENT_PITCH
    row = bottom // tech.PLACEMENT_PITCH
    placed = devices.template(unit.kind).generate(name=name, params={"w": unit.w, "l": unit.l})
    design.place(placed, grid, [left, row])
    x0, y0 = left * tech.PLACEMENT_PITCH, row * tech.PLACEMENT_PITCH
    heads = {side: tuple(int(value) for value in placed.pins[key].xy.flatten()) for side, key in (("lower", "1"),
                                                                                               ("upper", "2"))}
    return {"box": (x0, y0, x0 + width, y0 + height), **heads}
