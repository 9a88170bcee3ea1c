#!/usr/bin/env python3
# ============================================================================
# run_model.py                Loop model studies: lock, null, bandwidth, step
# ============================================================================
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_measure as measure  # noqa: E402
from model_measure import MeasureError  # noqa: E402

ROOT     = Path(__file__).resolve().parent.parent
MAKEFILE = ROOT / "model" / "belq_model.mk"
BINARY   = "Vbelq_model_top"

FREF         = 50e6
KVI_800      = 300e6
KVP_800      = 200e6
WINDOW       = 32
UPDATES      = 24
SETTLE       = 150
SPECIFIED_G  = (0.0, 0.5, 1.0, 63 / 32)
KVP_SCALES   = (0.6, 1.0, 1.6)
KVI_SCALES   = (0.62, 1.4)
CODES        = range(4, 32)
SPREAD_KVI   = (0.6, 1.0, 1.4, 2.0, 2.3)
SPREAD_KVP   = (0.6, 1.0, 1.6)

# Tracking pulses: one isolated pulse of each sign, and a burst of 64 at the
# logic's fastest rate of one every 16 cycles. The burst lasts 20 us, many
# times the loop's slowest time constant (about 0.8 us), so its excursion
# reaches the steady error of the loop to a ramp of frequency. The tail of
# 6 us lets the integral path take over a single pulse.
TRACK_START   = 200
TRACK_BURST   = 64
TRACK_SPACING = 16
TRACK_TAIL    = 300


class ModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Build and runs
# ----------------------------------------------------------------------------
def build(build_dir):
    build_dir = Path(build_dir)
    result = subprocess.run(["make", "-f", str(MAKEFILE), f"MODEL_BUILD={build_dir}", "model"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"model build failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    binary = build_dir / BINARY
    if not binary.is_file():
        raise ModelError(f"model build left no {binary}")
    return binary


def parse_params(pairs):
    params = {}
    for pair in pairs:
        name, separator, value = pair.partition("=")
        if not separator or not name:
            raise ModelError(f"parameter {pair!r} is not name=value")
        try:
            float(value)
        except ValueError:
            if name not in ("scheme", "track_table"):
                raise ModelError(f"parameter {name} = {value!r} is not a number") from None
        params[name] = value
    return params


class Model:
    """The built model with the user's parameters. kvi and kvp are given at
    800 MHz, as in the frequency plan, and scaled here to each run's fvco."""

    def __init__(self, binary, out, params, jobs, fitted=False, moduli=(4, 8)):
        self.fitted = fitted
        self.moduli = tuple(moduli)
        self.binary = Path(binary)
        self.out = Path(out)
        self.params = dict(params)
        self.jobs = jobs
        self.fref = float(self.params.get("fref", FREF))
        self.out.mkdir(parents=True, exist_ok=True)

    def plusargs(self, case):
        case = dict(case)
        m = int(self.params.get("m", case.get("m", 8)))
        fvco = float(self.params.get("fvco", case.pop("fvco_ratio", 1.0) * 2 * m * self.fref))
        kvi_scale = case.pop("kvi_scale", 1.0)
        kvp_scale = case.pop("kvp_scale", 1.0)
        case["m"] = m
        case["fvco"] = fvco
        case["kvi"] = float(self.params.get("kvi", KVI_800)) * fvco / 800e6 * kvi_scale
        case["kvp"] = float(self.params.get("kvp", KVP_800)) * fvco / 800e6 * kvp_scale
        for name, value in self.params.items():
            if name not in ("kvi", "kvp", "fvco", "m"):
                case[name] = value
        return [f"+{name}={format_value(value)}" for name, value in case.items()]

    def run(self, name, case):
        path = self.out / f"{name}.csv"
        command = [str(self.binary), f"+csv={path}"] + self.plusargs(case)
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or "model done" not in result.stdout:
            raise ModelError(f"model run {name} failed ({result.returncode}): "
                             f"{' '.join(command)}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        return measure.read_cycles(path)

    def run_many(self, cases):
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = {name: pool.submit(self.run, name, case) for name, case in cases.items()}
            return {name: future.result() for name, future in futures.items()}

    def n(self, case):
        return 2 * int(self.params.get("m", case.get("m", 8)))


def format_value(value):
    if isinstance(value, str):
        return value
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return repr(float(value))


def trim_case(m, start, **extra):
    return dict(m=m, pcode=start, dither=1, lms=1, phase_step_ps=0.0, t_bias=0.0,
                cycles=WINDOW * (UPDATES + 2) + 16, **extra)


def update_codes(record):
    """Code after each LMS update, read at the window ends."""
    ends = np.flatnonzero((record["window_end"] == 1) & (record["dither"] == 1))
    return [int(record["pcode"][row + 1]) for row in ends if row + 1 < record["pcode"].size]


def final_cycle(codes, updates=4):
    """Lower and upper code of the one-code cycle that the last updates settle in."""
    if len(codes) < updates:
        raise ModelError(f"{len(codes)} updates, {updates} needed to find the final cycle")
    last = codes[-updates:]
    if max(last) - min(last) > 1:
        raise ModelError(f"the last updates {last} are not a one-code cycle")
    return min(last), max(last)


# ----------------------------------------------------------------------------
# Subcommands
# ----------------------------------------------------------------------------
def study_lock(model):
    period = 1.0 / model.fref
    cases = {f"lock_m{m}": dict(m=m, fvco_ratio=0.97, phase_step_ps=1000.0, t_bias=0.0, cycles=600)
             for m in (4, 8)}
    stop = SETTLE + WINDOW * (UPDATES + 2)
    cases["lock_m8_calibrated"] = dict(m=8, fvco_ratio=0.97, phase_step_ps=1000.0, t_bias=0.0,
                                       dither=1, lms=1, dither_start=SETTLE, dither_stop=stop,
                                       cycles=stop + 2 * SETTLE)
    records = model.run_many(cases)
    figures, traces = {}, {}
    for name, record in records.items():
        calibrated = "calibrated" in name
        settled = measure.settling(record["offset_ps"][stop:] if calibrated else record["offset_ps"], period)
        figures[f"{name}_offset_ps"] = settled["mean_ps"]
        figures[f"{name}_peak_to_peak_ps"] = settled["peak_to_peak_ps"]
        figures[f"{name}_{'settle_after_freeze' if calibrated else 'time'}_us"] = settled["settle_us"]
        figures[f"{name}_vi"] = float(record["vi"][-1])
        traces[name] = record
    figures["lock_m8_calibrated_pcode"] = int(records["lock_m8_calibrated"]["pcode"][-1])
    figures["lock_m8_calibrated_failed"] = int(records["lock_m8_calibrated"]["cal_failed"][-1])
    return figures, traces


def study_null(model):
    moduli = model.moduli
    if model.fitted:
        conditions = [(m, 1.0, 1.0) for m in moduli]
    else:
        conditions = [(m, kvp, 1.0) for m in moduli for kvp in KVP_SCALES]
        conditions += [(m, 1.0, kvi) for m in moduli for kvi in KVI_SCALES]
    cases = {}
    for m, kvp, kvi in conditions:
        for code in CODES:
            common = dict(m=m, pcode=code, dither=1, lms=0, phase_step_ps=0.0, t_bias=0.0,
                          kvp_scale=kvp, kvi_scale=kvi, cycles=WINDOW * 13)
            cases[f"null_m{m}_p{kvp}_i{kvi}_c{code}"] = common
            if kvi == 1.0 and not model.fitted:
                cases[f"freq_m{m}_p{kvp}_c{code}"] = dict(common, scheme="frequency")
    records = model.run_many(cases)

    weight = int(model.params.get("g", default_weight()))
    figures, curves = {}, {}
    for m, kvp, kvi in conditions:
        n = 2 * m
        label = f"n{n}_kvp{kvp:g}_kvi{kvi:g}"
        adopted, specified = [], {g: [] for g in SPECIFIED_G}
        for code in CODES:
            record = records[f"null_m{m}_p{kvp}_i{kvi}_c{code}"]
            rtl = measure.completed_windows(record, skip=3)
            check = measure.pair_correlation(record, m, {3: 1.0, 0: -weight / 32})[-rtl.size:]
            if not np.allclose(check, rtl, atol=1e-9):
                raise ModelError(f"{label} code {code}: window sums from the record "
                                 f"{check[:4]} differ from the LMS {rtl[:4]}")
            adopted.append(float(rtl.mean()))
            for g in SPECIFIED_G:
                sums = measure.pair_correlation(record, m, {0: 1.0, 1: g})[3:]
                specified[g].append(float(sums.mean()))
        crossings, null = measure.zero_crossings(adopted)
        figures[f"null_{label}_crossings"] = crossings
        figures[f"null_{label}_code"] = CODES[null] if null is not None else -1
        for g in SPECIFIED_G:
            changes, _ = measure.zero_crossings(specified[g]) if np.any(specified[g]) else (0, None)
            figures[f"specified_{label}_g{g:.3f}_crossings"] = changes
        curves[label] = {"adopted": adopted, "specified": {f"{g:.3f}": v for g, v in specified.items()}}
        if kvi == 1.0 and not model.fitted:
            frequency = [float(measure.frequency_correlation(records[f"freq_m{m}_p{kvp}_c{code}"], m)[1:].mean())
                         for code in CODES]
            curves[label]["frequency"] = frequency
            changes, _ = measure.zero_crossings(frequency) if np.any(frequency) else (0, None)
            figures[f"frequency_{label}_crossings"] = changes

    # null against the weight, from the same records: g leaves the open loop alone
    for m in moduli if not model.fitted else ():
        sweep = []
        for code_g in range(64):
            sums = [measure.pair_correlation(records[f"null_m{m}_p1.0_i1.0_c{code}"], m,
                                             {3: 1.0, 0: -code_g / 32})[3:].mean() for code in CODES]
            changes, null = measure.zero_crossings(sums)
            sweep.append(CODES[null] if changes == 1 and null is not None else -1)
        curves[f"weight_sweep_n{2 * m}"] = sweep

    # closed LMS from four codes either side of the null, and a trim that must fail
    trims = {}
    for m in moduli:
        null = figures[f"null_n{2 * m}_kvp1_kvi1_code"]
        if null < 0:
            raise ModelError(f"no null at N = {2 * m} to start the closed LMS from")
        for side, start in (("above", null + 4), ("below", null - 4)):
            trims[f"lms_m{m}_{side}"] = trim_case(m, start)
    if not model.fitted:
        trims["lms_m8_weak"] = trim_case(8, 16, kvp_scale=0.25)
    records = model.run_many({name: case for name, case in trims.items()})
    for name, record in records.items():
        codes = update_codes(record)
        figures[f"{name}_start"] = int(trims[name]["pcode"])
        figures[f"{name}_final"] = int(record["pcode"][-1])
        figures[f"{name}_failed"] = int(record["cal_failed"][-1])
        curves[name] = codes
    return figures, curves


def study_bandwidth(model):
    period_cases, figures, responses = {}, {}, {}
    for m in model.moduli:
        for code in (15, 16, 17):
            period_cases[f"bw_m{m}_c{code}"] = dict(m=m, pcode=code, phase_step_ps=1000.0, t_bias=0.0,
                                                    cycles=1024)
    spreads = [(1.0, 1.0)]
    if not model.fitted:
        spreads += [(1.0, kvi) for kvi in KVI_SCALES] + [(kvp, 1.0) for kvp in KVP_SCALES if kvp != 1.0]
    trims = {f"trim_m{m}_p{kvp:g}_i{kvi:g}": trim_case(m, 16, kvp_scale=kvp, kvi_scale=kvi)
             for m in model.moduli for kvp, kvi in spreads}
    records = model.run_many({**period_cases, **trims})

    trimmed, cycle_codes = {}, {}
    for name in trims:
        trimmed[name] = int(records[name]["pcode"][-1])
        if int(records[name]["cal_failed"][-1]):
            raise ModelError(f"{name}: calibration failed")
        cycle_codes[name] = final_cycle(update_codes(records[name]))

    # the frozen code, and both codes of the final one-code cycle
    steps = {}
    for name in trims:
        common = dict(m=trims[name]["m"], phase_step_ps=1000.0, t_bias=0.0, cycles=1024,
                      kvp_scale=trims[name]["kvp_scale"], kvi_scale=trims[name]["kvi_scale"])
        steps[f"bw_{name}"] = dict(common, pcode=trimmed[name])
        for side, code in zip(("low", "high"), cycle_codes[name]):
            steps[f"bw_{name}_{side}"] = dict(common, pcode=code)
    records.update(model.run_many(steps))

    for name in list(period_cases) + list(steps):
        impulse = measure.step_transfer(records[name]["offset_ps"], 1000.0)
        bandwidth, peaking = measure.bandwidth_3db(impulse, model.fref)
        figures[f"{name}_mhz"] = bandwidth / 1e6
        figures[f"{name}_peaking_db"] = peaking
        responses[name] = impulse
    for name, code in trimmed.items():
        figures[f"{name}_pcode"] = code
        figures[f"{name}_pcode_low"], figures[f"{name}_pcode_high"] = cycle_codes[name]

    # one sine run at each trimmed -3 dB point checks the extraction
    sines = {}
    for m in model.moduli:
        frequency = figures[f"bw_trim_m{m}_p1_i1_mhz"] * 1e6
        sines[f"sine_m{m}"] = dict(m=m, pcode=trimmed[f"trim_m{m}_p1_i1"], phase_step_ps=0.0, t_bias=0.0,
                                   pm_amplitude_ps=50.0, pm_frequency=frequency, cycles=900)
    for name, record in model.run_many(sines).items():
        frequency = sines[name]["pm_frequency"]
        figures[f"{name}_gain_at_3db"] = measure.sine_gain(record["offset_ps"], record["time_ns"],
                                                           model.fref, frequency, skip=400)
    for m in model.moduli:
        figures[f"bw_n{2 * m}_mhz"] = figures[f"bw_trim_m{m}_p1_i1_mhz"]
    return figures, responses


def study_spread(model):
    """Trimmed bandwidth over the integral and proportional gain spreads, at both
    codes of the final cycle."""
    grid = [(m, kvp, kvi) for m in (4, 8) for kvp in SPREAD_KVP for kvi in SPREAD_KVI]
    trims = {f"trim_m{m}_p{kvp:g}_i{kvi:g}": trim_case(m, 16, kvp_scale=kvp, kvi_scale=kvi)
             for m, kvp, kvi in grid}
    records = model.run_many(trims)
    steps, figures = {}, {}
    for name, case in trims.items():
        record = records[name]
        low, high = final_cycle(update_codes(record))
        figures[f"{name}_failed"] = int(record["cal_failed"][-1])
        figures[f"{name}_pcode_low"], figures[f"{name}_pcode_high"] = low, high
        for side, code in (("low", low), ("high", high)):
            steps[f"bw_{name}_{side}"] = dict(m=case["m"], pcode=code, phase_step_ps=1000.0, t_bias=0.0,
                                              cycles=1024, kvp_scale=case["kvp_scale"],
                                              kvi_scale=case["kvi_scale"])
    for name, record in model.run_many(steps).items():
        impulse = measure.step_transfer(record["offset_ps"], 1000.0)
        figures[f"{name}_mhz"] = measure.bandwidth_3db(impulse, model.fref)[0] / 1e6
    return figures, {}


def study_drift(model, trim_scales, measure_scales):
    """Bandwidth at both codes of the final cycle of a trim made with the
    gains scaled by trim_scales (kvi, kvp), measured with them scaled by
    measure_scales: the ring trimmed at one temperature end and run at the
    other."""
    trim_kvi, trim_kvp = trim_scales
    kvi, kvp = measure_scales
    trims = {f"drift_trim_m{m}": trim_case(m, 16, kvp_scale=trim_kvp, kvi_scale=trim_kvi) for m in model.moduli}
    records = model.run_many(trims)
    steps, figures = {}, {}
    for name, case in trims.items():
        m = case["m"]
        record = records[name]
        if int(record["cal_failed"][-1]):
            raise ModelError(f"{name}: calibration failed")
        low, high = final_cycle(update_codes(record))
        figures[f"drift_m{m}_pcode"] = int(record["pcode"][-1])
        figures[f"drift_m{m}_pcode_low"], figures[f"drift_m{m}_pcode_high"] = low, high
        for side, code in (("low", low), ("high", high)):
            steps[f"bw_drift_m{m}_{side}"] = dict(m=m, pcode=code, phase_step_ps=1000.0, t_bias=0.0, cycles=1024,
                                                  kvp_scale=kvp, kvi_scale=kvi)
    for name, record in model.run_many(steps).items():
        impulse = measure.step_transfer(record["offset_ps"], 1000.0)
        figures[f"{name}_mhz"] = measure.bandwidth_3db(impulse, model.fref)[0] / 1e6
    return figures, {}


def study_track(model, burst=TRACK_BURST):
    """Peak phase excursion of one isolated tracking pulse and of a burst of
    burst pulses at the logic's fastest rate, each sign, in lock at the
    preset point."""
    cases = {}
    for m in model.moduli:
        for sign, label in ((1, "up"), (-1, "down")):
            common = dict(m=m, phase_step_ps=0.0, t_bias=0.0, track_sign=sign, track_burst_cycle=TRACK_START,
                          track_spacing=TRACK_SPACING)
            cases[f"track_m{m}_{label}"] = dict(common, track_burst=1, cycles=TRACK_START + TRACK_TAIL)
            cases[f"track_burst_m{m}_{label}"] = dict(common, track_burst=burst,
                                                      cycles=TRACK_START + burst * TRACK_SPACING + TRACK_TAIL)
    records = model.run_many(cases)
    figures = {}
    for name, record in records.items():
        figures[f"{name}_ps"] = measure.burst_excursion(record["offset_ps"], TRACK_START)
        figures[f"{name}_vi_moved"] = float(record["vi"][-1] - record["vi"][TRACK_START])
    single = [f"{name}_ps" for name in records if not name.startswith("track_burst")]
    burst = [f"{name}_ps" for name in records if name.startswith("track_burst")]
    figures["track_phase_hit_ps"] = abs(measure.largest_magnitude(figures[key] for key in single))
    figures["track_burst_phase_ps"] = abs(measure.largest_magnitude(figures[key] for key in burst))
    return figures, records


def study_step(model):
    record = model.run("step", dict(m=8, pcode=16, band=8, vi0=0.85, phase_step_ps=1000.0, t_bias=0.0,
                                    cycles=400))
    settled = measure.settling(record["offset_ps"], 1.0 / model.fref)
    figures = {"step_offset_ps": settled["mean_ps"], "step_peak_to_peak_ps": settled["peak_to_peak_ps"],
               "step_settle_us": settled["settle_us"], "step_first_offset_ps": float(record["offset_ps"][0])}
    return figures, {"step": record}


def default_weight():
    text = (ROOT / "rtl" / "belq_logic.sv").read_text()
    match = re.search(r"WEIGHT_RESET\s*=\s*6'd(\d+)", text)
    if not match:
        raise ModelError("no WEIGHT_RESET in rtl/belq_logic.sv")
    return int(match.group(1))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise ModelError("matplotlib is not installed, so no figure can be drawn") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def caption(figure, command, params):
    run = "model, nominal parameters" if not params else "model, " + ", ".join(f"{k} = {v}" for k, v in params.items())
    figure.text(0.01, 0.01, f"{run}: python3 model/{command}", fontsize=6, color="0.3")


def plot_lock(traces, path, command, params):
    plt = pyplot()
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    for name in ("lock_m4", "lock_m8"):
        record = traces[name]
        axes[0].plot(record["time_ns"] / 1e3, record["offset_ps"], label=name, linewidth=0.8)
    calibrated = traces["lock_m8_calibrated"]
    undisplaced = (calibrated["dither"] == 0) | (calibrated["window_cycle"] % 2 == 1)
    axes[1].plot(calibrated["time_ns"][undisplaced] / 1e3, calibrated["offset_ps"][undisplaced],
                 linewidth=0.8, color="C2", label="lock_m8_calibrated, undisplaced edges")
    axes[2].plot(calibrated["time_ns"] / 1e3, calibrated["pcode"], linewidth=0.8, color="C2")
    axes[0].set_ylabel("offset (ps)")
    axes[1].set_ylabel("offset (ps)")
    axes[1].set_ylim(-600, 600)
    axes[2].set_ylabel("pcode")
    axes[2].set_xlabel("time after loop closing (us)")
    axes[0].legend(fontsize=7)
    axes[1].legend(fontsize=7)
    caption(figure, command, params)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_null(curves, path, command, params):
    plt = pyplot()
    figure, axes = plt.subplots(1, 4, figsize=(12.0, 3.4))
    codes = list(CODES)
    for label, curve in curves.items():
        if label.startswith("weight_sweep"):
            axes[3].step(range(64), curve, where="mid", label=label.replace("weight_sweep_", ""), linewidth=0.8)
        if not isinstance(curve, dict):
            continue
        axes[0].plot(codes, curve["adopted"], label=label, linewidth=0.8)
        axes[1].plot(codes, curve["specified"]["1.000"], label=label, linewidth=0.8)
        if "frequency" in curve:
            axes[2].plot(codes, curve["frequency"], label=label, linewidth=0.8)
    titles = ("s (x[j-3] - g x[j]), g default", "s (x[j] + g x[j-1]), g = 1", "frequency dither, s x[k-1]")
    for axis, title in zip(axes, titles):
        axis.axhline(0.0, color="0.5", linewidth=0.5)
        axis.set_title(title, fontsize=8)
        axis.set_xlabel("pcode")
    axes[0].set_ylabel("mean window sum")
    axes[0].legend(fontsize=5)
    axes[3].set_title("null at nominal gains against g", fontsize=8)
    axes[3].set_xlabel("g code (g = code / 32)")
    axes[3].set_ylabel("null pcode")
    axes[3].legend(fontsize=6)
    caption(figure, command, params)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_bandwidth(responses, figures, path, command, params, fref):
    plt = pyplot()
    frequency = np.linspace(0.05e6, 10e6, 400)
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.2), sharey=True)
    for axis, m in zip(axes, (4, 8)):
        for name in (f"bw_m{m}_c15", f"bw_m{m}_c16", f"bw_m{m}_c17", f"bw_trim_m{m}_p1_i1"):
            magnitude = measure.transfer_magnitude(responses[name], frequency, fref)
            label = name.replace(f"bw_m{m}_c", "pcode ").replace(f"bw_trim_m{m}_p1_i1",
                                                                 f"trimmed, pcode {figures[f'trim_m{m}_p1_i1_pcode']}")
            axis.semilogx(frequency / 1e6, 20 * np.log10(magnitude), label=label, linewidth=0.8)
        axis.axhline(-3.0, color="0.5", linewidth=0.5)
        axis.set_title(f"N = {2 * m}", fontsize=8)
        axis.set_xlabel("frequency (MHz)")
        axis.grid(True, which="both", linewidth=0.2)
    axes[0].set_ylabel("|H| (dB)")
    axes[0].set_ylim(-12, 3)
    axes[0].legend(fontsize=6)
    caption(figure, command, params)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_step(traces, path, command, params):
    plt = pyplot()
    record = traces["step"]
    time_us = record["time_ns"] / 1e3
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
    axes[0].plot(time_us, record["offset_ps"], linewidth=0.8)
    axes[0].set_ylabel("offset (ps)")
    axes[1].plot(time_us, record["vi"], label="vi", linewidth=0.8)
    axes[1].plot(time_us, record["vp"], label="vp", linewidth=0.8)
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time after loop closing (us)")
    axes[1].legend(fontsize=7)
    caption(figure, command, params)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="BELQ loop model studies")
    parser.add_argument("command", choices=("build", "lock", "null", "bandwidth", "spread", "drift", "track", "step"))
    parser.add_argument("--build", default=str(ROOT / "build" / "model"), help="Verilator build folder")
    parser.add_argument("--out", default=str(ROOT / "build" / "model_runs"), help="folder for cycle records")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="model parameter, passed to every run as a plusarg")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2), help="runs at once")
    parser.add_argument("--plot", metavar="DIR", help="write the study's figure into DIR")
    parser.add_argument("--fitted", action="store_true",
                        help="parameters fitted at a corner: no gain spreads around them")
    parser.add_argument("--m", type=int, action="append", choices=(4, 8),
                        help="modulus of the null and bandwidth studies (default 4 and 8)")
    parser.add_argument("--burst", type=int, default=TRACK_BURST,
                        help=f"pulses of the track study's burst (default {TRACK_BURST})")
    parser.add_argument("--trim-scales", type=float, nargs=2, metavar=("KVI", "KVP"),
                        help="gain scales of the trim (drift)")
    parser.add_argument("--measure-scales", type=float, nargs=2, metavar=("KVI", "KVP"),
                        help="gain scales of the bandwidth runs after the trim (drift)")
    args = parser.parse_args(argv)
    if args.burst < 1:
        parser.error(f"a burst of {args.burst} pulses")
    if args.command == "drift" and not (args.trim_scales and args.measure_scales):
        parser.error("drift needs --trim-scales and --measure-scales")
    for scale in (args.trim_scales or []) + (args.measure_scales or []):
        if not scale > 0:
            parser.error(f"gain scale {scale} is not positive")

    started = time.time()
    try:
        binary = build(args.build)
        built = resource.getrusage(resource.RUSAGE_CHILDREN)
        if args.command == "build":
            print(f"model = {binary}")
            print(f"cpu_s = {built.ru_utime + built.ru_stime:.2f}")
            return 0
        params = parse_params(args.param)
        model = Model(binary, args.out, params, args.jobs, args.fitted, args.m or (4, 8))
        command = " ".join(["run_model.py", args.command] + [f"--param {p}" for p in args.param])
        study = {"lock": study_lock, "null": study_null, "bandwidth": study_bandwidth, "spread": study_spread,
                 "drift": lambda model: study_drift(model, args.trim_scales, args.measure_scales),
                 "track": lambda model: study_track(model, args.burst), "step": study_step}
        figures, data = study[args.command](model)

        if args.plot:
            plot_dir = Path(args.plot)
            plot_dir.mkdir(parents=True, exist_ok=True)
            target = plot_dir / f"model_{args.command}.png"
            if args.command == "lock":
                plot_lock(data, target, command, params)
            elif args.command == "null":
                plot_null(data, target, command, params)
            elif args.command == "bandwidth":
                plot_bandwidth(data, figures, target, command, params, model.fref)
            elif args.command in ("spread", "drift", "track"):
                pass
            else:
                plot_step(data, target, command, params)
        summary = {"command": command, "figures": figures}
        if args.command == "null":
            summary["curves"] = data
        (Path(args.out) / f"{args.command}.json").write_text(json.dumps(summary, indent=1))
    except (ModelError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # CPU time of the study, the build excluded
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    study_cpu = (children.ru_utime + children.ru_stime - built.ru_utime - built.ru_stime
                 + own.ru_utime + own.ru_stime)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"build_cpu_s = {built.ru_utime + built.ru_stime:.2f}")
    print(f"cpu_s = {study_cpu:.2f}")
    print(f"wall_s = {time.time() - started:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
