import argparse
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from igloo import measure
from igloo.measure import WINDOW_CYCLES, current, drive_figures, last_window, voltage
from igloo.model import (COUPLING, DRIVES_DBM, MODES, TEST_DBM, WINDING_Q, ModelError, backoff_record, dbm, fit,
                         imd3_dbc, optimum_efficiency, output_compression_dbm, output_w, pae_pct, read_sweep,
                         write_sweep)
from igloo.raw import RawError, vectors

ROOT = Path(__file__).resolve().parents[1]
STOP_TIME = "58.334n"


def deck_text(*, header, cells, top, mode, drive_dbm, raw):
    mode_source = "vmode mode 0 pwl(0 0 1n 0 1.1n {vdd})" if mode == "hp" else "vmode mode 0 0"
    lines = [
        f"igloo-drive model point, {mode}, {drive_dbm:g} dBm",
        f".include {header}",
        f".include {ROOT / 'spice/transformers.spice'}",
        *(f".include {path}" for path in cells),
        ".param lgnd = 0.1n",
        "vsup vsupply 0 {vdd}",
        f".include {ROOT / 'benches/package.spice'}",
        f"xdut rf_in 0 rf_out en mode iref vdd vss {top}",
        f".param drive_dbm = {drive_dbm:.6g}",
        f".include {ROOT / 'benches/source.spice'}",
        "ven en 0 pwl(0 0 1n 0 1.1n {vdd})",
        mode_source,
        ".control",
        "save time v(emf) v(rf_out) i(vsup) v(vsupply) v(xdut.outp) v(xdut.outn) "
        "i(v.xdut.vsense_p) i(v.xdut.vsense_n)",
        f"tran 1p {STOP_TIME} 0 2p",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelError(f"ngspice failed on {path} (exit {result.returncode}), see {name}.log")
    # ngspice can exit 0 after an error in a control block, so its log is read as well
    errors = [line for line in (folder / f"{name}.log").read_text().splitlines() if line.lower().startswith("error")]
    if errors:
        raise ModelError(f"ngspice reported {errors[0]!r} on {path}")
    return vectors(folder / f"{name}.raw")


def primary_point(data):
    """Fundamental power into T3's primary, its phase against the source, and the supply current."""
    time = data["time"]
    start = last_window(data)
    power = 0.0
    for side in ("p", "n"):
        wave = measure.fundamental(time, voltage(data, f"xdut.out{side}"), start, WINDOW_CYCLES)
        drain = measure.fundamental(time, current(data, f"v.xdut.vsense_{side}"), start, WINDOW_CYCLES)
        power -= 0.5 * (wave * np.conj(drain)).real
    differential = measure.fundamental(time, voltage(data, "xdut.outp") - voltage(data, "xdut.outn"),
                                       start, WINDOW_CYCLES)
    source = measure.fundamental(time, voltage(data, "emf"), start, WINDOW_CYCLES)
    stop = start + WINDOW_CYCLES / measure.F0
    supply = -measure.window_mean(time, current(data, "vsup"), start, stop)
    return power, math.degrees(np.angle(differential / source)), supply


def sweep_jobs(header, netlist):
    schematic = [ROOT / "build/sch/igloo_drive_sch.spice"]
    configured = [Path(netlist), ROOT / "spice/igloo_drive.spice"]
    jobs = []
    for mode in MODES:
        for drive in DRIVES_DBM:
            name = f"sweep_{mode}_{drive:+g}dbm"
            jobs.append((mode, drive, name, deck_text(header=header, cells=schematic, top="igloo_drive_sch",
                                                      mode=mode, drive_dbm=drive, raw=f"{name}.raw")))
        name = f"transistors_{mode}"
        jobs.append((mode, None, name, deck_text(header=header, cells=configured, top="igloo_drive",
                                                 mode=mode, drive_dbm=TEST_DBM, raw=f"{name}.raw")))
    return jobs


def run(folder, header, netlist, vdd, workers):
    for path in (Path(header), Path(netlist), ROOT / "build/sch/igloo_drive_sch.spice"):
        if not path.is_file():
            raise ModelError(f"missing {path}")
    jobs = sweep_jobs(header, netlist)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: simulate(folder, job[2], job[3]), jobs))

    efficiency = optimum_efficiency(COUPLING, WINDING_Q, WINDING_Q)
    records = {"vdd": vdd, "efficiency": efficiency, "modes": {}}
    for mode in MODES:
        rows = []
        transistors = None
        for (job_mode, drive, _, _), data in zip(jobs, results):
            if job_mode != mode:
                continue
            if drive is None:
                output_dbm, pae, supply_w = drive_figures(data, last_window(data))
                primary_w, _, _ = primary_point(data)
                transistors = {"pout_dbm": output_dbm, "pae_pct": pae, "primary_dbm": dbm(primary_w)}
                continue
            power, phase, supply = primary_point(data)
            rows.append({"drive_dbm": drive, "primary_w": power, "phase_deg": phase, "supply_a": supply})
        write_sweep(folder / f"sweep_{mode}.csv", rows)
        parameters = fit(read_sweep(folder / f"sweep_{mode}.csv"))
        model_dbm = dbm(output_w(parameters, TEST_DBM, efficiency))
        records["modes"][mode] = {
            "parameters": parameters,
            "transistors": transistors,
            "pout_dbm": model_dbm,
            "pae_pct": pae_pct(parameters, TEST_DBM, efficiency, vdd),
            "primary_dbm": dbm(output_w(parameters, TEST_DBM, 1.0)),
            "op1db_dbm": output_compression_dbm(parameters, efficiency),
            "imd3_dbc": imd3_dbc(parameters, efficiency),
            "error_db": abs(model_dbm - transistors["pout_dbm"]),
        }
    return records


def report(records):
    efficiency = records["efficiency"]
    print(f"eta_formula_db = {10 * math.log10(efficiency):.6g}")
    for mode in MODES:
        record = records["modes"][mode]
        print(f"err_{mode}_db = {record['error_db']:.6g}")
        print(f"model_pout_{mode}_dbm = {record['pout_dbm']:.6g}")
        print(f"transistor_pout_{mode}_dbm = {record['transistors']['pout_dbm']:.6g}")
        print(f"model_primary_{mode}_dbm = {record['primary_dbm']:.6g}")
        print(f"transistor_primary_{mode}_dbm = {record['transistors']['primary_dbm']:.6g}")
        print(f"model_pae_{mode}_pct = {record['pae_pct']:.6g}")
        print(f"transistor_pae_{mode}_pct = {record['transistors']['pae_pct']:.6g}")
        print(f"amam_rms_{mode}_db = {record['parameters']['amam_rms_db']:.6g}")
        print(f"ampm_rms_{mode}_deg = {record['parameters']['ampm_rms_deg']:.6g}")
        for backoff, _, pae in backoff_record(record["parameters"], efficiency, records["vdd"])[1:]:
            print(f"pae_backoff_{backoff}db_{mode}_pct = {pae:.6g}")
    print(f"op1db_dbm = {records['modes']['hp']['op1db_dbm']:.6g}")
    print(f"imd3_dbc = {records['modes']['hp']['imd3_dbc']:.6g}")
    print(f"op1db_lp_dbm = {records['modes']['lp']['op1db_dbm']:.6g}")
    print(f"imd3_lp_dbc = {records['modes']['lp']['imd3_dbc']:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m igloo.model_bench")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args(argv)
    missing = [name for name in ("folder", "header", "netlist", "vdd") if getattr(arguments, name) is None]
    if missing:
        print(f"error: no {', '.join(missing)} (set by signoff in SIGNOFF_DIR, _HEADER, _NETLIST and _VDD)",
              file=sys.stderr)
        return 1
    folder = Path(arguments.folder)
    try:
        records = run(folder, arguments.header, arguments.netlist, float(arguments.vdd), arguments.workers)
        (folder / "model.json").write_text(json.dumps(records, indent=1))
        report(records)
    except (ModelError, RawError, measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
