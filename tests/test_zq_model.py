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


# ------------------------------------------------------------------ the half-weight legs
def half_model(offset: float = 0.0, r1x_pu: float = 8400.0, r1x_pd: float = 7200.0,
               r_zq: float = 240.0) -> ZqModel:
    """A made-up replica with half-weight legs of exactly half the 1X leg's conductance."""
    return ZqModel(r_pu=table(r1x_pu), r_pd=table(r1x_pd), vddq=0.7, offset=offset, r_zq=r_zq,
                   r_half_pu=2 * r1x_pu, r_half_pd=2 * r1x_pd)


def test_half_leg_sits_in_parallel_with_the_code():
    m = half_model()
    # code 35 (240 ohm) with the half leg (16800 ohm): 240 || 16800 = 236.62 ohm
    r = 240.0 * 16800 / (240 + 16800)
    assert m.r_a(35) == pytest.approx(r, rel=1e-12)
    assert m.v_zq(35) == pytest.approx(0.7 * 240 / (240 + r), rel=1e-12)
    assert m.v_zq(0) == 0.0 and m.r_a(0) == math.inf          # code 0: the half leg is off too
    assert m.v_zqmid(35, 0) == pytest.approx(0.7)              # pull-down code 0: no half leg
    huge = half_model(r_zq=1e6)                                # the level check at any R_zq
    assert huge.cmp(0, 0, 0) == 0 and huge.cmp(0, 1, 0) == 1
    # pull-down code 10 (720 ohm) with its half leg (14400 ohm) under the pull-up's 240 ohm; the
    # pull-up (replica B) has no half leg
    rb = 720.0 * 14400 / (720 + 14400)
    assert m.v_zqmid(35, 10) == pytest.approx(0.7 * rb / (240 + rb), rel=1e-12)
    assert m.half_weight_pu == pytest.approx(0.5) and m.half_weight_pd == pytest.approx(0.5)
    assert m.cmp(0, 0, 0) == 0 and m.cmp(1, 63, 0) == 1      # the level checks still read right


@pytest.mark.parametrize("r1x, code", [(8340.0, 35), (8290.0, 35), (8270.0, 34), (8220.0, 34),
                                       (8500.0, 35), (8560.0, 36)])
def test_half_leg_flips_at_the_nearest_code(r1x, code):
    # target 240 ohm in codes of r1x / c: 34.75 (8340), 34.54 (8290: 35 gives 236.9, 34 243.8),
    # 34.46 (8270: 34 gives 243.2, 35 236.3), 34.25 (8220), 35.42 (8500), 35.67 (8560)
    m = half_model(r1x_pu=r1x)
    flip = first_flip([m.cmp(0, c, 0) for c in range(64)])
    assert flip == code == m.best_pu()
    # without the half leg the flip is the strong side: ceil of the target's position
    plain = ZqModel(r_pu=table(r1x), r_pd=table(7200.0), vddq=0.7, offset=0.0)
    assert first_flip([plain.cmp(0, c, 0) for c in range(64)]) == math.floor(r1x / 240) + 1


def test_half_leg_pull_down_flips_at_the_nearest_code():
    m = half_model()
    pu = 35                                     # 240 ohm: the pull-down target 7200 / 240 = 30
    assert m.best_pd(pu) == 30
    assert first_flip([m.cmp(1, pu, c) for c in range(64)]) == 30
    m2 = half_model(r1x_pd=7090.0)              # 29.54: 29 gives 244.5, 30 gives 236.3 -> 30
    assert m2.best_pd(pu) == 30 and first_flip([m2.cmp(1, pu, c) for c in range(64)]) == 30
    m3 = half_model(r1x_pd=7050.0)              # 29.375: 29 gives 243.1, 30 gives 235 -> 29
    assert m3.best_pd(pu) == 29 and first_flip([m3.cmp(1, pu, c) for c in range(64)]) == 29


def test_nearest_picks_in_both_orders_and_rejects_bad_targets():
    r = np.full(64, math.inf)
    r[1:] = 1000.0
    r[5], r[9] = 250.0, 232.0                   # 240: |10| against |8| -> 9
    assert ZqModel.nearest(r, 240.0) == 9
    r[5], r[9] = 232.0, 250.0
    assert ZqModel.nearest(r, 240.0) == 5
    with pytest.raises(ValueError):
        ZqModel.nearest(r, math.inf)
    with pytest.raises(ValueError):
        ZqModel.nearest(r, -1.0)


def test_half_legs_round_trip_and_missing_keys_fail():
    m = half_model(0.0011)
    d = m.to_json()
    back = ZqModel.from_json(d)
    assert back.r_half_pu == pytest.approx(16800.0) and back.r_half_pd == pytest.approx(14400.0)
    assert back.v_zq(34) == pytest.approx(m.v_zq(34))
    none = ZqModel.from_json(model().to_json())          # no half legs: null in the file
    assert math.isinf(none.r_half_pu) and model().to_json()["r_half_pd"] is None
    with pytest.raises(ValueError, match="r_half_pu"):
        ZqModel.from_json({k: v for k, v in d.items() if k != "r_half_pu"})
    with pytest.raises(ValueError):
        ZqModel(r_pu=table(1.0), r_pd=table(1.0), vddq=0.7, offset=0.0, r_half_pu=-5.0)


# ------------------------------------------------------------------ the comparator with memory
def test_comparator_without_memory_is_the_models():
    from model.zq import ZqComparator
    m = half_model(0.001)
    c = ZqComparator(m)
    for sel, pu, pd in ((0, 33, 0), (0, 36, 0), (1, 35, 20), (1, 35, 40), (0, 0, 0)):
        assert c(sel, pu, pd) == m.cmp(sel, pu, pd)
    assert c.decisions == 5


def test_comparator_hysteresis_moves_each_way_by_half():
    from model.zq import ZqComparator
    m = half_model()
    v35, v36 = m.v_zq(35), m.v_zq(36)
    # a trip of 0.35 V: v35 is below by d35, v36 above; hysteresis 2 * (v36 - 0.35) + margin keeps
    # a comparator that read 0 at 0 on code 36, and one that read 1 at 1 on code 35
    h = 2.2 * max(v36 - 0.35, 0.35 - v35)
    up = ZqComparator(m, hysteresis=h, last=0)
    assert up(0, 36, 0) == 0                   # coming from 0: the trip is 0.35 + h/2
    assert up(0, 63, 0) == 1                   # far above: flips
    assert up(0, 35, 0) == 1                   # now from 1: the trip is 0.35 - h/2
    assert up(0, 0, 0) == 0
    with pytest.raises(ValueError):
        ZqComparator(m, hysteresis=-1e-3)
    with pytest.raises(ValueError):
        up(2, 1, 1)


def test_comparator_noise_is_seeded_and_of_its_size():
    from model.zq import ZqComparator
    m = half_model()
    code = 35                                  # v_zq(35) sits a little above 0.35 V
    d = m.v_zq(code) - 0.35
    a = ZqComparator(m, noise_rms=d, seed=7)
    b = ZqComparator(m, noise_rms=d, seed=7)
    ra = [a(0, code, 0) for _ in range(2000)]
    assert ra == [b(0, code, 0) for _ in range(2000)]         # same seed, same decisions
    # noise of one sigma at one sigma above the trip: P(1) = Phi(1) = 0.841
    assert sum(ra) / len(ra) == pytest.approx(0.841, abs=0.03)
    c = ZqComparator(m, noise_rms=d, seed=8)
    assert [c(0, code, 0) for _ in range(2000)] != ra
