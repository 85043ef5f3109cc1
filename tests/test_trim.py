import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from postrun import corrupt_table  # noqa: E402
from test_rfmeasure import MAIN_HZ, sparam_case, tap_resonance  # noqa: E402

LIMITS = {
    "s21": ("s21_db", "min", 7.0),
    "s11": ("s11_db", "max", -7.0),
    "k_dd": ("k_dd", "min", 1.0),
    "delta_dd": ("delta_dd", "max", 1.0),
    "bracket_table_low": ("bracket_table_min", "min", 0.9),
    "bracket_table_high": ("bracket_table_max", "max", 1.1),
}
GOOD = {"s21_db": 12.0, "s11_db": -12.0, "k_dd": 10.0, "delta_dd": 0.5,
        "bracket_table_min": 0.99, "bracket_table_max": 1.01}


def figures_with(changes):
    """Every code at two points with GOOD figures, changes mapping (code, point) to its own values."""
    figures = {}
    for code in trim.CODES:
        for point in ("a", "b"):
            values = dict(GOOD)
            values.update(changes.get((code, point), {}))
            figures[(code, point)] = values
    return figures


# margins

def test_margin_of_db_figures():
    assert trim.margin_db(9.0, "min", 7.0, True) == pytest.approx(2.0)
    assert trim.margin_db(-10.0, "max", -7.0, True) == pytest.approx(3.0)
    assert trim.margin_db(5.0, "min", 7.0, True) == pytest.approx(-2.0)


def test_margin_of_linear_figures():
    assert trim.margin_db(2.0, "min", 1.0, False) == pytest.approx(20 * math.log10(2))
    assert trim.margin_db(0.5, "max", 1.0, False) == pytest.approx(20 * math.log10(2))
    assert trim.margin_db(0.5, "min", 1.0, False) == pytest.approx(-20 * math.log10(2))
    assert trim.margin_db(0.99, "min", 0.9, False) == pytest.approx(20 * math.log10(1.1))


def test_negative_k_is_the_floor():
    assert trim.margin_db(-0.3, "min", 1.0, False) == trim.rf.DB_FLOOR


def test_least_margin_takes_the_worst_row_and_point():
    figures = figures_with({(3, "b"): {"s21_db": 7.5}, (3, "a"): {"s11_db": -7.3}})
    least = trim.least_margins(figures, LIMITS)
    assert least[3] == pytest.approx(0.3)
    assert least[4] == pytest.approx(20 * math.log10(1.1 / 1.01))

    figures = figures_with({(3, "a"): {"s21_db": 7.3}, (3, "b"): {"s11_db": -7.5}})
    assert trim.least_margins(figures, LIMITS)[3] == pytest.approx(0.3)


def test_least_margin_across_units():
    # a ratio of 0.95 against 0.9 is 0.47 dB, below the 1 dB of s21
    figures = figures_with({(2, "a"): {"s21_db": 8.0, "bracket_table_min": 0.95}})
    assert trim.least_margins(figures, LIMITS)[2] == pytest.approx(20 * math.log10(0.95 / 0.9))


def test_missing_figure_fails():
    figures = figures_with({})
    del figures[(5, "a")]["k_dd"]
    with pytest.raises(trim.TrimError):
        trim.least_margins(figures, LIMITS)


def test_missing_code_fails():
    figures = figures_with({})
    for point in ("a", "b"):
        del figures[(6, point)]
    with pytest.raises(trim.TrimError):
        trim.least_margins(figures, LIMITS)


# choice

def test_choose_the_largest_least_margin_in_both_orders():
    least = {code: 1.0 for code in trim.CODES}
    least[2] = 3.0
    least[6] = 2.0
    assert trim.choose(least) == 2
    least[2], least[6] = 2.0, 3.0
    assert trim.choose(least) == 6


def test_choose_lower_code_on_a_tie():
    least = {code: 0.5 for code in trim.CODES}
    least[3] = least[5] = 2.0
    assert trim.choose(least) == 3


def test_summary_reports_choice_and_worst_stability():
    # code 2 sits closest to the neutral point, every other code is held by its bracket at 0.74 dB
    centred = {"bracket_table_min": 0.995, "bracket_table_max": 1.005}
    figures = figures_with({(2, "a"): centred, (2, "b"): centred, (1, "b"): {"k_dd": 1.5}, (6, "a"): {"delta_dd": 0.9}})
    for values in figures.values():
        values.update({"delta_cc": 0.4, "k_cc": 50.0, "drive_flags": 0})
    figures[(7, "b")]["drive_flags"] = 2
    figures[(0, "a")]["k_dd"] = 0.5
    code, result = trim.summary(figures, LIMITS, 1, {0: 5, 1: 5, 2: 5})
    values = dict(result)
    assert code == 2
    assert values["table_code"] == 2
    assert values["table_differs"] == 1
    assert values["k_dd_all"] == pytest.approx(0.5)
    assert values["delta_dd_all"] == pytest.approx(0.9)
    assert values["drive_flags_all"] == 2
    assert values["margin_code0_db"] == pytest.approx(20 * math.log10(0.5))
    assert values["least_margin_db"] == pytest.approx(20 * math.log10(1.1 / 1.005))
    assert values["runner_up_margin_db"] == pytest.approx(20 * math.log10(1.1 / 1.01))
    assert values["ratio_min_chosen"] == pytest.approx(0.995)
    assert values["ratio_max_chosen"] == pytest.approx(1.005)

    _, result = trim.summary(figures, LIMITS, 1, {0: 5, 1: 2, 2: 5})
    assert dict(result)["table_differs"] == 0


# driving points of the sparam runs

def test_tap_flag_reaches_the_summary(tmp_path):
    sparam_case(tmp_path, drive_main={"z_tap11": tap_resonance(MAIN_HZ, -2.5)})
    flagged = trim.sparam_figures(tmp_path)
    assert flagged["drive_flags"] == 1
    figures = figures_with({(4, "b"): {"drive_flags": flagged["drive_flags"]}})
    for values in figures.values():
        values.setdefault("drive_flags", 0)
        values.update({"delta_cc": 0.4, "k_cc": 50.0})
    _, result = trim.summary(figures, LIMITS, 0, {0: 4, 1: 4, 2: 4})
    assert dict(result)["drive_flags_all"] == 1


@pytest.mark.parametrize("table, column", [("drive_main.dat", "z_tap11"), ("drive_fine.dat", "z_tap21")])
def test_sparam_run_without_a_tap_column_fails(tmp_path, table, column):
    sparam_case(tmp_path)
    corrupt_table(str(tmp_path / table), "missing column", column)
    with pytest.raises(trim.rf.DataError):
        trim.sparam_figures(tmp_path)


# code table

def test_table_round_trip(tmp_path):
    path = tmp_path / "code_table.sp"
    path.write_text(trim.write_table({0: 4, 1: 2, 2: 6}))
    assert trim.read_table(path) == {0: 4, 1: 2, 2: 6}


def test_committed_table_reads():
    assert set(trim.read_table()) == {0, 1, 2}


@pytest.mark.parametrize("text", [
    "",
    ".param table_code = {process_index == 1 ? 5 : 5}\n",
    ".param table_code = {process_index == 1 ? 9 : (process_index == 2 ? 5 : 5)}\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "code_table.sp"
    path.write_text(text)
    with pytest.raises(trim.TrimError):
        trim.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.read_table(tmp_path / "none.sp")


def test_table_needs_every_corner():
    with pytest.raises(trim.TrimError):
        trim.write_table({0: 4, 2: 6})


def test_choices_from_run_folders(tmp_path):
    for index, code in ((0, 4), (1, 2), (2, 6)):
        folder = tmp_path / f"corner{index}"
        folder.mkdir()
        (folder / trim.CHOICE_FILE).write_text(f"process_index {index}\ncode {code}\n")
    assert trim.read_choices([tmp_path]) == {0: 4, 1: 2, 2: 6}

    (tmp_path / "corner1" / trim.CHOICE_FILE).write_text("process_index 1\ncode 8\n")
    with pytest.raises(trim.TrimError):
        trim.read_choices([tmp_path])

    (tmp_path / "corner1" / trim.CHOICE_FILE).write_text("process_index 1\n")
    with pytest.raises(trim.rf.DataError):
        trim.read_choices([tmp_path])


# decks

HEADER = "* tt\n.lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n.param process_index=0\n.include \"/x/spice/code_table.sp\"\n"


def test_point_header_sets_point_and_code():
    lines = trim.point_header(HEADER, 1.08, -40, 6)
    assert ".temp -40" in lines
    assert ".param vdd=1.08" in lines
    assert ".param table_code = 6" in lines
    assert ".param table_bit0 = 0" in lines
    assert ".param table_bit1 = 1" in lines
    assert ".param table_bit2 = 1" in lines
    assert not any("code_table" in line for line in lines)


@pytest.mark.parametrize("drop", [".temp 27\n", ".param vdd=1.2\n", ".include \"/x/spice/code_table.sp\"\n"])
def test_point_header_without_a_line_fails(drop):
    with pytest.raises(trim.TrimError):
        trim.point_header(HEADER.replace(drop, ""), 1.2, 27, 1)


# limits

def test_limits_come_from_the_configurations(tmp_path):
    locked = tmp_path / "limits.toml"
    locked.write_text('[[spec]]\nname = "s21"\nfigure = "sparam.s21_db"\nmin = 7\n'
                      '[[spec]]\nname = "s12_mismatch"\nfigure = "sparam.s12_db"\nmax = -30\nsamples = 30\n')
    rows = "".join(f'[[spec]]\nname = "{name}"\nfigure = "x.{name}_f"\nmax = 1\n'
                   for name in trim.SPARAM_ROWS + trim.BRACKET_ROWS if name != "s21")
    project = tmp_path / "project.toml"
    project.write_text(rows)
    limits = trim.load_limits((locked, project))
    assert limits["s21"] == ("s21_db", "min", 7.0)
    assert limits["s12"] == ("s12_f", "max", 1.0)

    project.write_text(rows.replace('name = "s11"', 'name = "s11_other"'))
    with pytest.raises(trim.TrimError):
        trim.load_limits((locked, project))


# bracket at the amplifier's drain voltages

def write_bracket(path, drains=(1.08, 1.15), supply=1.2, columns=None):
    """A bracket table with cvar / cgd of 1.3 - 0.1 code at stage 1 and 1.25 - 0.1 code at stage 2."""
    omega = 2 * math.pi * trim.rf.CENTRE_HZ
    names = columns or ["code", "stage", "side", "frequency", "igp_re", "igp_im", "ign_re", "ign_im",
                        "supply_v", "drain_v"]
    lines = [" ".join(names)]
    for code in trim.CODES:
        for stage in (1, 2):
            for side in (1, -1):
                cgd = 20e-15
                cvar = cgd * ((1.3 if stage == 1 else 1.25) - 0.1 * code)
                own, opposite = omega * cgd, omega * cvar
                gp, gn = (own, opposite) if side == 1 else (opposite, own)
                row = {"code": code, "stage": stage, "side": side, "frequency": trim.rf.CENTRE_HZ,
                       "igp_re": 1e-5, "igp_im": gp, "ign_re": 1e-5, "ign_im": gn,
                       "supply_v": supply, "drain_v": drains[stage - 1]}
                lines.append(" ".join(f"{row[name]:.12e}" for name in names))
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_bracket_ratios_of_every_code(tmp_path):
    ratios = trim.bracket_ratios(write_bracket(tmp_path / "bracket.dat"))
    assert sorted(ratios) == list(trim.CODES)
    for code in trim.CODES:
        assert sorted(ratios[code]) == pytest.approx(sorted([1.25 - 0.1 * code] * 2 + [1.3 - 0.1 * code] * 2))
    assert min(ratios[3]) == pytest.approx(0.95)
    assert max(ratios[3]) == pytest.approx(1.0)


@pytest.mark.parametrize("drains", [(1.2, 1.15), (1.08, 1.2), (1.08, 1.25), (0.0, 1.15)])
def test_bracket_with_a_drain_off_the_operating_point_fails(tmp_path, drains):
    with pytest.raises(trim.rf.MeasureError):
        trim.bracket_ratios(write_bracket(tmp_path / "bracket.dat", drains=drains))


@pytest.mark.parametrize("missing", ["supply_v", "drain_v"])
def test_bracket_without_drain_voltages_fails(tmp_path, missing):
    columns = ["code", "stage", "side", "frequency", "igp_re", "igp_im", "ign_re", "ign_im", "supply_v", "drain_v"]
    columns.remove(missing)
    with pytest.raises(trim.rf.DataError):
        trim.bracket_ratios(write_bracket(tmp_path / "bracket.dat", columns=columns))


def test_missing_bracket_fails(tmp_path):
    with pytest.raises(trim.rf.DataError):
        trim.bracket_ratios(str(tmp_path / "bracket.dat"))


def test_bracket_deck_holds_the_amplifier(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {name} a\n.ends\n" for name in
                               ("unavar_core", "unavar_bias_ref", "unavar_ctrl_ladder", "unavar_xfmr")))
    trim.write_deck(tmp_path / "run", trim.BRACKET_DECK, [".temp 27"], str(netlist))
    lines = [line.split() for line in (tmp_path / "run" / "run.sp").read_text().lower().splitlines()]
    heads = [words[0] for words in lines if words]
    assert [".subckt", "unavar"] in [words[:2] for words in lines]
    assert "xamp" in heads
    assert ["alter", "@vd1p[dc]", "=", "v(xamp.d1p)"] in lines
    assert ["alter", "@vd2n[dc]", "=", "v(xamp.d2n)"] in lines
