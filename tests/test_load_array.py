import math
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from gaunt import build, params, tech
from gaunt.primitives import load_array
from gaunt.primitives.load_array import METAL2_MA_PER_UM, TERMINALS, VIA1_MA

DESIGNS = ["designs/primitives/load_rppd.yaml", "designs/primitives/load_rsil.yaml"]
CASES = Path("tests/cases/load_array")
OUTPUTS = {"layout": "cell.gds", "schematic": "cell.spice", "bench": "cell.sp"}
BAD_PARAMETERS = {
    "narrow_unit.yaml": "rppd width 0.4 um is under the kit's minimum 0.5 um",
    "zero_series.yaml": "resistor series = 0 must be a whole number of units, at least 1",
    "negative_current.yaml": "current_ma = -10; it must be a positive current in mA",
    "overloaded_body.yaml": "an rppd unit 3.6 um wide carries at most 4.32 mA",
    "overloaded_contacts.yaml": "a head of 6 contacts carries at most 1.8 mA",
    "inner_net.yaml": "net name joint1 is an inner node",
    "missing_current.yaml": "missing key current_ma",
}
# The kit's own marker of each resistor body.
BODY = {"rppd": ("PolyRes", "drawing"), "rsil": ("RES", "drawing")}


def subckt_ports(path: Path) -> list[str]:
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return line.split()[2:]
    raise AssertionError(f"{path} has no .subckt line")


def written(parameters, tmp_path) -> tuple[dict, db.Layout]:
    out = tmp_path / "load.gds"
    assert build.main(["layout", str(parameters), str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    return params.load(Path(parameters)), layout


def region(layout: db.Layout, name: str, purpose: str = "drawing") -> db.Region:
    index = layout.find_layer(*tech.layer(name, purpose))
    assert index is not None, f"no {name}.{purpose} in the layout"
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def labels(layout: db.Layout, metal: str) -> dict[str, db.Point]:
    index = layout.find_layer(*tech.layer(metal, "text"))
    if index is None:
        return {}
    found = {}
    for item in layout.top_cell().begin_shapes_rec(index).each():
        if item.shape().is_text():
            found[item.shape().text_string] = item.shape().text.transformed(item.trans()).position()
    return found


def net_metal1(layout: db.Layout) -> dict[str, db.Region]:
    """Metal1 of every labelled net, nets traced through Metal1, Via1 and Metal2."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))
    metal1 = l2n.make_layer(layout.layer(*tech.layer("Metal1")), "metal1")
    via1 = l2n.make_layer(layout.layer(*tech.layer("Via1")), "via1")
    metal2 = l2n.make_layer(layout.layer(*tech.layer("Metal2")), "metal2")
    l2n.connect(metal1)
    l2n.connect(metal2)
    l2n.connect(metal1, via1)
    l2n.connect(via1, metal2)
    for metal, layer in (("Metal1", metal1), ("Metal2", metal2)):
        text = l2n.make_text_layer(layout.layer(*tech.layer(metal, "text")), f"{metal}_text")
        l2n.connect(layer, text)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(layout.top_cell().name)
    return {net.name: l2n.shapes_of_net(net, metal1, True) for net in circuit.each_net() if net.name}


# PORTS
@pytest.mark.parametrize("parameters", [*DESIGNS, CASES / "renamed_nets.yaml", CASES / "three_series.yaml"])
def test_schematic_and_layout_name_the_same_ports(parameters, tmp_path):
    nets = yaml.safe_load(Path(parameters).read_text()).get("nets") or {terminal: terminal for terminal in TERMINALS}
    expected = [nets[terminal] for terminal in TERMINALS]

    schematic, layout = tmp_path / "load.spice", tmp_path / "load.gds"
    assert build.main(["schematic", str(parameters), str(schematic)]) == 0
    assert build.main(["layout", str(parameters), str(layout)]) == 0

    assert subckt_ports(schematic) == expected
    written_layout = db.Layout()
    written_layout.read(str(layout))
    placed = set(labels(written_layout, "Metal1")) | set(labels(written_layout, "Metal2"))
    assert placed == set(expected)


def test_renamed_nets_case_renames_every_terminal():
    nets = yaml.safe_load((CASES / "renamed_nets.yaml").read_text())["nets"]

    assert set(nets) == set(TERMINALS)
    assert not set(nets.values()) & set(TERMINALS)


# BAD INPUT
@pytest.mark.parametrize("view", OUTPUTS)
@pytest.mark.parametrize("name, problem", BAD_PARAMETERS.items())
def test_bad_parameter_file_is_refused(name, problem, view, refused):
    assert problem in refused(view, CASES / name)


def test_current_within_the_contacts_is_accepted():
    array = load_array.ResistorArray(w=2.0, l=4.0, kind="rsil")

    assert load_array.sizing(array, 1.8)["unit_ma"] == pytest.approx(1.8)
    with pytest.raises(ValueError, match="carries at most 1.8 mA"):
        load_array.sizing(array, 1.81)


# DUMMIES
@pytest.mark.parametrize("parameters", [*DESIGNS, CASES / "three_series.yaml"])
def test_row_ends_in_a_dummy_tied_to_the_substrate(parameters, tmp_path):
    data, layout = written(parameters, tmp_path)
    array = data["resistor"]
    bodies = sorted(region(layout, *BODY[array.kind]).each(), key=lambda body: body.bbox().left)
    tied = net_metal1(layout)
    sub = data["nets"]["sub"]

    assert len(bodies) == array.series * array.parallel + 2
    for index, body in enumerate(bodies):
        box = body.bbox()
        ends = [db.Region(db.Box(box.left, box.bottom - 600, box.right, box.bottom)),
                db.Region(db.Box(box.left, box.top, box.right, box.top + 600))]
        on_sub = [not tied[sub].interacting(end).is_empty() for end in ends]
        dummy = index in (0, len(bodies) - 1)
        assert on_sub == [dummy, dummy], f"body {index} of {len(bodies)}"


# CURRENT
@pytest.mark.parametrize("parameters", DESIGNS)
def test_heads_and_bars_carry_the_given_current(parameters, tmp_path):
    data, layout = written(parameters, tmp_path)
    array, current = data["resistor"], data["current_ma"]
    unit = current / array.parallel
    bodies = sorted(region(layout, *BODY[array.kind]).each(), key=lambda body: body.bbox().left)[1:-1]
    cuts = region(layout, "Via1")
    metal2 = region(layout, "Metal2")

    for body in bodies:
        box = body.bbox()
        for end in (db.Box(box.left, box.bottom - 1000, box.right, box.bottom),
                    db.Box(box.left, box.top, box.right, box.top + 1000)):
            assert cuts.interacting(db.Region(end)).count() >= math.ceil(unit / VIA1_MA)
    for label in (data["nets"]["a"], data["nets"]["b"]):
        where = labels(layout, "Metal2")[label]
        bar = next(polygon.bbox() for polygon in metal2.each() if polygon.bbox().contains(where))
        assert min(bar.width(), bar.height()) * tech.DBU >= current / METAL2_MA_PER_UM


# COMMITTED VIEWS
@pytest.mark.parametrize("cell", ["load_rppd", "load_rsil"])
def test_committed_schematic_is_current(cell, tmp_path):
    out = tmp_path / f"{cell}.spice"

    assert build.main(["schematic", f"designs/primitives/{cell}.yaml", str(out)]) == 0

    assert out.read_text() == Path(f"cells/{cell}.spice").read_text()
