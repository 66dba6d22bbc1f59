import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gaunt import tech
from gaunt.blocks import amux_core
from gaunt.measure import clocked, large

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases"
DESIGN = Path("designs/amux_core/design.yaml")
PINS = ["in1_p", "in1_n", "in2_p", "in2_n", "clk_p", "clk_n"]
PASSIVE = CASES / "common_mode" / "passive.spice"
STAND_IN = CASES / "common_mode" / "followers.spice"
TT_MODELS = [".lib cornerHBT.lib hbt_typ", ".lib cornerRES.lib res_typ", ".temp 27", ".param vdd=4.5"]


@pytest.fixture
def interface() -> dict:
    return amux_core.load(DESIGN)["interface"]


def hand_levels(interface: dict, drift: float, skew: float) -> tuple[float, float]:
    return interface["input_cm_v"] + drift - skew / 2, interface["clock_cm_v"] + drift + skew / 2


# DECK PARAMETERS
def signoff_deck(bench: str, folder: Path, parameters: dict[str, float]) -> Path:
    """The rendered testbench laid out as signoff lays out a run, with its own control block for the pin levels.

    Signoff writes a row's parameters both ahead of the deck body and after it.
    """
    title, body = amux_core.bench(amux_core.load(DESIGN), DESIGN, bench, folder / f"{bench}.sp").read_text().split("\n", 1)
    netlist = body.split("\n.control\n")[0]
    assert ".param cm_drift=0 cm_skew=0" in netlist
    rows = [f".param {name}={value}" for name, value in parameters.items()]
    control = [".control", "op", *(f"print v({pin})" for pin in PINS), ".endc"]
    deck = folder / "run.sp"
    deck.write_text("\n".join([title, ".param vdd=4.5", *rows, f".include {PASSIVE}",
                               netlist, *control, *rows, ".end"]) + "\n")
    return deck


def pin_levels(deck: Path) -> dict[str, float]:
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if "error" in line.lower()]
    assert result.returncode == 0 and not errors, errors or result.stdout[-2000:]
    printed = dict(re.findall(r"(?m)^v\((\w+)\) = (\S+)$", result.stdout))
    assert sorted(printed) == sorted(PINS), result.stdout[-2000:]
    return {pin: float(value) for pin, value in printed.items()}


@pytest.mark.parametrize("bench", ["ac", "dc", "large"])
@pytest.mark.parametrize("parameters", [{}, {"cm_skew": 0.05}, {"cm_drift": -0.05, "cm_skew": 0.05},
                                        {"cm_drift": 0.08, "cm_skew": -0.05}],
                         ids=["defaults", "skew_only", "fast_extreme", "slow_extreme"])
def test_deck_puts_the_pins_at_the_shifted_levels(tmp_path, interface, bench, parameters):
    input_cm, clock_cm = hand_levels(interface, parameters.get("cm_drift", 0.0), parameters.get("cm_skew", 0.0))

    volts = pin_levels(signoff_deck(bench, tmp_path, parameters))

    for pin in PINS[:4]:
        assert volts[pin] == pytest.approx(input_cm, abs=1e-6), pin
    assert (volts["clk_p"] + volts["clk_n"]) / 2 == pytest.approx(clock_cm, abs=1e-6)
    assert volts["clk_p"] - volts["clk_n"] == pytest.approx(interface["clock"]["swing_vpp"] / 2, abs=1e-6)


# COMMAND TESTBENCH ENVIRONMENT
@pytest.fixture
def spice_folder(tmp_path, monkeypatch) -> Path:
    init = tech.kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    assert init.is_file(), f"{init} is missing"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(init, tmp_path / ".spiceinit")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    (tmp_path / "header.spice").write_text("\n".join(TT_MODELS) + "\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(STAND_IN))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name in clocked.SHIFTS:
        monkeypatch.delenv(name, raising=False)
    return tmp_path


def test_command_bench_drives_the_pins_at_the_shifted_levels(spice_folder, interface, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CM_DRIFT", "0.08")
    monkeypatch.setenv("SIGNOFF_CM_SKEW", "-0.05")
    input_cm, clock_cm = hand_levels(interface, 0.08, -0.05)

    assert clocked.main(["--schematic", str(STAND_IN)]) == 0
    assert "vce_max_v = " in capsys.readouterr().out

    for case in ("sine", "static_in1_high", "static_in1_low"):
        traces = clocked.read_raw(spice_folder / f"clocked_{case}.raw")
        for pair in ("in1", "in2"):
            middle = (traces[f"{pair}_p"] + traces[f"{pair}_n"]) / 2
            assert np.max(np.abs(middle - input_cm)) < 1e-6, (case, pair)
        middle = (traces["clk_p"] + traces["clk_n"]) / 2
        assert np.max(np.abs(middle - clock_cm)) < 1e-6, case
        clock = traces["clk_p"] - traces["clk_n"]
        half = interface["clock"]["swing_vpp"] / 2
        assert (np.min(clock), np.max(clock)) == (pytest.approx(-half, abs=1e-6), pytest.approx(half, abs=1e-6))


def test_command_bench_without_shifts_uses_the_nominal_levels(spice_folder, interface):
    assert clocked.main(["--schematic", str(STAND_IN)]) == 0
    traces = clocked.read_raw(spice_folder / "clocked_static_in1_high.raw")

    assert np.mean(traces["in1_p"] + traces["in1_n"]) / 2 == pytest.approx(interface["input_cm_v"], abs=1e-6)
    assert np.mean(traces["clk_p"] + traces["clk_n"]) / 2 == pytest.approx(interface["clock_cm_v"], abs=1e-6)


@pytest.mark.parametrize("name", clocked.SHIFTS)
@pytest.mark.parametrize("text", ["0.04V", "40m", "", "nan", "inf", "0.04 0.05"])
def test_garbled_shift_exits_nonzero(spice_folder, monkeypatch, capsys, name, text):
    monkeypatch.setenv(name, text)

    assert clocked.main(["--schematic", str(STAND_IN)]) == 1
    captured = capsys.readouterr()
    assert f"{name}={text!r} is not a number of volts" in captured.err
    assert "=" not in captured.out
    assert not list(spice_folder.glob("clocked_*.raw"))


@pytest.mark.parametrize("name", clocked.SHIFTS)
def test_garbled_shift_fails_the_large_script(monkeypatch, name):
    monkeypatch.setenv(name, "0.04V")

    with pytest.raises(large.MeasureError, match=f"{name}='0.04V'"):
        large.levels()
