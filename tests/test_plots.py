import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gaunt import plots
from gaunt.blocks import amux_core
from gaunt.measure import ac

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases" / "plots"
DESIGN = Path("designs/amux_core/design.yaml")
CORNERS = ("tt", "slow", "fast")
CAPACITANCE = 1e-12
# Natural frequency and quality factor of each input's path, in1 first
PATHS = ((70e9, 1.2), (90e9, 0.8))
HEADERS = {"extracted": "* amux_core, extracted by Magic", "schematic": "* amux_core"}


def hand_figures(natural_hz: float, quality: float) -> tuple[float, float, float]:
    """Peaking (dB) above the 1 GHz value, its frequency and the -3 dB frequency of a second-order low-pass."""
    def level(hz):
        ratio = (hz / natural_hz) ** 2
        return 1 / ((1 - ratio) ** 2 + ratio / quality ** 2)

    reference = level(ac.REFERENCE_HZ)
    peak_hz = natural_hz * math.sqrt(max(0.0, 1 - 1 / (2 * quality ** 2)))
    peaking_db = max(0.0, 10 * math.log10(level(peak_hz) / reference))
    linear = 2 - 1 / quality ** 2
    drop = 10 ** 0.3 / reference
    bandwidth_hz = natural_hz * math.sqrt((linear + math.sqrt(linear ** 2 - 4 * (1 - drop))) / 2)
    return peaking_db, peak_hz, bandwidth_hz


def path_values(paths) -> str:
    values = []
    for number, (natural_hz, quality) in enumerate(paths, start=1):
        inductance = 1 / ((2 * math.pi * natural_hz) ** 2 * CAPACITANCE)
        resistance = math.sqrt(inductance / CAPACITANCE) / quality
        values.append(f"r{number}={resistance!r} l{number}={inductance!r} c{number}={CAPACITANCE!r}")
    return " ".join(values)


@pytest.fixture(scope="session")
def simulate(tmp_path_factory):
    """Runs one of the core's rendered testbenches on the stand-in of tests/cases/plots, once for each set of paths."""
    runs = {}

    def run(bench: str, paths=PATHS) -> Path:
        key = (bench, paths)
        if key not in runs:
            folder = tmp_path_factory.mktemp(bench)
            deck = amux_core.bench(amux_core.load(REPOSITORY / DESIGN), DESIGN, bench, folder / "deck.sp")
            body = deck.read_text().split("\n", 1)[1]
            (folder / "run.sp").write_text(f"* {bench} testbench on a stand-in cell\n"
                                           f".param vdd=4.5 gain=0.5 leak1=0.01 leak2=0.03 {path_values(paths)}\n"
                                           f".include {CASES / 'resonant.spice'}\n{body}")
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
            (folder / "run.log").write_text(result.stdout)
            errors = [line for line in (result.stdout + result.stderr).splitlines() if "error" in line.lower()]
            assert result.returncode == 0 and not errors, errors or result.stderr
            runs[key] = folder
        return runs[key]

    return run


def make_run(root: Path, simulate, netlist="extracted", paths=PATHS, corners=CORNERS) -> Path:
    """A signoff run folder with each bench's files at each corner, and the cells header that names the netlist."""
    for bench in plots.BENCHES:
        source = simulate(bench, paths)
        for corner in corners:
            folder = root / "spec" / bench / corner
            folder.mkdir(parents=True)
            for path in source.iterdir():
                if path.suffix in (".raw", ".txt") or path.name == "run.log":
                    shutil.copy(path, folder)
            (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{HEADERS[netlist]}\n"
                                                + (CASES / "resonant.spice").read_text())
    return root


@pytest.fixture
def run(tmp_path, simulate) -> Path:
    return make_run(tmp_path / "run", simulate)


def refused(run: Path, out: Path, **options) -> str:
    with pytest.raises(plots.PlotError) as error:
        plots.draw(run, out, **options)
    assert not out.exists() or not list(out.iterdir())
    return str(error.value)


def lines(figure, gid: str):
    found = [line for line in figure.axes[0].get_lines() + figure.axes[0].collections if line.get_gid() == gid]
    assert len(found) == 1, gid
    return found[0]


# PICTURES
def test_every_corner_gets_three_small_pictures(run, tmp_path):
    written = plots.draw(run, tmp_path / "img")

    assert sorted(path.name for path in written) == sorted(f"amux_core_{kind}_{corner}.png" for corner in CORNERS
                                                           for kind in ("bode", "settle", "eye"))
    for path in written:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 5_000 < path.stat().st_size <= plots.LARGEST_BYTES


def test_titles_name_the_netlist_and_the_corner(run, simulate, tmp_path):
    schematic = plots.open_run(make_run(tmp_path / "schematic", simulate, "schematic"), "schematic", list(CORNERS))
    extracted = plots.open_run(run, "extracted", list(CORNERS))
    limits = plots.limits(plots.CONFIG)

    figures = [plots.bode(extracted, "slow", limits, schematic), plots.settle_picture(extracted, "slow", schematic),
               plots.eye_picture(extracted, "slow", schematic)]

    for figure in figures:
        assert figure.axes[0].get_title().startswith("amux_core, extracted netlist, slow: ")
        assert figure.axes[0].get_title().endswith("schematic dashed")


@pytest.mark.parametrize("paths", [PATHS, PATHS[::-1]], ids=["in1_peaks", "in2_peaks"])
def test_marks_agree_with_the_ac_measurement_and_the_hand_figures(tmp_path, simulate, paths):
    folder = make_run(tmp_path / "run", simulate, paths=paths)
    corner = plots.open_run(folder, "extracted", list(CORNERS))
    limits = plots.limits(plots.CONFIG)
    figure = plots.bode(corner, "tt", limits)
    measured, missing = ac.measure(folder / "spec" / "ac" / "tt")

    assert missing == []
    for (name, _), figures, (natural_hz, quality) in zip(ac.SELECTIONS, measured, paths):
        peaking_db, peak_hz, bandwidth_hz = hand_figures(natural_hz, quality)
        bandwidth_x, bandwidth_y = (values[0] for values in lines(figure, f"bandwidth {name}").get_data())
        peak_x, peak_y = (values[0] for values in lines(figure, f"peak {name}").get_data())
        row_y = lines(figure, f"peaking row {name}").get_ydata()[0]

        assert bandwidth_x == pytest.approx(figures["bw_ghz"], abs=1e-9)
        assert bandwidth_x == pytest.approx(bandwidth_hz / 1e9, rel=0.01)
        assert bandwidth_y == pytest.approx(figures["gain_db"] - 3.0, abs=1e-9)
        assert peak_y - figures["gain_db"] == pytest.approx(figures["peaking_db"], abs=1e-9)
        assert peak_y - figures["gain_db"] == pytest.approx(peaking_db, abs=0.02)
        if peaking_db > 0.5:
            assert peak_x == pytest.approx(peak_hz / 1e9, rel=0.03)
        assert row_y == pytest.approx(figures["gain_db"] + 1.0, abs=1e-9)
    assert lines(figure, "bandwidth row").get_xdata()[0] == 40


def test_row_marks_come_from_the_binding_rows(tmp_path):
    limits = plots.limits(plots.CONFIG)

    assert limits.corners == list(CORNERS)
    assert (limits.bandwidth_ghz, limits.peaking_db) == (40, 1.0)


# REFUSED
def test_missing_run_folder_fails(tmp_path):
    message = refused(tmp_path / "nothing", tmp_path / "img")

    assert "nothing" in message


@pytest.mark.parametrize("bench, corner", [("ac", "slow"), ("settle", "fast"), ("pam4", "tt")])
def test_corner_left_out_fails_with_its_name(run, tmp_path, bench, corner):
    shutil.rmtree(run / "spec" / bench / corner)

    message = refused(run, tmp_path / "img")

    assert f"bench {bench} at corner {corner}" in message


def test_bench_left_out_fails_with_its_name(run, tmp_path):
    shutil.rmtree(run / "spec" / "pam4")

    assert "bench pam4" in refused(run, tmp_path / "img")


@pytest.mark.parametrize("name", ["ac_in2.raw", "ac_in1.raw"])
def test_missing_raw_file_fails(run, tmp_path, name):
    (run / "spec" / "ac" / "fast" / name).unlink()

    assert name in refused(run, tmp_path / "img")


def test_raw_file_cut_in_its_header_fails(run, tmp_path):
    shutil.copy(CASES / "cut_header.raw", run / "spec" / "ac" / "tt" / "ac_in1.raw")

    assert "ac_in1.raw" in refused(run, tmp_path / "img")


def test_raw_file_cut_in_its_data_fails(run, tmp_path):
    path = run / "spec" / "ac" / "slow" / "ac_in2.raw"
    data = path.read_bytes()
    path.write_bytes(data[:len(data) * 2 // 3])

    assert "ac_in2.raw" in refused(run, tmp_path / "img")


@pytest.mark.parametrize("bench, name, case", [("settle", "settle_tran.txt", "letters_tran.txt"),
                                               ("pam4", "pam4_tran.txt", "no_vin2_tran.txt")])
def test_garbled_waveform_fails(run, tmp_path, bench, name, case):
    shutil.copy(CASES / case, run / "spec" / bench / "tt" / name)

    assert name in refused(run, tmp_path / "img")


@pytest.mark.parametrize("bench, name", [("settle", "settle_static.txt"), ("settle", "settle_tran.txt"),
                                         ("pam4", "pam4_tran.txt")])
def test_missing_waveform_fails(run, tmp_path, bench, name):
    (run / "spec" / bench / "slow" / name).unlink()

    assert name in refused(run, tmp_path / "img")


def test_empty_waveform_fails(run, tmp_path):
    (run / "spec" / "settle" / "fast" / "settle_static.txt").write_text("")

    assert "settle_static.txt" in refused(run, tmp_path / "img")


def test_schematic_run_in_place_of_the_extracted_one_fails(tmp_path, simulate):
    folder = make_run(tmp_path / "run", simulate, "schematic")

    assert "ran the schematic netlist, not the extracted one" in refused(folder, tmp_path / "img")


def test_unknown_netlist_fails(run, tmp_path):
    (run / "spec" / "ac" / "tt" / "cells.spice").write_text("* The cells of bench ac\n.subckt amux_core a b\n.ends\n")

    assert "neither the schematic nor an extraction" in refused(run, tmp_path / "img")


def test_schematic_folder_without_a_corner_fails(run, tmp_path, simulate):
    schematic = make_run(tmp_path / "schematic", simulate, "schematic", corners=("tt", "slow"))

    message = refused(run, tmp_path / "img", schematic_root=schematic)

    assert "at corner fast" in message


def test_ac_run_whose_response_never_falls_3_db_fails(tmp_path, simulate):
    folder = make_run(tmp_path / "run", simulate, paths=((2e12, 0.7), (90e9, 0.8)))

    assert "in1 selected: no bw_ghz" in refused(folder, tmp_path / "img")


def test_configuration_without_a_bandwidth_row_fails(run, tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[corner]]\nname = "tt"\n\n[[spec]]\nname = "peaking"\nfigure = "ac.peaking_db"\nmax = 1.0\n')

    assert "no binding row on ac.bw_ghz" in refused(run, tmp_path / "img", config=config)


def test_missing_configuration_fails(run, tmp_path):
    assert "no such configuration" in refused(run, tmp_path / "img", config=tmp_path / "nokit.toml")


# SIZE LIMIT
def test_picture_just_over_the_size_limit_fails(run, tmp_path, monkeypatch):
    plots.draw(run, tmp_path / "first")
    largest = max(path.stat().st_size for path in (tmp_path / "first").iterdir())

    monkeypatch.setattr(plots, "LARGEST_BYTES", largest)
    assert len(plots.draw(run, tmp_path / "at_limit")) == 9
    monkeypatch.setattr(plots, "LARGEST_BYTES", largest - 1)
    assert "more than" in refused(run, tmp_path / "over")


def test_main_returns_1_and_names_the_folder(tmp_path, capsys):
    assert plots.main([str(tmp_path / "nothing"), str(tmp_path / "img")]) == 1
    assert "nothing" in capsys.readouterr().err
    assert not (tmp_path / "img").exists()


def test_group_delay_of_a_pure_delay():
    frequency = np.linspace(1e9, 300e9, 500)

    delay = plots.group_delay(frequency, np.exp(-2j * np.pi * frequency * 7e-12))

    assert np.allclose(delay, 7e-12)
