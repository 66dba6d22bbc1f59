import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from gaunt.measure import offset

DESIGN = Path("designs/amux_core/design.yaml")
CONFIG = Path("signoff/amux_core.toml")


def rows() -> dict[str, dict]:
    return {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}


def outside(row: dict, value: float) -> bool:
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


@pytest.fixture
def bench(tmp_path) -> tuple[str, list[str]]:
    """Title and body of the rendered offset testbench."""
    path = tmp_path / "offset.sp"
    done = subprocess.run([sys.executable, "-m", "gaunt.blocks.amux_core", "bench:offset", str(DESIGN), str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    title, *body = path.read_text().splitlines()
    return title, body


def run(bench, folder: Path, first_mv: float, second_mv: float) -> dict[str, float]:
    """Deck and post script on a stand-in cell with a set offset in each clock state, as signoff runs them."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    title, body = bench
    stand_in = [".subckt amux_core in1_p in1_n in2_p in2_n clk_p clk_n out_p out_n vcc vee",
                f"Bout out_p out_n V = v(clk_p) > v(clk_n) ? {first_mv}m : {second_mv}m",
                "Rout out_n vcc 1k", "Rsupply vcc vee 1k", ".ends amux_core"]
    (folder / "run.sp").write_text("\n".join([title, ".param vdd=4.5", *stand_in, *body]) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0 and "rror" not in done.stdout, done.stdout[-2000:]
    (folder / "run.log").write_text(done.stdout)
    printed = re.findall(r"(?m)^(offset\w*) = (\S+)$", done.stdout + "\n".join(offset.measure(folder)))
    names = [name for name, _ in printed]
    assert sorted(names) == ["offset_diff_mv", "offset_in1_mv", "offset_in2_mv", "offset_mv"], names
    return {name: float(value) for name, value in printed}


# FIGURES
@pytest.mark.parametrize("first, second, larger", [(3, -5, -5), (-5, 3, -5), (5, -3, 5), (-3, 5, 5), (2, 2, 2)])
def test_offset_takes_the_larger_selection_with_its_sign(bench, tmp_path, first, second, larger):
    printed = run(bench, tmp_path, first, second)

    assert printed["offset_in1_mv"] == pytest.approx(first)
    assert printed["offset_in2_mv"] == pytest.approx(second)
    assert printed["offset_mv"] == pytest.approx(larger)
    assert printed["offset_diff_mv"] == pytest.approx(first - second)


# LIMITS OF THE SYSTEMATIC OFFSET ROWS
# Each case sets the stand-in's offsets in mV and names the rows that must fail; every other
# systematic row must hold.
SYSTEMATIC = ("offset_sys_in1", "offset_sys_in2", "offset_sys_diff")
LIMIT = 3.5


@pytest.mark.parametrize("first, second, failing", [
    (LIMIT + 0.1, 0, {"offset_sys_in1", "offset_sys_diff"}),
    (-LIMIT - 0.1, 0, {"offset_sys_in1", "offset_sys_diff"}),
    (0, LIMIT + 0.1, {"offset_sys_in2", "offset_sys_diff"}),
    (0, -LIMIT - 0.1, {"offset_sys_in2", "offset_sys_diff"}),
    (LIMIT - 0.1, 0, set()),
    (0, -LIMIT + 0.1, set()),
    (1.8, -1.8, {"offset_sys_diff"}),
    (-1.8, 1.8, {"offset_sys_diff"}),
    (1.7, -1.7, set()),
    (LIMIT + 0.1, LIMIT + 0.1, {"offset_sys_in1", "offset_sys_in2"}),
])
def test_systematic_rows_fail_just_past_their_limit(bench, tmp_path, first, second, failing):
    printed = run(bench, tmp_path, first, second)
    spec = rows()

    for name in SYSTEMATIC:
        row = spec[name]
        assert (row["min"], row["max"]) == (-LIMIT, LIMIT)
        assert "samples" not in row and not row.get("stretch")
        value = printed[row["figure"].split(".", 1)[1]]
        assert outside(row, value) == (name in failing), (name, value)


@pytest.mark.parametrize("name", ["offset_in1", "offset_in2"])
@pytest.mark.parametrize("value, fails", [(10.1, True), (-10.1, True), (9.9, False), (-9.9, False)])
def test_mismatch_rows_of_each_selection_are_two_sided(name, value, fails):
    assert outside(rows()[name], value) == fails


def test_live_path_rows_hold_half_the_design_gain():
    spec = rows()
    live = [spec[name] for name in ("polarity_live", "polarity_cm_tt", "polarity_cm_fast", "polarity_cm_slow")]

    for row in live:
        assert row["figure"] == "dc.gain_dc"
        assert outside(row, 0.24) and not outside(row, 0.26)
        assert outside(row, 1e-7)


# BROKEN LOGS
GOOD = "offset_in1_mv = 1.250000e+00\noffset_in2_mv = -2.500000e+00\n"


@pytest.mark.parametrize("log, message", [
    (None, "no such log"),
    ("", "no offset_in1_mv or offset_in2_mv"),
    ("offset_in1_mv = 1.25\n", "no offset_in2_mv"),
    ("offset_in2_mv = 1.25\n", "no offset_in1_mv"),
    ("offset_in1_mv = 1.25\noffset_in2_mv = abc\n", "cannot read 'offset_in2_mv = abc'"),
    ("offset_in1_mv = nan\noffset_in2_mv = 1.0\n", "cannot read 'offset_in1_mv = nan'"),
    ("offset_in1_mv = 1.0 mV\noffset_in2_mv = 1.0\n", "cannot read"),
    ("offset_in1_mv =\noffset_in2_mv = 1.0\n", "cannot read"),
    (GOOD + "offset_in2_mv = 3.0\n", "offset_in2_mv is printed twice"),
])
def test_missing_or_garbled_figure_fails(tmp_path, monkeypatch, capsys, log, message):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert offset.main("offset", offset.measure) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_good_log_prints_both_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("Circuit: offset\n" + GOOD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert offset.main("offset", offset.measure) == 0
    assert capsys.readouterr().out.splitlines() == ["offset_mv = -2.50000", "offset_diff_mv = 3.75000"]
