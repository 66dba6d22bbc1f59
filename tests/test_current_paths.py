import pytest

from gaunt import devices, tech
from gaunt.primitives import current_paths as paths
from gaunt.primitives.current_paths import Piece


# PATH CHECK
def test_path_names_its_first_piece_that_fails_in_either_order():
    strap = Piece("the strap", "Metal2", 1000, 2.5)
    cuts = Piece("the via", "Via2", 5, 2.5)

    with pytest.raises(ValueError, match="the strap on Metal2"):
        paths.check_path([strap, cuts])
    with pytest.raises(ValueError, match="the via has 5 Via2 cuts"):
        paths.check_path([cuts, strap])


def test_path_passes_pieces_at_their_limits():
    paths.check_path([Piece("the strap", "Metal2", 1000, 2.0), Piece("the via", "Via2", 5, 2.0)])


@pytest.mark.parametrize("layer", ["GatPoly", "Via9", ""])
def test_piece_on_an_unknown_layer_fails(layer):
    with pytest.raises(ValueError, match="no current limit"):
        paths.check_path([Piece("the piece", layer, 1000, 1.0)])


# BUSES AND ARRAYS
@pytest.mark.parametrize("amps, width", [(2.0, 3000), (9.8, 4900), (10.01, 5100)])
def test_bus_takes_the_wider_of_its_least_and_its_current(amps, width):
    assert paths.bus_width("Metal3", amps, 3000) == width
    paths.check_path([Piece("the bus", "Metal3", width, amps)])


@pytest.mark.parametrize("room, rows", [(600, 1), (1100, 2), (4900, paths.VIA_ROWS)])
def test_array_takes_the_fewer_of_the_rows_that_fit_and_the_cap(room, rows):
    assert paths.array(7400, "Via2", room) == (18, rows)


# DEVICE
@pytest.mark.parametrize("nx", [1, 4, 10])
def test_pcell_draws_eight_emitter_vias_an_emitter(nx):
    assert paths.emitter_cuts(nx) == 8 * nx


def test_device_refuses_an_emitter_just_over_icmax():
    assert [piece.size for piece in paths.device_pieces(4, 14.0, "a device")] == [32]

    with pytest.raises(ValueError, match="14.01 mA: a device \\(npn13G2 Nx = 4\\) has 4 emitters"):
        paths.device_pieces(4, 14.01, "a device")


# COLLECTOR LANDING
@pytest.mark.parametrize("amps, rows", [(7.2, 1), (9.8, 2), (14.4, 2)])
def test_landing_takes_as_many_rows_as_the_current_needs(amps, rows):
    landing = paths.collector_landing(4, amps, "a device")

    assert (landing.columns, landing.rows) == (18, rows)
    assert landing.pieces[0].size >= amps / 0.4


def test_landing_rows_stop_at_the_cap():
    landing = paths.collector_landing(1, 5.0, "a device")

    assert (landing.columns, landing.rows) == (4, paths.VIA_ROWS)
    with pytest.raises(ValueError, match="a device's collector landing has 12 Via1 cuts"):
        paths.check_path(landing.pieces)


def _first_row(nx: int, amps: float) -> tuple:
    landing = paths.collector_landing(nx, amps, "a device")
    rules = tech.via_rules("Via1")
    bottom = landing.y - (landing.rows * rules["size"] + (landing.rows - 1) * rules["space"]) // 2
    pins = devices.measure("npn13G2", {"Nx": nx})["pins"]
    return landing, bottom, pins["C"][1], pins["E"][1]


def test_landing_first_row_sits_on_a_wide_bar():
    landing, bottom, bar, emitter = _first_row(4, 9.8)

    assert bar[1] <= bottom and bottom + tech.rule("V1.a") <= bar[3]
    assert abs(bottom + tech.rule("V1.a") // 2 - (bar[1] + bar[3]) // 2) <= 2 * tech.RESOLUTION
    assert landing.metal2_bottom - emitter[3] > tech.rule("Mn.e")
    assert landing.pieces[1].current_ma == pytest.approx(4.9)


def test_landing_first_row_is_lifted_off_a_narrow_bar_centre():
    landing, bottom, bar, emitter = _first_row(1, 2.45)

    assert bottom + tech.rule("V1.a") // 2 > (bar[1] + bar[3]) // 2
    assert landing.metal2_bottom - emitter[3] == tech.rule("Mn.e")
    assert bar[1] <= bottom and bottom + tech.rule("V1.a") <= bar[3]


def test_landing_past_ten_microns_keeps_mn_f_and_puts_the_whole_current_on_the_pad():
    landing, bottom, bar, emitter = _first_row(10, 9.8)

    assert landing.metal2_bottom - emitter[3] >= tech.rule("Mn.f")
    assert bottom + tech.rule("V1.a") > bar[3]
    pad = [piece for piece in landing.pieces if piece.layer == "Metal1"]
    assert [piece.current_ma for piece in pad] == [9.8]
