import argparse
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

STACKUP = "SG13G2_FEM_200um.xml"

# conductor model, mesh and sweep as compared against the kit's openEMS solution of its octagon
COMMON = {
    "unit": 1e-6,
    "refined_cellsize": 5,
    "cells_per_wavelength": 10,
    "meshsize_max": 70,
    "order": 2,
    "adaptive_sweep": True,
    "conductor_model": "solve_inside_skin",
    "no_gui": True,
    "no_preview": True,
}

# the kit's openEMS set-up of its octagon: 280 um of substrate, 300 um of air, inside a metal box
KIT_BOX = {
    "overrides": {"total_thickness": 299.88, "air_thickness": 199.6},
    "settings": {"margin": 270, "air_around": [0, 0, 0, 0, 0, 100], "boundary": ["PEC"] * 6,
                 "fstart": 1e9, "fstop": 30e9, "fstep": 0.25e9},
}

# the transformers: absorbing sides and top, for a sweep past the box's own resonances
OPEN_BOX = {
    "overrides": None,
    "settings": {"margin": 270, "air_around": [0, 0, 0, 0, 0, 100],
                 "boundary": ["ABC", "ABC", "ABC", "ABC", "PEC", "ABC"],
                 "fstart": 1e9, "fstop": 80e9, "fstep": 0.25e9},
}


# each transformer is mirror-symmetric about its vertical axis, so the columns of p2 and s2 are those of
# p1 and s1 with the two ends of each winding exchanged, and their ports are loaded but not driven
MIRROR = {"p1": "p2", "p2": "p1", "s1": "s2", "s2": "s1"}
MIRRORED = ("p2", "s2")


def read_ports(path):
    """Terminal, gds layer and metal of each port sheet, in port order."""
    ports = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 3 or not fields[1].isdigit():
            raise ValueError(f"{path}:{number}: not 'terminal layer metal'")
        ports.append((fields[0], int(fields[1]), fields[2]))
    if not ports:
        raise ValueError(f"{path}: no ports")
    return ports


def build(gds, ports, box, folder):
    """Writes the Palace model of gds into folder and returns its configuration file."""
    from gds2palace import gds_reader, simulation_setup, stackup_reader, utilities

    overrides = box["overrides"]
    materials, dielectrics, metals = stackup_reader.read_substrate(utilities.get_stackup_path(STACKUP), overrides)
    simulation_ports = simulation_setup.all_simulation_ports()
    for number, (terminal, layer, metal) in enumerate(ports, start=1):
        voltage = 0 if terminal in MIRRORED else 1
        if metal == "floating":
            simulation_ports.add_port(simulation_setup.simulation_port(
                portnumber=number, voltage=voltage, port_Z0=50, source_layernum=layer,
                target_layername="TopMetal2", direction="x"))
        else:
            simulation_ports.add_port(simulation_setup.simulation_port(
                portnumber=number, voltage=voltage, port_Z0=50, source_layernum=layer,
                from_layername="Metal1", to_layername=metal, direction="z"))
    layers = metals.getlayernumbers()
    layers.extend(simulation_ports.portlayers)
    polygons = gds_reader.read_gds(str(gds), layers, purposelist=[0], metals_list=metals,
                                   preprocess=False, merge_polygon_size=2.0)

    settings = dict(COMMON)
    settings.update(box["settings"])
    settings.update({
        "simulation_ports": simulation_ports, "materials_list": materials, "dielectrics_list": dielectrics,
        "metals_list": metals, "layernumbers": layers, "allpolygons": polygons,
        "sim_path": str(folder), "model_basename": Path(gds).stem,
    })
    config, _ = simulation_setup.create_palace(simulation_ports.all_active_excitations(), settings)
    return Path(config)


def read_palace(path, count):
    """Frequencies in Hz and S columns by driven port from Palace's port-S.csv; undriven columns are nan."""
    lines = Path(path).read_text().splitlines()
    header = [field.strip() for field in lines[0].split(",")]
    frequency = []
    scattering = []
    columns = {}
    for index, name in enumerate(header):
        found = re.fullmatch(r"\|S\[(\d+)\]\[(\d+)\]\| \(dB\)", name)
        if found:
            columns[int(found.group(1)) - 1, int(found.group(2)) - 1] = index
    for number, line in enumerate(lines[1:], start=2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number, so a point was left unsolved") from None
        matrix = np.full((count, count), np.nan, dtype=complex)
        for (row, column), index in columns.items():
            matrix[row, column] = 10 ** (values[index] / 20) * np.exp(1j * math.radians(values[index + 1]))
        frequency.append(values[0] * 1e9)
        scattering.append(matrix)
    return np.array(frequency), np.array(scattering)


def complete(scattering, terminals):
    """Fills each mirrored terminal's column from its mirror image's."""
    order = [terminals.index(MIRROR.get(terminal, terminal)) for terminal in terminals]
    for terminal in MIRRORED:
        if terminal in terminals:
            column, image = terminals.index(terminal), terminals.index(MIRROR[terminal])
            scattering[:, :, column] = scattering[:, order, image]
    if np.isnan(scattering).any():
        raise ValueError("a column of the solution is missing")
    return scattering


def sheet_inductance(length, width, unit):
    """Self-inductance of a flat strip (Terman, Radio Engineers' Handbook), for the port sheets' own share."""
    return 2e-7 * length * unit * (math.log(2 * length / width) + 0.5 + 0.2235 * width / length)


def deembed(frequency, scattering, information, reference=50.0):
    """Takes each port sheet's own inductance out of the terminal's self-impedance."""
    unit = information.get("unit", 1e-6)
    sheets = sorted(information["ports"], key=lambda port: port["portnumber"])
    inductance = np.array([sheet_inductance(port["length"], port["width"], unit) for port in sheets])
    eye = np.eye(len(sheets))
    z = reference * np.linalg.solve((eye - scattering).transpose(0, 2, 1), (eye + scattering).transpose(0, 2, 1)).transpose(0, 2, 1)
    z -= 1j * 2 * math.pi * frequency[:, None, None] * np.diag(inductance)[None]
    return np.linalg.solve((z + reference * eye).transpose(0, 2, 1), (z - reference * eye).transpose(0, 2, 1)).transpose(0, 2, 1)


def write_touchstone(path, frequency, scattering, terminals, reference=50.0):
    count = scattering.shape[1]
    lines = [f"! field solution, terminals {' '.join(terminals)}, written by flow/em/solve.py",
             f"# GHZ S RI R {reference:g}"]
    for where, matrix in zip(frequency, scattering):
        values = matrix.T.reshape(-1) if count == 2 else matrix.reshape(-1)
        lines.append(f"{where / 1e9:.6f} " + " ".join(f"{value.real:.9e} {value.imag:.9e}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="one field solution of a drawn transformer or of the kit's octagon")
    parser.add_argument("gds")
    parser.add_argument("touchstone", help="the solution's touchstone file")
    parser.add_argument("--ports", help="the transformer's port sheets; without it, the kit's octagon with its one port")
    parser.add_argument("--processes", type=int, default=4)
    options = parser.parse_args()

    gds = Path(options.gds).resolve()
    target = Path(options.touchstone).resolve()
    folder = target.with_suffix("")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    if options.ports:
        ports, box = read_ports(options.ports), OPEN_BOX
    else:
        ports, box = [("port", 201, "floating")], KIT_BOX
    terminals = [terminal for terminal, _, _ in ports]

    config = build(gds, ports, box, folder)
    palace = Path(sys.executable).parent / "palace"
    with open(folder / "palace.log", "w") as log:
        done = subprocess.run([str(palace), "--np", str(options.processes), "--nt", "1", config.name],
                              cwd=config.parent, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise SystemExit(f"palace failed with {done.returncode}, see {folder / 'palace.log'}")
    found = sorted(config.parent.rglob("port-S.csv"))
    if len(found) != 1:
        raise SystemExit(f"expected one port-S.csv under {config.parent}, found {len(found)}")
    frequency, scattering = read_palace(found[0], len(ports))
    scattering = complete(scattering, terminals)
    information = json.loads((config.parent / "port_information.json").read_text())
    write_touchstone(target, frequency, deembed(frequency, scattering, information), terminals)


if __name__ == "__main__":
    main()
