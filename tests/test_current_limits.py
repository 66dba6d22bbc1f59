import pytest

from gaunt.tech import current


@pytest.mark.parametrize("metal, width, most", [("Metal1", 1200, 1.2), ("Metal2", 2000, 4.0), ("TopMetal1", 2000, 30.0)])
def test_wire_limit_and_one_percent_narrower(metal, width, most):
    current.check_wire("strap", metal, width, most)

    with pytest.raises(ValueError, match=f"carries at most {most * 0.99:g} mA"):
        current.check_wire("strap", metal, round(width * 0.99), most)


@pytest.mark.parametrize("metal, width, most", [("Metal1", 300, 0.36), ("Metal3", 250, 0.6)])
def test_narrow_wire_carries_a_fixed_current(metal, width, most):
    current.check_wire("strap", metal, width, most)

    with pytest.raises(ValueError, match=f"carries at most {most:g} mA"):
        current.check_wire("strap", metal, width, most + 0.01)


@pytest.mark.parametrize("cut, amps, count", [("Via1", 9.8, 25), ("Via2", 3.9, 10), ("Cont", 1.19, 4),
                                              ("TopVia1", 9.8, 7)])
def test_cut_count_and_one_cut_too_few(cut, amps, count):
    assert current.cuts_for(cut, amps) == count
    current.check_cuts("head", cut, count, amps)

    with pytest.raises(ValueError, match=f"{count - 1} {cut} cuts"):
        current.check_cuts("head", cut, count - 1, amps)


def test_emitter_current_just_over_icmax():
    current.check_emitters("Qsw", 4, 14.0)

    with pytest.raises(ValueError, match="4 emitters of at most 3.5 mA"):
        current.check_emitters("Qsw", 4, 14.01)


@pytest.mark.parametrize("name", ["Metal9", "GatPoly"])
def test_unknown_layer_fails(name):
    with pytest.raises(ValueError, match=f"no current limit for {name}"):
        current.wire_ma(name, 1000)


def test_one_emitter_just_over_icmax():
    with pytest.raises(ValueError, match="has one emitter of at most 3.5 mA"):
        current.check_emitters("Qg", 1, 3.51)
