import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {
    "ss_rc_low": dict(process="ss", vdd=1.35, temp=-40, res="low", cap="low"),
    "ff_rc_high": dict(process="ff", vdd=1.65, temp=-40, res="high", cap="high"),
    "ss_hot_high_supply": dict(process="ss", vdd=1.65, temp=85, res="high", cap="high"),
    "ff_hot_low_supply": dict(process="ff", vdd=1.35, temp=85, res="low", cap="low"),
}
BLOCKS = [("igd_core", "igd_core", "idle"), ("igd_bias", "igloo_drive", "quiescent"),
          ("igd_driver", "igloo_drive", "sparam"), ("igd_enable", "igloo_drive", "function"),
          ("T3 trap and feed", "igloo_drive", "cmz")]
ROW = re.compile(r"^row (\S+), (.+?): (.*)$")


def configuration(folder, name):
    text = (ROOT / "signoff" / f"{name}.toml").read_text()
    for corner, values in CORNERS.items():
        text += f'\n[[corner]]\nname = "{corner}"\n'
        text += "".join(f'{key} = "{value}"\n' if isinstance(value, str) else f"{key} = {value}\n"
                        for key, value in values.items())
    path = folder / f"{name}.toml"
    path.write_text(text)
    return path


def records(text, block, bench, corner, outcome):
    rows = [match.groups() for match in map(ROW.match, text.splitlines()) if match]
    # signoff sim exits 1 on a missed row too, so a run counts as failed only where it printed no row
    if not rows:
        tail = text.strip().splitlines()[-1:] or [""]
        rows.append(("", "failed", f"{outcome}: {tail[0]}"))
    return [(block, bench, corner, *row) for row in rows]


def run(folder, configs, block, config, bench, corner):
    out = folder / corner / bench
    command = ["signoff", "sim", str(configs[config].relative_to(ROOT)), bench, "--corner", corner,
               "--out", str(out.relative_to(ROOT)), "-j", "1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{corner}.{bench}.log").write_text(done.stdout + done.stderr)
    return records(done.stdout + done.stderr, block, bench, corner, f"exit {done.returncode}")


def logged(folder, block, config, bench, corner):
    """The records of a run from its saved log, for a page rewritten without running again."""
    path = folder / f"{corner}.{bench}.log"
    if not path.is_file():
        return [(block, bench, corner, "", "failed", f"no log {path.name}")]
    return records(path.read_text(), block, bench, corner, "from its log")


def document(records):
    lines = ["Crossed corners", "===============", "",
             "This page is written by ``make crossed`` (``igloo/crossed.py``) and is not edited by hand.",
             "Each block's shortest bench ran once through ``signoff sim`` on a copy of the project's",
             "configuration that adds the four corners below, on the netlists that the configuration",
             "gives, so every drawn cell is extracted. These corners are outside the specification's three",
             "and are not part of the sign-off. A row's supply and temperature points are those of its",
             "configuration where it has them, else the corner's own. The outcome column copies signoff's own",
             "words.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Process", "     - Supply (V)", "     - Temperature (C)", "     - Resistors",
             "     - Capacitors"]
    for corner, values in CORNERS.items():
        lines.append(f"   * - {corner}")
        lines += [f"     - {values[key]}" for key in ("process", "vdd", "temp", "res", "cap")]
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              "   * - Block", "     - Bench", "     - Corner", "     - Row", "     - Outcome", "     - Figure"]
    for record in records:
        lines.append(f"   * - {record[0]}")
        lines += ["     - " + cell.replace("*", "\\*") for cell in record[1:]]
    judged = [record for record in records if not record[4].startswith("measured")]
    missed = [record for record in judged if not record[4].startswith("met")]
    lines += ["", f"{len(missed)} of {len(judged)} judged rows missed or failed." if missed
              else f"All {len(judged)} judged rows were met.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m igloo.crossed")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "crossed")
    parser.add_argument("--document", type=Path, default=ROOT / "doc" / "crossed_corners.rst")
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--document-only", action="store_true", help="rewrite the page from the last run's logs")
    arguments = parser.parse_args(argv)
    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    configs = {name: configuration(folder, name) for name in ("igloo_drive", "igd_core")}
    jobs = [(block, config, bench, corner) for block, config, bench in BLOCKS for corner in CORNERS]
    if arguments.document_only:
        found = [record for job in jobs for record in logged(folder, *job)]
    else:
        with ThreadPoolExecutor(arguments.workers) as pool:
            found = [record for result in pool.map(lambda job: run(folder, configs, *job), jobs) for record in result]
    arguments.document.write_text(document(found))
    print(arguments.document.read_text())
    return 0 if all(record[4] != "failed" for record in found) else 1


if __name__ == "__main__":
    sys.exit(main())
