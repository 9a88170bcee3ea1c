#!/usr/bin/env python3
# ============================================================================
# belq_bench.py               Model and closed-loop benches at a corner
# ============================================================================
"""BELQ model and loop benches at the corner in SIGNOFF_CORNER.

`model` measures the blocks on their transistor benches, fits the real-number
model and runs it. `loop` fits what its presets need, runs the whole
transistor loop with the logic co-simulated, and compares its settling with
the model's. Both print their figures as 'name = number' lines.
"""
import argparse
import json
import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
import vco_sweep  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
MODEL = ROOT / "model" / "run_model.py"

REFERENCE_HZ = 50e6
VI_PRESET = 0.85
VP_REST = 0.85
STEP_PS = 1000.0
LOOP_M = 8
LOOP_PCODE = 16


class BenchError(RuntimeError):
    pass


def corner():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def workdir(name):
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"/tmp/belq/bench/{name}_{corner()}")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60.0


# ----------------------------------------------------------------------------
# Block fits
# ----------------------------------------------------------------------------
def fit_ring(folder, target_mhz):
    """Band nearest the target at the preset, vi that puts it on the target, and gains."""
    presets = [(band, VI_PRESET, VP_REST) for band in vco_sweep.BANDS]
    table = {p: f for p, f, _, _ in vco_sweep.run_points(presets, folder, corner(), f"ring_{int(target_mhz)}")}
    band = vco_sweep.nearest_band(table, target_mhz)
    guess = table[(band, VI_PRESET, VP_REST)] * 1.3
    points = vco_sweep.gain_points(band)
    table.update({p: f for p, f, _, _ in vco_sweep.run_points(points, folder, corner(),
                                                                f"ring_{int(target_mhz)}_gain", first_guess=guess)})
    step = vco_sweep.KV_STEP
    kv_i = vco_sweep.slope(table, band, (VI_PRESET - step, VP_REST), (VI_PRESET + step, VP_REST))
    kv_p = vco_sweep.slope(table, band, (VI_PRESET, VP_REST - step), (VI_PRESET, VP_REST + step))
    f_preset = table[(band, VI_PRESET, VP_REST)]
    if kv_i <= 0 or kv_p <= 0:
        raise BenchError(f"band {band}: gains {kv_i:.1f} and {kv_p:.1f} MHz/V are not positive")
    vi_lock = lock_voltage(table, band, target_mhz)
    return {"band": band, "f_preset_mhz": f_preset, "kvi_mhz_per_v": kv_i, "kvp_mhz_per_v": kv_p,
            "vi_lock": vi_lock}


def lock_voltage(table, band, target_mhz):
    """vi at which the band reaches the target, interpolated on its measured vi points."""
    curve = sorted((vi, f) for (b, vi, vp), f in table.items() if b == band and abs(vp - VP_REST) < 1e-9)
    for (vi_a, f_a), (vi_b, f_b) in zip(curve, curve[1:]):
        if min(f_a, f_b) <= target_mhz <= max(f_a, f_b) and f_a != f_b:
            return vi_a + (target_mhz - f_a) * (vi_b - vi_a) / (f_b - f_a)
    vi_a, f_a = curve[0]
    vi_b, f_b = curve[-1]
    vi = vi_a + (target_mhz - f_a) * (vi_b - vi_a) / (f_b - f_a)
    if not 0.5 <= vi <= 1.2:
        raise BenchError(f"band {band} reaches {target_mhz} MHz only at vi = {vi:.3f} V")
    return vi


def fit_pumps(folder, vi):
    """Integral and proportional pump currents at the operating point."""
    integral = spice.run(BENCH / "tb_cp_int.spice", folder, corner(), {"vctl": f"{vi:.4f}"},
                         name="cp_int", require=("iup_ua", "idn_ua"))
    proportional = spice.run(BENCH / "tb_cp_prop.spice", folder, corner(), {"code": LOOP_PCODE},
                             name="cp_prop", require=("iup_ua", "idn_ua"))
    return {
        "ii_ua":      (integral["iup_ua"] + integral["idn_ua"]) / 2,
        "ii_up_ua":   integral["iup_ua"],
        "ii_dn_ua":   integral["idn_ua"],
        "ip_unit_ua": (proportional["iup_ua"] + proportional["idn_ua"]) / 2 / LOOP_PCODE,
    }


def fit_detector(folder):
    """PFD reset pulse and reference buffer delay."""
    pfd = spice.run(BENCH / "tb_pfd.spice", folder, corner(), {"offset_ps": 0}, name="pfd",
                    require=("reset_ps",))
    buffer = spice.run(BENCH / "tb_ref_buffer.spice", folder, corner(), {}, name="ref_buffer",
                       require=("delay_ps",))
    return {"reset_ps": pfd["reset_ps"], "ref_delay_ps": buffer["delay_ps"]}


def model_parameters(fit, n):
    """Model plusargs at N from the block fits; the gains scale with frequency."""
    f_target = n * REFERENCE_HZ
    scale = f_target / (fit["f_preset_mhz"] * 1e6)
    return {
        "fvco":    f"{f_target:.6e}",
        "kvi":     f"{fit['kvi_mhz_per_v'] * 1e6 * scale:.6e}",
        "kvp":     f"{fit['kvp_mhz_per_v'] * 1e6 * scale:.6e}",
        "ii":      f"{fit['ii_ua'] * 1e-6:.6e}",
        "ip_unit": f"{fit['ip_unit_ua'] * 1e-6:.6e}",
        "t_reset": f"{fit['reset_ps'] * 1e-12:.6e}",
    }


def run_model(command, folder, params, extra=()):
    arguments = [sys.executable, str(MODEL), command, "--out", str(folder), "--build", str(folder / "model_build")]
    arguments += [f"--param={k}={v}" for k, v in params.items()]
    arguments += list(extra)
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=ROOT)
    (folder / f"model_{command}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model {command} failed: {result.stderr.strip()[-400:]}")
    return spice.parse_figures(result.stdout)


# ----------------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------------
def model_bench():
    folder = workdir("model")
    figures = {}
    for n in (8, 16):
        fit = fit_ring(folder / f"ring_n{n}", n * REFERENCE_HZ / 1e6)
        fit.update(fit_pumps(folder / f"pumps_n{n}", fit["vi_lock"]))
        fit.update(fit_detector(folder / "detector"))
        (folder / f"fit_n{n}.json").write_text(json.dumps(fit, indent=2))
        result = run_model("bandwidth", folder / f"model_n{n}", model_parameters(fit, n), [f"--n={n}"])
        key = f"bw_n{n}_mhz"
        if key not in result:
            raise BenchError(f"the model printed no {key}")
        figures[key] = result[key]
        figures[f"trim_pcode_n{n}"] = result.get("trim_pcode", math.nan)
        figures[f"kvi_n{n}_mhz_per_v"] = fit["kvi_mhz_per_v"]
        figures[f"kvp_n{n}_mhz_per_v"] = fit["kvp_mhz_per_v"]
        figures[f"band_n{n}"] = fit["band"]
    figures["cpu_minutes"] = cpu_minutes()
    return figures


# ----------------------------------------------------------------------------
# Loop bench
# ----------------------------------------------------------------------------
def loop_bench(plot=False):
    raise BenchError("the loop bench is not assembled yet")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=("model", "loop"))
    parser.add_argument("--plot", action="store_true")
    args = parser.parse_args()
    try:
        figures = model_bench() if args.bench == "model" else loop_bench(args.plot)
    except (BenchError, spice.SimulationError, measure.MeasureError, vco_sweep.SweepError,
            subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
