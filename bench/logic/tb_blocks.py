"""cocotb benches of the logic's data-path blocks, each against a known answer (Icarus).

One test a block (block_NAME); run.py builds each block as its own top and runs its test:
  prbs7_gen     20 words from reset, then a restart by load_i: equal to meas.prbs.prbs7 from 0x7F
  prbs7_chk     PRBS7 from another seed (self-seeding: zero errors, bits = all but the seven seed
                bits); the same with 5 flipped bits (5 errors); a masked half-word stream; an all-zero
                stream (zero seed: every bit an error)
  serialiser    known words in, d_o out: the stream is the words' bits, bit 0 first, d0 first
  deserialiser  a fixed pseudo-random stream at every alignment 0 .. 2*Width+3: word k equals
                stream bits align + k*Width ...
  word_align    the training burst behind leads of 0 .. 40 bits (idle ones and the preamble, or
                pseudo-random bits): align_o equals that prefix's length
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


async def chk_feed(dut, bits, mask_bits=None):
    w = len(dut.word_i)
    dut.clear_i.value = 1
    await FallingEdge(dut.clk_i)
    dut.clear_i.value = 0
    for k in range(len(bits) // w):
        dut.word_i.value = word_of(bits[k * w:(k + 1) * w])
        dut.mask_i.value = (1 << w) - 1 if mask_bits is None else mask_bits
        dut.valid_i.value = 1
        await FallingEdge(dut.clk_i)
    dut.valid_i.value = 0
    await FallingEdge(dut.clk_i)
    return int(dut.bits_o.value), int(dut.errs_o.value), int(dut.zero_seed_o.value)


@cocotb.test()
async def block_prbs7_chk(dut):
    w = len(dut.word_i)
    Clock(dut.clk_i, CLK_PS, unit="ps").start()
    await reset(dut, clear_i=0, valid_i=0, word_i=0, mask_i=0)
    n = 16 * w
    clean = prbs7(n, 0x25)
    bits, errs, zero = await chk_feed(dut, clean)
    assert (bits, errs, zero) == (n - 7, 0, 0), f"clean stream: bits {bits} errs {errs} zero {zero}"
    dirty = list(clean)
    for i in (9, 30, 31, 77, n - 1):
        dirty[i] ^= 1
    bits, errs, _ = await chk_feed(dut, dirty)
    assert (bits, errs) == (n - 7, 5), f"5 flipped bits: bits {bits} errs {errs}"
    # Masked: only the even bits of each word are taken; the stream's even bits are PRBS7 and its
    # odd bits their complements, which the checker must not see.
    half = prbs7(n // 2, 0x11)
    mixed = []
    for i in range(n // 2):
        mixed += [half[i], 1 - half[i]]
    even = sum(1 << i for i in range(0, w, 2))
    bits, errs, _ = await chk_feed(dut, mixed, mask_bits=even)
    assert (bits, errs) == (n // 2 - 7, 0), f"masked stream: bits {bits} errs {errs}"
    bits, errs, zero = await chk_feed(dut, [0] * n)
    assert zero == 1 and errs == bits == n - 7, f"zero stream: bits {bits} errs {errs} zero {zero}"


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
    Clock(dut.clk_i, CLK_PS, unit="ps").start()
    rng = np.random.default_rng(11)
    stream = [int(x) for x in rng.integers(0, 2, size=8 * w + 48)]
    bad = []
    for align in range(0, 2 * w + 4):
        await reset(dut, q_i=0, align_i=align)
        words = {}
        for k in range(len(stream) // 4):
            dut.q_i.value = word_of(stream[4 * k:4 * k + 4])
            await FallingEdge(dut.clk_i)
            if int(dut.valid_o.value):
                words.setdefault(int(dut.word_idx_o.value), int(dut.word_o.value))
        n_words = (len(stream) // 4 * 4 - align) // w
        for j in range(n_words):
            if words.get(j) != word_of(stream[align + j * w:align + (j + 1) * w]):
                bad.append((align, j))
        if len(words) != n_words:
            bad.append((align, "count", len(words), n_words))
    assert not bad, f"wrong words (alignment, index): {bad[:10]}"


@cocotb.test()
async def block_word_align(dut):
    Clock(dut.clk_i, CLK_PS, unit="ps").start()
    burst = prbs7(127, 0x7F)
    rng = np.random.default_rng(5)
    pre = [1, 0, 1, 0, 1, 0, 1, 0]
    bad = []
    for lead_kind in ("idle", "random"):
        for lead in range(0, 41):
            if lead_kind == "idle":
                head = ([1] * max(0, lead - 8) + pre)[-lead:] if lead else []
            else:
                head = [int(x) for x in rng.integers(0, 2, size=lead)]
            stream = head + burst + [1] * 8
            stream += [1] * ((-len(stream)) % 4)
            await reset(dut, q_i=0)
            for k in range(len(stream) // 4):
                dut.q_i.value = word_of(stream[4 * k:4 * k + 4])
                await FallingEdge(dut.clk_i)
            found, got = int(dut.found_o.value), int(dut.align_o.value)
            if not found or got != lead:
                bad.append((lead_kind, lead, found, got))
    assert not bad, f"alignment not found or wrong (lead kind, lead, found, align): {bad[:10]}"
