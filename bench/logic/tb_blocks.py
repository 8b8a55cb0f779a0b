"""cocotb benches of the logic's data-path blocks, each against a known answer (Icarus).

One test a block (block_NAME); run.py builds each block as its own top and runs its test:
  prbs7_gen     20 words from reset, then a restart by load_i: equal to meas.prbs.prbs7 from 0x7F
  prbs7_chk     the 127-bit burst from its known seed 0x7F in words (all 127 bits compared, zero
                errors; the bits of the last word past the burst do not count); the same with 5
                flipped bits, two of them among the first seven (5 errors), and with the bits past
                the burst flipped (0 errors); all-zero and all-one streams (64 and 63 errors: the
                burst's ones and zeros); PRBS7 from another seed (errors)
  serialiser    known words in, d_o out: the stream is the words' bits, bit 0 first, d0 first
  deserialiser  a fixed pseudo-random stream at every alignment 0 .. 2*Width+3: word k equals
                stream bits align + k*Width ... (the stream's first nibble is the one on q_i at the
                last edge of reset: the entry register's); the bank holds words 0 .. BankWords-2
                and the Width bits that end at the burst's bit 126, and done_o rises at the edge
                that takes that bit into the history, not before
  word_align    the training burst behind leads of 0 .. 40 bits (idle ones and the preamble, or
                pseudo-random bits), in words from a base of 0 or 5: align_o equals the base plus
                that prefix's length; a stream with no burst: found_o stays 0
  read_centre   the centring around made-up passing regions (a burst a cycle or two, its pass bit
                from the region): warm starts on rectangles, a diamond, the whole range and a
                region with a one-code failing hole; the centre and the burst count equal those of
                a reference of the refinement's coarse steps and bisection (refine_ref), and, but
                for the hole, the centre of a reference walk of one code a step (walk_ref); the
                hole is stepped over, as documented; a warm start that fails and a cold start
                (the map) on a rectangle end at its centre
Inputs change at falling edges of clk_i; the design takes them at rising edges.
"""
from __future__ import annotations

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, Timer

from meas.prbs import prbs7

CLK_PS = 500


async def reset(dut, **inputs):
    for k, v in inputs.items():
        getattr(dut, k).value = v
    dut.rst_ni.value = 0
    await ClockCycles(dut.clk_i, 2)
    await FallingEdge(dut.clk_i)
    dut.rst_ni.value = 1


def word_of(bits) -> int:
    return sum(int(b) << i for i, b in enumerate(bits))


def bits_of(word: int, n: int) -> list[int]:
    return [(word >> i) & 1 for i in range(n)]


@cocotb.test()
async def block_prbs7_gen(dut):
    w = len(dut.word_o)
    Clock(dut.clk_i, CLK_PS, unit="ps").start()
    await reset(dut, load_i=0, next_i=0)
    want = prbs7(20 * w, 0x7F)
    got = []
    dut.next_i.value = 1
    for _ in range(20):
        await Timer(1, unit="ps")
        got += bits_of(int(dut.word_o.value), w)
        await FallingEdge(dut.clk_i)
    assert got == want, "PRBS7 words differ from meas.prbs.prbs7(seed 0x7F)"
    dut.next_i.value = 0
    dut.load_i.value = 1
    await FallingEdge(dut.clk_i)
    dut.load_i.value = 0
    await Timer(1, unit="ps")
    assert bits_of(int(dut.word_o.value), w) == want[:w], "load_i does not restart at the seed"


async def chk_feed(dut, bits):
    w = len(dut.word_i)
    dut.clear_i.value = 1
    await FallingEdge(dut.clk_i)
    dut.clear_i.value = 0
    for k in range(len(bits) // w):
        dut.word_i.value = word_of(bits[k * w:(k + 1) * w])
        dut.valid_i.value = 1
        await FallingEdge(dut.clk_i)
    dut.valid_i.value = 0
    await FallingEdge(dut.clk_i)
    return int(dut.bits_o.value), int(dut.errs_o.value)


@cocotb.test()
async def block_prbs7_chk(dut):
    w = len(dut.word_i)
    Clock(dut.clk_i, CLK_PS, unit="ps").start()
    await reset(dut, clear_i=0, valid_i=0, word_i=0)
    n_words = (127 + w - 1) // w
    n = n_words * w + 2 * w                       # two words more than the burst's: not counted
    clean = prbs7(n, 0x7F)
    bad = []
    got = await chk_feed(dut, clean)
    if got != (127, 0):
        bad.append(f"clean burst: bits, errs {got}, expected (127, 0)")
    dirty = list(clean)
    for i in (0, 6, 30, 77, 126):
        dirty[i] ^= 1
    got = await chk_feed(dut, dirty)
    if got != (127, 5):
        bad.append(f"5 flipped bits: {got}, expected (127, 5)")
    tail = list(clean)
    for i in range(127, n):
        tail[i] ^= 1
    got = await chk_feed(dut, tail)
    if got != (127, 0):
        bad.append(f"bits past the burst flipped: {got}, expected (127, 0)")
    ones = sum(clean[:127])
    got = await chk_feed(dut, [0] * n)
    if got != (127, ones):
        bad.append(f"all zeros: {got}, expected (127, {ones})")
    got = await chk_feed(dut, [1] * n)
    if got != (127, 127 - ones):
        bad.append(f"all ones: {got}, expected (127, {127 - ones})")
    other = prbs7(n, 0x25)
    want = sum(int(a != b) for a, b in zip(other[:127], clean[:127]))
    got = await chk_feed(dut, other)
    if got != (127, want):
        bad.append(f"another seed: {got}, expected (127, {want})")
    assert not bad, "; ".join(bad)


@cocotb.test()
async def block_serialiser(dut):
    w = len(dut.word_i)
    Clock(dut.clk_i, CLK_PS, unit="ps").start()
    await reset(dut, word_i=0)
    rng = np.random.default_rng(7)
    words = [int(x) for x in rng.integers(0, 1 << w, size=12)]
    sent, got, k = [], [], 0
    for _ in range(12 * w // 4 + 8):
        # word_ready_o is high in the cycle whose rising edge takes word_i
        if int(dut.word_ready_o.value) and k < len(words):
            dut.word_i.value = words[k]
            sent += bits_of(words[k], w)
            k += 1
        await FallingEdge(dut.clk_i)
        if sent:
            got += bits_of(int(dut.d_o.value), 4)
    assert k == len(words), "the serialiser took fewer words than offered"
    assert got[:len(sent)] == sent, "the serialised stream is not the words' bits, bit 0 first"


@cocotb.test()
async def block_deserialiser(dut):
    w = len(dut.word_o)
    n_bank = len(dut.bank_o) // w
    burst = 127                                    # the deserialiser's BurstBits (its default)
    Clock(dut.clk_i, CLK_PS, unit="ps").start()
    rng = np.random.default_rng(11)
    stream = [int(x) for x in rng.integers(0, 2, size=max(8 * w + 48, burst + 2 * w + 24))]
    n_nib = len(stream) // 4
    bad = []
    for align in range(0, 2 * w + 4):
        # The entry register takes nibble 0 at reset's last edge: the stream's first nibble.
        await reset(dut, q_i=word_of(stream[0:4]), align_i=align)
        words, done_seen = {}, []
        for k in range(1, n_nib + 1):              # one edge more: the last nibble's framing
            dut.q_i.value = word_of(stream[4 * k:4 * k + 4]) if k < n_nib else 0
            await FallingEdge(dut.clk_i)
            if int(dut.valid_o.value):
                words.setdefault(int(dut.word_idx_o.value), int(dut.word_o.value))
            done_seen.append(int(dut.done_o.value))
        n_words = (n_nib * 4 - align) // w
        for j in range(n_words):
            if words.get(j) != word_of(stream[align + j * w:align + (j + 1) * w]):
                bad.append((align, j))
        if len(words) != n_words:
            bad.append((align, "count", len(words), n_words))
        # done_o rises after the edge that takes the burst's last bit from the entry register
        # into the history: iteration (align + burst - 1) // 4 + 1 (index from 0: one less).
        k_done = (align + burst - 1) // 4 + 1
        want = [int(k >= k_done) for k in range(1, n_nib + 1)]
        if done_seen != want:
            bad.append((align, "done", done_seen.index(1) + 1 if 1 in done_seen else None, k_done))
        bank = int(dut.bank_o.value)
        for j in range(n_bank):
            lo = align + j * w if j < n_bank - 1 else align + burst - w
            if (bank >> (j * w)) & ((1 << w) - 1) != word_of(stream[lo:lo + w]):
                bad.append((align, "bank", j))
    assert not bad, f"wrong words (alignment, index): {bad[:10]}"


@cocotb.test()
async def block_word_align(dut):
    w = len(dut.word_i)
    Clock(dut.clk_i, CLK_PS, unit="ps").start()
    burst = prbs7(127, 0x7F)
    rng = np.random.default_rng(5)
    pre = [1, 0, 1, 0, 1, 0, 1, 0]
    bad = []
    await reset(dut, clear_i=0, valid_i=0, word_i=0, base_i=0)

    async def feed(stream, base):
        dut.base_i.value = base
        dut.clear_i.value = 1
        await FallingEdge(dut.clk_i)
        dut.clear_i.value = 0
        for k in range(len(stream) // w):
            dut.word_i.value = word_of(stream[k * w:(k + 1) * w])
            dut.valid_i.value = 1
            await FallingEdge(dut.clk_i)
        dut.valid_i.value = 0
        await FallingEdge(dut.clk_i)
        return int(dut.found_o.value), int(dut.align_o.value)

    for base in (0, 5):
        for lead_kind in ("idle", "random"):
            for lead in range(0, 41):
                if lead_kind == "idle":
                    head = ([1] * max(0, lead - 8) + pre)[-lead:] if lead else []
                else:
                    head = [int(x) for x in rng.integers(0, 2, size=lead)]
                stream = head + burst + [1] * 8
                stream += [1] * ((-len(stream)) % w)
                found, got = await feed(stream, base)
                if not found or got != base + lead:
                    bad.append((base, lead_kind, lead, found, got))
    found, _ = await feed([1] * (8 * w), 0)
    if found:
        bad.append(("idle line", "found"))
    assert not bad, f"alignment not found or wrong (base, lead kind, lead, found, align): {bad[:10]}"


# ---------------------------------------------------------------- read_centre
MAX_CODE = 63


def _edge_walk(ok, c: int, up: bool) -> tuple[int, int]:
    """The one-code walk from a passing code c: the last passing code before the first failing one
    (or the range's end), and its bursts."""
    n, p = 0, c
    while (p < MAX_CODE) if up else (p > 0):
        q = p + 1 if up else p - 1
        n += 1
        if not ok(q):
            break
        p = q
    return p, n


def _edge_coarse(ok, c: int, up: bool, step: int) -> tuple[int, int]:
    """The refinement's edge search (ip/rtl/read_centre.sv, step 3): coarse steps of `step` codes
    from a passing code c until one fails or the range's end passes, then bisection."""
    n, p, f = 0, c, None
    while True:
        if f is None:
            if p == (MAX_CODE if up else 0):
                return p, n
            q = min(p + step, MAX_CODE) if up else max(p - step, 0)
        else:
            if abs(f - p) == 1:
                return p, n
            q = (p + f) // 2
        n += 1
        if ok(q):
            p = q
        else:
            f = q


def refine_ref(passes, v: int, d: int, step: int = 4, walk: bool = False) -> tuple[int, int, int]:
    """(vref, delay, bursts) of the refinement from a passing point (v, d): the delay axis's
    upper and lower edges at v, its centre (lo + hi) // 2, then the same along Vref there."""
    edge = _edge_walk if walk else (lambda ok, c, up: _edge_coarse(ok, c, up, step))
    hi, n1 = edge(lambda x: passes(v, x), d, True)
    lo, n2 = edge(lambda x: passes(v, x), d, False)
    d = (lo + hi) // 2
    hi, n3 = edge(lambda x: passes(x, d), v, True)
    lo, n4 = edge(lambda x: passes(x, d), v, False)
    return (lo + hi) // 2, d, n1 + n2 + n3 + n4


async def centre_run(dut, passes, warm: bool, v0: int = 0, d0: int = 0) -> tuple[int, int, int, int]:
    """One read_centre search around `passes`: (fail, vref, delay, bursts)."""
    await FallingEdge(dut.clk_i)
    dut.warm_i.value = int(warm)
    dut.warm_vref_i.value = v0
    dut.warm_delay_i.value = d0
    dut.start_i.value = 1
    await FallingEdge(dut.clk_i)
    dut.start_i.value = 0
    bursts = 0
    for _ in range(20000):
        await FallingEdge(dut.clk_i)
        if int(dut.done_o.value):
            return int(dut.fail_o.value), int(dut.vref_o.value), int(dut.delay_o.value), bursts
        if int(dut.burst_req_o.value):
            ok = passes(int(dut.burst_vref_o.value), int(dut.burst_delay_o.value))
            bursts += 1
            await FallingEdge(dut.clk_i)
            dut.burst_pass_i.value = int(ok)
            dut.burst_ack_i.value = 1
            await FallingEdge(dut.clk_i)
            dut.burst_ack_i.value = 0
            dut.burst_pass_i.value = 0
    raise AssertionError("read_centre did not end within 20000 cycles")


def rect(v0, v1, d0, d1):
    return lambda v, d: v0 <= v <= v1 and d0 <= d <= d1


@cocotb.test()
async def block_read_centre(dut):
    Clock(dut.clk_i, CLK_PS, unit="ps").start()
    # codes per UI 0 (not known): the refinement's run middle, the search that these cases hold
    await reset(dut, start_i=0, abort_i=0, warm_i=0, codes_per_ui_i=0, warm_vref_i=0,
                warm_delay_i=0, burst_ack_i=0, burst_pass_i=0)
    step = 4
    hole = lambda v, d: rect(8, 50, 3, 40)(v, d) and d != 22     # a one-code failing hole
    diamond = lambda v, d: abs(v - 30) + abs(d - 25) <= 20
    cases = [("rectangle", rect(1, 49, 0, 29), 25, 14, True),
             ("rectangle, off-centre start", rect(10, 50, 5, 40), 47, 6, True),
             ("diamond", diamond, 36, 22, True),
             ("whole range", lambda v, d: True, 5, 60, True),
             ("one-code hole", hole, 30, 20, False)]
    bad = []
    for name, passes, v, d, same_as_walk in cases:
        fail, rv, rd, n = await centre_run(dut, passes, True, v, d)
        want_v, want_d, want_n = refine_ref(passes, v, d, step)
        walk_v, walk_d, _ = refine_ref(passes, v, d, step, walk=True)
        if fail or (rv, rd) != (want_v, want_d) or n != want_n + 1:   # + the warm start's burst
            bad.append(f"{name}: RTL fail {fail} ({rv}, {rd}) in {n} bursts, reference "
                       f"({want_v}, {want_d}) in {want_n} + 1")
        if same_as_walk != ((want_v, want_d) == (walk_v, walk_d)):
            bad.append(f"{name}: coarse ({want_v}, {want_d}) against the walk's ({walk_v}, "
                       f"{walk_d}): expected {'equal' if same_as_walk else 'apart'}")
    # A warm start whose point fails runs cold; a cold start maps first. On a rectangle both end at
    # its centre, whichever passing cell the map's centre picks.
    for name, warm in (("warm start failing", True), ("cold start", False)):
        passes = rect(12, 44, 7, 33)
        fail, rv, rd, n = await centre_run(dut, passes, warm, 60, 60)
        if fail or (rv, rd) != ((12 + 44) // 2, (7 + 33) // 2) or n < 256:
            bad.append(f"{name}: RTL fail {fail} ({rv}, {rd}) in {n} bursts, expected "
                       f"({(12 + 44) // 2}, {(7 + 33) // 2}) after the 256-point map")
    fail, _, _, n = await centre_run(dut, lambda v, d: False, False)
    if not fail or n != 256:
        bad.append(f"no passing point: fail {fail} after {n} bursts (expected 1 after 256)")
    assert not bad, "; ".join(bad)
