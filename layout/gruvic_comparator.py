#------------------------------------------------------------------------------
# gruvic_comparator.py  Layout of the StrongARM comparator
#------------------------------------------------------------------------------
"""Rows of devices with horizontal Metal2 tracks between them. Sources and
drains leave each row downwards on Metal1, gates leave it upwards, and a
net that lives in more than one channel is joined by a Metal3 spine beside
the rows. Differential nets take mirrored spines on the left and right."""

import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import kit  # noqa: E402

#------------------------------------------------------------------------------
# Rules and pitches, um
#------------------------------------------------------------------------------
GAP         = 0.6     # Activ to Activ inside a row
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.2
SPINE_PITCH = 0.7
STUB_WIDTH  = 0.16
GATE_RISE   = 0.45    # Activ top to the gate contact's centre
MARGIN      = 0.5     # channel edge to the nearest row feature
STUB_CLEAR  = 0.42    # least centre distance of two Metal1 stubs of other nets


@dataclass
class Device:
    name: str
    kind: str
    w: float
    l: float
    drain: str = ""
    gate: str = ""
    source: str = ""
    ng: int = 1
    mirror: bool = False
    dummy: str = ""           # supply net of a dummy, which ties every terminal
    instance: object = None
    strips: list = field(default_factory=list)   # (x, net)
    gates: list = field(default_factory=list)    # x of each finger


@dataclass
class Tap:
    kind: str
    w: float
    l: float
    net: str
    instance: object = None


def unit(name, kind, w, l, drain, gate, source, mirror=False):
    return Device(name, kind, w, l, drain, gate, source, mirror=mirror)


def dummy(kind, w, l, net, mirror=False):
    return Device("dummy", kind, w, l, mirror=mirror, dummy=net)


#------------------------------------------------------------------------------
# Floor plan, top row first
#------------------------------------------------------------------------------
# nets of a unit: drain, gate, source
# Each common-centroid group is A B B A B A A B between dummies, and its
# right half is mirrored, so the right half is the left one's mirror image
# with the two sides of the comparator exchanged.
ROW_A = [Tap("ntap1", 1.0, 2.0, "vdda"),
         unit("xmrp3", "pmos", 0.5, 0.13, "fp", "clkd", "vdda"),
         unit("xmrp1", "pmos", 1.0, 0.13, "san", "clkd", "vdda"),
         dummy("pmos", 2.0, 0.2, "vdda"),
         unit("xmlp1a", "pmos", 2.0, 0.2, "san", "sap", "vdda"),
         unit("xmlp2a", "pmos", 2.0, 0.2, "sap", "san", "vdda"),
         unit("xmlp2b", "pmos", 2.0, 0.2, "sap", "san", "vdda"),
         unit("xmlp1b", "pmos", 2.0, 0.2, "san", "sap", "vdda"),
         unit("xmlp2c", "pmos", 2.0, 0.2, "sap", "san", "vdda", mirror=True),
         unit("xmlp1c", "pmos", 2.0, 0.2, "san", "sap", "vdda", mirror=True),
         unit("xmlp1d", "pmos", 2.0, 0.2, "san", "sap", "vdda", mirror=True),
         unit("xmlp2d", "pmos", 2.0, 0.2, "sap", "san", "vdda", mirror=True),
         dummy("pmos", 2.0, 0.2, "vdda", mirror=True),
         unit("xmrp2", "pmos", 1.0, 0.13, "sap", "clkd", "vdda", mirror=True),
         unit("xmrp4", "pmos", 0.5, 0.13, "fn", "clkd", "vdda", mirror=True),
         Tap("ntap1", 1.0, 2.0, "vdda")]
ROW_B = [Tap("ptap1", 0.6, 2.0, "vssa"),
         dummy("nmos", 2.0, 0.2, "vssa"),
         unit("xmln1a", "nmos", 2.0, 0.2, "san", "sap", "fp"),
         unit("xmln2a", "nmos", 2.0, 0.2, "sap", "san", "fn"),
         unit("xmln2b", "nmos", 2.0, 0.2, "sap", "san", "fn"),
         unit("xmln1b", "nmos", 2.0, 0.2, "san", "sap", "fp"),
         unit("xmln2c", "nmos", 2.0, 0.2, "sap", "san", "fn", mirror=True),
         unit("xmln1c", "nmos", 2.0, 0.2, "san", "sap", "fp", mirror=True),
         unit("xmln1d", "nmos", 2.0, 0.2, "san", "sap", "fp", mirror=True),
         unit("xmln2d", "nmos", 2.0, 0.2, "sap", "san", "fn", mirror=True),
         dummy("nmos", 2.0, 0.2, "vssa", mirror=True),
         Tap("ptap1", 0.6, 2.0, "vssa")]
ROW_C = [Tap("ptap1", 0.6, 3.0, "vssa"),
         dummy("nmos", 3.0, 0.25, "vssa"),
         unit("xmin1a", "nmos", 3.0, 0.25, "fp", "inp", "tail"),
         unit("xmin2a", "nmos", 3.0, 0.25, "fn", "inn", "tail"),
         unit("xmin2b", "nmos", 3.0, 0.25, "fn", "inn", "tail"),
         unit("xmin1b", "nmos", 3.0, 0.25, "fp", "inp", "tail"),
         unit("xmin2c", "nmos", 3.0, 0.25, "fn", "inn", "tail", mirror=True),
         unit("xmin1c", "nmos", 3.0, 0.25, "fp", "inp", "tail", mirror=True),
         unit("xmin1d", "nmos", 3.0, 0.25, "fp", "inp", "tail", mirror=True),
         unit("xmin2d", "nmos", 3.0, 0.25, "fn", "inn", "tail", mirror=True),
         dummy("nmos", 3.0, 0.25, "vssa", mirror=True),
         Tap("ptap1", 0.6, 3.0, "vssa")]
ROW_D = [Tap("ptap1", 0.6, 3.0, "vssa"),
         unit("xmns2", "nmos", 1.0, 0.13, "outn", "outp", "vssa"),
         unit("xmns1", "nmos", 1.0, 0.13, "outn", "setp", "vssa"),
         unit("xmni1", "nmos", 0.5, 0.13, "setp", "san", "vssa"),
         unit("xmnc1", "nmos", 0.5, 0.13, "clkb", "clk", "vssa"),
         Device("xmtail", "nmos", 3.0, 0.13, "tail", "clkd", "vssa", ng=2),
         unit("xmnc2", "nmos", 1.2, 0.13, "clkd", "clkb", "vssa", mirror=True),
         unit("xmni2", "nmos", 0.5, 0.13, "setn", "sap", "vssa", mirror=True),
         unit("xmns3", "nmos", 1.0, 0.13, "outp", "setn", "vssa", mirror=True),
         unit("xmns4", "nmos", 1.0, 0.13, "outp", "outn", "vssa", mirror=True),
         Tap("ptap1", 0.6, 3.0, "vssa")]
ROW_E = [Tap("ntap1", 1.0, 2.5, "vdda"),
         unit("xmps2", "pmos", 2.0, 0.13, "outn", "outp", "nsp"),
         unit("xmps1", "pmos", 2.0, 0.13, "nsp", "setp", "vdda"),
         unit("xmpi1", "pmos", 1.0, 0.13, "setp", "san", "vdda"),
         unit("xmpc1", "pmos", 1.0, 0.13, "clkb", "clk", "vdda"),
         unit("xmpc2", "pmos", 2.5, 0.13, "clkd", "clkb", "vdda", mirror=True),
         unit("xmpi2", "pmos", 1.0, 0.13, "setn", "sap", "vdda", mirror=True),
         unit("xmps3", "pmos", 2.0, 0.13, "nsn", "setn", "vdda", mirror=True),
         unit("xmps4", "pmos", 2.0, 0.13, "outp", "outn", "nsn", mirror=True),
         Tap("ntap1", 1.0, 2.5, "vdda")]
ROWS = [ROW_A, ROW_B, ROW_C, ROW_D, ROW_E]
WELL_ROWS = {0, 4}
# The latch NMOS row has its gates below, so that its sources and drains
# meet the PMOS latch's drains in one channel, column by column.
FLIPPED = {1}

# Tracks of each channel, top first. Channel i lies above row i; the last
# lies below the bottom row. Nets of the row above come first and nets of
# the row below last, so that stubs from above and below never meet.
# A pair (p, n) takes two tracks: on the left half p runs on the first and n
# on the second, on the right half the other way round, so each half is the
# other's mirror image with the sides exchanged.
CHANNELS = [
    ["clkd", ("san", "sap")],
    ["vdda", ("san", "sap"), ("fp", "fn"), "vssa"],
    [("san", "sap"), "vssa", ("inp", "inn")],
    ["vssa", "tail", ("fp", "fn"), "clkd", ("san", "sap"), ("setp", "setn"), ("outn", "outp"), "clk", "clkb"],
    ["vssa", "tail", "clkd", "clkb", ("setp", "setn"), ("outn", "outp"), ("san", "sap"), "clk"],
    ["vdda", ("nsp", "nsn"), "clkb", "clkd", ("setp", "setn"), ("outn", "outp")],
]

# Metal3 spines from the rows outwards, mirrored like the tracks. Nets that
# have pieces on both halves are joined across by ties between ground
# shields below the last channel.
SPINES = ["clkd", "vdda", "vssa", ("san", "sap"), ("fp", "fn"), ("setp", "setn"), ("outn", "outp"),
          ("inp", "inn"), "clk", "clkb"]
CENTRE_SPINES = ["tail"]
TIES = [("san", "sap"), ("fp", "fn"), ("outn", "outp"), ("inp", "inn")]
SUPPLIES = {"vdda", "vssa"}
PORTS = {"inp": -1, "inn": 1, "clk": -1, "outp": 1, "outn": -1, "vdda": -1, "vssa": -1}


#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------
def terminals(cell, item):
    """Source and drain strip centres and gate finger centres, placed."""
    pcell = item.instance.cell
    transform = item.instance.dcplx_trans
    strips, fingers = set(), set()
    for shape in pcell.shapes(cell.layer("Metal1")).each():
        box = shape.dbbox()
        if box.height() >= item.w * 0.9:
            strips.add(round(box.center().x, 3))
    for shape in pcell.shapes(cell.layer("GatPoly")).each():
        fingers.add(round(shape.dbbox().center().x, 3))
    own = sorted(strips)
    nets = [item.source if index % 2 == 0 else item.drain for index in range(len(own))]
    if len(own) != item.ng + 1 or len(fingers) != item.ng:
        raise RuntimeError(f"{item.name}: {len(own)} strips and {len(fingers)} gates")
    place = lambda x: transform.trans(kit.db.DPoint(x, 0)).x  # noqa: E731
    item.strips = [(place(x), net) for x, net in zip(own, nets)]
    item.gates = sorted(place(x) for x in fingers)


def place_row(cell, row, bottom):
    widths = [(0.68 + item.l) + (item.ng - 1) * (item.l + 0.38) if isinstance(item, Device) else item.w
              for item in row]
    x = -(sum(widths) + GAP * (len(row) - 1)) / 2
    for item, width in zip(row, widths):
        if isinstance(item, Tap):
            item.instance = cell.place(item.kind, x, bottom, w=f"{item.w}u", l=f"{item.l}u")
        else:
            origin = x + width if item.mirror else x
            item.instance = cell.place(item.kind, origin, bottom, mirror=item.mirror,
                                       w=f"{item.w * item.ng}u", l=f"{item.l}u", ng=item.ng)
            if item.dummy:
                item.drain = item.gate = item.source = item.dummy
            terminals(cell, item)
        x += width + GAP


def gate_contacts(cell, item, bottom, flipped):
    """Poly from every finger to one contact, above the device or below a
    flipped one; returns its position."""
    edge = bottom if flipped else bottom + item.w
    y = edge - GATE_RISE if flipped else edge + GATE_RISE
    left, right = item.gates[0] - item.l / 2, item.gates[-1] + item.l / 2
    for x in item.gates:
        cell.rect("GatPoly", x - item.l / 2, edge, x + item.l / 2, y)
    cell.rect("GatPoly", min(left, (left + right) / 2 - 0.15), y - 0.15, max(right, (left + right) / 2 + 0.15), y + 0.15)
    x = (left + right) / 2
    cell.via("GatPoly", "Metal1", x, y)
    # The contact's own Metal1 is under the minimum area, so it is padded.
    cell.rect("Metal1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)
    return x, y


def slots(entries):
    """Track slots of a channel or tie list: (net, half) -> slot index,
    with half -1 for the left and +1 for the right."""
    table = {}
    for index, entry in enumerate(entries):
        for half in (-1, 1):
            if isinstance(entry, tuple):
                first, second = entry if half < 0 else entry[::-1]
                table[(first, half)] = 2 * index
                table[(second, half)] = 2 * index + 1
            else:
                table[(entry, half)] = 2 * index
    return table


def flat(entries):
    """Slot count of a channel: two for a pair, the second one shared."""
    return 2 * len(entries)


def build(path):
    cell = kit.Cell("gruvic_comparator")

    # rows from the top down, each placed below the channel above it
    heights = [max(item.w if isinstance(item, Device) else item.l for item in row) for row in ROWS]
    # A single net's slot is followed by an unused one, which keeps pairs
    # and single nets on one grid and spaces the single nets out.
    channel_slots = [slots(entries) for entries in CHANNELS]
    channel_height = [(max(table.values()) + 1) * TRACK_PITCH + 2 * MARGIN for table in channel_slots]
    tops, bottoms = [], []
    y = 0.0
    for index, row in enumerate(ROWS):
        flipped = index in FLIPPED
        tops.append(y)
        y = y - channel_height[index] - (0.2 if flipped else GATE_RISE + 0.2)
        bottom = y - heights[index]
        bottoms.append(bottom)
        place_row(cell, row, bottom)
        y = bottom - (GATE_RISE + 0.2 if flipped else 0.0)
    tops.append(y)
    last = len(ROWS)

    def track_y(channel, net, x):
        half = -1 if x < 0 else 1
        slot = channel_slots[channel].get((net, half))
        if slot is None:
            raise RuntimeError(f"channel {channel} has no track for {net}")
        return tops[channel] - MARGIN - slot * TRACK_PITCH

    # stubs: (channel, net, x, y from)
    stubs = []
    for index, row in enumerate(ROWS):
        bottom = bottoms[index]
        flipped = index in FLIPPED
        strip_channel, gate_channel = (index, index + 1) if flipped else (index + 1, index)
        for item in row:
            if isinstance(item, Tap):
                box = cell.bbox(item.instance, "Metal1")
                stubs.append((index + 1, item.net, box.center().x, box.bottom))
                continue
            for x, net in item.strips:
                stubs.append((strip_channel, net, x, bottom if flipped else bottom + item.w))
            gate_x, gate_y = gate_contacts(cell, item, bottom, flipped)
            if item.dummy:
                # tie the gate to the outer strip, away from the active units
                strip_x = item.strips[-1][0] if item.mirror else item.strips[0][0]
                low, high = (gate_y - 0.18, bottom + 0.1) if flipped else (bottom + item.w - 0.1, gate_y + 0.18)
                cell.rect("Metal1", strip_x - STUB_WIDTH / 2, low, strip_x + STUB_WIDTH / 2, high)
                cell.rect("Metal1", min(strip_x - 0.08, gate_x - 0.13), gate_y - 0.18,
                          max(strip_x + 0.08, gate_x + 0.13), gate_y + 0.18)
            else:
                stubs.append((gate_channel, item.gate, gate_x, gate_y))

    # Metal1 stubs and their vias onto the tracks
    drawn = []
    for channel, net, x, y_start in stubs:
        y_track = track_y(channel, net, x)
        low, high = sorted((y_start, y_track))
        for other in drawn:
            if other[0] == channel and other[1] != net and abs(other[2] - x) < STUB_CLEAR \
                    and other[3] < high + 0.4 and low - 0.4 < other[4]:
                raise RuntimeError(f"stubs of {net} and {other[1]} meet near x={x:.2f} in channel {channel}")
        drawn.append((channel, net, x, low, high, y_track))
        cell.rect("Metal1", x - STUB_WIDTH / 2, low - 0.1, x + STUB_WIDTH / 2, high)
        cell.via("Metal1", "Metal2", x, y_track)

    # spine columns, outside the widest row
    half_width = max(abs(cell.bbox(item.instance).left) for row in ROWS for item in row) + 1.0
    columns = {}    # (net, half) -> x
    column = 0
    for entry in SPINES:
        for offset, net in enumerate(entry if isinstance(entry, tuple) else (entry,)):
            x = half_width + (column + offset) * SPINE_PITCH
            columns[(net, -1)] = -x
            mate = entry[1 - offset] if isinstance(entry, tuple) else net
            columns[(mate, 1)] = x
        column += len(entry) if isinstance(entry, tuple) else 1
    outer = half_width + column * SPINE_PITCH

    # ties across both halves, between ground shields, below the last channel
    tie_top = tops[last] - (max(channel_slots[last].values()) + 1) * TRACK_PITCH - 2 * MARGIN
    tie_nets = ["vssa"]
    for pair in TIES:
        tie_nets += [pair[0], pair[1], "vssa"]
    tie_y = {}
    for slot, net in enumerate(tie_nets):
        tie_y.setdefault(net, []).append(tie_top - slot * TRACK_PITCH)
    lowest = tie_top - len(tie_nets) * TRACK_PITCH

    # tracks: one piece a net and half, from the spine to the innermost stub
    pieces = {}     # (channel, net, half) -> [xs], y
    for channel, net, x, _, _, y_track in drawn:
        half = -1 if x < 0 else 1
        pieces.setdefault((channel, net, half, y_track), []).append(x)
    spine_ys = {}   # (net, half) -> [y]
    singles = {entry for entries in CHANNELS for entry in entries if not isinstance(entry, tuple)}
    for (channel, net, half, y_track), xs in pieces.items():
        if net in singles:
            continue
        if (net, half) in columns:
            xs = xs + [columns[(net, half)]]
            spine_ys.setdefault((net, half), []).append(y_track)
        width = TRACK_WIDTH
        left, right = min(xs) - 0.15, max(xs) + 0.15
        if half < 0 and right > -0.15 or half > 0 and left < 0.15:
            raise RuntimeError(f"{net} crosses the centre line in channel {channel}")
        if right - left < 1.0:
            left, right = (right - 1.0, right) if half < 0 else (left, left + 1.0)
        cell.rect("Metal2", left, y_track - width / 2, right, y_track + width / 2)
    # single nets run the whole width, from spine to spine
    for channel, entries in enumerate(CHANNELS):
        for net in entries:
            if isinstance(net, tuple):
                continue
            y_track = track_y(channel, net, -1)
            xs = [x for c, n, x, _, _, _ in drawn if (c, n) == (channel, net)]
            for half in (-1, 1):
                if (net, half) in columns:
                    xs.append(columns[(net, half)])
                    spine_ys.setdefault((net, half), []).append(y_track)
            if net in CENTRE_SPINES:
                spine_ys.setdefault((net, 0), []).append(y_track)
                xs.append(0.0)
            width = 0.3 if net in SUPPLIES else TRACK_WIDTH
            left, right = min(min(xs) - 0.15, -0.5), max(max(xs) + 0.15, 0.5)
            cell.rect("Metal2", left, y_track - width / 2, right, y_track + width / 2)
    for net, ys in tie_y.items():
        for y_tie in ys:
            width = 0.3 if net in SUPPLIES else TRACK_WIDTH
            cell.rect("Metal2", -outer, y_tie - width / 2, outer, y_tie + width / 2)
            for half in (-1, 1):
                spine_ys.setdefault((net, half), []).append(y_tie)

    # substrate strips along the top and bottom edges, tied to the ground spines
    top_strip = tops[0] + 0.2
    bottom_strip = lowest - 0.6
    strip_left = -outer - 0.5
    for y_strip in (top_strip, bottom_strip):
        cell.place("ptap1", strip_left, y_strip, w=f"{2 * -strip_left:.3f}u", l="0.5u")
        for half in (-1, 1):
            x = columns[("vssa", half)]
            cell.via("Metal1", "Metal2", x, y_strip + 0.25)
            cell.rect("Metal2", x - 0.2, y_strip + 0.05, x + 0.2, y_strip + 0.45)
            spine_ys[("vssa", half)].append(y_strip + 0.25)

    # spines with their vias
    for (net, half), ys in spine_ys.items():
        x = 0.0 if half == 0 else columns[(net, half)]
        width = 0.3 if net in SUPPLIES else 0.2
        low, high = min(ys) - 0.15, max(ys) + 0.15
        if high - low < 1.0:
            high = low + 1.0
        cell.rect("Metal3", x - width / 2, low, x + width / 2, high)
        for y_via in set(ys):
            cell.via("Metal2", "Metal3", x, y_via)

    # wells and implant of the PMOS rows
    for index in WELL_ROWS:
        boxes = [cell.bbox(item.instance, "Activ") for item in ROWS[index]]
        cell.rect("NWell", min(b.left for b in boxes) - 0.4, min(b.bottom for b in boxes) - 0.4,
                  max(b.right for b in boxes) + 0.4, max(b.top for b in boxes) + 0.4)
        # One implant over all PMOS of the row, because the PCells' own
        # implants would stand closer than their spacing rule.
        devices = [cell.bbox(item.instance, "Activ") for item in ROWS[index] if isinstance(item, Device)]
        cell.rect("pSD", min(b.left for b in devices) - 0.18, min(b.bottom for b in devices) - 0.3,
                  max(b.right for b in devices) + 0.18, max(b.top for b in devices) + 0.3)

    # ports on the spines, at their lowest via
    for net, half in PORTS.items():
        ys = spine_ys[(net, half)]
        cell.label("Metal3", net, columns[(net, half)], min(ys))

    cell.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gruvic_comparator.gds")
