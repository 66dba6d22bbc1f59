"""Reading a GDS for the layout checks: the top cell, flat regions and positions in um."""

from pathlib import Path

import klayout.db as db

from gaunt import tech


class CheckError(ValueError):
    """An input that the checks cannot run on."""


def read(path: Path, top: str) -> tuple[db.Layout, db.Cell]:
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    cell = layout.cell(top)
    if cell is None:
        found = ", ".join(sorted(item.name for item in layout.top_cells())) or "none"
        raise CheckError(f"{path}: no cell {top} (top cells: {found})")
    return layout, cell


def index(layout: db.Layout, name: str, purpose: str = "drawing") -> int:
    return layout.layer(*tech.layer(name, purpose))


def region(cell: db.Cell, name: str, purpose: str = "drawing") -> db.Region:
    """Every shape of one layer under the cell, flattened into the cell's coordinates."""
    return db.Region(cell.begin_shapes_rec(index(cell.layout(), name, purpose)))


def um(layout: db.Layout, value: int) -> str:
    return f"{value * layout.dbu:.3f}"


def point(layout: db.Layout, at: db.Point) -> str:
    return f"({um(layout, at.x)}, {um(layout, at.y)}) um"


def area(layout: db.Layout, box: db.Box) -> str:
    return f"({um(layout, box.left)}, {um(layout, box.bottom)}; {um(layout, box.right)}, {um(layout, box.top)}) um"
