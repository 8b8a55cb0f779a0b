"""model.zq: closed-form dividers, flip codes of a made-up table, both comparator polarities."""
import math

import numpy as np
import pytest

from model.zq import ZqModel


def table(r1x: float) -> np.ndarray:
    """Made-up binary replica: code c is r1x / c (code 0: every leg off)."""
    r = np.full(64, math.inf)
    r[1:] = r1x / np.arange(1, 64)
    return r


def model(offset: float = 0.0) -> ZqModel:
    return ZqModel(r_pu=table(8500.0), r_pd=table(7000.0), vddq=0.7, offset=offset)


def first_flip(seq):
    for k in range(1, len(seq)):
        if seq[k] != seq[k - 1]:
            return k
    return None


def test_dividers_closed_form():
    m = ZqModel(r_pu=table(8400.0), r_pd=table(7200.0), vddq=0.7, offset=0.0)
    # code 35: 240 ohm against 240 ohm -> VDDQ/2; code 10: 840 ohm -> 0.7 * 240 / 1080
    assert m.v_zq(35) == pytest.approx(0.35, rel=1e-12)
    assert m.v_zq(10) == pytest.approx(0.7 * 240 / 1080, rel=1e-12)
    # pull-up 240 ohm over pull-down 720 ohm (code 10): 0.7 * 720 / 960 = 0.525 V
    assert m.v_zqmid(35, 10) == pytest.approx(0.525, rel=1e-12)
    assert m.v_zqmid(35, 30) == pytest.approx(0.35, rel=1e-12)


def test_open_sides():
    m = model()
    assert m.v_zq(0) == 0.0                    # no pull-up: the 240 ohm holds the pin at ground
    assert m.v_zqmid(63, 0) == pytest.approx(0.7)   # no pull-down: zqmid at VDDQ
    assert m.v_zqmid(0, 20) == 0.0             # no pull-up: zqmid at ground
    assert m.cmp(0, 0, 0) == 0 and m.cmp(1, 63, 0) == 1


def test_pull_up_pass_rises_and_flips_at_the_closed_form_code():
    m = model()
    seq = [m.cmp(0, c, 0) for c in range(64)]
    # 8500 / c < 240 first at c = 36 (35.4 < c); 0 below, 1 from there up
    assert first_flip(seq) == 36
    assert seq[35] == 0 and seq[36] == 1 and all(seq[36:]) and not any(seq[:36])


def test_pull_down_pass_falls_and_flips_at_the_closed_form_code():
    m = model()
    pu = 36                                    # 8500 / 36 = 236.1 ohm
    seq = [m.cmp(1, pu, c) for c in range(64)]
    # 7000 / c < 236.1 first at c = 30 (29.65 < c); 1 below, 0 from there up
    assert first_flip(seq) == 30
    assert all(seq[:30]) and not any(seq[30:])


@pytest.mark.parametrize("offset, code", [(+0.010, 38), (-0.010, 34)])
def test_offset_moves_the_pull_up_trip_in_its_own_direction(offset, code):
    # v_zq > 0.35 + offset: +10 mV needs R < 226.7 ohm (c > 37.5), -10 mV R < 254.1 (c > 33.45)
    m = model(offset)
    assert first_flip([m.cmp(0, c, 0) for c in range(64)]) == code


@pytest.mark.parametrize("offset, code", [(+0.008, 29), (-0.008, 32)])
def test_offset_moves_the_pull_down_trip_the_other_way(offset, code):
    # v_zqmid = 0.7 R / (236.1 + R) falls below 0.35 + offset: +8 mV at R < 247.2 ohm (c > 28.32),
    # -8 mV at R < 225.6 ohm (c > 31.03); without offset at c = 30
    m = model(offset)
    assert first_flip([m.cmp(1, 36, c) for c in range(64)]) == code


def test_json_round_trip_keeps_inf():
    m = model(0.0013)
    d = m.to_json()
    assert d["r_pu"][0] is None and d["offset"] == pytest.approx(0.0013)
    back = ZqModel.from_json(d)
    assert math.isinf(back.r_pu[0]) and back.r_pd[10] == pytest.approx(700.0)
    assert back.v_zqmid(36, 30) == pytest.approx(m.v_zqmid(36, 30))


def test_garbled_inputs_fail():
    d = model().to_json()
    with pytest.raises(ValueError):
        ZqModel.from_json({k: v for k, v in d.items() if k != "vddq"})
    with pytest.raises(ValueError):
        ZqModel.from_json({**d, "r_pu": d["r_pu"][:10]})
    with pytest.raises(ValueError):
        ZqModel(r_pu=-table(1.0), r_pd=table(1.0), vddq=0.7, offset=0.0)
    with pytest.raises(ValueError):
        model().v_zq(64)
    with pytest.raises(ValueError):
        model().cmp(2, 1, 1)
