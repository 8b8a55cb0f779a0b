"""Made-up lane parameters with closed-form eyes, for the model's tests, and made-up clock records
for the block runs' extraction tests."""
import numpy as np

from model.params import (EdgePair, Kickback, LaneParams, PreampParams, SlicerParams,
                          StrobeParams)

DT = 1e-12
UI = 125e-12
N = 2000          # samples of each edge record (16 UI)


def square(t, rises, falls, vdd=0.7):
    """A record on the times t: 0 V before the first event, then vdd from each rise and 0 V from each
    fall, in time order (ideal edges; the extraction's tests need the crossings' times exact)."""
    v = np.zeros(t.size)
    ev = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls])
    for x, lev in ev:
        v[t >= x] = lev * vdd
    return v


def ramp(swing, lat, tr, n=N, dt=DT):
    """0 until lat, then a linear edge of tr (0 to 100 %) to swing."""
    tau = dt * np.arange(n)
    return swing * np.clip((tau - lat) / tr, 0.0, 1.0)


def edges(v_hi, v_lo, lat, tr, dcd=0.0):
    """A path whose falling edge comes dcd later than its rising edge."""
    sw = v_hi - v_lo
    return EdgePair(dt=DT, s_rise=ramp(sw, lat, tr), s_fall=-ramp(sw, lat + dcd, tr), v_hi=v_hi,
                    v_lo=v_lo)


def params(v_hi=0.7, v_lo=0.32, lat=300e-12, tr=40e-12, dcd=0.0, gain=2.0, t_out=None,
           t_sample=10e-12, offset=0.0, kick=0.0):
    """Read path: pad edges as ramps; preamp F = gain x (v_pad - v_ref), no filter; vref code k
    at 0.4 + k x 5 mV; strobe delays t_out after the strobe reaches the slice (s, all codes,
    default 100 ps + 2 ps a code), the strobe reaching it lat after its launch as the data do:
    the record holds lat + t_out, counted from the launch as the strobe path's is."""
    v_pad = np.linspace(0.0, 1.0, 1001)
    v_ref_grid = np.linspace(0.3, 0.8, 51)
    vd = gain * (v_pad[None, :] - v_ref_grid[:, None])
    t_out = 100e-12 + 2e-12 * np.arange(64) if t_out is None else t_out
    pre = PreampParams(v_pad=v_pad, v_ref=v_ref_grid, v_d=vd, tau1=0.0, tau2=0.0, t_d=0.0,
                       fit_rms=0.0)
    k = np.full(125, -kick)
    t_out = lat + np.asarray(t_out)
    return LaneParams(corner="synthetic", vdd=0.7, ui=UI, chan_flight=lat, strobe_flight=lat,
                      pu=35, pd=36, tpu=35,
                      write=edges(v_hi, v_lo, lat, tr, dcd), read=edges(v_hi, v_lo, lat, tr, dcd),
                      preamp=pre, kick=Kickback(dt=DT, k_one=k, k_zero=-k),
                      strobe=StrobeParams(t_out=np.asarray(t_out), t_outb=np.asarray(t_out)),
                      v_ref=0.4 + 5e-3 * np.arange(64),
                      slicer=SlicerParams(t_sample=t_sample, offset=offset))
