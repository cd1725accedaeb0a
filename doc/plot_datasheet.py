#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# plot_datasheet.py            datasheet curves from one signoff run
# ------------------------------------------------------------------------------------------------
"""Draws the datasheet's typical performance curves into doc/plots/ from the run folders of one
`signoff run signoff/unawin.toml` (default build/signoff/unawin):

    python3 doc/plot_datasheet.py [RUN_FOLDER]

Each plot's title names the bench, the corner and whether the figure comes from the model or
from transistors. A run folder or file that is missing stops the script with an error.
"""

import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from ramp_codes import load_waves, ramps, samples  # noqa: E402

from unawin import decode_stream, sine_histogram, threshold_linearity  # noqa: E402
from unawin.spectrum import signal_bin  # noqa: E402

PLOTS   = ROOT / "doc" / "plots"
TYPICAL = "tt_027C_1v80"
COLD    = "ss_n40C_1v62"
DRAW    = "ss_n40C_1v62_sample_1"
CORNERS = ["tt_027C_1v80", "ss_n40C_1v62", "ss_125C_1v62", "ff_n40C_1v98"]
SIZE    = (4.8, 3.2)
LSB_V   = 0.025


class PlotError(Exception):
    pass


def figure_value(text, name):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise PlotError(f"expected one {name}, found {len(found)}")
    return float(found[0])


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(str(error)) from None


def save(figure, name):
    figure.tight_layout()
    figure.savefig(PLOTS / name, dpi=110)
    plt.close(figure)
    print(f"plot_datasheet: wrote {PLOTS / name}")


# ------------------------------------------------------------------------------------------------
# Transistor curves
# ------------------------------------------------------------------------------------------------

def ramp_plot(run):
    time, waves = load_waves(run / "spec" / "ramp" / TYPICAL / "ramp_waves.txt")
    figure, axes = plt.subplots(figsize=SIZE)
    for points in ramps(samples(time, waves)):
        levels = [level for _, level, _ in points]
        codes = [code for _, _, code in points]
        if points[0][0]:
            axes.plot(levels, codes, "x", markersize=4, label="VTEST ramp, TEST high")
        else:
            axes.step(levels, codes, where="mid", label="VIN ramp, TEST low")
    for k in range(1, 16):
        axes.axvline(0.700 + (k - 0.5) * LSB_V, color="0.85", linewidth=0.6, zorder=0)
    axes.set_xlabel("selected input at the sampling edge (V)")
    axes.set_ylabel("code")
    axes.set_yticks(range(0, 16, 3))
    axes.set_title(f"ramp bench, {TYPICAL}, extracted slices", fontsize=9)
    axes.legend(fontsize=8)
    save(figure, "ramp_codes.png")


def offset_plot(run):
    folders = sorted((run / "spec" / "offset").glob(f"{TYPICAL}_sample_*"))
    if len(folders) < 2:
        raise PlotError("no offset samples at the typical corner")
    offsets = [figure_value(read(folder / "run.log"), "offset_mv") for folder in folders]
    sigma = float(np.std(offsets, ddof=1))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(offsets, bins=np.arange(-7, 7.5, 1.0), color="#4070a0", edgecolor="white")
    axes.set_xlabel("slice input offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"offset bench, {TYPICAL}, {len(offsets)} samples, extracted, "
                   f"sigma {sigma:.2f} mV", fontsize=8)
    save(figure, "offset_histogram.png")


def power_plot(run):
    with open(run / "spec" / "values.csv", newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row["row"] == "power_corners"]
    power = {row["where"]: float(row["value"]) for row in rows}
    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise PlotError(f"no power_corners figure at {', '.join(missing)}")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.bar(range(len(CORNERS)), [power[corner] for corner in CORNERS], color="#4070a0")
    axes.axhline(2.4, color="#c03030", linewidth=1, label="limit 2.4 mW")
    axes.set_xticks(range(len(CORNERS)), CORNERS, fontsize=7)
    axes.set_ylabel("AVDD power (mW)")
    axes.set_title("power bench at 100 MS/s, extracted slices", fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, "power_corners.png")


# ------------------------------------------------------------------------------------------------
# Model curves
# ------------------------------------------------------------------------------------------------

def model_folder(run):
    folder = run / "spec" / "model" / COLD
    if not folder.is_dir():
        raise PlotError(f"no model run at the nominal draw of {COLD}")
    return folder


def parameters(folder):
    values = {}
    for line in read(folder / "model.params").split("\n"):
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            values[match[1]] = float(match[2])
    return values


def linearity_plot(run):
    folder = run / "spec" / "model" / DRAW
    if not folder.is_dir():
        raise PlotError(f"no model run of {DRAW}")
    frame = re.findall(r"(?m)^sdo = (\S*)\s*$", read(folder / "histogram.log"))
    if len(frame) != 1:
        raise PlotError("expected one serial frame in the model's histogram run")
    measured = sine_histogram(decode_stream(frame[0]), bits=4, samples=1 << 17)
    values = parameters(folder)
    expected = threshold_linearity([values[f"threshold_{k}"] for k in range(1, 16)], bits=4)
    codes = np.arange(16)
    inner = slice(1, 15)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(codes[inner], measured.dnl[inner], "o-", label="DNL, test mode")
    axes.plot(codes[inner], measured.inl[inner], "s-", label="INL, test mode")
    axes.plot(codes[inner], expected.dnl[inner], "k+", label="DNL from the thresholds")
    axes.axhline(0, color="0.7", linewidth=0.6)
    axes.set_xlabel("code")
    axes.set_ylabel("LSB")
    axes.set_title(f"model bench, {DRAW.replace('_sample_', ' mismatch sample ')}, model",
                   fontsize=9)
    axes.legend(fontsize=7)
    save(figure, "model_linearity.png")


def spectrum_plot(run):
    folder = model_folder(run)
    log = folder / "record_fs10.log"
    found = re.findall(r"(?m)^codes = (\S*)\s*$", read(log))
    if len(found) != 1:
        raise PlotError(f"expected one code record in {log.name}")
    codes = np.array([int(digit, 16) for digit in found[0]], dtype=float)
    cycles = signal_bin(codes.astype(np.int64))
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    spectrum[0] = spectrum[1:].min()
    decibels = 10 * np.log10(spectrum / spectrum[cycles])
    bins = np.arange(spectrum.size) / codes.size * 100.0
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(bins, decibels, linewidth=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-90, 5)
    axes.set_title(f"model bench, {COLD} nominal, -0.5 dBFS near fs/10, model", fontsize=8)
    save(figure, "model_spectrum.png")


def decision_plot(run):
    values = parameters(model_folder(run))
    t0, tau, v1 = values["t0_ns"], values["tau_ns"], values["v1_mv"]
    overdrive = np.logspace(-2, 2, 200)
    delay = np.where(overdrive < v1, t0 + tau * np.log(v1 / overdrive), t0)
    text = read(model_folder(run) / "array.log")
    points = sorted(int(number) for number in re.findall(r"(?m)^decision_mv_(\d+) =", text))
    if not points:
        raise PlotError("no decision points in the model's array run")
    measured = [(figure_value(text, f"decision_mv_{k}"), figure_value(text, f"decision_ns_{k}"))
                for k in points]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(overdrive, delay, label="model")
    axes.semilogx(*zip(*measured), "o", markersize=3, label="slices on the array deck")
    axes.axhline(5 - values["setup_ns"], color="#c03030", linewidth=1,
                 label="capture edge less setup")
    axes.set_xlabel("overdrive at the slice input (mV)")
    axes.set_ylabel("decision time (ns)")
    axes.set_title(f"model bench, {COLD}, t0 + tau ln(V1/|overdrive|) fitted on transistors",
                   fontsize=8)
    axes.legend(fontsize=8)
    save(figure, "decision_time.png")


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "unawin"
    PLOTS.mkdir(parents=True, exist_ok=True)
    try:
        for plot in (ramp_plot, offset_plot, power_plot, linearity_plot, spectrum_plot,
                     decision_plot):
            plot(run)
    except (PlotError, OSError, KeyError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
