#!/usr/bin/env python3
# ============================================================================
# belq_bench.py               Closed-loop bench at a corner
# ============================================================================
"""BELQ loop bench at the corner in SIGNOFF_CORNER.

`loop` fits what its presets need (loop_fit.py), runs the settling run and
16 cycles of the whole transistor loop with the logic co-simulated
(loop_preset.py, loop_run.py), and compares their settling with the
model's, and at tt checks the sign of the LMS updates on transistors from
both sides of the fitted model's null. `loop-full` runs the whole
transistor loop to lock. All print their figures as 'name = number' lines.
"""
import argparse
import concurrent.futures
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
import model_bench  # noqa: E402
import model_measure  # noqa: E402
import run_logic_bench  # noqa: E402
from bench_common import (BenchError, LOOP_M, LOOP_PCODE, REFERENCE_HZ, corner, cpu_minutes, pyplot, report,
                          run_model, workdir)  # noqa: E402
from loop_fit import loop_fit, model_parameters  # noqa: E402
from loop_measure import (LMS_FIRST_EDGE, LMS_UPDATES, SIGNALS, codes_at, end_error_ppm, offsets_ps,
                          ramp_peak_v, settled_spur, start_error_ppm, update_errors)  # noqa: E402
from loop_plot import plot_full, plot_lock  # noqa: E402
from loop_preset import CONTROL_CALIBRATE, CONTROL_LOOP, build_logic  # noqa: E402
from loop_run import TRACK_SPACING, model_step, settling_run, transistor_run  # noqa: E402

SETTLE_US = 3.0
FULL_US = 3.0
TRANSISTOR_CYCLES = 10

# A burst of tracking pulses in lock at the end of the settling run: the pump
# driven from the bench in place of the logic, four pulses at the logic's
# fastest rate from just after the settling run's own SETTLE_US, with a tail
# for the integral path, against the model's burst of the same pulses from
# the same fit. The settling figures are taken up to SETTLE_US, before the
# preset of vt is released.
BURST_START = int(SETTLE_US * 1e-6 * REFERENCE_HZ) + 1
BURST_COUNT = 4
BURST_TAIL = 60
BURST_LEAD = 32

LMS_CORNERS = ("tt",)
LMS_SIDE = 4

# The LMS sign runs keep a 200 ps step limit. At 1 ns the run from code 12 at
# tt had its PFD reset ramp jump far outside the supply in the first short
# step after the limit's long ones, and the PFD never reset again.
LMS_MAXSTEP = "200p"

# A PCODE write loads its code only with the override bit set. The LMS sign
# runs are in manual mode, where the LMS runs whatever that bit.
OVERRIDE = 0x80


def loop_bench(plot=None):
    folder = workdir("loop")
    vdd = spice.corner_vdd(corner())
    n = 2 * LOOP_M
    started = cpu_minutes()
    fit = loop_fit(folder)
    figures = {"band": fit["band"], "vi_lock": fit["vi_lock"], "kvi_mhz_per_v": fit["kvi_mhz_per_v"],
               "kvp_mhz_per_v": fit["kvp_mhz_per_v"], "ring_points": fit["ring_points"],
               "search_bands": fit["search_bands"],
               "fit_cpu_minutes": cpu_minutes() - started}

    # logic builds, one for each control value, and one model build for the
    # step comparison and the LMS null
    controls = {"loop": CONTROL_LOOP}
    if corner() in LMS_CORNERS:
        controls["calibrate"] = CONTROL_CALIBRATE
    model_build = folder / "model_build"
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        builds = {name: pool.submit(build_logic, folder / f"logic_{name}", fit["band"], control)
                  for name, control in controls.items()}
        model = pool.submit(run_model, "build", folder, {}, build=model_build)
    libraries = {name: build.result() for name, build in builds.items()}
    model.result()

    # The settling run, the whole transistor run and the LMS sign runs share
    # only the fit and the logic, so they go at once, each ngspice on one
    # thread.
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        settling = pool.submit(settling_run, folder / "settle", fit, vdd,
                               cycles=BURST_START + BURST_COUNT * TRACK_SPACING + BURST_TAIL,
                               library=libraries["loop"], burst=(BURST_START, BURST_COUNT))
        whole_run = pool.submit(transistor_run, folder / "transistor", fit, vdd, TRANSISTOR_CYCLES,
                                library=libraries["loop"])
        lms = None
        if "calibrate" in libraries:
            lms = pool.submit(lms_sign, folder / "lms", fit, vdd, libraries["calibrate"], model_build)

    # run 1: settling, detector and pumps on transistors, oscillator model
    settle_burst, settle_minutes, settle_preset = settling.result()
    settle = until(settle_burst, SETTLE_US * 1e-6)
    _, settle_ps = offsets_ps(settle, vdd)
    figures["lock_residual_ps"] = measure.lock_residual_ps(settle_ps * 1e-12)
    figures["static_phase_error_ps"] = measure.static_phase_error_ps(settle_ps * 1e-12)
    figures["settle_vi_end"] = float(measure.column(settle, "v(vi)")[-1])
    figures["settle_ramp_peak_v"] = ramp_peak_v(settle)
    figures.update(settled_spur(settle, fit, vdd))
    print(f"note: loop.ref_spur_dbc from the settling run, dither off: vi and vp at f_ref over its last "
          f"{measure.SETTLED_CYCLES} reference cycles times the fitted Kv_i and Kv_p, as narrow-band FM")
    figures["settle_cpu_minutes"] = settle_minutes
    figures["settle_preset_cpu_minutes"] = settle_preset.cpu_minutes

    # run 2: whole transistor loop, started in lock with a phase step
    columns, loop_minutes, tstop, preset, vi, probe_ppm, probe_minutes = whole_run.result()
    whole = measure.loop_figures(columns, n, SIGNALS, vdd, cycles=TRANSISTOR_CYCLES)
    for name in ("count_error", "order_errors", "runt_pulses"):
        figures[name] = whole[name]
    figures.update({name: value for name, value in whole.items() if name.startswith("power_")})
    reference, transistor_ps = offsets_ps(columns, vdd)
    figures["power_tree_mw"] = tree_power_mw(columns, reference, vdd, TRANSISTOR_CYCLES)
    start_ppm = start_error_ppm(columns, vdd, reference[0])
    end_ppm, ring_end_ppm = end_error_ppm(columns, reference, fit, vi, vdd)
    figures["preset_vi"] = preset.vi
    figures["preset_runs"] = len(preset.runs)
    figures["preset_error_ppm"] = preset.error_ppm
    figures["probe_error_ppm"] = probe_ppm
    figures["start_vi"] = vi
    figures["freq_error_start_ppm"] = start_ppm
    figures["freq_error_end_ppm"] = end_ppm
    figures["ring_error_end_ppm"] = ring_end_ppm
    figures["transistor_lock_residual_ps"] = whole["lock_residual_ps"]
    figures["transistor_cycles"] = len(transistor_ps)
    figures["transistor_cpu_minutes"] = loop_minutes
    figures["transistor_preset_cpu_minutes"] = preset.cpu_minutes
    figures["probe_cpu_minutes"] = probe_minutes
    figures["transistor_cpu_minutes_per_us"] = loop_minutes / (tstop * 1e6)

    # model from the same start, its ring off by the same error
    model_ps = model_step(folder / "model", fit, vi, transistor_ps[0], len(settle_ps) + 4, start_ppm,
                          build=model_build)
    figures["step_error_pct"] = measure.step_error_pct(model_ps[:len(transistor_ps)], transistor_ps)
    figures["step_tau_ratio"] = measure.tau37_ratio(model_ps[:len(transistor_ps)], transistor_ps)[2]
    figures["first_offset_ps"] = transistor_ps[0]
    figures["transistor_min_offset_ps"] = float(min(transistor_ps))
    figures["model_min_offset_ps"] = float(min(model_ps[:len(transistor_ps)]))

    # burst of tracking pulses in lock at the settling run's end, transistors
    # against the model
    figures.update(burst_figures(folder / "burst_model", fit, vdd, settle_burst, model_build))

    # LMS sign on transistors, typical corner only
    if lms is not None:
        figures.update(lms.result())
    else:
        print(f"note: LMS sign check not run at {corner()}, it runs at {', '.join(LMS_CORNERS)} only")
    if plot:
        plot_lock(Path(plot), transistor_ps, settle_ps, model_ps, settle)
    figures["cpu_minutes"] = cpu_minutes()
    return figures


def until(columns, stop):
    """The columns of a run up to time stop (s)."""
    keep = measure.column(columns, "time") <= stop
    if np.count_nonzero(keep) < 2:
        raise BenchError(f"the run has fewer than two points up to {stop:.3e} s")
    return {name: values[keep] for name, values in columns.items()}


def burst_figures(folder, fit, vdd, columns, build):
    """Peak phase excursion of the transistor burst and of the model's burst
    of the same pulses, with the pump's step measured in the transistor run
    and vt's gain from the fit, and the transistor run's vt step a pulse."""
    reference, offset = offsets_ps(columns, vdd)
    cycle = 1.0 / REFERENCE_HZ
    start = int(np.searchsorted(reference, reference[0] + (BURST_START - 0.5) * cycle))
    transistor_ps = model_measure.burst_excursion(offset, start, lead=BURST_LEAD)
    time, vt = measure.column(columns, "time"), measure.column(columns, "v(vt)")
    before = float(np.interp(reference[start] - cycle, time, vt))
    after = float(np.interp(reference[start] + BURST_COUNT * TRACK_SPACING * cycle, time, vt))
    step = (after - before) / BURST_COUNT
    if not step > 0:
        raise BenchError(f"vt moved by {after - before:.3e} V over the burst of up pulses")

    folder.mkdir(parents=True, exist_ok=True)
    process, temperature = model_bench.corner_conditions(corner())
    rows, _, _ = model_bench.track_shape(model_bench.corner_track(process, temperature), fit["band"],
                                         fit["kvt_per_v"])
    table = run_logic_bench.write_track_file(rows, folder / "track.txt")
    params = dict(model_parameters(fit), band=str(fit["band"]), pcode=str(LOOP_PCODE), track_table=str(table),
                  track_step_up=f"{step:.6e}", track_step_down=f"{step:.6e}")
    model = run_model("track", folder, params, ["--fitted", f"--m={LOOP_M}", "--burst", str(BURST_COUNT)],
                      build=build)
    model_ps = model[f"track_burst_m{LOOP_M}_up_ps"]
    return {"burst_phase_ps": transistor_ps, "burst_model_phase_ps": model_ps,
            "burst_ratio": transistor_ps / model_ps if model_ps else float("nan"),
            "burst_vt_step_mv": step * 1e3}


def tree_power_mw(columns, reference, vdd, cycles):
    """Power of the clock-tree input models over the whole run's last cycles
    reference cycles, the window of the IP's power. The tree has a supply of
    its own and is not part of the IP's power."""
    time = measure.column(columns, "time")
    return measure.power_mw(time, vdd, measure.column(columns, "i(vtree)"), float(reference[-cycles]), time[-1])


def model_null(folder, fit, build=None):
    """The calibration null at N = 16 of the model fitted at the corner."""
    result = run_model("null", folder, model_parameters(fit), ["--fitted", "--m", str(LOOP_M)], build=build)
    key = f"null_n{2 * LOOP_M}_kvp1_kvi1"
    if result.get(f"{key}_crossings") != 1 or f"{key}_code" not in result:
        raise BenchError(f"the fitted model has no single null at N = {2 * LOOP_M}, see {folder}")
    return int(result[f"{key}_code"])


def lms_sign(folder, fit, vdd, library=None, model_build=None):
    """Code steps from four codes either side of the model's null, with the
    dither and LMS on, in the settling run's form, with library the logic
    built for calibration and the model built in model_build."""
    null = model_null(folder / "null", fit, model_build)
    figures = {"lms_null_code": null}
    errors = 0
    for side, offset in (("above", LMS_SIDE), ("below", -LMS_SIDE)):
        start = null + offset
        if not 6 <= start <= 31:
            raise BenchError(f"start code {start} is outside the LMS range")
        last = max(LMS_UPDATES) + 1
        columns, minutes, preset = settling_run(folder / side, fit, vdd, cycles=last + 0.75, step_ps=0.0,
                                                pcode=start, control=CONTROL_CALIBRATE,
                                                write=(3, OVERRIDE | start, LMS_FIRST_EDGE - 1), library=library,
                                                maxstep=LMS_MAXSTEP)
        figures[f"lms_{side}_ramp_peak_v"] = ramp_peak_v(columns)
        time = measure.column(columns, "time")
        reference = measure.edge_times(time, measure.column(columns, "v(ref)"), vdd / 2)
        if reference.size < last + 1:
            raise BenchError(f"{reference.size} reference edges in the {side} run, {last + 1} needed")
        codes = codes_at(columns, reference[:last + 1] + 0.5 / REFERENCE_HZ, vdd)
        if codes[LMS_FIRST_EDGE] != start:
            raise BenchError(f"the {side} run holds pcode {codes[LMS_FIRST_EDGE]} after the write of {start}")
        (folder / f"{side}_codes.json").write_text(json.dumps(codes))
        errors += update_errors(codes, null)
        figures[f"lms_{side}_start"] = start
        for number, k in enumerate(LMS_UPDATES, start=1):
            figures[f"lms_{side}_code{number}"] = codes[k]
        figures[f"lms_{side}_cpu_minutes"] = minutes
        figures[f"lms_{side}_preset_cpu_minutes"] = preset.cpu_minutes
    figures["lms_sign_errors"] = errors
    return figures


def finished_run(folder):
    """The columns, end and start vi of a whole transistor run already in
    folder, as transistor_run left them."""
    folder = Path(folder)
    try:
        deck = (folder / "loop.spice").read_text()
        initial = (folder / "loop_ic.spice").read_text()
    except OSError as error:
        raise BenchError(f"no finished whole transistor run in {folder}: {error}") from None
    stop = re.search(r"^\.param tstop=(\S+)$", deck, re.M)
    start = re.search(r"^\.ic v\(xtop\.vi\)=(\S+)$", initial, re.M)
    if not (stop and start):
        raise BenchError(f"{folder}: no tstop in loop.spice or no vi in loop_ic.spice")
    return measure.read_wrdata(folder / "loop.txt"), float(stop.group(1)), float(start.group(1))


def loop_full(plot=None, reuse=False):
    """The whole transistor loop run to lock from the 1 ns step, with the
    model from the same start. With reuse, the whole transistor run already
    in the work folder is read instead of run again (its CPU time is then
    not known)."""
    if plot:
        pyplot()
    folder = workdir("loop_full")
    vdd = spice.corner_vdd(corner())
    started = cpu_minutes()
    if reuse:
        try:
            fit = json.loads((folder / "fit.json").read_text())
        except (OSError, ValueError) as error:
            raise BenchError(f"no fit of a finished run in {folder}: {error}") from None
        columns, tstop, vi = finished_run(folder / "transistor")
        figures = {"band": fit["band"]}
    else:
        fit = loop_fit(folder)
        figures = {"band": fit["band"], "fit_cpu_minutes": cpu_minutes() - started}
        columns, minutes, tstop, _, vi, _, _ = transistor_run(folder / "transistor", fit, vdd,
                                                              round(FULL_US * 1e-6 * REFERENCE_HZ))
        figures.update(transistor_cpu_minutes=minutes, transistor_cpu_minutes_per_us=minutes / (tstop * 1e6))
    figures.update(measure.loop_figures(columns, 2 * LOOP_M, SIGNALS, vdd))
    reference, transistor_ps = offsets_ps(columns, vdd)
    start_ppm = start_error_ppm(columns, vdd, reference[0])
    end_ppm, ring_end_ppm = end_error_ppm(columns, reference, fit, vi, vdd)
    figures.update(freq_error_start_ppm=start_ppm, freq_error_end_ppm=end_ppm,
                   ring_error_end_ppm=ring_end_ppm, transistor_cycles=len(transistor_ps))
    model_ps = model_step(folder / "model", fit, vi, transistor_ps[0], len(transistor_ps) + 4, start_ppm)
    figures["step_error_pct"] = measure.step_error_pct(model_ps[:len(transistor_ps)], transistor_ps)
    figures["step_tau_ratio"] = measure.tau37_ratio(model_ps[:len(transistor_ps)], transistor_ps)[2]
    figures["model_static_phase_error_ps"] = measure.static_phase_error_ps(
        np.asarray(model_ps[:len(transistor_ps)]) * 1e-12)
    # the static phase's drift: mean offset of the 16 cycles before the last 16
    if len(transistor_ps) >= 32:
        figures["static_phase_error_before_ps"] = measure.static_phase_error_ps(
            np.asarray(transistor_ps[-32:-16]) * 1e-12)
    if plot:
        plot_full(Path(plot), transistor_ps, model_ps, columns)
    figures["cpu_minutes"] = cpu_minutes()
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=("loop", "loop-full"))
    parser.add_argument("--plot", metavar="PNG", help="write the lock transient to this file")
    parser.add_argument("--reuse", action="store_true",
                        help="loop-full: read the finished whole transistor run in the work folder")
    parser.add_argument("--extracted", help="the ring core's netlist from signoff extract, for runs outside signoff")
    args = parser.parse_args()
    if args.extracted:
        try:
            spice.use_extracted(args.extracted, workdir(args.bench))
        except spice.SimulationError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    benches = {"loop": lambda: loop_bench(args.plot),
               "loop-full": lambda: loop_full(args.plot, args.reuse)}
    return report(benches[args.bench])


if __name__ == "__main__":
    sys.exit(main())
