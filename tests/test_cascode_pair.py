import math
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from gaunt import build, params, tech
from gaunt.primitives import cascode_pair
from gaunt.primitives.cascode_pair import TERMINALS
from gaunt.primitives.current_paths import VIA_ROWS, check_path
from gaunt.tech import current

DESIGN = "designs/primitives/cascode.yaml"
CASES = Path("tests/cases/cascode_pair")
OUTPUTS = {"layout": "cell.gds", "schematic": "cell.spice", "bench": "cell.sp"}
BAD_PARAMETERS = {
    "zero_nx.yaml": "nx = 0; it must be a whole number, at least 1",
    "eleven_nx.yaml": "npn13G2 Nx = 11 is outside the kit's range 1 to 10",
    "negative_current.yaml": "current_ma = -5; it must be a positive current in mA",
    "overloaded_collector.yaml": "5 mA: a cascode (npn13G2 Nx = 1) has one emitter",
    "shared_net.yaml": "one net for two terminals",
    "unknown_key.yaml": "unknown key units",
    "no_current.yaml": "missing key current_ma",
    "current_text.yaml": "current_ma = '9.8 mA'; it must be a positive current in mA",
    "zero_current.yaml": "current_ma = 0; it must be a positive current in mA",
    "icmax_over.yaml": "14.01 mA: a cascode (npn13G2 Nx = 4) has 4 emitters of at most 3.5 mA each",
    "emitter_vias_over.yaml": "12.81 mA: a cascode's emitter stack in the PCell has 32 Via1 cuts and carries at most "
                              "12.8 mA",
    "emitter_strap_over.yaml": "3.011 mA: a cascode's emitter strap on Metal2 is 1.49 um wide and carries at most "
                               "2.98 mA",
}
LAYERS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")


def subckt_ports(path: Path) -> list[str]:
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return line.split()[2:]
    raise AssertionError(f"{path} has no .subckt line")


def texts(layout: db.Layout, name: str, purpose: str, deep: bool = False) -> list[tuple[str, db.Point]]:
    """Texts of one layer in the top cell, and with deep also those inside its PCells."""
    index = layout.find_layer(*tech.layer(name, purpose))
    if index is None:
        return []
    top = layout.top_cell()
    if not deep:
        return [(shape.text_string, shape.text.position()) for shape in top.shapes(index).each() if shape.is_text()]
    return [(item.shape().text_string, item.shape().text.transformed(item.trans()).position())
            for item in top.begin_shapes_rec(index).each() if item.shape().is_text()]


def written(parameters, tmp_path) -> tuple[dict, db.Layout]:
    out = tmp_path / "cascode.gds"
    assert build.main(["layout", str(parameters), str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    return params.load(Path(parameters)), layout


def nets(layout: db.Layout) -> dict[str, dict[str, db.Region]]:
    """Every labelled net's shapes on each layer, traced from Metal1 up to Metal3."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))
    layers = {name: l2n.make_layer(layout.layer(*tech.layer(name)), name) for name in LAYERS}
    for name in ("Metal1", "Metal2", "Metal3"):
        l2n.connect(layers[name])
    for lower, cut, upper in (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3")):
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    for metal in ("Metal1", "Metal2"):
        l2n.connect(layers[metal], l2n.make_text_layer(layout.layer(*tech.layer(metal, "text")), f"{metal}_text"))
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(layout.top_cell().name)
    return {net.name: {name: l2n.shapes_of_net(net, layers[name], True).merged() for name in LAYERS}
            for net in circuit.each_net() if net.name}


# PORTS
@pytest.mark.parametrize("parameters", [DESIGN, CASES / "renamed_nets.yaml", CASES / "two_emitters.yaml"])
def test_schematic_and_layout_name_the_same_ports(parameters, tmp_path):
    given = yaml.safe_load(Path(parameters).read_text()).get("nets") or {terminal: terminal for terminal in TERMINALS}
    expected = [given[terminal] for terminal in TERMINALS]

    schematic, layout = tmp_path / "cascode.spice", tmp_path / "cascode.gds"
    assert build.main(["schematic", str(parameters), str(schematic)]) == 0
    assert build.main(["layout", str(parameters), str(layout)]) == 0

    assert subckt_ports(schematic) == expected
    written_layout = db.Layout()
    written_layout.read(str(layout))
    placed = [text for metal in ("Metal1", "Metal2") for text, _ in texts(written_layout, metal, "text")]
    assert sorted(placed) == sorted(expected)


def test_renamed_nets_case_renames_every_terminal():
    given = yaml.safe_load((CASES / "renamed_nets.yaml").read_text())["nets"]

    assert set(given) == set(TERMINALS)
    assert not set(given.values()) & set(TERMINALS)


# BAD INPUT
@pytest.mark.parametrize("view", OUTPUTS)
@pytest.mark.parametrize("name, problem", BAD_PARAMETERS.items())
def test_bad_parameter_file_is_refused(name, problem, view, refused):
    assert problem in refused(view, CASES / name)


# SYMMETRY
@pytest.mark.parametrize("parameters", [DESIGN, CASES / "renamed_nets.yaml", CASES / "two_emitters.yaml"])
def test_each_side_mirrors_the_other_on_every_layer(parameters, tmp_path):
    data, layout = written(parameters, tmp_path)
    devices = dict(texts(layout, "TEXT", "drawing"))
    traced = nets(layout)
    names = data["nets"]

    # The axis lies midway between the two device labels, which sit at the devices' centres.
    assert set(devices) == {"Qp", "Qn"}
    assert devices["Qp"].y == devices["Qn"].y
    mirror = db.Trans(db.Trans.M90, devices["Qp"].x + devices["Qn"].x, 0)
    for terminal in ("c", "e"):
        left, right = traced[names[f"{terminal}_p"]], traced[names[f"{terminal}_n"]]
        for layer in LAYERS:
            assert (left[layer].transformed(mirror) ^ right[layer]).is_empty(), f"{terminal} on {layer}"
            assert left[layer].count() == right[layer].count(), f"{terminal} on {layer}"
        assert not left["Metal1"].is_empty() and not left["Metal2"].is_empty()
    assert not traced[names["c_p"]]["Via1"].is_empty()


@pytest.mark.parametrize("parameters", [DESIGN, CASES / "two_emitters.yaml"])
def test_both_bases_hang_on_one_strap(parameters, tmp_path):
    data, layout = written(parameters, tmp_path)
    base = nets(layout)[data["nets"]["b"]]["Metal1"]

    # The PCells label their own base contact bars B.
    bars = [point for text, point in texts(layout, "TEXT", "drawing", deep=True) if text == "B"]
    assert len(bars) == 2
    assert base.count() == 1
    for point in bars:
        assert base.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1


# CURRENT GUARD
@pytest.mark.parametrize("nx, most, piece", [(4, 12.8, "a cascode's emitter stack in the PCell has 32 Via1 cuts"),
                                             (1, 2.98, "a cascode's emitter strap on Metal2 is 1.49 um wide")])
def test_guard_takes_each_size_up_to_its_limit(nx, most, piece):
    cascode_pair.sizing(nx, most)

    with pytest.raises(ValueError, match=re.escape(piece)):
        cascode_pair.sizing(nx, most + 0.01)


def test_every_piece_is_refused_just_past_its_limit():
    pieces = cascode_pair.sizing(4, 9.8)["pieces"]

    assert {piece.layer for piece in pieces} == {"Via1", "Metal1", "Metal2"}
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


def test_cell_carries_the_core_current():
    data = params.load(Path(DESIGN))

    assert (data["nx"], data["current_ma"]) == (4, 9.8)


@pytest.mark.parametrize("parameters", [DESIGN, CASES / "two_emitters.yaml"])
def test_via_counts_on_the_gds_carry_the_current(parameters, tmp_path):
    data, layout = written(parameters, tmp_path)
    traced = nets(layout)
    names = data["nets"]
    needed = current.cuts_for("Via1", data["current_ma"])

    # The collector's Via1 cuts are the landing, and the emitter's are the PCell's own.
    for side in ("p", "n"):
        landing = traced[names[f"c_{side}"]]["Via1"]
        assert landing.count() >= needed
        assert len({box.bbox().bottom for box in landing.each()}) <= VIA_ROWS
        assert traced[names[f"e_{side}"]]["Via1"].count() >= needed
        assert traced[names[f"c_{side}"]]["Via2"].is_empty() and traced[names[f"e_{side}"]]["Via2"].is_empty()


# COMMITTED VIEWS
def test_committed_schematic_is_current(tmp_path):
    out = tmp_path / "cascode.spice"

    assert build.main(["schematic", DESIGN, str(out)]) == 0

    assert out.read_text() == Path("cells/cascode.spice").read_text()


def test_rebuild_in_new_process_is_byte_identical(tmp_path):
    here, fresh = tmp_path / "here.gds", tmp_path / "fresh.gds"
    assert build.main(["layout", DESIGN, str(here)]) == 0

    result = subprocess.run([sys.executable, "-m", "gaunt.build", "layout", DESIGN, str(fresh)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    assert here.read_bytes() == fresh.read_bytes()
