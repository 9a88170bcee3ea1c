#!/usr/bin/env python3
# ============================================================================
# jitter.py                   Random jitter estimate from device noise
# ============================================================================
"""Random jitter of the closed loop at the corner in SIGNOFF_CORNER, dither off.

Every figure is an estimate from simulated sensitivities and device noise,
never a measured jitter. Any failed simulation, missing or garbled noise file
raises JitterError.
"""
import argparse
import json
import math
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_common  # noqa: E402
import loop_fit  # noqa: E402
import spice  # noqa: E402
from bench_common import MODEL, REFERENCE_HZ, ROOT  # noqa: E402
from jitter_files import JitterError  # noqa: E402
from jitter_isf import ring_isf  # noqa: E402
from jitter_loop import analysis_grid, bandwidth_3db, integrated_jitter, loop_gains, output_spectra  # noqa: E402
from jitter_pump import pump_noise  # noqa: E402
from jitter_reference import reference_noise  # noqa: E402
from jitter_ring import ring_noise, ring_phase_noise  # noqa: E402
from jitter_track import track_noise, vt_spectrum  # noqa: E402

SOURCES       = ("ring", "bias", "pump", "rp", "reference", "track")
SOURCE_LABELS = {"ring": "ring", "bias": "bias", "pump": "pumps", "rp": "R_p",
                 "reference": "reference buffer and PFD", "track": "tracking pump on vt"}


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------
def modulus(fit, n, pcode, corner, folder):
    """Sensitivities and noise at one modulus."""
    folder = Path(folder) / f"n{n}"
    grid = analysis_grid()
    isf = ring_isf(folder / "isf", corner, fit)
    frequency, table = ring_noise(folder / "ring_noise", corner, fit, isf["held"])
    ring = ring_phase_noise(isf, frequency, table, grid, 1.0 / isf["period"])
    at_1mhz = ring_phase_noise(isf, frequency, table, np.array([1e6]), 1.0 / isf["period"])[0]
    pump = pump_noise(folder / "pump_noise", corner, fit, pcode, grid)
    return {"grid": grid, "isf": isf, "ring": ring, "ring_1mhz": at_1mhz, "pump": pump}


def estimate(fit_n8, fit_n16, corner, folder, pcode_n8, pcode_n16, plot=None):
    """Jitter figures at both moduli; see the module's description."""
    folder = Path(folder)
    started = cpu_seconds()
    fits = {8: (fit_n8, pcode_n8), 16: (fit_n16, pcode_n16)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {n: pool.submit(modulus, fit, n, pcode, corner, folder) for n, (fit, pcode) in fits.items()}
        results = {n: future.result() for n, future in futures.items()}
    grid = results[16]["grid"]
    reference, crossings = reference_noise(folder / "reference", corner, grid)
    vt_holds = {fit["vt_lock"] for fit, _ in fits.values()}
    if len(vt_holds) != 1:
        raise JitterError(f"the fits hold vt at {sorted(vt_holds)} V, one level expected")
    vt_noise, vt_constants = track_noise(folder / "track", corner, vt_holds.pop(), grid)

    figures, spectra = {}, {}
    for n, (fit, pcode) in fits.items():
        result = results[n]
        constants = result["pump"][2]
        gains = loop_gains(fit, pcode, n, constants["ci"], constants["cp"])
        track = vt_spectrum(vt_noise, fit["kvt_mhz_per_v"] * 1e6, grid)
        spectra[n] = output_spectra(grid, n, gains, result["ring"], result["pump"], reference, fit, track)
        carrier = n * REFERENCE_HZ
        shares = {source: integrated_jitter(grid, spectra[n][source], carrier) for source in SOURCES}
        figures[f"rj_n{n}_ps"] = math.sqrt(sum(v ** 2 for v in shares.values())) * 1e12
        for source in SOURCES:
            figures[f"rj_n{n}_{source}_ps"] = shares[source] * 1e12
        figures[f"ring_pn_1mhz_dbc_n{n}"] = 10 * math.log10(result["ring_1mhz"] / 2)
        figures[f"jitter_bw_n{n}_mhz"] = bandwidth_3db(gains) / 1e6
        # the same loop on the model's capacitors, which the pump fit measures
        # at one small-signal point, against those of the noise run above
        fitted = loop_gains(fit, pcode, n, fit["ci_pf"] * 1e-12, fit["cp_pf"] * 1e-12)
        figures[f"jitter_bw_n{n}_model_caps_mhz"] = bandwidth_3db(fitted) / 1e6
        figures[f"jitter_isf_linearity_pct_n{n}"] = 100 * result["isf"]["linearity"]
        figures[f"jitter_isf_kicks_n{n}"] = result["isf"]["kicks"]
        figures[f"jitter_ci_pf_n{n}"] = constants["ci"] * 1e12
        figures[f"jitter_cp_pf_n{n}"] = constants["cp"] * 1e12
        figures[f"jitter_rp_kohm_n{n}"] = constants["rp"] * 1e-3
        figures[f"jitter_pcode_n{n}"] = pcode
        figures[f"jitter_kvt_mhz_per_v_n{n}"] = fit["kvt_mhz_per_v"]
    figures["jitter_vt_cap_pf"] = vt_constants["vt_cap"] * 1e12
    figures["jitter_vt_noise_1mhz_nv"] = math.sqrt(float(np.interp(1e6, grid, vt_noise))) * 1e9
    figures["jitter_reference_crossings"] = len(crossings)
    figures["jitter_cpu_minutes"] = (cpu_seconds() - started) / 60
    if plot:
        plot_sources(Path(plot), grid, spectra, results, corner)
    return figures


def cpu_seconds():
    """CPU time of this process and of the simulations it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def plot_sources(path, grid, spectra, results, corner):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as error:
        raise JitterError(f"plot needs matplotlib: {error}") from None
    figure, axes = plt.subplots(1, 2, figsize=(8.4, 3.6), sharey=True)
    for axis, n in zip(axes, (8, 16)):
        total = sum(spectra[n].values())
        axis.semilogx(grid, 10 * np.log10(results[n]["ring"] / 2), "--", color="0.5", linewidth=0.8,
                      label="ring, free running")
        for source in SOURCES:
            axis.semilogx(grid, 10 * np.log10(np.maximum(spectra[n][source], 1e-30) / 2), linewidth=0.9,
                          label=SOURCE_LABELS[source])
        axis.semilogx(grid, 10 * np.log10(total / 2), color="k", linewidth=1.4, label="total")
        axis.set_title(f"N = {n}, {n * 50} MHz", fontsize=8)
        axis.set_xlabel("offset (Hz)")
        axis.grid(True, which="both", linewidth=0.2)
        axis.set_ylim(-150, -60)
    axes[0].set_ylabel("L(f), loop closed (dBc/Hz)")
    axes[1].legend(fontsize=6, loc="upper right")
    figure.suptitle(f"BELQ output phase noise by source, {corner}: an estimate from simulated "
                    "sensitivities and device noise", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def default_fits(folder, corner):
    """Block fits at each N as scripts/model_bench.py makes them: the pumps at
    the preset give vmid, the ring's operating point the band, vi and gains,
    and the pumps again at that vi."""
    os.environ["SIGNOFF_CORNER"] = corner
    detector = loop_fit.fit_detector(folder / "fit" / "detector")
    vmid = loop_fit.fit_loop_pumps(folder / "fit" / "pumps_preset", bench_common.VI_PRESET)["vmid_v"]
    vt_mid = spice.corner_vmid(corner)
    fits = {}
    for n in (8, 16):
        fit = loop_fit.fit_operating_point(folder / "fit" / f"ring_n{n}", n * REFERENCE_HZ / 1e6, vp_rest=vmid)
        fit.update(loop_fit.fit_loop_pumps(folder / "fit" / f"pumps_n{n}", fit["vi_lock"]))
        fit.update(detector)
        point = (fit["band"], round(fit["vi_lock"], 4), round(fit["vp_rest"], 4))
        gain = loop_fit.fit_vt_gain(folder / "fit" / f"ring_vt_n{n}", [point], vt_mid,
                                    {point: fit["target_mhz"]})[point]
        fit.update(kvt_per_v=gain, kvt_mhz_per_v=gain * fit["target_mhz"], vt_lock=vt_mid)
        fits[n] = fit
    return fits


def model_bandwidth(fit, folder, build):
    """The model's trimmed codes and bandwidths for the fit, as the model bench runs it."""
    folder = Path(folder)
    arguments = [sys.executable, str(MODEL), "bandwidth", "--fitted", "--out", str(folder), "--build", str(build)]
    arguments += [f"--param={k}={v}" for k, v in loop_fit.model_parameters(fit).items()]
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=ROOT)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_bandwidth.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise JitterError(f"model bandwidth failed: {result.stderr.strip()[-400:]}")
    return spice.parse_figures(result.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--fit-n8", help="JSON fit at N = 8, as scripts/loop_fit.py writes it")
    parser.add_argument("--fit-n16", help="JSON fit at N = 16")
    parser.add_argument("--pcode-n8", type=int, help="trimmed code at N = 8 (default: the model's)")
    parser.add_argument("--pcode-n16", type=int, help="trimmed code at N = 16 (default: the model's)")
    parser.add_argument("--folder", help="work folder (default $SIGNOFF_DIR or build/jitter_CORNER)")
    parser.add_argument("--plot", metavar="PNG", help="write the phase noise by source to this file")
    parser.add_argument("--extracted", help="the ring core's netlist from signoff extract, for runs outside signoff")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / f"jitter_{corner}")
    folder.mkdir(parents=True, exist_ok=True)
    if args.extracted:
        try:
            spice.use_extracted(args.extracted, folder)
        except spice.SimulationError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    def bench():
        if args.fit_n8 and args.fit_n16:
            fits = {8: json.loads(Path(args.fit_n8).read_text()), 16: json.loads(Path(args.fit_n16).read_text())}
        else:
            fits = default_fits(folder, corner)
        figures = {}
        pcodes = {8: args.pcode_n8, 16: args.pcode_n16}
        for n in (8, 16):
            model = model_bandwidth(fits[n], folder / f"model_n{n}", folder / "model_build")
            figures[f"model_bw_n{n}_mhz"] = model[f"bw_n{n}_mhz"]
            if pcodes[n] is None:
                pcodes[n] = int(model[f"trim_m{n // 2}_p1_i1_pcode"])
        figures.update(estimate(fits[8], fits[16], corner, folder, pcodes[8], pcodes[16], args.plot))
        return figures

    return bench_common.report(bench, (KeyError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
