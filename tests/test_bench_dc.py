import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from gaunt import tech

DESIGN = Path("designs/amux_core/design.yaml")
TT_MODELS = [".lib cornerHBT.lib hbt_typ", ".lib cornerRES.lib res_typ", ".temp 27", ".param vdd=4.5"]


def build(design: Path, folder: Path) -> tuple[Path, Path]:
    """Schematic and dc testbench of a design file, rendered as make views does."""
    schematic, bench = folder / "amux_core.spice", folder / "dc.sp"
    for view, out in (("schematic", schematic), ("bench:dc", bench)):
        done = subprocess.run([sys.executable, "-m", "gaunt.blocks.amux_core", view, str(design), str(out)], capture_output=True,
                              text=True)
        assert done.returncode == 0, done.stderr
    return schematic, bench


def gains(schematic: Path, bench: Path, folder: Path) -> list[float]:
    """gain_dc of each selection at the typical corner, from plain ngspice."""
    init = tech.kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    assert init.is_file(), f"{init} is missing"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(init, folder / ".spiceinit")
    title, *body = bench.read_text().splitlines()
    deck = folder / "dc_tt.sp"
    deck.write_text("\n".join([title, *TT_MODELS, f'.include "{schematic.resolve()}"', *body]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    errors = [line for line in done.stdout.splitlines() if re.search(r"^\s*error|error:", line, re.IGNORECASE)]
    assert done.returncode == 0 and not errors, (errors or done.stdout[-2000:])
    return [float(value) for value in re.findall(r"(?m)^gain_dc = (\S+)$", done.stdout)]


def test_both_paths_follow_the_port_contract(tmp_path):
    first, second = gains(*build(DESIGN, tmp_path), tmp_path)

    assert first > 0.3 and second > 0.3
    assert first == pytest.approx(second, rel=0.05)


def test_gm2_collectors_crossed_make_input_2_negative(tmp_path):
    data = yaml.safe_load(DESIGN.read_text())
    switches = data["switches"]
    for key in ("out", "dummy"):
        switches["gm2_p"][key], switches["gm2_n"][key] = switches["gm2_n"][key], switches["gm2_p"][key]
    crossed = tmp_path / "design.yaml"
    crossed.write_text(yaml.safe_dump(data, sort_keys=False))

    first, second = gains(*build(crossed, tmp_path), tmp_path)

    assert first > 0.3
    assert second < -0.3
    assert -second == pytest.approx(first, rel=0.05)
