#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# decode_frames.py             shift-out frames decoded by the package
# ------------------------------------------------------------------------------------------------
"""Decodes every frame that tb_unawin_digital.sv took from SDO and compares it with the counts the
testbench kept itself. Each frame line holds the 288 sampled bits, then the 16 counts. The last
line gives the number of frames, so a truncated file fails.
"""

import sys

from unawin import MeasurementError, decode_stream

BINS = 16


def compare(path):
    """Number of failed frames, or an exception when the file cannot be read."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or len(lines[-1]) != 2 or lines[-1][0] != "frames":
        raise MeasurementError(f"{path}: no closing frame count")
    frames = lines[:-1]
    if int(lines[-1][1]) != len(frames):
        raise MeasurementError(f"{path}: {len(frames)} frames, the testbench wrote {lines[-1][1]}")
    if not frames:
        print("FAIL no complete frame to decode")
        return 1

    failures = 0
    for number, fields in enumerate(frames):
        if len(fields) != 1 + BINS:
            raise MeasurementError(f"{path}: frame {number} has {len(fields)} fields")
        counts = [int(field) for field in fields[1:]]
        decoded = [int(value) for value in decode_stream(fields[0])]
        if decoded != counts:
            failures += 1
            print(f"FAIL frame {number}: decoded {decoded}, counted {counts}")
    return failures


def main(argv):
    if len(argv) != 2:
        print("usage: decode_frames.py FRAMES", file=sys.stderr)
        return 2
    try:
        failures = compare(argv[1])
    except (OSError, ValueError) as error:
        print(f"decode_frames: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
