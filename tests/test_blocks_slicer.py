"""The slicer run's extraction: the sampling instant and offset that fit every decision, in both
signs, and the failure on decisions that fit none."""
import numpy as np
import pytest

from _synth import square

from meas.blocks import common
from meas.blocks import slicer

VDD = 0.7


def _square(t, rises, falls):
    return square(t, rises, falls, VDD)


class _WF(dict):
    pass


def _slicer_record(t_sample, offset):
    t = np.arange(0.0, slicer.SLICER_T_STOP, common.STEP)
    w = 2 * np.pi / slicer.SLICER_SINE_PERIOD
    vd = slicer.SLICER_SINE_AMP * np.exp(-slicer.SLICER_THETA * t) * np.sin(w * t)
    wf = _WF()
    wf["v(inp)"] = 0.55 + vd / 2
    wf["v(inn)"] = 0.55 - vd / 2
    for ck, q, t0 in (("v(sclk)", "v(even)", slicer.SLICER_T0), ("v(sclk_b)", "v(odd)",
                                                              slicer.SLICER_T0 + common.UI)):
        n_edges = int((slicer.SLICER_T_STOP - t0) / (2 * common.UI)) + 1
        edges = t0 + 2 * common.UI * np.arange(n_edges)
        wf[ck] = _square(t, edges, edges + common.UI)
        qv = np.zeros(t.size)
        for te in edges:
            x = te + t_sample
            d = np.exp(-slicer.SLICER_THETA * x) * slicer.SLICER_SINE_AMP * np.sin(w * x) > offset
            qv[t >= te + 40e-12] = d * VDD
        wf[q] = qv
    return t, wf


@pytest.mark.parametrize("t_sample, offset", [(14e-12, 2e-3), (-6e-12, -1.5e-3)])
def test_slicer_timing_recovers_sampling_instant_and_offset(t_sample, offset):
    t, wf = _slicer_record(t_sample, offset)
    s = slicer.slicer_timing(t, wf, VDD)
    assert s.t_sample == pytest.approx(t_sample, abs=1.5e-12)
    assert s.offset == pytest.approx(offset, abs=0.5e-3)


def test_slicer_timing_fails_on_outputs_that_fit_no_sampling_instant():
    t, wf = _slicer_record(14e-12, 0.0)
    rng = np.random.default_rng(3)
    edges = slicer.SLICER_T0 + 2 * common.UI * np.arange(70)
    wf["v(even)"] = _square(t, [], [])
    for te in edges:
        wf["v(even)"][t >= te + 40e-12] = rng.integers(0, 2) * VDD
    with pytest.raises(common.CharacterisationError):
        slicer.slicer_timing(t, wf, VDD)
