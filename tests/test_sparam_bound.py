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

import post_sparam  # noqa: E402
import sparam_bound as bound  # noqa: E402
from postrun import corrupt_table  # noqa: E402
from test_rfmeasure import MAIN_HZ, flat, from_mixed, sparam_case, tap_resonance, write_drive  # noqa: E402

HEADER = ("* tt temp=-40 vdd=1.08\n.lib models.lib mos_tt\n.option seed=1\n.temp -40\n.param vdd=1.08\n"
          ".param process_index=0\n.include \"/x/spice/code_table.sp\"\n")
LOG = "No. of Data Rows : 1\niref_ua = 42.5\npdc_op_mw = 26.05\nNo. of Data Rows : 473\n"


# deck

def test_prepared_run_is_the_whole_sparam_deck_on_the_rewritten_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "pre_layout_netlist.spice").read_text())
    bound.prepare(tmp_path, HEADER, netlist)
    run = (tmp_path / "run.sp").read_text().splitlines()
    assert ".temp -40" in run and ".param vdd=1.08" in run
    assert '.include "/x/spice/code_table.sp"' in run
    assert f'.include "{tmp_path / bound.NETLIST_FILE}"' in run
    assert "pre_layout=0" not in (tmp_path / bound.NETLIST_FILE).read_text()

    # both sweeps, the operating point and every driving-point run, as the sparam bench has them
    words = [line.split() for line in run]
    heads = [line[0].lower() for line in words if line]
    assert heads.count("sp") == 2 and heads.count("op") == 1
    assert ["wrdata", "sparam_main.dat"] in [line[:2] for line in words]
    assert ["wrdata", "sparam_fine.dat"] in [line[:2] for line in words]
    assert ["wrdata", "drive_main.dat"] in [line[:2] for line in words]
    assert ["wrdata", "drive_fine.dat"] in [line[:2] for line in words]
    assert ["iztap1", "0", "xamp.tap1"] in [line[:3] for line in words]
    assert ["iztap2", "0", "xamp.tap2"] in [line[:3] for line in words]
    drive_columns = [line[2:] for line in words if line[:1] == ["wrdata"] and line[1].startswith("drive_")]
    assert drive_columns == [list(bound.rf.DRIVE_NAMES)] * 2
    assert any(line[:2] == ["echo", '"iref_ua'] for line in words)
    assert run[-2:] == [".endc", ".end"]
    assert ".subckt unavar_core g1p g1n d1p d1n g2p g2n d2p d2n vg1 vg2 ib1 ib2 vctrl vss" not in run


def command(tmp_path, netlist_text=None, temperature="-40"):
    (tmp_path / "header.spice").write_text(HEADER)
    if netlist_text is not None:
        (tmp_path / "cells.spice").write_text(netlist_text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VDD="1.08", SIGNOFF_TEMP=temperature)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "sparam_bound.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_command_fails_on_a_netlist_with_nothing_to_change(tmp_path):
    done = command(tmp_path, "X0 d g s b sg13_lv_nmos w=2u l=0.13u pre_layout=1\n")
    assert done.returncode != 0
    assert "pre_layout" in done.stderr
    assert " = " not in done.stdout
    assert not (tmp_path / "run.sp").exists()


def test_command_fails_without_its_netlist(tmp_path):
    done = command(tmp_path)
    assert done.returncode != 0
    assert "cells.spice" in done.stderr
    assert " = " not in done.stdout
    assert not (tmp_path / "run.sp").exists()


def test_command_fails_on_a_header_at_another_point(tmp_path):
    done = command(tmp_path, (CASES / "pre_layout_netlist.spice").read_text(), temperature="27")
    assert done.returncode != 0
    assert "temp" in done.stderr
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


def run_folder(folder, s, log=LOG):
    sparam_case(folder, main=s)
    (folder / "run.log").write_text(log)
    return folder


@pytest.mark.parametrize("peak_hz", [21.37e9, 19.2e9, 24.125e9])
def test_known_response(tmp_path, peak_hz):
    values = dict(bound.figures(run_folder(tmp_path, response(peak_hz))))

    # the grid is 125 MHz, so 5 MHz catches a neighbour's frequency as well as a factor of 2
    assert values["s21_peak_ghz"] == pytest.approx(peak_hz / 1e9, abs=0.005)
    expected = 5.0 * abs(resonance(24.125e9, peak_hz, 4.0))
    assert values["s21_db"] == pytest.approx(20 * math.log10(expected), abs=1e-6)
    assert values["s11_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-6)
    assert values["s12_db"] == pytest.approx(-60.0, abs=1e-6)
    assert values["iref_ua"] == 42.5


def test_every_figure_of_the_sparam_bench(tmp_path):
    folder = run_folder(tmp_path, response(20e9))
    values = bound.figures(folder)
    sparam = post_sparam.main(["", str(folder)])
    assert values[:len(sparam)] == sparam
    assert [name for name, _ in values[len(sparam):]] == ["s21_peak_ghz", "iref_ua"]
    names = [name for name, _ in values]
    for name in ("s12_db", "k_dd", "delta_dd", "k_cc", "delta_cc", "drive_flags"):
        assert name in names


def test_flag_at_a_tap(tmp_path):
    folder = run_folder(tmp_path, response(20e9))
    write_drive(folder / "drive_main.dat", MAIN_HZ, {"z_tap22": tap_resonance(MAIN_HZ, -2.5)})
    values = dict(bound.figures(folder))
    assert values["drive_flags"] == 1
    assert values["drive_min_real_ohm"] == pytest.approx(-2.5, abs=0.01)


def test_worst_s11_in_both_orders(tmp_path):
    values = dict(bound.figures(run_folder(tmp_path, response(20e9, s11_low=0.4, s11_high=0.1))))
    assert values["s11_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-6)


def test_peak_at_the_end_of_the_sweep_fails():
    frequency = MAIN_HZ
    with pytest.raises(bound.rf.MeasureError):
        bound.peak_frequency(frequency, -np.abs(frequency - 60e9))
    with pytest.raises(bound.rf.MeasureError):
        bound.peak_frequency(frequency, -frequency)


@pytest.mark.parametrize("how", ["missing file", "missing column", "garbled number", "nan"])
@pytest.mark.parametrize("table, column", [("sparam_main.dat", "S_2_1"), ("sparam_fine.dat", "S_1_1"),
                                           ("drive_main.dat", "z_vg1"), ("drive_fine.dat", "z_tap22"),
                                           ("drive_main.dat", "z_tap12")])
def test_broken_table_fails(tmp_path, how, table, column):
    folder = run_folder(tmp_path, response(20e9))
    corrupt_table(str(folder / table), how, column)
    with pytest.raises((bound.rf.DataError, bound.rf.MeasureError)):
        bound.figures(folder)


@pytest.mark.parametrize("log", [None, "No. of Data Rows : 1\n", "iref_ua = 4x.5\n"])
def test_missing_or_garbled_reference_current_fails(tmp_path, log):
    folder = run_folder(tmp_path, response(20e9), log or "")
    if log is None:
        (folder / "run.log").unlink()
    with pytest.raises(bound.nb.BenchError):
        bound.figures(folder)
