"""Random-jitter budget of the loop: an estimate from device noise, not a noise simulation.

ngspice has no periodic noise analysis and its devices are silent in transient, so the
ring's noise comes from its impulse sensitivity (charge kicks into the running ring) and the
current noise of its devices at the cycle's bias points (.noise with every ring node held),
the edges' noise from .noise at their own crossings, and the loop's transfer from the
real-number model at the detector noise that this budget gives.
"""

import math

import numpy as np

F_LOW = 1e4
F_HIGH = 1e8
GRID_POINTS = 2000
# Transfer tones in lock; the highest lies past F_HIGH and below half the reference rate.
# Below 2 MHz the loop's own wander over a 2048-cycle window swamps a tone small enough
# to keep the detector linear (|H| read 1.24 at 0.5 MHz at ss), so the tones start there.
TONES_MHZ = (2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0, 24.0, 32.0, 48.0, 64.0, 90.0, 120.0)
# A bang-bang detector's gain depends on the tone as well as the noise, so the tone stays
# well inside the noise
TONE_FRACTION = 0.5
# Runs of the transfer with different seeds, averaged
TONE_SEEDS = 8
INPUT_SOURCES = ("reference", "divider", "retime", "detector")


class BudgetError(Exception):
    pass


# ring

def periodic_values(phases, values, grid):
    """values at phases (0..1) interpolated onto grid, wrapping round the cycle."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if len(phases) < 4 or len(phases) != len(values) or not np.all(np.isfinite(values)):
        raise BudgetError("an impulse sensitivity needs four finite points or more")
    if np.any(phases < 0) or np.any(phases > 1):
        raise BudgetError("phases lie outside one cycle")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    phases = np.concatenate([phases - 1, phases, phases + 1])
    values = np.tile(values, 3)
    return np.interp(grid, phases, values)


def ring_spectrum(isf, noise):
    """Timing-rate spectrum of the free-running ring, per node and summed.

    isf: {node: (phases, delay per charge in s/C)}; noise: {node: (white A^2/Hz, flicker A^2
    at 1 Hz)} at evenly spaced phases. A node's white noise gives mean(h^2 S) and its flicker
    (mean(h sqrt(K)))^2 / f, as for a cyclostationary source whose level follows the bias.
    Returns {node: (white, flicker)} and the sums, single-sided, in 1/Hz and 1 (at 1 Hz).
    """
    if set(isf) != set(noise) or not isf:
        raise BudgetError("the sensitivity and the noise name different nodes")
    parts = {}
    for node in isf:
        white, flicker = (np.asarray(part, float) for part in noise[node])
        if len(white) != len(flicker) or len(white) < 4:
            raise BudgetError(f"node {node} has too few bias points")
        if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(white + flicker)):
            raise BudgetError(f"node {node} has a negative or unknown noise density")
        grid = np.arange(len(white)) / len(white)
        h = periodic_values(*isf[node], grid)
        parts[node] = (float(np.mean(h ** 2 * white)), float(np.mean(h * np.sqrt(flicker)) ** 2))
    return parts, (sum(part[0] for part in parts.values()), sum(part[1] for part in parts.values()))


def dco_psd(f, white, flicker):
    """Single-sided PSD of the ring's excess delay (s^2/Hz) at f."""
    f = np.asarray(f, float)
    return (white + flicker / f) / (2 * math.pi * f) ** 2


def accumulated_sigma(white, flicker, interval):
    """rms of the ring's excess delay gathered over one interval (s), from F_LOW up."""
    f = np.geomspace(F_LOW, 1e12, 20000)
    flicker_part = np.trapezoid(flicker / f / (2 * math.pi * f) ** 2 * 4 * np.sin(math.pi * f * interval) ** 2, f)
    return math.sqrt(white * interval / 2 + flicker_part)


# loop

def input_psd(sigma, f_ref):
    """Single-sided PSD (s^2/Hz) of a white timing error of sigma a reference cycle."""
    return 2 * sigma ** 2 / f_ref


def transfer_at(f, tones):
    """Complex jitter transfer at f (Hz) from the model's tones [(MHz, H)].

    Between tones H is interpolated on log frequency. Below the lowest tone 1 - H falls as
    f squared, as in any loop whose integral path holds the frequency; above the highest, H
    falls as 1/f.
    """
    tones = sorted(tones)
    if len(tones) < 2 or len({f_mhz for f_mhz, _ in tones}) != len(tones):
        raise BudgetError("the transfer needs two tones or more at distinct frequencies")
    x = np.log(np.array([f_mhz * 1e6 for f_mhz, _ in tones]))
    h = np.array([value for _, value in tones], complex)
    if not np.all(np.isfinite(h)):
        raise BudgetError("a tone's transfer is not a number")
    f = np.atleast_1d(np.asarray(f, float))
    result = np.interp(np.log(f), x, h.real) + 1j * np.interp(np.log(f), x, h.imag)
    low, high = f < math.exp(x[0]), f > math.exp(x[-1])
    result[low] = 1 - (1 - h[0]) * (f[low] / math.exp(x[0])) ** 2
    result[high] = h[-1] * math.exp(x[-1]) / f[high]
    return result


def budget(ring, inputs, tones, f_ref, f_low=F_LOW, f_high=F_HIGH):
    """rms jitter (s) of each source at the output from f_low to f_high, and the total.

    ring: (white, flicker) of ring_spectrum; inputs: {source: sigma a reference cycle, s},
    each seen at the detector and passed by H; the ring's own noise is passed by 1 - H.
    """
    missing = [name for name in INPUT_SOURCES if name not in inputs]
    if missing:
        raise BudgetError(f"no figure for {', '.join(missing)}")
    if not 0 < f_low < f_high:
        raise BudgetError(f"no band {f_low}..{f_high} Hz")
    f = np.geomspace(f_low, f_high, GRID_POINTS)
    h = transfer_at(f, tones)
    white, flicker = ring
    parts = {"ring_white": np.abs(1 - h) ** 2 * dco_psd(f, white, 0.0),
             "ring_flicker": np.abs(1 - h) ** 2 * dco_psd(f, 0.0, flicker)}
    for name in INPUT_SOURCES:
        sigma = inputs[name]
        if not (math.isfinite(sigma) and sigma >= 0):
            raise BudgetError(f"{name} sigma {sigma} is not a jitter")
        parts[name] = np.abs(h) ** 2 * input_psd(sigma, f_ref)
    rms = {name: math.sqrt(np.trapezoid(psd, f)) for name, psd in parts.items()}
    rms["total"] = math.sqrt(sum(value ** 2 for value in rms.values()))
    return rms, f, parts


def detector_sigma(ring, inputs, t_ref):
    """Timing noise at the detector a reference cycle (s): the edges' own and the ring's
    accumulation over a reference period, the figure the model draws at its detector."""
    edges = sum(inputs[name] ** 2 for name in INPUT_SOURCES)
    return math.sqrt(edges + accumulated_sigma(*ring, t_ref) ** 2)


def phase_noise_dbc(psd, f0):
    """L(f) in dBc/Hz of an excess-delay PSD (s^2/Hz) on a carrier f0."""
    return 10 * np.log10((2 * math.pi * f0) ** 2 * np.asarray(psd, float) / 2)


def write_table(path, f, parts, f0):
    """The output's phase noise by source (dBc/Hz on f0) at each frequency, as CSV."""
    names = list(parts)
    with open(path, "w") as stream:
        stream.write(f"# output phase noise by source on {f0 / 1e9:.4f} GHz, dBc/Hz; an estimate\n")
        stream.write(",".join(["f_hz"] + names) + "\n")
        levels = {name: phase_noise_dbc(np.maximum(parts[name], 1e-60), f0) for name in names}
        for index, frequency in enumerate(f):
            stream.write(",".join([f"{frequency:.6g}"] + [f"{levels[name][index]:.3f}" for name in names]) + "\n")


def read_table(path):
    """(f, {source: dBc/Hz}) of a table that write_table made."""
    lines = [line for line in open(path).read().splitlines() if line and not line.startswith("#")]
    if len(lines) < 3:
        raise BudgetError(f"{path}: too few rows")
    names = lines[0].split(",")
    if names[0] != "f_hz" or len(names) < 2:
        raise BudgetError(f"{path}: the header does not start with f_hz")
    try:
        rows = np.array([[float(value) for value in line.split(",")] for line in lines[1:]])
    except ValueError:
        raise BudgetError(f"{path}: a value that is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise BudgetError(f"{path}: rows of unequal length")
    return rows[:, 0], {name: rows[:, index + 1] for index, name in enumerate(names[1:])}
