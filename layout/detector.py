#!/usr/bin/env python3
# ==============================================================================
# detector.py    Layout of the metastability detector
# ==============================================================================
import re
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from comparator import (BAR_OFFSET, BAR_TRACK, RAIL, TAP_GAP, TAP_WIDTH, TRACK, TRUNK, finish, hline,
                        output_stage, rail, supply_drop, vline)
from devices import (LI, LVTN, MCON, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, mim, mos, rect, via_pad,
                     write_block)

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "detector.sp"
GDS = ROOT / "build" / "layout" / "detector.gds"
PICTURE = ROOT / "layout" / "detector.png"

# ---- floor plan (um) ---------------------------------------------------------------------
EDGE = 8.0              # half width of the cell
SUPPLY_X = 7.65         # vdd (left) and vss (right) met4 straps
ROW_X = 7.2             # rails and rows end here
GATE_LANE = 0.45        # column to gate contact, beside the device
CLOCK_X = 6.9           # clk trunk
META_OFF_X = -6.9       # meta_off trunk
PORT_STUB = 0.6         # xp and xn tracks beyond their gate contacts
CAP_X = -5.3            # left edge of the ramp capacitor
STAGE_X = 4.9           # ramp and the tied input of the output stage
HOLD_X = (-2.1, 0.85)   # holdv and holdm trunks from the arbiter to the filter, over their contacts


# ---- devices from the schematic --------------------------------------------------------------
def schematic_devices():
    """Instance name -> (drain, gate, source, kind, vt, w, l) of every MOSFET in detector.sp."""
    devices = {}
    for line in NETLIST.read_text().splitlines():
        fields = line.split()
        if len(fields) < 8 or not fields[0].startswith("x") or "fet" not in fields[5]:
            continue
        size = dict(re.findall(r"(\w+)=([0-9.]+)", line.split("$")[0]))
        model = fields[5]
        devices[fields[0]] = (fields[1], fields[2], fields[3], "n" if "nfet" in model else "p",
                              "lvt" if model.endswith("_lvt") else "std", float(size["w"]), float(size["l"]))
    return devices


DEVICES = schematic_devices()
CAP_SIZE = float(re.search(r"^xcramp .* w=([0-9.]+)", NETLIST.read_text(), re.M).group(1))


class Placed:
    """A drawn device with the x of its columns and gate contact and the nets on them."""

    def __init__(self, name, geometry, facing, mirror):
        drain, gate, source, kind, vt, width, length = DEVICES[name]
        self.name, self.kind, self.vt = name, kind, vt
        self.geometry, self.facing = geometry, facing
        left, right = geometry.columns
        # the gate contact sits beside the column that carries the drain
        if mirror:
            self.nets = {left: drain, right: source}
            self.gate_x = left - GATE_LANE
        else:
            self.nets = {left: source, right: drain}
            self.gate_x = right + GATE_LANE
        self.gate = gate
        self.side = "top" if facing == "up" else "bottom"

    @property
    def bar_y(self):
        box = self.geometry.gate_bar[self.side]
        return (box[1] + box[3]) / 2

    def column_end(self, channel):
        """Edge of the column metal toward the channel or, if False, toward the rail."""
        low, high = self.geometry.column_metal
        toward_top = (self.facing == "up") == channel
        return high if toward_top else low


def place(cell, name, anchor, edge, facing, mirror=False):
    """Device `name` with its drain column at x = anchor and its channel-side edge at y = edge."""
    _, _, _, kind, vt, width, length = DEVICES[name]
    span = 0.3 + length
    x = anchor - 0.15 if mirror else anchor - 0.15 - span
    y = edge - width if facing == "up" else edge
    geometry = mos(cell, x, y, kind, width, length, 1, gate="top" if facing == "up" else "bottom",
                   implant=False)
    device = Placed(name, geometry, facing, mirror)

    # li from the gate bar to the contact beside the drain, then an mcon
    box = geometry.gate_bar[device.side]
    gx = device.gate_x
    rect(cell, LI, min(box[0], gx - 0.085), box[1], max(box[2], gx + 0.085), box[3])
    yc = device.bar_y
    rect(cell, MCON, gx - 0.085, yc - 0.085, gx + 0.085, yc + 0.085)
    vline(cell, MET1, gx, yc - 0.145, yc + 0.145)
    return device


def outline(name, mirror):
    """Diffusion and the outer metal lanes of a device, about its anchor."""
    _, _, _, _, vt, _, length = DEVICES[name]
    if mirror:
        diff = (-0.15, 0.45 + length)
        lanes = (-GATE_LANE, 0.3 + length)
    else:
        diff = (-0.45 - length, 0.15)
        lanes = (-0.3 - length, GATE_LANE)
    return diff, lanes, vt


def pack(x, slots):
    """Anchors for slots of (upper, lower, mirror) set side by side rightward
    from x, with diffusions 0.27 um apart (0.47 um across an lvtn edge) and
    metal lanes one via pad and one spacing apart."""
    placed, last = [], []
    for up, down, mirror in slots:
        names = [n for n in (up, down) if n in DEVICES]
        if not names:
            continue
        anchor = x
        for name in names:
            diff, lanes, vt = outline(name, mirror)
            anchor = max(anchor, x - diff[0])
            for right_diff, right_lane, right_vt in last:
                gap = 0.27 if right_vt == vt else 0.47
                anchor = max(anchor, right_diff + gap - diff[0], right_lane + 0.46 - lanes[0])
        placed.append((round(anchor + 0.0049, 2), up, down, mirror))
        last = []
        for name in names:
            diff, lanes, vt = outline(name, mirror)
            last.append((placed[-1][0] + diff[1], placed[-1][0] + lanes[1], vt))
    return placed


def implants(cell, devices, kind):
    boxes = [d.geometry.diff for d in devices]
    layer = NSDM if kind == "n" else PSDM
    rect(cell, layer, min(b[0] for b in boxes) - 0.125, min(b[1] for b in boxes) - 0.125,
         max(b[2] for b in boxes) + 0.125, max(b[3] for b in boxes) + 0.125)
    # one lvtn box over each run of neighbouring lvt devices
    groups, run = [], []
    for device in sorted(devices, key=lambda d: d.geometry.diff[0]):
        if device.vt == "lvt":
            run.append(device.geometry.diff)
        elif run:
            groups.append(run)
            run = []
    if run:
        groups.append(run)
    for boxes in groups:
        rect(cell, LVTN, min(b[0] for b in boxes) - 0.18, min(b[1] for b in boxes) - 0.18,
             max(b[2] for b in boxes) + 0.18, max(b[3] for b in boxes) + 0.18)


# ---- a pair of rows about a routing channel ---------------------------------------------------
class Pair:
    """An NMOS row and a PMOS row facing one another across a channel of met2 tracks.

    `upper` and `lower` give the kind ('n' or 'p') of each row, `top` the y of
    the upper rail and `tracks` the tracks from the upper row down, each a net
    or a tuple of nets that share it side by side. Slots list (anchor, upper
    device, lower device, mirror).
    """

    def __init__(self, cell, top, upper, lower, slots, tracks, shared_top=False):
        self.cell = cell
        self.index = {}
        for k, entry in enumerate(tracks):
            for net in (entry if isinstance(entry, tuple) else (entry,)):
                self.index[net] = k
        self.tracks = list(self.index)
        self.spans = {}
        width = {"upper": 0.0, "lower": 0.0}
        slots = [(anchor, up if up in DEVICES else None, down if down in DEVICES else None, mirror)
                 for anchor, up, down, mirror in slots]
        for _, up, down, _ in slots:
            if up:
                width["upper"] = max(width["upper"], DEVICES[up][5])
            if down:
                width["lower"] = max(width["lower"], DEVICES[down][5])
        self.rail_top = top
        if not shared_top:
            rail(cell, "p" if upper == "n" else "n", -ROW_X, ROW_X, top)
        upper_edge = top - TAP_WIDTH / 2 - TAP_GAP - width["upper"]
        bar_upper = upper_edge - BAR_OFFSET
        self.track_y = [bar_upper - BAR_TRACK - TRACK * k for k in range(len(tracks))]
        bar_lower = self.track_y[-1] - BAR_TRACK
        lower_edge = bar_lower - BAR_OFFSET
        self.rail_bottom = lower_edge - width["lower"] - TAP_GAP - TAP_WIDTH / 2
        rail(cell, "p" if lower == "n" else "n", -ROW_X, ROW_X, self.rail_bottom)

        self.upper, self.lower = [], []
        for anchor, up, down, mirror in slots:
            if up:
                self.upper.append(place(cell, up, anchor, upper_edge, "down", mirror))
            if down:
                self.lower.append(place(cell, down, anchor, lower_edge, "up", mirror))
        implants(cell, self.upper, upper)
        implants(cell, self.lower, lower)
        for kind, devices, rail_y in ((upper, self.upper, top), (lower, self.lower, self.rail_bottom)):
            if kind == "p":
                boxes = [d.geometry.diff for d in devices]
                low = min(min(b[1] for b in boxes) - 0.18, rail_y - TAP_WIDTH / 2 - 0.18)
                high = max(max(b[3] for b in boxes) + 0.18, rail_y + TAP_WIDTH / 2 + 0.18)
                rect(cell, NWELL, -ROW_X - 0.3, low, ROW_X + 0.3, high)
        self.supply = {upper: top, lower: self.rail_bottom}
        self.rail_net = {"n": "vss", "p": "vdd"}

        # supplies, jumpers and stubs
        for devices, kind in ((self.upper, upper), (self.lower, lower)):
            for device in devices:
                for x, net in device.nets.items():
                    if net == self.rail_net[kind]:
                        vline(cell, MET1, x, device.column_end(False), self.supply[kind])
        for net in self.tracks:
            self.spans[net] = []

    def y(self, net):
        return self.track_y[self.index[net]]

    def to_track(self, device, x, net, y_from):
        y = self.y(net)
        vline(self.cell, MET1, x, y_from, y)
        via_pad(self.cell, x, y, MET1, MET2)
        self.spans[net].append(x)

    def route(self):
        """Stub every terminal that is not on a rail to its net's track.

        Where both rows have one net at the same x, one met1 line joins them
        across the channel, with a via at the net's track if it has one.
        """
        lanes = {}
        for device in self.upper + self.lower:
            for x, net in device.nets.items():
                if net not in self.rail_net.values():
                    lanes.setdefault((round(x, 3), net), []).append((device, "column", x))
            lanes.setdefault((round(device.gate_x, 3), device.gate), []).append((device, "gate", device.gate_x))
        for (x, net), ends in lanes.items():
            points = [device.bar_y if what == "gate" else device.column_end(True) for device, what, _ in ends]
            if len(ends) == 2:
                vline(self.cell, MET1, x, min(points), max(points))
                if net in self.tracks:
                    via_pad(self.cell, x, self.y(net), MET1, MET2)
                    self.spans[net].append(x)
            elif net in self.tracks:
                self.to_track(ends[0][0], x, net, points[0])

    def jumper(self, left, right):
        """Joins the right column of `left` to the left column of `right` in met1,
        halfway along the stretch that both diffusions share."""
        low = max(left.geometry.diff[1], right.geometry.diff[1])
        high = min(left.geometry.diff[3], right.geometry.diff[3])
        hline(self.cell, MET1, left.geometry.columns[1], right.geometry.columns[0], (low + high) / 2, 0.26)

    def draw_tracks(self, extra=None):
        extra = extra or {}
        for net, xs in self.spans.items():
            xs = xs + extra.get(net, [])
            if len(xs) > 1:
                hline(self.cell, MET2, min(xs), max(xs), self.y(net))

    def trunk(self, net, x):
        via_pad(self.cell, x, self.y(net), MET2, MET3)
        self.spans[net].append(x)
        return self.y(net)


# ---- detector ---------------------------------------------------------------------------------------
def detector(cell):
    ports = {}
    trunks = {}

    def add_trunk(net, x, y):
        trunks.setdefault(net, [x, []])[1].append(y)

    # ---- time-out delay ----
    timeout = Pair(cell, -0.4, "n", "p",
                   [(-3.0, "xdl1n", "xdl1p", False), (0.6, "xdlc", None, False), (2.2, "xdl2n", "xdl2p", False)],
                   ["dlya", "clk", "clkdel"])
    timeout.route()
    add_trunk("clk", CLOCK_X, timeout.trunk("clk", CLOCK_X))

    # ---- start of the ramp, ramp reset and kick ----
    # The sense devices on xp and xn are mirror images about their shared
    # sources, and their gates reach only the lowest track, so the comparator's
    # integration nodes see equal wiring and no crossing of startb.
    ramp_pair = Pair(cell, timeout.rail_bottom, "p", "n",
                     pack(-ROW_X + 0.2, [("xkp", "xkn", False), (None, "xrst", False), (None, "xrsto", False)])
                     + [(-0.8, "xskp", "xsnp", True), (1.0, None, "xsto", False)]
                     + pack(2.2, [("xspc", "xsnn", False), (None, "xsnf", False)]),
                     ["startb", "start", "clk", "clkdel", "meta_off", "ramp", ("xp", "xn")], shared_top=True)
    ramp_pair.route()
    lower = {d.name: d for d in ramp_pair.lower}
    x = lower["xsto"].gate_x
    add_trunk("clkdel", x, ramp_pair.trunk("clkdel", x))
    add_trunk("clkdel", x, timeout.trunk("clkdel", x))
    add_trunk("clk", CLOCK_X, ramp_pair.trunk("clk", CLOCK_X))
    add_trunk("meta_off", META_OFF_X, ramp_pair.trunk("meta_off", META_OFF_X))

    # ramp capacitor over the ramp reset, bottom plate on the kick
    side = CAP_SIZE
    cap_x, cap_y = CAP_X, ramp_pair.rail_top - 0.1 - side
    mim(cell, cap_x, cap_y, side, side)
    tab_x = cap_x + side - 0.3
    start_y = ramp_pair.y("start")
    rect(cell, MET3, tab_x - 0.2, start_y - 0.15, tab_x + 0.2, cap_y)
    via_pad(cell, tab_x, start_y, MET2, MET3)
    ramp_pair.spans["start"].append(tab_x)

    # The ramp comes up from the output stage on met3 and meets the top plate
    # through met4 far enough below it to keep 1.2 um from the bottom plate.
    ramp_y = ramp_pair.trunk("ramp", -STAGE_X)
    via_pad(cell, -STAGE_X, ramp_y, MET3, MET4)
    vline(cell, MET4, -STAGE_X, ramp_y, cap_y + side / 2, TRUNK, square=True)

    # xp and xn end in short stubs of equal length
    xp_x = lower["xsnp"].gate_x - PORT_STUB
    xn_x = lower["xsnn"].gate_x + PORT_STUB
    ports["xp"] = (MET2, xp_x, ramp_pair.y("xp"))
    ports["xn"] = (MET2, xn_x, ramp_pair.y("xn"))
    ports["ramp"] = (MET3, -STAGE_X, ramp_y)
    ramp_pair.draw_tracks({"xp": [xp_x], "xn": [xn_x]})
    timeout.draw_tracks()

    # ---- trip path: the comparator's output stage ----
    stage_top = ramp_pair.rail_bottom + 0.4
    bottom, pins = output_stage(cell, stage_top, STAGE_X, ROW_X)
    _, x, y = pins["latp"]
    vline(cell, MET3, x, y, ramp_y, TRUNK, square=True)
    # the second input is tied to vss on the rail above the stage
    _, x, y = pins["latn"]
    tie_x = x + 0.6
    vline(cell, MET3, x, y, ramp_pair.rail_bottom, TRUNK, square=True)
    hline(cell, MET3, x, tie_x, ramp_pair.rail_bottom, TRUNK, square=True)
    via_pad(cell, tie_x, ramp_pair.rail_bottom, MET1, MET3)
    trip_x, trip_y = pins["flag"][1], pins["flag"][2]
    well_y = pins["vdd"][2]

    # ---- arbiter and ramp stop ----
    arbiter = Pair(cell, well_y, "p", "n",
                   [(-5.4, "xenip", "xenin", False), (-3.95, "xenfp", "xenfn", False),
                    (-2.5, "xhvp2", "xhvn3", False), (-1.05, "xhvp1", "xhvn2", False),
                    (0.4, "xhvp3", "xhvn1", False), (1.8, "xhmp3", "xhmn1", True),
                    (3.2, "xhmp1", "xhmn2", True), (4.6, "xhmp2", "xhmn3", True),
                    (5.75, None, "xttrim", True)],
                   ["clk", "flag", "holdv", "holdm", "trip", "en"], shared_top=True)
    lower = {d.name: d for d in arbiter.lower}
    arbiter.jumper(lower["xhvn3"], lower["xhvn2"])
    arbiter.jumper(lower["xhvn2"], lower["xhvn1"])
    arbiter.jumper(lower["xhmn1"], lower["xhmn2"])
    arbiter.jumper(lower["xhmn2"], lower["xhmn3"])
    arbiter.route()
    add_trunk("clk", CLOCK_X, arbiter.trunk("clk", CLOCK_X))
    vline(cell, MET3, trip_x, trip_y, arbiter.trunk("trip", trip_x), TRUNK)
    for net, x in zip(("holdv", "holdm"), HOLD_X):
        add_trunk(net, x, arbiter.trunk(net, x))
    ports["flag"] = (MET2, -EDGE + 0.3, arbiter.y("flag"))
    ports["en"] = (MET2, EDGE - 0.3, arbiter.y("en"))
    arbiter.draw_tracks({"flag": [-EDGE], "en": [EDGE]})

    # ---- filter, outputs and meta latch ----
    # The filter sits under the cross-coupled pair, so that the hold nodes and
    # the grants stay short.
    latch = Pair(cell, arbiter.rail_bottom, "n", "p",
                 pack(-6.3, [("xvon", "xvop", False), ("xvbn", "xvbp", False), ("xfvn", "xfvp", False),
                             ("xfmn", "xfmp", False)])
                 + [(0.55, "xmbn2", "xmbp1", False), (1.95, "xmbn1", "xmbp2", False),
                  (3.35, "xmqn1", "xmqp1", False), (4.75, "xmqn2", "xmqp2", False),
                  (6.15, "xmqn3", "xmqp3", False)],
                 ["holdv", "holdm", "grantv", "grantm", "validb", "valid", "metab", "metaq", "clr",
                  "meta_off"], shared_top=True)
    pmos = {d.name: d for d in latch.lower}
    latch.jumper(pmos["xmbp1"], pmos["xmbp2"])
    latch.jumper(pmos["xmqp1"], pmos["xmqp2"])
    latch.jumper(pmos["xmqp2"], pmos["xmqp3"])
    latch.route()
    for net, x in zip(("holdv", "holdm"), HOLD_X):
        add_trunk(net, x, latch.trunk(net, x))
    add_trunk("meta_off", META_OFF_X, latch.trunk("meta_off", META_OFF_X))
    ports["valid"] = (MET2, -EDGE + 0.3, latch.y("valid"))
    ports["clr"] = (MET2, EDGE - 0.3, latch.y("clr"))

    # ---- meta output ----
    out = Pair(cell, latch.rail_bottom, "p", "n", [(0.55, "xmop", "xmon", False)], ["metab", "meta"],
               shared_top=True)
    out.route()
    metab_x = -1.5
    via_pad(cell, metab_x, out.y("metab"), MET2, MET3)
    via_pad(cell, metab_x, latch.y("metab"), MET2, MET3)
    vline(cell, MET3, metab_x, out.y("metab"), latch.y("metab"), TRUNK)
    latch.spans["metab"].append(metab_x)
    out.spans["metab"].append(metab_x)
    ports["meta"] = (MET2, EDGE - 0.3, out.y("meta"))
    out.draw_tracks({"meta": [EDGE]})
    latch.draw_tracks({"valid": [-EDGE], "clr": [EDGE]})

    # ---- trunks ----
    for net, (x, ys) in trunks.items():
        vline(cell, MET3, x, min(ys), max(ys), TRUNK)
    ports["clk"] = (MET3, CLOCK_X, max(trunks["clk"][1]))
    ports["meta_off"] = (MET3, META_OFF_X, max(trunks["meta_off"][1]))

    # ---- supplies ----
    rails = [(timeout.rail_top, "vss"), (timeout.rail_bottom, "vdd"), (ramp_pair.rail_bottom, "vss"),
             (well_y, "vdd"), (arbiter.rail_bottom, "vss"),
             (latch.rail_bottom, "vdd"), (out.rail_bottom, "vss")]
    for y, net in rails:
        x = SUPPLY_X if net == "vss" else -SUPPLY_X
        hline(cell, MET1, x, ROW_X if net == "vss" else -ROW_X, y, RAIL)
        supply_drop(cell, x, y)
    return out.rail_bottom - TAP_WIDTH / 2 - 0.3, ports


def main():
    library = gdstk.Library("detector", unit=1e-6, precision=5e-9)
    cell = library.new_cell("detector")
    bottom, ports = detector(cell)
    finish(cell, bottom, ports, EDGE, SUPPLY_X)
    write_block(library, cell, GDS, PICTURE)


if __name__ == "__main__":
    main()
