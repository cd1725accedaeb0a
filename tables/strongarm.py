#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# strongarm.py                 latch decision time against input, from ngspice
# ------------------------------------------------------------------------------------------------
"""Sweep the decision time of unawin_latch against its differential input and write a table.

Each point is one clock edge after an opposite full-scale decision, so the set-reset latch must
toggle. The decision time runs from CLK at half supply to Q at half supply, and the table keeps
the slower of the two polarities. The inputs come through the preamplifier's load resistance at
the lowest common mode that the preamplifier gives (ss_125C_1v62), and Q drives a flip-flop's D.
"""

import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent

# ------------------------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------------------------

CORNERS = {
    "tt_027C_1v80": ("tt", 27, 1.80),
    "ss_n40C_1v62": ("ss", -40, 1.62),
    "ss_125C_1v62": ("ss", 125, 1.62),
}

INPUTS_MV = [0.1, 0.2, 0.5, 1, 2, 5, 7, 10, 20, 50, 100]
COMMON_MODE = 0.95
FULL_SCALE = 0.1          # V, differential, the decision before each point
SOURCE_OHM = 14e3         # preamplifier load at tt_027C_1v80
PERIOD = 10e-9
FIRST_EDGE = 2e-9         # source clock edge of the opposite decision
TIME_STEP = 5e-12


def deck_text(process, temperature, vdd):
    pdk = os.environ["PDK_ROOT"]
    lines = [
        "* unawin_latch decision time sweep",
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
        f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        f".include {ROOT}/analog/unawin_latch.spice",
        f".temp {temperature}",
        f".param vdd={vdd} vcm={COMMON_MODE} vin=1m pol=1 full={FULL_SCALE}",
        "",
        "Vavdd  avdd    0 {vdd}",
        "Vdvdd  dvdd    0 {vdd}",
        f"Vclk   clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})",
        "Xclk1  clk_src 0 0 dvdd dvdd clk_b sky130_fd_sc_hd__inv_2",
        "Xclk2  clk_b   0 0 dvdd dvdd clk   sky130_fd_sc_hd__inv_2",
        "",
        "* opposite full scale first, then the point from the middle of the reset phase",
        f"Vinp   inp_src 0 pwl(0 {{vcm - pol * full / 2}} {FIRST_EDGE + 0.6 * PERIOD} {{vcm - pol * full / 2}}"
        f" {FIRST_EDGE + 0.62 * PERIOD} {{vcm + pol * vin / 2}})",
        f"Vinn   inn_src 0 pwl(0 {{vcm + pol * full / 2}} {FIRST_EDGE + 0.6 * PERIOD} {{vcm + pol * full / 2}}"
        f" {FIRST_EDGE + 0.62 * PERIOD} {{vcm - pol * vin / 2}})",
        f"Rinp   inp_src inp {SOURCE_OHM}",
        f"Rinn   inn_src inn {SOURCE_OHM}",
        "",
        "Xlatch inp inn clk q qb avdd 0 unawin_latch",
        "Xload  clk q 0 0 dvdd dvdd load_q sky130_fd_sc_hd__dfxtp_1",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
    ]
    for index, (millivolts, polarity) in enumerate(points()):
        lines += [
            f"alterparam vin = {millivolts * 1e-3:.6g}",
            f"alterparam pol = {polarity}",
            "reset",
            f"tran {TIME_STEP} {FIRST_EDGE + 2 * PERIOD}",
            f"wrdata point{index:02d}.dat v(clk) v(q)",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def points():
    return [(millivolts, polarity) for millivolts in INPUTS_MV for polarity in (1, -1)]


# ------------------------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------------------------

def read_waveform(path):
    time, clock, output = [], [], []
    for row in path.read_text().split("\n")[1:]:
        if row.strip():
            values = [float(value) for value in row.split()]
            time.append(values[0])
            clock.append(values[1])
            output.append(values[2])
    return time, clock, output


def crossing(time, signal, level, start, rising):
    """First time after start where signal crosses level in the given direction, or None."""
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        before, after = signal[index - 1], signal[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            return time[index - 1] + share * (time[index] - time[index - 1])
    return None


def decision_time(time, clock, output, vdd, polarity):
    """Clock edge of the second cycle to Q, in seconds. Raises if Q did not toggle that way."""
    half = vdd / 2
    edge = crossing(time, clock, half, FIRST_EDGE + PERIOD / 2, rising=True)
    if edge is None:
        raise RuntimeError("no second clock edge")
    start_level = output[min(range(len(time)), key=lambda index: abs(time[index] - edge))]
    if (start_level > half) == (polarity > 0):
        raise RuntimeError("Q was not at the opposite state before the edge")
    settle = crossing(time, output, half, edge, rising=polarity > 0)
    if settle is None:
        raise RuntimeError("Q did not resolve to the expected state")
    return settle - edge


def run_corner(corner, workdir):
    process, temperature, vdd = CORNERS[corner]
    folder = workdir / corner
    folder.mkdir()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = folder / "sweep.sp"
    deck.write_text(deck_text(process, temperature, vdd))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise RuntimeError(f"ngspice failed at {corner}")

    times = {}
    for index, (millivolts, polarity) in enumerate(points()):
        path = folder / f"point{index:02d}.dat"
        if not path.exists():
            raise RuntimeError(f"{corner}: no waveform for {millivolts} mV")
        delay = decision_time(*read_waveform(path), vdd, polarity)
        times.setdefault(millivolts, []).append(delay)
    return {millivolts: max(delays) for millivolts, delays in times.items()}


# ------------------------------------------------------------------------------------------------
# Table and plot
# ------------------------------------------------------------------------------------------------

def regeneration_fit(table):
    """t0 and tau of tdec = t0 + tau ln(1 mV / vin), fitted over 0.1 to 2 mV."""
    pairs = [(math.log(1.0 / millivolts), delay) for millivolts, delay in table.items() if millivolts <= 2]
    mean_x = sum(x for x, _ in pairs) / len(pairs)
    mean_y = sum(y for _, y in pairs) / len(pairs)
    tau = (sum((x - mean_x) * (y - mean_y) for x, y in pairs)
           / sum((x - mean_x) ** 2 for x, _ in pairs))
    return mean_y - tau * mean_x, tau


def write_table(results):
    path = HERE / "strongarm.csv"
    with path.open("w", newline="") as out:
        out.write(f"# generated by tables/strongarm.py: unawin_latch, common mode {COMMON_MODE} V,"
                  f" {SOURCE_OHM / 1e3:g} kOhm sources, slower polarity, CLK 50 % to Q 50 %\n")
        for corner, table in results.items():
            t0, tau = regeneration_fit(table)
            out.write(f"# {corner}: tdec = {t0 * 1e9:.3f} ns + {tau * 1e12:.1f} ps ln(1 mV / vin)\n")
        writer = csv.writer(out)
        writer.writerow(["corner", "vin_mv", "tdec_ns"])
        for corner, table in results.items():
            for millivolts, delay in table.items():
                writer.writerow([corner, millivolts, f"{delay * 1e9:.4g}"])


def write_plot(results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.8))
    for corner, table in results.items():
        inputs = list(table)
        axis.semilogx(inputs, [table[millivolts] * 1e9 for millivolts in inputs], "o-", label=corner)
    axis.set_xlabel("differential input (mV)")
    axis.set_ylabel("decision time (ns)")
    axis.set_title(f"unawin_latch, common mode {COMMON_MODE} V (generated by tables/strongarm.py)",
                   fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    plots = ROOT / "doc" / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    figure.savefig(plots / "strongarm_decision.png", dpi=90)
    plt.close(figure)


def main():
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    with tempfile.TemporaryDirectory() as directory:
        results = {corner: run_corner(corner, Path(directory)) for corner in CORNERS}
    write_table(results)
    write_plot(results)


if __name__ == "__main__":
    main()
