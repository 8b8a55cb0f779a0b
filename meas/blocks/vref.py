"""The Vref run: vref_dac (the preamp's gate as load), a DC sweep of a code source whose bits drive
the code pins through 1 kohm: vref at each of the 64 codes.
"""
from __future__ import annotations

import numpy as np

from meas.blocks.common import (CharacterisationError, Corner, head, instance, netlist_text,
                                run_block, RunCost)


VREF_OPTIONS = "noopiter itl2=10"   # the sweep's .options (below); the Sparse solver, not KLU:
# under KLU the sweep lost code 62 at ss (gmin and source stepping and the transient operating
# point failed: "Timestep too small; vcode = 62"; the offset and delay benches' cost page,
# section KLU in the block runs), where Sparse runs through


def deck_vref(c: Corner) -> str:
    text = netlist_text(c)
    L = head(c, "vref_dac: vref at each code (DC sweep of the code), preamp gate as load",
             [c.root / "bench/models/sources.sp"])
    L += ["Vdd vdd 0 {vdd}", "Vddq vddq 0 {vdd}", "Vcode code 0 0", "Rcode code 0 1meg"]
    for k in range(6):
        L += [f"Bc{k} c{k}_s 0 V = {{vdd}} * (floor(V(code) / {2 ** k} + 0.01) - "
              f"2 * floor(V(code) / {2 ** (k + 1)} + 0.005))",
              f"Rc{k} c{k}_s c{k} 1k"]
    L.append(instance("xdac", "vref_dac", {**{f"c{k}": f"c{k}" for k in range(6)},
                                           "vref": "vref", "vddq": "vddq", "vss": "0"}, text))
    L += ["xl_pad pad 0 bench_level level=0.5", "xl_en en 0 bench_level level={vdd}"]
    L.append(instance("xpre", "rx_preamp", {"pad": "pad", "vref": "vref", "en": "en",
                                            "outp": "outp", "outn": "outn", "vdd": "vdd",
                                            "vss": "0"}, text))
    L += [f"Cw_{n} {n} 0 {{cwire}}" for n in ["vref", "pad", "en", "outp", "outn"]
          + [f"c{k}" for k in range(6)]]
    # every code's point needs gmin stepping: a direct attempt of 10 iterations (not 50) before it,
    # and none before the first point (the levels moved by 0.02 uV at tt, at 70 % of the CPU)
    L += [f".options {VREF_OPTIONS}"]
    L += [".control", "set num_threads=1", "save code vref", "dc Vcode 0 63 1", "rusage all",
          "let vc = v(code)",
          "let vr = v(vref)", "set wr_singlescale", "set wr_vecnames", "wrdata vref.dat vc vr",
          "quit", ".endc", ".end", ""]
    return "\n".join(L)


def vref_levels(vc: np.ndarray, vr: np.ndarray) -> np.ndarray:
    codes = np.round(vc).astype(int)
    if codes.size != 64 or not np.array_equal(codes, np.arange(64)):
        raise CharacterisationError(f"vref sweep gave codes {codes[:5]}... ({codes.size} points)")
    return np.asarray(vr, dtype=float)


def measure(c: Corner) -> tuple[np.ndarray, RunCost]:
    """V, vref at every code 0..63."""
    _, wf, cost = run_block(c, "vref", deck_vref(c), "vref.dat", None)
    return vref_levels(wf["vc"], wf["vr"]), cost
