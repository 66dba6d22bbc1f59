"""Reading a GDS for the layout checks: the top cell, flat regions and positions in um."""

from pathlib import Path

import klayout.db as db

from gaunt import tech
from gaunt.gds import INSTANCE_NAME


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


def texts(cell: db.Cell, name: str, purpose: str = "drawing") -> list[tuple[str, db.Point]]:
    """Texts of one layer under the cell, with hierarchical names and positions in the cell's coordinates.

    A text in a subcell is named by the instances down to it and then its own string, joined by
    slashes (gm1/QA0). An instance is named by its INSTANCE_NAME property, or by its cell's name
    where it has none. A text of the cell itself keeps its string, so a flat cell reads as before.

    Texts in a leaf cell other than the top cell are skipped, because they are the PCells' own texts
    (the npn13G2 writes its name and C, B, E there, and rppd its value). A layout flattened before the
    check therefore shows those texts as extra labels.
    """
    found = []
    shapes = cell.begin_shapes_rec(index(cell.layout(), name, purpose))
    while not shapes.at_end():
        shape = shapes.shape()
        owner = shapes.cell()
        if shape.is_text() and (owner.cell_index() == cell.cell_index() or not owner.is_leaf()):
            text = shape.text.transformed(shapes.trans())
            path = [instance_name(element.inst()) for element in shapes.path()]
            found.append(("/".join([*path, text.string]), db.Point(text.trans.disp.x, text.trans.disp.y)))
        shapes.next()
    return found


def instance_name(instance: db.Instance) -> str:
    name = instance.property(INSTANCE_NAME)
    return str(name) if name is not None else instance.cell.name


def um(layout: db.Layout, value: int) -> str:
    return f"{value * layout.dbu:.3f}"


def point(layout: db.Layout, at: db.Point) -> str:
    return f"({um(layout, at.x)}, {um(layout, at.y)}) um"


def area(layout: db.Layout, box: db.Box) -> str:
    return f"({um(layout, box.left)}, {um(layout, box.bottom)}; {um(layout, box.right)}, {um(layout, box.top)}) um"


# CONNECTIVITY
# The thick top metals carry routes too, so they are traced with the rest.
METALS = tech.METALS + ["TopMetal1", "TopMetal2"]
VIAS = {**tech.VIAS, "TopVia1": ("Metal5", "TopMetal1"), "TopVia2": ("TopMetal1", "TopMetal2")}


def connected(cell: db.Cell) -> tuple[db.Layout, db.LayoutToNetlist, dict]:
    """A flattened copy of the cell and the nets of its metals and vias, with the extractor's layers by name."""
    layout = cell.layout().dup()
    flat = layout.cell(cell.name)
    flat.flatten(True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, flat, []))
    layers = {name: extractor.make_polygon_layer(index(layout, name), name) for name in METALS + list(VIAS)}
    for name in METALS:
        extractor.connect(layers[name])
    for via, (below, above) in VIAS.items():
        extractor.connect(layers[via])
        extractor.connect(layers[below], layers[via])
        extractor.connect(layers[via], layers[above])
    extractor.extract_netlist()
    return layout, extractor, layers
