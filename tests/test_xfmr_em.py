import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import em_port

HERE = Path(__file__).resolve().parent
FIXTURE = HERE / "fixtures" / "kit_em_octagon_2nh"
XFMR = HERE.parent / "spice" / "unavar_xfmr.sp"

# the comparison asked of the model: inductance at 2 to 3 GHz and the self-resonance
INDUCTANCE_TOLERANCE = 0.05
RESONANCE_TOLERANCE = 0.10
# a resonance 10% off at the right inductance is a capacitance about 21% off
CAPACITANCE_TOLERANCE = (1 + RESONANCE_TOLERANCE) ** 2 - 1
LOW_BAND = np.array([2e9, 2.5e9, 3e9])
SWEEP = np.arange(1e9, 30.05e9, 0.05e9)


def field_solution():
    time, voltage = em_port.load_wave(FIXTURE / "port_voltage.txt")
    _, current = em_port.load_wave(FIXTURE / "port_current.txt")
    return time, voltage, current


def model_impedance(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = (HERE / "cases" / "xfmr_em_octagon.sp").read_text().replace("@XFMR@", str(XFMR))
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    data = np.loadtxt(tmp_path / "impedance.dat", skiprows=1)
    assert data.shape == (581, 3), "the model's sweep is not the deck's 581 points"
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# the reader, on signals with a known answer

def series_rl(resistance, inductance_h, tau=5e-12, step=1e-13, points=4000):
    """A gaussian current pulse through a series R and L, and the voltage across them."""
    time = np.arange(points) * step
    centre = 40e-12
    current = np.exp(-((time - centre) / tau) ** 2)
    slope = -2 * (time - centre) / tau ** 2 * current
    return time, resistance * current + inductance_h * slope, current


def test_reads_a_series_rl():
    time, voltage, current = series_rl(3.0, 1.7e-9)
    impedance = em_port.port_impedance(time, voltage, current, LOW_BAND)
    assert em_port.inductance(LOW_BAND, impedance) == pytest.approx(1.7e-9, rel=1e-3)
    assert impedance.real == pytest.approx(3.0, rel=1e-3)


def test_voltage_and_current_swapped_reads_a_capacitance():
    time, voltage, current = series_rl(3.0, 1.7e-9)
    impedance = em_port.port_impedance(time, current, voltage, LOW_BAND)
    assert np.all(impedance.imag < 0)


def test_resonance_of_a_parallel_lc():
    frequency = np.linspace(10e9, 40e9, 301)
    omega = 2 * math.pi * frequency
    inductance_h, capacitance = 1.0e-9, 30e-15
    impedance = 1j * omega * inductance_h / (1 - omega ** 2 * inductance_h * capacitance)
    expected = 1 / (2 * math.pi * math.sqrt(inductance_h * capacitance))
    assert em_port.first_resonance(frequency, impedance) == pytest.approx(expected, rel=2e-3)


def test_capacitance_of_a_known_resonance():
    resonance = 1 / (2 * math.pi * math.sqrt(1.7e-9 * 29e-15))
    assert resonance == pytest.approx(22.68e9, rel=1e-3)
    assert em_port.winding_capacitance(resonance, 1.7e-9) == pytest.approx(29e-15, rel=1e-12)
    assert em_port.winding_capacitance(2 * resonance, 1.7e-9) == pytest.approx(29e-15 / 4, rel=1e-12)


def test_capacitance_of_a_parallel_lc_through_the_readers():
    # read at 2 to 3 GHz, the inductance of 1.7 nH across 29 fF is 1.2% high and the capacitance as low
    def parallel_lc(frequency):
        omega = 2 * math.pi * frequency
        return 1j * omega * 1.7e-9 / (1 - omega ** 2 * 1.7e-9 * 29e-15)

    low = em_port.inductance(LOW_BAND, parallel_lc(LOW_BAND)).mean()
    found = em_port.winding_capacitance(em_port.first_resonance(SWEEP, parallel_lc(SWEEP)), low)
    assert found == pytest.approx(29e-15 / 1.012, rel=0.003)


@pytest.mark.parametrize("resonance, inductance_h", [(0.0, 1e-9), (22e9, -1e-9), (math.nan, 1e-9), (22e9, math.inf)])
def test_capacitance_of_a_garbled_figure_fails(resonance, inductance_h):
    with pytest.raises(ValueError):
        em_port.winding_capacitance(resonance, inductance_h)


def test_rise_through_zero_is_no_resonance():
    frequency = np.linspace(10e9, 40e9, 31)
    with pytest.raises(ValueError):
        em_port.first_resonance(frequency, 1j * (frequency - 25e9))


def test_no_resonance_fails():
    frequency = np.linspace(1e9, 3e9, 5)
    with pytest.raises(ValueError):
        em_port.first_resonance(frequency, 1j * frequency)


def test_missing_probe_fails(tmp_path):
    with pytest.raises(OSError):
        em_port.load_wave(tmp_path / "port_voltage.txt")


def test_garbled_probe_fails(tmp_path):
    lines = (FIXTURE / "port_voltage.txt").read_text().splitlines()
    lines[10] = lines[10].replace("e-", "x-")
    (tmp_path / "port_voltage.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        em_port.load_wave(tmp_path / "port_voltage.txt")


def test_truncated_probe_fails(tmp_path):
    lines = (FIXTURE / "port_voltage.txt").read_text().splitlines()[:10]
    (tmp_path / "port_voltage.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        em_port.load_wave(tmp_path / "port_voltage.txt")


# the field solution as its own files give it

def test_field_solution_matches_its_readme():
    time, voltage, current = field_solution()
    impedance = em_port.port_impedance(time, voltage, current, np.array([2e9, 9e9]))
    assert em_port.inductance(np.array([2e9]), impedance[:1])[0] == pytest.approx(1.683e-9, rel=2e-3)
    assert impedance[1].imag / impedance[1].real == pytest.approx(21.23, rel=1e-2)


# the model against the field solution

def test_model_inductance_against_field_solution(tmp_path):
    time, voltage, current = field_solution()
    field = em_port.inductance(LOW_BAND, em_port.port_impedance(time, voltage, current, LOW_BAND))
    frequency, impedance = model_impedance(tmp_path)
    model = np.interp(LOW_BAND, frequency, em_port.inductance(frequency, impedance))
    assert model == pytest.approx(field, rel=INDUCTANCE_TOLERANCE)


def test_model_resonance_against_field_solution(tmp_path):
    time, voltage, current = field_solution()
    field = em_port.first_resonance(SWEEP, em_port.port_impedance(time, voltage, current, SWEEP))
    frequency, impedance = model_impedance(tmp_path)
    model = em_port.first_resonance(frequency, impedance)
    assert model == pytest.approx(field, rel=RESONANCE_TOLERANCE)


def test_model_capacitance_against_field_solution(tmp_path):
    time, voltage, current = field_solution()
    field_low = em_port.inductance(LOW_BAND, em_port.port_impedance(time, voltage, current, LOW_BAND)).mean()
    field_resonance = em_port.first_resonance(SWEEP, em_port.port_impedance(time, voltage, current, SWEEP))
    field = em_port.winding_capacitance(field_resonance, field_low)
    frequency, impedance = model_impedance(tmp_path)
    model_low = np.interp(LOW_BAND, frequency, em_port.inductance(frequency, impedance)).mean()
    model = em_port.winding_capacitance(em_port.first_resonance(frequency, impedance), model_low)
    line = (f"winding capacitance: model {model * 1e15:.1f} fF, field solution {field * 1e15:.1f} fF, "
            f"model {100 * (model / field - 1):+.1f}%")
    print(line)
    assert model == pytest.approx(field, rel=CAPACITANCE_TOLERANCE), line
