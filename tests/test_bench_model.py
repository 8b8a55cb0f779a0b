"""The model bench's margins of the trained point in the model's error map, on maps with known answers."""
import numpy as np

from bench import model as B


def _line(lo, hi, n=64):
    e = np.ones(n, dtype=int)
    e[lo:hi + 1] = 0
    return e


def test_margin_to_the_nearer_erring_code():
    # clean from 10 to 30: from code 14 the nearer erring code is 9 (5 codes), from 27 it is 31 (4)
    assert B._run_margin(_line(10, 30), 14) == 5
    assert B._run_margin(_line(10, 30), 27) == 4


def test_margin_is_symmetric_in_both_orders():
    a = _line(10, 30)
    assert B._run_margin(a, 20) == B._run_margin(a[::-1], 63 - 20) == 11


def test_an_open_end_counts_to_the_map_end_plus_one():
    assert B._run_margin(_line(0, 63), 0) == 1
    assert B._run_margin(_line(0, 63), 32) == 32
