import re

import pytest

from gaunt import levels, run, sim

CONFIG = "signoff/amux_core.toml"
NETLIST = "cells/amux_core.spice"


def values(lines: list[str]) -> dict[str, list[float]]:
    found = {}
    for match in filter(None, (re.match(r"(\w+)\s*=\s*(\S+)", line) for line in lines)):
        found.setdefault(match[1], []).append(float(match[2]))
    return found


def test_dc_bench_agrees_with_two_operating_points(tmp_path):
    # Second simulation: the slope between two plain operating points at +/-50 mV on input 1.
    printed = values(run.run(CONFIG, "dc", "tt", NETLIST, tmp_path / "bench"))
    design = levels.amux_core.load("designs/amux_core/design.yaml")
    corner = sim.corners()["tt"]
    outputs = []
    for index, vin in enumerate((0.05, -0.05)):
        deck = levels.deck(design, NETLIST, corner, vin, 0.0).replace("print iee_ma", "print iee_ma\nlet vout = v(out_p) - v(out_n)\nprint vout")
        outputs.append(sim.run(deck, tmp_path / f"op{index}")["vout"])

    assert printed["gain_dc"][0] == pytest.approx((outputs[0] - outputs[1]) / 0.1, rel=0.01)
    assert printed["gain_dc"][0] > 0


@pytest.mark.parametrize("bench, corner, problem", [("nosuch", "tt", "has no bench nosuch"),
                                                    ("dc", "nosuch", "no corner nosuch")])
def test_unknown_bench_or_corner_fails(tmp_path, bench, corner, problem):
    with pytest.raises(run.RunError, match=problem):
        run.run(CONFIG, bench, corner, NETLIST, tmp_path)


def test_garbled_configuration_fails(cases, tmp_path):
    with pytest.raises(run.RunError, match="cannot read"):
        run.run(cases / "run" / "garbled.toml", "dc", "tt", NETLIST, tmp_path)


def test_ngspice_error_fails(cases, tmp_path):
    with pytest.raises(run.RunError, match="ngspice failed"):
        run.run(cases / "run" / "broken.toml", "broken", "tt", NETLIST, tmp_path)
