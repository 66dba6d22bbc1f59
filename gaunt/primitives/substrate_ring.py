"""The substrate ring around one group of devices, and the bias group that is signed off inside it."""

from dataclasses import dataclass

from laygo2.object.database import Design

from gaunt import devices, tech
from gaunt.primitives.common import (ResistorArray, box, label, parse_nets, parse_resistor, pin, via, via_count,
                                     via_stack, wire)
from gaunt.tech import current

RING_WIDTH = 1000
PSD_ENCLOSURE = 100  # pSD around the ring's Activ

# Least gap from a group's outline to the ring's hole, by group kind. The kind decides nothing else
# yet, and all three take the 1 um that the degenerated pair was first signed off with.
CLEARANCE = {"pair": 1000, "quad": 1000, "bias": 1000}

# TAIL ARRAYS
# Two tails interleaved in one row take the pair's clearance too.
CLEARANCE["tail"] = 1000


@dataclass(frozen=True)
class Ring:
    """A drawn ring: its group kind, its net, its hole and its outer edge, boxes in database units."""

    kind: str
    net: str
    hole: tuple[int, int, int, int]
    outer: tuple[int, int, int, int]


def least_width() -> int:
    """A ring must hold one contact row inside its Activ (Cnt.a, Cnt.c)."""
    return tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c")


def substrate_ring(design, inner: tuple[int, int, int, int], net: str, width: int = RING_WIDTH) -> tuple:
    """A closed ptap ring (Activ, pSD, contacts, Metal1) whose hole is the given box.

    laygo2 has no ring, so each layer is four overlapping rectangles that merge into one closed
    ring. The Metal1 ring carries the net's pin at its lower-left corner.
    """
    x0, y0, x1, y1 = inner
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    for layer, grow in (("Activ", 0), ("pSD", PSD_ENCLOSURE), ("Metal1", 0)):
        ox0, oy0, ox1, oy1 = (outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
        ix0, iy0, ix1, iy1 = (x0 + grow, y0 + grow, x1 - grow, y1 - grow)
        box(design, layer, ox0, oy0, ox1, iy0)
        box(design, layer, ox0, iy1, ox1, oy1)
        box(design, layer, ox0, oy0, ix0, oy1)
        box(design, layer, ix1, oy0, ox1, oy1)
    size, space = tech.rule("Cnt.a"), tech.rule("Cnt.b1")
    pitch = size + space
    middle = width // 2 - size // 2

    # The row's start is rounded down to the manufacturing grid, because half the slack of a side is
    # not always a whole number of grid steps.
    def row(start: int, stop: int) -> list[int]:
        count = (stop - start - size) // pitch + 1
        slack = (stop - start - (count - 1) * pitch - size) // 2
        first = start + slack - slack % tech.RESOLUTION
        return [first + k * pitch for k in range(count)]

    for x in row(outer[0] + middle, outer[2] - middle):
        box(design, "Cont", x, outer[1] + middle, x + size, outer[1] + middle + size)
        box(design, "Cont", x, y1 + middle, x + size, y1 + middle + size)
    for y in row(y0 + space, y1 - space):
        box(design, "Cont", outer[0] + middle, y, outer[0] + middle + size, y + size)
        box(design, "Cont", x1 + middle, y, x1 + middle + size, y + size)
    pin(design, "Metal1", net, outer[0], outer[1], outer[0] + width, outer[1] + width)
    return outer


def group_ring(design, group: tuple[int, int, int, int], net: str, kind: str, clearance: int | None = None,
               width: int = RING_WIDTH) -> Ring:
    """A substrate ring around a group's outline, at least the kind's clearance away from it.

    kind is pair, quad or bias. It is kept in the returned Ring for the layout checks, and today it
    sets only the least clearance. Lengths are in database units.
    """
    if kind not in CLEARANCE:
        raise ValueError(f"group kind {kind!r} is not one of {', '.join(CLEARANCE)}")
    least = CLEARANCE[kind]
    clearance = least if clearance is None else clearance
    if clearance < least:
        raise ValueError(f"ring clearance {clearance * tech.DBU:.3f} um is under the {kind} group's "
                         f"{least * tech.DBU:.3f} um")
    if width < least_width():
        raise ValueError(f"ring width {width * tech.DBU:.3f} um cannot hold a contact row "
                         f"({least_width() * tech.DBU:.3f} um)")
    x0, y0, x1, y1 = group
    hole = (x0 - clearance, y0 - clearance, x1 + clearance, y1 + clearance)
    outer = substrate_ring(design, hole, net, width)
    return Ring(kind=kind, net=net, hole=hole, outer=outer)


# BIAS GROUP
TERMINALS = ("ref", "sub")
INNER_NETS = ("e",)  # the emitter, above the resistor

DIODE_STRAP = 1200  # collector strap and the emitter's Metal3 strap
BASE_STRAP = 600
LOOP = 800  # Metal1 loop that joins collector and base, fed from the ref pin in ring_bias
LOOP_GAP = 600  # from the device's outline to the loop
RESISTOR_GAP = 1000  # from the loop to the resistor

# PARAMETER FILE
KEYS = {"group", "clearance", "width", "resistor", "nets"}
REQUIRED = {"resistor"}
BENCH = {"template": "bias_vbe.sp.j2", "title": "VBE",
         "levels": {"current_ma": 0.625, "is_a": 1.2025e-17, "nf": 1.018, "xis": 2.3, "ea_v": 1.056, "tnom_c": 27}}


def _nanometres(key: str, value, least: int) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{key} = {value!r}; it must be a length in um")
    nanometres = round(value / tech.DBU)
    if abs(nanometres * tech.DBU - value) > 1e-9 or nanometres % (2 * tech.RESOLUTION):
        raise ValueError(f"{key} = {value} um is not a multiple of {2 * tech.RESOLUTION * tech.DBU:.2f} um")
    if nanometres < least:
        raise ValueError(f"{key} = {value} um is under {least * tech.DBU:.3f} um")
    return nanometres


def parse(data: dict) -> dict:
    group = data.get("group", "bias")
    if group not in CLEARANCE:
        raise ValueError(f"group {group!r} is not one of {', '.join(CLEARANCE)}")
    if group != "bias":
        raise ValueError(f"a substrate_ring cell holds a bias group; a {group} gets its ring from its own primitive")
    data["group"] = group
    data["clearance"] = _nanometres("clearance", data.get("clearance", CLEARANCE[group] * tech.DBU), CLEARANCE[group])
    data["width"] = _nanometres("width", data.get("width", RING_WIDTH * tech.DBU), least_width())
    data["resistor"] = parse_resistor("resistor", data["resistor"])
    if (data["resistor"].series, data["resistor"].parallel) != (1, 1):
        raise ValueError("resistor: the bias group takes one unit (series 1, parallel 1)")
    data["nets"] = parse_nets(data.get("nets"), TERMINALS, INNER_NETS)
    return data


def layout(data: dict) -> Design:
    return bias_group(data["cell"], data["resistor"], nets=data["nets"], clearance=data["clearance"],
                      width=data["width"])[0]


def schematic(data: dict) -> tuple[str, dict]:
    nets = data["nets"]
    return "substrate_ring.spice.j2", {"cell": data["cell"], "ports": [nets[t] for t in TERMINALS], "nets": nets,
                                       "resistor": data["resistor"]}


def bench(data: dict) -> tuple[str, dict]:
    return BENCH["template"], {"cell": data["cell"], **BENCH["levels"]}


@dataclass(frozen=True)
class Diode:
    """A drawn diode-connected device over its emitter resistor, in database units."""

    x: int  # centre line of the collector strap, the emitter strap and the resistor
    outline: tuple[int, int, int, int]  # loop, device and resistor
    corner: tuple[int, int, int, int]  # lower-left corner of the loop
    collector_top: int  # upper edge of the collector strap and the loop
    lower: tuple[int, int, int, int]  # the resistor's lower head


def diode(design, resistor: ResistorArray, device_name: str = "Q0", resistor_name: str = "R0") -> Diode:
    """One diode-connected npn13G2 (Nx = 1) with a resistor unit below it, placed at the origin.

    Collector and base are joined by a Metal1 loop around the left of the device. The emitter comes
    down on Metal3 to the resistor's upper head. The resistor's lower head is left for the caller
    to tie to the ring. The device's label is device_name. Lengths are in database units.
    """
    grid = tech.placement_grid()

    # DEVICE
    npn = devices.template("npn13G2")
    device = npn.generate(name=device_name, params={"Nx": 1})
    design.place(device, grid, [0, 0])
    right, top = (int(value) for value in npn.size({"Nx": 1}))
    collector = device.pins["C"].xy
    base = device.pins["B"].xy
    emitter = device.pins["E"].xy
    x = (int(collector[0][0]) + int(collector[1][0])) // 2
    emitter_bottom, emitter_top = int(emitter[0][1]), int(emitter[1][1])
    label(design, device.name, x, (emitter_bottom + emitter_top) // 2)

    # COLLECTOR TO BASE
    loop_top = top + LOOP_GAP
    loop_bottom = -LOOP_GAP - LOOP
    loop_left = -LOOP_GAP - LOOP
    box(design, "Metal1", x - DIODE_STRAP // 2, int(collector[0][1]), x + DIODE_STRAP // 2, loop_top + LOOP)
    box(design, "Metal1", x - BASE_STRAP // 2, loop_bottom, x + BASE_STRAP // 2, int(base[1][1]))
    box(design, "Metal1", loop_left, loop_top, x + DIODE_STRAP // 2, loop_top + LOOP)
    box(design, "Metal1", loop_left, loop_bottom, x + BASE_STRAP // 2, loop_bottom + LOOP)
    box(design, "Metal1", loop_left, loop_bottom, loop_left + LOOP, loop_top + LOOP)

    # EMITTER RESISTOR
    template = devices.template(resistor.kind)
    params = {"w": resistor.w, "l": resistor.l}
    resistor_width, resistor_height = (int(value) for value in template.size(params))
    resistor_left = x - resistor_width // 2
    resistor_bottom = loop_bottom - RESISTOR_GAP - resistor_height
    unit = template.generate(name=resistor_name, params=params)
    design.place(unit, grid, [resistor_left // tech.PLACEMENT_PITCH, resistor_bottom // tech.PLACEMENT_PITCH])
    upper = [int(value) for value in unit.pins["2"].xy.flatten()]
    lower = [int(value) for value in unit.pins["1"].xy.flatten()]

    count = via_count(DIODE_STRAP)
    via(design, "Via2", x, (emitter_bottom + emitter_top) // 2, count, via_count(emitter_top - emitter_bottom))
    strap_grid = tech.routing_grid("Metal3", "Metal4", DIODE_STRAP, DIODE_STRAP, "Via3")
    wire(design, strap_grid, (x, upper[1]), (x, emitter_top))
    via_stack(design, "Metal1", "Metal3", x, (upper[1] + upper[3]) // 2, count, 1)

    return Diode(x=x, outline=(loop_left, resistor_bottom, max(right, resistor_left + resistor_width), loop_top + LOOP),
                 corner=(loop_left, loop_bottom, loop_left + LOOP, loop_bottom + LOOP), collector_top=loop_top + LOOP,
                 lower=tuple(lower))


def diode_limits() -> list[tuple[str, float]]:
    """The largest current in mA of each piece that diode() draws on the path from collector to resistor."""
    emitter = devices.measure("npn13G2", devices.npn13g2_params(1))["pins"]["E"][1]
    columns = via_count(DIODE_STRAP)
    cuts = columns * via_count(emitter[3] - emitter[1])
    return [(f"collector strap (Metal1, {DIODE_STRAP * tech.DBU:g} um wide)", current.wire_ma("Metal1", DIODE_STRAP)),
            (f"{cuts} Via2 cuts on the emitter", cuts * current.CUT_MA["Via2"]),
            (f"emitter strap (Metal3, {DIODE_STRAP * tech.DBU:g} um wide)", current.wire_ma("Metal3", DIODE_STRAP)),
            (f"{columns} Via2 cuts at the resistor", columns * current.CUT_MA["Via2"]),
            (f"{columns} Via1 cuts at the resistor", columns * current.CUT_MA["Via1"])]


def tie_down(design, ring: Ring, x: int, strap: int, top: int) -> None:
    """A Metal1 strap of the given width from height top down into the middle of the ring's lower side."""
    width = ring.hole[1] - ring.outer[1]
    box(design, "Metal1", x - strap // 2, ring.hole[1] - width // 2, x + strap // 2, top)


def bias_group(name: str, resistor: ResistorArray, nets: dict[str, str] | None = None, clearance: int | None = None,
               width: int = RING_WIDTH) -> tuple[Design, Ring]:
    """The diode and its emitter resistor in a ring of their own, the resistor returning to sub.

    The loop's lower-left corner carries the ref pin. The ring is drawn by group_ring as a bias
    group. Lengths are in database units.
    """
    if not isinstance(resistor, ResistorArray) or (resistor.series, resistor.parallel) != (1, 1):
        raise ValueError("the bias group takes one resistor unit (a ResistorArray of series 1, parallel 1)")
    nets = dict(nets or {terminal: terminal for terminal in TERMINALS})
    if set(nets) != set(TERMINALS):
        raise ValueError(f"nets must name exactly {', '.join(TERMINALS)}; got {sorted(nets)}")

    design = Design(name=name, libname="gaunt")
    drawn = diode(design, resistor)
    pin(design, "Metal1", nets["ref"], *drawn.corner)
    ring = group_ring(design, drawn.outline, nets["sub"], "bias", clearance, width)
    tie_down(design, ring, drawn.x, DIODE_STRAP, drawn.lower[3])
    return design, ring
