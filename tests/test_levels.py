from pathlib import Path

import pytest

from gaunt import devices, levels, sim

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
    design = levels.amux_core.load(CORE)
    corner = sim.corners()["tt"]
    values = sim.run(levels.deck(design, "cells/amux_core.spice", corner, 0.0, 0.0), tmp_path)
    interface = design["interface"]
    clock_high = interface["clock_cm_v"] + interface["clock"]["swing_vpp"] / 4

    assert values["vce_qg1p0"] == pytest.approx(clock_high - interface["input_cm_v"], abs=0.05)


# CROSSINGS OF SUPPLY AND TEMPERATURE
SPECIFIED = {"tt": {"name": "tt", "process": "tt", "vdd": 4.5, "temp": 27},
             "slow": {"name": "slow", "process": "ss", "vdd": 4.275, "temp": 125, "res": "wcs"},
             "fast": {"name": "fast", "process": "ff", "vdd": 4.725, "temp": -40, "res": "bcs"}}


@pytest.mark.parametrize("order", [("tt", "slow", "fast"), ("fast", "slow", "tt")])
def test_crossings_take_the_ends_of_supply_and_temperature_in_either_order(order):
    found = levels.crossings({name: SPECIFIED[name] for name in order})

    assert found["hot"] == {"name": "hot", "process": "tt", "vdd": 4.725, "temp": 125}
    assert found["cold"] == {"name": "cold", "process": "tt", "vdd": 4.275, "temp": -40}


def test_crossings_without_a_typical_corner_fail():
    with pytest.raises(sim.SimulationError, match="no corner named tt"):
        levels.crossings({"slow": SPECIFIED["slow"], "fast": SPECIFIED["fast"]})


def test_tail_vce_at_the_hot_crossing_against_a_hand_sum(tmp_path):
    # Input 1 held high at the hot crossing. The tail under e1p has its collector on e1p and its
    # emitter over VEE by the unit's share Rt / (Rref + Rt) of vdd less the reference VBE, the tail
    # devices' own VBE. The sum leaves out the tails' base currents, which Rref carries and Rtref does
    # not, and which take about 30 mV off the drop at 125 C, and the resistors' temperature terms.
    design = levels.amux_core.load(CORE)
    corner = levels.crossings(sim.corners())["hot"]
    static = design["interface"]["static_v"]
    values = sim.run(levels.deck(design, "cells/amux_core.spice", corner, static, -static), tmp_path)

    node = {label: values[f"node_{index}"] for index, (label, _) in enumerate(levels.NODES)}
    tail, reference = design["units"]["tail"], design["bias"]["reference"]
    share = devices.rppd_resistance(tail["w"], tail["l"]) / (
        devices.rppd_resistance(tail["w"], tail["l"]) + devices.rppd_resistance(reference["w"], reference["l"]))
    vbe = node["tail base vbt"] - node["tail emitter t1p0"]
    emitter = -corner["vdd"] + share * (corner["vdd"] - vbe)

    assert values["vce_qt1p0"] == pytest.approx(node["Gm emitter e1p"] - emitter, abs=0.05)


# CURRENTS
def test_every_npn_and_rppd_gets_a_probe():
    text, names = levels.probed("cells/amux_core.spice")

    lines = text.splitlines()
    source = Path("cells/amux_core.spice").read_text().splitlines()
    probed = [line for line in source if line.startswith("X") and (" npn13G2 " in line or " rppd " in line)]
    assert len(names) == len(set(names)) == len(probed)
    assert len(lines) == len(source) + len(names)
    assert "Vprobe_qg1p0 probe_qg1p0 e1p 0" in lines
    assert "XQg1p0 g1p in1_p probe_qg1p0 vee npn13G2 Nx=1 le=0.9u we=0.07u" in lines
    assert "Vprobe_rt1p0 t1p0 probe_rt1p0 0" in lines
    assert "XRt1p0 probe_rt1p0 vee vee rppd w=2u l=6u" in lines


def test_instance_that_cannot_be_probed_fails(cases):
    with pytest.raises(sim.SimulationError, match="XC1 is neither npn13G2 nor rppd"):
        levels.probed(cases / "levels" / "unknown_instance.spice")


def test_netlist_without_devices_or_resistors_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt empty a b\n.ends empty\n")

    with pytest.raises(sim.SimulationError, match="holds no npn13G2 or rppd"):
        levels.probed(empty)


@pytest.mark.parametrize("values", [{"i_qg1p0": 2.4, "i_qg1p1": 2.5}, {"i_qg1p0": 2.5, "i_qg1p1": 2.4},
                                    {"i_qg1p0": -2.5, "i_qg1p1": 2.4}])
def test_group_current_takes_the_largest_in_either_order(values):
    assert levels.group_current(values, ["Qg1p0", "Qg1p1"], r"Qg1p\d+", "each") == (2.5, 1)


@pytest.mark.parametrize("values", [{"i_re1p0": 1.0, "i_re1p1": 1.0, "i_re1n0": -1.5, "i_re1n1": -1.0},
                                    {"i_re1p0": 1.5, "i_re1p1": 1.0, "i_re1n0": -1.0, "i_re1n1": -1.0}])
def test_side_current_takes_the_larger_sum_in_either_order(values):
    assert levels.group_current(values, ["Re1p0", "Re1p1", "Re1n0", "Re1n1"], r"Re1([pn])\d+", "side") == (2.5, 2)


def test_missing_current_fails():
    with pytest.raises(sim.SimulationError, match="no current of XQg1p1"):
        levels.group_current({"i_qg1p0": 2.4}, ["Qg1p0", "Qg1p1"], r"Qg1p\d+", "each")


def test_row_that_matches_no_instance_fails():
    with pytest.raises(sim.SimulationError, match="no instance matches"):
        levels.group_current({"i_qg1p0": 2.4}, ["Qg1p0"], r"Qt1[pn]\d+", "each")


@pytest.mark.parametrize("figures, index", [([1.0, 2.0, 1.5], 1), ([2.0, 1.0, 1.5], 0), ([1.0, 1.5, 2.0], 2)])
def test_largest_corner_in_any_order(figures, index):
    assert levels.largest(figures) == index


@pytest.mark.parametrize("slow, fast, marked", [(2.5, 2.4, "slow"), (2.4, 2.5, "fast")])
def test_largest_corner_is_set_in_bold(monkeypatch, slow, fast, marked):
    monkeypatch.setattr(levels, "CURRENTS", [("Gm1, p side", r"Qg1p\d+", "each")])
    results = {("tt", "static"): {"i_qg1p0": 2.0}, ("slow", "static"): {"i_qg1p0": slow},
               ("fast", "static"): {"i_qg1p0": fast}, ("tt", "zero"): {}}

    row = levels.current_rows(results, ["Qg1p0"])[0]

    assert row[1] == "2.00"
    assert row[2:] == (["**2.50**", "2.40"] if marked == "slow" else ["2.40", "**2.50**"])


def test_instance_in_no_row_fails(monkeypatch):
    monkeypatch.setattr(levels, "CURRENTS", [("Gm1, p side", r"Qg1p\d+", "each")])

    with pytest.raises(sim.SimulationError, match="XRfoo is in no row"):
        levels.current_rows({("tt", "static"): {"i_qg1p0": 2.0, "i_rfoo": 1.0}}, ["Qg1p0", "Rfoo"])


def test_garbled_printed_value_fails(tmp_path):
    deck = "* garbled\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho i_qg1p0 = 2.4.5\n.endc\n.end\n"

    with pytest.raises(sim.SimulationError, match="garbled figure"):
        sim.run(deck, tmp_path)


def test_currents_against_hand_figures(tmp_path):
    # One operating point at the static levels, typical corner. The tail unit's current is its drop
    # over the typical rppd resistance, and the VEE current is the sum of the resistors to VEE.
    design = levels.amux_core.load(CORE)
    corner = sim.corners()["tt"]
    text, names = levels.probed("cells/amux_core.spice")
    copy = tmp_path / "probed.spice"
    copy.write_text(text)
    static = design["interface"]["static_v"]
    values = sim.run(levels.deck(design, copy, corner, static, -static, names), tmp_path / "probed")
    plain = sim.run(levels.deck(design, "cells/amux_core.spice", corner, static, -static), tmp_path / "plain")

    tail = [index for index, (_, node) in enumerate(levels.NODES) if node == "xdut.t1p0"][0]
    drop = values[f"node_{tail}"] + corner["vdd"]
    unit = design["units"]["tail"]
    assert values["i_rt1p0"] == pytest.approx(1000 * drop / devices.rppd_resistance(unit["w"], unit["l"]), rel=0.02)
    assert values["i_qt1p0"] == pytest.approx(values["i_rt1p0"], rel=1e-6)

    to_vee = [name for name in names if name.startswith(("Rt", "Rcas2"))]
    assert sum(values[f"i_{name.lower()}"] for name in to_vee) == pytest.approx(values["iee_ma"], rel=1e-3)

    # Input 1 is held positive, so RE carries current from e1p to e1n through m1.
    re_p = sum(values[f"i_{name.lower()}"] for name in names if name.startswith("Re1p"))
    re_n = sum(values[f"i_{name.lower()}"] for name in names if name.startswith("Re1n"))
    assert re_p > 1.0
    assert re_n == pytest.approx(-re_p, rel=1e-3)

    # The probes leave the operating point as it was.
    for key, value in plain.items():
        assert values[key] == pytest.approx(value, abs=1e-6)
