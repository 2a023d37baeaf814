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
            found.setdefault(record["row"], {})[record["where"]] = (value, record["netlist"])
    return found


def number(value):
    return f"{value:.3f}" if 0.1 <= abs(value) < 100 else f"{value:.4g}"


def table(config, values_csv, corner):
    measured = values(values_csv)
    lines = ["| Row | Limit | Worst at " + corner + " | Where | Worst over all | Where | Netlist |", "|---|---|---|---|---|---|---|"]
    for spec in rows(config):
        name = spec["name"]
        if name not in measured or spec.get("stretch") or "samples" in spec:
            continue
        better = "higher" if "min" in spec else "lower"
        limit = f"at least {spec['min']:g}" if "min" in spec else f"at most {spec['max']:g}"
        every = {where: value for where, (value, _) in measured[name].items()}
        at_corner = {where: value for where, value in every.items() if where.split()[0] == corner}
        unit = spec.get("unit", "")
        cells = [name, f"{limit} {unit}".strip()]
        if at_corner:
            pick = worst(at_corner, better)
            cells += [number(at_corner[pick]), pick]
        else:
            cells += ["", ""]
        pick = worst(every, better)
        netlists = sorted({netlist for _, netlist in measured[name].values()})
        cells += [number(every[pick]), pick, ", ".join(netlists)]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m igloo.report")
    parser.add_argument("--config", default="signoff/igloo_drive.toml")
    parser.add_argument("--values", default="build/signoff/igloo_drive/spec/values.csv")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    try:
        print(table(arguments.config, arguments.values, arguments.corner))
    except (OSError, KeyError, MeasureError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
