import functools
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "doc" / "xfmr_em.txt"
sys.path.insert(0, str(ROOT / "flow" / "em"))

import figures  # noqa: E402
import lumped  # noqa: E402

KINDS = ("l_p", "l_s", "k", "l_cm_p", "l_cm_s", "q_p", "q_s")
UNITS = {"l": "nH", "k": "", "q": "", "srf": "GHz"}

# comparisons that miss their tolerance, each with its figures (make em on the layout of the table's commit)
MISSES = {
    ("unavar_xfmr_in", "l_cm_p_50g"): "model 12.6% below the solution, near the common mode's own resonance (62 GHz)",
    ("unavar_xfmr_in", "l_cm_s_50g"): "model 12.8% below the solution, near the common mode's own resonance",
    ("unavar_xfmr_mid", "l_cm_p_40g"): "model 10.2% below the solution, near the common mode's own resonance",
    ("unavar_xfmr_mid", "l_cm_s_40g"): "model 10.5% below the solution, near the common mode's own resonance",
}


@functools.lru_cache(maxsize=None)
def solutions():
    return figures.read_table(TABLE)


def compared():
    """Every figure of the committed table, transformer by transformer, self-resonances apart."""
    cases = []
    for name, found in sorted(solutions().items()):
        for figure in found:
            if not figures.kind(figure).startswith("srf_"):
                cases.append(comparison(name, figure))
    return cases


def comparison(name, figure):
    if (name, figure) not in MISSES:
        return pytest.param(name, figure, id=f"{name}-{figure}")
    reason = f"{name} {figure}: {MISSES[name, figure]}"
    return pytest.param(name, figure, id=f"{name}-{figure}",
                        marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason))


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    found = {}

    def run(name, loss=1, strip=lumped.STRIP_OHMS):
        if (name, loss, strip) not in found:
            folder = tmp_path_factory.mktemp(f"{name}_loss{loss}")
            frequency, z = lumped.model_impedance(lumped.PREFIXES[name], folder, loss=loss, strip=strip)
            found[name, loss, strip] = figures.figures(frequency, z)
        return found[name, loss, strip]
    return run


def shown(figure, value):
    unit = UNITS[figure.split("_")[0]]
    return f"{value:.4g} {unit}".rstrip()


def test_table_holds_the_three_transformers():
    assert sorted(solutions()) == sorted(figures.TRANSFORMERS)


@pytest.mark.parametrize("name", figures.TRANSFORMERS)
def test_table_holds_every_figure_from_2_ghz_up(name):
    # every kind at every comparison frequency from the lowest up to the table's own ceiling
    found = solutions().get(name, {})
    tabulated = sorted({figures.frequency_of(figure) for figure in found if figures.frequency_of(figure)})
    assert tabulated and tabulated[0] == figures.FREQUENCIES[0], f"{name} in {TABLE.name}"
    assert tabulated == [where for where in figures.FREQUENCIES if where <= tabulated[-1]]
    assert figures.CENTRE in tabulated
    for where in tabulated:
        for base in KINDS:
            assert f"{base}_{figures.label(where)}" in found, f"{name} {base} at {where / 1e9:g} GHz"
    for winding in ("p", "s"):
        assert f"srf_{winding}" in found or f"srf_{winding}_above" in found


@pytest.mark.parametrize("name, figure", compared())
def test_model_against_solution(model, name, figure):
    solved = solutions()[name][figure]
    found = model(name)
    mode, limit = figures.tolerance(figure)
    line = f"{name} {figure}: solution {shown(figure, solved)}"
    assert figure in found, f"{line}, model none (its own resonance lies below this frequency)"
    modelled = found[figure]
    line += f", model {shown(figure, modelled)}, held to {limit:g}{'' if mode == 'abs' else ' relative'}"
    print(line)
    assert figures.within(figure, modelled, solved), line


@pytest.mark.parametrize("name", figures.TRANSFORMERS)
@pytest.mark.parametrize("figure", ["srf_p", "srf_s"])
def test_model_resonance_against_solution(model, name, figure):
    """A resonance within the sweep is held to 10%; one above the sweep only bounds the model's from below."""
    if (name, figure) in MISSES:
        pytest.xfail(f"{name} {figure}: {MISSES[name, figure]}")
    solved = solutions()[name]
    modelled = model(name)
    line = (f"{name} {figure}: solution {'above ' if figure not in solved else ''}"
            f"{solved.get(figure, solved.get(figure + '_above')):.4g} GHz, model "
            f"{'above ' if figure not in modelled else ''}{modelled.get(figure, modelled.get(figure + '_above')):.4g} GHz")
    print(line)
    assert figures.resonance_within(figure, solved, modelled), line


# the specification's loss set: the same windings, their q at 24.125 GHz set to 12

@pytest.mark.parametrize("name", figures.TRANSFORMERS)
def test_specification_loss_gives_q_of_12(model, name):
    # the windings alone, without the field solutions' port strips
    centre = figures.label(figures.CENTRE)
    found = model(name, loss=0, strip=0)
    for winding in ("p", "s"):
        # the series branch is set to 12; the winding's capacitance lowers what its ends show by the square of the
        # band over the self-resonance (below the sweep's top where the resonance lies above it), and the silicon
        # under it by a little more
        resonance = found.get(f"srf_{winding}", found.get(f"srf_{winding}_above"))
        lowest = 12 * (1 - (figures.CENTRE / 1e9 / resonance) ** 2) * 0.98
        quality = found[f"q_{winding}_{centre}"]
        assert lowest <= quality <= 12, f"{name} {winding}: Q {quality:.3g} at its ends, at least {lowest:.3g}"


@pytest.mark.parametrize("name", figures.TRANSFORMERS)
def test_specification_loss_keeps_the_inductance(model, name):
    centre = figures.label(figures.CENTRE)
    own, specified = model(name), model(name, loss=0)
    for figure in (f"l_p_{centre}", f"l_s_{centre}", f"k_{centre}"):
        assert specified[figure] == pytest.approx(own[figure], rel=0.005), f"{name} {figure}"
