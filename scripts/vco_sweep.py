#!/usr/bin/env python3
# ============================================================================
# vco_sweep.py                Ring oscillator tuning curves at one corner
# ============================================================================
"""Tuning curves of ring_core with its buffers at the corner in SIGNOFF_CORNER.

As the vco bench it runs only the points of its rows; --plot runs the whole
grid and the operating points, and draws the curves.
"""
import argparse
import csv
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench" / "tb_vco.spice"
CONFIGURATION = ROOT / "signoff" / "belq.toml"

BANDS = tuple(range(15, -1, -1))
VI_GRID = (1.2, 0.85, 0.5)
VI_LOW, VI_HIGH, VI_PRESET = 0.5, 1.2, 0.85
VP_REST = 0.85
SEARCH_FAST_WEIGHT = 1.25
KV_STEP = 0.1
VI_STEP = 0.05
TARGETS_MHZ = (800.0, 400.0)

# start-up and measured cycles a point
START_CYCLES = 3
MEASURED_CYCLES = 4
FIRST_GUESS_MHZ = 2500.0
BAND_STEP = 0.25

# Start states: band 15 has every switch open, band 5 mixes open and closed bits.
STATE_BANDS = (15, 5)
STATE_FIGURE = "vco.start_state_pct"
SETTLE_NS = 100.0
STATE_CYCLES = 5

# Preset estimate: weight of the high vi end, on a log scale. Bands 14 and 15
# switch in the second vi device, which moves their preset toward the high end.
PRESET_WEIGHT = 0.5
PRESET_WEIGHT_SECOND_VI = 0.58
SECOND_VI_BANDS = (14, 15)

# The sweep lumps each clock-tree clkbuf_16 and the prescaler into their input
# capacitances. outbuf isolates the ring from them, so the frequency moves by
# under 0.1%, and the CPU time of the sweep falls by more than half.
CLKBUF_LINE = "xcb  far  0 0 vdd vdd  x  sky130_fd_sc_hd__clkbuf_16"
CLKBUF_LOAD_LINE = "cl   x    0    200f"
CLKBUF_INPUT = "ccb  far  0    7f"
PRESCALER_LINES = ("xpre   vdd_pre 0 pre_clk pre_q pre_qb  prescaler", "cpq    pre_q    0  5f")
PRESCALER_INPUT = "cpre   pre_clk  0  6f"
START_LINE = ".ic v(p0)={vdd} v(vi)={vi} v(vp)={vp} v(vt)={vt}"

# A closed band switch must hold its capacitor's bottom plate above -0.3 V,
# or its drain junction conducts while the ring node falls. The rows' runs
# at the top of vi, where the edges are fastest, record the lowest plate.
RING_NODES = 8
BAND_BITS = 4
PLATE_VI = VI_HIGH

# ngspice takes Sparse 1.3 here unless told otherwise. KLU ran a 100 ns
# start-state run in 28% less CPU time, and a sweep point in a few percent less.
SOLVER_LINE = ".options klu"


class SweepError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------
def bench_circuit(start="discharged"):
    """The circuit of the VCO bench without its control block, tree inputs lumped.

    start "operating_point" drops the bench's initial condition, so a
    transient without uic starts from the DC operating point."""
    text = BENCH.read_text()
    cut = text.find(".control")
    lines = (CLKBUF_LINE, CLKBUF_LOAD_LINE, START_LINE) + PRESCALER_LINES
    if cut < 0 or any(text.count(line) != 1 for line in lines):
        raise SweepError(f"{BENCH}: control block, initial condition, clock-tree load or prescaler not found")
    if start not in ("discharged", "operating_point"):
        raise SweepError(f"unknown start state {start}")
    circuit = text[:cut].replace(CLKBUF_LINE, CLKBUF_INPUT).replace(CLKBUF_LOAD_LINE, "")
    if start == "operating_point":
        circuit = circuit.replace(START_LINE, "")
    return circuit.replace(PRESCALER_LINES[0], PRESCALER_INPUT).replace(PRESCALER_LINES[1], "")


def band_scale(band):
    """Coarse frequency of a band relative to band 15, from the capacitor plan."""
    return 1.0 / (1.0 + BAND_STEP * (15 - band))


def predictions(points, first_guess=None, known=None):
    """Control-language estimate of each point's frequency in MHz, with the
    lowest and highest share of it that the window and the step must cover.

    A point in known (point to MHz, from an earlier run) takes that value.
    Within a band the ratio seen between the same two (vi, vp) points of the
    nearest band before is reused, and a lower band extrapolates the two bands
    above it. Failing that, a lower vi in the same band is taken to run at 0.7
    to 1.0 of the point before, or 0.6 to 1.0 for a step from the top of vi
    to its bottom. Any other point gets a long window and the step of the
    fastest point measured so far (highest share None, which the first point
    never has). Without a first guess the first point is scaled from
    FIRST_GUESS_MHZ for band 15."""
    estimates = []
    index_of = {}
    known = known or {}
    for index, (band, vi, vp) in enumerate(points):
        previous = points[index - 1] if index else None
        estimate = None
        if (band, vi, vp) in known:
            estimate = (f"{known[(band, vi, vp)]:.3f}", 0.9, 1.1)
        elif previous is None:
            guess = first_guess or FIRST_GUESS_MHZ * band_scale(band)
            estimate = (f"{guess:.1f}", 0.25, 1.0)
        elif band != previous[0]:
            above = [b for b in (band + 1, band + 2) if (b, vi, vp) in index_of]
            if band < previous[0] and len(above) == 2:
                a, b = (index_of[(x, vi, vp)] for x in above)
                estimate = (f"$f{a}*$f{a}/$f{b}", 0.9, 1.1)
            else:
                same = [p for p in index_of if p[1:] == (vi, vp)]
                base = min(same, key=lambda p: abs(p[0] - band)) if same else previous
                ratio = band_scale(band) / band_scale(base[0])
                estimate = (f"$f{index_of[base]}*{ratio:.4f}", 0.5, None)
        else:
            others = sorted({p[0] for p in index_of if p[0] != band}, key=lambda b: abs(b - band))
            for other in others:
                here, before = (other, vi, vp), (other,) + previous[1:]
                if here in index_of and before in index_of:
                    estimate = (f"$f{index - 1}*$f{index_of[here]}/$f{index_of[before]}", 0.9, 1.1)
                    break
            if estimate is None and vi < previous[1] and vp == previous[2]:
                low = 0.7 if previous[1] - vi <= VI_HIGH - VI_PRESET + 1e-9 else 0.6
                estimate = (f"$f{index - 1}", low, 1.0)
        if estimate is None:
            estimate = (f"$f{index - 1}", 0.5, None)
        index_of[(band, vi, vp)] = index
        estimates.append(estimate)
    return estimates


def closed_bits(band):
    return [bit for bit in range(BAND_BITS) if not (band >> bit) & 1]


def plate_nodes(band):
    """Bottom plates of the band's closed switches, as the schematic names them."""
    return [f"xring.sw{node}{bit}" for bit in closed_bits(band) for node in range(RING_NODES)]


def plate_figure(index, node):
    """Name under which point index prints the lowest voltage of a plate node."""
    return f"p{index}_plate_{node.split('.')[-1]}_v"


def plate_commands(index, band):
    lines = []
    for node in plate_nodes(band):
        name = f"m{index}_{node.split('.')[-1]}"
        lines.append(f"meas tran {name} min v({node}) from=$&a{index} to=$&b{index}")
        lines.append(f'echo "{plate_figure(index, node)} = $&{name}"')
    return "\n".join(lines)


def point_commands(index, band, vi, vp, estimate, plates=False):
    expression, low, high = estimate
    rise_a = START_CYCLES
    rise_b = START_CYCLES + MEASURED_CYCLES
    step_basis = f"{high}*f_est" if high else "1.05*$fastest"
    return f"""
alterparam band={band}
alterparam vi={vi}
alterparam vp={vp}
reset
let f_est = {expression}
let t_step = 1/(50*{step_basis}*1e6)
let t_stop = {rise_b + 1.5}/({low}*f_est*1e6)
tran $&t_step $&t_stop 0 $&t_step uic
meas tran a{index} when v(ck_t)=$vmid rise={rise_a}
meas tran b{index} when v(ck_t)=$vmid rise={rise_b}
meas tran c{index} when v(ck_t)=$vmid fall=1 td=$&a{index}
let period = (b{index}-a{index})/{MEASURED_CYCLES}
let freq = 1e-6/period
let duty = 100*(c{index}-a{index})/period
let p_ring = -(i(vcore)+i(vbuf))*$vdd
meas tran e{index} avg p_ring from=$&a{index} to=$&b{index}
let power = e{index}*1e3
let step_ps = t_step*1e12
echo "p{index}_freq_mhz = $&freq"
echo "p{index}_duty_pct = $&duty"
echo "p{index}_power_mw = $&power"
echo "p{index}_step_ps = $&step_ps"
{plate_commands(index, band) if plates else ""}
set f{index} = "$&freq"
if $&freq > $fastest
  set fastest = "$&freq"
end
destroy all
"""


def plate_points(points):
    """Points whose closed switches' plates are recorded: the top of vi in
    every band with a closed switch."""
    return [point for point in points if point[1] == PLATE_VI and closed_bits(point[0])]


def sweep_body(points, first_guess=None, known=None, plates=False):
    """Deck body that runs every point in order in one ngspice process; with
    plates, the plate_points also record their lowest plate voltages."""
    recorded = set(plate_points(points)) if plates else set()
    saved = sorted({node for point in recorded for node in plate_nodes(point[0])})
    lines = [bench_circuit(), SOLVER_LINE, ".control", "set num_threads=1",
             "set vmid = \"$&v_mid\"", "set vdd = \"$&v_dd\"",
             "save v(ck_t) i(vcore) i(vbuf)" + "".join(f" v({node})" for node in saved),
             "set fastest = 0"]
    for index, (point, estimate) in enumerate(zip(points, predictions(points, first_guess, known))):
        lines.append(point_commands(index, *point, estimate, plates=point in recorded))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def state_commands(index, band, vi, vp, mhz, start):
    """One point run for SETTLE_NS and then measured over STATE_CYCLES periods."""
    step = 1.0 / (50 * 1.05 * mhz * 1e6)
    stop = SETTLE_NS * 1e-9 + (STATE_CYCLES + 2.5) / (0.9 * mhz * 1e6)
    uic = " uic" if start == "discharged" else ""
    return f"""
alterparam band={band}
alterparam vi={vi}
alterparam vp={vp}
reset
tran {step:.6e} {stop:.6e} 0 {step:.6e}{uic}
meas tran a{index} when v(ck_t)=$vmid rise=1 td={SETTLE_NS:.1f}n
meas tran b{index} when v(ck_t)=$vmid rise={STATE_CYCLES + 1} td={SETTLE_NS:.1f}n
let freq = 1e-6*{STATE_CYCLES}/(b{index}-a{index})
echo "s{index}_freq_mhz = $&freq"
destroy all
"""


def state_body(points, known, start):
    lines = [bench_circuit(start), SOLVER_LINE, ".control", "set num_threads=1",
             "set vmid = \"$&v_mid\"", "save v(ck_t)"]
    for index, point in enumerate(points):
        lines.append(state_commands(index, *point, known[point], start))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def control_params(corner, band, vi, vp, vt=None):
    """The deck's parameters for its first point, vt at the corner's vmid unless given."""
    vt = spice.corner_vmid(corner) if vt is None else vt
    return {"band": band, "vi": vi, "vp": vp, "vt": f"{vt:.4f}"}


def run_states(points, workdir, corner, name, known, vt=None):
    """{(point, start): MHz} after SETTLE_NS from each start state.

    known gives each point's frequency in MHz from the sweep, for the step and
    the window. Starts are "discharged" (the bench's initial condition) and
    "operating_point" (DC operating point, no initial condition)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    results = {}
    band, vi, vp = points[0]
    for start in ("discharged", "operating_point"):
        body = workdir / f"{name}_{start}_body.spice"
        body.write_text(state_body(points, known, start))
        try:
            figures = spice.run(body, workdir, corner, control_params(corner, band, vi, vp, vt),
                                name=f"{name}_{start}")
        except spice.SimulationError as error:
            raise SweepError(str(error)) from error
        for index, point in enumerate(points):
            key = f"s{index}_freq_mhz"
            if key not in figures:
                raise SweepError(f"{name}: no {key} for {point} from the {start} start")
            results[(point, start)] = figures[key]
    return results


def run_points(points, workdir, corner, name, first_guess=None, known=None, plates=None, vt=None):
    """(point, MHz, duty % at ck_t, ring and buffer mW) for each (band, vi, vp),
    vt at the corner's vmid unless given (V).

    Order the points fastest first where possible; any failed point raises.
    known maps points to frequency estimates in MHz for the step and window.
    A plates dict is filled with {(point, plate node): lowest V} for the
    plate_points."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    body = workdir / f"{name}_body.spice"
    body.write_text(sweep_body(points, first_guess, known, plates is not None))
    band, vi, vp = points[0]
    try:
        figures = spice.run(body, workdir, corner, control_params(corner, band, vi, vp, vt), name=name)
    except spice.SimulationError as error:
        raise SweepError(str(error)) from error
    results = []
    for index, point in enumerate(points):
        keys = [f"p{index}_{k}" for k in ("freq_mhz", "duty_pct", "power_mw", "step_ps")]
        missing = [k for k in keys if k not in figures]
        if missing:
            raise SweepError(f"{name}: no {', '.join(missing)} for band {point[0]}, "
                             f"vi {point[1]}, vp {point[2]}")
        freq, duty, power, step = (figures[k] for k in keys)
        if not (freq > 0 and math.isfinite(freq)):
            raise SweepError(f"{name}: bad frequency {freq} at {point}")
        if 1e6 / (freq * step) < 49.5:
            raise SweepError(f"{name}: {1e6 / (freq * step):.1f} steps a cycle at {point}")
        results.append((point, freq, duty, power))
    if plates is not None:
        recorded = set(plate_points(points))
        for index, point in enumerate(points):
            if point not in recorded:
                continue
            for node in plate_nodes(point[0]):
                key = plate_figure(index, node)
                if key not in figures or not math.isfinite(figures[key]):
                    raise SweepError(f"{name}: no {key} for band {point[0]}, vi {point[1]}, vp {point[2]}")
                plates[(point, node)] = figures[key]
    return results


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------
def band_spans(table, vp=VP_REST):
    """Lowest and highest frequency of each band over its measured vi points."""
    spans = {}
    for (band, vi, point_vp), freq in table.items():
        if abs(point_vp - vp) > 1e-9:
            continue
        low, high = spans.get(band, (math.inf, -math.inf))
        spans[band] = (min(low, freq), max(high, freq))
    return spans


def worst_overlap(spans):
    """Worst overlap of frequency-adjacent bands, percent of the slower band's span.

    spans maps band to (lowest, highest) frequency. Bands are ordered by the
    centre of their span, whatever their codes."""
    if len(spans) < 2:
        raise SweepError("overlap needs at least two bands")
    ordered = sorted(spans.values(), key=lambda s: (s[0] + s[1]) / 2)
    worst = math.inf
    for span in ordered:
        if span[1] - span[0] <= 0:
            raise SweepError(f"band span {span} does not tune")
    for slow, fast in zip(ordered, ordered[1:]):
        width = slow[1] - slow[0]
        worst = min(worst, 100.0 * (slow[1] - fast[0]) / width)
    return worst


def nearest_band(table, target_mhz, vi=VI_PRESET, vp=VP_REST):
    """Band that the logic's search settles on for the target: the smallest
    frequency error at the preset, a fast error weighted SEARCH_FAST_WEIGHT
    against a slow one as the band search weighs its count errors (design
    review R12). On the extracted ring at ff, 800 MHz lies 6.1% below band 12
    and 6.3% above band 11, and the search takes band 11."""
    candidates = {band: f for (band, point_vi, point_vp), f in table.items()
                  if abs(point_vi - vi) < 1e-9 and abs(point_vp - vp) < 1e-9}
    if not candidates:
        raise SweepError(f"no point at vi {vi}, vp {vp}")

    def cost(frequency):
        error = frequency / target_mhz - 1
        return SEARCH_FAST_WEIGHT * error if error > 0 else -error

    return min(candidates, key=lambda band: (cost(candidates[band]), band))


def slope(table, band, low_point, high_point):
    """Frequency slope in MHz/V between two (vi, vp) points of one band."""
    (vi_a, vp_a), (vi_b, vp_b) = low_point, high_point
    step = (vi_b - vi_a) + (vp_b - vp_a)
    return (table[(band, vi_b, vp_b)] - table[(band, vi_a, vp_a)]) / step


def operating_voltage(table, band, target_mhz, vp=VP_REST):
    """vi at which the band reaches the target, interpolated between its two
    measured vi points nearest the target that bracket it."""
    curve = sorted((vi, f) for (b, vi, point_vp), f in table.items()
                   if b == band and abs(point_vp - vp) < 1e-9)
    if len(curve) < 2:
        raise SweepError(f"band {band} has fewer than two vi points at vp {vp}")
    for (vi_a, f_a), (vi_b, f_b) in zip(curve, curve[1:]):
        if f_b <= f_a:
            raise SweepError(f"band {band} does not speed up from vi {vi_a} to {vi_b}")
    for (vi_a, f_a), (vi_b, f_b) in zip(curve, curve[1:]):
        if f_a <= target_mhz <= f_b:
            return vi_a + (target_mhz - f_a) * (vi_b - vi_a) / (f_b - f_a)
    raise SweepError(f"band {band} spans {curve[0][1]:.1f} to {curve[-1][1]:.1f} MHz, "
                     f"not {target_mhz} MHz")


def reach(table, band, vp=VP_REST):
    """Frequency at the low and the high end of vi over that at the preset."""
    preset = table[(band, VI_PRESET, vp)]
    return table[(band, VI_LOW, vp)] / preset, table[(band, VI_HIGH, vp)] / preset


def narrowest_span(spans):
    """Smallest tuning span of any band, percent of its lowest frequency."""
    if not spans:
        raise SweepError("no band spans")
    for band, (low, high) in spans.items():
        if not 0 < low <= high:
            raise SweepError(f"band {band} span {low} to {high} MHz")
    return min(100.0 * (high / low - 1.0) for low, high in spans.values())


def start_state_spread(results):
    """Worst difference between the two start states of a point, percent of
    the discharged start's frequency. results maps (point, start) to MHz."""
    points = {point for point, _ in results}
    if not points:
        raise SweepError("no start-state results")
    worst = 0.0
    for point in points:
        pair = [results.get((point, start)) for start in ("discharged", "operating_point")]
        if any(f is None or not (f > 0 and math.isfinite(f)) for f in pair):
            raise SweepError(f"start states of {point}: {pair}")
        worst = max(worst, 100.0 * abs(pair[1] - pair[0]) / pair[0])
    return worst


# ----------------------------------------------------------------------------
# sweep
# ----------------------------------------------------------------------------
def grid_points():
    return [(band, vi, VP_REST) for band in BANDS for vi in VI_GRID]


def row_points():
    """Both ends of vi in every band, fastest first."""
    return [(band, vi, VP_REST) for band in BANDS for vi in (VI_HIGH, VI_LOW)]


def preset_estimate(table, band):
    """Frequency at the preset vi from both ends of the band, for the step and
    window of a run there: low**(1 - w) * high**w, with w = PRESET_WEIGHT, or
    PRESET_WEIGHT_SECOND_VI in the bands of the second vi device.

    The weight 0.58 was chosen on the corner tables of the extracted ring of
    layout commit 0eaa6ae, where every band comes within 1.6%
    of its measured preset and bands 5 and 15 within 1.2%. On the temperature
    tables that are not also corner tables (tt at -40 and 105 C, ss at -40 C,
    ff at 105 C) every band comes within 2.9%, the worst band 15 at ss and
    -40 C reading 2.8% low. The run keeps 50 steps a cycle up to 5% above
    the estimate."""
    weight = PRESET_WEIGHT_SECOND_VI if band in SECOND_VI_BANDS else PRESET_WEIGHT
    low, high = table[(band, VI_LOW, VP_REST)], table[(band, VI_HIGH, VP_REST)]
    return low * (high / low) ** weight


def state_corners(path=CONFIGURATION):
    """Corners of the start-state row, read from the row itself; None where
    it applies at every corner."""
    try:
        configuration = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{path}: {error}") from None
    rows = [row for row in configuration.get("spec", []) if row.get("figure") == STATE_FIGURE]
    if len(rows) != 1:
        raise SweepError(f"{path}: {len(rows)} rows judge {STATE_FIGURE}, one expected")
    corners = rows[0].get("corners")
    if corners is not None and not (isinstance(corners, list) and corners):
        raise SweepError(f"{path}: corners of the {STATE_FIGURE} row are {corners!r}")
    return None if corners is None else tuple(corners)


def is_crossing(corner, path=spice.LIMITS):
    """True for a corner outside the specification's own (a crossing of its
    ranges), where every row of the bench is measured once."""
    try:
        corners = tomllib.loads(Path(path).read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{path}: no corners ({error})") from None
    return corner not in {c["name"] for c in corners}


def gain_points(band):
    return [(band, round(VI_PRESET + KV_STEP, 3), VP_REST),
            (band, VI_PRESET, round(VP_REST + KV_STEP, 3)),
            (band, VI_PRESET, round(VP_REST - KV_STEP, 3)),
            (band, round(VI_PRESET - KV_STEP, 3), VP_REST)]


def operating_points(table):
    """{target MHz: (band, vi)}: the band nearest each target at the preset and
    the vi that puts it on the target, from the grid points alone."""
    grid = {p: f for p, f in table.items() if p[1] in VI_GRID and abs(p[2] - VP_REST) < 1e-9}
    operating = {}
    for target in TARGETS_MHZ:
        band = nearest_band(grid, target)
        operating[target] = (band, round(operating_voltage(grid, band, target), 3))
    return operating


def around_points(operating):
    """vi steps around each operating point, and vp steps at the first target."""
    points = []
    for target, (band, vi) in operating.items():
        points += [(band, round(vi + VI_STEP, 3), VP_REST), (band, round(vi - VI_STEP, 3), VP_REST)]
        if target == TARGETS_MHZ[0]:
            points += [(band, vi, round(VP_REST + KV_STEP, 3)), (band, vi, round(VP_REST - KV_STEP, 3))]
    return points


def measure(corner=None, workdir=None, start_states=True):
    """Run the grid, the operating points and the start states; return the
    per-point records and the start-state frequencies."""
    corner = corner or os.environ.get("SIGNOFF_CORNER", "tt")
    workdir = Path(workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / f"vco_{corner}").resolve()
    records = run_points(grid_points(), workdir, corner, "vco_grid")
    table = {point: freq for point, freq, _, _ in records}
    operating = operating_points(table)
    around = around_points(operating)
    known = {point: target for target, (band, vi) in operating.items()
             for point in around if point[0] == band}
    records += run_points(around, workdir, corner, "vco_operating", known=known)
    states = {}
    if start_states:
        points = [(band, VI_PRESET, VP_REST) for band in STATE_BANDS]
        states = run_states(points, workdir, corner, "vco_start", {p: table[p] for p in points})
    return corner, workdir, records, states


def measure_rows(corner=None, workdir=None):
    """The bench's own runs: row_points, and the start states where their row
    applies. Returns what measure() returns."""
    corner = corner or os.environ.get("SIGNOFF_CORNER", "tt")
    workdir = Path(workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / f"vco_{corner}").resolve()
    corners = state_corners()
    with_states = corners is None or corner in corners or is_crossing(corner)
    plates = {}
    records = run_points(row_points(), workdir, corner, "vco_rows", plates=plates)
    states = {}
    if with_states:
        table = {point: freq for point, freq, _, _ in records}
        known = {(band, VI_PRESET, VP_REST): preset_estimate(table, band) for band in STATE_BANDS}
        states = run_states(list(known), workdir, corner, "vco_start", known)
    return corner, workdir, records, states, plates


def tuning_table(corner=None, workdir=None):
    """Tuning table {(band, vi, vp): MHz} at the corner, from transistor runs."""
    _, _, records, _ = measure(corner, workdir, start_states=False)
    return {point: freq for point, freq, _, _ in records}


def lowest_plate(plates):
    """(V, band, plate node) of the lowest closed-switch plate."""
    if not plates:
        raise SweepError("no plate voltages recorded")
    (point, node), value = min(plates.items(), key=lambda item: item[1])
    return value, point[0], node


def row_figures(records, states=None, plates=None):
    """Figures of the bench's rows from both ends of vi in every band."""
    table = {point: freq for point, freq, _, _ in records}
    spans = band_spans(table)
    lowest = {band: f for (band, vi, vp), f in table.items() if (vi, vp) == (VI_LOW, VP_REST)}
    highest = {band: f for (band, vi, vp), f in table.items() if (vi, vp) == (VI_HIGH, VP_REST)}
    missing = sorted(set(BANDS) - (set(lowest) & set(highest)))
    if missing:
        raise SweepError(f"bands {missing} lack a point at vi {VI_LOW} or {VI_HIGH}")
    figures = {
        "fmin_mhz": min(lowest.values()),
        "fmax_mhz": max(highest.values()),
        "overlap_pct": worst_overlap(spans),
        "span_min_pct": narrowest_span(spans),
    }
    if states:
        figures["start_state_pct"] = start_state_spread(states)
    if plates is not None:
        figures["plate_min_v"], figures["plate_min_band"], _ = lowest_plate(plates)
    return figures


def summarize(records, states=None):
    table = {point: freq for point, freq, _, _ in records}
    spans = band_spans(table)
    operating = operating_points(table)
    band_800, vi_800 = operating[TARGETS_MHZ[0]]
    band_400, vi_400 = operating[TARGETS_MHZ[1]]

    def kv_i(band, vi):
        return slope(table, band, (round(vi - VI_STEP, 3), VP_REST), (round(vi + VI_STEP, 3), VP_REST))

    kvi_800 = kv_i(band_800, vi_800)
    kvi_400 = kv_i(band_400, vi_400)
    kvp_800 = slope(table, band_800, (vi_800, round(VP_REST - KV_STEP, 3)), (vi_800, round(VP_REST + KV_STEP, 3)))
    at_preset = [r for r in records if r[0] == (band_800, VI_PRESET, VP_REST)][0]
    lowest = [f for (_, vi, vp), f in table.items() if (vi, vp) == (VI_LOW, VP_REST)]
    highest = [f for (_, vi, vp), f in table.items() if (vi, vp) == (VI_HIGH, VP_REST)]
    reach_800 = reach(table, band_800)
    reach_400 = reach(table, band_400)
    figures = {
        "fmin_mhz": min(lowest),
        "fmax_mhz": max(highest),
        "overlap_pct": worst_overlap(spans),
        "span_min_pct": narrowest_span(spans),
        "band_800": band_800,
        "band_400": band_400,
        "vi_800": vi_800,
        "vi_400": vi_400,
        "kvi_mhz_per_v": kvi_800,
        "kvp_mhz_per_v": kvp_800,
        "kvi_per_v_800": kvi_800 / TARGETS_MHZ[0],
        "kvi_per_v_400": kvi_400 / TARGETS_MHZ[1],
        "kvp_per_v_800": kvp_800 / TARGETS_MHZ[0],
        "reach_low_800": reach_800[0],
        "reach_high_800": reach_800[1],
        "reach_low_400": reach_400[0],
        "reach_high_400": reach_400[1],
        "f_band_800_mhz": at_preset[1],
        "duty_band_800_pct": at_preset[2],
        "ring_buffer_band_800_mw": at_preset[3],
    }
    if states:
        figures["start_state_pct"] = start_state_spread(states)
    return figures


def write_csv(path, corner, records):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "band", "vi", "vp", "freq_mhz", "duty_pct", "ring_buffer_mw"])
        for (band, vi, vp), freq, duty, power in sorted(records):
            writer.writerow([corner, band, vi, vp, f"{freq:.2f}", f"{duty:.2f}", f"{power:.3f}"])


def run_label(corner, command):
    """Which run made a plot: command, corner, netlist and commit."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        text = Path(netlist).read_text(errors="replace")
        ring = "ring_core extracted" if re.search(r"^\*\s*ring_core, extracted", text, re.M) else "ring_core"
        source = f"{ring}, netlist {os.path.relpath(netlist, ROOT)}"
    else:
        source = "schematic netlists"
    git = ["git", "-C", str(ROOT)]
    commit = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    if not commit:
        raise SweepError("no git commit to name the run by")
    changed = subprocess.run(git + ["status", "--porcelain", "--", "scripts", "bench", "analog", "layout"],
                             capture_output=True, text=True).stdout.strip()
    if changed:
        commit += " with uncommitted changes"
    return f"{command}, {corner}, {source}, commit {commit}"


def pyplot():
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as error:
        raise SweepError(f"--plot needs matplotlib: {error}") from error
    return plt


def write_plot(path, corner, records, label):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.6, 4.0), dpi=120)
    for band in sorted({p[0] for p, *_ in records}):
        curve = sorted((p[1], f) for p, f, _, _ in records if p[0] == band and p[2] == VP_REST)
        axes.plot([v for v, _ in curve], [f for _, f in curve], marker=".", linewidth=1)
        axes.annotate(str(band), (curve[-1][0], curve[-1][1]), fontsize=6,
                      xytext=(3, 0), textcoords="offset points", va="center")
    axes.axhspan(400, 800, color="0.9", zorder=0)
    axes.set_yscale("log")
    axes.set_xlabel("vi (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"ring_core tuning, {corner}, vp = {VP_REST} V", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.text(0.01, 0.01, label, fontsize=5.5, va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--plot", nargs="?", const="", default=None,
                        help="run the whole grid and write a PNG of the tuning curves (default in the work folder)")
    parser.add_argument("--extracted", help="the ring core's netlist from signoff extract, for runs outside signoff")
    args = parser.parse_args()
    if args.extracted:
        try:
            spice.use_extracted(args.extracted, Path(args.workdir or ROOT / "build" / f"vco_{args.corner}"))
        except spice.SimulationError as error:
            print(f"vco_sweep: {error}", file=sys.stderr)
            return 1
    try:
        if args.plot is None:
            corner, workdir, records, states, plates = measure_rows(args.corner, args.workdir)
            figures = row_figures(records, states, plates)
            print(f"lowest plate: {lowest_plate(plates)[2]}")
        else:
            # the sweep takes minutes, so a missing plotting module stops it first
            pyplot()
            corner, workdir, records, _ = measure(args.corner, args.workdir, start_states=False)
            figures = summarize(records)
        csv_path = Path(workdir) / f"vco_tuning_{corner}.csv"
        write_csv(csv_path, corner, records)
        if args.plot is not None:
            label = run_label(corner, f"scripts/vco_sweep.py --corner {corner} --plot")
            write_plot(args.plot or Path(workdir) / f"vco_tuning_{corner}.png", corner, records, label)
    except (SweepError, spice.SimulationError, OSError) as error:
        print(f"vco_sweep: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"points = {len(records)}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.3f}")
    print(f"csv: {csv_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
