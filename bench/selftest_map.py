"""The self-test error map on the model, and the five points of it that the lane runs as transistors.

The map: after training, the logic's self-test map (ip/rtl/error_map.sv, started and read through
dq_logic_top's registers: INIT's map step, CTRL's map start, MAP_POINT, MAP_ERRS, MAP_BITS) runs in
Icarus around the lane model (the error_map test of bench/logic/tb_top.py, after its train test, in
one simulation), one read burst a (Vref, delay) code pair, Vref outer and delay inner. At each
point the RTL's checker compares all 127 bits of the burst at the trained alignment, stream bits
[align, align + 127), with PRBS7 from the burst's known seed (dq_logic_top's header has the rule).
So a point whose framing differs from the trained one (the strobe delay moved the burst's first
bit to another demux slot) fails, as a mission read there would.

The lane model's read streams reach the simulation as a table (TabulatedLane): every code pair's
stream made once, by the model's own steps in the order of LaneModel.read_error_map (the pad's read
waveform once, the preamp's output once a Vref code, the slicers' decisions at every delay code's
sampling instants, the demux's framing). A call to LaneModel.read_stream costs about 26 ms (it
makes the pad's waveform again), the table about 0.25 ms a code pair; the table is held to the
model twice before it is used (check_table): its whole-burst error counts must equal
model.read_error_map at every code pair, and its streams model.read_stream at CHECK_POINTS.

Checks of the RTL's map (compare), each over every point the map ran:
  1. every point's bits and errors equal those of the checker's reference (bench/logic/refcheck.py)
     on the stream handed to the RTL (the error_map test asserts it too);
  2. the RTL's map against the model's Python map (model.read_error_map: errors over the whole
     burst, at the best of the bit offsets 0..lane.MAX_ALIGN_BITS): at every point whose best
     offset is the trained alignment, both pass (no error) or both fail; at every other point the
     RTL must fail (its framing is not the burst's). A point where this does not hold fails the
     map. Points of the second kind that pass in the Python map (the next bit's eye, at another
     framing) are counted and reported.

Margins (run_margin): along the trained delay and the trained Vref lines, the codes from the
trained point to the nearest erring point; a line with no erring point beyond the trained one on a
side counts to one past the code range's end. Such a margin reaches the end of the code range: it
is a lower bound (>= N), not a margin, and the model bench's detail lines flag it so (the figure
printed is still the number, N).

The five points (pick_points), from a map and its trained point: the centre (the trained point),
and one code inside each edge of the passing run through it along the trained delay line (Vref
low, high) and along the trained Vref line (delay low, high): the passing run's last codes, which
are the range's end codes where the run reaches them.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

import numpy as np

from model import timing as L
from bench.logic.refcheck import burst_counts
from meas import ngspice
from model import prbs

N_CODES = 64
BURST_BITS = 127              # dq_logic_top's PrbsBits: the checker compares all of them
MAP_STEP_LOG2 = 0             # the model bench's map: every code pair (39 to 54 CPU s a corner)
POINTS = ("centre", "vref_low", "vref_high", "delay_low", "delay_high")
# Code pairs at which the table's streams are held to model.read_stream itself (the grid's four
# corners and its middle; the trained point is added by check_table).
CHECK_POINTS = ((0, 0), (0, 63), (63, 0), (63, 63), (32, 32))


class MapError(RuntimeError):
    """The map could not run, or the RTL's map and the model's disagree."""


# --- margins and points ------------------------------------------------------------------------

def run_margin(line: np.ndarray, k: int) -> int:
    """Codes from k to the nearest erring code of `line` (errors a code, 0 = no error) on either
    side; a side with no erring code counts to one past the line's end (k + 1 below, n - k above).
    """
    line = np.asarray(line)
    n = line.size
    if not 0 <= k < n:
        raise ValueError(f"code {k} is outside the line's {n} codes")
    lo = next((k - j for j in range(k - 1, -1, -1) if line[j] != 0), k + 1)
    hi = next((j - k for j in range(k + 1, n) if line[j] != 0), n - k)
    return int(min(lo, hi))


def margin_reaches_end(line: np.ndarray, k: int) -> bool:
    """Whether run_margin(line, k) comes from a side with no erring code: the passing run reaches
    the end of the code range there, and the margin is only a lower bound."""
    line = np.asarray(line)
    n = line.size
    if not 0 <= k < n:
        raise ValueError(f"code {k} is outside the line's {n} codes")
    lo = next((k - j for j in range(k - 1, -1, -1) if line[j] != 0), None)
    hi = next((j - k for j in range(k + 1, n) if line[j] != 0), None)
    m = run_margin(line, k)
    low_end = lo is None and m == k + 1 and (hi is None or hi > m)
    high_end = hi is None and m == n - k and (lo is None or lo > m)
    return low_end or high_end


def margin_text(name: str, line: np.ndarray, k: int, axis: str) -> str | None:
    """The flag line for a margin that reaches the end of its code range, else None."""
    if not margin_reaches_end(line, k):
        return None
    return (f"detail: FLAG {name} >= {run_margin(line, k)}: the passing run through the trained "
            f"point reaches the end of the {axis} code range with no erring code, so this figure "
            "is a lower bound, not a margin")


def passing_run(line: np.ndarray, k: int) -> tuple[int, int]:
    """(lo, hi): the codes of the passing run (no error) of `line` through code k; k itself must
    pass."""
    line = np.asarray(line)
    n = line.size
    if not 0 <= k < n:
        raise ValueError(f"code {k} is outside the line's {n} codes")
    if line[k] != 0:
        raise ValueError(f"code {k} has {int(line[k])} errors: no passing run through it")
    lo, hi = k, k
    while lo > 0 and line[lo - 1] == 0:
        lo -= 1
    while hi < n - 1 and line[hi + 1] == 0:
        hi += 1
    return lo, hi


def pick_points(emap: np.ndarray, vref: int, delay: int) -> dict[str, tuple[int, int]]:
    """The five points {name: (vref code, delay code)} of POINTS on the map emap[vref, delay]
    (errors) around the trained point (vref, delay), which must pass."""
    emap = np.asarray(emap)
    if emap.ndim != 2 or emap.shape[0] < 2 or emap.shape[1] < 2:
        raise ValueError(f"a map must be 2-D with at least two codes an axis, not {emap.shape}")
    if not (0 <= vref < emap.shape[0] and 0 <= delay < emap.shape[1]):
        raise ValueError(f"trained point ({vref}, {delay}) is outside the map {emap.shape}")
    if emap[vref, delay] != 0:
        raise ValueError(f"the trained point ({vref}, {delay}) has {int(emap[vref, delay])} "
                         "errors on the map: no passing region around it")
    v_lo, v_hi = passing_run(emap[:, delay], vref)
    d_lo, d_hi = passing_run(emap[vref, :], delay)
    return {"centre": (vref, delay), "vref_low": (v_lo, delay), "vref_high": (v_hi, delay),
            "delay_low": (vref, d_lo), "delay_high": (vref, d_hi)}


# --- the model's streams as a table --------------------------------------------------------------

class TabulatedLane:
    """The lane model's read streams for the bits `sent`, every (Vref, delay) code pair made once.
    read_stream and read_errors for those bits come from the table; for other bits, and every
    other method the logic's bench calls, from the model itself."""

    def __init__(self, model, sent: Sequence[int]):
        from model import preamp
        self.model = model
        self.sent = [int(b) for b in sent]
        t, vp = model.v_pad_read(self.sent)
        inst = [model.sampling_instants(d, t[-1]) for d in range(N_CODES)]
        nw = [model.n_words(d) for d in range(N_CODES)]
        self.streams: list[list[np.ndarray]] = []
        for v in range(N_CODES):
            vd = preamp.v_d(model.p.preamp, vp, model.v_ref(v), model.dt)
            row = []
            for d in range(N_CODES):
                b = (np.interp(inst[d], t, vd) > model.p.slicer.offset).astype(int)
                row.append(model._stream_from(b, nw[d]).astype(np.int8))
            self.streams.append(row)
        self.errors = np.zeros((N_CODES, N_CODES), dtype=np.int64)
        self.offsets = np.zeros((N_CODES, N_CODES), dtype=np.int64)
        ref = np.asarray(self.sent)
        for v in range(N_CODES):
            for d in range(N_CODES):
                self.offsets[v, d], self.errors[v, d] = best_alignment(self.streams[v][d], ref)

    def _ours(self, sent) -> bool:
        return [int(b) for b in sent] == self.sent

    def stream(self, vref_code: int, delay_code: int) -> np.ndarray:
        return self.streams[vref_code][delay_code].astype(np.int64)

    def read_stream(self, vref_code: int, delay_code: int, sent: Sequence[int]) -> np.ndarray:
        if self._ours(sent):
            return self.stream(vref_code, delay_code)
        return self.model.read_stream(vref_code, delay_code, sent)

    def read_errors(self, vref_code: int, delay_code: int, sent: Sequence[int]) -> int:
        if self._ours(sent):
            return int(self.errors[vref_code, delay_code])
        return self.model.read_errors(vref_code, delay_code, sent)

    def read_offset_bits(self, delay_code: int, vref_code: int | None = None) -> int:
        return self.model.read_offset_bits(delay_code, vref_code)

    def write_stream(self, sent: Sequence[int]) -> np.ndarray:
        return self.model.write_stream(sent)


def best_alignment(stream: np.ndarray, sent: np.ndarray, max_offset: int = L.MAX_ALIGN_BITS
                   ) -> tuple[int, int]:
    """(offset, errors): the first bit offset 0..max_offset of `sent` in `stream` with the fewest
    errors (as model.prbs.align); a stream shorter than `sent` is an error."""
    n = sent.size
    best = None
    for off in range(max_offset + 1):
        if off + n > stream.size:
            break
        e = int(np.sum(stream[off:off + n] != sent))
        if best is None or e < best[1]:
            best = (off, e)
    if best is None:
        raise ValueError(f"stream of {stream.size} bits is shorter than the {n} bits sent")
    return best


def check_table(tab: TabulatedLane, emap_model: np.ndarray, extra: Sequence[tuple[int, int]] = ()
                ) -> None:
    """Hold the table to the model: its whole-burst errors against model.read_error_map at every
    code pair, its streams against model.read_stream at CHECK_POINTS and `extra`."""
    emap_model = np.asarray(emap_model)
    if emap_model.shape != tab.errors.shape:
        raise MapError(f"the model's map is {emap_model.shape}, the table's {tab.errors.shape}")
    bad = np.argwhere(emap_model != tab.errors)
    if bad.size:
        v, d = bad[0]
        raise MapError(f"the table of the model's streams differs from model.read_error_map at "
                       f"{len(bad)} code pairs (first: Vref {v}, delay {d}: {tab.errors[v, d]} "
                       f"against {emap_model[v, d]} errors)")
    for v, d in list(CHECK_POINTS) + list(extra):
        want = np.asarray(tab.model.read_stream(v, d, tab.sent), dtype=np.int64)
        if not np.array_equal(want, tab.stream(v, d)):
            raise MapError(f"the table's stream at Vref {v}, delay {d} differs from "
                           f"model.read_stream")


# --- the RTL's map and its checks --------------------------------------------------------------

@dataclass
class MapResult:
    step_log2: int
    codes: list                  # the codes mapped on each axis
    rtl_errors: np.ndarray       # [vref index, delay index]: the RTL's errors (-1: not mapped)
    rtl_bits: np.ndarray         # its bits checked
    ref_mismatch: list           # (vref, delay, rtl (bits, errs), reference (bits, errs))
    disagree: list               # (vref, delay, rtl errs, Python errs, Python's best offset)
    other_framing: list          # (vref, delay): passing in the Python map at another framing
    trained: object              # bench.logic.train.Trained of the map's own training
    bursts: int                  # read bursts of the simulation (training and map)
    cpu_s: dict = field(default_factory=dict)


def compare(tab: TabulatedLane, points: Sequence[tuple], align: int) -> tuple[list, list, list]:
    """Checks 1 and 2 of the module's docstring over the RTL's points (vref, delay, errs, bits,
    ...): (reference mismatches, disagreements with the Python map, points that pass in the
    Python map at a framing other than the trained one)."""
    mism, dis, other = [], [], []
    for p in points:
        v, d, errs, bits = (int(x) for x in p[:4])
        ref = burst_counts(tab.streams[v][d].tolist(), align, BURST_BITS, L.SEED_READ)
        if (bits, errs) != ref:
            mism.append((v, d, (bits, errs), ref))
        off, e_py = int(tab.offsets[v, d]), int(tab.errors[v, d])
        if off == align:
            if (errs == 0) != (e_py == 0):
                dis.append((v, d, errs, e_py, off))
        else:
            if errs == 0:
                dis.append((v, d, errs, e_py, off))
            elif e_py == 0:
                other.append((v, d))
    return mism, dis, other


def rtl_map(zq, model, work: Path, trained, width: int, step_log2: int = 0,
            emap_model: np.ndarray | None = None) -> MapResult:
    """Train and run the RTL's self-test map around the lane model (step 2^step_log2 codes), check
    it (module docstring); raises MapError when it cannot run, when its training differs from
    `trained` (the bring-up's), or when a check fails. CPU seconds of its parts in cpu_s."""
    from bench.logic.train import TrainError, self_test_map
    if not 0 <= step_log2 <= 6:
        raise ValueError(f"map step 2^{step_log2} is outside the RTL's 1..64 codes")
    sent = prbs.prbs7(L.N_PRBS, L.SEED_READ)
    cpu = {}
    c0 = ngspice.cpu_seconds()
    tab = TabulatedLane(model, sent)
    if emap_model is None:
        emap_model = model.read_error_map(sent)
    check_table(tab, emap_model, extra=[(trained.vref, trained.delay)])
    c1 = ngspice.cpu_seconds()
    cpu["table"] = c1 - c0
    try:
        r = self_test_map(zq, tab, work, width=width, step_log2=step_log2, tx_quiet=True)
    except TrainError as exc:
        raise MapError(f"the RTL's self-test map did not run: {exc}") from exc
    c2 = ngspice.cpu_seconds()
    cpu["icarus"] = c2 - c1
    tr = r["trained"]
    got = (tr.pu, tr.pd, tr.vref, tr.delay, tr.align_bits)
    want = (trained.pu, trained.pd, trained.vref, trained.delay, trained.align_bits)
    if got != want:
        raise MapError(f"the map simulation's training found pu, pd, Vref, delay, alignment "
                       f"{got}, the bring-up's {want}")
    step = 1 << step_log2
    codes = [k * step + step // 2 for k in range(N_CODES >> step_log2)]
    n = len(codes)
    errs = np.full((n, n), -1, dtype=np.int64)
    bits = np.full((n, n), -1, dtype=np.int64)
    for v, d, e, b, *_ in r["points"]:
        errs[v >> step_log2, d >> step_log2] = e
        bits[v >> step_log2, d >> step_log2] = b
    if np.any(errs < 0):
        raise MapError(f"the RTL's map holds {int(np.sum(errs < 0))} of {n * n} points only "
                       "partly or not at all")
    mism, dis, other = compare(tab, r["points"], tr.align_bits)
    cpu["checks"] = ngspice.cpu_seconds() - c2
    res = MapResult(step_log2=step_log2, codes=codes, rtl_errors=errs, rtl_bits=bits,
                    ref_mismatch=mism, disagree=dis, other_framing=other, trained=tr,
                    bursts=len(tr.trace), cpu_s=cpu)
    return res


@dataclass
class ModelMap:
    """What the model bench takes from the map: the margins of the trained point on the RTL's
    map, and 'detail:' lines."""
    vref_margin: int
    delay_margin: int
    details: list


def model_map(zq, model, trained, run_dir: Path, width: int, step_log2: int = MAP_STEP_LOG2
              ) -> ModelMap:
    """The model bench's map (module docstring) at its bring-up: the RTL's map in Icarus around
    `model` after training, the model's Python map at every code pair, both checks. Writes, in
    run_dir, error_map.txt (the RTL's errors), error_map_model.txt (the Python map's, whole burst)
    and selftest_map.json, also when a check fails (then raises MapError, naming how many points
    differ)."""
    sent = prbs.prbs7(L.N_PRBS, L.SEED_READ)
    c0 = ngspice.cpu_seconds()
    emap_model = model.read_error_map(sent)
    cpu_py = ngspice.cpu_seconds() - c0
    np.savetxt(run_dir / "error_map_model.txt", emap_model, fmt="%d",
               header="read errors of the model's Python map (model.read_error_map: the whole "
               "127-bit burst at the best bit offset), rows Vref code 0..63, columns delay code "
               "0..63")
    res = rtl_map(zq, model, run_dir / "selftest_map", trained, width, step_log2, emap_model)
    res.cpu_s = {"python_map": cpu_py, **res.cpu_s}
    rtl = res.rtl_errors
    step = 1 << step_log2
    np.savetxt(run_dir / "error_map.txt", rtl, fmt="%d",
               header=f"read errors of the logic's self-test map (ip/rtl/error_map.sv in Icarus "
               f"around the lane model, after training), over all {BURST_BITS} bits of the "
               f"burst at the trained alignment; rows Vref codes {res.codes[0]}.."
               f"{res.codes[-1]}, columns delay codes the same, step {step}")
    tv, td = trained.vref >> step_log2, trained.delay >> step_log2
    if (res.codes[tv], res.codes[td]) != (trained.vref, trained.delay):
        raise MapError(f"the trained point ({trained.vref}, {trained.delay}) is not on the map's "
                       f"grid of step {step}")
    mv = run_margin(rtl[:, td], tv) * step
    md = run_margin(rtl[tv, :], td) * step
    mv_py = run_margin(emap_model[:, trained.delay], trained.vref)
    md_py = run_margin(emap_model[trained.vref, :], trained.delay)
    n_pts = rtl.size
    bits = res.rtl_bits
    summary = {
        "step_log2": step_log2, "points": n_pts, "codes": res.codes,
        "trained": {"vref": trained.vref, "delay": trained.delay, "align_bits": trained.align_bits},
        "vref_margin_codes": mv, "delay_margin_codes": md,
        "python_vref_margin_codes": mv_py, "python_delay_margin_codes": md_py,
        "rtl_passing_points": int(np.sum(rtl == 0)),
        "python_passing_points": int(np.sum(emap_model[np.ix_(res.codes, res.codes)] == 0)),
        "bits_checked_min": int(bits.min()), "bits_checked_max": int(bits.max()),
        "reference_mismatches": len(res.ref_mismatch), "python_disagreements": len(res.disagree),
        "other_framing_passing": len(res.other_framing),
        "reference_mismatch_list": [list(map(str, m)) for m in res.ref_mismatch[:20]],
        "python_disagreement_list": res.disagree[:20],
        "other_framing_passing_list": [[v, d] for v, d in res.other_framing],
        "map_bursts": res.bursts, "cpu_s": res.cpu_s,
    }
    (run_dir / "selftest_map.json").write_text(json.dumps(summary, indent=1))
    if res.ref_mismatch or res.disagree:
        raise MapError(
            f"the RTL's self-test map differs from the checker's reference at "
            f"{len(res.ref_mismatch)} of {n_pts} points and from the model's Python map (at "
            f"the trained framing) at {len(res.disagree)} of {n_pts} points; first: "
            f"{(res.ref_mismatch or res.disagree)[0]} (selftest_map.json)")
    cpu = res.cpu_s
    details = [
        f"detail: self-test map: the logic's error_map in Icarus around the lane model after "
        f"training, {n_pts} points (step {step} code{'s' if step > 1 else ''}), "
        f"{bits.min()} to {bits.max()} bits compared a point; the RTL's counts equal the "
        f"checker's reference at every point, and pass or fail as the model's Python map "
        f"at every point of the trained framing (and fail at every other); "
        f"{summary['rtl_passing_points']} points pass in the RTL, "
        f"{summary['python_passing_points']} in the Python map at its best framing",
        f"detail: self-test map: {len(res.other_framing)} points pass in the Python map at a "
        f"framing other than the trained one (the next bit's eye) and fail in the RTL; margins "
        f"of the trained point on the RTL's map Vref {mv}, delay {md} codes, on the Python map "
        f"at its best framing Vref {mv_py}, delay {md_py} codes",
        "detail: self-test map CPU s: " + ", ".join(f"{k} {v:.1f}" for k, v in cpu.items())
        + f", total {sum(cpu.values()):.1f}",
    ]
    for flag in (margin_text("map_vref_margin_codes", rtl[:, td], tv, "Vref"),
                 margin_text("map_delay_margin_codes", rtl[tv, :], td, "delay")):
        if flag is not None:
            details.append(flag + (f" (step {step} codes: the grid's last code is "
                                   f"{res.codes[-1]}, its first {res.codes[0]})" if step > 1
                                   else ""))
    return ModelMap(vref_margin=int(mv), delay_margin=int(md), details=details)


# --- a transistor point of the map (the lane bench's --map-point) -------------------------------

def _today() -> str:
    import datetime
    return datetime.date.today().isoformat()


POINT_WHAT = {
    "centre": "the trained point",
    "vref_low": "the lowest passing Vref code of the passing run through the trained point, at "
                "the trained delay",
    "vref_high": "the highest passing Vref code of that run, at the trained delay",
    "delay_low": "the lowest passing delay code of the passing run through the trained point, at "
                 "the trained Vref",
    "delay_high": "the highest passing delay code of that run, at the trained Vref",
}


@dataclass
class MapPoint:
    """One of the five points, as the lane bench runs it (map_point.json in its run folder)."""
    name: str
    vref: int
    delay: int
    trained_vref: int
    trained_delay: int
    align_bits: int               # the trained word alignment (stream index of the first PRBS bit)
    points: dict                  # all five {name: [vref, delay]}
    vref_run: list                # passing run through the trained point along the trained delay
    delay_run: list               # ... and along the trained Vref
    at_range_end: bool            # the point is a code range's end (0 or 63), not an erring edge
    model_read_errors: int        # the model's errors at this point over the 127 read bits, at the
                                  # trained alignment (as the lane bench counts the transistors')
    model_map_errors: int         # model.read_error_map here (the best bit offset)
    model_map: list               # model.read_error_map, [vref][delay]
    read_bits: int = L.N_PRBS
    status: str = "running"       # running, done, failed
    reason: str = ""
    transistor_read_errors: int | None = None
    transistor_write_errors: int | None = None
    eye_height_mv: float | None = None       # transistors' read eye at the slicer input
    eye_width_ui: float | None = None
    model_eye_height_mv: float | None = None  # the model's at the same codes
    model_eye_width_ui: float | None = None
    cpu_s_point: float | None = None
    date: str = ""                # the day the transistor run ended (or failed)

    @classmethod
    def at(cls, model, trained, name: str) -> "MapPoint":
        """The point `name` of the map of `model` around the trained codes."""
        if name not in POINTS:
            raise ValueError(f"map point {name!r} is not one of {', '.join(POINTS)}")
        sent = prbs.prbs7(L.N_PRBS, L.SEED_READ)
        emap = model.read_error_map(sent)
        pts = pick_points(emap, trained.vref, trained.delay)
        v, d = pts[name]
        stream = [int(b) for b in model.read_stream(v, d, sent)]
        first = trained.align_bits
        if first < 0 or first + len(sent) > len(stream):
            raise ValueError(f"the trained alignment {first} puts the read bits outside the "
                             f"model's stream of {len(stream)} bits at ({v}, {d})")
        errs = prbs.count_errors(sent, stream[first:first + len(sent)])
        end = (name.startswith("vref") and v in (0, N_CODES - 1)) or \
              (name.startswith("delay") and d in (0, N_CODES - 1))
        return cls(name=name, vref=v, delay=d, trained_vref=trained.vref,
                   trained_delay=trained.delay, align_bits=trained.align_bits,
                   points={k: list(p) for k, p in pts.items()},
                   vref_run=list(passing_run(emap[:, trained.delay], trained.vref)),
                   delay_run=list(passing_run(emap[trained.vref, :], trained.delay)),
                   at_range_end=bool(end), model_read_errors=int(errs),
                   model_map_errors=int(emap[v, d]), model_map=emap.tolist())

    def done(self, read_errors: int, read_bits: int, write_errors: int, eye_h: float,
             eye_w: float, m_eye_h: float, m_eye_w: float, cpu_s: float) -> None:
        if read_bits != self.read_bits:
            raise ValueError(f"the lane read {read_bits} bits, the map point counts {self.read_bits}")
        self.status, self.reason = "done", ""
        self.transistor_read_errors, self.transistor_write_errors = int(read_errors), int(write_errors)
        self.eye_height_mv, self.eye_width_ui = float(eye_h), float(eye_w)
        self.model_eye_height_mv, self.model_eye_width_ui = float(m_eye_h), float(m_eye_w)
        self.cpu_s_point = float(cpu_s)
        self.date = _today()

    def failed(self, reason: str) -> None:
        self.status, self.reason = "failed", reason
        self.date = _today()

    def save(self, path: Path) -> None:
        from dataclasses import asdict
        path.write_text(json.dumps(asdict(self)))

    def describe(self) -> str:
        head = (f"detail: self-test map point {self.name} ({POINT_WHAT[self.name]}"
                f"{'; the code range ends there' if self.at_range_end else ''}): Vref {self.vref}, "
                f"delay {self.delay} (trained {self.trained_vref}, {self.trained_delay}; passing "
                f"runs Vref {self.vref_run[0]}..{self.vref_run[1]}, delay {self.delay_run[0]}.."
                f"{self.delay_run[1]} on the model's map); ")
        model = (f"the model's read errors there {self.model_read_errors} of {self.read_bits} "
                 f"read bits at the trained alignment (its map: {self.model_map_errors})")
        if self.status == "done":
            return (head + f"the transistors' read errors {self.transistor_read_errors} of "
                    f"{self.read_bits} read bits, " + model)
        if self.status == "failed":
            return head + "the transistor run FAILED: " + self.reason + "; " + model
        return head + model + "; the transistor run follows"
