# ------------------------------------------------------------------------------------------------
# test_histogram.py            sine-histogram and threshold linearity tests
# ------------------------------------------------------------------------------------------------

import numpy as np
import pytest

from unawin import (
    MeasurementError,
    coherent_cycles,
    expected_counts,
    sine_histogram,
    threshold_linearity,
    worst,
)

# ------------------------------------------------------------------------------------------------
# Product geometry
# ------------------------------------------------------------------------------------------------

BITS        = 4
SAMPLES     = 1 << 17
LSB         = 0.025
FIRST       = 0.7125
CENTRE      = 0.8875
AMPLITUDE   = 0.2
IDEAL       = FIRST + LSB * np.arange(15)

# ADC Measurement, Verification of MATLAB Code for Static Testing
TEN_BIT_DNL = {500: 0.8, 501: -0.8, 230: 0.4, 231: -0.4}


def thresholds_from_dnl(bits, dnl, first=0.0, lsb=1.0):
    widths = np.ones((1 << bits) - 2)
    for code, value in dnl.items():
        widths[code - 1] += value
    return first + lsb * np.concatenate(([0.0], np.cumsum(widths)))


def coherent_record_counts(thresholds, centre, amplitude, samples, cycles):
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    codes = np.searchsorted(np.sort(thresholds), centre + amplitude * np.sin(phase), side="right")
    return np.bincount(codes, minlength=len(thresholds) + 1)


def given_dnl(bits, dnl):
    expected = np.zeros(1 << bits)
    for code, value in dnl.items():
        expected[code] = value
    return expected


# ------------------------------------------------------------------------------------------------
# Ten-bit case of ADC Measurement
# ------------------------------------------------------------------------------------------------

def test_ten_bit_case_from_exact_counts():
    # Arcsine counts of 2^32 samples leave only rounding, so the recovery is held far tighter
    # than the 0.15 LSB of the method's own verification.
    thresholds = thresholds_from_dnl(10, TEN_BIT_DNL, first=-511.0)
    samples = 1 << 32
    counts = expected_counts(thresholds, centre=0.3, amplitude=1.01 * 512, samples=samples)

    result = sine_histogram(counts, bits=10, samples=samples)

    expected = given_dnl(10, TEN_BIT_DNL)
    assert np.abs(result.dnl - expected).max() < 1e-3
    for code, value in TEN_BIT_DNL.items():
        assert result.dnl[code] == pytest.approx(value, abs=0.15)


def test_ten_bit_case_from_coherent_record():
    # 2^20 samples of the method's 9.82 MHz sine at 80 MHz, quantized sample by sample.
    thresholds = thresholds_from_dnl(10, TEN_BIT_DNL, first=-511.0)
    samples = 1 << 20
    cycles = coherent_cycles(samples, 9.82e6, 80e6)
    counts = coherent_record_counts(thresholds, 0.3, 1.01 * 512, samples, cycles)

    result = sine_histogram(counts, bits=10, samples=samples)

    for code, value in TEN_BIT_DNL.items():
        assert result.dnl[code] == pytest.approx(value, abs=0.15)
    assert np.abs(result.dnl - given_dnl(10, TEN_BIT_DNL)).max() < 0.15


@pytest.mark.parametrize(
    "bits, thresholds, centre, amplitude, samples",
    [
        (10, thresholds_from_dnl(10, TEN_BIT_DNL, first=-511.0), 0.3, 1.01 * 512, 1 << 20),
        (BITS, IDEAL + LSB * np.array([0, 0, 0, .3, .3, .3, .3, .3, .3, .3, .3, 0, 0, 0, 0]),
         CENTRE, AMPLITUDE, SAMPLES),
    ],
    ids=["ten_bit", "product"],
)
def test_inl_ignores_amplitude_drift(bits, thresholds, centre, amplitude, samples):
    cycles = coherent_cycles(samples, 9.82e6, 80e6)
    inl = []
    for drift in (1.0, 1.007):
        counts = coherent_record_counts(thresholds, centre, drift * amplitude, samples, cycles)
        inl.append(sine_histogram(counts, bits=bits, samples=samples).inl)

    assert np.abs(inl[1] - inl[0]).max() < 0.01


# ------------------------------------------------------------------------------------------------
# Four-bit known answers
# ------------------------------------------------------------------------------------------------

def test_ideal_product_reads_zero():
    # The slides' span of LVLp - LVLn - 2 would read every DNL here as -0.071 LSB.
    counts = expected_counts(IDEAL, centre=CENTRE, amplitude=AMPLITUDE, samples=SAMPLES)

    result = sine_histogram(counts, bits=BITS, samples=SAMPLES)

    assert np.abs(result.dnl).max() < 0.01
    assert np.abs(result.inl).max() < 0.01
    assert result.amplitude_lsb == pytest.approx(AMPLITUDE / LSB, abs=0.01)
    assert result.offset_lsb == pytest.approx(0.0, abs=0.01)
    assert result.transitions == pytest.approx(np.arange(15) - 7.0, abs=0.01)


def test_product_steps_recovered():
    step = {3: 0.3, 11: -0.3}
    thresholds = thresholds_from_dnl(BITS, step, first=FIRST, lsb=LSB)
    counts = expected_counts(thresholds, centre=CENTRE, amplitude=AMPLITUDE, samples=SAMPLES)

    result = sine_histogram(counts, bits=BITS, samples=SAMPLES)

    expected_inl = np.zeros(16)
    expected_inl[3:11] = 0.3
    assert np.abs(result.dnl - given_dnl(BITS, step)).max() < 0.01
    assert np.abs(result.inl - expected_inl).max() < 0.01


@pytest.mark.parametrize("shift_lsb", [0.3, -0.3])
def test_offset_sign_and_amplitude(shift_lsb):
    counts = expected_counts(
        IDEAL, centre=CENTRE + shift_lsb * LSB, amplitude=AMPLITUDE, samples=SAMPLES
    )

    result = sine_histogram(counts, bits=BITS, samples=SAMPLES)

    assert result.offset_lsb == pytest.approx(shift_lsb, abs=0.01)
    assert result.amplitude_lsb == pytest.approx(8.0, abs=0.01)
    assert np.abs(result.dnl).max() < 0.01
    assert result.transitions == pytest.approx(np.arange(15) - 7.0, abs=0.01)


def test_expected_counts_known_answer():
    counts = expected_counts(IDEAL, centre=CENTRE, amplitude=AMPLITUDE, samples=SAMPLES)

    # code 0 spans the sine's bottom 25 mV: arccos(0.875) / pi of the samples
    assert counts.sum() == SAMPLES
    assert counts[0] == pytest.approx(np.arccos(0.875) / np.pi * SAMPLES, abs=1)
    assert counts[0] > counts[1] > counts[7]
    assert np.array_equal(counts, counts[::-1])


# ------------------------------------------------------------------------------------------------
# Thresholds against the histogram
# ------------------------------------------------------------------------------------------------

def test_thresholds_known_answer():
    step = {3: 0.3, 11: -0.3}
    result = threshold_linearity(thresholds_from_dnl(BITS, step, first=FIRST, lsb=LSB), bits=BITS)

    assert result.dnl == pytest.approx(given_dnl(BITS, step), abs=1e-12)
    assert result.inl[3:11] == pytest.approx(np.full(8, 0.3), abs=1e-12)
    assert threshold_linearity(IDEAL, bits=BITS).dnl == pytest.approx(np.zeros(16), abs=1e-12)


def test_thresholds_in_comparator_order():
    swapped = IDEAL.copy()
    swapped[[4, 5]] = swapped[[5, 4]]

    assert threshold_linearity(swapped, bits=BITS).dnl == pytest.approx(
        threshold_linearity(IDEAL, bits=BITS).dnl
    )


def test_thresholds_match_histogram_on_mismatched_converter():
    rng = np.random.default_rng(20260117)
    thresholds = IDEAL + rng.normal(0.0, 0.004, IDEAL.size)
    cycles = coherent_cycles(SAMPLES, 10e6, 100e6)
    counts = coherent_record_counts(thresholds, CENTRE, AMPLITUDE, SAMPLES, cycles)

    from_histogram = sine_histogram(counts, bits=BITS, samples=SAMPLES)
    from_thresholds = threshold_linearity(thresholds, bits=BITS)

    assert worst(from_thresholds.dnl)[1] > 0.1
    assert np.abs(from_histogram.dnl - from_thresholds.dnl).max() < 0.01
    assert np.abs(from_histogram.inl - from_thresholds.inl).max() < 0.01


@pytest.mark.parametrize(
    "thresholds",
    [IDEAL[:-1], np.append(IDEAL, 1.1), np.full(15, 0.9), np.where(np.arange(15) == 3, np.nan, IDEAL),
     ["a"] * 15],
    ids=["short", "long", "flat", "nan", "text"],
)
def test_bad_thresholds_fail(thresholds):
    with pytest.raises(MeasurementError):
        threshold_linearity(thresholds, bits=BITS)


# ------------------------------------------------------------------------------------------------
# Worst code
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize(
    "values, expected",
    [
        ([0.1, -0.4, 0.3], (1, 0.4)),
        ([0.1, 0.3, -0.4], (2, 0.4)),
        ([0.4, -0.3], (0, 0.4)),
        ([-0.3, 0.4], (1, 0.4)),
    ],
)
def test_worst_in_both_orders(values, expected):
    code, magnitude = worst(values)
    assert code == expected[0]
    assert magnitude == pytest.approx(expected[1])


@pytest.mark.parametrize(
    "step, expected_code",
    [({3: 0.3, 11: -0.5, 12: 0.2}, 11), ({3: -0.5, 4: 0.2, 11: 0.3}, 3)],
)
def test_worst_dnl_of_histogram_in_both_orders(step, expected_code):
    thresholds = thresholds_from_dnl(BITS, step, first=FIRST, lsb=LSB)
    counts = expected_counts(thresholds, centre=CENTRE, amplitude=AMPLITUDE, samples=SAMPLES)

    code, magnitude = worst(sine_histogram(counts, bits=BITS, samples=SAMPLES).dnl)

    assert code == expected_code
    assert magnitude == pytest.approx(0.5, abs=0.01)


# ------------------------------------------------------------------------------------------------
# Bad histograms
# ------------------------------------------------------------------------------------------------

def ideal_counts():
    return expected_counts(IDEAL, centre=CENTRE, amplitude=AMPLITUDE, samples=SAMPLES)


def test_truncated_histogram_fails():
    counts = ideal_counts()[:-1]
    with pytest.raises(MeasurementError, match="truncated"):
        sine_histogram(counts, bits=BITS, samples=int(counts.sum()))


def test_histogram_with_extra_bin_fails():
    counts = np.append(ideal_counts(), 0)
    with pytest.raises(MeasurementError):
        sine_histogram(counts, bits=BITS, samples=SAMPLES)


def garbled(change):
    counts = ideal_counts().astype(object)
    change(counts)
    return list(counts)


@pytest.mark.parametrize(
    "counts",
    [
        garbled(lambda c: c.__setitem__(5, -c[5])),
        garbled(lambda c: c.__setitem__(5, c[5] + 0.5)),
        garbled(lambda c: c.__setitem__(5, float("nan"))),
        garbled(lambda c: c.__setitem__(5, "x")),
        garbled(lambda c: c.__setitem__(5, None)),
        [list(ideal_counts())],
        np.array(["5229"] * 16),
    ],
    ids=["negative", "fraction", "nan", "text", "none", "nested", "strings"],
)
def test_garbled_histogram_fails(counts):
    with pytest.raises(MeasurementError):
        sine_histogram(counts, bits=BITS, samples=SAMPLES)


@pytest.mark.parametrize("samples", [SAMPLES - 1, SAMPLES + 1, SAMPLES // 2])
def test_counts_not_adding_up_fail(samples):
    with pytest.raises(MeasurementError, match="add up"):
        sine_histogram(ideal_counts(), bits=BITS, samples=samples)


@pytest.mark.parametrize(
    "moved, centre, empty_code",
    [(0, 0.900, 0), (14, 2 * CENTRE - 0.900, 15)],
    ids=["bottom", "top"],
)
def test_sine_missing_an_end_code_fails(moved, centre, empty_code):
    # The -0.5 dBFS sine centred on 0.900 V passes T1 by only 1.3 mV, so T1 moved 2 mV down
    # empties code 0. The mirrored case empties code 15.
    thresholds = IDEAL.copy()
    thresholds[moved] += -0.002 if moved == 0 else 0.002
    amplitude = AMPLITUDE * 10 ** (-0.5 / 20)
    counts = expected_counts(thresholds, centre=centre, amplitude=amplitude, samples=SAMPLES)
    assert counts[empty_code] == 0

    with pytest.raises(MeasurementError, match=f"end code {empty_code}"):
        sine_histogram(counts, bits=BITS, samples=SAMPLES)


@pytest.mark.parametrize("end", [0, 15])
def test_minimum_end_count(end):
    counts = ideal_counts()
    counts[7] += counts[end] - 50
    counts[end] = 50

    assert sine_histogram(counts, bits=BITS, samples=SAMPLES, min_end_count=50).dnl.size == 16
    with pytest.raises(MeasurementError, match=f"end code {end}"):
        sine_histogram(counts, bits=BITS, samples=SAMPLES, min_end_count=51)
    with pytest.raises(MeasurementError):
        sine_histogram(counts, bits=BITS, samples=SAMPLES)
