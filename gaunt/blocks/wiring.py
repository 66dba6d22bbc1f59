"""Placement of primitive cells and the wires, via arrays and pins that join them in a block."""

from dataclasses import dataclass

import numpy as np
from laygo2.object.database import Design

from gaunt import gds, tech
from gaunt.primitives.common import box, pin, via, via_count
from gaunt.primitives.current_paths import VIA_ROWS
from gaunt.tech import current

# Via levels between two metals, bottom up
LEVELS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
          ("Metal4", "Metal5"): "Via4", ("Metal5", "TopMetal1"): "TopVia1"}
STACK = [*tech.METALS, "TopMetal1"]


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    @staticmethod
    def of(xy) -> "Box":
        (a, b), (c, d) = np.asarray(xy, dtype=int).tolist()
        return Box(min(a, c), min(b, d), max(a, c), max(b, d))

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    @property
    def cx(self) -> int:
        return (self.x0 + self.x1) // 2

    @property
    def cy(self) -> int:
        return (self.y0 + self.y1) // 2

    def grown(self, dx: int, dy: int | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def overlap(self, other: "Box") -> "Box":
        found = Box(max(self.x0, other.x0), max(self.y0, other.y0), min(self.x1, other.x1), min(self.y1, other.y1))
        if found.width <= 0 or found.height <= 0:
            raise LayoutError(f"{self} and {other} do not overlap")
        return found


def snap_down(value: int, pitch: int = 2 * tech.RESOLUTION) -> int:
    return value // pitch * pitch


def snap_up(value: int, pitch: int = 2 * tech.RESOLUTION) -> int:
    return -(-value // pitch) * pitch


# PLACEMENT
@dataclass
class Placed:
    """A primitive's design placed in the block: its instance and its outline in the block."""

    name: str
    design: Design
    instance: object
    outline: Box

    def pin(self, net: str) -> Box:
        pins = self.instance.pins
        if net not in pins:
            raise LayoutError(f"{self.name} has no pin {net}")
        return Box.of(pins[net].xy)

    def block(self, area: Box) -> Box:
        """A box of the design's own coordinates, in the block's."""
        x, y = gds.origin(self.design)
        if self.instance.transform == "MY":
            return Box(self.outline.x1 - (area.x1 - x), self.outline.y0 + area.y0 - y,
                       self.outline.x1 - (area.x0 - x), self.outline.y0 + area.y1 - y)
        return Box(self.outline.x0 + area.x0 - x, self.outline.y0 + area.y0 - y,
                   self.outline.x0 + area.x1 - x, self.outline.y0 + area.y1 - y)

    def widest(self, metal: str, below: str) -> Box:
        """The widest wire of the design on a metal that lies wholly under the pin of net `below`."""
        limit = Box.of(self.design.pins[below].xy).y0
        found = []
        for rect in self.design.rects.values():
            drawn = gds.rect_box(rect)
            if rect.layer[0] == metal and rect.layer[1] == "drawing" and drawn.top <= limit:
                found.append(Box(drawn.left, drawn.bottom, drawn.right, drawn.top))
        if not found:
            raise LayoutError(f"{self.name}: no {metal} wire under {below}")
        return self.block(max(found, key=lambda area: (area.width, area.y0)))

    def bus(self, net: str) -> Box:
        """The longest wire of the design on the net's pin layer that holds the pin, in the block's coordinates."""
        shape = self.design.pins.get(net)
        if shape is None:
            raise LayoutError(f"{self.name} has no pin {net}")
        held = Box.of(shape.xy)
        found = []
        for rect in self.design.rects.values():
            if rect.layer[0] != shape.layer[0]:
                continue
            drawn = gds.rect_box(rect)
            area = Box(drawn.left, drawn.bottom, drawn.right, drawn.top)
            if area.x0 <= held.x0 and area.y0 <= held.y0 and area.x1 >= held.x1 and area.y1 >= held.y1:
                found.append(area)
        if not found:
            raise LayoutError(f"{self.name}: no wire holds pin {net}")
        return self.block(max(found, key=lambda area: (area.width * area.height, area.x0, area.y0)))


def place(top: Design, name: str, design: Design, x0: int, y0: int, mirrored: bool = False) -> Placed:
    """Places a design with the lower-left corner of its outline at (x0, y0), mirrored about a vertical axis."""
    template = gds.template(design)
    width, height = (int(value) for value in np.asarray(template.bbox())[1])
    instance = template.generate(name=name, transform="MY" if mirrored else "R0")
    instance.xy = np.array([x0 + width if mirrored else x0, y0])
    top.append(instance)
    return Placed(name, design, instance, Box(x0, y0, x0 + width, y0 + height))


def size(design: Design) -> tuple[int, int]:
    width, height = (int(value) for value in np.asarray(gds.template(design).bbox())[1])
    return width, height


# WIRES AND VIAS
def rect(top: Design, metal: str, area: Box) -> Box:
    box(top, metal, area.x0, area.y0, area.x1, area.y1)
    return area


def cuts(top: Design, cut: str, area: Box, least: int = 1) -> int:
    """The largest via array that fits in area, held to VIA_ROWS rows or columns; at least `least` cuts."""
    columns, rows = via_count(area.width, cut), via_count(area.height, cut)
    if columns > VIA_ROWS and rows > VIA_ROWS:
        if area.width >= area.height:
            rows = VIA_ROWS
        else:
            columns = VIA_ROWS
    if columns * rows < least:
        raise LayoutError(f"{columns * rows} {cut} cuts fit in {area}, {least} needed")
    via(top, cut, area.cx, area.cy, columns, rows)
    return columns * rows


def stack(top: Design, bottom: str, upper: str, area: Box, current_ma: float = 0.0) -> None:
    """Vias from one metal up to another over area, each level with enough cuts for current_ma."""
    start, stop = STACK.index(bottom), STACK.index(upper)
    if start >= stop:
        raise LayoutError(f"no via from {bottom} up to {upper}")
    for level in range(start, stop):
        cut = LEVELS[(STACK[level], STACK[level + 1])]
        cuts(top, cut, area, current.cuts_for(cut, current_ma) if current_ma else 1)
        if STACK[level] != bottom:
            rect(top, STACK[level], area)


def strap(top: Design, metal: str, area: Box, current_ma: float = 0.0, what: str = "strap") -> Box:
    """A wire over area, checked against current_ma across its narrower side."""
    if current_ma:
        try:
            current.check_wire(what, metal, min(area.width, area.height), current_ma)
        except ValueError as error:
            raise LayoutError(str(error)) from None
    return rect(top, metal, area)


def label_pin(top: Design, metal: str, net: str, area: Box) -> None:
    pin(top, metal, net, area.x0, area.y0, area.x1, area.y1)
