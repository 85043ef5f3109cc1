import functools
import math
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "flow" / "em"))

import filaments as xf  # noqa: E402

AMPLIFIER = HERE.parent / "spice" / "unavar.sp"
XFMR = HERE.parent / "spice" / "unavar_xfmr.sp"
HALVES = HERE / "cases" / "xfmr_halves.sp"
KNOWN_HALVES = HERE / "cases" / "xfmr_known_halves.sp"
GEOMETRY_CASE = HERE / "cases" / "xfmr_geometry.sp"

TRANSFORMERS = ("tin", "tmid", "tout")
MU0 = 4e-7 * math.pi

# the model against the filament sum
COUPLING_TOLERANCE = 0.05
COMMON_TOLERANCE = 0.15
INDUCTANCE_TOLERANCE = 0.05

LABELS = {
    "l_diff_p": "primary inductance",
    "l_diff_s": "secondary inductance",
    "k_half_p": "primary half coupling at the pins",
    "k_half_s": "secondary half coupling at the pins",
    "k": "coupling between the windings",
    "k_pa_sa": "primary a with secondary a",
    "k_pa_sb": "primary a with secondary b",
    "k_pb_sa": "primary b with secondary a",
    "k_pb_sb": "primary b with secondary b",
    "l_cm_p": "primary common mode",
    "l_cm_s": "secondary common mode",
}


def shown(name, value):
    return f"{value * 1e12:.1f} pH" if name.startswith("l_") else f"{value:+.3f}"


def straight(*corners):
    corners = np.asarray(corners, dtype=float)
    return corners[:-1], corners[1:]


def polygon(radius, sides, height=0.0):
    angle = 2 * math.pi * np.arange(sides + 1) / sides
    corners = np.column_stack([radius * np.cos(angle), radius * np.sin(angle), np.full(sides + 1, height)])
    return corners[:-1], corners[1:]


def elliptic(modulus):
    """Complete elliptic integrals K and E by the arithmetic-geometric mean."""
    a, b, c = 1.0, math.sqrt(1 - modulus ** 2), modulus
    total, power = c ** 2 / 2, 0.5
    while abs(c) > 1e-15:
        a, b, c = (a + b) / 2, math.sqrt(a * b), (a - b) / 2
        power *= 2
        total += power * c ** 2
    first = math.pi / (2 * a)
    return first, first * (1 - total)


def coaxial_loops(radius1, radius2, distance):
    """Maxwell's mutual inductance of two coaxial circles, sizes in um."""
    modulus = math.sqrt(4 * radius1 * radius2 / ((radius1 + radius2) ** 2 + distance ** 2))
    first, second = elliptic(modulus)
    return MU0 * math.sqrt(radius1 * radius2) * 1e-6 * ((2 / modulus - modulus) * first - 2 / modulus * second)


def interstage(**changes):
    """The interstage transformer's drawn sizes, with a gap and leads of the tests' own."""
    geometry = {"turns_p": 1, "outer_p": 207, "width_p": 11.5, "space_p": 3, "turns_s": 1, "outer_s": 178,
                "width_s": 15.5, "space_s": 3, "stacked": 0, "gap": 10, "lead_p": 30, "lead_s": 30}
    geometry.update(changes)
    return geometry


# straight filaments against closed forms

def test_parallel_filaments_against_grover():
    length, distance = 100.0, 5.0
    ratio = length / distance
    grover = 2e-13 * length * (math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)
    start1, end1 = straight((0, 0, 0), (length, 0, 0))
    start2, end2 = straight((0, distance, 0), (length, distance, 0))
    assert xf.parallel_mutual(start1, end1, start2, end2)[0] == pytest.approx(grover, rel=1e-12)
    assert xf.inclined_mutual(start1, end1, start2, end2)[0] == pytest.approx(grover, rel=1e-5)


def test_reversed_filament_flips_the_sign():
    start1, end1 = straight((0, 0, 0), (80, 0, 0))
    start2, end2 = straight((20, 6, 2), (130, 6, 2))
    forward = xf.parallel_mutual(start1, end1, start2, end2)[0]
    assert forward > 0
    assert xf.parallel_mutual(start1, end1, end2, start2)[0] == pytest.approx(-forward, rel=1e-12)
    start2, end2 = straight((10, 6, 2), (60, 56, 2))
    forward = xf.inclined_mutual(start1, end1, start2, end2)[0]
    assert forward > 0
    assert xf.inclined_mutual(start1, end1, end2, start2)[0] == pytest.approx(-forward, rel=1e-9)


@pytest.mark.parametrize("angle", [math.pi / 4, math.pi / 2 - 0.01, 3 * math.pi / 4])
def test_filaments_meeting_at_an_angle_against_grover(angle):
    first, second = 70.0, 40.0
    apart = math.sqrt(first ** 2 + second ** 2 - 2 * first * second * math.cos(angle))
    grover = 2e-13 * math.cos(angle) * (first * math.atanh(second / (first + apart))
                                        + second * math.atanh(first / (second + apart)))
    start1, end1 = straight((0, 0, 0), (first, 0, 0))
    start2, end2 = straight((0, 0, 0), (second * math.cos(angle), second * math.sin(angle), 0))
    assert xf.inclined_mutual(start1, end1, start2, end2)[0] == pytest.approx(grover, rel=1e-4)
    assert xf.inclined_mutual(start2, end2, start1, end1)[0] == pytest.approx(grover, rel=1e-4)


def test_bar_of_filaments_against_grover():
    # grover's straight bar of rectangular section (Inductance Calculations),
    # 0.2 l (ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l) nH with l in mm, is 0.4849 nH for 500 by 10 by 3 um
    length, width, thickness = 500.0, 10.0, 3.0
    grover = 2e-13 * length * (math.log(2 * length / (width + thickness)) + 0.5
                               + 0.2235 * (width + thickness) / length)
    assert grover == pytest.approx(0.4849e-9, rel=1e-3)
    centreline = np.array([[0.0, 0.0], [length / 2, 0.0], [length, 0.0]])
    start, end, gmd, piece, path = xf.trace_filaments(centreline, width, (0.0, thickness), 12, 4)
    assert len(start) == 2 * 12 * 4
    summed = xf.partial_matrix(start, end, gmd, path).sum() / (12 * 4) ** 2
    assert summed == pytest.approx(grover, rel=2e-3)


def test_ring_against_maxwell():
    # maxwell's ring of round wire, uniform current: mu0 r (ln(8 r / a) - 7/4)
    radius, wire = 100.0, 1.0
    maxwell = MU0 * radius * 1e-6 * (math.log(8 * radius / wire) - 1.75)
    start, end = polygon(radius, 128)
    matrix = xf.partial_matrix(start, end, np.full(128, wire * math.exp(-0.25)), np.zeros(128))
    assert matrix.sum() == pytest.approx(maxwell, rel=2e-3)


def test_coaxial_loops_against_maxwell():
    start1, end1 = polygon(100.0, 128, 13.13)
    start2, end2 = polygon(80.0, 128, 7.83)
    start, end = np.vstack([start1, start2]), np.vstack([end1, end2])
    path = np.repeat([0, 1], 128)
    matrix = xf.partial_matrix(start, end, np.full(256, 0.5), path)
    mutual = matrix[:128, 128:].sum()
    assert mutual == pytest.approx(coaxial_loops(100.0, 80.0, 5.3), rel=2e-3)
    assert mutual == pytest.approx(matrix[128:, :128].sum(), rel=1e-12)


# the drawn arrangement

@pytest.mark.parametrize("turns", [1, 2])
def test_winding_path_is_counterclockwise_and_closed_by_its_gap(turns):
    points, tap = xf.winding_path(turns, 200, 10, 3, 10)
    assert points[0] == pytest.approx([5, -95])
    assert points[-1] == pytest.approx([-5, -95])
    x, y = points[:, 0], points[:, 1]
    assert np.sum(x[:-1] * y[1:] - x[1:] * y[:-1]) > 0
    lead = xf.lead_path(points, tap, 30)
    if turns == 1:
        assert points[tap] == pytest.approx([0, 95])
        assert lead[1] == pytest.approx([0, 125])
    else:
        assert points[tap] == pytest.approx([0, -82])
        assert lead[1] == pytest.approx([0, -112])
        assert points[5:7] == pytest.approx(np.array([[6.5, 95], [-6.5, 82]]))
        assert points[16:18] == pytest.approx(np.array([[6.5, 82], [-6.5, 95]]))


@pytest.mark.parametrize("turns, gap", [(3, 10), (1, 0), (1, 90), (2, -4)])
def test_undrawn_winding_fails(turns, gap):
    with pytest.raises(ValueError):
        xf.winding_path(turns, 200, 10, 3, gap)


def test_half_couplings_of_the_arrangement():
    # a one-turn loop's halves couple slightly negatively, a two-turn symmetric winding's at about 0.5
    geometry = interstage(turns_p=2, outer_p=170, width_p=15, outer_s=240)
    two_turn, one_turn = xf.half_coupling_without_leads(xf.branch_matrix(geometry))
    print(f"half coupling without the leads: two turns {two_turn:+.4f}, one turn {one_turn:+.4f}")
    assert 0.45 < two_turn < 0.58
    assert -0.06 < one_turn < -0.01


def test_reversed_secondary_flips_the_couplings():
    geometry = interstage()
    start, end, gmd, path, branch = xf.transformer_filaments(geometry, 3, 1)
    forward = xf.figures(xf.port_matrix(xf.branch_inductance(start, end, gmd, path, branch, 3)))
    secondary = branch >= 3
    start[secondary], end[secondary] = end[secondary], start[secondary].copy()
    reversed_ = xf.figures(xf.port_matrix(xf.branch_inductance(start, end, gmd, path, branch, 3)))
    assert forward["k"] > 0.3
    for name in ("k", "k_pa_sa", "k_pa_sb", "k_pb_sa", "k_pb_sb"):
        assert reversed_[name] == pytest.approx(-forward[name], rel=1e-9)
    for name in ("k_half_p", "k_half_s", "l_cm_p", "l_cm_s", "l_diff_p", "l_diff_s"):
        assert reversed_[name] == pytest.approx(forward[name], rel=1e-9)


def test_series_and_common_mode_are_the_energy_of_their_currents():
    geometry = interstage(turns_p=2, outer_p=230, lead_p=20, lead_s=40)
    start, end, gmd, path, branch = xf.transformer_filaments(geometry, 3, 1)
    matrix = xf.partial_matrix(start, end, gmd, path)
    branches = xf.branch_inductance(start, end, gmd, path, branch, 3)
    found = xf.figures(xf.port_matrix(branches))

    def energy(currents):
        weights = np.array(currents)[branch] / 3
        return weights @ matrix @ weights

    assert found["l_diff_p"] == pytest.approx(energy([1, 1, 0, 0, 0, 0]), rel=1e-9)
    assert found["l_diff_s"] == pytest.approx(energy([0, 0, 0, 1, 1, 0]), rel=1e-9)
    assert found["l_cm_p"] == pytest.approx(energy([0.5, -0.5, 1, 0, 0, 0]), rel=1e-9)
    assert found["l_cm_s"] == pytest.approx(energy([0, 0, 0, 0.5, -0.5, 1]), rel=1e-9)
    a, b, lead = branches[0, 0], branches[1, 1], branches[2, 2]
    by_formula = (a + b - 2 * branches[0, 1]) / 4 + lead + branches[0, 2] - branches[1, 2]
    assert found["l_cm_p"] == pytest.approx(by_formula, rel=1e-9)
    mutual = branches[:2, 3:5].sum()
    assert found["k"] == pytest.approx(mutual / math.sqrt(found["l_diff_p"] * found["l_diff_s"]), rel=1e-9)


def test_figures_of_a_known_matrix():
    port = np.array([
        [4.0, 1.0, 1.2, 0.4],
        [1.0, 3.0, 0.6, 1.1],
        [1.2, 0.6, 2.0, -0.2],
        [0.4, 1.1, -0.2, 2.5],
    ]) * 1e-10
    found = xf.figures(port)
    assert found["l_diff_p"] == pytest.approx(9e-10)
    assert found["l_diff_s"] == pytest.approx(4.1e-10)
    assert found["k_half_p"] == pytest.approx(1 / math.sqrt(12))
    assert found["k_half_s"] == pytest.approx(-0.2 / math.sqrt(5))
    assert found["k"] == pytest.approx(3.3 / math.sqrt(9 * 4.1))
    assert found["k_pa_sa"] == pytest.approx(1.2 / math.sqrt(8))
    assert found["k_pa_sb"] == pytest.approx(0.4 / math.sqrt(10))
    assert found["k_pb_sa"] == pytest.approx(0.6 / math.sqrt(6))
    assert found["k_pb_sb"] == pytest.approx(1.1 / math.sqrt(7.5))
    assert found["l_cm_p"] == pytest.approx(1.25e-10)
    assert found["l_cm_s"] == pytest.approx(1.225e-10)


@pytest.mark.parametrize("port", [np.eye(3), np.diag([1.0, 1.0, 0.0, 1.0]), np.full((4, 4), np.nan)])
def test_figures_of_a_garbled_matrix_fail(port):
    with pytest.raises(ValueError):
        xf.figures(port)


def test_filament_count_converges():
    geometry = interstage()
    counts = [(3, 1), (xf.ACROSS, xf.THROUGH), (12, 3)]
    found = [xf.figures(xf.port_matrix(xf.branch_matrix(geometry, *count))) for count in counts]
    for name in LABELS:
        print(f"{LABELS[name]}: " + ", ".join(
            f"{shown(name, figures[name])} at {across} by {through}"
            for (across, through), figures in zip(counts, found)))
        if name.startswith("l_"):
            assert found[1][name] == pytest.approx(found[2][name], rel=0.005)
        else:
            assert found[1][name] == pytest.approx(found[2][name], abs=0.002)


# the amplifier's geometry

def test_geometry_of_a_case():
    geometry = xf.read_geometry(GEOMETRY_CASE, "tin")
    assert geometry == {"turns_p": 2, "outer_p": 160, "width_p": 12, "space_p": 4, "turns_s": 1,
                        "outer_s": 150, "width_s": 6.5, "space_s": 3, "stacked": 1, "gap": 12,
                        "lead_p": 25, "lead_s": 35}
    given = xf.instance_parameters(GEOMETRY_CASE, "tin")
    assert given == dict(geometry, q=10)


def test_missing_geometry_fails():
    with pytest.raises(LookupError, match="tmid_gap"):
        xf.read_geometry(GEOMETRY_CASE, "tmid")


def test_instance_of_a_missing_parameter_fails():
    with pytest.raises(LookupError, match="tmid_gap"):
        xf.instance_parameters(GEOMETRY_CASE, "tmid")


def test_missing_instance_fails():
    with pytest.raises(LookupError, match="xtout"):
        xf.instance_parameters(GEOMETRY_CASE, "tout")


def test_garbled_geometry_fails(tmp_path):
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(GEOMETRY_CASE.read_text().replace("tin_outer_p=160", "tin_outer_p=16O"))
    with pytest.raises(ValueError, match="tin_outer_p"):
        xf.read_geometry(garbled, "tin")


@pytest.mark.parametrize("prefix", TRANSFORMERS)
def test_amplifier_instances_carry_the_geometry(prefix):
    given = xf.instance_parameters(AMPLIFIER, prefix)
    values = xf.parameters(AMPLIFIER)
    for name in xf.GEOMETRY[:9]:
        assert given[name] == float(values[f"{prefix}_{name}"])


# the model's halves in ngspice

KNOWN = {
    "l_pa": 200e-12, "l_pb": 260e-12, "l_pl": 15e-12, "l_sa": 150e-12, "l_sb": 120e-12, "l_sl": 25e-12,
    "k_pa_pb": -0.05, "k_pa_pl": 0.03, "k_pb_pl": -0.02, "k_sa_sb": 0.45, "k_sa_sl": 0.1, "k_sb_sl": -0.08,
    "k_pa_sa": 0.5, "k_pa_sb": 0.2, "k_pb_sa": 0.15, "k_pb_sb": 0.55, "k_pl_sl": 0.3,
}
KNOWN_ORDER = ("pa", "pb", "pl", "sa", "sb", "sl")


def known_branches():
    inductance = np.array([KNOWN[f"l_{name}"] for name in KNOWN_ORDER])
    coupling = np.eye(6)
    for key, value in KNOWN.items():
        if key.startswith("k_"):
            _, one, other = key.split("_")
            i, j = KNOWN_ORDER.index(one), KNOWN_ORDER.index(other)
            coupling[i, j] = coupling[j, i] = value
    return coupling * np.sqrt(np.outer(inductance, inductance))


def test_known_halves_through_ngspice(tmp_path):
    assert np.all(np.linalg.eigvalsh(known_branches()) > 0)
    frequency, matrices = xf.model_port_matrix(HALVES, KNOWN_HALVES, KNOWN, tmp_path)
    assert frequency == pytest.approx([20e6, 110e6, 200e6])
    expected = xf.port_matrix(known_branches())
    # a half's series resistance across the node capacitances reads as about R^2 C of inductance,
    # 0.1 pH with these values, at every low frequency alike
    for matrix in matrices:
        assert matrix == pytest.approx(expected, rel=2e-3, abs=0.2e-12)
    found = xf.figures(matrices[0])
    for name, value in xf.figures(expected).items():
        assert found[name] == pytest.approx(value, rel=2e-3, abs=1e-3)


def test_halves_with_a_missing_output_fail(tmp_path):
    with pytest.raises(OSError):
        xf.read_halves(tmp_path / "halves.dat")


def known_output(tmp_path):
    xf.model_port_matrix(HALVES, KNOWN_HALVES, KNOWN, tmp_path)
    return (tmp_path / "halves.dat").read_text().splitlines()


def test_halves_with_garbled_output_fail(tmp_path):
    lines = known_output(tmp_path)
    lines[2] = lines[2].replace("e-", "x-", 1)
    (tmp_path / "garbled.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        xf.read_halves(tmp_path / "garbled.dat")


def test_halves_with_swapped_columns_fail(tmp_path):
    lines = known_output(tmp_path)
    lines[0] = lines[0].replace("z12", "z99").replace("z21", "z12").replace("z99", "z21")
    (tmp_path / "swapped.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="header"):
        xf.read_halves(tmp_path / "swapped.dat")


def test_halves_at_one_frequency_fail(tmp_path):
    lines = known_output(tmp_path)
    (tmp_path / "short.dat").write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(ValueError, match="two or more"):
        xf.read_halves(tmp_path / "short.dat")


def test_model_that_does_not_load_fails(tmp_path):
    with pytest.raises(OSError):
        xf.model_port_matrix(HALVES, tmp_path / "nokit_xfmr.sp", KNOWN, tmp_path / "run")


def test_parameter_the_model_does_not_declare_fails(tmp_path):
    with pytest.raises(ValueError, match="gap"):
        xf.model_port_matrix(HALVES, KNOWN_HALVES, dict(KNOWN, gap=10), tmp_path)


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    runs = {}

    def run(prefix):
        if prefix not in runs:
            # the filament sum holds the windings and leads alone in the inductive limit, so the model's terminal
            # paths, ground return, scales calibrated on the field solutions, and crowding and skin sections are
            # left out here
            given = dict(xf.instance_parameters(AMPLIFIER, prefix), terminals=0, ground_lp=0, ground_ls=0, fit=1,
                         trim_p=1, trim_s=1, trim_k=1, crowd_l=0, skin_l=0)
            runs[prefix] = xf.model_port_matrix(HALVES, XFMR, given, tmp_path_factory.mktemp(prefix))
        return runs[prefix]
    return run


# the model stands for the band, where each trace's filaments share its current as the inductive limit does
@functools.lru_cache(maxsize=None)
def filament_sum(prefix):
    return xf.branch_matrix(xf.read_geometry(AMPLIFIER, prefix), shared=True)


@pytest.mark.parametrize("prefix", TRANSFORMERS)
def test_shared_current_stores_less_energy(prefix):
    geometry = xf.read_geometry(AMPLIFIER, prefix)
    uniform = xf.figures(xf.port_matrix(xf.branch_matrix(geometry)))
    shared = xf.figures(xf.port_matrix(filament_sum(prefix)))
    for name in ("l_diff_p", "l_diff_s", "l_cm_p", "l_cm_s"):
        assert 0.7 * uniform[name] < shared[name] < uniform[name], name


@pytest.mark.parametrize("prefix", TRANSFORMERS)
def test_model_matrix_is_flat_at_low_frequency(model, prefix):
    frequency, matrices = model(prefix)
    low, high = matrices[0], matrices[-1]
    scale = np.abs(low).max()
    print(f"{prefix}: largest change of the model's matrix from {frequency[0] / 1e6:.0f} to "
          f"{frequency[-1] / 1e6:.0f} MHz is {np.abs(high - low).max() / scale:.1e} of its largest term")
    assert np.abs(high - low).max() < 1e-3 * scale
    assert np.abs(low - low.T).max() < 1e-6 * scale


# the model against the filament sum

@pytest.mark.parametrize("prefix", TRANSFORMERS)
def test_filament_sum_of_each_transformer(model, prefix):
    branches = filament_sum(prefix)
    summed = xf.figures(xf.port_matrix(branches))
    modelled = xf.figures(model(prefix)[1][0])
    for name in ("l_diff_p", "l_diff_s"):
        print(f"{prefix} {LABELS[name]}: model {shown(name, modelled[name])}, "
              f"filament sum {shown(name, summed[name])}")
    bare = branches / np.sqrt(np.outer(np.diag(branches), np.diag(branches)))
    print(f"{prefix} filament sum without the leads: half coupling {bare[0, 1]:+.3f} and {bare[3, 4]:+.3f}, "
          f"halves of different windings {bare[0, 3]:+.3f}, {bare[0, 4]:+.3f}, {bare[1, 3]:+.3f}, "
          f"{bare[1, 4]:+.3f}, leads {branches[2, 2] * 1e12:.1f} and {branches[5, 5] * 1e12:.1f} pH")
    assert 0.1e-9 < summed["l_diff_p"] < 2e-9
    assert 0.1e-9 < summed["l_diff_s"] < 2e-9
    assert 0.3 < summed["k"] < 0.9


# the model's halves can be read only at its pins, so the filament sum's are read there too, leads and all
COMPARED = ("l_diff_p", "l_diff_s", "k_half_p", "k_half_s", "k", "k_pa_sa", "k_pa_sb", "k_pb_sa", "k_pb_sb",
            "l_cm_p", "l_cm_s")

# comparisons that miss their tolerance, each with its figures; none since the halves come from the geometry
MISSES = {}


def comparison(prefix, name):
    if (prefix, name) not in MISSES:
        return pytest.param(prefix, name)
    reason = f"{prefix} {LABELS[name]}: {MISSES[prefix, name]}"
    return pytest.param(prefix, name, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason))


@pytest.mark.parametrize("prefix, name", [comparison(prefix, name) for prefix in TRANSFORMERS for name in COMPARED])
def test_model_against_filament_sum(model, prefix, name):
    summed = xf.figures(xf.port_matrix(filament_sum(prefix)))[name]
    modelled = xf.figures(model(prefix)[1][0])[name]
    line = f"{prefix} {LABELS[name]}: model {shown(name, modelled)}, filament sum {shown(name, summed)}"
    print(line)
    if name.startswith("l_diff_"):
        assert modelled == pytest.approx(summed, rel=INDUCTANCE_TOLERANCE), line
    elif name.startswith("l_"):
        assert modelled == pytest.approx(summed, rel=COMMON_TOLERANCE), line
    else:
        assert modelled == pytest.approx(summed, abs=COUPLING_TOLERANCE), line
