"""Reference of the receive side's stream checker, for judging the RTL's counts bit for bit.

The RTL (dq_logic_top: prbs7_chk on the stream from rx_demux) checks the stream bits i with
align + skip <= i < align + skip + window, seeds itself from the first seven of them, then predicts
each further bit as b[n-6] xor b[n-7] from its own register (locked: the register takes the
prediction) and counts the bits and the differences; a seed of seven zeros makes every further bit
an error. window_counts does the same in Python."""
from __future__ import annotations

from typing import Sequence


def window_counts(stream: Sequence[int], align: int, skip: int, window: int) -> tuple[int, int]:
    """(bits checked, errors) over the window of `stream`; a window past the stream's end, or a
    value that is not a bit, is an error."""
    lo, hi = align + skip, align + skip + window
    if align < 0 or skip < 0 or window < 8:
        raise ValueError(f"bad window: align {align}, skip {skip}, window {window}")
    if hi > len(stream):
        raise ValueError(f"window ends at bit {hi}, past the stream's {len(stream)} bits")
    bits = [int(b) for b in stream[lo:hi]]
    if any(b not in (0, 1) for b in bits):
        raise ValueError("stream holds a value that is not a bit")
    last = bits[:7]                 # oldest first
    zero = not any(last)
    n = errs = 0
    for b in bits[7:]:
        pred = last[-7] ^ last[-6]  # b[n-7] xor b[n-6]
        last = last[1:] + [pred]
        n += 1
        errs += int(pred != b or zero)
    return n, errs
