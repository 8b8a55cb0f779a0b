"""The preamp run's extraction: the static transfer table on its grid, and the failure on a
short sweep."""
import numpy as np
import pytest

from meas.blocks import common
from meas.blocks import preamp


def test_preamp_table_checks_its_grid():
    p0, p1, dp = preamp.PREAMP_PAD
    r0, r1, dr = preamp.PREAMP_VREF
    vp = np.arange(p0, p1 + dp / 2, dp)
    vr = np.arange(r0, r1 + dr / 2, dr)
    P, R = np.meshgrid(vp, vr)
    g_p, g_r, tab = preamp.preamp_table(P.ravel(), R.ravel(), 3 * (P - R).ravel())
    assert np.allclose(tab, 3 * (P - R)) and g_p.size == vp.size and g_r.size == vr.size
    with pytest.raises(common.CharacterisationError):
        preamp.preamp_table(P.ravel()[:-1], R.ravel()[:-1], P.ravel()[:-1])
