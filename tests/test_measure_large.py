import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gaunt.blocks import amux_core
from gaunt.measure import large
from gaunt.measure.waveform import MeasureError

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases" / "large"
DESIGN = Path("designs/amux_core/design.yaml")
GAIN = 0.5
CUBIC = {1: 0.018, 2: 0.03}     # unequal, so that each selection is seen to read its own files


def hand_gain(gain: float, cubic: float, vpp: float) -> float:
    """Gain at the fundamental of gain * x - cubic * x^3 driven by a sine of vpp peak-to-peak."""
    return gain - 0.75 * cubic * (vpp / 2) ** 2


def hand_compression(gain: float, cubic: float) -> float:
    return 20 * math.log10(hand_gain(gain, cubic, large.SMALL_VPP) / hand_gain(gain, cubic, 1.0))


def cubic_for(gain: float, compression_db: float) -> float:
    ratio = 10 ** (-compression_db / 20)
    return gain * (1 - ratio) / (0.75 * (0.25 - ratio * (large.SMALL_VPP / 2) ** 2))


def write_curve(path: Path, gain: float, cubic: float) -> None:
    vin = np.linspace(-0.6, 0.6, 481)
    rows = np.column_stack([vin, vin, gain * vin - cubic * vin ** 3])
    np.savetxt(path, rows, fmt="%.12e", header=" ".join(large.SWEEP), comments="")


def simulate(tmp_path_factory, shifts: dict[str, float]) -> Path:
    """The rendered large deck run on a stand-in cell whose inputs pass through known cubics.

    Shifts are written after the deck body as well, where signoff writes them.
    """
    folder = tmp_path_factory.mktemp("large")
    bench = amux_core.bench(amux_core.load(REPOSITORY / DESIGN), DESIGN, "large", folder / "bench.sp")
    body = bench.read_text().split("\n", 1)[1]
    values = f"gain1={GAIN} gain2={GAIN} cubic1={CUBIC[1]} cubic2={CUBIC[2]}"
    rows = "".join(f".param {name}={value}\n" for name, value in shifts.items())
    deck = body.replace("\n.end\n", f"\n{rows}.end\n") if rows else body
    (folder / "run.sp").write_text(f"* large testbench on a stand-in cell\n.param vdd=4.5 {values}\n"
                                   f".include {CASES / 'cubic.spice'}\n{deck}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if "error" in line.lower()]
    assert result.returncode == 0 and not errors, errors or result.stderr
    return folder


@pytest.fixture(scope="session")
def stand_in_run(tmp_path_factory):
    return simulate(tmp_path_factory, {})


@pytest.fixture
def run(stand_in_run, tmp_path, monkeypatch) -> Path:
    for name in ("SIGNOFF_CM_DRIFT", "SIGNOFF_CM_SKEW"):
        monkeypatch.delenv(name, raising=False)
    return Path(shutil.copytree(stand_in_run, tmp_path / "run"))


def figures(lines: list[str]) -> list[tuple[str, float]]:
    found = [re.fullmatch(r"(\w+) = (\S+)", line) for line in lines]
    return [(match[1], float(match[2])) for match in found if match]


# HAND FIGURES
def test_stand_in_gives_hand_compression_for_each_input(run):
    result = figures(large.measure(run, 1.0))

    assert [name for name, _ in result] == ["compression_db", "vin_pp_v"] * 2
    for number, (compression, swing) in zip((1, 2), (result[0:2], result[2:4])):
        assert compression[1] == pytest.approx(hand_compression(GAIN, CUBIC[number]), abs=2e-4)
        assert swing[1] == pytest.approx(1.0, abs=1e-4)


def test_main_prints_the_figures(run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run))

    assert large.main("large", large.measure) == 0
    assert [name for name, _ in figures(capsys.readouterr().out.splitlines())] == ["compression_db", "vin_pp_v"] * 2


# AGREEMENT WITH THE DC CURVE
@pytest.mark.parametrize("number", [1, 2])
@pytest.mark.parametrize("factor", [0, 2], ids=["linear", "doubled"])
def test_linear_or_doubled_curve_fails(run, number, factor):
    write_curve(run / f"large_dc_in{number}.txt", GAIN, factor * CUBIC[number])

    with pytest.raises(MeasureError, match=f"input {number}: compression .* from the DC transfer curve"):
        large.measure(run, 1.0)


@pytest.mark.parametrize("ratio, passes", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_curve_agreement_limit(run, ratio, passes):
    """The curve's compression is the transient's divided by ratio, so the two differ by (ratio - 1) of the curve's."""
    write_curve(run / "large_dc_in1.txt", GAIN, cubic_for(GAIN, hand_compression(GAIN, CUBIC[1]) / ratio))

    if passes:
        large.measure(run, 1.0)
    else:
        with pytest.raises(MeasureError, match="from the DC transfer curve"):
            large.measure(run, 1.0)


@pytest.mark.parametrize("transient, passes", [(0.0295, True), (0.0305, False), (0.0105, True), (0.0095, False)])
def test_agreement_floor(transient, passes):
    if passes:
        large.check_agreement(transient, 0.02, "input 1")
    else:
        with pytest.raises(MeasureError, match="0.0100 dB apart"):
            large.check_agreement(transient, 0.02, "input 1")


@pytest.mark.parametrize("ratio, passes", [(1.09, True), (1.11, False), (0.91, True), (0.89, False)])
def test_curve_gain_limit(run, ratio, passes):
    """A curve scaled by 1 / ratio keeps its compression, and its gain differs by (ratio - 1) of its own."""
    write_curve(run / "large_dc_in2.txt", GAIN / ratio, CUBIC[2] / ratio)

    if passes:
        large.measure(run, 1.0)
    else:
        with pytest.raises(MeasureError, match="input 2: small-signal gain"):
            large.measure(run, 1.0)


# SWING AT THE PINS
@pytest.mark.parametrize("scale, passes", [(0.991, True), (0.989, False), (1.009, True), (1.011, False)])
@pytest.mark.parametrize("drive", ["small", "full"])
def test_swing_limit(run, drive, scale, passes):
    path = run / f"large_{drive}_in1.txt"
    wave = np.loadtxt(path, skiprows=1)
    wave[:, 1] *= scale
    wave[:, 2] = GAIN * wave[:, 1] - CUBIC[1] * wave[:, 1] ** 3
    np.savetxt(path, wave, fmt="%.12e", header=" ".join(large.TRANSIENT), comments="")

    if passes:
        large.measure(run, 1.0)
    else:
        with pytest.raises(MeasureError, match="peak-to-peak at the pins"):
            large.measure(run, 1.0)


# COMMON MODES AT THE PINS
@pytest.mark.parametrize("column", ["input_cm", "clock_cm"])
@pytest.mark.parametrize("offset, passes", [(0.0009, True), (0.0011, False), (-0.0009, True), (-0.0011, False)])
@pytest.mark.parametrize("name", ["large_small_in1.txt", "large_full_in2.txt"])
def test_common_mode_limit(run, name, column, offset, passes):
    path = run / name
    wave = np.loadtxt(path, skiprows=1)
    wave[len(wave) // 2, large.TRANSIENT.index(column)] += offset
    np.savetxt(path, wave, fmt="%.12e", header=" ".join(large.TRANSIENT), comments="")

    if passes:
        large.measure(run, 1.0)
    else:
        with pytest.raises(MeasureError, match=f"{name}: {column[:5]} common mode"):
            large.measure(run, 1.0)


def test_nominal_run_fails_against_shifted_levels(run, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CM_DRIFT", "0.08")
    monkeypatch.setenv("SIGNOFF_CM_SKEW", "-0.05")

    with pytest.raises(MeasureError, match="input common mode -2.34 V at the pins, not -2.235 V"):
        large.measure(run, 1.0)


def test_shifted_run_is_judged_at_its_own_levels(tmp_path_factory, monkeypatch):
    folder = simulate(tmp_path_factory, {"cm_drift": 0.08, "cm_skew": -0.05})
    monkeypatch.setenv("SIGNOFF_CM_DRIFT", "0.08")
    monkeypatch.setenv("SIGNOFF_CM_SKEW", "-0.05")

    result = figures(large.measure(folder, 1.0))

    assert result[0][1] == pytest.approx(hand_compression(GAIN, CUBIC[1]), abs=2e-4)
    monkeypatch.delenv("SIGNOFF_CM_DRIFT")
    with pytest.raises(MeasureError, match="input common mode -2.235 V at the pins, not -2.315 V"):
        large.measure(folder, 1.0)


# BROKEN INPUTS
NAMES = [f"large_{kind}_in{number}.txt" for number in (1, 2) for kind in ("small", "full", "dc")]


@pytest.mark.parametrize("name", NAMES)
def test_missing_or_empty_file_fails(run, name):
    (run / name).unlink()
    with pytest.raises(MeasureError, match="no such waveform file"):
        large.measure(run, 1.0)

    (run / name).write_text("")
    with pytest.raises(MeasureError, match="empty"):
        large.measure(run, 1.0)


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("keep", [0.3, 0.7, 0.999])
def test_file_cut_inside_a_line_fails(run, name, keep):
    path = run / name
    text = path.read_text()
    cut = int(len(text) * keep)
    path.write_text(text[:cut - 3 if text[cut - 1].isspace() else cut])

    with pytest.raises(MeasureError, match=name):
        large.measure(run, 1.0)


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("keep", [0.3, 0.999])
def test_file_cut_between_lines_fails(run, name, keep):
    path = run / name
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:int(len(lines) * keep)]) + "\n")

    with pytest.raises(MeasureError, match=f"{name}: (ends at|spans)"):
        large.measure(run, 1.0)


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("damage", ["word", "field", "header"])
def test_garbled_file_fails(run, name, damage):
    path = run / name
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    if damage == "word":
        lines[middle] = lines[middle].replace("e-", "x-", 1)
    elif damage == "field":
        lines[middle] = lines[middle].rsplit(maxsplit=1)[0]
    else:
        lines[0] = lines[0].replace("vout", "v(out)")
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(MeasureError, match=name):
        large.measure(run, 1.0)


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    assert large.main("large", large.measure) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_dead_output_fails(run):
    # A flat output gives no gain, and no figure may come of it (a NaN passes any limit test).
    for name in ("large_small_in1.txt", "large_full_in1.txt"):
        path = run / name
        lines = path.read_text().splitlines()
        columns = lines[0].split()
        index = columns.index("vout")
        rows = [line.split() for line in lines[1:]]
        for row in rows:
            row[index] = "0.0"
        path.write_text("\n".join([lines[0], *(" ".join(row) for row in rows)]) + "\n")

    with pytest.raises(MeasureError, match="gain"):
        large.measure(run, 1.0)
