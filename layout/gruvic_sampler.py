#------------------------------------------------------------------------------
# gruvic_sampler.py  Layout of the bootstrapped sampler
#------------------------------------------------------------------------------
import sys

import kit

#==============================================================================
# Floor plan
#==============================================================================

# One row of devices, left to right, as kind, width, length and the nets of
# the left strip, gate and right strip. The N switch is the mirror image of
# the P switch, its strips swapped, and the shared logic sits between them.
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
    ("nmos", "10u",  "0.13u", "inp",         "gate_p", "topp"),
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


def mirrored(net):
    if net in MIRROR:
        return MIRROR[net]
    return net[:-2] + "_n" if net.endswith("_p") else net


def n_switch():
    row = []
    for entry in reversed(P_SWITCH):
        if entry[0] in ("nmos", "pmos"):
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
WIDE      = {"vdda": 0.5, "vssa": 0.5, "inp": 0.5, "inn": 0.5, "topp": 0.5, "topn": 0.5}
OUTPUTS   = ("topp", "topn")
PORTS     = ("inp", "inn", "topp", "topn", "track", "vdda", "vssa")


def um(text):
    return float(text.rstrip("u"))


def pads(cell, x, y):
    """Metal3 and Metal4 pads at a via stack, for the minimum area."""
    for layer in ("Metal3", "Metal4"):
        cell.rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def tracks(spans, last):
    """Track index of each net. Nets whose spans are apart share a track,
    longest first, so a net and its mirror image land together. The nets in
    last get tracks beyond all others."""
    index = {}
    used = []
    for group in ([n for n in spans if n not in last], [n for n in last if n in spans]):
        first = len(used)
        for net in sorted(group, key=lambda n: (-(spans[n][1] - spans[n][0]), n)):
            low, high = spans[net]
            for k in range(first, len(used)):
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
        ("topn",  "gate_p",   2.1,  middle - 8.0),
        ("topp",  "gate_n",   2.1,  middle + 8.0 - 2.1),
        ("top_n", "bottom_n", 20.0, width_um - 22.0),
    ]
    for plus, minus, size, at in capacitors:
        upper.setdefault(plus, [])
        upper.setdefault(minus, [])
    count = len(tracks({n: (0, 1) for n in upper}, []))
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
        if size > 5:
            tab = free(at + size / 2, outward)
            cell.rect("TopMetal1", tab - 0.82, cap_y - 3.6, tab + 0.82, cap_y + 2.0)
        else:
            tab = free(at + size / 2 - 3.0 * outward * 10, outward)
            cell.rect("TopMetal1", min(at - 0.02, tab - 0.82), cap_y - 0.02, max(at + size + 0.02, tab + 0.82), cap_y + size + 0.02)
            cell.rect("TopMetal1", tab - 0.82, cap_y - 3.6, tab + 0.82, cap_y + size + 0.02)
        cell.via("Metal2", "TopMetal1", tab, cap_y - 2.8)
        pads(cell, tab, cap_y - 2.8)
        upper[plus].append((tab, cap_y - 2.8))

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
            while any(abs(place - c) < 0.8 for c, _ in columns):
                place = round(place + step, 1)
            columns.append((place, net))

    def spans(side):
        result = {}
        for net, points in side.items():
            xs = [p[0] for p in points] + [c for c, n in columns if n == net]
            result[net] = (min(xs) - 0.3, max(xs) + 0.3)
        return result

    # The outputs run farthest from the row, away from every other drop.
    lower_spans, upper_spans = spans(lower), spans(upper)
    lower_index = tracks(lower_spans, OUTPUTS)
    upper_index = tracks(upper_spans, OUTPUTS)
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
    for net in PORTS:
        side = "lower" if ("lower", net) in levels else "upper"
        low, _ = (lower_spans if side == "lower" else upper_spans)[net]
        cell.label("Metal3", net, low + 0.3, levels[(side, net)])

    cell.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
