"""Partial inductances of the transformers' windings by a sum over straight filaments."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

# the windings as layout/unavar_xfmr.py draws them
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))
import unavar_xfmr as layout  # noqa: E402

# mu0 / 4 pi in henry per um
NEUMANN = 1e-13

# centre heights above the substrate and thicknesses in um, the kit's typical stack
TOPMETAL2 = (13.13, 3.0)
TOPMETAL1 = (7.83, 2.0)

# filaments across a trace's width and through its thickness
ACROSS = 6
THROUGH = 2

GEOMETRY = ("turns_p", "outer_p", "width_p", "space_p", "turns_s", "outer_s", "width_s", "space_s",
            "stacked", "gap", "lead_p", "lead_s")
BRANCHES = ("primary a", "primary b", "primary lead", "secondary a", "secondary b", "secondary lead")

# branch currents from the currents through p1-pct, pct-p2, s1-sct and sct-s2
# a lead carries the difference of its halves' currents, from the tap out to its pin
INCIDENCE = np.array([
    [1, 0, 0, 0],
    [0, 1, 0, 0],
    [1, -1, 0, 0],
    [0, 0, 1, 0],
    [0, 0, 0, 1],
    [0, 0, 1, -1],
], dtype=float)


# straight filaments

def _primitive(offset, distance):
    return offset * np.arcsinh(offset / distance) - np.hypot(offset, distance)


def parallel_mutual(start1, end1, start2, end2, distance_floor=0.0, lift=0.0):
    """Neumann integral of parallel or antiparallel filaments in henry, in closed form (Grover, Inductance Calculations)."""
    axis = end1 - start1
    length = np.linalg.norm(axis, axis=-1)
    axis = axis / length[..., None]
    near = np.einsum("...i,...i", start2 - start1, axis)
    far = np.einsum("...i,...i", end2 - start1, axis)
    offset = start2 - start1 - near[..., None] * axis
    distance = np.maximum(np.hypot(np.linalg.norm(offset, axis=-1), lift), distance_floor)
    if np.any(distance <= 0):
        raise ValueError("coincident filaments need a geometric mean distance")
    total = (_primitive(length - near, distance) - _primitive(-near, distance)
             - _primitive(length - far, distance) + _primitive(-far, distance))
    return NEUMANN * total


def self_inductance(start, end, gmd):
    return parallel_mutual(start, end, start, end, lift=gmd)


def _graded_rule(order=6, ratio=0.15, levels=6):
    """Gauss-Legendre panels on [0, 1], refined geometrically towards both ends."""
    inner = 0.5 * ratio ** np.arange(levels, 0, -1)
    breaks = np.concatenate([[0.0], inner, [0.5], 1 - inner[::-1], [1.0]])
    base, weight = np.polynomial.legendre.leggauss(order)
    lower, upper = breaks[:-1, None], breaks[1:, None]
    nodes = (lower + (upper - lower) * (base + 1) / 2).ravel()
    weights = ((upper - lower) * weight / 2).ravel()
    return nodes, weights


GRADED = _graded_rule()


def inclined_mutual(start1, end1, start2, end2, lift=0.0, chunk=20000):
    """Neumann integral of any two filaments in henry, exact along the second and numerical along the first.

    The rule along the first filament is refined towards its ends, where filaments that meet at a
    corner make the integrand singular.
    """
    nodes, weights = GRADED
    result = np.empty(len(start1))
    for first in range(0, len(start1), chunk):
        part = slice(first, first + chunk)
        axis1 = end1[part] - start1[part]
        length1 = np.linalg.norm(axis1, axis=1)
        axis2 = end2[part] - start2[part]
        length2 = np.linalg.norm(axis2, axis=1)
        unit2 = axis2 / length2[:, None]
        cosine = np.einsum("ij,ij->i", axis1, unit2) / length1
        points = start1[part, None, :] + nodes[None, :, None] * axis1[:, None, :]
        relative = points - start2[part, None, :]
        along = np.einsum("kqi,ki->kq", relative, unit2)
        apart = np.linalg.norm(np.cross(relative, unit2[:, None, :]), axis=2)
        apart = np.hypot(apart, np.broadcast_to(lift, len(start1))[part, None])
        apart = np.maximum(apart, 1e-9 * length2[:, None])
        inner = np.arcsinh((length2[:, None] - along) / apart) + np.arcsinh(along / apart)
        result[part] = NEUMANN * cosine * length1 * (inner @ weights)
    return result


def partial_matrix(start, end, gmd, path):
    """Partial inductance matrix of filaments in henry, corners in um.

    The pieces of one filament path (equal path numbers) are taken against a copy of the path
    lifted by its geometric mean distance, which is how a conductor's self term is formed, so
    that they add up to the whole path. Filaments of other paths that come closer than their
    geometric mean distance, as traces crossing in one plane do, are held at that distance.
    """
    start = np.asarray(start, dtype=float)
    end = np.asarray(end, dtype=float)
    gmd = np.asarray(gmd, dtype=float)
    path = np.asarray(path)
    unit = (end - start) / np.linalg.norm(end - start, axis=1)[:, None]
    first, second = np.triu_indices(len(start), 1)
    cosine = np.einsum("ij,ij->i", unit[first], unit[second])
    mean = np.sqrt(gmd[first] * gmd[second])
    lift = np.where(path[first] == path[second], mean, 0.0)
    parallel = np.abs(cosine) > 1 - 1e-9
    inclined = (np.abs(cosine) > 1e-9) & ~parallel
    values = np.zeros(len(first))

    one, other = first[parallel], second[parallel]
    values[parallel] = parallel_mutual(start[one], end[one], start[other], end[other],
                                       mean[parallel], lift[parallel])
    one, other = first[inclined], second[inclined]
    values[inclined] = inclined_mutual(start[one], end[one], start[other], end[other], lift[inclined])

    matrix = np.diag(self_inductance(start, end, gmd))
    matrix[first, second] = values
    matrix[second, first] = values
    return matrix


# the drawn arrangement

def winding_path(turns, outer, width, space, gap):
    """Centreline corners of an octagonal winding from end 1 to end 2 in um, and the centre tap's index."""
    points, tap = layout.winding_path(turns, outer, width, space, gap)
    return np.array(points, dtype=float), tap


def lead_path(points, tap, lead):
    """The centre-tap lead: up from a one-turn tap, down through the terminal gap from a two-turn one."""
    return np.array(layout.lead_path([tuple(point) for point in points], tap, lead), dtype=float)


def trace_filaments(points, width, metal, across, through):
    """Filaments of a trace along a polyline: start, end, gmd, polyline segment and path number.

    Each filament path is the centreline offset sideways and mitred at the corners, so that the
    filaments of one trace stay parallel around the bends.
    """
    direction = np.diff(points, axis=0)
    direction /= np.linalg.norm(direction, axis=1)[:, None]
    normal = np.column_stack([-direction[:, 1], direction[:, 0]])
    shift = np.empty_like(points)
    shift[0], shift[-1] = normal[0], normal[-1]
    shift[1:-1] = (normal[:-1] + normal[1:]) / (1 + np.sum(normal[:-1] * normal[1:], axis=1))[:, None]

    height, thickness = metal
    sideways = width * ((np.arange(across) + 0.5) / across - 0.5)
    upwards = height + thickness * ((np.arange(through) + 0.5) / through - 0.5)
    pieces = len(points) - 1
    starts, ends = [], []
    for offset in sideways:
        corners = points + offset * shift
        for z in upwards:
            plane = np.hstack([corners, np.full((len(corners), 1), z)])
            starts.append(plane[:-1])
            ends.append(plane[1:])
    count = across * through
    gmd = np.full(count * pieces, 0.2235 * (width / across + thickness / through))
    return (np.vstack(starts), np.vstack(ends), gmd, np.tile(np.arange(pieces), count),
            np.repeat(np.arange(count), pieces))


def transformer_filaments(geometry, across=ACROSS, through=THROUGH):
    """Every filament of a transformer: start, end, gmd, path number and branch (an index into BRANCHES)."""
    parts = []
    secondary_metal = TOPMETAL1 if geometry["stacked"] else TOPMETAL2
    for first, side, metal in ((0, "p", TOPMETAL2), (3, "s", secondary_metal)):
        turns = geometry[f"turns_{side}"]
        if turns != int(turns):
            raise ValueError(f"turns_{side} = {turns} is not whole")
        width = geometry[f"width_{side}"]
        points, tap = winding_path(int(turns), geometry[f"outer_{side}"], width, geometry[f"space_{side}"],
                                   geometry["gap"])
        start, end, gmd, piece, path = trace_filaments(points, width, metal, across, through)
        parts.append([start, end, gmd, path, np.where(piece < tap, first, first + 1)])
        lead = lead_path(points, tap, geometry[f"lead_{side}"])
        start, end, gmd, piece, path = trace_filaments(lead, width, metal, across, through)
        parts.append([start, end, gmd, path, np.full(len(start), first + 2)])
    numbered = 0
    for part in parts:
        part[3] = part[3] + numbered
        numbered = part[3].max() + 1
    return tuple(np.concatenate(column) for column in zip(*parts))


def branch_matrix(geometry, across=ACROSS, through=THROUGH, shared=False):
    """6 x 6 inductance matrix of the branches in BRANCHES, halves from end 1 to end 2, leads outwards.

    With shared, each branch's filaments share its current as the inductive limit does at the band:
    they run in parallel from the branch's one end to its other, and their currents settle where the
    voltage along every filament is the same.
    """
    start, end, gmd, path, branch = transformer_filaments(geometry, across, through)
    if shared:
        return shared_inductance(start, end, gmd, path, branch)
    return branch_inductance(start, end, gmd, path, branch, across * through)


def branch_inductance(start, end, gmd, path, branch, count):
    """Branch matrix of filaments that share their trace's current equally, count to a trace."""
    weights = np.zeros((len(start), len(BRANCHES)))
    weights[np.arange(len(start)), branch] = 1.0 / count
    return weights.T @ partial_matrix(start, end, gmd, path) @ weights


def shared_inductance(start, end, gmd, path, branch):
    """Branch matrix of filaments in parallel within each branch, their currents in the inductive limit."""
    # a filament path is cut where its branch changes, at the centre tap
    pieces, piece = np.unique(path * len(BRANCHES) + branch, return_inverse=True)
    gather = np.zeros((len(start), len(pieces)))
    gather[np.arange(len(start)), piece] = 1.0
    paths = gather.T @ partial_matrix(start, end, gmd, path) @ gather
    incidence = np.zeros((len(pieces), len(BRANCHES)))
    incidence[np.arange(len(pieces)), pieces % len(BRANCHES)] = 1.0
    return np.linalg.inv(incidence.T @ np.linalg.solve(paths, incidence))


def port_matrix(branch):
    """4 x 4 inductance matrix seen at p1-pct, pct-p2, s1-sct and sct-s2, the leads included."""
    return INCIDENCE.T @ branch @ INCIDENCE


# figures

def figures(port):
    """Inductances and couplings of a 4 x 4 matrix of the halves p1-pct, pct-p2, s1-sct, sct-s2."""
    port = np.asarray(port, dtype=float)
    if port.shape != (4, 4) or not np.all(np.isfinite(port)):
        raise ValueError("not a finite 4 x 4 inductance matrix")
    if np.any(np.diag(port) <= 0):
        raise ValueError("a half without inductance")
    diagonal = np.diag(port)

    def coupling(i, j):
        return port[i, j] / math.sqrt(diagonal[i] * diagonal[j])

    series = np.array([1.0, 1.0])
    common = np.array([0.5, -0.5])
    primary, secondary = port[:2, :2], port[2:, 2:]
    l_p = series @ primary @ series
    l_s = series @ secondary @ series
    return {
        "l_diff_p": l_p,
        "l_diff_s": l_s,
        "k_half_p": coupling(0, 1),
        "k_half_s": coupling(2, 3),
        "k": series @ port[:2, 2:] @ series / math.sqrt(l_p * l_s),
        "k_pa_sa": coupling(0, 2),
        "k_pa_sb": coupling(0, 3),
        "k_pb_sa": coupling(1, 2),
        "k_pb_sb": coupling(1, 3),
        "l_cm_p": common @ primary @ common,
        "l_cm_s": common @ secondary @ common,
    }


def half_coupling_without_leads(branch):
    """M_AB / sqrt(L_A L_B) of each winding's halves without their lead."""
    return tuple(branch[a, a + 1] / math.sqrt(branch[a, a] * branch[a + 1, a + 1]) for a in (0, 3))


# the amplifier's netlist

def statements(path):
    """Statements of a spice file with their continuation lines joined and comments dropped."""
    joined = []
    for line in Path(path).read_text().splitlines():
        text = line.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise ValueError(f"{path}: a continuation before any statement")
            joined[-1] += " " + text[1:].strip()
        else:
            joined.append(text.strip())
    return joined


def _number(text, name):
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{name} = {text} is not a plain number") from None


def parameters(path):
    values = {}
    for statement in statements(path):
        if statement.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", statement[len(".param"):]):
                values[name.lower()] = value
    return values


def read_geometry(path, prefix):
    """The geometry of transformer prefix (tin, tmid, tout) from its .param lines, sizes in um."""
    values = parameters(path)
    geometry = {}
    for name in GEOMETRY:
        key = f"{prefix}_{name}"
        if key not in values:
            raise LookupError(f"{Path(path).name} sets no .param {key}")
        geometry[name] = _number(values[key], key)
    return geometry


def instance_parameters(path, prefix):
    """The parameters that the amplifier's instance x<prefix> gives unavar_xfmr, as numbers."""
    values = parameters(path)
    for statement in statements(path):
        fields = statement.split()
        if fields[0].lower() == f"x{prefix}" and "unavar_xfmr" in (field.lower() for field in fields):
            given = {}
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", statement):
                reference = re.fullmatch(r"\{(\w+)\}", value)
                if reference:
                    key = reference.group(1).lower()
                    if key not in values:
                        raise LookupError(f"x{prefix} uses {key}, which no .param sets")
                    given[name.lower()] = _number(values[key], key)
                else:
                    given[name.lower()] = _number(value, name)
            return given
    raise LookupError(f"{Path(path).name} has no instance x{prefix} of unavar_xfmr")


# the model in ngspice

def subcircuit_parameters(path, name="unavar_xfmr"):
    for statement in statements(path):
        fields = statement.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            return {key.lower() for key in re.findall(r"(\w+)\s*=", statement)}
    raise LookupError(f"{Path(path).name} defines no subcircuit {name}")


def model_port_matrix(case, xfmr, given, folder, timeout=120):
    """Frequency and the 4 x 4 inductance matrices in henry of the model in xfmr, instanced with given."""
    if not shutil.which("ngspice"):
        raise OSError("ngspice is not installed")

    # ngspice drops an instance parameter that the subcircuit does not declare without a word
    declared = subcircuit_parameters(xfmr)
    unknown = sorted(set(given) - declared)
    if unknown:
        raise ValueError(f"{Path(xfmr).name} declares no {', '.join(unknown)}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    line = " ".join(f"{name}={value:.12g}" for name, value in given.items())
    deck = Path(case).read_text().replace("@XFMR@", str(xfmr)).replace("@PARAMS@", line)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=timeout)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}:\n{done.stdout}{done.stderr}")
    return read_halves(folder / "halves.dat")


def read_halves(path):
    """Frequency and inductance matrices from wrdata columns z11 to z44 of a 1 A current in each half."""
    lines = Path(path).read_text().splitlines()
    names = [f"z{row}{column}" for row in range(1, 5) for column in range(1, 5)]
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if not lines or lines[0].split() != expected:
        raise ValueError(f"{path}: the header is not frequency, z11 to z44")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, not {len(expected)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if len(data) < 2 or not np.all(np.isfinite(data)) or np.any(data[:, 0] <= 0):
        raise ValueError(f"{path}: needs two or more finite rows at positive frequencies")
    frequency = data[:, 0]
    impedance = (data[:, 1::2] + 1j * data[:, 2::2]).reshape(-1, 4, 4)
    return frequency, impedance.imag / (2 * math.pi * frequency[:, None, None])
