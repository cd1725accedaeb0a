# ------------------------------------------------------------------------------------------------
# cli.py                       command line for DNL, INL and SNDR
# ------------------------------------------------------------------------------------------------

import argparse
import re
import sys

import numpy as np

from unawin.errors import MeasurementError
from unawin.histogram import MIN_END_COUNT, sine_histogram, worst
from unawin.spectrum import enob, signal_bin, sndr
from unawin.stream import decode_stream

DEFAULT_BITS    = 4
DEFAULT_SAMPLES = 1 << 17
INTEGER         = re.compile(r"[+-]?[0-9]+")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="unawin", description="UNAWIN converter measurements")
    commands = parser.add_subparsers(dest="command", required=True)

    linearity = commands.add_parser(
        "dnl",
        help="DNL and INL from a sine histogram",
        description="FILE holds one count a code, or the engine's serial stream of 0 and 1.",
    )
    linearity.add_argument("--bits", type=int, default=DEFAULT_BITS)
    linearity.add_argument("--samples", type=int, default=DEFAULT_SAMPLES)
    linearity.add_argument("--min-end-count", type=int, default=MIN_END_COUNT)
    linearity.add_argument("file")
    linearity.set_defaults(run=_run_dnl)

    spectrum = commands.add_parser(
        "sndr",
        help="SNDR and ENOB of a coherent code record",
        description="FILE holds one code a sample.",
    )
    spectrum.add_argument("--bits", type=int, default=DEFAULT_BITS)
    spectrum.add_argument("--cycles", type=int, help="signal bin (default: largest tone)")
    spectrum.add_argument("file")
    spectrum.set_defaults(run=_run_sndr)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (MeasurementError, OSError) as error:
        print(f"unawin: {error}", file=sys.stderr)
        return 1


# ------------------------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------------------------

def _run_dnl(args):
    if not 2 <= args.bits <= 24:
        raise MeasurementError(f"bits must lie in 2 .. 24, got {args.bits}")
    counts = _read_histogram(args.file, 1 << args.bits)
    result = sine_histogram(
        counts, bits=args.bits, samples=args.samples, min_end_count=args.min_end_count
    )

    print(f"{'code':>4}  {'dnl':>8}  {'inl':>8}")
    for code, (dnl, inl) in enumerate(zip(result.dnl, result.inl)):
        print(f"{code:4d}  {_rounded(dnl):8.4f}  {_rounded(inl):8.4f}")

    dnl_code, dnl_max = worst(result.dnl)
    inl_code, inl_max = worst(result.inl)
    print(f"offset_lsb = {_rounded(result.offset_lsb):.4f}")
    print(f"amplitude_lsb = {result.amplitude_lsb:.4f}")
    print(f"dnl_max_lsb = {dnl_max:.4f}")
    print(f"dnl_max_code = {dnl_code}")
    print(f"inl_max_lsb = {inl_max:.4f}")
    print(f"inl_max_code = {inl_code}")
    return 0


def _run_sndr(args):
    codes = np.array(_read_integers(args.file), dtype=np.int64)
    top = (1 << args.bits) - 1
    outside = codes[(codes < 0) | (codes > top)]
    if outside.size:
        raise MeasurementError(f"{args.file}: code {outside[0]} lies outside 0 .. {top}")

    cycles = signal_bin(codes) if args.cycles is None else args.cycles
    ratio = sndr(codes, cycles)
    print(f"samples = {codes.size}")
    print(f"cycles = {cycles}")
    print(f"sndr_db = {ratio:.3f}")
    print(f"enob_bits = {enob(ratio):.3f}")
    return 0


def _rounded(value):
    return round(float(value), 4) + 0.0


# ------------------------------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------------------------------

def _text(path):
    with open(path, encoding="ascii", errors="replace") as handle:
        return "\n".join(line.split("#", 1)[0] for line in handle)


def _read_histogram(path, codes):
    text = _text(path)

    # A file of only 0 and 1 with more digits than there are codes is the serial stream, so a
    # short or long stream fails on its length rather than being read as counts.
    digits = "".join(text.split())
    if digits and set(digits) <= {"0", "1"} and len(digits) > codes:
        return decode_stream(digits, bins=codes)

    return _integers(text, path)


def _read_integers(path):
    return _integers(_text(path), path)


def _integers(text, path):
    tokens = [token for token in re.split(r"[\s,]+", text) if token]
    if not tokens:
        raise MeasurementError(f"{path}: holds no values")
    values = []
    for token in tokens:
        if not INTEGER.fullmatch(token):
            raise MeasurementError(f"{path}: {token!r} is not an integer")
        values.append(int(token))
    if any(abs(value) >= 1 << 62 for value in values):
        raise MeasurementError(f"{path}: a value is too large")
    return values
