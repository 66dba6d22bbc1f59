import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
import yaml
from laygo2.object.database import Design

from gaunt import build, params, tech
from gaunt.checks.__main__ import main as check_layout
from gaunt.checks.layout import texts
from gaunt.checks.routes import Nets
from gaunt.primitives import substrate_ring, tail_array
from gaunt.primitives.common import ResistorArray
from gaunt.primitives.degenerated_pair import EMITTER_TAP
from gaunt.primitives.tail_array import (TERMINALS, bus_width, check_current, collector_strap, limits, riser,
                                        tap_share)
from gaunt.tech import current

DESIGN = "designs/primitives/tail_array.yaml"
CASES = Path("tests/cases/tail_array")
BUILT = [DESIGN, CASES / "two_devices.yaml", CASES / "narrow_unit.yaml"]
OUTPUTS = ("layout", "schematic", "bench")
UNIT = ResistorArray(w=2.0, l=3.46)
BAD_PARAMETERS = {
    "single_device.yaml": "devices = 1; a tail takes a whole number of devices, at least 2",
    "fractional_devices.yaml": "devices = 8.5; a tail takes a whole number of devices",
    "odd_devices.yaml": "devices = 7; the two tails interleave in ABBA blocks, so a tail takes an even number",
    "width_off_grid.yaml": "resistor w = 2.005 um is off the 0.01 um grid",
    "length_off_grid.yaml": "resistor l = 3.463 um is off the 0.01 um grid",
    "rsil_unit.yaml": "each tail device takes one rppd unit",
    "two_series.yaml": "each tail device takes one rppd unit",
    "overloaded_contacts.yaml": "14.41 mA a tail is 1.80125 mA in each of 8 devices: a head of 6 contacts carries at "
                                "most 1.8 mA",
    "overloaded_body.yaml": "an rppd unit 1 um wide carries at most 1.2 mA",
    "negative_current.yaml": "current_ma = -5.94; it must be a positive current in mA",
    "missing_current.yaml": "missing key current_ma",
    "missing_nets.yaml": "missing key nets",
    "incomplete_nets.yaml": "nets must name exactly c_p, c_n, b, sub",
    "shared_net.yaml": "nets names one net for two terminals",
    "inner_net.yaml": "net name emitter_p0 is an inner node",
    "unknown_key.yaml": "unknown key units",
    "garbled.yaml": "not valid YAML",
}
# Each piece of a device's path at the core's unit, and its limit in mA
PIECES = [
    ("an npn13G2 emitter (ICMAX)", 3.5),
    ("the collector strap (Metal1, at most 1.85 um wide)", 1.85),
    ("the collector's 8 Via1 and 8 Via2 cuts", 3.2),
    ("the collector riser (Metal3, at most 1.85 um wide)", 3.7),
    ("the riser's 12 Via3 and 12 Via4 cuts", 4.8),
    ("the emitter strap (Metal2, 1.49 um wide)", 2.98),
    ("an rppd unit 2 um wide", 2.4),
    ("a head of 6 contacts", 1.8),
    ("a head's Metal1 (1.96 um wide)", 1.96),
    ("a head's row of 5 Via1 cuts", 2.0),
]


# BUILT VIEWS
_built = {}


def built(parameters, tmp_path_factory) -> dict:
    """The parameter file read, and its layout and schematic built once for the whole module."""
    key = str(parameters)
    if key not in _built:
        folder = tmp_path_factory.mktemp("tail")
        gds, spice = folder / "tail.gds", folder / "tail.spice"
        assert build.main(["layout", key, str(gds)]) == 0
        assert build.main(["schematic", key, str(spice)]) == 0
        _built[key] = {"data": params.load(Path(parameters)), "gds": gds, "spice": spice}
    return _built[key]


METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUTS = ("Via1", "Via2", "Via3", "Via4")


class Traced:
    """The flattened layout with its nets from Metal1 to Metal5, named by the pin labels."""

    def __init__(self, gds: Path):
        self.layout = db.Layout()
        self.layout.read(str(gds))
        top = self.layout.top_cell()
        top.flatten(True)
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))
        self.layers = {name: self.extractor.make_layer(self.layout.layer(*tech.layer(name)), name)
                       for name in METALS + CUTS}
        for name in self.layers:
            self.extractor.connect(self.layers[name])
        for cut, below, above in zip(CUTS, METALS, METALS[1:]):
            self.extractor.connect(self.layers[below], self.layers[cut])
            self.extractor.connect(self.layers[cut], self.layers[above])
        for metal in METALS:
            text = self.extractor.make_text_layer(self.layout.layer(*tech.layer(metal, "text")), f"{metal}_text")
            self.extractor.connect(self.layers[metal], text)
        self.extractor.extract_netlist()
        self.texts = [(shape.text_string, shape.text.position())
                      for shape in top.shapes(self.layout.layer(*tech.layer("TEXT"))).each() if shape.is_text()]

    def net(self, metal: str, at: db.Point) -> str:
        net = self.extractor.probe_net(self.layers[metal], at)
        assert net is not None, f"nothing on {metal} at {at}"
        return net.expanded_name()

    def region(self, metal: str, layer: str, at: db.Point) -> db.Region:
        """The shapes on one layer of the net found on a metal at a point."""
        net = self.extractor.probe_net(self.layers[metal], at)
        return self.extractor.shapes_of_net(net, self.layers[layer], True)

    def devices(self) -> dict[str, dict[str, db.Point]]:
        """Each device label with the PCell's own C, B and E texts on its axis."""
        found = {}
        for name, at in self.texts:
            if name.startswith("Q"):
                found[name] = {"centre": at}
        for name, at in self.texts:
            if name in ("C", "B", "E"):
                owners = [device for device in found.values() if device["centre"].x == at.x]
                assert len(owners) == 1, f"{name} text at {at}"
                owners[0][name] = at
        return found

    def bodies(self) -> list[db.Box]:
        region = db.Region(self.layout.top_cell().begin_shapes_rec(self.layout.layer(*tech.layer("PolyRes"))))
        return sorted((polygon.bbox() for polygon in region.merged().each()), key=lambda box: box.left)


def schematic_devices(path: Path) -> tuple[list[str], dict[str, list[str]]]:
    ports, lines = None, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if line.lower().startswith(".subckt"):
            ports = words[2:]
        elif line.startswith("X"):
            lines[words[0][1:]] = words[1:]
    return ports, lines


# BAD INPUT
@pytest.mark.parametrize("view", OUTPUTS)
@pytest.mark.parametrize("name, problem", BAD_PARAMETERS.items())
def test_bad_parameter_file_is_refused(name, problem, view, refused):
    assert problem in refused(view, CASES / name)


@pytest.mark.parametrize("count", [True, "8", 0, -2])
def test_device_count_that_is_no_count_is_refused(count):
    with pytest.raises(ValueError, match="a tail takes a whole number of devices, at least 2"):
        tail_array.check_devices(count)


def test_unit_that_is_no_resistor_array_is_refused():
    with pytest.raises(TypeError, match="must be a ResistorArray"):
        tail_array.tail_array("tail", {"w": 2.0, "l": 3.46}, 5.94)


# CURRENT LIMITS
def test_core_unit_pieces_and_limits():
    assert [(what, pytest.approx(most)) for what, most in limits(UNIT)] == PIECES


@pytest.mark.parametrize("what, most", PIECES)
def test_current_just_past_each_piece_names_it(what, most):
    tail = 8 * most

    with pytest.raises(ValueError, match=re.escape(f"{what} carries at most {most:g} mA")):
        check_current(8, UNIT, tail + 0.008)
    try:
        check_current(8, UNIT, tail)
    except ValueError as error:
        assert what not in str(error)


def test_design_current_and_the_weakest_piece():
    check_current(8, UNIT, 5.94)
    check_current(8, UNIT, 14.4)

    with pytest.raises(ValueError) as refused:
        check_current(8, UNIT, 14.41)
    assert str(refused.value) == "14.41 mA a tail is 1.80125 mA in each of 8 devices: a head of 6 contacts carries at most 1.8 mA"


def test_every_piece_over_its_limit_is_named():
    with pytest.raises(ValueError) as refused:
        check_current(8, UNIT, 8 * 5.0)

    assert str(refused.value).count("carries at most") == len(PIECES)


@pytest.mark.parametrize("amps, width", [(1.0, 1200), (2.4, 1200), (2.42, 1300), (5.94, 3000), (11.88, 6000)])
def test_bus_takes_the_least_width_or_the_current_whichever_is_wider(amps, width):
    assert bus_width(amps) == width
    assert current.wire_ma("Metal2", width) >= amps


# A bus carries the devices of its side on the wider side of its pin, in either order.
@pytest.mark.parametrize("order, side, tap, most", [
    ("ABBA" * 4, "A", 8 * 6700 - 3000, 4),  # the core's tail, pins 3 um off the centre
    ("ABBA" * 4, "B", 8 * 6700 + 3000, 4),
    ("ABBA" * 4, "A", 3 * 6700, 7),  # more devices east of the pin
    ("ABBA" * 4, "A", 13 * 6700, 7),  # more devices west of it
    ("ABBA", "B", 0, 2),
])
def test_bus_takes_the_wider_side_of_its_pin(order, side, tap, most):
    assert tap_share(order, side, tap, 6700) == most


@pytest.mark.parametrize("share, width", [(0.3, 760), (0.7425, 760), (0.7625, 780), (1.84, 1840), (3.0, 1850)])
def test_collector_strap_is_as_narrow_as_its_share_allows(share, width):
    assert collector_strap(share) == width


@pytest.mark.parametrize("share, width", [(0.3, 400), (0.7425, 400), (0.81, 420), (3.7, 1850), (5.0, 1850)])
def test_riser_is_as_narrow_as_its_share_allows(share, width):
    assert riser(share) == width


def test_tap_cuts_take_the_whole_tail():
    # Each tap holds 6 by 3 Via4 cuts, 7.2 mA.
    tail_array.tail_array("tail", UNIT, 7.2)

    with pytest.raises(ValueError, match=re.escape("7.21 mA a tail needs 19 Via4 cuts at each tap, and 18 fit")):
        tail_array.tail_array("tail", UNIT, 7.21)


def test_share_just_past_the_collector_pin_names_the_strap():
    # The strap stops at the pin's width, 1.85 um, so 1.8501 mA a device is over it.
    with pytest.raises(ValueError, match=re.escape("the collector strap (Metal1, at most 1.85 um wide) carries at "
                                                   "most 1.85 mA")):
        check_current(2, ResistorArray(w=2.0, l=3.46), 3.7002)


# RING
def test_tail_ring_keeps_its_clearance():
    group = (0, 0, 20000, 10000)
    design = Design(name="ring_tail", libname="gaunt")

    drawn = substrate_ring.group_ring(design, group, "vee", "tail")

    assert drawn.kind == "tail"
    assert drawn.hole == (-1000, -1000, 21000, 11000)
    with pytest.raises(ValueError, match="ring clearance 0.990 um is under the tail group's 1.000 um"):
        substrate_ring.group_ring(Design(name="ring_bad", libname="gaunt"), group, "vee", "tail", clearance=990)


# LAYOUT
@pytest.mark.parametrize("parameters", BUILT)
def test_tails_have_equal_counts_and_a_common_centroid(parameters, tmp_path_factory):
    cell = built(parameters, tmp_path_factory)
    nets = cell["data"]["nets"]
    traced = Traced(cell["gds"])

    tails = {nets["c_p"]: [], nets["c_n"]: []}
    for device in traced.devices().values():
        tails[traced.net("Metal1", device["C"])].append(device["C"])

    counts = [len(points) for points in tails.values()]
    assert counts == [cell["data"]["devices"]] * 2
    first, second = tails.values()
    assert sum(point.x for point in first) == sum(point.x for point in second)
    assert sum(point.y for point in first) == sum(point.y for point in second)


def test_collector_buses_are_never_neighbours(tmp_path_factory):
    cell = built(DESIGN, tmp_path_factory)
    layout = db.Layout()
    layout.read(str(cell["gds"]))
    nets = Nets(layout.top_cell())
    shapes = {}
    for name in ("e1p", "e1n"):
        net, problem = nets.net(name)
        assert problem is None
        shapes[name] = {metal: nets.extractor.shapes_of_net(net, nets.layers[metal], True).merged()
                        for metal in ("Metal3", "Metal5")}
    bus = {name: found["Metal5"].bbox() for name, found in shapes.items()}

    # The p bus lies next to the row and the n bus 4 um above it.
    assert bus["e1n"].bottom - bus["e1p"].top == tail_array.BUS_SPACE == 4000
    # The n risers cross the p bus, and nothing of the p net lies under the n bus.
    width = riser(5.94 / 8)
    crossings = {name: sorted(polygon.bbox().width() for polygon in (found["Metal3"] & shapes[other]["Metal5"]).each())
                 for (name, found), other in zip(shapes.items(), ("e1n", "e1p"))}
    assert crossings == {"e1p": [], "e1n": [width] * 8}
    # The p net's balance pieces under its own bus make up the n risers' extra run, 8 x 5.5 um.
    inside = shapes["e1p"]["Metal3"] & db.Region(bus["e1p"])
    edge = db.Region(db.Box(bus["e1p"].left, bus["e1p"].bottom, bus["e1p"].right, bus["e1p"].bottom + 10))
    own = db.Region([db.Box(polygon.bbox().left, bus["e1p"].bottom, polygon.bbox().right, bus["e1p"].top)
                     for polygon in (inside & edge).each()])
    assert own.count() == 8
    assert (inside - own).area() == 8 * (bus["e1p"].height() + tail_array.BUS_SPACE) * width


def test_collector_pins_sit_either_side_of_the_centre(tmp_path_factory):
    cell = built(DESIGN, tmp_path_factory)
    layout = db.Layout()
    layout.read(str(cell["gds"]))
    found = {name: at.x for name, at in texts(layout.top_cell(), "Metal5", "text") if name in ("e1p", "e1n")}

    assert found == {"e1p": 8 * 6700 - EMITTER_TAP, "e1n": 8 * 6700 + EMITTER_TAP}


@pytest.mark.parametrize("parameters", BUILT)
def test_layout_holds_the_schematic(parameters, tmp_path_factory):
    cell = built(parameters, tmp_path_factory)
    nets = cell["data"]["nets"]
    ports, lines = schematic_devices(cell["spice"])
    traced = Traced(cell["gds"])
    devices = traced.devices()
    bodies = traced.bodies()

    assert ports == [nets[terminal] for terminal in TERMINALS]
    assert sorted(devices) == sorted(name for name in lines if name.startswith("Q"))
    assert len(bodies) == len(lines) - len(devices)
    used = []
    for name, device in devices.items():
        collector, base, emitter, bulk = lines[name][:4]
        assert traced.net("Metal1", device["C"]) == collector, name
        assert traced.net("Metal1", device["B"]) == base, name
        assert bulk == nets["sub"]

        # The emitter reaches one unit's upper head, and that unit's lower head is on sub.
        heads = traced.region("Metal2", "Metal1", device["E"])
        reached = [body for body in bodies
                   if not heads.interacting(db.Region(db.Box(body.left, body.top, body.right, body.top + 600))).is_empty()]
        assert len(reached) == 1, name
        body = reached[0]
        assert body.center().x == device["C"].x, f"{name} is not over its unit"
        assert lines[f"R{name[1:]}"][:3] == [emitter, nets["sub"], nets["sub"]]
        lower = db.Point(body.center().x, body.bottom - 300)
        assert traced.net("Metal1", lower) == nets["sub"], name
        used.append(body)
    assert len(used) == len(set((body.left, body.bottom) for body in used))

    labels = {text for metal in tech.METALS for text in
              [shape.text_string for shape in traced.layout.top_cell().shapes(
                  traced.layout.layer(*tech.layer(metal, "text"))).each() if shape.is_text()]}
    assert labels == set(ports)


@pytest.mark.parametrize("parameters", BUILT)
def test_buses_and_heads_carry_the_given_current(parameters, tmp_path_factory):
    cell = built(parameters, tmp_path_factory)
    data = cell["data"]
    traced = Traced(cell["gds"])
    def region(layer):
        return db.Region(traced.layout.top_cell().begin_shapes_rec(traced.layout.layer(*tech.layer(layer))))

    cuts = region("Via1")
    labels = {}
    for metal in ("Metal2", "Metal5"):
        for shape in traced.layout.top_cell().shapes(traced.layout.layer(*tech.layer(metal, "text"))).each():
            labels[shape.text_string] = (metal, shape.text.position())

    share = data["current_ma"] / data["devices"]
    # Each collector bus carries the devices on the wider side of its pin; vee carries both tails.
    order = "ABBA" * (data["devices"] // 2)
    pitch = 6700
    half = {side: tail_array.tap_share(order, side, len(order) * pitch // 2 + offset, pitch)
            for side, offset in (("A", -EMITTER_TAP), ("B", EMITTER_TAP))}
    for terminal, amps in (("c_p", half["A"] * share), ("c_n", half["B"] * share), ("sub", 2 * data["current_ma"])):
        metal, at = labels[data["nets"][terminal]]
        bus = next(polygon.bbox() for polygon in region(metal).merged().each() if polygon.bbox().contains(at))
        assert bus.height() * tech.DBU * current.METAL_MA_PER_UM[metal] >= amps - 1e-9, terminal
    for body in traced.bodies():
        for end in (db.Box(body.left, body.top, body.right, body.top + 600),
                    db.Box(body.left, body.bottom - 600, body.right, body.bottom)):
            assert cuts.interacting(db.Region(end)).count() >= math.ceil(share / current.CUT_MA["Via1"])


@pytest.mark.parametrize("parameters", BUILT)
def test_ring_and_route_checks_pass(parameters, tmp_path_factory, capsys):
    cell = built(parameters, tmp_path_factory)

    status = check_layout([str(cell["gds"]), str(parameters)])

    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "layout checks: pass"
    assert all(line.startswith(("density: ", "paths: ")) for line in lines[:-1])
    assert status == 0


# REPEATABILITY
def test_rebuild_is_byte_identical(tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    for out in (first, second):
        assert build.main(["layout", DESIGN, str(out)]) == 0

    assert first.read_bytes() == second.read_bytes()


def test_rebuild_in_new_process_is_byte_identical(tmp_path):
    here, fresh = tmp_path / "here.gds", tmp_path / "fresh.gds"
    assert build.main(["layout", DESIGN, str(here)]) == 0

    result = subprocess.run([sys.executable, "-m", "gaunt.build", "layout", DESIGN, str(fresh)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    assert here.read_bytes() == fresh.read_bytes()


# COMMITTED VIEWS
@pytest.mark.parametrize("view, committed", [("schematic", "cells/tail_array.spice"),
                                             ("bench", "benches/primitives/tail_array.sp")])
def test_committed_view_is_current(view, committed, tmp_path):
    out = tmp_path / "view"

    assert build.main([view, DESIGN, str(out)]) == 0

    assert out.read_text() == Path(committed).read_text()


def test_design_file_holds_the_core_tail():
    data = yaml.safe_load(Path(DESIGN).read_text())
    core = yaml.safe_load(Path("designs/amux_core/design.yaml").read_text())

    assert data["devices"] == core["tail"]["devices"]
    assert data["resistor"] == core["units"]["tail"]
    assert data["nets"]["b"] == "vbt"
