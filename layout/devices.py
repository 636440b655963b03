# ==============================================================================
# devices.py    SKY130 layers, transistors, taps, vias and MIM capacitors
# ==============================================================================
import os
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

# ---- layers (GDS layer, datatype) ---------------------------------------------------
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
BOUNDARY = (235, 4)
LABELS = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PINS = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

GRID = 0.005

# ---- rules used below (um) -----------------------------------------------------------
CONTACT = 0.17          # licon and mcon
LICON_PITCH = 0.34
MCON_PITCH = 0.36
GATE_TO_LICON = 0.055
DIFF_LICON = 0.06       # diff enclosure of licon at its ends
TAP_LICON = 0.12        # tap enclosure of licon in one direction
SOURCE_DRAIN = 0.30     # contacted source or drain, licon plus two gate spacings
ENDCAP = 0.13           # poly past diff
BAR_GAP = 0.16          # diff to poly contact bar, so its licon clears pdiff by 0.235
POLY_LICON = 0.08       # poly enclosure of licon, two opposite sides
LI_LICON = 0.08
M1_MCON_SIDE = 0.03
M1_MCON_END = 0.06
IMPLANT = 0.125
NWELL_PDIFF = 0.18
LVTN_GATE = 0.18
NPC_LICON = 0.10
M1_MIN_AREA = 0.083


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    """A port label and pin on a metal, at a point inside its shape."""
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABELS[layer][0], texttype=LABELS[layer][1]))


def contact_row(count, pitch, length, size=0.17):
    """Lower edges of `count` contacts of `size` centred along a stretch of `length`."""
    span = (count - 1) * pitch + size
    start = (length - span) / 2
    return [snap(start + k * pitch) for k in range(count)]


def fit(length, size, pitch):
    return max(1, int((length - size) / pitch + 1e-9) + 1)


# ---- contact columns -----------------------------------------------------------------------
def licon_column(cell, xc, y0, y1, metal=True):
    """Licons down a diffusion or tap strip from y0 to y1, li over them, met1 on top."""
    height = y1 - y0 - 2 * DIFF_LICON
    count = fit(height, CONTACT, LICON_PITCH)
    for offset in contact_row(count, LICON_PITCH, height):
        y = y0 + DIFF_LICON + offset
        rect(cell, LICON, xc - CONTACT / 2, y, xc + CONTACT / 2, y + CONTACT)
    low = y0 + DIFF_LICON + contact_row(count, LICON_PITCH, height)[0] - LI_LICON
    high = y0 + DIFF_LICON + contact_row(count, LICON_PITCH, height)[-1] + CONTACT + LI_LICON
    rect(cell, LI, xc - CONTACT / 2, low, xc + CONTACT / 2, high)
    if metal:
        mcon_column(cell, xc, low, high)
    return low, high


def mcon_column(cell, xc, y0, y1):
    """Mcons along an li strip from y0 to y1, met1 over them, at least met1's least area."""
    height = y1 - y0
    count = fit(height - 2 * M1_MCON_END, CONTACT, MCON_PITCH)
    offsets = contact_row(count, MCON_PITCH, height)
    for offset in offsets:
        rect(cell, MCON, xc - CONTACT / 2, y0 + offset, xc + CONTACT / 2, y0 + offset + CONTACT)
    width = CONTACT + 2 * M1_MCON_SIDE
    low = y0 + offsets[0] - M1_MCON_END
    high = y0 + offsets[-1] + CONTACT + M1_MCON_END
    short = M1_MIN_AREA / width - (high - low)
    if short > 0:
        low, high = low - short / 2 - GRID, high + short / 2 + GRID
    rect(cell, MET1, xc - width / 2, low, xc + width / 2, high)
    return low, high


def via_pad(cell, x, y, bottom=MET1, top=MET2):
    """A via stack at (x, y) from bottom metal to top metal, with landing pads."""
    stack = [(MET1, VIA, MET2, 0.15, 0.085, 0.085), (MET2, VIA2, MET3, 0.20, 0.085, 0.065),
             (MET3, VIA3, MET4, 0.20, 0.09, 0.065)]
    order = [MET1, MET2, MET3, MET4]
    for lower, cut, upper, size, enclose_low, enclose_high in stack:
        if order.index(lower) < order.index(bottom) or order.index(upper) > order.index(top):
            continue
        half = size / 2
        rect(cell, cut, x - half, y - half, x + half, y + half)
        pad_low = half + enclose_low
        pad_high = max(half + enclose_high, 0.15 if upper == MET2 else 0.15)
        if lower == MET3:
            pad_low = max(pad_low, 0.15)
        rect(cell, lower, x - pad_low, y - pad_low, x + pad_low, y + pad_low)
        if upper in (MET3, MET4):
            pad_high = max(pad_high, 0.15)
        rect(cell, upper, x - pad_high, y - pad_high, x + pad_high, y + pad_high)


def li_to_met1(cell, x, y):
    """One mcon with li and met1 pads at (x, y)."""
    half = CONTACT / 2
    rect(cell, MCON, x - half, y - half, x + half, y + half)
    rect(cell, LI, x - half, y - half - LI_LICON, x + half, y + half + LI_LICON)
    rect(cell, MET1, x - half - M1_MCON_SIDE, y - 0.2, x + half + M1_MCON_SIDE, y + 0.2)


# ---- transistor ---------------------------------------------------------------------------
@dataclass
class Mos:
    """Placed transistor: its diffusion box, source/drain column centres and gate bars."""
    x: float
    y: float
    width: float
    length: float
    fingers: int
    columns: list = field(default_factory=list)     # x of each source/drain column
    gates: list = field(default_factory=list)       # (x0, x1) of each finger
    diff: tuple = (0, 0, 0, 0)
    gate_bar: dict = field(default_factory=dict)    # 'top'/'bottom' -> (x0, y0, x1, y1) of poly bar li
    column_metal: tuple = (0, 0)                    # met1 span of the columns in y


def mos(cell, x, y, kind, finger_width, length, fingers, vt="std", gate="top", metal=True,
        implant=True):
    """Transistor with vertical gate fingers; (x, y) is the lower left of its diffusion.

    Source and drain alternate along the columns, starting with column 0. The
    gate fingers join in a poly bar above, below or on both sides, with licons
    and li along it. Returns the geometry for routing.
    """
    pitch = length + SOURCE_DRAIN
    total = fingers * length + (fingers + 1) * SOURCE_DRAIN
    rect(cell, DIFF, x, y, x + total, y + finger_width)
    device = Mos(x, y, finger_width, length, fingers)
    device.diff = (x, y, x + total, y + finger_width)
    for k in range(fingers + 1):
        xc = x + SOURCE_DRAIN / 2 + k * pitch
        device.columns.append(snap(xc))
        low, high = licon_column(cell, xc, y, y + finger_width, metal=False)
        if metal:
            device.column_metal = mcon_column(cell, xc, low, high)
    bar = 2 * POLY_LICON + CONTACT
    for k in range(fingers):
        gx = x + SOURCE_DRAIN + k * pitch
        device.gates.append((snap(gx), snap(gx + length)))
        bottom = y - (BAR_GAP + bar if gate in ("bottom", "both") else ENDCAP)
        top = y + finger_width + (BAR_GAP + bar if gate in ("top", "both") else ENDCAP)
        rect(cell, POLY, gx, bottom, gx + length, top)
    for side in (("top",) if gate == "top" else ("bottom",) if gate == "bottom" else ("top", "bottom")):
        if side == "top":
            b0 = y + finger_width + BAR_GAP
        else:
            b0 = y - BAR_GAP - bar
        g0 = x + SOURCE_DRAIN
        g1 = x + SOURCE_DRAIN + (fingers - 1) * pitch + length
        # the bar runs at least one contact wide past the outer fingers
        x0, x1 = min(g0, (g0 + g1) / 2 - 0.21), max(g1, (g0 + g1) / 2 + 0.21)
        rect(cell, POLY, x0, b0, x1, b0 + bar)
        count = fit(x1 - x0 - 0.1, CONTACT, LICON_PITCH)
        offsets = contact_row(count, LICON_PITCH, x1 - x0 - 2 * 0.05)
        for offset in offsets:
            lx = x0 + 0.05 + offset
            rect(cell, LICON, lx, b0 + POLY_LICON, lx + CONTACT, b0 + POLY_LICON + CONTACT)
        l0 = x0 + 0.05 + offsets[0]
        l1 = x0 + 0.05 + offsets[-1] + CONTACT
        rect(cell, NPC, l0 - NPC_LICON, b0 + POLY_LICON - NPC_LICON, l1 + NPC_LICON,
             b0 + POLY_LICON + CONTACT + NPC_LICON)
        rect(cell, LI, l0 - LI_LICON, b0 + POLY_LICON, l1 + LI_LICON, b0 + POLY_LICON + CONTACT)
        device.gate_bar[side] = (snap(l0 - LI_LICON), snap(b0 + POLY_LICON), snap(l1 + LI_LICON),
                                 snap(b0 + POLY_LICON + CONTACT))
    if implant:
        layer = NSDM if kind == "n" else PSDM
        rect(cell, layer, x - IMPLANT, y - IMPLANT, x + total + IMPLANT, y + finger_width + IMPLANT)
    if vt == "lvt":
        rect(cell, LVTN, x - LVTN_GATE, y - LVTN_GATE, x + total + LVTN_GATE, y + finger_width + LVTN_GATE)
    return device


def tap(cell, x0, y0, x1, y1, kind, metal=True):
    """Substrate (kind 'p') or well (kind 'n') tap strip with contacts along its length."""
    rect(cell, TAP, x0, y0, x1, y1)
    layer = PSDM if kind == "p" else NSDM
    rect(cell, layer, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    horizontal = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = fit(length - 2 * TAP_LICON, CONTACT, LICON_PITCH)
    offsets = contact_row(count, LICON_PITCH, length - 2 * TAP_LICON)
    for offset in offsets:
        if horizontal:
            lx, ly = x0 + TAP_LICON + offset, (y0 + y1 - CONTACT) / 2
        else:
            lx, ly = (x0 + x1 - CONTACT) / 2, y0 + TAP_LICON + offset
        rect(cell, LICON, lx, ly, lx + CONTACT, ly + CONTACT)
    first, last = TAP_LICON + offsets[0], TAP_LICON + offsets[-1] + CONTACT
    if horizontal:
        ym = (y0 + y1) / 2
        rect(cell, LI, x0 + first - LI_LICON, ym - CONTACT / 2, x0 + last + LI_LICON, ym + CONTACT / 2)
        if metal:
            count = fit(last - first + 2 * LI_LICON - 2 * M1_MCON_END, CONTACT, MCON_PITCH)
            span = last - first + 2 * LI_LICON
            mo = contact_row(count, MCON_PITCH, span)
            for offset in mo:
                mx = x0 + first - LI_LICON + offset
                rect(cell, MCON, mx, ym - CONTACT / 2, mx + CONTACT, ym + CONTACT / 2)
            rect(cell, MET1, x0 + first - LI_LICON + mo[0] - M1_MCON_END, ym - CONTACT / 2 - M1_MCON_SIDE,
                 x0 + first - LI_LICON + mo[-1] + CONTACT + M1_MCON_END, ym + CONTACT / 2 + M1_MCON_SIDE)
    else:
        xm = (x0 + x1) / 2
        low, high = y0 + first - LI_LICON, y0 + last + LI_LICON
        rect(cell, LI, xm - CONTACT / 2, low, xm + CONTACT / 2, high)
        if metal:
            mcon_column(cell, xm, low, high)


def mim(cell, x, y, width, length):
    """cap_mim_m3_1 of width x length um with its lower left at (x, y).

    The bottom plate is met3 around the capm, the top plate met4 through via3
    on the capm.
    """
    rect(cell, CAPM, x, y, x + width, y + length)
    rect(cell, MET3, x - 0.14, y - 0.14, x + width + 0.14, y + length + 0.14)
    inner = 0.2
    nx = fit(width - 2 * inner, 0.2, 0.4)
    ny = fit(length - 2 * inner, 0.2, 0.4)
    for ox in contact_row(nx, 0.4, width - 2 * inner, size=0.2):
        for oy in contact_row(ny, 0.4, length - 2 * inner, size=0.2):
            vx, vy = x + inner + ox, y + inner + oy
            rect(cell, VIA3, vx, vy, vx + 0.2, vy + 0.2)
    rect(cell, MET4, x + 0.1, y + 0.1, x + width - 0.1, y + length - 0.1)


# ---- interdigitated finger row ---------------------------------------------------------------
@dataclass
class Row:
    """Placed finger row: source/drain column centres, gate spans and bar contacts."""
    columns: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    bars: list = field(default_factory=list)       # (name, side, li box) for each gate group
    diff: tuple = (0, 0, 0, 0)
    column_metal: tuple = (0, 0)


def finger_row(cell, x, y, kind, finger_width, length, names, sides, vt="std", implant=True):
    """One diffusion strip of gate fingers, finger k belonging to device names[k].

    Neighbouring fingers of the same name share a poly contact bar on the side
    that sides[name] gives ('top' or 'bottom'), so devices with their bars on
    opposite sides can alternate freely. Each run of same-named fingers gets its
    own bar, and the caller joins the bars of one device in li or metal.
    """
    fingers = len(names)
    pitch = length + SOURCE_DRAIN
    total = fingers * length + (fingers + 1) * SOURCE_DRAIN
    rect(cell, DIFF, x, y, x + total, y + finger_width)
    row = Row(diff=(x, y, x + total, y + finger_width))
    for k in range(fingers + 1):
        xc = x + SOURCE_DRAIN / 2 + k * pitch
        row.columns.append(snap(xc))
        low, high = licon_column(cell, xc, y, y + finger_width, metal=False)
        row.column_metal = mcon_column(cell, xc, low, high)
    bar = 2 * POLY_LICON + CONTACT
    for k, name in enumerate(names):
        gx = x + SOURCE_DRAIN + k * pitch
        row.gates.append((snap(gx), snap(gx + length)))
        side = sides[name]
        bottom = y - (BAR_GAP + bar if side == "bottom" else ENDCAP)
        top = y + finger_width + (BAR_GAP + bar if side == "top" else ENDCAP)
        rect(cell, POLY, gx, bottom, gx + length, top)

    # runs of neighbouring fingers of one name
    runs, start = [], 0
    for k in range(1, fingers + 1):
        if k == fingers or names[k] != names[start]:
            runs.append((names[start], start, k - 1))
            start = k
    npc = {}
    for name, first, last in runs:
        side = sides[name]
        b0 = y + finger_width + BAR_GAP if side == "top" else y - BAR_GAP - bar
        g0, g1 = row.gates[first][0], row.gates[last][1]
        middle = (g0 + g1) / 2
        x0, x1 = min(g0, middle - 0.135), max(g1, middle + 0.135)
        rect(cell, POLY, x0, b0, x1, b0 + bar)
        count = fit(x1 - x0 - 0.1, CONTACT, LICON_PITCH)
        offsets = contact_row(count, LICON_PITCH, x1 - x0 - 2 * 0.05)
        for offset in offsets:
            lx = x0 + 0.05 + offset
            rect(cell, LICON, lx, b0 + POLY_LICON, lx + CONTACT, b0 + POLY_LICON + CONTACT)
        l0, l1 = x0 + 0.05 + offsets[0], x0 + 0.05 + offsets[-1] + CONTACT
        span = npc.setdefault(side, [l0, l1, b0])
        span[0], span[1] = min(span[0], l0), max(span[1], l1)
        box = (snap(l0 - LI_LICON), snap(b0 + POLY_LICON), snap(l1 + LI_LICON), snap(b0 + POLY_LICON + CONTACT))
        rect(cell, LI, *box)
        row.bars.append((name, side, box))

    # one npc strip a side, since separate ones closer than 0.27 must merge
    for l0, l1, b0 in npc.values():
        rect(cell, NPC, l0 - NPC_LICON, b0 + POLY_LICON - NPC_LICON, l1 + NPC_LICON,
             b0 + POLY_LICON + CONTACT + NPC_LICON)
    if implant:
        layer = NSDM if kind == "n" else PSDM
        rect(cell, layer, x - IMPLANT, y - IMPLANT, x + total + IMPLANT, y + finger_width + IMPLANT)
    if vt == "lvt":
        rect(cell, LVTN, x - LVTN_GATE, y - LVTN_GATE, x + total + LVTN_GATE, y + finger_width + LVTN_GATE)
    return row


# ---- picture ----------------------------------------------------------------------------------
def write_picture(gds, png, width, height, properties=None):
    """Renders a GDS file to a PNG through KLayout, in the kit's layer colours if given."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if properties:
        view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def write_block(library, cell, gds, picture):
    """Writes the GDS and a picture 300 pixels wide, in the kit's colours where the kit is installed."""
    gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(gds))
    colours = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    (x0, y0), (x1, y1) = cell.bounding_box()
    write_picture(gds, picture, 300, round(300 * (y1 - y0) / (x1 - x0)), colours if colours.exists() else None)
