import pytest

from gaunt import run, sim


def test_unknown_corner_value_fails():
    with pytest.raises(sim.SimulationError, match="hbt = 'worst'"):
        sim.model_lines({"name": "odd", "hbt": "worst", "res": "wcs", "temp": 27, "vdd": 4.5})


@pytest.mark.parametrize("corner, sections", [({"hbt": "wcs", "res": "wcs"}, ("hbt_wcs", "res_wcs")),
                                              ({"hbt": "bcs", "res": "bcs"}, ("hbt_bcs", "res_bcs")),
                                              ({}, ("hbt_typ", "res_typ"))])
def test_corner_sections(corner, sections):
    lines = sim.model_lines({"name": "x", "temp": 27, "vdd": 4.5, **corner})

    assert lines[:2] == [f".lib cornerHBT.lib {sections[0]}", f".lib cornerRES.lib {sections[1]}"]
    assert lines[-1] == sim.SHUNT


def test_runner_header_has_one_shunt():
    config = run.configuration("signoff/amux_core.toml")
    text = run.header(config, config["corners"]["slow"])

    assert text.count("rshunt") == 1


@pytest.mark.parametrize("text", ["gain_db = nan", "iee_ma = -inf", "bw_ghz = NaN"])
def test_figure_that_is_not_a_number_fails(text):
    with pytest.raises(run.RunError, match="not a number"):
        run.figures(f"iee_ma = 21.1\n{text}\n")


def test_ngspice_nan_fails(tmp_path):
    deck = "* nan\nV1 a 0 0\nR1 a 0 1k\n.control\nop\nlet ratio = 0 / v(a)\nprint ratio\n.endc\n.end\n"

    with pytest.raises(sim.SimulationError):
        sim.run(deck, tmp_path)


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 1e-12", "Error: no such vector vout",
                                  "simulation(s) aborted", "Fatal error in the model", "vout = nan",
                                  "Unable to find definition of model npn13g2", "Error on line 4 : unknown device",
                                  "Warning from checkvalid: vector nowhere is not available or has zero length."])
def test_lines_that_void_a_run(line):
    assert sim.fault(f"Circuit: deck\n{line}\nvin = 1.0\n") == line


@pytest.mark.parametrize("line", ["settle_error_pct = 2.5", "error = 3.1", "Note: No compatibility mode selected!"])
def test_lines_that_do_not_void_a_run(line):
    assert sim.fault(f"Circuit: deck\n{line}\n") is None


def test_runner_writes_the_log_of_a_failed_run(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")

    with pytest.raises(sim.SimulationError, match="broken.sp"):
        sim.simulate(deck, tmp_path / "broken.log")
    assert (tmp_path / "broken.log").read_text()
