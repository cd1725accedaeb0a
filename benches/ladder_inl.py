#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# ladder_inl.py                ladder INL and tap errors from tap voltages
# ------------------------------------------------------------------------------------------------
"""Reads ladder_taps.txt written by benches/ladder.sp and prints the ladder's linearity.

The ideal taps are mid-tread between the ladder's own reference pins, so the bench's source
resistance does not count against the ladder:

    ideal(k) = V(VREFB) + (k - 0.5) (V(VREFT) - V(VREFB)) / 16,   k = 1 .. 15

INL is taken against the end-point line through T1 and T15, in LSB of the measured LSB:

    lsb    = (T15 - T1) / 14
    INL(k) = (T(k) - T1 - (k - 1) lsb) / lsb
"""

import math
import os
import sys

TAPS = 15
CODES = 16
MIDDLE_TAP = 8
COLUMNS = ["v(vrefb)"] + [f"v(t{k})" for k in range(1, TAPS + 1)] + ["v(vreft)"]


class LadderError(Exception):
    pass


def load_taps(path):
    """Returns (vrefb, [T1..T15], vreft) from a wrdata file with vector names."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise LadderError(f"cannot read {path}: {error}") from error
    if len(lines) != 2:
        raise LadderError(f"{path}: expected a name line and one value line, got {len(lines)} lines")
    names, values = lines
    if len(names) != len(values):
        raise LadderError(f"{path}: {len(names)} names against {len(values)} values")
    try:
        table = {name.lower(): float(value) for name, value in zip(names, values)}
    except ValueError as error:
        raise LadderError(f"{path}: {error}") from error
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise LadderError(f"{path}: no column {', '.join(missing)}")
    voltages = [table[name] for name in COLUMNS]
    if not all(math.isfinite(volts) for volts in voltages):
        raise LadderError(f"{path}: a voltage is not a number")
    return voltages[0], voltages[1:-1], voltages[-1]


def linearity(vrefb, taps, vreft):
    """INL of every tap in LSB, the end-point LSB in volts, and the tap errors in volts."""
    if len(taps) != TAPS:
        raise LadderError(f"expected {TAPS} taps, got {len(taps)}")
    lsb = (taps[-1] - taps[0]) / (TAPS - 1)
    if not lsb > 0:
        raise LadderError(f"T15 ({taps[-1]:.6f} V) is not above T1 ({taps[0]:.6f} V)")
    inl = [(tap - taps[0] - k * lsb) / lsb for k, tap in enumerate(taps)]
    ideal_lsb = (vreft - vrefb) / CODES
    errors = [tap - (vrefb + (k + 0.5) * ideal_lsb) for k, tap in enumerate(taps)]
    return inl, lsb, errors


def largest(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        inl, lsb, errors = linearity(*load_taps(os.path.join(folder, "ladder_taps.txt")))
    except LadderError as error:
        print(f"ladder_inl: {error}", file=sys.stderr)
        return 1
    figures = {
        "lsb_mv": (lsb * 1e3, 4),
        "inl_lsb": (abs(largest(inl)), 5),
        "inl_mid_lsb": (inl[MIDDLE_TAP - 1], 5),
        "tap_error_mv": (abs(largest(errors)) * 1e3, 4),
    }
    # Fixed decimals, so that a zero prints as 0.00000 rather than as a bare 1e-9
    for name, (value, decimals) in figures.items():
        print(f"{name} = {round(value, decimals) or 0.0:.{decimals}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
