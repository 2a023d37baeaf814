import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

from igloo import model
from igloo.measure import MeasureError, worst

CORNERS = ("tt", "ss", "ff")
PINS = [
    ("rf_in", "input", "50 ohm single-ended, through a shielded pad and T1. The greatest S11 from 2.4 to 2.5 GHz is "
     "{span:s11_hp} over the corners in high power and {span:s11_lp} in low power",
     "the driver's gates are shorted to their centre tap"),
    ("rf_in_ret", "input", "return of T1's primary and the pad's shield, tied on the board to the source's ground",
     "as enabled"),
    ("rf_out", "output", "50 ohm single-ended, from T3 and a 0.2 pF pad, returned through vss. The greatest S22 from "
     "2.4 to 2.5 GHz is {span:s22_hp} over the corners in high power and {span:s22_lp} in low power", "no output"),
    ("en", "input", "CMOS, high enables. The main bias turns on at {span:en_rise} of vdd while en rises and off at "
     "{span:en_fall} while it falls. rf_out is within 1 dB of its final amplitude {span:turn_on} after en rises "
     "(high power, 3 dBm)", "low"),
    ("mode", "input", "CMOS, high selects high power. The auxiliary bias turns on at {span:mode_rise} of vdd and "
     "off at {span:mode_fall}. At 6 dBm and 1.65 V, rf_out stays within 0.1 dB of its amplitude at 68 ns from "
     "{span:mode_up} after mode rises, and of its amplitude at 18 ns from {span:mode_down} after it falls. The "
     "output has not settled at either instant, because the auxiliary bias is still charging after a rise and the "
     "output is still recovering from a dip below its low-power amplitude after a fall, so it reaches 0.1 dB of its "
     "final amplitude later than these times", "no effect"),
    ("iref", "input", "20 uA from an external reference, sunk by a diode-connected nfet at {span:iref_on}. The rows "
     "are held at 20 uA only", "{figure:disabled/tt_temp_27_vdd_1.65/iref_off_v} V, still sinking "
     "{figure:disabled/tt_temp_27_vdd_1.65/iref_off_ua} uA (tt, 1.65 V, 27 C)"),
    ("vdd", "supply", "1.35 to 1.65 V. Idle current {figure:quiescent/tt/iq_ma} mA in low-power mode, and "
     "{figure:function/tt/psupply_mw} mW of supply power in high-power mode at 3 dBm (tt, 1.5 V, 27 C). Decoupled "
     "on chip, reached through 1 nH and 0.1 ohm of bond wire", "{span:ioff_corners} over every corner, supply and "
     "temperature"),
    ("vss", "ground", "chip ground, down-bonded (0.1 nH and 0.05 ohm in the benches)", "as enabled"),
]
POINTS = [
    ("drive_hp", "ss_temp_85_vdd_1.35", "pout_dbm", "output, high power, 3 dBm"),
    ("drive_hp", "ss_temp_85_vdd_1.35", "pae_pct", "PAE"),
    ("drive_hp", "ss_temp_85_vdd_1.35", "psupply_mw", "supply power"),
    ("drive_hp", "ss_temp_85_vdd_1.35", "ipeak_ma", "peak current into a cascode drain node"),
    ("drive_hp", "ss_temp_85_vdd_1.35", "vds_main_v", "voltage across the main pair at that peak"),
    ("drive_hp", "ss_temp_85_vdd_1.35", "vds_cascode_v", "voltage across the cascode at that peak"),
    ("drive_hp", "ss_temp_85_vdd_1.35", "vgs_cascode_v", "cascode gate to source at that peak"),
    ("drive_hp", "ss_temp_-40_vdd_1.35", "pout_dbm", "output, high power, 3 dBm"),
    ("drive_hp", "ss_temp_-40_vdd_1.35", "ipeak_ma", "peak current into a cascode drain node"),
    ("drive_hp", "ss_temp_-40_vdd_1.35", "vds_main_v", "voltage across the main pair at that peak"),
    ("drive_hp", "ss_temp_-40_vdd_1.35", "vds_cascode_v", "voltage across the cascode at that peak"),
    ("quiescent", "tt", "iq_ma", "supply current, low power, no drive, 1.5 V, 27 C"),
    ("quiescent", "tt", "pq_mw", "supply power, same point"),
    ("quiescent", "tt", "i_main_lp_ma", "main pair, both sides"),
    ("quiescent", "tt", "i_driver_lp_ma", "driver pair"),
    ("quiescent", "tt", "i_main_hp_ma", "main and auxiliary pairs in high-power mode"),
    ("tracking", "tt", "main_change_pct", "main pair's idle change from 1.35 to 1.65 V, 27 C"),
    ("tracking", "tt", "driver_change_pct", "driver pair's idle change, same"),
    ("function", "tt", "pout_dbm", "output from the enable edge, high power, 3 dBm, 1.5 V, 27 C"),
    ("function", "tt", "psupply_mw", "supply power, same point"),
    ("peak", "ff_temp_-40_vdd_1.65", "vgate_driver_v", "half the driver's differential gate swing, 6 dBm"),
    ("peak", "ff_temp_-40_vdd_1.65", "vgs_driver", "driver gate to source, every state"),
    ("cmz", "tt", "zcm_driver_hp_ohm", "common-mode impedance of a driver drain at 4.8 GHz"),
]
MODE_NAMES = {"hp": "high-power", "lp": "low-power"}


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


def bounded(spec):
    return "min" in spec or "max" in spec


def margin(spec, value):
    """Distance of value inside the nearer of the row's limits, negative outside."""
    inside = []
    if "min" in spec:
        inside.append(value - spec["min"])
    if "max" in spec:
        inside.append(spec["max"] - value)
    return min(inside)


def verdict(spec, value):
    if not bounded(spec):
        return "no limit"
    met = "met" if margin(spec, value) >= 0 else "missed"
    return f"{met}, stretch" if spec.get("stretch") else met


def worst_point(measured, name, spec):
    """Value and place with the least margin to the row's limit, or to the nearer of two limits."""
    every = measured[name]
    pick = worst({index: margin(spec, value) for index, (_, value) in enumerate(every)}, "higher")
    return every[pick][1], every[pick][0]


def source(spec):
    bench = spec["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if bench == "eta":
        return "lumped netlist"
    if bench.endswith("_sch"):
        return "schematic"
    return "extracted"


def span(measured, spec):
    """The least to the greatest of a row's values, with its unit, or its one value."""
    found = [value for _, value in measured[spec["name"]]]
    text = number(found[0]) if len(found) == 1 else f"{number(min(found))} to {number(max(found))}"
    return f"{text} {spec.get('unit', '')}".strip()


def summary(measured, spec):
    """Limit, figure, place, source and verdict of a row; the span of its values where it has no limit."""
    name = spec["name"]
    unit = spec.get("unit", "")
    limit = f"{limit_text(spec)} {unit}".strip() if bounded(spec) else "none"
    notes = (["stretch"] if spec.get("stretch") else []) + (
        [f"{spec.get('statistic', 'each')} of {spec['samples']} samples"] if "samples" in spec else [])
    if notes:
        limit = f"{limit}, {', '.join(notes)}"
    if name not in measured:
        return [name, limit, "not run", "", source(spec), "not run"]
    if bounded(spec):
        value, where = worst_point(measured, name, spec)
        return [name, limit, f"{number(value)} {unit}".strip(), where, source(spec), verdict(spec, value)]
    places = list(dict.fromkeys(place for place, _ in measured[name]))
    where = places[0] if len(places) == 1 else f"{len(places)} points"
    return [name, limit, span(measured, spec), where, source(spec), "no limit"]


def readme_table(config, values_csv):
    """Every row with a limit that is not a stretch row, as a markdown table."""
    measured = values(values_csv)
    lines = ["| Row | Limit | Worst | Where | From | Verdict |", "|---|---|---|---|---|---|"]
    for spec in rows(config):
        if bounded(spec) and not spec.get("stretch"):
            lines.append("| " + " | ".join(summary(measured, spec)) + " |")
    return "\n".join(lines)


def datasheet_table(config, values_csv):
    """Every row as an RST csv-table."""
    measured = values(values_csv)
    lines = [".. csv-table::", '   :header: "Row", "Limit", "Worst or span", "Where", "From", "Verdict"', ""]
    for spec in rows(config):
        lines.append("   " + ", ".join(f'"{cell}"' for cell in summary(measured, spec)))
    return "\n".join(lines)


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


def netlists(config):
    """Drawn and schematic cells of a configuration, from its library and cell entries."""
    data = tomllib.loads(Path(config).read_text())
    cells = data.get("library", {}).get("cells", [])
    drawn = {entry["name"] for entry in data.get("cell", []) if entry.get("layout")}
    if data.get("library", {}).get("layout"):
        drawn = set(cells)
    return [cell for cell in cells if cell in drawn], [cell for cell in cells if cell not in drawn]


def simple_table(header, body):
    """An RST simple table, its columns as wide as their widest cell."""
    widths = [max(len(str(line[k])) for line in [header] + body) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    def text(line):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
    return "\n".join([rule, text(header), rule] + [text(line) for line in body] + [rule])


def list_table(header, body):
    """An RST list-table, whose cells wrap."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + body:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(lines)


def model_records(folder):
    """The model's records of one run, per corner and mode, read from each corner's model.json."""
    records = {}
    for corner in CORNERS:
        path = Path(folder) / "spec" / "model" / corner / "model.json"
        try:
            records[corner] = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise MeasureError(f"cannot read the model's record {path}: {error}") from error
    return records


def model_tables(folder):
    records = model_records(folder)
    agreement, backoff, parameters = [], [], []
    for corner, record in records.items():
        efficiency = record["efficiency"]
        for mode, found in record["modes"].items():
            fitted = found["parameters"]
            label = f"{corner}, {MODE_NAMES[mode]}"
            agreement.append([label, f"{found['pout_dbm']:.2f}", f"{found['transistors']['pout_dbm']:.2f}",
                              f"{found['error_db']:.2f}", f"{found['pae_pct']:.1f}",
                              f"{found['transistors']['pae_pct']:.1f}",
                              f"{fitted['amam_rms_db']:.3f}", f"{fitted['ampm_rms_deg']:.1f}"])
            pae = [f"{value:.1f}" for _, _, value in model.backoff_record(fitted, efficiency, record["vdd"])]
            backoff.append([label, f"{found['op1db_dbm']:.2f}", f"{found['imd3_dbc']:.1f}", *pae[:4]])
            parameters.append([label, f"{record['vdd']:g}"] + [f"{fitted[key]:.5g}" for key in
                              ("gain", "saturation", "smoothness", "expansion", "alpha", "beta", "offset",
                               "idle", "linear", "square")])
    return "\n\n".join([
        simple_table(["Corner, mode", "Model (dBm)", "Transistors (dBm)", "Difference (dB)", "Model PAE (%)",
                      "Transistor PAE (%)", "AM-AM rms (dB)", "AM-PM rms (deg)"], agreement),
        simple_table(["Corner, mode", "OP1dB (dBm)", "IMD3 (dBc)", "PAE at 3 dBm (%)", "3 dB back-off",
                      "6 dB back-off", "9 dB back-off"], backoff),
        simple_table(["Corner, mode", "vdd (V)", "g0", "s (sqrt W)", "p", "a_x (sqrt W)", "alpha (deg/W)",
                      "beta (1/W)", "phi0 (deg)", "I0 (A)", "I1 (A/sqrt W)", "I2 (A/W)"], parameters)])


def lef_pins(path):
    """Size of a LEF macro and each pin's first rectangle, from the macro's lower-left corner, in um."""
    text = Path(path).read_text()
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    origin = re.search(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", text, re.M)
    if not size:
        raise MeasureError(f"{path} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
        shift = (float(origin.group(1)), float(origin.group(2))) if origin else (0.0, 0.0)
        pins = []
        for name, body in re.findall(r"^\s*PIN\s+(\S+)\s*\n(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
            found = re.search(r"LAYER\s+(\S+)\s*;\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", body)
            if not found:
                raise MeasureError(f"pin {name} of {path} has no rectangle")
            x1, y1, x2, y2 = (float(value) for value in found.groups()[1:])
            pins.append((name, found.group(1), (x1 + x2) / 2 + shift[0], (y1 + y2) / 2 + shift[1]))
    except ValueError as error:
        raise MeasureError(f"unparsed number in {path}: {error}") from error
    if not pins:
        raise MeasureError(f"{path} has no pin")
    return width, height, pins


def layout_tables(lef_paths):
    """Each drawn cell's size and the centre of each pin's first shape."""
    size, pins = [], []
    for path in lef_paths:
        width, height, found = lef_pins(path)
        cell = Path(path).stem
        size.append([cell, f"{width:.1f}", f"{height:.1f}", f"{width * height:,.0f}"])
        pins += [[cell, name, layer, f"{x:.1f}", f"{y:.1f}"] for name, layer, x, y in found]
    return "\n\n".join([simple_table(["Cell", "Width (um)", "Height (um)", "Area (um2)"], size),
                        simple_table(["Cell", "Pin", "Layer", "x (um)", "y (um)"], pins)])


def point_figure(run, bench, point, name):
    """A figure that a bench printed at one point of a run, from its post-processing log or, failing that, its run log."""
    folder = Path(run) / "spec" / bench / point
    for log in ("post.log", "run.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text().splitlines():
            found = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
            if found and found.group(1) == name:
                try:
                    return float(found.group(2))
                except ValueError as error:
                    raise MeasureError(f"unparsed {name} in {path}") from error
    raise MeasureError(f"no figure {name} at {bench} {point} in {folder}")


def fill(template, run, measured, specs):
    """A text with {span:ROW}, {worst:ROW} and {figure:BENCH/POINT/NAME} replaced by the run's figures."""
    def replace(match):
        kind, key = match.group(1), match.group(2)
        if kind == "figure":
            bench, point, name = key.split("/")
            return number(point_figure(run, bench, point, name))
        spec = specs[key]
        if key not in measured:
            raise MeasureError(f"the run has no row {key}")
        unit = spec.get("unit", "")
        if kind == "worst":
            value, where = worst_point(measured, key, spec)
            return f"{number(value)} {unit}".strip() + f" ({where})"
        return span(measured, spec)
    return re.sub(r"\{(span|worst|figure):([^}]+)\}", replace, template)


def pin_table(config, run):
    measured = values(Path(run) / "spec" / "values.csv")
    specs = {spec["name"]: spec for spec in rows(config)}
    body = [[pin, direction, fill(text, run, measured, specs), fill(disabled, run, measured, specs)]
            for pin, direction, text, disabled in PINS]
    return list_table(["Pin", "Direction", "Levels, range and load", "While disabled"], body)


def place(point):
    """A run folder's point as the values file writes it, ss_temp_85_vdd_1.35 as ss temp=85 vdd=1.35."""
    return re.sub(r"_(temp|vdd|lgnd)_", r" \1=", point)


def points_table(run):
    body = [[f"{bench} at {place(point)}", name, number(point_figure(run, bench, point, name)), meaning]
            for bench, point, name, meaning in POINTS]
    return simple_table(["Bench and point", "Figure", "Value", "Meaning"], body)


def replace_block(path, name, text, comment):
    """Put text between a document's begin and end markers of name."""
    begin, end = comment(f"{name}: written by python3 -m igloo.report, not edited by hand"), comment(f"end of {name}")
    content = Path(path).read_text()
    pattern = re.compile(re.escape(begin) + r"\n.*?\n" + re.escape(end), re.S)
    if len(pattern.findall(content)) != 1:
        raise MeasureError(f"{path} does not hold exactly one block {name}")
    Path(path).write_text(pattern.sub(lambda _: f"{begin}\n\n{text}\n\n{end}", content))


def markdown_comment(text):
    return f"<!-- {text} -->"


def rst_comment(text):
    return f".. {text}"


def verdicts(run):
    """Each configuration's verdict in the signoff folder that holds run, as "NAME SIGNOFF VERDICT"."""
    found = []
    for report in sorted(Path(run).parent.glob("*/report.json")):
        try:
            data = json.loads(report.read_text())
            found.append(f"{data['name']} SIGNOFF {data['verdict']}")
        except (OSError, ValueError, KeyError) as error:
            raise MeasureError(f"cannot read the verdict in {report}: {error}") from error
    if not found:
        raise MeasureError(f"no report.json beside {run}")
    return found


def write_documents(config, run, label, readme, datasheet, lef_paths):
    values_csv = Path(run) / "spec" / "values.csv"
    heading = f"From {label}, in which {', '.join(verdicts(run))}."
    replace_block(readme, "results", f"{heading}\n\n{readme_table(config, values_csv)}", markdown_comment)
    replace_block(datasheet, "results", f"{heading}\n\n{datasheet_table(config, values_csv)}", rst_comment)
    replace_block(datasheet, "model", f"{heading}\n\n{model_tables(run)}", rst_comment)
    replace_block(datasheet, "pins", f"{heading}\n\n{pin_table(config, run)}", rst_comment)
    replace_block(datasheet, "points", f"{heading}\n\n{points_table(run)}", rst_comment)
    replace_block(datasheet, "layout", f"From the LEF abstracts that Magic wrote in the same build.\n\n"
                                      f"{layout_tables(lef_paths)}", rst_comment)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m igloo.report")
    parser.add_argument("--config", default="signoff/igloo_drive.toml")
    parser.add_argument("--values", default="build/signoff/igloo_drive/spec/values.csv")
    parser.add_argument("--brief", action="store_true", help="one run's figures beside their limits")
    parser.add_argument("--write", metavar="RUN", help="write the README's and the datasheet's tables from RUN, "
                                                       "a signoff run folder such as build/signoff/igloo_drive")
    parser.add_argument("--label", default="the run named by --write", help="the run's name in the documents")
    parser.add_argument("--lef", nargs="*", default=[], help="the drawn cells' LEF abstracts of the same build")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    arguments = parser.parse_args(argv)
    try:
        if arguments.write:
            if not arguments.lef:
                raise MeasureError("no LEF abstract given for the layout tables")
            write_documents(arguments.config, arguments.write, arguments.label, arguments.readme, arguments.datasheet,
                            arguments.lef)
        elif arguments.brief:
            print(brief(arguments.config, arguments.values))
        else:
            print(readme_table(arguments.config, arguments.values))
    except (OSError, KeyError, MeasureError, model.ModelError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
