import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from postrun import corrupt_table, run_post
from test_rfmeasure import write_wrdata

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = "post_xfmr_inductance.py"
SWEEP_HZ = np.array([24.0e9, 24.125e9, 24.25e9])
WINDINGS = ("in_p", "in_s", "mid_p", "mid_s", "out_p", "out_s")
TRANSFORMERS = {"in": "unavar_xfmr_in", "mid": "unavar_xfmr_mid", "out": "unavar_xfmr_out"}

# field-solution inductances in nH at 24.125 GHz, kept apart from the committed table
SOLVED = {"in_p": 0.26, "in_s": 0.355, "mid_p": 0.43, "mid_s": 0.38, "out_p": 0.6, "out_s": 0.52}


def limit():
    config = tomllib.loads((ROOT / "signoff" / "unavar_xfmr.toml").read_text())
    rows = [row for row in config["spec"] if row["figure"] == "inductance.l_error_pct"]
    assert len(rows) == 1
    return rows[0]["max"]


def write_table(folder, solved=None, extra=""):
    values = dict(SOLVED)
    values.update(solved or {})
    lines = ["# inductances in nH", "# transformer figure value"]
    for winding, value in values.items():
        stage, side = winding.split("_")
        lines.append(f"{TRANSFORMERS[stage]} l_{side}_5g {value * 0.99:.5g}")
        lines.append(f"{TRANSFORMERS[stage]} l_{side}_24.125g {value:.5g}")
        lines.append(f"{TRANSFORMERS[stage]} q_{side}_24.125g 15")
    path = Path(folder) / "xfmr_em.txt"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def write_data(folder, inductances=None, frequency=SWEEP_HZ, resistance=3.0):
    """Each winding as a resistance in series with its inductance in nH."""
    values = dict(SOLVED)
    values.update(inductances or {})
    omega = 2 * math.pi * frequency
    columns = [(f"z_{name}", resistance + 1j * omega * values[name] * 1e-9) for name in WINDINGS]
    write_wrdata(Path(folder) / "xfmr_inductance.dat", "frequency", frequency, columns)


def measure(folder, table):
    done, found = run_post(SCRIPT, arguments=(folder, "--table", table))
    assert done.returncode == 0, done.stderr
    return found


def expect_fail(folder, table):
    done, _ = run_post(SCRIPT, arguments=(folder, "--table", table))
    assert done.returncode != 0
    assert done.stderr.strip()
    assert " = " not in done.stdout


# known answers

def test_known_inductance(tmp_path):
    table = write_table(tmp_path)
    write_data(tmp_path, {"mid_s": 0.38 * 1.012})
    found = measure(tmp_path, table)
    for name in WINDINGS:
        expected = 0.38 * 1.012 if name == "mid_s" else SOLVED[name]
        assert found[f"l_{name}_nh"] == pytest.approx(expected, rel=1e-6)
    assert found["l_mid_s_error_pct"] == pytest.approx(1.2, abs=1e-4)
    assert found["l_error_pct"] == pytest.approx(1.2, abs=1e-4)
    assert found["l_error_pct"] <= limit()


def test_matching_windings_read_zero(tmp_path):
    write_data(tmp_path)
    found = measure(tmp_path, write_table(tmp_path))
    assert found["l_error_pct"] == pytest.approx(0, abs=1e-4)


def test_half_the_inductance_fails_the_limit(tmp_path):
    write_data(tmp_path, {"out_p": 0.3})
    found = measure(tmp_path, write_table(tmp_path))
    assert found["l_out_p_error_pct"] == pytest.approx(50, abs=1e-3)
    assert found["l_error_pct"] > limit()


def test_solution_off_by_two_fails_the_limit(tmp_path):
    write_data(tmp_path)
    found = measure(tmp_path, write_table(tmp_path, {"in_s": 2 * SOLVED["in_s"]}))
    assert found["l_in_s_error_pct"] == pytest.approx(50, abs=1e-3)
    assert found["l_error_pct"] > limit()


def test_worst_in_both_orders(tmp_path):
    table = write_table(tmp_path)
    write_data(tmp_path, {"in_p": 0.26 * 1.01, "out_s": 0.52 * 0.97})
    assert measure(tmp_path, table)["l_error_pct"] == pytest.approx(3.0, abs=1e-4)

    write_data(tmp_path, {"in_p": 0.26 * 0.97, "out_s": 0.52 * 1.01})
    assert measure(tmp_path, table)["l_error_pct"] == pytest.approx(3.0, abs=1e-4)


def test_other_frequencies_in_the_table_are_ignored(tmp_path):
    extra = "unavar_xfmr_mid l_p_24g 9.9\nunavar_xfmr_mid l_p_24.25g 9.9\nunavar_xfmr_mid srf_p_above 80\n"
    write_data(tmp_path)
    found = measure(tmp_path, write_table(tmp_path, extra=extra))
    assert found["l_error_pct"] == pytest.approx(0, abs=1e-4)


# the committed table

def test_committed_table_has_every_winding(tmp_path):
    write_data(tmp_path)
    found = measure(tmp_path, ROOT / "doc" / "xfmr_em.txt")
    assert math.isfinite(found["l_error_pct"])


# failures

@pytest.mark.parametrize("how", ["missing file", "missing column", "garbled number", "nan"])
def test_broken_data_fails(tmp_path, how):
    table = write_table(tmp_path)
    write_data(tmp_path)
    corrupt_table(tmp_path / "xfmr_inductance.dat", how, "z_mid_p")
    expect_fail(tmp_path, table)


def test_no_centre_frequency_fails(tmp_path):
    write_data(tmp_path, frequency=np.array([24.0e9, 24.1e9, 24.25e9]))
    expect_fail(tmp_path, write_table(tmp_path))


def test_capacitive_winding_fails(tmp_path):
    write_data(tmp_path, {"out_s": -0.5})
    expect_fail(tmp_path, write_table(tmp_path))


def test_missing_table_fails(tmp_path):
    write_data(tmp_path)
    expect_fail(tmp_path, tmp_path / "absent.txt")


@pytest.mark.parametrize("line", [
    "unavar_xfmr_in l_p_24.125g 0.2q6",
    "unavar_xfmr_in l_p_24.125g",
    "unavar_xfmr_in l_p_24.125g nan",
])
def test_garbled_table_fails(tmp_path, line):
    write_data(tmp_path)
    expect_fail(tmp_path, write_table(tmp_path, extra=line + "\n"))


def test_table_without_a_winding_fails(tmp_path):
    write_data(tmp_path)
    table = write_table(tmp_path)
    lines = [line for line in table.read_text().splitlines() if "unavar_xfmr_out l_s_24.125g" not in line]
    table.write_text("\n".join(lines) + "\n")
    expect_fail(tmp_path, table)


def test_table_with_no_inductance_fails(tmp_path):
    write_data(tmp_path)
    expect_fail(tmp_path, write_table(tmp_path, {"mid_p": 0.0}))


def test_empty_table_fails(tmp_path):
    write_data(tmp_path)
    table = tmp_path / "xfmr_em.txt"
    table.write_text("# transformer figure value\n")
    expect_fail(tmp_path, table)


def test_no_run_folder_fails(tmp_path):
    done, _ = run_post(SCRIPT, None, arguments=("--table", write_table(tmp_path)))
    assert done.returncode != 0
    assert " = " not in done.stdout
