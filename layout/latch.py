#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# latch.py                     unawin_latch layout
# ------------------------------------------------------------------------------------------------
"""Draws unawin_latch: StrongARM on the centre line, clock and set chain left, reset chain,
set-reset latch and output inverters right.

Bottom to top: AVSS rail, tail, input pair, n row, contact channel, p row and n-tap under the
AVDD rail. The n and p rows share their gate poly, contacted on four li tracks in the channel.
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import devices as dev  # noqa: E402
from devices import LI, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM, rect, snap, via  # noqa: E402
from preamp import WIDTH  # noqa: E402

ROOT = HERE.parent
NAME = "unawin_latch"

# ------------------------------------------------------------------------------------------------
# Sizes, per finger
# ------------------------------------------------------------------------------------------------

TAIL_W, TAIL_L, TAIL_NF = 1.0, 0.15, 2          # 2 / 2, drain shared in the middle
PAIR_W, PAIR_L          = 2.0, 0.50             # 4 / 2 for each side
CROSS_W, CROSS_L        = 1.0, 0.35
RESET_W, LOGIC_L        = 0.42, 0.15
LOGIC_WN, LOGIC_WP      = 0.42, 0.84

# Input pair with a dummy at each end. Each side keeps its drain between its own two fingers.
PAIR_ORDER = "DAABBD"

# ------------------------------------------------------------------------------------------------
# Floorplan, um from the lower left corner
# ------------------------------------------------------------------------------------------------

RING    = dev.TAP_H
RAIL    = 0.60
LINE    = 0.40
PITCH   = LOGIC_L + dev.SD
XC      = snap(WIDTH / 2)

SETN_Y  = 1.00            # set line under the StrongARM
TAIL_Y  = 1.20
STAIL_Y = 3.10
PAIR_Y  = 3.80
N_Y     = 7.30            # bottom of the cross-coupled n pair
N_TOP   = snap(N_Y + CROSS_W)

# Channel tracks. 0.48 apart so pads on neighbouring gates clear 0.21 diagonally, 0.33 from
# the rows so poly contacts keep 0.19 to n and 0.235 to p diffusion.
EDGE    = 0.33
TRACK   = 0.48
TRACKS  = [snap(N_TOP + EDGE + index * TRACK) for index in range(4)]
P_Y     = snap(TRACKS[-1] + EDGE)
WELL_Y  = snap((N_TOP + P_Y) / 2)

RESET_GAP = snap(CROSS_W - RESET_W + dev.BAR_GAP)     # reset gate bar clears the cross pair
CLOCK_Y   = snap(P_Y + RESET_W + RESET_GAP + dev.BAR_H / 2)
NTAP_Y    = snap(P_Y + 1.95)
WELL_TOP  = snap(NTAP_Y + dev.TAP_H + dev.WELL_ENC)
HEIGHT    = snap(WELL_TOP + 0.30 + RING)
STUB_TOP  = snap(NTAP_Y - 0.25)

BAND_TAP_Y = snap(N_TOP - LOGIC_WN - 0.38 - dev.TAP_H)
WELL_X     = RING + 0.30

# StrongARM columns, from the centre line
CROSS_IN  = 1.05          # dip, din and the inner AVDD strips
CROSS_OUT = snap(CROSS_IN + CROSS_L + dev.SD)
RESET_OUT = snap(CROSS_OUT + dev.SD + 0.32)
PIN_X     = 1.75          # INP and INN leave their gate bars
RISER_X   = 3.20          # and rise outside the StrongARM

# Logic islands, left edges
CK1_X, CK2_X, BS_X = 2.93, 4.16, 5.68
BR_X, RST_X, SET_X = 13.80, 15.47, 17.58
CLK_X   = 2.60            # CLK drops to met2 here
SETN_X  = 19.55           # set line rises here


def hline(cell, y, x0, x1, height=LINE, layer=MET2):
    return rect(cell, layer, x0, y - height / 2, x1, y + height / 2)


def vline(cell, x, y0, y1, width=dev.STRIP_M1, layer=MET1):
    return rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


def track(cell, index, x0, x1):
    y = TRACKS[index]
    return rect(cell, LI, x0, y - dev.CUT / 2, x1, y + dev.CUT / 2)


def gate(cell, x, index):
    """Poly contact on a logic gate in the channel."""
    return dev.poly_contact(cell, x, TRACKS[index], npc=False)


def tie(cell, x, index):
    """Mcon from a channel track up to the met1 line at x."""
    via(cell, x, TRACKS[index], "li", "met1")


def column(cell, x, nf, wn, wp, l=LOGIC_L):
    """n and p transistors on common poly, n below the channel and p above it."""
    nmos = dev.mos(cell, "nfet", x, N_TOP - wn, wn, l, nf)
    pmos = dev.mos(cell, "pfet", x, P_Y, wp, l, nf)
    for centre in nmos.fingers:
        rect(cell, POLY, centre - l / 2, N_TOP, centre + l / 2, P_Y)
    return nmos, pmos


def middle(device):
    return snap((device.bottom + device.top) / 2)


def to_avss(cell, device, index):
    """Source strip down to the tap row in li."""
    x = device.strips[index]
    rect(cell, LI, x - dev.CUT / 2, BAND_TAP_Y + dev.TAP_H - 0.05, x + dev.CUT / 2,
         device.bottom + 0.1)


def to_avdd(cell, device, index):
    """Source strip up to the n-tap in met1."""
    vline(cell, device.strips[index], middle(device), NTAP_Y + dev.TAP_H / 2)


def drain(cell, nmos, pmos, index, n_to=None, p_to=None):
    """Met1 from an n strip and a p strip into the channel, joined unless both ends are given."""
    x = nmos.strips[index]
    if n_to is None and p_to is None:
        vline(cell, x, middle(nmos), middle(pmos))
        return
    if n_to is not None:
        vline(cell, x, middle(nmos), n_to + dev.STRIP_M1 / 2)
    if p_to is not None:
        vline(cell, x, p_to - dev.STRIP_M1 / 2, middle(pmos))


def draw(library):
    cell = library.new_cell(NAME)

    # ---- guard ring, rails and wells -----------------------------------------------------------
    dev.ring_and_ground(cell, WIDTH, HEIGHT, RAIL)

    rect(cell, NWELL, WELL_X, WELL_Y, WIDTH - WELL_X, WELL_TOP)
    ntap_x0, ntap_x1 = WELL_X + dev.WELL_ENC, WIDTH - WELL_X - dev.WELL_ENC
    dev.tap(cell, "n", ntap_x0, NTAP_Y, ntap_x1, NTAP_Y + dev.TAP_H)
    rect(cell, MET2, 0, NTAP_Y, WIDTH, HEIGHT)
    for x in dev.cut_row(ntap_x0, ntap_x1, 0.15, 0.6, 0.3):
        via(cell, x, NTAP_Y + dev.TAP_H / 2, "met1", "met2")

    # ---- tail -----------------------------------------------------------------------------------
    length = TAIL_NF * (TAIL_L + dev.SD) + dev.SD
    tail = dev.mos(cell, "nfet", XC - length / 2, TAIL_Y, TAIL_W, TAIL_L, TAIL_NF)
    clock_bar = dev.gate_bar(cell, tail, [0, 1], "top")
    dev.strip_metal(cell, tail, 0, RING / 2)
    dev.strip_metal(cell, tail, 2, RING / 2)
    dev.strip_metal(cell, tail, 1, STAIL_Y)

    tail_feed_x = snap(XC - 2.90)
    tail_feed_y = snap((clock_bar[1] + clock_bar[3]) / 2)
    rect(cell, LI, tail_feed_x - 0.145, clock_bar[1], clock_bar[0] + 0.1, clock_bar[3])
    via(cell, tail_feed_x, tail_feed_y, "li", "met1")

    # ---- input pair -----------------------------------------------------------------------------
    fingers = len(PAIR_ORDER)
    length = fingers * (PAIR_L + dev.SD) + dev.SD
    pair = dev.mos(cell, "nfet", XC - length / 2, PAIR_Y, PAIR_W, PAIR_L, fingers)
    a_fingers = [index for index, kind in enumerate(PAIR_ORDER) if kind == "A"]
    b_fingers = [index for index, kind in enumerate(PAIR_ORDER) if kind == "B"]
    inp_bar = dev.gate_bar(cell, pair, a_fingers, "top")
    inn_bar = dev.gate_bar(cell, pair, b_fingers, "top")
    # dummy_tie stops its li 0.1 into the diffusion, short of the first licon on a 2 um finger,
    # so carry it on to the strip
    for finger, strip in ((0, 0), (fingers - 1, fingers)):
        dev.dummy_tie(cell, pair, finger, strip, "bottom")
        x = pair.strips[strip]
        rect(cell, LI, x - dev.CUT / 2, pair.bottom, x + dev.CUT / 2, middle(pair))

    for index in (0, 1, 3, 5, 6):
        dev.strip_metal(cell, pair, index, STAIL_Y)
    hline(cell, STAIL_Y, pair.strips[0] - 0.13, pair.strips[-1] + 0.13, 0.30, MET1)

    # Inputs rise beside the StrongARM rather than over latn and latp, to keep the
    # regenerating nodes off the preamp outputs.
    pin_y = snap((inp_bar[1] + inp_bar[3]) / 2)
    for bar, side, name in ((inp_bar, -1, "INP"), (inn_bar, 1, "INN")):
        x, riser = XC + side * PIN_X, XC + side * RISER_X
        rect(cell, LI, min(bar[0], x - 0.145), bar[1], max(bar[2], x + 0.145), bar[3])
        via(cell, x, pin_y, "li", "met2")
        hline(cell, pin_y, min(x, riser) - 0.2, max(x, riser) + 0.2)
        rect(cell, MET2, riser - 0.2, pin_y - 0.2, riser + 0.2, STUB_TOP)
        dev.label(cell, MET2, name, riser, STUB_TOP - 0.2)

    # ---- cross-coupled pairs --------------------------------------------------------------------
    # Two inverter columns: drains latn and latp outside, sources dip, din and AVDD inside.
    n_left = dev.mos(cell, "nfet", XC - CROSS_OUT - dev.SD / 2, N_Y, CROSS_W, CROSS_L, 1)
    n_right = dev.mos(cell, "nfet", XC + CROSS_IN - dev.SD / 2, N_Y, CROSS_W, CROSS_L, 1)
    p_left = dev.mos(cell, "pfet_lvt", XC - CROSS_OUT - dev.SD / 2, P_Y, CROSS_W, CROSS_L, 1)
    p_right = dev.mos(cell, "pfet_lvt", XC + CROSS_IN - dev.SD / 2, P_Y, CROSS_W, CROSS_L, 1)
    for device in (n_left, n_right):
        x = device.fingers[0]
        rect(cell, POLY, x - CROSS_L / 2, N_TOP, x + CROSS_L / 2, P_Y)

    latn_x, latp_x = n_left.strips[0], n_right.strips[1]
    gate_l, gate_r = n_left.fingers[0], n_right.fingers[0]
    vline(cell, latn_x, middle(n_left), middle(p_left))
    vline(cell, latp_x, middle(n_right), middle(p_right))
    to_avdd(cell, p_left, 1)
    to_avdd(cell, p_right, 0)

    # drains of the pair up into the cross pair sources
    for pair_strip, x in ((2, XC - CROSS_IN), (4, XC + CROSS_IN)):
        x0, x1 = sorted((pair.strips[pair_strip], x))
        rect(cell, MET1, x0 - 0.13, middle(pair), x1 + 0.13, middle(n_left))

    # ---- reset pfets ----------------------------------------------------------------------------
    length = 2 * PITCH + dev.SD
    reset_mid = dev.mos(cell, "pfet", XC - length / 2, P_Y, RESET_W, LOGIC_L, 2)
    left_x, right_x = XC - RESET_OUT - PITCH - dev.SD / 2, XC + RESET_OUT - dev.SD / 2
    reset_left = dev.mos(cell, "pfet", left_x, P_Y, RESET_W, LOGIC_L, 1)
    reset_right = dev.mos(cell, "pfet", right_x, P_Y, RESET_W, LOGIC_L, 1)
    dev.gate_bar(cell, reset_mid, [0, 1], "top", RESET_GAP)
    for device in (reset_left, reset_right):
        x = device.fingers[0]
        rect(cell, POLY, x - LOGIC_L / 2, device.top, x + LOGIC_L / 2, CLOCK_Y)
        dev.poly_contact(cell, x, CLOCK_Y)
    to_avdd(cell, reset_mid, 1)
    to_avdd(cell, reset_left, 0)
    to_avdd(cell, reset_right, 1)

    # dip and din over to the middle reset pfets on track 2
    for source, target in ((XC - CROSS_IN, reset_mid.strips[0]),
                           (XC + CROSS_IN, reset_mid.strips[2])):
        vline(cell, source, middle(n_left), TRACKS[2] + 0.13)
        x0, x1 = sorted((source, target))
        rect(cell, MET1, x0 - 0.13, TRACKS[2] - 0.13, x1 + 0.13, TRACKS[2] + 0.13)
        vline(cell, target, TRACKS[2] - 0.13, middle(reset_mid))

    # ---- logic, left: clock buffer and set chain ------------------------------------------------
    ck1_n, ck1_p = column(cell, CK1_X, 1, LOGIC_WN, LOGIC_WP)
    ck2_n, ck2_p = column(cell, CK2_X, 1, LOGIC_WN, LOGIC_WP)
    bs_n, bs_p = column(cell, BS_X, 2, LOGIC_WN, LOGIC_WP)

    # ---- logic, right: reset chain, set-reset latch, outputs ------------------------------------
    br_n, br_p = column(cell, BR_X, 2, LOGIC_WN, LOGIC_WP)
    rst_n, rst_p = column(cell, RST_X, 3, LOGIC_WN, LOGIC_WP)
    set_n, set_p = column(cell, SET_X, 3, LOGIC_WN, LOGIC_WP)

    # ---- supplies of the logic ------------------------------------------------------------------
    for nmos, strips in ((ck1_n, [0]), (ck2_n, [0]), (bs_n, [1]), (br_n, [1]), (rst_n, [2]),
                         (set_n, [1])):
        for index in strips:
            to_avss(cell, nmos, index)
    for pmos, strips in ((ck1_p, [0]), (ck2_p, [0]), (bs_p, [1]), (br_p, [1]), (rst_p, [0, 2]),
                         (set_p, [1, 3])):
        for index in strips:
            to_avdd(cell, pmos, index)

    dev.tap(cell, "p", RING, BAND_TAP_Y, bs_n.right, BAND_TAP_Y + dev.TAP_H, metal=False)
    dev.tap(cell, "p", br_n.left, BAND_TAP_Y, WIDTH - RING, BAND_TAP_Y + dev.TAP_H, metal=False)

    # One implant over each row, because the gaps between islands are under the nsdm and psdm
    # space. One npc over the channel for the same reason.
    for x0, x1 in ((ck1_n.left, bs_n.right), (br_n.left, set_n.right)):
        rect(cell, NSDM, x0 - dev.IMPLANT_ENC, N_TOP - LOGIC_WN - dev.IMPLANT_ENC,
             x1 + dev.IMPLANT_ENC, N_TOP + dev.IMPLANT_ENC)
    rect(cell, PSDM, ck1_p.left - dev.IMPLANT_ENC, P_Y - dev.IMPLANT_ENC,
         set_p.right + dev.IMPLANT_ENC, P_Y + CROSS_W + dev.IMPLANT_ENC)
    rect(cell, NPC, ck1_n.left - 0.4, N_TOP + 0.12, set_n.right + 0.1, P_Y - 0.12)

    # ---- channel: cross coupling ----------------------------------------------------------------
    # latp to the left gates on track 3, latn to the right gates on track 1
    dev.poly_contact(cell, gate_l, TRACKS[3], npc=False)
    dev.poly_contact(cell, gate_r, TRACKS[1], npc=False)
    tie(cell, latp_x, 3)
    tie(cell, latn_x, 1)
    track(cell, 3, gate_l - 0.165, br_n.fingers[0] + 0.165)
    track(cell, 1, bs_n.fingers[1] - 0.165, gate_r + 0.165)
    for device, index, level in ((reset_left, 1, 1), (reset_right, 0, 3)):
        x = device.strips[index]
        rect(cell, LI, x - dev.CUT / 2, TRACKS[level], x + dev.CUT / 2, device.bottom + 0.1)

    # ---- channel: clock buffer ------------------------------------------------------------------
    gate(cell, ck1_n.fingers[0], 0)
    track(cell, 0, CLK_X - 0.145, ck1_n.fingers[0])
    via(cell, CLK_X, TRACKS[0], "li", "met2")
    hline(cell, TRACKS[0], 0.1, CLK_X + 0.16)

    drain(cell, ck1_n, ck1_p, 1)
    tie(cell, ck1_n.strips[1], 2)
    gate(cell, ck2_n.fingers[0], 2)
    track(cell, 2, ck1_n.strips[1], ck2_n.fingers[0])
    drain(cell, ck2_n, ck2_p, 1)

    # clki down to the tail and up to the reset gates
    x = ck2_n.strips[1]
    vline(cell, x, tail_feed_y - 0.145, middle(ck2_n))
    hline(cell, tail_feed_y, x - 0.13, tail_feed_x, 0.29, MET1)
    vline(cell, x, middle(ck2_p), CLOCK_Y)
    via(cell, x, CLOCK_Y, "li", "met1")
    rect(cell, LI, x, CLOCK_Y - dev.CUT / 2, reset_right.fingers[0] + 0.165, CLOCK_Y + dev.CUT / 2)

    # ---- channel: set chain ---------------------------------------------------------------------
    gate(cell, bs_n.fingers[1], 1)
    gate(cell, bs_n.fingers[0], 3)
    drain(cell, bs_n, bs_p, 2)
    tie(cell, bs_n.strips[2], 3)
    track(cell, 3, bs_n.fingers[0] - 0.165, bs_n.strips[2])
    drain(cell, bs_n, bs_p, 0)

    # setn drops to met2 under the row and runs along the bottom to the right side
    x = bs_n.strips[0]
    drop_y = snap(BAND_TAP_Y + dev.TAP_H + 0.08)
    vline(cell, x, drop_y - 0.16, middle(bs_n))
    via(cell, x, drop_y, "met1", "met2")
    rect(cell, MET2, x - 0.2, SETN_Y - LINE / 2, x + 0.2, drop_y)
    hline(cell, SETN_Y, x - 0.2, SETN_X + 0.2)
    rect(cell, MET2, SETN_X - 0.2, SETN_Y - LINE / 2, SETN_X + 0.2, TRACKS[0])
    via(cell, SETN_X, TRACKS[0], "li", "met2")

    # ---- channel: reset chain -------------------------------------------------------------------
    gate(cell, br_n.fingers[0], 3)
    gate(cell, br_n.fingers[1], 1)
    drain(cell, br_n, br_p, 0)
    tie(cell, br_n.strips[0], 1)
    track(cell, 1, br_n.strips[0], br_n.fingers[1] + 0.165)
    drain(cell, br_n, br_p, 2)
    tie(cell, br_n.strips[2], 0)
    track(cell, 0, br_n.strips[2], rst_n.fingers[0] + 0.165)

    # ---- channel: set-reset latch ---------------------------------------------------------------
    # reset side: qrst on n strip 0 and p strip 1, Q on strip 3
    gate(cell, rst_n.fingers[0], 0)
    gate(cell, rst_n.fingers[1], 1)
    gate(cell, rst_n.fingers[2], 2)
    drain(cell, rst_n, rst_p, 0, n_to=TRACKS[0])
    drain(cell, rst_n, rst_p, 1, p_to=TRACKS[0])
    hline(cell, TRACKS[0], rst_n.strips[0] - 0.13, rst_n.strips[1] + 0.13, dev.STRIP_M1, MET1)
    drain(cell, rst_n, rst_p, 3)

    # set side, mirrored: QB on strip 0, qset on n strip 3 and p strip 2
    gate(cell, set_n.fingers[0], 1)
    gate(cell, set_n.fingers[1], 2)
    gate(cell, set_n.fingers[2], 0)
    drain(cell, set_n, set_p, 3, n_to=TRACKS[0])
    drain(cell, set_n, set_p, 2, p_to=TRACKS[0])
    hline(cell, TRACKS[0], set_n.strips[2] - 0.13, set_n.strips[3] + 0.13, dev.STRIP_M1, MET1)
    drain(cell, set_n, set_p, 0)

    tie(cell, rst_n.strips[1], 2)
    track(cell, 2, rst_n.strips[1], set_n.fingers[1] + 0.165)
    tie(cell, set_n.strips[2], 1)
    track(cell, 1, rst_n.fingers[1] - 0.165, set_n.strips[2])
    track(cell, 0, set_n.fingers[2] - 0.165, SETN_X)

    # ---- outputs --------------------------------------------------------------------------------
    q_y = snap(P_Y + LOGIC_WP / 2)
    qb_y = TRACKS[2]
    via(cell, rst_n.strips[3], q_y, "met1", "met2")
    hline(cell, q_y, rst_n.strips[3] - 0.16, WIDTH - 0.1)
    via(cell, set_n.strips[0], qb_y, "met1", "met2")
    hline(cell, qb_y, set_n.strips[0] - 0.16, WIDTH - 0.1)

    # ---- ports ----------------------------------------------------------------------------------
    edge = 0.3
    dev.label(cell, MET2, "CLK", edge, TRACKS[0])
    dev.label(cell, MET2, "Q", WIDTH - edge, q_y)
    dev.label(cell, MET2, "QB", WIDTH - edge, qb_y)
    dev.label_rails(cell, WIDTH, HEIGHT, RAIL)
    return cell


if __name__ == "__main__":
    dev.write_gds(draw(dev.new_library()), ROOT / "build" / "gds")
