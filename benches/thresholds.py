#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# thresholds.py                model against the whole converter, code transitions
# ------------------------------------------------------------------------------------------------
"""Steps the real-number model with unawin_digital and the whole transistor converter through the
same VIN levels, and prints the largest gap between their code transitions.

Each window spans +-2.5 mV around the threshold that the array deck finds for this corner and draw.
The transition into code k is counted rather than searched, so a flickering comparator still
gives one value:

    T(k)   = v_first - step / 2 + step x (samples of window k with a code below k)
    error  = max over k of |T_model(k) - T_converter(k)| / lsb
    lsb    = (V(VREFT) - V(VREFB)) / 16, from the ladder's own pins

A converter transition that is not inside its window is an error. A model transition that is not
inside its window is counted again on a full-range model sweep, so a model that is far off shows
its whole error.
"""

import sys
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import model_parameters
from ramp_codes import rising_edges

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "thresholds"

TAPS  = 15
CODES = 16

# ---- sweep -------------------------------------------------------------------------------------
# The whole converter costs about 1.6 s of CPU a clock cycle, so each window is 11 samples and one
# lead-in. Its transitions sit within 0.5 mV of the array deck's at tt_027C_1v80.
STEP        = 0.5e-3
HALF_WINDOW = 2.5e-3
LEAD        = 1
START       = 3             # extra lead-in of the first window, over the reset
FULL_RANGE  = (0.68, 1.12)

# The converter's 183 cycles are the longest single run of CI, so they run as four parts of up to
# four windows at once, each from its own reset and in its own folder.
PARTS       = 4

# the model's noise seed at the nominal draw, where signoff gives no seed
NOMINAL_SEED = 1

# ---- clock, as in the deck and the testbench ---------------------------------------------------
PERIOD          = 10e-9
FIRST_EDGE      = 2e-9
FALL_AFTER_RISE = 5e-9
LATENCY         = 2
READ_DELAY      = 2e-9
EDGE_TOLERANCE  = 0.5e-9


class ThresholdError(Exception):
    pass


# ------------------------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------------------------

def window(first, last):
    """Levels from first to last at STEP, both ends included."""
    count = int(round((last - first) / STEP)) + 1
    return [first + STEP * index for index in range(count)]


def sweep(centres):
    """Levels one a clock, and each window as (k, index of its first counted sample, levels).

    Every window opens with lead-in samples at its first level, which are not counted, while VX
    settles after the jump from the previous window. The first window also covers the reset.
    """
    if len(centres) != TAPS:
        raise ThresholdError(f"expected {TAPS} thresholds, got {len(centres)}")
    levels = []
    windows = []
    for k, centre in enumerate(centres, start=1):
        counted = window(centre - HALF_WINDOW, centre + HALF_WINDOW)
        levels += [counted[0]] * (LEAD + (START if k == 1 else 0))
        windows.append((k, len(levels), counted))
        levels += counted
    return levels, windows


def split(windows, parts=PARTS):
    """The windows as parts of whole windows, each (levels, windows) from its own reset, with
    the same lead-in ahead of its first window as the whole sweep has ahead of window 1."""
    size = -(-len(windows) // parts)
    result = []
    for group in (windows[index:index + size] for index in range(0, len(windows), size)):
        levels, placed = [], []
        for number, (k, _, counted) in enumerate(group):
            levels += [counted[0]] * (LEAD + (START if number == 0 else 0))
            placed.append((k, len(levels), counted))
            levels += counted
        result.append((levels, placed))
    return result


def transition(codes, k, first):
    """(T, inside) for code k over one window's codes, its first level at first."""
    if not codes:
        raise ThresholdError(f"no samples for code {k}")
    below = sum(1 for code in codes if code < k)
    return first - STEP / 2 + STEP * below, 0 < below < len(codes)


def pwl_source(levels):
    """The VIN source of the deck: level n from the falling edge ahead of rising edge n."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            change = FIRST_EDGE + FALL_AFTER_RISE + PERIOD * (index - 1)
            points += [(change, levels[index - 1]), (change + 0.1e-9, levels[index])]
    stop = FIRST_EDGE + PERIOD * (len(levels) - 1 + LATENCY) + READ_DELAY + 1e-9
    lines = [f".param tstop = {stop:.4e}", "Vvin vin_src 0 pwl("]
    lines += [f"+ {time:.4e} {level:.7f}" for time, level in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------------------------

def read_record(path):
    """(time, CLK, code level) from the deck's wrdata of CLK and code."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise ThresholdError(f"cannot read {path}: {error}") from None
    if table.shape[0] < 10 or table.shape[1] != 4:
        raise ThresholdError(f"{path}: expected 4 columns of time and value, got {table.shape}")
    time, clock, level = table[:, 0], table[:, 1], table[:, 3]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(table)):
        raise ThresholdError(f"{path}: time does not increase or a value is not a number")
    return time, clock, level


def converter_codes(path, count):
    """Codes of the first count samples from the deck's wrdata of CLK and code."""
    time, clock, level = read_record(path)
    edges = rising_edges(time, clock)
    if len(edges) < count + LATENCY:
        raise ThresholdError(f"{path}: {len(edges)} clock edges for {count} samples")
    drift = np.abs(edges - (FIRST_EDGE + PERIOD * np.arange(len(edges))))
    if drift.max() > EDGE_TOLERANCE:
        raise ThresholdError(f"{path}: clock edge {int(drift.argmax())} is off the 10 ns grid")

    codes = []
    for sample in range(count):
        read = edges[sample + LATENCY] + READ_DELAY
        if read > time[-1]:
            raise ThresholdError(f"{path}: the run ends before the code of sample {sample}")
        value = float(np.interp(read, time, level))
        code = int(round(value))
        if abs(value - code) > 0.1 or not 0 <= code < CODES:
            raise ThresholdError(f"{path}: unreadable code {value:.3f} at {read:.4g} s")
        codes.append(code)
    return codes


def model_codes(text, count):
    """Codes from the testbench's lines 'sample code', one a sample from 0 in order."""
    codes = []
    for number, line in enumerate(text.splitlines()):
        words = line.split()
        if len(words) != 2 or words[0] != str(number) or not words[1].isdigit():
            raise ThresholdError(f"model codes, line {number + 1}: '{line.strip()}'")
        code = int(words[1])
        if code >= CODES:
            raise ThresholdError(f"model codes, line {number + 1}: code {code}")
        codes.append(code)
    if len(codes) != count:
        raise ThresholdError(f"model codes: {len(codes)} samples for {count} levels")
    return codes


# ------------------------------------------------------------------------------------------------
# Transitions
# ------------------------------------------------------------------------------------------------

def converter_transitions(codes, windows):
    levels = []
    for k, start, counted in windows:
        level, inside = transition(codes[start:start + len(counted)], k, counted[0])
        if not inside:
            raise ThresholdError(f"the converter's transition into code {k} is not inside "
                                 f"{counted[0]:.5f} to {counted[-1]:.5f} V")
        levels.append(level)
    return levels


def model_transitions(codes, windows, full):
    """Transitions from the windows, or from the full sweep (start, levels) where the window
    holds none. Also the codes whose transition lies beyond the full sweep too."""
    start, counted = full
    levels, beyond = [], []
    for k, window_start, window_levels in windows:
        level, inside = transition(codes[window_start:window_start + len(window_levels)], k,
                                   window_levels[0])
        if not inside:
            level, inside = transition(codes[start:start + len(counted)], k, counted[0])
            if not inside:
                beyond.append(k)
        levels.append(level)
    return levels, beyond


def errors_lsb(model, converter, vrefb, vreft):
    lsb = (vreft - vrefb) / CODES
    if not lsb > 0:
        raise ThresholdError(f"VREFT ({vreft:.6f} V) is not above VREFB ({vrefb:.6f} V)")
    return [(ours - theirs) / lsb for ours, theirs in zip(model, converter)]


# ------------------------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------------------------

def converter_deck(deck, folder, header, netlist):
    """Runs a whole-converter deck in folder, with $ROOT and $SIGNOFF_DIR filled in."""
    text = Path(deck).read_text().replace("$ROOT", str(ROOT))
    text = text.replace("$SIGNOFF_DIR", str(folder))
    model_parameters.run_deck(model_parameters.write_deck(folder, "converter", text, header, netlist))


def converter_run(levels, folder, header, netlist):
    """Codes of the whole transistor converter, one a level."""
    (folder / "sweep.inc").write_text(pwl_source(levels))
    converter_deck(BENCH / "converter.sp", folder, header, netlist)
    return converter_codes(folder / "converter_codes.txt", len(levels))


def model_run(levels, folder, params_path, seed):
    """Codes of the model with unawin_digital, one a level."""
    level_path = folder / "model_levels.txt"
    code_path = folder / "model_codes.txt"
    level_path.write_text("".join(f"{level:.7f}\n" for level in levels))
    code_path.unlink(missing_ok=True)
    model_parameters.run_model(BENCH / "tb_thresholds.sv", folder, params_path, seed,
                               plusargs=[f"+levels={level_path}", f"+codes={code_path}"])
    return model_codes(code_path.read_text(), len(levels))


# ------------------------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------------------------

def measure(folder, header, netlist, seed):
    """Transitions of the model and of the converter, the ladder's pins, and the codes whose model
    transition lies beyond the full sweep."""
    # The windows need the array deck's thresholds alone, so the converter's parts run beside
    # the model's other decks.
    array_params = model_parameters.measure_array(folder, header, netlist)
    centres = [array_params[f"threshold_{k}"] for k in range(1, TAPS + 1)]
    levels, windows = sweep(centres)

    parts = split(windows)
    folders = [folder / f"part{number}" for number in range(1, len(parts) + 1)]
    for part_folder in folders:
        part_folder.mkdir(exist_ok=True)
    with ThreadPoolExecutor(max_workers=len(parts) + 1) as pool:
        params_run = pool.submit(model_parameters.measure_dynamics, folder, header, netlist,
                                 array_params, steep=False)
        runs = [pool.submit(converter_run, part_levels, part_folder, header, netlist)
                for (part_levels, _), part_folder in zip(parts, folders)]
        params = params_run.result()
        codes = [run.result() for run in runs]

    # The model's levels go on over the whole range, for transitions outside their windows.
    params_path = folder / "model_parameters.txt"
    model_parameters.write_parameters(params, params_path)
    full = window(*FULL_RANGE)
    start = len(levels) + LEAD
    model_codes = model_run(levels + [full[0]] * LEAD + full, folder, params_path, seed)
    model, beyond = model_transitions(model_codes, windows, (start, full))
    converter = []
    for part_codes, (_, part_windows) in zip(codes, parts):
        converter += converter_transitions(part_codes, part_windows)
    return model, converter, params["vrefb_pin"], params["vreft_pin"], beyond


def main():
    folder, header, netlist, seed = model_parameters.signoff_environment("thresholds", NOMINAL_SEED)

    try:
        model, converter, vrefb, vreft, beyond = measure(folder, header, netlist, seed)
        errors = errors_lsb(model, converter, vrefb, vreft)
    except (ThresholdError, model_parameters.ModelError, OSError) as error:
        sys.exit(f"thresholds: {error}")

    # A model transition beyond the full sweep is read at the sweep's end, so its error is a
    # lower bound.
    for k in beyond:
        print(f"thresholds: the model's transition into code {k} lies beyond {FULL_RANGE[0]} "
              f"to {FULL_RANGE[1]} V", file=sys.stderr)

    with open(folder / "transitions.txt", "w") as table:
        table.write("code  model_v     converter_v  error_lsb\n")
        for k, (ours, theirs, error) in enumerate(zip(model, converter, errors), start=1):
            table.write(f"{k:4d}  {ours:.6f}  {theirs:.6f}  {error:+.4f}\n")

    worst = max(range(TAPS), key=lambda k: abs(errors[k]))
    print(f"max_error_lsb = {abs(errors[worst]):.4f}")
    print(f"worst_code = {worst + 1}")
    for k, error in enumerate(errors, start=1):
        print(f"error_{k}_lsb = {error:.4f}")
    print(f"lsb_mv = {1e3 * (vreft - vrefb) / CODES:.4f}")
    print(f"model_beyond_range = {len(beyond)}")
    print(f"cpu_s = {model_parameters.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
