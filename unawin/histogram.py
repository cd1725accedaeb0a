# ------------------------------------------------------------------------------------------------
# histogram.py                 sine-histogram and threshold DNL and INL
# ------------------------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from unawin.errors import MeasurementError, numeric_row

# ------------------------------------------------------------------------------------------------
# Defaults
# ------------------------------------------------------------------------------------------------

# The product's histogram sine puts about 21000 of its 2^17 samples in each end code, so 100
# rejects only a sine that barely touches an end threshold.
MIN_END_COUNT = 100
MIN_BITS      = 2
MAX_BITS      = 24


@dataclass(frozen=True)
class Linearity:
    """DNL and INL per code in LSB, and the transitions in LSB from the mid-scale transition.

    transitions[i] is the upper edge of code i (threshold i + 1), for i = 0 .. 2^bits - 2.
    """

    dnl: np.ndarray
    inl: np.ndarray
    transitions: np.ndarray


@dataclass(frozen=True)
class SineHistogram(Linearity):
    """Linearity from a sine histogram, with the sine's own offset and amplitude in LSB.

    offset_lsb is the sine centre less the mid-scale transition (between codes 2^(bits-1) - 1
    and 2^(bits-1)), positive when the sine sits above it.
    """

    offset_lsb: float
    amplitude_lsb: float


# ------------------------------------------------------------------------------------------------
# Sine-histogram method
# ------------------------------------------------------------------------------------------------

def sine_histogram(counts, *, bits, samples, min_end_count=MIN_END_COUNT):
    """DNL and INL of a 2^bits-code converter from the code histogram of a sine.

    Both end codes must hold at least min_end_count samples, because an end code that the sine
    missed makes the next code look like the end and hides its DNL.
    """
    h = _checked_counts(counts, bits, samples, min_end_count)
    codes = 1 << bits
    total = float(samples)

    # normalized transitions
    cumulative = np.cumsum(h)[:-1]
    transition = -np.cos(np.pi * cumulative / total)

    # offset
    # Np counts codes 2^(bits-1) and up and Nn the codes below, so the offset is read against
    # the mid-scale transition and that transition lands exactly on zero.
    above = h[codes // 2:].sum()
    below = h[:codes // 2].sum()
    offset = np.sin(np.pi / 2 * (above - below) / total)
    transition = transition + offset

    # rescale between LVLn and LVLp
    low  = 0
    high = codes - 1
    span_lsb = high - low - 1
    # V(i) is the upper edge of code i, so V(LVLn) to V(LVLp - 1) spans LVLp - LVLn - 1 LSB.
    # ADC Measurement, Calculation of DNL and INL, writes LVLp - LVLn - 2, which reads every DNL
    # of a 4-bit converter 0.071 LSB low and is invisible at 10 bits.
    width = transition[high - 1] - transition[low]
    if not width > 0:
        raise MeasurementError("histogram has no samples between its end codes")
    scale = span_lsb / width
    real = scale * transition

    dnl = np.zeros(codes)
    dnl[low + 1:high] = np.diff(real[low:high]) - 1.0
    inl = np.cumsum(dnl)

    return SineHistogram(
        dnl=dnl,
        inl=inl,
        transitions=real,
        offset_lsb=float(scale * offset),
        amplitude_lsb=float(scale),
    )


# ------------------------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------------------------

def threshold_linearity(thresholds, *, bits):
    """DNL and INL from the 2^bits - 1 thresholds of a converter, in any unit.

    The normalisation is the histogram method's: the mean width of codes 1 .. 2^bits - 2 is 1 LSB
    and the end codes read zero.
    """
    codes = 1 << _checked_bits(bits)
    try:
        levels = np.asarray(thresholds, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"thresholds are not numbers: {error}") from None
    if levels.ndim != 1 or levels.size != codes - 1:
        raise MeasurementError(f"expected {codes - 1} thresholds, got shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("thresholds hold a value that is not finite")

    # The encoder counts ones, so code k starts at the k-th lowest threshold whichever
    # comparator owns it.
    levels = np.sort(levels)

    lsb = (levels[-1] - levels[0]) / (codes - 2)
    if not lsb > 0:
        raise MeasurementError("thresholds do not span any code")
    real = (levels - levels[codes // 2 - 1]) / lsb

    dnl = np.zeros(codes)
    dnl[1:codes - 1] = np.diff(real) - 1.0
    inl = np.cumsum(dnl)

    return Linearity(dnl=dnl, inl=inl, transitions=real)


def expected_counts(thresholds, *, centre, amplitude, samples):
    """Histogram that a sine of this centre and amplitude gives on these thresholds.

    Each code gets samples times the arcsine probability between its edges, rounded by largest
    remainder so that the counts add up to samples exactly.
    """
    try:
        levels = np.sort(np.asarray(thresholds, dtype=float))
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"thresholds are not numbers: {error}") from None
    if levels.ndim != 1 or levels.size < 1 or not np.all(np.isfinite(levels)):
        raise MeasurementError("thresholds must be one row of finite values")
    if not (np.isfinite(centre) and np.isfinite(amplitude) and amplitude > 0):
        raise MeasurementError("sine centre and amplitude must be finite, amplitude positive")
    if isinstance(samples, bool) or not isinstance(samples, (int, np.integer)) or samples < 1:
        raise MeasurementError(f"samples must be a positive integer, got {samples!r}")

    phase = np.clip((levels - centre) / amplitude, -1.0, 1.0)
    below = 0.5 + np.arcsin(phase) / np.pi
    share = np.diff(np.concatenate(([0.0], below, [1.0]))) * samples

    counts = np.floor(share).astype(np.int64)
    missing = int(samples - counts.sum())
    counts[np.argsort(counts - share, kind="stable")[:missing]] += 1
    return counts


def worst(values):
    """Index and magnitude of the largest |value|; the lowest index wins a tie."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError("worst of an empty or multi-dimensional set")
    index = int(np.argmax(np.abs(array)))
    return index, float(abs(array[index]))


# ------------------------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------------------------

def _checked_bits(bits):
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)):
        raise MeasurementError(f"bits must be an integer, got {bits!r}")
    if not MIN_BITS <= bits <= MAX_BITS:
        raise MeasurementError(f"bits must lie in {MIN_BITS} .. {MAX_BITS}, got {bits}")
    return int(bits)


def _checked_counts(counts, bits, samples, min_end_count):
    codes = 1 << _checked_bits(bits)

    values = numeric_row(counts, "histogram")
    if values.size < codes:
        raise MeasurementError(f"histogram truncated: {values.size} bins where {codes} are expected")
    if values.size > codes:
        raise MeasurementError(f"histogram has {values.size} bins where {codes} are expected")

    if values.dtype.kind == "f":
        if not np.all(np.isfinite(values)):
            raise MeasurementError("histogram holds a count that is not finite")
        if np.any(values != np.round(values)):
            raise MeasurementError("histogram holds a count that is not an integer")
    if np.any(values < 0):
        raise MeasurementError("histogram holds a negative count")
    h = values.astype(np.int64)

    if isinstance(samples, bool) or not isinstance(samples, (int, np.integer)) or samples < 1:
        raise MeasurementError(f"samples must be a positive integer, got {samples!r}")
    if int(h.sum()) != samples:
        raise MeasurementError(f"counts add up to {int(h.sum())}, not to {samples} samples")

    if isinstance(min_end_count, bool) or not isinstance(min_end_count, (int, np.integer)) \
            or min_end_count < 1:
        raise MeasurementError(f"min_end_count must be a positive integer, got {min_end_count!r}")
    for code in (0, codes - 1):
        if h[code] < min_end_count:
            raise MeasurementError(
                f"end code {code} holds {h[code]} samples, fewer than {min_end_count}: "
                "the sine did not reach both ends of the converter"
            )

    return h
