import re
from collections import namedtuple
from pathlib import Path

import netlist_bench as nb
import post_noise

NOISE_DECK = nb.ROOT / "benches" / "noise.sp"
NETLIST_FILE = "cells_schematic_core.spice"
CORE = "unavar_core"
WIRES = nb.ROOT / "spice" / f"{CORE}_wires.sp"

# the core's own file first, each file holding the subcircuit of its name
SCHEMATIC = tuple(nb.ROOT / "spice" / f"{name}.sp" for name in (CORE, "unavar_gain_cell", "unavar_bias_mirror"))


# node counts of the elements other than instances
NODE_COUNTS = {"c": 2, "d": 2, "i": 2, "l": 2, "r": 2, "v": 2, "m": 4}
FARADS = re.compile(r"((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([pfa]?)")
SCALES = {"p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1.0}

Load = namedtuple("Load", "name nets value")


class Subckt:
    def __init__(self, name, ports, first):
        self.name = name
        self.ports = ports
        self.first = first
        self.last = None
        self.calls = set()


# netlist reading

def statements(lines):
    """(index of the first line, lower-case words) of every statement, continuations joined and comments left out."""
    result = []
    for index, line in enumerate(lines):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        words = re.sub(r"\s*=\s*", "=", text.lstrip("+")).lower().split()
        if text.startswith("+"):
            if not result:
                raise nb.BenchError(f"line {index + 1} continues nothing")
            result[-1][1].extend(words)
        else:
            result.append((index, words))
    return result


def leading(words):
    """The words before the first parameter."""
    for count, word in enumerate(words):
        if "=" in word or word == "params:":
            return words[:count]
    return words


def subckts(lines):
    """{name: Subckt} of the subcircuits in lines, and the subcircuits called outside them."""
    cells = {}
    outside = set()
    current = None
    for index, words in statements(lines):
        head = words[0]
        if head == ".subckt":
            if current is not None:
                raise nb.BenchError(f"line {index + 1}: a subcircuit inside {current.name}")
            names = leading(words[1:])
            if not names:
                raise nb.BenchError(f"line {index + 1}: a subcircuit without a name")
            current = Subckt(names[0], names[1:], index)
        elif head == ".ends":
            if current is None:
                raise nb.BenchError(f"line {index + 1}: .ends without .subckt")
            if current.name in cells:
                raise nb.BenchError(f"{current.name} is defined twice")
            current.last = index
            cells[current.name] = current
            current = None
        elif head.startswith("x"):
            nodes = leading(words)
            if len(nodes) < 2:
                raise nb.BenchError(f"line {index + 1}: instance {head} names no subcircuit")
            (outside if current is None else current.calls).add(nodes[-1])
    if current is not None:
        raise nb.BenchError(f"{current.name} has no .ends")
    return cells, outside


def only_core(cells, outside):
    """The core and every subcircuit of the netlist that nothing but the core calls, directly or through another."""
    dropped = {CORE}
    while True:
        kept_calls = outside.union(*(cells[name].calls for name in cells if name not in dropped))
        core_calls = set().union(*(cells[name].calls for name in dropped))
        more = (core_calls & set(cells)) - dropped - kept_calls
        if not more:
            return dropped
        dropped |= more


def nodes(words):
    head = words[0]
    if head.startswith("x"):
        return leading(words)[1:-1]
    if head[0] in NODE_COUNTS and len(words) > NODE_COUNTS[head[0]]:
        return words[1:1 + NODE_COUNTS[head[0]]]
    raise nb.BenchError(f"the nodes of {head} cannot be read")


def body(lines, cell):
    return [(index, words) for index, words in statements(lines) if cell.first < index < cell.last]


def nets(lines, cell):
    """The ports of a cell, then the other nets of its elements."""
    found = list(cell.ports)
    for _, words in body(lines, cell):
        found += [node for node in nodes(words) if node not in found]
    return found


def schematic_cells(schematic):
    """{name: (part number, lines, Subckt)} over the schematic's parts."""
    found = {}
    for number, (path, text) in enumerate(schematic):
        lines = text.splitlines()
        cells, _ = subckts(lines)
        for name, cell in cells.items():
            if name in found:
                raise nb.BenchError(f"{path} defines {name}, which is defined elsewhere too")
            found[name] = (number, lines, cell)
    if CORE not in found:
        raise nb.BenchError(f"the schematic holds no {CORE}")
    return found


def core_instances(cells):
    """{instance: words} of the core's instances of the schematic's own cells."""
    _, lines, core = cells[CORE]
    return {words[0]: words for _, words in body(lines, core)
            if words[0].startswith("x") and leading(words)[-1] in cells}


def core_nets(cells):
    """The core's own nets, and instance.net for every net inside one of its instances that is not a port."""
    _, lines, core = cells[CORE]
    found = set(nets(lines, core))
    for instance, words in core_instances(cells).items():
        _, cell_lines, cell = cells[leading(words)[-1]]
        found.update(f"{instance}.{net}" for net in nets(cell_lines, cell)[len(cell.ports):])
    return found


# wire loads

def wire_loads(text, source):
    """The capacitors of a wire-load file, each between two nets, each pair of nets once."""
    loads = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("$")[0].lower().split()
        if not words or words[0].startswith("*"):
            continue
        match = FARADS.fullmatch(words[-1])
        if len(words) != 4 or not words[0].startswith("c") or not match:
            raise nb.BenchError(f"{source}, line {number}: not a capacitor between two nets: {line.strip()}")
        value = float(match.group(1)) * SCALES[match.group(2)]
        if value <= 0:
            raise nb.BenchError(f"{source}, line {number}: {words[0]} is not positive")
        if words[1] == words[2]:
            raise nb.BenchError(f"{source}, line {number}: {words[0]} joins {words[1]} to itself")
        for load in loads:
            if load.name == words[0]:
                raise nb.BenchError(f"{source}: {load.name} is written twice")
            if set(load.nets) == set(words[1:3]):
                raise nb.BenchError(f"{source}: {load.name} and {words[0]} join the same nets")
        loads.append(Load(words[0], tuple(words[1:3]), words[3]))
    if not loads:
        raise nb.BenchError(f"{source} holds no capacitor")
    return loads


def rename_cell(lines, cell, name):
    """The lines of a cell under another name."""
    first, count = re.subn(rf"^(\s*\.subckt\s+){re.escape(cell.name)}(?=\s|$)", rf"\g<1>{name}",
                           lines[cell.first], flags=re.IGNORECASE)
    if count != 1:
        raise nb.BenchError(f"the name of {cell.name} is not on its .subckt line")
    return [first, *lines[cell.first + 1:cell.last]]


def wired_schematic(schematic, loads, source):
    """The schematic parts with the wire loads in place.

    Loads between the core's own nets go inside the core. A load on a net inside an instance goes into a copy
    of that instance's cell, which only that instance calls, because the cell's other instances carry loads
    of their own.
    """
    cells = schematic_cells(schematic)
    number, lines, core = cells[CORE]
    instances = core_instances(cells)

    # each load on the nets of the cell it goes into
    known = core_nets(cells)
    placed = {}
    for load in loads:
        for net in load.nets:
            if net not in known:
                raise nb.BenchError(f"{source}: {load.name} names {net}, which the schematic core does not have")
        inside = {net.split(".", 1)[0] for net in load.nets if "." in net}
        if len(inside) > 1:
            raise nb.BenchError(f"{source}: {load.name} joins nets inside two instances")
        if not inside:
            placed.setdefault(None, []).append((load, load.nets))
            continue
        instance = inside.pop()
        words = instances[instance]
        _, _, cell = cells[leading(words)[-1]]
        reach = {}
        for net, port in zip(leading(words)[1:-1], cell.ports):
            reach.setdefault(net, port)
        local = []
        for net in load.nets:
            if "." in net:
                local.append(net.split(".", 1)[1])
            elif net in reach:
                local.append(reach[net])
            else:
                raise nb.BenchError(f"{source}: {load.name} joins {net}, which {instance} is not connected to")
        placed.setdefault(instance, []).append((load, tuple(local)))

    # element names stay unique within each cell
    for instance, group in placed.items():
        _, cell_lines, cell = cells[CORE if instance is None else leading(instances[instance])[-1]]
        taken = {words[0] for _, words in body(cell_lines, cell)}
        clash = sorted(taken & {load.name for load, _ in group})
        if clash:
            raise nb.BenchError(f"{source}: {', '.join(clash)} is already an element of {cell.name}")

    def capacitors(group):
        return [f"* wire loads from {Path(source).name}"] + [f"{load.name} {first} {second} {load.value}"
                                                             for load, (first, second) in group]

    # instances that carry loads call their own copies
    copies = []
    calls = {}
    for instance in sorted(name for name in placed if name is not None):
        cell_name = leading(instances[instance])[-1]
        _, cell_lines, cell = cells[cell_name]
        copy = f"{cell_name}_{instance}"
        if copy in cells:
            raise nb.BenchError(f"the copy {copy} of {cell_name} for {instance} is defined already")
        copies += rename_cell(cell_lines, cell, copy) + capacitors(placed[instance]) + [f".ends {copy}"]
        calls[instance] = copy

    result = []
    continued = False
    starts = dict(statements(lines))
    for index, line in enumerate(lines):
        text = line.strip()
        if continued and text.startswith("+"):
            continue
        if continued and text and not text.startswith("*"):
            continued = False
        words = starts.get(index)
        if words and core.first < index < core.last and words[0] in calls:
            count = len(leading(words))
            result.append(" ".join(words[:count - 1] + [calls[words[0]]] + words[count:]))
            continued = True
            continue
        if index == core.last and None in placed:
            result += capacitors(placed[None])
        result.append(line)
        if index == core.last:
            result += copies

    wired = list(schematic)
    wired[number] = (schematic[number][0], "\n".join(result) + "\n")
    return wired


# replacement

def schematic_netlist(text, schematic):
    """The netlist with the core's schematic in place of its extraction and of what only the extraction called.

    schematic is a list of (path, text), the core's own file first.
    """
    lines = text.splitlines()
    cells, outside = subckts(lines)
    if CORE not in cells:
        raise nb.BenchError(f"the netlist holds no {CORE} to replace")
    dropped = only_core(cells, outside)
    kept = {name: cell for name, cell in cells.items() if name not in dropped}
    devices = outside.union(*(cell.calls for cell in cells.values())) - set(cells)

    drawn = {}
    for path, part in schematic:
        own, _ = subckts(part.splitlines())
        if Path(path).stem.lower() not in own:
            raise nb.BenchError(f"{path} holds no subcircuit {Path(path).stem}")
        for name in own:
            if name in drawn or name in kept:
                raise nb.BenchError(f"{path} defines {name}, which is defined elsewhere too")
        drawn.update(own)
    if CORE not in drawn:
        raise nb.BenchError(f"the schematic holds no {CORE}")
    if drawn[CORE].ports != cells[CORE].ports:
        raise nb.BenchError(f"the schematic's {CORE} has the ports {' '.join(drawn[CORE].ports)}, "
                            f"the extracted one {' '.join(cells[CORE].ports)}")

    # the schematic may call its own cells, the netlist's and the devices that the netlist calls
    unknown = set().union(*(cell.calls for cell in drawn.values())) - set(drawn) - set(kept) - devices
    if unknown:
        raise nb.BenchError(f"the schematic calls {', '.join(sorted(unknown))}, which neither the schematic "
                            f"nor the netlist holds or calls")

    removed = set()
    for name in dropped:
        removed.update(range(cells[name].first, cells[name].last + 1))
    result = []
    for index, line in enumerate(lines):
        if index == cells[CORE].first:
            result.append(f"* {CORE} from its schematic, with the kit's default device wiring, in place of the extraction")
            for _, part in schematic:
                result += part.splitlines()
        if index not in removed:
            result.append(line)
    return "\n".join(result) + "\n", sorted(dropped)


# bench

def figures(folder):
    return post_noise.with_reference(folder, nb.printed_value(Path(folder) / nb.RUN_LOG, "iref_ua"))


def prepare(folder, header, netlist, schematic=SCHEMATIC, wires=WIRES):
    parts = [(path, nb.read(path)) for path in schematic]

    # the devices keep the kit's pre-layout wiring beside the extracted wiring, so the wiring at the fingers
    # is counted twice and the loads err high
    parts = wired_schematic(parts, wire_loads(nb.read(wires), wires), wires)
    text, _ = schematic_netlist(nb.read(netlist), parts)
    nb.write_run(folder, NOISE_DECK, header, text, NETLIST_FILE)


if __name__ == "__main__":
    nb.run(lambda: nb.bench(prepare, figures))
