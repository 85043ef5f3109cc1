import functools
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "doc" / "xfmr_em.txt"
sys.path.insert(0, str(ROOT / "flow" / "em"))

import figures  # noqa: E402
import lumped  # noqa: E402

# the lumped model against the field solutions
INDUCTANCE_TOLERANCE = 0.05
COUPLING_TOLERANCE = 0.03
COMMON_TOLERANCE = 0.15
RESONANCE_TOLERANCE = 0.10

BANDS = ("5g", "24.125g")
COMPARED = tuple(f"{kind}_{band}" for band in BANDS for kind in ("l_p", "l_s", "k", "l_cm_p", "l_cm_s")) + (
    "srf_p", "srf_s")
QUALITY = tuple(f"q_{winding}_{band}" for band in BANDS for winding in ("p", "s"))
UNITS = {"l": "nH", "k": "", "srf": "GHz"}

# comparisons that miss their tolerance, each with its figures (make em on the layout of commit 726aae9)
# the output windings couple more in the model at 5 GHz, and the model leaves out the capacitance of
# the solutions' ring and port strips, so its output self-resonance is above the sweep
MISSES = {
    ("unavar_xfmr_out", "k_5g"): "model 0.662, solution 0.6215",
    ("unavar_xfmr_out", "srf_p"): "model above 80 GHz, solution 75.79 GHz",
    ("unavar_xfmr_out", "srf_s"): "model above 80 GHz, solution 75.26 GHz",
}


def comparison(name, figure):
    if (name, figure) not in MISSES:
        return pytest.param(name, figure)
    reason = f"{name} {figure}: {MISSES[name, figure]}"
    return pytest.param(name, figure, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason))


@functools.lru_cache(maxsize=None)
def solutions():
    return figures.read_table(TABLE)


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    found = {}

    def run(name):
        if name not in found:
            frequency, z = lumped.model_impedance(lumped.PREFIXES[name], tmp_path_factory.mktemp(name))
            found[name] = figures.figures(frequency, z)
        return found[name]
    return run


def test_table_holds_the_three_transformers():
    assert sorted(solutions()) == sorted(figures.TRANSFORMERS)


@pytest.mark.parametrize("name", figures.TRANSFORMERS)
def test_table_holds_every_figure(name):
    found = sorted(figure.removesuffix("_above") for figure in solutions().get(name, {}))
    assert found == sorted(COMPARED + QUALITY), f"{name} in {TABLE.name}"


def shown(figure, value):
    unit = UNITS[figure.split("_")[0]]
    return f"{value:.4g} {unit}".rstrip()


@pytest.mark.parametrize("name, figure", [comparison(name, figure)
                                          for name in figures.TRANSFORMERS for figure in COMPARED])
def test_model_against_solution(model, name, figure):
    if figure.startswith("srf_"):
        return resonance_against_solution(model(name), solutions()[name], name, figure)
    solved = solutions()[name][figure]
    modelled = model(name)[figure]
    line = f"{name} {figure}: model {shown(figure, modelled)}, solution {shown(figure, solved)}"

    # the model's q is the specification's 12 at 24.125 GHz, so it is shown beside the solution's, not held to it
    if figure.startswith(("l_p_", "l_s_")):
        quality = "q_" + figure[2:]
        line += f" (Q model {model(name)[quality]:.3g}, solution {solutions()[name][quality]:.3g})"
    print(line)

    if figure.startswith("k_"):
        assert modelled == pytest.approx(solved, abs=COUPLING_TOLERANCE), line
    elif figure.startswith("l_cm_"):
        assert modelled == pytest.approx(solved, rel=COMMON_TOLERANCE), line
    else:
        assert modelled == pytest.approx(solved, rel=INDUCTANCE_TOLERANCE), line


def resonance_against_solution(modelled, solved, name, figure):
    """A resonance within the sweep is held to 10%; one above the sweep only bounds the model's from below."""
    bound = figure + "_above"
    if figure in solved:
        line = f"{name} {figure}: solution {solved[figure]:.4g} GHz"
        assert figure in modelled, f"{line}, model above {modelled[bound]:.4g} GHz"
        print(f"{line}, model {modelled[figure]:.4g} GHz")
        assert modelled[figure] == pytest.approx(solved[figure], rel=RESONANCE_TOLERANCE), line
        return
    lowest = solved[bound] * (1 - RESONANCE_TOLERANCE)
    line = f"{name} {figure}: solution above {solved[bound]:.4g} GHz"
    found = modelled.get(figure, modelled.get(bound))
    print(f"{line}, model {'at' if figure in modelled else 'above'} {found:.4g} GHz")
    assert found >= lowest, line
