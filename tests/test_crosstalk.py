"""Crosstalk: the lane bench's neighbour offset, the crosstalk responses' deck and extraction, and
the lane model's superposition of each neighbour's edges (known answers, sign and magnitude)."""
import re
from pathlib import Path

import numpy as np
import pytest

from bench import lane
from meas import prbs

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.7
VREF_START = {"vref": 0.5133317}
CODES = {"pu": 33, "pd": 34, "tpu": 33, "vr": 24, "dl": 21}


def _lane_deck(offset_ui=0.0):
    return lane.deck(Path("h.spice"), Path("c.spice"), [ROOT / "ip/spice/dq_slice.sp"],
                     [Path("sources.sp"), Path("channel.sp"), Path("dram.sp")], VDD,
                     CODES, VREF_START, 1e-12, offset_ui)


def _pwl(deck_text, name):
    m = re.search(rf"^{name} \S+ 0 pwl\(([^)]*)\)", re.sub(r"\n\+", " ", deck_text), re.M)
    assert m, f"no PWL source {name}"
    x = np.array([float(v) for v in m.group(1).split()])
    return x[0::2], x[1::2]


def _bits_at(t, v, starts):
    """Levels of a PWL sampled in the middle of each bit window."""
    return [int(x > VDD / 2) for x in np.interp(np.asarray(starts) + lane.UI / 2, t, v)]


@pytest.mark.parametrize("offset", [0.0, 0.5, -0.25])
def test_lane_neighbours_shift_by_the_offset(offset):
    d = _lane_deck(offset)
    nw, nr = len(lane.write_stream()), len(lane.read_stream())
    for nb in ("a1", "a2"):
        for src, t0, n, seed in ((f"V{nb}c_data", lane.T_CK0, nw, lane.SEED_NEIGHBOURS[nb]),
                                 (f"V{nb}d_data", lane.T_R0, nr, lane.SEED_NEIGHBOURS_READ[nb])):
            t, v = _pwl(d, src)
            starts = t0 + (np.arange(n) + offset) * lane.UI
            assert _bits_at(t, v, starts) == prbs.prbs7(n, seed), (nb, src)
            # every edge is centred on a shifted bit boundary
            mid = 0.5 * (t[1::2] + t[2::2])[np.diff(v)[1::2] != 0]
            k = (mid - t0) / lane.UI - offset
            assert np.allclose(k, np.round(k), atol=1e-6), (nb, src)
    # the victim's own sources do not move
    t, v = _pwl(d, "Vdram_data")
    assert _bits_at(t, v, lane.T_R0 + np.arange(nr) * lane.UI) == lane.read_stream()
    t0, v0 = _pwl(_lane_deck(0.0), "Vd0")
    t1, v1 = _pwl(d, "Vd0")
    assert np.array_equal(t0, t1) and np.array_equal(v0, v1)


def test_lane_offset_out_of_range_fails():
    with pytest.raises(ValueError, match="outside"):
        _lane_deck(1.5)
