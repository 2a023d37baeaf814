import math

import numpy as np

F0 = 2.4e9
LOAD_OHM = 50.0
WINDOW_CYCLES = 20
RAMP_END = 20e-9
RAMP_GAP = 30e-9


class MeasureError(ValueError):
    pass


def uniform(time, value, start, stop, points):
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run (0 to {time[-1]:g} s)")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def spectrum(time, value, start, cycles, f0=F0, per_cycle=64):
    """Complex peak amplitude of each harmonic of f0 / cycles over a whole-cycle window."""
    points = cycles * per_cycle
    _, samples = uniform(time, value, start, start + cycles / f0, points)
    lines = np.fft.rfft(samples) / points
    lines[1:] *= 2
    return lines


def fundamental(time, value, start, cycles, f0=F0):
    return spectrum(time, value, start, cycles, f0)[cycles]


def window_mean(time, value, start, stop):
    _, samples = uniform(time, value, start, stop, 4096)
    return float(np.mean(samples))


def power_w(peak_volts, load_ohm=LOAD_OHM):
    return abs(peak_volts) ** 2 / (2 * load_ohm)


def dbm(peak_volts, load_ohm=LOAD_OHM):
    power = power_w(peak_volts, load_ohm)
    if power <= 0:
        raise MeasureError("no power")
    return 10 * math.log10(power / 1e-3)


def available_w(source_emf_peak, source_ohm=LOAD_OHM):
    return power_w(source_emf_peak / 2, source_ohm)


def pae_pct(*, output_w, input_w, supply_w):
    if supply_w <= 0:
        raise MeasureError("supply power must be positive")
    return 100 * (output_w - input_w) / supply_w


def largest_spur(lines, cycles):
    """Largest line that is no harmonic of the drive, DC aside."""
    magnitude = np.abs(lines)
    return float(max(magnitude[k] for k in range(1, len(magnitude)) if k % cycles))


def spur_db(lines, cycles):
    """Largest line that is no harmonic of the drive, in dB below the fundamental."""
    return 20 * math.log10(max(largest_spur(lines, cycles), 1e-12) / abs(lines[cycles]))


def detrended_peak_to_peak(time, value):
    scale = time - time.mean()
    trend = np.polyval(np.polyfit(scale, value, 2), scale)
    residual = value - trend
    return float(residual.max() - residual.min())


def dbv(volts, floor=1e-9):
    return 20 * math.log10(max(volts, floor))


def worst(values, better):
    """Key of the worst value; better is 'higher' or 'lower'."""
    if not values:
        raise MeasureError("nothing to pick from")
    if better not in ("higher", "lower"):
        raise MeasureError(f"better must be 'higher' or 'lower', not {better!r}")
    pick = min if better == "higher" else max
    return pick(values, key=lambda key: values[key])


def voltage(data, node):
    for name in (f"v({node})", node):
        if name in data:
            return data[name]
    raise MeasureError(f"the raw file has no voltage of {node}")


def current(data, source):
    for name in (f"i({source})", f"{source}#branch"):
        if name in data:
            return data[name]
    raise MeasureError(f"the raw file has no current of {source}")


def last_window(data):
    return data["time"][-1] - WINDOW_CYCLES / F0


def drive_figures(data, start):
    time = data["time"]
    if start < RAMP_END + RAMP_GAP:
        raise MeasureError(f"the window opens at {start:g} s, less than 30 ns after the drive ramp")
    output = fundamental(time, voltage(data, "rf_out"), start, WINDOW_CYCLES)
    source = fundamental(time, voltage(data, "emf"), start, WINDOW_CYCLES)
    stop = start + WINDOW_CYCLES / F0
    supply_w = -window_mean(time, current(data, "vsup") * voltage(data, "vsupply"), start, stop)
    pae = pae_pct(output_w=power_w(output), input_w=available_w(source), supply_w=supply_w)
    return dbm(output), pae, supply_w


def stability(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)
