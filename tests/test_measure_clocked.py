import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gaunt import tech
from gaunt.blocks import amux_core
from gaunt.measure import clocked
from gaunt.measure.clocked import Device, MeasureError

CELL = "amux_core"
TT_MODELS = [".lib cornerHBT.lib hbt_typ", ".lib cornerRES.lib res_typ", ".temp 27", ".param vdd=4.5"]


@pytest.fixture
def netlists(cases) -> Path:
    return cases / "clocked"


@pytest.fixture
def spice_folder(tmp_path, monkeypatch) -> Path:
    """A folder with the kit's start-up file, found by ngspice from any deck."""
    init = tech.kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    assert init.is_file(), f"{init} is missing"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(init, tmp_path / ".spiceinit")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    header = tmp_path / "header.spice"
    header.write_text("\n".join(TT_MODELS) + "\n")
    return tmp_path


# DEVICE COUNT
def test_committed_schematic_gives_every_npn_line():
    text = Path("cells/amux_core.spice").read_text()
    lines = [line for line in text.splitlines() if re.search(r"\snpn13G2\s", line)]

    found = clocked.devices(Path("cells/amux_core.spice"), CELL)

    assert len(found) == len(lines) > 0
    assert len({device.name for device in found}) == len(found)


@pytest.mark.parametrize("name", ["continued", "hierarchy", "magic", "included"])
def test_count_matches_reference(netlists, name):
    reference = clocked.devices(netlists / "schematic.spice", CELL)

    found = clocked.devices(netlists / f"{name}.spice", CELL)

    assert len(found) == 4
    clocked.check_count(found, reference)


def test_continuation_lines_keep_their_nodes(netlists):
    found = clocked.devices(netlists / "continued.spice", CELL)

    assert found == [Device("xdut.xqa", "out_p", "xdut.ga"), Device("xdut.xqb", "out_n", "xdut.ga"),
                     Device("xdut.xqc", "xdut.ga", "xdut.ea"), Device("xdut.xqd", "xdut.ga", "xdut.eb")]


def test_hierarchy_maps_ports_to_outer_nets(netlists):
    found = clocked.devices(netlists / "hierarchy.spice", CELL)

    assert found == [Device("xdut.xswitch.xqleft", "out_p", "xdut.ga"),
                     Device("xdut.xswitch.xright.xq", "out_n", "xdut.xswitch.inner"),
                     Device("xdut.xgm.xqleft", "xdut.ga", "xdut.ea"),
                     Device("xdut.xgm.xright.xq", "xdut.ga", "xdut.xgm.inner")]


@pytest.mark.parametrize("name", ["short", "extra"])
def test_count_differing_from_reference_fails(netlists, name):
    reference = clocked.devices(netlists / "schematic.spice", CELL)
    found = clocked.devices(netlists / f"{name}.spice", CELL)

    with pytest.raises(MeasureError, match="npn13G2 emitters in . devices and the schematic 4 in 4"):
        clocked.check_count(found, reference)


def test_committed_schematic_one_device_short_fails(tmp_path):
    lines = Path("cells/amux_core.spice").read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if " npn13G2 " in line)
    short = tmp_path / "short.spice"
    short.write_text("\n".join(lines[:first] + lines[first + 1:]) + "\n")
    reference = clocked.devices(Path("cells/amux_core.spice"), CELL)

    emitters = sum(device.emitters for device in reference)
    first_emitters = clocked.emitter_count(lines[first].lower())
    with pytest.raises(MeasureError, match=f"has {emitters - first_emitters} npn13G2 emitters in {len(reference) - 1} "
                                           f"devices and the schematic {emitters} in {len(reference)}"):
        clocked.check_count(clocked.devices(short, CELL), reference)


@pytest.mark.parametrize("name, passes", [("merged", True), ("merged_short", False)])
def test_parallel_devices_merged_into_one_count_by_their_emitters(netlists, name, passes):
    reference = clocked.devices(netlists / "schematic.spice", CELL)
    found = clocked.devices(netlists / f"{name}.spice", CELL)

    assert len(found) < len(reference)
    if passes:
        clocked.check_count(found, reference)
    else:
        with pytest.raises(MeasureError, match="3 npn13G2 emitters in 2 devices and the schematic 4 in 4"):
            clocked.check_count(found, reference)


@pytest.mark.parametrize("text, message", [("nx=two", "nx=two is not a number"), ("nx=1.5", "nx=1.5 is not a whole count"),
                                           ("m=0", "m=0 is not a whole count")])
def test_garbled_emitter_count_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        clocked.emitter_count(f"xq1 c b e vee npn13g2 {text}")


def test_emitter_count_multiplies_nx_and_m():
    assert clocked.emitter_count("xq1 c b e vee npn13g2 nx = 4 m=2") == 8
    assert clocked.emitter_count("xq1 c b e vee npn13g2") == 1


def test_empty_schematic_fails(netlists):
    with pytest.raises(MeasureError, match="no npn13G2"):
        clocked.check_count(clocked.devices(netlists / "schematic.spice", CELL), [])


@pytest.mark.parametrize("name, message", [
    ("no_ends", "has no .ends"),
    ("no_cell", "no .subckt amux_core"),
    ("few_nodes", "needs collector, base and emitter"),
    ("port_count", "3 nodes for the 4 ports"),
    ("stray_continuation", "nothing to continue"),
    ("missing_include", "no such netlist"),
    ("absent", "no such netlist"),
])
def test_garbled_netlist_fails(netlists, name, message):
    with pytest.raises(MeasureError, match=message):
        clocked.devices(netlists / f"{name}.spice", CELL)


@pytest.mark.parametrize("name, passes", [("schematic", True), ("ports_swapped", False)])
def test_ports_in_another_order_fail(netlists, name, passes):
    order = amux_core.load(Path("designs/amux_core/design.yaml"))["ports"]

    if passes:
        assert len(clocked.devices(netlists / f"{name}.spice", CELL, order)) == 4
    else:
        with pytest.raises(MeasureError, match="clk_n clk_p out_p out_n vcc vee, not"):
            clocked.devices(netlists / f"{name}.spice", CELL, order)


# RAW FILES AND FIGURES
def test_raw_file_is_read_by_name(netlists):
    traces = clocked.read_raw(netlists / "small.raw")

    assert sorted(traces) == ["i(vee)", "time", "xdut.c1", "xdut.e1"]
    assert traces["xdut.c1"].tolist() == [-1.0, -0.9, -1.1, -1.0]


@pytest.mark.parametrize("name, message", [("truncated", "numbers for 4 points"), ("garbled_value", "not a number"),
                                           ("absent", "no raw file")])
def test_garbled_raw_file_fails(netlists, name, message):
    with pytest.raises(MeasureError, match=message):
        clocked.read_raw(netlists / f"{name}.raw")


def test_vce_and_current_from_raw_file(netlists):
    traces = clocked.read_raw(netlists / "small.raw")

    vce, device, time = clocked.largest_vce(traces, [Device("xdut.q1", "xdut.c1", "xdut.e1")])

    assert vce == pytest.approx(1.2)
    assert time == pytest.approx(1e-12)
    assert clocked.average_current(traces) == pytest.approx(0.02)


def test_missing_node_fails(netlists):
    traces = clocked.read_raw(netlists / "small.raw")

    with pytest.raises(MeasureError, match="no voltage of xdut.c2"):
        clocked.largest_vce(traces, [Device("xdut.q2", "xdut.c2", "xdut.e1")])


def two_devices() -> tuple[dict, list[Device]]:
    time = np.linspace(0, 4e-12, 5)
    traces = {"time": time, "a": np.array([0.0, 0.2, 0.9, 0.1, 0.0]), "b": np.array([0.0, 1.3, 0.4, 0.2, 0.0])}
    return traces, [Device("xdut.qa", "a", "0"), Device("xdut.qb", "b", "0")]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_vce_is_picked_in_either_order(order):
    traces, found = two_devices()

    vce, device, time = clocked.largest_vce(traces, found[::order])

    assert (vce, device.name, time) == (pytest.approx(1.3), "xdut.qb", pytest.approx(1e-12))


def test_window_leaves_out_the_first_period():
    traces, found = two_devices()

    vce, device, _ = clocked.largest_vce(clocked.window(traces, 1.5e-12, 4e-12), found)

    assert (vce, device.name) == (pytest.approx(0.9), "xdut.qa")


def test_run_short_of_the_window_fails():
    traces, _ = two_devices()

    with pytest.raises(MeasureError, match="does not reach"):
        clocked.window(traces, 1e-12, 4.1e-12)


def test_average_current_weighs_by_time():
    time = np.array([0.0, 1.0, 3.0])
    traces = {"time": time, "i(vee)": np.array([1.0, 1.0, 3.0])}

    assert clocked.average_current(traces) == pytest.approx((1.0 + 4.0) / 3.0)


# STIMULUS
def test_cases_follow_the_interface():
    interface = amux_core.load(Path("designs/amux_core/design.yaml"))["interface"]
    period = 1e-9 / interface["clock"]["frequency_ghz"]

    cases = clocked.cases(interface, clocked.common_modes(interface))
    edges = clocked.clock(interface, interface["clock_cm_v"])

    assert cases["sine"]["periods"] == 30
    assert cases["sine"]["periods"] * period == pytest.approx(2 * period + 1e-9)
    assert float(edges["high"]) - float(edges["low"]) == pytest.approx(interface["clock"]["swing_vpp"] / 2)
    assert float(edges["edge"]) == pytest.approx(interface["clock"]["edge_ps"] * 1e-12 / 0.8)
    assert float(edges["width"]) + float(edges["edge"]) == pytest.approx(period / 2)
    high, low = cases["static_in1_high"]["inputs"], cases["static_in1_low"]["inputs"]
    assert float(high["in1_p"]) - float(high["in1_n"]) == pytest.approx(interface["static_v"])
    assert float(high["in2_p"]) - float(high["in2_n"]) == pytest.approx(-interface["static_v"])
    assert (low["in1_p"], low["in2_p"]) == (high["in2_p"], high["in1_p"])
    assert float(high["in1_p"]) + float(high["in1_n"]) == pytest.approx(2 * interface["input_cm_v"])
    assert float(edges["high"]) + float(edges["low"]) == pytest.approx(2 * interface["clock_cm_v"])


@pytest.mark.parametrize("drift, skew", [(0.08, 0.05), (-0.05, -0.05), (0.0, 0.05)])
def test_cases_move_with_drift_and_skew(drift, skew):
    interface = amux_core.load(Path("designs/amux_core/design.yaml"))["interface"]
    levels = clocked.common_modes(interface, drift, skew)

    held = clocked.cases(interface, levels)["static_in1_low"]["inputs"]
    edges = clocked.clock(interface, levels["clock"])

    assert levels["input"] == pytest.approx(interface["input_cm_v"] + drift - skew / 2)
    assert levels["clock"] == pytest.approx(interface["clock_cm_v"] + drift + skew / 2)
    gap = interface["clock_cm_v"] - interface["input_cm_v"]
    assert levels["clock"] - levels["input"] == pytest.approx(gap + skew)
    for pair in ("in1", "in2"):
        assert (float(held[f"{pair}_p"]) + float(held[f"{pair}_n"])) / 2 == pytest.approx(levels["input"])
    assert (float(edges["high"]) + float(edges["low"])) / 2 == pytest.approx(levels["clock"])
    assert float(edges["high"]) - float(edges["low"]) == pytest.approx(interface["clock"]["swing_vpp"] / 2)


LEVELS = {"input": -2.34, "clock": -1.35}


def pins(first: np.ndarray, second: np.ndarray, levels: dict = LEVELS) -> dict:
    clock = 0.13 * np.sign(np.sin(np.arange(first.size)))
    return {"time": np.arange(first.size), "in1_p": levels["input"] + first / 2, "in1_n": levels["input"] - first / 2,
            "in2_p": levels["input"] + second / 2, "in2_n": levels["input"] - second / 2,
            "clk_p": levels["clock"] + clock, "clk_n": levels["clock"] - clock}


@pytest.mark.parametrize("scale, passes", [(0.995, True), (0.989, False), (1.011, False)])
def test_sine_swing_at_the_pins(scale, passes):
    wave = 0.5 * scale * np.sin(np.linspace(0, 2 * np.pi, 401))
    traces, case = pins(wave, -wave), {"swing": 1.0, "common_modes": LEVELS}

    if passes:
        assert clocked.input_swings(traces, case) == [pytest.approx(scale), pytest.approx(scale)]
    else:
        with pytest.raises(MeasureError, match="peak-to-peak at the pins"):
            clocked.input_swings(traces, case)


@pytest.mark.parametrize("level, passes", [(0.595, True), (0.593, False)])
def test_static_level_at_the_pins(level, passes):
    traces, case = pins(np.full(5, level), np.full(5, -0.6)), {"levels": (0.6, -0.6), "common_modes": LEVELS}

    if passes:
        clocked.input_swings(traces, case)
    else:
        with pytest.raises(MeasureError, match="input 1"):
            clocked.input_swings(traces, case)


@pytest.mark.parametrize("pair", ["in1", "in2", "clk"])
@pytest.mark.parametrize("offset, passes", [(0.0009, True), (0.0011, False), (-0.0009, True), (-0.0011, False)])
def test_common_mode_at_the_pins(pair, offset, passes):
    wave = 0.5 * np.sin(np.linspace(0, 2 * np.pi, 401))
    traces, case = pins(wave, -wave), {"swing": 1.0, "common_modes": LEVELS}
    for side in ("p", "n"):
        traces[f"{pair}_{side}"] = traces[f"{pair}_{side}"] + offset * (np.arange(wave.size) == 200)

    if passes:
        clocked.input_swings(traces, case)
    else:
        with pytest.raises(MeasureError, match={"in1": "input 1", "in2": "input 2", "clk": "clock"}[pair]
                           + ": common mode"):
            clocked.input_swings(traces, case)


def test_nominal_traces_fail_against_shifted_levels():
    wave = np.full(5, 0.6)
    shifted = {"input": LEVELS["input"] + 0.025, "clock": LEVELS["clock"] - 0.025}

    with pytest.raises(MeasureError, match="input 1: common mode -2.34 V at the pins, not -2.315 V"):
        clocked.input_swings(pins(wave, -wave), {"levels": (0.6, -0.6), "common_modes": shifted})


@pytest.mark.parametrize("environment, shifts", [
    ({}, (0.0, 0.0)),
    ({"SIGNOFF_CM_SKEW": "-0.05"}, (0.0, -0.05)),
    ({"SIGNOFF_CM_DRIFT": "0.08", "SIGNOFF_CM_SKEW": "5e-2"}, (0.08, 0.05)),
])
def test_shifts_from_the_environment(environment, shifts):
    assert clocked.shifts(environment) == pytest.approx(shifts)


@pytest.mark.parametrize("text", ["0.04V", "", "nan", "-inf", "zero"])
def test_garbled_shift_fails(text):
    with pytest.raises(MeasureError, match="SIGNOFF_CM_DRIFT=.* is not a number of volts"):
        clocked.shifts({"SIGNOFF_CM_DRIFT": text, "SIGNOFF_CM_SKEW": "0"})


# RUNS
def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)

    assert clocked.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_netlist_one_device_short_exits_nonzero(netlists, spice_folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlists / "short.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(spice_folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(spice_folder))

    assert clocked.main(["--schematic", str(netlists / "schematic.spice")]) == 1
    captured = capsys.readouterr()
    assert "3 npn13G2 emitters in 3 devices and the schematic 4 in 4" in captured.err
    assert "=" not in captured.out


def test_ngspice_error_exits_nonzero(spice_folder, monkeypatch, capsys):
    (spice_folder / "header.spice").write_text(".lib cornerHBT.lib hbt_nokit\n.param vdd=4.5\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(Path("cells/amux_core.spice").resolve()))
    monkeypatch.setenv("SIGNOFF_HEADER", str(spice_folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(spice_folder))

    assert clocked.main([]) == 1
    captured = capsys.readouterr()
    assert "ngspice failed" in captured.err
    assert "=" not in captured.out


def operating_point_vce(spice_folder: Path, found: list[Device], inputs: dict,
                        clock_volts: tuple) -> tuple[float, float]:
    """Largest VCE and VEE current from a plain operating point with the clock held, a second simulation."""
    schematic = Path("cells/amux_core.spice").resolve()
    differences = []
    for index, device in enumerate(found):
        collector, emitter = (f"v({node})" if node != "0" else "0" for node in (device.collector, device.emitter))
        differences += [f"let vce_{index} = {collector} - {emitter}", f"print vce_{index}"]
    deck = [f"* operating point, clock at {clock_volts}", f'.include "{spice_folder / "header.spice"}"',
            f'.include "{schematic}"', "Xdut in1_p in1_n in2_p in2_n clk_p clk_n out_p out_n vcc vee amux_core",
            "Vcc vcc 0 0", "Vee vee 0 {-vdd}", *(f"V{pin} {pin} 0 {volts}" for pin, volts in inputs.items()),
            f"Vclk_p clk_p 0 {clock_volts[0]}", f"Vclk_n clk_n 0 {clock_volts[1]}",
            ".control", "op", "let iee = 1000 * i(vee)", "print iee", *differences, ".endc", ".end"]
    path = spice_folder / f"op_{clock_volts[0]}.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=spice_folder, capture_output=True, text=True)
    values = [float(value) for value in re.findall(r"(?m)^(?:iee|vce_\d+) = (\S+)$", result.stdout)]
    assert result.returncode == 0 and len(values) == len(found) + 1, result.stdout[-2000:]
    return max(values[1:]), values[0]


def test_static_case_agrees_with_operating_points(spice_folder):
    design = amux_core.load(Path("designs/amux_core/design.yaml"))
    interface = design["interface"]
    schematic = Path("cells/amux_core.spice")
    found = clocked.devices(schematic, CELL)
    case = clocked.cases(interface, clocked.common_modes(interface))["static_in1_high"]
    edges = clocked.clock(interface, interface["clock_cm_v"])

    vce, _, _, current, _ = clocked.run_case("static_in1_high", case, design, found, spice_folder,
                                             spice_folder / "header.spice", schematic)
    points = [operating_point_vce(spice_folder, found, case["inputs"], volts)
              for volts in ((edges["high"], edges["low"]), (edges["low"], edges["high"]))]

    assert vce == pytest.approx(max(point[0] for point in points), abs=0.01)
    assert current * 1000 == pytest.approx(np.mean([point[1] for point in points]), rel=0.02)
