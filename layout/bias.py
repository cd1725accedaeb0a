#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# bias.py                      unawin_bias layout
# ------------------------------------------------------------------------------------------------
"""Draws unawin_bias: the NBIAS decoupling capacitor in two rows, the diode with a dummy finger at
each end, and the filter resistor, in one p-tap ring.

Bottom to top: AVSS rail, capacitor row A, the two rows' gate bars joined on NBIAS, row B, AVSS
strap, resistor and diode, IBIAS line. NBIAS and IBIAS leave on met2 at the left edge. AVDD is a
port of the schematic with nothing on it, labelled on a met2 stub at the top.
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import devices as dev  # noqa: E402
from devices import LI, MET1, MET2, rect, snap, via  # noqa: E402

ROOT = HERE.parent
NAME = "unawin_bias"

# ------------------------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------------------------

DIODE_W, DIODE_L, DIODE_NF = 8.0, 1.0, 4         # per finger, 32 / 4
DECAP_W, DECAP_L, DECAP_NF = 10.0, 10.0, 5       # per finger, two rows of 50 / 5
FILTER_W, FILTER_L         = 0.69, 20.0

# ------------------------------------------------------------------------------------------------
# Floorplan, um from the lower left corner of the ring
# ------------------------------------------------------------------------------------------------

RING       = dev.TAP_H
DECAP_LEN  = snap(DECAP_NF * (DECAP_L + dev.SD) + dev.SD)
EDGE       = 1.20          # ring to device diffusion
WIDTH      = snap(DECAP_LEN + 2 * EDGE)

ROW_A_Y    = 1.60
BAR_GAP    = 0.50          # between the facing gate bars of rows A and B
ROW_B_Y    = snap(ROW_A_Y + DECAP_W + 2 * (dev.BAR_GAP + dev.BAR_H) + BAR_GAP)
TAP_B_Y    = snap(ROW_B_Y + DECAP_W + 0.40)     # p-tap row over row B, for latch-up (LU.2)
STRAP_Y    = snap(TAP_B_Y + dev.TAP_H / 2)
FILTER_Y   = snap(STRAP_Y + 1.50)
DIODE_Y    = snap(STRAP_Y + 1.20)
IBIAS_Y    = snap(DIODE_Y + DIODE_W + dev.BAR_GAP + dev.BAR_H + 0.70)
HEIGHT     = snap(IBIAS_Y + 1.20)

LINE       = 0.40
RAIL       = 0.60


def hline(cell, y, x0, x1, height=LINE):
    return rect(cell, MET2, x0, y - height / 2, x1, y + height / 2)


def draw(library):
    cell = library.new_cell(NAME)
    dev.ring_and_ground(cell, WIDTH, HEIGHT, RAIL)

    # ---- decoupling capacitor, gate on NBIAS, everything else on AVSS ---------------------------
    row_a = dev.mos(cell, "nfet_lvt", EDGE, ROW_A_Y, DECAP_W, DECAP_L, DECAP_NF)
    row_b = dev.mos(cell, "nfet_lvt", EDGE, ROW_B_Y, DECAP_W, DECAP_L, DECAP_NF)
    bar_a = dev.gate_bar(cell, row_a, list(range(DECAP_NF)), "top")
    bar_b = dev.gate_bar(cell, row_b, list(range(DECAP_NF)), "bottom")
    rect(cell, LI, bar_a[0], bar_a[1], bar_a[2], bar_b[3])

    for index in range(DECAP_NF + 1):
        dev.strip_metal(cell, row_a, index, RING / 2)
        dev.strip_metal(cell, row_b, index, STRAP_Y, "met2")

    # Row B sits over 15 um from the ring, so a tap row joins the ring above it. It stays in li
    # because the NBIAS drop crosses it in met1.
    dev.tap(cell, "p", RING, TAP_B_Y, WIDTH - RING, TAP_B_Y + dev.TAP_H, metal=False)
    hline(cell, STRAP_Y, 0, WIDTH, RAIL)
    for x in (RING / 2, WIDTH - RING / 2):
        via(cell, x, STRAP_Y, "met1", "met2")

    # NBIAS between the bars, out to the left edge
    nbias_y = snap((bar_a[3] + bar_b[1]) / 2)
    nbias_x = row_a.fingers[0]
    via(cell, nbias_x, nbias_y, "li", "met2")
    hline(cell, nbias_y, 0, nbias_x + 0.16)

    # ---- diode with a dummy finger at each end ---------------------------------------------------
    fingers = DIODE_NF + 2
    length = fingers * (DIODE_L + dev.SD) + dev.SD
    diode_x = snap(WIDTH - EDGE - length)
    diode = dev.mos(cell, "nfet_lvt", diode_x, DIODE_Y, DIODE_W, DIODE_L, fingers)
    gate = dev.gate_bar(cell, diode, list(range(1, fingers - 1)), "top")
    dev.dummy_tie(cell, diode, 0, 0, "bottom")
    dev.dummy_tie(cell, diode, fingers - 1, fingers, "bottom")

    drains = [2, 4]
    for index in range(fingers + 1):
        if index in drains:
            dev.strip_metal(cell, diode, index, IBIAS_Y, "met2")
        else:
            dev.strip_metal(cell, diode, index, STRAP_Y, "met2")

    # gate to drain, from the bar over the finger between the two drains
    gate_x = diode.fingers[2]
    gate_y = snap((gate[1] + gate[3]) / 2)
    via(cell, gate_x, gate_y, "li", "met1")
    rect(cell, MET1, gate_x - 0.13, gate_y, gate_x + 0.13, IBIAS_Y)
    via(cell, gate_x, IBIAS_Y, "met1", "met2")

    # ---- filter resistor, IBIAS at its left end and NBIAS at its right --------------------------
    filter_x = snap(RING + 0.80 + dev.RES_HEAD)
    filter_unit = dev.res_high_po(cell, filter_x, FILTER_Y, FILTER_W, FILTER_L)
    (left_x, left_y), (right_x, right_y) = filter_unit.ends

    rect(cell, MET1, left_x - 0.13, left_y, left_x + 0.13, IBIAS_Y)
    via(cell, left_x, IBIAS_Y, "met1", "met2")
    hline(cell, IBIAS_Y, 0, diode.strips[drains[-1]] + 0.16)

    # NBIAS drops in met1 over a gate of row B, clear of its strips
    drop_x = row_b.fingers[min(range(DECAP_NF), key=lambda i: abs(row_b.fingers[i] - right_x))]
    rect(cell, MET1, min(right_x, drop_x) - 0.13, right_y - 0.13, max(right_x, drop_x) + 0.13,
         right_y + 0.13)
    rect(cell, MET1, drop_x - 0.13, nbias_y, drop_x + 0.13, right_y)
    via(cell, drop_x, nbias_y, "li", "met1")

    # ---- ports ----------------------------------------------------------------------------------
    edge = 0.2
    dev.label(cell, MET2, "NBIAS", edge, nbias_y)
    dev.label(cell, MET2, "IBIAS", edge, IBIAS_Y)
    dev.label(cell, MET2, "AVSS", WIDTH / 2, RAIL / 2)
    rect(cell, MET2, 0, HEIGHT - RAIL, 1.0, HEIGHT)
    dev.label(cell, MET2, "AVDD", 0.5, HEIGHT - RAIL / 2)
    return cell


if __name__ == "__main__":
    dev.write_gds(draw(dev.new_library()), ROOT / "build" / "gds")
