#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# dynamic.py                   model against the whole converter near fs/2
# ------------------------------------------------------------------------------------------------
"""Runs the real-number model with unawin_digital and the whole transistor converter on the same
-0.5 dBFS sine near fs/2, and compares their codes sample by sample.

The sine is coherent over the record with a prime cycle count, so its samples fall on as many
distinct phases as there are samples. The converter runs the record as parts at once, each from
its own reset and with its own lead-in, while the model's parameters are measured beside them.
The model then runs the whole record with one more sample at each end, and the two are aligned:

    slip        = the shift of at most one sample with the fewest differing codes
    difference  = |model(n + slip) - converter(n)|
    share       = samples with a nonzero difference / samples

The model's clock edges are placed where the converter's CLK crossed half its swing, so the
delay of the kit's clock inverters in the harness does not count against the model. The bench
also prints the SNDR of each record and of an ideal 4-bit quantizer on the same instants, whose
thresholds lie at VREFB + (k - 0.5) LSB of the nominal window.
"""

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import model_parameters
import thresholds
from model_bench import FS, SINE_AMPLITUDE, SINE_CENTRE
from ramp_codes import rising_edges
from thresholds import FIRST_EDGE, LATENCY, PERIOD, READ_DELAY, ThresholdError

from unawin import MeasurementError, coherent_cycles, sndr

ROOT  = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "dynamic"

# ---- record ------------------------------------------------------------------------------------
# 76 samples and 37 cycles put the sine at 48.68 MHz, where its slope reaches 57.8 mV/ns. The
# samples sit a quarter of their phase spacing off the sine's zero crossing, so no two take the
# same value. A record of 36 samples could not tell apertures 40 ps apart. UNAWIN_DYNAMIC_RECORD
# sets a longer record for make dynamic-long, because the SNDR of 128 samples still moves by up
# to 0.5 dB with the sampling phase alone and 256 samples hold it to about 0.2 dB.
RECORD       = int(os.environ.get("UNAWIN_DYNAMIC_RECORD", "76"))
CYCLES       = coherent_cycles(RECORD, FS / 2, FS)
FREQUENCY    = CYCLES * FS / RECORD
PHASE_OFFSET = 0.25

# ideal quantizer of the nominal window
VREFB = 0.700
LSB   = 0.025
CODES = 16

# Reset ends at 10 ns, so the encoder keeps the sample at the second edge. The first edge after
# the operating point is left out as well.
LEAD = 2

# The converter costs about 1.6 s of CPU a clock cycle, and every part repeats its own lead-in and
# the latency, so two parts beside the parameters' run keep both the CPU and the wall time low.
# A long record takes a part for every 64 samples.
PARTS = max(2, round(RECORD / 64))

# A slip of two samples at 17/36 of fs moves the sine by 1.2 ns, as much as the VX pole lags it,
# so the alignment looks no further than one sample.
MAX_SLIP = 1

NOMINAL_SEED = thresholds.NOMINAL_SEED


class DynamicError(Exception):
    pass


# ------------------------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------------------------

def plan(count=RECORD, parts=PARTS):
    """(first sample, samples) of each part, the parts as even as they can be."""
    if not 0 < parts <= count:
        raise DynamicError(f"{count} samples cannot make {parts} parts")
    bounds = [round(count * index / parts) for index in range(parts + 1)]
    return [(bounds[index], bounds[index + 1] - bounds[index]) for index in range(parts)]


def phase_at_zero():
    """Sine phase (rad) at the sampling edge of sample 0."""
    return 2 * math.pi * PHASE_OFFSET / RECORD


def sine_include(first, count):
    """sine.inc of a converter part that holds samples first to first + count - 1."""
    zero = FIRST_EDGE + PERIOD * (LEAD - first)
    phase = math.degrees(phase_at_zero() - 2 * math.pi * FREQUENCY * zero) % 360
    stop = FIRST_EDGE + PERIOD * (LEAD + count - 1 + LATENCY) + READ_DELAY + 1e-9
    return "\n".join([
        f".param centre = {SINE_CENTRE} amplitude = {SINE_AMPLITUDE:.9f}",
        f".param frequency = {FREQUENCY:.12e} phase = {phase:.9f}",
        f".param tstop = {stop:.4e}",
    ]) + "\n"


def ideal_codes(count=RECORD):
    """Codes of an ideal quantizer at the record's sampling instants."""
    phases = phase_at_zero() + 2 * math.pi * CYCLES * np.arange(count) / RECORD
    levels = SINE_CENTRE + SINE_AMPLITUDE * np.sin(phases)
    thresholds = VREFB + (np.arange(1, CODES) - 0.5) * LSB
    return np.searchsorted(thresholds, levels, side="right")


def clock_delay(edges):
    """Median delay (s) of CLK's rising edges behind the source's grid, over every part."""
    offsets = np.concatenate([np.asarray(part) - (FIRST_EDGE + PERIOD * np.arange(len(part)))
                              for part in edges])
    if len(offsets) == 0:
        raise DynamicError("no clock edges in the converter records")
    return float(np.median(offsets))


# ------------------------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------------------------

def align(model, converter, max_slip=MAX_SLIP):
    """(slip, differences) with model[max_slip + slip + n] set against converter[n]. The slip is
    the one with the fewest differing samples, then the smallest largest difference, then the
    one nearest zero."""
    model = np.asarray(model, dtype=int)
    converter = np.asarray(converter, dtype=int)
    if len(converter) == 0:
        raise DynamicError("no converter samples")
    if len(model) != len(converter) + 2 * max_slip:
        raise DynamicError(f"{len(model)} model samples for {len(converter)} converter samples "
                           f"and a slip of {max_slip}")
    best = None
    for slip in range(-max_slip, max_slip + 1):
        start = max_slip + slip
        differences = np.abs(model[start:start + len(converter)] - converter)
        rank = (np.count_nonzero(differences), differences.max(), abs(slip))
        if best is None or rank < best[0]:
            best = (rank, slip, differences)
    return best[1], best[2]


def agreement(differences):
    """(largest code difference, share of samples that differ)."""
    differences = np.asarray(differences)
    if len(differences) == 0:
        raise DynamicError("no samples to compare")
    return int(differences.max()), np.count_nonzero(differences) / len(differences)


# ------------------------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------------------------

def converter_part(first, count, folder, header, netlist):
    """(codes, CLK rising edges) of one part of the whole transistor converter."""
    folder.mkdir(exist_ok=True)
    (folder / "sine.inc").write_text(sine_include(first, count))
    thresholds.converter_deck(BENCH / "converter.sp", folder, header, netlist)
    record = folder / "converter_codes.txt"
    codes = thresholds.converter_codes(record, LEAD + count)[LEAD:]
    time_axis, clock, _ = thresholds.read_record(record)
    return codes, rising_edges(time_axis, clock)


def model_run(folder, params_path, seed, delay):
    """Codes of the model with unawin_digital over the record and one sample beyond each end."""
    count = LEAD + RECORD + 2 * MAX_SLIP
    code_path = folder / "model_codes.txt"
    code_path.unlink(missing_ok=True)
    zero_ns = 1e9 * (FIRST_EDGE + PERIOD * (LEAD + MAX_SLIP))
    model_parameters.run_model(BENCH / "tb_dynamic.sv", folder, params_path, seed, [
        f"+count={count}", f"+centre={SINE_CENTRE}", f"+amplitude={SINE_AMPLITUDE:.9f}",
        f"+frequency_ghz={FREQUENCY * 1e-9:.12f}", f"+zero_ns={zero_ns:.6f}",
        f"+phase={phase_at_zero():.12f}", f"+clock_delay_ns={delay * 1e9:.6f}",
        f"+codes={code_path}"])
    return thresholds.model_codes(code_path.read_text(), count)[LEAD:]


# ------------------------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------------------------

def measure(folder, header, netlist, seed):
    """(model codes, converter codes, CLK delay, model parameters) over the record."""
    parts = plan()
    folders = [folder / f"part{number}" for number in range(1, len(parts) + 1)]
    with ThreadPoolExecutor(max_workers=len(parts) + 1) as pool:
        params_run = pool.submit(model_parameters.measure, folder, header, netlist,
                                 steep=False)
        runs = [pool.submit(converter_part, first, count, part_folder, header, netlist)
                for (first, count), part_folder in zip(parts, folders)]
        params = params_run.result()
        results = [run.result() for run in runs]

    converter = [code for codes, _ in results for code in codes]
    delay = clock_delay([edges for _, edges in results])
    params_path = folder / "model_parameters.txt"
    model_parameters.write_parameters(params, params_path)
    model = model_run(folder, params_path, seed, delay)
    return model, converter, delay, params


def main():
    folder, header, netlist, seed = model_parameters.signoff_environment("dynamic", NOMINAL_SEED)

    start_wall = time.monotonic()
    try:
        model, converter, delay, params = measure(folder, header, netlist, seed)
        slip, differences = align(model, converter)
        largest, share = agreement(differences)
    except (DynamicError, ThresholdError, model_parameters.ModelError, MeasurementError,
            OSError) as error:
        sys.exit(f"dynamic: {error}")

    aligned = np.asarray(model[MAX_SLIP + slip:MAX_SLIP + slip + len(converter)])
    ideal = ideal_codes()
    try:
        spectra = {name: sndr(codes, CYCLES) for name, codes in
                   (("converter", converter), ("model", aligned), ("ideal", ideal))}
    except MeasurementError as error:
        sys.exit(f"dynamic: {error}")

    with open(folder / "codes.txt", "w") as table:
        table.write("sample  ideal  model  converter  difference\n")
        for sample, (theirs, difference) in enumerate(zip(converter, differences)):
            table.write(f"{sample:6d}  {ideal[sample]:5d}  {aligned[sample]:5d}  {theirs:9d}  "
                        f"{difference:10d}\n")

    print(f"max_code_difference = {largest}")
    print(f"differing_share = {share:.4f}")
    print(f"samples = {len(converter)}")
    print(f"latency_slip = {slip}")
    print(f"frequency_mhz = {FREQUENCY * 1e-6:.4f}")
    print(f"clock_delay_ps = {delay * 1e12:.1f}")
    for name, value in spectra.items():
        print(f"sndr_{name}_db = {value:.3f}")
    for name in ("preamp_tau_ns", "preamp_limit_mv", "aperture_ns", "aperture_rise_ns",
                 "aperture_fall_ns", "tap_drag_tau_ns", "tap_drag_rise_ns_8", "tap_drag_fall_ns_8"):
        print(f"{name} = {params[name]:.4f}")
    print(f"cpu_s = {model_parameters.cpu_seconds():.1f}")
    print(f"wall_s = {time.monotonic() - start_wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
