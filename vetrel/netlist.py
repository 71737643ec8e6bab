"""Flattened view of the cells, for probing device terminals."""
import re
from dataclasses import dataclass, field
from itertools import combinations


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def cards(text):
    """SPICE lines with comments dropped and continuations joined."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuits(*texts):
    found, current = {}, None
    for text in texts:
        for line in cards(text):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                current = Subcircuit(words[1].lower(), [port.lower() for port in ports])
                found.setdefault(current.name, current)
            elif head.startswith(".ends"):
                current = None
            elif current is not None and head[0] == "x":
                nodes = [word.lower() for word in re.split(r"\s+", line.split("=")[0])[1:]]
                if "=" in line:
                    nodes = nodes[:-1]
                current.instances.append((words[0].lower(), nodes[:-1], nodes[-1]))
    return found


def devices(library, top, nodes, path="", models=("sg13_lv_nmos", "sg13_lv_pmos")):
    """(instance path, terminal nets) of every device of the given models below a subcircuit instance."""
    cell = library.get(top)
    if cell is None:
        raise ValueError(f"subcircuit {top} is not defined")
    if len(nodes) != len(cell.ports):
        raise ValueError(f"{path or top}: {len(nodes)} nets for the {len(cell.ports)} ports of {top}")
    mapping = dict(zip(cell.ports, nodes))

    def net(name):
        if name in mapping:
            return mapping[name]
        return name if name == "0" else f"{path}.{name}" if path else name

    for name, inner, model in cell.instances:
        where = f"{path}.{name}" if path else name
        if model in models:
            yield where, [net(node) for node in inner]
        elif model in library:
            yield from devices(library, model, [net(node) for node in inner], where, models)


def terminal_pairs(found):
    """Distinct pairs of nets across which some device has two terminals."""
    pairs = set()
    for _, nets in found:
        for first, second in combinations(nets, 2):
            if first != second:
                pairs.add(tuple(sorted((first, second))))
    return sorted(pairs)


def watched_pairs(library, lines):
    """Terminal pairs of the sg13_lv devices below the subcircuit instances among a deck's lines."""
    found = []
    for line in lines:
        words = line.split()
        if words[-1] in library:
            found += devices(library, words[-1], words[1:-1], words[0])
    if not found:
        raise ValueError("no sg13_lv device was found to watch")
    return terminal_pairs(found)


def pair_measures(pairs):
    """ngspice control lines that print the highest and lowest voltage across each pair as highN and lowN."""
    lines = []
    for index, (first, second) in enumerate(pairs):
        difference = f"v({second})" if first == "0" else f"v({first})-v({second})"
        lines += [f"let pair = {difference}", "let high = vecmax(pair)", "let low = vecmin(pair)",
                  f"echo high{index} = $&high", f"echo low{index} = $&low"]
    return lines


def stress(values, pairs):
    """Largest magnitude across any watched pair, with the pair that set it."""
    worst = max(range(len(pairs)), key=lambda index: max(values[f"high{index}"], -values[f"low{index}"]))
    return max(values[f"high{worst}"], -values[f"low{worst}"]), pairs[worst]
