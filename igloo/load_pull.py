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
DRIVE_POINT = ["--corner", "ss", "--at", "vdd=1.35", "--at", "temp=85"]
IDLE_POINT = ["--corner", "tt", "--at", "vdd=1.65", "--at", "temp=85"]
SMALL_SIGNAL = ["--corner", "tt,ss,ff"]
BENCHES = {"drive_hp": (DRIVE_POINT, ("pout_hp", "pae_hp")), "drive_lp": (DRIVE_POINT, ("pout_lp", "pae_lp")),
           "quiescent": (IDLE_POINT, ("pq_lp",)), "sparam": (SMALL_SIGNAL, ("gain_lp", "flat_hp", "flat_lp"))}
SWEPT = {"sparam"}
PRIMARY = (r"(xt3 .* igd_xfmr_ct_se l1=)(\S+)( )", "spice/igloo_drive.spice")
AUXILIARY = (r"(name=Maux_[pn] L=0\.15 W=5 nf=1 mult=)(\d+)()", "xschem/igd_core.sch")
AUXILIARY_LAYOUT = (r"(set device\(aux\) +\{sky130_fd_pr__nfet_01v8 5 0\.15 )(\d+)(\})", "layout/igd_core.tcl")
FINGER_UM = 5
FLOOR = {"pae_lp": 12.5, "pout_lp": 8.5, "gain_lp": 14.0}
CEILING = {"pq_lp": 38.5, "flat_hp": 3.0, "flat_lp": 3.0}
LIMIT = {"pout_hp": 14.0, "pae_hp": 22.0}
COLUMNS = ("pout_hp", "pae_hp", "pout_lp", "pae_lp", "pq_lp", "gain_lp", "flat_hp", "flat_lp")
HEADINGS = ("pout_hp (dBm)", "pae_hp (%)", "pout_lp (dBm)", "pae_lp (%)", "pq_lp (mW)", "gain_lp (dB)", "flat_hp (dB)",
            "flat_lp (dB)")


def substitute(folder, pattern, path, replace, count):
    target = folder / path
    text, found = re.subn(pattern, replace, target.read_text())
    if found != count:
        raise MeasureError(f"{path}: {found} matches of {pattern!r}, expected {count}")
    target.write_text(text)


def present():
    primary = re.search(PRIMARY[0], (ROOT / PRIMARY[1]).read_text()).group(2)
    fingers = re.search(AUXILIARY[0], (ROOT / AUXILIARY[1]).read_text()).group(2)
    return float(primary.rstrip("n")), int(fingers) * FINGER_UM


def point(folder, primary_nh, auxiliary_um):
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    fingers = auxiliary_um // FINGER_UM
    substitute(folder, PRIMARY[0], PRIMARY[1], rf"\g<1>{primary_nh:g}n\g<3>", 1)
    substitute(folder, AUXILIARY[0], AUXILIARY[1], rf"\g<1>{fingers}\g<3>", 2)
    substitute(folder, AUXILIARY_LAYOUT[0], AUXILIARY_LAYOUT[1], rf"\g<1>{fingers}\g<3>", 1)
    subprocess.run(["make", "-s", "netlists", "layout", "extract"], cwd=folder, check=True, capture_output=True)
    figures = {}
    for bench, (where, rows) in BENCHES.items():
        # signoff sim exits 1 on a missed row too, so a run counts as failed only where it printed no figure
        done = subprocess.run(["signoff", "sim", CONFIG, bench, "-j", "1", *where], cwd=folder, capture_output=True)
        result = folder / f"build/signoff/igloo_drive.sim.{bench}/spec/values.csv"
        measured = values(result) if result.is_file() else {}
        for row in rows:
            if row not in measured or (bench not in SWEPT and len(measured[row]) != 1):
                raise MeasureError(f"{bench} printed no single {row} (exit {done.returncode})")
            found = [value for _, value in measured[row]]
            figures[row] = max(found) if row in CEILING else min(found)
    return figures


def attempt(folder, primary_nh, auxiliary_um):
    try:
        return point(folder, primary_nh, auxiliary_um), ""
    except subprocess.CalledProcessError as error:
        return None, f"{' '.join(error.cmd)} exited {error.returncode}"
    except MeasureError as error:
        return None, str(error)


def misses(figures):
    found = [f"{row} below {floor:g}" for row, floor in FLOOR.items() if figures[row] < floor]
    found += [f"{row} above {ceiling:g}" for row, ceiling in CEILING.items() if figures[row] > ceiling]
    return found


def margin(figures):
    power = 10 ** ((figures["pout_hp"] - LIMIT["pout_hp"]) / 10) - 1
    efficiency = figures["pae_hp"] / LIMIT["pae_hp"] - 1
    return min(power, efficiency)


def choose(results):
    feasible = [(margin(figures), key) for key, (figures, failure) in results.items() if figures and not misses(figures)]
    return max(feasible)[1] if feasible else None


def document(results, choice, now):
    lines = ["Load-pull of the output load and the width ratio", "=" * 48, "",
             "This page is written by ``make loadpull`` (``igloo/load_pull.py``) and is not edited by hand.",
             "Each point is a copy of the project with T3's primary inductance and the auxiliary pair's width",
             "changed in the schematic and in the layout script, its main pair kept at 2 x 900 um. Each copy drew",
             "and extracted igd_core and ran ``signoff sim`` on drive_hp and drive_lp at ss, 1.35 V, 85 C and on",
             "quiescent at tt, 1.65 V, 85 C, and sparam at tt, ss and ff over the supply and temperature points of",
             "its rows, so every figure here comes from the extracted core with the other leaves from their",
             "schematics. The small-signal columns give the worst of those twelve points. A point is feasible",
             "where pae_lp is at least 12.5 %, pout_lp at least 8.5 dBm, pq_lp at most 38.5 mW, gain_lp at least",
             "14 dB and flat_hp and flat_lp at most 3 dB. T1, T2 and the output tuning MIM stay as the project holds them, tuned for the",
             "chosen point, so the small-signal bounds judge each other point with an interstage that was not tuned",
             "for it. The choice is the feasible point whose smaller relative margin over the pout_hp limit (14 dBm,",
             "in milliwatts) and the pae_hp limit (22 %) is largest.", "",
             f"The choice is a T3 primary of {choice[0]:g} nH with {choice[1]} um of auxiliary width a side." if choice
             else "No point is feasible.",
             f"The schematic holds {now[0]:g} nH and {now[1]} um.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - T3 primary (nH)", "     - Auxiliary (um)"] + [f"     - {heading}" for heading in HEADINGS] + ["     - Outcome"]
    for (primary_nh, auxiliary_um), (figures, failure) in results.items():
        cells = [f"{primary_nh:g}", f"{auxiliary_um}"]
        if figures:
            cells += [f"{figures[row]:.2f}" for row in COLUMNS]
            missed = misses(figures)
            outcome = "; ".join(missed) if missed else f"margin {100 * margin(figures):.1f} %"
            if (primary_nh, auxiliary_um) == choice:
                outcome += ", chosen"
        else:
            cells += ["failed"] * len(COLUMNS)
            outcome = failure
        lines.append("   * - " + cells[0])
        lines += [f"     - {cell}" for cell in cells[1:] + [outcome]]
    lines += ["", ".. image:: figures/load_pull.png", ""]
    return "\n".join(lines)


def plot(results, choice, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.0), dpi=100)
    widths = sorted({key[1] for key in results})
    for auxiliary_um in widths:
        points = sorted((key[0], figures) for key, (figures, _) in results.items() if key[1] == auxiliary_um and figures)
        for axis, row in zip(axes, ("pout_hp", "pae_hp")):
            axis.plot([p for p, _ in points], [f[row] for _, f in points], marker="o", label=f"aux {auxiliary_um} um")
            missed = [(p, f[row]) for p, f in points if misses(f)]
            if missed:
                axis.plot(*zip(*missed), "x", color="black", markersize=8)
    for axis, row, unit in zip(axes, ("pout_hp", "pae_hp"), ("dBm", "%")):
        if choice and results[choice][0]:
            axis.plot(choice[0], results[choice][0][row], "s", markerfacecolor="none", color="red", markersize=11)
        axis.axhline(LIMIT[row], color="grey", linestyle="--", linewidth=0.8)
        axis.set_xlabel("T3 primary (nH)")
        axis.set_ylabel(f"{row} ({unit})")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle("Extracted core, ss, 1.35 V, 85 C (x misses a feasibility bound, square is the choice)", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m igloo.load_pull")
    parser.add_argument("--primary-nh", nargs="+", type=float, default=[1.26, 1.36, 1.46])
    parser.add_argument("--auxiliary-um", nargs="+", type=int, default=[480, 540, 600])
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "load_pull")
    parser.add_argument("--document", type=Path, default=ROOT / "doc" / "load_pull.rst")
    parser.add_argument("--workers", type=int, default=8)
    arguments = parser.parse_args(argv)
    grid = list(itertools.product(arguments.primary_nh, arguments.auxiliary_um))
    with ThreadPoolExecutor(arguments.workers) as pool:
        outcomes = list(pool.map(lambda job: attempt(arguments.folder / f"t3_{job[0]:g}n_aux_{job[1]}", *job), grid))
    results = dict(zip(grid, outcomes))
    choice = choose(results)
    arguments.document.write_text(document(results, choice, present()))
    plot(results, choice, arguments.document.parent / "figures" / "load_pull.png")
    print(arguments.document.read_text())
    return 0 if choice else 1


if __name__ == "__main__":
    sys.exit(main())
