# lna_core layout
from primitives import (M1, M2, M3, M4, M5, METALS, ROOT, TM1, VIAS, Drawing,
                        kit_npn, new_layout, pcell, write_cell)

# Array and device sizes, in um, as in circuits/lna_core.sp
Q1_UNITS = 24
REPLICA_UNITS = 8
CX = (40.3, 40.3)          # w, l of XCx
CSH = (20.76, 20.76)       # XCsh
CT = (58.0, 60.0)          # XCt1, XCt2
COUT = (58.0, 58.0)        # XCout1, XCout2
RQ = (10.0, 1.86)          # XRq
RE = (40.0, 2.04)          # XRe_1 .. XRe_8, replica ballast
RE_STRIPS = 8

GDS = ROOT / "build/layout/lna_core.gds"
PNG = ROOT / "doc/lna_core_layout.png"

# Unit cell, in the coordinates of the kit's npn13G2
PITCH_X = 7.5
PITCH_Y = 8.0
OUTLINE_Y = 0.225          # centre of the cell's outline above its origin
COLL_TRACK = (1.3, 3.6)
EMIT_TRACK = (-1.0, 1.0)
BASE_TRACK = (-3.4, -1.3)


def array_plan(q1_units, replica_units):
    """Unit roles on a grid of 4 active rows with a dummy ring, replica in the middle two rows."""
    if replica_units % 2:
        raise ValueError("the replica must have an even number of units")
    side = 1
    while replica_units + 8 * side < q1_units:
        side += 1
    extra = replica_units + 8 * side - q1_units
    if extra not in (0, 4):
        raise ValueError(f"{q1_units} + {replica_units} units leave {extra} spare places; only the four corners can hold spares")
    columns = replica_units // 2 + 2 * side
    roles = [["dummy"] * (columns + 2) for _ in range(6)]
    for row in range(1, 5):
        for column in range(1, columns + 1):
            roles[row][column] = "q1"
    for row in (2, 3):
        for column in range(1 + side, 1 + side + replica_units // 2):
            roles[row][column] = "replica"
    if extra:
        for row in (1, 4):
            for column in (1, columns):
                roles[row][column] = "dummy"
    return roles, side


def draw_unit(drawing, x, y, role):
    """Via stacks from the unit's pins up to the Metal3 row tracks, or a dummy shorted to ground."""
    if role == "dummy":
        drawing.metal(M2, x - 0.925, y - 0.3, x, y + 0.3)
        drawing.box(VIAS[M1], x - 0.86, y - 0.095, x - 0.67, y + 0.095)
        return
    # collector, top bar
    drawing.metal(M1, x - 0.975, y + 1.02, x + 0.975, y + 2.9)
    drawing.stack(M1, M3, x - 0.975, y + 1.4, x + 0.975, y + 2.9)
    # base, bottom bar
    drawing.metal(M1, x - 0.925, y - 2.9, x + 0.925, y - 1.01)
    drawing.stack(M1, M3, x - 0.925, y - 2.9, x + 0.925, y - 1.5)
    # emitter, Metal2 of the cell
    drawing.vias(M2, x - 0.745, y - 0.78, x + 0.745, y + 0.77)


def draw_mim_pair(drawing, layout, size, x, top, left_margin):
    """Two MIMs stacked 4 um apart, bottom plates on Metal5, top plates on TopMetal1."""
    mim = pcell(layout, "cmim", w=size[0], l=size[1])
    drawing.place(mim, x, top - size[1])
    drawing.place(mim, x, top - 2 * size[1] - 4.0)
    bottom = top - 2 * size[1] - 4.0
    drawing.metal(M5, x - left_margin, bottom - 0.6, x + size[0] + 0.6, top + 0.6)
    drawing.metal(TM1, x + 0.5, bottom + 0.5, x + size[0] - 0.5, top - 0.5)
    return bottom


def build(layout):
    top = layout.create_cell("lna_core")
    drawing = Drawing(layout, top)
    npn = kit_npn(layout)

    # Place the array
    roles, side = array_plan(Q1_UNITS, REPLICA_UNITS)
    rows, columns = len(roles), len(roles[0])
    centre_x = [(column - (columns - 1) / 2) * PITCH_X for column in range(columns)]
    centre_y = [((rows - 1) / 2 - row) * PITCH_Y for row in range(rows)]
    for row in range(rows):
        for column in range(columns):
            x, y = centre_x[column], centre_y[row] - OUTLINE_Y
            drawing.place(npn, x, y)
            draw_unit(drawing, x, y, roles[row][column])

    half_width = centre_x[-1] + 3.35
    half_height = centre_y[0] + 3.555

    # Substrate ring in ptap1 bars
    ring = half_width + 1.0, half_height + 1.0
    bar = pcell(layout, "ptap1", w=2 * ring[0] + 2.0, l=1.0)
    drawing.place(bar, -ring[0] - 1.0, ring[1])
    drawing.place(bar, -ring[0] - 1.0, -ring[1] - 1.0)
    post = pcell(layout, "ptap1", w=1.0, l=2 * ring[1] - 1.5)
    drawing.place(post, -ring[0] - 1.0, -ring[1] + 0.75)
    drawing.place(post, ring[0], -ring[1] + 0.75)
    drawing.metal(M1, -ring[0] - 1.0, ring[1], ring[0] + 1.0, ring[1] + 1.0)
    drawing.metal(M1, -ring[0] - 1.0, -ring[1] - 1.0, ring[0] + 1.0, -ring[1])
    drawing.metal(M1, -ring[0] - 1.0, -ring[1], -ring[0], ring[1])
    drawing.metal(M1, ring[0], -ring[1], ring[0] + 1.0, ring[1])

    # Tie every dummy column to the ring
    for row in range(rows):
        for column in range(columns):
            if roles[row][column] != "dummy":
                continue
            x, y = centre_x[column], centre_y[row]
            low = -ring[1] - 0.5 if row == rows - 1 else y - PITCH_Y / 2 - 0.05
            high = ring[1] + 0.5 if row == 0 else y + PITCH_Y / 2 + 0.05
            drawing.metal(M1, x - 0.925, low, x - 0.6, high)

    # Straps at both sides: emitter innermost, then base, then collector
    strap_width, strap_space = 5.0, 1.0
    inner = ring[0] + 1.5
    straps = {}
    for index, net in enumerate(("emit", "base", "coll")):
        start = inner + index * (strap_width + strap_space)
        straps[net] = (start, start + strap_width)

    # Row tracks on Metal3, split round the replica
    tracks = {"coll": COLL_TRACK, "emit": EMIT_TRACK, "base": BASE_TRACK}
    replica_nets = {"coll": "rep_c", "emit": "rep_e", "base": "rep_b"}
    active = [row for row in range(rows) if any(role != "dummy" for role in roles[row])]
    split = [centre_x[side] + PITCH_X / 2, centre_x[columns - 1 - side] - PITCH_X / 2]
    replica_rows = [row for row in range(rows) if "replica" in roles[row]]
    track_boxes = {}
    for row in active:
        base_y = centre_y[row] - OUTLINE_Y
        for net, (low, high) in tracks.items():
            outer = straps[net][1]
            y1, y2 = base_y + low, base_y + high
            if row in replica_rows:
                drawing.metal(M3, -outer, y1, split[0] - 0.3, y2)
                drawing.metal(M3, split[1] + 0.3, y1, outer, y2)
                drawing.metal(M3, split[0] + 0.3, y1, split[1] - 0.3, y2)
                track_boxes.setdefault(replica_nets[net], []).append((y1, y2))
            else:
                drawing.metal(M3, -outer, y1, outer, y2)
            track_boxes.setdefault(net, []).append((y1, y2))

    # Joins: collector on Metal5 above the ring; below it, one band with the
    # emitter on Metal5 and the base on TopMetal1
    band = (-ring[1] - 22.0, -ring[1] - 2.0)
    joins = {"coll": (ring[1] + 1.95, ring[1] + 4.95), "base": band, "emit": band}
    for net, (x1, x2) in straps.items():
        low, high = joins[net]
        spans = track_boxes[net]
        lowest = min(low, min(y1 for y1, _ in spans))
        highest = max(high, max(y2 for _, y2 in spans))
        for sign in (-1, 1):
            if net == "coll":
                drawing.metal(M4, sign * x1, lowest, sign * x2, highest)
                drawing.vias(M4, sign * x1, low, sign * x2, high)
            else:
                drawing.stack(M4, M5, sign * x1, lowest, sign * x2, highest)
            if net == "base":
                drawing.vias(M5, sign * x1, low, sign * x2, high)
            for y1, y2 in spans:
                drawing.vias(M3, sign * x1, y1, sign * x2, y2)
    drawing.metal(M5, -straps["coll"][1], joins["coll"][0], straps["coll"][1], joins["coll"][1])
    drawing.metal(M5, -straps["emit"][1], band[0], straps["emit"][1], band[1])
    drawing.metal(TM1, -straps["base"][1], band[0], straps["base"][1], band[1])

    # Stack the ballast strips above the collector join. The pitch is the
    # height of the rppd cell (its length and 1.22 um of heads), so facing
    # heads of two strips share one bar.
    strip_pitch = RE[1] + 1.22
    re_half = RE[0] / 2
    re_y = joins["coll"][1] + 2.0
    strip_y = [re_y + index * strip_pitch for index in range(RE_STRIPS)]
    block_top = strip_y[-1] + RE[1] + 1.6
    riser_top = block_top + 4.0

    # Replica risers on Metal4, a wide emitter riser between narrow ones
    risers = {"rep_c": (-14.0, -12.0), "rep_e": (-10.0, 10.0), "rep_b": (12.0, 14.0)}
    for net, (x1, x2) in risers.items():
        spans = track_boxes[net]
        end = block_top if net == "rep_e" else riser_top
        drawing.metal(M4, x1, min(y1 for y1, _ in spans), x2, end)
        for y1, y2 in spans:
            drawing.vias(M3, x1, y1, x2, y2)
    drawing.label(M4, "rep_c", -13.0, riser_top - 0.5)
    drawing.label(M4, "rep_b", 13.0, riser_top - 0.5)

    # Place the strips and join facing heads, rep_e and ground in turn; the
    # lowest head is ground and sits on the fill from the ring
    ballast = pcell(layout, "rppd", w=RE[0], l=RE[1])
    for y in strip_y:
        drawing.place(ballast, -re_half, y)
    ground_strap = (re_half + 1.0, re_half + 9.0)
    for index in range(1, RE_STRIPS + 1):
        low = strip_y[index - 1] + RE[1] + 0.13
        high = strip_y[index] - 0.13 if index < RE_STRIPS else block_top
        if index % 2:
            drawing.stack(M1, M2, -re_half + 0.02, low, re_half - 0.02, high)
            drawing.vias(M2, -re_half + 0.5, low, re_half - 0.5, high)
        else:
            drawing.metal(M1, -ground_strap[1], low, ground_strap[1], high)
            drawing.metal(M2, -ground_strap[1], low, ground_strap[1], high)
            drawing.vias(M1, -re_half - 0.5, low, re_half + 0.5, high)

    # Join the rep_e bars on a Metal3 plate under the riser, and the ground
    # bars through side straps to the ring
    drawing.metal(M3, -re_half + 0.5, re_y, re_half - 0.5, block_top)
    drawing.vias(M3, risers["rep_e"][0], re_y, risers["rep_e"][1], block_top)
    for sign in (-1, 1):
        drawing.stack(M1, M3, sign * ground_strap[0], ring[1], sign * ground_strap[1], block_top)
    drawing.metal(M1, -ground_strap[1], ring[1], ground_strap[1], re_y - 0.13)
    # Label ground at the ballast foot. The ring is 1 um of Metal1, and the
    # replica's 2.2 mA must not cross it to reach the pin.
    drawing.label(M1, "gnd", 0.0, (ring[1] + re_y) / 2)

    # Cx under the band, its plates joined to the emitter and base. The
    # PCell insets or widens its TopMetal1 with the size, so every neck spans
    # the plate's own TopMetal1 to leave no notch.
    cx = pcell(layout, "cmim", w=CX[0], l=CX[1])
    cx_left = -CX[0] / 2 - (CSH[0] + 4.0) / 2
    cx_top = band[0] - 0.6
    drawing.place(cx, cx_left, cx_top - CX[1])
    drawing.metal(M5, cx_left - 0.6, cx_top - 1.0, cx_left + CX[0] + 0.6, band[0] + 1.0)
    plate = cx.dbbox_per_layer(layout.layer(*METALS[TM1]))
    drawing.metal(TM1, cx_left + plate.left, cx_top - 6.0, cx_left + plate.right, band[0] + 1.0)
    drawing.label(TM1, "base", 0.0, sum(band) / 2)
    drawing.label(M5, "emit", 0.0, sum(band) / 2)

    # Csh right of Cx, top plate on the base band. Its bottom plate stops
    # 3 um short of the emitter band and reaches ground through a Metal1 to
    # Metal5 column beside it, with its own gnd label, so the top level can
    # return it to the ground pad without crossing the ring.
    csh = pcell(layout, "cmim", w=CSH[0], l=CSH[1])
    csh_left = cx_left + CX[0] + 4.0
    csh_top = band[0] - 3.0
    drawing.place(csh, csh_left, csh_top - CSH[1])
    plate = csh.dbbox_per_layer(layout.layer(*METALS[TM1]))
    drawing.metal(TM1, csh_left + plate.left, csh_top - 6.0, csh_left + plate.right, band[0] + 1.0)
    column = (csh_left + CSH[0] + 0.6, csh_left + CSH[0] + 6.6)
    drawing.metal(M5, csh_left - 0.6, csh_top - CSH[1] - 0.6, column[1], csh_top - 1.0)
    drawing.stack(M1, M5, column[0], csh_top - CSH[1] - 0.6, column[1], csh_top - 1.0)
    drawing.metal(M1, column[0], csh_top - 1.0, column[1], -ring[1])
    drawing.label(M1, "gnd", sum(column) / 2, csh_top - CSH[1] / 2)

    # Tank capacitors right of the array, collector on their top plates
    ct_x = straps["coll"][1] + 6.0
    ct1_top = joins["coll"][1]
    ct_bottom = draw_mim_pair(drawing, layout, CT, ct_x, ct1_top, 0.6)
    drawing.label(M5, "vcc", ct_x - 0.3, ct_bottom + CT[1])

    # Collector from the join up to TopMetal1 and into Ct1
    coll_low, coll_high = joins["coll"]
    drawing.metal(M5, straps["coll"][1], coll_low, straps["coll"][1] + 4.0, coll_high)
    drawing.vias(M5, straps["coll"][1] + 0.3, coll_low, straps["coll"][1] + 4.0, coll_high)
    drawing.metal(TM1, straps["coll"][1], coll_low - 0.5, ct_x + 2.0, coll_high + 0.5)
    drawing.label(TM1, "coll", straps["coll"][1] + 2.0, (coll_low + coll_high) / 2)

    # Rq under Ct2: vcc at its top bar, collector at its bottom bar
    rq = pcell(layout, "rppd", w=RQ[0], l=RQ[1])
    rq_x = ct_x + 5.0
    rq_y = ct_bottom - 0.6 - 2.8 - RQ[1] - 0.3
    drawing.place(rq, rq_x, rq_y)
    drawing.metal(M1, rq_x + 0.02, rq_y + RQ[1] + 0.13, rq_x + RQ[0] - 0.02, rq_y + RQ[1] + 3.0)
    drawing.stack(M1, M5, rq_x, rq_y + RQ[1] + 0.6, rq_x + RQ[0], rq_y + RQ[1] + 3.0)
    drawing.metal(M5, rq_x, rq_y + RQ[1] + 2.0, rq_x + RQ[0], ct_bottom)
    drawing.metal(M1, rq_x + 0.02, rq_y - 3.0, rq_x + RQ[0] - 0.02, rq_y - 0.13)
    drawing.stack(M1, TM1, rq_x, rq_y - 3.0, rq_x + RQ[0], rq_y - 0.6)
    drawing.metal(TM1, rq_x, rq_y - 3.0, rq_x + RQ[0], ct_bottom + 2.0)

    # Output capacitors, collector on their bottom plates through a TopVia1 column
    cout_x = ct_x + CT[0] + 10.0
    cout1_top = ct1_top
    cout_bottom = draw_mim_pair(drawing, layout, COUT, cout_x, cout1_top, 6.6)
    drawing.vias(M5, cout_x - 6.0, cout_bottom + 1.0, cout_x - 2.3, cout1_top - 1.0)
    drawing.metal(TM1, ct_x + CT[0] - 5.0, ct_bottom + 0.5, cout_x - 1.8, ct1_top - 0.5)
    drawing.label(TM1, "out", cout_x + COUT[0] / 2, cout_bottom + COUT[1])

    return top


def main():
    layout = new_layout()
    print(f"drawing lna_core: {Q1_UNITS} Q1 units, {REPLICA_UNITS} replica units")
    top = build(layout)
    write_cell(layout, top, GDS, PNG, "layout/lna_core.py")


if __name__ == "__main__":
    main()
