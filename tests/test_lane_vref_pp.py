"""vref_pp_mv of the lane bench: Vref's peak to peak at the slicers' real sampling instants."""
import sys
from pathlib import Path

import numpy as np
import pytest

from bench import lane

sys.path.insert(0, str(Path(__file__).parent))
import test_lane as tl  # noqa: E402  (the lane's synthetic waveforms)

T = np.arange(0.0, 10e-9 + 0.5e-12, 1e-12)


def test_known_answer_at_the_instants_only():
    # a 1 mV-amplitude sine of period 1 ns about 0.5 V, sampled at its crests and troughs:
    # 2 mV peak to peak (an amplitude read as pp would give 1 mV, a factor of 2)
    v = 0.5 + 1e-3 * np.sin(2 * np.pi * T / 1e-9)
    inst = np.array([1.25e-9, 1.75e-9, 3.25e-9, 5.75e-9])   # crest, trough, crest, trough
    assert lane.vref_pp_at_instants(T, v, inst) == pytest.approx(2e-3, rel=1e-3)
    # a 20 mV spike between instants is not sampled: only the instants count
    v2 = v.copy()
    v2[(T > 2.0e-9) & (T < 2.2e-9)] += 20e-3
    assert lane.vref_pp_at_instants(T, v2, inst) == pytest.approx(2e-3, rel=1e-3)
    # instants at the sine's zero crossings: no movement there
    zero = np.array([1.0e-9, 1.5e-9, 2.0e-9, 4.5e-9])
    assert lane.vref_pp_at_instants(T, v, zero) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("ramp", [+1, -1])
def test_rising_and_falling_vref(ramp):
    # a ramp of 3 mV over 10 ns, either way: the instants at 2 and 7 ns see 1.5 mV, unsigned
    v = 0.5 + ramp * 3e-3 * T / 10e-9
    inst = np.array([7e-9, 2e-9, 4e-9]) if ramp > 0 else np.array([2e-9, 7e-9, 4e-9])
    assert lane.vref_pp_at_instants(T, v, inst) == pytest.approx(1.5e-3, rel=1e-3)


def test_missing_or_garbled_input_fails():
    v = np.full(T.size, 0.5)
    with pytest.raises(ValueError, match="no sampling instant"):
        lane.vref_pp_at_instants(T, v, np.array([]))
    with pytest.raises(ValueError, match="not finite"):
        lane.vref_pp_at_instants(T, v, np.array([1e-9, np.nan]))
    with pytest.raises(ValueError, match="outside"):
        lane.vref_pp_at_instants(T, v, np.array([1e-9, 11e-9]))
    bad = v.copy()
    bad[5000] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        lane.vref_pp_at_instants(T, bad, np.array([1e-9, 2e-9]))
    with pytest.raises(ValueError):
        lane.vref_pp_at_instants(T, v[:-1], np.array([1e-9]))       # lengths differ


def test_lane_measure_prints_vref_pp_at_the_real_instants():
    # the synthetic lane's Vref sags by 4 mV x exp(-t / 5 ns): over the slicers' instants of the
    # read PRBS its peak to peak is the sag's change from the first instant to the last
    wf, log, _ = tl._synthetic()
    r = tl._measure(wf, log)
    inst, _ = lane.read_instants(wf.t, wf["v(xdut.sclk)"], wf["v(xdut.sclk_b)"], tl.VDD,
                                 tl.ALIGN, tl.T_SAMPLE)
    t0, t1 = inst.min(), inst.max()
    want = tl.VREF_SAG * (np.exp(-t0 / tl.VREF_TAU) - np.exp(-t1 / tl.VREF_TAU)) * 1e3
    assert t1 - t0 > 120 * lane.UI
    assert r.vref_pp_mv == pytest.approx(want, rel=1e-3)
    assert f"vref_pp_mv = {r.vref_pp_mv:.6g}" in lane.figure_lines(r)


def test_lane_measure_without_vref_fails():
    wf, log, _ = tl._synthetic()
    k = wf.names.index("v(xdut.vref)")
    wf = lane.ngspice.Waveforms(names=[n for n in wf.names if n != "v(xdut.vref)"],
                                data=np.delete(wf.data, k, axis=1))
    with pytest.raises(Exception, match="xdut.vref"):
        tl._measure(wf, log)
