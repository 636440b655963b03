#!/usr/bin/env python3
# ==============================================================================
# ramp_dac.py    Layout of the ramp current DAC
# ==============================================================================
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import (BOUNDARY, LI, LVTN, MCON, MET1, MET2, MET3, NSDM, NWELL, PSDM, finger_row, label,
                     mos, rect, tap, via_pad, write_block)

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "ramp_dac.gds"
PICTURE = ROOT / "layout" / "ramp_dac.png"

# ---- routing (um) ----------------------------------------------------------------------
STRAP = 0.32            # met2 strap, as wide as a via pad
TRACK = 0.50            # strap pitch
TRUNK = 0.40            # met3 trunks
STUB = 0.23             # met1 over one contact column
BAR_TRACK = 0.55        # gate bar centre to the first track
BAR_OFFSET = 0.325      # diffusion edge to gate bar centre
TAP_WIDTH = 0.41
TAP_GAP = 0.35          # diffusion to a tap of the other implant
RAIL = 0.40             # met1 over a tap rail
SPAN_GAP = 0.8          # between two straps that share a track

# ---- unit array (um) ---------------------------------------------------------------------
UNIT_W = 1.0
UNIT_L = 2.0
UNIT_PITCH = 3.0        # 0.4 um of field between unit diffusions
ROWS, COLUMNS = 7, 9    # units, inside one ring of dummies
DIFF_RISE = TAP_WIDTH / 2 + TAP_GAP     # rail centre to unit diffusion
BAR_RISE = DIFF_RISE + UNIT_W + BAR_OFFSET
SIDE_GAP = 0.4          # unit diffusion to the side taps
ARRAY_WIDTH = (COLUMNS + 1) * UNIT_PITCH + UNIT_L + 0.6
EDGE = ARRAY_WIDTH + SIDE_GAP + TAP_WIDTH             # outer edge of the right-hand side taps

# ---- periphery (um) ----------------------------------------------------------------------
P_BOTTOM = -(DIFF_RISE + 4.0)           # under rail 0, room for the 4 um steering pair
INVERTER_X = 0.2
INVERTER_PITCH = 1.5
SWITCH_PITCH = 1.6
SUM_LEVEL = 0.21        # sum strap and inverter outputs, above P_BOTTOM
JOG_LEVEL = 0.75        # trunk landings on the switch drains, above P_BOTTOM
SLOTS = 8               # channel tracks between the PMOS and NMOS rows


# ---- drawing helpers ---------------------------------------------------------------------
def hline(cell, layer, x0, x1, y, width=STRAP):
    rect(cell, layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def vline(cell, layer, x, y0, y1, width=STUB):
    rect(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def rail(cell, kind, x0, x1, yc):
    """Horizontal tap strip centred on yc with wide met1 along it."""
    tap(cell, x0, yc - TAP_WIDTH / 2, x1, yc + TAP_WIDTH / 2, kind)
    hline(cell, LI, x0 + 0.05, x1 - 0.05, yc, 0.17)
    hline(cell, MET1, x0, x1, yc, RAIL)


def implant(cell, layer, boxes, margin):
    rect(cell, layer, min(b[0] for b in boxes) - margin, min(b[1] for b in boxes) - margin,
         max(b[2] for b in boxes) + margin, max(b[3] for b in boxes) + margin)


def middle(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def gate_contact(cell, box, y_to=None):
    """An mcon on the li of a gate bar, met1 from it to a via at y_to."""
    x, y = middle(box)
    rect(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    if y_to is None:
        rect(cell, MET1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        return x, y
    vline(cell, MET1, x, min(y - 0.145, y_to), max(y + 0.145, y_to))
    via_pad(cell, x, y_to, MET1, MET2)
    return x, y


def pack(spans):
    """Left-edge packing of (name, x0, x1) spans onto the fewest tracks."""
    ends, slot = [], {}
    for name, x0, x1 in sorted(spans, key=lambda s: s[1]):
        for k, end in enumerate(ends):
            if end + SPAN_GAP < x0:
                ends[k], slot[name] = x1, k
                break
        else:
            slot[name] = len(ends)
            ends.append(x1)
    return slot, len(ends)


# ---- common-centroid plan ---------------------------------------------------------------
def plan():
    """Net of each unit position (row, column) in the 7 x 9 array.

    Bit 0 takes the centre, six diode units and the two switched units the
    eight places around it, and the diode's other four units the corners.
    The other places go in pairs mirrored through the centre, so that every
    bit's centroid is the centre. Pairs are dealt out in order of their
    distance from the centre, each to the bit furthest behind its share,
    which evens out the mean square distance as well.
    """
    row0, column0 = ROWS // 2, COLUMNS // 2
    grid = {(row0, column0): "drn0"}

    def pair(dr, dc, net):
        grid[(row0 + dr, column0 + dc)] = net
        grid[(row0 - dr, column0 - dc)] = net

    for dr, dc in ((0, 1), (1, 1), (1, -1)):
        pair(dr, dc, "pbias")
    pair(1, 0, "pdk")
    pair(row0, column0, "pbias")
    pair(row0, -column0, "pbias")

    shares = {"sum": 10, "drn1": 1, "drn2": 2, "drn3": 4, "drn4": 8}
    places = [(r, c) for r in range(ROWS) for c in range(COLUMNS)
              if (r, c) not in grid and (r > row0 or (r == row0 and c > column0))]
    places.sort(key=lambda p: ((p[0] - row0) ** 2 + (p[1] - column0) ** 2, p))
    dealt = dict.fromkeys(shares, 0)
    total = sum(shares.values())
    for k, (r, c) in enumerate(places):
        net = max(shares, key=lambda n: (k + 1) * shares[n] / total - dealt[n])
        dealt[net] += 1
        pair(r - row0, c - column0, net)
    return grid


# ---- periphery positions --------------------------------------------------------------------
def positions():
    """x of every periphery device, and of each trunk coming down from the array.

    The steering pair stands at the right-hand edge, so that iout leaves the
    cell with the least wire: every femtofarad there is 10% of the ramp node.
    The switches sit near the middle, which keeps the drain straps short and
    the array rows at four tracks. A selected bit's drain wiring loads sum, and
    the charge it takes as sum follows the ramp grows with the code, which
    bends the steps at slow.
    """
    at = {}
    for k in range(7):
        at[f"inv{k}"] = INVERTER_X + k * INVERTER_PITCH
    at["xpks"] = at["inv6"] + 2.8
    for k in range(5):
        at[f"xs{k}"] = at["xpks"] + 2.6 + k * SWITCH_PITCH
    at["xon"] = EDGE - 0.3 - 1.9
    at["xendp"] = at["xon"] - 2.7
    at["xendn"] = at["xendp"] + 0.35
    at["xnm"] = at["xpks"] - 0.25
    at["xnd"] = at["xpks"] + 3.25
    trunk = {"pdk": at["xpks"] - 0.45, "pbias": at["xpks"] + 1.2, "sum": at["xs4"] + 1.0}
    for k in range(5):
        trunk[f"drn{k}"] = at[f"xs{k}"] - 0.45
    return at, trunk


# ---- unit array ----------------------------------------------------------------------------
def unit(cell, x, y_rail, dummy):
    """One W 1 L 2 unit above the rail at y_rail: source left, drain right, gate bar on top."""
    device = mos(cell, x, y_rail + DIFF_RISE, "p", UNIT_W, UNIT_L, 1, gate="top", implant=False)
    source, drain = device.columns
    vline(cell, MET1, source, y_rail, y_rail + DIFF_RISE + 0.3)
    if dummy:
        # gate and drain to the source in li, so LVS drops the device
        box = device.gate_bar["top"]
        for xc in (source, drain):
            vline(cell, LI, xc, y_rail + DIFF_RISE + 0.5, box[3], 0.17)
        rect(cell, LI, source - 0.085, box[1], drain + 0.085, box[3])
    return device


def array(cell, grid, trunk):
    """Units in rows above tap rails, rail 0 at y = 0.

    Returns the rail pitch, the top, the outer tap edges and the highest strap of each net.
    """
    row0 = 1
    real_rows = range(row0, row0 + ROWS)
    total_rows = ROWS + 2
    total_columns = COLUMNS + 2

    # drain straps of each row, packed onto tracks
    def drain_x(c):
        return (c + 1) * UNIT_PITCH + UNIT_L + 0.45

    rows = {}
    for r in range(ROWS):
        nets = {}
        for c in range(COLUMNS):
            net = grid[(r, c)]
            if net not in ("pbias", "spare"):
                nets.setdefault(net, []).append(drain_x(c))
        spans = [(n, min(xs + [trunk[n]]), max(xs + [trunk[n]])) for n, xs in nets.items()]
        slot, count = pack(spans)
        rows[r] = (nets, spans, slot, count)
    slots = max(count for *_, count in rows.values())
    pitch = BAR_RISE + TRACK * slots + 0.55

    # ---- units ----
    width = ARRAY_WIDTH
    for j in range(total_rows):
        y_rail = j * pitch
        boxes = []
        for c in range(total_columns):
            r, k = j - row0, c - 1
            net = grid.get((r, k), "spare") if j in real_rows and 0 <= k < COLUMNS else "spare"
            device = unit(cell, c * UNIT_PITCH, y_rail, net == "spare")
            boxes.append(device.diff)
            if net == "spare":
                continue
            gate_contact(cell, device.gate_bar["top"], y_rail + BAR_RISE)
        implant(cell, PSDM, boxes, 0.125)
        implant(cell, LVTN, boxes, 0.18)

    # ---- rails and side taps ----
    left, right = -SIDE_GAP - TAP_WIDTH, width + SIDE_GAP + TAP_WIDTH
    for j in range(total_rows + 1):
        rail(cell, "n", left, right, j * pitch)
    for x0 in (left, width + SIDE_GAP):
        xm = x0 + TAP_WIDTH / 2
        for j in range(total_rows):
            tap(cell, x0, j * pitch + TAP_WIDTH / 2, x0 + TAP_WIDTH, (j + 1) * pitch - TAP_WIDTH / 2, "n")
        vline(cell, MET1, xm, 0, total_rows * pitch)
        vline(cell, LI, xm, 0, total_rows * pitch, 0.17)

    # ---- pbias straps, drain stubs and drain straps ----
    reach = {}
    for r, (nets, spans, slot, count) in rows.items():
        y_rail = (r + row0) * pitch
        y_bar = y_rail + BAR_RISE
        # the strap reaches every gate and the diode units' drain vias
        reach_x = [(c + 1) * UNIT_PITCH + 0.3 + UNIT_L / 2 for c in range(COLUMNS) if grid[(r, c)] != "spare"]
        reach_x += [drain_x(c) for c in range(COLUMNS) if grid[(r, c)] == "pbias"]
        hline(cell, MET2, min(reach_x + [trunk["pbias"]]), max(reach_x + [trunk["pbias"]]), y_bar)
        via_pad(cell, trunk["pbias"], y_bar, MET2, MET3)
        reach["pbias"] = max(reach.get("pbias", y_bar), y_bar)
        for c in range(COLUMNS):
            net = grid[(r, c)]
            if net == "spare":
                continue
            y_to = y_bar if net == "pbias" else y_bar + TRACK * (slot[net] + 1)
            vline(cell, MET1, drain_x(c), y_rail + DIFF_RISE + 0.5, y_to)
            via_pad(cell, drain_x(c), y_to, MET1, MET2)
        for net, x0, x1 in spans:
            y = y_bar + TRACK * (slot[net] + 1)
            hline(cell, MET2, x0, x1, y)
            via_pad(cell, trunk[net], y, MET2, MET3)
            reach[net] = max(reach.get(net, y), y)
    return pitch, total_rows * pitch, left, right, reach


# ---- periphery ---------------------------------------------------------------------------
def periphery(cell, at, trunk, left, right):
    """Code, calibration, enable and dump inverters, select switches, steering pair and bias mirror.

    PMOS hang below rail 0 with their gate bars at the bottom, NMOS stand above
    the substrate rail with theirs on top, and the channel between holds the
    gate tracks. Returns the landing level of each trunk, the bottom and the ports.
    """
    ports = {}
    y0 = P_BOTTOM
    y_sum, y_jog = y0 + SUM_LEVEL, y0 + JOG_LEVEL
    tracks = [y0 - BAR_OFFSET - BAR_TRACK - TRACK * k for k in range(SLOTS)]
    n_top = tracks[-1] - BAR_TRACK - BAR_OFFSET

    # ---- PMOS row ----
    inverters = []
    for k in range(7):
        width = 0.84 if k == 6 else 0.42
        inverters.append([mos(cell, at[f"inv{k}"], y0, "p", width, 0.15, 1, gate="bottom", implant=False)])
    xpks = mos(cell, at["xpks"], y0, "p", 0.84, 0.15, 1, gate="bottom", implant=False)
    switches = [mos(cell, at[f"xs{k}"], y0, "p", w, 0.15, 1, gate="bottom", implant=False)
                for k, w in enumerate((0.42, 0.42, 0.63, 1.26, 2.52))]
    steer = finger_row(cell, at["xon"], y0, "p", 4, 0.5, ["off", "on"], {"on": "bottom", "off": "bottom"},
                       implant=False)
    xendp = mos(cell, at["xendp"], y0, "p", 0.42, 0.5, 1, gate="bottom", implant=False)
    p_boxes = [inv[0].diff for inv in inverters] + [xpks.diff, steer.diff, xendp.diff] + [s.diff for s in switches]
    implant(cell, PSDM, p_boxes, 0.125)

    # ---- NMOS row ----
    for k, inv in enumerate(inverters):
        inv.append(mos(cell, at[f"inv{k}"], n_top - 0.42, "n", 0.42, 0.15, 1, gate="top", implant=False))
    # One finger each, as in the schematic. Two fingers on the mirror devices
    # moved the ratio through the kit's width dependence and put 3% more
    # current into the units, which took the slow step error from 0.23 to 0.28.
    xnm = mos(cell, at["xnm"], n_top - 6.47, "n", 6.47, 1, 1, gate="top", implant=False)
    xnd = mos(cell, at["xnd"], n_top - 8.4, "n", 8.4, 1, 1, gate="top", implant=False)
    xendn = mos(cell, at["xendn"], n_top - 0.42, "n", 0.42, 0.15, 1, gate="top", implant=False)
    n_boxes = [inv[1].diff for inv in inverters] + [xnm.diff, xnd.diff, xendn.diff]
    implant(cell, NSDM, n_boxes, 0.125)
    n_bottom = n_top - 8.4
    y_vss = n_bottom - TAP_GAP - TAP_WIDTH / 2
    rail(cell, "p", left, right, y_vss)
    bottom = y_vss - TAP_WIDTH / 2 - 0.5

    # ---- inverters ----
    # Inputs arrive on the left, outputs leave on met3 from the drains to a
    # track. Input k shares a track with output k + 1, which starts further right.
    inputs = ["code0", "code1", "code2", "code3", "code4", "cal_done", "en"]
    targets = [switches[0], switches[1], switches[2], switches[3], switches[4], xpks, None]
    out_slot = [1, 2, 3, 4, 5, 6, 7]
    in_slot = [2, 3, 4, 5, 6, 7, 0]
    for k, (p, n) in enumerate(inverters):
        vline(cell, MET1, p.columns[0], y0, 0)
        vline(cell, MET1, n.columns[0], n_top, y_vss)
        x_out = p.columns[1]
        via_pad(cell, x_out, y_sum, MET1, MET3)
        via_pad(cell, x_out, n_top - 0.21, MET1, MET3)
        vline(cell, MET3, x_out, y_sum, n_top - 0.21, 0.3)
        via_pad(cell, x_out, tracks[out_slot[k]], MET2, MET3)

        x_gate, _ = gate_contact(cell, p.gate_bar["bottom"])
        gate_contact(cell, n.gate_bar["top"])
        vline(cell, MET1, x_gate, middle(p.gate_bar["bottom"])[1], middle(n.gate_bar["top"])[1])
        via_pad(cell, x_gate, tracks[in_slot[k]], MET1, MET2)
        hline(cell, MET2, left, x_gate, tracks[in_slot[k]])
        ports[inputs[k]] = (MET2, left + 0.2, tracks[in_slot[k]])

        if targets[k] is not None:
            x_to, _ = gate_contact(cell, targets[k].gate_bar["bottom"], tracks[out_slot[k]])
            hline(cell, MET2, x_out, x_to, tracks[out_slot[k]])

    # ---- dump inverter ----
    # The NMOS sits 0.35 um right of the PMOS, so both drains share one met3 riser
    # and the input jogs across on met1 at the enb track. The PMOS drain takes its
    # via above the sum strap.
    vline(cell, MET1, xendp.columns[0], y0, 0)
    vline(cell, MET1, xendn.columns[0], n_top, y_vss)
    x_end = xendp.columns[1]
    vline(cell, MET1, x_end, y0, y_jog + 0.16)
    via_pad(cell, x_end, y_jog, MET1, MET3)
    via_pad(cell, x_end, n_top - 0.21, MET1, MET3)
    vline(cell, MET3, x_end, y_jog, n_top - 0.21, 0.3)
    via_pad(cell, x_end, tracks[0], MET2, MET3)
    x_p, _ = gate_contact(cell, xendp.gate_bar["bottom"], tracks[out_slot[6]])
    x_n, y_n = gate_contact(cell, xendn.gate_bar["top"])
    hline(cell, MET1, x_p, x_n, tracks[out_slot[6]], 0.23)
    vline(cell, MET1, x_n, tracks[out_slot[6]], y_n)

    # ---- steering pair ----
    bars = {name: box for name, _, box in steer.bars}
    x_on, _ = gate_contact(cell, bars["on"], tracks[out_slot[6]])
    hline(cell, MET2, inverters[6][0].columns[1], x_on, tracks[out_slot[6]])
    x_off, _ = gate_contact(cell, bars["off"], tracks[0])
    hline(cell, MET2, x_end, x_off, tracks[0])
    x_vss, x_sum_col, x_iout = steer.columns
    via_pad(cell, x_iout, y0 + 2, MET1, MET3)
    hline(cell, MET3, x_iout, right + 0.19, y0 + 2, 0.3)
    ports["iout"] = (MET3, right, y0 + 2)
    via_pad(cell, x_vss, y0 + 2, MET1, MET3)
    vline(cell, MET3, x_vss, y0 + 2, y_vss, 0.3)
    via_pad(cell, x_vss, y_vss, MET1, MET3)

    # ---- select switches and sum ----
    landing = {}
    for k, switch in enumerate(switches):
        drain, source = switch.columns
        vline(cell, MET1, drain, y0, y_jog + 0.16)
        via_pad(cell, drain, y_jog, MET1, MET2)
        hline(cell, MET2, drain, trunk[f"drn{k}"], y_jog)
        via_pad(cell, trunk[f"drn{k}"], y_jog, MET2, MET3)
        landing[f"drn{k}"] = y_jog
        via_pad(cell, source, y_sum, MET1, MET2)
    hline(cell, MET2, switches[0].columns[1], x_sum_col, y_sum)
    via_pad(cell, x_sum_col, y_sum, MET1, MET2)
    via_pad(cell, trunk["sum"], y_sum, MET2, MET3)
    landing["sum"] = y_sum

    # ---- window ratio switch ----
    pdk_col, pbias_col = xpks.columns
    vline(cell, MET1, pdk_col, y0, y_jog + 0.16)
    via_pad(cell, pdk_col, y_jog, MET1, MET2)
    hline(cell, MET2, pdk_col, trunk["pdk"], y_jog)
    via_pad(cell, trunk["pdk"], y_jog, MET2, MET3)
    landing["pdk"] = y_jog
    via_pad(cell, pbias_col, y_sum, MET1, MET2)
    hline(cell, MET2, pbias_col, trunk["pbias"], y_sum)
    via_pad(cell, trunk["pbias"], y_sum, MET2, MET3)

    # ---- bias mirror ----
    # The gate bars of both NMOS join on met1, with the diode's drains rising into it.
    y_bias = middle(xnm.gate_bar["top"])[1]
    for device in (xnm, xnd):
        for gx0, gx1 in device.gates:
            xc = (gx0 + gx1) / 2
            rect(cell, MCON, xc - 0.085, y_bias - 0.085, xc + 0.085, y_bias + 0.085)
        for k, xc in enumerate(device.columns):
            if k % 2 == 0:
                vline(cell, MET1, xc, n_top - 0.3, y_vss)
    hline(cell, MET1, xnm.gates[0][0], xnd.columns[-1] + STUB / 2, y_bias, 0.3)
    for xc in xnd.columns[1::2]:
        vline(cell, MET1, xc, n_top - 0.3, y_bias)
    x_mirror = xnm.columns[1]
    via_pad(cell, x_mirror, n_top - 1.15, MET1, MET3)
    landing["pbias"] = n_top - 1.15
    x_bias = (xnd.gates[0][0] + xnd.gates[0][1]) / 2
    via_pad(cell, x_bias, y_bias, MET1, MET3)
    vline(cell, MET3, x_bias, y_bias, bottom, 0.3)
    ports["ibias"] = (MET3, x_bias, bottom + 0.3)
    ports["vss"] = (MET1, left + 0.3, y_vss)

    rect(cell, NWELL, left - 0.19, y0 - 0.6, right + 0.19, 0)
    return landing, bottom, ports


# ---- ramp DAC ----------------------------------------------------------------------------
def ramp_dac(cell):
    grid = plan()
    at, trunk = positions()
    pitch, top, left, right, reach = array(cell, grid, trunk)
    landing, bottom, ports = periphery(cell, at, trunk, left, right)

    # ---- trunks ----
    for net, x in trunk.items():
        vline(cell, MET3, x, landing[net], reach[net] + 0.165, TRUNK)

    # ---- well and supplies ----
    rect(cell, NWELL, left - 0.19, 0, right + 0.19, top + TAP_WIDTH / 2 + 0.19)
    ports["vdd"] = (MET1, left + 0.3, top)
    rect(cell, BOUNDARY, left - 0.19, bottom, right + 0.19, top + TAP_WIDTH / 2 + 0.19)
    for name, (layer, x, y) in ports.items():
        label(cell, layer, name, x, y)


def main():
    library = gdstk.Library("ramp_dac", unit=1e-6, precision=5e-9)
    cell = library.new_cell("ramp_dac")
    ramp_dac(cell)
    write_block(library, cell, GDS, PICTURE)


if __name__ == "__main__":
    main()
