from pathlib import Path

import pytest

from gaunt import balance

CASES = Path("tests/cases/balance")
PAIRS = CASES / "pairs.yaml"
PORTS = "in1_p in1_n in2_p in2_n clk_p clk_n out_p out_n vcc vee"


def netlist(tmp_path: Path, *capacitors: str, name: str = "amux_core.spice") -> Path:
    """A flat extracted core with the given capacitor lines, and 1 fF on each net of the pairs that they leave out."""
    named = {word for line in capacitors for word in line.split()[1:3]}
    filler = [f"Cf{index} {net} vee 1f" for index, net in enumerate(("in1_p", "in1_n", "g1p", "g1n"))
              if not any(word.split("__")[0] == net for word in named)]
    path = tmp_path / name
    path.write_text("\n".join(["* amux_core, extracted by Magic", f".subckt amux_core {PORTS}", *capacitors,
                               *filler, ".ends amux_core", ""]))
    return path


def run(capsys, path: Path, *extra: str, parameters: Path = PAIRS) -> tuple[int, list[str], str]:
    status = balance.main([str(parameters), str(path), *extra])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


# TOTALS
def test_every_capacitor_on_a_net_counts_once(tmp_path):
    path = netlist(tmp_path, "C1 in1_p vee 2f", "C2 in1_p in1_n 0.5f", "C3 in1_p__a1 g1p 0.25f",
                   "C4 in1_n__b7 vcc 2.25f", "C5 in1_p in1_p__a1 9f")

    found = balance.balances(PAIRS, path)

    # C5 lies between two pieces of in1_p and does not load it.
    assert found[0].first_f == pytest.approx(2.75e-15)
    assert found[0].second_f == pytest.approx(2.75e-15)
    assert found[1].first_f == pytest.approx(1.25e-15)


def test_hierarchical_names_are_read_as_the_flat_nets(tmp_path):
    path = netlist(tmp_path, "C1 g1p vee 3f", "C2 g1n vee 2f", "C3 g1n__piece1 vcc 1f")

    found = balance.balances(PAIRS, path)

    assert (found[1].first, found[1].second) == ("gm1/g1p", "gm1/g1n")
    assert (found[1].first_f, found[1].second_f) == pytest.approx((3e-15, 3e-15))
    assert found[1].difference_pct == pytest.approx(0.0, abs=1e-9)


def test_parallel_plates_against_hand_figure(tmp_path):
    # Two plates of 200 um2 at 1 um in oxide of relative permittivity 3.9, one from in1_p to in1_n and
    # one from in1_n to vee.
    plate = 8.8541878128e-12 * 3.9 * 200e-12 / 1e-6
    path = netlist(tmp_path, "C1 in1_p in1_n 6.906f", "C2 in1_n vee 6.906f")

    found = balance.balances(PAIRS, path)[0]

    assert found.first_f == pytest.approx(plate, rel=1e-3)
    assert found.second_f == pytest.approx(2 * plate, rel=1e-3)


# LIMIT
@pytest.mark.parametrize("first, second, passes", [
    ("100f", "97.95f", False), ("97.95f", "100f", False),
    ("100f", "98.05f", True), ("98.05f", "100f", True),
    ("100f", "100f", True),
])
def test_pair_within_two_percent_of_the_larger(tmp_path, capsys, first, second, passes):
    path = netlist(tmp_path, f"C1 in1_p vee {first}", f"C2 in1_n vee {second}")

    status, lines, _ = run(capsys, path)

    larger, smaller = sorted((float(first[:-1]), float(second[:-1])), reverse=True)
    difference = 100 * (larger - smaller) / larger
    verdict = "within" if passes else "over"
    assert lines[0] == (f"balance: in1_p {float(first[:-1]):.2f} fF, in1_n {float(second[:-1]):.2f} fF, "
                        f"{difference:.2f} % ({verdict} 2 %)")
    assert lines[1] == "balance: gm1/g1p 1.00 fF, gm1/g1n 1.00 fF, 0.00 % (within 2 %)"
    if passes:
        assert (status, lines[-1]) == (0, "balance: pass, 2 of 2 pairs within 2 %")
    else:
        assert (status, lines[-1]) == (1, "balance: 1 of 2 pairs over 2 %")


# INPUTS THAT CANNOT BE JUDGED
def test_net_missing_from_the_netlist_fails(tmp_path, capsys):
    path = tmp_path / "amux_core.spice"
    path.write_text(f".subckt amux_core {PORTS}\nC1 in1_p vee 1f\nC2 in1_n vee 1f\nC3 g1p vee 1f\n.ends\n")

    status, lines, error = run(capsys, path)

    assert (status, lines) == (2, ["balance: not run"])
    assert "no capacitor on g1n" in error


def test_net_with_zero_capacitance_fails(tmp_path, capsys):
    status, lines, error = run(capsys, netlist(tmp_path, "C1 g1n vee 0f"))

    assert (status, lines) == (2, ["balance: not run"])
    assert "no capacitor on g1n" in error


@pytest.mark.parametrize("value", ["1.2.3f", "abc", "-1f", "{cw}"])
def test_garbled_capacitor_value_fails(tmp_path, capsys, value):
    status, lines, error = run(capsys, netlist(tmp_path, f"C1 in1_p vee {value}"))

    assert (status, lines) == (2, ["balance: not run"])
    assert value in error


def test_missing_netlist_fails(tmp_path, capsys):
    status, lines, error = run(capsys, tmp_path / "amux_core.spice")

    assert (status, lines) == (2, ["balance: not run"])
    assert "no such netlist" in error


def test_hierarchical_netlist_fails(tmp_path, capsys):
    path = netlist(tmp_path, "X1 in1_p in1_n inner")
    path.write_text(path.read_text() + ".subckt inner a b\nC1 a b 1f\n.ends inner\n")

    status, _, error = run(capsys, path)

    assert status == 2
    assert "only a flat amux_core" in error


def test_other_cell_fails(tmp_path, capsys):
    path = netlist(tmp_path)
    path.write_text(path.read_text().replace("amux_core", "other"))

    status, _, error = run(capsys, path)

    assert status == 2
    assert "no .subckt amux_core" in error


def test_parameters_without_route_pairs_fail(tmp_path, capsys):
    status, lines, error = run(capsys, netlist(tmp_path), parameters=CASES / "no_routes.yaml")

    assert (status, lines) == (2, ["balance: not run"])
    assert "no checks.routes" in error


@pytest.mark.parametrize("text, message", [
    ("cell: amux_core\nchecks:\n  routes:\n    - [in1_p]\n", "is not two net names"),
    ("cell: amux_core\nchecks:\n  routes:\n    - [gm1/g1p, gm2/g1p]\n", "are one net"),
    ("checks:\n  routes:\n    - [in1_p, in1_n]\n", "no cell"),
    ("cell: [unclosed\n", "not readable YAML"),
])
def test_unusable_parameters_fail(tmp_path, capsys, text, message):
    parameters = tmp_path / "pairs.yaml"
    parameters.write_text(text)

    status, _, error = run(capsys, netlist(tmp_path), parameters=parameters)

    assert status == 2
    assert message in error


# DOCUMENT
def test_table_replaces_the_generated_block(tmp_path, capsys):
    document = tmp_path / "core.rst"
    document.write_text((CASES / "document.rst").read_text())
    path = netlist(tmp_path, "C1 in1_p vee 100f", "C2 in1_n vee 97f")

    status, _, _ = run(capsys, path, "--document", str(document), "--run", "signoff extract, commit abc1234")

    text = document.read_text()
    assert status == 1
    assert "old table" not in text
    assert text.startswith("Core\n====\n\nParasitic balance\n-----------------\n\n"
                           f".. Generated by gaunt.balance from {path}, written by signoff extract, commit abc1234; "
                           "do not edit.\n")
    assert ".. list-table:: Wiring capacitance of the route pairs, signoff extract, commit abc1234\n" in text
    assert "   * - in1_p, in1_n\n     - 100.00\n     - 97.00\n     - 3.00\n     - no\n" in text
    assert "   * - gm1/g1p, gm1/g1n\n     - 1.00\n     - 1.00\n     - 0.00\n     - yes\n" in text
    assert text.endswith(".. End of the table generated by gaunt.balance.\n\nNext section\n------------\n")


def test_document_without_the_block_fails_and_is_kept(tmp_path, capsys):
    document = tmp_path / "core.rst"
    document.write_text("Core\n====\n")

    status, lines, error = run(capsys, netlist(tmp_path), "--document", str(document), "--run", "a run")

    assert (status, lines) == (2, ["balance: not run"])
    assert "needs one block" in error
    assert document.read_text() == "Core\n====\n"


def test_not_run_leaves_the_document_alone(tmp_path, capsys):
    document = tmp_path / "core.rst"
    document.write_text((CASES / "document.rst").read_text())

    status, _, _ = run(capsys, tmp_path / "absent.spice", "--document", str(document), "--run", "a run")

    assert status == 2
    assert document.read_text() == (CASES / "document.rst").read_text()
