"""Random noise and jitter of the receive path, from short ngspice runs at one corner.

Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs without KLU (`.options klu` breaks
`.noise`; no deck here sets it, and deck() refuses one that does) and is parsed strictly. Noise is
integrated from F_LO = 1 MHz (slower wander lies under the training's own time scale) to the top
of each sweep; every figure is an rms value.

Voltage noise, referred to the slicer input (outp - outn), the eye's own node:
  preamp  rx_preamp at its bias point with the pad at Vref: vref from the vref_dac at the trained
          code, both rx_slicer instances as load (clocks low, precharging), the pad behind the
          slice's termination and the DRAM's driver in parallel as one resistor (its thermal noise
          counts). `.noise v(outp, outn)` from F_LO to 1 THz: the output noise of the preamp, the
          Vref DAC, the slicers' devices and the pad's source (ngspice's per-device totals give
          each one's share). The band that matters is the one the slicer's aperture passes: the
          output noise density is weighted by |H(f)|^2, H the Fourier transform of the input
          pair's g_m(t) over its window (below) over its integral (H(0) = 1): a window of some
          5 ps passes the preamp's output noise, which rolls off only slowly above its 20 GHz,
          up to about 100 GHz.
  slicer  the StrongARM's input pair, integrating in saturation (first phase): with S_id =
          4 k T gamma g_m the channel noise of each input device, a window over which the pair
          integrates its differential current, and G = integral of g_m(t) dt over the window for
          each device (one transient of the slicer on a 4 GHz clock with its inputs at the
          preamp's output common mode behind 1 kohm, g_m(t) from the model's own operating
          variables), the input-referred variance is
              sigma^2 = 2 k T gamma (G_p + G_n) / ((G_p + G_n) / 2)^2,
          (the noise charge 2 k T gamma G of each device against the signal charge G v_in / 2 on
          each side). The window: from the clock's edge while the device conducts in saturation
          (v_ds >= v_dssat, current above 1 % of its peak). gamma = S_id / (4 k T g_m) of the same
          device alone, from `.noise` of its drain current at the bias of the window's largest
          g_m (white band, 3 to 30 GHz). Not in it: the latch's and the precharge's noise, which
          the first phase's gain divides down.
  noise_mv_rms = sqrt(preamp^2 + slicer^2), at the slicer input.

Jitter of the sampling clocks:
  delay line  strobe_delay at the trained code, stage by stage: its channel-connected stages from
          `in` to `out` (and to `outb`) are found from its netlist; each stage's input is held by a
          bench source (a voltage source on the net, its name through the instance's hierarchy)
          at the level that puts the stage's output at vdd/2, and `.noise` at the stage's output
          gives its own output noise from F_LO to 1 THz (its input is held, so no earlier stage's
          noise reaches it). Every third stage of each chain shares a deck; wherever a chain would
          run three stages free after a held input, a stage's output is held at 0, so that no long
          high-gain chain is left for the operating point. Each deck runs three times: first
          with the output of the stage after each measured stage (its follower) held at 0, a DC
          sweep of the held inputs' common base in 0.01 x vdd steps gives the levels (each
          measured output is then one stage's, so no chain of stages turns within a step; a gate
          draws no DC current, so its level is that of the circuit without the rail); then, on
          the circuit of the noise runs (no follower held), a sweep that reaches the operating
          point at those levels by continuation (wrnodev); then the noise runs from that
          operating point (.nodeset), each of which then converges at once. The followers are
          not held in the noise runs: a held follower has no gain, so its gate (the stage's load)
          loses its Miller part; held, they moved the stages' output noise by +1.7 to +68 % (ss,
          delay code 41).
          The stage's jitter is its output noise over its edge's slew at
          vdd/2, from one transient of the line at the code driven by the DRAM's strobe driver
          through the strobe's line as in the lane; the stages' jitter adds in rss along the
          chain (each edge passes each stage once).
  DRAM    the DRAM's strobe driver against its DQ drivers: DRAM_STROBE_JITTER_S, an assumption
          (the bench's DRAM model has no noise), not a measurement.
  jitter_ps_rms = sqrt(line^2 + DRAM^2), the worse of out and outb.
SI units: s, V, K.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import timing as lane
from meas.blocks import common as ch
from meas import ngspice

K_B = 1.380649e-23           # J/K
F_LO = 1e6                   # Hz, lower end of every noise integral
F_HI_PREAMP = 1e12           # Hz
F_HI_STAGE = 1e12            # Hz
PTS_PREAMP = 10              # points a decade
PTS_STAGE = 3
DRAM_STROBE_JITTER_S = 1.0e-12   # s rms: ASSUMED random jitter of the DRAM's strobe driver
                                 # against its DQ drivers (the bench's DRAM has no noise)
SLICER_CLK_T0 = 0.5e-9       # s, the slicer window run's clock edge (after the supply ramp)
SLICER_T_STOP = SLICER_CLK_T0 + 0.12e-9
SLICER_STEP = 0.2e-12        # s, its step and output grid (the window lasts some 5 ps)
STAGE_SWEEP = (0.3, 0.7, 1 / 100)    # x vdd: the held inputs' common sweep, start, stop, step
STAGE_STEPS_TO_LEVEL = 40            # steps of the second sweep, from the start to the levels
EDGE_T0 = 0.5e-9             # s, the slew run's measured launch (one period of warm-up before)


class NoiseError(RuntimeError):
    """A noise or jitter run gave no usable answer."""


def deck(text: str) -> str:
    """A deck as written, refused when it sets KLU (.noise is wrong under it)."""
    if re.search(r"^\s*\.options?\b[^\n]*\bklu\b", text, re.I | re.M):
        raise NoiseError("a noise deck sets KLU, which breaks .noise")
    return text


def temperature_k(header: Path) -> float:
    m = re.search(r"^\s*\.temp\s+(\S+)", Path(header).read_text(), re.M | re.I)
    if not m:
        raise NoiseError(f"{header} holds no .temp line")
    return float(m.group(1)) + 273.15


def parse_totals(text: str) -> dict[str, float]:
    """Every `onoise_total... = number` / `inoise_total... = number` line that ngspice prints for
    the integrated noise plot (V rms), the last one of each name."""
    out = {}
    for m in re.finditer(r"^\s*((?:o|i)noise_total\S*)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            out[m.group(1).lower()] = float(m.group(2))
        except ValueError as exc:
            raise NoiseError(f"garbled noise total: {m.group(0).strip()}") from exc
    return out


def blocks(totals: dict[str, float], prefixes: dict[str, tuple[str, ...]]) -> dict[str, float]:
    """rss of the per-device output totals (onoise_total_<device>, no generator suffix) grouped
    by the device's instance path; devices are recognised as names holding a dot or a prefix."""
    gens = ("_id", "_1overf", "_thermal", "_igs", "_igd", "_igb", "_igbs", "_igbd", "_rd",
            "_rs", "_rg", "_corl", "_shot")
    per = {}
    for k, v in totals.items():
        if not k.startswith("onoise_total_"):
            continue
        name = k[len("onoise_total_"):]
        if any(name.endswith(g) for g in gens):
            continue
        per[name] = v
    out = {b: 0.0 for b in prefixes}
    for name, v in per.items():
        for b, ps in prefixes.items():
            if any(p in name for p in ps):
                out[b] += v * v
                break
    return {b: float(np.sqrt(x)) for b, x in out.items()}


@dataclass
class Run:
    name: str
    log: str
    folder: Path
    cpu_s: float


def _run(c: ch.Corner, name: str, text: str) -> Run:
    import resource
    d = c.run_dir / "noise" / name
    d.mkdir(parents=True, exist_ok=True)
    p = d / "run.sp"
    p.write_text(deck(text))
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = ngspice.run(p, d / "run.log")
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    return Run(name, log, d, (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime))


def _code_levels(prefix: str, code: int) -> list[str]:
    return [f"xl_{prefix}{k} {prefix}{k} 0 bench_level level={{vdd*{b}}}"
            for k, b in enumerate(lane.code_bits(code))]


def _spectrum(path: Path) -> ngspice.Waveforms:
    """A wrdata file of a noise spectrum (frequency column first)."""
    w = ch.read_table(path)
    if np.any(np.diff(w.data[:, 0]) <= 0):
        raise NoiseError(f"{path}: frequency does not increase")
    return w


# ---------------------------------------------------------------------------------------------
# preamp

def deck_preamp(c: ch.Corner, vref_code: int, v_pad: float, r_pad: float) -> str:
    text = ch.netlist_text(c)
    L = ch.head(c, f"rx_preamp noise at its bias point: pad at {v_pad:.4f} V behind {r_pad:.2f} "
                 f"ohm, vref from vref_dac at code {vref_code}, both slicers (clocks low) as load",
                 [c.root / "bench/models/sources.sp"])
    L += ["Vdd vdd 0 {vdd}", "Vddq vddq 0 {vdd}",
          f"Vpad pad_s 0 dc {v_pad:.6g} ac 1", f"Rpad pad_s pad {r_pad:.6g}",
          "xl_en en 0 bench_level level={vdd} rs=100", "xl_ck sclk 0 bench_level level=0 rs=100"]
    L += _code_levels("c", vref_code)
    L.append(ch.instance("xdac", "vref_dac", {**{f"c{k}": f"c{k}" for k in range(6)},
                                              "vref": "vref", "vddq": "vddq", "vss": "0"}, text))
    L.append(ch.instance("xpre", "rx_preamp", {"pad": "pad", "vref": "vref", "en": "en",
                                               "outp": "outp", "outn": "outn", "vdd": "vdd",
                                               "vss": "0"}, text))
    for inst, q in (("xse", "even"), ("xso", "odd")):
        L.append(ch.instance(inst, "rx_slicer", {"inp": "outp", "inn": "outn", "clk": "sclk",
                                                 "q": q, "qb": q + "_b", "vdd": "vdd",
                                                 "vss": "0"}, text))
        L += [f"Cl_{q} {q} 0 {ch.Q_LOAD:g}", f"Cl_{q}_b {q}_b 0 {ch.Q_LOAD:g}"]
    L += [f"Cw_{n} {n} 0 {{cwire}}" for n in ["pad", "vref", "en", "outp", "outn", "sclk", "even",
                                               "even_b", "odd", "odd_b"]
          + [f"c{k}" for k in range(6)]]
    L += [".control", "set num_threads=1", "op", "print v(pad) v(vref) v(outp) v(outn)",
          f"noise v(outp,outn) Vpad dec {PTS_PREAMP} {F_LO:g} {F_HI_PREAMP:g} 1",
          "print all", "setplot previous", "set wr_singlescale", "set wr_vecnames",
          "wrdata spectrum.dat onoise_spectrum inoise_spectrum", "rusage all", "quit", ".endc",
          ".end", ""]
    return "\n".join(L)


@dataclass
class PreampNoise:
    out_rms: float            # V, at outp - outn over F_LO .. F_HI_PREAMP (ngspice's total)
    pad_rms: float            # V, the same referred to the pad (ngspice's input-referred total)
    by_block: dict            # V rms at outp - outn (ngspice's per-device totals, in rss):
                              # vref_dac, preamp, slicers, pad source
    f: np.ndarray             # Hz, the output noise spectrum's frequencies
    density: np.ndarray       # V/sqrt(Hz) at outp - outn
    v_cm: float               # V, the outputs' common mode at the bias point
    v_d: float                # V, outp - outn at the bias point
    gain: float               # |outp - outn| / v(pad) at F_LO
    f_3db: float              # Hz, where the gain falls to 1 / sqrt(2) of it
    share_above_3db: float    # fraction of the output noise power above f_3db


def preamp_noise(r: Run) -> PreampNoise:
    op = ngspice.parse_values(r.log, ["v(pad)", "v(vref)", "v(outp)", "v(outn)"])
    tot = parse_totals(r.log)
    for k in ("onoise_total", "inoise_total"):
        if k not in tot:
            raise NoiseError(f"preamp noise run printed no {k}")
    w = _spectrum(r.folder / "spectrum.dat")
    f, on, inn = w.data[:, 0], w["onoise_spectrum"], w["inoise_spectrum"]
    if np.any(on <= 0) or np.any(inn <= 0):
        raise NoiseError("preamp noise spectrum holds a value at or below zero")
    g = on / inn
    k3 = np.nonzero(g < g[0] / np.sqrt(2))[0]
    if k3.size == 0:
        raise NoiseError("the preamp's gain does not fall within the sweep")
    j = int(k3[0])
    lf = np.log10(f)
    f3 = 10 ** (lf[j - 1] + (lf[j] - lf[j - 1]) * (g[j - 1] - g[0] / np.sqrt(2))
                / (g[j - 1] - g[j]))
    p = on ** 2
    cum = np.concatenate([[0.0], np.cumsum(0.5 * (p[1:] + p[:-1]) * np.diff(f))])
    above = 1.0 - np.interp(f3, f, cum) / cum[-1]
    by = blocks(tot, {"vref_dac": ("xdac",), "preamp": ("xpre",), "slicers": ("xse", "xso"),
                      "pad source": ("rpad",)})
    return PreampNoise(out_rms=tot["onoise_total"], pad_rms=tot["inoise_total"], by_block=by,
                       f=f.copy(), density=on.copy(),
                       v_cm=0.5 * (op["v(outp)"] + op["v(outn)"]),
                       v_d=op["v(outp)"] - op["v(outn)"], gain=float(g[0]), f_3db=float(f3),
                       share_above_3db=float(above))


# ---------------------------------------------------------------------------------------------
# slicer

@dataclass
class PairDevice:
    name: str                 # instance name inside rx_slicer, lower case
    d: str                    # its drain and source nets
    s: str
    nfin: int


def slicer_pair(text: str) -> tuple[PairDevice, PairDevice]:
    """rx_slicer's two input devices (gated by inp and by inn), of equal fins."""
    body = _subckt_body(text, "rx_slicer")
    found = {}
    for ln in body:
        f = ln.split()
        if f and f[0][0].lower() == "n" and len(f) >= 6 and f[2].lower() in ("inp", "inn"):
            m = re.search(r"\bnfin\s*=\s*(\d+)", ln, re.I)
            if not m:
                raise NoiseError(f"rx_slicer: no nfin on {f[0]}")
            found[f[2].lower()] = PairDevice(f[0].lower(), f[1].lower(), f[3].lower(),
                                             int(m.group(1)))
    if set(found) != {"inp", "inn"} or found["inp"].nfin != found["inn"].nfin:
        raise NoiseError(f"rx_slicer: input pair not found as two equal devices ({found})")
    return found["inp"], found["inn"]


def deck_slicer(c: ch.Corner, v_cm: float, pair: tuple[PairDevice, PairDevice]) -> str:
    text = ch.netlist_text(c)
    L = ch.head(c, f"rx_slicer: the input pair's g_m over one evaluation, inputs at {v_cm:.4f} V "
                 "behind 1 kohm", [c.root / "bench/models/sources.sp"])
    L += ch.supplies(["vdd"])
    L += [f"Vcm cm 0 {v_cm:.6g}", "Rinp cm inp 1k", "Rinn cm inn 1k",
          f"xclk sclk 0 bench_clk per={2 * ch.UI:.6e} td={SLICER_CLK_T0 - ch.TR_SCLK / 2:.6e} "
          f"tr={ch.TR_SCLK:.6e} rs=100"]
    L.append(ch.instance("xse", "rx_slicer", {"inp": "inp", "inn": "inn", "clk": "sclk",
                                              "q": "q", "qb": "qb", "vdd": "vdd", "vss": "0"},
                         text))
    L += [f"Cl_q q 0 {ch.Q_LOAD:g}", f"Cl_qb qb 0 {ch.Q_LOAD:g}"]
    L += [f"Cw_{n} {n} 0 {{cwire}}" for n in ["inp", "inn", "sclk", "q", "qb"]]
    vecs = ["v(sclk)"]
    for dv in pair:
        vecs += [f"@n.xse.{dv.name}[gm]", f"@n.xse.{dv.name}[ids]", f"@n.xse.{dv.name}[vdssat]"]
    vecs += sorted({f"v(xse.{n})" for dv in pair for n in (dv.d, dv.s)})
    L += [".control", "set num_threads=1", "save " + " ".join(vecs),
          f"tran {SLICER_STEP:.3e} {SLICER_T_STOP:.6e} 0 {SLICER_STEP:.3e} uic", "rusage all",
          "linearize " + " ".join(vecs), "set wr_singlescale", "set wr_vecnames",
          "wrdata slicer.dat " + " ".join(vecs), "quit", ".endc", ".end", ""]
    return "\n".join(L)


def deck_gamma(c: ch.Corner, nfin: int, v_g: float, v_s: float, v_d: float) -> str:
    """One nmos_lvt of the pair's size at a bias, its drain current sensed by a 0 V source and
    made a voltage by a current-controlled source (noiseless) for `.noise`."""
    L = [f"* channel noise of one nmos_lvt, {nfin} fins, at vg {v_g:.4f} vs {v_s:.4f} "
         f"vd {v_d:.4f} V", f".include {c.header}"]
    L += [f"Vg g 0 dc {v_g:.6g} ac 1", f"Vs s 0 dc {v_s:.6g}", f"Vd dr 0 dc {v_d:.6g}",
          "Vm dr d 0", f"N1 d g s 0 nmos_lvt nfin={nfin}" + ngspice.junction(nfin), "H1 hout 0 Vm 1"]
    L += [".control", "set num_threads=1", "op", "print @n1[gm] @n1[ids]",
          "noise v(hout) Vg dec 10 3e9 3e10", "setplot previous", "set wr_singlescale",
          "set wr_vecnames", "wrdata spectrum.dat onoise_spectrum", "rusage all", "quit", ".endc",
          ".end", ""]
    return "\n".join(L)


@dataclass
class SlicerNoise:
    sigma: float              # V rms, input-referred
    gamma: float
    g_int: tuple              # F (S s) per device, over the window
    window: float             # s, the window's length (the inp device's)
    gm_peak: float            # S
    temp_k: float


@dataclass
class Window:
    g: float                  # F (S s), integral of g_m over the window
    length: float             # s
    k_peak: int               # index of the largest g_m in the run's record
    t: np.ndarray             # s, the window's instants
    gm: np.ndarray            # S


def slicer_window(w: ngspice.Waveforms, dv: PairDevice) -> Window:
    """One input device's window: from the clock's rising edge, the time it conducts (current
    above 1 % of its peak) in saturation (v_ds >= v_dssat, the model's own)."""
    t = w.t
    dev = dv.name
    gm, ids = w[f"@n.xse.{dev}[gm]"], w[f"@n.xse.{dev}[ids]"]
    sat = (w[f"v(xse.{dv.d})"] - w[f"v(xse.{dv.s})"]) >= w[f"@n.xse.{dev}[vdssat]"]
    edge = ch.rising_crossings(t, w["v(sclk)"], w["v(sclk)"].max() / 2, 0.0)
    if edge.size == 0:
        raise NoiseError("slicer window run: no rising clock edge")
    after = t >= edge[0]
    on = after & (ids > 0.01 * np.max(ids[after]))
    if not on.any():
        raise NoiseError(f"slicer window run: {dev} never conducts after the clock edge")
    k0 = int(np.argmax(on))
    k1 = k0
    while k1 + 1 < t.size and on[k1 + 1] and sat[k1 + 1]:
        k1 += 1
    if k1 - k0 < 2:
        raise NoiseError(f"slicer window run: {dev} is not in saturation while it conducts")
    sel = slice(k0, k1 + 1)
    return Window(g=float(np.trapezoid(gm[sel], t[sel])), length=float(t[k1] - t[k0]),
                  k_peak=k0 + int(np.argmax(gm[sel])), t=t[sel].copy(), gm=gm[sel].copy())


def gamma_of(r: Run, temp_k: float) -> float:
    op = ngspice.parse_values(r.log, ["@n1[gm]"])
    w = _spectrum(r.folder / "spectrum.dat")
    s = w["onoise_spectrum"] ** 2
    if np.any(s <= 0) or s.max() > 1.3 * s.min():
        raise NoiseError(f"channel noise is not white over 3 to 30 GHz ({s.min():.3g} to "
                         f"{s.max():.3g} A^2/Hz)")
    return float(np.mean(s) / (4 * K_B * temp_k * op["@n1[gm]"]))


def slicer_sigma(gamma: float, g_p: float, g_n: float, temp_k: float) -> float:
    if not (gamma > 0 and g_p > 0 and g_n > 0 and temp_k > 0):
        raise NoiseError("slicer noise needs gamma, both integrals and the temperature above 0")
    g = 0.5 * (g_p + g_n)
    return float(np.sqrt(2 * K_B * temp_k * gamma * (g_p + g_n)) / g)


def aperture(t: np.ndarray, gm: np.ndarray, f: np.ndarray) -> np.ndarray:
    """|H(f)| of the input pair's integration: the Fourier transform of g_m(t) over its window,
    divided by its integral G (so H(0) = 1): the weight the slicer gives its input at each
    frequency, the aperture."""
    g = np.trapezoid(gm, t)
    if not g > 0:
        raise NoiseError("the aperture's integral of g_m is not positive")
    ph = np.exp(-2j * np.pi * np.outer(f, t - t[0]))
    return np.abs(np.trapezoid(ph * gm[None, :], t, axis=1)) / g


def band_rms(f: np.ndarray, density: np.ndarray, weight: np.ndarray | None = None) -> float:
    """sqrt of the integral of density^2 (x weight^2) over f (trapezoids on the sweep's own
    points, in log f)."""
    p = density ** 2 * (1.0 if weight is None else weight ** 2)
    return float(np.sqrt(np.trapezoid(p * f, np.log(f))))


# ---------------------------------------------------------------------------------------------
# strobe delay line: stages and their noise

SUPPLIES = {"vdd", "vss", "0"}


@dataclass
class Device:
    name: str
    d: str
    g: str
    s: str


@dataclass
class Stage:
    nets: set
    devices: list
    inputs: set = field(default_factory=set)     # nets gating a device of the stage


def _subckt_body(text: str, cell: str) -> list[str]:
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\b.*?$(.*?)^\s*\.ends\b", joined,
                  re.M | re.I | re.S)
    if not m:
        raise NoiseError(f"the netlist holds no subcircuit {cell}")
    return [ln for ln in m.group(1).splitlines() if ln.strip() and not ln.lstrip().startswith("*")]


def stages(text: str, cell: str = "strobe_delay") -> list[Stage]:
    """The cell's channel-connected stages: transistors joined through their channels (drain to
    source) on nets that are not supplies; each with the nets it holds and those gating it."""
    devs = []
    for ln in _subckt_body(text, cell):
        f = ln.split()
        if f[0][0].lower() == "n":
            if len(f) < 6:
                raise NoiseError(f"{cell}: a transistor line with too few nodes: {ln.strip()}")
            devs.append(Device(f[0].lower(), f[1].lower(), f[2].lower(), f[3].lower()))
    parent = {}

    def find(x):
        while parent.setdefault(x, x) != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x
    for dv in devs:
        a, b = dv.d, dv.s
        if a not in SUPPLIES and b not in SUPPLIES:
            parent[find(a)] = find(b)
        for n in (a, b):
            if n not in SUPPLIES:
                find(n)
    groups = {}
    for dv in devs:
        nets = [n for n in (dv.d, dv.s) if n not in SUPPLIES]
        if not nets:
            continue
        root = find(nets[0])
        st = groups.setdefault(root, Stage(nets=set(), devices=[]))
        st.nets.update(nets)
        st.devices.append(dv)
        st.inputs.add(dv.g)
    return list(groups.values())


def path(sts: list[Stage], src: str, dst: str) -> list[tuple[Stage, str, str]]:
    """The shortest chain of stages from the net src to the stage holding dst: each as (stage,
    its input net on the chain, its output net that gates the next stage or is dst)."""
    start = [s for s in sts if src in s.inputs]
    prev = {id(s): None for s in start}
    queue = list(start)
    goal = None
    while queue:
        s = queue.pop(0)
        if dst in s.nets:
            goal = s
            break
        for t in sts:
            if id(t) not in prev and s.nets & t.inputs:
                prev[id(t)] = s
                queue.append(t)
    if goal is None:
        raise NoiseError(f"no chain of stages from {src} to {dst}")
    chain = [goal]
    while prev[id(chain[-1])] is not None:
        chain.append(prev[id(chain[-1])])
    chain.reverse()
    out = []
    for k, s in enumerate(chain):
        x = src if k == 0 else sorted(chain[k - 1].nets & s.inputs)[0]
        y = dst if k == len(chain) - 1 else sorted(s.nets & chain[k + 1].inputs)[0]
        out.append((s, x, y))
    return out


def _strobe_delay_loads(text: str) -> list[str]:
    """strobe_delay with its loads as in the characterisation's strobe run: both slicers' clocks
    and the demux's clock inverter, code and en through bench sources."""
    L = []
    for inst, ck, q in (("xse", "sclk", "even"), ("xso", "sclk_b", "odd")):
        L.append(ch.instance(inst, "rx_slicer", {"inp": "sp", "inn": "sn", "clk": ck, "q": q,
                                                 "qb": q + "_b", "vdd": "vdd", "vss": "0"},
                             text))
        L += [f"Cl_{q} {q} 0 {ch.Q_LOAD:g}", f"Cl_{q}_b {q}_b 0 {ch.Q_LOAD:g}"]
    L += ["Ndmx_p dmx_ck sclk vdd vdd pmos_lvt nfin=2 adej=1.782e-15 pdej=5.4e-8 asej=1.782e-15 psej=5.4e-8", "Ndmx_n dmx_ck sclk 0 0 nmos_lvt nfin=2 adej=1.782e-15 pdej=5.4e-8 asej=1.782e-15 psej=5.4e-8",
          "Cl_dmx dmx_ck 0 {cwire}", "xl_en en 0 bench_level level={vdd} rs=100",
          "xl_sp sp 0 bench_level level=0.56", "xl_sn sn 0 bench_level level=0.54"]
    L += [f"Cw_{n} {n} 0 {{cwire}}" for n in ["strobe", "sclk", "sclk_b", "en", "sp", "sn", "even",
                                               "even_b", "odd", "odd_b"]
          + [f"dl{k}" for k in range(6)]]
    return L


def _delay_instance(text: str) -> str:
    nets = {"in": "strobe", "out": "sclk", "outb": "sclk_b", "vdd": "vdd", "vss": "0",
            "en": "en"}
    nets.update({f"c{k}": f"dl{k}" for k in range(6)})
    return ch.instance("xdly", "strobe_delay", nets, text)


def _top(net: str) -> str:
    """The deck's name of one of strobe_delay's nets (its ports are wired to the deck's nets)."""
    ports = {"in": "strobe", "out": "sclk", "outb": "sclk_b"}
    return ports.get(net, f"xdly.{net}")


def stage_groups(chains: list[list[tuple[Stage, str, str]]]) -> list[dict]:
    """The decks of stage runs: deck g measures every stage k = g (mod 3) of every chain (its
    input held at the swept level; a held input shared by two chains, as n7 before the split, is
    one source). Along every chain, the output of the third stage after a held input is held at 0
    when the next stage's input is not held anyway, so that no free chain is longer than two
    stages. Returns [{'measure': [(x, y)], 'rail': [net]}], decks without a stage left out."""
    out = []
    for g in range(3):
        meas = []
        for chain in chains:
            for k, (_, x, y) in enumerate(chain):
                if k % 3 == g and (x, y) not in meas:
                    meas.append((x, y))
        if not meas:
            continue
        held = {x for x, _ in meas}
        rail = []
        for chain in chains:
            depth = None                       # stages since the last held input (None: at rest)
            for _, x, y in chain:
                if x in held:
                    depth = 0
                elif x in rail:
                    depth = None
                if depth is None:
                    continue
                depth += 1
                if depth >= 3 and y not in held and y not in rail:
                    rail.append(y)
                    depth = None
        out.append({"measure": meas, "rail": rail})
    return out


def _held(group: dict) -> list[str]:
    held = []
    for x, _ in group["measure"]:
        if x not in held:
            held.append(x)
    return held


def follower_rails(chains: list[list[tuple[Stage, str, str]]], group: dict) -> list[str]:
    """The nets held at 0 while the levels are found: along every chain, the output of the stage
    that follows each measured stage (the stage its output drives), left out where that net is
    held, railed or measured anyway. With them each measured output is one stage's, driven by its
    held input and loaded by its follower's gate, so the common sweep turns no chain of stages
    (whose gains multiply) at once; at DC a gate draws no current, so the level at which the
    output crosses vdd/2 is the same as in the circuit without these rails."""
    held = set(_held(group))
    measured = set(group["measure"])
    outputs = {y for _, y in group["measure"]}
    out = []
    for chain in chains:
        for k, (_, x, y) in enumerate(chain[:-1]):
            if (x, y) not in measured:
                continue
            z = chain[k + 1][2]
            if z in held or z in outputs or z in group["rail"] or z in out:
                continue
            out.append(z)
    return out


def _stage_circuit(c: ch.Corner, code: int, group: dict, levels: list[float] | None,
                   base: float | None = None, extra_rail: list[str] = ()) -> list[str]:
    """The stage decks' circuit: strobe_delay at the code with its loads; each held input a
    source Vh<k> (ac 1, the noise runs' input) on a common base Vb: without levels, Vb at the
    sweep's start and every Vh<k> at 0; with the levels, each Vh<k> at its level less the first
    one's and Vb at base (the first level unless given: every input then at its level); `in` at
    0 unless it is held; the group's rail
    nets and extra_rail at 0."""
    text = ch.netlist_text(c)
    held = _held(group)
    rail = list(group["rail"]) + [y for y in extra_rail if y not in group["rail"]]
    L = ch.head(c, f"strobe_delay stage noise at code {code}: held inputs " + ", ".join(held)
                 + ("; held at 0: " + ", ".join(rail) if rail else ""),
                 [c.root / "bench/models/sources.sp"])
    L += ["Vdd vdd 0 {vdd}", _delay_instance(text)] + _strobe_delay_loads(text)
    L += _code_levels("dl", code)
    if "in" not in held:
        L.append("Vin strobe 0 dc 0")
    if levels:
        base = levels[0] if base is None else base
    else:
        base = STAGE_SWEEP[0] * c.vdd
    L.append(f"Vb hb 0 dc {base:.9g}")
    for k, x in enumerate(held):
        L.append(f"Vh{k} {_top(x)} hb dc {levels[k] - levels[0] if levels else 0.0:.9g} ac 1")
    for k, y in enumerate(rail):
        L.append(f"Vr{k} {_top(y)} 0 dc 0")
    return L


def deck_stage_levels(c: ch.Corner, code: int, group: dict, followers: list[str]) -> str:
    """The first pass: with the followers' outputs (follower_rails) held at 0, a DC sweep of the
    base Vb (every held input on it) gives, for each held input, the level at which its stage's
    first output crosses vdd/2 (`meas`, printed as vh<k>)."""
    held = _held(group)
    first_y = {x: next(y for xx, y in group["measure"] if xx == x) for x in held}
    a, b, st = STAGE_SWEEP
    L = _stage_circuit(c, code, group, None, extra_rail=followers)
    L += [".control", "set num_threads=1",
          f"dc Vb {a * c.vdd:.6g} {b * c.vdd:.6g} {st * c.vdd:.6g}"]
    for k, x in enumerate(held):
        L.append(f"meas dc vh{k} when v({_top(first_y[x])})={c.vdd / 2:.6g} cross=1")
    L += ["rusage all", "quit", ".endc", ".end", ""]
    return "\n".join(L)


def stage_levels(r: Run, group: dict) -> list[float]:
    """The held levels of the first pass, V: vh<k> of each held input, which must lie inside the
    sweep (a failed measure prints none, and is an error)."""
    held = _held(group)
    try:
        lv = ngspice.parse_values(r.log, [f"vh{k}" for k in range(len(held))])
    except ngspice.SimulationError as exc:
        raise NoiseError(f"stage run {r.name}: no level found for every held input "
                         f"({', '.join(held)}): {exc}") from exc
    return [lv[f"vh{k}"] for k in range(len(held))]


def deck_stage_op(c: ch.Corner, code: int, group: dict, levels: list[float]) -> str:
    """The second pass, on the circuit of the noise runs (no follower held): each Vh<k> at its
    level less the first one's, a DC sweep runs the base from the sweep's start up to the first
    level in STAGE_STEPS_TO_LEVEL steps, so that its last point (reached by continuation from
    inputs at rest, where an operating point from scratch may fail) is the operating point at
    every level, which wrnodev writes for the noise runs' .nodeset."""
    start = min(STAGE_SWEEP[0] * c.vdd, levels[0] - 0.05 * c.vdd)
    L = _stage_circuit(c, code, group, levels, base=start)
    step = (levels[0] - start) / STAGE_STEPS_TO_LEVEL
    L += [".control", "set num_threads=1",
          f"dc Vb {start:.9g} {levels[0]:.9g} {step:.9g}",
          "wrnodev nodes.txt", "rusage all", "quit", ".endc", ".end", ""]
    return "\n".join(L)


def stage_nodeset(r: Run) -> list[str]:
    """The second pass's last operating point as .nodeset lines (the circuit's own nodes; the
    devices' inner nodes are left to the solver)."""
    p = r.folder / "nodes.txt"
    if not p.is_file():
        raise NoiseError(f"stage run {r.name} wrote no node voltages")
    ns = []
    for ln in p.read_text().splitlines():
        m = re.match(r"^\.ic\s+v\((\S+)\)\s*=\s*(\S+)\s*$", ln.strip(), re.I)
        if m and "#" not in m.group(1):
            ns.append(f".nodeset v({m.group(1)})={float(m.group(2)):.9g}")
    if not ns:
        raise NoiseError(f"stage run {r.name}: no node voltages in {p}")
    return ns


def deck_stages(c: ch.Corner, code: int, group: dict, levels: list[float],
                nodeset: list[str]) -> str:
    """The second pass: the held inputs at their levels, the first pass's operating point as
    .nodeset (so that each run's operating point converges at once), the measured outputs
    printed at it, and `.noise` at each measured output with its held input as the input
    source."""
    held = _held(group)
    L = _stage_circuit(c, code, group, levels) + nodeset
    L += [".control", "set num_threads=1", "op", "echo outputs",
          "print " + " ".join(f"v({_top(y)})" for _, y in group["measure"]), "echo end outputs"]
    for x, y in group["measure"]:
        k = held.index(x)
        L += [f"echo stage {x} {y}",
              f"noise v({_top(y)}) Vh{k} dec {PTS_STAGE} {F_LO:g} {F_HI_STAGE:g}",
              "print onoise_total", f"echo end {x} {y}"]
    L += ["rusage all", "quit", ".endc", ".end", ""]
    return "\n".join(L)


def stage_noise(r: Run, group: dict, vdd: float) -> dict[tuple[str, str], float]:
    """V rms at each measured stage's output, which must sit within 10 % of vdd of vdd/2."""
    m = re.search(r"^outputs\s*$(.*?)^end outputs\s*$", r.log, re.M | re.S)
    if not m:
        raise NoiseError(f"stage noise run {r.name}: no operating point printed")
    outs = ngspice.parse_values(m.group(1), [f"v({_top(y)})" for _, y in group["measure"]])
    for name, v in outs.items():
        if abs(v - vdd / 2) > 0.1 * vdd:
            raise NoiseError(f"stage run {r.name}: {name} = {v:.4f} V, not at vdd/2")
    out = {}
    for x, y in group["measure"]:
        m = re.search(rf"^stage {re.escape(x)} {re.escape(y)}\s*$(.*?)^end {re.escape(x)} "
                      rf"{re.escape(y)}\s*$", r.log, re.M | re.S)
        if not m:
            raise NoiseError(f"stage noise run {r.name}: no output for the stage {x} -> {y}")
        out[(x, y)] = ngspice.parse_values(m.group(1), ["onoise_total"])["onoise_total"]
    return out


def deck_edges(c: ch.Corner, code: int, nets: list[str], t_stop: float) -> str:
    """strobe_delay at the code with its loads, the strobe from the DRAM's strobe driver through
    its line (as the characterisation's strobe run): one period of warm-up, then the launch at
    EDGE_T0 (rising) and UI later (falling); the output on the 1 ps grid."""
    text = ch.netlist_text(c)
    L = ch.head(c, f"strobe_delay edges at code {code}: slews along the chains",
                 ch.models(c))
    L += ch.supplies(["vdd"]) + [_delay_instance(text)] + _strobe_delay_loads(text)
    L += _code_levels("dl", code)
    L += ["Vdqs vddq_dqs 0 pwl(0 0 " + f"{lane.T_RAMP:.3e}" + " {vdd})",
          f"xstrobe dqs_data 0 bench_clk per={2 * ch.UI:.6e} "
          f"td={EDGE_T0 - 2 * ch.UI - ch.TR_STROBE / 2:.6e} tr={ch.TR_STROBE:.6e} rs=100",
          "xdqs d_dqs dqs_data vddq_dqs 0 dqs_end ron=40", "xsline strobe d_dqs strobe_line"]
    waves = [f"v({_top(n)})" for n in nets]
    L += [".control", "set num_threads=1", "save " + " ".join(waves),
          f"tran {ch.STEP:.3e} {t_stop:.6e} 0 {ch.STEP:.3e} uic", "rusage all",
          "linearize " + " ".join(waves), "set wr_singlescale", "set wr_vecnames",
          "wrdata edges.dat " + " ".join(waves), "quit", ".endc", ".end", ""]
    return "\n".join(L)


def chain_slews(w: ngspice.Waveforms, chain: list[tuple[Stage, str, str]], t_launch: float,
                vdd: float) -> list[float]:
    """|dv/dt| (V/s) at vdd/2 of each stage's output along the chain, for the edge that the
    launch at t_launch sends down it: each output's first crossing after the previous one's."""
    t = w.t
    prev = t_launch
    out = []
    for _, _, y in chain:
        v = w[f"v({_top(y)})"]
        s = v - vdd / 2
        k = np.nonzero(((s[:-1] < 0) != (s[1:] < 0)) & (t[:-1] > prev))[0]
        if k.size == 0:
            raise NoiseError(f"edge run: {y} does not cross vdd/2 after {prev:.4g} s")
        i = int(k[0])
        tc = t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i])
        lo, hi = max(i - 1, 0), min(i + 2, t.size - 1)
        slew = abs((v[hi] - v[lo]) / (t[hi] - t[lo]))
        if not slew > 0:
            raise NoiseError(f"edge run: no slew at {y}")
        out.append(float(slew))
        prev = tc
    return out


@dataclass
class LineJitter:
    sigma: dict               # s rms, by output ('out', 'outb')
    stages: dict              # by output: [(input, output, V rms, V/s, s rms)]


# ---------------------------------------------------------------------------------------------
# all of it

@dataclass
class NoiseResult:
    preamp: PreampNoise
    preamp_aperture_rms: float   # V, the preamp's output noise through the slicer's aperture
    slicer: SlicerNoise
    line: LineJitter
    noise_v_rms: float        # V rms at the slicer input: preamp and slicer in rss
    dram_jitter_s: float      # s rms, assumed
    jitter_s_rms: float       # s rms, line (the worse output) and the DRAM's in rss
    r_pad: float
    cpu_s: dict


@dataclass
class Front:
    """The receive front's noise, which the delay code does not touch (at one Vref code)."""
    preamp: PreampNoise
    preamp_aperture_rms: float   # V
    slicer: SlicerNoise
    cpu_s: dict


def front(c: ch.Corner, vref_code: int, v_pad: float, r_pad: float) -> Front:
    """The preamp's, the slicer's and gamma's runs at the corner c and the Vref code; v_pad the
    Vref DAC's level at the code (the preamp's bias point), r_pad the pad's source resistance."""
    text = ch.netlist_text(c)
    cpu = {}
    temp = temperature_k(c.header)
    r = _run(c, "preamp", deck_preamp(c, vref_code, v_pad, r_pad))
    cpu["preamp"] = r.cpu_s
    pre = preamp_noise(r)
    if abs(pre.v_d) > 0.05:
        raise NoiseError(f"the preamp is not at its bias point: outp - outn = {pre.v_d:.4f} V")
    dp, dn = slicer_pair(text)
    r = _run(c, "slicer", deck_slicer(c, pre.v_cm, (dp, dn)))
    cpu["slicer"] = r.cpu_s
    w = ngspice.read_wrdata(r.folder / "slicer.dat", t_end=SLICER_T_STOP, step=SLICER_STEP)
    wp, wn = slicer_window(w, dp), slicer_window(w, dn)
    k_pk = wp.k_peak
    # gamma at the bias of the inp device at its largest g_m in the window
    r = _run(c, "gamma", deck_gamma(c, dp.nfin, pre.v_cm, float(w[f"v(xse.{dp.s})"][k_pk]),
                                    float(w[f"v(xse.{dp.d})"][k_pk])))
    cpu["gamma"] = r.cpu_s
    gam = gamma_of(r, temp)
    sl = SlicerNoise(sigma=slicer_sigma(gam, wp.g, wn.g, temp), gamma=gam, g_int=(wp.g, wn.g),
                     window=wp.length, gm_peak=float(w[f"@n.xse.{dp.name}[gm]"][k_pk]),
                     temp_k=temp)
    h_ap = aperture(wp.t, wp.gm, pre.f)
    return Front(preamp=pre, preamp_aperture_rms=band_rms(pre.f, pre.density, h_ap), slicer=sl,
                 cpu_s=cpu)


def measure(c: ch.Corner, vref_code: int, delay_code: int, v_pad: float, r_pad: float,
            t_out: float, t_outb: float, fr: Front | None = None) -> NoiseResult:
    """Every run above at the corner c, at the trained Vref and delay codes; v_pad the Vref DAC's
    level at the code (the preamp's bias point), r_pad the pad's source resistance, t_out and
    t_outb the line's delays at the code from the strobe's launch (the lane model's; they set
    how long the edge run lasts). fr: the front's runs (front()) at the same corner, Vref code,
    v_pad and r_pad, when made already (a sweep over the delay codes makes them once)."""
    text = ch.netlist_text(c)
    if fr is None:
        fr = front(c, vref_code, v_pad, r_pad)
    cpu = dict(fr.cpu_s)
    pre, pre_ap, sl = fr.preamp, fr.preamp_aperture_rms, fr.slicer
    sts = stages(text)
    chains = {o: path(sts, "in", o) for o in ("out", "outb")}
    noise_at = {}
    cpu["line stages"] = 0.0
    for k, gr in enumerate(stage_groups(list(chains.values()))):
        fol = follower_rails(list(chains.values()), gr)
        r = _run(c, f"stages{k}_levels", deck_stage_levels(c, delay_code, gr, fol))
        cpu["line stages"] += r.cpu_s
        levels = stage_levels(r, gr)
        r = _run(c, f"stages{k}_op", deck_stage_op(c, delay_code, gr, levels))
        cpu["line stages"] += r.cpu_s
        nodeset = stage_nodeset(r)
        r = _run(c, f"stages{k}", deck_stages(c, delay_code, gr, levels, nodeset))
        cpu["line stages"] += r.cpu_s
        noise_at.update(stage_noise(r, gr, c.vdd))
    nets = sorted({y for ch_ in chains.values() for _, _, y in ch_})
    t_stop = EDGE_T0 + ch.UI + max(t_out, t_outb) + 60e-12
    r = _run(c, "edges", deck_edges(c, delay_code, nets, t_stop))
    cpu["line edges"] = r.cpu_s
    w = ngspice.read_wrdata(r.folder / "edges.dat", t_end=t_stop, step=ch.STEP)
    sig, det = {}, {}
    for o, chain in chains.items():
        t_launch = EDGE_T0 + (0.0 if o == "out" else ch.UI)   # out: rising launch; outb: falling
        slews = chain_slews(w, chain, t_launch, c.vdd)
        rows = []
        for (st, x, y), sr in zip(chain, slews):
            vn = noise_at[(x, y)]
            rows.append((x, y, vn, sr, vn / sr))
        det[o] = rows
        sig[o] = float(np.sqrt(sum(rw[4] ** 2 for rw in rows)))
    line = LineJitter(sigma=sig, stages=det)
    noise = float(np.hypot(pre_ap, sl.sigma))
    jit = float(np.hypot(max(sig.values()), DRAM_STROBE_JITTER_S))
    return NoiseResult(preamp=pre, preamp_aperture_rms=pre_ap, slicer=sl, line=line,
                       noise_v_rms=noise,
                       dram_jitter_s=DRAM_STROBE_JITTER_S, jitter_s_rms=jit, r_pad=r_pad, cpu_s=cpu)
