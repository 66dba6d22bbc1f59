from pathlib import Path

import pytest

from gaunt import hand, parasitics

CASES = Path("tests/cases/parasitics")
BUDGET = CASES / "budget.yaml"
BLOCK = CASES / "block.spice"


def edited(tmp_path: Path, changes: dict[str, str] | None = None, extra: tuple[str, ...] = (),
           swap: bool = False) -> Path:
    """The hand case with capacitor lines replaced by name, lines added, or every capacitor's nodes swapped."""
    lines = []
    for line in BLOCK.read_text().splitlines():
        words = line.split()
        if words and words[0] in (changes or {}):
            line = changes[words[0]]
        elif swap and words and words[0].startswith("Cw"):
            line = " ".join([words[0], words[2], words[1], words[3]])
        if line.startswith(".ends"):
            lines += extra
        lines.append(line)
    path = tmp_path / "block.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def results(netlist: Path, parameters: Path = BUDGET) -> dict[str, parasitics.Result]:
    _, _, found = parasitics.judge(parasitics.load(parameters), netlist)
    return {result.line.name: result for result in found}


def figures(netlist: Path) -> dict[str, float]:
    return {figure.label: round(figure.farads * 1e15, 6) for result in results(netlist).values()
            for figure in result.figures}


def run(capsys, *arguments: str) -> tuple[int, list[str], str]:
    status = parasitics.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


# FIGURES
def test_hand_case_within_every_line(capsys):
    status, lines, _ = run(capsys, BUDGET, BLOCK)

    assert status == 0
    assert lines[0] == f"parasitics: block from {BLOCK}"
    assert lines[-6:] == [
        "budget block.x: x_p 10.00 fF, x_n 8.90 fF; worst x_p 10.00 fF, at most 20 fF (within)",
        "budget block.x_pair: x_p to x_n 2.00 fF; worst x_p to x_n 2.00 fF, at most 5 fF (within)",
        "budget block.out: out_p 5.75 fF, out_n 5.50 fF; worst out_p 5.75 fF, at most 10 fF (within)",
        "budget block.dummy_to_x: d_p to x_p 0.50 fF, d_p to x_n 0.00 fF, d_p to out_p 0.00 fF, "
        "d_p to out_n 0.00 fF, d_n to x_p 0.00 fF, d_n to x_n 0.40 fF, d_n to out_p 0.00 fF, d_n to out_n 0.00 fF, "
        "0.90 fF in all; worst d_p to x_p 0.50 fF, at most 2 fF (within)",
        "budget block.emitter: e_p with e_n twice 7.25 fF, e_n with e_p twice 5.00 fF; "
        "worst e_p with e_n twice 7.25 fF, at most 8 fF (within)",
        "parasitics: pass, 5 of 5 budget lines within budget",
    ]


def test_each_net_is_broken_down_to_rails_nets_and_other_nodes(capsys):
    _, lines, _ = run(capsys, BUDGET, BLOCK)

    assert lines[1:3] == [
        "net x_p: 10.00 fF; rails 6.00 fF (vee 6.00, vcc 0.00); "
        "signal nets 4.00 fF (x_n 2.00, out_p 1.25, d_p 0.50, e_p 0.25); other nodes 0.00 fF",
        "net x_n: 8.90 fF; rails 6.50 fF (vee 6.50, vcc 0.00); signal nets 2.40 fF (x_p 2.00, d_n 0.40); "
        "other nodes 0.00 fF",
    ]


def test_split_net_reads_the_capacitance_of_its_pieces(tmp_path):
    # out_p's own node holds no capacitor; everything sits on out_p__label6xn0 and out_p__w_10_20t0, and
    # the 9 fF between those two pieces does not load the net. out_pad is another net.
    assert not [line for line in BLOCK.read_text().splitlines() if line.startswith("C") and " out_p " in f"{line} "]

    found = figures(BLOCK)

    assert found["out_p"] == pytest.approx(4 + 1.25 + 0.5)
    assert found["out_n"] == pytest.approx(5 + 0.5)


def test_emitter_counts_its_partner_twice():
    # e_p: 3 fF to vee, 1 fF to vcc, 0.25 fF to x_p, and 1 fF and 0.5 fF to e_n from two pieces; the
    # 6 fF from e_p to its own piece e_p__a1 is left out.
    found = figures(BLOCK)

    assert found["e_p with e_n twice"] == pytest.approx(3 + 1 + 0.25 + 2 * 1.5)
    assert found["e_n with e_p twice"] == pytest.approx(2 + 2 * 1.5)


def test_coupling_written_either_way_round_counts_alike(tmp_path):
    assert figures(edited(tmp_path, swap=True)) == figures(BLOCK)


def test_names_below_a_cell_are_read_as_the_flat_nets():
    line = parasitics.load(BUDGET).lines[3]

    assert line.groups[0] == ("d_p", "d_n")


# LIMITS
@pytest.mark.parametrize("changes, extra, line, figure, passes", [
    ({}, ("Cx x_p vee 10.01f",), "x", "x_p 20.01 fF", False),
    ({}, ("Cx x_p vee 9.99f",), "x", "x_p 19.99 fF", True),
    ({"Cw2": "Cw2 x_n x_p 5.01f"}, (), "x_pair", "x_p to x_n 5.01 fF", False),
    ({"Cw2": "Cw2 x_n x_p 4.99f"}, (), "x_pair", "x_p to x_n 4.99 fF", True),
    ({}, ("Cx out_p__label6xn0 vee 4.26f",), "out", "out_p 10.01 fF", False),
    ({}, ("Cx out_p__label6xn0 vee 4.24f",), "out", "out_p 9.99 fF", True),
    ({"Cw3": "Cw3 d_p x_p 2.01f"}, (), "dummy_to_x", "d_p to x_p 2.01 fF", False),
    ({"Cw3": "Cw3 d_p x_p 1.99f"}, (), "dummy_to_x", "d_p to x_p 1.99 fF", True),
    ({}, ("Cx e_p__a1 e_n__b2 0.38f",), "emitter", "e_p with e_n twice 8.01 fF", False),
    ({}, ("Cx e_p__a1 e_n__b2 0.37f",), "emitter", "e_p with e_n twice 7.99 fF", True),
])
def test_line_just_past_and_just_inside_its_limit(tmp_path, capsys, changes, extra, line, figure, passes):
    status, lines, _ = run(capsys, BUDGET, edited(tmp_path, changes, extra))

    limit = {"x": 20, "x_pair": 5, "out": 10, "dummy_to_x": 2, "emitter": 8}[line]
    described = next(text for text in lines if text.startswith(f"budget block.{line}:"))
    assert described.endswith(f"; worst {figure}, at most {limit} fF ({'within' if passes else 'over'})")
    if passes:
        assert (status, lines[-1]) == (0, "parasitics: pass, 5 of 5 budget lines within budget")
    else:
        assert (status, lines[-1]) == (1, "parasitics: 1 of 5 budget lines over")


@pytest.mark.parametrize("line, changes, worst", [
    ("x", {"Cw0": "Cw0 x_p vee 15f", "Cw1": "Cw1 x_n vee 12f"}, "x_p 19.00 fF"),
    ("x", {"Cw0": "Cw0 x_p vee 12f", "Cw1": "Cw1 x_n vee 15f"}, "x_n 17.40 fF"),
    ("dummy_to_x", {"Cw3": "Cw3 d_p x_p 1.5f", "Cw4": "Cw4 x_n d_n 1.2f"}, "d_p to x_p 1.50 fF"),
    ("dummy_to_x", {"Cw3": "Cw3 d_p x_p 1.2f", "Cw4": "Cw4 x_n d_n 1.5f"}, "d_n to x_n 1.50 fF"),
    ("emitter", {"Cw13": "Cw13 e_p vee 1f", "Cw18": "Cw18 e_n__b2 vee 4f"}, "e_n with e_p twice 7.00 fF"),
    ("emitter", {"Cw13": "Cw13 e_p vee 3f", "Cw18": "Cw18 e_n__b2 vee 1f"}, "e_p with e_n twice 7.25 fF"),
])
def test_worst_is_the_greatest_in_either_order(tmp_path, line, changes, worst):
    result = results(edited(tmp_path, changes))[line]

    assert f"{result.worst.label} {hand.femto(result.worst.farads)} fF" == worst


@pytest.mark.parametrize("pairs, value, worst", [
    ("[[x_p, x_n], [d_p, d_n]]", "3f", "d_p to d_n 3.00 fF"),
    ("[[d_p, d_n], [x_p, x_n]]", "3f", "d_p to d_n 3.00 fF"),
    ("[[x_p, x_n], [d_p, d_n]]", "1f", "x_p to x_n 2.00 fF"),
    ("[[d_p, d_n], [x_p, x_n]]", "1f", "x_p to x_n 2.00 fF"),
])
def test_worst_pair_of_a_coupling_line_in_either_order(tmp_path, pairs, value, worst):
    parameters = tmp_path / "pairs.yaml"
    parameters.write_text(f"cell: block\nchecks:\n  budget:\n    rails: [vee]\n    lines:\n"
                          f"      pairs: {{coupling: {pairs}, max_ff: 5}}\n")

    result = results(edited(tmp_path, extra=(f"Cx d_n d_p {value}",)), parameters)["pairs"]

    assert f"{result.worst.label} {hand.femto(result.worst.farads)} fF" == worst


def test_worst_line_of_two_cells_is_counted_in_either_order(tmp_path, capsys):
    over = edited(tmp_path, {"Cw2": "Cw2 x_n x_p 6f"})
    other = tmp_path / "other.yaml"
    other.write_text(BUDGET.read_text().replace("cell: block", "cell: other"))
    other_netlist = tmp_path / "other.spice"
    other_netlist.write_text((CASES / "other_cell.spice").read_text())

    for arguments in ((BUDGET, over, other, other_netlist), (other, other_netlist, BUDGET, over)):
        status, lines, _ = run(capsys, *arguments)
        assert (status, lines[-1]) == (1, "parasitics: 1 of 10 budget lines over")
        assert "budget block.x_pair: x_p to x_n 6.00 fF; worst x_p to x_n 6.00 fF, at most 5 fF (over)" in lines
        assert "budget other.x_pair: x_p to x_n 2.00 fF; worst x_p to x_n 2.00 fF, at most 5 fF (within)" in lines


# INPUTS THAT CANNOT BE JUDGED
@pytest.mark.parametrize("netlist, message", [
    ("absent.spice", "no such netlist"),
    ("other_cell.spice", "no .subckt block"),
    ("garbled_line.spice", "capacitor line is not 'C name node node value'"),
    ("garbled_value.spice", "capacitor value '0.5q' is not a number"),
    ("no_d_n.spice", "no capacitor on d_n in .subckt block"),
    ("no_vcc.spice", "no capacitor on vcc in .subckt block"),
])
def test_unreadable_netlist_fails(capsys, netlist, message):
    status, lines, error = run(capsys, BUDGET, CASES / netlist)

    assert (status, lines) == (2, ["parasitics: not run"])
    assert message in error


def test_one_unreadable_netlist_of_several_fails_the_run(capsys):
    status, lines, error = run(capsys, BUDGET, BLOCK, BUDGET, CASES / "no_d_n.spice")

    assert (status, lines) == (2, ["parasitics: not run"])
    assert "no capacitor on d_n" in error


GARBLED = {
    "no cell": ("checks:\n  budget: {rails: [vee], lines: {x: {total: [x_p], max_ff: 1}}}\n", "no cell"),
    "no budget": ("cell: block\nchecks:\n  routes: [[x_p, x_n]]\n", "no checks.budget"),
    "not YAML": ("cell: [block\n", "not valid YAML"),
    "no rails": ("cell: block\nchecks:\n  budget: {lines: {x: {total: [x_p], max_ff: 1}}}\n",
                 "must give exactly rails and lines"),
    "no lines": ("cell: block\nchecks:\n  budget: {rails: [vee], lines: {}}\n", "must name at least one line"),
    "no limit": ("cell: block\nchecks:\n  budget: {rails: [vee], lines: {x: {total: [x_p]}}}\n",
                 "budget line x must give max_ff and exactly one of"),
    "two kinds": ("cell: block\nchecks:\n  budget: {rails: [vee], lines: {x: {total: [x_p], coupling: [[x_p, x_n]], "
                  "max_ff: 1}}}\n", "budget line x must give max_ff and exactly one of"),
    "unknown kind": ("cell: block\nchecks:\n  budget: {rails: [vee], lines: {x: {sum: [x_p], max_ff: 1}}}\n",
                     "budget line x must give max_ff and exactly one of"),
    "limit as text": ("cell: block\nchecks:\n  budget: {rails: [vee], lines: {x: {total: [x_p], max_ff: 10fF}}}\n",
                      "max_ff = '10fF' is not a positive capacitance"),
    "negative limit": ("cell: block\nchecks:\n  budget: {rails: [vee], lines: {x: {total: [x_p], max_ff: -1}}}\n",
                       "max_ff = -1 is not a positive capacitance"),
    "limit true": ("cell: block\nchecks:\n  budget: {rails: [vee], lines: {x: {total: [x_p], max_ff: true}}}\n",
                   "max_ff = True is not a positive capacitance"),
    "pair of one": ("cell: block\nchecks:\n  budget: {rails: [vee], lines: {x: {coupling: [[x_p]], max_ff: 1}}}\n",
                    "['x_p'] is not 2 net names"),
    "pair of one net": ("cell: block\nchecks:\n  budget: {rails: [vee], lines: {x: {emitter: [[e_p, cell/e_p]], "
                        "max_ff: 1}}}\n", "names one net twice"),
    "one group": ("cell: block\nchecks:\n  budget: {rails: [vee], lines: {x: {between: [[d_p, d_n]], max_ff: 1}}}\n",
                  "between takes two groups of nets"),
    "net in both groups": ("cell: block\nchecks:\n  budget: {rails: [vee], lines: {x: {between: [[d_p], [d_p, x_p]], "
                           "max_ff: 1}}}\n", "d_p is in both groups"),
    "rail in a line": ("cell: block\nchecks:\n  budget: {rails: [vee], lines: {x: {total: [x_p, vee], max_ff: 1}}}\n",
                       "budget line x: vee is a rail"),
    "bad net name": ("cell: block\nchecks:\n  budget: {rails: [vee], lines: {x: {total: [x_p, 3x], max_ff: 1}}}\n",
                     "is not a list of net names"),
    "bad line name": ("cell: block\nchecks:\n  budget: {rails: [vee], lines: {x-y: {total: [x_p], max_ff: 1}}}\n",
                      "budget line name 'x-y' is not a plain name"),
}


@pytest.mark.parametrize("text, message", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_budget_fails(tmp_path, capsys, text, message):
    parameters = tmp_path / "budget.yaml"
    parameters.write_text(text)

    status, lines, error = run(capsys, parameters, BLOCK)

    assert (status, lines) == (2, ["parasitics: not run"])
    assert message in error


def test_missing_parameter_file_fails(tmp_path, capsys):
    status, lines, error = run(capsys, tmp_path / "absent.yaml", BLOCK)

    assert (status, lines) == (2, ["parasitics: not run"])
    assert "no such parameter file" in error


def test_parameter_file_without_its_netlist_is_refused(capsys):
    with pytest.raises(SystemExit) as stop:
        parasitics.main([str(BUDGET), str(BLOCK), str(BUDGET)])

    assert stop.value.code == 2
    assert "give a netlist after each parameter file" in capsys.readouterr().err


# DOCUMENT
def test_table_replaces_the_generated_block(tmp_path, capsys):
    document = tmp_path / "block.rst"
    document.write_text((CASES / "document.rst").read_text())
    netlist = edited(tmp_path, {"Cw2": "Cw2 x_n x_p 6f"})

    status, _, _ = run(capsys, BUDGET, netlist, "--document", document, "--run", "signoff extract, commit abc1234")

    text = document.read_text()
    assert status == 1
    assert "old table" not in text
    assert text.startswith("Block\n=====\n\nParasitic budget\n----------------\n\n"
                           f".. Generated by gaunt.parasitics from {netlist}, written by signoff extract, "
                           "commit abc1234; do not edit.\n")
    assert ".. list-table:: Wiring capacitance against the budget, signoff extract, commit abc1234\n" in text
    assert ("   * - block.x_pair\n     - coupling of each pair\n     - x_p to x_n\n     - 6.00\n     - 5\n"
            "     - no\n") in text
    assert ("   * - block.emitter\n     - each net to everything, its partner counted twice\n"
            "     - e_p with e_n twice\n     - 7.25\n     - 8\n     - yes\n") in text
    assert text.endswith(".. End of the table generated by gaunt.parasitics.\n\nNext section\n------------\n")


def test_document_without_the_block_fails_and_is_kept(tmp_path, capsys):
    document = tmp_path / "block.rst"
    document.write_text("Block\n=====\n")

    status, lines, error = run(capsys, BUDGET, BLOCK, "--document", document, "--run", "a run")

    assert (status, lines) == (2, ["parasitics: not run"])
    assert "needs one block" in error
    assert document.read_text() == "Block\n=====\n"


def test_not_run_leaves_the_document_alone(tmp_path, capsys):
    document = tmp_path / "block.rst"
    document.write_text((CASES / "document.rst").read_text())

    status, _, _ = run(capsys, BUDGET, tmp_path / "absent.spice", "--document", document, "--run", "a run")

    assert status == 2
    assert document.read_text() == (CASES / "document.rst").read_text()


# PARAMETER FILES OF THE PROJECT
@pytest.mark.parametrize("parameters", ["designs/amux_core/design.yaml", *(
    f"designs/primitives/{cell}.yaml" for cell in ("quad", "cascode", "degpair_core", "tail_array", "load_rppd"))])
def test_budgets_of_the_project_are_read(parameters):
    budget = parasitics.load(parameters)

    assert budget.lines
    assert all(line.max_ff > 0 for line in budget.lines)
