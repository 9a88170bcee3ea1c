#!/usr/bin/env python3
# ============================================================================
# phases_bench.py             Output phases and duty at 800 MHz
# ============================================================================
"""Quadrature, duty and edge spacings of the four outputs at 800 MHz, for one
mismatch sample at the corner in SIGNOFF_CORNER.

The band and vi are found in the sample itself with vp at rest. Every run
carries on from the last state of the run before, so only the first settles
from power-up, and the record is taken at 200 steps a cycle or more.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import bench_common  # noqa: E402
import loop_preset  # noqa: E402
import measure  # noqa: E402
import run_logic_bench  # noqa: E402
import spice  # noqa: E402
import vco_sweep  # noqa: E402

ROOT  = Path(__file__).resolve().parent.parent
DECK  = ROOT / "bench" / "tb_phases.spice"
CASES = ROOT / "tests" / "cases"

TARGET_MHZ = 800.0
VI_LOW     = vco_sweep.VI_LOW
VI_HIGH    = vco_sweep.VI_HIGH
VP_REST    = vco_sweep.VP_REST
OUTPUTS    = ("ck_t", "dqs_t", "ck_c", "dqs_c")
RING_NODES = ("p0", "p2", "p4", "p6")

# search
SEARCH_RUNS      = 10
SEARCH_TOLERANCE = 0.0015
SEARCH_STEPS     = 50
FIRST_SETTLE_NS  = 20.0
VI_SETTLE_NS     = 6.0
BAND_SETTLE_NS   = 12.0
FIRST_WINDOW_NS  = 12.0
SEARCH_WINDOW_NS = 8.0
SEARCH_PERIODS   = 4

# record
RECORD_STEPS   = 200
LEAD_CYCLES    = 1
RECORD_CYCLES  = 8
SETTLED_PPM    = 200.0

# The record at 200 steps a cycle runs 0.19 to 0.23% faster than the search
# at 50 (trapezoidal truncation, tt and ss), so the search aims that much low.
RECORD_SPEEDUP = 0.002

# vi carries about 1 mV of ripple from the starving rail through the vi
# device's gate capacitance, so its last point is held to its source loosely.
VI_RIPPLE_V = 5e-3

# A closed band switch node dips to about -0.5 V while its ring node falls
# (ss, schematic ring, band 13), so a carried state may stand that far outside
# the supply at any instant; a false operating point lies volts beyond it.
STATE_MARGIN_V = 1.0


class PhaseError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Edge figures
# ----------------------------------------------------------------------------
def output_edges(columns, threshold, nodes=OUTPUTS):
    """Rising and falling threshold crossings (s) of each output, by output
    name, taken from the columns of nodes in the same order."""
    time = measure.column(columns, "time")
    edges = {}
    for name, node in zip(OUTPUTS, nodes):
        voltage = measure.column(columns, f"v({node})")
        edges[name] = (measure.edge_times(time, voltage, threshold, rising=True),
                       measure.edge_times(time, voltage, threshold, rising=False))
    return edges


def edge_spacings(rises):
    """Rise-to-rise spacings (s) CK_t to DQS_t to CK_c to DQS_c to CK_t, one
    row a CK_t cycle. Every cycle must hold exactly one rise of each other
    output, in that order."""
    ck = np.asarray(rises["ck_t"], dtype=float)
    if ck.size < 2:
        raise measure.MeasureError("fewer than two CK_t rises")
    rows = []
    for start, stop in zip(ck[:-1], ck[1:]):
        times = [start]
        for name in OUTPUTS[1:]:
            edges = np.asarray(rises[name], dtype=float)
            inside = edges[(edges > start) & (edges < stop)]
            if inside.size != 1:
                raise measure.MeasureError(f"{name} rises {inside.size} times in the CK_t cycle "
                                           f"from {start:.6g} s")
            times.append(float(inside[0]))
        times.append(stop)
        spacing = np.diff(times)
        if np.any(spacing <= 0):
            raise measure.MeasureError(f"outputs rise out of order in the CK_t cycle from {start:.6g} s")
        rows.append(spacing)
    return np.array(rows)


def quadrature_error_ps(spacings):
    """CK_t rise to DQS_t rise less a quarter of the cycle (ps), mean over the cycles."""
    spacings = np.asarray(spacings, dtype=float)
    return float(np.mean(spacings[:, 0] - spacings.sum(axis=1) / 4)) * 1e12


def duty_pct(rises, falls):
    """Mean duty cycle (%) over the complete rise-to-rise periods of one output."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size < 2:
        raise measure.MeasureError("fewer than two rises")
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} falls in the period from {start:.6g} s")
        duties.append((inside[0] - start) / (stop - start))
    return float(np.mean(duties)) * 100


def worst_duty(duties):
    """(name, duty %) of the output farthest from 50%; the first one on a tie."""
    if not duties:
        raise measure.MeasureError("no duty cycles")
    name = max(duties, key=lambda key: abs(duties[key] - 50.0))
    return name, duties[name]


def crossing_offset_ps(ck_t_rises, ck_c_falls):
    """CK_c fall less CK_t rise (ps), the two single-ended edges that make
    one differential crossing, mean over the CK_t rises. Each rise must
    have a CK_c fall within a quarter of a period."""
    rises = np.asarray(ck_t_rises, dtype=float)
    falls = np.asarray(ck_c_falls, dtype=float)
    if rises.size < 2 or falls.size < 1:
        raise measure.MeasureError("too few CK_t rises or CK_c falls")
    quarter = float(np.median(np.diff(rises))) / 4
    nearest = np.clip(np.searchsorted(falls, rises), 1, falls.size) - 1
    after = np.clip(nearest + 1, 0, falls.size - 1)
    pick = np.where(np.abs(falls[after] - rises) < np.abs(falls[nearest] - rises), after, nearest)
    offsets = falls[pick] - rises
    if np.any(np.abs(offsets) >= quarter):
        first = rises[np.argmax(np.abs(offsets) >= quarter)]
        raise measure.MeasureError(f"no CK_c fall within a quarter period of the CK_t rise at {first:.6g} s")
    return float(np.mean(offsets)) * 1e12


def phase_figures(columns, threshold, start, cycles=RECORD_CYCLES):
    """Figures over the first cycles CK_t cycles from start (s)."""
    edges = output_edges(columns, threshold)
    ck_rises = edges["ck_t"][0]
    ck_rises = ck_rises[ck_rises >= start]
    if ck_rises.size < cycles + 1:
        raise measure.MeasureError(f"{max(ck_rises.size - 1, 0)} CK_t cycles recorded, {cycles} needed")
    first = ck_rises[0]
    rises = {name: edges[name][0] for name in OUTPUTS}
    rises["ck_t"] = ck_rises[:cycles + 1]
    spacings = edge_spacings(rises)

    # each output's own periods from the first CK_t rise on
    duties = {}
    for name in OUTPUTS:
        own, falls = edges[name]
        own = own[own >= first][:cycles + 1]
        if own.size < cycles + 1:
            raise measure.MeasureError(f"{name} has {max(own.size - 1, 0)} periods recorded, {cycles} needed")
        duties[name] = duty_pct(own, falls)
    worst_name, worst = worst_duty(duties)

    period = float(np.mean(spacings.sum(axis=1)))
    figures = {
        "quad_error_ps": quadrature_error_ps(spacings),
        "duty_pct":      worst,
        "ck_cross_ps":   crossing_offset_ps(ck_rises[:cycles], edges["ck_c"][1]),
    }
    for index in range(4):
        figures[f"spacing_{index}_ps"] = float(np.mean(spacings[:, index])) * 1e12
    figures["freq_mhz"] = 1e-6 / period
    for name in OUTPUTS:
        figures[f"duty_{name}_pct"] = duties[name]

    # the ring's own share, at its nodes
    ring = output_edges(columns, threshold, RING_NODES)
    ring_rises = {name: ring[name][0] for name in OUTPUTS}
    ring_rises["ck_t"] = ring_rises["ck_t"][ring_rises["ck_t"] >= start][:cycles + 1]
    figures["ring_quad_error_ps"] = quadrature_error_ps(edge_spacings(ring_rises))
    return figures, worst_name


def drift_ppm(rises, cycles):
    """Frequency of the second half of cycles against the first (ppm)."""
    rises = np.asarray(rises, dtype=float)
    half = cycles // 2
    if rises.size < 2 * half + 1 or half < 1:
        raise measure.MeasureError(f"{rises.size} rises, {2 * half + 1} needed for the drift")
    first = (rises[half] - rises[0]) / half
    second = (rises[2 * half] - rises[half]) / half
    return (first / second - 1) * 1e6


# ----------------------------------------------------------------------------
# Operating point search
# ----------------------------------------------------------------------------
def band_curve(table, band):
    curve = sorted((vi, f) for (b, vi, vp), f in table.items() if b == band and abs(vp - VP_REST) < 1e-9)
    if len(curve) < 2:
        raise PhaseError(f"ring table has fewer than two vi points for band {band}")
    return np.array(curve)


def table_frequency(table, band, vi):
    """Band frequency at vi (MHz) on the table, straight lines between its points and beyond the ends."""
    curve = band_curve(table, band)
    index = int(np.clip(np.searchsorted(curve[:, 0], vi) - 1, 0, len(curve) - 2))
    (vi_a, f_a), (vi_b, f_b) = curve[index], curve[index + 1]
    return f_a + (vi - vi_a) * (f_b - f_a) / (vi_b - vi_a)


def table_slope(table, band, vi):
    """Table frequency slope (MHz/V) at vi."""
    curve = band_curve(table, band)
    index = int(np.clip(np.searchsorted(curve[:, 0], vi) - 1, 0, len(curve) - 2))
    (vi_a, f_a), (vi_b, f_b) = curve[index], curve[index + 1]
    return (f_b - f_a) / (vi_b - vi_a)


def planned_voltage(table, band, target_mhz):
    """vi at which the band reaches target_mhz on the table, held within VI_LOW to VI_HIGH."""
    curve = band_curve(table, band)
    if np.any(np.diff(curve[:, 1]) <= 0):
        raise PhaseError(f"band {band} does not speed up with vi in the ring table")
    vi = float(np.interp(target_mhz, curve[:, 1], curve[:, 0]))
    return min(max(vi, VI_LOW), VI_HIGH)


def next_band(table, band, direction, speed, target_mhz, refused):
    """The band beyond band in direction (+1 faster, -1 slower) whose table
    frequency at the preset, times speed, is nearest the target; None where
    there is none that has not been refused."""
    bands = sorted({b for b, _, _ in table})
    choices = [b for b in bands if (b - band) * direction > 0 and b not in refused]
    if not choices:
        return None
    preset = {b: table_frequency(table, b, vco_sweep.VI_PRESET) * speed for b in choices}
    return min(choices, key=lambda b: abs(math.log(preset[b] / target_mhz)))


def find_operating_point(measure_point, table, target_mhz=TARGET_MHZ, runs=SEARCH_RUNS,
                         tolerance=SEARCH_TOLERANCE):
    """Band and vi that put the sample on target_mhz, and the points run.

    measure_point(band, vi) returns the frequency in MHz. The first band is
    the table's nearest at the preset. Within a band vi follows a secant,
    started from the table's slope scaled by the sample's speed against the
    table. A band that the scaled table shows cannot reach the target within
    VI_LOW to VI_HIGH, or that misses it at the end of that range, gives way
    to the next band toward the target. Raises when no band reaches the
    target or the search takes more than runs points."""
    band = vco_sweep.nearest_band(table, target_mhz)
    vi = planned_voltage(table, band, target_mhz)
    points, refused = [], set()
    for _ in range(runs):
        frequency = measure_point(band, vi)
        if not (frequency > 0 and math.isfinite(frequency)):
            raise PhaseError(f"band {band}, vi {vi:.4f} V gave {frequency} MHz")
        points.append((band, vi, frequency))
        if abs(frequency / target_mhz - 1) <= tolerance:
            return band, vi, points

        # secant within the band
        speed = frequency / table_frequency(table, band, vi)
        same = [(v, f) for b, v, f in points if b == band]
        others = [(v, f) for v, f in same[:-1] if abs(v - vi) > 1e-6]
        if others:
            slope = (frequency - others[-1][1]) / (vi - others[-1][0])
        else:
            slope = table_slope(table, band, vi) * speed
        if slope <= 0:
            raise PhaseError(f"band {band} does not speed up with vi: {same}")
        wanted = vi + (target_mhz - frequency) / slope
        bound = min(max(wanted, VI_LOW), VI_HIGH)
        if bound == wanted:
            vi = wanted
            continue

        # a band that cannot reach the target
        direction = 1 if target_mhz > frequency else -1
        reaches = (table_frequency(table, band, bound) * speed - target_mhz) * direction >= 0
        at_bound = abs(vi - bound) < 1e-9
        successor = next_band(table, band, direction, speed, target_mhz, refused | {band})
        if not at_bound and (reaches or successor is None):
            vi = bound
            continue
        if successor is None:
            side = "faster" if direction > 0 else "slower"
            raise PhaseError(f"no band reaches {target_mhz:g} MHz: band {band} gives {frequency:.1f} MHz "
                             f"at vi {vi:.3f} V, and no {side} band is left to try")
        refused.add(band)
        band = successor
        vi = planned_voltage(table, band, target_mhz / speed)
    raise PhaseError(f"no operating point within {target_mhz * tolerance:.1f} MHz of {target_mhz:g} MHz "
                     f"in {runs} runs: {points}")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def corner_table(corner):
    return run_logic_bench.read_table(CASES / f"ring_table_{corner}.csv")


def write_circuit(folder, carry_on):
    """The circuit of the VCO bench, with its loads, for an include. A run
    that carries on from a state drops the bench's power-up condition."""
    text = vco_sweep.BENCH.read_text()
    cut = text.find(".control")
    if cut < 0 or text.count(vco_sweep.START_LINE) != 1:
        raise PhaseError(f"{vco_sweep.BENCH}: control block or initial condition not found")
    body = text[:cut].split("\n", 1)[1]
    if carry_on:
        body = body.replace(vco_sweep.START_LINE, "")
    path = Path(folder) / ("circuit_carry_on.spice" if carry_on else "circuit.spice")
    path.write_text(body)
    return path


def carried_state(raw, vi, vdd):
    """Initial conditions for the next run from the last point of a rawfile,
    with vi near its source and every node within STATE_MARGIN_V of the supply."""
    path, _ = loop_preset.state_ic(raw, Path(raw).with_name("carried_ic.spice"), "vi", vi, vdd, "last state of the run",
                                  vi_tolerance=VI_RIPPLE_V, margin=STATE_MARGIN_V, error=PhaseError)
    return path


class Ring:
    """One sample's ring, run after run, each carrying on from the last state
    of the run before."""

    def __init__(self, folder, corner):
        self.folder = Path(folder)
        self.corner = corner
        self.vdd = spice.corner_vdd(corner)
        self.state = None
        self.band = None
        self.last_mhz = None
        self.runs = 0

    def run(self, band, vi, maxstep, settle, window):
        """Columns of the outputs from settle to settle + window (s)."""
        folder = self.folder / f"run{self.runs}"
        folder.mkdir(parents=True, exist_ok=True)
        includes = [write_circuit(folder, self.state is not None)] + ([self.state] if self.state else [])
        stop = settle + window
        params = {"band": band, "vi": f"{vi:.5f}", "vp": VP_REST, "maxstep": f"{maxstep:.4e}",
                  "tsnap": f"{settle:.4e}", "tstop": f"{stop:.4e}", "tprint": f"{window / 2:.4e}"}
        spice.run(DECK, folder, self.corner, params, includes, name="phases")
        self.state = carried_state(folder / "phases.raw", vi, self.vdd)
        self.band = band
        self.runs += 1
        return measure.read_wrdata(folder / "phases.txt")

    def frequency_mhz(self, band, vi):
        """Frequency (MHz) at a search point, at SEARCH_STEPS a cycle of the target."""
        if self.state is None:
            settle, window = FIRST_SETTLE_NS * 1e-9, FIRST_WINDOW_NS * 1e-9
        else:
            settle = (BAND_SETTLE_NS if band != self.band else VI_SETTLE_NS) * 1e-9
            window = max(SEARCH_WINDOW_NS * 1e-9, (SEARCH_PERIODS + 1.5) / (self.last_mhz * 1e6))
        maxstep = 1.0 / (SEARCH_STEPS * 1.05 * TARGET_MHZ * 1e6)
        columns = self.run(band, vi, maxstep, settle, window)
        time = measure.column(columns, "time")
        edges = measure.edge_times(time, measure.column(columns, "v(ck_t)"), self.vdd / 2)
        self.last_mhz = measure.mean_frequency_hz(edges, periods=SEARCH_PERIODS) * 1e-6
        return self.last_mhz


def record(ring, band, vi, frequency_mhz):
    """Figures of the record run, which carries on at the last search point."""
    period = 1e-6 / frequency_mhz
    maxstep = 1.0 / (RECORD_STEPS * 1.02 * TARGET_MHZ * 1e6)
    lead = LEAD_CYCLES * period
    columns = ring.run(band, vi, maxstep, lead, (RECORD_CYCLES + 2) * period)
    figures, worst = phase_figures(columns, ring.vdd / 2, lead, RECORD_CYCLES)
    steps = 1e-6 / (figures["freq_mhz"] * maxstep)
    if steps < RECORD_STEPS:
        raise PhaseError(f"{steps:.1f} steps a cycle in the record, {RECORD_STEPS} needed")
    rises = measure.edge_times(measure.column(columns, "time"), measure.column(columns, "v(ck_t)"), ring.vdd / 2)
    drift = drift_ppm(rises[rises >= lead], RECORD_CYCLES)
    if abs(drift) > SETTLED_PPM:
        raise PhaseError(f"the ring drifts {drift:.0f} ppm over the record, not settled")
    return figures, worst, drift


def netlist_label():
    """Which ring the run simulates, from the heading signoff gives it in the cell netlist."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        return "ring_core schematic (analog/ring_core.spice)"
    headings = [line[1:].strip() for line in Path(netlist).read_text().splitlines()
                if line.startswith("* ring_core")]
    if len(headings) != 1:
        raise PhaseError(f"{netlist}: no ring_core heading")
    return f"{headings[0]} ({netlist})"


def bench():
    corner = bench_common.corner()
    folder = bench_common.workdir("phases")
    label = netlist_label()
    ring = Ring(folder, corner)
    search_mhz = TARGET_MHZ / (1 + RECORD_SPEEDUP)
    band, vi, points = find_operating_point(ring.frequency_mhz, corner_table(corner), search_mhz)
    figures, worst, drift = record(ring, band, vi, points[-1][2])
    print(f"netlist: {label}")
    print(f"worst duty: {worst}")
    figures.update(band=band, vi_v=vi, search_runs=len(points), drift_ppm=drift,
                   cpu_minutes=bench_common.cpu_minutes())
    return figures


def main():
    return bench_common.report(bench, errors=(PhaseError, run_logic_bench.BenchError))


if __name__ == "__main__":
    sys.exit(main())
