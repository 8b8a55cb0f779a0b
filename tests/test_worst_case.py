"""The worst case's timing margin: the smallest side at the trained instants, whichever slicer and
side it is, and an error with no instant."""
import pytest

from bench import worst_case
from model.stateye import Margins

UI = 125e-12


def test_timing_margin_is_the_smallest_side_in_either_order():
    a = {"even": Margins(60e-12, 40e-12, 25e-12, 1e-20),
         "odd": Margins(62e-12, 30e-12, 35e-12, 1e-20)}
    v, at = worst_case.timing_margin(a, UI)
    assert v == pytest.approx(0.2) and at == "even slicer, right"
    b = {"even": Margins(60e-12, 25e-12, 40e-12, 1e-20),      # the same, sides swapped
         "odd": Margins(62e-12, 35e-12, 30e-12, 1e-20)}
    v, at = worst_case.timing_margin(b, UI)
    assert v == pytest.approx(0.2) and at == "even slicer, left"
    c = {"odd": a["even"], "even": a["odd"]}                  # slicers swapped
    v, at = worst_case.timing_margin(c, UI)
    assert v == pytest.approx(0.2) and at == "odd slicer, right"


def test_timing_margin_is_not_the_opening_and_goes_negative_outside_it():
    # an opening of 0.7 UI with the instant 0.1 UI off its centre: the margin is 0.25 UI
    m = {"even": Margins(0.0, 0.25 * UI, 0.45 * UI, 1e-20)}
    assert worst_case.timing_margin(m, UI)[0] == pytest.approx(0.25)
    m = {"even": Margins(0.0, -0.05 * UI, 0.75 * UI, 1e-3)}  # the instant left of the opening
    assert worst_case.timing_margin(m, UI)[0] == pytest.approx(-0.05)
    with pytest.raises(worst_case.WorstCaseError):
        worst_case.timing_margin({}, UI)
