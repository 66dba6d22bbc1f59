from pathlib import Path

import klayout.db as db
import pytest
from layouts import box, cuts, new, npn, pin, rppd, write

from gaunt import build, tech
from gaunt.blocks import amux_core
from gaunt.checks import density, network, operating
from gaunt.checks.__main__ import main
from gaunt.checks.layout import CheckError, read

CASES = Path("tests/cases/checks")


def extraction(layout: db.Layout, folder: Path) -> network.Extraction:
    _, cell = read(write(layout, folder / "cell.gds"), "top")
    return network.Extraction(cell)


def drive(name: str, amps: float) -> dict:
    """An npn13G2's emitter current, taken out at its collector's own pin."""
    return {(name, "E"): [amps], (name, "C"): [-amps], (name, "B"): [0.0]}


def emitter_strap(top: db.Cell, name: str, x: int, width: int, cut_count: int | None = None) -> None:
    """A Metal2 strap from the device's emitter pad down to a pin, or down to a Via2 array onto Metal3 and its pin.

    The collector's pin lies on the device's own collector pin.
    """
    npn(top, name, x, 0)
    pin(top, "Metal1", f"c{name}", x - 925, 1010, x + 925, 1250)
    half = width // 2
    box(top, "Metal2", x - half, -10000, x + half, 0)
    if cut_count is None:
        pin(top, "Metal2", f"e{name}", x - half, -10000, x + half, -10000 + width)
        return
    cuts(top, "Via2", x - 400, -9800, cut_count)
    box(top, "Metal3", x - half, -20000, x + half, -7000)
    pin(top, "Metal3", f"e{name}", x - half, -20000, x + half, -20000 + width)


def findings(layout, folder, injected, summary=None) -> list[str]:
    return density.check(extraction(layout, folder), injected, ["hand"], summary)


# WIRES, VIAS AND EMITTERS
@pytest.mark.parametrize("width, fails", [(1000, False), (990, True)])
def test_strap_one_percent_too_narrow_fails(tmp_path, width, fails):
    layout, top = new()
    emitter_strap(top, "Q1", 0, width)

    found = findings(layout, tmp_path, drive("Q1", 2.0))

    narrow = [line for line in found if "Metal2 0.990 um wide" in line]
    assert bool(narrow) == fails
    assert found == narrow
    if fails:
        assert "carries 2.000 mA, over its 1.980 mA (width)" in narrow[0]


@pytest.mark.parametrize("count, fails", [(5, False), (4, True)])
def test_via_array_one_cut_too_few_fails(tmp_path, count, fails):
    layout, top = new()
    emitter_strap(top, "Q1", 0, 2000, cut_count=count)

    found = findings(layout, tmp_path, drive("Q1", 2.0))

    assert found == ([f"current density: Via2 array of 4 cuts on net eQ1 at (-0.100, -9.500) um carries 2.000 mA, "
                      f"over its 1.600 mA (cuts)"] if fails else [])


@pytest.mark.parametrize("amps, fails", [(3.5, False), (3.51, True)])
def test_emitter_just_over_icmax_fails(tmp_path, amps, fails):
    layout, top = new()
    emitter_strap(top, "Q1", 0, 2000)

    found = findings(layout, tmp_path, drive("Q1", amps))

    # The PCell's own eight Via1 cuts on the emitter carry 3.2 mA, so they fail in both cases.
    assert any("Via1 array of 8 cuts" in line for line in found)
    emitter = [line for line in found if "emitter of Q1" in line]
    assert emitter == ([f"current density: emitter of Q1 on net eQ1 at (0.000, 0.225) um carries 3.510 mA, "
                        f"over its 3.500 mA (ICMAX)"] if fails else [])


@pytest.mark.parametrize("amps", [[1.0, 1.5], [1.5, 1.0]])
def test_summary_names_the_worst_in_either_order(tmp_path, amps):
    layout, top = new()
    emitter_strap(top, "Q1", 0, 1000)
    emitter_strap(top, "Q2", 10000, 1000)
    summary = []

    assert findings(layout, tmp_path, {**drive("Q1", amps[0]), **drive("Q2", amps[1])}, summary) == []

    worst = "Q1" if amps[0] > amps[1] else "Q2"
    wires = next(line for line in summary if "wire sections" in line)
    emitters = next(line for line in summary if " emitters" in line)
    assert f"on net e{worst} " in wires and "at 75.0 % of its limit" in wires
    assert f"emitter of {worst} " in emitters and "1.500 mA against 3.500 mA" in emitters


def test_section_of_a_straight_strap_carries_the_whole_current(tmp_path):
    layout, top = new()
    emitter_strap(top, "Q1", 0, 1000)
    found = extraction(layout, tmp_path)

    readings = []
    for net, voltages in density.solve(found, drive("Q1", 1.7), 1):
        readings += density.wires(net, voltages, found.dbu)

    strap = [reading for reading in readings if reading.net == "eQ1" and reading.what == "Metal2 1.000 um wide"]
    assert strap and max(reading.amps for reading in strap) == pytest.approx(1.7, rel=1e-9)


# RESISTOR HEADS
def resistor(tmp_path, amps: float) -> tuple[list[str], list[density.Reading]]:
    """An rppd 1 um wide, each head its own pin, with amps from head 1 to head 2."""
    layout, top = new()
    rppd(top, 0, 0, 1.0, 2.0)
    heads = [(box_.left, box_.bottom, box_.right, box_.top) for box_ in sorted(
        (shape.bbox() for child in top.each_child_cell()
         for shape in layout.cell(child).shapes(layout.layer(*tech.layer("Metal1", "pin"))).each()),
        key=lambda found: found.bottom)]
    pin(top, "Metal1", "a", *heads[0])
    pin(top, "Metal1", "b", *heads[1])
    found = extraction(layout, tmp_path)
    device = found.devices[0]
    injected = {(device.name, "1"): [-amps], (device.name, "2"): [amps]}
    return density.check(found, injected, ["hand"]), density.devices(found, injected)


def test_resistor_head_one_contact_short_fails(tmp_path):
    passed, readings = resistor(tmp_path, 0.9)
    failed, _ = resistor(tmp_path, 0.91)

    assert passed == []
    assert len(failed) == 2 and all("3 contacts" in line and "over its 0.900 mA (contacts)" in line for line in failed)
    body = [reading for reading in readings if reading.unit == "rppd body"]
    assert [reading.most for reading in body] == [pytest.approx(1.2)]


def test_resistor_body_just_over_its_limit_fails(tmp_path):
    failed, _ = resistor(tmp_path, 1.21)

    assert sum("over its 1.200 mA (rppd body)" in line for line in failed) == 1


# CURRENTS OF THE CORE
ONE = """.subckt one c b e sub
XQ1 c b e sub npn13G2 Nx=1 le=0.9u we=0.07u
.ends one
"""
TWO = """.subckt two c b e sub
XQa c b e sub npn13G2 Nx=1 le=0.9u we=0.07u
XQb c b e sub npn13G2 Nx=1 le=0.9u we=0.07u
.ends two
"""


def labelled(names: list[str], folder: Path) -> network.Extraction:
    """npn13G2 devices side by side, each pin on the net of the same name, c, b or e."""
    layout, top = new()
    for number, name in enumerate(names):
        x = number * 8000
        npn(top, name, x, 0)
        pin(top, "Metal1", "c", x - 925, 1010, x + 925, 1250)
        pin(top, "Metal1", "b", x - 975, -1260, x + 975, -1020)
        pin(top, "Metal2", "e", x - 745, -785, x + 745, 770)
    box(top, "Metal1", -925, 1010, len(names) * 8000, 1250)
    box(top, "Metal1", -975, -1260, len(names) * 8000, -1020)
    box(top, "Metal2", -745, -785, len(names) * 8000, 770)
    return extraction(layout, folder)


def test_device_is_matched_by_the_nets_of_its_pins(tmp_path):
    found = labelled(["Q1"], tmp_path)
    schematic = operating.parse_schematic(ONE, "one")

    matched = operating.match(found, schematic)
    injected = operating.injections(found, matched, [operating.State("hand", {"Q1": operating.npn(2.0, 1.98)})])

    assert matched.parts == {"Q1": ["Q1"]}
    assert injected == {("Q1", "C"): [-1.98], ("Q1", "B"): [pytest.approx(-0.02)], ("Q1", "E"): [2.0]}


def test_operating_point_without_a_device_fails(tmp_path):
    found = labelled(["Q1"], tmp_path)
    matched = operating.match(found, operating.parse_schematic(ONE, "one"))

    with pytest.raises(CheckError, match="hand: no current for Q1"):
        operating.injections(found, matched, [operating.State("hand", {})])


@pytest.mark.parametrize("amps", [(1.0, 2.0), (2.0, 1.0)])
def test_each_device_takes_the_largest_current_of_its_class_in_either_order(tmp_path, amps):
    found = labelled(["Q1", "Q2"], tmp_path)
    matched = operating.match(found, operating.parse_schematic(TWO, "two"))
    state = operating.State("hand", {"Qa": operating.npn(amps[0]), "Qb": operating.npn(amps[1])})

    injected = operating.injections(found, matched, [state])

    assert injected[("Q1", "E")] == injected[("Q2", "E")] == [2.0]


EITHER_WAY = """.subckt either a b sub
XRa a b sub rppd w=1u l=2u
XRb b a sub rppd w=1u l=2u
.ends either
"""


def test_resistors_written_either_way_round_draw_from_the_same_net(tmp_path):
    layout, top = new()
    for x in (0, 3000):
        rppd(top, x, 0, 1.0, 2.0)
    lower, upper = sorted((shape.bbox() for child in top.each_child_cell()
                           for shape in layout.cell(child).shapes(layout.layer(*tech.layer("Metal1", "pin"))).each()),
                          key=lambda found: found.bottom)
    pin(top, "Metal1", "a", lower.left, lower.bottom, 3000 + lower.right, lower.top)
    pin(top, "Metal1", "b", upper.left, upper.bottom, 3000 + upper.right, upper.top)
    found = extraction(layout, tmp_path)
    matched = operating.match(found, operating.parse_schematic(EITHER_WAY, "either"))
    # 0.5 mA from a to b in both, which Rb reads as -0.5 mA into its first end
    state = operating.State("hand", {"Ra": operating.resistor(0.5), "Rb": operating.resistor(-0.5)})

    injected = operating.injections(found, matched, [state])

    for device in found.devices:
        for role, terminal in device.terminals.items():
            on_a = terminal.net == found.probe("Metal1", lower.center())
            assert injected[(device.name, role)] == [-0.5 if on_a else 0.5]


def test_operating_point_that_printed_no_current_fails():
    with pytest.raises(CheckError, match="the operating point printed no current i_qg1p0_e"):
        operating.reading({"i_qg1p0_c": 2.44}, "qg1p0_e")


def test_layout_and_schematic_that_differ_fail(tmp_path):
    found = labelled(["Q1"], tmp_path)

    with pytest.raises(CheckError, match="layout and schematic two differ: 1 in the layout"):
        operating.match(found, operating.parse_schematic(TWO, "two"))


@pytest.mark.parametrize("text, message", [
    (ONE.replace("npn13G2", "npn13G3"), "is a npn13G3, which the checks do not know"),
    (ONE.replace("XQ1", "garbled line\nXQ1"), "cannot read the line 'garbled line'"),
    (ONE.replace("Nx=1", "Nx=one"), "Nx=one is not a whole number"),
    ("* nothing\n", "no subcircuit with devices"),
])
def test_garbled_schematic_fails(text, message):
    with pytest.raises(CheckError, match=message):
        operating.parse_schematic(text, "case")


@pytest.mark.parametrize("supply, corner", [({"tt": 21.2, "fast": 25.6}, "fast"), ({"tt": 25.6, "fast": 21.2}, "tt")])
def test_corner_that_draws_the_most_in_either_order(supply, corner):
    assert operating.drawing_most(supply) == corner


def test_net_whose_currents_leave_something_over_fails(tmp_path):
    found = labelled(["Q1"], tmp_path)
    # The pins c, b and e are cell pins, so only a net without one can be unbalanced: take them away.
    for label in found.labels:
        object.__setattr__(label, "name", "inner/" + label.name)

    with pytest.raises(CheckError, match="the device currents leave 2 mA over, and the net has no pin"):
        density.check(found, drive("Q1", 2.0) | {("Q1", "C"): [0.0]}, ["hand"])


# COMMAND LINE
@pytest.fixture(scope="module")
def degpair_eq(tmp_path_factory) -> Path:
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK", "ihp-sg13g2")
        patch.chdir(Path(__file__).resolve().parent.parent)
        out = tmp_path_factory.mktemp("degpair") / "degpair_eq.gds"
        assert build.main(["layout", "designs/primitives/degpair_eq.yaml", str(out)]) == 0
    return out


def test_primitive_passes_with_its_design_currents(degpair_eq, capsys):
    status = main([str(degpair_eq), "designs/primitives/degpair_eq.yaml"])

    lines = capsys.readouterr().out.splitlines()
    assert status == 0, lines
    assert lines[-1] == "layout checks: pass"
    assert "density: currents of 2 states: p side on; n side on" in lines
    assert any(line.startswith("density: 20 resistor heads and bodies, the worst at 98.7 %") for line in lines)


@pytest.mark.parametrize("parameters, message", [
    ("density_unknown.yaml", "checks.density takes design or operating point, not 'measured'"),
    ("ring_density.yaml", "the substrate_ring primitive gives no design currents"),
])
def test_bad_density_section_fails(degpair_eq, capsys, parameters, message):
    status = main([str(degpair_eq), str(CASES / parameters)])

    captured = capsys.readouterr()
    assert status == 2
    assert message in captured.err
    assert captured.out.splitlines()[-1] == "layout checks: not run"


def test_missing_gds_fails_the_density_check(tmp_path, capsys):
    status = main([str(tmp_path / "absent.gds"), "designs/primitives/degpair_eq.yaml"])

    assert status == 2
    assert "no such GDS file" in capsys.readouterr().err


# ONE STRAP OF THE CORE BY HAND
@pytest.fixture(scope="module")
def core(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK", "ihp-sg13g2")
        patch.chdir(Path(__file__).resolve().parent.parent)
        out = tmp_path_factory.mktemp("core") / "amux_core.gds"
        design = Path("designs/amux_core/design.yaml")
        assert amux_core.main(["layout", str(design), str(out)]) == 0
        _, cell = read(out, "amux_core")
        found = network.Extraction(cell)
        schematic, states, _ = operating.sources(design, "operating point")
        injected = operating.injections(found, operating.match(found, schematic), states)
        readings, vias = [], []
        for net, voltages in density.solve(found, injected, len(states)):
            readings += density.wires(net, voltages, found.dbu)
            vias += density.vias(net, voltages, found.dbu)
    return readings, vias


def test_gm_collector_strap_of_the_core_against_the_hand_figure(core):
    """Each Gm instance of gm1's p side carries 2.45 mA at the fast corner (level plan, Currents), up a Metal1
    strap 3.6 um wide (0.68 mA/um against 1 mA/um) to 27 Via1 cuts (0.091 mA a cut against 0.4 mA)."""
    readings, vias = core

    straps = [reading for reading in readings if reading.net == "gm1/g1p" and reading.what == "Metal1 3.600 um wide"]
    landings = [via for via in vias if via.net == "gm1/g1p" and via.what == "Via1 array of 27 cuts"]

    assert len(landings) == 4
    assert max(reading.amps for reading in straps) == pytest.approx(2.45, rel=0.01)
    assert max(reading.amps for reading in straps) / 3.6 == pytest.approx(0.68, rel=0.01)
    assert [via.amps / 27 for via in landings] == [pytest.approx(0.0907, rel=0.01)] * 4
