#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# array_linearity.py           threshold error and DNL of the array
# ------------------------------------------------------------------------------------------------
"""Reads the fifteen thresholds that benches/array.sp printed to run.log and prints the array's
static errors.

The ideal thresholds are mid-tread between the ladder's own reference pins:

    lsb       = (V(VREFT) - V(VREFB)) / 16
    ideal(k)  = V(VREFB) + (k - 0.5) lsb,   k = 1 .. 15
    error     = max |T(k) - ideal(k)| / lsb

DNL is the package's threshold_linearity, normalised to the end-point LSB of T1 to T15.
"""

import math
import os
import re
import sys
from pathlib import Path

from unawin.errors import MeasurementError
from unawin.histogram import threshold_linearity

BITS = 4
TAPS = 15
CODES = 16
LINE = re.compile(r"^\s*(threshold_(\d+)|vrefb_pin|vreft_pin|search_faults)\s*=\s*(\S+)\s*$")


class ArrayError(Exception):
    pass


def read_log(text):
    """(vrefb, [T1..T15], vreft) from the deck's log, or ArrayError."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name = match[1]
        if name in values:
            raise ArrayError(f"{name} printed twice")
        try:
            values[name] = float(match[3])
        except ValueError:
            raise ArrayError(f"{name} is not a number: {match[3]}") from None
    if values.get("search_faults", 1) != 0:
        raise ArrayError(f"the search reported {values.get('search_faults', 'no')} faults")
    names = ["vrefb_pin"] + [f"threshold_{k}" for k in range(1, TAPS + 1)] + ["vreft_pin"]
    missing = [name for name in names if name not in values]
    if missing:
        raise ArrayError(f"no {', '.join(missing)} in the log")
    levels = [values[name] for name in names]
    if not all(math.isfinite(level) for level in levels):
        raise ArrayError("a level is not a number")
    return levels[0], levels[1:-1], levels[-1]


def static_errors(vrefb, thresholds, vreft):
    """Worst threshold error and worst |DNL|, both in LSB, with the slice or code of each."""
    if len(thresholds) != TAPS:
        raise ArrayError(f"expected {TAPS} thresholds, got {len(thresholds)}")
    lsb = (vreft - vrefb) / CODES
    if not lsb > 0:
        raise ArrayError(f"VREFT ({vreft:.6f} V) is not above VREFB ({vrefb:.6f} V)")
    errors = [(level - (vrefb + (k + 0.5) * lsb)) / lsb for k, level in enumerate(thresholds)]
    slice_index = max(range(TAPS), key=lambda k: abs(errors[k]))
    try:
        dnl = threshold_linearity(thresholds, bits=BITS).dnl
    except MeasurementError as error:
        raise ArrayError(str(error)) from None
    code = max(range(CODES), key=lambda k: abs(dnl[k]))
    return abs(errors[slice_index]), slice_index + 1, abs(float(dnl[code])), code


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = (folder / "run.log").read_text()
        error, slice_number, dnl, code = static_errors(*read_log(text))
    except (ArrayError, OSError) as problem:
        print(f"array_linearity: {problem}", file=sys.stderr)
        return 1
    print(f"threshold_error_lsb = {error:.5f}")
    print(f"threshold_error_slice = {slice_number}")
    print(f"dnl_lsb = {dnl:.5f}")
    print(f"dnl_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
