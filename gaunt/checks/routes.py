"""Paired routes: lengths on every metal and via counts of two nets, traced from their pin labels."""

from dataclasses import dataclass

import klayout.db as db

from gaunt.checks.layout import METALS, VIAS, connected, point, texts

SHARE = 100  # the length limit is one part in SHARE of the longer route
FLOOR_UM = 0.2  # or this, whichever is larger


@dataclass(frozen=True)
class Route:
    net: str
    lengths: dict[str, int]  # metal to length, database units
    cuts: dict[str, int]  # via layer to count


def slices(polygon: db.Polygon) -> int:
    """The summed longer sides of a polygon's horizontal slices, cut at every corner."""
    return sum(max(piece.bbox().width(), piece.bbox().height())
               for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple))


def length(shapes: db.Region) -> int:
    """The length of a route on one layer, in database units.

    Every shape of the net on the layer adds the longer side of its bounding box, as drawn and
    without merging. A straight wire counts its length. Where two rectangles overlap, at a bend or
    where a branch is drawn into the wire it leaves, the overlap counts in both. Via pads, pin boxes
    and the devices' own metal count the same way, which is fair as long as both nets of a pair are
    drawn alike.

    A polygon that is no rectangle is cut into horizontal slices and into vertical ones, and the
    smaller of the two sums is taken, because a slice cut across a wire that runs the other way can
    read the wire's width instead of its length. For an L, T, U or Z of one width the smaller sum is
    its area over its width, so a turned or mirrored copy reads the same length.
    """
    total = 0
    for polygon in shapes.each():
        if polygon.is_box():
            box = polygon.bbox()
            total += max(box.width(), box.height())
        else:
            total += min(slices(polygon), slices(polygon.transformed(db.Trans.M45)))
    return total


class Nets:
    """Connectivity of the metals and vias of one cell, flattened, with the pin labels at every depth.

    Labels are read on each metal's text purpose. A label of a subcell is named by its place in the
    hierarchy (gm1/c_p), one of the cell itself by its own string. Contacts are not traced, so a net
    stops at the devices' own Metal1.
    """

    def __init__(self, cell: db.Cell):
        self.layout, self.extractor, self.layers = connected(cell)

        self.labels = {}
        for metal in METALS:
            for name, at in texts(cell, metal, "text"):
                self.labels.setdefault(name, []).append((metal, at))

    def net(self, name: str) -> tuple[db.Net | None, str | None]:
        """The one net that the labels of this name lie on, or a finding that says why there is none."""
        places = self.labels.get(name)
        if not places:
            return None, f"routes: net {name} has no label in the layout"
        nets = {}
        for metal, at in places:
            net = self.extractor.probe_net(self.layers[metal], at)
            if net is None:
                return None, f"routes: label {name} at {point(self.layout, at)} lies on no {metal}"
            nets.setdefault(net.cluster_id, (net, at))
        if len(nets) > 1:
            where = " and ".join(point(self.layout, at) for _, at in nets.values())
            return None, f"routes: labels {name} lie on {len(nets)} unconnected nets, at {where}"
        return next(iter(nets.values()))[0], None

    def route(self, name: str, net: db.Net) -> Route:
        lengths = {metal: length(self.extractor.shapes_of_net(net, self.layers[metal], True))
                   for metal in METALS}
        cuts = {via: self.extractor.shapes_of_net(net, self.layers[via], True).merged().count()
                for via in VIAS}
        return Route(name, lengths, cuts)


def limit(longer: int, dbu: float) -> float:
    """The largest length difference allowed, in database units."""
    return max(longer / SHARE, FLOOR_UM / dbu)


def compare(first: Route, second: Route, dbu: float) -> list[str]:
    findings = []
    for metal in METALS:
        a, b = first.lengths[metal], second.lengths[metal]
        longer = max(a, b)
        # Whole database units on both sides, so a case at the limit is not decided by rounding.
        if abs(a - b) * SHARE > max(longer, round(FLOOR_UM / dbu) * SHARE):
            findings.append(f"route length: {first.net}, {second.net} on {metal}: {a * dbu:.3f} um and "
                            f"{b * dbu:.3f} um differ by {abs(a - b) * dbu:.3f} um, over the "
                            f"{limit(longer, dbu) * dbu:.3f} um limit")
    for via in VIAS:
        if first.cuts[via] != second.cuts[via]:
            findings.append(f"via count: {first.net}, {second.net} on {via}: "
                            f"{first.cuts[via]} and {second.cuts[via]} cuts")
    return findings


def describe(first: Route, second: Route, dbu: float) -> list[str]:
    """The measured figures of a pair, one line for each layer that either net uses."""
    lines = []
    for metal in METALS:
        a, b = first.lengths[metal], second.lengths[metal]
        if a or b:
            lines.append(f"routes: {first.net}, {second.net} on {metal}: {a * dbu:.3f} um and {b * dbu:.3f} um")
    for via in VIAS:
        if first.cuts[via] or second.cuts[via]:
            lines.append(f"routes: {first.net}, {second.net} on {via}: {first.cuts[via]} and {second.cuts[via]} cuts")
    return lines


def check(cell: db.Cell, pairs: list[tuple[str, str]], figures: list[str] | None = None) -> list[str]:
    """Findings of the route check, one line each; an empty list is a pass.

    The two routes of each pair must differ in length by at most 1 % of the longer or 0.2 um,
    whichever is larger, on each metal from Metal1 to TopMetal2, and have equal via counts on each via layer. When figures is a list, the measured lengths and counts are appended to it.
    """
    if not pairs:
        return []
    nets = Nets(cell)
    dbu = cell.layout().dbu
    findings = []
    for first, second in pairs:
        found = {}
        for name in (first, second):
            net, problem = nets.net(name)
            if problem:
                findings.append(problem)
            else:
                found[name] = net
        if len(found) < 2:
            continue
        if found[first].cluster_id == found[second].cluster_id:
            findings.append(f"routes: {first} and {second} are one net")
            continue
        routes = [nets.route(name, found[name]) for name in (first, second)]
        findings += compare(*routes, dbu)
        if figures is not None:
            figures += describe(*routes, dbu)
    return findings
