import argparse
import itertools
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from igloo.measure import MeasureError
from igloo.report import values

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/igloo_drive.toml"
POINT = ["--schematic", "--corner", "ss", "--at", "vdd=1.35", "--at", "temp=85"]
ROWS = {"drive_hp": ("pout_hp", "pae_hp"), "drive_lp": ("pout_lp", "pae_lp")}
PRIMARY = (r"(xt3 .* igd_xfmr_ct_se l1=)(\S+)( )", "spice/igloo_drive.spice")
AUXILIARY = (r"(name=Maux_[pn] L=0\.15 W=)(\d+)( nf=)(\d+)", "xschem/igd_core.sch")


def substitute(folder, pattern, path, replace, count):
    target = folder / path
    text, found = re.subn(pattern, replace, target.read_text())
    if found != count:
        raise MeasureError(f"{path}: {found} matches of {pattern!r}, expected {count}")
    target.write_text(text)


def point(folder, primary_nh, auxiliary_um):
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    substitute(folder, PRIMARY[0], PRIMARY[1], rf"\g<1>{primary_nh}n\g<3>", 1)
    substitute(folder, AUXILIARY[0], AUXILIARY[1], rf"\g<1>{auxiliary_um}\g<3>{auxiliary_um // 5}", 2)
    subprocess.run(["make", "-s", "netlists"], cwd=folder, check=True, capture_output=True)
    figures = {}
    for bench, rows in ROWS.items():
        subprocess.run(["signoff", "sim", CONFIG, bench, *POINT], cwd=folder, check=True, capture_output=True)
        measured = values(folder / f"build/signoff/igloo_drive.sim.{bench}/spec/values.csv")
        for row in rows:
            if row not in measured:
                raise MeasureError(f"{bench} at {folder.name} printed no {row}")
            (figures[row], _), = measured[row].values()
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m igloo.load_pull")
    parser.add_argument("--primary-nh", nargs="+", type=float, default=[1.3, 1.41, 1.5, 1.6, 1.8])
    parser.add_argument("--auxiliary-um", nargs="+", type=int, default=[240, 300, 360, 450])
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "load_pull")
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args(argv)
    grid = list(itertools.product(arguments.primary_nh, arguments.auxiliary_um))
    with ThreadPoolExecutor(arguments.workers) as pool:
        results = list(pool.map(lambda job: point(arguments.folder / f"t3_{job[0]:g}n_aux_{job[1]}", *job), grid))
    lines = ["| T3 primary (nH) | Auxiliary (um) | pout_hp (dBm) | pae_hp (%) | pout_lp (dBm) | pae_lp (%) |",
             "|---|---|---|---|---|---|"]
    for (primary_nh, auxiliary_um), figures in zip(grid, results):
        cells = [f"{primary_nh:g}", f"{auxiliary_um}"] + [f"{figures[row]:.2f}" for row in ("pout_hp", "pae_hp", "pout_lp", "pae_lp")]
        lines.append("| " + " | ".join(cells) + " |")
    table = "\n".join(lines)
    (arguments.folder / "table.md").write_text(table + "\n")
    print(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
