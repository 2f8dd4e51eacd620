#------------------------------------------------------------------------------
# gruvic_sampler.py  Layout of the bootstrapped sampler
#------------------------------------------------------------------------------
import sys

import kit

#==============================================================================
# Floor plan
#==============================================================================

# main switch width and the side of each cancellation capacitor
MAIN_WIDTH = "8u"
CROSS_SIZE = 1.88

# One row of devices, left to right, as kind, width, length and the nets of
# the left strip, gate and right strip. The N switch is the mirror image of
# the P switch, its strips swapped, and the shared logic sits between them.
# The main switch has two fingers with its drain between them, so the drain
# on the top plate is one strip.
P_SWITCH = [
    ("ntap", "top_p"),
    ("pmos", "1u",   "0.13u", "top_p",       "gate_p", "vdda"),
    ("pmos", "2u",   "0.13u", "top_p",       "pull_p", "gate_p"),
    ("gap",),
    ("ptap", "vssa"),
    ("nmos", "2u",   "0.13u", "inp",         "gate_p", "bottom_p"),
    ("nmos", "1u",   "0.13u", "vssa",        "late",   "bottom_p"),
    ("nmos", "0.5u", "0.13u", "bottom_p",    "on",     "pull_p"),
    ("nmos", "0.5u", "0.13u", "bottom_p",    "gate_p", "pull_p"),
    ("ptap", "vssa"),
    ("switch", MAIN_WIDTH, "0.13u", "inp",   "gate_p", "topp"),
    ("nmos", "12u",  "0.13u", "gate_p",      "vdda",   "discharge_p"),
    ("nmos", "2u",   "0.13u", "discharge_p", "off",    "vssa"),
    ("ptap", "vssa"),
]
LOGIC = [
    ("nmos", "0.3u", "0.13u", "vssa",        "track",  "track1"),
    ("nmos", "0.5u", "0.13u", "vssa",        "track1", "track2"),
    ("nmos", "0.3u", "0.13u", "vssa",        "off",    "track4"),
    ("nmos", "2u",   "0.13u", "vssa",        "track2", "off"),
    ("ptap", "vssa"),
    ("gap",),
    ("ntap", "vdda"),
    ("pmos", "0.5u", "0.13u", "vdda",        "on",     "pull_p"),
    ("pmos", "2u",   "0.13u", "vdda",        "off",    "discharge_p"),
    ("pmos", "0.5u", "0.13u", "vdda",        "track",  "track1"),
    ("pmos", "1u",   "0.13u", "vdda",        "track1", "track2"),
    ("pmos", "0.5u", "0.13u", "vdda",        "off",    "track4"),
    ("pmos", "4u",   "0.13u", "vdda",        "track2", "off"),
    ("pmos", "2u",   "0.13u", "vdda",        "track1", "on_mid"),
    ("pmos", "2u",   "0.13u", "on_mid",      "off",    "on"),
    ("pmos", "2u",   "0.13u", "vdda",        "track2", "late_mid"),
    ("pmos", "2u",   "0.13u", "late_mid",    "track4", "late"),
    ("pmos", "2u",   "0.13u", "discharge_n", "off",    "vdda"),
    ("pmos", "0.5u", "0.13u", "pull_n",      "on",     "vdda"),
    ("ntap", "vdda"),
    ("gap",),
    ("ptap", "vssa"),
    ("nmos", "0.5u", "0.13u", "on",          "track1", "vssa"),
    ("nmos", "0.5u", "0.13u", "on",          "off",    "vssa"),
    ("nmos", "0.5u", "0.13u", "late",        "track2", "vssa"),
    ("nmos", "0.5u", "0.13u", "late",        "track4", "vssa"),
]
MIRROR = {"inp": "inn", "topp": "topn"}
OPPOSITE = {"gate_p": "gate_n", "gate_n": "gate_p"}


def mirrored(net):
    if net in MIRROR:
        return MIRROR[net]
    return net[:-2] + "_n" if net.endswith("_p") else net


def n_switch():
    row = []
    for entry in reversed(P_SWITCH):
        if entry[0] == "switch":
            row.append(entry[:3] + tuple(mirrored(net) for net in entry[3:]))
        elif entry[0] in ("nmos", "pmos"):
            kind, width, length, left, gate, right = entry
            row.append((kind, width, length, mirrored(right), mirrored(gate), mirrored(left)))
        elif entry[0] in ("ntap", "ptap"):
            row.append((entry[0], mirrored(entry[1])))
        else:
            row.append(entry)
    return row


ROW = P_SWITCH + LOGIC + n_switch()

#==============================================================================
# Geometry, um
#==============================================================================

GAP       = 0.9     # Activ to Activ along the row
WELL_GAP  = 1.6     # NMOS Activ to PMOS Activ, across a well edge
ROW_TOP   = 12.0    # tallest device
GATE_Y    = ROW_TOP + 0.8
PITCH     = 0.8     # channel tracks
CAP_GAP   = 4.0     # gate channel to capacitors
TAP_Y     = GATE_Y - 1.0   # gate taps of the cancellation capacitors
CROSS_REACH = 2.0   # between the loops of the crossing gates
WIDE      = {"vdda": 0.5, "vssa": 0.5, "inp": 0.5, "inn": 0.5}
OUTPUTS   = ("topp", "topn")
PORTS     = ("inp", "inn", "topp", "topn", "track", "vdda", "vssa")


def um(text):
    return float(text.rstrip("u"))


def pads(cell, x, y):
    """Metal3 and Metal4 pads at a via stack, for the minimum area."""
    for layer in ("Metal3", "Metal4"):
        cell.rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def tracks(spans):
    """Track index of each net. Nets whose spans are apart share a track,
    longest first, so a net and its mirror image land together."""
    index = {}
    used = []
    for net in sorted(spans, key=lambda n: (-(spans[n][1] - spans[n][0]), n)):
        low, high = spans[net]
        for k in range(len(used)):
            if all(high + 0.6 < a or low - 0.6 > b for a, b in used[k]):
                used[k].append((low, high))
                index[net] = k
                break
        else:
            used.append([(low, high)])
            index[net] = len(used) - 1
    return index


def main(path):
    cell = kit.Cell("gruvic_sampler")
    lower = {}       # net: x and start of each drop from a strip or tap
    upper = {}       # net: x and start of each rise from a gate or capacitor
    wells = []
    outputs = []     # drain net, opposite gate, x and y of each output stack
    x = 0.0
    previous = None

    #==========================================================================
    # Device row
    #==========================================================================
    for entry in ROW:
        kind = entry[0]
        if kind == "gap":
            x += 1.0
            continue
        if previous in ("nmos", "pmos") and kind in ("nmos", "pmos") and previous != kind:
            x += WELL_GAP - GAP

        # taps
        if kind in ("ntap", "ptap"):
            net = entry[1]
            if kind == "ptap":
                cell.place("ptap1", x, 0.0, w="1u", l="1u")
            else:
                # Drawn by hand, because the kit's ntap1 adds an nBuLay that
                # breaks NBL.a against the one generated from a wide well.
                cell.rect("Activ", x, 0.0, x + 1.0, 1.0)
                cell.rect("Metal1", x + 0.08, 0.08, x + 0.92, 0.92)
                for cx in (0.22, 0.62):
                    for cy in (0.22, 0.62):
                        cell.rect("Cont", x + cx, cy, x + cx + 0.16, cy + 0.16)
                wells.append((x - 0.31, x + 1.31, 1.0))
            cell.via("Metal1", "Metal2", x + 0.5, 0.5)
            lower.setdefault(net, []).append((x + 0.5, 0.5))
            x += 1.0 + GAP
            previous = kind
            continue

        # main switch, drain straight up to its own cancellation capacitor
        if kind == "switch":
            _, width, length, source, gate, drain = entry
            w, l = um(width) / 2, um(length)
            cell.place("nmos", x, 0.0, w=width, l=length, ng=2)
            middle_strip = x + 0.53 + l
            for strip in (x + 0.15, x + 0.91 + 2 * l):
                cell.via("Metal1", "Metal2", strip, 0.105)
                cell.rect("Metal1", strip - 0.145, 0.0, strip + 0.145, 0.32)
                lower.setdefault(source, []).append((strip, 0.105))
            for finger in (x + 0.34 + l / 2, x + 0.72 + 1.5 * l):
                cell.rect("GatPoly", finger - l / 2, w, finger + l / 2, GATE_Y)
            cell.rect("GatPoly", x + 0.34, GATE_Y - 0.18, x + 0.72 + 2 * l, GATE_Y + 0.18)
            cell.via("GatPoly", "Metal1", middle_strip, GATE_Y)
            cell.rect("Metal1", middle_strip - 0.13, GATE_Y - 0.18, middle_strip + 0.13, GATE_Y + 0.18)
            cell.via("Metal1", "Metal2", middle_strip, GATE_Y)
            upper.setdefault(gate, []).append((middle_strip, GATE_Y))
            cell.via("Metal1", "Metal2", middle_strip, w - 0.105)
            cell.rect("Metal1", middle_strip - 0.145, w - 0.32, middle_strip + 0.145, w)
            cell.wire("Metal2", [(middle_strip, w - 0.105), (middle_strip, w + 0.9)], 0.2)
            cell.via("Metal2", "TopMetal1", middle_strip, w + 0.9)
            pads(cell, middle_strip, w + 0.9)
            outputs.append((drain, OPPOSITE[gate], middle_strip, w + 0.9))
            x += 2 * l + 1.06 + GAP
            previous = "nmos"
            continue

        # transistors
        _, width, length, left_net, gate, right_net = entry
        w, l = um(width), um(length)
        cell.place(kind, x, 0.0, w=width, l=length, ng=1)
        left = x + 0.15
        right = x + 0.53 + l
        centre = x + 0.34 + l / 2
        for strip, net in ((left, left_net), (right, right_net)):
            cell.via("Metal1", "Metal2", strip, 0.105)
            cell.rect("Metal1", strip - 0.145, 0.0, strip + 0.145, 0.32)
            lower.setdefault(net, []).append((strip, 0.105))
        cell.rect("GatPoly", centre - l / 2, w, centre + l / 2, GATE_Y)
        cell.via("GatPoly", "Metal1", centre, GATE_Y)
        cell.rect("Metal1", centre - 0.13, GATE_Y - 0.18, centre + 0.13, GATE_Y + 0.18)
        cell.via("Metal1", "Metal2", centre, GATE_Y)
        upper.setdefault(gate, []).append((centre, GATE_Y))
        if kind == "pmos":
            wells.append((x - 0.31, x + l + 0.99, w))
        x += l + 0.68 + GAP
        previous = kind
    width_um = x - GAP

    # one well for each group of neighbouring PMOS and their tap
    groups = []
    for left, right, height in sorted(wells):
        if groups and left - groups[-1][1] < 1.5:
            groups[-1][1] = max(groups[-1][1], right)
            groups[-1][2] = max(groups[-1][2], height)
        else:
            groups.append([left, right, height])
    for left, right, height in groups:
        cell.rect("NWell", left, -0.31, right, height + 0.31)

    #==========================================================================
    # Capacitors above the gate channel
    #==========================================================================

    # plus (TopMetal1), minus (Metal5), size, left edge
    middle = width_um / 2
    capacitors = [
        ("top_p", "bottom_p", 20.0, 2.0),
        ("top_n", "bottom_n", 20.0, width_um - 22.0),
    ]
    for plus, minus, size, at in capacitors:
        upper.setdefault(plus, [])
        upper.setdefault(minus, [])
    count = len(tracks({n: (0, 1) for n in upper}))
    cap_y = GATE_Y + 1.0 + PITCH * (count + 2) + CAP_GAP
    risers = [r[0] for n in upper for r in upper[n]]

    def free(x, step):
        """Nearest free place for a riser, moving by step."""
        while any(abs(x - r) < 0.8 for r in risers):
            x += step
        risers.append(x)
        return x

    for plus, minus, size, at in capacitors:
        cell.place("cmim", at, cap_y, w=f"{size}u", l=f"{size}u")
        outward = -0.1 if at < middle else 0.1

        # bottom plate, tab below the plate
        tab = free(at + (0.3 if outward < 0 else size - 0.3), outward)
        cell.rect("Metal5", min(at - 0.6, tab - 0.6), cap_y - 1.6, max(at + size + 0.6, tab + 0.6), cap_y)
        cell.via("Metal2", "Metal5", tab, cap_y - 1.1)
        pads(cell, tab, cap_y - 1.1)
        upper[minus].append((tab, cap_y - 1.1))

        # top plate, TopMetal1 down past the bottom plate
        tab = free(at + size / 2, outward)
        cell.rect("TopMetal1", tab - 0.82, cap_y - 3.6, tab + 0.82, cap_y + 2.0)
        cell.via("Metal2", "TopMetal1", tab, cap_y - 2.8)
        pads(cell, tab, cap_y - 2.8)
        upper[plus].append((tab, cap_y - 2.8))

    # Each cancellation capacitor sits over its own switch, its top plate on
    # the drain's stack, so the output carries no channel track. Its bottom
    # plate belongs to the far gate.
    blocked = []
    taps = {}
    for drain, gate, at, low in outputs:
        left, bottom = at - CROSS_SIZE / 2, low + 1.6
        cell.place("cmim", left, bottom, w=f"{CROSS_SIZE}u", l=f"{CROSS_SIZE}u")
        cell.rect("TopMetal1", left - 0.02, bottom - 0.02, left + CROSS_SIZE + 0.02, bottom + CROSS_SIZE + 0.02)
        cell.rect("TopMetal1", at - 0.82, low - 0.82, at + 0.82, bottom + CROSS_SIZE)
        tab = free(at, 0.1 if at < middle else -0.1)
        edge = bottom + CROSS_SIZE + 0.6
        cell.rect("Metal5", min(at, tab) - 0.3, edge - 0.6, max(at, tab) + 0.3, edge)
        taps[gate] = (tab, edge - 0.3)
        blocked.append(at)

    # The gates cross to the far capacitors on Metal5 over the channel.
    # Channel tracks that long coupled ON into one gate only, and TopMetal1
    # loops coupled the two gates to each other. The gate_n loop nests inside
    # the gate_p loop, so the two never cross.
    joins = {
        "gate_p": free(taps["gate_n"][0] - CROSS_REACH, -0.1),
        "gate_n": free(taps["gate_p"][0] - CROSS_REACH, -0.1),
    }
    loops = {"gate_n": GATE_Y + 4.0, "gate_p": GATE_Y + 4.0 + CROSS_REACH}
    for gate, join in joins.items():
        (tab, start), y = taps[gate], loops[gate]
        cell.via("Metal2", "Metal5", join, TAP_Y)
        pads(cell, join, TAP_Y)
        upper[gate].append((join, TAP_Y))
        cell.wire("Metal5", [(tab, start), (tab, y), (join, y), (join, TAP_Y)], 0.4)
        blocked.append(join)

    #==========================================================================
    # Channels
    #==========================================================================

    # nets on both channels join on Metal4 inside their own span
    columns = []
    for net in upper:
        if net in lower:
            points = [d[0] for d in lower[net]] + [r[0] for r in upper[net]]
            place = round(sum(points) / len(points), 1)
            step = -0.1 if place < middle else 0.1
            while any(abs(place - c) < 0.8 for c in [c for c, _ in columns] + blocked):
                place = round(place + step, 1)
            columns.append((place, net))

    def spans(side):
        result = {}
        for net, points in side.items():
            xs = [p[0] for p in points] + [c for c, n in columns if n == net]
            result[net] = (min(xs) - 0.3, max(xs) + 0.3)
        return result

    lower_spans, upper_spans = spans(lower), spans(upper)
    lower_index = tracks(lower_spans)
    upper_index = tracks(upper_spans)
    levels = {}
    for net, k in lower_index.items():
        levels[("lower", net)] = -1.2 - PITCH * k
    for net, k in upper_index.items():
        levels[("upper", net)] = GATE_Y + 1.0 + PITCH * k
    for (side, net), y in levels.items():
        low, high = (lower_spans if side == "lower" else upper_spans)[net]
        half = WIDE.get(net, 0.3) / 2
        cell.rect("Metal3", low, y - half, high, y + half)
        for place, start in (lower if side == "lower" else upper)[net]:
            cell.wire("Metal2", [(place, start), (place, y)], 0.2)
            cell.via("Metal2", "Metal3", place, y)
    for place, net in columns:
        low, high = levels[("lower", net)], levels[("upper", net)]
        cell.wire("Metal4", [(place, low), (place, high)], 0.3)
        cell.via("Metal3", "Metal4", place, low)
        cell.via("Metal3", "Metal4", place, high)

    # ports
    for drain, _, at, low in outputs:
        cell.label("Metal3", drain, at, low)
    for net in PORTS:
        if net in OUTPUTS:
            continue
        side = "lower" if ("lower", net) in levels else "upper"
        low, _ = (lower_spans if side == "lower" else upper_spans)[net]
        cell.label("Metal3", net, low + 0.3, levels[(side, net)])

    cell.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
