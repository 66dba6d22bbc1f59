import copy
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from gaunt import tech
from gaunt.blocks import amux_core

DESIGN = Path("designs/amux_core/design.yaml")


@pytest.fixture(scope="module")
def built(tmp_path_factory) -> Path:
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK", "ihp-sg13g2")
        patch.chdir(Path(__file__).resolve().parent.parent)
        out = tmp_path_factory.mktemp("core") / "amux_core.gds"
        assert amux_core.main(["layout", str(DESIGN), str(out)]) == 0
    return out


def variant(tmp_path: Path, change) -> Path:
    data = yaml.safe_load(DESIGN.read_text())
    change(data)
    path = tmp_path / "design.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def refused(tmp_path: Path, capsys, change) -> str:
    out = tmp_path / "core.gds"
    assert amux_core.main(["layout", str(variant(tmp_path, change)), str(out)]) == 1
    assert not out.exists()
    return capsys.readouterr().err


# VIEWS
def test_every_port_is_labelled_on_metal_in_the_top_cell(built):
    layout = db.Layout()
    layout.read(str(built))
    top = layout.top_cell()
    found = set()
    for metal in [*tech.METALS, "TopMetal1"]:
        index = layout.find_layer(*tech.layer(metal, "text"))
        if index is None:
            continue
        found |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}

    assert set(amux_core.PORTS) <= found


def test_every_primitive_is_a_subcell_named_by_its_instance(built):
    layout = db.Layout()
    layout.read(str(built))
    names = {instance.property(61) for instance in layout.top_cell().each_inst()}

    assert set(amux_core.CELLS) <= names


def test_rebuild_in_a_new_process_is_byte_identical(built, tmp_path):
    again = tmp_path / "again.gds"
    done = subprocess.run([sys.executable, "-m", "gaunt.blocks.amux_core", "layout", str(DESIGN), str(again)],
                          capture_output=True, text=True)

    assert done.returncode == 0, done.stderr
    assert again.read_bytes() == built.read_bytes()


def test_layout_is_mirror_symmetric_in_its_cells(built):
    layout = db.Layout()
    layout.read(str(built))
    outlines = {instance.property(61): instance.bbox() for instance in layout.top_cell().each_inst()
                if instance.property(61) in amux_core.CELLS}

    for west, east in (("tail1", "tail2"), ("gm1", "gm2"), ("quad1", "quad2"), ("cascode_dummy1", "cascode_dummy2"),
                       ("load_dm1n", "load_dm2n"), ("load_dm1p", "load_dm2p"), ("load_out_p", "load_out_n")):
        assert outlines[west].left == -outlines[east].right
        assert (outlines[west].bottom, outlines[west].top) == (outlines[east].bottom, outlines[east].top)


# REFUSALS
def test_route_pair_naming_a_net_the_core_lacks_is_refused(tmp_path, capsys):
    def change(data):
        data["checks"]["routes"].append(["gm1/g1p", "gm1/nowhere"])

    assert "checks.routes: gm1/nowhere is no net of the core" in refused(tmp_path, capsys, change)


def test_ring_group_naming_a_cell_the_core_lacks_is_refused(tmp_path, capsys):
    def change(data):
        data["checks"]["rings"].append({"kind": "pair", "devices": ["gm3/QA*", "gm3/QB*"]})

    assert "checks.rings: 'gm3/QA*' names no cell of the core" in refused(tmp_path, capsys, change)


def test_pin_on_an_edge_that_does_not_exist_is_refused(tmp_path, capsys):
    def change(data):
        data["layout"]["pins"]["out_p"] = "top"

    assert "layout.pins.out_p = 'top' is no edge" in refused(tmp_path, capsys, change)


def test_pin_missing_is_refused(tmp_path, capsys):
    def change(data):
        del data["layout"]["pins"]["vee"]

    assert "layout.pins must give an edge for each of" in refused(tmp_path, capsys, change)


def test_cell_placed_twice_or_not_at_all_is_refused(tmp_path, capsys):
    def change(data):
        data["layout"]["rows"][3]["cells"] = ["cascode_out", "cascode_out", "cascode_dummy2"]

    message = refused(tmp_path, capsys, change)
    assert "missing ['cascode_dummy1']" in message and "twice ['cascode_out']" in message


@pytest.mark.parametrize("given, problem", [([-76.55, 0.0], "layout.rows[4].x must give a centre for each cell"),
                                            ([-76.55, "middle", 76.55], "layout.rows[4].x: 'middle' is not a position")])
def test_row_centres_that_do_not_fit_the_cells_are_refused(given, problem, tmp_path, capsys):
    def change(data):
        data["layout"]["rows"][3]["x"] = given

    assert problem in refused(tmp_path, capsys, change)


def test_row_both_over_and_at_centres_is_refused(tmp_path, capsys):
    def change(data):
        data["layout"]["rows"][2]["x"] = [-60.0, 60.0]

    assert "layout.rows[3] must give cells and space, and may give over or x" in refused(tmp_path, capsys, change)


def test_dummy_cascodes_off_their_switches_are_refused(tmp_path, capsys):
    def change(data):
        data["layout"]["rows"][3]["x"] = [-72.0, 0.0, 72.0]

    message = refused(tmp_path, capsys, change)
    assert "cascode_dummy1's d1p pad does not stand over quad1's d1p strap" in message


# The npn13G2 PCell's own emitter vias carry 12.8 mA at Nx = 4, under the 14 mA of ICMAX.
def test_switch_current_just_over_the_emitter_vias_is_refused(tmp_path, capsys):
    def change(data):
        data["currents"]["switch"] = 12.81

    message = refused(tmp_path, capsys, change)
    assert "cell quad1 (switching_quad)" in message and "32 Via1 cuts and carries at most 12.8 mA" in message


def test_switch_current_up_to_the_emitter_vias_builds(tmp_path):
    def change(data):
        data["currents"].update(switch=12.8, gm_instance=3.2)

    assert amux_core.main(["layout", str(variant(tmp_path, change)), str(tmp_path / "core.gds")]) == 0


def test_quad_with_crossed_collectors_builds_with_the_x_tracks_changing_places(built, tmp_path):
    def change(data):
        for side, net, dummy in (("p", "x_p", "d2p"), ("n", "x_n", "d2n")):
            data["switches"][f"gm2_{side}"].update(out=net, dummy=dummy)

    def crossing(path: Path) -> bool:
        layout = db.Layout()
        layout.read(str(path))
        index = layout.find_layer(*tech.layer("Metal5"))
        west_of_the_cascodes = db.Region(db.Box(-36000, 120000, -20000, 135000))
        return not db.Region(layout.top_cell().shapes(index)).interacting(west_of_the_cascodes).is_empty()

    out = tmp_path / "core.gds"
    assert amux_core.main(["layout", str(variant(tmp_path, change)), str(out)]) == 0
    assert crossing(out) and not crossing(built)


def test_unknown_cell_in_a_row_is_refused(tmp_path, capsys):
    def change(data):
        data["layout"]["rows"][0]["cells"] = ["tail1", "bias", "tail3"]

    assert "no cell 'tail3'" in refused(tmp_path, capsys, change)


def test_row_over_a_cell_not_below_is_refused(tmp_path, capsys):
    def change(data):
        data["layout"]["rows"][2]["over"] = ["tail1", "tail2"]

    assert "layout.rows[3].over must name a cell of the row below" in refused(tmp_path, capsys, change)


def test_garbled_current_is_refused(tmp_path, capsys):
    def change(data):
        data["currents"]["tail"] = "six"

    assert "currents.tail = 'six' must be a positive current in mA" in refused(tmp_path, capsys, change)


def test_design_file_is_not_changed_by_a_build(tmp_path):
    before = copy.deepcopy(yaml.safe_load(DESIGN.read_text()))
    amux_core.layout(amux_core.load(DESIGN), tmp_path / "core.gds")

    assert yaml.safe_load(DESIGN.read_text()) == before
