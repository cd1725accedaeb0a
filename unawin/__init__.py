# ------------------------------------------------------------------------------------------------
# __init__.py                  UNAWIN measurement package
# ------------------------------------------------------------------------------------------------

from unawin.errors import MeasurementError
from unawin.histogram import (
    Linearity,
    MIN_END_COUNT,
    SineHistogram,
    expected_counts,
    sine_histogram,
    threshold_linearity,
    worst,
)
from unawin.spectrum import coherent_cycles, enob, sndr
from unawin.stream import BIN_WIDTH, decode_stream, encode_stream

__all__ = [
    "BIN_WIDTH",
    "Linearity",
    "MIN_END_COUNT",
    "MeasurementError",
    "SineHistogram",
    "coherent_cycles",
    "decode_stream",
    "encode_stream",
    "expected_counts",
    "enob",
    "sine_histogram",
    "sndr",
    "threshold_linearity",
    "worst",
]
