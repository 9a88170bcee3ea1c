# ============================================================================
# loop_fit.py                 Block fits that the loop's presets and model need
# ============================================================================
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import band_search  # noqa: E402
import spice  # noqa: E402
import vco_sweep  # noqa: E402
from bench_common import (BENCH, BenchError, LOOP_M, LOOP_PCODE, REFERENCE_HZ, VI_PRESET, VP_REST,
                          corner)  # noqa: E402

VI_STEP = 0.05
VP_STEP = 0.1
VT_STEP = 0.02
VI_SLOPE_GUESS = 0.6
VI_CLOSE = 0.02
GUESS_MARGIN = 1.15


def lock_voltage(table, band, target_mhz):
    """vi at which the band reaches the target, interpolated on its measured vi points."""
    curve = sorted((vi, f) for (b, vi, vp), f in table.items() if b == band and abs(vp - VP_REST) < 1e-9)
    if len(curve) < 2 or curve[0][1] == curve[-1][1]:
        raise BenchError(f"band {band} has no tuning curve to interpolate")
    for (vi_a, f_a), (vi_b, f_b) in zip(curve, curve[1:]):
        if min(f_a, f_b) <= target_mhz <= max(f_a, f_b) and f_a != f_b:
            return vi_a + (target_mhz - f_a) * (vi_b - vi_a) / (f_b - f_a)
    vi_a, f_a = curve[0]
    vi_b, f_b = curve[-1]
    vi = vi_a + (target_mhz - f_a) * (vi_b - vi_a) / (f_b - f_a)
    if not 0.5 <= vi <= 1.2:
        raise BenchError(f"band {band} reaches {target_mhz} MHz only at vi = {vi:.3f} V")
    return vi


def fit_detector(folder):
    """PFD reset pulse and reference buffer delay."""
    pfd = spice.run(BENCH / "tb_pfd.spice", folder, corner(), {"offset_ps": 0}, name="pfd",
                    require=("reset_ps",))
    buffer = spice.run(BENCH / "tb_ref_buffer.spice", folder, corner(), {}, name="ref_buffer",
                       require=("delay_rise_ps",))
    return {"reset_ps": pfd["reset_ps"], "ref_delay_ps": buffer["delay_rise_ps"]}


def short_deck(deck, folder, tstop, measures):
    """A bench's circuit with a transient of its own to tstop and only the
    measures given, which print their figures."""
    text = (BENCH / deck).read_text()
    if text.count("\n.tran ") != 1:
        raise BenchError(f"{deck}: no single .tran line")
    control = [f".tran 1p {tstop} 0 10p", ".control", "set num_threads=1", "run",
               "meas tran supply find v(vdd) at=1n", "let half = supply/2"] + measures + [".endc", ".end", ""]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{Path(deck).stem}_short.spice"
    path.write_text(text[:text.index("\n.tran ") + 1] + "\n".join(control))
    return path


def fit_detector_edges(folder):
    """PFD reset pulse and reference buffer delay, as fit_detector gives them,
    with each bench run only up to the edge that the figure takes: the PFD's
    aligned cycle (20.5 to 25 ns) and the buffer's second rising edge (22 ns)."""
    measures = [f"meas tran {node}_{edge} when v({node})=$&half {edge}=1 from=20.5n to=25n"
                for node in ("up", "dn") for edge in ("rise", "fall")]
    measures += ["let reset_ps = (min(up_fall, dn_fall) - max(up_rise, dn_rise)) * 1e12", "print reset_ps"]
    pfd = spice.run(short_deck("tb_pfd.spice", folder, "25n", measures), folder, corner(), {"offset_ps": 0},
                    name="pfd", require=("reset_ps",))
    measures = ["meas tran delay_rise trig v(ref_in) val=$&half rise=2 targ v(ref) val=$&half rise=2",
                "let delay_rise_ps = delay_rise * 1e12", "print delay_rise_ps"]
    buffer = spice.run(short_deck("tb_ref_buffer.spice", folder, "24n", measures), folder, corner(), {},
                       name="ref_buffer", require=("delay_rise_ps",))
    if not (pfd["reset_ps"] > 0 and buffer["delay_rise_ps"] > 0):
        raise BenchError(f"PFD reset pulse {pfd['reset_ps']} ps, buffer delay {buffer['delay_rise_ps']} ps")
    return {"reset_ps": pfd["reset_ps"], "ref_delay_ps": buffer["delay_rise_ps"]}


def band_guess(known, band):
    """Frequency (MHz) to size the first step of a band's run, from the
    nearest measured band (band to MHz) and the capacitor plan, with margin.
    On the extracted ring the bands lie closer than the plan (1.69 from band
    15 to 11 at ff against the plan's 2.0), so a band scaled down from far
    above guesses low, and of two equally near the lower one is taken."""
    nearest = min(known, key=lambda b: (abs(b - band), b))
    return GUESS_MARGIN * known[nearest] * vco_sweep.band_scale(band) / vco_sweep.band_scale(nearest)


def nearest_band_search(folder, target_mhz):
    """Band nearest the target at the preset vi and vp (vco_sweep.nearest_band),
    from band 15 and the bands that the capacitor plan puts next to the target.
    Returns the band and the points measured."""
    table = {}

    def measure_bands(bands, name):
        points = [(band, VI_PRESET, VP_REST) for band in sorted(bands, reverse=True)]
        known = {b: f for (b, _, _), f in table.items()}
        guess = band_guess(known, points[0][0]) if known else None
        records = vco_sweep.run_points(points, folder, corner(), name, first_guess=guess)
        table.update({p: f for p, f, _, _ in records})

    measure_bands([15], "ring_band15")
    top = table[(15, VI_PRESET, VP_REST)]
    plan = {band: top * vco_sweep.band_scale(band) / vco_sweep.band_scale(15) for band in vco_sweep.BANDS}
    guess = min(plan, key=lambda b: abs(math.log(plan[b] / target_mhz)))
    measure_bands({b for b in (guess - 1, guess, guess + 1) if 0 <= b <= 15} - {15}, "ring_bands")

    # widen until the nearest band has a measured neighbour on each side
    for round_number in range(15):
        band = vco_sweep.nearest_band(table, target_mhz)
        missing = [b for b in (band - 1, band + 1) if 0 <= b <= 15 and (b, VI_PRESET, VP_REST) not in table]
        if not missing:
            return band, table
        measure_bands(missing, f"ring_bands_{round_number}")
    raise BenchError(f"no band nearest {target_mhz} MHz found")


def search_band(folder, m=LOOP_M):
    """Band that the logic's search takes at modulus m, replayed by
    model/band_search.py on the ring measured at the corner at the table's
    preset (vi and vp at 0.85 V). Each band is measured when the search first
    reads it, so only the bands on its paths are run.

    Where a count can read either side of a decision the search can end on
    more than one band, and the lowest is taken: the model bench fits it
    first, and judges the bandwidth at every band of the list. Returns the
    band, the bands the search can end on and the points measured."""
    table = {}
    target_mhz = 2 * m * REFERENCE_HZ / 1e6

    class Counts(dict):
        def __missing__(self, band):
            point = (band, VI_PRESET, VP_REST)
            known = {b: f for (b, _, _), f in table.items()}
            guess = band_guess(known, band) if known else None
            (_, frequency, _, _), = vco_sweep.run_points([point], folder, corner(), f"ring_band{band}",
                                                         first_guess=guess)
            table[point] = frequency
            self[band] = band_search.WINDOW_CYCLES * frequency / target_mhz
            return self[band]

    try:
        bands = band_search.end_bands(Counts())
    except band_search.SearchError as error:
        raise BenchError(f"band search replica at M = {m}: {error}") from None
    return bands[0], bands, table


def fit_operating_point(folder, target_mhz, vp_rest=VP_REST, search_m=None):
    """Band, lock voltage and both ring gains where the loop runs.

    The band is the one that the logic's search takes at modulus search_m
    (search_band), or without it the one nearest the target at the preset
    (nearest_band_search). Four points around
    the lock voltage that a typical tuning slope predicts, with vp at its
    rest level, give vi by a secant and both gains there. A guess that misses
    by more than VI_CLOSE is measured once more around the secant's vi."""
    if search_m is None:
        band, table = nearest_band_search(folder, target_mhz)
        search = {}
    else:
        band, bands, table = search_band(folder, search_m)
        search = {"search_bands": len(bands), "search_points": len(table)}
    preset_mhz = table[(band, VI_PRESET, VP_REST)]
    vi = VI_PRESET + (target_mhz - preset_mhz) / (VI_SLOPE_GUESS * preset_mhz)
    vp = round(vp_rest, 4)
    for attempt in range(2):
        vi = round(min(max(vi, 0.5 + VI_STEP), 1.2 - VI_STEP), 4)
        vp_high, vp_low = (band, vi, round(vp + VP_STEP, 4)), (band, vi, round(vp - VP_STEP, 4))
        vi_high, vi_low = (band, round(vi + VI_STEP, 4), vp), (band, round(vi - VI_STEP, 4), vp)
        # The first point's step comes from the guess, which must not fall short.
        guess = GUESS_MARGIN * preset_mhz * (1 + VI_SLOPE_GUESS * (vi + VI_STEP - VI_PRESET))
        records = vco_sweep.run_points([vp_high, vi_high, vi_low, vp_low], folder, corner(),
                                       f"ring_operating_{attempt}", first_guess=guess)
        table.update({p: f for p, f, _, _ in records})
        kv_i = vco_sweep.slope(table, band, vi_low[1:], vi_high[1:])
        kv_p = vco_sweep.slope(table, band, vp_low[1:], vp_high[1:])
        if kv_i <= 0 or kv_p <= 0:
            raise BenchError(f"band {band}: gains {kv_i:.1f} and {kv_p:.1f} MHz/V are not positive")
        vi_lock = vi_low[1] + (target_mhz - table[vi_low]) / kv_i
        if abs(vi_lock - vi) <= VI_CLOSE:
            break
        vi = vi_lock
    if not 0.5 <= vi_lock <= 1.2:
        raise BenchError(f"band {band} reaches {target_mhz} MHz only at vi = {vi_lock:.3f} V")
    return {"band": band, "f_preset_mhz": preset_mhz, "kvi_mhz_per_v": kv_i, "kvp_mhz_per_v": kv_p,
            "vi_lock": vi_lock, "vp_rest": vp_rest, "target_mhz": target_mhz, "vi_gain": vi,
            "ring_points": len(table), **search}


def relative_slope(low_mhz, high_mhz, step_v):
    """(1/f) df/dv (1/V) between two points step_v apart, f their mean. A
    point that does not rise with v fails."""
    for value in (low_mhz, high_mhz):
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"ring frequency {value} MHz")
    if not step_v > 0:
        raise BenchError(f"vt step of {step_v} V")
    slope = (high_mhz - low_mhz) / (step_v * (high_mhz + low_mhz) / 2)
    if slope <= 0:
        raise BenchError(f"the ring does not speed up with vt ({low_mhz:.3f} to {high_mhz:.3f} MHz)")
    return slope


def fit_vt_gain(folder, points, vt_mid, estimates, step=VT_STEP):
    """Relative vt gain (1/V) of the ring at each lock point (band, vi, vp),
    from one run of every point at vt_mid - step and one at vt_mid + step.
    estimates gives each point's frequency (MHz) at vt_mid, for the runs'
    steps and windows."""
    points = list(dict.fromkeys(points))
    levels = {"low": round(vt_mid - step, 4), "high": round(vt_mid + step, 4)}
    runs = {}
    for label, vt in levels.items():
        records = vco_sweep.run_points(points, folder, corner(), f"ring_vt_{label}", known=estimates, vt=vt)
        runs[label] = {point: frequency for point, frequency, _, _ in records}
    return {point: relative_slope(runs["low"][point], runs["high"][point], levels["high"] - levels["low"])
            for point in points}


def fit_loop_pumps(folder, vi, code=LOOP_PCODE):
    """Both pumps' held currents, R_p and vmid from operating points, and the
    capacitance on vp and vi (C_p and C_I) from a small-signal point."""
    result = spice.run(BENCH / "tb_loop_pumps.spice", folder, corner(), {"vctl": f"{vi:.4f}", "code": code},
                       name="loop_pumps", require=("iup_ua", "idn_ua", "prop_iup_ua", "prop_idn_ua",
                                                   "rp_kohm", "vmid_v", "cp_pf", "ci_pf"))
    if min(result["iup_ua"], result["idn_ua"], result["prop_iup_ua"], result["prop_idn_ua"]) <= 0:
        raise BenchError(f"pump currents not positive: {result}")
    if not (result["cp_pf"] > 0 and result["ci_pf"] > 0):
        raise BenchError(f"loop filter capacitance not positive: {result}")
    return {
        "ii_ua":      (result["iup_ua"] + result["idn_ua"]) / 2,
        "ii_up_ua":   result["iup_ua"],
        "ii_dn_ua":   result["idn_ua"],
        "ip_unit_ua": (result["prop_iup_ua"] + result["prop_idn_ua"]) / 2 / code,
        "rp_kohm":    result["rp_kohm"],
        "vmid_v":     result["vmid_v"],
        "cp_pf":      result["cp_pf"],
        "ci_pf":      result["ci_pf"],
    }


def model_parameters(fit):
    """Model parameters from the block fits. The model takes its gains at
    800 MHz and scales them with frequency, as the ring's do; the fitted gains
    are taken where the band runs at its target."""
    scale = 800.0 / fit["target_mhz"]
    return {
        "rp":            f"{fit['rp_kohm'] * 1e3:.6e}",
        "cp":            f"{fit['cp_pf'] * 1e-12:.6e}",
        "ci":            f"{fit['ci_pf'] * 1e-12:.6e}",
        "vmid":          f"{fit['vmid_v']:.5f}",
        "kvi":           f"{fit['kvi_mhz_per_v'] * 1e6 * scale:.6e}",
        "kvp":           f"{fit['kvp_mhz_per_v'] * 1e6 * scale:.6e}",
        "ii":            f"{fit['ii_ua'] * 1e-6:.6e}",
        "pump_mismatch": f"{(fit['ii_up_ua'] - fit['ii_dn_ua']) / fit['ii_ua']:.5f}",
        "ip_unit":       f"{fit['ip_unit_ua'] * 1e-6:.6e}",
        "t_reset":       f"{fit['reset_ps'] * 1e-12:.6e}",
    }


def loop_fit(folder):
    """What the loop's presets and model need, at the corner."""
    target_mhz = 2 * LOOP_M * REFERENCE_HZ / 1e6
    fit = {}
    fit.update(fit_loop_pumps(folder / "pumps", VI_PRESET))
    fit.update(fit_operating_point(folder / "ring", target_mhz, vp_rest=fit["vmid_v"], search_m=LOOP_M))
    point = (fit["band"], fit["vi_lock"], round(fit["vp_rest"], 4))
    fit["kvt_per_v"] = fit_vt_gain(folder / "ring", [point], spice.corner_vmid(corner()),
                                   {point: target_mhz})[point]
    fit.update(fit_detector_edges(folder / "detector"))
    (folder / "fit.json").write_text(json.dumps(fit, indent=2))
    return fit
