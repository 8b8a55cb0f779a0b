"""Energy integral: known charges, sign of a delivering source, bad windows."""
import numpy as np
import pytest

from meas import energy


def test_constant_current_known_charge():
    t = np.arange(0, 5001) * 1e-12
    i = np.full_like(t, 2e-3)
    assert energy.charge(t, i, 1e-9, 3e-9) == pytest.approx(4e-12, rel=1e-9)


def test_triangle_pulse_known_charge_window_off_grid():
    t = np.arange(0, 4001) * 1e-12
    i = np.interp(t, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0, 0, 1e-3, 0, 0])   # 1 mA x 2 ns / 2 = 1 pC
    assert energy.charge(t, i, 0.5e-9 + 0.3e-12, 3.5e-9 - 0.7e-12) == pytest.approx(1e-12, rel=1e-6)
    # half of it, window ending at the peak
    assert energy.charge(t, i, 0.5e-9, 2e-9) == pytest.approx(0.5e-12, rel=1e-6)


def test_delivering_source_has_positive_energy():
    t = np.arange(0, 2001) * 1e-12
    i = np.full_like(t, -2e-3)                 # ngspice: current into + node is negative
    e = energy.supply_energy(t, i, 0.7, 0.0, 2e-9)
    assert e == pytest.approx(0.7 * 2e-3 * 2e-9, rel=1e-9)   # 2.8 pJ, not 1.4 or -2.8


def test_window_outside_record_fails():
    t = np.arange(0, 101) * 1e-12
    with pytest.raises(ValueError, match="outside"):
        energy.charge(t, np.zeros_like(t), 50e-12, 200e-12)


def test_non_finite_current_fails():
    t = np.arange(0, 101) * 1e-12
    i = np.zeros_like(t)
    i[50] = np.nan
    with pytest.raises(ValueError, match="finite"):
        energy.charge(t, i, 0, 100e-12)
