import pytest
import yaml

from gaunt.blocks import amux_core
from gaunt.params import ParameterError

DESIGN = "designs/amux_core/design.yaml"

BAD = {
    "no RE": (("gm", "re", "gm1_p", "parallel"), 0, "gm.re.gm1_p.parallel = 0"),
    "half a unit": (("gm", "re", "gm1_p", "parallel"), 2.5, "gm.re.gm1_p.parallel = 2.5"),
    "one Gm device": (("gm", "devices"), 1, "gm.devices = 1"),
    "seven tail devices": (("tail", "devices"), 7, "tail.devices = 7"),
    "switch Nx 12": (("switch_nx",), 12, "switch_nx = 12"),
    "narrow unit": (("units", "signal", "w"), 0.1, "rppd width 0.1 um"),
    "floating base": (("switches", "gm2_n", "out_base"), "clk_q", "one device on each of clk_p and clk_n"),
    "unknown node": (("switches", "gm1_p", "out"), "x_q", "switches.gm1_p.out = 'x_q'"),
    "series load": (("load", "out_p"), {"parallel": 5, "series": 2}, "load.out_p must give exactly parallel"),
    "budget off the core": (("checks", "budget", "lines", "x", "total"), ["x_p", "x_q"],
                            "checks.budget: x_q is no net of the core"),
    "budget in no cell": (("checks", "budget", "lines", "x", "total"), ["x_p", "quad9/x_n"],
                          "checks.budget: quad9/x_n is no net of the core"),
    "budget rail off the core": (("checks", "budget", "rails"), ["vcc", "gnd"], "checks.budget: gnd is no net"),
    "budget without a limit": (("checks", "budget", "lines", "x"), {"total": ["x_p"]},
                               "budget line x must give max_ff"),
}


def edited(tmp_path, keys, value):
    data = yaml.safe_load(open(DESIGN).read())
    place = data
    for key in keys[:-1]:
        place = place[key]
    place[keys[-1]] = value
    path = tmp_path / "design.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def test_committed_design_is_accepted():
    assert amux_core.load(DESIGN)["cell"] == "amux_core"


@pytest.mark.parametrize("keys, value, problem", BAD.values(), ids=BAD.keys())
def test_bad_design_value_is_refused(tmp_path, capsys, keys, value, problem):
    path = edited(tmp_path, keys, value)
    with pytest.raises(ParameterError, match=None) as error:
        amux_core.load(path)
    assert problem in str(error.value)

    out = tmp_path / "amux_core.spice"
    assert amux_core.main(["schematic", str(path), str(out)]) != 0
    assert problem in capsys.readouterr().err
    assert not out.exists()
