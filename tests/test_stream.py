# ------------------------------------------------------------------------------------------------
# test_stream.py               histogram engine stream decoding tests
# ------------------------------------------------------------------------------------------------

import numpy as np
import pytest

from unawin import MeasurementError, decode_stream, encode_stream, expected_counts, sine_histogram

SAMPLES = 1 << 17
IDEAL   = 0.7125 + 0.025 * np.arange(15)

# bin 0 = 1, bin 1 = 2^17, bin 2 = 2^18 - 1, bin 3 = 5, bins 4 .. 15 = 0
KNOWN_STREAM = (
    "000000000000000001"
    "100000000000000000"
    "111111111111111111"
    "000000000000000101"
    + "000000000000000000" * 12
)
KNOWN_COUNTS = [1, 1 << 17, (1 << 18) - 1, 5] + [0] * 12


def test_known_stream():
    assert decode_stream(KNOWN_STREAM).tolist() == KNOWN_COUNTS
    assert encode_stream(np.array(KNOWN_COUNTS)) == KNOWN_STREAM


def test_round_trip_of_product_histogram():
    counts = expected_counts(IDEAL, centre=0.8875, amplitude=0.2, samples=SAMPLES)
    stream = encode_stream(counts)

    assert len(stream) == 288
    assert np.array_equal(decode_stream(stream), counts)
    assert np.array_equal(decode_stream([int(bit) for bit in stream]), counts)

    laid_out = "\n".join(stream[i:i + 18] for i in range(0, 288, 18)) + "\n"
    assert np.array_equal(decode_stream(laid_out), counts)
    assert np.array_equal(decode_stream(" \t".join(stream)), counts)


def test_lsb_first_stream_is_caught():
    counts = expected_counts(IDEAL, centre=0.8875, amplitude=0.2, samples=SAMPLES)
    stream = encode_stream(counts)
    reversed_bins = "".join(stream[i:i + 18][::-1] for i in range(0, 288, 18))

    decoded = decode_stream(reversed_bins)

    assert not np.array_equal(decoded, counts)
    with pytest.raises(MeasurementError, match="add up"):
        sine_histogram(decoded, bits=4, samples=SAMPLES)


def test_bins_in_reverse_order_are_caught():
    reversed_order = "".join(KNOWN_STREAM[i:i + 18] for i in range(270, -1, -18))

    assert decode_stream(reversed_order).tolist() == KNOWN_COUNTS[::-1]
    assert decode_stream(reversed_order).tolist() != KNOWN_COUNTS


@pytest.mark.parametrize("length", [0, 18, 287, 289, 306])
def test_wrong_length_fails(length):
    with pytest.raises(MeasurementError, match="bits"):
        decode_stream("0" * length)


@pytest.mark.parametrize(
    "stream",
    [
        KNOWN_STREAM[:100] + "2" + KNOWN_STREAM[101:],
        KNOWN_STREAM[:100] + "x" + KNOWN_STREAM[101:],
        KNOWN_STREAM.replace("1", "I", 1),
        [0] * 100 + [2] + [0] * 187,
        [0] * 100 + ["1"] + [0] * 187,
        [0] * 100 + [1.0] + [0] * 187,
        [0] * 100 + [None] + [0] * 187,
        None,
    ],
    ids=["digit", "letter", "look_alike", "int_two", "text_item", "float_item", "none_item",
         "none"],
)
def test_bad_bit_fails(stream):
    with pytest.raises(MeasurementError):
        decode_stream(stream)


@pytest.mark.parametrize("counts", [[1 << 18] + [0] * 15, [-1] + [0] * 15, [0.5] * 16])
def test_encode_refuses_what_does_not_fit(counts):
    with pytest.raises(MeasurementError):
        encode_stream(np.array(counts))
