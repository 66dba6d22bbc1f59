import pytest

from gaunt import results

LIMITS = "signoff/amux_core.limits.toml"
CORNERS = ["tt", "slow", "fast"]
GAIN = {"name": "gain", "min": -7.0, "max": -5.0}
VCE = {"name": "vce", "max": 1.5}
OFFSET = {"name": "offset", "max": 10, "statistic": "3sigma"}
BANDWIDTH = {"name": "bandwidth", "min": 40, "unit": "GHz"}


def grids(text: str) -> dict[str, dict[str, dict[str, str]]]:
    """Each list-table of the text by title, as cells by first column and header."""
    found = {}
    lines = text.splitlines()
    for start, line in enumerate(lines):
        if not line.startswith(".. list-table:: "):
            continue
        table_rows = []
        for item in lines[start + 3:]:
            if item.startswith("   * - "):
                table_rows.append([item[7:]])
            elif item.startswith("     -"):
                table_rows[-1].append(item[7:])
            else:
                break
        header, *body = table_rows
        found[line[16:]] = {cells[0]: dict(zip(header, cells)) for cells in body}
    return found


# WORST VALUE

@pytest.mark.parametrize("values", [[1.37, 1.42], [1.42, 1.37]])
def test_worst_of_a_max_row_in_both_orders(values):
    assert results.worst(VCE, values) == (1.42, pytest.approx(0.08))


@pytest.mark.parametrize("values", [[-6.9, -5.2], [-5.2, -6.9]])
def test_worst_of_a_window_in_both_orders(values):
    assert results.worst(GAIN, values) == (-6.9, pytest.approx(0.1))


def test_value_past_the_limit_has_negative_margin():
    assert results.worst(VCE, [1.51])[1] == pytest.approx(-0.01)


@pytest.mark.parametrize("values", [[-9.5, 9.1], [9.1, -9.5]])
def test_signed_statistic_is_judged_by_magnitude(values):
    assert results.worst(OFFSET, values) == (-9.5, pytest.approx(0.5))


# READING VALUES

@pytest.mark.parametrize("name, problem", [
    ("garbled.csv", "not a number"),
    ("missing.csv", "no such file"),
    ("unknown_netlist.csv", r"3: netlist 'extracted' is neither layout nor schematic"),
    ("no_netlist.csv", "expected the columns row, where, value and netlist"),
    ("empty.csv", "empty file"),
    ("header_only.csv", "no values"),
])
def test_broken_values_fail(cases, name, problem):
    with pytest.raises(results.ResultError, match=problem):
        results.read_values(cases / "results" / name)


def test_broken_values_stop_the_table(cases, tmp_path, capsys):
    out = tmp_path / "table.rst"
    code = results.main([LIMITS, str(out), "--values", str(cases / "results" / "unknown_netlist.csv"), "--run", "a run"])

    assert code == 1
    assert "neither layout nor schematic" in capsys.readouterr().err
    assert not out.exists()


def test_common_mode_values_land_at_their_corner(cases):
    values = results.read_values(cases / "results" / "values.csv")

    assert values["schematic"][("gain", "fast")] == [-5.73]
    assert values["layout"] == {}


def test_netlists_are_kept_apart(cases):
    values = results.read_values(cases / "results" / "both.csv")

    assert values["schematic"][("gain", "tt")] == [-6.05]
    assert values["layout"][("gain", "tt")] == [-6.31]


# The case file holds each netlist's two values at tt and at slow in opposite orders.
@pytest.mark.parametrize("netlist, corner, least", [
    ("schematic", "tt", 146.0), ("schematic", "slow", 104.0), ("layout", "tt", 118.0), ("layout", "slow", 85.2)])
def test_worst_of_each_netlist_in_both_orders(cases, netlist, corner, least):
    found = results.read_values(cases / "results" / "both.csv")[netlist][("bandwidth", corner)]

    assert len(found) == 2
    assert results.worst(BANDWIDTH, found)[0] == least


# TABLE

def test_table_from_schematic_values(cases):
    text = results.table(LIMITS, [(cases / "results" / "values.csv", "a run")], CORNERS)
    spec = grids(text)["Rows of the specification"]

    assert "AMUX core results" in text
    assert "on the schematic" not in text.splitlines()[2]
    assert "No run gives figures of the extracted netlist" in " ".join(text.split())
    assert spec["gain"]["tt schematic"] == "-6.04 (+0.96)"
    assert spec["gain"]["tt extracted"] == "not measured"
    assert spec["gain"]["fast schematic"] == "-5.73 (+0.73)"
    assert spec["vce"]["tt schematic"] == "1.42 (+0.08)"
    assert spec["offset (stretch)"]["tt schematic"] == "-9.5 (+0.5)"
    assert spec["bandwidth"]["slow schematic"] == "not measured"


def test_table_from_both_netlists(cases):
    text = results.table(LIMITS, [(cases / "results" / "both.csv", "a run")], CORNERS)
    spec = grids(text)["Rows of the specification"]

    assert " ".join(text.split()).count("from ``a run``") == 2
    assert list(spec["gain"])[3:] == ["tt extracted", "tt schematic", "slow extracted", "slow schematic",
                                      "fast extracted", "fast schematic"]
    assert spec["gain"]["tt extracted"] == "-6.31 (+0.69)"
    assert spec["gain"]["tt schematic"] == "-6.05 (+0.95)"
    assert spec["bandwidth"]["tt extracted"] == "118 (+78)"
    assert spec["bandwidth"]["tt schematic"] == "146 (+106)"
    assert spec["bandwidth"]["slow extracted"] == "85.2 (+45.2)"
    assert spec["bandwidth"]["slow schematic"] == "104 (+64)"
    assert spec["offset (stretch)"]["tt extracted"] == "9.1 (+0.9)"
    assert spec["offset (stretch)"]["tt schematic"] == "not measured"


def test_table_from_layout_values(cases):
    text = results.table(LIMITS, [(cases / "results" / "layout_only.csv", "a run")], CORNERS)
    spec = grids(text)["Rows of the specification"]

    assert "No run gives figures of the schematic netlist" in " ".join(text.split())
    assert spec["gain"]["tt extracted"] == "-6.31 (+0.69)"
    assert spec["gain"]["tt schematic"] == "not measured"


def test_own_rows_leave_other_corners_blank(cases):
    text = results.table(LIMITS, [(cases / "results" / "values.csv", "a run")], CORNERS, "signoff/amux_core.toml")
    own = grids(text)["The project's own rows"]

    assert own["gain_cm_fast"]["fast schematic"] == "not measured"
    assert own["gain_cm_fast"]["fast extracted"] == "not measured"
    assert own["gain_cm_fast"]["tt extracted"] == ""


# BANDWIDTH RATIO

def test_bandwidth_ratio_against_hand_values(cases):
    values = results.read_values(cases / "results" / "both.csv")

    assert results.ratio(BANDWIDTH, values, "tt") == (118.0, 146.0, pytest.approx(118.0 / 146.0))
    assert results.ratio(BANDWIDTH, values, "slow")[2] == pytest.approx(0.8192, abs=1e-4)
    assert results.ratio(BANDWIDTH, values, "fast") == (None, None, None)


def test_bandwidth_ratio_in_the_table(cases):
    text = results.table(LIMITS, [(cases / "results" / "both.csv", "a run")], CORNERS)
    bandwidth = grids(text)["The bandwidth row, extracted against the schematic"]

    assert bandwidth["tt"] == {"corner": "tt", "extracted (GHz)": "118", "schematic (GHz)": "146",
                               "extracted / schematic": "0.808"}
    assert bandwidth["slow"]["extracted / schematic"] == "0.819"
    assert bandwidth["fast"]["extracted / schematic"] == "not measured"


@pytest.mark.parametrize("name", ["values.csv", "layout_only.csv"])
def test_bandwidth_ratio_waits_for_both_sides(cases, name):
    text = results.table(LIMITS, [(cases / "results" / name, "a run")], CORNERS)
    bandwidth = grids(text)["The bandwidth row, extracted against the schematic"]

    assert {line["extracted / schematic"] for line in bandwidth.values()} == {"not measured"}


def test_zero_schematic_bandwidth_has_no_ratio():
    values = {"layout": {("bandwidth", "tt"): [118.0]}, "schematic": {("bandwidth", "tt"): [0.0]}}

    with pytest.raises(results.ResultError, match="zero"):
        results.ratio(BANDWIDTH, values, "tt")


def test_limits_without_the_bandwidth_row_fail(cases, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = -7.0\nmax = -5.0\n')

    with pytest.raises(results.ResultError, match="no row bandwidth"):
        results.table(limits, [(cases / "results" / "both.csv", "a run")], CORNERS)


# SEVERAL RUNS

def test_each_netlist_names_its_own_run(cases):
    text = results.table(LIMITS, [(cases / "results" / "layout_only.csv", "the extracted run"),
                                  (cases / "results" / "values.csv", "the schematic run")], CORNERS)
    spec = grids(text)["Rows of the specification"]
    words = " ".join(text.split())

    assert "extracted netlist from ``the extracted run``" in words
    assert "the schematic from ``the schematic run``" in words
    assert spec["gain"]["tt extracted"] == "-6.31 (+0.69)"
    assert spec["gain"]["tt schematic"] == "-6.04 (+0.96)"


@pytest.mark.parametrize("second", ["values.csv", "both.csv"])
def test_two_runs_of_one_netlist_fail(cases, second):
    with pytest.raises(results.ResultError, match="figures come from two runs"):
        results.table(LIMITS, [(cases / "results" / "values.csv", "one"), (cases / "results" / second, "two")], CORNERS)


def test_a_run_for_each_values_file(cases, tmp_path, capsys):
    out = tmp_path / "table.rst"
    code = results.main([LIMITS, str(out), "--values", str(cases / "results" / "values.csv"),
                         "--values", str(cases / "results" / "layout_only.csv"), "--run", "one"])

    assert code == 1
    assert "2 --values for 1 --run" in capsys.readouterr().err
    assert not out.exists()
