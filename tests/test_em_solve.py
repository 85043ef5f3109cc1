import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow" / "em"))

import figures  # noqa: E402
import solve  # noqa: E402

TERMINALS = list(figures.TERMINALS)
PORT_S = """        f (GHz),             |S[1][1]| (dB),        arg(S[1][1]) (deg.),             |S[2][1]| (dB),        arg(S[2][1]) (deg.)
 1.00000000e+00,        -6.020599913e+00,        +9.000000000e+01,        -2.000000000e+01,        -4.500000000e+01
 2.00000000e+00,        -1.000000000e+01,        -3.000000000e+01,        -4.000000000e+01,        +1.800000000e+02
"""


def to_s(z, reference=50.0):
    eye = np.eye(z.shape[-1])
    return np.linalg.solve((z + reference * eye).transpose(0, 2, 1), (z - reference * eye).transpose(0, 2, 1)).transpose(0, 2, 1)


def mirrored_network(frequency):
    """A six-port impedance matrix, reciprocal and unchanged when p1, p2 and s1, s2 are exchanged."""
    rng = np.random.default_rng(7)
    half = rng.normal(size=(6, 6)) + 1j * rng.normal(size=(6, 6))
    base = half + half.T + 20 * np.eye(6)
    order = [TERMINALS.index(solve.MIRROR.get(terminal, terminal)) for terminal in TERMINALS]
    symmetric = (base + base[np.ix_(order, order)]) / 2
    return np.array([symmetric * (1 + 0.1j * where / 1e9) for where in frequency])


# port-S.csv

def test_reads_driven_column_and_leaves_the_other_unknown(tmp_path):
    (tmp_path / "port-S.csv").write_text(PORT_S)
    frequency, scattering = solve.read_palace(tmp_path / "port-S.csv", 2)
    assert frequency == pytest.approx([1e9, 2e9])
    assert scattering[0, 0, 0] == pytest.approx(0.5j, abs=1e-9)
    assert scattering[0, 1, 0] == pytest.approx(0.1 * np.exp(-0.25j * math.pi), abs=1e-9)
    assert scattering[1, 1, 0] == pytest.approx(-0.01, abs=1e-9)
    assert np.isnan(scattering[:, :, 1]).all()


def test_unsolved_point_fails(tmp_path):
    (tmp_path / "port-S.csv").write_text(PORT_S.replace("-4.000000000e+01", "NULL"))
    with pytest.raises(ValueError, match="unsolved"):
        solve.read_palace(tmp_path / "port-S.csv", 2)


def test_short_line_fails(tmp_path):
    (tmp_path / "port-S.csv").write_text(PORT_S.rsplit(",", 1)[0] + "\n")
    with pytest.raises(ValueError, match="fields"):
        solve.read_palace(tmp_path / "port-S.csv", 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        solve.read_palace(tmp_path / "port-S.csv", 2)


# mirrored columns

def test_mirrored_columns_come_back():
    frequency = np.array([5e9, 24e9])
    full = to_s(mirrored_network(frequency))
    blank = full.copy()
    for terminal in solve.MIRRORED:
        blank[:, :, TERMINALS.index(terminal)] = np.nan
    assert np.allclose(solve.complete(blank, TERMINALS), full, atol=1e-12)


def test_a_column_still_missing_fails():
    frequency = np.array([5e9])
    blank = to_s(mirrored_network(frequency))
    blank[:, :, TERMINALS.index("pct")] = np.nan
    with pytest.raises(ValueError, match="missing"):
        solve.complete(blank, TERMINALS)


# port sheets

def test_sheet_inductance_of_a_strip():
    # 10 um long and 12 um wide: 2 nH/cm times (ln(20/12) + 0.5 + 0.2235 * 1.2), 2.56 pH
    assert solve.sheet_inductance(10, 12, 1e-6) == pytest.approx(2.5578e-12, rel=1e-3)
    assert solve.sheet_inductance(20, 12, 1e-6) > 2 * solve.sheet_inductance(10, 12, 1e-6)


def test_deembedding_takes_each_sheet_off_its_own_terminal():
    frequency = np.array([5e9, 24e9])
    z = mirrored_network(frequency)
    information = {"unit": 1e-6, "ports": [{"portnumber": number, "length": 10.0 + number, "width": 8.0}
                                           for number in (2, 1, 3, 4, 5, 6)]}
    sheets = np.array([solve.sheet_inductance(10.0 + number, 8.0, 1e-6) for number in range(1, 7)])
    measured = z + 1j * 2 * math.pi * frequency[:, None, None] * np.diag(sheets)[None]
    found = figures.impedance(solve.deembed(frequency, to_s(measured), information), 50.0)
    assert np.allclose(found, z, rtol=1e-9)
    assert not np.allclose(figures.impedance(to_s(measured), 50.0), z, rtol=1e-6)


# touchstone

@pytest.mark.parametrize("count", [1, 2, 6])
def test_written_touchstone_reads_back(tmp_path, count):
    frequency = np.array([1e9, 5e9, 24.125e9])
    rng = np.random.default_rng(count)
    scattering = 0.3 * (rng.normal(size=(3, count, count)) + 1j * rng.normal(size=(3, count, count)))
    path = tmp_path / f"solution.s{count}p"
    solve.write_touchstone(path, frequency, scattering, TERMINALS[:count])
    found, matrices, reference = figures.read_touchstone(path)
    assert found == pytest.approx(frequency)
    assert reference == 50
    assert np.allclose(matrices, scattering, rtol=1e-8, atol=1e-12)


def test_port_list(tmp_path):
    (tmp_path / "x.ports").write_text("p1 201 TopMetal2\ns1 204 TopMetal1\n")
    assert solve.read_ports(tmp_path / "x.ports") == [("p1", 201, "TopMetal2"), ("s1", 204, "TopMetal1")]
    (tmp_path / "x.ports").write_text("p1 two01 TopMetal2\n")
    with pytest.raises(ValueError):
        solve.read_ports(tmp_path / "x.ports")
    (tmp_path / "x.ports").write_text("")
    with pytest.raises(ValueError):
        solve.read_ports(tmp_path / "x.ports")
