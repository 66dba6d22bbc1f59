import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from gaunt import build, params, tech
from gaunt.blocks import amux_core
from gaunt.primitives import bias_group, substrate_ring
from gaunt.primitives.common import ResistorArray
from gaunt.tech import current

DESIGN = "designs/primitives/bias_group.yaml"
CASES = Path("tests/cases/bias_group")
OUTPUTS = {"layout": "cell.gds", "schematic": "cell.spice", "bench": "cell.sp"}
BAD_PARAMETERS = {
    "narrow_reference.yaml": "reference: rppd width 0.45 um is under the kit's minimum 0.5 um",
    "short_tail.yaml": "tail: rppd length 0.4 um is under the kit's minimum 0.5 um",
    "off_grid_width.yaml": "cascode_top: w = 2.003 um is off the kit's 0.005 um grid",
    "off_grid_length.yaml": "cascode_bottom: l = 31.777 um is off the kit's 0.005 um grid",
    "two_units.yaml": "tail: the bias group takes one unit (series 1, parallel 1)",
    "reference_past_via1.yaml": "reference: 0.81 mA over 1 parallel rppd units (0.81 mA each): a head's row of 2 Via1 "
                                "cuts carries at most 0.8 mA",
    "tail_past_via1.yaml": "tail: 0.81 mA over 1 parallel rppd units (0.81 mA each): a head's row of 2 Via1 cuts "
                           "carries at most 0.8 mA",
    "divider_past_contacts.yaml": "cascode_top: 1.81 mA over 1 parallel rppd units (1.81 mA each): a head of 6 "
                                  "contacts carries at most 1.8 mA",
    "bottom_past_via1.yaml": "cascode_bottom: 0.81 mA over 1 parallel rppd units (0.81 mA each): a head's row of 2 "
                             "Via1 cuts carries at most 0.8 mA",
    "diode_past_strap.yaml": "reference current 1.21 mA: the diode's collector strap (Metal1, 1.2 um wide) carries at "
                             "most 1.2 mA",
    "missing_divider_current.yaml": "current_ma must give exactly reference and divider",
    "zero_current.yaml": "current_ma.divider = 0; it must be a positive current in mA",
    "missing_net.yaml": "nets must name exactly vcc, vbt, vcas, vee",
    "repeated_net.yaml": "nets names one net for two terminals",
    "inner_net.yaml": "net name tref is an inner node of the cell",
    "no_nets.yaml": "missing key nets",
    "garbled.yaml": "not valid YAML",
}
SIZES = {"reference": ResistorArray(w=1.0, l=20.2), "tail": ResistorArray(w=2.0, l=3.46),
         "cascode_top": ResistorArray(w=2.0, l=2.425), "cascode_bottom": ResistorArray(w=2.0, l=31.775)}
WIDE = {**SIZES, "reference": ResistorArray(w=2.0, l=40.55)}
DEVICE = {"npn13g2", "rppd", "rsil"}


def written(parameters, tmp_path) -> tuple[dict, db.Layout]:
    out = tmp_path / "bias.gds"
    assert build.main(["layout", str(parameters), str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    return params.load(Path(parameters)), layout


def region(layout: db.Layout, name: str) -> db.Region:
    index = layout.find_layer(*tech.layer(name))
    assert index is not None, f"no {name} in the layout"
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def schematic_devices(path: Path) -> list[tuple[str, ...]]:
    """(model, w, l) of every device line of the subckt, w and l in um where given."""
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next(word for word in words if word.lower() in DEVICE)
        sizes = dict(word.split("=") for word in words if "=" in word)
        found.append((model.lower(), *(f"{float(sizes[key].rstrip('u')):.3f}" for key in ("w", "l") if key in sizes
                                       and model.lower() != "npn13g2")))
    return sorted(found)


def layout_devices(layout: db.Layout) -> list[tuple[str, ...]]:
    """One npn13G2 for each TRANS polygon and one rppd for each PolyRes body, with its width and length in um."""
    found = [("npn13g2",) for _ in region(layout, "TRANS").each()]
    for body in region(layout, "PolyRes").each():
        box = body.bbox()
        found.append(("rppd", f"{box.width() * tech.DBU:.3f}", f"{box.height() * tech.DBU:.3f}"))
    return sorted(found)


def pin_labels(layout: db.Layout) -> set[str]:
    names = set()
    for metal in tech.METALS:
        index = layout.find_layer(*tech.layer(metal, "text"))
        if index is not None:
            names |= {shape.text_string for shape in layout.top_cell().shapes(index).each() if shape.is_text()}
    return names


# SIZES
def test_parameter_file_holds_the_core_sizes():
    design = amux_core.load(Path("designs/amux_core/design.yaml"))
    data = params.load(Path(DESIGN))

    for key in ("reference", "cascode_top", "cascode_bottom"):
        assert (data[key].w, data[key].l) == (design["bias"][key]["w"], design["bias"][key]["l"]), key
    assert (data["tail"].w, data["tail"].l) == (design["units"]["tail"]["w"], design["units"]["tail"]["l"])


# PORTS AND DEVICES
@pytest.mark.parametrize("parameters", [DESIGN, CASES / "renamed.yaml"])
def test_schematic_and_layout_name_the_same_ports(parameters, tmp_path):
    nets = yaml.safe_load(Path(parameters).read_text())["nets"]
    schematic = tmp_path / "bias.spice"
    assert build.main(["schematic", str(parameters), str(schematic)]) == 0
    _, layout = written(parameters, tmp_path)

    subckt = next(line for line in schematic.read_text().splitlines() if line.lower().startswith(".subckt"))
    assert subckt.split()[2:] == [nets[terminal] for terminal in bias_group.TERMINALS]
    assert pin_labels(layout) == set(nets.values())


def test_renamed_case_renames_every_terminal():
    nets = yaml.safe_load((CASES / "renamed.yaml").read_text())["nets"]

    assert set(nets) == set(bias_group.TERMINALS)
    assert not set(nets.values()) & set(bias_group.TERMINALS)


@pytest.mark.parametrize("parameters", [DESIGN, CASES / "renamed.yaml"])
def test_schematic_holds_the_devices_of_the_layout(parameters, tmp_path):
    schematic = tmp_path / "bias.spice"
    assert build.main(["schematic", str(parameters), str(schematic)]) == 0
    _, layout = written(parameters, tmp_path)

    assert schematic_devices(schematic) == layout_devices(layout)
    assert len(layout_devices(layout)) == 5


def test_committed_schematic_is_current(tmp_path):
    out = tmp_path / "bias_group.spice"

    assert build.main(["schematic", DESIGN, str(out)]) == 0

    assert out.read_text() == Path("cells/bias_group.spice").read_text()


def test_reference_device_is_labelled_in_one_ring(tmp_path):
    _, layout = written(DESIGN, tmp_path)
    top = layout.top_cell()
    texts = [item.shape().text for item in top.begin_shapes_rec(layout.layer(*tech.layer("TEXT"))).each()
             if item.shape().is_text() and item.cell_index() == top.cell_index()]
    # The top cell's own Activ, without the device's ring
    activ = db.Region(top.shapes(layout.layer(*tech.layer("Activ")))).merged()
    rings = [polygon for polygon in activ.each() if polygon.holes() == 1]

    assert [text.string for text in texts] == ["Qref"]
    assert len(rings) == 1 and activ.count() == 1
    hole = db.Polygon(list(rings[0].each_point_hole(0)))
    assert hole.inside(texts[0].trans.disp.to_p())


# CURRENT
def test_each_upper_head_takes_the_via1_cuts_of_its_current(tmp_path):
    data, layout = written(DESIGN, tmp_path)
    cuts = region(layout, "Via1")
    bodies = sorted(region(layout, "PolyRes").each(), key=lambda body: (body.bbox().left, body.bbox().bottom))
    upper = {"reference": bodies[1], "cascode_top": bodies[3]}

    for key, name in (("reference", "reference"), ("cascode_top", "divider")):
        box = upper[key].bbox()
        head = db.Region(db.Box(box.left, box.top, box.right, box.top + 1000))
        assert box.width() == round(data[key].w / tech.DBU), key
        assert cuts.interacting(head).count() >= math.ceil(data["current_ma"][name] / current.CUT_MA["Via1"]), key


@pytest.mark.parametrize("sizes, currents", [
    (SIZES, {"reference": 0.8, "divider": 1.8}),
    (WIDE, {"reference": 1.2, "divider": 1.2}),
])
def test_current_at_each_limit_is_accepted(sizes, currents):
    assert bias_group.sizing(sizes, currents)["ring"] >= substrate_ring.RING_WIDTH


def test_diode_limits_name_every_piece_on_the_reference_path():
    limits = dict(substrate_ring.diode_limits())

    assert list(limits.values()) == pytest.approx([1.2, 4.8, 2.4, 1.2, 1.2])
    assert min(limits.values()) == pytest.approx(1.2)


@pytest.mark.parametrize("currents, ring", [
    ({"reference": 0.2, "divider": 0.7}, 1000),
    ({"reference": 0.7, "divider": 0.2}, 1000),
    ({"reference": 0.75, "divider": 1.2}, 1950),
    ({"reference": 1.2, "divider": 0.75}, 1950),
])
def test_ring_widens_for_the_sum_of_both_currents(currents, ring):
    sizes = WIDE if currents["reference"] > 0.8 else SIZES

    assert bias_group.sizing(sizes, currents)["ring"] == ring


@pytest.mark.parametrize("currents, bar", [
    ({"reference": 0.75, "divider": 1.2}, 1000),
    ({"reference": 0.8, "divider": 1.8}, 1300),
    ({"reference": 1.2, "divider": 1.8}, 1500),
])
def test_vcc_bar_carries_both_currents_on_metal2(currents, bar):
    sizes = WIDE if currents["reference"] > 0.8 else SIZES

    assert bias_group.sizing(sizes, currents)["bar"] == bar


# BAD INPUT
@pytest.mark.parametrize("view", OUTPUTS)
@pytest.mark.parametrize("name, problem", BAD_PARAMETERS.items())
def test_bad_parameter_file_is_refused(name, problem, view, refused):
    assert problem in refused(view, CASES / name)


def test_layout_call_refuses_a_missing_resistor():
    sizes = {key: unit for key, unit in SIZES.items() if key != "tail"}

    with pytest.raises(ValueError, match="resistors must give a ResistorArray for each of"):
        bias_group.bias_group("bias", sizes, {"reference": 0.75, "divider": 1.2},
                              {"vcc": "vcc", "vbt": "vbt", "vcas": "vcas", "vee": "vee"})


# REPEATABILITY
def test_rebuild_is_byte_identical(tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    for out in (first, second):
        assert build.main(["layout", DESIGN, str(out)]) == 0

    assert first.read_bytes() == second.read_bytes()


def test_rebuild_in_new_process_is_byte_identical(tmp_path):
    # Other cells first, so that the kit's library holds PCell variants that a new process lacks
    for other in ("designs/primitives/load_rsil.yaml", "designs/primitives/degpair_eq.yaml"):
        assert build.main(["layout", other, str(tmp_path / "other.gds")]) == 0
    here, fresh = tmp_path / "here.gds", tmp_path / "fresh.gds"
    assert build.main(["layout", DESIGN, str(here)]) == 0

    result = subprocess.run([sys.executable, "-m", "gaunt.build", "layout", DESIGN, str(fresh)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    assert here.read_bytes() == fresh.read_bytes()
