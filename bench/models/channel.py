"""The bench's channel model: three coupled RLGC ladders (package, board trace, module connector).

Generator: `python -m bench.models.channel` writes bench/models/channel.sp (the subcircuit `channel` and
`.param chan_flight`) and, with `--plot`, docs/plots/channel_loss.png from an .ac run of that file.

Each line of each segment is cut into sections of equal delay (5 ps). A section is a series branch
(a skin-effect R-L ladder and the external inductance, coupled to the neighbours' by K elements; the
segment's DC resistance sits in its first section only, one node a segment instead of one a section)
and a shunt branch at its far node (capacitance to ground, coupling capacitance to each
neighbour, and dielectric-loss series-RC branches), with the shunt capacitances split half to each
end node (a pi section). The skin ladder is a chain of parallel R-L pairs, whose resistance rises as
(f/fk)^2 / (1 + (f/fk)^2) around each corner fk; their amplitudes are fitted (non-negative least
squares, relative error) to R_ac(f) proportional to sqrt(f) from 100 MHz to 20 GHz. The dielectric
branches are series R-C pairs with the same shape of conductance, fitted to G(f) = 2 pi f C tan(delta)
over the same band. The reactive parts the pairs add (internal inductance, extra low-frequency
capacitance) are taken off the external L and the main C so that each line has its impedance Z0 and
its delay at 4 GHz. The victim has three skin pairs and three dielectric branches a section, each
neighbour two of each: under a thousand nodes in all, so that a 40 ns transient at 1 ps steps stays
light next to the lane's transistors.

SI units throughout: ohm, henry, farad, siemens, second, hertz.
"""

from __future__ import annotations

import argparse
import dataclasses
import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "bench" / "models" / "channel.sp"
PLOT = ROOT / "docs" / "plots" / "channel_loss.png"

F_REF = 4e9  # Hz: the frequency at which Z0, delay and the loss row are defined
F_FIT = (100e6, 20e9)  # Hz: the band over which skin and dielectric loss follow their laws
# Corner frequencies of the R-L pairs and R-C branches: minimax sets for sqrt(f) and f over F_FIT
# (found by a Nelder-Mead search over log-corners). The victim has three of each (worst fit error
# 3.7 % for sqrt(f), 5.1 % for f); the neighbours, which only carry the aggressors' signals, two of
# each (17 % and 23 %), to keep the transient light.
SKIN_CORNERS = {"dq": (80.4e6, 1.019e9, 10.16e9), "a": (131.8e6, 4.533e9)}
DIEL_CORNERS = {"dq": (134.6e6, 1.414e9, 14.86e9), "a": (256.5e6, 7.797e9)}
LINES = ("dq", "a1", "a2")  # victim first, then its two neighbours


@dataclasses.dataclass(frozen=True)
class Segment:
    """One uniform piece of the three coupled lines.

    Z0: victim impedance at F_REF with the neighbours quiet (ohm); T: delay (s); R_dc: DC resistance of
    one line (ohm); R_ac: skin resistance of one line at F_REF above R_dc (ohm); tan_d: loss tangent;
    k_L: inductive coupling factor to each neighbour; k_C: coupling capacitance as a share of a line's
    total capacitance, to each neighbour; n: number of sections; length: physical length (m), which
    only sets the per-metre values the netlist's header reports.
    """

    name: str
    length: float
    Z0: float
    T: float
    R_dc: float
    R_ac: float
    tan_d: float
    k_L: float
    k_C: float
    n: int


@dataclasses.dataclass(frozen=True)
class Channel:
    """The three segments in series, controller side first, and the pad capacitance at each end."""

    segments: tuple[Segment, ...]
    C_pad: float = 200e-15

    @property
    def chan_flight(self) -> float:
        """Pad-to-pad flight time of the victim (s): the segments' delays, plus the delay each pad
        capacitance adds in the 40 ohm reference (Z0 C / 2 with Z0 = 40 ohm at each end)."""
        return sum(s.T for s in self.segments) + 2 * 0.5 * 40.0 * self.C_pad

    @property
    def n_sections(self) -> int:
        return sum(s.n for s in self.segments)


# The channel the lane runs: package, board trace, module connector, 5 ps a section. Board: a narrow
# 40 ohm microstrip of 35 mm at 6.3 ps/mm on a lossy laminate (tan delta 0.03), whose conductor loss
# (43 ohm at 4 GHz, 1.2 kohm/m: a narrow, rough trace) sets most of the 5.5 dB; package (4 mm, 45 ohm)
# and connector (2.5 mm, 48 ohm) short and a little mismatched. The length was tuned for the loss row
# (5 to 6 dB at 4 GHz) with the node count under a thousand.
DEFAULT = Channel(
    segments=(
        Segment("package", length=4e-3, Z0=45.0, T=25e-12, R_dc=0.15, R_ac=0.8, tan_d=0.02,
                k_L=0.07, k_C=0.05, n=5),
        Segment("board", length=35e-3, Z0=40.0, T=220e-12, R_dc=0.25, R_ac=43.0, tan_d=0.03,
                k_L=0.07, k_C=0.05, n=44),
        Segment("connector", length=2.5e-3, Z0=48.0, T=15e-12, R_dc=0.05, R_ac=0.5, tan_d=0.01,
                k_L=0.08, k_C=0.06, n=3),
    ),
)


def shape(f: np.ndarray, f_k: float) -> np.ndarray:
    """Real part of a parallel R-L pair over its R, or of a series R-C branch over its 1/R."""
    x = (np.asarray(f) / f_k) ** 2
    return x / (1 + x)


def fit_amplitudes(target: np.ndarray, f: np.ndarray, corners: tuple[float, ...]) -> np.ndarray:
    """Non-negative amplitudes a_k with sum a_k shape(f, f_k) ~ target, in relative error."""
    A = np.array([shape(f, fk) for fk in corners]).T
    w = 1.0 / target
    a, _ = nnls(A * w[:, None], target * w)
    return a


F_GRID = np.logspace(math.log10(F_FIT[0]), math.log10(F_FIT[1]), 200)
# Unit fits (amplitudes for a target of 1 at F_REF), shared by every section of a kind of line.
SKIN_UNIT = {k: fit_amplitudes(np.sqrt(F_GRID / F_REF), F_GRID, c) for k, c in SKIN_CORNERS.items()}
DIEL_UNIT = {k: fit_amplitudes(F_GRID / F_REF, F_GRID, c) for k, c in DIEL_CORNERS.items()}


def kind(line: str) -> str:
    """'dq' for the victim, 'a' for a neighbour."""
    return "dq" if line == "dq" else "a"


@dataclasses.dataclass(frozen=True)
class Section:
    """Element values of one section of one line."""

    R_dc: float
    L0: float
    skin: tuple[tuple[float, float], ...]  # (R_k, L_k) of each parallel pair
    C_line: float  # total shunt capacitance of the line at F_REF (ground plus coupling)
    diel: tuple[tuple[float, float], ...]  # (R_k, C_k) of each series branch
    C_m: float  # coupling capacitance to each neighbour
    k_L: float


def section(seg: Segment, line: str = "dq") -> Section:
    """Element values of one section of a segment, for the victim or a neighbour. R_dc is the
    segment's whole DC resistance, which the netlist puts in the segment's first section only."""
    w = 2 * math.pi * F_REF
    L_tot = seg.Z0 * seg.T / seg.n
    C_tot = seg.T / seg.Z0 / seg.n
    skin = []
    L_int = 0.0
    for a, fk in zip(SKIN_UNIT[kind(line)], SKIN_CORNERS[kind(line)]):
        if a <= 0:
            continue  # a corner the fit left unused
        R_k = a * seg.R_ac / seg.n
        L_k = R_k / (2 * math.pi * fk)
        skin.append((R_k, L_k))
        L_int += L_k / (1 + (w * L_k / R_k) ** 2)  # what the pair adds to the inductance at F_REF
    G_ref = w * C_tot * seg.tan_d  # conductance at F_REF
    diel = []
    C_ext = 0.0
    for a, fk in zip(DIEL_UNIT[kind(line)], DIEL_CORNERS[kind(line)]):
        if a <= 0:
            continue
        G_k = a * G_ref
        R_k = 1 / G_k
        C_k = G_k / (2 * math.pi * fk)
        diel.append((R_k, C_k))
        C_ext += C_k / (1 + (w * R_k * C_k) ** 2)  # what the branch adds to the capacitance at F_REF
    if L_int >= L_tot or C_ext >= C_tot:
        raise ValueError(f"segment {seg.name}: loss branches exceed the line's L or C")
    return Section(
        R_dc=seg.R_dc,
        L0=L_tot - L_int,
        skin=tuple(skin),
        C_line=C_tot - C_ext,
        diel=tuple(diel),
        C_m=seg.k_C * C_tot,
        k_L=seg.k_L,
    )


def fmt(x: float) -> str:
    return f"{x:.6g}"


def netlist(ch: Channel = DEFAULT) -> str:
    """The SPICE text of bench/models/channel.sp."""
    out: list[str] = []
    n_total = ch.n_sections
    node_count = 0

    def node(line: str, j: int) -> str:
        if j == 0:
            return f"c_{line}"
        if j == n_total:
            return f"d_{line}"
        return f"{line}_{j}"

    body: list[str] = []
    # shunt capacitance to ground at each node, gathered from the halves of the adjacent sections
    c_ground = {ln: [0.0] * (n_total + 1) for ln in LINES}
    c_couple = {ln: [0.0] * (n_total + 1) for ln in ("a1", "a2")}
    j = 0
    for seg in ch.segments:
        sec = {ln: section(seg, ln) for ln in LINES}
        body.append(f"* {seg.name}: {seg.n} sections of {fmt(seg.T / seg.n)} s")
        for i_sec in range(seg.n):
            j += 1
            for ln in LINES:
                s = sec[ln]
                a, b = node(ln, j - 1), node(ln, j)
                # series branch: [R_dc, first section of a segment only] skin pairs, then L0
                chain = [f"{ln}_{j}s{k}" for k in range(len(s.skin))]
                if i_sec == 0:
                    body.append(f"R{ln}dc{j} {a} {ln}_{j}r {fmt(s.R_dc)}")
                    a = f"{ln}_{j}r"
                    node_count += 1
                chain = [a] + chain
                node_count += len(s.skin)
                for k, (R_k, L_k) in enumerate(s.skin):
                    body.append(f"R{ln}s{j}_{k} {chain[k]} {chain[k + 1]} {fmt(R_k)}")
                    body.append(f"L{ln}s{j}_{k} {chain[k]} {chain[k + 1]} {fmt(L_k)}")
                body.append(f"L{ln}{j} {chain[-1]} {b} {fmt(s.L0)}")
                # shunt branch at the far node: dielectric R-C branches
                for k, (R_k, C_k) in enumerate(s.diel):
                    mid = f"{ln}_{j}d{k}"
                    node_count += 1
                    body.append(f"R{ln}d{j}_{k} {b} {mid} {fmt(R_k)}")
                    body.append(f"C{ln}d{j}_{k} {mid} 0 {fmt(C_k)}")
                n_nb = 2 if ln == "dq" else 1
                c_g = s.C_line - n_nb * s.C_m
                c_ground[ln][j - 1] += c_g / 2
                c_ground[ln][j] += c_g / 2
            s = sec["dq"]
            for nb in ("a1", "a2"):
                c_couple[nb][j - 1] += s.C_m / 2
                c_couple[nb][j] += s.C_m / 2
                body.append(f"K{nb}{j} Ldq{j} L{nb}{j} {fmt(s.k_L)}")
            # the two neighbours, two pitches apart, couple by a third of the adjacent factor
            body.append(f"Kaa{j} La1{j} La2{j} {fmt(s.k_L / 3)}")
    for i in range(n_total + 1):
        for ln in LINES:
            body.append(f"C{ln}g{i} {node(ln, i)} 0 {fmt(c_ground[ln][i])}")
        for nb in ("a1", "a2"):
            body.append(f"C{nb}m{i} {node('dq', i)} {node(nb, i)} {fmt(c_couple[nb][i])}")
    node_count += 3 * (n_total + 1)

    out.append("* Generated by bench/models/channel.py (python -m bench.models.channel); do not edit by hand.")
    out.append("* channel: the bench's own model of the DQ lane's channel, controller pads to DRAM pads:")
    out.append("* three coupled RLGC ladders (victim dq between neighbours a1 and a2), with skin-effect")
    out.append("* R-L ladders and dielectric-loss R-C branches in every section, and 200 fF of pad and ESD at")
    out.append("* each end of each line. Not IP: fixed element values, no spreads, no corner.")
    out.append("*")
    out.append("* Ports: c_dq c_a1 c_a2 (controller-side pads), d_dq d_a1 d_a2 (DRAM-side pads); ground is 0.")
    out.append("* Section (each line): series [R_dc, first section of a segment] - skin R-L pairs - L0 (K-coupled")
    out.append("* to the neighbours' L0), shunt C and coupling C split half to each end node, dielectric R-C")
    out.append("* branches at the far node.")
    out.append("* segment   | mm   | Z0 ohm | delay ps | sections | R_dc ohm | R_ac(4 GHz) ohm | tan d | k_L  | k_C")
    for seg in ch.segments:
        out.append(
            f"* {seg.name:<9} | {seg.length * 1e3:4.1f} | {seg.Z0:6.1f} | {seg.T * 1e12:8.1f} | {seg.n:8d} |"
            f" {seg.R_dc:8.3f} | {seg.R_ac:15.2f} | {seg.tan_d:5.3f} | {seg.k_L:4.2f} | {seg.k_C:4.2f}"
        )
    out.append("* per metre | L' nH/m | C' pF/m | R'dc ohm/m | R'ac(4 GHz) ohm/m | G'(4 GHz) S/m")
    for seg in ch.segments:
        Lp = seg.Z0 * seg.T / seg.length
        Cp = seg.T / seg.Z0 / seg.length
        out.append(
            f"* {seg.name:<9} | {Lp * 1e9:7.1f} | {Cp * 1e12:7.1f} | {seg.R_dc / seg.length:10.2f} |"
            f" {seg.R_ac / seg.length:17.0f} | {2 * math.pi * F_REF * Cp * seg.tan_d:.3g}"
        )
    for k, who in (("dq", "victim dq"), ("a", "neighbours a1, a2")):
        out.append(f"* {who}: skin pairs at {', '.join(f'{x / 1e9:.3g}' for x in SKIN_CORNERS[k])} GHz;"
                   f" dielectric branches at {', '.join(f'{x / 1e9:.3g}' for x in DIEL_CORNERS[k])} GHz")
    out.append(f"* {node_count} nodes inside the subcircuit; {ch.n_sections} sections per line.")
    out.append("* chan_flight: pad-to-pad flight time of dq (segment delays plus 40 ohm x 100 fF at each end).")
    out.append(f".param chan_flight = {fmt(ch.chan_flight)}")
    out.append("")
    out.append(".subckt channel c_dq c_a1 c_a2 d_dq d_a1 d_a2")
    for ln in LINES:
        out.append(f"Cpad_c{ln} c_{ln} 0 {fmt(ch.C_pad)}")
        out.append(f"Cpad_d{ln} d_{ln} 0 {fmt(ch.C_pad)}")
    out.extend(body)
    out.append(".ends channel")
    return "\n".join(out) + "\n"


def write_netlist(ch: Channel = DEFAULT, path: Path = NETLIST) -> Path:
    path.write_text(netlist(ch))
    return path


def ngspice() -> str:
    """Path of ngspice, or a clear error."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise RuntimeError("ngspice is not on PATH: the channel's checks run `ngspice -b`")
    return exe


def run_ngspice(deck: str, workdir: Path) -> str:
    """Run a deck in batch mode in workdir (with a kit-free .spiceinit); return its output, or raise
    on an ngspice error."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    (workdir / "run.sp").write_text(deck)
    proc = subprocess.run([ngspice(), "-b", "run.sp"], cwd=workdir, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (workdir / "run.log").write_text(log)
    if proc.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice failed in {workdir}:\n{log[-2000:]}")
    return log


def read_wrdata(path: Path, n_vectors: int) -> np.ndarray:
    """Columns of an ngspice `wrdata` file (x, y pairs for each vector): x, then each y."""
    if not path.exists():
        raise RuntimeError(f"ngspice wrote no {path.name}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * n_vectors or len(data) < 1:
        raise RuntimeError(f"{path.name} is garbled: shape {data.shape}")
    return np.column_stack([data[:, 0]] + [data[:, 2 * k + 1] for k in range(n_vectors)])


def reference_terminations(source: str = "Vs src 0 dc 0 ac 1") -> str:
    """The 40 ohm reference: source on dq at the controller side, every other pad to ground in 40 ohm."""
    return "\n".join([
        source,
        "Rs src c_dq 40",
        "Rca1 c_a1 0 40",
        "Rca2 c_a2 0 40",
        "Rl d_dq 0 40",
        "Rda1 d_a1 0 40",
        "Rda2 d_a2 0 40",
        "Xch c_dq c_a1 c_a2 d_dq d_a1 d_a2 channel",
    ])


@dataclasses.dataclass(frozen=True)
class Sweep:
    """An ngspice .ac sweep of the channel in the 40 ohm reference: frequency (Hz), S21 of the
    victim, NEXT and FEXT into neighbour a1 (each 2 V / V(src), complex), and the DC ratio H0 =
    V(d_dq) / V(src) from the operating point (a source of 1 V DC)."""

    f: np.ndarray
    S21: np.ndarray
    NEXT: np.ndarray
    FEXT: np.ndarray
    H0: float


def ac_sweep(include: Path, sweep: str, workdir: Path) -> Sweep:
    """Run `ac <sweep>` (e.g. "lin 400 20e6 8e9") on the subcircuit `channel` in `include`."""
    deck = "\n".join([
        "channel S21 in a 40 ohm reference",
        f".include {Path(include).resolve()}",
        reference_terminations("Vs src 0 dc 1 ac 1"),
        ".control",
        "op",
        "print v(d_dq)",
        f"ac {sweep}",
        "wrdata s21.txt real(v(d_dq)) imag(v(d_dq)) real(v(c_a1)) imag(v(c_a1))"
        " real(v(d_a1)) imag(v(d_a1))",
        ".endc",
        ".end",
        "",
    ])
    log = run_ngspice(deck, workdir)
    m = re.search(r"^v\(d_dq\)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if m is None:
        raise RuntimeError(f"no operating point of v(d_dq) in the ngspice output in {workdir}")
    d = read_wrdata(workdir / "s21.txt", 6)
    return Sweep(
        f=d[:, 0],
        S21=2 * (d[:, 1] + 1j * d[:, 2]),
        NEXT=2 * (d[:, 3] + 1j * d[:, 4]),
        FEXT=2 * (d[:, 5] + 1j * d[:, 6]),
        H0=float(m.group(1)),
    )


def plot_loss(path: Path = PLOT, include: Path = NETLIST) -> Path:
    """docs/plots/channel_loss.png: |S21| in dB against frequency to 16 GHz, from an ngspice .ac run
    of the generated netlist, with 4 GHz marked."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with tempfile.TemporaryDirectory() as tmp:
        sw = ac_sweep(include, "lin 320 50e6 16e9", Path(tmp))
    f, nxt, fxt = sw.f, sw.NEXT, sw.FEXT
    db = 20 * np.log10(np.abs(sw.S21))
    at4 = float(np.interp(F_REF, f, db))
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    ax.plot(f / 1e9, db, lw=1.4, label="|S21|, dq")
    ax.plot(f / 1e9, 20 * np.log10(np.abs(nxt)), lw=0.9, label="NEXT, dq to a1")
    ax.plot(f / 1e9, 20 * np.log10(np.abs(fxt)), lw=0.9, label="FEXT, dq to a1")
    ax.axvline(F_REF / 1e9, color="k", lw=0.7, ls="--")
    ax.plot([F_REF / 1e9], [at4], "ko", ms=4)
    ax.annotate(f"{at4:.2f} dB at 4 GHz", (F_REF / 1e9, at4), xytext=(5.0, at4 + 3), fontsize=8)
    ax.set_xlim(0, 16)
    ax.set_ylim(-50, 1)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB")
    ax.set_title("channel, pad to pad, 40 ohm reference (ngspice .ac)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    return path


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--plot", action="store_true", help="also write docs/plots/channel_loss.png")
    args = p.parse_args(argv)
    print(f"wrote {write_netlist()}")
    if args.plot:
        print(f"wrote {plot_loss()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
