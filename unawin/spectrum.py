# ------------------------------------------------------------------------------------------------
# spectrum.py                  coherent-sampling SNDR and ENOB
# ------------------------------------------------------------------------------------------------

import math

import numpy as np

from unawin.errors import MeasurementError, numeric_row

MIN_RECORD = 8


# ------------------------------------------------------------------------------------------------
# Coherent sampling
# ------------------------------------------------------------------------------------------------

def coherent_cycles(samples, input_frequency, sample_frequency):
    """Prime cycle count nearest samples * fin / fs, below samples / 2 and not dividing samples.

    The input frequency that results is cycles * fs / samples. A tie goes to the lower count.
    """
    if isinstance(samples, bool) or not isinstance(samples, (int, np.integer)) \
            or samples < MIN_RECORD:
        raise MeasurementError(f"samples must be an integer of {MIN_RECORD} or more")
    if not (math.isfinite(sample_frequency) and sample_frequency > 0):
        raise MeasurementError(f"sample frequency must be positive, got {sample_frequency!r}")
    if not (math.isfinite(input_frequency) and 0 < input_frequency <= sample_frequency / 2):
        raise MeasurementError(f"input frequency must lie in (0, fs/2], got {input_frequency!r}")

    target = samples * input_frequency / sample_frequency
    candidates = [p for p in _primes_below((samples + 1) // 2) if samples % p]
    if not candidates:
        raise MeasurementError(f"no prime cycle count fits {samples} samples")
    return min(candidates, key=lambda p: (abs(p - target), p))


def _primes_below(limit):
    if limit <= 2:
        return []
    sieve = np.ones(limit, dtype=bool)
    sieve[:2] = False
    for p in range(2, math.isqrt(limit - 1) + 1):
        if sieve[p]:
            sieve[p * p::p] = False
    return [int(p) for p in np.flatnonzero(sieve)]


# ------------------------------------------------------------------------------------------------
# SNDR and ENOB
# ------------------------------------------------------------------------------------------------

def signal_bin(codes):
    """FFT bin of the largest tone, DC and the Nyquist bin excluded."""
    power = _power(_checked_record(codes))
    return 1 + int(np.argmax(power[1:(power.size + 1) // 2]))


def sndr(codes, cycles=None):
    """SNDR in dB of a coherently sampled code record, by FFT without a window.

    The signal is the bin at cycles (the largest tone when None) and its mirror. Every other bin
    but DC is noise and distortion. Codes stand for levels VREFB + code * LSB, and neither the
    scale nor the offset of that mapping changes the ratio, so the record stays in codes.
    """
    record = _checked_record(codes)
    size = record.size
    power = _power(record)

    if cycles is None:
        cycles = 1 + int(np.argmax(power[1:(size + 1) // 2]))
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) \
            or not 0 < cycles < size / 2:
        raise MeasurementError(f"cycles must be an integer in 1 .. {(size - 1) // 2}, got {cycles!r}")

    signal = power[cycles] + power[size - cycles]
    noise = power[1:].sum() - signal
    if not signal > 0:
        raise MeasurementError(f"record holds no signal at bin {cycles}")
    if not noise > 0:
        return math.inf
    return float(10.0 * np.log10(signal / noise))


def enob(sndr_db):
    """Effective number of bits of a full-scale sine, (SNDR - 1.76) / 6.02."""
    return (sndr_db - 1.76) / 6.02


def _checked_record(codes):
    record = numeric_row(codes, "code record")
    if record.size < MIN_RECORD:
        raise MeasurementError(f"code record must hold {MIN_RECORD} or more values")
    record = record.astype(float)
    if not np.all(np.isfinite(record)):
        raise MeasurementError("code record holds a value that is not finite")
    return record


def _power(record):
    return np.abs(np.fft.fft(record)) ** 2
