"""The lane model: read and write bursts through the lane from its blocks' measured responses.

Read path (bits b_i leave the DRAM at T_R0 + i x UI: the lane bench's read burst, PREAMBLE, then
the bits `sent`, then one idle 1):
    v_pad(t)  = superposition of the read path's rising and falling edge responses (DRAM driver
                through the channel into the slice's termination, model.superposition);
    v_d(t)    = h * F(v_pad(t), v_ref(code))            (rx_preamp, model.preamp);
    strobe    launched by the DRAM's strobe driver with rising edges at T_R0 + 2k UI, falling
              edges UI later; t_out and t_outb (model.params.StrobeParams) count from the launch,
              so the driver, the strobe's own line (strobe_flight) and strobe_delay are in them;
    t_e(2k)   = T_R0 + 2k UI + t_out(code)          even slicer's clock (out) rising,
    t_e(2k+1) = T_R0 + (2k+1) UI + t_outb(code)     odd slicer's clock (outb) rising;
    b(n)      = [v_d(t_e(n) + t_sample) > offset]          the slicers' decisions;
    at the slicer input the eye adds, in the UI after each clock edge t_e(n), the kickback
    K_{b(n)}(t - t_e(n)) measured for that decision (model.params.Kickback), when a delay code is
    given (read_eye(vref, delay)); the decisions are taken on v_d without it (the kick follows the
    decision that causes it).
    Framing (rx_demux): words q0..q3 = b(2m-1) b(2m) b(2m+1) b(2m+2), presented at the rising edge
    of clk2 that follows clk's falling edge M = m + 2; clk2 rises after the falling edges
    M = p, p + 2, ... where p is the divider's state when the strobe starts (FramingRule). The
    stream is every word from the first clk2 rising edge after rx_en rises, so stream[i] =
    b(i + 2p - 5); decisions before the first clock edge (b(n), n < 0) are the latches' state
    before the burst, which the model sets to PRE_STROBE_BIT.
Write path: v_dq(t) = superposition of the write path's edge responses (tx_mux4 + tx_driver
through the channel into the DRAM's termination), bits from T_CK0 + i x UI as the lane bench's
write burst; the DRAM's sampler decides as the lane bench's does (middle of the widest open span
of the write eye, against its centre).
Crosstalk (Neighbours): each neighbour carries its own PRBS7 as in the lane bench (seeds
SEED_NEIGHBOURS_READ on reads, SEED_NEIGHBOURS on writes, as many bits as the victim's burst,
resting high before and holding its last bit after), its bit boundaries offset_ui UI after the
victim's; its rising and falling edges at the victim (model.params.Crosstalk) add by superposition
to v_pad(t) before the preamp, and to v_dq(t) at the DRAM pin:
    v_pad(t) += sum_nb x_nb(t),  x_nb(t) = sum_k c_{nb,dir(k)}(t - T_R0 - (k + offset_ui) UI).
Quiet neighbours rest high and add nothing.
Eyes by model.eye (the definitions of the page of blocks and ports). Noise and jitter: none
(LaneParams.noise_v_rms, jitter_s_rms, both 0, are stated with every eye).
SI units: s, V.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Sequence

import numpy as np

from model import timing as L
from model import eye, prbs
from model import preamp, superposition
from model.params import EdgePair, LaneParams

PRE_STROBE_BIT = 0          # the slicers' latched state before their first clock edge (a choice)
T_PRE = 1.0e-9              # s, record kept before the first bit of a burst


@dataclass(frozen=True)
class FramingRule:
    """The demux's word framing after rx_en rises: clk2 rises after clk's falling edges
    p, p + 2, ... (p = first_fall, counted from clk's first falling edge of the burst, 0 or 1).
    The rx_demux without a reset powers up in either state; once its divider is reset by rx_en,
    p is the state the reset sets."""
    first_fall: int = 0

    def stream_index_of(self, n: int) -> int:
        """Position in the demux stream of decision b(n)."""
        return n - 2 * self.first_fall + 5

    def decision_of(self, i: int) -> int:
        """Decision index b(n) at stream position i."""
        return i + 2 * self.first_fall - 5


@dataclass(frozen=True)
class Neighbours:
    """What the two neighbours do: each its own PRBS7 with bit times offset_ui UI after the
    victim's (the lane bench's --neighbour-offset-ui), or quiet (resting high)."""
    offset_ui: float = 0.0
    quiet: bool = False

    def describe(self) -> str:
        if self.quiet:
            return "neighbours quiet"
        if self.offset_ui == 0:
            return "neighbours bit-aligned"
        return f"neighbours offset by {self.offset_ui:+g} UI"


ALIGNED = Neighbours()                  # as the lane bench drives them (the sign-off case)
HALF_UI = Neighbours(offset_ui=0.5)
QUIET = Neighbours(quiet=True)


class LaneModel:
    def __init__(self, params: LaneParams, framing: FramingRule = FramingRule(),
                 neighbours: Neighbours | None = None):
        """neighbours None: bit-aligned when the parameters hold crosstalk responses, else quiet
        (a parameter record from before crosstalk was measured); self.neighbours says which."""
        self.p = params
        self.framing = framing
        if abs(params.ui - L.UI) > 1e-15:
            raise ValueError(f"parameters were measured at UI {params.ui:.4g} s, the lane runs "
                             f"{L.UI:.4g} s")
        self.dt = params.read.dt
        if neighbours is None:
            neighbours = ALIGNED if params.xtalk is not None else QUIET
        if not neighbours.quiet:
            if params.xtalk is None:
                raise ValueError("the parameters hold no crosstalk responses: only quiet "
                                 "neighbours can be modelled")
            if abs(params.xtalk.dt - self.dt) > 1e-18:
                raise ValueError(f"crosstalk records on a {params.xtalk.dt:.3g} s grid, the "
                                 f"paths on {self.dt:.3g} s")
            if not abs(neighbours.offset_ui) <= L.MAX_NEIGHBOUR_OFFSET_UI:
                raise ValueError(f"neighbour offset {neighbours.offset_ui} UI is outside "
                                 f"+-{L.MAX_NEIGHBOUR_OFFSET_UI} UI")
        self.neighbours = neighbours
        self._xt_cache: dict = {}

    def with_neighbours(self, neighbours: Neighbours) -> "LaneModel":
        return LaneModel(self.p, self.framing, neighbours)

    def crosstalk(self, path: str, t0: float, n: int, n_bits: int) -> np.ndarray:
        """The neighbours' crosstalk at the victim on the grid t0 + k dt (k < n): path 'read' (at
        the pad) or 'write' (at the DRAM pin), each neighbour carrying n_bits of its own PRBS7
        from the burst's first bit boundary plus the offset; zeros when they are quiet."""
        if path not in ("read", "write"):
            raise ValueError(f"path {path!r} is neither 'read' nor 'write'")
        if self.neighbours.quiet:
            return np.zeros(n)
        key = (path, round(t0 / self.dt), n, n_bits)
        if key not in self._xt_cache:
            x = self.p.xtalk
            seeds = L.SEED_NEIGHBOURS_READ if path == "read" else L.SEED_NEIGHBOURS
            t_b = (L.T_R0 if path == "read" else L.T_CK0) + self.neighbours.offset_ui * self.ui
            rise = x.read_rise if path == "read" else x.write_rise
            fall = x.read_fall if path == "read" else x.write_fall
            out = np.zeros(n)
            for i, nb in enumerate(x.neighbours):
                if nb not in seeds:
                    raise ValueError(f"no PRBS seed for the neighbour {nb!r}")
                e = EdgePair(dt=x.dt, s_rise=rise[i], s_fall=fall[i], v_hi=0.0, v_lo=0.0)
                out += superposition.v_pattern_at(e, prbs.prbs7(n_bits, seeds[nb]), t_b,
                                                  self.ui, t0, n, idle=1)[1]
            self._xt_cache[key] = out
        return self._xt_cache[key]

    @property
    def ui(self) -> float:
        return self.p.ui

    # --- read path -------------------------------------------------------------------------
    def _read_bits(self, sent: Sequence[int]) -> list[int]:
        s = [int(b) for b in sent]
        if not s or any(b not in (0, 1) for b in s):
            raise ValueError("sent must be a non-empty record of 0 and 1")
        return list(L.PREAMBLE) + s + [1]

    def v_pad_read(self, sent: Sequence[int]) -> tuple[np.ndarray, np.ndarray]:
        bits = self._read_bits(sent)
        t0 = L.T_R0 - T_PRE
        t1 = max(L.T_STOP, L.T_R0 + (len(bits) + 16) * self.ui) + 0.2e-9
        n = int(round((t1 - t0) / self.dt))
        t, v = superposition.v_pattern(self.p.read, bits, L.T_R0, self.ui, t0, n, idle=1)
        return t, v + self.crosstalk("read", t0, n, len(bits))

    def v_ref(self, vref_code: int) -> float:
        if not 0 <= vref_code < 64:
            raise ValueError(f"vref code {vref_code} is not a 6-bit code")
        return float(self.p.v_ref[vref_code])

    def v_d_read(self, vref_code: int, sent: Sequence[int]) -> tuple[np.ndarray, np.ndarray]:
        """outp - outn without the slicers' kickback."""
        t, vp = self.v_pad_read(sent)
        return t, preamp.v_d(self.p.preamp, vp, self.v_ref(vref_code), self.dt)

    def clock_edges(self, delay_code: int, t_end: float) -> np.ndarray:
        """t_e(n), n = 0, 1, ...: the slicers' clock edges (vdd/2 at their clk pins) up to t_end."""
        if not 0 <= delay_code < 64:
            raise ValueError(f"delay code {delay_code} is not a 6-bit code")
        t_s = L.T_R0                # the DRAM's launch; t_out holds driver, line and delay
        n = int(np.ceil((t_end - t_s) / self.ui)) + 1
        k = np.arange(n)
        te = t_s + k * self.ui + np.where(k % 2 == 0, self.p.strobe.t_out[delay_code],
                                          self.p.strobe.t_outb[delay_code])
        return te[te <= t_end]

    def sampling_instants(self, delay_code: int, t_end: float) -> np.ndarray:
        return self.clock_edges(delay_code, t_end) + self.p.slicer.t_sample

    def decisions(self, vref_code: int, delay_code: int, sent: Sequence[int]) -> np.ndarray:
        """b(n) for every clock edge of the burst's record."""
        t, vd = self.v_d_read(vref_code, sent)
        ts = self.sampling_instants(delay_code, t[-1])
        return (np.interp(ts, t, vd) > self.p.slicer.offset).astype(int)

    def n_words(self, delay_code: int) -> int:
        """Words that the lane bench reads: clk2 rising edges before the end of its record (clk2
        rises about one falling edge of clk later than outb's rising edge)."""
        te = self.clock_edges(delay_code, L.T_STOP - 50e-12)
        falls = te[1::2]                      # outb rising = out falling
        m = np.arange(falls.size)
        return int(np.sum(m % 2 == self.framing.first_fall % 2))

    def _stream_from(self, b: np.ndarray, n_words: int) -> np.ndarray:
        out = np.full(4 * n_words, PRE_STROBE_BIT, dtype=int)
        for i in range(out.size):
            n = self.framing.decision_of(i)
            if 0 <= n < b.size:
                out[i] = b[n]
        return out

    def read_stream(self, vref_code: int, delay_code: int, sent: Sequence[int]) -> np.ndarray:
        b = self.decisions(vref_code, delay_code, sent)
        return self._stream_from(b, self.n_words(delay_code))

    def read_errors(self, vref_code: int, delay_code: int, sent: Sequence[int]) -> int:
        """Errors of the read stream against sent, aligned as the lane bench's checker does (the
        fewest errors over bit offsets 0..MAX_ALIGN_BITS)."""
        s = self.read_stream(vref_code, delay_code, sent)
        return prbs.align(list(s), [int(x) for x in sent], L.MAX_ALIGN_BITS).errors

    def read_error_map(self, sent: Sequence[int]) -> np.ndarray:
        """[64 vref, 64 delay] errors (int)."""
        sent = [int(x) for x in sent]
        t, vp = self.v_pad_read(sent)
        inst = [self.sampling_instants(d, t[-1]) for d in range(64)]
        nw = [self.n_words(d) for d in range(64)]
        ref = np.asarray(sent)
        out = np.zeros((64, 64), dtype=int)
        for v in range(64):
            vd = preamp.v_d(self.p.preamp, vp, self.v_ref(v), self.dt)
            for d in range(64):
                b = (np.interp(inst[d], t, vd) > self.p.slicer.offset).astype(int)
                s = self._stream_from(b, nw[d])
                out[v, d] = _align_errors(s, ref, L.MAX_ALIGN_BITS)
        return out

    def read_offset_bits(self, delay_code: int, vref_code: int | None = None) -> int:
        """Position in read_stream of sent[0]: the decision whose sampling instant lies nearest
        the middle of sent[0]'s span at the slicer input (the read eye's centre delay after its
        launch), through the framing rule."""
        if vref_code is None:
            vref_code = self.mid_vref_code()
        e = self.read_eye(vref_code)
        t_mid = L.T_R_PRBS + e.centre_delay
        ts = self.sampling_instants(delay_code, L.T_STOP)
        n = int(np.argmin(np.abs(ts - t_mid)))
        return self.framing.stream_index_of(n)

    def mid_vref_code(self) -> int:
        """The Vref code nearest the middle of the pad's settled read levels."""
        mid = 0.5 * (self.p.read.v_hi + self.p.read.v_lo)
        return int(np.argmin(np.abs(self.p.v_ref - mid)))

    def v_d_eye_waveform(self, vref_code: int, delay_code: int | None, sent: Sequence[int]
                         ) -> tuple[np.ndarray, np.ndarray]:
        """outp - outn with the kickback of the slicers clocked at delay_code (none when None)."""
        t, vd = self.v_d_read(vref_code, sent)
        if delay_code is None:
            return t, vd
        te = self.clock_edges(delay_code, t[-1])
        b = (np.interp(te + self.p.slicer.t_sample, t, vd) > self.p.slicer.offset).astype(int)
        k = self.p.kick
        nk = k.k_one.size
        out = vd.copy()
        for tn, bn in zip(te, b):
            i0 = int(np.ceil((tn - t[0]) / self.dt))
            if i0 >= t.size:
                break
            i1 = min(i0 + nk, t.size)
            tau = t[i0:i1] - tn
            rec = k.k_one if bn else k.k_zero
            out[i0:i1] += np.interp(tau, k.dt * np.arange(nk), rec)
        return t, out

    def read_eye(self, vref_code: int, delay_code: int | None = None,
                 sent: Sequence[int] | None = None) -> eye.Eye:
        """Eye at the slicer input over the sent bits (default: the lane's PRBS7 read bits), the
        delays of the lane bench; with the slicers' kickback when a delay code is given."""
        sent = prbs.prbs7(L.N_PRBS, L.SEED_READ) if sent is None else [int(x) for x in sent]
        t, vd = self.v_d_eye_waveform(vref_code, delay_code, sent)
        return eye.differential_eye(t, vd, L.T_R_PRBS, self.ui, sent, _delays())

    # --- write path ------------------------------------------------------------------------
    def v_dq_write(self, sent: Sequence[int]) -> tuple[np.ndarray, np.ndarray]:
        t, v, n_bits = v_dq_write_quiet(self.p.write, sent, self.ui)
        return t, v + self.crosstalk("write", float(t[0]), t.size, n_bits)

    def write_eye(self, sent: Sequence[int] | None = None) -> eye.Eye:
        """Single-ended eye at the DRAM pin over the write bits (default: the lane's PRBS7)."""
        sent = prbs.prbs7(L.N_PRBS, L.SEED_WRITE) if sent is None else [int(x) for x in sent]
        t, v = self.v_dq_write(sent)
        return eye.single_ended_eye(t, v, L.T_W_PRBS, self.ui, sent, _delays())

    def write_stream(self, sent: Sequence[int]) -> np.ndarray:
        """The DRAM sampler's decisions of the write burst's bits `sent`, by the lane bench's
        sampler rule."""
        sent = [int(x) for x in sent]
        t, v = self.v_dq_write(sent)
        we = eye.single_ended_eye(t, v, L.T_W_PRBS, self.ui, sent, _delays())
        if we.height > L.MIN_OPEN_V and we.width_ui > L.MIN_OPEN_UI:
            d, vth = we.centre_delay, we.threshold
        else:
            d, vth = eye.mean_centre(t, v, L.T_W_PRBS, self.ui, sent, _delays())
        return np.asarray(eye.decide(t, v, L.T_W_PRBS, self.ui, len(sent), d, vth), dtype=int)


def v_dq_write_quiet(write: EdgePair, sent: Sequence[int], ui: float = L.UI
                     ) -> tuple[np.ndarray, np.ndarray, int]:
    """The write burst at the DRAM pin from the write path's edge pair alone, both neighbours
    quiet: PREAMBLE, the bits `sent`, one idle 1, from T_CK0 (the lane bench's write burst), the
    record from T_PRE before it to 16 UI after its last bit. Returns (t, v, bits in the burst);
    LaneModel.v_dq_write adds the neighbours' crosstalk to it."""
    s = [int(x) for x in sent]
    if not s or any(b not in (0, 1) for b in s):
        raise ValueError("sent must be a non-empty record of 0 and 1")
    bits = list(L.PREAMBLE) + s + [1]
    t0 = L.T_CK0 - T_PRE
    n = int(round((L.T_CK0 + (len(bits) + 16) * ui - t0) / write.dt))
    t, v = superposition.v_pattern(write, bits, L.T_CK0, ui, t0, n, idle=1)
    return t, v, len(bits)


def write_eye_quiet(write: EdgePair, sent: Sequence[int] | None = None, ui: float = L.UI
                    ) -> eye.Eye:
    """The write eye at the DRAM pin (LaneModel.write_eye's definition and delays) of the write
    path's edge pair alone, both neighbours quiet (resting high, as in the write block run that
    fitted it): the lane's PRBS7 write bits by default."""
    sent = prbs.prbs7(L.N_PRBS, L.SEED_WRITE) if sent is None else [int(x) for x in sent]
    t, v, _ = v_dq_write_quiet(write, sent, ui)
    return eye.single_ended_eye(t, v, L.T_W_PRBS, ui, sent, _delays())


def _delays() -> np.ndarray:
    return np.arange(0.0, L.MAX_DELAY, L.STEP)


def _align_errors(stream: np.ndarray, sent: np.ndarray, max_offset: int) -> int:
    n = sent.size
    best = None
    for off in range(max_offset + 1):
        if off + n > stream.size:
            break
        e = int(np.sum(stream[off:off + n] != sent))
        best = e if best is None else min(best, e)
    if best is None:
        raise ValueError(f"stream of {stream.size} bits is shorter than the {n} bits sent")
    return best
