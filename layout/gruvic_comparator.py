#------------------------------------------------------------------------------
# gruvic_comparator.py  Layout of the StrongARM comparator
#------------------------------------------------------------------------------
"""Columns of a PMOS over an NMOS with one gate between them. The left half
is drawn once and the right half is its mirror image with the two sides of
the comparator exchanged. Each pair of differential nets shares two Metal2
tracks, which cross over on the centre line."""

import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import kit  # noqa: E402

#------------------------------------------------------------------------------
# Pitches and heights, um
#------------------------------------------------------------------------------
PITCH       = 1.3     # core columns
LOGIC_PITCH = 1.4
CENTRE      = 0.35    # centre line to the nearest core Activ
CROSS       = 0.6     # centre line to the Metal3 bridge of a crossover
STRIP       = 0.16
TRACK       = 0.2

# core, from the NMOS latch's top edge
GAP_TOP     = 1.55    # PMOS latch's bottom edge
LATCH_W     = 2.0
INPUT_TOP   = -3.3
INPUT_W     = 3.0
CLOCK_TOP   = GAP_TOP + LATCH_W + 0.45

# logic, from the NMOS row's bottom edge
LOGIC_N     = -11.0
LOGIC_P     = LOGIC_N - 3.5   # PMOS row's top edge

# track heights of the left half; the right half has the exchanged net there
SLOTS = {
    "clkd_top": CLOCK_TOP,
    "vdda":     GAP_TOP + 0.25,
    "san":      1.0,
    "sap":      0.5,
    "fp":       -2.4,
    "fn":       -2.9,
    "tail":     INPUT_TOP - INPUT_W / 2,
    "inp":      INPUT_TOP - INPUT_W - 0.45,
    "inn":      INPUT_TOP - INPUT_W - 0.95,
    "vssa":     LOGIC_N + 0.25,
    "clkd":     LOGIC_N - 0.5,
    "clkb":     LOGIC_N - 1.0,
    "clk":      LOGIC_N - 1.5,
    "setp":     LOGIC_N - 2.0,
    "outn":     LOGIC_N - 2.5,
    "outp":     LOGIC_N - 3.0,
    "vdda_logic": LOGIC_P - 0.25,
}
# pairs that cross on the centre line: (upper, lower) on the left half
PAIRS = [("san", "sap"), ("fp", "fn"), ("inp", "inn"), ("outn", "outp")]
# one track over the whole width
SINGLE = {"vdda", "tail", "vssa", "clkd", "clkb", "vdda_logic"}
# the rest (clkd_top, clk, setp) has a separate piece on each half
SUPPLIES = {"vdda", "vssa", "vdda_logic"}

# outer verticals on Metal3, left half x
CLOCK_X = -12.3
SUPPLY_X = -12.9


#------------------------------------------------------------------------------
# Columns of the left half, from the centre outwards
#------------------------------------------------------------------------------
@dataclass
class Mos:
    name: str
    kind: str
    w: float
    l: float
    drain: str
    gate: str
    source: str


def latch(side, unit):
    """One unit of each latch device and of the input device below them."""
    drain, gate, source, inp = ("san", "sap", "fp", "inp") if side == 1 else ("sap", "san", "fn", "inn")
    return (Mos(f"xmlp{side}{unit}", "pmos", 2.0, 0.2, drain, gate, "vdda"),
            Mos(f"xmln{side}{unit}", "nmos", 2.0, 0.2, drain, gate, source),
            Mos(f"xmin{side}{unit}", "nmos", 3.0, 0.25, source, inp, "tail"))


# Each common-centroid group is A B B A | B A A B between dummies. The
# right half is drawn from the same list, and the crossovers turn its units
# into 2c, 1c, 1d and 2d.
CORE = [latch(1, "b"), latch(2, "b"), latch(2, "a"), latch(1, "a")]


#------------------------------------------------------------------------------
# Drawing of one half
#------------------------------------------------------------------------------
class Half:
    """Draws in left-half coordinates; sign -1 draws the mirror image."""

    def __init__(self, cell, sign):
        self.cell, self.sign = cell, sign
        self.pieces = {}     # slot -> [x] of its taps on this half

    def x(self, local):
        return self.sign * local

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.rect(layer, self.x(x1), y1, self.x(x2), y2)

    def via(self, bottom, top, x, y):
        self.cell.via(bottom, top, self.x(x), y)

    def mos(self, device, left, bottom, mirror=False):
        """Places a one-finger device with its Activ from 'left' and returns
        the x of its source strip, drain strip and gate centre."""
        width = 0.68 + device.l
        mirrored = mirror if self.sign > 0 else not mirror
        origin = left + width if mirror else left
        self.cell.place(device.kind, self.x(origin), bottom, mirror=mirrored,
                        w=f"{device.w}u", l=f"{device.l}u", ng=1)
        near, far = left + 0.15, left + width - 0.15
        source, drain = (far, near) if mirror else (near, far)
        return source, drain, left + width / 2

    def strip(self, x, y1, y2):
        self.rect("Metal1", x - STRIP / 2, min(y1, y2), x + STRIP / 2, max(y1, y2))

    def tap(self, slot, x):
        """Via from Metal1 at x onto the slot's track."""
        self.via("Metal1", "Metal2", x, SLOTS[slot])
        self.pieces.setdefault(slot, []).append(x)

    def contact(self, x, y, finger_left, finger_right, edges):
        """Gate contact at (x, y) with poly to the finger, which runs from
        each Activ edge in 'edges' to the contact."""
        for edge in edges:
            self.rect("GatPoly", finger_left, edge, finger_right, y)
        self.rect("GatPoly", min(x - 0.15, finger_left), y - 0.15, max(x + 0.15, finger_right), y + 0.15)
        self.via("GatPoly", "Metal1", x, y)
        # The contact's own Metal1 is under the minimum area, so it is padded.
        self.rect("Metal1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)

    def gate(self, slot, x, finger, l, edges):
        self.contact(x, SLOTS[slot], finger - l / 2, finger + l / 2, edges)
        self.tap(slot, x)


def core_half(cell, half, units):
    lefts = [-CENTRE - 0.88 - index * PITCH for index in range(9)]

    # latch and input columns
    for index, (pmos, nmos, pair) in enumerate(units):
        left = lefts[index]
        source, drain, finger = half.mos(pmos, left, GAP_TOP)
        half.tap("vdda", source)
        half.mos(nmos, left, -LATCH_W)
        half.gate(pmos.gate, source, finger, pmos.l, [0.0, GAP_TOP])
        half.strip(drain, 0.0, GAP_TOP)
        half.tap(pmos.drain, drain)
        # The input device is mirrored, so its drain lies under the latch
        # NMOS source and one strip joins them.
        pair_source, pair_drain, pair_finger = half.mos(pair, left, INPUT_TOP - INPUT_W, mirror=True)
        half.strip(pair_drain, -LATCH_W, INPUT_TOP)
        half.tap(nmos.source, pair_drain)
        half.tap("tail", pair_source)
        half.gate(pair.gate, pair_finger, pair_finger, pair.l, [INPUT_TOP - INPUT_W])

    # dummies, every terminal on its own supply
    left = lefts[4]
    dummy_p = Mos("dummy", "pmos", 2.0, 0.2, "vdda", "vdda", "vdda")
    dummy_n = Mos("dummy", "nmos", 2.0, 0.2, "vssa", "vssa", "vssa")
    dummy_in = Mos("dummy", "nmos", 3.0, 0.25, "vssa", "vssa", "vssa")
    source, drain, finger = half.mos(dummy_p, left, GAP_TOP)
    half.tap("vdda", source)
    half.tap("vdda", drain)
    half.contact(source, 1.15, finger - 0.1, finger + 0.1, [GAP_TOP])
    half.strip(source, 1.15, GAP_TOP)
    source, drain, finger = half.mos(dummy_n, left, -LATCH_W)
    half.contact(source, 0.5, finger - 0.1, finger + 0.1, [0.0])
    half.strip(source, 0.0, 0.5)
    pair_source, pair_drain, pair_finger = half.mos(dummy_in, left, INPUT_TOP - INPUT_W, mirror=True)
    half.strip(source, -LATCH_W, INPUT_TOP)
    half.strip(drain, -LATCH_W, -2.65)
    half.strip(pair_source, INPUT_TOP, -2.65)
    gate_y = SLOTS["inp"]
    half.contact(pair_finger, gate_y, pair_finger - 0.125, pair_finger + 0.125, [INPUT_TOP - INPUT_W])
    half.rect("Metal1", pair_drain - STRIP / 2, gate_y - 0.18, pair_finger, gate_y + 0.18)
    half.strip(pair_drain, INPUT_TOP - INPUT_W, gate_y)

    # taps: well tap beside the PMOS dummy, substrate tap down the NMOS rows
    tap_left = lefts[5] - 0.06
    cell.place("ntap1", half.x(tap_left + (1.0 if half.sign < 0 else 0.0)), GAP_TOP, w="1.0u", l="2.0u")
    half.tap("vdda", tap_left + 0.5)
    substrate = tap_left + 0.2
    cell.place("ptap1", half.x(substrate + (0.6 if half.sign < 0 else 0.0)), INPUT_TOP - INPUT_W,
               w="0.6u", l=f"{INPUT_W - INPUT_TOP:.3f}u")
    column = substrate + 0.3
    half.strip(column, SLOTS["vssa"], 0.0)
    half.tap("vssa", column)
    # dummy strips and the tap joined below the NMOS latch
    half.rect("Metal1", column - STRIP / 2, -2.73, pair_source + STRIP / 2, -2.57)

    # output inverter, mirrored so that its sources face the taps
    left = lefts[6]
    inverter_p = Mos("xmpi1", "pmos", 1.0, 0.13, "setp", "san", "vdda")
    inverter_n = Mos("xmni1", "nmos", 0.5, 0.13, "setp", "san", "vssa")
    source, drain, finger = half.mos(inverter_p, left, GAP_TOP, mirror=True)
    half.tap("vdda", source)
    half.mos(inverter_n, left, -0.5, mirror=True)
    half.gate("san", source, finger, 0.13, [0.0, GAP_TOP])
    half.strip(drain, SLOTS["setp"], GAP_TOP)
    half.tap("setp", drain)
    half.strip(source, -0.5, -0.9)
    half.rect("Metal1", source - STRIP / 2, -0.98, column + STRIP / 2, -0.82)

    # reset switches, gates on the clock track above the row
    for index, (name, w, net) in zip((7, 8), (("xmrp1", 1.0, "san"), ("xmrp3", 0.5, "fp"))):
        reset = Mos(name, "pmos", w, 0.13, net, "clkd", "vdda")
        source, drain, finger = half.mos(reset, lefts[index], GAP_TOP)
        half.tap("vdda", source)
        half.gate("clkd_top", finger, finger, 0.13, [GAP_TOP + w])
        half.strip(drain, SLOTS[net], GAP_TOP)
        half.tap(net, drain)

    # clock and supply verticals at the outer edge
    half.pieces["clkd_top"].append(CLOCK_X)
    half.pieces["clkd"] = half.pieces.get("clkd", []) + [CLOCK_X]
    half.rect("Metal3", CLOCK_X - 0.1, SLOTS["clkd"], CLOCK_X + 0.1, SLOTS["clkd_top"])
    half.via("Metal2", "Metal3", CLOCK_X, SLOTS["clkd"])
    half.via("Metal2", "Metal3", CLOCK_X, SLOTS["clkd_top"])
    half.pieces["vdda"].append(SUPPLY_X)
    half.pieces.setdefault("vdda_logic", []).append(SUPPLY_X)
    half.rect("Metal3", SUPPLY_X - 0.15, SLOTS["vdda_logic"], SUPPLY_X + 0.15, SLOTS["vdda"])
    half.via("Metal2", "Metal3", SUPPLY_X, SLOTS["vdda"])
    half.via("Metal2", "Metal3", SUPPLY_X, SLOTS["vdda_logic"])
    return lefts


def logic_column(half, left, pmos, nmos, contact_slot, drain_slot, nmos_drain_slot=None):
    """A PMOS below an NMOS, gates joined across the logic channel with the
    contact over the source strips. The drains share a strip across the
    channel unless the NMOS drain stops at a track of its own."""
    p_source, p_drain, finger = half.mos(pmos, left, LOGIC_P - pmos.w)
    n_source, n_drain, _ = half.mos(nmos, left, LOGIC_N)
    half.gate(contact_slot, p_source, finger, pmos.l, [LOGIC_N, LOGIC_P])
    if nmos_drain_slot:
        half.strip(n_drain, LOGIC_N, SLOTS[nmos_drain_slot])
        half.tap(nmos_drain_slot, n_drain)
    else:
        half.strip(n_drain, LOGIC_N, LOGIC_P)
        half.tap(drain_slot, n_drain)
    half.tap("vssa", n_source)
    return p_source, p_drain


def logic_half(cell, half, clock_inverter):
    lefts = [None] + [-0.66 - 0.5 - 0.81 - (index - 1) * LOGIC_PITCH for index in range(1, 5)]

    # clock inverter: CLK to CLKB on the left, CLKB to CLKD on the right
    pmos, nmos, gate, drain = clock_inverter
    p_source, _ = logic_column(half, lefts[1], pmos, nmos, gate, drain)
    half.tap("vdda_logic", p_source)

    # NOR gate of the SR latch: the series PMOS meet on a strap below the row
    p_source, p_drain = logic_column(half, lefts[2],
                                     Mos("xmps2", "pmos", 2.0, 0.13, "outn", "outp", "nsp"),
                                     Mos("xmns2", "nmos", 1.0, 0.13, "outn", "outp", "vssa"), "outp", "outn")
    series = p_source
    p_source, p_drain = logic_column(half, lefts[3],
                                     Mos("xmps1", "pmos", 2.0, 0.13, "nsp", "setp", "vdda"),
                                     Mos("xmns1", "nmos", 1.0, 0.13, "outn", "setp", "vssa"), "setp", None, "outn")
    half.tap("vdda_logic", p_source)
    bottom = LOGIC_P - 2.0
    half.strip(series, bottom, bottom - 0.38)
    half.strip(p_drain, bottom, bottom - 0.38)
    half.rect("Metal1", p_drain - STRIP / 2, bottom - 0.46, series + STRIP / 2, bottom - 0.3)

    # taps at the row ends
    tap_left = lefts[4]
    cell.place("ptap1", half.x(tap_left + (0.6 if half.sign < 0 else 0.0)), LOGIC_N, w="0.6u", l="1.0u")
    half.tap("vssa", tap_left + 0.3)
    cell.place("ntap1", half.x(tap_left + (1.0 if half.sign < 0 else 0.0)), LOGIC_P - 2.0, w="1.0u", l="2.0u")
    half.tap("vdda_logic", tap_left + 0.5)
    if "clk" in half.pieces:
        half.pieces["clk"].append(tap_left)
    return lefts


#------------------------------------------------------------------------------
# Tracks
#------------------------------------------------------------------------------
def track(cell, slot, x1, x2, centre_end=0.15):
    """Metal2 from x1 to x2 past the via pads; an end on the centre line
    stops 'centre_end' past it."""
    y = SLOTS[slot]
    width = 0.3 if slot in SUPPLIES else TRACK
    left = min(x1, x2) - (centre_end if min(x1, x2) == 0.0 else 0.15)
    right = max(x1, x2) + (centre_end if max(x1, x2) == 0.0 else 0.15)
    cell.rect("Metal2", left, y - width / 2, right, y + width / 2)


def draw_tracks(cell, halves):
    left, right = halves
    crossing = {}
    for upper, lower in PAIRS:
        crossing[upper] = crossing[lower] = (upper, lower)
    done = set()
    for slot in SLOTS:
        xs_left = [left.x(x) for x in left.pieces.get(slot, [])]
        xs_right = [right.x(x) for x in right.pieces.get(slot, [])]
        if slot in SINGLE:
            xs = xs_left + xs_right
            track(cell, slot, min(xs), max(xs))
        elif slot not in crossing:
            for xs in (xs_left, xs_right):
                if xs:
                    track(cell, slot, min(xs), max(xs))
        elif crossing[slot] not in done:
            upper, lower = crossing[slot]
            done.add((upper, lower))
            cross(cell, upper, lower, left, right)


def cross(cell, upper, lower, left, right):
    """Left half: upper net on the upper track. Right half: the same net on
    the lower track. The upper net bridges on Metal3, the lower one steps up
    on Metal2 at the centre line."""
    high, low = SLOTS[upper], SLOTS[lower]
    middle = (high + low) / 2
    upper_left = [left.x(x) for x in left.pieces.get(upper, [])]
    lower_left = [left.x(x) for x in left.pieces.get(lower, [])]
    # the right half's taps on a slot carry the exchanged net
    upper_right = [right.x(x) for x in right.pieces.get(lower, [])]
    lower_right = [right.x(x) for x in right.pieces.get(upper, [])]
    if not (upper_left and lower_left and upper_right and lower_right):
        raise RuntimeError(f"{upper}/{lower} must have taps on both halves")

    track(cell, upper, min(upper_left), -CROSS)
    track(cell, lower, CROSS, max(upper_right))
    for x, y in ((-CROSS, high), (CROSS, low)):
        cell.via("Metal2", "Metal3", x, y)
    cell.rect("Metal3", -CROSS - 0.145, middle - 0.1, -CROSS + 0.145, high + 0.1)
    cell.rect("Metal3", -CROSS - 0.145, middle - 0.1, CROSS + 0.145, middle + 0.1)
    cell.rect("Metal3", CROSS - 0.145, low - 0.1, CROSS + 0.145, middle + 0.1)

    track(cell, lower, min(lower_left), 0.0, 0.1)
    track(cell, upper, 0.0, max(lower_right), 0.1)
    cell.rect("Metal2", -0.1, low - 0.1, 0.1, high + 0.1)


#------------------------------------------------------------------------------
# Cell
#------------------------------------------------------------------------------
def build(path):
    cell = kit.Cell("gruvic_comparator")
    left, right = Half(cell, 1), Half(cell, -1)
    core_left = core_half(cell, left, CORE)
    core_half(cell, right, CORE)
    clock_left = (Mos("xmpc1", "pmos", 1.0, 0.13, "clkb", "clk", "vdda"),
                  Mos("xmnc1", "nmos", 0.5, 0.13, "clkb", "clk", "vssa"), "clk", "clkb")
    clock_right = (Mos("xmpc2", "pmos", 2.5, 0.13, "clkd", "clkb", "vdda"),
                   Mos("xmnc2", "nmos", 1.2, 0.13, "clkd", "clkb", "vssa"), "clkb", "clkd")
    logic_left = logic_half(cell, left, clock_left)
    logic_half(cell, right, clock_right)

    # tail switch on the centre line, its drain strip up to the tail track
    cell.place("nmos", -0.66, LOGIC_N, w="6.0u", l="0.13u", ng=2)
    for x in (-0.51, 0.51):
        left.tap("vssa", x)
    cell.rect("Metal1", -STRIP / 2, LOGIC_N + 3.0, STRIP / 2, SLOTS["tail"])
    left.tap("tail", 0.0)
    # The tail via would stand too close to the nearest pair sources, so one
    # strap joins all three.
    cell.rect("Metal1", -0.53, SLOTS["tail"] - 0.105, 0.53, SLOTS["tail"] + 0.105)
    for finger in (-0.255, 0.255):
        cell.rect("GatPoly", finger - 0.065, SLOTS["clkd"], finger + 0.065, LOGIC_N)
    cell.rect("GatPoly", -0.32, SLOTS["clkd"] - 0.15, 0.32, SLOTS["clkd"] + 0.15)
    cell.via("GatPoly", "Metal1", 0.0, SLOTS["clkd"])
    cell.rect("Metal1", -0.13, SLOTS["clkd"] - 0.18, 0.13, SLOTS["clkd"] + 0.18)
    left.tap("clkd", 0.0)

    draw_tracks(cell, (left, right))

    # wells and implant of the PMOS rows
    edge = core_left[8] - 0.31
    cell.rect("NWell", edge, GAP_TOP - 0.31, -edge, CLOCK_TOP + 0.4)
    for sign in (1, -1):
        cell.rect("pSD", sign * (core_left[8] - 0.18), GAP_TOP - 0.3, sign * (core_left[6] + 0.99), GAP_TOP + LATCH_W + 0.3)
    cell.rect("pSD", core_left[4] - 0.18, GAP_TOP - 0.3, -core_left[4] + 0.18, GAP_TOP + LATCH_W + 0.3)
    edge = logic_left[4] - 0.31
    cell.rect("NWell", edge, LOGIC_P - 2.5 - 0.31, -edge, LOGIC_P + 0.31)
    cell.rect("pSD", logic_left[3] - 0.18, LOGIC_P - 2.5 - 0.3, -logic_left[3] + 0.18, LOGIC_P + 0.3)

    # ports on the tracks, left half
    for net, slot, x in (("inp", "inp", left.pieces["inp"][0]), ("inn", "inn", left.pieces["inn"][0]),
                         ("clk", "clk", left.pieces["clk"][0]), ("outn", "outn", left.pieces["outn"][0]),
                         ("outp", "outp", left.pieces["outp"][0]), ("vdda", "vdda", SUPPLY_X),
                         ("vssa", "vssa", 0.0)):
        cell.label("Metal2", net, x, SLOTS[slot])

    cell.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gruvic_comparator.gds")
