"""The transformers' lumped model in plain numbers, as ngspice evaluates it, for signoff's extracted netlist."""

import argparse
import hashlib
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "spice" / "unavar_xfmr.sp"
CELLS = ROOT / "spice" / "unavar_xfmr_drawn.sp"
GLOBALS = ROOT / "spice" / "unavar.sp"
OUTPUT = ROOT / "spice" / "unavar_xfmr_solved.sp"
LOSS = "loss=1"

TITLE = "transformer cells expanded for their element values"
BEGIN = "solved-netlist-begin"
END = "solved-netlist-end"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


# spice text

def statements(path):
    """Statements of a spice file with continuation lines joined and comments dropped."""
    joined = []
    for line in Path(path).read_text().splitlines():
        text = line.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}: a continuation before any statement")
            joined[-1] += " " + text[1:].strip()
        else:
            joined.append(text)
    return joined


def subcircuits(path):
    """{name: (header, ports, [body statements])} of every .subckt in a spice file, names in lower case."""
    found = {}
    current = None
    for statement in statements(path):
        fields = statement.lower().split()
        if fields[0] == ".subckt":
            if current:
                raise NetlistError(f"{path}: .subckt {fields[1]} inside {current}")
            current = fields[1]
            ports = [field for field in fields[2:] if "=" not in field]
            found[current] = (statement, ports, [])
        elif fields[0] == ".ends":
            if not current:
                raise NetlistError(f"{path}: .ends outside a subcircuit")
            current = None
        elif current:
            found[current][2].append(statement)
    if current:
        raise NetlistError(f"{path}: .subckt {current} has no .ends")
    return found


def declared(header):
    return {name.lower() for name in re.findall(r"(\w+)\s*=", header)}


def instance_parts(statement):
    """Subcircuit name and parameter names of an x instance, as ngspice reads its fields."""
    text = re.sub(r"\s*=\s*", "=", statement.lower())
    fields = text.split()
    plain = [field for field in fields if "=" not in field]
    return plain[-1], [field.split("=")[0] for field in fields if "=" in field]


def lossy_cells(cells=CELLS, model=MODEL):
    """The drawn cells with loss=1 on every instance of the model, and their ports."""
    defined = subcircuits(model)
    drawn = subcircuits(cells)
    if not drawn:
        raise NetlistError(f"{cells}: no subcircuit")
    text = []
    ports = {}
    for cell, (header, cell_ports, body) in drawn.items():
        lines = [header]
        instances = 0
        for statement in body:
            if statement.lower().startswith("x"):
                name, given = instance_parts(statement)
                if name not in defined:
                    raise NetlistError(f"{cell} instantiates {name}, which {model.name} does not define")
                # ngspice drops an instance parameter that the subcircuit does not declare without a word
                unknown = sorted(set(given + ["loss"]) - declared(defined[name][0]))
                if unknown:
                    raise NetlistError(f"{model.name} declares no {', '.join(unknown)} of {cell}")
                if "loss" in given:
                    raise NetlistError(f"{cell} sets loss itself")
                statement += " " + LOSS
                instances += 1
            lines.append(statement)
        if not instances:
            raise NetlistError(f"{cell} in {cells.name} holds no instance of the model")
        lines.append(f".ends {cell}")
        text.append("\n".join(lines))
        ports[cell] = cell_ports
    return "\n\n".join(text) + "\n", ports


def probe_deck(cells_text, ports, model=MODEL, globals_=GLOBALS):
    lines = [TITLE, f".include {Path(globals_).resolve()}",
             f".include {Path(model).resolve()}", cells_text]
    for cell, names in ports.items():
        lines.append(f"x{cell} {' '.join(f'{cell}_{port}' for port in names)} {cell}")
    lines += [".control", "set num_threads=1", f"echo {BEGIN}", "listing expand", f"echo {END}", "quit 0",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ngspice

def run_ngspice(deck, ngspice="ngspice"):
    with tempfile.TemporaryDirectory(prefix="solved_netlist_") as folder:
        (Path(folder) / "probe.sp").write_text(deck)
        try:
            done = subprocess.run([ngspice, "-b", "probe.sp"], cwd=folder, capture_output=True, text=True,
                                  timeout=300)
        except FileNotFoundError:
            raise NetlistError(f"{ngspice} is not installed") from None
    log = done.stdout + done.stderr
    if done.returncode != 0:
        tail = "\n".join(log.splitlines()[-12:])
        raise NetlistError(f"ngspice failed with {done.returncode}:\n{tail}")
    # ngspice goes on after some errors and still exits with 0
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise NetlistError(f"ngspice says '{line.strip()}'")
    return done.stdout


def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?", text.lower())
    if not found:
        raise ValueError(text)
    value = float(found.group(1)) * SCALE.get(found.group(2), 1.0)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def listed_elements(output):
    """(name, nodes or inductors, value) of every element between the markers of the listing."""
    lines = output.splitlines()
    try:
        start = lines.index(BEGIN)
        stop = lines.index(END, start)
    except ValueError:
        raise NetlistError("ngspice printed no expanded listing") from None
    listing = [line for line in lines[start + 1:stop] if line.strip()]
    # the listing opens with the title, once alone and once as line 1
    if listing[:1] != ["\t" + TITLE] or not re.fullmatch(rf"\s*1 : {TITLE}\s*", "".join(listing[1:2])):
        raise NetlistError("the listing does not open with the probe deck's title")
    elements = []
    for line in listing[2:]:
        found = re.fullmatch(r"\s*\d+ : (.*?)\s*", line)
        if not found:
            raise NetlistError(f"not a line of the listing: '{line.strip()}'")
        text = found.group(1)
        if text.startswith("."):
            continue
        fields = text.split()
        kind = fields[0][0].lower()
        if kind not in "rlck" or len(fields) != 4:
            raise NetlistError(f"cannot write '{text}' in plain numbers")
        try:
            value = number(fields[3])
        except ValueError:
            raise NetlistError(f"cannot read the value of '{text}'") from None
        elements.append((fields[0].lower(), [field.lower() for field in fields[1:3]], value))
    if not elements:
        raise NetlistError("the listing holds no element")
    return elements


# the flat netlist

def local(path, cell):
    """A name's path inside the cell's probe instance, or None outside it."""
    head = f"x{cell}."
    return path[len(head):] if path.startswith(head) else None


def flatten(elements, ports):
    """{cell: [element lines]} with the cell's ports, node 0 and its own names for the rest."""
    cells = {}
    for name, connections, value in elements:
        kind, _, path = name.partition(".")
        owner = next((cell for cell in ports if local(path, cell) is not None), None)
        if owner is None:
            raise NetlistError(f"{name} lies in none of the cells")
        cells.setdefault(owner, []).append((kind, local(path, owner), connections, value))

    flat = {}
    for cell, names in ports.items():
        members = cells.get(cell)
        if not members:
            raise NetlistError(f"{cell} has no element")
        prefix = cell.rsplit("_", 1)[-1]
        outer = {f"{cell}_{port}": port for port in names}
        # a cell that holds a single instance keeps the model's own names
        paths = {inside.rpartition(".")[0] for _, inside, _, _ in members}
        strip = len(paths) == 1 and "" not in paths

        def short(inside):
            return (inside.rpartition(".")[2] if strip else inside).replace(".", "_")

        def node(text):
            if text == "0":
                return "0"
            if text in outer:
                return outer[text]
            inside = local(text, cell)
            if inside is None:
                raise NetlistError(f"node {text} of {cell} is neither its port nor its own")
            return f"{prefix}_{short(inside)}"

        def inductor(text):
            kind, _, path = text.partition(".")
            inside = local(path, cell)
            if kind != "l" or inside is None:
                raise NetlistError(f"{text} is no inductor of {cell}")
            return short(inside)

        lines = []
        seen = set()
        for kind, inside, connections, value in members:
            element = short(inside)
            if not element.startswith(kind):
                element = kind + element
            if element in seen:
                raise NetlistError(f"{cell} has two elements named {element}")
            seen.add(element)
            if kind == "k":
                pins = [inductor(connection) for connection in connections]
            else:
                pins = [node(connection) for connection in connections]
            lines.append(f"{element} {' '.join(pins)} {value:.16g}")
        flat[cell] = lines
    return flat


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def netlist(model=MODEL, cells=CELLS, globals_=GLOBALS, ngspice="ngspice"):
    cells_text, ports = lossy_cells(Path(cells), Path(model))
    output = run_ngspice(probe_deck(cells_text, ports, model, globals_), ngspice)
    flat = flatten(listed_elements(output), ports)
    digest = hashlib.md5(Path(model).read_bytes()).hexdigest()
    lines = [f"* generated by make xfmr-netlist (flow/em/solved_netlist.py) from {relative(model)}, do not edit",
             f"* model md5 {digest}",
             f"* each cell of {relative(cells)} with the globals of {relative(globals_)} and the field",
             f"* solutions' loss ({LOSS}), every value as ngspice evaluates the model's expressions",
             "* the metal1 spine of each is its ground (node 0)"]
    for cell, names in ports.items():
        lines += ["", f".subckt {cell} {' '.join(names)}", *flat[cell], f".ends {cell}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="the transformers' lumped model as a flat netlist of numbers")
    parser.add_argument("output", nargs="?", default=str(OUTPUT))
    parser.add_argument("--model", default=str(MODEL))
    parser.add_argument("--cells", default=str(CELLS))
    parser.add_argument("--globals", default=str(GLOBALS))
    parser.add_argument("--ngspice", default="ngspice")
    options = parser.parse_args()
    try:
        text = netlist(options.model, options.cells, options.globals, options.ngspice)
    except (NetlistError, OSError) as error:
        sys.exit(f"solved_netlist: {error}")
    Path(options.output).write_text(text)
    print(options.output)


if __name__ == "__main__":
    main()
