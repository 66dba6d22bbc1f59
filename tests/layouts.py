"""Small layouts for the density and path tests, drawn with klayout.db and the kit's PCells."""

from pathlib import Path

import klayout.db as db

from gaunt import devices, tech

CUT = 190
SPACE = 220


def new(name: str = "top") -> tuple[db.Layout, db.Cell]:
    devices.pcell_library()
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout, layout.create_cell(name)


def box(cell: db.Cell, metal: str, x0: int, y0: int, x1: int, y1: int, purpose: str = "drawing") -> None:
    cell.shapes(cell.layout().layer(*tech.layer(metal, purpose))).insert(db.Box(x0, y0, x1, y1))


def pin(cell: db.Cell, metal: str, net: str, x0: int, y0: int, x1: int, y1: int) -> None:
    """A pin as gaunt.gds writes one: drawing and pin shapes and a label at its centre."""
    box(cell, metal, x0, y0, x1, y1)
    box(cell, metal, x0, y0, x1, y1, "pin")
    cell.shapes(cell.layout().layer(*tech.layer(metal, "text"))).insert(
        db.Text(net, db.Trans((x0 + x1) // 2, (y0 + y1) // 2)))


def cuts(cell: db.Cell, via: str, x: int, y: int, count: int, columns: int = 2) -> None:
    """count cuts in rows of columns, the lower-left cut at (x, y)."""
    for number in range(count):
        left = x + (number % columns) * (CUT + SPACE)
        bottom = y + (number // columns) * (CUT + SPACE)
        box(cell, via, left, bottom, left + CUT, bottom + CUT)


def npn(cell: db.Cell, name: str, x: int, y: int, nx: int = 1) -> None:
    """An npn13G2 with its origin at (x, y) and its name on the TEXT layer there, as the primitives write it.

    For Nx = 1 the emitter pin is (-745, -785; 745, 770), the collector pin (-925, 1010; 925, 1250)
    and the base pin (-975, -1260; 975, -1020), about the origin.
    """
    device = cell.layout().create_cell("npn13G2", devices.LIBRARY, devices.npn13g2_params(nx))
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(x, y)))
    cell.shapes(cell.layout().layer(*tech.layer("TEXT"))).insert(db.Text(name, db.Trans(x, y)))


def rppd(cell: db.Cell, x: int, y: int, w: float, l: float) -> None:  # noqa: E741  the kit's name
    """An rppd with its body's lower-left corner at (x, y); its heads lie below and above the body."""
    device = cell.layout().create_cell("rppd", devices.LIBRARY, devices.resistor_params("rppd", w, l))
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(x, y)))


def write(layout: db.Layout, path: Path) -> Path:
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.write(str(path), options)
    return path
