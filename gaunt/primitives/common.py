"""Parts shared by the primitives: resistor arrays, wires, vias, labels and pins."""

from dataclasses import dataclass

import numpy as np
from laygo2.object.physical import Pin, Rect, Text

from gaunt import devices, tech


@dataclass(frozen=True)
class ResistorArray:
    """Series and parallel units of one resistor of one size. Width and length in um."""

    w: float
    l: float  # noqa: E741  the kit's name
    series: int = 1
    parallel: int = 1
    kind: str = "rppd"

    def __post_init__(self):
        for name in ("w", "l"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise ValueError(f"resistor {name} = {value!r} must be a positive length in um")
        for name in ("series", "parallel"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise ValueError(f"resistor {name} = {value!r} must be a whole number of units, at least 1")
        devices.resistor_params(self.kind, self.w, self.l)


def box(design, metal: str, x0: int, y0: int, x1: int, y1: int, purpose: str = "drawing") -> Rect:
    x0, x1 = sorted((int(x0), int(x1)))
    y0, y1 = sorted((int(y0), int(y1)))
    rect = Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[metal, purpose])
    design.append(rect)
    return rect


def wire(design, grid, start: tuple[int, int], stop: tuple[int, int]) -> Rect:
    """A straight wire on a routing grid, between two points given in database units."""
    pitch = int(grid.vgrid.range[1] - grid.vgrid.range[0])
    points = [[int(start[0]) // pitch, int(start[1]) // pitch], [int(stop[0]) // pitch, int(stop[1]) // pitch]]
    for point, given in zip(points, (start, stop)):
        if point[0] * pitch != int(given[0]) or point[1] * pitch != int(given[1]):
            raise ValueError(f"wire end {given} is off the {grid.name} grid")
    return design.route(grid=grid, mn=points)


def via(design, name: str, x: int, y: int, columns: int = 1, rows: int = 1):
    """A via array centred on (x, y), moved to the nearest 10 nm so that every cut edge is on grid."""
    inst = tech.via_template(name, columns, rows).generate()
    inst.xy = np.array([snap(x, 2 * tech.RESOLUTION), snap(y, 2 * tech.RESOLUTION)])
    design.append(inst)
    return inst


def snap(value: int, pitch: int) -> int:
    return int(round(int(value) / pitch)) * pitch


def via_stack(design, bottom: str, top: str, x: int, y: int, columns: int = 1, rows: int = 1) -> None:
    """Vias from one metal up to another, all centred on (x, y)."""
    start, stop = tech.METALS.index(bottom), tech.METALS.index(top)
    for level in range(start, stop):
        via(design, f"Via{level + 1}", x, y, columns, rows)


def via_count(span: int, via_name: str = "Via2") -> int:
    """How many cuts fit across a wire of the given width, with the end enclosure on both sides."""
    rules = tech.via_rules(via_name)
    end = max(rules["below"][1], rules["above"][1])
    room = span - 2 * end + rules["space"]
    return max(1, room // (rules["size"] + rules["space"]))


def label(design, name: str, x: int, y: int) -> Text:
    """The instance name on the TEXT layer at a device's centre, which the layout checks read."""
    text = Text(xy=np.array([[int(x), int(y)], [int(x), int(y)]]), layer=["TEXT", "drawing"], text=name)
    design.append(text)
    return text


def pin(design, metal: str, net: str, x0: int, y0: int, x1: int, y1: int) -> Pin:
    x0, x1 = sorted((int(x0), int(x1)))
    y0, y1 = sorted((int(y0), int(y1)))
    shape = Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=[metal, "pin"], netname=net, name=net)
    design.append(shape)
    return shape


# PARAMETER VALUES
RESISTOR_KEYS = {"w", "l", "series", "parallel", "kind"}


def parse_resistor(key: str, value) -> ResistorArray:
    if not isinstance(value, dict) or set(value) - RESISTOR_KEYS:
        raise ValueError(f"{key} takes only {', '.join(sorted(RESISTOR_KEYS))}")
    try:
        return ResistorArray(**value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{key}: {error}") from None


def parse_nets(given, terminals: tuple[str, ...], inner: tuple[str, ...] = (), inner_prefixes: tuple[str, ...] = ()) -> dict:
    """The caller's net for every terminal: all named, each name distinct and not an inner node."""
    if given is None:
        return {terminal: terminal for terminal in terminals}
    if not isinstance(given, dict) or set(given) != set(terminals):
        raise ValueError(f"nets must name exactly {', '.join(terminals)}")
    names = list(given.values())
    for name in names:
        if not isinstance(name, str) or not name.isidentifier():
            raise ValueError(f"net name {name!r} is not a plain name")
        if name in inner or (inner_prefixes and name.startswith(inner_prefixes)):
            raise ValueError(f"net name {name} is an inner node of the cell")
    if len(set(names)) != len(names):
        raise ValueError("nets names one net for two terminals")
    return dict(given)


def parse_whole(key: str, value, least: int = 1, even: bool = False) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < least or (even and value % 2):
        kind = "an even whole number" if even else "a whole number"
        raise ValueError(f"{key} = {value!r}; it must be {kind}, at least {least}")
    return value


def balance_pieces(span: tuple[int, int], anchors: list[tuple[int, int]], obstacles: list[tuple[int, int]],
                   length: int, space: int, centre: int) -> list[tuple[int, int]]:
    """Stretches along a bus, length in all, each touching one wire of the bus's own net at one end.

    span is the bus's extent, anchors the x extents of the own net's wires that cross the bus and
    obstacles those of other nets. A stretch keeps space from every other wire, so it is a dead end
    that carries no current, and the gaps nearest centre are taken first. Raises ValueError when the
    bus has no room for length.
    """
    walls = sorted([(x0, x1, True) for x0, x1 in anchors] + [(x0, x1, False) for x0, x1 in obstacles])
    walls = [(span[0] - space, span[0] - space, False), *walls, (span[1] + space, span[1] + space, False)]
    gaps = []
    for (_, left, own_left), (right, _, own_right) in zip(walls, walls[1:]):
        if own_left:
            gaps.append((left, right - space, "left"))
        elif own_right:
            gaps.append((left + space, right, "right"))

    pieces, remaining = [], length
    for x0, x1, touching in sorted(gaps, key=lambda gap: min(abs(gap[0] - centre), abs(gap[1] - centre))):
        if remaining <= 0:
            break
        take = min(remaining, x1 - x0)
        if take <= 0:
            continue
        pieces.append((x0, x0 + take) if touching == "left" else (x1 - take, x1))
        remaining -= take
    if remaining > 0:
        raise ValueError(f"the bus has no room for {remaining * tech.DBU:g} um of balance piece")
    return pieces
