import subprocess
import sys

import pytest

from gaunt import build

EQUAL_PAIR = "designs/primitives/degpair_eq.yaml"
OUTPUTS = {"layout": "cell.gds", "schematic": "cell.spice", "bench": "cell_gm.sp"}
BAD_PARAMETERS = {
    "negative_re_length.yaml": "re_p: resistor l = -0.55 must be a positive length",
    "negative_re_series.yaml": "re_n: resistor series = -1 must be a whole number of units",
    "unknown_key.yaml": "unknown key emitter_length",
    "garbled.yaml": "not valid YAML",
    "incomplete_nets.yaml": "nets must name exactly",
    "missing_re.yaml": "missing key re_n",
    "odd_units.yaml": "units = 3",
    "shared_net.yaml": "one net for two terminals",
    "inner_net.yaml": "net name mid is an inner node",
}




# BAD INPUT
@pytest.mark.parametrize("view", OUTPUTS)
@pytest.mark.parametrize("name, problem", BAD_PARAMETERS.items())
def test_bad_parameter_file_is_refused(name, problem, view, cases, refused):
    assert problem in refused(view, cases / "params" / name)


@pytest.mark.parametrize("view", OUTPUTS)
def test_wrong_kit_is_refused(view, monkeypatch, refused):
    monkeypatch.setenv("PDK", "nokit")

    assert "PDK=nokit" in refused(view, EQUAL_PAIR)


@pytest.mark.parametrize("view", OUTPUTS)
def test_missing_pdk_root_is_refused(view, monkeypatch, refused):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    assert "PDK_ROOT is not set" in refused(view, EQUAL_PAIR)


# REPEATABILITY
def test_rebuild_is_byte_identical(tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    for out in (first, second):
        assert build.main(["layout", EQUAL_PAIR, str(out)]) == 0

    assert first.read_bytes() == second.read_bytes()


def test_rebuild_in_new_process_is_byte_identical(tmp_path):
    here, fresh = tmp_path / "here.gds", tmp_path / "fresh.gds"
    assert build.main(["layout", EQUAL_PAIR, str(here)]) == 0

    # A new interpreter has empty caches and its own string hash seed.
    result = subprocess.run([sys.executable, "-m", "gaunt.build", "layout", EQUAL_PAIR, str(fresh)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    assert here.read_bytes() == fresh.read_bytes()
