#!/usr/bin/env python3
# ==============================================================================
# comparator.py    Layout of the StrongARM comparator
# ==============================================================================
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import (BOUNDARY, DIFF, LI, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY, PSDM,
                     finger_row, label, mcon_column, mos, rect, tap, via_pad, write_block)

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "comparator.gds"
PICTURE = ROOT / "layout" / "comparator.png"

# ---- routing (um) ----------------------------------------------------------------------
STRAP = 0.32            # met2 strap, as wide as a via pad
TRACK = 0.50            # strap pitch
TRUNK = 0.40            # met3 and met4 trunks
STUB = 0.23             # met1 over one mcon or one contact column
BAR_TRACK = 0.55        # gate bar centre to the first track
BAR_OFFSET = 0.325      # diffusion edge to gate bar centre
TAP_WIDTH = 0.41
TAP_GAP = 0.35          # diffusion to a tap of the other implant
RAIL = 0.40             # met1 over a tap rail
JOIN = 0.10             # diffusion added between two joined devices, for mcon spacing

# ---- floor plan (um) ---------------------------------------------------------------------
EDGE = 6.6              # half width of the cell
WELL_TAP_X = 5.85       # inner edge of the well taps beside the pair
SUPPLY_X = 6.055        # vdd (left) and vss (right) met4 straps, over the well taps
XP_X = 4.0              # xp and xn trunks, mirrored, over the end columns of the pair
LAT_X = 1.6             # latp and latn trunks through the latch, mirrored
STAGE_X = 4.9           # latp and latn trunks into the output stage
CLOCK_X = 2.0           # gate of the clock inverter
PAIR_METAL = 3.5        # half height of met1 on the pair's contact columns
LATCH_W = 4.0           # finger width of the latch PMOS
LATCH_L = 0.35
LATCH_GAP = 0.7         # between the two units of a latch PMOS row
DUMMY_GAP = 0.4
LATCH_TRACK = 0.7       # latp and latn gate tracks of the latch PMOS, apart to cut their coupling
N_TRACK = 0.6
RESET_X = 2.35          # inner edge of the reset switches
CANCEL_X = 5.0          # tailb met4 trunks, mirrored, over the cancelling fingers
CANCEL_W = 8.0          # finger width of the cancelling devices at the ends of the pair rows
TAILB_N_X = -3.3        # left edge of the tailb pull-down
TAILB_P_X = -4.5        # left edge of the tailb pull-up


# ---- drawing helpers ---------------------------------------------------------------------
def hline(cell, layer, x0, x1, y, width=STRAP, square=False):
    end = width / 2 if square else 0
    rect(cell, layer, min(x0, x1) - end, y - width / 2, max(x0, x1) + end, y + width / 2)


def vline(cell, layer, x, y0, y1, width=STUB, square=False):
    end = width / 2 if square else 0
    rect(cell, layer, x - width / 2, min(y0, y1) - end, x + width / 2, max(y0, y1) + end)


def strap(cell, xs, y, trunk=None):
    """A met2 strap over the columns at xs, reaching a met3 trunk at x = trunk."""
    ends = list(xs) + ([trunk] if trunk is not None else [])
    hline(cell, MET2, min(ends), max(ends), y)
    for x in xs:
        via_pad(cell, x, y, MET1, MET2)
    if trunk is not None:
        via_pad(cell, trunk, y, MET2, MET3)


def supply_drop(cell, x, y):
    """Via stack from a met1 rail to a met4 supply strap."""
    via_pad(cell, x, y, MET1, MET4)
    rect(cell, MET3, x - 0.19, y - 0.35, x + 0.19, y + 0.35)


def tailb_drop(cell, x, y, bottom):
    """Via stack from bottom metal to a tailb met4 trunk, with met3 of least area."""
    via_pad(cell, x, y, bottom, MET4)
    rect(cell, MET3, x - 0.19, y - 0.35, x + 0.19, y + 0.35)


def middle(box):
    return (box[1] + box[3]) / 2


def centre(device):
    return (device.gates[0][0] + device.gates[0][1]) / 2


def gate_stub(cell, x, box, y_to):
    """An mcon on the li of a gate bar at x, met1 from it to a via at y_to."""
    yc = middle(box)
    rect(cell, MCON, x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
    vline(cell, MET1, x, min(yc - 0.145, y_to), max(yc + 0.145, y_to))
    via_pad(cell, x, y_to, MET1, MET2)


def tie_dummy(cell, device, side):
    """Joins the gate bar of a single-finger dummy to both of its columns."""
    box = device.gate_bar[side]
    x0, x1 = device.columns[0], device.columns[-1]
    y_bar = box[3] if side == "top" else box[1]
    for x in (x0, x1):
        rect(cell, LI, x - 0.085, (device.diff[1] + device.diff[3]) / 2, x + 0.085, y_bar)
    rect(cell, LI, x0 - 0.085, box[1], x1 + 0.085, box[3])
    rect(cell, MET1, x0 - 0.115, device.column_metal[0], x1 + 0.115, device.column_metal[0] + 0.3)


def implant(cell, layer, boxes, margin):
    x0 = min(b[0] for b in boxes) - margin
    y0 = min(b[1] for b in boxes) - margin
    x1 = max(b[2] for b in boxes) + margin
    y1 = max(b[3] for b in boxes) + margin
    rect(cell, layer, x0, y0, x1, y1)


def rail(cell, kind, x0, x1, yc):
    """Horizontal tap strip centred on yc with wide met1 along it."""
    tap(cell, x0, yc - TAP_WIDTH / 2, x1, yc + TAP_WIDTH / 2, kind)
    hline(cell, LI, x0 + 0.05, x1 - 0.05, yc, 0.17)
    hline(cell, MET1, x0, x1, yc, RAIL)


# ---- rows ------------------------------------------------------------------------------------
def chain(cell, x, y, kind, width, length, count, side):
    """Single-finger devices left to right, every gate bar on one side.

    Neighbours share a widened column, so that their bars fit side by side at
    the 0.15 um length, where a plain finger row must alternate them.
    """
    devices = []
    step = 0.6 + length + JOIN
    for k in range(count):
        device = mos(cell, x + k * step, y, kind, width, length, 1, gate=side, implant=False)
        if k:
            left, right = devices[-1].columns[-1], device.columns[0]
            low, high = device.column_metal
            rect(cell, DIFF, left + 0.15, y, right - 0.15, y + width)
            rect(cell, LI, left, low + 0.1, right, high - 0.1)
            rect(cell, MET1, left - 0.115, low, right + 0.115, high)
        devices.append(device)
    return devices


def pair_row(cell, x, y, names, side):
    """Input pair row: runs of like fingers as abutting devices, 12 um fingers.

    The columns carry met1 only over the middle 7 um, which holds every strap,
    to keep the drain columns' coupling to the source columns down. Returns the
    column centres and a (name, li box) for each gate bar.
    """
    pitch = 0.8
    runs, start = [], 0
    for k in range(1, len(names) + 1):
        if k == len(names) or names[k] != names[start]:
            runs.append((names[start], start, k - 1))
            start = k
    bars = []
    for name, first, last in runs:
        device = mos(cell, x + first * pitch, y, "p", 12, 0.5, last - first + 1, gate=side, metal=False,
                     implant=False)
        bars.append((name, device.gate_bar[side]))

    # the runs' npc strips lie closer than their spacing, so one covers all
    boxes = [box for _, box in bars]
    rect(cell, NPC, boxes[0][0] - 0.02, boxes[0][1] - 0.1, boxes[-1][2] + 0.02, boxes[0][3] + 0.1)
    columns = [x + 0.15 + k * pitch for k in range(len(names) + 1)]
    for xc in columns:
        mcon_column(cell, xc, y + 6 - PAIR_METAL, y + 6 + PAIR_METAL)
    diff = (x, y, x + len(names) * pitch + 0.3, y + 12)
    return columns, bars, diff


# ---- output stage ------------------------------------------------------------------------------
def output_stage(cell, y_top, lat_x=STAGE_X, reach=EDGE - 0.3):
    """Output inverters, SR latch and flag gate below y_top, centred on x = 0.

    latp and latn arrive on met3 at -lat_x and +lat_x from above. The vss rail
    runs right and the vdd rail left, both in met1 to x = +-reach. Returns the
    bottom of the stage and the pins: each name maps to (layer, x, y).
    """
    pins = {}
    step = 0.75 + JOIN
    lane = [-4.3] + [step * (k - 3.5) for k in range(8)] + [4.3]

    # ---- substrate rail and NMOS row ----
    y_rail = y_top - 0.4
    rail(cell, "p", -5.0, 5.0, y_rail)
    hline(cell, MET1, 5.0, reach, y_rail, RAIL)
    pins["vss"] = (MET1, reach, y_rail)
    n_bottom = y_rail - TAP_WIDTH / 2 - TAP_GAP - 2.0
    bufpn = mos(cell, lane[0] - 0.375, n_bottom, "n", 1.5, 0.15, 1, gate="bottom", implant=False)
    bufnn = mos(cell, lane[9] - 0.375, n_bottom, "n", 1.5, 0.15, 1, gate="bottom", implant=False)
    logic = chain(cell, lane[1] - 0.375, n_bottom, "n", 2, 0.15, 8, "bottom")
    implant(cell, NSDM, [bufpn.diff, bufnn.diff, logic[0].diff, logic[-1].diff], 0.125)

    # vss columns up to the rail
    for x in (bufpn.columns[0], bufnn.columns[1]):
        vline(cell, MET1, x, bufpn.column_metal[1] - 0.1, y_rail)
    for left, right in ((1, 2), (5, 6)):
        x = (logic[left].columns[1] + logic[right].columns[0]) / 2
        vline(cell, MET1, x, logic[0].column_metal[1] - 0.1, y_rail, 0.45)

    # ---- PMOS row ----
    n_bar = n_bottom - BAR_OFFSET
    tracks = [n_bar - BAR_TRACK - TRACK * k for k in range(4)]
    p_bar = tracks[-1] - BAR_TRACK
    p_top = p_bar - BAR_OFFSET
    bufpp = mos(cell, lane[0] - 0.475, p_top - 2, "p", 2, 0.35, 1, gate="top", implant=False)
    bufnp = mos(cell, lane[9] - 0.475, p_top - 2, "p", 2, 0.35, 1, gate="top", implant=False)
    set_pull = chain(cell, lane[1] - 0.375, p_top - 2, "p", 2, 0.15, 2, "top")
    flag_pull = chain(cell, lane[4] - 0.375, p_top - 4, "p", 4, 0.15, 2, "top")
    reset_pull = chain(cell, lane[7] - 0.375, p_top - 2, "p", 2, 0.15, 2, "top")
    implant(cell, PSDM, [bufpp.diff, bufnp.diff, flag_pull[0].diff, flag_pull[1].diff], 0.125)
    for device in (bufpp, bufnp):
        implant(cell, LVTN, [device.diff], 0.18)

    # ---- well rail and vdd columns ----
    y_well = p_top - 4 - TAP_GAP - TAP_WIDTH / 2
    rail(cell, "n", -5.0, 5.0, y_well)
    hline(cell, MET1, -reach, -5.0, y_well, RAIL)
    pins["vdd"] = (MET1, -reach, y_well)
    rect(cell, NWELL, -5.4, y_well - TAP_WIDTH / 2 - 0.3, 5.4, tracks[1])
    for device, column in ((bufpp, 0), (bufnp, 1), (set_pull[0], 0), (set_pull[1], 1),
                           (reset_pull[0], 0), (reset_pull[1], 1), (flag_pull[0], 0), (flag_pull[1], 1)):
        vline(cell, MET1, device.columns[column], y_well, device.column_metal[0] + 0.1)

    # ---- gate lanes ----
    # Each lane joins the NMOS and PMOS gates above one another in met1.
    nets = ["latp", "setb", "outn", "resetb", "setb", "resetb", "setb", "outp", "resetb", "latn"]
    level = {"setb": 0, "outp": 1, "outn": 2, "resetb": 3, "latp": 1, "latn": 1}
    n_gates = [bufpn] + logic + [bufnn]
    p_gates = {0: bufpp, 1: set_pull[0], 2: set_pull[1], 4: flag_pull[0], 5: flag_pull[1],
               7: reset_pull[0], 8: reset_pull[1], 9: bufnp}
    for k, x in enumerate(lane):
        y_track = tracks[level[nets[k]]]
        gate_stub(cell, x, n_gates[k].gate_bar["bottom"], y_track)
        if k in p_gates:
            gate_stub(cell, x, p_gates[k].gate_bar["top"], y_track)

    # ---- inputs from the latch ----
    for sign, x in ((-1, lane[0]), (1, lane[9])):
        hline(cell, MET2, sign * lat_x, x, tracks[1])
        via_pad(cell, sign * lat_x, tracks[1], MET2, MET3)
    pins["latp"] = (MET3, -lat_x, tracks[1])
    pins["latn"] = (MET3, lat_x, tracks[1])

    # ---- set and reset ----
    n_mid = n_bottom + 1.0
    p_mid = p_top - 1.0
    for sign, n_device, p_device, track, far in ((-1, bufpn, bufpp, 0, lane[6]), (1, bufnn, bufnp, 3, lane[3])):
        n_x = n_device.columns[1] if sign < 0 else n_device.columns[0]
        p_x = p_device.columns[1] if sign < 0 else p_device.columns[0]
        x = (n_x + p_x) / 2
        via_pad(cell, n_x, n_bottom + 0.75, MET1, MET3)
        via_pad(cell, p_x, p_mid, MET1, MET3)
        vline(cell, MET3, x, n_bottom + 0.75, p_mid, 0.3)
        via_pad(cell, x, tracks[track], MET2, MET3)
        hline(cell, MET2, x, far, tracks[track])

    # ---- outputs ----
    y_bottom = y_well - TAP_WIDTH / 2 - 0.5
    outputs = (("outp", logic[0].columns[0], (set_pull[0].columns[1] + set_pull[1].columns[0]) / 2, 1, lane[7]),
               ("outn", logic[7].columns[1], (reset_pull[0].columns[1] + reset_pull[1].columns[0]) / 2, 2, lane[2]))
    for name, n_x, p_x, track, far in outputs:
        via_pad(cell, n_x, n_mid, MET1, MET3)
        via_pad(cell, p_x, p_mid, MET1, MET3)
        vline(cell, MET3, n_x, n_mid, tracks[track], TRUNK, square=True)
        hline(cell, MET3, n_x, p_x, tracks[track], TRUNK, square=True)
        vline(cell, MET3, p_x, tracks[track], y_bottom, TRUNK)
        via_pad(cell, n_x, tracks[track], MET2, MET3)
        hline(cell, MET2, n_x, far, tracks[track])
        pins[name] = (MET3, p_x, y_bottom + 0.3)

    # ---- flag ----
    via_pad(cell, 0, n_mid, MET1, MET3)
    via_pad(cell, 0, p_top - 2.0, MET1, MET3)
    vline(cell, MET3, 0, n_mid, y_bottom, TRUNK)
    pins["flag"] = (MET3, 0, y_bottom + 0.3)
    return y_bottom, pins


# ---- comparator ------------------------------------------------------------------------------
def comparator(cell):
    ports = {}
    xp_levels = []

    # ---- clamp and clock inverter NMOS ----
    y_rail = -0.4
    rail(cell, "p", -3.6, 3.5, y_rail)
    hline(cell, MET1, 3.5, SUPPLY_X, y_rail, RAIL)
    supply_drop(cell, SUPPLY_X, y_rail)
    a_bottom = y_rail - TAP_WIDTH / 2 - TAP_GAP - 3.0
    clamp = finger_row(cell, -0.6, a_bottom, "n", 1, 0.15, ["clamp", "clamp"], {"clamp": "bottom"},
                       implant=False)
    clock_n = mos(cell, CLOCK_X - 0.375, a_bottom, "n", 3, 0.15, 1, gate="bottom", implant=False)
    tailb_n = finger_row(cell, TAILB_N_X, a_bottom, "n", 2.5, 0.15, ["tailb"] * 4, {"tailb": "bottom"},
                         implant=False)
    implant(cell, NSDM, [clamp.diff, clock_n.diff, tailb_n.diff], 0.125)
    for x in (clamp.columns[0], clamp.columns[2], clock_n.columns[1]):
        vline(cell, MET1, x, clamp.column_metal[1] - 0.1, y_rail)
    for x in tailb_n.columns[::2]:
        vline(cell, MET1, x, tailb_n.column_metal[1] - 0.1, y_rail)

    # ---- clock and tail tracks ----
    clkb_y = a_bottom - BAR_OFFSET - BAR_TRACK
    clk_y = clkb_y - TRACK
    tail_y = clk_y - TRACK
    b_top = tail_y - BAR_TRACK - BAR_OFFSET

    # ---- tail, clock inverter and tailb pull-up PMOS ----
    tail = finger_row(cell, -0.6, b_top - 5, "p", 5, 0.15, ["tail", "tail"], {"tail": "top"}, implant=False)
    clock_p = mos(cell, CLOCK_X - 0.375, b_top - 6, "p", 6, 0.15, 1, gate="top", implant=False)
    tailb_p = mos(cell, TAILB_P_X, b_top - 3, "p", 3, 0.15, 1, gate="top", implant=False)
    implant(cell, PSDM, [tail.diff, clock_p.diff, tailb_p.diff], 0.125)
    well_top = b_top + 1.0

    gate_stub(cell, 0, clamp.bars[0][2], clkb_y)
    gate_stub(cell, 0, tail.bars[0][2], clkb_y)
    gate_stub(cell, CLOCK_X, clock_n.gate_bar["bottom"], clk_y)
    gate_stub(cell, CLOCK_X, clock_p.gate_bar["top"], clk_y)
    gate_stub(cell, centre(tailb_p), tailb_p.gate_bar["top"], clk_y)
    hline(cell, MET2, centre(tailb_p), EDGE, clk_y)
    ports["clk"] = (MET2, EDGE - 0.3, clk_y)

    # tailb pull-down gate from the tail trunk on the lowest track
    tailb_gate_x = tailb_n.columns[2]
    gate_stub(cell, tailb_gate_x, tailb_n.bars[0][2], tail_y)
    hline(cell, MET2, tailb_gate_x, 0, tail_y)
    via_pad(cell, 0, tail_y, MET2, MET3)

    # tailb on met4, across the top and down both sides to the cancelling fingers
    tailb_y = a_bottom + 1.25
    strap(cell, tailb_n.columns[1::2], tailb_y)
    hline(cell, MET2, -CANCEL_X, tailb_n.columns[1], tailb_y)
    tailb_drop(cell, -CANCEL_X, tailb_y, MET2)
    hline(cell, MET4, -CANCEL_X, CANCEL_X, tailb_y, TRUNK, square=True)
    pull_up_y = b_top - 1.5
    hline(cell, MET1, -CANCEL_X, tailb_p.columns[0], pull_up_y)
    tailb_drop(cell, -CANCEL_X, pull_up_y, MET1)

    # clkb from the inverter drains on met3 to the tail gate track, then met4 down the middle
    clkb_x = clock_n.columns[0]
    via_pad(cell, clkb_x, a_bottom + 1.5, MET1, MET3)
    via_pad(cell, clkb_x, b_top - 1.0, MET1, MET3)
    vline(cell, MET3, clkb_x, a_bottom + 1.5, b_top - 1.0, TRUNK)
    hline(cell, MET2, 0, clkb_x, clkb_y)
    via_pad(cell, clkb_x, clkb_y, MET2, MET4)
    hline(cell, MET4, 0, clkb_x, clkb_y, TRUNK, square=True)

    # tail node on met3 down the middle
    via_pad(cell, 0, a_bottom + 0.5, MET1, MET3)
    via_pad(cell, 0, b_top - 2.0, MET1, MET3)
    tail_top = a_bottom + 0.5

    # ---- first well rail ----
    rail_1 = b_top - 6 - TAP_GAP - TAP_WIDTH / 2
    for x in (tail.columns[0], tail.columns[2]):
        vline(cell, MET1, x, rail_1, tail.column_metal[0] + 0.1)
    vline(cell, MET1, clock_p.columns[1], rail_1, clock_p.column_metal[0] + 0.1)
    vline(cell, MET1, tailb_p.columns[1], rail_1, tailb_p.column_metal[0] + 0.1)

    # ---- input pair ----
    # Two rows of ten fingers, A BB AA BB AA B and its mirror, so that both
    # devices share one centroid. A is xinn (gate inn, drain xp). The end
    # fingers are the kick cancelling devices, inn on the left and inp on the
    # right in both rows. They are 8 um wide on the gate side, and their poly
    # runs on over the field to the full 12 um, so that the pair's outer
    # fingers keep a full neighbour.
    cancel_levels = []
    pattern = ["n", "p", "p", "n", "n", "p", "p", "n", "n", "p"]
    c1 = rail_1 - TAP_WIDTH / 2 - TAP_GAP - 12
    gate_y = [c1 - BAR_OFFSET - BAR_TRACK - TRACK * k for k in range(4)]
    c2 = gate_y[-1] - BAR_TRACK - BAR_OFFSET - 12
    drain = {"n": "xp", "p": "xn"}
    for index, (y, names) in enumerate(((c1, pattern), (c2, pattern[::-1]))):
        side = "bottom" if index == 0 else "top"
        columns, bars, diff = pair_row(cell, -4.15, y, names, side)
        y_cancel = y if side == "bottom" else y + 12 - CANCEL_W
        cancels = [mos(cell, x, y_cancel, "p", CANCEL_W, 0.5, 1, gate=side, implant=False) for x in (-5.55, 4.45)]
        for finger in cancels:
            x0, x1 = finger.gates[0]
            if side == "bottom":
                rect(cell, POLY, x0, y + CANCEL_W, x1, y + 12 + 0.13)
            else:
                rect(cell, POLY, x0, y - 0.13, x1, y_cancel)
        nets = ["tail" if k % 2 else drain[names[min(k, 9)]] for k in range(11)]

        # straps: tail on three levels, xp and xn between them
        order = ["tail", "xp", "tail", "xn", "tail"] if index == 0 else ["tail", "xn", "tail", "xp", "tail"]
        for step, net in enumerate(order):
            ys = y + 6 + 2 - step
            xs = [x for x, name in zip(columns, nets) if name == net]
            trunk = {"tail": 0, "xp": -XP_X, "xn": XP_X}[net]
            strap(cell, xs, ys, trunk)
            if net != "tail":
                xp_levels.append(ys)
        tail_bottom = y + 6 - 2

        # gate bars to the channel tracks, the upper row to the upper two
        for name, box in bars:
            x = (box[0] + box[2]) / 2
            track = {"n": 0, "p": 1}[name] + 2 * index
            gate_stub(cell, x, box, gate_y[track])
        # cancelling fingers: gate to the inn or inp joint, both columns to tailb
        y_level = y_cancel + (2.0 if side == "bottom" else CANCEL_W - 2.0)
        cancel_levels.append(y_level)
        for finger, sign in zip(cancels, (-1, 1)):
            track = (0 if sign < 0 else 1) + 2 * index
            gate_stub(cell, sign * CANCEL_X, finger.gate_bar[side], gate_y[track])
            hline(cell, MET1, finger.columns[0], finger.columns[1], y_level)
            tailb_drop(cell, sign * CANCEL_X, y_level, MET1)
        boxes = [diff] + [d.diff for d in cancels]
        implant(cell, PSDM, boxes, 0.125)
        implant(cell, LVTN, boxes, 0.18)
    vline(cell, MET3, 0, tail_top, tail_bottom, TRUNK)

    # inn on tracks 0 and 2, inp on 1 and 3, joined beside the rows
    hline(cell, MET2, -EDGE, 3.65, gate_y[0])
    hline(cell, MET2, -CANCEL_X, 3.65, gate_y[2])
    hline(cell, MET2, -3.65, CANCEL_X, gate_y[1])
    hline(cell, MET2, -3.65, EDGE, gate_y[3])
    for x, low, high in ((-CANCEL_X, gate_y[2], gate_y[0]), (CANCEL_X, gate_y[3], gate_y[1])):
        vline(cell, MET1, x, low, high)
        via_pad(cell, x, low, MET1, MET2)
        via_pad(cell, x, high, MET1, MET2)
    for sign in (-1, 1):
        vline(cell, MET4, sign * CANCEL_X, min(cancel_levels), tailb_y, TRUNK, square=True)
    ports["inn"] = (MET2, -EDGE + 0.3, gate_y[0])
    ports["inp"] = (MET2, EDGE - 0.3, gate_y[3])

    # ---- latch PMOS ----
    # A 2x2 quad of two-finger units: xcrossp (A) beside xcrossn (B), then B
    # beside A, with their gate bars facing a channel between the rows.
    rail_2 = c2 - TAP_GAP - TAP_WIDTH / 2
    p1 = rail_2 - TAP_WIDTH / 2 - TAP_GAP - LATCH_W
    latch_y = [p1 - BAR_OFFSET - BAR_TRACK, p1 - BAR_OFFSET - BAR_TRACK - LATCH_TRACK]
    p2 = latch_y[1] - BAR_TRACK - BAR_OFFSET - LATCH_W
    unit = 2 * LATCH_L + 3 * 0.3
    source = {"a": "xp", "b": "xn"}
    drain = {"a": "latp", "b": "latn"}
    trunk = {"xp": -XP_X, "xn": XP_X, "latp": -LAT_X, "latn": LAT_X}
    for index, y in enumerate((p1, p2)):
        side = "bottom" if index == 0 else "top"
        units = {}
        for name, x in zip(("ab" if index == 0 else "ba"), (-LATCH_GAP / 2 - unit, LATCH_GAP / 2)):
            units[name] = mos(cell, x, y, "p", LATCH_W, LATCH_L, 2, gate=side, metal=False, implant=False)
        outer = LATCH_GAP / 2 + unit + DUMMY_GAP
        dummies = [mos(cell, x, y, "p", LATCH_W, LATCH_L, 1, gate=side, implant=False)
                   for x in (-outer - LATCH_L - 0.6, outer)]
        for dummy in dummies:
            tie_dummy(cell, dummy, side)
            end = dummy.columns[0] if dummy.columns[0] < 0 else dummy.columns[1]
            sign = -1 if end < 0 else 1
            hline(cell, MET1, end, sign * (WELL_TAP_X + 0.2), dummy.column_metal[0] + 0.15, 0.3)
        boxes = [units["a"].diff, units["b"].diff] + [d.diff for d in dummies]
        implant(cell, PSDM, boxes, 0.125)
        implant(cell, LVTN, boxes, 0.18)

        # sources and drains, one level a net in the lower row where the straps
        # cross, with latp and latn on the outer two. The columns carry met1
        # only about their own strap, to keep drain to source coupling down.
        mid = y + LATCH_W / 2
        if index == 0:
            levels = {"xp": mid + 0.6, "xn": mid + 0.6, "latp": mid - 0.6, "latn": mid - 0.6}
        else:
            levels = {"latp": mid + 1.2, "xp": mid + 0.4, "xn": mid - 0.4, "latn": mid - 1.2}
        for name in ("a", "b"):
            columns = units[name].columns
            for x, net in zip(columns, (source[name], drain[name], source[name])):
                mcon_column(cell, x, levels[net] - 0.4, levels[net] + 0.4)
            strap(cell, [columns[0], columns[2]], levels[source[name]], trunk[source[name]])
            strap(cell, [columns[1]], levels[drain[name]], trunk[drain[name]])

        # gates, latn on the upper channel track and latp on the lower, with the
        # two long stubs apart on the right-hand bar
        for name in ("a", "b"):
            box = units[name].gate_bar[side]
            x = (box[0] + box[2]) / 2
            track = 0 if name == "a" else 1
            if track != index:
                x += -0.3 if index == 0 else 0.3
            gate_stub(cell, x, box, latch_y[track])
    left, right = -LATCH_GAP / 2 - unit / 2, LATCH_GAP / 2 + unit / 2
    strap(cell, [left, right + 0.3], latch_y[0], LAT_X)
    strap(cell, [right - 0.3, left], latch_y[1], -LAT_X)
    lat_high = p1 + LATCH_W / 2 - 0.6

    # ---- well rails, side taps and the well ----
    rail_3 = p2 - TAP_GAP - TAP_WIDTH / 2
    well_x = WELL_TAP_X + TAP_WIDTH + 0.25
    rect(cell, NWELL, -well_x, rail_3 - TAP_WIDTH / 2 - 0.3, well_x, well_top)
    for y in (rail_1, rail_2, rail_3):
        rail(cell, "n", -(WELL_TAP_X + TAP_WIDTH), WELL_TAP_X + TAP_WIDTH, y)
        supply_drop(cell, -SUPPLY_X, y)
    for sign in (-1, 1):
        x0, x1 = sorted((sign * WELL_TAP_X, sign * (WELL_TAP_X + TAP_WIDTH)))
        for upper, lower in ((rail_1, rail_2), (rail_2, rail_3)):
            tap(cell, x0, lower + TAP_WIDTH / 2, x1, upper - TAP_WIDTH / 2, "n")
        vline(cell, MET1, (x0 + x1) / 2, rail_3, rail_1)
        vline(cell, LI, (x0 + x1) / 2, rail_3, rail_1, 0.17)

    # ---- latch NMOS and reset switches ----
    # Two rows about a substrate rail, each a cross-coupled pair: xlatchp (A)
    # beside xlatchn (B) above the rail, B beside A below it, with a dummy at
    # each end. The reset switches stand beside the upper row.
    pair_width = 2 * 0.75 + JOIN
    n_tracks = [rail_3 - 1.0, rail_3 - 1.0 - N_TRACK]
    n1 = n_tracks[1] - BAR_TRACK - BAR_OFFSET - 1.5
    upper = chain(cell, -pair_width / 2, n1, "n", 1.5, 0.15, 2, "top")
    upper_dummies = [mos(cell, x, n1, "n", 1.5, 0.15, 1, gate="top", implant=False)
                     for x in (-pair_width / 2 - 1.05, pair_width / 2 + 0.3)]
    resets = [finger_row(cell, x, n1, "n", 2, 0.15, ["r", "r"], {"r": "top"}, implant=False)
              for x in (-RESET_X - 1.2, RESET_X)]
    boxes = [upper[0].diff, upper[1].diff] + [d.diff for d in upper_dummies]
    implant(cell, NSDM, boxes + [r.diff for r in resets], 0.125)
    implant(cell, LVTN, boxes, 0.18)

    # upper row gates, latn on the track next to the row and latp beyond it. The
    # tracks stay 1 um clear of the well rail, which evens the rail load of
    # latp and latn to 0.1 fF and holds the offset at fast below 0.1 mV.
    gate_stub(cell, centre(upper[0]), upper[0].gate_bar["top"], n_tracks[1])
    gate_stub(cell, centre(upper[1]), upper[1].gate_bar["top"], n_tracks[0])
    strap(cell, [centre(upper[0])], n_tracks[1], LAT_X)
    strap(cell, [centre(upper[1])], n_tracks[0], -LAT_X)

    # drains of the latch and the reset switches on one level
    n1_mid = n1 + 0.75
    columns = list(zip(resets[0].columns, ["xp", "vss", "latp"]))
    columns += list(zip(resets[1].columns, ["latn", "vss", "xn"]))
    columns += [(upper[0].columns[0], "latp"), (upper[1].columns[1], "latn")]
    for net in ("xp", "xn", "latp", "latn"):
        strap(cell, [x for x, name in columns if name == net], n1_mid, trunk[net])
    xp_low = n1_mid

    # clkb to the reset gates on met4, down a stack at the end of each bar
    clkb_low = n1 + 2 + BAR_OFFSET
    for row in resets:
        box = row.bars[0][2]
        x = box[2] - 0.085 if box[0] > 0 else box[0] + 0.085
        rect(cell, MCON, x - 0.085, clkb_low - 0.085, x + 0.085, clkb_low + 0.085)
        supply_drop(cell, x, clkb_low)
        hline(cell, MET4, 0, x, clkb_low, TRUNK, square=True)
    vline(cell, MET4, 0, clkb_y, clkb_low, TRUNK, square=True)

    # ---- substrate rail between the two latch rows ----
    y_rail_e = n1 - TAP_GAP - TAP_WIDTH / 2
    rail(cell, "p", -5.0, 5.0, y_rail_e)
    hline(cell, MET1, 5.0, SUPPLY_X, y_rail_e, RAIL)
    supply_drop(cell, SUPPLY_X, y_rail_e)
    vline(cell, MET1, 0, y_rail_e, n1 + 0.3, 0.45)
    for row in resets:
        vline(cell, MET1, row.columns[1], y_rail_e, n1 + 0.3)
    for dummy in upper_dummies:
        tie_dummy(cell, dummy, "top")
        vline(cell, MET1, dummy.columns[0] if dummy.columns[0] < 0 else dummy.columns[1], y_rail_e, n1 + 0.3)

    # ---- lower latch row ----
    n2 = y_rail_e - TAP_WIDTH / 2 - TAP_GAP - 1.5
    lower = chain(cell, -pair_width / 2, n2, "n", 1.5, 0.15, 2, "bottom")
    lower_dummies = [mos(cell, x, n2, "n", 1.5, 0.15, 1, gate="bottom", implant=False)
                     for x in (-pair_width / 2 - 1.05, pair_width / 2 + 0.3)]
    boxes = [lower[0].diff, lower[1].diff] + [d.diff for d in lower_dummies]
    implant(cell, NSDM, boxes, 0.125)
    implant(cell, LVTN, boxes, 0.18)
    vline(cell, MET1, 0, y_rail_e, n2 + 1.2, 0.45)
    for dummy in lower_dummies:
        tie_dummy(cell, dummy, "bottom")
        for x in dummy.columns:
            vline(cell, MET1, x, y_rail_e, n2 + 1.2)

    # drains cross, so each takes a level
    n2_mid = n2 + 0.75
    level = {"latp": n2_mid + 0.35, "latn": n2_mid - 0.35}
    strap(cell, [lower[1].columns[1]], level["latp"], -LAT_X)
    strap(cell, [lower[0].columns[0]], level["latn"], LAT_X)

    # gates below, latp to the left and latn to the right on one track
    low_gate = n2 - BAR_OFFSET - BAR_TRACK
    for device, net in ((lower[0], "latp"), (lower[1], "latn")):
        gate_stub(cell, centre(device), device.gate_bar["bottom"], low_gate)
        strap(cell, [centre(device)], low_gate, trunk[net])

    # ---- output stage ----
    bottom, pins = output_stage(cell, low_gate - 0.3)
    supply_drop(cell, SUPPLY_X, pins["vss"][2])
    supply_drop(cell, -SUPPLY_X, pins["vdd"][2])
    for name in ("outp", "outn", "flag"):
        ports[name] = pins[name]

    # ---- trunks ----
    xp_high = max(xp_levels)
    for sign in (-1, 1):
        vline(cell, MET3, sign * XP_X, xp_low, xp_high, TRUNK, square=True)
        hline(cell, MET3, sign * XP_X, sign * EDGE, xp_high, TRUNK)
    ports["xp"] = (MET3, -EDGE + 0.2, xp_high)
    ports["xn"] = (MET3, EDGE - 0.2, xp_high)

    # latch trunks jog out at the lowest track to the inputs of the output stage
    for name, sign in (("latp", -1), ("latn", 1)):
        _, x, y_end = pins[name]
        vline(cell, MET3, sign * LAT_X, low_gate, lat_high, TRUNK, square=True)
        hline(cell, MET3, sign * LAT_X, x, low_gate, TRUNK, square=True)
        vline(cell, MET3, x, y_end, low_gate, TRUNK, square=True)
    return bottom, ports


def finish(cell, bottom, ports, edge=EDGE, supply_x=SUPPLY_X):
    # ---- supplies ----
    vline(cell, MET4, -supply_x, bottom, 0, 0.6)
    vline(cell, MET4, supply_x, bottom, 0, 0.6)
    ports["vdd"] = (MET4, -supply_x, bottom / 2)
    ports["vss"] = (MET4, supply_x, bottom / 2)
    rect(cell, BOUNDARY, -edge, bottom, edge, 0)
    for name, (layer, x, y) in ports.items():
        label(cell, layer, name, x, y)


def main():
    library = gdstk.Library("comparator", unit=1e-6, precision=5e-9)
    cell = library.new_cell("comparator")
    bottom, ports = comparator(cell)
    finish(cell, bottom, ports)
    write_block(library, cell, GDS, PICTURE)


if __name__ == "__main__":
    main()
