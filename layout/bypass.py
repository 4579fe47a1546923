# bypass layout
from primitives import (CONT, GATPOLY, M1, M2, M5, METALS, NWELL, ROOT, TM1, VIAS,
                        Drawing, new_layout, pcell, write_cell)

# Device sizes, in um, as in circuits/bypass.sp
SERIES_SWITCH = (100.0, 0.13, 20)   # Xsw: w, l, ng
TUNE_SWITCH = (1000.0, 0.13, 200)   # Xswe
TUNE_SWITCH_PARTS = 4               # Xswe drawn in four instances
INVERTER_N = (1.0, 0.13)            # Xinvn
INVERTER_P = (2.0, 0.13)            # Xinvp
ARM = (20.0, 2.4)                   # Xra
GATE_FEED = (0.5, 19.0)             # Xrgs, Xrge
HOLD = (0.5, 38.0)                  # Xrdc, Xrte
SERIES_CAP = (57.7, 57.7)           # Xcs1, Xcs2
SERIES_CAP_UNITS = 2                # at most 5625 um2 a MIM (MIM.g)
TUNE_CAP = (68.0, 68.0)             # Xce1 .. Xce4

GDS = ROOT / "build/layout/bypass.gds"
PNG = ROOT / "doc/bypass_layout.png"

MIM_GAP = 4.0
MIM_MARGIN = 0.6                    # Metal5 around a MIM (MIM.c)
VIA_SIZE, VIA_PITCH = 0.19, 0.48    # Via1 to Via4 in a column


def via_column(drawing, level, x, y1, y2):
    """One column of vias centred on x, 0.05 um inside the ends of y1 to y2."""
    count = int((y2 - y1 - 0.1 + VIA_PITCH - VIA_SIZE) / VIA_PITCH + 1e-9)
    start = (y1 + y2 - count * VIA_PITCH + VIA_PITCH - VIA_SIZE) / 2
    for index in range(count):
        y = start + index * VIA_PITCH
        drawing.box(VIAS[level], x - VIA_SIZE / 2, y, x + VIA_SIZE / 2, y + VIA_SIZE)


def finger_row(drawing, layout, x, y, size, spans, gate_side, gate_span, gate_contacts="fingers"):
    """A multi-finger nmos with its source and drain strips run out to their buses.

    spans gives (level, y1, y2) for the "even" strips (both ends) and the "odd"
    ones. A Metal1 set runs on as it is; a Metal2 set is lifted through a Via1
    column on each strip. The gates are joined by a poly bar on the gate_side
    ("top" or "bottom") of the row, with a contact over every finger and a
    Metal1 bar over gate_span in x, or with gate_contacts="left" one contact
    left of the row, so that Metal1 strips can cross the bar. Returns the
    row's right edge.
    """
    width, length, fingers = size
    finger = width / fingers
    device = pcell(layout, "nmos", w=width, l=length, ng=str(fingers))
    drawing.place(device, x, y)

    # Strips from the cell's own Metal1 and gates
    cell_strips, gates = [], []
    for shape in device.shapes(layout.layer(*METALS[M1])).each():
        box = shape.dbbox()
        if abs(box.height() - finger) < 1e-6:
            cell_strips.append(box.center().x)
    for shape in device.shapes(layout.layer(*GATPOLY)).each():
        gates.append(shape.dbbox())
    cell_strips.sort()
    gates.sort(key=lambda box: box.left)
    if len(cell_strips) != fingers + 1 or len(gates) != fingers:
        raise RuntimeError(f"nmos ng={fingers}: found {len(cell_strips)} strips and {len(gates)} gates")

    # Widen each strip for Via1 and run it to its bus
    for index, centre in enumerate(cell_strips):
        centre += x
        level, low, high = spans["odd" if index % 2 else "even"]
        if level == M1:
            drawing.metal(M1, centre - 0.105, min(y, low), centre + 0.105, max(y + finger, high))
            continue
        drawing.metal(M1, centre - 0.105, y, centre + 0.105, y + finger)
        via_column(drawing, M1, centre, y, y + finger)
        drawing.metal(M2, centre - 0.14, low, centre + 0.14, high)

    # Gate bar: poly, a contact over each finger, Metal1
    if gate_side == "top":
        edge, sign = y + finger, 1
    else:
        edge, sign = y, -1
    poly = (edge + sign * 0.18, edge + sign * 0.48)
    contact = (edge + sign * 0.25, edge + sign * 0.41)
    metal = (edge + sign * 0.20, edge + sign * 0.46)
    if gate_contacts == "left":
        drawing.box(GATPOLY, x - 0.57, poly[0], x + gates[-1].right + 0.1, poly[1])
        drawing.box(CONT, x - 0.5, contact[0], x - 0.34, contact[1])
        drawing.metal(M1, gate_span[0], metal[0], x - 0.29, metal[1])
    else:
        drawing.box(GATPOLY, x + gates[0].left - 0.1, poly[0], x + gates[-1].right + 0.1, poly[1])
        for gate in gates:
            centre = x + gate.center().x
            drawing.box(CONT, centre - 0.08, contact[0], centre + 0.08, contact[1])
        drawing.metal(M1, gate_span[0], metal[0], gate_span[1], metal[1])
    return x + device.dbbox().right


def head_tap(drawing, resistor_x, resistor_y, length, end, reach=1.6):
    """Metal1 beyond one head of a 0.5 um rppd, returned as its box."""
    x1, x2 = resistor_x + 0.02, resistor_x + 0.48
    if end == "top":
        box = (x1, resistor_y + length + 0.13, x2, resistor_y + length + 0.43 + reach)
    else:
        box = (x1, resistor_y - 0.43 - reach, x2, resistor_y - 0.13)
    drawing.metal(M1, *box)
    return box


def build(layout):
    top = layout.create_cell("bypass")
    drawing = Drawing(layout, top)

    # Column A: emitter MIMs in two by two over the tuning switch
    plate_a = 2 * MIM_MARGIN + 2 * TUNE_CAP[0] + MIM_GAP
    ground_bus = (0.0, 6.0)
    row_y = 6.8
    finger = TUNE_SWITCH[0] / TUNE_SWITCH[2]
    tune_bus = (row_y + finger + 0.8, row_y + finger + 4.8)
    mim_y = tune_bus[1] + MIM_MARGIN
    mim_top = mim_y + 2 * TUNE_CAP[1] + MIM_GAP

    # Column C: control, between the emitter MIMs and the series arm
    ground_line = (plate_a + 1.8, plate_a + 2.8)
    resistor_x = {"rte": plate_a + 4.3, "rge": plate_a + 6.3, "rgs": plate_a + 8.3, "rdc": plate_a + 10.3}
    mode_line = (plate_a + 11.1, plate_a + 11.6)
    resistor_y = mim_y + 4.0
    inverter_x = resistor_x["rge"] + 0.5
    inverter_y = resistor_y + HOLD[1] + 4.5

    # Column B: series arm under the series MIMs
    plate_b = plate_a + 14.8
    cap_width = 2 * MIM_MARGIN + SERIES_CAP[0]
    arm_x = plate_b + (cap_width - ARM[0]) / 2
    # The kit's nmos puts its gates l + 0.38 um apart, with 0.3 um strips at both ends.
    switch_length = SERIES_SWITCH[2] * (SERIES_SWITCH[1] + 0.38) + 0.3
    switch_x = arm_x + (ARM[0] - switch_length) / 2
    base_bus = (0.0, 8.0)
    switch_y = base_bus[1] + 1.0
    arm_y = switch_y + SERIES_SWITCH[0] / SERIES_SWITCH[2] + 1.2
    cap_y = arm_y + ARM[1] + 9.0

    # Tuning switch in four parts spread along the MIMs, so each feeds its own
    # stretch of the tune bus. gnd strips run down, tune strips up.
    part = (TUNE_SWITCH[0] / TUNE_SWITCH_PARTS, TUNE_SWITCH[1], TUNE_SWITCH[2] // TUNE_SWITCH_PARTS)
    part_length = part[2] * (part[1] + 0.38) + 0.3
    pitch = plate_a / TUNE_SWITCH_PARTS
    for index in range(TUNE_SWITCH_PARTS):
        x = (index + 0.5) * pitch - part_length / 2
        finger_row(drawing, layout, x, row_y, part,
                   {"even": (M2, ground_bus[0] + 3.0, row_y + finger), "odd": (M2, row_y, tune_bus[1])},
                   gate_side="top", gate_span=(pitch / 2 - part_length / 2, resistor_x["rge"] + 0.48))

    # Ground bus with its substrate tie, label at the bottom edge
    tie = pcell(layout, "ptap1", w=plate_a - 2.0, l=1.0)
    drawing.place(tie, 1.0, 2.5)
    drawing.vias(M1, 1.16, 2.53, plate_a - 1.16, 3.47)
    drawing.stack(M2, TM1, 0.0, ground_bus[0], ground_line[1], ground_bus[1])
    drawing.label(TM1, "gnd", plate_a / 2, sum(ground_bus) / 2)

    # Tune bus up into the Metal5 plate under the MIMs
    drawing.stack(M2, M5, 0.0, tune_bus[0], plate_a, tune_bus[1])
    drawing.metal(M5, 0.0, tune_bus[0], plate_a, mim_top + MIM_MARGIN)
    mim = pcell(layout, "cmim", w=TUNE_CAP[0], l=TUNE_CAP[1])
    for column in range(2):
        for row in range(2):
            drawing.place(mim, MIM_MARGIN + column * (TUNE_CAP[0] + MIM_GAP),
                          mim_y + row * (TUNE_CAP[1] + MIM_GAP))

    # Top plates joined on TopMetal1 as emit
    drawing.metal(TM1, MIM_MARGIN + 0.5, mim_y + 0.5, plate_a - MIM_MARGIN - 0.5, mim_top - 0.5)
    drawing.label(TM1, "emit", plate_a / 2, mim_top - TUNE_CAP[1] / 2)

    # Gate feed and hold resistors in column C
    feed = pcell(layout, "rppd", w=GATE_FEED[0], l=GATE_FEED[1])
    hold = pcell(layout, "rppd", w=HOLD[0], l=HOLD[1])
    for name, x in resistor_x.items():
        drawing.place(hold if name in ("rte", "rdc") else feed, x, resistor_y)

    # Ground line from the bus up to the inverter
    drawing.metal(M2, ground_line[0], ground_bus[0], ground_line[1], inverter_y - 0.5)

    # Xrte: gnd at its foot, tune at its head
    x = resistor_x["rte"]
    drawing.metal(M1, ground_line[0], resistor_y - 1.2, x + 0.48, resistor_y - 0.13)
    drawing.vias(M1, ground_line[0], resistor_y - 1.2, ground_line[1], resistor_y - 0.13)
    x1, y1, x2, y2 = head_tap(drawing, x, resistor_y, HOLD[1], "top")
    drawing.stack(M1, M5, x1, y1 + 0.3, x2, y2)
    drawing.metal(M5, plate_a - 1.0, y1 + 0.3, x2, y2)

    # Xrge: gtune at its foot, along the tuning switch's gate bar
    x = resistor_x["rge"]
    drawing.metal(M1, x + 0.02, row_y + finger + 0.2, x + 0.48, resistor_y - 0.13)

    # Xrgs: gseries at its foot, down and across to the series switch
    x = resistor_x["rgs"]
    drawing.metal(M1, x + 0.02, switch_y - 0.46, x + 0.48, resistor_y - 0.13)

    # Both feeds joined at their heads as lowgain
    top_y = resistor_y + GATE_FEED[1]
    drawing.metal(M1, resistor_x["rge"] + 0.02, top_y + 0.13, resistor_x["rgs"] + 0.48, top_y + 0.9)

    # Xrdc: mode at its foot, pad at its head
    x = resistor_x["rdc"]
    drawing.metal(M1, x + 0.02, resistor_y - 1.2, mode_line[1], resistor_y - 0.13)
    drawing.vias(M1, mode_line[0], resistor_y - 1.2, mode_line[1], resistor_y - 0.13)
    drawing.metal(M2, mode_line[0], resistor_y - 1.2, mode_line[1], mim_top + MIM_MARGIN)
    x1, y1, x2, y2 = head_tap(drawing, x, resistor_y, HOLD[1], "top")
    drawing.stack(M1, M5, x1, y1 + 0.3, x2, y2)
    drawing.metal(M5, x1, y1 + 0.3, plate_b + 1.0, y2)
    drawing.label(M2, "mode", sum(mode_line) / 2, mim_top)

    # Inverter: nmos over its tie, pmos above in an NWell with its tie
    nmos = pcell(layout, "nmos", w=INVERTER_N[0], l=INVERTER_N[1], ng="1")
    pmos = pcell(layout, "pmos", w=INVERTER_P[0], l=INVERTER_P[1], ng="1")
    x, y = inverter_x, inverter_y
    pmos_y = y + 2.5
    drawing.place(nmos, x, y)
    drawing.place(pmos, x, pmos_y)
    ptap = pcell(layout, "ptap1", w=1.0, l=1.0)
    ntap = pcell(layout, "ntap1", w=1.0, l=1.0)
    drawing.place(ptap, x + 0.4, y - 1.5)
    ntap_y = pmos_y + INVERTER_P[0] + 0.7
    drawing.place(ntap, x + 0.4, ntap_y)
    drawing.box(NWELL, x - 0.31, pmos_y - 0.31, x + 1.64, ntap_y + 1.24)

    # Gates joined in poly, contacted beside them
    drawing.box(GATPOLY, x + 0.34, y + 1.0, x + 0.47, pmos_y)
    drawing.box(GATPOLY, x + 0.34, y + 1.45, x + 0.91, y + 1.91)
    drawing.box(CONT, x + 0.68, y + 1.60, x + 0.84, y + 1.76)
    drawing.metal(M1, x + 0.63, y + 1.55, mode_line[1], y + 1.81)
    drawing.metal(M1, mode_line[0], y + 1.4, mode_line[1], y + 1.96)
    drawing.vias(M1, mode_line[0] - 0.05, y + 1.4, mode_line[1] + 0.05, y + 1.96)

    # Drains on the left as lowgain, down to the feed heads
    drawing.metal(M1, x + 0.07, top_y + 0.5, x + 0.23, pmos_y + INVERTER_P[0])

    # Sources on the right to their ties
    drawing.metal(M1, x + 0.58, y - 0.6, x + 0.74, y)
    drawing.metal(M1, x + 0.58, pmos_y + INVERTER_P[0], x + 0.74, ntap_y + 0.1)
    drawing.metal(M2, ground_line[0], y - 1.45, x + 1.4, y - 0.55)
    drawing.vias(M1, x + 0.45, y - 1.45, x + 1.4, y - 0.55)
    vcc_line = (x + 0.45, x + 1.4)
    drawing.vias(M1, vcc_line[0], ntap_y, vcc_line[1], ntap_y + 1.0)
    drawing.metal(M2, vcc_line[0], ntap_y, vcc_line[1], mim_top + MIM_MARGIN)
    drawing.label(M2, "vcc", sum(vcc_line) / 2, mim_top)

    # Series switch: base strips down and swout strips up, both on Metal1
    # alone. Metal2 strips over the fingers raise the coupling from base to
    # swout from 13 to 34 fF, which the off switch and the arm put from base
    # to coll in high gain, and the extra 21 fF cost 0.2 dB of gain.
    right = finger_row(drawing, layout, switch_x, switch_y, SERIES_SWITCH,
                       {"even": (M1, switch_y, arm_y - 0.13), "odd": (M1, base_bus[1] - 0.5, switch_y)},
                       gate_side="bottom", gate_span=(resistor_x["rgs"] + 0.02, switch_x),
                       gate_contacts="left")

    # Base pin on TopMetal1 at the bottom edge
    drawing.stack(M1, TM1, switch_x - 0.5, base_bus[0], right + 0.5, base_bus[1])
    drawing.label(TM1, "base", (switch_x + right) / 2, sum(base_bus) / 2)

    # Substrate tie left of the switch, on the ground strap
    drawing.place(pcell(layout, "ptap1", w=1.0, l=5.0), switch_x - 2.0, switch_y)
    drawing.metal(M2, ground_line[1] - 0.5, ground_bus[0], switch_x - 3.0, ground_bus[1])
    drawing.metal(M2, switch_x - 3.0, switch_y, switch_x - 1.0, switch_y + 5.0)
    drawing.metal(M2, switch_x - 3.0, ground_bus[0], switch_x - 2.0, switch_y + 5.0)
    drawing.vias(M1, switch_x - 1.92, switch_y + 0.16, switch_x - 1.08, switch_y + 4.84)

    # Arm: swout strips into its foot, its head up to the series MIMs' plate
    arm = pcell(layout, "rppd", w=ARM[0], l=ARM[1])
    drawing.place(arm, arm_x, arm_y)
    foot = switch_y + SERIES_SWITCH[0] / SERIES_SWITCH[2] + 0.3
    drawing.metal(M1, arm_x + 0.02, foot, arm_x + ARM[0] - 0.02, arm_y - 0.13)
    head = arm_y + ARM[1] + 0.13
    drawing.metal(M1, arm_x + 0.02, head, arm_x + ARM[0] - 0.02, cap_y - MIM_MARGIN)
    drawing.stack(M1, M5, arm_x, head + 0.4, arm_x + ARM[0], cap_y - MIM_MARGIN)

    # Series MIMs stacked, bottom plates as pad, top plates as coll
    cap = pcell(layout, "cmim", w=SERIES_CAP[0], l=SERIES_CAP[1])
    cap_top = cap_y + SERIES_CAP_UNITS * SERIES_CAP[1] + (SERIES_CAP_UNITS - 1) * MIM_GAP
    for unit in range(SERIES_CAP_UNITS):
        drawing.place(cap, plate_b + MIM_MARGIN, cap_y + unit * (SERIES_CAP[1] + MIM_GAP))
    drawing.metal(M5, plate_b, cap_y - MIM_MARGIN, plate_b + cap_width, cap_top + MIM_MARGIN)
    drawing.metal(TM1, plate_b + MIM_MARGIN + 0.5, cap_y + 0.5,
                  plate_b + cap_width - MIM_MARGIN - 0.5, cap_top - 0.5)
    drawing.label(TM1, "coll", plate_b + cap_width / 2, cap_top - SERIES_CAP[1] / 2)

    return top


def main():
    layout = new_layout()
    print(f"drawing bypass: Xsw {SERIES_SWITCH[0]:g} um, Xswe {TUNE_SWITCH[0]:g} um in {TUNE_SWITCH_PARTS} parts")
    top = build(layout)
    write_cell(layout, top, GDS, PNG, "layout/bypass.py")


if __name__ == "__main__":
    main()
