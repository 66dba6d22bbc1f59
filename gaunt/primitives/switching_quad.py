"""The switching quad: two current-switch pairs with crossed collectors."""

from laygo2.object.database import Design

from gaunt import devices, tech
from gaunt.primitives.common import box, label, pin, via, via_count, wire
from gaunt.primitives.current_paths import (VIA_ROWS, Piece, array, bus_width, check_path, collector_landing,
                                            device_pieces)
from gaunt.primitives.load_array import parse_current
from gaunt.primitives.substrate_ring import group_ring

TERMINALS = ("e_p", "e_n", "b_p_out", "b_p_dummy", "b_n_out", "b_n_dummy", "out_p", "out_n", "dummy_p", "dummy_n",
             "sub")
BASES = ("b_p_out", "b_p_dummy", "b_n_out", "b_n_dummy")
NX_RANGE = (1, 10)

# Row order, left to right: (instance, base, collector, emitter). The p pair's collectors go to
# the n outputs and the n pair's to the p outputs. The dummies sit at the west end and the out
# devices at the east end, so the two branches never share a bus.
DEVICES = (("Qp_dummy", "b_p_dummy", "dummy_n", "e_p"),
           ("Qn_dummy", "b_n_dummy", "dummy_p", "e_n"),
           ("Qp_out", "b_p_out", "out_n", "e_p"),
           ("Qn_out", "b_n_out", "out_p", "e_n"))
OUT_LEVELS = ("out_p", "out_n")  # out buses, from the row upwards
EMITTER_LEVELS = ("e_p", "e_n")  # emitter buses, from the row downwards

# PARAMETER FILE
KEYS = {"nx", "current_ma", "nets", "checks"}  # checks is read by gaunt.checks
REQUIRED = {"current_ma", "nets"}
BENCH = {"template": "quad_steer.sp.j2", "title": "steering",
         "levels": {"tail_ma": 5, "step_ma": 1, "collector_v": -1.25, "clock_cm_v": -1.35, "clock_v": 0.13}}


def check_nx(nx) -> int:
    low, high = NX_RANGE
    if isinstance(nx, bool) or not isinstance(nx, int) or not low <= nx <= high:
        raise ValueError(f"nx = {nx!r}; it must be a whole number from {low} to {high}")
    return nx


def check_nets(nets) -> dict[str, str]:
    """The caller's net for every terminal. Base nets may repeat; every other net is distinct."""
    if not isinstance(nets, dict):
        raise ValueError(f"nets must map each of {', '.join(TERMINALS)} to a net")
    missing = [terminal for terminal in TERMINALS if terminal not in nets]
    unknown = sorted(str(terminal) for terminal in nets if terminal not in TERMINALS)
    problems = []
    if missing:
        problems.append(f"{', '.join(missing)} missing")
    if unknown:
        problems.append(f"{', '.join(unknown)} unknown")
    if problems:
        raise ValueError(f"nets must name exactly {', '.join(TERMINALS)} ({'; '.join(problems)})")
    for terminal in TERMINALS:
        name = nets[terminal]
        if not isinstance(name, str) or not name.isidentifier():
            raise ValueError(f"net name {name!r} of {terminal} is not a plain name")
    owner = {}
    for terminal in TERMINALS:
        if terminal in BASES:
            continue
        name = nets[terminal]
        if name in owner:
            raise ValueError(f"{owner[name]} and {terminal} both name net {name}; collector, emitter and "
                             "substrate nets must be distinct")
        owner[name] = terminal
    for terminal in BASES:
        if nets[terminal] in owner:
            raise ValueError(f"base net {nets[terminal]} of {terminal} is also the net of {owner[nets[terminal]]}")
    return {terminal: nets[terminal] for terminal in TERMINALS}


def ports(nets: dict[str, str]) -> list[str]:
    """The cell's ports: each net once, in terminal order. Shared base nets are one port."""
    found = []
    for terminal in TERMINALS:
        if nets[terminal] not in found:
            found.append(nets[terminal])
    return found


def base_nets(nets: dict[str, str]) -> list[str]:
    return [name for name in ports(nets) if name in {nets[terminal] for terminal in BASES}]


def parse(data: dict) -> dict:
    data["nx"] = check_nx(data.get("nx", 4))
    data["current_ma"] = parse_current(data["current_ma"])
    data["nets"] = check_nets(data["nets"])
    sizing(data["nx"], data["current_ma"])
    return data


def layout(data: dict) -> Design:
    return switching_quad(data["cell"], data["nets"], data["current_ma"], nx=data["nx"])


def schematic(data: dict) -> tuple[str, dict]:
    nets = data["nets"]
    by_name = {device[0]: device for device in DEVICES}
    rows = []
    for name in ("Qp_out", "Qp_dummy", "Qn_out", "Qn_dummy"):
        _, base, collector, emitter = by_name[name]
        rows.append({"name": name, "collector": nets[collector], "base": nets[base], "emitter": nets[emitter]})
    return "switching_quad.spice.j2", {"cell": data["cell"], "ports": ports(nets), "devices": rows,
                                      "sub": nets["sub"], "nx": data["nx"]}


def bench(data: dict) -> tuple[str, dict]:
    """The steering testbench. The clock selects the p pair's out device, as in the core."""
    nets = data["nets"]
    levels = BENCH["levels"]
    high, low = nets["b_p_out"], nets["b_p_dummy"]
    if high == low:
        raise ValueError("the steering testbench needs different base nets on the p pair's two devices")
    stray = [name for name in base_nets(nets) if name not in (high, low)]
    if stray:
        raise ValueError(f"the steering testbench drives two clock nets ({high}, {low}); base net "
                         f"{', '.join(stray)} is neither")
    clock = {high: round(levels["clock_cm_v"] + levels["clock_v"], 6),
             low: round(levels["clock_cm_v"] - levels["clock_v"], 6)}
    tail, step = levels["tail_ma"], levels["step_ma"]
    amperes = {"tail": tail, "step": step, "tail_low": tail - step / 2, "tail_high": tail + step / 2}
    return BENCH["template"], {"cell": data["cell"], "ports": ports(nets), "nets": nets, "clock": clock,
                               "collector_v": levels["collector_v"],
                               **{key: f"{value:g}e-3" for key, value in amperes.items()}}


# Wire widths and gaps, database units
BASE_STRAP = 1000
BASE_BUS = 600
COLLECTOR_BUS = 3000  # least; sizing widens it for the current
EMITTER_BUS = 3000  # least; sizing widens it for the current
SHIELD = 1000  # vee between the two out buses and between the two emitter buses
SHIELD_GAP = 600
ROW_GAP = 600
BUS_GAP = 400
EMITTER_GAP = 1200
PIN = 1000
GRID_PITCH = 5


def sizing(nx: int, current_ma: float) -> dict:
    """Sizes one device's collector and emitter paths for current_ma and checks every piece of them.

    current_ma is the largest continuous current of one collector or emitter. Every piece carries
    all of it, the buses included, because one device of a pair can take its whole tail. Raises
    ValueError naming the first piece that cannot carry it.
    """
    check_nx(nx)
    current_ma = parse_current(current_ma)
    pieces = device_pieces(nx, current_ma, "a switch")
    landing = collector_landing(nx, current_ma, "a switch")
    e_x0, e_y0, e_x1, e_y1 = devices.measure("npn13G2", devices.npn13g2_params(nx))["pins"]["E"][1]
    c_width, e_width = landing.x1 - landing.x0, e_x1 - e_x0

    collector_bus = bus_width("Metal4", current_ma, COLLECTOR_BUS)
    emitter_bus = bus_width("Metal4", current_ma, EMITTER_BUS)
    vias = {"collector_bus": array(c_width, "Via2", collector_bus),
            "collector_step": array(c_width, "Via3", collector_bus),
            "emitter_pad": array(e_width, "Via2", e_y1 - e_y0),
            "emitter_bus": array(e_width, "Via3", emitter_bus)}
    cuts = {key: columns * rows for key, (columns, rows) in vias.items()}
    pieces += [*landing.pieces,
               Piece("an out device's collector bus via", "Via2", cuts["collector_bus"], current_ma),
               Piece("an out device's collector bus via", "Via3", cuts["collector_step"], current_ma),
               Piece("an out bus", "Metal4", collector_bus, current_ma),
               Piece("a switch's emitter pad via", "Via2", cuts["emitter_pad"], current_ma),
               Piece("a switch's emitter strap", "Metal3", e_width, current_ma),
               Piece("a switch's emitter bus via", "Via3", cuts["emitter_bus"], current_ma),
               Piece("an emitter bus", "Metal4", emitter_bus, current_ma)]
    check_path(pieces)
    return {"landing": landing, "collector_bus": collector_bus, "emitter_bus": emitter_bus, "vias": vias,
            "pieces": pieces}


def switching_quad(name: str, nets: dict[str, str], current_ma: float, nx: int = 4) -> Design:
    """Two npn13G2 current-switch pairs with crossed collectors in one row and a closed substrate ring.

    The p pair (emitters on e_p) sends its out device's collector to out_n and its dummy's to
    dummy_n, and the n pair (e_n) sends its to out_p and dummy_p. Each device is one npn13G2 of
    nx emitters (1 to 10, each 0.07 um x 0.9 um). The row is p dummy, n dummy, p out, n out.

    nets maps every terminal (e_p, e_n, b_p_out, b_p_dummy, b_n_out, b_n_dummy, out_p, out_n,
    dummy_p, dummy_n, sub) to the caller's net. Base terminals that share a net share one base
    bus and one pin, so a pair can be given its clock either way round. Collector, emitter and
    substrate nets must be distinct. current_ma is the largest continuous current of one
    collector or emitter in mA, and sizing checks every piece of the paths against it.

    Each collector leaves Metal1 on its own bar, through rows of Via1 cuts, and rises on a Metal2
    strap to the top of the cell. The dummies' straps end there in their pins, so a caller can
    take them straight up. The out devices' straps step up to two Metal4 buses that leave by the
    east side, with a vee shield between them. Bases come out on Metal1 straps to Metal2 buses
    below the row, and emitters on Metal3 straps to Metal4 buses below the bases: e_p from the
    first to the third device and e_n from the second to the fourth, with a vee shield between
    them. The e_p pin sits at the foot of the first device's strap and the e_n pin at the foot of
    the fourth's. Every strap of a kind runs the same length and each pair of nets has equal
    lengths and via counts on every layer. Strap centres of an even nx fall on 5 nm, so the
    routing grids here have a 5 nm pitch. The ring is a quad group's ring from group_ring, whose
    Activ, pSD and Metal1 are rectangles on no grid, because laygo2 has no ring. Every coordinate
    of the returned design is in database units of 1 nm.
    """
    check_nx(nx)
    nets = check_nets(nets)
    bases = base_nets(nets)
    size = sizing(nx, current_ma)
    landing = size["landing"]
    collector_bus, emitter_bus = size["collector_bus"], size["emitter_bus"]

    design = Design(name=name, libname="gaunt")
    npn = devices.template("npn13G2")
    params = {"Nx": nx}
    pitch, row_top = (int(value) for value in npn.size(params))
    grid = tech.placement_grid()

    # DEVICE ROW
    row = []
    for index, (instance, base, collector, emitter) in enumerate(DEVICES):
        inst = npn.generate(name=instance, params=params)
        design.place(inst, grid, [index * pitch // tech.PLACEMENT_PITCH, 0])
        row.append((inst, base, collector, emitter))
    row_right = len(DEVICES) * pitch

    # LEVELS (lower edges)
    out_level = {OUT_LEVELS[0]: row_top + ROW_GAP}
    out_shield = out_level[OUT_LEVELS[0]] + collector_bus + SHIELD_GAP
    out_level[OUT_LEVELS[1]] = out_shield + SHIELD + SHIELD_GAP
    c_top = out_level[OUT_LEVELS[1]] + collector_bus
    b_bus = {net: -ROW_GAP - (k + 1) * BASE_BUS - k * BUS_GAP for k, net in enumerate(bases)}
    b_bottom = min(b_bus.values())
    e_level = {EMITTER_LEVELS[0]: b_bottom - EMITTER_GAP - emitter_bus}
    e_shield = e_level[EMITTER_LEVELS[0]] - SHIELD_GAP - SHIELD
    e_level[EMITTER_LEVELS[1]] = e_shield - SHIELD_GAP - emitter_bus
    e_bottom = e_level[EMITTER_LEVELS[1]]

    sample = row[0][0]
    c_width = landing.x1 - landing.x0
    e_width = int(sample.pins["E"].xy[1][0]) - int(sample.pins["E"].xy[0][0])
    collector_grid = tech.routing_grid("Metal2", "Metal4", c_width, collector_bus, "Via3", pitch=GRID_PITCH)
    base_grid = tech.routing_grid("Metal1", "Metal2", BASE_STRAP, BASE_BUS, "Via1", pitch=GRID_PITCH)
    emitter_grid = tech.routing_grid("Metal3", "Metal4", e_width, emitter_bus, "Via3", pitch=GRID_PITCH)

    # STRAPS
    centres, feet = {}, {"e_p": [], "e_n": []}
    for inst, base, collector, emitter in row:
        c_pin, b_pin, e_pin = (inst.pins[key].xy for key in ("C", "B", "E"))
        x = (int(c_pin[0][0]) + int(c_pin[1][0])) // 2
        centres[collector] = x
        feet[emitter].append(x)

        box(design, "Metal1", int(c_pin[0][0]), int(c_pin[0][1]), int(c_pin[1][0]), landing.metal1_top)
        via(design, "Via1", x, landing.y, landing.columns, landing.rows)
        wire(design, collector_grid, (x, landing.metal2_bottom), (x, c_top))
        if collector in OUT_LEVELS:
            y = out_level[collector] + collector_bus // 2
            via(design, "Via2", x, y, *size["vias"]["collector_bus"])
            via(design, "Via3", x, y, *size["vias"]["collector_step"])
            box(design, "Metal3", x - c_width // 2, out_level[collector], x + c_width // 2,
                out_level[collector] + collector_bus)

        wire(design, base_grid, (x, b_bottom), (x, int(b_pin[1][1])))
        via(design, "Via1", x, b_bus[nets[base]] + BASE_BUS // 2, via_count(BASE_STRAP, "Via1"),
            min(VIA_ROWS, via_count(BASE_BUS, "Via1")))

        pad_bottom, pad_top = int(e_pin[0][1]), int(e_pin[1][1])
        wire(design, emitter_grid, (x, e_bottom), (x, pad_top))
        via(design, "Via2", x, (pad_bottom + pad_top) // 2, *size["vias"]["emitter_pad"])
        via(design, "Via3", x, e_level[emitter] + emitter_bus // 2, *size["vias"]["emitter_bus"])
        label(design, inst.name, x, (pad_bottom + pad_top) // 2)

    # BUSES
    out_west = centres["out_n"] - c_width // 2
    for terminal in OUT_LEVELS:
        y = out_level[terminal] + collector_bus // 2
        wire(design, collector_grid, (out_west, y), (row_right, y))
    for terminal in EMITTER_LEVELS:
        y = e_level[terminal] + emitter_bus // 2
        wire(design, emitter_grid, (min(feet[terminal]) - e_width // 2, y), (max(feet[terminal]) + e_width // 2, y))
    for net in bases:
        y = b_bus[net] + BASE_BUS // 2
        wire(design, base_grid, (0, y), (row_right, y))

    # PINS
    # Ports in order, each net once; the substrate is the last, on the ring.
    for net in ports(nets)[:-1]:
        terminal = next(t for t in TERMINALS if nets[t] == net)
        if terminal in OUT_LEVELS:
            y = out_level[terminal]
            pin(design, "Metal4", net, row_right - collector_bus, y, row_right, y + collector_bus)
        elif terminal in ("dummy_p", "dummy_n"):
            x = centres[terminal]
            pin(design, "Metal2", net, x - c_width // 2, c_top - PIN, x + c_width // 2, c_top)
        elif terminal in EMITTER_LEVELS:
            x = min(feet[terminal]) if terminal == "e_p" else max(feet[terminal])
            pin(design, "Metal3", net, x - e_width // 2, e_bottom, x + e_width // 2, e_bottom + PIN)
        else:
            y = b_bus[net]
            pin(design, "Metal2", net, 0, y, BASE_BUS, y + BASE_BUS)

    # SUBSTRATE RING AND SHIELDS
    # Each shield is tied to the ring through a one-cut stack at every end that reaches the ring.
    ring = group_ring(design, (0, e_bottom, row_right, c_top), nets["sub"], "quad")
    west_rail = (ring.outer[0] + ring.hole[0]) // 2
    east_rail = (ring.outer[2] + ring.hole[2]) // 2
    for x0, x1, y, ties in ((out_west, east_rail, out_shield, (east_rail,)),
                            (west_rail, east_rail, e_shield, (west_rail, east_rail))):
        box(design, "Metal4", x0 - SHIELD // 2 * (x0 in ties), y, x1 + SHIELD // 2, y + SHIELD)
        for x in ties:
            for level, metal in enumerate(("Metal2", "Metal3"), 1):
                via(design, f"Via{level}", x, y + SHIELD // 2)
                box(design, metal, x - SHIELD // 2, y, x + SHIELD // 2, y + SHIELD)
            via(design, "Via3", x, y + SHIELD // 2)
    return design
