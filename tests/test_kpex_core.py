import os
import shutil
import subprocess
from pathlib import Path

import pytest

from gaunt import kpex
from gaunt.measure import clocked

SCHEMATIC = Path("cells/amux_core.spice")
MAGIC = Path("build/extracted/amux_core.spice")
KPEX = Path("build/kpex/amux_core.spice")


@pytest.fixture(scope="module")
def netlists():
    """klayout-pex's and Magic's netlists of the core, from the layout that make views drew."""
    root = Path(__file__).resolve().parent.parent
    done = subprocess.run(["make", "--no-print-directory", str(KPEX), str(MAGIC)], cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, (done.stdout + done.stderr)[-2000:]
    return root


def figures(root: Path, nets: list[str]) -> list[str]:
    found, _ = kpex.compare(root / SCHEMATIC, root / MAGIC, root / KPEX, nets)
    return [kpex.describe(figure) for figure in found if not figure.passes]


def test_device_count_of_the_core(netlists):
    found = clocked.devices(netlists / KPEX, "amux_core")
    clocked.check_count(found, clocked.devices(netlists / SCHEMATIC, "amux_core"))

    assert all(device.collector != device.emitter for device in found)


def test_split_emitter_net_and_single_node_x_net_agree(netlists):
    assert figures(netlists, ["e1p", "x_p"]) == []


@pytest.mark.xfail(strict=True, reason="listed miss gaunt:pex:klayout_pex: out_p's coupling reads about half of "
                                       "Magic's, from the cascode's collector to emitter coupling (0.83 fF against "
                                       "1.52 fF in the cascode primitive alone)")
def test_split_output_net_agrees(netlists):
    assert figures(netlists, ["out_p"]) == []


def test_failed_extraction_leaves_no_netlist():
    root = Path(__file__).resolve().parent.parent
    layout, netlist = root / "build/gds/kpex_garbled.gds", root / "build/kpex/kpex_garbled.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text("* stale netlist of an earlier run\n")
    os.utime(netlist, (0, 0))
    layout.write_text("not a layout\n")
    try:
        done = subprocess.run(["make", "--no-print-directory", str(netlist.relative_to(root))], cwd=root,
                              capture_output=True, text=True)

        assert done.returncode != 0
        assert "Stream has unknown format" in done.stdout
        assert not netlist.exists()
    finally:
        layout.unlink(missing_ok=True)
        netlist.unlink(missing_ok=True)
        netlist.with_suffix(".log").unlink(missing_ok=True)
        shutil.rmtree(netlist.with_suffix(""), ignore_errors=True)
