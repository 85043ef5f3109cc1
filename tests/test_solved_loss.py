import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import netlist_bench as nb  # noqa: E402
import noise_solved  # noqa: E402
import sparam_solved  # noqa: E402

HEADER = ("* tt temp=27 vdd=1.2\n.lib models.lib mos_tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n"
          ".param process_index=0\n.include \"/x/spice/code_table.sp\"\n")

DECK = """xtin inp inn vss g1p g1n tap1 unavar_xfmr
+ turns_p=1 outer_p=165
+ gap=10
* xcomment a b unavar_xfmr
xcore g1p g1n unavar_core
xtout d2p d2n vdd outp outn vss unavar_xfmr turns_p=1
rload outp 0 50
""".splitlines()


def test_each_transformer_gets_its_own_loss_after_its_last_line():
    lines, changed = nb.own_loss_deck(DECK)
    assert changed == 2
    assert lines == [DECK[0], DECK[1], DECK[2], "+ loss=1", DECK[3], DECK[4], DECK[5], "+ loss=1", DECK[6]]


def test_deck_without_a_transformer_fails():
    with pytest.raises(nb.BenchError, match="no instance"):
        nb.own_loss_deck(["xcore g1p g1n unavar_core", "* xtin a b unavar_xfmr"])


@pytest.mark.parametrize("setting", ["+ loss=0", "+ q=12 LOSS = 1"])
def test_transformer_that_sets_its_loss_fails(setting):
    with pytest.raises(nb.BenchError, match="xtin"):
        nb.own_loss_deck(DECK[:3] + [setting] + DECK[3:])


def test_transformer_as_a_parameter_value_is_no_instance():
    with pytest.raises(nb.BenchError, match="no instance"):
        nb.own_loss_deck(["xother a b cell name=unavar_xfmr"])


@pytest.mark.parametrize("bench, data", [(sparam_solved, "sparam_main.dat"), (noise_solved, "noise.dat")])
def test_prepared_run_gives_the_amplifiers_three_transformers_their_own_loss(tmp_path, bench, data):
    netlist = tmp_path / "signoff_cells.spice"
    text = (CASES / "pre_layout_netlist.spice").read_text()
    netlist.write_text(text)
    bench.prepare(tmp_path, HEADER, netlist)
    run = (tmp_path / "run.sp").read_text().splitlines()

    # the amplifier's netlist as signoff gives it, the transformers' instances with loss=1 and nothing else
    assert (tmp_path / bench.NETLIST_FILE).read_text() == text
    assert run.count("+ loss=1") == 3
    for name in ("xtin", "xtmid", "xtout"):
        start = next(index for index, line in enumerate(run) if line.startswith(f"{name} "))
        end = run.index("+ loss=1", start)
        assert all(line.startswith("+") for line in run[start + 1:end + 1])
    assert any(data in line for line in run if line.lower().startswith("wrdata"))
    assert ".temp 27" in run and ".param vdd=1.2" in run
