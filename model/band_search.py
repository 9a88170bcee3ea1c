#!/usr/bin/env python3
# ============================================================================
# band_search.py              Replica of the logic's band search decision
# ============================================================================
import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL  = ROOT / "rtl" / "belq_band_search.sv"

FREF_MHZ      = 50.0
VI_PRESET     = 0.85
VP_REST       = 0.85
VI_ENDS       = (0.5, 1.2)
VI_POINTS     = (VI_ENDS[0], VI_PRESET, VI_ENDS[1])
TEMPERATURES  = (-40, 105)
WINDOW_CYCLES = 64
UNIT          = 256
BAND_FIRST    = 8
STEPS         = 4

# reach from the preset in 1/UNIT of the preset frequency, as in the RTL
REACH_DOWN = (21, 21, 21, 21, 21, 21, 22, 22, 21, 21, 21, 21, 21, 21, 25, 24)
REACH_UP   = (23, 23, 23, 23, 23, 23, 24, 24, 22, 22, 22, 22, 21, 20, 20, 19)


class SearchError(RuntimeError):
    """A table or count that the search cannot be replayed on."""


class BenchError(RuntimeError):
    """A table, run or case that cannot be judged: a missing or garbled table,
    a build error, a crash, missing or garbled output."""


# ----------------------------------------------------------------------------
# Ring tables
# ----------------------------------------------------------------------------
def table_rows(path, what):
    """Rows of a CSV table whose '#' lines are comments."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no {what} at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise BenchError(f"{path}: no rows")
    return rows


def require_columns(path, rows, columns):
    missing = [c for c in columns if c not in rows[0]]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")


def table_point(path, number, row, frequency="freq_mhz", extra=()):
    """(band, vi, vp), the frequency and the integer columns extra of one row."""
    try:
        point = (int(row["band"]), round(float(row["vi"]), 4), round(float(row["vp"]), 4))
        value = float(row[frequency])
        integers = [int(row[name]) for name in extra]
    except (TypeError, ValueError):
        raise BenchError(f"{path}: row {number} is not numeric: {row}") from None
    if not (value > 0 and math.isfinite(value)):
        raise BenchError(f"{path}: row {number} has frequency {value}")
    return point, value, integers


def read_table(path):
    """Points {(band, vi, vp): MHz} of a vco_sweep CSV; '#' lines are comments."""
    rows = table_rows(path, "ring table")
    frequency = "freq_mhz" if "freq_mhz" in rows[0] else "f_mhz"
    require_columns(path, rows, ("band", "vi", "vp", frequency))
    table = {}
    for number, row in enumerate(rows, start=2):
        point, value, _ = table_point(path, number, row, frequency)
        table[point] = value
    return table


def read_temperatures(path):
    """Tables {temperature: {(band, vi, vp): MHz}} of a temperature_tables CSV.

    Both ends must hold every band's vi points and its own vp points, which
    give the band's Kv_p / f at that temperature."""
    rows = table_rows(path, "temperature table")
    require_columns(path, rows, ("temp_c", "band", "vi", "vp", "freq_mhz"))
    tables = {}
    for number, row in enumerate(rows, start=2):
        point, value, (temperature,) = table_point(path, number, row, extra=("temp_c",))
        tables.setdefault(temperature, {})[point] = value
    if set(tables) != set(TEMPERATURES):
        raise BenchError(f"{path}: temperatures {sorted(tables)}, not {list(TEMPERATURES)}")
    for temperature, table in tables.items():
        try:
            band_rows(table, borrow=False)
        except BenchError as error:
            raise BenchError(f"{path} at {temperature} C: {error}") from None
    return tables


def band_rows(table, borrow=True):
    """Per band: frequencies at the three vi points with vp at rest, and Kv_p / f.

    With borrow, a band without vp points takes Kv_p / f of the nearest band
    that has them; without, such a band raises."""
    rows, ratios = {}, {}
    for band in range(16):
        try:
            rows[band] = [table[(band, vi, VP_REST)] for vi in VI_POINTS]
        except KeyError:
            raise BenchError(f"band {band} lacks one of vi = {VI_POINTS} at vp = {VP_REST}") from None
        if not rows[band][0] < rows[band][1] < rows[band][2]:
            raise BenchError(f"band {band} does not rise with vi: {rows[band]}")
        vps = sorted(vp for (b, vi, vp) in table if b == band and vi == VI_POINTS[1])
        if len(vps) >= 2 and vps[0] < VP_REST < vps[-1]:
            low, high = table[(band, VI_POINTS[1], vps[0])], table[(band, VI_POINTS[1], vps[-1])]
            ratio = (high - low) / (vps[-1] - vps[0]) / rows[band][1]
            if ratio <= 0:
                raise BenchError(f"band {band}: vp does not speed the ring up")
            ratios[band] = ratio
        elif not borrow:
            raise BenchError(f"band {band} has no vp points either side of {VP_REST} V at vi = {VI_POINTS[1]} V")
    if not ratios:
        raise BenchError("no band has vp points for the proportional gain")
    for band in range(16):
        if band not in ratios:
            nearest = min(ratios, key=lambda b: (abs(b - band), b))
            ratios[band] = ratios[nearest]
    return {band: (*rows[band], ratios[band]) for band in range(16)}


# ----------------------------------------------------------------------------
# Reach constants
# ----------------------------------------------------------------------------
def reach_constants(tables):
    """Per band, the least reach down and up over the tables, floored to 1/UNIT.

    Each table gives the reach from its own preset frequency, as the search
    counts the preset at the temperature the loop then locks at."""
    down, up = [], []
    for band in range(16):
        lows, highs = [], []
        for table in tables:
            try:
                low, preset, high = (table[(band, vi, VP_REST)] for vi in (VI_ENDS[0], VI_PRESET, VI_ENDS[1]))
            except KeyError:
                raise SearchError(f"band {band} lacks a vi point at vp = {VP_REST}") from None
            if not 0 < low < preset < high:
                raise SearchError(f"band {band} does not rise with vi: {low}, {preset}, {high}")
            lows.append(1.0 - low / preset)
            highs.append(high / preset - 1.0)
        if not lows:
            raise SearchError("no tables")
        down.append(math.floor(UNIT * min(lows)))
        up.append(math.floor(UNIT * min(highs)))
    return tuple(down), tuple(up)


def rtl_constants(path=RTL):
    """REACH_DOWN, REACH_UP and WINDOW_CYCLES as written in the RTL."""
    text = Path(path).read_text()
    values = {}
    for name in ("REACH_DOWN", "REACH_UP"):
        match = re.search(r"localparam logic \[79:0\] " + name + r"\s*=\s*\{([^}]*)\}", text)
        if not match:
            raise SearchError(f"{path}: no {name}")
        numbers = re.findall(r"5'd(\d+)", match.group(1))
        if len(numbers) != 16:
            raise SearchError(f"{path}: {name} has {len(numbers)} values, not 16")
        values[name] = tuple(int(n) for n in reversed(numbers))
    match = re.search(r"parameter int WINDOW_CYCLES\s*=\s*(\d+)", text)
    if not match:
        raise SearchError(f"{path}: no WINDOW_CYCLES")
    values["WINDOW_CYCLES"] = int(match.group(1))
    return values


# ----------------------------------------------------------------------------
# Decision
# ----------------------------------------------------------------------------
def reach_score(count, band):
    target = UNIT * WINDOW_CYCLES
    down = target - count * (UNIT - REACH_DOWN[band])
    up = count * (UNIT + REACH_UP[band]) - target
    return min(down, up)


def better(score_a, band_a, score_b, band_b):
    return score_a > score_b or (score_a == score_b and band_a < band_b)


def readings(value):
    """Whole counts a window of real count value can read."""
    if not (value >= 0 and math.isfinite(value)):
        raise SearchError(f"window count {value}")
    low = math.floor(value)
    if value - low < 1e-9:
        return [low % 256]
    return [low % 256, (low + 1) % 256]


def preset_frequency(rows, band, preset_vi, rest_vp):
    """The band's frequency at the vi preset and the rest level of vp, as the
    model's ring takes it: the quadratic through the band's three vi points,
    scaled by its Kv_p / f for vp away from the table's."""
    if not VI_ENDS[0] <= preset_vi <= VI_ENDS[1]:
        raise SearchError(f"vi preset {preset_vi} V is outside the table's {VI_ENDS[0]} to {VI_ENDS[1]} V")
    *frequencies, ratio = rows[band]
    value = 0.0
    for k, (x, y) in enumerate(zip(VI_POINTS, frequencies)):
        others = [VI_POINTS[j] for j in range(3) if j != k]
        value += y * (preset_vi - others[0]) * (preset_vi - others[1]) / ((x - others[0]) * (x - others[1]))
    return value * (1.0 + ratio * (rest_vp - VP_REST))


def preset_counts(table, m, preset_vi=VI_PRESET, rest_vp=VP_REST):
    """Real feedback count of each band in one window at the vi preset.

    The table's own point serves where the preset and vp are the table's.
    Elsewhere, as with the bias's measured vmid, the band's frequency comes
    from its three vi points and its vp points."""
    if not 4 <= m <= 8:
        raise SearchError(f"M = {m} is outside 4 to 8")
    target = 2 * m * FREF_MHZ
    on_table = abs(preset_vi - VI_PRESET) < 1e-9 and abs(rest_vp - VP_REST) < 1e-9
    if not on_table:
        try:
            rows = band_rows(table)
        except BenchError as error:
            raise SearchError(str(error)) from None
    counts = {}
    for band in range(16):
        if on_table:
            frequency = table.get((band, VI_PRESET, VP_REST))
            if frequency is None:
                raise SearchError(f"band {band} has no point at vi = {VI_PRESET}, vp = {VP_REST}")
        else:
            frequency = preset_frequency(rows, band, preset_vi, rest_vp)
        if not (frequency > 0 and math.isfinite(frequency)):
            raise SearchError(f"band {band} runs at {frequency} MHz")
        counts[band] = WINDOW_CYCLES * frequency / target
    return counts


def end_bands(counts):
    """Bands the search ends on over every reading of every window."""
    ends = set()

    def walk(step, trial, best, previous):
        for count in readings(counts[trial]):
            score = reach_score(count, trial)
            if step == 0 or better(score, trial, *best):
                here = (score, trial)
            else:
                here = best
            mask = 8 >> step
            kept = trial & ~mask if count > WINDOW_CYCLES else trial
            if step == STEPS - 1:
                final = here[1]
                if kept == 0 and better(reach_score(2 * count - previous, 0), 0, *here):
                    final = 0
                ends.add(final)
            else:
                walk(step + 1, kept | (mask >> 1), here, count)

    walk(0, BAND_FIRST, None, 0)
    return sorted(ends)


def search_bands(table, m, preset_vi=VI_PRESET, rest_vp=VP_REST):
    """Sorted bands the logic's search can end on for the ring table at M,
    with vi preset and vp resting at the given levels (vmid in the chip)."""
    return end_bands(preset_counts(table, m, preset_vi, rest_vp))


def drift_margin(tables, band, m):
    """Least margin in percent by which the band keeps the target within its
    vi range in every one of the tables (one a temperature)."""
    target = 2 * m * FREF_MHZ
    try:
        low = max(table[(band, VI_ENDS[0], VP_REST)] for table in tables)
        high = min(table[(band, VI_ENDS[1], VP_REST)] for table in tables)
    except KeyError:
        raise SearchError(f"band {band} lacks a vi end point") from None
    return 100.0 * min(target / low - 1.0, high / target - 1.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bands the logic's band search can end on")
    parser.add_argument("tables", nargs="*", help="ring tables as written by vco_sweep")
    parser.add_argument("--drift", action="append", default=[], metavar="CSV",
                        help="temperature table: bands searched at each end and their margin at both ends")
    args = parser.parse_args(argv)
    try:
        for path in args.tables:
            table = read_table(path)
            bands = {m: search_bands(table, m) for m in range(4, 9)}
            print(f"{Path(path).name}: " + ", ".join(f"M = {m} band {' or '.join(map(str, b))}"
                                                     for m, b in bands.items()))
        for path in args.drift:
            ends = read_temperatures(path)
            for m in range(4, 9):
                for start in sorted(ends):
                    found = [f"band {band} {drift_margin(list(ends.values()), band, m):+.1f}%"
                             for band in search_bands(ends[start], m)]
                    print(f"{Path(path).name}: M = {m} searched at {start} C: {', '.join(found)}")
    except (SearchError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
