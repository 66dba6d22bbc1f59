import re
from pathlib import Path

import klayout.db as db
import pytest
from layouts import box, cuts, new, npn, pin, rppd, write

from gaunt import build, params, tech, wired
from gaunt.checks import network, operating, paths
from gaunt.checks.__main__ import main
from gaunt.checks.layout import CheckError, read
from gaunt.primitives.degenerated_pair import path_resistance, plan
from gaunt.tech import resistance

CASES = Path("tests/cases/checks")


def extraction(layout: db.Layout, folder: Path) -> network.Extraction:
    _, cell = read(write(layout, folder / "cell.gds"), "top")
    return network.Extraction(cell)


def between(found: network.Extraction, first: str, second: str) -> float:
    """The resistance between two labelled pins of one net, each pin one node."""
    labels = {label.name: label for label in found.labels}
    ends = [network.Terminal(name, labels[name].layer, labels[name].box) for name in (first, second)]
    net = found.probe(ends[0].layer, labels[first].at)
    web = network.Network(found, net, ends)
    return network.effective(web.a, web.b, web.g, web.nodes, [web.node(ends[0])], [web.node(ends[1])])


# HAND CASES OF THE NETWORK
def test_two_wires_in_series(tmp_path):
    layout, top = new()
    pin(top, "Metal2", "a", 0, 0, 1000, 1000)
    box(top, "Metal2", 1000, 0, 11000, 1000)
    box(top, "Metal2", 11000, -500, 21000, 1500)
    pin(top, "Metal2", "b", 21000, -500, 22000, 1500)

    # 10 um at 1 um and 10 um at 2 um, 15 squares; the spreading into the wider wire is left out.
    assert between(extraction(layout, tmp_path), "a", "b") == pytest.approx(0.088 * 15, rel=1e-9)


def test_two_wires_in_parallel(tmp_path):
    layout, top = new()
    pin(top, "Metal2", "a", 0, 0, 1000, 5000)
    box(top, "Metal2", 1000, 0, 11000, 1000)
    box(top, "Metal2", 1000, 3000, 11000, 5000)
    pin(top, "Metal2", "b", 11000, 0, 12000, 5000)

    # 10 and 5 squares in parallel
    assert between(extraction(layout, tmp_path), "a", "b") == pytest.approx(0.088 * 10 * 5 / 15, rel=1e-9)


@pytest.mark.parametrize("count", [1, 6, 15])
def test_via_array_of_n_cuts(tmp_path, count):
    layout, top = new()
    pin(top, "Metal2", "a", 0, 0, 4000, 4000)
    pin(top, "Metal3", "b", 0, 0, 4000, 4000)
    cuts(top, "Via2", 300, 300, count, columns=5)

    assert between(extraction(layout, tmp_path), "a", "b") == pytest.approx(9.0 / count, rel=1e-9)


def test_contact_resistance_is_the_magic_extraction_typical_value():
    text = (tech.kit_root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech").read_text()
    block = text.split("variants (),(lvs)\n", 1)[1].split("\nvariants", 1)[0]
    found = dict(re.findall(r"^\s*contact\s+(\w+)\s+(\d+)\s*$", block, re.MULTILINE))

    assert float(found["pc"]) / 1000 == resistance.CONTACT_OHM["poly"]
    assert float(found["alldiffcont"]) / 1000 == resistance.CONTACT_OHM["diffusion"]


# GROUPS AND BOUNDS
@pytest.mark.parametrize("ohms", [(0.4, 0.7), (0.7, 0.4)])
def test_group_line_gives_largest_and_least_in_either_order(ohms):
    found = [paths.Wiring("gm1/QA0", "E", "gm1/e1p", ohms[0]), paths.Wiring("gm1/QA3", "E", "gm1/e1p", ohms[1])]

    lines = paths.groups(found, {"gm1/QA0": "gm1", "gm1/QA3": "gm1"})

    large, small = ("gm1/QA0", "gm1/QA3") if ohms[0] > ohms[1] else ("gm1/QA3", "gm1/QA0")
    assert lines == [f"paths: emitters of gm1 to gm1/e1p: 2 devices, largest 0.700 ohm ({large}), "
                     f"least 0.400 ohm ({small})"]


def side(net: str, ohm: float, bodies: float = 75.0) -> paths.Side:
    return paths.Side(net, ohm, bodies, ((3600, 2850),) * 3)


def test_path_at_its_bound_passes_and_a_tenth_of_an_ohm_over_fails():
    assert paths.judge("pair", {"e_p": side("e_p", 3.0), "e_n": side("e_n", 3.0)}) == []

    assert paths.judge("pair", {"e_p": side("e_p", 3.1), "e_n": side("e_n", 3.1)}) == [
        "path resistance: pair: the emitter path of e_p has 3.100 ohm of wiring, over 3 ohm",
        "path resistance: pair: the emitter path of e_n has 3.100 ohm of wiring, over 3 ohm"]


@pytest.mark.parametrize("ohms", [(1.1, 1.2), (1.2, 1.1)])
def test_unequal_sides_fail_in_either_order(ohms):
    findings = paths.judge("pair", {"e_p": side("e_p", ohms[0]), "e_n": side("e_n", ohms[1])})

    assert findings == [f"path resistance: pair: the emitter paths of e_p and e_n differ, {ohms[0]:.3f} and "
                        f"{ohms[1]:.3f} ohm, by more than 0.075 ohm"]


@pytest.mark.parametrize("ohms", [(1.1, 1.17), (1.17, 1.1)])
def test_sides_within_a_thousandth_of_re_pass(ohms):
    assert paths.judge("pair", {"e_p": side("e_p", ohms[0]), "e_n": side("e_n", ohms[1])}) == []


def test_sides_of_unlike_re_need_not_be_equal():
    sides = {"e_p": side("e_p", 1.1), "e_n": paths.Side("e_n", 1.6, 37.5, ((3600, 2850),))}

    assert paths.judge("pair", sides) == []


# A DRAWN DEGENERATED PAIR
PAIR = """.subckt pair c_p c_n b_p b_n e_p e_n sub
XQp c_p b_p e_p sub npn13G2 Nx=1 le=0.9u we=0.07u
XQn c_n b_n e_n sub npn13G2 Nx=1 le=0.9u we=0.07u
XRp e_p mid sub rppd w=8u l=2u
XRn e_n mid sub rppd w=8u l=2u
.ends pair
"""
STRAP = 2000
HEADS = ((20, -430, 7980, -130), (20, 2130, 7980, 2430))  # of an rppd 8 um by 2 um, about its body's corner


def half(top: db.Cell, name: str, x: int, strap: int) -> None:
    """One side: the device's emitter on a Metal2 strap down to the upper head of its RE, the lower head onto the bar.

    Each head has 19 Via1 cuts under a Metal2 pad as large as the head.
    """
    rppd(top, x - 4000, 0, 8.0, 2.0)
    heads = [(x0 + x - 4000, y0, x1 + x - 4000, y1) for x0, y0, x1, y1 in HEADS]
    for x0, y0, x1, y1 in heads:
        cuts(top, "Via1", x - 3785, y0 + 55, 19, columns=19)
        box(top, "Metal2", x0, y0, x1, y1)
    top_of_head = heads[1][3]
    npn(top, f"Q{name}", x, top_of_head + strap + 785)
    device_y = top_of_head + strap + 785
    pin(top, "Metal1", f"c_{name}", x - 925, device_y + 1010, x + 925, device_y + 1250)
    pin(top, "Metal1", f"b_{name}", x - 975, device_y - 1260, x + 975, device_y - 1020)
    box(top, "Metal2", x - STRAP // 2, top_of_head, x + STRAP // 2, device_y)
    box(top, "Metal2", x + STRAP // 2, device_y - 3000, x + STRAP // 2 + 1000, device_y - 2000)
    pin(top, "Metal2", f"e_{name}", x + STRAP // 2 + 500, device_y - 3000, x + STRAP // 2 + 1000, device_y - 2000)
    box(top, "Metal2", heads[0][0], -3000, heads[0][2], heads[0][1])


def pair(folder: Path, strap_p: int, strap_n: int) -> dict[str, paths.Side]:
    layout, top = new()
    half(top, "p", -10000, strap_p)
    half(top, "n", 10000, strap_n)
    box(top, "Metal2", -14000, -7000, 14000, -3000)
    found = extraction(layout, folder)
    matched = operating.match(found, operating.parse_schematic(PAIR, "pair"))
    return paths.degeneration(found, paths.networks(found), matched, ("e_p", "e_n"), "mid")


def test_drawn_pair_is_equal_and_a_longer_strap_adds_its_squares(tmp_path):
    even = pair(tmp_path, 10000, 10000)
    longer = pair(tmp_path, 10000, 12000)

    assert even["e_p"].ohm == pytest.approx(even["e_n"].ohm, abs=1e-9)
    assert even["e_p"].bodies == pytest.approx(network.resistor_ohm(network.Device("R", "rppd", "", db.Point(), (
        8000, 2000), {})))
    assert longer["e_p"].ohm == pytest.approx(even["e_p"].ohm, abs=1e-9)
    assert longer["e_n"].ohm - longer["e_p"].ohm == pytest.approx(0.088 * 2000 / STRAP, rel=1e-3)


@pytest.mark.parametrize("target, over", [(3.1, True), (2.9, False)])
def test_drawn_path_a_tenth_of_an_ohm_over_its_bound_fails(tmp_path, target, over):
    base = pair(tmp_path, 10000, 10000)["e_n"].ohm
    extra = round((target - base) / 0.088 * STRAP / 10) * 10

    sides = pair(tmp_path, 10000, 10000 + extra)
    findings = paths.judge("pair", sides)

    assert sides["e_n"].ohm == pytest.approx(target, abs=0.005)
    assert any("e_n has" in line and "over 3 ohm" in line for line in findings) == over
    assert any("differ" in line for line in findings)


def test_degeneration_net_not_in_the_layout_fails(tmp_path):
    layout, top = new()
    half(top, "p", -10000, 10000)
    half(top, "n", 10000, 10000)
    box(top, "Metal2", -14000, -7000, 14000, -3000)
    found = extraction(layout, tmp_path)
    matched = operating.match(found, operating.parse_schematic(PAIR, "pair"))

    with pytest.raises(CheckError, match="net e_x is not in the layout"):
        paths.degeneration(found, paths.networks(found), matched, ("e_p", "e_x"), "mid")


# AGAINST MAGIC AND THE HAND SUM
# signoff extract on load_rppd with parasitics = "rc" from a configuration under build/, at commit 1d6a521: Magic's
# resistance from the pin a to the terminal of each of the five units' heads on a, contacts included, in ohm.
MAGIC_LOAD_RPPD = [2.6255, 2.70696, 2.70696, 2.78792, 2.78792]


def built(folder: Path, cell: str) -> Path:
    out = folder / f"{cell}.gds"
    assert build.main(["layout", f"designs/primitives/{cell}.yaml", str(out)]) == 0
    return out


def test_heads_of_load_rppd_against_magic(tmp_path):
    _, cell = read(built(tmp_path, "load_rppd"), "load_rppd")
    found = network.Extraction(cell)
    label = next(label for label in found.labels if label.name == "a")
    # Magic puts the pin's node where the label is, so the pin is taken as the bar's section there.
    section = network.Terminal("a", "Metal2", db.Box(label.at.x - 5, label.box.bottom, label.at.x + 5, label.box.top))
    heads = [(device, device.terminals[role]) for device in found.devices for role in ("1", "2")
             if device.terminals[role].net == found.probe("Metal2", label.at)]
    web = network.Network(found, found.probe("Metal2", label.at), [section] + [head for _, head in heads])

    ohms = sorted(network.effective(web.a, web.b, web.g, web.nodes, [web.node(section)], [web.node(head)])
                  + resistance.CONTACT_OHM["poly"] / device.contacts[head.name] for device, head in heads)

    assert ohms == pytest.approx(MAGIC_LOAD_RPPD, rel=0.03)


def test_degpair_core_below_the_hand_sum_that_overstates_it(tmp_path):
    _, cell = read(built(tmp_path, "degpair_core"), "degpair_core")
    found = network.Extraction(cell)
    data = params.load(Path("designs/primitives/degpair_core.yaml"))
    matched = operating.match(found, operating.primitive_schematic(data))
    hand = path_resistance(plan(data["units"], data["re_p"], data["re_n"]))

    sides = paths.degeneration(found, paths.networks(found), matched, ("e_p", "e_n"), "mid")

    # The sum takes every strap and riser out to the farther bus, and the bus from the outermost unit to
    # the axis, with the whole current of its side.
    assert hand == {"p": pytest.approx(2.37, abs=0.005), "n": pytest.approx(2.37, abs=0.005)}
    for name, ohm in (("p", sides["e_p"].ohm), ("n", sides["e_n"].ohm)):
        assert 0.5 * hand[name] < ohm < hand[name]


# COMMAND LINE
def test_missing_degeneration_net_fails_on_the_command_line(tmp_path, capsys):
    status = main([str(built(tmp_path, "degpair_eq")), str(CASES / "degpair_missing_net.yaml")])

    captured = capsys.readouterr()
    assert status == 2
    assert "net e_x is not in the layout" in captured.err
    assert captured.out.splitlines()[-1] == "layout checks: not run"


@pytest.mark.parametrize("value, message", [
    ("{degeneration: [[e_p, e_n]]}", "degeneration ['e_p', 'e_n'] must name two emitter nets and the midpoint"),
    ("every", "checks.paths takes devices, or degeneration with a list of nets"),
])
def test_garbled_paths_section_fails(tmp_path, capsys, value, message):
    parameters = tmp_path / "pair.yaml"
    parameters.write_text(Path("designs/primitives/degpair_eq.yaml").read_text().split("checks:")[0]
                          + f"checks:\n  paths: {value}\n")

    status = main([str(tmp_path / "absent.gds"), str(parameters)])

    assert status == 2
    assert message in capsys.readouterr().err


# THE WIRED SCHEMATIC
SIDES = """* Generated by hand
.subckt pair e_p e_n sub
XRp0 e_p mid sub rppd w=3.6u l=2.85u
XRn0 e_n mid sub rppd w=3.6u l=2.85u
.ends pair
"""


def test_wired_schematic_puts_the_wiring_between_emitter_net_and_re():
    text = wired.wired(SIDES, {"e_p": 1.109, "e_n": 1.13}, "cell.gds")

    assert text.splitlines() == [
        "* amux_core with the Gm emitter wiring of cell.gds in series with RE, written by gaunt.wired",
        ".subckt pair e_p e_n sub", "XRp0 e_p_re mid sub rppd w=3.6u l=2.85u",
        "XRn0 e_n_re mid sub rppd w=3.6u l=2.85u", "Rwire_e_n e_n e_n_re 1.1300", "Rwire_e_p e_p e_p_re 1.1090",
        ".ends pair"]


def test_wired_schematic_without_the_emitter_net_fails():
    with pytest.raises(CheckError, match="no resistor of the schematic has its first end on e_x"):
        wired.wired(SIDES, {"e_p": 1.109, "e_x": 1.13}, "cell.gds")
