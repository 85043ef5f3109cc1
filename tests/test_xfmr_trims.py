import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow" / "em"))

import figures  # noqa: E402
import lumped  # noqa: E402
import trims  # noqa: E402

NETLIST = ROOT / "spice" / "unavar.sp"
TABLE = ROOT / "doc" / "xfmr_em.txt"


@pytest.mark.parametrize("name", sorted(lumped.PREFIXES))
def test_committed_trims_are_what_the_fit_writes(tmp_path, name):
    text = NETLIST.read_text()
    table = figures.read_table(TABLE)
    committed = trims.read_trims(text, lumped.PREFIXES[name])
    fitted, found = trims.fit(text, name, table[name], tmp_path)
    assert fitted == committed
    for _, figure, _ in trims.TRIMS:
        key = f"{figure}_{trims.CENTRE}"
        assert found[key] == pytest.approx(table[name][key], rel=trims.TOLERANCE)


def test_fit_finds_the_interstage_trims_from_one(tmp_path):
    # a known answer: from every trim at 1, the fit comes back to the committed trims; the losses' trims
    # least closely, since Q moves less than in proportion to them
    text = NETLIST.read_text()
    committed = trims.read_trims(text, "tmid")
    start = trims.replace_line(text, "tmid", {name: 1.0 for name, _, _ in trims.TRIMS})
    fitted, _ = trims.fit(start, "unavar_xfmr_mid", figures.read_table(TABLE)["unavar_xfmr_mid"], tmp_path)
    for name in ("trim_p", "trim_s", "trim_k"):
        assert fitted[name] == pytest.approx(committed[name], abs=0.0015), name
    for name in ("trim_r_p", "trim_r_s"):
        assert fitted[name] == pytest.approx(committed[name], rel=0.01), name


def test_a_solution_with_more_inductance_and_q_moves_the_right_trims(tmp_path):
    # the output primary's solution with 10% more inductance and 10% more Q: about 10% more trim_p, and less
    # loss on the primary alone
    text = NETLIST.read_text()
    solved = dict(figures.read_table(TABLE)["unavar_xfmr_out"])
    committed = trims.read_trims(text, "tout")
    solved[f"l_p_{trims.CENTRE}"] *= 1.1
    solved[f"q_p_{trims.CENTRE}"] *= 1.1
    fitted, _ = trims.fit(text, "unavar_xfmr_out", solved, tmp_path)
    assert fitted["trim_p"] / committed["trim_p"] == pytest.approx(1.1, rel=0.03)
    assert fitted["trim_r_p"] / committed["trim_r_p"] < 0.93
    assert fitted["trim_s"] == pytest.approx(committed["trim_s"], rel=0.02)
    assert fitted["trim_r_s"] == pytest.approx(committed["trim_r_s"], rel=0.03)


def test_a_netlist_without_a_trim_fails():
    text = re.sub(r" tmid_trim_k=[0-9.]+", "", NETLIST.read_text())
    with pytest.raises(ValueError, match="tmid_trim_k"):
        trims.read_trims(text, "tmid")
    with pytest.raises(ValueError, match="exactly one trim line"):
        trims.replace_line(text.replace(".param tmid_trim_p", ".param tmid_trims_p"), "tmid", {})


def test_a_table_without_a_figure_fails(tmp_path):
    solved = dict(figures.read_table(TABLE)["unavar_xfmr_in"])
    del solved[f"k_{trims.CENTRE}"]
    with pytest.raises(LookupError, match="k_24.125g"):
        trims.fit(NETLIST.read_text(), "unavar_xfmr_in", solved, tmp_path)


def test_a_fit_that_does_not_settle_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trims, "PASSES", 1)
    text = trims.replace_line(NETLIST.read_text(), "tmid", {name: 1.0 for name, _, _ in trims.TRIMS})
    with pytest.raises(RuntimeError, match="did not meet"):
        trims.fit(text, "unavar_xfmr_mid", figures.read_table(TABLE)["unavar_xfmr_mid"], tmp_path)
