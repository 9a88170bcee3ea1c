# ============================================================================
# jitter_isf.py               Ring sensitivity from charge kicks
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
from bench_common import BENCH  # noqa: E402
from jitter_files import JitterError, run_bench  # noqa: E402

# kick trains of the ISF run
Q_KICK        = 4e-15
NODE_KICKS    = 20
RAIL_KICKS    = 4
CHECK_KICKS   = 4
SPACING       = 1.0
START_CYCLES  = 4
KICK_WIDTH    = 10e-12
KICK_EDGE     = 2e-12
SETTLED_AFTER = 0.6
KICK_GUARD    = 0.05

# held points of the ring noise run, over the twin's last cycle
BIAS_POINTS   = 24


def kick_events(time, current):
    """Centre time (s) and charge (C) of each current pulse."""
    current = np.asarray(current, dtype=float)
    peak = np.max(np.abs(current))
    if not peak > 0:
        return np.empty(0), np.empty(0)
    active = np.abs(current) > 0.02 * peak
    edges = np.flatnonzero(np.diff(active.astype(int)))
    starts, stops = edges[::2] + 1, edges[1::2] + 1
    if active[0] or starts.size != stops.size:
        raise JitterError("kick pulse cut by the run's ends")
    centres, charges = [], []
    for start, stop in zip(starts, stops):
        span = slice(max(start - 1, 0), stop + 1)
        charge = np.trapezoid(current[span], time[span])
        centres.append(np.trapezoid(current[span] * time[span], time[span]) / charge)
        charges.append(charge)
    return np.array(centres), np.array(charges)


def edge_offsets(time, kicked, reference, vdd):
    """Reference edge times and kicked-minus-reference offsets (s) of every
    rising and falling crossing of every node pair."""
    times, offsets = [], []
    for node, twin in zip(kicked, reference):
        for rising in (True, False):
            moved = measure.edge_times(time, node, vdd / 2, rising)
            still = measure.edge_times(time, twin, vdd / 2, rising)
            if still.size < 4 or abs(moved.size - still.size) > 1:
                raise JitterError(f"{moved.size} kicked edges against {still.size} reference edges")

            # nearest pairs; an edge pushed past either end of the run has none
            nearest = np.clip(np.searchsorted(still, moved), 1, still.size - 1)
            nearest -= np.abs(moved - still[nearest - 1]) < np.abs(moved - still[nearest])
            keep = np.abs(moved - still[nearest]) < 0.25 * np.median(np.diff(still))
            if np.count_nonzero(keep) < still.size - 1:
                raise JitterError("kicked ring moved by more than a quarter period")
            times.append(still[nearest[keep]])
            offsets.append(moved[keep] - still[nearest[keep]])
    times, offsets = np.concatenate(times), np.concatenate(offsets)
    order = np.argsort(times)
    return times[order], offsets[order]


def isf_from_kicks(edge_time, offset, kicks, charges, phase_edges, settled_after=SETTLED_AFTER):
    """Phase (cycles) and sensitivity (rad/C) of each kick.

    The offset settled after a kick is the mean offset of the kicked ring's
    edges from settled_after periods after it to just before the next kick;
    the kick's phase step is its change from the offset before, and phase
    advances when edges come early. The windows are placed on the kicked
    ring's own edges, which trail or lead the twin's by the offset gathered so
    far. Phases are measured from the last rising edge of the kicked node
    before each kick (phase_edges), which the kick has not yet moved."""
    kicks, charges = np.asarray(kicks, dtype=float), np.asarray(charges, dtype=float)
    period = float(np.median(np.diff(phase_edges)))
    moved = np.asarray(edge_time) + np.asarray(offset)
    ends = np.append(kicks[1:] - KICK_GUARD * period, moved[-1] + 1e-15)

    def settled(start, stop):
        window = (moved >= start) & (moved < stop)
        if np.count_nonzero(window) < 2:
            raise JitterError(f"fewer than two edges settle between kicks at {start:.4e} s")
        return float(np.mean(offset[window]))

    before = settled(kicks[0] - period, kicks[0] - KICK_GUARD * period)
    phases, sensitivity = [], []
    for kick, charge, end in zip(kicks, charges, ends):
        after = settled(kick + settled_after * period, end)
        step = after - before
        before = after
        previous = np.searchsorted(phase_edges, kick) - 1
        if previous < 0 or kick - phase_edges[previous] > 1.5 * period:
            raise JitterError(f"kick at {kick:.4e} s has no rising edge in the cycle before it")
        phases.append((kick - phase_edges[previous]) / period % 1.0)
        sensitivity.append(-2.0 * math.pi * step / period / charge)
    return np.array(phases), np.array(sensitivity)


def pair_linearity(full, half, curve):
    """Largest change of sensitivity from a full to a half charge, as a share
    of the curve's largest magnitude."""
    scale = np.max(np.abs(curve))
    if not scale > 0:
        raise JitterError("sensitivity curve is zero everywhere")
    return float(np.max(np.abs(np.asarray(half) - np.asarray(full))) / scale)


def periodic(phases, values, at, period=1.0):
    """Periodic linear interpolation of sampled values."""
    order = np.argsort(np.mod(phases, period))
    return np.interp(np.mod(at, period), np.mod(phases, period)[order], np.asarray(values)[order],
                     period=period)


def ring_isf(folder, corner, fit):
    """Sensitivities of p0 and of the source rail, and the twin's cycle."""
    params = {"band": fit["band"], "vi": f"{fit['vi_lock']:.5f}", "vp": f"{fit['vp_rest']:.5f}",
              "vt": f"{spice.corner_vmid(corner):.4f}", "f_est": f"{fit['target_mhz'] * 1e6:.6e}", "q_kick": Q_KICK, "kicks": NODE_KICKS,
              "rail_kicks": RAIL_KICKS, "spacing": SPACING,
              "start_cycles": START_CYCLES, "kick_width": KICK_WIDTH, "kick_edge": KICK_EDGE}
    run_bench(BENCH / "tb_ring_isf.spice", folder, corner, params, "ring_isf", require=("warm_freq_hz",))
    try:
        columns = measure.read_wrdata(Path(folder) / "isf.txt")
        time = measure.column(columns, "time")
        kicked = [measure.column(columns, f"v(k{k})") for k in range(8)]
        twin = [measure.column(columns, f"v(r{k})") for k in range(8)]
        vdd = spice.corner_vdd(corner)
        edge_time, offset = edge_offsets(time, kicked, twin, vdd)
        phase_edges = measure.edge_times(time, kicked[0], vdd / 2, True)
        twin_edges = measure.edge_times(time, twin[0], vdd / 2, True)
        trains = [kick_events(time, measure.column(columns, f"i({name})"))
                  for name in ("vsense_node", "vsense_rail", "vsense_check")]
    except measure.MeasureError as error:
        raise JitterError(f"{folder}: {error}") from None
    counts = (NODE_KICKS, RAIL_KICKS, CHECK_KICKS)
    if tuple(len(t[0]) for t in trains) != counts:
        raise JitterError(f"{folder}: kick counts {[len(t[0]) for t in trains]}, expected {counts}")

    kicks = np.concatenate([t[0] for t in trains])
    charges = np.concatenate([t[1] for t in trains])
    phases, sensitivity = isf_from_kicks(edge_time, offset, kicks, charges, phase_edges)
    node = slice(0, NODE_KICKS)
    rail = slice(NODE_KICKS, NODE_KICKS + RAIL_KICKS)
    check = slice(NODE_KICKS + RAIL_KICKS, None)

    # linearity: each half-charge kick against the full-charge kick at its phase
    if np.max(np.abs((phases[check][1::2] - phases[check][0::2] + 0.5) % 1.0 - 0.5)) > 0.01:
        raise JitterError(f"{folder}: half-charge kicks miss the phases of their full-charge kicks")
    linearity = pair_linearity(sensitivity[check][0::2], sensitivity[check][1::2], sensitivity[node])

    # the twin's last whole cycle, the most settled, for the noise points
    if twin_edges.size < 8:
        raise JitterError(f"{folder}: the twin ring ran {twin_edges.size} cycles")
    start, stop = twin_edges[-2], twin_edges[-1]
    at = start + (stop - start) * np.arange(BIAS_POINTS) / BIAS_POINTS
    held = {f"v{k}": np.interp(at, time, twin[k]) for k in range(8)}
    held["vrail"] = np.interp(at, time, measure.column(columns, "v(xr.xring.vsn)"))
    return {"period": stop - start, "node_phase": phases[node], "node_isf": sensitivity[node],
            "rail_phase": np.mod(phases[rail], 0.125), "rail_isf": sensitivity[rail],
            "linearity": linearity, "held": held, "kicks": len(kicks)}
