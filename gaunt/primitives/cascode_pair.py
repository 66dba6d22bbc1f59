"""The cascode pair: two npn13G2 devices whose bases share one strap."""

from laygo2.object.database import Design

from gaunt import devices, tech
from gaunt.primitives.common import box, label, parse_nets, parse_whole, pin, via
from gaunt.primitives.current_paths import Piece, check_path, collector_landing, device_pieces
from gaunt.primitives.load_array import parse_current
from gaunt.primitives.substrate_ring import group_ring

TERMINALS = ("c_p", "c_n", "b", "e_p", "e_n", "sub")

# PARAMETER FILE
KEYS = {"nx", "current_ma", "nets"}
REQUIRED = {"current_ma"}
BENCH = {"template": "cascode_alpha.sp.j2", "title": "current gain",
         "levels": {"emitter_ma": 5, "step_ma": 1, "base_v": -0.36, "collector_v": -0.22}}


def parse(data: dict) -> dict:
    data["nx"] = parse_whole("nx", data.get("nx", 4))
    devices.npn13g2_params(data["nx"])
    data["current_ma"] = parse_current(data["current_ma"])
    data["nets"] = parse_nets(data.get("nets"), TERMINALS)
    sizing(data["nx"], data["current_ma"])
    return data


def layout(data: dict) -> Design:
    return cascode_pair(data["cell"], nx=data["nx"], current_ma=data["current_ma"], nets=data["nets"])


def schematic(data: dict) -> tuple[str, dict]:
    nets = data["nets"]
    return "cascode_pair.spice.j2", {"cell": data["cell"], "ports": [nets[t] for t in TERMINALS], "nets": nets,
                                    "nx": data["nx"]}


def bench(data: dict) -> tuple[str, dict]:
    return BENCH["template"], {"cell": data["cell"], **BENCH["levels"]}


# Wire widths and gaps, database units
BASE_STRAP = 600
BASE_BUS = 600
BASE_PIN = 1000
PAD_LEAST = 1000
GAP = 600


def sizing(nx: int, current_ma: float) -> dict:
    """Sizes one device's collector landing for current_ma and checks every piece of its paths.

    current_ma is the largest continuous current of one collector or emitter. The collector strap
    is as wide as the C pin on Metal2 and the emitter strap as wide as the E pin on Metal2, so both
    widths grow with Nx. Raises ValueError naming the first piece that cannot carry current_ma.
    """
    params = devices.npn13g2_params(nx)
    current_ma = parse_current(current_ma)
    pieces = device_pieces(nx, current_ma, "a cascode")
    landing = collector_landing(nx, current_ma, "a cascode")
    e_x0, _, e_x1, _ = devices.measure("npn13G2", params)["pins"]["E"][1]
    pieces += [*landing.pieces, Piece("a cascode's emitter strap", "Metal2", e_x1 - e_x0, current_ma)]
    check_path(pieces)
    return {"landing": landing, "pieces": pieces}


def cascode_pair(name: str, current_ma: float, nx: int = 4, nets: dict[str, str] | None = None) -> Design:
    """Two npn13G2 devices of Nx emitters side by side, with one base strap and a closed substrate ring.

    The pair is mirror-symmetric about the line where the two devices abut. Each collector leaves
    Metal1 on its own bar, through rows of Via1 cuts, and rises on Metal2 as wide as its C pin to a
    pad above the row. Each emitter falls on Metal2 as wide as its E pin to a pad below the row,
    and both bases fall on Metal1 to one bus between the row and the emitter pads. The emitter
    straps cross the base bus on Metal2, so the two sides have equal lengths and via counts on
    every layer. current_ma is the largest continuous current of one collector or emitter in mA,
    and sizing checks every piece of the paths against it. The ring's Activ, pSD and Metal1 are
    drawn as rectangles on no grid, because laygo2 has no ring, and its hole keeps a pair's
    clearance.

    nets maps each terminal (c_p, c_n, b, e_p, e_n, sub) to the caller's net name. Every coordinate
    of the returned design is in database units of 1 nm.
    """
    parse_whole("nx", nx)
    params = devices.npn13g2_params(nx)
    nets = parse_nets(nets, TERMINALS)
    landing = sizing(nx, current_ma)["landing"]

    design = Design(name=name, libname="gaunt")
    npn = devices.template("npn13G2")
    width, height = (int(value) for value in npn.size(params))
    grid = tech.placement_grid()

    collector_bottom = height + GAP
    collector_top = collector_bottom + PAD_LEAST
    base_bottom = -GAP - BASE_BUS
    emitter_bottom = base_bottom - GAP - PAD_LEAST

    # DEVICES AND STRAPS
    for index, side in enumerate(("p", "n")):
        inst = npn.generate(name=f"Q{side}", params=params)
        design.place(inst, grid, [index * width // tech.PLACEMENT_PITCH, 0])
        collector, base, emitter = (inst.pins[key].xy for key in ("C", "B", "E"))
        centre = index * width + width // 2
        label(design, inst.name, centre, (int(emitter[0][1]) + int(emitter[1][1])) // 2)

        cx0, cx1 = int(collector[0][0]), int(collector[1][0])
        box(design, "Metal1", cx0, int(collector[0][1]), cx1, landing.metal1_top)
        via(design, "Via1", centre, landing.y, landing.columns, landing.rows)
        box(design, "Metal2", cx0, landing.metal2_bottom, cx1, collector_top)
        pin(design, "Metal2", nets[f"c_{side}"], cx0, collector_bottom, cx1, collector_top)

        box(design, "Metal1", centre - BASE_STRAP // 2, base_bottom, centre + BASE_STRAP // 2, int(base[1][1]))

        ex0, ex1 = int(emitter[0][0]), int(emitter[1][0])
        box(design, "Metal2", ex0, emitter_bottom, ex1, int(emitter[1][1]))
        pin(design, "Metal2", nets[f"e_{side}"], ex0, emitter_bottom, ex1, emitter_bottom + PAD_LEAST)

    # BASE BUS
    box(design, "Metal1", width // 2 - BASE_STRAP // 2, base_bottom, width + width // 2 + BASE_STRAP // 2,
        base_bottom + BASE_BUS)
    pin(design, "Metal1", nets["b"], width - BASE_PIN // 2, base_bottom, width + BASE_PIN // 2, base_bottom + BASE_BUS)

    group_ring(design, (0, emitter_bottom, 2 * width, collector_top), nets["sub"], "pair")
    return design
