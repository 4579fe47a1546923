# bias_amp layout
from primitives import (CONT, GATPOLY, M1, M2, M3, M4, M5, METALS, NWELL, ROOT, TM1, VIAS,
                        Drawing, nm, new_layout, pcell, write_cell)

# Device sizes, in um, as in circuits/bias_amp.sp
PAIR = (16.0, 0.5, 4)            # XM1a, XM1b, XM2a, XM2b: w, l, ng
MIRROR = (60.0, 0.5, 12)         # XM3a, XM3b, XM4a, XM4b
TAIL = (60.0, 1.0, 30)           # XMtail
SWITCH = (300.0, 0.13, 60)       # XMsw
DIVIDER_SWITCH = (8.0, 0.13, 2)  # XMtop
BUFFER_N = (1.0, 0.13, 1)        # XMmoden, XMpdn, XMpdon
BUFFER_P = (2.0, 0.13, 1)        # XMmodep, XMpdp, XMpdop
PULL_DOWN = (4.0, 0.13, 1)       # XMoffmode, XMoffpd
REP_PULL_DOWN = (1.0, 0.5, 1)    # XMoffrep
SOURCE_R = (1.0, 2.06)           # XRs1a, XRs1b, XRs2a, XRs2b: w, l
DIVIDER_R = (1.0, 38.5)          # XRtop1 .. XRtop3, XRbot1 .. XRbot5
RX = (2.0, 4.36)
RD = (10.0, 1.27)
RBREP = (2.0, 1.80)
CBIG = (67.705, 2, 4)            # side, rows, columns of XCbig1 .. XCbig8
CZ = (64.55, 1, 4)               # XCz1 .. XCz4
CDEC = 36.5

GDS = ROOT / "build/layout/bias_amp.gds"
PNG = ROOT / "doc/bias_amp_layout.png"

TRACK = 0.6           # Metal2 track height
PAD = 0.4             # Metal1 landing pad for one via
GAP = 2.0             # between devices in a row, and between MIM units


def via_pad(drawing, level, x, y):
    """One via from level to level + 1 at (x, y), with both metals around it."""
    half = PAD / 2
    drawing.metal(level, x - half, y - half, x + half, y + half)
    drawing.metal(level + 1, x - half, y - half, x + half, y + half)
    drawing.vias(level, x - half, y - half, x + half, y + half)


def land(drawing, x, y):
    """A via from Metal1 to the track at height y, or a Metal1 join to one that is too close."""
    spots = drawing.landings.setdefault(round(y, 3), [])
    near = [spot for spot in spots if abs(spot - x) < 0.65]
    if near:
        drawing.metal(M1, min(x, near[0]) - PAD / 2, y - PAD / 2, max(x, near[0]) + PAD / 2, y + PAD / 2)
    else:
        via_pad(drawing, M1, x, y)
        spots.append(x)


def track(drawing, y, x1, x2):
    drawing.metal(M2, x1, y - TRACK / 2, x2, y + TRACK / 2)


def riser(drawing, x, y1, y2, taps=(), hops=(), level=M3, width=0.4):
    """A vertical wire with vias down to the tracks at taps and up to the level above at hops."""
    half = width / 2
    drawing.metal(level, x - half, min(y1, y2) - TRACK / 2, x + half, max(y1, y2) + TRACK / 2)
    for y, step in [(y, -1) for y in taps] + [(y, 0) for y in hops]:
        box = (x - half, y - TRACK / 2, x + half, y + TRACK / 2)
        drawing.metal(level + step, *box)
        drawing.metal(level + step + 1, *box)
        drawing.vias(level + step, *box)


def hwire(drawing, level, y, x1, x2, width=TRACK):
    drawing.metal(level, min(x1, x2) - 0.2, y - width / 2, max(x1, x2) + 0.2, y + width / 2)


def extend(drawing, y, x):
    """Metal2 from x to the nearest via already on the track at height y."""
    spots = drawing.landings[round(y, 3)]
    hwire(drawing, M2, y, x, min(spots, key=lambda spot: abs(spot - x)))


def span(drawing, y, *xs):
    """Metal2 over every via on the track at height y, and on to any further x."""
    spots = drawing.landings[round(y, 3)] + list(xs)
    hwire(drawing, M2, y, min(spots), max(spots))


def pin(drawing, name, x, y, low=M2, high=M4, size=0.8):
    """A small stack from the net's wire up to the pin's level, labelled there."""
    drawing.stack(low, high, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    drawing.label(high, name, x, y)


def head_vias(drawing, x1, x2, y, reach):
    """A row of vias along the resistor head centred at height y, under Metal2
    that runs from the head to the height reach."""
    count = int((x2 - x1 - 0.12 + 0.22) / 0.41)
    start = nm((x1 + x2 - count * 0.41 + 0.22) / 2) / 1000
    for index in range(count):
        x = start + index * 0.41
        drawing.box(VIAS[M1], x, y - 0.095, x + 0.19, y + 0.095)
    drawing.metal(M2, x1, min(y - 0.15, reach), x2, max(y + 0.15, reach))


def fingers(w, l, ng):
    """Active width, strip left edges and gate left edges of the kit's MOS cell."""
    pitch = l + 0.38
    width = 0.3 + ng * pitch
    strips = [0.07 + index * pitch for index in range(ng + 1)]
    gates = [0.34 + index * pitch for index in range(ng)]
    return width, strips, gates


class Row:
    """Devices in a line, each pin taken by Metal1 to a Metal2 track at a given height."""

    def __init__(self, drawing, layout, x, y, tracks, flip=False, gap=GAP):
        self.drawing = drawing
        self.layout = layout
        self.x = x
        self.y = y
        self.tracks = tracks
        self.flip = flip
        self.gap = gap
        self.spans = {}
        self.extents = []

    def level(self, local):
        """Height of a local y, taken from the gate side of the actives (0) outward over them."""
        return self.y - local if self.flip else self.y + local

    def reach(self, net, x, start, width=0.16):
        """Metal1 from a local height to the net's track, with a via there."""
        target = self.tracks[net]
        edge = self.level(start)
        self.drawing.metal(M1, x - width / 2, edge, x + width / 2, target)
        land(self.drawing, x, target)
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def mos(self, kind, size, source, drain, gate, ends=("left", "right")):
        w, l, ng = size
        finger = w / ng
        width, strips, gates = fingers(w, l, ng)
        left = self.x
        self.drawing.place(pcell(self.layout, kind, w=w, l=l, ng=str(ng)), left, self.y, flip=self.flip)

        # Take each strip to its net's track, even strips being sources
        for index, strip in enumerate(strips):
            net = source if index % 2 == 0 else drain
            gate_side = (self.tracks[net] < self.y) != self.flip
            self.reach(net, left + strip + 0.08, 0 if gate_side else finger)

        # Join the gates on a poly bar beyond the fingers' ends, contacted outside
        # the active. The kit's cell leaves every finger's gate on its own.
        contacts = []
        if "left" in ends:
            contacts.append(left - 0.55)
        if "right" in ends:
            contacts.append(left + width + 0.55)
        bar_left = min([left + gates[0]] + [x - 0.15 for x in contacts])
        bar_right = max([left + gates[-1] + l] + [x + 0.15 for x in contacts])
        self.drawing.box(GATPOLY, bar_left, self.level(-0.5), bar_right, self.level(-0.15))
        for x in contacts:
            self.drawing.box(CONT, x - 0.08, self.level(-0.405), x + 0.08, self.level(-0.245))
            self.drawing.metal(M1, x - PAD / 2, self.level(-0.455), x + PAD / 2, self.level(-0.195))
            self.reach(gate, x, -0.195, width=PAD)
        self.extents.append((left, left + width))
        self.x = left + width + self.gap
        return left, left + width

    def resistor(self, size, bottom, top, shorted=None, spots=None):
        """A kit rppd strip, contacted at its centre or at the given spots; a
        shorted dummy gets Metal1 over its whole length."""
        w, l = size
        left = self.x
        self.drawing.place(pcell(self.layout, "rppd", w=w, l=l), left, self.y)
        centre = left + w / 2
        if shorted:
            self.drawing.metal(M1, left + 0.02, self.y - 0.43, left + w - 0.02, self.y + l + 0.43)
            self.reach(shorted, centre, l + 0.43 if self.tracks[shorted] > self.y else -0.43, width=PAD)
        else:
            for x in spots or [centre]:
                if bottom:
                    self.reach(bottom, x, -0.43, width=min(PAD, w - 0.04))
                if top:
                    self.reach(top, x, l + 0.43, width=min(PAD, w - 0.04))
        self.extents.append((left, left + w))
        self.x = left + w + self.gap
        return left, left + w

    def draw_tracks(self, margin=0.3):
        for net, (low, high) in self.spans.items():
            track(self.drawing, self.tracks[net], low - margin, high + margin)


def mim_array(drawing, layout, size, x, y):
    """Equal MIM units on a shared Metal5 plate, top plates joined on TopMetal1."""
    side, rows, columns = size
    unit = pcell(layout, "cmim", w=side, l=side)
    pitch = side + GAP
    for row in range(rows):
        for column in range(columns):
            drawing.place(unit, x + column * pitch, y + row * pitch)
    width = columns * pitch - GAP
    height = rows * pitch - GAP
    drawing.metal(M5, x - 0.6, y - 0.6, x + width + 0.6, y + height + 0.6)
    plate = unit.dbbox_per_layer(layout.layer(*METALS[TM1]))
    inset = plate.left
    drawing.metal(TM1, x + inset, y + inset, x + width - inset, y + height - inset)
    return (x, y, x + width, y + height), inset


def ground_rail(drawing, x1, y1, x2, y2):
    """Metal3 to Metal5, joined, for the ground between the capacitor plates."""
    drawing.stack(M3, M5, x1, y1, x2, y2)


def top_plate_landing(drawing, x1, y1, x2, y2):
    """A Metal2 to TopMetal1 stack for a net that meets a MIM's top plate."""
    drawing.stack(M2, M5, x1, y1, x2, y2)
    drawing.metal(TM1, x1, y1, x2, y2)
    drawing.vias(M5, x1, y1, x2, y2)


def amp_core(drawing, layout, centre, y):
    """Tail, source resistors, input pair and mirror load, each row in common centroid.

    y is the tail's active bottom. Returns the track heights and the rows' x extent.
    """
    rs_y = y + 4.3
    pair_y = rs_y + 9.4
    mirror_y = pair_y + 12.2
    tracks = {
        "gnd": y - 2.3, "ntail": y - 1.1, "tail": y + 3.0,
        "source2": rs_y + 3.5, "source1": rs_y + 4.7, "pair_gnd": rs_y + 5.9,
        "setp": rs_y + 7.1, "rep_c": rs_y + 8.3,
        "mirror": pair_y + 5.0, "out": pair_y + 6.2,
        "mirror_gate": mirror_y + 1.1, "vcc": mirror_y + 2.3,
    }

    def row_tracks(*names, **renamed):
        found = {name: tracks[name] for name in names}
        found.update({net: tracks[name] for net, name in renamed.items()})
        return found

    # Place the tail as one device under the whole core
    tail_width = fingers(*TAIL)[0]
    row = Row(drawing, layout, centre - tail_width / 2, y, row_tracks("ntail", "gnd", "tail"))
    row.mos("nmos", TAIL, "gnd", "tail", "ntail")
    row.draw_tracks()
    tail_row = row.extents[0]

    # Place each source resistor under its own pair device, Rs1 outside Rs2
    # (ABBA) at an even pitch between shorted dummies, so that a linear
    # gradient along the row leaves both sides of the pair equal
    pair_pitch = fingers(*PAIR)[0] + GAP
    row = Row(drawing, layout, 0, rs_y, row_tracks("tail", "source1", "source2", gnd="pair_gnd"))
    for step, net in ((-2.5, None), (-1.5, "source1"), (-0.5, "source2"),
                      (0.5, "source2"), (1.5, "source1"), (2.5, None)):
        row.x = centre + step * pair_pitch - SOURCE_R[0] / 2
        if net:
            row.resistor(SOURCE_R, "tail", net)
        else:
            row.resistor(SOURCE_R, None, None, shorted="gnd")
    row.draw_tracks()

    # Place the pair with M1 outside M2 (ABBA) between dummies, because its
    # offset moves rep_c against the set point
    dummy_n = (PAIR[0] / PAIR[2], PAIR[1], 1)
    pair_width = 2 * fingers(*dummy_n)[0] + 4 * fingers(*PAIR)[0] + 5 * GAP
    row = Row(drawing, layout, centre - pair_width / 2, pair_y,
              row_tracks("source1", "source2", "setp", "rep_c", "mirror", "out", gnd="pair_gnd"))
    row.mos("nmos", dummy_n, "gnd", "gnd", "gnd", ends=("right",))
    row.mos("nmos", PAIR, "source1", "mirror", "rep_c")
    row.mos("nmos", PAIR, "source2", "out", "setp")
    row.mos("nmos", PAIR, "source2", "out", "setp")
    row.mos("nmos", PAIR, "source1", "mirror", "rep_c")
    row.mos("nmos", dummy_n, "gnd", "gnd", "gnd", ends=("left",))
    row.draw_tracks()
    pair_row = (row.extents[0][0], row.extents[-1][1])

    # Place the mirror in the same ABBA order for the same reason, upside down
    # so that its drains meet the pair's on shared tracks
    dummy_p = (MIRROR[0] / MIRROR[2], MIRROR[1], 1)
    mirror_width = 2 * fingers(*dummy_p)[0] + 4 * fingers(*MIRROR)[0] + 5 * GAP
    row = Row(drawing, layout, centre - mirror_width / 2, mirror_y,
              row_tracks("mirror", "out", "vcc", mirror_gate="mirror_gate"), flip=True)
    row.mos("pmos", dummy_p, "vcc", "vcc", "vcc", ends=("left",))
    for drain in ("mirror", "out", "out", "mirror"):
        row.mos("pmos", MIRROR, "vcc", drain, "mirror_gate")
    row.mos("pmos", dummy_p, "vcc", "vcc", "vcc", ends=("right",))
    row.draw_tracks()
    mirror_row = (row.extents[0][0], row.extents[-1][1])

    # Tap the substrate under the tail's ground track and beside the pair, and
    # the well under the mirror's vcc track
    tap(drawing, layout, "ptap1", tail_row[0], tail_row[1], tracks["gnd"])
    for x in (pair_row[0] - 3.0, pair_row[1] + 2.0):
        drawing.place(pcell(layout, "ptap1", w=1.0, l=4.0), x, pair_y)
        drawing.metal(M1, x + 0.3, tracks["pair_gnd"], x + 0.7, pair_y + 0.2)
        land(drawing, x + 0.5, tracks["pair_gnd"])
    track(drawing, tracks["pair_gnd"], pair_row[0] - 3.0, pair_row[1] + 3.0)
    tap(drawing, layout, "ntap1", mirror_row[0], mirror_row[1], tracks["vcc"])
    drawing.box(NWELL, mirror_row[0] - 0.31, mirror_y - MIRROR[0] / MIRROR[2] - 0.31,
                mirror_row[1] + 0.31, tracks["vcc"] + 0.74)

    return tracks, tail_row, pair_row, mirror_row


def logic(drawing, layout, x, y):
    """Mode and power-down buffers with the divider's switch; y is the NMOS actives' bottom."""
    p_y = y + 10.6
    tracks = {
        "gnd": y - 4.7, "pdb_gate": y - 3.5, "pd": y - 2.3, "mode": y - 1.1,
        "modeb": y + 2.0, "pdb": y + 3.2, "pdon": y + 4.4, "divtop": y + 5.6,
        "mode_p": p_y + 1.1, "pd_p": p_y + 2.3, "pdb_p": p_y + 3.5, "pdon_p": p_y + 4.7, "vcc": p_y + 5.9,
    }
    step = fingers(*BUFFER_N)[0] + GAP

    # Place the NMOS row
    row = Row(drawing, layout, x, y, tracks)
    row.mos("nmos", BUFFER_N, "gnd", "modeb", "mode", ends=("left",))
    row.x = x + step
    row.mos("nmos", BUFFER_N, "gnd", "pdb", "pd", ends=("left",))
    row.x = x + 2 * step
    row.mos("nmos", BUFFER_N, "gnd", "pdon", "pdb_gate", ends=("left",))
    row.draw_tracks()
    n_row = row.extents

    # Place the PMOS row upside down, drains toward the NMOS row
    row = Row(drawing, layout, x, p_y, tracks, flip=True)
    row.mos("pmos", BUFFER_P, "vcc", "modeb", "mode_p", ends=("left",))
    row.x = x + step
    row.mos("pmos", BUFFER_P, "vcc", "pdb", "pd_p", ends=("left",))
    row.x = x + 2 * step
    row.mos("pmos", BUFFER_P, "vcc", "pdon", "pdb_p", ends=("left",))
    row.x = x + 3 * step
    row.mos("pmos", DIVIDER_SWITCH, "vcc", "divtop", "pdon_p", ends=("left",))
    row.draw_tracks()
    p_row = row.extents

    # Tap the substrate and the well under the outer tracks
    tap(drawing, layout, "ptap1", x - 1.0, n_row[-1][1] + 1.0, tracks["gnd"])
    tap(drawing, layout, "ntap1", x - 1.0, p_row[-1][1] + 1.0, tracks["vcc"])
    drawing.box(NWELL, x - 1.5, p_y - DIVIDER_SWITCH[0] / DIVIDER_SWITCH[2] - 0.31,
                p_row[-1][1] + 1.5, tracks["vcc"] + 0.74)
    return tracks, p_row[-1][1]


def divider(drawing, layout, x, y):
    """The set-point divider in one row of eleven strips; y is the bottom of the strips.

    The three upper units sit at slots 1, 6 and 8 and the five lower ones at
    2, 3, 4, 7 and 9, with dummies at 0, 5 and 10. Both groups then have their
    centroid at slot 5, so a linear gradient along the row leaves the 3:5
    ratio, and with it the replica's Vce, unchanged.
    """
    w, l = DIVIDER_R
    top = y + l
    tracks = {
        "setp": y - 2.5, "div1": y - 1.3, "div6": y - 1.3,
        "div3": top + 1.3, "div5": top + 1.3, "div2": top + 2.5, "divtop": top + 2.5, "gnd": top + 3.7,
    }
    slots = [None, ("div1", "divtop"), ("setp", "div3"), (None, "div3"), (None, "div5"), None,
             ("div1", "div2"), ("div6", "div5"), ("setp", "div2"), ("div6", "gnd"), None]
    pitch = w + 1.0
    row = Row(drawing, layout, x, y, tracks)
    for slot, nets in enumerate(slots):
        row.x = x + slot * pitch
        if nets:
            row.resistor(DIVIDER_R, *nets)
        else:
            row.resistor(DIVIDER_R, None, None, shorted="gnd")
    row.draw_tracks()

    # Join div4 between the neighbouring heads of slots 3 and 4
    drawing.metal(M1, x + 3 * pitch + 0.02, y - 0.43, x + 4 * pitch + w - 0.02, y - 0.13)
    return tracks, (x, x + 10 * pitch + w)


def output_stage(drawing, layout, x, y, right):
    """Low-gain switch, Rd, Rbrep and the bias pull-downs; y is the out track.

    The switch's drains reach Rd on a Metal2 and Metal3 bus, and Rd's top head
    meets the bias pin's TopMetal1 through a via stack, because wiring in Q1's
    base path shifts its drop away from the one that Rbrep copies for the
    replica.
    """
    rd_y = y + 9.9
    pd_y = y + 18.97
    tracks = {
        "out": y, "modeb_sw": y + 1.2, "switched": y + 8.3,
        "bias": rd_y + RD[1] + 1.3, "rep_c": rd_y + RD[1] + 2.8,
        "modeb": pd_y + 1.1, "pdon": pd_y + 2.3, "gnd": pd_y + 3.5,
    }

    # Place the switch over its out and modeb tracks
    row = Row(drawing, layout, x, y + 2.3, tracks)
    row.mos("pmos", SWITCH, "out", "switched", "modeb_sw")
    row.draw_tracks()
    switch = row.extents[0]
    bus = (switch[0], tracks["switched"] - 0.6, switch[1], tracks["switched"] + 0.6)
    drawing.metal(M2, *bus)
    drawing.metal(M3, *bus)
    drawing.vias(M2, *bus)

    # Centre Rd over the switch, contacted across both heads right above the
    # switch's drain strips, so that each contact meets a strip
    rd_x = (switch[0] + switch[1] - RD[0]) / 2
    drains = [switch[0] + strip + 0.08 for strip in fingers(*SWITCH)[1][1::2]]
    row = Row(drawing, layout, rd_x, rd_y, tracks)
    row.resistor(RD, "switched", "bias", spots=[x for x in drains if rd_x + 0.3 < x < rd_x + RD[0] - 0.3])
    row.draw_tracks()
    head_vias(drawing, rd_x + 0.02, rd_x + RD[0] - 0.02, rd_y - 0.28, bus[3])
    head_vias(drawing, rd_x + 0.02, rd_x + RD[0] - 0.02, rd_y + RD[1] + 0.28, tracks["bias"])
    pad = (rd_x, tracks["bias"] - 0.85, right, tracks["bias"] + 0.85)
    drawing.stack(M2, M5, *pad)
    drawing.metal(TM1, *pad)
    drawing.vias(M5, *pad)
    drawing.label(TM1, "bias", right - 1.0, tracks["bias"])

    # Place the pull-downs upside down left of Rd, drains toward the bias track
    row = Row(drawing, layout, switch[0] + 1.0, pd_y, tracks, flip=True)
    row.mos("nmos", PULL_DOWN, "gnd", "bias", "modeb", ends=("left",))
    row.mos("nmos", PULL_DOWN, "gnd", "bias", "pdon", ends=("left",))
    row.mos("nmos", REP_PULL_DOWN, "gnd", "rep_c", "pdon", ends=("right",))
    row.draw_tracks()
    pull_downs = (row.extents[0][0], row.extents[-1][1])
    span(drawing, tracks["bias"])

    # Place Rbrep right of the switch, from the out track up to rep_b
    rbrep_y = y + 1.3
    tracks["rep_b"] = rbrep_y + RBREP[1] + 1.3
    rbrep_x = switch[1] + 3.0
    row = Row(drawing, layout, rbrep_x, rbrep_y, tracks)
    row.resistor(RBREP, "out", "rep_b")
    row.draw_tracks()
    head_vias(drawing, rbrep_x + 0.02, rbrep_x + RBREP[0] - 0.02, rbrep_y - 0.28, tracks["out"])
    head_vias(drawing, rbrep_x + 0.02, rbrep_x + RBREP[0] - 0.02, rbrep_y + RBREP[1] + 0.28, tracks["rep_b"])
    hwire(drawing, M2, tracks["out"], switch[1], switch[1] + 3.0 + RBREP[0] / 2)
    span(drawing, tracks["rep_b"], right - 0.6)
    pin(drawing, "rep_b", right - 0.6, tracks["rep_b"])

    # Tap the switch's own well to out under the out track, and the substrate
    # over the pull-downs
    tap(drawing, layout, "ntap1", switch[0], switch[1], tracks["out"])
    drawing.box(NWELL, switch[0] - 0.31, tracks["out"] - 0.74, switch[1] + 0.31, y + 2.3 + SWITCH[0] / SWITCH[2] + 0.31)
    tap(drawing, layout, "ptap1", pull_downs[0] - 1.0, pull_downs[1] + 1.0, tracks["gnd"])
    return tracks, switch, pull_downs


def tap(drawing, layout, kind, x1, x2, y):
    """A one-micron tap strip centred on a track, with vias up to the track."""
    drawing.place(pcell(layout, kind, w=x2 - x1, l=1.0), x1, y - 0.5)
    drawing.metal(M2, x1, y - TRACK / 2, x2, y + TRACK / 2)
    count = int((x2 - x1 - 0.8) / 1.0) + 1
    for index in range(count):
        land(drawing, x1 + 0.4 + index * (x2 - x1 - 0.8) / max(count - 1, 1), y)


def build(layout):
    top = layout.create_cell("bias_amp")
    drawing = Drawing(layout, top)
    drawing.landings = {}

    # Place Cbig at the bottom on the ground plate, under the switch and Rd,
    # so that the choke's far end finds its RF ground in a short path
    cbig, cbig_inset = mim_array(drawing, layout, CBIG, 0.0, 0.0)
    right = cbig[2] + 0.6
    rail_low = (cbig[3] + 0.6, cbig[3] + 2.6)
    ground_rail(drawing, -0.6, rail_low[0], right, rail_low[1])

    # Place the active sections between the ground rails
    tail_y = 146.0
    amp, tail_row, pair_row, mirror_row = amp_core(drawing, layout, 130.0, tail_y)
    logic_x = 10.0
    buffers, p_right = logic(drawing, layout, logic_x, 160.0)
    dividers, divider_row = divider(drawing, layout, 30.0, tail_y + 0.5)
    outputs, switch, pull_downs = output_stage(drawing, layout, 240.0, amp["out"], right)
    rail_high = (191.0, 193.0)
    ground_rail(drawing, -0.6, rail_high[0], right, rail_high[1])

    # Place Cz above, on the upper rail
    cz, cz_inset = mim_array(drawing, layout, CZ, 0.0, rail_high[1] + 0.6)

    # Hang Cdec from the upper rail, right of the divider
    cdec_x = divider_row[1] + 8.0
    cdec_y = rail_high[0] - 0.6 - CDEC
    drawing.place(pcell(layout, "cmim", w=CDEC, l=CDEC), cdec_x, cdec_y)
    drawing.metal(M5, cdec_x - 0.6, cdec_y - 0.6, cdec_x + CDEC + 0.6, rail_high[0])

    # Place Rx left of the output stage, from the rep_c track up to the rxcz landing
    rx_x = switch[0] - 18.0
    rx_y = outputs["rep_c"] + 1.3
    rxcz_y = rx_y + RX[1] + 1.3
    row = Row(drawing, layout, rx_x, rx_y, {"rep_c": outputs["rep_c"], "rxcz": rxcz_y})
    row.resistor(RX, "rep_c", "rxcz")
    row.draw_tracks()

    # Join the rails through Metal5 and take every ground track to one of them
    for x in (-0.6, 97.5):
        drawing.metal(M5, x, rail_low[0], x + 2.0, rail_high[1])
    riser(drawing, tail_row[0] + 4.85, rail_low[0] + 0.5, amp["pair_gnd"], taps=(amp["gnd"], amp["pair_gnd"]))
    riser(drawing, logic_x - 6.0, rail_low[0] + 0.5, buffers["gnd"], taps=(buffers["gnd"],))
    extend(drawing, buffers["gnd"], logic_x - 6.0)
    riser(drawing, divider_row[0] + 15.0, dividers["gnd"], rail_high[0] + 0.5, taps=(dividers["gnd"],))
    riser(drawing, pull_downs[0] + 3.0, outputs["gnd"], rail_high[0] + 0.5, taps=(outputs["gnd"],))
    drawing.label(M3, "gnd", 1.0, sum(rail_low) / 2)

    # Run vcc on Metal4 from the left edge to the mirror
    vcc_y = buffers["vcc"]
    hwire(drawing, M4, vcc_y, 0.0, mirror_row[0] + 0.9, width=1.0)
    riser(drawing, p_right + 1.75, vcc_y, vcc_y, taps=(vcc_y,), hops=(vcc_y,))
    extend(drawing, vcc_y, p_right + 1.75)
    riser(drawing, mirror_row[0] + 0.9, amp["vcc"], vcc_y, taps=(amp["vcc"],), hops=(vcc_y,))
    drawing.label(M4, "vcc", 1.0, vcc_y)

    # Bring mode and pd in from the left edge, and close the pdb feedback
    for net, x, y in (("mode", logic_x - 4.0, 165.0), ("pd", logic_x - 2.5, 167.0)):
        riser(drawing, x, buffers[net], buffers[net + "_p"], taps=(buffers[net], buffers[net + "_p"]), hops=(y,))
        extend(drawing, buffers[net], x)
        extend(drawing, buffers[net + "_p"], x)
        hwire(drawing, M4, y, 0.0, x)
        drawing.label(M4, net, 1.0, y)
    pdb = (buffers["pdb_gate"], buffers["pdb"], buffers["pdb_p"])
    riser(drawing, logic_x - 7.5, min(pdb), max(pdb), taps=pdb)
    for y in pdb:
        extend(drawing, y, logic_x - 7.5)

    # Carry modeb and pdon to the output stage on Metal4, up beside the switch
    modeb_y, pdon_y = tail_y + 4.5, tail_y + 5.7
    modeb_x, pdon_x = p_right + 2.75, p_right + 4.25
    riser(drawing, modeb_x, modeb_y, buffers["modeb"], taps=(buffers["modeb"],), hops=(modeb_y,))
    extend(drawing, buffers["modeb"], modeb_x)
    riser(drawing, pdon_x, pdon_y, buffers["pdon_p"], taps=(buffers["pdon"], buffers["pdon_p"]), hops=(pdon_y,))
    extend(drawing, buffers["pdon"], pdon_x)
    extend(drawing, buffers["pdon_p"], pdon_x)
    modeb_end, pdon_end = switch[0] - 2.5, switch[0] - 4.0
    hwire(drawing, M4, modeb_y, modeb_x, modeb_end)
    hwire(drawing, M4, pdon_y, pdon_x, pdon_end)
    riser(drawing, modeb_end, modeb_y, outputs["modeb"], taps=(outputs["modeb_sw"], outputs["modeb"]), hops=(modeb_y,))
    extend(drawing, outputs["modeb_sw"], modeb_end)
    extend(drawing, outputs["modeb"], modeb_end)
    riser(drawing, pdon_end, pdon_y, outputs["pdon"], taps=(outputs["pdon"],), hops=(pdon_y,))
    extend(drawing, outputs["pdon"], pdon_end)

    # Take divtop from the divider's switch up to the first unit
    divtop_x = p_right + 7.25
    riser(drawing, divtop_x, buffers["divtop"], dividers["divtop"], taps=(buffers["divtop"], dividers["divtop"]))
    extend(drawing, buffers["divtop"], divtop_x)
    extend(drawing, dividers["divtop"], divtop_x)

    # Take the set point to Cdec's landing, then on Metal4 to the pair
    landing = (cdec_x + 1.0, dividers["setp"] - 1.5, cdec_x + 4.0, dividers["setp"] + 1.5)
    top_plate_landing(drawing, *landing)
    drawing.metal(TM1, landing[0], landing[1], landing[2], cdec_y + 1.0)
    extend(drawing, dividers["setp"], landing[0])
    setp_x = tail_row[0] + 2.85
    hwire(drawing, M4, dividers["setp"], landing[2], setp_x)
    riser(drawing, setp_x, dividers["setp"], amp["setp"], taps=(amp["setp"],), hops=(dividers["setp"],))
    extend(drawing, amp["setp"], setp_x)

    # Bring ntail to the left edge
    ntail_x, ntail_y = tail_row[0] - 1.15, tail_y + 2.5
    riser(drawing, ntail_x, amp["ntail"], ntail_y, taps=(amp["ntail"],), hops=(ntail_y,))
    extend(drawing, amp["ntail"], ntail_x)
    hwire(drawing, M4, ntail_y, 0.0, ntail_x)
    drawing.label(M4, "ntail", 1.0, ntail_y)

    # Close the mirror's diode
    mirror_x = mirror_row[0] - 1.6
    riser(drawing, mirror_x, amp["mirror"], amp["mirror_gate"], taps=(amp["mirror"], amp["mirror_gate"]))
    extend(drawing, amp["mirror"], mirror_x)
    extend(drawing, amp["mirror_gate"], mirror_x)

    # Land out on Cbig's top plate twice: beside the amplifier, and under the
    # whole switch so that the choke's RF ground does not run through the tracks
    out_x = mirror_row[1] + 4.1
    extend(drawing, amp["out"], out_x)
    landing = (out_x - 1.5, rail_low[1] + 1.0, out_x + 1.5, rail_low[1] + 4.0)
    top_plate_landing(drawing, *landing)
    drawing.metal(TM1, landing[0], cbig[3] - cbig_inset, landing[2], landing[3])
    riser(drawing, out_x, landing[3], amp["out"], taps=(amp["out"],), width=1.0)
    band = (switch[0], outputs["out"] - 2.8, switch[1], outputs["out"] + TRACK / 2)
    top_plate_landing(drawing, *band)
    drawing.metal(TM1, switch[0] + 1.5, cbig[3] - cbig_inset, switch[1] - 1.5, band[3])

    # Join rep_c from the pair to the pull-down and Rx, and on Metal4 to the right edge
    rep_c_x, rep_c_y = mirror_row[1] + 2.1, outputs["rep_c"] + 1.5
    riser(drawing, rep_c_x, amp["rep_c"], rep_c_y, taps=(amp["rep_c"], outputs["rep_c"]), hops=(rep_c_y,))
    extend(drawing, amp["rep_c"], rep_c_x)
    span(drawing, outputs["rep_c"], rep_c_x)
    hwire(drawing, M4, rep_c_y, rep_c_x, right - 0.6)
    drawing.label(M4, "rep_c", right - 0.6, rep_c_y)

    # Take rxcz up to Cz
    landing = (rx_x - 1.5, rxcz_y - 0.5, rx_x + 1.5, rxcz_y + 2.5)
    top_plate_landing(drawing, *landing)
    drawing.metal(TM1, landing[0], landing[1], landing[2], cz[1] + cz_inset + 1.0)

    return top


def main():
    layout = new_layout()
    print("drawing bias_amp")
    top = build(layout)
    write_cell(layout, top, GDS, PNG, "layout/bias_amp.py")


if __name__ == "__main__":
    main()
