from pathlib import Path

import klayout.db as db
import pytest

from gaunt import tech
from gaunt.checks import routes
from gaunt.checks.__main__ import main

CASES = Path("tests/cases/checks")
WIRE = 600
CUT = 190


# SMALL LAYOUTS
def new() -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout, layout.create_cell("routes")


def box(cell: db.Cell, metal: str, x0: int, y0: int, x1: int, y1: int) -> None:
    cell.shapes(cell.layout().layer(*tech.layer(metal))).insert(db.Box(x0, y0, x1, y1))


def label(cell: db.Cell, metal: str, net: str, x: int, y: int) -> None:
    cell.shapes(cell.layout().layer(*tech.layer(metal, "text"))).insert(db.Text(net, db.Trans(x, y)))


def cuts(cell: db.Cell, via: str, x: int, y: int, count: int) -> None:
    for number in range(count):
        left = x + number * 2 * CUT
        box(cell, via, left, y, left + CUT, y + CUT)


def straight(cell: db.Cell, net: str, y: int, length: int, metal: str = "Metal2") -> None:
    box(cell, metal, 0, y, length, y + WIRE)
    label(cell, metal, net, WIRE // 2, y + WIRE // 2)


def write(layout: db.Layout, path: Path) -> Path:
    layout.write(str(path))
    return path


def run(capsys, gds: Path, parameters: str = "routes.yaml") -> tuple[int, list[str]]:
    status = main([str(gds), str(CASES / parameters)])
    return status, capsys.readouterr().out.splitlines()


def measured(cell: db.Cell, net: str) -> routes.Route:
    nets = routes.Nets(cell)
    found, problem = nets.net(net)
    assert problem is None
    return nets.route(net, found)


# LENGTH MEASURE
def test_straight_route_counts_its_length():
    layout, top = new()
    straight(top, "a", 0, 10000)

    assert measured(top, "a").lengths == {"Metal1": 0, "Metal2": 10000, "Metal3": 0, "Metal4": 0, "Metal5": 0, "TopMetal1": 0, "TopMetal2": 0}


def test_bent_route_counts_both_whole_rectangles():
    layout, top = new()
    straight(top, "a", 0, 10000)
    box(top, "Metal2", 9400, 0, 10000, 5000)

    # Centre line 9.7 + 4.7 um; the overlap at the corner counts twice.
    assert measured(top, "a").lengths["Metal2"] == 15000


def test_branch_counts_from_the_edge_of_the_wire_it_leaves():
    layout, top = new()
    straight(top, "a", 0, 10000)
    box(top, "Metal2", 4700, WIRE, 5300, 3000)

    assert measured(top, "a").lengths["Metal2"] == 12400


def test_polygon_is_cut_into_slices():
    layout, top = new()
    corner = db.Polygon([db.Point(0, 0), db.Point(10000, 0), db.Point(10000, 5000), db.Point(9400, 5000),
                         db.Point(9400, WIRE), db.Point(0, WIRE)])
    top.shapes(layout.layer(*tech.layer("Metal2"))).insert(corner)
    label(top, "Metal2", "a", WIRE // 2, WIRE // 2)

    # A 10 um slice and a 0.6 x 4.4 um one.
    assert measured(top, "a").lengths["Metal2"] == 14400


# Outlines of bent wires, each with its length as area over width
def outline(*points: tuple[int, int]) -> db.Polygon:
    return db.Polygon([db.Point(x, y) for x, y in points])


BENT = {
    "thin L": (outline((0, 0), (10000, 0), (10000, 5000), (9400, 5000), (9400, 600), (0, 600)), 14400),
    "wide L": (outline((0, 0), (10000, 0), (10000, 5000), (7000, 5000), (7000, 3000), (0, 3000)), 12000),
    "thin U": (outline((0, 0), (10000, 0), (10000, 5000), (9400, 5000), (9400, 600), (600, 600), (600, 5000),
                       (0, 5000)), 18800),
    "wide U": (outline((0, 0), (10000, 0), (10000, 5000), (7000, 5000), (7000, 3000), (3000, 3000), (3000, 5000),
                       (0, 5000)), 14000),
    "T": (outline((0, 0), (10000, 0), (10000, 600), (5300, 600), (5300, 5000), (4700, 5000), (4700, 600),
                  (0, 600)), 14400),
    "wide Z": (outline((0, 0), (10000, 0), (10000, 8000), (20000, 8000), (20000, 11000), (7000, 11000),
                       (7000, 3000), (0, 3000)), 28000),
}
TURNS = [db.Trans(rotation, mirror, 0, 0) for mirror in (False, True) for rotation in range(4)]


@pytest.mark.parametrize("shape", BENT)
@pytest.mark.parametrize("turn", TURNS, ids=str)
def test_bent_polygon_reads_the_same_length_in_every_orientation(shape, turn):
    polygon, expected = BENT[shape]

    assert routes.length(db.Region(polygon.transformed(turn))) == expected


def test_wide_u_turned_by_90_degrees_in_a_layout():
    polygon, expected = BENT["wide U"]
    layout, top = new()
    for number, turn in enumerate((db.Trans.R0, db.Trans.R90)):
        placed = polygon.transformed(db.Trans(turn, db.Vector(number * 30000, 0)))
        top.shapes(layout.layer(*tech.layer("Metal3"))).insert(placed)
        corner = placed.bbox().p1
        label(top, "Metal3", f"a_{'pn'[number]}", corner.x + 1000, corner.y + 1000)

    # Horizontal trapezoids alone read 15 um upright and 14 um turned.
    assert measured(top, "a_p").lengths["Metal3"] == expected
    assert measured(top, "a_n").lengths["Metal3"] == expected


def test_route_follows_vias_to_other_metals_and_counts_cuts():
    layout, top = new()
    straight(top, "a", 0, 10000)
    box(top, "Metal1", 9000, 0, 10000, 8000)
    cuts(top, "Via1", 9100, 100, 2)
    box(top, "Metal3", 9000, 0, 12000, 1000)
    cuts(top, "Via2", 9100, 300, 1)
    box(top, "Metal3", 20000, 0, 30000, 1000)

    route = measured(top, "a")

    assert route.lengths == {"Metal1": 8000, "Metal2": 10000, "Metal3": 3000, "Metal4": 0, "Metal5": 0, "TopMetal1": 0, "TopMetal2": 0}
    assert route.cuts == {"Via1": 2, "Via2": 1, "Via3": 0, "Via4": 0, "TopVia1": 0, "TopVia2": 0}


# LENGTH LIMITS
@pytest.mark.parametrize("longer, shorter, passes", [
    (100000, 99010, True), (100000, 99000, True), (100000, 98990, False),
    (10000, 9810, True), (10000, 9800, True), (10000, 9790, False),
])
@pytest.mark.parametrize("longer_first", [True, False])
def test_length_limit_is_one_percent_or_two_tenths(tmp_path, capsys, longer, shorter, passes, longer_first):
    layout, top = new()
    first, second = (longer, shorter) if longer_first else (shorter, longer)
    straight(top, "a_p", 0, first)
    straight(top, "a_n", 2000, second)

    status, lines = run(capsys, write(layout, tmp_path / "routes.gds"))

    if passes:
        assert (status, lines) == (0, ["layout checks: pass"])
    else:
        limit = max(longer / 100, 200) / 1000
        assert status == 1
        assert lines == [f"route length: a_p, a_n on Metal2: {first / 1000:.3f} um and {second / 1000:.3f} um "
                         f"differ by {(longer - shorter) / 1000:.3f} um, over the {limit:.3f} um limit",
                         "layout checks: 1 failures"]


def test_length_is_matched_on_each_metal_not_in_total(tmp_path, capsys):
    layout, top = new()
    straight(top, "a_p", 0, 10000, "Metal2")
    straight(top, "a_n", 2000, 10000, "Metal3")

    status, lines = run(capsys, write(layout, tmp_path / "routes.gds"))

    assert status == 1
    assert lines[0].startswith("route length: a_p, a_n on Metal2: 10.000 um and 0.000 um differ by 10.000 um")
    assert lines[1].startswith("route length: a_p, a_n on Metal3: 0.000 um and 10.000 um differ by 10.000 um")
    assert lines[-1] == "layout checks: 2 failures"


# VIAS
@pytest.mark.parametrize("counts", [(3, 2), (2, 3)])
def test_unequal_via_counts_fail(tmp_path, capsys, counts):
    layout, top = new()
    for net, y, count in (("a_p", 0, counts[0]), ("a_n", 4000, counts[1])):
        straight(top, net, y, 10000, "Metal1")
        box(top, "Metal2", 8000, y, 10000, y + WIRE)
        cuts(top, "Via1", 8100, y + 200, count)

    status, lines = run(capsys, write(layout, tmp_path / "routes.gds"))

    assert status == 1
    assert lines == [f"via count: a_p, a_n on Via1: {counts[0]} and {counts[1]} cuts", "layout checks: 1 failures"]


def test_equal_routes_through_vias_pass(tmp_path, capsys):
    layout, top = new()
    for net, y in (("a_p", 0), ("a_n", 4000)):
        straight(top, net, y, 10000, "Metal1")
        box(top, "Metal2", 8000, y, 10000, y + WIRE)
        cuts(top, "Via1", 8100, y + 200, 2)

    assert run(capsys, write(layout, tmp_path / "routes.gds")) == (0, ["layout checks: pass"])


# NETS
def test_net_not_in_the_layout_fails(tmp_path, capsys):
    layout, top = new()
    straight(top, "a_p", 0, 10000)
    straight(top, "a_n", 2000, 10000)

    status, lines = run(capsys, write(layout, tmp_path / "routes.gds"), "missing_net.yaml")

    assert status == 1
    assert lines == ["routes: net x_n has no label in the layout", "layout checks: 1 failures"]


def test_label_off_its_metal_fails(tmp_path, capsys):
    layout, top = new()
    straight(top, "a_p", 0, 10000)
    box(top, "Metal2", 0, 2000, 10000, 2000 + WIRE)
    label(top, "Metal2", "a_n", 20000, 2000)

    status, lines = run(capsys, write(layout, tmp_path / "routes.gds"))

    assert status == 1
    assert lines == ["routes: label a_n at (20.000, 2.000) um lies on no Metal2", "layout checks: 1 failures"]


def test_label_only_in_a_subcell_is_not_a_pin(tmp_path, capsys):
    layout, top = new()
    straight(top, "a_p", 0, 10000)
    inner = layout.create_cell("inner")
    straight(inner, "a_n", 0, 10000)
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans(0, 2000)))

    status, lines = run(capsys, write(layout, tmp_path / "routes.gds"))

    assert status == 1
    assert lines == ["routes: net a_n has no label in the layout", "layout checks: 1 failures"]


def test_shapes_in_subcells_belong_to_the_net_they_touch(tmp_path, capsys):
    layout, top = new()
    inner = layout.create_cell("inner")
    box(inner, "Metal2", 0, 0, 2000, WIRE)
    for y in (0, 2000):
        top.insert(db.CellInstArray(inner.cell_index(), db.Trans(9000, y)))
    straight(top, "a_p", 0, 10000)
    straight(top, "a_n", 2000, 10000)

    assert measured(top, "a_p").lengths["Metal2"] == 12000
    assert run(capsys, write(layout, tmp_path / "routes.gds")) == (0, ["layout checks: pass"])


def test_labels_of_one_name_on_two_nets_fail(tmp_path, capsys):
    layout, top = new()
    straight(top, "a_p", 0, 10000)
    straight(top, "a_p", 4000, 10000)
    straight(top, "a_n", 2000, 10000)

    status, lines = run(capsys, write(layout, tmp_path / "routes.gds"))

    assert status == 1
    assert lines == ["routes: labels a_p lie on 2 unconnected nets, at (0.300, 0.300) um and (0.300, 4.300) um",
                     "layout checks: 1 failures"]


def test_shorted_pair_fails(tmp_path, capsys):
    layout, top = new()
    straight(top, "a_p", 0, 10000)
    straight(top, "a_n", 2000, 10000)
    box(top, "Metal2", 9000, 0, 10000, 2000 + WIRE)

    status, lines = run(capsys, write(layout, tmp_path / "routes.gds"))

    assert status == 1
    assert lines == ["routes: a_p and a_n are one net", "layout checks: 1 failures"]


def test_missing_gds_fails(tmp_path, capsys):
    status = main([str(tmp_path / "routes.gds"), str(CASES / "routes.yaml")])

    captured = capsys.readouterr()
    assert status == 2
    assert "no such GDS file" in captured.err
    assert captured.out.splitlines() == ["layout checks: not run"]


def test_gds_without_the_named_top_cell_fails(tmp_path, capsys):
    layout = db.Layout()
    straight(layout.create_cell("other"), "a_p", 0, 10000)

    status = main([str(write(layout, tmp_path / "routes.gds")), str(CASES / "routes.yaml")])

    assert status == 2
    assert "no cell routes (top cells: other)" in capsys.readouterr().err


def test_unreadable_gds_fails(tmp_path, capsys):
    garbled = tmp_path / "routes.gds"
    garbled.write_bytes(b"not a layout\n")

    status = main([str(garbled), str(CASES / "routes.yaml")])

    assert status == 2
    assert "not a readable layout" in capsys.readouterr().err


def test_top_metal_routes_are_traced(tmp_path, capsys):
    layout, top = new()
    straight(top, "a_p", 0, 100000, "TopMetal1")
    straight(top, "a_n", 5000, 120000, "TopMetal1")

    status, lines = run(capsys, write(layout, tmp_path / "routes.gds"))

    assert status == 1
    assert any("TopMetal1" in line for line in lines)
