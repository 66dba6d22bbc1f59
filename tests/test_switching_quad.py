import math
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from gaunt import build, checks, devices, params, tech
from gaunt.primitives import switching_quad as quad
from gaunt.primitives.current_paths import VIA_ROWS, check_path
from gaunt.tech import current

QUAD = "designs/primitives/quad.yaml"
REVERSED = "designs/primitives/quad_reversed.yaml"
DISTINCT = "tests/cases/switching_quad/distinct_bases.yaml"
SHARED = "tests/cases/switching_quad/shared_base.yaml"
ROUTED = ("Metal1", "Metal2", "Metal3", "Metal4")
CUTS = ("Via1", "Via2", "Via3")

# Each device's (collector, base, emitter) nets, as the core's switches section wires them.
EXPECTED = {
    QUAD: {"Qp_out": ("x_n", "clk_p", "g_p"), "Qp_dummy": ("d_n", "clk_n", "g_p"),
           "Qn_out": ("x_p", "clk_p", "g_n"), "Qn_dummy": ("d_p", "clk_n", "g_n")},
    REVERSED: {"Qp_out": ("x_n", "clk_p", "g_p"), "Qp_dummy": ("d_n", "clk_n", "g_p"),
               "Qn_out": ("x_p", "clk_n", "g_n"), "Qn_dummy": ("d_p", "clk_p", "g_n")},
    DISTINCT: {"Qp_out": ("load_n", "sel_a", "tail_p"), "Qp_dummy": ("dump_n", "sel_b", "tail_p"),
               "Qn_out": ("load_p", "sel_c", "tail_n"), "Qn_dummy": ("dump_p", "sel_d", "tail_n")},
    SHARED: {"Qp_out": ("x_n", "bias", "g_p"), "Qp_dummy": ("d_n", "bias", "g_p"),
             "Qn_out": ("x_p", "bias", "g_n"), "Qn_dummy": ("d_p", "bias", "g_n")},
}
PORTS = {
    QUAD: ["g_p", "g_n", "clk_p", "clk_n", "x_p", "x_n", "d_p", "d_n", "vee"],
    REVERSED: ["g_p", "g_n", "clk_p", "clk_n", "x_p", "x_n", "d_p", "d_n", "vee"],
    DISTINCT: ["tail_p", "tail_n", "sel_a", "sel_b", "sel_c", "sel_d", "load_p", "load_n", "dump_p", "dump_n", "vss"],
    SHARED: ["g_p", "g_n", "bias", "x_p", "x_n", "d_p", "d_n", "vee"],
}
PAIRS = (("out_p", "out_n"), ("dummy_p", "dummy_n"), ("e_p", "e_n"))


def subckt_ports(path: Path) -> list[str]:
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return line.split()[2:]
    raise AssertionError(f"{path} has no .subckt line")


def pin_labels(layout: db.Layout) -> list[str]:
    labels = []
    for metal in tech.METALS:
        index = layout.find_layer(*tech.layer(metal, "text"))
        if index is None:
            continue
        for item in layout.top_cell().begin_shapes_rec(index).each():
            if item.shape().is_text():
                labels.append(item.shape().text_string)
    return labels


def device_labels(layout: db.Layout) -> dict[str, db.Point]:
    index = layout.find_layer(*tech.layer("TEXT"))
    found = {}
    for shape in layout.top_cell().shapes(index).each():
        if shape.is_text() and shape.text_string.startswith("Q"):
            assert shape.text_string not in found, f"device label {shape.text_string} twice"
            found[shape.text_string] = db.Point(shape.text_pos.x, shape.text_pos.y)
    return found


class Traced:
    """The written GDS flattened and traced through Metal1 to Metal4, with nets named by the pin labels."""

    def __init__(self, path: Path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()
        self.devices = device_labels(self.layout)
        self.top.flatten(-1, True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.metals, self.cuts = {}, {}
        for metal in ROUTED:
            self.metals[metal] = self.l2n.make_layer(self.layout.layer(*tech.layer(metal)), metal)
            text = self.l2n.make_text_layer(self.layout.layer(*tech.layer(metal, "text")), f"{metal}_text")
            self.l2n.connect(self.metals[metal])
            self.l2n.connect(self.metals[metal], text)
        for cut in CUTS:
            below, above = tech.VIAS[cut]
            self.cuts[cut] = self.l2n.make_layer(self.layout.layer(*tech.layer(cut)), cut)
            self.l2n.connect(self.cuts[cut])
            self.l2n.connect(self.metals[below], self.cuts[cut])
            self.l2n.connect(self.cuts[cut], self.metals[above])
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(self.top.name)

    def net(self, name: str):
        net = self.circuit.net_by_name(name)
        assert net is not None, f"no net named {name} (a short gives a joined name)"
        return net

    def probe(self, metal: str, x: int, y: int) -> str:
        net = self.l2n.probe_net(self.metals[metal], db.Point(x, y))
        assert net is not None, f"nothing on {metal} at ({x}, {y})"
        return net.expanded_name()

    def area(self, name: str, metal: str) -> int:
        return self.l2n.shapes_of_net(self.net(name), self.metals[metal], True).merged().area()

    def cut_count(self, name: str, cut: str) -> int:
        return self.l2n.shapes_of_net(self.net(name), self.cuts[cut], True).merged().count()


def _read(path: Path) -> db.Layout:
    layout = db.Layout()
    layout.read(str(path))
    return layout


def built(parameters: str, tmp_path: Path) -> tuple[Path, Path]:
    schematic, layout = tmp_path / "quad.spice", tmp_path / "quad.gds"
    assert build.main(["schematic", parameters, str(schematic)]) == 0
    assert build.main(["layout", parameters, str(layout)]) == 0
    return schematic, layout


# PORTS
@pytest.mark.parametrize("parameters", [QUAD, REVERSED, DISTINCT, SHARED])
def test_schematic_and_layout_name_the_same_ports(parameters, tmp_path):
    schematic, layout = built(parameters, tmp_path)
    written = _read(layout)

    assert subckt_ports(schematic) == PORTS[parameters]
    assert sorted(pin_labels(written)) == sorted(PORTS[parameters])
    design = quad.layout(params.load(Path(parameters)))
    assert [pin.netname for pin in design.pins.values()] == PORTS[parameters]


def test_schematic_devices_follow_the_switches():
    text = Path("cells/quad_reversed.spice").read_text()
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]

    found = {words[0][1:]: tuple(words[1:4]) for words in lines}
    assert found == EXPECTED[REVERSED]
    assert all(words[4] == "vee" and "Nx=4" in words for words in lines)


# CONNECTIONS ON THE GDS
@pytest.mark.parametrize("parameters", [QUAD, REVERSED, DISTINCT, SHARED])
def test_each_device_terminal_reaches_its_net(parameters, tmp_path):
    _, layout = built(parameters, tmp_path)
    traced = Traced(layout)
    nx = yaml.safe_load(Path(parameters).read_text())["nx"]
    pins = devices.measure("npn13G2", {"Nx": nx})["pins"]
    emitter = pins["E"][1]
    centre = ((emitter[0] + emitter[2]) // 2, (emitter[1] + emitter[3]) // 2)

    assert set(traced.devices) == set(EXPECTED[parameters])
    for name, position in traced.devices.items():
        found = []
        for terminal in ("C", "B", "E"):
            metal, (x0, y0, x1, y1) = pins[terminal]
            x = position.x + (x0 + x1) // 2 - centre[0]
            y = position.y + (y0 + y1) // 2 - centre[1]
            found.append(traced.probe(metal, x, y))
        assert tuple(found) == EXPECTED[parameters][name], name


@pytest.mark.parametrize("parameters", [QUAD, REVERSED, DISTINCT, SHARED])
def test_every_port_is_one_net_without_shorts(parameters, tmp_path):
    _, layout = built(parameters, tmp_path)
    traced = Traced(layout)

    named = sorted(net.name for net in traced.circuit.each_net() if net.name)
    assert named == sorted(PORTS[parameters])


# SYMMETRY
@pytest.mark.parametrize("parameters", [QUAD, REVERSED, DISTINCT, SHARED])
def test_paired_nets_have_equal_metal_and_cuts(parameters, tmp_path):
    _, layout = built(parameters, tmp_path)
    traced = Traced(layout)
    nets = yaml.safe_load(Path(parameters).read_text())["nets"]

    for first, second in PAIRS:
        for metal in ROUTED:
            assert traced.area(nets[first], metal) == traced.area(nets[second], metal), (first, second, metal)
        for cut in CUTS:
            assert traced.cut_count(nets[first], cut) == traced.cut_count(nets[second], cut), (first, second, cut)
        assert traced.area(nets[first], "Metal2") > 0 or traced.area(nets[first], "Metal4") > 0


def test_dummies_lie_west_of_the_out_devices_and_pairs_interleave(tmp_path):
    _, layout = built(QUAD, tmp_path)
    positions = device_labels(_read(layout))

    order = sorted(positions, key=lambda name: positions[name].x)
    assert order == ["Qp_dummy", "Qn_dummy", "Qp_out", "Qn_out"]
    steps = {positions[b].x - positions[a].x for a, b in zip(order, order[1:])}
    assert len(steps) == 1


@pytest.mark.parametrize("parameters", [QUAD, REVERSED])
def test_dummy_and_out_nets_never_share_a_column(parameters, tmp_path):
    _, layout = built(parameters, tmp_path)
    traced = Traced(layout)
    nets = yaml.safe_load(Path(parameters).read_text())["nets"]

    def span(terminals):
        boxes = [traced.l2n.shapes_of_net(traced.net(nets[terminal]), traced.metals[metal], True).bbox()
                 for terminal in terminals for metal in ROUTED[1:]]
        boxes = [box for box in boxes if not box.empty()]
        return min(box.left for box in boxes), max(box.right for box in boxes)

    dummy, out = span(("dummy_p", "dummy_n")), span(("out_p", "out_n"))
    assert dummy[1] < out[0]


@pytest.mark.parametrize("parameters", [QUAD, REVERSED])
def test_shields_lie_between_each_pair_and_are_tied_to_the_ring(parameters, tmp_path):
    _, layout = built(parameters, tmp_path)
    traced = Traced(layout)
    nets = yaml.safe_load(Path(parameters).read_text())["nets"]
    shields = traced.l2n.shapes_of_net(traced.net(nets["sub"]), traced.metals["Metal4"], True).merged()

    for first, second in (("out_p", "out_n"), ("e_p", "e_n")):
        buses = [traced.l2n.shapes_of_net(traced.net(nets[name]), traced.metals["Metal4"], True).merged()
                 for name in (first, second)]
        low, high = sorted((max(buses[0].each(), key=lambda p: p.bbox().width()).bbox(),
                            max(buses[1].each(), key=lambda p: p.bbox().width()).bbox()), key=lambda box: box.bottom)
        overlap = db.Box(max(low.left, high.left), low.top, min(low.right, high.right), high.bottom)
        assert overlap.width() > 0
        between = shields & db.Region(overlap)
        assert between.area() > 0, (first, second)
        assert all(polygon.bbox().width() >= overlap.width() for polygon in between.each()), (first, second)


@pytest.mark.parametrize("parameters", [QUAD, REVERSED])
def test_layout_checks_pass_on_the_signed_cells(parameters, tmp_path):
    _, layout = built(parameters, tmp_path)
    figures = []

    assert checks.run(layout, Path(parameters), figures=figures) == []
    assert any(line.startswith("routes: x_p, x_n on Metal1") for line in figures)
    assert any(line.startswith("routes: g_p, g_n on Metal4") for line in figures)


# SUBSTRATE RING
@pytest.mark.parametrize("parameters", [QUAD, REVERSED])
def test_one_closed_ring_holds_all_four_devices(parameters, tmp_path):
    _, layout = built(parameters, tmp_path)
    written = _read(layout)
    top = written.top_cell()
    positions = device_labels(written)

    for layer in ("Activ", "pSD", "Metal1"):
        # Only the top cell's own shapes: the devices draw Activ, pSD and Metal1 inside their cells.
        index = written.find_layer(*tech.layer(layer))
        ring = db.Region(top.shapes(index))
        if layer == "Metal1":
            ring = ring.interacting(db.Region(top.shapes(written.find_layer(*tech.layer("Cont")))))
        polygons = list(ring.merged().each())
        assert len(polygons) == 1, layer
        assert polygons[0].holes() == 1, layer
        hole = db.Polygon(list(polygons[0].each_point_hole(0)))
        assert all(hole.inside(point) for point in positions.values()), layer

    traced = Traced(layout)
    contact = next(iter(db.Region(top.shapes(written.find_layer(*tech.layer("Cont")))).each())).bbox().center()
    assert traced.probe("Metal1", contact.x, contact.y) == "vee"


# BAD INPUT
OUTPUTS = {"layout": "cell.gds", "schematic": "cell.spice", "bench": "cell.sp"}
BAD_PARAMETERS = {
    "nx_zero.yaml": "nx = 0; it must be a whole number from 1 to 10",
    "nx_eleven.yaml": "nx = 11; it must be a whole number from 1 to 10",
    "nx_text.yaml": "nx = 'four'",
    "missing_nets.yaml": "missing key nets",
    "missing_collector.yaml": "(dummy_p missing)",
    "duplicated_collector.yaml": "out_p and dummy_n both name net x_p",
    "emitter_on_collector.yaml": "e_n and out_n both name net x_n",
    "base_on_collector.yaml": "base net x_p of b_n_out is also the net of out_p",
    "unknown_terminal.yaml": "(b_p unknown)",
    "spaced_net.yaml": "net name 'x p' of out_p is not a plain name",
    "no_current.yaml": "missing key current_ma",
    "current_text.yaml": "current_ma = '9.8 mA'; it must be a positive current in mA",
    "zero_current.yaml": "current_ma = 0; it must be a positive current in mA",
    "icmax_over.yaml": "14.01 mA: a switch (npn13G2 Nx = 4) has 4 emitters of at most 3.5 mA each",
    "emitter_vias_over.yaml": "12.81 mA: a switch's emitter stack in the PCell has 32 Via1 cuts and carries at most "
                              "12.8 mA",
    "emitter_strap_over.yaml": "3.011 mA: a switch's emitter strap on Metal3 is 1.49 um wide and carries at most "
                               "2.98 mA",
}
BAD_FOR_BENCH = {
    "distinct_bases.yaml": "base net sel_c, sel_d is neither",
    "p_pair_one_base.yaml": "different base nets on the p pair's two devices",
}




@pytest.mark.parametrize("view", OUTPUTS)
@pytest.mark.parametrize("name, problem", BAD_PARAMETERS.items())
def test_bad_parameter_file_is_refused(name, problem, view, cases, refused):
    assert problem in refused(view, cases / "switching_quad" / name)


@pytest.mark.parametrize("name, problem", BAD_FOR_BENCH.items())
def test_bench_refuses_bases_off_the_two_clock_nets(name, problem, cases, refused):
    assert problem in refused("bench", cases / "switching_quad" / name)


@pytest.mark.parametrize("nx", [0, 11, 4.0, True, "4"])
def test_generator_refuses_bad_nx(nx):
    nets = yaml.safe_load(Path(QUAD).read_text())["nets"]

    with pytest.raises(ValueError, match="nx = "):
        quad.switching_quad("quad", nets, 9.8, nx=nx)


# CURRENT GUARD
@pytest.mark.parametrize("nx, most, piece", [(4, 12.8, "a switch's emitter stack in the PCell has 32 Via1 cuts"),
                                             (1, 2.98, "a switch's emitter strap on Metal3 is 1.49 um wide")])
def test_guard_takes_each_size_up_to_its_limit(nx, most, piece):
    quad.sizing(nx, most)

    with pytest.raises(ValueError, match=re.escape(piece)):
        quad.sizing(nx, most + 0.01)


def test_every_piece_is_refused_just_past_its_limit():
    pieces = quad.sizing(4, 9.8)["pieces"]

    assert {piece.layer for piece in pieces} == {"Via1", "Via2", "Via3", "Metal1", "Metal2", "Metal3", "Metal4"}
    for piece in pieces:
        if piece.layer in current.CUT_MA:
            least = current.cuts_for(piece.layer, piece.current_ma)
            check_path([replace(piece, size=least)])
            with pytest.raises(ValueError, match=f"{re.escape(piece.what)} has {least - 1} {piece.layer} cuts"):
                check_path([replace(piece, size=least - 1)])
        else:
            least = math.ceil(piece.current_ma / current.METAL_MA_PER_UM[piece.layer] / tech.DBU - 1e-9)
            check_path([replace(piece, size=least)])
            with pytest.raises(ValueError, match=f"{re.escape(piece.what)} on {piece.layer}"):
                check_path([replace(piece, size=math.floor(least * 0.99))])


def test_cells_carry_the_core_current():
    for parameters in (QUAD, REVERSED):
        data = params.load(Path(parameters))
        assert data["current_ma"] == 9.8
        assert data["nx"] == 4


@pytest.mark.parametrize("parameters", [QUAD, DISTINCT])
def test_via_counts_on_the_gds_carry_the_current(parameters, tmp_path):
    _, layout = built(parameters, tmp_path)
    traced = Traced(layout)
    data = params.load(Path(parameters))
    nets, amps = data["nets"], data["current_ma"]
    pitch = devices.measure("npn13G2", {"Nx": data["nx"]})["size"][0]
    height = traced.top.bbox().height()
    by_name = {device[0]: device for device in quad.DEVICES}

    for name, position in traced.devices.items():
        _, _, collector, emitter = by_name[name]
        column = db.Region(db.Box(position.x - pitch // 2, -height, position.x + pitch // 2, height))
        # The emitter's Via1 cuts are the PCell's own, four rows to an emitter.
        steps = (("Via2", True), ("Via3", True)) if collector.startswith("out") else ()
        for terminal, cut, drawn in ((collector, "Via1", True), *((collector, *step) for step in steps),
                                     (emitter, "Via1", False), (emitter, "Via2", True), (emitter, "Via3", True)):
            shapes = traced.l2n.shapes_of_net(traced.net(nets[terminal]), traced.cuts[cut], True).merged() & column
            assert shapes.count() >= current.cuts_for(cut, amps), (name, terminal, cut)
            if drawn:
                assert len({box.bbox().bottom for box in shapes.each()}) <= VIA_ROWS, (name, terminal, cut)


# TESTBENCH
def test_bench_drives_clk_p_high_and_holds_every_collector(tmp_path):
    out = tmp_path / "quad.sp"
    assert build.main(["bench", REVERSED, str(out)]) == 0
    lines = out.read_text().splitlines()

    assert f"Xdut {' '.join(PORTS[REVERSED])} quad_reversed" in lines
    assert "Vclock_clk_p clk_p 0 -1.22" in lines
    assert "Vclock_clk_n clk_n 0 -1.48" in lines
    for source, net in (("Vout_p", "x_p"), ("Vout_n", "x_n"), ("Vdummy_p", "d_p"), ("Vdummy_n", "d_n")):
        assert f"{source} hold {net} 0" in lines
    assert "Vhold hold 0 -1.25" in lines


# COMMITTED VIEWS
VIEWS = [("schematic", "cells", "spice"), ("bench", "benches/primitives", "sp")]


@pytest.mark.parametrize("cell", ["quad", "quad_reversed"])
@pytest.mark.parametrize("view, folder, suffix", VIEWS)
def test_committed_view_is_current(cell, view, folder, suffix, tmp_path):
    out = tmp_path / f"{cell}.{suffix}"

    assert build.main([view, f"designs/primitives/{cell}.yaml", str(out)]) == 0

    assert out.read_text() == Path(f"{folder}/{cell}.{suffix}").read_text()


@pytest.mark.parametrize("parameters", [QUAD, REVERSED])
def test_rebuild_in_new_process_is_byte_identical(parameters, tmp_path):
    here, fresh = tmp_path / "here.gds", tmp_path / "fresh.gds"
    assert build.main(["layout", parameters, str(here)]) == 0

    result = subprocess.run([sys.executable, "-m", "gaunt.build", "layout", parameters, str(fresh)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    assert here.read_bytes() == fresh.read_bytes()
