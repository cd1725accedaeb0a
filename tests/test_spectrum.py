# ------------------------------------------------------------------------------------------------
# test_spectrum.py             coherent SNDR and ENOB tests
# ------------------------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from unawin import MeasurementError, coherent_cycles, enob, sndr
from unawin.spectrum import signal_bin

RECORD    = 4096
FS        = 100e6
LSB       = 0.025
THRESHOLD = 0.7125 + LSB * np.arange(15)
MINUS_HALF_DBFS = 10 ** (-0.5 / 20)


def is_prime(value):
    return value > 1 and all(value % p for p in range(2, math.isqrt(value) + 1))


def tones(*pairs, size=RECORD, dc=7.0):
    n = np.arange(size)
    return dc + sum(a * np.sin(2 * np.pi * k * n / size + 0.3 * k) for k, a in pairs)


def quantized_sine(thresholds, centre, amplitude, cycles, size=RECORD):
    x = centre + amplitude * np.sin(2 * np.pi * cycles * np.arange(size) / size)
    return np.searchsorted(thresholds, x, side="right")


def fitted_sndr(codes, cycles):
    n = np.arange(codes.size)
    basis = np.column_stack([
        np.sin(2 * np.pi * cycles * n / codes.size),
        np.cos(2 * np.pi * cycles * n / codes.size),
        np.ones(codes.size),
    ])
    weights, *_ = np.linalg.lstsq(basis, codes.astype(float), rcond=None)
    residual = codes - basis @ weights
    return 10 * np.log10((weights[0] ** 2 + weights[1] ** 2) / 2 / np.mean(residual ** 2))


# ------------------------------------------------------------------------------------------------
# Cycle count
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize(
    "samples, fin, expected",
    [
        (4096, 10e6, 409),
        (1 << 17, 10e6, 13109),
        (4096, 50e6, 2039),
        (1000, 10e6, 101),
        (1010, 10e6, 103),
        (1000, 9.9e6, 97),
    ],
    ids=["fs10", "histogram_record", "nyquist", "decimal", "divides_record", "tie_goes_low"],
)
def test_coherent_cycles(samples, fin, expected):
    cycles = coherent_cycles(samples, fin, FS)

    assert cycles == expected
    assert is_prime(cycles) and samples % cycles and cycles < samples / 2


@pytest.mark.parametrize(
    "samples, fin", [(4096, 0.0), (4096, -1e6), (4096, 60e6), (4, 1e6), (4096.0, 10e6)]
)
def test_coherent_cycles_bad_input(samples, fin):
    with pytest.raises(MeasurementError):
        coherent_cycles(samples, fin, FS)


# ------------------------------------------------------------------------------------------------
# SNDR known answers
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize(
    "pairs, cycles, expected",
    [
        (((409, 1.0), (1021, 0.01)), None, 40.0),
        (((409, 0.01), (1021, 1.0)), None, 40.0),
        (((409, 0.01), (1021, 1.0)), 409, -40.0),
        (((409, 1.0), (1021, 0.1), (2039, 0.1)), 409, 10 * np.log10(50.0)),
    ],
    ids=["low_tone_larger", "high_tone_larger", "named_small_tone", "two_spurs"],
)
def test_sndr_of_tones(pairs, cycles, expected):
    assert sndr(tones(*pairs), cycles) == pytest.approx(expected, abs=1e-6)


def test_signal_bin_in_both_orders():
    assert signal_bin(tones((409, 1.0), (1021, 0.5))) == 409
    assert signal_bin(tones((409, 0.5), (1021, 1.0))) == 1021


def test_sndr_same_in_codes_and_levels():
    codes = quantized_sine(THRESHOLD, 0.9, 0.2 * MINUS_HALF_DBFS, 409)

    assert sndr(codes, 409) == pytest.approx(sndr(0.7 + LSB * codes, 409), abs=1e-9)


def test_sndr_matches_time_domain_fit():
    codes = quantized_sine(THRESHOLD, 0.9, 0.2 * MINUS_HALF_DBFS, 409)

    assert sndr(codes, 409) == pytest.approx(fitted_sndr(codes, 409), abs=0.01)


def test_ten_bit_quantizer_meets_theory():
    size = 1 << 14
    cycles = coherent_cycles(size, 10e6, FS)
    thresholds = np.arange(1, 1024) - 511.5
    codes = quantized_sine(thresholds, 0.0, 512 * MINUS_HALF_DBFS, cycles, size=size)

    assert sndr(codes, cycles) == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.2)


@pytest.mark.xfail(
    strict=True,
    reason="at 4 bits the quantization error of a sine is not the uniform noise that "
    "6.02 N + 1.76 assumes: the -0.5 dBFS sine centred on 0.900 V also overloads code 15 by "
    "0.05 LSB and gives 24.70 dB, 0.64 dB under the formula",
)
def test_ideal_product_quantizer_meets_theory():
    cycles = coherent_cycles(RECORD, 10e6, FS)
    codes = quantized_sine(THRESHOLD, 0.9, 0.2 * MINUS_HALF_DBFS, cycles)

    assert sndr(codes, cycles) == pytest.approx(6.02 * 4 + 1.76 - 0.5, abs=0.2)


def continuous_sndr(thresholds, centre, amplitude, points=1 << 20):
    # Codes over a uniform grid of sine phase: the record that coherent sampling tends to.
    phase = 2 * np.pi * (np.arange(points) + 0.5) / points
    codes = np.searchsorted(thresholds, centre + amplitude * np.sin(phase), side="right")
    fundamental = 2 * (np.mean(codes * np.sin(phase)) ** 2 + np.mean(codes * np.cos(phase)) ** 2)
    return 10 * np.log10(fundamental / (np.var(codes) - fundamental))


@pytest.mark.parametrize("centre", [0.9, 0.8875])
def test_ideal_product_quantizer_meets_phase_integral(centre):
    cycles = coherent_cycles(RECORD, 10e6, FS)
    codes = quantized_sine(THRESHOLD, centre, 0.2 * MINUS_HALF_DBFS, cycles)
    expected = continuous_sndr(THRESHOLD, centre, 0.2 * MINUS_HALF_DBFS)

    assert sndr(codes, cycles) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("fin", [10e6, 50e6])
def test_ideal_product_quantizer(fin):
    cycles = coherent_cycles(RECORD, fin, FS)
    codes = quantized_sine(THRESHOLD, 0.9, 0.2 * MINUS_HALF_DBFS, cycles)

    assert codes.min() == 0 and codes.max() == 15
    assert sndr(codes, cycles) == pytest.approx(24.70, abs=0.05)


def test_enob():
    assert enob(1.76) == pytest.approx(0.0)
    assert enob(6.02 * 4 + 1.76) == pytest.approx(4.0)
    assert enob(24.70) == pytest.approx(3.811, abs=0.001)


# ------------------------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize(
    "codes",
    [
        ["a"] * 64,
        [1.0] * 10 + [float("nan")] + [1.0] * 53,
        [1, 2, 3],
        np.ones((8, 8)),
        [None] * 64,
    ],
    ids=["text", "nan", "short", "two_dimensional", "none"],
)
def test_bad_record_fails(codes):
    with pytest.raises(MeasurementError):
        sndr(codes)


def test_record_without_signal_fails():
    with pytest.raises(MeasurementError, match="no signal"):
        sndr(np.full(RECORD, 8), 409)


@pytest.mark.parametrize("cycles", [0, RECORD // 2, RECORD, -3, 409.0])
def test_bad_cycle_count_fails(cycles):
    with pytest.raises(MeasurementError):
        sndr(tones((409, 1.0)), cycles)
