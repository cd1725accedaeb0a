#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# model_bench.py               model DNL and SNDR through unawin_digital
# ------------------------------------------------------------------------------------------------
"""Measures the model's parameters at this corner and draw, then runs the model with
unawin_digital in Icarus twice and prints the figures as "name = value".

Test mode: a sine on VTEST centred on 0.8875 V with 0.2 V amplitude, which passes T1 and T15 by
25 mV (UNAWIN architecture, Transfer function), coherent over the engine's 2^17 samples. The
serial frame is decoded and analysed by the sine-histogram method:

    dnl_max_lsb    = max over codes |DNL_histogram|               (end codes discarded)
    dnl_error_lsb  = max over codes |DNL_histogram - DNL_thresholds|

where DNL_thresholds comes from the model's own thresholds by the package's threshold_linearity.

Normal mode: a -0.5 dBFS sine on VIN centred on 0.900 V, coherent over 4096 samples with a prime
cycle count, near fs/10 (sndr_db) and near fs/2 (sndr_nyquist_db).

The nominal draw measures every parameter and runs both modes. A mismatch draw measures the
thresholds, the decision law and the noise alone (the VX load deck still gives C(VX) at T8), and
runs the test mode on the model with dynamics = 0, because the dynamics barely act on the 1 MHz
sine. With UNAWIN_DRAW_DYNAMICS=1 every run measures its own dynamics, runs both records and the
test mode with and without them:

    dnl_dynamics_shift_lsb = max over codes |DNL_dynamics - DNL_without_dynamics|

and `model_bench.py --draws FOLDER` tabulates such a run's draws.

Decision time: the model at 1 mV beyond the threshold of the decision deck's comparator, rising
after a decision at VREFB and falling after one at VREFT, beside benches/decision.sp run at the
same corner. Each gives the slower of its two:

    decision_gap_ns = decision_model_ns - decision_bench_ns

Dynamics: the preamplifier's pole, the aperture delay and the taps' drag come from one slice
with VX and its tap driven ideally (benches/model/aperture.sp) and from the whole converter on a
60 mV/ns ramp with CLK low (benches/model/tap_drag.sp):

    tau_pre   = 1 / (2 pi f_3dB) of (OUTP - OUTN) / VX, latch in reset
    t_ap      = d* + tau_pre, mean of a rising and a falling 15 mV/ns ramp, where d* is the time
                at which the ramp crosses the trip point, less CLK's edge, that flips the decision
    lambda_k  = (V(T_k) - V(T_k) before the ramp) / D as VX crosses T_k, D being VX's slope
                lagged by tau_drag, the decay time of the taps' excursion after the ramp
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np


from model_parameters import (ModelError, cpu_seconds, figures, measure, measure_without_dynamics,
                              read_parameters, run_deck, run_model, timed, write_deck,
                              write_parameters)

from unawin import (MeasurementError, coherent_cycles, decode_stream, sine_histogram, sndr,
                    threshold_linearity, worst)

BITS      = 4
SLICES    = 15
FS        = 100e6
HISTOGRAM = 1 << 17
RECORD    = 4096

# test mode and normal mode sines (UNAWIN architecture, Transfer function)
TEST_CENTRE     = 0.8875
TEST_AMPLITUDE  = 0.2
TEST_FREQUENCY  = 1e6
SINE_CENTRE     = 0.900
SINE_AMPLITUDE  = 0.2 * 10 ** (-0.5 / 20)

# The model holds each input between updates, which delays a sine by half a step and shrinks it
# by (w h)^2 / 24 for updates h apart. Twenty updates a clock period keep that to 0.2 mV at fs/2,
# and the SNDR there within 0.03 dB of a run with a hundred.
RECORD_STEPS = 20

# the decision deck's probe, 1 mV beyond its comparator's own trip point
DECISION_DECK      = Path(__file__).resolve().parent / "decision.sp"
DECISION_OVERDRIVE = 1.0

TESTBENCHES = Path(__file__).resolve().parent / "model"

# draws with their own dynamics (make model-draws), and the test-mode DNL shift that the draws
# without dynamics rest on, at the draws with the largest offsets
DRAW_DYNAMICS = "UNAWIN_DRAW_DYNAMICS"
SHIFT_LIMIT   = 0.01
SHIFT_DRAWS   = 3

FRAME = re.compile(r"(?m)^sdo = (\S*)\s*$")
CODES = re.compile(r"(?m)^codes = (\S*)\s*$")


# ------------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------------

def frame_from_output(text):
    found = FRAME.findall(text)
    if len(found) != 1:
        raise ModelError(f"expected one serial frame in the histogram run, found {len(found)}")
    return found[0]


def codes_from_output(text, samples):
    found = CODES.findall(text)
    if len(found) != 1:
        raise ModelError(f"expected one code record, found {len(found)}")
    record = found[0]
    if len(record) != samples or not re.fullmatch(r"[0-9a-f]*", record):
        raise ModelError(f"code record holds {len(record)} codes or garbled ones, not {samples}")
    return np.array([int(digit, 16) for digit in record])


def histogram_figures(counts, thresholds):
    """(dnl_max_lsb, its code, dnl_error_lsb, its code) from the histogram and the thresholds."""
    if len(thresholds) != SLICES:
        raise ModelError(f"expected {SLICES} thresholds, got {len(thresholds)}")
    measured = sine_histogram(counts, bits=BITS, samples=HISTOGRAM).dnl
    expected = threshold_linearity(thresholds, bits=BITS).dnl
    dnl_code, dnl_max = worst(measured)
    error_code, dnl_error = worst(measured - expected)
    return dnl_max, dnl_code, dnl_error, error_code


def dynamics_shift(counts, counts_without):
    """(largest |DNL change| over codes, its code) between the histograms with and without the
    model's dynamics."""
    change = (sine_histogram(counts, bits=BITS, samples=HISTOGRAM).dnl
              - sine_histogram(counts_without, bits=BITS, samples=HISTOGRAM).dnl)
    code, shift = worst(change)
    return shift, code


# ------------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------------

def histogram_run(folder, params_path, seed, name="histogram"):
    cycles = coherent_cycles(HISTOGRAM, TEST_FREQUENCY, FS)
    output = run_model(TESTBENCHES / "tb_model_sine.sv", folder, params_path, seed, {
        "test": 1, "samples": HISTOGRAM, "cycles": cycles, "centre": TEST_CENTRE,
        "amplitude": TEST_AMPLITUDE, "steps": 1})
    (folder / f"{name}.log").write_text(output)
    return decode_stream(frame_from_output(output))


def record_run(folder, params_path, seed, frequency, name):
    cycles = coherent_cycles(RECORD, frequency, FS)
    output = run_model(TESTBENCHES / "tb_model_sine.sv", folder, params_path, seed, {
        "test": 0, "samples": RECORD, "cycles": cycles, "centre": SINE_CENTRE,
        "amplitude": SINE_AMPLITUDE, "steps": RECORD_STEPS})
    (folder / f"record_{name}.log").write_text(output)
    return sndr(codes_from_output(output, RECORD), cycles)


def decision_slice(text):
    """The comparator that the decision deck probes, from its tap_index."""
    found = re.findall(r"(?m)^\.param\s+tap_index\s*=\s*(\d+)\s*$", text)
    if len(found) != 1 or not 1 <= int(found[0]) <= SLICES:
        raise ModelError("benches/decision.sp does not set one tap_index of 1 to 15")
    return int(found[0])


def decision_figures(output):
    """(rising, falling) decision times in ns from the model's testbench output."""
    values = {}
    for name in ("decision_rise_ns", "decision_fall_ns"):
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", output)
        if len(found) != 1:
            raise ModelError(f"expected one {name} from the model, found {len(found)}")
        values[name] = float(found[0])
        if not values[name] > 0:
            raise ModelError(f"model {name} = {values[name]}")
    return values["decision_rise_ns"], values["decision_fall_ns"]


def decision_run(folder, header, netlist, params, seed):
    """(model, deck) decision times in ns, each the slower of rising and falling. The model runs
    without its noise, as the deck's devices are silent in transient."""
    deck = DECISION_DECK.read_text()
    slice_number = decision_slice(deck)
    quiet = dict(params, noise_mv=0.0)
    quiet_path = folder / "model_decision.params"
    write_parameters(quiet, quiet_path)
    output = run_model(TESTBENCHES / "tb_model_decision.sv", folder, quiet_path, seed, {
        "slice": slice_number, "threshold": f"{params[f'threshold_{slice_number}']:.7f}",
        "overdrive_mv": DECISION_OVERDRIVE, "vrefb": f"{params['vrefb_pin']:.6f}",
        "vreft": f"{params['vreft_pin']:.6f}"})
    model = max(decision_figures(output))

    log = run_deck(write_deck(folder, "decision", deck, header, netlist))
    bench = figures("decision", log, ["tdec_ns"])["tdec_ns"]
    if not bench > 0:
        raise ModelError(f"decision: tdec_ns = {bench}")
    return model, bench


def draw_dynamics():
    """Whether UNAWIN_DRAW_DYNAMICS asks every run for its own dynamics."""
    value = os.environ.get(DRAW_DYNAMICS, "")
    if value not in ("", "0", "1"):
        raise ModelError(f"{DRAW_DYNAMICS} is {value!r}, not 0 or 1")
    return value == "1"


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"model_bench: {missing.args[0]} is not set")
    # The nominal draw has no seed, so its noise takes seed 1. The decision deck runs at the
    # nominal draw alone, because its gap is a check of t0 and tau that no row judges.
    nominal = not os.environ.get("SIGNOFF_SEED")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    times = {}
    try:
        compare = draw_dynamics()
        dynamic = nominal or compare
        if dynamic:
            params = measure(folder, header, netlist, times=times)
        else:
            params = measure_without_dynamics(folder, header, netlist, times=times)
        params_path = folder / "model.params"
        write_parameters(params, params_path)
        thresholds = [params[f"threshold_{k}"] for k in range(1, SLICES + 1)]

        with timed(times, "histogram"):
            counts = histogram_run(folder, params_path, seed)
            dnl_max, dnl_code, dnl_error, error_code = histogram_figures(counts, thresholds)
        if compare:
            with timed(times, "histogram_without_dynamics"):
                without_path = folder / "model_without_dynamics.params"
                write_parameters(dict(params, dynamics=0), without_path)
                counts_without = histogram_run(folder, without_path, seed,
                                               "histogram_without_dynamics")
                dnl_without = histogram_figures(counts_without, thresholds)[0]
                shift, shift_code = dynamics_shift(counts, counts_without)
        if dynamic:
            with timed(times, "records"):
                sndr_db = record_run(folder, params_path, seed, FS / 10, "fs10")
                sndr_nyquist_db = record_run(folder, params_path, seed, FS / 2, "nyquist")
        if nominal:
            with timed(times, "decision"):
                decision_model, decision_bench = decision_run(folder, header, netlist, params,
                                                              seed)
    except (ModelError, MeasurementError, OSError) as error:
        sys.exit(f"model_bench: {error}")

    print(f"dnl_max_lsb = {dnl_max:.5f}")
    print(f"dnl_max_code = {dnl_code}")
    print(f"dnl_error_lsb = {dnl_error:.5f}")
    print(f"dnl_error_code = {error_code}")
    if compare:
        print(f"dnl_max_without_dynamics_lsb = {dnl_without:.5f}")
        print(f"dnl_dynamics_shift_lsb = {shift:.5f}")
        print(f"dnl_dynamics_shift_code = {shift_code}")
    if dynamic:
        print(f"sndr_db = {sndr_db:.4f}")
        print(f"sndr_nyquist_db = {sndr_nyquist_db:.4f}")
    print(f"noise_estimate_mv = {params['noise_mv']:.5f}")
    for part in ("preamp", "ladder", "latch", "vx"):
        print(f"noise_{part}_mv = {params[f'noise_{part}_mv']:.5f}")
    print(f"t0_ns = {params['t0_ns']:.5f}")
    print(f"tau_ns = {params['tau_ns']:.5f}")
    if dynamic:
        for name in ("preamp_tau_ns", "preamp_limit_mv", "aperture_ns", "aperture_rise_ns",
                     "aperture_fall_ns", "aperture_steep_error_ps", "tap_drag_tau_ns",
                     "tap_drag_rise_ns_8", "tap_drag_fall_ns_8"):
            print(f"{name} = {params[name]:.5f}")
    if nominal:
        print(f"decision_model_ns = {decision_model:.5f}")
        print(f"decision_bench_ns = {decision_bench:.5f}")
        print(f"decision_gap_ns = {decision_model - decision_bench:.5f}")
    for step, seconds in times.items():
        print(f"cpu_{step}_s = {seconds:.2f}")
    print(f"cpu_s = {cpu_seconds():.2f}")
    return 0


# ------------------------------------------------------------------------------------------------
# Draws with their own dynamics
# ------------------------------------------------------------------------------------------------

DRAW_FIGURES = ("dnl_max_lsb", "dnl_max_without_dynamics_lsb", "dnl_dynamics_shift_lsb",
                "sndr_db", "sndr_nyquist_db")
SAMPLE = re.compile(r"_sample_(\d+)$")


def largest_offset(params):
    """Largest |threshold_k - (VREFB + (k - 0.5) LSB)| in V, on the draw's own ladder pins."""
    lsb = (params["vreft_pin"] - params["vrefb_pin"]) / (1 << BITS)
    return max(abs(params[f"threshold_{k}"] - params["vrefb_pin"] - (k - 0.5) * lsb)
               for k in range(1, SLICES + 1))


def draw_rows(folder):
    """(sample or None for the nominal draw, offset in V, figures) of each run in a model bench
    folder, the nominal draw first."""
    rows = []
    for run in sorted(path for path in Path(folder).iterdir() if path.is_dir()):
        sample = SAMPLE.search(run.name)
        try:
            figures_of_run = figures(run.name, (run / "command.log").read_text(), DRAW_FIGURES)
            offset = largest_offset(read_parameters(run / "model.params"))
        except (ModelError, OSError, KeyError) as error:
            raise ModelError(f"{run.name}: {error}") from None
        rows.append((int(sample[1]) if sample else None, offset, figures_of_run))
    if sum(1 for sample, _, _ in rows if sample) < SHIFT_DRAWS:
        raise ModelError(f"{folder} holds fewer than {SHIFT_DRAWS} mismatch draws")
    return sorted(rows, key=lambda row: -1 if row[0] is None else row[0])


def draws_table(folder):
    """Prints the draws' table and the shift at the largest offsets; 1 if the shift is
    SHIFT_LIMIT or more there."""
    rows = draw_rows(folder)
    print("| Draw | Largest offset (mV) | DNL, dynamics (LSB) | DNL, none (LSB) | Shift (LSB) "
          "| SNDR fs/10 (dB) | SNDR fs/2 (dB) |")
    print("|---|---|---|---|---|---|---|")
    for sample, offset, values in rows:
        print(f"| {'nominal' if sample is None else sample} | {offset * 1e3:.2f} "
              f"| {values['dnl_max_lsb']:.4f} | {values['dnl_max_without_dynamics_lsb']:.4f} "
              f"| {values['dnl_dynamics_shift_lsb']:.5f} | {values['sndr_db']:.3f} "
              f"| {values['sndr_nyquist_db']:.3f} |")

    draws = [row for row in rows if row[0] is not None]
    largest = sorted(draws, key=lambda row: -row[1])[:SHIFT_DRAWS]
    worst_sample, _, worst_values = max(largest, key=lambda row: row[2]["dnl_dynamics_shift_lsb"])
    worst_shift = worst_values["dnl_dynamics_shift_lsb"]
    names = ", ".join(f"sample {sample} ({offset * 1e3:.2f} mV)" for sample, offset, _ in largest)
    print(f"largest offsets: {names}")
    print(f"largest shift there: {worst_shift:.5f} LSB at sample {worst_sample}, "
          f"{'under' if worst_shift < SHIFT_LIMIT else 'not under'} {SHIFT_LIMIT} LSB")
    print(f"largest shift over {len(draws)} draws: "
          f"{max(values['dnl_dynamics_shift_lsb'] for _, _, values in draws):.5f} LSB")
    return 0 if worst_shift < SHIFT_LIMIT else 1


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="model DNL and SNDR through unawin_digital")
    parser.add_argument("--draws", metavar="FOLDER",
                        help="tabulate the runs in FOLDER, made with UNAWIN_DRAW_DYNAMICS=1")
    arguments = parser.parse_args()
    if arguments.draws:
        try:
            sys.exit(draws_table(arguments.draws))
        except (ModelError, OSError) as error:
            sys.exit(f"model_bench: {error}")
    sys.exit(main())
