#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# gmid.py                      gm/ID, ID/W and fT tables from ngspice
# ------------------------------------------------------------------------------------------------
"""Sweep the kit's 1.8 V MOS devices in ngspice and write gm/ID tables and plots.

Each device is swept in VGS at |VDS| = VDD/2 with the body tied to the source. gm and the gate
capacitances are the model's own operating-point values. The BSIM4 cgg excludes the overlap
capacitances, so fT uses cgg + cgso + cgdo + cgbo, which agrees with an AC gate current within 2 %.
"""

import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent

# ------------------------------------------------------------------------------------------------
# Devices, lengths and corners
# ------------------------------------------------------------------------------------------------

WIDTH_UM = 4.0          # inside the 3 to 5 um width bin of every device
DIFFUSION_UM = 0.29     # drain and source extension of one finger
VGS_STEP = 0.02
CURRENT_FLOOR = 1e-9   # A/um, below which gm/ID is flat

DEVICES = {
    "nfet_01v8_lvt": ("n", [0.15, 0.35, 0.5, 1.0, 2.0]),
    "nfet_01v8":     ("n", [0.15, 0.35, 0.5, 1.0, 2.0]),
    "pfet_01v8":     ("p", [0.15, 0.35, 0.5, 1.0, 2.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0]),     # kit minimum length is 0.35 um
}

CORNERS = {
    "tt_027C_1v80": ("tt", 27, 1.80),
    "ss_n40C_1v62": ("ss", -40, 1.62),
}

QUANTITIES = ["id", "gm", "cgg", "cgso", "cgdo", "cgbo"]


def instance_name(device, length):
    return f"x{device}_{int(round(length * 100)):03d}"


def probe(device, length, quantity):
    return f"@m.{instance_name(device, length)}.msky130_fd_pr__{device}[{quantity}]"


# ------------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------------

def deck_text(process, temperature, vdd, data_file):
    area = WIDTH_UM * DIFFUSION_UM
    perimeter = 2 * (WIDTH_UM + DIFFUSION_UM)
    lines = [
        "* gm/ID sweep of the 1.8 V devices",
        f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
        f".temp {temperature}",
        "",
        "Vgate gate 0 0",
        "Egate_p gate_p 0 gate 0 -1",
        f"Vdrain_n drain_n 0 {vdd / 2:.4f}",
        f"Vdrain_p drain_p 0 {-vdd / 2:.4f}",
        "",
    ]
    for device, (polarity, lengths) in DEVICES.items():
        for length in lengths:
            gate = "gate" if polarity == "n" else "gate_p"
            lines.append(
                f"{instance_name(device, length)} drain_{polarity} {gate} 0 0 sky130_fd_pr__{device}"
                f" w={WIDTH_UM} l={length} ad={area:.3f} as={area:.3f}"
                f" pd={perimeter:.3f} ps={perimeter:.3f}")

    probes = [probe(device, length, quantity)
              for device, (_, lengths) in DEVICES.items()
              for length in lengths
              for quantity in QUANTITIES]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(probes),
        f"dc Vgate 0 {vdd:.4f} {VGS_STEP}",
        f"wrdata {data_file} " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_corner(corner, workdir):
    process, temperature, vdd = CORNERS[corner]
    data_file = workdir / f"{corner}.dat"
    deck_file = workdir / f"{corner}.sp"
    deck_file.write_text(deck_text(process, temperature, vdd, data_file))
    result = subprocess.run(["ngspice", "-b", str(deck_file)], cwd=workdir,
                            capture_output=True, text=True)
    if result.returncode != 0 or not data_file.exists():
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise RuntimeError(f"ngspice failed at {corner}")

    rows = data_file.read_text().split("\n")
    header = rows[0].split()
    table = {name: [] for name in header}
    for row in rows[1:]:
        if row.strip():
            for name, value in zip(header, row.split()):
                table[name].append(float(value))
    return table


# ------------------------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------------------------

def significant(value, digits=4):
    return float(f"{value:.{digits}g}")


def device_rows(table, device, length):
    vgs = next(iter(table.values()))
    rows = []
    for index, gate in enumerate(vgs):
        current = abs(table[probe(device, length, "id")][index])
        gm = table[probe(device, length, "gm")][index]
        cgg = sum(table[probe(device, length, name)][index]
                  for name in ("cgg", "cgso", "cgdo", "cgbo"))
        if current < CURRENT_FLOOR * WIDTH_UM or gm <= 0 or cgg <= 0:
            continue
        rows.append((length, gate, gm / current, current / WIDTH_UM, gm / (2 * math.pi * cgg)))
    return rows


def write_tables(results):
    for device, (polarity, lengths) in DEVICES.items():
        for corner, table in results.items():
            _, temperature, vdd = CORNERS[corner]
            path = HERE / f"gmid_{device}_{corner}.csv"
            with path.open("w") as out:
                out.write(f"# generated by tables/gmid.py: sky130_fd_pr__{device}, {corner},"
                          f" W = {WIDTH_UM} um, |VDS| = {vdd / 2:.2f} V, VSB = 0,"
                          f" |vgs| in V, id_w in A/um\n")
                out.write("l_um,vgs,gm_id,id_w,ft_hz\n")
                for length in lengths:
                    for row in device_rows(table, device, length):
                        out.write(",".join(f"{significant(value)}" for value in row) + "\n")


# ------------------------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------------------------

def write_plots(results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    styles = {"tt_027C_1v80": "-", "ss_n40C_1v62": "--"}
    for device, (_, lengths) in DEVICES.items():
        figure, (axis_id, axis_ft) = plt.subplots(1, 2, figsize=(9, 3.8))
        for number, length in enumerate(lengths):
            color = f"C{number}"
            for corner, table in results.items():
                rows = [row for row in device_rows(table, device, length) if 3 <= row[2] <= 28]
                label = f"L = {length} um" if corner == "tt_027C_1v80" else None
                axis_id.semilogy([row[2] for row in rows], [row[3] for row in rows],
                                 styles[corner], color=color, label=label)
                axis_ft.semilogy([row[2] for row in rows], [row[4] for row in rows],
                                 styles[corner], color=color)

        axis_id.set_xlabel("gm/ID (1/V)")
        axis_id.set_ylabel("ID/W (A/um)")
        axis_ft.set_xlabel("gm/ID (1/V)")
        axis_ft.set_ylabel("fT (Hz)")
        axis_id.legend(fontsize=7)
        axis_ft.plot([], [], "k-", label="tt, 27 C, 1.80 V")
        axis_ft.plot([], [], "k--", label="ss, -40 C, 1.62 V")
        axis_ft.legend(fontsize=7)
        for axis in (axis_id, axis_ft):
            axis.grid(True, which="both", linewidth=0.3)
        figure.suptitle(f"sky130_fd_pr__{device}, W = {WIDTH_UM} um, |VDS| = VDD/2")
        figure.tight_layout()
        plots = HERE.parent / "doc" / "plots"
        plots.mkdir(parents=True, exist_ok=True)
        figure.savefig(plots / f"gmid_{device}.png", dpi=90)
        plt.close(figure)


def main():
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    with tempfile.TemporaryDirectory() as directory:
        results = {corner: run_corner(corner, Path(directory)) for corner in CORNERS}
    write_tables(results)
    write_plots(results)


if __name__ == "__main__":
    main()
