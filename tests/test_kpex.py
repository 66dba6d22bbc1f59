import re
from pathlib import Path

import pytest

from gaunt import hand, kpex
from gaunt.measure import clocked

CELL = "pair"
NETS = ["out_p", "x_p"]
# The capacitors of kpex.spice behind each figure
FIGURES = {
    ("out_p", "ground"): ["Cext_1", "Cext_2"],
    ("out_p", "coupling"): ["Cext_3", "Cext_4"],
    ("x_p", "ground"): ["Cext_5", "Cext_6"],
    ("x_p", "coupling"): ["Cext_3", "Cext_7", "Cext_8"],
}


@pytest.fixture
def inputs(cases) -> dict[str, Path]:
    folder = cases / "kpex"
    return {name: folder / f"{name}.spice" for name in ("schematic", "magic", "kpex")}


def scaled(source: Path, target: Path, names: list[str], factor: float) -> Path:
    """A copy of a klayout-pex netlist with the named capacitors scaled."""
    lines = []
    for line in source.read_text().splitlines():
        words = line.split()
        if words and words[0] in names:
            words[3] = f"{float(words[3].removesuffix('f')) * factor:.6g}f"
            line = " ".join(words)
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")
    return target


def run(inputs: dict[str, Path], *extra: str, nets=NETS) -> int:
    arguments = [str(inputs[name]) for name in ("schematic", "magic", "kpex")]
    return kpex.main([*arguments, "--cell", CELL, *(word for net in nets for word in ("--net", net)), *extra])


# NAMES
def test_nodes_take_the_schematic_names(inputs):
    ports, devices, _ = hand.flat_cell(inputs["schematic"], CELL)
    extracted_ports, extracted_devices, _ = hand.flat_cell(inputs["kpex"], CELL)
    known = kpex.names((ports, devices), (extracted_ports, extracted_devices))

    assert {node: net for node, net in known.items() if node != net} == {r"\$7": "x_p", r"\$9": "x_n", r"\$3": "e"}


def test_resistor_ends_either_way_round():
    schematic = (["a", "vee"], [("xr", ["n", "a", "vee"], "rppd")])
    extracted = (["vee", "a"], [("x$1", ["a", r"\$1", "vee"], "rppd")])

    assert kpex.names(schematic, extracted)[r"\$1"] == "n"


def test_a_net_broken_in_two_fails(inputs, tmp_path):
    text = inputs["kpex"].read_text().replace(r"X$3 out_p vcc \$7", r"X$3 out_p vcc \$8")
    (tmp_path / "kpex.spice").write_text(text)
    ports, devices, _ = hand.flat_cell(inputs["schematic"], CELL)

    with pytest.raises(kpex.CompareError, match="both fit schematic net x_p"):
        kpex.names((ports, devices), hand.flat_cell(tmp_path / "kpex.spice", CELL)[:2])


def test_a_lost_port_fails(inputs, tmp_path, capsys):
    text = inputs["kpex"].read_text().replace("in_p vcc out_p", "vcc out_p")
    inputs["kpex"] = tmp_path / "kpex.spice"
    inputs["kpex"].write_text(text)

    assert run(inputs) == 2
    assert "no port in_p" in capsys.readouterr().err


def test_a_net_that_no_node_fits_fails(inputs, capsys):
    assert run(inputs, nets=["out_p", "g_p"]) == 2
    assert "fits schematic net g_p" in capsys.readouterr().err


# CAPACITANCE
def test_split_net_reads_its_whole_capacitance(inputs):
    _, found = hand.capacitors(inputs["magic"], CELL)
    on_node = sum(value for first, second, value in found if "out_p" in (first, second))
    loads = kpex.loads(found, "out_p", hand.floating_nodes(inputs["magic"], CELL))

    assert on_node == 0
    assert loads.ground == pytest.approx(10e-15)
    assert loads.coupling == pytest.approx(2e-15)
    assert loads.floating == pytest.approx(1e-15)


def test_equal_netlists_pass(inputs, capsys):
    assert run(inputs) == 0
    output = capsys.readouterr().out
    assert "kpex: pass, 4 of 4 figures within 20 %" in output
    assert "out_p to shapes of no net, not compared: Magic 1.00 fF, klayout-pex 0.00 fF" in output


@pytest.mark.parametrize("figure", FIGURES, ids=lambda figure: " ".join(figure))
@pytest.mark.parametrize("factor, passes", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_limit_in_each_direction(inputs, tmp_path, capsys, figure, factor, passes):
    inputs["kpex"] = scaled(inputs["kpex"], tmp_path / "kpex.spice", FIGURES[figure], factor)

    assert run(inputs) == (0 if passes else 1)
    line = next(line for line in capsys.readouterr().out.splitlines() if line.startswith(f"kpex: {' '.join(figure)}:"))
    assert ("within" if passes else "outside") in line


def test_every_figure_is_judged(inputs, tmp_path, capsys):
    inputs["kpex"] = scaled(inputs["kpex"], tmp_path / "kpex.spice", ["Cext_9", "Cext_5", "Cext_6"], 2)

    assert run(inputs) == 1
    assert "kpex: 1 of 4 figures outside 20 %" in capsys.readouterr().out


def test_figure_without_magic_capacitance_fails(inputs, tmp_path, capsys):
    text = re.sub(r"(?m)^C1[01] .*\n", "", inputs["magic"].read_text())
    inputs["magic"] = tmp_path / "magic.spice"
    inputs["magic"].write_text(text.replace("C3 out_p__n0 x_p", "C3 out_p__n0 vee"))

    assert run(inputs) == 2
    assert "no coupling capacitance on x_p" in capsys.readouterr().err


# UNREADABLE INPUTS
@pytest.mark.parametrize("name, garble, message", [
    ("kpex", None, "no such netlist"),
    ("magic", None, "no such netlist"),
    ("schematic", None, "no such netlist"),
    ("kpex", ("Cext_4 out_n out_p 0.5f", "Cext_4 out_n out_p 0.5e-1q"), "is not a number"),
    ("kpex", (".ENDS pair", ""), "has no .ends"),
    ("kpex", (".SUBCKT pair", ".SUBCKT other"), "no .subckt pair"),
    ("magic", ("Rfloat0 net_1_2 0 1e15", "V1 net_1_2 0 1"), "line of pair not read"),
    ("kpex", ("X$1 \\$7 in_p \\$3 vee npn13G2", "X$1 npn13G2"), "no nodes"),
])
def test_unreadable_input_fails(inputs, tmp_path, capsys, name, garble, message):
    if garble is None:
        inputs[name] = tmp_path / "missing.spice"
    else:
        text = inputs[name].read_text()
        assert garble[0] in text
        inputs[name] = tmp_path / f"{name}.spice"
        inputs[name].write_text(text.replace(garble[0], garble[1]))

    assert run(inputs) == 2
    captured = capsys.readouterr()
    assert "kpex: not run" in captured.out
    assert message in captured.err


def test_no_device_fails(inputs, tmp_path, capsys):
    text = re.sub(r"(?m)^X\$.*\n", "", inputs["kpex"].read_text())
    inputs["kpex"] = tmp_path / "kpex.spice"
    inputs["kpex"].write_text(text)

    assert run(inputs) == 2
    assert "no device" in capsys.readouterr().err


# SHAPES OF NO NET
def test_floating_nodes(inputs):
    assert hand.floating_nodes(inputs["magic"], CELL) == {"net_1_2"}
    assert hand.floating_nodes(inputs["kpex"], CELL) == set()


def test_wire_to_a_device_is_not_floating(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a vee\nX1 a b__1 vee rppd\nR1 b__1 b__2 1\nR2 b__2 0 1e15\n"
                       "R3 c 0 1e15\nR4 c d 1\nC1 b__2 c 1f\nC2 d vee 1f\n.ends cell\n")

    assert hand.floating_nodes(netlist, "cell") == {"c", "d"}


# A REAL KLAYOUT-PEX NETLIST
# cascode.spice was written by klayout-pex 0.6.12 (--2.5D --mode CC) from the cascode primitive's GDS.
def test_real_netlist_is_read_by_name(cases):
    ports, found = hand.capacitors(cases / "kpex" / "cascode.spice", "cascode")

    assert sorted(ports) == ["b", "c_n", "c_p", "e_n", "e_p", "sub"]
    assert len(found) == 18
    assert sum(value for *_, value in found) == pytest.approx(14.55e-15, rel=1e-3)


def test_device_count_of_a_real_netlist(cases):
    found = clocked.devices(cases / "kpex" / "cascode.spice", "cascode")
    clocked.check_count(found, clocked.devices(Path("cells/cascode.spice"), "cascode"))

    assert [(device.collector, device.emitter, device.emitters) for device in found] == [
        ("c_p", "e_p", 4), ("c_n", "e_n", 4)]


def test_device_count_one_device_short_fails(cases, tmp_path):
    text = (cases / "kpex" / "cascode.spice").read_text()
    short = tmp_path / "cascode.spice"
    short.write_text(re.sub(r"(?m)^X\$2 .*\n", "", text))

    with pytest.raises(clocked.MeasureError, match="4 npn13G2 emitters in 1 devices"):
        clocked.check_count(clocked.devices(short, "cascode"), clocked.devices(Path("cells/cascode.spice"), "cascode"))


def test_ports_of_a_real_netlist_in_its_own_order_are_refused_by_position(cases):
    with pytest.raises(clocked.MeasureError, match="the ports of cascode are"):
        clocked.devices(cases / "kpex" / "cascode.spice", "cascode", ["c_p", "c_n", "b", "e_p", "e_n", "sub"])
