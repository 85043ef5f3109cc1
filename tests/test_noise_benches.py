import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import core_wires  # noqa: E402
import netlist_bench as nb  # noqa: E402
import noise_bound  # noqa: E402
import noise_schematic as schematic  # noqa: E402
from test_rfmeasure import KT0, MAIN_HZ, noise_case  # noqa: E402

HEADER = (".lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n.param process_index=0\n"
          f'.include "{ROOT / "spice" / "code_table.sp"}"\n')
LOG = "No. of Data Rows : 1\niref_ua = 38.25\nNo. of Data Rows : 19\n"
PARTS = [(path, path.read_text()) for path in schematic.SCHEMATIC]
CORE_LINE = ".subckt unavar_core g1p g1n d1p d1n g2p g2n d2p d2n vg1 vg2 ib1 ib2 vctrl vss"
WIRES = """* wire loads written for the tests
cw_d1n_vss d1n vss 31f $ extracted 30.98 fF
cw_d1n_d1p d1n d1p 2.6f
cw_ctlp_vss xstage1.ctlp vss 5.6f
cw_d1n_ctlp d1n xstage1.ctlp 1.2f
cw_ctln_g2n xstage2.ctln g2n 1.3f
"""
EXTRACTION = """.subckt unavar_core g1p g1n d1p d1n g2p g2n d2p d2n vg1 vg2 ib1 ib2 vctrl vss
Cw0 d1n d1p 2.58517e-15
Cw1 d1n vss 3.1e-14
Cw2 xstage1_ctlp vss 5.43229e-15
Cw3 net_9_92 xstage1_ctlp 8.576e-17
Cw4 net_9_92 vss 8.897e-16
Rfloat0 net_9_92 0 1e15
.ends unavar_core
"""


def case_netlist():
    return (CASES / "core_netlist.spice").read_text()


def subckt_lines(text):
    return [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]


def cell_lines(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    return lines[start + 1:lines.index(f".ends {name}", start)]


def wired(wires=WIRES, parts=PARTS):
    return schematic.wired_schematic(parts, schematic.wire_loads(wires, "wires.sp"), "wires.sp")


# the core's schematic in place of its extraction

def test_schematic_replaces_the_core_and_what_only_it_calls():
    text, dropped = schematic.schematic_netlist(case_netlist(), PARTS)
    assert dropped == ["core_leaf", "core_tap", "unavar_core"]
    assert subckt_lines(text) == ["unavar_core", "unavar_gain_cell", "unavar_bias_mirror", "shared_res",
                                  "unavar_bias_ref"]

    # the extracted devices are gone, the schematic stands as written where the core stood
    lines = text.splitlines()
    assert not any(line.startswith(("X0 d1p", "X1 d2p", "X2 vg1", "Cw0", "R0 a vss")) for line in lines)
    assert "+ sg13_lv_nmos w=2u l=0.13u pre_layout=0 rfmode=1" not in lines
    start = lines.index(CORE_LINE)
    written = "".join(part for _, part in PARTS).splitlines()
    assert lines[start:start + len(written)] == written
    assert "pre_layout" not in "\n".join(written)
    assert lines[start - 1].startswith("* unavar_core from its schematic")
    assert "xm1 dp gp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=24 rfmode=1" in lines

    # the cells that others call are kept as they were
    assert "X0 ib1 ib2 vss shared_res" in lines
    assert ".subckt shared_res a b vss" in lines and "X0 a b vss rppd w=4u l=0.5u b=0" in lines


def test_schematic_in_place_of_a_schematic():
    first, _ = schematic.schematic_netlist(case_netlist(), PARTS)
    again, dropped = schematic.schematic_netlist(first, PARTS)
    assert dropped == ["unavar_bias_mirror", "unavar_core", "unavar_gain_cell"]
    assert subckt_lines(again) == subckt_lines(first)
    assert again.count(CORE_LINE) == 1


def test_kept_cell_follows_its_callers():
    # the reference calls core_leaf in place of shared_res, which only the core's cells call then
    text = case_netlist().replace("X1 a vss core_leaf", "X1 a b vss shared_res")
    text = text.replace("X0 ib1 ib2 vss shared_res", "X0 ib1 vss core_leaf")
    result, dropped = schematic.schematic_netlist(text, PARTS)
    assert dropped == ["core_tap", "shared_res", "unavar_core"]
    assert ".subckt core_leaf a vss" in result.splitlines()


def test_netlist_without_the_core_fails():
    text = case_netlist().replace("unavar_core", "other_core")
    with pytest.raises(nb.BenchError, match="no unavar_core"):
        schematic.schematic_netlist(text, PARTS)


def test_empty_netlist_fails():
    with pytest.raises(nb.BenchError):
        schematic.schematic_netlist("", PARTS)


@pytest.mark.parametrize("missing", [1, 2])
def test_schematic_without_a_part_fails(missing):
    with pytest.raises(nb.BenchError, match="unavar_"):
        schematic.schematic_netlist(case_netlist(), PARTS[:missing] + PARTS[missing + 1:])


def test_schematic_without_the_core_fails():
    with pytest.raises(nb.BenchError):
        schematic.schematic_netlist(case_netlist(), PARTS[1:])


def test_part_that_holds_another_cell_fails():
    path, text = PARTS[1]
    renamed = [PARTS[0], (path, text.replace("unavar_gain_cell", "unavar_gain_stage")), PARTS[2]]
    with pytest.raises(nb.BenchError):
        schematic.schematic_netlist(case_netlist(), renamed)


def test_core_with_other_ports_fails():
    path, text = PARTS[0]
    swapped = [(path, text.replace("vctrl vss", "vss vctrl", 1)), *PARTS[1:]]
    with pytest.raises(nb.BenchError, match="ports"):
        schematic.schematic_netlist(case_netlist(), swapped)


def test_cell_defined_twice_fails():
    text = case_netlist().replace("X0 ib1 ib2 vss shared_res", "X0 ib1 ib2 vss unavar_gain_cell")
    text = text.replace(".subckt shared_res a b vss", ".subckt unavar_gain_cell a b vss")
    text = text.replace(".ends shared_res", ".ends unavar_gain_cell").replace("X3 vg2 ib2 vss shared_res", "")
    with pytest.raises(nb.BenchError, match="unavar_gain_cell"):
        schematic.schematic_netlist(text, PARTS)


@pytest.mark.parametrize("change", [
    ("\n.ends core_leaf\n", "\n"),
    (".ends core_tap\n", ".subckt inner a\n.ends inner\n.ends core_tap\n"),
    ("X1 a vss core_leaf", "X1"),
])
def test_garbled_netlist_fails(change):
    with pytest.raises(nb.BenchError):
        schematic.schematic_netlist(case_netlist().replace(*change), PARTS)


def test_prepared_run_holds_the_schematic_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(case_netlist())
    schematic.prepare(tmp_path, HEADER, netlist)
    run = (tmp_path / "run.sp").read_text().splitlines()
    assert run[0].startswith("unavar noise")
    assert run[1:6] == HEADER.splitlines()
    assert f'.include "{tmp_path / schematic.NETLIST_FILE}"' in run

    # the deck's own copy of the core is dropped in favour of the netlist's
    assert CORE_LINE not in run
    assert "xcore g1p g1n d1p d1n g2p g2n d2p d2n vg1 vg2 ib1 ib2 vctrl vss unavar_core" in run
    assert any(line.startswith("noise v(outp,outn) vin") for line in run)
    assert (tmp_path / schematic.NETLIST_FILE).read_text().count(CORE_LINE) == 1


def test_prepare_fails_on_a_missing_part(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(case_netlist())
    parts = (schematic.SCHEMATIC[0], tmp_path / "unavar_gain_cell.sp", schematic.SCHEMATIC[2])
    with pytest.raises(nb.BenchError, match="unavar_gain_cell.sp"):
        schematic.prepare(tmp_path, HEADER, netlist, parts)
    assert not (tmp_path / "run.sp").exists()


# wire loads on the schematic core

def test_wire_loads_land_once_on_their_nets():
    text, _ = schematic.schematic_netlist(case_netlist(), wired())
    lines = text.splitlines()
    for name in ("cw_d1n_vss", "cw_d1n_d1p", "cw_ctlp_vss", "cw_d1n_ctlp", "cw_ctln_g2n"):
        assert sum(line.split()[0] == name for line in lines if line.strip()) == 1

    # the core's own nets in the core, the nets inside an instance in that instance's own copy of its cell
    core = cell_lines(text, "unavar_core")
    assert core[-3:] == ["* wire loads from wires.sp", "cw_d1n_vss d1n vss 31f", "cw_d1n_d1p d1n d1p 2.6f"]
    assert "xstage1 g1p g1n d1p d1n vctrl vss unavar_gain_cell_xstage1" in core
    assert "xstage2 g2p g2n d2p d2n vctrl vss unavar_gain_cell_xstage2" in core
    assert "xmirror ib1 ib2 vg1 vg2 vss unavar_bias_mirror" in core
    first = cell_lines(text, "unavar_gain_cell_xstage1")
    assert first[-2:] == ["cw_ctlp_vss ctlp vss 5.6f", "cw_d1n_ctlp dn ctlp 1.2f"]
    assert cell_lines(text, "unavar_gain_cell_xstage2")[-1] == "cw_ctln_g2n ctln gn 1.3f"
    assert cell_lines(text, "unavar_gain_cell") == cell_lines(PARTS[1][1], "unavar_gain_cell")
    assert "unavar_bias_mirror_xmirror" not in text


def test_wire_file_fits_the_schematic():
    loads = schematic.wire_loads(schematic.WIRES.read_text(), schematic.WIRES)
    wired(schematic.WIRES.read_text())
    grounded = {net for load in loads for net in load.nets if "vss" in load.nets}
    ports = CORE_LINE.split()[2:]
    assert grounded >= set(ports)
    assert {"xstage1.ctlp", "xstage1.ctln", "xstage2.ctlp", "xstage2.ctln"} <= grounded


def test_prepared_run_holds_the_wire_loads(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(case_netlist())
    schematic.prepare(tmp_path, HEADER, netlist)
    copy = (tmp_path / schematic.NETLIST_FILE).read_text()
    loads = schematic.wire_loads(schematic.WIRES.read_text(), schematic.WIRES)
    words = [line.split()[0] for line in copy.splitlines() if line.strip()]
    assert all(words.count(load.name) == 1 for load in loads)
    assert sum(word.startswith("cw_") for word in words) == len(loads)


def test_prepare_fails_without_its_wire_loads(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(case_netlist())
    with pytest.raises(nb.BenchError, match="missing_wires.sp"):
        schematic.prepare(tmp_path, HEADER, netlist, wires=tmp_path / "missing_wires.sp")
    assert not (tmp_path / "run.sp").exists()


@pytest.mark.parametrize("change", [
    ("d1n vss 31f", "d1n vss"),
    ("31f", "31q"),
    ("31f", "0f"),
    ("2.6f\n", "\n+ 2.6f\n"),
    ("cw_d1n_vss", "rw_d1n_vss"),
    ("d1n d1p", "d1n d1n"),
    ("cw_d1n_d1p d1n d1p", "cw_d1n_d1p vss d1n"),
    ("cw_d1n_d1p", "cw_d1n_vss"),
])
def test_garbled_wire_loads_fail(change):
    with pytest.raises(nb.BenchError, match="wires.sp"):
        schematic.wire_loads(WIRES.replace(*change), "wires.sp")


def test_wire_file_without_a_load_fails():
    with pytest.raises(nb.BenchError, match="no capacitor"):
        schematic.wire_loads("* nothing\n\n", "wires.sp")


@pytest.mark.parametrize("net", ["d1x", "xstage3.ctlp", "xstage1.ctlq", "xstage1.gp", "xstage1.xmv1.ctlp"])
def test_wire_load_on_a_net_that_is_not_there_fails(net):
    with pytest.raises(nb.BenchError, match=f"{re.escape(net)}, which the schematic core does not have"):
        wired(WIRES.replace("d1n xstage1.ctlp", f"d1n {net}"))


@pytest.mark.parametrize("nets, message", [
    ("xstage1.ctlp xstage2.ctlp", "two instances"),
    ("g2n xstage1.ctlp", "not connected"),
])
def test_wire_load_that_cannot_be_placed_fails(nets, message):
    with pytest.raises(nb.BenchError, match=message):
        wired(WIRES.replace("d1n xstage1.ctlp", nets))


def test_wire_file_from_an_extraction():
    text = core_wires.wire_file(EXTRACTION, PARTS)
    assert text.startswith("* generated by benches/core_wires.py")
    loads = {load.nets: load.value for load in schematic.wire_loads(text, "wires.sp")}

    # exact figures stay, the others round up, floating metal goes to ground
    assert loads == {("d1n", "vss"): "31f", ("xstage1.ctlp", "vss"): "5.6f", ("d1n", "d1p"): "2.6f"}
    assert "cw_xstage1_ctlp_vss xstage1.ctlp vss 5.6f $ extracted 5.432 fF and 0.08576 fF to floating metal" in text
    wired(text)


def test_extraction_with_a_net_the_schematic_lacks_fails():
    with pytest.raises(nb.BenchError, match="xstage3_ctlp"):
        core_wires.wire_file(EXTRACTION.replace("xstage1_ctlp vss", "xstage3_ctlp vss"), PARTS)


# the extracted core at the pre-layout bound

def test_bound_run_holds_the_rewritten_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(case_netlist())
    noise_bound.prepare(tmp_path, HEADER, netlist)
    run = (tmp_path / "run.sp").read_text().splitlines()
    assert run[0].startswith("unavar noise")
    assert f'.include "{tmp_path / noise_bound.NETLIST_FILE}"' in run
    assert CORE_LINE not in run
    copy = (tmp_path / noise_bound.NETLIST_FILE).read_text()
    assert copy.count("pre_layout=1") == 2 and "pre_layout=0" not in copy
    assert copy.count(CORE_LINE) == 1


# figures

@pytest.mark.parametrize("bench", [schematic, noise_bound])
def test_known_figures(tmp_path, bench):
    # noise equal to the source's own is 3.01 dB
    noise_case(tmp_path, MAIN_HZ, np.full(MAIN_HZ.size, math.sqrt(KT0)))
    (tmp_path / "run.log").write_text(LOG)
    values = dict(bench.figures(tmp_path))
    assert values == {"nf_db": pytest.approx(3.0103, abs=1e-4), "iref_ua": 38.25}


@pytest.mark.parametrize("bench", [schematic, noise_bound])
@pytest.mark.parametrize("broken", ["noise table", "log", "current"])
def test_missing_figure_fails(tmp_path, bench, broken):
    noise_case(tmp_path, MAIN_HZ, np.full(MAIN_HZ.size, math.sqrt(KT0)))
    (tmp_path / "run.log").write_text(LOG)
    if broken == "noise table":
        (tmp_path / "noise.dat").unlink()
    elif broken == "log":
        (tmp_path / "run.log").unlink()
    else:
        (tmp_path / "run.log").write_text(LOG.replace("iref_ua = 38.25", "iref_ua = 3B.25"))
    with pytest.raises((nb.BenchError, nb.rf.DataError, nb.rf.MeasureError)):
        bench.figures(tmp_path)


# the commands as signoff runs them

def command(tmp_path, script, netlist_text=None):
    (tmp_path / "header.spice").write_text(HEADER)
    if netlist_text is not None:
        (tmp_path / "cells.spice").write_text(netlist_text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert done.stderr.strip()
    assert " = " not in done.stdout
    return done


@pytest.mark.parametrize("script", ["noise_schematic.py", "noise_bound.py"])
def test_command_fails_without_its_netlist(tmp_path, script):
    done = command(tmp_path, script)
    assert "cells.spice" in done.stderr
    assert not (tmp_path / "run.sp").exists()


def test_command_fails_on_a_netlist_without_the_core(tmp_path):
    done = command(tmp_path, "noise_schematic.py", case_netlist().replace("unavar_core", "other_core"))
    assert "unavar_core" in done.stderr
    assert not (tmp_path / "run.sp").exists()


def test_bound_command_fails_on_a_netlist_with_nothing_to_change(tmp_path):
    done = command(tmp_path, "noise_bound.py", case_netlist().replace("pre_layout=0", "pre_layout=1"))
    assert "pre_layout" in done.stderr
    assert not (tmp_path / "run.sp").exists()


@pytest.mark.parametrize("script", ["noise_schematic.py", "noise_bound.py"])
def test_command_fails_when_the_simulation_fails(tmp_path, script):
    # the header names a model library that is not there, so ngspice stops
    done = command(tmp_path, script, case_netlist())
    assert "ngspice" in done.stderr or "run.log" in done.stderr
    assert (tmp_path / "run.sp").exists()
    assert not (tmp_path / "noise.dat").exists()
