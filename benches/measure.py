"""Waveform measurements shared by the benches."""

import numpy as np


class WaveError(Exception):
    """A waveform file or signal that can't give the figure asked for."""


# ngspice wrdata files

def read_wrdata(path, names):
    """Columns of a `wrdata` file written with wr_singlescale and wr_vecnames set.

    Returns {"time": array, name: array, ...} for the names asked for.
    """
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from None
    if not header or header[0].lower() != "time":
        raise WaveError(f"{path}: no header line starting with 'time'")
    if not rows:
        raise WaveError(f"{path}: no data rows")
    if any(len(row) != len(header) for row in rows):
        raise WaveError(f"{path}: rows of unequal length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise WaveError(f"{path}: a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    columns = {name.lower(): index for index, name in enumerate(header)}
    found = {"time": time}
    for name in names:
        if name.lower() not in columns:
            raise WaveError(f"{path}: no column {name} (has {', '.join(header[1:])})")
        found[name] = data[:, columns[name.lower()]]
    return found


# edges

def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, skip_s=0.0, least_edges=4):
    """Mean frequency in Hz from the rising crossings after skip_s."""
    edges = crossings(time, value, level, "rise")
    edges = edges[edges >= skip_s]
    if len(edges) < least_edges:
        raise WaveError(f"only {len(edges)} rising edges after {skip_s:g} s; {least_edges} are needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty_cycle(time, value, level, skip_s=0.0):
    """High time over period, from whole cycles after skip_s."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[rises >= skip_s]
    if len(rises) < 3:
        raise WaveError(f"only {len(rises)} rising edges after {skip_s:g} s")
    high = 0.0
    for start, stop in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < stop)]
        if len(fall) != 1:
            raise WaveError(f"{len(fall)} falling edges in the cycle from {start:.4g} s")
        high += fall[0] - start
    return high / (rises[-1] - rises[0])


# tuning range

def band_overlaps(f_fine0, f_fine127):
    """Overlap of each pair of adjacent bands' fine spans, in % of the larger span.

    f_fine0[b] and f_fine127[b] are band b's frequencies at the ends of the fine array;
    band b + 1 is the slower one. A gap gives a negative overlap.
    """
    high, low = np.asarray(f_fine0, float), np.asarray(f_fine127, float)
    if high.shape != low.shape or high.ndim != 1 or len(high) < 2:
        raise WaveError("the tuning table needs two or more bands, each with both ends")
    span = high - low
    if np.any(span <= 0):
        raise WaveError(f"band {int(np.argmin(span))} does not slow down with its fine code")
    if np.any(np.diff(high) >= 0):
        raise WaveError(f"band {int(np.argmax(np.diff(high) >= 0)) + 1} is not slower than the band before it")
    widest = np.maximum(span[:-1], span[1:])
    return 100.0 * (high[1:] - low[:-1]) / widest


# closed-loop lock

def phase_errors(reference_edges, feedback_edges, period):
    """fb - ref at each reference edge, in s: the feedback edge nearest to it, within half a period."""
    reference_edges = np.asarray(reference_edges, float)
    feedback_edges = np.asarray(feedback_edges, float)
    if len(feedback_edges) == 0:
        raise WaveError("no feedback edges")
    errors = []
    for edge in reference_edges:
        nearest = feedback_edges[np.argmin(np.abs(feedback_edges - edge))]
        if abs(nearest - edge) >= period / 2:
            raise WaveError(f"no feedback edge within half a period of the reference edge at {edge:.6g} s")
        errors.append(nearest - edge)
    return np.array(errors)


def lock_test(errors, cycles=20, bound=7.5e-12, drift=0.2e-12):
    """(locked, largest |error|, fitted drift a cycle) over the last cycles phase errors."""
    errors = np.asarray(errors, float)
    if len(errors) < cycles:
        raise WaveError(f"{len(errors)} phase errors; the lock test needs {cycles}")
    last = errors[-cycles:]
    slope = np.polyfit(np.arange(cycles), last, 1)[0]
    largest = float(np.max(np.abs(last)))
    return bool(largest <= bound and abs(slope) < drift), largest, float(slope)


def tie_peak_to_peak(edges, period):
    """Peak-to-peak time interval error of edges against an ideal clock of this period."""
    edges = np.asarray(edges, float)
    if len(edges) < 3:
        raise WaveError(f"{len(edges)} edges; the time interval error needs 3 or more")
    count = np.rint((edges - edges[0]) / period)
    if np.any(np.diff(count) != 1):
        raise WaveError("an edge is missing or doubled against the ideal clock")
    error = edges - edges[0] - count * period
    return float(np.max(error) - np.min(error))
