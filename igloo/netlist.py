import re
from pathlib import Path

DEVICE_CLASSES = {
    "1v8": ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"),
    "5v0": ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"),
}


class NetlistError(ValueError):
    pass


def logical_lines(path, seen=None):
    """Lines of a SPICE file with continuations joined, following includes that sit beside it."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    joined = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"continuation with nothing before it in {path}")
            joined[-1] += " " + line[1:]
            continue
        joined.append(line)
    lines = []
    for line in joined:
        words = line.split()
        if words[0].lower() == ".include" and len(words) > 1:
            target = (path.parent / words[1].strip("'\"")).resolve()
            if target.parent == path.parent.resolve() and target.is_file():
                lines.extend(logical_lines(target, seen))
                continue
        lines.append(line)
    return lines


def parse(path):
    """Subcircuit definitions and top-level instances: {name: (ports, instances)}."""
    subcircuits = {}
    top = []
    current = None
    for line in logical_lines(path):
        words = re.sub(r"'[^']*'|\{[^}]*\}", "0", line).split()
        head = words[0].lower()
        if head == ".control":
            current = "control"
            continue
        if head == ".endc":
            current = None
            continue
        if current == "control":
            continue
        if head == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
            continue
        if head == ".ends":
            if not isinstance(current, tuple):
                raise NetlistError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
            continue
        if head[0] == "x":
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise NetlistError(f"instance with no subcircuit: {line}")
            instance = (head, nodes[:-1], nodes[-1])
            (current[2] if isinstance(current, tuple) else top).append(instance)
    return subcircuits, top


def devices(path):
    """Every kit transistor of the flattened deck as (class, path, terminal nodes)."""
    subcircuits, top = parse(path)
    found = []

    def walk(instances, prefix, mapping):
        for name, nodes, model in instances:
            nets = [mapping.get(node, node if node in ("0", "gnd") else prefix + node) for node in nodes]
            kind = next((key for key, models in DEVICE_CLASSES.items() if model in models), None)
            if kind:
                found.append((kind, prefix + name, nets))
            elif model in subcircuits:
                ports, inner = subcircuits[model]
                if len(ports) != len(nets):
                    raise NetlistError(f"{prefix + name} has {len(nets)} nodes for {len(ports)} ports of {model}")
                walk(inner, f"{prefix}{name}.", dict(zip(ports, nets)))

    walk(top, "", {})
    return found
