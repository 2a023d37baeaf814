import csv
import math

import numpy as np
from scipy import optimize

from igloo import measure

DRIVES_DBM = (-20.0, -10.0, -4.0, 0.0, 6.0)
TEST_DBM = 3.0
BACKOFF_DB = 6.0
COUPLING = 0.7
WINDING_Q = 12.0
MODES = ("hp", "lp")
SWEEP_COLUMNS = ("drive_dbm", "primary_w", "phase_deg", "supply_a")


class ModelError(ValueError):
    pass


# equations

def optimum_efficiency(coupling, q_primary, q_secondary):
    """Efficiency of a transformer into the load that maximises it."""
    figure = coupling ** 2 * q_primary * q_secondary
    return figure / (1 + math.sqrt(1 + figure)) ** 2


def rapp(amplitude, gain, saturation, smoothness):
    """AM-AM of the Rapp form, with amplitudes as the square root of power."""
    linear = gain * np.asarray(amplitude, dtype=float)
    return linear / (1 + (linear / saturation) ** (2 * smoothness)) ** (1 / (2 * smoothness))


def am_am(amplitude, gain, saturation, smoothness, expansion):
    """Rapp AM-AM whose linear gain rises with drive as sqrt(1 + (a/expansion)^2).

    The rise stands for the class C pair turning on and the class AB pair's current rising with drive.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    return rapp(amplitude * np.sqrt(1 + (amplitude / expansion) ** 2), gain, saturation, smoothness)


def saleh_phase(amplitude, alpha, beta, offset):
    """AM-PM of the Saleh form in degrees, with an offset for the absolute phase."""
    square = np.asarray(amplitude, dtype=float) ** 2
    return offset + alpha * square / (1 + beta * square)


def supply_current(output, idle, linear, square):
    """Supply current against the output amplitude, as the fundamental drain current sets it."""
    output = np.asarray(output, dtype=float)
    return idle + linear * output + square * output ** 2


def amplitude(power_dbm):
    return math.sqrt(1e-3 * 10 ** (power_dbm / 10))


def dbm(power_w):
    if not power_w > 0:
        raise ModelError(f"power {power_w!r} W has no dBm")
    return 10 * math.log10(power_w / 1e-3)


# sweep files

def write_sweep(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(SWEEP_COLUMNS)
        for row in rows:
            writer.writerow([f"{row[name]:.9g}" for name in SWEEP_COLUMNS])


def read_sweep(path):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    if not lines or tuple(lines[0]) != SWEEP_COLUMNS:
        raise ModelError(f"{path} does not begin with the columns {','.join(SWEEP_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(SWEEP_COLUMNS):
            raise ModelError(f"{path} line {number} has {len(line)} fields, not {len(SWEEP_COLUMNS)}")
        try:
            values = [float(field) for field in line]
        except ValueError as error:
            raise ModelError(f"{path} line {number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path} line {number} holds a value that is not finite")
        rows.append(dict(zip(SWEEP_COLUMNS, values)))
    return rows


# fits

EXPANSION_BOUNDS = (1e-4, 10.0)


def fit_am_am(drive, output):
    """Least squares in dB from several starts, each parameter positive and the expansion bounded."""
    def error(log_parameters):
        return 20 * np.log10(am_am(drive, *np.exp(log_parameters)) / output)

    low = np.log([1e-3, 1e-5, 0.2, EXPANSION_BOUNDS[0]])
    high = np.log([1e5, 1e2, 50.0, EXPANSION_BOUNDS[1]])
    best = None
    for expansion in (1e-3, 1e-2, 1e-1, 1.0):
        start = np.log([output[0] / drive[0], output.max() * 1.2, 2.0, expansion])
        result = optimize.least_squares(error, start, bounds=(low, high), max_nfev=5000)
        if result.status > 0 and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise ModelError("the AM-AM fit did not converge from any start")
    return [float(value) for value in np.exp(best.x)], float(np.sqrt(np.mean(best.fun ** 2)))


def fit_am_pm(drive, phase):
    """Saleh AM-PM, linear in alpha and the offset for each beta, with beta searched on a grid and then refined.

    The search stops where the knee of the phase curve reaches the lowest drive, so that the fit
    cannot place a step below the sweep.
    """
    square = drive ** 2

    def solve(beta):
        basis = np.vstack([square / (1 + beta * square), np.ones_like(square)]).T
        (alpha, offset), *_ = np.linalg.lstsq(basis, phase, rcond=None)
        residual = saleh_phase(drive, alpha, beta, offset) - phase
        return float(np.sum(residual ** 2)), float(alpha), float(offset)

    grid = np.concatenate([[0.0], np.geomspace(1e-2, 1 / square.min(), 161)])
    costs = [solve(beta)[0] for beta in grid]
    index = int(np.argmin(costs))
    beta = float(grid[index])
    if index > 0:
        low = math.log(grid[max(index - 1, 1)])
        high = math.log(grid[min(index + 1, len(grid) - 1)])
        refined = optimize.minimize_scalar(lambda log_beta: solve(math.exp(log_beta))[0], bounds=(low, high),
                                           method="bounded", options={"xatol": 1e-10})
        if refined.fun < costs[index]:
            beta = math.exp(refined.x)
    cost, alpha, offset = solve(beta)
    return [alpha, beta, offset], math.sqrt(cost / len(drive))


def fit(rows):
    """Rapp, Saleh and supply-current parameters from a drive sweep at the primary of T3."""
    drives = sorted(row["drive_dbm"] for row in rows)
    if len(rows) < len(DRIVES_DBM) or len(set(drives)) != len(drives):
        raise ModelError(f"a fit needs {len(DRIVES_DBM)} distinct drive points, not {len(rows)}")
    if any(row["primary_w"] <= 0 or row["supply_a"] <= 0 for row in rows):
        raise ModelError("a sweep point has no output power or no supply current")
    rows = sorted(rows, key=lambda row: row["drive_dbm"])
    drive = np.array([amplitude(row["drive_dbm"]) for row in rows])
    output = np.sqrt([row["primary_w"] for row in rows])
    phase = np.unwrap(np.radians([row["phase_deg"] for row in rows])) * 180 / math.pi
    supply = np.array([row["supply_a"] for row in rows])

    (gain, saturation, smoothness, expansion), amam_rms_db = fit_am_am(drive, output)
    (alpha, beta, offset), ampm_rms_deg = fit_am_pm(drive, phase)

    basis = np.vstack([np.ones_like(output), output, output ** 2]).T
    coefficients, _, rank, _ = np.linalg.lstsq(basis, supply, rcond=None)
    if rank < 3:
        raise ModelError("the supply-current fit is singular")
    idle, linear, square = (float(value) for value in coefficients)

    parameters = {
        "gain": gain, "saturation": saturation, "smoothness": smoothness, "expansion": expansion,
        "alpha": alpha, "beta": beta, "offset": offset,
        "idle": idle, "linear": linear, "square": square,
        "amam_rms_db": amam_rms_db, "ampm_rms_deg": ampm_rms_deg,
    }
    if not all(math.isfinite(value) for value in parameters.values()):
        raise ModelError("a fitted parameter is not finite")
    return parameters


# records

def output_amplitude(parameters, drive):
    return am_am(drive, parameters["gain"], parameters["saturation"], parameters["smoothness"],
                 parameters["expansion"])


def output_w(parameters, drive_dbm, efficiency):
    """Power into the load at a single-tone drive."""
    return efficiency * float(output_amplitude(parameters, amplitude(drive_dbm))) ** 2


def pae_pct(parameters, drive_dbm, efficiency, vdd):
    wave = float(output_amplitude(parameters, amplitude(drive_dbm)))
    supply = float(supply_current(wave, parameters["idle"], parameters["linear"], parameters["square"]))
    return measure.pae_pct(output_w=efficiency * wave ** 2,
                           input_w=1e-3 * 10 ** (drive_dbm / 10),
                           supply_w=vdd * supply)


def compression_input(parameters, compression_db=1.0):
    """Drive amplitude at which the gain has fallen compression_db below its small-signal value.

    The gain may first rise with drive, so the search starts above the drive of greatest gain.
    """
    grid = np.logspace(-6, 1, 1401)
    gain = output_amplitude(parameters, grid) / grid
    target = parameters["gain"] * 10 ** (-compression_db / 20)
    peak = int(np.argmax(gain))
    below = np.nonzero(gain[peak:] < target)[0]
    if not len(below):
        raise ModelError("the gain never falls by the compression step")
    upper = peak + int(below[0])
    return optimize.brentq(lambda drive: float(output_amplitude(parameters, drive)) / drive - target,
                           grid[upper - 1], grid[upper], xtol=1e-12)


def output_compression_dbm(parameters, efficiency):
    wave = float(output_amplitude(parameters, compression_input(parameters)))
    return dbm(efficiency * wave ** 2)


def two_tone(parameters, tone_w, efficiency, points=256):
    """Tone and third-order line powers at the load for two equal tones of available power tone_w.

    The model has no memory, so the result does not depend on the tone spacing.
    """
    turn = 2j * math.pi * np.arange(points) / points
    envelope = math.sqrt(tone_w) * (np.exp(turn) + np.exp(-turn))
    magnitude = np.abs(envelope)
    wave = output_amplitude(parameters, magnitude)
    phase = np.radians(saleh_phase(magnitude, parameters["alpha"], parameters["beta"], 0.0))
    direction = np.where(magnitude > 0, envelope / np.where(magnitude > 0, magnitude, 1), 0)
    output = math.sqrt(efficiency) * wave * direction * np.exp(1j * phase)
    lines = np.fft.fft(output) / points
    tones = abs(lines[1]) ** 2 + abs(lines[-1]) ** 2
    third = max(abs(lines[3]) ** 2, abs(lines[-3]) ** 2)
    return tones, third


def imd3_dbc(parameters, efficiency, reference_dbm=TEST_DBM, backoff_db=BACKOFF_DB):
    """IMD3 with the two tones together backoff_db below the single-tone output at reference_dbm."""
    target_w = output_w(parameters, reference_dbm, efficiency) * 10 ** (-backoff_db / 10)

    def excess(log_tone_w):
        return math.log10(two_tone(parameters, 10 ** log_tone_w, efficiency)[0] / target_w)

    high = math.log10(1e-3 * 10 ** (reference_dbm / 10))
    low = high - 6
    if excess(low) > 0 or excess(high) < 0:
        raise ModelError("the two-tone level cannot be bracketed")
    tone_w = 10 ** optimize.brentq(excess, low, high, xtol=1e-9)
    tones, third = two_tone(parameters, tone_w, efficiency)
    return 10 * math.log10(third / (tones / 2))


def backoff_record(parameters, efficiency, vdd):
    """PAE at output back-off from the single-tone output at the test drive."""
    reference = dbm(output_w(parameters, TEST_DBM, efficiency))
    record = []
    for backoff in (0, 3, 6, 9, 12):
        def excess(drive_dbm):
            return dbm(output_w(parameters, drive_dbm, efficiency)) - (reference - backoff)
        drive = optimize.brentq(excess, DRIVES_DBM[0] - 20, TEST_DBM) if backoff else TEST_DBM
        record.append((backoff, drive, pae_pct(parameters, drive, efficiency, vdd)))
    return record
