import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gaunt import build, tech
from gaunt.checks.__main__ import main

CASES = Path("tests/cases/checks")
WIDTH = 1000  # ring width
DEVICE = 2000  # TRANS box side


# SMALL LAYOUTS
def new(top: str) -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout, layout.create_cell(top)


def shapes(cell: db.Cell, name: str) -> db.Shapes:
    return cell.shapes(cell.layout().layer(*tech.layer(name)))


def ring(cell: db.Cell, hole: tuple[int, int, int, int], leave_out: str | None = None,
         layers=("Activ", "pSD", "Metal1"), contacts: bool = True) -> None:
    """Four rectangles on each layer around the hole, with a row of contacts along the bottom."""
    x0, y0, x1, y1 = hole
    sides = {"bottom": (x0 - WIDTH, y0 - WIDTH, x1 + WIDTH, y0), "top": (x0 - WIDTH, y1, x1 + WIDTH, y1 + WIDTH),
             "left": (x0 - WIDTH, y0, x0, y1), "right": (x1, y0, x1 + WIDTH, y1)}
    for name in layers:
        for side, box in sides.items():
            if side != leave_out:
                shapes(cell, name).insert(db.Box(*box))
    if contacts:
        for x in range(x0, x1, 500):
            shapes(cell, "Cont").insert(db.Box(x, y0 - 580, x + 160, y0 - 420))


def device(cell: db.Cell, x: int, y: int, *names: str) -> None:
    shapes(cell, "TRANS").insert(db.Box(x - DEVICE // 2, y - DEVICE // 2, x + DEVICE // 2, y + DEVICE // 2))
    for name in names:
        shapes(cell, "TEXT").insert(db.Text(name, db.Trans(x, y)))


def write(layout: db.Layout, path: Path) -> Path:
    layout.write(str(path))
    return path


def run(capsys, gds: Path, parameters: str, *extra: str) -> tuple[int, list[str]]:
    status = main([str(gds), str(CASES / parameters), *extra])
    return status, capsys.readouterr().out.splitlines()


# GROUPS THAT PASS
def test_quad_ring_and_one_device_bias_ring_pass(tmp_path, capsys):
    layout, top = new("quad")
    ring(top, (0, 0, 20000, 6000))
    for number, x in enumerate((2500, 7500, 12500, 17500)):
        device(top, x, 3000, f"QS{number}")
    ring(top, (30000, 0, 36000, 6000))
    device(top, 33000, 3000, "QR")

    status, lines = run(capsys, write(layout, tmp_path / "quad.gds"), "quad.yaml")

    assert lines == ["layout checks: pass"]
    assert status == 0


def test_pcell_texts_in_a_device_cell_are_not_labels(tmp_path, capsys):
    layout, top = new("pair")
    pcell = layout.create_cell("npn13G2")
    device(pcell, 0, 0, "npn13G2", "C")
    ring(top, (0, 0, 10000, 4000))
    for name, x in (("QA", 2500), ("QB", 7500)):
        top.insert(db.CellInstArray(pcell.cell_index(), db.Trans(x, 2000)))
        shapes(top, "TEXT").insert(db.Text(name, db.Trans(x, 2000)))

    status, lines = run(capsys, write(layout, tmp_path / "pair.gds"), "pair.yaml")

    assert lines == ["layout checks: pass"]
    assert status == 0


# RING FAILURES
def test_pair_split_over_two_rings_fails(tmp_path, capsys):
    layout, top = new("pair")
    ring(top, (0, 0, 4000, 4000))
    device(top, 2000, 2000, "QA")
    ring(top, (8000, 0, 12000, 4000))
    device(top, 10000, 2000, "QB")

    status, lines = run(capsys, write(layout, tmp_path / "pair.gds"), "pair.yaml")

    assert status == 1
    assert len(lines) == 2
    assert lines[0].startswith("rings: group pair QA*, QB* is split over 2 rings")
    assert "QA in hole (0.000, 0.000; 4.000, 4.000) um" in lines[0]
    assert "QB in hole (8.000, 0.000; 12.000, 4.000) um" in lines[0]
    assert lines[-1] == "layout checks: 1 failures"


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_ring_with_one_segment_left_out_prints_ring_open(tmp_path, capsys, side):
    layout, top = new("pair")
    ring(top, (0, 0, 10000, 4000), leave_out=side)
    device(top, 2500, 2000, "QA")
    device(top, 7500, 2000, "QB")

    status, lines = run(capsys, write(layout, tmp_path / "pair.gds"), "pair.yaml")

    assert status == 1
    assert lines == ["ring open: QA at (2.500, 2.000) um lies in no closed substrate ring",
                     "ring open: QB at (7.500, 2.000) um lies in no closed substrate ring",
                     "layout checks: 2 failures"]


@pytest.mark.parametrize("layers, contacts", [(("Activ", "pSD", "Metal1"), False), (("Activ", "pSD"), True),
                                              (("Activ", "Metal1"), True), (("pSD", "Metal1"), True)])
def test_ring_without_contacts_metal_or_one_implant_layer_is_no_ring(tmp_path, capsys, layers, contacts):
    layout, top = new("pair")
    ring(top, (0, 0, 10000, 4000), layers=layers, contacts=contacts)
    device(top, 2500, 2000, "QA")
    device(top, 7500, 2000, "QB")

    status, lines = run(capsys, write(layout, tmp_path / "pair.gds"), "pair.yaml")

    assert status == 1
    assert [line.split(":")[0] for line in lines[:-1]] == ["ring open", "ring open"]


def test_device_inside_two_nested_rings_fails(tmp_path, capsys):
    layout, top = new("pair")
    ring(top, (0, 0, 10000, 4000))
    ring(top, (-3000, -3000, 13000, 7000))
    device(top, 2500, 2000, "QA")
    device(top, 7500, 2000, "QB")

    status, lines = run(capsys, write(layout, tmp_path / "pair.gds"), "pair.yaml")

    assert status == 1
    assert lines[0] == ("rings: QA at (2.500, 2.000) um lies in 2 nested rings, holes (-3.000, -3.000; 13.000, 7.000) um "
                        "and (0.000, 0.000; 10.000, 4.000) um")
    assert lines[1].startswith("rings: QB at (7.500, 2.000) um lies in 2 nested rings")
    assert lines[-1] == "layout checks: 2 failures"


def test_device_across_the_ring_is_in_no_ring(tmp_path, capsys):
    layout, top = new("pair")
    ring(top, (0, 0, 10000, 4000))
    device(top, 2500, 2000, "QA")
    device(top, 10000, 2000, "QB")

    status, lines = run(capsys, write(layout, tmp_path / "pair.gds"), "pair.yaml")

    assert status == 1
    assert lines == ["ring open: QB at (10.000, 2.000) um lies in no closed substrate ring", "layout checks: 1 failures"]


# LABELS AND PATTERNS
def label_case(tmp_path, capsys, parameters="pair.yaml", extra=None):
    layout, top = new("pair")
    ring(top, (0, 0, 15000, 4000))
    device(top, 2500, 2000, "QA")
    device(top, 7500, 2000, "QB")
    if extra:
        extra(top)
    return run(capsys, write(layout, tmp_path / "pair.gds"), parameters)


def test_label_case_passes_as_drawn(tmp_path, capsys):
    assert label_case(tmp_path, capsys) == (0, ["layout checks: pass"])


def test_budget_beside_the_rings_is_left_to_make_parasitics(tmp_path, capsys):
    assert label_case(tmp_path, capsys, "pair_budget.yaml") == (0, ["layout checks: pass"])


@pytest.mark.parametrize("extra, finding", [
    (lambda top: shapes(top, "TEXT").insert(db.Text("QC", db.Trans(12500, 2000))),
     "label: QC at (12.500, 2.000) um lies on no npn13G2"),
    (lambda top: device(top, 12500, 2000), "label: npn13G2 at (12.500, 2.000) um has no label"),
    (lambda top: device(top, 12500, 2000, "QB2", "QC"), "label: npn13G2 at (12.500, 2.000) um has 2 labels (QB2, QC)"),
    (lambda top: device(top, 12500, 2000, "QB"), "label: QB names 2 devices, at (7.500, 2.000) um and (12.500, 2.000) um"),
])
def test_bad_device_labels_fail(tmp_path, capsys, extra, finding):
    status, lines = label_case(tmp_path, capsys, extra=extra)

    assert status == 1
    assert lines == [finding, "layout checks: 1 failures"]


def test_pattern_that_matches_nothing_fails(tmp_path, capsys):
    status, lines = label_case(tmp_path, capsys, "unmatched.yaml")

    assert status == 1
    assert lines == ["rings: group pair QA*, QC*: QC* matches no device", "layout checks: 1 failures"]


# BAD INPUTS
@pytest.mark.parametrize("parameters, message", [
    ("garbled.yaml", "not valid YAML"), ("no_checks.yaml", "no checks section"),
    ("unknown_kind.yaml", "kind 'triple' is not one of pair, quad, bias"),
    ("one_net_pair.yaml", "must be two net names"), ("unknown_section.yaml", "checks takes rings, routes, density, paths and budget"),
    ("absent.yaml", "no such parameter file"),
    ("budget_only.yaml", "checks gives no layout check, only a budget"),
    ("garbled_budget.yaml", "budget line collector must give max_ff"),
])
def test_bad_parameter_file_fails(tmp_path, capsys, parameters, message):
    layout, top = new("pair")
    ring(top, (0, 0, 10000, 4000))
    device(top, 2500, 2000, "QA")
    device(top, 7500, 2000, "QB")

    status = main([str(write(layout, tmp_path / "pair.gds")), str(CASES / parameters)])

    captured = capsys.readouterr()
    assert status == 2
    assert message in captured.err
    assert captured.out.splitlines()[-1] == "layout checks: not run"


def test_missing_gds_fails(tmp_path, capsys):
    status = main([str(tmp_path / "absent.gds"), str(CASES / "pair.yaml")])

    assert status == 2
    assert "no such GDS file" in capsys.readouterr().err


@pytest.mark.parametrize("extra", [[], ["--top", "other"]])
def test_gds_without_the_named_top_cell_fails(tmp_path, capsys, extra):
    layout, top = new("quad")
    ring(top, (0, 0, 4000, 4000))
    device(top, 2000, 2000, "QA")

    status = main([str(write(layout, tmp_path / "quad.gds")), str(CASES / "pair.yaml"), *extra])

    assert status == 2
    assert "no cell" in capsys.readouterr().err


def test_top_option_overrides_the_cell_name(tmp_path, capsys):
    layout, top = new("renamed")
    ring(top, (0, 0, 10000, 4000))
    device(top, 2500, 2000, "QA")
    device(top, 7500, 2000, "QB")

    status, lines = run(capsys, write(layout, tmp_path / "renamed.gds"), "pair.yaml", "--top", "renamed")

    assert (status, lines) == (0, ["layout checks: pass"])


# THE DEGENERATED PAIR
@pytest.fixture
def degpair(tmp_path) -> Path:
    out = tmp_path / "degpair_eq.gds"
    assert build.main(["layout", "designs/primitives/degpair_eq.yaml", str(out)]) == 0
    return out


def test_degenerated_pair_passes_both_checks(degpair, capsys):
    status, lines = run(capsys, degpair, "degpair_eq.yaml", "--figures")

    assert lines[-1] == "layout checks: pass"
    assert status == 0
    for net in ("c_p, c_n", "b_p, b_n", "e_p, e_n"):
        assert any(line.startswith(f"routes: {net} on Via1") for line in lines)


def test_degenerated_pair_with_a_gap_in_its_ring_prints_ring_open(degpair):
    layout = db.Layout()
    layout.read(str(degpair))
    top = layout.cell("degpair_eq")
    tap = db.Region(top.shapes(layout.layer(*tech.layer("Activ"))))
    outer = tap.bbox()
    middle = outer.center().y
    gap = db.Region(db.Box(outer.left - 500, middle - 1000, outer.left + WIDTH + 500, middle + 1000))
    for name in ("Activ", "pSD", "Metal1", "Cont"):
        index = layout.layer(*tech.layer(name))
        kept = db.Region(top.shapes(index)) - gap
        top.shapes(index).clear()
        top.shapes(index).insert(kept)
    broken = degpair.with_name("gap.gds")
    layout.write(str(broken))

    # Through the module's entry point, as make runs it.
    result = subprocess.run([sys.executable, "-m", "gaunt.checks", str(broken), str(CASES / "degpair_eq.yaml")],
                            capture_output=True, text=True, check=False)

    assert result.returncode == 1
    opened = [line for line in result.stdout.splitlines() if line.startswith("ring open: ")]
    assert sorted(line.split()[2] for line in opened) == ["QA0", "QA3", "QA4", "QA7", "QB1", "QB2", "QB5", "QB6"]
    assert result.stdout.splitlines()[-1] == "layout checks: 8 failures"


def test_quad_group_of_three_devices_fails(tmp_path, capsys):
    layout, top = new("quad")
    ring(top, (0, 0, 20000, 6000))
    for number, x in enumerate((2500, 7500, 12500)):
        device(top, x, 3000, f"QS{number}")
    ring(top, (30000, 0, 36000, 6000))
    device(top, 33000, 3000, "QR")

    status, lines = run(capsys, write(layout, tmp_path / "quad.gds"), "quad.yaml")

    assert any("holds 3 devices, which is no quad" in line for line in lines)
    assert status == 1


@pytest.mark.parametrize("parameters", ["empty_routes.yaml", "empty_rings.yaml"])
def test_section_that_lists_nothing_fails(tmp_path, capsys, parameters):
    layout, top = new("pair")
    ring(top, (0, 0, 10000, 4000))
    device(top, 2500, 2000, "QA")

    status, lines = run(capsys, write(layout, tmp_path / "pair.gds"), parameters)

    assert status != 0
    assert lines[-1] == "layout checks: not run"


# TAIL GROUPS
@pytest.mark.parametrize("order, finding", [
    ("pnnppnnp", None),
    ("pnnp", None),
    ("pnnppn", "rings: group tail Qp*, Qn* holds 6 devices, which is no tail"),
    ("pnnppnn", "rings: group tail Qp*, Qn* holds 7 devices, which is no tail"),
])
def test_tail_group_holds_whole_abba_blocks(tmp_path, capsys, order, finding):
    layout, top = new("tail")
    ring(top, (0, 0, 5000 * len(order), 4000))
    seen = {"p": 0, "n": 0}
    for number, tail in enumerate(order):
        device(top, 2500 + 5000 * number, 2000, f"Q{tail}{seen[tail]}")
        seen[tail] += 1

    status, lines = run(capsys, write(layout, tmp_path / "tail.gds"), "tail.yaml")

    if finding is None:
        assert (status, lines) == (0, ["layout checks: pass"])
    else:
        assert (status, lines) == (1, [finding, "layout checks: 1 failures"])
