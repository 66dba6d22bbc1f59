"""SG13G2 technology for laygo2: layers, rules, grids and vias, read from the kit at run time."""

import functools
import json
import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np
from laygo2.object.database import GridLibrary
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.template import NativeInstanceTemplate

KIT = "ihp-sg13g2"
DBU = 0.001  # um per database unit
RESOLUTION = 5  # manufacturing grid, database units


class KitError(RuntimeError):
    pass


def kit_root() -> Path:
    """Root of the SG13G2 kit, from PDK_ROOT and PDK."""
    pdk = os.environ.get("PDK", KIT)
    if pdk != KIT:
        raise KitError(f"PDK={pdk}: gaunt supports only {KIT}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"kit folder {path} does not exist")
    return path


def klayout_dir() -> Path:
    path = kit_root() / "libs.tech" / "klayout"
    if not path.is_dir():
        raise KitError(f"kit folder {path} does not exist")
    return path


@functools.cache
def layers() -> dict[tuple[str, str], tuple[int, int]]:
    """(name, purpose) to (GDS layer, datatype), from the kit's layer properties."""
    path = klayout_dir() / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise KitError(f"layer properties {path} do not exist")
    table = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "." not in name or "/" not in source:
            continue
        layer, purpose = name.split(".", 1)
        number, datatype = source.split("@")[0].split("/")
        table[(layer, purpose)] = (int(number), int(datatype))
    return table


def layer(name: str, purpose: str = "drawing") -> tuple[int, int]:
    try:
        return layers()[(name, purpose)]
    except KeyError:
        raise KitError(f"layer {name}.{purpose} is not in the kit's layer map") from None


@functools.cache
def _tech_params() -> dict:
    path = klayout_dir() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    if not path.is_file():
        raise KitError(f"technology file {path} does not exist")
    return json.loads(path.read_text())["techParams"]


def rule(name: str) -> int:
    """A rule value in database units, by the kit's rule name (for example 'M1.b')."""
    key = name.replace(".", "_")
    value = _tech_params().get(key)
    if not isinstance(value, (int, float)):
        raise KitError(f"rule {name} is not in the kit's technology file")
    return round(value / DBU)


# METAL STACK
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
        "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1")}


def metal_rules(metal: str) -> dict[str, int]:
    """Least width and space of one metal, in database units."""
    if metal == "Metal1":
        return {"width": rule("M1.a"), "space": rule("M1.b")}
    if metal == "TopMetal1":
        return {"width": rule("TM1.a"), "space": rule("TM1.b")}
    return {"width": rule("Mn.a"), "space": rule("Mn.b")}


def via_rules(via: str) -> dict[str, int]:
    """Cut size and space, and the enclosure of the cut by the metal below and above (side, end)."""
    # The metal above a via encloses it by Mn.c and Mn.c1; Metal1 below Via1 by V1.c and V1.c1.
    above = (rule("Mn.c"), rule("Mn.c1"))
    if via == "Via1":
        return {"size": rule("V1.a"), "space": rule("V1.b"), "below": (rule("V1.c"), rule("V1.c1")), "above": above}
    if via == "TopVia1":
        below, above = (rule("TV1.c"),) * 2, (rule("TV1.d"),) * 2
        return {"size": rule("TV1.a"), "space": rule("TV1.b"), "below": below, "above": above}
    return {"size": rule("Vn.a"), "space": rule("Vn.b"), "below": (rule("Vn.c"), rule("Vn.c1")), "above": above}


# VIA TEMPLATES
@functools.cache
def via_template(via: str, columns: int = 1, rows: int = 1) -> NativeInstanceTemplate:
    """A via array as a laygo2 template. gaunt.gds draws its cut and pads."""
    if via not in VIAS:
        raise KitError(f"no via {via}")
    if columns < 1 or rows < 1:
        raise ValueError(f"via array {columns}x{rows} is empty")
    return NativeInstanceTemplate(libname="gaunt_via", cellname=f"{via}_{columns}x{rows}",
                                  bbox=np.array([[0, 0], [0, 0]]))


def via_shapes(cellname: str) -> list[tuple[str, tuple[int, int, int, int]]]:
    """Shapes of a via array named by via_template, centred on the origin, as (layer, box)."""
    via, size = cellname.split("_")
    columns, rows = (int(n) for n in size.split("x"))
    rules = via_rules(via)
    cut, space = rules["size"], rules["space"]
    width = columns * cut + (columns - 1) * space
    height = rows * cut + (rows - 1) * space
    shapes = []
    for column in range(columns):
        for row in range(rows):
            x0 = -width // 2 + column * (cut + space)
            y0 = -height // 2 + row * (cut + space)
            shapes.append((via, (x0, y0, x0 + cut, y0 + cut)))
    # Both pads take the end enclosure on every side so that any wire direction is legal.
    below, above = VIAS[via]
    for metal, (_, end) in ((below, rules["below"]), (above, rules["above"])):
        pad = (-width // 2 - end, -height // 2 - end, width - width // 2 + end, height - height // 2 + end)
        shapes.append((metal, pad))
    return shapes


# GRIDS
PLACEMENT_PITCH = 10  # database units


def placement_grid() -> PlacementGrid:
    gx = OneDimGrid(name="placement_x", scope=[0, PLACEMENT_PITCH], elements=[0])
    gy = OneDimGrid(name="placement_y", scope=[0, PLACEMENT_PITCH], elements=[0])
    return PlacementGrid(name="placement", vgrid=gx, hgrid=gy)


def routing_grid(vertical: str, horizontal: str, vwidth: int, hwidth: int, via: str,
                 via_size: tuple[int, int] = (1, 1), pitch: int = 10) -> RoutingGrid:
    """A laygo2 routing grid with vertical wires on one metal and horizontal wires on the next.

    The pitch is fine (10 nm by default) because analog wires here have many widths and are placed
    on the pins of the devices. Widths are checked against the kit's minimum.
    """
    for metal, width in ((vertical, vwidth), (horizontal, hwidth)):
        if width < metal_rules(metal)["width"]:
            raise ValueError(f"{metal} width {width * DBU:.3f} um is under the minimum")
    gx = OneDimGrid(name=f"{vertical}_x", scope=[0, pitch], elements=[0])
    gy = OneDimGrid(name=f"{horizontal}_y", scope=[0, pitch], elements=[0])
    template = via_template(via, *via_size)
    return RoutingGrid(
        name=f"{vertical}_{horizontal}_{vwidth}_{hwidth}",
        vgrid=gx, hgrid=gy,
        vwidth=CircularMapping([vwidth]), hwidth=CircularMapping([hwidth]),
        vextension=CircularMapping([0]), hextension=CircularMapping([0]),
        vlayer=CircularMapping([[vertical, "drawing"]], dtype=object),
        hlayer=CircularMapping([[horizontal, "drawing"]], dtype=object),
        pin_vlayer=CircularMapping([[vertical, "pin"]], dtype=object),
        pin_hlayer=CircularMapping([[horizontal, "pin"]], dtype=object),
        viamap=CircularMappingArray(elements=np.array([[template]]), dtype=object),
        xcolor=CircularMapping([None], dtype=object), ycolor=CircularMapping([None], dtype=object),
        primary_grid="horizontal",
        vextension0=CircularMapping([vwidth // 2]), hextension0=CircularMapping([hwidth // 2]),
    )


def grids() -> GridLibrary:
    """The placement grid and one minimum-width routing grid for each metal pair up to Metal4."""
    library = GridLibrary(name="sg13g2")
    library.append(placement_grid())
    for via, (lower, upper) in VIAS.items():
        if via in ("Via4", "TopVia1"):
            continue
        grid = routing_grid(lower, upper, metal_rules(lower)["width"], metal_rules(upper)["width"], via)
        grid.name = f"route_{lower}_{upper}".lower()
        library.append(grid)
    return library
