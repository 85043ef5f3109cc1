import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow" / "em"))

import ground  # noqa: E402

# mu0 / 2 pi in henry per metre
GROVER = 2e-7


def bar(length, width, thick):
    """Partial self-inductance of a straight bar of rectangular section (Grover), sizes in um."""
    return GROVER * length * 1e-6 * (math.log(2 * length / (width + thick)) + 0.5
                                     + 0.2235 * (width + thick) / length)


def test_netlist_block_is_what_the_drawing_gives():
    text = ground.NETLIST.read_text()
    assert ground.replace_block(text, ground.block()) == text


def test_straight_spine_against_a_bar():
    windings, paths = ground.return_paths("tmid")
    for tap in ("p", "s"):
        path, width = paths["spine"][tap]
        length = abs(path[0, 1] - path[-1, 1])
        found = ground.return_figures(windings, paths["spine"])["l" + tap]
        assert found == pytest.approx(bar(length, width, ground.METAL1[1]), rel=0.03)


@pytest.mark.parametrize("prefix", ["tin", "tmid", "tout"])
def test_each_tap_returns_from_its_own_pin(prefix):
    # the taps' pins lie at different heights, so the two returns share most but not all of the spine
    windings, paths = ground.return_paths(prefix)
    primary, secondary = (paths["spine"][tap][0] for tap in ("p", "s"))
    assert primary[-1, 1] == secondary[-1, 1]
    assert abs(primary[0, 1] - secondary[0, 1]) > 3
    for kind in ("spine", "ring"):
        values = ground.return_figures(windings, paths[kind])
        coupling = values["m"] / math.sqrt(values["lp"] * values["ls"])
        assert 0.95 < coupling < 0.9999, kind


@pytest.mark.parametrize("prefix", ["tin", "tmid", "tout"])
def test_spine_is_symmetric_and_the_ring_is_not(prefix):
    windings, paths = ground.return_paths(prefix)
    spine = ground.return_figures(windings, paths["spine"])
    ring = ground.return_figures(windings, paths["ring"])
    # the halves run up the right (a) and down the left (b), against the return's downward current
    for tap in ("p", "s"):
        for side in ("p", "s"):
            assert spine[f"{tap}_{side}a"] < 0 < spine[f"{tap}_{side}b"]
            assert spine[f"{tap}_{side}a"] == pytest.approx(-spine[f"{tap}_{side}b"], rel=1e-6)
            assert ring[f"{tap}_{side}a"] < -3 * ring[f"{tap}_{side}b"] < 0
        assert ring["l" + tap] > 1.5 * spine["l" + tap]


def test_reversed_spine_flips_its_mutuals():
    windings, paths = ground.return_paths("tin")
    forward = ground.return_figures(windings, paths["spine"])
    backward = ground.return_figures(windings, {tap: (path[::-1].copy(), width)
                                                for tap, (path, width) in paths["spine"].items()})
    for name in ("lp", "ls", "m"):
        assert backward[name] == pytest.approx(forward[name], rel=1e-9)
    for tap in ("p", "s"):
        for name in ("pa", "pb", "plead", "sa", "sb", "slead"):
            assert backward[f"{tap}_{name}"] == pytest.approx(-forward[f"{tap}_{name}"], rel=1e-9)


def test_block_carries_every_figure_for_both_returns():
    block = ground.block()
    for prefix in ("tin", "tmid", "tout"):
        for kind in ("spine", "ring"):
            found = re.findall(rf"\b{prefix}_{kind}_(\w+)=(\S+)", block)
            assert [name for name, _ in found] == list(ground.PARAMETERS)
            assert all(np.isfinite(float(value)) for _, value in found)


def test_netlist_without_the_block_fails():
    text = ground.NETLIST.read_text()
    cut = text.replace(ground.BEGIN, "* another comment")
    with pytest.raises(ValueError, match="block"):
        ground.replace_block(cut, ground.block())


def test_geometry_missing_from_the_netlist_fails(tmp_path):
    netlist = tmp_path / "unavar.sp"
    netlist.write_text(re.sub(r"tout_gap=\S+", "", ground.NETLIST.read_text()))
    with pytest.raises(ValueError, match="tout_gap"):
        ground.return_paths("tout", netlist)


def test_check_fails_on_a_stale_block(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "unavar.sp"
    netlist.write_text(re.sub(r"tin_spine_lp=\S+", "tin_spine_lp=1e-9", ground.NETLIST.read_text()))
    monkeypatch.setattr(sys, "argv", ["ground.py", "--netlist", str(netlist), "--check"])
    with pytest.raises(SystemExit) as stop:
        ground.main()
    assert "make ground" in str(stop.value.code)
