from pathlib import Path

import klayout.db as db
import pytest
import yaml
from laygo2.object.database import Design

from gaunt import build, gds, tech
from gaunt.primitives import differential_route as route

CELL = "designs/primitives/route_crossed.yaml"
TWO_CROSSINGS = "tests/cases/differential_route/two_crossings.yaml"
OUTPUTS = {"layout": "cell.gds", "schematic": "cell.spice", "bench": "cell.sp"}
WIRES = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]
BAD_PARAMETERS = {
    "negative_width.yaml": "width -1.000 um must be positive",
    "tight_spacing.yaml": "spacing 0.220 um is under the kit's rule Mn.e",
    "crossing_past_end.yaml": "crossing at 36.000 um is outside the route",
    "crossing_before_start.yaml": "crossing at 2.000 um is outside the route",
    "crossings_too_close.yaml": "crossings at 8.000 and 20.000 um are closer than 12.800 um",
    "too_narrow_for_via.yaml": "cannot hold the bridge via",
    "width_off_grid.yaml": "width = 1.005 um is not a multiple of 0.01 um",
    "top_metal.yaml": "metal 'Metal5' is not one of",
    "missing_resistor.yaml": "missing key end_resistor",
}


def written(parameters: str, tmp_path: Path) -> Path:
    out = tmp_path / f"{Path(parameters).stem}.gds"
    assert build.main(["layout", parameters, str(out)]) == 0
    return out


def net_shapes(path: Path) -> dict[str, dict[str, db.Region]]:
    """The merged shapes of every labelled net on every metal and cut layer, nets traced through the cuts."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    stack = [name for pair in zip(WIRES, CUTS + [None]) for name in pair if name]
    regions = {name: tracer.make_layer(layout.layer(*tech.layer(name)), name) for name in stack}
    for name in stack:
        tracer.connect(regions[name])
    for below, cut, above in zip(WIRES, CUTS, WIRES[1:]):
        tracer.connect(regions[below], regions[cut])
        tracer.connect(regions[cut], regions[above])
    for metal in WIRES:
        labels = tracer.make_text_layer(layout.layer(*tech.layer(metal, "text")), f"{metal}_text")
        tracer.connect(regions[metal], labels)
    tracer.extract_netlist()
    found = {}
    for net in tracer.netlist().circuit_by_name(top.name).each_net():
        if net.name:
            found[net.name] = {name: tracer.shapes_of_net(net, regions[name], True).merged() for name in stack}
    return found


def lengths(shapes: dict[str, db.Region], width: int) -> dict[str, float]:
    """Wire length in um on each metal, taken as the area over the wire width."""
    return {metal: shapes[metal].area() / width * tech.DBU for metal in WIRES if not shapes[metal].is_empty()}


def cut_counts(shapes: dict[str, db.Region]) -> dict[str, int]:
    return {cut: shapes[cut].count() for cut in CUTS}


def labels(path: Path, metal: str) -> list[tuple[str, int, int]]:
    layout = db.Layout()
    layout.read(str(path))
    found = []
    for item in layout.top_cell().begin_shapes_rec(layout.layer(*tech.layer(metal, "text"))).each():
        text = item.shape().text
        found.append((text.string, text.x, text.y))
    return sorted(found)


# EQUAL ROUTES
@pytest.mark.parametrize("parameters", [CELL, TWO_CROSSINGS])
def test_both_nets_have_equal_length_on_every_layer_and_equal_vias(parameters, tmp_path):
    data = yaml.safe_load(Path(parameters).read_text())
    nets = data.get("nets", {"p": "p", "n": "n"})
    shapes = net_shapes(written(parameters, tmp_path))
    width = round(data["width"] / tech.DBU)
    bridge = route.bridge_metal(data["metal"])

    p_lengths, n_lengths = lengths(shapes[nets["p"]], width), lengths(shapes[nets["n"]], width)
    assert p_lengths.keys() == n_lengths.keys()
    for metal in p_lengths:
        assert p_lengths[metal] == pytest.approx(n_lengths[metal], abs=1e-6), metal
    assert p_lengths[bridge] > 0
    assert cut_counts(shapes[nets["p"]]) == cut_counts(shapes[nets["n"]])


@pytest.mark.parametrize("parameters", [CELL, TWO_CROSSINGS])
def test_drawn_rectangles_add_up_to_the_same_length(parameters, tmp_path):
    # The sum of the long sides of the drawn rectangles, overlaps counted twice, is the other way a
    # route's length is read, so both nets must agree on it as well.
    data = yaml.safe_load(Path(parameters).read_text())
    nets = data.get("nets", {"p": "p", "n": "n"})
    path = written(parameters, tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    shapes = net_shapes(path)

    for metal in WIRES:
        drawn = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.layer(metal))))
        drawn.merged_semantics = False
        sums = []
        for net in ("p", "n"):
            touching = drawn.interacting(shapes[nets[net]][metal])
            sums.append(sum(max(item.bbox().width(), item.bbox().height()) for item in touching.each()))
        assert sums[0] == sums[1], metal


def test_bridge_length_and_vias_follow_the_crossings(tmp_path):
    data = yaml.safe_load(Path(TWO_CROSSINGS).read_text())
    shapes = net_shapes(written(TWO_CROSSINGS, tmp_path))
    width = round(data["width"] / tech.DBU)
    pitch = width + round(data["spacing"] / tech.DBU)
    cut = f"Via{tech.METALS.index(data['metal']) + 1}"

    # Each crossing gives each net three pitches of bridge, plus a width for its two square ends,
    # and two via arrays.
    bridge_length = lengths(shapes["out_p"], width)[route.bridge_metal(data["metal"])]
    assert bridge_length == pytest.approx(len(data["crossings"]) * (3 * pitch + width) * tech.DBU)
    columns = route.cuts(data["metal"], width)
    assert cut_counts(shapes["out_p"])[cut] == len(data["crossings"]) * 2 * columns ** 2


def test_tracks_are_mirrored_outside_the_crossings(tmp_path):
    data = yaml.safe_load(Path(CELL).read_text())
    shapes = net_shapes(written(CELL, tmp_path))
    width = round(data["width"] / tech.DBU)
    pitch = width + round(data["spacing"] / tech.DBU)

    outside = db.Region(db.Box(-10**6, -10**6, 10**6, 10**6))
    for crossing in data["crossings"]:
        position = round(crossing / tech.DBU)
        outside -= db.Region(db.Box(position - route.BEFORE * pitch, -10**6, position + route.AFTER * pitch, 10**6))
    # Mirror about the pair's axis, which lies half a pitch above the lower track.
    mirror = db.Trans(db.Trans.M0, db.Vector(0, pitch))
    for layer in WIRES + CUTS:
        p_side = (shapes["p"][layer] & outside).transformed(mirror).merged()
        n_side = (shapes["n"][layer] & outside).merged()
        assert (p_side ^ n_side).is_empty(), layer


def test_one_crossing_swaps_the_tracks(tmp_path):
    data = yaml.safe_load(Path(CELL).read_text())
    width = round(data["width"] / tech.DBU)
    pitch = width + round(data["spacing"] / tech.DBU)
    length = round(data["length"] / tech.DBU)

    found = labels(written(CELL, tmp_path), data["metal"])

    assert found == [("n", width // 2, 0), ("n", length - width // 2, pitch),
                     ("p", width // 2, pitch), ("p", length - width // 2, 0)]


def test_vertical_route_with_two_crossings_ends_where_it_started(tmp_path):
    design = Design(name="route_vertical", libname="gaunt")
    width, spacing = 800, 400
    pitch = width + spacing
    ends = route.differential_route(design, (1000, 2000), 30000, width, spacing, metal="Metal3",
                                    crossings=[5000, 20000], vertical=True)
    path = gds.write(design, tmp_path / "vertical.gds")
    shapes = net_shapes(path)

    assert ends["p"]["start"] == (1000 + pitch - width // 2, 2000, 1000 + pitch + width // 2, 2000 + width)
    assert ends["p"]["end"] == (1000 + pitch - width // 2, 32000 - width, 1000 + pitch + width // 2, 32000)
    assert lengths(shapes["p"], width) == pytest.approx(lengths(shapes["n"], width))
    assert cut_counts(shapes["p"]) == cut_counts(shapes["n"])
    assert shapes["p"]["Metal3"].bbox().height() == 30000


# PORTS
@pytest.mark.parametrize("parameters", [CELL, TWO_CROSSINGS])
def test_schematic_and_layout_name_the_same_ports(parameters, tmp_path):
    nets = yaml.safe_load(Path(parameters).read_text()).get("nets") or {t: t for t in route.TERMINALS}
    schematic = tmp_path / "route.spice"
    assert build.main(["schematic", parameters, str(schematic)]) == 0
    layout = written(parameters, tmp_path)

    subckt = next(line for line in schematic.read_text().splitlines() if line.lower().startswith(".subckt"))
    ports = subckt.split()[2:]
    assert ports == [nets[terminal] for terminal in route.TERMINALS]
    named = {name for metal in WIRES for name, _, _ in labels(layout, metal)}
    assert named == set(ports)


def test_committed_schematic_is_current(tmp_path):
    out = tmp_path / "route_crossed.spice"

    assert build.main(["schematic", CELL, str(out)]) == 0

    assert out.read_text() == Path("cells/route_crossed.spice").read_text()


# BAD INPUT
@pytest.mark.parametrize("view", OUTPUTS)
@pytest.mark.parametrize("name, problem", BAD_PARAMETERS.items())
def test_bad_parameter_file_is_refused(name, problem, view, cases, refused):
    assert problem in refused(view, cases / "differential_route" / name)


@pytest.mark.parametrize("arguments, problem", [
    ({"width": -1000}, "must be positive"),
    ({"spacing": 200}, "under the kit's rule Mn.e"),
    ({"crossings": [39000]}, "outside the route"),
    ({"start": (5, 0)}, "off the 10 nm grid"),
])
def test_drawing_refuses_a_bad_route(arguments, problem):
    given = {"start": (0, 0), "length": 40000, "width": 1000, "spacing": 600, "crossings": [20000], **arguments}
    design = Design(name="route_bad", libname="gaunt")

    with pytest.raises(ValueError, match=problem):
        route.differential_route(design, **given)
    assert not design.rects
