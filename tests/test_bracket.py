import math
from pathlib import Path

import pytest

from postrun import run_post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

CENTRE_HZ = 24.125e9
COLUMNS = ["code", "stage", "side", "frequency", "igp_re", "igp_im", "ign_re", "ign_im", "supply_v", "drain_v"]
CODES = range(8)
PLACES = [(stage, side) for stage in (1, 2) for side in (1, -1)]
KEYS = [(code, stage, side) for code in CODES for stage, side in PLACES]
FIGURES = ({"bracket_code0", "bracket_code7", "bracket_table_min", "bracket_table_max", "table_code",
            "cgd_ff", "cvar0_ff", "cvar7_ff", "drain1_v", "drain2_v"} | {f"ratio_code{code}" for code in CODES})
FEMTO = 1e-15

# varactor through its block at each code against a cgd of 19 fF, in fF
CGD = 19.0
CVAR = [25.0, 23.5, 22.0, 20.5, 19.5, 18.0, 16.5, 15.0]

# drains below a 1.2 V supply, as the windings leave them
SUPPLY = 1.2
DRAIN = {1: 1.08, 2: 1.15}


# tables

def currents(side, cgd, cvar, frequency=CENTRE_HZ, conductance=(2e-5, 3e-5)):
    """Gate currents (gp, gn) with dp driven (side 1) or dn driven (side -1)."""
    omega = 2 * math.pi * frequency
    own = complex(conductance[0], omega * cgd)
    opposite = complex(conductance[1], omega * cvar)
    return (own, opposite) if side == 1 else (opposite, own)


def make_rows(changes=None, frequency=CENTRE_HZ, drains=None):
    """One row a code, stage and side; changes maps a key to its own (cgd, cvar) in fF, drains to its drain voltage."""
    rows = []
    for code, stage, side in KEYS:
        cgd, cvar = (changes or {}).get((code, stage, side), (CGD, CVAR[code]))
        gp, gn = currents(side, cgd * FEMTO, cvar * FEMTO, frequency)
        drain = (drains or {}).get((code, stage, side), DRAIN[stage])
        rows.append([code, stage, side, frequency, gp.real, gp.imag, gn.real, gn.imag, SUPPLY, drain])
    return rows


def write_table(folder, rows, header=COLUMNS, table_code="5"):
    text = " " + "".join(f"{column:<20s}" for column in header) + "\n"
    for row in rows:
        text += " " + "".join(f"{value:<20.12e}" if isinstance(value, (int, float)) else f"{value:<20s}"
                              for value in row) + "\n"
    (folder / "bracket.dat").write_text(text)
    if table_code is not None:
        (folder / "bracket_setup.txt").write_text(f"table_code {table_code}\n")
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
    assert figures["bracket_table_min"] == pytest.approx(18 / 19, rel=1e-6)
    assert figures["bracket_table_max"] == pytest.approx(18 / 19, rel=1e-6)
    assert figures["table_code"] == 5
    assert figures["cgd_ff"] == pytest.approx(19, rel=1e-6)
    assert figures["cvar0_ff"] == pytest.approx(25, rel=1e-6)
    assert figures["cvar7_ff"] == pytest.approx(15, rel=1e-6)


def test_ratio_at_every_code(tmp_path):
    figures = passes(write_table(tmp_path, make_rows()))
    for code in CODES:
        assert figures[f"ratio_code{code}"] == pytest.approx(CVAR[code] / CGD, rel=1e-6)
    assert figures["ratio_code3"] == pytest.approx(1.0789, abs=1e-4)


def test_ratio_is_the_mean_of_stages_and_sides(tmp_path):
    values = [16.0, 18.0, 21.0, 23.0]
    changes = {(3, stage, side): (20.0, cvar) for (stage, side), cvar in zip(PLACES, values)}
    figures = passes(write_table(tmp_path, make_rows(changes)))
    assert figures["ratio_code3"] == pytest.approx(sum(values) / 4 / 20, rel=1e-6)
    assert figures["ratio_code2"] == pytest.approx(22 / 19, rel=1e-6)
    assert figures["ratio_code4"] == pytest.approx(19.5 / 19, rel=1e-6)


@pytest.mark.parametrize("code", CODES)
def test_table_figures_follow_the_table_code(tmp_path, code):
    figures = passes(write_table(tmp_path, make_rows(), table_code=str(code)))
    assert figures["table_code"] == code
    assert figures["bracket_table_min"] == pytest.approx(CVAR[code] / CGD, rel=1e-6)
    assert figures["bracket_table_max"] == pytest.approx(CVAR[code] / CGD, rel=1e-6)


def test_table_code_as_ngspice_prints_it(tmp_path):
    write_table(tmp_path, make_rows(), table_code=None)
    (tmp_path / "bracket_setup.txt").write_text("table_code = 4.00000e+00\n")
    assert passes(tmp_path)["bracket_table_min"] == pytest.approx(19.5 / 19, rel=1e-6)


def test_real_parts_play_no_part(tmp_path):
    rows = make_rows()
    for row in rows:
        row[4] = -4e-3
        row[6] = 6e-3
    figures = passes(write_table(tmp_path, rows))
    assert figures["bracket_code0"] == pytest.approx(25 / 19, rel=1e-6)
    assert figures["ratio_code5"] == pytest.approx(18 / 19, rel=1e-6)
    assert figures["cgd_ff"] == pytest.approx(19, rel=1e-6)


def test_row_order_plays_no_part(tmp_path):
    figures = passes(write_table(tmp_path, make_rows()[::-1]))
    assert figures["bracket_code0"] == pytest.approx(25 / 19, rel=1e-6)
    assert figures["bracket_code7"] == pytest.approx(15 / 19, rel=1e-6)
    assert figures["ratio_code6"] == pytest.approx(16.5 / 19, rel=1e-6)


def test_ngspice_table(tmp_path):
    # a table as ngspice wrote it at ff_hot, 125 C, 1.08 V
    (tmp_path / "bracket.dat").write_text((CASES / "bracket_ff_hot.dat").read_text())
    (tmp_path / "bracket_setup.txt").write_text((CASES / "bracket_ff_hot_setup.txt").read_text())
    figures = passes(tmp_path)
    omega = 2 * math.pi * CENTRE_HZ
    assert figures["table_code"] == 3
    assert figures["cgd_ff"] == pytest.approx(2.830179e-03 / omega / FEMTO, rel=1e-3)
    assert figures["cvar0_ff"] == pytest.approx(3.327715e-03 / omega / FEMTO, rel=1e-3)
    assert figures["ratio_code3"] == pytest.approx(0.9291, abs=1e-3)
    assert figures["bracket_table_min"] == pytest.approx(0.9196, abs=1e-3)
    assert figures["drain1_v"] == pytest.approx(0.90468, abs=1e-4)
    assert figures["drain2_v"] == pytest.approx(1.00948, abs=1e-4)
    assert 1.1 < figures["bracket_code0"] < 1.25
    assert 0.55 < figures["bracket_code7"] < 0.65
    ratios = [figures[f"ratio_code{code}"] for code in CODES]
    assert all(high > low for high, low in zip(ratios, ratios[1:]))


# least and largest over both stages and both sides

@pytest.mark.parametrize("stage, side", PLACES)
def test_worst_ratio_in_every_place(tmp_path, stage, side):
    changes = {(0, stage, side): (19.0, 21.0), (7, stage, side): (19.0, 17.0)}
    figures = passes(write_table(tmp_path, make_rows(changes)))
    assert figures["bracket_code0"] == pytest.approx(21 / 19, rel=1e-6)
    assert figures["bracket_code7"] == pytest.approx(17 / 19, rel=1e-6)
    assert figures["cvar0_ff"] == pytest.approx(23 if stage == 1 else 25, rel=1e-6)
    assert figures["cvar7_ff"] == pytest.approx(16 if stage == 1 else 15, rel=1e-6)


@pytest.mark.parametrize("low, high", [(low, high) for low in PLACES for high in PLACES if low != high])
def test_table_extremes_in_both_orders(tmp_path, low, high):
    changes = {(5, *low): (19.0, 17.0), (5, *high): (19.0, 20.0)}
    figures = passes(write_table(tmp_path, make_rows(changes)))
    assert figures["bracket_table_min"] == pytest.approx(17 / 19, rel=1e-6)
    assert figures["bracket_table_max"] == pytest.approx(20 / 19, rel=1e-6)


@pytest.mark.parametrize("low, high", [(PLACES[0], PLACES[3]), (PLACES[3], PLACES[0])])
def test_end_codes_in_both_orders(tmp_path, low, high):
    changes = {(0, *low): (19.0, 22.0), (0, *high): (19.0, 27.0),
               (7, *low): (19.0, 13.0), (7, *high): (19.0, 17.5)}
    figures = passes(write_table(tmp_path, make_rows(changes)))
    assert figures["bracket_code0"] == pytest.approx(22 / 19, rel=1e-6)
    assert figures["bracket_code7"] == pytest.approx(17.5 / 19, rel=1e-6)


@pytest.mark.parametrize("stage, side", PLACES)
def test_ratio_takes_its_own_cgd(tmp_path, stage, side):
    changes = {(0, stage, side): (22.0, 25.0), (7, stage, side): (13.0, 15.0), (5, stage, side): (15.0, 18.0)}
    figures = passes(write_table(tmp_path, make_rows(changes)))
    assert figures["bracket_code0"] == pytest.approx(25 / 22, rel=1e-6)
    assert figures["bracket_code7"] == pytest.approx(15 / 13, rel=1e-6)
    assert figures["bracket_table_max"] == pytest.approx(18 / 15, rel=1e-6)
    assert figures["bracket_table_min"] == pytest.approx(18 / 19, rel=1e-6)


def test_sides_read_opposite_gates(tmp_path):
    # a dn drive read with the gate columns of a dp drive takes the varactor for cgd
    rows = make_rows()
    for row in rows:
        if row[2] == -1:
            row[4:8] = row[6:8] + row[4:6]
    figures = passes(write_table(tmp_path, rows))
    assert figures["bracket_code0"] == pytest.approx(19 / 25, rel=1e-6)
    assert figures["bracket_code7"] == pytest.approx(19 / 15, rel=1e-6)
    assert figures["bracket_table_min"] == pytest.approx(18 / 19, rel=1e-6)
    assert figures["bracket_table_max"] == pytest.approx(19 / 18, rel=1e-6)


# broken input

def test_missing_file(tmp_path):
    write_table(tmp_path, make_rows())
    (tmp_path / "bracket.dat").unlink()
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


@pytest.mark.parametrize("cgd", [0.0, -19.0])
@pytest.mark.parametrize("key", [(0, 1, 1), (4, 2, 1), (7, 2, -1)])
def test_cgd_not_positive(tmp_path, key, cgd):
    assert "cgd" in fails(write_table(tmp_path, make_rows({key: (cgd, CVAR[key[0]])})))


@pytest.mark.parametrize("cvar", [0.0, -25.0])
@pytest.mark.parametrize("key", [(0, 2, -1), (5, 1, -1), (7, 1, 1)])
def test_varactor_not_positive(tmp_path, key, cvar):
    assert "varactor" in fails(write_table(tmp_path, make_rows({key: (19.0, cvar)})))


def test_missing_row(tmp_path):
    rows = [row for row in make_rows() if row[:3] != [7, 2, -1]]
    assert "code 7, stage 2, side -1" in fails(write_table(tmp_path, rows))


@pytest.mark.parametrize("code", CODES)
def test_missing_code(tmp_path, code):
    rows = [row for row in make_rows() if row[0] != code]
    assert f"code {code}, stage 1, side 1" in fails(write_table(tmp_path, rows))


def test_repeated_row(tmp_path):
    rows = make_rows()
    rows.append(list(rows[9]))
    assert "repeats" in fails(write_table(tmp_path, rows))


def test_code_written_twice(tmp_path):
    # code 3 in the place of code 4, as a dropped bit would give
    rows = make_rows()
    for row in rows:
        if row[0] == 4:
            row[0] = 3
    assert "repeats" in fails(write_table(tmp_path, rows))


@pytest.mark.parametrize("index, value", [(0, 8), (0, 2.5), (0, -1), (1, 3), (2, 0)])
def test_unknown_code_stage_or_side(tmp_path, index, value):
    rows = make_rows()
    rows[4][index] = value
    fails(write_table(tmp_path, rows))


def test_other_frequency(tmp_path):
    fails(write_table(tmp_path, make_rows(frequency=12.0625e9)))


def test_complex_column(tmp_path):
    rows = [row[:8] + [row[7]] + row[8:] for row in make_rows()]
    assert "complex" in fails(write_table(tmp_path, rows, COLUMNS[:8] + ["ign_im"] + COLUMNS[8:]))


# drains held at the amplifier's operating point

def test_known_drain_voltages(tmp_path):
    figures = passes(write_table(tmp_path, make_rows()))
    assert figures["drain1_v"] == pytest.approx(1.08, abs=1e-9)
    assert figures["drain2_v"] == pytest.approx(1.15, abs=1e-9)


@pytest.mark.parametrize("low, high", [(1, -1), (-1, 1)])
@pytest.mark.parametrize("stage", (1, 2))
def test_lowest_drain_at_the_table_code_in_both_orders(tmp_path, stage, low, high):
    drains = {(5, stage, low): 0.97, (5, stage, high): 1.01, (2, stage, low): 0.5}
    figures = passes(write_table(tmp_path, make_rows(drains=drains)))
    assert figures[f"drain{stage}_v"] == pytest.approx(0.97, abs=1e-9)
    assert figures[f"drain{3 - stage}_v"] == pytest.approx(DRAIN[3 - stage], abs=1e-9)


@pytest.mark.parametrize("drain", [SUPPLY, SUPPLY + 0.01, 0.0, -0.2])
@pytest.mark.parametrize("key", [(0, 1, 1), (3, 2, -1), (7, 1, -1)])
def test_drain_outside_the_supply_fails(tmp_path, key, drain):
    # a drain at the supply was not taken from the amplifier's operating point
    assert "drain held" in fails(write_table(tmp_path, make_rows(drains={key: drain})))


# missing or broken table code

def test_missing_setup(tmp_path):
    assert "bracket_setup.txt" in fails(write_table(tmp_path, make_rows(), table_code=None))


@pytest.mark.parametrize("text", ["", "\n", "table 5\n", "table_code\n", "table_code 5 6\n"])
def test_setup_without_table_code(tmp_path, text):
    write_table(tmp_path, make_rows(), table_code=None)
    (tmp_path / "bracket_setup.txt").write_text(text)
    fails(tmp_path)


@pytest.mark.parametrize("value", ["8", "-1", "4.5", "5x", "nan"])
def test_table_code_out_of_range_or_garbled(tmp_path, value):
    fails(write_table(tmp_path, make_rows(), table_code=value))


def test_table_code_given_twice(tmp_path):
    write_table(tmp_path, make_rows(), table_code=None)
    (tmp_path / "bracket_setup.txt").write_text("table_code 5\ntable_code 4\n")
    assert "repeats" in fails(tmp_path)
