import math
from pathlib import Path

import pytest

from gaunt import hand
from gaunt.blocks import amux_core

DESIGN = "designs/amux_core/design.yaml"
OPERATING_POINT = {"ic_gm": 5e-3, "beta_gm": 500.0, "beta_switch": 500.0, "beta_cascode": 500.0, "cout": 5e-15}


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


@pytest.mark.xfail(strict=True, raises=hand.Disagreement,
                   reason="listed miss gaunt:hand:pole: the emitter-node capacitance puts a zero near the "
                          "output pole, so the single-pole hand figure is about 40 % under the simulated bandwidth")
def test_hand_pole_agrees_with_simulation(typical):
    figures, values = typical

    hand.compare("bandwidth", figures["pole_hz"], values["bw_sim"], hand.POLE_TOLERANCE)
