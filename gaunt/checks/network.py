"""Resistive networks of a GDS's nets: metal pieces, via arrays and device terminals, solved with numpy."""

from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

from gaunt import devices as pcells
from gaunt import tech
from gaunt.checks.layout import METALS, VIAS, CheckError, connected, index, instance_name, point, texts
from gaunt.tech import resistance

KINDS = ("npn13G2", "rppd", "rsil")
BODY = "PolyRes"  # marks a resistor's body
BUCKET = 2000  # spatial index tile, database units
BEFORE, AFTER = "before", "after"  # the lower or left face of a piece, and the upper or right one


# DEVICES
@dataclass
class Terminal:
    """A device pin, a cell's pin or an emitter's own Metal1: one equipotential box on one metal."""

    name: str
    layer: str
    box: db.Box
    net: int = -1  # cluster of the net extraction


@dataclass
class Device:
    name: str
    kind: str
    owner: str  # instance names down to the cell that places it, "" at the top
    centre: db.Point
    size: tuple[int, ...]  # (Nx,) of an npn13G2, (w, l) of a resistor in database units
    terminals: dict[str, Terminal]  # C, B, E of an npn13G2, 1 and 2 (the heads) of a resistor
    emitters: list[Terminal] = field(default_factory=list)  # Metal1 over each emitter window
    contacts: dict[str, int] = field(default_factory=dict)  # contacts under each head

    @property
    def nx(self) -> int:
        return self.size[0]


def leaf_name(cell: db.Cell) -> str:
    return cell.name.split("$")[0]


def _boxes(cell: db.Cell, name: str, purpose: str = "drawing") -> list[db.Box]:
    number = cell.layout().find_layer(*tech.layer(name, purpose))
    if number is None:
        return []
    return [shape.bbox() for shape in cell.shapes(number).each() if not shape.is_text()]


def _texts(cell: db.Cell, name: str) -> list[tuple[str, db.Point]]:
    number = cell.layout().find_layer(*tech.layer(name))
    if number is None:
        return []
    return [(shape.text_string, shape.text.trans.disp.to_p()) for shape in cell.shapes(number).each()
            if shape.is_text()]


def contact_count(box: db.Box) -> int:
    """Contacts of one Cont shape: a bar counts the contacts that fit along it at the least space."""
    size, space = tech.rule("Cnt.a"), tech.rule("Cnt.b")
    return max(1, (box.width() + space) // (size + space)) * max(1, (box.height() + space) // (size + space))


def devices(cell: db.Cell, labels: list[tuple[str, db.Point]]) -> list[Device]:
    """Every npn13G2, rppd and rsil under the cell, with its pins in the cell's coordinates.

    An npn13G2 is named by the one TEXT label on its TRANS box, a resistor by its kind and place.
    """
    found = []
    instances = cell.begin_instances_rec()
    while not instances.at_end():
        child = instances.inst_cell()
        kind = leaf_name(child)
        if kind not in KINDS:
            instances.next()
            continue
        trans = instances.trans() * instances.inst_trans()
        owner = "/".join(instance_name(element.inst()) for element in instances.path())
        found.append(_device(child, kind, trans, owner, labels))
        instances.next()
    found.sort(key=lambda device: (device.centre.y, device.centre.x, device.name))
    return found


def _device(cell: db.Cell, kind: str, trans: db.ICplxTrans, owner: str, labels) -> Device:
    layout = cell.layout()
    pins = [(metal, box) for metal in METALS for box in _boxes(cell, metal, "pin")]
    if kind == "npn13G2":
        named = {}
        for text, at in _texts(cell, "TEXT"):
            if text in ("C", "B", "E"):
                hits = [(metal, box) for metal, box in pins if box.contains(at)]
                if len(hits) != 1:
                    raise CheckError(f"npn13G2 at {point(layout, trans * at)}: pin {text} lies on {len(hits)} "
                                     f"pin shapes")
                named[text] = hits[0]
        if set(named) != {"C", "B", "E"}:
            raise CheckError(f"npn13G2 at {point(layout, trans * cell.bbox().center())}: pins {sorted(named)} found")
        windows = _boxes(cell, "EmWind")
        emitter_pin = named["E"][1]
        bars = [box for box in _boxes(cell, "Metal1") if emitter_pin.contains(box.center())
                and any(box.contains(window.center()) for window in windows)]
        if not windows or len(bars) != len(windows):
            raise CheckError(f"npn13G2 at {point(layout, trans * cell.bbox().center())}: {len(windows)} emitter "
                             f"windows and {len(bars)} emitter Metal1 bars")
        transistor = _boxes(cell, "TRANS")
        body = (transistor[0] if transistor else cell.bbox()).transformed(trans)
        names = [text for text, at in labels if body.contains(at)]
        centre = body.center()
        name = names[0] if len(names) == 1 else f"npn13G2 at {point(layout, centre)}"
        terminals = {role: Terminal(role, metal, box.transformed(trans)) for role, (metal, box) in named.items()}
        emitters = [Terminal(f"E{number}", "Metal1", box.transformed(trans)) for number, box in enumerate(bars)]
        return Device(name, kind, owner, centre, (len(windows),), terminals, emitters)

    heads = sorted((box for metal, box in pins if metal == "Metal1"), key=lambda box: box.bottom)
    bodies = _boxes(cell, BODY)
    if len(heads) != 2 or len(bodies) != 1:
        raise CheckError(f"{kind} at {point(layout, trans * cell.bbox().center())}: {len(heads)} heads and "
                         f"{len(bodies)} bodies")
    body = bodies[0]
    contacts = {}
    for role, head in zip(("1", "2"), heads):
        contacts[role] = sum(contact_count(box) for box in _boxes(cell, "Cont") if head.contains(box.center()))
    centre = body.transformed(trans).center()
    terminals = {role: Terminal(role, "Metal1", head.transformed(trans)) for role, head in zip(("1", "2"), heads)}
    name = f"{owner + '/' if owner else ''}{kind} at {point(layout, centre)}"
    return Device(name, kind, owner, centre, (body.width(), body.height()), terminals, contacts=contacts)


def resistor_ohm(device: Device) -> float:
    """The typical value of a resistor's body, heads included, from the model card's values."""
    if device.kind != "rppd":
        raise CheckError(f"{device.name}: no body resistance for {device.kind}")
    w, l = (value * tech.DBU for value in device.size)  # noqa: E741  the kit's name
    return pcells.rppd_resistance(w, l)


# LABELS AND PINS
@dataclass(frozen=True)
class Label:
    name: str  # with the instance names down to it (gm1/e1p)
    layer: str
    at: db.Point
    box: db.Box  # the pin shape under it, or a point

    @property
    def owner(self) -> str:
        return self.name.rpartition("/")[0]


def labels(cell: db.Cell) -> list[Label]:
    """Pin labels of every metal at every depth, each with the pin shape that it lies on."""
    found = []
    for metal in METALS:
        pins = db.Region()
        shapes = cell.begin_shapes_rec(index(cell.layout(), metal, "pin"))
        while not shapes.at_end():
            if not shapes.cell().is_leaf() or shapes.cell().cell_index() == cell.cell_index():
                if not shapes.shape().is_text():
                    pins.insert(shapes.shape().bbox().transformed(shapes.trans()))
            shapes.next()
        boxes = [polygon.bbox() for polygon in pins.merged().each()]
        for name, at in texts(cell, metal, "text"):
            under = [box for box in boxes if box.contains(at)]
            found.append(Label(name, metal, at, under[0] if under else db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1)))
    return found


# NETS
class Extraction:
    """The nets of the metals and vias of one cell, flattened, with the devices and labels on them."""

    def __init__(self, cell: db.Cell):
        self.cell = cell
        self.layout, self.extractor, self.layers = connected(cell)
        self.dbu = self.layout.dbu

        self.labels = labels(cell)
        self.devices = devices(cell, texts(cell, "TEXT"))
        self.nets: dict[int, db.Net] = {}
        self.names: dict[int, list[str]] = defaultdict(list)
        for label in self.labels:
            net = self.probe(label.layer, label.at)
            if net is not None:
                self.names[net].append(label.name)
        for device in self.devices:
            for terminal in [*device.terminals.values(), *device.emitters]:
                terminal.net = self.probe(terminal.layer, terminal.box.center(), terminal.box)
                if terminal.net is None:
                    where = point(self.layout, terminal.box.center())
                    raise CheckError(f"{device.name}: pin {terminal.name} at {where} lies on no {terminal.layer}")

    def probe(self, layer: str, at: db.Point, box: db.Box | None = None) -> int | None:
        net = self.extractor.probe_net(self.layers[layer], at)
        if net is None and box is not None:
            # A pin whose centre lies in a notch of its metal: any point of the metal under it will do.
            shapes = db.Region(self.layout.cell(self.cell.name).begin_shapes_rec(index(self.layout, layer))) & \
                db.Region(box)
            for polygon in shapes.each():
                net = self.extractor.probe_net(self.layers[layer], polygon.bbox().center())
                if net is not None:
                    break
        if net is None:
            return None
        self.nets.setdefault(net.cluster_id, net)
        return net.cluster_id

    def name(self, net: int) -> str | None:
        """The net's label nearest the top, or None for a net with no label."""
        names = sorted(self.names.get(net, []), key=lambda name: (name.count("/"), name))
        return names[0] if names else None

    def region(self, net: int, layer: str) -> db.Region:
        return self.extractor.shapes_of_net(self.nets[net], self.layers[layer], True)


# PIECES
@dataclass
class Piece:
    layer: str
    box: db.Box
    node: int
    terminal: bool  # part of a pin, so one node with the rest of the pin
    segment: int  # the rectangle of its polygon's decomposition that it was cut from


@dataclass(frozen=True)
class Segment:
    layer: str
    box: db.Box


@dataclass(frozen=True)
class Array:
    """The cuts of one via array, between one metal and the next."""

    layer: str
    box: db.Box
    cuts: int


@dataclass(frozen=True)
class Group:
    """Cuts of one array between one lower node and one upper node, an edge of the network."""

    array: int
    cuts: int
    edge: int


def split(region: db.Region, cuts: list[db.Box], what: str) -> list[tuple[db.Box, db.Box]]:
    """Rectangles that tile the merged region, each with the segment that it lies in.

    Each polygon is cut into segments, the rectangles of KLayout's decomposition into horizontal
    trapezoids. A segment is cut across its length at every corner of the polygon on its long
    edges, so that each strap meets a bus on a piece of its own, and at the ends of every given box
    (pins and via arrays) along it. Each slice is then cut along its length at the sides of the
    boxes in that slice, so that a pin or an array covers whole pieces while the wire beside it
    stays whole.
    """
    found = []
    tiles = _BoxIndex(cuts)
    for polygon in region.merged().each():
        points = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            points += list(polygon.each_point_hole(hole))
        on_rows, on_columns = defaultdict(set), defaultdict(set)
        for at in points:
            on_rows[at.y].add(at.x)
            on_columns[at.x].add(at.y)
        for segment in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not segment.is_box():
                raise CheckError(f"{what}: the shape at {segment.bbox().center()} is not Manhattan")
            box = segment.bbox()
            boxes = list(tiles.overlapping(box))
            if box.width() >= box.height():
                xs = {x for y in (box.bottom, box.top) for x in on_rows[y] if box.left < x < box.right}
                xs.update(x for cut in boxes for x in (cut.left, cut.right) if box.left < x < box.right)
                edges = [box.left, *sorted(xs), box.right]
                for x0, x1 in zip(edges, edges[1:]):
                    ys = {y for cut in boxes if cut.left < x1 and x0 < cut.right
                          for y in (cut.bottom, cut.top) if box.bottom < y < box.top}
                    rows = [box.bottom, *sorted(ys), box.top]
                    found += [(db.Box(x0, y0, x1, y1), box) for y0, y1 in zip(rows, rows[1:])]
            else:
                ys = {y for x in (box.left, box.right) for y in on_columns[x] if box.bottom < y < box.top}
                ys.update(y for cut in boxes for y in (cut.bottom, cut.top) if box.bottom < y < box.top)
                edges = [box.bottom, *sorted(ys), box.top]
                for y0, y1 in zip(edges, edges[1:]):
                    xs = {x for cut in boxes if cut.bottom < y1 and y0 < cut.top
                          for x in (cut.left, cut.right) if box.left < x < box.right}
                    columns = [box.left, *sorted(xs), box.right]
                    found += [(db.Box(x0, y0, x1, y1), box) for x0, x1 in zip(columns, columns[1:])]
    return found


class _BoxIndex:
    """Boxes in tiles of BUCKET, for the boxes that overlap a box or hold a point."""

    def __init__(self, boxes):
        self.boxes = list(boxes)
        self.tiles = defaultdict(list)
        for number, box in enumerate(self.boxes):
            for tile in self._tiles(box):
                self.tiles[tile].append(number)

    @staticmethod
    def _tiles(box: db.Box):
        for x in range(box.left // BUCKET, box.right // BUCKET + 1):
            for y in range(box.bottom // BUCKET, box.top // BUCKET + 1):
                yield x, y

    def overlapping(self, box: db.Box) -> list:
        seen = set()
        for tile in self._tiles(box):
            for number in self.tiles.get(tile, ()):
                if number not in seen:
                    seen.add(number)
                    other = self.boxes[number]
                    if other.left < box.right and box.left < other.right and other.bottom < box.top \
                            and box.bottom < other.top:
                        yield other

    def holding(self, at: db.Point) -> list[int]:
        return [number for number in self.tiles.get((at.x // BUCKET, at.y // BUCKET), ())
                if self.boxes[number].contains(at)]


def cut_count(layer: str, box: db.Box) -> int:
    """Cuts of one merged via shape: one for a single cut, and those that fit at the least space in a larger one."""
    if layer in tech.VIAS:
        rules = tech.via_rules(layer)
        size, space = rules["size"], rules["space"]
        if box.width() <= size and box.height() <= size:
            return 1
        return max(1, (box.width() + space) // (size + space)) * max(1, (box.height() + space) // (size + space))
    return 1


# NETWORK
class Network:
    """The resistive network of one net: a node for each piece of metal and for each terminal.

    Two pieces that share an edge are joined by the sheet resistance from the centre of each to
    that edge, and a terminal counts as a piece with no resistance of its own. The cuts of one via
    array between one lower piece and one upper piece are one edge of their cuts in parallel.
    """

    def __init__(self, extraction: Extraction, net: int, terminals: list[Terminal]):
        self.net = net
        self.name = extraction.name(net) or "unnamed"
        self.dbu = extraction.dbu
        what = f"net {self.name}"

        # VIA ARRAYS
        cuts_of, self.arrays = {}, []
        for via in VIAS:
            region = extraction.region(net, via).merged()
            if region.is_empty():
                continue
            space = tech.via_rules(via)["space"] if via in tech.VIAS else 0
            cuts = [polygon.bbox() for polygon in region.each()]
            clusters = region.sized((space + 20) // 2).merged()
            members = defaultdict(list)
            holder = _BoxIndex([polygon.bbox() for polygon in clusters.each()])
            for cut in cuts:
                found = holder.holding(cut.center())
                members[found[0] if found else -1].append(cut)
            cuts_of[via] = []
            for group in members.values():
                box = db.Box()
                for cut in group:
                    box += cut
                self.arrays.append(Array(via, box, sum(cut_count(via, cut) for cut in group)))
                cuts_of[via].append((len(self.arrays) - 1, group))

        # PIECES
        by_layer = defaultdict(list)
        for number, terminal in enumerate(terminals):
            by_layer[terminal.layer].append(number)
        self.pieces: list[Piece] = []
        self.terminal_nodes: list[int] = []
        parent = list(range(len(terminals)))

        def find(item):
            while parent[item] != item:
                parent[item] = parent[parent[item]]
                item = parent[item]
            return item

        pending = []  # (layer, box, segment, terminal or -1)
        self.segments: list[Segment] = []
        for metal in METALS:
            region = extraction.region(net, metal)
            if region.is_empty():
                continue
            edges = [terminals[number].box for number in by_layer[metal]]
            edges += [array.box for array in self.arrays if metal in VIAS[array.layer]]
            segments = {}
            for box, segment in split(region, edges, what):
                if segment not in segments:
                    segments[segment] = len(self.segments)
                    self.segments.append(Segment(metal, segment))
                owners = [number for number in by_layer[metal] if box.inside(terminals[number].box)]
                for other in owners[1:]:
                    parent[find(other)] = find(owners[0])
                pending.append((metal, box, segments[segment], owners[0] if owners else -1))

        roots = sorted({find(number) for number in range(len(terminals))})
        root_node = {root: node for node, root in enumerate(roots)}
        self.terminal_nodes = [root_node[find(number)] for number in range(len(terminals))]
        count = len(roots)
        for metal, box, segment, owner in pending:
            if owner >= 0:
                self.pieces.append(Piece(metal, box, self.terminal_nodes[owner], True, segment))
            else:
                self.pieces.append(Piece(metal, box, count, False, segment))
                count += 1
        self.terminals = terminals
        for number, terminal in enumerate(terminals):
            if not any(piece.terminal and piece.node == self.terminal_nodes[number] for piece in self.pieces):
                raise CheckError(f"{what}: pin {terminal.name} at {point(extraction.layout, terminal.box.center())} "
                                 f"covers no {terminal.layer} of the net")

        # WIRES
        # A piece is joined to the piece beyond one of its faces by the sheet resistance from each
        # centre to that face, at each piece's own width. Where a face meets several pieces or only
        # part of one, the piece ends there in a node of its own, from which the pieces beyond it
        # are reached, so that a wide piece carries its current at its whole width up to that face.
        # The spreading into the wider piece is left out.
        sheet = resistance.SHEET_OHM
        joined = []  # (one node, other node, ohm, the piece sides whose current the edge carries)
        merged = []  # pairs of nodes joined without resistance
        for metal in METALS:
            members = [number for number, piece in enumerate(self.pieces) if piece.layer == metal]
            touching = [(members[first], members[second], length, axis)
                        for first, second, length, axis in _touching([self.pieces[n].box for n in members])]
            beyond = defaultdict(list)
            for first, second, length, axis in touching:
                beyond[(first, axis, AFTER)].append(length)
                beyond[(second, axis, BEFORE)].append(length)
            ends = {}
            for (number, axis, side), lengths in beyond.items():
                piece = self.pieces[number]
                if piece.terminal or (len(lengths) == 1 and lengths[0] == _face(piece.box, axis)):
                    continue
                ends[(number, axis, side)] = count
                joined.append((piece.node, count, sheet[metal] * _depth(piece.box, axis) / _face(piece.box, axis),
                               [(number, axis, side)]))
                count += 1
            for first, second, length, axis in touching:
                nodes, ohm, sides = [], 0.0, []
                for number, side in ((first, AFTER), (second, BEFORE)):
                    piece = self.pieces[number]
                    if piece.terminal:
                        nodes.append(piece.node)
                    elif (number, axis, side) in ends:
                        nodes.append(ends[(number, axis, side)])
                    else:
                        nodes.append(piece.node)
                        ohm += sheet[metal] * _depth(piece.box, axis) / length
                        sides.append((number, axis, side))
                if nodes[0] == nodes[1]:
                    continue
                if ohm == 0:
                    merged.append(tuple(nodes))
                else:
                    joined.append((nodes[0], nodes[1], ohm, sides))

        # VIAS
        self.groups: list[Group] = []
        metal_index = {}
        for metal in METALS:
            members = [number for number, piece in enumerate(self.pieces) if piece.layer == metal]
            metal_index[metal] = (_BoxIndex([self.pieces[number].box for number in members]), members)
        vias = []
        for via, arrays in cuts_of.items():
            below, above = VIAS[via]
            for array, group in arrays:
                pairs = defaultdict(int)
                for cut in group:
                    ends = [self._holder(metal_index[metal], cut, metal, what, extraction) for metal in (below, above)]
                    pairs[tuple(ends)] += cut_count(via, cut)
                for (lower, upper), count_cuts in sorted(pairs.items()):
                    if lower != upper:
                        vias.append((array, count_cuts, lower, upper, resistance.CUT_OHM[via] / count_cuts))

        # NODES
        # Nodes joined without resistance become one, and the nodes are numbered again.
        parent = list(range(count))

        def root(item):
            while parent[item] != item:
                parent[item] = parent[parent[item]]
                item = parent[item]
            return item

        for one, two in merged:
            parent[root(one)] = root(two)
        numbers = {}
        for node in range(count):
            numbers.setdefault(root(node), len(numbers))
        renumber = [numbers[root(node)] for node in range(count)]
        self.nodes = len(numbers)
        for piece in self.pieces:
            piece.node = renumber[piece.node]
        self.terminal_nodes = [renumber[node] for node in self.terminal_nodes]
        self.node_of = {id(terminal): node for terminal, node in zip(terminals, self.terminal_nodes)}

        a, b, g = [], [], []
        self.sides = []  # (edge, piece, axis, side): the edge carries the current through that side of the piece
        for one, two, ohm, sides in joined:
            if renumber[one] == renumber[two]:
                continue
            self.sides += [(len(a), *side) for side in sides]
            a.append(renumber[one])
            b.append(renumber[two])
            g.append(1.0 / ohm)
        for array, count_cuts, lower, upper, ohm in vias:
            if renumber[lower] == renumber[upper]:
                continue
            self.groups.append(Group(array, count_cuts, len(a)))
            a.append(renumber[lower])
            b.append(renumber[upper])
            g.append(1.0 / ohm)
        self.a, self.b, self.g = np.array(a, dtype=int), np.array(b, dtype=int), np.array(g, dtype=float)

    def _holder(self, tiles, cut: db.Box, metal: str, what: str, extraction) -> int:
        """The node of the piece under a cut's centre, or of the piece that overlaps the cut most."""
        boxes, members = tiles
        found = boxes.holding(cut.center())
        if found:
            return self.pieces[members[found[0]]].node
        overlaps = [(number, (self.pieces[number].box & cut).area()) for number in members
                    if self.pieces[number].box.overlaps(cut)]
        if not overlaps:
            raise CheckError(f"{what}: a cut at {point(extraction.layout, cut.center())} has no {metal}")
        return self.pieces[max(overlaps, key=lambda item: item[1])[0]].node

    # SOLVING
    def matrix(self) -> np.ndarray:
        matrix = np.zeros((self.nodes, self.nodes))
        a, b, g = self.a, self.b, self.g
        np.add.at(matrix, (a, a), g)
        np.add.at(matrix, (b, b), g)
        np.add.at(matrix, (a, b), -g)
        np.add.at(matrix, (b, a), -g)
        return matrix

    def solve(self, injected: np.ndarray, grounds: list[int]) -> np.ndarray:
        """Node voltages for currents injected at the nodes (one column a case), with the grounds at zero.

        A part of the net that no ground reaches is held at its first node, and the currents injected
        into it must add up to nothing.
        """
        injected = np.asarray(injected, dtype=float).reshape(self.nodes, -1)
        grounds = set(grounds)
        for part in self.parts():
            if not grounds & set(part):
                total = injected[part].sum(axis=0)
                scale = max(1.0, float(np.abs(injected[part]).max(initial=0.0)))
                if np.any(np.abs(total) > 1e-6 * scale):
                    raise CheckError(f"net {self.name}: {float(np.abs(total).max()):.4g} mA reach a part of the net "
                                     f"that leads nowhere")
                grounds.add(part[0])
        keep = np.array([node for node in range(self.nodes) if node not in grounds], dtype=int)
        voltages = np.zeros_like(injected)
        if keep.size:
            matrix = self.matrix()[np.ix_(keep, keep)]
            voltages[keep] = np.linalg.solve(matrix, injected[keep])
        return voltages

    def parts(self) -> list[list[int]]:
        parent = list(range(self.nodes))

        def find(item):
            while parent[item] != item:
                parent[item] = parent[parent[item]]
                item = parent[item]
            return item

        for one, two in zip(self.a, self.b):
            parent[find(one)] = find(two)
        parts = defaultdict(list)
        for node in range(self.nodes):
            parts[find(node)].append(node)
        return list(parts.values())

    def node(self, terminal: Terminal) -> int:
        return self.node_of[id(terminal)]

    def currents(self, voltages: np.ndarray) -> np.ndarray:
        """The current of every edge from a to b, one column a case."""
        return self.g[:, None] * (voltages[self.a] - voltages[self.b])


def _face(box: db.Box, axis: str) -> int:
    """The length of a face that a current along the axis crosses."""
    return box.width() if axis == "y" else box.height()


def _depth(box: db.Box, axis: str) -> float:
    """From the centre to a face that a current along the axis crosses."""
    return (box.height() if axis == "y" else box.width()) / 2


def _touching(boxes: list[db.Box]):
    """Pairs of boxes that share an edge of positive length: (first, second, length, axis).

    axis is "y" where the first lies below the second and "x" where it lies left of it.
    """
    for axis in ("y", "x"):
        upper = defaultdict(list)
        lower = defaultdict(list)
        for number, box in enumerate(boxes):
            if box.empty():
                continue
            if axis == "y":
                upper[box.top].append(number)
                lower[box.bottom].append(number)
            else:
                upper[box.right].append(number)
                lower[box.left].append(number)
        for edge, below in upper.items():
            above = lower.get(edge)
            if not above:
                continue
            span = (lambda box: (box.left, box.right)) if axis == "y" else (lambda box: (box.bottom, box.top))
            below = sorted(below, key=lambda n: span(boxes[n]))
            above = sorted(above, key=lambda n: span(boxes[n]))
            start = 0
            for first in below:
                low, high = span(boxes[first])
                while start < len(above) and span(boxes[above[start]])[1] <= low:
                    start += 1
                for second in above[start:]:
                    other_low, other_high = span(boxes[second])
                    if other_low >= high:
                        break
                    length = min(high, other_high) - max(low, other_low)
                    if length > 0:
                        yield first, second, length, axis


def effective(a, b, g, size: int, source: list[int], sink: list[int]) -> float:
    """The resistance between two sets of nodes, each set tied together, of the edges a-b of conductance g."""
    source, sink = set(source), set(sink)
    if not source or not sink or source & sink:
        raise CheckError("a resistance needs two separate sets of nodes")
    mapping = np.full(size, -1, dtype=int)
    mapping[sorted(source)] = 0
    rest = [node for node in range(size) if node not in source and node not in sink]
    mapping[rest] = np.arange(1, len(rest) + 1)
    a, b, g = mapping[np.asarray(a, dtype=int)], mapping[np.asarray(b, dtype=int)], np.asarray(g, dtype=float)
    matrix = np.zeros((len(rest) + 1, len(rest) + 1))
    for one, two in ((a, a), (b, b)):
        keep = one >= 0
        np.add.at(matrix, (one[keep], two[keep]), g[keep])
    keep = (a >= 0) & (b >= 0)
    np.add.at(matrix, (a[keep], b[keep]), -g[keep])
    np.add.at(matrix, (b[keep], a[keep]), -g[keep])
    # Nodes that no edge reaches from the source would leave the matrix singular; they carry no current.
    reached = _reached(a, b, len(rest) + 1)
    matrix = matrix[np.ix_(reached, reached)]
    injected = np.zeros(len(reached))
    injected[0] = 1.0
    touching_sink = np.concatenate([a[(b < 0) & (a >= 0)], b[(a < 0) & (b >= 0)]])
    if not np.isin(touching_sink, reached).any():
        raise CheckError("no path joins the two ends")
    try:
        return float(np.linalg.solve(matrix, injected)[0])
    except np.linalg.LinAlgError:
        raise CheckError("no path joins the two ends") from None


def _reached(a, b, size: int) -> np.ndarray:
    """Nodes joined to node 0 by edges between kept nodes, node 0 first."""
    neighbours = defaultdict(list)
    for one, two in zip(a, b):
        if one >= 0 and two >= 0:
            neighbours[one].append(two)
            neighbours[two].append(one)
    seen, stack = {0}, [0]
    while stack:
        for other in neighbours[stack.pop()]:
            if other not in seen:
                seen.add(other)
                stack.append(other)
    return np.array(sorted(seen), dtype=int)
