#!/usr/bin/env python3
# ============================================================================
# belq_bench.py               Block fits and closed-loop bench at a corner
# ============================================================================
"""BELQ loop bench at the corner in SIGNOFF_CORNER.

The block fits here also serve scripts/model_bench.py. `loop` fits what its
presets need, runs the settling run
and 16 cycles of the whole transistor loop with the logic co-simulated, and
compares their settling with the model's, and at tt checks the sign of the
LMS updates on transistors from both sides of the fitted model's null.
`loop-full` runs the whole transistor loop to lock. All print their figures as 'name = number' lines.
"""
import argparse
import concurrent.futures
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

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
VI_SLOPE_GUESS = 0.6
VI_CLOSE = 0.02
GUESS_MARGIN = 1.15
SETTLE_US = 3.0
FULL_US = 3.0
TRANSISTOR_CYCLES = 16
LOOP_M = 8
LOOP_PCODE = 16

# preset phase
PRESET_FIRST_NS = 120.0
PRESET_SETTLE_NS = 60.0
PRESET_MODEL_NS = (25.0, 70.0)
PRESET_RING_NS = 10.0
PRESET_CYCLES = 2
PRESET_RUNS = 5
ERROR_TARGET_PPM = 50.0
END_CYCLES = 4
PROBE_PERIODS = 8
SECANT_MIN_V = 1e-3
RING_START = 0.52
START_HOLD = 200e-12

# LMS sign: the pcode write lands on reference edge 2 of the run, the first
# after the logic's reset release, and the code moves after the first two
# valid windows on edges 98 and 130
LMS_CORNERS = ("tt",)
LMS_SIDE = 4
LMS_UPDATES = (98, 130)
LMS_FIRST_EDGE = 3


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


# ----------------------------------------------------------------------------
# Loop fits, only what the presets need
# ----------------------------------------------------------------------------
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


def fit_operating_point(folder, target_mhz, vp_rest=VP_REST):
    """Band, lock voltage and both ring gains where the loop runs.

    The band is the one nearest the target at the preset. Four points around
    the lock voltage that a typical tuning slope predicts, with vp at its
    rest level, give vi by a secant and both gains there. A guess that misses
    by more than VI_CLOSE is measured once more around the secant's vi."""
    band, table = nearest_band_search(folder, target_mhz)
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
            "ring_points": len(table)}


def fit_loop_pumps(folder, vi, code=LOOP_PCODE):
    """Both pumps' held currents, R_p and vmid from operating points."""
    result = spice.run(BENCH / "tb_loop_pumps.spice", folder, corner(), {"vctl": f"{vi:.4f}", "code": code},
                       name="loop_pumps", require=("iup_ua", "idn_ua", "prop_iup_ua", "prop_idn_ua",
                                                   "rp_kohm", "vmid_v"))
    if min(result["iup_ua"], result["idn_ua"], result["prop_iup_ua"], result["prop_idn_ua"]) <= 0:
        raise BenchError(f"pump currents not positive: {result}")
    return {
        "ii_ua":      (result["iup_ua"] + result["idn_ua"]) / 2,
        "ii_up_ua":   result["iup_ua"],
        "ii_dn_ua":   result["idn_ua"],
        "ip_unit_ua": (result["prop_iup_ua"] + result["prop_idn_ua"]) / 2 / code,
        "rp_kohm":    result["rp_kohm"],
        "vmid_v":     result["vmid_v"],
    }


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
# ----------------------------------------------------------------------------
# Loop bench
# ----------------------------------------------------------------------------
# every module of the logic, the d_cosim wrapper last
RTL = sorted(p.name for p in (ROOT / "rtl").glob("*.sv") if p.name != "belq_cosim.sv") + ["belq_cosim.sv"]
LOGIC_INPUTS = "ref fb bb rst_n 0 0 0 0 0 0 0 0 0 0 0 0"
LOGIC_OUTPUTS = ("l_lock l_loss l_mod3 l_mod2 l_mod1 l_mod0 l_band3 l_band2 l_band1 l_band0 "
                 "l_pcode4 l_pcode3 l_pcode2 l_pcode1 l_pcode0 l_preset l_bias_en cal_failed")
CONTROL_LOOP = 1
CONTROL_CALIBRATE = 13
SIGNALS = {"reference": "v(ref)", "feedback": "v(fb)", "ck_t": "v(ck_t)", "dqs_t": "v(dqs_t)",
           "ck_c": "v(ck_c)", "dqs_c": "v(dqs_c)", "supply": "i(vdd)"}


def build_logic(folder, band, control=CONTROL_LOOP):
    """The logic as a d_cosim library, its registers preset to the loop's start.

    With --x-initial-edge the low rst_n at time zero is an edge, so the
    registers take their reset values at once instead of at the first
    reference edge."""
    build = folder / "cosim"
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir(parents=True)
    arguments = ["ngspice", "vlnggen", "--", "--timing", "--x-initial-edge", f"-GCONTROL_RESET={control}",
                 f"-GMODULUS_RESET={LOOP_M}", f"-GBAND_RESET={band}"] + [str(ROOT / "rtl" / name) for name in RTL]
    result = subprocess.run(arguments, cwd=build, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (build / "vlnggen.log").write_text(result.stdout + result.stderr)
    library = build / ".so"
    if result.returncode != 0 or not library.is_file():
        raise BenchError(f"vlnggen failed, see {build / 'vlnggen.log'}")
    target = build / "belq_cosim.so"
    library.rename(target)
    return target


def logic_include(folder, library, vdd, write=None, start=None):
    """d_cosim and its bridges, with every bridge delay at 10 ps.

    write is an (address, data, until) register write: reg_we is held from
    time zero to until (s), so the first reference edge after the logic's
    reset takes it. start holds the outputs named in it at their bits until
    START_HOLD, because d_cosim drives zero at the operating point and for
    the first time step."""
    inputs = LOGIC_INPUTS
    sources = ""
    if write is not None:
        address, data, until = write
        if not (0 <= address <= 7 and 0 <= data <= 255 and until > 0):
            raise BenchError(f"register write {write} out of range")
        bits = [("reg_we", None)] + [(f"reg_a{i}", address >> i & 1) for i in (2, 1, 0)]
        bits += [(f"reg_d{i}", data >> i & 1) for i in range(7, -1, -1)]
        inputs = "ref fb bb rst_n " + " ".join(name for name, _ in bits)
        lines = [f"vreg_we  reg_we  0  pwl(0 {vdd:.4f} {until:.6e} {vdd:.4f} {until + 100e-12:.6e} 0)"]
        lines += [f"v{name}  {name}  0  {bit * vdd:.4f}" for name, bit in bits[1:]]
        sources = "\n".join(lines) + "\n"
    names = inputs.split()
    digital_in = " ".join(f"d_in{i}" for i in range(len(names)))
    digital_out = " ".join(f"d_out{i}" for i in range(len(LOGIC_OUTPUTS.split())))
    start = start or {}
    unknown = set(start) - set(LOGIC_OUTPUTS.split())
    if unknown:
        raise BenchError(f"no logic output {', '.join(sorted(unknown))}")
    outputs = " ".join(f"{name}_cosim" if name in start else name for name in LOGIC_OUTPUTS.split())
    holds = "".join(f"bhold_{name}  {name}  0  v = time < {START_HOLD:.3e} ? {bit * vdd:.4f} : v({name}_cosim)\n"
                    for name, bit in start.items())
    text = f"""* logic, generated by scripts/belq_bench.py
.model to_digital adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=10p fall_delay=10p)
.model to_analog  dac_bridge(out_low=0 out_high={vdd:.4f} t_rise=10p t_fall=10p)
.model logic      d_cosim(simulation="{library}" delay=10p)
vrst  rst_n  0  pwl(0 0 1n 0 1.1n {vdd:.4f})
{sources}abridge_in  [{inputs}] [{digital_in}] to_digital
alogic      [{digital_in}] [{digital_out}] logic
abridge_out [{digital_out}] [{outputs}] to_analog
{holds}rfail  cal_failed  0  1meg
rlock  l_lock      0  1meg
rloss  l_loss      0  1meg
"""
    path = folder / "logic.spice"
    path.write_text(text)
    return path


def modulus_latch(folder, m=None):
    """Latches of the settling circuit's divider model, starting at modulus m."""
    m = LOOP_M if m is None else m
    if not 3 <= m <= 9:
        raise BenchError(f"modulus {m} is outside 3 to 9")
    lines = ["* modulus latches, generated by scripts/belq_bench.py"]
    lines += [f"alatch{i}  dmod{i}  dfb  null null  qmod{i}  null  modulus_{'one' if m >> i & 1 else 'zero'}"
              for i in (3, 2, 1, 0)]
    path = folder / "modulus_latch.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def preset_bits(band, pcode=LOOP_PCODE):
    """The logic's outputs at the loop's preset, by node, as bits."""
    if not 0 <= band <= 15:
        raise BenchError(f"band {band} is not a 4-bit code")
    if not 0 <= pcode <= 31:
        raise BenchError(f"pcode {pcode} is not a 5-bit code")
    bits = {f"l_band{i}": band >> i & 1 for i in range(4)}
    bits.update({f"l_pcode{i}": pcode >> i & 1 for i in range(5)})
    bits.update({f"l_mod{i}": LOOP_M >> i & 1 for i in range(4)})
    bits.update(l_preset=0, l_bias_en=1)
    return bits


def preset_levels(folder, band, vdd, pcode=LOOP_PCODE):
    """The logic's outputs at their preset levels, for the preset phase alone."""
    lines = ["* preset logic levels, generated by scripts/belq_bench.py"]
    lines += [f"v{name}  {name}  0  {bit * vdd:.4f}" for name, bit in preset_bits(band, pcode).items()]
    path = folder / "preset_levels.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# Nodes held by sources or by the divider model's bridges. The oscillator
# model's phases restart at zero in every run, and the runner carries them on
# through phase0.
DRIVEN = re.compile(r"^(l_\w+|vdd|vtree|refsrc|fbsrc|ref_in|cal_failed|rst_n|reg_\w+|dphi|dpsi|held\d)$")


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


# A circuit node may stand this far outside the supply in a preset state
# (V); the kit's MOSFET models have internal nodes (with '#' in their names)
# that are not judged.
RAIL_MARGIN_V = 0.5


def state_ic(raw, path, vi_node, vi, vdd, heading, vi_tolerance=1e-3, margin=RAIL_MARGIN_V, error=BenchError):
    """Initial conditions at path from the last point of a rawfile, with vi
    within vi_tolerance of its source and every circuit node within margin
    of the supply. Returns the path and the whole state."""
    state = read_raw_state(raw)
    voltages = {}
    for name, value in state.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        # ngspice takes no initial condition on the models' internal nodes.
        if match and not DRIVEN.search(match.group(1)) and "#" not in match.group(1):
            voltages[match.group(1)] = value
    found = voltages.get(vi_node)
    if found is None or abs(found - vi) > vi_tolerance:
        raise error(f"{heading} has no vi at {vi:.4f} V: vi ends at {found} V, see {Path(raw).parent}")
    outside = sorted(node for node, value in voltages.items() if not -margin <= value <= vdd + margin)
    if outside:
        shown = ", ".join(f"{node} at {voltages[node]:.3g} V" for node in outside[:4])
        raise error(f"{heading} has {len(outside)} node(s) outside the supply ({shown}), see {Path(raw).parent}")
    lines = [f"* {heading}, generated from {Path(raw).name}"]
    lines += [f".ic v({node})={value:.6g}" for node, value in sorted(voltages.items())]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path), state


def write_state(folder, raw, prefix, vi, vdd):
    """Initial conditions from the last point of a preset run."""
    return state_ic(raw, Path(folder) / "preset_ic.spice", f"{prefix}vi", vi, vdd, "preset state")


class Preset:
    """Loop start from a preset phase: initial conditions, the first feedback
    edge after time zero (s), the preset's length (s) and its oscillator
    phase (cycles), vi, and the ring's frequency error (ppm) in each run."""

    def __init__(self, initial, t_feedback, elapsed, phase, vi, runs):
        self.initial = initial
        self.t_feedback = t_feedback
        self.elapsed = elapsed
        self.phase = phase
        self.vi = vi
        self.runs = runs

    @property
    def error_ppm(self):
        return self.runs[-1]["error_ppm"]


def next_slope(runs, kvi_ppm_per_v):
    """Frequency error against vi (ppm/V): a secant from the last run to the
    latest one at least SECANT_MIN_V away, else the fitted gain.

    Over a fraction of a millivolt the runs' own drift sets the secant: on the
    extracted ring at tt two runs 0.2 mV apart gave 1.5 times the fitted gain,
    and the probe then took back only two thirds of its error."""
    vi, error = runs[-1]["vi"], runs[-1]["error_ppm"]
    others = [r for r in runs[:-1] if abs(r["vi"] - vi) >= SECANT_MIN_V]
    slope = kvi_ppm_per_v
    if others and others[-1]["error_ppm"] != error:
        slope = (error - others[-1]["error_ppm"]) / (vi - others[-1]["vi"])
    if slope <= 0:
        raise BenchError(f"the ring's frequency error does not rise with vi: {runs}")
    return slope


def next_vi(runs, kvi_ppm_per_v):
    """vi that nulls the last run's frequency error."""
    return runs[-1]["vi"] - runs[-1]["error_ppm"] / next_slope(runs, kvi_ppm_per_v)


def pfd_start(folder, prefix, ring=False):
    """The first preset run's start for the PFD's reset ramp, at the supply,
    and with ring the eight ring nodes at their symmetric operating point.

    From the operating point alone the ramp's two nodes could settle at some
    14 V and -4 V, a solution that exists only because the kit's xhigh_po
    model turns its resistance negative at large voltage across it; the PFD
    then never reset (at tt with pcode 19 in the LMS sign runs).

    The ring has no stable operating point, only the one with all eight nodes
    equal. With the extracted ring and the output buffer of commit 7eef584 at
    ff, gmin and source stepping both failed to find it and the transient
    operating point ran for over 25 CPU minutes; held at 0.52 vdd (0.517 vdd
    at ff, 0.98 V) for the operating point, gmin stepping finds the rest."""
    lines = ["* first preset start, generated by scripts/belq_bench.py",
             f".ic v({prefix}xpfd.reset_slow)={{vdd}} v({prefix}xpfd.reset_tail)={{vdd}}"]
    if ring:
        lines.append(".ic " + " ".join(f"v({prefix}p{k})={{{RING_START}*vdd}}" for k in range(8)))
    path = Path(folder) / "pfd_start.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def preset_state(folder, circuit, band, prefix, fit, vdd, params=None, deck="tb_loop_preset.spice",
                 ring=("v(ck_t)", 1), pcode=LOOP_PCODE, first=(PRESET_SETTLE_NS, PRESET_FIRST_NS),
                 transistor_ring=True):
    """The loop's start from a preset phase.

    The co-simulated logic settles its outputs only after the first time step,
    and the PFD's latches have several stable states with both inputs low, so
    the loop is not started from its own operating point. The logic's outputs
    are held by sources, and vi and vp are held. A first run from the
    operating point lets the ring settle, and each later run carries on from
    the last state of the run before with vi corrected by the ring's frequency
    error at the run's end. The error comes from a straight line through the
    ring periods from tsnap on, because the ring's frequency can still drift
    there. From the second run on, the reference is placed on the feedback
    edges, so that the PFD ends idle, and the last point of the first such
    run within ERROR_TARGET_PPM starts the loop.

    ring names the column whose rising edges give the ring frequency and the
    ring cycles that each of its edges stands for, first the window of the
    first run (ns), and transistor_ring whether the circuit holds the ring
    core as transistors."""
    folder.mkdir(parents=True, exist_ok=True)
    levels = preset_levels(folder, band, vdd, pcode)
    n = 2 * LOOP_M
    target_hz = n * REFERENCE_HZ
    kvi_ppm_per_v = fit["kvi_mhz_per_v"] * 1e6 / target_hz * 1e6
    column_name, ring_cycles = ring
    vi = fit["vi_lock"]
    initial, elapsed, phase, t_feedback, runs = None, 0.0, 0.0, None, []

    for index in range(PRESET_RUNS):
        run_folder = folder / f"free{index}"
        run_folder.mkdir(parents=True, exist_ok=True)
        held = run_folder / "held.spice"
        held.write_text(f"vheld_vi  {prefix}vi  0  {vi:.5f}\nvheld_vp  {prefix}vp  {prefix}vmid  0\n")
        run_params = dict(params or {}, maxstep="25p")
        if "phase0" in run_params:
            run_params["phase0"] = f"{-phase:.6f}"
        if initial is None:
            tref, tsnap, tstop = 1.0, first[0] * 1e-9, first[1] * 1e-9
        else:
            period = n / (target_hz * (1 + runs[-1]["error_ppm"] * 1e-6))
            tref = t_feedback - fit["ref_delay_ps"] * 1e-12 - 150e-12
            tsnap = PRESET_RING_NS * 1e-9
            tstop = t_feedback + (PRESET_CYCLES - 1) * period + 5e-9
        run_params.update(tref=f"{tref:.6e}", tstop=f"{tstop:.6e}", tsnap=f"{tsnap:.6e}",
                          tprint=f"{(tstop - tsnap) / 2:.6e}")
        includes = circuit + [levels, held] + ([initial] if initial else [pfd_start(folder, prefix, transistor_ring)])
        spice.run(BENCH / deck, run_folder, corner(), run_params, includes, name="preset")

        # ring frequency over the window, and the next feedback edge
        columns = measure.read_wrdata(run_folder / "preset.txt")
        time = measure.column(columns, "time")
        ring_edges = measure.edge_times(time, measure.column(columns, column_name), vdd / 2)
        periods = max(1, measure.MINIMUM_PERIODS // ring_cycles)
        mean_hz = measure.mean_frequency_hz(ring_edges, tsnap, tstop, periods) * ring_cycles
        ring_hz, drift = mean_hz, 0.0
        if ring_cycles == 1:
            ring_hz, drift = measure.frequency_at(ring_edges, tstop, tsnap, tstop, periods)
        feedback = measure.edge_times(time, measure.column(columns, "v(fb)"), vdd / 2)
        period = n / ring_hz
        if feedback[-1] < tstop - 1.5 * period:
            raise BenchError(f"no feedback edge in the last feedback period of {run_folder}")
        t_feedback = float(feedback[-1]) + period - tstop
        while t_feedback < PRESET_RING_NS * 1e-9 + 2e-9:
            t_feedback += period
        initial, state = write_state(run_folder, run_folder / "preset.raw", prefix, vi, vdd)
        elapsed += tstop
        phase += target_hz * tstop + state.get("v(dphi)", 0.0)
        runs.append({"vi": vi, "error_ppm": (ring_hz / target_hz - 1) * 1e6,
                     "mean_error_ppm": (mean_hz / target_hz - 1) * 1e6,
                     "drift_ppm_per_ns": drift / target_hz * 1e6 * 1e-9, "stop_ns": tstop * 1e9})
        if index > 0 and abs(runs[-1]["error_ppm"]) < ERROR_TARGET_PPM:
            break
        if index < PRESET_RUNS - 1:
            vi = next_vi(runs, kvi_ppm_per_v)

    (folder / "preset_runs.json").write_text(json.dumps(runs, indent=2))
    return Preset(initial, t_feedback, elapsed, phase, vi, runs)


def probe_vi(folder, circuit, logic, preset, fit, vdd):
    """vi for the loop run's start, corrected by the ring's frequency error in
    a short probe from the preset's state with the co-simulated logic.

    The logic makes ngspice take shorter steps than the preset runs, which
    moves the ring's frequency by about 0.1% at 25 ps steps, and a preset run
    that includes the logic leaves a state from which the ring restarts about
    12% fast. The probe runs the loop deck with vi and vp held and the
    reference off up to the next feedback edge."""
    folder.mkdir(parents=True, exist_ok=True)
    held = folder / "held.spice"
    held.write_text(f"vheld_vi  xtop.vi  0  {preset.vi:.5f}\nvheld_vp  xtop.vp  xtop.vmid  0\n")
    tstop = preset.t_feedback - 0.5e-9
    spice.run(BENCH / "tb_loop_preset.spice", folder, corner(),
              {"maxstep": "25p", "tref": 1.0, "tstop": f"{tstop:.6e}", "tsnap": 0, "tprint": f"{tstop / 2:.6e}"},
              circuit + [logic, held, preset.initial], name="preset")
    columns = measure.read_wrdata(folder / "preset.txt")
    edges = measure.edge_times(measure.column(columns, "time"), measure.column(columns, "v(ck_t)"), vdd / 2)
    error_ppm = (measure.mean_frequency_hz(edges, 1e-9, tstop, PROBE_PERIODS) / (2 * LOOP_M * REFERENCE_HZ) - 1) * 1e6
    slope = fit["kvi_mhz_per_v"] / (2 * LOOP_M * REFERENCE_HZ / 1e6) * 1e6
    if len(preset.runs) > 1:
        slope = next_slope(preset.runs, slope)
    return preset.vi - error_ppm / slope, error_ppm


def start_error_ppm(columns, vdd, before):
    """The ring's frequency error (ppm) over its periods in the loop run from
    1 ns to before (s), the first reference edge at the PFD."""
    edges = measure.edge_times(measure.column(columns, "time"), measure.column(columns, "v(ck_t)"), vdd / 2)
    frequency = measure.mean_frequency_hz(edges, 1e-9, before, PROBE_PERIODS)
    return (frequency / (2 * LOOP_M * REFERENCE_HZ) - 1) * 1e6


def transistor_run(folder, fit, vdd, cycles, step_ps=STEP_PS, maxstep="25p", deck="tb_loop.spice"):
    """The whole transistor loop from its preset, feedback step_ps late.
    Returns the run's columns, its CPU minutes, its end, the preset, the vi
    it starts from and the probe's frequency error."""
    library = build_logic(folder, fit["band"])
    circuit = [BENCH / "loop_circuit.spice", ROOT / "analog" / "belq_top.spice"]
    preset = preset_state(folder / "preset", circuit, fit["band"], "xtop.", fit, vdd)
    logic = logic_include(folder, library, vdd, start=preset_bits(fit["band"]))
    vi, probe_ppm = probe_vi(folder / "probe", circuit, logic, preset, fit, vdd)

    # the preset's state with vi moved by the probe's error
    initial = folder / "loop_ic.spice"
    lines = preset.initial.read_text().splitlines()
    lines = [f".ic v(xtop.vi)={vi:.6g}" if line.startswith(".ic v(xtop.vi)=") else line for line in lines]
    initial.write_text("\n".join(lines) + "\n")

    includes = circuit + [logic, initial]
    tref = preset.t_feedback - step_ps * 1e-12 - fit["ref_delay_ps"] * 1e-12 - 150e-12
    tstop = tref + cycles / REFERENCE_HZ
    params = {"maxstep": maxstep, "tref": f"{tref:.6e}", "tstop": f"{tstop:.6e}"}
    run = spice.run(BENCH / deck, folder, corner(), params, includes, name="loop", timeout=6 * 3600)
    return measure.read_wrdata(folder / "loop.txt"), run.cpu_minutes, tstop, preset, vi, probe_ppm


def settle_params(fit):
    f_lock = 2 * LOOP_M * REFERENCE_HZ
    return {"f_lock": f"{f_lock:.6e}",
            "kvi": f"{fit['kvi_mhz_per_v'] * 1e6:.6e}", "kvp": f"{fit['kvp_mhz_per_v'] * 1e6:.6e}",
            "vi_lock": f"{fit['vi_lock']:.5f}", "vp_rest": f"{fit['vp_rest']:.5f}", "n": 2 * LOOP_M,
            "phase0": 0}


def settling_run(folder, fit, vdd, tstop=None, cycles=None, step_ps=STEP_PS, pcode=LOOP_PCODE,
                 control=CONTROL_LOOP, write=None):
    """Detector, pumps and bias on transistors around the fitted oscillator
    model, feedback step_ps late. The run ends at tstop (s) or after cycles
    reference cycles. write (address, data, edge) is a register write taken
    at reference edge edge of the run, the first being 0."""
    library = build_logic(folder, fit["band"], control)
    params = settle_params(fit)
    circuit = [BENCH / "settle_circuit.spice", modulus_latch(folder)]
    preset = preset_state(folder / "preset", circuit, fit["band"], "", fit, vdd, params,
                          deck="tb_settle_preset.spice", ring=("v(fb)", 2 * LOOP_M), pcode=pcode,
                          first=PRESET_MODEL_NS, transistor_ring=False)
    tref = preset.t_feedback - step_ps * 1e-12 - fit["ref_delay_ps"] * 1e-12 - 150e-12
    if write is not None:
        write = (write[0], write[1], tref + (write[2] + 0.5) / REFERENCE_HZ)
    includes = circuit + [logic_include(folder, library, vdd, write, preset_bits(fit["band"], pcode)), preset.initial]
    if tstop is None:
        tstop = tref + cycles / REFERENCE_HZ
    params.update(tref=f"{tref:.6e}", tstop=f"{tstop:.6e}", maxstep="200p", phase0=f"{-preset.phase:.6f}")
    run = spice.run(BENCH / "tb_settle.spice", folder, corner(), params, includes, name="settle", timeout=6 * 3600)
    return measure.read_wrdata(folder / "settle.txt"), run.cpu_minutes, preset


def offsets_ps(columns, vdd):
    time = measure.column(columns, "time")
    reference, offset = measure.paired_offsets(
        measure.edge_times(time, measure.column(columns, "v(ref)"), vdd / 2),
        measure.edge_times(time, measure.column(columns, "v(fb)"), vdd / 2), end=time[-1])
    return reference, offset * 1e12


def end_error_ppm(columns, reference, fit, vi_start, vdd, cycles=END_CYCLES, prefix="xtop."):
    """The ring's free-running frequency error over the last cycles reference
    cycles (ppm): its mean frequency from ck_t edges, less the fitted gains
    times the mean moves of vi and vp from vi_start and from vp at the run's
    start, over N f_ref. Also returns the mean frequency error itself."""
    if len(reference) < cycles + 1:
        raise BenchError(f"{len(reference)} reference cycles, {cycles + 1} needed for the end error")
    time = measure.column(columns, "time")
    start, stop = float(reference[-cycles - 1]), float(reference[-1])
    ring_hz = measure.mean_frequency_hz(measure.edge_times(time, measure.column(columns, "v(ck_t)"), vdd / 2),
                                        start, stop)
    vi = measure.window_mean(time, measure.column(columns, f"v({prefix}vi)"), start, stop)
    vp_column = measure.column(columns, f"v({prefix}vp)")
    vp = measure.window_mean(time, vp_column, start, stop) - vp_column[0]
    target_hz = 2 * LOOP_M * REFERENCE_HZ
    control_hz = fit["kvi_mhz_per_v"] * 1e6 * (vi - vi_start) + fit["kvp_mhz_per_v"] * 1e6 * vp
    return ((ring_hz - control_hz) / target_hz - 1) * 1e6, (ring_hz / target_hz - 1) * 1e6


def model_step(folder, fit, vi, first_offset_ps, cycles, error_ppm=0.0):
    """Model offsets (ps) from the same first offset, with the ring's
    frequency at vi off N f_ref by error_ppm, as on transistors."""
    fvco = 2 * LOOP_M * REFERENCE_HZ * (1 + error_ppm * 1e-6)
    params = dict(model_parameters(fit), vi0=f"{vi:.5f}", phase_step_ps=f"{first_offset_ps:.3f}",
                  cycles=cycles, fvco=f"{fvco:.9e}")
    run_model("step", folder, params)
    return read_model_offsets(folder / "step.csv")


def loop_fit(folder):
    """What the loop's presets and model need, at the corner."""
    target_mhz = 2 * LOOP_M * REFERENCE_HZ / 1e6
    fit = {}
    fit.update(fit_loop_pumps(folder / "pumps", VI_PRESET))
    fit.update(fit_operating_point(folder / "ring", target_mhz, vp_rest=fit["vmid_v"]))
    fit.update(fit_detector(folder / "detector"))
    (folder / "fit.json").write_text(json.dumps(fit, indent=2))
    return fit


def loop_bench(plot=None):
    folder = workdir("loop")
    vdd = spice.corner_vdd(corner())
    n = 2 * LOOP_M
    started = cpu_minutes()
    fit = loop_fit(folder)
    figures = {"band": fit["band"], "vi_lock": fit["vi_lock"], "kvi_mhz_per_v": fit["kvi_mhz_per_v"],
               "kvp_mhz_per_v": fit["kvp_mhz_per_v"], "ring_points": fit["ring_points"],
               "fit_cpu_minutes": cpu_minutes() - started}

    # The settling run, the whole transistor run and the LMS sign runs share
    # only the fit, so they go at once, each ngspice on one thread.
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        settling = pool.submit(settling_run, folder / "settle", fit, vdd, tstop=SETTLE_US * 1e-6)
        whole_run = pool.submit(transistor_run, folder / "transistor", fit, vdd, TRANSISTOR_CYCLES)
        lms = pool.submit(lms_sign, folder / "lms", fit, vdd) if corner() in LMS_CORNERS else None

    # run 1: settling, detector and pumps on transistors, oscillator model
    settle, settle_minutes, _ = settling.result()
    _, settle_ps = offsets_ps(settle, vdd)
    figures["lock_residual_ps"] = measure.lock_residual_ps(settle_ps * 1e-12)
    figures["static_phase_error_ps"] = measure.static_phase_error_ps(settle_ps * 1e-12)
    figures["settle_vi_end"] = float(measure.column(settle, "v(vi)")[-1])
    figures["settle_cpu_minutes"] = settle_minutes

    # run 2: whole transistor loop, started in lock with a phase step
    columns, loop_minutes, tstop, preset, vi, probe_ppm = whole_run.result()
    whole = measure.loop_figures(columns, n, SIGNALS, vdd)
    for name in ("count_error", "power_mw", "order_errors", "runt_pulses"):
        figures[name] = whole[name]
    reference, transistor_ps = offsets_ps(columns, vdd)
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
    figures["transistor_cpu_minutes_per_us"] = loop_minutes / (tstop * 1e6)

    # model from the same start, its ring off by the same error
    model_ps = model_step(folder / "model", fit, vi, transistor_ps[0], len(settle_ps) + 4, start_ppm)
    figures["step_error_pct"] = measure.step_error_pct(model_ps[:len(transistor_ps)], transistor_ps)
    figures["step_tau_ratio"] = measure.tau37_ratio(model_ps[:len(transistor_ps)], transistor_ps)[2]
    figures["first_offset_ps"] = transistor_ps[0]
    figures["transistor_min_offset_ps"] = float(min(transistor_ps))
    figures["model_min_offset_ps"] = float(min(model_ps[:len(transistor_ps)]))

    # LMS sign on transistors, typical corner only
    if lms is not None:
        figures.update(lms.result())
    else:
        print(f"note: LMS sign check not run at {corner()}, it runs at {', '.join(LMS_CORNERS)} only")
    if plot:
        plot_lock(Path(plot), transistor_ps, settle_ps, model_ps, settle)
    figures["cpu_minutes"] = cpu_minutes()
    return figures


# ----------------------------------------------------------------------------
# LMS sign on transistors
# ----------------------------------------------------------------------------
def model_null(folder, fit):
    """The calibration null at N = 16 of the model fitted at the corner."""
    result = run_model("null", folder, model_parameters(fit), ["--fitted"])
    key = f"null_n{2 * LOOP_M}_kvp1_kvi1"
    if result.get(f"{key}_crossings") != 1 or f"{key}_code" not in result:
        raise BenchError(f"the fitted model has no single null at N = {2 * LOOP_M}, see {folder}")
    return int(result[f"{key}_code"])


def codes_at(columns, times, vdd):
    """pcode from the logic's outputs at each time."""
    time = measure.column(columns, "time")
    bits = [measure.column(columns, f"v(l_pcode{i})") for i in range(5)]
    codes = []
    for t in times:
        if not time[0] <= t <= time[-1]:
            raise BenchError(f"no pcode at {t:.4g} s, the run spans {time[0]:.4g} to {time[-1]:.4g} s")
        codes.append(sum(int(np.interp(t, time, bit) > vdd / 2) << i for i, bit in enumerate(bits)))
    return codes


def update_errors(codes, null, updates=LMS_UPDATES, first=LMS_FIRST_EDGE):
    """Window ends at which the code does not step by one toward the null,
    and code changes at any other edge. codes[k] is the code after reference
    edge k, from edge first on."""
    errors = 0
    for k in range(first + 1, len(codes)):
        before, after = codes[k - 1], codes[k]
        if k in updates:
            toward = 1 if before < null else -1 if before > null else 0
            errors += int(toward == 0 or after - before != toward)
        else:
            errors += int(after != before)
    missing = [k for k in updates if k >= len(codes)]
    return errors + len(missing)


def lms_sign(folder, fit, vdd):
    """Code steps from four codes either side of the model's null, with the
    dither and LMS on, in the settling run's form."""
    null = model_null(folder / "null", fit)
    figures = {"lms_null_code": null}
    errors = 0
    for side, offset in (("above", LMS_SIDE), ("below", -LMS_SIDE)):
        start = null + offset
        if not 6 <= start <= 31:
            raise BenchError(f"start code {start} is outside the LMS range")
        last = max(LMS_UPDATES) + 1
        columns, minutes, _ = settling_run(folder / side, fit, vdd, cycles=last + 0.75, step_ps=0.0, pcode=start,
                                           control=CONTROL_CALIBRATE, write=(3, start, LMS_FIRST_EDGE - 1))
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
    figures["lms_sign_errors"] = errors
    return figures


def read_model_offsets(path):
    import csv
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "offset_ps" not in rows[0]:
        raise BenchError(f"{path}: no offset_ps column")
    return [float(row["offset_ps"]) for row in rows]


def pyplot():
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as error:
        raise BenchError(f"plot needs matplotlib: {error}") from None
    return plt


def plot_offsets(path, title, series, columns, prefix=""):
    """Offsets at the PFD (series of (label, offsets, style)) over vi and vp
    of columns, against the reference cycle."""
    plt = pyplot()
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for label, offsets, style in series:
        axes[0].plot(np.arange(len(offsets)), offsets, style, label=label, linewidth=0.8, markersize=3)
    axes[0].set_ylabel("fb - ref at PFD (ps)")
    axes[0].legend(fontsize=8)
    axes[0].grid(alpha=0.3)
    time = measure.column(columns, "time")
    axes[1].plot(time * REFERENCE_HZ, measure.column(columns, f"v({prefix}vi)"), label="vi", linewidth=0.8)
    axes[1].plot(time * REFERENCE_HZ, measure.column(columns, f"v({prefix}vp)"), label="vp", linewidth=0.4)
    axes[1].set_xlabel("reference cycle")
    axes[1].set_ylabel("V")
    axes[1].legend(fontsize=8)
    axes[1].grid(alpha=0.3)
    figure.suptitle(f"{title}, N = {2 * LOOP_M}, {corner()}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_lock(path, transistor_ps, settle_ps, model_ps, settle):
    plot_offsets(path, "BELQ lock from a 1 ns step",
                 [("settling run", settle_ps, "-"), ("model", model_ps, "--"),
                  ("whole loop on transistors", transistor_ps, "o")], settle)


def plot_full(path, transistor_ps, model_ps, columns):
    plot_offsets(path, "BELQ whole transistor loop to lock from a 1 ns step",
                 [("model", model_ps, "-"), ("whole loop on transistors", transistor_ps, ".")],
                 columns, prefix="xtop.")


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
        columns, minutes, tstop, _, vi, _ = transistor_run(folder / "transistor", fit, vdd,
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


# What a bench's run can raise, which it reports as its error.
BENCH_ERRORS = (BenchError, spice.SimulationError, measure.MeasureError, vco_sweep.SweepError,
                subprocess.TimeoutExpired, OSError)


def report(bench, errors=()):
    """Runs bench and prints its figures as 'name = number' lines, or its
    error; returns the exit code."""
    try:
        figures = bench()
    except BENCH_ERRORS + tuple(errors) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=("loop", "loop-full"))
    parser.add_argument("--plot", metavar="PNG", help="write the lock transient to this file")
    parser.add_argument("--reuse", action="store_true",
                        help="loop-full: read the finished whole transistor run in the work folder")
    args = parser.parse_args()
    benches = {"loop": lambda: loop_bench(args.plot),
               "loop-full": lambda: loop_full(args.plot, args.reuse)}
    return report(benches[args.bench])


if __name__ == "__main__":
    sys.exit(main())
