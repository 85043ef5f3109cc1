import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import klayout.db as db  # noqa: E402
import unavar_xfmr as drawn  # noqa: E402

NETLIST = ROOT / "spice" / "unavar.sp"
PREFIXES = dict(drawn.TRANSFORMERS)


@pytest.fixture(scope="module")
def drawing():
    layout = db.Layout()
    layout.dbu = 0.001
    made = {name: drawn.transformer(layout, name, drawn.read_geometry(NETLIST, prefix))
            for name, prefix in PREFIXES.items()}
    return layout, made


def region(layout, cell, metal):
    return db.Region(cell.begin_shapes_rec(layout.layer(*drawn.LAYERS[metal]))).merged()


def test_geometry_read_from_the_netlist():
    geometry = drawn.read_geometry(NETLIST, "tmid")
    assert geometry["outer_p"] > geometry["outer_s"] > 0
    assert geometry["stacked"] == 0
    assert drawn.read_geometry(NETLIST, "tin")["stacked"] == 1


def test_missing_geometry_fails(tmp_path):
    text = NETLIST.read_text().replace("tmid_lead_s=30", "")
    (tmp_path / "unavar.sp").write_text(text)
    with pytest.raises(ValueError, match="tmid_lead_s"):
        drawn.read_geometry(tmp_path / "unavar.sp", "tmid")


@pytest.mark.parametrize("name", PREFIXES)
def test_outer_winding_spans_its_outline(drawing, name):
    layout, made = drawing
    cell, _ = made[name]
    geometry = drawn.read_geometry(NETLIST, PREFIXES[name])
    box = region(layout, cell, "TopMetal2").bbox().to_dtype(layout.dbu)
    assert box.width() == pytest.approx(geometry["outer_p"], abs=0.02)
    assert box.left == pytest.approx(-box.right, abs=0.02)


@pytest.mark.parametrize("name", PREFIXES)
def test_windings_are_whole_and_apart(drawing, name):
    layout, made = drawing
    cell, _ = made[name]
    top2 = region(layout, cell, "TopMetal2")
    top1 = region(layout, cell, "TopMetal1")
    vias = region(layout, cell, "TopVia2")
    if drawn.read_geometry(NETLIST, PREFIXES[name])["stacked"]:
        assert (top2.count(), top1.count()) == (1, 1) and vias.is_empty()
        return
    # the inner winding's ends and lead pass under the outer winding on three topmetal1 pieces
    assert (top2.count(), top1.count()) == (2, 3)
    pieces = sorted(top2.each(), key=lambda piece: piece.bbox().width())
    inner, outer = db.Region(pieces[0]), db.Region(pieces[1])
    assert (vias - inner).is_empty() and (vias & outer).is_empty()
    assert (top1.interacting(vias)).count() == 3


@pytest.mark.parametrize("name", PREFIXES)
def test_no_topmetal2_gap_under_the_wide_line_space(drawing, name):
    # stricter than the kit's TM2.bR (5 um beside a line wider than 5 um over a run of more than 50 um):
    # no two topmetal2 edges of a transformer come nearer than 5 um over any run
    layout, made = drawing
    cell, _ = made[name]
    top2 = region(layout, cell, "TopMetal2")
    near = top2.space_check(round(drawn.WIDE_SPACE / layout.dbu), False, db.Metrics.Projection, None, None, None)
    assert near.count() == 0, [str(pair.bbox().to_dtype(layout.dbu)) for pair in near.each()]


def test_side_by_side_windings_closer_than_the_wide_line_space_fail():
    # the interstage with its secondary 1 um larger across: 4.75 um between the windings
    layout = db.Layout()
    layout.dbu = 0.001
    geometry = drawn.read_geometry(NETLIST, "tmid")
    assert (geometry["outer_p"] - 2 * geometry["width_p"] - geometry["outer_s"]) / 2 > drawn.WIDE_SPACE
    with pytest.raises(ValueError, match="apart"):
        drawn.transformer(layout, "x", geometry | {"outer_s": geometry["outer_s"] + 1})


def test_the_space_check_finds_a_gap_of_three_um():
    # the check of the test above on a known answer: two 10 um lines 3 um apart over 80 um
    layout = db.Layout()
    layout.dbu = 0.001
    lines = db.Region([db.Box(0, 0, 80000, 10000), db.Box(0, 13000, 80000, 23000)])
    near = lines.space_check(round(drawn.WIDE_SPACE / layout.dbu), False, db.Metrics.Projection, None, None, None)
    assert near.count() == 1 and next(near.each()).distance() == 3000


@pytest.mark.parametrize("name", PREFIXES)
def test_port_sheets_lie_on_their_terminal_metal(drawing, name):
    layout, made = drawing
    cell, ports = made[name]
    assert sorted(ports) == sorted(drawn.PORT_ORDER)
    for terminal, (metal, span, at, along) in ports.items():
        low, high = span
        if along == "x":
            probe = db.DBox(low, at, high, at + 0.1)
        else:
            probe = db.DBox(at, low, at + 0.1, high)
        inside = region(layout, cell, metal) & db.Region(probe.to_itype(layout.dbu))
        assert inside.area() == pytest.approx(db.Region(probe.to_itype(layout.dbu)).area(), rel=1e-6), terminal


@pytest.mark.parametrize("name", PREFIXES)
def test_drawing_is_mirror_symmetric(drawing, name):
    layout, made = drawing
    cell, ports = made[name]
    mirror = db.Trans(db.Trans.M90)
    for metal in ("TopMetal2", "TopMetal1"):
        shapes = region(layout, cell, metal)
        assert (shapes ^ shapes.transformed(mirror)).area() < 1e-3 * shapes.area() + 200 ** 2
    for terminal, image in (("p1", "p2"), ("s1", "s2")):
        (_, span, at, along), (_, span2, at2, _) = ports[terminal], ports[image]
        if along == "x":
            assert sorted(-x for x in span) == pytest.approx(sorted(span2)) and at == pytest.approx(at2)
        else:
            assert span == pytest.approx(span2) and at == pytest.approx(-at2)


def test_centreline_of_a_one_turn_winding():
    points, tap = drawn.winding_path(1, 207, 11.5, 3, 10)
    apothem = (207 - 11.5) / 2
    assert points[0] == pytest.approx((5, -apothem)) and points[-1] == pytest.approx((-5, -apothem))
    assert points[tap] == pytest.approx((0, apothem))
    assert max(x for x, _ in points) == pytest.approx(apothem)
    assert points[1][0] == pytest.approx(apothem * math.tan(math.pi / 8))


def test_gap_wider_than_the_side_fails():
    with pytest.raises(ValueError):
        drawn.winding_path(1, 60, 10, 3, 30)


def test_two_turn_windings_have_no_terminals_here():
    layout = db.Layout()
    geometry = drawn.read_geometry(NETLIST, "tmid") | {"turns_p": 2}
    with pytest.raises(ValueError, match="one-turn"):
        drawn.transformer(layout, "x", geometry)


@pytest.mark.parametrize("name", PREFIXES)
def test_spine_runs_the_axis_from_taps_to_ends(name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell, _ = drawn.transformer(layout, name, drawn.read_geometry(NETLIST, PREFIXES[name]))
    windings = cell.dbbox()
    assert region(layout, cell, "Metal1").is_empty()
    drawn.add_spine(layout, cell)
    spine = region(layout, cell, "Metal1")
    assert spine.count() == 1
    box = spine.bbox().to_dtype(layout.dbu)
    assert (box.left, box.right) == pytest.approx((-drawn.SPINE / 2, drawn.SPINE / 2))
    assert (box.bottom, box.top) == pytest.approx((windings.bottom, windings.top))
    assert cell.dbbox() == windings
