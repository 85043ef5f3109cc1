import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "post_control.py"
CASES = ROOT / "tests" / "cases"

# one microvolt, in the mV that the figures are printed in
EXACT_MV = 1e-3


def read_case(name):
    lines = (CASES / name).read_text().split("\n")
    header = lines[0].split()
    rows = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
    return header, rows


def write_table(path, header, rows):
    text = " " + "".join(f"{name:<20s}" for name in header) + "\n"
    for row in rows:
        text += " " + "".join(f"{value:.12e}  " if isinstance(value, float) else f"{value:<20s}" for value in row) + "\n"
    path.write_text(text)
    return path


def run(*arguments, cwd=ROOT, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            cwd=cwd, env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result, figures


def passes(path):
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"vctrl_error_mv", "iref_ua", "tap7_vg_mv"}
    return figures


def fails(path, cwd=ROOT):
    result, _ = run(path, cwd=cwd)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "post_control" in result.stderr
    return result.stderr


def shifted(tmp_path, changes, name="control.dat"):
    """The clean table with (code, column, added volts) applied."""
    header, rows = read_case("control_clean.dat")
    for code, column, offset in changes:
        rows[code][header.index(column)] += offset
    return write_table(tmp_path / name, header, rows)


# known answers

def test_clean_table():
    figures = passes(CASES / "control_clean.dat")
    assert figures["vctrl_error_mv"] == pytest.approx(0, abs=EXACT_MV)
    assert figures["iref_ua"] == pytest.approx(50, abs=1e-6)
    assert figures["tap7_vg_mv"] == pytest.approx(3, abs=EXACT_MV)


@pytest.mark.parametrize("offset_mv", [0.2, 20])
@pytest.mark.parametrize("code, column", [(3, "stage1_ctlp"), (7, "stage2_ctln"), (0, "stage2_ctlp")])
def test_offset_reads_back_exactly(tmp_path, offset_mv, code, column):
    figures = passes(shifted(tmp_path, [(code, column, offset_mv * 1e-3)]))
    assert figures["vctrl_error_mv"] == pytest.approx(offset_mv, abs=EXACT_MV)


def test_negative_offset_reads_as_its_size(tmp_path):
    figures = passes(shifted(tmp_path, [(5, "stage1_ctln", -20e-3)]))
    assert figures["vctrl_error_mv"] == pytest.approx(20, abs=EXACT_MV)


def test_tap_offset_counts_against_every_node(tmp_path):
    figures = passes(shifted(tmp_path, [(4, "tap", 0.2e-3)]))
    assert figures["vctrl_error_mv"] == pytest.approx(0.2, abs=EXACT_MV)


# worst of two, in both orders

@pytest.mark.parametrize("first, second", [(0.5, 3.0), (3.0, 0.5), (-3.0, 0.5), (0.5, -3.0)])
def test_largest_error_wins(tmp_path, first, second):
    changes = [(1, "stage1_ctlp", first * 1e-3), (6, "stage2_ctln", second * 1e-3)]
    figures = passes(shifted(tmp_path, changes))
    assert figures["vctrl_error_mv"] == pytest.approx(3.0, abs=EXACT_MV)


@pytest.mark.parametrize("first, second, worst", [(2, -5, -5), (-5, 2, -5), (5, -2, 5), (-2, 5, 5)])
def test_tap7_offset_keeps_its_sign(tmp_path, first, second, worst):
    # vg1 sits 3 mV below tap 7 in the clean table
    changes = [(2, "vg1", (3 - first) * 1e-3), (6, "vg1", (3 - second) * 1e-3)]
    figures = passes(shifted(tmp_path, changes))
    assert figures["tap7_vg_mv"] == pytest.approx(worst, abs=EXACT_MV)


@pytest.mark.parametrize("low_code", [0, 7])
def test_lowest_reference_current(tmp_path, low_code):
    figures = passes(shifted(tmp_path, [(low_code, "iref", -2e-6), (3, "iref", -1e-6)]))
    assert figures["iref_ua"] == pytest.approx(48, abs=1e-6)


# inputs that must fail

def test_dead_reference_fails():
    assert "reference" in fails(CASES / "control_dead_reference.dat")


def test_reference_off_at_one_code_fails(tmp_path):
    fails(shifted(tmp_path, [(4, "iref", -49.5e-6)]))


def test_missing_file_fails(tmp_path):
    fails(tmp_path / "control.dat")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "control.dat"
    path.write_text("")
    fails(path)


@pytest.mark.parametrize("missing", ["stage2_ctln", "tap", "iref", "vg1", "code"])
def test_missing_column_fails(tmp_path, missing):
    header, rows = read_case("control_clean.dat")
    index = header.index(missing)
    rows = [row[:index] + row[index + 1:] for row in rows]
    header = header[:index] + header[index + 1:]
    assert missing in fails(write_table(tmp_path / "control.dat", header, rows))


@pytest.mark.parametrize("garbage", ["0.12x", "nan", "inf", "--"])
def test_garbled_number_fails(tmp_path, garbage):
    header, rows = read_case("control_clean.dat")
    rows[5][header.index("stage1_ctlp")] = garbage
    fails(write_table(tmp_path / "control.dat", header, rows))


def test_short_row_fails(tmp_path):
    header, rows = read_case("control_clean.dat")
    rows[2] = rows[2][:-1]
    fails(write_table(tmp_path / "control.dat", header, rows))


@pytest.mark.parametrize("drop", [0, 4, 7])
def test_missing_code_fails(tmp_path, drop):
    header, rows = read_case("control_clean.dat")
    del rows[drop]
    assert "codes" in fails(write_table(tmp_path / "control.dat", header, rows))


def test_repeated_code_fails(tmp_path):
    header, rows = read_case("control_clean.dat")
    rows[4][0] = 3.0
    fails(write_table(tmp_path / "control.dat", header, rows))


def test_code_given_twice_fails(tmp_path):
    header, rows = read_case("control_clean.dat")
    rows.insert(4, list(rows[3]))
    fails(write_table(tmp_path / "control.dat", header, rows))


def test_fractional_code_fails(tmp_path):
    header, rows = read_case("control_clean.dat")
    rows[4][0] = 4.5
    fails(write_table(tmp_path / "control.dat", header, rows))


def test_extra_code_fails(tmp_path):
    header, rows = read_case("control_clean.dat")
    rows.append([8.0, *rows[7][1:]])
    fails(write_table(tmp_path / "control.dat", header, rows))


def test_repeated_column_fails(tmp_path):
    header, rows = read_case("control_clean.dat")
    index = header.index("vg1")
    header.insert(index, "vg1")
    rows = [row[:index] + [row[index]] + row[index:] for row in rows]
    fails(write_table(tmp_path / "control.dat", header, rows))


# where the table is found

def test_reads_control_dat_in_the_run_folder(tmp_path):
    shifted(tmp_path, [(2, "stage2_ctlp", 20e-3)])
    result, figures = run(cwd=tmp_path, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    assert figures["vctrl_error_mv"] == pytest.approx(20, abs=EXACT_MV)


def test_reads_control_dat_in_signoff_dir(tmp_path):
    shifted(tmp_path, [(2, "stage2_ctlp", 0.2e-3)])
    result, figures = run(env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert figures["vctrl_error_mv"] == pytest.approx(0.2, abs=EXACT_MV)


def test_no_table_in_the_run_folder_fails(tmp_path):
    result, _ = run(cwd=tmp_path, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert result.stdout == ""
