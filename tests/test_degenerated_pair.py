import dataclasses
import importlib
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gaunt import build, params, tech
from gaunt.checks.layout import texts
from gaunt.checks.routes import Nets
from gaunt.primitives.common import ResistorArray
from gaunt.tech import resistance

pair = importlib.import_module("gaunt.primitives.degenerated_pair")

CORE = "designs/primitives/degpair_core.yaml"
CASES = Path("tests/cases/degenerated_pair")
BAD_PARAMETERS = {
    "over_icmax.yaml": "3.51 mA: a Gm instance has one emitter of at most 3.5 mA each",
    "over_head_contacts.yaml": "re_p: 9.01 mA over 3 parallel rppd units (3.00333 mA each): a head of 10 contacts "
                               "carries at most 3 mA",
    "negative_current.yaml": "current_ma = -2.45; it must be a positive current in mA",
    "garbled_re_current.yaml": "re_ma = 'lots'; it must be a positive current in mA",
    "crowded_re.yaml": "re_p: 4 parallel units need 4 gaps",
    "wide_re.yaml": "re_n: an rppd unit 5.71 um wide does not fit between two devices 6.7 um apart",
    "thin_re.yaml": "emitter path p: the risers at the bus have 6 Via2 cuts, fewer than 12",
}
CORE_RE = ResistorArray(3.6, 2.85, parallel=3)


@pytest.fixture(scope="module")
def core_plan():
    return pair.plan(4, CORE_RE, CORE_RE, 2.45, 3.85)


def with_side(plan, name: str, **changes):
    sides = dict(plan.sides)
    sides[name] = dataclasses.replace(sides[name], **changes)
    return dataclasses.replace(plan, sides=sides)


# PARAMETER FILES
@pytest.mark.parametrize("view", ["layout", "schematic", "bench"])
@pytest.mark.parametrize("name, problem", BAD_PARAMETERS.items())
def test_bad_parameter_file_is_refused(name, problem, view, refused):
    assert problem in refused(view, CASES / name)


@pytest.mark.parametrize("name", ["at_icmax.yaml", "at_head_contacts.yaml", "widest_re.yaml"])
def test_case_at_the_limit_is_accepted(name):
    params.load(CASES / name)


def test_existing_pairs_take_the_core_currents_by_default():
    for cell in ("degpair_eq", "degpair_uneq"):
        data = params.load(Path(f"designs/primitives/{cell}.yaml"))
        assert (data["current_ma"], data["re_ma"]) == (pair.CURRENT_MA, pair.RE_MA)


# CURRENT GUARD
# Each case narrows one piece of the core pair until its current no longer fits; the step before it fits.
PIECES = [
    ("collector_strap", 2450, 2440, "a collector strap on Metal1 is 2.44 um wide and carries at most 2.44 mA"),
    ("collector_vias", pair.Vias("Via1", 7, 1), pair.Vias("Via1", 6, 1),
     "a collector strap at its bus has 6 Via1 cuts and carries at most 2.4 mA"),
    ("collector_bus", 4900, 4890, "a collector bus on Metal2 is 4.89 um wide and carries at most 9.78 mA"),
    ("emitter_strap", 1230, 1220, "an emitter strap on Metal2 is 1.22 um wide and carries at most 2.44 mA"),
    ("emitter_vias", pair.Vias("Via2", 7, 1), pair.Vias("Via2", 6, 1),
     "an emitter strap at its bus has 6 Via2 cuts and carries at most 2.4 mA"),
    ("emitter_bus", 2450, 2440, "an emitter bus on Metal3 is 2.44 um wide and carries at most 4.88 mA"),
    ("midpoint_bar", 1930, 1920, "the midpoint bar on Metal2 is 1.92 um wide and carries at most 3.84 mA"),
]


@pytest.mark.parametrize("field, fits, over, problem", PIECES)
def test_piece_just_too_small_is_refused(core_plan, field, fits, over, problem):
    pair.check_currents(dataclasses.replace(core_plan, **{field: fits}), 2.45, 3.85)

    with pytest.raises(ValueError, match=re.escape(problem)):
        pair.check_currents(dataclasses.replace(core_plan, **{field: over}), 2.45, 3.85)


# 3.85 mA over three units is 1.2833 mA a unit.
SIDE_PIECES = [
    ("riser", 650, 640, "riser on Metal2 is 0.64 um wide and carries at most 1.28 mA"),
    ("riser_vias", pair.Vias("Via2", 4, 1), pair.Vias("Via2", 3, 1),
     "riser at its bus has 3 Via2 cuts and carries at most 1.2 mA"),
    ("head_vias", pair.Vias("Via1", 4, 1), pair.Vias("Via1", 3, 1),
     "head has 3 Via1 cuts and carries at most 1.2 mA"),
]


@pytest.mark.parametrize("name", ["p", "n"])
@pytest.mark.parametrize("field, fits, over, problem", SIDE_PIECES)
def test_side_piece_just_too_small_is_refused_on_either_side(core_plan, name, field, fits, over, problem):
    pair.check_currents(with_side(core_plan, name, **{field: fits}), 2.45, 3.85)

    with pytest.raises(ValueError, match=re.escape(f"an re_{name} {problem}")):
        pair.check_currents(with_side(core_plan, name, **{field: over}), 2.45, 3.85)


# Each half of an emitter bus carries its half's devices on the side that is on, or RE and what the
# tail leaves them on the side that is off, whichever is more.
@pytest.mark.parametrize("units, each, through, carried", [
    (4, 2.45, 3.85, 4.9),  # the core's currents, where both states load a half alike
    (4, 2.45, 6.0, 6.0),  # RE over half the side: the off side's state is larger
    (4, 2.45, 1.0, 4.9),  # RE small: the on side's state is larger
    (6, 1.0, 4.0, 4.0),
])
def test_emitter_bus_carries_the_larger_state_of_its_half(units, each, through, carried):
    assert pair.bus_current(units, each, through) == pytest.approx(carried)


def test_emitter_bus_is_sized_for_its_half_not_the_side(core_plan):
    assert core_plan.emitter_bus == 2460
    with pytest.raises(ValueError, match=re.escape("an emitter bus on Metal3 is 2.46 um wide and carries at most "
                                                   "4.92 mA")):
        pair.check_currents(core_plan, 2.45, 5.0)


# EMITTER PATH
def test_core_path_is_under_three_ohm_and_equal_on_both_sides(core_plan):
    ohms = pair.path_resistance(core_plan)

    assert ohms["p"] == ohms["n"]
    assert ohms["p"] <= pair.PATH_OHM
    # The hand sum in doc/primitives.rst.
    assert round(ohms["p"], 2) == 2.37


def test_core_path_pieces_match_the_hand_sum(core_plan):
    pieces = {piece.what: piece for piece in pair.emitter_path(core_plan)["p"]}

    assert {what: round(piece.ohm, 3) for what, piece in pieces.items()} == {
        "emitter straps": 0.274, "emitter straps at the bus": 0.25, "emitter bus": 0.719,
        "risers at the bus": 0.25, "risers": 0.148, "start heads": 0.188, "end heads": 0.188,
        "midpoint bar": 0.354}
    assert [pieces[what].count for what in ("emitter straps at the bus", "risers at the bus", "start heads",
                                            "end heads")] == [36, 36, 48, 48]
    # The bus is taken from the outermost unit's head to the axis, as the midpoint bar is.
    assert pieces["emitter bus"].length == pieces["midpoint bar"].length == 20100


def test_risers_make_up_the_longer_straps_of_the_outer_bus(core_plan):
    # Four straps of 1.24 um against three risers of 1.66 um: one resistance per um on both.
    assert core_plan.emitter_strap == 1240
    assert core_plan.sides["p"].riser == core_plan.sides["n"].riser == 1660


def test_uneven_pair_may_differ_between_sides():
    plan = pair.plan(4, ResistorArray(4.5, 0.55, series=2), ResistorArray(4.5, 0.55, series=1))
    ohms = pair.path_resistance(plan)

    assert ohms["n"] > ohms["p"]
    assert max(ohms.values()) <= pair.PATH_OHM


@pytest.mark.parametrize("deeper", ["p", "n"])
def test_shallower_side_drops_to_the_midpoint_bar(deeper):
    two, one = ResistorArray(4.5, 0.55, series=2), ResistorArray(4.5, 0.55, series=1)
    plan = pair.plan(4, two, one) if deeper == "p" else pair.plan(4, one, two)
    paths = pair.emitter_path(plan)
    shallower = "n" if deeper == "p" else "p"

    assert plan.midpoint_top == plan.sides[deeper].end_top < plan.sides[shallower].end_top
    assert [piece.what for piece in paths[shallower]][-2] == "drop to the midpoint bar"
    assert "drop to the midpoint bar" not in [piece.what for piece in paths[deeper]]
    assert pair.path_resistance(plan)[shallower] == pytest.approx(2.185, abs=1e-3)


def test_path_just_over_three_ohm_is_refused(core_plan):
    # The midpoint bar's width changes its own squares and nothing else.
    fits, over = (dataclasses.replace(core_plan, midpoint_bar=width) for width in (1800, 1790))
    pair.check_path(fits)
    assert pair.path_resistance(fits)["p"] == pytest.approx(2.999, abs=1e-3)

    with pytest.raises(ValueError, match=r"emitter path p: 3\.004 ohm of wiring, over 3 ohm"):
        pair.check_path(over)


def test_via_level_just_under_twelve_cuts_is_refused():
    eq = ResistorArray(4.5, 0.55, series=2)
    plan = pair.plan(4, eq, eq)
    # A wide emitter bus that keeps its far edge keeps the sum low, so that only the cut count decides.
    top = plan.emitter_levels["A"] + plan.emitter_bus
    plan = dataclasses.replace(plan, emitter_bus=60000, emitter_levels={**plan.emitter_levels, "A": top - 60000})
    twelve = pair.Vias("Via1", 12, 1)
    pair.check_path(with_side(with_side(plan, "p", head_vias=twelve), "n", head_vias=twelve))

    with pytest.raises(ValueError, match="emitter path n: the start heads have 11 Via1 cuts, fewer than 12"):
        pair.check_path(with_side(with_side(plan, "p", head_vias=twelve), "n", head_vias=pair.Vias("Via1", 11, 1)))


@pytest.mark.parametrize("narrower", ["p", "n"])
def test_unequal_sides_with_equal_re_are_refused(core_plan, narrower):
    plan = with_side(core_plan, narrower, riser=3000)

    with pytest.raises(ValueError, match="emitter path: .* with equal RE"):
        pair.check_path(plan)


def test_piece_resistance_of_a_wire_and_a_via_level():
    assert pair.Piece("bar", "Metal2", 2, 10000, 1000).ohm == pytest.approx(0.44)
    assert pair.Piece("row", "Via1", 18).ohm == pytest.approx(0.5)


@pytest.mark.parametrize("call, problem", [
    (lambda: resistance.wire_ohm("Metal9", 1000, 1000), "no sheet resistance for Metal9"),
    (lambda: resistance.wire_ohm("Metal2", 1000, 0), "has no resistance"),
    (lambda: resistance.cuts_ohm("Cont", 4), "no resistance for a Cont cut"),
    (lambda: resistance.cuts_ohm("Via1", 0), "0 Via1 cuts have no resistance"),
    (lambda: resistance.cuts_ohm("Via1", "12"), "'12' Via1 cuts have no resistance"),
])
def test_unknown_or_garbled_piece_fails(call, problem):
    with pytest.raises(ValueError, match=re.escape(problem)):
        call()


# KIT VALUES
MAGIC_NAMES = {"allm1": "Metal1", "allm2": "Metal2", "allm3": "Metal3", "allm4": "Metal4", "allm5": "Metal5",
               "allm6": "TopMetal1", "allm7": "TopMetal2", "via1": "Via1", "via2": "Via2", "via3": "Via3",
               "via4": "Via4", "via5": "TopVia1", "via6": "TopVia2"}


def magic_typical() -> dict[str, float]:
    """Sheet and cut resistances of the typical variant of the kit's Magic extraction section, in ohm."""
    text = (tech.kit_root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech").read_text()
    block = text.split("variants (),(lvs)\n", 1)[1].split("\nvariants", 1)[0]
    found = {}
    for line in block.splitlines():
        match = re.match(r"\s*(resist|contact)\s+\(?(\w+)\)?(?:/\w+)?\s+(\d+)\s*$", line)
        if match and match[2] in MAGIC_NAMES:
            found[MAGIC_NAMES[match[2]]] = int(match[3]) / 1000
    return found


def itf_typical() -> dict[str, float]:
    text = (tech.kit_root() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf").read_text()
    found = {name: float(value) for name, value in re.findall(r"CONDUCTOR\s+(\w+)\s*\{[^}]*RPSQ=([\d.]+)", text)}
    found.update({name: float(value) for name, value in re.findall(r"VIA\s+(\w+)\s*\{[^}]*RPV=([\d.]+)", text)})
    return found


def test_table_matches_magic_and_the_interconnect_file():
    magic, itf = magic_typical(), itf_typical()
    table = {**resistance.SHEET_OHM, **resistance.CUT_OHM}

    assert set(magic) == set(table)
    for name, value in table.items():
        assert magic[name] == pytest.approx(value), name
        assert itf[name] == pytest.approx(value), name


# THE DRAWN CORE PAIR
@pytest.fixture(scope="module")
def core_layout(tmp_path_factory) -> db.Layout:
    out = tmp_path_factory.mktemp("core") / "degpair_core.gds"
    assert build.main(["layout", CORE, str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    return layout


def test_drawn_emitter_nets_have_the_vias_and_bus_of_the_sum(core_layout, core_plan):
    top = core_layout.top_cell()
    nets = Nets(top)
    device = core_layout.cell("npn13G2")
    own = db.Region(device.begin_shapes_rec(core_layout.layer(*tech.layer("Via1")))).merged().count()
    side = core_plan.sides["p"]

    for name in ("e_p", "e_n"):
        net, problem = nets.net(name)
        assert problem is None
        cuts = nets.route(name, net).cuts
        assert cuts["Via2"] == 4 * core_plan.emitter_vias.cuts + 3 * side.riser_vias.cuts
        assert cuts["Via1"] == 4 * own + 3 * side.head_vias.cuts
        bus = nets.extractor.shapes_of_net(net, nets.layers["Metal3"], True).merged()
        left, right = core_plan.span(core_plan.emitter_strap)
        assert [(shape.bbox().width(), shape.bbox().height(), shape.is_box()) for shape in bus.each()] == [
            (right - left, core_plan.emitter_bus, True)]


def _net_shapes(nets: Nets, name: str, metal: str) -> db.Region:
    net, problem = nets.net(name)
    assert problem is None
    return nets.extractor.shapes_of_net(net, nets.layers[metal], True).merged()


def test_emitter_buses_are_never_neighbours(core_layout, core_plan):
    nets = Nets(core_layout.top_cell())
    buses = {name: _net_shapes(nets, name, "Metal3").bbox() for name in ("e_p", "e_n", "b_p", "b_n")}

    # From the row down: b_n, b_p, e_p, e_n, with 2 um between the emitter buses and between b_p and e_p.
    assert buses["b_n"].bottom > buses["b_p"].top > buses["b_p"].bottom > buses["e_p"].top
    assert buses["e_p"].top == core_plan.base_levels["A"] - pair.EMITTER_GAP
    assert buses["e_p"].bottom - buses["e_n"].top == pair.EMITTER_SPACE
    assert buses["e_p"].height() == buses["e_n"].height() == core_plan.emitter_bus


def test_only_the_needed_crossings_are_drawn(core_layout, core_plan):
    # The n straps cross the e_p bus and the p risers the e_n bus on their way to their own bus. Every
    # other strap and riser ends at its own bus, and the balance piece lies under e_p's own bus.
    nets = Nets(core_layout.top_cell())
    crossings = {}
    for name, other in (("e_p", "e_n"), ("e_n", "e_p")):
        under = _net_shapes(nets, name, "Metal2") & _net_shapes(nets, other, "Metal3")
        crossings[name] = sorted(polygon.bbox().width() for polygon in under.each())

    assert crossings == {"e_p": [core_plan.sides["p"].riser] * 3, "e_n": [core_plan.emitter_strap] * 4}


def test_balance_piece_makes_up_one_bus_pitch_in_the_core_pair(core_plan):
    # Four n straps outrun three p risers by one pitch of the emitter buses (2.46 um and 2 um apart).
    assert pair.metal2_shortfall(core_plan) == {"A": 4460, "B": 0}


def test_balance_piece_makes_up_three_bus_pitches_with_one_riser_a_side():
    one = ResistorArray(4.5, 0.55, series=2)
    plan = pair.plan(4, one, one)

    assert pair.metal2_shortfall(plan) == {"A": 3 * (plan.emitter_bus + pair.EMITTER_SPACE), "B": 0}


@pytest.mark.parametrize("cell", ["degpair_eq", "degpair_uneq", "degpair_core"])
def test_balance_pieces_keep_the_wide_line_space(tmp_path, cell):
    # The pieces under e_p's bus run beside straps of both nets for the bus's height, over 1 um, and
    # pieces and straps are wider than 0.39 um, so Mn.e applies and Mn.b is not enough.
    out = tmp_path / f"{cell}.gds"
    assert build.main(["layout", f"designs/primitives/{cell}.yaml", str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    nets = Nets(layout.top_cell())
    emitters = (_net_shapes(nets, "e_p", "Metal2") + _net_shapes(nets, "e_n", "Metal2")).merged()

    close = emitters.space_check(tech.rule("Mn.e"), False, db.Metrics.Projection, None, tech.rule("Mn.e_cr") + 1,
                                 None)
    assert close.count() == 0, [str(pair) for pair in close.each()]


def test_emitter_pins_sit_either_side_of_the_axis(core_layout, core_plan):
    top = core_layout.top_cell()
    found = {name: at.x for name, at in texts(top, "Metal3", "text") if name in ("e_p", "e_n")}

    assert found == {"e_p": core_plan.axis - pair.EMITTER_TAP, "e_n": core_plan.axis + pair.EMITTER_TAP}


def test_resistor_units_mirror_about_the_axis(core_layout, core_plan):
    top = core_layout.top_cell()
    units = [inst.bbox() for inst in top.each_inst() if inst.cell.basic_name() == "rppd"]
    axis = core_plan.axis
    left = sorted((box.left, box.bottom, box.right, box.top) for box in units if box.center().x < axis)
    right = sorted((2 * axis - box.right, box.bottom, 2 * axis - box.left, box.top) for box in units
                   if box.center().x > axis)

    assert len(left) == 3
    assert left == right


def test_collector_straps_are_drawn_at_the_guarded_width(core_layout, core_plan):
    nets = Nets(core_layout.top_cell())
    net, _ = nets.net("c_p")
    metal1 = nets.extractor.shapes_of_net(net, nets.layers["Metal1"], True).merged()
    widths = sorted({polygon.bbox().width() for polygon in metal1.each()})

    assert widths[-1] == core_plan.collector_strap


# REPEATABILITY
def test_core_rebuild_is_byte_identical(tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    for out in (first, second):
        assert build.main(["layout", CORE, str(out)]) == 0

    assert first.read_bytes() == second.read_bytes()


def test_core_rebuild_in_new_process_is_byte_identical(tmp_path):
    here, fresh = tmp_path / "here.gds", tmp_path / "fresh.gds"
    assert build.main(["layout", CORE, str(here)]) == 0

    result = subprocess.run([sys.executable, "-m", "gaunt.build", "layout", CORE, str(fresh)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    assert here.read_bytes() == fresh.read_bytes()


def test_committed_core_schematic_is_current(tmp_path):
    out = tmp_path / "degpair_core.spice"

    assert build.main(["schematic", CORE, str(out)]) == 0

    assert out.read_text() == Path("cells/degpair_core.spice").read_text()
