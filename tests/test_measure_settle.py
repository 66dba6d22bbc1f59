import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gaunt.blocks import amux_core
from gaunt.measure import settle
from gaunt.measure.waveform import MeasureError

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases" / "settle"
DESIGN = Path("designs/amux_core/design.yaml")
PERIOD = 1e-9 / 28
EDGE = 5.8e-12 / 0.8
SWING = 0.52
HELD = 0.6
TAU = 2.5e-12
STEP = 0.25e-12


def steady_starts(levels: tuple[float, float], tau: float) -> tuple[float, float]:
    """Output at the start of each input's half period, once a first-order lag has settled into its cycle."""
    first, second = levels
    turn = math.exp(-PERIOD / 2 / tau)
    start_first = (second * (1 - turn) + first * (1 - turn) * turn) / (1 - turn * turn)
    start_second = first + (start_first - first) * turn
    return start_first, start_second


def output_middles(levels: tuple[float, float], tau: float) -> tuple[float, float]:
    """Middle of each input's output symbol, midway between the output's zero crossings, from the half's start."""
    starts = steady_starts(levels, tau)
    delays = [tau * math.log((start - level) / -level) for start, level in zip(starts, levels)]
    return (delays[0] + PERIOD / 2 + delays[1]) / 2, (delays[1] + PERIOD / 2 + delays[0]) / 2


def hand_errors(levels: tuple[float, float], tau: float) -> tuple[float, float]:
    """Settling error (%) of each input's symbols for a first-order lag that turns at every clock crossing."""
    starts = steady_starts(levels, tau)
    errors = []
    for start, level, middle in zip(starts, levels, output_middles(levels, tau)):
        errors.append(100 * abs((start - level) * math.exp(-middle / tau)) / abs(level))
    return errors[0], errors[1]


def clock(time: np.ndarray) -> np.ndarray:
    """The bench's trapezoid clock: a rising crossing at time zero, then input 1 selected for half a period."""
    points = [0, EDGE / 2, PERIOD / 2 - EDGE / 2, PERIOD / 2 + EDGE / 2, PERIOD - EDGE / 2, PERIOD]
    values = [0, SWING / 2, SWING / 2, -SWING / 2, -SWING / 2, 0]
    return np.interp(np.mod(time, PERIOD), points, values)


def write_case(folder: Path, levels=(0.3, -0.28), periods=22.0, held=(HELD, -HELD), bumps=()) -> Path:
    """A first-order lag towards the selected input's level, restarted at every half period.

    Each bump moves the output away from its level by the given volts, flat over 2 ps around the middle of
    the given symbol (counted from the first one measured).
    """
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, periods * PERIOD + EDGE + STEP / 2, STEP)
    output = np.zeros_like(time)
    value = 0.0
    for number in range(int(np.ceil(time[-1] / (PERIOD / 2)))):
        start = number * PERIOD / 2
        level = levels[number % 2]
        inside = (time >= start) & (time < start + PERIOD / 2)
        output[inside] = level + (value - level) * np.exp(-(time[inside] - start) / TAU)
        value = level + (value - level) * math.exp(-PERIOD / 2 / TAU)
    for symbol, volts in bumps:
        middle = (symbol + 4) * PERIOD / 2 + output_middles(levels, TAU)[symbol % 2]
        level = levels[(symbol + 4) % 2]
        away = np.sign(np.interp(middle, time, output) - level)
        output += away * volts * np.interp(np.abs(time - middle), [0, 1e-12, 1.5e-12], [1, 1, 0])
    columns = [time, clock(time), output, np.full_like(time, held[0]), np.full_like(time, held[1])]
    np.savetxt(folder / "settle_tran.txt", np.column_stack(columns), fmt="%.12e", header=" ".join(settle.TRANSIENT), comments="")
    static = [[-SWING / 2, levels[1]], [SWING / 2, levels[0]]]
    np.savetxt(folder / "settle_static.txt", static, fmt="%.12e", header=" ".join(settle.STATIC), comments="")
    return folder


def figures(lines: list[str]) -> dict[str, list[float]]:
    found = {}
    for match in filter(None, (re.fullmatch(r"(\w+) = (\S+)", line) for line in lines)):
        found.setdefault(match[1], []).append(float(match[2]))
    return found


# SYNTHETIC FIRST-ORDER STEP
def test_first_order_step_gives_the_hand_error(tmp_path):
    levels = (0.3, -0.28)
    result = figures(settle.measure(write_case(tmp_path, levels), HELD))

    assert result["settle_error_pct"] == pytest.approx(list(hand_errors(levels, TAU)), abs=0.2)
    assert result["vin_v"] == pytest.approx([HELD, -HELD])


def test_first_order_step_is_measured_over_forty_symbols(tmp_path):
    assert settle.measure(write_case(tmp_path), HELD)[0].startswith("40 symbols")


@pytest.mark.parametrize("symbols", [(0, 38), (38, 0), (1, 39), (39, 1)], ids=["in1-first", "in1-last", "in2-first", "in2-last"])
def test_worst_symbol_is_picked_in_either_order(tmp_path, symbols):
    """Two symbols of one input are bumped, the larger bump early or late, so the worst is not the last seen."""
    levels = (0.3, -0.3)
    larger, smaller = symbols
    result = figures(settle.measure(write_case(tmp_path, levels, bumps=[(larger, 0.006), (smaller, 0.003)]), HELD))

    base = hand_errors(levels, TAU)[0]
    bumped = larger % 2
    assert result["settle_error_pct"][bumped] == pytest.approx(base + 2.0, abs=0.2)
    assert result["settle_error_pct"][1 - bumped] == pytest.approx(base, abs=0.2)


# STAND-IN CELL THROUGH THE DECK
def test_deck_on_a_first_order_stand_in_gives_the_hand_error(tmp_path):
    bench = amux_core.bench(amux_core.load(REPOSITORY / DESIGN), DESIGN, "settle", tmp_path / "bench.sp")
    body = bench.read_text().split("\n", 1)[1]
    # Tight tolerances, so that what is left is the measurement's own error.
    (tmp_path / "run.sp").write_text(f"* settle testbench on a stand-in cell\n.param vdd=4.5 gain=0.5 tau={TAU}\n"
                                     f".options reltol=1e-6 abstol=1e-15 vntol=1e-9\n.include {CASES / 'first_order.spice'}\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if "error" in line.lower()]
    assert result.returncode == 0 and not errors, errors or result.stderr

    found = figures(settle.measure(tmp_path, HELD))

    assert found["settle_error_pct"] == pytest.approx(list(hand_errors((0.3, -0.3), TAU)), abs=0.2)
    assert found["vin_v"] == pytest.approx([HELD, -HELD], abs=1e-6)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_case(tmp_path)))

    assert settle.main("settle", settle.measure) == 0
    names = [match[1] for match in map(re.compile(r"(\w+) = \S+$").fullmatch, capsys.readouterr().out.splitlines()) if match]
    assert names == ["settle_error_pct", "vin_v"] * 2


# LIMITS
@pytest.mark.parametrize("periods, passes", [(22.0, True), (21.5, False)])
def test_least_symbol_count(tmp_path, periods, passes):
    folder = write_case(tmp_path, periods=periods)

    if passes:
        settle.measure(folder, HELD)
    else:
        with pytest.raises(MeasureError, match="39 symbols"):
            settle.measure(folder, HELD)


@pytest.mark.parametrize("number", [0, 1])
@pytest.mark.parametrize("scale, passes", [(0.991, True), (0.989, False), (1.009, True), (1.011, False)])
def test_held_input_limit(tmp_path, number, scale, passes):
    held = [HELD, -HELD]
    held[number] *= scale
    folder = write_case(tmp_path, held=held)

    if passes:
        settle.measure(folder, HELD)
    else:
        with pytest.raises(MeasureError, match=f"input {number + 1} is held at"):
            settle.measure(folder, HELD)


@pytest.mark.parametrize("level, problem", [(-0.0101, None), (-0.0099, "input 2 selected is"),
                                            (0.0099, "input 2 selected is"), (0.0101, "output crosses zero")])
def test_least_static_level(tmp_path, level, problem):
    # A level of the same sign as input 1's never makes an output symbol boundary, so it fails too.
    folder = write_case(tmp_path, levels=(0.3, level))

    if problem is None:
        settle.measure(folder, HELD)
    else:
        with pytest.raises(MeasureError, match=problem):
            settle.measure(folder, HELD)


# BROKEN INPUTS
@pytest.mark.parametrize("name", ["settle_tran.txt", "settle_static.txt"])
def test_missing_or_empty_file_fails(tmp_path, name):
    folder = write_case(tmp_path)
    (folder / name).unlink()
    with pytest.raises(MeasureError, match="no such waveform file"):
        settle.measure(folder, HELD)

    (folder / name).write_text("")
    with pytest.raises(MeasureError, match="empty"):
        settle.measure(folder, HELD)


@pytest.mark.parametrize("keep", [0.02, 0.5, 0.9])
def test_truncated_transient_fails(tmp_path, keep):
    folder = write_case(tmp_path)
    path = folder / "settle_tran.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:int(len(lines) * keep)]) + "\n")

    with pytest.raises(MeasureError, match="(symbols after|rows, at least|crosses zero)"):
        settle.measure(folder, HELD)


def test_transient_cut_inside_a_line_fails(tmp_path):
    folder = write_case(tmp_path)
    path = folder / "settle_tran.txt"
    text = path.read_text()
    path.write_text(text[:text.index("\n", len(text) // 2) - 20])

    with pytest.raises(MeasureError, match="settle_tran.txt"):
        settle.measure(folder, HELD)


@pytest.mark.parametrize("damage", ["word", "field", "header"])
@pytest.mark.parametrize("name", ["settle_tran.txt", "settle_static.txt"])
def test_garbled_file_fails(tmp_path, name, damage):
    folder = write_case(tmp_path)
    path = folder / name
    lines = path.read_text().splitlines()
    row = len(lines) // 2 or 1
    if damage == "word":
        lines[row] = lines[row].replace("e", "#", 1)
    elif damage == "field":
        lines[row] = lines[row].rsplit(maxsplit=1)[0]
    else:
        lines[0] = lines[0].replace("vout", "out")
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(MeasureError, match=name):
        settle.measure(folder, HELD)


@pytest.mark.parametrize("rows", [[[0.26, 0.3]], [[0.26, 0.3], [-0.26, -0.3]], [[-0.26, -0.3], [0.26, 0.3], [0.5, 0.3]]],
                         ids=["one-state", "input-1-first", "three-points"])
def test_static_levels_in_the_wrong_shape_fail(tmp_path, rows):
    folder = write_case(tmp_path)
    np.savetxt(folder / "settle_static.txt", rows, fmt="%.12e", header=" ".join(settle.STATIC), comments="")

    with pytest.raises(MeasureError, match="settle_static.txt: .*(one point in each clock state|at least 2|rise strictly)"):
        settle.measure(folder, HELD)


def test_clock_that_never_turns_fails(tmp_path):
    folder = write_case(tmp_path)
    path = folder / "settle_tran.txt"
    wave = np.loadtxt(path, skiprows=1)
    wave[:, 1] = 0.26
    np.savetxt(path, wave, fmt="%.12e", header=" ".join(settle.TRANSIENT), comments="")

    with pytest.raises(MeasureError, match="crosses zero 0 times"):
        settle.measure(folder, HELD)
