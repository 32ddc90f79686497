# ----------------------------------------------------------------------
# test_amplitude.py     Compression point of the amplitude sweep
# ----------------------------------------------------------------------

import pytest

from benches.amplitude import one_db_point


def test_one_db_point_lies_between_its_neighbours():
    change = {20: 0.0, 200: -0.2, 400: -0.6, 600: -1.4, 800: -2.5}
    assert one_db_point(change) == pytest.approx(500)


def test_one_db_point_ignores_the_order_given():
    change = {800: -2.5, 20: 0.0, 600: -1.4, 400: -0.6}
    assert one_db_point(change) == pytest.approx(500)


def test_no_one_db_point_when_the_gain_holds_or_rises():
    assert one_db_point({20: 0.0, 400: -0.5, 800: -0.9}) is None
    assert one_db_point({20: 0.0, 400: 0.8, 800: 1.5}) is None
