# ------------------------------------------------------------------------------------------------
# stream.py                    histogram engine serial stream
# ------------------------------------------------------------------------------------------------

import numpy as np

from unawin.errors import MeasurementError

BINS      = 16
BIN_WIDTH = 18


def decode_stream(bits, *, bins=BINS, width=BIN_WIDTH):
    """Counts from the engine's shift-out: bin 0 first, each bin MSB first, one bit a clock.

    bits is a string of 0 and 1 (whitespace ignored) or a sequence of the integers 0 and 1.
    """
    if isinstance(bits, str):
        text = "".join(bits.split())
        bad = sorted(set(text) - {"0", "1"})
        if bad:
            raise MeasurementError(f"stream holds characters other than 0 and 1: {''.join(bad)!r}")
    else:
        try:
            items = list(bits)
        except TypeError:
            raise MeasurementError(f"stream is neither text nor a sequence: {bits!r}") from None
        for item in items:
            if not isinstance(item, (int, np.integer)) or item not in (0, 1):
                raise MeasurementError(f"stream holds {item!r}, not a bit")
        text = "".join(str(int(item)) for item in items)

    if len(text) != bins * width:
        raise MeasurementError(f"stream holds {len(text)} bits, not {bins} x {width} = {bins * width}")

    return np.array([int(text[i * width:(i + 1) * width], 2) for i in range(bins)], dtype=np.int64)


def encode_stream(counts, *, width=BIN_WIDTH):
    """The engine's shift-out of counts as a string of 0 and 1."""
    values = np.asarray(counts)
    if values.dtype.kind not in "iu" or values.ndim != 1:
        raise MeasurementError("counts must be one row of integers")
    if np.any(values < 0) or np.any(values >= 1 << width):
        raise MeasurementError(f"a count does not fit {width} bits")
    return "".join(format(int(value), f"0{width}b") for value in values)
