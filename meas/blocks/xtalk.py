"""The crosstalk run: the channel and the DRAM model alone (no transistors), one copy wired as on a
read and one as on a write, the slice's termination and driver as resistors to VDDQ whose values
the read and write runs' settled levels give (slice_equivalents): each neighbour's falling and
rising edge alone, at the victim's pad (read copy) and DRAM pin (write copy); then the victim's own
falling read edge, set against the read run's fit.
"""
from __future__ import annotations

import numpy as np

from meas.blocks.common import (N_TAPS, STEP, UI, CharacterisationError, Corner, level_before,
                                models, record_window, run_block, RunCost)
from model import timing as lane
from model.params import Crosstalk, EdgePair


XTALK_N_UI = N_TAPS         # UI of each crosstalk record (the edge responses' length)
XTALK_OWN_UI = 8            # UI of the victim's own falling edge, the check of the termination's
                            # equivalent against the read run
XTALK_T0 = 0.3e-9           # s, first edge (the run starts from its operating point)
XTALK_T_MAX = 2e-12         # s, largest time step of the crosstalk run (output on the 1 ps grid)
XTALK_NEIGHBOURS = ("a1", "a2")
# (neighbour, 0 falling / 1 rising); every line rests high (idle 1) and each edge has XTALK_N_UI UI
# to itself; then the victim's own falling edge on the read copy (the check of the termination's
# equivalent, not used by the model)
XTALK_EDGES = [(nb, d) for nb in XTALK_NEIGHBOURS for d in (0, 1)]
XTALK_T_OWN = XTALK_T0 + len(XTALK_EDGES) * XTALK_N_UI * UI
XTALK_T_STOP = XTALK_T_OWN + XTALK_OWN_UI * UI + 0.1e-9
R_DRAM_ON = 34.0            # ohm, the DRAM model's driver (pod_end ron), as in the read run
R_DRAM_TT = 40.0            # ohm, the DRAM model's termination (pod_end rtt), as in the write run


def xtalk_edge_time(k: int) -> float:
    """Bit boundary (50 % instant of the source's edge) of the k-th edge of XTALK_EDGES."""
    return XTALK_T0 + k * XTALK_N_UI * UI


def slice_equivalents(read: EdgePair, write: EdgePair, vdd: float) -> tuple[float, float]:
    """(r_term, r_drive), ohm: the slice's termination on reads and its driver on writes as
    resistors to VDDQ, from the settled levels of the read and write runs: on a read the DRAM's
    34 ohm pull-down against the termination gives v_lo = VDDQ x 34 / (34 + r_term); on a write the
    driver's pull-down against the DRAM's 40 ohm gives v_lo = VDDQ x r_drive / (r_drive + 40). The
    pull-up legs, calibrated to the same impedance by ZQ, take the pull-down's value. The
    channel's DC resistance (under 0.5 ohm a line) is left out."""
    if not 0 < read.v_lo < vdd or not 0 < write.v_lo < vdd:
        raise CharacterisationError(f"settled low levels {read.v_lo:.4f} V (read) and "
                                    f"{write.v_lo:.4f} V (write) are not inside 0 .. {vdd} V")
    r_term = R_DRAM_ON * (vdd - read.v_lo) / read.v_lo
    r_drive = R_DRAM_TT * write.v_lo / (vdd - write.v_lo)
    for name, r in (("termination", r_term), ("driver", r_drive)):
        if not 10.0 <= r <= 200.0:
            raise CharacterisationError(f"the slice's {name} equivalent of {r:.1f} ohm is not a "
                                        "plausible impedance")
    return r_term, r_drive


def deck_crosstalk(c: Corner, r_term: float, r_drive: float) -> str:
    """Each neighbour's falling and rising edge, alone, at the victim: two copies of the channel,
    one wired as on a read, one as on a write, each neighbour's two ends a pod_end of its own as
    in the lane bench; the slice's ends are resistors to VDDQ (r_term on
    reads, r_drive on writes, slice_equivalents) behind the channel's own 200 fF pads.
      read copy (suffix r): the victim's DRAM end drives a steady 1 (34 ohm, the read burst's
        idle level), its controller end is r_term; each neighbour is driven from its DRAM end
        (34 ohm) and terminated at its controller end (40 ohm); v(pad_r) is the victim's pad.
      write copy (suffix w): the victim's controller end is r_drive (holding a 1), its DRAM end
        terminates (40 ohm); each neighbour is driven from its controller end (40 ohm) and
        terminated at its DRAM end (40 ohm); v(d_dq_w) is the victim's DRAM pin.
    The data sources are those of the lane bench (PWL behind 100 ohm, 20 ps edges); the edges of
    XTALK_EDGES follow one another XTALK_N_UI UI apart, a1's and a2's in both copies at once, then
    the victim's own falling read edge from its DRAM end at XTALK_T_OWN. The run starts from its
    operating point (no transistors, so ngspice finds it at once), at a largest step of
    XTALK_T_MAX with its output on the 1 ps grid."""
    L = [f"* crosstalk: each neighbour's edges at the victim, channel and DRAM model only (no "
         f"transistors); the slice's termination {r_term:.2f} ohm (reads) and driver "
         f"{r_drive:.2f} ohm (writes) as resistors to VDDQ", f".include {c.header}"]
    L += [f".include {p}" for p in models(c)]
    L.append("Vvddq vddq 0 {vdd}")
    changes = {nb: [] for nb in XTALK_NEIGHBOURS + ("dq",)}
    for k, (nb, d) in enumerate(XTALK_EDGES):
        changes[nb].append((xtalk_edge_time(k), d * c.vdd))
    changes["dq"].append((XTALK_T_OWN, 0.0))

    def data(name: str, nb: str) -> list[str]:
        return [f"V{name} {name}_s 0 " + lane.pwl(c.vdd, changes[nb], lane.TR_DATA),
                f"R{name} {name}_s {name} {lane.R_DATA:g}"]
    L += ["xl_on on 0 bench_level level={vdd} rs=100", "xl_off off 0 bench_level level=0 rs=100",
          "xl_one one 0 bench_level level={vdd} rs=100"]
    # read copy
    L += ["xchr pad_r c_a1_r c_a2_r d_dq_r d_a1_r d_a2_r channel",
          f"Rterm_r pad_r vddq {r_term:.6g}"]
    L += data("dq_r_data", "dq")
    L.append("xdram_r d_dq_r dq_r_data on vddq 0 pod_end ron=34 rtt=40")
    for nb in XTALK_NEIGHBOURS:
        L += data(f"{nb}_r_data", nb)
        L += [f"x{nb}c_r c_{nb}_r one off vddq 0 pod_end ron=40 rtt=40",
              f"x{nb}d_r d_{nb}_r {nb}_r_data on vddq 0 pod_end ron=34 rtt=40"]
    # write copy
    L += ["xchw pad_w c_a1_w c_a2_w d_dq_w d_a1_w d_a2_w channel",
          f"Rdrv_w pad_w vddq {r_drive:.6g}",
          "xdram_w d_dq_w one off vddq 0 pod_end ron=34 rtt=40"]
    for nb in XTALK_NEIGHBOURS:
        L += data(f"{nb}_w_data", nb)
        L += [f"x{nb}c_w c_{nb}_w {nb}_w_data on vddq 0 pod_end ron=40 rtt=40",
              f"x{nb}d_w d_{nb}_w one off vddq 0 pod_end ron=34 rtt=40"]
    # from the operating point (no transistors: it is found at once), unlike the other runs
    waves = ["v(pad_r)", "v(d_dq_w)"]
    L += [".options klu", ".control", "set num_threads=1",
          "save " + " ".join(w[2:-1] for w in waves),
          f"tran {STEP:.3e} {XTALK_T_STOP:.6e} 0 {XTALK_T_MAX:.3e}", "rusage all",
          "linearize " + " ".join(waves), "set wr_singlescale", "set wr_vecnames",
          "wrdata xtalk.dat " + " ".join(waves), "quit", ".endc", ".end", ""]
    return "\n".join(L)


def crosstalk_responses(t: np.ndarray, v_read: np.ndarray, v_write: np.ndarray, r_term: float,
                        r_drive: float) -> tuple[Crosstalk, np.ndarray]:
    """The crosstalk records of deck_crosstalk's run, and the victim's own falling read edge of the
    equivalent (XTALK_OWN_UI UI, to set against the read run's). Each record is the victim's
    voltage less its level in the 30 ps before the edge, XTALK_N_UI UI from the neighbour's bit
    boundary. The lines' slow loss branches leave a tail: over the record's last 100 ps it must
    lie within 0.05 mV, or 5 % of the record's peak, of zero, else the run is an error; what is
    left is taken out by a ramp from 0 at the edge to the end value at the record's end, so that
    the record ends at 0 (model.superposition holds it there)."""
    n = int(round(XTALK_N_UI * UI / STEP))
    m = int(round(100e-12 / STEP))
    recs = {}
    for path, v in (("read", v_read), ("write", v_write)):
        for k, (nb, d) in enumerate(XTALK_EDGES):
            t_e = xtalk_edge_time(k)
            s = record_window(t, v, t_e, n) - level_before(t, v, t_e - 30e-12, 30e-12)
            peak = float(np.max(np.abs(s)))
            tail = s[-m:]
            if np.max(np.abs(tail)) > max(0.05e-3, 0.05 * peak):
                raise CharacterisationError(
                    f"crosstalk of {nb} ({'rising' if d else 'falling'}) on the {path} path has "
                    f"not settled: {np.max(np.abs(tail)) * 1e3:.3f} mV of a {peak * 1e3:.3f} mV "
                    f"peak after {XTALK_N_UI} UI")
            recs[(path, nb, d)] = s - float(s[-1]) * np.arange(n) / (n - 1)

    def rows(path: str, d: int) -> np.ndarray:
        return np.array([recs[(path, nb, d)] for nb in XTALK_NEIGHBOURS])
    x = Crosstalk(dt=STEP, neighbours=list(XTALK_NEIGHBOURS), read_rise=rows("read", 1),
                  read_fall=rows("read", 0), write_rise=rows("write", 1),
                  write_fall=rows("write", 0), r_term=r_term, r_drive=r_drive)
    own = record_window(t, v_read, XTALK_T_OWN, int(round(XTALK_OWN_UI * UI / STEP))) \
        - level_before(t, v_read, XTALK_T_OWN - 30e-12, 30e-12)
    return x, own


def own_edge_rms(own_fall: np.ndarray, read: EdgePair) -> float:
    """V, rms difference of the equivalent's own falling read edge and the read run's fitted one
    over the own record's length."""
    n = own_fall.size
    if read.s_fall.size < n:
        raise CharacterisationError("the read run's falling edge is shorter than the check")
    return float(np.sqrt(np.mean((own_fall - read.s_fall[:n]) ** 2)))


def measure(c: Corner, read: EdgePair, write: EdgePair) -> tuple[Crosstalk, RunCost]:
    """Each neighbour's edges at the victim, with the slice's ends from the read and write runs'
    fits; own_read_rms set from the victim's own edge against read."""
    r_term, r_drive = slice_equivalents(read, write, c.vdd)
    _, wf, cost = run_block(c, "xtalk", deck_crosstalk(c, r_term, r_drive), "xtalk.dat",
                            XTALK_T_STOP)
    xtalk, own = crosstalk_responses(wf.t, wf["v(pad_r)"], wf["v(d_dq_w)"], r_term, r_drive)
    xtalk.own_read_rms = own_edge_rms(own, read)
    return xtalk, cost
