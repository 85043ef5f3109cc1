import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURE = ROOT / "tests" / "fixtures" / "kit_em_octagon_2nh"
sys.path.insert(0, str(ROOT / "flow" / "em"))

import figures  # noqa: E402
import lumped  # noqa: E402
import plots  # noqa: E402

TWO_PORT = CASES / "em_two_port.s2p"
SIX_PORT = CASES / "em_six_port.s6p"
NETLIST_CASE = CASES / "em_lumped_netlist.sp"
GRID = np.linspace(1e9, 80e9, 317)


# touchstone

def polar(db, degrees):
    return 10 ** (db / 20) * np.exp(1j * np.radians(degrees))


def test_two_port_in_db():
    frequency, matrices, reference = figures.read_touchstone(TWO_PORT)
    assert frequency == pytest.approx([1e9, 2e9])
    assert reference == 50
    first = np.array([[-0.5, 0.01 * np.exp(-0.25j * math.pi)], [0.1j, 1]])
    second = np.array([[polar(-3, 30), polar(-30, 120)], [polar(-10, -60), polar(-1, -90)]])
    assert np.allclose(matrices[0], first, rtol=1e-4, atol=1e-9)
    assert np.allclose(matrices[1], second, rtol=1e-9, atol=0)


def test_two_port_takes_s21_second():
    _, matrices, _ = figures.read_touchstone(TWO_PORT)
    assert abs(matrices[0][1, 0]) == pytest.approx(0.1, rel=1e-9)
    assert abs(matrices[0][0, 1]) == pytest.approx(0.01, rel=1e-9)


def test_six_port_in_real_and_imaginary_parts():
    frequency, matrices, reference = figures.read_touchstone(SIX_PORT)
    assert frequency == pytest.approx([5e9, 6e9])
    assert reference == 50
    index = 10 * np.arange(1, 7)[:, None] + np.arange(1, 7)[None, :]
    expected = index / 100 - 1j * index / 1000
    assert np.allclose(matrices[0], expected, rtol=1e-12, atol=0)
    assert np.allclose(matrices[1], expected / 2, rtol=1e-12, atol=0)


def without_option(text):
    return "\n".join(line for line in text.splitlines() if not line.startswith("#")) + "\n"


def garbled(text):
    lines = text.splitlines()
    lines[-1] = lines[-1].rstrip() + "x"
    return "\n".join(lines) + "\n"


def one_number_short(text):
    lines = text.splitlines()
    lines[-1] = lines[-1].rsplit(None, 1)[0]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("case", [TWO_PORT, SIX_PORT], ids=["s2p", "s6p"])
@pytest.mark.parametrize("spoil", [without_option, garbled, one_number_short])
def test_spoilt_touchstone_fails(tmp_path, case, spoil):
    spoilt = tmp_path / case.name
    spoilt.write_text(spoil(case.read_text()))
    with pytest.raises(ValueError):
        figures.read_touchstone(spoilt)


def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(OSError):
        figures.read_touchstone(tmp_path / "unavar_xfmr_mid.s6p")


# s to z

def test_shunt_resistor_from_s():
    scattering = np.array([[[-0.5, 0.5], [0.5, -0.5]]])
    assert np.allclose(figures.impedance(scattering, 50.0), 25.0, rtol=1e-12)


def test_one_way_two_port_from_s():
    z = np.array([[60 + 5j, 20 - 3j], [45 + 1j, 80 + 12j]])
    unit = np.eye(2)
    scattering = (z - 50 * unit) @ np.linalg.inv(z + 50 * unit)
    assert np.allclose(figures.impedance(scattering[None], 50.0)[0], z, rtol=1e-12)


# an analytic six-port: two windings of two coupled halves each, no leads

HALF_P, HALF_S = 0.25e-9, 0.18e-9
HALVES_P, HALVES_S = -0.01e-9, -0.008e-9
SIDE, CROSS = 0.09e-9, 0.03e-9
RESISTANCE_P, RESISTANCE_S = 1.5, 1.2
CAPACITANCE_P, CAPACITANCE_S = 14.7e-15, 15.0e-15
TAP = 5e-15

L_P = 2 * HALF_P + 2 * HALVES_P
L_S = 2 * HALF_S + 2 * HALVES_S
MUTUAL = 2 * SIDE + 2 * CROSS
R_P, R_S = 2 * RESISTANCE_P, 2 * RESISTANCE_S


def six_port(frequency, across_p=CAPACITANCE_P, across_s=0.0):
    """Z of the windings from their nodal admittance, branches p1-pct, pct-p2, s1-sct, sct-s2."""
    inductance = np.array([[HALF_P, HALVES_P, SIDE, CROSS], [HALVES_P, HALF_P, CROSS, SIDE],
                           [SIDE, CROSS, HALF_S, HALVES_S], [CROSS, SIDE, HALVES_S, HALF_S]])
    resistance = np.diag([RESISTANCE_P, RESISTANCE_P, RESISTANCE_S, RESISTANCE_S])
    incidence = np.array([[1, 0, -1, 0, 0, 0], [0, -1, 1, 0, 0, 0],
                          [0, 0, 0, 1, 0, -1], [0, 0, 0, 0, -1, 1]], dtype=float)

    # a capacitor across each winding, and one from each tap to ground, which no figure's currents reach
    capacitance = np.diag([across_p, across_p, TAP, across_s, across_s, TAP])
    capacitance[0, 1] = capacitance[1, 0] = -across_p
    capacitance[3, 4] = capacitance[4, 3] = -across_s

    z = []
    for omega in 2 * math.pi * np.asarray(frequency):
        admittance = incidence.T @ np.linalg.inv(resistance + 1j * omega * inductance) @ incidence
        z.append(np.linalg.inv(admittance + 1j * omega * capacitance))
    return np.array(z)


def closed_form(where):
    """Primary, secondary and transfer impedance with the capacitor across the primary alone."""
    omega = 2 * math.pi * where
    winding = R_P + 1j * omega * L_P
    across = 1 / (1j * omega * CAPACITANCE_P)
    primary = 1 / (1 / winding + 1 / across)
    secondary = R_S + 1j * omega * L_S + (omega * MUTUAL) ** 2 / (winding + across)
    transfer = 1j * omega * MUTUAL * across / (winding + across)
    return primary, secondary, transfer


@pytest.fixture(scope="module")
def analytic():
    return figures.figures(GRID, six_port(GRID))


@pytest.mark.parametrize("where", [5e9, 24.125e9, 40e9])
def test_differential_figures_of_the_analytic_six_port(analytic, where):
    label = f"{where / 1e9:g}g"
    primary, secondary, transfer = closed_form(where)
    omega = 2 * math.pi * where
    assert analytic[f"l_p_{label}"] == pytest.approx(primary.imag / omega * 1e9, rel=1e-3)
    assert analytic[f"l_s_{label}"] == pytest.approx(secondary.imag / omega * 1e9, rel=1e-3)
    assert analytic[f"q_p_{label}"] == pytest.approx(primary.imag / primary.real, rel=1e-3)
    assert analytic[f"q_s_{label}"] == pytest.approx(secondary.imag / secondary.real, rel=1e-3)
    assert analytic[f"k_{label}"] == pytest.approx(transfer.imag / math.sqrt(primary.imag * secondary.imag), abs=1e-3)


def test_low_frequency_figures_of_the_analytic_six_port(analytic):
    # at 5 GHz the capacitor across the primary raises its inductance by 0.7%, the secondary's by 0.2%
    # and the coupling by 0.0015
    assert analytic["l_p_5g"] == pytest.approx(L_P * 1e9, rel=0.01)
    assert analytic["l_s_5g"] == pytest.approx(L_S * 1e9, rel=0.004)
    assert analytic["k_5g"] == pytest.approx(MUTUAL / math.sqrt(L_P * L_S), abs=0.005)
    assert analytic["q_p_5g"] == pytest.approx(2 * math.pi * 5e9 * L_P / R_P, rel=0.02)


@pytest.mark.parametrize("label", ["2g", "5g", "24.125g"])
def test_common_mode_of_the_analytic_six_port(analytic, label):
    assert analytic[f"l_cm_p_{label}"] == pytest.approx((HALF_P - HALVES_P) / 2 * 1e9, rel=1e-3)
    assert analytic[f"l_cm_s_{label}"] == pytest.approx((HALF_S - HALVES_S) / 2 * 1e9, rel=1e-3)


def test_swapped_secondary_flips_the_coupling(analytic):
    order = [0, 1, 2, 4, 3, 5]
    swapped = figures.figures(GRID, six_port(GRID)[:, order][:, :, order])
    for label in ("5g", "24.125g"):
        assert analytic[f"k_{label}"] > 0.5
        assert swapped[f"k_{label}"] == pytest.approx(-analytic[f"k_{label}"], rel=1e-9)
        assert swapped[f"l_s_{label}"] == pytest.approx(analytic[f"l_s_{label}"], rel=1e-9)


@pytest.mark.parametrize("winding, across_p, across_s, inductance",
                         [("p", CAPACITANCE_P, 0.0, L_P), ("s", 0.0, CAPACITANCE_S, L_S)])
def test_self_resonance_of_each_winding(winding, across_p, across_s, inductance):
    # the other winding, open and with no capacitor across it, carries no current
    found = figures.figures(GRID, six_port(GRID, across_p, across_s))
    expected = 1 / (2 * math.pi * math.sqrt(inductance * (across_p + across_s))) / 1e9
    assert found[f"srf_{winding}"] == pytest.approx(expected, rel=1e-3)


def test_winding_without_resonance_in_the_sweep_gets_a_bound():
    low = GRID[GRID <= 40e9]
    found = figures.figures(low, six_port(low))
    assert "srf_p" not in found and "srf_s" not in found
    assert found["srf_p_above"] == found["srf_s_above"] == pytest.approx(low[-1] / 1e9)


def test_rise_without_resonance_fails():
    low = GRID[GRID <= 40e9]
    with pytest.raises(ValueError, match="self-resonance"):
        figures.first_resonance(low, six_port(low)[:, 0, 0])


@pytest.mark.parametrize("spoil", ["shape", "length", "nan", "inf"])
def test_garbled_impedance_fails(spoil):
    z = six_port(GRID)
    frequency = GRID
    if spoil == "shape":
        z = z[:, :5, :5]
    elif spoil == "length":
        frequency = GRID[1:]
    else:
        z[100, 2, 3] = {"nan": np.nan, "inf": np.inf}[spoil]
    with pytest.raises(ValueError):
        figures.figures(frequency, z)


def test_figures_stop_short_of_the_lower_resonance():
    # the primary resonates near 60 GHz, so 0.8 of it leaves 48 GHz as the ceiling
    found = figures.figures(GRID, six_port(GRID))
    resonance = found["srf_p"] * 1e9
    tabulated = sorted({figures.frequency_of(name) for name in found if figures.frequency_of(name)})
    assert tabulated == [where for where in figures.FREQUENCIES if where <= figures.RESONANCE_SHARE * resonance]
    assert tabulated[-1] == 40e9 and "l_p_50g" not in found


def test_figures_at_chosen_frequencies():
    found = figures.figures(GRID, six_port(GRID), frequencies=(3e9, 24.125e9))
    assert sorted(name for name in found if name.startswith("l_p_")) == ["l_p_24.125g", "l_p_3g"]


def test_no_frequency_below_the_resonance_fails():
    with pytest.raises(ValueError, match="below"):
        figures.figures(GRID, six_port(GRID), frequencies=(70e9, 80e9))


# tolerances of the comparison

@pytest.mark.parametrize("figure, expected", [
    ("l_p_24.125g", ("rel", 0.02)), ("l_s_20g", ("rel", 0.02)), ("l_s_28g", ("rel", 0.02)),
    ("l_p_16g", ("rel", 0.05)), ("l_s_32g", ("rel", 0.05)), ("k_22g", ("abs", 0.02)), ("k_2g", ("abs", 0.03)),
    ("l_cm_p_5g", ("rel", 0.10)), ("srf_s", ("rel", 0.10)), ("srf_p_above", ("rel", 0.10)),
    ("q_p_24.125g", ("rel", 0.10)), ("q_s_26g", ("rel", 0.20))])
def test_tolerance_of_each_figure(figure, expected):
    assert figures.tolerance(figure) == expected


def test_unknown_figure_has_no_tolerance():
    with pytest.raises(ValueError):
        figures.tolerance("r_p_5g")


def test_within_relative_and_absolute():
    assert figures.within("l_p_24.125g", 1.019, 1.0) and not figures.within("l_p_24.125g", 1.021, 1.0)
    assert figures.within("l_p_5g", 0.951, 1.0) and not figures.within("l_p_5g", 2.0, 1.0)
    assert figures.within("k_5g", 0.629, 0.6) and not figures.within("k_5g", 0.631, 0.6)
    assert not figures.within("k_24.125g", 0.579, 0.6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_deviation_is_taken_in_either_order(order):
    found = {"l_p_5g": 1.0, "l_p_24.125g": 1.0, "k_5g": 0.6, "k_24.125g": 0.6}
    deviations = [("l_p_5g", 1.04), ("l_p_24.125g", 1.01)][::order]
    model = dict(deviations) | {"k_5g": 0.61, "k_24.125g": 0.585}
    worst = figures.worst(found, model)
    # 4% against 5% is 0.8 of its tolerance, 1% against 2% is 0.5; 0.015 against 0.02 is 0.75
    assert worst["l_p"][0] == "l_p_5g" and worst["l_p"][1] == pytest.approx(0.04)
    assert worst["k"][0] == "k_24.125g" and worst["k"][1] == pytest.approx(-0.015) and worst["k"][3]


def test_worst_counts_a_missing_figure_as_a_miss():
    worst = figures.worst({"l_s_40g": 0.5, "l_s_5g": 0.5}, {"l_s_5g": 0.5})
    assert worst["l_s"][0] == "l_s_40g" and worst["l_s"][1] is None and not worst["l_s"][3]


@pytest.mark.parametrize("solved, modelled, expected", [
    ({"srf_p": 60.0}, {"srf_p": 65.9}, True), ({"srf_p": 60.0}, {"srf_p": 66.1}, False),
    ({"srf_p": 60.0}, {"srf_p_above": 80.0}, False), ({"srf_p_above": 80.0}, {"srf_p": 72.5}, True),
    ({"srf_p_above": 80.0}, {"srf_p": 71.5}, False), ({"srf_p_above": 80.0}, {"srf_p_above": 80.0}, True)])
def test_resonance_within(solved, modelled, expected):
    assert figures.resonance_within("srf_p", solved, modelled) == expected


def test_comparison_table_names_each_miss():
    found = {"l_p_5g": 1.0, "l_p_24.125g": 1.0, "srf_p": 60.0, "srf_s_above": 80.0}
    model = {"l_p_5g": 1.2, "l_p_24.125g": 1.0, "srf_p": 61.0, "srf_s_above": 80.0}
    text = figures.comparison_table({"unavar_xfmr_mid": found}, {"unavar_xfmr_mid": model}, "abc1234")
    assert "+20.0% (5 GHz)" in text and "commit abc1234" in text
    rows = text.split("   * - ")[1:]
    assert [row.split("\n")[-2].strip() for row in rows[1:]] == ["- no", "- yes", "- yes"]


# the committed table

ROWS = {"unavar_xfmr_mid": {"l_p_5g": 0.4012345, "k_24.125g": 0.6891, "srf_p": 63.25},
        "unavar_xfmr_out": {"l_p_5g": 0.55, "l_cm_s_5g": 0.1234567}}


def test_table_round_trip(tmp_path):
    path = tmp_path / "xfmr_em.txt"
    figures.write_table(path, ROWS, "0123abc", notes="octagon line one\nline two")
    table = figures.read_table(path)
    assert table.keys() == ROWS.keys()
    for name, found in ROWS.items():
        assert table[name].keys() == found.keys()
        for figure, value in found.items():
            assert table[name][figure] == pytest.approx(value, rel=1e-4)
    assert "# line two" in path.read_text()


@pytest.mark.parametrize("line", ["unavar_xfmr_mid l_p_5g", "unavar_xfmr_mid l_p_5g 0.4 nH",
                                  "unavar_xfmr_mid l_p_5g 0.4x", "unavar_xfmr_mid l_p_5g nan"])
def test_garbled_table_fails(tmp_path, line):
    path = tmp_path / "xfmr_em.txt"
    path.write_text(f"# transformer figure value\nunavar_xfmr_mid k_5g 0.6\n{line}\n")
    with pytest.raises(ValueError):
        figures.read_table(path)


def keep(tmp_path, names, monkeypatch):
    """figures.py's main on a copy of the committed table, keeping names, with no solutions in its folder."""
    table = tmp_path / "xfmr_em.txt"
    table.write_text((ROOT / "doc" / "xfmr_em.txt").read_text())
    monkeypatch.setattr(sys, "argv", ["figures.py", str(tmp_path / "none"), str(table), "--commit", "fedcba9",
                                      "--fixture", str(FIXTURE), "--keep", *names])
    figures.main()
    return table


def test_keeping_every_figure_gives_the_same_figures_and_names_their_commit(tmp_path, monkeypatch):
    committed = ROOT / "doc" / "xfmr_em.txt"
    source, octagon = figures.table_source(committed)
    table = keep(tmp_path, [*figures.TRANSFORMERS, figures.OCTAGON], monkeypatch)
    assert figures.read_table(table) == figures.read_table(committed)
    assert figures.table_source(table) == ("fedcba9", octagon)
    text = table.read_text()
    assert f"# {', '.join([*figures.TRANSFORMERS, figures.OCTAGON])}: kept from the table of commit {source}," in text


def test_keeping_leaves_the_others_to_their_solutions(tmp_path, monkeypatch):
    # with the output's solution missing from the folder, keeping the rest is not enough
    with pytest.raises(FileNotFoundError, match="unavar_xfmr_out.s6p"):
        keep(tmp_path, ["unavar_xfmr_in", "unavar_xfmr_mid", figures.OCTAGON], monkeypatch)


def test_keeping_from_a_table_without_a_commit_or_an_octagon_fails(tmp_path):
    path = tmp_path / "xfmr_em.txt"
    figures.write_table(path, ROWS, "0123abc", notes="octagon line one")
    with pytest.raises(ValueError, match="octagon"):
        figures.table_source(path)
    path.write_text("# transformer figure value\nunavar_xfmr_mid k_5g 0.6\n")
    with pytest.raises(ValueError, match="commit"):
        figures.table_source(path)


def test_keeping_a_transformer_that_the_table_lacks_fails(tmp_path, monkeypatch):
    table = tmp_path / "xfmr_em.txt"
    figures.write_table(table, ROWS, "0123abc", notes=figures.OCTAGON_HEADING + "\nl_2g 1.674 1.683 -0.005 yes")
    monkeypatch.setattr(sys, "argv", ["figures.py", str(tmp_path), str(table), "--commit", "fedcba9",
                                      "--fixture", str(FIXTURE), "--keep", "unavar_xfmr_in"])
    with pytest.raises(LookupError, match="unavar_xfmr_in"):
        figures.main()


@pytest.mark.parametrize("text", ["", "# transformer figure value\n\n"])
def test_empty_table_fails(tmp_path, text):
    path = tmp_path / "xfmr_em.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        figures.read_table(path)


# the kit's octagon

def test_octagon_figures_of_the_kit_solution():
    fine = np.arange(1e9, 30.001e9, 0.05e9)
    found = figures.octagon_figures(fine, figures.fixture_impedance(FIXTURE, fine))
    assert found["l_2g"] == pytest.approx(1.683, rel=1e-3)
    assert found["q_9g"] == pytest.approx(21.2, rel=0.01)
    assert 22 < found["srf"] < 23


def shifted_a_step(lines):
    head = [line for line in lines if line.startswith("%")]
    rows = [line.split() for line in lines if not line.startswith("%")]
    return head + [f"{float(rows[1][0]) + float(time)} {value}" for time, value in rows]


@pytest.mark.parametrize("spoil", [lambda lines: lines[:-3], shifted_a_step], ids=["short", "shifted"])
def test_octagon_probes_on_different_steps_fail(tmp_path, spoil):
    (tmp_path / "port_voltage.txt").write_text((FIXTURE / "port_voltage.txt").read_text())
    lines = (FIXTURE / "port_current.txt").read_text().splitlines()
    (tmp_path / "port_current.txt").write_text("\n".join(spoil(lines)) + "\n")
    with pytest.raises(ValueError):
        figures.fixture_impedance(tmp_path, np.array([2e9]))


def test_octagon_without_probes_fails(tmp_path):
    with pytest.raises(OSError):
        figures.fixture_impedance(tmp_path, np.array([2e9]))


# the lumped model in ngspice

@pytest.fixture(scope="module")
def interstage(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tmid")
    frequency, z = lumped.model_impedance("tmid", folder)
    return folder, frequency, z


@pytest.mark.parametrize("prefix", ["tin", "tmid", "tout"])
def test_instance_passes_its_whole_geometry(prefix):
    text = re.sub(r"\n\+", " ", lumped.NETLIST.read_text())
    found = dict(re.findall(rf"\b{prefix}_(\w+)=([-+0-9.eE]+)", text))
    geometry = {name: float(value) for name, value in found.items() if not name.startswith(("spine_", "ring_", "trim_"))}
    spine = {"ground_" + name[6:]: float(value) for name, value in found.items() if name.startswith("spine_")}
    trims = {name: float(value) for name, value in found.items() if name.startswith("trim_")}
    given = lumped.instance_parameters(prefix)
    assert (len(geometry), len(spine), len(trims)) == (12, 15, 5)
    assert given == geometry | spine | trims
    assert set(given) <= lumped.declared_parameters(lumped.MODEL)


@pytest.mark.parametrize("prefix", ["tin", "tmid", "tout"])
def test_fixture_takes_the_solutions_ring(prefix):
    text = re.sub(r"\n\+", " ", lumped.NETLIST.read_text())
    ring = {"ground_" + name: float(value) for name, value in re.findall(rf"\b{prefix}_ring_(\w+)=([-+0-9.eE]+)", text)}
    given = lumped.fixture_parameters(prefix)
    assert len(ring) == 15 and ring["ground_lp"] > 0 and ring["ground_ls"] > 0
    assert given == lumped.instance_parameters(prefix) | ring
    assert given["ground_lp"] != lumped.instance_parameters(prefix)["ground_lp"]


def test_fixture_without_a_ring_fails(tmp_path):
    netlist = tmp_path / "unavar.sp"
    netlist.write_text(re.sub(r"tmid_ring_p_pa=\S+ ", "", lumped.NETLIST.read_text()))
    with pytest.raises(LookupError, match="tmid_ring_p_pa"):
        lumped.fixture_parameters("tmid", netlist)


def test_instance_of_a_case():
    given = lumped.instance_parameters("tgood", NETLIST_CASE)
    assert given == {"outer_p": 207, "width_p": 11.5, "stacked": 0, "gap": 10}


@pytest.mark.parametrize("prefix", ["tlost", "tbare", "tplain", "tnone"])
def test_instance_without_geometry_fails(prefix):
    with pytest.raises(LookupError):
        lumped.instance_parameters(prefix, NETLIST_CASE)


def test_parameter_the_model_does_not_declare_fails(tmp_path):
    with pytest.raises(ValueError, match="spacing_p"):
        lumped.model_impedance("tstray", tmp_path, netlist=NETLIST_CASE)


def test_wrong_prefix_fails(tmp_path):
    with pytest.raises(LookupError):
        lumped.model_impedance("tnone", tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OSError, match="ngspice"):
        lumped.model_impedance("tmid", tmp_path)


def test_failed_run_fails(tmp_path):
    model = tmp_path / "broken_xfmr.sp"
    text = lumped.MODEL.read_text()
    assert "{fit*trim_p*lph}" in text
    model.write_text(text.replace("{fit*trim_p*lph}", "{undefined_inductance}", 1))
    with pytest.raises(RuntimeError, match="ngspice failed"):
        lumped.model_impedance("tmid", tmp_path / "run", model=model)
    assert not (tmp_path / "run" / lumped.OUTPUT).exists()


def test_interstage_sweep_and_reciprocity(interstage):
    _, frequency, z = interstage
    assert z.shape == (317, 6, 6)
    assert frequency == pytest.approx(GRID, rel=1e-12)
    scale = np.abs(z).max(axis=(1, 2))
    assert np.all(np.abs(z - z.transpose(0, 2, 1)).max(axis=(1, 2)) <= 1e-6 * scale)


def test_interstage_terminal_order(interstage):
    # the primary is the larger winding (234 against 205 um across), and both windings run the same way round;
    # the common mode closes round the ring, which doubles it or so
    _, frequency, z = interstage
    found = figures.figures(frequency, z)
    assert found["l_p_5g"] > 1.1 * found["l_s_5g"]
    assert 0.3 < found["k_5g"] < 0.9
    assert 0.5 * found["l_p_5g"] < found["l_cm_p_5g"] < 1.5 * found["l_p_5g"]
    assert 0.5 * found["l_s_5g"] < found["l_cm_s_5g"] < 1.5 * found["l_s_5g"]


def test_another_geometry_gives_other_figures(interstage, tmp_path):
    _, frequency, z = interstage
    middle = figures.figures(frequency, z)
    output = figures.figures(*lumped.model_impedance("tout", tmp_path))
    for figure in ("l_p_5g", "l_s_5g", "l_cm_p_5g", "l_cm_s_5g"):
        assert abs(output[figure] / middle[figure] - 1) > 0.02, figure


def deck_output(interstage, tmp_path):
    folder = interstage[0]
    return (folder / lumped.OUTPUT).read_text().splitlines(), tmp_path / lumped.OUTPUT


def test_missing_output_fails(tmp_path):
    with pytest.raises(OSError):
        lumped.read_impedance(tmp_path / lumped.OUTPUT)


def test_garbled_output_fails(interstage, tmp_path):
    lines, path = deck_output(interstage, tmp_path)
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        lumped.read_impedance(path)


def test_output_a_row_short_fails(interstage, tmp_path):
    lines, path = deck_output(interstage, tmp_path)
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="316 frequencies"):
        lumped.read_impedance(path)


def test_output_with_swapped_columns_fails(interstage, tmp_path):
    lines, path = deck_output(interstage, tmp_path)
    header = lines[0].split()
    header[1:3], header[3:5] = header[3:5], header[1:3]
    path.write_text("\n".join([" ".join(header)] + lines[1:]) + "\n")
    with pytest.raises(ValueError, match="header"):
        lumped.read_impedance(path)


# the plots' curves

def test_plot_curves_of_the_analytic_six_port(analytic):
    frequency, curves = plots.curves(GRID, six_port(GRID))
    assert frequency[0] == 1e9 and frequency[-1] == 60e9
    inductance, quality = curves["primary"]
    five = np.searchsorted(frequency, 5e9)
    assert inductance[five] == pytest.approx(analytic["l_p_5g"], rel=1e-9)
    assert quality[five] == pytest.approx(analytic["q_p_5g"], rel=1e-9)
    assert curves["secondary"][0][five] == pytest.approx(analytic["l_s_5g"], rel=1e-9)


# the datasheet's table of the solutions beside the model

def table_records(text):
    cells = [line.split("- ", 1)[1] if "- " in line else "" for line in text.splitlines()
             if line.startswith(("   * -", "     -"))]
    return {record[1]: record for record in (cells[index:index + 7] for index in range(7, len(cells), 7))}


def test_comparison_table_marks_each_figure():
    rows = {"unavar_xfmr_mid": {"l_p_5g": 0.400, "l_p_24.125g": 0.420, "k_5g": 0.60, "k_24.125g": 0.65,
                                "q_p_5g": 7.0, "q_p_24.125g": 15.0, "srf_p": 60.0, "srf_s_above": 80.0,
                                "l_cm_p_5g": 0.20}}
    models = {"unavar_xfmr_mid": {"l_p_5g": 0.430, "l_p_24.125g": 0.421, "k_5g": 0.62, "k_24.125g": 0.66,
                                  "q_p_5g": 5.0, "q_p_24.125g": 15.5, "srf_p": 70.0, "srf_s": 75.0,
                                  "l_cm_p_5g": 0.10}}
    text = figures.comparison_table(rows, models, "abc1234")
    assert "commit abc1234" in text.splitlines()[0]
    found = table_records(text)
    # 7.5% on an inductance at 5 GHz misses 5%; 0.02 on a coupling at 5 GHz is within 0.03
    assert found["primary inductance (nH)"][2:] == ["0.42", "0.421", "+7.5% (5 GHz)", "2% in the band, 5% elsewhere", "no"]
    assert found["coupling"][4:] == ["+0.020 (5 GHz)", "0.02 in the band, 0.03 elsewhere", "yes"]
    # 5 against 7 is 29% off, beyond the 20% held away from the centre
    assert found["primary Q"][4] == "-28.6% (5 GHz)" and found["primary Q"][6] == "no"
    assert found["primary common mode, ends to tap (nH)"][2:4] == ["none", "none"]
    assert found["primary common mode, ends to tap (nH)"][6] == "no"
    # 70 against 60 GHz misses 10%; a model resonance at 75 GHz is within 10% of a solution above 80 GHz
    assert found["primary self-resonance (GHz)"][2:4] == ["60", "70"]
    assert found["primary self-resonance (GHz)"][6] == "no"
    assert found["secondary self-resonance (GHz)"][2:4] == ["above 80", "75"]
    assert found["secondary self-resonance (GHz)"][6] == "yes"


def test_comparison_table_takes_a_model_above_the_sweep_as_a_miss():
    rows = {"unavar_xfmr_out": {"srf_p": 76.0, "srf_s_above": 80.0}}
    models = {"unavar_xfmr_out": {"srf_p_above": 80.0, "srf_s_above": 80.0}}
    records = table_records(figures.comparison_table(rows, models, "abc1234"))
    assert records["primary self-resonance (GHz)"][2:] == ["76", "above 80", "", "10%", "no"]
    assert records["secondary self-resonance (GHz)"][2:] == ["above 80", "above 80", "", "10%", "yes"]
