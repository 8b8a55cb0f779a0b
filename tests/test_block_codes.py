"""bench.block_codes: the deck's code lines set to the calibration's codes; figures read from a
log; a deck without its code lines or a log without figures fails."""
import pytest

from bench import block_codes as bc

DECK = """mux bench
* codes
.param pu_c = {rspread < 0.9 ? 26 : (rspread > 1.1 ? 42 : 33)}
.param pd_c = {rspread < 0.9 ? 26 : (rspread > 1.1 ? 41 : 33)}
xpu0 pu0 0 bench_level level={vdd*(floor(pu_c/1) - 2*floor(pu_c/2))}
"""


def test_codes_set_and_not_swapped():
    out = bc.with_codes(DECK, 40, 27)
    assert ".param pu_c = 40\n" in out and ".param pd_c = 27\n" in out
    assert "rspread" not in out
    assert "floor(pu_c/1)" in out          # the code's users stay as they are


@pytest.mark.parametrize("deck", [DECK.replace(".param pu_c", "* pu_c"),
                                  DECK + ".param pd_c = 3\n"])
def test_a_deck_without_exactly_one_code_line_fails(deck):
    with pytest.raises(bc.BlockCodesError):
        bc.with_codes(deck, 33, 33)


@pytest.mark.parametrize("code", [-1, 64, 2.5])
def test_a_code_out_of_range_fails(code):
    with pytest.raises(bc.BlockCodesError):
        bc.with_codes(DECK, code, 33)


def test_figures_in_order_and_only_numbers():
    log = "Circuit: x\nmux_dly_ps_d50 = 5.3252e+01\nnote = text\n  drv_dly_ps = 71.894\n"
    assert bc.figures(log) == [("mux_dly_ps_d50", "5.3252e+01"), ("drv_dly_ps", "71.894")]


def test_a_log_without_figures_fails():
    with pytest.raises(bc.BlockCodesError):
        bc.figures("Circuit: x\nno figures here\n")
