#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# ramp_codes.py                missing codes and reversals of a ramp run
# ------------------------------------------------------------------------------------------------
"""Reads ramp_waves.txt written by benches/ramp.sp and prints code_errors.

The code of the sample taken at rising edge n is registered at edge n+2, so it is read 2 ns after
edge n+2. A ramp is a run of samples in one mode (TEST low or high) over which the selected
input rises. Each ramp adds the codes of 0 to 15 it never shows and its steps against the ramp.
"""

import os
import sys

import numpy as np

LATENCY_EDGES = 2
READ_DELAY = 2e-9
SHORTEST_RAMP = 16
CODES = 16


class RampError(Exception):
    pass


def load_waves(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RampError(f"cannot read {path}: {error}") from error
    if table.shape[0] < 10 or table.shape[1] != 10:
        raise RampError(f"{path}: expected 10 columns of time and value, got {table.shape}")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise RampError(f"{path}: time does not increase")
    names = ("clk", "code", "test", "vin", "vtest")
    return time, {name: table[:, 2 * k + 1] for k, name in enumerate(names)}


def rising_edges(time, clock):
    threshold = 0.5 * (clock.min() + clock.max())
    above = clock > threshold
    crossings = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for k in crossings:
        fraction = (threshold - clock[k]) / (clock[k + 1] - clock[k])
        edges.append(time[k] + fraction * (time[k + 1] - time[k]))
    return np.array(edges)


def samples(time, waves):
    """Per sample: mode, selected input at the sampling edge, code read after the latency."""
    edges = rising_edges(time, waves["clk"])
    if len(edges) < LATENCY_EDGES + 2:
        raise RampError("too few clock edges")
    threshold = 0.5 * (waves["clk"].min() + waves["clk"].max())
    rows = []
    for n in range(len(edges) - LATENCY_EDGES - 1):
        read_time = edges[n + LATENCY_EDGES] + READ_DELAY
        if read_time >= edges[n + LATENCY_EDGES + 1]:
            raise RampError("clock period shorter than the read delay")
        code_level = np.interp(read_time, time, waves["code"])
        code = int(round(code_level))
        if abs(code_level - code) > 0.1 or not 0 <= code < CODES:
            raise RampError(f"unreadable code {code_level:.3f} at {read_time:.4g} s")
        test = np.interp(edges[n], time, waves["test"]) > threshold
        source = waves["vtest"] if test else waves["vin"]
        rows.append((test, float(np.interp(edges[n], time, source)), code))
    return rows


def ramps(rows):
    """Runs of samples in one mode whose selected input rises from sample to sample."""
    runs = []
    current = []
    for previous, row in zip([None] + rows[:-1], rows):
        rising = previous is not None and previous[0] == row[0] and row[1] > previous[1] + 1e-6
        if rising:
            if not current:
                current = [previous]
            current.append(row)
        else:
            if len(current) >= SHORTEST_RAMP:
                runs.append(current)
            current = []
    if len(current) >= SHORTEST_RAMP:
        runs.append(current)
    return runs


def errors(codes):
    missing = CODES - len(set(codes))
    reversals = sum(1 for before, after in zip(codes, codes[1:]) if after < before)
    return missing, reversals


def ramp_codes(time, waves):
    """Codes of the VIN ramp and of the VTEST ramp, in sample order."""
    found = {}
    for run in ramps(samples(time, waves)):
        mode = "vtest" if run[0][0] else "vin"
        if mode in found:
            raise RampError(f"more than one {mode} ramp")
        found[mode] = [code for _, _, code in run]
    for mode in ("vin", "vtest"):
        if mode not in found:
            raise RampError(f"no {mode} ramp found")
    return found


def main(argv):
    listing = "--list" in argv[1:]
    folders = [word for word in argv[1:] if word != "--list"]
    folder = folders[0] if folders else os.environ.get("SIGNOFF_DIR", ".")
    try:
        found = ramp_codes(*load_waves(os.path.join(folder, "ramp_waves.txt")))
    except RampError as error:
        print(f"ramp_codes: {error}", file=sys.stderr)
        return 1
    if listing:
        for mode, codes in found.items():
            print(f"{mode} ramp codes: {' '.join(str(code) for code in codes)}")
    total = 0
    for mode, codes in found.items():
        missing, reversals = errors(codes)
        print(f"{mode}_missing = {missing}")
        print(f"{mode}_reversals = {reversals}")
        total += missing + reversals
    print(f"code_errors = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
