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
import os
import re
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
VI_STEP = 0.05
VP_STEP = 0.1
SETTLE_US = 4.0
TRANSISTOR_CYCLES = 16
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
def preset_table(folder):
    """Every band at the preset vi and vp."""
    presets = [(band, VI_PRESET, VP_REST) for band in vco_sweep.BANDS]
    return {p: f for p, f, _, _ in vco_sweep.run_points(presets, folder, corner(), "ring_presets")}


def fit_ring(folder, target_mhz, table=None, vp_rest=VP_REST):
    """Band nearest the target at the preset, the vi that puts it on the target,
    and both gains at that vi with vp at its rest level. The tuning curve is
    convex, so the gains are taken at the operating point, not at the preset."""
    table = dict(table or preset_table(folder))
    band = vco_sweep.nearest_band(table, target_mhz)
    guess = table[(band, VI_PRESET, VP_REST)] * 1.3
    points = vco_sweep.gain_points(band)
    table.update({p: f for p, f, _, _ in vco_sweep.run_points(points, folder, corner(),
                                                                f"ring_{int(target_mhz)}_gain", first_guess=guess)})
    vi_lock = lock_voltage(table, band, target_mhz)
    vi, vp = round(vi_lock, 4), round(vp_rest, 4)
    around = [(band, round(vi - VI_STEP, 4), vp), (band, round(vi + VI_STEP, 4), vp),
              (band, vi, round(vp - VP_STEP, 4)), (band, vi, round(vp + VP_STEP, 4))]
    table.update({p: f for p, f, _, _ in vco_sweep.run_points(around, folder, corner(),
                                                                f"ring_{int(target_mhz)}_operating", first_guess=guess)})
    kv_i = vco_sweep.slope(table, band, around[0][1:], around[1][1:])
    kv_p = vco_sweep.slope(table, band, around[2][1:], around[3][1:])
    if kv_i <= 0 or kv_p <= 0:
        raise BenchError(f"band {band}: gains {kv_i:.1f} and {kv_p:.1f} MHz/V are not positive")
    return {"band": band, "f_preset_mhz": table[(band, VI_PRESET, VP_REST)], "kvi_mhz_per_v": kv_i,
            "kvp_mhz_per_v": kv_p, "vi_lock": vi_lock, "vp_rest": vp_rest, "target_mhz": target_mhz}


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


def fit_pumps(folder, vi):
    """Integral and proportional pump currents at the operating point."""
    integral = spice.run(BENCH / "tb_cp_int.spice", folder, corner(), {"vctl": f"{vi:.4f}"},
                         name="cp_int", require=("iup_ua", "idn_ua"))
    proportional = spice.run(BENCH / "tb_cp_prop.spice", folder, corner(), {"code": LOOP_PCODE},
                             name="cp_prop", require=("iup_ua", "idn_ua", "rp_kohm", "vmid_v"))
    return {
        "ii_ua":      (integral["iup_ua"] + integral["idn_ua"]) / 2,
        "ii_up_ua":   integral["iup_ua"],
        "ii_dn_ua":   integral["idn_ua"],
        "ip_unit_ua": (proportional["iup_ua"] + proportional["idn_ua"]) / 2 / LOOP_PCODE,
        "rp_kohm":    proportional["rp_kohm"],
        "vmid_v":     proportional["vmid_v"],
    }


def fit_detector(folder):
    """PFD reset pulse and reference buffer delay."""
    pfd = spice.run(BENCH / "tb_pfd.spice", folder, corner(), {"offset_ps": 0}, name="pfd",
                    require=("reset_ps",))
    buffer = spice.run(BENCH / "tb_ref_buffer.spice", folder, corner(), {}, name="ref_buffer",
                       require=("delay_rise_ps",))
    return {"reset_ps": pfd["reset_ps"], "ref_delay_ps": buffer["delay_rise_ps"]}


def model_parameters(fit):
    """Model parameters from the block fits. The model takes its gains at
    800 MHz and scales them with frequency, as the ring's do; the fitted gains
    are taken where the band runs at its target."""
    scale = 800.0 / fit["target_mhz"]
    return {
        "rp":            f"{fit['rp_kohm'] * 1e3:.6e}",
        "vmid":          f"{fit['vmid_v']:.5f}",
        "kvi":           f"{fit['kvi_mhz_per_v'] * 1e6 * scale:.6e}",
        "kvp":           f"{fit['kvp_mhz_per_v'] * 1e6 * scale:.6e}",
        "ii":            f"{fit['ii_ua'] * 1e-6:.6e}",
        "pump_mismatch": f"{(fit['ii_up_ua'] - fit['ii_dn_ua']) / fit['ii_ua']:.5f}",
        "ip_unit":       f"{fit['ip_unit_ua'] * 1e-6:.6e}",
        "t_reset":       f"{fit['reset_ps'] * 1e-12:.6e}",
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
    table = preset_table(folder / "ring")
    blocks = fit_pumps(folder / "pumps", VI_PRESET)
    blocks.update(fit_detector(folder / "detector"))
    for n in (8, 16):
        fit = fit_ring(folder / "ring", n * REFERENCE_HZ / 1e6, table, vp_rest=blocks["vmid_v"])
        fit.update(blocks)
        (folder / f"fit_n{n}.json").write_text(json.dumps(fit, indent=2))
        result = run_model("bandwidth", folder / f"model_n{n}", model_parameters(fit), ["--fitted"])
        key = f"bw_n{n}_mhz"
        if key not in result:
            raise BenchError(f"the model printed no {key}")
        figures[key] = result[key]
        figures[f"trim_pcode_n{n}"] = result[f"trim_m{n // 2}_p1_i1_pcode"]
        figures[f"bw_n{n}_pcode16_mhz"] = result[f"bw_m{n // 2}_c16_mhz"]
        figures[f"kvi_n{n}_mhz_per_v"] = fit["kvi_mhz_per_v"]
        figures[f"kvp_n{n}_mhz_per_v"] = fit["kvp_mhz_per_v"]
        figures[f"band_n{n}"] = fit["band"]
    figures.update({"ii_ua": blocks["ii_ua"], "ip_unit_ua": blocks["ip_unit_ua"], "reset_ps": blocks["reset_ps"]})
    figures["cpu_minutes"] = cpu_minutes()
    return figures


# ----------------------------------------------------------------------------
# Loop bench
# ----------------------------------------------------------------------------
RTL = ["belq_registers.sv", "belq_dither.sv", "belq_lms.sv", "belq_logic.sv", "belq_cosim.sv"]
LOGIC_INPUTS = "ref fb bb rst_n 0 0 0 0 0 0 0 0 0 0 0 0"
LOGIC_OUTPUTS = ("l_mod3 l_mod2 l_mod1 l_mod0 l_band3 l_band2 l_band1 l_band0 "
                 "l_pcode4 l_pcode3 l_pcode2 l_pcode1 l_pcode0 l_preset l_bias_en cal_failed")
SIGNALS = {"reference": "v(ref)", "feedback": "v(fb)", "ck_t": "v(ck_t)", "dqs_t": "v(dqs_t)",
           "ck_c": "v(ck_c)", "dqs_c": "v(dqs_c)", "supply": "i(vdd)"}


def build_logic(folder, band):
    """The logic as a d_cosim library, its registers preset to the loop's start.

    With --x-initial-edge the low rst_n at time zero is an edge, so the
    registers take their reset values at once instead of at the first
    reference edge."""
    build = folder / "cosim"
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir(parents=True)
    arguments = ["ngspice", "vlnggen", "--", "--x-initial-edge", "-GCONTROL_RESET=1", f"-GMODULUS_RESET={LOOP_M}",
                 f"-GBAND_RESET={band}"] + [str(ROOT / "rtl" / name) for name in RTL]
    result = subprocess.run(arguments, cwd=build, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (build / "vlnggen.log").write_text(result.stdout + result.stderr)
    library = build / ".so"
    if result.returncode != 0 or not library.is_file():
        raise BenchError(f"vlnggen failed, see {build / 'vlnggen.log'}")
    target = build / "belq_cosim.so"
    library.rename(target)
    return target


def logic_include(folder, library, vdd):
    """d_cosim and its bridges, with every bridge delay at 10 ps."""
    names = LOGIC_INPUTS.split()
    digital_in = " ".join(f"d_in{i}" for i in range(len(names)))
    digital_out = " ".join(f"d_out{i}" for i in range(len(LOGIC_OUTPUTS.split())))
    text = f"""* logic, generated by scripts/belq_bench.py
.model to_digital adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=10p fall_delay=10p)
.model to_analog  dac_bridge(out_low=0 out_high={vdd:.4f} t_rise=10p t_fall=10p)
.model logic      d_cosim(simulation="{library}" delay=10p)
vrst  rst_n  0  pwl(0 0 1n 0 1.1n {vdd:.4f})
abridge_in  [{LOGIC_INPUTS}] [{digital_in}] to_digital
alogic      [{digital_in}] [{digital_out}] logic
abridge_out [{digital_out}] [{LOGIC_OUTPUTS}] to_analog
rfail  cal_failed  0  1meg
"""
    path = folder / "logic.spice"
    path.write_text(text)
    return path


def preset_levels(folder, band, vdd):
    """The logic's outputs at their preset levels, for the preset phase alone."""
    if not 0 <= band <= 15:
        raise BenchError(f"band {band} is not a 4-bit code")
    bits = {f"l_band{i}": band >> i & 1 for i in range(4)}
    bits.update({f"l_pcode{i}": LOOP_PCODE >> i & 1 for i in range(5)})
    bits.update({f"l_mod{i}": LOOP_M >> i & 1 for i in range(4)})
    bits.update(l_preset=0, l_bias_en=1)
    lines = ["* preset logic levels, generated by scripts/belq_bench.py"]
    lines += [f"v{name}  {name}  0  {bit * vdd:.4f}" for name, bit in bits.items()]
    path = folder / "preset_levels.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# Nodes held by sources, and the oscillator model's phase, which its own
# circuit starts at zero: it moves by well under a femtosecond in the preset.
DRIVEN = re.compile(r"^(l_\w+|vdd|vtree|refsrc|fbsrc|ref_in|cal_failed|rst_n|dphi)$")


def read_raw_state(path):
    """Node values at the last point of an ASCII rawfile."""
    try:
        lines = Path(path).read_text().splitlines()
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + i].split()[1] for i in range(count)]
        rows = [line for line in lines[lines.index("Values:") + 1:] if line.strip()]
        if len(rows) != count * points:
            raise BenchError(f"{path}: {len(rows)} value lines for {points} points of {count} variables")
        last = rows[-count:]
        values = [float(last[0].split()[-1])] + [float(line.split()[0]) for line in last[1:]]
    except (StopIteration, ValueError, IndexError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: not an ASCII rawfile ({error})") from None
    return dict(zip(names, values))


def preset_state(folder, circuit, band, prefix, fit, vdd, params=None):
    """State of every node after a preset phase, the next feedback edge and the preset vi.

    The co-simulated logic settles its outputs only after the first time step,
    and the PFD's latches have several stable states with both inputs low, so
    the loop is not started from its own operating point. A first preset run
    with the codes held by sources and vi and vp held finds the feedback
    edges, and vi is corrected by the frequency error it shows, because the
    ring in the loop does not run exactly as on its own bench. A second run
    places the reference on the first feedback edge, so the PFD ends idle,
    and its last point is the loop's start."""
    folder.mkdir(parents=True, exist_ok=True)
    levels = preset_levels(folder, band, vdd)
    base = dict(params or {}, maxstep="25p")

    def held(name, vi):
        path = folder / f"held_{name}.spice"
        path.write_text(f"vheld_vi  {prefix}vi  0  {vi:.5f}\nvheld_vp  {prefix}vp  {prefix}vmid  0\n")
        return circuit + [levels, path]

    def free_run(name, vi):
        spice.run(BENCH / "tb_loop_preset.spice", folder / name, corner(),
                  dict(base, tref=1, tstop="70n", tsnap=0), held(name, vi), name="preset_free")
        columns = measure.read_wrdata(folder / name / "preset.txt")
        edges = measure.edge_times(measure.column(columns, "time"), measure.column(columns, "v(fb)"), vdd / 2)
        edges = edges[edges > 5e-9]
        if edges.size < 3:
            raise BenchError(f"fewer than three feedback edges in the free preset run, see {folder / name}")
        period = float(edges[2] - edges[1])
        return float(edges[1]), period, 2 * LOOP_M / period / 1e6 - 2 * LOOP_M * REFERENCE_HZ / 1e6

    # one secant step on the frequency error, because the tuning curve is convex
    vi_fit = fit["vi_lock"]
    _, _, error_fit = free_run("free", vi_fit)
    vi = vi_fit - error_fit / fit["kvi_mhz_per_v"]
    first, period, error_mhz = free_run("free_corrected", vi)
    if abs(error_mhz - error_fit) > 0.05:
        vi -= error_mhz * (vi - vi_fit) / (error_mhz - error_fit)
        first, period, error_mhz = free_run("free_final", vi)

    snapshot = first + 5e-9
    aligned = first - fit["ref_delay_ps"] * 1e-12 - 150e-12
    spice.run(BENCH / "tb_loop_preset.spice", folder / "aligned", corner(),
              dict(base, tref=f"{aligned:.6e}", tstop=f"{snapshot:.6e}", tsnap=f"{snapshot - 100e-12:.6e}"),
              held("aligned", vi), name="preset_aligned")
    state = read_raw_state(folder / "aligned" / "preset.raw")
    voltages = {}
    for name, value in state.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if match and not DRIVEN.search(match.group(1)):
            voltages[match.group(1)] = value
    if abs(voltages.get(f"{prefix}vi", 0.0) - vi) > 1e-3:
        raise BenchError(f"preset state has no vi at {vi:.4f} V, see {folder / 'aligned'}")
    lines = ["* preset state, generated by scripts/belq_bench.py"]
    lines += [f".ic v({node})={value:.6g}" for node, value in sorted(voltages.items())]
    path = folder / "preset_ic.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, first + period - snapshot, snapshot, vi, error_mhz


def transistor_run(folder, fit, vdd, cycles):
    """The whole transistor loop from its preset, feedback one step late."""
    library = build_logic(folder, fit["band"])
    circuit = [BENCH / "loop_circuit.spice", ROOT / "analog" / "belq_top.spice"]
    initial, t_feedback, _, vi, error_mhz = preset_state(folder / "preset", circuit, fit["band"], "xtop.", fit, vdd)
    includes = circuit + [logic_include(folder, library, vdd), initial]
    tref = t_feedback - STEP_PS * 1e-12 - fit["ref_delay_ps"] * 1e-12 - 150e-12
    tstop = tref + cycles / REFERENCE_HZ
    params = {"maxstep": "25p", "tref": f"{tref:.6e}", "tstop": f"{tstop:.6e}"}
    started = cpu_minutes()
    spice.run(BENCH / "tb_loop.spice", folder, corner(), params, includes, name="loop")
    return measure.read_wrdata(folder / "loop.txt"), cpu_minutes() - started, tstop, vi, error_mhz


def settling_run(folder, fit, vdd, tstop):
    """Detector, pumps and bias on transistors around the fitted oscillator model."""
    library = build_logic(folder, fit["band"])
    f_lock = 2 * LOOP_M * REFERENCE_HZ
    params = {"f_lock": f"{f_lock:.6e}",
              "kvi": f"{fit['kvi_mhz_per_v'] * 1e6:.6e}", "kvp": f"{fit['kvp_mhz_per_v'] * 1e6:.6e}",
              "vi_lock": f"{fit['vi_lock']:.5f}", "vp_rest": f"{fit['vp_rest']:.5f}", "n": 2 * LOOP_M,
              "phase0": 0}
    circuit = [BENCH / "settle_circuit.spice"]
    initial, t_feedback, snapshot, _, _ = preset_state(folder / "preset", circuit, fit["band"], "", fit, vdd, params)
    includes = circuit + [logic_include(folder, library, vdd), initial]
    tref = t_feedback - STEP_PS * 1e-12 - fit["ref_delay_ps"] * 1e-12 - 150e-12
    # the model's phase runs on from the preset state's time
    params.update(tref=f"{tref:.6e}", tstop=f"{tstop:.6e}", maxstep="200p",
                  phase0=f"{-f_lock * snapshot:.6f}")
    started = cpu_minutes()
    spice.run(BENCH / "tb_settle.spice", folder, corner(), params, includes, name="settle")
    return measure.read_wrdata(folder / "settle.txt"), cpu_minutes() - started


def offsets_ps(columns, vdd):
    time = measure.column(columns, "time")
    reference, offset = measure.paired_offsets(
        measure.edge_times(time, measure.column(columns, "v(ref)"), vdd / 2),
        measure.edge_times(time, measure.column(columns, "v(fb)"), vdd / 2), end=time[-1])
    return reference, offset * 1e12


def loop_bench(plot=None):
    folder = workdir("loop")
    vdd = spice.corner_vdd(corner())
    n = 2 * LOOP_M
    fit = fit_pumps(folder / "pumps", VI_PRESET)
    fit.update(fit_ring(folder / "ring", n * REFERENCE_HZ / 1e6, vp_rest=fit["vmid_v"]))
    fit.update(fit_detector(folder / "detector"))
    (folder / "fit.json").write_text(json.dumps(fit, indent=2))
    figures = {"fit_cpu_minutes": cpu_minutes(), "band": fit["band"], "vi_lock": fit["vi_lock"]}

    # run 1: settling, detector and pumps on transistors, oscillator model
    settle, settle_minutes = settling_run(folder / "settle", fit, vdd, SETTLE_US * 1e-6)
    settle_reference, settle_ps = offsets_ps(settle, vdd)
    figures["lock_residual_ps"] = measure.lock_residual_ps(settle_ps * 1e-12)
    figures["static_phase_error_ps"] = measure.static_phase_error_ps(settle_ps * 1e-12)
    figures["settle_vi_end"] = float(measure.column(settle, "v(vi)")[-1])
    figures["settle_cpu_minutes"] = settle_minutes

    # run 2: whole transistor loop, started in lock with a phase step
    columns, loop_minutes, tstop, vi, error_mhz = transistor_run(folder / "transistor", fit, vdd,
                                                                 TRANSISTOR_CYCLES)
    figures["preset_vi"] = vi
    figures["preset_error_mhz"] = error_mhz
    whole = measure.loop_figures(columns, n, SIGNALS, vdd)
    for name in ("count_error", "power_mw", "order_errors", "runt_pulses"):
        figures[name] = whole[name]
    reference, transistor_ps = offsets_ps(columns, vdd)
    figures["transistor_lock_residual_ps"] = whole["lock_residual_ps"]
    figures["transistor_cycles"] = len(transistor_ps)
    figures["loop_cpu_minutes"] = loop_minutes
    figures["loop_cpu_minutes_per_us"] = loop_minutes / (tstop * 1e6)

    # model from the same start
    model_folder = folder / "model"
    run_model("step", model_folder, dict(model_parameters(fit), vi0=f"{vi:.4f}",
                                         phase_step_ps=f"{transistor_ps[0]:.3f}",
                                         cycles=len(settle_ps) + 4))
    model_ps = read_model_offsets(model_folder / "step.csv")
    figures["step_error_pct"] = measure.step_error_pct(model_ps[:len(transistor_ps)], transistor_ps)
    figures["step_tau_ratio"] = measure.tau37_ratio(model_ps[:len(transistor_ps)], transistor_ps)[2]
    figures["first_offset_ps"] = transistor_ps[0]
    if plot:
        plot_lock(Path(plot), transistor_ps, settle_ps, model_ps, settle)
    figures["cpu_minutes"] = cpu_minutes()
    return figures


def read_model_offsets(path):
    import csv
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "offset_ps" not in rows[0]:
        raise BenchError(f"{path}: no offset_ps column")
    return [float(row["offset_ps"]) for row in rows]


def plot_lock(path, transistor_ps, settle_ps, model_ps, settle):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as error:
        raise BenchError(f"plot needs matplotlib: {error}") from None
    import numpy as np
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    axes[0].plot(np.arange(len(settle_ps)), settle_ps, "-", label="settling run", linewidth=0.8)
    axes[0].plot(np.arange(len(model_ps)), model_ps, "--", label="model", linewidth=0.8)
    axes[0].plot(np.arange(len(transistor_ps)), transistor_ps, "o", label="whole loop on transistors",
                 markersize=3)
    axes[0].set_ylabel("fb - ref at PFD (ps)")
    axes[0].legend(fontsize=8)
    axes[0].grid(alpha=0.3)
    time = measure.column(settle, "time")
    axes[1].plot(time * REFERENCE_HZ, measure.column(settle, "v(vi)"), label="vi", linewidth=0.8)
    axes[1].plot(time * REFERENCE_HZ, measure.column(settle, "v(vp)"), label="vp", linewidth=0.5)
    axes[1].set_xlabel("reference cycle")
    axes[1].set_ylabel("V")
    axes[1].legend(fontsize=8)
    axes[1].grid(alpha=0.3)
    figure.suptitle(f"BELQ lock from a 1 ns step, N = 16, {corner()}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=("model", "loop"))
    parser.add_argument("--plot", metavar="PNG", help="write the lock transient to this file")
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
