import math
import re
from pathlib import Path

import pytest
import sympy

from gaunt import hand
from gaunt.blocks import amux_core

DESIGN = "designs/amux_core/design.yaml"
OPERATING_POINT = {"ic_gm": 5e-3, "beta_gm": 500.0, "beta_switch": 500.0, "beta_cascode": 500.0, "cout": 5e-15}
BANDWIDTH_POINT = {**OPERATING_POINT, "cout": 10e-15, "gm_gm": 0.13, "gm_switch": 0.13, "gm_cascode": 0.13,
                   "cpi_gm": 40e-15, "cpi_switch": 40e-15, "cpi_cascode": 40e-15, "rex_gm": 7.0, "rex_switch": 7.0,
                   "rex_cascode": 7.0, "c_tail": 23.7e-15, "c_gm_collector": 11e-15, "c_idle_emitter": 10e-15,
                   "c_switch_collector": 20e-15, "c_unit": 0.72e-15}


def test_hand_gain_by_hand():
    design = amux_core.load(DESIGN)
    figures = hand.figures(design, OPERATING_POINT, 27.0)
    alpha = 500 / 501
    thermal = 8.617333262e-5 * 300.15

    expected = alpha ** 3 * figures["rl"] / (figures["re"] + thermal / 5e-3)
    assert figures["gain"] == pytest.approx(expected, rel=1e-9)
    assert figures["pole_hz"] == pytest.approx(1 / (2 * math.pi * figures["rl"] * 35e-15), rel=1e-9)


def test_resistors_follow_the_array_counts():
    design = amux_core.load(DESIGN)
    unit = hand.unit_ohm(design["units"]["signal"])

    assert hand.resistors(design)["rl"] == pytest.approx(unit / design["load"]["out_n"]["parallel"])
    assert hand.resistors(design)["re"] == pytest.approx(unit / design["gm"]["re"]["gm1_p"]["parallel"])


@pytest.mark.parametrize("factor", [2.0, 0.5, 1.151, 0.849])
def test_gain_outside_tolerance_fails(factor):
    with pytest.raises(hand.Disagreement):
        hand.compare("gain", 0.5, 0.5 * factor, hand.GAIN_TOLERANCE)


@pytest.mark.parametrize("factor", [1.149, 0.851, 1.0])
def test_gain_inside_tolerance_passes(factor):
    assert abs(hand.compare("gain", 0.5, 0.5 * factor, hand.GAIN_TOLERANCE)) <= hand.GAIN_TOLERANCE


@pytest.mark.parametrize("factor", [2.0, 0.5, 1.301, 0.699])
def test_pole_outside_tolerance_fails(factor):
    with pytest.raises(hand.Disagreement):
        hand.compare("bandwidth", 100e9, 100e9 * factor, hand.POLE_TOLERANCE)


@pytest.mark.parametrize("simulated", [float("nan"), 0.0, -0.5])
def test_unusable_simulated_value_fails(simulated):
    with pytest.raises(hand.Disagreement):
        hand.compare("gain", 0.5, simulated, hand.GAIN_TOLERANCE)


@pytest.mark.parametrize("missing", sorted(OPERATING_POINT))
def test_operating_point_without_a_value_fails(missing):
    values = {key: value for key, value in OPERATING_POINT.items() if key != missing}

    with pytest.raises(hand.Disagreement, match=missing):
        hand.figures(amux_core.load(DESIGN), values, 27.0)


@pytest.mark.parametrize("factor", [1.299, 0.701])
def test_pole_inside_tolerance_passes(factor):
    assert abs(hand.compare("bandwidth", 100e9, 100e9 * factor, hand.POLE_TOLERANCE)) <= hand.POLE_TOLERANCE


# BANDWIDTH
def test_transconductance_without_emitter_resistance_is_the_degenerated_form():
    re_small = hand.ALPHA_GM / hand.GM_GM
    parallel = hand.RE * re_small / (hand.RE + re_small)
    expected = (hand.ALPHA_GM / (hand.RE + re_small) * (1 + hand.S * hand.RE * hand.CE)
                / (1 + hand.S * parallel * (hand.CE + hand.CPI_GM)))

    assert sympy.simplify(hand.TRANSCONDUCTANCE.subs(hand.REX_GM, 0) - expected) == 0


def test_corner_frequency_of_one_and_two_poles():
    one = 1 / (1 + hand.S / (2 * sympy.pi * 1e11))

    assert hand.corner_frequency(one) == pytest.approx(1e11, rel=1e-9)
    assert hand.corner_frequency(one ** 2) == pytest.approx(1e11 * math.sqrt(math.sqrt(2) - 1), rel=1e-9)


@pytest.mark.parametrize("response", [sympy.Integer(1), 1 / (1 + hand.S / (2 * sympy.pi * 1e6)),
                                      1 + hand.S / (2 * sympy.pi * 1e9)])
def test_response_without_a_corner_in_range_fails(response):
    with pytest.raises(hand.Disagreement):
        hand.corner_frequency(response)


def test_bandwidth_with_only_the_output_pole():
    design = amux_core.load(DESIGN)
    tiny = {key: 1e-24 for key in ("cpi_gm", "cpi_switch", "cpi_cascode", "c_tail", "c_gm_collector",
                                   "c_idle_emitter", "c_switch_collector", "c_unit")}
    estimate = hand.bandwidth(design, {**BANDWIDTH_POINT, **tiny})
    rl = hand.resistors(design)["rl"]

    assert estimate["bandwidth_hz"] == pytest.approx(1 / (2 * math.pi * rl * 40e-15), rel=1e-3)
    assert estimate["poles_hz"][0] == pytest.approx(1 / (2 * math.pi * rl * 40e-15), rel=1e-3)
    assert estimate["poles_hz"][1] > 1e3 * estimate["poles_hz"][0]


def test_emitter_capacitance_raises_the_bandwidth():
    design = amux_core.load(DESIGN)
    without = hand.bandwidth(design, {**BANDWIDTH_POINT, "c_tail": 1e-24})
    estimate = hand.bandwidth(design, BANDWIDTH_POINT)

    assert estimate["bandwidth_hz"] > 1.3 * without["bandwidth_hz"]
    assert estimate["zeros_hz"] == pytest.approx([estimate["zero_hz"]])
    assert estimate["emitter"] == pytest.approx(23.7e-15 + 3 * 0.72e-15)
    assert estimate["output"] == pytest.approx(30e-15 + 10e-15 + 5 * 0.72e-15)


@pytest.mark.parametrize("missing", sorted(set(BANDWIDTH_POINT) - {"ic_gm"}))
def test_bandwidth_without_a_value_fails(missing):
    values = {key: value for key, value in BANDWIDTH_POINT.items() if key != missing}

    with pytest.raises(hand.Disagreement, match=missing):
        hand.bandwidth(amux_core.load(DESIGN), values)


@pytest.mark.parametrize("wiring", [{"out_p": -1e-15, "out_n": 1e-15}, {"out_p": 1e-15, "out_n": float("nan")},
                                    {"out_p": 1e-15}])
def test_unusable_wiring_fails(wiring):
    with pytest.raises(hand.Disagreement):
        hand.bandwidth(amux_core.load(DESIGN), BANDWIDTH_POINT, wiring)


def test_inner_wiring_adds_to_its_node_and_the_larger_side_counts():
    design = amux_core.load(DESIGN)
    wiring = {"out_p": 1e-15, "out_n": 1e-15, "e1p": 80e-15, "e1n": 120e-15, "g1p": 7e-15, "g1n": 3e-15,
              "x_p": 2e-15, "x_n": 5e-15}
    bare = hand.bandwidth(design, BANDWIDTH_POINT, {"out_p": 1e-15, "out_n": 1e-15})
    estimate = hand.bandwidth(design, BANDWIDTH_POINT, wiring)

    assert estimate["emitter"] - bare["emitter"] == pytest.approx(120e-15)
    assert estimate["switch_emitter"] - bare["switch_emitter"] == pytest.approx(7e-15)
    assert estimate["cascode_emitter"] - bare["cascode_emitter"] == pytest.approx(5e-15)
    assert estimate["zero_hz"] < bare["zero_hz"] / 4


@pytest.mark.parametrize("wiring", [{"out_p": 1e-15, "out_n": 1e-15, "e1p": -1e-15, "e1n": 1e-15},
                                    {"out_p": 1e-15, "out_n": 1e-15, "g1p": float("nan"), "g1n": 1e-15},
                                    {"out_p": 1e-15, "out_n": 1e-15, "x_p": 1e-15}])
def test_unusable_inner_wiring_fails(wiring):
    with pytest.raises(hand.Disagreement):
        hand.bandwidth(amux_core.load(DESIGN), BANDWIDTH_POINT, wiring)


# WIRING CAPACITANCE
def test_schematic_has_no_wiring_capacitance():
    assert hand.wiring_capacitance(Path("cells/amux_core.spice")) == {"out_p": 0.0, "out_n": 0.0}


def test_inner_nets_count_their_pieces_and_their_pair_twice(cases):
    wiring = hand.wiring_capacitance(cases / "hand" / "inner.spice", inner=True)

    assert wiring["e1p"] == pytest.approx(2 * 3e-15 + 2e-15)
    assert wiring["e1n"] == pytest.approx(2 * 3e-15 + 1e-15)
    assert wiring["g1p"] == pytest.approx(2 * 1e-15 + 4e-15)
    assert wiring["g1n"] == pytest.approx(2 * 1e-15 + 5e-15)
    assert wiring["x_p"] == pytest.approx(2 * 0.5e-15 + 6e-15)
    assert wiring["x_n"] == pytest.approx(2 * 0.5e-15 + 6e-15)


def test_inner_net_without_a_capacitor_fails(cases):
    with pytest.raises(hand.NetlistError, match="no capacitor on e1p, e1n, g1p, g1n, x_n$"):
        hand.wiring_capacitance(cases / "hand" / "several.spice", inner=True)


def test_capacitors_to_several_nets_are_summed(cases):
    wiring = hand.wiring_capacitance(cases / "hand" / "several.spice")

    assert wiring["out_p"] == pytest.approx(1.5e-15 + 0.25e-15 + 0.75e-15)
    assert wiring["out_n"] == pytest.approx(1.5e-15)


def test_pieces_of_an_rc_extraction_count_with_their_net(cases):
    wiring = hand.wiring_capacitance(cases / "hand" / "pieces.spice")

    assert wiring["out_p"] == pytest.approx(2e-15 + 3e-15 + 2 * 0.5e-15)
    assert wiring["out_n"] == pytest.approx(4e-15 + 2 * 0.5e-15)


@pytest.mark.parametrize("node, net", [("out_p", "out_p"), ("out_p__label6xt1", "out_p"), ("out_pad", None),
                                       ("out_n__a", "out_n"), ("emitter___emitter2xt0", None)])
def test_piece_of_matches_only_the_nets_asked_for(node, net):
    assert hand.piece_of(node, hand.OUTPUTS) == net


def test_parallel_plates_against_hand_figure(cases):
    plate = 8.8541878128e-12 * 3.9 * 200e-12 / 1e-6

    wiring = hand.wiring_capacitance(cases / "hand" / "plates.spice")

    assert wiring["out_p"] == pytest.approx(2 * plate, rel=1e-3)
    assert wiring["out_n"] == pytest.approx(3 * plate, rel=1e-3)


@pytest.mark.parametrize("larger", ["larger_p", "larger_n"])
def test_unequal_outputs_give_the_larger(cases, larger):
    design = amux_core.load(DESIGN)
    wiring = hand.wiring_capacitance(cases / "hand" / f"{larger}.spice")
    estimate = hand.bandwidth(design, BANDWIDTH_POINT, wiring)

    assert sorted(wiring.values()) == pytest.approx([1e-15, 4e-15])
    assert estimate["wiring"] == pytest.approx(4e-15)
    assert estimate["bandwidth_hz"] == pytest.approx(
        hand.bandwidth(design, BANDWIDTH_POINT, {"out_p": 4e-15, "out_n": 4e-15})["bandwidth_hz"], rel=1e-12)
    assert estimate["bandwidth_hz"] < hand.bandwidth(design, BANDWIDTH_POINT)["bandwidth_hz"]


@pytest.mark.parametrize("name, message", [("missing_node", "no port out_n"), ("garbled", "1.2.3f"),
                                           ("no_cell", "no .subckt amux_core"), ("hierarchy", "only a flat"),
                                           ("parameter", "not 'C name node node value'"),
                                           ("absent", "no such netlist")])
def test_unreadable_netlist_fails(cases, name, message):
    with pytest.raises(hand.NetlistError, match=re.escape(message)):
        hand.wiring_capacitance(cases / "hand" / f"{name}.spice")


def test_ports_in_another_order_fail(cases):
    path = cases / "hand" / "port_order.spice"

    assert hand.wiring_capacitance(path) == pytest.approx({"out_p": 1e-15, "out_n": 1e-15})
    with pytest.raises(hand.NetlistError, match="ports of amux_core"):
        hand.wiring_capacitance(path, order=amux_core.load(DESIGN)["ports"])


@pytest.mark.parametrize("text", ["0.52f", "0.52fF", "0.52F", "5.2e-16", "520a", "0.00052p", ".52f"])
def test_capacitor_values(text):
    assert hand.farads(text) == pytest.approx(5.2e-16)


@pytest.mark.parametrize("text", ["1.2.3f", "abc", "1x", "0.52pf2", "-1f", "{cw}", "1e", ""])
def test_garbled_capacitor_values_fail(text):
    with pytest.raises(hand.NetlistError):
        hand.farads(text)


# SIMULATED OPERATING POINT
@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK", "ihp-sg13g2")
        patch.chdir(Path(__file__).resolve().parent.parent)
        design = amux_core.load(DESIGN)
        corner = hand.sim.corners()["tt"]
        values = hand.sim.run(hand.deck(design, "cells/amux_core.spice", corner), tmp_path_factory.mktemp("hand"))
    return hand.figures(design, values, corner["temp"]), values


def test_hand_gain_agrees_with_simulation(typical):
    figures, values = typical

    assert abs(hand.compare("gain", figures["gain"], values["gain_sim"], hand.GAIN_TOLERANCE)) <= 0.15


def test_hand_pole_agrees_with_simulation(typical):
    figures, values = typical
    estimate = hand.bandwidth(amux_core.load(DESIGN), values)

    assert abs(hand.compare("bandwidth", estimate["bandwidth_hz"], values["bw_sim"], hand.POLE_TOLERANCE)) <= 0.30


def test_single_output_pole_alone_misses(typical):
    figures, values = typical

    with pytest.raises(hand.Disagreement):
        hand.compare("bandwidth", figures["pole_hz"], values["bw_sim"], hand.POLE_TOLERANCE)


def test_command_line_with_the_schematic_as_extracted_netlist_fails(tmp_path, capsys):
    code = hand.main([DESIGN, "cells/amux_core.spice", "--run", str(tmp_path), "--extracted", "cells/amux_core.spice"])

    assert code == 1
    assert "no capacitor on e1p, e1n, g1p, g1n, x_p, x_n" in capsys.readouterr().err


def test_command_line_with_a_garbled_extracted_netlist_fails(tmp_path, cases, capsys):
    code = hand.main([DESIGN, "cells/amux_core.spice", "--run", str(tmp_path),
                      "--extracted", str(cases / "hand" / "garbled.spice")])

    assert code == 1
    assert "1.2.3f" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())
