# ============================================================================
# model_measure.py            Measurements on the loop model's cycle records
# ============================================================================
import csv
import math
from pathlib import Path

import numpy as np

COLUMNS = ("cycle", "time_ns", "offset_ps", "vi", "vp", "pcode", "window_cycle",
           "window_sum", "window_end", "mod", "bb", "dither", "cal_failed")
INTEGER_COLUMNS = ("cycle", "pcode", "window_cycle", "window_end", "mod", "bb", "dither",
                   "cal_failed")


class MeasureError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def read_cycles(path):
    """Columns of a model CSV as arrays; a missing, short or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no cycle record at {path}")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise MeasureError(f"{path}: header is not {','.join(COLUMNS)}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: no cycles recorded")
    data = {name: [] for name in COLUMNS}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(COLUMNS)}")
        for name, field in zip(COLUMNS, row):
            try:
                value = int(field) if name in INTEGER_COLUMNS else float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {name} = {field!r} is not a number") from None
            data[name].append(value)
    columns = {name: np.array(values) for name, values in data.items()}
    if np.any(np.diff(columns["cycle"]) != 1):
        raise MeasureError(f"{path}: cycles are not consecutive")
    return columns


# ----------------------------------------------------------------------------
# Lock
# ----------------------------------------------------------------------------
def settling(offset_ps, period_s, band_ps=10.0, tail=16):
    """Final mean and peak-to-peak offset over the last cycles, and the time
    from which every offset stays within band_ps of that mean."""
    offset = np.asarray(offset_ps, dtype=float)
    if offset.size < 2 * tail:
        raise MeasureError(f"{offset.size} cycles are too few to judge settling")
    if np.any(~np.isfinite(offset)):
        missing = int(np.flatnonzero(~np.isfinite(offset))[0])
        raise MeasureError(f"no feedback edge near reference edge {missing}")
    final = offset[-tail:]
    mean = float(final.mean())
    outside = np.flatnonzero(np.abs(offset - mean) > band_ps)
    if outside.size and outside[-1] >= offset.size - tail:
        raise MeasureError("offset has not settled within the record")
    first = int(outside[-1]) + 1 if outside.size else 0
    return {"mean_ps": mean, "peak_to_peak_ps": float(final.max() - final.min()),
            "settle_cycles": first, "settle_us": first * period_s * 1e6}


# ----------------------------------------------------------------------------
# Bandwidth
# ----------------------------------------------------------------------------
def step_transfer(offset_ps, step_ps):
    """Impulse response of the reference-to-feedback phase transfer, from the
    offsets after the loop closed with feedback late by step_ps."""
    offset = np.asarray(offset_ps, dtype=float)
    if offset.size < 8 or not math.isfinite(step_ps) or step_ps == 0.0:
        raise MeasureError("step response needs at least 8 cycles and a nonzero step")
    if np.any(~np.isfinite(offset)):
        raise MeasureError("step response has cycles without a feedback edge")
    if abs(offset[-1]) > 0.01 * abs(step_ps) or abs(offset[-8:]).max() > 0.01 * abs(step_ps):
        raise MeasureError("step response has not settled to 1% of the step")
    response = 1.0 - offset / step_ps
    return np.diff(np.concatenate(([0.0], response)))


def transfer_magnitude(impulse, frequency, fref):
    """|H(f)| of an impulse response sampled once a reference cycle, DC gain 1."""
    impulse = np.asarray(impulse, dtype=float)
    n = np.arange(impulse.size)
    z = np.exp(-2j * np.pi * np.outer(np.atleast_1d(frequency), n) / fref)
    return np.abs(z @ impulse) / abs(impulse.sum())


def bandwidth_3db(impulse, fref, points=2000):
    """Lowest frequency where |H| falls to 1/sqrt(2), and the peaking in dB."""
    level = 1.0 / math.sqrt(2.0)
    grid = np.linspace(fref / points / 2.0, fref / 2.0, points)
    magnitude = transfer_magnitude(impulse, grid, fref)
    below = np.flatnonzero(magnitude < level)
    if magnitude[0] < level:
        raise MeasureError("transfer is below -3 dB at the lowest frequency")
    if not below.size:
        raise MeasureError("transfer stays above -3 dB up to half the reference")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = (low + high) / 2.0
        if transfer_magnitude(impulse, middle, fref)[0] >= level:
            low = middle
        else:
            high = middle
    peaking = 20.0 * math.log10(max(1.0, float(magnitude.max())))
    return (low + high) / 2.0, peaking


def sine_gain(offset_ps, time_ns, fref, frequency, skip):
    """Feedback over reference phase amplitude at one modulation frequency.

    The reference edge n sits at n / fref plus its modulation, which time_ns
    holds, and the feedback edge sits offset_ps after it."""
    offset = np.asarray(offset_ps, dtype=float)
    time = np.asarray(time_ns, dtype=float) * 1e-9
    n = np.arange(offset.size)
    reference = time - n / fref
    feedback = reference + offset * 1e-12
    per_period = fref / frequency
    periods = int((offset.size - skip) / per_period)
    if periods < 2 or np.any(~np.isfinite(offset[skip:])):
        raise MeasureError("sine response needs two whole periods of valid cycles")
    stop = skip + int(round(periods * per_period))
    window = slice(skip, stop)
    phasor = np.exp(-2j * np.pi * frequency * n[window] / fref)
    reference_bin = np.sum((reference[window] - reference[window].mean()) * phasor)
    feedback_bin = np.sum((feedback[window] - feedback[window].mean()) * phasor)
    if abs(reference_bin) / (stop - skip) < 1e-15:
        raise MeasureError("reference carries no modulation at the given frequency")
    return abs(feedback_bin / reference_bin)


# ----------------------------------------------------------------------------
# Tracking pulses
# ----------------------------------------------------------------------------
def burst_excursion(offset_ps, start, lead=32):
    """Peak phase excursion from the mean of the lead cycles before a burst
    of tracking pulses that begins at cycle start, signed, positive late."""
    offset = np.asarray(offset_ps, dtype=float)
    if not lead <= start < offset.size - lead:
        raise MeasureError(f"a burst at cycle {start} needs {lead} cycles before it and after it")
    if np.any(~np.isfinite(offset[start - lead:])):
        raise MeasureError("the burst record has cycles without a feedback edge")
    moved = offset[start:] - offset[start - lead:start].mean()
    return float(moved[np.argmax(np.abs(moved))])


def largest_magnitude(values):
    """The value of largest magnitude, its sign kept."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no finite values to take the largest from")
    return max(values, key=abs)


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------
def completed_windows(record, skip=0):
    """Window sums the LMS held at each window end while the dither ran."""
    ends = np.flatnonzero((record["window_end"] == 1) & (record["dither"] == 1))
    ends = ends[ends >= 32]
    sums = record["window_sum"][ends][skip:]
    if not sums.size:
        raise MeasureError("no complete dither window in the record")
    return sums


def pair_correlation(record, modulus, weights):
    """Window sums of s (sum of w_k x[j - k]) on the undisplaced edges, from
    the recorded sign and moduli; weights maps the pair lag k to w_k.

    The row of window cycle c holds the sign of the edge that starts cycle c
    and the modulus set in cycle c - 1. An odd c closes pair (c - 3) / 2,
    whose first modulus, M + x[j], was set in cycle c - 3."""
    cycle = record["window_cycle"]
    sign = np.where(record["bb"] == 1, 1.0, -1.0)
    dither = record["mod"] - modulus
    if np.any(np.abs(dither) > 1):
        raise MeasureError("recorded modulus is more than one step from M")
    deepest = 2 + 2 * max(weights)
    sums = []
    for end in np.flatnonzero(cycle == 0):
        start = end - 31
        if start - deepest < 0 or np.any(record["dither"][start - deepest:end] != 1):
            continue
        total = 0.0
        for row in range(start, end):
            if cycle[row] % 2 == 1:
                total += sign[row] * sum(w * dither[row - 2 - 2 * k] for k, w in weights.items())
        sums.append(total)
    if not sums:
        raise MeasureError("no complete dither window in the record")
    return np.array(sums)


def frequency_correlation(record, modulus):
    """Sums over 32-cycle windows of s x, x the modulus step of the feedback
    period that ends at the edge giving s (set two cycles before it)."""
    sign = np.where(record["bb"] == 1, 1.0, -1.0)
    dither = record["mod"] - modulus
    running = np.flatnonzero(record["dither"] == 1)
    if running.size < 64 + 2:
        raise MeasureError("frequency dither ran for fewer than two windows")
    sums = []
    for start in range(running[0] + 2, record["cycle"].size - 31, 32):
        rows = np.arange(start, start + 32)
        sums.append(float(np.sum(sign[rows] * dither[rows - 1])))
    return np.array(sums)


def zero_crossings(values):
    """Sign changes along a sequence, zeros skipped, and the index of the
    first value at or below zero after the last positive one."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or np.any(~np.isfinite(values)):
        raise MeasureError("zero crossings need at least two finite values")
    signs = np.sign(values)
    nonzero = signs[signs != 0]
    changes = int(np.count_nonzero(nonzero[1:] != nonzero[:-1]))
    positive = np.flatnonzero(values > 0)
    null = int(positive[-1]) + 1 if positive.size and positive[-1] + 1 < values.size else None
    return changes, null
