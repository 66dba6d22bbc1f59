import pytest

from gaunt.primitives.common import balance_pieces

SPAN = (0, 20000)
SPACE = 200


def test_piece_touches_the_own_wire_and_keeps_space_from_the_next_one():
    # Own wires at 2000 and 8000, the other net's at 5000: the gap nearest the centre lies east of 5000.
    pieces = balance_pieces(SPAN, [(1800, 2200), (7800, 8200)], [(4800, 5200)], 1000, SPACE, 6000)

    assert pieces == [(6800, 7800)]


@pytest.mark.parametrize("centre, first", [(3000, (2200, 3200)), (17000, (16800, 17800))])
def test_nearest_gap_to_the_centre_comes_first_in_either_order(centre, first):
    anchors = [(1800, 2200), (17800, 18200)]

    assert balance_pieces(SPAN, anchors, [(9800, 10200)], 1000, SPACE, centre)[0] == first


def test_gap_between_two_own_wires_touches_only_one():
    # A piece that bridged both would carry current between them.
    pieces = balance_pieces(SPAN, [(1800, 2200), (5800, 6200)], [], 5000, SPACE, 4000)

    assert pieces[0] == (2200, 5600)
    assert all(not (x0 < 5800 and x1 > 5800) for x0, x1 in pieces)


def test_length_is_spread_over_gaps_until_it_is_made_up():
    pieces = balance_pieces(SPAN, [(1800, 2200), (5800, 6200)], [(3800, 4200)], 3000, SPACE, 4000)

    assert sum(x1 - x0 for x0, x1 in pieces) == 3000
    assert all(x1 <= 3600 or x0 >= 4400 for x0, x1 in pieces)


def test_gap_next_to_other_nets_only_is_not_used():
    with pytest.raises(ValueError, match="the bus has no room for 1 um of balance piece"):
        balance_pieces(SPAN, [], [(4800, 5200)], 1000, SPACE, 5000)


def test_length_just_past_the_room_is_refused():
    anchors = [(9800, 10200)]
    room = (20000 - 10200) + (9800 - 0)

    assert sum(x1 - x0 for x0, x1 in balance_pieces(SPAN, anchors, [], room, SPACE, 10000)) == room
    with pytest.raises(ValueError, match="no room for 0.001 um"):
        balance_pieces(SPAN, anchors, [], room + 1, SPACE, 10000)
