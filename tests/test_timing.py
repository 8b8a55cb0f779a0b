"""The lane's timing and stimulus (model.timing): known answers, and one set of names for the model,
the block runs and the lane bench."""
import pytest

from bench import lane
from model import prbs
from model import timing


def test_prbs_period_is_the_generators():
    assert timing.N_PRBS == prbs.PERIOD == 127
    bits = prbs.prbs7(2 * timing.N_PRBS, timing.SEED_READ)
    assert bits[:timing.N_PRBS] == bits[timing.N_PRBS:]


def test_burst_starts_after_the_preamble():
    assert timing.T_W_PRBS == pytest.approx(1.0e-9 + 8 * 125e-12)
    assert timing.T_R_PRBS == pytest.approx(19.0e-9 + 8 * 125e-12)
    assert timing.T_RX_EN < timing.T_TX_EN_FALL < timing.T_DRV_ON < timing.T_R0 < timing.T_STOP


def test_pwl_edges_centred_on_each_change():
    # 0 -> 0.7 V at 1 ns, 20 ps edge; a repeated level adds no point; back to 0 at 2 ns
    text = timing.pwl(0.0, [(1e-9, 0.7), (1.5e-9, 0.7), (2e-9, 0.0)], 20e-12)
    x = [float(v) for v in text[len("pwl("):-1].split()]
    assert x == pytest.approx([0, 0, 0.99e-9, 0, 1.01e-9, 0.7, 1.99e-9, 0.7, 2.01e-9, 0.0])


def test_bits_to_pwl_levels_and_idle():
    x = [float(v) for v in timing.bits_to_pwl([0, 1], [1e-9, 2e-9], 1, 0.7, 2e-11)[4:-1].split()]
    assert x[1] == pytest.approx(0.7)           # idle high first
    assert x[5] == pytest.approx(0.0) and x[9] == pytest.approx(0.7)


def test_code_bits_lsb_first_and_range():
    assert timing.code_bits(1) == [1, 0, 0, 0, 0, 0]
    assert timing.code_bits(32) == [0, 0, 0, 0, 0, 1]
    for bad in (-1, 64):
        with pytest.raises(ValueError):
            timing.code_bits(bad)


def test_saved_names():
    assert timing.saved("v(xdut.outp)") == "xdut.outp"
    assert timing.saved("i(vvdd)") == "vvdd#branch"
    with pytest.raises(ValueError):
        timing.saved("p(x)")


def test_one_set_of_names():
    # the lane bench, the model and the block runs read the very same objects
    for name in ("UI", "T_CK", "STEP", "T_STOP", "PREAMBLE", "N_PRBS", "pwl", "code_bits"):
        assert getattr(lane, name) is getattr(timing, name)
