"""Writes a laygo2 design as a klayout.db layout with PCell instances, wires, vias, pins and labels."""

from pathlib import Path

import klayout.db as db
import numpy as np

from gaunt import devices, tech

TRANSFORMS = {"R0": db.Trans.R0, "R90": db.Trans.R90, "R180": db.Trans.R180, "R270": db.Trans.R270,
              "MX": db.Trans.M0, "MY": db.Trans.M90}


def rect_box(rect) -> db.Box:
    xy = np.asarray(rect.xy)
    x0, x1 = sorted((int(xy[0][0]), int(xy[1][0])))
    y0, y1 = sorted((int(xy[0][1]), int(xy[1][1])))
    hext, vext = int(getattr(rect, "hextension", 0)), int(getattr(rect, "vextension", 0))
    return db.Box(x0 - hext, y0 - vext, x1 + hext, y1 + vext)


class Writer:
    def __init__(self):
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

    def index(self, name: str, purpose: str) -> int:
        return self.layout.layer(*tech.layer(name, purpose))

    def via_cell(self, cellname: str) -> db.Cell:
        if cellname not in self.via_cells:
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
        if inst.libname != devices.LIBRARY:
            raise ValueError(f"instance {inst.name}: library {inst.libname} cannot be written")
        template = devices.template(inst.cellname)
        params = template.pcell_params(inst.params)
        origin = devices.measure(inst.cellname, params)["origin"]
        cell = self.layout.create_cell(inst.cellname, devices.LIBRARY, params)
        if inst.shape is not None:
            raise ValueError(f"instance {inst.name}: arrays of devices are not written; place each one")
        top.insert(db.CellInstArray(cell.cell_index(), place * db.Trans(-origin[0], -origin[1])))

    def write_design(self, design) -> db.Cell:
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
        return top


def write(design, path: Path) -> Path:
    """Writes the design's top cell and its PCells to a GDS file. The bytes depend only on the design."""
    writer = Writer()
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
