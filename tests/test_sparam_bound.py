import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import sparam_bound as bound  # noqa: E402
import trim  # noqa: E402
from postrun import corrupt_table  # noqa: E402
from test_rfmeasure import MAIN_HZ, flat, from_mixed, write_sparam  # noqa: E402

HEADER = ("* tt temp=-40 vdd=1.08\n.lib models.lib mos_tt\n.option seed=1\n.temp -40\n.param vdd=1.08\n"
          ".param process_index=0\n.include \"/x/spice/code_table.sp\"\n")


# netlist

def test_extracted_netlist_takes_the_pre_layout_estimate():
    text = (CASES / "pre_layout_netlist.spice").read_text()
    result, changed = bound.pre_layout_netlist(text)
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
    with pytest.raises(bound.BoundError):
        bound.pre_layout_netlist("X0 d g s b sg13_lv_nmos w=2u l=0.13u pre_layout=1\n")
    with pytest.raises(bound.BoundError):
        bound.pre_layout_netlist("X0 d g s b sg13_lv_nmos w=2u l=0.13u\n")


def test_comment_is_no_change():
    with pytest.raises(bound.BoundError):
        bound.pre_layout_netlist("* written with pre_layout=0\nX0 d g s b sg13_lv_nmos w=2u l=0.13u\n")


@pytest.mark.parametrize("value", ["{0}", "2", "0u", "'0'"])
def test_pre_layout_that_is_neither_bound_fails(value):
    text = f"X0 d g s b sg13_lv_nmos pre_layout=0\nX1 d g s b sg13_lv_nmos pre_layout={value}\n"
    with pytest.raises(bound.BoundError):
        bound.pre_layout_netlist(text)


# deck

def test_sweep_stops_after_the_main_table():
    lines = bound.sweep_lines(trim.flatten(trim.SPARAM_DECK))
    assert lines[-3].split()[:2] == ["wrdata", "sparam_main.dat"]
    assert lines[-2:] == [".endc", ".end"]
    heads = [line.split()[0].lower() for line in lines if line.split()]
    assert heads.count("sp") == 1
    assert "ac" not in heads and "foreach" not in heads


def test_deck_without_the_sweep_fails():
    with pytest.raises(bound.BoundError):
        bound.sweep_lines(["title", ".control", "op", "wrdata sparam_main.dat S_1_1", ".endc", ".end"])
    with pytest.raises(bound.BoundError):
        bound.sweep_lines(["title", ".control", "sp lin 10 1G 2G", "wrdata other.dat S_1_1", ".endc", ".end"])


def test_prepared_run_uses_the_header_and_the_rewritten_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "pre_layout_netlist.spice").read_text())
    bound.prepare(tmp_path, HEADER, netlist, 1.08, -40)
    run = (tmp_path / "run.sp").read_text().splitlines()
    assert ".temp -40" in run and ".param vdd=1.08" in run
    assert '.include "/x/spice/code_table.sp"' in run
    assert f'.include "{tmp_path / bound.NETLIST_FILE}"' in run
    assert run[-2:] == [".endc", ".end"]
    assert "pre_layout=0" not in (tmp_path / bound.NETLIST_FILE).read_text()


@pytest.mark.parametrize("vdd, temperature", [(1.2, -40), (1.08, 27)])
def test_header_at_another_point_fails(tmp_path, vdd, temperature):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "pre_layout_netlist.spice").read_text())
    with pytest.raises(bound.BoundError):
        bound.prepare(tmp_path, HEADER, netlist, vdd, temperature)


@pytest.mark.parametrize("drop", [".temp -40\n", ".param vdd=1.08\n"])
def test_header_without_its_point_fails(drop):
    with pytest.raises(bound.BoundError):
        bound.header_point(HEADER.replace(drop, ""))


def test_command_fails_on_a_netlist_with_nothing_to_change(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text("X0 d g s b sg13_lv_nmos w=2u l=0.13u pre_layout=1\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VDD="1.08", SIGNOFF_TEMP="-40")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "sparam_bound.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "pre_layout" in done.stderr
    assert " = " not in done.stdout
    assert not (tmp_path / "run.sp").exists()


# figures

def resonance(frequency, centre, quality):
    return 1.0 / (1.0 + 1j * quality * (frequency / centre - centre / frequency))


def response(peak_hz, s11_low=0.2, s11_high=0.3, gain=5.0, quality=4.0):
    """A differential two-port with a resonant S21 and an S11 that rises linearly over the band."""
    count = MAIN_HZ.size
    sdd = flat(0, count)
    sdd[:, 1, 0] = gain * resonance(MAIN_HZ, peak_hz, quality)
    sdd[:, 0, 1] = 0.001
    slope = (s11_high - s11_low) / 0.25e9
    sdd[:, 0, 0] = s11_low + slope * (MAIN_HZ - 24.0e9)
    sdd[:, 1, 1] = 0.1
    return from_mixed(sdd, flat(0, count), flat(0, count), flat(0.5, count))


def table(folder, s):
    path = folder / "sparam_main.dat"
    write_sparam(path, MAIN_HZ, s)
    return str(path)


@pytest.mark.parametrize("peak_hz", [21.37e9, 19.2e9, 24.125e9])
def test_known_response(tmp_path, peak_hz):
    values = dict(bound.figures(table(tmp_path, response(peak_hz))))

    # the grid is 125 MHz, so 5 MHz catches a neighbour's frequency as well as a factor of 2
    assert values["s21_peak_ghz"] == pytest.approx(peak_hz / 1e9, abs=0.005)
    expected = 5.0 * abs(resonance(24.125e9, peak_hz, 4.0))
    assert values["s21_db"] == pytest.approx(20 * math.log10(expected), abs=1e-6)
    assert values["s11_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-6)


def test_worst_s11_in_both_orders(tmp_path):
    values = dict(bound.figures(table(tmp_path, response(20e9, s11_low=0.4, s11_high=0.1))))
    assert values["s11_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-6)


def test_peak_at_the_end_of_the_sweep_fails():
    frequency = MAIN_HZ
    with pytest.raises(bound.rf.MeasureError):
        bound.peak_frequency(frequency, -np.abs(frequency - 60e9))
    with pytest.raises(bound.rf.MeasureError):
        bound.peak_frequency(frequency, -frequency)


@pytest.mark.parametrize("how", ["missing file", "missing column", "garbled number", "nan"])
def test_broken_table_fails(tmp_path, how):
    path = table(tmp_path, response(20e9))
    corrupt_table(path, how, "S_2_1")
    with pytest.raises((bound.rf.DataError, bound.rf.MeasureError)):
        bound.figures(path)
