import pytest

from gaunt import levels, sim

CORE = "designs/amux_core/design.yaml"


def test_devices_are_read_from_the_schematic():
    found = levels.devices("cells/amux_core.spice")

    names = [name for name, _, _ in found]
    assert len(names) == len(set(names))
    assert ("Qref", "vbt", "tref") in found
    assert any(name.startswith("Qg1p") and collector == "g1p" and emitter == "e1p"
               for name, collector, emitter in found)


def test_netlist_without_npn_fails(cases):
    with pytest.raises(sim.SimulationError, match="no npn13G2"):
        levels.devices(cases / "levels" / "no_npn.spice")


@pytest.mark.parametrize("values", [{"vce_qg1p0": 1.2, "vce_qg1p1": 0.9}, {"vce_qg1p0": 0.9, "vce_qg1p1": 1.2}])
def test_group_range_in_both_orders(values):
    assert levels.group_vce(values, "Qg1p") == (0.9, 1.2)


def test_missing_group_fails():
    with pytest.raises(sim.SimulationError, match="no device of group"):
        levels.group_vce({"vce_qg1p0": 1.0}, "Qt1")


def test_ngspice_error_fails(tmp_path):
    deck = "* broken\nV1 a 0 1\nXbad a 0 nosuchcell\n.control\nop\nprint v(a)\n.endc\n.end\n"

    with pytest.raises(sim.SimulationError):
        sim.run(deck, tmp_path)


def test_deck_without_figures_fails(tmp_path):
    deck = "* quiet\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"

    with pytest.raises(sim.SimulationError, match="no figure"):
        sim.run(deck, tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(sim.SimulationError, match="not on PATH"):
        sim.run("* any\n.end\n", tmp_path / "run")


def test_level_plan_cross_check(tmp_path):
    # One operating point against a hand sum: the Gm VCE is the clock's high level less the input
    # common mode, because the switch and Gm VBE nearly cancel.
    design = levels.core.load(CORE)
    corner = sim.corners()["tt"]
    values = sim.run(levels.deck(design, "cells/amux_core.spice", corner, 0.0, 0.0), tmp_path)
    interface = design["interface"]
    clock_high = interface["clock_cm_v"] + interface["clock"]["swing_vpp"] / 4

    assert values["vce_qg1p0"] == pytest.approx(clock_high - interface["input_cm_v"], abs=0.05)
