"""Collector and emitter paths of npn13G2 devices, sized for their current and checked piece by piece."""

import functools
import math
from dataclasses import dataclass

import klayout.db as db

from gaunt import devices, tech
from gaunt.primitives.common import via_count
from gaunt.tech import current

# Via arrays keep to 3 rows, because the kit's maximal deck asks for 0.29 um between cuts in
# arrays of more than 3 rows and more than 3 columns (V1.b1, Vn.b1).
VIA_ROWS = 3
BUS_STEP = 100  # buses sized for a current are rounded up to this, database units


@dataclass(frozen=True)
class Piece:
    """One wire or via array of a path, with the current it carries."""

    what: str
    layer: str
    size: int  # wire width in database units, or number of cuts
    current_ma: float


def check_path(pieces: list[Piece]) -> None:
    """Raises ValueError for the first piece that cannot carry its current."""
    for piece in pieces:
        if piece.layer in current.CUT_MA:
            current.check_cuts(piece.what, piece.layer, piece.size, piece.current_ma)
        else:
            current.check_wire(piece.what, piece.layer, piece.size, piece.current_ma)


def array(span: int, cut: str, room: int) -> tuple[int, int]:
    """Columns and rows of the widest via array across a strap of width span over a crossing of height room."""
    return via_count(span, cut), min(VIA_ROWS, via_count(room, cut))


def bus_width(metal: str, current_ma: float, least: int) -> int:
    """The width of a bus that carries current_ma, at least least, in database units."""
    needed = current_ma / current.METAL_MA_PER_UM[metal] / tech.DBU
    return max(least, math.ceil(needed / BUS_STEP - 1e-9) * BUS_STEP)


# DEVICE
@functools.cache
def emitter_cuts(nx: int) -> int:
    """The Via1 cuts that the npn13G2 PCell draws from its emitters up to the E pin's Metal2."""
    params = devices.template("npn13G2").pcell_params({"Nx": nx})
    devices.pcell_library()
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("npn13G2", devices.LIBRARY, params)
    index = layout.find_layer(*tech.layer("Via1"))
    if index is None:
        raise devices.DeviceError("PCell npn13G2 draws no Via1")
    # The PCell draws every cut twice, so the cuts are counted after merging.
    return db.Region(cell.begin_shapes_rec(index)).merged().count()


def device_pieces(nx: int, current_ma: float, what: str) -> list[Piece]:
    """Checks the device's emitters against ICMAX and gives the PCell's own emitter vias as a piece."""
    current.check_emitters(f"{what} (npn13G2 Nx = {nx})", nx, current_ma)
    return [Piece(f"{what}'s emitter stack in the PCell", "Via1", emitter_cuts(nx), current_ma)]


# COLLECTOR LANDING
@dataclass(frozen=True)
class Landing:
    """Via1 rows on an npn13G2's collector bar, where the collector leaves Metal1 for a Metal2 strap.

    Lengths are in database units in the device's own frame. x0 and x1 are the bar's ends, y the
    array's centre, metal1_top the top of the Metal1 pad over the bar and metal2_bottom the lower
    end of the Metal2 strap.
    """

    x0: int
    x1: int
    y: int
    columns: int
    rows: int
    metal1_top: int
    metal2_bottom: int
    pieces: tuple[Piece, ...]


def collector_landing(nx: int, current_ma: float, what: str) -> Landing:
    """Rows of Via1 cuts across the whole collector bar, as many as current_ma needs, the first on the bar.

    The rows above the first stand on a Metal1 pad drawn over the bar. The Metal1 between the bar
    and those rows carries their share of the current across the bar's width, so that share is a
    piece of the path too. The first row is lifted where needed, so that the strap's Metal2 keeps
    the wide-metal space (Mn.e, or Mn.f past 10 um) from the emitter's Metal2 of the device. A
    lifted row that leaves the bar puts the whole current on the pad.
    """
    pins = devices.measure("npn13G2", devices.npn13g2_params(nx))["pins"]
    x0, y0, x1, y1 = pins["C"][1]
    e_x0, _, e_x1, emitter_top = pins["E"][1]
    rules = tech.via_rules("Via1")
    end = max(rules["below"][1], rules["above"][1])
    pitch = rules["size"] + rules["space"]
    wide = max(x1 - x0, e_x1 - e_x0) > tech.rule("Mn.f_w") and min(x1 - x0, e_x1 - e_x0) > tech.rule("Mn.f_cr")
    space = tech.rule("Mn.f") if wide else tech.rule("Mn.e")

    columns = via_count(x1 - x0, "Via1")
    rows = min(VIA_ROWS, math.ceil(current.cuts_for("Via1", current_ma) / columns))
    first = max((y0 + y1) // 2, emitter_top + space + end + rules["size"] // 2)
    step = 2 * tech.RESOLUTION
    y = math.ceil((first + (rows - 1) * pitch / 2) / step) * step
    height = rows * rules["size"] + (rows - 1) * rules["space"]
    bottom = y - height // 2
    on_bar = y0 <= bottom and bottom + rules["size"] <= y1

    pieces = [Piece(f"{what}'s collector landing", "Via1", columns * rows, current_ma)]
    if on_bar and rows > 1:
        pieces.append(Piece(f"{what}'s collector landing above its first via row (the upper rows' share)", "Metal1",
                            x1 - x0, current_ma * (rows - 1) / rows))
    elif not on_bar:
        pieces.append(Piece(f"{what}'s collector landing between the bar and its vias", "Metal1", x1 - x0, current_ma))
    pieces.append(Piece(f"{what}'s collector strap", "Metal2", x1 - x0, current_ma))
    return Landing(x0=x0, x1=x1, y=y, columns=columns, rows=rows, metal1_top=bottom + height + end,
                   metal2_bottom=bottom - end, pieces=tuple(pieces))
