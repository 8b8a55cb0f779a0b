"""Reference of the receive side's checker, for judging the RTL's counts bit for bit.

The RTL (dq_logic_top: prbs7_chk on the words of the deserialiser's bank, at the alignment in use)
compares all n bits of the training burst, stream bits align .. align + n - 1, with PRBS7 from the
burst's known seed, and counts the bits and the differences. burst_counts does the same in Python.
The RTL makes its last word only once the stream has run one whole word past the alignment (its
bank holds ceil(n / width) words), which the caller's stream must allow for."""
from __future__ import annotations

from typing import Sequence

from model.prbs import prbs7


def burst_counts(stream: Sequence[int], align: int, n: int = 127, seed: int = 0x7F
                 ) -> tuple[int, int]:
    """(bits compared, errors) of stream[align:align + n] against prbs7(n, seed); a burst past the
    stream's end, or a value that is not a bit, is an error."""
    if align < 0 or n < 8:
        raise ValueError(f"bad burst: align {align}, {n} bits")
    if align + n > len(stream):
        raise ValueError(f"burst ends at bit {align + n}, past the stream's {len(stream)} bits")
    bits = [int(b) for b in stream[align:align + n]]
    if any(b not in (0, 1) for b in bits):
        raise ValueError("stream holds a value that is not a bit")
    want = prbs7(n, seed)
    return n, sum(int(a != b) for a, b in zip(bits, want))
