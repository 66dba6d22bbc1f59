"""Writes a laygo2 design as a klayout.db layout with PCell instances, subcells, wires, vias, pins and labels."""

from pathlib import Path

import klayout.db as db
import numpy as np
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

from gaunt import devices, tech

TRANSFORMS = {"R0": db.Trans.R0, "R90": db.Trans.R90, "R180": db.Trans.R180, "R270": db.Trans.R270,
              "MX": db.Trans.M0, "MY": db.Trans.M90}

LIBRARY = "gaunt"  # instances of this library are other gaunt designs, written as subcells
# Magic reads and writes a cell use's instance name as this GDS property, and the layout checks
# name devices and nets below a subcell by it.
INSTANCE_NAME = 61


def rect_box(rect) -> db.Box:
    xy = np.asarray(rect.xy)
    x0, x1 = sorted((int(xy[0][0]), int(xy[1][0])))
    y0, y1 = sorted((int(xy[0][1]), int(xy[1][1])))
    hext, vext = int(getattr(rect, "hextension", 0)), int(getattr(rect, "vextension", 0))
    return db.Box(x0 - hext, y0 - vext, x1 + hext, y1 + vext)


def extent(design) -> db.Box:
    """The box over the design's instances, rects and pins, in the design's coordinates."""
    found = db.Box()
    for inst in design.instances.values():
        (x0, y0), (x1, y1) = np.asarray(inst.bbox, dtype=int)
        found += db.Box(int(x0), int(y0), int(x1), int(y1))
    for shape in [*design.rects.values(), *design.pins.values()]:
        found += rect_box(shape)
    if found.empty():
        raise ValueError(f"design {design.cellname} is empty")
    return found


def origin(design) -> tuple[int, int]:
    """The lower-left corner of the design's extent, snapped down to the placement grid."""
    box, pitch = extent(design), tech.PLACEMENT_PITCH
    return box.left // pitch * pitch, box.bottom // pitch * pitch


def template(design) -> NativeInstanceTemplate:
    """A template that places the design as a subcell, with its bounding box and pins.

    laygo2 takes a template's bounding box to start at its origin, so the template's origin is the
    design's origin() and its pins are moved by the same amount, as for the PCells. The design that
    places it must be written with this design among its cells.
    """
    box, (x, y), pitch = extent(design), origin(design), tech.PLACEMENT_PITCH
    size = [-(-(box.right - x) // pitch) * pitch, -(-(box.top - y) // pitch) * pitch]
    pins = {name: Pin(xy=np.asarray(shape.xy) - np.array([x, y]), layer=list(shape.layer), netname=shape.netname)
            for name, shape in design.pins.items()}
    return NativeInstanceTemplate(libname=LIBRARY, cellname=design.cellname, bbox=np.array([[0, 0], size]), pins=pins)


def content(design) -> list:
    """What write_design puts in a cell, in a fixed order, to tell two designs of one name apart."""
    found = []
    for inst in design.instances.values():
        name = inst.name if inst.libname == LIBRARY else None
        params = sorted((inst.params or {}).items()) if inst.libname == devices.LIBRARY else []
        place = tuple(int(value) for value in inst.xy)
        found.append(("instance", inst.libname, inst.cellname, name, repr(params), place, inst.transform,
                      None if inst.shape is None else repr(inst.shape)))
    for rect in design.rects.values():
        found.append(("rect", *rect.layer, rect_box(rect).to_s()))
    for text in design.texts.values():
        found.append(("text", *text.layer, text.text, repr(np.asarray(text.xy)[0].tolist())))
    for pin in design.pins.values():
        found.append(("pin", *pin.layer, pin.netname, rect_box(pin).to_s()))
    return sorted(found, key=repr)


class Writer:
    def __init__(self, cells=()):
        devices.pcell_library()
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.layout.technology_name = "sg13g2"
        # Every layer of the kit is entered first, in GDS number order, because a PCell variant brings
        # its layers in the order that the library met them in this process, and the writer follows
        # that order.
        for number, datatype in sorted(set(tech.layers().values())):
            self.layout.layer(number, datatype)
        self.via_cells = {}
        self.designs = {}  # cell name to design, for instances of LIBRARY
        self.subcells = {}  # cell name to written cell
        self.pending = set()  # cells being written, to catch a cell that holds itself
        for design in cells:
            self.add(design)

    def add(self, design) -> None:
        name = design.cellname
        if not isinstance(name, str) or not name.isidentifier():
            raise ValueError(f"cell name {name!r} is not a plain name")
        given = self.designs.get(name)
        if given is not None and given is not design and content(given) != content(design):
            raise ValueError(f"cell {name} is given twice with different contents")
        self.designs.setdefault(name, design)

    def index(self, name: str, purpose: str) -> int:
        return self.layout.layer(*tech.layer(name, purpose))

    def via_cell(self, cellname: str) -> db.Cell:
        if cellname not in self.via_cells:
            if self.layout.has_cell(cellname):
                raise ValueError(f"cell name {cellname} is taken in the layout")
            cell = self.layout.create_cell(cellname)
            for name, box in tech.via_shapes(cellname):
                cell.shapes(self.index(name, "drawing")).insert(db.Box(*box))
            self.via_cells[cellname] = cell
        return self.via_cells[cellname]

    def instance(self, top: db.Cell, inst) -> None:
        rotation = TRANSFORMS.get(inst.transform)
        if rotation is None:
            raise ValueError(f"instance {inst.name}: transform {inst.transform} is not supported")
        place = db.Trans(db.Vector(int(inst.xy[0]), int(inst.xy[1]))) * db.Trans(rotation)
        if inst.libname == "gaunt_via":
            top.insert(db.CellInstArray(self.via_cell(inst.cellname).cell_index(), place))
            return
        if inst.libname == LIBRARY:
            self.subcell_instance(top, inst, place)
            return
        if inst.libname != devices.LIBRARY:
            raise ValueError(f"instance {inst.name}: library {inst.libname} cannot be written")
        template = devices.template(inst.cellname)
        params = template.pcell_params(inst.params)
        origin = devices.measure(inst.cellname, params)["origin"]
        cell = self.layout.create_cell(inst.cellname, devices.LIBRARY, params)
        if inst.shape is not None:
            raise ValueError(f"instance {inst.name}: arrays of devices are not written; place each one")
        top.insert(db.CellInstArray(cell.cell_index(), place * db.Trans(-origin[0], -origin[1])))

    def subcell_instance(self, top: db.Cell, inst, place: db.Trans) -> None:
        if not isinstance(inst.name, str) or not inst.name.isidentifier():
            raise ValueError(f"instance of {inst.cellname} in {top.name}: name {inst.name!r} is not a plain name")
        if inst.shape is not None:
            raise ValueError(f"instance {inst.name}: arrays of cells are not written; place each one")
        cell = self.subcells.get(inst.cellname)
        if cell is None:
            if inst.cellname in self.pending:
                raise ValueError(f"instance {inst.name}: cell {inst.cellname} holds itself")
            if inst.cellname not in self.designs:
                raise ValueError(f"instance {inst.name}: cell {inst.cellname} was not given")
            cell = self.write_design(self.designs[inst.cellname])
            self.subcells[inst.cellname] = cell
        x, y = origin(self.designs[inst.cellname])
        placed = top.insert(db.CellInstArray(cell.cell_index(), place * db.Trans(-x, -y)))
        placed.set_property(INSTANCE_NAME, inst.name)

    def write_design(self, design) -> db.Cell:
        if self.layout.has_cell(design.cellname):
            raise ValueError(f"cell name {design.cellname} is taken in the layout")
        self.pending.add(design.cellname)
        top = self.layout.create_cell(design.cellname)
        for inst in design.instances.values():
            self.instance(top, inst)
        for rect in design.rects.values():
            name, purpose = rect.layer
            top.shapes(self.index(name, purpose)).insert(rect_box(rect))
        for text in design.texts.values():
            name, purpose = text.layer
            x, y = (int(value) for value in np.asarray(text.xy)[0])
            top.shapes(self.index(name, purpose)).insert(db.Text(text.text, db.Trans(x, y)))
        for pin in design.pins.values():
            name, _ = pin.layer
            box = rect_box(pin)
            top.shapes(self.index(name, "drawing")).insert(box)
            top.shapes(self.index(name, "pin")).insert(box)
            top.shapes(self.index(name, "text")).insert(db.Text(pin.netname, db.Trans(box.center().x, box.center().y)))
        self.pending.discard(design.cellname)
        return top


def write(design, path: Path, cells=()) -> Path:
    """Writes the design's top cell, its PCells and its subcells to a GDS file.

    cells holds the gaunt designs that instances of LIBRARY name by cell name. Only those placed
    are written. The bytes depend only on the designs.
    """
    writer = Writer(cells)
    writer.write_design(design)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_write_timestamps = False
    partial = path.with_suffix(".gds.part")
    writer.layout.write(str(partial), options)
    partial.replace(path)
    return path
