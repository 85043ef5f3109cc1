import math
import os

import pya

# device sizes, as in spice/unavar_gain_cell.sp, unavar_core.sp and unavar_bias_mirror.sp
FINGER_WIDTH = 2.0
GATE_LENGTH = 0.13
GAIN_FINGERS = 24
VARACTOR_FINGERS = 8
REPLICA_FINGERS = 1
BLOCK_SIDE = 11.5
FEED = (0.5, 6.7)
BIAS_FEED = (1.5, 0.96)
BIAS_DAMPING = (4.0, 0.5)
DECOUPLING_SIDE = 45.0

# slot between the stages for the interstage transformer, which is drawn at the top level
INTERSTAGE_GAP = 100.0

# hot-corner current of a gain finger, 12 mA over 24 fingers, since the replica sets the current density
# held to the kit's electromigration limits for 11 years at 105 C: 1 mA/um of Metal1 (0.36 mA up to 0.36 um),
# 2 mA/um of Metal2 to Metal5, 15 mA/um of TopMetal1, 16 mA/um of TopMetal2, 0.3 mA a contact,
# 0.4 mA a Via1 to Via4, 1.4 mA a TopVia1 and 10 mA a TopVia2
FINGER_CURRENT_MA = 0.5
STRIP_CUTS = 5
STRIP_CONTACTS = 6
DRAIN_METAL3 = 0.6
SOURCE_METAL2 = 0.38

OUTPUT = os.environ.get("UNAVAR_CORE_GDS", "build/layout/unavar_core.gds")

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut size, cut space, metal enclosure on every side
VIAS = {
    "Via1": (0.19, 0.29, 0.05),
    "Via2": (0.19, 0.29, 0.05),
    "Via3": (0.19, 0.29, 0.05),
    "Via4": (0.19, 0.29, 0.05),
    "TopVia1": (0.42, 0.42, 0.42),
    "TopVia2": (0.9, 1.06, 0.5),
}
CUTS = dict(zip(METALS, VIAS))

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("unavar_core")
variants = {}


def nm(value):
    return int(round(value * 1000))


def rect(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def cuts(via, x1, y1, x2, y2):
    size, space, enclosure = VIAS[via]
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    pitch = size + space
    columns = int((x2 - x1 - 2 * enclosure + space) / pitch + 1e-6)
    rows = int((y2 - y1 - 2 * enclosure + space) / pitch + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {via} in ({x1}, {y1}; {x2}, {y2})")
    left = (x1 + x2 - columns * pitch + space) / 2
    bottom = (y1 + y2 - rows * pitch + space) / 2
    left = math.floor(left * 200 + 1e-6) / 200
    bottom = math.floor(bottom * 200 + 1e-6) / 200
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(via, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, low, high):
    first, last = METALS.index(low), METALS.index(high)
    for index in range(first, last + 1):
        rect(METALS[index], x1, y1, x2, y2)
        if index < last:
            cuts(CUTS[METALS[index]], x1, y1, x2, y2)


def via1(x, y):
    rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def port(name, metal, x1, y1, x2, y2):
    number, _ = LAYERS[metal]
    rect(metal, x1, y1, x2, y2)
    box = pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    top.shapes(layout.layer(number, 2)).insert(box)
    top.shapes(layout.layer(number, 25)).insert(pya.Text(name, pya.Trans(box.center())))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
        if variants[key] is None:
            raise RuntimeError(f"SG13_dev has no PCell {name}")
    return variants[key]


def place(cell, x, y, mirror=False, angle=0):
    trans = pya.DCplxTrans(1.0, angle, mirror, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def um(value):
    return f"{value:g}u"


def nmos(fingers):
    return pcell("nmos", model="sg13_lv_nmos", w=um(fingers * FINGER_WIDTH), ws=um(FINGER_WIDTH),
                 l=um(GATE_LENGTH), ng=str(fingers), m="1")


def resistor(kind, width, length):
    return pcell(kind, w=um(width), l=um(length), b="0", m="1")


def cap(side):
    return pcell("cmim", w=um(side), l=um(side), m="1")


# finger grid of the kit's nmos: strip k at 0.07 + 0.51 k, poly finger j at 0.34 + 0.51 j
PITCH = 0.51
STRIP = 0.16


def active_length(fingers):
    return 0.3 + PITCH * fingers


def strip_centre(x, k):
    return x + 0.15 + PITCH * k


def poly_centre(x, j):
    return x + 0.405 + PITCH * j


# rows outward from the centre line: vss bus, fingers, gate bar, drain bus
VSS_HALF = 1.05
ROW = 1.30
GATE_BAR = (ROW + FINGER_WIDTH + 0.18, ROW + FINGER_WIDTH + 0.50)
GATE_CONTACT = (ROW + FINGER_WIDTH + 0.25, ROW + FINGER_WIDTH + 0.41)
GATE_METAL = (ROW + FINGER_WIDTH + 0.20, ROW + FINGER_WIDTH + 0.70)
BUS = (ROW + FINGER_WIDTH + 0.90, ROW + FINGER_WIDTH + 3.90)
BLOCK_BOTTOM = BUS[1] + 1.70
FEED_Y = BLOCK_BOTTOM + 0.6
FEED_TOP = FEED_Y + FEED[1] + 0.13
HALF_HEIGHT = max(BLOCK_BOTTOM + BLOCK_SIDE + 0.6, FEED_TOP + 0.8) + 0.9

TM_SPACE = 1.64
COLUMN = 2.0

# the nearer column passes the varactor's control bus, so it keeps more than the TopMetal1 space from it
COLUMN_CLEARANCE = 3.5


def gate_bar(x, fingers, side):
    y = [side * value for value in GATE_BAR]
    rect("GatPoly", poly_centre(x, 0) - 0.15, y[0], poly_centre(x, fingers - 1) + 0.15, y[1])
    for j in range(fingers):
        centre = poly_centre(x, j)
        c = [side * value for value in GATE_CONTACT]
        rect("Cont", centre - 0.08, c[0], centre + 0.08, c[1])


def strip_vias(via, centre, side):
    for i in range(STRIP_CUTS):
        y = ROW + 0.08 + 0.41 * i
        rect(via, centre - 0.095, side * y, centre + 0.095, side * (y + 0.19))


def gain_row(x, side):
    place(nmos(GAIN_FINGERS), x, side * ROW, mirror=side < 0)
    gate_bar(x, GAIN_FINGERS, side)

    # a source strip carries two fingers' current, more than Metal1 takes at this pitch, so Metal2 runs beside it
    for k in range(0, GAIN_FINGERS + 1, 2):
        centre = strip_centre(x, k)
        rect("Metal1", centre - 0.16, side * (VSS_HALF - 0.1), centre + 0.16, side * (ROW + FINGER_WIDTH))
        strip_vias("Via1", centre, side)
        rect("Metal2", centre - SOURCE_METAL2 / 2, side * (VSS_HALF - 0.3), centre + SOURCE_METAL2 / 2,
             side * (ROW + 1.96))

    # drains rise to Metal3 and over the gate bar
    for k in range(1, GAIN_FINGERS + 1, 2):
        centre = strip_centre(x, k)
        rect("Metal1", centre - 0.105, side * ROW, centre + 0.105, side * (ROW + FINGER_WIDTH))
        strip_vias("Via1", centre, side)
        rect("Metal2", centre - 0.105, side * (ROW + 0.03), centre + 0.105, side * (ROW + 1.96))
        strip_vias("Via2", centre, side)
        rect("Metal3", centre - DRAIN_METAL3 / 2, side * (ROW + 0.03), centre + DRAIN_METAL3 / 2, side * (BUS[0] + 0.5))


def varactor_row(x, side):
    place(nmos(VARACTOR_FINGERS), x, side * ROW, mirror=side < 0)
    gate_bar(x, VARACTOR_FINGERS, side)
    for k in range(VARACTOR_FINGERS + 1):
        centre = strip_centre(x, k)
        rect("Metal1", centre - 0.115, side * ROW, centre + 0.115, side * (ROW + FINGER_WIDTH))
        strip_vias("Via1", centre, side)
        rect("Metal2", centre - 0.125, side * (ROW + 0.03), centre + 0.125, side * (BUS[0] + 0.5))


def stage(x0, number):
    ports = {1: ("g1p", "g1n", "d1p", "d1n"), 2: ("g2p", "g2n", "d2p", "d2n")}[number]
    gp, gn, dp, dn = ports

    # columns along x
    varactor_x = x0 + 9.5
    varactor_end = varactor_x + active_length(VARACTOR_FINGERS)
    column_a = varactor_end + COLUMN_CLEARANCE
    column_b = column_a + COLUMN + TM_SPACE
    gain_x = column_b + COLUMN + TM_SPACE
    gain_end = gain_x + active_length(GAIN_FINGERS)
    spine = gain_end + 1.7
    replica_x = spine + COLUMN + 0.3
    x_end = replica_x + 6.6
    block_x = column_b + COLUMN + 0.5 - BLOCK_SIDE
    feed_x = block_x - 0.6 - 1.5
    link_x = x0 + 4.0

    for side, gate, drain, cross in ((1, gp, dp, column_b), (-1, gn, dn, column_a)):
        # devices
        varactor_row(varactor_x, side)
        gain_row(gain_x, side)

        # gate line from the input edge along both rows
        g = [side * value for value in GATE_METAL]
        rect("Metal1", x0 + 0.5, g[0], gain_end - 0.2, g[1])
        stack(x0 + 0.5, side * 2.75, x0 + 2.5, side * 4.75, "Metal1", "TopMetal2")
        port(gate, "TopMetal2", x0, side * 2.75, x0 + 3.0, side * 4.75)

        # drain bus, up to the top metal, out to the edge
        stack(gain_x, side * BUS[0], gain_end, side * BUS[1], "Metal3", "TopMetal2")
        rect("TopMetal2", column_a, side * BUS[0], x_end, side * BUS[1])
        port(drain, "TopMetal2", x_end - 2.0, side * BUS[0], x_end, side * BUS[1])

        # cross-coupled column down to the opposite block
        stack(cross, side * BUS[0], cross + COLUMN, side * BUS[1], "TopMetal1", "TopMetal2")
        rect("TopMetal1", cross, side * BUS[0], cross + COLUMN, -side * (BLOCK_BOTTOM + 1.0))

        # varactor control bus, to the block's bottom plate
        stack(varactor_x, side * BUS[0], varactor_end, side * BUS[1], "Metal2", "Metal5")
        rect("Metal5", varactor_x, side * BUS[1], max(varactor_end, block_x), side * (BLOCK_BOTTOM - 0.3))

        # dc block and feed
        place(cap(BLOCK_SIDE), block_x, side * BLOCK_BOTTOM + (0 if side > 0 else -BLOCK_SIDE))
        place(resistor("rhigh", *FEED), feed_x, side * FEED_Y, mirror=side < 0)
        stack(feed_x, side * (FEED_Y - 0.43), feed_x + FEED[0], side * (FEED_Y - 0.13), "Metal1", "Metal5")
        rect("Metal5", feed_x, side * (FEED_Y - 0.43), block_x, side * (FEED_Y + 0.3))
        stack(feed_x, side * FEED_TOP, feed_x + FEED[0], side * (FEED_TOP + 0.3), "Metal1", "Metal3")
        rect("Metal3", link_x, side * FEED_TOP, feed_x + FEED[0], side * (FEED_TOP + 0.8))

    # vctrl link between the two feeds, down to the channel
    rect("Metal3", link_x, FEED_TOP + 0.8, link_x + 1.0, -(HALF_HEIGHT + 1.5))

    # vss bus on the centre line with its substrate tie
    tie_x = varactor_x - 0.5
    tie = pcell("ptap1", w=um(round(gain_end + 1.0 - tie_x, 2)), l="0.8u")
    place(tie, tie_x, -0.4)
    stack(tie_x, -VSS_HALF, spine, VSS_HALF, "Metal1", "Metal5")
    stack(column_b + COLUMN + TM_SPACE, -VSS_HALF, spine, VSS_HALF, "Metal5", "TopMetal1")

    # vss spine, drawn on both sides of the centre line so the drains see the same metal
    stack(spine, -(HALF_HEIGHT + 2.5), spine + COLUMN, BUS[1] + 0.4, "Metal1", "TopMetal1")

    # bias replica beside the gain pair, diode-connected, with its feed to the gate bias below it
    place(nmos(REPLICA_FINGERS), replica_x, -FINGER_WIDTH / 2)
    rect("Metal1", spine + COLUMN - 0.1, -FINGER_WIDTH / 2, strip_centre(replica_x, 0) + STRIP / 2, FINGER_WIDTH / 2)
    pad = FINGER_WIDTH / 2 + 0.18
    gate = poly_centre(replica_x, 0)
    rect("GatPoly", gate - 0.15, pad - 0.1, gate + 0.15, pad + 0.32)
    rect("Cont", gate - 0.08, pad + 0.07, gate + 0.08, pad + 0.23)
    drain = strip_centre(replica_x, 1)
    rect("Metal1", gate - 0.13, pad + 0.02, drain + STRIP / 2, pad + 0.28)
    rect("Metal1", drain - STRIP / 2, FINGER_WIDTH / 2, drain + STRIP / 2, pad + 0.28)

    feed = resistor("rhigh", *BIAS_FEED)
    feed_top = -(FINGER_WIDTH / 2 + 0.7)
    feed_y = feed_top - BIAS_FEED[1] - 0.41
    place(feed, replica_x, feed_y)
    rect("Metal1", drain - STRIP / 2, feed_top - 0.1, drain + STRIP / 2, -FINGER_WIDTH / 2)
    bias_x = replica_x + BIAS_FEED[0] + 0.5
    via1(replica_x + BIAS_FEED[0] - 0.17, feed_top - 0.13)
    rect("Metal2", replica_x + BIAS_FEED[0] - 0.32, feed_top - 0.38, bias_x + 0.5, feed_top + 0.12)
    gate_bias_x = replica_x + 0.3
    via1(gate_bias_x + 0.25, feed_y - 0.28)

    return {"end": x_end, "spine": spine, "bias": bias_x, "gate_bias": gate_bias_x, "link": link_x,
            "gate_bias_y": feed_y - 0.28}


# channel under the stages, top to bottom: vss on TopMetal1, then vctrl, ib1, vg1, ib2, vg2 on Metal4
def channel_line(index):
    top = -(HALF_HEIGHT + 2.5) - 4.0 - 1.0 - 2.0 * index
    return top - 1.0, top


def drop(x, index):
    low, high = channel_line(index)
    stack(x, low, x + 0.5, high, "Metal2", "Metal4")


def decoupling(x, gate_bias_x, gate_bias_y, index):
    low, high = channel_line(index)
    resistor_y = channel_line(5)[0] - 1.6
    place(resistor("rppd", *BIAS_DAMPING), x, resistor_y)
    top_pad = resistor_y + BIAS_DAMPING[1] + 0.13
    stack(x, top_pad, x + BIAS_DAMPING[0], top_pad + 0.3, "Metal1", "Metal2")
    rect("Metal2", x + 1.0, top_pad, x + 1.5, high)
    drop(x + 1.0, index)
    cap_top = resistor_y - 3.2
    stack(x, cap_top + 0.9, x + BIAS_DAMPING[0], resistor_y - 0.13, "Metal1", "TopMetal1")
    rect("TopMetal1", x, cap_top - 1.0, x + BIAS_DAMPING[0], cap_top + 0.9)
    cap_x = x - 1.0
    place(cap(DECOUPLING_SIDE), cap_x, cap_top - DECOUPLING_SIDE)
    plate = cap_x + DECOUPLING_SIDE + 0.6
    rect("Metal5", plate - 0.2, cap_top - DECOUPLING_SIDE, plate + 3.0, cap_top + 0.6)
    stack(plate + 1.0, cap_top - DECOUPLING_SIDE, plate + 3.0, cap_top + 0.6, "Metal5", "TopMetal1")
    rect("TopMetal1", plate + 1.0, cap_top, plate + 3.0, -(HALF_HEIGHT + 2.5) - 0.5)

    # gate bias from the replica's feed down to its channel line
    rect("Metal2", gate_bias_x, BUS[1] + 0.4, gate_bias_x + 0.5, high)
    drop(gate_bias_x, index)


def check_current():
    strip = 2 * FINGER_CURRENT_MA
    drain = min(STRIP_CONTACTS * 0.3, STRIP_CUTS * 0.4, DRAIN_METAL3 * 2.0)
    source = min(STRIP_CONTACTS * 0.3, STRIP_CUTS * 0.4, SOURCE_METAL2 * 2.0 + 0.36)
    bus = (BUS[1] - BUS[0]) * 16.0
    if strip > min(drain, source) or FINGER_CURRENT_MA * GAIN_FINGERS > bus:
        raise ValueError(f"{strip:.2f} mA a strip is over its limit of {min(drain, source):.2f} mA")


def main():
    check_current()
    first = stage(0.0, 1)
    second = stage(first["end"] + INTERSTAGE_GAP, 2)
    right = second["end"]

    # vss line
    vss_low, vss_high = -(HALF_HEIGHT + 2.5) - 4.0, -(HALF_HEIGHT + 2.5)
    rect("TopMetal1", 0.0, vss_low, right, vss_high)
    port("vss", "TopMetal1", 0.0, vss_low, 2.0, vss_high)

    # control and bias lines
    lines = [("vctrl", second["link"] + 1.0), ("ib1", first["bias"] + 0.5), ("vg1", first["gate_bias"] + 0.5),
             ("ib2", second["bias"] + 0.5), ("vg2", second["gate_bias"] + 0.5)]
    for index, (name, reach) in enumerate(lines):
        low, high = channel_line(index)
        rect("Metal4", 0.0, low, reach, high)
        port(name, "Metal4", 0.0, low, 1.0, high)
    for block in (first, second):
        rect("Metal3", block["link"], channel_line(0)[0], block["link"] + 1.0, -(HALF_HEIGHT + 1.5))
        stack(block["link"], channel_line(0)[0], block["link"] + 1.0, channel_line(0)[1], "Metal3", "Metal4")
    # bias lines reach as far above the centre line as below it, so the two drains see the same metal
    for block, index in ((first, 1), (second, 3)):
        rect("Metal2", block["bias"], channel_line(index)[1], block["bias"] + 0.5, BUS[1] + 0.4)
        drop(block["bias"], index)
    decoupling(2.1, first["gate_bias"], first["gate_bias_y"], 2)
    decoupling(second["end"] - DECOUPLING_SIDE - 4.0, second["gate_bias"], second["gate_bias_y"], 4)

    os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
    layout.write(OUTPUT)


main()
