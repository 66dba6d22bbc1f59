import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Rect

from gaunt import gds, params, tech
from gaunt.checks import rings
from gaunt.checks.__main__ import main
from gaunt.checks.layout import read
from gaunt.primitives import KINDS

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = Path("tests/cases/checks")
EQUAL_PAIR = "designs/primitives/degpair_eq.yaml"
GAP = 5000  # between the two pairs
WIDTH = 1000  # ring width
DEVICE = 2000  # TRANS box side
WIRE = 600


# TWO DEGENERATED PAIRS
def two_pairs() -> tuple[Design, Design]:
    """Two placements of degpair_eq, gm1 as drawn and gm2 mirrored, so that names are read through a transform."""
    pair = KINDS["degenerated_pair"].layout(params.load(EQUAL_PAIR))
    template = gds.template(pair)
    width = int(template.size()[0])
    top = Design(name="two_pairs", libname="gaunt")
    grid = tech.placement_grid()
    top.place(template.generate(name="gm1"), grid, [0, 0])
    top.place(template.generate(name="gm2", transform="MY"), grid, [(2 * width + GAP) // tech.PLACEMENT_PITCH, 0])
    return top, pair


def write_two_pairs(path: Path) -> Path:
    top, pair = two_pairs()
    return gds.write(top, path, cells=[pair])


@pytest.fixture(scope="module")
def placed(tmp_path_factory) -> Path:
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK", "ihp-sg13g2")
        patch.chdir(REPOSITORY)
        return write_two_pairs(tmp_path_factory.mktemp("two_pairs") / "two_pairs.gds")


def run(capsys, gds_path: Path, parameters: str, *extra: str) -> tuple[int, list[str]]:
    status = main([str(gds_path), str(CASES / parameters), *extra])
    return status, capsys.readouterr().out.splitlines()


def test_two_placements_of_one_pair_give_distinct_names(placed):
    _, top = read(placed, "two_pairs")

    names = sorted(name for name, _ in rings.labels(top))

    assert len(names) == len(set(names)) == 16
    assert names[:8] == ["gm1/QA0", "gm1/QA3", "gm1/QA4", "gm1/QA7", "gm1/QB1", "gm1/QB2", "gm1/QB5", "gm1/QB6"]
    assert names[8:] == [name.replace("gm1", "gm2") for name in names[:8]]


def test_two_placements_pass_both_checks(placed, capsys):
    status, lines = run(capsys, placed, "two_pairs.yaml", "--figures")

    assert lines[-1] == "layout checks: pass"
    assert status == 0
    for pair in ("gm1/c_p, gm1/c_n on Via1", "gm2/e_p, gm2/e_n on Via2", "gm1/b_p, gm2/b_p on Metal3"):
        assert any(line.startswith(f"routes: {pair}") for line in lines)


def test_pair_split_over_the_two_placements_fails(placed, capsys):
    status, lines = run(capsys, placed, "two_pairs_split.yaml")

    assert status == 1
    assert lines[0].startswith("rings: group pair gm1/QA*, gm2/QB* is split over 2 rings")
    assert lines[-1] == "layout checks: 1 failures"


def test_flat_patterns_match_nothing_under_subcells(placed, capsys):
    status, lines = run(capsys, placed, "two_pairs_flat.yaml")

    assert status == 1
    assert lines == ["rings: group pair QA*, QB*: QA* matches no device",
                     "rings: group pair QA*, QB*: QB* matches no device", "layout checks: 2 failures"]


def test_placements_carry_their_names_and_share_one_cell(placed):
    layout, top = read(placed, "two_pairs")

    placements = sorted((inst.cell.name, inst.property(gds.INSTANCE_NAME)) for inst in top.each_inst())

    assert placements == [("degpair_eq", "gm1"), ("degpair_eq", "gm2")]
    assert [cell.name for cell in layout.each_cell()].count("degpair_eq") == 1


# WRITER
def test_hierarchical_gds_is_byte_identical(tmp_path, placed):
    again = write_two_pairs(tmp_path / "again.gds")

    assert again.read_bytes() == placed.read_bytes()


def test_hierarchical_gds_is_byte_identical_in_a_new_process(tmp_path, placed):
    fresh = tmp_path / "fresh.gds"
    script = f"from tests.test_hierarchy import write_two_pairs; write_two_pairs({str(fresh)!r})"
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, cwd=REPOSITORY)
    assert result.returncode == 0, result.stderr[-2000:]

    assert fresh.read_bytes() == placed.read_bytes()


def unit(name: str, right: int = 2000) -> Design:
    design = Design(name=name, libname="gaunt")
    design.append(Rect(xy=np.array([[0, 0], [right, 600]]), layer=["Metal2", "drawing"]))
    return design


def holder(*cells: Design, name: str | None = "u1") -> Design:
    top = Design(name="holder", libname="gaunt")
    for number, cell in enumerate(cells):
        inst = gds.template(cell).generate(name=name if number == 0 else f"{name}_{number}")
        inst.xy = np.array([0, 2000 * number])
        top.append(inst)
    return top


def test_subcell_that_was_not_given_is_refused(tmp_path):
    with pytest.raises(ValueError, match="cell unit was not given"):
        gds.write(holder(unit("unit")), tmp_path / "holder.gds")
    assert sorted(tmp_path.iterdir()) == []


def test_cell_name_given_twice_with_different_contents_is_refused(tmp_path):
    with pytest.raises(ValueError, match="cell unit is given twice with different contents"):
        gds.write(holder(unit("unit")), tmp_path / "holder.gds", cells=[unit("unit"), unit("unit", right=3000)])
    assert sorted(tmp_path.iterdir()) == []


def test_cell_given_twice_alike_is_written_once(tmp_path):
    path = gds.write(holder(unit("unit")), tmp_path / "holder.gds", cells=[unit("unit"), unit("unit")])

    layout, top = read(path, "holder")
    assert [cell.name for cell in layout.each_cell()].count("unit") == 1
    assert [inst.property(gds.INSTANCE_NAME) for inst in top.each_inst()] == ["u1"]


@pytest.mark.parametrize("name", [None, "u/1"])
def test_subcell_instance_without_a_plain_name_is_refused(tmp_path, name):
    cell = unit("unit")

    with pytest.raises(ValueError, match="is not a plain name"):
        gds.write(holder(cell, name=name), tmp_path / "holder.gds", cells=[cell])


def test_cell_that_holds_itself_is_refused(tmp_path):
    cell = unit("unit")
    cell.append(gds.template(unit("unit")).generate(name="again"))

    with pytest.raises(ValueError, match="cell unit holds itself"):
        gds.write(holder(cell), tmp_path / "holder.gds", cells=[cell])


def test_subcell_is_placed_by_its_lower_left_corner(tmp_path):
    cell = unit("unit")
    cell.append(Rect(xy=np.array([[-1000, -500], [0, 0]]), layer=["Metal2", "drawing"]))
    inst = gds.template(cell).generate(name="u1")
    inst.xy = np.array([10000, 20000])
    top = Design(name="holder", libname="gaunt")
    top.append(inst)

    layout, written = read(gds.write(top, tmp_path / "holder.gds", cells=[cell]), "holder")

    assert written.bbox() == db.Box(10000, 20000, 13000, 21100)
    assert inst.bbox.tolist() == [[10000, 20000], [13000, 21100]]


# SMALL HIERARCHICAL LAYOUTS
def new(top: str) -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout, layout.create_cell(top)


def shapes(cell: db.Cell, name: str, purpose: str = "drawing") -> db.Shapes:
    return cell.shapes(cell.layout().layer(*tech.layer(name, purpose)))


def ring(cell: db.Cell, hole: tuple[int, int, int, int]) -> None:
    x0, y0, x1, y1 = hole
    for name in ("Activ", "pSD", "Metal1"):
        for box in ((x0 - WIDTH, y0 - WIDTH, x1 + WIDTH, y0), (x0 - WIDTH, y1, x1 + WIDTH, y1 + WIDTH),
                    (x0 - WIDTH, y0, x0, y1), (x1, y0, x1 + WIDTH, y1)):
            shapes(cell, name).insert(db.Box(*box))
    for x in range(x0, x1, 500):
        shapes(cell, "Cont").insert(db.Box(x, y0 - 580, x + 160, y0 - 420))


def npn(layout: db.Layout) -> db.Cell:
    """A leaf cell with a device's TRANS box and the PCell's own texts."""
    cell = layout.create_cell("npn13G2")
    shapes(cell, "TRANS").insert(db.Box(-DEVICE // 2, -DEVICE // 2, DEVICE // 2, DEVICE // 2))
    for text in ("npn13G2", "C"):
        shapes(cell, "TEXT").insert(db.Text(text, db.Trans(0, 0)))
    return cell


def pair_cell(layout: db.Layout, name: str = "pair", labels: tuple[str, str] = ("QA", "QB")) -> db.Cell:
    cell = layout.create_cell(name)
    device = layout.cell("npn13G2") or npn(layout)
    ring(cell, (0, 0, 10000, 4000))
    for label, x in zip(labels, (2500, 7500)):
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(x, 2000)))
        shapes(cell, "TEXT").insert(db.Text(label, db.Trans(x, 2000)))
    return cell


def place(top: db.Cell, cell: db.Cell, x: int, name: str | None) -> None:
    inst = top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
    if name is not None:
        inst.set_property(gds.INSTANCE_NAME, name)


def write(layout: db.Layout, path: Path) -> Path:
    layout.write(str(path))
    return path


def test_labels_are_named_by_the_instance_property(tmp_path, capsys):
    layout, top = new("top")
    cell = pair_cell(layout)
    place(top, cell, 0, "gm1")
    place(top, cell, 20000, "gm2")

    assert run(capsys, write(layout, tmp_path / "top.gds"), "placed_pair.yaml") == (0, ["layout checks: pass"])


def test_label_repeated_within_one_subcell_fails(tmp_path, capsys):
    layout, top = new("top")
    cell = pair_cell(layout, labels=("QA", "QA"))
    place(top, cell, 0, "gm1")
    place(top, cell, 20000, "gm2")

    status, lines = run(capsys, write(layout, tmp_path / "top.gds"), "placed_pair.yaml")

    assert status == 1
    assert lines[:2] == ["label: gm1/QA names 2 devices, at (2.500, 2.000) um and (7.500, 2.000) um",
                         "label: gm2/QA names 2 devices, at (22.500, 2.000) um and (27.500, 2.000) um"]
    assert "rings: group pair gm1/QA, gm1/QB: gm1/QB matches no device" in lines


def test_placements_without_names_are_named_by_their_cell(tmp_path, capsys):
    layout, top = new("top")
    cell = pair_cell(layout)
    place(top, cell, 0, None)
    place(top, cell, 20000, None)

    status, lines = run(capsys, write(layout, tmp_path / "top.gds"), "placed_pair.yaml")

    assert status == 1
    assert lines[0] == "label: pair/QA names 2 devices, at (2.500, 2.000) um and (22.500, 2.000) um"
    assert lines[1] == "label: pair/QB names 2 devices, at (7.500, 2.000) um and (27.500, 2.000) um"


def test_one_cell_a_placement_needs_no_names(tmp_path):
    layout, top = new("top")
    place(top, pair_cell(layout, "pair_1"), 0, None)
    place(top, pair_cell(layout, "pair_2"), 20000, None)

    _, written = read(write(layout, tmp_path / "top.gds"), "top")

    assert sorted(name for name, _ in rings.labels(written)) == ["pair_1/QA", "pair_1/QB", "pair_2/QA", "pair_2/QB"]


def routes_cell(layout: db.Layout, lengths: tuple[int, int]) -> db.Cell:
    """Two labelled Metal2 wires, and a subcell so that the cell is no leaf."""
    cell = layout.create_cell("inner")
    tap = layout.create_cell("tap")
    shapes(tap, "Activ").insert(db.Box(0, 0, 780, 780))
    cell.insert(db.CellInstArray(tap.cell_index(), db.Trans(0, 10000)))
    for net, y, length in (("a_p", 0, lengths[0]), ("a_n", 2000, lengths[1])):
        shapes(cell, "Metal2").insert(db.Box(0, y, length, y + WIRE))
        shapes(cell, "Metal2", "text").insert(db.Text(net, db.Trans(WIRE // 2, y + WIRE // 2)))
    return cell


@pytest.mark.parametrize("lengths", [(10000, 10000), (10000, 9000), (9000, 10000)])
def test_pin_labels_under_a_placement_are_traced(tmp_path, capsys, lengths):
    layout, top = new("routes")
    place(top, routes_cell(layout, lengths), 5000, "x1")

    status, lines = run(capsys, write(layout, tmp_path / "routes.gds"), "placed_routes.yaml")

    if lengths[0] == lengths[1]:
        assert (status, lines) == (0, ["layout checks: pass"])
    else:
        assert status == 1
        assert lines[0].startswith(f"route length: x1/a_p, x1/a_n on Metal2: {lengths[0] / 1000:.3f} um and "
                                   f"{lengths[1] / 1000:.3f} um differ by 1.000 um")


def test_garbled_hierarchical_net_name_is_refused(tmp_path, capsys):
    layout, top = new("routes")
    place(top, routes_cell(layout, (10000, 10000)), 0, "x1")

    status = main([str(write(layout, tmp_path / "routes.gds")), str(CASES / "bad_path.yaml")])

    captured = capsys.readouterr()
    assert status == 2
    assert "must be two net names" in captured.err
