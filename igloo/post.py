import argparse
import os
import sys
from pathlib import Path

import numpy as np

from igloo import measure, netlist
from igloo.raw import RawError, vectors

SETTLE_CYCLES = 10
SETTLE_GAP = 100e-9
DISABLED_WINDOW = 100e-9
DISABLED_SETTLE = 200e-9
FLOOR_V = 1e-9
COMMON_MODE = {
    "driver_gates": ("xdut.gp_drv", "xdut.gn_drv"),
    "driver_drains": ("xdut.dp", "xdut.dn"),
    "main_gates": ("xdut.gp", "xdut.gn"),
    "cascode_drains": ("xdut.outp", "xdut.outn"),
}
CASCODE_GATE = "xdut.xcore.cascode_gate"
FLAT_BAND = (2.2e9, 2.7e9, 51)
MATCH_BAND = (2.4e9, 2.5e9, 11)
# the driver pair by its nets, as drain, gate and source, so that schematic and extracted names both serve
DRIVER = (("xdut.dp", "xdut.gp_drv", "vss"), ("xdut.dn", "xdut.gn_drv", "vss"))
SUPPLY_ENDS = {"low": 1.35, "high": 1.65}
ENABLE_EDGE = 1e-9
IDLE_WINDOW = 20e-9
SETTLE_TOLERANCE = 0.01
REPLICA_GATES = {"main": "xdut.vb_main", "driver": "xdut.vb_drv"}
LOOPS = {"main": ("ib_main", "vloop_main"), "drv": ("ib_drv", "vloop_drv")}
TURN_ON_EDGE = 10e-9
MODE_EDGES = {"mode_up_ns": (220e-9, 288e-9, 290e-9), "mode_down_ns": (290e-9, 308e-9, 310e-9)}
TURN_ON_DB = 1.0

# At 6 dBm both modes are near saturation and differ by about 0.5 dB, so a mode change is timed to 0.1 dB.
MODE_DB = 0.1
LEVEL_RAMPS = {"en": ("xdut.vb_main", (0.1e-6, 2.1e-6), (2.3e-6, 4.3e-6)),
               "mode": ("xdut.vb_aux", (4.8e-6, 6.8e-6), (7.0e-6, 9.0e-6))}


def emit(name, value):
    if not np.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def spurs(data, start):
    time = data["time"]
    lines = measure.spectrum(time, measure.voltage(data, "rf_out"), start, measure.WINDOW_CYCLES)
    worst_cm = FLOOR_V
    for first, second in COMMON_MODE.values():
        common = measure.voltage(data, first) + measure.voltage(data, second)
        cm_lines = measure.spectrum(time, common, start, measure.WINDOW_CYCLES)
        worst_cm = max(worst_cm, measure.largest_spur(cm_lines, measure.WINDOW_CYCLES))
    return measure.spur_db(lines, measure.WINDOW_CYCLES), measure.dbv(worst_cm)


def stack_knee(data, start):
    """Drain current peak of either side, and the voltages across the stack at that instant."""
    late = data["time"] >= start
    best = None
    for side in ("p", "n"):
        drain = measure.current(data, f"v.xdut.vsense_{side}")[late]
        index = int(np.argmax(drain))
        if best is None or drain[index] > best[0]:
            source = measure.voltage(data, f"xdut.xcore.source_{side}")[late][index]
            output = measure.voltage(data, f"xdut.out{side}")[late][index]
            gate = measure.voltage(data, CASCODE_GATE)[late][index]
            best = (drain[index], source, output - source, gate - source)
    return best


def drive(folder):
    data = vectors(folder / "drive.raw")
    start = measure.last_window(data)
    output_dbm, pae, supply_w = measure.drive_figures(data, start)
    spur_dbc, spur_cm_dbv = spurs(data, start)
    peak_a, main_v, cascode_v, cascode_gate_v = stack_knee(data, start)
    emit("pout_dbm", output_dbm)
    emit("pae_pct", pae)
    emit("psupply_mw", 1e3 * supply_w)
    emit("spur_dbc", spur_dbc)
    emit("spur_cm_dbv", spur_cm_dbv)
    emit("ipeak_ma", 1e3 * peak_a)
    emit("vds_main_v", main_v)
    emit("vds_cascode_v", cascode_v)
    emit("vgs_cascode_v", cascode_gate_v)


def envelope_settle(time, wave, edge, final_start, final_stop, tolerance_db):
    """Time from edge after which each cycle's amplitude stays within tolerance_db of the final window's."""
    final = abs(measure.fundamental(time, wave, final_start, int(round((final_stop - final_start) * measure.F0))))
    if not final > 0:
        raise measure.MeasureError("the output has no amplitude in its final window")
    period = 1 / measure.F0
    count = int((final_start - edge) * measure.F0)
    outside = [k for k in range(count)
               if not abs(20 * np.log10(max(abs(measure.fundamental(time, wave, edge + k * period, 1)), 1e-30) / final))
               <= tolerance_db]
    if not outside:
        return 0.0
    if outside[-1] == count - 1:
        raise measure.MeasureError("the output has not settled before its final window")
    return (outside[-1] + 1) * period


def function(folder):
    data = vectors(folder / "function.raw")
    time = data["time"]
    late = time[-1] - SETTLE_CYCLES / measure.F0
    early = late - SETTLE_GAP
    start = measure.last_window(data)
    output_dbm, _, supply_w = measure.drive_figures(data, start)
    late_dbm = measure.dbm(measure.fundamental(time, measure.voltage(data, "rf_out"), late, SETTLE_CYCLES))
    early_dbm = measure.dbm(measure.fundamental(time, measure.voltage(data, "rf_out"), early, SETTLE_CYCLES))
    spur_dbc, spur_cm_dbv = spurs(data, start)
    emit("pout_dbm", output_dbm)
    emit("psupply_mw", 1e3 * supply_w)
    emit("settle_db", abs(late_dbm - early_dbm))
    emit("turn_on_ns", 1e9 * envelope_settle(time, measure.voltage(data, "rf_out"), TURN_ON_EDGE, start, time[-1],
                                             TURN_ON_DB))
    emit("spur_dbc", spur_dbc)
    emit("spur_cm_dbv", spur_cm_dbv)


def sparameter(data, name):
    if name not in data:
        raise measure.MeasureError(f"the raw file has no {name}")
    return data[name]


def in_band(frequency, band):
    low, high, points = band
    inside = (frequency >= low - 1) & (frequency <= high + 1)
    if inside.sum() < points or frequency[inside].min() > low + 1 or frequency[inside].max() < high - 1:
        raise measure.MeasureError(f"the sweep does not hold {points} points from {low / 1e9:g} to {high / 1e9:g} GHz")
    return inside


def sparam(folder):
    for mode in ("hp", "lp"):
        data = vectors(folder / f"sparam_{mode}.raw")
        k, delta = measure.stability(*(sparameter(data, name) for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2")))
        fine = vectors(folder / f"sparam_band_{mode}.raw")
        frequency = sparameter(fine, "frequency").real
        gain = 20 * np.log10(np.abs(sparameter(fine, "s_2_1")))
        reflection = 20 * np.log10(np.abs(sparameter(fine, "s_1_1")))
        flat = in_band(frequency, FLAT_BAND)
        match = in_band(frequency, MATCH_BAND)
        emit(f"gain_{mode}_db", float(np.interp(measure.F0, frequency, gain)))
        emit(f"flat_{mode}_db", float(gain[flat].max() - gain[flat].min()))
        emit(f"s11_{mode}_db", float(reflection[match].max()))
        emit(f"s22_{mode}_db", float(20 * np.log10(np.abs(sparameter(fine, "s_2_2")))[match].max()))
        emit(f"kmin_{mode}", float(k.min()))
        emit(f"dmax_{mode}", float(delta.max()))


def terminal_wave(data, net):
    return np.zeros_like(data["time"]) if net in ("0", "gnd") else measure.voltage(data, net)


def peak(folder):
    found = netlist.devices(folder / "run.sp")
    if not found:
        raise measure.MeasureError("no kit transistor in the deck")
    data = vectors(folder / "peak.raw")
    for kind in ("1v8", "5v0"):
        worst_value, worst_name = -1.0, ""
        for _, name, nets in (device for device in found if device[0] == kind):
            waves = [terminal_wave(data, net) for net in nets]
            for first in range(len(waves)):
                for second in range(first + 1, len(waves)):
                    value = float(np.abs(waves[first] - waves[second]).max())
                    if value > worst_value:
                        worst_value, worst_name = value, f"{name} {nets[first]} {nets[second]}"
        if worst_value < 0:
            raise measure.MeasureError(f"no {kind} device in the deck")
        print(f"worst {kind} pair: {worst_name}")
        emit(f"vmax_{kind}", worst_value)
    driver = [side for side in DRIVER
              if any(kind == "1v8" and nets[1] == side[1] and {nets[0], nets[2]} == {side[0], side[2]}
                     for kind, _, nets in found)]
    if len(driver) != len(DRIVER):
        raise measure.MeasureError("the driver pair is not in the deck")
    for figure, terminal in (("vgd_driver", 0), ("vgs_driver", 2)):
        emit(figure, max(float(np.abs(measure.voltage(data, nets[1]) - terminal_wave(data, nets[terminal])).max()) for nets in driver))
    gates = measure.voltage(data, driver[0][1]) - measure.voltage(data, driver[1][1])
    emit("vgate_driver_v", 0.5 * float(np.abs(gates).max()))
    for figure, (edge, final_start, final_stop) in MODE_EDGES.items():
        emit(figure, 1e9 * envelope_settle(data["time"], measure.voltage(data, "rf_out"), edge, final_start, final_stop,
                                           MODE_DB))


def quiescent(folder):
    idle = []
    for mode in ("lp", "hp"):
        data = vectors(folder / f"quiescent_{mode}.raw")
        time = data["time"]
        stop = time[-1]
        start = stop - 20e-9
        supply_current = -measure.window_mean(time, measure.current(data, "vsup"), start, stop)
        supply_volts = measure.window_mean(time, measure.voltage(data, "vsupply"), start, stop)
        main_p = measure.window_mean(time, measure.current(data, "v.xdut.vsense_p"), start, stop)
        main_n = measure.window_mean(time, measure.current(data, "v.xdut.vsense_n"), start, stop)
        driver = measure.window_mean(time, measure.current(data, "v.xdut.vsense_drv"), start, stop)
        late = time >= stop - 50e-9
        nodes = [measure.voltage(data, "rf_out"), measure.voltage(data, CASCODE_GATE)]
        nodes += [measure.voltage(data, a) + measure.voltage(data, b) for a, b in COMMON_MODE.values()]
        idle.append(max(measure.detrended_peak_to_peak(time[late], node[late]) for node in nodes))
        emit(f"i_main_{mode}_ma", 1e3 * (main_p + main_n))
        emit(f"i_driver_{mode}_ma", 1e3 * driver)
        if mode == "lp":
            emit("iref_on_v", measure.window_mean(time, measure.voltage(data, "iref"), start, stop))
            emit("pq_mw", 1e3 * supply_current * supply_volts)
            emit("iq_ma", 1e3 * supply_current)
            emit("imbalance_pct", 100 * (main_p - main_n) / (0.5 * (main_p + main_n)))
    emit("idle_dbv", measure.dbv(max(idle), FLOOR_V))


def change_pct(low, high):
    if not (low > 0 and high > 0):
        raise measure.MeasureError("an idle current is not positive")
    return 100 * (high / low - 1)


def settle_time(time, wave, start, tolerance=SETTLE_TOLERANCE, window=IDLE_WINDOW):
    """Time from start after which wave stays within tolerance of its mean over the last window."""
    stop = time[-1]
    final = measure.window_mean(time, wave, stop - window, stop)
    if not np.isfinite(final) or final == 0:
        raise measure.MeasureError("the final value is zero or not finite")
    outside = np.nonzero((time >= start) & ~(np.abs(wave - final) <= tolerance * abs(final)))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] > stop - window:
        raise measure.MeasureError("the wave has not settled before its final window")
    return float(time[last + 1] - start)


def tracking(folder):
    idle = {}
    for end, volts in SUPPLY_ENDS.items():
        data = vectors(folder / f"tracking_{end}.raw")
        time = data["time"]
        stop = time[-1]
        start = stop - IDLE_WINDOW
        supply = measure.window_mean(time, measure.voltage(data, "vsupply"), start, stop)
        if abs(supply - volts) > 1e-3:
            raise measure.MeasureError(f"the {end} run is at {supply:g} V, not {volts:g} V")
        main = measure.current(data, "v.xdut.vsense_p") + measure.current(data, "v.xdut.vsense_n")
        idle[end] = (measure.window_mean(time, main, start, stop),
                     measure.window_mean(time, measure.current(data, "v.xdut.vsense_drv"), start, stop))
        emit(f"i_main_{end}_ma", 1e3 * idle[end][0])
        emit(f"i_driver_{end}_ma", 1e3 * idle[end][1])
        for name, node in REPLICA_GATES.items():
            idle[end, name] = settle_time(time, measure.voltage(data, node), ENABLE_EDGE)
            emit(f"startup_{name}_{end}_ns", 1e9 * idle[end, name])
    emit("main_change_pct", change_pct(idle["low"][0], idle["high"][0]))
    emit("driver_change_pct", change_pct(idle["low"][1], idle["high"][1]))
    emit("startup_ns", 1e9 * max(idle[end, name] for end in SUPPLY_ENDS for name in REPLICA_GATES))


def return_ratio(voltage_node, voltage_probe, current_node, current_probe):
    """Tian's return ratio from a probe voltage run and an injected current run at one break.

    The probe source runs from the injected node to the far side of the break, and each run
    gives the injected node's voltage and the current through the probe from that node.
    """
    cross = 2 * (voltage_probe * current_node - voltage_node * current_probe) + voltage_node + current_probe
    return cross / (1 - cross)


def phase_margin(frequency, ratio):
    """Least phase margin in degrees over the falling unity crossings, and the crossing frequency."""
    magnitude = np.abs(ratio)
    if not (np.all(np.isfinite(ratio)) and np.all(np.isfinite(frequency))):
        raise measure.MeasureError("the return ratio is not finite")
    if magnitude[0] <= 1:
        raise measure.MeasureError("the loop has no gain at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    if abs(phase[0]) > 90:
        raise measure.MeasureError("the loop feeds back positively at the lowest frequency")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(falls) == 0:
        raise measure.MeasureError("the loop gain does not fall to one within the sweep")
    crossings = []
    for k in falls:
        span = np.log(magnitude[k:k + 2])
        share = span[0] / (span[0] - span[1])
        crossings.append((180 + phase[k] + share * (phase[k + 1] - phase[k]),
                          frequency[k] * (frequency[k + 1] / frequency[k]) ** share))
    return min(crossings)


def bias_loop(folder):
    for name, (node, probe) in LOOPS.items():
        runs = [vectors(folder / f"loop_{name}_{kind}.raw") for kind in ("voltage", "current")]
        frequency = runs[0]["frequency"].real
        if len(frequency) != len(runs[1]["frequency"]) or np.any(frequency != runs[1]["frequency"].real):
            raise measure.MeasureError(f"the two runs of loop {name} differ in frequency")
        ratio = return_ratio(measure.voltage(runs[0], node), measure.current(runs[0], probe),
                             measure.voltage(runs[1], node), measure.current(runs[1], probe))
        margin, crossing = phase_margin(frequency, ratio)
        emit(f"pm_{name}_deg", margin)
        emit(f"fc_{name}_mhz", 1e-6 * crossing)


def disabled(folder):
    data = vectors(folder / "disabled.raw")
    time = data["time"]
    stop = time[-1]
    if stop < DISABLED_SETTLE:
        raise measure.MeasureError(f"the disabled run ends at {stop:g} s, before {DISABLED_SETTLE:g} s")
    start = stop - DISABLED_WINDOW
    supply = -measure.window_mean(time, measure.current(data, "vsup"), start, stop)
    reference = -measure.window_mean(time, measure.current(data, "vref_supply"), start, stop)
    emit("ioff_ua", 1e6 * supply)
    emit("iref_off_v", measure.window_mean(time, measure.voltage(data, "iref"), start, stop))
    emit("iref_off_ua", 1e6 * reference)


def crossing(time, pin, node, window, level):
    """Pin voltage where node first crosses level inside window."""
    inside = np.nonzero((time >= window[0]) & (time <= window[1]))[0]
    above = node[inside] >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if above[0] == above[-1] or len(changes) == 0:
        raise measure.MeasureError(f"the node does not cross {level:g} V between {window[0]:g} and {window[1]:g} s")
    k = inside[changes[0]]
    share = (level - node[k]) / (node[k + 1] - node[k])
    return float(pin[k] + share * (pin[k + 1] - pin[k]))


def levels(folder):
    """Fraction of vdd at which each pin turns its bias node on while rising and off while falling."""
    data = vectors(folder / "levels.raw")
    time = data["time"]
    for pin, (node, rising, falling) in LEVEL_RAMPS.items():
        wave = measure.voltage(data, node)
        held = measure.window_mean(time, wave, rising[1], falling[0])
        supply = measure.window_mean(time, measure.voltage(data, "vdd"), rising[1], falling[0])
        if not (held > 0.1 and supply > 1):
            raise measure.MeasureError(f"{node} holds {held:g} V with {pin} high, so the bias did not start")
        for edge, window in (("rise", rising), ("fall", falling)):
            emit(f"{pin}_{edge}_frac", crossing(time, measure.voltage(data, pin), wave, window, held / 2) / supply)


BENCHES = {"drive": drive, "function": function, "sparam": sparam, "peak": peak, "quiescent": quiescent,
           "tracking": tracking, "bias_loop": bias_loop, "disabled": disabled, "levels": levels}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m igloo.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        BENCHES[arguments.bench](Path(arguments.folder))
    except (RawError, measure.MeasureError, netlist.NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
