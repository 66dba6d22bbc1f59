"""The emitter-degenerated differential pair."""

from laygo2.object.database import Design

from gaunt import devices, tech
from gaunt.primitives.common import (ResistorArray, box, label, parse_nets, parse_resistor, parse_whole, pin, via,
                                     via_count, via_stack, wire)
from gaunt.primitives.substrate_ring import substrate_ring

TERMINALS = ("c_p", "c_n", "b_p", "b_n", "e_p", "e_n", "sub")
INNER_NETS = ("mid",)  # the RE midpoint; series joints are re_p_N and re_n_N

# PARAMETER FILE
KEYS = {"units", "re_p", "re_n", "nets"}
REQUIRED = {"re_p", "re_n"}
BENCH = {"template": "pair_gm.sp.j2", "title": "transconductance",
         "levels": {"tail_ma": 5, "collector_v": -1.5, "base_v": -2.0, "step_v": 0.01}}


def parse(data: dict) -> dict:
    data["units"] = parse_whole("units", data.get("units", 4), least=4, even=True)
    data["re_p"] = parse_resistor("re_p", data["re_p"])
    data["re_n"] = parse_resistor("re_n", data["re_n"])
    data["nets"] = parse_nets(data.get("nets"), TERMINALS, INNER_NETS, ("re_p_", "re_n_"))
    return data


def layout(data: dict) -> Design:
    return degenerated_pair(data["cell"], data["re_p"], data["re_n"], units=data["units"], nets=data["nets"])


def schematic(data: dict) -> tuple[str, dict]:
    nets = data["nets"]
    return "degenerated_pair.spice.j2", {"cell": data["cell"], "ports": [nets[t] for t in TERMINALS], "nets": nets,
                                        "units": data["units"], "resistors": {"p": data["re_p"], "n": data["re_n"]}}


def bench(data: dict) -> tuple[str, dict]:
    return BENCH["template"], {"cell": data["cell"], **BENCH["levels"]}

# Wire widths and gaps, database units
COLLECTOR_STRAP = 1200
BASE_STRAP = 600
EMITTER_STRAP = 1200
COLLECTOR_BUS = 2000
BASE_BUS = 600
EMITTER_BUS = 2000
BUS_GAP = 400
RESISTOR_GAP = 600
RING_MARGIN = 1000


def centroid_pattern(units: int) -> str:
    """ABBA blocks: both devices share one centroid along the row."""
    return "ABBA" * (units // 2)


def degenerated_pair(name: str, re_p: ResistorArray, re_n: ResistorArray, units: int = 4,
                     nets: dict[str, str] | None = None) -> Design:
    """Two npn13G2 devices with emitter degeneration and a closed substrate ring.

    Each device is `units` parallel single-emitter npn13G2 instances (Nx = 1) in one row, in ABBA
    order. re_p runs from e_p to the pair's midpoint and re_n from e_n to it, so the tails connect
    at e_p and e_n and no bias current flows in RE. Collectors come out on Metal2 above the row,
    bases on Metal2 below it and emitters on Metal4 below the bases. The ring's Activ, pSD and
    Metal1 are drawn as rectangles on no grid, because laygo2 has no ring.

    re_p and re_n give the unit's width and length in um and the series and parallel counts. nets
    maps each terminal (c_p, c_n, b_p, b_n, e_p, e_n, sub) to the caller's net name. Every
    coordinate of the returned design is in database units of 1 nm.
    """
    if isinstance(units, bool) or not isinstance(units, int) or units < 4 or units % 2:
        raise ValueError(f"units = {units!r}: a device needs an even number of instances, at least 4")
    for side in (re_p, re_n):
        if not isinstance(side, ResistorArray):
            raise TypeError("re_p and re_n must be ResistorArray")
    nets = dict(nets or {terminal: terminal for terminal in TERMINALS})
    unknown = set(nets) - set(TERMINALS)
    if unknown or len(nets) != len(TERMINALS):
        raise ValueError(f"nets must name exactly {', '.join(TERMINALS)}; got {sorted(nets)}")

    design = Design(name=name, libname="gaunt")
    npn = devices.template("npn13G2")
    grid = tech.placement_grid()
    size = npn.size({"Nx": 1})
    pitch = int(size[0])

    # DEVICE ROW
    order = centroid_pattern(units)
    row = []
    for index, side in enumerate(order):
        inst = npn.generate(name=f"Q{side}{index}", params={"Nx": 1})
        design.place(inst, grid, [index * pitch // tech.PLACEMENT_PITCH, 0])
        row.append((side, inst))
    row_right = len(order) * pitch
    row_top = int(size[1])

    c_bus = {"A": row_top + 600, "B": row_top + 600 + COLLECTOR_BUS + BUS_GAP}
    b_bus = {"A": -600 - BASE_BUS, "B": -600 - 2 * BASE_BUS - BUS_GAP}
    e_top = b_bus["B"] - BUS_GAP - 800
    e_bus = {"A": e_top - EMITTER_BUS, "B": e_top - 2 * EMITTER_BUS - BUS_GAP}

    collector_grid = tech.routing_grid("Metal1", "Metal2", COLLECTOR_STRAP, COLLECTOR_BUS, "Via1")
    base_grid = tech.routing_grid("Metal1", "Metal2", BASE_STRAP, BASE_BUS, "Via1")
    emitter_grid = tech.routing_grid("Metal3", "Metal4", EMITTER_STRAP, EMITTER_BUS, "Via3")

    for side, inst in row:
        collector = inst.pins["C"].xy
        base = inst.pins["B"].xy
        emitter = inst.pins["E"].xy
        x = (int(collector[0][0]) + int(collector[1][0])) // 2

        # Every strap runs to the outer bus, so both nets of a pair have equal lengths on every layer.
        bus = c_bus[side]
        wire(design, collector_grid, (x, int(collector[0][1])), (x, c_bus["B"] + COLLECTOR_BUS))
        via(design, "Via1", x, bus + COLLECTOR_BUS // 2, via_count(COLLECTOR_STRAP, "Via1"),
            via_count(COLLECTOR_BUS, "Via1"))

        bus = b_bus[side]
        wire(design, base_grid, (x, b_bus["B"]), (x, int(base[1][1])))
        via(design, "Via1", x, bus + BASE_BUS // 2, via_count(BASE_STRAP, "Via1"), 1)

        bus = e_bus[side]
        pad_bottom, pad_top = int(emitter[0][1]), int(emitter[1][1])
        wire(design, emitter_grid, (x, e_bus["B"]), (x, pad_top))
        label(design, inst.name, x, (pad_bottom + pad_top) // 2)
        count = via_count(EMITTER_STRAP)
        via(design, "Via2", x, (pad_bottom + pad_top) // 2, count, via_count(pad_top - pad_bottom))
        via(design, "Via3", x, bus + EMITTER_BUS // 2, count, via_count(EMITTER_BUS, "Via3"))

    # DEGENERATION
    left = row_right + 2000
    centre_gap = 2000
    mid = _resistor_block(design, re_p, left, 0, mirrored=False, label="RP")
    right_start = mid["edge"] + centre_gap
    mid_n = _resistor_block(design, re_n, right_start, 0, mirrored=True, label="RN")
    # Midpoint: both far ends meet on Metal1 in the centre gap.
    jog_x0, jog_x1 = mid["edge"] + 600, right_start - 600
    box(design, "Metal1", mid["end"][0], mid["end"][1], jog_x1, mid["end"][3])
    box(design, "Metal1", jog_x0, mid_n["end"][1], mid_n["end"][2], mid_n["end"][3])
    low = min(mid["end"][1], mid_n["end"][1])
    high = max(mid["end"][3], mid_n["end"][3])
    box(design, "Metal1", jog_x0, low, jog_x1, high)

    for block, side in ((mid, "A"), (mid_n, "B")):
        x0, y0, x1, y1 = block["start"]
        x = (x0 + x1) // 2
        bus = e_bus[side]
        wire(design, emitter_grid, (x, e_bus["B"]), (x, y1))
        via_stack(design, "Metal1", "Metal3", x, (y0 + y1) // 2, via_count(EMITTER_STRAP), 1)
        via(design, "Via3", x, bus + EMITTER_BUS // 2, via_count(EMITTER_STRAP, "Via3"),
            via_count(EMITTER_BUS, "Via3"))
    right = mid_n["edge"]

    # BUSES AND PINS
    bus_left = 0
    for side, terminal in (("A", "c_p"), ("B", "c_n")):
        y = c_bus[side]
        wire(design, collector_grid, (bus_left, y + COLLECTOR_BUS // 2), (row_right, y + COLLECTOR_BUS // 2))
        pin(design, "Metal2", nets[terminal], bus_left, y, bus_left + COLLECTOR_BUS, y + COLLECTOR_BUS)
    for side, terminal in (("A", "b_p"), ("B", "b_n")):
        y = b_bus[side]
        wire(design, base_grid, (bus_left, y + BASE_BUS // 2), (row_right, y + BASE_BUS // 2))
        pin(design, "Metal2", nets[terminal], bus_left, y, bus_left + BASE_BUS, y + BASE_BUS)
    for side, terminal in (("A", "e_p"), ("B", "e_n")):
        y = e_bus[side]
        wire(design, emitter_grid, (bus_left, y + EMITTER_BUS // 2), (right, y + EMITTER_BUS // 2))
        pin(design, "Metal4", nets[terminal], bus_left, y, bus_left + EMITTER_BUS, y + EMITTER_BUS)

    top = c_bus["B"] + COLLECTOR_BUS + RING_MARGIN
    bottom = e_bus["B"] - RING_MARGIN
    substrate_ring(design, (bus_left - RING_MARGIN, bottom, right + RING_MARGIN, top), nets["sub"])
    return design


def _resistor_block(design, array: ResistorArray, x: int, y: int, mirrored: bool, label: str) -> dict:
    """Places a series-parallel array from x rightwards. Returns the Metal1 boxes of its two ends.

    Groups of parallel units are joined top to top, then bottom to bottom. The start is the first
    group's lower contact; the end is the last group's upper contact for an odd count of groups and
    its lower one for an even count. Mirrored, the first group is the rightmost.
    """
    template = devices.template(array.kind)
    params = {"w": array.w, "l": array.l}
    width, _ = (int(v) for v in template.size(params))
    pitch = width + RESISTOR_GAP
    count = array.series * array.parallel
    slots = list(range(count))
    if mirrored:
        slots.reverse()
    grid = tech.placement_grid()
    bars = []
    for group in range(array.series):
        lower, upper = None, None
        for unit in range(array.parallel):
            slot = slots[group * array.parallel + unit]
            inst = template.generate(name=f"R{label}{group}_{unit}", params=params)
            design.place(inst, grid, [(x + slot * pitch) // tech.PLACEMENT_PITCH, y // tech.PLACEMENT_PITCH])
            for key, name in (("1", "lower"), ("2", "upper")):
                xy = inst.pins[key].xy
                found = (int(xy[0][0]), int(xy[0][1]), int(xy[1][0]), int(xy[1][1]))
                if name == "lower":
                    lower = found if lower is None else _join(lower, found)
                else:
                    upper = found if upper is None else _join(upper, found)
        bars.append({"lower": lower, "upper": upper})
    for group in range(array.series - 1):
        key = "upper" if group % 2 == 0 else "lower"
        joined = _join(bars[group][key], bars[group + 1][key])
        bars[group][key] = bars[group + 1][key] = joined
    for group in bars:
        for bar in group.values():
            box(design, "Metal1", *bar)
    end_key = "upper" if array.series % 2 else "lower"
    return {"start": bars[0]["lower"], "end": bars[-1][end_key], "edge": x + count * pitch - RESISTOR_GAP}


def _join(a: tuple, b: tuple) -> tuple:
    return (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
