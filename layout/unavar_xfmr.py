import argparse
import math
import re
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "unavar.sp"

LAYERS = {"Metal1": (8, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}
PINS = {"Metal1": (8, 2), "TopMetal1": (126, 2), "TopMetal2": (134, 2)}
TEXTS = {"Metal1": (8, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}

# topvia2 cut, space and enclosure
VIA = (0.9, 1.06, 0.5)
GRID = 0.005

TRANSFORMERS = {"unavar_xfmr_in": "tin", "unavar_xfmr_mid": "tmid", "unavar_xfmr_out": "tout"}
GEOMETRY = ("turns_p", "outer_p", "width_p", "space_p", "turns_s", "outer_s", "width_s", "space_s",
            "stacked", "gap", "lead_p", "lead_s")

# terminal stubs beyond the outer edge, the product's return spine, and the field solver's ground ring
STUB = 10.0
JOG = 3.0
RING_GAP = 15.0
RING_WIDTH = 6.0
SLIT = 10.0
SPINE = 6.0

# the kit's recommended space of topmetal2 beside a line wider than 5 um over a run of more than 50 um (TM2.bR)
# the grid takes up to 0.01 um from that space on the 45-degree sides
WIDE = 5.0
WIDE_SPACE = 5.0
SNAP_LOSS = 0.01

# the kit's 2 nH octagon, as its em example draws it
OCTAGON = {"turns_p": 2, "outer_p": 254.0, "width_p": 12.0, "space_p": 3.0, "gap": 10.0}
OCTAGON_FEED = 57.0


# geometry from the netlist

def read_geometry(path, prefix):
    """A transformer's geometry from the global .param statements of a netlist."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", line):
                values[name.lower()] = float(value)
    missing = [name for name in GEOMETRY if f"{prefix}_{name}" not in values]
    if missing:
        raise ValueError(f"{Path(path).name} gives no {', '.join(prefix + '_' + name for name in missing)}")
    return {name: values[f"{prefix}_{name}"] for name in GEOMETRY}


def winding_path(turns, outer, width, space, gap):
    """Centreline corners of an octagonal winding from end 1 to end 2 in um, and the centre tap's index."""
    pitch = width + space
    apothem = (outer - width) / 2
    corner = apothem * math.tan(math.pi / 8)
    if gap <= 0 or gap >= 2 * corner:
        raise ValueError(f"a gap of {gap} um does not fit the bottom side")
    if turns == 1:
        a, h = apothem, corner
        points = [(gap / 2, -a), (h, -a), (a, -h), (a, h), (h, a), (0, a),
                  (-h, a), (-a, h), (-a, -h), (-h, -a), (-gap / 2, -a)]
        return points, 5
    if turns == 2:
        a0, h0 = apothem, corner
        a1 = apothem - pitch
        h1 = a1 * math.tan(math.pi / 8)
        half = pitch / 2
        if half >= h1:
            raise ValueError("the crossovers do not fit the inner turn's top side")
        points = [(gap / 2, -a0), (h0, -a0), (a0, -h0), (a0, h0), (h0, a0), (half, a0),
                  (-half, a1), (-h1, a1), (-a1, h1), (-a1, -h1), (-h1, -a1), (0, -a1),
                  (h1, -a1), (a1, -h1), (a1, h1), (h1, a1), (half, a1),
                  (-half, a0), (-h0, a0), (-a0, h0), (-a0, -h0), (-h0, -a0), (-gap / 2, -a0)]
        return points, 11
    raise ValueError(f"no arrangement is drawn for {turns} turns")


def lead_path(points, tap, lead):
    """The centre-tap lead: up from a one-turn tap, down through the terminal gap from a two-turn one."""
    if lead <= 0:
        raise ValueError(f"a lead of {lead} um")
    x, y = points[tap]
    step = lead if y > 0 else -lead
    return [(x, y), (x, y + step)]


# drawing

class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def polygon(self, metal, polygon):
        step = round(GRID / self.layout.dbu)
        snapped = [db.Point(round(p.x / step) * step, round(p.y / step) * step)
                   for p in polygon.to_itype(self.layout.dbu).each_point_hull()]
        self.cell.shapes(self.layout.layer(*LAYERS[metal])).insert(db.Polygon(snapped))

    def path(self, metal, points, width):
        self.polygon(metal, db.DPath([db.DPoint(x, y) for x, y in points], width).polygon())

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if isinstance(layer, str):
            self.polygon(layer, db.DPolygon(box))
        else:
            self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def vias(self, x1, y1, x2, y2):
        size, space, enclosure = VIA
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        pitch = size + space
        columns = int((x2 - x1 - 2 * enclosure + space) / pitch + 1e-6)
        rows = int((y2 - y1 - 2 * enclosure + space) / pitch + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for topvia2 in ({x1}, {y1}; {x2}, {y2})")
        left = math.floor(((x1 + x2 - columns * pitch + space) / 2) / GRID) * GRID
        bottom = math.floor(((y1 + y2 - rows * pitch + space) / 2) / GRID) * GRID
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box("TopVia2", x, y, x + size, y + size)

    def pad(self, x1, y1, x2, y2):
        self.box("TopMetal2", x1, y1, x2, y2)
        self.box("TopMetal1", x1, y1, x2, y2)
        self.vias(x1, y1, x2, y2)

    def pin(self, name, metal, x1, y1, x2, y2):
        self.box(PINS[metal], x1, y1, x2, y2)
        centre = db.DPoint((x1 + x2) / 2, (y1 + y2) / 2)
        self.cell.shapes(self.layout.layer(*TEXTS[metal])).insert(db.DText(name, db.DTrans(centre)))


def winding(drawing, turns, outer, width, space, gap, metal):
    """One winding; a two-turn winding's second crossing passes under on topmetal1."""
    points, tap = winding_path(turns, outer, width, space, gap)
    if turns == 1:
        drawing.path(metal, points, width)
        return points, tap
    cross = 16
    (x1, y1), (x2, y2) = points[cross], points[cross + 1]
    drawing.path(metal, points[:cross + 1], width)
    drawing.path(metal, points[cross + 1:], width)
    drawing.path("TopMetal1", [(x1 + width / 2, y1), (x1, y1), (x2, y2), (x2 - width / 2, y2)], width)
    drawing.vias(x1, y1 - width / 2, x1 + width / 2, y1 + width / 2)
    drawing.vias(x2 - width / 2, y2 - width / 2, x2, y2 + width / 2)
    return points, tap


def transformer(layout, name, geometry):
    """The transformer's windings, leads and terminals, and the field solver's port sheets by terminal."""
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)
    g = geometry
    if g["turns_p"] != 1 or g["turns_s"] != 1:
        raise ValueError(f"{name}: only one-turn windings have terminals drawn here")
    wp, ws, gap = g["width_p"], g["width_s"], g["gap"]
    ap, as_ = (g["outer_p"] - wp) / 2, (g["outer_s"] - ws) / 2
    secondary_metal = "TopMetal1" if g["stacked"] else "TopMetal2"
    ports = {}

    # windings and leads, drawn from the centreline as the model takes them
    points_p, tap_p = winding(drawing, 1, g["outer_p"], wp, g["space_p"], gap, "TopMetal2")
    points_s, tap_s = winding(drawing, 1, g["outer_s"], ws, g["space_s"], gap, secondary_metal)
    lead_p = lead_path(points_p, tap_p, g["lead_p"])
    lead_s = lead_path(points_s, tap_s, g["lead_s"])
    drawing.path("TopMetal2", lead_p, wp)
    top_p = lead_p[1][1]
    top_s = lead_s[1][1]
    bottom = -max(g["outer_p"], g["outer_s"]) / 2 - STUB

    if g["stacked"]:
        # topmetal1 under topmetal2, in step; each port sits where the other winding's metal is not
        drawing.path("TopMetal1", lead_s, ws)
        if top_s <= top_p + 1:
            raise ValueError(f"{name}: the secondary lead must reach past the primary's")
        for sign, end in ((1, "1"), (-1, "2")):
            x_p = sorted((sign * gap / 2, sign * (gap / 2 + wp)))
            x_s = sorted((sign * gap / 2, sign * (gap / 2 + ws)))
            drawing.box("TopMetal2", x_p[0], -ap, x_p[1], bottom)
            drawing.box("TopMetal1", x_s[0], -as_, x_s[1], bottom - STUB)
            clear = sorted((sign * (gap / 2 + ws + 2.0), sign * (gap / 2 + wp)))
            ports["p" + end] = ("TopMetal2", clear, bottom + 1.0, "x")
            ports["s" + end] = ("TopMetal1", x_s, bottom - STUB + 1.0, "x")
            drawing.pin("p" + end, "TopMetal2", x_p[0], bottom, x_p[1], bottom + 2.0)
            drawing.pin("s" + end, "TopMetal1", x_s[0], bottom - STUB, x_s[1], bottom - STUB + 2.0)
        ports["pct"] = ("TopMetal2", sorted((ws / 2 + 2.0, wp / 2)), top_p - 1.0, "x")
        ports["sct"] = ("TopMetal1", [-ws / 2, ws / 2], top_s - 1.0, "x")
    else:
        # the inner winding's ends and lead pass under the outer winding on topmetal1, each from a via pad
        # within the inner winding's own trace, so no topmetal2 comes nearer the outer winding than the trace
        if max(wp, ws) > WIDE and (ap - wp / 2) - (as_ + ws / 2) < WIDE_SPACE + SNAP_LOSS:
            raise ValueError(f"{name}: side-by-side windings wider than {WIDE} um must be more than "
                             f"{WIDE_SPACE + SNAP_LOSS} um apart as given")
        drawing.pad(-ws / 2, as_ - ws / 2, ws / 2, as_ + ws / 2)
        drawing.box("TopMetal1", -ws / 2, as_ - ws / 2, ws / 2, top_s)
        # each inner end drops under the outer winding to just past its outline; the outer end's stub
        # runs on over it to its own pin, clear of the topmetal1 below
        end_s = -g["outer_p"] / 2 - JOG
        bottom = end_s - 2 * JOG
        for sign, end in ((1, "1"), (-1, "2")):
            x_p = sorted((sign * gap / 2, sign * (gap / 2 + wp)))
            x_s = sorted((sign * gap / 2, sign * (gap / 2 + ws)))
            drawing.box("TopMetal2", x_p[0], -ap, x_p[1], bottom)
            drawing.pad(x_s[0], -as_ - ws / 2, x_s[1], -as_ + ws / 2)
            drawing.box("TopMetal1", x_s[0], -as_, x_s[1], end_s)
            ports["p" + end] = ("TopMetal2", x_p, bottom + 1.0, "x")
            ports["s" + end] = ("TopMetal1", x_s, end_s + 1.0, "x")
            drawing.pin("p" + end, "TopMetal2", x_p[0], bottom, x_p[1], bottom + 2.0)
            drawing.pin("s" + end, "TopMetal1", x_s[0], end_s, x_s[1], end_s + 2.0)
        ports["pct"] = ("TopMetal2", [-wp / 2, wp / 2], top_p - 1.0, "x")
        ports["sct"] = ("TopMetal1", [-ws / 2, ws / 2], top_s - 1.0, "x")
    drawing.pin("pct", "TopMetal2", -wp / 2, top_p - 2.0, wp / 2, top_p)
    drawing.pin("sct", "TopMetal1", -ws / 2, top_s - 2.0, ws / 2, top_s)
    return cell, ports


def spine_path(box):
    """The spine's centreline from the top of the taps' leads to the bottom of the ends' terminals."""
    return [(0.0, box.top), (0.0, box.bottom)]


def add_spine(layout, cell):
    """A metal1 spine down the axis under the windings, for the amplifier's own cell.

    The spine returns the centre taps' current from their decoupling at the top to the ground at the
    ends, symmetric about the axis, so that no common-mode current induces a differential voltage.
    """
    drawing = Drawing(layout, cell)
    (_, top), (_, bottom) = spine_path(cell.dbbox())
    drawing.box("Metal1", -SPINE / 2, bottom, SPINE / 2, top)
    drawing.pin("gnd", "Metal1", -SPINE / 2, bottom, SPINE / 2, bottom + 2.0)


def ring_box(box):
    """The ground ring's inner edge around the windings and terminals in box."""
    return box.enlarged(RING_GAP, RING_GAP)


def ring_path(inner):
    """Centreline of the ring's current path from above the taps, round its right side, to below the ends."""
    half = RING_WIDTH / 2
    top, bottom, right = inner.top + half, inner.bottom - half, inner.right + half
    return [(0.0, top), (right, top), (right, bottom), (0.0, bottom)]


def kit_octagon(layout):
    """The kit's two-turn 2 nH octagon with its 57 um feed lines and one port across their ends."""
    cell = layout.create_cell("kit_octagon_2nh")
    drawing = Drawing(layout, cell)
    g = OCTAGON
    width, gap = g["width_p"], g["gap"]
    points, _ = winding(drawing, g["turns_p"], g["outer_p"], width, g["space_p"], gap, "TopMetal2")
    y = points[0][1]
    end = y - width / 2 - OCTAGON_FEED
    for sign in (1, -1):
        drawing.box("TopMetal2", sign * gap / 2, y, sign * (gap / 2 + width), end)
    return cell, end


# the field solver's copy: the windings in a metal1 ground ring, slit at the middle of its left side so
# that it carries no loop current, and a port sheet from each terminal down to a metal1 strip to the ring;
# a slit between the two ends' ports would send the differential current round the whole ring

def em_copy(layout, cell, ports):
    """A cell with the windings, their ground ring, and port sheets on layers 201 to 206 in PORTS order."""
    em = layout.create_cell(cell.name + "_em")
    em.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    drawing = Drawing(layout, em)
    inner = ring_box(cell.dbbox())
    left, bottom, right, top = inner.left, inner.bottom, inner.right, inner.top
    drawing.box("Metal1", left - RING_WIDTH, bottom - RING_WIDTH, right + RING_WIDTH, bottom)
    drawing.box("Metal1", left - RING_WIDTH, top, right + RING_WIDTH, top + RING_WIDTH)
    drawing.box("Metal1", right, bottom, right + RING_WIDTH, top)
    middle = (bottom + top) / 2
    drawing.box("Metal1", left - RING_WIDTH, bottom, left, middle - SLIT / 2)
    drawing.box("Metal1", left - RING_WIDTH, middle + SLIT / 2, left, top)
    sheets = {}
    for number, terminal in enumerate(PORT_ORDER, start=201):
        metal, span, at, along = ports[terminal]
        if along == "x":
            x1, x2 = span
            y2 = top if at > 0 else bottom
            drawing.box("Metal1", x1 - 1.0, at - 1.0 if at > 0 else at + 1.0, x2 + 1.0, y2)
            em.shapes(layout.layer(number, 0)).insert(db.DBox(x1, at, x2, at + 0.1))
        else:
            y1, y2 = span
            drawing.box("Metal1", at - 1.0, y2 + 1.0, at + 1.0, bottom)
            em.shapes(layout.layer(number, 0)).insert(db.DBox(at, y1, at + 0.1, y2))
        sheets[terminal] = (number, metal)
    return em, sheets


PORT_ORDER = ("p1", "p2", "pct", "s1", "s2", "sct")


def octagon_em(layout, cell, end):
    em = layout.create_cell(cell.name + "_em")
    em.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    gap, width = OCTAGON["gap"], OCTAGON["width_p"]
    em.shapes(layout.layer(201, 0)).insert(db.DBox(-gap / 2, end, gap / 2, end + width))
    return em


def beside(layout, made, core_gds, path):
    """A picture's assembly: the input left of the core, the interstage above its slot, the output right of it."""
    assembly = db.Layout()
    assembly.dbu = layout.dbu
    assembly.read(str(core_gds))
    core = assembly.top_cell()
    edge = core.dbbox()
    top = assembly.create_cell("unavar_rf")
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))
    placements = {
        "unavar_xfmr_in": lambda box: db.DCplxTrans(1, 90, False, edge.left - 1 + box.bottom, 0),
        "unavar_xfmr_mid": lambda box: db.DCplxTrans(1, 0, False, (edge.left + edge.right) / 2, edge.top + 1 - box.bottom),
        "unavar_xfmr_out": lambda box: db.DCplxTrans(1, 270, False, edge.right + 1 - box.bottom, 0),
    }
    for name, (cell, _) in made.items():
        copy = assembly.create_cell(name)
        copy.copy_tree(cell)
        top.insert(db.DCellInstArray(copy.cell_index(), placements[name](cell.dbbox())))
    for cell in [cell for cell in assembly.each_cell() if cell.name != "unavar_rf" and cell.is_top()]:
        cell.delete()
    assembly.write(str(path))


def write(layout, cell, path):
    """Writes cell and its tree to path, without a timestamp, and leaves an unchanged file as it was."""
    single = db.Layout()
    single.dbu = layout.dbu
    single.create_cell(cell.name).copy_tree(cell)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    path = Path(path)
    fresh = path.with_suffix(".new")
    single.write(str(fresh), options)
    if path.exists() and path.read_bytes() == fresh.read_bytes():
        fresh.unlink()
    else:
        fresh.replace(path)


def main():
    parser = argparse.ArgumentParser(description="the three transformers, drawn from the netlist's geometry")
    parser.add_argument("gds", help="the transformers' gds")
    parser.add_argument("--em", help="a gds of each transformer with the field solver's ring and ports, into this folder")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--beside", nargs=2, metavar=("CORE", "ASSEMBLY"),
                        help="also an assembly of the transformers around the core's gds, for its picture")
    options = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    made = {}
    for name, prefix in TRANSFORMERS.items():
        made[name] = transformer(layout, name, read_geometry(options.netlist, prefix))
        add_spine(layout, made[name][0])

    Path(options.gds).parent.mkdir(parents=True, exist_ok=True)
    out = db.Layout()
    out.dbu = layout.dbu
    for name, (cell, _) in made.items():
        out.create_cell(name).copy_tree(cell)
    out.write(options.gds)

    # the field solver's windings have no spine; the ring takes the taps' return there
    if options.em:
        folder = Path(options.em)
        folder.mkdir(parents=True, exist_ok=True)
        solved = db.Layout()
        solved.dbu = layout.dbu
        for name, prefix in TRANSFORMERS.items():
            cell, ports = transformer(solved, name, read_geometry(options.netlist, prefix))
            em, sheets = em_copy(solved, cell, ports)
            write(solved, em, folder / f"{name}.gds")
            (folder / f"{name}.ports").write_text(
                "".join(f"{terminal} {number} {metal}\n" for terminal, (number, metal) in sheets.items()))
        octagon, end = kit_octagon(solved)
        write(solved, octagon_em(solved, octagon, end), folder / "kit_octagon_2nh.gds")

    if options.beside:
        beside(layout, made, *options.beside)


if __name__ == "__main__":
    main()
