import pytest

from gaunt import results

LIMITS = "signoff/amux_core.limits.toml"
GAIN = {"name": "gain", "min": -7.0, "max": -5.0}
VCE = {"name": "vce", "max": 1.5}
OFFSET = {"name": "offset", "max": 10, "statistic": "3sigma"}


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


def test_table_from_values(cases):
    text = results.table(LIMITS, cases / "results" / "values.csv", ["tt", "slow", "fast"], "a run")

    assert "-6.04 (+0.96)" in text
    assert "1.42 (+0.08)" in text
    assert "-9.5 (+0.5)" in text
    assert "not measured" in text


@pytest.mark.parametrize("name, problem", [("garbled.csv", "not a number"), ("missing.csv", "no such file")])
def test_broken_values_fail(cases, name, problem):
    with pytest.raises(results.ResultError, match=problem):
        results.read_values(cases / "results" / name)


def test_common_mode_values_land_at_their_corner(cases):
    values = results.read_values(cases / "results" / "values.csv")

    assert values[("gain", "fast")] == [-5.73]
