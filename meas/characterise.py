"""Block characterisation for the lane model: short ngspice runs at one corner, parsed strictly.

Each block's deck and fit is a module of meas/blocks/ (its docstring says what the run drives and
what it reads); characterise() runs them in turn at one corner and gathers their parameters into
model.params.LaneParams: vref, preamp, slicer, strobe, write, read (which fits the preamp's filter
on the preamp run's static curve, at the Vref DAC's level of VREF_CODE_READ) and xtalk (on the
slice's ends that the read and write runs' settled levels give).
"""
from __future__ import annotations

from meas.blocks import preamp, read, slicer, strobe, vref, write, xtalk
# Corner, CharacterisationError and RunCost: the interface of characterise(), for its callers
from meas.blocks.common import (UI, CharacterisationError, Corner, RunCost,  # noqa: F401
                                chan_flight, strobe_flight)
from model.params import LaneParams

VREF_CODE_READ = 24   # the Vref code whose measured level the read run uses (mid read swing)


def characterise(c: Corner, pu: int, pd: int, tpu: int) -> tuple[LaneParams, list[RunCost]]:
    """Every block run at the corner c, with the driver's codes pu, pd and termination tpu; the
    parameters and each run's CPU time, in the order run."""
    costs = []
    v_ref, cost = vref.measure(c)
    costs.append(cost)
    pp, cost = preamp.measure(c)
    costs.append(cost)
    sl, cost = slicer.measure(c)
    costs.append(cost)
    st, cost = strobe.measure(c)
    costs.append(cost)
    wr, cost = write.measure(c, pu, pd)
    costs.append(cost)
    rd, pp, kick, cost_read = read.measure(c, tpu, pu, pd, pp, float(v_ref[VREF_CODE_READ]))
    costs += cost_read
    xt, cost = xtalk.measure(c, rd, wr)
    costs.append(cost)
    params = LaneParams(
        corner=c.name, vdd=c.vdd, ui=UI, chan_flight=chan_flight(c.root),
        strobe_flight=strobe_flight(c.root), pu=pu, pd=pd, tpu=tpu,
        write=wr, read=rd, preamp=pp, kick=kick, strobe=st, v_ref=v_ref, slicer=sl, xtalk=xt)
    return params, costs
