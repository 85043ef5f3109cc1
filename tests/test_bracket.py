import math
import os
from pathlib import Path

import pytest

from postrun import run_post

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post_bracket.py"
CASES = ROOT / "tests" / "cases"

CENTRE_HZ = 24.125e9
COLUMNS = ["code", "stage", "side", "frequency", "igp_re", "igp_im", "ign_re", "ign_im"]
FIGURES = {"bracket_code0", "bracket_code7", "cgd_ff", "cvar0_ff", "cvar7_ff"}
KEYS = [(code, stage, side) for code in (0, 7) for stage in (1, 2) for side in (1, -1)]
FEMTO = 1e-15


# tables

def currents(side, cgd, cvar, frequency=CENTRE_HZ, conductance=(2e-5, 3e-5)):
    """Gate currents (gp, gn) with dp driven (side 1) or dn driven (side -1)."""
    omega = 2 * math.pi * frequency
    own = complex(conductance[0], omega * cgd)
    opposite = complex(conductance[1], omega * cvar)
    return (own, opposite) if side == 1 else (opposite, own)


def make_rows(cgd=19 * FEMTO, cvar0=25 * FEMTO, cvar7=15 * FEMTO, changes=None, frequency=CENTRE_HZ):
    """One row a code, stage and side; changes maps a key to its own (cgd, cvar)."""
    rows = []
    for code, stage, side in KEYS:
        own_cgd, own_cvar = (changes or {}).get((code, stage, side), (cgd, cvar0 if code == 0 else cvar7))
        gp, gn = currents(side, own_cgd, own_cvar, frequency)
        rows.append([code, stage, side, frequency, gp.real, gp.imag, gn.real, gn.imag])
    return rows


def write_table(folder, rows, header=COLUMNS, name="bracket.dat"):
    text = " " + "".join(f"{column:<20s}" for column in header) + "\n"
    for row in rows:
        text += " " + "".join(f"{value:<20.12e}" if isinstance(value, (int, float)) else f"{value:<20s}"
                              for value in row) + "\n"
    (folder / name).write_text(text)
    return folder


def run(*arguments, folder=None):
    return run_post("post_bracket.py", folder, arguments, timeout=60)


def passes(folder):
    done, figures = run(folder=folder)
    assert done.returncode == 0, done.stderr
    assert set(figures) == FIGURES
    return figures


def fails(folder, *arguments):
    done, _ = run(*arguments, folder=folder)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "post_bracket" in done.stderr
    return done.stderr


# known answers

def test_known_capacitances(tmp_path):
    figures = passes(write_table(tmp_path, make_rows()))
    assert figures["bracket_code0"] == pytest.approx(25 / 19, rel=1e-6)
    assert figures["bracket_code7"] == pytest.approx(15 / 19, rel=1e-6)
    assert figures["bracket_code0"] == pytest.approx(1.3158, abs=1e-4)
    assert figures["bracket_code7"] == pytest.approx(0.7895, abs=1e-4)
    assert figures["cgd_ff"] == pytest.approx(19, rel=1e-6)
    assert figures["cvar0_ff"] == pytest.approx(25, rel=1e-6)
    assert figures["cvar7_ff"] == pytest.approx(15, rel=1e-6)


def test_real_parts_play_no_part(tmp_path):
    rows = make_rows()
    for row in rows:
        row[4] = -4e-3
        row[6] = 6e-3
    figures = passes(write_table(tmp_path, rows))
    assert figures["bracket_code0"] == pytest.approx(25 / 19, rel=1e-6)
    assert figures["cgd_ff"] == pytest.approx(19, rel=1e-6)


def test_row_order_plays_no_part(tmp_path):
    figures = passes(write_table(tmp_path, make_rows()[::-1]))
    assert figures["bracket_code0"] == pytest.approx(25 / 19, rel=1e-6)
    assert figures["bracket_code7"] == pytest.approx(15 / 19, rel=1e-6)


def test_ngspice_table(tmp_path):
    # a table as ngspice wrote it at ff_hot, 125 C, 1.08 V
    (tmp_path / "bracket.dat").write_text((CASES / "bracket_ff_hot.dat").read_text())
    figures = passes(tmp_path)
    omega = 2 * math.pi * CENTRE_HZ
    assert figures["cgd_ff"] == pytest.approx(3.036518404575e-03 / omega / FEMTO, rel=1e-3)
    assert figures["cvar0_ff"] == pytest.approx(3.753540149083e-03 / omega / FEMTO, rel=1e-3)
    assert 1.2 < figures["bracket_code0"] < 1.3
    assert 0.7 < figures["bracket_code7"] < 0.8


# worst of both stages and both sides

@pytest.mark.parametrize("stage, side", [(1, 1), (1, -1), (2, 1), (2, -1)])
def test_worst_ratio_in_every_place(tmp_path, stage, side):
    changes = {(0, stage, side): (19 * FEMTO, 21 * FEMTO), (7, stage, side): (19 * FEMTO, 17 * FEMTO)}
    figures = passes(write_table(tmp_path, make_rows(changes=changes)))
    assert figures["bracket_code0"] == pytest.approx(21 / 19, rel=1e-6)
    assert figures["bracket_code7"] == pytest.approx(17 / 19, rel=1e-6)
    assert figures["cvar0_ff"] == pytest.approx(23 if stage == 1 else 25, rel=1e-6)
    assert figures["cvar7_ff"] == pytest.approx(16 if stage == 1 else 15, rel=1e-6)


@pytest.mark.parametrize("stage, side", [(1, 1), (1, -1), (2, 1), (2, -1)])
def test_ratio_takes_its_own_cgd(tmp_path, stage, side):
    changes = {(0, stage, side): (22 * FEMTO, 25 * FEMTO), (7, stage, side): (13 * FEMTO, 15 * FEMTO)}
    figures = passes(write_table(tmp_path, make_rows(changes=changes)))
    assert figures["bracket_code0"] == pytest.approx(25 / 22, rel=1e-6)
    assert figures["bracket_code7"] == pytest.approx(15 / 13, rel=1e-6)


def test_sides_read_opposite_gates(tmp_path):
    # a dn drive read with the gate columns of a dp drive takes the varactor for cgd
    rows = make_rows()
    for row in rows:
        if row[2] == -1:
            row[4:8] = row[6:8] + row[4:6]
    figures = passes(write_table(tmp_path, rows))
    assert figures["bracket_code0"] == pytest.approx(19 / 25, rel=1e-6)
    assert figures["bracket_code7"] == pytest.approx(19 / 15, rel=1e-6)


# broken input

def test_missing_file(tmp_path):
    assert "bracket.dat" in fails(tmp_path)


def test_folder_from_the_argument(tmp_path):
    write_table(tmp_path, make_rows())
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["bracket_code0"] == pytest.approx(25 / 19, rel=1e-6)


def test_no_folder_at_all():
    fails(None)


@pytest.mark.parametrize("missing", COLUMNS)
def test_missing_column(tmp_path, missing):
    index = COLUMNS.index(missing)
    header = COLUMNS[:index] + COLUMNS[index + 1:]
    rows = [row[:index] + row[index + 1:] for row in make_rows()]
    fails(write_table(tmp_path, rows, header))


def test_garbled_number(tmp_path):
    rows = make_rows()
    rows[3][5] = "3.7e-3x"
    fails(write_table(tmp_path, rows))


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_not_finite(tmp_path, text):
    rows = make_rows()
    rows[5][7] = text
    fails(write_table(tmp_path, rows))


def test_short_row(tmp_path):
    rows = make_rows()
    rows[2] = rows[2][:-1]
    fails(write_table(tmp_path, rows))


def test_header_only(tmp_path):
    fails(write_table(tmp_path, []))


@pytest.mark.parametrize("cgd", [0.0, -19 * FEMTO])
@pytest.mark.parametrize("key", [(0, 1, 1), (7, 2, -1)])
def test_cgd_not_positive(tmp_path, key, cgd):
    cvar = 25 * FEMTO if key[0] == 0 else 15 * FEMTO
    assert "cgd" in fails(write_table(tmp_path, make_rows(changes={key: (cgd, cvar)})))


@pytest.mark.parametrize("cvar", [0.0, -25 * FEMTO])
@pytest.mark.parametrize("key", [(0, 2, -1), (7, 1, 1)])
def test_varactor_not_positive(tmp_path, key, cvar):
    assert "varactor" in fails(write_table(tmp_path, make_rows(changes={key: (19 * FEMTO, cvar)})))


def test_missing_row(tmp_path):
    rows = [row for row in make_rows() if row[:3] != [7, 2, -1]]
    assert "code 7, stage 2, side -1" in fails(write_table(tmp_path, rows))


def test_repeated_row(tmp_path):
    rows = make_rows()
    rows.append(list(rows[0]))
    assert "repeats" in fails(write_table(tmp_path, rows))


@pytest.mark.parametrize("index, value", [(0, 3), (1, 3), (2, 0)])
def test_unknown_code_stage_or_side(tmp_path, index, value):
    rows = make_rows()
    rows[4][index] = value
    fails(write_table(tmp_path, rows))


def test_other_frequency(tmp_path):
    fails(write_table(tmp_path, make_rows(frequency=12.0625e9)))


def test_complex_column(tmp_path):
    rows = [row + [row[-1]] for row in make_rows()]
    assert "complex" in fails(write_table(tmp_path, rows, COLUMNS + ["ign_im"]))
