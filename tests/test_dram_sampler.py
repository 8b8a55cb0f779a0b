"""The DRAM's write sampler: fixed phase and VrefDQ, the mask, the eye at that level, the margins;
known answers on piecewise-linear bursts, a marginal eye that must fail, the worst picked in both
orders, and garbled inputs."""
import numpy as np
import pytest

from meas import dram_sampler as ds

UI = 125e-12
STEP = 1e-12
T0 = 1e-9
HI, LO = 0.70, 0.38
VREF = ds.vrefdq(23, 0.7)            # 0.52465 V
MASK = ds.Mask(height=60e-3, width=25e-12)
BITS = [0, 1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1]


def _nrz(bits, levels=None, edge=20e-12, rise_lag=0.0, n_after=4):
    """Bit k holds [T0 + k UI, T0 + (k+1) UI), linear edges of `edge` centred on the boundary
    (rising edges rise_lag later); levels[k] overrides bit k's level."""
    t = np.arange(0, int(round((T0 + (len(bits) + n_after) * UI) / STEP)) + 1) * STEP
    kt, kv = [0.0], [HI]
    for k, b in enumerate(bits):
        lv = (HI if b else LO) if levels is None or levels[k] is None else levels[k]
        tb = T0 + k * UI + (rise_lag if lv > kv[-1] else 0.0)
        kt += [tb - edge / 2, tb + edge / 2]
        kv += [kv[-1], lv]
    kt.append(t[-1] + 1e-9)
    kv.append(kv[-1])
    return t, np.interp(t, kt, kv)


def _judge(v_t, bits=BITS, phase=UI / 2, vref=VREF, mask=MASK):
    t, v = v_t
    return ds.judge(t, v, T0, UI, bits, phase, vref, mask)


def test_vrefdq_steps():
    assert ds.vrefdq(0, 0.7) == pytest.approx(0.42)
    assert ds.vrefdq(23, 0.7) == pytest.approx(0.52465)
    assert ds.vrefdq(50, 0.7) == pytest.approx(0.6475)           # 92.5 %
    assert ds.vrefdq(1, 0.7) - ds.vrefdq(0, 0.7) == pytest.approx(0.00455)
    for bad in (-1, 51, 2.5):
        with pytest.raises(ValueError):
            ds.vrefdq(bad, 0.7)
    with pytest.raises(ValueError):
        ds.vrefdq(3, 0.0)


def test_clean_eye_known_answers():
    j = _judge(_nrz(BITS))
    assert j.errors == 0 and j.decisions == BITS
    assert j.eye_height == pytest.approx(VREF - LO, abs=1e-6)           # 144.65 mV, the zeros
    x0 = (0.54 - VREF) / 0.32 * 20e-12                                   # VrefDQ 0.96 ps off
    assert j.eye_width_ui == pytest.approx((UI - 2 * x0) / UI, abs=1e-3)
    assert j.margin_v == pytest.approx(2 * (VREF - LO) - 0.060, abs=1e-6)
    x30 = (0.54 - (VREF - 0.03)) / 0.32 * 20e-12                         # 2.83 ps
    assert j.margin_ui == pytest.approx((UI - 2 * x30 - 25e-12) / UI, abs=1e-3)   # 0.755 UI


def test_vrefdq_is_held_not_recentred():
    # a VrefDQ 8 steps higher (0.561 V): the ones come nearer, the eye height follows the level
    vref = ds.vrefdq(31, 0.7)
    j = _judge(_nrz(BITS), vref=vref)
    assert j.eye_height == pytest.approx(HI - vref, abs=1e-6)            # 139.35 mV, the ones
    assert j.margin_v == pytest.approx(2 * (HI - vref) - 0.060, abs=1e-6)


def test_duty_cycle_distortion_shows_at_a_fixed_phase():
    # rising edges 30 ps late: the ones after a zero start late; the fixed sampler loses that
    # side of its width margin, where an eye re-centred on the waveform would hide it
    j = _judge(_nrz(BITS, rise_lag=30e-12))
    assert j.errors == 0
    x_rise = (VREF + 0.03 - 0.54) / 0.32 * 20e-12 + 30e-12               # 30.92 ps
    assert j.margin_ui == pytest.approx((2 * (UI / 2 - x_rise) - 25e-12) / UI, abs=1e-3)
    assert j.margin_ui < 0.35


def test_marginal_eye_fails_though_decided_right():
    # a weak one between two zeros (bit 1)
    levels = [None] * len(BITS)
    levels[1] = VREF + 0.020                  # inside VrefDQ +- 30 mV, on the right side
    j = _judge(_nrz(BITS, levels))
    assert j.decisions == BITS                # an ideal sampler would call it right ...
    assert j.errors == 1 and j.worst_bit == 1  # ... the mask does not
    assert j.eye_height == pytest.approx(0.020, abs=1e-4)
    assert j.margin_v == pytest.approx(2 * 0.020 - 0.060, abs=1e-4)      # -20 mV
    assert j.margin_ui == pytest.approx(-25e-12 / UI)                    # broken at the instant


def test_marginal_eye_that_passes():
    levels = [None] * len(BITS)
    levels[1] = VREF + 0.040                  # 10 mV outside the band
    j = _judge(_nrz(BITS, levels))
    assert j.errors == 0 and j.worst_bit == 1
    assert j.margin_v == pytest.approx(2 * 0.040 - 0.060, abs=1e-4)      # +20 mV
    assert j.margin_ui > 0


@pytest.mark.parametrize("weak_one, weak_zero, worst, dist", [
    (0.040, 0.050, 1, 0.040),                 # the one is nearer
    (0.050, 0.040, 2, 0.040),                 # the zero is nearer
])
def test_worst_bit_both_orders(weak_one, weak_zero, worst, dist):
    levels = [None] * len(BITS)
    levels[1] = VREF + weak_one               # bit 1 is a 1 between zeros
    levels[2] = VREF - weak_zero              # bit 2 is a 0 (followed by a 0)
    j = _judge(_nrz(BITS, levels))
    assert j.worst_bit == worst
    assert j.margin_v == pytest.approx(2 * dist - 0.060, abs=1e-4)
    assert j.eye_height == pytest.approx(dist, abs=1e-4)


def test_wrong_side_is_an_error_with_negative_height():
    bits = list(BITS)
    bits[6] ^= 1                              # the burst says 1, the pad carries 0
    j = _judge(_nrz(BITS), bits=bits)
    assert j.errors == 1 and j.worst_bit == 6
    assert j.eye_height == pytest.approx(-(VREF - LO), abs=1e-6)
    assert j.eye_width_ui == 0.0 and j.margin_v < -0.2


def test_late_phase_breaks_the_mask_on_edges():
    # 60 ps late: the instant sits 2.5 ps before the next boundary, on the edges
    j = _judge(_nrz(BITS), phase=UI / 2 + 60e-12)
    assert j.errors > 0 and j.margin_v < 0 and j.margin_ui < 0


def test_garbled_inputs_fail():
    t, v = _nrz(BITS)
    bad = v.copy()
    bad[len(bad) // 2] = np.nan
    with pytest.raises(ValueError, match="finite"):
        ds.judge(t, bad, T0, UI, BITS, UI / 2, VREF, MASK)
    with pytest.raises(ValueError, match="bits"):
        ds.judge(t, v, T0, UI, BITS[:-1] + [2], UI / 2, VREF, MASK)
    with pytest.raises(ValueError, match="bits"):
        ds.judge(t, v, T0, UI, [], UI / 2, VREF, MASK)
    with pytest.raises(ValueError, match="outside"):
        ds.judge(t, v, T0, UI, BITS + [0] * 8, UI / 2, VREF, MASK)    # past the record
    with pytest.raises(ValueError, match="finite"):
        ds.judge(t, v, T0, UI, BITS, float("nan"), VREF, MASK)
    with pytest.raises(ValueError, match="increasing"):
        ds.judge(t[::-1], v, T0, UI, BITS, UI / 2, VREF, MASK)
    with pytest.raises(ValueError, match="positive"):
        ds.Mask(height=0.0, width=25e-12)


def test_aperture_reaches_the_edges():
    # 45 ps late: the aperture's end (57.5 ps from the centre) lies 5 ps into the 20 ps edges,
    # where a zero before a one has risen by 80 mV; the instant itself is still on the flat part
    j = _judge(_nrz(BITS), phase=UI / 2 + 45e-12)
    assert j.errors == 0
    assert j.eye_height == pytest.approx(VREF - LO, abs=1e-6)
    assert j.margin_v == pytest.approx(2 * (VREF - (LO + 0.32 * 5 / 20)) - 0.060, abs=2e-4)
