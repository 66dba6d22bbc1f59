from pathlib import Path

import klayout.db as db
import pytest
import yaml
from laygo2.object.database import Design

from gaunt import build, gds, tech
from gaunt.primitives import substrate_ring as ring
from gaunt.tech import current

CELL = "designs/primitives/ring_bias.yaml"
RENAMED = "tests/cases/substrate_ring/renamed.yaml"
GROUP = (0, 0, 8000, 6000)
OUTPUTS = {"layout": "cell.gds", "schematic": "cell.spice", "bench": "cell.sp"}
BAD_PARAMETERS = {
    "quad_group.yaml": "a substrate_ring cell holds a bias group; a quad gets its ring from its own primitive",
    "unknown_group.yaml": "group 'triple' is not one of pair, quad, bias",
    "tight_clearance.yaml": "clearance = 0.5 um is under 1.000 um",
    "thin_ring.yaml": "width = 0.2 um is under 0.300 um",
    "two_units.yaml": "the bias group takes one unit",
    "negative_resistor.yaml": "resistor: resistor w = -2.0 must be a positive length",
    "inner_net.yaml": "net name e is an inner node",
    "missing_resistor.yaml": "missing key resistor",
}


def activ_rings(path: Path) -> list[int]:
    """Hole count of each merged Activ polygon of the top cell itself, without the devices' own Activ."""
    layout = db.Layout()
    layout.read(str(path))
    region = db.Region(layout.top_cell().shapes(layout.layer(*tech.layer("Activ"))))
    return [polygon.holes() for polygon in region.merged().each()]


def hole_of(path: Path) -> db.Polygon:
    layout = db.Layout()
    layout.read(str(path))
    (polygon,) = db.Region(layout.top_cell().shapes(layout.layer(*tech.layer("Activ")))).merged().each()
    return db.Polygon(list(polygon.each_point_hole(0)))


def ring_alone(kind: str, tmp_path: Path, **options) -> tuple[Path, ring.Ring, Design]:
    design = Design(name=f"ring_{kind}", libname="gaunt")
    drawn = ring.group_ring(design, GROUP, "sub", kind, **options)
    return tmp_path / f"ring_{kind}.gds", drawn, design


# CLOSED RING
@pytest.mark.parametrize("parameters", [CELL, RENAMED])
def test_bias_ring_is_one_activ_polygon_with_one_hole(parameters, tmp_path):
    out = tmp_path / "ring.gds"
    assert build.main(["layout", parameters, str(out)]) == 0

    assert activ_rings(out) == [1]


@pytest.mark.parametrize("parameters", [CELL, RENAMED])
def test_device_and_resistor_lie_in_the_hole(parameters, tmp_path):
    out = tmp_path / "ring.gds"
    assert build.main(["layout", parameters, str(out)]) == 0
    data = yaml.safe_load(Path(parameters).read_text())
    clearance = round(data.get("clearance", 1.0) / tech.DBU)

    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    hole = db.Region(hole_of(out))
    for item in top.each_inst():
        placed = db.Region(item.bbox())
        assert (placed - hole).is_empty(), item.cell.name
        assert (placed.sized(clearance - 10) - hole).is_empty(), f"{item.cell.name} nearer than the clearance"
    labels = [item.shape().text for item in top.begin_shapes_rec(layout.layer(*tech.layer("TEXT"))).each()
              if item.shape().is_text() and item.cell_index() == top.cell_index()]
    assert [text.string for text in labels] == ["Q0"]
    assert hole.bbox().contains(labels[0].trans.disp.to_p())


def test_ring_with_a_missing_segment_is_open(tmp_path):
    path, _, design = ring_alone("bias", tmp_path)
    left_side = [name for name, rect in design.rects.items()
                 if rect.layer[0] == "Activ" and int(rect.xy[1][0]) <= GROUP[0] and int(rect.xy[1][1]) > GROUP[3]]
    assert len(left_side) == 1
    del design.rects[left_side[0]]
    del design.elements[left_side[0]]
    gds.write(design, path)

    assert activ_rings(path) == [0]


@pytest.mark.parametrize("kind", ["pair", "quad", "bias"])
def test_every_kind_records_itself_and_keeps_its_clearance(kind, tmp_path):
    path, drawn, design = ring_alone(kind, tmp_path)
    gds.write(design, path)
    clearance = ring.CLEARANCE[kind]

    assert drawn.kind == kind
    assert drawn.net == "sub"
    assert drawn.hole == (GROUP[0] - clearance, GROUP[1] - clearance, GROUP[2] + clearance, GROUP[3] + clearance)
    assert activ_rings(path) == [1]
    assert hole_of(path).bbox() == db.Box(*drawn.hole)


def test_wider_clearance_and_width_are_drawn(tmp_path):
    path, drawn, design = ring_alone("quad", tmp_path, clearance=2500, width=600)
    gds.write(design, path)

    assert drawn.hole == (-2500, -2500, 10500, 8500)
    assert drawn.outer == (-3100, -3100, 11100, 9100)
    assert activ_rings(path) == [1]


@pytest.mark.parametrize("kind, options, problem", [
    ("triple", {}, "group kind 'triple' is not one of"),
    ("pair", {"clearance": 500}, "ring clearance 0.500 um is under the pair group's 1.000 um"),
    ("bias", {"width": 200}, "cannot hold a contact row"),
])
def test_bad_ring_is_refused(kind, options, problem):
    design = Design(name="ring_bad", libname="gaunt")

    with pytest.raises(ValueError, match=problem):
        ring.group_ring(design, GROUP, "sub", kind, **options)
    assert not design.rects


# PORTS
@pytest.mark.parametrize("parameters", [CELL, RENAMED])
def test_schematic_and_layout_name_the_same_ports(parameters, tmp_path):
    nets = yaml.safe_load(Path(parameters).read_text()).get("nets") or {t: t for t in ring.TERMINALS}
    schematic, layout_path = tmp_path / "ring.spice", tmp_path / "ring.gds"
    assert build.main(["schematic", parameters, str(schematic)]) == 0
    assert build.main(["layout", parameters, str(layout_path)]) == 0

    subckt = next(line for line in schematic.read_text().splitlines() if line.lower().startswith(".subckt"))
    ports = subckt.split()[2:]
    assert ports == [nets[terminal] for terminal in ring.TERMINALS]
    layout = db.Layout()
    layout.read(str(layout_path))
    named = {shape.text_string for metal in tech.METALS
             for shape in layout.top_cell().shapes(layout.layer(*tech.layer(metal, "text"))).each()}
    assert named == set(ports)


def test_committed_schematic_is_current(tmp_path):
    out = tmp_path / "ring_bias.spice"

    assert build.main(["schematic", CELL, str(out)]) == 0

    assert out.read_text() == Path("cells/ring_bias.spice").read_text()


# BAD INPUT
@pytest.mark.parametrize("view", OUTPUTS)
@pytest.mark.parametrize("name, problem", BAD_PARAMETERS.items())
def test_bad_parameter_file_is_refused(name, problem, view, cases, refused):
    assert problem in refused(view, cases / "substrate_ring" / name)


def test_diode_loop_carries_the_reference_current():
    # ring_bias feeds the collector through the loop from its ref pin
    bench_ma = ring.BENCH["levels"]["current_ma"]
    core_ma = yaml.safe_load(Path("designs/primitives/bias_group.yaml").read_text())["current_ma"]["reference"]

    for amps in (bench_ma, core_ma):
        current.check_wire("diode loop", "Metal1", ring.LOOP, amps)
