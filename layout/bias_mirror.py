# bias_mirror layout
from primitives import (CONT, GATPOLY, M1, M2, M3, M4, M5, METALS, NWELL, ROOT, TM1, VIAS,
                        Drawing, new_layout, pcell, write_cell)

# Device sizes, in um, as in circuits/bias_mirror.sp
P_L = 0.5                  # Xp1, Xp2, Xpc1, Xpc2, Xpb
P_FINGER = 10.0            # Xp1, Xp2, width of one finger
PC_FINGER = 5.0            # Xpc1, Xpc2
XP1_FINGERS = 4            # also Xpc1
XP2_FINGERS = 220          # also Xpc2
N_L = 4.0                  # Xn1, Xn2, Xn3, Xnc1, Xnc2
N_FINGER = 4.0
XN1_FINGERS = 2
XN2_FINGERS = 4
XN3_FINGERS = 1
XNC1_FINGERS = 8
XNC2_FINGERS = 16
XPB_W = 5.0
XRN = (1.0, 25.0)          # w, l
XRB = (1.0, 50.0)
XDEC = (40.0, 40.0)
SWITCH_L = 0.13
XPD_N_W = 0.5              # Xpd1n, Xpd2n
XPD_P_W = 1.0              # Xpd1p, Xpd2p
XOFFREF_W = 2.0
XOFFTAIL_W = 1.0
XOFFP_W = 1.0
XOFFCAS_W = 1.0

GDS = ROOT / "build/layout/bias_mirror.gds"
PNG = ROOT / "doc/bias_mirror_layout.png"

PSD = (14, 0)

# Column pitch of the kit's MOS PCells: contact, two gate spacings, length
P_PITCH = P_L + 0.38
N_PITCH = N_L + 0.38

# The drawing splits Xp1 and Xpc1 into one pair of fingers in each half of
# the PMOS array, and the input mirror into pairs round Xn3's one finger.
assert XP1_FINGERS == 4 and XP2_FINGERS % 4 == 0
assert (XN1_FINGERS, XN2_FINGERS, XN3_FINGERS) == (2, 4, 1) and XNC1_FINGERS % 2 == 0

# Xp2 fingers left and right of the diode pair in the upper half; the lower
# half holds the same groups the other way round.
P_GROUPS = (XP2_FINGERS // 4 - 1, XP2_FINGERS // 4 + 1)
LAST_COLUMN = 4 + sum(P_GROUPS) + 2
CENTRE_COLUMN = LAST_COLUMN // 2

# PMOS array rows, in um from its centre line
P_SOURCE_ROW = (0.4, 0.4 + P_FINGER)
P_CASCODE_ROW = (P_SOURCE_ROW[1] + 1.0, P_SOURCE_ROW[1] + 1.0 + PC_FINGER)
NTAP_ROW = (P_CASCODE_ROW[1] + 1.3, P_CASCODE_ROW[1] + 2.3)
WELL_EDGE = NTAP_ROW[1] + 0.3

# Trunks beside the PMOS array
VCC_TRUNK = (-5.4, -3.4)
PCAS_TRUNK = (-2.6, -1.6)
RIGHT_VCC_TRUNK = (104.4, 106.4)
REP_TRUNK = (107.0, 111.0)

# NMOS rows and taps under the PMOS array
PTAP_A = (-WELL_EDGE - 1.4, -WELL_EDGE - 0.4)
PGATE_LINE = (-WELL_EDGE - 1.3, -WELL_EDGE - 0.7)
IREF_BAR = (PTAP_A[0] - 0.8, PTAP_A[0] - 0.2)
N_CASCODE_ROW = (IREF_BAR[0] - 0.18 - N_FINGER, IREF_BAR[0] - 0.18)
PCAS_LINE = (IREF_BAR[0] - 1.6, IREF_BAR[0] - 1.0)
TRACKS = {"nsrc1": (N_CASCODE_ROW[0] - 0.7, N_CASCODE_ROW[0] - 0.2),
          "nsrc2": (N_CASCODE_ROW[0] - 1.5, N_CASCODE_ROW[0] - 1.0),
          "pcas": (N_CASCODE_ROW[0] - 2.3, N_CASCODE_ROW[0] - 1.8)}
N_MIRROR_ROW = (N_CASCODE_ROW[0] - 2.62 - N_FINGER, N_CASCODE_ROW[0] - 2.62)
NTAIL_BAR = (N_MIRROR_ROW[0] - 0.78, N_MIRROR_ROW[0] - 0.18)
PTAP_B = (NTAIL_BAR[0] - 1.8, NTAIL_BAR[0] - 0.8)
STRIP_GAP = 0.6
NTAIL_DROP = (24.0, 25.0)

# Left column: Xdec over the power-down switches, Xrb along the edge
XDEC_X = -46.0
XRB_X = -48.6
XRN_X = -6.0
XRN_Y = N_MIRROR_ROW[0] + 1.8
SWITCH_LEFT = -46.0
INVERTER_X = (-32.0, -27.0)
OFF_X = (-22.0, -17.0)     # Xoffp over Xoffref, Xoffcas over Xofftail
SWITCH_NTAP = (-26.9, -25.9)
SWITCH_PTAP = (-28.6, -27.6)
SWITCH_P = SWITCH_NTAP[1] + 0.6
SWITCH_N = SWITCH_PTAP[0] - 0.6
PDB_LINE = (SWITCH_P + XPD_P_W + 0.37, SWITCH_P + XPD_P_W + 0.63)
PDON_LINE = (SWITCH_N - XOFFREF_W - 0.63, SWITCH_N - XOFFREF_W - 0.37)
IREF_LINE = (PDON_LINE[1] + 0.4, PDON_LINE[1] + 0.8)


class Half:
    """Drawing in one half of the PMOS array, mirrored about its centre line for sign -1."""

    def __init__(self, drawing, sign):
        self.drawing = drawing
        self.sign = sign

    def box(self, layer, x1, y1, x2, y2):
        self.drawing.box(layer, x1, self.sign * y1, x2, self.sign * y2)

    def metal(self, level, x1, y1, x2, y2):
        self.drawing.metal(level, x1, self.sign * y1, x2, self.sign * y2)

    def vias(self, level, x1, y1, x2, y2):
        self.drawing.vias(level, x1, self.sign * y1, x2, self.sign * y2)

    def place(self, cell, x, y1, y2):
        self.drawing.place(cell, x, y1 if self.sign > 0 else -y2)


class Kit:
    """One MOS PCell variant for each size, made on first use."""

    def __init__(self, layout):
        self.layout = layout
        self.cells = {}

    def mos(self, kind, width, length, fingers):
        key = (kind, round(width, 3), length, fingers)
        if key not in self.cells:
            self.cells[key] = pcell(self.layout, kind, w=width, l=length, ng=str(fingers))
        return self.cells[key]


def column_vias(target, x, y1, y2):
    """Via1 down a contact column, on Metal1 widened to hold them."""
    y1, y2 = sorted((y1, y2))
    target.metal(M1, x - 0.105, y1, x + 0.105, y2)
    count = int((y2 - y1 - 0.29) / 0.48 + 1e-9) + 1
    first = (y1 + y2 - (count - 1) * 0.48 - 0.19) / 2
    for index in range(count):
        y = first + index * 0.48
        target.box(VIAS[M1], x - 0.095, y, x + 0.095, y + 0.19)


def gate_bar(target, gates, x1, x2, y1, y2):
    """Poly bar over y1..y2 with a contact at each gate centre, under a Metal1 strap."""
    target.box(GATPOLY, x1, y1, x2, y2)
    middle = (y1 + y2) / 2
    for x in gates:
        target.box(CONT, x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
    target.metal(M1, min(gates) - 0.13, middle - 0.2, max(gates) + 0.13, middle + 0.2)


def column_centre(column, pitch=P_PITCH, origin=0.0):
    return origin + column * pitch + 0.15


def gate_centre(column, pitch=P_PITCH, origin=0.0):
    return origin + column * pitch + 0.34 + (pitch - 0.38) / 2


def array_plan(left, right):
    """Both rows of one half as (first column, fingers, role), and the net of every column."""
    source_row = [(0, 2, "dummy"), (2, left, "xp2"), (2 + left, 2, "xp1"),
                  (4 + left, right, "xp2"), (4 + left + right, 2, "dummy")]
    cascode_row = [(-1, 2, "dummy"), (1, left, "xpc2"), (2 + left, 2, "xpc1"),
                   (5 + left, right, "xpc2"), (5 + left + right, 2, "dummy")]
    source_nets, cascode_nets = {}, {}
    for first, fingers, role in source_row:
        for offset in range(fingers + 1):
            if role == "dummy" or offset % 2 == 0:
                net = "vcc"
            else:
                net = "psrc1" if role == "xp1" else "psrc2"
            assert source_nets.setdefault(first + offset, net) == net
    for first, fingers, role in cascode_row:
        for offset in range(fingers + 1):
            if role == "dummy":
                net = "psrc2"
            elif role == "xpc1":
                net = "psrc1" if offset % 2 else "pgate"
            else:
                net = "rep_c" if offset % 2 else "psrc2"
            assert cascode_nets.setdefault(first + offset, net) == net
    return source_row, cascode_row, source_nets, cascode_nets


def draw_pmos_half(drawing, kit, sign):
    """One row of Xp2 round a pair of Xp1 and one row of their cascodes, with their straps."""
    half = Half(drawing, sign)
    left, right = P_GROUPS if sign > 0 else P_GROUPS[::-1]
    source_row, cascode_row, source_nets, cascode_nets = array_plan(left, right)
    diode = 3 + left
    island = (diode - 1, diode + 1)
    pgate_x = column_centre(island[0] if sign > 0 else island[1])

    # Common centroid for the 110:1 copy that sets Q1's collector current:
    # each half holds a pair of Xp1 fingers among Xp2's, and the other half
    # holds the same row turned round, so both devices share the array's
    # centre and linear gradients cancel. The source row is one diffusion,
    # with the diode pair sharing its sources with Xp2 and dummies at the
    # ends, so every finger has the same neighbours.
    for first, fingers, role in source_row:
        half.place(kit.mos("pmos", fingers * P_FINGER, P_L, fingers), first * P_PITCH, *P_SOURCE_ROW)

    # The cascodes Xpc2 and Xpc1 follow the same plan right above their
    # sources. Xpc1's nets differ from Xpc2's, so the row breaks its
    # diffusion on both sides of the pair.
    for first, fingers, role in cascode_row:
        half.place(kit.mos("pmos", fingers * PC_FINGER, P_L, fingers), first * P_PITCH, *P_CASCODE_ROW)

    # Metal2 straps: vcc and psrc2 in the source row, psrc2 and rep_c in
    # the cascode row, so psrc2 is one plate across the gap
    vcc_band = (P_SOURCE_ROW[0] + 0.1, P_SOURCE_ROW[0] + 4.5)
    psrc2_source = (P_SOURCE_ROW[0] + 5.3, P_SOURCE_ROW[1] - 0.2)
    psrc2_cascode = (P_CASCODE_ROW[0] + 0.2, P_CASCODE_ROW[0] + 2.2)
    rep_band = (P_CASCODE_ROW[0] + 2.8, P_CASCODE_ROW[1] - 0.1)
    for column, net in source_nets.items():
        if net == "vcc":
            column_vias(half, column_centre(column), *vcc_band)
        elif net == "psrc2":
            column_vias(half, column_centre(column), *psrc2_source)
    rep_columns = []
    for column, net in cascode_nets.items():
        if net == "psrc2":
            column_vias(half, column_centre(column), *psrc2_cascode)
        elif net in ("rep_c", "pgate"):
            column_vias(half, column_centre(column), rep_band[0] + 0.1, rep_band[1] - 0.1)
            if net == "rep_c":
                rep_columns.append(column)
    half.metal(M2, VCC_TRUNK[0], vcc_band[0], RIGHT_VCC_TRUNK[1], vcc_band[1])

    # psrc2 plate, notched round the psrc1 riser
    array_left = column_centre(-1) - 0.35
    array_right = column_centre(LAST_COLUMN + 1) + 0.35
    notch = (column_centre(diode) - 0.6, column_centre(diode) + 0.6)
    gap = (P_SOURCE_ROW[1] - 0.1, P_CASCODE_ROW[0] + 0.1)
    half.metal(M2, array_left, psrc2_source[0], array_right, gap[0])
    half.metal(M2, array_left, gap[1], array_right, psrc2_cascode[1])
    half.metal(M2, array_left, gap[0], notch[0], gap[1])
    half.metal(M2, notch[1], gap[0], array_right, gap[1])

    # rep_c pieces either side of the pgate island, joined on Metal4
    pieces = [[column for column in rep_columns if column < island[0]],
              [column for column in rep_columns if column > island[1]]]
    for piece in pieces:
        x1, x2 = column_centre(piece[0]) - 0.3, column_centre(piece[-1]) + 0.3
        half.metal(M2, x1, rep_band[0], x2, rep_band[1])
        half.metal(M3, x1, rep_band[0], x2, rep_band[1])
        half.vias(M2, x1, rep_band[0], x2, rep_band[1])
        half.vias(M3, x1, rep_band[0], x2, rep_band[1])
    half.metal(M4, column_centre(pieces[0][0]) - 0.3, rep_band[0], REP_TRUNK[1], rep_band[1])

    # pgate island over Xpc1's drains, down to the centre on Metal3
    half.metal(M2, column_centre(island[0]) - 0.3, rep_band[0], column_centre(island[1]) + 0.3, rep_band[1])
    half.metal(M3, pgate_x - 0.25, -0.3, pgate_x + 0.25, rep_band[1])
    half.vias(M2, pgate_x - 0.25, rep_band[0], pgate_x + 0.25, rep_band[1])

    # psrc1: the diode's drain column runs straight on into Xpc1's source
    # column, and climbs to Metal4 at the centre column
    x = column_centre(diode)
    centre = column_centre(CENTRE_COLUMN)
    riser = (P_SOURCE_ROW[1] + 0.2, P_CASCODE_ROW[0] - 0.2)
    half.metal(M1, x - 0.08, P_SOURCE_ROW[1], x + 0.08, P_CASCODE_ROW[0])
    column_vias(half, x, *riser)
    half.metal(M2, x - 0.3, riser[0], x + 0.3, riser[1])
    half.vias(M2, x - 0.3, riser[0], x + 0.3, riser[1])
    half.metal(M3, min(x, centre) - 0.3, riser[0], max(x, centre) + 0.3, riser[1])
    half.vias(M3, centre - 0.3, riser[0], centre + 0.3, riser[1])

    # pcas gate bar on the outer side; the dummies tie to psrc2 apart from it
    bar = (P_CASCODE_ROW[1] + 0.18, P_CASCODE_ROW[1] + 0.78)
    strap = (bar[0] + 0.1, bar[1] - 0.1)
    gates = [first + offset for first, fingers, role in cascode_row if role != "dummy"
             for offset in range(fingers)]
    gate_bar(half, [gate_centre(column) for column in gates],
             gates[0] * P_PITCH + 0.34, gates[-1] * P_PITCH + 0.84, *bar)
    for first, fingers, role in (cascode_row[0], cascode_row[-1]):
        dummy_gates = [gate_centre(first + offset) for offset in range(fingers)]
        gate_bar(half, dummy_gates, first * P_PITCH + 0.34, (first + fingers - 1) * P_PITCH + 0.84, *bar)
        x = column_centre(first if first < 0 else first + fingers)
        half.metal(M1, x - 0.08, P_CASCODE_ROW[1], x + 0.08, strap[1])
        half.metal(M1, min(x, dummy_gates[0]) - 0.13, strap[0], max(x, dummy_gates[-1]) + 0.13, strap[1])

    # pcas out to its trunk on Metal3
    x = gate_centre(gates[0]) - 0.13
    half.metal(M2, x, strap[0], x + 0.6, strap[1])
    half.vias(M1, x, strap[0], x + 0.6, strap[1])
    half.vias(M2, x, strap[0], x + 0.6, strap[1])
    half.metal(M3, PCAS_TRUNK[0], strap[0], x + 0.6, strap[1])

    # ntap row between the vcc trunks
    tap = pcell(kit.layout, "ntap1", w=RIGHT_VCC_TRUNK[1] - VCC_TRUNK[0], l=1.0)
    half.place(tap, VCC_TRUNK[0], *NTAP_ROW)
    for x1, x2 in (VCC_TRUNK, RIGHT_VCC_TRUNK):
        half.metal(M1, x1, NTAP_ROW[0] + 0.03, x2, NTAP_ROW[1] - 0.03)
        half.vias(M1, x1, NTAP_ROW[0], x2, NTAP_ROW[1])


def draw_pmos_array(drawing, kit):
    """Xp2 with Xp1 and Xpc2 with Xpc1 in two halves about one centre."""
    for sign in (1, -1):
        draw_pmos_half(drawing, kit, sign)

    # pgate bar shared by both source rows; their dummies tie to vcc
    gates = list(range(2, LAST_COLUMN - 2))
    gate_bar(drawing, [gate_centre(column) for column in gates],
             gates[0] * P_PITCH + 0.34, gates[-1] * P_PITCH + 0.84, -0.22, 0.22)
    for first, outer in ((0, 0), (LAST_COLUMN - 2, LAST_COLUMN)):
        dummy_gates = [gate_centre(first), gate_centre(first + 1)]
        gate_bar(drawing, dummy_gates, first * P_PITCH + 0.34, (first + 1) * P_PITCH + 0.84, -0.22, 0.22)
        x = column_centre(outer)
        drawing.metal(M1, x - 0.08, -P_SOURCE_ROW[0], x + 0.08, P_SOURCE_ROW[0])
        drawing.metal(M1, min(x, dummy_gates[0]) - 0.13, -0.2, max(x, dummy_gates[-1]) + 0.13, 0.2)

    # Join the pgate risers and drop to the bar
    centre = column_centre(CENTRE_COLUMN)
    drawing.metal(M3, column_centre(CENTRE_COLUMN - 2) - 0.25, -0.3, column_centre(CENTRE_COLUMN + 2) + 0.25, 0.3)
    drawing.metal(M2, centre - 0.2, -0.2, centre + 0.2, 0.2)
    drawing.box(VIAS[M1], centre - 0.095, -0.095, centre + 0.095, 0.095)
    drawing.box(VIAS[M2], centre - 0.095, -0.095, centre + 0.095, 0.095)

    # Join the psrc2 plates on Metal3 at both ends
    plate = (P_CASCODE_ROW[0] + 0.2, P_SOURCE_ROW[0] + 5.3)
    for x1, x2 in ((column_centre(-1) - 0.3, column_centre(0) + 0.3),
                   (column_centre(LAST_COLUMN) - 0.3, column_centre(LAST_COLUMN + 1) + 0.3)):
        drawing.metal(M3, x1, -plate[0], x2, plate[0])
        for sign in (1, -1):
            drawing.vias(M2, x1, sign * plate[0], x2, sign * plate[1])

    # Join the psrc1 risers on Metal4
    riser = P_CASCODE_ROW[0] - 0.2
    drawing.metal(M4, centre - 0.3, -riser, centre + 0.3, riser)

    # Implant and well
    edge = P_CASCODE_ROW[1] + 0.3
    drawing.box(PSD, column_centre(-1) - 0.33, -edge, column_centre(LAST_COLUMN + 1) + 0.33, edge)
    drawing.box(NWELL, VCC_TRUNK[0] - 0.3, -WELL_EDGE, RIGHT_VCC_TRUNK[1] + 0.3, WELL_EDGE)

    # Right vcc trunk and the rep_c trunk
    drawing.metal(M2, RIGHT_VCC_TRUNK[0], -NTAP_ROW[1], RIGHT_VCC_TRUNK[1], NTAP_ROW[1])
    drawing.metal(M4, REP_TRUNK[0], -P_CASCODE_ROW[1] + 0.1, REP_TRUNK[1], P_CASCODE_ROW[1] - 0.1)
    drawing.label(M4, "rep_c", sum(REP_TRUNK) / 2, 0.0)


def draw_nmos_rows(drawing, kit):
    """The cascodes Xnc1 and Xnc2 over the input mirror Xn1, Xn2 and Xn3."""
    centre = column_centre(CENTRE_COLUMN)

    # Cascode row: Xnc2 in the middle and Xnc1 in halves at both ends, so
    # the two cascodes share the row's centre as their mirror devices do
    middle = centre - XNC2_FINGERS // 2 * N_PITCH - 0.15
    xnc1_half = XNC1_FINGERS // 2
    strips = [(middle - STRIP_GAP - xnc1_half * N_PITCH - 0.3, xnc1_half, "nsrc1", "ntail"),
              (middle, XNC2_FINGERS, "nsrc2", "pgate"),
              (middle + XNC2_FINGERS * N_PITCH + 0.3 + STRIP_GAP, xnc1_half, "nsrc1", "ntail")]
    cascode_gates, pieces = [], {"ntail": [], "pgate": []}
    for origin, fingers, source, drain in strips:
        drawing.place(kit.mos("nmos", fingers * N_FINGER, N_L, fingers), origin, N_CASCODE_ROW[0])
        cascode_gates += [gate_centre(index, N_PITCH, origin) for index in range(fingers)]
        drains = [column_centre(index, N_PITCH, origin) for index in range(1, fingers, 2)]
        for x in drains:
            column_vias(drawing, x, N_CASCODE_ROW[0] + 0.2, N_CASCODE_ROW[1] - 0.2)
        band = (drains[0] - 0.3, N_CASCODE_ROW[0] + 0.1, drains[-1] + 0.3, N_CASCODE_ROW[1] - 0.1)
        drawing.metal(M2, *band)
        pieces[drain].append(band)
        # Sources leave downwards on Metal1 to their track
        track = TRACKS[source]
        for index in range(0, fingers + 1, 2):
            x = column_centre(index, N_PITCH, origin)
            drawing.metal(M1, x - 0.08, track[0], x + 0.08, N_CASCODE_ROW[0])
            column_vias(drawing, x, *track)
    cascode_left = strips[0][0]
    cascode_right = strips[2][0] + xnc1_half * N_PITCH + 0.3

    # iref gate bar, out to the left for Xrn and Xoffref
    gate_bar(drawing, cascode_gates, cascode_gates[0] - N_L / 2, cascode_gates[-1] + N_L / 2, *IREF_BAR)
    drawing.metal(M1, XRN_X - 0.43, IREF_BAR[0] + 0.1, cascode_gates[0], IREF_BAR[1] - 0.1)
    drawing.label(M1, "iref", -1.0, sum(IREF_BAR) / 2)

    # ntail: both Xnc1 drain pieces on Metal4, down to the mirror's gate bar
    for band in pieces["ntail"]:
        drawing.metal(M3, *band)
        drawing.vias(M2, *band)
        drawing.vias(M3, *band)
    drawing.metal(M4, pieces["ntail"][0][0], N_CASCODE_ROW[0] + 0.1, pieces["ntail"][1][2], N_CASCODE_ROW[1] - 0.1)
    drawing.metal(M4, NTAIL_DROP[0], NTAIL_BAR[0] + 0.1, NTAIL_DROP[1], N_CASCODE_ROW[1] - 0.1)
    drawing.stack(M1, M4, NTAIL_DROP[0], NTAIL_BAR[0] + 0.1, NTAIL_DROP[1], NTAIL_BAR[1] - 0.1)

    # pgate riser from the PMOS array into Xnc2's drains
    x = column_centre(CENTRE_COLUMN + 2)
    drawing.metal(M3, x - 0.25, N_CASCODE_ROW[0] + 0.1, x + 0.25, -P_CASCODE_ROW[1] + 0.1)
    drawing.vias(M2, x - 0.25, N_CASCODE_ROW[0] + 0.1, x + 0.25, N_CASCODE_ROW[1] - 0.1)

    # Input mirror row, offset half a pitch from the cascodes so that the
    # columns of both rows pass each other on their way to the tracks.
    # Xn1's pair sits in the middle with an Xn2 pair on each side, so the
    # 2:1 copy into the PMOS diode has one centroid. Xn3 only biases the
    # PMOS cascodes and takes the end, where its drain closes the diffusion;
    # the dummy beyond it has a diffusion of its own.
    first = centre + N_PITCH / 2 - 4 * N_PITCH - 0.15
    mirror = [(first, XN3_FINGERS), (first + N_PITCH, XN2_FINGERS // 2), (first + 3 * N_PITCH, XN1_FINGERS),
              (first + 5 * N_PITCH, XN2_FINGERS // 2), (first + 7 * N_PITCH, 1)]
    left_dummy = first - STRIP_GAP - N_PITCH - 0.3
    for origin, fingers in mirror + [(left_dummy, 1)]:
        drawing.place(kit.mos("nmos", fingers * N_FINGER, N_L, fingers), origin, N_MIRROR_ROW[0])
    nets = ["pcas", "gnd", "nsrc2", "gnd", "nsrc1", "gnd", "nsrc2", "gnd", "gnd"]
    ground = [column_centre(0, N_PITCH, left_dummy), column_centre(1, N_PITCH, left_dummy)]
    for index, net in enumerate(nets):
        x = column_centre(index, N_PITCH, first)
        if net == "gnd":
            ground.append(x)
        else:
            track = TRACKS[net]
            drawing.metal(M1, x - 0.08, N_MIRROR_ROW[1], x + 0.08, track[1])
            column_vias(drawing, x, *track)
    for x in ground:
        column_vias(drawing, x, N_MIRROR_ROW[0] + 0.2, N_MIRROR_ROW[1] - 0.2)
    drawing.metal(M2, ground[0] - 0.3, N_MIRROR_ROW[0] + 0.1, ground[-1] + 0.3, N_MIRROR_ROW[1] - 0.1)

    # ntail gate bar, out to the left for Xrn and Xofftail
    gates = [gate_centre(index, N_PITCH, first) for index in range(7)]
    gate_bar(drawing, gates, gates[0] - N_L / 2, gates[-1] + N_L / 2, *NTAIL_BAR)
    drawing.metal(M1, OFF_X[1] + 0.4, NTAIL_BAR[0] + 0.1, gates[0], NTAIL_BAR[1] - 0.1)
    drawing.label(M1, "ntail", NTAIL_DROP[0] - 1.0, sum(NTAIL_BAR) / 2)

    # Dummy gates reach under the bar to the lower tap
    for x in (gate_centre(7, N_PITCH, first), gate_centre(0, N_PITCH, left_dummy)):
        drawing.box(GATPOLY, x - N_L / 2, PTAP_B[1] + 0.1, x + N_L / 2, N_MIRROR_ROW[0] - 0.1)
        drawing.box(CONT, x - 0.08, PTAP_B[1] + 0.35, x + 0.08, PTAP_B[1] + 0.51)
        drawing.metal(M1, x - 0.13, PTAP_B[1] - 0.1, x + 0.13, PTAP_B[1] + 0.56)

    # Tracks between the rows; pcas runs on to its trunk
    for net, ends in (("nsrc1", (0, 2)), ("nsrc2", (1, 1))):
        x1 = strips[ends[0]][0] + 0.15 - 0.3
        origin, fingers = strips[ends[1]][0], strips[ends[1]][1]
        drawing.metal(M2, x1, TRACKS[net][0], column_centre(fingers, N_PITCH, origin) + 0.3, TRACKS[net][1])
    x = column_centre(0, N_PITCH, first)
    drawing.metal(M2, PCAS_TRUNK[0], TRACKS["pcas"][0], x + 0.3, TRACKS["pcas"][1])
    drawing.vias(M2, PCAS_TRUNK[0], TRACKS["pcas"][0], PCAS_TRUNK[1], TRACKS["pcas"][1])

    # Taps; the lower one runs on under the switches
    tap = pcell(kit.layout, "ptap1", w=cascode_right - cascode_left, l=1.0)
    drawing.place(tap, cascode_left, PTAP_A[0])
    tap = pcell(kit.layout, "ptap1", w=cascode_right - SWITCH_LEFT, l=1.0)
    drawing.place(tap, SWITCH_LEFT, PTAP_B[0])
    x = ground[-1]
    drawing.metal(M2, x - 0.3, PTAP_B[0], x + 0.3, N_MIRROR_ROW[0] + 0.2)
    drawing.vias(M1, x - 0.3, PTAP_B[0], x + 0.3, PTAP_B[1])
    drawing.label(M1, "gnd", x + 2.0, sum(PTAP_B) / 2)
    for y1, y2 in (PTAP_A, PTAP_B):
        drawing.stack(M1, M3, cascode_right - 1.2, y1, cascode_right - 0.2, y2)
    drawing.metal(M3, cascode_right - 1.2, PTAP_B[0], cascode_right - 0.2, PTAP_A[1])


def switch(drawing, kit, kind, width, length, x, y, pad_y):
    """A one-finger MOS with its gate brought out left of the diffusion to a contact at pad_y."""
    drawing.place(kit.mos(kind, width, length, 1), x, y)
    gate = x + 0.34 + length / 2
    edge = y + width + 0.18 if pad_y > y else y - 0.18
    drawing.box(GATPOLY, gate - length / 2, min(edge, pad_y), gate + length / 2, max(edge, pad_y))
    drawing.box(GATPOLY, x - 0.55, pad_y - 0.15, gate + length / 2, pad_y + 0.15)
    drawing.box(CONT, x - 0.48, pad_y - 0.08, x - 0.32, pad_y + 0.08)
    drawing.metal(M1, x - 0.6, pad_y - 0.2, x - 0.2, pad_y + 0.2)
    drawing.metal(M2, x - 0.6, pad_y - 0.2, x - 0.2, pad_y + 0.2)
    drawing.box(VIAS[M1], x - 0.495, pad_y - 0.095, x - 0.305, pad_y + 0.095)
    source = x + 0.15
    drain = x + 0.34 + length + 0.11 + 0.08
    return source, drain, x - 0.4


def drain_pad(drawing, x, y1, y2, level=M2):
    """Via1 on a drain column under Metal2, and up to Metal3 if asked."""
    column_vias(drawing, x, y1, y2)
    drawing.metal(M2, x - 0.2, y1 - 0.1, x + 0.2, y2 + 0.1)
    if level == M3:
        drawing.metal(M3, x - 0.2, y1 - 0.1, x + 0.2, y2 + 0.1)
        drawing.vias(M2, x - 0.2, y1 - 0.1, x + 0.2, y2 + 0.1)


def riser(drawing, x, low, high):
    """Metal3 from one Metal2 pad at y low to another at y high."""
    drawing.metal(M3, x - 0.2, low - 0.2, x + 0.2, high + 0.2)
    drawing.vias(M2, x - 0.2, low - 0.2, x + 0.2, low + 0.2)
    drawing.vias(M2, x - 0.2, high - 0.2, x + 0.2, high + 0.2)


def draw_left(drawing, kit):
    """Xdec over the power-down switches, Xrb along the edge, Xrn beside the input mirror."""
    # Xdec: bottom plate vcc, top plate pcas through a drop above it
    mim = pcell(kit.layout, "cmim", w=XDEC[0], l=XDEC[1])
    drawing.place(mim, XDEC_X, -XDEC[1] / 2)
    drawing.metal(M5, XDEC_X + XDEC[0], -3.0, VCC_TRUNK[1], 3.0)
    drawing.stack(M2, M5, VCC_TRUNK[0], -3.0, VCC_TRUNK[1], 3.0)
    plate = mim.dbbox_per_layer(kit.layout.layer(*METALS[TM1]))
    drop = (XDEC_X + XDEC[0] - 5.5, XDEC[1] / 2 + 1.6, XDEC_X + XDEC[0] - 0.5, XDEC[1] / 2 + 4.6)
    drawing.metal(TM1, XDEC_X + plate.left, plate.top - XDEC[1] / 2 - 1.0, XDEC_X + plate.right, drop[3])
    drawing.stack(M3, M5, *drop)
    drawing.vias(M5, *drop)
    drawing.metal(M3, XRB_X, drop[1] + 2.0, PCAS_TRUNK[1], drop[3])
    drawing.metal(M3, PCAS_TRUNK[0], TRACKS["pcas"][0], PCAS_TRUNK[1], drop[3])

    # Xrb along the left edge, pcas at its upper head
    resistor = pcell(kit.layout, "rppd", w=XRB[0], l=XRB[1])
    bottom = drop[3] - 1.6 - XRB[1]
    drawing.place(resistor, XRB_X, bottom)
    drawing.metal(M1, XRB_X + 0.02, bottom + XRB[1] + 0.13, XRB_X + XRB[0] - 0.02, drop[3])
    drawing.stack(M1, M3, XRB_X, drop[1] + 2.0, XRB_X + XRB[0], drop[3])

    # Xrn beside the input mirror: iref at its left head, ntail at its right
    resistor = pcell(kit.layout, "rppd", w=XRN[0], l=XRN[1])
    drawing.place(resistor, XRN_X + XRN[1], XRN_Y, turn=True)
    drawing.metal(M1, XRN_X - 0.43, IREF_LINE[0], XRN_X - 0.13, IREF_BAR[1] - 0.1)
    drawing.metal(M1, XRN_X + XRN[1] + 0.13, NTAIL_BAR[0] + 0.1, XRN_X + XRN[1] + 0.43, XRN_Y + 0.98)

    # Left vcc trunk, down to the switches' tap
    drawing.metal(M2, VCC_TRUNK[0], SWITCH_NTAP[0], VCC_TRUNK[1], NTAP_ROW[1])
    drawing.label(M2, "vcc", sum(VCC_TRUNK) / 2, 0.0)

    # Switch taps and well
    tap = pcell(kit.layout, "ntap1", w=OFF_X[1] + 4.0 - SWITCH_LEFT, l=1.0)
    drawing.place(tap, SWITCH_LEFT, SWITCH_NTAP[0])
    drawing.metal(M2, OFF_X[1] + 2.0, SWITCH_NTAP[0], VCC_TRUNK[1], SWITCH_NTAP[1])
    drawing.vias(M1, OFF_X[1] + 2.0, SWITCH_NTAP[0], OFF_X[1] + 4.0, SWITCH_NTAP[1])
    drawing.box(NWELL, SWITCH_LEFT - 0.3, SWITCH_NTAP[0] - 0.3, OFF_X[1] + 4.3, SWITCH_P + XPB_W + 0.4)
    tap = pcell(kit.layout, "ptap1", w=OFF_X[1] + 4.0 - SWITCH_LEFT, l=1.0)
    drawing.place(tap, SWITCH_LEFT, SWITCH_PTAP[0])
    drawing.metal(M1, SWITCH_LEFT, PTAP_B[0], SWITCH_LEFT + 1.0, SWITCH_PTAP[1])

    # Xpb beside Xrb's lower head, gate and drain on one Metal2 plate
    x = SWITCH_LEFT + 2.0
    source, drain, pad = switch(drawing, kit, "pmos", XPB_W, P_L, x, SWITCH_P, SWITCH_P + XPB_W + 0.4)
    drawing.metal(M1, source - 0.08, SWITCH_NTAP[1] - 0.1, source + 0.08, SWITCH_P)
    drain = x + P_L + 0.53
    drain_pad(drawing, drain, SWITCH_P + 0.2, SWITCH_P + XPB_W - 0.2)
    drawing.metal(M2, pad - 0.2, SWITCH_P + 0.2, drain + 0.2, SWITCH_P + XPB_W + 0.6)
    drawing.metal(M1, XRB_X + 0.02, bottom - 0.9, XRB_X + XRB[0] - 0.02, bottom - 0.13)
    drawing.metal(M2, XRB_X + 0.02, bottom - 0.9, pad + 0.2, SWITCH_P + 0.3)
    drawing.vias(M1, XRB_X + 0.02, bottom - 0.9, XRB_X + XRB[0] - 0.02, bottom - 0.3)

    # Power-down switches in columns, each PMOS over its NMOS
    pins = {}
    columns = [("pd1", INVERTER_X[0], XPD_P_W, XPD_N_W), ("pd2", INVERTER_X[1], XPD_P_W, XPD_N_W),
               ("off1", OFF_X[0], XOFFP_W, XOFFREF_W), ("off2", OFF_X[1], XOFFCAS_W, XOFFTAIL_W)]
    for name, x, p_width, n_width in columns:
        upper = switch(drawing, kit, "pmos", p_width, SWITCH_L, x, SWITCH_P, sum(PDB_LINE) / 2)
        lower = switch(drawing, kit, "nmos", n_width, SWITCH_L, x, SWITCH_N - n_width, sum(PDON_LINE) / 2)
        drawing.metal(M1, upper[0] - 0.08, SWITCH_NTAP[1] - 0.1, upper[0] + 0.08, SWITCH_P)
        drawing.metal(M1, lower[0] - 0.08, SWITCH_N, lower[0] + 0.08, SWITCH_PTAP[0] + 0.1)
        pins[name] = (upper, lower, p_width, n_width)

    # pd into the first inverter, whose drains make pdb and the second's pdon
    pad = pins["pd1"][0][2]
    riser(drawing, pad, sum(PDON_LINE) / 2, sum(PDB_LINE) / 2)
    drawing.label(M3, "pd", pad, SWITCH_N - 1.0)
    for name, line in (("pd1", PDB_LINE), ("pd2", PDON_LINE)):
        upper, lower, p_width, n_width = pins[name]
        x = upper[1]
        drain_pad(drawing, x, SWITCH_P + 0.1, SWITCH_P + p_width - 0.1, M3)
        drain_pad(drawing, x, SWITCH_N - n_width + 0.1, SWITCH_N - 0.1, M3)
        drawing.metal(M3, x - 0.2, min(line[0], SWITCH_N - n_width), x + 0.2, max(line[1], SWITCH_P + p_width))
        drawing.vias(M2, x - 0.2, line[0] - 0.1, x + 0.2, line[1] + 0.1)
    drawing.metal(M2, pins["pd1"][0][1] - 0.2, PDB_LINE[0] - 0.07, pins["off2"][0][2] + 0.2, PDB_LINE[1] + 0.07)
    drawing.metal(M2, pins["pd2"][0][1] - 0.2, PDON_LINE[0] - 0.07, pins["off2"][1][2] + 0.2, PDON_LINE[1] + 0.07)
    riser(drawing, pins["pd2"][0][2], sum(PDON_LINE) / 2, sum(PDB_LINE) / 2)

    # Xoffp up to pgate on Metal4, Xoffcas over to the pcas trunk on Metal3
    upper, lower, p_width, n_width = pins["off1"]
    drain_pad(drawing, upper[1], SWITCH_P + 0.1, SWITCH_P + p_width - 0.1, M3)
    drawing.metal(M3, upper[1] - 0.2, SWITCH_P + 0.1, upper[1] + 0.2, PGATE_LINE[1])
    drawing.vias(M3, upper[1] - 0.2, PGATE_LINE[0], upper[1] + 0.2, PGATE_LINE[1])
    x = column_centre(CENTRE_COLUMN + 2)
    drawing.metal(M4, upper[1] - 0.2, PGATE_LINE[0], x + 0.25, PGATE_LINE[1])
    drawing.vias(M3, x - 0.25, PGATE_LINE[0], x + 0.25, PGATE_LINE[1])
    upper, lower, p_width, n_width = pins["off2"]
    drain_pad(drawing, upper[1], SWITCH_P + 0.1, SWITCH_P + p_width - 0.1, M3)
    drawing.metal(M3, upper[1] - 0.2, SWITCH_P + 0.1, upper[1] + 0.2, PCAS_LINE[1])
    drawing.metal(M3, upper[1] - 0.2, PCAS_LINE[0], PCAS_TRUNK[1], PCAS_LINE[1])

    # Xoffref over to iref at Xrn's head, Xofftail down to the ntail bar
    upper, lower, p_width, n_width = pins["off1"]
    drain_pad(drawing, lower[1], IREF_LINE[0], IREF_LINE[1])
    drawing.metal(M2, lower[1] - 0.2, IREF_LINE[0], XRN_X - 0.13, IREF_LINE[1])
    drawing.metal(M1, XRN_X - 0.73, IREF_LINE[0], XRN_X - 0.13, IREF_LINE[1])
    drawing.vias(M1, XRN_X - 0.73, IREF_LINE[0], XRN_X - 0.13, IREF_LINE[1])
    upper, lower, p_width, n_width = pins["off2"]
    drawing.metal(M1, lower[1] - 0.08, NTAIL_BAR[0] + 0.1, lower[1] + 0.08, SWITCH_N - n_width)


def build(layout):
    top = layout.create_cell("bias_mirror")
    drawing = Drawing(layout, top)
    kit = Kit(layout)
    draw_pmos_array(drawing, kit)
    draw_nmos_rows(drawing, kit)
    draw_left(drawing, kit)
    return top


def main():
    layout = new_layout()
    print(f"drawing bias_mirror: Xp2's {XP2_FINGERS} fingers round Xp1's {XP1_FINGERS}")
    top = build(layout)
    write_cell(layout, top, GDS, PNG, "layout/bias_mirror.py")


if __name__ == "__main__":
    main()
