"""The chain bench's kick at the deciding slicer's instant (bench/blocks/rx_front.sp, the block
between its "kick-at-instant" comments), run by ngspice on synthetic waveforms: stand-ins for the
slicers' StrongARM outputs resolve 25 ps after each clock edge, and outp carries a known
triangular kick after every edge, deeper on the pad-high run's edges. Known answers, the sign,
the resolve instant followed, and a slicer that never resolves failing."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench" / "blocks" / "rx_front.sp"
pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


def block() -> str:
    text = BENCH.read_text()
    m = re.search(r"^\* kick-at-instant: begin.*?^\* kick-at-instant: end$", text, re.M | re.S)
    assert m, "rx_front.sp holds no kick-at-instant block"
    return m.group(0)


def tri(t0, depth, rise=15e-12, fall=15e-12):
    """PWL points of a triangle: 0 at t0, depth at t0 + rise, 0 again fall later."""
    return [(t0, 0.0), (t0 + rise, depth), (t0 + rise + fall, 0.0)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + ")"


def deck(resolve=25e-12, kick=-20e-3, extra_high=-10e-3, never=False, kick_start=10e-12):
    even = [265e-12 + k * 250e-12 for k in range(22)]
    odd = [390e-12 + k * 250e-12 for k in range(22)]
    pts = [(0.0, 0.0)]
    for te in sorted(even + odd):
        d = kick + (extra_high if te in (4765e-12, 4890e-12) else 0.0)
        pts += tri(te + kick_start, d)
    # the stand-in's sn falls linearly over 30 ps, so |sp - sn| reaches vdd/2 15 ps into the fall
    start_e = 265e-12 + resolve - 15e-12
    start_o = 390e-12 + resolve - 15e-12
    sn_e = "0.7" if never else f"pulse(0.7 0 {start_e:.6e} 30p 5p 100p 250p)"
    sn_o = f"pulse(0.7 0 {start_o:.6e} 30p 5p 100p 250p)"
    return "\n".join([
        "* synthetic waveforms for the kick-at-instant block",
        "vdx vdd_dx 0 0.7",
        "vsclk sclk 0 pulse(0 0.7 255p 20p 20p 105p 250p)",
        "vsclkb sclk_b 0 pulse(0 0.7 380p 20p 20p 105p 250p)",
        f"vkick ksrc 0 {pwl(pts)}",
        "* outp = 0.55 V + the kick (a VCVS on a 0.55 V source)",
        "ep outp outp_b ksrc 0 1",
        "vcm outp_b 0 0.55",
        "vn outn 0 0.5",
        ".subckt stub sn_src",
        "vsp sp 0 0.7",
        "esn sn 0 sn_src 0 1",
        ".ends",
        f"vsne sne 0 {sn_e}",
        f"vsno sno 0 {sn_o}",
        "xse sne stub",
        "xso sno stub",
        ".control",
        "tran 0.5p 5.2n",
        "let vhalf = v(vdd_dx)[0]/2",
        "set vh = $&vhalf",
        block(),
        ".endc",
        ".end", ""])


def run(tmp_path: Path, **kw) -> tuple[str, dict]:
    text = deck(**kw)
    d = tmp_path / "kick.sp"
    d.write_text(text)
    p = subprocess.run(["ngspice", "-b", d.name], cwd=tmp_path, capture_output=True, text=True,
                       timeout=120)
    out = p.stdout + p.stderr
    vals = {k: float(v) for k, v in re.findall(r"^(rxf_kick_\w+)\s*=\s*(\S+)", out, re.M)}
    return out, vals


def test_known_answer_at_the_resolve_instant(tmp_path):
    out, v = run(tmp_path)
    assert v["rxf_kick_edges"] == 8, out[-2000:]
    # resolve 25 ps after the edge: the triangle (from +10 ps, 15 ps to its depth) is at its
    # depth there: -20 mV on the low run's edges, -30 mV on the high run's
    assert v["rxf_kick_res0_mv"] == pytest.approx(-20.0, abs=0.3)
    assert v["rxf_kick_res1_mv"] == pytest.approx(-30.0, abs=0.3)
    assert v["rxf_kick_win_mv"] == pytest.approx(30.0, abs=0.3)


def test_follows_the_resolve_instant_and_the_sign(tmp_path):
    # resolving 7.5 ps later: half way back up the triangle
    _, v = run(tmp_path, resolve=32.5e-12)
    assert v["rxf_kick_res0_mv"] == pytest.approx(-10.0, abs=0.3)
    assert v["rxf_kick_res1_mv"] == pytest.approx(-15.0, abs=0.3)
    assert v["rxf_kick_win_mv"] == pytest.approx(30.0, abs=0.3)
    # a kick of the other sign reads positive
    _, v = run(tmp_path, kick=+20e-3, extra_high=+5e-3)
    assert v["rxf_kick_res0_mv"] == pytest.approx(20.0, abs=0.3)
    assert v["rxf_kick_res1_mv"] == pytest.approx(25.0, abs=0.3)


def test_a_slicer_that_never_resolves_fails(tmp_path):
    # the even slicer's four edges are not counted, and ngspice reports the failed searches
    # (which void a sign-off run)
    out, v = run(tmp_path, never=True)
    assert v["rxf_kick_edges"] == 4
    assert re.search(r"meas tran trk .* failed", out)
