from pathlib import Path

import klayout.db as db
import pytest
import yaml

from gaunt import build, tech
from gaunt.primitives.degenerated_pair import TERMINALS


def subckt_ports(path: Path) -> list[str]:
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return line.split()[2:]
    raise AssertionError(f"{path} has no .subckt line")


def pin_labels(path: Path) -> list[str]:
    layout = db.Layout()
    layout.read(str(path))
    labels = []
    for metal in tech.METALS:
        index = layout.find_layer(*tech.layer(metal, "text"))
        if index is None:
            continue
        for item in layout.top_cell().begin_shapes_rec(index).each():
            if item.shape().is_text():
                labels.append(item.shape().text_string)
    return labels


# PORTS
@pytest.mark.parametrize("parameters", ["designs/primitives/degpair_eq.yaml", "tests/cases/params/renamed_nets.yaml"])
def test_schematic_and_layout_name_the_same_ports(parameters, tmp_path):
    nets = yaml.safe_load(Path(parameters).read_text()).get("nets") or {terminal: terminal for terminal in TERMINALS}
    expected = [nets[terminal] for terminal in TERMINALS]

    schematic, layout = tmp_path / "pair.spice", tmp_path / "pair.gds"
    assert build.main(["schematic", parameters, str(schematic)]) == 0
    assert build.main(["layout", parameters, str(layout)]) == 0

    ports = subckt_ports(schematic)
    assert ports == expected
    assert set(pin_labels(layout)) == set(ports)


def test_renamed_nets_case_renames_every_terminal():
    nets = yaml.safe_load(Path("tests/cases/params/renamed_nets.yaml").read_text())["nets"]

    assert set(nets) == set(TERMINALS)
    assert not set(nets.values()) & set(TERMINALS)


# COMMITTED SCHEMATICS
@pytest.mark.parametrize("cell", ["degpair_eq", "degpair_uneq"])
def test_committed_schematic_is_current(cell, tmp_path):
    out = tmp_path / f"{cell}.spice"

    # The header line names the parameter file as given, so it is passed relative to the
    # repository, as make does.
    assert build.main(["schematic", f"designs/primitives/{cell}.yaml", str(out)]) == 0

    assert out.read_text() == Path(f"cells/{cell}.spice").read_text()
