import argparse
import csv
import sys
import tomllib
from pathlib import Path

from igloo.measure import MeasureError, worst


def rows(config):
    config = Path(config)
    data = tomllib.loads(config.read_text())
    specs = list(data.get("spec", []))
    include = data.get("include")
    if include:
        specs = tomllib.loads(Path(include).read_text()).get("spec", []) + specs
    return specs


def values(path):
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if not record.get("value"):
                continue
            try:
                value = float(record["value"])
            except ValueError as error:
                raise MeasureError(f"unparsed value {record['value']!r} of {record['row']}") from error
            # a list, because a statistic row prints two values at one place (mean less and plus 3 sigma)
            found.setdefault(record["row"], []).append((record["where"], value))
    return found


def number(value):
    return f"{value:.3f}" if 0.1 <= abs(value) < 100 else f"{value:.4g}"


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"from {spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"at least {spec['min']:g}"
    if "max" in spec:
        return f"at most {spec['max']:g}"
    return "none"


def margin(spec, value):
    """Distance of value inside the nearer of the row's limits, negative outside."""
    inside = []
    if "min" in spec:
        inside.append(value - spec["min"])
    if "max" in spec:
        inside.append(spec["max"] - value)
    return min(inside)


def worst_cell(measured, name, spec):
    """Figure and place with the least margin to the row's limit, or to the nearer of two limits."""
    if name not in measured:
        return ["not run", ""]
    every = measured[name]
    pick = worst({index: margin(spec, value) for index, (_, value) in enumerate(every)}, "higher")
    return [number(every[pick][1]), every[pick][0]]


def table(config, extracted_csv, schematic_csv):
    extracted = values(extracted_csv)
    schematic = values(schematic_csv)
    lines = ["| Row | Limit | Extracted core | Where | Schematic | Where |", "|---|---|---|---|---|---|"]
    for spec in rows(config):
        name = spec["name"]
        if name not in extracted or spec.get("stretch") or "samples" in spec:
            continue
        unit = spec.get("unit", "")
        cells = [name, f"{limit_text(spec)} {unit}".strip()] + worst_cell(extracted, name, spec) + worst_cell(schematic, name, spec)
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def source(spec):
    bench = spec["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if bench == "eta":
        return "lumped netlist"
    if bench.endswith("_sch"):
        return "schematic"
    return "extracted core"


def datasheet(config, values_csv):
    """Every row with its limit, worst figure, where it falls and where the figure comes from, as an RST list-table."""
    measured = values(values_csv)
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Worst", "     - Where", "     - From"]
    for spec in rows(config):
        name = spec["name"]
        unit = spec.get("unit", "")
        if "min" in spec or "max" in spec:
            limit = f"{limit_text(spec)} {unit}"
            figure, where = worst_cell(measured, name, spec)
            figure = f"{figure} {unit}" if where else figure
        else:
            limit = "none"
            found = measured.get(name, [])
            figure = " and ".join(f"{number(value)} {unit}" for _, value in found) or "not run"
            where = ", ".join(dict.fromkeys(place for place, _ in found))
        notes = []
        if spec.get("stretch"):
            notes.append("stretch")
        if "samples" in spec:
            notes.append(f"{spec.get('statistic', 'each')} of {spec['samples']} samples")
        if notes:
            limit = f"{limit.strip()}, {', '.join(notes)}"
        cells = [name, limit.strip(), figure.strip(), where, source(spec)]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


def netlists(config):
    """Drawn and schematic cells of a configuration, from its library and cell entries."""
    data = tomllib.loads(Path(config).read_text())
    cells = data.get("library", {}).get("cells", [])
    drawn = {entry["name"] for entry in data.get("cell", []) if entry.get("layout")}
    if data.get("library", {}).get("layout"):
        drawn = set(cells)
    return [cell for cell in cells if cell in drawn], [cell for cell in cells if cell not in drawn]


def verdict(spec, value):
    if "min" not in spec and "max" not in spec:
        return "no limit"
    met = "met" if margin(spec, value) >= 0 else "missed"
    return f"{met}, stretch" if spec.get("stretch") else met


def brief(config, values_csv):
    """Row, limit, figure and verdict of a run, under a line naming what every place shares and the cells' netlists."""
    measured = values(values_csv)
    places = [place.split() for found in measured.values() for place, _ in found]
    shared = [word for word in (places[0] if places else []) if all(word in place for place in places)]
    drawn, schematic = netlists(config)
    heading = [f"at {' '.join(shared) or 'several points'}: "
               f"extracted {', '.join(drawn) or 'none'}; from the schematic {', '.join(schematic) or 'none'}"]
    lines = heading + [f"{'row':<16}{'limit':<18}{'figure':>10}       {'verdict'}"]
    for spec in rows(config):
        name = spec["name"]
        for place, value in measured.get(name, []):
            figure = f"{number(value):>10} {spec.get('unit', ''):<5}"
            extra = " ".join(word for word in place.split() if word not in shared)
            lines.append(f"{name:<16}{limit_text(spec):<18}{figure} {verdict(spec, value)}"
                         + (f", at {extra}" if extra else ""))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m igloo.report")
    parser.add_argument("--config", default="signoff/igloo_drive.toml")
    parser.add_argument("--values", default="build/signoff/igloo_drive/spec/values.csv")
    parser.add_argument("--schematic", default="build/schematic/spec/values.csv")
    parser.add_argument("--brief", action="store_true", help="one run's figures beside their limits")
    parser.add_argument("--datasheet", action="store_true", help="every row as an RST table with its source")
    arguments = parser.parse_args(argv)
    try:
        if arguments.brief:
            print(brief(arguments.config, arguments.values))
        elif arguments.datasheet:
            print(datasheet(arguments.config, arguments.values))
        else:
            print(table(arguments.config, arguments.values, arguments.schematic))
    except (OSError, KeyError, MeasureError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
