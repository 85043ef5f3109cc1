import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import netlist_bench as nb  # noqa: E402

HEADER = ("* tt temp=-40 vdd=1.08\n.lib models.lib mos_tt\n.option seed=1\n.temp -40\n.param vdd=1.08\n"
          ".param process_index=0\n.include \"/x/spice/code_table.sp\"\n")

DIVIDER = """divider written for the tests
v1 in 0 1.2
r1 in mid 1k
r2 mid 0 3k
.control
set num_threads=1
op
let vmid = v(mid)
echo "vmid = $&vmid"
.endc
.end
"""

# pre-layout rewrite

def test_extracted_netlist_takes_the_pre_layout_estimate():
    text = (CASES / "pre_layout_netlist.spice").read_text()
    result, changed = nb.pre_layout_netlist(text)
    assert changed == 3
    lines = result.splitlines()
    assert lines[2].endswith("w=2u l=0.13u pre_layout=1 rfmode=1")
    assert lines[3].endswith("w=2u l=0.13u pre_layout=1 rfmode=1")
    assert lines[5] == "+ pre_layout=1 rfmode=1"
    assert "pre_layout=0" not in result.lower().replace(" ", "")
    assert result.lower().count("pre_layout=1") == 4

    # every other line is kept as it was
    before = text.splitlines()
    assert [line for line, old in zip(lines, before) if line != old] == [lines[2], lines[3], lines[5]]


def test_netlist_with_nothing_to_change_fails():
    with pytest.raises(nb.BenchError):
        nb.pre_layout_netlist("X0 d g s b sg13_lv_nmos w=2u l=0.13u pre_layout=1\n")
    with pytest.raises(nb.BenchError):
        nb.pre_layout_netlist("X0 d g s b sg13_lv_nmos w=2u l=0.13u\n")


def test_comment_is_no_change():
    with pytest.raises(nb.BenchError):
        nb.pre_layout_netlist("* written with pre_layout=0\nX0 d g s b sg13_lv_nmos w=2u l=0.13u\n")


@pytest.mark.parametrize("value", ["{0}", "2", "0u", "'0'"])
def test_pre_layout_that_is_neither_bound_fails(value):
    text = f"X0 d g s b sg13_lv_nmos pre_layout=0\nX1 d g s b sg13_lv_nmos pre_layout={value}\n"
    with pytest.raises(nb.BenchError):
        nb.pre_layout_netlist(text)


# header

def test_header_point():
    assert nb.header_point(HEADER) == (1.08, -40.0)
    nb.check_point(HEADER, 1.08, -40)


@pytest.mark.parametrize("vdd, temperature", [(1.2, -40), (1.08, 27), (-40, 1.08)])
def test_header_at_another_point_fails(vdd, temperature):
    with pytest.raises(nb.BenchError):
        nb.check_point(HEADER, vdd, temperature)


@pytest.mark.parametrize("drop", [".temp -40\n", ".param vdd=1.08\n"])
def test_header_without_its_point_fails(drop):
    with pytest.raises(nb.BenchError):
        nb.header_point(HEADER.replace(drop, ""))


@pytest.mark.parametrize("change", [(".temp -40\n", ".temp -40\n.temp 27\n"), (".param vdd=1.08", ".param vdd=hot")])
def test_header_with_a_repeated_or_garbled_point_fails(change):
    with pytest.raises(nb.BenchError):
        nb.header_point(HEADER.replace(*change))


# environment

def test_run_of_a_command_bench(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert nb.signoff_run() == (tmp_path, HEADER, str(tmp_path / "cells.spice"))

    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(nb.BenchError):
        nb.signoff_run()
    monkeypatch.setenv("SIGNOFF_TEMP", "cold")
    with pytest.raises(nb.BenchError):
        nb.signoff_run()


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"])
def test_run_without_a_variable_fails(tmp_path, monkeypatch, name):
    (tmp_path / "header.spice").write_text(HEADER)
    for key, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                       ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_VDD", "1.08"),
                       ("SIGNOFF_TEMP", "-40")):
        monkeypatch.setenv(key, str(value))
    monkeypatch.delenv(name)
    with pytest.raises(nb.BenchError):
        nb.signoff_run()


def test_missing_header_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    with pytest.raises(nb.BenchError):
        nb.signoff_run()


# decks

def test_deck_drops_the_cells_of_the_netlist(tmp_path):
    (tmp_path / "inner.sp").write_text(".subckt cell_a a b\nr1 a b 1\n.ends cell_a\n.subckt top a\nx1 a 0 cell_a\n.ends top\n")
    (tmp_path / "deck.sp").write_text("title line\n.include inner.sp\nx1 n top\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt CELL_A a b\nr1 a b 2\n.ends\n")
    nb.write_deck(tmp_path / "run", tmp_path / "deck.sp", [".temp 27"], str(netlist))
    lines = (tmp_path / "run" / "run.sp").read_text().splitlines()
    assert lines[0] == "title line"
    assert lines[1] == ".temp 27"
    assert lines[2] == f'.include "{netlist}"'
    assert ".subckt cell_a a b" not in lines
    assert ".subckt top a" in lines
    assert "r1 a b 1" not in lines


def test_deck_resolves_the_project_root(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include $ROOT/tests/cases/pre_layout_netlist.spice\n.end\n")
    lines = nb.flatten(tmp_path / "deck.sp")
    assert lines[1] == (CASES / "pre_layout_netlist.spice").read_text().splitlines()[0]
    assert lines[-1] == ".end"


def test_run_writes_the_netlist_beside_its_deck(tmp_path):
    (tmp_path / "deck.sp").write_text("title line\n.subckt cell_a a b\nr1 a b 1\n.ends\nx1 n 0 cell_a\n.end\n")
    nb.write_run(tmp_path / "run", tmp_path / "deck.sp", HEADER, ".subckt cell_a a b\nr1 a b 2\n.ends\n", "own.spice")
    lines = (tmp_path / "run" / "run.sp").read_text().splitlines()
    assert lines[:len(HEADER.splitlines()) + 1] == ["title line", *HEADER.splitlines()]
    assert f'.include "{tmp_path / "run" / "own.spice"}"' in lines
    assert "r1 a b 1" not in lines and "x1 n 0 cell_a" in lines
    assert (tmp_path / "run" / "own.spice").read_text() == ".subckt cell_a a b\nr1 a b 2\n.ends\n"


def test_unclosed_subckt_fails():
    with pytest.raises(nb.BenchError):
        nb.drop_subckts([".subckt cell_a a b", "r1 a b 1"], {"cell_a"})


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include gone.sp\n")
    with pytest.raises(nb.BenchError):
        nb.flatten(tmp_path / "deck.sp")


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.end\n")
    with pytest.raises(nb.BenchError):
        nb.write_deck(tmp_path / "run", tmp_path / "deck.sp", [], str(tmp_path / "cells.spice"))


# runs

def test_log_with_an_error_fails(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: x\nError: unknown subckt: x1\n")
    with pytest.raises(nb.BenchError):
        nb.check_log(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("Circuit: x\n    Simulation interrupted due to error!\n")
    with pytest.raises(nb.BenchError):
        nb.check_log(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("Circuit: x\nNo. of Data Rows : 473\n")
    nb.check_log(tmp_path / "run.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(nb.BenchError):
        nb.check_log(tmp_path / "run.log")


def test_printed_value(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 1\niref_ua = 51.71\npdc_op_mw = 26.0511\n")
    assert nb.printed_value(tmp_path / "run.log", "iref_ua") == 51.71
    assert nb.printed_value(tmp_path / "run.log", "pdc_op_mw") == 26.0511


@pytest.mark.parametrize("text", [
    "No. of Data Rows : 1\n",
    "iref_ua = 51.71\niref_ua = 40.2\n",
    "iref_ua = 5l.71\n",
    "iref_ua = nan\n",
    "iref_ua =\n",
    "iref_ua_max = 51.71\n",
])
def test_missing_repeated_or_garbled_value_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(nb.BenchError):
        nb.printed_value(tmp_path / "run.log", "iref_ua")


def test_simulation_of_a_divider(tmp_path):
    (tmp_path / "run.sp").write_text(DIVIDER)
    nb.simulate(tmp_path)
    assert nb.printed_value(tmp_path / "run.log", "vmid") == pytest.approx(0.9, abs=1e-9)


def test_failing_simulation_fails(tmp_path):
    (tmp_path / "run.sp").write_text(DIVIDER.replace("r2 mid 0 3k", "x2 mid 0 nosuchcell"))
    with pytest.raises(nb.BenchError):
        nb.simulate(tmp_path)
    assert "nosuchcell" in (tmp_path / "run.log").read_text()


def test_simulation_without_a_deck_fails(tmp_path):
    with pytest.raises(nb.BenchError):
        nb.simulate(tmp_path)
