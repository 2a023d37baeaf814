import sys
from collections import defaultdict

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    text = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * SCALE[suffix]
    return float(text)


def transistor(fields):
    if len(fields) < 6 or not fields[0].upper().startswith("X") or "fet" not in fields[5]:
        return None
    parameters = dict(field.split("=", 1) for field in fields[6:])
    return fields[1:5], fields[5], {key.lower(): number(value) for key, value in parameters.items()}


def merge(lines):
    groups = {}
    order = []
    for line in lines:
        fields = line.split()
        device = transistor(fields)
        if device is None:
            order.append(line.rstrip("\n"))
            continue
        (drain, gate, source, bulk), model, parameters = device
        key = (model, gate, bulk, frozenset((drain, source)), parameters["l"], parameters["w"])
        if key not in groups:
            groups[key] = {"name": fields[0], "fingers": 0, "area": defaultdict(float), "perimeter": defaultdict(float)}
            order.append(key)
        group = groups[key]
        group["fingers"] += 1
        group["area"][drain] += parameters.get("ad", 0.0)
        group["area"][source] += parameters.get("as", 0.0)
        group["perimeter"][drain] += parameters.get("pd", 0.0)
        group["perimeter"][source] += parameters.get("ps", 0.0)

    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, gate, bulk, pair, length, width = item
        group = groups[item]
        # the diffusion net with less junction area is written as the drain
        nets = sorted(pair, key=lambda net: (group["area"][net], net))
        drain, source = nets[0], nets[-1]
        fingers = group["fingers"]
        # The fingers are written as one finger repeated by m, not as nf, because the kit's models
        # give every instance its own fixed 50 ohm body resistors (rbodymod 1), and nf would hang all
        # the junctions on one set of them and lose gain against Magic's own netlist. mult scales the
        # kit's mismatch as for the whole device.
        merged.append(
            f"{group['name']} {drain} {gate} {source} {bulk} {model} "
            f"w={width:.6g} l={length:.6g} "
            f"ad={group['area'][drain] / fingers:.6g} as={group['area'][source] / fingers:.6g} "
            f"pd={group['perimeter'][drain] / fingers:.6g} ps={group['perimeter'][source] / fingers:.6g} "
            f"mult={fingers} m={fingers}"
        )
    return merged


def main():
    source, target = sys.argv[1:3]
    with open(source) as handle:
        merged = merge(handle)
    with open(target, "w") as handle:
        handle.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    main()
