import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gaunt.blocks import amux_core
from gaunt.measure import pam4
from gaunt.measure.waveform import MeasureError

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases" / "pam4"
DESIGN = Path("designs/amux_core/design.yaml")
PERIOD = 1e-9 / 28
INTERVAL = PERIOD / 2
EDGE = 5.8e-12 / 0.8
SWING = 0.52
FULL_SCALE = 1.0
EVEN = (-0.25, -0.25 / 3, 0.25 / 3, 0.25)


def steps(starts: list[float], values: list[float], edge: float) -> tuple[list[float], list[float]]:
    """Breakpoints of a waveform that holds values[0], then ramps to each next value over edge, centred on its start."""
    times, levels = [0.0], [values[0]]
    for start, before, after in zip(starts, values, values[1:]):
        times += [start - edge / 2, start + edge / 2]
        levels += [before, after]
    return times, levels


def write_case(folder: Path, levels=EVEN, periods=68.0, spread=0.0, delay=3e-12, edge=6e-12, dac_scale=1.0,
               move=0.0, codes=4, seed=5) -> Path:
    """A PAM4 case built from straight segments, so that linear interpolation between its rows is exact.

    The DACs change codes in the middle of the half period in which their input is deselected, as in
    the bench. The output takes the selected code's level, plus spread in alternate symbols and minus it
    in the others, and ramps over edge centred delay after each clock crossing. move lifts input 1 for
    part of the tenth output symbol, while input 1 is selected.
    """
    folder.mkdir(parents=True, exist_ok=True)
    generator = np.random.default_rng(seed)
    count = int(periods) + 2
    first, second = generator.integers(0, codes, count), generator.integers(0, codes, count)
    dac = FULL_SCALE * dac_scale * (np.arange(4) / 3 - 0.5)
    end = round(periods * PERIOD + EDGE, 18)

    clock_times = [period * PERIOD + offset for period in range(count)
                   for offset in (0, EDGE / 2, INTERVAL - EDGE / 2, INTERVAL + EDGE / 2, PERIOD - EDGE / 2)]
    clock_values = [0, SWING / 2, SWING / 2, -SWING / 2, -SWING / 2] * count
    input1 = steps([(n + 0.75) * PERIOD for n in range(count - 1)], list(dac[first]), EDGE)
    input2 = steps([(n + 1.25) * PERIOD for n in range(count - 1)], list(dac[second]), EDGE)
    symbols = 2 * count
    selected = [first[index // 2] if index % 2 == 0 else second[index // 2] for index in range(symbols)]
    output = steps([index * INTERVAL + delay for index in range(1, symbols)],
                   [levels[code] + spread * (-1) ** index for index, code in enumerate(selected)], edge)
    start = 10 * INTERVAL
    lift = ([0, start + 0.3 * INTERVAL, start + 0.31 * INTERVAL, start + 0.69 * INTERVAL, start + 0.7 * INTERVAL],
            [0, 0, move, move, 0])

    time = np.unique(np.round(np.concatenate([clock_times, input1[0], input2[0], output[0], lift[0], [end]]), 18))
    time = time[(time >= 0) & (time <= end)]
    columns = [time, np.interp(time, clock_times, clock_values), np.interp(time, *output),
               np.interp(time, *input1) + np.interp(time, *lift), np.interp(time, *input2)]
    np.savetxt(folder / "pam4_tran.txt", np.column_stack(columns), fmt="%.12e", header=" ".join(pam4.TRANSIENT), comments="")
    return folder


def figures(lines: list[str]) -> dict[str, list[float]]:
    found = {}
    for match in filter(None, (re.fullmatch(r"(\w+) = (\S+)", line) for line in lines)):
        found.setdefault(match[1], []).append(float(match[2]))
    return found


# SYNTHETIC PAM4
def test_even_levels_give_the_known_eye(tmp_path):
    """Every eye closes a quarter of the way into each ramp, when the ramps between the outer levels are all there."""
    edge = 6e-12
    result = figures(pam4.measure(write_case(tmp_path, edge=edge), FULL_SCALE))

    assert result["eye_height_mv"] == pytest.approx([1000 * 0.5 / 3], abs=0.1)
    assert result["eye_width_ps"] == pytest.approx([1e12 * (INTERVAL - edge / 2)], abs=0.1)
    assert result["vin_pp_v"] == pytest.approx([FULL_SCALE, FULL_SCALE])


@pytest.mark.parametrize("levels", [(-0.25, -0.08, 0.09, 0.22), (-0.22, -0.09, 0.08, 0.25), (-0.25, -0.08, 0.05, 0.22)],
                         ids=["top-least", "bottom-least", "middle-least"])
def test_least_eye_is_picked(tmp_path, levels):
    result = figures(pam4.measure(write_case(tmp_path, levels=levels), FULL_SCALE))

    assert result["eye_height_mv"] == pytest.approx([1000 * min(np.diff(levels))], abs=0.1)


@pytest.mark.parametrize("spread, height_mv", [(0.02, 1000 * (0.5 / 3 - 0.04)), (0.1, 1000 * (0.5 / 3 - 0.2))],
                         ids=["open", "closed"])
def test_spread_levels_give_the_known_eye(tmp_path, spread, height_mv):
    result = figures(pam4.measure(write_case(tmp_path, spread=spread), FULL_SCALE))

    assert result["eye_height_mv"] == pytest.approx([height_mv], abs=0.1)
    if height_mv < 0:
        assert result["eye_width_ps"] == [0]


# STAND-IN CELL THROUGH THE DECK
def test_deck_on_an_ideal_stand_in_gives_a_full_eye(tmp_path):
    """The stand-in passes the selected input straight through, so the DACs' timing alone can close the eye."""
    bench = amux_core.bench(amux_core.load(REPOSITORY / DESIGN), DESIGN, "pam4", tmp_path / "bench.sp")
    body = bench.read_text().split("\n", 1)[1]
    (tmp_path / "run.sp").write_text(f"* pam4 testbench on a stand-in cell\n.param vdd=4.5 gain=0.5\n"
                                     f".include {CASES / 'ideal.spice'}\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if "error" in line.lower()]
    assert result.returncode == 0 and not errors, errors or result.stderr

    lines = pam4.measure(tmp_path, FULL_SCALE)
    found = figures(lines)

    assert int(lines[0].split()[0]) >= pam4.SYMBOLS
    assert found["eye_height_mv"] == pytest.approx([1000 * 0.5 / 3], abs=0.1)
    assert found["eye_width_ps"] == pytest.approx([1e12 * INTERVAL], abs=0.5)
    assert found["vin_pp_v"] == pytest.approx([FULL_SCALE, FULL_SCALE], abs=1e-6)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_case(tmp_path)))

    assert pam4.main("pam4", pam4.measure) == 0
    names = [match[1] for match in map(re.compile(r"(\w+) = \S+$").fullmatch, capsys.readouterr().out.splitlines()) if match]
    assert names == ["eye_height_mv", "eye_width_ps", "vin_pp_v", "vin_pp_v"]


# LIMITS
@pytest.mark.parametrize("periods, passes", [(66.5, True), (66.0, False)])
def test_least_symbol_count(tmp_path, periods, passes):
    folder = write_case(tmp_path, periods=periods)

    if passes:
        assert pam4.measure(folder, FULL_SCALE)[0].startswith("128 output symbols")
    else:
        with pytest.raises(MeasureError, match="127 output symbols"):
            pam4.measure(folder, FULL_SCALE)


@pytest.mark.parametrize("move, passes", [(0.009, True), (0.011, False), (-0.009, True), (-0.011, False)])
def test_input_moving_while_selected(tmp_path, move, passes):
    folder = write_case(tmp_path, move=move)

    if passes:
        pam4.measure(folder, FULL_SCALE)
    else:
        with pytest.raises(MeasureError, match="input 1 is 11.0 mV away from a PAM4 level while selected"):
            pam4.measure(folder, FULL_SCALE)


@pytest.mark.parametrize("scale, passes", [(0.991, True), (0.989, False), (1.009, True), (1.011, False)])
def test_swing_limit(tmp_path, scale, passes):
    folder = write_case(tmp_path, dac_scale=scale)

    if passes:
        pam4.measure(folder, FULL_SCALE)
    else:
        with pytest.raises(MeasureError, match="input 1 spans"):
            pam4.measure(folder, FULL_SCALE)


def test_missing_code_fails(tmp_path):
    with pytest.raises(MeasureError, match=r"code\(s\) \[3\]"):
        pam4.measure(write_case(tmp_path, codes=3), FULL_SCALE)


# BROKEN INPUTS
def test_missing_or_empty_file_fails(tmp_path):
    folder = write_case(tmp_path)
    (folder / "pam4_tran.txt").unlink()
    with pytest.raises(MeasureError, match="no such waveform file"):
        pam4.measure(folder, FULL_SCALE)

    (folder / "pam4_tran.txt").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        pam4.measure(folder, FULL_SCALE)


@pytest.mark.parametrize("keep", [0.01, 0.5, 0.97])
def test_truncated_file_fails(tmp_path, keep):
    folder = write_case(tmp_path)
    path = folder / "pam4_tran.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:int(len(lines) * keep)]) + "\n")

    with pytest.raises(MeasureError, match="(output symbols after|rows, at least|crosses zero)"):
        pam4.measure(folder, FULL_SCALE)


def test_file_cut_inside_a_line_fails(tmp_path):
    folder = write_case(tmp_path)
    path = folder / "pam4_tran.txt"
    text = path.read_text()
    path.write_text(text[:text.index("\n", len(text) // 2) - 20])

    with pytest.raises(MeasureError, match="pam4_tran.txt"):
        pam4.measure(folder, FULL_SCALE)


@pytest.mark.parametrize("damage", ["word", "field", "header"])
def test_garbled_file_fails(tmp_path, damage):
    folder = write_case(tmp_path)
    path = folder / "pam4_tran.txt"
    lines = path.read_text().splitlines()
    row = len(lines) // 2
    if damage == "word":
        lines[row] = lines[row].replace("e", "#", 1)
    elif damage == "field":
        lines[row] = lines[row].rsplit(maxsplit=1)[0]
    else:
        lines[0] = lines[0].replace("vin2", "vin")
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(MeasureError, match="pam4_tran.txt"):
        pam4.measure(folder, FULL_SCALE)


@pytest.mark.parametrize("scale", [0.0, -1.0], ids=["dead", "inverted"])
def test_dead_or_inverted_output_fails(tmp_path, scale):
    folder = write_case(tmp_path)
    path = folder / "pam4_tran.txt"
    lines = path.read_text().splitlines()
    index = lines[0].split().index("vout")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[index] = repr(scale * float(row[index]))
    path.write_text("\n".join([lines[0], *(" ".join(row) for row in rows)]) + "\n")

    with pytest.raises(MeasureError, match="do not rise with the code"):
        pam4.measure(folder, 1.0)
