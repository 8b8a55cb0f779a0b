"""report.klu_blocks: the block runs before and after a change of solver: a block's change against
known answers (a waveform held to its swing, not to its first sample), taken in both orders, the
verdict's 1 % bound, the decks' devices through their includes, and the failures on a missing or
garbled input."""
import copy
import json

import numpy as np
import pytest

from report import klu_blocks as kb

PARAMS = {"v_ref": [0.4, 0.5, 0.6], "preamp": {"v_d": [[0.1, -0.2]], "tau1": 2e-11, "tau2": 1e-11,
                                               "t_d": 5e-12, "fit_rms": 1e-3},
          "slicer": {"t_sample": 1e-11, "offset": 2e-3}, "strobe": {"t_out": [3e-10, 3.1e-10],
                                                                   "t_outb": [3e-10, 3.2e-10]},
          "write": {"dt": 1e-12, "s_rise": [0.0, 0.2, 0.4], "s_fall": [0.0, -0.2, -0.4],
                    "v_hi": 0.6, "v_lo": 0.2, "fit_rms": 0.0},
          "read": {"dt": 1e-12, "s_rise": [0.0, 0.1], "s_fall": [0.0, -0.1], "v_hi": 0.6,
                   "v_lo": 0.3, "fit_rms": 1e-4},
          "kick": {"dt": 1e-12, "k_one": [0.0, 1e-3], "k_zero": [0.0, -1e-3]},
          "xtalk": {"dt": 1e-12, "neighbours": ["a1", "a2"], "read_rise": [[0.0, 1e-3]],
                    "read_fall": [[0.0, -1e-3]], "write_rise": [[0.0, 2e-3]],
                    "write_fall": [[0.0, -2e-3]], "r_term": 40.0, "r_drive": 34.0},
          "corner": "tt"}


def _point(tmp, name, params, iters=1000, log_extra=""):
    d = tmp / name
    (d / "char").mkdir(parents=True)
    (d / "model_params.json").write_text(json.dumps(params))
    (d / "bringup.json").write_text(json.dumps({"cpu_s": {n: 10.0 for n in kb.BLOCKS}}))
    (d / "command.log").write_text("eye_height_mv = 171.3\neye_width_ui = 0.61\n" + log_extra)
    (d / "cells.spice").write_text(".subckt inv a y\nNp y a 0 0 pmos_lvt\nNn y a 0 0 nmos_lvt\n"
                                   ".ends\n")
    (d / "card.pm").write_text(".model nmos_lvt nmos level=72\n")
    for n in kb.BLOCKS:
        r = d / "char" / n
        r.mkdir()
        (r / "run.sp").write_text(f"* {n}\n.include {d / 'card.pm'}\n.include ../../cells.spice\n"
                                  "x1 a b inv\nx2 b c inv\n")
        (r / "run.log").write_text(f"Total iterations = {iters}\n")
    return f"{d}@1234567"


def test_change_is_held_to_the_swing_and_taken_in_both_orders():
    before = np.array([0.0, 0.2, 0.4])
    after = np.array([0.001, 0.2, 0.404])
    assert kb.change(before, after) == pytest.approx(1.0)        # 4 mV of a 0.4 V swing
    assert kb.change(after, before) == pytest.approx(0.4 / 0.404 * 1.0)
    assert kb.change(np.zeros(2), np.zeros(2)) == 0.0
    with pytest.raises(kb.KluError, match="shapes"):
        kb.change(np.zeros(2), np.zeros(3))


def test_blocks_and_verdict(tmp_path):
    after = copy.deepcopy(PARAMS)
    after["write"]["s_rise"] = [0.0, 0.2, 0.4036]          # 0.9 % of its swing
    after["strobe"]["t_outb"] = [3e-10, 3.2e-10 * 1.011]    # 1.1 %
    b = kb.read_point(_point(tmp_path, "b", PARAMS))
    a = kb.read_point(_point(tmp_path, "a", after, iters=900))
    text, verdict = kb.table(b, a, "klu")
    assert verdict["write"] and not verdict["strobe"] and verdict["vref"]
    assert kb.block_change(b, a, "strobe") == (pytest.approx(1.1), "strobe.t_outb")
    assert kb.block_change(a, b, "write")[1] == "write.s_rise"
    # two inverters of two devices each, the model card left out; 1000 then 900 iterations
    assert b.runs["vref"] == (1000, 4, False)
    assert "| vref | no / no | 0 % | v_ref | 1,000 | 900 | 4 |" in text
    assert "| strobe | no / no | 1.1 % | strobe.t_outb |" in text
    assert "on a tree of commit 1234567 with klu" in text
    assert "| eye_height_mv | 171.3 | 171.3 |" in text


def test_missing_and_garbled_inputs_fail(tmp_path):
    p = _point(tmp_path, "p", PARAMS)
    (tmp_path / "p" / "char" / "strobe" / "run.log").write_text("Total itrs = 5\n")
    with pytest.raises(kb.KluError, match="strobe/run.log: 0 lines"):
        kb.read_point(p)
    q = _point(tmp_path, "q", PARAMS)
    (tmp_path / "q" / "char" / "xtalk" / "run.log").unlink()
    with pytest.raises(kb.KluError, match="missing"):
        kb.read_point(q)
    r = _point(tmp_path, "r", PARAMS)
    (tmp_path / "r" / "model_params.json").write_text("{")
    with pytest.raises(kb.KluError, match="garbled"):
        kb.read_point(r)
    s = _point(tmp_path, "s", PARAMS)
    (tmp_path / "s" / "command.log").write_text("nothing\n")
    with pytest.raises(kb.KluError, match="no figures"):
        kb.read_point(s)
    with pytest.raises(kb.KluError, match="DIR@COMMIT"):
        kb.read_point(str(tmp_path / "p"))
    t = _point(tmp_path, "t", PARAMS)
    (tmp_path / "t" / "char" / "read" / "run.sp").write_text(".include nowhere.sp\n")
    with pytest.raises(kb.KluError, match="missing"):
        kb.read_point(t)


def test_klu_is_read_from_each_deck(tmp_path):
    p = _point(tmp_path, "k", PARAMS)
    deck = tmp_path / "k" / "char" / "strobe" / "run.sp"
    deck.write_text(deck.read_text() + ".options reltol=5e-3 klu\n")
    pt = kb.read_point(p)
    assert pt.runs["strobe"][2] and not pt.runs["vref"][2]
