"""The emitter-degenerated differential pair."""

import math
from dataclasses import dataclass

from laygo2.object.database import Design

from gaunt import devices, tech
from gaunt.primitives.common import (ResistorArray, balance_pieces, box, label, parse_nets, parse_resistor, parse_whole,
                                     pin, snap, via, via_count, via_stack)
from gaunt.primitives.load_array import parse_current
from gaunt.primitives.load_array import sizing as unit_sizing
from gaunt.primitives.substrate_ring import substrate_ring
from gaunt.tech import current, resistance

TERMINALS = ("c_p", "c_n", "b_p", "b_n", "e_p", "e_n", "sub")
INNER_NETS = ("mid",)  # the RE midpoint; series joints are re_p_N and re_n_N

# PARAMETER FILE
KEYS = {"units", "re_p", "re_n", "current_ma", "re_ma", "nets"}
REQUIRED = {"re_p", "re_n"}
BENCH = {"template": "pair_gm.sp.j2", "title": "transconductance",
         "levels": {"tail_ma": 5, "collector_v": -1.5, "base_v": -2.0, "step_v": 0.01}}

# The core's design currents, with the held 600 mV input and the clock static at the fast corner
CURRENT_MA = 2.45  # collector of one instance
RE_MA = 3.85


def parse(data: dict) -> dict:
    data["units"] = parse_whole("units", data.get("units", 4), least=4, even=True)
    data["re_p"] = parse_resistor("re_p", data["re_p"])
    data["re_n"] = parse_resistor("re_n", data["re_n"])
    data["current_ma"] = _milliamps("current_ma", data.get("current_ma", CURRENT_MA))
    data["re_ma"] = _milliamps("re_ma", data.get("re_ma", RE_MA))
    data["nets"] = parse_nets(data.get("nets"), TERMINALS, INNER_NETS, ("re_p_", "re_n_"))
    plan(data["units"], data["re_p"], data["re_n"], data["current_ma"], data["re_ma"])
    return data


def layout(data: dict) -> Design:
    return degenerated_pair(data["cell"], data["re_p"], data["re_n"], units=data["units"],
                            current_ma=data["current_ma"], re_ma=data["re_ma"], nets=data["nets"])


def schematic(data: dict) -> tuple[str, dict]:
    nets = data["nets"]
    return "degenerated_pair.spice.j2", {"cell": data["cell"], "ports": [nets[t] for t in TERMINALS], "nets": nets,
                                        "units": data["units"], "resistors": {"p": data["re_p"], "n": data["re_n"]}}


def bench(data: dict) -> tuple[str, dict]:
    return BENCH["template"], {"cell": data["cell"], **BENCH["levels"]}


def _milliamps(key: str, value) -> float:
    try:
        return parse_current(value)
    except ValueError:
        raise ValueError(f"{key} = {value!r}; it must be a positive current in mA") from None


# Wire widths and gaps, database units
COLLECTOR_STRAP = 3600  # Metal1, wider than ICMAX needs
BASE_STRAP = 600
BASE_OFFSET = 1600  # base strap from the device's centre, away from the axis
BASE_BUS = 600
COLLECTOR_BUS_LEAST = 2000
MIDPOINT_BAR_LEAST = 5000
GAP = 600
BUS_GAP = 600
EMITTER_GAP = 2000  # base buses to the emitter buses
EMITTER_SPACE = 2000  # between the two emitter buses, which must not run as neighbours
EMITTER_TAP = 3000  # each emitter bus's pin from the axis, e_p to the west; the caller takes the bus there
RESISTOR_GAP = 1000  # emitter buses to the top of the resistors
ROW_GAP = 600  # between series rows of resistor units
RISER_CLEARANCE = 350  # riser to an emitter strap
RING_MARGIN = 1000

# EMITTER PATH
HEAD_ROWS = 2  # Via1 rows on every start and end head
LEAST_CUTS = 12  # each via level of the path
PATH_OHM = 3.0  # most wiring a side


@dataclass(frozen=True)
class Vias:
    name: str
    columns: int
    rows: int

    @property
    def cuts(self) -> int:
        return self.columns * self.rows


@dataclass(frozen=True)
class Side:
    """One side's RE: its units' places, the Metal2 riser over each start head and the vias."""

    array: ResistorArray
    lefts: tuple[int, ...]  # left edge of each unit, nearest the axis first
    rows: tuple[int, ...]  # lower edge of each series row, top row first
    heads: dict  # "1" lower and "2" upper head of a unit, from its left edge and lower edge
    riser: int
    riser_vias: Vias
    head_vias: Vias

    def head(self, key: str, unit: int, row: int) -> tuple[int, int, int, int]:
        x0, y0, x1, y1 = self.heads[key]
        return (self.lefts[unit] + x0, self.rows[row] + y0, self.lefts[unit] + x1, self.rows[row] + y1)

    def head_centre(self, unit: int) -> int:
        x0, _, x1, _ = self.head("2", unit, 0)
        return snap((x0 + x1) // 2, 2 * tech.RESOLUTION)

    @property
    def start_bottom(self) -> int:
        return self.head("2", 0, 0)[1]

    @property
    def end_top(self) -> int:
        return self.head("1", 0, len(self.rows) - 1)[3]

    @property
    def end_span(self) -> tuple[int, int]:
        last = len(self.rows) - 1
        edges = [self.head("1", unit, last) for unit in range(len(self.lefts))]
        return min(edge[0] for edge in edges), max(edge[2] for edge in edges)


@dataclass(frozen=True)
class Plan:
    """Every size and level of a pair that its current guard and its emitter path sum read."""

    units: int
    pitch: int
    pins: dict  # the device's C, B and E pin boxes
    collector_strap: int
    collector_vias: Vias
    collector_bus: int
    emitter_strap: int
    emitter_vias: Vias
    emitter_bus: int
    midpoint_bar: int
    collector_levels: dict  # lower edge of bus A (inner) and bus B
    base_levels: dict
    emitter_levels: dict
    sides: dict  # "p" and "n"

    @property
    def axis(self) -> int:
        return self.units * self.pitch

    @property
    def right(self) -> int:
        return 2 * self.units * self.pitch

    def span(self, width: int) -> tuple[int, int]:
        """A bus that reaches the outer edges of the outermost straps of the given width."""
        return self.pitch // 2 - width // 2, self.right - self.pitch // 2 + width // 2

    @property
    def midpoint_top(self) -> int:
        return min(side.end_top for side in self.sides.values())

    @property
    def midpoint_bottom(self) -> int:
        return self.midpoint_top - self.midpoint_bar

    @property
    def emitter_top(self) -> int:
        """Upper edge of the device's emitter pad, where each emitter strap starts."""
        return self.pins["E"][3]


def _width(current_ma: float, metal: str) -> int:
    """The least wire width that carries current_ma, on a 20 nm step so its centre stays on grid."""
    step = 4 * tech.RESOLUTION
    return math.ceil(current_ma / current.METAL_MA_PER_UM[metal] / tech.DBU / step - 1e-9) * step


def plan(units: int, re_p: ResistorArray, re_n: ResistorArray, current_ma: float = CURRENT_MA,
         re_ma: float = RE_MA) -> Plan:
    """Sizes and places a pair, then checks its currents and its emitter path; raises ValueError if either fails.

    current_ma is the collector current of one instance and re_ma the current in RE, both the
    largest continuous ones in mA. Each bus carries the whole side, units * current_ma, because
    the caller may take it out at either end.
    """
    parse_whole("units", units, least=4, even=True)
    for side in (re_p, re_n):
        if not isinstance(side, ResistorArray):
            raise TypeError("re_p and re_n must be ResistorArray")
    measured = devices.measure("npn13G2", devices.npn13g2_params(1))
    pitch, height = measured["size"]
    pins = {name: shape for name, (_, shape) in measured["pins"].items()}

    collector_bus = max(COLLECTOR_BUS_LEAST, _width(units * current_ma, "Metal2"))
    emitter_strap = _width(current_ma, "Metal2")
    emitter_bus = _width(bus_current(units, current_ma, re_ma), "Metal3")
    midpoint_bar = max(MIDPOINT_BAR_LEAST, _width(re_ma, "Metal2"))
    collector_levels = {"A": height + GAP, "B": height + GAP + collector_bus + BUS_GAP}
    # b_n lies next to the row and b_p next to e_p, so no base bus runs beside the other side's emitter bus
    base_levels = {"B": -GAP - BASE_BUS, "A": -GAP - 2 * BASE_BUS - BUS_GAP}
    emitter_top = base_levels["A"] - EMITTER_GAP
    emitter_levels = {"A": emitter_top - emitter_bus, "B": emitter_top - 2 * emitter_bus - EMITTER_SPACE}
    resistor_top = emitter_levels["B"] - RESISTOR_GAP

    axis = units * pitch
    room = pitch - emitter_strap - 2 * RISER_CLEARANCE
    sides = {}
    for name, array, mirrored in (("p", re_p, False), ("n", re_n, True)):
        if array.parallel > units - 1:
            raise ValueError(f"re_{name}: {array.parallel} parallel units need {array.parallel} gaps between "
                             f"the devices of one half of the row, and units = {units} leaves {units - 1}")
        measured_unit = devices.measure(array.kind, devices.resistor_params(array.kind, array.w, array.l))
        width, unit_height = measured_unit["size"]
        if width > pitch - GAP:
            raise ValueError(f"re_{name}: an {array.kind} unit {array.w:g} um wide does not fit between two "
                             f"devices {pitch * tech.DBU:g} um apart")
        heads = {key: shape for key, (_, shape) in measured_unit["pins"].items()}
        lefts = []
        for unit in range(1, array.parallel + 1):
            left = snap(axis - unit * pitch - width // 2, 2 * tech.RESOLUTION)
            lefts.append(2 * axis - left - width if mirrored else left)
        rows = tuple(resistor_top - unit_height - row * (unit_height + ROW_GAP) for row in range(array.series))
        head_width = heads["2"][2] - heads["2"][0]
        # Risers of units * strap / parallel give a side's straps and risers one resistance per um, so the
        # stretch by which one side's straps outrun the other's is made up by its risers.
        step = 4 * tech.RESOLUTION
        matched = -(-units * emitter_strap // (array.parallel * step)) * step
        riser = min(head_width, room // step * step, max(matched, _width(re_ma / array.parallel, "Metal2")))
        sides[name] = Side(array=array, lefts=tuple(lefts), rows=rows, heads=heads, riser=riser,
                           riser_vias=Vias("Via2", via_count(riser, "Via2"), min(3, via_count(emitter_bus, "Via2"))),
                           head_vias=Vias("Via1", via_count(head_width, "Via1"), HEAD_ROWS))

    result = Plan(units=units, pitch=pitch, pins=pins, collector_strap=COLLECTOR_STRAP,
                  collector_vias=Vias("Via1", via_count(COLLECTOR_STRAP, "Via1"),
                                      min(3, via_count(collector_bus, "Via1"))),
                  collector_bus=collector_bus, emitter_strap=emitter_strap,
                  emitter_vias=Vias("Via2", via_count(emitter_strap, "Via2"), min(3, via_count(emitter_bus, "Via2"))),
                  emitter_bus=emitter_bus, midpoint_bar=midpoint_bar, collector_levels=collector_levels,
                  base_levels=base_levels, emitter_levels=emitter_levels, sides=sides)
    check_currents(result, current_ma, re_ma)
    check_path(result)
    return result


def bus_current(units: int, current_ma: float, re_ma: float) -> float:
    """The most that one half of an emitter bus carries to its pin, in mA.

    The pin sits between the two halves of the row, so each half takes the devices of its half:
    current_ma each on the side that is on, or RE's current and what the tail leaves each device
    on the side that is off (the states of the density check's design currents).
    """
    half = units // 2
    rest = max(0.0, (units * current_ma - 2 * re_ma) / units)
    return max(half * current_ma, re_ma + half * rest)


# CURRENT GUARD
def check_currents(pair: Plan, current_ma: float, re_ma: float) -> None:
    """Each piece against its share: one instance's current_ma, the side's units * current_ma, re_ma."""
    side_ma = pair.units * current_ma
    current.check_emitters("a Gm instance", 1, current_ma)
    current.check_wire("a collector strap", "Metal1", pair.collector_strap, current_ma)
    current.check_cuts("a collector strap at its bus", pair.collector_vias.name, pair.collector_vias.cuts, current_ma)
    current.check_wire("a collector bus", "Metal2", pair.collector_bus, side_ma)
    current.check_wire("an emitter strap", "Metal2", pair.emitter_strap, current_ma)
    current.check_cuts("an emitter strap at its bus", pair.emitter_vias.name, pair.emitter_vias.cuts, current_ma)
    current.check_wire("an emitter bus", "Metal3", pair.emitter_bus, bus_current(pair.units, current_ma, re_ma))
    for name, side in pair.sides.items():
        try:
            unit_sizing(side.array, re_ma)
        except ValueError as error:
            raise ValueError(f"re_{name}: {error}") from None
        unit_ma = re_ma / side.array.parallel
        current.check_wire(f"an re_{name} riser", "Metal2", side.riser, unit_ma)
        current.check_cuts(f"an re_{name} riser at its bus", side.riser_vias.name, side.riser_vias.cuts, unit_ma)
        current.check_cuts(f"an re_{name} head", side.head_vias.name, side.head_vias.cuts, unit_ma)
    current.check_wire("the midpoint bar", "Metal2", pair.midpoint_bar, re_ma)


# EMITTER PATH
@dataclass(frozen=True)
class Piece:
    """Wires of one size in parallel, or the cuts of one via level, on the path of one side."""

    what: str
    layer: str
    count: int  # wires in parallel, or cuts
    length: int = 0  # database units
    width: int = 0

    @property
    def ohm(self) -> float:
        if self.layer in resistance.CUT_OHM:
            return resistance.cuts_ohm(self.layer, self.count)
        return resistance.wire_ohm(self.layer, self.length, self.width) / self.count


def emitter_path(pair: Plan) -> dict[str, list[Piece]]:
    """The wiring from the Gm emitters to RE and from RE to the midpoint, piece by piece, for each side.

    Every strap is taken down to the outer bus and every riser up to the inner one, with the whole
    current of its side, and the emitter bus and the midpoint bar from the outermost unit to the
    axis. Each side has a strap within one pitch of the axis and one beyond its outermost unit, so
    no riser draws its current along more bus than that. This overstates the path, but it reads
    the same on both sides of a mirrored pair even though the ABBA row puts the two sides' devices
    in different places. The device's own metal and vias are left out.
    """
    emitter_levels = pair.emitter_levels
    paths = {}
    for name, side in pair.sides.items():
        parallel = side.array.parallel
        outermost = side.head_centre(len(side.lefts) - 1)
        pieces = [
            Piece("emitter straps", "Metal2", pair.units, pair.emitter_top - emitter_levels["B"], pair.emitter_strap),
            Piece("emitter straps at the bus", "Via2", pair.units * pair.emitter_vias.cuts),
            Piece("emitter bus", "Metal3", 1, abs(pair.axis - outermost), pair.emitter_bus),
            Piece("risers at the bus", "Via2", parallel * side.riser_vias.cuts),
            Piece("risers", "Metal2", parallel, emitter_levels["A"] + pair.emitter_bus - side.start_bottom, side.riser),
            Piece("start heads", "Via1", parallel * side.head_vias.cuts),
            Piece("end heads", "Via1", parallel * side.head_vias.cuts),
        ]
        if side.end_top > pair.midpoint_top:
            left, right = side.end_span
            pieces.append(Piece("drop to the midpoint bar", "Metal2", 1, side.end_top - pair.midpoint_top,
                                right - left))
        pieces.append(Piece("midpoint bar", "Metal2", 1, abs(pair.axis - outermost), pair.midpoint_bar))
        paths[name] = pieces
    return paths


def path_resistance(pair: Plan) -> dict[str, float]:
    """The emitter path's wiring resistance of each side in ohm."""
    return {name: sum(piece.ohm for piece in pieces) for name, pieces in emitter_path(pair).items()}


def check_path(pair: Plan) -> None:
    """At least LEAST_CUTS cuts on each via level, at most PATH_OHM a side, and equal sides for equal RE."""
    paths = emitter_path(pair)
    for name, pieces in paths.items():
        for piece in pieces:
            if piece.layer in resistance.CUT_OHM and piece.count < LEAST_CUTS:
                raise ValueError(f"emitter path {name}: the {piece.what} have {piece.count} {piece.layer} cuts, "
                                 f"fewer than {LEAST_CUTS}")
    ohms = {name: sum(piece.ohm for piece in pieces) for name, pieces in paths.items()}
    for name, ohm in ohms.items():
        if ohm > PATH_OHM + 1e-9:
            raise ValueError(f"emitter path {name}: {ohm:.3f} ohm of wiring, over {PATH_OHM:g} ohm")
    if pair.sides["p"].array == pair.sides["n"].array and abs(ohms["p"] - ohms["n"]) > 1e-9:
        raise ValueError(f"emitter path: {ohms['p']:.3f} ohm on p and {ohms['n']:.3f} ohm on n with equal RE")


# LAYOUT
def centroid_pattern(units: int) -> str:
    """ABBA blocks: both devices share one centroid along the row."""
    return "ABBA" * (units // 2)


def degenerated_pair(name: str, re_p: ResistorArray, re_n: ResistorArray, units: int = 4,
                     current_ma: float = CURRENT_MA, re_ma: float = RE_MA,
                     nets: dict[str, str] | None = None) -> Design:
    """Two npn13G2 devices with emitter degeneration and a closed substrate ring.

    Each device is `units` parallel single-emitter npn13G2 instances (Nx = 1) in one row, in ABBA
    order, so the p (A) and n (B) devices share one centroid. Collectors rise on Metal1 to Metal2
    buses above the row. Bases leave on Metal1 beside the emitter and reach Metal3 buses below the
    row. Each emitter falls from the device's own Metal2 pad to a Metal3 emitter bus below the base
    buses, and every strap of a pair runs to the outer bus, so both nets have equal lengths on
    every layer.

    re_p runs from e_p to the pair's midpoint and re_n from e_n to it, so the tails connect at e_p
    and e_n and no bias current flows in RE. The units of one side sit between the devices of its
    half of the row, each group of parallel units one row below the last, and the n side mirrors
    the p side about the row's centre. A Metal2 riser climbs from each start head to its emitter
    bus between two emitter straps, and the end heads of both sides meet on one Metal2 bar, the
    midpoint, which lies under the centre. Every start and end head carries two full rows of Via1.

    current_ma is one instance's collector current and re_ma the current in RE, in mA. plan()
    checks every piece against them and sums the emitter path. nets maps each terminal (c_p, c_n,
    b_p, b_n, e_p, e_n, sub) to the caller's net name. Every coordinate of the returned design is
    in database units of 1 nm.
    """
    nets = dict(nets or {terminal: terminal for terminal in TERMINALS})
    unknown = set(nets) - set(TERMINALS)
    if unknown or len(nets) != len(TERMINALS):
        raise ValueError(f"nets must name exactly {', '.join(TERMINALS)}; got {sorted(nets)}")
    pair = plan(units, re_p, re_n, current_ma, re_ma)

    design = Design(name=name, libname="gaunt")
    npn = devices.template("npn13G2")
    grid = tech.placement_grid()
    pitch, axis = pair.pitch, pair.axis
    collector_levels, base_levels, emitter_levels = pair.collector_levels, pair.base_levels, pair.emitter_levels
    collector_top = collector_levels["B"] + pair.collector_bus
    base_bottom = min(base_levels.values())
    emitter_bottom = emitter_levels["B"]
    emitter_reach = emitter_levels["A"] + pair.emitter_bus  # top edge of the bus farthest from RE
    straps = {"A": [], "B": []}

    # DEVICE ROW
    for index, side in enumerate(centroid_pattern(units)):
        inst = npn.generate(name=f"Q{side}{index}", params={"Nx": 1})
        design.place(inst, grid, [index * pitch // tech.PLACEMENT_PITCH, 0])
        x = index * pitch + pitch // 2
        collector, base, emitter = (inst.pins[key].xy for key in ("C", "B", "E"))
        pad_bottom, pad_top = int(emitter[0][1]), int(emitter[1][1])
        label(design, inst.name, x, (pad_bottom + pad_top) // 2)

        level = collector_levels[side]
        box(design, "Metal1", x - pair.collector_strap // 2, int(collector[0][1]), x + pair.collector_strap // 2,
            collector_top)
        via(design, "Via1", x, level + pair.collector_bus // 2, pair.collector_vias.columns, pair.collector_vias.rows)

        # The base leaves beside the emitter strap, so its via stack keeps clear of the strap's Metal2.
        away = -1 if x < axis else 1
        base_x = x + away * BASE_OFFSET
        outer = base_x + away * BASE_STRAP // 2
        box(design, "Metal1", x, int(base[0][1]), outer, int(base[1][1]))
        box(design, "Metal1", base_x - BASE_STRAP // 2, base_bottom, base_x + BASE_STRAP // 2, int(base[1][1]))
        via_stack(design, "Metal1", "Metal3", base_x, base_levels[side] + BASE_BUS // 2, 1, 2)

        box(design, "Metal2", x - pair.emitter_strap // 2, emitter_levels[side], x + pair.emitter_strap // 2, pad_top)
        straps[side].append(x)
        via(design, "Via2", x, emitter_levels[side] + pair.emitter_bus // 2, pair.emitter_vias.columns,
            pair.emitter_vias.rows)

    # DEGENERATION
    for name, bus in (("p", "A"), ("n", "B")):
        side = pair.sides[name]
        params = {"w": side.array.w, "l": side.array.l}
        template = devices.template(side.array.kind)
        for row, bottom in enumerate(side.rows):
            for unit, left in enumerate(side.lefts):
                inst = template.generate(name=f"R{name.upper()}{row}_{unit}", params=params)
                design.place(inst, grid, [left // tech.PLACEMENT_PITCH, bottom // tech.PLACEMENT_PITCH])
        last = len(side.rows) - 1
        for unit in range(len(side.lefts)):
            x = side.head_centre(unit)
            start = side.head("2", unit, 0)
            _head_vias(design, start, x, side.head_vias, outward=1)
            box(design, "Metal2", x - side.riser // 2, start[1], x + side.riser // 2,
                emitter_levels[bus] + pair.emitter_bus)
            via(design, "Via2", x, emitter_levels[bus] + pair.emitter_bus // 2, side.riser_vias.columns,
                side.riser_vias.rows)
            for row in range(last):
                upper, lower = side.head("1", unit, row), side.head("2", unit, row + 1)
                box(design, "Metal1", upper[0], lower[1], upper[2], upper[3])
            _head_vias(design, side.head("1", unit, last), x, side.head_vias, outward=-1)

    # LENGTH BALANCE
    # The n straps run on past the e_p bus and the p risers past the e_n bus, and the two do not cancel.
    # Pieces of Metal2 under the shorter net's own bus make up the rest, so both nets keep one length
    # on Metal2 and neither has metal under the other's bus that it does not need.
    # A piece is up to a bus high and lies beside straps and risers wider than Mn.e's width, so it keeps
    # the wide-line space from them.
    space = tech.rule("Mn.e")
    own_risers = {"A": pair.sides["p"], "B": pair.sides["n"]}
    for bus, length in metal2_shortfall(pair).items():
        if length <= 0:
            continue
        other = "B" if bus == "A" else "A"
        anchors = [(x - pair.emitter_strap // 2, x + pair.emitter_strap // 2) for x in straps[bus]]
        anchors += [(own_risers[bus].head_centre(unit) - own_risers[bus].riser // 2,
                     own_risers[bus].head_centre(unit) + own_risers[bus].riser // 2)
                    for unit in range(len(own_risers[bus].lefts))]
        if bus == "A":
            crossing = [(x - pair.emitter_strap // 2, x + pair.emitter_strap // 2) for x in straps[other]]
        else:
            crossing = [(own_risers[other].head_centre(unit) - own_risers[other].riser // 2,
                         own_risers[other].head_centre(unit) + own_risers[other].riser // 2)
                        for unit in range(len(own_risers[other].lefts))]
        y = emitter_levels[bus]
        for x0, x1 in balance_pieces(pair.span(pair.emitter_strap), anchors, crossing, length, space, axis):
            box(design, "Metal2", x0, y, x1, y + min(pair.emitter_bus, x1 - x0))

    # MIDPOINT
    top, bottom = pair.midpoint_top, pair.midpoint_bottom
    left = pair.sides["p"].end_span[0]
    right = pair.sides["n"].end_span[1]
    box(design, "Metal2", left, bottom, right, top)
    for side in pair.sides.values():
        if side.end_top > top:
            x0, x1 = side.end_span
            box(design, "Metal2", x0, bottom, x1, side.end_top)

    # BUSES AND PINS
    for levels, metal, width, strap, terminals in (
            (collector_levels, "Metal2", pair.collector_bus, pair.collector_strap, ("c_p", "c_n")),
            (base_levels, "Metal3", BASE_BUS, 2 * (BASE_OFFSET + BASE_STRAP // 2), ("b_p", "b_n")),
            (emitter_levels, "Metal3", pair.emitter_bus, pair.emitter_strap, ("e_p", "e_n"))):
        x0, x1 = pair.span(strap)
        for bus, terminal in zip(("A", "B"), terminals):
            y = levels[bus]
            box(design, metal, x0, y, x1, y + width)
            if terminal in ("e_p", "e_n"):
                tap = axis + (-EMITTER_TAP if terminal == "e_p" else EMITTER_TAP)
                pin(design, metal, nets[terminal], tap - width // 2, y, tap + width // 2, y + width)
            else:
                pin(design, metal, nets[terminal], x0, y, x0 + width, y + width)

    hole = (-RING_MARGIN, bottom - RING_MARGIN, pair.right + RING_MARGIN, collector_top + RING_MARGIN)
    substrate_ring(design, hole, nets["sub"])
    return design


def metal2_shortfall(pair: Plan) -> dict[str, int]:
    """How much Metal2 each emitter net lacks against the other, by bus (A for e_p, B for e_n), in database units.

    Each strap ends at its own bus and each riser at its own bus, so the n straps and the p risers
    are the longer ones by the distance between the two buses' lower and upper edges.
    """
    levels, width, top = pair.emitter_levels, pair.emitter_bus, pair.emitter_top
    straps = {bus: pair.units * (top - levels[bus]) for bus in levels}
    risers = {bus: sum(len(side.lefts) * (levels[bus] + width - side.start_bottom)
                       for name, side in pair.sides.items() if {"p": "A", "n": "B"}[name] == bus) for bus in levels}
    totals = {bus: straps[bus] + risers[bus] for bus in levels}
    return {bus: max(totals.values()) - totals[bus] for bus in levels}


def _head_vias(design, head: tuple[int, int, int, int], x: int, vias: Vias, outward: int) -> None:
    """Rows of Via1 on a resistor head, the first row on the head and the others beyond it.

    The head's Metal1 is drawn out to the last row, so the head and the via pads make one rectangle.
    """
    rules = tech.via_rules("Via1")
    pitch = rules["size"] + rules["space"]
    centre = snap((head[1] + head[3]) // 2 + outward * (vias.rows - 1) * pitch // 2, 2 * tech.RESOLUTION)
    pad = next(shape for layer, shape in tech.via_shapes(f"Via1_{vias.columns}x{vias.rows}") if layer == "Metal1")
    if outward > 0:
        box(design, "Metal1", head[0], head[1], head[2], max(head[3], centre + pad[3]))
    else:
        box(design, "Metal1", head[0], min(head[1], centre + pad[1]), head[2], head[3])
    via(design, "Via1", x, centre, vias.columns, vias.rows)
