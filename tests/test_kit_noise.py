import os
import re
import shutil
import subprocess

import pytest

BOLTZMANN = 1.380649e-23
HERE = os.path.dirname(os.path.abspath(__file__))
LOAD_OHM = 1e6


def run_deck(tmp_path):
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice")
    assert os.path.isdir(kit), "the IHP SG13G2 kit is missing under PDK_ROOT"
    assert shutil.which("ngspice"), "ngspice is not installed"
    with open(os.path.join(HERE, "cases", "resistor_noise.sp")) as handle:
        deck = handle.read().replace("@MODELS@", os.path.join(kit, "models"))
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(f"osdi '{os.path.join(kit, 'osdi', 'r3_cmc.osdi')}'\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    for name in ("r_rppd", "r_rhigh", "sv_rppd", "sv_rhigh"):
        assert name in values, f"{name} missing from the ngspice output"
    return {name: float(value) for name, value in values.items()}


@pytest.mark.parametrize("kind", ["rppd", "rhigh"])
def test_kit_resistor_makes_thermal_noise(tmp_path, kind):
    values = run_deck(tmp_path)
    resistance = values[f"r_{kind}"]
    seen = resistance * LOAD_OHM / (resistance + LOAD_OHM)
    expected = 4 * BOLTZMANN * (27 + 273.15) * seen
    assert values[f"sv_{kind}"] == pytest.approx(expected, rel=0.05)
