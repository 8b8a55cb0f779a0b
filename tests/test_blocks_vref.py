"""The Vref run's extraction: a level at each of the 64 codes, and the failures on a short or
unordered sweep."""
import numpy as np
import pytest

from meas.blocks import common
from meas.blocks import vref


def test_vref_levels_check_their_grid():
    vc = np.arange(64.0)
    assert np.allclose(vref.vref_levels(vc, 0.4 + vc * 1e-3), 0.4 + vc * 1e-3)
    with pytest.raises(common.CharacterisationError):
        vref.vref_levels(vc[:63], vc[:63])
    with pytest.raises(common.CharacterisationError):
        vref.vref_levels(vc[::-1].copy(), vc)
