"""The model bench's interim read centring on error maps with known centres."""
import numpy as np
import pytest

from bench import model as B


def _map(v0, v1, d0, d1):
    e = np.ones((64, 64), dtype=int)
    e[v0:v1 + 1, d0:d1 + 1] = 0
    return e


def test_centre_of_a_rectangle_and_its_margins():
    v, d, mv, md = B.centre_of_map(_map(10, 30, 40, 50))
    assert (v, d) == (20, 45)
    assert (mv, md) == (11, 6)


def test_the_larger_of_two_regions_wins_in_either_order():
    a = _map(5, 9, 5, 9)
    a[30:51, 30:51] = 0
    assert B.centre_of_map(a)[:2] == (40, 40)
    b = _map(30, 50, 30, 50)
    b[5:10, 5:10] = 0
    assert B.centre_of_map(b)[:2] == (40, 40)


def test_a_map_edge_counts_as_open_to_its_end():
    e = _map(0, 63, 0, 63)
    v, d, mv, md = B.centre_of_map(e)
    assert mv == 32 and md == 32


def test_no_clean_cell_fails():
    with pytest.raises(ValueError):
        B.centre_of_map(np.ones((64, 64), dtype=int))
    with pytest.raises(ValueError):
        B.centre_of_map(np.ones(64))
