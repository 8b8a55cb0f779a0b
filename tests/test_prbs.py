"""PRBS7 generator and checker: known sequence, counting, alignment, bad records."""
import pytest

from model import prbs

# x^7 + x^6 + 1 from the all-ones seed: a[n] = a[n-6] xor a[n-7]; first 28 bits typed in.
KNOWN_28 = "1111111000000100000110000101"


def test_known_first_bits_from_all_ones():
    assert "".join(map(str, prbs.prbs7(28))) == KNOWN_28


def test_period_and_balance():
    s = prbs.prbs7(254)
    assert s[:127] == s[127:]
    assert sum(s[:127]) == 64            # a maximal-length sequence: 2^6 ones, 2^6 - 1 zeros


def test_other_seed_is_a_shift_of_the_same_sequence():
    a = prbs.prbs7(127)
    b = prbs.prbs7(127, seed=0x25)
    assert b != a
    assert "".join(map(str, b)) in "".join(map(str, a + a))


def test_one_flipped_bit_counted_once():
    s = prbs.prbs7(127)
    for k in (0, 63, 126):
        r = list(s)
        r[k] ^= 1
        assert prbs.count_errors(s, r) == 1


def test_clean_record_has_no_error():
    s = prbs.prbs7(127)
    assert prbs.count_errors(s, list(s)) == 0


def test_shifted_record_fails():
    s = prbs.prbs7(127)
    assert prbs.count_errors(s, s[1:] + s[:1]) > 30
    assert prbs.count_errors(s, s[-1:] + s[:-1]) > 30


def test_truncated_record_fails():
    s = prbs.prbs7(127)
    with pytest.raises(ValueError, match="length"):
        prbs.count_errors(s, s[:-1])


def test_non_bit_value_fails():
    s = prbs.prbs7(8)
    with pytest.raises(ValueError, match="not a bit"):
        prbs.count_errors(s, s[:-1] + [2])


def test_align_finds_offset_and_counts_errors():
    s = prbs.prbs7(127)
    stream = [0, 1, 1, 0, 1] + s + [1, 1, 1]
    stream[5 + 40] ^= 1
    al = prbs.align(stream, s, 8)
    assert (al.offset, al.errors) == (5, 1)


def test_align_is_bounded():
    s = prbs.prbs7(127)
    stream = [0] * 20 + s
    al = prbs.align(stream, s, 10)          # the true offset 20 lies beyond the bound
    assert al.errors > 30


def test_align_on_short_stream_fails():
    s = prbs.prbs7(127)
    with pytest.raises(ValueError, match="shorter"):
        prbs.align(s[:100], s, 4)


def test_bad_seed_fails():
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=128)
