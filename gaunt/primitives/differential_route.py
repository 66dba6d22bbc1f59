"""The symmetric differential route: the two tracks of a net pair, crossed where the caller asks."""

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from gaunt import devices, tech
from gaunt.primitives.common import ResistorArray, box, parse_nets, parse_resistor, via, via_count, via_stack
from gaunt.primitives.substrate_ring import RING_WIDTH, substrate_ring

TERMINALS = ("p", "n", "sub")
TRACK_METALS = ("Metal1", "Metal2", "Metal3", "Metal4")  # the bridge takes the metal above

# A crossing at c uses the route from c - BEFORE to c + AFTER pitches, one pitch of straight track
# at each side included.
BEFORE = 2
AFTER = 6
MAX_CUTS = 3  # cuts a side; larger arrays need the wider cut space Vn.b1
RING_MARGIN = 1000
RESISTOR_GAP = 1000  # from a route end or track to its end resistor

# PARAMETER FILE
KEYS = {"metal", "width", "spacing", "length", "crossings", "end_resistor", "nets"}
REQUIRED = {"width", "spacing", "length", "end_resistor"}
BENCH = {"template": "route_cap.sp.j2", "title": "capacitance", "levels": {"frequency_ghz": 1, "bias_v": 0.1}}


def _nanometres(key: str, value) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{key} = {value!r}; it must be a length in um")
    nanometres = round(value / tech.DBU)
    if abs(nanometres * tech.DBU - value) > 1e-9 or nanometres % (2 * tech.RESOLUTION):
        raise ValueError(f"{key} = {value} um is not a multiple of {2 * tech.RESOLUTION * tech.DBU:.2f} um")
    return nanometres


def parse(data: dict) -> dict:
    data["metal"] = data.get("metal", "Metal3")
    for key in ("width", "spacing", "length"):
        data[key] = _nanometres(key, data[key])
    crossings = data.get("crossings", [])
    if not isinstance(crossings, list):
        raise ValueError("crossings must be a list of positions in um")
    data["crossings"] = [_nanometres("crossing", position) for position in crossings]
    check(data["metal"], data["width"], data["spacing"], data["length"], data["crossings"])
    data["end_resistor"] = parse_resistor("end_resistor", data["end_resistor"])
    if (data["end_resistor"].series, data["end_resistor"].parallel) != (1, 1):
        raise ValueError("end_resistor: each end takes one unit (series 1, parallel 1)")
    data["nets"] = parse_nets(data.get("nets"), TERMINALS)
    return data


def layout(data: dict) -> Design:
    """The route in a substrate ring, with a resistor unit from each net to the ring at each end.

    Signoff's LVS refuses a schematic with no device, and the ring gives the route's capacitance a
    port (sub).
    """
    design = Design(name=data["cell"], libname="gaunt")
    width, length, nets = data["width"], data["length"], data["nets"]
    differential_route(design, (0, 0), length, width, data["spacing"], metal=data["metal"],
                       crossings=data["crossings"], nets=nets)
    _resistors_and_ring(design, data["end_resistor"], data["metal"], width, width + data["spacing"], length,
                        nets["sub"])
    return design


def _resistors_and_ring(design, resistor: ResistorArray, metal: str, width: int, pitch: int, length: int,
                        sub: str) -> None:
    """One unit above the upper track and one below the lower track beyond each end of the route,
    and the ring around the whole cell.

    The near contact is tied to its track by a stub on the track metal, and the far contact is
    strapped on Metal1 into the ring.
    """
    template = devices.template(resistor.kind)
    params = {"w": resistor.w, "l": resistor.l}
    unit_width, unit_height = (int(value) for value in template.size(params))
    upper_bottom = pitch + width // 2 + RESISTOR_GAP
    lower_bottom = -width // 2 - RESISTOR_GAP - unit_height
    left = -RESISTOR_GAP - unit_width
    hole = (left - RING_MARGIN, lower_bottom - RING_MARGIN, length + RESISTOR_GAP + unit_width + RING_MARGIN,
            upper_bottom + unit_height + RING_MARGIN)
    substrate_ring(design, hole, sub)

    grid = tech.placement_grid()
    half = width // 2
    sides = {"upper": (pitch, upper_bottom, "1", "2", hole[3] + RING_WIDTH // 2),
             "lower": (0, lower_bottom, "2", "1", hole[1] - RING_WIDTH // 2)}
    for end, (edge, unit_left) in enumerate(((0, left), (length, length + RESISTOR_GAP))):
        x = unit_left + unit_width // 2
        for side, (track, bottom, near, far, ring_middle) in sides.items():
            unit = template.generate(name=f"R{end}_{side}", params=params)
            design.place(unit, grid, [unit_left // tech.PLACEMENT_PITCH, bottom // tech.PLACEMENT_PITCH])
            near_box = [int(value) for value in unit.pins[near].xy.flatten()]
            far_box = [int(value) for value in unit.pins[far].xy.flatten()]
            y = (near_box[1] + near_box[3]) // 2
            # The stub abuts the route's flush end and owns its corner, as the route's own wires do.
            outward = -1 if edge == 0 else 1
            box(design, metal, edge, track - half, x + outward * half, track + half)
            toward = 1 if y > track else -1
            box(design, metal, x - half, track + toward * half, x + half, y + toward * half)
            via_stack(design, "Metal1", metal, x, y, via_count(min(width, near_box[2] - near_box[0]), "Via1"), 1)
            box(design, "Metal1", far_box[0], min(ring_middle, far_box[1]), far_box[2], max(ring_middle, far_box[3]))


def schematic(data: dict) -> tuple[str, dict]:
    nets = data["nets"]
    return "differential_route.spice.j2", {"cell": data["cell"], "ports": [nets[t] for t in TERMINALS], "nets": nets,
                                           "resistor": data["end_resistor"]}


def bench(data: dict) -> tuple[str, dict]:
    return BENCH["template"], {"cell": data["cell"], **BENCH["levels"]}


# RULES
def bridge_metal(metal: str) -> str:
    return tech.METALS[tech.METALS.index(metal) + 1]


def least_space(metal: str, width: int) -> tuple[str, int]:
    """The kit's spacing rule for long parallel wires of this width on this metal."""
    prefix = "M1" if metal == "Metal1" else "Mn"
    if width > tech.rule(f"{prefix}.f_w"):
        name = f"{prefix}.f"
    elif width > tech.rule(f"{prefix}.e_w"):
        name = f"{prefix}.e"
    else:
        name = f"{prefix}.b"
    return name, tech.rule(name)


def cuts(metal: str, width: int) -> int:
    return min(MAX_CUTS, via_count(width, f"Via{tech.METALS.index(metal) + 1}"))


def check(metal: str, width: int, spacing: int, length: int, crossings) -> None:
    """Raises ValueError for a route that cannot be drawn as asked. Lengths in database units."""
    if metal not in TRACK_METALS:
        raise ValueError(f"metal {metal!r} is not one of {', '.join(TRACK_METALS)}")
    step = 2 * tech.RESOLUTION
    for name, value in (("width", width), ("spacing", spacing), ("length", length),
                        *(("crossing", position) for position in crossings)):
        if int(value) != value or value % step:
            raise ValueError(f"{name} {value * tech.DBU} um is not a multiple of {step * tech.DBU:.2f} um")
    bridge = bridge_metal(metal)
    if width <= 0:
        raise ValueError(f"width {width * tech.DBU:.3f} um must be positive")
    for layer in (metal, bridge):
        least = tech.metal_rules(layer)["width"]
        if width < least:
            raise ValueError(f"width {width * tech.DBU:.3f} um is under the {layer} minimum {least * tech.DBU:.3f} um")
        name, space = least_space(layer, width)
        if spacing < space:
            raise ValueError(f"spacing {spacing * tech.DBU:.3f} um is under the kit's rule {name} "
                             f"({space * tech.DBU:.3f} um) for {layer} of this width")
    rules = tech.via_rules(f"Via{tech.METALS.index(metal) + 1}")
    pad = rules["size"] + 2 * max(rules["below"][1], rules["above"][1])
    if width < pad:
        raise ValueError(f"width {width * tech.DBU:.3f} um cannot hold the bridge via ({pad * tech.DBU:.3f} um)")
    if length <= 0:
        raise ValueError(f"length {length * tech.DBU:.3f} um must be positive")
    pitch = width + spacing
    previous = None
    for position in sorted(crossings):
        if position - BEFORE * pitch < 0 or position + AFTER * pitch > length:
            raise ValueError(f"crossing at {position * tech.DBU:.3f} um is outside the route: it needs "
                             f"{BEFORE * pitch * tech.DBU:.3f} um before it and {AFTER * pitch * tech.DBU:.3f} um "
                             f"after it within 0 to {length * tech.DBU:.3f} um")
        if previous is not None and position - previous < (BEFORE + AFTER) * pitch:
            raise ValueError(f"crossings at {previous * tech.DBU:.3f} and {position * tech.DBU:.3f} um are closer "
                             f"than {(BEFORE + AFTER) * pitch * tech.DBU:.3f} um")
        previous = position


# DRAWING
def differential_route(design, start: tuple[int, int], length: int, width: int, spacing: int, metal: str = "Metal3",
                       crossings=(), nets: dict[str, str] | None = None, vertical: bool = False) -> dict:
    """Two tracks of equal width, one pitch (width + spacing) apart, from start to start + length.

    start is the start of the lower track's centre line (the left one's when vertical). p starts on
    the upper (right) track and n on the lower. Each crossing swaps the tracks at its position
    along the route: the net on the upper track steps down on the track metal, and the other
    bridges over it on the next metal up, with a via at each end. The net that steps down then
    takes a straight bridge of the same length on its own track, so both nets have the same length
    on each metal and the same vias. Outside the crossings the tracks are mirror images about the
    pair's axis. Wires are plain rectangles rather than laygo2 routes, because the bridge's middle
    runs on the axis, half a pitch off the tracks.

    nets maps p and n to the caller's net names, which label both ends of each track. Lengths are
    in database units and must be multiples of 10 nm. Returns each net's pin boxes at the start and
    at the end.
    """
    crossings = sorted(int(position) for position in crossings)
    check(metal, width, spacing, length, crossings)
    nets = dict(nets or {terminal: terminal for terminal in TERMINALS})
    if not {"p", "n"} <= set(nets) or nets["p"] == nets["n"]:
        raise ValueError(f"nets must name p and n apart; got {nets}")
    bridge = bridge_metal(metal)
    pitch = width + spacing
    x0, y0 = (int(value) for value in start)
    if x0 % (2 * tech.RESOLUTION) or y0 % (2 * tech.RESOLUTION):
        raise ValueError(f"route start {start} is off the {2 * tech.RESOLUTION} nm grid of the via centres")

    def place(along: int, across: int) -> tuple[int, int]:
        return (x0 + across, y0 + along) if vertical else (x0 + along, y0 + across)

    def path(layer: str, points: list[tuple[int, int]], flush_start: bool = False, flush_end: bool = False):
        """A Manhattan wire of the route's width through the points, as rectangles that do not overlap.

        Each corner square goes to the shorter of its two segments, so every rectangle is at least
        a width long and its long side is its length. A free end runs half a width past its point,
        or stops there when flush.
        """
        half = width // 2
        spans = [abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(points, points[1:])]
        last = len(spans) - 1
        for index, (a, b) in enumerate(zip(points, points[1:])):
            if index == 0:
                grow_a = 0 if flush_start else half
            else:
                grow_a = half if spans[index] < spans[index - 1] else -half
            if index == last:
                grow_b = 0 if flush_end else half
            else:
                grow_b = half if spans[index] <= spans[index + 1] else -half
            step = (int(np.sign(b[0] - a[0])), int(np.sign(b[1] - a[1])))
            first = (a[0] - step[0] * grow_a, a[1] - step[1] * grow_a)
            second = (b[0] + step[0] * grow_b, b[1] + step[1] * grow_b)
            side = (half * abs(step[1]), half * abs(step[0]))  # across the segment
            (ax, ay), (bx, by) = place(first[0] - side[0], first[1] - side[1]), place(second[0] + side[0],
                                                                                       second[1] + side[1])
            box(design, layer, ax, ay, bx, by)

    count = cuts(metal, width)
    via_name = f"Via{tech.METALS.index(metal) + 1}"

    def bridge_via(along: int, across: int):
        via(design, via_name, *place(along, across), count, count)

    upper, lower = pitch, 0
    middle = pitch // 2
    track = {"p": upper, "n": lower}
    piece = {"p": 0, "n": 0}  # where each net's current track piece starts
    for position in crossings:
        stepping = "p" if track["p"] == upper else "n"
        bridging = "n" if stepping == "p" else "p"

        # STEP DOWN AND STRAIGHT BRIDGE
        path(metal, [(piece[stepping], upper), (position, upper), (position, lower), (position + 2 * pitch, lower)],
             flush_start=piece[stepping] == 0)
        bridge_via(position + 2 * pitch, lower)
        path(bridge, [(position + 2 * pitch, lower), (position + 5 * pitch, lower)])
        bridge_via(position + 5 * pitch, lower)
        piece[stepping] = position + 5 * pitch
        track[stepping] = lower

        # BRIDGE OVER THE STEP
        path(metal, [(piece[bridging], lower), (position - pitch, lower)], flush_start=piece[bridging] == 0)
        bridge_via(position - pitch, lower)
        path(bridge, [(position - pitch, lower), (position - pitch, middle), (position + pitch, middle),
                      (position + pitch, upper)])
        bridge_via(position + pitch, upper)
        piece[bridging] = position + pitch
        track[bridging] = upper

    ends = {}
    for name in ("p", "n"):
        path(metal, [(piece[name], track[name]), (length, track[name])], flush_start=piece[name] == 0, flush_end=True)
        start_track = upper if name == "p" else lower
        boxes = []
        for along, across in ((0, start_track), (length - width, track[name])):
            (ax, ay), (bx, by) = place(along, across - width // 2), place(along + width, across + width // 2)
            boxes.append((min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)))
        for end, corners in zip(("start", "end"), boxes):
            design.append(Pin(xy=np.array([corners[:2], corners[2:]]), layer=[metal, "pin"], netname=nets[name],
                              name=f"{nets[name]}_{end}"))
        ends[name] = {"start": boxes[0], "end": boxes[1]}
    return ends
