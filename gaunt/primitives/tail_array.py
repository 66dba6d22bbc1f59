"""The tail array: two split tails of npn13G2 devices, each device over its own rppd emitter unit."""

import math

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Text

from gaunt import devices, tech
from gaunt.primitives.common import (ResistorArray, balance_pieces, box, label, parse_nets, parse_resistor, pin, via,
                                     via_count, via_stack, wire)
from gaunt.primitives.degenerated_pair import EMITTER_TAP
from gaunt.primitives.load_array import _contact_length, parse_current
from gaunt.primitives.substrate_ring import RING_WIDTH, group_ring
from gaunt.tech import current

TERMINALS = ("c_p", "c_n", "b", "sub")
TAILS = {"A": "p", "B": "n"}  # ABBA letters to tails
INNER_PREFIX = "emitter_"  # emitter_p0, emitter_n0, ...: each device's emitter, above its unit
LEAST_DEVICES = 2
GRID = 2 * tech.RESOLUTION  # unit width and length

# PARAMETER FILE
KEYS = {"devices", "resistor", "current_ma", "nets"}
REQUIRED = {"devices", "resistor", "current_ma", "nets"}
BENCH = {"template": "tail_mirror.sp.j2", "title": "mirror", "levels": {"collector_v": 1.5, "step_pct": 10}}


def parse(data: dict) -> dict:
    data["devices"] = check_devices(data["devices"])
    data["resistor"] = check_unit(parse_resistor("resistor", data["resistor"]))
    data["current_ma"] = parse_current(data["current_ma"])
    data["nets"] = parse_nets(data["nets"], TERMINALS, inner_prefixes=(INNER_PREFIX,))
    check_current(data["devices"], data["resistor"], data["current_ma"])
    return data


def layout(data: dict) -> Design:
    return tail_array(data["cell"], data["resistor"], data["current_ma"], count=data["devices"], nets=data["nets"])


def schematic(data: dict) -> tuple[str, dict]:
    nets = data["nets"]
    rows = [{"name": name, "collector": nets[f"c_{tail}"], "emitter": f"{INNER_PREFIX}{tail}{k}"}
            for tail in ("p", "n") for k, name in enumerate(names(data["devices"], tail))]
    return "tail_array.spice.j2", {"cell": data["cell"], "ports": [nets[t] for t in TERMINALS], "nets": nets,
                                   "devices": rows, "unit": data["resistor"]}


def bench(data: dict) -> tuple[str, dict]:
    levels = BENCH["levels"]
    reference = data["current_ma"] / data["devices"]
    step = reference * levels["step_pct"] / 100
    amperes = {"reference": reference, "low": reference - step / 2, "high": reference + step / 2, "step": step}
    return BENCH["template"], {"cell": data["cell"], "ports": [data["nets"][t] for t in TERMINALS],
                               "nets": data["nets"], "unit": data["resistor"], "collector_v": levels["collector_v"],
                               **{key: f"{value:.6g}e-3" for key, value in amperes.items()}}


def names(count: int, tail: str) -> list[str]:
    return [f"Q{tail}{k}" for k in range(count)]


# PARAMETER CHECKS
def check_devices(value) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < LEAST_DEVICES:
        raise ValueError(f"devices = {value!r}; a tail takes a whole number of devices, at least {LEAST_DEVICES}")
    if value % 2:
        raise ValueError(f"devices = {value}; the two tails interleave in ABBA blocks, so a tail takes an even "
                         "number of devices")
    return value


def check_unit(unit) -> ResistorArray:
    if not isinstance(unit, ResistorArray):
        raise TypeError("the emitter unit must be a ResistorArray")
    if unit.kind != "rppd" or (unit.series, unit.parallel) != (1, 1):
        raise ValueError("resistor: each tail device takes one rppd unit (kind rppd, series 1, parallel 1)")
    # The unit is centred under its device, so half its width must stay on the 5 nm grid.
    for key in ("w", "l"):
        value = getattr(unit, key)
        nanometres = value / tech.DBU
        if abs(nanometres - round(nanometres)) > 1e-6 or round(nanometres) % GRID:
            raise ValueError(f"resistor {key} = {value} um is off the {GRID * tech.DBU:.2f} um grid")
    return unit


# CURRENT LIMITS
VIA_ROWS = 3  # larger arrays need the wider cut space of V1.b1
STACK_ROWS = 2  # Via1 and Via2 at the top of each collector strap
BUS_LEAST = 1200  # the least bus that holds three rows of Via4 cuts
BUS_STEP = 100
LEAST_STRAP = 760  # two columns of Via1 cuts
BUS_METAL = "Metal5"  # collector buses
LEAST_RISER = 400  # one column of Via3 and Via4 cuts


def limits(unit: ResistorArray) -> list[tuple[str, float]]:
    """Every piece of one device's path, with the largest current that it carries in mA.

    Both heads of a unit are alike, so one row stands for the upper head, which takes the emitter
    strap, and the lower one, which takes the vee bus. The collector strap is drawn as narrow as
    its share allows, up to the width of the device's collector pin, so the pin's width is its limit.
    """
    collector, emitter = _strap("C"), _strap("E")
    head = _head(unit)
    size, space = tech.rule("Cnt.a"), tech.rule("Cnt.b")
    contacts = (_contact_length(unit.kind, unit.w, unit.l) + space) // (size + space)
    collector_cuts = via_count(collector, "Via1") * STACK_ROWS
    riser_cuts = via_count(collector, "Via3") * VIA_ROWS
    head_cuts = via_count(head[2] - head[0], "Via1")
    head_width = (head[2] - head[0]) * tech.DBU
    return [
        ("an npn13G2 emitter (ICMAX)", current.ICMAX_MA),
        (f"the collector strap (Metal1, at most {collector * tech.DBU:g} um wide)",
         current.wire_ma("Metal1", collector)),
        (f"the collector's {collector_cuts} Via1 and {collector_cuts} Via2 cuts", collector_cuts * current.CUT_MA["Via1"]),
        (f"the collector riser (Metal3, at most {collector * tech.DBU:g} um wide)", current.wire_ma("Metal3", collector)),
        (f"the riser's {riser_cuts} Via3 and {riser_cuts} Via4 cuts", riser_cuts * current.CUT_MA["Via3"]),
        (f"the emitter strap (Metal2, {emitter * tech.DBU:g} um wide)", current.wire_ma("Metal2", emitter)),
        (f"an rppd unit {unit.w:g} um wide", current.RPPD_MA_PER_UM * unit.w),
        (f"a head of {contacts} contacts", contacts * current.CUT_MA["Cont"]),
        (f"a head's Metal1 ({head_width:g} um wide)", current.wire_ma("Metal1", head[2] - head[0])),
        (f"a head's row of {head_cuts} Via1 cuts", head_cuts * current.CUT_MA["Via1"]),
    ]


def check_current(count: int, unit: ResistorArray, current_ma: float) -> None:
    """Refuses a tail current that any piece of a device's path cannot carry, naming every such piece."""
    share = current_ma / count
    over = [f"{what} carries at most {most:g} mA" for what, most in limits(unit) if share > most + 1e-9]
    if over:
        raise ValueError(f"{current_ma:g} mA a tail is {share:g} mA in each of {count} devices: " + "; ".join(over))


def collector_strap(share_ma: float) -> int:
    """A Metal1 collector strap for one device's share, never wider than the device's collector pin."""
    step = 4 * tech.RESOLUTION
    needed = share_ma / current.METAL_MA_PER_UM["Metal1"] / tech.DBU
    return min(_strap("C"), max(LEAST_STRAP, int(math.ceil(needed / step - 1e-9)) * step))


def riser(share_ma: float) -> int:
    """A Metal3 riser for one device's share, never wider than the device's collector pin."""
    step = 4 * tech.RESOLUTION
    needed = share_ma / current.METAL_MA_PER_UM["Metal3"] / tech.DBU
    return min(_strap("C"), max(LEAST_RISER, int(math.ceil(needed / step - 1e-9)) * step))


def tap_share(order: str, side: str, tap: int, pitch: int) -> int:
    """The most devices of one side on either side of a bus's tap, which that part of the bus carries."""
    centres = [index * pitch + pitch // 2 for index, letter in enumerate(order) if letter == side]
    west = sum(x < tap for x in centres)
    return max(west, len(centres) - west)


def bus_width(current_ma: float, metal: str = BUS_METAL) -> int:
    """A bus wide enough for current_ma, in database units."""
    needed = current_ma / current.METAL_MA_PER_UM[metal] / tech.DBU
    return max(BUS_LEAST, int(math.ceil(needed / BUS_STEP - 1e-9)) * BUS_STEP)


def _strap(terminal: str) -> int:
    """The width of an npn13G2 (Nx = 1) pin, which its strap keeps, in database units."""
    _, (x0, _, x1, _) = devices.measure("npn13G2", devices.npn13g2_params(1))["pins"][terminal]
    return x1 - x0


def _head(unit: ResistorArray) -> tuple[int, int, int, int]:
    """The upper head's Metal1 pin box in the unit template's frame."""
    params = devices.resistor_params(unit.kind, unit.w, unit.l)
    return devices.measure(unit.kind, params)["pins"]["2"][1]


# LAYOUT
# Wire widths and gaps, database units
ROW_GAP = 600
BUS_SPACE = 4000  # between the two collector buses, which must not run as neighbours
PIECE_SPACE = 1000  # balance pieces to the n risers
TAP_CLEAR = 500  # tap's Metal4 from its pin's centre, clear of the device stack beside the p pin
BASE_STRAP = 600
BASE_BUS = 600
UNIT_GAP = 600


def tail_array(name: str, unit: ResistorArray, current_ma: float, count: int = 8,
               nets: dict[str, str] | None = None) -> Design:
    """Two tails of `count` npn13G2 (Nx = 1) each, interleaved ABBA in one row, in a ptap ring.

    Each device sits over its own rppd unit, which runs from its emitter to the vee bus, and all
    bases hang on one Metal1 bus between the row and the units. Each collector strap is as wide as
    its share needs and ends just above the row in a stack to Metal3. A narrow Metal3 riser goes on
    from there to the device's own Metal5 bus, the p tail's the inner of two and the n tail's the
    outer one, 4 um further up, so the two collector nets never run side by side. The collectors
    are current-source outputs, so their wiring is drawn narrow and high, where it has the least
    capacitance to the substrate. The n risers cross the p bus, and pieces of Metal3 under the p
    bus make up their extra length, so both nets have equal lengths and via counts on every layer
    and neither has metal under the other's bus that it does not need. Emitter straps
    fall on Metal2 across the base bus to the units' upper heads, and the lower heads sit on the
    vee bus, which reaches over the ring's sides and is tied to them.

    current_ma is the largest continuous current of one tail in mA. Each collector bus has its pin
    EMITTER_TAP from the row's centre, c_p to the west, as the degenerated pair has its emitter
    pins, and is sized for the devices on the wider side of that pin. The caller takes the tail
    there, on a Metal4 tap under the bus that runs from the pin towards the row's centre and holds
    the Via4 cuts for the whole tail. The vee bus carries both tails, so the caller may tie vee
    anywhere along it. Every other piece is checked against its share. The vee bus's own pin sits
    in its middle, where the drop along the bus is symmetric about the row's centre. The caller must not take the return current
    through the ring, whose Metal1 carries only a tap's current. nets maps c_p, c_n, b and sub to
    the caller's nets. Every coordinate of the returned design is in database units of 1 nm.
    """
    count = check_devices(count)
    unit = check_unit(unit)
    current_ma = parse_current(current_ma)
    nets = parse_nets(nets, TERMINALS, inner_prefixes=(INNER_PREFIX,))
    check_current(count, unit, current_ma)

    design = Design(name=name, libname="gaunt")
    grid = tech.placement_grid()
    npn = devices.template("npn13G2")
    pitch, row_top = (int(value) for value in npn.size({"Nx": 1}))
    resistor = devices.template(unit.kind)
    params = {"w": unit.w, "l": unit.l}
    unit_width, unit_height = (int(value) for value in resistor.size(params))
    order = "ABBA" * (count // 2)
    row_right = len(order) * pitch

    # BUS POSITIONS (lower edges)
    share = current_ma / count
    taps = {"A": row_right // 2 - EMITTER_TAP, "B": row_right // 2 + EMITTER_TAP}
    collector_bus = bus_width(share * max(tap_share(order, side, taps[side], pitch) for side in taps))
    return_bus = bus_width(2 * current_ma, "Metal2")
    c_strap, e_strap, r_strap = collector_strap(share), _strap("E"), riser(share)
    stack_cuts = (via_count(c_strap, "Via1"), STACK_ROWS)
    stack_height = STACK_ROWS * tech.via_rules("Via1")["size"] + (STACK_ROWS - 1) * tech.via_rules("Via1")["space"] \
        + 2 * tech.via_rules("Via1")["below"][1]
    stack_y = row_top + ROW_GAP + stack_height // 2
    c_bus = {"A": row_top + 2 * ROW_GAP + stack_height}
    c_bus["B"] = c_bus["A"] + collector_bus + BUS_SPACE
    c_top = c_bus["B"] + collector_bus
    b_bus = -ROW_GAP - BASE_BUS
    unit_bottom = b_bus - UNIT_GAP - unit_height

    straps = {"A": [], "B": []}
    emitter_grid = tech.routing_grid("Metal2", "Metal3", e_strap, tech.metal_rules("Metal3")["width"], "Via2")
    riser_cuts = (via_count(r_strap, "Via3"), min(VIA_ROWS, via_count(collector_bus, "Via3")))

    # DEVICES AND UNITS
    seen = {"A": 0, "B": 0}
    lower_heads = []
    for index, side in enumerate(order):
        tail = TAILS[side]
        k = seen[side]
        seen[side] += 1
        device = npn.generate(name=f"Q{tail}{k}", params={"Nx": 1})
        design.place(device, grid, [index * pitch // tech.PLACEMENT_PITCH, 0])
        collector, base, emitter = (device.pins[key].xy for key in ("C", "B", "E"))
        x = (int(collector[0][0]) + int(collector[1][0])) // 2
        emitter_bottom, emitter_top = int(emitter[0][1]), int(emitter[1][1])
        label(design, device.name, x, (emitter_bottom + emitter_top) // 2)

        box(design, "Metal1", x - c_strap // 2, int(collector[0][1]), x + c_strap // 2,
            stack_y + stack_height // 2)
        via_stack(design, "Metal1", "Metal3", x, stack_y, *stack_cuts)
        box(design, "Metal3", x - r_strap // 2, stack_y, x + r_strap // 2, c_bus[side] + collector_bus)
        straps[side].append((x - r_strap // 2, x + r_strap // 2))
        via_stack(design, "Metal3", BUS_METAL, x, c_bus[side] + collector_bus // 2, *riser_cuts)

        box(design, "Metal1", x - BASE_STRAP // 2, b_bus, x + BASE_STRAP // 2, int(base[1][1]))

        placed = resistor.generate(name=f"R{tail}{k}", params=params)
        design.place(placed, grid, [(x - unit_width // 2) // tech.PLACEMENT_PITCH,
                                    unit_bottom // tech.PLACEMENT_PITCH])
        upper = [int(value) for value in placed.pins["2"].xy.flatten()]
        lower = [int(value) for value in placed.pins["1"].xy.flatten()]
        cuts = via_count(upper[2] - upper[0], "Via1")
        wire(design, emitter_grid, (x, upper[1]), (x, emitter_top))
        via(design, "Via1", x, (upper[1] + upper[3]) // 2, cuts, 1)
        via(design, "Via1", x, (lower[1] + lower[3]) // 2, cuts, 1)
        lower_heads.append(lower)

    # LENGTH BALANCE
    extra = len(straps["B"]) * (c_bus["B"] - c_bus["A"])
    span = (pitch // 2 - c_strap // 2, row_right - pitch // 2 + c_strap // 2)
    level = c_bus["A"] + collector_bus // 2
    for x0, x1 in balance_pieces(span, straps["A"], straps["B"], extra, PIECE_SPACE, row_right // 2):
        height = min(r_strap, x1 - x0)
        box(design, "Metal3", x0, level - height // 2, x1, level + height // 2)

    # BUSES AND PINS
    for side, terminal in (("A", "c_p"), ("B", "c_n")):
        y = c_bus[side]
        box(design, BUS_METAL, pitch // 2 - c_strap // 2, y, row_right - pitch // 2 + c_strap // 2, y + collector_bus)
        pin(design, BUS_METAL, nets[terminal], taps[side] - collector_bus // 2, y, taps[side] + collector_bus // 2,
            y + collector_bus)
    box(design, "Metal1", 0, b_bus, row_right, b_bus + BASE_BUS)
    pin(design, "Metal1", nets["b"], 0, b_bus, BASE_BUS, b_bus + BASE_BUS)

    # TAPS
    # Each bus has Metal4 under it between its pin and the row's centre, with Via4 for the whole
    # tail, and the caller's Metal4 column joins it there. The caller's own cuts would land on the
    # stack of the p device next to the p pin, so the tap is drawn here, clear of it. The tap reaches
    # below its bus until it is wide enough for the tail, because the column takes the current
    # from its end.
    least = current.cuts_for("Via4", current_ma)
    tap_height = max(collector_bus, bus_width(current_ma))
    for side in ("A", "B"):
        toward = 1 if taps[side] < row_right // 2 else -1
        x0, x1 = sorted((taps[side] + toward * TAP_CLEAR, row_right // 2))
        box(design, "Metal4", x0, c_bus[side] + collector_bus - tap_height, x1, c_bus[side] + collector_bus)
        columns, rows = via_count(x1 - x0, "Via4"), min(VIA_ROWS, via_count(collector_bus, "Via4"))
        if columns * rows < least:
            raise ValueError(f"{current_ma:g} mA a tail needs {least} Via4 cuts at each tap, and "
                             f"{columns * rows} fit")
        via(design, "Via4", (x0 + x1) // 2, c_bus[side] + collector_bus // 2, columns, rows)

    # RETURN BUS AND RING
    # The bus's upper edge is the lower heads' inner edge, so it covers every head's via row.
    return_top = lower_heads[0][3]
    return_bottom = return_top - return_bus
    ring = group_ring(design, (0, return_bottom, row_right, c_top), nets["sub"], "tail")
    left, right = ring.hole[0] - RING_WIDTH, ring.hole[2] + RING_WIDTH
    box(design, "Metal2", left, return_bottom, right, return_top)
    for x in (left + RING_WIDTH // 2, right - RING_WIDTH // 2):
        via(design, "Via1", x, (return_bottom + return_top) // 2, via_count(RING_WIDTH, "Via1"),
            min(VIA_ROWS, via_count(return_bus, "Via1")))
    # laygo2 keeps one pin of a name, and the ring holds sub's, so the bus gets its pin shape and text.
    middle = row_right // 2
    box(design, "Metal2", middle - return_bus // 2, return_bottom, middle + return_bus // 2, return_top,
        purpose="pin")
    design.append(Text(xy=np.array([[middle, (return_bottom + return_top) // 2]] * 2), layer=["Metal2", "text"],
                       text=nets["sub"]))
    return design
