import csv
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gaunt.blocks import amux_core
from gaunt.measure import ac

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases" / "ac"
DESIGN = Path("designs/amux_core/design.yaml")
LOAD_F = 30e-15


def isolation_leak(isolation_db: float) -> float:
    return 10 ** (-isolation_db / 20)


@pytest.fixture(scope="session")
def simulate(tmp_path_factory):
    """Runs the rendered ac deck on a stand-in amux_core from tests/cases/ac, once for each set of parameters."""
    bench = tmp_path_factory.mktemp("bench") / "ac.sp"
    amux_core.bench(amux_core.load(REPOSITORY / DESIGN), DESIGN, "ac", bench)
    body = bench.read_text().split("\n", 1)[1]
    runs = {}

    def run(cell: str, **parameters) -> Path:
        key = (cell, tuple(sorted(parameters.items())))
        if key not in runs:
            folder = tmp_path_factory.mktemp(cell)
            values = " ".join(f"{name}={value!r}" for name, value in parameters.items())
            deck = f"* ac testbench on a stand-in cell\n.param vdd=4.5 {values}\n.include {CASES / cell}.spice\n{body}"
            (folder / "run.sp").write_text(deck)
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
            (folder / "run.log").write_text(result.stdout)
            errors = [line for line in (result.stdout + result.stderr).splitlines() if "error" in line.lower()]
            assert result.returncode == 0 and not errors, errors or result.stderr
            runs[key] = folder
        return runs[key]

    return run


def printed(capsys) -> list[tuple[str, float]]:
    lines = capsys.readouterr().out.splitlines()
    figures = [re.fullmatch(r"(\w+) = (\S+)", line) for line in lines]
    assert all(figures), lines
    return [(match.group(1), float(match.group(2))) for match in figures]


def by_selection(figures: list[tuple[str, float]]) -> list[dict[str, float]]:
    names = ["gain_db", "bw_ghz", "isolation_db", "peaking_db"]
    assert [name for name, _ in figures] == names * 2
    return [dict(figures[:4]), dict(figures[4:])]


def copy_run(folder: Path, tmp_path: Path) -> Path:
    return Path(shutil.copytree(folder, tmp_path / "run"))


def read_curve(name: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    with open(CASES / f"{name}.csv") as handle:
        rows = [[float(value) for value in row.values()] for row in csv.DictReader(handle)]
    frequency_ghz, transparent_db, deselected_db = np.array(rows).T
    return frequency_ghz * 1e9, transparent_db, deselected_db


# DECK
def test_port_numbers_match_the_deck(tmp_path):
    bench = amux_core.bench(amux_core.load(DESIGN), DESIGN, "ac", tmp_path / "ac.sp")
    numbers = dict(re.findall(r"^Vport_(\w+) .* portnum (\d+) ", bench.read_text(), flags=re.MULTILINE))

    assert {pin: int(number) for pin, number in numbers.items()} == ac.PORTS


# HAND FIGURES
@pytest.mark.parametrize("isolation", [(40.0, 30.0), (30.0, 40.0)])
def test_one_pole_gives_hand_figures(simulate, capsys, isolation):
    rout = 100.0
    corner_hz = 1 / (2 * math.pi * rout * LOAD_F)
    folder = simulate("one_pole", rout=rout, leak1=isolation_leak(isolation[0]), leak2=isolation_leak(isolation[1]))

    assert ac.main([str(folder)]) == 0

    gain_db = 20 * math.log10(0.5) - 10 * math.log10(1 + (ac.REFERENCE_HZ / corner_hz) ** 2)
    for result, isolation_db in zip(by_selection(printed(capsys)), isolation):
        assert result["gain_db"] == pytest.approx(gain_db, abs=0.001)
        assert result["bw_ghz"] == pytest.approx(corner_hz / 1e9, rel=0.01)
        assert result["isolation_db"] == pytest.approx(isolation_db, abs=0.01)
        assert result["peaking_db"] == 0


def test_resonant_output_gives_hand_peaking_and_bandwidth(simulate, capsys):
    natural_hz, quality = 80e9, 1.0
    lout = 1 / ((2 * math.pi * natural_hz) ** 2 * LOAD_F)
    rout = math.sqrt(lout / LOAD_F) / quality
    folder = simulate("resonant", rout=rout, lout=lout, leak1=0.01, leak2=0.01)

    assert ac.main([str(folder)]) == 0

    # |H|^2 = 1 / ((1 - u)^2 + u / Q^2) with u = (f / f0)^2, against its value at 1 GHz
    reference = (1 - (ac.REFERENCE_HZ / natural_hz) ** 2) ** 2 + (ac.REFERENCE_HZ / natural_hz) ** 2 / quality ** 2
    peak = quality ** 2 * (1 - 1 / (4 * quality ** 2))
    peaking_db = 10 * math.log10(reference / peak)
    linear = 2 - 1 / quality ** 2
    drop = 10 ** 0.3 * reference
    bandwidth_hz = natural_hz * math.sqrt((linear + math.sqrt(linear ** 2 - 4 * (1 - drop))) / 2)
    for result in by_selection(printed(capsys)):
        assert result["peaking_db"] == pytest.approx(peaking_db, abs=0.01)
        assert result["bw_ghz"] == pytest.approx(bandwidth_hz / 1e9, rel=0.01)


def test_response_that_never_falls_3_db_leaves_out_only_the_bandwidth(simulate, capsys):
    folder = simulate("one_pole", rout=1.0, leak1=0.01, leak2=0.01)

    assert ac.main([str(folder)]) == 0
    captured = capsys.readouterr()
    names = [line.split(" = ")[0] for line in captured.out.splitlines()]
    assert names == ["gain_db", "isolation_db", "peaking_db"] * 2
    assert captured.err.count("no bw_ghz, the gain never falls 3 dB") == 2


# AGREEMENT WITH THE PINS
@pytest.mark.parametrize("selection", [0, 1])
@pytest.mark.parametrize("offset, status", [(0.09, 0), (-0.09, 0), (0.11, 1), (-0.11, 1)])
def test_pin_gain_agreement_limit(simulate, capsys, tmp_path, selection, offset, status):
    folder = copy_run(simulate("one_pole", rout=100.0, leak1=0.01, leak2=0.01), tmp_path)
    assert ac.main([str(folder)]) == 0
    gain_db = by_selection(printed(capsys))[selection]["gain_db"]

    log = folder / "run.log"
    lines = log.read_text().splitlines()
    measured = [index for index, line in enumerate(lines) if line.startswith("pin_gain_db")]
    lines[measured[selection]] = f"pin_gain_db         =  {gain_db + offset:.6e}"
    log.write_text("\n".join(lines) + "\n")

    assert ac.main([str(folder)]) == status
    if status:
        assert "more than 0.1 dB" in capsys.readouterr().err


# BROKEN INPUTS
@pytest.mark.parametrize("raw", ["ac_in1.raw", "ac_in2.raw"])
@pytest.mark.parametrize("keep", [0, 0.5, 0.999])
def test_missing_or_cut_raw_file_fails(simulate, capsys, tmp_path, raw, keep):
    folder = copy_run(simulate("one_pole", rout=100.0, leak1=0.01, leak2=0.01), tmp_path)
    path = folder / raw
    if keep:
        path.write_bytes(path.read_bytes()[:int(path.stat().st_size * keep)])
    else:
        path.unlink()

    assert ac.main([str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert raw in captured.err


@pytest.mark.parametrize("case", ["garbled", "failed_measure", "not_a_number", None])
def test_bad_or_missing_pin_gain_log_fails(simulate, capsys, tmp_path, case):
    folder = copy_run(simulate("one_pole", rout=100.0, leak1=0.01, leak2=0.01), tmp_path)
    if case:
        shutil.copy(CASES / f"{case}.txt", folder / "run.log")
    else:
        (folder / "run.log").unlink()

    assert ac.main([str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "run.log" in captured.err


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    assert ac.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# CURVES
@pytest.mark.parametrize("curve", ["two_peaks_low_first", "two_peaks_high_first"])
def test_peaking_takes_the_highest_peak(curve):
    frequency, transparent_db, deselected_db = read_curve(curve)

    result, missing = ac.figures(frequency, transparent_db, deselected_db)

    assert missing == {}
    assert result["peaking_db"] == pytest.approx(2.0)
    assert result["bw_ghz"] == pytest.approx(50 * math.sqrt(2))
    assert result["isolation_db"] == pytest.approx(44.0)


@pytest.mark.parametrize("curve, second_db", [("dips_shallow_first", -9.5), ("dips_deep_first", -12.0)])
def test_bandwidth_takes_the_first_crossing(curve, second_db):
    frequency, transparent_db, _ = read_curve(curve)

    fraction = (-6 - -9) / (-6 - second_db)
    assert ac.bandwidth(frequency, transparent_db) == pytest.approx(2e9 * 2.5 ** fraction)


@pytest.mark.parametrize("curve, lost, message", [
    ("starts_above_1ghz", {"gain_db", "bw_ghz", "peaking_db"}, "1 GHz lies outside"),
    ("ends_below_20ghz", {"isolation_db"}, "20 GHz lies outside")])
def test_sweep_that_misses_a_frequency_loses_only_its_figures(curve, lost, message):
    frequency, transparent_db, deselected_db = read_curve(curve)

    found, missing = ac.figures(frequency, transparent_db, deselected_db)

    assert set(missing) == lost
    assert set(found) == {"gain_db", "bw_ghz", "isolation_db", "peaking_db"} - lost
    assert all(message in reason for reason in missing.values())


def test_deselected_path_with_zero_transmission_loses_the_isolation():
    frequency, transparent_db, deselected_db = read_curve("two_peaks_low_first")

    found, missing = ac.figures(frequency, transparent_db, ac.decibels(np.zeros_like(deselected_db)))

    assert set(missing) == {"isolation_db"}
    assert "transmission of zero" in missing["isolation_db"]
    assert set(found) == {"gain_db", "bw_ghz", "peaking_db"}
