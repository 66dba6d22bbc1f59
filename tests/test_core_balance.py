import subprocess
from pathlib import Path

import pytest

from gaunt import balance

CORE = Path("designs/amux_core/design.yaml")
NETLIST = Path("build/extracted/amux_core.spice")
INPUTS = {("in1_p", "in1_n"), ("in2_p", "in2_n")}


@pytest.fixture(scope="module")
def pairs():
    """Balances of the core's route pairs, from Magic's extraction of the layout that make views drew."""
    root = Path(__file__).resolve().parent.parent
    done = subprocess.run(["make", "--no-print-directory", str(NETLIST)], cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, (done.stdout + done.stderr)[-2000:]
    return {(found.first, found.second): found for found in balance.balances(root / CORE, root / NETLIST)}


def test_route_pairs_other_than_the_inputs_balance(pairs):
    others = {key: found for key, found in pairs.items() if key not in INPUTS}

    assert len(others) == 7
    assert [balance.describe(found) for found in others.values() if not found.passes] == []


def test_input_pairs_balance(pairs):
    assert [balance.describe(pairs[key]) for key in sorted(INPUTS) if not pairs[key].passes] == []
