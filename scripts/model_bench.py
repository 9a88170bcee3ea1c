#!/usr/bin/env python3
# ============================================================================
# model_bench.py              Model fitted at a corner, and its figures
# ============================================================================
"""BELQ model bench at the corner in SIGNOFF_CORNER."""
import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import band_search  # noqa: E402
import bench_common  # noqa: E402
import crossings_table  # noqa: E402
import jitter  # noqa: E402
import loop_fit  # noqa: E402
import run_logic_bench  # noqa: E402
import spice  # noqa: E402
import track_pump_bench  # noqa: E402
import vco_sweep  # noqa: E402
from bench_common import BENCH, REFERENCE_HZ, BenchError, corner, cpu_minutes, workdir  # noqa: E402

ROOT        = Path(__file__).resolve().parent.parent
LOGIC_BENCH = ROOT / "model" / "run_logic_bench.py"
TABLES      = ROOT / "tests" / "cases"

MODULI      = (4, 5, 6, 7, 8)
PFD_ALIGNED = ("20.5n", "25n")
NOMINAL_MHZ = 2.0
COLD, HOT   = band_search.TEMPERATURES
END_NAMES   = {COLD: "cold", HOT: "hot"}

# The model's vt law takes the track table's own ratios where the table's
# slope at vmid lies within this share of the fitted gain, and the table
# scaled to the fitted gain otherwise.
TRACK_AGREEMENT = 0.2
WINDOW_HALF_V   = 0.15
WINDOW_FIGURES  = ("low_error_mv", "high_error_mv")
WINDOW_TIMEOUT_S = 3600


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
def band_table(folder):
    """Every band at the low, preset and high vi, vp at rest."""
    records = vco_sweep.run_points(vco_sweep.grid_points(), folder, corner(), "ring_grid")
    return records, {point: freq for point, freq, _, _ in records}


def write_table(path, table):
    records = [(point, freq, 0.0, 0.0) for point, freq in table.items()]
    vco_sweep.write_csv(path, corner(), records)
    return path


def judged_bands(table, n, vmid):
    """Bands at which the bandwidth rows are judged at modulus n: every band
    that the logic's search can end on (model/band_search.py), with vi preset
    and vp resting at vmid as in the chip. The first carries the null, the
    cold starts' pumps and the jitter."""
    try:
        return band_search.search_bands(table, n // 2, vmid, vmid)
    except band_search.SearchError as error:
        raise BenchError(f"band search replica at N = {n}: {error}") from None


def fit_reset(folder):
    """PFD reset pulse, the one detector figure the model takes, on the
    aligned cycle of the PFD bench. The bench's circuit runs to the end of
    that cycle only, as its offset cycle gives the model nothing."""
    text = (BENCH / "tb_pfd.spice").read_text()
    if text.count("\n.tran ") != 1:
        raise BenchError("tb_pfd.spice: no single .tran line")
    control = [f".tran 1p {PFD_ALIGNED[1]} 0 10p", ".control", "set num_threads=1", "run",
               "meas tran supply find v(vdd) at=1n", "let half = supply/2"]
    for node in ("up", "dn"):
        for edge in ("rise", "fall"):
            control.append(f"meas tran {node}_{edge} when v({node})=$&half {edge}=1 "
                           f"from={PFD_ALIGNED[0]} to={PFD_ALIGNED[1]}")
    control += ["let reset_ps = (min(up_fall, dn_fall) - max(up_rise, dn_rise)) * 1e12",
                'echo "reset_ps = $&reset_ps"', ".endc", ".end", ""]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    body = folder / "pfd_reset_body.spice"
    body.write_text(text[:text.index("\n.tran ") + 1] + "\n".join(control))
    pfd = spice.run(body, folder, corner(), {"offset_ps": 0}, name="pfd_reset", require=("reset_ps",))
    if not pfd["reset_ps"] > 0:
        raise BenchError(f"PFD reset pulse of {pfd['reset_ps']} ps")
    return {"reset_ps": pfd["reset_ps"]}


def estimates(table, points):
    """Frequency of each point for the step and window of its run: linear in
    vi on the band's measured curve with vp at rest. A vp step of 0.1 V moves
    a band by under 3%, inside the run's 10% margin, so vp is left out."""
    known = {}
    for band, vi, vp in points:
        curve = sorted((v, f) for (b, v, p), f in table.items() if b == band and abs(p - vco_sweep.VP_REST) < 1e-9)
        if len(curve) < 2:
            raise BenchError(f"band {band} has no tuning curve to estimate vi {vi} from")
        known[(band, vi, vp)] = float(np.interp(vi, [v for v, _ in curve], [f for _, f in curve]))
    return known


def lock_side(points, preset_mhz, target_mhz):
    """The gain points less the vi step away from the target, which the lock
    voltage's interpolation never uses."""
    away = (lambda vi: vi > vco_sweep.VI_PRESET) if target_mhz < preset_mhz else (lambda vi: vi < vco_sweep.VI_PRESET)
    return [(band, vi, vp) for band, vi, vp in points if not (abs(vp - vco_sweep.VP_REST) < 1e-9 and away(vi))]


def gain_step(folder, table, band, target_mhz):
    """The band's gain points about the preset that the table lacks. Their vp
    points give the band search and the model the proportional gain."""
    name = f"ring_{int(target_mhz)}_band{band}"
    gain = lock_side(vco_sweep.gain_points(band), table[(band, vco_sweep.VI_PRESET, vco_sweep.VP_REST)], target_mhz)
    gain = [point for point in gain if point not in table]
    if gain:
        records = vco_sweep.run_points(gain, folder, corner(), f"{name}_gain", known=estimates(table, gain))
        table.update({point: freq for point, freq, _, _ in records})


def fit_operating(folder, table, target_mhz, vp_rest, band):
    """The vi that puts the band on the target, and both gains there. The
    points run here join the table, whose vp points give the model its
    proportional gain."""
    gain_step(folder, table, band, target_mhz)
    name = f"ring_{int(target_mhz)}_band{band}"
    vi = round(loop_fit.lock_voltage(table, band, target_mhz), 4)
    vp = round(vp_rest, 4)
    step_i, step_p = loop_fit.VI_STEP, loop_fit.VP_STEP
    around = [(band, round(vi - step_i, 4), vp), (band, round(vi + step_i, 4), vp),
              (band, vi, round(vp - step_p, 4)), (band, vi, round(vp + step_p, 4))]
    around_first = sorted(around, key=lambda p: -p[1] - p[2])
    operating = {point: freq for point, freq, _, _ in
                 vco_sweep.run_points(around_first, folder, corner(), f"{name}_operating",
                                      known=estimates(table, around_first))}
    kv_i = vco_sweep.slope(operating, band, around[0][1:], around[1][1:])
    kv_p = vco_sweep.slope(operating, band, around[2][1:], around[3][1:])
    if kv_i <= 0 or kv_p <= 0:
        raise BenchError(f"band {band}: gains {kv_i:.1f} and {kv_p:.1f} MHz/V are not positive")
    return {"band": band, "f_preset_mhz": table[(band, vco_sweep.VI_PRESET, vco_sweep.VP_REST)],
            "kvi_mhz_per_v": kv_i, "kvp_mhz_per_v": kv_p, "vi_lock": vi, "vp_rest": vp_rest,
            "target_mhz": target_mhz}


def nearest_limit(values, low=1.6, high=2.4):
    """The bandwidth nearest a limit, or furthest outside one."""
    if not values:
        raise BenchError("no bandwidth to judge")
    return min(values, key=lambda bw: min(bw - low, high - bw))


def worse_bandwidth(figures, prefix):
    """Bandwidth at the code of the final cycle nearer a limit."""
    return nearest_limit([figures[f"{prefix}_code_{side}_mhz"] for side in ("low", "high")])


def bandwidth_figures(result, n, band):
    """Figures of one band from the model's bandwidth study at modulus n."""
    m = n // 2
    prefix = f"bw_n{n}_band{band}"
    figures = {}
    for side in ("low", "high"):
        figures[f"{prefix}_code_{side}_mhz"] = model_figure(result, f"bw_trim_m{m}_p1_i1_{side}_mhz")
        figures[f"trim_pcode_n{n}_band{band}_{side}"] = model_figure(result, f"trim_m{m}_p1_i1_pcode_{side}")
    figures[f"{prefix}_mhz"] = worse_bandwidth(figures, prefix)
    figures[f"trim_pcode_n{n}_band{band}"] = model_figure(result, f"trim_m{m}_p1_i1_pcode")
    figures[f"{prefix}_pcode16_mhz"] = model_figure(result, f"bw_m{m}_c16_mhz")
    return figures


def model_figure(result, key):
    if key not in result:
        raise BenchError(f"the model printed no {key}")
    return result[key]


def null_figures(result, n):
    key = f"null_n{n}_kvp1_kvi1"
    missing = [k for k in (f"{key}_crossings", f"{key}_code") if k not in result]
    if missing:
        raise BenchError(f"the null study printed no {', '.join(missing)}")
    return {f"null_crossings_n{n}": result[f"{key}_crossings"], f"null_code_n{n}": result[f"{key}_code"]}


# ----------------------------------------------------------------------------
# Temperature drift
# ----------------------------------------------------------------------------
def corner_conditions(name):
    """Process and junction temperature of the run: signoff's own where it
    sets them (a corner, a crossing or a row's point away from its corner,
    such as ss at -40 C), else those of a sign-off corner or of a crossing of
    the ranges, from the crossings' configuration, which includes the
    sign-off's."""
    process, temperature = os.environ.get("SIGNOFF_PROCESS"), os.environ.get("SIGNOFF_TEMP")
    if process and temperature:
        try:
            return process, float(temperature)
        except ValueError:
            raise BenchError(f"SIGNOFF_TEMP is {temperature!r}, not a temperature") from None
    try:
        corners, _ = crossings_table.configuration()
    except crossings_table.CrossingsError as error:
        raise BenchError(str(error)) from None
    if name not in corners:
        raise BenchError(f"no corner {name} in {crossings_table.CONFIGURATION.name} or the files it includes")
    return corners[name]["process"], float(corners[name]["temp"])


def temperature_ends(process):
    """Band rows of the process's temperature table at both ends."""
    try:
        tables = band_search.read_temperatures(TABLES / f"ring_temperature_{process}.csv")
        return {temperature: band_search.band_rows(table, borrow=False) for temperature, table in tables.items()}
    except band_search.BenchError as error:
        raise BenchError(str(error)) from None


def lock_point(frequencies, target_mhz):
    """vi (V) and slope (MHz/V) where a band reaches the target on the model
    ring's law: the quadratic through its three vi points, and the tangents
    outside them, the lower one held flat where it would fall."""
    x0, _, x2 = band_search.VI_POINTS
    y0, _, y2 = frequencies
    c2, c1, c0 = np.polyfit(band_search.VI_POINTS, frequencies, 2)
    slope_low, slope_high = max(c1 + 2 * c2 * x0, 0.0), c1 + 2 * c2 * x2
    if target_mhz < y0:
        if slope_low <= 0:
            raise BenchError(f"the band runs at {y0:.1f} MHz or more, above {target_mhz:g} MHz")
        return x0 - (y0 - target_mhz) / slope_low, slope_low
    if target_mhz > y2:
        return x2 + (target_mhz - y2) / slope_high, slope_high
    roots = [root.real for root in np.roots([c2, c1, c0 - target_mhz])
             if abs(root.imag) < 1e-9 and x0 - 1e-9 <= root.real <= x2 + 1e-9]
    if not roots:
        raise BenchError(f"the band's curve {frequencies} does not cross {target_mhz:g} MHz")
    vi = min(roots)
    return vi, c1 + 2 * c2 * vi


def curve_point(frequencies, vi):
    """Frequency (MHz) and slope (MHz/V) of the model ring's law at vi."""
    x0, _, x2 = band_search.VI_POINTS
    y0, _, y2 = frequencies
    c2, c1, c0 = np.polyfit(band_search.VI_POINTS, frequencies, 2)
    if vi < x0:
        slope = max(c1 + 2 * c2 * x0, 0.0)
        return y0 + slope * (vi - x0), slope
    if vi > x2:
        slope = c1 + 2 * c2 * x2
        return y2 + slope * (vi - x2), slope
    return c0 + c1 * vi + c2 * vi * vi, c1 + 2 * c2 * vi


def tracked_vi(start, far, target_mhz, window):
    """vi at lock with the ring at the start end and vt at vmid, and vi at
    the far end with the tracking holding it in the window (low, high).

    After lock the tracking moves vt until vi is inside the window. vt then
    scales the whole band by f(vt) / f(vmid), and the drift moves vi to where
    the far end's band, so scaled, reaches the target. The tracking moves vt
    again only where that vi lies outside the window, which leaves vi at the
    threshold it crossed. The ratio's own change with temperature is left
    out, because it only moves vi inside the window."""
    low, high = window
    vi_start = lock_point(start, target_mhz)[0]
    held = min(max(vi_start, low), high)
    ratio = target_mhz / curve_point(start, held)[0]
    vi_far = lock_point(far, target_mhz / ratio)[0]
    return vi_start, min(max(vi_far, low), high)


def drift_scales(ends, band, target_mhz, temperature, window):
    """Scales of Kv_i and Kv_p of a trim at each temperature end and of the
    loop at the other end with the tracking holding vi in the window, against
    the gains at the corner's own temperature: {(trim end, measured end):
    ((kvi, kvp) at the trim, (kvi, kvp) where it is measured, vi there)}.

    The band's points and Kv_p / f are taken linear in temperature between the
    two ends, as the logic bench's model ring moves them. The trim runs before
    lock, with vt at vmid and vi at its lock point. In lock vp rests at its
    table value and vt scales the band as a whole, so Kv_i / f is the band's
    own slope over its frequency at vi and Kv_p / f is the table's."""
    fraction = (temperature - COLD) / (HOT - COLD)
    if not 0.0 <= fraction <= 1.0:
        raise BenchError(f"corner temperature {temperature:g} C is outside {COLD} to {HOT} C")

    def at(x):
        *frequencies, ratio = (cold + x * (hot - cold) for cold, hot in zip(ends[COLD][band], ends[HOT][band]))
        return frequencies, ratio

    def gains(frequencies, ratio, vi):
        value, slope = curve_point(frequencies, vi)
        return target_mhz * slope / value, ratio

    here, kvp_ratio_here = at(fraction)
    kvi_here, kvp_here = gains(here, kvp_ratio_here, lock_point(here, target_mhz)[0])
    scales = {}
    for start, finish, x_start, x_finish in ((COLD, HOT, 0.0, 1.0), (HOT, COLD, 1.0, 0.0)):
        (start_curve, start_kvp), (far_curve, far_kvp) = at(x_start), at(x_finish)
        vi_start, vi_far = tracked_vi(start_curve, far_curve, target_mhz, window)
        kvi_trim, kvp_trim = gains(start_curve, start_kvp, vi_start)
        kvi_far, kvp_far = gains(far_curve, far_kvp, vi_far)
        scales[(start, finish)] = ((kvi_trim / kvi_here, kvp_trim / kvp_here),
                                   (kvi_far / kvi_here, kvp_far / kvp_here), vi_far)
    return scales


def farthest_from_nominal(values):
    """The bandwidth farthest from 2 MHz."""
    if not values:
        raise BenchError("no bandwidth to judge")
    if any(math.isnan(bw) for bw in values):
        return math.nan
    return max(values, key=lambda bw: abs(bw - NOMINAL_MHZ))


def drift_figures(result, n, start):
    """Figures of one trim at the temperature end start, measured at the other."""
    m = n // 2
    label = f"n{n}_trim_{END_NAMES[start]}"
    low = model_figure(result, f"bw_drift_m{m}_low_mhz")
    high = model_figure(result, f"bw_drift_m{m}_high_mhz")
    return {f"bandwidth_drift_{label}": farthest_from_nominal([low, high]),
            f"bandwidth_drift_{label}_code_low": low, f"bandwidth_drift_{label}_code_high": high,
            f"drift_pcode_{label}": model_figure(result, f"drift_m{m}_pcode")}


# ----------------------------------------------------------------------------
# Tracking path
# ----------------------------------------------------------------------------
def corner_track(process, temperature):
    """Track table rows {band: (vt points, f(vt) / f(vmid))} of the process at
    the temperature."""
    try:
        tables = run_logic_bench.read_track(TABLES / f"ring_track_{process}.csv", process)
    except band_search.BenchError as error:
        raise BenchError(str(error)) from None
    if round(temperature) not in tables:
        raise BenchError(f"the {process} track table has no rows at {temperature:g} C, only at "
                         f"{', '.join(str(t) for t in sorted(tables))} C")
    return tables[round(temperature)]


def track_shape(bands, band, kvt_per_v):
    """The track table's rows for the model's vt law, with the table's slope
    at vmid (the secant over its two points next to vmid) and the scale put
    on every ratio's distance from 1. The scale is 1 where that slope lies
    within TRACK_AGREEMENT of the fitted gain kvt_per_v, and puts the slope
    on the fitted gain otherwise."""
    if band not in bands:
        raise BenchError(f"the track table has no band {band}")
    if not kvt_per_v > 0:
        raise BenchError(f"fitted vt gain of {kvt_per_v} per volt")
    vts, ratios = bands[band]
    middle = len(vts) // 2
    table_gain = (ratios[middle + 1] - ratios[middle - 1]) / (vts[middle + 1] - vts[middle - 1])
    if not table_gain > 0:
        raise BenchError(f"band {band} of the track table falls with vt about vmid")
    scale = 1.0 if abs(table_gain / kvt_per_v - 1) <= TRACK_AGREEMENT else kvt_per_v / table_gain
    rows = {}
    for number, (points, values) in bands.items():
        scaled = tuple(1 + scale * (ratio - 1) for ratio in values)
        if min(scaled) <= 0:
            raise BenchError(f"band {number} of the track table scaled by {scale:.3f} falls to "
                             f"{min(scaled):.3f} of its frequency at vmid")
        rows[number] = (points, scaled)
    return rows, table_gain, scale


def pump_steps(folder):
    """Up and down step (V a pulse) of the tracking pump at vt = vmid, from
    the pump bench's own step run at the corner.

    The run leaves out the ring cores' vt capacitance, about 0.2 pF beside
    the pump's 20 pF, which makes each step about 1% larger. The pump bench
    takes that capacitance from an operating-point run of twelve ring cores,
    which would cost the model bench about a CPU minute."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    try:
        steps = track_pump_bench.run_steps(folder, corner(), [0.0] * track_pump_bench.POSITIONS)
        up, down, _ = track_pump_bench.burst_steps(steps)
    except track_pump_bench.PumpError as error:
        raise BenchError(f"tracking pump: {error}") from None
    middle = track_pump_bench.POSITIONS // 2
    return up[middle] * 1e-3, down[middle] * 1e-3


def window_figures(text):
    """The window deck's two threshold errors (mV) from its output. The
    bisection's measures print many figures of their own, which are left
    out; each threshold must be printed exactly once."""
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition("=")
        name = name.strip()
        if name not in WINDOW_FIGURES:
            continue
        if name in figures:
            raise BenchError(f"the window deck printed {name} twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"the window deck printed {line.strip()!r}") from None
        if not math.isfinite(figures[name]):
            raise BenchError(f"the window deck printed {line.strip()!r}")
    missing = [name for name in WINDOW_FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the window deck printed no {', '.join(missing)}")
    return figures


def window_offsets(folder):
    """Low and high threshold (V) of the vi window less vmid -/+ 0.15 V, from
    the window deck at the corner without mismatch."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "vi_window.spice"
    deck.write_text(spice.compose(BENCH / "tb_vi_window.spice", corner(), workdir=folder))
    spice.start_up(folder)
    code, stdout, stderr, _ = spice.run_ngspice(deck, WINDOW_TIMEOUT_S)
    (folder / "vi_window.log").write_text(stdout + stderr)
    failed = [line for line in (stdout + stderr).splitlines() if spice.FAILURE.search(line)]
    if code != 0 or failed:
        raise BenchError(f"{deck}: ngspice failed ({code}): " + "; ".join(failed[:5]))
    figures = window_figures(stdout)
    return figures["low_error_mv"] * 1e-3, figures["high_error_mv"] * 1e-3


def track_figures(result, n, band):
    """Signed excursions of one pulse and of a burst, up and down, at modulus
    n in the band, and the larger magnitude of each pair."""
    m = n // 2
    label = f"n{n}_band{band}"
    figures = {}
    for kind, key in (("hit", "track_m{m}_{side}_ps"), ("burst", "track_burst_m{m}_{side}_ps")):
        sides = {side: model_figure(result, key.format(m=m, side=side)) for side in ("up", "down")}
        figures.update({f"track_{kind}_{label}_{side}_ps": value for side, value in sides.items()})
        worst = "phase_hit" if kind == "hit" else "burst_phase"
        figures[f"track_{worst}_{label}_ps"] = max(abs(value) for value in sides.values())
    return figures


# ----------------------------------------------------------------------------
# Cold start
# ----------------------------------------------------------------------------
def cold_start(folder, table_path, m, params, build):
    """Reset to lock at modulus m. A run that never locks returns None for its time."""
    folder.mkdir(parents=True, exist_ok=True)
    arguments = [sys.executable, str(LOGIC_BENCH), "coldstart", "--table", str(table_path), "--m", str(m),
                 "--out", str(folder), "--build", str(build)]
    arguments += [f"--param={k}={v}" for k, v in params.items()]
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=ROOT)
    (folder / "coldstart.log").write_text(result.stdout + result.stderr)
    figures = spice.parse_figures(result.stdout)
    errors = [line for line in result.stderr.splitlines() if line.startswith("error:")]
    if result.returncode != 0:
        if errors != ["error: the loop never locked"]:
            raise BenchError(f"cold start at M = {m} failed: {result.stderr.strip()[-400:]}")
        return None, figures
    if not figures.get("lock_time_us", -1.0) > 0:
        raise BenchError(f"cold start at M = {m} printed no lock time, see {folder}")
    return figures["lock_time_us"], figures


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def model_bench():
    folder = workdir("model")
    figures = {}
    build = folder / "model_build"
    spent = [0.0]

    def step_minutes(name):
        figures[f"cpu_{name}_minutes"] = cpu_minutes() - spent[0]
        spent[0] = cpu_minutes()

    # band table of the cold starts, the reset pulse and vmid
    _, grid = band_table(folder / "ring")
    table = dict(grid)
    step_minutes("grid")
    reset = fit_reset(folder / "detector")
    vmid = loop_fit.fit_loop_pumps(folder / "pumps_preset", bench_common.VI_PRESET)["vmid_v"]

    # The search's counts need each band's proportional gain at the preset,
    # which the gain points of the band nearest the target give first. Every
    # band that the search can then take is fitted at its own operating point,
    # the pumps at its vi, until the bands fitted are all it can take.
    fits = {n: {} for n in (8, 16)}
    for n in (8, 16):
        target_mhz = n * REFERENCE_HZ / 1e6
        gain_step(folder / "ring", table, vco_sweep.nearest_band(grid, target_mhz), target_mhz)
    for _ in range(3):
        judged = {n: judged_bands(table, n, vmid) for n in fits}
        missing = {n: [b for b in judged[n] if b not in fits[n]] for n in fits}
        if not any(missing.values()):
            break
        for n, bands in missing.items():
            for band in bands:
                fit = fit_operating(folder / "ring", table, n * REFERENCE_HZ / 1e6, vmid, band)
                fit.update(loop_fit.fit_loop_pumps(folder / f"pumps_n{n}_band{band}", fit["vi_lock"]))
                fit.update(reset)
                fits[n][band] = fit
                (folder / f"fit_n{n}_band{band}.json").write_text(json.dumps(fit, indent=2))
    else:
        raise BenchError(f"the bands the search can take still change after three rounds of fits: {missing}")
    for n in fits:
        fits[n] = {band: fits[n][band] for band in judged[n]}
        figures[f"judged_bands_n{n}"] = len(judged[n])
    primary = {n: next(iter(fits[n].values())) for n in fits}
    for n, fit in primary.items():
        figures[f"band_n{n}"] = fit["band"]
        figures[f"vi_lock_n{n}"] = fit["vi_lock"]
        figures[f"kvi_n{n}_mhz_per_v"] = fit["kvi_mhz_per_v"]
        figures[f"kvp_n{n}_mhz_per_v"] = fit["kvp_mhz_per_v"]
        figures[f"kvi_per_v_n{n}"] = fit["kvi_mhz_per_v"] / fit["target_mhz"]
        figures[f"kvp_per_v_n{n}"] = fit["kvp_mhz_per_v"] / fit["target_mhz"]
        figures[f"ii_n{n}_ua"] = fit["ii_ua"]
        figures[f"ip_unit_n{n}_ua"] = fit["ip_unit_ua"]
    figures["reset_ps"] = reset["reset_ps"]
    table_path = write_table(folder / "ring_table.csv", table)
    step_minutes("fits")

    # vt gain at every lock point, the pump's step and the window's thresholds
    vt_mid = spice.corner_vmid(corner())
    lock_points = {(n, band): (band, fit["vi_lock"], round(fit["vp_rest"], 4))
                   for n in sorted(fits, reverse=True) for band, fit in fits[n].items()}
    estimates = {point: fits[n][band]["target_mhz"] for (n, band), point in lock_points.items()}
    gains = loop_fit.fit_vt_gain(folder / "ring", list(lock_points.values()), vt_mid, estimates)
    for (n, band), point in lock_points.items():
        fit = fits[n][band]
        fit.update(kvt_per_v=gains[point], kvt_mhz_per_v=gains[point] * fit["target_mhz"], vt_lock=vt_mid)
        (folder / f"fit_n{n}_band{band}.json").write_text(json.dumps(fit, indent=2))
        figures[f"kvt_per_v_n{n}_band{band}"] = gains[point]
    for n, fit in primary.items():
        figures[f"kvt_per_v_n{n}"] = fit["kvt_per_v"]
    step_up, step_down = pump_steps(folder / "track_pump")
    figures["track_step_up_mv"], figures["track_step_down_mv"] = step_up * 1e3, step_down * 1e3
    offset_low, offset_high = window_offsets(folder / "vi_window")
    window = (vmid - WINDOW_HALF_V + offset_low, vmid + WINDOW_HALF_V + offset_high)
    figures["window_low_v"], figures["window_high_v"] = window
    step_minutes("tracking_fits")

    # bandwidth after trim at every judged band, the worst of them judged
    trims = {}
    for n in (8, 16):
        for band, fit in fits[n].items():
            result = bench_common.run_model("bandwidth", folder / f"model_n{n}_band{band}",
                                            loop_fit.model_parameters(fit),
                                            ["--fitted", "--jobs", "2", f"--m={n // 2}", "--build", str(build)])
            figures.update(bandwidth_figures(result, n, band))
        figures[f"bw_n{n}_mhz"] = nearest_limit([figures[f"bw_n{n}_band{band}_mhz"] for band in fits[n]])
        trims[n] = int(figures[f"trim_pcode_n{n}_band{primary[n]['band']}"])

    # Bandwidth over the junction's temperature range: the first judged band
    # trimmed with the ring at one end of the temperature table and measured
    # with it at the other. The pumps, R_p and the detector keep their fit at
    # the corner, and a crossing takes the table of its process.
    process, temperature = corner_conditions(corner())
    ends = temperature_ends(process)
    for n in (8, 16):
        fit = primary[n]
        scales = drift_scales(ends, fit["band"], fit["target_mhz"], temperature, window)
        for (start, finish), (trim, far, vi_far) in scales.items():
            label = f"n{n}_trim_{END_NAMES[start]}"
            figures[f"drift_kvi_scale_{label}"], figures[f"drift_kvp_scale_{label}"] = trim
            figures[f"drift_kvi_scale_{label}_far"], figures[f"drift_kvp_scale_{label}_far"] = far
            figures[f"drift_vi_far_{label}"] = vi_far
        for start, finish in ((COLD, HOT), (HOT, COLD)):
            trim, far, _ = scales[(start, finish)]
            extra = ["--fitted", "--jobs", "2", f"--m={n // 2}", "--build", str(build),
                     "--trim-scales", *(f"{value:.6f}" for value in trim),
                     "--measure-scales", *(f"{value:.6f}" for value in far)]
            # A trim that fails its calibration has no drifted bandwidth, and
            # its row then fails on nan, while the bench's other rows stand.
            try:
                result = bench_common.run_model("drift", folder / f"drift_n{n}_trim_{END_NAMES[start]}",
                                                loop_fit.model_parameters(fit), extra)
            except BenchError as error:
                if "calibration failed" not in str(error):
                    raise
                print(f"note: bandwidth_drift_n{n} trimmed at {END_NAMES[start]}: {error}")
                figures[f"bandwidth_drift_n{n}_trim_{END_NAMES[start]}"] = math.nan
                continue
            figures.update(drift_figures(result, n, start))
        figures[f"bandwidth_drift_n{n}"] = farthest_from_nominal(
            [figures[f"bandwidth_drift_n{n}_trim_{END_NAMES[end]}"] for end in (COLD, HOT)])

    # One tracking pulse and a burst at the fastest rate, each sign, in lock
    # at every judged band with its trimmed code, on the track table's shape
    # with the vt gain fitted there
    track_bands = corner_track(process, temperature)
    for n in (8, 16):
        for band, fit in fits[n].items():
            rows, table_gain, scale = track_shape(track_bands, band, fit["kvt_per_v"])
            label = f"n{n}_band{band}"
            figures[f"track_table_gain_per_v_{label}"] = table_gain
            figures[f"track_table_scale_{label}"] = scale
            path = run_logic_bench.write_track_file(rows, folder / f"track_{label}.txt")
            params = dict(loop_fit.model_parameters(fit), band=str(band), pcode=str(int(figures[f"trim_pcode_{label}"])),
                          track_table=str(path), track_step_up=f"{step_up:.6e}", track_step_down=f"{step_down:.6e}")
            result = bench_common.run_model("track", folder / f"track_{label}", params,
                                            ["--fitted", "--jobs", "2", f"--m={n // 2}", "--build", str(build)])
            figures.update(track_figures(result, n, band))
        for worst in ("phase_hit", "burst_phase"):
            figures[f"track_{worst}_n{n}_ps"] = max(figures[f"track_{worst}_n{n}_band{band}_ps"] for band in fits[n])
    figures["track_phase_hit_ps"] = max(figures[f"track_phase_hit_n{n}_ps"] for n in (8, 16))
    figures["track_burst_phase_ps"] = max(figures[f"track_burst_phase_n{n}_ps"] for n in (8, 16))

    # calibration null at the first judged band
    for n in (8, 16):
        null = bench_common.run_model("null", folder / f"null_n{n}", loop_fit.model_parameters(primary[n]),
                                      ["--fitted", "--jobs", "2", f"--m={n // 2}", "--build", str(build)])
        figures.update(null_figures(null, n))

    # reset to lock at every modulus, pumps of the nearer N
    lock_times, unlocked = {}, 0
    for m in MODULI:
        params = loop_fit.model_parameters(primary[8 if m <= 6 else 16])
        time_us, result = cold_start(folder / f"coldstart_m{m}", table_path, m, params, build)
        if time_us is None:
            unlocked += 1
            figures[f"lock_time_m{m}_us"] = float("nan")
        else:
            lock_times[m] = time_us
            figures[f"lock_time_m{m}_us"] = time_us
        for name in ("band", "pcode", "vi_final", "cal_failed"):
            if name in result:
                figures[f"coldstart_m{m}_{name}"] = result[name]
    figures["unlocked_runs"] = unlocked
    for n, m in ((8, 4), (16, 8)):
        searched = figures.get(f"coldstart_m{m}_band")
        if searched is not None and int(searched) not in fits[n]:
            raise BenchError(f"the logic's search took band {int(searched)} at M = {m}, where the replica gives "
                             f"bands {', '.join(str(b) for b in fits[n])} and the bandwidth at N = {n} is judged")
    figures["lock_time_us"] = max(lock_times.values()) if len(lock_times) == len(MODULI) else float("nan")

    step_minutes("model")

    # jitter estimate from the ring's sensitivity and the device noise
    figures.update(jitter.estimate(primary[8], primary[16], corner(), folder / "jitter", trims[8], trims[16]))

    figures["cpu_minutes"] = cpu_minutes()
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args()
    return bench_common.report(model_bench)


if __name__ == "__main__":
    sys.exit(main())
