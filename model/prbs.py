"""PRBS7 generator and checker (polynomial x^7 + x^6 + 1).

The generator is the Fibonacci register a[n] = a[n-6] xor a[n-7]; the seed gives the first seven
bits, most significant first (seed 0x7F, all ones, starts 1111111 000000 1 ...).
"""
from __future__ import annotations

from dataclasses import dataclass

PERIOD = 127


def prbs7(n_bits: int, seed: int = 0x7F) -> list[int]:
    """Return n_bits of PRBS7 from a nonzero 7-bit seed."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be a nonzero 7-bit value, got {seed}")
    if n_bits < 0:
        raise ValueError("n_bits must be >= 0")
    state = seed
    out = []
    for _ in range(n_bits):
        bit = (state >> 6) & 1
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        out.append(bit)
    return out


def count_errors(sent: list[int], received: list[int]) -> int:
    """Bit errors between two records of the same length; a record of another length is an error."""
    if len(sent) != len(received):
        raise ValueError(f"record length {len(received)} differs from the {len(sent)} bits sent")
    for b in list(sent) + list(received):
        if b not in (0, 1):
            raise ValueError(f"record holds a value that is not a bit: {b!r}")
    return sum(1 for a, b in zip(sent, received) if a != b)


@dataclass
class Alignment:
    offset: int   # index in the received stream of the first sent bit
    errors: int   # errors at that offset


def align(stream: list[int], sent: list[int], max_offset: int) -> Alignment:
    """Word alignment as read training does it: try every bit offset 0..max_offset (bounded) of
    the sent record inside the received stream and keep the one with the fewest errors.
    Offsets where the stream is too short are not tried; none left is an error."""
    best = None
    for off in range(max_offset + 1):
        window = stream[off:off + len(sent)]
        if len(window) < len(sent):
            break
        e = count_errors(sent, window)
        if best is None or e < best.errors:
            best = Alignment(off, e)
    if best is None:
        raise ValueError(f"received stream of {len(stream)} bits is shorter than the "
                         f"{len(sent)} bits sent")
    return best
