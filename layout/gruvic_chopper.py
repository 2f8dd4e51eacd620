#------------------------------------------------------------------------------
# gruvic_chopper.py  Layout of the input chopper
#------------------------------------------------------------------------------
"""Four bootstrapped gates in a row of columns, mirrored about x = 0, with
their sequencers and input buffers in one logic row on the axis.

Every device has its strips on Metal2 stubs down to Metal3 tracks below its
row and its gate on a stub up to tracks above the row.  Long vertical
connections (boost capacitors, supply straps) run on Metal4."""

import os
import sys
from collections import defaultdict

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

cell = kit.Cell("gruvic_chopper")

# ==============================================================================
# Floor plan, um
# ==============================================================================

COLUMN = 37.4           # width of one gate column
GAP = 3.0               # between the inner columns, on the axis
EDGE = COLUMN * 2 + GAP / 2
STRAP = EDGE + 1.5      # supply straps on Metal4 at x = -STRAP and +STRAP
PITCH = 1.6             # device slots in every row
MAIN_FINGERS = 8

# tracks below the gate row, column nets
GATE_ROW = 0.0
OUT_Y, IN_Y = -1.4, -3.2
WIDE = 1.2
GATE_DOWN = {"vssa": -4.6, "vdda": -5.4, "boost_top": -6.2, "boost_bottom": -7.0,
             "gate": -7.8, "pull": -8.6, "discharge": -9.4, "mid": -10.2}

# input lanes, each input on the lower lane on its own side
LANE_HIGH, LANE_LOW, LANE_WIDTH = -12.0, -15.0, 2.0

# tracks above the gate row
GATE_UP = {"boost_top": 6.0, "gate": 6.8, "pull": 7.6, "vdda": 8.4}
CONTROL = {"on_straight": 9.6, "off_straight": 10.4, "late_straight": 11.2,
           "on_crossed": 12.0, "off_crossed": 12.8, "late_crossed": 13.6}

# logic row and its tracks
LOGIC_ROW = 22.5
LOGIC_DOWN = {"vssa": 14.6, "vdda": 15.4, "t1": 16.2, "t2": 17.0, "t3": 17.8,
              "t4": 18.6, "t5": 19.4, "t6": 20.2, "t7": 21.0}
LOGIC_UP = {"u1": 26.0, "u2": 26.8, "u3": 27.6, "u4": 28.4, "u5": 29.2, "u6": 30.0}

# boost capacitors: MIM origin and the two plate taps, column-local x
CAP_X, CAP_Y, CAP_SIZE = 1.5, 34.0, 28.0
TAP_Y = CAP_Y - 0.6 - 1.5
BOTTOM_TAP_X, TOP_TAP_X = 10.0, 20.0

TRACK_WIDTH = 0.3
STUB_WIDTH = 0.2
CLEARANCE = 0.5         # centre to centre of stubs on different nets


class Frame:
    """Column-local x to layout x; sign -1 draws the mirror image."""

    def __init__(self, origin, sign=1):
        self.origin, self.sign = origin, sign

    def x(self, local):
        return self.origin + self.sign * local


# ==============================================================================
# Bookkeeping of tracks and stubs
# ==============================================================================

tracks = defaultdict(list)          # (track, y, width) -> x of its taps
stubs = []                          # (x, y1, y2, net)


def shapes(kind, **parameters):
    """Merged boxes of a PCell on Metal1 and GatPoly, in the PCell's own um."""
    pcell = cell.pcell(kind, **parameters)
    result = {}
    for layer in ("Metal1", "GatPoly", "Activ"):
        region = db.Region(pcell.begin_shapes_rec(cell.layer(layer))).merged()
        boxes = [db.DBox(polygon.bbox()) * cell.layout.dbu for polygon in region.each()]
        result[layer] = sorted(boxes, key=lambda box: box.left)
    return result


def stub(x, y_from, ys, track_names):
    """Metal2 from a device down or up to one or more tracks, with a via on each."""
    low, high = min([y_from] + ys), max([y_from] + ys)
    cell.rect("Metal2", x - STUB_WIDTH / 2, low, x + STUB_WIDTH / 2, high)
    stubs.append((x, low, high, track_names[0][0].removesuffix("_gate")))
    for y, (name, width) in zip(ys, track_names):
        # Vias closer than their own size would merge into an illegal cut, so
        # a stub beside another one of its net joins that via on Metal2.
        taps = tracks[(name, y, width)]
        near = [other for other in taps if abs(other - x) < 0.45]
        if near:
            cell.rect("Metal2", min(x, near[0]) - 0.1, y - 0.1, max(x, near[0]) + 0.1, y + 0.1)
            continue
        cell.via("Metal2", "Metal3", x, y)
        taps.append(x)


def strip_via(x, bottom, top):
    """Via1 column over one source or drain strip."""
    height = top - bottom
    rows = max(1, int((height - 0.3 + 0.22) / 0.41))
    cell.via("Metal1", "Metal2", x, (bottom + top) / 2, rows=rows)
    if rows == 1:
        # short strips fall below the Metal1 minimum area
        cell.rect("Metal1", x - 0.145, (bottom + top) / 2 - 0.17, x + 0.145, (bottom + top) / 2 + 0.17)
    return (bottom + top) / 2


def gate_contact(x, y):
    """Poly contact with Metal1 padded to the minimum area, and Via1 on it."""
    cell.via("GatPoly", "Metal1", x, y)
    cell.rect("Metal1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    cell.via("Metal1", "Metal2", x, y)


def device(frame, local_x, row, kind, w, drain, gate, source, down, up, ng=1):
    """One MOS whose strips go down to the tracks in down and whose gate goes
    up to the track in up; down and up map a net to (track, y, width)."""
    geometry = shapes(kind, w=w, l="0.13u", ng=ng)
    width = geometry["Activ"][-1].right
    mirror = frame.sign < 0
    origin = frame.x(local_x)
    cell.place(kind, origin, row, mirror=mirror, w=w, l="0.13u", ng=ng)

    def to_layout(local):
        return origin - local if mirror else origin + local

    strips = geometry["Metal1"]
    for index, box in enumerate(strips):
        net = source if index % 2 == 0 else drain
        x = to_layout(box.center().x)
        y = strip_via(x, row + max(box.bottom, 0.0) + (0.3 if box.height() > 2 else 0),
                      row + box.top - (0.5 if box.height() > 2 else 0))
        name, track_y, track_width = down[net]
        stub(x, y, [track_y], [(name, track_width)])

    fingers = geometry["GatPoly"]
    height = max(box.top for box in geometry["Activ"])
    if ng == 1:
        finger = fingers[0]
        x = to_layout(finger.center().x)
        pad = row + height + 0.5
        cell.rect("GatPoly", x - 0.065, row + finger.top - 0.05, x + 0.065, pad)
        gate_contact(x, pad)
        points = [x]
    else:
        # poly bar over the finger ends, contacts on the bar
        top = row + height
        left, right = to_layout(fingers[0].left), to_layout(fingers[-1].right)
        cell.rect("GatPoly", left, top + 0.1, right, top + 0.5)
        cell.rect("Metal1", left, top + 0.2, right, top + 0.5)
        pad = top + 0.35
        points = []
        for index in range(1, ng, 2):
            x = to_layout((fingers[index].center().x + fingers[index + 1].center().x) / 2
                          if index + 1 < ng else fingers[index].center().x)
            cell.via("GatPoly", "Metal1", x, pad)
            cell.via("Metal1", "Metal2", x, pad)
            points.append(x)
    name, track_y, track_width = up[gate]
    for x in points:
        stub(x, pad, [track_y], [(name, track_width)])
    return width


def tap(frame, local_x, row, kind, net, down):
    """Substrate or well tap, 1 x 1 um, strapped down to its supply track."""
    mirror = frame.sign < 0
    origin = frame.x(local_x)
    x = origin - 0.5 if mirror else origin + 0.5
    cell.place(kind, origin - 1.0 if mirror else origin, row, w="1u", l="1u")
    cell.via("Metal1", "Metal2", x, row + 0.5)
    name, track_y, track_width = down[net]
    stub(x, row + 0.5, [track_y], [(name, track_width)])


def tie_below(frame, local_x, row):
    """Substrate tap, 1 x 1 um, centred under a vssa strip below the row and
    joined to that strip's Metal2 stub by one via, so it needs no stub of its
    own."""
    x = frame.x(local_x)
    y = row - 1.1
    cell.place("ptap1", x - 0.5, y - 0.5, w="1u", l="1u")
    cell.via("Metal1", "Metal2", x, y)


def link(frame, local_x, net, down, up):
    """Metal2 through a row joining a net's track below to its track above."""
    x = frame.x(local_x)
    name_down, y_down, width_down = down[net]
    name_up, y_up, width_up = up[net]
    stub(x, y_down, [y_down, y_up], [(name_down, width_down), (name_up, width_up)])


def well(frame, local_left, local_right, row, height):
    """One NWell over a group of PMOS and their tap."""
    a, b = frame.x(local_left - 0.31), frame.x(local_right + 0.31)
    cell.rect("NWell", a, row - 0.31, b, row + height + 0.31)


# ==============================================================================
# Gate columns
# ==============================================================================

# Left to right: straight and crossed gate into OUTP, then their mirror
# images into OUTN.  Both outputs see the same wires and neighbours.
COLUMNS = [
    ("pp", Frame(-EDGE), "inp", "outp", "straight", LANE_HIGH),
    ("np", Frame(-EDGE + COLUMN), "inn", "outp", "crossed", LANE_LOW),
    ("pn", Frame(EDGE - COLUMN, -1), "inp", "outn", "crossed", LANE_LOW),
    ("nn", Frame(EDGE, -1), "inn", "outn", "straight", LANE_HIGH),
]

for suffix, frame, input_net, output_net, pair, lane in COLUMNS:
    local = {role: (f"{role}_{suffix}", y, TRACK_WIDTH) for role, y in GATE_DOWN.items()}
    local["vssa"] = ("vssa_gates", GATE_DOWN["vssa"], TRACK_WIDTH)
    local["vdda"] = ("vdda_gates", GATE_DOWN["vdda"], TRACK_WIDTH)
    local["out"] = (output_net, OUT_Y, WIDE)
    local["in"] = (f"in_{suffix}", IN_Y, WIDE)
    above = {"gate": (f"gate_{suffix}", GATE_UP["gate"], TRACK_WIDTH),
             "pull": (f"pull_{suffix}", GATE_UP["pull"], TRACK_WIDTH),
             "vdda": ("vdda_cascodes", GATE_UP["vdda"], TRACK_WIDTH),
             "boost_top": (f"boost_top_{suffix}_gate", GATE_UP["boost_top"], TRACK_WIDTH)}
    for role in ("on", "off", "late"):
        name = f"{role}_{pair}"
        above[role] = (name, CONTROL[name], TRACK_WIDTH)

    # main NMOS, 44/0.13 um in eight fingers
    # Source strips continue down to the input lane so that the input current
    # never runs along the narrow column track.
    row = GATE_ROW
    geometry = shapes("nmos", w="44u", l="0.13u", ng=MAIN_FINGERS)
    main_x = 3.0
    device(frame, main_x, row, "nmos", "44u", "out", "gate", "in",
           {"out": local["out"], "in": local["in"]}, above, ng=MAIN_FINGERS)
    for index, box in enumerate(geometry["Metal1"]):
        if index % 2 == 0:
            x = frame.x(main_x + box.center().x)
            cell.rect("Metal2", x - STUB_WIDTH / 2, lane, x + STUB_WIDTH / 2, IN_Y)
            stubs.append((x, lane, IN_Y, f"in_{suffix}"))
            cell.via("Metal2", "Metal3", x, lane, columns=1, rows=3)

    tap(frame, 1.0, row, "ptap1", "vssa", local)
    slots = [
        (9.0, "nmos", "1u", 1, "boost_bottom", "late", "vssa"),        # ground
        (10.6, "nmos", "2u", 1, "boost_bottom", "gate", "in"),         # follow
        (12.2, "nmos", "0.5u", 1, "pull", "on", "boost_bottom"),       # kick
        (13.8, "nmos", "0.5u", 1, "pull", "gate", "boost_bottom"),     # keep
        (15.4, "nmos", "6u", 4, "gate", "boost_top", "mid"),           # upper cascode
        (18.6, "nmos", "6u", 4, "mid", "vdda", "discharge"),           # lower cascode
        (21.8, "nmos", "2u", 1, "discharge", "off", "vssa"),           # off
        (24.2, "pmos", "1u", 1, "out", "off", "in"),                   # PMOS of the gate
        (25.8, "pmos", "0.5u", 1, "pull", "on", "vdda"),               # release
        (27.4, "pmos", "2u", 1, "discharge", "off", "vdda"),           # keeper
        (32.9, "pmos", "1u", 1, "vdda", "gate", "boost_top"),          # charge
        (34.5, "pmos", "2u", 1, "gate", "pull", "boost_top"),          # top
    ]
    for local_x, kind, w, fingers, drain, gate, source in slots:
        device(frame, local_x, row, kind, w, drain, gate, source, local, above, ng=fingers)
    # The tap beside the main NMOS lies 21 um from the off NMOS, over the
    # 20 um the kit allows from any part of N+Activ to a substrate tie, so a
    # second tie sits under that NMOS's grounded source strip, the first
    # strip, which device() gives the source.
    off_x, _, off_w, _, _, _, _ = next(slot for slot in slots if slot[4:6] == ("discharge", "off"))
    strip = shapes("nmos", w=off_w, l="0.13u", ng=1)["Metal1"][0].center().x
    tie_below(frame, off_x + strip, row)
    tap(frame, 29.0, row, "ntap1", "vdda", local)
    tap(frame, 36.1, row, "ntap1", "boost_top", local)
    well(frame, 24.2, 30.0, row, 2.0)
    well(frame, 32.9, 37.1, row, 2.0)

    # gate, pull and the cascode bias through the row
    link(frame, 8.2, "gate", local, above)
    link(frame, 23.1, "pull", local, above)
    link(frame, 31.3, "vdda", local, above)

    # boost capacitor, bottom plate on Metal5 and top plate on TopMetal1
    cap_x = frame.x(CAP_X) - (CAP_SIZE if frame.sign < 0 else 0)
    cell.place("cmim", cap_x, CAP_Y, w=f"{CAP_SIZE:g}u", l=f"{CAP_SIZE:g}u")
    bottom_x, top_x = frame.x(BOTTOM_TAP_X), frame.x(TOP_TAP_X)
    cell.rect("Metal5", bottom_x - 0.5, TAP_Y - 0.5, bottom_x + 0.5, CAP_Y)
    cell.via("Metal4", "Metal5", bottom_x, TAP_Y, columns=2, rows=2)
    cell.rect("TopMetal1", top_x - 1.0, TAP_Y - 0.82, top_x + 1.0, CAP_Y + 1.0)
    cell.via("Metal4", "TopMetal1", top_x, TAP_Y)
    for x, role in ((bottom_x, "boost_bottom"), (top_x, "boost_top")):
        name, y, width = local[role]
        cell.rect("Metal4", x - 0.3, y, x + 0.3, TAP_Y)
        cell.via("Metal3", "Metal4", x, y)
        tracks[(name, y, width)].append(x)

    # the top plate also drops onto the upper cascode's gate track
    name, y, width = above["boost_top"]
    cell.via("Metal3", "Metal4", top_x, y)
    tracks[(name, y, width)].append(top_x)

# ==============================================================================
# Input lanes and their crossing on the axis
# ==============================================================================

half = LANE_WIDTH / 2
# inp: upper lane on the left, down on Metal3 at the axis, lower lane on the right
cell.rect("Metal3", -EDGE, LANE_HIGH - half, half, LANE_HIGH + half)
cell.rect("Metal3", -half, LANE_LOW - half, half, LANE_HIGH + half)
cell.rect("Metal3", -half, LANE_LOW - half, EDGE - COLUMN + 8.0, LANE_LOW + half)
# inn: lower lane on the left, over inp on Metal4, upper lane on the right
crossing = (LANE_HIGH + LANE_LOW) / 2
cell.rect("Metal3", -EDGE + COLUMN - 8.0, LANE_LOW - half, -3.0, LANE_LOW + half)
cell.rect("Metal4", -4.0, LANE_LOW - half, -2.0, crossing + half)
cell.rect("Metal4", -4.0, crossing - half, 4.0, crossing + half)
cell.rect("Metal4", 2.0, crossing - half, 4.0, LANE_HIGH + half)
cell.rect("Metal3", 3.0, LANE_HIGH - half, EDGE, LANE_HIGH + half)
cell.via("Metal3", "Metal4", -3.0, LANE_LOW, columns=3, rows=3)
cell.via("Metal3", "Metal4", 3.0, LANE_HIGH, columns=3, rows=3)

# ==============================================================================
# Logic row: straight sequencer, input buffers, crossed sequencer
# ==============================================================================

def sequencer(frame, pair):
    """Enable sequencer of one pair, NMOS nearest the axis."""
    down = {"vssa": ("vssa_logic", LOGIC_DOWN["vssa"], TRACK_WIDTH),
            "vdda": ("vdda_logic", LOGIC_DOWN["vdda"], TRACK_WIDTH)}
    for role, slot in (("stage1", "t1"), ("stage2", "t2"), ("stage4", "t3"),
                       ("on_mid", "t4"), ("late_mid", "t5")):
        down[role] = (f"{role}_{pair}", LOGIC_DOWN[slot], TRACK_WIDTH)
    for role in ("on", "off", "late"):
        name = f"{role}_{pair}"
        down[role] = (name, CONTROL[name], TRACK_WIDTH)
    up = {"enable": (pair, LOGIC_UP["u1"], TRACK_WIDTH)}
    for role, slot in (("stage1", "u2"), ("stage2", "u3"), ("off", "u4"), ("stage4", "u5")):
        up[role] = (f"{role}_{pair}_gate", LOGIC_UP[slot], TRACK_WIDTH)

    row = LOGIC_ROW
    tap(frame, 0.0, row, "ptap1", "vssa", down)
    nmos = [("0.25u", "stage1", "enable", "vssa"), ("0.25u", "stage2", "stage1", "vssa"),
            ("0.25u", "stage4", "off", "vssa"), ("1u", "off", "stage2", "vssa"),
            ("0.25u", "on", "stage1", "vssa"), ("0.25u", "on", "off", "vssa"),
            ("0.25u", "late", "stage2", "vssa"), ("0.25u", "late", "stage4", "vssa")]
    x = PITCH
    for w, drain, gate, source in nmos:
        device(frame, x, row, "nmos", w, drain, gate, source, down, up)
        x += PITCH
    for net in ("stage1", "stage2", "stage4", "off"):
        link(frame, x - 0.3, net, down, up)
        x += 1.0
    x += 1.2
    pmos = [("0.5u", "stage1", "enable", "vdda"), ("0.5u", "stage2", "stage1", "vdda"),
            ("0.5u", "stage4", "off", "vdda"), ("2u", "off", "stage2", "vdda"),
            ("1u", "on_mid", "stage1", "vdda"), ("1u", "on", "off", "on_mid"),
            ("1u", "late_mid", "stage2", "vdda"), ("1u", "late", "stage4", "late_mid")]
    left = x
    for w, drain, gate, source in pmos:
        device(frame, x, row, "pmos", w, drain, gate, source, down, up)
        x += PITCH
    tap(frame, x, row, "ntap1", "vdda", down)
    well(frame, left, x + 1.0, row, 2.0)
    return x + 1.0


def buffers(frame):
    """Input inverters and the two enable gates, PMOS on the left."""
    down = {"vssa": ("vssa_logic", LOGIC_DOWN["vssa"], TRACK_WIDTH),
            "vdda": ("vdda_logic", LOGIC_DOWN["vdda"], TRACK_WIDTH)}
    for net, slot in (("chop1", "t1"), ("chop2", "t2"), ("chopen1", "t3"),
                      ("straight_mid", "t4"), ("crossed_mid", "t5"),
                      ("straight", "t6"), ("crossed", "t7")):
        down[net] = (net, LOGIC_DOWN[slot], TRACK_WIDTH)
    up = {"straight": ("straight", LOGIC_UP["u1"], TRACK_WIDTH),
          "crossed": ("crossed", LOGIC_UP["u1"], TRACK_WIDTH)}
    for net, slot in (("chop", "u2"), ("chopen", "u3"), ("chop1", "u4"),
                      ("chop2", "u5"), ("chopen1", "u6")):
        up[net] = (f"{net}_gate", LOGIC_UP[slot], TRACK_WIDTH)

    row = LOGIC_ROW
    x = 0.0
    link(frame, x + 0.3, "straight", down, up)
    x += 1.6
    left = x
    tap(frame, x, row, "ntap1", "vdda", down)
    x += PITCH
    pmos = [("0.5u", "chop1", "chop", "vdda"), ("0.5u", "chop2", "chop1", "vdda"),
            ("0.5u", "chopen1", "chopen", "vdda"),
            ("1u", "straight_mid", "chopen1", "vdda"), ("1u", "straight", "chop2", "straight_mid"),
            ("1u", "crossed_mid", "chopen1", "vdda"), ("1u", "crossed", "chop1", "crossed_mid")]
    for w, drain, gate, source in pmos:
        device(frame, x, row, "pmos", w, drain, gate, source, down, up)
        x += PITCH
    well(frame, left, x - PITCH + 0.81, row, 1.0)
    x += 1.2
    for net in ("chop1", "chop2", "chopen1"):
        link(frame, x, net, down, up)
        x += 1.0
    nmos = [("0.25u", "chop1", "chop", "vssa"), ("0.25u", "chop2", "chop1", "vssa"),
            ("0.25u", "chopen1", "chopen", "vssa"),
            ("0.25u", "straight", "chopen1", "vssa"), ("0.25u", "straight", "chop2", "vssa"),
            ("0.25u", "crossed", "chopen1", "vssa"), ("0.25u", "crossed", "chop1", "vssa")]
    for w, drain, gate, source in nmos:
        device(frame, x, row, "nmos", w, drain, gate, source, down, up)
        x += PITCH
    tap(frame, x, row, "ptap1", "vssa", down)
    x += 1.0 + 0.6
    link(frame, x, "crossed", down, up)
    return x + 0.3


# buffers centred on the axis, a sequencer on each side as mirror images
BUFFER_WIDTH = 31.7
if abs(buffers(Frame(-BUFFER_WIDTH / 2)) - BUFFER_WIDTH) > 1e-6:
    raise ValueError("BUFFER_WIDTH no longer matches the buffer row")
sequencer(Frame(-BUFFER_WIDTH / 2 - 2.6, -1), "straight")
sequencer(Frame(BUFFER_WIDTH / 2 + 2.6), "crossed")

# ==============================================================================
# Supplies
# ==============================================================================

# Both supplies reach Metal4 straps at the two outer edges, vssa inside.
SUPPLY_TRACKS = {
    "vssa": (("vssa_gates", GATE_DOWN["vssa"]), ("vssa_logic", LOGIC_DOWN["vssa"])),
    "vdda": (("vdda_gates", GATE_DOWN["vdda"]), ("vdda_cascodes", GATE_UP["vdda"]),
             ("vdda_logic", LOGIC_DOWN["vdda"])),
}
for sign in (-1, 1):
    for net, offset in (("vssa", 0.0), ("vdda", 1.0)):
        x = sign * (STRAP + offset)
        ys = [y for _, y in SUPPLY_TRACKS[net]]
        cell.rect("Metal4", x - 0.3, min(ys) - 0.3, x + 0.3, max(ys) + 0.3)
        for name, y in SUPPLY_TRACKS[net]:
            tracks[(name, y, TRACK_WIDTH)].append(x)
            cell.via("Metal3", "Metal4", x, y)

# ==============================================================================
# Tracks
# ==============================================================================

drawn = []
for (name, y, width), xs in sorted(tracks.items(), key=lambda item: item[0][1]):
    left, right = min(xs) - 0.3, max(xs) + 0.3
    for other, other_y, other_width, other_left, other_right in drawn:
        if (abs(other_y - y) < (width + other_width) / 2 + 0.21
                and left < other_right + 0.3 and other_left < right + 0.3):
            raise ValueError(f"track {name} at y={y} meets {other}")
    drawn.append((name, y, width, left, right))
    cell.rect("Metal3", left, y - width / 2, right, y + width / 2)

problems = []
for index, (x, low, high, net) in enumerate(stubs):
    for other_x, other_low, other_high, other_net in stubs[index + 1:]:
        if (net != other_net and abs(x - other_x) < CLEARANCE
                and low < other_high + 0.3 and other_low < high + 0.3):
            problems.append(f"stubs of {net} and {other_net} meet at x={x:.2f}, y {low:.1f}..{high:.1f} and {other_low:.1f}..{other_high:.1f}")

if problems:
    raise ValueError("\n".join(problems))

# ==============================================================================
# Ports
# ==============================================================================

cell.label("Metal3", "inp", -EDGE + COLUMN / 2, LANE_HIGH)
cell.label("Metal3", "inn", EDGE - COLUMN / 2, LANE_HIGH)
cell.label("Metal3", "outp", -EDGE + COLUMN, OUT_Y)
cell.label("Metal3", "outn", EDGE - COLUMN, OUT_Y)
chop = [entry for entry in drawn if entry[0] == "chop_gate"][0]
chopen = [entry for entry in drawn if entry[0] == "chopen_gate"][0]
cell.label("Metal3", "chop", chop[3] + 0.2, chop[1])
cell.label("Metal3", "chopen", chopen[3] + 0.2, chopen[1])
cell.label("Metal4", "vssa", -STRAP, GATE_DOWN["vssa"])
cell.label("Metal4", "vdda", -STRAP - 1.0, GATE_DOWN["vdda"])

cell.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gruvic_chopper.gds")
