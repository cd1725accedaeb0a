#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# centre_codes.py              wrong codes at the code centres
# ------------------------------------------------------------------------------------------------
"""Reads centres_waves.txt that benches/centres.sp wrote and prints the number of code centres
whose code is not that code.

The levels are the centres of the sixteen codes of the ideal mid-tread transfer function, and
each is judged at the last sampling edge it was held for, so the samples taken while the logic
leaves reset are not counted.
"""

import os
import sys

from ramp_codes import RampError, load_waves, samples

CODES     = 16
VREFB     = 0.700
LSB       = 0.025
TOLERANCE = 0.2e-3
# codes 0 and 15 end at the window's edges, half an LSB and one and a half LSB wide inside it
CENTRES   = [VREFB + 0.25 * LSB] + [VREFB + k * LSB for k in range(1, CODES - 1)] \
            + [VREFB + 15.25 * LSB]


def ideal_code(level):
    """Number of ideal thresholds VREFB + (k - 0.5) LSB at or below the level."""
    return sum(1 for k in range(1, CODES) if level >= VREFB + (k - 0.5) * LSB)


def centre_codes(rows):
    """Code read at the last sample of each centre, in code order."""
    found = []
    for centre in CENTRES:
        held = [code for test, level, code in rows if not test and abs(level - centre) < TOLERANCE]
        if not held:
            raise RampError(f"no sample at the centre {centre:.5f} V")
        found.append(held[-1])
    return found


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        codes = centre_codes(samples(*load_waves(os.path.join(folder, "centres_waves.txt"))))
    except RampError as error:
        print(f"centre_codes: {error}", file=sys.stderr)
        return 1
    wrong = [(centre, code) for centre, code in zip(CENTRES, codes) if code != ideal_code(centre)]
    for centre, code in wrong:
        print(f"centre_codes: {centre:.5f} V gave code {code}, not {ideal_code(centre)}",
              file=sys.stderr)
    print(f"centre_codes: codes {' '.join(str(code) for code in codes)}", file=sys.stderr)
    print(f"code_errors = {len(wrong)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
