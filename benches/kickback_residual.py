#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# kickback_residual.py         kickback left at the sampling edges
# ------------------------------------------------------------------------------------------------
"""Compares VX and the fifteen taps of the clocked run with the clock-stopped run of
benches/kickback.sp, just before each rising clock edge at which the stimulus has held still for
the two cycles before it.

    lsb       = (V(VREFT) - V(VREFB)) / 16, from the stopped run
    residual  = max over kept edges and nodes of |V_clocked - V_stopped| / lsb
"""

import os
import sys
from pathlib import Path

import numpy as np

NODES = ["xadc.vx"] + [f"xadc.t{k}" for k in range(1, 16)]
STIMULI = ["vin_src", "vtest_src", "test_src"]
CODES = 16
LEAD = 0.05e-9         # sample this long before the clock source crosses 10 %
SETTLE = 20e-9         # two cycles after a change of level are skipped
STILL = 1e-4           # V, a stimulus that moves more than this has changed
MIN_EDGES = 12


class KickError(Exception):
    pass


def read_waves(path):
    """{name: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise KickError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise KickError(f"{path} holds no waveform")
    names = [name[2:-1] if name.startswith("v(") else name for name in lines[0].split()]
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError:
        raise KickError(f"{path} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise KickError(f"{path} has rows of the wrong length")
    waves = dict(zip(names, data.T))
    missing = [name for name in ["time", "clk_src", "vreft", "vrefb"] + STIMULI + NODES
               if name not in waves]
    if missing:
        raise KickError(f"{path} has no {', '.join(missing)}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(waves["time"]) <= 0):
        raise KickError(f"{path} has a time or value that is not a number in order")
    return waves


def rising_edges(time, clock):
    """Times where the clock crosses 10 % of its swing upward."""
    low, high = clock.min(), clock.max()
    if high - low < 0.5:
        raise KickError("the clocked run's clock does not switch")
    level = low + 0.1 * (high - low)
    above = clock >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def held(waves, start, stop):
    """True where every stimulus stays within STILL between start and stop."""
    time = waves["time"]
    window = (time >= start) & (time <= stop)
    for name in STIMULI:
        values = np.concatenate([waves[name][window],
                                 np.interp([start, stop], time, waves[name])])
        if values.max() - values.min() > STILL:
            return False
    return True


def residual(clocked, stopped):
    """Worst residual in LSB, its node and time, and the number of edges compared."""
    edges = rising_edges(clocked["time"], clocked["clk_src"])
    if stopped["clk_src"].max() - stopped["clk_src"].min() > 0.1:
        raise KickError("the stopped run's clock switches")
    lsb = np.mean(stopped["vreft"] - stopped["vrefb"]) / CODES
    if not lsb > 0:
        raise KickError("VREFT is not above VREFB")

    worst = (0.0, None, None)
    kept = 0
    for edge in edges:
        sample = edge - LEAD
        if sample - SETTLE < 0 or sample > stopped["time"][-1]:
            continue
        if not (held(clocked, sample - SETTLE, sample) and held(stopped, sample - SETTLE, sample)):
            continue
        kept += 1
        for node in NODES:
            difference = (np.interp(sample, clocked["time"], clocked[node])
                          - np.interp(sample, stopped["time"], stopped[node]))
            if abs(difference) / lsb > worst[0]:
                worst = (abs(difference) / lsb, node, sample)
    if kept < MIN_EDGES:
        raise KickError(f"only {kept} edges with the inputs held, {MIN_EDGES} needed")
    return worst[0], worst[1], worst[2], kept


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        clocked = read_waves(folder / "kick_clocked.txt")
        stopped = read_waves(folder / "kick_stopped.txt")
        value, node, time, kept = residual(clocked, stopped)
    except KickError as problem:
        print(f"kickback_residual: {problem}", file=sys.stderr)
        return 1
    print(f"kick_residual_lsb = {value:.5f}")
    print(f"kick_residual_node = {NODES.index(node) if node else 0}")
    print(f"kick_residual_ns = {time * 1e9 if time else 0:.2f}")
    print(f"kick_edges = {kept}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
