#!/usr/bin/env python3
# ============================================================================
# model_bench.py              Model fitted at a corner, and its figures
# ============================================================================
"""BELQ model bench at the corner in SIGNOFF_CORNER.

Measures the blocks on their transistor benches, fits the real-number model,
and prints the trimmed bandwidth, the calibration null, the lock time from
reset and the jitter estimate as 'name = number' lines.
"""
import argparse
import json
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_common  # noqa: E402
import loop_fit  # noqa: E402
import spice  # noqa: E402
import vco_sweep  # noqa: E402
from bench_common import BenchError, corner, cpu_minutes, workdir  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOGIC_BENCH = ROOT / "model" / "run_logic_bench.py"

MODULI = (4, 5, 6, 7, 8)
LOCK_LIMIT_US = 40.0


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


def fit_operating(folder, table, target_mhz, vp_rest):
    """Band nearest the target at the preset, the vi that puts it on the target,
    and both gains there. The points run here join the table, whose vp points
    give the model its proportional gain."""
    band = vco_sweep.nearest_band(table, target_mhz)
    guess = table[(band, vco_sweep.VI_HIGH, vco_sweep.VP_REST)] * 1.15
    records = vco_sweep.run_points(vco_sweep.gain_points(band), folder, corner(),
                                   f"ring_{int(target_mhz)}_gain", first_guess=guess)
    table.update({point: freq for point, freq, _, _ in records})
    vi = round(loop_fit.lock_voltage(table, band, target_mhz), 4)
    vp = round(vp_rest, 4)
    step_i, step_p = loop_fit.VI_STEP, loop_fit.VP_STEP
    around = [(band, round(vi - step_i, 4), vp), (band, round(vi + step_i, 4), vp),
              (band, vi, round(vp - step_p, 4)), (band, vi, round(vp + step_p, 4))]
    operating = {point: freq for point, freq, _, _ in
                 vco_sweep.run_points(sorted(around, key=lambda p: -p[1] - p[2]), folder, corner(),
                                      f"ring_{int(target_mhz)}_operating", first_guess=guess)}
    kv_i = vco_sweep.slope(operating, band, around[0][1:], around[1][1:])
    kv_p = vco_sweep.slope(operating, band, around[2][1:], around[3][1:])
    if kv_i <= 0 or kv_p <= 0:
        raise BenchError(f"band {band}: gains {kv_i:.1f} and {kv_p:.1f} MHz/V are not positive")
    return {"band": band, "f_preset_mhz": table[(band, vco_sweep.VI_PRESET, vco_sweep.VP_REST)],
            "kvi_mhz_per_v": kv_i, "kvp_mhz_per_v": kv_p, "vi_lock": vi, "vp_rest": vp_rest,
            "target_mhz": target_mhz}


def worse_bandwidth(figures, n, low=1.6, high=2.4):
    """Bandwidth at the code of the final cycle nearer a limit, and both codes."""
    pair = [figures[f"bw_n{n}_code_{side}_mhz"] for side in ("low", "high")]
    return min(pair, key=lambda bw: min(bw - low, high - bw))


def null_figures(result, n):
    key = f"null_n{n}_kvp1_kvi1"
    missing = [k for k in (f"{key}_crossings", f"{key}_code") if k not in result]
    if missing:
        raise BenchError(f"the null study printed no {', '.join(missing)}")
    return {f"null_crossings_n{n}": result[f"{key}_crossings"], f"null_code_n{n}": result[f"{key}_code"]}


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
    _, table = band_table(folder / "ring")
    detector = loop_fit.fit_detector(folder / "detector")

    # each N at its own operating point, the pumps at its vi
    fits = {}
    for n in (8, 16):
        vmid = loop_fit.fit_loop_pumps(folder / f"pumps_preset_n{n}", bench_common.VI_PRESET)["vmid_v"]
        fit = fit_operating(folder / "ring", table, n * bench_common.REFERENCE_HZ / 1e6, vmid)
        fit.update(loop_fit.fit_loop_pumps(folder / f"pumps_n{n}", fit["vi_lock"]))
        fit.update(detector)
        fits[n] = fit
        (folder / f"fit_n{n}.json").write_text(json.dumps(fit, indent=2))
        figures[f"band_n{n}"] = fit["band"]
        figures[f"vi_lock_n{n}"] = fit["vi_lock"]
        figures[f"kvi_n{n}_mhz_per_v"] = fit["kvi_mhz_per_v"]
        figures[f"kvp_n{n}_mhz_per_v"] = fit["kvp_mhz_per_v"]
        figures[f"kvi_per_v_n{n}"] = fit["kvi_mhz_per_v"] / fit["target_mhz"]
        figures[f"kvp_per_v_n{n}"] = fit["kvp_mhz_per_v"] / fit["target_mhz"]
        figures[f"ii_n{n}_ua"] = fit["ii_ua"]
        figures[f"ip_unit_n{n}_ua"] = fit["ip_unit_ua"]
    figures["reset_ps"] = detector["reset_ps"]
    table_path = write_table(folder / "ring_table.csv", table)

    # bandwidth after trim and the calibration null, each N with its own gains
    trims = {}
    for n in (8, 16):
        params = loop_fit.model_parameters(fits[n])
        result = bench_common.run_model("bandwidth", folder / f"model_n{n}", params,
                                      ["--fitted", "--jobs", "2", "--build", str(build)])
        m = n // 2
        for side in ("low", "high"):
            key = f"bw_trim_m{m}_p1_i1_{side}_mhz"
            if key not in result:
                raise BenchError(f"the model printed no {key}")
            figures[f"bw_n{n}_code_{side}_mhz"] = result[key]
            figures[f"trim_pcode_n{n}_{side}"] = result[f"trim_m{m}_p1_i1_pcode_{side}"]
        figures[f"bw_n{n}_mhz"] = worse_bandwidth(figures, n)
        figures[f"trim_pcode_n{n}"] = result[f"trim_m{m}_p1_i1_pcode"]
        figures[f"bw_n{n}_pcode16_mhz"] = result[f"bw_m{m}_c16_mhz"]
        trims[n] = int(result[f"trim_m{m}_p1_i1_pcode"])
        null = bench_common.run_model("null", folder / f"null_n{n}", params,
                                    ["--fitted", "--jobs", "2", f"--m={m}", "--build", str(build)])
        figures.update(null_figures(null, n))

    # reset to lock at every modulus, gains of the nearer N
    lock_times, unlocked = {}, 0
    for m in MODULI:
        params = loop_fit.model_parameters(fits[8 if m <= 6 else 16])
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
        if searched is not None and int(searched) != fits[n]["band"]:
            print(f"note: the logic's search took band {int(searched)} at M = {m}, and the fits at N = {n} "
                  f"use band {fits[n]['band']}")
    figures["lock_time_us"] = max(lock_times.values()) if len(lock_times) == len(MODULI) else float("nan")

    # jitter estimate from the ring's sensitivity and the device noise
    import jitter
    figures.update(jitter.estimate(fits[8], fits[16], corner(), folder / "jitter", trims[8], trims[16]))

    figures["cpu_minutes"] = cpu_minutes()
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args()
    return bench_common.report(model_bench)


if __name__ == "__main__":
    sys.exit(main())
